"""The netlisted stack against one long kit device, in ngspice."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sevstack import GuardRing, Single, Stack, Tiler
from sevstack import kit as kitmod

SUPPLY = 3.3
GATE = SUPPLY - 1.2
SEGMENTS = 5

# Five PSP segments in series draw 6.4 % (triode) and 9.6 % (saturation) more
# than one device of the summed length, at tt and 27 C. Against a reference of
# half or twice that length the ratio falls to 0.52 to 0.54 or rises to 2.1 to
# 2.2, so the bound sits between the two.
TOLERANCE = 0.20

DECK = Path(__file__).parent / 'cases' / 'stack_vs_device.cir'


def write_stack(path):
    stack = Stack('sg13_hv_pmos', w=1.2, l_total=10, segments=SEGMENTS, name='MS')
    # A stack without a ring has no metal on its bulk, so port b needs the well tie
    single = Single(stack, ring=GuardRing('nwell_tie'), nets=dict(s='s', g='g', d='d', b='b'))
    tiler = Tiler('stack', ports=('d', 'g', 's', 'b')).place(single).route()
    return tiler.write_spice(path).read_text()


def run_ngspice(folder, bias):
    kit = kitmod.load()
    shutil.copy(kit.root / 'libs.tech' / 'ngspice' / '.spiceinit', folder / '.spiceinit')
    shutil.copy(DECK, folder / 'deck.cir')
    (folder / 'bias.spice').write_text(bias)
    home = folder / 'home'
    home.mkdir()
    environment = {
        'PATH': os.environ.get('PATH', '/usr/bin:/bin'),
        'HOME': str(home),
        'PDK_ROOT': str(kit.root.parent),
        'PDK': kit.name,
        'OMP_NUM_THREADS': '1',
    }
    result = subprocess.run(['ngspice', '-b', 'deck.cir'], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = f'ngspice stdout:\n{result.stdout}\nngspice stderr:\n{result.stderr}'
    assert result.returncode == 0, f'ngspice exited with {result.returncode}\n{log}'
    return result.stdout, log


def read_current(stdout, log, source):
    # print writes "i(vstack) = 5.677765e-08", once for one op
    matches = re.findall(rf'^i\({source}\)\s*=\s*(\S+)\s*$', stdout, re.MULTILINE)
    assert len(matches) == 1, f'expected one line for i({source}), found {len(matches)}\n{log}'
    try:
        value = float(matches[0])
    except ValueError:
        pytest.fail(f'i({source}) = {matches[0]!r} is no number\n{log}')
    assert math.isfinite(value), f'i({source}) = {value}\n{log}'
    assert value > 0, f'i({source}) = {value}: the pmos current flows from source to drain, so it must be positive\n{log}'
    return value


@pytest.mark.parametrize('region, drain', [('triode', SUPPLY - 0.02), ('saturation', SUPPLY / 2)])
def test_stack_current_matches_one_long_device(tmp_path, region, drain):
    netlist = write_stack(tmp_path / 'stack.spice')
    segments = [line for line in netlist.splitlines() if line.startswith('X')]
    assert len(segments) == SEGMENTS, f'expected {SEGMENTS} devices in the stack netlist:\n{netlist}'
    assert all(' sg13_hv_pmos w=1.2u l=2u ' in line for line in segments), netlist

    bias = f'.param supply={SUPPLY:g} gate={GATE:g} drain={drain:g}\n'
    stdout, log = run_ngspice(tmp_path, bias)
    stack_current = read_current(stdout, log, 'vstack')
    reference = read_current(stdout, log, 'vreference')
    ratio = stack_current / reference

    summary = f'{region}: stack {stack_current:.4e} A, one device {reference:.4e} A, ratio {ratio:.4f}'
    assert abs(ratio - 1) <= TOLERANCE, summary
    assert abs(ratio / 2 - 1) > TOLERANCE, summary
    assert abs(ratio * 2 - 1) > TOLERANCE, summary
