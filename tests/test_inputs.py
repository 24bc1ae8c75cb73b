import pytest

from sevstack import GuardRing, Pair, Single, Stack, Tiler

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
