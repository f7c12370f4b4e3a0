model fit: core with its gates on the attenuator capacitance, noise and a 7 MHz tone
.include @HEADER@
.include @NETLIST@
.include @LEVELS@

* supply and the bench bias current, as in the bench fixture
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Iref_bias bias_ref 0 1u
XMbias_ref bias_ref bias_ref vdd_bias vdd_bias sg13_lv_pmos w=4u l=2u ng=2
XMbias_out bias_out bias_ref vdd_bias vdd_bias sg13_lv_pmos w=4u l=2u ng=2
Vbias_pin bias_out ibias 0

* receive state
Vbias_en bias_en_src 0 {vdd}
Vrst rst_src 0 0
Rbias_en bias_en_src bias_en 1k
Rrst rst_src rst 1k

XBIAS ibias bias_en pb nb pd vdd 0 bias
XCORE ga gb outp outn rst pb nb pd vdd 0 core

* the attenuators' fitted capacitance at the highest gain, the pad on a source
Vpad pad 0 dc 0 ac 1 sin(0 {pad_peak} 7e6 0)
Cca pad ga {ca}
Ccb gb 0 {ca}
Cgate_a ga 0 {cgate_side}
Cgate_b gb 0 {cgate_side}

* The stored gate charge is held by a noiseless 100 MOhm, whose corner with the gate
* capacitance lies near 2 kHz.
Vhold_a hold_a 0 {ga_level}
Vhold_b hold_b 0 {gb_level}
Rhold_a hold_a ga 100meg noisy=0
Rhold_b hold_b gb 100meg noisy=0

* next-stage load
Cload_p outp 0 25f
Cload_n outn 0 25f

.param t_stop={8/7e6}
.csparam t_stop={t_stop} t_grid={1/(7e6*64)} t_max={1/(7e6*256)}
.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* gain from the gate difference, on the noise grid
op
ac dec 10 1k 20meg
let gain_u = abs((v(outp)-v(outn))/(v(ga)-v(gb)))
wrdata terminated_gain gain_u

* linear transfer at the tone and its harmonics, load included
ac lin 3 7e6 21e6
let response_re = real((v(outp)-v(outn))/(v(ga)-v(gb)))
let response_im = imag((v(outp)-v(outn))/(v(ga)-v(gb)))
wrdata terminated_response response_re response_im

* output noise
destroy all
noise v(outp,outn) Vpad dec 10 1k 20meg
setplot noise1
let output_noise = onoise_spectrum
wrdata terminated_noise output_noise

* 7 MHz tone at the pad, last four of eight periods
tran $&t_grid $&t_stop 0 $&t_max
linearize
let u = v(ga) - v(gb)
let out = v(outp) - v(outn)
wrdata terminated_tone u out
.endc
.end
