noise bench: noise figure at 7 MHz and the main contributors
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
save v(xdut.ga) v(xdut.gb) v(outp) v(outn)

* real wake, then hold the stored gate levels
tran 2n 3.7u
meas tran ga_wake find v(xdut.ga) at=3.6u
meas tran gb_wake find v(xdut.gb) at=3.6u
alter Vhold_a dc = $&ga_wake
alter Vhold_b dc = $&gb_wake

* receive state, highest gain, switches open
op
.include $ROOT/bench/element_290k.inc
delete all
noise v(outp,outn) Vsig lin 1 7e6 7e6 1
setplot noise1
let gain_to_out = onoise_spectrum/inoise_spectrum
let nf_db = 10*log10(onoise_spectrum^2/onoise_rel^2)
echo "nf_db = $&nf_db"

* contributors referred to the element source, nV/rtHz
let n_element_nv = 1e9*onoise_rel/gain_to_out
let n_m1_nv = 1e9*sqrt(onoise_n.xdut.xcore.xgm.xa.xm1.nsg13_lv_pmos^2 + onoise_n.xdut.xcore.xgm.xb.xm1.nsg13_lv_pmos^2)/gain_to_out
let n_rdeg_nv = 1e9*onoise_n.xdut.xcore.xgm.xr.nr1/gain_to_out
let n_i1_nv = 1e9*sqrt(onoise_n.xdut.xcore.xgm.xa.xmi1.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xgm.xb.xmi1.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xgm.xa.xri1.nr1^2 + onoise_n.xdut.xcore.xgm.xb.xri1.nr1^2)/gain_to_out
let n_it_nv = 1e9*sqrt(onoise_n.xdut.xcore.xgm.xa.xmit.nsg13_lv_pmos^2 + onoise_n.xdut.xcore.xgm.xb.xmit.nsg13_lv_pmos^2 + onoise_n.xdut.xcore.xgm.xa.xrit.nr1^2 + onoise_n.xdut.xcore.xgm.xb.xrit.nr1^2)/gain_to_out
let n_m2_nv = 1e9*sqrt(onoise_n.xdut.xcore.xgm.xa.xm2.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xgm.xb.xm2.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xgm.xa.xrm2.nr1^2 + onoise_n.xdut.xcore.xgm.xb.xrm2.nr1^2)/gain_to_out
let n_m3_nv = 1e9*sqrt(onoise_n.xdut.xcore.xgm.xa.xm3.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xgm.xb.xm3.nsg13_lv_nmos^2 + onoise_n.xdut.xcore.xgm.xa.xrm3.nr1^2 + onoise_n.xdut.xcore.xgm.xb.xrm3.nr1^2)/gain_to_out
let n_total_nv = 1e9*inoise_spectrum
echo "n_element_nv = $&n_element_nv"
echo "n_m1_nv = $&n_m1_nv"
echo "n_rdeg_nv = $&n_rdeg_nv"
echo "n_i1_nv = $&n_i1_nv"
echo "n_it_nv = $&n_it_nv"
echo "n_m2_nv = $&n_m2_nv"
echo "n_m3_nv = $&n_m3_nv"
echo "n_total_nv = $&n_total_nv"
.endc
.end
