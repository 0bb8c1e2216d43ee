"""Characterisation benches (batch ngspice, jinja2 decks).

Conventions, the same for every cell (kit or lugate):

* Inputs are ideal sources whose edges have the shape of a real driver's
  output (a kit sg13g2_inv_1 driving 30 fF, simulated per corner, see
  driver_shape), scaled in time so that the 20-80 % time is the slew ``s``, the
  convention of the kit Liberty (slew_lower/upper_threshold_pct 20/80,
  slew_derate_from_library 1); Liberty index values are used as they are.
  The edge runs from 0.8 s before its 50 % point to at most 2.4 s after it.
* Delays at 50 % of VDD in and out; output slews 20-80 % of VDD.
* Loads are ideal capacitors to ground on the measured output; other outputs
  are unloaded.
* Pin capacitance: charge drawn from the pin's source while its own edge goes
  from 20 % to 80 % of VDD, / 0.6 VDD; outputs loaded with 23.4 fF (pin_caps).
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
  The constraint is found by a search down to SEARCH_RES that reports the
  passing end (:func:`search`).
* Serial decks (issue 15): one ngspice process reads the cell once and runs
  one transient per run, each run setting its sources and loads by ``alter``
  (:func:`serial`, ngspice.run_serial); a search round, a row of a delay
  table, the supplies of a vmin round are each one such deck.  Searches
  estimate the boundary from the delay excess; the points of a setup/hold
  table start from their neighbours' prediction (:func:`constraint_table`).
  ``legacy=True`` gives the harness before (one deck per simulation), kept for
  the side-by-side benchmark (`make bench-char`, lugate.char.speed).
"""
from __future__ import annotations

import itertools
import math
import os
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from lugate import parallel
from lugate.flows import ngspice
from lugate.char.cells import CellSpec, Corner

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

REPO = Path(__file__).resolve().parents[3]
WORK = REPO / "build" / "char"
PUSHOUT = 0.10          # constraint criterion: clk->Q (or D->Q) push-out allowed
GLITCH = 0.10           # latch-hold criterion: allowed excursion, fraction of VDD
SEARCH_N = 8            # supply values per vmin round (3 rounds: 2.2 mV over 0.1-1.32 V)
SEARCH_RES = 1e-12      # constraint searches stop once the interval is below this (s)
OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7"
CONSTRAINT_LOAD = 0.0234e-12   # F, load on Q during constraint / mpw searches
CONSTRAINT_DSLEW = 0.0966e-9   # s, data slew for mpw searches (data is not timed there)
CAP_SLEW = 0.0966e-9           # s, input slew for pin-capacitance measurement
ENERGY_LOAD = 0.001e-12        # F, output load for the energy benches
ENERGY_SLEW = 0.0966e-9
ENERGY_PERIOD = 5e-9
ENERGY_CYCLES = 5     # the first is initialisation; the 4 counted ones hold as many captures of
                      # a 1 as of a 0 when D toggles (3 counted weighed one kind twice: 44.8 fJ
                      # against 49.5 fJ on lu_dff_sg_x1, whose two captures cost 35 and 64 fJ)
ENERGY_STEP = 10e-12  # max step of the energy decks (was 2 ps: see reports/bench_char.md)
STATE_T = 0.6e-9      # edge spacing of the state-writer decks (was 1 ns; the states only
                      # seed .nodeset, every deck then solves its own DC point)
VMIN_PERIOD = 20e-9
VMIN_STEP = 100e-12   # max step of the vmin decks: 10 ps and 100 ps give the same pass/fail at
                      # 0.528 / 0.534 V on dfrbp_1 (tt 27 C), 10x less CPU


def full(s: float) -> float:
    """Time unit of the bench timelines for an edge of 20-80 % slew `s`: s / 0.6 (a
    linear 0-100 % ramp).  A driver-shaped edge starts EDGE_PRE * s (< full(s) / 2)
    before its 50 % point and ends at most EDGE_POST * s after it."""
    return s / 0.6


# ---------------------------------------------------------------- input waveform
# Every input edge has the shape of a kit inverter's output (sg13g2_inv_1, pre-layout
# kit netlist, DRIVER_LOAD on its output, driven by a 10 ps ramp), simulated once per
# corner and scaled in time so that its 20-80 % time equals the requested slew.  An
# ideal linear ramp of the same 20-80 % slew reaches the rail sooner (the real edge has
# a long tail above 80 %): against the kit Liberty it gave 8-13 % too short delays at
# slew 0.0966 ns and 23.4-108 fF, and the kit's delays are reproduced with a real
# driver (reports/calibration.md).
DRIVER_CELL = "sg13g2_inv_1"
DRIVER_LOAD = 30e-15          # F; the normalised shape hardly depends on it
EDGE_LEVELS = (0.005, 0.03, 0.07, 0.13, 0.2, 0.35, 0.5, 0.65, 0.8, 0.87, 0.93, 0.97, 0.995)
EDGE_PRE, EDGE_POST = 0.8, 2.4   # edge extent before / after its 50 % point, in slews
                                 # (the tail is cut at 99.5 % or EDGE_POST, whichever first)
_shape_cache: dict = {}
_shape_lock = threading.Lock()


def driver_shape(corner: Corner) -> dict:
    """{"rise": [(tau, f)], "fall": [...]}: progress f (0..1) of an edge at time
    t50 + tau * slew, from the kit driver at this corner (cached per corner)."""
    with _shape_lock:
        if corner in _shape_cache:
            return _shape_cache[corner]
        vdd = corner.vdd
        net = (ngspice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice")
        p = _path_tag("driver", corner, "driver_shape")
        raw = p.with_suffix(".txt")
        dk = "\n".join([
            f"* lugate.char driver waveform ({DRIVER_CELL}, {DRIVER_LOAD:.3e} F)",
            f".lib cornerMOSlv.lib {corner.lib}", f".include {net}", f".temp {corner.temp}",
            f".option {OPTIONS}", f"VDD vdd 0 DC {vdd}",
            f"VS s 0 PWL(0 0 0.2n 0 0.21n {vdd} 3n {vdd} 3.01n 0)",
            f"X0 a s vdd 0 {DRIVER_CELL}", f"CD a 0 {DRIVER_LOAD:.4e}",
            ".control", "set noaskquit", "tran 0.5p 6n", f"wrdata {raw.name} v(a)",
            'echo "@@RES ok 1"', ".endc", ".end", ""])
        ngspice.run_deck(dk, p)
        d = np.loadtxt(raw)
        t, v = d[:, 0], d[:, 1] / vdd
        out = {}
        for lo, hi, edge in ((0.1e-9, 2.9e-9, "fall"), (2.9e-9, 5.9e-9, "rise")):
            m = (t > lo) & (t < hi)
            tt = t[m]
            prog = np.maximum.accumulate(1 - v[m] if edge == "fall" else v[m])
            t20, t50, t80 = (float(np.interp(x, prog, tt)) for x in (0.2, 0.5, 0.8))
            sl = t80 - t20
            pts = [(max(-EDGE_PRE, (float(np.interp(f, prog, tt)) - t50) / sl), f)
                   for f in EDGE_LEVELS]
            pts = [(tau, f) for tau, f in pts if tau < EDGE_POST]
            pts = [(-EDGE_PRE, 0.0)] + pts[1:] + [(min(EDGE_POST, pts[-1][0] + 0.3), 1.0)]
            if pts[1][0] <= pts[0][0]:
                pts = pts[:1] + pts[2:]
            out[edge] = pts
        _shape_cache[corner] = out
        return out


def _path_tag(name, corner, what):
    return WORK / name / corner.tag / f"{what}_{os.getpid()}_{next(_ids)}.sp"


# ---------------------------------------------------------------- waveforms
class Wave:
    """Piecewise-linear logic waveform built from 50 %-crossing events.

    Edges have the driver shape (driver_shape) when one is given to pwl(), else
    they are linear ramps over full(s) (20-80 % = s either way).  An edge that
    starts before the previous one has ended starts from the voltage reached.
    Events are kept in the order given, which must be the order in time: two at the same
    50 % time are a pulse of width 0 (the second edge cuts the first at its start), not the
    two edges in the order of their levels (a sort by (time, level) made a rising-then-falling
    clock pulse of width 0 a clock that rises and stays: issue 61)."""

    def __init__(self, level: int, vdd: float):
        self.level, self.vdd, self.ev = level, vdd, []

    def to(self, level: int, t50: float, slew: float) -> "Wave":
        if self.ev and t50 < self.ev[-1][0]:
            raise ValueError(f"Wave.to: t50 {t50:.6e} s comes before the previous event's "
                             f"{self.ev[-1][0]:.6e} s (events must be given in time order)")
        cur = self.ev[-1][1] if self.ev else self.level
        if level != cur:
            self.ev.append((t50, level, slew))
        return self

    def pwl(self, shape: dict | None = None, always: bool = False) -> str:
        """The source value: ``PWL(...)``, or ``DC v`` for a wave without events (``always``:
        ``PWL(0 v)`` then, so that a serial deck can alter it to a moving wave)."""
        vdd = self.vdd
        if not self.ev:
            return f"PWL(0 {vdd * self.level:.6g})" if always else f"DC {vdd * self.level:.6g}"
        pts = [(0.0, vdd * self.level)]
        for t50, l, s in self.ev:
            if shape is None:
                edge = [(-0.5 / 0.6, 0.0), (0.5 / 0.6, 1.0)]
            else:
                edge = shape["rise" if l else "fall"]
            target = vdd * l
            ts = t50 + edge[0][0] * s
            if pts[-1][0] > ts:           # previous edge not finished: cut it at ts
                while len(pts) > 1 and pts[-2][0] >= ts:
                    pts.pop()
                if len(pts) > 1:
                    (ta, va), (tb, vb) = pts[-2], pts[-1]
                    pts[-1] = (ts, va + (vb - va) * (ts - ta) / (tb - ta))
            v0 = pts[-1][1]
            if ts > pts[-1][0]:
                pts.append((ts, v0))
            for tau, f in edge[1:]:
                pts.append((max(t50 + tau * s, pts[-1][0] + 1e-15), v0 + (target - v0) * f))
        return "PWL(" + " ".join(f"{t:.6e} {x:.6g}" for t, x in pts) + ")"


@dataclass
class Inst:
    """One cell instance with its own supply, sources and loads."""
    i: int
    cell: CellSpec
    vdd: float
    waves: dict                      # pin -> Wave or int level
    loads: dict = field(default_factory=dict)   # pin -> F
    note: str = ""
    shape: dict | None = None        # edge shape (driver_shape), set by deck()
    always_pwl: bool = False         # waves without events as PWL too (serial decks alter them)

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
            src = (w.pwl(self.shape, self.always_pwl) if isinstance(w, Wave)
                   else f"DC {self.vdd * w:.6g}")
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
    p = parallel.update(WORK / "nets" / f"{cell.subckt}_{key}.sp",
                        Path(cell.netlist).read_text().replace("\\$", "n_"))
    _net_cache[key] = p
    return p


def deck(cell, corner, insts, analysis, meas=(), results=(), lets=(), post=(),
         nodesets=(), title="", template="tran.sp.j2") -> str:
    shape = driver_shape(corner)
    for inst in insts:
        inst.shape = shape
    return TEMPLATES.get_template(template).render(
        title=title, corner=corner, netlist=str(sim_netlist(cell)), options=OPTIONS,
        insts=insts, analysis=analysis, meas=list(meas), results=list(results),
        lets=list(lets), post=list(post), nodesets=list(nodesets))


def _alters(insts: list) -> list[str]:
    """``alter`` lines giving a circuit built from instances of the same shape the sources
    and loads of ``insts`` (supplies, input sources, load capacitors)."""
    out = []
    for inst in insts:
        for line in inst.lines:
            f = line.split(maxsplit=3)
            name = f[0].lower()
            if name[0] == "v":
                val = f[3]
                if val.startswith("PWL("):
                    out.append(f"alter @{name}[pwl] = [ {val[4:-1]} ]")
                elif val.startswith("DC "):
                    out.append(f"alter {name} dc = {val[3:]}")
                else:
                    raise ValueError(f"serial deck: cannot alter source {line!r}")
            elif name[0] == "c":
                out.append(f"alter {name} = {f[3]}")
    return out


def _shape_of(insts: list) -> list[tuple]:
    """What a serial deck cannot alter between runs: element names, nodes, source kinds."""
    return [tuple(l.split()[:3] + [l.split()[3][:3] if l[0] == "V" else ""]) for i in insts
            for l in i.lines]


def serial(cell, corner, runs: list[dict], nodesets=(), title="", path: Path | None = None,
           what: str = "serial") -> list[dict]:
    """Run several simulations of one cell in one ngspice process (ngspice.run_serial): the
    circuit is built from the first run's instances, every run sets its own sources and loads
    with ``alter`` and has its own transient and measures.

    runs: [{"insts": [Inst], "tstop": s, "tmax": s, "meas": [...], "results": [...],
    "lets": [...], "post": [...]}]; every run's instances must have the first run's shape
    (elements, nodes, DC or PWL sources), and the runs share the circuit's .nodeset lines.
    Returns each run's results, in order."""
    shape = driver_shape(corner)
    for r in runs:
        for inst in r["insts"]:
            inst.shape = shape
            inst.always_pwl = True
    first = _shape_of(runs[0]["insts"])
    for r in runs[1:]:
        if _shape_of(r["insts"]) != first:
            raise ValueError(f"{cell.name}: serial deck runs of different shape ({title})")
    circuit = TEMPLATES.get_template("circuit.sp.j2").render(
        title=title, corner=corner, netlist=str(sim_netlist(cell)), options=OPTIONS,
        insts=runs[0]["insts"], nodesets=list(nodesets))
    ctl = []
    for r in runs:
        ctl.append({"alter": _alters(r["insts"]),
                    "analysis": (f"tran {r['tmax']:.3e} {r['tstop']:.6e} 0 {r['tmax']:.3e}"
                                 if "tstop" in r else r["analysis"]),
                    "meas": [f"meas tran {m}" for m in r.get("meas", ())],
                    "lets": [f"let {x}" for x in r.get("lets", ())],
                    "results": list(r.get("results", ())), "post": list(r.get("post", ()))})
    return ngspice.run_serial(circuit, ctl, path or _path(cell, corner, what))


TMAX_LO, TMAX_HI = 1e-12, 20e-12   # s: max internal step of the serial transients
OUT_EDGE, OUT_EDGE_PER_F = 15e-12, 4e-12 / 1e-15   # s, s/F: output edge guess for tmax
OUT_STEPS = 10
# combinational tables: the second edge of a run comes this long per farad of load after the
# first (plus 0.5 ns and two input ramps), and the output must by then be within COMB_SETTLED
# x VDD of its rail (checked, SimError otherwise).  15 ns/pF left lu_cinv_x1, the latches' D->Q
# and lu_icg_x1 at ss short of their rail at 0.3 pF, and their second edge 19-26 % fast
# (issue 48, tests/test_liberty_arcs.py at the full grid's corners)
COMB_SETTLE_PER_F = 100e-9 / 1e-12
COMB_SETTLED = 0.02


def tmax(*slews, load: float | None = None) -> float:
    """Max internal step of a serial-deck transient whose timed input edges have these 20-80 %
    slews and whose timed output drives ``load``: a 25th of the fastest of those edges and of
    the output's own edge (taken as OUT_EDGE + OUT_EDGE_PER_F * load, about a x1 cell's), within
    TMAX_LO..TMAX_HI.  (The legacy path's sequential decks step at most SEQ_STEP = 10 ps, its
    combinational ones 2 ps; the comparison is in reports/bench_char.md.)"""
    edges = [x / 25 for x in slews]
    if load is not None:
        edges.append((OUT_EDGE + OUT_EDGE_PER_F * load) / OUT_STEPS)
    return min(TMAX_HI, max(TMAX_LO, min(edges)))


_ids = itertools.count()


def _path(cell, corner, what: str) -> Path:
    """A fresh deck path (each deck its own file, safe across threads)."""
    return WORK / cell.name / corner.tag / f"{what}_{os.getpid()}_{next(_ids)}.sp"


def _tran(tstop: float, res: float = 2e-12) -> str:
    return f"tran {res:.3e} {tstop:.6e}"


# ---------------------------------------------------------------- combinational
def sensitize_all(cell: CellSpec, pin: str, out: str) -> list:
    """[(other-input levels, positive_unate)] for every vector of the other inputs that makes
    `out` follow `pin`, in the order of ``cell.vectors()``."""
    others = [p for p in cell.logic_inputs if p != pin]
    found = []
    for vec in cell.vectors():
        if vec[pin] != 0:
            continue
        lo = cell.eval(out, vec)
        hi = cell.eval(out, {**vec, pin: 1})
        if lo != hi:
            found.append(({p: vec[p] for p in others}, hi))
    return found


def sensitize(cell: CellSpec, pin: str, out: str):
    """(other-input levels, positive_unate) for the first vector that makes `out` follow `pin`."""
    found = sensitize_all(cell, pin, out)
    return found[0] if found else (None, None)


def comb_tables(cell: CellSpec, corner: Corner, slews, loads, pins=None,
                legacy: bool = False) -> dict:
    """Delay and output slew over slew x load for every input->output arc.

    One serial deck per (arc, input slew) holds the row of loads, one transient per load,
    each as long as its load needs (``legacy``: one deck per row, the loads as parallel
    instances of one transient as long as the largest load needs).
    Every state of the other inputs in which the output follows the input is run (lu_aoi21's
    B1: three), and each entry is the largest over those states: the Liberty has one table for
    all states, and the slowest state is the one it must not undercut (the first state alone
    gave B1->Y cell_rise 17-36 % short of the slowest state's at the three corners).
    Returns {(pin, out): {"sense", "cell_rise", "cell_fall", "rise_transition",
    "fall_transition"}} with arrays [slew][load] in seconds.
    """
    vdd = corner.vdd
    jobs, keys = [], []
    for out in cell.outputs:
        for pin in (pins or cell.logic_inputs):
            states = sensitize_all(cell, pin, out)
            if len({pos for _, pos in states}) > 1:
                raise ValueError(f"{cell.name} {pin}->{out}: the output follows the input in "
                                 "both senses (a binate arc): one table cannot describe it")
            for ri, (rest, pos) in enumerate(states):
                _comb_rows(cell, corner, slews, loads, legacy, pin, out, ri, rest, pos, jobs, keys)
    results = [r for part in parallel_calls(jobs) for r in part]
    per_state = {}
    for (out, pin, ri, si, li, ii, pos, t1, t2), r in zip(keys, results):
        pre, rail = r.get(f"p{ii}", math.nan), vdd if pos else 0.0
        if not abs(pre - rail) <= COMB_SETTLED * vdd:
            raise ngspice.SimError(
                f"{cell.name} {pin}->{out} at {corner.name}, slew {slews[si]:.4g} s, load "
                f"{loads[li]:.4g} F: the output was at {pre:.4g} V before the second edge, not "
                f"within {COMB_SETTLED:.0%} of VDD of {rail:g} V (COMB_SETTLE_PER_F too short)")
        t = per_state.setdefault((pin, out, ri), {
            "sense": "positive_unate" if pos else "negative_unate",
            **{k: np.full((len(slews), len(loads)), np.nan)
               for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}})
        for tag, t0, first in (("a", t1, True), ("b", t2, False)):
            rising = (first == pos)
            d = r.get(f"{tag}m{ii}", math.nan) - t0
            sl = abs(r.get(f"{tag}h{ii}", math.nan) - r.get(f"{tag}l{ii}", math.nan))
            t["cell_rise" if rising else "cell_fall"][si, li] = d
            t["rise_transition" if rising else "fall_transition"][si, li] = sl
    return worst_over_states(per_state)


def worst_over_states(per_state: dict) -> dict:
    """{(pin, out): tables} from {(pin, out, state index): tables}: each entry the largest over
    the states (NaN if any state's is NaN: an unmeasured state is never passed over)."""
    tabs = {}
    for (pin, out, _), t in sorted(per_state.items(), key=lambda kv: kv[0][2]):
        if (pin, out) not in tabs:
            tabs[(pin, out)] = {k: (v.copy() if isinstance(v, np.ndarray) else v) for k, v in t.items()}
            continue
        for k, v in t.items():
            if isinstance(v, np.ndarray):
                tabs[(pin, out)][k] = np.maximum(tabs[(pin, out)][k], v)
    return tabs


def _comb_rows(cell, corner, slews, loads, legacy, pin, out, ri, rest, pos, jobs, keys):
    """The decks of one (input, output, state of the other inputs): one per input slew."""
    vdd = corner.vdd
    for si, s in enumerate(slews):
        w = full(s)
        e1, e2 = ("rise", "fall") if pos else ("fall", "rise")
        rows = []
        for li, cl in enumerate(loads):
            lset = [cl] if not legacy else loads
            settle = 0.5e-9 + 2 * w + COMB_SETTLE_PER_F * max(lset)
            t1 = 0.2e-9 + w / 2
            t2 = t1 + settle
            ii = li if legacy else 0
            wv = Wave(0, vdd).to(1, t1, s).to(0, t2, s)
            inst = Inst(ii, cell, vdd, {pin: wv, **rest}, {out: cl},
                        note=f"{pin}->{out} slew {s:.4g} load {cl:.4g}")
            o = f"v({out.lower()}_{ii})"
            meas, res = [], []
            for tag, tt, e in (("a", t1 - w / 2, e1), ("b", t2 - w / 2, e2)):
                for lvl, nm in ((0.5, "m"), (0.2, "l"), (0.8, "h")):
                    n = f"{tag}{nm}{ii}"
                    meas.append(f"{n} when {o}={vdd * lvl:.6g} {e}=1 td={tt:.6e}")
                    res.append(n)
            meas.append(f"p{ii} find {o} at={t2 - w:.6e}")     # settled before the 2nd edge
            res.append(f"p{ii}")
            rows.append(dict(insts=[inst], tstop=t2 + settle, meas=meas, results=res,
                             tmax=tmax(s, load=cl)))
            keys.append((out, pin, ri, si, li, ii, pos, t1, t2))
        if legacy:
            d = deck(cell, corner, [r["insts"][0] for r in rows], _tran(rows[0]["tstop"]),
                     [m for r in rows for m in r["meas"]],
                     [x for r in rows for x in r["results"]],
                     title=f"comb {pin}->{out} slew {s}")
            jobs.append(lambda d=d, pin=pin, out=out, si=si, n=len(rows): [ngspice.run_deck(
                d, _path(cell, corner, f"comb_{pin}_{out}_s{si}"))] * n)
        else:
            jobs.append(lambda rows=rows, pin=pin, out=out, si=si: serial(
                cell, corner, rows, title=f"comb {pin}->{out} slew index {si}",
                what=f"comb_{pin}_{out}_r{ri}_s{si}"))


# ---------------------------------------------------------------- sequential timeline
@dataclass
class SeqTiming:
    """Time scales of one sequential experiment (see module doc)."""
    ck_slew: float
    d_slew: float
    load: float

    @property
    def H(self) -> float:
        """Relaxed offset (setup/mpw) and latch open phase; 2*relaxed hold offset."""
        return max(1.5e-9, 3 * (full(self.ck_slew) + full(self.d_slew))) + 20e-9 * self.load / 1e-12

    @property
    def tail(self) -> float:
        """Simulated time kept after the last input event (output settles, stays)."""
        # driver-shaped edges end <= 2.4 slews after their 50 % point: inside this for
        # every slew up to 2.5 ns
        return full(self.ck_slew) + full(self.d_slew) + 1.0e-9 + 20e-9 * self.load / 1e-12


T_START = 0.1e-9   # earliest start of an input ramp in a sequential deck


def _clock(cell: CellSpec, vdd: float, edges, slew, init: int = 0) -> Wave:
    """Clock wave from abstract (t50, level) edges; inverted for active-low kinds."""
    inv = not cell.active_rise
    w = Wave(1 - init if inv else init, vdd)
    for t, lvl in edges:
        w.to(1 - lvl if inv else lvl, t, slew)
    return w


# ---- initial states: written once per cell and corner, then given as .nodeset
_state_cache: dict = {}
_state_lock = threading.Lock()


def _states(cell: CellSpec):
    """Stored states: dicts of input levels (+ '__Q', the stored value) for sequential cells."""
    if not cell.sequential:
        return list(cell.vectors())
    st = []
    others = [p for p in cell.logic_inputs if p not in (cell.clock, cell.data)]
    if others:
        raise NotImplementedError("states with extra logic inputs")
    for ck in (0, 1):
        for d in (0, 1):
            for q in (0, 1):
                transparent = cell.is_latch and (ck == 1) == cell.active_rise
                if transparent and q != d:
                    continue
                st.append({cell.clock: ck, cell.data: d, "__Q": q})
    return st


def state_voltages(cell: CellSpec, corner: Corner) -> dict:
    """{(clock pin level, d, q): {node: V}} for every stored state of a sequential cell.

    One transient per state (clock edges capture q, then the inputs move
    to their final levels); the last time point gives every cell-internal node
    ("x.<name>") and every output ("out:<PIN>").  Cached per netlist and corner.
    """
    key = (cell.key(), corner)
    with _state_lock:
        ent = _state_cache.setdefault(key, [threading.Lock(), None])
    with ent[0]:
        if ent[1] is not None:
            return ent[1]
        vdd = corner.vdd
        states = _states(cell)
        insts = []
        T, s = STATE_T, 0.05e-9
        for i, stt in enumerate(states):
            q, ck, dv = stt["__Q"], stt[cell.clock], stt[cell.data]
            d = Wave(q, vdd)
            edges = [(T, 1)]        # active edge at T captures q (latch: opening passes q)
            if (ck == 1) == cell.active_rise:   # end with the clock active (ck: pin level)
                d.to(dv, 2 * T, s)
            else:
                edges.append((2 * T, 0))
                d.to(dv, 3 * T, s)
            insts.append(Inst(i, cell, vdd, {cell.clock: _clock(cell, vdd, edges, s), cell.data: d},
                              note=str(stt)))
        jobs, raws = [], []
        for i, inst in enumerate(insts):   # one deck per state, in parallel
            p = _path(cell, corner, "state_writer")
            raws.append(p.with_suffix(".raw"))
            jobs.append((deck(cell, corner, [inst], f"tran 10p {4 * T + 0.1e-9:.4e} {4 * T:.4e}", results=["one"],
                              lets=["one = 1"], post=["set filetype=ascii", f"write {raws[-1].name}"],
                              title="state writer"), p))
        ngspice.run_many(jobs)
        final = {}
        for raw in raws:
            final.update(_parse_ascii_raw(raw))
        out = {}
        for i, stt in enumerate(states):
            nodes = {"x." + k: v for k, v in instance_nodes(final, i).items()}
            for o in cell.outputs:
                nodes["out:" + o] = final[f"v({o.lower()}_{i})"]
            qv = nodes["out:" + cell.q]
            if abs(qv - vdd * stt["__Q"]) > 0.1 * vdd:
                raise ngspice.SimError(f"{cell.name}: state writer missed {stt} (Q={qv:.3g} V)")
            out[(stt[cell.clock], stt[cell.data], stt["__Q"])] = nodes
        ent[1] = out
        return out


def instance_nodes(final: dict, i: int) -> dict:
    """{node: V} of instance i's cell-internal nodes, from a parsed ASCII raw file's values."""
    out = {}
    for name, val in final.items():
        m = re.fullmatch(rf"v\(x{i}\.(.+)\)", name)
        if m:
            out[m.group(1)] = val
    return out


def _nodesets(cell: CellSpec, nodes: dict, i: int) -> list[str]:
    """.nodeset lines putting instance i into a stored state (from state_voltages)."""
    out = []
    for k, v in nodes.items():
        if k.startswith("x."):
            out.append(f".nodeset v(x{i}.{k[2:]})={v:.5g}")
        else:
            out.append(f".nodeset v({k[4:].lower()}_{i})={v:.5g}")
    return out


def _seq_plan(cell, tm: SeqTiming, exp: str, v: int, x: float):
    """Timeline of one sequential experiment, starting from a stored state.

    exp: "setup" (x = setup time), "hold" (x = hold time), "mpw_hi"/"mpw_lo"
    (x = pulse width), "ckq" (data settled long before: the reference instance).
    v: value captured.  The cell starts (t=0, .op with .nodeset) in the stored
    state of the previous capture (clock active, Q = D = 1-v); the clock's
    closing edge comes H before the next active edge tB and the data moves to v
    at the same distance before tB as in a full-cycle bench.  Only the cycle
    before (initial capture) is left out.  A DC start closer to tB leaves weakly
    held internal nodes elsewhere (dfrbp_1 hold moved 12 ps, setup 2 ps).
    Returns dict(state=(ck, d, q), ck=[(t50, level)], d=[(t50, level)], ref, end, glitch).
    """
    sc, sd = full(tm.ck_slew) / 2, full(tm.d_slew) / 2
    H, tail, t0 = tm.H, tm.tail, T_START
    latch = cell.is_latch
    glitch = None
    if exp == "ckq_open":
        # latch clock->Q (Liberty GATE->Q): data moves while the latch is closed, Q
        # follows at the opening edge tB.  ("ckq" of a latch is D->Q while transparent,
        # the reference of its setup search.)
        if not latch:
            raise ValueError("ckq_open is defined for latches only")
        tB = t0 + max(sc, sd + H / 2)
        ck, dev, state = [(tB, 1)], [(tB - H / 2, v)], (0, 1 - v, 1 - v)
        ref, end = tB, tB + tail
    elif exp in ("setup", "ckq"):
        if latch:
            if exp == "ckq":
                x = H / 2
            # open at tB, close at tC = tB + H, data at tC - x
            tB = t0 + max(sc, sd - (H - x))
            tC = tB + H
            td = tC - x
            ck, dev, state = [(tB, 1), (tC, 0)], [(td, v)], (0, 1 - v, 1 - v)
            ref, end = max(tB, td), tC + max(0.0, -x) + tail
        elif exp == "ckq":     # data moved H before the edge (the recent history matters)
            tB = t0 + max(sc, sd + H)
            ck, dev, state = [(tB, 1)], [(tB - H, v)], (0, 1 - v, 1 - v)
            ref, end = tB, tB + tail
        else:
            tB = t0 + max(sc, sd + x)
            ck, dev, state = [(tB, 1)], [(tB - x, v)], (0, 1 - v, 1 - v)
            ref, end = tB, tB + max(0.0, -x) + tail
    elif exp == "hold":
        # data moves to v H/2 before the capture edge, as after a full clock cycle: starting
        # from a DC state with data already at v changes weakly held internal nodes (the
        # hold of dfrbp_1 moved by 12 ps)
        tB = t0 + max(sc, sd - x, sd + H / 2)
        state = (0, 1 - v, 1 - v)
        if latch:
            tC = tB + H
            ck, dev = [(tB, 1), (tC, 0)], [(tB - H / 2, v), (tC + x, 1 - v)]
            ref, end = tB, tC + max(0.0, x) + tail
            glitch = (tB + H / 2, end)
        else:
            ck, dev = [(tB, 1)], [(tB - H / 2, v), (tB + x, 1 - v)]
            ref, end = tB, tB + max(0.0, x) + tail
    elif exp == "mpw_hi":
        tB = t0 + max(sc, sd + H / 2)
        ck, dev, state = [(tB, 1), (tB + x, 0)], [(tB - H / 2, v)], (0, 1 - v, 1 - v)
        ref, end = tB, tB + x + tail
    elif exp == "mpw_lo":
        if latch:
            raise ValueError("mpw_lo is defined for flip-flops only")
        t1 = t0 + max(sc, sd + H / 2)
        ck, dev, state = [(t1, 0), (t1 + x, 1)], [(t1 - H / 2, v)], (1, 1 - v, 1 - v)
        ref, end = t1 + x, t1 + x + tail
    else:
        raise ValueError(exp)
    if exp != "mpw_lo":
        # the previous cycle's closing (inactive-going) clock edge H before tB is simulated
        # too: a DC start right before tB moved dfrbp_1 setup by 2 ps
        state = (1, state[1], state[2])
        ck = [(tB - H, 0)] + ck
        shift = max(0.0, t0 + sc - (tB - H))
        if shift:
            ck = [(t + shift, l) for t, l in ck]
            dev = [(t + shift, l) for t, l in dev]
            ref, end = ref + shift, end + shift
            glitch = None if glitch is None else (glitch[0] + shift, glitch[1] + shift)
    return dict(state=state, ck=ck, d=dev, ref=ref, end=end, glitch=glitch)


def _seq_inst(cell, corner, i, tm: SeqTiming, exp: str, v: int, x: float, load=None):
    """(Inst, plan, nodeset lines) of one sequential instance (see _seq_plan)."""
    vdd = corner.vdd
    pl = _seq_plan(cell, tm, exp, v, x)
    ck0, d0, _ = pl["state"]
    ck = _clock(cell, vdd, pl["ck"], tm.ck_slew, init=ck0)
    d = Wave(d0, vdd)
    for t, lvl in pl["d"]:
        d.to(lvl, t, tm.d_slew)
    inst = Inst(i, cell, vdd, {cell.clock: ck, cell.data: d},
                {cell.q: tm.load if load is None else load}, note=f"{exp} v={v} x={x:.4g}")
    st = pl["state"]
    ckpin = st[0] if cell.active_rise else 1 - st[0]
    ns = _nodesets(cell, state_voltages(cell, corner)[(ckpin, st[1], st[2])], i)
    return inst, pl, ns


def _init_meas(cell, i, pl):
    """meas of Q just after t=0, to check the stored state was taken."""
    return f"qi{i} find v({cell.q.lower()}_{i}) at={T_START / 2:.6e}"


def _check_init(cell, r, i, pl, vdd):
    q = r.get(f"qi{i}", math.nan)
    want = pl["state"][2]
    if not abs(q - vdd * want) < 0.1 * vdd:
        raise ngspice.SimError(f"{cell.name}: initial state {pl['state']} not taken (Q={q:.3g} V)")


SEQ_STEP = 10e-12   # print step (= max internal step) of sequential decks; 10p vs 1p agree to 0.5 ps


def _seq_probe(cell, corner, tm, exp, v, x):
    """(Inst, meas, results, plan, nodesets) of one offset x (x None: the relaxed instance)."""
    vdd = corner.vdd
    relaxed_exp = {"setup": "ckq", "hold": "hold", "mpw_hi": "mpw_hi", "mpw_lo": "mpw_lo",
                   "ckq": "ckq"}[exp]
    relaxed_x = {"setup": 0.0, "hold": tm.H / 2, "mpw_hi": tm.H, "mpw_lo": tm.H, "ckq": 0.0}[exp]
    e, xx = (relaxed_exp, relaxed_x) if x is None else (exp, x)
    inst, pl, ns = _seq_inst(cell, corner, 0, tm, e, v, xx)
    ref, end, glitch = pl["ref"], pl["end"], pl["glitch"]
    q = f"v({cell.q.lower()}_0)"
    edge = "rise" if v else "fall"
    win0 = (ref - full(max(tm.ck_slew, tm.d_slew))) if glitch is None else glitch[0]
    meas = [f"tq when {q}={vdd / 2:.6g} {edge}=1 td={max(win0, 0):.6e}",
            f"qf find {q} at={end * 0.999:.6e}", _init_meas(cell, 0, pl)]
    res = ["tq", "qf", "qi0"]
    if glitch is not None:
        meas += [f"qmax max {q} from={glitch[0]:.6e} to={glitch[1]:.6e}",
                 f"qmin min {q} from={glitch[0]:.6e} to={glitch[1]:.6e}"]
        res += ["qmax", "qmin"]
    return inst, meas, res, pl, ns


def _seq_deck(cell, corner, tm, exp, v, x, title):
    """Single-instance deck for one offset x (x None: the relaxed instance); legacy path."""
    inst, meas, res, pl, ns = _seq_probe(cell, corner, tm, exp, v, x)
    dk = deck(cell, corner, [inst], _tran(pl["end"], SEQ_STEP), meas, res, nodesets=ns, title=title)
    return dk, pl


def _judge(cell, r, pl, vdd, v):
    """(passed ignoring push-out, delay from the reference event); a glitch-judged plan (a
    latch's hold) gives (passed, NaN)."""
    return _judge_dev(cell, r, pl, vdd, v)[:2]


def _judge_dev(cell, r, pl, vdd, v):
    """:func:`_judge` and the largest excursion of Q from v over the glitch window, in VDD
    (NaN where the plan has none)."""
    _check_init(cell, r, 0, pl, vdd)
    ref, glitch = pl["ref"], pl["glitch"]
    ok_final = abs(r.get("qf", math.nan) - vdd * v) < GLITCH * vdd
    if glitch is not None:
        dev = max(abs(r.get("qmax", math.nan) - vdd * v), abs(r.get("qmin", math.nan) - vdd * v))
        return bool(ok_final and dev < GLITCH * vdd), math.nan, dev / vdd
    dly = r.get("tq", math.nan) - ref
    return bool(ok_final and not math.isnan(dly)), dly, math.nan


def _glitch_u(dev: float) -> float:
    """u of a glitch-judged offset: log(excursion / GLITCH) (pass: u < 0); NaN below
    EXCESS_MIN of VDD (no excursion: nothing to tell)."""
    return math.log(dev / GLITCH) if math.isfinite(dev) and dev > EXCESS_MIN * 10 else math.nan


# searches running now (for the number of offsets per round, see search())
_active = [0]
_active_lock = threading.Lock()
SEARCH_KMAX = 8
SEARCH_STATS: list = []   # (cell, tag, rounds, simulations) per finished search


def _per_round(n):
    if n:
        return n
    with _active_lock:
        a = max(1, _active[0])
    return max(1, min(SEARCH_KMAX, parallel.jobs() // a))


def _pick(lo, hi, g_lo, g_hi, k, res, g_next=None):
    """Offsets to simulate next inside (lo, hi).

    g = log(delay / allowed delay) (pass: g <= 0; +inf: the output never
    switched).  When both ends carry a finite g, a regula-falsi estimate of the
    boundary is framed by two offsets w/20 apart.  When the failing end has no
    finite g (the output never switched there) and g_next = (x, g) is a second
    passing offset above hi, the boundary is extrapolated from the two passing
    ones (secant through (hi, g_hi) and g_next) and framed the same way.  The
    other offsets (at least one) split the interval evenly.
    """
    w = hi - lo
    xs = []
    xe = None
    if math.isfinite(g_lo) and math.isfinite(g_hi) and g_lo > 0 >= g_hi:
        xe = lo + w * g_lo / (g_lo - g_hi)
    elif (g_next is not None and math.isfinite(g_hi) and math.isfinite(g_next[1])
          and g_next[1] < g_hi <= 0 and g_next[0] > hi):
        xe = hi - g_hi * (g_next[0] - hi) / (g_next[1] - g_hi)
    if xe is not None:
        dl = max(0.45 * res, w / 20)
        xs = [xe - dl, xe + dl]
    rest = max(k - len(xs), 0 if xs else 1)
    xs += list(np.linspace(lo, hi, rest + 2)[1:-1])
    xs = sorted({min(max(x, lo + 0.2 * res), hi - 0.2 * res) for x in xs})
    return xs


SCAN_N = 6       # offsets in a search's first deck (its ends included), after the relaxed run
MPW_SCAN_N = 3   # the same for a minimum pulse width: its window [0, ...] is narrower (a
                 # width 0 that passes is a bench fault, SimError)
SEARCH_STEP = 20e-12   # max step of the search transients: only Q's 50 % time and final level
                       # count there (dfrbp_1 setup at 0.0186 ns: 20 ps moved delays by <= 0.3 ps
                       # against the legacy decks' 10 ps); up to SEARCH_STEP_HI, a 25th of the
SEARCH_STEP_HI = 100e-12  # faster input edge (2.5 ns edges, 100 ps: Q's 50 % time within 1 ps of
                         # a 50 ps step's, at 40 % of its CPU time)
SEARCH_STEP_DIV = 25
GUESS_SPAN = 0.05      # first window of a search with a guess and no width: +-5 % of its window
GUESS_MIN = 4          # and never narrower than +-4 resolutions


def search_step(*slews) -> float:
    """Max step of a search transient whose timed inputs have these 20-80 % slews."""
    return min(SEARCH_STEP_HI, max(SEARCH_STEP, min(slews) / SEARCH_STEP_DIV))
SPLIT_N = 2      # evenly spread offsets of a refinement deck without an estimate (a criterion
                 # without a delay, as a latch's hold or a clock pulse too short to switch at
                 # all, is a bisection: 2 a deck cost as much CPU as 1 and half the rounds)
EXCESS_MIN = 1e-4   # relative delay excess below which a passing offset says nothing (noise)
U_MIN = -4.0        # u below this (excess under 0.2 % of the relaxed delay) is left out of the
                    # estimate: far from the boundary the excess follows other effects (dfrbp_1
                    # setup fall at 1.5 and 2.3 ns: u -6.5 and -6.7)


def _bracket_end(seen: dict, lo: float, hi: float) -> tuple[float, float]:
    """(last failing, first passing) offset of the passing run that ends at hi."""
    pts = sorted(x for x in seen if lo <= x <= hi)
    kk = len(pts) - 1
    while kk > 0 and seen[pts[kk - 1]][0]:
        kk -= 1
    return pts[kk - 1], pts[kk]


def _excess(d: float, relaxed: float) -> float:
    """u = log((d - relaxed) / (PUSHOUT * relaxed)): the push-out criterion is u <= 0.  Near a
    setup or hold boundary the excess delay grows about exponentially as the offset shrinks
    (dfrbp_1, setup: 0.09 %, 5.7 %, 9.9 % at 292, 169, 153 ps), so u is nearly linear in the
    offset there.  NaN when the delay is not above the relaxed one by EXCESS_MIN."""
    if not (math.isfinite(d) and math.isfinite(relaxed)) or d <= relaxed * (1 + EXCESS_MIN):
        return math.nan
    return math.log((d - relaxed) / (PUSHOUT * relaxed))


def _estimate(seen: dict, lo: float, hi: float) -> float | None:
    """Boundary estimate inside (lo, hi) from the offsets' u values (seen: x -> (ok, d, u)):
    the root in (lo, hi) of the parabola through the three offsets with a u >= U_MIN nearest the
    bracket (of the line through two when only two have one); None without."""
    pts = sorted(((x, seen[x][2]) for x in seen if seen[x][2] >= U_MIN),
                 key=lambda p: (max(lo - p[0], p[0] - hi, 0.0), p[0]))[:3]
    if len(pts) < 2:
        return None
    xs, us = np.array([p[0] for p in pts]), np.array([p[1] for p in pts])
    roots = []
    for deg in (len(pts) - 1, 1):
        sel = np.argsort(np.abs(xs - (lo + hi) / 2))[:deg + 1]
        x0 = xs[sel].mean()     # centred: a well-conditioned fit
        c = np.polyfit(xs[sel] - x0, us[sel], deg)
        roots = [float(r.real) + x0 for r in np.roots(c) if abs(r.imag) < 1e-30]
        roots = [r for r in roots if lo < r < hi]
        if roots:
            break
    return min(roots, key=lambda r: abs(r - (lo + hi) / 2)) if roots else None


def search(cell, corner, exp, v, tm: SeqTiming, lo: float, hi: float, n: int | None = None,
           res: float = SEARCH_RES, legacy: bool = False, guess=None) -> dict:
    """Smallest x in [lo, hi] that passes (pass assumed monotonic in x), to ``res``.

    Every round is one serial deck (:func:`serial`: the cell read once, one transient per
    offset).  The first holds the relaxed run (the reference delay of the push-out criterion)
    and SCAN_N (MPW_SCAN_N) offsets spread over [lo, hi]; the window moves out (up to 4 times) until its
    upper end passes and its lower end fails.  Each later deck holds the boundary estimate
    (:func:`_estimate`, from the delay excess of the offsets seen, or for a latch's hold from
    Q's excursion, :func:`_glitch_u`) framed by two offsets 0.45 res apart, and the middle of
    the bracket when that is still wider than 20 res; or, without an estimate, SPLIT_N evenly
    spread offsets.  It stops once the bracket is narrower than res and reports its passing
    end.  The offsets depend only on the results, so a search is deterministic.  ``guess``: a
    boundary expected near this offset, or (offset, half width) (from neighbouring points of
    the same table, :func:`constraint_table`): the first deck then tries it and the half width
    (default GUESS_SPAN of [lo, hi], at least GUESS_MIN res) on either side; the window grows
    from there, three new offsets a deck.  ``legacy``: the one-deck-per-offset search
    (:func:`search_legacy`; ``n`` offsets per round)."""
    if legacy:
        return search_legacy(cell, corner, exp, v, tm, lo, hi, n, res)
    tag = f"{exp}_{'r' if v else 'f'}"
    vdd = corner.vdd
    step = search_step(tm.ck_slew, tm.d_slew)
    decks = runs = 0
    seen = {}                                   # x -> (ok, d, u)
    relaxed = math.nan

    def run(xs, with_relaxed=False):
        nonlocal decks, runs
        items = ([None] if with_relaxed else []) + list(xs)
        rs, plans, nodesets = [], [], None
        for x in items:
            inst, meas, names, pl, ns = _seq_probe(cell, corner, tm, exp, v, x)
            if nodesets is not None and ns != nodesets:
                raise ValueError(f"{cell.name} {tag}: offsets start from different states")
            nodesets = ns
            rs.append({"insts": [inst], "tstop": pl["end"], "tmax": step, "meas": meas,
                       "results": names})
            plans.append(pl)
        out = serial(cell, corner, rs, nodesets, f"{tag} {len(items)} runs", what=tag)
        decks += 1
        runs += len(items)
        return [_judge_dev(cell, r, pl, vdd, v) for r, pl in zip(out, plans)]

    def record(xs, judged):
        for x, (ok, d, dev) in zip(xs, judged):
            if ok and not math.isnan(d) and not math.isnan(relaxed):
                ok = d <= relaxed * (1 + PUSHOUT)
            u = _excess(d, relaxed) if math.isfinite(d) else _glitch_u(dev)
            seen[x] = (ok, d, u)

    try:
        n_new = MPW_SCAN_N if exp.startswith("mpw") else SCAN_N
        if guess is None:
            xs = list(np.linspace(lo, hi, n_new))
        else:
            g, d = guess if isinstance(guess, tuple) else (guess, None)
            d = max(GUESS_SPAN * (hi - lo) if d is None else d, GUESS_MIN * res)
            lo, hi = g - d, g + d
            xs = [lo, g, hi]
            n_new = 3
        j = run(xs, with_relaxed=True)
        ok0, relaxed, _ = j[0]
        if not ok0:
            raise ngspice.SimError(f"{cell.name} {tag}: relaxed instance fails")
        record(xs, j[1:])
        for _ in range(4):   # bracket: hi must pass, lo must fail
            if seen[hi][0] and not seen[lo][0]:
                break
            if not seen[hi][0]:
                lo, hi = hi, hi + 2 * (hi - lo)
            else:
                if exp.startswith("mpw") and lo <= 0:
                    raise ngspice.SimError(f"{cell.name} {tag}: a pulse of width {lo:g} s "
                                           "passed (no pulse cannot capture: the bench is wrong)")
                lo, hi = lo - 2 * (hi - lo), lo
            xs = [x for x in np.linspace(lo, hi, n_new) if x not in seen]
            record(xs, run(xs))
        else:
            raise ngspice.SimError(f"{cell.name} {tag}: cannot bracket the pass/fail boundary")
        lo, hi = _bracket_end(seen, lo, hi)
        while hi - lo > res:
            xe = _estimate(seen, lo, hi)
            if xe is None:
                xs = list(np.linspace(lo, hi, SPLIT_N + 2)[1:-1])
            else:
                xs = [xe - 0.45 * res, xe + 0.45 * res]
                if hi - lo > 20 * res:
                    xs.append((lo + hi) / 2)
            xs = sorted({min(max(x, lo + 0.2 * res), hi - 0.2 * res) for x in xs} - set(seen))
            if not xs or decks > 40:
                raise ngspice.SimError(f"{cell.name} {tag}: search stuck in [{lo}, {hi}]")
            record(xs, run(xs))
            lo, hi = _bracket_end(seen, lo, hi)
        return {"value": float(hi), "resolution": float(hi - lo), "relaxed_delay": float(relaxed),
                "rounds": decks, "decks": decks, "runs": runs}
    finally:
        with _active_lock:
            SEARCH_STATS.append((cell.name, tag, decks, runs))


def search_legacy(cell, corner, exp, v, tm: SeqTiming, lo: float, hi: float,
                  n: int | None = None, res: float = SEARCH_RES) -> dict:
    """The search of the harness before the serial decks (``legacy=True``; kept for the
    side-by-side benchmark, ``make bench-char``): one single-instance deck per offset.

    Each round simulates several offsets at once (n, or when n is None as many
    as the cores allow given the other searches running) -- a regula-falsi
    estimate of the boundary from the delays already seen, framed by two
    offsets, plus evenly spread ones -- and keeps the interval between the last
    failing and the first passing offset, until it is narrower than `res`.
    """
    tag = f"{exp}_{'r' if v else 'f'}"
    vdd = corner.vdd
    with _active_lock:
        _active[0] += 1
    decks = rounds = 0
    try:
        seen = {}                                   # x -> (ok, g)

        def run(xs, with_relaxed=False):
            nonlocal decks, rounds
            jobs, plans = [], []
            if with_relaxed:
                dk, pl = _seq_deck(cell, corner, tm, exp, v, None, f"{tag} relaxed")
                jobs.append((dk, _path(cell, corner, tag)))
                plans.append(pl)
            for x in xs:
                dk, pl = _seq_deck(cell, corner, tm, exp, v, x, f"{tag} x={x:.4g}")
                jobs.append((dk, _path(cell, corner, tag)))
                plans.append(pl)
            rs = ngspice.run_many(jobs)
            decks += len(jobs)
            rounds += 1
            return [_judge(cell, r, pl, vdd, v) for r, pl in zip(rs, plans)]

        def record(xs, judged):
            for x, (ok, d) in zip(xs, judged):
                g = (math.log(d / (relaxed * (1 + PUSHOUT)))
                     if not (math.isnan(d) or math.isnan(relaxed)) and d > 0 else math.nan)
                if ok and not math.isnan(g):
                    ok = g <= 0
                seen[x] = (ok, g if not math.isnan(g) else (math.inf if not ok else -math.inf))

        # round 1: relaxed instance and both ends together
        j = run([lo, hi], with_relaxed=True)
        ok0, relaxed = j[0]
        if not ok0:
            raise ngspice.SimError(f"{cell.name} {tag}: relaxed instance fails")
        record([lo, hi], j[1:])
        for _ in range(4):   # bracket: hi must pass, lo must fail
            if seen[hi][0] and not seen[lo][0]:
                break
            if not seen[hi][0]:
                lo, hi = hi, hi + 2 * (hi - lo)
            else:
                if exp.startswith("mpw") and lo <= 0:
                    raise ngspice.SimError(f"{cell.name} {tag}: a pulse of width {lo:g} s "
                                           "passed (no pulse cannot capture: the bench is wrong)")
                lo, hi = lo - 2 * (hi - lo), lo
            xs = [x for x in (lo, hi) if x not in seen]
            record(xs, run(xs))
        else:
            raise ngspice.SimError(f"{cell.name} {tag}: cannot bracket the pass/fail boundary")
        kept = [None, 0]      # (end kept last round, times in a row) for the Illinois step
        while hi - lo > res:
            g_lo, g_hi = seen[lo][1], seen[hi][1]
            if kept[1] >= 2:
                if kept[0] == "lo":
                    g_lo *= 0.5 ** (kept[1] - 1)
                else:
                    g_hi *= 0.5 ** (kept[1] - 1)
            old = (lo, hi)
            above = sorted(x for x, (ok_, g_) in seen.items() if x > hi and ok_ and math.isfinite(g_))
            g_next = (above[0], seen[above[0]][1]) if above else None
            xs = _pick(lo, hi, g_lo, g_hi, _per_round(n), res, g_next)
            record(xs, run(xs))
            pts = sorted(x for x in seen if lo <= x <= hi)
            # keep the passing run that ends at hi (monotonic pass assumed)
            kk = len(pts) - 1
            while kk > 0 and seen[pts[kk - 1]][0]:
                kk -= 1
            lo, hi = pts[kk - 1], pts[kk]
            side = "lo" if lo == old[0] else ("hi" if hi == old[1] else None)
            kept = [side, kept[1] + 1 if side and side == kept[0] else (1 if side else 0)]
        return {"value": float(hi), "resolution": float(hi - lo), "relaxed_delay": float(relaxed),
                "rounds": rounds, "decks": decks}
    finally:
        with _active_lock:
            _active[0] -= 1
            SEARCH_STATS.append((cell.name, tag, rounds, decks))


def constraint(cell, corner, which: str, d_edge: str, d_slew: float, ck_slew: float,
               load: float = CONSTRAINT_LOAD, n: int | None = None, res: float = SEARCH_RES,
               legacy: bool = False, guess=None) -> dict:
    """Setup or hold of the data pin, Liberty sense: d_edge = edge of the data transition.

    setup rise = data rising before the capture edge (captures 1);
    hold rise  = data rising after the capture edge (captures 0).
    """
    tm = SeqTiming(ck_slew, d_slew, load)
    span = full(ck_slew) + full(d_slew)
    if which == "setup":
        v = 1 if d_edge == "rise" else 0
        return search(cell, corner, "setup", v, tm, -span - 0.2e-9, span + 0.6e-9, n, res, legacy,
                      guess)
    v = 0 if d_edge == "rise" else 1
    return search(cell, corner, "hold", v, tm, -span - 0.6e-9, span + 0.2e-9, n, res, legacy,
                  guess)


def constraint_table(cell, corner, which: str, d_edge: str, d_slews, ck_slews,
                     load: float = CONSTRAINT_LOAD, res: float = SEARCH_RES,
                     legacy: bool = False) -> list[list[dict]]:
    """:func:`constraint` over d_slews x ck_slews ([i][j] = data slew i, clock slew j).

    The points go in waves of i + j (all points of a wave at once).  (0, 0) searches its whole
    window; every later point starts from a guess (:func:`table_guess`) drawn from the points
    already found.  ``legacy``: every point searched on its own, all at once (the harness
    before)."""
    ni, nj = len(d_slews), len(ck_slews)
    out = [[None] * nj for _ in range(ni)]

    def one(i, j, guess=None):
        return constraint(cell, corner, which, d_edge, d_slews[i], ck_slews[j], load,
                          res=res, legacy=legacy, guess=guess)

    if legacy:
        pts = [(i, j) for i in range(ni) for j in range(nj)]
        for (i, j), r in zip(pts, parallel_calls([lambda i=i, j=j: one(i, j) for i, j in pts])):
            out[i][j] = r
        return out
    val = [[None] * nj for _ in range(ni)]
    for w in range(ni + nj - 1):
        wave = [(i, w - i) for i in range(ni) if 0 <= w - i < nj]
        calls = [lambda i=i, j=j: one(i, j, table_guess(val, i, j)) for i, j in wave]
        for (i, j), r in zip(wave, parallel_calls(calls)):
            out[i][j] = r
            val[i][j] = r["value"]
    return out


def table_guess(val, i: int, j: int):
    """(guess, half width) for point (i, j) of a table from the values known (val[i][j], None
    where not yet found), or None for the first point.  Inside: the additive prediction
    c(i-1, j) + c(i, j-1) - c(i-1, j-1), a tenth of the larger one-step change as its half
    width; on an edge: the linear extrapolation of the two points before along the edge and a
    quarter of the last step, or the one neighbour with no width (the search's default).
    (dfrbp_1 at the kit grid: the additive prediction within 3-13 ps, the extrapolation within
    6-64 ps, of the one-step changes of 40-250 ps.)"""
    if i and j:
        a, b, c = val[i - 1][j], val[i][j - 1], val[i - 1][j - 1]
        return a + b - c, 0.1 * max(abs(a - c), abs(b - c))
    if not i and not j:
        return None
    line = [val[k][j] for k in range(i)] if i else [val[i][k] for k in range(j)]
    if len(line) >= 2:
        step = line[-1] - line[-2]
        return line[-1] + step, 0.25 * abs(step)
    return line[-1]


def min_pulse_width(cell, corner, level: str, ck_slew: float, load=CONSTRAINT_LOAD,
                    n: int | None = None, res: float = SEARCH_RES, legacy: bool = False,
                    guess: dict | None = None) -> dict:
    """Minimum width of the clock's active ("hi") or inactive ("lo") pulse; worst of v=0/1
    (the result also holds each one's value under "per_v").  ``guess``: {v: search guess}."""
    tm = SeqTiming(ck_slew, CONSTRAINT_DSLEW, load)
    exp = "mpw_hi" if level == "hi" else "mpw_lo"
    rs = parallel_calls([lambda v=v: search(
        cell, corner, exp, v, tm, 0.0, max(0.6e-9, 2 * full(ck_slew)), n, res, legacy,
        (guess or {}).get(v)) for v in (0, 1)])
    return {**max(rs, key=lambda r: r["value"]), "per_v": {v: r["value"] for v, r in zip((0, 1), rs)}}


def mpw_line(cell, corner, level: str, ck_slews, load=CONSTRAINT_LOAD, res: float = SEARCH_RES,
             legacy: bool = False) -> list[dict]:
    """:func:`min_pulse_width` at each clock slew (in the order given).  The serial path goes
    along the slews, each search starting from the guess :func:`table_guess` draws from the
    slews before (a width of 0 -- nothing to extrapolate -- gives none); ``legacy``: every slew on
    its own, all at once."""
    one = lambda k, g=None: min_pulse_width(cell, corner, level, ck_slews[k], load, res=res,
                                            legacy=legacy, guess=g)
    if legacy:
        return parallel_calls([lambda k=k: one(k) for k in range(len(ck_slews))])
    out = []
    for k in range(len(ck_slews)):
        g = {}
        for v in (0, 1):
            line = [[r["per_v"][v] for r in out]]
            if out and all(x > 0 for x in line[0]):
                g[v] = table_guess(line, 0, k)
        out.append(one(k, g or None))
    return out


def _ckq_probe(cell, corner, s, cl, v, d_slew):
    """(Inst, meas, results, plan, nodesets) of one clock->Q point (slew s, load cl, Q -> v)."""
    vdd = corner.vdd
    tm = SeqTiming(s, d_slew, cl)
    inst, pl, ns = _seq_inst(cell, corner, 0, tm, "ckq_open" if cell.is_latch else "ckq", v, 0.0)
    q = f"v({cell.q.lower()}_0)"
    e = "rise" if v else "fall"
    td = pl["ref"] - full(s)
    meas = [f"m when {q}={vdd / 2:.6g} {e}=1 td={td:.6e}",
            f"l when {q}={vdd * 0.2:.6g} {e}=1 td={td:.6e}",
            f"h when {q}={vdd * 0.8:.6g} {e}=1 td={td:.6e}", _init_meas(cell, 0, pl)]
    return inst, meas, ["m", "l", "h", "qi0"], pl, ns


CKQ_STEP_HI = 50e-12    # s: max step of a serial clock->Q run with a slow clock and heavy load
CKQ_TAIL_PER_F = 20e-9 / 1e-12   # s/F: more time after the edge in a serial clock->Q run (Q's
                                 # 80 % point of lu_dff_sg_x1 at ss 125 C into 0.3 pF came after
                                 # the SeqTiming tail's 20 ns/pF: the kit grid's heaviest load)


def ckq_step(ck_slew: float, load: float) -> float:
    """Max step of a serial clock->Q run: a 25th of the clock slew and a tenth of Q's own edge
    (OUT_EDGE + OUT_EDGE_PER_F * load), whichever is less, within TMAX_LO..CKQ_STEP_HI.  Q's
    edge at 1 fF can be as short as 12 ps (lu_dlat_tg_x1 at ff): the 10 ps floor this step once
    had (SEQ_STEP) measured such edges 15-20 % slow (lu_dff_sgb_x1 at ff: 17.9 ps for 15.2 ps,
    tests/test_liberty_arcs.py); dropping it made clk_to_q of that cell take 1.8x the CPU time."""
    return min(CKQ_STEP_HI, max(TMAX_LO, min(ck_slew / 25,
                                             (OUT_EDGE + OUT_EDGE_PER_F * load) / OUT_STEPS)))


def clk_to_q(cell, corner, ck_slews, loads, d_slew=CONSTRAINT_DSLEW, legacy: bool = False) -> dict:
    """Clock(->Q) delay and Q slew tables [ck_slew][load]; for latches the opening edge
    with the data set while the latch is closed (Liberty GATE->Q, not D->Q).

    One serial deck per (clock slew, Q edge) holds the whole row of loads, one transient per
    load, each as long as its load needs (``legacy``: one single-instance deck per point).
    Both paths step at most :func:`ckq_step`."""
    vdd = corner.vdd
    jobs, keys = [], []
    for si, s in enumerate(ck_slews):
        for v in (1, 0):
            row = []
            for li, cl in enumerate(loads):
                inst, meas, names, pl, ns = _ckq_probe(cell, corner, s, cl, v, d_slew)
                keys.append((si, li, v, pl))
                if legacy:
                    dk = deck(cell, corner, [inst], _tran(pl["end"], ckq_step(s, cl)), meas,
                              names, nodesets=ns, title=f"ckq v={v} slew {s} load {cl}")
                    jobs.append(lambda dk=dk, si=si, li=li, v=v: [ngspice.run_deck(
                        dk, _path(cell, corner, f"ckq_{'r' if v else 'f'}_s{si}_l{li}"))])
                else:
                    row.append(({"insts": [inst], "tstop": pl["end"] + CKQ_TAIL_PER_F * cl,
                                 "tmax": ckq_step(s, cl),
                                 "meas": meas, "results": names}, ns))
            if row:
                jobs.append(lambda row=row, si=si, v=v, s=s: serial(
                    cell, corner, [r for r, _ in row], row[0][1],
                    f"ckq v={v} slew {s} {len(row)} loads", what=f"ckq_{'r' if v else 'f'}_s{si}"))
    rs = [r for part in parallel_calls(jobs) for r in part]
    out = {k: np.full((len(ck_slews), len(loads)), np.nan)
           for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for (si, li, v, pl), r in zip(keys, rs):
        _check_init(cell, r, 0, pl, vdd)
        out["cell_rise" if v else "cell_fall"][si, li] = r.get("m", math.nan) - pl["ref"]
        out["rise_transition" if v else "fall_transition"][si, li] = abs(
            r.get("h", math.nan) - r.get("l", math.nan))
    return out


def parallel_calls(fns: list) -> list:
    """Call each function in its own thread (they wait on the ngspice slots); results in order."""
    if len(fns) == 1:
        return [fns[0]()]
    with ThreadPoolExecutor(max_workers=len(fns)) as ex:
        return list(ex.map(lambda f: f(), fns))


# ---------------------------------------------------------------- leakage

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
        sv = state_voltages(cell, corner)
        for i, stt in enumerate(states):
            nodesets += _nodesets(cell, sv[(stt[cell.clock], stt[cell.data], stt["__Q"])], i)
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
CAP_LOAD = 0.0234e-12   # F, load on every output while a pin capacitance is measured
CAP_STEP = 1e-12        # max step of the pin-capacitance deck
CAP_LO, CAP_HI = 0.2, 0.8   # integration window: the Liberty slew thresholds (fraction of VDD)


def cap_window(shape: dict, edge: str, t50: float, slew: float) -> tuple[float, float]:
    """(from, to) of the pin-capacitance integration: where a driver-shaped ``edge`` ("rise" or
    "fall", :func:`driver_shape`) whose 50 % point is at ``t50`` crosses CAP_LO and CAP_HI."""
    pts = shape[edge]
    lv, tt = [p[1] for p in pts], [p[0] for p in pts]
    return (t50 + float(np.interp(CAP_LO, lv, tt)) * slew,
            t50 + float(np.interp(CAP_HI, lv, tt)) * slew)


def pin_caps(cell: CellSpec, corner: Corner, slew: float = CAP_SLEW, load: float = CAP_LOAD) -> dict:
    """Input capacitance per pin and edge: charge drawn from the pin's source while its
    edge crosses the slew thresholds (20 % to 80 % of VDD), divided by 0.6 VDD.

    The window is the part of the input edge that defines the driver's slew.  Charge the
    pin draws after that (the gate-drain Miller charge while the cell's output still
    switches, or the input edge's slow tail) does not load the driver's measured
    transition and is left out.  The bench before integrated from before the edge to
    0.8 ns after it: 4.10 fF on the extracted kit inv_1 A pin (kit Liberty 2.87 fF).
    Outputs carry `load`; for a combinational cell the other inputs sensitise the pin;
    for a sequential cell every logic input is low and the clock inactive.
    """
    vdd = corner.vdd
    shape = driver_shape(corner)
    insts, meas, res = [], [], []
    pins = list(cell.logic_inputs)
    w = (EDGE_PRE + EDGE_POST) * slew
    t1 = 0.1e-9 + EDGE_PRE * slew
    t2 = t1 + w + 1.0e-9 + 20e-9 * load / 1e-12
    tstop = t2 + EDGE_POST * slew + 0.05e-9
    for i, pin in enumerate(pins):
        if cell.sequential:
            lv = {p: 0 for p in cell.logic_inputs}
            lv[cell.clock] = 0 if cell.active_rise else 1
        else:
            lv, _ = sensitize(cell, pin, cell.outputs[0])
            lv = dict(lv or {p: 0 for p in pins if p != pin})
        lv[pin] = Wave(0, vdd).to(1, t1, slew).to(0, t2, slew)
        insts.append(Inst(i, cell, vdd, lv, {o: load for o in cell.outputs}, note=f"cap {pin}"))
        src = f"v{pin.lower()}_{i}"
        for nm, t50, edge in (("qr", t1, "rise"), ("qf", t2, "fall")):
            a, b = cap_window(shape, edge, t50, slew)
            meas.append(f"{nm}{i} integ i({src}) from={a:.6e} to={b:.6e}")
            res.append(f"{nm}{i}")
    dk = deck(cell, corner, insts, _tran(tstop, CAP_STEP), meas, res, title="pin capacitance")
    r = ngspice.run_deck(dk, _path(cell, corner, "pincap"))
    dv = (CAP_HI - CAP_LO) * vdd
    return {pin: {"rise": abs(r[f"qr{i}"]) / dv, "fall": abs(r[f"qf{i}"]) / dv}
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
    # one deck per case (parallel); meas on `let` vectors must come after the lets
    jobs = []
    for i, inst in enumerate(insts):
        mi = [m for m in meas if m.split()[0] in (f"e{i}", f"ec{i}")]
        li = [l for l in lets if l.startswith(f"pck{i} ")]
        ri = [x for x in res if x in (f"e{i}", f"ec{i}")]
        inst.shape = driver_shape(corner)
        dk = TEMPLATES.get_template("tran.sp.j2").render(
            title=f"energy {inst.note}", corner=corner, netlist=str(sim_netlist(cell)), options=OPTIONS,
            insts=[inst], analysis=_tran(N * P + P / 2, ENERGY_STEP), meas=[], lets=li, results=ri,
            post=[], nodesets=[])
        dk = dk.replace("\necho", "\n" + "\n".join(f"meas tran {m}" for m in mi) + "\necho", 1)
        jobs.append((dk, _path(cell, corner, f"energy{i}")))
    r = {}
    for x in ngspice.run_many(jobs):
        r.update(x)
    out = {}
    for i, nm in enumerate(names):
        out[nm] = {"vdd_energy": -r[f"e{i}"] * vdd / (N - 1)}
        if f"ec{i}" in r:
            out[nm]["clock_energy"] = r[f"ec{i}"] / (N - 1)
    return out


# ---------------------------------------------------------------- lowest supply
def _vmin_deck(cell, corner, vdds):
    """One deck of the vmin pattern, an instance per supply; (deck, checks)."""
    insts, meas, res, checks, tstop = _vmin_probe(cell, corner, vdds)
    return deck(cell, corner, insts, _tran(tstop, VMIN_STEP), meas, res, title="vmin"), checks


def _vmin_probe(cell, corner, vdds):
    """(instances, meas, results, checks, tstop) of the vmin pattern, an instance per supply."""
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
    return insts, meas, res, checks, tstop


def _vmin_ok(vdd: float, r: dict, checks) -> bool:
    """Whether every sampled output of one supply's run is within 10 % of its rail."""
    for (i, k, o, b, t) in checks:
        v = r.get(f"c{i}_{k}_{o.lower()}", math.nan)
        if not abs(v - vdd * b) < 0.1 * vdd:
            return False
    return True


def vmin(cell: CellSpec, corner: Corner, lo=0.1, hi=1.32, rounds=3, n=SEARCH_N,
         legacy: bool = False) -> dict:
    """Lowest VDD at which the functional pattern passes at corner.temp (clock period
    VMIN_PERIOD); every sampled output within 10 % of its rail.  Each round spans n supply
    values from lo to hi; the next round spans the two neighbours where the passing supplies,
    counted down from the top, end.

    Only what decides that is run: the supplies from the top down, parallel.jobs() at a time
    (one deck each), until one fails; in a later round its two ends are already known (hi
    passed, lo failed).  The answer is the one every supply's run would give (``legacy``: all n
    supplies of every round, one deck each, as before)."""
    for r_ in range(rounds):
        vs = [float(v) for v in np.linspace(lo, hi, n)]
        ok: list = [None] * n
        if r_ > 0:
            ok[0], ok[-1] = False, True
        if legacy:
            jobs, checks_ = [], []
            for v_ in vs:
                dk, checks = _vmin_deck(cell, corner, [v_])
                jobs.append((dk, _path(cell, corner, "vmin")))
                checks_.append(checks)
            ok = [_vmin_ok(v_, r, c)
                  for v_, r, c in zip(vs, ngspice.run_many(jobs), checks_)]
        else:
            todo = [j for j in reversed(range(n)) if ok[j] is None]
            width = parallel.jobs()
            while todo:
                batch, todo = todo[:width], todo[width:]
                probes = {j: _vmin_probe(cell, corner, [vs[j]]) for j in batch}
                runs = {j: {"insts": insts, "tstop": tstop, "tmax": VMIN_STEP, "meas": meas,
                            "results": res} for j, (insts, meas, res, _, tstop) in probes.items()}
                results = parallel_calls(
                    [lambda j=j: serial(cell, corner, [runs[j]], title="vmin 1 supply",
                                        what="vmin")[0] for j in batch])
                for j, r in zip(batch, results):
                    ok[j] = _vmin_ok(vs[j], r, probes[j][3])
                if not all(ok[j] for j in batch):
                    break
        if not ok[-1]:
            raise ngspice.SimError(f"{cell.name}: pattern fails even at {hi} V")
        k = n - 1
        while k > 0 and ok[k - 1]:
            k -= 1
        if k == 0:
            return {"vmin": float(vs[0]), "resolution": 0.0, "note": "passes at the lowest tried"}
        lo, hi = vs[k - 1], vs[k]
    return {"vmin": float(hi), "resolution": float(hi - lo)}
