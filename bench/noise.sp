noise bench: noise figure at 7 MHz against the element as a 290 K source
.param gain_lo=0
.include $ROOT/spice/transconductor.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/controls.inc
.include $ROOT/bench/hold.inc

Xdut in ref outp outn ibias bias_en rst shunt vdd 0 frontend

.control
set num_threads=1
.include $ROOT/bench/noise_run.inc
.endc
.end
