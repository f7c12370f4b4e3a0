function bench: whole channel from enable, 7 MHz gain after ready, and power
.param gain_lo=0
.include $ROOT/spice/transconductor.spice
.include $ROOT/spice/core.spice
.include $ROOT/spice/frontend.spice
.include $ROOT/spice/lna.spice
.include $ROOT/bench/fixture.inc
.param t_en=0.2u
.include $ROOT/bench/lna_inputs.inc

Xdut vdd 0 in ref outp outn ibias clk rst_n en gain_lo ready lna

* gain_lo pulse inside the window, which the latched setting must ignore; its edges are drawn in
* five segments like those of bench/lna_inputs.inc
Vgain_lo_src gain_lo_src 0 pwl(0 0 3.0u 0 {3.0u+0.2*t_edge} {0.2*vdd} {3.0u+0.4*t_edge} {0.4*vdd} {3.0u+0.6*t_edge} {0.6*vdd} {3.0u+0.8*t_edge} {0.8*vdd} {3.0u+t_edge} {vdd} 3.2u {vdd} {3.2u+0.2*t_edge} {0.8*vdd} {3.2u+0.4*t_edge} {0.6*vdd} {3.2u+0.6*t_edge} {0.4*vdd} {3.2u+0.8*t_edge} {0.2*vdd} {3.2u+t_edge} 0)

* tone from 2.85 us, just after ready at 2.75 us, then one settling period and six measured
* periods, which take in the gain_lo pulse. The slowest settling at the pad, the element's
* 32 kOhm on about 0.6 pF, is 20 ns, a seventh of a period.
.param t_tone=2.85u t_stop={t_tone+7/7e6}
.csparam t_tone={t_tone} t_stop={t_stop} t_grid={1/(7e6*64)} t_max=1n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(in) v(outp) v(outn) v(ready) v(xdut.shunt) i(Vdd) i(Vbias_pin) i(Vclk_pin) v(vdd)
alter @Vsig[sin] = [ 0 2.2m 7e6 $&t_tone ]
tran $&t_grid $&t_stop 0 $&t_max

* ready must have risen before the tone
meas tran ready_at when v(ready)=0.6 rise=1
let ready_time_us = 1e6*ready_at
echo "ready_time_us = $&ready_time_us"

* power in the receive window, over 50 clock periods: supply, bias pin, and the charge that
* the clock pin draws
let clock_charging = (i(Vclk_pin) + abs(i(Vclk_pin)))/2
let supply_power = v(vdd)*(-i(Vdd) + i(Vbias_pin) + clock_charging)
let clock_power = v(vdd)*clock_charging
meas tran power_w avg supply_power from=$&t_tone to=$&t_stop
meas tran clock_w avg clock_power from=$&t_tone to=$&t_stop
let power_uw = 1e6*power_w
let clock_uw = 1e6*clock_w
echo "power_uw = $&power_uw"
echo "clock_uw = $&clock_uw"

* shunt line across the gain_lo pulse
meas tran shunt_max max v(xdut.shunt) from=2.9u to=$&t_stop
meas tran shunt_min min v(xdut.shunt) from=2.9u to=$&t_stop
let shunt_swing_mv = 1000*(shunt_max - shunt_min)
echo "shunt_swing_mv = $&shunt_swing_mv"

linearize
let out = v(outp) - v(outn)
let pad = v(in)
wrdata tone.txt out pad
.endc
.end
