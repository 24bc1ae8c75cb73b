import math
import re
import subprocess
import sys

import pytest

from conftest import ROOT, run_like_signoff

BENCH = ROOT / 'benches' / 'gm.sp'
POST = ROOT / 'benches' / 'gm_post.py'
STANDIN = ROOT / 'tests' / 'cases' / 'gm_standin.spice'
FIGURES = ('gm_10mV', 'gm_20mV', 'gm_50mV', 'gm_ratio', 'idd_50mV', 'idd_bias_50mV', 'gm_check_pct')


def run_bench(folder, params='', standin=None):
    """The bench and its post script as signoff runs them, on the stand-in cell."""
    result, environment = run_like_signoff(folder, BENCH, (standin or STANDIN.read_text()) + params)
    output = result.stdout + result.stderr
    code = result.returncode
    if code == 0:
        post = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, timeout=600,
                              env=dict(environment, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(folder / 'cells.spice')))
        output += post.stdout + post.stderr
        code = post.returncode
    values = {}
    if code == 0:
        for name, text in re.findall(r'^(\w+) = (\S+)\s*$', output, re.MULTILINE):
            values[name] = float(text)
    return code, values, output


def alive(values, output):
    missing = [name for name in FIGURES if name not in values]
    assert not missing, f'no {", ".join(missing)} in the output\n{output[-3000:]}'
    assert all(math.isfinite(values[name]) for name in FIGURES), values


# KNOWN VALUES
def test_figures_of_a_linear_standin(tmp_path):
    code, values, output = run_bench(tmp_path)
    assert code == 0, output[-3000:]
    alive(values, output)
    assert values['gm_10mV'] == pytest.approx(1.0, rel=1e-3)
    assert values['gm_20mV'] == pytest.approx(2.0, rel=1e-3)
    assert values['gm_50mV'] == pytest.approx(5.0, rel=1e-3)
    assert values['gm_ratio'] == pytest.approx(5.0, rel=1e-3)
    assert values['idd_50mV'] == pytest.approx(5.0, rel=1e-3)
    assert values['idd_bias_50mV'] == pytest.approx(10.0, rel=1e-3)
    assert values['vsd1a_20mV_mV'] == pytest.approx(20.0, abs=1e-3)
    assert values['vsd1g_20mV_mV'] == pytest.approx(20.0, abs=1e-3)


def test_gm_check_against_the_reference_chain(tmp_path):
    # 52 kit segments at VSD = 20 mV give beta1 * VSD1 near 1.95 nA/V at tt_27 (hand sizing), so
    # a stand-in of 2 nA/V reads a few percent and one of 4 nA/V about 100 %.
    folder_one, folder_two = tmp_path / 'one', tmp_path / 'two'
    folder_one.mkdir()
    folder_two.mkdir()
    code, values, output = run_bench(folder_one)
    assert code == 0, output[-3000:]
    beta = values['beta1_vsd1']
    assert 1.7 < beta < 2.2, values
    assert values['gm_check_pct'] == pytest.approx(100 * abs(2.0 - beta) / beta, rel=1e-3)
    assert values['gm_check_pct'] < 10

    code, values, output = run_bench(folder_two, '.param kgm=2e-7\n')
    assert code == 0, output[-3000:]
    assert values['gm_20mV'] == pytest.approx(4.0, rel=1e-3)
    assert 80 < values['gm_check_pct'] < 130, values


def test_gm_sign_follows_the_output_current(tmp_path):
    code, values, output = run_bench(tmp_path, '.param kgm=-1e-7\n')
    assert code == 0, output[-3000:]
    assert values['gm_20mV'] == pytest.approx(-2.0, rel=1e-3)


# DEAD OPERATING POINT
# The current of M1G is about 56 pA per mV of VSD at tt_27, so 1.5 mV lies under the 0.1 nA
# threshold and 2.2 mV over it.
@pytest.mark.parametrize('params, dead', [
    ('.param vsd0=1.5m vsdk=0\n', True),
    ('.param vsd0=2.2m vsdk=0\n', False),
    ('.param vsd0=-8.5m vsdk=1\n', True),       # dead at 10 mV only
    ('.param vsd0=51.5m vsdk=-1\n', True),      # dead at 50 mV only
    ('.param vsd0=-17.8m vsdk=2\n', False),     # 2.2 mV at 10 mV, more at 20 and 50 mV
])
def test_dead_operating_point_voids_the_run(tmp_path, params, dead):
    code, values, output = run_bench(tmp_path, params)
    if dead:
        assert code != 0, output[-3000:]
        assert 'dead operating point' in output
        assert not set(FIGURES) & set(values), values
    else:
        assert code == 0, output[-3000:]
        alive(values, output)


# GARBLED INPUT
def test_missing_replica_node_fails(tmp_path):
    standin = STANDIN.read_text().replace('bd1g d1g', 'bd1g d1x').replace('rd1g d1g', 'rd1g d1x')
    code, values, output = run_bench(tmp_path, standin=standin)
    assert code != 0 or not set(FIGURES) <= set(values), output[-3000:]
    assert not set(FIGURES) <= set(values)


def test_sweep_that_stops_voids_the_run(tmp_path):
    # The supply current of this stand-in has no value past VTUNE = 15 mV, so the sweep ends there.
    standin = STANDIN.read_text().replace(
        'bdd vdd_gm vss i = {kdd} * (v(vdd_gm) - v(vtune))',
        'bdd vdd_gm vss i = {kdd} * (v(vdd_gm) - v(vtune)) + 1e-12 * sqrt(0.015 - v(vdd_gm) + v(vtune))')
    assert standin != STANDIN.read_text()
    code, values, output = run_bench(tmp_path, standin=standin)
    assert code != 0, output[-3000:]
    assert 'the sweep stopped after' in output
