# Verilog-A model of the channel

`lna.va` describes one channel in its receive window, after the reset has released and the gates float on their stored levels. It is what we use for records that are too long for the transistors, such as a whole receive window or a THD sweep. Each pad drives its gate through the coupling capacitor, the shunt capacitor is switched in by gain_lo through the shunt switch's resistance, the gate difference passes a second- and third-order term and two poles, and the result is a differential current into two resistor loads. The input noise is a voltage added to the gate difference.

## Ports

| Pin | Direction | Description |
|---|---|---|
| vdd, vss | supply | draws the channel's quiescent current plus the load currents |
| in | analog input | element pad |
| ref | analog input | reference pad |
| outp, outn | analog output | load resistors to vdd with their capacitance |
| gain_lo | analog input | a static level, high (above vdd/2) selects the lower gain |

The ibias, clk, rst_n, en and ready pins of `lna` are left out because the model has no bias, sequencer or sleep state.

## Parameters

The defaults are the fit at tt (`signoff sim signoff/lna.toml model --corner tt` on commit bb8e041, on signoff's extraction of the core, which the project's replaced afterwards; the bench refits them, so the defaults set no figure). The model bench refits them at every corner and writes a `.model` card (`lna_fit.model` in its run folder).

| Parameter | Meaning | Block run | tt |
|---|---|---|---|
| ca | coupling capacitor | attenuator, two-port admittance, 2 to 12 MHz | 797 fF |
| cpad | pad-side plate to substrate | attenuator | 5.0 fF |
| cgate | gate to ground, attenuator side and core input | attenuator and core | 30.6 fF |
| cx | gate to gate, through the follower pair | core, current into the quiet gate | 35.2 fF |
| cshunt, rshunt | shunt capacitor and switch in series | attenuator, closed less open | 10.1 pF, 108 Ohm |
| gm | differential transconductance into the loads | core, transfer from gate a | 150 uS |
| rout, cout | output impedance of one side | core, current into outp | 112 kOhm, 14.2 fF |
| f1, f2 | poles of the transconductor | core transfer divided by the output impedance | 22.2 MHz, 238 MHz |
| a2, tau2 | second-order coefficient of the gate difference, in phase (1/V) and as a derivative (s/V) | core on the attenuator capacitance, 20 mV at 7 MHz at the pad | −0.033, −4.01 ns |
| a3 | third-order coefficient of the gate difference, 1/V² | same tone | −66.8 |
| en, fc, tn | white input noise at the gate, flicker corner, and the time constant of its rise | core on the attenuator capacitance, 100 kHz to 20 MHz | 19.6 nV/rtHz, 382 kHz, 3.02 ns |
| idc, iq | load current of one side, and the rest of the supply current | core operating point | 2.76 uA, 32.0 uA |

## Fit

`fit.py` fits the parameters from three block runs at one corner, all from the decks in `decks/`. The core and the bias are simulated as signoff gives them, with the core extracted. The attenuator is simulated alone with both shunt settings.

- `core.sp` closes the reset switches to find the gate level, then holds both gates on sources at that level. It gives the transfer from gate a to the output, the currents into both gates and the output impedance.
- `attenuator.sp` drives the pad and the gate in turn, so that the three capacitances and the shunt branch follow from the two-port admittances.
- `terminated.sp` puts the core's gates on the fitted attenuator capacitance, with a noiseless 100 MOhm hold and the 25 fF loads. It gives the output noise, a 20 mV tone at 7 MHz, and the linear transfer from the gate difference to the output at 7, 14 and 21 MHz.

Every fit is linear least squares. The transfer is fitted as Z/H, which is a quadratic in s, over 100 kHz to 100 MHz. The noise is fitted as en²(1 + fc/f + (2πf·tn)²) from 100 kHz to 20 MHz, each point weighted by its own level. The last term is the output side's noise, referred to the gate through the falling gain. It adds about 2% to the noise power at 7 MHz and 14 to 20% at 20 MHz. The fit starts at 100 kHz because the flicker points below it do not follow 1/f exactly. Fitted from 1 kHz and without the rise, they pulled the white level down, and the model's noise figure read low, most at ff_hot.

For the distortion, the fundamental and the second and third harmonics of the tone are fitted to the last four periods. Each is divided by the deck's own transfer at its frequency, so that the two poles and the output pole of the load (about 36 MHz at tt) come out, and a2, tau2 and a3 follow from their ratios. The second harmonic lags the square of the gate signal by 82 to 102 degrees at the four corners, so most of it goes into tau2. a3 is the real part of its ratio, which lies within 13 degrees of the real axis.

Two parts must be simulated with the gate loads that the channel really has. The core couples about 35 fF from one gate to the other through the follower pair, so with the reference gate held by a source the model read 0.33 dB more gain than the whole path at tt. The same ideal source also read about 11% more noise power than the core gives on its capacitive gates. That is why the noise and the tone come from the terminated run.

## Check

The model bench (`bench.py`, the bench `model` in `signoff/lna.toml`) refits and compiles the model at each corner and runs it in the bench fixture (`check.sp`). In the same command it runs the whole path on transistors (`path.sp`). That deck wakes the frontend and takes the noise figure exactly as the noise bench does (it includes the noise bench's own run), then the 7 MHz gain in both settings and the pad capacitance as the ac bench measures them, and a 20 mV peak tone at the pad. The tone starts from the held receive state rather than from a new wake, and both sides read it with the thd bench's post-processing over 10 periods after 5.

| Row | Figure | Limit |
|---|---|---|
| model_gain | worse of the two settings' 7 MHz gain errors | 0.5 dB |
| model_gain_high | the model's own 7 MHz gain at the highest setting, tt | at least 20 dB |
| model_noise_figure | noise figure error at 7 MHz, element as a 290 K source | 0.3 dB |
| model_input_capacitance | pad capacitance error at 7 MHz | 5 fF |
| model_thd | THD error with 20 mV peak at the pad | 1 dB |
| model_hd3_phase | phase error of the third harmonic against the cube of the fundamental | 45 deg |

THD sees the sign of a3 only through the compression of the fundamental, about 0.3 dB at 20 mV, so a model with a3 of the wrong sign still meets the THD row. The third harmonic's phase moves by 180 degrees instead, which the last row holds. `model_gain_high` holds the model's own gain at tt to the specification's gain limit, so that the narrow degeneration fault moves a figure of the model.

The figures below are from the model bench in `signoff run signoff/lna.toml` on commit abf3241, with the project's extraction of the core. Model figures are the fitted model's, path figures the whole path on transistors, and each error is model less path.

| Corner | Gain error, high / gain_lo (dB) | NF, model / path (dB) | Pad capacitance, model / path (fF) | THD, model / path (dBc) | HD3 phase error (deg) |
|---|---|---|---|---|---|
| tt | −0.04 / −0.07 | 4.52 / 4.46 | 73.5 / 74.8 | −47.1 / −46.6 | 7.3 |
| ss_cold | −0.05 / −0.06 | 4.18 / 4.12 | 72.4 / 73.5 | −46.2 / −45.5 | 11.3 |
| ss_hot | −0.06 / −0.09 | 5.16 / 5.10 | 73.3 / 75.0 | −46.5 / −46.2 | 1.3 |
| ff_hot | −0.04 / −0.15 | 5.07 / 5.03 | 75.2 / 77.0 | −46.8 / −47.1 | 4.0 |

| Corner | Model gain (dB) | f1 (MHz) | en (nV/rtHz) | a2 | tau2 (ns) | a3 (1/V²) |
|---|---|---|---|---|---|---|
| tt | 22.77 | 22.0 | 19.4 | −0.040 | −4.16 | −67.3 |
| ss_cold | 23.12 | 24.5 | 18.6 | −0.073 | −4.71 | −68.1 |
| ss_hot | 22.32 | 18.9 | 21.9 | −0.095 | −4.87 | −72.4 |
| ff_hot | 22.00 | 18.7 | 20.8 | 0.046 | −4.61 | −75.8 |

The path's noise figure and pad capacitance are those of the noise and ac benches in the same run to the printed digits (4.462 dB and 74.80 fF at tt), since the path deck takes them as those benches do.

Two mutations of `lna.va` were run once at tt, each on a copy of commit bb8e041. With en² doubled in the white noise, `model_noise_figure` read 2.08 dB (model 6.48 dB). With a3's sign flipped in the equation, `model_hd3_phase` read 172.1 degrees, while `model_thd` read 0.51 dB and was met.

At tt the bench took 14.5 s in that run, 3.4 s of block runs, 0.7 s of the model and 10.4 s of the whole path, most of it the tone.

## Validity

The model is small-signal with second- and third-order terms, for the receive window only.

- Its gain, capacitances and poles hold from about 100 kHz to 100 MHz. The input network is fitted from 2 to 12 MHz.
- The distortion is fitted at 20 mV at the pad in the highest setting. In a DC sweep of the core at tt the transistors clip once the gate difference passes about 35 mV, which is about 40 mV at the pad in the highest setting, and the cubic itself turns over at 1/sqrt(3|a3|), about 70 mV. The model must not be read above about 30 mV at the pad in the highest setting.
- The fundamental compresses by 0.14 dB at 20 mV in the model and by 0.06 dB in the transistors at tt, since the transistors are not a pure cubic.
- In the gain_lo setting the third harmonics agree (−92.6 dBc model, −92.9 dBc transistors at 20 mV at tt), but the model's second harmonic is 8 dB high (−73.3 against −81.7 dBc), and its THD at 20 mV read −72.9 against −80.7 dBc in `make model-thd` on commit 3ae01cf, because the second-order term is fitted in the highest setting and the transistors' second harmonic falls faster with the gate signal (`model/records.py thd`, the recipe of `make model-thd` written under `build/`, on commit bb8e041).
- The pad itself carries −53 dBc of second harmonic in the whole path at tt, from the input's nonlinear current in the element's impedance. The model's input network is linear and the terminated run drives the pad from a source, so the model leaves this part out. At tt the path's second harmonic is 0.4 dB above the model's.
- The noise holds at the highest gain. The shunt switch is noiseless, so the model's noise in the lower setting is too low.
- The shunt switch is linear. Its resistance moves with the signal in the transistors.
- There is no offset, drift, wake, reset, sleep or supply rejection, and gain_lo acts at once.
- The model's devices are silent in a transient, as every ngspice device is. A noise transient needs a seeded source of its own (see `records.py`).

## Use

    make model                    # build/model/lna.osdi
    make model-thd                # doc/model_thd.png and doc/model_thd.md, with one transistor run at gain_lo
    make model-echo               # doc/model_echo.png and doc/model_echo.md

In ngspice, load the compiled model in the control section with `pre_osdi build/model/lna.osdi`, and instantiate it as `Nlna vdd 0 in ref outp outn gain_lo lna_fit` with a `.model lna_fit lna (...)` card, or with `.model lna_tt lna` for the defaults. The records fit the model at tt first, through the model bench.
