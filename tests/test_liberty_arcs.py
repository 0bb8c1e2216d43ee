"""Every delay table of the committed Liberty files against a simulation of this file's own
(issue 46): every arc of every cell at every corner, each table at its four corners (its first
and last slew and load, where the range STA may use ends; issue 48 made the tables 7 x 9, whose
every entry would cost 16 times the CPU of these four), and for a combinational and a clocked
cell every arc read between the entries as STA reads it (issue 48: OFF_SLEWS x OFF_LOADS).

For each cell with delay arcs and each corner one ngspice deck holds the extracted cell once per
(arc, point), each copy with its own sources and its own load.  The sequence of input
edges, the states it sets up, the sources and the .meas lines are this file's, read from the
Liberty groups under test (function, three_state, ff, latch, clock-gate pins, when), not from
the characterisation harness.  Two things are the harness's: the extracted netlist
(lugate.flows.extract, kpex 2.5D CC with its LVS verdict) and the shape of an input edge
(lugate.char.bench.driver_shape, the kit inverter's output edge that the Liberty's slews stand
for; a linear ramp of the same 20-80 % time gives 8-13 % shorter delays, reports/calibration.md).

Verdict: every value of cell_rise, cell_fall, rise_transition and fall_transition is within
ARC_REL (10 %, the mission's "one arc a cell re-simulates within 10 % of its table") of the fresh
value, or within ARC_ABS of it where 10 % is less than that.  A halved, doubled, transposed or
swapped table fails; so does a fresh value that could not be measured (NaN).

A combinational input with more than one sensitising state (lu_aoi21_x1 B1, lu_oai21_x1 B1) is
simulated in every such state; the table must lie within the tolerance of the slowest state's
value (STA reads one table for all states).
"""
from __future__ import annotations

import itertools
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from lugate import parallel
from lugate.char import bench
from lugate.char import liberty as kl
from lugate.flows import extract as ex
from lugate.flows import ngspice
from lugate.views import liberty_char as lc

ROOT = Path(__file__).resolve().parents[1]
LIB_DIR = ROOT / "lib"
ORDER = ("ff", "tt", "ss")
FILES = {k: LIB_DIR / f"{lc.CORNERS[k][1]}.lib" for k in ORDER}
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ARC_REL, ARC_ABS = 0.10, 0.002          # -, ns
CELLS_BUILD = ROOT / "build" / "tests" / "liberty_cells"


def _s(x) -> str:
    return str(x).strip('"')


def _attrs(group) -> dict:
    return {a.name: _s(a.value) for a in group.attributes}


def _eval(expr: str, state: dict) -> bool:
    return kl.eval_when(expr.replace("'", ""), state)


# ------------------------------------------------------------------ what to simulate
class Arc:
    """One delay arc of a cell as the Liberty gives it: related pin -> pin, its timing type
    and sense, its four tables (ns) on index_1 (input slews) x index_2 (loads)."""

    def __init__(self, pin, related, ttype, sense, when, tables, i1, i2, mask=None):
        self.pin, self.related, self.type, self.sense, self.when = pin, related, ttype, sense, when
        self.tables, self.slews, self.loads = tables, i1, i2
        self.mask = mask          # the (slew, load) points simulated and judged; None: all

    def points(self) -> list[tuple[int, int]]:
        return sorted(self.mask) if self.mask is not None else \
            [(a, b) for a in range(len(self.slews)) for b in range(len(self.loads))]

    @property
    def name(self) -> str:
        return f"{self.related}->{self.pin} ({self.type}{', when ' + self.when if self.when else ''})"


# The inner points (slew index, load index) of a 7 x 9 table judged at tt (issue 61: the 0.005
# and 0.01 pF columns of a cell exchanged in every table passed the four corners): one in every
# inner load column and at least one in every inner slew row, on a diagonal.
INNER = tuple((1 + (j - 1) % 5, j) for j in range(1, 8))


def arcs_of(cell, points: str = "corners") -> list[Arc]:
    """The cell's delay arcs; ``points="corners"``: each table cut to its four corners (the
    first and last slew and load, where STA's range ends), ``"all"``: whole, ``"inner"``: whole,
    the points of INNER marked to be simulated and judged (a table of another shape is an
    error)."""
    out = []
    for p in cell.get_groups("pin"):
        for t in p.get_groups("timing"):
            g = {x.group_name: x for x in t.groups}
            if "cell_rise" not in g:
                continue
            a = _attrs(t)
            tabs, i1, i2 = {}, None, None
            for w in TABLES:
                i1 = np.array(g[w].get_array("index_1")).ravel()
                i2 = np.array(g[w].get_array("index_2")).ravel()
                tabs[w] = np.array(g[w].get_array("values"))
            mask = None
            if points == "corners":
                ia, ib = [0, len(i1) - 1], [0, len(i2) - 1]
                tabs = {w: t[np.ix_(ia, ib)] for w, t in tabs.items()}
                i1, i2 = i1[ia], i2[ib]
            elif points == "inner":
                if any(t.shape != (7, 9) for t in tabs.values()):
                    raise AssertionError(f"{_s(cell.args[0])}: a table is not 7 x 9, INNER does "
                                         "not fit it")
                mask = set(INNER)
            out.append(Arc(_s(p.args[0]), a["related_pin"], a["timing_type"],
                           a.get("timing_sense"), a.get("when"), tabs, i1, i2, mask))
    return out


def _bracket(ix, x: float) -> tuple[int, int, float]:
    """(entry below, entry above, fraction of the way) of x on an index: the two entries around
    it, or the first or last interval outside the index; an index of one point is constant."""
    if len(ix) == 1:
        return 0, 0, 0.0
    a = min(max(int(np.searchsorted(ix, x)) - 1, 0), len(ix) - 2)
    return a, a + 1, (x - ix[a]) / (ix[a + 1] - ix[a])


def sta_read(i1, i2, v, x: float, y: float) -> float:
    """A table as STA reads it at (x, y) (OpenSTA's table_lookup): linear in each index between
    the two entries around the point (_bracket)."""
    a, a1, u = _bracket(i1, x)
    b, b1, w = _bracket(i2, y)
    v = np.asarray(v).reshape(len(i1), len(i2))
    return float((1 - u) * (1 - w) * v[a, b] + u * (1 - w) * v[a1, b]
                 + (1 - u) * w * v[a, b1] + u * w * v[a1, b1])


def read_at(arc: Arc, slews, loads) -> Arc:
    """``arc`` (whole tables) as STA reads it on the points slews x loads (sta_read)."""
    tabs = {w: np.array([[sta_read(arc.slews, arc.loads, t, x, y) for y in loads] for x in slews])
            for w, t in arc.tables.items()}
    return Arc(arc.pin, arc.related, arc.type, arc.sense, arc.when, tabs, np.array(slews),
               np.array(loads))


def cells_with_arcs(lib) -> list[str]:
    return [_s(c.args[0]) for c in lib.get_groups("cell") if arcs_of(c)]


# ------------------------------------------------------------------ stimulus
class Inst:
    """One copy of the cell: input waves {pin: (initial level, [(t50 ns, level, slew ns)])},
    the output load, and the measured edges [(t50, input pin, output pin, output rises,
    table names (delay, transition), point key)]."""

    def __init__(self, levels: dict, load: float):
        self.waves = {p: (v, []) for p, v in levels.items()}
        self.load = load
        self.meas = []
        self.quiet = []          # (from, to) ns in which the output must stay below 10 % VDD

    def edge(self, pin, t50, level, slew):
        self.waves[pin][1].append((t50, level, slew))

    def measure(self, t50, pin, out, out_rises, key):
        d, s = ("cell_rise", "rise_transition") if out_rises else ("cell_fall", "fall_transition")
        self.meas.append((t50, pin, out, out_rises, d, s, key))


def _sensitising(fn: str, tri: str | None, inputs, pin) -> list[tuple[dict, bool]]:
    """[(levels of the other inputs, output rises with the pin)] for every state of the other
    inputs in which the function follows ``pin`` (and three_state is off)."""
    others = [p for p in inputs if p != pin]
    out = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, bits))
        lo, hi = _eval(fn, {**st, pin: 0}), _eval(fn, {**st, pin: 1})
        if tri and (_eval(tri, {**st, pin: 0}) or _eval(tri, {**st, pin: 1})):
            continue
        if lo != hi:
            out.append((st, hi))
    return out


def gap(slews, load: float) -> float:
    """Time between two events of a copy, ns: the output's edge at ``load`` and the slowest
    input edge settle well within it."""
    return 1.5 + 3 * max(slews) + 25 * load


def stimulus(cell, arc: Arc) -> list[tuple[Inst, str]]:
    """The copies that measure ``arc`` at every grid point: [(Inst, note)], one per load (and
    per sensitising state), each making the arc's edges at every slew in turn, :func:`gap`
    apart."""
    pins = {_s(p.args[0]): _attrs(p) for p in cell.get_groups("pin")}
    inputs = [p for p, a in pins.items() if a.get("direction") == "input"]
    groups = {g.group_name: _attrs(g) for g in cell.groups}
    icg = _attrs(cell).get("clock_gating_integrated_cell")
    clocks = [p for p, a in pins.items() if a.get("clock") == "true"]
    R, O = arc.related, arc.pin
    lv = {p: 0 for p in inputs}
    # the data of a clock arc moves with the fastest slew of the table, well before the clock
    # edge: its slew is not an index of the table, and a slow data edge still moving when the
    # clock edge comes would lengthen the delay measured (lu_dlat_tg_x1 GATE->Q at ff, 2.5 ns)
    ds = float(min(arc.slews))
    if "ff" in groups:                                  # clock edge of a flip-flop
        ff = groups["ff"]
        d = ff["next_state"]
        act = 0 if ff["clocked_on"].startswith("!") else 1
        lv[R] = 1 - act

        def seq(i, t, s, key, gap):          # Q <- 0, then D = 1 and Q rises, D = 0 and Q falls
            for k, dv in ((0, None), (1.5, 1), (3, 0)):
                if dv is not None:
                    i.edge(d, t + (k - 0.75) * gap, dv, ds)
                i.edge(R, t + k * gap, act, s); i.edge(R, t + (k + 0.5) * gap, 1 - act, s)
                if dv is not None:
                    i.measure(t + k * gap, R, O, dv == 1, key)
            return 4 * gap
        states = [(lv, "ff")]
    elif "latch" in groups:
        la = groups["latch"]
        en, d = la["enable"].lstrip("!"), la["data_in"]
        opened = 0 if la["enable"].startswith("!") else 1
        clear = la.get("clear")
        for p in inputs:                                # clear (reset) off
            if clear and p in clear and p not in (en, d):
                lv[p] = 0 if _eval(clear, {**lv, p: 1}) else 1
        lv[en] = opened
        if R == d:                                      # transparent: D -> Q

            def seq(i, t, s, key, gap):
                i.edge(d, t, 1, s); i.measure(t, d, O, True, key)
                i.edge(d, t + gap, 0, s); i.measure(t + gap, d, O, False, key)
                return 2 * gap
        else:                                           # the opening edge of the enable

            def seq(i, t, s, key, gap):      # closed with Q = 0; D = 1, open; closed; D = 0, open
                i.edge(en, t, 1 - opened, s)
                i.edge(d, t + 0.5 * gap, 1, ds)
                i.edge(en, t + gap, opened, s); i.measure(t + gap, en, O, True, key)
                i.edge(en, t + 1.5 * gap, 1 - opened, s)
                i.edge(d, t + 2 * gap, 0, ds)
                i.edge(en, t + 2.5 * gap, opened, s); i.measure(t + 2.5 * gap, en, O, False, key)
                return 3.5 * gap
        states = [(lv, "latch")]
    elif icg:                                           # clock gate, enable on, test off
        for p, a in pins.items():
            if a.get("clock_gate_enable_pin") == "true":
                lv[p] = 1
        start = 0 if icg.startswith("latch_posedge") else 1    # the latch open
        lv[R] = start

        def seq(i, t, s, key, gap):
            i.edge(R, t, 1 - start, s); i.measure(t, R, O, start == 0, key)
            i.edge(R, t + gap, start, s); i.measure(t + gap, R, O, start == 1, key)
            return 2 * gap
        states = [(lv, "clock gate")]
    elif arc.when and len(clocks) == 2:                 # the glitch-free clock mux
        st = next(dict(zip(inputs, b)) for b in itertools.product((0, 1), repeat=len(inputs))
                  if _eval(arc.when, dict(zip(inputs, b))))
        st.update({c: 0 for c in clocks})

        def seq(i, t, s, key, gap):
            i.edge(R, t, 1, s); i.measure(t, R, O, True, key)
            i.edge(R, t + gap, 0, s); i.measure(t + gap, R, O, False, key)
            return 2 * gap
        states = [(st, "clock mux")]
    else:                                               # combinational
        fn, tri = pins[O]["function"], pins[O].get("three_state")
        states = []
        for st, pos in _sensitising(fn, tri, inputs, R):
            if not arc.when or _eval(arc.when, {**st, R: 0}):
                states.append(({**st, R: 0}, " ".join(f"{p}={v}" for p, v in st.items()), pos))

        def seq(i, t, s, key, gap, pos=True):
            i.edge(R, t, 1, s); i.measure(t, R, O, pos, key)
            i.edge(R, t + gap, 0, s); i.measure(t + gap, R, O, not pos, key)
            return 2 * gap
    out = []
    pts = set(arc.points())
    for st in states:
        for li, c in enumerate(arc.loads):
            if not any((si, li) in pts for si in range(len(arc.slews))):
                continue
            i = Inst(dict(st[0]), c)
            g = gap(arc.slews, c)
            t = g
            if st[1] == "clock mux":
                t = _settle(i, R, next(p for p in clocks if p != R)) + g
            for si, s in enumerate(arc.slews):
                if (si, li) not in pts:
                    continue
                # each slew's events its own gap, after a lead-in of its ramp
                t += 3 * s
                t += seq(i, t, s, (si, li), gap([s], c), *st[2:])
            out.append((i, st[1]))
    return out


def _settle(i: Inst, sel: str, oth: str) -> float:
    """The clock mux brought to its settled state: both clocks run 5 cycles with the select
    held (periods 1.7 and 2.3 ns, the other clock first), then the other clock gives a lone
    pulse that must not reach the output (a quiet window).  Returns the time it ends, ns."""
    warm = 0.1                                    # 20-80 % of these edges, ns
    ends = []
    for pin, t0, per in ((oth, 0.2, 2.3), (sel, 0.9, 1.7)):
        for k in range(5):
            i.edge(pin, t0 + k * per, 1, warm)
            i.edge(pin, t0 + k * per + per / 2, 0, warm)
        ends.append(t0 + 4 * per + per / 2)
    pa = max(ends) + 0.5
    i.edge(oth, pa, 1, warm); i.edge(oth, pa + 1.0, 0, warm)
    i.quiet.append((pa, pa + 1.6))
    return pa + 1.6


# ------------------------------------------------------------------ deck
def _pwl(level0: int, events, vdd: float, shape: dict) -> str:
    """PWL text: ``events`` [(t50 ns, level, slew ns)], each edge the driver shape scaled to
    its slew (progress f at t50 + tau * slew)."""
    if not events:
        return f"DC {vdd * level0:.6g}"
    pts, v = [(0.0, vdd * level0)], vdd * level0
    for t50, lvl, s in sorted(events):
        target = vdd * lvl
        for tau, f in shape["rise" if lvl else "fall"]:
            t = t50 + tau * s
            if t > pts[-1][0]:
                pts.append((t, v + f * (target - v)))
        v = target
    return "PWL(" + " ".join(f"{t:.6g}n {x:.6g}" for t, x in pts) + ")"


def deck(net: Path, subckt: str, pins, corner, insts, out: str, tstop: float):
    """(deck text, [(delay name, transition name, inst, meas index)], [(quiet-window max
    name, inst)])."""
    vdd = corner.vdd
    shape = bench.driver_shape(corner)
    lines = [f"* liberty arcs {subckt} at {corner.name}", f".lib cornerMOSlv.lib {corner.lib}",
             f".include {net}", f".temp {corner.temp}",
             ".option reltol=1e-4 trtol=0.25",
             f"VDD vdd 0 DC {vdd}"]
    ctl, names, quiet = [], [], []
    for k, i in enumerate(insts):
        node = lambda p: "vdd" if p == "VDD" else "0" if p == "VSS" else f"{p.lower()}_{k}"
        for p, (l0, ev) in i.waves.items():
            lines.append(f"V{p.lower()}_{k} {node(p)} 0 {_pwl(l0, ev, vdd, shape)}")
        lines.append(f"CL{k} {node(out)} 0 {i.load}p")
        lines.append(f"X{k} {' '.join(node(p) for p in pins)} {subckt}")
        for m, (t50, pin, o, rises, dname, sname, key) in enumerate(i.meas):
            td = max(0.0, t50 - 0.6)         # before the edge starts (its slews are <= 0.33 ns)
            e = "rise" if rises else "fall"
            ein = "rise" if i.waves[pin][1] and next(l for t, l, _ in i.waves[pin][1]
                                                     if abs(t - t50) < 1e-9) else "fall"
            lo, hi = (0.2, 0.8) if rises else (0.8, 0.2)
            d, s = f"d{k}_{m}", f"s{k}_{m}"
            ctl += [f"meas tran {d} trig v({node(pin)}) val={vdd / 2} {ein}=1 td={td}n "
                    f"targ v({node(o)}) val={vdd / 2} {e}=1 td={td}n",
                    f"meas tran {s} trig v({node(o)}) val={lo * vdd} {e}=1 td={td}n "
                    f"targ v({node(o)}) val={hi * vdd} {e}=1 td={td}n",
                    f'echo "@@RES {d} $&{d}"', f'echo "@@RES {s} $&{s}"']
            names.append((d, s, k, m))
        for m, (ta, tb) in enumerate(i.quiet):
            q = f"q{k}_{m}"
            ctl += [f"meas tran {q} max v({node(out)}) from={ta}n to={tb}n", f'echo "@@RES {q} $&{q}"']
            quiet.append((q, k))
    # 1 ps output step, 20 ps largest internal step; the tight truncation and charge tolerances
    # (trtol, chgtol) take small steps on the edges instead.  Against a 1 ps largest step
    # (5-7x the CPU time) on lu_dlat_tg_x1 ff, lu_inv_x1 tt, lu_dff_sg_x1 ss and lu_icgs_x2
    # ff, no value moved by more than 0.2 % or 0.4 ps.
    lines += [".control", "set noaskquit", f"tran 1p {tstop}n 0 20p", *ctl, ".endc", ".end", ""]
    return "\n".join(lines), names, quiet


# ------------------------------------------------------------------ extraction, fresh tables
def extracted(name: str):
    """(netlist with ngspice-safe node names, subckt, pins) of the cell drawn afresh.  The
    extraction goes to the default folder (flows.extract.BUILD), keyed by the GDS and CDL, which
    tests/test_views_verilog_spice.py reads too: one kpex run per cell and CI run."""
    c = next(c for c in lc.cell_list() if c.name == name)
    gds, cdl = lc.write_one(str(CELLS_BUILD), c.family, c.name, c.params)
    r = ex.extract(gds, name, cdl, engine="cc")
    net = Path(r.netlist)
    safe = net.with_name(net.stem + "_ngspice.sp")
    text = net.read_text().replace("\\$", "n_")
    if not safe.exists() or safe.read_text() != text:
        safe.write_text(text)
    return safe, r.subckt, r.pins


_FRESH: dict = {}


def fresh(cell, corner_key: str, arcs=None) -> dict:
    """{(arc name, table): array over the arc's points} from this file's simulation; for an arc
    with several sensitising states, the largest value over them (the slowest state).  ``arcs``:
    these (default arcs_of(cell): each table's corners).  Kept per (cell, corner, points) for
    the run, so that a damaged copy is judged on the same numbers."""
    arcs = arcs_of(cell) if arcs is None else arcs
    key = (_s(cell.args[0]), corner_key,
           tuple((a.name, tuple(a.slews), tuple(a.loads), tuple(a.points())) for a in arcs))
    if key not in _FRESH:
        _FRESH[key] = _simulate(cell, corner_key, arcs)
    return _FRESH[key]


def _simulate(cell, corner_key: str, arcs) -> dict:
    name = _s(cell.args[0])
    corner = lc.CORNERS[corner_key][0]
    net, sub, pins = extracted(name)
    got = {}
    for arc in arcs:
        insts = stimulus(cell, arc)
        if not insts:
            raise AssertionError(f"{name} {arc.name}: no state of the other inputs makes the "
                                 f"output follow {arc.related}")
        tag = re.sub(r"\W", "_", f"{arc.related}_{arc.pin}_{arc.when or ''}")
        where = ROOT / "build" / "tests" / "liberty_arcs" / corner.tag
        if arc.mask is None:       # every copy in one deck
            tstop = max(t for i, _ in insts for _, ev in i.waves.values() for t, _, _ in ev) + \
                gap(arc.slews, max(arc.loads))
            text, names, quiet = deck(net, sub, pins, corner, [i for i, _ in insts], arc.pin,
                                      tstop)
            r = ngspice.run_deck(text, where / f"{name}_{tag}_{os.getpid()}.sp")
        else:                      # a deck per copy: copies in one deck split each other's steps
            names, quiet, r = [], [], {}
            for k, (i, _) in enumerate(insts):
                used = [s for _, ev in i.waves.values() for _, _, s in ev]
                tstop = max(t for _, ev in i.waves.values() for t, _, _ in ev) + \
                    gap(used, i.load)
                text, nk, qk = deck(net, sub, pins, corner, [i], arc.pin, tstop)
                rk = ngspice.run_deck(text, where / f"{name}_{tag}_c{k}_{os.getpid()}.sp")
                for d, s_, _, m in nk:
                    r[f"{d}@{k}"], r[f"{s_}@{k}"] = rk.get(d, math.nan), rk.get(s_, math.nan)
                    names.append((f"{d}@{k}", f"{s_}@{k}", k, m))
                for q, _ in qk:
                    r[f"{q}@{k}"] = rk.get(q, math.nan)
                    quiet.append((f"{q}@{k}", k))
        for q, k in quiet:
            v = r.get(q, math.nan)
            if not v < 0.1 * corner.vdd:
                raise AssertionError(f"{name} {arc.name} at {corner_key}: the unselected clock "
                                     f"reached the output ({v:.3g} V), the cell did not settle")
        shape = (len(arc.slews), len(arc.loads))
        tab = {w: np.full(shape, -np.inf) for w in TABLES}
        for d, s, k, m in names:
            _, _, _, _, dname, sname, key = insts[k][0].meas[m]
            for w, v in ((dname, r.get(d, math.nan)), (sname, r.get(s, math.nan))):
                tab[w][key] = np.nan if not np.isfinite(v) or np.isnan(tab[w][key]) \
                    else max(tab[w][key], v * 1e9)
        for w in TABLES:
            got[(arc.name, w)] = tab[w]
    return got


def mismatches(cell, got: dict, corner_key: str, rel=ARC_REL, abs_=ARC_ABS,
               arcs=None) -> list[str]:
    """Every table value of ``cell`` (of ``arcs``, default arcs_of(cell)) off the fresh value
    by more than max(rel * |fresh|, abs_) (a fresh value that is not finite fails too), one
    line each."""
    bad = []
    for arc in arcs_of(cell) if arcs is None else arcs:
        for w in TABLES:
            f, t = got[(arc.name, w)], arc.tables[w]
            for a, b in arc.points():
                tv, fv = t[a, b], f[a, b]
                if not np.isfinite(fv) or abs(tv - fv) > max(rel * abs(fv), abs_):
                    bad.append(f"{_s(cell.args[0])} {corner_key} {arc.name} {w} at slew "
                               f"{arc.slews[a]:g} ns, load {arc.loads[b]:g} pF: table {tv:.5g}, "
                               f"fresh {fv:.5g} ns")
    return bad


def _lib(corner_key: str):
    return parse_liberty(FILES[corner_key].read_text())


def _cell(lib, name: str):
    return next(c for c in lib.get_groups("cell") if _s(c.args[0]) == name)


CELLS = cells_with_arcs(_lib("tt"))


def simulate_all(names, arcs_for=lambda cell: None) -> dict:
    """{(cell, corner): fresh(cell, corner, arcs_for(cell))} for every named cell at every
    corner, at most lugate.parallel.jobs() ngspice runs at once."""
    libs = {k: _lib(k) for k in ORDER}
    items = [(n, k) for k in ORDER for n in names]
    with ThreadPoolExecutor(parallel.jobs()) as ex:
        got = list(ex.map(lambda it: fresh(c := _cell(libs[it[1]], it[0]), it[1], arcs_for(c)),
                          items))
    return dict(zip(items, got))


@pytest.fixture(scope="module")
def simulated() -> dict:
    """Every (cell, corner) simulated at its tables' corners."""
    return simulate_all(CELLS)


@pytest.mark.kit
@pytest.mark.parametrize("corner", ORDER)
@pytest.mark.parametrize("name", CELLS)
def test_every_delay_table_matches_a_fresh_simulation(simulated, name, corner):
    cell = _cell(_lib(corner), name)
    assert mismatches(cell, simulated[(name, corner)], corner) == []


# ------------------------------------------------------------------ inside the tables (issue 61)
@pytest.fixture(scope="module")
def simulated_inner() -> dict:
    """Every cell at tt simulated at the INNER points of its tables (a deck per copy)."""
    lib = _lib("tt")
    with ThreadPoolExecutor(parallel.jobs()) as ex:
        got = list(ex.map(lambda n: fresh(c := _cell(lib, n), "tt", arcs_of(c, "inner")), CELLS))
    return dict(zip(CELLS, got))


@pytest.mark.kit
@pytest.mark.parametrize("name", CELLS)
def test_inner_table_points_match_a_fresh_simulation(simulated_inner, name):
    cell = _cell(_lib("tt"), name)
    assert mismatches(cell, simulated_inner[name], "tt", arcs=arcs_of(cell, "inner")) == []


def swap_load_columns(text: str, cell: str, a: int, b: int) -> str:
    """``text`` with load columns a and b exchanged in every delay_7x9 table of ``cell``."""
    from lugate.views import liberty as lv
    x, y = lv._groups(text, "cell")[cell]
    part = text[x:y]

    def one(m):
        rows = re.findall(r'"([^"]*)"', m.group(2))
        out = []
        for r in rows:
            v = [t.strip() for t in r.split(",")]
            v[a], v[b] = v[b], v[a]
            out.append('"' + ", ".join(v) + '"')
        return m.group(1) + ", \\\n                  ".join(out) + ")"
    new, n = re.subn(r'(\(delay_7x9\) \{\s*index_1 \("[^"]*"\);\s*index_2 \("[^"]*"\);\s*'
                     r'values \()((?:"[^"]*"(?:, \\\s*)?)+)\)', one, part)
    if not n:
        raise AssertionError(f"{cell}: no delay_7x9 table")
    return text[:x] + new + text[y:]


@pytest.mark.kit
def test_exchanged_load_columns_fail(simulated_inner):
    """Issue 61's damage: the typ file with lu_dlatr_sg_x1's 0.005 and 0.01 pF load columns
    exchanged in every delay table (the four corners alone passed it) is named at an inner
    point; the committed file passes (the test above)."""
    text = swap_load_columns(FILES["tt"].read_text(), "lu_dlatr_sg_x1", 1, 2)
    cell = _cell(parse_liberty(text), "lu_dlatr_sg_x1")
    good = arcs_of(_cell(_lib("tt"), "lu_dlatr_sg_x1"), "inner")
    assert any(not np.array_equal(a.tables[w], b.tables[w]) for a, b in
               zip(good, arcs_of(cell, "inner")) for w in TABLES)      # the copy differs
    m = mismatches(cell, simulated_inner["lu_dlatr_sg_x1"], "tt", arcs=arcs_of(cell, "inner"))
    assert m and all("load 0.005 pF" in x or "load 0.01 pF" in x for x in m), m


def test_inner_points_cover_every_inner_row_and_column():
    assert {a for a, _ in INNER} == set(range(1, 6)) and {b for _, b in INNER} == set(range(1, 8))


# ------------------------------------------------------------------ the check catches faults
def _halved(text: str) -> str:
    sys.path.insert(0, str(Path(__file__).parent))
    from test_liberty_regen import halve_clk_q_rise
    return halve_clk_q_rise(text)


@pytest.mark.kit
def test_halved_delay_fails():
    """Issue 46's damage: the typ file with lu_dff_sg_x1 CLK->Q cell_rise at its last slew and
    load halved.  Exactly that entry is named; the committed file passes."""
    good = _cell(_lib("tt"), "lu_dff_sg_x1")
    bad = _cell(parse_liberty(_halved(FILES["tt"].read_text())), "lu_dff_sg_x1")
    got = fresh(good, "tt")
    assert mismatches(good, got, "tt") == []
    m = mismatches(bad, got, "tt")
    a = next(a for a in arcs_of(good) if a.related == "CLK")
    assert len(m) == 1 and (f"CLK->Q (rising_edge) cell_rise at slew {a.slews[-1]:g} ns, load "
                            f"{a.loads[-1]:g} pF") in m[0], m


# ------------------------------------------------------------------ off the grid (issue 48)
# STA reads a table between its entries.  For a combinational and a clocked cell, every arc is
# read (sta_read) on points off the committed grid, inside the range the file allows, and
# compared with a fresh simulation at those points, within the same tolerance.  The points:
# slews between the kit's index values and one of them (0.0966 ns, the kit's typical point, with
# 0.0234 pF: issue 48's lu_nand2_x1 case); loads below the kit's second index, where a slow
# input's delay bends most, and between the larger ones.
OFF_SLEWS = (0.05, 0.0966, 0.25, 0.9, 1.8)          # ns
OFF_LOADS = (0.003, 0.0075, 0.0234, 0.05, 0.24)     # pF
OFF_CELLS = ("lu_nand2_x1", "lu_dff_sg_x1")
ISSUE_48 = ROOT / "tests" / "fixtures" / "c-lib-regen" / "lugate_typ_1p20V_27C.committed-6b62e3f.lib"


def off_grid(cell) -> list[Arc]:
    return [read_at(a, OFF_SLEWS, OFF_LOADS) for a in arcs_of(cell, "all")]


@pytest.fixture(scope="module")
def simulated_off_grid() -> dict:
    return simulate_all(OFF_CELLS, off_grid)


@pytest.mark.kit
@pytest.mark.parametrize("corner", ORDER)
@pytest.mark.parametrize("name", OFF_CELLS)
def test_tables_read_off_the_grid_match_a_fresh_simulation(simulated_off_grid, name, corner):
    cell = _cell(_lib(corner), name)
    arcs = off_grid(cell)
    lib = _lib(corner)
    assert arcs and max(OFF_SLEWS) <= float(lib["default_max_transition"]) and \
        max(OFF_LOADS) <= float(lib["default_max_capacitance"])       # inside the file's range
    assert mismatches(cell, simulated_off_grid[(name, corner)], corner, arcs=arcs) == []


@pytest.mark.kit
def test_kit_loads_alone_read_short(simulated_off_grid):
    """The typ file with lu_nand2_x1's 0.005 and 0.01 pF columns taken out (the kit's own load
    index): STA reads its delays at 0.003 and 0.0075 pF by a line from 1 to 23.4 fF, which the
    check names; the same points pass on the committed file (the test above)."""
    from test_liberty_regen import cut
    kit = lc.Grid("kit loads", lc.KIT_SLEWS, lc.KIT_LOADS, lc.KIT_SLEWS, lc.KIT_LOADS,
                  lc.KIT_SLEWS, 0.0)
    cell = _cell(parse_liberty(cut(FILES["tt"].read_text(), "lu_nand2_x1", kit)), "lu_nand2_x1")
    assert all(len(a.loads) == 7 for a in arcs_of(cell, "all"))
    m = mismatches(cell, simulated_off_grid[("lu_nand2_x1", "tt")], "tt", arcs=off_grid(cell))
    assert m and all("load 0.003 pF" in x or "load 0.0075 pF" in x for x in m), m
    assert any("cell_rise at slew 1.8 ns, load 0.0075 pF" in x for x in m), m


@pytest.mark.kit
def test_issue_48_delay_case_fails(simulated_off_grid):
    """Issue 48's case: the typ file of 6b62e3f (2x2 tables) read at lu_nand2_x1 A->Y, 0.0966 ns
    and 0.0234 pF, is 16 % (cell_rise) and 11 % (cell_fall) short of the fresh simulation."""
    cell = _cell(parse_liberty(ISSUE_48.read_text()), "lu_nand2_x1")
    m = mismatches(cell, simulated_off_grid[("lu_nand2_x1", "tt")], "tt", arcs=off_grid(cell))
    for w in ("cell_rise", "cell_fall"):
        assert any(f"A->Y (combinational) {w} at slew 0.0966 ns, load 0.0234 pF" in x
                   for x in m), (w, m)


TOY = """library (x) {
  cell (c) {
    pin (A) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
%s
      }
    }
  }
}
"""


def _toy(values: dict):
    """A one-arc cell whose four 2x2 tables are ``values`` {table: 2x2 list}."""
    t = "\n".join(f'        {w} (d) {{ index_1 ("0.0186, 0.3294"); index_2 ("0.001, 0.0648"); '
                  f'values ({", ".join(chr(34) + ", ".join(map(str, r)) + chr(34) for r in v)}); }}'
                  for w, v in values.items())
    return next(iter(parse_liberty(TOY % t).get_groups("cell")))


BASE = {w: [[0.02, 0.3], [0.1, 0.4]] for w in TABLES}
FRESH = {("A->Y (combinational)", w): np.array(v) for w, v in BASE.items()}


def _scaled(w, a, b, f):
    v = {k: [list(r) for r in x] for k, x in BASE.items()}
    v[w][a][b] = round(v[w][a][b] * f, 9)
    return _toy(v)


@pytest.mark.parametrize("f,fails", [(1.11, True), (1.09, False), (0.89, True), (0.91, False)])
@pytest.mark.parametrize("w", TABLES)
def test_rel_limit_each_side(w, f, fails):
    """One value of one table 9 or 11 % above or below the fresh value (0.3 ns: the relative
    term rules); only that value is named, the other 15 pass."""
    m = mismatches(_scaled(w, 0, 1, f), FRESH, "tt")
    assert len(m) == int(fails), m
    if fails:
        assert f"{w} at slew 0.0186 ns, load 0.0648 pF" in m[0], m


@pytest.mark.parametrize("d,fails", [(0.0021, True), (0.0019, False), (-0.0021, True),
                                     (-0.0019, False)])
def test_abs_limit_each_side(d, fails):
    """At a fresh value of 18.5 ps, 10 % is 1.85 ps, so ARC_ABS (2 ps) rules: a table value
    2.1 ps off either way fails, 1.9 ps off passes."""
    v = {k: [list(r) for r in x] for k, x in BASE.items()}
    v["cell_fall"][0][0] = round(0.0185 + d, 9)
    fr = dict(FRESH)
    fr[("A->Y (combinational)", "cell_fall")] = np.array([[0.0185, 0.3], [0.1, 0.4]])
    m = mismatches(_toy(v), fr, "ff")
    assert len(m) == int(fails), m


def test_unmeasured_fresh_value_fails():
    fr = dict(FRESH)
    fr[("A->Y (combinational)", "rise_transition")] = np.array([[0.02, np.nan], [0.1, 0.4]])
    m = mismatches(_toy(BASE), fr, "ss")
    assert len(m) == 1 and "fresh nan" in m[0], m


@pytest.mark.parametrize("order", [0, 1])
def test_worst_over_states_takes_the_largest(order):
    """bench.worst_over_states on two states each slower at some points, in both orders: every
    entry the larger; a NaN in either state stays NaN."""
    a = {"sense": "negative_unate", "cell_rise": np.array([[1.0, 4.0], [2.0, np.nan]])}
    b = {"sense": "negative_unate", "cell_rise": np.array([[3.0, 2.0], [2.5, 1.0]])}
    states = [a, b] if order == 0 else [b, a]
    got = bench.worst_over_states({("A", "Y", i): t for i, t in enumerate(states)})
    v = got[("A", "Y")]["cell_rise"]
    assert v[0, 0] == 3.0 and v[0, 1] == 4.0 and v[1, 0] == 2.5 and np.isnan(v[1, 1])
    assert np.isnan(a["cell_rise"][1, 1]) and a["cell_rise"][0, 0] == 1.0   # inputs untouched


def test_sta_read_between_outside_and_on_one_point():
    """sta_read on a toy table v = 10 x + y (exact for bilinear reading): on an entry, between
    entries, past the last index and before the first (extrapolated along the end intervals);
    an index of one point is read as constant along it."""
    i1, i2 = np.array([0.1, 0.5, 2.0]), np.array([0.01, 0.1])
    v = np.array([[10 * x + y for y in i2] for x in i1])
    for x, y in ((0.5, 0.1), (0.3, 0.05), (2.5, 0.2), (0.05, 0.0)):
        assert abs(sta_read(i1, i2, v, x, y) - (10 * x + y)) < 1e-12, (x, y)
    assert sta_read(np.array([0.3]), i2, v[1:2], 9.0, 0.05) == pytest.approx(5.05)
    assert sta_read(np.array([0.3]), np.array([0.02]), [[7.0]], 1.0, 1.0) == 7.0
