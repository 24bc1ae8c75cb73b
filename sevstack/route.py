"""Layers, straight tracks and via stacks."""

import klayout.db as db

from .kit import GRID_NM

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
TGO = (44, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
LABEL = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}
METALS = (METAL1, METAL2, METAL3)
METAL_NAMES = {METAL1: 'Metal1', METAL2: 'Metal2', METAL3: 'Metal3'}

# RULE VALUES (nm) used by the drawing, from the kit's rule table
CONT_SIZE = 160
CONT_PITCH = 360
VIA_SIZE = 190
VIA_PAD = 290          # via plus 50 nm of metal on every side
TRACK_PITCH = 500      # 290 nm wide, 210 nm apart


class Drawing:
    """Shapes of one cell, by layer, in nm."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self._index = {}

    def layer(self, spec):
        if spec not in self._index:
            self._index[spec] = self.layout.layer(*spec)
        return self._index[spec]

    def box(self, spec, x1, y1, x2, y2):
        left, right = sorted((int(x1), int(x2)))
        bottom, top = sorted((int(y1), int(y2)))
        self.cell.shapes(self.layer(spec)).insert(db.Box(left, bottom, right, top))

    def square(self, spec, x, y, size):
        half = size // 2
        self.box(spec, x - half, y - half, x - half + size, y - half + size)

    def via1(self, x, y):
        self.square(METAL1, x, y, VIA_PAD)
        self.square(VIA1, x, y, VIA_SIZE)
        self.square(METAL2, x, y, VIA_PAD)

    def via2(self, x, y):
        self.square(METAL2, x, y, VIA_PAD)
        self.square(VIA2, x, y, VIA_SIZE)
        self.square(METAL3, x, y, VIA_PAD)

    def hwire(self, spec, x1, x2, y, width=VIA_PAD):
        left, right = sorted((x1, x2))
        half = width // 2
        self.box(spec, left - half, y - half, right + half, y - half + width)

    def vwire(self, spec, x, y1, y2, width=VIA_PAD):
        bottom, top = sorted((y1, y2))
        half = width // 2
        self.box(spec, x - half, bottom - half, x - half + width, top + half)

    def contacts(self, x1, y1, x2, y2):
        """A row or column of contacts centred in the box."""
        length = max(x2 - x1, y2 - y1)
        count = max(1, (length - CONT_SIZE) // CONT_PITCH + 1)
        span = (count - 1) * CONT_PITCH + CONT_SIZE
        if x2 - x1 >= y2 - y1:
            start, y = x1 + on_grid((length - span) // 2), on_grid((y1 + y2) // 2)
            for index in range(count):
                self.square(CONT, start + index * CONT_PITCH + CONT_SIZE // 2, y, CONT_SIZE)
        else:
            start, x = y1 + on_grid((length - span) // 2), on_grid((x1 + x2) // 2)
            for index in range(count):
                self.square(CONT, x, start + index * CONT_PITCH + CONT_SIZE // 2, CONT_SIZE)

    def port(self, spec, name, x1, y1, x2, y2):
        self.box(spec, x1, y1, x2, y2)
        self.box(PIN[spec], x1, y1, x2, y2)
        text = db.Text(name, db.Trans(db.Vector(on_grid((x1 + x2) // 2), on_grid((y1 + y2) // 2))))
        self.cell.shapes(self.layer(LABEL[spec])).insert(text)


def on_grid(value):
    """value in nm, rounded down onto the kit grid."""
    return value // GRID_NM * GRID_NM


def assign_tracks(spans, space=TRACK_PITCH - VIA_PAD):
    """Left-edge track assignment. spans: {net: (left, right)}; returns {net: track}."""
    ends = []
    tracks = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if left - VIA_PAD // 2 >= end + space:
                tracks[net] = index
                ends[index] = right + VIA_PAD // 2
                break
        else:
            tracks[net] = len(ends)
            ends.append(right + VIA_PAD // 2)
    return tracks
