"""Thin wrapper around the kit DRC runner (``libs.tech/klayout/tech/drc/run_drc.py``).

Built for batching: one kit run costs ~8 s of fixed overhead whatever the
layout size, so many cells are placed side by side into one top cell with
:func:`pack`, checked in one :func:`run_drc` call, and the markers are mapped
back to the instances with :meth:`DrcReport.assign`.

The full kit rule set is run. For cells the only option ever added is ``--no_density``
(global density cannot be met by a lone cell); a routed block runs it with density
(``density=True``: the deck as it is, ``--density_thr=1``).
"""
from __future__ import annotations

import math
import os
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as krdb

from .. import kit
from ..parallel import jobs

# Largest interaction range of the kit deck that is active with --no_density
# (antenna is off by default): the latch-up rules LU.a / LU.b, "max. space from
# any P+/N+ Activ to a well/substrate tie = 20 um" (sg13g2_tech_default.json:
# LU_a, LU_b). A tie in one instance within 20 um of a neighbour's transistors
# would hide that neighbour's missing tie, so instances must sit more than
# 20 um apart. Every other spacing rule reaches < 11 um (NWell space to
# different potential 1.8 um, metal wide-spacing, slots only within a wide
# metal of the same instance). 21 um leaves a margin of 1 um.
LATCHUP_RANGE_UM = 20.0
SAFE_GAP_UM = 21.0
GRID_DBU = 5  # kit manufacturing grid 0.005 um


def kit_root(name: str = kit.NAME) -> Path:
    """The kit's folder (lugate.kit.root: KitError naming the kit and the folder if absent)."""
    return kit.root(name)


def kit_python() -> str:
    """The interpreter the kit runners need (they import docopt, klayout app...)."""
    return os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def run_drc_script(name: str = kit.NAME) -> Path:
    return kit_root(name) / "libs.tech/klayout/tech/drc/run_drc.py"


@dataclass
class Violation:
    rule: str
    box: kdb.DBox  # um, top-cell coordinates (bbox of the marker)


@dataclass
class DrcReport:
    violations: list[Violation]
    lyrdb: Path
    seconds: float

    @property
    def clean(self) -> bool:
        return not self.violations

    def by_rule(self) -> dict[str, int]:
        out: dict[str, int] = {}
        for v in self.violations:
            out[v.rule] = out.get(v.rule, 0) + 1
        return dict(sorted(out.items()))

    def assign(
        self, regions: dict[str, kdb.DBox]
    ) -> tuple[dict[str, list[Violation]], list[Violation]]:
        """Map each marker to every region (instance footprint) it touches.

        Returns ``(per_region, orphans)``; ``per_region`` has a key for every
        region (empty list when clean). A marker touching two regions is listed
        under both (with :func:`pack`'s safe gap that means a genuine
        cross-instance problem). ``orphans`` are markers touching no region.
        """
        per: dict[str, list[Violation]] = {name: [] for name in regions}
        orphans: list[Violation] = []
        for v in self.violations:
            hit = False
            for name, box in regions.items():
                if box.touches(v.box):
                    per[name].append(v)
                    hit = True
            if not hit:
                orphans.append(v)
        return per, orphans

    def summary(self) -> str:
        rules = ", ".join(f"{r}: {n}" for r, n in self.by_rule().items())
        return f"{len(self.violations)} violations ({rules or 'clean'}) in {self.seconds:.1f} s"


def _item_boxes(item: krdb.RdbItem) -> list[kdb.DBox]:
    """One bbox per item (union of all its values' bboxes), in um."""
    box = kdb.DBox()
    for val in item.each_value():
        if val.is_box():
            b = val.box()
        elif val.is_polygon():
            b = val.polygon().bbox()
        elif val.is_edge_pair():
            b = val.edge_pair().bbox()
        elif val.is_edge():
            b = val.edge().bbox()
        elif val.is_path():
            b = val.path().bbox()
        elif val.is_text():
            b = val.text().bbox()
        else:
            continue
        box += b
    return [box]


def _placements(layout: kdb.Layout, top: kdb.Cell) -> dict[str, list[kdb.DCplxTrans]]:
    """Every cell below ``top`` -> all its placements in top coordinates (um)."""
    out: dict[str, list[kdb.DCplxTrans]] = {top.name: [kdb.DCplxTrans()]}
    # top-down order: a parent is complete before its children are expanded
    below = set(top.called_cells())
    for ci in [c for c in layout.each_cell_top_down() if c in below]:
        cell = layout.cell(ci)
        ts: list[kdb.DCplxTrans] = []
        for pinst in cell.each_parent_inst():
            parent = layout.cell(pinst.parent_cell_index())
            for pt in out.get(parent.name, []):
                inst = pinst.child_inst()
                for t in _array_dtrans(inst, layout.dbu):
                    ts.append(pt * t)
        out[cell.name] = ts
    return out


def _array_dtrans(inst: kdb.Instance, dbu: float) -> list[kdb.DCplxTrans]:
    base = inst.dcplx_trans
    if not inst.is_regular_array():
        return [base]
    a, b = inst.da, inst.db
    return [
        kdb.DCplxTrans(a * i + b * j) * base
        for i in range(inst.na) for j in range(inst.nb)
    ]


def read_lyrdb(
    path: Path, layout: kdb.Layout | None = None, top: kdb.Cell | None = None
) -> list[Violation]:
    """All markers of a kit report, in top-cell coordinates (um).

    Category name = rule name (e.g. ``M1.b``). The kit runs in deep mode: a
    marker that is the same in every placement of a cell is stored ONCE in that
    cell, and the .lyrdb keeps only one example reference per cell. To get one
    marker per placement, pass the checked ``layout``/``top``: items are then
    expanded over every placement of their cell. Without a layout (or for an
    rdb cell the layout lacks), the stored references are chained to the top.
    """
    db = krdb.ReportDatabase("")
    db.load(str(path))
    cat_names: dict[int, str] = {}

    def walk(cat: krdb.RdbCategory) -> None:
        cat_names[cat.rdb_id()] = cat.name()
        for sub in cat.each_sub_category():
            walk(sub)

    for cat in db.each_category():
        walk(cat)

    placements = _placements(layout, top) if layout is not None and top is not None else {}

    def rdb_chain(cell: krdb.RdbCell, depth: int = 0) -> list[kdb.DCplxTrans]:
        refs = list(cell.each_reference())
        if not refs or depth > 64:
            return [kdb.DCplxTrans()]
        ts = []
        for ref in refs:
            parent = db.cell_by_id(ref.parent_cell_id)
            for pt in (rdb_chain(parent, depth + 1) if parent else [kdb.DCplxTrans()]):
                ts.append(pt * ref.trans)
        return ts

    cell_trans: dict[int, list[kdb.DCplxTrans]] = {}
    for cell in db.each_cell():
        lname = cell.layout_name() or cell.name()
        if not cell.variant() and lname in placements:
            cell_trans[cell.rdb_id()] = placements[lname]
        else:
            cell_trans[cell.rdb_id()] = rdb_chain(cell)
    out: list[Violation] = []
    for item in db.each_item():
        rule = cat_names.get(item.category_id(), "?")
        for t in cell_trans.get(item.cell_id(), [kdb.DCplxTrans()]):
            for b in _item_boxes(item):
                out.append(Violation(rule, t * b))
    return out


def run_kit(cmd: list[str], run_dir: Path, stem: str):
    """Run a kit runner in run_dir, keep its stdout/stderr there; returns (process, seconds)."""
    t0 = time.monotonic()
    proc = subprocess.run(cmd, cwd=run_dir, capture_output=True, text=True)
    seconds = time.monotonic() - t0
    (run_dir / f"{stem}.stdout").write_text(proc.stdout)
    (run_dir / f"{stem}.stderr").write_text(proc.stderr)
    return proc, seconds


CRASH_RERUNS = 2  # KLayout 0.30.8 deep-mode DRC segfaults now and then under load


def _crashed(proc) -> bool:
    """True when the runner (or the klayout it called) died on SIGSEGV/SIGABRT/SIGBUS. KLayout's
    own crash handler prints "Crash log written to" and exits 11 (seen in a CI-like run:
    run_drc.py then exits 1 with no marker)."""
    if proc.returncode in (-11, -6, -7, 139, 134, 135):
        return True
    text = proc.stdout + proc.stderr
    return "Crash log written to" in text or any(
        f"non-zero exit status {c}." in text for c in (139, 134, 135, 11, -11, -6, -7))


def run_drc(
    gds: Path, run_dir: Path, topcell: str | None = None, mp: int | None = None,
    kit_name: str = kit.NAME, density: bool = False,
) -> DrcReport:
    """Run the full kit DRC on ``gds`` with ``jobs(mp)`` workers (lugate.parallel: default all
    LUGATE_JOBS allows): ``--no_density`` only, or with ``density`` the whole deck, density
    rules included (a routed block), ``--density_thr=1`` (the deck's default is a thread per
    core in every worker).

    A dirty layout returns a report (the runner exits 1 on violations). Raises
    ``RuntimeError`` when the runner produced no report (crash, bad input), and
    ``lugate.kit.KitError`` before anything is written when the kit is not there.
    """
    script = run_drc_script(kit_name)
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()
    cmd = [
        kit_python(), str(script),
        f"--path={gds}", f"--run_dir={run_dir}", "--density_thr=1" if density else "--no_density",
    ]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    # the kit runner's own default is os.cpu_count() workers: always say, capped by LUGATE_JOBS
    cmd.append(f"--mp={jobs(mp)}")
    for attempt in range(CRASH_RERUNS + 1):
        proc, seconds = run_kit(cmd, run_dir, "run_drc")
        if not _crashed(proc) or attempt == CRASH_RERUNS:
            break
        # A KLayout segfault is no result at all: run the same full deck again
        # from scratch (nothing is kept from the crashed run).
        for old in run_dir.glob("*.lyrdb"):
            old.unlink()
    reports = sorted(run_dir.glob("*.lyrdb"))
    if proc.returncode not in (0, 1) or not reports:
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-30:])
        raise RuntimeError(
            f"kit DRC failed (exit {proc.returncode}, {len(reports)} reports) "
            f"on {gds}; log in {run_dir}:\n{tail}"
        )
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(topcell) if topcell else layout.top_cell()
    violations: list[Violation] = []
    for r in reports:
        violations.extend(read_lyrdb(r, layout, top))
    if proc.returncode == 1 and not violations:
        # Exit 1 without any marker means the run did not finish cleanly.
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-30:])
        raise RuntimeError(f"kit DRC exited 1 without markers on {gds}:\n{tail}")
    return DrcReport(violations, reports[0], seconds)


def _snap_up(dbu: int) -> int:
    return int(math.ceil(dbu / GRID_DBU)) * GRID_DBU


def pack(
    layout: kdb.Layout,
    cells: dict[str, kdb.Cell],
    top_name: str,
    gap_um: float = SAFE_GAP_UM,
    row_width_um: float = 200.0,
) -> tuple[kdb.Cell, dict[str, kdb.DBox]]:
    """Instantiate each cell once into a new top cell ``top_name``.

    Cells go left to right in rows no wider than ``row_width_um`` (a cell wider
    than that gets a row of its own), ``gap_um`` apart in x and y. Offsets are
    snapped to the 5 nm grid. Returns the top cell and each instance's placed
    bbox in um, keyed like ``cells``.

    ``gap_um`` must exceed the 20 um latch-up range (LU.a/LU.b) so that no
    check sees a neighbour (see ``SAFE_GAP_UM``); a smaller gap raises.
    """
    if gap_um <= LATCHUP_RANGE_UM:
        raise ValueError(
            f"gap_um={gap_um} would let LU.a/LU.b (20 um) see neighbour ties; "
            f"use > {LATCHUP_RANGE_UM} (default {SAFE_GAP_UM})"
        )
    if layout.has_cell(top_name):
        raise ValueError(f"cell {top_name!r} already exists")
    top = layout.create_cell(top_name)
    gap = _snap_up(int(round(gap_um / layout.dbu)))
    row_w = int(round(row_width_um / layout.dbu))
    x = y = 0
    row_h = 0
    regions: dict[str, kdb.DBox] = {}
    for name, cell in cells.items():
        if cell.layout() is not layout:
            raise ValueError(f"cell {name!r} belongs to another layout")
        bb = cell.bbox()
        if bb.empty():
            raise ValueError(f"cell {name!r} is empty")
        if x > 0 and x + bb.width() > row_w:
            x = 0
            y += row_h + gap
            row_h = 0
        dx = _snap_up(x - bb.left)
        dy = _snap_up(y - bb.bottom)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(dx, dy)))
        placed = bb.moved(dx, dy)
        regions[name] = placed.to_dtype(layout.dbu)
        x = placed.right + gap
        row_h = max(row_h, placed.top - y)
    return top, regions
