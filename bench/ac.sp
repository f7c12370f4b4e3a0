ac bench: gain, gain step, input capacitance and follower swing
.param gain_lo=0
.include $ROOT/spice/transconductor.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/controls.inc
.include $ROOT/bench/hold.inc

* pad current probe
Vprobe in in_dut 0
Xdut in_dut ref outp outn ibias bias_en rst shunt vdd 0 frontend

.csparam supply={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.ga) v(xdut.gb) v(xdut.xcore.xa) v(in) v(outp) v(outn) i(Vprobe)
.include $ROOT/bench/hold_wake.inc

* receive state, highest gain
op
let gate_shift_mv = 1000*(v(xdut.ga) - $ga_stored)
echo "gate_shift_mv = $&gate_shift_mv"

* gain band, both ends on the grid
ac lin 101 2e6 12e6
let gain = db((v(outp)-v(outn))/v(in))
let gain_min_db = vecmin(gain)
echo "gain_min_db = $&gain_min_db"
meas ac gain_7m_db find gain at=7e6
set gain_7m_db = $&gain_7m_db
let cin = 1e15*imag(i(Vprobe)/v(in))/(2*pi*frequency)
meas ac cin_ff find cin at=7e6
let x_over_g = abs(v(xdut.xcore.xa)/v(xdut.ga))
meas ac x_over_g_7m find x_over_g at=7e6

* both settings against frequency for the datasheet
ac dec 40 1e6 20e6
set high_plot = $curplot
let gain = db((v(outp)-v(outn))/v(in))

* lowest gain, same stored levels
alter Vshunt_src dc = $&supply
op
ac dec 40 1e6 20e6
let gain_lo_sweep_db = db((v(outp)-v(outn))/v(in))
let gain_hi_sweep_db = {$high_plot}.gain
wrdata ac.txt gain_hi_sweep_db gain_lo_sweep_db

ac lin 1 7e6 7e6
let gain_lo_db = db((v(outp)-v(outn))/v(in))
let gain_step_db = $gain_7m_db - gain_lo_db
echo "gain_step_db = $&gain_step_db"
.endc
.end
