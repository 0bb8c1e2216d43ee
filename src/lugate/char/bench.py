"""Characterisation benches (batch ngspice, jinja2 decks).

Conventions, the same for every cell (kit or lugate):

* Inputs are ideal sources with linear ramps.  A slew ``s`` is a 20-80 % time,
  the convention of the kit Liberty (slew_lower/upper_threshold_pct 20/80,
  slew_derate_from_library 1), so the ramp 0-100 % lasts ``s / 0.6``; Liberty
  index values are used as they are, without conversion.
* Delays at 50 % of VDD in and out; output slews 20-80 % of VDD.
* Loads are ideal capacitors to ground on the measured output; other outputs
  are unloaded.
* Every instance in a deck has its own VDD source (so currents and supply
  voltages are per instance); the cell's VSS is the ground node.
* Sequential cells are described by an abstract clock whose "active" level is
  high for dff_pos/latch_high and low for dff_neg/latch_low.  The capture edge
  is the active edge of a flip-flop and the closing edge of a latch.
* Constraint criterion (setup, hold, minimum pulse width), one for all cells:
  an instance passes when the output reaches the captured value and stays
  there, and its switching delay measured from the reference event (the
  clock's active edge for a flip-flop; the later of the opening edge and the
  data edge for a latch) is no more than 10 % above the same delay in the
  relaxed instance of the same deck (PUSHOUT).  For the hold of a latch the
  output does not switch at the reference event; there the criterion is that
  the output never moves more than 10 % of VDD away from the held value.
  The constraint is found by bisection (or n-section, n offsets simulated in
  parallel per round) down to SEARCH_RES; it reports the passing end.
"""
from __future__ import annotations

import itertools
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from lugate.flows import ngspice
from lugate.char.cells import CellSpec, Corner

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

REPO = Path(__file__).resolve().parents[3]
WORK = REPO / "build" / "char"
PUSHOUT = 0.10          # constraint criterion: clk->Q (or D->Q) push-out allowed
GLITCH = 0.10           # latch-hold criterion: allowed excursion, fraction of VDD
SEARCH_N = 16           # supply values per vmin round
SEARCH_RES = 1e-12      # constraint searches stop once the interval is below this (s)
OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7"
CONSTRAINT_LOAD = 0.0234e-12   # F, load on Q during constraint / mpw searches
CONSTRAINT_DSLEW = 0.0966e-9   # s, data slew for mpw searches (data is not timed there)
CAP_SLEW = 0.0966e-9           # s, input slew for pin-capacitance measurement
ENERGY_LOAD = 0.001e-12        # F, output load for the energy benches
ENERGY_SLEW = 0.0966e-9
ENERGY_PERIOD = 5e-9
ENERGY_CYCLES = 4
VMIN_PERIOD = 20e-9


def full(s: float) -> float:
    """0-100 % ramp time for a 20-80 % slew."""
    return s / 0.6


# ---------------------------------------------------------------- waveforms
class Wave:
    """Piecewise-linear logic waveform built from 50 %-crossing events."""

    def __init__(self, level: int, vdd: float):
        self.level, self.vdd, self.ev = level, vdd, []

    def to(self, level: int, t50: float, slew: float) -> "Wave":
        cur = self.ev[-1][1] if self.ev else self.level
        if level != cur:
            self.ev.append((t50, level, slew))
        return self

    def pwl(self) -> str:
        v = lambda l: f"{self.vdd * l:.6g}"
        pts = [(0.0, v(self.level))]
        lvl = self.level
        for t50, l, s in sorted(self.ev):
            w = full(s)
            t0 = max(t50 - w / 2, pts[-1][0] + 1e-15)
            pts.append((t0, v(lvl)))
            pts.append((t0 + w, v(l)))
            lvl = l
        if len(pts) == 1:
            return f"DC {v(self.level)}"
        return "PWL(" + " ".join(f"{t:.6e} {x}" for t, x in pts) + ")"


@dataclass
class Inst:
    """One cell instance with its own supply, sources and loads."""
    i: int
    cell: CellSpec
    vdd: float
    waves: dict                      # pin -> Wave or int level
    loads: dict = field(default_factory=dict)   # pin -> F
    note: str = ""

    def node(self, pin: str) -> str:
        if pin == self.cell.vss:
            return "0"
        if pin == self.cell.vdd:
            return f"vdd_{self.i}"
        return f"{pin.lower()}_{self.i}"

    @property
    def lines(self) -> list[str]:
        c = self.cell
        out = [f"VDD_{self.i} vdd_{self.i} 0 DC {self.vdd:.6g}"]
        for pin in c.inputs:
            w = self.waves.get(pin, c.held.get(pin))
            if w is None:
                raise ValueError(f"{c.name}: input {pin} not driven in instance {self.i}")
            src = w.pwl() if isinstance(w, Wave) else f"DC {self.vdd * w:.6g}"
            out.append(f"V{pin.lower()}_{self.i} {self.node(pin)} 0 {src}")
        for pin, cap in self.loads.items():
            out.append(f"CL{pin.lower()}_{self.i} {self.node(pin)} 0 {cap:.6e}")
        unknown = [p for p in c.pins if p not in (*c.inputs, *c.outputs, c.vdd, c.vss)]
        if unknown:
            raise ValueError(f"{c.name}: pins {unknown} have no role")
        out.append(f"X{self.i} " + " ".join(self.node(p) for p in c.pins) + f" {c.subckt}")
        return out


_net_cache: dict = {}


def sim_netlist(cell: CellSpec) -> Path:
    """Copy of the cell netlist with node names ngspice can address (\\$12 -> n_12)."""
    key = cell.key()
    if key in _net_cache:
        return _net_cache[key]
    d = WORK / "nets"
    d.mkdir(parents=True, exist_ok=True)
    p = d / f"{cell.subckt}_{key}.sp"
    text = Path(cell.netlist).read_text().replace("\\$", "n_")
    if not p.exists() or p.read_text() != text:
        p.write_text(text)
    _net_cache[key] = p
    return p


def deck(cell, corner, insts, analysis, meas=(), results=(), lets=(), post=(),
         nodesets=(), title="", template="tran.sp.j2") -> str:
    return TEMPLATES.get_template(template).render(
        title=title, corner=corner, netlist=str(sim_netlist(cell)), options=OPTIONS,
        insts=insts, analysis=analysis, meas=list(meas), results=list(results),
        lets=list(lets), post=list(post), nodesets=list(nodesets))


_ids = itertools.count()


def _path(cell, corner, what: str) -> Path:
    """A fresh deck path (each deck its own file, safe across threads)."""
    return WORK / cell.name / corner.tag / f"{what}_{os.getpid()}_{next(_ids)}.sp"


def _tran(tstop: float, res: float = 2e-12) -> str:
    return f"tran {res:.3e} {tstop:.6e}"


# ---------------------------------------------------------------- combinational
def sensitize(cell: CellSpec, pin: str, out: str):
    """(other-input levels, positive_unate) for the first vector that makes `out` follow `pin`."""
    others = [p for p in cell.logic_inputs if p != pin]
    for vec in cell.vectors():
        if vec[pin] != 0:
            continue
        lo = cell.eval(out, vec)
        hi = cell.eval(out, {**vec, pin: 1})
        if lo != hi:
            return {p: vec[p] for p in others}, hi
    return None, None


def comb_tables(cell: CellSpec, corner: Corner, slews, loads, pins=None) -> dict:
    """Delay and output slew over slew x load for every input->output arc.

    Returns {(pin, out): {"sense", "cell_rise", "cell_fall", "rise_transition",
    "fall_transition"}} with arrays [slew][load] in seconds.
    """
    vdd = corner.vdd
    jobs, keys = [], []
    for out in cell.outputs:
        for pin in (pins or cell.logic_inputs):
            rest, pos = sensitize(cell, pin, out)
            if rest is None:
                continue
            for si, s in enumerate(slews):
                w = full(s)
                settle = 0.5e-9 + 2 * w + 15e-9 * max(loads) / 1e-12   # 15 ns per pF
                t1 = 0.2e-9 + w / 2
                t2 = t1 + settle
                tstop = t2 + settle
                insts, meas, res = [], [], []
                for li, cl in enumerate(loads):
                    wv = Wave(0, vdd).to(1, t1, s).to(0, t2, s)
                    insts.append(Inst(li, cell, vdd, {pin: wv, **rest}, {out: cl},
                                      note=f"{pin}->{out} slew {s:.4g} load {cl:.4g}"))
                    o = f"v({out.lower()}_{li})"
                    e1, e2 = ("rise", "fall") if pos else ("fall", "rise")
                    for tag, tt, e in (("a", t1 - w / 2, e1), ("b", t2 - w / 2, e2)):
                        for lvl, nm in ((0.5, "m"), (0.2, "l"), (0.8, "h")):
                            n = f"{tag}{nm}{li}"
                            meas.append(f"{n} when {o}={vdd * lvl:.6g} {e}=1 td={tt:.6e}")
                            res.append(n)
                d = deck(cell, corner, insts, _tran(tstop), meas, res,
                         title=f"comb {pin}->{out} slew {s}")
                jobs.append((d, _path(cell, corner, f"comb_{pin}_{out}_s{si}")))
                keys.append((out, pin, si, pos, t1, t2))
    results = ngspice.run_many(jobs)
    tabs = {}
    for (out, pin, si, pos, t1, t2), r in zip(keys, results):
        t = tabs.setdefault((pin, out), {
            "sense": "positive_unate" if pos else "negative_unate",
            **{k: np.full((len(slews), len(loads)), np.nan)
               for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}})
        for li in range(len(loads)):
            for tag, t0, first in (("a", t1, True), ("b", t2, False)):
                rising = (first == pos)
                d = r.get(f"{tag}m{li}", math.nan) - t0
                sl = abs(r.get(f"{tag}h{li}", math.nan) - r.get(f"{tag}l{li}", math.nan))
                t["cell_rise" if rising else "cell_fall"][si, li] = d
                t["rise_transition" if rising else "fall_transition"][si, li] = sl
    return tabs


# ---------------------------------------------------------------- sequential timeline
@dataclass
class SeqTiming:
    """Abstract timeline of one sequential experiment (see module doc)."""
    ck_slew: float
    d_slew: float
    load: float

    @property
    def H(self) -> float:   # half period
        return max(1.5e-9, 3 * (full(self.ck_slew) + full(self.d_slew))) + 20e-9 * self.load / 1e-12

    @property
    def tA(self) -> float:  # init active edge
        return 0.3e-9 + full(max(self.ck_slew, self.d_slew))

    @property
    def tB(self) -> float:  # second active (opening) edge
        return self.tA + 2 * self.H


def _clock(cell: CellSpec, vdd: float, edges, slew) -> Wave:
    """Clock wave from abstract (t50, level) edges; inverted for active-low kinds."""
    inv = not cell.active_rise
    w = Wave(1 if inv else 0, vdd)
    for t, lvl in edges:
        w.to(1 - lvl if inv else lvl, t, slew)
    return w


def _seq_inst(cell, i, vdd, tm: SeqTiming, exp: str, v: int, x: float):
    """One sequential instance.

    exp: "setup" (x = setup time), "hold" (x = hold time), "mpw_hi"/"mpw_lo"
    (x = pulse width), "ckq" (relaxed).  v: value captured at the capture edge.
    Returns (Inst, ref_time, t_end, glitch_window or None).
    """
    H, tA, tB, sc, sd = tm.H, tm.tA, tm.tB, tm.ck_slew, tm.d_slew
    latch = cell.is_latch
    d = Wave(1 - v, vdd)
    edges = [(tA, 1), (tA + H, 0)]
    ref, glitch = tB, None
    if exp in ("setup", "ckq"):
        if exp == "ckq":
            x = H / 2 if latch else H
        if latch:
            tC = tB + H                       # closing edge
            edges += [(tB, 1), (tC, 0)]
            td = tC - x
            ref = max(tB, td)
            end = tC + H
        else:
            edges += [(tB, 1), (tB + H, 0)]
            td = tB - x
            end = tB + H
        d.to(v, td, sd)
    elif exp == "hold":
        if latch:
            tC = tB + H
            edges += [(tB, 1), (tC, 0)]
            d.to(v, tB - H / 2, sd).to(1 - v, tC + x, sd)
            end = tC + H
            glitch = (tB + H / 2, end)
        else:
            edges += [(tB, 1), (tB + H, 0)]
            d.to(v, tB - H / 2, sd).to(1 - v, tB + x, sd)
            end = tB + H
    elif exp == "mpw_hi":
        d.to(v, tB - H / 2, sd)
        edges += [(tB, 1), (tB + x, 0)]
        end = tB + 1.5 * H + H
    elif exp == "mpw_lo":
        if latch:
            raise ValueError("mpw_lo is defined for flip-flops only")
        edges = [(tA, 1), (tB - x, 0), (tB, 1)]
        d.to(v, tA + H / 2, sd)
        end = tB + H
    else:
        raise ValueError(exp)
    ck = _clock(cell, vdd, edges, sc)
    inst = Inst(i, cell, vdd, {cell.clock: ck, cell.data: d}, {cell.q: tm.load},
                note=f"{exp} v={v} x={x:.4g}")
    return inst, ref, end, glitch


SEQ_STEP = 10e-12   # print step (= max internal step) of sequential decks; 10p vs 1p agree to 0.5 ps


def _seq_deck(cell, corner, tm, exp, v, x, title):
    """Single-instance deck for one offset x (x None: the relaxed instance)."""
    vdd = corner.vdd
    relaxed_exp = {"setup": "ckq", "hold": "hold", "mpw_hi": "mpw_hi", "mpw_lo": "mpw_lo",
                   "ckq": "ckq"}[exp]
    relaxed_x = {"setup": 0.0, "hold": tm.H / 2, "mpw_hi": tm.H, "mpw_lo": tm.H, "ckq": 0.0}[exp]
    e, xx = (relaxed_exp, relaxed_x) if x is None else (exp, x)
    inst, ref, end, glitch = _seq_inst(cell, 0, vdd, tm, e, v, xx)
    q = f"v({cell.q.lower()}_0)"
    edge = "rise" if v else "fall"
    win0 = (ref - full(max(tm.ck_slew, tm.d_slew))) if glitch is None else glitch[0]
    meas = [f"tq when {q}={vdd / 2:.6g} {edge}=1 td={max(win0, 0):.6e}",
            f"qf find {q} at={end * 0.999:.6e}"]
    res = ["tq", "qf"]
    if glitch is not None:
        meas += [f"qmax max {q} from={glitch[0]:.6e} to={glitch[1]:.6e}",
                 f"qmin min {q} from={glitch[0]:.6e} to={glitch[1]:.6e}"]
        res += ["qmax", "qmin"]
    dk = deck(cell, corner, [inst], _tran(end, SEQ_STEP), meas, res, title=title)
    return dk, (ref, end, glitch)


def _judge(r, info, vdd, v):
    """(passed ignoring push-out, delay from the reference event)."""
    ref, end, glitch = info
    ok_final = abs(r.get("qf", math.nan) - vdd * v) < GLITCH * vdd
    if glitch is not None:
        dev = max(abs(r.get("qmax", math.nan) - vdd * v), abs(r.get("qmin", math.nan) - vdd * v))
        return bool(ok_final and dev < GLITCH * vdd), math.nan
    dly = r.get("tq", math.nan) - ref
    return bool(ok_final and not math.isnan(dly)), dly


def search(cell, corner, exp, v, tm: SeqTiming, lo: float, hi: float, n: int = 1,
           res: float = SEARCH_RES) -> dict:
    """Smallest x in [lo, hi] that passes (pass assumed monotonic in x).

    Each round simulates n offsets in parallel (n=1: bisection; use n>1 when
    few searches run at once) and keeps the interval between the last failing
    and the first passing offset, until it is narrower than `res`.
    """
    tag = f"{exp}_{'r' if v else 'f'}"
    vdd = corner.vdd
    dk, info = _seq_deck(cell, corner, tm, exp, v, None, f"{tag} relaxed")
    ok0, relaxed = _judge(ngspice.run_deck(dk, _path(cell, corner, tag)), info, vdd, v)
    if not ok0:
        raise ngspice.SimError(f"{cell.name} {tag}: relaxed instance fails")

    def passes(xs):
        jobs, infos = [], []
        for x in xs:
            dk, inf = _seq_deck(cell, corner, tm, exp, v, x, f"{tag} x={x:.4g}")
            jobs.append((dk, _path(cell, corner, tag)))
            infos.append(inf)
        out = []
        for r, inf in zip(ngspice.run_many(jobs), infos):
            ok, d = _judge(r, inf, vdd, v)
            if ok and not math.isnan(relaxed):
                ok = d <= relaxed * (1 + PUSHOUT)
            out.append(ok)
        return out

    # bracket: hi must pass, lo must fail
    for _ in range(4):
        p_lo, p_hi = passes([lo, hi])
        if p_hi and not p_lo:
            break
        if not p_hi:
            lo, hi = hi, hi + 2 * (hi - lo)
        else:
            if exp.startswith("mpw") and lo <= 0:
                return {"value": 0.0, "resolution": 0.0, "relaxed_delay": relaxed}
            lo, hi = lo - 2 * (hi - lo), lo
    else:
        raise ngspice.SimError(f"{cell.name} {tag}: cannot bracket the pass/fail boundary")
    while hi - lo > res:
        xs = list(np.linspace(lo, hi, n + 2)[1:-1])
        ok = passes(xs)
        pts = [lo] + xs + [hi]
        oks = [False] + ok + [True]
        k = len(oks) - 1
        while k > 0 and oks[k - 1]:
            k -= 1
        lo, hi = pts[k - 1], pts[k]
    return {"value": float(hi), "resolution": float(hi - lo), "relaxed_delay": float(relaxed)}


def constraint(cell, corner, which: str, d_edge: str, d_slew: float, ck_slew: float,
               load: float = CONSTRAINT_LOAD, n: int = 1, res: float = SEARCH_RES) -> dict:
    """Setup or hold of the data pin, Liberty sense: d_edge = edge of the data transition.

    setup rise = data rising before the capture edge (captures 1);
    hold rise  = data rising after the capture edge (captures 0).
    """
    tm = SeqTiming(ck_slew, d_slew, load)
    span = full(ck_slew) + full(d_slew)
    if which == "setup":
        v = 1 if d_edge == "rise" else 0
        return search(cell, corner, "setup", v, tm, -span - 0.2e-9, span + 0.6e-9, n, res)
    v = 0 if d_edge == "rise" else 1
    return search(cell, corner, "hold", v, tm, -span - 0.6e-9, span + 0.2e-9, n, res)


def min_pulse_width(cell, corner, level: str, ck_slew: float, load=CONSTRAINT_LOAD, n: int = 1) -> dict:
    """Minimum width of the clock's active ("hi") or inactive ("lo") pulse; worst of v=0/1."""
    tm = SeqTiming(ck_slew, CONSTRAINT_DSLEW, load)
    exp = "mpw_hi" if level == "hi" else "mpw_lo"
    rs = [search(cell, corner, exp, v, tm, 0.0, max(0.6e-9, 2 * full(ck_slew)), n) for v in (0, 1)]
    return max(rs, key=lambda r: r["value"])


def clk_to_q(cell, corner, ck_slews, loads, d_slew=CONSTRAINT_DSLEW) -> dict:
    """Clock(->Q) delay and Q slew tables [ck_slew][load]; for latches the opening edge."""
    jobs, keys = [], []
    vdd = corner.vdd
    for si, s in enumerate(ck_slews):
        for v in (1, 0):
            tm = SeqTiming(s, d_slew, max(loads))
            insts, meas, res, ends = [], [], [], []
            for li, cl in enumerate(loads):
                inst, ref, end, _ = _seq_inst(cell, li, vdd, tm, "ckq", v, 0.0)
                inst.loads = {cell.q: cl}
                insts.append(inst)
                ends.append(end)
                q = f"v({cell.q.lower()}_{li})"
                e = "rise" if v else "fall"
                td = ref - full(s)
                meas += [f"m{li} when {q}={vdd / 2:.6g} {e}=1 td={td:.6e}",
                         f"l{li} when {q}={vdd * 0.2:.6g} {e}=1 td={td:.6e}",
                         f"h{li} when {q}={vdd * 0.8:.6g} {e}=1 td={td:.6e}"]
                res += [f"m{li}", f"l{li}", f"h{li}"]
            dk = deck(cell, corner, insts, _tran(max(ends), SEQ_STEP), meas, res, title=f"ckq v={v} slew {s}")
            jobs.append((dk, _path(cell, corner, f"ckq_{'r' if v else 'f'}_s{si}")))
            keys.append((si, v, ref))
    out = {k: np.full((len(ck_slews), len(loads)), np.nan)
           for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for (si, v, ref), r in zip(keys, ngspice.run_many(jobs)):
        for li in range(len(loads)):
            out["cell_rise" if v else "cell_fall"][si, li] = r.get(f"m{li}", math.nan) - ref
            out["rise_transition" if v else "fall_transition"][si, li] = abs(
                r.get(f"h{li}", math.nan) - r.get(f"l{li}", math.nan))
    return out


# ---------------------------------------------------------------- leakage
def _states(cell: CellSpec):
    """Leakage states: dicts of input levels (+ 'Q' expected level for sequential)."""
    if not cell.sequential:
        return list(cell.vectors())
    st = []
    others = [p for p in cell.logic_inputs if p not in (cell.clock, cell.data)]
    if others:
        raise NotImplementedError("leakage states with extra logic inputs")
    for ck in (0, 1):
        for d in (0, 1):
            for q in (0, 1):
                transparent = cell.is_latch and (ck == 1) == cell.active_rise
                if transparent and q != d:
                    continue
                st.append({cell.clock: ck, cell.data: d, "__Q": q})
    return st


def _parse_ascii_raw(path: Path) -> dict:
    lines = path.read_text().splitlines()
    nv = int(next(l for l in lines if l.startswith("No. Variables")).split()[-1])
    i = lines.index("Variables:")
    names = [lines[i + 1 + k].split()[1] for k in range(nv)]
    j = lines.index("Values:")
    body = [l.strip() for l in lines[j + 1:] if l.strip()]
    last = body[-nv:]
    vals = [float(last[0].split()[-1])] + [float(x) for x in last[1:]]
    return dict(zip(names, vals))


def leakage(cell: CellSpec, corner: Corner) -> list[dict]:
    """Supply leakage per state, by .op with the state forced and checked.

    Combinational: inputs driven, one instance per vector.  Sequential: a
    transient first writes the state (clock edges), the final node voltages of
    every cell-internal node become .nodeset values of an .op at the final input
    levels, and the .op's Q is checked against the intended state.
    Power = VDD * I(VDD) (input-source currents excluded).
    """
    vdd = corner.vdd
    states = _states(cell)
    nodesets = []
    if cell.sequential:
        insts = []
        T = 1e-9
        s = 0.05e-9
        for i, stt in enumerate(states):
            q, ck, dv = stt["__Q"], stt[cell.clock], stt[cell.data]
            d = Wave(q, vdd)
            # active edge at T captures q (flip-flop) / opening at T passes q (latch)
            edges = [(T, 1)]
            if (ck == 1) == cell.active_rise:  # end with the clock active
                d.to(dv, 2 * T, s)
            else:
                edges.append((2 * T, 0))
                d.to(dv, 3 * T, s)
            insts.append(Inst(i, cell, vdd, {cell.clock: _clock(cell, vdd, edges, s), cell.data: d},
                              note=str(stt)))
        p = _path(cell, corner, "leak_tran")
        raw = p.with_suffix(".raw")
        dk = deck(cell, corner, insts, f"tran 10p 4.1n 4.0n", results=["one"], lets=["one = 1"],
                  post=["set filetype=ascii", f"write {raw.name}"], title="leakage state writer")
        ngspice.run_deck(dk, p)
        final = _parse_ascii_raw(raw)
        for name, val in final.items():
            m = re.fullmatch(r"v\((x\d+\..+)\)", name)
            if m and not m.group(1).startswith("n."):
                nodesets.append(f".nodeset v({m.group(1)})={val:.5g}")
        for i, stt in enumerate(states):
            for pin in (cell.q,):
                nodesets.append(f".nodeset v({pin.lower()}_{i})={final[f'v({pin.lower()}_{i})']:.5g}")
    insts = []
    for i, stt in enumerate(states):
        lv = {k: v for k, v in stt.items() if not k.startswith("__")}
        insts.append(Inst(i, cell, vdd, lv, note=str(stt)))
    lets, res = [], []
    for i in range(len(states)):
        lets.append(f"p{i} = -i(vdd_{i}) * {vdd}")
        res.append(f"p{i}")
        for o in cell.outputs:
            lets.append(f"o{i}_{o.lower()} = v({o.lower()}_{i})")
            res.append(f"o{i}_{o.lower()}")
    dk = deck(cell, corner, insts, "op", lets=lets, results=res, nodesets=nodesets,
              title="leakage", template="op.sp.j2")
    r = ngspice.run_deck(dk, _path(cell, corner, "leak_op"))
    out = []
    for i, stt in enumerate(states):
        row = {"state": {k.replace("__", ""): v for k, v in stt.items()}, "power": r[f"p{i}"]}
        for o in cell.outputs:
            vo = r[f"o{i}_{o.lower()}"]
            row[o] = vo
            if cell.sequential and o == cell.q:
                exp = stt["__Q"]
            elif not cell.sequential:
                exp = int(cell.eval(o, stt))
            else:
                continue
            if abs(vo - vdd * exp) > 0.1 * vdd:
                raise ngspice.SimError(f"{cell.name} leakage state {stt}: {o}={vo:.3g} V, expected {exp}")
        out.append(row)
    return out


# ---------------------------------------------------------------- pin capacitance
def pin_caps(cell: CellSpec, corner: Corner, slew: float = CAP_SLEW) -> dict:
    """Input capacitance = charge drawn from the pin's source over a ramp / VDD (rise, fall)."""
    vdd = corner.vdd
    insts, meas, res = [], [], []
    pins = list(cell.logic_inputs)
    t1, t2 = 0.5e-9, 2.5e-9
    w = full(slew)
    for i, pin in enumerate(pins):
        if cell.sequential:
            lv = {p: 0 for p in cell.logic_inputs}
            lv[cell.clock] = 0 if cell.active_rise else 1
        else:
            lv, _ = sensitize(cell, pin, cell.outputs[0])
            lv = dict(lv or {p: 0 for p in pins if p != pin})
        lv[pin] = Wave(0, vdd).to(1, t1, slew).to(0, t2, slew)
        insts.append(Inst(i, cell, vdd, lv, note=f"cap {pin}"))
        src = f"v{pin.lower()}_{i}"
        meas += [f"qr{i} integ i({src}) from={t1 - w:.6e} to={t1 + w + 0.8e-9:.6e}",
                 f"qf{i} integ i({src}) from={t2 - w:.6e} to={t2 + w + 0.8e-9:.6e}"]
        res += [f"qr{i}", f"qf{i}"]
    dk = deck(cell, corner, insts, _tran(4e-9, 1e-12), meas, res, title="pin capacitance")
    r = ngspice.run_deck(dk, _path(cell, corner, "pincap"))
    return {pin: {"rise": abs(r[f"qr{i}"]) / vdd, "fall": abs(r[f"qf{i}"]) / vdd}
            for i, pin in enumerate(pins)}


# ---------------------------------------------------------------- energy
def energy(cell: CellSpec, corner: Corner) -> dict:
    """Energy per clock cycle from VDD (and from the clock source), sequential cells:
    instance 0 idle (clock runs, data constant), instance 1 data toggles every cycle.
    Combinational cells: energy per input cycle (rise+fall) of each input pin."""
    vdd, P, N, s = corner.vdd, ENERGY_PERIOD, ENERGY_CYCLES, ENERGY_SLEW
    insts, meas, res, lets = [], [], [], []
    t0 = P  # first cycle is initialisation
    if cell.sequential:
        cases = ["idle", "toggle"]
        for i, case in enumerate(cases):
            edges = []
            for k in range(N + 1):
                edges += [(k * P + 0.2e-9 + full(s), 1), (k * P + P / 2 + 0.2e-9 + full(s), 0)]
            ck = _clock(cell, vdd, edges, s)
            d = Wave(0, vdd)
            if case == "toggle":
                for k in range(N + 1):
                    d.to((k + 1) % 2, k * P + 0.75 * P, s)
            insts.append(Inst(i, cell, vdd, {cell.clock: ck, cell.data: d},
                              {o: ENERGY_LOAD for o in cell.outputs}, note=case))
            meas += [f"e{i} integ i(vdd_{i}) from={t0:.6e} to={t0 + (N - 1) * P:.6e}"]
            lets += [f"pck{i} = -v({cell.clock.lower()}_{i}) * i(v{cell.clock.lower()}_{i})"]
            meas += [f"ec{i} integ pck{i} from={t0:.6e} to={t0 + (N - 1) * P:.6e}"]
            res += [f"e{i}", f"ec{i}"]
        names = cases
    else:
        names = []
        for i, pin in enumerate(cell.logic_inputs):
            rest, _ = sensitize(cell, pin, cell.outputs[0])
            wv = Wave(0, vdd)
            for k in range(N + 1):
                wv.to(1, k * P + 0.25 * P, s).to(0, k * P + 0.75 * P, s)
            insts.append(Inst(i, cell, vdd, {pin: wv, **(rest or {})},
                              {o: ENERGY_LOAD for o in cell.outputs}, note=f"toggle {pin}"))
            meas += [f"e{i} integ i(vdd_{i}) from={t0:.6e} to={t0 + (N - 1) * P:.6e}"]
            res += [f"e{i}"]
            names.append(pin)
    dk = TEMPLATES.get_template("tran.sp.j2").render(
        title="energy", corner=corner, netlist=str(sim_netlist(cell)), options=OPTIONS,
        insts=insts, analysis=_tran(N * P + P / 2), meas=[], lets=lets, results=res,
        post=[], nodesets=[])
    # meas on `let` vectors must come after the lets: put all meas in post-analysis order
    dk = dk.replace("\necho", "\n" + "\n".join(f"meas tran {m}" for m in meas) + "\necho", 1)
    r = ngspice.run_deck(dk, _path(cell, corner, "energy"))
    out = {}
    for i, nm in enumerate(names):
        out[nm] = {"vdd_energy": -r[f"e{i}"] * vdd / (N - 1)}
        if f"ec{i}" in r:
            out[nm]["clock_energy"] = r[f"ec{i}"] / (N - 1)
    return out


# ---------------------------------------------------------------- lowest supply
def _vmin_deck(cell, corner, vdds):
    P = VMIN_PERIOD
    s = 0.0966e-9
    insts, meas, res, checks = [], [], [], []
    for i, vdd in enumerate(vdds):
        if cell.sequential:
            pattern = [1, 0, 1, 1, 0, 0, 1]
            d = Wave(0, vdd)
            edges = []
            for k, b in enumerate(pattern):
                t = (k + 1) * P
                d.to(b, t - P / 4, s)
                edges += [(t, 1), (t + P / 2, 0)]
            ck = _clock(cell, vdd, edges, s)
            insts.append(Inst(i, cell, vdd, {cell.clock: ck, cell.data: d}, note=f"vdd {vdd:.4g}"))
            for k, b in enumerate(pattern):
                t = (k + 2) * P - P / 4 - full(s)   # just before the next data change
                checks.append((i, k, cell.q, b, t))
            tstop = (len(pattern) + 1) * P + P / 2
        else:
            vecs = list(cell.vectors())
            waves = {p: Wave(vecs[0][p], vdd) for p in cell.logic_inputs}
            for k, vec in enumerate(vecs):
                for p in cell.logic_inputs:
                    waves[p].to(vec[p], k * P + 0.5e-9, s)
                for o in cell.outputs:
                    checks.append((i, k, o, int(cell.eval(o, vec)), (k + 1) * P - 1e-9))
            insts.append(Inst(i, cell, vdd, waves, note=f"vdd {vdd:.4g}"))
            tstop = len(vecs) * P
    for (i, k, o, b, t) in checks:
        n = f"c{i}_{k}_{o.lower()}"
        meas.append(f"{n} find v({o.lower()}_{i}) at={t:.6e}")
        res.append(n)
    return deck(cell, corner, insts, _tran(tstop, 10e-12), meas, res, title="vmin"), checks


def vmin(cell: CellSpec, corner: Corner, lo=0.1, hi=1.32, rounds=2, n=SEARCH_N) -> dict:
    """Lowest VDD at which the functional pattern passes at corner.temp (clock period
    VMIN_PERIOD); every sampled output within 10 % of its rail."""
    for r_ in range(rounds):
        vs = list(np.linspace(lo, hi, n))
        dk, checks = _vmin_deck(cell, corner, vs)
        r = ngspice.run_deck(dk, _path(cell, corner, "vmin"))
        ok = [True] * len(vs)
        for (i, k, o, b, t) in checks:
            v = r.get(f"c{i}_{k}_{o.lower()}", math.nan)
            if not abs(v - vs[i] * b) < 0.1 * vs[i]:
                ok[i] = False
        if not ok[-1]:
            raise ngspice.SimError(f"{cell.name}: pattern fails even at {hi} V")
        k = len(ok) - 1
        while k > 0 and ok[k - 1]:
            k -= 1
        if k == 0:
            return {"vmin": float(vs[0]), "resolution": 0.0, "note": "passes at the lowest tried"}
        lo, hi = vs[k - 1], vs[k]
    return {"vmin": float(hi), "resolution": float(hi - lo)}
