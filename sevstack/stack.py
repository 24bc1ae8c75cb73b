"""Series stacks of kit segments, and the rows of segments that draw them."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from . import kit as kitmod
from . import pcell
from .route import (CONT, CONT_SIZE, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, TGO, TRACK_PITCH,
                    VIA_PAD, Drawing, assign_tracks, on_grid)

KitError = kitmod.KitError

# DRAWING CONSTANTS (nm)
GATE_CONTACT_GAP = 140   # contact to active, Cnt.e
POLY_PAD = 300           # poly around a gate contact
STUB = VIA_PAD           # width of a Metal1 stub from a terminal to its track
STRIP_IN = 70            # contact strip of a segment, from the active end
STRIP_OUT = 230
CONTACT_ENDS = 820       # source and drain ends of a segment's active, 2 x (Cnt.c + Cnt.a + Cnt.c + Cnt.f)
CHANNEL_EDGE = 255       # first track centre beyond a row's active end
SIDE_MARGIN = 800        # pitch beyond W: poly end cap, gate pad and poly space
GATE_SPLIT = 500         # offset of each gate line of a pair from mid-row
PAIR_MIN_L = 1300        # both gate pads of a pair inside the poly
GATE_COLUMN = 400        # Metal3 column that joins the gate lines
LATCHUP_MARGIN = 500
GATE_PAD_HEIGHT = 340    # Metal1 on a gate contact, tall enough for M1.d
SEGMENT_TURN = 90        # degrees; the channel runs up from the source contact


@dataclass
class Stack(kitmod.Fixed):
    device: str
    w: float
    l_total: float
    segments: int
    kit: str = kitmod.DEFAULT_KIT
    name: str = 'M'

    def __post_init__(self):
        kitmod.check_name(self.name, 'stack name')
        self.kit_data = kitmod.load(self.kit)
        if not isinstance(self.device, str):
            raise KitError(f'device must be the name of a device of kit {self.kit_data.name}, '
                           f'not {kitmod.shown(self.device)}')
        self.spec = self.kit_data.device(self.device)
        if self.spec.kind != 'mos':
            raise KitError(f'{self.device} is no transistor, so it cannot form a series stack')
        self.segments = kitmod.check_count(self.segments, 'segments', kitmod.MOST_SEGMENTS)
        self.w_nm = kitmod.to_nm(self.w, 'W')
        total_nm = kitmod.to_nm(self.l_total, 'l_total')
        lo_w, hi_w = (round(v * 1000) for v in self.spec.w_range)
        lo_l, hi_l = (round(v * 1000) for v in self.spec.l_range)
        if not lo_w <= self.w_nm <= hi_w:
            raise KitError(f'{self.device}: W = {self.w} um is outside the kit range of '
                           f'{lo_w / 1000:g} to {hi_w / 1000:g} um per finger')
        if total_nm > kitmod.MOST_SEGMENTS * hi_l:
            raise KitError(f'{self.device}: l_total = {self.l_total} um is longer than {kitmod.MOST_SEGMENTS} '
                           f'segments of the kit limit of {hi_l / 1000:g} um, the longest stack sevstack builds')
        l_nm = total_nm / self.segments
        if l_nm > hi_l or l_nm < lo_l or l_nm != int(l_nm) or int(l_nm) % kitmod.GRID_NM:
            raise KitError(self._length_error(total_nm, l_nm, lo_l, hi_l))
        self.l_nm = int(l_nm)
        self._made = True

    def _length_error(self, total_nm, l_nm, lo_l, hi_l):
        smallest = None
        for count in range(max(1, math.ceil(total_nm / hi_l)), min(total_nm // lo_l, kitmod.MOST_SEGMENTS) + 1):
            if total_nm % count == 0 and (total_nm // count) % kitmod.GRID_NM == 0:
                smallest = count
                break
        where = (f'the kit limit of {hi_l / 1000:g} um' if l_nm > hi_l else
                 f'the kit minimum of {lo_l / 1000:g} um' if l_nm < lo_l else
                 f'no length on the {kitmod.GRID_NM} nm grid')
        text = (f'{self.device}: {self.l_total} um in {self.segments} segments asks for '
                f'{l_nm / 1000:g} um a segment, beyond {where} (L = {lo_l / 1000:g} to '
                f'{hi_l / 1000:g} um)')
        if smallest is not None:
            text += f'; the smallest valid count is {smallest}'
        return text

    @property
    def l(self):
        return self.l_nm / 1000


@dataclass
class Link:
    net: str
    channel: int
    terminals: list = field(default_factory=list)   # (column, side), side 'below' or 'above'


class SegmentArray:
    """Rows of equal segments; each stack's chain runs up and down its lanes."""

    def __init__(self, stack, rows, nets, dummies=0):
        self.stack = stack
        self.rows = rows
        self.nets = nets
        self.dummies = dummies
        self.names = sorted({label for row in rows for label in row})
        self.columns = len(rows[0]) + 2 * dummies
        self.pitch = stack.w_nm + SIDE_MARGIN
        self.length = stack.l_nm + CONTACT_ENDS
        self._check()

    # DESCRIPTION
    def _check(self):
        if any(len(row) != len(self.rows[0]) for row in self.rows):
            raise KitError('every row of an array must hold the same number of segments')
        for name in self.names:
            counts = {row.count(name) for row in self.rows}
            if len(counts) != 1:
                raise KitError(f'stack {name} must have the same number of segments in every row')

    def lanes(self, name):
        return [[column + self.dummies for column, label in enumerate(row) if label == name]
                for row in self.rows]

    def chain(self, name):
        """Segments of one stack in series order as (row, column, entry side)."""
        lanes = self.lanes(name)
        order = []
        for lane in range(len(lanes[0])):
            rows = range(len(self.rows)) if lane % 2 == 0 else range(len(self.rows) - 1, -1, -1)
            for row in rows:
                order.append((row, lanes[row][lane], 'bottom' if lane % 2 == 0 else 'top'))
        return order

    def links(self):
        """Every net that joins terminals in a channel, with the stack ends."""
        links = []
        for name in self.names:
            chain = self.chain(name)
            inner = [f"{self.nets[name]['prefix']}_n{index}" for index in range(1, len(chain))]
            ends = [self.nets[name]['s']] + inner + [self.nets[name]['d']]
            for index, (row, column, entry) in enumerate(chain):
                for net, side in ((ends[index], entry), (ends[index + 1], 'top' if entry == 'bottom' else 'bottom')):
                    channel = row if side == 'bottom' else row + 1
                    links.append((net, channel, column, 'above' if side == 'bottom' else 'below'))
        grouped = {}
        for net, channel, column, side in links:
            grouped.setdefault((net, channel), Link(net, channel)).terminals.append((column, side))
        return list(grouped.values())

    # GEOMETRY
    @property
    def width(self):
        return (self.columns - 1) * self.pitch + self.stack.w_nm

    def stub_x(self, column, side):
        left = column * self.pitch
        if side == 'below':
            return left + STUB // 2
        return left + self.stack.w_nm - STUB // 2

    def draw(self, layout, cell, edge_targets, gate_columns, tie_x):
        """Draw into cell.

        edge_targets: {net: x} for stack ends carried along the end channel to x.
        gate_columns: {stack: x} of the Metal3 column that joins its gate lines.
        tie_x: (left, right) x where dummy Metal1 meets the ring.
        """
        drawing = Drawing(layout, cell)
        path, name = pcell.segment(self.stack.spec, self.stack.w_nm, self.stack.l_nm)
        segment = self._load_segment(layout, path, name)
        links = self.links()
        channels = len(self.rows) + 1

        by_channel = {channel: {} for channel in range(channels)}
        for link in links:
            xs = [self.stub_x(column, side) for column, side in link.terminals]
            if link.net in edge_targets:
                xs.append(edge_targets[link.net])
            by_channel[link.channel][link.net] = (min(xs), max(xs))
        tracks = {channel: assign_tracks(spans) for channel, spans in by_channel.items()}
        counts = [max(list(tracks[channel].values()) + [-1]) + 1 for channel in range(channels)]

        # ROW POSITIONS
        bottoms, y = [], 0
        for row in range(len(self.rows)):
            if row:
                y += 2 * CHANNEL_EDGE + max(counts[row] - 1, 0) * TRACK_PITCH
            bottoms.append(y)
            y += self.length
        top = bottoms[-1] + self.length

        def track_y(channel, index):
            if channel == 0:
                return -CHANNEL_EDGE - index * TRACK_PITCH
            return bottoms[channel - 1] + self.length + CHANNEL_EDGE + index * TRACK_PITCH

        # SEGMENTS AND GATE PADS
        pads = {}
        for row, bottom in enumerate(bottoms):
            for column in range(self.columns):
                trans = db.Trans(SEGMENT_TURN // 90, False, column * self.pitch + self.stack.w_nm, bottom)
                cell.insert(db.CellInstArray(segment.cell_index(), trans))
                pads[(row, column)] = self._gate_pad(drawing, row, column, bottom)

        # CHANNEL TRACKS
        self.track_y = {}
        for link in links:
            ty = track_y(link.channel, tracks[link.channel][link.net])
            left, right = by_channel[link.channel][link.net]
            drawing.hwire(METAL2, left, right, ty)
            self.track_y[(link.net, link.channel)] = ty
            for column, side in link.terminals:
                x = self.stub_x(column, side)
                if side == 'below':
                    strip = bottoms[link.channel - 1] + self.length - STRIP_OUT
                else:
                    strip = bottoms[link.channel] + STRIP_OUT
                drawing.box(METAL1, x - STUB // 2, strip, x + STUB // 2, ty)
                drawing.via1(x, ty)

        # GATE LINES
        for name in self.names:
            column_x = gate_columns[name]
            ys = []
            for row, bottom in enumerate(bottoms):
                gy = self.gate_y(name, bottom)
                xs = [pads[(row, column)][0] for column in range(self.columns) if self.label(row, column) == name]
                drawing.hwire(METAL2, min(xs + [column_x]), max(xs + [column_x]), gy)
                for x in xs:
                    drawing.via1(x, gy)
                drawing.via2(column_x, gy)
                ys.append(gy)
            drawing.vwire(METAL3, column_x, min(ys), max(ys), width=GATE_COLUMN)

        # DUMMIES TO THE RING
        for row, bottom in enumerate(bottoms):
            for column in range(self.columns):
                if self.label(row, column) is not None:
                    continue
                left = column * self.pitch
                tie = tie_x[0] if column < self.dummies else tie_x[1]
                for y1, y2 in ((bottom + STRIP_IN, bottom + STRIP_OUT),
                               (bottom + self.length - STRIP_OUT, bottom + self.length - STRIP_IN)):
                    drawing.box(METAL1, tie, y1, left + self.stack.w_nm if tie < left else left, y2)
                px, py = pads[(row, column)]
                drawing.hwire(METAL1, tie, px, py)

        # IMPLANT, WELL AND THICK OXIDE
        width = self.width
        if self.stack.spec.polarity == 'p':
            drawing.box(PSD, -400, -180, width + 400, top + 180)
            drawing.box(NWELL, -620, -620, width + 620, top + 620)
        if self.stack.device.startswith('sg13_hv'):
            drawing.box(TGO, -620, -620, width + 620, top + 620)

        low = min(-CHANNEL_EDGE - max(counts[0] - 1, 0) * TRACK_PITCH - VIA_PAD // 2, -620)
        high = max(track_y(channels - 1, max(counts[-1] - 1, 0)) + VIA_PAD // 2, top + 620)
        self.extent = (low, high)
        self.gate_rows = {name: [self.gate_y(name, bottom) for bottom in bottoms] for name in self.names}
        return drawing

    def gate_y(self, name, bottom):
        middle = bottom + on_grid(self.length // 2)
        if len(self.names) == 1:
            return middle
        return middle - GATE_SPLIT if name == self.names[0] else middle + GATE_SPLIT

    def label(self, row, column):
        inner = column - self.dummies
        if 0 <= inner < len(self.rows[row]):
            return self.rows[row][inner]
        return None

    def _gate_pad(self, drawing, row, column, bottom):
        name = self.label(row, column)
        if name is None:
            side = 'left' if column < self.dummies else 'right'
            y = bottom + on_grid(self.length // 2)
        else:
            side = 'left'
            y = self.gate_y(name, bottom)
        left = column * self.pitch
        if side == 'left':
            x = left - GATE_CONTACT_GAP - CONT_SIZE // 2
            drawing.box(GATPOLY, x - POLY_PAD // 2, y - POLY_PAD // 2, left, y + POLY_PAD // 2)
        else:
            x = left + self.stack.w_nm + GATE_CONTACT_GAP + CONT_SIZE // 2
            drawing.box(GATPOLY, left + self.stack.w_nm, y - POLY_PAD // 2, x + POLY_PAD // 2, y + POLY_PAD // 2)
        drawing.square(CONT, x, y, CONT_SIZE)
        drawing.box(METAL1, x - VIA_PAD // 2, y - GATE_PAD_HEIGHT // 2, x + VIA_PAD // 2, y + GATE_PAD_HEIGHT // 2)
        return x, y

    def _load_segment(self, layout, path, name):
        if layout.has_cell(name):
            return layout.cell(layout.cell_by_name(name))
        source = db.Layout()
        source.read(str(path))
        target = layout.create_cell(name)
        target.copy_tree(source.cell(name))
        return target
