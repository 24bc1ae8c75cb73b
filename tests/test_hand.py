import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / 'design' / 'gmcell'))

import hand  # noqa: E402
from hand import HandError  # noqa: E402

CASES = Path(__file__).parent / 'cases'


# LIMITS JUST PAST

@pytest.mark.parametrize('gm, expected', [(2.61, 1), (2.59, 0), (1.39, 1), (1.41, 0)])
def test_gm_just_past_the_window_is_a_miss(gm, expected):
    misses = hand.limit_misses('gm at 20 mV', {'tt_27': 2.0, 'ff_0': gm}, 1.4, 2.6, 'nA/V')
    assert len(misses) == expected, misses
    if expected:
        assert 'ff_0' in misses[0]


@pytest.mark.parametrize('current, expected', [(8.01, 1), (7.99, 0)])
def test_current_just_over_8_nA_is_a_miss(current, expected):
    misses = hand.limit_misses('vdd_gm current', {'ss_70': current}, None, 8.0, 'nA')
    assert len(misses) == expected, misses


@pytest.mark.parametrize('fraction, expected', [(0.999, 1), (1.001, 0)])
def test_id1_just_under_the_onset_is_a_miss(fraction, expected):
    onset = hand.weak_onset(1.5, 100e-9, 27)
    # 2 n beta UT^2 by hand: 2 x 1.5 x 100 nA/V2 x (25.865 mV)^2 = 200.7 pA
    assert onset == pytest.approx(200.7e-12, rel=1e-3)
    misses = hand.limit_misses('ID1 over Ilim', {'tt_70': fraction * onset / onset}, 1.0, None, '')
    assert len(misses) == expected, misses


def test_a_value_that_is_not_finite_fails():
    with pytest.raises(HandError, match='nan'):
        hand.limit_misses('gm at 20 mV', {'tt_27': float('nan')}, 1.4, 2.6, 'nA/V')


# WORST CORNER IN BOTH ORDERS

@pytest.mark.parametrize('values', [{'ss_0': 1.2, 'ff_70': 3.4}, {'ff_70': 3.4, 'ss_0': 1.2}])
def test_worst_corner_whichever_order(values):
    assert hand.worst(values) == ('ss_0', 1.2)
    assert hand.worst(values, lowest=False) == ('ff_70', 3.4)


def test_worst_of_nothing_fails():
    with pytest.raises(HandError):
        hand.worst({})


@pytest.mark.parametrize('order', [(48, 52), (52, 48)])
def test_segment_count_with_the_larger_margin_whichever_order(order):
    tables = {48: {'tt_0': 2.55e-9, 'tt_70': 1.9e-9}, 52: {'tt_0': 2.35e-9, 'tt_70': 1.75e-9}}
    count, margin = hand.choose_segments({n: tables[n] for n in order}, 1.4e-9, 2.6e-9)
    assert count == 52
    assert margin == pytest.approx(0.25e-9)


def test_segment_count_not_a_multiple_of_four_fails():
    with pytest.raises(HandError, match='multiple of four'):
        hand.choose_segments({50: {'tt_27': 2e-9}}, 1.4e-9, 2.6e-9)


@pytest.mark.parametrize('values', [[1.5e-9, 2.5e-9], [2.5e-9, 1.5e-9]])
def test_relative_margin_takes_the_nearer_end(values):
    assert hand.relative_margin(values, 1.4e-9, 2.6e-9) == pytest.approx(0.1 / 2.6)


# HAND FORMULAS AGAINST NUMBERS WORKED BY HAND

def test_ratio_window_at_5_23_matches_the_plan():
    # a ratio of 5.23 meets 6 at -1.55 mV of VSD1 error and 4 at +4.16 mV
    assert hand.ratio_error(5.23, 6.0) * 1e3 == pytest.approx(-1.554, abs=1e-3)
    assert hand.ratio_error(5.23, 4.0) * 1e3 == pytest.approx(4.164, abs=1e-3)
    assert hand.ratio_error(5.0, 5.0) == 0


def test_expected_extreme_of_40_samples():
    rng = np.random.default_rng(20261222)
    drawn = np.abs(rng.standard_normal((20000, 40))).max(axis=1).mean()
    assert hand.expected_extreme(40) == pytest.approx(drawn, rel=0.01)
    assert hand.expected_extreme(40) > hand.expected_extreme(10)


def test_m2_saturation_from_the_error_it_allows():
    # UT ln(n UT / 0.1 mV) at 27 C and n = 1.5: 25.865 mV x ln(388) = 154 mV
    assert hand.m2_saturation(1.5, 27) == pytest.approx(0.1541, abs=5e-4)


def test_band_noise_and_the_two_point_fit():
    flicker, floor = 3e-27, 2e-28
    spectrum = {f: flicker / f + floor for f in (0.1, 1.0)}
    assert hand.flicker_and_floor(spectrum[0.1], spectrum[1.0], 0.1, 1.0) == pytest.approx((flicker, floor))
    assert hand.band_noise(flicker, floor) == pytest.approx(flicker * math.log(100) + floor * 9.9)


def test_noise_frequencies_out_of_order_fail():
    with pytest.raises(HandError, match='rising'):
        hand.flicker_and_floor(1e-26, 1e-27, 1.0, 0.1)


def test_agreement_catches_a_factor_of_two():
    assert hand.agreement(1.05, 1.0, 0.10) == (pytest.approx(1.05), True)
    assert hand.agreement(2.0, 1.0, 0.10)[1] is False
    assert hand.agreement(0.5, 1.0, (0.7, 1.4))[1] is False
    with pytest.raises(HandError):
        hand.agreement(1.0, 0.0, 0.1)


# GARBLED OR MISSING NGSPICE OUTPUT

def test_values_are_read():
    assert hand.read_values('op3.gm = 1.5e-09\nid = 2e-10\n', ['gm', 'id'], 'run') == {'gm': 1.5e-9, 'id': 2e-10}


@pytest.mark.parametrize('text, match', [
    ('id = 2e-10\n', 'found 0'),
    ('gm = nan\n', 'not finite'),
    ('gm = 1e-9\ngm = 2e-9\n', 'found 2'),
    ('gm = 1.5e-0x\n', 'no number'),
    ('gm =\n', 'found 0'),
])
def test_garbled_values_fail(text, match):
    with pytest.raises(HandError, match=match):
        hand.read_values(text, ['gm'], 'run')


def test_table_is_read():
    table = hand.read_table(CASES / 'hand_table.txt', ['sweep', 'i(vu10)'], 3)
    assert table.shape == (3, 2)
    assert table[2, 1] == pytest.approx(4.14118978e-08)


@pytest.mark.parametrize('name, rows, match', [
    ('hand_table.txt', 4, '3 rows, expected 4'),
    ('hand_table_truncated.txt', 3, 'fields'),
    ('hand_table_nan.txt', 3, 'not finite'),
    ('hand_table_header.txt', 3, 'header'),
    ('no_such_table.txt', 3, 'cannot read'),
])
def test_garbled_tables_fail(name, rows, match):
    with pytest.raises(HandError, match=match):
        hand.read_table(CASES / name, ['sweep', 'i(vu10)'], rows)


def test_a_dead_operating_point_fails():
    cases = [('t10bal', 0.01, 2.05, 2.05, 2.05)]
    names = ['io', 'idd', 'id1g', *hand.CORE_NODES]
    text = '\n'.join(f't10bal_{name} = {"1e-15" if name == "id1g" else "1.0"}' for name in names)
    with pytest.raises(HandError, match='zero-current'):
        hand.parse_core(text + '\nt10bal_plot = op2\n', 'run', cases)


def test_a_case_without_a_plot_of_its_own_is_unsolved():
    cases = [('t10bal', 0.01, 2.05, 2.05, 2.05), ('t10up', 0.01, 2.055, 2.05, 2.05)]
    names = ['io', 'idd', 'id1g', *hand.CORE_NODES]
    text = '\n'.join(f't10bal_{name} = 1.0' for name in names) + '\nt10bal_plot = op1\n'
    text += '\n'.join(f't10up_{name} = 1.0' for name in names) + '\nt10up_plot = op1\n'
    values, unsolved = hand.parse_core(text, 'run', cases)
    assert list(values) == ['t10bal'] and unsolved == ['t10up']
    silent = text.replace('t10up_plot = op1', 't10up_plot = op2')
    silent = '\n'.join(line for line in silent.splitlines() if not line.startswith('t10up_') or '_plot' in line)
    assert hand.parse_core(silent, 'run', cases)[1] == ['t10up']
    half = silent + '\nt10up_io = 1.0\n'
    with pytest.raises(HandError, match='t10up_idd'):
        hand.parse_core(half, 'run', cases)
    with pytest.raises(HandError, match='t10up_plot'):
        hand.parse_core(text.replace('t10up_plot = op1', ''), 'run', cases)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(HandError, match='cannot read'):
        hand.read_limits(tmp_path / 'none.toml')
    (tmp_path / 'short.toml').write_text('[[corner]]\nname = "tt_27"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(HandError, match='no spec rows'):
        hand.read_limits(tmp_path / 'short.toml')


# NGSPICE ITSELF

def test_an_ngspice_error_fails(tmp_path):
    corner = hand.Corner('tt_27', 'tt', 27, 3.3)
    deck = hand.header(corner, 'broken deck') + '\nvdd vdd 0 3.3\n' + hand.control(['let x = v(nowhere)', 'print x'])
    with pytest.raises(HandError, match='ngspice'):
        hand.execute(hand.Run('broken', deck, {}), tmp_path / 'broken')


def test_one_segment_current_by_ngspice(tmp_path):
    corner = hand.Corner('tt_27', 'tt', 27, 3.3)
    deck = '\n'.join([hand.header(corner, 'one segment'), 'vdd vdd 0 3.3', 'vg g 0 2.05', 'vd d 0 3.28',
                      'x1 d g vdd vdd sg13_hv_pmos w=1.2u l=10u ng=1',
                      hand.control(['op', 'let id = i(vd)', 'print id'])])
    text = hand.execute(hand.Run('segment', deck, {}), tmp_path / 'segment')
    current = hand.read_values(text, ['id'], 'segment')['id']
    # triode at VSG = 1.25 V and VSD = 20 mV: tens of nA for one 1.2 x 10 um segment
    assert 20e-9 < current < 200e-9
