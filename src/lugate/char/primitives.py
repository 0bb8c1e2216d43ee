"""lugate primitives against their kit equivalents, on the same benches (issue 3 proof).

Both sides are extracted with the same engine (kpex 2.5D CC, LVS checked on
both): lugate cells built from their PCells as `make` does, kit cells cut from
the kit GDS/CDL.  Same slews, loads, thresholds, corners (bench.py conventions).

    python -m lugate.char.primitives [--report reports/primitives_vs_kit.md]
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lugate import parallel
from lugate.char import bench, cells
from lugate.flows import ngspice

NS, PF = 1e-9, 1e-12
PAIRS = [("lu_inv_x1", "sg13g2_inv_1"), ("lu_nand2_x1", "sg13g2_nand2_1"),
         ("lu_nor2_x1", "sg13g2_nor2_1")]
SLEWS = [0.0186, 0.0966, 0.3294]    # ns, kit Liberty index values
LOADS = [0.001, 0.0234, 0.108]      # pF, kit Liberty index values
QTY = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def corners():
    return [cells.corner("tt", 27, 1.2), cells.corner("ss", 125, 1.2)]


def characterise(spec: cells.CellSpec, corner, slews=SLEWS, loads=LOADS, ex=None) -> dict:
    """Delay/slew tables, leakage per state and pin capacitance of one cell at one corner."""
    own = ex is None
    # these threads only wait (on nested futures and on the ngspice slots, parallel.jobs() of
    # them, which cap the ngspice processes)
    ex = ex or ThreadPoolExecutor(max_workers=8)
    try:
        f = dict(comb=ex.submit(bench.comb_tables, spec, corner, [s * NS for s in slews],
                                [l * PF for l in loads]),
                 leakage=ex.submit(bench.leakage, spec, corner),
                 pin_cap=ex.submit(bench.pin_caps, spec, corner))
        return {k: v.result() for k, v in f.items()}
    finally:
        if own:
            ex.shutdown()


def run(pairs=PAIRS, corner_list=None, slews=SLEWS, loads=LOADS, engine="cc") -> dict:
    corner_list = corner_list or corners()
    specs = {}
    for lu, kit in pairs:
        specs[lu] = cells.lugate_cell(lu, engine)
        specs[kit] = cells.kit_cell(kit, engine)
    # these threads only wait (on nested futures and on the ngspice slots, parallel.jobs() of
    # them, which cap the ngspice processes)
    with ThreadPoolExecutor(max_workers=64) as ex:
        futs = {(n, c): ex.submit(characterise, specs[n], c, slews, loads, ex)
                for c in corner_list for n in specs}
        return {k: f.result() for k, f in futs.items()}


def _ratio(a, b):
    return a / b if b else math.nan


def write_report(res, path, command, seconds, pairs=PAIRS, slews=SLEWS, loads=LOADS):
    cs = sorted({c for _, c in res}, key=lambda c: (c.lib != "mos_tt", c.temp))
    L = ["# lugate primitives against their kit equivalents", "",
         f"Made by: `{command}` ({seconds:.0f} s on {parallel.jobs()} cores; `make char-primitives`).",
         "", "Both sides extracted with kpex 2.5D CC (kpex's LVS matched on every cell); lugate cells "
         "built from their PCells (lugate.build.write_cell, as `make`), kit cells cut from the kit "
         "GDS/CDL. Kit models cornerMOSlv.lib; VDD 1.2 V at both corners. Same benches "
         "(src/lugate/char/bench.py): ideal linear input ramps, slews 20-80 %, delays at 50 %, ideal "
         "load capacitors; leakage by .op per input state (VDD supply current only); input "
         "capacitance = charge from the pin's source over the ramp / VDD, other inputs at the "
         "first sensitising vector.", "",
         f"Points: input slew {slews} ns x load {loads} pF (kit Liberty index values).", "",
         "## Summary: lugate / kit over all points (mean, min, max of the ratio)", "",
         "| lugate | kit | corner | quantity | mean | min | max |", "|---|---|---|---|---|---|---|"]
    for lu, kit in pairs:
        for c in cs:
            a, b = res[(lu, c)]["comb"], res[(kit, c)]["comb"]
            for q in QTY:
                rs = []
                for arc in a:
                    rs += list((a[arc][q] / b[arc][q]).ravel())
                rs = np.array(rs)
                L.append(f"| {lu} | {kit} | {c.name} | {q} | {np.nanmean(rs):.3f} | "
                         f"{np.nanmin(rs):.3f} | {np.nanmax(rs):.3f} |")
    L += ["", "## Delay and output slew per point (ps)", "",
          "| cell pair | corner | arc | slew ns / load pF | quantity | lugate | kit | ratio |",
          "|---|---|---|---|---|---|---|---|"]
    for lu, kit in pairs:
        for c in cs:
            a, b = res[(lu, c)]["comb"], res[(kit, c)]["comb"]
            for arc in a:
                for si, s in enumerate(slews):
                    for li, l in enumerate(loads):
                        for q in QTY:
                            x, y = a[arc][q][si, li], b[arc][q][si, li]
                            L.append(f"| {lu} / {kit} | {c.name} | {arc[0]}->{arc[1]} | {s}/{l} | {q} | "
                                     f"{x * 1e12:.1f} | {y * 1e12:.1f} | {_ratio(x, y):.3f} |")
    L += ["", "## Leakage per input state (pW)", "",
          "| cell pair | corner | state | lugate | kit | ratio |", "|---|---|---|---|---|---|"]
    for lu, kit in pairs:
        for c in cs:
            for ra, rb in zip(res[(lu, c)]["leakage"], res[(kit, c)]["leakage"]):
                assert ra["state"] == rb["state"]
                st = ",".join(f"{k}={v}" for k, v in ra["state"].items())
                L.append(f"| {lu} / {kit} | {c.name} | {st} | {ra['power'] / PF:.1f} | "
                         f"{rb['power'] / PF:.1f} | {_ratio(ra['power'], rb['power']):.3f} |")
    L += ["", "## Input capacitance (fF)", "",
          "| cell pair | corner | pin | lugate rise | kit rise | lugate fall | kit fall |",
          "|---|---|---|---|---|---|---|"]
    for lu, kit in pairs:
        for c in cs:
            pa, pb = res[(lu, c)]["pin_cap"], res[(kit, c)]["pin_cap"]
            for p in pa:
                L.append(f"| {lu} / {kit} | {c.name} | {p} | {pa[p]['rise'] * 1e15:.2f} | "
                         f"{pb[p]['rise'] * 1e15:.2f} | {pa[p]['fall'] * 1e15:.2f} | "
                         f"{pb[p]['fall'] * 1e15:.2f} |")
    with open(path, "w") as fh:
        fh.write("\n".join(L) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--report")
    a = ap.parse_args(argv)
    argv = argv if argv is not None else sys.argv[1:]
    t = time.time()
    res = run()
    dt = time.time() - t
    if a.report:
        write_report(res, a.report, "python -m lugate.char.primitives " + " ".join(argv), dt)
    print(f"done in {dt:.0f} s")


if __name__ == "__main__":
    main()
