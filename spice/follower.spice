* flipped voltage follower half with mirror output
.subckt follower g t xd xg out pb nb pd vdd vss

* It, 15 uA from 58 units of the PMOS bias diode, which mirrors 1 uA in four units
XRit vdd sit vss rppd w=2u l=23u
XMit t pb sit vdd sg13_lv_pmos w=58u l=1u ng=58

* M1, short and wide for high gm at a low VSG, own well tied to t
* 0.2 um gave the lowest noise figure of the lengths tried, and wider adds Miller capacitance.
XM1 xd g t t sg13_lv_pmos w=32u l=0.2u ng=4

* I1, 10 uA from 40 units of the NMOS bias diode, 100 mV of degeneration to quieten it
* More degeneration leaves I1 short of headroom at the signal peak with ff devices and wcs
* resistors at 70 C.
XMi1 xd nb si1 vss sg13_lv_nmos w=40u l=1u ng=40
XRi1 si1 vss vss rppd w=2u l=76.9u

* M2 feedback device and M3 mirror at half its current
* The reset stores M2's mismatch but not M3's, so the unit finger is sized for M3's offset.
XM2 t xg s2 vss sg13_lv_nmos w=4.2u l=2.8u ng=2
XRm2 s2 vss vss rppd w=2u l=40u
XM3 out xg s3 vss sg13_lv_nmos w=2.1u l=2.8u ng=1
XRm3 s3 vss vss rppd w=1u l=40u

* sleep clamp on x
XMpd xd pd vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends follower
