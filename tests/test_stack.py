import pytest

from sevstack import GuardRing, Single, Stack, Tiler, pcell
from sevstack.route import TRACK_PITCH, VIA_PAD, assign_tracks

NETS = dict(s='vdd', g='vg', d='vd', b='vdd')
SPACE = TRACK_PITCH - VIA_PAD


# KIT SIZE RANGE
@pytest.mark.parametrize('w, l_total', [(10.0, 1.0), (1.2, 0.4)], ids=['widest', 'shortest'])
def test_kit_edge_builds(tmp_path, w, l_total):
    stack = Stack('sg13_hv_pmos', w=w, l_total=l_total, segments=1)
    path, _ = pcell.segment(stack.spec, stack.w_nm, stack.l_nm)
    assert path.is_file()

    single = Single(stack, ring=GuardRing('nwell_tie'), nets=NETS)
    cell = Tiler('edge', ports=('vdd', 'vg', 'vd')).place(single).route()
    assert cell.write_gds(tmp_path / 'edge.gds').is_file()


@pytest.mark.parametrize('w, l_total, match', [(10.01, 1.0, 'outside the kit range'),
                                               (1.2, 0.39, 'kit minimum of 0.4 um')],
                         ids=['too-wide', 'too-short'])
def test_past_kit_edge_is_refused(refused, w, l_total, match):
    with refused(match):
        Stack('sg13_hv_pmos', w=w, l_total=l_total, segments=1)


# NETS
def test_net_on_one_terminal_is_refused(refused, tmp_path):
    stack = Stack('sg13_hv_pmos', w=1.2, l_total=9.6, segments=1)
    with refused('net vd is unconnected'):
        single = Single(stack, ring=GuardRing('nwell_tie'), nets=NETS)
        cell = Tiler('loose', ports=('vdd', 'vg')).place(single).route()
        cell.write_gds(tmp_path / 'loose.gds')


# TRACK ASSIGNMENT
@pytest.mark.parametrize('spans', [
    {'a': (0, 2000), 'b': (1000, 3000)},
    {'b': (1000, 3000), 'a': (0, 2000)},
    {'a': (1000, 3000), 'b': (0, 2000)},
    {'a': (0, 3000), 'b': (1000, 2000)},
], ids=['in-order', 'reversed', 'names-swapped', 'contained'])
def test_overlapping_spans_take_two_tracks(spans):
    tracks = assign_tracks(spans)
    assert tracks['a'] != tracks['b']


# Spans are wire centre lines and the wires are VIA_PAD wide, so the space
# between two wires is the gap between their spans less VIA_PAD.
@pytest.mark.parametrize('space, shared', [(SPACE + 5, True), (SPACE, True), (SPACE - 5, False)])
def test_spans_share_a_track_only_at_spacing(space, shared):
    tracks = assign_tracks({'a': (0, 1000), 'b': (1000 + VIA_PAD + space, 3000)})
    assert (tracks['a'] == tracks['b']) == shared
