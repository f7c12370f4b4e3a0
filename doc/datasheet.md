<!-- doc/datasheet.py (make datasheet) writes the parts between its "make datasheet" markers from the runs that they name. The rest is plain text. -->

# cutwater-echo receive LNA

cutwater-echo is the receive low-noise amplifier of one channel of a 2-D ultrasound probe ASIC in IHP SG13G2, delivered as a hard macro so that thousands of channels can share one probe. It takes one 7 MHz piezoelectric element (450 fF parallel to 32 kOhm) through a capacitive attenuator into a transconductor linearized by flipped voltage followers, and delivers a differential voltage across two resistor loads. A second gain setting (gain_lo) switches a shunt capacitor into the attenuator and lowers the gain by about 21 dB.

There is no continuous common-mode loop. During a short reset after wake-up, a switch on each side ties the follower's x node to its gate, and the gate capacitors store the operating point. The switches then stay open for the 120 us receive window. The stored gate level takes up the offset of M2, whose gate is x, but not the offsets of M1 and M3. Their threshold mismatch reaches the output at about 2.6 and 2.3 mV per mV, against 0.1 mV per mV for M2. These slopes come from a regression of 30 mismatch samples of the reset testbench on each device's threshold draw, made before commit 771f449 gave M2 a larger unit finger. A small sequencer clocked at 50 MHz steps the channel from enable through bias-on and reset to ready.

## Block diagram

```
            bond 1 nH            +------------+   ga   +-------------------------------+
 element --/\/\--+-- in ---------| attenuator |--------| follower A  (It M1 I1 M2 M3)  |--> outp
 450f||32k       |  100 fF       +------------+   |    |      ta --[ R 5 kOhm ]-- tb   |     +-------+
                                         shunt    +-sw-+ xa                         xb +-sw-+  | loads |
                 +-- ref --------| attenuator |--------| follower B  (It M1 I1 M2 M3)  |--> outn
                                 +------------+   gb   +-------------------------------+
   ibias -->| bias |--> pb, nb (power-down by bias_en, input switch open in sleep)
   clk, rst_n, en, gain_lo -->| sequencer |--> bias_en, rst, shunt, ready      sw = reset switches (rst)
```

The front end (both attenuators, the bias and the core of transconductor, reset switches and loads) is drawn as one assembly, and every testbench that instantiates it simulates its flat extraction. The sequencer is synthesized to the kit's standard cells and routed by the OpenROAD flow, and the whole-channel testbenches simulate the routed layout's extraction.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| in | analog input | element pad, after the bond wire |
| ref | analog input | reference input, tied to the element's return at the array |
| outp, outn | analog output | differential output, each loaded by 25 fF in the testbenches |
| ibias | analog input | 1 uA bias current sunk into the macro |
| clk | digital input | 50 MHz sequencer clock |
| rst_n | digital input | sequencer reset, active low, asynchronous assert |
| en | digital input | enable, asynchronous, low puts the channel to sleep |
| gain_lo | digital input | high selects the gain about 21 dB lower, latched during reset |
| ready | digital output | high while the receive window is open |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply, vdd to vss | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Bias current sunk at ibias | | 1 | | uA |
| Clock at clk | | 50 | | MHz |
| Load on each output | | 25 | | fF |

In every testbench the element drives a 100 fF pad through a 1 nH bond wire, and the logic inputs come from kit buffer cells through 1 kOhm. The figures below hold at these corners, which are locked with the specification:

<!-- make datasheet: corners -->

| Corner | MOS | vdd (V) | Temperature (C) | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typ |
| ss_cold | ss | 1.08 | 0 | wcs |
| ss_hot | ss | 1.08 | 70 | wcs |
| ff_hot | ff | 1.32 | 70 | bcs |

<!-- make datasheet: end of corners -->

## Electrical characteristics

Each figure in the table comes from one of two runs of the testbenches in ngspice. The sign-off run judges every row, and its verdict is the Status column. The schematic run repeats the benches that are short enough with the front end's schematic in place of its extraction, and in the sleep bench the sequencer's routed netlist without its wiring.

<!-- make datasheet: runs -->

- Sign-off run: signoff run signoff/lna.toml on commit abf3241.
- Schematic run: make schematic-run (signoff sim --schematic) on commit abf3241.

<!-- make datasheet: end of runs -->

The Sign-off netlist column says what each sign-off figure was simulated on. Most rows run on the extracted front end. We sign off on the project's own flat extraction of the drawn front end (Magic, capacitance only, with the kit's pre_layout = 1 and each device's parallel fingers merged into one device), which keeps the devices' own gate capacitance in full (Pad capacitance of the two extractions, below). The whole-channel rows add the routed sequencer on its own extraction, with its signal couplings lumped to ground. The margin and phase-margin rows probe devices inside the core or break its loop, and an extracted netlist keeps neither the device names nor a place to break. Their benches therefore build the front end from its schematic blocks and add the drawn front end's wiring capacitance on the pads, gates, x, t and the outputs, in both runs. The Verilog-A model is fitted at each corner on the attenuator's schematic and the core's extraction, and the model rows compare it with a whole path on transistors built of the same blocks.

Min and max run over the row's corners, and the worst corner is named beside the worst figure. Typ is the figure at tt: for a row with two gain settings the worse one, and for a mismatch row the median of the tt samples. A whole-channel run takes tens of minutes, so the wake, whole-channel, power and shunt-line rows were run in the sign-off run only, as were the model rows, whose fit uses the core's extraction. A dash marks a figure that the row does not define: min and max of a row held at one corner, and typ of a row held away from tt.

<!-- make datasheet: electrical -->

| Parameter | Limit | Unit | Schematic min | Schematic typ | Schematic max | Sign-off min | Sign-off typ | Sign-off max | Sign-off netlist | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| **Small signal** | | | | | | | | | | |
| Gain, pad to output, 2 to 12 MHz, high setting | ≥ 20 | dB | 21.49 (ff_hot) | 22.34 | 22.71 | 21.01 (ff_hot) | 21.89 | 22.28 | extracted core | met |
| Gain step at 7 MHz with gain_lo | ≥ 20 | dB | 21.38 (ff_hot) | 21.63 | 21.66 | 21.37 (ff_hot) | 21.61 | 21.64 | extracted core | met |
| Capacitance added at the pad, 7 MHz | ≤ 100 | fF | 71.58 | 73.03 | 75.40 (ff_hot) | 73.47 | 74.80 | 76.97 (ff_hot) | extracted core | met |
| Noise figure at 7 MHz, 290 K source | ≤ 5.5 | dB | 4.081 | 4.417 | 5.051 (ss_hot) | 4.121 | 4.462 | 5.099 (ss_hot) | extracted core | met |
| Noise figure at 7 MHz, tt | ≤ 4 (stretch) | dB | – | 4.417 | – | – | 4.462 | – | extracted core | missed, stretch |
| **Large signal, time and power** | | | | | | | | | | |
| THD, 20 mV peak at 7 MHz | ≤ -40 | dBc | -47.35 | -46.85 | -45.81 (ss_cold) | -47.07 | -46.56 | -45.48 (ss_cold) | extracted core | met |
| Output offset after reset, 30 samples a corner | ≤ 25 | mV | 0.09270 | 4.708 | 14.58 (ss_cold) | 0.01077 | 5.006 | 12.58 (tt) | extracted core | met |
| Output drift over 120 us, 10 samples a corner | ≤ 100 | mV | 0.01230 | 0.09292 | 0.5161 (ff_hot) | 0.0003025 | 0.05088 | 0.5208 (ff_hot) | extracted core | met |
| Wake, en to reset release, both gain settings | ≤ 3 | us | not run | not run | not run | 2.545 | 2.546 | 2.546 (ss_cold) | extracted core | met |
| Whole channel, 7 MHz gain after ready | ≥ 20 | dB | not run | not run | not run | 22.03 (ff_hot) | 22.81 | 23.17 | extracted core | met |
| Active power with the clock pin, tt | ≤ 48 | uW | not run | not run | not run | – | 45.21 | – | extracted core | met |
| Sleep current at 70 C, clock running | ≤ 100 (stretch) | nA | not run | – | not run | 559.2 | – | 1228 (ff_hot) | extracted front end, routed sequencer | missed, stretch |
| **Stability and margins** | | | | | | | | | | |
| Phase margin, reset switches open | ≥ 45 | deg | 110.9 (ss_cold) | 113.6 | 118.3 | 110.9 (ss_cold) | 113.6 | 118.3 | schematic with the drawn wiring | met |
| Phase margin, reset switches closed, worse shunt state | ≥ 45 | deg | 99.79 (ss_cold) | 104.8 | 105.7 | 99.79 (ss_cold) | 104.8 | 105.7 | schematic with the drawn wiring | met |
| Phase margin, reset switches closed, shunt open | – | deg | 99.79 (ss_cold) | 104.8 | 105.7 | 99.79 (ss_cold) | 104.8 | 105.7 | schematic with the drawn wiring | – |
| I1 margin at the signal peak | ≥ 20 | mV | 40.93 (ff_hot) | 101.3 | 147.5 | 40.93 (ff_hot) | 101.3 | 147.5 | schematic with the drawn wiring | met |
| M1 margin at the signal peak | ≥ 20 | mV | 78.29 (ff_hot) | 183.0 | 265.6 | 78.29 (ff_hot) | 183.0 | 265.6 | schematic with the drawn wiring | met |
| It margin at the signal peak | ≥ 20 | mV | 34.75 (ss_cold) | 261.8 | 509.1 | 34.75 (ss_cold) | 261.8 | 509.1 | schematic with the drawn wiring | met |
| Shunt line movement with gain_lo pulsed, tt | ≤ 60 | mV | not run | not run | not run | – | 0.001041 | – | extracted core | met |
| **Verilog-A model** | | | | | | | | | | |
| Model against the transistors, 7 MHz gain, worse setting | ≤ 0.5 | dB | not run | not run | not run | 0.06179 | 0.07149 | 0.1475 (ff_hot) | model against the extracted core | met |
| Model against the transistors, noise figure at 7 MHz | ≤ 0.3 | dB | not run | not run | not run | 0.03803 | 0.05529 | 0.05942 (ss_cold) | model against the extracted core | met |
| Model against the transistors, pad capacitance at 7 MHz | ≤ 5 | fF | not run | not run | not run | 1.078 | 1.343 | 1.815 (ff_hot) | model against the extracted core | met |
| Model against the transistors, THD of 20 mV at 7 MHz | ≤ 1 | dB | not run | not run | not run | 0.2833 | 0.5043 | 0.6866 (ss_cold) | model against the extracted core | met |
| Model against the transistors, third harmonic's phase | ≤ 45 | deg | not run | not run | not run | 1.261 | 7.329 | 11.31 (ss_cold) | model against the extracted core | met |
| Model 7 MHz gain, high setting, tt | ≥ 20 | dB | not run | not run | not run | – | 22.77 | – | model against the extracted core | met |

<!-- make datasheet: end of electrical -->

The sleep row's sign-off figures come from signoff run signoff/lna.toml in .ci/run on commit 86636b9, on the channel as shipped, and the schematic run has no sleep figure of it.

A high-gain wake spends the last 16 clocks of its reset with the shunt open, so the loop bench runs the reset loop in both shunt states, and the reset row takes the worse of the two. The line with the shunt open has no row of its own.

### Sequencer

The sequencer's rows have no process corner. Its benches run in Icarus, on the RTL and on the routed netlist with the kit's cell models, and the OpenROAD flow times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners itself. The routed layout's DRC and LVS, and its transistors from enable to bias-on at the four corners, are judged in the sequencer's own configuration.

<!-- make datasheet: logic -->

From signoff run signoff/lna.toml on commit abf3241.

| Parameter | Limit | Unit | Figure | Status |
|---|---|---|---|---|
| Sequencer bench and reset test, failures | ≤ 0 |  | 0 | met |
| Routed sequencer, DRC and antenna violations | ≤ 0 |  | 0 | met |
| Setup slack, slow corner, 5% derate | ≥ 0 | ns | 5.714 | met |
| Hold slack, slow corner, 5% derate | ≥ 0 | ns | 0.4270 | met |
| Setup slack, fast corner, 5% derate | ≥ 0 | ns | 5.825 | met |
| Hold slack, fast corner, 5% derate | ≥ 0 | ns | 0.1110 | met |

<!-- make datasheet: end of logic -->

### Offset across an array

The offset row holds the worst of 30 mismatch samples at each corner to 25 mV. An array of thousands of channels reaches further into the tail of the distribution than 30 samples do, so the table below gives the signed mean and standard deviation of the same samples at each corner. Thirty samples give the standard deviation to within about 13% (one standard error). On the drawn front end's extraction, 300 samples at tt gave a mean of -0.18 mV and a standard deviation of 6.39 mV, with 18.5 mV at worst (signoff sim signoff/lna.toml reset --corner tt --samples 300 on commit 799ee43).

The reset also freezes on the gates the noise that they carry when the switches open, and the mismatch samples do not contain it, because ngspice devices are silent in a transient. The reset_noise testbench estimates it with .noise, from the noise of the gate difference with the switches closed just before release, referred to the output in the receive state. ngspice has no periodic noise analysis, so these figures are an estimate from .noise.

<!-- make datasheet: offset -->

From signoff run signoff/lna.toml on commit abf3241 (offset samples, extracted core) and make reset-noise (signoff sim, reset_noise bench, extracted core) on commit abf3241 (reset noise).

| Corner | Mean (mV) | Standard deviation (mV) | Worst sample (mV) | Reset noise, gates (uV rms) | Reset noise, output (mV rms) |
|---|---|---|---|---|---|
| tt | -1.337 | 5.845 | 12.58 | 159.4 | 2.707 |
| ss_cold | -2.147 | 5.878 | 12.53 | 139.2 | 2.409 |
| ss_hot | -1.880 | 5.159 | 11.43 | 163.0 | 2.651 |
| ff_hot | -0.9295 | 5.498 | 12.18 | 176.8 | 2.847 |

<!-- make datasheet: end of offset -->

### Pad capacitance of the two extractions

Magic's capacitance extraction does not see the capacitance between a gate and its own contacts, while signoff's extracted netlist sets the kit's pre_layout = 0 on every MOS, which shortens the modelled gate overlap and moves its charge length. signoff's own extraction can therefore read below the schematic. The project's extraction keeps pre_layout = 1, which may count the Metal1-to-gate capacitance twice, so the truth lies between the two extractions, and we sign off on the project's, which is the conservative side. It merges each device's parallel fingers into one device, so the model's per-device terms count once, as in the schematic. With every finger a device of its own, the core's extraction read about 8 fF more at tt (Design failures, Revision 3: extraction that keeps the devices' own capacitance). The table gives the input_capacitance figure on the schematic and on both extractions of the front end.

<!-- make datasheet: capacitance -->

| Corner | Schematic (fF) | Project's extraction, signed off (fF) | signoff's extraction (fF) |
|---|---|---|---|
| tt | 73.03 | 74.80 | 67.75 |
| ss_cold | 71.58 | 73.47 | 66.78 |
| ss_hot | 73.30 | 74.97 | 68.24 |
| ff_hot | 75.40 | 76.97 | 69.52 |

The signed-off extraction reads at least the schematic's figure at every corner. Schematic: make schematic-run (signoff sim --schematic) on commit abf3241. Project's extraction: signoff run signoff/lna.toml on commit abf3241. signoff's extraction: make bracket (signoff sim, ac bench on signoff's own extraction) on commit abf3241.

<!-- make datasheet: end of capacitance -->

## Typical performance curves

### Gain

The 2 to 12 MHz band is shaded, and the dotted line is the 20 dB limit of the high setting.

<!-- make datasheet: gain -->

![Gain against frequency](datasheet_gain.png)

Gain from the pad to the differential output in both settings at tt and ff_hot (extracted core, signoff run signoff/lna.toml on commit abf3241). At tt the gain in the band is 21.89 dB at least and the step at 7 MHz is 21.61 dB.

<!-- make datasheet: end of gain -->

### Noise figure

The noise figure is taken against the element's 32 kOhm as a 290 K source, with the switches open at the high gain. The dotted lines mark 7 MHz and the 5.5 dB limit.

<!-- make datasheet: noise -->

![Noise figure against frequency](datasheet_noise_figure.png)

Noise figure at tt and ss_hot (extracted core, signoff run signoff/lna.toml on commit abf3241).

<!-- make datasheet: end of noise -->

### Noise contributions at 7 MHz

The noise_parts testbench gives the noise power density of each part at 7 MHz, referred to the element source. Each pair adds both halves, with the degeneration resistors of It, I1, M2 and M3 counted with their devices. The rest is the attenuators, the bias and the reset switches.

<!-- make datasheet: parts -->

![Noise contributions at 7 MHz](datasheet_noise_parts.png)

At tt (schematic with the drawn wiring, make schematic-run (signoff sim --schematic) on commit abf3241) the total is 1013 nV²/Hz, of which the element gives 366 nV²/Hz.

<!-- make datasheet: end of parts -->

### Wake

<!-- make datasheet: wake -->

![Wake waveform](datasheet_wake.png)

The whole channel from sleep at tt, gain_lo low (extracted core, signoff run signoff/lna.toml on commit abf3241). en rises at 0.2 us and rst falls 2.546 us later, at the dotted line. Over every corner and both settings the wake takes 2.545 to 2.546 us.

<!-- make datasheet: end of wake -->

### THD against level

<!-- make datasheet: thd -->

![THD against level from the model](model_thd.png)

THD of a 7 MHz tone against its peak at the pad, from the fitted Verilog-A model at tt, make model-thd on commit 3ae01cf, fitted by signoff sim signoff/lna.toml model --corner tt. The model's second- and third-order terms are fitted at 20 mV on the pad in the highest setting. The squares are the whole path on transistors at 20 mV, from the same netlist and corner. The transistors clip from about 40 mV at the pad in the highest setting, which the model does not show, so its figures above about 30 mV there are not the channel's. The table is in [model_thd.md](model_thd.md).

<!-- make datasheet: end of thd -->

### Receive window with echoes

<!-- make datasheet: echo -->

![Receive window with echoes from the model](model_echo.png)

A 120 us receive window at the highest gain, from the fitted Verilog-A model at tt, make model-echo on commit 07f62e1, fitted by signoff sim signoff/lna.toml model --corner tt. The element sends a 7 MHz burst with 100% fractional bandwidth every 10 us, each 6 dB below the last, from 20 mV at the pad. The noise is a white source at the element (seed 7) of 32.2 nV/rtHz, the model's .noise density at 7 MHz referred to the element source with the element at 290 K, since ngspice devices are silent in a transient. The output noise between the echoes is 1.71 mV rms. The first echo below the output noise is the one at 85 us (0.079 mV at the pad). The table is in [model_echo.md](model_echo.md).

<!-- make datasheet: end of echo -->

## Layout

The front end mirrors about the core's own axis of symmetry. Attenuator A (element side) stands as a column 3 um to the left of the core, and attenuator B (reference side) is its mirror image on the right. Each column holds the four shunt segments of 41 x 41 um. At its top an arm with the coupling capacitor and the row of switches reaches inward, so the gate node stays inside the arm. The bias sits on the axis above the core, between the two arms, and a corridor of about 3 um between the core and the band of arms and bias carries the gate lines, the shunt branches and the bias's inputs. The gate lines leave the arms and reach the core at mirrored places. rst runs on the axis and shunt splits there into mirrored branches, so each couples to both gates alike. Only bias_en crosses one gate line, and it switches before the reset, so its coupling is not stored as offset. The notch under the core, between the columns, is kept for the routed sequencer when the channel is assembled.

<!-- make datasheet: layout -->

<img src="frontend.png" alt="Layout of the front end" width="49%"> <img src="core.png" alt="Layout of the core" width="49%">

Left, the drawn front end, 168.28 x 169.12 um (28460 um²): both attenuators, the bias and the core. Right, the core, 74.42 x 80.17 um (5966 um²): transconductor, reset switches and loads.

![Routed sequencer](sequencer.png)

The sequencer routed by the OpenROAD flow, 49.92 x 52.92 um (2642 um²) with its own supply grid.

<!-- make datasheet: end of layout -->

## Integration

### Power-up

rst_n or en must be low while the supply comes up. The sequencer's flops power up at random, and a start with ready high holds the clock for every flop behind the hold gate. The channel would then stay in that state with whatever bias, reset and shunt levels its flops took, and report ready without having stored its operating point. Either pin low clears every flop at once, without the clock. The reset test starts the routed netlist with rst_n low, once with en low and once with en high. A start with both high was not simulated.

### Bias

ibias must be fed 1 uA sunk into the macro from a high-impedance source, such as the output of a PMOS mirror on the chip's bias line. The testbenches use a kit PMOS mirror (4 um by 2 um, two fingers) on its own supply. An NMOS switch in series with the pin opens in sleep, so the pin draws only leakage and the source's output rises to its own supply.

### Clock

clk must run at 50 MHz from the rise of en until ready rises. The wake takes 2 synchronizer clocks, 25 clocks of bias settling and 100 clocks of reset, so a slower clock lengthens it in proportion. In sleep and in the receive window the clock pin drives a single gate, which holds the clock for everything behind it, and the pin still draws charge from its driver while the clock runs.

<!-- make datasheet: clock -->

In the sign-off run (signoff run signoff/lna.toml on commit abf3241) the wake took 2.55 us at most.

<!-- make datasheet: end of clock -->

### Enable and gain setting

en rises to wake the channel. It passes a two-flop synchronizer, the bias turns on, and the reset switches close while the operating point settles. gain_lo is sampled through its own two-flop synchronizer during reset and held until the next wake, so it must be steady at least three clocks before the shunt opens. A change of gain_lo while ready is high does nothing. The shunt switch opens 16 clocks (320 ns) before rst falls, so that the element-side pad recovers from the switch's charge while the reset loop is still closed. ready then rises and the receive window lasts 120 us. en low or rst_n low returns the channel to sleep at once, without the clock.

### Sleep

The sleep figures count vdd, the bias pin and the charge drawn at the clock pin, with the clock running. The stretch goal is 100 nA at 70 C. Stopping the clock at its source during sleep would remove the clock pin's share, but that case was not simulated.

<!-- make datasheet: sleep -->

In sleep with the clock running the channel drew 559.2 nA at ss_hot (clock pin 546 nA, bias pin 0.0367 nA) and 1228 nA at ff_hot (clock pin 648 nA, bias pin 2.51 nA) (extracted front end, routed sequencer, signoff run signoff/lna.toml in .ci/run on commit 86636b9). The clock pin carries 5 fF of estimated wiring, which alone takes about 270 nA at 1.08 V and 330 nA at 1.32 V.

<!-- make datasheet: end of sleep -->
