"""Clock-slew tolerance of the flip-flops: the slowest clock edge at which they still capture.

    python -m lugate.char.seq_clkslew --report reports/clock_slew.md

Bench: a two-stage shift register of the same cell (X0.Q drives X1.D; X1.Q loaded with 10 fF),
both clocked by one ideal linear clock ramp of 20-80 % slew s (0-100 % ramp w = s/0.6), period
T = max(2 ns, 3 w) (clock rises with its 50 % point at 0.5 T, falls at T), random D on X0 changing
at 0.15 T with a 60 ps ramp, 16 cycles, tt models at VDD 1.20 V.  Q0 and Q1 are sampled at
0.78 T (after the rising ramp has ended, before the falling ramp starts); pass = in every cycle
Q0 is the D captured at that rising edge and Q1 the previous Q0 (within 10 % of VDD).  The shift
register is what makes a slow edge dangerous: X1's D changes (X0's clock->Q) while the same slow
edge is still rising, so a race through a partly open master/slave shows up as X1 taking the new
value.  Search: a geometric grid of slews, then bisection between the last passing and the first
failing slew (all slews below the reported one on the grid pass; the report lists the grid).

lu_dff_sg_x1 and sg13g2_dfrbp_1 (RESET_B high) are extracted (kpex 2.5D CC, LVS checked);
lu_dff_tg_x1 is its schematic netlist (PRE-LAYOUT, no parasitics) because it has no layout yet.
"""
from __future__ import annotations

import argparse
import math
import random
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lugate.char import bench, seq_cells as sc
from lugate.flows import extract as _ex
from lugate.flows import ngspice

NCYC = 16
D_RAMP = 60e-12
LOAD = 10e-15
GRID = [0.1e-9, 0.3e-9, 1e-9, 3e-9, 10e-9, 30e-9, 100e-9]
TEMPS = (-40, 27, 125)


def _deck(spec, corner, slew, seed=7):
    vdd = corner.vdd
    w = slew / 0.6
    T = max(2e-9, 3 * w)
    rnd = random.Random(seed)
    bits = [rnd.randint(0, 1) for _ in range(NCYC)]
    # D
    pts = [(0.0, bits[0])]
    d_pts = [f"0 {bits[0] * vdd:.4g}"]
    cur = bits[0]
    for k, b in enumerate(bits):
        t = k * T + 0.15 * T
        if b != cur:
            d_pts += [f"{t - D_RAMP / 2:.6e} {cur * vdd:.4g}", f"{t + D_RAMP / 2:.6e} {b * vdd:.4g}"]
            cur = b
    ck = ["0 0"]
    for k in range(NCYC):
        tr, tf = k * T + 0.5 * T, (k + 1) * T
        ck += [f"{tr - w / 2:.6e} 0", f"{tr + w / 2:.6e} {vdd:.4g}",
               f"{tf - w / 2:.6e} {vdd:.4g}", f"{tf + w / 2:.6e} 0"]
    act = "0" if spec.active_rise else None
    assert act is not None, "rising-edge flip-flops only"
    L = [f"* clock slew {slew:.4g} {spec.name} {corner.name}", f".lib cornerMOSlv.lib {corner.lib}",
         f".include {bench.sim_netlist(spec)}", f".temp {corner.temp}", f".option {bench.OPTIONS}",
         f"VDD vdd 0 DC {vdd:.6g}", f"VD d0 0 PWL({' '.join(d_pts)})", f"VCK ck 0 PWL({' '.join(ck)})",
         f"CL q1 0 {LOAD:.4e}"]
    for i in (0, 1):
        node = {spec.clock: "ck", spec.data: "d0" if i == 0 else "q0", spec.q: f"q{i}",
                spec.vdd: "vdd", spec.vss: "0"}
        for p, lv in spec.held.items():
            node[p] = "vdd" if lv else "0"
        for o in spec.outputs:
            node.setdefault(o, f"{o.lower()}_x{i}")
        L.append(f"X{i} " + " ".join(node[p] for p in spec.pins) + f" {spec.subckt}")
    meas, res, checks = [], [], []
    for k in range(NCYC):
        t = k * T + 0.78 * T
        for i in (0, 1):
            if i == 1 and k == 0:
                continue
            exp = bits[k] if i == 0 else bits[k - 1]
            n = f"c{k}_{i}"
            meas.append(f"meas tran {n} find v(q{i}) at={t:.6e}")
            res.append(f'echo "@@RES {n} $&{n}"')
            checks.append((n, exp))
    step = max(bench.SEQ_STEP, w / 100)
    L += [".control", "set noaskquit", f"tran {step:.3e} {NCYC * T:.6e}", *meas, *res, ".endc", ".end"]
    return "\n".join(L) + "\n", checks


def passes(spec, corner, slews) -> list:
    jobs, cks = [], []
    for s in slews:
        dk, checks = _deck(spec, corner, s)
        jobs.append((dk, bench._path(spec, corner, "clkslew")))
        cks.append(checks)
    out = []
    for r, checks in zip(ngspice.run_many(jobs), cks):
        out.append(all(abs(r.get(n, math.nan) - corner.vdd * e) < 0.1 * corner.vdd for n, e in checks))
    return out


def slowest(spec, corner, rounds=2) -> dict:
    ok = passes(spec, corner, GRID)
    grid = list(zip(GRID, ok))
    if not ok[0]:
        return {"slew": None, "grid": grid, "note": f"fails already at {GRID[0] * 1e9:g} ns"}
    k = 0
    while k + 1 < len(ok) and ok[k + 1]:
        k += 1
    if k + 1 == len(ok):
        return {"slew": GRID[-1], "grid": grid, "note": f"passes up to the largest tried, {GRID[-1] * 1e9:g} ns"}
    lo, hi = GRID[k], GRID[k + 1]
    for _ in range(rounds):      # geometric bisection, 3 points per round
        xs = [lo * (hi / lo) ** (j / 4) for j in (1, 2, 3)]
        r = passes(spec, corner, xs)
        j = 0
        while j < 3 and r[j]:
            j += 1
        lo, hi = ([lo] + xs)[j], (xs + [hi])[j]
    return {"slew": lo, "fail": hi, "grid": grid,
            "later_pass": [s for s, o in grid[k + 1:] if o]}


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--report", default="reports/clock_slew.md")
    a = ap.parse_args(argv)
    argv = argv if argv is not None else sys.argv[1:]
    cmd = "python -m lugate.char.seq_clkslew " + " ".join(argv)
    t0 = time.time()
    lib = _ex.BUILD / "seq_char" / "lib"
    lib.mkdir(parents=True, exist_ok=True)
    g, c = sc.build_one(str(lib), "lu_dff_sg_x1")
    specs = {"lu_dff_sg_x1": sc.lugate_seq_cell("lu_dff_sg_x1", Path(g), Path(c)).spec,
             "sg13g2_dfrbp_1": sc.kit_seq_cell("sg13g2_dfrbp_1").spec,
             "lu_dff_tg_x1": sc.prelayout_cell("lu_dff_tg_x1").spec}
    corners = [sc.kit_corner("tt", t) for t in TEMPS]
    with ThreadPoolExecutor(max_workers=16) as ex:
        futs = {(n, cc): ex.submit(slowest, s, cc) for n, s in specs.items() for cc in corners}
        res = {k: f.result() for k, f in futs.items()}
    dt = time.time() - t0
    L = ["# Clock-slew tolerance of the flip-flops", "",
         f"Made by: `{cmd}` ({dt:.0f} s on {ngspice.ncores()} cores; `make char-clkslew`).", "",
         " ".join(l.strip() for l in __doc__.split("\n\n")[2].splitlines()), "",
         "lu_dff_sg_x1 and sg13g2_dfrbp_1: extracted (kpex 2.5D CC, LVS match). "
         "lu_dff_tg_x1: PRE-LAYOUT schematic netlist (no layout yet), not comparable one to one.", "",
         "| cell | corner | slowest passing clock slew 20-80 % | first failing | grid (✗ = fail) |",
         "|---|---|---|---|---|"]
    for (n, cc), r in res.items():
        tag = " (PRE-LAYOUT)" if n == "lu_dff_tg_x1" else ""
        s = "n/a" if r["slew"] is None else f"{r['slew'] * 1e9:.3g} ns"
        f = f"{r['fail'] * 1e9:.3g} ns" if "fail" in r else r.get("note", "")
        gr = " ".join(f"{x * 1e9:g}{'' if o else '✗'}" for x, o in r["grid"])
        L.append(f"| {n}{tag} | {cc.name} | {s} | {f} | {gr} |")
        if r.get("later_pass"):
            L.append(f"| ↳ note | | non-monotonic: passes again at "
                     f"{', '.join(f'{x * 1e9:g}' for x in r['later_pass'])} ns | | |")
    Path(a.report).write_text("\n".join(L) + "\n")
    print("\n".join(L))


if __name__ == "__main__":
    main()
