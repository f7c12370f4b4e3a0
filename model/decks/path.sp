model check: whole path on transistors at 7 MHz, noise figure, gain, pad capacitance and THD
.param gain_lo=@GAIN_LO@
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/frontend.spice
.include @ROOT@/bench/fixture.inc
.include @ROOT@/bench/controls.inc
.include @ROOT@/bench/hold.inc

* pad current probe
Vprobe in in_dut 0
Xdut in_dut ref outp outn ibias bias_en rst shunt vdd 0 frontend

.csparam vdd_level={vdd} shunt_level={gain_lo*vdd} t_stop={15/7e6} t_grid={1/(7e6*64)} t_max={1/(7e6*64*8)}
.control
set wr_singlescale
set wr_vecnames
set numdgt=15

* real wake, stored gate levels held, noise figure with the element at 290 K
.include @NOISE_RUN@
echo "path_nf_db = $&nf_db"

* gain, pad capacitance and the source for 20 mV at the pad, in the setting of the wake
ac lin 1 7e6 7e6
let path_gain_db = db((v(outp)-v(outn))/v(in))
let path_cin_ff = 1e15*imag(i(Vprobe)/v(in))/(2*pi*frequency)
let source_amplitude = 0.02/abs(v(in))
echo "path_gain_db = $&path_gain_db"
echo "path_cin_ff = $&path_cin_ff"

* 20 mV peak at the pad from the held receive state, 5 settling and 10 measured periods
* The control lines keep their receive levels, because a new transient restarts their wake
* waveforms. The holds stay at 100 MOhm, a corner near 2 kHz, to keep the stored levels.
alter @Vbias_en_src[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter @Vrst_src[pwl] = [ 0 0 1 0 ]
alter @Vshunt_src[pwl] = [ 0 $&shunt_level 1 $&shunt_level ]
alter @Vsig[sin] = [ 0 $&source_amplitude 7e6 0 ]
save v(in) v(outp) v(outn)
tran $&t_grid $&t_stop 0 $&t_max
linearize
let out = v(outp)-v(outn)
let pad = v(in)
wrdata path_tone out pad

* shunt closed, same stored levels
alter Vshunt_src dc = $&vdd_level
op
ac lin 1 7e6 7e6
let path_gain_lo_db = db((v(outp)-v(outn))/v(in))
echo "path_gain_lo_db = $&path_gain_lo_db"
.endc
.end
