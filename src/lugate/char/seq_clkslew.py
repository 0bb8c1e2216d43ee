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

lu_dff_sg_x1, lu_dff_sgb_x1, lu_dff_tg_x1 and sg13g2_dfrbp_1 (RESET_B high) are extracted (kpex 2.5D
CC, LVS checked).
"""
from __future__ import annotations

import argparse
import math
import random
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lugate import parallel
from lugate.char import bench, seq_cells as sc
from lugate.flows import extract as _ex
from lugate.flows import ngspice

NCYC = 16
D_RAMP = 60e-12
LOAD = 10e-15
GRID = [0.1e-9, 0.3e-9, 1e-9, 3e-9, 10e-9, 30e-9, 100e-9]
TEMPS = (-40, 27, 125)
# laid-out flip-flops on the bench (lu_dff_sgb_x1 only once seq_designs has it)
LAID_OUT_FF = tuple(n for n in ("lu_dff_sg_x1", "lu_dff_sgb_x1", "lu_dff_tg_x1")
                    if n in sc.SEQ_ROLES)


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


# ---------------------------------------------------------------- node timings of the failure
TIMING_NODES = ("ckb", "ck2", "mfb", "sb")
DIAG_CYCLE = 4      # D = 0 in cycles 3..5 of the seed-7 pattern: X0 stores 0 and keeps it


def _crossings(t, v, lvl):
    out = []
    for i in range(len(v) - 1):
        if (v[i] - lvl) * (v[i + 1] - lvl) < 0:
            out.append(t[i] + (lvl - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


def node_timings(spec, corner, slew, cycle=DIAG_CYCLE) -> dict:
    """Run the two-stage bench of `spec` (a schematic netlist: internal nets x0.ckb ...) and
    return, for the rising edge of `cycle`, the 50 % crossing times (relative to the clock's
    50 % point) of X0's CKB, CK2, MFB, SB, of X1's CK2, the peak of Q0 and Q1 and V(CLK) at
    X0's SB and CKB crossings."""
    import numpy as np
    dk, checks = _deck(spec, corner, slew)
    nodes = ["ck", "q0", "q1"] + [f"x{i}.{n}" for i in (0, 1) for n in TIMING_NODES]
    path = bench._path(spec, corner, "clkslew_nodes")
    data = path.with_suffix(".txt")
    dk = dk.replace(".endc", f"wrdata {data.name} " + " ".join(f"v({n})" for n in nodes) + "\n.endc")
    dk = dk.replace("tran ", "set wr_singlescale\ntran ", 1)
    r = ngspice.run_deck(dk, path)
    a = np.loadtxt(path.parent / data.name)
    t = a[:, 0]
    w = slew / 0.6
    T = max(2e-9, 3 * w)
    tc = cycle * T + 0.5 * T
    m = (t > tc - w) & (t < tc + w / 2 + 2e-9)
    col = {n: a[m, j + 1] for j, n in enumerate(nodes)}
    tt, vdd = t[m], corner.vdd
    def x50(n, k=0):
        c = _crossings(tt, col[n], vdd / 2)
        return (c[k] - tc) if len(c) > k else math.nan
    out = {n: x50(f"x0.{n}") for n in TIMING_NODES}
    out["x1.ck2"] = x50("x1.ck2")
    out["q0_peak"] = float(col["q0"].max())
    out["q1_end"] = float(col["q1"][-1])
    for n in ("sb", "ckb"):
        out[f"vclk_{n}"] = float(np.interp(out[n] + tc, tt, col["ck"]))
    out["pass"] = all(abs(r.get(n, math.nan) - vdd * e) < 0.1 * vdd for n, e in checks)
    return out


def timing_section(slews=(0.3e-9, 2e-9, 3.5e-9)) -> list:
    spec = sc.prelayout_cell("lu_dff_sg_x1").spec
    jobs = {(T_, s): (spec, sc.kit_corner("tt", T_), s) for T_ in TEMPS for s in slews}
    # these threads only wait (on nested futures and on the ngspice slots, parallel.jobs() of
    # them, which cap the ngspice processes)
    with ThreadPoolExecutor(max_workers=8) as ex:
        res = {k: ex.submit(node_timings, *v) for k, v in jobs.items()}
        res = {k: _try(f) for k, f in res.items()}
    L = ["| corner | clock slew 20-80 % | X0 SB↓ | X0 CKB↓ | X0 MFB↑ | X0 CK2↑ | X1 CK2↑ (X1 master closed) | "
         "V(CLK) at SB↓ / CKB↓ | glitch window MFB↑ − SB↓ | Q0 peak (stored 0) | bench |",
         "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (T_, s), r in res.items():
        if "error" in r:
            L.append(f"| tt {T_} °C | {s * 1e9:g} ns | {r['error']} | | | | | | | | |")
            continue
        ps = lambda x: f"{x / 1e-12:+.0f}"
        L.append(f"| tt {T_} °C | {s * 1e9:g} ns | {ps(r['sb'])} | {ps(r['ckb'])} | {ps(r['mfb'])} | "
                 f"{ps(r['ck2'])} | {ps(r['x1.ck2'])} | {r['vclk_sb']:.3f} / {r['vclk_ckb']:.3f} V | "
                 f"{(r['mfb'] - r['sb']) / 1e-12:.0f} ps | {r['q0_peak']:.2f} V | "
                 f"{'pass' if r['pass'] else 'FAIL'} |")
    return L


# ---------------------------------------------------------------- pre-layout variants of the CS²FF
def _swap_q(gates, inner="QI"):
    """Rename the slave node Q to ``inner`` in every gate (so Q can be a buffer's output)."""
    return [(t, i, {k: (inner if v == "Q" else v) for k, v in p.items()}, s) for t, i, p, s in gates]


def variant(key: str):
    """Pre-layout candidate of lu_dff_sg_x1 for the slow-clock study (a seq_designs.Design).

    base      the cell as it is (N4 = NOR(Q, CLK): the slave's feedback gate reset by raw CLK)
    thr       sizes only: clock inverters low-threshold (wn 940 / wp 300), N4 high-threshold
              (wn 300 / wp 1220), so that at a slow edge CKB falls before CLK resets N4
    aoi       N4 = AOI21(CLK & CK2, Q): the slave's feedback is reset only when CLK AND CK2 are
              high (late rise, early fall), i.e. after CKB has made N3 (MFB) valid
    buf       base + Q buffered by two inverters (the slave node QI stays inside)
    aoi_buf   aoi + the two-inverter Q buffer
    """
    import copy as _copy
    from lugate.cells import seq_designs as sd
    d = _copy.deepcopy(sd.design("lu_dff_sg_x1"))
    g = list(d.gates)
    if key in ("thr",):
        g = [(t, i, p, sd.sz(940, 300) if i in ("I1", "I2") else (sd.sz(300, 1220) if i == "N4" else s))
             for t, i, p, s in g]
    if key.startswith("aoi"):
        g = [("aoi21", "N4", {"A1": "CK2", "A2": "CLK", "B1": "Q", "Y": "SB"}, sd.sz(690, 760))
             if i == "N4" else (t, i, p, s) for t, i, p, s in g]
    if key.endswith("buf"):
        g = _swap_q(g) + [("inv", "I3", {"A": "QI", "Y": "QB"}, sd.sz(400, 600)),
                          ("inv", "I4", {"A": "QB", "Y": "Q"}, sd.sz(740, 1120))]
    d.name = f"lu_dff_sg_{key}"
    d.gates = g
    sd.check_sizes(d)
    return d


VARIANTS = ("base", "thr", "aoi", "buf", "aoi_buf")


def prelayout_spec(d):
    """CellSpec of a candidate Design of lu_dff_sg_x1 (its schematic netlist)."""
    return sc.design_spec(d, "lu_dff_sg_x1")


def kit_prelayout_spec(name="sg13g2_dfrbp_1"):
    """The kit cell from the kit CDL (no parasitics), as the sizing study uses it."""
    from lugate.cells import seq_sizing as ss
    from lugate.char import cells
    p = parallel.update(_ex.BUILD / "seq_prelayout" / f"{name}.sp", ss.kit_cell(name).netlist)
    return cells.spec_from_netlist(name, p, **cells.KIT_ROLES[name])


def _try(fu):
    try:
        return fu.result()
    except Exception as e:          # reported, not dropped
        return {"error": f"{type(e).__name__}: {str(e)[:120]}"}


def evaluate(specs: dict, ex, slews=True) -> dict:
    """{name: figures} for {name: (spec, transistors)}: clk->Q (23.4 fF, 96.6 ps slews), Vmin
    (bench.vmin) and leakage (mean over states) at tt 27 / ss 125 first (short decks), then the
    slowest passing clock slew at -40/27/125 C (long decks)."""
    tt, ss_ = sc.kit_corner("tt", 27), sc.kit_corner("ss", 125)
    f = {}
    for n, (spec, _) in specs.items():
        for c in (tt, ss_):
            f[n, "ckq", c.name] = ex.submit(bench.clk_to_q, spec, c, [0.0966e-9], [0.0234e-12],
                                            0.0966e-9)
            f[n, "leak", c.name] = ex.submit(bench.leakage, spec, c)
            f[n, "vmin", c.name] = ex.submit(bench.vmin, spec, c)
    out = {n: {"T": T} for n, (_, T) in specs.items()}
    for (n, *k), fu in f.items():
        out[n][tuple(k)] = _try(fu)
    if slews:
        f = {(n, "slew", t): ex.submit(slowest, spec, sc.kit_corner("tt", t))
             for n, (spec, _) in specs.items() for t in TEMPS}
        for (n, *k), fu in f.items():
            out[n][tuple(k)] = _try(fu)
    return out


def variants_table(res: dict, ref: str = "sg13g2_dfrbp_1") -> list:
    def ns(r):
        if "error" in r:
            return "err"
        if "note" in r and r["slew"] is not None:
            return f"≥{r['slew'] * 1e9:.3g}"
        if r["slew"] is None:
            return "fails at 0.1"
        return f"{r['slew'] * 1e9:.3g}"
    def ckq(r):
        if "error" in r:
            return None
        return max(r["cell_rise"][0][0], r["cell_fall"][0][0])
    L = ["| candidate | T | max clock slew ns −40/27/125 °C | clk→Q r/f ps @23.4 fF tt27 | "
         "ss125 | worst / dfrbp_1 tt27, ss125 | Vmin V tt27/ss125 | leakage pW tt27/ss125 (× dfrbp_1) |",
         "|---|---|---|---|---|---|---|---|"]
    rr = res[ref]
    for n, r in res.items():
        cells_ = []
        for c in ("tt_1.20V_27C", "ss_1.08V_125C"):
            x = r[("ckq", c)]
            cells_.append("err" if "error" in x else
                          f"{x['cell_rise'][0][0] / 1e-12:.1f}/{x['cell_fall'][0][0] / 1e-12:.1f}")
        rat = "/".join(f"{ckq(r[('ckq', c)]) / ckq(rr[('ckq', c)]):.3f}"
                       if ckq(r[("ckq", c)]) and ckq(rr[("ckq", c)]) else "n/a"
                       for c in ("tt_1.20V_27C", "ss_1.08V_125C"))
        vm = "/".join("err" if "error" in r[("vmin", c)] else f"{r[('vmin', c)]['vmin']:.3f}"
                      for c in ("tt_1.20V_27C", "ss_1.08V_125C"))
        lk = []
        for c in ("tt_1.20V_27C", "ss_1.08V_125C"):
            a, b = r[("leak", c)], rr[("leak", c)]
            if isinstance(a, list) and isinstance(b, list):
                ma = sum(s["power"] for s in a) / len(a)
                mb = sum(s["power"] for s in b) / len(b)
                lk.append(f"{ma / 1e-12:.0f} ({ma / mb:.2f}×)")
            else:
                lk.append("err")
        sl = " / ".join(ns(r[("slew", t)]) if ("slew", t) in r else "not run" for t in TEMPS)
        L.append(f"| {n} | {r['T']} | {sl} | "
                 f"{cells_[0]} | {cells_[1]} | {rat} | {vm} | {' / '.join(lk)} |")
    return L


def run_variants(keys=VARIANTS, slews=True) -> list:
    specs = {"sg13g2_dfrbp_1": (kit_prelayout_spec(), None)}
    for k in keys:
        d = variant(k)
        specs[d.name] = (prelayout_spec(d), d.transistors)
    # these threads only wait (on nested futures and on the ngspice slots, parallel.jobs() of
    # them, which cap the ngspice processes)
    with ThreadPoolExecutor(max_workers=16) as ex:
        res = evaluate(specs, ex, slews)
    return variants_table(res)


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--report", default="reports/clock_slew.md")
    ap.add_argument("--no-slews", action="store_true", help="with --variants: skip the slew search")
    ap.add_argument("--variants", nargs="*", default=None,
                    help="pre-layout candidates of lu_dff_sg_x1 (default: all) -> table on stdout")
    a = ap.parse_args(argv)
    if a.variants is not None:
        t0 = time.time()
        L = run_variants(tuple(a.variants) or VARIANTS, not a.no_slews)
        print("\n".join(L))
        print(f"({time.time() - t0:.0f} s)")
        return
    argv = argv if argv is not None else sys.argv[1:]
    cmd = "python -m lugate.char.seq_clkslew " + " ".join(argv)
    t0 = time.time()
    lib = _ex.BUILD / "seq_char" / "lib"
    lib.mkdir(parents=True, exist_ok=True)
    specs = {}
    for n in LAID_OUT_FF:
        g, c = sc.build_one(str(lib), n)
        specs[n] = sc.lugate_seq_cell(n, Path(g), Path(c)).spec
    specs["sg13g2_dfrbp_1"] = sc.kit_seq_cell("sg13g2_dfrbp_1").spec
    corners = [sc.kit_corner("tt", t) for t in TEMPS]
    # these threads only wait (on nested futures and on the ngspice slots, parallel.jobs() of
    # them, which cap the ngspice processes)
    with ThreadPoolExecutor(max_workers=16) as ex:
        futs = {(n, cc): ex.submit(slowest, s, cc) for n, s in specs.items() for cc in corners}
        res = {k: f.result() for k, f in futs.items()}
    diag = timing_section()
    dt = time.time() - t0
    L = ["# Clock-slew tolerance of the flip-flops", "",
         f"Made by: `{cmd}` ({dt:.0f} s on {parallel.jobs()} cores; `make char-clkslew`).", "",
         " ".join(l.strip() for l in __doc__.split("\n\n")[2].splitlines()), "",
         "lu_dff_sg_x1, lu_dff_sgb_x1, lu_dff_tg_x1 and sg13g2_dfrbp_1: extracted (kpex 2.5D CC, "
         "LVS match).", "",
         "| cell | corner | slowest passing clock slew 20-80 % | first failing | grid (✗ = fail) |",
         "|---|---|---|---|---|"]
    for (n, cc), r in res.items():
        tag = ""
        s = "n/a" if r["slew"] is None else f"{r['slew'] * 1e9:.3g} ns"
        f = f"{r['fail'] * 1e9:.3g} ns" if "fail" in r else r.get("note", "")
        gr = " ".join(f"{x * 1e9:g}{'' if o else '✗'}" for x, o in r["grid"])
        L.append(f"| {n}{tag} | {cc.name} | {s} | {f} | {gr} |")
        if r.get("later_pass"):
            L.append(f"| ↳ note | | non-monotonic: passes again at "
                     f"{', '.join(f'{x * 1e9:g}' for x in r['later_pass'])} ns | | |")
    L += ["", "## Why lu_dff_sg_x1 fails: node timings on the schematic", "",
          "Same bench, schematic netlist of lu_dff_sg_x1 (pre-layout), rising edge of cycle "
          f"{DIAG_CYCLE} of the pattern, where D = 0 before and after, so X0 holds Q0 = 0 and must "
          "not move.  Times are 50 % crossings relative to the clock's 50 % point; 'bench' is the "
          "pass/fail of the whole 16-cycle run at that slew (made by `timing_section()` in the "
          "same command).", "", *diag, "",
          "Mechanism: the slave's feedback gate N4 = NOR(Q, CLK) is reset by the raw clock, while "
          "its input gate N3 = NOR(QM, CKB) only becomes valid once CKB has fallen.  Between SB↓ "
          "and MFB↑ both inputs of N5 are 0, so a stored Q = 0 is pulled to 1: a glitch on Q at "
          "every rising edge with D = Q = 0.  At a fast edge the window is a few tens of ps; at "
          "a slow edge it is set by the difference between the clock voltage at which N4 switches "
          "(two parallel NMOS against two series PMOS: a low threshold) and the one at which the "
          "clock inverter I1 switches, divided by the clock's slope, so it grows in proportion to "
          "the slew.  The glitch on Q0 is X1's D while X1's master is still open (X1's CK2 has not "
          "risen yet), so X1 captures a 1 instead of the stored 0 (every failing check of the "
          "bench at 27 °C is X1 expecting 0 and reading 1).  The threshold gap widens when hot "
          "(columns V(CLK) at SB↓ / CKB↓): hence the lower slew limit at 125 °C.  The extracted cell "
          "fails the same way at about the same slews (table above vs the schematic's "
          "3.76 / 3.0 ns at -40 / 27 °C from `--variants base`).", "",
          "lu_dff_sgb_x1 removes the window: its N4 = AOI21(CLK & CK2, QI) is reset only when CLK "
          "and CK2 are both high (after CKB has made MFB valid) and released as soon as CLK falls "
          "(before CKB resets N3), and Q is buffered by two inverters (QI stays inside)."]
    Path(a.report).write_text("\n".join(L) + "\n")
    print("\n".join(L))


if __name__ == "__main__":
    main()
