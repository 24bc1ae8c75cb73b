"""Own check of one startup run: vc_settle and boost_current met, and the run's errors named where not."""

import re
import sys
from pathlib import Path

ROWS = ('vc_settle', 'boost_current')
ABOUT = {'vc_settle': 'time from the enable edge until VC stays within 1 mV of its final value',
         'boost_current': 'peak current from both supplies during start-up'}


class CheckError(Exception):
    pass


def statuses(table):
    """{row: status} of the rows of a signoff spec table, found by their about text."""
    table = Path(table)
    try:
        lines = table.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f'cannot read {table}: {error}') from None
    result = {}
    for row, about in ABOUT.items():
        found = [line for line in lines if line.startswith(f'| {about} |')]
        if len(found) != 1:
            raise CheckError(f'{table} holds {len(found)} lines of row {row}')
        cells = [cell.strip() for cell in found[0].strip().strip('|').split('|')]
        if len(cells) != 8:
            raise CheckError(f'{table}: row {row} has {len(cells)} columns, not 8')
        result[row] = cells[-1]
    return result


def errors(runs):
    """The 'Error:' lines of the run logs under a folder."""
    lines = []
    for log in sorted(Path(runs).glob('*/run.log')):
        lines += [f'{log.parent.name}: {line.strip()}' for line in log.read_text(errors='replace').splitlines()
                  if re.match(r'\s*Error:', line)]
    return lines


def main():
    if len(sys.argv) != 2:
        sys.exit('usage: startup_check.py SPEC_FOLDER')
    folder = Path(sys.argv[1])
    try:
        found = statuses(folder / 'table.md')
    except CheckError as error:
        sys.exit(f'startup check: {error}')
    missed = {row: status for row, status in found.items() if status != 'met on the schematic'}
    for row, status in found.items():
        print(f'{row}: {status}')
    if missed:
        for line in errors(folder / 'startup'):
            print(line)
        sys.exit(f'startup check: {", ".join(missed)} not met')


if __name__ == '__main__':
    main()
