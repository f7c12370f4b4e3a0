# cutwater-echo

cutwater-echo is the receive low-noise amplifier of one channel of a 2-D ultrasound probe ASIC in IHP SG13G2, built as a hard macro so that thousands of channels can share one probe. It takes one 7 MHz piezoelectric element (450 fF parallel to 32 kOhm) through a capacitive attenuator into a transconductor linearized by flipped voltage followers, and delivers a differential voltage across two resistor loads at about 37 uA from 1.2 V.

There is no continuous common-mode loop. During a short reset after wake-up, MOS switches tie each follower's x node to its own gate, so the gate capacitors store the operating point and the follower offset. The switches then stay open for the 120 us receive window. A small sequencer, clocked at 50 MHz, steps the channel from enable through bias-on and reset to ready.

```
            bond 1 nH            +------------+   ga   +------------------------------+
 element --/\/\--+-- in ---------| attenuator |--------| follower A  (M1a M2a M3a)    |--> outp
 450f||32k       |  100 fF       +------------+   |    |      ta --[ R deg ]-- tb     |     +-------+
                                         shunt    +-sw-+ xa                        xb +-sw-+  | loads |
                 +-- ref --------| attenuator |--------| follower B  (M1b M2b M3b)    |--> outn
                                 +------------+   gb   +------------------------------+
   ibias -->| bias |--> pb, nb (power-down by bias_en)         sw = reset switches (rst)
   clk, rst_n, en, gain_lo -->| sequencer |--> bias_en, rst, shunt, ready
```

## Results

All figures come from transistor-level ngspice runs of the schematic (no layout is extracted yet), at the four locked corners, in the CI run of `signoff run signoff/lna.toml` on this commit. The worst corner is named. Rows that are not met stand in `signoff/pending` with their reason.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Gain, 2 to 12 MHz, highest setting | at least 20 dB | 21.11 dB | ss_hot | met, schematic |
| Gain step with gain_lo | at least 20 dB | 21.19 dB | ff_hot | met, schematic |
| Input capacitance at 7 MHz | at most 100 fF | 55.96 fF | ff_hot | met, schematic |
| Noise figure at 7 MHz | at most 5.5 dB | 5.57 dB | ss_hot | missed, schematic (pending) |
| THD, 20 mV peak at the pad | at most -40 dBc | -47.67 dBc | ss_cold | met, schematic |
| Offset after reset, 30 samples | at most 25 mV | 14.70 mV | ff_hot | met, schematic |
| Drift over 120 us, 10 samples | at most 100 mV | 0.73 mV | ff_hot | met, schematic |
| Enable to ready with outputs settled | at most 3 us | 2.546 us | ss_cold, gain_lo 1 | void at ss_cold with gain_lo 0 (pending) |
| Active power | at most 48 uW | 44.85 uW | tt | met, schematic |
| Whole channel, 7 MHz gain after ready, typical | at least 20 dB | 21.86 dB | tt | met, schematic |
| Whole channel, 7 MHz gain after ready | at least 20 dB | 21.54 dB | ss_hot | void at ss_cold (pending) |
| Phase margin, receive | at least 45 deg | 112.1 deg | ss_cold | met, schematic |
| Phase margin, reset | at least 45 deg | 105.8 deg | ff_hot | met, schematic |
| Sequencer bench failures | 0 | 0 | RTL | met |
| Noise figure, stretch | at most 4 dB | 5.31 dB | tt | missed, schematic |
| Power-down current, stretch | at most 100 nA | 223 nA | ff_hot | missed, frontend alone |

The Verilog-A model, the sequencer's OpenROAD flow, the drawn core and the datasheet are not built yet.

Two behaviours differ from a first reading of the plan. gain_lo is sampled through a two-flop synchronizer during RESET and held until the next wake, so it must be steady for three clocks before the shunt opens, and a change in READY does nothing. The shunt opens sixteen clocks (320 ns) before the reset switches, so that the element-side pad can recover from the shunt switch's charge while the reset loop is still closed.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| in | analog input | element pad, after the bond wire |
| ref | analog input | reference input, tied to the element's return at the array |
| outp, outn | analog output | differential output, each loaded by 25 fF |
| ibias | analog input | 1 uA bias current sunk into the macro |
| clk | digital input | 50 MHz sequencer clock |
| rst_n | digital input | sequencer reset, active low, asynchronous assert |
| en | digital input | enable, asynchronous; low puts the channel to sleep |
| gain_lo | digital input | high selects the gain about 21 dB lower, latched during reset |
| ready | digital output | high while the receive window is open |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written subcircuit a block: attenuator, follower, transconductor, switches, loads, bias, core, frontend and the top `lna` |
| `rtl/` | the sequencer in SystemVerilog, its Yosys script and the kit port-order check |
| `bench/` | ngspice decks, one a figure group, the sequencer's Icarus bench and the post-processing in `bench/post/` |
| `layout/` | the Magic script that draws the core from the kit's device generators, the EXTBlock step and the picture script |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the post-processing, their cases, and the planted faults |
| `doc/` | design notes, the design review table and the failure notes |

## Tools and set-up

The project needs ngspice, Yosys, Icarus Verilog, Python 3 with numpy and pytest, Magic and KLayout for the core's layout, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), and `signoff`, the project's sign-off tool, which judges every row of the specification against the benches. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`.

The main job, the whole channel from enable at the typical corner with its gain and power printed:

    make typical

The tests, as CI runs them (post-processing tests, then `signoff run signoff/lna.toml`):

    make test

`.ci/run` installs what these need and calls `make test`.

The drawn core has its own configuration. `make layout` builds `build/layout/core.gds` from `layout/core.tcl`, and `signoff run signoff/core.toml` judges its DRC, LVS and extraction and the gain row on the extracted core. `make layout-png` redraws `doc/core.png`.
