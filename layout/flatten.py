# Flattens the top cell, so that Magic extracts the coupling across unit cells as well.
# Run as: klayout -b -r layout/flatten.py -rd input=IN.gds -rd output=OUT.gds
import pya

layout = pya.Layout()
layout.read(input)
layout.top_cell().flatten(True)
layout.write(output)
