* gate and shunt-plate holds for small-signal runs
* Each deck wakes the frontend in a transient first and then sets these sources to the gate
* voltages it found, because an .op with open switches lets leakage pick the gate level.
* The decks open the holds for the wake (bench/hold_wake.inc), so that they do not pull the
* floating gates down after release.
.csparam t_stored={t_rel+0.3u} t_wake_end={t_rel+0.32u}
Vhold_a hold_a 0 0
Vhold_b hold_b 0 0
Rhold_ga hold_a xdut.ga 100Meg
Rhold_gb hold_b xdut.gb 100Meg
Rhold_pa hold_a xdut.xata.plate 100Meg
Rhold_pb hold_b xdut.xatb.plate 100Meg
