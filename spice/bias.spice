* bias from the bench current, with power-down
.subckt bias ibias bias_en pb nb pd vdd vss

* enable inverter, drives the pull-downs
XMinvp pd bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XMinvn pd bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u

* input switch, so that the pin sinks no current in sleep
XMin ibias bias_en nb vss sg13_lv_nmos w=2u l=0.13u

* NMOS diode, four units of 0.25 uA, 100 mV across its degeneration
XMdn nb nb sdn vss sg13_lv_nmos w=4u l=1u ng=4
XRdn sdn vss vss rppd w=0.5u l=192.3u
XMnb_pd nb pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* 1 uA into the PMOS diode, four units of It
* A smaller current leaves pb settling for more than the BIAS state at ss_cold.
XMmn pb nb smn vss sg13_lv_nmos w=4u l=2u ng=4
XRmn smn vss vss rppd w=0.5u l=192.3u
XMdp pb pb sdp vdd sg13_lv_pmos w=4u l=1u ng=4
XRdp vdd sdp vss rppd w=0.5u l=86u
XMpb_pd pb bias_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
.ends bias
