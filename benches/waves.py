"""Waveform measurements on the tables that ngspice writes with wrdata."""

import math
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


# WRDATA TABLES
def read(path, names):
    """(time, {name: values}) of a table written after 'set wr_singlescale' and 'set wr_vecnames'."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f'cannot read {path}: {error}') from None
    if not lines:
        raise WaveError(f'{path} is empty')

    header = lines[0].split()
    if not header or header[0].lower() != 'time':
        raise WaveError(f'{path} line 1: header {header} does not begin with time')
    columns = {}
    for name in names:
        found = [index for index, column in enumerate(header) if column.lower() == name.lower()]
        if len(found) != 1:
            raise WaveError(f'{path} line 1: header {header} has {len(found)} columns {name}')
        columns[name] = found[0]

    table = np.empty((len(lines) - 1, len(header)))
    for row, line in enumerate(lines[1:]):
        number = row + 2
        fields = line.split()
        if len(fields) != len(header):
            raise WaveError(f'{path} line {number}: {len(fields)} values, the header has {len(header)}')
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise WaveError(f'{path} line {number}: {field!r} is no number') from None
            if not math.isfinite(value):
                raise WaveError(f'{path} line {number}: {header[column]} is {field}')
            table[row, column] = value
        # The solver did not repeat a time point in our runs, but at the default 8 digits close points
        # late in a long run print alike. Both are refused, and the deck must set numdgt to 12.
        if row and table[row, 0] <= table[row - 1, 0]:
            if table[row, 0] == table[row - 1, 0]:
                raise WaveError(f'{path} line {number}: time {fields[0]} repeats the line before '
                                f'(too few digits, set numdgt)')
            raise WaveError(f'{path} line {number}: time {fields[0]} is earlier than on line {number - 1}')
    if len(table) < 2:
        raise WaveError(f'{path} holds {len(table)} time points, at least 2 are needed')

    return table[:, 0], {name: table[:, column] for name, column in columns.items()}


# TRACES
def trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise WaveError(f'{time.shape} time points against {values.shape} values')
    if len(time) < 2:
        raise WaveError(f'{len(time)} time points, at least 2 are needed')
    return time, values


def value_at(time, values, when):
    time, values = trace(time, values)
    if not time[0] <= when <= time[-1]:
        raise WaveError(f'{when:g} s lies outside the data ({time[0]:g} to {time[-1]:g} s)')
    return float(np.interp(when, time, values))


def span(time, values, start, stop):
    """Samples from start to stop, with the values at both ends interpolated."""
    time, values = trace(time, values)
    if not start < stop:
        raise WaveError(f'window from {start:g} to {stop:g} s is empty')
    first = value_at(time, values, start)
    last = value_at(time, values, stop)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise WaveError(f'window from {start:g} to {stop:g} s holds {np.count_nonzero(inside)} samples, '
                        f'at least 2 are needed')
    middle = (time > start) & (time < stop)
    return (np.concatenate(([start], time[middle], [stop])),
            np.concatenate(([first], values[middle], [last])))


def crossing(time, values, index, level):
    """Time at which the segment from sample index to the next passes level."""
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


# MEASUREMENTS
def windows(time, enable, threshold):
    """(start, stop) of every stretch with enable above threshold that begins with a rising crossing."""
    time, enable = trace(time, enable)
    high = enable >= threshold
    result = []
    start = None
    for index in range(len(time) - 1):
        if not high[index] and high[index + 1]:
            start = crossing(time, enable, index, threshold)
        elif high[index] and not high[index + 1] and start is not None:
            result.append((start, crossing(time, enable, index, threshold)))
            start = None
    if start is not None:
        result.append((start, float(time[-1])))
    if not result:
        raise WaveError(f'enable never rises through {threshold:g}')
    return result


def settle_time(time, values, final, tolerance, start, stop):
    """Seconds from start until values stay within tolerance of final up to stop."""
    time, values = span(time, values, start, stop)
    error = values - final
    outside = np.abs(error) > tolerance
    if outside[-1]:
        raise WaveError(f'never settles between {start:g} and {stop:g} s, {values[-1]:g} at the end '
                        f'is {abs(error[-1]):g} from {final:g}, more than {tolerance:g}')
    if not outside.any():
        return 0.0
    index = int(np.flatnonzero(outside)[-1])
    edge = final + math.copysign(tolerance, error[index])
    return crossing(time, values, index, edge) - start


def peak(time, values, start, stop):
    time, values = span(time, values, start, stop)
    return float(values.max())


def latest(settling):
    settling = list(settling)
    if not settling:
        raise WaveError('no settling times to pick the latest from')
    return max(settling)
