"""Interdigitated pairs of stacks, and a stack placed on its own."""

from . import netlist
from .kit import (MOST_DEVICES, MOST_DUMMIES, MOST_STRINGS, Fixed, KitError, check_count, check_mapping, check_name,
                  check_net, shown)
from .netlist import Instance
from .ring import RING_WIDTH, SURROUNDS, WELL_MARGIN, GuardRing
from .route import METAL1, METAL2, METAL3, Drawing
from .stack import GATE_COLUMN, LATCHUP_MARGIN, PAIR_MIN_L, SIDE_MARGIN, SegmentArray, Stack

TERMINALS = ('d', 'g', 's', 'b')
EDGE_GAP = 1400          # array edge to the ring's active
OUTSIDE = 900            # ring well edge to a gate column
ARRAY_TYPES = {'p': 'PMOS', 'n': 'NMOS'}


class ArrayPrimitive(Fixed):
    """Rows of segments of one or two stacks, optionally inside a guard ring."""

    _open = ('rows', 'bbox')

    def __init__(self, stack, names, dummies, ring, nets, parallel=1):
        if not isinstance(stack, Stack):
            raise KitError(f'expected a Stack, not {shown(stack)}')
        if isinstance(dummies, bool) or not isinstance(dummies, int) or not 0 <= dummies <= MOST_DUMMIES:
            raise KitError(f'dummies must be a whole number of segments a row end from 0 to {MOST_DUMMIES}, '
                           f'not {shown(dummies)}')
        if ring is not None and not isinstance(ring, GuardRing):
            raise KitError(f'ring must be a GuardRing or None, not {shown(ring)}')
        if ring is not None and SURROUNDS[ring.kind] != stack.spec.polarity:
            raise KitError(f'guard ring {ring.kind!r} goes only around {ARRAY_TYPES[SURROUNDS[ring.kind]]} '
                           f'arrays, not around the {stack.device} stack {stack.name}')
        if dummies and ring is None:
            raise KitError('dummies are tied to the guard ring, so a ring is needed')
        self.parallel = check_count(parallel, 'parallel', MOST_STRINGS)
        if stack.segments * self.parallel * len(names) > MOST_DEVICES:
            raise KitError(f'{self.parallel} strings of {stack.segments} segments for each of {len(names)} '
                           f'stacks are more than the {MOST_DEVICES} devices sevstack writes in a cell')
        if dummies and self.parallel > 1:
            raise KitError(f'the row-end dummies of {self.parallel} parallel strings come with their drawing, '
                           f'which is not built yet, so dummies must be 0, not {dummies}')
        self.stack = stack
        self.names = [check_name(name, 'stack name') for name in names]
        self.dummies = dummies
        self.ring = ring
        self.nets = {}
        self.rows = None
        check_mapping(nets or {}, f'the nets of {"/".join(self.names)}', 'each stack name to its terminals')
        for name, terminals in (nets or {}).items():
            check_mapping(terminals, f'the nets of {name}', 'terminals d, g, s and b to nets')
            self.connect(name, **terminals)

    def connect(self, name, **terminals):
        if not isinstance(name, str) or name not in self.names:
            raise KitError(f'{shown(name)} is not a stack of this array ({", ".join(self.names)})')
        unknown = set(terminals) - set(TERMINALS)
        if unknown:
            raise KitError(f'{name} has no terminal {", ".join(sorted(unknown))}')
        for terminal, net in terminals.items():
            check_net(net, f'net on {name}.{terminal}')
        self.nets.setdefault(name, {}).update(terminals)
        return self

    # DESCRIPTION
    def check_nets(self):
        for name in self.names:
            for terminal in TERMINALS:
                net = self.nets.get(name, {}).get(terminal)
                if not isinstance(net, str) or not net:
                    raise KitError(f'terminal {terminal} of {name} is unconnected: give it a net')

        # The stacks of one array share a well, and the ring ties that well, so one net is the bulk
        bulks = {self.nets[name]['b'] for name in self.names}
        if len(bulks) > 1:
            given = ', '.join(f'{name}.b = {self.nets[name]["b"]}' for name in self.names)
            raise KitError(f'the stacks of {"/".join(self.names)} sit in one well, so their bulks must be one '
                           f'net, not {given}')
        if self.ring is not None and self.ring.net is not None and self.ring.net not in bulks:
            raise KitError(f'the {self.ring.kind} ring of {"/".join(self.names)} is on {self.ring.net}, but the '
                           f'ring ties the bulk of its stacks, which is {bulks.pop()}; give both one net')

    @property
    def ring_net(self):
        """Net of the guard ring: the one given, or else the bulk of the stacks."""
        if self.ring is None:
            return None
        self.check_nets()
        return self.ring.net or self.nets[self.names[0]]['b']

    def devices(self):
        """Every segment and dummy as its own kit device, from the description."""
        self.check_nets()
        stack = self.stack
        devices = []
        for name in self.names:
            devices += netlist.strings(stack, name, self.nets[name], self.parallel)
        if self.dummies:
            tie = self.ring_net
            for index in range(2 * self.dummies * len(self.plan())):
                devices.append(Instance(f'{stack.name}_dummy{index + 1}', stack.device, stack.w_nm, stack.l_nm,
                                        {'d': tie, 'g': tie, 's': tie, 'b': tie}))
        return devices

    def given_nets(self):
        self.check_nets()
        nets = {net for terminals in self.nets.values() for net in terminals.values()}
        return nets | ({self.ring_net} if self.ring is not None else set())

    def inner_nets(self):
        return {net for name in self.names for net in netlist.inner_nets(name, self.stack.segments, self.parallel)}

    def check_drawable(self):
        if self.ring is None:
            raise KitError(f'{"/".join(self.names)} has no guard ring, so the well or substrate under it would '
                           f'have no tie in the drawing and its bulk net no metal; give it a GuardRing')
        if self.parallel > 1:
            raise KitError(f'the drawing of parallel strings is not built yet, so the {self.parallel} strings '
                           f'of {"/".join(self.names)} can be netlisted but not routed')

    def check_drawn_nets(self):
        """Nets that the drawing of this array joins, which are fewer than a netlist can.

        Each gate has its own Metal3 column and each stack end its own track in one end channel, and
        only the ring joins the channels, so a gate on any other terminal, or a net on stack ends in
        two channels, would be two nets in the GDS and one in the netlist.
        """
        self.check_nets()
        title = '/'.join(self.names)
        ring = self.ring_net
        gates = {}
        for name in self.names:
            gates.setdefault(self.nets[name]['g'], []).append(name)
        others = {}
        for name in self.names:
            for terminal in ('d', 's', 'b'):
                others.setdefault(self.nets[name][terminal], []).append(f'{name}.{terminal}')
        for net, names in gates.items():
            joined = [f'{name}.g' for name in names[1:]] + others.get(net, []) + (['the ring'] if net == ring else [])
            if joined:
                raise KitError(f'the drawing of {title} gives the gate of {names[0]} its own column, and joining '
                               f'its net {net} to {", ".join(joined)} is not built yet; the array can be '
                               f'netlisted but not routed')
        array = self.array()
        channels = {}
        for name, label in zip(self.names, self.labels()):
            chain = array.chain(label)
            row, _, entry = chain[0]
            channels.setdefault(self.nets[name]['s'], set()).add(row if entry == 'bottom' else row + 1)
            row, _, entry = chain[-1]
            channels.setdefault(self.nets[name]['d'], set()).add(row + 1 if entry == 'bottom' else row)
        for net, found in sorted(channels.items()):
            if net != ring and len(found) > 1:
                raise KitError(f'the drawing of {title} puts the stack ends on {net} in {len(found)} channels, '
                               f'and joining them off the ring is not built yet; the array can be netlisted but '
                               f'not routed')

    def array(self):
        rows = self.plan()
        nets = {}
        for name, label in zip(self.names, self.labels()):
            nets[label] = {'s': self.nets[name]['s'], 'd': self.nets[name]['d'], 'prefix': name}
        return SegmentArray(self.stack, rows, nets, self.dummies)

    def max_row_segments(self):
        """Segments a row may hold so that every active lies within rule LU.a of the ring."""
        reach = round(self.stack.kit_data.rule('LU_a') * 1000) - LATCHUP_MARGIN - EDGE_GAP
        pitch = self.stack.w_nm + SIDE_MARGIN
        count = (2 * reach - self.stack.w_nm) // pitch + 1
        return count - 2 * self.dummies

    # GEOMETRY
    def draw(self, layout, cell):
        """Draw into cell; returns the port shapes {net: (layer, box)} and the drawing, and sets bbox."""
        self.check_drawable()
        self.check_drawn_nets()
        array = self.array()
        labels = self.labels()
        width = array.width
        ring_outer = EDGE_GAP + RING_WIDTH + WELL_MARGIN
        column_x = {'left': -ring_outer - OUTSIDE, 'right': width + ring_outer + OUTSIDE}
        boundary = {'left': column_x['left'] - 600, 'right': column_x['right'] + 600}
        exit_x = {'left': boundary['left'] + 145, 'right': boundary['right'] - 145}
        tie_x = (-EDGE_GAP - RING_WIDTH // 2, width + EDGE_GAP + RING_WIDTH // 2)

        edge_targets, exits = {}, {}
        for name, label in zip(self.names, labels):
            chain = array.chain(label)
            for net, (row, column, _) in ((self.nets[name]['s'], chain[0]), (self.nets[name]['d'], chain[-1])):
                side = 'left' if column < array.columns / 2 else 'right'
                if self.ring is not None and net == self.ring_net:
                    edge_targets[net] = tie_x[0] if side == 'left' else tie_x[1]
                else:
                    edge_targets[net] = exit_x[side]
                    exits[net] = side
        gate_columns = {label: column_x['left' if index == 0 else 'right'] for index, label in enumerate(labels)}

        drawing = array.draw(layout, cell, edge_targets, gate_columns, tie_x)
        low, high = array.extent
        ports = {}

        if self.ring is not None:
            inner = (-EDGE_GAP, low - 1000, width + EDGE_GAP, high + 1000)
            outer = self.ring.draw(drawing, *inner, thick_oxide=self.stack.device.startswith('sg13_hv'))
            for net, x in edge_targets.items():
                if net == self.ring_net:
                    for key, y in array.track_y.items():
                        if key[0] == net:
                            drawing.via1(x, y)
            ports[self.ring_net] = (METAL1, (outer[0] + WELL_MARGIN, inner[1] - RING_WIDTH,
                                             outer[0] + WELL_MARGIN + RING_WIDTH, inner[1]))
            bottom, top = outer[1], outer[3]
        else:
            bottom, top = low - 1000, high + 1000

        for net, side in exits.items():
            y = [value for key, value in array.track_y.items() if key[0] == net][0]
            x = exit_x[side]
            ports[net] = (METAL2, (x - 145, y - 145, x + 145, y + 145))
        for index, (name, label) in enumerate(zip(self.names, labels)):
            x = gate_columns[label]
            ys = array.gate_rows[label]
            ports[self.nets[name]['g']] = (METAL3, (x - GATE_COLUMN // 2, min(ys) - 145, x + GATE_COLUMN // 2, min(ys) + 145))

        self.bbox = (boundary['left'], bottom, boundary['right'], top)
        return ports, drawing


class Pair(ArrayPrimitive):
    """Two stacks of one size, interleaved in a pattern such as ABBA, mirrored on alternate rows."""

    def __init__(self, stack, pattern='ABBA', dummies=1, ring=None, names=None, nets=None):
        if not isinstance(stack, Stack):
            raise KitError(f'expected a Stack, not {shown(stack)}')
        if not isinstance(pattern, str) or not pattern or set(pattern) - {'A', 'B'}:
            raise KitError(f'pattern {shown(pattern)} is odd: it may hold only A and B')
        if pattern.count('A') != pattern.count('B'):
            raise KitError(f'pattern {shown(pattern)} is odd: it must hold as many A as B')
        per_unit = pattern.count('A')
        if stack.segments % per_unit:
            raise KitError(f'pattern {shown(pattern)} is odd for {stack.segments} segments: '
                           f'{stack.segments / per_unit:g} units of {per_unit} segments a stack do not tile')
        if stack.l_nm < PAIR_MIN_L:
            raise KitError(f'segments of {stack.l:g} um are too short to carry two gate lines; '
                           f'a pair needs at least {PAIR_MIN_L / 1000:g} um')
        if names is None:
            names = (f'{stack.name}A', f'{stack.name}B')
        if not isinstance(names, (tuple, list)) or len(names) != 2:
            raise KitError(f'names of a pair must be a tuple of its two stack names, not {shown(names)}')
        super().__init__(stack, names, dummies, ring, nets)
        if len(set(self.names)) != 2:
            raise KitError(f'a pair needs two different stack names, not {shown(names)}')
        self.pattern = pattern
        self._made = True

    def labels(self):
        return ['A', 'B']

    def plan(self):
        if self.rows is None:
            units = self.stack.segments // self.pattern.count('A')
            most = self.max_row_segments() // len(self.pattern)
            if most < 1:
                raise KitError(f'one {self.pattern} unit of {self.stack.w} um segments with {self.dummies} '
                               f'dummies a side is too wide for rule LU.a')
            per_row = max(k for k in range(1, min(most, units) + 1) if units % k == 0)
            mirrored = self.pattern.translate(str.maketrans('AB', 'BA'))
            self.rows = [(self.pattern if row % 2 == 0 else mirrored) * per_row
                         for row in range(units // per_row)]
        return self.rows


class Single(ArrayPrimitive):
    """One stack on its own, in as few rows as rule LU.a allows, or as parallel strings of it."""

    def __init__(self, stack, dummies=0, ring=None, nets=None, parallel=1):
        if not isinstance(stack, Stack):
            raise KitError(f'expected a Stack, not {shown(stack)}')
        if nets is not None:
            check_mapping(nets, f'the nets of {stack.name}', 'terminals d, g, s and b to nets')
        super().__init__(stack, [stack.name], dummies, ring, {stack.name: nets} if nets else None, parallel)
        self._made = True

    def labels(self):
        return ['A']

    def plan(self):
        self.check_drawable()
        if self.rows is None:
            most = self.max_row_segments()
            if most < 1:
                raise KitError(f'one {self.stack.w:g} um segment with {self.dummies} dummies a side is too wide '
                               f'for rule LU.a')
            per_row = max(k for k in range(1, min(most, self.stack.segments) + 1) if self.stack.segments % k == 0)
            self.rows = ['A' * per_row for _ in range(self.stack.segments // per_row)]
        return self.rows
