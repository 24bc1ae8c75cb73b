# Deliberate test bug: deletes the tie diffusion of the n-well ring of the
# built m1_pair GDS and the contacts on it, and nothing inside the ring, so
# that rule LU.a of DRC must fail.
# Run as: klayout -zz -rd gds=build/m1_pair/m1_pair.gds -r tests/faults/ring_removed.py
import pya

layout = pya.Layout()
layout.read(gds)
array = layout.cell('m1_pair_0')
if array is None:
    raise SystemExit('no array cell m1_pair_0 in ' + gds)
activ, cont = layout.layer(1, 0), layout.layer(6, 0)

# Every segment's active lies in its PCell, so the array cell's own active is the ring
ring = pya.Region(array.shapes(activ))
if ring.is_empty():
    raise SystemExit('no ring diffusion found in ' + gds)
on_ring = [shape for shape in array.shapes(cont).each() if (pya.Region(shape.bbox()) - ring).is_empty()]
if not on_ring:
    raise SystemExit('no contact on the ring found in ' + gds)

for shape in on_ring:
    array.shapes(cont).erase(shape)
array.shapes(activ).clear()
layout.write(gds)
