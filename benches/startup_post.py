"""Settling, boost and live checks of the startup bench, against operating points solved from each window's end."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import waves  # noqa: E402
from gm_post import PostError, header, read_values  # noqa: E402

BENCHES = Path(__file__).resolve().parent
CHAIN_DECK = BENCHES / 'gm_chain.sp'
WAVE = 'startup_wave.txt'
STATES = 'startup_states.txt'
WINDOWS = 6
EDGE = 1e-6              # a window ends where en begins to fall, half an edge before its crossing
STATE_GRID = 5e-3        # the tran step of the deck, on which linearize writes the end states
SETTLE_V = 1e-3          # VC band of the vc_settle row
END_AGREE_V = 0.1e-3     # a window's end against the operating point solved from it
LIVE_VTUNE = 9e-3        # windows at VTUNE of 10 mV and more get the settling, live and output checks
LIVE_V = 1e-3            # drain of M1G against vtune at a window's end
LIVE_CURRENT = 0.15      # current of M1G against its chain at VSD = VTUNE, relative
OUTPUT_CURRENT = 0.2     # final output current against chains at the bias of M1A and M1B, relative
STATIC_BAND = 2e-9       # supply current after the boost against its value at the window end, VTUNE of 0 and below
STATIC_MAX = 5e-9        # the replica branch of the boost alone draws about 15 nA
COLUMNS = ('v(en)', 'v(vtune)', 'v(vdd_bias)', 'v(vc)', 'v(vb)', 'v(xdut.xbias.d1g)', 'supply', 'output')
PROBES = ('vc', 'vb', 'd1g', 'd1a', 'd1b', 'supply', 'output', 'vinp', 'vinn', 'ground')


# WINDOWS
def on_windows(time, traces):
    """[(start, stop, vtune_V)] of every on-window, VTUNE taken at the window's end."""
    vdd = traces['v(vdd_bias)']
    found = waves.windows(time, traces['v(en)'], float(vdd.max()) / 2)
    if len(found) != WINDOWS:
        raise PostError(f'the waveform holds {len(found)} on-windows, the bench drives {WINDOWS}')
    result = []
    for start, stop in found:
        if stop < time[-1]:
            stop -= EDGE
        vtune = waves.value_at(time, vdd, stop) - waves.value_at(time, traces['v(vtune)'], stop)
        result.append((start, stop, vtune))
    return result


# END STATES
def end_states(path, stops):
    """{stop: {node: volts}} of the node voltages of the states table at each window's end."""
    path = Path(path)
    try:
        names = path.read_text().split('\n', 1)[0].split()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f'cannot read {path}: {error}') from None
    nodes = [name for name in names[1:] if is_node(name)]
    if not nodes:
        raise PostError(f'{path} holds no node voltage')
    time, table = waves.read(path, nodes)
    states = {}
    for stop in stops:
        row = int(round(stop / STATE_GRID))
        matches = [index for index, value in enumerate(time) if abs(value - row * STATE_GRID) < 1e-6]
        if len(matches) != 1 or abs(stop - row * STATE_GRID) > 10e-6:
            raise PostError(f'{path} has no state at the window end of {stop * 1e3:.3f} ms')
        states[stop] = {node: float(values[matches[0]]) for node, values in table.items()}
    return states


def is_node(name):
    lower = name.lower()
    return '#' not in lower and not lower.startswith(('n.', 'i(', '@')) and lower not in ('time', 'en', 'vtune', 'supply', 'output')


# OPERATING POINTS
def joined(lines):
    result = []
    for line in lines:
        if line.startswith('+') and result:
            result[-1] += ' ' + line[1:]
        else:
            result.append(line)
    return result


def final_deck(run_deck, state, vtune):
    """The run's deck with en high, vtune at its window's value and the window's end state as nodeset."""
    lines = joined(run_deck.read_text().splitlines())
    title, body, control = lines[0], [], False
    for line in lines[1:]:
        word = line.strip().lower()
        if word.startswith('.control'):
            control = True
        elif word.startswith('.endc'):
            control = False
        elif control or word == '.end' or word.startswith('.nodeset'):
            continue
        elif word.startswith('ven '):
            body.append('ven en 0 {vdd}')
        elif word.startswith('vtune '):
            body.append(f'vtune vtune 0 {{vdd - {vtune!r}}}')
        else:
            body.append(line)
    if not any(line.startswith('ven en') for line in body) or not any(line.startswith('vtune vtune') for line in body):
        raise PostError(f'{run_deck} has no ven or no vtune source')
    driven = {line.split()[1].lower() for line in body if line[:1].lower() in 'vb' and len(line.split()) > 2}
    nodeset = [f'.nodeset v({node})={value!r}' for node, value in sorted(state.items()) if node.lower() not in driven]
    control = ['.control', 'set num_threads=1', 'set numdgt=12', 'op',
               'let supply = -i(vgm) - i(vbias)', 'let output = i(vout)',
               'echo "vc = $&v(vc)"', 'echo "vb = $&v(vb)"', 'echo "d1g = $&v(xdut.xbias.d1g)"',
               'echo "supply = $&supply"', 'echo "output = $&output"', 'echo "vinp = $&v(vinp)"',
               'echo "vinn = $&v(vinn)"', 'echo "d1a = $&v(xdut.xtriode.d1a)"',
               'echo "d1b = $&v(xdut.xtriode.d1b)"', 'let ground = v(vagnd)', 'echo "ground = $&ground"', '.endc', '.end']
    return '\n'.join([title] + body + nodeset + control) + '\n'


def run_ngspice(folder, deck, name):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get('PDK_ROOT', '/opt/pdk'))
    shutil.copy(pdk / 'ihp-sg13g2' / 'libs.tech' / 'ngspice' / '.spiceinit', folder / '.spiceinit')
    for cells in folder.parent.glob('cells*.spice'):
        shutil.copy(cells, folder / cells.name)
    (folder / f'{name}.sp').write_text(deck)
    environment = dict(os.environ, HOME=str(folder), PDK_ROOT=str(pdk), PDK='ihp-sg13g2', OMP_NUM_THREADS='1')
    try:
        result = subprocess.run(['ngspice', '-b', f'{name}.sp'], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PostError(f'{name}.sp did not run: {error}') from None
    (folder / f'{name}.log').write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PostError(f'{name}.sp failed (ngspice exited with {result.returncode}), see {folder / name}.log')
    return result.stdout


# CHAINS
def chain_deck(head, vdd, chains):
    """52-segment chains of gm_chain.sp, one per (name, VSG, VSD), each printing its current."""
    text = CHAIN_DECK.read_text().splitlines()
    start = next(index for index, line in enumerate(text) if line.lower().startswith('.subckt refchain'))
    stop = next(index for index, line in enumerate(text) if line.lower().startswith('.ends'))
    cell = text[start:stop + 1]
    segments = sum(1 for line in cell if line.lower().startswith('xr'))
    lines = ['* chains of the startup bench'] + head + cell
    prints = []
    for name, vsg, vsd in chains:
        lines += [f'vs{name} s{name} 0 {vdd!r}', f'vg{name} g{name} 0 {vdd - vsg!r}',
                  f'vd{name} d{name} 0 {vdd - vsd!r}', f'x{name} d{name} g{name} s{name} refchain']
        lines += [f'.nodeset v(x{name}.n{node})={vdd - vsd * node / segments!r}' for node in range(1, segments)]
        prints += [f'let chain_{name} = -i(vs{name})', f'echo "chain_{name} = $&chain_{name}"']
    return '\n'.join(lines + ['.control', 'set num_threads=1', 'set numdgt=12', 'op'] + prints
                     + ['.endc', '.end']) + '\n'


# FIGURES
def figures(time, traces, windows, finals, chains, vdd):
    """Figures of the run, or PostError naming every failed check."""
    result = {'i_boost_uA': waves.peak(time, traces['supply'], time[0], time[-1]) * 1e6}
    settling, output_settling, boost_ends, undershoot, end_error, failed = [], [], [], [], [], []
    for index, (start, stop, vtune) in enumerate(windows, 1):
        label = f'window {index} ({vtune * 1e3:.1f} mV, {start * 1e3:.3f} ms)'
        end = {name: waves.value_at(time, traces[column], stop) for name, column in
               (('vc', 'v(vc)'), ('d1g', 'v(xdut.xbias.d1g)'), ('supply', 'supply'))}
        if vtune >= LIVE_VTUNE:
            final = finals[index]
            error = abs(end['vc'] - final['vc'])
            end_error.append(error)
            if error > END_AGREE_V:
                failed.append(f'{label}: VC ends {error * 1e3:.3f} mV from the operating point solved from its '
                              f'end state, more than {END_AGREE_V * 1e3:g} mV')
            drain = abs(end['d1g'] - (vdd - vtune))
            if drain > LIVE_V:
                failed.append(f'{label}: the drain of M1G ends {drain * 1e3:.3f} mV from vtune, so the loop is '
                              f'not live')
            live, probed = chains[f'live{index}'], chains[f'probe{index}']
            if not abs(probed - live) <= LIVE_CURRENT * live:
                failed.append(f'{label}: M1G carries {probed * 1e9:.4g} nA against {live * 1e9:.4g} nA at '
                              f'VSD = VTUNE')
            expected = chains[f'inn{index}'] - chains[f'inp{index}']
            if not abs(final['output'] - expected) <= OUTPUT_CURRENT * abs(expected):
                failed.append(f'{label}: iout carries {final["output"] * 1e12:.4g} pA against '
                              f'{expected * 1e12:.4g} pA from the chains of M1A and M1B')
            try:
                settle = waves.settle_time(time, traces['v(vc)'], final['vc'], SETTLE_V, start, stop)
                band = abs(final['output']) * 1e-3 / vtune
                output = waves.settle_time(time, traces['output'], final['output'], band, start, stop)
            except waves.WaveError as missed:
                failed.append(f'{label}: {missed}')
                continue
            settling.append(settle)
            output_settling.append(output)
            low = -waves.peak(time, -traces['v(vc)'], start, stop)
            undershoot.append(max(0.0, final['vc'] - low))
            result[f'vc_settle_{index}_ms'] = settle * 1e3
            result[f'iout_settle_{index}_ms'] = output * 1e3
        elif vtune <= 0:
            if end['supply'] > STATIC_MAX:
                failed.append(f'{label}: the supply carries {end["supply"] * 1e9:.4g} nA at the window end, more '
                              f'than {STATIC_MAX * 1e9:g} nA, so the boost has not ended')
            try:
                boost_ends.append(waves.settle_time(time, traces['supply'], end['supply'], STATIC_BAND,
                                                    start, stop))
            except waves.WaveError as missed:
                failed.append(f'{label}: the supply current does not return to its static value, {missed}')
            result[f'i_end_{index}_nA'] = end['supply'] * 1e9
    if failed:
        # What was measured all the same, for the record of a missed run; no figure of the run.
        measured = ', '.join(f'{name} {value:.4g}' for name, value in result.items())
        raise PostError('; '.join(failed) + f' (measured all the same: {measured})')
    if not settling or not boost_ends:
        raise PostError('the run holds no window at VTUNE of 10 mV or more, or none at 0 mV or below')
    result['vc_settle_ms'] = waves.latest(settling) * 1e3
    result['vc_undershoot_mV'] = max(undershoot) * 1e3
    result['iout_settle_ms'] = waves.latest(output_settling) * 1e3
    result['boost_end_ms'] = waves.latest(boost_ends) * 1e3
    result['vc_end_error_mV'] = max(end_error) * 1e3
    return result


def main():
    folder = Path(os.environ['SIGNOFF_DIR'])
    netlist = Path(os.environ.get('SIGNOFF_NETLIST', 'cells.spice')).name
    time, traces = waves.read(folder / WAVE, COLUMNS)
    windows = on_windows(time, traces)
    states = end_states(folder / STATES, [stop for _, stop, vtune in windows if vtune >= LIVE_VTUNE])

    head = header(folder / 'run.sp', netlist)
    text = '\n'.join(head)
    vdd = float(re.search(r'^\.param\s+vdd\s*=\s*(\S+)', text, re.MULTILINE | re.IGNORECASE).group(1))

    finals, chains = {}, []
    for index, (start, stop, vtune) in enumerate(windows, 1):
        if vtune < LIVE_VTUNE:
            continue
        output = run_ngspice(folder / 'final', final_deck(folder / 'run.sp', states[stop], vtune), f'window{index}')
        finals[index] = read_values(output, PROBES, f'the operating point of window {index}')
        drain = states[stop]['xdut.xbias.d1g']
        final = finals[index]
        chains += [(f'live{index}', vdd - final['ground'], vtune),
                   (f'probe{index}', vdd - final['ground'], vdd - drain),
                   (f'inp{index}', vdd - final['vinp'], vdd - final['d1a']),
                   (f'inn{index}', vdd - final['vinn'], vdd - final['d1b'])]
    output = run_ngspice(folder / 'final', chain_deck(head, vdd, chains), 'chains')
    currents = read_values(output, [f'chain_{name}' for name, _, _ in chains], 'the chain deck')
    currents = {name[len('chain_'):]: value for name, value in currents.items()}

    for name, value in figures(time, traces, windows, finals, currents, vdd).items():
        print(f'{name} = {value:.9g}')


if __name__ == '__main__':
    try:
        main()
    except (PostError, waves.WaveError, KeyError, StopIteration, AttributeError) as error:
        sys.exit(f'Error: {error}')
