"""Calibrate the benches against the kit Liberty on the kit's own cells.

Same benches as for lugate cells, run on the kit's cells at the kit
Liberty's own index points and corners (typ tt 1.2 V 25 C, slow ss 1.08 V
125 C, fast ff 1.32 V -40 C).  Liberty slews are 20-80 % values
(slew_derate_from_library 1), used unchanged as our 20-80 % ramp slews.

The kit Liberty agrees with the kit's pre-layout netlists ("schematic", the
default and what the test checks); the extracted cells ("cc", "magic_rc") are
slower by their layout parasitics (reports/calibration.md).

    python -m lugate.char.calibrate [--full] [--engine schematic,cc,magic_rc] [--report FILE]
"""
from __future__ import annotations

import argparse
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from lugate import parallel
from lugate.char import bench, cells, liberty
from lugate.flows import ngspice

NS, PF = 1e-9, 1e-12
COMB = ("sg13g2_inv_1", "sg13g2_nand2_1")
SEQ = ("sg13g2_dfrbp_1", "sg13g2_dlhq_1")

# subset used by the test (a few minutes); --full uses the whole Liberty grid
SUBSET = dict(
    comb_slews=[0.0186, 0.0966], comb_loads=[0.001, 0.0234, 0.108],
    ckq_slews=[0.0966], ckq_loads=[0.0234],
    cons_points=[(0.51636, 0.51636)],          # (data slew, clock slew)
    cons_corners=("typ",), search_res=3e-12,
)
FULL = dict(
    comb_slews=[0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
    comb_loads=[0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3],
    ckq_slews=[0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074],
    ckq_loads=[0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3],
    cons_points=[(d, c) for d in (0.0186, 0.51636, 1.263) for c in (0.0186, 0.51636, 1.263)],
    cons_corners=("typ", "slow", "fast"), search_res=1e-12,
)


def _row(cellname, corner, qty, point, ours, kit, unit):
    return dict(cell=cellname, corner=corner, qty=qty, point=point, ours=ours, kit=kit, unit=unit)


def run(pts=SUBSET, corners=("typ", "slow", "fast"), engine="schematic",
        cells_comb=COMB, cells_seq=SEQ, constraints: bool = True,
        legacy: bool = False) -> list[dict]:
    """Rows of ours against the kit Liberty; ``legacy``: the harness before the serial decks."""
    specs = {n: cells.kit_cell(n, engine) for n in (*cells_comb, *cells_seq)}
    rows = []
    futs = []
    # these threads only wait (on nested futures and on the ngspice slots, parallel.jobs() of
    # them, which cap the ngspice processes)
    with ThreadPoolExecutor(max_workers=64) as ex:
        for cn in corners:
            corner, lfile = cells.KIT_LIB_CORNERS[cn]
            lib = liberty.load(lfile)
            for n in cells_comb:
                c = specs[n]
                futs.append(("comb", cn, lib, c, None, ex.submit(
                    bench.comb_tables, c, corner, [s * NS for s in pts["comb_slews"]],
                    [l * PF for l in pts["comb_loads"]], legacy=legacy)))
            for n in cells_seq:
                c = specs[n]
                futs.append(("ckq", cn, lib, c, None, ex.submit(
                    bench.clk_to_q, c, corner, [s * NS for s in pts["ckq_slews"]],
                    [l * PF for l in pts["ckq_loads"]], legacy=legacy)))
                for (ds, cs) in (pts["cons_points"] if constraints and cn in pts["cons_corners"] else []):
                    for which in ("setup", "hold"):
                        for e in ("rise", "fall"):
                            futs.append(("cons", cn, lib, c, (which, e, ds, cs), ex.submit(
                                bench.constraint, c, corner, which, e, ds * NS, cs * NS,
                                n=None, res=pts["search_res"], legacy=legacy)))
            for n in (*cells_comb, *cells_seq):
                futs.append(("cap", cn, lib, specs[n], None, ex.submit(bench.pin_caps, specs[n], corner)))
            for n in (*cells_comb, *cells_seq):
                futs.append(("leak", cn, lib, specs[n], None, ex.submit(bench.leakage, specs[n], corner)))
        for kind, cn, lib, c, arg, f in futs:
            r = f.result()
            if kind == "comb":
                for (pin, out), t in r.items():
                    for si, s in enumerate(pts["comb_slews"]):
                        for li, l in enumerate(pts["comb_loads"]):
                            for what in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                                kit = liberty.lookup(lib, c.name, out, pin, "combinational", what, s, l)
                                rows.append(_row(c.name, cn, f"{pin}->{out} {what}", f"{s}/{l}",
                                                 t[what][si, li] / NS, kit, "ns"))
            elif kind == "ckq":
                tt = "rising_edge" if c.active_rise else "falling_edge"
                for si, s in enumerate(pts["ckq_slews"]):
                    for li, l in enumerate(pts["ckq_loads"]):
                        for what in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                            kit = liberty.lookup(lib, c.name, c.q, c.clock, tt, what, s, l)
                            rows.append(_row(c.name, cn, f"{c.clock}->{c.q} {what}", f"{s}/{l}",
                                             r[what][si, li] / NS, kit, "ns"))
            elif kind == "cons":
                which, e, ds, cs = arg
                edge = "rising" if c.kind == "dff_pos" or c.kind == "latch_low" else "falling"
                kit = liberty.lookup(lib, c.name, c.data, c.clock, f"{which}_{edge}",
                                     f"{e}_constraint", ds, cs)
                rows.append(_row(c.name, cn, f"{which} {e}", f"{ds}/{cs}", r["value"] / NS, kit, "ns"))
            elif kind == "cap":
                for pin, v in r.items():
                    lp = liberty.pin(liberty.cell(lib, c.name), pin)
                    for e in ("rise", "fall"):
                        rows.append(_row(c.name, cn, f"pin cap {pin} {e}", "-", v[e] * 1e15,
                                         float(lp[f"{e}_capacitance"]) * 1e3, "fF"))
            elif kind == "leak":
                kl = liberty.leakage(lib, c.name)
                ours = []
                for st in r:
                    state = dict(st["state"])
                    if c.sequential:
                        state[c.q] = state.pop("Q")
                        if c.qn:
                            state[c.qn] = 1 - state[c.q]
                    else:
                        for o in c.outputs:
                            state[o] = int(c.eval(o, state))
                    for h in c.held:
                        state[h] = c.held[h]
                    match = [v for w, v in kl.items() if w != "total" and liberty.eval_when(w, state)]
                    p = st["power"] / PF  # W -> pW
                    ours.append(p)
                    if match:
                        rows.append(_row(c.name, cn, "leakage " + ",".join(
                            f"{k}={v}" for k, v in st["state"].items()), "-", p, match[0], "pW"))
                # the kit average includes states we do not force (e.g. reset active);
                # compare means over the matched states only
                rows.append(_row(c.name, cn, "leakage mean (our states)", "-", float(np.mean(ours)),
                                 float(np.mean([rw["kit"] for rw in rows if rw["cell"] == c.name and
                                                rw["corner"] == cn and rw["qty"].startswith("leakage ")
                                                and rw["qty"] != "leakage mean (our states)"])), "pW"))
    for rw in rows:
        rw["engine"] = engine
        rw["ratio"] = rw["ours"] / rw["kit"] if rw["kit"] else math.nan
        rw["diff_ps"] = (rw["ours"] - rw["kit"]) * 1e3 if rw["unit"] == "ns" else math.nan
    return rows


def summarize(rows) -> list[dict]:
    groups = {}
    for rw in rows:
        q = rw["qty"]
        if q.startswith("leakage "):
            g = "leakage (per state)"
        elif q.startswith("pin cap"):
            g = "pin capacitance"
        elif q.startswith(("setup", "hold")):
            g = q.split()[0]
        elif "transition" in q:
            g = "output slew"
        else:
            g = "delay"
        groups.setdefault((rw.get("engine", ""), rw["cell"], rw["corner"], g), []).append(rw)
    out = []
    for (en, c, cn, g), rs in groups.items():
        if g in ("setup", "hold"):
            d = [abs(r["diff_ps"]) for r in rs]
            out.append(dict(engine=en, cell=c, corner=cn, group=g, n=len(rs),
                            worst=f"{max(d):.1f} ps abs"))
        else:
            e = [r["ratio"] - 1 for r in rs]
            w = max(e, key=abs)
            out.append(dict(engine=en, cell=c, corner=cn, group=g, n=len(rs),
                            worst=f"{100 * w:+.1f} %", mean=f"{100 * np.mean(e):+.1f} %"))
    return out


ENGINE_TEXT = {
    "schematic": "the kit's pre-layout netlists (libs.ref/sg13g2_stdcell/spice)",
    "cc": "kit cells extracted with kpex 2.5D CC (LVS checked)",
    "magic_rc": "kit cells extracted with kpex MAGIC RC (LVS checked)",
}


def write_report(rows, path, command, seconds, engines):
    lines = [f"# Calibration of the characterisation benches against the kit Liberty", "",
             f"Made by: `{command}` ({seconds:.0f} s, {parallel.jobs()} cores).",
             "Netlists: " + "; ".join(f"`{e}` = {ENGINE_TEXT[e]}" for e in engines) +
             ". Kit models (cornerMOSlv.lib); "
             "Liberty = kit sg13g2_stdcell rev 0.1.4 in $PDK_ROOT (typ 1.20 V 25 C / tt, "
             "slow 1.08 V 125 C / ss, fast 1.32 V -40 C / ff).", "",
             "## Summary (worst and mean deviation per group)", "",
             "| netlist | cell | corner | group | points | worst | mean |", "|---|---|---|---|---|---|---|"]
    for s in summarize(rows):
        lines.append(f"| {s['engine']} | {s['cell']} | {s['corner']} | {s['group']} | {s['n']} | "
                     f"{s['worst']} | {s.get('mean', '')} |")
    lines += ["", "## All points (slew ns / load pF; constraints: data slew / clock slew)", "",
              "| netlist | cell | corner | quantity | point | ours | kit | ours/kit | diff ps |",
              "|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        f = {"ns": "{:.4f}", "fF": "{:.2f}"}.get(r["unit"], "{:.1f}")
        dps = "" if math.isnan(r["diff_ps"]) else f"{r['diff_ps']:+.1f}"
        lines.append(f"| {r['engine']} | {r['cell']} | {r['corner']} | {r['qty']} | {r['point']} | "
                     f"{f.format(r['ours'])} {r['unit']} | {f.format(r['kit'])} {r['unit']} | "
                     f"{r['ratio']:.3f} | {dps} |")
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def paths_report(rows: dict, path, command, seconds) -> list[str]:
    """Side by side: the legacy and the serial harness against the kit Liberty, point by point
    (rows: {"legacy": [...], "serial": [...]}, the same points in the same order)."""
    L = ["# Calibration against the kit Liberty: legacy and serial harness", "",
         f"Made by: `{command}` ({seconds:.0f} s, {parallel.jobs()} cores).  The same points, "
         "netlists and corners through both paths (issue 15: the serial decks must give the "
         "legacy figures within the calibration tolerances, tests/test_char_calibration.py).", "",
         "| netlist | cell | corner | quantity | point | kit | legacy | serial | legacy/kit | "
         "serial/kit | serial - legacy |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for a, b in zip(rows["legacy"], rows["serial"]):
        if (a["cell"], a["corner"], a["qty"], a["point"]) != (b["cell"], b["corner"], b["qty"],
                                                             b["point"]):
            raise ValueError(f"calibration rows differ: {a['qty']} / {b['qty']}")
        f = {"ns": "{:.4f}", "fF": "{:.2f}"}.get(a["unit"], "{:.1f}")
        d = b["ours"] - a["ours"]
        dd = f"{d * 1e3:+.2f} ps" if a["unit"] == "ns" else f"{d:+.3g} {a['unit']}"
        L.append(f"| {a['engine']} | {a['cell']} | {a['corner']} | {a['qty']} | {a['point']} | "
                 f"{f.format(a['kit'])} | {f.format(a['ours'])} | {f.format(b['ours'])} | "
                 f"{a['ratio']:.3f} | {b['ratio']:.3f} | {dd} |")
    if path:
        with open(path, "w") as fh:
            fh.write("\n".join(L) + "\n")
    return L


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--engine", default="schematic",
                    help="netlists, comma-separated: schematic (kit pre-layout), cc, magic_rc")
    ap.add_argument("--report")
    ap.add_argument("--corners", default="typ,slow,fast")
    ap.add_argument("--cells", help="comma-separated kit cells (default: all four)")
    ap.add_argument("--paths", action="store_true",
                    help="run the legacy and the serial harness and report them side by side")
    a = ap.parse_args(argv)
    t = time.time()
    cmd = "python -m lugate.char.calibrate " + " ".join(argv or sys.argv[1:])
    names = a.cells.split(",") if a.cells else [*COMB, *SEQ]
    bad = sorted(set(names) - {*COMB, *SEQ})
    if bad:
        ap.error(f"--cells: {', '.join(bad)} not among the calibrated kit cells "
                 f"({', '.join([*COMB, *SEQ])})")
    if a.paths:
        which = {k: run(FULL if a.full else SUBSET, tuple(a.corners.split(",")), a.engine,
                        tuple(n for n in COMB if n in names), tuple(n for n in SEQ if n in names),
                        legacy=(k == "legacy")) for k in ("legacy", "serial")}
        print("\n".join(paths_report(which, a.report, cmd, time.time() - t)))
        return
    engines = a.engine.split(",")
    rows = []
    for en in engines:   # setup/hold searches on the first netlist kind only (the slow part)
        rows += run(FULL if a.full else SUBSET, tuple(a.corners.split(",")), en,
                    tuple(n for n in COMB if n in names), tuple(n for n in SEQ if n in names),
                    constraints=(en == engines[0]))
    dt = time.time() - t
    for s in summarize(rows):
        print(s)
    if a.report:
        write_report(rows, a.report, cmd, dt, engines)


if __name__ == "__main__":
    main()
