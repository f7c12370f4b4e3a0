model check: fitted model in the bench fixture, 7 MHz gain, input capacitance, noise figure and THD
.include @HEADER@
.include @ROOT@/bench/fixture.inc
.include @PARAMETERS@

* pad current probe and a static gain_lo level
Vprobe in in_dut 0
Vgain_lo gain_lo_src 0 0
Rgain_lo gain_lo_src gain_lo 1k
Nlna vdd 0 in_dut ref outp outn gain_lo lna_fit

* The fixture's bias pin is left open, because the model takes no bias current.

.csparam vdd_level={vdd} t_stop={15/7e6} t_grid={1/(7e6*64)} t_max={1/(7e6*64*8)}
.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames
set numdgt=15

* highest gain
op
ac lin 1 7e6 7e6
let model_gain_hi_db = db((v(outp)-v(outn))/v(in))
let model_cin_ff = 1e15*imag(i(Vprobe)/v(in))/(2*pi*frequency)
echo "model_gain_hi_db = $&model_gain_hi_db"
echo "model_cin_ff = $&model_cin_ff"
let source_amplitude = 0.02/abs(v(in))
set source_amplitude = $&source_amplitude

* noise figure against the element at 290 K
.include @ROOT@/bench/element_290k.inc
noise v(outp,outn) Vsig lin 1 7e6 7e6 1
let model_nf_db = 10*log10(onoise_spectrum^2/onoise_rel^2)
echo "model_nf_db = $&model_nf_db"

* 20 mV peak at the pad, 5 settling and 10 measured periods, as in the whole-path run
alter @Vsig[sin] = [ 0 $source_amplitude 7e6 0 ]
tran $&t_grid $&t_stop 0 $&t_max
linearize
let out = v(outp)-v(outn)
let pad = v(in)
wrdata model_tone out pad

* lowest gain
alter Vgain_lo dc = $&vdd_level
op
ac lin 1 7e6 7e6
let model_gain_lo_db = db((v(outp)-v(outn))/v(in))
echo "model_gain_lo_db = $&model_gain_lo_db"
.endc
.end
