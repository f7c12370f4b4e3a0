* flipped voltage follower half with mirror output
.subckt follower g t xd xg out pb nb pd vdd vss

* It, 11 uA from 11 fingers of the bias unit: M1 8 uA, M2 about 4 uA
XRit vdd sit vss rppd w=2u l=42u
XMit t pb sit vdd sg13_lv_pmos w=22u l=1u ng=11

* M1, short and wide for low VSG and high gm, own well tied to t
XM1 xd g t t sg13_lv_pmos w=24u l=0.3u ng=4

* I1, 8 uA, degenerated to quieten its noise current
XMi1 xd nb si1 vss sg13_lv_nmos w=16u l=2u ng=8
XRi1 si1 vss vss rppd w=2u l=48u

* M2 feedback device and M3 mirror, about 4 uA each
XM2 t xg s2 vss sg13_lv_nmos w=10u l=0.5u ng=2
XRm2 s2 vss vss rppd w=2u l=108u
XM3 out xg s3 vss sg13_lv_nmos w=10u l=0.5u ng=2
XRm3 s3 vss vss rppd w=2u l=108u

* sleep clamp on x
XMpd xd pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* estimated wiring
Ct_wire t vss 3f
Cx_wire xd vss 3f
.ends follower
