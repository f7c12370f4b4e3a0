# Adds EXTBlock (111/0) over every rppd body and its heads, which Magic's GDS leaves out.
# Run as: klayout -b -r layout/extblock.py -rd input=IN.gds -rd output=OUT.gds
import pya

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# The deck wants 0.18 um of EXTBlock around the resistor's poly, and 0.31 um of
# space between blocks, so nearer blocks are merged as Magic's own rule does.
ENCLOSURE = 0.18
MERGE = 0.31

layout = pya.Layout()
layout.read(input)
top = layout.top_cell()
dbu = layout.dbu
poly = pya.Region(top.begin_shapes_rec(layout.layer(*GATPOLY)))
bodies = pya.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
block = (bodies + poly.interacting(bodies)).merged().sized(round(ENCLOSURE / dbu))
half = round(MERGE / 2 / dbu)
block = block.sized(half).sized(-half)
top.shapes(layout.layer(*EXTBLOCK)).insert(block)
layout.write(output)
