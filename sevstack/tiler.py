"""Placement of primitives and subcells, the top cell's ports and the three writers."""

import os
from pathlib import Path

import klayout.db as db

from . import kit as kitmod
from . import lef as lefmod
from . import netlist
from .kit import MOST_DEVICES, Fixed, KitError, check_cell_name, check_mapping, check_name, check_net, shown
from .mirror import Mirror
from .pair import ArrayPrimitive, Single
from .route import Drawing
from .stack import Stack

BUILD = Path(os.environ.get('SEVSTACK_BUILD', Path(__file__).resolve().parents[1] / 'build'))
GAP = 2000
DIRECTIONS = ('INPUT', 'OUTPUT', 'INOUT', 'POWER', 'GROUND')
SUFFIXES = {'gds': '.gds', 'spice': '.spice', 'lef': '.lef'}


class Subcell(Fixed):
    """An instance of another Tiler, with a net on every port of it."""

    ring = None          # the ring of a child is checked in the child

    def __init__(self, cell, name=None, /, *order, **nets):
        if isinstance(cell, (ArrayPrimitive, Mirror, Stack)):
            raise KitError(f'a subcell must be a Tiler, not {shown(cell)}; place a primitive with Tiler.place')
        if not isinstance(cell, Tiler):
            raise KitError(f'a subcell must be a Tiler, not {shown(cell)}')
        self.cell = cell
        self.name = check_name(name, 'subcell name')
        if order:
            example = ', '.join(f'{port}=...' for port in cell.ports[:2])
            raise KitError(f'subcell {self.name} takes its nets by port name ({example}, ...), '
                           f'not in order as {", ".join(map(shown, order))}')
        if not cell.ports:
            raise KitError(f'{cell.name} has no ports, so subcell {self.name} would connect to nothing')
        unknown = [port for port in nets if port not in cell.ports]
        if unknown:
            raise KitError(f'{cell.name} has no port {", ".join(unknown)} (its ports are {", ".join(cell.ports)})')
        missing = [port for port in cell.ports if port not in nets]
        if missing:
            raise KitError(f'port {", ".join(missing)} of {cell.name} is given no net on subcell {self.name}')
        self.nets = {port: check_net(nets[port], f'net on {self.name}.{port}') for port in cell.ports}
        self._made = True

    def devices(self):
        return [netlist.Call(self.name, self.cell.name, dict(self.nets))]

    def given_nets(self):
        return set(self.nets.values())

    def inner_nets(self):
        return set()

    def check_drawable(self):
        raise KitError(f'placing subcells in a drawing is not built yet, so {self.name} ({self.cell.name}) '
                       f'can be netlisted but not routed')


class Tiler(Fixed):
    _open = ('routed', 'layout', 'bbox', 'port_shapes', '_count', '_drawn')

    def __init__(self, name, ports=(), directions=None, generator='sevstack'):
        self.name = check_cell_name(name)
        if isinstance(ports, str) or not isinstance(ports, (tuple, list)):
            raise KitError(f'ports of {name} must be a tuple or list of port names, not {shown(ports)}')
        self.ports = [check_net(port, 'port') for port in ports]

        # SPICE ignores case, so vdd and VDD are one port.
        seen = set()
        for port in self.ports:
            if port.lower() in seen:
                raise KitError(f'port {port!r} of {name} is given twice, and the ports of a cell must differ '
                               f'even when case is ignored')
            seen.add(port.lower())

        self.directions = dict(check_mapping(directions or {}, f'directions of {name}', 'ports to directions'))
        for port, direction in self.directions.items():
            if port not in self.ports:
                raise KitError(f'directions of {name} name {shown(port)}, which is no port of the cell')
            if direction not in DIRECTIONS:
                raise KitError(f'direction of port {port} of {name} must be one of {", ".join(DIRECTIONS)}, '
                               f'not {shown(direction)}')
        if not isinstance(generator, str) or not generator or '\n' in generator:
            raise KitError(f'generator of {name} must be the one-line name of the script that describes it, '
                           f'not {shown(generator)}')
        self.generator = generator
        self.primitives = []
        self._count = 0
        self.routed = False
        self.layout = None
        self.bbox = None
        self.port_shapes = {}
        self._made = True

    def place(self, *primitives):
        for primitive in primitives:
            if isinstance(primitive, Stack):
                primitive = Single(primitive)
            if isinstance(primitive, Tiler):
                raise KitError(f'the cell {primitive.name} cannot be placed in {self.name} as it is; place it as '
                               f"Subcell({primitive.name}, 'instance name', port=net, ...)")
            if not isinstance(primitive, (ArrayPrimitive, Mirror, Subcell)):
                raise KitError(f'cannot place {shown(primitive)} in {self.name}; place a Single, Pair, Mirror '
                               f'or Subcell')
            count = self._count + primitive_count(primitive)
            if count > MOST_DEVICES:
                raise KitError(f'{self.name} would hold {count} devices and instances, more than the '
                               f'{MOST_DEVICES} sevstack writes in a cell')
            self.primitives.append(primitive)
            self._count = count
            self.routed = False
        return self

    def device_count(self):
        return self._count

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
            known = by_name.setdefault(cell.name.lower(), cell)
            if known is not cell:
                raise KitError(f'two different cells are named {known.name} and {cell.name}, and a netlist can '
                               f'hold only one subcircuit of that name')
            if cell in order:
                return
            for primitive in cell.primitives:
                if isinstance(primitive, Subcell):
                    visit(primitive.cell, path + [cell])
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
        given_spelled = set(self.ports)
        for primitive in self.primitives:
            given_spelled |= primitive.given_nets()
        given = {net.lower() for net in given_spelled}
        for primitive in self.primitives:
            clash = sorted(net for net in primitive.inner_nets() if net.lower() in given)
            if clash:
                spelled = sorted(net for net in given_spelled if net.lower() == clash[0].lower())[0]
                raise KitError(f'net {spelled} of {self.name} is the inner net {clash[0]} of a stack, and SPICE '
                               f'would join the two; rename the net')

        # NETS THAT DIFFER IN CASE ALONE
        # Every SPICE reader folds case, so OUT and out are one net.
        spellings = {}
        for net in list(self.ports) + [net for device in self.devices() for net in device.nets.values()] + \
                [primitive.ring_net for primitive in self.primitives if primitive.ring is not None]:
            spellings.setdefault(net.lower(), set()).add(net)
        for names in spellings.values():
            if len(names) > 1:
                raise KitError(f'nets {" and ".join(sorted(names))} of {self.name} differ only in case, and SPICE '
                               f'reads them as one net; spell them alike or rename one')

        # TERMINALS ON EVERY NET
        reached = {}
        for device in self.devices():
            for terminal, net in device.nets.items():
                reached.setdefault(net, []).append(f'{device.name}.{terminal}')
        for primitive in self.primitives:
            if primitive.ring is not None:
                reached.setdefault(primitive.ring_net, []).append(f'the ring of {"/".join(primitive.names)}')
        for port in self.ports:
            if port not in reached:
                raise KitError(f'port {port} of {self.name} is on no net of the cell')
        for net, terminals in reached.items():
            if len(set(terminals)) < 2 and net not in self.ports:
                raise KitError(f'net {net} is unconnected: only {terminals[0]} reaches it, and it is no port')

        # A PATH TO A PORT FROM EVERY NET
        # A net on gates, bulks and rings alone has no DC voltage; ngspice may then fail to converge
        # and still exit 0.
        inner = {net for primitive in self.primitives for net in primitive.inner_nets()}
        for group in self.conducting_groups():
            if not group & set(self.ports):
                nets = sorted(group - inner) or sorted(group)
                terminals = sorted({terminal for net in nets for terminal in reached[net]})
                listed = ', '.join(terminals[:4]) + (f' and {len(terminals) - 4} more' if len(terminals) > 4 else '')
                raise KitError(f'net{"s" if len(nets) > 1 else ""} {", ".join(nets)} of {self.name} '
                               f'{"join" if len(nets) > 1 else "joins"} no port through a channel, so nothing '
                               f'sets {"their" if len(nets) > 1 else "its"} voltage ({listed}); make one a port '
                               f'or drive it through a drain or source')

    def conducting_groups(self):
        """Nets of this cell in groups joined in DC, through channels and through paths inside subcells."""
        kit = kitmod.load()
        parent = {}

        def find(net):
            parent.setdefault(net, net)
            while parent[net] != net:
                parent[net] = parent[parent[net]]
                net = parent[net]
            return net

        def join(first, second):
            parent[find(first)] = find(second)

        for port in self.ports:
            find(port)
        for primitive in self.primitives:
            if isinstance(primitive, Subcell):
                for group in primitive.cell.port_groups():
                    nets = [primitive.nets[port] for port in sorted(group)]
                    for net in nets:
                        join(nets[0], net)
                continue
            if primitive.ring is not None:
                find(primitive.ring_net)
            for device in primitive.devices():
                for net in device.nets.values():
                    find(net)
                if kit.device(device.model).kind == 'mos':
                    join(device.nets['d'], device.nets['s'])
        groups = {}
        for net in parent:
            groups.setdefault(find(net), set()).add(net)
        return sorted(groups.values(), key=sorted)

    def port_groups(self):
        """Ports of this cell that a path inside it joins, a set each."""
        ports = set(self.ports)
        return [group & ports for group in self.conducting_groups() if group & ports]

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
        for primitive in self.primitives:
            primitive.check_drawn_nets()

        # Every ptap ring of a cell ties one p-substrate
        substrate = {}
        for primitive in self.primitives:
            if primitive.stack.spec.polarity == 'n':
                substrate.setdefault(primitive.ring_net, []).append('/'.join(primitive.names))
        if len(substrate) > 1:
            given = ', '.join(f'{"/".join(names)} on {net}' for net, names in sorted(substrate.items()))
            raise KitError(f'the ptap rings of {self.name} all tie the one p-substrate, so they must be one net, '
                           f'not {given}')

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
        self._drawn = self._description()
        return self

    def _description(self):
        """What the drawing rests on: nets, devices, rings and rows of every primitive."""
        parts = [tuple(self.ports), tuple(sorted(self.directions.items()))]
        for primitive in self.primitives:
            ring = primitive.ring
            parts.append((type(primitive).__name__, tuple(primitive.names), repr(primitive.devices()),
                          ring and (ring.kind, primitive.ring_net), getattr(primitive, 'pattern', None),
                          repr(primitive.rows)))
        return repr(parts)

    def _check_routed(self):
        if not self.routed:
            raise KitError(f'{self.name} must be routed before it is written')
        if self._description() != self._drawn:
            raise KitError(f'the description of {self.name} has changed since route(), so its drawing no longer '
                           f'matches its netlist; route it again')

    @property
    def area_um2(self):
        if not self.routed:
            raise KitError(f'{self.name} must be routed before its area is known')
        self._check_routed()
        x1, y1, x2, y2 = self.bbox
        return (x2 - x1) * (y2 - y1) / 1e6

    # WRITERS
    # Each file goes first to a hidden name in its folder and is moved into place once every file
    # of the call is written; a failure removes what the call made, folders included.
    def _path(self, path, suffix):
        if path is None:
            path = BUILD / self.name / f'{self.name}{suffix}'
        elif not isinstance(path, (str, os.PathLike)) or not os.fspath(path):
            raise KitError(f'the {suffix[1:]} file of {self.name} needs a file path, not {shown(path)}')
        elif str(os.fspath(path)).endswith(os.sep):
            raise KitError(f'{os.fspath(path)} names a folder, so the {suffix[1:]} file of {self.name} cannot be '
                           f'written to it; give a file path')
        path = Path(path).expanduser()
        if path.is_dir():
            raise KitError(f'{path} is a folder, so the {suffix[1:]} file of {self.name} cannot take its place; '
                           f'give a file path')
        self.check_folder(path.parent)
        return path

    def check_folder(self, folder):
        """Refuses a folder for the views that is a file or lies under one, before anything is drawn."""
        if not isinstance(folder, (str, os.PathLike)) or not os.fspath(folder):
            raise KitError(f'the folder of {self.name} must be a path, not {shown(folder)}')
        folder = Path(folder).expanduser()
        for each in [folder, *folder.parents]:
            if each.exists():
                if not each.is_dir():
                    where = 'is' if each == folder else f'lies under {each}, which is'
                    raise KitError(f'{folder} {where} a file and not a folder')
                break
        return folder

    def _view(self, view, path):
        if view not in SUFFIXES:
            raise KitError(f'{self.name} has no view {shown(view)}; the views are {", ".join(SUFFIXES)}')
        if view == 'spice':
            children = [(cell.name, cell.ports, cell.devices()) for cell in self.check().hierarchy()[:-1]]
            text = netlist.spice(self.name, self.ports, self.devices(), self.generator, children)
        else:
            self._check_routed()
            if view == 'lef':
                text = lefmod.abstract(self.name, self.bbox, self.port_shapes, self.directions, self.generator)
        path = self._path(path, SUFFIXES[view])
        if view == 'gds':
            return path, self._write_layout
        return path, lambda temporary: temporary.write_text(text)

    def _write_layout(self, temporary):
        options = db.SaveLayoutOptions()
        options.format = 'GDS2'
        self.layout.write(str(temporary), options)

    def _write(self, files):
        """files: [(path, write)], write(temporary) making one file; returns the paths."""
        paths = [path for path, _ in files]
        if len({path.resolve() for path in paths}) < len(paths):
            raise KitError(f'two views of {self.name} would be written to one file')
        made, written, placed = [], [], []
        try:
            for path in paths:
                missing = [folder for folder in [path.parent, *path.parent.parents] if not folder.exists()]
                for folder in reversed(missing):
                    folder.mkdir()
                    made.append(folder)
            for index, (path, write) in enumerate(files):
                temporary = path.with_name(f'.sevstack{os.getpid()}_{index}.tmp')
                written.append(temporary)
                write(temporary)
            for path, temporary in zip(paths, written):
                os.replace(temporary, path)
                placed.append(path)
        except BaseException as error:
            for file in written + placed:
                try:
                    file.unlink()
                except OSError:
                    pass
            for folder in reversed(made):
                try:
                    folder.rmdir()
                except OSError:
                    pass
            if isinstance(error, (OSError, RuntimeError)):
                where = getattr(error, 'filename', None) or paths[min(len(placed), len(paths) - 1)]
                for path, temporary in zip(paths, written):
                    if str(where) == str(temporary):
                        where = path
                reason = getattr(error, 'strerror', None) or str(error)
                raise KitError(f'cannot write {where} for {self.name}: {reason}') from None
            raise
        return paths

    def write(self, folder=None, views=('gds', 'spice', 'lef')):
        """Every view into folder, or none of them: {view: path}."""
        if isinstance(views, str) or not isinstance(views, (tuple, list)) or not views:
            raise KitError(f'views of {self.name} must be a tuple of views such as gds, spice and lef, '
                           f'not {shown(views)}')
        folder = self.check_folder(BUILD / self.name if folder is None else folder)
        files = [self._view(view, folder / f'{self.name}{SUFFIXES.get(view, "")}') for view in views]
        return dict(zip(views, self._write(files)))

    def write_gds(self, path=None):
        return self._write([self._view('gds', path)])[0]

    def write_spice(self, path=None):
        """The netlist comes from the description, so it can be written before route()."""
        return self._write([self._view('spice', path)])[0]

    def write_lef(self, path=None):
        return self._write([self._view('lef', path)])[0]


def primitive_count(primitive):
    """Kit devices and subcell instances that a placed primitive writes."""
    if isinstance(primitive, Subcell):
        return 1
    if isinstance(primitive, Mirror):
        return sum(primitive.strings(name) for name in primitive.names) * primitive.unit.segments
    count = len(primitive.names) * primitive.stack.segments * primitive.parallel
    if primitive.dummies:
        count += 2 * primitive.dummies * len(primitive.plan())
    return count
