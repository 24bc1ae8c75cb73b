import importlib.util
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / 'benches'))
spec = importlib.util.spec_from_file_location('startup_post', ROOT / 'benches' / 'startup_post.py')
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 3.3
STEP = 10e-6
VC_FINAL = 2.76
LIVE_NA = 1.1e-9
OUTPUT = 60e-12


# SYNTHETIC RUN
def run(taus=(2e-3, 3e-3), output_tau=1e-3, end_offset=0.0, drain_offset=0.0, boost_tail=0.0, spike=1.5e-6):
    """Two windows at 10 mV whose VC settles from 20 mV above with the given time constants, and one
    at 0 mV whose supply current falls back to its static value."""
    time = np.arange(0, 0.06 + STEP / 2, STEP)
    edges = [(0.002, 0.022, 10e-3), (0.025, 0.045, 10e-3), (0.047, 0.06, 0.0)]
    traces = {name: np.zeros_like(time) for name in post.COLUMNS}
    traces['v(vdd_bias)'][:] = VDD
    traces['v(vtune)'][:] = VDD - 10e-3
    traces['v(vc)'][:] = VDD
    traces['v(xdut.xbias.d1g)'][:] = VDD
    traces['supply'][:] = 1e-12
    windows, finals = [], {}
    for index, (start, stop, vtune) in enumerate(edges):
        on = (time >= start) & (time < stop)
        after = time[on] - start
        traces['v(en)'][on] = VDD
        traces['v(vtune)'][on] = VDD - vtune
        traces['supply'][on] = 2e-9 + spike * np.exp(-after / 20e-6)
        if vtune > 0:
            tau = taus[index]
            traces['v(vc)'][on] = VC_FINAL + 20e-3 * np.exp(-after / tau)
            traces['v(xdut.xbias.d1g)'][on] = VDD - vtune + drain_offset
            traces['output'][on] = OUTPUT * (1 - np.exp(-after / output_tau))
        else:
            traces['supply'][on] += boost_tail
        windows.append((start, float(time[on][-1]), vtune))
        vc = VC_FINAL if vtune > 0 else VDD
        finals[index + 1] = {'vc': vc + end_offset, 'supply': 2e-9, 'output': OUTPUT}
    chains = {}
    for index in (1, 2):
        chains.update({f'live{index}': LIVE_NA, f'probe{index}': LIVE_NA, f'inn{index}': 1.13e-9,
                       f'inp{index}': 1.13e-9 - OUTPUT})
    return time, traces, windows, finals, chains


def figures(**changes):
    time, traces, windows, finals, chains = run(**{key: value for key, value in changes.items()
                                                   if key != 'chains'})
    chains.update(changes.get('chains', {}))
    return post.figures(time, traces, windows, finals, chains, VDD)


# FIGURES
def test_settling_of_an_exponential_against_its_time_constant():
    result = figures(taus=(2e-3, 2e-3))
    assert result['vc_settle_ms'] == pytest.approx(2 * np.log(20), abs=0.02)


@pytest.mark.parametrize('taus', [(2e-3, 3e-3), (3e-3, 2e-3)], ids=['second-later', 'first-later'])
def test_later_edge_is_the_figure(taus):
    result = figures(taus=taus)
    assert result['vc_settle_ms'] == pytest.approx(3 * np.log(20), abs=0.02)
    assert {result['vc_settle_1_ms'], result['vc_settle_2_ms']} != {result['vc_settle_ms']}


@pytest.mark.parametrize('peak, over', [(2.01e-6, True), (1.99e-6, False)])
def test_peak_of_the_supply_current(peak, over):
    result = figures(spike=peak - 2e-9)
    assert (result['i_boost_uA'] > 2.0) == over


def test_settling_past_the_row_limit_is_a_figure_not_a_failure():
    result = figures(taus=(3.35e-3, 2e-3))
    assert result['vc_settle_ms'] > 10.0


@pytest.mark.parametrize('offset, fails', [(0.11e-3, True), (0.09e-3, False)])
def test_window_end_against_its_operating_point(offset, fails):
    if fails:
        with pytest.raises(post.PostError, match='from the operating point'):
            figures(end_offset=offset)
    else:
        assert figures(end_offset=offset)['vc_end_error_mV'] == pytest.approx(0.09, abs=0.005)


def test_dead_loop_fails_the_live_check():
    with pytest.raises(post.PostError, match='not live'):
        figures(drain_offset=1.01e-3)


def test_current_of_m1g_off_its_chain_fails():
    with pytest.raises(post.PostError, match='M1G carries'):
        figures(chains={'probe2': LIVE_NA * 0.84})


@pytest.mark.parametrize('when, over', [(10.05e-3, True), (9.95e-3, False)])
def test_output_settling_against_10_ms(when, over):
    # band of 10 % of the final current at 10 mV, so exp(-t / tau) = 0.1 at the given time
    result = figures(output_tau=when / np.log(10))
    assert result['iout_settle_ms'] == pytest.approx(when * 1e3, abs=0.02)
    assert (result['iout_settle_ms'] > 10.0) == over


def test_every_failed_check_is_named():
    with pytest.raises(post.PostError, match='from the operating point.*not live'):
        figures(end_offset=0.2e-3, drain_offset=2e-3)


def test_failed_run_names_what_it_measured_but_prints_no_figure():
    with pytest.raises(post.PostError) as error:
        figures(drain_offset=2e-3)
    measured = str(error.value).split('measured all the same: ')[1]
    assert 'i_boost_uA ' in measured and 'vc_settle_1_ms ' in measured
    assert '=' not in measured


def test_output_that_stays_off_fails():
    with pytest.raises(post.PostError, match='iout carries'):
        figures(chains={'inn1': 1.13e-9, 'inp1': 1.13e-9 - 2 * OUTPUT})


def test_boost_that_never_ends_fails():
    with pytest.raises(post.PostError, match='so the boost has not ended'):
        figures(boost_tail=15e-9)


@pytest.mark.parametrize('current, fails', [(5.01e-9, True), (4.99e-9, False)])
def test_supply_at_the_end_of_a_boost_window(current, fails):
    time, traces, windows, finals, chains = run()
    start, stop, _ = windows[2]
    traces['supply'][(time >= start) & (time <= stop)] = current
    if fails:
        with pytest.raises(post.PostError, match='so the boost has not ended'):
            post.figures(time, traces, windows, finals, chains, VDD)
    else:
        assert post.figures(time, traces, windows, finals, chains, VDD)['boost_end_ms'] == 0


def test_vc_that_never_settles_fails():
    with pytest.raises(post.PostError, match='window 2 .*never settles'):
        figures(taus=(2e-3, 20e-3), end_offset=0.0)


def test_run_without_a_boost_window_fails():
    time, traces, windows, finals, chains = run()
    with pytest.raises(post.PostError, match='no window'):
        post.figures(time, traces, windows[:2], finals, chains, VDD)


# WINDOWS AND END STATES
def test_wrong_count_of_windows_fails():
    time, traces, _, _, _ = run()
    with pytest.raises(post.PostError, match='3 on-windows'):
        post.on_windows(time, traces)


def test_end_state_at_each_window_end(tmp_path):
    table = tmp_path / 'states.txt'
    table.write_text(' time vb xdut.xbias.d1g n.xdut.x1#BI vgm#branch\n'
                     ' 0.000 0.0 3.3 1 1\n 0.005 0.3 3.29 1 1\n 0.010 0.31 3.28 1 1\n')
    states = post.end_states(table, [0.0050005])
    assert states == {0.0050005: {'vb': 0.3, 'xdut.xbias.d1g': 3.29}}
    with pytest.raises(post.PostError, match='no state at the window end of 7.500'):
        post.end_states(table, [0.0075])


@pytest.mark.parametrize('text', [' time vb\n 0.0 0.1\n 0.005 0.2x\n', ' time vb\n 0.0 0.1\n 0.005\n', ''],
                         ids=['garbled', 'truncated', 'empty'])
def test_garbled_end_states_fail(tmp_path, text):
    table = tmp_path / 'states.txt'
    table.write_text(text)
    with pytest.raises((post.PostError, post.waves.WaveError)):
        post.end_states(table, [0.005])


def test_missing_end_states_fail(tmp_path):
    with pytest.raises(post.PostError, match='cannot read'):
        post.end_states(tmp_path / 'none.txt', [0.005])


# OPERATING-POINT DECK
def test_final_deck_holds_en_high_and_the_window_state(tmp_path):
    run_deck = tmp_path / 'run.sp'
    run_deck.write_text('* run\n.param vdd=3.3\n.include cells.spice\nven en 0 pwl(0 0 5m 0\n+ 5.001m {vdd})\n'
                        'vtune vtune 0 pwl(0 {vdd - 10m}\n+ 52m {vdd - 20m})\nvgm vdd_gm 0 {vdd}\n'
                        '.nodeset v(vc)=3.3\n.control\ntran 1m 2m\n.endc\n.end\n')
    deck = post.final_deck(run_deck, {'vc': 2.76, 'vdd_gm': 3.3, 'xdut.xbias.d1g': 3.29}, 0.02)
    lines = deck.splitlines()
    assert 'ven en 0 {vdd}' in lines and 'vtune vtune 0 {vdd - 0.02}' in lines
    assert not any(line.startswith('+') or 'pwl' in line or 'tran' in line for line in lines)
    assert '.nodeset v(vc)=2.76' in lines and '.nodeset v(xdut.xbias.d1g)=3.29' in lines
    assert '.nodeset v(vc)=3.3' not in lines and not any('v(vdd_gm)' in line for line in lines)


def test_final_deck_of_a_run_without_ven_fails(tmp_path):
    run_deck = tmp_path / 'run.sp'
    run_deck.write_text('* run\nvtune vtune 0 3.29\n.end\n')
    with pytest.raises(post.PostError, match='no ven'):
        post.final_deck(run_deck, {}, 0.01)
