drift bench: output drift over the 120 us receive window, from sleep through a full wake
.param gain_lo=0
.include $ROOT/spice/transconductor.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/controls.inc

Xdut in ref outp outn ibias bias_en rst shunt vdd 0 frontend

.csparam t_rel={t_rel}
.control
set num_threads=1
save v(outp) v(outn) v(xdut.ga) v(xdut.gb) v(xdut.xcore.xa) v(xdut.xcore.xb) v(xdut.xcore.ta) v(xdut.xcore.tb)
let window_start = $&t_rel + 0.5u
let window_end = $&t_rel + 120u
let t_stop = window_end + 0.1u
tran 10n $&t_stop 0 50n

* differential step over the window
let vdiff = v(outp) - v(outn)
let gate_cm = (v(xdut.ga) + v(xdut.gb))/2
let vsd_m1a = v(xdut.xcore.ta) - v(xdut.xcore.xa)
let vsd_m1b = v(xdut.xcore.tb) - v(xdut.xcore.xb)
meas tran vdiff_start find vdiff at=$&window_start
meas tran vdiff_end find vdiff at=$&window_end
let drift_mv = 1000*abs(vdiff_end - vdiff_start)
echo "drift_mv = $&drift_mv"

* where the gates and M1 end up
meas tran gate_cm_end find gate_cm at=$&window_end
meas tran gate_cm_start find gate_cm at=$&window_start
meas tran vsd_m1a_end find vsd_m1a at=$&window_end
meas tran vsd_m1b_end find vsd_m1b at=$&window_end
let gate_cm_mv = 1000*gate_cm_end
let gate_cm_move_mv = 1000*(gate_cm_end - gate_cm_start)
let m1_vsd_min_mv = 1000*min(vsd_m1a_end, vsd_m1b_end)
echo "gate_cm_mv = $&gate_cm_mv"
echo "gate_cm_move_mv = $&gate_cm_move_mv"
echo "m1_vsd_min_mv = $&m1_vsd_min_mv"
.endc
.end
