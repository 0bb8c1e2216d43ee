"""Gate-order and sizing study of the NOR-style flip-flop and latches against the glitch bench.

    python -m lugate.cells.glitch_study --report reports/glitch_study.md [--only lu_dff_sg_x1]

Question (issue 14): is there a sizing or a gate order of the CS²FF (24 T) and of the NOR
latches for which Q stays within 10 % of its rail on every clock edge that must keep it
(lugate.char.glitch), at every corner and clock slew?

Candidates are schematic netlists (seq_designs.spice_netlist, no parasitics), so that a sizing is
simulated in seconds; the chosen sizing is then laid out and checked extracted by the same bench
in make test (tests/test_seq_glitch.py).  Per design and gate order:

* the thesis design (seq_designs.thesis: thesis order and sizes) is evaluated as it is;
* from the skewed sizes (SKEWED_START: strong-NMOS clock inverters, weak-NMOS NORs),
  for each gate order, a coordinate descent, one pass: for each gate in turn, its wn then its wp over a grid in the
  layout's limits, the others held; a candidate is FEASIBLE when its worst glitch on the bench
  (every corner; the fastest clock slew and the Liberty max_transition; lightest load) is at most
  MARGIN (half the bench's 10 %: room for the layout's parasitics): no glitch is the one hard
  requirement.  Two of the issue's targets rank the feasible candidates: the worst clock->Q
  (latches: bench.clk_to_q's opening edge -> Q) at 23.4 fF over tt 27 / ss 125 C against the kit
  cell's (sg13g2_dfrbp_1, sg13g2_dlhq_1 from the kit CDL, same bench), and the clock-pin
  capacitance (bench.pin_caps, tt 27 C) against 1.25x the kit cell's: fewer targets missed first,
  then the larger of the two ratios (1 meets both).  Infeasible candidates rank by glitch.
* the best feasible candidate is checked at the bench's four slews;
* the chosen design (the best row: fewest misses, then the smallest ratio) is laid out, routed and
  extracted with the study's sizes (a process of its own: ``--extract``) and run on the full
  glitch bench (every slew, both loads).  The layout's parasitics add to the schematic's glitch;
  where the extracted worst exceeds XMARGIN, each clock inverter's wn and wp are swept extracted
  (the skew's premise: the clock inverters set the edge order) and the best candidate within
  XMARGIN by the same ranking (schematic delay and capacitance) is taken.
"""
from __future__ import annotations

import argparse
import copy
import hashlib
import json
import math
import os
import pickle
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lugate import parallel
from lugate.cells import seq_designs as sd
from lugate.char import bench, cells, glitch, seq_cells as sc
from lugate.flows import extract as _ex

MARGIN = 0.05
XMARGIN = 0.075        # extracted: three quarters of the bench's limit
CAP_RATIO = 1.25
LOAD = 0.0234e-12
SLEW = 0.0966e-9
PEER = {"dff_pos": "sg13g2_dfrbp_1", "latch_high": "sg13g2_dlhq_1", "latch_low": "sg13g2_dlhq_1"}
ORDERS = sd.ORDERS_OF
# The skewed start of each descent: clock inverter(s) with a strong NMOS (low threshold), the
# NORs that the clock resets with a weak NMOS and a strong PMOS (high threshold); the gates the
# skew does not concern at their thesis sizes.  I2 is used by the orders that add it.
_sz = sd.sz
SKEWED_START = {
    "lu_dff_sg_x1": {"I1": _sz(500, 740), "I2": _sz(940, 300), "N1": _sz(500, 1000),
                     "N2": _sz(400, 800), "N3": _sz(300, 1220), "N4": _sz(300, 1220),
                     "N5": _sz(940, 760)},
    "lu_dlat_sg_x1": {"I1": _sz(940, 300), "I2": _sz(940, 300), "N1": _sz(300, 1220),
                      "N2": _sz(600, 1220), "N3": _sz(300, 1220)},
    "lu_dlat_sg_x2": {"I1": _sz(940, 300), "I2": _sz(940, 300), "N1": _sz(300, 1220),
                      "N2": _sz(940, 1220), "N3": _sz(300, 1220)},
    "lu_dlatn_sg_x1": {"I1": _sz(940, 300), "I2": _sz(940, 300), "N1": _sz(300, 1220),
                       "N2": _sz(600, 1220), "N3": _sz(300, 1220)},
    "lu_dlatr_sg_x1": {"I1": _sz(940, 300), "I2": _sz(940, 300), "N1": _sz(690, 1220),
                       "N2": _sz(600, 1220), "N3": _sz(300, 1220)},
}
GRID_WN = (300, 500, 700, 940)
GRID_WP = (300, 600, 900, 1220)


def _kit_spec(name: str) -> cells.CellSpec:
    from lugate.char import seq_clkslew as sk
    return sk.kit_prelayout_spec(name)


def _delay(spec, corner) -> float:
    t = bench.clk_to_q(spec, corner, [SLEW], [LOAD], SLEW)
    return max(float(t["cell_rise"][0, 0]), float(t["cell_fall"][0, 0]))


def _cap(spec) -> float:
    c = bench.pin_caps(spec, sc.kit_corner("tt", 27))[spec.clock]
    return (c["rise"] + c["fall"]) / 2


class Study:
    def __init__(self, base: str, ex: ThreadPoolExecutor):
        self.base, self.ex = base, ex
        kind = sd.design(base).kind
        self.peer = _kit_spec(PEER[kind])
        self.corners = (sc.kit_corner("tt", 27), sc.kit_corner("ss", 125))
        self.ref = [_delay(self.peer, c) for c in self.corners]
        self.ref_cap = _cap(self.peer)
        lim = glitch.limits(base)
        self.lim_search = glitch.Limits((lim.slews[0], lim.slews[-1]), lim.loads[:1], lim.source)
        self.lim_full = glitch.Limits(lim.slews, lim.loads[:1], lim.source)
        self.cache: dict = {}
        self.log: list[str] = []

    def design(self, sizes: dict, order: str) -> sd.Design:
        d = sd.design(self.base, sizes, order)
        d.name = f"{self.base}_{order}"
        return d

    def evaluate(self, sizes: dict, order: str, full: bool = False) -> dict:
        key = (order, full, tuple(sorted((g, s["wn"], s["wp"]) for g, s in sizes.items())))
        if key in self.cache:
            return self.cache[key]
        spec = sc.design_spec(self.design(sizes, order), self.base)
        runs = glitch.run(spec, glitch.SIGNOFF, self.lim_full if full else self.lim_search)
        w = glitch.worst(runs)
        if w.worst > MARGIN and not full:     # infeasible: ranked by its glitch alone
            dl, cap = [float("nan")] * len(self.corners), float("nan")
        else:
            dl, cap = [_delay(spec, c) for c in self.corners], _cap(spec)
        ratio = max(a / b for a, b in zip(dl, self.ref))
        r = {"sizes": copy.deepcopy(sizes), "order": order, "glitch": w.worst, "where": glitch.describe(w),
             "delay": dl, "ratio": ratio, "cap": cap, "cap_ratio": cap / self.ref_cap}
        r["feasible"] = w.worst <= MARGIN
        r["target"] = max(ratio, r["cap_ratio"] / CAP_RATIO)
        r["missed"] = int(ratio > 1) + int(r["cap_ratio"] > CAP_RATIO)
        self.cache[key] = r
        return r

    @staticmethod
    def rank(r):
        return (0, r["missed"], r["target"]) if r["feasible"] else (1, r["glitch"], 0.0)

    def descend(self, start: dict, order: str) -> dict:
        best = self.evaluate(start, order)
        self.log.append(f"{order} start {_fmt(start)}: {_res(best)}")
        gates = list(self.design(start, order).groups)
        for g in gates:
            t = next(x[0] for x in self.design(start, order).gates if x[1] == g)
            for k, grid in (("wn", GRID_WN), ("wp", GRID_WP)):
                lo, hi = (sd.WN_RANGE if k == "wn" else sd.WP_RANGE)[t]
                vals = [v for v in grid if lo <= v <= hi]
                if t in ("aoi21", "oai21") and k == "wn":
                    vals = sorted({lo, *vals})
                cands = []
                for v in vals:
                    s = copy.deepcopy(best["sizes"])
                    s[g] = {**s[g], k: v}
                    cands.append(s)
                res = list(self.ex.map(lambda s: self.evaluate(s, order), cands))
                top = min(res, key=self.rank)
                if self.rank(top) < self.rank(best):
                    best = top
                    self.log.append(f"{order} {g}.{k} = {top['sizes'][g][k]}: {_res(best)}")
        return best


def _fmt(sizes):
    return ", ".join(f"{g} {s['wn']}/{s['wp']}" for g, s in sizes.items())


def _res(r):
    return (f"glitch {r['glitch'] * 100:.1f} %, delay {r['delay'][0] * 1e12:.0f}/"
            f"{r['delay'][1] * 1e12:.0f} ps ({r['ratio']:.3f}x kit), CLK {r['cap'] * 1e15:.2f} fF "
            f"({r['cap_ratio']:.2f}x), objective {r['target']:.3f}{'' if r['feasible'] else ' INFEASIBLE'}")


def study(base: str, ex) -> dict:
    st = Study(base, ex)
    out = {"base": base, "rows": [], "ref": st.ref, "ref_cap": st.ref_cap, "peer": PEER[sd.design(base).kind]}
    thesis = sd.thesis(base)           # the cell before the study: evaluated, not searched
    t_order = "thesis"
    s_t = {g[1]: g[3] for g in thesis.gates}
    r0 = st.evaluate(s_t, t_order, full=True)
    out["rows"].append({"order": t_order, "start": "thesis sizes (not searched)", "r0": r0,
                        "best": r0, "full": r0})
    for order in ORDERS.get(base, ("thesis",)):
        s0 = {g: SKEWED_START[base][g] for g in sd.groups(base, order)}
        r0 = st.evaluate(s0, order)
        best = st.descend(s0, order)
        full = st.evaluate(best["sizes"], order, full=True)
        out["rows"].append({"order": order, "start": "skewed sizes", "r0": r0, "best": best,
                            "full": full})
    out["log"] = st.log
    feas = [r for r in out["rows"][1:] if r["best"]["feasible"] and r["full"]["glitch"] <= MARGIN]
    if not feas:
        out["chosen"] = None
        return out
    ch = min(feas, key=lambda r: st.rank(r["best"]))
    out["chosen"] = {"order": ch["order"], "sizes": ch["best"]["sizes"],
                     "extracted": extracted(base, ch["order"], ch["best"]["sizes"])}
    out["refine"] = []
    if out["chosen"]["extracted"]["worst"] > XMARGIN:
        inv = [g for g in sd.groups(base, ch["order"]) if g.startswith("I")]
        cands = []
        for g in inv:
            for k, grid in (("wn", GRID_WN), ("wp", GRID_WP)):
                for v in grid:
                    sz_ = copy.deepcopy(ch["best"]["sizes"])
                    if sz_[g][k] != v:
                        sz_[g] = {**sz_[g], k: v}
                        cands.append(sz_)
        with ThreadPoolExecutor(max_workers=parallel.jobs()) as one_each:   # 1 ngspice each
            xs = list(one_each.map(lambda c: extracted(base, ch["order"], c, jobs=1), cands))
        ps = list(ex.map(lambda c: st.evaluate(c, ch["order"]), cands))
        for c, x, p in zip(cands, xs, ps):
            out["refine"].append({"sizes": c, "extracted": x, "pre": p})
        ok = [r for r in out["refine"] if r["extracted"]["worst"] <= XMARGIN
              and not math.isnan(r["pre"]["target"])]
        if ok:
            b = min(ok, key=lambda r: (r["pre"]["missed"], r["pre"]["target"]))
            out["chosen"] = {"order": ch["order"], "sizes": b["sizes"], "extracted": b["extracted"],
                             "refined": True, "pre": b["pre"]}
    return out


def extracted(base: str, order: str, sizes: dict, jobs: int | None = None) -> dict:
    """The full glitch bench on ``base`` laid out with ``sizes`` in ``order``, extracted (in a
    process of its own: the layout reads seq_designs.SIZES)."""
    arg = json.dumps({"name": base, "order": order,
                      "sizes": {g: [s["wn"], s["wp"]] for g, s in sizes.items()}})
    env = dict(os.environ, LUGATE_JOBS=str(jobs or parallel.jobs()))
    r = subprocess.run([sys.executable, "-m", "lugate.cells.glitch_study", "--extract", arg],
                       capture_output=True, text=True, env=env)
    if r.returncode:
        raise RuntimeError(f"--extract {arg}: {r.stderr[-2000:]}")
    return json.loads(r.stdout.strip().splitlines()[-1])


def _extract_one(arg: str) -> dict:
    a = json.loads(arg)
    name = a["name"]
    sd.ORDER[name] = a["order"]
    sd.SIZES[name] = {g: sd.sz(*v) for g, v in a["sizes"].items()}
    from lugate.build import write_cell
    key = hashlib.sha256(arg.encode()).hexdigest()[:12]
    out = _ex.BUILD / "glitch_study" / "extracted" / f"{name}_{key}"
    with parallel.scratch(out.parent, out.name) as tmp:
        g, c = write_cell(Path(tmp), "seq", name, {})
        b = sc.lugate_seq_cell(name, Path(g), Path(c))
        runs = glitch.run(b.spec)
        w = glitch.worst(runs)
        return {"worst": w.worst, "where": glitch.describe(w), "sites": sc.area(Path(g), name)["sites"]}


def report(results: list, cmd: str, seconds: float, note: str = "") -> str:
    L = ["# Glitch study: gate order and sizes of the NOR-style flip-flop and latches", "",
         f"Made by: `{cmd}` ({seconds:.0f} s, LUGATE_JOBS={parallel.jobs()}).", "",
         *([note, ""] if note else []),
         "Schematic netlists (no parasitics) on the glitch bench (lugate.char.glitch: every corner "
         "tt 27, ss 125, ff -40, tt -40, tt 125 C; lightest load; search at the fastest Liberty clock "
         "slew and at max_transition, the best candidate at all four slews).  Feasible: glitch <= "
         f"{MARGIN * 100:.0f} % of VDD (half the bench's limit, room for parasitics); objective: the larger "
         "of (worst clock->Q, latches opening edge->Q, at 23.4 fF over tt 27 / ss 125 C) / the kit "
         f"cell's and (CLK capacitance) / ({CAP_RATIO} x the kit cell's), same bench; candidates that "
         "miss fewer of the two targets rank first ('objective' is the larger ratio).  The chosen "
         f"design is laid out and extracted; above {XMARGIN * 100:.1f} % its clock inverters are swept "
         "extracted.  tests/test_seq_glitch.py checks the library's cells extracted.", ""]
    for res in results:
        took = (f"study {res['seconds']:.0f} s" if "seconds" in res else
                "study kept from a run of the same inputs (--resume)")
        L += [f"## {res['base']} (against {res['peer']}: {res['ref'][0] * 1e12:.0f} / "
              f"{res['ref'][1] * 1e12:.0f} ps, CLK {res['ref_cap'] * 1e15:.2f} fF; {took})", "",
              "| gate order | start | start: glitch | after descent: sizes (wn/wp nm) | glitch, search slews | "
              "glitch, 4 slews | delay tt/ss ps | × kit | CLK fF (× kit) | objective | feasible |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
        for row in res["rows"]:
            b, f = row["best"], row["full"]
            L.append(f"| {row['order']} | {row['start']} | {row['r0']['glitch'] * 100:.1f} % | "
                     f"{_fmt(b['sizes'])} | {b['glitch'] * 100:.1f} % | {f['glitch'] * 100:.1f} % | "
                     f"{b['delay'][0] * 1e12:.0f}/{b['delay'][1] * 1e12:.0f} | {b['ratio']:.3f} | "
                     f"{b['cap'] * 1e15:.2f} ({b['cap_ratio']:.2f}) | {b['target']:.3f} | "
                     f"{'yes' if b['feasible'] and f['glitch'] <= MARGIN else 'no'} |")
        ch = res.get("chosen")
        if ch is None:
            L += ["", "**No feasible design**: every candidate glitches more than the margin."]
        else:
            x = ch["extracted"]
            L += ["", f"**Chosen**: gate order {ch['order']}, {_fmt(ch['sizes'])}"
                  f"{' (after the extracted sweep of the clock inverters)' if ch.get('refined') else ''}; "
                  f"extracted: worst glitch {x['worst'] * 100:.1f} % ({x['where']}), "
                  f"{x['sites']:.0f} sites."]
            if res.get("refine"):
                L += ["", f"The study's best glitched {res['refine'] and 'more than'} "
                      f"{XMARGIN * 100:.1f} % extracted; clock inverters swept extracted:", "",
                      "| sizes | extracted glitch | schematic delay × kit | CLK × kit |", "|---|---|---|---|"]
                for r in res["refine"]:
                    p_ = r["pre"]
                    L.append(f"| {_fmt(r['sizes'])} | {r['extracted']['worst'] * 100:.1f} % | "
                             f"{p_['ratio']:.3f} | {p_['cap_ratio']:.2f} |")
        L += ["", "Worst window of each row at four slews: " + "; ".join(
            f"{row['order']}/{row['start']}: {row['full']['where']}" for row in res["rows"]), "",
              "<details><summary>descent log</summary>", "", "```", *res["log"], "```", "", "</details>", ""]
    return "\n".join(L) + "\n"


def _kept(name: str) -> Path:
    """Where a cell's finished study is kept, keyed by its inputs as data: the study's settings,
    the glitch bench's settings, and the netlists of the thesis design and of every gate order at
    its skewed start (which carry the gate builders); a change to them runs it afresh.  The chosen
    sizes (seq_designs.SIZES, the study's output) are not an input."""
    nets = [sd.spice_netlist(sd.thesis(name))]
    for order in ORDERS.get(name, ("thesis",)):
        s0 = {g: SKEWED_START[name][g] for g in sd.groups(name, order)}
        nets.append(sd.spice_netlist(sd.design(name, s0, order)))
    data = repr((MARGIN, XMARGIN, CAP_RATIO, LOAD, SLEW, PEER, GRID_WN, GRID_WP, SKEWED_START[name],
                 glitch.GLITCH, glitch.BITS, glitch.N_SLEWS, glitch.SETTLE_PER_F, glitch.D_SLEW,
                 glitch.STEP, glitch.OPTIONS, glitch.SIGNOFF, glitch.CORNERS, glitch.VDD, nets))
    key = hashlib.sha256(data.encode()).hexdigest()[:16]
    return _ex.BUILD / "glitch_study" / "done" / f"{name}_{key}.pkl"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--report", default=None)
    ap.add_argument("--only", default=",".join(sd.ORDERED))
    ap.add_argument("--extract", metavar="JSON", help=argparse.SUPPRESS)
    ap.add_argument("--note", default="", help="a line under 'Made by' (how the kept studies were run)")
    ap.add_argument("--resume", action="store_true",
                    help="reuse a cell's study kept by an earlier run of the same inputs")
    a = ap.parse_args(argv)
    if a.extract:
        print(json.dumps(_extract_one(a.extract)))
        return 0
    t0 = time.time()
    names = a.only.split(",")
    res = []
    with ThreadPoolExecutor(max_workers=2 * parallel.jobs()) as ex:
        for n in names:
            kept = _kept(n)
            if a.resume and kept.exists():
                res.append(pickle.loads(kept.read_bytes()))
                continue
            t1 = time.time()
            r = study(n, ex)
            r["seconds"] = time.time() - t1
            parallel.write_atomic(kept, pickle.dumps(r))
            res.append(r)
    args = list(argv or sys.argv[1:])
    if "--note" in args:                        # the note is printed below, not in the command
        k = args.index("--note")
        args[k:k + 2] = ["--note '...'"]
    text = report(res, "python -m lugate.cells.glitch_study " + " ".join(args),
                  time.time() - t0, a.note)
    if a.report:
        parallel.write_atomic(Path(a.report), text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
