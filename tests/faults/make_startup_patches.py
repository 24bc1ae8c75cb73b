"""Writes the four start-up fault patches of tests/faults from the design files as they stand.

Run it from anywhere after a change to the lines that a patch edits; it fails where a line is gone.
"""

import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAULTS = {
 'boost_ends_early': ('design/gmcell/gm_bias.py', [
    ("single('MTI', NMOS, 10, 10, dict(d='tm', g='vb', s='vss', b='vss')),",
     "single('MTI', NMOS, 10, 10, dict(d='tm', g='vb', s='vss', b='vss'), parallel=8),"),
    ("single('MVI', NMOS, 10, 10, dict(d='tv', g='vb', s='vss', b='vss'), parallel=2),",
     "single('MVI', NMOS, 10, 10, dict(d='tv', g='vb', s='vss', b='vss'), parallel=16),")],
   ['Deliberate test bug: both boost timers of gm_bias run down on eight times their current, so',
    'the VC pre-charge and the VB clamp end about eight times too early. The startup bench at',
    'tt_27 must then fail; with the pull-down of enr split into a switch and an always-on stack,',
    'the loop was left in its zero-current state, which the live check of the bench reports.']),
 'vc_precharge_left_on': ('design/gmcell/gm_bias.py', [
    ("single('MCW', PMOS, 0.3, 10, dict(s='vcr', g='xc', d='ks', b=vdd)),",
     "single('MCW', PMOS, 0.3, 10, dict(s='vcr', g='vss', d='ks', b=vdd)),"),
    ("single('MVC', PMOS, 0.3, 10, dict(s='vc', g='xc', d='vcr', b=vdd)))",
     "single('MVC', PMOS, 0.3, 10, dict(s='vc', g='vss', d='vcr', b=vdd)))")],
   ['Deliberate test bug: the VC pre-charge switches of gm_bias have their gates on vss, so VC',
    'stays on its replica level, VTUNE above its final value, while the cell is on. The live check',
    'of the startup bench must fail, which make startup-check reports.']),
 'loop_left_dead': ('design/gmcell/gm_bias.py', [
    ("Single(m1_pair.m1_stack(name='M1R'), nets=dict(s='sr2', g='vagnd', d='vbr', b=vdd)),",
     "Single(m1_pair.m1_stack(name='M1R'), nets=dict(s='sr2', g=vdd, d='vbr', b=vdd)),"),
    ("single('MLW', NMOS, 0.3, 10, dict(d='lx', g='lk', s='vb', b='vss')),",
     "single('MLW', NMOS, 0.3, 10, dict(d='lx', g='vss', s='vb', b='vss')),")],
   ['Deliberate test bug: the VB clamp replica of gm_bias has its gate on vdd_bias and the leaker',
    'switch its gate on vss, so nothing starts the loop and it stays in its zero-current state.',
    'The live check of the startup bench must fail, which make startup-check reports.']),
 'iout_stays_off': ('design/gmcell/gm_triode.py', [
    ("single('MPB', NMOS, 0.3, 10, dict(d='g3b', g='enb', s='iout', b='vss')))",
     "single('MPB', NMOS, 0.3, 10, dict(d='g3b', g='vdd_gm', s='iout', b='vss')))")],
   ['Deliberate test bug: the gate switch of M3B in gm_triode has its gate on vdd_gm, so the gate of',
    'M3B stays on iout and the output never carries ID1B - ID1A. The output check of the startup',
    'bench must fail, which make startup-check reports.']),
}


def main():
    with tempfile.TemporaryDirectory() as scratch:
        for name, (path, edits, head) in FAULTS.items():
            text = (ROOT / path).read_text()
            new = text
            for old, replacement in edits:
                if new.count(old) != 1:
                    raise SystemExit(f'{name}: {path} holds {new.count(old)} copies of {old!r}')
                new = new.replace(old, replacement)
            before, after = Path(scratch) / 'a' / name, Path(scratch) / 'b' / name
            before.parent.mkdir(exist_ok=True)
            after.parent.mkdir(exist_ok=True)
            before.write_text(text)
            after.write_text(new)
            diff = subprocess.run(['diff', '-u', '--label', f'a/{path}', '--label', f'b/{path}', str(before),
                                   str(after)], capture_output=True, text=True).stdout
            (ROOT / 'tests' / 'faults' / f'{name}.patch').write_text('\n'.join(head) + '\n\n\n' + diff)
            print(f'{name}: {len(diff)} characters of diff')


if __name__ == '__main__':
    main()
