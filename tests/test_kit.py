import math

import pytest

from sevstack import Stack
from sevstack import kit as kitmod

GOOD = dict(w=1.2, l_total=9.6, segments=1)


# NAMES
def test_unknown_kit(refused):
    with refused('nokit'):
        kitmod.Kit('nokit')
    with refused('nokit'):
        Stack('sg13_hv_pmos', **GOOD, kit='nokit')


def test_unknown_device(refused):
    with refused('nokit'):
        Stack('nokit', **GOOD)


# LENGTH OF A LONG STACK
def test_long_stack_names_limit_and_smallest_count(refused):
    with refused() as error:
        Stack('sg13_hv_pmos', w=1.2, l_total=600, segments=24)
    assert 'kit limit of 10 um' in str(error.value)
    assert 'smallest valid count is 60' in str(error.value)


# GARBLED ARGUMENTS
@pytest.mark.parametrize('arguments', [
    dict(segments='fifty'),
    dict(segments=0),
    dict(segments=2.0),
    dict(l_total=-9.6),
    dict(w=-1.2),
    dict(w=math.nan),
    dict(l_total=math.nan),
    dict(l_total=math.inf),
    dict(w='1.2'),
], ids=['segments-fifty', 'segments-zero', 'segments-float', 'l_total-negative', 'w-negative',
        'w-nan', 'l_total-nan', 'l_total-inf', 'w-text'])
def test_garbled_argument(refused, arguments):
    with refused():
        Stack('sg13_hv_pmos', **{**GOOD, **arguments})


# KIT FILES
def test_garbled_technology_file(tmp_path):
    tech = tmp_path / 'ihp-sg13g2' / 'libs.tech' / 'klayout' / 'python' / 'sg13g2_pycell_lib'
    tech.mkdir(parents=True)
    (tech / 'sg13g2_tech.json').write_text('{"techParams": {"pmosHV_minW": ')
    with pytest.raises(kitmod.KitError, match='cannot read the technology parameters'):
        kitmod.Kit('ihp-sg13g2', root=tmp_path)


def test_missing_model_file(tmp_path):
    tech = tmp_path / 'ihp-sg13g2' / 'libs.tech' / 'klayout' / 'python' / 'sg13g2_pycell_lib'
    tech.mkdir(parents=True)
    real = kitmod.load().klayout_dir / 'python' / 'sg13g2_pycell_lib' / 'sg13g2_tech.json'
    (tech / 'sg13g2_tech.json').write_text(real.read_text())
    with pytest.raises(kitmod.KitError, match='has no model file'):
        kitmod.Kit('ihp-sg13g2', root=tmp_path)
