import importlib.util
import math
import re
import subprocess
import sys

import pytest

from conftest import ROOT, run_like_signoff

BENCH = ROOT / 'benches' / 'thd.sp'
POST = ROOT / 'benches' / 'thd_post.py'
STANDIN = ROOT / 'tests' / 'cases' / 'thd_standin.spice'

spec = importlib.util.spec_from_file_location('nodeset', ROOT / 'benches' / 'nodeset.py')
nodeset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodeset)


def run_bench(folder, params=''):
    """The bench and its post script as signoff runs them, on the stand-in cell."""
    result, environment = run_like_signoff(folder, BENCH, STANDIN.read_text() + params)
    output = result.stdout + result.stderr
    code = result.returncode
    if code == 0:
        post = subprocess.run([sys.executable, str(POST)], cwd=ROOT, capture_output=True, text=True, timeout=60,
                              env=dict(environment, SIGNOFF_DIR=str(folder)))
        output += post.stdout + post.stderr
        code = post.returncode
    values = {name: float(text) for name, text in re.findall(r'^(\w+) = (\S+)\s*$', output, re.MULTILINE)}
    return code, values, output


# KNOWN VALUES
# The tenth harmonic shows that both methods count it.
@pytest.mark.parametrize('params, thd', [
    ('.param h2=0.01\n', 1.0),
    ('.param h3=0.02\n', 2.0),
    ('.param h2=0.01 h10=0.02\n', math.sqrt(5)),
])
def test_thd_of_the_standin(tmp_path, params, thd):
    code, values, output = run_bench(tmp_path, params)
    assert code == 0, output[-3000:]
    assert values['thd_pct'] == pytest.approx(thd, rel=1e-3)
    assert values['thd_fft_pct'] == pytest.approx(thd, rel=1e-3)
    assert values['fund_mV'] == pytest.approx(100, rel=1e-3)


def test_wave_holds_the_last_period(tmp_path):
    code, _, output = run_bench(tmp_path, '.param h2=0.01\n')
    assert code == 0, output[-3000:]
    lines = (tmp_path / 'thd_wave.txt').read_text().splitlines()
    assert lines[0].split() == ['time', 'v(iout)']
    assert float(lines[1].split()[0]) <= 1.0
    assert float(lines[-1].split()[0]) == pytest.approx(2.0, abs=1e-9)


# FAILED ANALYSES
def test_transient_that_stops_voids_the_run(tmp_path):
    code, values, output = run_bench(tmp_path, '.param tfail=1.5\n')
    assert code != 0, output[-3000:]
    assert 'the transient stopped before 2 s' in output
    assert 'thd_pct' not in values


def test_fourier_that_fails_voids_the_run(tmp_path):
    # A fundamental of 0.5 Hz needs 2 s of kept points, and the bench keeps 1.01 s.
    bench = tmp_path / 'thd.sp'
    bench.write_text(BENCH.read_text().replace('fourier 1 v(iout)', 'fourier 0.5 v(iout)'))
    result, _ = run_like_signoff(tmp_path, bench, STANDIN.read_text())
    assert result.returncode != 0, result.stdout[-3000:]
    assert 'no Fourier analysis of v(iout)' in result.stdout
    assert not re.search(r'^thd_pct = ', result.stdout, re.MULTILINE)


# STATE OF THE LOOP
def test_bench_starts_from_the_nodeset_of_the_noise_loop():
    body = nodeset.deck_body(BENCH, 'gmcell_noise.nodeset')
    noise = nodeset.deck_body(ROOT / 'benches' / 'noise.sp', 'gmcell_noise.nodeset')
    assert '.include benches/gmcell_noise.nodeset' in BENCH.read_text().splitlines()
    ports = next(line.lower().split()[1:-1] for line in body if line.lower().startswith('xdut '))
    top = {node for node in nodeset.read_nodeset((ROOT / 'benches' / 'gmcell_noise.nodeset').read_text())
           if '.' not in node}
    assert top == set(ports) - nodeset.driven_nodes(body) - {'0'}
    assert [line for line in body if line.lower().startswith('xdut ')] == \
           [line for line in noise if line.lower().startswith('xdut ')]
