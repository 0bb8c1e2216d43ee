"""min_pulse_width entries of the committed Liberty files against simulations of this file's
own (issue 61: every high-pulse entry of the flip-flops and active-high latches said 0 ns).

The entries: rise_constraint = the narrowest high pulse of the clock pin, fall_constraint = the
narrowest low pulse, each over the clock's slew (index_1).  Every pulse of every cell with a
min_pulse_width group is checked at the points of POINTS (every corner at the first slew, tt
at a middle one).  For each, this file simulates the extracted cell with a pulse of its own
sequence (one ngspice process, one run per width and data value):

* flip-flop, the pulse at the capturing level (a rising-edge flip-flop's high pulse): the clock
  loads the old value at a first edge and goes back; the data moves to the new value; the pulse
  opens with the capturing edge and closes after its width;
* flip-flop, the pulse at the other level: the clock loads the old value and stays at the
  capturing level; the data moves; the pulse leaves that level for its width and the capturing
  edge that ends it takes the data;
* latch, the pulse at the open level: closed with the old value, the data moves, the latch is
  opened for the pulse's width and closed again.  A latch has no entry for its closed level
  (the pulse there does nothing); one in the file is an error.

A width is taken when, for the data's new value 1 and 0 alike (runs of their own), Q ends
within KEEP (10 %) of VDD of the new value's rail and stays there over the last gap, and Q's
50 % crossing comes at most PUSH (10 %) later, counted from the edge that lets the value
through (the pulse's first edge; for a flip-flop's other-level pulse its last), than with a
pulse a gap wide (the relaxed runs).  Widths are 50 % to 50 %; two edges closer than their own
length are one runt pulse: an edge that starts before the previous one ended starts from the
voltage that one reached (the convention of the files' pulses, lugate.char.bench.Wave).  A width
of 0 or less is no pulse and is not taken (not simulated).

Verdict (:func:`verdict`), the band of test_liberty_constraints.py: a pulse LOW wider than the
entry (the larger of 10 ps and 5 % of the entry) must be taken, else the entry is short; a pulse
HIGH narrower (the entry less the larger of 40 ps and 30 % of the width) must not be, else the
entry is long.  An entry of 0, a halved or a doubled one, and the high and low pulses exchanged
where they differ by more than the band, fail.

Shared with the harness, as in test_liberty_arcs.py: the extracted netlist and the input edge's
shape (the kit inverter's output, bench.driver_shape).  Cost: one ngspice run costs about as
much alone as in a deck of 14 copies divided by 14 squared (the copies' edges split each
other's steps), so every run here has one copy (ngspice.run_serial).
"""
from __future__ import annotations

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

sys.path.insert(0, str(Path(__file__).parent))
from test_liberty_arcs import FILES, ROOT, _attrs, _cell, _eval, _lib, _s, extracted  # noqa: E402
from test_liberty_constraints import HIGH, LOW  # noqa: E402

from lugate import parallel  # noqa: E402
from lugate.char import bench  # noqa: E402
from lugate.flows import ngspice  # noqa: E402
from lugate.views import liberty_char as lc  # noqa: E402

ORDER = ("ff", "tt", "ss")
POINTS = tuple((k, 0) for k in ORDER) + (("tt", 3),)   # (corner, slew index of the entry)
LOAD = 0.0234              # pF on Q (the harness's CONSTRAINT_LOAD)
KEEP = 0.10                # Q within 10 % of VDD of its rail at the end and over the last gap
PUSH = 0.10                # Q's 50 % crossing at most 10 % later than the relaxed run's
WORK = ROOT / "build" / "tests" / "liberty_mpw"


def full(s: float) -> float:
    """0-100 % time (ns) of an edge of 20-80 % slew s (ns), as bench.full."""
    return s / 0.6


# ------------------------------------------------------------------ the pulse
def pulse_points(level0: int, events, vdd: float, shape: dict) -> list[tuple[float, float]]:
    """[(t ns, V)] of a wave from ``events`` [(t50 ns, level, slew ns)] in time order, each
    edge the driver shape scaled to its slew; an edge that starts (its shape's first point)
    before the previous edge ended cuts it there and starts from the voltage it reached."""
    pts = [(0.0, vdd * level0)]
    last_t = -math.inf
    for t50, lvl, s in events:
        if t50 < last_t:
            raise ValueError(f"pulse_points: events out of time order ({t50} after {last_t})")
        last_t = t50
        edge = shape["rise" if lvl else "fall"]
        ts = max(t50 + edge[0][0] * s, 0.0)
        if ts < pts[-1][0]:
            v_at = float(np.interp(ts, [p[0] for p in pts], [p[1] for p in pts]))
            pts = [p for p in pts if p[0] < ts] + [(ts, v_at)]
        v0 = pts[-1][1]
        if ts > pts[-1][0]:
            pts.append((ts, v0))
        target = vdd * lvl
        for tau, f in edge[1:]:
            pts.append((max(t50 + tau * s, pts[-1][0] + 1e-6), v0 + f * (target - v0)))
    return pts


def _pwl_body(pts) -> str:
    return " ".join(f"{t * 1e-9:.7e} {v:.6g}" for t, v in pts)


class Pulse:
    """One entry's experiment: a pulse at ``level`` (1 high, 0 low) on the clock pin with edges
    of slew ``slew`` (ns), Q loaded with LOAD."""

    def __init__(self, cell, level: int, slew: float):
        name = _s(cell.args[0])
        pins = {_s(p.args[0]): _attrs(p) for p in cell.get_groups("pin")}
        groups = {g.group_name: _attrs(g) for g in cell.groups}
        inputs = [p for p, x in pins.items() if x.get("direction") == "input"]
        self.name, self.level, self.slew = name, level, slew
        self.held = {}
        if "ff" in groups:
            ff = groups["ff"]
            self.kind, self.clock, self.data = "ff", ff["clocked_on"].lstrip("!"), ff["next_state"]
            self.act = 0 if ff["clocked_on"].startswith("!") else 1   # the capturing level
            func = ff.get("clear")
        elif "latch" in groups:
            la = groups["latch"]
            self.kind, self.clock, self.data = "latch", la["enable"].lstrip("!"), la["data_in"]
            self.act = 0 if la["enable"].startswith("!") else 1       # the open level
            func = la.get("clear")
            if level != self.act:
                raise AssertionError(f"{name}: a min_pulse_width entry for the latch's closed "
                                     f"level ({'high' if level else 'low'} pulse of {self.clock})")
        else:
            raise AssertionError(f"{name}: min_pulse_width on a cell with no ff or latch group")
        if self.data not in inputs:
            raise AssertionError(f"{name}: the data {self.data!r} is not an input pin")
        for p in inputs:                    # clear off
            if p not in (self.clock, self.data):
                if not func or p not in func:
                    raise AssertionError(f"{name}: input {p} has no level here")
                self.held[p] = 0 if _eval(func, {p: 1}) else 1
        iq = _s(next(g for g in cell.groups if g.group_name in ("ff", "latch")).args[0])
        self.out = next((p for p, x in pins.items() if x.get("direction") == "output"
                         and x.get("function") == iq), None)
        if self.out is None:
            raise AssertionError(f"{name}: no output pin with function {iq}")
        fc = full(slew)
        self.gap = 1.0 + 3 * fc + 25 * LOAD
        self.t0 = 0.5 + fc
        self.t1 = self.t0 + (2.5 * self.gap if self._after else self.gap)
        self.wmax = self.gap                # the relaxed runs' width, the widest simulated
        self.tstop = self.t1 + self.wmax + 2 * self.gap

    @property
    def _after(self) -> bool:
        """The pulse follows the edge that lets the value through (a flip-flop's pulse at its
        capturing level, a latch's open pulse)."""
        return self.level == self.act

    def waves(self, w: float, v: int) -> dict:
        """{pin: (level0, events)} of one run: pulse width w ns, the data's new value v."""
        a, s, g, t0, t1 = self.act, self.slew, self.gap, self.t0, self.t1
        ds = 0.0186          # the data's slew: it moves a gap away from every clock edge
        out = {p: (x, []) for p, x in self.held.items()}
        if self.kind == "latch":          # open with the old value, closed, pulse
            out[self.clock] = (a, [(t0, 1 - a, s), (t1, a, s), (t1 + w, 1 - a, s)])
            out[self.data] = (1 - v, [(t0 + 0.5 * g, v, ds)])
        elif self._after:                 # load, back, data, pulse at the capturing level
            out[self.clock] = (1 - a, [(t0, a, s), (t0 + g, 1 - a, s), (t1, a, s),
                                       (t1 + w, 1 - a, s)])
            out[self.data] = (1 - v, [(t0 + 1.5 * g, v, ds)])
        else:                             # load and stay, data, pulse at the other level
            out[self.clock] = (1 - a, [(t0, a, s), (t1, 1 - a, s), (t1 + w, a, s)])
            out[self.data] = (1 - v, [(t0 + 0.5 * g, v, ds)])
        return out

    def event(self, w: float) -> float:
        """The 50 % time (ns) of the edge that lets the new value through."""
        return self.t1 if self._after else self.t1 + w

    def meas(self, node: str, v: int, w: float, vdd: float) -> list[str]:
        e = "rise" if v else "fall"
        td = self.event(w) - full(self.slew)
        end = self.tstop - 0.05
        return [f"meas tran q when v({node})={vdd / 2} {e}=1 td={td * 1e-9:.7e}",
                f"meas tran m find v({node}) at={end * 1e-9:.7e}",
                f"meas tran e {'min' if v else 'max'} v({node}) from={(end - self.gap) * 1e-9:.7e} "
                f"to={end * 1e-9:.7e}"]

    def kept(self, r: dict, v: int, vdd: float) -> bool:
        m, e = r.get("m", math.nan), r.get("e", math.nan)
        if not (math.isfinite(m) and math.isfinite(e)):
            raise AssertionError(f"{self.name}: Q not measured ({r})")
        return all(abs(x - vdd * v) < KEEP * vdd for x in (m, e))

    def delay(self, r: dict, w: float) -> float:
        t = r.get("q", math.nan)
        return t * 1e9 - self.event(w) if math.isfinite(t) else math.inf


def simulate(name: str, corner_key: str, plan: Pulse, ws) -> dict:
    """{width: taken} for the widths ``ws`` (ns): one ngspice process, the two relaxed runs
    first, then a run per width > 0 and data value."""
    corner = lc.CORNERS[corner_key][0]
    vdd = corner.vdd
    net, sub, pins = extracted(name)
    shape = bench.driver_shape(corner)
    live = [w for w in ws if w > 0]
    runs = [(plan.wmax, 1), (plan.wmax, 0)] + [(w, v) for w in live for v in (1, 0)]
    node = lambda p: "vdd" if p == "VDD" else "0" if p == "VSS" else f"{p.lower()}_0"
    waves0 = plan.waves(plan.wmax, 1)
    lines = [f"* liberty min_pulse_width {sub} {'high' if plan.level else 'low'} pulse, slew "
             f"{plan.slew} ns, at {corner.name}", f".lib cornerMOSlv.lib {corner.lib}",
             f".include {net}", f".temp {corner.temp}", ".option reltol=1e-4 trtol=0.25",
             f"VDD vdd 0 DC {vdd}"]
    for p, (l0, ev) in waves0.items():
        lines.append(f"V{p.lower()}_0 {node(p)} 0 PWL({_pwl_body(pulse_points(l0, ev, vdd, shape))})")
    lines += [f"CL0 {node(plan.out)} 0 {LOAD}p", f"X0 {' '.join(node(p) for p in pins)} {sub}"]
    tmax = min(100e-12, max(20e-12, plan.slew * 1e-9 / 25))
    ctl = []
    for w, v in runs:
        alter = [f"alter @v{p.lower()}_0[pwl] = [ {_pwl_body(pulse_points(l0, ev, vdd, shape))} ]"
                 for p, (l0, ev) in plan.waves(w, v).items()]
        ctl.append({"alter": alter, "analysis": f"tran 1e-12 {plan.tstop * 1e-9:.7e} 0 {tmax:.3e}",
                    "meas": plan.meas(node(plan.out), v, w, vdd), "results": ["q", "m", "e"]})
    tag = f"{'hi' if plan.level else 'lo'}_s{plan.slew:g}"
    rs = ngspice.run_serial("\n".join(lines) + "\n", ctl,
                            WORK / corner_key / f"{name}_{tag}_{os.getpid()}.sp")
    d0 = {}
    for r, (w, v) in zip(rs[:2], runs[:2]):
        d0[v] = plan.delay(r, w)
        if not (0 < d0[v] < math.inf and plan.kept(r, v, vdd)):
            raise AssertionError(f"{name} {tag} {corner_key}: the relaxed run ({w:.3f} ns, data "
                                 f"{v}) did not take the new value (delay {d0[v]} ns)")
    ok = {}
    for r, (w, v) in zip(rs[2:], runs[2:]):
        t = plan.kept(r, v, vdd) and plan.delay(r, w) <= (1 + PUSH) * d0[v]
        ok[w] = ok.get(w, True) and t
    return {w: ok.get(w, False) for w in ws}


def bounds(entry: float) -> tuple[float, float]:
    """(w_in, w_out) ns: the widths :func:`verdict` tries around an entry."""
    w_in = entry + max(LOW[0], LOW[1] * entry)
    w_out = min(entry - HIGH[0], entry / (1 + HIGH[1]))
    return w_in, w_out


def verdict(entry: float, taken) -> str | None:
    """None, or why ``entry`` (ns) is wrong: ``taken(widths)`` -> {width: taken} (both data
    values).  A pulse LOW wider than the entry must be taken, one HIGH narrower must not."""
    w_in, w_out = bounds(entry)
    got = taken([w_in, w_out])
    if not got[w_in]:
        return (f"entry {entry:.4f} ns short: a pulse of {w_in:.4f} ns (the entry + LOW) does "
                "not take the new value")
    if got[w_out]:
        return (f"entry {entry:.4f} ns long: a pulse of {w_out:.4f} ns (the entry - HIGH) "
                "already takes it")
    return None


# ------------------------------------------------------------------ the entries
def entries(cell) -> list[tuple[str, int, np.ndarray, np.ndarray]]:
    """[(clock pin, level, index_1, values)] of the cell's min_pulse_width groups (level 1 =
    rise_constraint, the high pulse)."""
    out = []
    for p in cell.get_groups("pin"):
        for t in p.get_groups("timing"):
            if _s(t["timing_type"]) != "min_pulse_width":
                continue
            for g in t.groups:
                if g.group_name not in ("rise_constraint", "fall_constraint"):
                    raise AssertionError(f"{_s(cell.args[0])}: unknown group {g.group_name} in "
                                         "min_pulse_width")
                i1 = np.array(g.get_array("index_1"), dtype=float).ravel()
                vals = np.array(g.get_array("values"), dtype=float).ravel()
                if len(i1) != len(vals) or not np.all(np.isfinite(vals)):
                    raise AssertionError(f"{_s(cell.args[0])} {g.group_name}: garbled values")
                out.append((_s(p.args[0]), int(g.group_name == "rise_constraint"), i1, vals))
    return out


def expected_levels(cell) -> set:
    """The pulses the cell's min_pulse_width must give: both levels of a flip-flop's clock, the
    open level of a latch's enable."""
    groups = {g.group_name: _attrs(g) for g in cell.groups}
    if "ff" in groups:
        return {0, 1}
    if "latch" in groups:
        return {0 if groups["latch"]["enable"].startswith("!") else 1}
    return set()


def mpw_cells(lib) -> list[str]:
    return [_s(c.args[0]) for c in lib.get_groups("cell") if expected_levels(c)]


_TT = _lib("tt")
CELLS = mpw_cells(_TT)
ITEMS = [(n, k, lvl, si) for k, si in POINTS for n in CELLS
         for lvl in sorted(expected_levels(_cell(_TT, n)), reverse=True)]


def _id(it) -> str:
    n, k, lvl, si = it
    return f"{n}-{'high' if lvl else 'low'}-slew{si}-{k}"


def entry(cell, level: int, si: int) -> tuple[float, float]:
    """(clock slew, entry) ns of the cell's ``level`` pulse at slew index si."""
    for _, lvl, i1, vals in entries(cell):
        if lvl == level:
            return float(i1[si]), float(vals[si])
    raise AssertionError(f"{_s(cell.args[0])}: no min_pulse_width "
                         f"{'rise' if level else 'fall'}_constraint")


_TAKEN: dict = {}      # (item, width) -> taken, for the run: a damaged copy is judged on the
                       # same simulations wherever it asks for the same widths


def judge(libs, items) -> dict:
    """{item: verdict} of the entries of ``items`` in ``libs`` (simulating the widths not yet
    simulated, lugate.parallel.jobs() items at a time)."""
    def one(it):
        n, k, lvl, si = it
        cell = _cell(libs[k], n)
        s, e = entry(cell, lvl, si)

        def taken(ws):
            new = [w for w in ws if (it, w) not in _TAKEN]
            if new:
                for w, t in simulate(n, k, Pulse(cell, lvl, s), new).items():
                    _TAKEN[(it, w)] = t
            return {w: _TAKEN[(it, w)] for w in ws}
        return verdict(e, taken)
    with ThreadPoolExecutor(parallel.jobs()) as ex:
        return dict(zip(items, ex.map(one, items)))


def named(libs, items) -> list[str]:
    """'<item>: why' for each item whose entry in ``libs`` fails :func:`verdict`."""
    return [f"{_id(it)}: {v}" for it, v in judge(libs, items).items() if v]


@pytest.fixture(scope="module")
def committed() -> dict:
    return judge({k: _lib(k) for k in ORDER}, ITEMS)


@pytest.mark.parametrize("corner", ORDER)
def test_every_clock_has_its_pulses(corner):
    """Every flip-flop has both pulses of its clock, every latch the open one, at every slew
    of the file's constraint index, none 0 or less."""
    lib = _lib(corner)
    assert len(mpw_cells(lib)) >= 9
    for n in mpw_cells(lib):
        cell = _cell(lib, n)
        got = entries(cell)
        assert {lvl for _, lvl, _, _ in got} == expected_levels(cell), n
        for pin, lvl, i1, vals in got:
            assert len(i1) == 7 and np.all(vals > 0), (n, pin, lvl, vals)


@pytest.mark.kit
@pytest.mark.parametrize("item", ITEMS, ids=[_id(i) for i in ITEMS])
def test_min_pulse_width_against_fresh_simulation(committed, item):
    assert committed[item] is None, f"{_id(item)}: {committed[item]}"


# ------------------------------------------------------------------ the check catches faults
def _set_entry(text: str, cell: str, level: int, fn) -> str:
    """``text`` with ``cell``'s min_pulse_width rise (level 1) or fall constraint values
    replaced by fn(list of floats) -> list of floats."""
    from lugate.views import liberty as lv
    a, b = lv._groups(text, "cell")[cell]
    i = text.index("timing_type : min_pulse_width", a, b)
    j = text.index(f"{'rise' if level else 'fall'}_constraint", i, b)
    v0 = text.index('values ("', j) + len('values ("')
    v1 = text.index('")', v0)
    vals = [float(x) for x in text[v0:v1].split(",")]
    return text[:v0] + ", ".join(f"{x:g}" for x in fn(vals)) + text[v1:]


@pytest.mark.kit
def test_issue_61_zero_entry_fails():
    """Issue 61's damage, checked on its own (two runs and the relaxed pair, seconds): the typ
    file with lu_dff_sg_x1's CLK high-pulse entry at slew 0.0186 ns set to 0 is named short;
    the committed entry passes."""
    it = ("lu_dff_sg_x1", "tt", 1, 0)
    bad = _set_entry(FILES["tt"].read_text(), "lu_dff_sg_x1", 1, lambda v: [0.0] + v[1:])
    m = named({"tt": parse_liberty(bad)}, [it])
    assert len(m) == 1 and m[0].startswith("lu_dff_sg_x1-high-slew0-tt: entry 0.0000 ns short"), m
    assert named({"tt": _lib("tt")}, [it]) == []


@pytest.mark.kit
def test_halved_and_doubled_entries_fail(committed):
    """lu_dff_sg_x1's CLK high-pulse entries halved in all three files (issue 61's second
    damage), and doubled: every checked point of that pulse is named, short or long, and
    nothing else of that cell."""
    mine = [it for it in ITEMS if it[0] == "lu_dff_sg_x1"]
    for f, why in ((0.5, "short"), (2.0, "long")):
        libs = {k: parse_liberty(_set_entry(FILES[k].read_text(), "lu_dff_sg_x1", 1,
                                            lambda v: [f * x for x in v])) for k in ORDER}
        m = named(libs, mine)
        want = sorted(_id(it) for it in mine if it[2] == 1)
        assert sorted(x.split(":")[0] for x in m) == want and all(why in x for x in m), (f, m)


@pytest.mark.kit
def test_high_and_low_pulses_exchanged_fail(committed):
    """lu_dff_sg_x1 at tt with its high- and low-pulse entries exchanged (a swapped edge):
    both are named at the first slew, where they differ by more than the band (0.17 against
    0.36 ns in the files of issue 61)."""
    from lugate.views import liberty as lv
    text = FILES["tt"].read_text()
    a, b = lv._groups(text, "cell")["lu_dff_sg_x1"]
    part = text[a:b].replace("rise_constraint (mpw", "\0").replace(
        "fall_constraint (mpw", "rise_constraint (mpw").replace("\0", "fall_constraint (mpw")
    its = [("lu_dff_sg_x1", "tt", 1, 0), ("lu_dff_sg_x1", "tt", 0, 0)]
    hi, lo = (entry(_cell(_lib("tt"), "lu_dff_sg_x1"), lvl, 0)[1] for lvl in (1, 0))
    assert lo > 1.3 * hi + 0.05, (hi, lo)          # they differ by more than the band
    m = named({"tt": parse_liberty(text[:a] + part + text[b:])}, its)
    assert sorted(x.split(":")[0] for x in m) == sorted(_id(i) for i in its), m


# ------------------------------------------------------------------ the parts, no simulation
def _need(*needs):
    """taken() of a toy cell whose data values need these widths (ns)."""
    return lambda ws: {w: w > 0 and all(w >= q for q in needs) for w in ws}


@pytest.mark.parametrize("entry_,need_,fails", [
    (0.5 / 1.05 + 1e-4, 0.5, None), (0.5 / 1.05 - 1e-4, 0.5, "short"),     # LOW, relative term
    (0.09 + 1e-4, 0.1, None), (0.09 - 1e-4, 0.1, "short"),                 # LOW, absolute term
    (0.65 - 1e-4, 0.5, None), (0.65 + 1e-4, 0.5, "long"),                  # HIGH, relative term
    (0.09 - 1e-4, 0.05, None), (0.09 + 1e-4, 0.05, "long"),                # HIGH, absolute term
    (0.0, 0.166, "short"), (0.03, 0.0001, None),                           # 0; tiny need
])
def test_band_each_side_each_term(entry_, need_, fails):
    """verdict() on a toy cell that needs need_ ns: just inside and just past each side of the
    band, on each of its two terms."""
    v = verdict(entry_, _need(need_))
    assert (v is None) if fails is None else (v is not None and fails in v), v


@pytest.mark.parametrize("order", [0, 1])
def test_both_data_values_must_be_taken(order):
    """A width counts only when both data values are taken: on a toy cell whose two values
    need 0.14 and 0.17 ns, in either order, an entry of 0.15 ns is short and 0.17 passes (the
    smaller of the two needs would be a fault)."""
    needs = (0.14, 0.17) if order == 0 else (0.17, 0.14)
    assert "short" in verdict(0.15, _need(*needs))
    assert verdict(0.17, _need(*needs)) is None


def _toy_cell(text: str):
    return next(iter(parse_liberty("library (x) {\n" + text + "\n}\n").get_groups("cell")))


FF_TOY = """  cell (t) {
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (D) { direction : input; }
    pin (CLK) { direction : input; clock : true;
      timing () { related_pin : "CLK"; timing_type : min_pulse_width;
%s
      }
    }
    pin (Q) { direction : output; function : "IQ"; }
  }"""
RISE = '        rise_constraint (m) { index_1 ("0.0186, 2.5"); values ("0.16, 2.0"); }'
FALL = '        fall_constraint (m) { index_1 ("0.0186, 2.5"); values ("0.35, 2.5"); }'


def test_missing_or_garbled_entry_fails():
    """A flip-flop with one pulse missing, or a value that is not a number, or a value count
    that does not match the index: an error or a failed check, never a pass."""
    assert {lvl for _, lvl, _, _ in entries(_toy_cell(FF_TOY % (RISE + "\n" + FALL)))} == {0, 1}
    with pytest.raises(AssertionError, match="no min_pulse_width fall_constraint"):
        entry(_toy_cell(FF_TOY % RISE), 0, 0)
    assert {lvl for _, lvl, _, _ in entries(_toy_cell(FF_TOY % RISE))} != \
        expected_levels(_toy_cell(FF_TOY % RISE))
    with pytest.raises((AssertionError, ValueError)):
        entries(_toy_cell(FF_TOY % RISE.replace('"0.16, 2.0"', '"0.16, x"')))
    with pytest.raises(AssertionError, match="garbled"):
        entries(_toy_cell(FF_TOY % RISE.replace('"0.16, 2.0"', '"0.16"')))


def test_latch_closed_level_entry_is_an_error():
    toy = FF_TOY.replace('ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }',
                         'latch (IQ, IQN) { enable : "CLK"; data_in : "D"; }')
    with pytest.raises(AssertionError, match="closed level"):
        Pulse(_toy_cell(toy % RISE), 0, 0.0186)


def test_pulse_points_cut_a_runt_and_keep_the_order():
    """Two edges at one time are no pulse: the wave does not rise and stay (issue 61's
    harness fault); a pulse narrower than its edges turns at the voltage it reached; events
    out of time order are refused."""
    shape = {"rise": [(-0.8, 0.0), (0.0, 0.5), (2.0, 1.0)],
             "fall": [(-0.8, 0.0), (0.0, 0.5), (2.0, 1.0)]}
    p = pulse_points(0, [(1.0, 1, 0.1), (1.0, 0, 0.1)], 1.2, shape)
    assert p[-1][1] == pytest.approx(0.0) and max(v for _, v in p) < 1e-9, p
    p = pulse_points(0, [(1.0, 1, 0.1), (1.05, 0, 0.1)], 1.2, shape)
    assert 0.1 < max(v for _, v in p) < 1.2 and p[-1][1] == pytest.approx(0.0), p
    assert all(b[0] > a[0] for a, b in zip(p, p[1:])), p
    p = pulse_points(0, [(1.0, 1, 0.1), (2.0, 0, 0.1)], 1.2, shape)
    assert max(v for _, v in p) == pytest.approx(1.2) and p[-1][1] == pytest.approx(0.0), p
    with pytest.raises(ValueError, match="out of time order"):
        pulse_points(0, [(2.0, 1, 0.1), (1.0, 0, 0.1)], 1.2, shape)


def test_harness_wave_keeps_a_zero_width_pulse_a_pulse():
    """The harness's own Wave (issue 61's cause): a rising and a falling edge at one time
    give a wave that ends low, not one that rises and stays; events out of order are refused."""
    w = bench.Wave(0, 1.2).to(1, 1e-9, 1e-10).to(0, 1e-9, 1e-10)
    body = w.pwl()[4:-1].split()
    assert float(body[-1]) == pytest.approx(0.0), body
    with pytest.raises(ValueError, match="time order"):
        bench.Wave(0, 1.2).to(1, 2e-9, 1e-10).to(0, 1e-9, 1e-10)


# ------------------------------------------------------------------ by hand
def main(argv=None) -> int:
    """``python tests/test_liberty_mpw.py --lib FILE --corner tt --cell lu_dff_sg_x1``: the
    check on one cell of one file (every pulse at the slew indices given, default 0); exit 1
    when an entry is named."""
    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("--lib", type=Path, required=True)
    ap.add_argument("--corner", choices=ORDER, required=True)
    ap.add_argument("--cell", action="append", required=True)
    ap.add_argument("--slew-index", type=int, action="append")
    a = ap.parse_args(argv)
    libs = {a.corner: parse_liberty(a.lib.read_text())}
    items = [(n, a.corner, lvl, si) for n in a.cell
             for lvl in sorted(expected_levels(_cell(libs[a.corner], n)), reverse=True)
             for si in (a.slew_index or [0])]
    got = judge(libs, items)
    for it in items:
        s, e = entry(_cell(libs[a.corner], it[0]), it[2], it[3])
        w_in, w_out = bounds(e)
        print(f"{_id(it)} (slew {s:g} ns): entry {e:.4f} ns; {w_in:.4f} ns taken: "
              f"{_TAKEN[(it, w_in)]}; {w_out:.4f} ns taken: {_TAKEN[(it, w_out)]}"
              + (f"  NAMED: {got[it]}" if got[it] else ""))
    return 1 if any(got.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
