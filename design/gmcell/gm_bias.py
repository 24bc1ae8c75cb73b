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
CLAMP_UNITS = 26         # MBR, 10/10 um units in parallel
SERVO_TAIL = 4           # MS2, 10/10 um units in parallel
COMP_UNITS = 16          # MCC on VC, 10/10 um units in parallel
G3G_CAPS = 2             # MCG from g3g to vdd_bias, 10/10 um units in parallel
SERVO_BOOST = 8          # MS2X, 10/10 um units in parallel


def describe():
    cell = Tiler('gm_bias', ports=PORTS, directions=DIRECTIONS, generator='design/gmcell/gm_bias.py')
    vdd = 'vdd_bias'

    # REPLICA
    cell.place(Single(m1_pair.m1_stack(name='M1G'), nets=dict(s=vdd, g='vagnd', d='d1g', b=vdd)),
               single('M2G', PMOS, 10, 10, dict(s='d1g', g='vc', d='g3g', b=vdd), segments=10),
               single('M3G', NMOS, 10, 2.4, dict(d='d1g', g='g3g', s='vb', b='vss'), parallel=4))
    # The local loop of M2G and M3G around d1g has under 1 degree of phase margin at VTUNE = 50 mV
    # at ff_0 without MCG; two units give it 42 to 61 degrees (loop-gain study of gm_bias).
    cell.place(single('MCG', PMOS, 10, 10, dict(d=vdd, g='g3g', s=vdd, b=vdd), parallel=G3G_CAPS))

    # VB MIRROR, B = 3/2
    cell.place(Mirror(Stack(NMOS, w=10, l_total=80, segments=8, name='M45G'), {'M4G': 3, 'M5G': 2}, parallel=2,
                      gate='vb', source='vss', bulk='vss', drains={'M4G': 'vb', 'M5G': 'g3g'}))

    # SERVO OTA
    # NMOS inputs with PMOS diode loads, so that inputs 10 to 50 mV under the supply leave the
    # input devices about 0.4 V of drain voltage. The tail follows IB through VB.
    cell.place(single('MS1A', NMOS, 10, 10, dict(d='pa', g='d1g', s='tail', b='vss'), segments=8, parallel=4),
               single('MS1B', NMOS, 10, 10, dict(d='pb', g='vtune', s='tail', b='vss'), segments=8, parallel=4),
               single('MS2', NMOS, 10, 10, dict(d='tail', g='vb', s='vss', b='vss'), parallel=SERVO_TAIL))
    if COMP_UNITS:
        cell.place(single('MCC', NMOS, 10, 10, dict(d='vss', g='vc', s='vss', b='vss'), parallel=COMP_UNITS))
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
    # Four 0.3/10 um segments a side keep the crossover current of a 1 us edge on en inside the
    # start-up budget. The benches settle the inner nodes of the off stack by nodeset.
    # The pull-ups of the power-down switches hang 216 um2 of PMOS gate on their control. On en, a
    # 1 us edge drew about 3.4 uA from vdd_bias through that gate capacitance, so they hang on enr,
    # enb inverted once more, whose falling edge a pull-down 32 segments long holds to a fraction
    # of a uA. Its switch MF2 is four segments on enb at vss, and MF3, 28 segments with their gates
    # on vdd_bias, is always on, so that every inner net of MF3 follows enr while MF2 is off. With
    # all 32 segments on enb the gm bench found no operating point at ss_0 and sf_0, shunts or not:
    # the inner nets of that off stack carry almost no current at 0 C (scratch runs of 2026-12-23).
    cell.place(single('ME1', PMOS, 0.3, 10, dict(s=vdd, g='en', d='enb', b=vdd), segments=4),
               single('ME2', NMOS, 0.3, 10, dict(s='vss', g='en', d='enb', b='vss'), segments=4),
               single('MF1', PMOS, 0.3, 10, dict(s=vdd, g='enb', d='enr', b=vdd), segments=4),
               single('MF2', NMOS, 0.3, 10, dict(s='vss', g='enb', d='fs', b='vss'), segments=4),
               single('MF3', NMOS, 0.3, 10, dict(s='fs', g=vdd, d='enr', b='vss'), segments=28))

    # POWER-DOWN SWITCHES
    # The pull-ups on enr (MPC here, MTR and MVR of the timer) are 24 segments long, because all three
    # recharge their nodes at once at power-down, VC with its compensation capacitor. MPG is eight
    # segments long, because it discharges MCG, whose other plate is vdd_bias, and a single segment
    # drew 1.3 uA from the supply doing so.
    cell.place(single('MPC', PMOS, 0.3, 10, dict(s=vdd, g='enr', d='vc', b=vdd), segments=24),
               single('MPV', NMOS, 0.3, 10, dict(d='vb', g='enb', s='vss', b='vss')),
               single('MPG', NMOS, 0.3, 10, dict(d='g3g', g='enb', s='vss', b='vss'), segments=8))

    # BOOST TIMER
    # tm and tv are held at vdd_bias in power-down and run down on copies of IB once en is high, so
    # the boost lasts longer where the loop is slower, and it always ends. The VC pre-charge ends
    # where tm passes three gate drops (xc rises), and the VB clamp about 1.9 times later, where tv
    # passes one (xv rises), so that the servo has closed on VC before VB is let go.
    cell.place(single('MTR', PMOS, 0.3, 10, dict(s=vdd, g='enr', d='tm', b=vdd), segments=24),
               single('MTC', NMOS, 10, 10, dict(d='vss', g='tm', s='vss', b='vss')),
               single('MTI', NMOS, 10, 10, dict(d='tm', g='vb', s='vss', b='vss')),
               single('MTS1', NMOS, 0.3, 10, dict(d='xc', g='tm', s='tc1', b='vss')),
               single('MTD1', NMOS, 0.3, 10, dict(d='tc1', g='tc1', s='tc2', b='vss')),
               single('MTD2', NMOS, 0.3, 10, dict(d='tc2', g='tc2', s='vss', b='vss')),
               single('MTP1', PMOS, 0.3, 10, dict(s=vdd, g='r1', d='xc', b=vdd)))
    cell.place(single('MVR', PMOS, 0.3, 10, dict(s=vdd, g='enr', d='tv', b=vdd), segments=24),
               single('MVK', NMOS, 10, 10, dict(d='vss', g='tv', s='vss', b='vss'), parallel=3),
               single('MVI', NMOS, 10, 10, dict(d='tv', g='vb', s='vss', b='vss'), parallel=2),
               single('MTS2', NMOS, 0.3, 10, dict(d='xv', g='tv', s='vss', b='vss')),
               single('MTP2', PMOS, 0.3, 10, dict(s=vdd, g='r1', d='xv', b=vdd)))

    # CLAMP GATE DRIVE
    # xvb is xv inverted. The pull-up runs on the leaker reference, so the slow edge of xv draws
    # no crossover current, and enb holds xvb low in power-down.
    cell.place(single('MIV1', PMOS, 0.3, 10, dict(s=vdd, g='r1', d='iv', b=vdd)),
               single('MIV2', PMOS, 0.3, 10, dict(s='iv', g='xv', d='xvb', b=vdd)),
               single('MIV3', NMOS, 0.3, 10, dict(d='xvb', g='xv', s='vss', b='vss')),
               single('MIV4', NMOS, 0.3, 10, dict(d='xvb', g='enb', s='vss', b='vss')))

    # VB CLAMP
    # M1R is the M1 stack in saturation, so its current follows beta1 and the overdrive of M1 over
    # corners. Into MBR it sets a level a few mV above the final VB at VTUNE = 10 mV, where VB
    # settles slowest, and VB is switched onto it until xv rises.
    cell.place(single('MRW1', PMOS, 0.3, 10, dict(s=vdd, g='enb', d='sr1', b=vdd)),
               single('MRW2', PMOS, 0.3, 10, dict(s='sr1', g='xv', d='sr2', b=vdd)),
               Single(m1_pair.m1_stack(name='M1R'), nets=dict(s='sr2', g='vagnd', d='vbr', b=vdd)),
               single('MBR', NMOS, 10, 10, dict(d='vbr', g='vbr', s='vss', b='vss'), parallel=CLAMP_UNITS),
               single('MVW', NMOS, 0.3, 10, dict(d='vb', g='xvb', s='vbr', b='vss')),
               single('MBD', NMOS, 0.3, 10, dict(d='vbr', g='xv', s='vss', b='vss')))

    # SERVO BOOST
    # While VB is on its clamp the servo tail runs on vbr too, several times faster, so that it has
    # closed on VC when the clamp lets go.
    cell.place(single('MS2X', NMOS, 10, 10, dict(d='tail', g='vbr', s='vss', b='vss'), parallel=SERVO_BOOST))

    # VC PRE-CHARGE
    # MCS feeds MCR about 13 times IB on ten times the W/L of M2G, near the current density of M2G,
    # so vcr lies about VTUNE above the final VC. VC is switched onto it until xc rises.
    cell.place(single('MCR', PMOS, 10, 10, dict(s=vdd, g='vcr', d='vcr', b=vdd)),
               single('MCW', PMOS, 0.3, 10, dict(s='vcr', g='xc', d='ks', b=vdd)),
               single('MCS', NMOS, 10, 10, dict(d='ks', g='vb', s='vss', b='vss'), parallel=10),
               single('MVC', PMOS, 0.3, 10, dict(s='vc', g='xc', d='vcr', b=vdd)))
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
