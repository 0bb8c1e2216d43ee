"""Every primitive over its parameter grid passes the kit DRC (full deck, --no_density only) and
the kit LVS against the netlist written from the same plan. Instances are batched: one DRC run
and one LVS run for the whole grid; DRC markers are mapped back to instances by position."""
import time
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from lugate.flows.drc import pack, run_drc
from lugate.flows.lvs import run_lvs_batch
from lugate.sweep import grid

from cases_util import draw_into


@pytest.fixture(scope="module")
def sweep(build_dir):
    t0 = time.monotonic()
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells, cdls, meta = {}, {}, {}
    for k, (family, params) in enumerate(grid()):
        name = f"sw{k:03d}_{family}"
        cells[name], cdls[name], _ = draw_into(ly, name, family, params)
        meta[name] = (family, params)
    t_draw = time.monotonic() - t0
    top, regions = pack(ly, cells, "SWEEP")
    gds = build_dir / "sweep.gds"
    opt = kdb.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(gds), opt)
    return {"layout": ly, "cells": cells, "cdls": cdls, "meta": meta, "regions": regions, "gds": gds,
            "t_draw": t_draw}


def test_grid_is_big_enough(sweep):
    fams = Counter(f for f, _ in sweep["meta"].values())
    assert len(sweep["meta"]) >= 200, fams
    assert set(fams) >= {"lu_inv", "lu_nand2", "lu_nor2", "lu_aoi21", "lu_oai21", "lu_cinv", "lu_tgate", "lu_mos_stack"}


def test_sweep_drc_clean(sweep, build_dir):
    rep = run_drc(sweep["gds"], build_dir / "sweep_drc", "SWEEP")
    per, stray = rep.assign(sweep["regions"])
    bad = {n: sorted(Counter(v.rule for v in vs).items()) for n, vs in per.items() if vs}
    msg = "\n".join(f"{n} {sweep['meta'][n]}: {r}" for n, r in list(bad.items())[:20])
    (build_dir / "sweep_timing.txt").write_text(
        f"instances {len(sweep['meta'])}\ndraw_s {sweep['t_draw']:.1f}\ndrc_s {rep.seconds:.1f}\n")
    assert not bad and not stray, f"DRC violations:\n{msg}\nunassigned: {stray[:5]}"
    assert rep.lyrdb.exists()


def test_sweep_lvs_match(sweep, build_dir):
    cells = {n: (sweep["cells"][n], sweep["cdls"][n]) for n in sweep["cells"]}
    res = run_lvs_batch(cells, build_dir / "sweep_lvs")
    bad = {n: r.circuits for n, r in res.items() if not r.match}
    with open(build_dir / "sweep_timing.txt", "a") as f:
        f.write(f"lvs_s {next(iter(res.values())).seconds:.1f}\n")
    assert len(res) == len(cells)
    assert not bad, f"LVS mismatches: {dict(list(bad.items())[:10])}"
