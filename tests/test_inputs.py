import errno
import os
import re
import stat
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy
import pytest
from conftest import ROOT, actives_beyond_latchup_reach

from sevstack import drawn, pcell, tiler
from sevstack import kit as kitmod
from sevstack import GuardRing, KitError, Mirror, Pair, Single, Stack, Subcell, Tiler

PMOS = dict(device='sg13_hv_pmos', w=1.2, l_total=9.6 * 4, segments=4)
NMOS = dict(PMOS, device='sg13_hv_nmos')
SAFE = 'must begin with a letter and hold only letters, digits and underscores'


# KIT
@pytest.mark.parametrize('kit', [None, ''], ids=['none', 'empty'])
def test_kit_must_be_a_name(refused, kit):
    with refused(f"kit must be the name of an installed kit such as 'ihp-sg13g2', not {kit!r}"):
        Stack(**PMOS, kit=kit)


# GUARD RINGS
def test_ring_given_as_its_kind(refused):
    with refused("ring must be a GuardRing or None, not 'nwell_tie'"):
        Pair(Stack(**PMOS), ring='nwell_tie')


def test_nmos_pair_in_nwell_tie(refused):
    with refused("guard ring 'nwell_tie' goes only around PMOS arrays, not around the sg13_hv_nmos stack M"):
        Pair(Stack(**NMOS), ring=GuardRing('nwell_tie'))


def test_pmos_in_ptap(refused):
    stack = Stack(**PMOS, name='M2')
    with refused("guard ring 'ptap' goes only around NMOS arrays, not around the sg13_hv_pmos stack M2"):
        Single(stack, ring=GuardRing('ptap'))
    with refused("guard ring 'ptap' goes only around NMOS arrays"):
        Pair(stack, ring=GuardRing('ptap'))


# NAMES IN THE NETLIST
@pytest.mark.parametrize('name', ['M 1', ''], ids=['space', 'empty'])
def test_unsafe_stack_name(refused, name):
    with refused(f'stack name {name!r} {SAFE}'):
        Stack(**PMOS, name=name)


def test_unsafe_names_elsewhere(refused):
    stack = Stack(**PMOS)
    ring = GuardRing('nwell_tie')
    with refused(f"stack name 'M-B' {SAFE}"):
        Pair(stack, ring=ring, names=('MA', 'M-B'))
    with refused(f"net on MA.g 'in p' {SAFE}"):
        Pair(stack, ring=ring).connect('MA', s='vdd', g='in p')
    with refused(f"net on M.d '1d' {SAFE}"):
        Single(stack, nets=dict(s='vdd', g='vg', d='1d', b='vdd'))
    with refused(f"guard ring net 'vdd gm' {SAFE}"):
        GuardRing('nwell_tie', net='vdd gm')
    with refused(f"cell name 't x' {SAFE}"):
        Tiler('t x')
    with refused(f"port 'b c' {SAFE}"):
        Tiler('t', ports=('a', 'b c'))


# PORTS
@pytest.mark.parametrize('ports, port', [(('a', 'a', 'b'), 'a'), (('vdd', 'VDD'), 'VDD')],
                         ids=['same', 'case'])
def test_duplicated_port(refused, ports, port):
    with refused(f"port '{port}' of t is given twice, and the ports of a cell must differ even when case is ignored"):
        Tiler('t', ports=ports)


# NETS THAT SPICE MERGES
UNIT = dict(device='sg13_hv_nmos', w=1.0, l_total=2.0, segments=2)


def nmos(name, nets, ring=None):
    return Single(Stack(**UNIT, name=name), ring=ring, nets=nets)


@pytest.mark.parametrize('where', ['port', 'stack', 'mirror', 'ring', 'subcell'])
def test_ground_of_ngspice_is_no_net(refused, where):
    with refused("is the ground node of ngspice"):
        if where == 'port':
            Tiler('t', ports=('vin', 'gnd'))
        elif where == 'stack':
            nmos('M', dict(s='GND', g='vin', d='out', b='GND'))
        elif where == 'mirror':
            Mirror(Stack(**UNIT), {'MA': 1, 'MB': 1}, gate='vb', source='Gnd', bulk='vss')
        elif where == 'ring':
            GuardRing('ptap', net='gnd')
        else:
            child = Tiler('child', ports=('a', 'y', 'vss')).place(nmos('M', dict(s='vss', g='a', d='y', b='vss')))
            Subcell(child, 'x1', a='a', y='y', vss='gnd')


def test_inner_net_beside_a_port_of_other_case(refused, tmp_path):
    cell = Tiler('t', ports=('out', 'vin', 'vss')).place(
        nmos('M1', dict(s='vss', g='vin', d='OUT', b='vss')),
        nmos('M2', dict(s='vss', g='OUT', d='out', b='vss')))
    with refused('nets OUT and out of t differ only in case'):
        cell.write_spice(tmp_path / 't.spice')


def test_mirror_drain_beside_its_gate_of_other_case(refused, tmp_path):
    mirror = Mirror(Stack(**UNIT), {'MA': 1, 'MB': 1}, gate='vb', source='vss', bulk='vss',
                    drains={'MA': 'Vb', 'MB': 'out'})
    with refused('nets Vb and vb of t differ only in case'):
        Tiler('t', ports=('vb', 'out', 'vss')).place(mirror).write_spice(tmp_path / 't.spice')


def test_subcell_net_beside_a_port_of_other_case(refused, tmp_path):
    child = Tiler('child', ports=('a', 'y', 'vss')).place(nmos('M', dict(s='vss', g='a', d='y', b='vss')))
    parent = Tiler('parent', ports=('a', 'y', 'vss')).place(Subcell(child, 'x1', a='a', y='y', vss='VSS'))
    with refused('nets VSS and vss of parent differ only in case'):
        parent.write_spice(tmp_path / 'parent.spice')


@pytest.mark.parametrize('name', ['sg13_hv_nmos', 'SG13_LV_PMOS', 'rhigh', 'cap_cmim', 'ptap1'])
def test_cell_named_like_a_kit_model(refused, name):
    with refused(f"cell name '{name}' is the name of a model of kit ihp-sg13g2"):
        Tiler(name, ports=('a', 'y', 'vss'))


# NETS THAT NOTHING DRIVES
def test_mirror_gate_on_gates_alone(refused, tmp_path):
    mirror = Mirror(Stack(**UNIT), {'MA': 1, 'MB': 1}, gate='g', source='vss', bulk='vss',
                    drains={'MA': 'out1', 'MB': 'out2'})
    with refused(r'net g of t joins no port through a channel, so nothing sets its voltage \(MA_1.g, MA_2.g, '
                 r'MB_1.g, MB_2.g\)'):
        Tiler('t', ports=('out1', 'out2', 'vss')).place(mirror).write_spice(tmp_path / 't.spice')


def test_bias_on_gates_of_two_stacks(refused, tmp_path):
    cell = Tiler('t', ports=('d1', 'd2', 'vss')).place(
        nmos('M1', dict(s='vss', g='bias', d='d1', b='vss')),
        nmos('M2', dict(s='vss', g='bias', d='d2', b='vss')))
    with refused('net bias of t joins no port'):
        cell.write_spice(tmp_path / 't.spice')


def test_island_of_channels(refused, tmp_path):
    cell = Tiler('t', ports=('vin', 'out', 'vss')).place(
        nmos('M1', dict(s='x', g='vin', d='y', b='vss')),
        nmos('M2', dict(s='vss', g='x', d='out', b='vss')),
        nmos('M3', dict(s='vss', g='y', d='out', b='vss')))
    with refused('nets x, y of t join no port through a channel'):
        cell.write_spice(tmp_path / 't.spice')


def test_well_on_bulks_alone(refused, tmp_path):
    cell = Tiler('t', ports=('vin', 'out', 'vss')).place(nmos('M', dict(s='vss', g='vin', d='out', b='well')))
    with refused(r'net well of t joins no port through a channel, so nothing sets its voltage \(M_1.b, M_2.b\)'):
        cell.write_spice(tmp_path / 't.spice')


def test_net_on_gate_ports_of_subcells(refused, tmp_path):
    child = Tiler('child', ports=('a', 'y', 'vss')).place(nmos('M', dict(s='vss', g='a', d='y', b='vss')))
    parent = Tiler('parent', ports=('y1', 'y2', 'vss')).place(
        Subcell(child, 'x1', a='n', y='y1', vss='vss'), Subcell(child, 'x2', a='n', y='y2', vss='vss'))
    with refused(r'net n of parent joins no port through a channel, so nothing sets its voltage \(x1.a, x2.a\)'):
        parent.write_spice(tmp_path / 'parent.spice')


def test_net_driven_through_a_subcell(tmp_path):
    child = Tiler('child', ports=('a', 'y', 'vss')).place(nmos('M', dict(s='vss', g='a', d='y', b='vss')))
    parent = Tiler('parent', ports=('vin', 'y2', 'vss')).place(
        Subcell(child, 'x1', a='vin', y='n', vss='vss'), Subcell(child, 'x2', a='n', y='y2', vss='vss'))
    assert parent.write_spice(tmp_path / 'parent.spice').is_file()
    assert sorted(map(sorted, child.port_groups())) == [['a'], ['vss', 'y']]


# BULK OFF ITS RING
def test_bulk_inside_a_ptap_ring_on_another_net(refused, tmp_path):
    single = nmos('M', dict(s='vss', g='vg', d='vd', b='vss'), ring=GuardRing('ptap', net='vsub'))
    cell = Tiler('t', ports=('vg', 'vd', 'vss', 'vsub')).place(single)
    message = 'the ptap ring of M is on vsub, but the ring ties the bulk of its stacks, which is vss'
    with refused(message):
        cell.route()
    with refused(message):
        cell.write_spice(tmp_path / 't.spice')


def test_pair_bulk_off_its_ring(refused):
    pair = Pair(Stack(**PMOS), ring=GuardRing('nwell_tie', net='vdd_gm'))
    pair.connect('MA', s='vdd', g='inp', d='outp', b='vdd')
    pair.connect('MB', s='vdd', g='inn', d='outn', b='vdd')
    with refused('the nwell_tie ring of MA/MB is on vdd_gm, but the ring ties the bulk of its stacks, which is vdd'):
        pair.devices()


def test_pair_stacks_on_two_bulks(refused):
    pair = Pair(Stack(**PMOS), dummies=0)
    pair.connect('MA', s='vdd', g='inp', d='outp', b='vdd')
    pair.connect('MB', s='vdd', g='inn', d='outn', b='vdd2')
    with refused('the stacks of MA/MB sit in one well, so their bulks must be one net, not MA.b = vdd, MB.b = vdd2'):
        pair.devices()


def test_one_ring_object_for_two_arrays(tmp_path):
    ring = GuardRing('nwell_tie')
    first = Single(Stack(**PMOS, name='MP'), ring=ring, nets=dict(s='vdd_a', g='ga', d='da', b='vdd_a'))
    second = Single(Stack(**PMOS, name='MQ'), ring=ring, nets=dict(s='vdd_b', g='gb', d='db', b='vdd_b'))
    cell = Tiler('t', ports=('vdd_a', 'ga', 'da', 'vdd_b', 'gb', 'db')).place(first, second).route()
    assert (first.ring_net, second.ring_net, ring.net) == ('vdd_a', 'vdd_b', None)
    layer, (x1, _, x2, _) = cell.port_shapes['vdd_b']
    left, _, right, _ = cell.bbox
    assert layer == (8, 0) and x1 > (left + right) / 2, 'vdd_b must be labelled on the ring of MQ'


def test_ptap_rings_on_two_nets(refused):
    cell = Tiler('t', ports=('vg', 'vd', 'vss', 'wg', 'wd', 'vsub')).place(
        nmos('M', dict(s='vss', g='vg', d='vd', b='vss'), ring=GuardRing('ptap')),
        nmos('K', dict(s='vsub', g='wg', d='wd', b='vsub'), ring=GuardRing('ptap')))
    with refused('the ptap rings of t all tie the one p-substrate, so they must be one net, not M on vss, K on vsub'):
        cell.route()


def test_drawing_without_a_ring(refused):
    cell = Tiler('t', ports=('vg', 'vd', 'vss')).place(nmos('M', dict(s='vss', g='vg', d='vd', b='vss')))
    with refused('M has no guard ring, so the well or substrate under it would have no tie'):
        cell.route()


# ROWS PAST RULE LU.A
# With two dummies a row end, one segment fits while 5 W <= 2 (LU.a - 1.9 um) - 4 x 0.8 um.
WIDEST_WITH_TWO_DUMMIES = 6.6


@pytest.mark.parametrize('device, kind', [('sg13_hv_pmos', 'nwell_tie'), ('sg13_hv_nmos', 'ptap')])
def test_single_one_step_past_latchup_reach(refused, device, kind):
    stack = Stack(device, w=WIDEST_WITH_TWO_DUMMIES + 0.005, l_total=20, segments=2)
    with refused('one 6.605 um segment with 2 dummies a side is too wide for rule LU.a'):
        Single(stack, dummies=2, ring=GuardRing(kind), nets=dict(s='s', g='g', d='d', b='b')).devices()


@pytest.mark.parametrize('device, kind', [('sg13_hv_pmos', 'nwell_tie'), ('sg13_hv_nmos', 'ptap')])
def test_single_at_latchup_reach_is_drawn_within_it(build, device, kind):
    stack = Stack(device, w=WIDEST_WITH_TWO_DUMMIES, l_total=20, segments=2)
    single = Single(stack, dummies=2, ring=GuardRing(kind), nets=dict(s='s', g='g', d='d', b='b'))
    assert single.plan() == ['A', 'A']
    cell = Tiler('lu', ports=('s', 'g', 'd', 'b')).place(single).route()
    assert actives_beyond_latchup_reach(cell).is_empty()


def test_single_refused_where_a_pair_is(refused):
    stack = Stack('sg13_hv_pmos', w=10, l_total=40, segments=4)
    with refused('one ABBA unit of 10 um segments with 1 dummies a side is too wide for rule LU.a'):
        Pair(stack, dummies=1, ring=GuardRing('nwell_tie'), nets={
            'MA': dict(s='vdd', g='a', d='x', b='vdd'), 'MB': dict(s='vdd', g='b', d='y', b='vdd')}).devices()
    with refused('one 10 um segment with 2 dummies a side is too wide for rule LU.a'):
        Single(stack, dummies=2, ring=GuardRing('nwell_tie'), nets=dict(s='vdd', g='a', d='x', b='vdd')).devices()


# PARTIAL OUTPUT
@pytest.fixture(scope='module')
def drawn_cell(tmp_path_factory):
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pcell, 'BUILD', tmp_path_factory.mktemp('pcells'))
        single = nmos('M', dict(s='vss', g='vg', d='vd', b='vss'), ring=GuardRing('ptap'))
        return Tiler('t', ports=('vg', 'vd', 'vss'), directions={'vss': 'GROUND'}).place(single).route()


@pytest.fixture
def routed(drawn_cell, build):
    build.mkdir(parents=True, exist_ok=True)
    return lambda: drawn_cell


def test_write_into_a_folder(refused, build, routed):
    cell = routed()
    (build / 'taken').mkdir()
    with refused(r'taken is a folder, so the spice file of t cannot take its place'):
        cell.write_spice(build / 'taken')
    with refused("the gds file of t needs a file path, not ''"):
        cell.write_gds('')


def test_write_under_a_file(refused, build, routed):
    cell = routed()
    (build / 'notes').write_text('a file\n')
    with refused(r'notes/deeper lies under .*notes, which is a file and not a folder'):
        cell.write_lef(build / 'notes' / 'deeper' / 't.lef')


def test_write_that_fails_leaves_nothing(refused, build, monkeypatch, routed):
    cell = routed()

    def full(self, text):
        raise OSError(errno.ENOSPC, 'No space left on device', str(self))
    monkeypatch.setattr(Path, 'write_text', full)
    with refused('cannot write .* for t: No space left on device'):
        cell.write_spice(build / 'new' / 't.spice')


def test_gds_write_that_fails_leaves_nothing(refused, build, monkeypatch, routed):
    cell = routed()

    def broken(self, *args):
        raise RuntimeError('Unable to open file (errno=28) in Layout.write')
    monkeypatch.setattr(tiler.db.Layout, 'write', broken)
    with refused('cannot write .*t.gds for t: Unable to open file'):
        cell.write(build / 'views')


def test_read_only_folder(refused, build, monkeypatch, routed):
    cell = routed()
    folder = build / 'locked'
    folder.mkdir()
    folder.chmod(0o555)

    # Root writes into a folder of mode 555 all the same, so the refusal of the kernel is played.
    def denied(self, text):
        raise PermissionError(errno.EACCES, 'Permission denied', str(self))
    monkeypatch.setattr(Path, 'write_text', denied)
    with refused('cannot write .*locked.* for t: Permission denied'):
        cell.write(folder)
    folder.chmod(0o755)


def test_generator_that_fails_after_its_gds_leaves_no_view(build, monkeypatch, m1_design):
    real = os.replace
    moved = []

    def third_fails(source, target):
        if Path(target).parent == out and len(moved) == 2:
            raise OSError(errno.EDQUOT, 'Disk quota exceeded')
        real(source, target)
        if Path(target).parent == out:
            moved.append(Path(target).name)
    out = build / 'm1_pair'
    monkeypatch.setattr(tiler.os, 'replace', third_fails)
    monkeypatch.setattr(sys, 'argv', ['m1_pair.py', '--segments', '4', '--out', str(out)])
    with pytest.raises(SystemExit, match=r'^m1_pair: cannot write .*m1_pair.lef for m1_pair: Disk quota exceeded$'):
        m1_design.main()
    assert moved == ['m1_pair.gds', 'm1_pair.spice']
    assert not out.exists(), sorted(out.rglob('*'))


@pytest.mark.parametrize('mask, mode', [(0o022, 0o644), (0o027, 0o640)])
def test_files_follow_the_umask(build, mask, mode, routed):
    cell = routed()
    old = os.umask(mask)
    try:
        paths = cell.write(build / 'views')
    finally:
        os.umask(old)
    assert {view: stat.S_IMODE(path.stat().st_mode) for view, path in paths.items()} == \
        {'gds': mode, 'spice': mode, 'lef': mode}
    assert sorted(path.name for path in (build / 'views').iterdir()) == ['t.gds', 't.lef', 't.spice']


def test_ground_port_in_the_lef(build, routed):
    text = routed().write_lef(build / 't.lef').read_text()
    assert '  PIN vss\n    DIRECTION INOUT ;\n    USE GROUND ;\n' in text


# UPPER BOUNDS
NETS = dict(s='vss', g='vg', d='vd', b='vss')


@pytest.mark.parametrize('parallel', [1001, 10**9])
def test_parallel_past_its_bound(refused, parallel):
    with refused(f'parallel must be a whole number of at most 1000, not {parallel}'):
        Single(Stack(**UNIT), nets=NETS, parallel=parallel)


def test_parallel_at_its_bound():
    assert len(Single(Stack(**UNIT), nets=NETS, parallel=1000).devices()) == 2000


def test_segments_past_their_bound(refused):
    assert Stack('sg13_hv_nmos', w=1, l_total=1000, segments=1000).segments == 1000
    with refused('segments must be a whole number of at most 1000, not 1001'):
        Stack('sg13_hv_nmos', w=1, l_total=1001, segments=1001)


def test_devices_of_one_array_past_their_bound(refused):
    stack = Stack('sg13_hv_nmos', w=1, l_total=1000, segments=1000)
    assert Single(stack, nets=NETS, parallel=100)
    with refused('101 strings of 1000 segments for each of 1 stacks are more than the 100000 devices'):
        Single(stack, nets=NETS, parallel=101)


@pytest.mark.parametrize('ratio, parallel, match', [
    (10**9, 1, 'ratio of MB must be a whole number of at most 1000, not 1000000000'),
    (1001, 1, 'ratio of MB must be a whole number of at most 1000, not 1001'),
    (500, 3, r'MB of the mirror would hold 500 x 3 = 1500 strings, more than the 1000'),
], ids=['huge', 'just-past', 'ratio-times-parallel'])
def test_mirror_ratio_past_its_bound(refused, ratio, parallel, match):
    with refused(match):
        Mirror(Stack(**UNIT), {'MA': 1, 'MB': ratio}, parallel=parallel, gate='vb', source='vss', bulk='vss')


def test_mirror_ratio_at_its_bound():
    mirror = Mirror(Stack(**UNIT), {'MA': 1, 'MB': 1000}, gate='vb', source='vss', bulk='vss')
    assert mirror.strings('MB') == 1000


@pytest.mark.parametrize('l_total', [1e9, 1e9 + 0.005, 10000.005])
def test_length_past_its_bound(refused, l_total):
    with refused(f'l_total = {l_total} um is longer than 1000 segments of the kit limit of 10 um'):
        Stack('sg13_hv_pmos', w=1.2, l_total=l_total, segments=4)


def test_length_at_its_bound():
    assert Stack('sg13_hv_pmos', w=1.2, l_total=10000, segments=1000).l == 10


@pytest.mark.parametrize('dummies', [5, 10**9])
def test_dummies_past_their_bound(refused, dummies):
    with refused(f'dummies must be a whole number of segments a row end from 0 to 4, not {dummies}'):
        Single(Stack(**PMOS), dummies=dummies, ring=GuardRing('nwell_tie'))


def test_dummies_at_their_bound():
    single = Single(Stack(**PMOS), dummies=4, ring=GuardRing('nwell_tie'), nets=dict(s='vdd', g='g', d='d', b='vdd'))
    assert len(single.devices()) == 4 + 2 * 4 * len(single.plan())


def test_devices_of_one_cell_past_their_bound(refused):
    cell = Tiler('t', ports=('vg', 'vss'))
    for index in range(100):
        cell.place(Single(Stack('sg13_hv_nmos', w=1, l_total=1000, segments=1000, name=f'M{index}'),
                          nets=dict(s='vss', g='vg', d='vss', b='vss')))
    assert cell.device_count() == 100000
    extra = nmos('K', dict(s='vss', g='vg', d='vss', b='vss'))
    with refused('t would hold 100002 devices and instances, more than the 100000 sevstack writes in a cell'):
        cell.place(extra)
    assert cell.device_count() == 100000


# MALFORMED ARGUMENTS
@pytest.mark.parametrize('make, match', [
    (lambda: Mirror(Stack(**UNIT), {'MA': 1, 'MB': 1}, gate='vb', source='vss', bulk='vss', drains=['vb', 'out']),
     r"drains must be a mapping of each stack name to its drain net, not the list \['vb', 'out'\]"),
    (lambda: Single(Stack(**UNIT), nets=['vss', 'vg', 'vd', 'vss']),
     r"the nets of M must be a mapping of terminals d, g, s and b to nets, not the list \['vss', 'vg', 'vd', 'vss'\]"),
    (lambda: Pair(Stack(**PMOS), dummies=0, nets=[('vdd', 'a', 'x', 'vdd')]),
     r'the nets of MA/MB must be a mapping of each stack name to its terminals'),
    (lambda: Pair(Stack(**PMOS), dummies=0, nets={'MA': ['vdd', 'a', 'x', 'vdd']}),
     r"the nets of MA must be a mapping of terminals d, g, s and b to nets, not the list \['vdd'"),
    (lambda: Pair(Stack(**PMOS), names='AB'),
     r"names of a pair must be a tuple of its two stack names, not 'AB'"),
    (lambda: Tiler('t', ports=None), 'ports of t must be a tuple or list of port names, not None'),
    (lambda: Tiler('t', ports='vdd'), "ports of t must be a tuple or list of port names, not 'vdd'"),
    (lambda: Tiler('t', ports=('a',), directions=['a']), r"directions of t must be a mapping of ports"),
    (lambda: Tiler('t', ports=('a',), directions={'b': 'INPUT'}), "directions of t name 'b', which is no port"),
    (lambda: Tiler('t', ports=('a',), directions={'a': 'IN'}), "direction of port a of t must be one of INPUT"),
    (lambda: Stack(['sg13_hv_pmos'], w=1.2, l_total=9.6, segments=1),
     r"device must be the name of a device of kit ihp-sg13g2, not the list \['sg13_hv_pmos'\]"),
    (lambda: GuardRing(['ptap']), r"guard ring kind the list \['ptap'\] is unknown"),
], ids=['drains-list', 'single-nets-list', 'pair-nets-list', 'pair-terminals-list', 'names-string',
        'ports-none', 'ports-string', 'directions-list', 'direction-of-no-port', 'direction-unknown',
        'device-list', 'ring-kind-list'])
def test_malformed_argument(refused, make, match):
    with refused(match):
        make()


def test_subcell_nets_in_order(refused):
    child = Tiler('child', ports=('a', 'y', 'vss')).place(nmos('M', dict(s='vss', g='a', d='y', b='vss')))
    with refused(r"subcell x1 takes its nets by port name \(a=..., y=..., ...\), not in order as 'a', 'y', 'vss'"):
        Subcell(child, 'x1', 'a', 'y', 'vss')
    with refused("subcell name None must begin with a letter"):
        Subcell(child)


def test_output_path_of_the_wrong_type(refused, routed):
    cell = routed()
    with refused('the lef file of t needs a file path, not 5'):
        cell.write_lef(5)
    with refused("views of t must be a tuple of views such as gds, spice and lef, not 'gds'"):
        cell.write(views='gds')
    with refused("t has no view 'cdl'; the views are gds, spice, lef"):
        cell.write(views=('gds', 'cdl'))


def test_messages_name_objects(refused):
    stack = Stack(**UNIT)
    single = Single(stack, nets=NETS)
    child = Tiler('child', ports=('vg', 'vd', 'vss')).place(single)
    with refused('expected a Stack, not the Single M$'):
        Pair(single)
    with refused('the unit of a mirror must be a Stack, not the Tiler child$'):
        Mirror(child, {'MA': 1, 'MB': 1}, gate='vb', source='vss', bulk='vss')
    with refused('ring must be a GuardRing or None, not the Single M$'):
        Single(stack, ring=single)
    with refused('a subcell must be a Tiler, not the Single M; place a primitive with Tiler.place'):
        Subcell(single, 'x1')
    with refused('cannot place an object in t; place a Single, Pair, Mirror or Subcell'):
        Tiler('t').place(object())


def test_tiler_placed_without_subcell(refused):
    child = Tiler('child', ports=('vg', 'vd', 'vss')).place(nmos('M', NETS))
    with refused(r"the cell child cannot be placed in t as it is; place it as Subcell\(child, 'instance name', "
                 r"port=net, ...\)"):
        Tiler('t', ports=('vg', 'vd', 'vss')).place(child)


# GENERATORS
def generate(script, *args):
    environment = dict(os.environ, PDK_ROOT=os.environ['PDK_ROOT'])
    return subprocess.run([sys.executable, str(ROOT / 'design' / 'gmcell' / script), *args],
                          capture_output=True, text=True, env=environment, timeout=120)


@pytest.mark.parametrize('segments', ['6', '0', '-4'])
def test_generator_refuses_a_segment_count(tmp_path, segments):
    result = generate('m1_pair.py', '--segments', segments, '--out', str(tmp_path / 'out'))
    assert result.returncode == 1
    assert result.stderr == f'm1_pair: m1_pair needs a segment count that is a positive multiple of four, ' \
                            f'not {segments}\n'
    assert not (tmp_path / 'out').exists()


@pytest.mark.parametrize('script', ['gm_triode.py', 'gm_bias.py', 'gmcell.py'])
def test_generator_output_under_a_file(tmp_path, script):
    (tmp_path / 'taken').write_text('a file\n')
    result = generate(script, '--out', str(tmp_path / 'taken' / 'out'))
    cell = script[:-3]
    assert result.returncode == 1, result.stdout
    assert result.stderr.startswith(f'{cell}: ') and 'lies under' in result.stderr
    assert 'Traceback' not in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ['taken']


# SHAPES ON THE KIT GRID
# W and L that are odd multiples of the 5 nm grid put half-grid centres in the ring contacts and
# gate pads unless they are snapped.
def off_grid(cell):
    """Points of sevstack's own shapes and placements off the grid; the kit segment cells are the kit's."""
    layout = cell.layout
    kit_cells = {index for index in range(layout.cells()) if re.fullmatch(r'(pmos|nmos)HV_w\d+_l\d+',
                                                                          layout.cell(index).name)}
    places = []
    for index in range(layout.cells()):
        if index in kit_cells:
            continue
        own = layout.cell(index)
        for instance in own.each_inst():
            shift = instance.trans.disp
            if shift.x % 5 or shift.y % 5:
                places.append((own.name, 'placement', shift.x, shift.y))
        for layer in layout.layer_indexes():
            for shape in own.shapes(layer).each():
                if shape.is_text():
                    points = [db.Point(shape.text.x, shape.text.y)]
                else:
                    points = list(shape.polygon.each_point_hull())
                places += [(own.name, layout.get_info(layer).to_s(), point.x, point.y) for point in points
                           if point.x % 5 or point.y % 5]
    return places


@pytest.mark.parametrize('device, kind, w, dummies', [
    ('sg13_hv_pmos', 'nwell_tie', 6.605, 1), ('sg13_hv_nmos', 'ptap', 1.005, 2)], ids=['pmos', 'nmos'])
def test_single_of_odd_sizes_on_grid(build, device, kind, w, dummies):
    stack = Stack(device, w=w, l_total=19.99, segments=2)
    single = Single(stack, dummies=dummies, ring=GuardRing(kind), nets=dict(s='s', g='g', d='d', b='b'))
    cell = Tiler('odd', ports=('s', 'g', 'd', 'b')).place(single).route()
    assert off_grid(cell) == []


def test_pair_of_odd_sizes_on_grid(build):
    pair = Pair(Stack('sg13_hv_pmos', w=1.205, l_total=39.98, segments=4), ring=GuardRing('nwell_tie'), nets={
        'MA': dict(s='vdd', g='a', d='x', b='vdd'), 'MB': dict(s='vdd', g='b', d='y', b='vdd')})
    cell = Tiler('odd', ports=('vdd', 'a', 'b', 'x', 'y')).place(pair).route()
    assert off_grid(cell) == []


# SECOND PROBE
# Inputs from a second probe of the library, each as a user would write it.
def test_ancestor_and_descendant_of_one_name(refused, tmp_path):
    child = Tiler('amp', ports=('a', 'y', 'vss')).place(nmos('M', dict(s='vss', g='a', d='y', b='vss')))
    parent = Tiler('amp', ports=('a', 'y', 'vss')).place(Subcell(child, 'x1', a='a', y='y', vss='vss'))
    with refused('two different cells are named amp and amp'):
        parent.write_spice(tmp_path / 'amp.spice')
    middle = Tiler('mid', ports=('a', 'y', 'vss')).place(Subcell(child, 'x1', a='a', y='y', vss='vss'))
    top = Tiler('Amp', ports=('a', 'y', 'vss')).place(Subcell(middle, 'x1', a='a', y='y', vss='vss'))
    with refused('two different cells are named Amp and amp'):
        top.write_spice(tmp_path / 'top.spice')


@pytest.mark.parametrize('nets, match', [
    (dict(s='vss', g='d', d='d', b='vss'), 'joining its net d to M.d is not built yet'),
    (dict(s='vss', g='vss', d='d', b='vss'), r'joining its net vss to M.s, M.b, the ring is not built yet'),
], ids=['diode', 'gate-on-source'])
def test_single_with_its_gate_on_another_terminal(refused, nets, match):
    single = nmos('M', nets, ring=GuardRing('ptap'))
    ports = sorted(set(nets.values()))
    with refused(match):
        Tiler('t', ports=ports).place(single).route()


@pytest.mark.parametrize('gates, match', [
    (('vin', 'vin'), 'joining its net vin to MB.g'),
    (('db', 'da'), 'joining its net db to MB.d'),
], ids=['common-gate', 'cross-coupled'])
def test_pair_with_its_gates_joined(refused, gates, match):
    pair = Pair(Stack(**PMOS), ring=GuardRing('nwell_tie'), nets={
        'MA': dict(s='vdd', g=gates[0], d='da', b='vdd'), 'MB': dict(s='vdd', g=gates[1], d='db', b='vdd')})
    with refused(match):
        Tiler('t', ports=sorted({'vdd', 'da', 'db', *gates})).place(pair).route()


def test_stack_ends_of_one_net_in_two_channels(refused):
    single = Single(Stack('sg13_hv_nmos', w=1, l_total=6, segments=3), ring=GuardRing('ptap'),
                    nets=dict(s='x', g='g', d='x', b='vss'))
    assert single.plan() == ['AAA']
    with refused('the drawing of M puts the stack ends on x in 2 channels'):
        Tiler('t', ports=('x', 'g', 'vss')).place(single).route()


def test_common_source_in_one_channel_is_drawn(build):
    pair = Pair(Stack(**NMOS), ring=GuardRing('ptap'), nets={
        'MA': dict(s='tail', g='inp', d='da', b='vss'), 'MB': dict(s='tail', g='inn', d='db', b='vss')})
    cell = Tiler('t', ports=('tail', 'inp', 'inn', 'da', 'db', 'vss')).place(pair).route()
    assert set(cell.port_shapes) == {'tail', 'inp', 'inn', 'da', 'db', 'vss'}


def test_connect_after_route(refused, build):
    pair = Pair(Stack(**PMOS), ring=GuardRing('nwell_tie'), nets={
        'MA': dict(s='vdd', g='vinp', d='da', b='vdd'), 'MB': dict(s='vdd', g='vinn', d='db', b='vdd')})
    cell = Tiler('t', ports=('vdd', 'vinp', 'vinn', 'da', 'db')).place(pair).route()
    pair.connect('MA', g='vinn').connect('MB', g='vinp')
    with refused('the description of t has changed since route'):
        cell.write(build / 'views')
    with refused('the description of t has changed since route'):
        cell.area_um2
    assert cell.route().write(build / 'views')['gds'].is_file()


def test_stack_changed_once_made(refused):
    stack = Stack(**UNIT)
    with refused('the Stack M cannot be changed once made; make a new Stack with segments = 4'):
        stack.segments = 4
    assert stack.segments == 2


@pytest.mark.parametrize('make, key, value, match', [
    (lambda: Pair(Stack(**PMOS), dummies=0), 'pattern', 'AAB', 'the Pair MA/MB cannot be changed once made'),
    (lambda: Single(Stack(**PMOS), ring=GuardRing('nwell_tie')), 'dummies', 3, 'the Single M cannot be changed'),
    (lambda: GuardRing('ptap'), 'kind', 'nwell_tie', 'a GuardRing cannot be changed once made'),
    (lambda: Mirror(Stack(**UNIT), {'MA': 1, 'MB': 1}, gate='vb', source='vss', bulk='vss'), 'parallel', 10**9,
     'the Mirror MA/MB cannot be changed once made; make a new Mirror with parallel = 1000000000'),
    (lambda: Tiler('t', ports=('a',)), 'ports', 'abc', "the Tiler t cannot be changed once made; make a new Tiler "
     "with ports = 'abc'"),
], ids=['pair-pattern', 'single-dummies', 'ring-kind', 'mirror-parallel', 'tiler-ports'])
def test_description_changed_once_made(refused, make, key, value, match):
    made = make()
    with refused(match):
        setattr(made, key, value)


@pytest.mark.parametrize('name', ['sg13g2_inv_1', 'sg13g2_IOPadIn'])
def test_cell_named_like_a_kit_library_cell(refused, name):
    with refused(f"cell name '{name}' is the name of a model of kit ihp-sg13g2"):
        Tiler(name)


@pytest.mark.parametrize('name', ['nmosHV_w1200_l10000', 'PMOSHV_w300_l400'])
def test_cell_named_like_a_segment_cell(refused, name):
    with refused(f"cell name '{name}' is the name that sevstack gives a kit segment cell"):
        Tiler(name)


def test_name_past_its_bound(refused):
    assert Tiler('a' * 64)
    with refused("has 65 characters, more than the 64 sevstack takes"):
        Tiler('a' * 65)
    with refused("has 245 characters, more than the 64 sevstack takes"):
        Tiler('a' * 245)


def test_output_path_naming_a_folder(refused, routed):
    with refused('out/ names a folder, so the spice file of t cannot be written to it'):
        routed().write_spice('out/')


def test_output_path_in_the_home_folder(routed, build, monkeypatch):
    monkeypatch.setenv('HOME', str(build / 'home'))
    path = routed().write_spice('~/cells/t.spice')
    assert path == build / 'home' / 'cells' / 't.spice' and path.is_file()


def test_build_folder_that_is_a_file(refused, build, monkeypatch):
    build.parent.joinpath('taken').write_text('a file\n')
    monkeypatch.setattr(pcell, 'BUILD', build.parent / 'taken')
    cell = Tiler('t', ports=('vg', 'vd', 'vss')).place(nmos('M', NETS, ring=GuardRing('ptap')))
    with refused('cannot keep the kit segment nmosHV_w1000_l1000 under .*taken/pcells'):
        cell.route()


def test_segment_cache_that_is_a_folder(refused, build):
    (build / 'pcells' / 'nmosHV_w1000_l1000.gds').mkdir(parents=True)
    cell = Tiler('t', ports=('vg', 'vd', 'vss')).place(nmos('M', NETS, ring=GuardRing('ptap')))
    with refused('nmosHV_w1000_l1000.gds is a folder, where the cache of kit segments keeps the GDS'):
        cell.route()


def test_segment_cache_that_is_empty_is_drawn_again(build):
    cached = build / 'pcells' / 'nmosHV_w1000_l1000.gds'
    cached.parent.mkdir(parents=True)
    cached.write_bytes(b'')
    calls = len(pcell.CALLS)
    cell = Tiler('t', ports=('vg', 'vd', 'vss')).place(nmos('M', NETS, ring=GuardRing('ptap'))).route()
    assert len(pcell.CALLS) == calls + 1 and cached.stat().st_size > 0
    assert cell.write_gds(build / 't.gds').is_file()


def test_many_subcells_are_counted_once(refused):
    child = Tiler('child', ports=('a', 'y', 'vss')).place(nmos('M', dict(s='vss', g='a', d='y', b='vss')))
    calls = [Subcell(child, f'x{index}', a='a', y='y', vss='vss') for index in range(100001)]
    top = Tiler('top', ports=('a', 'y', 'vss'))
    with refused('top would hold 100001 devices and instances'):
        top.place(*calls)
    assert top.device_count() == 100000


def test_drawn_check_of_a_generator_without_a_cell(capsys):
    generator = ROOT / 'tests' / 'cases' / 'describes_nothing.py'
    assert drawn.main([str(generator), 'none.gds']) == 1
    assert capsys.readouterr().out == f'drawn: describe() of {generator} returned None, not the Tiler of its cell\n'
    with pytest.raises(KitError, match='the description to check must be a Tiler, not None'):
        drawn.check(None, 'none.gds')


@pytest.mark.parametrize('make, match', [
    (lambda: Tiler('t').place([nmos('M', NETS)]), r'cannot place the list \[the Single M\] in t'),
    (lambda: Single(Stack(**UNIT), ring=[GuardRing('ptap')]), r'ring must be a GuardRing or None, not the list \[a GuardRing\]'),
    (lambda: Subcell(Tiler('child', ports=('a',)), Tiler('other')), 'subcell name the Tiler other must begin'),
    (lambda: nmos('M', dict(s='vss', g=Tiler('other'), d='d', b='vss')), 'net on M.g the Tiler other must begin'),
    (lambda: Pair(Stack(**PMOS), dummies=0).connect(Pair(Stack(**PMOS), dummies=0), d='x'),
     r'the Pair MA/MB is not a stack of this array \(MA, MB\)'),
    (lambda: Mirror(Stack(**UNIT), {'MA': nmos('M', NETS), 'MB': 1}, gate='vb', source='vss', bulk='vss'),
     'ratio of MA must be a whole number of at least 1, not the Single M'),
    (lambda: drawn.check(Tiler('t').place(Mirror(Stack(**UNIT), {'MA': 1, 'MB': 1}, gate='vb', source='vss',
                                                 bulk='vss')), 'none.gds'),
     'the check of drawn segments knows no primitive the Mirror MA/MB'),
], ids=['list-placed', 'ring-in-a-list', 'subcell-swapped', 'cell-as-net', 'pair-as-stack-name',
        'single-as-ratio', 'mirror-in-drawn-check'])
def test_message_names_the_object(refused, make, match):
    with refused(match):
        make()


def test_kit_folder_that_is_no_sg13g2_kit(refused, tmp_path):
    (tmp_path / 'kits' / 'nokit').mkdir(parents=True)
    with refused("kit 'nokit' under .*kits is no SG13G2 kit such as 'ihp-sg13g2'"):
        kitmod.Kit('nokit', root=str(tmp_path / 'kits'))


def test_numbers_of_numpy_and_huge_lengths(refused):
    assert Stack('sg13_hv_pmos', w=numpy.float64(1.2), l_total=numpy.int64(20), segments=numpy.int64(2)).l == 10
    with refused(r'l_total = 1000000000.* um is no length that sevstack can build'):
        Stack('sg13_hv_pmos', w=1.2, l_total=10**400, segments=2)


def test_generator_with_a_bad_folder_draws_nothing(tmp_path):
    (tmp_path / 'taken').write_text('a file\n')
    environment = dict(os.environ, SEVSTACK_BUILD=str(tmp_path / 'build'))
    result = subprocess.run([sys.executable, str(ROOT / 'design' / 'gmcell' / 'm1_pair.py'),
                             '--out', str(tmp_path / 'taken')], capture_output=True, text=True,
                            env=environment, timeout=120)
    assert result.returncode == 1 and result.stderr.endswith('taken is a file and not a folder\n')
    assert sorted(path.name for path in tmp_path.iterdir()) == ['taken']
