Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix now in the design. Figures are from schematic runs with ``signoff sim`` unless a line says otherwise. The noise figures of the first cut below were read against the element at the die temperature. Against a 290 K source, as the noise figure is defined, the first cut reads 5.41 dB at tt and 6.11 dB at ss_hot.

Gate level moved by the small-signal operating point
-----------------------------------------------------

An ``.op`` with the reset switches open put the gates about 160 mV below their wake level at ss_cold, although each gate was tied through 1 GOhm to a source at the right voltage. In an ``.op`` the shunt capacitor's top plate floats and settles near 0 V, so the off shunt switch (16 um wide, VGS near 0) sees the full gate voltage across it and leaks about 160 pA. In the real channel the plate is left at the gate's level when the shunt opens, and the switch sees no voltage. The ac, noise, loop and thd benches now wake the frontend in a transient first, then hold both the gate and the plate of each side at the gate voltage found there, through 100 MOhm (``bench/hold.inc``). The ac bench prints ``gate_shift_mv``, the held gate against the wake level.

THD tone too large at the pad
-----------------------------

The first thd deck scaled its source from an ``.ac`` at a plain ``.op`` and put 32 mV peak at the pad instead of 20 mV, because the floating gates left the input in a different state. The deck now takes the pad-to-source ratio from an ``.ac`` after a real wake with the gates held, and releases the holds (1e15 Ohm) for the tone run. The pad then reads 19.98 mV peak at tt.

Systematic offset from the shunt opening one clock before rst
-------------------------------------------------------------

With the shunt line falling one clock (20 ns) before rst, the reset bench gave 18.6 mV of differential offset at tt with no mismatch at all. The shunt switch's charge is absorbed by the closed reset loop, but the element-side pad is displaced by it and recovers through the element's 32 kOhm with a time constant of about 40 ns, while the reference pad is tied to ground through 1 nH. When rst opened, the two gates stored levels about 1.3 mV apart. The sequencer opened the shunt NS = 8 clocks (160 ns) before rst, and the nominal offset fell to 2.7 mV. The 30-sample mismatch run then gave at most 15.0 mV at tt and 19.3 mV at ss_cold against the 25 mV limit (first full sign-off run, schematic). The advance was later raised to sixteen clocks, below.

Noise figure over the row with the planned M1 current
------------------------------------------------------

The noise figure misses the 5.5 dB row at ss_hot. Three attempts are recorded here, each a ``.noise`` run at 7 MHz on the schematic.

#. M1 and I1 at 6 uA, It at 11 uA: 5.61 dB at tt. In weak inversion M1's noise current is about 2qI, so its input noise falls only with more current, and the M1 pair alone was 32% of the output noise.
#. M1 and I1 at 8 uA: 5.35 dB at tt and 5.61 dB at ss_hot with a 24 um It, then 5.31 dB at tt and 5.57 dB at ss_hot once It was 11 fingers of the bias unit (44.2 uW at tt).
#. I1's degeneration raised from 6.25 to 8.3 kOhm to quieten its noise current: 5.67 dB at ss_hot. This attempt measured the wrong thing. The bias unit's resistor was left at 50 kOhm, so I1's current fell along with the change and the run did not show what more degeneration alone would give.

A wider M1 does not help, since at 8 uA it already runs at a gm/Id of 22.6, close to the weak-inversion limit, and its Miller capacitance would cost attenuation. The figure at ss_hot stays listed in ``signoff/pending`` with 5.57 dB.

Mirror ratio of It off by 8%
----------------------------

A 24 um It against a 2 um bias unit, with degeneration resistors at a 13:1 ratio, gave 13.5 uA instead of 12.5 uA and pushed the typical supply current to 40.6 uA (48.7 uW). It is now 11 fingers of exactly the bias unit with an 11:1 resistor ratio, 11.8 uA at tt.

I1 near triode at ff_hot
------------------------

With 0.1 V of I1 degeneration and M2 in deep weak inversion, x sat at 0.22 V at ff_hot and left I1 with 36 mV above saturation before any signal swing. The x level spreads by about 0.13 V over the corners because it is M2's VGS, so we cut I1's degeneration to about 0.05 V and raised M2's to about 0.07 V. The ac bench prints ``i1_margin_mv`` and ``it_margin_mv`` at every corner as rows of the project's own.

Time step too small during the wake
-----------------------------------

The whole-channel wake at gain_lo = 0 stopped at 2.2 us with "timestep too small" at node ibias under trapezoidal integration. All benches now run with ``method=gear`` from the ``[spice]`` section of ``signoff/lna.toml``, and the same run then completes.

Reset-state loop gain near one at the first break
--------------------------------------------------

The first loop bench joined the reset switch to the M1-drain side of its xd to xg break. In RESET that leaves the loop through the closed switch unbroken, so the probe only saw M2 working into the degeneration resistor, whose far end is held by the other half. The loop gain came out close to one, peaked at -0.035 dB at ss_hot and had no unity crossing there, and the run was void. The switch now joins the M2 side of the break, which cuts both loops. The reset-state loop then crosses unity near 1 MHz with 106 to 127 deg of margin at the four corners (``signoff sim``, loop bench, schematic).

Time step too small at the bond wire
-------------------------------------

Three whole-channel runs of the first full sign-off run stopped with "timestep too small" at the element node. The 1 nH bond and the 100 fF pad form a lossless tank near 16 GHz, which every switch edge rings. The bench bond now carries 0.5 Ohm, about a 25 um gold wire's skin-effect resistance at that frequency. The ss_hot run that had stopped at 1.28 us then went past that time. The notes below show that the tank was not the only cause.

Shunt advance raised from eight to sixteen clocks
--------------------------------------------------

A review of the changed sequence pointed out that the closed reset loop holds the gate through about 1/gm2 (10 to 40 kOhm), not a short, so the pad-side recovery after the shunt opens is slower (50 to 70 ns) than the element's own time constant. Eight clocks left 6 to 14% of the one-clock error, which grows with the switch overdrive at fast and 1.32 V. The shunt now opens NS = 16 clocks (320 ns) before rst, which costs no wake time because RESET keeps its 100 cycles.

Time step too small at a clock edge
-----------------------------------

With the bond damped, the whole-channel wake at tt and gain_lo = 0 still stopped at a clock edge in RESET (1.53 us), this time at node ibias, and so did the function bench at ss_cold. Gear integration alone did not clear it, and maxord = 2 had not cleared the earlier bond-wire stall either. The ``rshunt=1e12`` option, which puts 1 TOhm from every node to ground, took the same run past that edge in the same time. Runs with reltol = 1e-4 and with trtol = 1 were slower and were stopped before they reached it. It adds 0.3 pA at the gate level, 40 uV over the 120 us window on Ca + Cg and equal on both sides, so it is kept in the ``[spice]`` options of ``signoff/lna.toml``.

Even with ``rshunt``, the next full run lost four of the twelve whole-channel runs the same way, each at a 0.2 ns clock edge or at the rst edge (tt and ss_hot, nodes el, ibias and the bench clock buffer's inner node). Raising itl4 to 100 did not move the failure, and 0.5 ns edges, or looser tolerances alone, only moved it to another edge. A real load at each bench driver input (the kit buffers had been fed through 1 kOhm into their own 2 fF alone) cleared the two runs we reran, but the next full run still lost four, at clock edges again. A function run that stopped at 0.79 us at ss_hot went past 1 us with trapezoidal integration, with first-order gear and with trtol = 1, and stopped at the same point with second-order gear, with or without a larger gmin. First-order gear then lost six of the twelve in the next full run, again at clock edges, and second-order gear with the KLU solver stopped a typical function run at 0.66 us. Trapezoidal integration took the three runs that had failed last past their failing edges, but in the full run it lost six of the eight wake runs while keeping three of the four function runs. Replacing every rppd with a plain resistor left the same ss_cold wake failure at the same instant, so the kit's resistor model is not the cause. The runs are repeatable, so each deck keeps the integration that completed most of its runs: the wake deck second-order gear (seven of eight), the function deck trapezoidal (three of four). Both use abstol = 100 pA and vntol = 10 uV, the logic inputs have 0.5 ns edges (2.5% of the 20 ns period) and 10 fF of wiring at each bench driver, and ``lna`` carries 5 fF of estimated wiring on bias_en, rst and shunt. The integration method also moves the power figure, 44.20 uW at tt with gear and 44.85 uW with trapezoidal integration, which is how the function deck now runs. The runs that still stop are listed in ``signoff/pending``. The cause is not found yet. It sits with the MOS devices of the whole channel at clock edges, since the frontend benches, which have no clock, never stop.

Resistor body tied to vdd
-------------------------

The rppd degeneration of It and of the PMOS bias diode had its body terminal on vdd. The body of an rppd is the substrate, so it must be on vss. The error moved only the poly-to-substrate capacitance from one AC ground to the other. Both bodies are now on vss, as every other rppd is.
