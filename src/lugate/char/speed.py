"""Characterisation speed: the legacy harness and the serial one side by side (`make bench-char`).

    python -m lugate.char.speed --report reports/bench_char.md [--cell sg13g2_dfrbp_1]
                                [--liberty coarse,full] [--jobs N]

One sequential cell (the kit's sg13g2_dfrbp_1 by default, extracted kpex 2.5D CC; the extraction
is cached and not timed) at one corner (tt 1.2 V 27 C), at the grid of the committed Liberty
(views.liberty_char GRIDS["full"]: clock->Q 7 clock slews x 9 loads, setup and hold rise/fall
7x7 data x clock slew to 2 ps, minimum pulse width high and low at the 7 clock slews, leakage
in every stored state, pin capacitance, energy per cycle; reports/bench_char.md was made when
that grid was the kit's 7x7 delay and 4x4 constraint index): what the Liberty holds of a
flip-flop.  Both paths run in one
process, one after the other, on the same netlist and the same cores; the state-writer decks
(cached per cell and corner) and the driver shape are made before either is timed.

* ``legacy`` (``bench.*(..., legacy=True)``): one ngspice deck per simulation (searches: rounds
  of single-offset decks; clock->Q: a deck per point; combinational tables: a deck per row with
  the loads as parallel instances).
* ``serial``: serial decks (ngspice.run_serial: the cell read once, one transient per run,
  sources set by ``alter``): a search round, a row of a delay table in one deck; searches that
  estimate the boundary from the delay excess (bench.search); a max step set by the edges timed
  (bench.tmax).

The report also profiles one deck of each kind of the legacy run (ngspice ``rusage all``: what
reading the models and netlist costs, the transient, its time points), compares the clock-gate
EN searches (cg_bench.icg_timing) legacy and serial on lu_icg_x1, and, with ``--liberty``,
times ``views.liberty`` (what ``make liberty`` runs) for the whole library at three corners at
each grid named, from scratch (build, extraction, characterisation) into build/bench_liberty.
"""
from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
import time
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lugate import parallel
from lugate.char import bench, cells
from lugate.flows import ngspice
from lugate.views import liberty_char as lc

NS, PF = 1e-9, 1e-12
REPO = Path(__file__).resolve().parents[3]
COMMAND = "make bench-char"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def seq_cell(c: cells.CellSpec, corner: cells.Corner, grid: lc.Grid, legacy: bool) -> dict:
    """Everything the Liberty holds of a flip-flop (or latch) at one corner, on one path."""
    with ThreadPoolExecutor(max_workers=256) as ex:    # these threads only wait on ngspice slots
        f = {"ckq": ex.submit(bench.clk_to_q, c, corner, [s * NS for s in grid.seq_slews],
                              [l * PF for l in grid.seq_loads], legacy=legacy)}
        for w in ("setup", "hold"):
            for e in ("rise", "fall"):
                f[f"{w}_{e}"] = ex.submit(bench.constraint_table, c, corner, w, e,
                                          [s * NS for s in grid.constraint],
                                          [s * NS for s in grid.constraint],
                                          res=grid.search_res, legacy=legacy)
        for lvl in ("hi",) + (() if c.is_latch else ("lo",)):
            f[f"mpw_{lvl}"] = ex.submit(bench.mpw_line, c, corner, lvl,
                                        [cs * NS for cs in grid.constraint],
                                        res=grid.search_res, legacy=legacy)
        f["leakage"] = ex.submit(bench.leakage, c, corner)
        f["pin_cap"] = ex.submit(bench.pin_caps, c, corner)
        f["energy"] = ex.submit(bench.energy, c, corner)
        out = {}
        for k, v in f.items():
            if k.startswith(("setup", "hold")):
                out[k] = [[x["value"] for x in row] for row in v.result()]
            elif k.startswith("mpw"):
                out[k] = [x["value"] for x in v.result()]
            elif isinstance(v, list):
                out[k] = [[x.result()["value"] for x in row] if isinstance(row, list)
                          else row.result()["value"] for row in v]
            else:
                out[k] = v.result()
    return out


def timed(fn) -> dict:
    """Run fn(); its result with wall time, ngspice decks, simulations and CPU seconds."""
    ngspice.DECK_STATS.clear()
    bench.SEARCH_STATS.clear()
    load0 = os.getloadavg()[0]
    t0 = time.time()
    res = fn()
    wall = time.time() - t0
    stats = list(ngspice.DECK_STATS)
    return {"result": res, "wall": wall, "decks": len(stats), "sims": sum(s[3] for s in stats),
            "cpu": sum(s[2] for s in stats), "stats": stats, "searches": list(bench.SEARCH_STATS),
            "load": (load0, os.getloadavg()[0])}


def kind(path: str) -> str:
    """Measurement kind of a deck path (.../setup_r_123_4.sp -> setup)."""
    k = re.sub(r"_\d+_\d+(_run\d+)?\.sp$", "", Path(path).name)
    return re.sub(r"_(r|f)$|_(r|f)_s\d+.*$|\d+$|_s\d+$", "", re.sub(r"^comb_.*", "comb", k))


def by_kind(stats) -> dict:
    prof = defaultdict(lambda: [0, 0, 0.0, 0.0])
    for path, wall, cpu, sims in stats:
        p = prof[kind(path)]
        p[0] += 1
        p[1] += sims
        p[2] += cpu
        p[3] = max(p[3], wall)
    return dict(prof)


RUSAGE = ("Netlist loading time", "Subckt and Param expansion time", "Netlist parsing time",
          "Transient analysis time", "Transient timepoints", "Total analysis time")


def profile(stats) -> list[dict]:
    """One deck of each kind of a run, run again with ``rusage all``: where its time goes."""
    first = {}
    for path, *_ in stats:
        first.setdefault(kind(path), path)
    rows = []
    for k, path in sorted(first.items()):
        text = Path(path).read_text()
        if "\n.endc" not in text:
            continue
        deck = text.replace("\n.endc", "\nrusage all\n.endc", 1)
        p = Path(path).with_name(f"profile_{k}.sp")
        rc, out, err = ngspice.run_text(deck, p)
        got = {}
        for name in RUSAGE:
            m = re.search(rf"^{re.escape(name)}(?: \(seconds\))?\s*=\s*([0-9.eE+-]+)", out, re.M)
            got[name] = float(m.group(1)) if m else math.nan
        tr = re.search(r"^tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+\S+[ \t]+(\S+))?", text, re.M)
        rows.append({"kind": k, "instances": text.count("* ---- instance"),
                     "tstop": float(tr.group(2)) if tr else math.nan,
                     "step": float(tr.group(3) or tr.group(1)) if tr else math.nan,
                     "read": got["Netlist loading time"] + got["Subckt and Param expansion time"]
                     + got["Netlist parsing time"],
                     "analysis": got["Total analysis time"], "tran": got["Transient analysis time"],
                     "points": got["Transient timepoints"], "cpu": ngspice.DECK_STATS[-1][2]})
    return rows


def model_load_seconds(corner) -> float:
    """CPU seconds of a deck that only reads the kit's model library (no circuit)."""
    p = bench.WORK / "profile" / "models_only.sp"
    ngspice.run_text(f"* models only\n.lib cornerMOSlv.lib {corner.lib}\n.control\n"
                     f"echo \"@@RES one 1\"\n.endc\n.end\n", p)
    return ngspice.DECK_STATS[-1][2]


def compare(a: dict, b: dict) -> list[tuple]:
    """(quantity, max |serial - legacy|, unit, where) per quantity."""
    rows = []
    for k in TABLES:
        x, y = np.asarray(a["ckq"][k]), np.asarray(b["ckq"][k])
        d = np.abs(y - x)
        i = np.unravel_index(np.nanargmax(d), d.shape)
        rows.append((f"clock->Q {k}", float(d[i]) / 1e-12, "ps",
                     f"{x[i] * 1e12:.1f} / {y[i] * 1e12:.1f} ps, max rel "
                     f"{float(np.nanmax(d / np.abs(x))) * 100:.2f} %"))
    for k in ("setup_rise", "setup_fall", "hold_rise", "hold_fall", "mpw_hi", "mpw_lo"):
        if k not in a:
            continue
        x, y = np.asarray(a[k], float), np.asarray(b[k], float)
        d = np.abs(y - x)
        i = np.unravel_index(np.nanargmax(d), d.shape)
        rows.append((k, float(d[i]) / 1e-12, "ps", f"{x[i] * 1e12:.1f} / {y[i] * 1e12:.1f} ps"))
    return rows


ICG_CELL = "lu_icg_x1"


def icg_pair(name: str = ICG_CELL) -> dict:
    """The clock-gate EN setup/hold searches (cg_bench.icg_timing) legacy and serial on one
    extracted clock gate at tt 27 C under the Liberty's conditions (18.6 ps 20-80 % slews on EN
    and CLK, bench.CONSTRAINT_LOAD on GCLK, as views.liberty_char.icg_constraints)."""
    from lugate.char import cg_bench
    cell = cg_bench.extracted(name)
    out = {}
    for legacy in (True, False):
        out["legacy" if legacy else "serial"] = timed(lambda: cg_bench.icg_timing(
            cell, "tt27", load=bench.CONSTRAINT_LOAD, ck_slew=0.0186 * NS / 0.6,
            en_slew=0.0186 * NS / 0.6, legacy=legacy))
    out["disagree"] = cg_bench.disagreements(out["legacy"]["result"], out["serial"]["result"])
    return out


def side_by_side(old: dict, new: dict) -> list[str]:
    """Table rows: wall, CPU, decks and simulations of two :func:`timed` runs and their ratio."""
    out = []
    for lab, key, fmt in (("wall time s", "wall", "{:.1f}"), ("ngspice CPU s", "cpu", "{:.1f}"),
                          ("ngspice processes (decks)", "decks", "{:d}"),
                          ("simulations (transients / .op)", "sims", "{:d}")):
        a, b = old[key], new[key]
        out.append(f"| {lab} | {fmt.format(a)} | {fmt.format(b)} | {a / b:.2f} |")
    return out


def icg_report(icg: dict) -> list[str]:
    from lugate.char import cg_bench
    old, new = icg["legacy"], icg["serial"]
    L = [f"## Clock gate: EN setup/hold searches ({ICG_CELL}, extracted, tt 27 C)", "",
         "cg_bench.icg_timing at the Liberty's conditions (18.6 ps slews, 23.4 fF on GCLK): the "
         "CLK->GCLK delay with EN held 1 and the four EN searches; legacy: one deck per offset, "
         "3 rounds of 6 (2.9 ps); serial: one deck per round for all four, to 2 ps.", "",
         "| | legacy | serial | ratio |", "|---|---|---|---|"]
    L += side_by_side(old, new)
    for k in ("delay",) + tuple(k for k, *_ in cg_bench.EN_SEARCHES):
        L.append(f"| {k} ps | {old['result'][k] * 1e12:.2f} | {new['result'][k] * 1e12:.2f} | |")
    L += ["", "Agreement (cg_bench.disagreements: setup/hold within max(3 ps, 2 resolutions), "
          "delay within 1 %): " + ("yes." if not icg["disagree"] else
                                   "NO: " + "; ".join(icg["disagree"])), ""]
    return L


def liberty_time(grid: str, jobs: int) -> dict:
    """Wall time of views.liberty (make liberty) for the whole library at three corners."""
    work = REPO / "build" / "bench_liberty" / grid
    cmd = [sys.executable, "-m", "lugate.views.liberty", "--fresh", "--grid", grid,
           "--jobs", str(jobs), "--out", str(work / "lib"), "--work", str(work / "work")]
    t0 = time.time()
    p = subprocess.run(cmd, capture_output=True, text=True,
                       env={**os.environ, "PYTHONPATH": str(REPO / "src")})
    wall = time.time() - t0
    log = p.stdout + p.stderr
    (work / "liberty.log").parent.mkdir(parents=True, exist_ok=True)
    (work / "liberty.log").write_text(log)
    if p.returncode:
        raise RuntimeError(f"views.liberty --grid {grid} failed ({p.returncode}); {work}/liberty.log")
    m = re.search(r"built \+ extracted (\d+) cells in ([0-9.]+) s", log)
    return {"grid": grid, "wall": wall, "cells": int(m.group(1)) if m else 0,
            "build": float(m.group(2)) if m else math.nan, "command": " ".join(cmd[1:])}


def report(cell, corner, grid, old, new, prof, models, icg, libs, path, jobs) -> list[str]:
    L = ["# Characterisation speed benchmark", "",
         f"Made by: `{COMMAND}` (`python -m lugate.char.speed`) on {jobs} ngspice slots "
         f"(LUGATE_JOBS, default `nproc`); one ngspice process is one thread "
         f"(`{ngspice.THREADS_LINE}` in .spiceinit).", "",
         f"{cell.name} (extracted 2.5D CC; the extraction is cached and not timed) at "
         f"{corner.name}, the kit's grid: clock->Q {len(grid.seq_slews)}x{len(grid.seq_loads)}, "
         f"setup and hold rise/fall {len(grid.constraint)}x{len(grid.constraint)} to "
         f"{grid.search_res * 1e12:g} ps, minimum pulse width high/low at "
         f"{len(grid.constraint)} clock slews, leakage per state, pin capacitance, energy.  "
         "Both paths in one run, on the same netlist and cores.", "",
         "| | legacy | serial | ratio |", "|---|---|---|---|"]
    L += side_by_side(old, new)
    L += [f"| load average (1 min) at start / end | {old['load'][0]:.1f} / {old['load'][1]:.1f} "
          f"| {new['load'][0]:.1f} / {new['load'][1]:.1f} | |",
          "| goal: wall time | | <= 60 s on 8 cores | |",
          "| goal: speed-up (wall) | | | >= 30 |", ""]
    for name, run in (("legacy", old), ("serial", new)):
        L += [f"## Where the time goes: {name} path", "",
              "| kind | decks | simulations | CPU s | longest deck wall s |", "|---|---|---|---|---|"]
        for k, (n, sims, c, mx) in sorted(by_kind(run["stats"]).items(), key=lambda kv: -kv[1][2]):
            L.append(f"| {k} | {n} | {sims} | {c:.1f} | {mx:.2f} |")
        sr = run["searches"]
        if sr:
            rounds = [s[2] for s in sr]
            sims = [s[3] for s in sr]
            L += ["", f"{len(sr)} searches: rounds {min(rounds)}-{max(rounds)} "
                      f"(mean {np.mean(rounds):.1f}), simulations {min(sims)}-{max(sims)} "
                      f"(mean {np.mean(sims):.1f}) per search.", ""]
    L += ["## One deck of each kind of the legacy path, profiled", "",
          "Each deck run again alone with `rusage all`.  read: netlist loading + subcircuit "
          "expansion + parsing; analysis: operating point and transient.  A deck that only reads "
          f"the kit's models takes {models:.2f} CPU s.", "",
          "| kind | instances | tstop ns | max step ps | CPU s | read s | analysis s | time points |",
          "|---|---|---|---|---|---|---|---|"]
    for r in prof:
        L.append(f"| {r['kind']} | {r['instances']} | {r['tstop'] * 1e9:.2f} | "
                 f"{r['step'] * 1e12:.0f} | {r['cpu']:.2f} | {r['read']:.2f} | "
                 f"{r['analysis']:.2f} | {r['points']:.0f} |")
    L += ["", "## Same answers: serial against legacy", "",
          "| quantity | max difference | unit | at (legacy / serial) |", "|---|---|---|---|"]
    for q, d, u, where in compare(old["result"], new["result"]):
        L.append(f"| {q} | {d:.2f} | {u} | {where} |")
    L.append("")
    if icg:
        L += icg_report(icg)
    if libs:
        L += ["## The whole library at three corners (views.liberty, what `make liberty` runs)", "",
              "From scratch: every cell built, extracted (kpex 2.5D CC, LVS checked) and "
              "characterised at ff 1.32 V -40 C, tt 1.20 V 27 C, ss 1.08 V 125 C.", "",
              "| grid | cells | wall time s | of which build + extraction s | command |",
              "|---|---|---|---|---|"]
        for r in libs:
            L.append(f"| {r['grid']} | {r['cells']} | {r['wall']:.0f} | {r['build']:.0f} | "
                     f"`{r['command']}` |")
        L += ["", "Goal: the kit grid in <= 15 minutes (900 s) on 8 cores.", ""]
    if path:
        Path(path).write_text("\n".join(L) + "\n")
    return L


# The goals (issue 15), gated by tests/test_speed_targets.py on the committed report
GOAL_CELL_S = 60.0        # one sequential cell at one corner, kit grid, wall s on 8 cores
GOAL_LIBRARY_S = 900.0    # the whole library at three corners, kit grid, wall s on 8 cores
GOAL_SPEEDUP = 30.0       # legacy / serial wall time on the same work
GOAL_CORES = 8


def figures(text: str) -> dict:
    """The gated figures of a bench_char report: {"slots", "cell_s", "speedup", "library_s"}
    (library_s: NaN without a kit-grid row).  ValueError naming what is missing."""
    def find(pattern, what):
        m = re.search(pattern, text, re.M)
        if not m:
            raise ValueError(f"bench_char report: no {what} (pattern {pattern!r})")
        return m.groups()
    slots, = find(r"on (\d+) ngspice slots", "ngspice slots")
    old, new, ratio = find(r"^\| wall time s \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$",
                           "wall time row")
    m = re.search(r"^\| full \| \d+ \| ([0-9.]+) \|", text, re.M)
    return {"slots": int(slots), "cell_s": float(new), "speedup": float(old) / float(new),
            "library_s": float(m.group(1)) if m else math.nan}


def targets(f: dict) -> list[tuple[str, bool, str]]:
    """(NOT_MET id, met, measured) of each goal from :func:`figures`.  A time counts only when
    measured on at most GOAL_CORES slots."""
    few = f["slots"] <= GOAL_CORES
    on = f"on {f['slots']} slots"
    return [("char.cell_kit_grid.wall", few and f["cell_s"] <= GOAL_CELL_S,
             f"{f['cell_s']:.1f} s {on}"),
            ("char.library_kit_grid.wall", few and f["library_s"] <= GOAL_LIBRARY_S,
             f"{f['library_s']:.0f} s {on}"),
            ("char.speedup", f["speedup"] >= GOAL_SPEEDUP, f"{f['speedup']:.2f}x")]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--cell", default="sg13g2_dfrbp_1")
    ap.add_argument("--report")
    ap.add_argument("--liberty", default="", help="grids of views.liberty to time, e.g. coarse,full")
    ap.add_argument("--jobs", type=int, help="ngspice slots (default: LUGATE_JOBS or nproc)")
    ap.add_argument("--grid", default="full", choices=list(lc.GRIDS),
                    help="grid of the one-cell benchmark (default: the kit's)")
    ap.add_argument("--serial-only", action="store_true",
                    help="time the serial path alone (no report; for tuning)")
    a = ap.parse_args(argv)
    if a.jobs:
        os.environ["LUGATE_JOBS"] = str(a.jobs)
    jobs = parallel.jobs()
    corner = cells.corner("tt", 27)
    grid = lc.GRIDS[a.grid]
    c = cells.kit_cell(a.cell)          # extraction (cached) outside the timing
    bench.driver_shape(corner)
    bench.state_voltages(c, corner)
    if a.serial_only:      # while tuning: the serial path alone, against a saved legacy run
        new = timed(lambda: seq_cell(c, corner, grid, legacy=False))
        print(f"serial: {new['wall']:.1f} s, {new['cpu']:.1f} CPU s, {new['decks']} decks, "
              f"{new['sims']} simulations", flush=True)
        for k, (n, sims, cpu, mx) in sorted(by_kind(new["stats"]).items(), key=lambda kv: -kv[1][2]):
            print(f"  {k}: {n} decks, {sims} simulations, {cpu:.1f} CPU s")
        return
    old = timed(lambda: seq_cell(c, corner, grid, legacy=True))
    print(f"legacy: {old['wall']:.1f} s, {old['decks']} decks", flush=True)
    prof = profile(old["stats"])
    models = model_load_seconds(corner)
    new = timed(lambda: seq_cell(c, corner, grid, legacy=False))
    print(f"serial: {new['wall']:.1f} s, {new['decks']} decks", flush=True)
    icg = icg_pair()
    libs = [liberty_time(g, jobs) for g in a.liberty.split(",") if g]
    print("\n".join(report(c, corner, grid, old, new, prof, models, icg, libs, a.report, jobs)))


if __name__ == "__main__":
    main()
