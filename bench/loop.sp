loop bench: stability of the flipped-follower loop of half A
.param gain_lo=0
.include $ROOT/spice/transconductor.spice
.include $ROOT/bench/fixture.inc
.include $ROOT/bench/controls.inc
.include $ROOT/bench/hold.inc

* frontend with half A open between M1 drain and M2 gate
.subckt frontend_open in ref outp outn ibias bias_en rst shunt xda xga vdd vss
XATA in ga shunt vss attenuator
XATB ref gb shunt vss attenuator
XBIAS ibias bias_en pb nb pd vdd vss bias
XGM ga gb xda xga xb xb ta tb outp outn pb nb pd vdd vss transconductor
* switch A joins the gate to the x node on the M2 side of the break, so that the break cuts
* both the follower loop and, in reset, the loop through the closed switch
XSW ga xga gb xb rst vss switches
XRL outp outn vdd vss loads
* the drawn core's wiring on x, t and the outputs, from its extraction, with x's split
* across the break
Cwire_xda xda vss 17f
Cwire_xga xga vss 18f
Cwire_xb xb vss 34f
Cwire_ta ta vss 49f
Cwire_tb tb vss 47f
Cwire_outp outp vss 3f
Cwire_outn outn vss 3f
.ends frontend_open

Xdut in ref outp outn ibias bias_en rst shunt xda xga vdd 0 frontend_open

* loop probe, both injections zero at DC
Vinject xprobe xda dc 0 ac 0
Vsense xga xprobe 0
Iinject 0 xprobe dc 0 ac 0

.control
set num_threads=1
save v(vdd) v(xdut.ga) v(xdut.gb) v(xprobe) i(Vinject)

* real wake, then hold the stored gate levels
tran 2n 3.7u
meas tran ga_wake find v(xdut.ga) at=3.6u
meas tran gb_wake find v(xdut.gb) at=3.6u
meas tran vdd_level find v(vdd) at=3.6u
set vdd_level = $&vdd_level
alter Vhold_a dc = $&ga_wake
alter Vhold_b dc = $&gb_wake

* The element source carries ac 1 for the other benches, so we silence it here.
* Otherwise it drives the gate and the two runs no longer describe the loop alone.
alter Vsig acmag = 0

* The two runs are combined as in Tian, Visvanathan, Hantgan and Kundert, "Striving for
* Small-Signal Stability" (IEEE Circuits and Devices Magazine, 2001), in the form used by
* Frank Wiedmann's loop gain probe for LTspice. With x and i the probe voltage and the Vinject
* current of the voltage run (v) and the current run (c), q = 2(i_v x_c - x_v i_c) + x_v + i_c
* and T = q/(1 - q), which is positive for negative feedback.
* The reset loop, with 10 pF on the gate, crosses unity near 1 MHz, so the sweeps start at 1 kHz.

* receive state, switches and shunt open
op
alter Iinject acmag = 0
alter Vinject acmag = 1
ac dec 40 1e3 1e10
set voltage_run = $curplot
alter Vinject acmag = 0
alter Iinject acmag = 1
ac dec 40 1e3 1e10

* loop gain
let q = 2*({$voltage_run}.i(Vinject)*v(xprobe) - {$voltage_run}.v(xprobe)*i(Vinject)) + {$voltage_run}.v(xprobe) + i(Vinject)
let loop_db = db(q/(1-q))
let loop_deg = 180/pi*cph(q/(1-q))

* one unity crossing, down from a positive loop gain
let above = loop_db gt 0
let points = length(above)
let crossings = (points-1)*mean(abs(above[1,points-1] - above[0,points-2]))
let start_db = loop_db[0]
let start_deg = loop_deg[0]
if (crossings ne 1) or (start_db le 0) or (abs(start_deg) gt 90)
  echo "Error: receive loop gain crosses unity $&crossings times, from $&start_db dB at $&start_deg deg"
  quit 1
end

let margin_deg = 180 + loop_deg
let mhz = frequency/1e6
meas ac pm_receive_deg find margin_deg when loop_db=0
meas ac ugf_receive_mhz find mhz when loop_db=0

* reset state, gates tied to x and shunt closed
alter Vrst_src dc = $vdd_level
alter Vshunt_src dc = $vdd_level
op
alter Iinject acmag = 0
alter Vinject acmag = 1
ac dec 40 1e3 1e10
set voltage_run = $curplot
alter Vinject acmag = 0
alter Iinject acmag = 1
ac dec 40 1e3 1e10

* loop gain
let q = 2*({$voltage_run}.i(Vinject)*v(xprobe) - {$voltage_run}.v(xprobe)*i(Vinject)) + {$voltage_run}.v(xprobe) + i(Vinject)
let loop_db = db(q/(1-q))
let loop_deg = 180/pi*cph(q/(1-q))

* one unity crossing, down from a positive loop gain
let above = loop_db gt 0
let points = length(above)
let crossings = (points-1)*mean(abs(above[1,points-1] - above[0,points-2]))
let start_db = loop_db[0]
let start_deg = loop_deg[0]
if (crossings ne 1) or (start_db le 0) or (abs(start_deg) gt 90)
  echo "Error: reset loop gain crosses unity $&crossings times, from $&start_db dB at $&start_deg deg"
  quit 1
end

let margin_deg = 180 + loop_deg
let mhz = frequency/1e6
meas ac pm_reset_deg find margin_deg when loop_db=0
meas ac ugf_reset_mhz find mhz when loop_db=0
.endc
.end
