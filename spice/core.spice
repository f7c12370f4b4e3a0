* core: transconductor, reset switches and loads
.subckt core ga gb outp outn rst pb nb pd vdd vss
XGM ga gb xa xa xb xb ta tb outp outn pb nb pd vdd vss transconductor
XSW ga xa gb xb rst vss switches
XRL outp outn vdd vss loads
.ends core
