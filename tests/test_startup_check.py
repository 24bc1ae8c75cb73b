import importlib.util

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location('startup_check', ROOT / 'benches' / 'startup_check.py')
check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(check)

HEAD = '| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n'
SETTLE = ('| time from the enable edge until VC stays within 1 mV of its final value | at most 10 | {worst} | ms '
          '| tt_27 | {worst} | {worst} | {status} |\n')
BOOST = ('| peak current from both supplies during start-up | at most 2 | 0.91 | uA | tt_27 | 0.91 | 0.91 '
         '| met on the schematic |\n')


def table(tmp_path, text):
    (tmp_path / 'table.md').write_text(text)
    return tmp_path / 'table.md'


def test_both_rows_met(tmp_path):
    found = check.statuses(table(tmp_path, HEAD + SETTLE.format(worst=8.2, status='met on the schematic') + BOOST))
    assert found == {'vc_settle': 'met on the schematic', 'boost_current': 'met on the schematic'}


def test_row_missed_is_named(tmp_path, monkeypatch, capsys):
    table(tmp_path, HEAD + SETTLE.format(worst=10.01, status='missed') + BOOST)
    (tmp_path / 'startup' / 'tt_27').mkdir(parents=True)
    (tmp_path / 'startup' / 'tt_27' / 'run.log').write_text('vc = 1\nError: window 1: the loop is not live\n')
    monkeypatch.setattr('sys.argv', ['startup_check.py', str(tmp_path)])
    with pytest.raises(SystemExit, match='vc_settle not met'):
        check.main()
    assert 'tt_27: Error: window 1: the loop is not live' in capsys.readouterr().out


@pytest.mark.parametrize('text, match', [
    (HEAD + BOOST, '0 lines of row vc_settle'),
    (HEAD + SETTLE.format(worst=8, status='met on the schematic') * 2 + BOOST, '2 lines of row vc_settle'),
    (HEAD + SETTLE.format(worst=8, status='met | extra') + BOOST, '9 columns'),
], ids=['missing', 'twice', 'garbled'])
def test_bad_table_fails(tmp_path, text, match):
    with pytest.raises(check.CheckError, match=match):
        check.statuses(table(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(check.CheckError, match='cannot read'):
        check.statuses(tmp_path / 'table.md')
