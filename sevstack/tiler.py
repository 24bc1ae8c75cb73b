"""Placement of primitives, the top cell's ports and the three writers."""

import os
import tempfile
from pathlib import Path

import klayout.db as db

from . import lef as lefmod
from . import netlist
from .kit import KitError, check_name
from .pair import ArrayPrimitive, Single
from .route import Drawing
from .stack import Stack

BUILD = Path(os.environ.get('SEVSTACK_BUILD', Path(__file__).resolve().parents[1] / 'build'))
GAP = 2000


class Tiler:
    def __init__(self, name, ports=(), directions=None, generator='sevstack'):
        self.name = check_name(name, 'cell name')
        self.ports = [check_name(port, 'port') for port in ports]

        # SPICE ignores case, so vdd and VDD are one port.
        seen = set()
        for port in self.ports:
            if port.lower() in seen:
                raise KitError(f'port {port!r} of {name} is given twice, and the ports of a cell must differ '
                               f'even when case is ignored')
            seen.add(port.lower())

        self.directions = dict(directions or {})
        self.generator = generator
        self.primitives = []
        self.routed = False

    def place(self, *primitives):
        for primitive in primitives:
            if isinstance(primitive, Stack):
                primitive = Single(primitive)
            if not isinstance(primitive, ArrayPrimitive):
                raise KitError(f'cannot place {primitive!r}')
            self.primitives.append(primitive)
        return self

    def devices(self):
        return [device for primitive in self.primitives for device in primitive.devices()]

    def route(self):
        """Checks that every net reaches two terminals or a port, and draws the cell."""
        if not self.primitives:
            raise KitError(f'{self.name} has nothing placed')
        owners = {}
        for index, primitive in enumerate(self.primitives):
            for device in primitive.devices():
                for net in device.nets.values():
                    owners.setdefault(net, set()).add(index)
        shared = sorted(net for net, places in owners.items() if len(places) > 1)
        if shared:
            raise KitError(f'nets {", ".join(shared)} join placed primitives, and sevstack does not route '
                           f'between primitives yet')

        reached = {}
        for device in self.devices():
            for terminal, net in device.nets.items():
                reached.setdefault(net, []).append(f'{device.name}.{terminal}')
        for primitive in self.primitives:
            if primitive.ring is not None:
                reached.setdefault(primitive.ring.net, []).append('ring')
        for port in self.ports:
            if port not in reached:
                raise KitError(f'port {port} of {self.name} is on no net of the cell')
        for net, terminals in reached.items():
            if len(set(terminals)) < 2 and net not in self.ports:
                raise KitError(f'net {net} is unconnected: only {terminals[0]} reaches it, and it is no port')

        self.layout = db.Layout()
        self.layout.dbu = 0.001
        top = self.layout.create_cell(self.name)
        drawing = Drawing(self.layout, top)
        self.port_shapes = {}
        x = 0
        boxes = []
        for index, primitive in enumerate(self.primitives):
            child = self.layout.create_cell(f'{self.name}_{index}')
            ports, _ = primitive.draw(self.layout, child)
            x1, y1, x2, y2 = primitive.bbox
            dx, dy = x - x1, -y1
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(dx, dy))))
            boxes.append((x1 + dx, y1 + dy, x2 + dx, y2 + dy))
            for net, (layer, box) in ports.items():
                if net in self.ports and net not in self.port_shapes:
                    moved = (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)
                    self.port_shapes[net] = (layer, moved)
                    drawing.port(layer, net, *moved)
            x = x2 + dx + GAP
        missing = [port for port in self.ports if port not in self.port_shapes]
        if missing:
            raise KitError(f'ports {", ".join(missing)} of {self.name} reach no metal that can carry a label')
        self.bbox = (min(b[0] for b in boxes), min(b[1] for b in boxes),
                     max(b[2] for b in boxes), max(b[3] for b in boxes))
        self.routed = True
        return self

    @property
    def area_um2(self):
        x1, y1, x2, y2 = self.bbox
        return (x2 - x1) * (y2 - y1) / 1e6

    def _target(self, path, suffix):
        if not self.routed:
            raise KitError(f'{self.name} must be routed before it is written')
        path = Path(path) if path else BUILD / self.name / f'{self.name}{suffix}'
        path.parent.mkdir(parents=True, exist_ok=True)
        return path

    def _write_text(self, path, text):
        with tempfile.NamedTemporaryFile('w', dir=path.parent, delete=False, suffix='.tmp') as handle:
            handle.write(text)
        os.replace(handle.name, path)
        return path

    def write_gds(self, path=None):
        path = self._target(path, '.gds')
        temporary = path.with_suffix('.tmp.gds')
        self.layout.write(str(temporary))
        os.replace(temporary, path)
        return path

    def write_spice(self, path=None):
        path = self._target(path, '.spice')
        return self._write_text(path, netlist.spice(self.name, self.ports, self.devices(), self.generator))

    def write_lef(self, path=None):
        path = self._target(path, '.lef')
        return self._write_text(path, lefmod.abstract(self.name, self.bbox, self.port_shapes, self.directions, self.generator))
