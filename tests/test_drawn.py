from pathlib import Path

import klayout.db as db
import pytest

from sevstack import KitError, Stack, Tiler, drawn, pcell

ARRAY = 'm1_pair_0'
GENERATOR = Path(__file__).resolve().parents[1] / 'design' / 'gmcell' / 'm1_pair.py'


@pytest.fixture(scope='module')
def m1_gds(m1_design, tmp_path_factory):
    cell = m1_design.build()
    return cell.write_gds(tmp_path_factory.mktemp('m1') / 'm1_pair.gds')


@pytest.fixture(scope='module')
def described(m1_design):
    return m1_design.describe()


def damage(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout)
    layout.write(str(target))
    return target


def segments(layout):
    array = layout.cell(ARRAY)
    return sorted(array.each_inst(), key=lambda instance: (instance.trans.disp.y, instance.trans.disp.x))


def row_ends(layout, which):
    """Instances at the left or right end of every row, bottom row first."""
    rows = {}
    for instance in segments(layout):
        rows.setdefault(instance.trans.disp.y, []).append(instance)
    pick = min if which == 'left' else max
    return [pick(row, key=lambda instance: instance.trans.disp.x) for _, row in sorted(rows.items())]


def problems_of(described, source, tmp_path, change):
    return drawn.check(described, damage(source, tmp_path / 'damaged.gds', change))


# CLEAN CELL
def test_built_m1_pair_passes(described, m1_gds):
    assert drawn.check(described, m1_gds) == []


def test_command_line(m1_gds, capsys):
    assert drawn.main([str(GENERATOR), str(m1_gds)]) == 0
    assert 'holds the 130 segments and dummies of m1_pair' in capsys.readouterr().out


# DUMMIES AND SEGMENTS
@pytest.mark.parametrize('which, row, expected', [
    ('left', 0, 'row 1 of 13, left end: the dummy is missing'),
    ('right', 0, 'row 1 of 13, right end: the dummy is missing'),
    ('left', 12, 'row 13 of 13, left end: the dummy is missing'),
    ('right', 6, 'row 7 of 13, right end: the dummy is missing'),
])
def test_removed_dummy_is_named(described, m1_gds, tmp_path, which, row, expected):
    problems = problems_of(described, m1_gds, tmp_path, lambda layout: row_ends(layout, which)[row].delete())
    assert [problem.split(': ', 1)[1] for problem in problems] == [expected]


def test_removed_segment_is_named(described, m1_gds, tmp_path):
    problems = problems_of(described, m1_gds, tmp_path, lambda layout: segments(layout)[12].delete())
    assert problems == ['m1_pair, array M1A/M1B: row 2 of 13, column 3: a segment of M1A is missing']


def test_extra_segment_beyond_row_end(described, m1_gds, tmp_path):
    def add(layout):
        last = row_ends(layout, 'right')[3]
        trans = db.Trans(last.trans.rot, False, last.trans.disp.x + 2000, last.trans.disp.y)
        layout.cell(ARRAY).insert(db.CellInstArray(last.cell_index, trans))
    problems = problems_of(described, m1_gds, tmp_path, add)
    assert len(problems) == 1 and 'is off the 10 columns of the array' in problems[0]


def test_extra_segment_outside_array(described, m1_gds, tmp_path):
    def add(layout):
        first = segments(layout)[0]
        layout.cell('m1_pair').insert(db.CellInstArray(first.cell_index, db.Trans(1, False, 60000, 0)))
    problems = problems_of(described, m1_gds, tmp_path, add)
    assert problems == ['m1_pair: a gate at (58.8, 0.34) um lies in no array of the description']


# ONE GRID STEP OFF
@pytest.mark.parametrize('dx, dy, expected', [
    (5, 0, 'is off the 10 columns'),
    (-5, 0, 'is off the 10 columns'),
    (0, 5, 'lies off the rows'),
    (0, -5, 'lies off the rows'),
    (0, 0, None),
], ids=['right', 'left', 'up', 'down', 'in-place'])
def test_dummy_moved_one_grid_step(described, m1_gds, tmp_path, dx, dy, expected):
    problems = problems_of(described, m1_gds, tmp_path,
                           lambda layout: row_ends(layout, 'left')[5].transform(db.Trans(dx, dy)))
    if expected is None:
        assert problems == []
    else:
        assert any(expected in problem for problem in problems)
        assert any('row 6 of 13, left end: the dummy is missing' in problem for problem in problems)


# The moved dummy must be named in its own row whether that row lies below or
# above the others, so the row bottoms never follow the order of the gates.
@pytest.mark.parametrize('row, dy', [(0, -5), (12, 5)], ids=['bottom-row', 'top-row'])
def test_moved_dummy_in_outer_row(described, m1_gds, tmp_path, row, dy):
    problems = problems_of(described, m1_gds, tmp_path,
                           lambda layout: row_ends(layout, 'right')[row].transform(db.Trans(0, dy)))
    assert any(f'row {row + 1} of 13, right end: the dummy is missing' in problem for problem in problems)
    assert any('lies off the rows' in problem for problem in problems)


# OTHER SEGMENT CELLS
@pytest.mark.parametrize('device, w, match', [
    ('sg13_hv_pmos', 1.205, 'a gate of 1.205 by 10 um'),
    ('sg13_hv_nmos', 1.2, 'not drawn by the kit cell pmosHV_w1200_l10000 turned by 90 degrees'),
], ids=['w-plus-5nm', 'nmos'])
def test_dummy_of_another_cell(described, m1_gds, tmp_path, device, w, match):
    stack = Stack(device, w=w, l_total=10, segments=1)
    path, name = pcell.segment(stack.spec, stack.w_nm, stack.l_nm)

    def swap(layout):
        other = db.Layout()
        other.read(str(path))
        cell = layout.create_cell(name)
        cell.copy_tree(other.cell(name))
        dummy = row_ends(layout, 'left')[2]
        layout.cell(ARRAY).insert(db.CellInstArray(cell.cell_index(), dummy.trans))
        dummy.delete()

    problems = problems_of(described, m1_gds, tmp_path, swap)
    assert len(problems) >= 1 and all(match in problem or 'missing' in problem for problem in problems)
    assert any(match in problem for problem in problems)


# INPUTS THAT CANNOT BE JUDGED
def test_missing_gds(described, tmp_path):
    with pytest.raises(KitError, match='is missing'):
        drawn.check(described, tmp_path / 'm1_pair.gds')


@pytest.mark.parametrize('content', [b'', b'\x00\x06\x00\x02garbled' * 8], ids=['empty', 'garbled'])
def test_unreadable_gds(described, tmp_path, content):
    path = tmp_path / 'm1_pair.gds'
    path.write_bytes(content)
    with pytest.raises(KitError, match='is no readable GDS'):
        drawn.check(described, path)


def test_gds_without_top_cell(described, tmp_path):
    layout = db.Layout()
    layout.create_cell('other')
    layout.write(str(tmp_path / 'other.gds'))
    with pytest.raises(KitError, match='holds no cell m1_pair'):
        drawn.check(described, tmp_path / 'other.gds')


def test_gds_without_array_cell(described, m1_gds, tmp_path):
    problems = problems_of(described, m1_gds, tmp_path, lambda layout: layout.delete_cell(layout.cell(ARRAY).cell_index()))
    assert problems == ['m1_pair, array M1A/M1B: no cell m1_pair_0 in the GDS']


def test_generator_without_describe(m1_gds, tmp_path, capsys):
    generator = tmp_path / 'bare.py'
    generator.write_text('VALUE = 1\n')
    assert drawn.main([str(generator), str(m1_gds)]) == 1
    assert 'has no describe()' in capsys.readouterr().out
    assert drawn.main([str(tmp_path / 'absent.py'), str(m1_gds)]) == 1


def test_description_without_arrays(m1_gds):
    with pytest.raises(KitError, match='places no array'):
        drawn.check(Tiler('m1_pair'), m1_gds)
    tiler = Tiler('m1_pair')
    tiler.primitives.append(object())
    with pytest.raises(KitError, match='knows no primitive'):
        drawn.check(tiler, m1_gds)


# TURNED DUMMIES
# The kit cell is symmetric in active and poly, so a dummy turned about its
# centre keeps its channel in place and only its orientation shows.
@pytest.mark.parametrize('turn', [db.Trans.R180, db.Trans.M0, db.Trans.M90], ids=['r180', 'm0', 'm90'])
def test_turned_dummy(described, m1_gds, tmp_path, turn):
    def swap(layout):
        dummy = row_ends(layout, 'right')[4]
        centre = dummy.bbox().center()
        turned = db.Trans(db.Vector(centre)) * db.Trans(turn) * db.Trans(-db.Vector(centre)) * dummy.trans
        layout.cell(ARRAY).insert(db.CellInstArray(dummy.cell_index, turned))
        dummy.delete()
    problems = problems_of(described, m1_gds, tmp_path, swap)
    assert len(problems) == 1 and 'turned by 90 degrees' in problems[0], problems
