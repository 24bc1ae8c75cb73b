# Deliberate test bug: draws Metal1 across the source and drain of one M1A
# segment of the built m1_pair GDS, so that LVS must fail.
# Run as: klayout -zz -rd gds=build/m1_pair/m1_pair.gds -r tests/faults/shorted_segment.py
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()

# active of every segment, in the top cell's coordinates
actives = []
shapes = top.begin_shapes_rec(layout.layer(1, 0))
while not shapes.at_end():
    if shapes.cell().name.startswith('pmosHV_'):
        box = shapes.shape().bbox().transformed(shapes.trans())
        if box.height() > box.width():
            actives.append(box)
    shapes.next()
if not actives:
    raise SystemExit('no segment found in ' + gds)

# bottom row, second from the left: the first M1A segment after the row's dummy
bottom = min(box.bottom for box in actives)
row = sorted((box for box in actives if box.bottom == bottom), key=lambda box: box.left)
target = row[1]
top.shapes(layout.layer(8, 0)).insert(pya.Box(target.left + 200, target.bottom + 70,
                                              target.right - 200, target.top - 70))
layout.write(gds)
