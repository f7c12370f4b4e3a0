# Capacitance-only extraction of the flattened core
crashbackups stop
drc off
gds read core_flat.gds
load core
select top cell

extract do local
extract no resistance
extract all

ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice format ngspice
ext2spice -o core_magic.spice
quit -noprompt
