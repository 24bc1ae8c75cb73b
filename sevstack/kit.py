"""Devices, size ranges and rule values of the installed ihp-sg13g2 kit."""

import json
import math
import numbers
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

GRID_NM = 5
DEFAULT_KIT = 'ihp-sg13g2'
SAFE_NAME = re.compile(r'[A-Za-z][A-Za-z0-9_]*')
SEGMENT_CELL = re.compile(r'(pmosHV|nmosHV|pmos|nmos|cmim)_w\d+_l\d+', re.IGNORECASE)   # pcell.cell_name
GROUND_NAMES = ('gnd',)  # ngspice ties these to node 0 in every subcircuit

# UPPER BOUNDS
MOST_SEGMENTS = 1000     # a series stack
MOST_STRINGS = 1000      # parallel strings of one stack
MOST_DUMMIES = 4         # a row end
MOST_DEVICES = 100000    # kit devices and subcell instances of one cell
MOST_NAME = 64           # characters of a name, so that every derived file and instance name stays short


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str            # model name in SPICE
    pcell: str           # PCell in the SG13_dev library
    prefix: str          # key prefix in the kit's technology parameters
    terminals: tuple     # port order of the kit's subcircuit
    kind: str            # 'mos' or 'cap'
    polarity: str        # 'p', 'n' or ''
    w_range: tuple       # um, per finger
    l_range: tuple       # um


# DEVICE TABLE
# Ranges and terminals are filled in from the kit; only the mapping between
# model names, PCells and parameter prefixes is written here.
_DEVICES = {
    'sg13_hv_pmos': ('pmosHV', 'pmosHV', 'mos', 'p', 'sg13g2_moshv_mod.lib'),
    'sg13_hv_nmos': ('nmosHV', 'nmosHV', 'mos', 'n', 'sg13g2_moshv_mod.lib'),
    'sg13_lv_pmos': ('pmos', 'pmos', 'mos', 'p', 'sg13g2_moslv_mod.lib'),
    'sg13_lv_nmos': ('nmos', 'nmos', 'mos', 'n', 'sg13g2_moslv_mod.lib'),
    'cap_cmim': ('cmim', 'cmim', 'cap', '', 'capacitors_mod.lib'),
}


def _to_um(text):
    match = re.fullmatch(r'\s*([0-9.eE+-]+)\s*([munp]?)\s*', str(text))
    if not match:
        raise KitError(f'cannot read the size {text!r} from the kit')
    scale = {'': 1e6, 'm': 1e3, 'u': 1.0, 'n': 1e-3, 'p': 1e-6}[match.group(2)]
    return float(match.group(1)) * scale


class Kit:
    def __init__(self, name=DEFAULT_KIT, root=None):
        check_kit_name(name)
        root = root or os.environ.get('PDK_ROOT')
        if not root:
            raise KitError('PDK_ROOT is not set, so no kit can be found')
        self.name = name
        self.root = Path(root) / name
        self.klayout_dir = self.root / 'libs.tech' / 'klayout'
        self.models_dir = self.root / 'libs.tech' / 'ngspice' / 'models'
        tech_json = self.klayout_dir / 'python' / 'sg13g2_pycell_lib' / 'sg13g2_tech.json'
        if not tech_json.is_file() and self.root.is_dir():
            raise KitError(f'kit {name!r} under {root} is no SG13G2 kit such as {DEFAULT_KIT!r}: it has no '
                           f'{tech_json.name}, from which sevstack reads the device ranges and rules')
        if not tech_json.is_file():
            raise KitError(f'kit {name!r} is not installed: {tech_json} is missing')
        try:
            self.params = json.loads(tech_json.read_text())['techParams']
        except (ValueError, KeyError) as error:
            raise KitError(f'cannot read the technology parameters of kit {name!r}: {error}')
        self.devices = {model: self._device(model, *entry) for model, entry in _DEVICES.items()}
        self._models = None

    def _device(self, model, pcell, prefix, kind, polarity, library):
        terminals = self._terminals(model, library)
        if kind == 'cap':
            low, high = _to_um(self.params['cmim_minLW']), _to_um(self.params['cmim_maxLW'])
            return Device(model, pcell, prefix, terminals, kind, polarity, (low, high), (low, high))
        w_range = (_to_um(self.params[f'{prefix}_minW']), _to_um(self.params[f'{prefix}_maxW']))
        l_range = (_to_um(self.params[f'{prefix}_minL']), _to_um(self.params[f'{prefix}_maxL']))
        return Device(model, pcell, prefix, terminals, kind, polarity, w_range, l_range)

    def _terminals(self, model, library):
        path = self.models_dir / library
        if not path.is_file():
            raise KitError(f'kit {self.name!r} has no model file {path}')
        pattern = re.compile(rf'^\s*\.subckt\s+{model}\s+(.*)$', re.IGNORECASE)
        for line in path.read_text(errors='replace').splitlines():
            match = pattern.match(line)
            if match:
                return tuple(word.lower() for word in match.group(1).split() if '=' not in word)
        raise KitError(f'no subcircuit {model} in {path}')

    def device(self, name):
        if not isinstance(name, str) or name not in self.devices:
            known = ', '.join(sorted(self.devices))
            raise KitError(f'device {name!r} is not a device of kit {self.name} ({known})')
        return self.devices[name]

    def model_names(self):
        """Every subcircuit and model name that a netlist can reach in the kit, in lower case.

        The kit's .spiceinit puts the SPICE views of the standard and IO cells on the source path
        beside the device models, and LVS may take subcircuits from the kit's CDL views.
        """
        if self._models is None:
            pattern = re.compile(r'^\s*\.(?:subckt|model)\s+(\S+)', re.IGNORECASE | re.MULTILINE)
            files = sorted(self.models_dir.glob('*'))
            for view in ('spice', 'cdl'):
                files += sorted(self.root.glob(f'libs.ref/*/{view}/*'))
            names = set()
            for path in files:
                if path.is_file():
                    names |= {name.lower() for name in pattern.findall(path.read_text(errors='replace'))}
            if not names:
                raise KitError(f'kit {self.name!r} has no models under {self.models_dir}')
            self._models = frozenset(names)
        return self._models

    def rule(self, key):
        """A rule value in um, such as 'LU_a' or 'Cnt_a'."""
        if key not in self.params:
            raise KitError(f'kit {self.name} states no rule {key}')
        return float(self.params[key])


def load(name=DEFAULT_KIT, root=None):
    return _load(check_kit_name(name), root or os.environ.get('PDK_ROOT'))


@lru_cache(maxsize=None)
def _load(name, root):
    return Kit(name, root)


# NAMES
class Fixed:
    """A description that refuses a change of its attributes once made, except those in _open."""

    _open = ()

    def __setattr__(self, key, value):
        # Netlist, drawing and checks read a description at different times, so a change after it is
        # made would split them
        if getattr(self, '_made', False) and key not in self._open:
            raise KitError(f'{shown(self)} cannot be changed once made; make a new {type(self).__name__} '
                           f'with {key} = {shown(value)}')
        object.__setattr__(self, key, value)


def check_kit_name(name):
    if not isinstance(name, str) or not name:
        raise KitError(f'kit must be the name of an installed kit such as {DEFAULT_KIT!r}, not {shown(name)}')
    return name


def check_name(value, what):
    """A name that the netlist, the GDS and the LEF all read as one word."""
    if not isinstance(value, str) or not SAFE_NAME.fullmatch(value):
        raise KitError(f'{what} {shown(value)} must begin with a letter and hold only letters, digits and underscores')
    if len(value) > MOST_NAME:
        raise KitError(f'{what} {shown(value)} has {len(value)} characters, more than the {MOST_NAME} '
                       f'sevstack takes')
    return value


def check_net(value, what):
    """A net name that no SPICE reader joins to another net."""
    check_name(value, what)
    if value.lower() in GROUND_NAMES:
        raise KitError(f'{what} {value!r} is the ground node of ngspice, which joins it to node 0 in every '
                       f'subcircuit; name the net vss or another word')
    return value


def check_cell_name(value, what='cell name'):
    """A subcircuit name that replaces no model of the kit."""
    check_name(value, what)
    if SEGMENT_CELL.fullmatch(value):
        raise KitError(f'{what} {value!r} is the name that sevstack gives a kit segment cell in the GDS, and the '
                       f'two cells would clash; rename the cell')
    if value.lower() in load().model_names():
        raise KitError(f'{what} {value!r} is the name of a model of kit {DEFAULT_KIT}, and a subcircuit of that '
                       f'name would replace the model in every netlist that includes it; rename the cell')
    return value


def check_count(value, what, most=None):
    """A whole number of at least 1, such as a count of strings or units, and at most most."""
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
        raise KitError(f'{what} must be a whole number of at least 1, not {shown(value)}')
    if most is not None and value > most:
        raise KitError(f'{what} must be a whole number of at most {most}, not {value!r}')
    return int(value)


def check_mapping(value, what, expected):
    if not isinstance(value, dict):
        raise KitError(f'{what} must be a mapping of {expected}, not {shown(value)}')
    return value


def shown(value):
    """A value as a message names it: a sevstack object by its kind and name, never by its address."""
    kind = type(value).__name__
    if type(value).__module__.split('.')[0] == 'sevstack':
        name = getattr(value, 'name', None)
        if isinstance(name, str):
            return f'the {kind} {name}'
        names = getattr(value, 'names', None)
        if isinstance(names, list) and all(isinstance(each, str) for each in names):
            return f'the {kind} {"/".join(names)}'
        return f'{"an" if kind[0] in "aeiouAEIOU" else "a"} {kind}'
    if type(value) in (list, tuple, set) and len(value) <= 8:
        inner = ', '.join(shown(each) for each in value)
        brackets = {list: '[]', tuple: '()', set: '{}'}[type(value)]
        return f'the {kind} {brackets[0]}{inner}{brackets[1]}'
    if type(value) is dict and len(value) <= 8:
        return 'the dict {' + ', '.join(f'{shown(key)}: {shown(each)}' for key, each in value.items()) + '}'
    text = repr(value)
    if re.search(r' at 0x[0-9a-fA-F]+>', text):
        return f'{"an" if kind[0] in "aeiouAEIOU" else "a"} {kind}'
    return text if len(text) <= 80 else f'{text[:77]}...'


def to_nm(value, what):
    """A length in um as a whole number of nm on the kit's grid."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise KitError(f'{what} must be a number of um, not {shown(value)}')
    try:
        value = float(value)
    except OverflowError:
        raise KitError(f'{what} = {shown(value)} um is no length that sevstack can build') from None
    if not math.isfinite(value) or value <= 0:
        raise KitError(f'{what} must be a positive length, not {value!r}')
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID_NM:
        raise KitError(f'{what} = {value} um is not on the kit grid of {GRID_NM} nm')
    return nm
