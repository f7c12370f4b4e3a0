* reset switches, x to gate on each side
.subckt switches ga xa gb xb rst vss
XMa ga rst xa vss sg13_lv_nmos w=1u l=0.13u
XMb gb rst xb vss sg13_lv_nmos w=1u l=0.13u
.ends switches
