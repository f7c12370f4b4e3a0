noise_parts bench: noise contributions at 7 MHz, referred to the element source
.param gain_lo=0
.include $ROOT/spice/transconductor.spice
.include $ROOT/bench/blocks.inc
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/controls.inc
.include $ROOT/bench/hold.inc

Xdut in ref outp outn ibias bias_en rst shunt vdd 0 frontend_blocks

.control
set num_threads=1
.include $ROOT/bench/noise_run.inc

* pair contributions, nV/rtHz at the element source
let n_m1_nv = 1e9*sqrt(onoise_n.xdut.xgm.xa.xm1.nsg13_lv_pmos^2 + onoise_n.xdut.xgm.xb.xm1.nsg13_lv_pmos^2)/gain_to_out
let n_rdeg_nv = 1e9*onoise_n.xdut.xgm.xr.nr1/gain_to_out
let n_i1_nv = 1e9*sqrt(onoise_n.xdut.xgm.xa.xmi1.nsg13_lv_nmos^2 + onoise_n.xdut.xgm.xb.xmi1.nsg13_lv_nmos^2 + onoise_n.xdut.xgm.xa.xri1.nr1^2 + onoise_n.xdut.xgm.xb.xri1.nr1^2)/gain_to_out
let n_it_nv = 1e9*sqrt(onoise_n.xdut.xgm.xa.xmit.nsg13_lv_pmos^2 + onoise_n.xdut.xgm.xb.xmit.nsg13_lv_pmos^2 + onoise_n.xdut.xgm.xa.xrit.nr1^2 + onoise_n.xdut.xgm.xb.xrit.nr1^2)/gain_to_out
let n_m2_nv = 1e9*sqrt(onoise_n.xdut.xgm.xa.xm2.nsg13_lv_nmos^2 + onoise_n.xdut.xgm.xb.xm2.nsg13_lv_nmos^2 + onoise_n.xdut.xgm.xa.xrm2.nr1^2 + onoise_n.xdut.xgm.xb.xrm2.nr1^2)/gain_to_out
let n_m3_nv = 1e9*sqrt(onoise_n.xdut.xgm.xa.xm3.nsg13_lv_nmos^2 + onoise_n.xdut.xgm.xb.xm3.nsg13_lv_nmos^2 + onoise_n.xdut.xgm.xa.xrm3.nr1^2 + onoise_n.xdut.xgm.xb.xrm3.nr1^2)/gain_to_out
let n_rl_nv = 1e9*sqrt(onoise_n.xdut.xrl.xrp1.nr1^2 + onoise_n.xdut.xrl.xrp2.nr1^2 + onoise_n.xdut.xrl.xrp3.nr1^2 + onoise_n.xdut.xrl.xrp4.nr1^2 + onoise_n.xdut.xrl.xrn1.nr1^2 + onoise_n.xdut.xrl.xrn2.nr1^2 + onoise_n.xdut.xrl.xrn3.nr1^2 + onoise_n.xdut.xrl.xrn4.nr1^2)/gain_to_out
echo "n_m1_nv = $&n_m1_nv"
echo "n_rdeg_nv = $&n_rdeg_nv"
echo "n_i1_nv = $&n_i1_nv"
echo "n_it_nv = $&n_it_nv"
echo "n_m2_nv = $&n_m2_nv"
echo "n_m3_nv = $&n_m3_nv"
echo "n_rl_nv = $&n_rl_nv"
.endc
.end
