"""Reference chains of the gm bench: beta1 * VSD1, the current of M1G and gm_check_pct."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

CHAIN_DECK = Path(__file__).resolve().parent / 'gm_chain.sp'
DEAD_NA = 0.1            # a current of M1G under this at any VTUNE is the zero-current state
GATE_STEP_V = 2e-3       # gate difference of the mlow and mhigh chains
SLOPE_PROBES = ('vsg1a_20mV_mV', 'vsd1a_20mV_mV')
REPLICA_PROBES = tuple(f'{kind}1g_{vtune}mV_mV' for vtune in (10, 20, 50) for kind in ('vsg', 'vsd'))
CHAINS = ('mlow', 'mhigh', 'g10', 'g20', 'g50')


class PostError(Exception):
    pass


# PRINTED VALUES
def read_values(text, names, source):
    """{name: value} of the 'name = number' lines of the names, each given once and finite."""
    values = {}
    for name in names:
        found = re.findall(rf'^\s*{re.escape(name)}\s*=\s*(\S+)\s*$', text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise PostError(f'{source} gives no {name}')
        if len(found) > 1:
            raise PostError(f'{source} gives {name} {len(found)} times')
        try:
            value = float(found[0])
        except ValueError:
            raise PostError(f'{source} gives {name} = {found[0]!r}, which is no number') from None
        if not math.isfinite(value):
            raise PostError(f'{source} gives {name} = {found[0]}')
        values[name] = value
    return values


def header(run_deck, netlist):
    """Models, temperature, seed and vdd of the run: the lines of its deck before the cells."""
    lines = run_deck.read_text().splitlines()
    cells = [index for index, line in enumerate(lines)
             if line.lower().startswith('.include') and line.split()[-1].strip('"\'') == netlist]
    if not cells:
        raise PostError(f'{run_deck} does not include {netlist}')
    head = lines[1:cells[0]]
    if not any(line.lower().startswith('.lib') for line in head):
        raise PostError(f'{run_deck} loads no models before its cells')
    return head


# CHAIN DECK
def chain_deck(head, probes):
    """The chain deck at the probed bias, with every inner node of each chain started on a line
    from source to drain."""
    body = CHAIN_DECK.read_text().splitlines()
    segments = sum(1 for line in body if line.lower().startswith('xr'))
    bias = {'vsg1a': probes['vsg1a_20mV_mV'], 'vsd1a': probes['vsd1a_20mV_mV']}
    for vtune in (10, 20, 50):
        bias[f'vsg1g{vtune}'] = probes[f'vsg1g_{vtune}mV_mV']
        bias[f'vsd1g{vtune}'] = probes[f'vsd1g_{vtune}mV_mV']
    params = '.param ' + ' '.join(f'{name}={value / 1e3!r}' for name, value in bias.items())
    vdd = next((float(value) for value in re.findall(r'^\.param\s+vdd\s*=\s*(\S+)', '\n'.join(head),
                                                     re.MULTILINE | re.IGNORECASE)), None)
    if vdd is None:
        raise PostError('the run gives no vdd before its cells')
    drains = {'mlow': bias['vsd1a'], 'mhigh': bias['vsd1a'],
              'g10': bias['vsd1g10'], 'g20': bias['vsd1g20'], 'g50': bias['vsd1g50']}
    nodeset = []
    for chain, vsd_mV in drains.items():
        for node in range(1, segments):
            nodeset.append(f'.nodeset v(x{chain}.n{node})={vdd - vsd_mV / 1e3 * node / segments!r}')
    return '\n'.join([body[0]] + head + [params] + body[1:-1] + nodeset + [body[-1]]) + '\n'


def run_chains(folder, head, probes):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get('PDK_ROOT', '/opt/pdk'))
    shutil.copy(pdk / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / '.spiceinit', folder / '.spiceinit')
    (folder / 'chain.sp').write_text(chain_deck(head, probes))
    environment = dict(os.environ, HOME=str(folder), PDK_ROOT=str(pdk), PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
    try:
        result = subprocess.run(['ngspice', '-b', 'chain.sp'], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PostError(f'the chain deck did not run: {error}') from None
    (folder / 'chain.log').write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PostError(f'the chain deck failed (ngspice exited with {result.returncode}), see {folder / "chain.log"}')
    return read_values(result.stdout, [f'chain_{chain}_nA' for chain in CHAINS], 'the chain deck')


# FIGURES
def figures(gm_20mV, chains):
    """beta1 * VSD1 in nA/V, the current of M1G at each VTUNE and gm_check_pct."""
    beta1_vsd1 = (chains['chain_mlow_nA'] - chains['chain_mhigh_nA']) / GATE_STEP_V
    if not beta1_vsd1 > 0:
        raise PostError(f'the M1A chains give a slope of {beta1_vsd1:g} nA/V')
    result = {f'id1g_{vtune}mV_nA': chains[f'chain_g{vtune}_nA'] for vtune in (10, 20, 50)}
    dead = [name for name, current in result.items() if current < DEAD_NA]
    if dead:
        raise PostError(f'dead operating point, the current of M1G is under {DEAD_NA} nA ({", ".join(dead)})')
    result['beta1_vsd1'] = beta1_vsd1
    result['gm_check_pct'] = 100 * abs(gm_20mV - beta1_vsd1) / beta1_vsd1
    return result


def main():
    folder = Path(os.environ['SIGNOFF_DIR'])
    netlist = Path(os.environ.get('SIGNOFF_NETLIST', 'cells.spice')).name
    log = folder / 'run.log'
    if not log.exists():
        raise PostError(f'no {log}')
    probes = read_values(log.read_text(errors='replace'), ('gm_20mV',) + SLOPE_PROBES + REPLICA_PROBES, str(log))
    head = header(folder / 'run.sp', netlist)
    result = figures(probes['gm_20mV'], run_chains(folder / 'chain', head, probes))
    for name, value in result.items():
        print(f'{name} = {value:.9g}')


if __name__ == '__main__':
    try:
        main()
    except (PostError, KeyError) as error:
        sys.exit(f'Error: {error}')
