import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location('nodeset', ROOT / 'benches' / 'nodeset.py')
nodeset = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nodeset)

VIEW = ROOT / 'views' / 'gmcell.spice'
CASE = ROOT / 'tests' / 'cases' / 'nodeset_cells.spice'


# NODESETS AGAINST THE NETLISTS
@pytest.mark.parametrize('name', sorted(nodeset.NODESETS))
def test_nodeset_names_every_inner_node_of_the_cell_and_no_other(name):
    values = nodeset.read_nodeset((ROOT / 'benches' / name).read_text())
    inner = nodeset.cell_nodes(VIEW.read_text(), 'gmcell', 'xdut')
    named = {node for node in values if node.startswith('xdut.')}
    assert sorted(named - inner) == [], 'nodes that the netlist no longer has'
    assert sorted(inner - named) == [], 'nodes of the netlist that the nodeset leaves out'


@pytest.mark.parametrize('name', sorted(nodeset.NODESETS))
def test_nodeset_top_nodes_are_undriven_ports_of_the_bench(name):
    bench = ROOT / 'benches' / nodeset.NODESETS[name][0]
    body = nodeset.deck_body(bench, name)
    ports = next(line.lower().split()[1:-1] for line in body if line.lower().startswith('xdut '))
    top = {node for node in nodeset.read_nodeset((ROOT / 'benches' / name).read_text()) if '.' not in node}
    assert top == set(ports) - nodeset.driven_nodes(body) - {'0'}


@pytest.mark.parametrize('name', sorted(nodeset.NODESETS))
def test_bench_includes_its_nodeset(name):
    bench = ROOT / 'benches' / nodeset.NODESETS[name][0]
    assert f'.include benches/{name}' in bench.read_text().splitlines()


# NETLIST WALK
def test_inner_nodes_of_a_hierarchy():
    nodes = nodeset.cell_nodes(CASE.read_text(), 'top', 'xdut')
    assert nodes == {'xdut.mid', 'xdut.xa.n1', 'xdut.xb.n1', 'xdut.xa.xc.deep'}


def test_unknown_cell_fails():
    with pytest.raises(nodeset.NodesetError, match='no subcircuit nokit_cell'):
        nodeset.cell_nodes(CASE.read_text(), 'nokit_cell', 'xdut')


# NODESET FILE
def test_nodeset_file_round_trip():
    values = {f'xdut.n{index}': 3.3 - index * 1e-4 for index in range(14)}
    text = nodeset.write_nodeset(values, ['title'])
    assert text.startswith('* title\n.nodeset ')
    assert nodeset.read_nodeset(text) == pytest.approx(values, abs=1e-6)
    assert max(len(line.split()) for line in text.splitlines()) <= nodeset.PER_LINE + 1


@pytest.mark.parametrize('text, match', [
    ('.nodeset v(a)=1 v(b)=2\n+ v(A)=3\n', 'set twice'),
    ('.nodeset v(a)=1.2.3\n', 'no number'),
    ('.nodeset v(a)=nan\n', 'no number'),
])
def test_garbled_nodeset_fails(text, match):
    with pytest.raises(nodeset.NodesetError, match=match):
        nodeset.read_nodeset(text)


def test_print_all_without_values_fails(tmp_path):
    (tmp_path / 'empty.txt').write_text('Error: no such vector\n')
    with pytest.raises(nodeset.NodesetError, match='no node voltages'):
        nodeset.read_print_all(tmp_path / 'empty.txt')
    (tmp_path / 'nan.txt').write_text('xdut.a = nan\n')
    with pytest.raises(nodeset.NodesetError, match='nan'):
        nodeset.read_print_all(tmp_path / 'nan.txt')


def test_deck_body_drops_control_and_own_nodeset():
    body = nodeset.deck_body(ROOT / 'benches' / 'gm.sp', 'gmcell_on.nodeset')
    text = '\n'.join(body).lower()
    assert '.control' not in text and '.endc' not in text and 'gmcell_on.nodeset' not in text
    assert 'xdut vinp vinn iout' in text
    assert {'vinp', 'vtune', 'iout', 'state', 'vdd_gm', 'vdd_bias', 'vagnd', 'en', 'vinn'} <= nodeset.driven_nodes(body)


def test_unknown_element_fails():
    with pytest.raises(nodeset.NodesetError, match='no element'):
        nodeset.cell_nodes('.subckt top a\nq1 a b c npn\n.ends top\n', 'top', 'xdut')
