"""Current mirrors: stacks of one unit with a common gate, source and bulk."""

from . import netlist
from .kit import MOST_DEVICES, MOST_STRINGS, Fixed, KitError, check_count, check_mapping, check_name, check_net, shown
from .stack import Stack


class Mirror(Fixed):
    """Each named stack holds ratio[name] x parallel strings of the unit's series segments."""

    ring = None          # no guard ring until the drawing is built

    def __init__(self, unit, ratio, *, gate, source, bulk, parallel=1, drains=None):
        if not isinstance(unit, Stack):
            raise KitError(f'the unit of a mirror must be a Stack, not {shown(unit)}')
        if not isinstance(ratio, dict):
            raise KitError(f'ratio must map each stack name to its whole number of units, not {shown(ratio)}')
        if len(ratio) < 2:
            raise KitError(f'a mirror needs at least two stacks, not {len(ratio)} ({", ".join(map(str, ratio))}); '
                           f'one stack of parallel strings is a Single with parallel')
        self.unit = unit
        self.names = [check_name(name, 'stack name') for name in ratio]
        self.ratio = {name: check_count(units, f'ratio of {name}', MOST_STRINGS) for name, units in ratio.items()}
        self.parallel = check_count(parallel, 'parallel', MOST_STRINGS)
        for name in self.names:
            if self.strings(name) > MOST_STRINGS:
                raise KitError(f'{name} of the mirror would hold {self.ratio[name]} x {self.parallel} = '
                               f'{self.strings(name)} strings, more than the {MOST_STRINGS} sevstack writes')
        count = sum(self.strings(name) for name in self.names) * unit.segments
        if count > MOST_DEVICES:
            raise KitError(f'the mirror {"/".join(self.names)} would hold {count} devices, more than the '
                           f'{MOST_DEVICES} sevstack writes in a cell')
        self.common = {'g': check_net(gate, 'mirror gate net'), 's': check_net(source, 'mirror source net'),
                       'b': check_net(bulk, 'mirror bulk net')}
        self.drains = {}
        check_mapping(drains or {}, 'drains', 'each stack name to its drain net')
        for name, net in (drains or {}).items():
            self.connect(name, d=net)
        self._made = True

    def connect(self, name, **terminals):
        if name not in self.names:
            raise KitError(f'{name} is not a stack of this mirror ({", ".join(self.names)})')
        common = sorted(set(terminals) & set(self.common))
        if common:
            raise KitError(f'terminal {", ".join(common)} of {name} is common to the mirror and set by Mirror '
                           f'itself, so connect takes only the drain d')
        unknown = sorted(set(terminals) - {'d'})
        if unknown:
            raise KitError(f'{name} has no terminal {", ".join(unknown)}')
        if 'd' in terminals:
            self.drains[name] = check_net(terminals['d'], f'net on {name}.d')
        return self

    def strings(self, name):
        return self.ratio[name] * self.parallel

    # DESCRIPTION
    def check_nets(self):
        for name in self.names:
            if name not in self.drains:
                raise KitError(f'terminal d of {name} is unconnected: give it a net')

    def devices(self):
        self.check_nets()
        devices = []
        for name in self.names:
            nets = dict(self.common, d=self.drains[name])
            devices += netlist.strings(self.unit, name, nets, self.strings(name))
        return devices

    def given_nets(self):
        self.check_nets()
        return set(self.common.values()) | set(self.drains.values())

    def inner_nets(self):
        return {net for name in self.names for net in netlist.inner_nets(name, self.unit.segments, self.strings(name))}

    # GEOMETRY
    def check_drawable(self):
        raise KitError(f'the drawing of a Mirror is not built yet, so the mirror {"/".join(self.names)} '
                       f'can be netlisted but not routed')

    def draw(self, layout, cell):
        self.check_drawable()
