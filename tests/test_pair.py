import re

import pytest
from conftest import actives_beyond_latchup_reach

from sevstack import GuardRing, Pair, Stack, Tiler, pcell
from sevstack import kit as kitmod

N = 52


@pytest.fixture(scope='module')
def m1(m1_design):
    return m1_design.build(N)


def m1_like(m1_design, segments, w=None, pattern='ABBA'):
    w = m1_design.W if w is None else w
    stack = Stack('sg13_hv_pmos', w=w, l_total=round(m1_design.L_SEGMENT * segments, 3),
                  segments=segments, name='M1')
    pair = Pair(stack, pattern, ring=GuardRing('nwell_tie', net='vdd_gm'))
    pair.connect('M1A', s='vdd_gm', g='vinp', d='d1a', b='vdd_gm')
    return pair.connect('M1B', s='vdd_gm', g='vinn', d='d1b', b='vdd_gm')


def route(m1_design, pair, name):
    return Tiler(name, ports=m1_design.PORTS).place(pair).route()


# PATTERNS AND NETS
@pytest.mark.parametrize('pattern, segments', [('AAB', N), ('ABCA', N), ('', N), (None, N),
                                               ('ABBAABBA', 50)])
def test_odd_pattern_is_refused(refused, m1_design, pattern, segments):
    with refused('odd'):
        m1_like(m1_design, segments, pattern=pattern)


def test_pair_terminal_without_net_is_refused(refused, m1_design, tmp_path):
    stack = Stack('sg13_hv_pmos', w=1.2, l_total=9.6 * 4, segments=4, name='M1')
    pair = Pair(stack, 'ABBA', ring=GuardRing('nwell_tie', net='vdd_gm'))
    pair.connect('M1A', s='vdd_gm', g='vinp', d='d1a', b='vdd_gm')
    pair.connect('M1B', s='vdd_gm', d='d1b', b='vdd_gm')
    with refused('terminal g of M1B is unconnected'):
        route(m1_design, pair, 'loose').write_gds(tmp_path / 'loose.gds')


# M1_PAIR NETLIST
def test_m1_pair_devices(m1):
    devices = {device.name: device for device in m1.devices()}
    assert len(devices) == len(m1.devices())

    for name, gate, drain in (('M1A', 'vinp', 'd1a'), ('M1B', 'vinn', 'd1b')):
        chain = [devices[f'{name}_{index}'] for index in range(1, N + 1)]
        assert len([key for key in devices if re.fullmatch(rf'{name}_\d+', key)]) == N
        assert chain[0].nets['s'] == 'vdd_gm' and chain[-1].nets['d'] == drain
        assert all(first.nets['d'] == second.nets['s'] for first, second in zip(chain, chain[1:]))
        assert len({device.nets['d'] for device in chain}) == N
        assert {device.nets['g'] for device in chain} == {gate}
        assert {device.nets['b'] for device in chain} == {'vdd_gm'}

    dummies = [device for device in devices.values() if 'dummy' in device.name]
    assert len(dummies) == 2 * len(m1.primitives[0].plan())
    assert all(set(device.nets.values()) == {'vdd_gm'} for device in dummies)
    assert len(devices) == 2 * N + len(dummies)


def test_m1_pair_draws_one_segment_a_device(m1):
    stack = m1.primitives[0].stack
    segment = m1.layout.cell(pcell.cell_name(stack.spec, stack.w_nm, stack.l_nm))
    child = m1.layout.cell(f'{m1.name}_0')
    drawn = sum(1 for instance in child.each_inst() if instance.cell_index == segment.cell_index())
    assert drawn == len(m1.devices())


def test_m1_pair_spice(m1, tmp_path):
    devices = {device.name: device for device in m1.devices()}
    terminals = kitmod.load().device('sg13_hv_pmos').terminals
    lines = m1.write_spice(tmp_path / 'm1_pair.spice').read_text().splitlines()
    instances = [line for line in lines if line.lower().startswith('x')]

    assert not any(line.startswith('+') for line in lines)
    assert sorted(line.split()[0][1:] for line in instances) == sorted(devices)
    for line in instances:
        words = line.split()
        device = devices[words[0][1:]]
        assert words[1:len(terminals) + 1] == [device.nets[terminal] for terminal in terminals]
        assert words[len(terminals) + 1] == 'sg13_hv_pmos'
        assert not re.search(r'\bm\s*=', line, re.IGNORECASE), line


# SEGMENT COUNTS
@pytest.mark.parametrize('segments', [50, 26])
def test_m1_pair_needs_multiple_of_four(refused, m1_design, segments):
    with refused('multiple of four'):
        m1_design.build(segments)


def test_half_of_m1_pair_still_tiles(m1_design, tmp_path):
    half = N // 2
    pair = m1_like(m1_design, half)
    rows = pair.plan()
    assert sum(row.count('A') for row in rows) == sum(row.count('B') for row in rows) == half

    cell = route(m1_design, pair, 'm1_half')
    assert len(cell.devices()) == 2 * half + 2 * len(rows)
    assert cell.write_gds(tmp_path / 'm1_half.gds').is_file()


# LATCH-UP REACH
def test_m1_pair_rows_within_latchup_reach(m1):
    pair = m1.primitives[0]
    assert len(pair.plan()[0]) <= pair.max_row_segments()
    assert actives_beyond_latchup_reach(m1).is_empty()


def test_wider_segment_gives_fewer_a_row(m1, m1_design):
    pair = m1.primitives[0]
    row = len(pair.plan()[0])
    w_nm = next(w_nm for w_nm in range(pair.stack.w_nm, 10001, 5)
                if m1_like(m1_design, N, w=w_nm / 1000).max_row_segments() < row)
    assert len(m1_like(m1_design, N, w=(w_nm - 5) / 1000).plan()[0]) == row

    wider = m1_like(m1_design, N, w=w_nm / 1000)
    assert len(wider.plan()[0]) < row
    assert actives_beyond_latchup_reach(route(m1_design, wider, 'm1_wide')).is_empty()


# GATE LINES OF A PAIR
def test_pair_segment_length_for_two_gate_lines(refused):
    ring = GuardRing('nwell_tie', net='vdd_gm')
    assert Pair(Stack('sg13_hv_pmos', w=1.2, l_total=1.3 * 4, segments=4), 'ABBA', ring=ring)
    with refused('too short to carry two gate lines'):
        Pair(Stack('sg13_hv_pmos', w=1.2, l_total=1.295 * 4, segments=4), 'ABBA', ring=ring)


# PLACING TWO PRIMITIVES
def test_net_across_primitives_is_refused(refused, m1_design):
    first = m1_like(m1_design, 4)
    second = Pair(Stack('sg13_hv_pmos', w=1.2, l_total=9.6 * 4, segments=4, name='M2'), 'ABBA',
                  ring=GuardRing('nwell_tie', net='vdd_gm'))
    second.connect('M2A', s='d1a', g='vc', d='x', b='vdd_gm')
    second.connect('M2B', s='d1b', g='vc', d='y', b='vdd_gm')
    with refused('join placed primitives'):
        Tiler('two', ports=('vinp', 'vinn', 'vc', 'x', 'y')).place(first, second).route()


# FIRST LINES OF THE LIBRARY
def test_first_lines(build):
    m1 = Stack('sg13_hv_pmos', w=1.2, l_total=499.2, segments=52)
    inp = Pair(m1, pattern='ABBA', dummies=1, ring=GuardRing('nwell_tie'))
    inp.connect('MA', s='vdd', g='inp', d='outp', b='vdd')
    inp.connect('MB', s='vdd', g='inn', d='outn', b='vdd')
    cell = Tiler('first', ports=('inp', 'inn', 'outp', 'outn', 'vdd')).place(inp).route()
    written = [cell.write_gds(), cell.write_spice(), cell.write_lef()]
    assert [path.name for path in written] == ['first.gds', 'first.spice', 'first.lef']
    assert all(path.parent == build / 'first' and path.stat().st_size for path in written)
