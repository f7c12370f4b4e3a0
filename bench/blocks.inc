* frontend built from the core's blocks, for benches that probe devices inside the core
* These benches see the schematic also where the core is drawn, because an extracted core
* keeps no device names. The capacitors are the drawn core's wiring on x, t and the
* outputs, from its extraction.
.subckt frontend_blocks in ref outp outn ibias bias_en rst shunt vdd vss
XATA in ga shunt vss attenuator
XATB ref gb shunt vss attenuator
XBIAS ibias bias_en pb nb pd vdd vss bias
XGM ga gb xa xa xb xb ta tb outp outn pb nb pd vdd vss transconductor
XSW ga xa gb xb rst vss switches
XRL outp outn vdd vss loads
Cwire_xa xa vss 35f
Cwire_xb xb vss 34f
Cwire_ta ta vss 49f
Cwire_tb tb vss 47f
Cwire_outp outp vss 3f
Cwire_outn outn vss 3f
.ends frontend_blocks
