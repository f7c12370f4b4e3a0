headroom bench: I1, M1 and It above saturation at the peak of a 20 mV tone at the pad
.param gain_lo=0
.include $ROOT/spice/transconductor.spice
.include $ROOT/bench/blocks.inc
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/controls.inc
.include $ROOT/bench/hold.inc

Xdut in ref outp outn ibias bias_en rst shunt vdd 0 frontend_blocks

.control
set num_threads=1
save v(xdut.ga) v(xdut.gb) v(xdut.xa) v(xdut.xb) v(xdut.ta) v(xdut.tb) v(in)

.include $ROOT/bench/hold_wake.inc

* DC margins in the receive state
op
let i1_dc_a = @n.xdut.xgm.xa.xmi1.nsg13_lv_nmos[vds] - @n.xdut.xgm.xa.xmi1.nsg13_lv_nmos[vdss]
let i1_dc_b = @n.xdut.xgm.xb.xmi1.nsg13_lv_nmos[vds] - @n.xdut.xgm.xb.xmi1.nsg13_lv_nmos[vdss]
let m1_dc_a = @n.xdut.xgm.xa.xm1.nsg13_lv_pmos[vds] - @n.xdut.xgm.xa.xm1.nsg13_lv_pmos[vdss]
let m1_dc_b = @n.xdut.xgm.xb.xm1.nsg13_lv_pmos[vds] - @n.xdut.xgm.xb.xm1.nsg13_lv_pmos[vdss]
let it_dc_a = @n.xdut.xgm.xa.xmit.nsg13_lv_pmos[vds] - @n.xdut.xgm.xa.xmit.nsg13_lv_pmos[vdss]
let it_dc_b = @n.xdut.xgm.xb.xmit.nsg13_lv_pmos[vds] - @n.xdut.xgm.xb.xmit.nsg13_lv_pmos[vdss]
set i1_dc_a = $&i1_dc_a
set i1_dc_b = $&i1_dc_b
set m1_dc_a = $&m1_dc_a
set m1_dc_b = $&m1_dc_b
set it_dc_a = $&it_dc_a
set it_dc_b = $&it_dc_b

* peak swings at 7 MHz
* Each margin is the .op figure less the peak swing across the device, worst of both halves.
ac lin 1 7e6 7e6
let pad_peak = 0.02/abs(v(in))
let x_swing_a = pad_peak*abs(v(xdut.xa))
let x_swing_b = pad_peak*abs(v(xdut.xb))
let t_swing_a = pad_peak*abs(v(xdut.ta))
let t_swing_b = pad_peak*abs(v(xdut.tb))
let m1_swing_a = pad_peak*abs(v(xdut.ta) - v(xdut.xa))
let m1_swing_b = pad_peak*abs(v(xdut.tb) - v(xdut.xb))
let i1_a = $i1_dc_a - x_swing_a
let i1_b = $i1_dc_b - x_swing_b
let m1_a = $m1_dc_a - m1_swing_a
let m1_b = $m1_dc_b - m1_swing_b
let it_a = $it_dc_a - t_swing_a
let it_b = $it_dc_b - t_swing_b
let i1_margin_mv = 1000*((i1_a lt i1_b)*i1_a + (i1_a ge i1_b)*i1_b)
let m1_margin_mv = 1000*((m1_a lt m1_b)*m1_a + (m1_a ge m1_b)*m1_b)
let it_margin_mv = 1000*((it_a lt it_b)*it_a + (it_a ge it_b)*it_b)
let x_swing_mv = 1000*x_swing_a
echo "i1_margin_mv = $&i1_margin_mv"
echo "m1_margin_mv = $&m1_margin_mv"
echo "it_margin_mv = $&it_margin_mv"
echo "x_swing_mv = $&x_swing_mv"
.endc
.end
