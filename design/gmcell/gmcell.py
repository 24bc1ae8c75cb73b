"""gmcell: gm_triode and gm_bias joined, netlisted from their descriptions."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sevstack import KitError, Subcell, Tiler  # noqa: E402

import gm_bias  # noqa: E402
import gm_triode  # noqa: E402

PORTS = ('vinp', 'vinn', 'iout', 'vagnd', 'vtune', 'en', 'enb', 'vc', 'vb', 'vdd_gm', 'vdd_bias', 'vss')
DIRECTIONS = {'vinp': 'INPUT', 'vinn': 'INPUT', 'iout': 'OUTPUT', 'vagnd': 'INPUT', 'vtune': 'INPUT',
              'en': 'INPUT', 'enb': 'OUTPUT', 'vc': 'OUTPUT', 'vb': 'OUTPUT', 'vdd_gm': 'POWER',
              'vdd_bias': 'POWER', 'vss': 'GROUND'}


def describe():
    triode = gm_triode.describe()
    bias = gm_bias.describe()
    cell = Tiler('gmcell', ports=PORTS, directions=DIRECTIONS, generator='design/gmcell/gmcell.py')
    cell.place(Subcell(triode, 'triode', **{port: port for port in triode.ports}),
               Subcell(bias, 'bias', **{port: port for port in bias.ports}))
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--out', default='build/gmcell')
    args = parser.parse_args()
    try:
        cell = describe()
        path = cell.write(args.out, views=('spice',))['spice']
    except KitError as error:
        sys.exit(f'gmcell: {error}')
    print(f'gmcell: {len(cell.devices())} instances in {path}')


if __name__ == '__main__':
    main()
