import re
from collections import Counter

import pytest

from conftest import ROOT
from sevstack import KitError, drawn

GENERATORS = ROOT / 'design' / 'gmcell'


@pytest.fixture(scope='module')
def cells():
    loaded = {name: drawn.load_generator(GENERATORS / f'{name}.py') for name in ('gm_triode', 'gm_bias', 'gmcell')}
    return {name: module.describe() for name, module in loaded.items()}


def device_lines(tiler):
    return [device for device in tiler.devices() if hasattr(device, 'model')]


def stacks(tiler):
    """Segments a device, by the device name before its string and segment numbers."""
    return Counter(re.sub(r'(_s\d+)?_\d+$', '', device.name) for device in device_lines(tiler))


# PORTS
def test_ports_of_the_plan(cells):
    assert cells['gm_triode'].ports == ['vinp', 'vinn', 'iout', 'vc', 'vb', 'enb', 'vdd_gm', 'vss']
    assert cells['gm_bias'].ports == ['vagnd', 'vtune', 'en', 'enb', 'vc', 'vb', 'vdd_bias', 'vss']
    assert cells['gmcell'].ports == ['vinp', 'vinn', 'iout', 'vagnd', 'vtune', 'en', 'enb', 'vc', 'vb',
                                     'vdd_gm', 'vdd_bias', 'vss']


# SIZES FROM THE HAND SIZING
def test_segment_counts(cells):
    triode, bias = stacks(cells['gm_triode']), stacks(cells['gm_bias'])
    assert triode['M1A'] == triode['M1B'] == 52
    assert triode['M2A'] == triode['M2B'] == 10
    assert triode['M3A'] == triode['M3B'] == 4
    assert triode['M4A'] == triode['M4B'] == 16
    assert triode['M5A'] == triode['M5B'] == 32
    assert bias['M1G'] == 52 and bias['M2G'] == 10 and bias['M3G'] == 4
    assert (bias['M4G'], bias['M5G']) == (48, 32)       # B = 1.5
    assert bias['MS1A'] == bias['MS1B'] == 32


def test_replica_matches_the_transconductor(cells):
    def sizes(tiler, name):
        return {(device.model, device.w_nm, device.l_nm) for device in device_lines(tiler)
                if re.sub(r'(_s\d+)?_\d+$', '', device.name) == name}
    for half, replica in (('M1A', 'M1G'), ('M2A', 'M2G'), ('M3A', 'M3G'), ('M5A', 'M5G')):
        assert sizes(cells['gm_triode'], half) == sizes(cells['gm_bias'], replica)


def test_written_netlist_has_no_multiplier(cells, build):
    path = cells['gmcell'].write_spice(build / 'gmcell.spice')
    text = path.read_text()
    assert not re.search(r'\bm\s*=', text, re.IGNORECASE)
    assert [line.split()[1] for line in text.splitlines() if line.startswith('.subckt')] == \
        ['gm_triode', 'gm_bias', 'gmcell']


# POWER-DOWN
def test_power_down_switches(cells):
    def gate_of(tiler, net):
        return {device.nets['g'] for device in device_lines(tiler) if device.nets['d'] == net and
                re.match(r'MP', device.name)}
    assert gate_of(cells['gm_triode'], 'g3a') == {'enb'}
    assert gate_of(cells['gm_triode'], 'g3b') == {'enb'}
    # the pull-up of VC hangs on enr, en inverted twice, so that a 1 us edge of en does not draw
    # the pull-ups' gate charge from vdd_bias
    assert gate_of(cells['gm_bias'], 'vc') == {'enr'}
    assert gate_of(cells['gm_bias'], 'vb') == {'enb'}
    assert gate_of(cells['gm_bias'], 'g3g') == {'enb'}


def test_servo_tail_follows_vb(cells):
    # MS2 follows VB; MS2X adds to it on the clamp level vbr only while the VB clamp holds
    tail = [device for device in device_lines(cells['gm_bias']) if re.match(r'MS2_', device.name)]
    boost = [device for device in device_lines(cells['gm_bias']) if re.match(r'MS2X_', device.name)]
    assert tail and {device.nets['g'] for device in tail} == {'vb'}
    assert boost and {device.nets['g'] for device in boost} == {'vbr'}


def test_enr_is_en_inverted_twice(cells):
    devices = device_lines(cells['gm_bias'])
    assert {device.nets['g'] for device in devices if device.nets['d'] == 'enb' and device.name.startswith('ME')} \
        == {'en'}
    assert {device.nets['g'] for device in devices if device.name.startswith('MF1')} == {'enb'}
    assert {device.nets['g'] for device in devices if device.name.startswith('MF2')} == {'enb'}


def test_enr_pull_down_is_one_switch_and_an_always_on_stack(cells):
    # MF2 switches at vss; MF3 above it has its gates on vdd_bias, so that no inner net floats
    devices = device_lines(cells['gm_bias'])
    switch = [device for device in devices if device.name.startswith('MF2_')]
    always_on = [device for device in devices if device.name.startswith('MF3_')]
    assert len(switch) == 4 and len(always_on) == 28
    assert {device.nets['g'] for device in always_on} == {'vdd_bias'}
    assert 'vss' in {device.nets['s'] for device in switch}
    assert 'enr' in {device.nets['d'] for device in always_on}
    assert not {device.nets['d'] for device in switch} & {'enr'}


# THE FAULT
def test_half_segments_still_tile(m1_design):
    pair = m1_design.input_pair(m1_design.SEGMENTS // 2)
    names = Counter(re.sub(r'_\d+$', '', device.name) for device in pair.devices())
    assert names['M1A'] == names['M1B'] == 26


@pytest.mark.parametrize('segments', [25, 0, 26.0])
def test_input_pair_refuses_counts_that_do_not_tile_in_abba(m1_design, segments):
    with pytest.raises(KitError):
        m1_design.input_pair(segments)
