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

.control
set num_threads=1
save v(vdd) v(xdut.ga) v(xdut.gb) v(xdut.xcore.xa) v(xdut.xcore.xb) v(xdut.xcore.xgm.ta) v(xdut.xcore.xgm.tb) v(in) v(outp) v(outn) i(Vprobe)

* real wake, then hold the stored gate levels
tran 2n 3.7u
meas tran ga_wake find v(xdut.ga) at=3.6u
meas tran gb_wake find v(xdut.gb) at=3.6u
meas tran vdd_level find v(vdd) at=3.6u
set ga_wake = $&ga_wake
set vdd_level = $&vdd_level
alter Vhold_a dc = $&ga_wake
alter Vhold_b dc = $&gb_wake

* receive state, highest gain
* The headroom figures probe devices and nets inside the followers by their schematic
* names, which an extracted core does not keep. A configuration that simulates the
* extracted core sets core_extracted and gets the gain figures alone.
op
if $?core_extracted eq 0
  let i1_dc_a = @n.xdut.xcore.xgm.xa.xmi1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgm.xa.xmi1.nsg13_lv_nmos[vdss]
  let i1_dc_b = @n.xdut.xcore.xgm.xb.xmi1.nsg13_lv_nmos[vds] - @n.xdut.xcore.xgm.xb.xmi1.nsg13_lv_nmos[vdss]
  let m1_dc_a = @n.xdut.xcore.xgm.xa.xm1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xgm.xa.xm1.nsg13_lv_pmos[vdss]
  let m1_dc_b = @n.xdut.xcore.xgm.xb.xm1.nsg13_lv_pmos[vds] - @n.xdut.xcore.xgm.xb.xm1.nsg13_lv_pmos[vdss]
  let it_dc_a = @n.xdut.xcore.xgm.xa.xmit.nsg13_lv_pmos[vds] - @n.xdut.xcore.xgm.xa.xmit.nsg13_lv_pmos[vdss]
  let it_dc_b = @n.xdut.xcore.xgm.xb.xmit.nsg13_lv_pmos[vds] - @n.xdut.xcore.xgm.xb.xmit.nsg13_lv_pmos[vdss]
  set i1_dc_a = $&i1_dc_a
  set i1_dc_b = $&i1_dc_b
  set m1_dc_a = $&m1_dc_a
  set m1_dc_b = $&m1_dc_b
  set it_dc_a = $&it_dc_a
  set it_dc_b = $&it_dc_b
end
let gate_shift_mv = 1000*(v(xdut.ga) - $ga_wake)
echo "gate_shift_mv = $&gate_shift_mv"

ac dec 40 1e6 20e6
let gain = db((v(outp)-v(outn))/v(in))
meas ac gain_min_db min gain from=2e6 to=12e6
meas ac gain_7m_db find gain at=7e6
set gain_7m_db = $&gain_7m_db
let cin = 1e15*imag(i(Vprobe)/v(in))/(2*pi*frequency)
meas ac cin_ff find cin at=7e6
let x_over_g = abs(v(xdut.xcore.xa)/v(xdut.ga))
meas ac x_over_g_7m find x_over_g at=7e6

* headroom at the peak of a 20 mV tone at the pad, 7 MHz
if $?core_extracted eq 0
  * Each margin is the .op figure less the peak swing across the device, worst of both halves.
  let pad_peak = 0.02/abs(v(in))
  let swing_x_a = pad_peak*abs(v(xdut.xcore.xa))
  let swing_x_b = pad_peak*abs(v(xdut.xcore.xb))
  let swing_t_a = pad_peak*abs(v(xdut.xcore.xgm.ta))
  let swing_t_b = pad_peak*abs(v(xdut.xcore.xgm.tb))
  let swing_m1_a = pad_peak*abs(v(xdut.xcore.xgm.ta) - v(xdut.xcore.xa))
  let swing_m1_b = pad_peak*abs(v(xdut.xcore.xgm.tb) - v(xdut.xcore.xb))
  meas ac x_swing_a find swing_x_a at=7e6
  meas ac x_swing_b find swing_x_b at=7e6
  meas ac t_swing_a find swing_t_a at=7e6
  meas ac t_swing_b find swing_t_b at=7e6
  meas ac m1_swing_a find swing_m1_a at=7e6
  meas ac m1_swing_b find swing_m1_b at=7e6
  let i1_a = $i1_dc_a - x_swing_a
  let i1_b = $i1_dc_b - x_swing_b
  let m1_a = $m1_dc_a - m1_swing_a
  let m1_b = $m1_dc_b - m1_swing_b
  let it_a = $it_dc_a - t_swing_a
  let it_b = $it_dc_b - t_swing_b
  let i1_margin_mv = 1000*((i1_a lt i1_b)*i1_a + (i1_a ge i1_b)*i1_b)
  let m1_margin_mv = 1000*((m1_a lt m1_b)*m1_a + (m1_a ge m1_b)*m1_b)
  let it_margin_mv = 1000*((it_a lt it_b)*it_a + (it_a ge it_b)*it_b)
  echo "i1_margin_mv = $&i1_margin_mv"
  echo "m1_margin_mv = $&m1_margin_mv"
  echo "it_margin_mv = $&it_margin_mv"
end

* lowest gain, same stored levels
alter Vshunt_src dc = $vdd_level
op
ac lin 1 7e6 7e6
let gain_lo_db = db((v(outp)-v(outn))/v(in))
let gain_step_db = $gain_7m_db - gain_lo_db
echo "gain_step_db = $&gain_step_db"
.endc
.end
