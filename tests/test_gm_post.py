import importlib.util
import math
import os
import re
import subprocess
import sys

import pytest

from conftest import ROOT

POST = ROOT / 'benches' / 'gm_post.py'
CASE = ROOT / 'tests' / 'cases' / 'gm_post'
FIGURES = ('id1g_10mV_nA', 'id1g_20mV_nA', 'id1g_50mV_nA', 'beta1_vsd1', 'gm_check_pct')

spec = importlib.util.spec_from_file_location('gm_post', POST)
gm_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gm_post)


def run_post(folder, log=None, deck=None):
    """The post as signoff runs it, on a run folder holding run.sp and run.log (the probes of the case)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / 'run.sp').write_text(deck if deck is not None else (CASE / 'run.sp').read_text())
    (folder / 'run.log').write_text(log if log is not None else (CASE / 'probes.txt').read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST=str(folder / 'cells.spice'))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=300)
    values = {name: float(value) for name, value in re.findall(r'^(\w+) = (\S+)$', result.stdout, re.MULTILINE)}
    return result.returncode, values, result.stdout + result.stderr


def with_probe(name, text):
    """The probes of the case with one line replaced (text None drops it)."""
    lines = [line for line in (CASE / 'probes.txt').read_text().splitlines() if not line.startswith(f'{name} =')]
    if text is not None:
        lines.append(f'{name} = {text}')
    return '\n'.join(lines) + '\n'


def voided(code, values, output):
    assert code != 0, output
    assert not set(FIGURES) & set(values), values


@pytest.fixture(scope='module')
def clean(tmp_path_factory):
    code, values, output = run_post(tmp_path_factory.mktemp('clean'))
    assert code == 0, output
    return values


# KNOWN VALUES
def test_slope_and_replica_current_at_tt_27(clean):
    # beta1 * VSD1 at the probed bias, and about 56 pA of M1G current per mV of VSD
    assert 1.9 < clean['beta1_vsd1'] < 2.0
    assert clean['id1g_20mV_nA'] == pytest.approx(2 * clean['id1g_10mV_nA'], rel=0.05)
    assert clean['gm_check_pct'] == pytest.approx(100 * abs(1.95178 - clean['beta1_vsd1']) / clean['beta1_vsd1'],
                                                  rel=1e-4)


def test_slope_against_the_chain_in_the_bench_deck(ngspice, clean):
    # Second simulation: the chain as benches/gm.sp solved it before this post existed, 52 segments
    # in the deck with the gate stepped by a DC sweep, at the same bias.
    values, log = ngspice('chain_in_deck.cir', {}, ['slope_na_per_v'])
    assert clean['beta1_vsd1'] == pytest.approx(values['slope_na_per_v'], rel=0.01), log


# LIMIT OF GM_CHECK
@pytest.mark.parametrize('factor, past', [(1.1 * 1.0002, True), (1.1 * 0.9998, False),
                                          (0.9 * 0.9998, True), (0.9 * 1.0002, False)])
def test_gm_check_just_either_side_of_ten_percent(tmp_path, clean, factor, past):
    gm = clean['beta1_vsd1'] * factor
    code, values, output = run_post(tmp_path, log=with_probe('gm_20mV', f'{gm:.9g}'))
    assert code == 0, output
    assert (values['gm_check_pct'] > 10) == past, values


def test_gm_of_the_wrong_sign_reads_two_hundred_percent():
    chains = {'chain_mlow_nA': 1.133, 'chain_mhigh_nA': 1.129, 'chain_g10_nA': 0.58,
              'chain_g20_nA': 1.13, 'chain_g50_nA': 2.7}
    assert gm_post.figures(-2.0, chains)['gm_check_pct'] == pytest.approx(200, rel=1e-9)
    assert gm_post.figures(2.0, chains)['gm_check_pct'] == pytest.approx(0, abs=1e-9)


def test_a_slope_of_the_wrong_sign_fails():
    chains = {'chain_mlow_nA': 1.129, 'chain_mhigh_nA': 1.133, 'chain_g10_nA': 0.58,
              'chain_g20_nA': 1.13, 'chain_g50_nA': 2.7}
    with pytest.raises(gm_post.PostError, match='slope'):
        gm_post.figures(2.0, chains)


# DEAD OPERATING POINT
# 1.5 mV of VSD gives about 85 pA in M1G, under the 0.1 nA threshold, and 2.2 mV about 125 pA.
@pytest.mark.parametrize('vsd, dead', [
    ({'vsd1g_10mV_mV': 1.5, 'vsd1g_20mV_mV': 1.5, 'vsd1g_50mV_mV': 1.5}, True),
    ({'vsd1g_10mV_mV': 2.2, 'vsd1g_20mV_mV': 2.2, 'vsd1g_50mV_mV': 2.2}, False),
    ({'vsd1g_10mV_mV': 1.5}, True),                  # dead at 10 mV only
    ({'vsd1g_50mV_mV': 1.5}, True),                  # dead at 50 mV only
])
def test_dead_replica_voids_the_run(tmp_path, vsd, dead):
    log = (CASE / 'probes.txt').read_text()
    for name, value in vsd.items():
        log = re.sub(rf'^{name} = .*$', f'{name} = {value}', log, flags=re.MULTILINE)
    code, values, output = run_post(tmp_path, log=log)
    if dead:
        voided(code, values, output)
        assert 'dead operating point' in output
    else:
        assert code == 0, output
        assert set(FIGURES) <= set(values)


def test_least_replica_current_decides_in_either_order():
    base = {'chain_mlow_nA': 1.133, 'chain_mhigh_nA': 1.129, 'chain_g20_nA': 1.13}
    for low, high in ((0.05, 2.7), (2.7, 0.05)):
        with pytest.raises(gm_post.PostError, match='dead'):
            gm_post.figures(2.0, dict(base, chain_g10_nA=low, chain_g50_nA=high))


# GARBLED INPUT
@pytest.mark.parametrize('name, text', [
    ('vsd1a_20mV_mV', None),
    ('vsd1a_20mV_mV', 'nan'),
    ('vsd1a_20mV_mV', '20.1387x'),
    ('vsg1g_50mV_mV', ''),
    ('gm_20mV', None),
    ('gm_20mV', 'inf'),
])
def test_bad_probe_voids_the_run(tmp_path, name, text):
    code, values, output = run_post(tmp_path, log=with_probe(name, text))
    voided(code, values, output)


def test_probe_given_twice_voids_the_run(tmp_path):
    log = (CASE / 'probes.txt').read_text() + 'vsd1a_20mV_mV = 21.0\n'
    voided(*run_post(tmp_path, log=log))


def test_chain_deck_that_fails_voids_the_run(tmp_path):
    deck = (CASE / 'run.sp').read_text().replace('mos_tt', 'mos_nokit')
    code, values, output = run_post(tmp_path, deck=deck)
    voided(code, values, output)
    assert 'chain deck failed' in output


@pytest.mark.parametrize('deck', [
    '* run without cells\n.lib cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n.end\n',
    '* run without models\n.temp 27\n.param vdd=3.3\n.include cells.spice\n.end\n',
    '* run without vdd\n.lib cornerMOShv.lib mos_tt\n.temp 27\n.include cells.spice\n.end\n',
])
def test_run_deck_without_its_header_voids_the_run(tmp_path, deck):
    voided(*run_post(tmp_path, deck=deck))


def test_missing_run_log_voids_the_run(tmp_path):
    folder = tmp_path / 'run'
    run_post(folder)
    (folder / 'run.log').unlink()
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_NETLIST='cells.spice')
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert 'gm_check_pct' not in result.stdout


def test_chain_count_is_written_in_the_deck():
    segments = [line for line in (ROOT / 'benches' / 'gm_chain.sp').read_text().splitlines()
                if line.startswith('xr')]
    assert len(segments) == 52
    assert all('sg13_hv_pmos w=1.2u l=10u ng=1' in line for line in segments)
    assert math.isclose(gm_post.GATE_STEP_V, 2e-3)
