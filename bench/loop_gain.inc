* loop gain at the break, from a voltage run and a current run in the present state
* The caller names the state in $loop_state for the error line.
op
alter Iinject acmag = 0
alter Vinject acmag = 1
ac dec 40 1e3 1e10
set voltage_run = $curplot
alter Vinject acmag = 0
alter Iinject acmag = 1
ac dec 40 1e3 1e10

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
  echo "Error: $loop_state loop gain crosses unity $&crossings times, from $&start_db dB at $&start_deg deg"
  quit 1
end

let margin_deg = 180 + loop_deg
let mhz = frequency/1e6
