import math
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

import klayout.db as db
import pytest

os.environ.setdefault('PDK_ROOT', '/opt/pdk')

from sevstack import KitError, drawn, pcell, tiler  # noqa: E402
from sevstack import kit as kitmod  # noqa: E402
from sevstack.route import ACTIV  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]



def actives_beyond_latchup_reach(cell):
    """Active of the routed cell's first array that lies farther than rule LU.a from its ring."""
    layout = cell.layout
    child = layout.cell(f'{cell.name}_0')
    layer = layout.find_layer(*ACTIV)
    ring = db.Region(child.shapes(layer))
    actives = db.Region(child.begin_shapes_rec(layer)) - ring
    assert not ring.is_empty() and not actives.is_empty()
    reach = round(kitmod.load().rule('LU_a') * 1000)
    return actives - ring.sized(reach)


@pytest.fixture(scope='session')
def m1_design():
    return drawn.load_generator(ROOT / 'design' / 'gmcell' / 'm1_pair.py')


@pytest.fixture
def build(tmp_path, monkeypatch):
    folder = tmp_path / 'build'
    monkeypatch.setattr(pcell, 'BUILD', folder)
    monkeypatch.setattr(tiler, 'BUILD', folder)
    return folder


@pytest.fixture
def refused(build):
    """A context that expects a KitError before klayout runs, leaving no file of any kind behind."""
    @contextmanager
    def expect(match=None):
        calls = len(pcell.CALLS)
        before = set(build.parent.rglob('*'))
        with pytest.raises(KitError, match=match) as error:
            yield error
        assert pcell.CALLS[calls:] == []
        assert sorted(set(build.parent.rglob('*')) - before) == []
    return expect


@pytest.fixture
def ngspice(tmp_path):
    """Runs a deck of tests/cases in its own folder, on one thread, and reads the values it prints."""
    def run(deck, files, names):
        kit = kitmod.load()
        folder = tmp_path / 'ngspice'
        home = folder / 'home'
        home.mkdir(parents=True)
        shutil.copy(kit.root / 'libs.tech' / 'ngspice' / '.spiceinit', folder / '.spiceinit')
        shutil.copy(ROOT / 'tests' / 'cases' / deck, folder / 'deck.cir')
        for name, text in files.items():
            (folder / name).write_text(text)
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

        # print writes "i(vout) = -3.04368e-08", once for one op
        values = {}
        for name in names:
            matches = re.findall(rf'^{re.escape(name)}\s*=\s*(\S+)\s*$', result.stdout, re.MULTILINE)
            assert len(matches) == 1, f'expected one line for {name}, found {len(matches)}\n{log}'
            try:
                values[name] = float(matches[0])
            except ValueError:
                pytest.fail(f'{name} = {matches[0]!r} is no number\n{log}')
            assert math.isfinite(values[name]), f'{name} = {values[name]}\n{log}'
        return values, log
    return run


def run_like_signoff(folder, bench, cells, temp=27):
    """A bench deck as signoff runs it: models, temperature and vdd, the cells, then the deck with
    its included nodeset files written in. Leaves run.sp and run.log in folder."""
    pdk = os.environ.get('PDK_ROOT', '/opt/pdk')
    shutil.copy(f'{pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit', folder / '.spiceinit')
    (folder / 'cells.spice').write_text(cells)
    title, *body = bench.read_text().splitlines()
    body = [(ROOT / line.split()[1]).read_text() if line.startswith('.include benches/') else line for line in body]
    head = [title, '.lib cornerMOShv.lib mos_tt', f'.temp {temp}', '.param vdd=3.3', '.include cells.spice']
    (folder / 'run.sp').write_text('\n'.join(head + body) + '\n')
    (folder / 'home').mkdir(exist_ok=True)
    environment = {'PATH': os.environ.get('PATH', '/usr/bin:/bin'), 'HOME': str(folder / 'home'),
                   'PDK_ROOT': pdk, 'PDK': 'ihp-sg13g2', 'OMP_NUM_THREADS': '1'}
    result = subprocess.run(['ngspice', '-b', 'run.sp'], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    (folder / 'run.log').write_text(result.stdout)
    return result, environment
