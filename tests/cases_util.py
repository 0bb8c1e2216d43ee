"""Shared helpers for the tests: draw plans into one layout (with each cell's schematic,
views/cdl.schematic); apply a deliberate test bug (a patch in tests/cases/) to a copy, of a file
or of src/."""
from __future__ import annotations

import subprocess
from pathlib import Path

import klayout.db as kdb

from lugate.cells.primitives import make_plan
from lugate.geom.draw import realize
from lugate.views.cdl import schematic


def draw_into(layout: kdb.Layout, name: str, family: str, params: dict):
    d = realize(make_plan(family, params, name))
    cell = layout.create_cell(name)
    d.insert(layout, cell)
    return cell, schematic(family, name, params), d


def apply_patch(patch: Path, folder: Path) -> None:
    """Apply ``patch`` (a deliberate test bug, paths relative to ``folder``) to the copy in
    ``folder``; raises when it does not apply."""
    subprocess.run(["git", "apply", str(patch)], cwd=folder, check=True)


def patched_src(patch: Path | None, folder: Path) -> dict:
    """A copy of the repository's src/ in ``folder``/src with ``patch`` (a deliberate test bug;
    None: none) applied; returns the environment that runs Python on that copy."""
    import os
    import shutil
    shutil.copytree(Path(__file__).resolve().parents[1] / "src", folder / "src",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch:
        apply_patch(patch, folder)
    return {**os.environ, "PYTHONPATH": str(folder / "src")}


def run_patched(patch: Path, folder: Path, script: str, *args) -> str:
    """Run the Python ``script`` (``sys.argv[1:]`` = ``args``) on a copy of src/ in ``folder``
    with ``patch`` (a deliberate test bug) applied, in its own process; its standard output.
    Raises when the script fails."""
    import sys
    r = subprocess.run([sys.executable, "-c", script, *map(str, args)], cwd=folder,
                       env=patched_src(patch, folder), capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"{patch.name} on a copy: exit {r.returncode}\n{r.stderr[-3000:]}")
    return r.stdout
