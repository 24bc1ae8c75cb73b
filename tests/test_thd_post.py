import importlib.util
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

POST = ROOT / 'benches' / 'thd_post.py'

spec = importlib.util.spec_from_file_location('thd_post', POST)
thd_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(thd_post)


def wave(harmonics=None, start=0.99, stop=2.0, seed=1):
    """Output of the loop as the bench writes it: 100 mV at 1 Hz on 2.05 V with the given harmonics
    (relative to the fundamental), on time steps of 0.5 to 1 ms drawn with a fixed seed."""
    steps = np.random.default_rng(seed).uniform(0.5e-3, 1e-3, int((stop - start) / 0.5e-3) + 2)
    times = start + np.concatenate(([0], np.cumsum(steps)))
    times = np.append(times[times < stop], stop)
    values = 2.05 + 0.1 * np.sin(2 * np.pi * times - 0.2)
    for harmonic, share in (harmonics or {}).items():
        values += 0.1 * share * np.sin(2 * np.pi * harmonic * times + 0.3 * harmonic)
    return times, values


def wave_text(times, values):
    """The lines of wrdata with wr_singlescale and wr_vecnames."""
    rows = [f' {time:.10e}  {value:.10e} ' for time, value in zip(times, values)]
    return '\n'.join([' time              v(iout)          '] + rows) + '\n'


def run_post(folder, thd_pct=1.0, text=None, log=None):
    """The post as signoff runs it, on a run folder holding the wave (1 % of second harmonic unless
    text is given) and a run.log that prints thd_pct (or the log given)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / thd_post.WAVE).write_text(text if text is not None else wave_text(*wave({2: 0.01})))
    (folder / 'run.log').write_text(log if log is not None else f'fund_mV = 97.0\nthd_pct = {thd_pct}\n')
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), OMP_NUM_THREADS='1')
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    values = {name: float(value) for name, value in re.findall(r'^(\w+) = (\S+)$', result.stdout, re.MULTILINE)}
    return result.returncode, values, result.stdout + result.stderr


def voided(code, values, output, says=''):
    assert code != 0, output
    assert 'Error: ' in output and says in output, output
    assert 'thd_fft_pct' not in values, values


# KNOWN VALUES
@pytest.mark.parametrize('harmonics, thd', [
    ({2: 0.01}, 1.0),
    ({3: 0.02}, 2.0),
    ({2: 0.003, 3: 0.004}, 0.5),
    ({10: 0.01}, 1.0),                       # the last harmonic counted
    ({11: 0.01}, 0.0),                       # and the first left out, as by ngspice's fourier
    ({}, 0.0),
])
def test_thd_of_a_synthetic_wave(harmonics, thd):
    assert thd_post.thd_fft_pct(*wave(harmonics)) == pytest.approx(thd, rel=1e-3, abs=1e-4)


def test_only_the_last_period_counts():
    # The same wave with 5 % of second harmonic before 1 s, which the last period must not see
    times, values = wave({2: 0.01})
    early = times < 1.0
    values[early] += 0.005 * np.sin(4 * np.pi * times[early])
    assert thd_post.thd_fft_pct(times, values) == pytest.approx(1.0, rel=1e-3)


def test_clean_run(tmp_path):
    code, values, output = run_post(tmp_path)
    assert code == 0, output
    assert values['thd_fft_pct'] == pytest.approx(1.0, rel=1e-3)


# AGREEMENT WITH NGSPICE
# The wave holds 1 % of second harmonic, and run.log prints that times the factor.
@pytest.mark.parametrize('factor, agrees', [
    (1.0, True), (1.2, True), (0.84, True),
    (2.0, False), (0.5, False), (1.3, False), (0.75, False),
])
def test_thd_pct_against_the_fft(tmp_path, factor, agrees):
    code, values, output = run_post(tmp_path, thd_pct=factor)
    if agrees:
        assert code == 0, output
        assert values['thd_fft_pct'] == pytest.approx(1.0, rel=1e-3)
    else:
        voided(code, values, output, 'outside 0.8 to 1.25')


# TRUNCATED OR GARBLED WAVE
def test_wave_shorter_than_one_period_fails(tmp_path):
    times, values = wave({2: 0.01})
    late = times > 1.05
    voided(*run_post(tmp_path, text=wave_text(times[late], values[late])), 'less than one period')


def test_wave_cut_in_a_line_fails(tmp_path):
    text = wave_text(*wave({2: 0.01}))
    voided(*run_post(tmp_path, text=text[:int(len(text) * 0.8)]))


@pytest.mark.parametrize('garble', [
    lambda lines: lines[:500] + [' 1.4900000000e+00  2.0x '] + lines[501:],
    lambda lines: lines[:500] + [' 1.4900000000e+00  nan '] + lines[501:],
    lambda lines: lines[:500] + [' 1.4900000000e+00 '] + lines[501:],
    lambda lines: lines[:500] + [lines[500] + ' 2.05'] + lines[501:],
    lambda lines: lines[:500] + [''] + lines[500:],
    lambda lines: lines[:500] + ['Error: timestep too small'] + lines[500:],
    lambda lines: lines[:500] + [lines[501], lines[500]] + lines[502:],
    lambda lines: lines[:500] + [lines[500]] + lines[500:],
    lambda lines: lines[1:],
    lambda lines: [' time              v(vinp)          '] + lines[1:],
], ids=['no_number', 'nan', 'one_column', 'three_columns', 'blank_line', 'message', 'time_back',
        'time_repeated', 'no_header', 'other_vector'])
def test_garbled_wave_fails(tmp_path, garble):
    lines = wave_text(*wave({2: 0.01})).splitlines()
    voided(*run_post(tmp_path, text='\n'.join(garble(lines)) + '\n'))


def test_missing_wave_fails(tmp_path):
    run_post(tmp_path)
    (tmp_path / thd_post.WAVE).unlink()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    voided(result.returncode, {}, result.stdout + result.stderr, 'no ')
    assert 'thd_fft_pct' not in result.stdout


def test_empty_wave_fails(tmp_path):
    voided(*run_post(tmp_path, text=''))


# THD_PCT OF RUN.LOG
@pytest.mark.parametrize('log, says', [
    ('fund_mV = 97.0\n', 'gives no thd_pct'),
    ('thd_pct = 1.0\nthd_pct = 1.0\n', 'gives thd_pct 2 times'),
    ('thd_pct = nan\n', 'thd_pct = nan'),
    ('thd_pct = 1.0x\n', 'no number'),
    ('thd_pct = 0\n', 'thd_pct = 0'),
    ('THD: 1.0 %\n', 'gives no thd_pct'),
])
def test_bad_thd_pct_fails(tmp_path, log, says):
    voided(*run_post(tmp_path, log=log), says)


def test_missing_run_log_fails(tmp_path):
    run_post(tmp_path)
    (tmp_path / 'run.log').unlink()
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environment, capture_output=True, text=True)
    voided(result.returncode, {}, result.stdout + result.stderr, 'run.log')


def test_harmonics_match_the_fourier_of_the_bench():
    deck = (ROOT / 'benches' / 'thd.sp').read_text()
    nfreqs = int(re.search(r'^set nfreqs=(\d+)$', deck, re.MULTILINE)[1])
    assert list(thd_post.HARMONICS) == list(range(2, nfreqs))
    assert f'wrdata {thd_post.WAVE} v(iout)' in deck
    assert math.isclose(thd_post.PERIOD_S, 1.0)
