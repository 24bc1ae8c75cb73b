"""THD of the thd bench by FFT of its output wave, held against the thd_pct of ngspice's fourier."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gm_post import PostError, read_values  # noqa: E402

WAVE = 'thd_wave.txt'
COLUMNS = ['time', 'v(iout)']
PERIOD_S = 1.0           # the bench drives 1 Hz
GRID = 4096              # uniform points over the last period
HARMONICS = range(2, 11) # as fourier with nfreqs = 11 in benches/thd.sp
AGREE = (0.8, 1.25)      # least and greatest thd_fft_pct / thd_pct


# OUTPUT WAVE
def read_wave(path):
    """Times and values of the wrdata file, with its header, every line two finite numbers and
    time rising."""
    if not path.exists():
        raise PostError(f'no {path}')
    lines = path.read_text(errors='replace').splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise PostError(f'{path} does not begin with the columns {" ".join(COLUMNS)}')
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            row = []
        if len(row) != 2 or len(words) != 2 or not all(math.isfinite(value) for value in row):
            raise PostError(f'{path} line {number} is no pair of numbers: {line!r}')
        rows.append(row)
    if len(rows) < 2:
        raise PostError(f'{path} holds {len(rows)} points')
    times, values = np.array(rows).T
    falls = np.flatnonzero(np.diff(times) <= 0)
    if falls.size:
        raise PostError(f'time does not rise at line {falls[0] + 3} of {path}')
    if times[-1] - times[0] < PERIOD_S:
        raise PostError(f'{path} spans {times[-1] - times[0]:.6g} s, less than one period of {PERIOD_S:g} s')
    return times, values


# SPECTRUM
def thd_fft_pct(times, values):
    """THD in percent of the last whole period, from harmonics 2 to 10 of an FFT on a uniform grid."""
    grid = times[-1] - PERIOD_S + PERIOD_S * np.arange(GRID) / GRID
    spectrum = np.abs(np.fft.rfft(np.interp(grid, times, values))) * 2 / GRID
    fundamental = spectrum[1]
    if not fundamental > 0:
        raise PostError('the output wave has no fundamental')
    return 100 * math.sqrt(sum(spectrum[harmonic] ** 2 for harmonic in HARMONICS)) / fundamental


# PRINTED THD
def read_thd_pct(log):
    if not log.exists():
        raise PostError(f'no {log}')
    value = read_values(log.read_text(errors='replace'), ['thd_pct'], str(log))['thd_pct']
    if value <= 0:
        raise PostError(f'{log} gives thd_pct = {value}')
    return value


def main():
    folder = Path(os.environ['SIGNOFF_DIR'])
    fourier = read_thd_pct(folder / 'run.log')
    fft = thd_fft_pct(*read_wave(folder / WAVE))
    ratio = fft / fourier
    if not AGREE[0] <= ratio <= AGREE[1]:
        raise PostError(f'the FFT gives a THD of {fft:.6g} % and ngspice\'s fourier {fourier:.6g} %, '
                        f'a ratio of {ratio:.4f} outside {AGREE[0]} to {AGREE[1]}')
    print(f'thd_fft_pct = {fft:.9g}')


if __name__ == '__main__':
    try:
        main()
    except (PostError, KeyError) as error:
        sys.exit(f'Error: {error}')
