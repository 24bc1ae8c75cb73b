# Deliberate test bug: deletes the n-well tie ring (its active and contacts)
# of the built m1_pair GDS, so that rule LU.a of DRC must fail.
# Run as: klayout -zz -rd gds=build/m1_pair/m1_pair.gds -r tests/faults/ring_removed.py
import pya

layout = pya.Layout()
layout.read(gds)
activ, cont = layout.layer(1, 0), layout.layer(6, 0)
removed = 0
for cell in layout.each_cell():
    if cell.name.startswith('pmosHV_'):
        continue
    for layer in (activ, cont):
        removed += cell.shapes(layer).size()
        cell.shapes(layer).clear()
if not removed:
    raise SystemExit('no ring shapes found in ' + gds)
layout.write(gds)
