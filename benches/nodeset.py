"""Full nodesets of gmcell for the benches, from converged operating points at tt_27."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HEADER = ['.lib cornerMOShv.lib mos_tt', '.temp 27', '.param vdd=3.3', '.include gmcell.spice']
PER_LINE = 6
AGREE_V = 1e-3           # a repeated operating point may move a node by no more than this

# nodeset file, the bench whose sources and options set the state, and the state
NODESETS = {
    'gmcell_on.nodeset': ('gm.sp', 'the first state of the gm bench (VTUNE = 10 mV, inputs at vagnd)'),
    'gmcell_noise.nodeset': ('noise.sp', 'the noise bench (VTUNE = 20 mV, integrator loop)'),
    'gmcell_pd.nodeset': ('pd.sp', 'the pd bench (en low)'),
}


class NodesetError(Exception):
    pass


# NETLIST
NODE_COUNT = {'r': 2, 'c': 2, 'l': 2, 'd': 2, 'v': 2, 'i': 2, 'b': 2, 'f': 2, 'h': 2, 'e': 4, 'g': 4, 'm': 4}


def subcircuits(text):
    """{name: (ports, [(element, nets, cell or None)])} of every .subckt in the text, names lowercased."""
    cells, current = {}, None
    for line in _joined(text):
        words = line.lower().split()
        if not words or words[0].startswith('.') and words[0] not in ('.subckt', '.ends'):
            continue
        if words[0] == '.subckt':
            current = words[1]
            cells[current] = (words[2:], [])
        elif words[0] == '.ends':
            current = None
        elif current and words[0][0] == 'x':
            terms = [word for word in words[1:] if '=' not in word]
            cells[current][1].append((words[0], terms[:-1], terms[-1]))
        elif current:
            count = NODE_COUNT.get(words[0][0])
            if count is None or len(words) <= count:
                raise NodesetError(f'{words[0]} in {current} is no element that the walk knows')
            cells[current][1].append((words[0], words[1:count + 1], None))
    return cells


def cell_nodes(text, cell, prefix):
    """Inner nets of one instance of cell, named as ngspice names them (prefix.net, prefix.x1.net)."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NodesetError(f'no subcircuit {cell} in the netlist')
    nodes = set()

    def walk(name, path):
        ports, instances = cells[name]
        for _, nets, _ in instances:
            nodes.update(f'{path}.{net}' for net in nets if net not in ports and net != '0')
        for instance, _, child in instances:
            if child in cells:
                walk(child, f'{path}.{instance}')

    walk(cell, prefix)
    return nodes


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith('+') and lines:
            lines[-1] += ' ' + line[1:]
        elif not line.startswith('*'):
            lines.append(line)
    return lines


# NODESET FILE
def read_nodeset(text):
    """{node: volts} of the .nodeset lines of a file."""
    values = {}
    for line in _joined(text):
        if not line.lower().startswith('.nodeset'):
            continue
        for node, text in re.findall(r'v\(([^)]+)\)\s*=\s*(\S+)', line, re.IGNORECASE):
            if node.lower() in values:
                raise NodesetError(f'node {node} is set twice')
            try:
                value = float(text)
            except ValueError:
                raise NodesetError(f'node {node} is set to {text!r}, which is no number') from None
            if not math.isfinite(value):
                raise NodesetError(f'node {node} is set to {text!r}, which is no number')
            values[node.lower()] = value
    return values


def write_nodeset(values, title):
    lines = [f'* {line}' for line in title] + ['.nodeset']
    for count, (node, value) in enumerate(sorted(values.items())):
        if count and count % PER_LINE == 0:
            lines.append('+')
        lines[-1] += f' v({node})={value:.7g}'
    return '\n'.join(lines) + '\n'


# OPERATING POINT
def driven_nodes(body):
    """Nodes that a voltage source or behavioural source of the deck drives."""
    nodes = set()
    for line in _joined('\n'.join(body)):
        words = line.lower().split()
        if len(words) > 2 and words[0][0] in 'vb':
            nodes.add(words[1])
    return nodes


def deck_body(bench, nodeset):
    """The bench's netlist part, without its title, control block and its own nodeset file."""
    body, control = [], False
    for line in bench.read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith('.control'):
            control = True
        elif word.startswith('.endc'):
            control = False
        elif not control and word != '.end' and not (word.startswith('.include') and nodeset in word):
            body.append(line)
    return body


def read_print_all(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r'^(\S+) = (\S+)$', line.strip())
        if not match:
            continue
        value = float(match.group(2))
        if not math.isfinite(value):
            raise NodesetError(f'{match.group(1)} = {match.group(2)} in {path}')
        values[match.group(1).lower()] = value
    if not values:
        raise NodesetError(f'no node voltages in {path}')
    return values


def solve(netlist, bench, nodeset, folder):
    """Nodes of the cell at the bench's state, solved twice, the second time from the first."""
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get('PDK_ROOT', '/opt/pdk'))
    shutil.copy(pdk / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / '.spiceinit', folder / '.spiceinit')
    shutil.copy(netlist, folder / 'gmcell.spice')
    body = deck_body(bench, nodeset)
    start = []
    if (bench.parent / nodeset).exists():
        shutil.copy(bench.parent / nodeset, folder / 'start.nodeset')
        start = ['.include start.nodeset']
    control = ['.control', 'set num_threads=1', 'set numdgt=12', 'op', 'print all > first.txt',
               'op', 'print all > second.txt', '.endc', '.end']
    (folder / 'deck.cir').write_text('\n'.join([f'* nodeset of gmcell from {bench.name}'] + HEADER + start
                                               + body + control) + '\n')
    environment = dict(os.environ, HOME=str(folder), PDK_ROOT=str(pdk), PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
    result = subprocess.run(['ngspice', '-b', 'deck.cir'], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / 'ngspice.log').write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NodesetError(f'ngspice exited with {result.returncode}, see {folder / "ngspice.log"}')
    first, second = read_print_all(folder / 'first.txt'), read_print_all(folder / 'second.txt')
    driven = driven_nodes(body)
    values = {node: value for node, value in second.items()
              if '#' not in node and not node.startswith('n.') and node not in driven}
    moved = sorted(node for node in values if abs(values[node] - first.get(node, math.inf)) > AGREE_V)
    if moved:
        raise NodesetError(f'{len(moved)} nodes moved between the two operating points, {moved[0]} first')
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument('--netlist', default='build/gmcell/gmcell.spice')
    parser.add_argument('--build', default='build/nodeset')
    args = parser.parse_args()
    for nodeset, (deck, state) in NODESETS.items():
        values = solve(Path(args.netlist), ROOT / 'benches' / deck, nodeset, Path(args.build) / Path(nodeset).stem)
        title = [f'Nodeset of gmcell at tt_27, {state}.',
                 'Written by make nodeset (benches/nodeset.py) from a converged operating point; do not edit.']
        (ROOT / 'benches' / nodeset).write_text(write_nodeset(values, title))
        print(f'{nodeset}: {len(values)} nodes')


if __name__ == '__main__':
    try:
        main()
    except NodesetError as error:
        sys.exit(f'nodeset: {error}')
