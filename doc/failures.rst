Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix that it got. Where a later change replaced a fix, the entry says so, and sizes and figures are those of their time. Figures are from schematic runs with ``signoff sim`` unless a line says otherwise. The noise figures of the first cut below were read against the element at the die temperature. Against a 290 K source, as the noise figure is defined, the first cut read 5.41 dB at tt and 6.11 dB at ss_hot.

Gate level moved by the small-signal operating point
-----------------------------------------------------

An ``.op`` with the reset switches open put the gates about 160 mV below their wake level at ss_cold, although each gate was tied through 1 GOhm to a source at the right voltage. In an ``.op`` the shunt capacitor's top plate floats and settles near 0 V, so the off shunt switch (16 um wide, VGS near 0) sees the full gate voltage across it and leaks about 160 pA. In the real channel the plate is left at the gate's level when the shunt opens, and the switch sees no voltage. The ac, noise, loop and thd benches were then changed to wake the frontend in a transient first, and to hold both the gate and the plate of each side at the gate voltage found there, through 100 MOhm (``bench/hold.inc``). The ac bench prints ``gate_shift_mv``, the held gate against the wake level.

THD tone too large at the pad
-----------------------------

The first thd deck scaled its source from an ``.ac`` at a plain ``.op`` and put 32 mV peak at the pad instead of 20 mV, because the floating gates left the input in a different state. The deck was changed to take the pad-to-source ratio from an ``.ac`` after a real wake with the gates held, and to release the holds (1e15 Ohm) for the tone run. The pad then read 19.98 mV peak at tt (commit cf7c0a2).

Systematic offset from the shunt opening one clock before rst
-------------------------------------------------------------

With the shunt line falling one clock (20 ns) before rst, the reset bench gave 18.6 mV of differential offset at tt with no mismatch at all. The shunt switch's charge is absorbed by the closed reset loop, but the element-side pad is displaced by it and recovers through the element's 32 kOhm with a time constant of about 40 ns, while the reference pad is tied to ground through 1 nH. When rst opened, the two gates stored levels about 1.3 mV apart. The sequencer opened the shunt NS = 8 clocks (160 ns) before rst, and the nominal offset fell to 2.7 mV. The 30-sample mismatch run then gave at most 15.0 mV at tt and 19.3 mV at ss_cold against the 25 mV limit (first full sign-off run, schematic). The advance was later raised to sixteen clocks, below.

Noise figure over the row with the planned M1 current
------------------------------------------------------

The first cut missed the 5.5 dB row at ss_hot. Three attempts are recorded here, each a ``.noise`` run at 7 MHz on the schematic.

#. M1 and I1 at 6 uA, It at 11 uA: 5.61 dB at tt. In weak inversion M1's noise current is about 2qI, so its input noise falls only with more current, and the M1 pair alone was 32% of the output noise.
#. M1 and I1 at 8 uA: 5.35 dB at tt and 5.61 dB at ss_hot with a 24 um It, then 5.31 dB at tt and 5.57 dB at ss_hot once It was 11 fingers of the bias unit (44.2 uW at tt).
#. I1's degeneration raised from 6.25 to 8.3 kOhm to quieten its noise current: 5.67 dB at ss_hot. This attempt measured the wrong thing. The bias unit's resistor was left at 50 kOhm, so I1's current fell along with the change and the run did not show what more degeneration alone would give.

At 8 uA and 0.3 um, M1 already ran at a gm/Id of 22.6, close to the weak-inversion limit, so a wider M1 was not tried then, because its Miller capacitance would cost attenuation. The noise figure row stood in ``signoff/pending`` with 5.57 dB at ss_hot until revision 2, which moved the reference to a 290 K source and met the row with more current in M1 and I1 and a wider, shorter M1 (Revision 2: noise figure against a 290 K source, below).

Mirror ratio of It off by 8%
----------------------------

A 24 um It against a 2 um bias unit, with degeneration resistors at a 13:1 ratio, gave 13.5 uA instead of 12.5 uA and pushed the typical supply current to 40.6 uA (48.7 uW). It was then made 11 fingers of exactly the bias unit with an 11:1 resistor ratio, 11.8 uA at tt. Revision 2 made It 58 units of the PMOS bias diode's unit, for about 15 uA.

I1 near triode at ff_hot
------------------------

With 0.1 V of I1 degeneration and M2 in deep weak inversion, x sat at 0.22 V at ff_hot and left I1 with 36 mV above saturation before any signal swing. The x level spreads by about 0.13 V over the corners because it is M2's VGS, so we cut I1's degeneration to about 0.05 V and raised M2's to about 0.07 V, and the ac bench printed ``i1_margin_mv`` and ``it_margin_mv`` at every corner as rows of the project's own. Revision 2 took these margins at the signal peak, which the headroom bench now prints, and I1's degeneration is 100 mV since commit 771f449 (I1 out of headroom at the crossings, below).

Time step too small during the wake
-----------------------------------

The whole-channel wake at gain_lo = 0 stopped at 2.2 us with "timestep too small" at node ibias under trapezoidal integration. All benches then ran with ``method=gear`` from the ``[spice]`` section of ``signoff/lna.toml``, and the same run completed.

Reset-state loop gain near one at the first break
--------------------------------------------------

The first loop bench joined the reset switch to the M1-drain side of its xd to xg break. In RESET that leaves the loop through the closed switch unbroken, so the probe only saw M2 working into the degeneration resistor, whose far end is held by the other half. The loop gain came out close to one, peaked at -0.035 dB at ss_hot and had no unity crossing there, and the run was void. The switch now joins the M2 side of the break, which cuts both loops. The reset-state loop then crossed unity near 1 MHz with 106 to 127 deg of margin at the four corners (``signoff sim``, loop bench, schematic, commit cf7c0a2).

Time step too small at the bond wire
-------------------------------------

Three whole-channel runs of the first full sign-off run stopped with "timestep too small" at the element node. The 1 nH bond and the 100 fF pad form a lossless tank near 16 GHz, which every switch edge rings. The bench bond now carries 0.5 Ohm, about a 25 um gold wire's skin-effect resistance at that frequency. The ss_hot run that had stopped at 1.28 us then went past that time. The notes below show that the tank was not the only cause.

Shunt advance raised from eight to sixteen clocks
--------------------------------------------------

The reading of the changed sequence (R3-1 in the design review) pointed out that the closed reset loop holds the gate through about 1/gm2 (10 to 40 kOhm), not a short, so the pad-side recovery after the shunt opens is slower (50 to 70 ns) than the element's own time constant. Eight clocks left 6 to 14% of the one-clock error, which grows with the switch overdrive at fast and 1.32 V. The shunt now opens NS = 16 clocks (320 ns) before rst, which costs no wake time because RESET keeps its 100 cycles.

Time step too small at a clock edge
-----------------------------------

With the bond damped, the whole-channel wake at tt and gain_lo = 0 still stopped at a clock edge in RESET (1.53 us), this time at node ibias, and so did the function bench at ss_cold. Gear integration alone did not clear it, and maxord = 2 had not cleared the earlier bond-wire stall either. The ``rshunt=1e12`` option, which puts 1 TOhm from every node to ground, took the same run past that edge in the same time. Runs with reltol = 1e-4 and with trtol = 1 were slower and were stopped before they reached it. It adds 0.3 pA at the gate level, 40 uV over the 120 us window on Ca + Cg and equal on both sides, so it is kept in the ``[spice]`` options of ``signoff/lna.toml``.

Even with ``rshunt``, the next full run lost four of the twelve whole-channel runs the same way, each at a 0.2 ns clock edge or at the rst edge (tt and ss_hot, nodes el, ibias and the bench clock buffer's inner node). Raising itl4 to 100 did not move the failure, and 0.5 ns edges, or looser tolerances alone, only moved it to another edge. A real load at each bench driver input (the kit buffers had been fed through 1 kOhm into their own 2 fF alone) cleared the two runs we reran, but the next full run still lost four, at clock edges again. A function run that stopped at 0.79 us at ss_hot went past 1 us with trapezoidal integration, with first-order gear and with trtol = 1, and stopped at the same point with second-order gear, with or without a larger gmin. First-order gear then lost six of the twelve in the next full run, again at clock edges, and second-order gear with the KLU solver stopped a typical function run at 0.66 us. Trapezoidal integration took the three runs that had failed last past their failing edges, but in the full run it lost six of the eight wake runs while keeping three of the four function runs. Replacing every rppd with a plain resistor left the same ss_cold wake failure at the same instant, so the kit's resistor model is not the cause. The runs are repeatable, so each deck keeps the integration that completed most of its runs: the wake deck second-order gear (seven of eight), the function deck trapezoidal (three of four). Both use abstol = 100 pA and vntol = 10 uV, the logic inputs have 0.5 ns edges (2.5% of the 20 ns period) and 10 fF of wiring at each bench driver, and ``lna`` carries 5 fF of estimated wiring on bias_en, rst and shunt. The integration method also moved the power figure, 44.20 uW at tt with gear and 44.85 uW with trapezoidal integration, which is how the function deck ran then. The cause was not found. It sits with the MOS devices of the whole channel at clock edges, since the frontend benches, which have no clock, never stop. Both whole-channel decks now run second-order gear with reltol = 3e-4 and the default abstol and vntol (``bench/lna_inputs.inc``), which completed all twelve runs at the four corners in both full CI runs with the core extracted (commits 771f449 and 78e5c41).

Resistor body tied to vdd
-------------------------

The rppd degeneration of It and of the PMOS bias diode had its body terminal on vdd. The body of an rppd is the substrate, so it must be on vss. The error moved only the poly-to-substrate capacitance from one AC ground to the other. Both bodies are now on vss, as every other rppd is.

Revision 2: noise figure against a 290 K source
-----------------------------------------------

Referred to the element as a 290 K source, the first cut reads 6.11 dB at ss_hot. Revision 2 moves the power into M1 and I1 (10 uA each, M2 at 5 uA, mirror ratio 0.5) and quietens I1 with more degeneration. Each step below is a ``.noise`` run at 7 MHz on the schematic, with the gain and the headroom rows from the ac bench at the four corners.

#. Re-split with a level-shifted reset point from a permanent 3 uA sink, with 150 mV of degeneration on both I1 and the sink: 4.66 dB at tt and 5.31 dB at ss_hot. The sink at the lower end of R_ls had 26 mV above saturation at tt before any signal, so it left saturation at the signal peak.
#. The sink replaced by a resistor divider from x: the divider loaded x, and the gain fell by 2.3 dB to 19.4 dB at tt.
#. The sink on a bias line of its own with 60 mV of degeneration: 5.46 dB at ss_hot, because the sink and its resistor added 82 nV²/Hz. R_ls in the reset path also raised the gate's settling time constant with Cs to 0.55 to 0.65 us at ss_cold. The gate was 13 to 36 mV short of its level when the shunt opened, and the reset bench read 8.4 mV of offset at ss_cold with no mismatch.
#. M1 swept at 10 uA, the rest as in step 3 (ss_hot): 24u/0.3u 5.46 dB, 24u/0.2u 5.35 dB, 24u/0.15u 5.37 dB, 24u/0.13u 5.44 dB, 24u/0.4u 5.63 dB, 16u/0.2u 5.53 dB, 32u/0.2u 5.28 dB, 48u/0.2u 5.27 dB, 64u/0.2u 5.33 dB. The induced gate noise of M1 (about a quarter of its share) barely grew with width, and 32u/0.2u was kept.
#. R from 5.7 to 5.0 kOhm: 5.00 dB at ss_hot, with the gain up by 0.9 dB and THD at -46.9 dBc or better.
#. The level shift removed. The wider, shorter M1 lowers VSG1, and It's degeneration drops to 45 mV, so It keeps 26 mV at the signal peak at ss_cold without it. The reset then settles with a time constant of about 0.25 us, and the nominal offset fell to 0.3 mV. This gave 4.94 dB at ss_hot.

The design kept then read 4.37 dB at tt and 5.00 dB at ss_hot (``signoff sim``, schematic, commit 6f7ef57). Commit 771f449 later set I1's degeneration to 100 mV and resized M2 and M3, and the schematic run of commit 364d80a read 4.411 dB at tt and 5.045 dB at ss_hot (``make schematic-run``).

PMOS bias branch too slow at 0.25 uA
------------------------------------

With 0.25 uA in the PMOS diode, the pb line, which carries the gates of both It devices, had not settled 2 us after bias_en at ss_cold, so the reset started late and the outputs were still moving at release. The branch now carries 1 uA, and pb settles within about 0.6 us.

It off by 11% at ff_hot
-----------------------

With Mmn at the 1 um length of the NMOS diode, its drain at pb (0.8 V at ff_hot, against the diode's 0.18 V) raised its current by 11% through DIBL. It, and with it M2's current (It less I1), came out high at ff_hot and low at ss_cold. Mmn is now 2 um long, and its current stays within 3% of the diode's at the four corners.

Offset from small M2 and M3
---------------------------

With M2 at 2u/1u and M3 at 1u/1u, the 30-sample reset run at tt gave 37.2 mV at worst (sigma 14.8 mV). Their threshold mismatch reaches the output as a current error of M3, which the reset does not store. At 3u/2u and 1.5u/2u, with 5.2 and 10.4 kOhm of degeneration, the same run gave 17.3 mV at worst (sigma 4.9 mV), and the follower loop's unity-gain frequency fell from about 70 MHz to 27 to 38 MHz. Commit 6f7ef57 made M3 2.1u/2.8u. A regression of the offset samples on each device's threshold draw then showed M1 and M3 as the main terms and M2 as stored (RV-2 in the design review), and commit 771f449 gave M2 the same unit finger, two of them.

I1 out of headroom at the crossings
-----------------------------------

With 140 mV of I1 degeneration, I1 kept 13.5 mV above saturation at the signal peak at ff_hot, and with 125 mV the crossing of ff devices with wcs resistors gave 7 mV, because the degeneration drop grows with the resistor corner while x does not. At 110 mV the worst crossing (ff at 70 C and 1.08 V) left 21.6 mV, at a cost of 0.05 dB of noise figure at ss_hot against 140 mV. RV-3 in the design review asked for more room at that crossing, and I1 now has 100 mV, which left 26.5 mV there (``make crossings``, schematic, commit 9ecac92). The noise cost of the last step from 110 to 100 mV was not run on its own; the noise rows of the full run include it.

Sequencer clock hold gate
-------------------------

A first version of the static gate ahead of the clock gates was an AND of clk, en and not-READY. When en rose in the clock's high phase it gave the synchronizer an early edge, and the sequencer bench failed 117 times. The gate is now an OR of clk, not-en and READY (sg13g2_or3_1), which holds the clock high, so en rising can only pull it low and the first edge after a wake is a real clock edge.

Layout of the core
------------------

Each of these was met while the Magic script was brought to a clean DRC and LVS run (``signoff run signoff/core.toml``).

- Metal1 across whole rows (M1.b, 214 errors): a sign error made the bridge from the dummy fingers to the tap ring span the full row. The sign is fixed.
- Vias on gate lines too close (M1.b, M2.b): the 0.16 um gate lines had their via pads centred on them, too close to the contact columns and to the straps of the row above. The gate via stacks now grow upward, and the rows are spaced further apart.
- Contact spacing (Cnt.b): where the mirror row's taps ran into the tap ring, the two contact strips merged. The taps now stop at the ring edge and join it by a Metal1 bridge.
- Metal2 minimum area (M2.d): some load end pads were too small. One flagged pad was an s3 strap that missed its riser, which would have been an open. Straps are now drawn out to their risers, and the pads are larger.
- LVS refused the resistors for lack of EXTBlock. The first EXTBlock covered only the resistor heads, but Magic writes the rppd body as PolyRes (128/0), not GatPoly, so the block now covers 128/0 and the heads.
- Coupling between the halves: with the drain straps of both halves side by side, ta to tb coupling was 42 fF and xa to xb 27 fF, and the wiring on x and t differed by about 30% between the halves. Reordering the straps, turning them round every other row and moving the drain to the middle column brought this to 1.5 fF and 1.0 fF.
- Loads drawn too short: the first loads came out 13.75 um long, because the size table divided each load's length by its count. The table now lists each resistor as bars and count.

Probes that an extracted core does not keep
-------------------------------------------

Once the core was drawn, the ac and noise benches probed device parameters (``@n...[vdss]``) and noise sources inside the followers by their schematic names, and the ac and drift benches probed ``xgm.ta``. The extracted core is flat and keeps neither the device names nor that net's name, so those figures came out void. The transconductor now brings ta and tb out as ports, so they are nets of the core itself and keep their names in both views. The device-level figures moved to two benches of their own (``headroom`` and ``noise_parts``) that build the frontend from the core's blocks on the schematic, with the drawn core's extracted wiring on x, t and the outputs. The loop bench, which must break the loop inside the core, does the same.

Whole-channel runs too long for CI
----------------------------------

With the core extracted, the CI run of the full configuration took 2080 s on this machine's 8 cores. The eight wake runs (850 to 1090 s each) fill all eight cores, so the four function runs (660 to 780 s) only start as they finish, and the whole run lasts about the short benches, plus one wake run, plus one function run. A wake run at tt, timed with ``rusage``, took 17012 timepoints (480 s) up to ready and 14928 (354 s) over the 5 us hold after it, at about 28 ms a timepoint: the sequencer's 910 transistors are three quarters of the devices, and the extracted core, whose fingers come out one device each, adds 266 where the schematic has 30. Even an idle clock period costs about 59 timepoints, because the pulse source's four breakpoints a period each restart the integration at first order with a short step.

What was tried:

- A 50 MHz sine as the clock source, squared by the same kit buffer, took an idle period from 59 to 35 timepoints in the sleep deck. In the wake and function decks at the four corners, ten of the twelve runs stopped with "timestep too small" at bias_ref, bias_out, el or a bench buffer's inner node between 0.2 and 0.9 us, and the ff_hot function run that finished reported ready at 0.29 us and a gain of -3.7 dB, which no sequencer clocked at 50 MHz can give. The cause was not found, and the pulse source stays.
- Pulse edges of 1 ns instead of 0.5 ns stopped a typical wake run at 0.90 us (node bias_out).
- Without the 2 ns step limit, the wake run took more timepoints (35839 against 31940), not fewer.
- trtol = 20 cut the time by about 31% but voided the ff_hot function run and a wake run; reltol = 1e-3 voided wake runs (the integration notes above).

What was kept: the function deck measures six periods of its tone after one settling period (1 us, 50 clock periods) instead of ten after three (1.86 us), still from 0.1 us after ready; the wake deck stops 5.1 us after rst falls instead of 5.25 us; and the reset deck stops 1.5 us after release and averages the offset over its last 0.5 us instead of 2.0 to 2.5 us in a 5.2 us run. Over the 30 samples at tt the reset change moved no offset by more than 1.2 uV (worst 14.237 mV before, 14.236 mV after, ``signoff sim``). The function and wake changes move no time step before the new end, since both decks fix their step limit, so those runs are the same up to there.

The sleep deck, whose two runs start among the function runs, was then made to average over 0.4 to 0.8 us instead of 1.2 to 1.6 us (20 clock periods either way): 564.05 nA against 564.16 nA at ff_hot and 102.7 nA against 104.0 nA at ss_hot (``signoff sim``, extracted core), in half the run time.

With the function, wake and reset changes, ``.ci/run`` on a clean clone of commit 78e5c41 took 1727 s on this machine's 8 cores, against 2080 s before, and completed every run.

In the CI run of commit 8e10f7a (1689 s) the two sleep runs took the first cores that the wake runs freed, ahead of three of the four function runs, and the ff_hot function run, the last to end, started 69 s later than it could have. The sleep deck now averages over 10 clock periods from 0.2 us in a 0.4 us run: 105.2 nA at ss_hot and 565.5 nA at ff_hot against 102.7 nA and 564.05 nA before, in 31 and 37 s instead of 60 and 69 s (``signoff sim`` at the two corners, extracted core, commit 6d9b4b7). The row is a missed stretch row either way.

On a slower machine, ``signoff run signoff/lna.toml`` on commit 5719efe took 3155 s and failed. One reset sample, run alone, took 17.5 s there against 9.2 s on the machine where the same configuration had passed in 1909 s (commit e638382). The wake runs took 1460 to 1709 s, and both ff_hot wake runs passed the bench's 30-minute time-out and gave no value. The wake and function benches now have a time-out of an hour. Two speed-ups were then timed on the first 1.2 us of the tt wake run at gain_lo = 0 (sleep, en and the start of BIAS), one ngspice run each, two at a time:

- as it runs (Sparse 1.3 solver, the extracted core as signoff writes it): 360 s;
- with the KLU solver: 317 s;
- with the extracted core's parallel fingers merged into one device each (266 MOS devices to 19, same capacitors): 296 s;
- with both: 254 s.

Neither was kept then. Together they cut 29%, which still left the run well over 30 minutes on that machine. KLU had stopped a function run before (the integration notes above), so it needs the twelve whole-channel runs repeated first. A merged core would replace the sign-off's extraction with a netlist of the project's own. On that machine ``.ci/run`` took longer than the 30 minutes that CI aims at, and a row of ``signoff/pending`` was added for it.

With the hour-long time-out, ``signoff run signoff/lna.toml`` on commit 364d80a passed on that machine in 3392 s. The wake runs took 1499 to 1948 s (ff_hot the longest) and the function runs 1068 to 1203 s. ``.ci/run`` on a clean clone of commit 1675af7 then passed there in 3303 s.

Model fit against the whole path
--------------------------------

Each of these was met while the model bench was brought to agree with the whole-path run at 7 MHz (``signoff sim`` on the model bench, core extracted).

- The first fit drove gate a from a source and held gate b on another, and read the core's gain as the gate-to-output transfer. The model then gave 0.33 dB more gain than the whole path at tt. In the channel the reference gate is held only by its attenuator, about 0.8 pF, and the follower pair couples about 35 fF from one gate to the other, so the reference gate follows the input by about 4%. The core bench now records the current into the quiet gate as well, and the model carries that coupling as a capacitor between the gates. The error at tt fell to 0.04 dB.
- With the gate on an ideal source, the input noise at the gate came out about 11% higher in power than the core gives on its capacitive gates, and the model's noise figure read 4.70 dB at tt against the noise bench's 4.40 dB. The noise and the tone for the third-order term were then taken from the core with its gates on the fitted attenuator capacitance, and the model read 4.34 dB.
- The shunt branch was first a plain capacitance fitted over 2 to 12 MHz. At ss_cold the shunt switch has about 470 Ohm, a fifth of a radian with 11 pF at 7 MHz, and the lower setting then read 0.33 dB too much gain. The branch was made the switch's resistance in series with the capacitor, fitted from the closed less the open admittance, and ss_cold then read 0.03 dB.

Revision 3: extraction that keeps the devices' own capacitance
--------------------------------------------------------------

signoff's extracted netlist of the core set ``pre_layout=0`` on all 266 MOS devices. In the kit's sg13_lv models that shortens the gate overlap ``lov`` by 9 nm and moves the charge length ``dlq``, an allowance that an extractor seeing inside the device would add back. Magic's capacitance extraction sees the wiring, Metal1 over the gate included, but not the overlap and fringe of the gate to its own contacts. The pad capacitance therefore read 65.7 fF at tt on the extraction against 71.0 fF on the schematic, although drawing can only add capacitance.

The benches now simulate the project's own extraction (``make layout``): KLayout flattens the core, Magic extracts it with capacitance only (``layout/extract.tcl``), and ``layout/merge_fingers.py`` merges the parallel fingers of each device into one instance with ``ng`` fingers and leaves the kit's ``pre_layout = 1`` in place. Fingers merge where they share all four nets, and the 52 dummies whose four terminals sit on one net are left out. The 266 MOS devices become 14. signoff judges LVS and the wiring capacitance (539.5 fF, the same as its own extraction) on this netlist.

Merging is not free of model effects. M1 alone (32u/0.2u at the follower's bias, tt) has 52.0 fF of gate capacitance as one device with four fingers and 56.8 fF as four devices of one finger, with or without ``pre_layout``. The per-device terms of the kit's model card are counted once for a device with ``ng`` fingers, as in the schematic, and once a finger when each finger is an instance of its own. On the same extraction at tt (``signoff sim`` of the ac bench, the ac deck of commit af56db1; schematic from make schematic-run on commit 364d80a, whose ac deck and circuits were the same):

===========================  ==========  =================  ========
Netlist                      pad (fF)    gain min (dB)      step (dB)
===========================  ==========  =================  ========
signoff's, pre_layout 0      65.73       22.06              21.74
fingers apart, pre_layout 1  80.74       21.65              21.47
merged, pre_layout 0         57.25       22.33              21.89
merged, pre_layout 1         72.78       21.91              21.61
schematic                    71.01       22.35              21.63
===========================  ==========  =================  ========

Every row then ran on the new netlist. The table gives each row's worst figure in ``signoff run signoff/lna.toml`` on commit 364d80a (signoff's extraction) and on commit abf3241 (the project's), which also holds the benches' held gates and full gain band and Ca's bottom plate at 7 fF in place of 5 fF (below). No row was lost.

=================================  ===============  ===============  ======
Row                                364d80a          abf3241          Limit
=================================  ===============  ===============  ======
gain (dB)                          21.20 ff_hot     21.01 ff_hot     ≥ 20
gain_step (dB)                     21.52 ff_hot     21.37 ff_hot     ≥ 20
input_capacitance (fF)             67.49 ff_hot     76.97 ff_hot     ≤ 100
noise_figure (dB)                  5.035 ss_hot     5.099 ss_hot     ≤ 5.5
thd (dBc)                          -45.58 ss_cold   -45.48 ss_cold   ≤ -40
offset (mV)                        14.96 ss_cold    12.58 tt         ≤ 25
drift (mV)                         0.391 ff_hot     0.521 ff_hot     ≤ 100
wake (us)                          2.546 ss_cold    2.546 ss_cold    ≤ 3
function (dB)                      22.21 ff_hot     22.03 ff_hot     ≥ 20
power (uW)                         45.21 tt         45.21 tt         ≤ 48
model_gain (dB)                    0.137 ff_hot     0.147 ff_hot     ≤ 0.5
=================================  ===============  ===============  ======

The offset samples draw one mismatch for each merged device in place of one a finger. The kit scales the threshold's spread as one over the square root of the device's whole area, so the statistics are the same, but the draws, and so each sample, differ.

The merged netlist with the kit's allowance is what we sign off on. It stays at or above the schematic's pad capacitance at every corner (table in the README), while the netlist with the fingers apart counts the per-device terms of M1 four times.

Revision 3: the model's distortion and noise
--------------------------------------------

Each was met while the model was held to the transistors on noise figure, pad capacitance and THD (``signoff sim signoff/lna.toml model`` at each corner, commit bb8e041).

- The third-order term took only the pole pair out of the 7 and 21 MHz tones, while the terminated deck also loads the output with a pole near 36 MHz, so a3 read about 12% low (-59.3 at tt). A synthetic record with that load returned -49.3 for a true -59. The fit now divides each harmonic by the terminated deck's own transfer measured at 7, 14 and 21 MHz. At tt a3 became -66.8, and the model's HD3 -48.94 dBc against the transistors' -48.82.
- The model had no second-order term, so its THD at 20 mV was its third harmonic alone (-50.0 dBc against -46.6 on the THD row at tt). A real a2 fitted from the tone gave HD2 of -72 dBc against the transistors' -51.0, because their second harmonic lies about 90 deg from u² at every corner. The model now carries a2 and a derivative term tau2·d(u²)/dt, and read HD2 -51.4 dBc at tt.
- With en²(1 + fc/f) fitted from 1 kHz to 12 MHz, the flicker points pulled the white level down and the rise from output-side noise was missing. The model's noise figure read 0.18 dB low at ff_hot (4.76 against 4.95 dB). The fit now adds (2πf·tn)² and runs from 100 kHz to 20 MHz, and the error was 0.03 to 0.05 dB at every corner.
- A model with a3's sign flipped still met the ``model_thd`` row (0.51 dB off), because THD sees the sign only through about 0.3 dB of compression. The third harmonic's phase against the cube of the fundamental moves by 180 deg, so the ``model_hd3_phase`` row holds it: 172 deg on that copy of the model, 1 to 12 deg on the fit. A copy with en² doubled read 2.08 dB off on ``model_noise_figure``.
- In OpenVAF the flipped term had to be written as ``- a3*u*u*u``. Written as ``+ -a3*u*u*u`` it compiled into a model whose small-signal gain moved by 0.042 dB whatever a3 was.

Revision 3: the small-signal benches
------------------------------------

Each was met in a reading of the benches and rerun with ``signoff sim`` at the four corners (commit dda897a against a38d962, core extracted).

- The hold sources sat at 0 V behind 100 MOhm through the wake, so each floating gate drooped after release. At 3.6 us it was 4.0 to 4.5 mV below its stored level, and with the hold's own leakage the held gate in the ``.op`` sat 2.8 to 4.5 mV low. The holds now stay open during the wake, the gate is read 0.3 us after rst falls, and one ``.op`` corrects each source for the current that the gate leaks through its hold. The gates then sat within 0.01 mV of their stored level, and the rows moved by at most 0.02 dB of gain and 4.6 mV of headroom.
- The reset loop was checked with the shunt closed only, although a high-gain wake spends its last 16 clocks with the shunt open. With only Ca and the gate on the node, unity gain moves from about 1.4 MHz to 27 to 33 MHz, and the margin fell to 99.8 deg at ss_cold (98.4 deg at worst in the crossings). ``pm_reset_deg`` is now the worse of the two cases.
- The gain row's grid stopped at 11.9 MHz. The row now takes a linear sweep from 2 to 12 MHz with both ends, which read 0.016 to 0.022 dB lower.
- The shunt switch's comment gave about 100 Ohm at ss_cold. Its gds in the ac bench's low-gain ``.op`` gives 465 Ohm there (0.66 V of gate drive) and 109 Ohm at tt, and the comment now says so. The gain step still met its row, 21.65 dB at ss_cold.

Revision 3: CI time
-------------------

``.ci/run`` on a clean clone of commit 7f122e4 took 3491 s on the machine of the last landing. Two causes set it. Each whole-channel run was long, and the runs started late. signoff starts its runs in the order of the rows, the locked rows first, so the twelve whole-channel runs started only after every ac, noise, thd, reset and drift run, and with one run a core the four function runs waited for the eight wake runs. Each lever below was timed on this machine, one ngspice run a core, unless it says otherwise.

- Merged fingers. With the project's extraction (14 MOS devices in the core in place of 266), a reset sample took about 3 s at tt against 13 s, and the model bench 10 s against 24 s. The whole-channel runs, where the sequencer's 910 transistors dominate, gained less: at tt the function run took 509 s on the merged core against 632 s on signoff's own extraction, and the wake run with its 1 us hold 466 s against 651 s (``signoff sim``, each with one other whole-channel run beside it, commits 26babed and 2b10476, whose circuits and decks were the same).
- Hold after release. The wake deck held 5 us after rst fell, to read the settled value, while the outputs move by less than 25 uV after the first microsecond. On the 5 us records of the eight wake runs (four corners, both gain settings, merged core, commits af56db1 to dad2d7c, whose circuits and wake deck were the same), ``bench/post/ready.py`` gave the same verdict and the same ready_us to the last printed digit with a 1 us hold as with 5 us, and settle_us moved by 0.6 ns at most. Between 1 and 5 us after release no output moved by more than 24 uV (ff_hot, gain_lo 1). The deck now stops 1 us after release. With the 5 us hold a wake run took 841 to 868 s at the other corners, four runs side by side, and with 1 us the tt run took 466 s with one run beside it.
- Start order. The Makefile gives ``signoff run signoff/lna.toml`` twice as many jobs as cores, so that the twelve whole-channel runs start together and share the cores with the rest, and no run waits for a free thread behind them.
- KLU. At tt the function run took 614 s with KLU against 660 s without it, and the wake run with its 5 us hold 926 s against 1055 s (the four runs side by side, merged core). The gain is 7 to 12%, and KLU had stopped a whole-channel run before (Time step too small at a clock edge), so it stays out until the twelve runs complete with it twice in a row, which would cost two full sets of whole-channel runs.
- Reset count. The outputs settle at gain_lo 0 about 20 ns after the shunt opens, and at gain_lo 1 they settle 0.42 us before release at ss_hot, only 0.10 us (five clocks) before the shunt would open. A shorter RESET state would save at most five clocks, 4% of a wake run, with no margin left, so NR stays at 100.

``.ci/run`` on a clean clone of commit 9c22275 took 1062 s on 8 cores with every run complete. A second clean clone, of commit dc367af, whose circuits and decks were the same, lost the ff_hot function run to a time step too small at node bias_ref at 2.505 us (below), and a clean clone of commit abf3241 then took 898 s with every run complete, and one of commit fc6fea5, which changed only documents, 1122 s.

Revision 3: extraction order
----------------------------

Two builds of the same core gave netlists with the same devices and capacitors, but Magic wrote the coupling capacitors in another order, and each with its two nets in another order. ngspice's time steps depend on the order of the elements, and the whole-channel runs sit close to the edge that the notes above describe, so the ff_hot function run of one clean clone (commit dc367af) stopped with a time step too small at bias_ref, 2.505 us into the wake, while the same run of an earlier clone (commit 9c22275) had completed. ``layout/merge_fingers.py`` now writes each capacitor with its nets in name order, sorts the capacitors and numbers them afresh, so every build of a layout gives the same netlist, byte for byte. All twelve whole-channel runs completed on it in ``.ci/run`` on a clean clone of commit abf3241. The fragility at clock edges is not cured by this, only made repeatable, so a change of layout or netlist can meet it again.

The routed sequencer's extraction, whose couplings are lumped to ground, still differed between builds: two clean builds gave one capacitor as 1.00615e-14 and 1.00616e-14 F, because each net's total was summed in the order that Magic wrote its couplings. The totals are now summed with ``math.fsum``, which rounds once, so the order does not move them (a test sums the same couplings in two orders that had printed 2.81539e-15 and 2.81538e-15). The fragility at clock edges itself is met in Revision 4: whole-channel runs stopping at clock edges.

Sequencer die size
------------------

With the project's own supply grid (Metal1 rails and one TopMetal1 strap for each supply, no ring), the sequencer's core was shrunk in steps of about 6% and taken through ``flow/run.sh`` at each step. Each of these was met on the way.

- A core margin of 1.68 um came out as 3.78 um. The floorplan snaps the rows to whole row heights from the die's lower edge, so the core lost its top row and held 11 rows instead of 12. It routed clean, but it was not the floorplan we had asked for. The margin above and below is now set to one row height.
- At 11 rows of 88 sites (42.24 x 41.58 um, 1756 um²) and a placement density of 0.9, the detailed placement after the hold buffers stopped with DPL-0036 on one cell. The hold repair adds five buffers once the cells are placed, and in a core this full the legalizer found no site for them. At a density of 0.95 the same core routed clean, 96% full, and one step smaller (10 rows of 94 sites, 1705 um²) failed in the same way on two cells. That is the limit, so we backed off to 12 rows of 100 sites (48 x 45.36 um, 2177 um²), which is 78% full once routed. There a trial netlist with four more flops and two gates (15% more cell area) routed clean at 92%, and so did the design with OR_SEED 2 and 3 and with placement densities of 0.7 and 0.85.
- A core with no margin at all routed clean, but the cells' NWell reaches 0.3 um past their left and right edges and 0.39 um past the top, and the rails 0.22 um past the row, so the block's shapes would cross its outline. The margin at the sides is 0.96 um.

The die is now 49.92 x 52.92 um (2642 um², against 19600 um² with the stock grid). ``signoff sim signoff/lna.toml flow`` on commit eb90390 gave 0 violations, setup slack 5.714 ns (slow) and 5.825 ns (fast), and hold slack 0.427 ns (slow) and 0.111 ns (fast).

Revision 4: the core's mirror row
---------------------------------

The first drawn core placed half b's units of the mirror row at mirrored places and also reversed their net order, so M2b and M3b had source and drain on the opposite sides from M2a and M3a, and current flowed the other way through the two halves' M3. A transistor's current depends slightly on its direction, because angled implants and the gate overlap are not symmetric, and M3's mismatch is not stored by the reset, so such a difference reaches the output as offset. Half b's units now keep half a's orientation and terminals and only take mirrored places (commit 64e3787). DRC and LVS still pass, and on the extracted core ``signoff sim signoff/core.toml ac`` moved gain_min from 21.8936 to 21.8978 dB at tt and from 21.0088 to 21.0125 dB at ff_hot; the pad capacitance moved by less than 0.001 fF.

Revision 4: drawing the attenuator
----------------------------------

- Via cuts. The shared via paint was 0.19 um. Magic cuts a via only where the paint holds the 0.19 um cut and a 5 nm border, so the first attenuator had no Via2 to Via4, and LVS merged all plates into one net and found the rings open. The via paint is now 0.2 um (``via_region`` in ``layout/rules.tcl``).
- Segment top plates. Abutted 41 um segments left their TopMetal1 top plates 1.6 um apart, below the 1.64 um of TM1.b. The pitch is now set by the top plates plus 1.64 um, and Metal5 fills the gap between the bottom plates.
- Switch guard ring. With no gate contact on the top side, the generator's guard ring left pSD 0.28 um from the NMOS gate (pSD.j asks 0.30 um). The switch is drawn with ``set_y_to_guard 0.30``. The PMOS generator does the same at the uncontacted end (pSD.i), which ``layout/core.tcl`` meets the same way.
- Plates unheld. When Cs was split into four segments, the small-signal benches' hold on the single plate net found no net. The segment plates floated in the ``.op``, and at tt the low-gain ``.op`` fell back to a transient operating point and gave a gain step of 96.4 dB in ``signoff run signoff/attenuator.toml``, a pass that meant nothing. ``bench/hold.inc`` now holds each of the four plates a side.
- The layout fault. With ``extracted =`` set, signoff simulates a project netlist only where it matches the schematic, so a slip drawn in the layout alone gave no gain-step value and was not caught. The attenuator's configuration simulates signoff's own extraction, on which the planted segment-width slip reads 13.39 to 13.74 dB at the four corners against 20 dB. A first version of the slip, on the segment length, also shrank the column below the arm and shorted the tabs into the switch row, so the slip was moved to the segment width.

Revision 4: the routed sequencer in the whole-channel runs
----------------------------------------------------------

The flow's routed netlist has 113 cells against the synthesized 85: eleven clock-tree buffers on its three clock nets, seven port buffers, three buffers from placement repair, six hold delay cells and one dummy clock load. Simulated on signoff's extraction of the routed GDS (1066 transistors, 5272 coupling capacitors), one wake run at tt took 1249 s against 466 s for the synthesized netlist in the last landing's notes. The lumped extraction (``layout/merge_fingers.py`` with cell sequencer: couplings between two signal nets moved to ground on both, 1499 capacitors) took 1271 s, two runs side by side, so the couplings were not the cost; the synthesized netlist, run side by side in the same way on the same machine on commit aaaa1e1, took 595 s. The routed run computed 22950 time points against 15150, from the clock tree's and the delay cells' staggered edges at every clock. A sequencer test deck on its own gave the same picture: 0.6 us of its transient took 109 s on the synthesized netlist and about 150 s on the routed netlist, with or without its capacitors.

Magic's flat extraction of the routed GDS also holds the flow's metal fill, floating pieces with only capacitors on them. Kept, they left the sequencer deck's matrix singular where rshunt was not set; the lumped extraction leaves them out.

Revision 4: assembling the front end
------------------------------------

- Stale port boxes. Magic's ``findlabel`` does not fail on a missing label; it leaves the box where it was. One gate line was drawn to a stale box, and the kit's DRC flagged Metal2 spacing at (+-15.38, 2.34). ``port_box`` in ``layout/frontend.tcl`` now stops on a missing label.
- One cell name in two blocks. The core and the attenuator both had a unit cell called ``switch_unit``, which in one Magic session would have bound the attenuator's switches to the core's cell. It was found before the first build by listing the blocks' cell files; ``layout/frontend.tcl`` renames the attenuator's cell to ``shunt_switch`` before it loads the core.
- Probe names. The front end's extraction first named its inner nets as the schematic's hierarchy with dots (``xcore.xa``, ``xata.plate1``), while signoff writes a bench's probe into a flat extraction with underscores (``xdut.xcore_xa``). The ac run then stopped on a missing ``x_over_g``, and the plate holds landed quietly on new, floating nodes. ``layout/merge_fingers.py`` now writes ``xcore_xa`` and ``xata_plate1``.
- A planted slip that LVS did not see. The first planted fault of the assembly placed the reference attenuator unmirrored; LVS still passed, because the script finds every port by its label and wired the right metal wherever it lay. The planted slip is now the shunt line landing on both arms' gate ports, which LVS catches.
- Wiring of the blocks benches. The benches that build the front end from its blocks carried the drawn core's wiring only, and the attenuator's schematic lost its estimated pad and gate loads when it was drawn, so these benches would have seen 20.6 fF less on each gate and 10.6 fF less on each pad than the front end's extraction. ``bench/blocks.inc`` and the loop bench now carry each net's total from the front end's extraction.

Revision 4: offset from the bias input beside the shunt line
------------------------------------------------------------

The first clean-clone run on the drawn front end (``.ci/run`` on commit aedd6a9) met the offset row, but with 23.12 mV worst against 25 mV, and a mean of -10.8 to -11.7 mV at every corner where the core alone had given -0.9 to -2.1 mV. The reset deck of that run's first tt sample, rerun with the nominal models, gave -13.4 mV; on the same deck the front end built from its blocks' separate extractions gave -0.25 mV, and the front end's extraction with its capacitors removed -0.18 mV. Putting the capacitors back a group at a time, and halving the set of signal couplings until one was left, found a single one: ibias to shunt, 11.1 fF, where the two lines ran 1 um apart up the gap between the core and attenuator B (bias_en ran the same way beside the other branch of shunt, also 11.1 fF). ibias is the bias diode's node through the input switch, and the shunt's edge 16 clocks before release kicked it. A vss shield now runs between the shunt line and the bias's inputs up both gaps and along the corridor, and the inputs run below the core's bottom edge to their ports, clear of the shunt line under the core's vss strap. ibias to shunt is 0.12 fF and bias_en to shunt 0.16 fF, and the same nominal deck gives -0.32 mV.

Revision 4: whole-channel runs stopping at clock edges
------------------------------------------------------

With the routed sequencer the ff_hot wake runs stopped on "timestep too small" at clock edges, each at a node of the bench's drivers or the pins they feed: at gain_lo 0.715 us into the gain_lo 0 run (``.ci/run`` on commit aedd6a9), at clk_in 2.335 us into the gain_lo 1 run (commit e50192d), and at clk_drive 0.635 us into the gain_lo 0 run (commit 7467dac), each run repeatable on its own. Three changes came out of copies of those runs, cut short past the failing edge:

- The digital pins had no wiring of their own in the channel's netlist. An estimated 5 fF on each (``spice/lna.spice``, for the channel's wiring from the pins to the sequencer) took the gain_lo case past its edge.
- reltol 2e-4 in place of 3e-4 did not take the clk_in case past its edge; a node tolerance of 10 uV in place of 1 uV did, in the same time, and so did abstol 1e-10 and gmin 1e-11 (slower). The whole-channel decks use vntol = 10 uV. At gain_lo 1 it moved ready_us, which there is the time the outputs enter their 10 mV band, from 2.552 to 2.571 us.
- The clk_drive case stopped with that tolerance too. For commit 0a27cec the wake and function decks ran a stopped run once more from the start at reltol 1e-4 and vntol 1 uV; on a cut copy that rerun passed the edge, and in ``.ci/run`` on a clean clone of that commit (2877 s) the rerun of the ff_hot wake at gain_lo 0 ran to its end. signoff voided the run all the same, because the first attempt's "timestep too small" stays in its log, so the rerun bought nothing but time and was taken out again.

With these changes the ff_hot wake at gain_lo 0 still stopped at clk_drive 0.635 us into the run, and the project's CI run of commit cce3971 ended with the lna configuration failing its spec group, where the clean clones here had ended open on that one run alone.

A copy of that run cut at 0.66 us stopped at the same instant as the full run in 3 minutes, and so did eight variants of it, each a setting that should not matter: chgtol 1e-13, trtol 20, method=trap on the deck's options line, reltol 1e-3, vntol 1e-4, abstol 1e-11, reltol 1e-3 with abstol 1e-10, and reltol 1e-3 without the clock pin's 0 V source. Seven of the nine stopped, at 0.205 to 0.635 us: six 0.15 ns into a falling edge of the clock source and one 0.30 ns into the first rising edge after en. In the deck as run the accepted points were 0, 0.05 and 0.15 ns into the edge; the next step failed to converge, and so did every shorter one that ngspice tried, down to 2.5e-21 s. Two facts of ngspice 45, read in its source, make one such failure final: a failed step is retried from the last Newton iterate of the failed attempt, and the kit's MOS model, compiled for OSDI, is evaluated at that iterate, where ngspice's built-in models take voltages predicted from the accepted points. KLU in place of Sparse left the chgtol and trtol variants stopping at the same instants.

Fix: the bench never lets one step span a whole edge. The clock is five pulse sources in series, each a fifth of the swing and a fifth of the edge, each a fifth of an edge later than the one below it, and the rst_n, en and gain_lo ramps are drawn in five segments (``bench/lna_inputs.inc``, ``bench/function.sp``). The waveform is the same 0.5 ns ramp (the stacked clock is within 1.2 pV of the single pulse source over the 3.85 us of a wake run), but every fifth of an edge is a breakpoint, after which ngspice restarts at a tenth of the segment. All nine variants of the cut copy then reached 0.66 us, in 119 to 226 s against 129 and 187 s for the two that had completed before (eight runs side by side in each set). The eight that record the clock pin show 33 clock rises 20.000 ns apart, and bias_en rising at 0.246 us, as in a deck of the routed sequencer alone with the single pulse source. The full ff_hot wake bench on the tree of commit ed0292c (``signoff sim signoff/lna.toml wake --corner ff_hot``) then completed at both settings: 2.575 us at gain_lo 0, the run that had stopped at 0.635 us, and 2.546 us at gain_lo 1. In ``.ci/run`` on a clean clone of commit 86636b9 (2152 s) all twelve whole-channel runs completed on their first pass, and signoff/lna.toml signed off with SIGNOFF PASS: wake 2.575 us at most (ff_hot, gain_lo 0), function gain 21.88 dB at least (ff_hot), active power 45.84 uW at tt. Each whole-channel run took 1615 to 1852 s, twelve at a time on the 8 cores, against 1340 to 1432 s on commit 7467dac. The sleep deck, which shares the bench's sources, moved from 543.5 to 559.2 nA at ss_hot and from 1202 to 1228 nA at ff_hot, most of it at the clock pin (531 to 546 nA and 638 to 648 nA): the waveform is the same, so this is the integration of the clock pin's charge with the shorter steps across each edge.

A first cut drew the clock as one PWL source repeated with ``r=``. In a deck of the routed sequencer alone at ff_hot the clock pin rose 0.3 ns early at 1.205 us, at one of the points where the repeated pattern starts again, an extra clock edge, and the sequencer released rst 2.646 us into the run against 2.746 us from the pulse source; the ff_hot wake runs on it released 9 clocks early at gain_lo 0 and 19 clocks late at gain_lo 1. The stacked pulse sources have no such seam.

Revision 4: what moved against revision 3
-----------------------------------------

The table compares ``signoff run signoff/lna.toml`` on commit abf3241 (revision 3: the drawn core's extraction, the attenuators and the bias as schematics with estimated wire loads, the synthesized sequencer) with the same run in ``.ci/run`` on a clean clone of commit 7467dac, where one of the eight wake runs (ff_hot, gain_lo 0) stopped on a time step too small and gave no value (the drawn front end's flat extraction, the routed sequencer in the whole-channel runs). Worst corners in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Revision 3
     - Drawn front end
     - Limit
   * - Gain, 2 to 12 MHz
     - 21.01 dB (ff_hot)
     - 20.85 dB (ff_hot)
     - at least 20 dB
   * - Gain step
     - 21.37 dB (ff_hot)
     - 21.31 dB (ff_hot)
     - at least 20 dB
   * - Pad capacitance
     - 73.47 to 76.97 fF
     - 86.41 to 89.41 fF
     - at most 100 fF
   * - Noise figure
     - 5.099 dB (ss_hot), 4.462 dB at tt
     - 5.226 dB (ss_hot), 4.585 dB at tt
     - at most 5.5 dB
   * - THD
     - -45.48 dBc (ss_cold)
     - -45.60 dBc (ss_cold)
     - at most -40 dBc
   * - Offset, 30 samples a corner
     - 12.58 mV (tt)
     - 11.15 mV (ss_cold)
     - at most 25 mV
   * - Drift, 10 samples a corner
     - 0.521 mV (ff_hot)
     - 0.315 mV (ff_hot)
     - at most 100 mV
   * - Wake
     - 2.546 us
     - 2.573 us (ss_hot, gain_lo 1; the ff_hot run at gain_lo 0 void)
     - at most 3 us
   * - Whole channel, 7 MHz gain
     - 22.03 dB (ff_hot)
     - 21.88 dB (ff_hot)
     - at least 20 dB
   * - Active power, tt
     - 45.21 uW
     - 45.86 uW
     - at most 48 uW
   * - Phase margin, reset
     - 99.79 deg (ss_cold)
     - 100.3 deg (ss_cold)
     - at least 45 deg
   * - Sleep current, stretch
     - 105.1 nA (ss_hot), 564.7 nA (ff_hot)
     - 543.5 nA (ss_hot), 1202 nA (ff_hot)
     - at most 100 nA, stretch

The pad capacitance rose by about 12 fF and the gain and noise figure moved with it: each gate now carries 20.6 fF of drawn wiring (6.1 fF inside the core, 12.6 fF in the attenuator, 6.1 fF of it to the four segments' plates, and 1.9 fF between them) where the schematic had estimated 4 fF, and each pad 10.6 fF (Ca's bottom plate 6.8 fF of it) against 7 fF. Every row with a value is met, the noise figure at ss_hot with 0.27 dB to spare. The offset's magnitude averages 3.43 to 4.17 mV across the corners, with a standard deviation of 2.64 to 3.22 mV, after the shield of the bias input (below); the shunt and reset switches' charge, now split over four switches a side, adds no systematic part that the samples show. The sleep current rose twice: the routed netlist's 28 added cells leak (the run on commit aedd6a9, before the pin wiring, gave 253.8 nA at ss_hot and 899.5 nA at ff_hot), and the estimated 5 fF of wiring on the clock pin is charged at every edge in sleep, about 270 nA at 1.08 V and 330 nA at 1.32 V.

Revision 4: CI time
-------------------

One wake run at tt was timed on the routed sequencer before the full run: 1249 s on signoff's extraction of the routed GDS, and 1271 s on the project's own with the couplings lumped, against 595 s for the synthesized netlist on the same machine (above). The twelve whole-channel runs then need about 12 x 1300 = 15,600 CPU-seconds, 1,950 s on 8 cores if nothing else ran, against about 12 x 550 = 6,600 CPU-seconds in revision 3. The rest of ``signoff run signoff/lna.toml`` (ac, noise, thd, 120 reset and 40 drift samples, loop, headroom, model, sleep, the faults) and the five block configurations, which ``make signoff`` runs beside it, share the cores with them, and the build (flow, layouts, extractions) runs before any of them.

``.ci/run`` on a clean clone of commit aedd6a9 took 2180 s, of e50192d 2217 s and of 7467dac 1690 s on 8 cores, each with one whole-channel run void (Revision 4: whole-channel runs stopping at clock edges). On 7467dac the eleven complete whole-channel runs took 1340 to 1432 s each, twelve at a time on the 8 cores. A run of commit 0a27cec, whose decks ran a stopped run once more at reltol 1e-4, took 2877 s, and signoff voided the rerun run all the same (Revision 4: whole-channel runs stopping at clock edges). With every edge broken into fifths, ``.ci/run`` on a clean clone of commit 86636b9 took 2152 s with all twelve whole-channel runs complete, each 1615 to 1852 s.

Levers tried, with what each gave:

- The sequencer's couplings lumped to ground in its own extraction: no gain (1271 s against 1249 s a wake run).
- The routed netlist without any wiring, on the kit's cell netlists: a test deck of the sequencer alone took the same time as on the lumped extraction (0.385 us of transient in 100 s against 0.45 us in 120 s), so the routed cells and not their wiring set the time.
- The block configurations side by side with the channel's, two simulations each, so that they end while the whole-channel runs are still going.
- Not tried: the KLU solver (7 to 12% in revision 3, and it had stopped a whole-channel run), and a smaller clock tree or fewer hold cells from the flow, which would change the sequencer that the channel is signed off with.

The ``ci_time`` row in ``signoff/pending`` gives the measured time.
