# Deliberate test bug: deletes the dummy segment at the left end of the bottom
# row of the built m1_pair GDS. LVS drops shorted dummies, so only the own
# check of drawn segments (make drawn) can fail on it.
# Run as: klayout -zz -rd gds=build/m1_pair/m1_pair.gds -r tests/faults/dummy_removed.py
import pya

layout = pya.Layout()
layout.read(gds)
array = layout.cell('m1_pair_0')
if array is None:
    raise SystemExit('no array cell m1_pair_0 in ' + gds)

segments = [instance for instance in array.each_inst() if instance.cell.name.startswith('pmosHV_')]
if not segments:
    raise SystemExit('no segment found in ' + gds)
bottom = min(instance.trans.disp.y for instance in segments)
row = [instance for instance in segments if instance.trans.disp.y == bottom]
min(row, key=lambda instance: instance.trans.disp.x).delete()
layout.write(gds)
