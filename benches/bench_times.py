"""Run time of every bench at every corner, from the run folders that signoff leaves."""

import argparse
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r'^(?P<corner>.+)_sample_(?P<index>\d+)$')


class TimesError(Exception):
    pass


def run_time(folder):
    """Seconds from the start of ngspice to the end of the run, its post script included."""
    start = folder / 'run.log.cmd'
    ends = [folder / 'run.log', folder / 'post.log']
    if not start.exists() or not ends[0].exists():
        raise TimesError(f'{folder} holds no finished run (run.log.cmd and run.log)')
    seconds = max(path.stat().st_mtime for path in ends if path.exists()) - start.stat().st_mtime
    if seconds < 0:
        raise TimesError(f'{folder} ended before it started')
    return seconds


def collect(runs):
    """{bench: {corner: seconds}} and {bench: {corner: [seconds of each sample]}}."""
    spec = Path(runs) / 'spec'
    if not spec.is_dir():
        raise TimesError(f'no {spec}')
    corners, samples = {}, {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            match = SAMPLE.match(folder.name)
            if match:
                samples.setdefault(bench.name, {}).setdefault(match['corner'], []).append(run_time(folder))
            else:
                corners.setdefault(bench.name, {})[folder.name] = run_time(folder)
    if not corners and not samples:
        raise TimesError(f'no runs under {spec}')
    return corners, samples


def table(corners, samples):
    benches = sorted(set(corners) | set(samples))
    names = sorted({corner for times in corners.values() for corner in times})
    lines = ['| corner | ' + ' | '.join(f'{bench} (s)' for bench in benches) + ' |',
             '|---|' + '---|' * len(benches)]
    for corner in names:
        cells = [f'{corners[bench][corner]:.1f}' if corner in corners.get(bench, {}) else '' for bench in benches]
        lines.append(f'| {corner} | ' + ' | '.join(cells) + ' |')
    for corner in sorted({corner for times in samples.values() for corner in times}):
        cells = []
        for bench in benches:
            times = samples.get(bench, {}).get(corner)
            cells.append(f'{statistics.median(times):.1f} median, {max(times):.1f} most' if times else '')
        count = max(len(samples[bench].get(corner, [])) for bench in samples)
        lines.append(f'| {corner}, {count} samples | ' + ' | '.join(cells) + ' |')
    totals = [sum(corners.get(bench, {}).values()) + sum(sum(times) for times in samples.get(bench, {}).values())
              for bench in benches]
    lines.append('| all runs | ' + ' | '.join(f'{total:.0f}' for total in totals) + ' |')
    return '\n'.join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('runs', nargs='?', default='build/signoff/gmcell',
                        help='a folder that signoff run or signoff sim left')
    args = parser.parse_args()
    print(table(*collect(args.runs)))


if __name__ == '__main__':
    try:
        main()
    except TimesError as error:
        sys.exit(f'bench-times: {error}')
