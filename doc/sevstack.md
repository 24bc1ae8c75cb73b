# sevstack arrays

sevstack draws a long device as a series stack of kit segments. Each segment is one pmosHV or nmosHV
PCell of the kit with ng = 1, drawn once for each distinct W and L by `klayout -zz` and cached under
`build/pcells/`. Segments are placed with klayout.db and never redrawn. The netlister writes every
segment and every dummy as its own kit device from the description (stack, pattern, rows and nets), so
the netlist does not depend on the drawn geometry and LVS compares two independent views.

## Sizes

A Stack takes the device, W, the total length and the segment count, and refuses anything outside the
kit's range before any PCell is drawn. The ranges are read from the kit's technology parameters, and
the terminal order from the kit's model files. A total length that needs segments longer than the
kit allows raises an error that names the limit and the smallest count that fits. A Pair also needs
segments of at least 1.3 um, so that the gate contacts of both stacks fit on the poly.

## Array

Segments are turned by 90 degrees, so that the channel runs vertically with the source contact at the
bottom and the drain contact at the top. They stand side by side in rows at a pitch of W + 0.8 um.

- Every row of a Pair holds a whole number of pattern units, and alternate rows take the pattern with
  A and B exchanged (ABBA, then BAAB). The rows hold as many units as rule LU.a allows with the ring
  at both ends, reduced to a divisor of the unit count so that all rows are equal.
- Each row ends in a dummy on each side. A dummy stands on its own diffusion and ties its source,
  drain and gate to the ring by Metal1, so its bulk, source, drain and gate are all on the ring net.
- The segments of one stack that share a position in each row form a lane. The chain runs up the first
  lane and down the next, so that two consecutive segments always meet in the channel between their
  rows, or in the top or bottom channel where the chain turns.
- A channel between two rows carries Metal2 tracks, one per net, assigned left-edge first. A terminal
  reaches its track by a Metal1 stub, taken from the left part of its contact if the segment lies
  below the channel and from the right part if it lies above, so that stubs never meet.
- Gate contacts sit on a poly pad beside the active. Each row carries one Metal2 gate line per stack,
  and a Metal3 column outside the ring joins the rows (A on the left, B on the right).
- The stack ends leave along the bottom or top channel. An end on the ring net drops onto the ring,
  and any other end runs to the cell edge, where its port is labelled.

The routing between placed primitives is not built yet, so route() refuses a net that two primitives
share. The netlist does not need that routing (see Netlist before routing).

## m1_pair

m1_pair holds M1A and M1B, 52 segments of 1.2 um by 10 um each, in 13 rows of ABBAABBA and BAABBAAB
with a dummy at each end, inside an n-well tie ring on vdd_gm.

| port | layer | description |
|---|---|---|
| vinp | Metal3 | gate of M1A, left column |
| vinn | Metal3 | gate of M1B, right column |
| d1a | Metal2 | drain end of M1A, right edge |
| d1b | Metal2 | drain end of M1B, right edge |
| vdd_gm | Metal1 | sources, n-well ring and dummies |

The figures below come from `make gmcell` and `signoff run signoff/gmcell.toml` on 2026-12-22, on two
cores (`taskset -c 0,1`) of this machine.

| figure | value |
|---|---|
| devices in the netlist and in LVS | 130 (104 segments, 26 dummies) |
| PCell calls of one build from an empty cache | 1 |
| area (signoff figure m1_pair.area_um2) | 4159.3 um2 |
| make gmcell, Python environment present | 2.2 s |
| whole signoff run, with the four faults | 25 s |
| make drawn on m1_pair (of which 0.04 s is the check) | 0.3 s |

## Drawn segments

LVS drops a device whose four terminals share one net, so it cannot see a row-end dummy that is
missing or moved. `make drawn` runs `python -m sevstack.drawn` on each built cell. It takes
the cell's description from the generator's `describe()`, which places the primitives without drawing
them, and reads the GDS with klayout.db.

- The channels of the array (Activ and GatPoly) must each be a W by L box of the stack, at a column
  of the array's pitch, and drawn by the kit segment cell of the description, turned by 90 degrees
  and not mirrored. The kit cell is symmetric in active and poly, so only the orientation shows a
  dummy that is turned or mirrored in place.
- The rows are the heights that hold the most segments. A segment at any other height is reported as
  off the rows.
- Every place of the description, dummies included, must hold a segment. A missing one is named by
  its row and end (`row 1 of 13, left end: the dummy is missing`) or by its row and column.
- A channel outside every array of the description is reported too.

A GDS that is missing, cannot be read or lacks the top cell stops the check with an error. The
fault dummy_removed of `signoff/gmcell.toml` deletes one dummy and must fail it.

## Parallel strings

A device of gmcell is often built as parallel strings of series segments, for example 4 strings of 8
segments of 10 by 10 um nmos. `Single(stack, dummies=0, ring=None, nets=None, parallel=1)` writes
`parallel` strings of the stack's segments, with gate, bulk and both ends in common. Every segment is
its own kit device, as LVS sees it, and m= is never written.

| strings | device | inner net |
|---|---|---|
| one (parallel = 1) | M5A_3 | M5A_n3 |
| string 2 of several | M5A_s2_3 | M5A_s2_n3 |

With parallel = 1 the netlist is the one of a plain Single, so views/m1_pair.spice is unchanged.
parallel must be a whole number of at least 1.

The drawing of parallel strings is not built yet. route() and the drawn check refuse a Single with
parallel above 1, and its dummies must be 0, because the row-end dummies come with the drawing.

## Mirror

`Mirror(unit, ratio, *, gate, source, bulk, parallel=1, drains=None)` holds two or more stacks of one
unit with a common gate, source and bulk, each with its own drain. Each stack holds ratio x parallel
strings of the unit's series segments.

```python
unit = Stack('sg13_hv_nmos', w=10, l_total=80, segments=8, name='M5')
mirror = Mirror(unit, ratio={'M4G': 3, 'M5G': 2}, parallel=2, gate='vb', source='vss', bulk='vss')
mirror.connect('M4G', d='vb')
mirror.connect('M5G', d='g3g')
```

Here M4G holds 6 strings and M5G 4 strings of 8 segments, 80 devices in all. The stacks take the names
of the ratio, and the unit's own name is not used. Drains can also be given at once as
`drains={'M4G': 'vb', 'M5G': 'g3g'}`.

- Every ratio and parallel must be a whole number of at least 1.
- A mirror of one stack is refused, because that is a Single with parallel.
- connect() takes only the drain. A stack without a drain is refused when the netlist is written.

The drawing of a Mirror is not built yet, so Mirror.draw() and route() refuse it.

tests/test_mirror.py runs a 1:3 mirror of 2 strings of 2 segments a unit in ngspice
(tests/cases/mirror_ratio.cir), with 10 nA into the diode-connected input and 1.65 V on the output,
at tt and 27 C. The test allows 5 % on the ratio.

| unit segment | input voltage | output / input |
|---|---|---|
| 1 by 5 um (the test) | 0.53 V | 3.04 |
| 1 by 2 um | 0.51 V | 3.12 |

## Subcells

A Tiler can place another Tiler as an instance, `Subcell(cell, name, /, **nets)`:

```python
top.place(Subcell(gm_triode, 'xtriode', vinp='vinp', vinn='vinn', vss='vss'))
```

Every port of the child must be given a net, and a missing or unknown port is refused by name. The
netlist of the parent holds the .subckt of every cell below it first, each once and children before
parents, and then its own. The instance is written as `Xxtriode vinp vinn vss gm_triode`, with the
nets in the child's port order. The parent's check counts every port of an instance as a terminal, and
every child is checked as well. A cell that holds itself, or two different cells of one name, are
refused.

Placing subcells in a drawing is not built yet, so route() refuses a Tiler that holds one.
tests/test_subcell.py runs a buffer of two inverter instances in ngspice
(tests/cases/buffer_hierarchy.cir), once with the input low and once high, and checks the output level
of both inverters.

## Netlist before routing

The netlist comes from the description, so write_spice() works on a Tiler that is not routed. It runs
check(), which route() runs as well, on the cell and on every cell below it:

- something is placed,
- every port is on a net of the cell,
- every net reaches at least two terminals or is a port,
- no two instances share a name, with case ignored,
- no given net or port has the name of an inner net of a stack (such as M5A_n3), which would join them,
- no two nets differ only in case, because every SPICE reader folds case (OUT and out are one net),
- every net reaches a port through the channels of the cell's devices, where a subcell joins two of
  its ports if a path of channels inside it does. A net on gates, bulks and rings alone has no DC
  voltage, and ngspice can then fail to converge and still exit 0 with a wrong figure.

The signoff command does not judge gates that float in the schematic too, so this check of the
netlist is the one that stands for it.

Only route() refuses a net shared between two primitives, because the routing between primitives is not
built yet. write_gds() and write_lef() still need route(), and placing another primitive after route()
means that the cell must be routed again.

## Refused inputs

Every value that sevstack cannot build raises KitError, with a message that names the value and what
was expected, before any PCell is drawn and without leaving a file behind. The generators under
design/gmcell print the message and exit with status 1. tests/test_inputs.py holds a case for each
rule below.

- A net or port named gnd, in any case, is refused, because ngspice ties it to node 0 in every
  subcircuit.
- A cell named like a subcircuit or model of the kit's ngspice libraries (sg13_hv_nmos, rhigh, ptap1)
  is refused, because it would replace the kit's model in every netlist that includes it.
- The stacks of one array share a well, so they must share a bulk net, and a ring's net must be that
  bulk. A ring given without a net takes the bulk of each array that it is given to, so one GuardRing
  object can serve several arrays.
- route() refuses an array without a ring, whose well or substrate would have no tie, and ptap rings
  of one cell on different nets, because they all tie the one p-substrate.
- A Single, like a Pair, is refused when not even one segment fits between its dummies within rule
  LU.a of the ring. The kit's DRC deck (LU.a is in its maximal rule deck, LU.b for NMOS in the main
  one) found no latch-up error on a Single of PMOS or NMOS at the widest accepted W with two dummies
  (6.6 um) nor one 5 nm step past it, and none on an ABBA Pair at its widest W (5.365 um) and one step
  past. The limit keeps the 0.5 um margin of the row plan, and an array of many rows first breaks
  LU.a at 6.805 um, where the middle of a row lies 20 um from the side of the ring (kit DRC runs of
  2026-12-23 on scratch cells).
- Every shape and placement that sevstack draws is on the 5 nm grid, also where W or L is an odd
  multiple of 5 nm, because the ring contacts and gate pads are centred by rounding down onto the
  grid. The same DRC runs found 888 off-grid contacts on a ring before this was done, and the kit
  DRC found no error at all afterwards on a PMOS Single of 6.605 by 9.995 um segments, an NMOS Single
  of 1.005 by 9.995 um with two dummies and an ABBA Pair of 1.205 by 9.995 um.
- A cell named like a standard or IO cell of the kit, or like a kit segment cell of the GDS
  (nmosHV_w1200_l10000), is refused, and so are two cells of one name anywhere in a hierarchy,
  ancestors included.
- route() refuses an array whose gate shares its net with another terminal or with the other gate,
  and a net on stack ends in two channels, because the drawing joins neither yet. A diode-connected
  Single can be netlisted but not routed.
- Writing a GDS or LEF after the description has changed since route() is refused. A Stack, Pair,
  Single, Mirror, GuardRing, Subcell or Tiler cannot be changed once made (setting its pattern,
  dummies, ports or any other field raises), because the netlister, the drawing and the checks read
  it at different times. Tiler.place() and route() still add to a Tiler.
- Lists where a mapping is expected (nets, drains, directions), ports given as None or as one string,
  directions that name no port or no LEF direction, subcell nets given in order, and a Tiler placed
  without Subcell are refused by name. A message names a sevstack object by its kind and name (the
  Single M2A), also inside a list.
- An output path that is a folder, that lies under a file or that cannot be written is refused. Every
  file of one call is written under a hidden name and moved into place once all are written, so a
  failure leaves neither a temporary file nor a part of the views. `Tiler.write(folder)` writes the
  GDS, SPICE and LEF of a cell in this way, and m1_pair.py uses it. Files take the mode of the umask,
  and m1_pair.py refuses a bad output folder before any PCell is drawn. A cached segment that cannot
  be read is drawn again.

| count | largest |
|---|---|
| segments of a stack | 1000 |
| l_total of a stack | 1000 segments of the kit's longest L |
| parallel strings, and ratio x parallel of a mirror stack | 1000 |
| dummies a row end | 4 |
| kit devices and subcell instances of one cell | 100000 |
| characters of a name | 64 |
