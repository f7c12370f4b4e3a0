* transconductor: two follower halves across the degeneration resistor
* M1 drain and M2 gate stay separate ports, so a bench can break each follower loop, and
* ta and tb are ports, so that benches probe them by the same name on the drawn core.
.subckt transconductor ga gb xda xga xdb xgb ta tb ia ib pb nb pd vdd vss
XA ga ta xda xga ia pb nb pd vdd vss follower
XB gb tb xdb xgb ib pb nb pd vdd vss follower

* degeneration, 5.0 kOhm
XR ta tb vss rppd w=2u l=38.5u
.ends transconductor
