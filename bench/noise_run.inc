* noise run at 7 MHz after a real wake, for the noise decks' control sections
save v(xdut.ga) v(xdut.gb) v(outp) v(outn)

.include $ROOT/bench/hold_wake.inc

* receive state, highest gain, switches open
op
.include $ROOT/bench/element_290k.inc
delete all
noise v(outp,outn) Vsig lin 1 7e6 7e6 1
let gain_to_out = onoise_spectrum/inoise_spectrum
let nf_db = 10*log10(onoise_spectrum^2/onoise_rel^2)
let n_element_nv = 1e9*onoise_rel/gain_to_out
let n_total_nv = 1e9*inoise_spectrum
echo "nf_db = $&nf_db"
echo "n_element_nv = $&n_element_nv"
echo "n_total_nv = $&n_total_nv"
