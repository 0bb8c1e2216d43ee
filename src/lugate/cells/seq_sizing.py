"""Schematic-level bench and sizing sweep of lugate's sequential cells (see seq_designs docstring).

    python -m lugate.cells.seq_sizing            # full sweep + comparison -> reports/seq_sizing.md
    python -m lugate.cells.seq_sizing --quick    # one coarse pass, fewer grid points

Self-contained ngspice decks (kit PSP models via the kit .spiceinit, PDK=ihp-sg13g2), written
under build/seq/ (a folder per run) and run in parallel with multiprocessing
(lugate.parallel.jobs() processes).  Kit reference cells are read from the kit CDL and
converted (M -> X calls) at run time.
"""
from __future__ import annotations

import argparse
import itertools
import math
import multiprocessing as mp
import os
import random
import re
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lugate.cells import seq_designs as sd
from lugate.flows import ngspice
from lugate.parallel import jobs as _jobs, run_folder, scratch

ROOT = Path(__file__).resolve().parents[3]
BUILD = ROOT / "build" / "seq"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_CDL = KIT / "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"

LOAD = 10e-15        # F on Q
SLEW = 60e-12        # 0-100 % input ramps
RELTOL = 1e-3
PERIOD = 2e-9        # 1.2 V-class corners
CORNERS = [("tt", 27.0, 1.20), ("ss", 125.0, 1.08), ("ff", -40.0, 1.32)]


# ---------------------------------------------------------------------------------------------
# cells on the bench

@dataclass
class BenchCell:
    name: str
    kind: str                     # dff_pos | latch_high | latch_low
    pins: list                    # subckt pin order
    netlist: str
    nets: list                    # internal nets (for nodesets)
    enable: str                   # CLK / GATE / GATE_N
    reset: str | None = None      # RESET_B if present (kit cells: tied high unless tested)
    test_reset: bool = False
    transistors: int = 0


def from_design(d: sd.Design) -> BenchCell:
    nl = sd.spice_netlist(d)
    en = "CLK" if "CLK" in d.ports else ("GATE" if "GATE" in d.ports else "GATE_N")
    rst = "RESET_B" if "RESET_B" in d.ports else None
    return BenchCell(d.name, d.kind, list(d.ports) + ["VDD", "VSS"], nl,
                     [n for n in sd.nets(d) if n not in d.ports], en, rst, rst is not None,
                     sd.transistor_count(nl))


def kit_cell(name: str) -> BenchCell:
    """Kit cell from the kit CDL, M-devices turned into X-calls (text only, kept in memory/build)."""
    txt = KIT_CDL.read_text()
    m = re.search(rf"^\.SUBCKT {name} (.*?)$(.*?)^\.ENDS", txt, re.M | re.S | re.I)
    pins = m.group(1).split()
    body, nets = [], set()
    for ln in m.group(2).splitlines():
        if ln.startswith("M"):
            f = ln.split()
            body.append("X" + ln[1:])
            nets.update(f[1:4])
    nl = f".SUBCKT {name} {' '.join(pins)}\n" + "\n".join(body) + "\n.ENDS\n"
    kind = "dff_pos" if "CLK" in pins else ("latch_high" if "GATE" in pins else "latch_low")
    en = "CLK" if "CLK" in pins else ("GATE" if "GATE" in pins else "GATE_N")
    rst = "RESET_B" if "RESET_B" in pins else None
    inner = sorted(nets - set(pins))
    return BenchCell(name, kind, pins, nl, inner, en, rst, False, len(body))


# ---------------------------------------------------------------------------------------------
# stimulus and reference model

@dataclass
class Stim:
    period: float
    slew: float
    ncyc: int
    waves: dict                   # pin -> [(t_start_of_ramp, value)], initial value at t=0
    checks: list                  # [(t, expected Q)] (None = unknown)
    edges: list                   # [(t50 of enable rise, q_before, q_after)]
    dchanges: list                # latches: [(t50 of D change while transparent, q_after)]
    tstop: float = 0.0


def make_stim(cell: BenchCell, ncyc: int, period: float, slew: float, seed: int) -> Stim:
    rnd = random.Random(seed)
    T = period
    waves = {cell.enable: [], "D": []}
    en_hi = cell.enable != "GATE_N"
    waves[cell.enable].append((0.0, 0 if en_hi else 1))
    d0 = rnd.randint(0, 1)
    waves["D"].append((0.0, d0))
    latch = cell.kind.startswith("latch")
    if cell.reset:
        waves[cell.reset] = [(0.0, 1)]
    rst_cycles = {3, 9, 15} if cell.test_reset else set()
    ev = []                       # (t50, pin, value)
    d = d0
    for k in range(ncyc):
        t0 = k * T
        d = rnd.randint(0, 1)
        ev.append((t0 + 0.15 * T, "D", d))
        ev.append((t0 + 0.5 * T, cell.enable, 1 if en_hi else 0))
        if latch:
            d = rnd.randint(0, 1)
            ev.append((t0 + 0.7 * T, "D", d))
        ev.append((t0 + T, cell.enable, 0 if en_hi else 1))
        if k in rst_cycles:
            ev.append((t0 + 0.05 * T, cell.reset, 0))
            ev.append((t0 + (0.6 if k % 2 else 0.3) * T, cell.reset, 1))
    ev.sort()
    # reference model
    st = {p: w[0][1] for p, w in waves.items()}
    q = None
    checks, edges, dch = [], [], []
    check_t = sorted([k * T + 0.45 * T for k in range(ncyc)] + [k * T + 0.95 * T for k in range(ncyc)])
    ci = 0

    def en(s):
        return s[cell.enable] == (1 if en_hi else 0)

    def settle(s, q, edge):
        if cell.reset and s[cell.reset] == 0:
            return 0
        if latch:
            return s["D"] if en(s) else q
        return s["D"] if edge else q

    for t, pin, v in ev:
        while ci < len(check_t) and check_t[ci] < t:
            checks.append((check_t[ci], q))
            ci += 1
        old_en = en(st)
        st[pin] = v
        edge = (not latch) and pin == cell.enable and en(st) and not old_en
        qb = q
        if not latch:
            if edge:
                st_pre = dict(st)
                q = settle(st_pre, q, True)
            elif cell.reset and st[cell.reset] == 0:
                q = 0
        else:
            q = settle(st, q, False)
        if pin == cell.enable and en(st) and not old_en and qb is not None and q is not None:
            edges.append((t, qb, q))
        if latch and pin == "D" and en(st) and qb is not None and q != qb:
            dch.append((t, q))
        waves[pin].append((t - slew / 2, v))
    while ci < len(check_t):
        checks.append((check_t[ci], q))
        ci += 1
    return Stim(T, slew, ncyc, waves, checks, edges, dch, ncyc * T)


def _pwl(w, vdd, slew):
    pts = [f"0 {w[0][1] * vdd:.4g}"]
    for t, v in w[1:]:
        prev = float(pts[-1].split()[1])
        pts.append(f"{t:.6e} {prev:.4g}")
        pts.append(f"{t + slew:.6e} {v * vdd:.4g}")
    return "PWL(" + " ".join(pts) + ")"


# ---------------------------------------------------------------------------------------------
# ngspice

def _run(deck: str, path: Path) -> str:
    """ngspice's printed output of one deck (flows.ngspice.run_text: the one runner)."""
    return ngspice.run_text(deck, path)[1]


def _header(cell, corner, vdd):
    proc, temp, _ = corner
    return (f"* {cell.name}\n.lib cornerMOSlv.lib mos_{proc}\n.temp {temp}\n"
            f".options reltol={RELTOL}\n{cell.netlist}\nVDD VDD 0 {vdd}\nVSS VSS 0 0\n")


def _xline(cell, conn):
    return "X1 " + " ".join(conn.get(p, f"nc_{p}") for p in cell.pins) + f" {cell.name}\n"


def tran(cell: BenchCell, corner, vdd: float, stim: Stim, tag: str) -> dict:
    """Simulate the pattern; return waveforms (t, q, enable, power)."""
    deck = _header(cell, corner, vdd)
    conn = {p: p for p in cell.pins}
    for p, w in stim.waves.items():
        deck += f"V{p} {p} 0 {_pwl(w, vdd, stim.slew)}\n"
    if cell.reset and cell.reset not in stim.waves:
        deck += f"V{cell.reset} {cell.reset} 0 {vdd}\n"
    deck += _xline(cell, conn) + f"CL Q 0 {LOAD}\n"
    srcs = ["VDD"] + [f"V{p}" for p in stim.waves]
    pw = " + ".join(f"(-v({p[1:] if p != 'VDD' else 'VDD'})*i({p}))" for p in srcs)
    run = run_folder(BUILD, tag)          # one folder per run: tags repeat across workers
    out = run / "wave.txt"
    tmax = min(stim.slew / 3, stim.period / 100)
    deck += (f".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"
             f"tran {tmax / 4:.3e} {stim.tstop:.4e} 0 {tmax:.3e}\n"
             f"let pw = {pw}\n"
             f"wrdata {out} v(Q) v({cell.enable}) pw\n.endc\n.end\n")
    _run(deck, run / "tran.sp")
    if not out.exists():
        return {"ok": False, "error": f"no output (deck and log kept in {run})"}
    a = np.loadtxt(out, skiprows=1)
    shutil.rmtree(run)
    return {"t": a[:, 0], "q": a[:, 1], "en": a[:, 2], "pw": a[:, 3]}


def analyse(cell: BenchCell, stim: Stim, w: dict, vdd: float) -> dict:
    if "t" not in w:
        return {"pass": False, "fails": -1}
    t, q = w["t"], w["q"]
    fails = 0
    for tc, e in stim.checks:
        if e is None:
            continue
        v = np.interp(tc, t, q) / vdd
        if (e == 1 and v < 0.8) or (e == 0 and v > 0.2):
            fails += 1
    tr, tf, glitch = [], [], 0.0
    half = vdd / 2
    for te, qb, qa in stim.edges:
        t50 = te
        m = (t > t50) & (t < t50 + (0.15 if cell.kind != "dff_pos" else 0.45) * stim.period)
        if qa != qb:
            tt, qq = t[m], q[m]
            idx = np.nonzero((qq > half) if qa else (qq < half))[0]
            if len(idx) == 0 or idx[0] == 0:
                (tr if qa else tf).append(math.inf)
                continue
            i = idx[0]
            tx = tt[i - 1] + (half - qq[i - 1]) * (tt[i] - tt[i - 1]) / (qq[i] - qq[i - 1])
            (tr if qa else tf).append(tx - t50)
        else:
            dev = np.max(np.abs(q[m] - qa * vdd)) / vdd if m.any() else 0.0
            glitch = max(glitch, float(dev))
    # energy per cycle, skipping the first cycle
    m = w["t"] >= stim.period
    e = float(np.trapezoid(w["pw"][m], w["t"][m])) / (stim.ncyc - 1)
    return {"pass": fails == 0, "fails": fails,
            "tcq_r": max(tr) if tr else math.nan, "tcq_f": max(tf) if tf else math.nan,
            "tcq": max(tr + tf) if tr + tf else math.nan, "glitch": glitch, "energy": e}


def functional(cell, corner, vdd, ncyc=24, period=PERIOD, slew=SLEW, seed=1, tag="f"):
    st = make_stim(cell, ncyc, period, slew, seed)
    w = tran(cell, corner, vdd, st, tag)
    return analyse(cell, st, w, vdd)


# ---------------------------------------------------------------------------------------------
# leakage: state set by a transient, then .op with every internal node nodeset from it

def _state_stims(cell):
    """[(label, waves, final Q)] patterns that end in each static state."""
    out = []
    en_hi = cell.enable != "GATE_N"
    E = lambda v: v if en_hi else 1 - v  # noqa: E731
    T = 1e-9
    if cell.kind == "dff_pos":
        for c, d, q in itertools.product((0, 1), repeat=3):
            if c == 1 and False:
                continue
            wv = {cell.enable: [(0, 0), (0.5 * T, 1)] + ([(T, 0)] if c == 0 else []),
                  "D": [(0, q), (0.75 * T, d)]}
            out.append((f"CLK={c} D={d} Q={q}", wv, q))
    else:
        for e, d, q in itertools.product((0, 1), repeat=3):
            if e == 1 and q != d:
                continue
            wv = {cell.enable: [(0, E(0)), (0.3 * T, E(1))] + ([(0.6 * T, E(0))] if e == 0 else []),
                  "D": [(0, q), (0.8 * T, d)]}
            out.append((f"{cell.enable}={E(e)} D={d} Q={q}", wv, q))
    return out


def leakage(cell, corner, vdd, tag):
    res = []
    for i, (lab, wv, qexp) in enumerate(_state_stims(cell)):
        st = Stim(1e-9, SLEW, 2, wv, [], [], [], 2e-9)
        deck = _header(cell, corner, vdd)
        for p, w in wv.items():
            deck += f"V{p} {p} 0 {_pwl(w, vdd, SLEW)}\n"
        if cell.reset:
            deck += f"V{cell.reset} {cell.reset} 0 {vdd}\n"
        deck += _xline(cell, {p: p for p in cell.pins}) + f"CL Q 0 {LOAD}\n"
        nodes = ["Q"] + [f"x1.{n}" for n in cell.nets] + [p for p in cell.pins
                                                         if p not in ("VDD", "VSS", "Q")]
        deck += (".control\ntran 5p 2n\n" + "".join(f"print v({n})[length(time)-1]\n" for n in nodes)
                 + ".endc\n.end\n")
        with scratch(BUILD, f"{tag}_st{i}_set") as run:
            txt = _run(deck, run / "set.sp")
        vals = {}
        for n in nodes:
            m = re.search(rf"^v\({re.escape(n.lower())}\)\[length\(time\)-1\] = (\S+)", txt, re.M)
            if m:
                vals[n] = float(m.group(1))
        deck = _header(cell, corner, vdd)
        for p, w in wv.items():
            deck += f"V{p} {p} 0 {w[-1][1] * vdd}\n"
        if cell.reset:
            deck += f"V{cell.reset} {cell.reset} 0 {vdd}\n"
        deck += _xline(cell, {p: p for p in cell.pins})
        ns = " ".join(f"v({n})={v:.5g}" for n, v in vals.items() if n == "Q" or n.startswith("x1."))
        deck += f".nodeset {ns}\n.control\nop\nprint v(Q) i(VDD)\n.endc\n.end\n"
        with scratch(BUILD, f"{tag}_st{i}_op") as run:
            txt = _run(deck, run / "op.sp")
        mq = re.search(r"^v\(q\) = (\S+)", txt, re.M)
        mi = re.search(r"^i\(vdd\) = (\S+)", txt, re.M)
        q = float(mq.group(1)) / vdd if mq else math.nan
        ok = (q > 0.9) if qexp else (q < 0.1)
        res.append({"state": lab, "ok": bool(ok), "power": -float(mi.group(1)) * vdd if mi else math.nan})
    return res


# ---------------------------------------------------------------------------------------------
# Vmin, setup / hold

VMIN_PERIOD = 200e-9
VMIN_SLEW = 2e-9


def works_at(cell, corner, vdd, tag, ncyc=12):
    r = functional(cell, corner, vdd, ncyc=ncyc, period=VMIN_PERIOD, slew=VMIN_SLEW, seed=7, tag=tag)
    return r["pass"]


def vmin(cell, corner, tag, lo=0.10, hi=0.80, steps=7):
    if not works_at(cell, corner, hi, f"{tag}/hi"):
        return math.nan
    for k in range(steps):
        mid = round((lo + hi) / 2, 4)
        if works_at(cell, corner, mid, f"{tag}/{k}"):
            hi = mid
        else:
            lo = mid
    return hi


def _one_edge(cell, corner, vdd, d_old, d_new, dt, which, tag):
    """D goes d_old -> d_new at (edge + dt) [dt<0: setup side]; Q state before = !d_new for setup.

    Returns (Q after, clk->Q)."""
    T = 2e-9
    te = 1.0e-9 + T             # second rising edge at 3 ns (first at 1 ns sets Q = q0)
    q0 = 1 - d_new if which == "setup" else d_new
    en_hi = cell.enable != "GATE_N"
    E = lambda v: v if en_hi else 1 - v  # noqa: E731
    ck = [(0, E(0)), (1.0e-9 - SLEW / 2, E(1)), (2.0e-9 - SLEW / 2, E(0)),
          (te - SLEW / 2, E(1)), (te + 1e-9 - SLEW / 2, E(0))]
    dw = [(0, q0), (2.3e-9, d_old), (te + dt - SLEW / 2, d_new)]
    st = Stim(T, SLEW, 2, {cell.enable: ck, "D": dw}, [], [(te, None, None)], [], te + 1e-9)
    w = tran(cell, corner, vdd, st, tag)
    if "t" not in w:
        return None, math.inf
    t, q = w["t"], w["q"]
    qa = np.interp(te + 0.95e-9, t, q) / vdd
    m = t > te
    qe = q0 if which == "hold" else d_new
    tt, qq = t[m], q[m]
    idx = np.nonzero(qq < vdd / 2)[0] if q0 == 1 else np.nonzero(qq > vdd / 2)[0]
    tcq = math.inf
    if len(idx) and idx[0] > 0:
        i = idx[0]
        tcq = tt[i - 1] + (vdd / 2 - qq[i - 1]) * (tt[i] - tt[i - 1]) / (qq[i] - qq[i - 1]) - te
    return (1 if qa > 0.5 else 0), tcq


def setup_hold(cell, corner, vdd, tag):
    """Flip-flops only.  Setup: latest D change (50 %) before the CLK 50 % point at which Q still
    takes the new value with clk->Q <= 1.10 x its value for D changing 0.8 ns early.  Hold:
    earliest D change after the CLK 50 % point at which Q still takes the old value with
    clk->Q <= 1.10 x its value for D changing 0.8 ns late.  Bisection over 1.3 ns in 10 steps
    (1.3 ps).  Returns {setup_rise, setup_fall, hold_rise, hold_fall} in s (by D edge)."""
    out = {}
    for d_new in (1, 0):
        e = "rise" if d_new else "fall"
        qa, ref = _one_edge(cell, corner, vdd, 1 - d_new, d_new, -0.8e-9, "setup", f"{tag}/s{e}r")
        lim = 1.10 * ref
        lo, hi = -0.8e-9, 0.5e-9          # lo passes; hi assumed failing
        for k in range(10):
            mid = (lo + hi) / 2
            qa, tcq = _one_edge(cell, corner, vdd, 1 - d_new, d_new, mid, "setup", f"{tag}/s{e}{k}")
            if qa == d_new and tcq <= lim:
                lo = mid
            else:
                hi = mid
        out[f"setup_{e}"] = -lo
        # hold: D held at old value d_old = !d_new... Q stored = d_old; D changes to d_new after edge
        qa, ref = _one_edge(cell, corner, vdd, 1 - d_new, d_new, 0.8e-9, "hold", f"{tag}/h{e}r")
        lim = 1.10 * ref
        lo, hi = -0.5e-9, 0.8e-9          # hi passes (late change)
        for k in range(10):
            mid = (lo + hi) / 2
            qa, tcq = _one_edge(cell, corner, vdd, 1 - d_new, d_new, mid, "hold", f"{tag}/h{e}{k}")
            # for hold, q0 = d_new so the correct captured value is d_old = 1-d_new: Q must toggle
            if qa == 1 - d_new and tcq <= lim:
                hi = mid
            else:
                lo = mid
        out[f"hold_{e}"] = hi
    return out


# ---------------------------------------------------------------------------------------------
# sizing sweep

SWEPT = ("lu_dff_sg_x1", "lu_dlat_sg_x1", "lu_dlat_sg_x2", "lu_dlatn_sg_x1", "lu_dlatr_sg_x1")
PEER = {"dff_pos": "sg13g2_dfrbp_1", "latch_high": "sg13g2_dlhq_1", "latch_low": "sg13g2_dlhq_1"}
LOAD_OF = {"lu_dlat_sg_x2": 2}      # x2: sized for twice the load (20 fF)
SWEEP_CYC = 16


def _grid(t, quick):
    wn_lo, wn_hi = sd.WN_RANGE[t]
    wp_lo, wp_hi = sd.WP_RANGE[t]
    k = 3 if quick else 4
    wn = sorted({int(round((wn_lo + (wn_hi - wn_lo) * i / (k - 1)) / 10) * 10) for i in range(k)})
    wp = sorted({int(round((wp_lo + (wp_hi - wp_lo) * i / (k - 1)) / 10) * 10) for i in range(k)})
    return wn, wp


def _cell(name, sizes=None):
    if name.startswith("sg13g2_"):
        return kit_cell(name)
    return from_design(sd.design(name, sizes))


def _task(args):
    """One simulation job: (name, sizes, what, corner_index, v_lo, load_mult, tag)."""
    global LOAD
    name, sizes, what, ci, vlo, lm, tag = args
    LOAD = 10e-15 * lm
    cell = _cell(name, sizes)
    corner = CORNERS[ci]
    try:
        if what == "tran":
            return functional(cell, corner, corner[2], ncyc=SWEEP_CYC, tag=tag)
        if what == "vlo":
            return {"pass": works_at(cell, corner, vlo, tag)}
        if what == "vmin":
            return {"vmin": vmin(cell, corner, tag)}
        if what == "leak":
            r = leakage(cell, corner, corner[2], tag)
            return {"leak": float(np.mean([x["power"] for x in r])), "states_ok": all(x["ok"] for x in r),
                    "states": r}
        if what.startswith("sh"):
            return setup_hold(cell, corner, corner[2], tag)
    except Exception as e:  # noqa: BLE001 -- a failed deck is a failed sizing, reported
        return {"pass": False, "error": repr(e)}
    raise ValueError(what)


_POOL = None


def _pool():
    """The study's process pool (lugate.parallel.jobs() workers), made once."""
    global _POOL
    if _POOL is None:
        _POOL = mp.Pool(_jobs())
    return _POOL


def pmap(tasks):
    return _pool().map(_task, tasks, chunksize=1)


def _key(s):
    return "_".join(f"{g}{v['wn']}-{v['wp']}" for g, v in sorted(s.items()))


def evaluate(name, cands, ref, lm=1):
    """Evaluate candidate size dicts; returns list of result dicts (with 'fom')."""
    tasks = []
    for s in cands:
        k = _key(s)
        for ci in range(3):
            tasks.append((name, s, "tran", ci, None, lm, f"sw/{name}/{k}/t{ci}"))
            tasks.append((name, s, "vlo", ci, ref["vlo"][ci], lm, f"sw/{name}/{k}/v{ci}"))
    res = pmap(tasks)
    out = []
    for i, s in enumerate(cands):
        r = res[6 * i: 6 * i + 6]
        tr = [r[0], r[2], r[4]]
        vl = [r[1]["pass"], r[3]["pass"], r[5]["pass"]]
        ok = all(x.get("pass") for x in tr)
        ratios = [x.get("tcq", math.inf) / ref["tcq"][c] for c, x in enumerate(tr)]
        e = tr[0].get("energy", math.inf) / ref["energy"]
        fom = max(ratios) * e if ok and all(vl) else math.inf
        out.append({"sizes": s, "fom": fom, "ok": ok, "vlo_ok": vl, "tcq_ratio": ratios, "e_ratio": e,
                    "tcq": [x.get("tcq", math.nan) for x in tr], "energy": tr[0].get("energy", math.nan),
                    "glitch": max(x.get("glitch", math.nan) for x in tr)})
    return out


def reference(peer, lm=1):
    tasks = [(peer, None, "tran", ci, None, lm, f"ref/{peer}/x{lm}/t{ci}") for ci in range(3)]
    tasks += [(peer, None, "vmin", ci, None, lm, f"ref/{peer}/x{lm}/vm{ci}") for ci in range(3)]
    r = pmap(tasks)
    vm = [x["vmin"] for x in r[3:]]
    return {"tcq": [x["tcq"] for x in r[:3]], "energy": r[0]["energy"], "vmin": vm,
            "vlo": [v - 0.02 for v in vm], "glitch": max(x["glitch"] for x in r[:3])}


def sweep(name, ref, quick=False, log=print):
    d = sd.design(name)
    lm = LOAD_OF.get(name, 1)
    gtype = {g: next(t for t, i, _, _ in d.gates if i == insts[0]) for g, insts in d.groups.items()}
    cur = {g: dict(sd.SIZES[name][g]) for g in d.groups}
    seen = {}

    def run(cands):
        new = [c for c in cands if _key(c) not in seen]
        for c, r in zip(new, evaluate(name, new, ref, lm) if new else []):
            seen[_key(c)] = r
        return [seen[_key(c)] for c in cands]

    best = run([cur])[0]
    log(f"{name}: start {_key(cur)} fom={best['fom']:.3f}")
    passes = 1 if quick else 2
    for p in range(passes):
        for g, t in gtype.items():
            wn, wp = _grid(t, quick)
            cands = [dict(cur, **{g: sd.sz(a, b)}) for a in wn for b in wp]
            rs = run(cands)
            b = min(rs + [best], key=lambda r: r["fom"])
            if b["fom"] < best["fom"]:
                best, cur = b, dict(b["sizes"])
            log(f"  pass {p} group {g}: best {_key(cur)} fom={best['fom']:.3f}")
    if not quick:  # refine: +-1 fine step (half the coarse step, on the 10 nm grid) per group
        for g, t in gtype.items():
            wn, wp = _grid(t, False)
            dn = max(10, (wn[1] - wn[0]) // 20 * 10) if len(wn) > 1 else 10
            dp = max(10, (wp[1] - wp[0]) // 20 * 10) if len(wp) > 1 else 10
            c0 = cur[g]
            cands = []
            for a in (c0["wn"] - dn, c0["wn"], c0["wn"] + dn):
                for b in (c0["wp"] - dp, c0["wp"], c0["wp"] + dp):
                    if sd.WN_RANGE[t][0] <= a <= sd.WN_RANGE[t][1] and sd.WP_RANGE[t][0] <= b <= sd.WP_RANGE[t][1]:
                        cands.append(dict(cur, **{g: sd.sz(a, b)}))
            rs = run(cands)
            b = min(rs + [best], key=lambda r: r["fom"])
            if b["fom"] < best["fom"]:
                best, cur = b, dict(b["sizes"])
            log(f"  refine group {g}: best {_key(cur)} fom={best['fom']:.3f}")
    return best, list(seen.values())


# ---------------------------------------------------------------------------------------------
# comparison of the flip-flops (and latches) with the kit cells

CMP_FF = ("lu_dff_sg_x1", "lu_dff_tg_x1", "sg13g2_dfrbp_1")
CMP_LAT = ("lu_dlat_sg_x1", "lu_dlat_sg_x2", "lu_dlatn_sg_x1", "lu_dlatr_sg_x1", "lu_dlat_tg_x1",
           "sg13g2_dlhq_1")


def compare(names, sizes_of, with_sh):
    tasks, idx = [], []
    for n in names:
        s = sizes_of.get(n)
        for ci in range(3):
            for what in ("tran", "vmin", "leak") + (("sh",) if with_sh else ()):
                tasks.append((n, s, what, ci, None, 1, f"cmp/{n}/{what}{ci}"))
                idx.append((n, ci, what))
    res = pmap(tasks)
    out = {}
    for (n, ci, what), r in zip(idx, res):
        out.setdefault(n, {}).setdefault(ci, {})[what] = r
    return out


def _f(x, scale=1e12, nd=0):
    return "n/a" if x is None or (isinstance(x, float) and not math.isfinite(x)) else f"{x * scale:.{nd}f}"


SCAN_SLEWS = (0.06e-9, 0.2e-9, 0.5e-9, 1e-9, 2e-9)


def _scan_task(args):
    name, ci, slew = args
    cell = _cell(name)
    c = CORNERS[ci]
    r = functional(cell, c, c[2], ncyc=12, period=10e-9, slew=slew, seed=7,
                   tag=f"scan/{name}/{ci}_{slew * 1e12:.0f}")
    return r["pass"], r["fails"]


def slew_scan(names=CMP_FF):
    """Functional check vs input ramp time (clock and data, 0-100 %) at the three corners,
    10 ns period, 12 random cycles.  Prints a markdown table."""
    jobs = [(n, ci, s) for n in names for ci in range(3) for s in SCAN_SLEWS]
    res = dict(zip(jobs, _pool().map(_scan_task, jobs, chunksize=1)))
    cn = ["tt 1.20 V 27 °C", "ss 1.08 V 125 °C", "ff 1.32 V −40 °C"]
    L = ["| cell | corner | " + " | ".join(f"ramp {s * 1e12:.0f} ps" for s in SCAN_SLEWS) + " |",
         "|---|---|" + "---|" * len(SCAN_SLEWS)]
    for n in names:
        for ci in range(3):
            L.append(f"| {n} | {cn[ci]} | " + " | ".join(
                "pass" if res[(n, ci, s)][0] else f"FAIL ({res[(n, ci, s)][1]} wrong)" for s in SCAN_SLEWS) + " |")
    print("\n".join(L))
    return L


SCAN_VDDS = (0.45, 0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 1.0, 1.1, 1.2)


def _vscan_task(args):
    name, ci, v = args
    return works_at(_cell(name), CORNERS[ci], v, f"vscan/{name}/{ci}_{v}")


def vdd_scan(names=CMP_FF):
    """The Vmin bench (200 ns period, 2 ns ramps, 12 random cycles) at fixed supplies, to show
    whether the passing range is one interval (the Vmin bisection assumes it is)."""
    jobs = [(n, ci, v) for n in names for ci in range(3) for v in SCAN_VDDS]
    res = dict(zip(jobs, _pool().map(_vscan_task, jobs, chunksize=1)))
    cn = ["tt 27 °C", "ss 125 °C", "ff −40 °C"]
    L = ["| cell | corner | " + " | ".join(f"{v:.2f} V" for v in SCAN_VDDS) + " |",
         "|---|---|" + "---|" * len(SCAN_VDDS)]
    for n in names:
        for ci in range(3):
            L.append(f"| {n} | {cn[ci]} | " + " | ".join("pass" if res[(n, ci, v)] else "FAIL"
                                                         for v in SCAN_VDDS) + " |")
    print("\n".join(L))
    return L


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--quick", action="store_true")
    ap.add_argument("--slew-scan", action="store_true", help="only the ramp-time scan of the FFs")
    ap.add_argument("--vdd-scan", action="store_true", help="only the supply scan of the FFs")
    ap.add_argument("--only", nargs="*", default=None)
    ap.add_argument("--report", default=str(ROOT / "reports/seq_sizing.md"))
    a = ap.parse_args(argv)
    if a.vdd_scan:
        vdd_scan()
        return
    if a.slew_scan:
        slew_scan()
        return
    t0 = time.time()
    lines = []

    def log(s):
        print(s, flush=True)
        lines.append(s)

    cmd = "python -m lugate.cells.seq_sizing" + (" --quick" if a.quick else "") + \
        (" --only " + " ".join(a.only) if a.only else "")
    refs = {}
    for peer, lm in {(PEER[sd.DESIGNS[n].kind], LOAD_OF.get(n, 1)) for n in SWEPT}:
        refs[(peer, lm)] = reference(peer, lm)
        r = refs[(peer, lm)]
        log(f"reference {peer} load x{lm}: tcq tt/ss/ff {[round(x * 1e12, 1) for x in r['tcq']]} ps, "
            f"E_tt {r['energy'] * 1e15:.2f} fJ/cycle, Vmin {r['vmin']} V")
    results = {}
    for n in (a.only or SWEPT):
        ref = refs[(PEER[sd.DESIGNS[n].kind], LOAD_OF.get(n, 1))]
        best, allr = sweep(n, ref, a.quick, log)
        results[n] = (best, allr)
    chosen = {n: results[n][0]["sizes"] for n in results}
    cmp_ff = compare(CMP_FF, chosen, True)
    cmp_lat = compare(CMP_LAT, chosen, False)
    write_report(a.report, cmd, time.time() - t0, refs, results, cmp_ff, cmp_lat, lines)


def write_report(path, cmd, sec, refs, results, cmp_ff, cmp_lat, lines):
    cn = ["tt 1.20 V 27 °C", "ss 1.08 V 125 °C", "ff 1.32 V −40 °C"]
    L = ["# Sequential cells: schematic-level sizing and comparison with the kit", "",
         f"Made by: `{cmd}` ({sec / 60:.1f} min, {_jobs()} workers, shared machine).",
         "Pre-layout (no parasitics), ngspice 45 with the kit PSP models; bench and figure of merit "
         "in the docstrings of src/lugate/cells/seq_designs.py and seq_sizing.py. Input ramps "
         f"{SLEW * 1e12:.0f} ps (0-100 %), Q load {LOAD * 1e15:.0f} fF (x2 latch: 20 fF), delays 50 %-50 %.", ""]
    L += ["## Sweep results (best sizing per design)", "",
          "FOM = max over corners of tcq/tcq(peer) × E_tt/E_tt(peer); peer = sg13g2_dfrbp_1 for "
          "flip-flops, sg13g2_dlhq_1 for latches (same bench, same load). inf = a constraint failed.", "",
          "| design | sizes (group wn/wp nm) | FOM | tcq tt/ss/ff ps | tcq ratio tt/ss/ff | E tt fJ/cycle | E ratio | Q glitch (×VDD) | candidates | feasible |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for n, (b, allr) in results.items():
        sz = ", ".join(f"{g} {v['wn']}/{v['wp']}" for g, v in b["sizes"].items())
        L.append(f"| {n} | {sz} | {b['fom']:.3f} | " + "/".join(_f(x, 1e12, 1) for x in b["tcq"]) + " | "
                 + "/".join(f"{x:.2f}" for x in b["tcq_ratio"]) + f" | {b['energy'] * 1e15:.2f} | "
                 f"{b['e_ratio']:.2f} | {b['glitch']:.2f} | {len(allr)} | "
                 f"{sum(math.isfinite(r['fom']) for r in allr)} |")
    L += ["", "Sweep log:", "", "```"] + lines + ["```", ""]
    for n, (b, allr) in results.items():
        L += [f"### {n}: ten best of {len(allr)} candidates", "",
              "| sizes | FOM | tcq tt/ss/ff ps | E tt fJ | glitch | V_lo pass tt/ss/ff |", "|---|---|---|---|---|---|"]
        for r in sorted(allr, key=lambda r: r["fom"])[:10]:
            L.append(f"| {_key(r['sizes'])} | {r['fom']:.3f} | " + "/".join(_f(x, 1e12, 1) for x in r["tcq"])
                     + f" | {r['energy'] * 1e15:.2f} | {r['glitch']:.2f} | {'/'.join('y' if v else 'n' for v in r['vlo_ok'])} |")
        L.append("")
    for title, cmp_, sh in (("Flip-flops", cmp_ff, True), ("Latches", cmp_lat, False)):
        L += [f"## {title} vs the kit, chosen sizes", "",
              "Leakage: mean over the forced static states (.op with nodesets from a transient; every "
              "state's Q checked). Vmin: lowest supply (7-step bisection in 0.10-0.80 V, ~5 mV) at which a "
              f"12-cycle random pattern at {VMIN_PERIOD * 1e9:.0f} ns period, 2 ns ramps, passes.", ""]
        hdr = "| cell | corner | clk→Q rise/fall ps | E fJ/cycle | leakage pW (states ok) | Vmin V |"
        if sh:
            hdr += " setup r/f ps | hold r/f ps |"
        L += [hdr, "|---" * (hdr.count("|") - 1) + "|"]
        for n, per in cmp_.items():
            for ci in range(3):
                r = per[ci]
                t, lk, vm = r["tran"], r["leak"], r["vmin"].get("vmin", math.nan)
                row = (f"| {n} | {cn[ci]} | {_f(t.get('tcq_r'), 1e12, 1)}/{_f(t.get('tcq_f'), 1e12, 1)}"
                       f"{'' if t.get('pass') else ' FAIL'} | {_f(t.get('energy'), 1e15, 2)} | "
                       f"{_f(lk.get('leak'), 1e12, 1)} ({'y' if lk.get('states_ok') else 'n'}) | {_f(vm, 1, 3)} |")
                if sh:
                    s = r["sh"]
                    row += (f" {_f(s.get('setup_rise'), 1e12, 1)}/{_f(s.get('setup_fall'), 1e12, 1)} |"
                            f" {_f(s.get('hold_rise'), 1e12, 1)}/{_f(s.get('hold_fall'), 1e12, 1)} |")
                L.append(row)
        L.append("")
    Path(path).write_text("\n".join(L) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
