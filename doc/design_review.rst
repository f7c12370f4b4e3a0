Design review
=============

The plan was reviewed before design work by reading and hand calculation, and each finding below has a fix or the reason for none, and the test or run that checks it. A second reading of the plan added R2-1 and R2-2. The changes that the first cut made to the sequence (R2-1, the shunt advance and the synchronizer clear) were read in the same way, which added R3-1 to R3-3. The sizes and figures in this first table are those of the first cut, from its CI run of ``signoff run signoff/lna.toml`` on commit 0a2a218 (schematic) unless a row names another run, with the worst corner in parentheses. Where a later revision changed a fix, the row says so, and the second and third tables give the figures of their own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, with the first cut's figure
   * - DR-1
     - Noise of It, I1, M2, M3 and RL left out of the budget; 5.2 to 6.8 dB at tt and ss_hot with R = 11 kOhm.
     - fatal
     - R = 7.5 kOhm, rppd degeneration on It, I1, M2 and M3, M1 and I1 raised to 8 uA. Revision 2 later set R = 5.0 kOhm with M1 and I1 at 10 uA.
     - noise bench, per-device figures: nf_db 5.31 dB (tt), 5.57 dB (ss_hot) against the element at the die temperature, which missed the 5.5 dB row and stood in the pending list until revision 2 (DR-10). At tt the pair contributions referred to the element source were M1 18.7, I1 16.1, R 12.5, It 7.8, M3 6.3 and M2 4.7 nV/rtHz against the element's 19.5.
   * - DR-2
     - Floating Cs plate leaked through the off shunt switch and pulled both gates down in the window.
     - fatal
     - Shunt switch on the gate side, closed whenever the channel is not READY, opened while rst is still high.
     - drift bench from sleep through a full wake, 10 samples: drift_mv at most 0.73 mV (ff_hot); in the first full run the gate common mode moved 2.9 mV and M1's VSD ended at 304 mV or more (ff_hot). A gain_lo pulse in READY now leaves the shunt line still (R2-1).
   * - DR-3
     - Gain step sized exactly at 20 dB; 19.5 to 19.9 dB at ff_hot.
     - fatal
     - Switch on the gate side, Cs = 9.4 pF (79 um square). Cs is now 82 um square (10.1 pF), and the model's fit gives the switch about 110 Ohm at tt and 470 Ohm at ss_cold (failure notes, Model fit against the whole path).
     - gain_step row: 21.19 dB (ff_hot).
   * - DR-4
     - Offset and 12 MHz gain pulled M2 and M3 in opposite directions.
     - fatal
     - Degeneration on M2 and M3 (about 60 mV), It and I1 matched to the bias unit, RL in four series segments. M2 and M3 now have 5.2 and 10.4 kOhm, about 26 mV each, on 2.1u/2.8u unit fingers (RV-2).
     - offset row, 30 samples: 14.7 mV at most (ff_hot); gain row 21.11 dB (ss_hot); loop bench ugf 43.6 MHz (ss_hot, ``signoff sim``).
   * - DR-5
     - Cg over 60 fF with a long M1, so attenuation and input capacitance grew.
     - major
     - M1 at 0.3 um, 24 um wide, Ca = 0.79 pF. Revision 2 made M1 32 um wide and 0.2 um long, with the same Ca.
     - ac bench: cin_ff 56.0 fF (ff_hot); x_over_g 2.67 to 2.82 at 7 MHz in the first full run.
   * - DR-6
     - I1 in triode at ff_hot, gain down about 4 dB.
     - major
     - I1 degeneration cut to about 50 mV, M2 degeneration raised to about 60 mV. I1 now has 100 mV (DR-14, RV-3).
     - own row i1_headroom: 46 mV above saturation (ff_hot), a DC figure. The fast, hot, 1.08 V crossing was run later (``make crossings``, RV-3).
   * - DR-7
     - RL body capacitance and the loop pole left out of the 12 MHz chain.
     - major
     - RL 68 kOhm at 1 um width, both poles in the gain chain. RL is now 120 kOhm at 0.5 um width (DR-13).
     - gain row: 21.11 dB from 2 to 12 MHz (ss_hot).
   * - DR-8
     - Always-clocked logic would take the power row to its limit.
     - major
     - Kit clock gate, only the two en synchronizer flops clocked in READY and SLEEP. Revision 2 put a hold gate ahead of the clock gates (DR-12, RV-1).
     - power row 44.85 uW (tt) with the sequencer on the kit's transistor cells. The logic still drew 2.27 uA in READY (from the sequencer's transistor run), over the 2 uW budget but inside the row.
   * - DR-9
     - Drift arithmetic off by a thousand.
     - minor
     - Budget corrected to 37 pA of leakage difference on Ca + Cg.
     - drift row: 0.73 mV at most (ff_hot).
   * - R2-1
     - Returning to high gain in READY stores the echo on the gate; 280 mV of offset for 20 mV at the pad.
     - fatal
     - gain_lo is synchronized and latched in RESET and held until the next wake. A change in READY does nothing.
     - own row gain_lo_hold in the function bench: the shunt moves 0.0015 mV under a gain_lo pulse (tt); the sequencer bench checks it at every cycle, failures 0.
   * - R2-2
     - An ``.op`` with open switches finds the wrong gate level, which can hide It in triode.
     - major
     - ac, noise, loop and thd benches wake in a transient, then hold gate and plate at the wake level through 100 MOhm. DR-20 later changed how the holds are set.
     - ac bench gate_shift_mv at most 1.9 mV (ff_hot, first full run); own row it_headroom 87 mV (ss_cold).
   * - R3-1
     - Shunt opening one clock before rst stored an 18.6 mV offset at tt; eight clocks were found to leave 6 to 14% of it, more at fast and 1.32 V.
     - minor
     - Shunt opens NS = 16 clocks before rst, with no cost in wake time.
     - reset bench: nominal offset 2.7 mV at eight clocks (``signoff sim``, tt, no mismatch); offset row 19.3 mV at eight clocks and 14.7 mV at sixteen (worst of 120 samples); the sequencer bench checks the sixteen clocks.
   * - R3-2
     - The clock gate and the en synchronizer switch in SLEEP, about 2.2 uA against the 100 nA power-down stretch.
     - minor
     - None in the first cut, whose sleep bench measured the frontend alone, 13.8 nA (ss_hot) and 223 nA (ff_hot), so the stretch row was missed there anyway. Revision 2 took it up (DR-15, RV-5).
     - sleep bench; the first cut did not measure the whole channel's sleep current.
   * - R3-3
     - Noise figure at ss_hot over the row on the schematic, with about 0.1 dB more expected from extracted gate wiring.
     - major
     - Three attempts recorded in the failure notes. The row stood in the pending list with 5.57 dB until revision 2 met it (DR-10).
     - noise row.

Revision 2
----------

Revision 2 spends the power on M1 and I1 and moves the noise figure's reference to a 290 K source. Its plan was read before it was built, with cases worked by hand, which found DR-10 to DR-15. The circuit as built departs from that plan: it has no level-shifted reset point, a wider and shorter M1, R of 5.0 kOhm and RL of 120 kOhm, a 1 uA PMOS bias branch and larger mirror devices, for the reasons in the failure notes. A reading of that changed design against the specification, with cases worked by hand, found RV-1 to RV-5. Figures in this table are from ``signoff run signoff/lna.toml`` on commit 364d80a, with signoff's own extraction of the core wherever a bench instantiates it, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, with its figure
   * - DR-10
     - The noise figure was referred to the element at the die temperature, 0.54 dB low at ss_hot, and an instance ``temp=`` on the element computes its noise 27 K too hot.
     - major
     - The noise decks move the element resistor to 290 K with ``dtemp`` after the ``.op`` (``bench/element_290k.inc``).
     - ``tests/test_element_290k.py`` holds a lone 32 kOhm resistor to 4kT·R at 290 K within 1% at 0, 27 and 70 C, and shows that both the die temperature and the instance ``temp=`` miss it; noise row 5.035 dB (ss_hot, extracted, CI run of commit 78e5c41), element term 19.125 nV/rtHz at every corner against 19.13 by hand.
   * - DR-11
     - A level shift switched with rst slowed the reset and added offset.
     - major
     - No level shift at all. A permanent one, tried first, still slowed the reset with Cs on the gate (time constant 0.55 to 0.65 us at ss_cold) and left 8.4 mV of offset with no mismatch (failure notes).
     - offset row, 30 samples: 14.96 mV at worst (ss_cold, extracted); wake row at both gain settings: 2.546 us at worst.
   * - DR-12
     - The new current split, the clock pin's load and the clock gate's inner nodes took the power to the row.
     - major
     - An OR gate of clk, not-en and READY holds the clock ahead of both clock gates (RV-1), the synchronizer has a clock gate of its own, and the power row counts the charge that the clock pin draws. The PMOS bias branch stays at 1 uA (failure notes), which the budget allows.
     - power row 45.21 uW (tt, extracted), of which the clock pin 0.15 uW; the sequencer bench checks every gated clock at every cycle, failures 0.
   * - DR-13
     - A longer RL 1 um wide lost 0.7 dB at 12 MHz at ss_hot.
     - major
     - RL drawn 0.5 um wide, 120 kOhm in four segments.
     - gain row 21.20 dB from 2 to 12 MHz (ff_hot, extracted).
   * - DR-14
     - I1's and M1's margins were DC figures; the x swing at the signal peak took I1 below saturation at ff_hot.
     - major
     - Margins at the signal peak are own rows, I1's degeneration set at 100 mV for the ff and wcs crossings (RV-3), M1 0.2 um long.
     - own rows i1_headroom 41.3 mV (ff_hot), m1_headroom 76.2 mV (ff_hot), it_headroom 38.9 mV (ss_cold), schematic blocks with the drawn core's wiring; ``make crossings`` on commit 9ecac92: 26.5 mV at worst for I1 (ff, 1.08 V, 70 C), schematic. Its fast-PMOS crossing was fast NMOS (DR-18).
   * - DR-15
     - The sleep figure left out the bias pin and the logic.
     - major
     - A series switch at the bias pin opens in sleep, and the sleep bench runs the whole channel with the clock running, counting vdd, the bias pin and the clock pin.
     - sleep stretch row 565.5 nA (ff_hot) and 105.2 nA (ss_hot), missed and printed; the bias pin 2.51 nA at ff_hot and 0.037 nA at ss_hot, the clock pin 141 nA and 95 nA (extracted).
   * - RV-1
     - An AND-type hold gate lets the enable change while the clock is high: the timing flow would report the gated-clock check about 9 ns negative, and the edge into READY is cut to 0.3 to 0.7 ns.
     - fatal
     - The hold gate is an OR of clk, not-en and READY (sg13g2_or3_1), which parks the clock high. READY changes while the clock is high and en rising can only pull the gate's output low.
     - sequencer bench, failures 0. The OpenROAD flow's rows are met with a 5% derate: setup slack 5.714 ns (slow) and 5.825 ns (fast), hold slack 0.427 ns (slow) and 0.111 ns (fast).
   * - RV-2
     - The offset sigma was read from absolute values; the reset stores neither M3's nor RL's mismatch, for a sigma of 7.6 to 11.5 mV by hand.
     - major
     - A regression of 30 samples on each device's threshold draw showed M3 (2.3 mV a mV) and M1 (2.6 mV a mV) as the main terms and M2 as stored (0.1 mV a mV). Commit 771f449 gave M2 the 2.1u/2.8u unit finger of M3, which took the signed sigma from 7.6 to 6.0 mV (reset bench, 30 samples).
     - offset row, 30 samples at every corner: 14.96 mV at worst (ss_cold, extracted). The datasheet now gives the signed sigma at each corner (R4-2).
   * - RV-3
     - I1 lost its headroom with ff devices and wcs resistors at 70 C, because the degeneration drop follows the resistor corner and x does not.
     - major
     - I1's degeneration reduced to 100 mV, and the crossing kept in ``bench/crossings.toml``.
     - ``make crossings``: I1 26.5 mV at ff, 1.08 V, 70 C with bcs passives and 29.9 mV or more at the other crossings (schematic, commit 9ecac92).
   * - RV-4
     - The gain did not close by hand by about 3 dB.
     - minor
     - None needed. A breakdown at ff_hot showed the loss in the follower pair: (ta - tb)/ga is 0.69 at 2 MHz, because M1 at 0.2 um leaves the follower loop a gain of about 3.4. The attenuator (0.90), the mirror (0.52) and RL agree with the hand figures.
     - gain row on the extracted core, both configurations: 21.20 dB (lna) and 21.20 dB (core), both at ff_hot (CI run of commit 78e5c41).
   * - RV-5
     - The sleep stretch cannot be met while the clock runs: a cell input on the clock pin alone draws 77 to 168 nA at 50 MHz.
     - minor
     - None. The row is a stretch row and is printed as missed. Stopping the clock at its source in sleep was not simulated, and the figures of DR-15 less the clock pin's share still leave about 420 nA at ff_hot.
     - sleep stretch row, as for DR-15.

Revision 3
----------

The release of revision 2, which met every row on the extracted core, was read again part by part (circuits and benches, layout, model and flow, documents), with single runs outside the project, which found DR-16 to DR-20 and the lesser points R4-1 to R4-6. Figures in this table are from ``signoff run signoff/lna.toml`` on commit abf3241, on the project's own extraction of the core wherever a bench instantiates it, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, with its figure
   * - DR-16
     - signoff's extraction sets the kit's pre_layout = 0 on every MOS, and Magic's capacitance extraction does not see a gate's capacitance to its own contacts, so the extracted pad capacitance read 65.7 fF at tt against 71.0 fF on the schematic (commit 364d80a).
     - major
     - Sign-off on the project's own extraction (Magic, capacitance only, pre_layout = 1, each device's parallel fingers merged), the conservative side, with the pad capacitance of both extractions printed and a 'tool:' row in the pending list.
     - every row on that netlist. Pad capacitance at tt: 74.80 fF signed off, 73.03 fF on the schematic and 67.75 fF on signoff's extraction (``make datasheet``, README and datasheet); the signed-off extraction read at least the schematic at every corner (73.47 to 76.97 fF against 71.58 to 75.40 fF). Gain row 21.01 dB (ff_hot), noise row 5.099 dB (ss_hot).
   * - DR-17
     - The model's third-order term ignored its deck's output load, it had no second-order term, and no row held its noise, pad capacitance or distortion: a doubled en² and a flipped a3 left both model rows met.
     - major
     - The load taken out of both tones, a second-order term, and rows for the noise figure (0.3 dB), pad capacitance (5 fF), THD (1 dB) and the third harmonic's phase (45 deg) against transistor runs at every corner.
     - rows model_noise_figure 0.059 dB, model_input_capacitance 1.82 fF and model_thd 0.69 dB at their worst corners; the fit test with a load pole in ``tests/test_model_fit.py``; on copies of ``model/lna.va`` at commit bb8e041, tt (model bench, ``signoff sim``, not committed), en² doubled gave model_noise_figure 2.08 dB, and a3 flipped gave model_thd 0.51 dB, still met, so the row model_hd3_phase (45 deg) was added, which read 172 deg on that copy.
   * - DR-18
     - The crossings table's fast-PMOS crossing ran fs, which the kit's corner library marks as fast NMOS and slow PMOS.
     - major
     - sf at 70 C with wcs resistors and capacitors, at 1.08 and 1.32 V, added to ``bench/crossings.toml``, and fs labelled as what it is.
     - ``make crossings`` on commit e4976e7: every row met at both sf crossings, with I1 margin 79.6 mV, M1 margin 105.6 mV and noise figure 5.137 dB at 1.08 V, the lower supply.
   * - DR-19
     - The documents gave figures that no current run makes (DR-15's sleep figures, a noise figure pending with 5.57 dB), the README's Extracted columns held margins and phase margins from schematic blocks, a datasheet generator that printed met for every row passed every test, and the run label came from ``git describe`` when the datasheet was made.
     - major
     - Past tense with each figure's run and commit, a Sign-off netlist column that names schematic with the drawn wiring, the run's label written beside the run when it is made and read from there, known-answer tests of the Status and Limit columns of both tables, and the datasheet's text as a document whose tables the script fills between markers.
     - ``tests/test_datasheet.py``: on copies of ``doc/datasheet.py`` at commit b5a9a23, a Status column of met for every row failed 4 of its 107 tests, and ≤ and ≥ swapped in the Limit column failed 4; a run without its ``made_by.txt`` fails the datasheet.
   * - DR-20
     - The small-signal decks held the gates at 0 V through 100 MOhm during the wake, so the gates drooped 3 to 4 mV before they were read.
     - minor
     - Holds open during the wake and set to the level read at release.
     - ac, noise, headroom and loop rows rerun at the four corners; the held gate against its stored level at tt was -4.01 mV before (commit a38d962) and +0.0002 mV after (commit dda897a), from ``signoff sim`` of the ac bench.
   * - R4-1
     - The README and the datasheet said that the reset stores the follower offset. It stores M2's, while M1's and M3's reach the output at about 2.6 and 2.3 mV per mV (RV-2's regression).
     - minor
     - Text corrected in both.
     - none beyond the regression of RV-2.
   * - R4-2
     - An array of thousands of channels meets the offset's tail, which the worst of 30 samples a corner does not show.
     - minor
     - The datasheet gives the signed mean and standard deviation at each corner. Its standard deviations from the mean to the 25 mV limit were withdrawn (DR-26).
     - known-answer test in ``tests/test_datasheet.py``; standard deviation 5.88 mV at worst (ss_cold).
   * - R4-3
     - The reset freezes the gates' noise at release, which the mismatch samples do not hold, because ngspice devices are silent in a transient.
     - minor
     - The reset_noise bench estimates it with .noise, printed at each corner beside the offset in the datasheet, with no row.
     - reset_noise bench: 2.85 mV rms at the output and 176.8 uV rms at the gates (ff_hot, ``make reset-noise`` on commit abf3241), an estimate from .noise.
   * - R4-4
     - The loop bench checked the reset loop with the shunt closed only, while a high-gain wake spends its last 16 clocks of reset with the shunt open.
     - minor
     - The loop bench checks both shunt states, and pm_reset_deg takes the worse.
     - stability_reset row 99.79 deg (ss_cold); shunt open 99.79 deg at worst, in the results table.
   * - R4-5
     - With rst_n and en both high at power-up, the flops start at random, and a start with ready high holds its own clock.
     - minor
     - The datasheet's integration notes require rst_n or en low at power-up.
     - none. The reset test powers up with rst_n low only.
   * - R4-6
     - The README's set-up did not show the two main commands first, the Python packages were not pinned, and some documents said 'reviewed', 'confirmed' or 'covered by' where that was not done in full.
     - minor
     - ``make typical`` and ``make test`` shown first with what they print and how long they take, ``requirements.txt`` pinned, and the documents say what was run.
     - ``make venv`` from the pinned ``requirements.txt`` in a fresh venv, ``pip freeze`` equal to the pins.
   * - R4-7
     - ``.ci/run`` took 3491 s on a clean clone of commit 7f122e4 on the machine of the last landing, against the 30 minutes that CI aims at, set by the twelve whole-channel runs, which started only after the reset and drift samples and ran eight and then four at a time.
     - major
     - The project's extraction with merged fingers, a wake hold of 1 us after release in place of 5 us (same verdicts and figures at all eight wake runs), and twice as many sign-off jobs as cores, so that all twelve whole-channel runs start together. The KLU solver and a shorter reset count were timed and not taken (Design failures, Revision 3: CI time).
     - ``.ci/run`` on a clean clone of commit abf3241: 898 s.
   * - R4-8
     - Comments claimed what the devices do not do: the shunt switch had "about 100 Ohm at ss_cold" (its gds gives 465 Ohm there), and Ca's bottom plate had 0.01 fF/um² where the kit's Metal5 rates give 6.8 fF over the plate.
     - minor
     - Comments corrected from the devices' operating points, and the plate's estimate raised from 5 to 7 fF.
     - ac bench's low-gain ``.op`` (commit dda897a): 109 Ohm at tt, 465 Ohm at ss_cold; gain_step row 21.37 dB (ff_hot, extracted).


Revision 4: the drawn front end
-------------------------------

The plan of revision 3 and the drawn channel was read before it was built, which found DR-21 to DR-25. The floorplan of the front end and the channel (Floorplan of the front end and the channel) was then read against the specification and the kit's rules before drawing, with short runs outside the project, which found R5-1 to R5-11; the floorplan was changed where the table says so before the front end was drawn. Figures in this table are from ``make signoff`` in ``.ci/run`` on a clean clone of commit 7467dac, in which one whole-channel run (the ff_hot wake at gain_lo 0) stopped on a time step too small, on the project's own extraction of the front end wherever a bench instantiates it, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, with its figure
   * - DR-21
     - Density sets the channel's least area: the four MIMs hold about 15,000 um² of Metal5, and at most 60% Metal5 on a finished tile needs at least about 25,000 um², against a 150 um pitch.
     - major
     - The goal is one channel within 160 um square, printed as a goal of the channel's configuration. The front end as drawn is 169.5 x 169.1 um (28,660 um²); the levers are in the floorplan page.
     - Not built yet: the channel's DRC with density and its area goal come with the channel (pending row ``channel``).
   * - DR-22
     - The planted gain-step fault edited only the attenuator's schematic, which no bench simulates once the attenuator is drawn.
     - major
     - The fault is a slip in ``layout/attenuator.tcl`` (a segment 14 um wide in place of 41), in ``signoff/attenuator.toml``, whose benches simulate signoff's own extraction of the attenuator, so the slip reaches the gain step even where LVS fails. The schematic patch is retired. The sequencer faults rebuild the routed netlist (``make -B build/sequencer_routed.spice``), which the reset test reads.
     - faults check of ``signoff run signoff/attenuator.toml``: passed (the segment-width slip reads 13.39 to 13.74 dB against 20 dB at the four corners, ``signoff run signoff/attenuator.toml`` on commit cceb781); of ``signoff/lna.toml``: 4 of 4 caught (``.ci/run`` on commit aedd6a9).
   * - DR-23
     - The CI budget does not close once the routed sequencer joins the twelve whole-channel runs.
     - major
     - One wake run was timed on the routed sequencer first (1271 s at tt against 595 s for the synthesized netlist, side by side on this machine), the couplings were lumped to ground in the sequencer's own extraction (no gain), the configurations run side by side in ``make signoff``, and the whole run is budgeted in CPU-seconds in the failure notes (Revision 4: CI time).
     - ``.ci/run`` on a clean clone of commit 7467dac: 2180, 2217 and 1690 s on commits aedd6a9, e50192d and 7467dac, each with one whole-channel run void; over 30 minutes, in ``signoff/pending`` as ci_time.
   * - DR-24
     - Block-by-block extraction misses the assembly: a shunt plate stacked over one side, or top-level wiring, is offset and gain error that no block-level extraction shows.
     - major
     - The front end is drawn as one assembly and listed in ``signoff/lna.toml``, so every bench that instantiates it simulates its flat extraction. No MIM is stacked over a circuit.
     - every row of ``signoff/lna.toml`` on the front end's extraction; frontend gain row met at the four corners in ``.ci/run`` on commit 7467dac; the gates' wiring 20.617 and 20.619 fF in the front end's extraction.
   * - DR-25
     - A single drawn shunt capacitor blocks the time-gain ramp.
     - major
     - Cs is drawn as four matched segments of 41 x 41 um, each with its own switch, all on the shunt line in this release; the ramp's control and power budget come with the ramp.
     - the attenuator's LVS against the segmented schematic; gain_step row 21.31 dB (ff_hot).
   * - R5-1
     - The gate line from Ca to M1 would add 15 to 30 fF to each gate with shields, taking the pad capacitance near 100 fF at ff_hot and the ss_hot noise figure to about 5.35 dB (a reviewer run with 29 fF on the gate: 5.35 dB).
     - major
     - Ca sits in the arm beside the bias, right above the core's gate ports, which the core brings to its top edge near the axis on shielded Metal5 lines. The gates carry 20.6 fF of wiring each: 6.1 fF inside the core, 12.6 fF in the attenuator (4.0 to vss, 6.1 to the four plates, 1.9 to the pad) and 1.9 fF between them, against the 4 fF that the attenuator's schematic had estimated.
     - input_capacitance row 89.41 fF at most (ff_hot); noise_figure row 5.226 dB (ss_hot).
   * - R5-2
     - The sequencer and the bias could not both sit on the axis in the notch, and rst and pd ran between ga and gb, where 0.1 fF of imbalance from rst to the two gates is about 1.9 mV at the output.
     - major
     - The bias sits on the axis above the core, rst runs on the axis and shunt splits on it into mirrored branches.
     - extraction of the front end: rst couples 0.1873 fF to each gate and shunt 0.656 fF to each, equal to 0.0001 fF; bias_en couples 0.073 fF to ga only and switches only before the reset. A coupling the review had not named, ibias to shunt (11.1 fF up one gap), gave -13.4 mV of offset with nominal models until a vss shield went in (Design failures, Revision 4: offset from the bias input beside the shunt line). offset row 11.15 mV at worst (ss_cold), mean magnitude 3.43 to 4.17 mV; drift row 0.315 mV (ff_hot).
   * - R5-3
     - The routed sequencer's pins are not on the edge that faces the channel's digital pins (clk on the right edge, shunt on top off centre).
     - major
     - Not taken in this release: the sequencer's place and its pins are the channel's, which constrains them when it is drawn.
     - none yet (pending row ``channel``).
   * - R5-4
     - Metal5 comes to about 15,850 um², 61.9% of a 160 um square tile, over the 60% of M5.k; the blocks alone are about 24,500 um².
     - major
     - The floorplan page says the goal is out of reach with this Cs and what a smaller tile would take.
     - Not built yet: the channel's DRC with density (pending row ``channel``).
   * - R5-5
     - The kit recommends at most 174,800 um² of MIM a chip (MIM.gR), about twelve of these channels.
     - major
     - Recorded as the array's limit in the floorplan page; the next attenuator moves Cs off MIM or shrinks it.
     - none; a recommended rule that the kit's deck checks only with its recommended rules on.
   * - R5-6
     - Four equal segments give ramp steps of 11.8, 4.8, 3.1 and 2.3 dB.
     - major
     - Not taken: the segments are matched units as the plan asks, and the ramp's step law, segment sizes and control come with the ramp.
     - none yet; an ac run a ramp state comes with the ramp.
   * - R5-7
     - The pin plan does not suit an array: feed-throughs, one bias current a channel, the pad next to the next tile's clock.
     - major
     - Not taken in this release: the pin plan is the channel's.
     - none yet (pending row ``channel``).
   * - R5-8
     - The kit's filler fills only inside an EdgeSeal ring, so it adds nothing to this tile, which then misses every minimum density.
     - major
     - Recorded in the floorplan page for the channel's fill.
     - none yet (pending row ``channel``).
   * - R5-9
     - Segments at MIM spacing leave their TopMetal1 top plates closer than TM1.b.
     - minor
     - The segments' pitch is set by the top plates and TM1.b, and Metal5 joins the bottom plates across the gap.
     - the attenuator's DRC: zero errors.
   * - R5-10
     - The schematic's single Cs and switch cannot match four segments.
     - minor
     - ``spice/attenuator.spice`` carries four segments and four switches, with the estimated wire loads removed.
     - the attenuator's and the front end's LVS: matched.
   * - R5-11
     - The plan's attenuator of about 44 x 200 um would not fit the front end's height.
     - minor
     - The attenuator is L-shaped, 67.0 x 168.9 um, with Ca and the switches in the arm.
     - the front end's size, 169.5 x 169.1 um.
   * - DR-26
     - Datasheet sleep, clock-pin and offset-tail figures predated the drawn front end.
     - minor
     - Shipped channel's sleep figures; clock share and limit-distance columns withdrawn.
     - ``signoff sim`` on commit 799ee43: sleep 543.5 and 1202 nA; 300 tt offset samples, 6.39 mV standard deviation.
