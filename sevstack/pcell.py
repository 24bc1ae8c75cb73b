"""Unit segments drawn by the kit's own PCells through `klayout -zz`."""

import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

from . import kit as kitmod

BUILD = Path(os.environ.get('SEVSTACK_BUILD', Path(__file__).resolve().parents[1] / 'build'))
CALLS = []   # parameter sets sent to klayout in this process

_SCRIPT = '''
import pya
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
params = {key: value for key, value in (item.split('=') for item in args.split(','))}
library = pya.Library.library_by_name('SG13_dev')
if library is None:
    raise SystemExit('the kit library SG13_dev did not load')
cell = layout.create_cell(pcell, 'SG13_dev', params)
if cell is None:
    raise SystemExit('the kit library has no PCell ' + pcell)
flat = layout.create_cell(name)
flat.copy_tree(cell)
layout.delete_cell(cell.cell_index())
flat.write(out)
'''


def cell_name(device, w_nm, l_nm):
    return f'{device.pcell}_w{w_nm}_l{l_nm}'


def segment(device, w_nm, l_nm, klayout='klayout'):
    """Path of the GDS that holds one segment, drawing it on the first request."""
    lo_w, hi_w = (round(v * 1000) for v in device.w_range)
    lo_l, hi_l = (round(v * 1000) for v in device.l_range)
    if not (lo_w <= w_nm <= hi_w and lo_l <= l_nm <= hi_l):
        raise kitmod.KitError(f'{device.name} segment W = {w_nm / 1000} um, L = {l_nm / 1000} um '
                              f'is outside the kit range')
    name = cell_name(device, w_nm, l_nm)
    target = BUILD / 'pcells' / f'{name}.gds'
    if target.is_dir():
        raise kitmod.KitError(f'{target} is a folder, where the cache of kit segments keeps the GDS of {name}')
    if _holds(target, name):
        return target, name
    if shutil.which(klayout) is None:
        raise kitmod.KitError(f'{klayout} is not on PATH, so the kit PCells cannot be drawn')

    # A cached file that cannot be read, or lacks its cell, is drawn again
    kit = kitmod.load()
    made = [folder for folder in [target.parent, *target.parent.parents] if not folder.exists()]
    try:
        target.parent.mkdir(parents=True, exist_ok=True)
        _draw(klayout, kit, device, w_nm, l_nm, name, target)
    except BaseException as error:
        for folder in made:
            if folder.is_dir() and not any(folder.iterdir()):
                folder.rmdir()
        if isinstance(error, OSError):
            raise kitmod.KitError(f'cannot keep the kit segment {name} under {target.parent}: '
                                  f'{error.strerror or error}') from None
        raise
    return target, name


def _holds(path, name):
    if not path.is_file():
        return False
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError:
        return False
    return layout.has_cell(name)


def _draw(klayout, kit, device, w_nm, l_nm, name, target):
    with tempfile.TemporaryDirectory(dir=target.parent) as work:
        script = Path(work) / 'draw.py'
        script.write_text(_SCRIPT)
        out = Path(work) / f'{name}.gds'
        args = f'w={w_nm / 1000:g}u,l={l_nm / 1000:g}u,ng=1'
        env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_dir), HOME=work)
        CALLS.append((device.pcell, args))
        try:
            run = subprocess.run([klayout, '-zz', '-rd', f'args={args}', '-rd', f'pcell={device.pcell}',
                                  '-rd', f'name={name}', '-rd', f'out={out}', '-r', str(script)],
                                 capture_output=True, text=True, env=env, timeout=300)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise kitmod.KitError(f'klayout could not draw {name}: {error}') from None
        if run.returncode or not out.is_file():
            raise kitmod.KitError(f'klayout could not draw {name}: {run.stdout[-400:]} {run.stderr[-400:]}')
        os.replace(out, target)
