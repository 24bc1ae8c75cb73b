"""gm_bias: replica bias, servo OTA, leaker, enable stage and power-down of gmcell."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sevstack import KitError, Mirror, Single, Stack, Tiler  # noqa: E402

import m1_pair  # noqa: E402
from gm_triode import NMOS, PMOS, single  # noqa: E402

PORTS = ('vagnd', 'vtune', 'en', 'enb', 'vc', 'vb', 'vdd_bias', 'vss')
DIRECTIONS = {'vagnd': 'INPUT', 'vtune': 'INPUT', 'en': 'INPUT', 'enb': 'OUTPUT', 'vc': 'OUTPUT',
              'vb': 'OUTPUT', 'vdd_bias': 'POWER', 'vss': 'GROUND'}
REFERENCE_DIODES = 6     # leaker reference, one well each so that no diode sees body effect


def describe():
    cell = Tiler('gm_bias', ports=PORTS, directions=DIRECTIONS, generator='design/gmcell/gm_bias.py')
    vdd = 'vdd_bias'

    # REPLICA
    cell.place(Single(m1_pair.m1_stack(name='M1G'), nets=dict(s=vdd, g='vagnd', d='d1g', b=vdd)),
               single('M2G', PMOS, 10, 10, dict(s='d1g', g='vc', d='g3g', b=vdd), segments=10),
               single('M3G', NMOS, 10, 2.4, dict(d='d1g', g='g3g', s='vb', b='vss'), parallel=4))

    # VB MIRROR, B = 3/2
    cell.place(Mirror(Stack(NMOS, w=10, l_total=80, segments=8, name='M45G'), {'M4G': 3, 'M5G': 2}, parallel=2,
                      gate='vb', source='vss', bulk='vss', drains={'M4G': 'vb', 'M5G': 'g3g'}))

    # SERVO OTA
    # NMOS inputs with PMOS diode loads, so that inputs 10 to 50 mV under the supply leave the
    # input devices about 0.4 V of drain voltage. The tail follows IB through VB.
    cell.place(single('MS1A', NMOS, 10, 10, dict(d='pa', g='d1g', s='tail', b='vss'), segments=8, parallel=4),
               single('MS1B', NMOS, 10, 10, dict(d='pb', g='vtune', s='tail', b='vss'), segments=8, parallel=4),
               single('MS2', NMOS, 10, 10, dict(d='tail', g='vb', s='vss', b='vss')))
    load = Stack(PMOS, w=10, l_total=160, segments=16, name='MSP')
    cell.place(Mirror(load, {'MS3A': 1, 'MS4A': 1}, gate='pa', source=vdd, bulk=vdd, drains={'MS3A': 'pa', 'MS4A': 'na'}),
               Mirror(load, {'MS3B': 1, 'MS4B': 1}, gate='pb', source=vdd, bulk=vdd, drains={'MS3B': 'pb', 'MS4B': 'vc'}),
               Mirror(Stack(NMOS, w=10, l_total=160, segments=16, name='MSN'), {'MS5A': 1, 'MS5B': 1},
                      gate='na', source='vss', bulk='vss', drains={'MS5A': 'na', 'MS5B': 'vc'}))

    # LEAKER
    # A chain of diodes sets a reference of tens of pA. MLK leaks a copy into the VB diode through
    # MLW, which MLS, a mirror of the M4G current, turns off as soon as the loop carries current.
    nodes = [vdd] + [f'r{index}' for index in range(1, REFERENCE_DIODES)] + ['rb']
    for index in range(REFERENCE_DIODES):
        source, node = nodes[index], nodes[index + 1]
        cell.place(single(f'MR{index + 1}', PMOS, 0.3, 10, dict(s=source, g=node, d=node, b=source)))
    cell.place(single('MRS', NMOS, 0.3, 10, dict(d='rb', g='en', s='vss', b='vss')),
               Mirror(Stack(PMOS, w=0.3, l_total=40, segments=4, name='ML'), {'MLU': 1, 'MLK': 1},
                      gate='r1', source=vdd, bulk=vdd, drains={'MLU': 'lk', 'MLK': 'lx'}),
               single('MLS', NMOS, 10, 10, dict(d='lk', g='vb', s='vss', b='vss'), parallel=4),
               single('MLW', NMOS, 0.3, 10, dict(d='lx', g='lk', s='vb', b='vss')),
               single('MLP', NMOS, 0.3, 10, dict(d='lk', g='enb', s='vss', b='vss')))

    # ENABLE STAGE
    # The pull-up is one segment. An off stack of several segments leaves its inner nodes with
    # no conductance at all while en is high, and ngspice then converges to false DC solutions
    # (seen at 70 C: VSD1 of 19 mV at VTUNE = 10 mV). The series nmos stack still starves the
    # crossover current.
    cell.place(single('ME1', PMOS, 0.3, 10, dict(s=vdd, g='en', d='enb', b=vdd)),
               single('ME2', NMOS, 0.3, 10, dict(s='vss', g='en', d='enb', b='vss'), segments=4))

    # POWER-DOWN SWITCHES
    cell.place(single('MPC', PMOS, 0.3, 10, dict(s=vdd, g='en', d='vc', b=vdd)),
               single('MPV', NMOS, 0.3, 10, dict(d='vb', g='enb', s='vss', b='vss')),
               single('MPG', NMOS, 0.3, 10, dict(d='g3g', g='enb', s='vss', b='vss')))
    return cell


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--out', default='build/gm_bias')
    args = parser.parse_args()
    try:
        cell = describe()
        path = cell.write(args.out, views=('spice',))['spice']
    except KitError as error:
        sys.exit(f'gm_bias: {error}')
    print(f'gm_bias: {len(cell.devices())} devices in {path}')


if __name__ == '__main__':
    main()
