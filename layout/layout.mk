# Core layout from the Magic script, with EXTBlock added to the GDS, and its extraction

MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-png

layout: build/layout/core.gds build/layout/core.spice build/layout/core_extracted.spice

build/layout/core.gds: layout/core.tcl layout/extblock.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/core.tcl < /dev/null > magic.log 2>&1; \
		test -s core.magic.gds || { tail -20 magic.log; exit 1; }
	klayout -b -r layout/extblock.py -rd input=build/layout/core.magic.gds -rd output=$@

# The core's schematic with every subcircuit it uses, for LVS. It is made after the
# GDS, whose rule empties the folder.
build/layout/core.spice: spice/core.spice spice/transconductor.spice spice/follower.spice \
		spice/switches.spice spice/loads.spice build/layout/core.gds
	cat $(filter %.spice,$^) > $@

# The project's own extraction, which the benches simulate: Magic on the flattened core,
# capacitance only, with the kit's pre_layout = 1 and the parallel fingers merged.
build/layout/core_extracted.spice: build/layout/core.gds build/layout/core.spice layout/flatten.py \
		layout/extract.tcl layout/merge_fingers.py
	klayout -b -r layout/flatten.py -rd input=build/layout/core.gds -rd output=build/layout/core_flat.gds
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGIC_RC) ../../layout/extract.tcl < /dev/null > extract.log 2>&1; \
		test -s core_magic.spice || { tail -20 extract.log; exit 1; }
	python3 layout/merge_fingers.py build/layout/core_magic.spice build/layout/core.spice $@

layout-png: build/layout/core.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/core.png -rd size=doc/core_size.txt
