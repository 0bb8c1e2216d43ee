"""Characterise cells over corners and write markdown reports.

    python -m lugate.char.run --cells kit --corners default --report reports/char_kit.md
"""
from __future__ import annotations

import argparse
import json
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
    a = ap.parse_args(argv)
    argv = argv if argv is not None else sys.argv[1:]
    cmd = "python -m lugate.char.run " + " ".join(argv)
    names = KIT_CELLS if a.cells == "kit" else tuple(a.cells.split(","))
    corners = corners_of(a.corners)
    specs = {n: cells.kit_cell(n) for n in names}   # extraction (cached) outside the timing
    t0 = time.time()
    n0 = ngspice.SIM_COUNT[0]
    # these threads only wait (on nested futures and on the ngspice slots, parallel.jobs() of
    # them, which cap the ngspice processes)
    with ThreadPoolExecutor(max_workers=256) as ex:
        futs = {(n, c.tag): characterise(specs[n], c, ex) for c in corners for n in names}
        results = {k: {kk: f.result() for kk, f in v.items()} for k, v in futs.items()}
    dt = time.time() - t0
    nsim = ngspice.SIM_COUNT[0] - n0
    if a.report:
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
