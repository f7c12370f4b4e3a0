reset bench: differential output offset after a real wake and release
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
save v(outp) v(outn)
* offset averaged 1.0 to 1.5 us after release, when the outputs have long settled
let t_stop = $&t_rel + 1.5u
tran 2n $&t_stop
let settle = $&t_rel + 1u
let settle_end = $&t_rel + 1.5u
let vdiff = v(outp) - v(outn)
meas tran offset_v avg vdiff from=$&settle to=$&settle_end
let offset_mv = 1000*abs(offset_v)
echo "offset_mv = $&offset_mv"
.endc
.end
