* output loads, 120 kOhm each
.subckt loads outp outn vdd vss
* four segments each, so that width errors average
XRp1 vdd p1 vss rppd w=0.5u l=58u
XRp2 p1 p2 vss rppd w=0.5u l=58u
XRp3 p2 p3 vss rppd w=0.5u l=58u
XRp4 p3 outp vss rppd w=0.5u l=58u
XRn1 vdd n1 vss rppd w=0.5u l=58u
XRn2 n1 n2 vss rppd w=0.5u l=58u
XRn3 n2 n3 vss rppd w=0.5u l=58u
XRn4 n3 outn vss rppd w=0.5u l=58u
.ends loads
