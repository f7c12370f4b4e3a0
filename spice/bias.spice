* bias from the bench current, with power-down
.subckt bias ibias bias_en pb pd vdd vss

* enable inverter, drives the pull-downs
XMinvp pd bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMinvn pd bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u

* NMOS diode on the ibias pin, which is the nb line, unit of I1
XMdn ibias ibias sdn vss sg13_lv_nmos w=2u l=2u
XRdn sdn vss vss rppd w=0.5u l=96u
XMnb_pd ibias pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* 1 uA into the PMOS diode, unit of It
XMmn pb ibias smn vss sg13_lv_nmos w=2u l=2u
XRmn smn vss vss rppd w=0.5u l=96u
XMdp pb pb sdp vdd sg13_lv_pmos w=2u l=1u
XRdp vdd sdp vss rppd w=0.5u l=115u
XMpb_pd pb bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends bias
