* output loads, 114 kOhm each
.subckt loads outp outn vdd vss
* four segments each, so that width errors average
XRp1 vdd p1 vss rppd w=0.5u l=55u
XRp2 p1 p2 vss rppd w=0.5u l=55u
XRp3 p2 p3 vss rppd w=0.5u l=55u
XRp4 p3 outp vss rppd w=0.5u l=55u
XRn1 vdd n1 vss rppd w=0.5u l=55u
XRn2 n1 n2 vss rppd w=0.5u l=55u
XRn3 n2 n3 vss rppd w=0.5u l=55u
XRn4 n3 outn vss rppd w=0.5u l=55u
.ends loads
