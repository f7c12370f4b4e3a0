Design review
=============

The plan was reviewed before design work by reading and hand calculation, and each finding below has a fix in the design and a bench or run that covers it. A second reading of the plan added R2-1 and R2-2. The changes that the first cut made to the sequence (R2-1, the shunt advance and the synchronizer clear) were reviewed in the same way, which added R3-1 to R3-3. The figures in this first table are those of the first cut, from its CI run of ``signoff run signoff/lna.toml`` on the schematic unless a row names another run, with the worst corner in parentheses. The benches named there still run, and revision 2's figures are in the second table and in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with this cut's figure
   * - DR-1
     - Noise of It, I1, M2, M3 and RL left out of the budget; 5.2 to 6.8 dB at tt and ss_hot with R = 11 kOhm.
     - fatal
     - R = 7.5 kOhm, rppd degeneration on It, I1, M2 and M3, M1 and I1 raised to 8 uA.
     - noise bench, per-device figures: nf_db 5.31 dB (tt), 5.57 dB (ss_hot), which misses the 5.5 dB row and is pending. At tt the pair contributions referred to the element source are M1 18.7, I1 16.1, R 12.5, It 7.8, M3 6.3 and M2 4.7 nV/rtHz against the element's 19.5.
   * - DR-2
     - Floating Cs plate leaked through the off shunt switch and pulled both gates down in the window.
     - fatal
     - Shunt switch on the gate side, closed whenever the channel is not READY, opened while rst is still high.
     - drift bench from sleep through a full wake, 10 samples: drift_mv at most 0.73 mV (ff_hot); in the first full run the gate common mode moved 2.9 mV and M1's VSD ended at 304 mV or more (ff_hot). A gain_lo pulse in READY now leaves the shunt line still (R2-1).
   * - DR-3
     - Gain step sized exactly at 20 dB; 19.5 to 19.9 dB at ff_hot.
     - fatal
     - Switch on the gate side, Cs = 9.4 pF (79 um square), R_on about 100 Ohm.
     - gain_step row: 21.19 dB (ff_hot).
   * - DR-4
     - Offset and 12 MHz gain pulled M2 and M3 in opposite directions.
     - fatal
     - Degeneration on M2 and M3 (about 60 mV), It and I1 matched to the bias unit, RL in four series segments.
     - offset row, 30 samples: 14.7 mV at most (ff_hot); gain row 21.11 dB (ss_hot); loop bench ugf 43.6 MHz (ss_hot, ``signoff sim``).
   * - DR-5
     - Cg over 60 fF with a long M1, so attenuation and input capacitance grew.
     - major
     - M1 at 0.3 um, 24 um wide, Ca = 0.79 pF.
     - ac bench: cin_ff 56.0 fF (ff_hot); x_over_g 2.67 to 2.82 at 7 MHz in the first full run.
   * - DR-6
     - I1 in triode at ff_hot, gain down about 4 dB.
     - major
     - I1 degeneration cut to about 50 mV, M2 degeneration raised to about 60 mV.
     - own row i1_headroom: 46 mV above saturation (ff_hot). The fast, hot, 1.08 V crossing is still to be run and is pending.
   * - DR-7
     - RL body capacitance and the loop pole left out of the 12 MHz chain.
     - major
     - RL 68 kOhm at 1 um width, both poles in the gain chain.
     - gain row: 21.11 dB from 2 to 12 MHz (ss_hot).
   * - DR-8
     - Always-clocked logic would take the power row to its limit.
     - major
     - Kit clock gate, only the two en synchronizer flops clocked in READY and SLEEP.
     - power row 44.85 uW (tt) with the sequencer on the kit's transistor cells. The logic still draws 2.27 uA in READY (from the sequencer's transistor run), over the 2 uW budget but inside the row.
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
     - ac, noise, loop and thd benches wake in a transient, then hold gate and plate at the wake level through 100 MOhm.
     - ac bench gate_shift_mv at most 1.9 mV (ff_hot, first full run); own row it_headroom 87 mV (ss_cold).
   * - R3-1
     - Shunt opening one clock before rst stored an 18.6 mV offset at tt; eight clocks were shown to leave 6 to 14% of it, more at fast and 1.32 V.
     - minor
     - Shunt opens NS = 16 clocks before rst, with no cost in wake time.
     - reset bench: nominal offset 2.7 mV at eight clocks (``signoff sim``, tt, no mismatch); offset row 19.3 mV at eight clocks and 14.7 mV at sixteen (worst of 120 samples); the sequencer bench checks the sixteen clocks.
   * - R3-2
     - The clock gate and the en synchronizer switch in SLEEP, about 2.2 uA against the 100 nA power-down stretch.
     - minor
     - None yet. The sleep bench measures the frontend alone, 13.8 nA (ss_hot) and 223 nA (ff_hot), and the stretch row is missed there anyway.
     - sleep bench; the whole-channel sleep current is not measured yet.
   * - R3-3
     - Noise figure at ss_hot over the row on the schematic, with about 0.1 dB more expected from extracted gate wiring.
     - major
     - Three attempts recorded in the failure notes; the row stays pending with 5.57 dB.
     - noise row.

Revision 2
----------

Revision 2 spends the power on M1 and I1 and moves the noise figure's reference to a 290 K source. Its plan was reviewed before it was built (DR-10 to DR-15). The circuit as built departs from that plan: it has no level-shifted reset point, a wider and shorter M1, R of 5.0 kOhm and RL of 120 kOhm, a 1 uA PMOS bias branch and larger mirror devices, for the reasons in the failure notes. That changed design was given to one reviewer with the specification, who worked cases through it by reading and hand calculation and found RV-1 to RV-5. Figures in this table are from the CI run of ``signoff run signoff/lna.toml`` on this commit, with the core extracted wherever a bench instantiates it, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, with this revision's figure
   * - DR-10
     - The noise figure was referred to the element at the die temperature, 0.54 dB low at ss_hot, and an instance ``temp=`` on the element computes its noise 27 K too hot.
     - major
     - The noise decks move the element resistor to 290 K with ``dtemp`` after the ``.op`` (``bench/element_290k.inc``).
     - ``tests/test_element_290k.py`` holds a lone 32 kOhm resistor to 4kT·R at 290 K within 1% at 0, 27 and 70 C, and shows that both the die temperature and the instance ``temp=`` miss it; noise row 5.035 dB (ss_hot, extracted, CI run of commit 78e5c41), element term 19.125 nV/rtHz at every corner against 19.13 by hand.
   * - DR-11
     - A level shift switched with rst slowed the reset and added offset.
     - major
     - No level shift at all. A permanent one, tried first, still slowed the reset with Cs on the gate (time constant 0.55 to 0.65 us at ss_cold) and left 8.4 mV of offset with no mismatch (failure notes).
     - offset row, 30 samples: 14.96 mV at worst (ss_cold, extracted); wake row at both gain settings: 2.546 us at worst (CI run of commit 78e5c41).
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
     - own rows i1_headroom 41.3 mV (ff_hot), m1_headroom 76.2 mV (ff_hot), it_headroom 38.9 mV (ss_cold), schematic blocks with the drawn core's wiring; ``make crossings``: 26.5 mV at worst for I1 (ff, 1.08 V, 70 C).
   * - DR-15
     - The sleep figure left out the bias pin and the logic.
     - major
     - A series switch at the bias pin opens in sleep, and the sleep bench runs the whole channel with the clock running, counting vdd, the bias pin and the clock pin.
     - sleep stretch row 564 nA (ff_hot) and 104 nA (ss_hot), missed and printed; the bias pin 2.5 nA at ff_hot and 0.04 nA at ss_hot, the clock pin 140 nA and 94 nA (extracted).
   * - RV-1
     - An AND-type hold gate lets the enable change while the clock is high: the timing flow would report the gated-clock check about 9 ns negative, and the edge into READY is cut to 0.3 to 0.7 ns.
     - fatal
     - The hold gate is an OR of clk, not-en and READY (sg13g2_or3_1), which parks the clock high. READY changes while the clock is high and en rising can only pull the gate's output low.
     - sequencer bench, failures 0; the flow's slack rows come with the OpenROAD flow and are pending.
   * - RV-2
     - The offset sigma was read from absolute values; the reset stores neither M3's nor RL's mismatch, for a sigma of 7.6 to 11.5 mV by hand.
     - major
     - A regression of 30 samples on each device's threshold draw confirmed M3 (2.3 mV a mV) and M1 (2.6 mV a mV) as the main terms and M2 as stored (0.1 mV a mV). The M2 and M3 unit finger is now 2.1u/2.8u, which took the signed sigma from 7.6 to 6.0 mV.
     - offset row, 30 samples at every corner: 14.96 mV at worst (ss_cold, extracted).
   * - RV-3
     - I1 lost its headroom with ff devices and wcs resistors at 70 C, because the degeneration drop follows the resistor corner and x does not.
     - major
     - I1's degeneration reduced to 100 mV, and the crossing kept in ``bench/crossings.toml``.
     - ``make crossings``: I1 26.5 mV at ff, 1.08 V, 70 C with bcs passives and 29.9 mV or more at the other crossings (schematic, commit 9ecac92).
   * - RV-4
     - The gain did not close by hand by about 3 dB.
     - minor
     - None needed. A breakdown at ff_hot showed the loss in the follower pair: (ta - tb)/ga is 0.69 at 2 MHz, because M1 at 0.2 um leaves the follower loop a gain of about 3.4. The attenuator (0.90), the mirror (0.52) and RL agree with the hand figures.
     - gain row on the extracted core, both configurations: 21.20 dB (lna) and 21.20 dB (core), both at ff_hot.
   * - RV-5
     - The sleep stretch cannot be met while the clock runs: a cell input on the clock pin alone draws 77 to 168 nA at 50 MHz.
     - minor
     - None. The row is a stretch row and is printed as missed; stopping the clock at its source in sleep would meet it.
     - sleep stretch row, as for DR-15.
