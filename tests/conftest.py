import os
from contextlib import contextmanager
from pathlib import Path

import pytest

os.environ.setdefault('PDK_ROOT', '/opt/pdk')

from sevstack import KitError, drawn, pcell, tiler  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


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
