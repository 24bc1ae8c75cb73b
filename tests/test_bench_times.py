import importlib.util
import os

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location('bench_times', ROOT / 'benches' / 'bench_times.py')
bench_times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_times)


def make_run(spec_folder, bench, run, seconds, post=None):
    """A run folder that started at t = 1000 s and whose run.log (and post.log) ended later."""
    folder = spec_folder / bench / run
    folder.mkdir(parents=True)
    for name, at in (('run.log.cmd', 1000), ('run.log', 1000 + seconds)):
        (folder / name).write_text('')
        os.utime(folder / name, (at, at))
    if post is not None:
        (folder / 'post.log').write_text('')
        os.utime(folder / 'post.log', (1000 + post, 1000 + post))
    return folder


def test_times_of_corners_and_samples(tmp_path):
    spec_folder = tmp_path / 'spec'
    make_run(spec_folder, 'gm', 'tt_27', 1.5, post=2.5)
    make_run(spec_folder, 'gm', 'ss_0', 17.0, post=18.0)
    make_run(spec_folder, 'pd', 'tt_27', 2.0)
    make_run(spec_folder, 'gm', 'tt_27_sample_1', 3.0, post=3.5)
    make_run(spec_folder, 'gm', 'tt_27_sample_2', 5.0, post=4.0)
    make_run(spec_folder, 'gm', 'tt_27_sample_3', 2.0, post=2.5)
    corners, samples = bench_times.collect(tmp_path)
    assert corners == {'gm': {'tt_27': 2.5, 'ss_0': 18.0}, 'pd': {'tt_27': 2.0}}
    assert samples == {'gm': {'tt_27': [3.5, 5.0, 2.5]}}
    text = bench_times.table(corners, samples)
    assert '| ss_0 | 18.0 |  |' in text
    assert '| tt_27 | 2.5 | 2.0 |' in text
    assert '| tt_27, 3 samples | 3.5 median, 5.0 most |  |' in text
    assert '| all runs | 32 | 2 |' in text


@pytest.mark.parametrize('first, second', [(3.0, 7.0), (7.0, 3.0)])
def test_longest_sample_in_either_order(tmp_path, first, second):
    make_run(tmp_path / 'spec', 'gm', 'tt_27_sample_1', first)
    make_run(tmp_path / 'spec', 'gm', 'tt_27_sample_2', second)
    text = bench_times.table(*bench_times.collect(tmp_path))
    assert '5.0 median, 7.0 most' in text


def test_unfinished_run_fails(tmp_path):
    folder = make_run(tmp_path / 'spec', 'gm', 'tt_27', 2.0)
    (folder / 'run.log').unlink()
    with pytest.raises(bench_times.TimesError, match='no finished run'):
        bench_times.collect(tmp_path)


def test_run_that_ends_before_it_starts_fails(tmp_path):
    make_run(tmp_path / 'spec', 'gm', 'tt_27', -0.1)
    with pytest.raises(bench_times.TimesError, match='ended before'):
        bench_times.collect(tmp_path)


@pytest.mark.parametrize('layout', ['none', 'empty'])
def test_missing_or_empty_run_folders_fail(tmp_path, layout):
    if layout == 'empty':
        (tmp_path / 'spec' / 'gm').mkdir(parents=True)
    with pytest.raises(bench_times.TimesError):
        bench_times.collect(tmp_path)
