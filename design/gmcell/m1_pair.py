"""m1_pair: the input pair M1A and M1B of the transconductor."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sevstack import GuardRing, KitError, Pair, Stack, Tiler, pcell  # noqa: E402

SEGMENTS = 52            # a side; a multiple of four so that half of it still tiles
W = 1.2
L_SEGMENT = 10.0
PORTS = ('vinp', 'vinn', 'd1a', 'd1b', 'vdd_gm')
DIRECTIONS = {'vinp': 'INPUT', 'vinn': 'INPUT', 'd1a': 'INOUT', 'd1b': 'INOUT', 'vdd_gm': 'POWER'}


def m1_stack(segments=SEGMENTS, name='M1'):
    return Stack('sg13_hv_pmos', w=W, l_total=round(L_SEGMENT * segments, 3), segments=segments, name=name)


def input_pair(segments=SEGMENTS):
    pair = Pair(m1_stack(segments), pattern='ABBA', dummies=1, ring=GuardRing('nwell_tie', net='vdd_gm'))
    pair.connect('M1A', s='vdd_gm', g='vinp', d='d1a', b='vdd_gm')
    pair.connect('M1B', s='vdd_gm', g='vinn', d='d1b', b='vdd_gm')
    return pair


def describe(segments=SEGMENTS):
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 4 or segments % 4:
        raise KitError(f'm1_pair needs a segment count that is a positive multiple of four, not {segments!r}')
    return Tiler('m1_pair', ports=PORTS, directions=DIRECTIONS,
                 generator='design/gmcell/m1_pair.py').place(input_pair(segments))


def build(segments=SEGMENTS):
    return describe(segments).route()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--segments', type=int, default=SEGMENTS)
    parser.add_argument('--out', default='build/m1_pair')
    args = parser.parse_args()
    try:
        cell = describe(args.segments)
        cell.check_folder(args.out)
        cell.route().write(args.out)
    except KitError as error:
        sys.exit(f'm1_pair: {error}')
    print(f'm1_pair: {len(cell.devices())} devices, {cell.area_um2:.0f} um2, {len(pcell.CALLS)} PCell calls')


if __name__ == '__main__':
    main()
