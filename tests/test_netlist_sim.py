"""The netlisted stack against one long kit device, in ngspice."""

from pathlib import Path

import pytest

from sevstack import GuardRing, Single, Stack, Tiler

SUPPLY = 3.3
GATE = SUPPLY - 1.2
SEGMENTS = 5

# Five PSP segments in series draw 6.4 % (triode) and 9.6 % (saturation) more
# than one device of the summed length, at tt and 27 C. Against a reference of
# half or twice that length the ratio falls to 0.52 to 0.54 or rises to 2.1 to
# 2.2, so the bound sits between the two.
TOLERANCE = 0.20

DECK = Path(__file__).parent / 'cases' / 'stack_vs_device.cir'


def write_stack(path):
    stack = Stack('sg13_hv_pmos', w=1.2, l_total=10, segments=SEGMENTS, name='MS')
    # A stack without a ring has no metal on its bulk, so port b needs the well tie
    single = Single(stack, ring=GuardRing('nwell_tie'), nets=dict(s='s', g='g', d='d', b='b'))
    tiler = Tiler('stack', ports=('d', 'g', 's', 'b')).place(single).route()
    return tiler.write_spice(path).read_text()


@pytest.mark.parametrize('region, drain', [('triode', SUPPLY - 0.02), ('saturation', SUPPLY / 2)])
def test_stack_current_matches_one_long_device(tmp_path, ngspice, region, drain):
    netlist = write_stack(tmp_path / 'stack.spice')
    segments = [line for line in netlist.splitlines() if line.startswith('X')]
    assert len(segments) == SEGMENTS, f'expected {SEGMENTS} devices in the stack netlist:\n{netlist}'
    assert all(' sg13_hv_pmos w=1.2u l=2u ' in line for line in segments), netlist

    bias = f'.param supply={SUPPLY:g} gate={GATE:g} drain={drain:g}\n'
    values, log = ngspice(DECK.name, {'stack.spice': netlist, 'bias.spice': bias}, ['i(vstack)', 'i(vreference)'])
    stack_current, reference = values['i(vstack)'], values['i(vreference)']
    # the pmos current flows from source to drain, so both must be positive
    assert stack_current > 0 and reference > 0, log
    ratio = stack_current / reference

    summary = f'{region}: stack {stack_current:.4e} A, one device {reference:.4e} A, ratio {ratio:.4f}'
    assert abs(ratio - 1) <= TOLERANCE, summary
    assert abs(ratio / 2 - 1) > TOLERANCE, summary
    assert abs(ratio * 2 - 1) > TOLERANCE, summary
