"""Setup and hold tables of the committed Liberty files against simulations of this file's own
(issue 48): read where STA reads them, off the grid and at a slow clock, and compared with the
offset at which the cell stops latching the right value.

For each checked (cell, sampled pin, setup|hold, data edge) and point (data slew, clock slew):

* the table is read as STA reads it (test_liberty_arcs.sta_read: index_1 = the sampled pin's
  transition, index_2 = the clock's);
* this file finds the functional limit by itself: decks of N copies of the extracted cell, each
  copy with the data edge at its own offset from the clock edge (50 % to 50 %), searched in
  rounds until the step is below RES.  Sequences and verdicts are this file's, read from the
  Liberty groups under test (ff, latch, clock-gate pins):
  - flip-flop: a first edge loads the opposite of the expected value (setup) or the expected
    value itself (hold); at the second edge the expected value is the data's new value (setup)
    or its old one (hold); read on Q after the clock has fallen again, and for a hold Q must
    have stayed within KEEP (10 %) of VDD of its rail from the end of the first edge's phase;
  - latch: open from the start with the data's old value, the closing edge, the data's move;
    expected as above, read on Q long after; for a hold Q must have stayed within KEEP of its
    rail from the closing edge on (a glitch a gate after it would see);
  - clock gate: the enable (or the test enable, the other held 0) moves near the active edge;
    "open" when GCLK is past VDD/2 at the end of the active phase, "closed" when it stays on the
    inactive side of VDD/2 for the whole phase; expected: open iff the enable's new value (setup)
    or its old one (hold) is 1.
  A setup whose output moves (the new value latched, the gate opened) must also come in time:
  the output's 50 % crossing at most PUSH (10 %) later, counted from the clock's edge (from the
  data's for a latch), than in a copy with the data at the far end of the window.
  The limit is the smallest passing offset (setup: data before the edge; hold: after it).
  Shared with the harness: the extracted netlist and the input edge's shape (the kit inverter's
  output, bench.driver_shape), as in test_liberty_arcs.py.

Verdict: the table lies in [limit - LOW - step, limit + HIGH].  Where this file's criterion is
looser than the harness's (a clock gate kept closed: GCLK past VDD/2 here, 10 % of VDD there;
a gate kept open: GCLK high at the end of the phase here, its pulse within 10 % of its delay
and width there) the table may lie above the limit, by at most HIGH; below it by at most LOW
(the table's own interpolation and search step).  A doubled or a halved table fails where the limit is 0.1 ns
or more from 0; so does a setup given for a hold, or a rise for a fall, where they differ by
more than the band.
A search that cannot bracket the limit, or whose verdicts are not monotonic in the offset, is
an error, never a pass.
"""
from __future__ import annotations

import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

sys.path.insert(0, str(Path(__file__).parent))
from test_liberty_arcs import (FILES, ROOT, _attrs, _cell, _eval, _lib, _pwl, _s,  # noqa: E402
                               extracted, sta_read)

from lugate import parallel  # noqa: E402
from lugate.char import bench  # noqa: E402
from lugate.flows import ngspice  # noqa: E402
from lugate.views import liberty_char as lc  # noqa: E402

N = 8                    # copies per deck (offsets per round)
RES = 0.005              # ns: the search stops once its step is below this
SPAN = 0.1               # ns: the first round covers the table's value +- this
LOAD = 0.0234            # pF on the output
PUSH = 0.10              # a setup whose output moves: its delay at most 10 % over the relaxed one
KEEP = 0.10              # a hold of a flip-flop or latch: Q within 10 % of VDD of its rail
LOW, HIGH = (0.010, 0.05), (0.040, 0.30)    # (ns, fraction of |limit|): the larger of the two
ISSUE_48 = ROOT / "tests" / "fixtures" / "c-lib-regen" / "lugate_typ_1p20V_27C.committed-6b62e3f.lib"
WORK = ROOT / "build" / "tests" / "liberty_constraints"

# (cell, pin): every check of it (setup/hold x rise/fall) at every point
CHECKED = (("lu_dff_sg_x1", "D"), ("lu_dlat_sg_x1", "D"), ("lu_icg_x1", "EN"),
           ("lu_icgs_x1", "SE"))
# (data slew, clock slew) ns: a slow clock (between the kit's last two slews), and both slews
# between the kit's first two
POINTS = ((0.05, 1.8), (0.05, 0.05))
CORNERS = ("tt",)


def full(s: float) -> float:
    """0-100 % time of a driver-shaped edge of 20-80 % slew s (ns), as bench.full."""
    return bench.full(s * 1e-9) * 1e9


# ------------------------------------------------------------------ the cell's sequence
class Plan:
    """What one copy does, for an offset x (ns; hold: the data's edge x after the clock's,
    setup: x before it, 50 % to 50 %): the waves {pin: (level0, [(t50, level, slew)])}, the
    output, and how it is judged."""

    def __init__(self, cell, pin: str, which: str, edge: str, d_slew: float, ck_slew: float):
        pins = {_s(p.args[0]): _attrs(p) for p in cell.get_groups("pin")}
        groups = {g.group_name: _attrs(g) for g in cell.groups}
        icg = _attrs(cell).get("clock_gating_integrated_cell")
        self.pin, self.which, self.edge = pin, which, edge
        self.ds, self.cs = d_slew, ck_slew
        fd, fc = full(d_slew), full(ck_slew)
        self.window = 1.5 * (fd + fc) + 0.6          # |offset| searched at most
        b = 1 if edge == "rise" else 0                # the data's new level
        a = 1 - b
        self.a, self.b = a, b
        inputs = [p for p, x in pins.items() if x.get("direction") == "input"]
        self.held = {}
        self.out = next(p for p, x in pins.items() if x.get("direction") == "output")
        if "ff" in groups:
            ff = groups["ff"]
            self.kind = "ff"
            self.clock = ff["clocked_on"].lstrip("!")
            self.act = 0 if ff["clocked_on"].startswith("!") else 1
        elif "latch" in groups:
            la = groups["latch"]
            self.kind = "latch"
            self.clock = la["enable"].lstrip("!")
            self.act = 1 if la["enable"].startswith("!") else 0    # the closing level
            clear = la.get("clear")
            for p in inputs:
                if clear and p in clear and p not in (self.clock, pin):
                    self.held[p] = 0 if _eval(clear, {p: 1}) else 1
        elif icg:
            self.kind = "icg"
            self.clock = next(p for p, x in pins.items() if x.get("clock_gate_clock_pin") == "true")
            self.act = 1 if icg.startswith("latch_posedge") else 0
            for p, x in pins.items():
                if p != pin and (x.get("clock_gate_enable_pin") == "true"
                                 or x.get("clock_gate_test_pin") == "true"):
                    self.held[p] = 0
        else:
            raise AssertionError(f"{_s(cell.args[0])}: no ff, latch or clock gate group")
        # the value latched (a clock gate: 1 = it opens): the data's new one for a setup, its
        # old one for a hold
        self.expect = b if which == "setup" else a
        others = [p for p in inputs if p not in (pin, self.clock, *self.held)]
        if others:
            raise AssertionError(f"{_s(cell.args[0])}: inputs {others} have no level here")
        # times (ns): the judged clock edge at te; everything else well clear of the window
        self.phase = self.window + 1.5 + 3 * fc + 3 * fd  # how long the active phase lasts
        self.t0 = 0.5 + fc                                 # flip-flop: the loading edge
        first = self.t0 + self.phase if self.kind == "ff" else 0.0
        self.te = first + 1.0 + 2 * fc + self.window + fd
        self.tstop = self.te + self.phase + 2 * fc + 1.5 + 25 * LOAD

    def waves(self, x: float) -> dict:
        s, ck, te = self.ds, self.cs, self.te
        w = {p: (v, []) for p, v in self.held.items()}
        d0, dev = self.a, []
        if self.kind == "ff":
            # a first edge loads the opposite of the expected value (setup: Q must move), or the
            # expected value itself (hold: Q must not move), the clock falls again
            pre = self.expect if self.which == "hold" else 1 - self.expect
            t0 = self.t0
            w[self.clock] = (1 - self.act, [(t0, self.act, ck), (t0 + self.phase, 1 - self.act, ck),
                                            (te, self.act, ck), (te + self.phase, 1 - self.act, ck)])
            d0 = pre
            if pre != self.a:          # inside the first active phase (the master closed)
                dev.append((t0 + self.phase / 2, self.a, s))
        elif self.kind == "latch":
            # open (1 - act) from the start, closes at te
            w[self.clock] = (1 - self.act, [(te, self.act, ck)])
        else:
            # the gate's latch is open while the clock is inactive; te starts the active phase
            w[self.clock] = (1 - self.act, [(te, self.act, ck), (te + self.phase, 1 - self.act, ck)])
        dev.append((te + (x if self.which == "hold" else -x), self.b, s))
        w[self.pin] = (d0, dev)
        return w

    @property
    def pushout(self) -> bool:
        """A setup whose output moves (the flip-flop's or latch's output takes the new value;
        the gate opens) is judged on time as well: the output's edge at most PUSH later than
        with the data at the far end of the window (the copy REF of each deck)."""
        return self.which == "setup" and (self.kind != "icg" or self.expect == 1)

    def out_edge(self) -> str:
        if self.kind == "icg":
            return "rise" if self.act else "fall"          # the gate opening
        return "rise" if self.expect else "fall"

    def event(self, x: float) -> float:
        """The 50 % time (ns) the output's delay counts from: the clock's edge, or for a
        latch's setup the data's (it passes while the latch is open)."""
        if self.kind == "latch":
            return self.te - x
        return self.te

    def meas(self, node: str, k: int, vdd: float, x: float) -> list[str]:
        out = []
        if self.pushout:
            td = min(self.event(x), self.te) - max(full(self.cs), full(self.ds))
            out.append(f"meas tran q{k} when v({node})={vdd / 2} {self.out_edge()}=1 td={td}n")
        if self.kind in ("ff", "latch"):
            out.append(f"meas tran m{k} find v({node}) at={self.tstop - 0.05}n")
            if self.which == "hold":     # Q keeps its value: its excursion over the whole time
                start = self.t0 + self.phase if self.kind == "ff" else self.te - full(self.cs)
                out.append(f"meas tran e{k} {'min' if self.expect else 'max'} v({node}) "
                           f"from={start}n to={self.tstop - 0.05}n")
            return out
        # clock gate: GCLK at the end of the active phase, and its extreme over the phase
        fc = full(self.cs)
        t_end = self.te + self.phase - 1.5 * fc - 0.05
        return out + [f"meas tran m{k} find v({node}) at={t_end}n",
                      f"meas tran e{k} {'max' if self.act else 'min'} v({node}) "
                      f"from={self.te - fc}n to={t_end}n"]

    def delay(self, r: dict, k: int, x: float) -> float:
        t = r.get(f"q{k}", math.nan)
        return t * 1e9 - self.event(x) if math.isfinite(t) else math.inf

    def passed(self, r: dict, k: int, vdd: float, x: float, d0: float | None = None) -> bool:
        v = r.get(f"m{k}", math.nan)
        if not math.isfinite(v):
            raise AssertionError(f"unmeasured copy {k}")
        late = self.pushout and not self.delay(r, k, x) <= (1 + PUSH) * d0
        if self.kind in ("ff", "latch") and self.which == "setup":
            return (v > vdd / 2) == bool(self.expect) and not late
        e = r.get(f"e{k}", math.nan)
        if self.kind in ("ff", "latch"):          # hold: Q kept within KEEP x VDD of its rail
            if not math.isfinite(e):
                raise AssertionError(f"unmeasured copy {k}")
            off = vdd - e if self.expect else e
            return off < KEEP * vdd and (v > vdd / 2) == bool(self.expect)
        if not math.isfinite(e):
            raise AssertionError(f"unmeasured copy {k}")
        on = lambda y: (y > vdd / 2) if self.act else (y < vdd / 2)
        return (on(v) and not late) if self.expect else not on(e)


# ------------------------------------------------------------------ the search
def _deck(net, sub, pins, corner, plan: Plan, xs, tag: str):
    vdd = corner.vdd
    shape = bench.driver_shape(corner)
    lines = [f"* liberty constraints {sub} {tag} at {corner.name}",
             f".lib cornerMOSlv.lib {corner.lib}", f".include {net}", f".temp {corner.temp}",
             ".option reltol=1e-4 trtol=0.25", f"VDD vdd 0 DC {vdd}"]
    ctl = []
    for k, x in enumerate(xs):
        node = lambda p: "vdd" if p == "VDD" else "0" if p == "VSS" else f"{p.lower()}_{k}"
        for p, (l0, ev) in plan.waves(x).items():
            lines.append(f"V{p.lower()}_{k} {node(p)} 0 {_pwl(l0, ev, vdd, shape)}")
        lines.append(f"CL{k} {node(plan.out)} 0 {LOAD}p")
        lines.append(f"X{k} {' '.join(node(p) for p in pins)} {sub}")
        for m in plan.meas(node(plan.out), k, vdd, x):
            ctl += [m, f'echo "@@RES {m.split()[2]} $&{m.split()[2]}"']
    # 20 ps largest internal step with trtol 0.25, as test_liberty_arcs.py's decks
    lines += [".control", "set noaskquit", f"tran 1p {plan.tstop}n 0 20p", *ctl, ".endc",
              ".end", ""]
    return "\n".join(lines)


def search(judge, guess: float, window: float, n: int = N) -> tuple[float, float]:
    """(smallest passing offset, step) in ns: ``judge(xs)`` gives a verdict per offset (pass
    above the limit, fail below it); rounds of n (default N) offsets, the first over guess +- SPAN,
    widened until the verdict changes inside, then narrowed to the step around the change
    until the step is below RES.  Verdicts that are not monotonic in the offset, or no change
    within +-window, raise."""
    lo, hi = max(guess - SPAN, -window), min(guess + SPAN, window)
    rounds = 0
    while True:
        if not lo < hi:
            raise AssertionError(f"no change of verdict within +-{window:.3f} ns")
        xs = [float(x) for x in np.linspace(lo, hi, n)]
        ok = list(judge(xs))
        rounds += 1
        if any(ok[k] and not ok[k + 1] for k in range(n - 1)):
            raise AssertionError(f"verdicts not monotonic in the offset: {list(zip(xs, ok))}")
        if all(ok) or not any(ok):
            if (all(ok) and lo <= -window) or (not any(ok) and hi >= window) or rounds > 20:
                raise AssertionError(f"no change of verdict within +-{window:.3f} ns")
            width = 2 * (hi - lo)
            lo, hi = (max(lo - width, -window), lo) if all(ok) else (hi, min(hi + width, window))
            continue
        first = ok.index(True)
        step = (hi - lo) / (n - 1)
        if step <= RES:
            return xs[first], step
        lo, hi = xs[first - 1], xs[first]


def limit(name: str, corner_key: str, plan: Plan, guess: float) -> tuple[float, float]:
    """:func:`search` with decks of N copies of the extracted cell, one per offset."""
    corner = lc.CORNERS[corner_key][0]
    net, sub, pins = extracted(name)
    n = [0]

    def judge(xs):
        tag = f"{plan.pin}_{plan.which}_{plan.edge}_d{plan.ds:g}_c{plan.cs:g}_{n[0]}"
        n[0] += 1
        ref = [plan.window] if plan.pushout else []       # the relaxed copy, last
        r = ngspice.run_deck(_deck(net, sub, pins, corner, plan, list(xs) + ref, tag),
                             WORK / corner_key / f"{name}_{tag}_{os.getpid()}.sp")
        d0 = None
        if ref:
            d0 = plan.delay(r, len(xs), plan.window)
            if not (math.isfinite(d0) and d0 > 0 and plan.passed(r, len(xs), corner.vdd,
                                                                    plan.window, d0)):
                raise AssertionError(f"the relaxed copy (offset {plan.window:.3f} ns) did not "
                                     f"give the expected output (delay {d0} ns)")
        return [plan.passed(r, k, corner.vdd, x, d0) for k, x in enumerate(xs)]
    try:
        return search(judge, guess, plan.window)
    except AssertionError as e:
        raise AssertionError(f"{name} {plan.pin} {plan.which} {plan.edge} at data "
                             f"{plan.ds} ns, clock {plan.cs} ns: {e}") from None


# ------------------------------------------------------------------ the check
def table_value(cell, pin: str, which: str, edge: str, d_slew: float, ck_slew: float):
    """(timing_type, value ns) of the cell's setup/hold table as STA reads it."""
    p = next(p for p in cell.get_groups("pin") if _s(p.args[0]) == pin)
    for t in p.get_groups("timing"):
        tt = _s(t["timing_type"])
        if tt.startswith(which + "_"):
            g = next(g for g in t.groups if g.group_name == f"{edge}_constraint")
            i1 = np.array(g.get_array("index_1")).ravel()
            i2 = np.array(g.get_array("index_2")).ravel()
            return tt, sta_read(i1, i2, np.array(g.get_array("values")), d_slew, ck_slew)
    raise AssertionError(f"{_s(cell.args[0])} {pin}: no {which} group")


def outside(table: float, lim: float, step: float) -> str | None:
    lo = lim - max(LOW[0], LOW[1] * abs(lim)) - step
    hi = lim + max(HIGH[0], HIGH[1] * abs(lim))
    if table < lo:
        return f"table {table:.4f} ns below the limit {lim:.4f} ns by more than {lim - lo:.4f}"
    if table > hi:
        return f"table {table:.4f} ns above the limit {lim:.4f} ns by more than {hi - lim:.4f}"
    return None


ITEMS = [(n, p, w, e, pt, k) for k in CORNERS for n, p in CHECKED for w in ("setup", "hold")
         for e in ("rise", "fall") for pt in POINTS]


def _id(it) -> str:
    n, p, w, e, (ds, cs), k = it
    return f"{n}-{p}-{w}_{e}-d{ds:g}-c{cs:g}-{k}"


@pytest.fixture(scope="module")
def limits() -> dict:
    """{item: (limit ns, step ns)}, the searches run lugate.parallel.jobs() at a time."""
    libs = {k: _lib(k) for k in CORNERS}

    def one(it):
        n, p, w, e, (ds, cs), k = it
        cell = _cell(libs[k], n)
        return limit(n, k, Plan(cell, p, w, e, ds, cs), table_value(cell, p, w, e, ds, cs)[1])
    with ThreadPoolExecutor(parallel.jobs()) as ex:
        return dict(zip(ITEMS, ex.map(one, ITEMS)))


@pytest.mark.kit
@pytest.mark.parametrize("item", ITEMS, ids=[_id(i) for i in ITEMS])
def test_constraint_table_against_fresh_limit(limits, item):
    n, p, w, e, (ds, cs), k = item
    lim, step = limits[item]
    tt, tv = table_value(_cell(_lib(k), n), p, w, e, ds, cs)
    msg = outside(tv, lim, step)
    assert msg is None, f"{n} {p} {tt} {e}_constraint at data {ds} ns, clock {cs} ns: {msg}"


# ------------------------------------------------------------------ the check catches faults
def _items(name=None, pin=None, which=None, edge=None, point=None):
    return [it for it in ITEMS if (name is None or it[0] == name) and (pin is None or it[1] == pin)
            and (which is None or it[2] == which) and (edge is None or it[3] == edge)
            and (point is None or it[4] == point)]


def named(lib, limits, items) -> list[str]:
    """The items whose table in ``lib`` lies outside the band around the fresh limit."""
    out = []
    for it in items:
        n, p, w, e, (ds, cs), k = it
        lim, step = limits[it]
        tt, tv = table_value(_cell(lib, n), p, w, e, ds, cs)
        msg = outside(tv, lim, step)
        if msg:
            out.append(f"{_id(it)}: {msg}")
    return out


@pytest.mark.kit
def test_issue_48_holds_at_a_slow_clock_fail(limits):
    """Issue 48's case: the typ file of 6b62e3f gives one setup/hold point (clock slew
    0.0186 ns), which STA applies at every clock slew.  At a 1.8 ns clock, lu_dlat_sg_x1's D
    hold_falling and lu_icg_x1's EN hold_rising read from it are short of the fresh limit, for
    both data edges."""
    old = parse_liberty(ISSUE_48.read_text())
    for n, p in (("lu_dlat_sg_x1", "D"), ("lu_icg_x1", "EN")):
        its = _items(n, p, "hold", point=(0.05, 1.8))
        bad = named(old, limits, its)
        assert len(bad) == len(its) == 2 and all("below the limit" in b for b in bad), bad


@pytest.mark.kit
def test_doubled_and_halved_tables_fail(limits):
    """Every item whose fresh limit is at least 0.1 ns from 0: the table doubled, and halved,
    is named (the committed one passes: the test above)."""
    lib = _lib("tt")
    big = [it for it in ITEMS if abs(limits[it][0]) >= 0.1]
    assert len(big) >= 4, big
    for it in big:
        n, p, w, e, (ds, cs), k = it
        _, tv = table_value(_cell(lib, n), p, w, e, ds, cs)
        for f in (2.0, 0.5):
            assert outside(f * tv, *limits[it]) is not None, (it, f, tv, limits[it])


def _relabel(text: str, cell: str, pin: str, pairs) -> str:
    """``text`` with, inside ``pin`` of ``cell``, each (a, b) of ``pairs`` swapped."""
    from lugate.views import liberty as lv
    a, b = lv._groups(text, "cell")[cell]
    i = text.index(f"pin ({pin})", a, b)
    j = text.find("\n    pin (", i + 1, b)
    j = b if j < 0 else j
    part = text[i:j]
    for x, y in pairs:
        part = part.replace(x, "\0").replace(y, x).replace("\0", y)
    return text[:i] + part + text[j:]


@pytest.mark.kit
def test_setup_given_for_hold_fails(limits):
    """lu_icgs_x1's SE with its setup_rising and hold_rising groups swapped: named at both
    points and both edges where the two differ by more than the band."""
    text = _relabel(FILES["tt"].read_text(), "lu_icgs_x1", "SE",
                    [("timing_type : setup_rising", "timing_type : hold_rising")])
    its = _items("lu_icgs_x1", "SE")
    bad = named(parse_liberty(text), limits, its)
    assert len(bad) >= len(its) // 2, bad


@pytest.mark.kit
def test_rise_given_for_fall_fails(limits):
    """lu_dff_sg_x1's D with rise_constraint and fall_constraint swapped: named wherever the
    fresh rise and fall limits differ by more than twice the band."""
    text = _relabel(FILES["tt"].read_text(), "lu_dff_sg_x1", "D",
                    [("rise_constraint", "fall_constraint")])
    bad = {b.split(":")[0] for b in named(parse_liberty(text), limits, _items("lu_dff_sg_x1"))}
    want = set()
    for it in _items("lu_dff_sg_x1", edge="rise"):
        other = next(o for o in ITEMS if o[:3] == it[:3] and o[3] == "fall" and o[4:] == it[4:])
        a, b = limits[it][0], limits[other][0]
        band = max(HIGH[0], HIGH[1] * max(abs(a), abs(b))) + max(LOW[0], LOW[1] * max(abs(a), abs(b)))
        if abs(a - b) > 2 * band:
            want |= {_id(it), _id(other)}
    assert want and want <= bad, (want, bad)


# ------------------------------------------------------------------ the band and the search
@pytest.mark.parametrize("table,lim,fails", [
    (0.5 + 0.15 - 1e-4, 0.5, False), (0.5 + 0.15 + 1e-4, 0.5, True),   # HIGH, relative term
    (0.05 + 0.04 - 1e-4, 0.05, False), (0.05 + 0.04 + 1e-4, 0.05, True),   # HIGH, absolute
    (0.5 - 0.025 - 0.001 + 1e-4, 0.5, False), (0.5 - 0.025 - 0.001 - 1e-4, 0.5, True),  # LOW rel
    (0.05 - 0.01 - 0.001 + 1e-4, 0.05, False), (0.05 - 0.01 - 0.001 - 1e-4, 0.05, True),  # LOW abs
    (-0.5 + 0.15 - 1e-4, -0.5, False), (-0.5 + 0.15 + 1e-4, -0.5, True),  # a negative limit
])
def test_band_each_side_each_term(table, lim, fails):
    """outside() with a search step of 1 ps: just inside and just past each side of the band,
    on each of its two terms."""
    assert (outside(table, lim, 0.001) is not None) == fails


@pytest.mark.parametrize("true", [-0.3777, 0.0, 0.0123, 0.9])
@pytest.mark.parametrize("guess", [-2.0, 0.0, 0.5])
def test_search_finds_the_limit(true, guess):
    """A monotonic verdict: the search returns the first passing offset, within one step
    (below RES) above the true limit, from guesses on either side of it."""
    x, step = search(lambda xs: [v >= true for v in xs], guess, 3.0)
    assert step <= RES and true <= x <= true + step + 1e-12


def test_search_raises_on_non_monotonic_verdicts():
    with pytest.raises(AssertionError, match="not monotonic"):
        search(lambda xs: [(v >= 0.1) != (0.2 <= v <= 0.21) for v in xs], 0.1, 3.0)


@pytest.mark.parametrize("verdict", [True, False])
def test_search_raises_without_a_change(verdict):
    with pytest.raises(AssertionError, match="no change of verdict"):
        search(lambda xs: [verdict] * len(xs), 0.0, 1.0)
