"""Hand sizing of gmcell for SG13G2, each figure from small ngspice runs of its own."""

import argparse
import concurrent.futures
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import integrate, stats

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / 'signoff' / 'gmcell.limits.toml'
CORE = Path(__file__).resolve().with_name('core.cir')
KIT = 'ihp-sg13g2'
PMOS = 'sg13_hv_pmos'
NMOS = 'sg13_hv_nmos'

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_OX = 3.9 * 8.8541878128e-12

# OPERATING POINT
VTUNES = (0.010, 0.020, 0.050)
SIGNAL_PEAK = 0.100
GATE_SWEEP = (1.60, 2.80, 0.01)
VAGND_GRID = (1.80, 2.60, 0.01)
CANDIDATES = tuple(range(40, 68, 4))
UNIT_W, UNIT_L = 1.2, 10.0
GAIN_B = 1.5
M2_ERROR = 0.1e-3          # VSD1 error allowed from M2 leaving saturation
SATURATION_UT = 4          # VDS of a saturated weak-inversion device, in UT
GM_STEP = 0.005            # vinp either side of vagnd, as in the gm bench

# SERVO AND START-UP
SERVO_TAIL = 2e-9
SERVO_FOLD = 0.5e-9
BOOST_RESIDUE = 30e-3      # VB left below its final value by the boost
SETTLE_BAND = 1e-3

# MISMATCH
MC_SAMPLES = 40
MC_SEED = 20261222
OFFSET_BUDGET = 0.4e-3
SERVO_SYSTEMATIC = 0.5e-3  # allowance for the servo OTA, not simulated here

# Newton, gmin stepping, source stepping and the transient operating point of ngspice 45 do not end
# on the core deck at ss_0 (tried with nodesets, temperature steps from 27 C, a supply ramp and
# eleven option sets), so the core is not run there and every figure that needs it says so.
UNSOLVED = {'ss_0': 'ngspice finds no operating point of the core deck at ss_0; its stepping does not end'}

# CROSS-CHECK BOUNDS
GM_AGREEMENT = 0.10
CURRENT_AGREEMENT = 0.05
NOISE_AGREEMENT = (0.70, 1.40)
OFFSET_AGREEMENT = (0.60, 1.60)
TAU_AGREEMENT = 0.25
CHARGE_AGREEMENT = (0.70, 1.50)
CROSSOVER_AGREEMENT = 0.10

NUMBER = r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?'


class HandError(Exception):
    pass


# LIMITS AND CORNERS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float

    @property
    def thermal_voltage(self):
        return thermal_voltage(self.temp)


def thermal_voltage(temp):
    return BOLTZMANN * (temp + 273.15) / CHARGE


def read_limits(path=LIMITS):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandError(f'cannot read the limits file {path}: {error}') from error
    corners = [Corner(c['name'], c['process'], float(c['temp']), float(c['vdd'])) for c in data.get('corner', [])]
    if not corners:
        raise HandError(f'{path} holds no [[corner]]')
    rows = {row['name']: row for row in data.get('spec', [])}
    needed = ('gm_20mV', 'gm_ratio', 'idd_50mV', 'noise', 'gm_spread_10mV')
    missing = [name for name in needed if name not in rows]
    if missing:
        raise HandError(f'{path} has no spec rows {", ".join(missing)}')
    return corners, rows


# DEVICES

@dataclass(frozen=True)
class Device:
    model: str
    w: float               # um, one segment
    l: float               # um, one segment
    series: int = 1
    strings: int = 1
    fingers: int = 1

    @property
    def width(self):
        return self.w * self.strings

    @property
    def length(self):
        return self.l * self.series

    @property
    def area(self):
        return self.width * self.length

    @property
    def segments(self):
        return self.series * self.strings

    def describe(self):
        built = f'{self.series} x {self.w:g}/{self.l:g}' if self.series > 1 else f'{self.w:g}/{self.l:g}'
        if self.strings > 1:
            built = f'{self.strings} strings of {built}'
        if self.fingers > 1:
            built += f', {self.fingers} fingers'
        return built

    def subckt(self, name):
        lines = [f'.subckt {name} d g s b']
        for string in range(self.strings):
            for index in range(self.series):
                drain = 'd' if index == 0 else f'n{string}_{index}'
                source = 's' if index == self.series - 1 else f'n{string}_{index + 1}'
                lines.append(f'x{string}_{index} {drain} g {source} b {self.model} '
                             f'w={self.w:g}u l={self.l:g}u ng={self.fingers}')
        lines.append('.ends')
        return '\n'.join(lines)


def sizes(segments):
    m1 = Device(PMOS, UNIT_W, UNIT_L, series=segments)
    m2 = Device(PMOS, 10, 10, series=10)
    m3 = Device(NMOS, 40, 2.4, fingers=4)
    m4 = Device(NMOS, 10, 10, series=4, strings=4)
    m5 = Device(NMOS, 10, 10, series=8, strings=4)
    return {
        'M1A': m1, 'M1B': m1, 'M1G': m1,
        'M2A': m2, 'M2B': m2, 'M2G': m2,
        'M3A': m3, 'M3B': m3, 'M3G': m3,
        'M4A': m4, 'M4B': m4,
        'M4G': Device(NMOS, 10, 10, series=8, strings=6),
        'M5A': m5, 'M5B': m5, 'M5G': m5,
        'MS1A': Device(NMOS, 10, 10, series=8, strings=4),
        'MS1B': Device(NMOS, 10, 10, series=8, strings=4),
        'MS2': Device(NMOS, 10, 10, series=4),
        'MS3A': Device(PMOS, 4, 10, series=40),
        'MS3B': Device(PMOS, 4, 10, series=40),
        'MS4A': Device(PMOS, 10, 10, series=2),
        'MS4B': Device(PMOS, 10, 10, series=2),
        'MS5A': Device(NMOS, 10, 10, series=16),
        'MS5B': Device(NMOS, 10, 10, series=16),
        'ME1': Device(PMOS, 0.3, 10, series=4),
        'ME2': Device(NMOS, 0.3, 10, series=4),
    }


ROLES = {
    'M1A': 'input, triode', 'M1B': 'input, triode', 'M1G': 'replica of M1',
    'M2A': 'drain regulation', 'M2B': 'drain regulation', 'M2G': 'replica of M2',
    'M3A': 'local loop', 'M3B': 'local loop, output', 'M3G': 'replica of M3',
    'M4A': 'output mirror, diode', 'M4B': 'output mirror',
    'M4G': 'VB diode, B = 1.5 units of M5G',
    'M5A': 'IB sink', 'M5B': 'IB sink', 'M5G': 'IB sink of the replica',
    'MS1A': 'servo input', 'MS1B': 'servo input', 'MS2': 'servo tail',
    'MS3A': 'servo folding source', 'MS3B': 'servo folding source',
    'MS4A': 'servo cascode', 'MS4B': 'servo cascode',
    'MS5A': 'servo mirror', 'MS5B': 'servo mirror',
    'ME1': 'enable inverter', 'ME2': 'enable inverter',
}


def sizes_file(segments):
    table = sizes(segments)
    parts = [f'.param ib_share={1 / (1 + GAIN_B):.6g}']
    for name, key in (('m1', 'M1A'), ('m2', 'M2A'), ('m3', 'M3A'), ('m4', 'M4A'), ('m4g', 'M4G'),
                      ('m5', 'M5A'), ('ms1', 'MS1A'), ('ms3', 'MS3A'), ('ms5', 'MS5A'),
                      ('me1', 'ME1'), ('me2', 'ME2')):
        parts.append(table[key].subckt(name))
    return '\n'.join(parts) + '\n'


# RUNS

@dataclass
class Run:
    name: str
    deck: str
    files: dict
    seed: int | None = None
    tolerant: bool = False     # a failed operating point is found by its plot name, not by the error


def header(corner, title, mismatch=False, seed=None):
    library = f'mos_{corner.process}' + ('_mismatch' if mismatch else '')
    lines = [f'* {title}', f'.lib cornerMOShv.lib {library}', f'.temp {corner.temp:g}']
    if seed is not None:
        lines.append(f'.option seed={seed}')
    return '\n'.join(lines)


def control(lines):
    return '\n'.join(['.control', 'set num_threads=1', 'set numdgt=12', 'set wr_singlescale',
                      'set wr_vecnames', *lines, '.endc', '.end', ''])


def execute(run, folder):
    pdk_root = Path(os.environ.get('PDK_ROOT', '/opt/pdk'))
    spiceinit = pdk_root / KIT / 'libs.tech' / 'ngspice' / '.spiceinit'
    if not spiceinit.is_file():
        raise HandError(f'{run.name}: the kit {KIT} has no {spiceinit}')
    if folder.exists():
        shutil.rmtree(folder)
    (folder / 'home').mkdir(parents=True)
    shutil.copy(spiceinit, folder / '.spiceinit')
    (folder / 'deck.cir').write_text(run.deck)
    for name, text in run.files.items():
        (folder / name).write_text(text)
    environment = {
        'PATH': os.environ.get('PATH', '/usr/bin:/bin'),
        'HOME': str(folder / 'home'),
        'PDK_ROOT': str(pdk_root),
        'PDK': KIT,
        'OMP_NUM_THREADS': '1',
    }
    result = subprocess.run(['ngspice', '-b', 'deck.cir'], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / 'ngspice.log').write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r'\s*(error|fatal)', line, re.IGNORECASE)]
    if result.returncode != 0 or (errors and not run.tolerant):
        tail = '\n'.join((errors or (result.stdout + result.stderr).splitlines())[-8:])
        raise HandError(f'{run.name}: ngspice exited with {result.returncode}; see {folder}/ngspice.log\n{tail}')
    return result.stdout


def run_all(runs, build, jobs):
    folders = {run.name: build / run.name for run in runs}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {run.name: pool.submit(execute, run, folders[run.name]) for run in runs}
        return {name: (future.result(), folders[name]) for name, future in futures.items()}


# PARSING

def read_values(text, names, source):
    values = {}
    for name in names:
        found = re.findall(rf'^(?:\w+\.)?{re.escape(name)}\s*=\s*(\S+)\s*$', text, re.MULTILINE)
        if len(found) != 1:
            raise HandError(f'{source}: expected one line "{name} = number", found {len(found)}')
        try:
            value = float(found[0])
        except ValueError:
            raise HandError(f'{source}: {name} = {found[0]!r} is no number') from None
        if not math.isfinite(value):
            raise HandError(f'{source}: {name} = {found[0]} is not finite')
        values[name] = value
    return values


def read_table(path, columns, rows):
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise HandError(f'cannot read {path}: {error}') from error
    if not lines:
        raise HandError(f'{path} is empty')
    expected = ['v-sweep' if columns[0] == 'sweep' else columns[0], *columns[1:]]
    if [name.lower() for name in lines[0]] != [name.lower() for name in expected]:
        raise HandError(f'{path}: header {lines[0]} is not {expected}')
    body = lines[1:]
    if rows is None and len(body) < 2:
        raise HandError(f'{path}: {len(body)} rows, expected a sweep')
    if rows is not None and len(body) != rows:
        raise HandError(f'{path}: {len(body)} rows, expected {rows}')
    table = np.empty((len(body), len(columns)))
    for index, line in enumerate(body):
        if len(line) != len(columns):
            raise HandError(f'{path}: row {index + 1} has {len(line)} fields, expected {len(columns)}')
        try:
            table[index] = [float(field) for field in line]
        except ValueError:
            raise HandError(f'{path}: row {index + 1} holds a field that is no number: {line}') from None
    if not np.all(np.isfinite(table)):
        raise HandError(f'{path}: a value is not finite')
    return table


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


# SMALL CALCULATIONS

def worst(values, lowest=True):
    if not values:
        raise HandError('no values to pick the worst from')
    pick = min if lowest else max
    name = pick(values, key=lambda key: values[key])
    return name, values[name]


def window_margin(value, low=None, high=None):
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    if not margins:
        raise HandError('a window needs a low or a high end')
    return min(margins)


def verdict(margin):
    return 'met' if margin >= 0 else 'miss'


def limit_misses(figure, values, low, high, unit):
    # one line for each corner whose value lies outside the limit
    misses = []
    for name, value in values.items():
        if not math.isfinite(value):
            raise HandError(f'{figure} at {name} is {value}')
        if verdict(window_margin(value, low, high)) == 'miss':
            bound = low if low is not None and value < low else high
            misses.append(f'{figure} is {value:.4g} {unit} at {name}, past {bound:g} {unit}'.replace('  ', ' '))
    return misses


def choose_segments(gm_by_count, low, high):
    best = None
    for count in sorted(gm_by_count):
        if count % 4:
            raise HandError(f'segment count {count} is not a multiple of four')
        values = list(gm_by_count[count].values())
        margin = min(min(values) - low, high - max(values))
        if best is None or margin > best[1]:
            best = (count, margin)
    if best is None:
        raise HandError('no segment count to choose from')
    return best


def weak_onset(slope_factor, beta, temp):
    return 2 * slope_factor * beta * thermal_voltage(temp) ** 2


def m2_saturation(slope_factor, temp, error=M2_ERROR):
    ut = thermal_voltage(temp)
    return -ut * math.log(1 - math.exp(-error / (slope_factor * ut)))


def ratio_error(ratio, bound, low_tune=VTUNES[0], high_tune=VTUNES[2]):
    # VSD1 error that moves a corner's own gm ratio onto a bound
    return low_tune * high_tune * (bound - ratio) / (ratio * low_tune - bound * high_tune)


def expected_extreme(samples):
    # mean of the largest |z| of a number of standard normal samples
    value, _ = integrate.quad(lambda x: 1 - (2 * stats.norm.cdf(x) - 1) ** samples, 0, np.inf)
    return value


def band_noise(flicker, thermal, low=0.1, high=10.0):
    return flicker * math.log(high / low) + thermal * (high - low)


def agreement(value, reference, bounds):
    if reference == 0 or not math.isfinite(value) or not math.isfinite(reference):
        raise HandError(f'cannot compare {value} with {reference}')
    ratio = value / reference
    low, high = bounds if isinstance(bounds, tuple) else (1 - bounds, 1 + bounds)
    return ratio, low <= ratio <= high


# CHARACTERISATION OF M1, M3 AND THE WEAK-INVERSION SLOPE

def stack_lines(name, drain, gate, source, bulk, count, model=PMOS, w=UNIT_W, l=UNIT_L):
    lines = []
    for index in range(count):
        node_d = drain if index == 0 else f'{name}_{index}'
        node_s = source if index == count - 1 else f'{name}_{index + 1}'
        lines.append(f'x{name}_{index} {node_d} {gate} {node_s} {bulk} {model} w={w:g}u l={l:g}u ng=1')
    return lines


M3_SOURCES = (1.80, 2.60, 0.02)
M3_GATE = (0.30, 3.30, 0.005)
WEAK_GATE = (2.00, 3.30, 0.005)


def characterise(corner):
    vdd = corner.vdd
    lines = [header(corner, f'M1 segment and stacks at {corner.name}'),
             f'vdd vdd 0 {vdd:g}', 'vg g 0 2.2', f'vgw gw 0 {vdd:g}', f'vw dw 0 {vdd - 0.2:g}',
             f'xw dw gw vdd vdd {PMOS} w={UNIT_W:g}u l={UNIT_L:g}u ng=1']
    columns = []
    for tune in VTUNES:
        mv = round(tune * 1000)
        lines += [f'vu{mv} du{mv} 0 {vdd - tune:g}',
                  f'xu{mv} du{mv} g vdd vdd {PMOS} w={UNIT_W:g}u l={UNIT_L:g}u ng=1']
        columns.append(f'i(vu{mv})')
        for count in CANDIDATES:
            lines.append(f'vn{count}_{mv} dn{count}_{mv} 0 {vdd - tune:g}')
            lines += stack_lines(f'n{count}_{mv}', f'dn{count}_{mv}', 'g', 'vdd', 'vdd', count)
            columns.append(f'i(vn{count}_{mv})')
    lines.append(control([
        'dc vg {:g} {:g} {:g}'.format(*GATE_SWEEP),
        'wrdata gate.txt ' + ' '.join(columns),
        'dc vgw {:g} {:g} {:g}'.format(*WEAK_GATE),
        'wrdata weak.txt i(vw)',
    ]))
    return Run(f'char_{corner.name}', '\n'.join(lines) + '\n', {}), ['sweep', *columns]


def characterise_m3(corner):
    # M3B with its source on the output and its body on vss
    lines = [header(corner, f'M3 with body effect at {corner.name}'), '.include sizes.spice', 'vg3 g3 0 1', 'vs3 s3 0 2',
             f'vd3 d3 0 {corner.vdd - VTUNES[2]:g}', 'xm3 d3 g3 s3 0 m3']
    lines.append(control(['dc vg3 {:g} {:g} {:g} vs3 {:g} {:g} {:g}'.format(*M3_GATE, *M3_SOURCES),
                          'wrdata m3.txt i(vd3)']))
    return Run(f'm3_{corner.name}', '\n'.join(lines) + '\n', {'sizes.spice': sizes_file(CANDIDATES[0])})


@dataclass
class Characterisation:
    corner: Corner
    gate: np.ndarray
    unit: dict             # tune -> drain current over the gate sweep
    stacks: dict           # (count, tune) -> drain current
    slope_factor: float
    m3_gate: np.ndarray
    m3_sources: np.ndarray
    m3_current: np.ndarray  # [source, gate]

    def current(self, count, tune, gate):
        return interpolate(self.gate, self.stacks[count, tune], gate)

    def beta(self, count, tune, gate):
        return self.gm(count, tune, gate) / tune

    def gm(self, count, tune, gate):
        current = self.stacks[count, tune] if count else self.unit[tune]
        return interpolate(self.gate, -np.gradient(current, self.gate), gate)

    def unit_beta(self, tune, gate):
        return self.gm(0, tune, gate) / tune

    def onset(self, count, gate):
        return weak_onset(self.slope_factor, self.beta(count, VTUNES[0], gate), self.corner.temp)

    def m3_vgs(self, current, source):
        # inf where M3 cannot carry the current with its gate below the supply
        sources = self.m3_sources
        if not sources[0] <= source <= sources[-1]:
            raise HandError(f'{self.corner.name}: M3 source {source:g} V lies outside its sweep')
        index = min(int(np.searchsorted(sources, source, side='right')) - 1, len(sources) - 2)
        gates = []
        for row in self.m3_current[index:index + 2]:
            if current <= row[0]:
                raise HandError(f'{self.corner.name}: M3 current {current:.3g} A lies below its sweep')
            if current >= row[-1]:
                return math.inf
            gates.append(np.interp(math.log(current), np.log(row), self.m3_gate))
        fraction = (source - sources[index]) / (sources[index + 1] - sources[index])
        return float(gates[0] + fraction * (gates[1] - gates[0])) - source


def interpolate(x, y, at):
    if not x[0] <= at <= x[-1]:
        raise HandError(f'{at:g} lies outside the sweep {x[0]:g} to {x[-1]:g}')
    return float(np.interp(at, x, y))


def parse_characterisation(corner, folder, m3_folder, columns):
    gate_rows = sweep_points(*GATE_SWEEP)
    table = read_table(folder / 'gate.txt', columns, gate_rows)
    gate = table[:, 0]
    unit, stacks = {}, {}
    column = 1
    for tune in VTUNES:
        unit[tune] = table[:, column]
        column += 1
        for count in CANDIDATES:
            stacks[count, tune] = table[:, column]
            column += 1
    for values in (*unit.values(), *stacks.values()):
        if np.any(values <= 0):
            raise HandError(f'{folder}: a drain current of M1 is not positive')

    weak = read_table(folder / 'weak.txt', ['sweep', 'i(vw)'], sweep_points(*WEAK_GATE))
    current = weak[:, 1]
    if np.any(current <= 0):
        raise HandError(f'{folder}: the weak-inversion sweep holds a current that is not positive')
    slope = -np.gradient(np.log(current), weak[:, 0])
    # the steepest point below a tenth of the strong-inversion current of the segment
    ut = corner.thermal_voltage
    beta = interpolate(gate, -np.gradient(unit[VTUNES[1]], gate), 2.2) / VTUNES[1]
    ceiling = 2 * 1.3 * beta * ut ** 2 / 10
    region = (current > 1e-14) & (current < ceiling)
    if region.sum() < 5:
        raise HandError(f'{folder}: too few weak-inversion points for the slope factor')
    index = np.argmax(np.where(region, slope, -np.inf))
    slope_factor = 1 / (ut * slope[index])

    m3_gate = np.arange(sweep_points(*M3_GATE)) * M3_GATE[2] + M3_GATE[0]
    m3_sources = np.arange(sweep_points(*M3_SOURCES)) * M3_SOURCES[2] + M3_SOURCES[0]
    m3 = read_table(m3_folder / 'm3.txt', ['sweep', 'i(vd3)'], len(m3_gate) * len(m3_sources))
    m3_current = -m3[:, 1].reshape(len(m3_sources), len(m3_gate))
    m3_current = np.maximum.accumulate(np.maximum(m3_current, 1e-18), axis=1)
    return Characterisation(corner, gate, unit, stacks, slope_factor, m3_gate, m3_sources, m3_current)


# CHOICE OF VAGND AND N

@dataclass
class Choice:
    vagnd: float
    segments: int
    window: tuple          # VAGND over which the chosen N meets every bound
    point: dict
    gm_margin: float
    table: dict            # count -> {corner: gm at 20 mV}
    swing: dict


def output_ceiling(char, current, tune):
    vdd = char.corner.vdd
    headroom = m2_saturation(char.slope_factor, char.corner.temp)
    lo, hi = char.m3_sources[0], char.m3_sources[-1]

    def excess(out):
        return vdd - tune - headroom - char.m3_vgs(current, out) - out

    if excess(lo) < 0:
        return lo
    if excess(hi) > 0:
        return hi
    for _ in range(60):
        middle = (lo + hi) / 2
        lo, hi = (middle, hi) if excess(middle) > 0 else (lo, middle)
    return lo


def relative_margin(values, low, high):
    return min((min(values) - low) / low, (high - max(values)) / high)


def choose_operating_point(chars, rows):
    # VAGND and N together: where the onset holds at every corner, the point whose smallest relative
    # margin (gm at 20 mV to either end, vdd_gm current, M2B headroom over the signal peak) is largest
    gm_row = rows['gm_20mV']
    idd_row = rows['idd_50mV']
    low, high, idd_max = gm_row['min'] * 1e-9, gm_row['max'] * 1e-9, idd_row['max'] * 1e-9
    grid = np.arange(sweep_points(*VAGND_GRID)) * VAGND_GRID[2] + VAGND_GRID[0]
    points = []
    for vagnd in grid:
        for count in CANDIDATES:
            gm = {name: char.gm(count, VTUNES[1], vagnd) for name, char in chars.items()}
            current = max(2 * char.current(count, VTUNES[2], vagnd) for char in chars.values())
            onset = min(char.current(count, VTUNES[0], vagnd + SIGNAL_PEAK) / char.onset(count, vagnd + SIGNAL_PEAK)
                        for char in chars.values())
            ceiling = min(output_ceiling(char, char.current(count, VTUNES[2], vagnd) * GAIN_B / (1 + GAIN_B),
                                         VTUNES[2]) for char in chars.values())
            gm_margin = relative_margin(list(gm.values()), low, high)
            idd_margin = (idd_max - current) / idd_max
            output_margin = (ceiling - vagnd - SIGNAL_PEAK) / SIGNAL_PEAK
            points.append(dict(vagnd=float(vagnd), count=count, gm=gm, gm_margin=gm_margin, idd=current,
                               idd_margin=idd_margin, output_margin=output_margin,
                               score=min(gm_margin, idd_margin, output_margin), onset=onset,
                               ceiling=ceiling, onset_ok=onset >= 1,
                               output_ok=vagnd + SIGNAL_PEAK <= ceiling))
    good = [p for p in points if p['onset_ok'] and p['output_ok'] and p['score'] >= 0]
    if not good:
        raise HandError('no VAGND between {:g} and {:g} V and no N meet the gm window, the current, the onset '
                        'and the output bound together'.format(VAGND_GRID[0], VAGND_GRID[1]))
    best = max(good, key=lambda p: (round(p['score'], 6), -p['count']))
    count = best['count']
    usable = sorted(p['vagnd'] for p in good if p['count'] == count)
    table = {n: next(p['gm'] for p in points if p['count'] == n and abs(p['vagnd'] - best['vagnd']) < 1e-9)
             for n in CANDIDATES}
    swing = section_two_swing(chars, count)
    return Choice(round(best['vagnd'], 3), count, (usable[0], usable[-1]), best, best['gm_margin'], table, swing)


def section_two_swing(chars, count):
    # signal bounds of the transconductor paper, Section II.B, at the worst corner
    input_high = {}
    for name, char in chars.items():
        ratio = np.array([char.current(count, VTUNES[0], gate) / char.onset(count, gate)
                          for gate in char.gate[2:-2]])
        ok = char.gate[2:-2][ratio >= 1]
        if not len(ok):
            raise HandError(f'{name}: M1 never reaches the weak-inversion onset in the sweep')
        input_high[name] = float(ok.max())
    output_low = {name: SATURATION_UT * char.corner.thermal_voltage for name, char in chars.items()}
    vmax_corner, vmax = worst(input_high)
    vmin_corner, vmin = worst(output_low, lowest=False)
    return dict(input_high=input_high, vmax=vmax, vmax_corner=vmax_corner, vmin=vmin, vmin_corner=vmin_corner,
                vagnd=(vmax + vmin) / 2, swing=(vmax - vmin) / 2)


# CORE RUNS

CORE_NODES = ('d1a', 'd1b', 'g3a', 'g3b', 's3a', 'iout', 'vc', 'vb')


def core_cases(vagnd):
    cases = []
    for tune in VTUNES:
        mv = round(tune * 1000)
        for label, step in (('bal', 0.0), ('up', GM_STEP), ('dn', -GM_STEP)):
            cases.append((f't{mv}{label}', tune, vagnd + step, vagnd, vagnd))
    for tune in (VTUNES[0], VTUNES[2]):
        mv = round(tune * 1000)
        for label, shift in (('hi', SIGNAL_PEAK), ('lo', -SIGNAL_PEAK)):
            level = vagnd + shift
            cases.append((f't{mv}{label}', tune, level, level, level))
    return cases


def core_run(corner, vagnd, segments, mismatch=False, seed=None, cases=None, name=None):
    cases = cases or core_cases(vagnd)
    body = [header(corner, f'gmcell core at {corner.name}', mismatch, seed),
            '.include sizes.spice', '.include core.cir', f'.param vagnd_level={vagnd:g}']
    steps = [f'alter vagnd dc = {vagnd:g}', f'alter vddgm dc = {corner.vdd:g}', f'alter vddb dc = {corner.vdd:g}']
    for label, tune, vinp, vinn, vout in cases:
        steps += [f'alter vtune dc = {corner.vdd - tune:.6g}', f'alter vinp dc = {vinp:.6g}',
                  f'alter vinn dc = {vinn:.6g}', f'alter vout dc = {vout:.6g}', 'op',
                  f'let {label}_io = i(vout)', f'let {label}_idd = -i(vddgm)', f'let {label}_id1g = i(vsense)',
                  f'print {label}_io {label}_idd {label}_id1g', f'echo "{label}_plot = $curplot"']
        steps += [f'let {label}_{node} = v({node})' for node in CORE_NODES]
        steps.append('print ' + ' '.join(f'{label}_{node}' for node in CORE_NODES))
    deck = '\n'.join(body) + '\n' + control(steps)
    return Run(name or f'core_{corner.name}', deck, {'sizes.spice': sizes_file(segments), 'core.cir': CORE.read_text()},
               seed, tolerant=True)


def parse_core(text, source, cases):
    # A failed op prints none of its values, or leaves the previous plot current
    values, unsolved, seen = {}, [], set()
    for label, *_ in cases:
        plots = re.findall(rf'^{label}_plot = (\S+)\s*$', text, re.MULTILINE)
        if len(plots) != 1:
            raise HandError(f'{source}: expected one line "{label}_plot = name", found {len(plots)}')
        if plots[0] in seen or not plots[0].startswith('op'):
            unsolved.append(label)
            continue
        seen.add(plots[0])
        names = [f'{label}_{q}' for q in ('io', 'idd', 'id1g', *CORE_NODES)]
        printed = [name for name in names if re.search(rf'^(?:\w+\.)?{name}\s*=', text, re.MULTILINE)]
        if not printed:
            unsolved.append(label)
            continue
        found = read_values(text, names, source)
        values[label] = {name.split('_', 1)[1]: value for name, value in found.items()}
        if values[label]['id1g'] < 1e-12:
            raise HandError(f'{source}: ID1G = {values[label]["id1g"]:.3g} A in case {label}, '
                            'the replica sits at its zero-current state')
    return values, unsolved


@dataclass
class CoreFigures:
    gm: dict               # tune -> S
    vsd1a: dict            # tune -> V
    vsd1b: dict
    idd: dict              # tune -> A
    id1g: dict
    ratio: float | None
    values: dict
    unsolved: list


def core_figures(values, vdd, unsolved=()):
    gm, vsd1a, vsd1b, idd, id1g = {}, {}, {}, {}, {}
    for tune in VTUNES:
        mv = round(tune * 1000)
        if f't{mv}up' in values and f't{mv}dn' in values:
            gm[tune] = (values[f't{mv}up']['io'] - values[f't{mv}dn']['io']) / (2 * GM_STEP)
            if gm[tune] <= 0:
                raise HandError(f'gm at {mv} mV is {gm[tune]:.3g} S, not positive')
        balanced = values.get(f't{mv}bal')
        if balanced:
            vsd1a[tune] = vdd - balanced['d1a']
            vsd1b[tune] = vdd - balanced['d1b']
            idd[tune] = balanced['idd']
            id1g[tune] = balanced['id1g']
    ratio = gm[VTUNES[2]] / gm[VTUNES[0]] if VTUNES[0] in gm and VTUNES[2] in gm else None
    return CoreFigures(gm, vsd1a, vsd1b, idd, id1g, ratio, values, list(unsolved))


def headrooms(values, vdd, temp, slope_factor):
    ut = thermal_voltage(temp)
    need_m2 = m2_saturation(slope_factor, temp)
    need = SATURATION_UT * ut
    rows = []
    for label in ('t10hi', 't10lo', 't50hi', 't50lo'):
        if label not in values:
            continue
        v = values[label]
        rows += [
            ('M2A', 'VSD', v['d1a'] - v['g3a'], need_m2, label),
            ('M2B', 'VSD', v['d1b'] - v['g3b'], need_m2, label),
            ('M3A', 'VDS', v['d1a'] - v['s3a'], need, label),
            ('M3B', 'VDS', v['d1b'] - v['iout'], need, label),
            ('M4A', 'VDS', v['s3a'], need, label),
            ('M4B', 'VDS', v['iout'], need, label),
            ('M5A', 'VDS', v['g3a'], need, label),
            ('M5B', 'VDS', v['g3b'], need, label),
            ('M2A', 'VSG', v['d1a'] - v['vc'], None, label),
            ('M1A', 'VSD', vdd - v['d1a'], None, label),
        ]
    return rows


# DEVICE RUNS AT THE OPERATING POINT

def device_run(corner, vagnd, segments, currents, name):
    # currents: key -> (subckt, is_pmos, drain current, drain voltage)
    vdd = corner.vdd
    lines = [header(corner, f'devices at {corner.name}'), '.include sizes.spice', f'vdd vdd 0 {vdd:g}',
             f'vgm1 gm1 0 dc {vagnd:g} ac 1', f'vdm1 dm1 0 {vdd - VTUNES[1]:g}',
             'xm1 dm1 gm1 vdd vdd m1', 'hm1 nm1 0 vdm1 1']
    for key, (subckt, pmos, current, drain) in currents.items():
        if pmos:
            lines += [f'i{key} g{key} 0 {current:.6g}', f'xd{key} g{key} g{key} vdd vdd {subckt}',
                      f'xm{key} md{key} mg{key} vdd vdd {subckt}']
        else:
            lines += [f'i{key} vdd g{key} {current:.6g}', f'xd{key} g{key} g{key} 0 0 {subckt}',
                      f'xm{key} md{key} mg{key} 0 0 {subckt}']
        lines += [f'vg{key} mg{key} 0 dc 0 ac 1', f'vd{key} md{key} 0 {drain:g}', f'h{key} n{key} 0 vd{key} 1']

    # The measured copy takes the gate voltage of its diode, then steps of 1 mV give gm and gds.
    # A vector lives only in the plot of its analysis, so every step is set from the present one.
    keys = list(currents)
    steps = ['op'] + [f'let {key}_vg = v(g{key})' for key in keys] + [f'alter vg{key} dc = {key}_vg' for key in keys]
    steps += ['print ' + ' '.join(f'{key}_vg' for key in keys), 'op', 'let m1_i0 = i(vdm1)']
    for key in keys:
        sign = '' if currents[key][1] else '-'
        steps.append(f'let {key}_i0 = {sign}i(vd{key})')
    steps.append('print m1_i0 ' + ' '.join(f'{key}_i0' for key in keys))
    steps.append(f'alter vgm1 dc = {vagnd - 1e-3:g}')
    for key in keys:
        step = -1e-3 if currents[key][1] else 1e-3
        steps += [f'let {key}_step = v(mg{key}) + {step:g}', f'alter vg{key} dc = {key}_step']
    steps += ['op', 'let m1_i1 = i(vdm1)']
    for key in keys:
        sign = '' if currents[key][1] else '-'
        steps.append(f'let {key}_i1 = {sign}i(vd{key})')
    steps.append('print m1_i1 ' + ' '.join(f'{key}_i1' for key in keys))
    for key in keys:
        step = -1e-3 if currents[key][1] else 1e-3
        steps += [f'let {key}_back = v(mg{key}) - {step:g}', f'alter vg{key} dc = {key}_back']
    steps += [f'alter vgm1 dc = {vagnd:g}', f'alter vdm1 dc = {vdd - VTUNES[1] - 1e-3:g}', 'op',
              'let m1_i2 = i(vdm1)', 'print m1_i2', f'alter vdm1 dc = {vdd - VTUNES[1]:g}', 'op']
    noises = [('m1', 'nm1', 'vgm1')] + [(key, f'n{key}', f'vg{key}') for key in keys]
    for key, node, source in noises:
        steps += [f'noise v({node}) {source} dec 10 0.1 10', 'setplot previous',
                  f'let {key}_s01 = onoise_spectrum[0]^2', f'let {key}_s1 = onoise_spectrum[10]^2',
                  f'let {key}_f01 = frequency[0]', f'let {key}_f1 = frequency[10]',
                  f'print {key}_s01 {key}_s1 {key}_f01 {key}_f1']
    deck = '\n'.join(lines) + '\n' + control(steps)
    return Run(name, deck, {'sizes.spice': sizes_file(segments)})


def parse_devices(text, source, keys):
    found = {}
    m1 = read_values(text, ['m1_i0', 'm1_i1', 'm1_i2'], source)
    found['m1'] = dict(id=m1['m1_i0'], gm=(m1['m1_i1'] - m1['m1_i0']) / 1e-3,
                       gds=(m1['m1_i2'] - m1['m1_i0']) / 1e-3)
    for key in keys:
        values = read_values(text, [f'{key}_vg', f'{key}_i0', f'{key}_i1'], source)
        found[key] = dict(vg=values[f'{key}_vg'], id=values[f'{key}_i0'],
                          gm=(values[f'{key}_i1'] - values[f'{key}_i0']) / 1e-3)
    for key in ('m1', *keys):
        values = read_values(text, [f'{key}_s01', f'{key}_s1', f'{key}_f01', f'{key}_f1'], source)
        flicker, floor = flicker_and_floor(values[f'{key}_s01'], values[f'{key}_s1'],
                                           values[f'{key}_f01'], values[f'{key}_f1'])
        found[key].update(flicker=flicker, floor=floor)
    for key, device in found.items():
        if device['id'] <= 0 or device['gm'] <= 0:
            raise HandError(f'{source}: {key} has ID = {device["id"]:.3g} A and gm = {device["gm"]:.3g} S')
    return found


def flicker_and_floor(low, high, f_low, f_high):
    # S(f) = A / f + B through two points of the drain-current spectrum
    if not (f_low > 0 and f_high > f_low):
        raise HandError(f'noise frequencies {f_low:g} and {f_high:g} Hz are not two rising points')
    flicker = (low - high) / (1 / f_low - 1 / f_high)
    floor = high - flicker / f_high
    return flicker, floor


# NOISE

def noise_terms(temp, m1, m2, m4, m5):
    # densities per half: each entry (flicker A in V2, thermal in V2/Hz) at the input
    kt4 = 4 * BOLTZMANN * (temp + 273.15)
    gm1, gds1 = m1['gm'], m1['gds']
    k2, k4, k5 = gds1 / gm1, 1 / gm1, 1 / gm1
    ut = thermal_voltage(temp)
    terms = {}
    terms['M1'] = (m1['flicker'] / gm1 ** 2, kt4 * gds1 / gm1 ** 2)
    n2 = m2['id'] / (ut * m2['gm'])
    terms['M2'] = (k2 ** 2 * m2['flicker'] / m2['gm'] ** 2, k2 ** 2 * kt4 * (n2 / 2) * m2['gm'] / m2['gm'] ** 2)
    n4 = m4['id'] / (ut * m4['gm'])
    terms['M4'] = (k4 ** 2 * m4['flicker'], k4 ** 2 * kt4 * (n4 / 2) * m4['gm'])
    n5 = m5['id'] / (ut * m5['gm'])
    terms['M5'] = (k5 ** 2 * m5['flicker'], k5 ** 2 * kt4 * (n5 / 2) * m5['gm'])
    return dict(k2=k2, k3=0.0, k4=k4, k5=k5, terms=terms)


def noise_run(corner, vagnd, segments):
    body = [header(corner, f'gmcell core noise at {corner.name}'), '.include sizes.spice', '.include core.cir',
            'hout nout 0 vout 1']
    steps = [f'alter vagnd dc = {vagnd:g}', f'alter vinp dc = {vagnd:g}', f'alter vinn dc = {vagnd:g}',
             f'alter vout dc = {vagnd:g}', f'alter vtune dc = {corner.vdd - VTUNES[1]:.6g}',
             f'alter vinp ac = 1', 'noise v(nout) vinp dec 20 0.1 10',
             'let vn_total = noise2.inoise_total', 'print vn_total']
    deck = '\n'.join(body) + '\n' + control(steps)
    return Run(f'noise_{corner.name}', deck, {'sizes.spice': sizes_file(segments), 'core.cir': CORE.read_text()})


# MISMATCH

def offset_terms(table, gm_per_current, kit_mismatch):
    # sigma of VSD1 error from each pair of devices, as (sensitivity, sigma in V)
    def pair_sigma(device, gm_over_id):
        vt = kit_mismatch[device.model]['vt'] / math.sqrt(device.area)
        beta = kit_mismatch[device.model]['beta'] / math.sqrt(device.area)
        return math.sqrt(2) * math.hypot(vt, beta / gm_over_id)

    gm_in = gm_per_current['ms1'] * SERVO_TAIL / 2
    gm_src = gm_per_current['ms3'] * (SERVO_TAIL / 2 + SERVO_FOLD)
    gm_mirror = gm_per_current['ms5'] * SERVO_FOLD
    terms = {
        'servo input pair MS1A/MS1B': (1.0, pair_sigma(table['MS1A'], gm_per_current['ms1'])),
        'servo folding sources MS3A/MS3B': (gm_src / gm_in, pair_sigma(table['MS3A'], gm_per_current['ms3'])),
        'servo mirror MS5A/MS5B': (gm_mirror / gm_in, pair_sigma(table['MS5A'], gm_per_current['ms5'])),
        'M2G against M2A/M2B': (1.0, pair_sigma(table['M2A'], gm_per_current['m2'])),
        'M5G against M5A/M5B': (gm_per_current['m5'] / gm_per_current['m2'],
                                pair_sigma(table['M5A'], gm_per_current['m5'])),
        'M1G against M1A/M1B': (0.0, pair_sigma(table['M1A'], gm_per_current['m1'])),
        'M4G against M5A/M5B': (0.0, pair_sigma(table['M4G'], gm_per_current['m5'])),
    }
    return terms


def offset_total(terms):
    return math.sqrt(sum((sensitivity * sigma) ** 2 for sensitivity, sigma in terms.values()))


def read_kit_mismatch(pdk_root):
    # delvto_mm in V um and factuo_mm as a fraction times um, both over sqrt(W L)
    path = Path(pdk_root) / KIT / 'libs.tech' / 'ngspice' / 'models' / 'sg13g2_moshv_mismatch.lib'
    try:
        text = path.read_text()
    except OSError as error:
        raise HandError(f'cannot read the kit mismatch file {path}: {error}') from error
    found = {}
    for model, prefix in ((NMOS, 'sg13g2_hv_nmos'), (PMOS, 'sg13g2_hv_pmos')):
        values = {}
        for key, name in (('vt', 'delvto_mm'), ('beta', 'factuo_mm')):
            match = re.search(rf'^\.param\s+{prefix}_{name}\s*=\s*({NUMBER})\s*$', text, re.MULTILINE)
            if not match:
                raise HandError(f'{path} has no {prefix}_{name}')
            values[key] = float(match.group(1))
        found[model] = values
    return found


def read_pmos_oxide(pdk_root):
    path = Path(pdk_root) / KIT / 'libs.tech' / 'ngspice' / 'models' / 'sg13g2_moshv_parm.lib'
    try:
        text = path.read_text()
    except OSError as error:
        raise HandError(f'cannot read {path}: {error}') from error
    start = text.find('.model sg13g2_hv_pmos_psp ')
    if start < 0:
        raise HandError(f'{path} has no model sg13g2_hv_pmos_psp')
    pmos = text[start:]
    toxo = re.search(rf"toxo\s*=\s*'({NUMBER})\*sg13g2_hv_pmos_toxo'", pmos)
    uo = re.search(rf'\buo\s*=\s*({NUMBER})', pmos)
    if not toxo or not uo:
        raise HandError(f'{path}: no toxo or uo for sg13_hv_pmos')
    return float(toxo.group(1)), float(uo.group(1))


# VB, VC AND THE ENABLE PATH

def vb_run(corner, segments, diode_current):
    lines = [header(corner, f'VB node at {corner.name}'), '.include sizes.spice', f'vdd vdd 0 {corner.vdd:g}',
             f'i4g vdd vb dc {diode_current:.6g} ac 1',
             f'istep vdd vb pwl(0 0 1m 0 1.001m {0.01 * diode_current:.6g})',
             'xm4g vb vb 0 0 m4g', 'vd5 d5 0 1', 'xm5g d5 vb 0 0 m5', 'xm5a d5 vb 0 0 m5', 'xm5b d5 vb 0 0 m5']
    steps = ['op', 'let vb_dc = v(vb)', 'print vb_dc', 'ac dec 10 0.001 1e4',
             'let conductance = real(1 / v(vb))', 'let capacitance = imag(1 / v(vb)) / (2 * pi * real(frequency))',
             'wrdata ac.txt conductance capacitance', 'tran 10u 40m', 'wrdata tran.txt v(vb)']
    return Run(f'vb_{corner.name}', '\n'.join(lines) + '\n' + control(steps), {'sizes.spice': sizes_file(segments)})


def parse_vb(folder, text):
    vb = read_values(text, ['vb_dc'], folder)['vb_dc']
    ac = read_table(folder / 'ac.txt', ['frequency', 'conductance', 'capacitance'], sweep_points(-3, 4, 0.1))
    conductance = ac[0, 1]
    capacitive = ac[:, 2][ac[:, 2] * 2 * np.pi * ac[:, 0] > 10 * ac[:, 1]]
    if conductance <= 0 or not len(capacitive):
        raise HandError(f'{folder}/ac.txt: no conductance or no capacitive range at VB')
    capacitance = float(np.median(capacitive))
    tran = read_table(folder / 'tran.txt', ['time', 'v(vb)'], None)
    time, voltage = tran[:, 0], tran[:, 1]
    start = np.interp(0.99e-3, time, voltage)
    final = voltage[-1]
    if abs(final - start) < 1e-6:
        raise HandError(f'{folder}/tran.txt: VB did not move on the current step')
    target = start + (1 - math.exp(-1)) * (final - start)
    after = (time > 1e-3) & (np.sign(final - start) * (voltage - target) >= 0)
    if not after.any():
        raise HandError(f'{folder}/tran.txt: VB never reached 63 % of its step')
    return dict(vb=vb, conductance=conductance, capacitance=capacitance,
                tau_hand=capacitance / conductance, tau_step=float(time[after][0]) - 1.001e-3)


def charge_run(corner, segments, final, drain, tune):
    source = corner.vdd - tune
    lines = [header(corner, f'VC charge at {corner.name}'), '.include sizes.spice', f'vdd vdd 0 {corner.vdd:g}',
             f'vs2 s2 0 {source:g}', f'vd2 d2 0 {drain:g}',
             f'vdown down 0 pwl(0 {corner.vdd:g} 10u {corner.vdd:g} 110u {final:g} 200u {final:g})',
             f'vup up 0 pwl(0 0 10u 0 110u {final:g} 200u {final:g})']
    for tag in ('a', 'b', 'g'):
        lines += [f'xd{tag} d2 down s2 vdd m2', f'xu{tag} d2 up s2 vdd m2']
    steps = ['tran 0.1u 200u', 'let qdown = integ(i(vdown))', 'let qup = integ(i(vup))',
             'let q_down = abs(qdown[length(qdown) - 1])', 'let q_up = abs(qup[length(qup) - 1])',
             'print q_down q_up']
    return Run(f'charge_{corner.name}', '\n'.join(lines) + '\n' + control(steps),
               {'sizes.spice': sizes_file(segments)})


def enable_run(corner, segments):
    vdd = corner.vdd
    lines = [header(corner, f'enable inverter at {corner.name}'), '.include sizes.spice',
             f'vdd vdd 0 {vdd:g}', 'vin in 0 0', 'xp out in vdd vdd me1', 'xn out in 0 0 me2',
             f'vslow vdds 0 {vdd:g}', f'vins ins 0 pwl(0 0 1m 0 11m {vdd:g})',
             'xps outs ins vdds vdds me1', 'xns outs ins 0 0 me2',
             f'vfast vddf 0 {vdd:g}', f'vinf inf 0 pwl(0 0 1m 0 1.001m {vdd:g} 2m {vdd:g} 2.001m 0)',
             'xpf outf inf vddf vddf me1', 'xnf outf inf 0 0 me2']
    steps = [f'dc vin 0 {vdd:g} 0.002', 'let crossover = vecmax(-i(vdd))', 'print crossover',
             'tran 1u 12m', 'let quasi_static = vecmax(-i(vslow))', 'let edge_peak = vecmax(abs(i(vfast)))',
             'print quasi_static edge_peak']
    return Run(f'enable_{corner.name}', '\n'.join(lines) + '\n' + control(steps),
               {'sizes.spice': sizes_file(segments)})


# SIZING RUN

def device_currents(ib, vdd):
    return {
        'm2': ('m2', True, ib, 1.2),
        'm4': ('m4', False, GAIN_B * ib, 0.6),
        'm5': ('m5', False, ib, 1.2),
        'ms1': ('ms1', False, SERVO_TAIL / 2, 1.0),
        'ms3': ('ms3', True, SERVO_TAIL / 2 + SERVO_FOLD, vdd - 0.3),
        'ms5': ('ms5', False, SERVO_FOLD, 0.5),
    }


def size(build, jobs):
    corners, rows = read_limits()
    by_name = {corner.name: corner for corner in corners}
    if 'tt_27' not in by_name or 'ff_0' not in by_name or 'ss_0' not in by_name:
        raise HandError('the limits file lacks tt_27, ss_0 or ff_0')
    typical = by_name['tt_27']
    pdk_root = Path(os.environ.get('PDK_ROOT', '/opt/pdk'))
    mismatch = read_kit_mismatch(pdk_root)
    toxo, uo = read_pmos_oxide(pdk_root)
    runs = 0

    # characterisation of M1, then VAGND and N
    jobs_list, columns = [], {}
    for corner in corners:
        run, names = characterise(corner)
        jobs_list += [run, characterise_m3(corner)]
        columns[corner.name] = names
    out = run_all(jobs_list, build, jobs)
    runs += len(jobs_list)
    chars = {corner.name: parse_characterisation(corner, out[f'char_{corner.name}'][1],
                                                 out[f'm3_{corner.name}'][1], columns[corner.name])
             for corner in corners}
    choice = choose_operating_point(chars, rows)
    vagnd, count = choice.vagnd, choice.segments
    table = sizes(count)
    ib = {name: char.current(count, VTUNES[0], vagnd) / (1 + GAIN_B) for name, char in chars.items()}
    low_corner, low_ib = worst(ib)
    ib_typical = chars['tt_27'].current(count, VTUNES[1], vagnd) / (1 + GAIN_B)
    currents = device_currents(ib_typical, typical.vdd)

    # core, noise, devices, mismatch and enable path
    second = [core_run(corner, vagnd, count) for corner in corners if corner.name not in UNSOLVED]
    second.append(noise_run(typical, vagnd, count))
    second.append(device_run(typical, vagnd, count, currents, 'devices_tt_27'))
    mc_cases = [('t10bal', VTUNES[0], vagnd, vagnd, vagnd)]
    second += [core_run(typical, vagnd, count, mismatch=True, seed=MC_SEED + sample, cases=mc_cases,
                        name=f'mc_{sample:02d}') for sample in range(MC_SAMPLES)]
    second.append(enable_run(by_name['ff_0'], count))
    out.update(run_all(second, build, jobs))
    runs += len(second)
    cores = {}
    for corner in corners:
        if corner.name in UNSOLVED:
            continue
        text, folder = out[f'core_{corner.name}']
        cases = core_cases(vagnd)
        values, unsolved = parse_core(text, folder, cases)
        cores[corner.name] = core_figures(values, corner.vdd, unsolved)
    noise_sim = read_values(out['noise_tt_27'][0], ['vn_total'], out['noise_tt_27'][1])['vn_total']
    devices = parse_devices(out['devices_tt_27'][0], out['devices_tt_27'][1], list(currents))
    samples = []
    for sample in range(MC_SAMPLES):
        text, folder = out[f'mc_{sample:02d}']
        values, unsolved = parse_core(text, folder, mc_cases)
        if unsolved:
            raise HandError(f'{folder}: no operating point in the mismatch sample')
        values = values['t10bal']
        samples.append((typical.vdd - values['d1a'] - VTUNES[0], typical.vdd - values['d1b'] - VTUNES[0]))
    enable = read_values(out['enable_ff_0'][0], ['crossover', 'quasi_static', 'edge_peak'], out['enable_ff_0'][1])

    # VB at the lowest-IB corner and the charge on VC
    balanced = cores['tt_27'].values['t20bal']
    third = [vb_run(by_name[low_corner], count, GAIN_B * low_ib),
             charge_run(typical, count, balanced['vc'], balanced['g3a'], VTUNES[1])]
    out.update(run_all(third, build, jobs))
    runs += len(third)
    vb = parse_vb(out[f'vb_{low_corner}'][1], out[f'vb_{low_corner}'][0])
    charge = read_values(out['charge_tt_27'][0], ['q_down', 'q_up'], out['charge_tt_27'][1])

    return dict(corners=corners, rows=rows, chars=chars, choice=choice, table=table, cores=cores,
                noise_sim=noise_sim, devices=devices, samples=samples, enable=enable, vb=vb, charge=charge,
                low_corner=low_corner, low_ib=low_ib, ib_typical=ib_typical, mismatch=mismatch,
                toxo=toxo, uo=uo, runs=runs, typical=typical, by_name=by_name)


# REPORT

def fmt(value, digits=3):
    return f'{value:.{digits}g}'


def markdown_table(head, body):
    lines = ['| ' + ' | '.join(head) + ' |', '|' + '---|' * len(head)]
    lines += ['| ' + ' | '.join(str(cell) for cell in row) + ' |' for row in body]
    return '\n'.join(lines)


def analyse(result):
    corners, rows, chars = result['corners'], result['rows'], result['chars']
    choice, table, cores = result['choice'], result['table'], result['cores']
    vagnd, count = choice.vagnd, choice.segments
    typical = result['typical']
    gm_row, ratio_row, idd_row, noise_row = rows['gm_20mV'], rows['gm_ratio'], rows['idd_50mV'], rows['noise']
    figures = {}

    # beta1 and gm
    gm20 = {c.name: chars[c.name].gm(count, VTUNES[1], vagnd) for c in corners}

    # onset
    onset = {}
    for c in corners:
        char = chars[c.name]
        at_peak = vagnd + SIGNAL_PEAK
        onset[c.name] = dict(n=char.slope_factor, ilim=char.onset(count, vagnd),
                             id1=char.current(count, VTUNES[0], vagnd),
                             id1_peak=char.current(count, VTUNES[0], at_peak),
                             ilim_peak=char.onset(count, at_peak))
    figures['onset'] = onset
    figures['onset_worst'] = worst({name: v['id1_peak'] / v['ilim_peak'] for name, v in onset.items()})

    # supply current
    idd_hand = {c.name: 2 * chars[c.name].current(count, VTUNES[2], vagnd) for c in corners}
    solved = [c for c in corners if c.name in cores]
    idd_core = {c.name: cores[c.name].idd[VTUNES[2]] for c in solved if VTUNES[2] in cores[c.name].idd}

    # headroom
    heads = []
    for c in solved:
        for device, quantity, value, need, case in headrooms(cores[c.name].values, c.vdd, c.temp,
                                                              chars[c.name].slope_factor):
            heads.append((device, quantity, value, need, case, c.name))
    figures['headrooms'] = heads

    # noise
    devices = result['devices']
    noise = noise_terms(typical.temp, devices['m1'], devices['m2'], devices['m4'], devices['m5'])
    totals = {name: 2 * band_noise(*term) for name, term in noise['terms'].items()}
    noise['totals'] = totals
    noise['rms'] = math.sqrt(sum(totals.values()))
    noise['dominant'] = worst(totals, lowest=False)[0]
    figures['noise'] = noise

    # offset
    gm_per_current = {key: devices[key]['gm'] / devices[key]['id'] for key in devices}
    terms = offset_terms(table, gm_per_current, result['mismatch'])
    sigma = offset_total(terms)
    extreme = expected_extreme(MC_SAMPLES)
    subset = math.sqrt(sum((s * v) ** 2 for name, (s, v) in terms.items() if name.startswith(('M2G', 'M5G'))))
    samples = np.array(result['samples'])
    mc_sigma = float(np.std(samples[:, 0], ddof=1))
    windows = {}
    for c in solved:
        if cores[c.name].ratio is None or VTUNES[0] not in cores[c.name].vsd1a:
            continue
        ratio = cores[c.name].ratio
        systematic = cores[c.name].vsd1a[VTUNES[0]] - VTUNES[0]
        low = ratio_error(ratio, ratio_row['max'])
        high = ratio_error(ratio, ratio_row['min'])
        windows[c.name] = dict(ratio=ratio, systematic=systematic, low=low, high=high)
    narrow = worst({name: min(-w['low'], w['high']) for name, w in windows.items()})
    spend = {name: abs(w['systematic']) + SERVO_SYSTEMATIC + 3 * sigma for name, w in windows.items()}
    window_margins = {name: min(-w['low'], w['high']) - spend[name] for name, w in windows.items()}
    figures['offset'] = dict(terms=terms, sigma=sigma, extreme=extreme, subset=subset, mc_sigma=mc_sigma,
                             mc_max=float(np.max(np.abs(samples[:, 0]))), windows=windows, narrow=narrow,
                             window_worst=worst(window_margins), spend=spend)

    # cross-checks
    checks = []
    core = cores['tt_27']
    beta = chars['tt_27'].beta(count, VTUNES[1], vagnd)
    hand_gm = beta * core.vsd1a[VTUNES[1]]
    ratio, ok = agreement(hand_gm, core.gm[VTUNES[1]], GM_AGREEMENT)
    checks.append(('gm at 20 mV, tt_27', f'beta1 x VSD1 = {fmt(hand_gm * 1e9)} nA/V',
                   f'core gm = {fmt(core.gm[VTUNES[1]] * 1e9)} nA/V', ratio, GM_AGREEMENT, ok))
    ratio, ok = agreement(idd_hand['tt_27'], idd_core['tt_27'], CURRENT_AGREEMENT)
    checks.append(('vdd_gm current at 50 mV, tt_27', f'2 x ID1 = {fmt(idd_hand["tt_27"] * 1e9)} nA',
                   f'core = {fmt(idd_core["tt_27"] * 1e9)} nA', ratio, CURRENT_AGREEMENT, ok))
    ratio, ok = agreement(noise['rms'], result['noise_sim'], NOISE_AGREEMENT)
    checks.append(('input noise 0.1 to 10 Hz, tt_27', f'{fmt(noise["rms"] * 1e6)} uVrms',
                   f'core .noise = {fmt(result["noise_sim"] * 1e6)} uVrms', ratio, NOISE_AGREEMENT, ok))
    ratio, ok = agreement(subset, mc_sigma, OFFSET_AGREEMENT)
    checks.append(('VSD1A error, M2 and M5 terms, tt_27', f'{fmt(subset * 1e3)} mV one sigma',
                   f'{MC_SAMPLES} samples = {fmt(mc_sigma * 1e3)} mV', ratio, OFFSET_AGREEMENT, ok))
    vb = result['vb']
    ratio, ok = agreement(vb['tau_hand'], vb['tau_step'], TAU_AGREEMENT)
    checks.append((f'VB time constant, {result["low_corner"]}', f'C / g = {fmt(vb["tau_hand"] * 1e3)} ms',
                   f'1 % step = {fmt(vb["tau_step"] * 1e3)} ms', ratio, TAU_AGREEMENT, ok))
    # the channel holds charge only while VSG2 > |VT|, with VT = VSG1 - VGO1 of the M1 stack
    gate_area = 3 * table['M2A'].area * 1e-12
    cox = EPSILON_OX / result['toxo']
    char = chars['tt_27']
    overdrive = (char.current(count, VTUNES[0], vagnd) / (char.beta(count, VTUNES[0], vagnd) * VTUNES[0])
                 + VTUNES[0] / 2)
    threshold = typical.vdd - vagnd - overdrive
    q_hand = cox * gate_area * (typical.vdd - VTUNES[1] - threshold)
    figures['threshold'] = threshold
    ratio, ok = agreement(q_hand, result['charge']['q_up'], CHARGE_AGREEMENT)
    checks.append(('charge of VC from vss, tt_27', f'3 W L Cox (VS2 - VT) = {fmt(q_hand * 1e12)} pC',
                   f'ramp = {fmt(result["charge"]["q_up"] * 1e12)} pC', ratio, CHARGE_AGREEMENT, ok))
    enable = result['enable']
    ratio, ok = agreement(enable['crossover'], enable['quasi_static'], CROSSOVER_AGREEMENT)
    checks.append(('enable crossover, ff_0', f'DC sweep = {fmt(enable["crossover"] * 1e9)} nA',
                   f'10 ms ramp = {fmt(enable["quasi_static"] * 1e9)} nA', ratio, CROSSOVER_AGREEMENT, ok))
    figures['checks'] = checks
    figures['idd_hand'], figures['idd_core'] = idd_hand, idd_core

    # misses against the limits
    misses = [f'{name}: {reason}' for name, reason in UNSOLVED.items()]
    misses += [f'{name}: ngspice finds no operating point of the core deck in case(s) {", ".join(core.unsolved)}'
               for name, core in cores.items() if core.unsolved]
    misses += limit_misses('gm at 20 mV', {name: value * 1e9 for name, value in gm20.items()},
                           gm_row['min'], gm_row['max'], 'nA/V')
    misses += limit_misses('vdd_gm current at 50 mV', {name: value * 1e9 for name, value in idd_core.items()},
                           None, idd_row['max'], 'nA')
    misses += limit_misses('ID1 over Ilim at the upper input peak, 10 mV',
                           {name: v['id1_peak'] / v['ilim_peak'] for name, v in onset.items()}, 1.0, None, '')
    misses += limit_misses('input noise', {typical.name: noise['rms'] * 1e6}, None, noise_row['max'], 'uVrms')
    misses += limit_misses('offset of the replica path, one sigma', {typical.name: sigma * 1e3}, None,
                           OFFSET_BUDGET * 1e3, 'mV')
    misses += limit_misses('gm ratio window less its spend', {n: m * 1e3 for n, m in window_margins.items()},
                           0.0, None, 'mV')
    for device, quantity, value, need, case, corner in heads:
        if need is not None and value < need:
            misses.append(f'{quantity} of {device} is {fmt(value * 1e3)} mV against {fmt(need * 1e3)} mV '
                          f'at {corner}, case {case}')
    figures['misses'] = misses
    return figures


CASE_WORDS = {'t10hi': '10 mV, +100 mV', 't10lo': '10 mV, -100 mV', 't50hi': '50 mV, +100 mV',
              't50lo': '50 mV, -100 mV'}


def report(result, figures, command):
    corners, chars, choice = result['corners'], result['chars'], result['choice']
    table, cores = result['table'], result['cores']
    vagnd, count = choice.vagnd, choice.segments
    rows = result['rows']
    gm_low, gm_high = rows['gm_20mV']['min'], rows['gm_20mV']['max']
    lines = []
    add = lines.append

    add('# Hand sizing of gmcell')
    add('')
    add(f'This report is generated. `{command}` wrote it on {datetime.date.today().isoformat()} from '
        f'{result["runs"]} ngspice runs of its own (design/gmcell/hand.py, one thread a run, folders under '
        'build/hand/). Every figure comes from those runs, and a figure marked "hand" is a calculation on '
        'simulated device values.')
    add('')
    add(f'The transconductor works at VAGND = {vagnd:.2f} V with M1 built from {count} segments of '
        f'sg13_hv_pmos {UNIT_W:g} um x {UNIT_L:g} um ({count * UNIT_L:g} um in all). The replica bias uses '
        f'B = {GAIN_B:g}, so IB = ID1G / {1 + GAIN_B:g}. The core runs use design/gmcell/core.cir, which '
        'holds the transconductor with an ideal servo on VC and a current-controlled IB. No cell of the '
        'block was simulated here.')
    add('')
    if figures['misses']:
        add('The following figures miss their limit or budget:')
        add('')
        for miss in figures['misses']:
            add(f'- {miss}')
    else:
        add('Every figure below meets its limit or budget.')
    add('')

    add('## beta1 and gm')
    add('')
    toxo, uo = result['toxo'], result['uo']
    cox = EPSILON_OX / toxo
    unit_typical = chars['tt_27'].unit_beta(VTUNES[1], vagnd)
    add(f'beta1 is gm / VSD from a DC sweep of the gate at VSG = {typical_vsg(result):.2f} V, with gm taken '
        'as the slope of the drain current against the gate. The unit segment at tt_27 and 20 mV gives '
        f'mu Cox = {fmt(unit_typical * UNIT_L / UNIT_W * 1e6)} uA/V2, while the model card (uo = {uo:g} m2/Vs, '
        f'toxo = {toxo * 1e9:.4g} nm) gives {fmt(uo * cox * 1e6)} uA/V2.')
    add('')
    body = []
    for c in corners:
        char = chars[c.name]
        body.append([c.name] + [fmt(char.unit_beta(t, vagnd) * 1e6, 4) for t in VTUNES]
                    + [fmt(char.beta(count, t, vagnd) * 1e9, 4) for t in VTUNES]
                    + [fmt(char.gm(count, t, vagnd) * 1e9, 4) for t in VTUNES])
    add(markdown_table(['corner', 'unit beta 10 mV (uA/V2)', '20 mV', '50 mV',
                        f'M1 ({count} segments) beta 10 mV (nA/V2)', '20 mV', '50 mV',
                        'gm 10 mV (nA/V)', '20 mV', '50 mV'], body))
    add('')
    add(f'The count is chosen among multiples of four so that gm at 20 mV sits as far inside '
        f'{gm_low:g} to {gm_high:g} nA/V as it can at every corner.')
    add('')
    body = []
    for n in CANDIDATES:
        values = choice.table[n]
        low_name, low_value = worst(values)
        high_name, high_value = worst(values, lowest=False)
        body.append([n, f'{low_value * 1e9:.3f} ({low_name})', f'{high_value * 1e9:.3f} ({high_name})',
                     f'{low_value * 1e9 - gm_low:+.3f}', f'{gm_high - high_value * 1e9:+.3f}',
                     'chosen' if n == count else ''])
    add(markdown_table(['N', 'lowest gm at 20 mV (nA/V)', 'highest', 'margin to min', 'margin to max', ''],
                       body))
    add('')

    add('## Weak-inversion onset')
    add('')
    add('Ilim = 2 n beta1 UT^2 of Section III of the transconductor paper, with n from the steepest '
        'subthreshold slope of the unit segment at VSD = 0.2 V and beta1 of the M1 stack at 10 mV. ID1 is '
        'taken at VTUNE = 10 mV, at VAGND and at the input\'s upper peak.')
    add('')
    body = []
    for c in corners:
        o = figures['onset'][c.name]
        body.append([c.name, f'{o["n"]:.3f}', fmt(o['ilim'] * 1e12), fmt(o['id1'] * 1e12),
                     f'{o["id1"] / o["ilim"]:.2f}', fmt(o['id1_peak'] * 1e12), f'{o["id1_peak"] / o["ilim_peak"]:.2f}'])
    add(markdown_table(['corner', 'n', 'Ilim (pA)', 'ID1 at VAGND (pA)', 'ratio',
                        f'ID1 at VAGND + {SIGNAL_PEAK * 1e3:g} mV (pA)', 'ratio'], body))
    add('')
    name, value = figures['onset_worst']
    add(f'The worst corner is {name}, where ID1 at the upper peak is {value:.2f} times Ilim.')
    add('')

    add('## VAGND and headroom')
    add('')
    swing = choice.swing
    lo, hi = choice.window
    point = choice.point
    add(f'Section II.B of the transconductor paper puts VAGND midway between the signal bounds. Here the '
        f'upper bound is the input level at which ID1 at 10 mV meets Ilim ({swing["vmax"]:.2f} V at '
        f'{swing["vmax_corner"]}) and the lower bound the saturation of M4B ({swing["vmin"] * 1e3:.0f} mV), '
        f'so the paper\'s rule gives {swing["vagnd"]:.2f} V with {swing["swing"] * 1e3:.0f} mV of swing. '
        'That level would give M1 far more overdrive than the supply-current limit allows. VAGND and N are '
        'therefore chosen together on a 10 mV grid: where ID1 stays above Ilim at every corner, the point '
        'whose smallest relative margin is largest, among the margins of gm at 20 mV to either end of its '
        f'window, of the vdd_gm current at 50 mV and of the headroom of M2B over a {SIGNAL_PEAK * 1e3:g} mV '
        f'output peak (the output ceiling uses VGS3B from the model with body effect). At VAGND = {vagnd:.2f} V '
        f'and N = {count} these are {point["gm_margin"] * 100:.1f} %, {point["idd_margin"] * 100:.1f} % and '
        f'{point["output_margin"] * 100:.1f} %, and N = {count} keeps every bound from {lo:.2f} to {hi:.2f} V.')
    add('')
    add(f'The table gives the smallest headroom of each device in the core runs at every corner, with '
        f'inputs and output together at VAGND + {SIGNAL_PEAK * 1e3:g} mV and VAGND - '
        f'{SIGNAL_PEAK * 1e3:g} mV and VTUNE of 10 and 50 mV. M2 needs the VSD at which leaving saturation '
        f'moves its VSG by {M2_ERROR * 1e3:g} mV, about 5.8 UT. M3, M4 and M5 need {SATURATION_UT} UT.')
    add('')
    body = []
    for device, quantity in (('M1A', 'VSD'), ('M2A', 'VSD'), ('M2B', 'VSD'), ('M2A', 'VSG'), ('M3A', 'VDS'),
                             ('M3B', 'VDS'), ('M4A', 'VDS'), ('M4B', 'VDS'), ('M5A', 'VDS'), ('M5B', 'VDS')):
        entries = [h for h in figures['headrooms'] if h[0] == device and h[1] == quantity]
        if entries[0][3] is None:
            low_entry = min(entries, key=lambda h: h[2])
            high_entry = max(entries, key=lambda h: h[2])
            body.append([device, quantity, '', f'{low_entry[2] * 1e3:.1f} ({low_entry[5]}, '
                         f'{CASE_WORDS[low_entry[4]]}) to {high_entry[2] * 1e3:.1f} ({high_entry[5]}, '
                         f'{CASE_WORDS[high_entry[4]]})', ''])
            continue
        entry = min(entries, key=lambda h: h[2] - h[3])
        body.append([device, quantity, f'{entry[3] * 1e3:.0f}', f'{entry[2] * 1e3:.0f} ({entry[5]}, '
                     f'{CASE_WORDS[entry[4]]})', f'{(entry[2] - entry[3]) * 1e3:+.0f}'])
    add(markdown_table(['device', 'quantity', 'needed (mV)', 'worst (mV)', 'margin (mV)'], body))
    add('')

    add('## Supply current')
    add('')
    idd_max = rows['idd_50mV']['max']
    add(f'ID1A + ID1B at VTUNE = 50 mV, against the {idd_max:g} nA of the specification. "hand" is twice '
        'the current of the M1 stack at VAGND and 50 mV, "core" the vdd_gm current of the core run.')
    add('')
    body = []
    for c in corners:
        if c.name not in figures['idd_core']:
            body.append([c.name, f'{figures["idd_hand"][c.name] * 1e9:.2f}', 'not solved',
                         f'{idd_max - figures["idd_hand"][c.name] * 1e9:+.2f} (hand)'])
            continue
        body.append([c.name, f'{figures["idd_hand"][c.name] * 1e9:.2f}', f'{figures["idd_core"][c.name] * 1e9:.2f}',
                     f'{idd_max - figures["idd_core"][c.name] * 1e9:+.2f}'])
    add(markdown_table(['corner', 'hand (nA)', 'core (nA)', 'margin (nA)'], body))
    add('')

    add('## Noise')
    add('')
    noise = figures['noise']
    devices = result['devices']
    add('The input-referred noise of one half follows equation 5 and Table III of the transconductor paper, '
        'Vnin^2 = Vn1^2 + k2^2 Vn2^2 + k3^2 In3^2 + k4^2 In4^2 + k5^2 In5^2, and the two halves add. The '
        'thermal current noise of each device is equation 23 of the capacitor-multiplier noise paper, '
        '4 k T gamma gm, with gamma gm = n gm / 2 for the weak-inversion devices and the channel conductance '
        'gds1 for M1 in triode. The flicker noise is equation 24, KF ID / (Cox L^2 f), with KF fitted to a '
        '.noise run of each device alone at its operating point at tt_27 and 20 mV.')
    add('')
    add(markdown_table(['coefficient', 'value'], [
        ['k2 = gds1 / gm1', f'{noise["k2"]:.1f}'], ['k3', '0'],
        ['k4 = 1 / gm1', f'{fmt(noise["k4"] / 1e9)} GV/A'], ['k5 = 1 / gm1', f'{fmt(noise["k5"] / 1e9)} GV/A']]))
    add('')
    body = []
    kt4 = 4 * BOLTZMANN * (result['typical'].temp + 273.15)
    ut = thermal_voltage(result['typical'].temp)
    for key, device_name, length in (('m1', 'M1', table['M1A'].length), ('m2', 'M2', table['M2A'].length),
                                     ('m4', 'M4', table['M4A'].length), ('m5', 'M5', table['M5A'].length)):
        d = devices[key]
        if key == 'm1':
            eq23 = kt4 * d['gds']
        else:
            eq23 = kt4 * (d['id'] / (ut * d['gm']) / 2) * d['gm']
        kf = d['flicker'] * cox * (length * 1e-6) ** 2 / d['id']
        body.append([device_name, fmt(d['id'] * 1e12), fmt(d['gm'] * 1e9), fmt(eq23), fmt(d['floor']),
                     f'{eq23 / d["floor"]:.2f}', fmt(kf)])
    add(markdown_table(['device', 'ID (pA)', 'gm (nS)', 'eq. 23 (A2/Hz)', '.noise floor (A2/Hz)',
                        'ratio', 'KF (fitted)'], body))
    add('')
    body = []
    for name, (flicker, thermal) in noise['terms'].items():
        body.append([name, fmt(math.sqrt(2 * flicker) * 1e6), fmt(math.sqrt(2 * thermal) * 1e6),
                     fmt(math.sqrt(noise['totals'][name]) * 1e6)])
    add(markdown_table(['device', 'flicker at 1 Hz (uV/rtHz)', 'thermal (uV/rtHz)', '0.1 to 10 Hz (uVrms)'],
                       body))
    add('')
    add(f'Both halves give {noise["rms"] * 1e6:.0f} uVrms from 0.1 to 10 Hz (hand), against '
        f'{rows["noise"]["max"]:g} uVrms of the specification, and `.noise` of the core gives '
        f'{result["noise_sim"] * 1e6:.0f} uVrms. {noise["dominant"]} is the largest contributor.')
    add('')

    add('## Offset of the replica path')
    add('')
    offset = figures['offset']
    add('Each pair is the difference of two devices, with one-device sigmas of delvto_mm / sqrt(W L) and '
        'factuo_mm / sqrt(W L) from the kit\'s mismatch file. A current error is turned into volts by the '
        'device\'s own gm / ID. The sensitivity refers a pair to the VSD1 error: the servo devices by '
        'their gm over the input pair\'s gm, M5 by gm / ID of M5 over that of M2. M1G and M4G move IB of '
        'every half alike, so VSD1 does not see them to first order. The servo OTA is not simulated here, '
        f'so its terms rest on its planned sizes and on currents of {SERVO_TAIL * 1e9:g} nA tail and '
        f'{SERVO_FOLD * 1e9:g} nA fold. The kit\'s dw and dl (3 nm a segment) move no current here by more '
        'than 0.1 % and are left out.')
    add('')
    body = []
    for name, (sensitivity, pair) in offset['terms'].items():
        body.append([name, f'{pair * 1e3:.3f}', f'{sensitivity:.2f}', f'{sensitivity * pair * 1e3:.3f}'])
    add(markdown_table(['pair', 'sigma of the pair (mV)', 'sensitivity', 'VSD1 error, one sigma (mV)'], body))
    add('')
    sigma = offset['sigma']
    add(f'The root-sum-square is {sigma * 1e3:.3f} mV against the budget of {OFFSET_BUDGET * 1e3:g} mV. The '
        f'largest of {MC_SAMPLES} samples is expected at {offset["extreme"]:.2f} sigma, '
        f'{offset["extreme"] * sigma * 1e3:.2f} mV. At VTUNE = 10 mV one sigma moves gm by '
        f'{sigma / VTUNES[0] * 100:.1f} % against the {rows["gm_spread_10mV"]["max"] * 100:g} % of '
        'gm_spread_10mV.')
    add('')
    add(f'The gm ratio window of each corner is the VSD1 error that moves that corner\'s own ratio onto '
        f'{rows["gm_ratio"]["max"]:g} or {rows["gm_ratio"]["min"]:g}. The spend is the systematic error of the '
        f'core at 10 mV plus {SERVO_SYSTEMATIC * 1e3:g} mV allowed for the servo plus 3 sigma.')
    add('')
    body = []
    for c in corners:
        if c.name not in offset['windows']:
            body.append([c.name, 'not solved', '', '', '', '', ''])
            continue
        w = offset['windows'][c.name]
        body.append([c.name, f'{w["ratio"]:.3f}', f'{w["low"] * 1e3:+.2f}', f'{w["high"] * 1e3:+.2f}',
                     f'{w["systematic"] * 1e3:+.3f}', f'{offset["spend"][c.name] * 1e3:.2f}',
                     f'{(min(-w["low"], w["high"]) - offset["spend"][c.name]) * 1e3:+.2f}'])
    add(markdown_table(['corner', 'gm ratio', 'window low (mV)', 'window high (mV)', 'systematic (mV)',
                        'spend (mV)', 'margin (mV)'], body))
    add('')
    name, width = offset['narrow']
    add(f'The narrowest window is at {name}, {width * 1e3:.2f} mV. The {MC_SAMPLES}-sample run of the core '
        f'(mos_tt_mismatch, seeds {MC_SEED} to {MC_SEED + MC_SAMPLES - 1}) holds only M1 to M5, so it is '
        f'compared with the M2 and M5 terms: {offset["subset"] * 1e3:.3f} mV by hand against '
        f'{offset["mc_sigma"] * 1e3:.3f} mV, with a largest sample of {offset["mc_max"] * 1e3:.3f} mV.')
    add('')

    add('## VB, VC and the enable path')
    add('')
    vb = result['vb']
    add(f'IB is lowest at {result["low_corner"]} and VTUNE = 10 mV, {result["low_ib"] * 1e12:.0f} pA, so '
        f'M4G carries {GAIN_B * result["low_ib"] * 1e12:.0f} pA. VB sits at {vb["vb"]:.3f} V with '
        f'{vb["capacitance"] * 1e12:.2f} pF of gate (M4G, M5G, M5A and M5B, no wiring) on a conductance of '
        f'{vb["conductance"] * 1e9:.2f} nS, so tau = {vb["tau_hand"] * 1e3:.2f} ms. Settling to within '
        f'{SETTLE_BAND * 1e3:g} mV takes about {vb["tau_hand"] * math.log(vb["vb"] / SETTLE_BAND) * 1e3:.1f} ms '
        f'from vss without a boost and {vb["tau_hand"] * math.log(BOOST_RESIDUE / SETTLE_BAND) * 1e3:.1f} ms '
        f'from {BOOST_RESIDUE * 1e3:g} mV below, where the boost leaves it. Sharing VB with a second gm_triode '
        'adds the gates of its M5A and M5B.')
    add('')
    charge = result['charge']
    final = cores['tt_27'].values['t20bal']['vc']
    add(f'VC settles at {final:.3f} V at tt_27 and 20 mV. Its three M2 gates need {charge["q_down"] * 1e12:.2f} pC '
        f'sunk to vss to come down from vdd after power-down, and {charge["q_up"] * 1e12:.2f} pC from vdd to '
        f'come back up from vss. With the servo driving VC with at most its {SERVO_TAIL * 1e9:g} nA tail '
        f'current this takes {charge["q_down"] / SERVO_TAIL * 1e3:.2f} ms and '
        f'{charge["q_up"] / SERVO_TAIL * 1e3:.1f} ms.')
    add('')
    enable = result['enable']
    add(f'The enable inverter (4 x 0.3/10 um a side) draws {enable["crossover"] * 1e9:.0f} nA at its crossover '
        f'at ff_0 in a DC sweep and {enable["edge_peak"] * 1e9:.0f} nA at a 1 us edge with no load, against '
        'the 0.5 uA given to the enable path.')
    add('')

    add('## Headroom of M2B at the output\'s peak')
    add('')
    char = chars['ss_0']
    ss_vdd = result['by_name']['ss_0'].vdd
    out = vagnd + SIGNAL_PEAK
    ib_ss = char.current(count, VTUNES[2], vagnd) / (1 + GAIN_B)
    i3 = char.current(count, VTUNES[2], out) - ib_ss
    vgs3 = char.m3_vgs(i3, out)
    need = m2_saturation(char.slope_factor, 0)
    hand = ss_vdd - VTUNES[2] - out - vgs3
    add(f'At ss_0, VTUNE = 50 mV and the output at {out:.2f} V, M3B carries {i3 * 1e12:.0f} pA with '
        f'its source {out:.2f} V above its body. The model gives VGS3B = {vgs3:.3f} V, which leaves '
        f'M2B {hand * 1e3:.0f} mV (hand) against the {need * 1e3:.0f} mV that it needs.')
    if 'ss_0' in cores and 't50hi' in cores['ss_0'].values:
        ss = cores['ss_0'].values['t50hi']
        add(f'The core run gives {(ss["d1b"] - ss["g3b"]) * 1e3:.0f} mV.')
    else:
        runs = {name: core.values['t50hi']['d1b'] - core.values['t50hi']['g3b'] for name, core in cores.items()
                if 't50hi' in core.values}
        name, value = worst(runs)
        add(f'The core deck has no operating point at ss_0 ({UNSOLVED["ss_0"]}). Among the corners it '
            f'solves, M2B has least, {value * 1e3:.0f} mV, at {name}, where the same calculation gives '
            f'{(result["by_name"][name].vdd - VTUNES[2] - out - chars[name].m3_vgs(chars[name].current(count, VTUNES[2], out) - chars[name].current(count, VTUNES[2], vagnd) / (1 + GAIN_B), out)) * 1e3:.0f} mV.')
    add('')

    add('## Sizes')
    add('')
    add('W and L are the whole device. A device of more than one segment is built as series segments, '
        'or as parallel strings of them, each segment its own kit device.')
    add('')
    body = []
    for name, device in table.items():
        body.append([name, device.model, f'{device.width:g}', f'{device.length:g}', device.describe(),
                     f'{device.area:g}', ROLES[name]])
    add(markdown_table(['device', 'model', 'W (um)', 'L (um)', 'built as', 'area (um2)', 'role'], body))
    add('')
    add('The power-down switches, the leaker into the VB diode and the boost are sized with the start-up '
        'bench and are not part of this report.')
    add('')

    add('## Cross-checks')
    add('')
    body = []
    for figure, hand_text, second, ratio, bound, ok in figures['checks']:
        low, high = bound if isinstance(bound, tuple) else (1 - bound, 1 + bound)
        body.append([figure, hand_text, second, f'{ratio:.3f}', f'{low:.2f} to {high:.2f}',
                     'agrees' if ok else 'DISAGREES'])
    add(markdown_table(['figure', 'hand', 'second method', 'ratio', 'bound', ''], body))
    add('')
    return '\n'.join(lines)


def typical_vsg(result):
    return result['typical'].vdd - result['choice'].vagnd


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument('--build', default='build/hand')
    parser.add_argument('--out', default='doc/hand_sizing.md')
    parser.add_argument('--jobs', type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    try:
        result = size(Path(args.build).resolve(), max(1, args.jobs))
        figures = analyse(result)
        text = report(result, figures, 'make hand')
    except HandError as error:
        print(f'hand: {error}', file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f'hand: wrote {args.out}')
    for miss in figures['misses']:
        print(f'hand: miss: {miss}')
    failed = [check[0] for check in figures['checks'] if not check[5]]
    for name in failed:
        print(f'hand: cross-check disagrees: {name}', file=sys.stderr)
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
