reset_noise bench: gate noise that the reset freezes at release, highest gain, referred to the output
.param gain_lo=0
.include $ROOT/spice/transconductor.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/controls.inc
.include $ROOT/bench/hold.inc

Xdut in ref outp outn ibias bias_en rst shunt vdd 0 frontend

.csparam supply={vdd}

.control
set num_threads=1
* An estimate from .noise, since ngspice has no periodic noise analysis.

* reset state just before release at the highest gain, switches closed and shunt open
* Release freezes the noise that the gates carry in this state. The closed switches set the
* gates, so an .op finds it, and a second .op holds the plates at the gates' level, where the
* shunt left them.
alter Vrst_src dc = $&supply
op
let ga_reset = v(xdut.ga)
let gb_reset = v(xdut.gb)
alter Vhold_a dc = $&ga_reset
alter Vhold_b dc = $&gb_reset
op

* gate difference, integrated
* Noise below 1 kHz changes little over the 120 us window, so the reset cancels it rather
* than freezing it. The sweep stops at 5 GHz, below the bond wire's resonance with the pad
* near 16 GHz, whose noise reaches the gates through Ca too fast for the switches to store.
noise v(xdut.ga,xdut.gb) Vsig dec 20 1e3 5e9 1
let gate_uv_rms = 1e6*onoise_total
echo "gate_uv_rms = $&gate_uv_rms"
set gate_uv_rms = $&gate_uv_rms

* receive state, gate difference to the output at low frequency
alter Vrst_src dc = 0
op
ac lin 1 1e4 1e4
let gain_to_output = abs((v(outp)-v(outn))/(v(xdut.ga)-v(xdut.gb)))
let output_mv_rms = gain_to_output*$gate_uv_rms/1000
echo "gain_to_output = $&gain_to_output"
echo "output_mv_rms = $&output_mv_rms"
.endc
.end
