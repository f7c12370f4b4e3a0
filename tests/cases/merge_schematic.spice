* core ports for the merge tests
.subckt core ga gb outp outn rst pb nb pd vdd vss
.ends core
