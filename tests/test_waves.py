import importlib.util
import math
import re

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location('waves', ROOT / 'benches' / 'waves.py')
waves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(waves)

CASE = ROOT / 'tests' / 'cases' / 'waves'
RC_STEP = CASE / 'rc_step.txt'
COLUMNS = ['v(vc)', 'v(en)', 'v(xdut.xbias.d1g)', 'i(vgm)']
FINAL = 1.2
BAND = 1e-3


def exponential(time, start, crossing, step):
    """Excursion of step from FINAL at start that decays into the band at start + crossing."""
    tau = crossing / math.log(abs(step) / BAND)
    return np.where(time >= start, step * np.exp(-(time - start) / tau), 0.0)


def raises_naming(path, match, names=COLUMNS):
    with pytest.raises(waves.WaveError) as error:
        waves.read(path, names)
    assert str(path) in str(error.value)
    assert re.search(match, str(error.value)), str(error.value)


# SETTLING
@pytest.mark.parametrize('step', [0.1, -0.1])
@pytest.mark.parametrize('crossing', [10.001e-3, 9.999e-3])
def test_settling_either_side_of_ten_ms(crossing, step):
    time = np.linspace(0, 20e-3, 2001)
    values = FINAL + exponential(time, 0, crossing, step)
    figure = waves.settle_time(time, values, FINAL, BAND, 0, 20e-3)
    assert figure == pytest.approx(crossing, abs=1e-7)
    assert (figure > 10e-3) == (crossing > 10e-3)


def test_settled_from_the_start_reads_zero():
    time = np.linspace(0, 1e-3, 11)
    assert waves.settle_time(time, FINAL + 0.5 * BAND * np.sin(time * 1e4), FINAL, BAND, 0.15e-3, 1e-3) == 0


def test_outside_the_band_at_the_end_of_the_window_fails():
    time = np.linspace(0, 20e-3, 2001)
    values = FINAL + exponential(time, 0, 10e-3, 0.1)
    with pytest.raises(waves.WaveError, match='never settles'):
        waves.settle_time(time, values, FINAL, BAND, 0, 8e-3)


def test_window_of_one_sample_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(waves.WaveError, match='1 samples'):
        waves.settle_time(time, np.full(11, FINAL), FINAL, BAND, 0.25e-3, 0.35e-3)


# LATER OF TWO EDGES
@pytest.mark.parametrize('first, second', [(5e-3, 8e-3), (8e-3, 5e-3)])
def test_later_settling_of_two_windows_in_either_order(first, second):
    time = np.linspace(0, 40e-3, 4001)
    enable = np.where((time >= 1e-3) & (time < 19e-3) | (time >= 21e-3), 3.3, 0.0)
    values = FINAL + exponential(time, 1e-3, first, 0.1) + exponential(time, 21e-3, second, -0.1)
    found = waves.windows(time, enable, 1.65)
    assert len(found) == 2
    figure = waves.latest(waves.settle_time(time, values, FINAL, BAND, *window) for window in found)
    assert figure == pytest.approx(8e-3, abs=20e-6)


def test_latest_of_nothing_fails():
    with pytest.raises(waves.WaveError):
        waves.latest([])


# WINDOWS
def test_two_enable_pulses_give_two_windows_the_second_open_at_the_end():
    time = np.arange(11) * 1e-3
    enable = [0, 0, 1.2, 1.2, 0, 0, 0, 1.2, 1.2, 1.2, 1.2]
    found = waves.windows(time, enable, 0.6)
    assert np.allclose(found, [(1.5e-3, 3.5e-3), (6.5e-3, 10e-3)], rtol=0, atol=1e-12)


@pytest.mark.parametrize('enable', [[1.2] * 4, [0] * 4, [1.2, 1.2, 0, 0]])
def test_enable_without_a_rising_crossing_fails(enable):
    with pytest.raises(waves.WaveError, match='never rises'):
        waves.windows([0, 1, 2, 3], enable, 0.6)


# PEAK
@pytest.mark.parametrize('height', [2.001e-6, 1.999e-6])
def test_pulse_peak_either_side_of_two_microamps(height):
    time = np.linspace(0, 10e-6, 1001)
    values = height * np.exp(-((time - 4e-6) / 0.5e-6) ** 2)
    figure = waves.peak(time, values, 1e-6, 9e-6)
    assert figure == pytest.approx(height, rel=1e-9)
    assert (figure > 2e-6) == (height > 2e-6)


@pytest.mark.parametrize('values', [[3, 2, 1, 0], [0, 1, 2, 3]])
@pytest.mark.parametrize('start, stop, highest', [(0, 3, 3), (0.5, 2.5, 2.5)])
def test_peak_at_either_end_of_the_window(values, start, stop, highest):
    assert waves.peak([0, 1, 2, 3], values, start, stop) == highest


# VALUE AT A TIME
def test_value_between_samples_is_interpolated():
    assert waves.value_at([0, 1e-3], [0, 2.0], 0.25e-3) == pytest.approx(0.5)


@pytest.mark.parametrize('when', [-1e-9, 1e-3 + 1e-9])
def test_value_outside_the_data_fails(when):
    with pytest.raises(waves.WaveError, match='outside'):
        waves.value_at([0, 1e-3], [0, 2.0], when)


# WRDATA FILES
def test_rc_step_written_by_ngspice():
    time, values = waves.read(RC_STEP, COLUMNS)
    assert len(time) == 124 and time[0] == 0 and time[-1] == pytest.approx(8e-6)
    assert np.allclose(values['v(xdut.xbias.d1g)'], values['v(vc)'] / 2, rtol=0, atol=1e-8)
    assert np.allclose(values['i(vgm)'], values['v(vc)'] / 1e6, rtol=0, atol=1e-14)
    assert waves.windows(time, values['v(en)'], 0.5) == [pytest.approx((0.505e-6, 4.515e-6), abs=1e-12)]


def test_close_times_printed_alike_fail_and_twelve_digits_read():
    raises_naming(CASE / 'late_edge.txt', r'line 110: time 1\.00000000e-02 repeats .* numdgt', ['v(vc)'])
    time, values = waves.read(CASE / 'late_edge_numdgt12.txt', ['v(vc)'])
    assert np.all(np.diff(time) > 0) and len(values['v(vc)']) == 200


@pytest.mark.parametrize('line, edit, match', [
    (5, lambda fields: fields[:-1], 'line 5: 4 values, the header has 5'),
    (5, lambda fields: fields[:1] + ['1.0e-3x'] + fields[2:], "line 5: '1.0e-3x' is no number"),
    (5, lambda fields: fields[:1] + ['nan'] + fields[2:], r'line 5: v\(vc\) is nan'),
    (6, lambda fields: ['1.0e-9'] + fields[1:], 'line 6: time 1.0e-9 is earlier than on line 5'),
])
def test_garbled_row_fails(tmp_path, line, edit, match):
    lines = RC_STEP.read_text().splitlines()
    lines[line - 1] = ' '.join(edit(lines[line - 1].split()))
    path = tmp_path / 'garbled.txt'
    path.write_text('\n'.join(lines) + '\n')
    raises_naming(path, match)


@pytest.mark.parametrize('text, match', [
    (None, 'cannot read'),
    ('', 'is empty'),
    (RC_STEP.read_text().splitlines()[0] + '\n', 'holds 0 time points'),
    ('\n'.join(RC_STEP.read_text().splitlines()[:2]) + '\n', 'holds 1 time points'),
    ('index ' + RC_STEP.read_text(), 'does not begin with time'),
])
def test_garbled_file_fails(tmp_path, text, match):
    path = tmp_path / 'waves.txt'
    if text is not None:
        path.write_text(text)
    raises_naming(path, match)


def test_header_without_a_requested_name_fails():
    raises_naming(RC_STEP, r'has 0 columns v\(xdut\.d1g\)', ['v(vc)', 'v(xdut.d1g)'])
