"""gm_triode: the transconductor of gmcell, netlisted from its description."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sevstack import KitError, Mirror, Single, Stack, Tiler  # noqa: E402

import m1_pair  # noqa: E402

PMOS, NMOS = 'sg13_hv_pmos', 'sg13_hv_nmos'
PORTS = ('vinp', 'vinn', 'iout', 'vc', 'vb', 'enb', 'vdd_gm', 'vss')
DIRECTIONS = {'vinp': 'INPUT', 'vinn': 'INPUT', 'iout': 'OUTPUT', 'vc': 'INPUT', 'vb': 'INPUT',
              'enb': 'INPUT', 'vdd_gm': 'POWER', 'vss': 'GROUND'}


def single(name, device, w, l, nets, segments=1, parallel=1):
    stack = Stack(device, w=w, l_total=round(l * segments, 3), segments=segments, name=name)
    return Single(stack, nets=nets, parallel=parallel)


def describe():
    cell = Tiler('gm_triode', ports=PORTS, directions=DIRECTIONS, generator='design/gmcell/gm_triode.py')

    # INPUT PAIR
    cell.place(m1_pair.input_pair())

    # DRAIN REGULATION
    cell.place(single('M2A', PMOS, 10, 10, dict(s='d1a', g='vc', d='g3a', b='vdd_gm'), segments=10),
               single('M2B', PMOS, 10, 10, dict(s='d1b', g='vc', d='g3b', b='vdd_gm'), segments=10))

    # LOCAL LOOP
    cell.place(single('M3A', NMOS, 10, 2.4, dict(d='d1a', g='g3a', s='s3a', b='vss'), parallel=4),
               single('M3B', NMOS, 10, 2.4, dict(d='d1b', g='g3b', s='iout', b='vss'), parallel=4))

    # OUTPUT MIRROR AND SINKS
    m4 = Mirror(Stack(NMOS, w=10, l_total=40, segments=4, name='M4'), {'M4A': 1, 'M4B': 1}, parallel=4,
                gate='s3a', source='vss', bulk='vss', drains={'M4A': 's3a', 'M4B': 'iout'})
    m5 = Mirror(Stack(NMOS, w=10, l_total=80, segments=8, name='M5'), {'M5A': 1, 'M5B': 1}, parallel=4,
                gate='vb', source='vss', bulk='vss', drains={'M5A': 'g3a', 'M5B': 'g3b'})
    cell.place(m4, m5)

    # POWER-DOWN
    # The gate of M3B is held at iout rather than vss, so that it has less way to go after enable.
    cell.place(single('MPA', NMOS, 0.3, 10, dict(d='g3a', g='enb', s='vss', b='vss')),
               single('MPB', NMOS, 0.3, 10, dict(d='g3b', g='enb', s='iout', b='vss')))
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--out', default='build/gm_triode')
    args = parser.parse_args()
    try:
        cell = describe()
        path = cell.write(args.out, views=('spice',))['spice']
    except KitError as error:
        sys.exit(f'gm_triode: {error}')
    print(f'gm_triode: {len(cell.devices())} devices in {path}')


if __name__ == '__main__':
    main()
