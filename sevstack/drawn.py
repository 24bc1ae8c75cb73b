"""Own check that a built GDS holds every segment of its description at its place."""

import argparse
import importlib.util
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from . import pcell
from .kit import KitError, shown
from .pair import ArrayPrimitive
from .route import ACTIV, GATPOLY
from .stack import SEGMENT_TURN
from .tiler import Tiler


def _um(value):
    return f'{value / 1000:g}'


def read(path, name):
    """The top cell of a built GDS, refused when it cannot be judged."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f'{path} is missing, so {name} cannot be checked')
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f'{path} is no readable GDS: {error}')
    if not layout.has_cell(name):
        raise KitError(f'{path} holds no cell {name}')
    return layout, layout.cell(name)


def gates(layout, cell):
    """Channels of every transistor below cell, in the cell's frame."""
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
    return activ & poly


def expected(primitive):
    """{(row, column): stack name or None for a dummy}, rows counted from the bottom."""
    array = primitive.array()
    names = dict(zip(primitive.labels(), primitive.names))
    return array, {(row, column): names.get(array.label(row, column))
                   for row in range(len(array.rows)) for column in range(array.columns)}


def _place(row, rows, column, columns, dummies):
    where = f'row {row + 1} of {rows}'
    if column < dummies:
        return f'{where}, left end'
    if column >= columns - dummies:
        return f'{where}, right end'
    return f'{where}, column {column + 1}'


def check_array(layout, top, child_name, primitive):
    """Problems of one placed array, each naming its row and place."""
    title = f'{top.name}, array {"/".join(primitive.names)}'
    if not layout.has_cell(child_name):
        return [f'{title}: no cell {child_name} in the GDS'], db.Region()
    child = layout.cell(child_name)
    placements = [instance for instance in top.each_inst() if instance.cell_index == child.cell_index()]
    if len(placements) != 1 or placements[0].size() != 1:
        return [f'{title}: {child_name} must be placed once in {top.name}'], db.Region()
    frame = placements[0].cplx_trans

    array, roles = expected(primitive)
    stack = array.stack
    rows, columns = len(array.rows), array.columns
    problems = []
    found = gates(layout, child)

    # GATES OF THE SEGMENT CELL
    segment_name = pcell.cell_name(stack.spec, stack.w_nm, stack.l_nm)
    proper = db.Region()
    if layout.has_cell(segment_name):
        segment = layout.cell(segment_name)
        own = gates(layout, segment)
        for instance in child.each_inst():
            if instance.cell_index == segment.cell_index():
                for trans in instance.cell_inst.each_cplx_trans():
                    if trans.angle == SEGMENT_TURN and not trans.is_mirror() and trans.mag == 1:
                        proper += own.transformed(trans)

    # GATES ON THE GRID
    heights, placed = [], []
    for polygon in found.each():
        box = polygon.bbox()
        at = f'({_um(box.left)}, {_um(box.bottom)}) um'
        if not polygon.is_box() or (box.width(), box.height()) != (stack.w_nm, stack.l_nm):
            problems.append(f'{title}: a gate of {_um(box.width())} by {_um(box.height())} um at {at} is no '
                            f'{stack.w:g} by {stack.l:g} um segment of {stack.device}')
            continue
        column, offset = divmod(box.left, array.pitch)
        if offset or not 0 <= column < columns:
            problems.append(f'{title}: a segment at {at} is off the {columns} columns of the array')
            continue
        if not (db.Region(box) - proper).is_empty():
            problems.append(f'{title}: the segment at {at} is not drawn by the kit cell {segment_name} '
                            f'turned by {SEGMENT_TURN} degrees')
        heights.append(box.bottom)
        placed.append((box.bottom, column))

    # ROWS
    # Row bottoms are the heights that hold the most segments, so that a single
    # moved segment is named as moved and not as a new row.
    counts = Counter(heights)
    bottoms = sorted(sorted(counts, key=lambda y: (-counts[y], y))[:rows])
    if len(bottoms) < rows:
        problems.append(f'{title}: segments are drawn in {len(bottoms)} rows where the description has {rows}')
    held = Counter()
    for bottom, column in placed:
        if bottom not in bottoms:
            problems.append(f'{title}: a segment at ({_um(column * array.pitch)}, {_um(bottom)}) um '
                            f'lies off the rows of the array')
            continue
        held[(bottoms.index(bottom), column)] += 1
    for (row, column), name in sorted(roles.items()):
        if row >= len(bottoms) or held[(row, column)]:
            continue
        what = 'the dummy' if name is None else f'a segment of {name}'
        problems.append(f'{title}: {_place(row, rows, column, columns, array.dummies)}: {what} is missing')
    return problems, found.transformed(frame)


def check(tiler, path):
    """Problems of the GDS at path against the description in tiler (placed, not routed)."""
    if not isinstance(tiler, Tiler):
        raise KitError(f'the description to check must be a Tiler, not {shown(tiler)}')
    if not tiler.primitives:
        raise KitError(f'{tiler.name} places no array, so there is nothing to check')
    for primitive in tiler.primitives:
        if not isinstance(primitive, ArrayPrimitive):
            raise KitError(f'the check of drawn segments knows no primitive {shown(primitive)}')
        primitive.check_drawable()
    layout, top = read(path, tiler.name)
    problems, claimed = [], db.Region()
    for index, primitive in enumerate(tiler.primitives):
        found, gates_in_top = check_array(layout, top, f'{tiler.name}_{index}', primitive)
        problems += found
        claimed += gates_in_top
    for polygon in (gates(layout, top) - claimed).each():
        box = polygon.bbox()
        problems.append(f'{tiler.name}: a gate at ({_um(box.left)}, {_um(box.bottom)}) um lies in no array '
                        f'of the description')
    return problems


def load_generator(path):
    path = Path(path)
    if not path.is_file():
        raise KitError(f'generator {path} is missing')
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not callable(getattr(module, 'describe', None)):
        raise KitError(f'generator {path} has no describe() that returns its placed cell')
    return module


def main(argv=None):
    parser = argparse.ArgumentParser(prog='python -m sevstack.drawn')
    parser.add_argument('generator')
    parser.add_argument('gds')
    args = parser.parse_args(argv)
    try:
        tiler = load_generator(args.generator).describe()
        if not isinstance(tiler, Tiler):
            raise KitError(f'describe() of {args.generator} returned {shown(tiler)}, not the Tiler of its cell')
        problems = check(tiler, args.gds)
    except KitError as error:
        print(f'drawn: {error}')
        return 1
    for problem in problems:
        print(f'drawn: {problem}')
    if problems:
        print(f'drawn: {args.gds} FAILS with {len(problems)} problems')
        return 1
    count = len(tiler.devices())
    print(f'drawn: {args.gds} holds the {count} segments and dummies of {tiler.name} at their places')
    return 0


if __name__ == '__main__':
    sys.exit(main())
