"""Placement of primitives and subcells, the top cell's ports and the three writers."""

import os
import tempfile
from pathlib import Path

import klayout.db as db

from . import lef as lefmod
from . import netlist
from .kit import KitError, check_name
from .mirror import Mirror
from .pair import ArrayPrimitive, Single
from .route import Drawing
from .stack import Stack

BUILD = Path(os.environ.get('SEVSTACK_BUILD', Path(__file__).resolve().parents[1] / 'build'))
GAP = 2000


class Subcell:
    """An instance of another Tiler, with a net on every port of it."""

    ring = None          # the ring of a child is checked in the child

    def __init__(self, cell, name, /, **nets):
        if not isinstance(cell, Tiler):
            raise KitError(f'a subcell must be a Tiler, not {cell!r}')
        self.cell = cell
        self.name = check_name(name, 'subcell name')
        if not cell.ports:
            raise KitError(f'{cell.name} has no ports, so subcell {self.name} would connect to nothing')
        unknown = [port for port in nets if port not in cell.ports]
        if unknown:
            raise KitError(f'{cell.name} has no port {", ".join(unknown)} (its ports are {", ".join(cell.ports)})')
        missing = [port for port in cell.ports if port not in nets]
        if missing:
            raise KitError(f'port {", ".join(missing)} of {cell.name} is given no net on subcell {self.name}')
        self.nets = {port: check_name(nets[port], f'net on {self.name}.{port}') for port in cell.ports}

    def devices(self):
        return [netlist.Call(self.name, self.cell.name, dict(self.nets))]

    def given_nets(self):
        return set(self.nets.values())

    def inner_nets(self):
        return set()

    def check_drawable(self):
        raise KitError(f'placing subcells in a drawing is not built yet, so {self.name} ({self.cell.name}) '
                       f'can be netlisted but not routed')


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
            if not isinstance(primitive, (ArrayPrimitive, Mirror, Subcell)):
                raise KitError(f'cannot place {primitive!r}')
            self.primitives.append(primitive)
            self.routed = False
        return self

    def devices(self):
        return [device for primitive in self.primitives for device in primitive.devices()]

    # CONNECTIVITY
    def hierarchy(self):
        """Every cell below this one and then this one, children before parents, each once."""
        order, by_name = [], {}

        def visit(cell, path):
            if cell in path:
                loop = path[path.index(cell):] + [cell]
                raise KitError(f'{cell.name} holds itself through {" > ".join(each.name for each in loop)}')
            known = by_name.get(cell.name.lower())
            if known is cell:
                return
            if known is not None:
                raise KitError(f'two different cells are named {cell.name}, and a netlist can hold only one')
            for primitive in cell.primitives:
                if isinstance(primitive, Subcell):
                    visit(primitive.cell, path + [cell])
            by_name[cell.name.lower()] = cell
            order.append(cell)

        visit(self, [])
        return order

    def check(self):
        """Connectivity of this cell and of every cell below it, without drawing."""
        for cell in self.hierarchy():
            cell._check_connections()
        return self

    def _check_connections(self):
        if not self.primitives:
            raise KitError(f'{self.name} has nothing placed')

        # INSTANCE NAMES
        # Segments and subcells share the X names, and SPICE ignores case.
        seen = {}
        for device in self.devices():
            key = device.name.lower()
            if key in seen:
                raise KitError(f'{self.name} writes two instances named X{seen[key]} and X{device.name}; '
                               f'rename a stack or subcell')
            seen[key] = device.name

        # INNER NETS
        given = {port.lower() for port in self.ports}
        for primitive in self.primitives:
            given |= {net.lower() for net in primitive.given_nets()}
        for primitive in self.primitives:
            clash = sorted(net for net in primitive.inner_nets() if net.lower() in given)
            if clash:
                raise KitError(f'net {clash[0]} of {self.name} is also an inner net of a stack, and the two '
                               f'would join; rename the net')

        # TERMINALS ON EVERY NET
        reached = {}
        for device in self.devices():
            for terminal, net in device.nets.items():
                reached.setdefault(net, []).append(f'{device.name}.{terminal}')
        for primitive in self.primitives:
            if primitive.ring is not None:
                reached.setdefault(primitive.ring.net, []).append(f'the ring of {"/".join(primitive.names)}')
        for port in self.ports:
            if port not in reached:
                raise KitError(f'port {port} of {self.name} is on no net of the cell')
        for net, terminals in reached.items():
            if len(set(terminals)) < 2 and net not in self.ports:
                raise KitError(f'net {net} is unconnected: only {terminals[0]} reaches it, and it is no port')

    # DRAWING
    def route(self):
        """Checks the cell and draws it."""
        for primitive in self.primitives:
            primitive.check_drawable()
        self.check()
        owners = {}
        for index, primitive in enumerate(self.primitives):
            for device in primitive.devices():
                for net in device.nets.values():
                    owners.setdefault(net, set()).add(index)
        shared = sorted(net for net, places in owners.items() if len(places) > 1)
        if shared:
            raise KitError(f'nets {", ".join(shared)} join placed primitives, and sevstack does not route '
                           f'between primitives yet')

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

    # WRITERS
    def _target(self, path, suffix):
        if not self.routed:
            raise KitError(f'{self.name} must be routed before it is written')
        return self._path(path, suffix)

    def _path(self, path, suffix):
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
        """The netlist comes from the description, so it can be written before route()."""
        children = [(cell.name, cell.ports, cell.devices()) for cell in self.check().hierarchy()[:-1]]
        text = netlist.spice(self.name, self.ports, self.devices(), self.generator, children)
        return self._write_text(self._path(path, '.spice'), text)

    def write_lef(self, path=None):
        path = self._target(path, '.lef')
        return self._write_text(path, lefmod.abstract(self.name, self.bbox, self.port_shapes, self.directions, self.generator))
