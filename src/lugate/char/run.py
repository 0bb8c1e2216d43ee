"""Characterise cells over corners and write markdown reports.

    python -m lugate.char.run --cells kit --corners default --report reports/char_kit.md
    python -m lugate.char.run --bench --report reports/bench_char.md
"""
from __future__ import annotations

import argparse
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

from lugate import parallel
from lugate.char import bench, cells
from lugate.flows import ngspice

NS, PF = 1e-9, 1e-12
KIT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_dfrbp_1", "sg13g2_dlhq_1")
SLEWS = [0.0186, 0.0966, 0.3294, 1.263]
LOADS = [0.001, 0.0234, 0.108, 0.3]
CONS = [(0.0186, 0.0186), (0.51636, 0.51636)]


def characterise(c: cells.CellSpec, corner: cells.Corner, ex: ThreadPoolExecutor) -> dict:
    """Submit every bench of one cell at one corner; returns {name: future}."""
    f = {}
    s = [x * NS for x in SLEWS]
    l = [x * PF for x in LOADS]
    if c.sequential:
        f["clk_to_q"] = ex.submit(bench.clk_to_q, c, corner, s, l)
        for ds, cs in CONS:
            for w in ("setup", "hold"):
                for e in ("rise", "fall"):
                    f[f"{w}_{e}@{ds}/{cs}"] = ex.submit(bench.constraint, c, corner, w, e, ds * NS, cs * NS)
        f["mpw_hi"] = ex.submit(bench.min_pulse_width, c, corner, "hi", 0.0966 * NS)
        if not c.is_latch:
            f["mpw_lo"] = ex.submit(bench.min_pulse_width, c, corner, "lo", 0.0966 * NS)
    else:
        f["comb"] = ex.submit(bench.comb_tables, c, corner, s, l)
    f["leakage"] = ex.submit(bench.leakage, c, corner)
    f["energy"] = ex.submit(bench.energy, c, corner)
    f["pin_cap"] = ex.submit(bench.pin_caps, c, corner)
    f["vmin"] = ex.submit(bench.vmin, c, corner)
    return f


def _fmt_table(name, arr, unit=1e-12):
    head = "| slew ns \\ load pF | " + " | ".join(f"{x}" for x in LOADS) + " |"
    out = [f"{name} (ps)", "", head, "|---" * (len(LOADS) + 1) + "|"]
    for i, s in enumerate(SLEWS):
        out.append(f"| {s} | " + " | ".join(f"{v / unit:.1f}" for v in arr[i]) + " |")
    return out + [""]


def report(results, path, command, seconds):
    L = [f"# Characterisation: {', '.join(sorted({k[0] for k in results}))}", "",
         f"Made by: `{command}` ({seconds:.0f} s on {parallel.jobs()} cores).",
         "Extracted netlists (kpex 2.5D CC, LVS checked); slews 20-80 %, delays 50 %; "
         "ideal ramp inputs; see src/lugate/char/bench.py for the bench conventions.", ""]
    for (cn, ct), r in results.items():
        L += [f"## {cn} at {ct}", ""]
        if "comb" in r:
            for (pin, out), t in r["comb"].items():
                L += [f"### {pin} -> {out} ({t['sense']})", ""]
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    L += _fmt_table(k, t[k])
        if "clk_to_q" in r:
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                L += _fmt_table(f"clock->Q {k}", r["clk_to_q"][k])
            L += ["| constraint @ data/clock slew ns | value ps |", "|---|---|"]
            for k, v in r.items():
                if k.startswith(("setup", "hold", "mpw")):
                    L.append(f"| {k} | {v['value'] * 1e12:.1f} |")
            L.append("")
        L += ["| leakage state | power pW |", "|---|---|"]
        for st in r["leakage"]:
            L.append(f"| {st['state']} | {st['power'] * 1e12:.1f} |")
        L += ["", "| energy case | from VDD fJ | from clock source fJ |", "|---|---|---|"]
        for k, v in r["energy"].items():
            ck = f"{v['clock_energy'] * 1e15:.2f}" if "clock_energy" in v else "-"
            L.append(f"| {k} | {v['vdd_energy'] * 1e15:.2f} | {ck} |")
        L += ["", "| pin | C rise fF | C fall fF |", "|---|---|---|"]
        for p, v in r["pin_cap"].items():
            L.append(f"| {p} | {v['rise'] * 1e15:.2f} | {v['fall'] * 1e15:.2f} |")
        L += ["", f"Lowest working VDD at {ct} (period {bench.VMIN_PERIOD * 1e9:g} ns pattern): "
              f"{r['vmin']['vmin']:.3f} V (resolution {r['vmin']['resolution'] * 1e3:.0f} mV)", ""]
    with open(path, "w") as fh:
        fh.write("\n".join(L) + "\n")


def _kind(deck_name: str) -> str:
    """Measurement kind of a deck file name (setup_r_123_4.sp -> setup)."""
    k = re.sub(r"_\d+_\d+\.sp$", "", deck_name)
    k = re.sub(r"_(r|f)$|_(r|f)_s\d+.*$|\d+$", "", k)
    return k


def bench_report(cmd, dt, nsim, cpu, load0, results, path=None) -> list[str]:
    prof = {}
    for name, wall, c in ngspice.DECK_STATS:
        p = prof.setdefault(_kind(name), [0, 0.0, 0.0, 0.0])
        p[0] += 1
        p[1] += wall
        p[2] += c
        p[3] = max(p[3], wall)
    r = next(iter(results.values()))
    txt = ["# Characterisation speed benchmark", "",
           f"Made by: `{cmd}` (`make bench-char`) on {parallel.jobs()} workers (LUGATE_JOBS, default `nproc`).", "",
           "One sequential cell (kit sg13g2_dfrbp_1, extracted 2.5D CC; extraction cached "
           "and not timed) at one corner (tt 1.2 V 27 C): clock->Q 4x4 slew x load, "
           "setup and hold rise/fall at 2 slew points (search to 1 ps), min pulse width "
           "high/low, leakage (8 states), energy, pin capacitance, lowest VDD.", "",
           "| figure | value |", "|---|---|",
           f"| wall time for the cell at one corner | {dt:.1f} s |",
           f"| ngspice decks run | {nsim} |",
           f"| simulations per second | {nsim / dt:.2f} |",
           f"| ngspice CPU time (user+sys, all decks) | {cpu:.1f} s |",
           f"| CPU time / cores (wall time on an idle machine, lower bound) | {cpu / parallel.jobs():.1f} s |",
           f"| load average (1 min) at start / end | {load0:.1f} / {os.getloadavg()[0]:.1f} |",
           f"| goal | <= 60 s on 8 cores |", "",
           "## Where the time goes (per measurement kind)", "",
           "| kind | decks | CPU s | sum of deck wall s | longest deck wall s |", "|---|---|---|---|---|"]
    for k, (n, w, c, mx) in sorted(prof.items(), key=lambda kv: -kv[1][2]):
        txt.append(f"| {k} | {n} | {c:.1f} | {w:.1f} | {mx:.1f} |")
    txt += ["", "## Searches (rounds are serial; decks of one round run in parallel)", "",
            "| search | rounds | decks |", "|---|---|---|"]
    for (cell, tag, rounds, decks) in bench.SEARCH_STATS:
        txt.append(f"| {tag} | {rounds} | {decks} |")
    txt += ["", "## Figures of this run (dfrbp_1, tt 27 C)", "", "| quantity | value |", "|---|---|"]
    ck = r["clk_to_q"]
    for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        txt.append(f"| clock->Q {q} @ slew 0.0966 ns / 0.0234 pF | {ck[q][1][1] * 1e12:.1f} ps |")
    for k, v in r.items():
        if k.startswith(("setup", "hold", "mpw")):
            txt.append(f"| {k} | {v['value'] * 1e12:.1f} ps |")
    for st in r["leakage"]:
        txt.append(f"| leakage {st['state']} | {st['power'] * 1e12:.1f} pW |")
    for k, v in r["energy"].items():
        txt.append(f"| energy {k} (VDD) | {v['vdd_energy'] * 1e15:.2f} fJ |")
    for p_, v in r["pin_cap"].items():
        txt.append(f"| pin cap {p_} rise/fall | {v['rise'] * 1e15:.2f} / {v['fall'] * 1e15:.2f} fF |")
    txt.append(f"| Vmin | {r['vmin']['vmin']:.3f} V (resolution {r['vmin']['resolution'] * 1e3:.1f} mV) |")
    txt.append("")
    if path:
        with open(path, "w") as fh:
            fh.write("\n".join(txt) + "\n")
    return txt


def corners_of(name):
    if name == "default":
        return cells.DEFAULT_CORNERS
    if name == "corners":
        return cells.DEFAULT_CORNERS + cells.EXTRA_CORNERS
    if name == "grid":
        return cells.grid_corners()
    raise ValueError(name)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--cells", default="kit")
    ap.add_argument("--corners", default="default")
    ap.add_argument("--report")
    ap.add_argument("--json")
    ap.add_argument("--bench", action="store_true",
                    help="speed benchmark: one sequential cell (dfrbp_1) at tt 27 C")
    a = ap.parse_args(argv)
    argv = argv if argv is not None else sys.argv[1:]
    cmd = "python -m lugate.char.run " + " ".join(argv)
    names = KIT_CELLS if a.cells == "kit" else tuple(a.cells.split(","))
    corners = [cells.corner("tt", 27)] if a.bench else corners_of(a.corners)
    if a.bench:
        names = ("sg13g2_dfrbp_1",)
    specs = {n: cells.kit_cell(n) for n in names}   # extraction (cached) outside the timing
    t0 = time.time()
    n0 = ngspice.SIM_COUNT[0]
    load0 = os.getloadavg()[0]
    ngspice.DECK_STATS.clear()
    # these threads only wait (on nested futures and on the ngspice slots, parallel.jobs() of
    # them, which cap the ngspice processes)
    with ThreadPoolExecutor(max_workers=256) as ex:
        futs = {(n, c.tag): characterise(specs[n], c, ex) for c in corners for n in names}
        results = {k: {kk: f.result() for kk, f in v.items()} for k, v in futs.items()}
    dt = time.time() - t0
    nsim = ngspice.SIM_COUNT[0] - n0
    cpu = sum(x[2] for x in ngspice.DECK_STATS)
    if a.bench:
        txt = bench_report(cmd, dt, nsim, cpu, load0, results, a.report)
        print("\n".join(txt))
    elif a.report:
        report(results, a.report, cmd, dt)
    if a.json:
        def conv(o):
            try:
                return o.tolist()
            except AttributeError:
                return str(o)
        json.dump({f"{k[0]}@{k[1]}": {kk: (vv if not isinstance(vv, dict) else
                                          {str(x): y for x, y in vv.items()}) for kk, vv in v.items()}
                   for k, v in results.items()}, open(a.json, "w"), default=conv, indent=1)
    print(f"{len(results)} cell-corners in {dt:.1f} s, {nsim} decks")


if __name__ == "__main__":
    main()
