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

The core (transconductor, reset switches and loads) is drawn, and every testbench that instantiates it simulates its extraction. The attenuators and the bias are schematic, and the sequencer is the synthesized netlist of the kit's standard cells.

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

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of corners -->

## Electrical characteristics

Each figure in the table comes from one of two runs of the testbenches in ngspice. The sign-off run judges every row, and its verdict is the Status column. The schematic run repeats the benches that are short enough with the core's schematic in place of its extraction.

<!-- make datasheet: runs -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of runs -->

The Sign-off netlist column says what each sign-off figure was simulated on. Most rows run on the extracted core. We sign off on the project's own extraction of the drawn core (Magic, capacitance only, with the kit's pre_layout = 1 and each device's parallel fingers merged into one device), which keeps the devices' own gate capacitance in full (Pad capacitance of the two extractions, below). The margin and phase-margin rows probe devices inside the core or break its loop, and an extracted netlist keeps neither the device names nor a place to break. Their benches therefore build the core from its schematic blocks and add the drawn core's wiring capacitance on x, t and the outputs, in both runs. The model rows compare the Verilog-A model, fitted at each corner, with transistor runs on the extracted core.

Min and max run over the row's corners, and the worst corner is named beside the worst figure. Typ is the figure at tt: for a row with two gain settings the worse one, and for a mismatch row the median of the tt samples. A whole-channel run takes 10 to 35 minutes, by machine, so the wake, whole-channel, power and shunt-line rows were run in the sign-off run only, as were the model rows, whose fit uses the extracted core. A dash marks a figure that the row does not define: min and max of a row held at one corner, and typ of a row held away from tt.

<!-- make datasheet: electrical -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of electrical -->

A high-gain wake spends the last 16 clocks of its reset with the shunt open, so the loop bench runs the reset loop in both shunt states, and the reset row takes the worse of the two. The line with the shunt open has no row of its own.

### Sequencer

The sequencer's rows have no process corner. Its benches run in Icarus, on the RTL and on the synthesized netlist with the kit's cell models, and the OpenROAD flow times the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners itself.

<!-- make datasheet: logic -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of logic -->

### Offset across an array

The offset row holds the worst of 30 mismatch samples at each corner to 25 mV. An array of thousands of channels reaches further into the tail of the distribution than 30 samples do, so the table below gives the signed mean and standard deviation of the same samples at each corner, and the number of standard deviations between the mean and the nearer of the two limits (plus and minus 25 mV). Thirty samples give the standard deviation to within about 13% (one standard error), so that number is a guide to the tail, not a yield.

The reset also freezes on the gates the noise that they carry when the switches open, and the mismatch samples do not contain it, because ngspice devices are silent in a transient. The reset_noise testbench estimates it with .noise, from the noise of the gate difference with the switches closed just before release, referred to the output in the receive state. ngspice has no periodic noise analysis, so these figures are an estimate from .noise. The last column adds the frozen noise to the mismatch as a power.

<!-- make datasheet: offset -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of offset -->

### Pad capacitance of the two extractions

Magic's capacitance extraction does not see the capacitance between a gate and its own contacts, while signoff's extracted netlist sets the kit's pre_layout = 0 on every MOS, which shortens the modelled gate overlap and moves its charge length. signoff's own extraction can therefore read below the schematic. The project's extraction keeps pre_layout = 1, which may count the Metal1-to-gate capacitance twice, so the truth lies between the two extractions, and we sign off on the project's, which is the conservative side. It merges each device's parallel fingers into one device, so the model's per-device terms count once, as in the schematic. With every finger a device of its own, the same extraction read about 8 fF more at tt (Design failures in `doc/failures.rst`, Revision 3). The table gives the input_capacitance figure on the schematic and on both extractions.

<!-- make datasheet: capacitance -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of capacitance -->

## Typical performance curves

### Gain

The 2 to 12 MHz band is shaded, and the dotted line is the 20 dB limit of the high setting.

<!-- make datasheet: gain -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of gain -->

### Noise figure

The noise figure is taken against the element's 32 kOhm as a 290 K source, with the switches open at the high gain. The dotted lines mark 7 MHz and the 5.5 dB limit.

<!-- make datasheet: noise -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of noise -->

### Noise contributions at 7 MHz

The noise_parts testbench gives the noise power density of each part at 7 MHz, referred to the element source. Each pair adds both halves, with the degeneration resistors of It, I1, M2 and M3 counted with their devices. The rest is the attenuators, the bias and the reset switches.

<!-- make datasheet: parts -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of parts -->

### Wake

<!-- make datasheet: wake -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of wake -->

### THD against level

<!-- make datasheet: thd -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of thd -->

### Receive window with echoes

<!-- make datasheet: echo -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of echo -->

## Layout

The attenuators and the bias are delivered as schematic netlists. The drawn core and the routed sequencer are shown below.

<!-- make datasheet: layout -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of layout -->

## Integration

### Power-up

rst_n or en must be low while the supply comes up. The sequencer's flops power up at random, and a start with ready high holds the clock for every flop behind the hold gate. The channel would then stay in that state with whatever bias, reset and shunt levels its flops took, and report ready without having stored its operating point. Either pin low clears every flop at once, without the clock. The reset test starts the synthesized netlist with rst_n low, once with en low and once with en high. A start with both high was not simulated.

### Bias

ibias must be fed 1 uA sunk into the macro from a high-impedance source, such as the output of a PMOS mirror on the chip's bias line. The testbenches use a kit PMOS mirror (4 um by 2 um, two fingers) on its own supply. An NMOS switch in series with the pin opens in sleep, so the pin draws only leakage and the source's output rises to its own supply.

### Clock

clk must run at 50 MHz from the rise of en until ready rises. The wake takes 2 synchronizer clocks, 25 clocks of bias settling and 100 clocks of reset, so a slower clock lengthens it in proportion. In sleep and in the receive window the clock pin drives a single gate, which holds the clock for everything behind it, and the pin still draws charge from its driver while the clock runs.

<!-- make datasheet: clock -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of clock -->

### Enable and gain setting

en rises to wake the channel. It passes a two-flop synchronizer, the bias turns on, and the reset switches close while the operating point settles. gain_lo is sampled through its own two-flop synchronizer during reset and held until the next wake, so it must be steady at least three clocks before the shunt opens. A change of gain_lo while ready is high does nothing. The shunt switch opens 16 clocks (320 ns) before rst falls, so that the element-side pad recovers from the switch's charge while the reset loop is still closed. ready then rises and the receive window lasts 120 us. en low or rst_n low returns the channel to sleep at once, without the clock.

### Sleep

The sleep figures count vdd, the bias pin and the charge drawn at the clock pin, with the clock running. The stretch goal is 100 nA at 70 C. Stopping the clock at its source during sleep would remove the clock pin's share, but that case was not simulated.

<!-- make datasheet: sleep -->

Not written yet: make datasheet writes this part from the sign-off run.

<!-- make datasheet: end of sleep -->
