* analog front end: attenuators, bias and core
.subckt frontend in ref outp outn ibias bias_en rst shunt vdd vss
XATA in ga shunt vss attenuator
XATB ref gb shunt vss attenuator
XBIAS ibias bias_en pb nb pd vdd vss bias
XCORE ga gb outp outn rst pb nb pd vdd vss core
.ends frontend
