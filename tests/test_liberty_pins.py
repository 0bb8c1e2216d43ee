"""Every input pin's capacitance, rise_capacitance and fall_capacitance, every leakage_power (one
per `when` state) and every cell_leakage_power of the committed Liberty files against a
simulation of this file's own (issue 61): every cell at every corner, the two clock muxes at tt
and ss only (MUX_CORNERS says why).

What the entries stand for (the harness: lugate.char.bench pin_caps and leakage,
lugate.views.liberty_char, lugate.views.liberty), restated as this file measures them:

* rise_capacitance / fall_capacitance (pF): the charge the pin's source gives while the pin's own
  rising / falling edge (the kit driver's shape, CAP_SLEW 20-80 %) goes from 20 % to 80 % of VDD,
  over 0.6 VDD, with CAP_LOAD on every output; capacitance: the mean of the two.  The window is
  found on the pin's node by ngspice (``meas ... when``), not computed from the edge's shape.
  The cell around the edge:

  - a combinational output (``function``, ``three_state``): the other inputs in the first state
    (pins in file order, counted in binary from all 0) in which the output, driven, follows the
    pin;
  - a clock gate (``statetable``, ``clock_gate_*`` pins): the same, on the output's
    ``state_function`` with int_GATE read as what the latch passes while transparent (the
    enable and test pins ORed); the latch is first written in its transparent phase (the
    output checked before the edge);
  - a flip-flop or latch (``ff``, ``latch``): every other input low, the clock (enable)
    inactive, clear and preset off, the stored value first written with those levels (a capture
    edge of a flip-flop's clock, a latch's enable starting open), so that the pin's edge finds
    the state its levels describe (Q = 0, checked before the edge; the harness leaves it to the
    operating point, see the report of issue 61);
  - the glitch-free clock mux (two clock pins, a combinational function, no state group): in
    the settled cell (below), the selected clock's pulse, the unselected clock's pulse, S away
    and back with both clocks low, once with S = 0 and once with S = 1; an entry is the larger
    of its two values (:func:`worst`: a clock selected and unselected, S in either deck);
  - the dont_use blocks without a function (transmission gate, MOS stacks): BLOCK_LEVELS.

* leakage_power (pW): VDD times the current of the supply alone (not of the input sources) in
  the state its ``when`` names; cell_leakage_power: the mean over the cell's states
  (:func:`mean_over_states`).  A state the inputs alone set (combinational cells, ties, a
  clock gate with its clock in the transparent phase) is an operating point.  A stored state is
  written by a transient of this file (a flip-flop's clock captures the stored value, a latch
  opens on it and closes, then the inputs move to the state's levels; the mux settles, then its
  clocks park at the state's levels) and held for LEAK_END; the current is the mean over the
  hold's second half.  A transient rather than a .op with node sets: the state is reached the
  way the cell reaches it, with no guess of node voltages (the harness's way is a .op from the
  node voltages of its own transient); the price is the hold, long enough for the slowest node
  to settle (LEAK_END, SETTLE).  The state must hold: the outputs are checked at the end (Q,
  the function, a clock gate's output) and the current must have settled (the hold's second
  quarter and second half within SETTLE); otherwise the value is NaN, which fails.

The state of a ``when`` is read from the file: every assignment of the cell's inputs (and of
the ff/latch output) that satisfies it must be exactly one; a ``when`` naming an unknown pin,
satisfied by no state or by several, or (a clock gate) leaving the latch's state open raises.

What is the harness's: the extracted netlist (tests/test_liberty_arcs.extracted: kpex 2.5D CC,
LVS-checked, cached under build/), the kit driver's edge shape (lugate.char.bench.driver_shape)
drawn by test_liberty_arcs._pwl, the corners (lugate.views.liberty_char.CORNERS).  The decks,
the states, the sources and the measures are this file's.

Verdict: an entry is off when it differs from the fresh value by more than
max(REL * |fresh|, ABS) (CAP_* for the capacitances, LEAK_* for the leakage; reasons beside
them); a fresh value that could not be measured (NaN) is off too.

LUGATE_LIB_DIR=<dir> checks the three files in <dir> instead of lib/ (as tests/test_liberty.py).
"""
from __future__ import annotations

import functools
import itertools
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from lugate import notmet, parallel
from lugate.char import bench
from lugate.char import liberty as kl
from lugate.flows import ngspice
from lugate.views import liberty_char as lc
from test_liberty_arcs import _pwl, extracted

ROOT = Path(__file__).resolve().parents[1]
LIB_DIR = Path(os.environ.get("LUGATE_LIB_DIR", ROOT / "lib"))
ORDER = ("ff", "tt", "ss")
FILES = {k: LIB_DIR / f"{lc.CORNERS[k][1]}.lib" for k in ORDER}
WORK = ROOT / "build" / "tests" / "liberty_pins"

# ------------------------------------------------------------------ tolerances (chosen first)
# Capacitances: 5 % of the fresh value, or 0.02 fF where 5 % is less.  The harness and this file
# simulate the same extracted netlist with the same edge shape, slew and load; what differs is
# the step control, the way the 20-80 % window is found and the charge integrated, and the state
# a flip-flop or latch is in when its pin moves (written here, left to the operating point
# there): a few tenths of a percent from the first two, the last unknown, hence 5 %.  A halved
# entry is 50 % off, a doubled one 100 %: ten and twenty times the limit.  A rise/fall pair
# exchanged is off by their difference, caught wherever that exceeds 5 % (about a third of
# the pins of each file).  The absolute term: the smallest pin capacitance in the files is
# 0.86 fF (lu_cinv_x1 CLK), where 5 % is 0.043 fF; 0.02 fF (12-16 aC of charge) only rules
# below 0.4 fF, so that a pin of almost no capacitance is not held to a charge of a few aC.
CAP_REL, CAP_ABS = 0.05, 2e-5            # -, pF
# Leakage: 5 % of the fresh value, or 0.1 pW where 5 % is less.  Same netlist, same models;
# the harness solves a .op with node sets from a transient, this file holds a transient until
# the current has settled (SETTLE): the values can differ by what is left of the settling and by
# the solver's tolerances (abstol 1 fA here, against 4.8 pA of the smallest state current, 6.3 pW
# at 1.32 V), much less than 5 %.  A doubled state is 100 % off, a halved one 50 %.  A
# cell_leakage_power written as the largest or smallest state instead of the mean is off by
# the spread of the states, caught where that exceeds 5 % (22 to 25 of the 28 cells with
# leakage, per file).  The absolute term: the smallest leakage entry is 6.3 pW (5 %: 0.31 pW);
# 0.1 pW only rules below 2 pW, where no entry is.
LEAK_REL, LEAK_ABS = 0.05, 0.1           # -, pW

# ------------------------------------------------------------------ bench constants
CAP_SLEW = 0.0966        # ns, 20-80 % of the measured edge (the kit's typical input slew)
CAP_LOAD = 0.0234        # pF on every output while a pin capacitance is measured
EDGE = 0.0966            # ns, slew of every other edge (state writing, mux settling)
WRITE_T = (0.5, 1.5, 2.5)   # ns: capture edge, clock/enable to its level, data to its level
T_RISE, T_FALL = 4.0, 6.5   # ns, the measured pin's rising and falling edge (its 50 % points)
# The hold: at ff (-40 C) some nodes settle over hundreds of microseconds (lu_dff_tg_x1 with
# CLK = 1, lu_dlat_tg_x1 with GATE = 0: the supply current 24-53 % high after 0.1 us, 0.5-2.4 %
# after 2 us, 0.8 % after 20 us, within 0.001 % of the file's .op after 2 ms and 20 ms alike).
# A long hold costs little (the steps grow to TMAX once nothing moves); SETTLE checks it.
LEAK_END = 2.0e6         # ns, length of a hold
SETTLE = 0.005           # the supply current's means over the last two windows of a hold (its
#                          second quarter and its second half) must agree within 0.5 %, or the
#                          state has not settled and the value is NaN


def TMAX(t_end: float) -> float:
    """Largest time step of a deck that ends at ``t_end``, ns: a twentieth of a hold (the
    measured edges and the state writing take the small steps their breakpoints and the
    truncation error ask for; lu_inv_x1, lu_aoi21_x1, lu_tgate_x1, lu_nstack2_x1 at ss: every
    capacitance within 0.3 % of a run with 0.5 ps steps)."""
    return max(20.0, min(t_end, LEAK_END) / 20)


LINEAR = {"rise": [(-0.5 / 0.6, 0.0), (0.5 / 0.6, 1.0)],
          "fall": [(-0.5 / 0.6, 0.0), (0.5 / 0.6, 1.0)]}   # a linear edge of 20-80 % = 1 slew
# ngspice options.  abstol 1 fA: the smallest supply current measured is 4.8 pA (6.3 pW at
# 1.32 V).  reltol 1e-3 against 1e-4: the leakage of every state of lu_dff_sgb_x1 and
# lu_dff_tg_x1 at ff within 0.1 %; the capacitances of lu_inv_x1, lu_aoi21_x1, lu_cinv_x1,
# lu_dff_sg_x1, lu_dlat_tg_x1, lu_icgs_x1 and lu_gfmux2_x1 at ss within 0.03 %; 60-70 % of the
# CPU time.
OPTIONS = "reltol=1e-3 abstol=1e-15"
CHECK = 0.1              # an output checked at the end must be within 10 % of VDD of its level


# ------------------------------------------------------------------ reading the files
def _s(x) -> str:
    return str(x).strip('"')


def _attrs(group) -> dict:
    return {a.name: _s(a.value) for a in group.attributes}


def read_lib(path) -> object:
    """The parsed Liberty file; a missing or unparsable file raises, naming it."""
    p = Path(path)
    if not p.is_file():
        raise FileNotFoundError(f"Liberty file {p} does not exist")
    try:
        return parse_liberty(p.read_text())
    except Exception as e:          # liberty-parser raises its parser's own errors
        raise ValueError(f"Liberty file {p} does not parse: {e}") from e


def parse_text(text: str, what: str = "text"):
    try:
        return parse_liberty(text)
    except Exception as e:
        raise ValueError(f"Liberty {what} does not parse: {e}") from e


@functools.lru_cache(maxsize=None)
def _lib(corner_key: str):
    return read_lib(FILES[corner_key])


def cell_of(lib, name: str):
    for c in lib.get_groups("cell"):
        if _s(c.args[0]) == name:
            return c
    raise KeyError(f"cell {name} is not in the Liberty file")


def _num(v, what: str) -> float:
    try:
        x = float(_s(v))
    except (TypeError, ValueError):
        raise ValueError(f"{what}: {v!r} is not a number") from None
    if not math.isfinite(x):
        raise ValueError(f"{what}: {v!r} is not finite")
    return x


class Cell:
    """What this file reads from one cell group: its pins by direction, the output functions,
    the state groups, the pin capacitances and the leakage groups."""

    def __init__(self, group):
        self.group = group
        self.name = _s(group.args[0])
        self.attrs = _attrs(group)
        self.pins = {}                  # pin -> attributes, file order (internal pins left out)
        for p in group.get_groups("pin"):
            a = _attrs(p)
            if a.get("direction") != "internal":
                self.pins[_s(p.args[0])] = a
        self.inputs = [p for p, a in self.pins.items() if a.get("direction") == "input"]
        self.outputs = [p for p, a in self.pins.items() if a.get("direction") == "output"]
        self.inouts = [p for p, a in self.pins.items() if a.get("direction") == "inout"]
        self.power = self.ground = None
        for g in group.get_groups("pg_pin"):
            t = _attrs(g).get("pg_type")
            if t == "primary_power":
                self.power = _s(g.args[0])
            elif t == "primary_ground":
                self.ground = _s(g.args[0])
        groups = {g.group_name: g for g in group.groups}
        self.ff = _attrs(groups["ff"]) if "ff" in groups else None
        self.latch = _attrs(groups["latch"]) if "latch" in groups else None
        self.statetable = None
        if "statetable" in groups:
            st = groups["statetable"]
            self.statetable = (_s(st.args[0]).split(), _s(st.args[1]),
                               _rows(_attrs(st).get("table", ""), self.name))
        self.clocks = [p for p, a in self.pins.items() if a.get("clock") == "true"]

    # -------- kind
    @property
    def kind(self) -> str:
        if self.ff:
            return "ff"
        if self.latch:
            return "latch"
        if self.statetable:
            return "icg"
        fn = [o for o in self.outputs if "function" in self.pins[o]]
        if len(self.clocks) == 2 and fn:
            return "mux"
        if fn:
            return "comb"
        return "block"

    @property
    def q(self) -> str | None:
        """The output that carries the stored value (function IQ of the ff/latch group)."""
        if not (self.ff or self.latch):
            return None
        return next((o for o in self.outputs if self.pins[o].get("function") == "IQ"), None)

    def state_pins(self) -> list[str]:
        """The pins a leakage `when` must fix: the inputs, and the ff/latch output."""
        return self.inputs + ([self.q] if self.q else [])

    # -------- entries
    def cap_entries(self) -> dict:
        """{pin: {"capacitance", "rise_capacitance", "fall_capacitance": pF}} of every input
        pin; a missing or non-numeric one raises, naming it."""
        out = {}
        for p in self.inputs:
            a = self.pins[p]
            out[p] = {}
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if k not in a:
                    raise ValueError(f"{self.name} pin {p}: no {k}")
                out[p][k] = _num(a[k], f"{self.name} pin {p} {k}")
        return out

    def leak_entries(self) -> tuple[list, float | None]:
        """([(when or None, state, pW)], cell_leakage_power or None): every leakage_power group
        with the state its `when` names (:func:`state_of`)."""
        rows = []
        for g in self.group.get_groups("leakage_power"):
            a = _attrs(g)
            if "value" not in a:
                raise ValueError(f"{self.name}: a leakage_power group without a value")
            v = _num(a["value"], f"{self.name} leakage_power when {a.get('when')}")
            rows.append((a.get("when"), self.state_of(a.get("when")), v))
        total = self.attrs.get("cell_leakage_power")
        if rows and total is None:
            raise ValueError(f"{self.name}: leakage_power groups but no cell_leakage_power")
        if total is not None and not rows:
            raise ValueError(f"{self.name}: cell_leakage_power but no leakage_power group")
        if len({_key(s) for _, s, _ in rows}) != len(rows):
            raise ValueError(f"{self.name}: two leakage_power groups name one state")
        return rows, (_num(total, f"{self.name} cell_leakage_power") if total is not None else None)

    def state_of(self, when: str | None) -> dict:
        """The one assignment of :meth:`state_pins` that satisfies ``when`` ({} for a cell
        without inputs and no `when`)."""
        pins = self.state_pins()
        if when is None:
            if pins:
                raise ValueError(f"{self.name}: a leakage_power without `when` on a cell with "
                                 f"inputs {pins}")
            return {}
        names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", when))
        unknown = names - set(pins)
        if unknown:
            raise ValueError(f"{self.name}: when {when!r} names {sorted(unknown)}, not among "
                             f"the state pins {pins}")
        hits = [st for bits in itertools.product((0, 1), repeat=len(pins))
                if _eval(when, st := dict(zip(pins, bits)))]
        if len(hits) != 1:
            raise ValueError(f"{self.name}: when {when!r} is satisfied by {len(hits)} states of "
                             f"{pins}, not one")
        st = hits[0]
        if self.kind == "icg" and self.gate_value(st) is None:
            raise ValueError(f"{self.name}: when {when!r} leaves int_GATE held (statetable "
                             f"row N): its state is not given by the pins")
        return st

    # -------- logic
    def driven(self, out: str, st: dict) -> int | None:
        """The level of ``out`` in state ``st`` (None: high impedance)."""
        a = self.pins[out]
        if "three_state" in a and _eval(a["three_state"], st):
            return None
        if self.kind == "icg":
            g = self.gate_value(st)
            return int(_eval(a["state_function"], {**st, self.statetable[1]: g}))
        return int(_eval(a["function"], st))

    def gate_value(self, st: dict) -> int | None:
        """A clock gate's latch value in state ``st`` from its statetable (None: held)."""
        ins, _, rows = self.statetable
        for vals, nxt in rows:
            if all(v == "-" or st[p] == (v == "H") for p, v in zip(ins, vals)):
                return {"L": 0, "H": 1}.get(nxt)
        raise ValueError(f"{self.name}: no statetable row for {st}")

    def transparent(self) -> tuple[str, int]:
        """(clock pin, level) in which a clock gate's latch follows its enables."""
        ins, _, rows = self.statetable
        ck = next(p for p in ins if self.pins[p].get("clock_gate_clock_pin") == "true")
        i = ins.index(ck)
        lv = {vals[i] for vals, nxt in rows if nxt in ("L", "H")}
        if len(lv) != 1 or lv == {"-"}:
            raise ValueError(f"{self.name}: statetable gives no transparent level of {ck}")
        return ck, int(lv.pop() == "H")

    def enables(self) -> list[str]:
        return [p for p in self.inputs if self.pins[p].get("clock_gate_enable_pin") == "true"
                or self.pins[p].get("clock_gate_test_pin") == "true"]


def _rows(table: str, name: str) -> list:
    rows = []
    for r in table.split(","):
        parts = [x.split() for x in r.split(":")]
        if len(parts) != 3 or len(parts[2]) != 1:
            raise ValueError(f"{name}: statetable row {r!r} is not 'inputs : state : next'")
        rows.append((parts[0], parts[2][0]))
    return rows


def _eval(expr: str, st: dict) -> bool:
    return kl.eval_when(expr.replace("'", ""), st)


def _key(st: dict) -> tuple:
    return tuple(sorted(st.items()))


def _off_level(expr: str, pin: str, st: dict) -> int:
    """The level of ``pin`` at which ``expr`` (a clear or preset) is false."""
    return 0 if not _eval(expr, {**st, pin: 0}) else 1


# ------------------------------------------------------------------ over states
def mean_over_states(values) -> float:
    """cell_leakage_power from the states' values: their mean (NaN if any is NaN)."""
    v = np.asarray(list(values), float)
    if v.size == 0:
        raise ValueError("mean over no states")
    return float(np.mean(v))


def worst(values) -> float:
    """A pin capacitance measured in several states (the clock mux): the largest (NaN if any
    is NaN)."""
    v = np.asarray(list(values), float)
    if v.size == 0:
        raise ValueError("worst of no values")
    return float("nan") if np.isnan(v).any() else float(np.max(v))


# ------------------------------------------------------------------ the copies of a deck
class Copy:
    """One instance of the cell in a deck: each driven pin's level at t = 0 and its edges
    [(t50 ns, level, slew ns)], the loads (pF), the edges whose charge is measured
    [(pin, "rise" | "fall", t50 ns, key)], the leakage states held [(state key, from ns,
    to ns)] and the checks [(pin, kind, from ns, to ns, level, hold index or None)]: kind "at":
    the pin within CHECK * VDD of ``level`` at ``to`` ns; "max": its maximum over the window above
    VDD / 2 (level 1) or below CHECK * VDD (level 0).  A failed check voids its hold, or (index
    None) everything measured on the copy."""

    def __init__(self, levels: dict, loads: dict, note: str):
        self.levels = dict(levels)
        self.events = {p: [] for p in levels}
        self.loads = dict(loads)
        self.note = note
        self.caps: list = []
        self.holds: list = []
        self.checks: list = []

    def edge(self, pin: str, t50: float, level: int, slew: float = EDGE):
        ev = self.events[pin]
        cur = ev[-1][1] if ev else self.levels[pin]
        if level != cur:
            if ev and t50 <= ev[-1][0] + 3 * max(slew, ev[-1][2]):
                raise ValueError(f"{self.note}: {pin} edges at {ev[-1][0]} and {t50} ns overlap")
            ev.append((t50, level, slew))

    def level(self, pin: str) -> int:
        ev = self.events.get(pin)
        return ev[-1][1] if ev else self.levels[pin]

    def last(self) -> float:
        return max((t for ev in self.events.values() for t, _, _ in ev), default=0.0)


# the dont_use blocks have no function in the files: the levels around each pin's edge are
# written here, as the harness's views of them (liberty_char.prepare, kind "block"): the
# transmission gate with A held high and the other control pin at its conducting level (the
# pin's edge opens and closes the gate; Y carries the load), a MOS stack with the other gate
# low (D carries the load)
BLOCK_LEVELS = {
    "lu_tgate_x1": {"CLK": {"A": 1, "CLKB": 0}, "CLKB": {"A": 1, "CLK": 1}},
    "lu_nstack2_x1": {"G1": {"G2": 0}, "G2": {"G1": 0}},
    "lu_pstack2_x1": {"G1": {"G2": 0}, "G2": {"G1": 0}},
}


def _sensitising(cell: Cell, pin: str, fn) -> dict:
    """The first state of the other inputs (file order, binary from all 0) in which ``fn``
    (state -> output level, None for high impedance, read as 0) follows ``pin``."""
    others = [p for p in cell.inputs if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        st = dict(zip(others, bits))
        if (fn({**st, pin: 0}) or 0) != (fn({**st, pin: 1}) or 0):
            return st
    raise ValueError(f"{cell.name}: no state of {others} makes the output follow {pin}")


def _loads(cell: Cell, driven) -> dict:
    return {p: CAP_LOAD for p in cell.outputs + cell.inouts if p not in driven}


def _write_store(cell: Cell, c: Copy, pre: dict):
    """Make copy ``c`` write its store with the levels ``pre`` (every input's level before the
    measured edge, already in c.levels) before WRITE_T[2]: a flip-flop's clock starts inactive,
    gives its capture edge at WRITE_T[0] and goes to its level at WRITE_T[1]; a latch's enable,
    a clock gate's clock start in the open (transparent) phase and go to their level then."""
    if cell.kind == "ff":
        ck = cell.ff["clocked_on"]
        act = 0 if ck.startswith("!") else 1
        ck = ck.lstrip("!")
        c.levels[ck] = 1 - act
        c.edge(ck, WRITE_T[0], act)
        c.edge(ck, WRITE_T[1], pre[ck])
    elif cell.kind == "latch":
        en = cell.latch["enable"]
        op = 0 if en.startswith("!") else 1
        en = en.lstrip("!")
        c.levels[en] = op
        c.edge(en, WRITE_T[1], pre[en])
    elif cell.kind == "icg":
        ck, op = cell.transparent()
        c.levels[ck] = op
        c.edge(ck, WRITE_T[1], pre[ck])


def cap_levels(cell: Cell, pin: str) -> dict:
    """The other pins' levels around ``pin``'s measured edges (module docstring)."""
    if cell.kind == "block":
        if cell.name not in BLOCK_LEVELS:
            raise ValueError(f"{cell.name}: no function in the file and no BLOCK_LEVELS entry")
        return dict(BLOCK_LEVELS[cell.name][pin])
    if cell.kind == "comb":
        o = next(o for o in cell.outputs if "function" in cell.pins[o])
        return _sensitising(cell, pin, lambda st: cell.driven(o, st))
    if cell.kind == "icg":
        o = next(o for o in cell.outputs if "state_function" in cell.pins[o])
        g, ens = cell.statetable[1], cell.enables()
        return _sensitising(cell, pin, lambda st: int(_eval(
            cell.pins[o]["state_function"], {**st, g: int(any(st[e] for e in ens))})))
    grp = cell.ff or cell.latch                     # ff, latch
    ck = grp.get("clocked_on") or grp["enable"]
    lv = {p: 0 for p in cell.inputs if p != pin}
    if ck.lstrip("!") != pin:
        lv[ck.lstrip("!")] = 1 if ck.startswith("!") else 0      # inactive
    for k in ("clear", "preset"):
        for p in cell.inputs:
            if k in grp and p != pin and re.search(rf"\b{p}\b", grp[k]):
                lv[p] = _off_level(grp[k], p, lv)
    return lv


def _stored(cell: Cell, pre: dict) -> tuple[str, int] | None:
    """(output, level) that shows the store :func:`_write_store` writes with the levels ``pre``:
    a flip-flop's or latch's Q (the clear or preset value where one is on, else the data
    level), a clock gate's output (its state_function, int_GATE the enables ORed); None for a
    cell without a store."""
    if cell.kind in ("ff", "latch"):
        grp = cell.ff or cell.latch
        v = pre[grp.get("next_state") or grp["data_in"]]
        for k, lvl in (("clear", 0), ("preset", 1)):
            if k in grp and _eval(grp[k], pre):
                v = lvl
        return cell.q, v
    if cell.kind == "icg":
        o = next(o for o in cell.outputs if "state_function" in cell.pins[o])
        g = int(any(pre[e] for e in cell.enables()))
        return o, int(_eval(cell.pins[o]["state_function"], {**pre, cell.statetable[1]: g}))
    return None


def cap_copies(cell: Cell) -> list[Copy]:
    """One copy per input pin: the pin rises at T_RISE and falls at T_FALL, every other pin
    at :func:`cap_levels`, the store written first."""
    out = []
    for pin in cell.inputs:
        pre = {**cap_levels(cell, pin), pin: 0}
        c = Copy(pre, _loads(cell, pre), f"{cell.name} cap {pin}")
        _write_store(cell, c, pre)
        st = _stored(cell, pre)
        if st is not None:                  # the store written: checked before the edge
            c.checks.append((st[0], "at", None, T_RISE - 0.5, st[1], None))
        c.edge(pin, T_RISE, 1, CAP_SLEW)
        c.edge(pin, T_FALL, 0, CAP_SLEW)
        c.caps = [(pin, "rise", T_RISE, (pin, "rise")), (pin, "fall", T_FALL, (pin, "fall"))]
        out.append(c)
    return out


def leak_copies(cell: Cell, states: list[dict]) -> list[Copy]:
    """One copy per state, written as the module docstring says and held to LEAK_END, with its
    output checks."""
    out = []
    for st in states:
        ins = {p: st[p] for p in cell.inputs}
        c = Copy(ins, {}, f"{cell.name} leakage {st}")
        c.holds = [(_key(st), 0.0, LEAK_END)]
        grp = cell.ff or cell.latch
        if grp:
            d, q = grp.get("next_state") or grp["data_in"], st[cell.q]
            c.levels[d] = q                     # the stored value, written first
            _write_store(cell, c, ins)
            c.edge(d, WRITE_T[2], ins[d])
            c.checks.append((cell.q, "at", None, 0.999 * LEAK_END, q, 0))
        for o in cell.outputs:
            a = cell.pins[o]
            if o == cell.q or not ("function" in a or "state_function" in a):
                continue
            v = cell.driven(o, st)
            if v is not None:                   # (high impedance: not checked)
                c.checks.append((o, "at", None, 0.999 * LEAK_END, v, 0))
        out.append(c)
    return out


# ------------------------------------------------------------------ the glitch-free clock mux
MUX_PERIODS = (2.1, 2.7)     # ns, CLK0 / CLK1 while settling (not commensurate)
MUX_PHASE = 0.9              # ns, CLK1's first edge after CLK0's
MUX_CYCLES = 4               # settling cycles of each clock (3 left lu_gfmux2_x2 at ff and tt
#                              unsettled; the lone pulse of the unselected clock after them
#                              checks it)
MUX_GAP = 2.0                # ns between the measured edges of the mux


def _mux_sides(cell: Cell):
    sel = next(p for p in cell.inputs if p not in cell.clocks)
    out = next(o for o in cell.outputs if "function" in cell.pins[o])
    return sel, out


def _mux_settle(cell: Cell, c: Copy, s: int) -> tuple[float, str]:
    """Both clocks run MUX_CYCLES cycles with the select at ``s`` (c.levels holds it); the
    selected clock's last pulse must reach the output (> VDD / 2), then the unselected clock's
    lone pulse must not (< CHECK * VDD).  Returns (the time from which the cell is settled, ns,
    the selected clock)."""
    sel, out = _mux_sides(cell)
    on = next(ck for ck in cell.clocks if cell.driven(out, {sel: s, ck: 1, **{
        k: 0 for k in cell.clocks if k != ck}}))
    off = next(ck for ck in cell.clocks if ck != on)
    ends = {}
    for i, (ck, per) in enumerate(zip(cell.clocks, MUX_PERIODS)):
        t0 = 0.3 + i * MUX_PHASE
        for n in range(MUX_CYCLES):
            c.edge(ck, t0 + n * per, 1)
            c.edge(ck, t0 + n * per + per / 2, 0)
        ends[ck] = (t0 + (MUX_CYCLES - 1) * per, t0 + (MUX_CYCLES - 1) * per + per / 2)
    c.checks.append((out, "max", ends[on][0], ends[on][1] + 0.3, 1, None))
    t = max(e for _, e in ends.values()) + 1.0
    c.edge(off, t, 1)
    c.edge(off, t + 0.8, 0)
    c.checks.append((out, "max", t - 0.3, t + 1.3, 0, None))
    return t + 1.8, on


def mux_copies(cell: Cell, states: list[dict]) -> list[Copy]:
    """The clock mux, one copy per select level s: settled (:func:`_mux_settle`), then, MUX_GAP
    apart, the selected clock's pulse, the unselected clock's pulse, the select away and back
    (capacitances keyed (pin, edge, s)), then the states of ``states`` with the select at s in
    the file's order, each held LEAK_END, the clocks moved to its levels one at a time, its
    output checked at its end.  (Held one after another, not each freshly settled as the
    harness does, at a quarter of the CPU time; checked at tt and ss, where it holds.  At ff it
    does not: there a clock parked for 100 us loses the selection, see MUX_CORNERS.)"""
    sel, out = _mux_sides(cell)
    res = []
    for s in (0, 1):
        c = Copy({**{ck: 0 for ck in cell.clocks}, sel: s}, {out: CAP_LOAD},
                 f"{cell.name} {sel}={s}")
        t, on = _mux_settle(cell, c, s)
        off = next(ck for ck in cell.clocks if ck != on)
        for p in (on, off, sel):
            first = 1 - c.level(p)
            for lvl in (first, 1 - first):
                t += MUX_GAP
                e = "rise" if lvl else "fall"
                c.edge(p, t, lvl, CAP_SLEW)
                c.caps.append((p, e, t, (p, e, s)))
        t += MUX_GAP
        for st in (x for x in states if x[sel] == s):
            for ck in cell.clocks:
                if c.level(ck) != st[ck]:
                    c.edge(ck, t, st[ck])
                    t += 1.0
            c.holds.append((_key(st), t, t + LEAK_END))
            t += LEAK_END
            c.checks.append((out, "at", None, t - 1e-3 * LEAK_END, cell.driven(out, st),
                             len(c.holds) - 1))
        res.append(c)
    return res


# ------------------------------------------------------------------ the decks
class Part:
    """A cell in a deck: its reading, its extracted netlist (path, subckt, pins) and copies."""

    def __init__(self, cell: Cell, copies: list[Copy]):
        self.cell, self.copies = cell, copies
        self.net, self.subckt, self.pins = _extracted(cell.name)
        for p in self.pins:
            if p not in set(cell.inputs) | set(cell.outputs) | set(cell.inouts) | {
                    cell.power, cell.ground}:
                raise ValueError(f"{cell.name}: netlist pin {p} is not a pin of the file's cell")
        if cell.power is None or cell.ground is None:
            raise ValueError(f"{cell.name}: no primary_power / primary_ground pg_pin in the file")


@functools.lru_cache(maxsize=None)
def _extracted(name: str):
    return extracted(name)


def deck(parts: list[Part], corner, t_end: float, title: str,
         mode: str = "side") -> tuple[str, dict]:
    """(deck text, {(part, what, copy, ...): result name}) of the copies of ``parts``, each copy
    its own supply, input sources and loads.  ``mode`` "side": every copy in one transient, side
    by side; "op": one instance per part and an operating point per copy, run after run (run k:
    every part's copy k, its input levels set by ``alter``), for copies without edges: their
    one hold is the .op, both windows its current, their checks its voltages.  Measures:
    charge (``(i, "q", copy, key)``), the supply current over the two last windows of each hold
    (``(i, "i1" | "i2", copy, hold)``), the checks (``(i, "chk", copy, check)``), i the part's
    index."""
    vdd = corner.vdd
    shape = bench.driver_shape(corner)
    lines = [f"* liberty pins: {title} at {corner.name}", f".lib cornerMOSlv.lib {corner.lib}",
             *sorted({f".include {p.net}" for p in parts}), f".temp {corner.temp}",
             f".option {OPTIONS}"]
    op = mode == "op"
    runs = max(len(p.copies) for p in parts) if op else 1
    ctl, names = [], {}
    j_of = {}                                   # (part, copy) -> instance number
    for i, part in enumerate(parts):
        for k in range(len(part.copies)):
            j_of[(i, k)] = i if op else len(j_of)
    for r in range(runs):
        sfx = f"_{r}" if op else ""
        todo = [(i, k, c) for i, part in enumerate(parts) for k, c in enumerate(part.copies)
                if not op or k == r]
        for i, k, c in todo:
            cell, part, j = parts[i].cell, parts[i], j_of[(i, k)]

            def node(p, j=j, cell=cell):
                return "0" if p == cell.ground else f"{p.lower()}_{j}"
            measured = {p for p, *_ in c.caps}
            # the driver's shape on a pin whose charge is measured; a linear ramp elsewhere
            # (edges that only write a state or settle the mux: 2 breakpoints, not 14)
            src = {p: _pwl(lv, c.events[p], vdd, shape if p in measured else LINEAR)
                   for p, lv in c.levels.items()}
            if op and (any(c.events.values()) or c.caps or len(c.holds) != 1 or
                       set(c.levels) != set(part.copies[0].levels)):
                raise ValueError(f"{c.note}: an operating point holds one state, no edge")
            if r == 0:
                lines.append(f"V{cell.power}_{j} {node(cell.power)} 0 DC {vdd}")
                lines += [f"V{p}_{j} {node(p)} 0 {v}" for p, v in src.items()]
                lines += [f"CL{p}_{j} {node(p)} 0 {cap}p" for p, cap in c.loads.items()]
                lines.append(f"X{j} {' '.join(node(p) for p in part.pins)} {part.subckt}")
            else:
                ctl += [f"alter v{p.lower()}_{j} dc = {v[3:]}" for p, v in src.items()]
            for m, (p, e, t50, key) in enumerate(c.caps):
                a, b, q = f"a{j}_{m}", f"b{j}_{m}", f"q{j}_{m}"
                lo, hi = (0.2, 0.8) if e == "rise" else (0.8, 0.2)
                td = f"td={t50 - 0.5}n"
                ctl += [f"meas tran {a} when v({node(p)})={lo * vdd:.6g} {e}=1 {td}",
                        f"meas tran {b} when v({node(p)})={hi * vdd:.6g} {e}=1 {td}",
                        f"meas tran {q} integ i(v{p}_{j}) from=$&{a} to=$&{b}"]
                names[(i, "q", k, key)] = q
        if op:
            ctl.append("op")
        for i, k, c in todo:
            cell, j = parts[i].cell, j_of[(i, k)]

            def node(p, j=j, cell=cell):
                return "0" if p == cell.ground else f"{p.lower()}_{j}"
            if op:
                n = f"p_{j}{sfx}"
                ctl.append(f"let {n} = i(v{cell.power}_{j})")
                names[(i, "i1", k, 0)] = names[(i, "i2", k, 0)] = n
                for m, (p, *_) in enumerate(c.checks):
                    ctl.append(f"let c{j}_{m}{sfx} = v({node(p)})")
                    names[(i, "chk", k, m)] = f"c{j}_{m}{sfx}"
                continue
            for h, (_, t0, t1) in enumerate(c.holds):
                d = t1 - t0
                for w, (ta, tb) in (("i1", (t0 + d / 4, t0 + d / 2)), ("i2", (t0 + d / 2, t1))):
                    n = f"{w}_{j}_{h}"
                    ctl.append(f"meas tran {n} avg i(v{cell.power}_{j}) from={ta}n to={tb}n")
                    names[(i, w, k, h)] = n
            for m, (p, kind, ta, tb, lvl, _) in enumerate(c.checks):
                n = f"c{j}_{m}"
                if kind == "at":
                    ctl.append(f"meas tran {n} find v({node(p)}) at={tb}n")
                else:
                    ctl.append(f"meas tran {n} max v({node(p)}) from={ta}n to={tb}n")
                names[(i, "chk", k, m)] = n
        if op:
            mine = [n for key, n in names.items() if key[2] == r]
            ctl += [f'echo "@@RES {n} $&{n}"' for n in dict.fromkeys(mine)]
    if not op:
        # steps: the edges' breakpoints and the truncation error keep them short where
        # anything moves; TMAX lets a hold grow to long ones
        ctl = [f"tran 1p {t_end}n 0 {TMAX(t_end)}n", *ctl,
               *(f'echo "@@RES {n} $&{n}"' for n in dict.fromkeys(names.values()))]
    lines += [".control", "set noaskquit", *ctl, ".endc", ".end", ""]
    return "\n".join(lines), names


# ------------------------------------------------------------------ fresh values
_FRESH: dict = {}


def plan(cell: Cell) -> list[tuple[str, list[Copy]]]:
    """[(deck, copies)] of a cell.  Capacitances and leakage apart (the leakage copies would
    take the measured edges' small steps too).  The cells without a store share one deck per
    corner for their capacitances ("caps": the same two edges in every copy) and one for their
    leakage ("dc": an operating point per state, :func:`deck` mode "op"); a clock gate's
    leakage states (transparent: set by the inputs) are operating points of a deck of its own
    (its operating points need gmin stepping, which in a shared deck every cell's would take).
    A cell with a store has decks of its own, its leakage states side by side in one transient
    (mode "side"), as the file's harness writes them: some held states of these cells are not
    unique, the deck's time steps tip them (lu_dff_sg_x1 !D&CLK&!Q: 347 pW with its seven other
    states beside it, as the file, 397 pW alone, stable to 2 s, an internal pmos stack node at
    1.200 or 1.157 V; lu_dgff_x1 D&CLK&!Q at ff 8 % lower with every flip-flop in one deck).
    The clock mux has a deck of its own."""
    rows, _ = cell.leak_entries()
    states = [st for _, st, _ in rows]
    if cell.kind == "mux":
        return [(f"mux_{cell.name}", mux_copies(cell, states))]
    stateful = cell.kind in ("ff", "latch", "icg")
    caps = f"caps_{cell.name}" if stateful else "caps"
    leak = {"ff": "leak_", "latch": "leak_", "icg": "op_"}.get(cell.kind, "dc")
    leak += cell.name if leak != "dc" else ""
    return [(t, cs) for t, cs in ((caps, cap_copies(cell)),
                                  (leak, leak_copies(cell, states))) if cs]


def simulate(items) -> None:
    """Simulate every (cell, corner) of ``items`` not simulated yet in this run (into _FRESH),
    at most lugate.parallel.jobs() ngspice runs at once."""
    todo = sorted({it for it in items if it not in _FRESH})
    decks: dict = {}
    new = {it: {"caps": {}, "leak": {}, "notes": {}} for it in todo}
    for name, k in todo:
        cell = Cell(cell_of(_lib(k), name))
        for tag, copies in plan(cell):
            decks.setdefault((k, tag), []).append(Part(cell, copies))
    if not decks:
        _FRESH.update(new)
        return

    def run(key):
        k, tag = key
        parts, corner = decks[key], lc.CORNERS[k][0]
        t_end = max(max(c.last() for p in parts for c in p.copies) + 3.0,
                    max((t1 for p in parts for c in p.copies for _, _, t1 in c.holds),
                        default=0.0))
        mode = "op" if tag == "dc" or tag.startswith("op_") else "side"
        text, names = deck(parts, corner, t_end, tag, mode)
        r = ngspice.run_deck(text, WORK / corner.tag / f"{tag}_{os.getpid()}_{len(parts)}.sp")
        return k, parts, corner, names, r

    with ThreadPoolExecutor(parallel.jobs()) as ex:
        done = list(ex.map(run, decks))
    per: dict = {}
    for k, parts, corner, names, r in done:
        vdd = corner.vdd
        void: dict = {}                         # (part, copy) -> {hold or None: [reasons]}
        for key, n in names.items():
            if key[1] != "chk":
                continue
            i, _, c, m = key
            p, kind, _, _, lvl, h = parts[i].copies[c].checks[m]
            v = r.get(n, math.nan)
            ok = (abs(v - lvl * vdd) <= CHECK * vdd if kind == "at" else
                  v > vdd / 2 if lvl else v < CHECK * vdd)
            if not ok:
                void.setdefault((i, c), {}).setdefault(h, []).append(
                    f"{p} {'at the end' if kind == 'at' else 'max'} {v:.3g} V, expected "
                    f"{'high' if lvl else 'low'}")
        for key, n in names.items():
            if key[1] != "q":
                continue
            i, _, c, (pin, e, *_) = key
            got = new[(parts[i].cell.name, k)]
            bad = void.get((i, c), {}).get(None)
            q = math.nan if bad else abs(r.get(n, math.nan)) / (0.6 * vdd) * 1e12
            per.setdefault((parts[i].cell.name, k), {}).setdefault(pin, {}).setdefault(
                e, []).append(q)
            if bad:
                got["notes"][pin] = f"{parts[i].copies[c].note}: {'; '.join(bad)}"
            elif not np.isfinite(q):
                got["notes"][pin] = f"{parts[i].copies[c].note}: the {e} edge was not measured"
        for i, part in enumerate(parts):
            got = new[(part.cell.name, k)]
            for c, cp in enumerate(part.copies):
                for h, (st, _, _) in enumerate(cp.holds):
                    i1 = r.get(names[(i, "i1", c, h)], math.nan)
                    i2 = r.get(names[(i, "i2", c, h)], math.nan)
                    bad = void.get((i, c), {}).get(h, []) + void.get((i, c), {}).get(None, [])
                    pw = -i2 * vdd * 1e12
                    if bad:
                        got["notes"][st] = f"{cp.note}: {dict(st)} not held, {'; '.join(bad)}"
                        pw = math.nan
                    elif not abs(i1 - i2) <= SETTLE * abs(i2):
                        got["notes"][st] = (f"{cp.note}: {dict(st)} not settled, "
                                            f"{-i1 * vdd * 1e12:.4g} then {pw:.4g} pW")
                        pw = math.nan
                    got["leak"][st] = pw
    for key, d in per.items():
        new[key]["caps"] = {p: {e: worst(v) for e, v in x.items()} for p, x in d.items()}
    _FRESH.update(new)


def fresh(name: str, corner_key: str) -> dict:
    """{"caps": {pin: {"rise", "fall": pF}}, "leak": {state key: pW}, "notes": {pin or state
    key: why a value is NaN}} of the cell as the committed file at that corner describes it,
    from this file's simulation.  Kept per (cell, corner) for the run, so that a damaged copy is
    judged on the same numbers."""
    simulate([(name, corner_key)])
    return _FRESH[(name, corner_key)]


def _off(f: float, v: float, rel: float, abs_: float) -> bool:
    return not np.isfinite(f) or abs(v - f) > max(rel * abs(f), abs_)


def mismatches(group, got: dict, corner_key: str, cap=(CAP_REL, CAP_ABS),
               leak=(LEAK_REL, LEAK_ABS)) -> list[str]:
    """Every capacitance, leakage_power and cell_leakage_power of the cell group off the fresh
    value (:func:`_off`), one line each naming the entry; a simulated pin or state the file has
    no entry for is a line too.  A `when` that names no simulated state raises."""
    cell = Cell(group)
    n = f"{cell.name} {corner_key}"
    bad = []
    ents = cell.cap_entries()
    for pin in got["caps"]:
        if pin not in ents:
            bad.append(f"{n} pin {pin}: simulated, but the file has no capacitance for it")
    for pin, ent in ents.items():
        if pin not in got["caps"]:
            raise ValueError(f"{n}: pin {pin} has capacitances in the file but was not simulated")
        r, f = got["caps"][pin].get("rise", math.nan), got["caps"][pin].get("fall", math.nan)
        fr = {"capacitance": (r + f) / 2, "rise_capacitance": r, "fall_capacitance": f}
        note = got["notes"].get(pin)
        for k, v in ent.items():
            if _off(fr[k], v, *cap):
                bad.append(f"{n} pin {pin} {k}: file {v:.6g}, fresh {fr[k]:.6g} pF"
                           + (f" ({note})" if note and not np.isfinite(fr[k]) else ""))
    rows, total = cell.leak_entries()
    seen, vals = set(), []
    for when, st, v in rows:
        k = _key(st)
        if k not in got["leak"]:
            raise ValueError(f"{n}: leakage_power when {when!r} matches no simulated state "
                             f"(simulated: {sorted(got['leak'])})")
        seen.add(k)
        fv = got["leak"][k]
        vals.append(fv)
        if _off(fv, v, *leak):
            note = got["notes"].get(k)
            bad.append(f"{n} leakage_power when {when}: file {v:.6g}, fresh {fv:.6g} pW"
                       + (f" ({note})" if note and not np.isfinite(fv) else ""))
    for k in got["leak"]:
        if k not in seen:
            bad.append(f"{n} leakage state {dict(k)}: simulated, but the file has no "
                       f"leakage_power for it")
    if total is not None:
        fm = mean_over_states(vals)
        if _off(fm, total, *leak):
            bad.append(f"{n} cell_leakage_power: file {total:.6g}, fresh mean {fm:.6g} pW")
    return bad


# ------------------------------------------------------------------ which cells, which corners
def entry_cells(lib) -> list[str]:
    """The cells of a file with an entry this file checks (an input pin's capacitance or a
    leakage group); the fill cells have none."""
    out = []
    for c in lib.get_groups("cell"):
        cell = Cell(c)
        if cell.inputs or c.get_groups("leakage_power") or "cell_leakage_power" in cell.attrs:
            out.append(cell.name)
    return out


CELLS = entry_cells(_lib("tt"))
# The glitch-free clock muxes are simulated at tt and ss, not at ff.  Their copies hold their
# states one after another (mux_copies), which holds at tt and ss; at ff it does not: a clock
# parked for 100 us there loses the mux's selection (both sizes, S = 0: CLK0 rising after CLK0
# and CLK1 low for 100 us no longer reaches CLK_OUT, after 30 us it does; after CLK1 high for
# 2 ms, CLK_OUT stays at 0.2 V with 0.14 mW of contention; found by this file), so every state
# would need a copy settled afresh, some three times (an estimate) the 12-17 CPU-s a mux
# takes a corner, past the module's budget (about 150 CPU-s).
MUX_CORNERS = ("tt", "ss")
MUXES = [n for n in CELLS if Cell(cell_of(_lib("tt"), n)).kind == "mux"]
ITEMS = [(n, k) for k in ORDER for n in CELLS if n not in MUXES or k in MUX_CORNERS]


@pytest.fixture(scope="module")
def simulated():
    """Every (cell, corner) of ITEMS simulated (into _FRESH)."""
    simulate(ITEMS)
    return _FRESH


def test_every_file_has_the_same_cells_with_entries():
    """Every cell of the project is in every file, and the cells with entries are the same in
    the three: the tests below cover every entry of every file (the mux at ff and ss aside,
    MUX_CORNERS)."""
    want = {c.name for c in lc.cell_list()}
    for k in ORDER:
        lib = _lib(k)
        assert {_s(c.args[0]) for c in lib.get_groups("cell")} == want, k
        assert entry_cells(lib) == CELLS, k


@pytest.mark.kit
@pytest.mark.parametrize("name", CELLS)
def test_every_capacitance_and_leakage_entry_matches_a_fresh_simulation(simulated, name):
    """Every entry of the cell at every corner it is simulated at.  A cell whose entries do not
    hold is a row of NOT_MET.toml (``<cell>.pins``), and so is a cell not simulated at every
    corner (``<cell>.pins.corners``): each is reported while its row is there, fails without
    one, and fails once met until the row is removed."""
    bad = []
    for k in ORDER:
        if (name, k) in ITEMS:
            bad += mismatches(cell_of(_lib(k), name), simulated[(name, k)], k)
    missing = [k for k in ORDER if (name, k) not in ITEMS]
    notmet.check(f"{name}.pins.corners", not missing,
                 f"not simulated at {', '.join(missing)} (MUX_CORNERS)" if missing else "all")
    notmet.check(f"{name}.pins", not bad,
                 f"{len(bad)} entries off, e.g. " + "; ".join(bad[:2]) if bad else "all within")


# ------------------------------------------------------------------ the check catches faults
def _span(text: str, head: str, start: int = 0, end: int | None = None) -> tuple[int, int]:
    """(start, end) of the group that opens with ``head`` (e.g. 'cell (lu_inv_x1)') in
    text[start:end], braces matched."""
    i = text.index(head, start, end)
    j = text.index("{", i)
    depth = 0
    for m in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[m], 0)
        if depth == 0:
            return i, m + 1
    raise ValueError(f"{head}: unbalanced braces")


def _pin_span(text: str, cell: str, pin: str) -> tuple[int, int]:
    a, b = _span(text, f"cell ({cell})")
    return _span(text, f"pin ({pin})", a, b)


def halve_capacitance(text: str, cell: str, pin: str) -> str:
    a, b = _pin_span(text, cell, pin)
    grp = re.sub(r"(\n\s*capacitance : )([^;]+);",
                 lambda m: f"{m.group(1)}{float(m.group(2)) / 2:.6g};", text[a:b], count=1)
    assert grp != text[a:b]
    return text[:a] + grp + text[b:]


def swap_rise_fall(text: str, cell: str, pin: str) -> str:
    a, b = _pin_span(text, cell, pin)
    g = text[a:b]
    r = re.search(r"rise_capacitance : ([^;]+);", g).group(1)
    f = re.search(r"fall_capacitance : ([^;]+);", g).group(1)
    g = g.replace(f"rise_capacitance : {r};", "@R@").replace(f"fall_capacitance : {f};",
                                                                 f"fall_capacitance : {r};")
    return text[:a] + g.replace("@R@", f"rise_capacitance : {f};") + text[b:]


def scale_leakage(text: str, cell: str, when: str, f: float) -> str:
    a, b = _span(text, f"cell ({cell})")
    i = text.index(f'when : "{when}";', a, b)
    ga, gb = _span(text, "leakage_power ()", text.rindex("leakage_power ()", a, i), b)
    m = re.compile(r"value : ([^;]+);").search(text, ga, gb)
    return text[:m.start(1)] + f"{float(m.group(1)) * f:.6g}" + text[m.end(1):]


def _file_mismatches(text: str, corner: str) -> set:
    lib = parse_text(text, f"copy of {FILES[corner].name}")
    return {x for n in CELLS if (n, corner) in ITEMS
            for x in mismatches(cell_of(lib, n), _FRESH[(n, corner)], corner)}


@pytest.fixture(scope="module")
def committed_tt() -> set:
    """The mismatches of the committed typ file (a damaged copy must add exactly its own)."""
    simulate([it for it in ITEMS if it[1] == "tt"])
    return _file_mismatches(FILES["tt"].read_text(), "tt")


@pytest.mark.kit
def test_halved_pin_capacitance_fails(committed_tt):
    """The typ file with lu_nand2_x1 pin B's capacitance halved: exactly that entry is named,
    every other entry of the file is judged as in the committed file."""
    got = _file_mismatches(halve_capacitance(FILES["tt"].read_text(), "lu_nand2_x1", "B"), "tt")
    new = got - committed_tt
    assert len(new) == 1 and next(iter(new)).startswith("lu_nand2_x1 tt pin B capacitance:"), \
        new
    assert committed_tt <= got


@pytest.mark.kit
def test_exchanged_rise_and_fall_capacitance_fail(committed_tt):
    """The typ file with lu_dff_sg_x1 CLK's rise_capacitance and fall_capacitance exchanged
    (3.05 and 2.34 fF): exactly those two are named (their mean, capacitance, passes)."""
    got = _file_mismatches(swap_rise_fall(FILES["tt"].read_text(), "lu_dff_sg_x1", "CLK"),
                           "tt")
    new = sorted(got - committed_tt)
    assert len(new) == 2 and new[0].startswith("lu_dff_sg_x1 tt pin CLK fall_capacitance:") \
        and new[1].startswith("lu_dff_sg_x1 tt pin CLK rise_capacitance:"), new
    assert committed_tt <= got


@pytest.mark.kit
def test_doubled_leakage_state_fails(committed_tt):
    """The typ file with lu_nand2_x1's leakage_power when A&B doubled: exactly that entry is
    named (cell_leakage_power, untouched, passes)."""
    got = _file_mismatches(scale_leakage(FILES["tt"].read_text(), "lu_nand2_x1", "A&B", 2.0),
                           "tt")
    new = got - committed_tt
    assert len(new) == 1 and next(iter(new)).startswith(
        "lu_nand2_x1 tt leakage_power when A&B:"), new
    assert committed_tt <= got


def _one_cell(text: str, name: str):
    """The group of cell ``name`` cut from a file's text, parsed alone."""
    a, b = _span(text, f"cell ({name})")
    return cell_of(parse_text(f"library (x) {{\n{text[a:b]}\n}}\n"), name)


@pytest.mark.kit
def test_exchanged_leakage_states_fail():
    """lu_inv_x1 (typ file) with the values of its states !A and A exchanged (42.9 and
    59.7 pW): both are named, cell_leakage_power (their mean) passes."""
    text = FILES["tt"].read_text()
    a, b = _span(text, "cell (lu_inv_x1)")
    g = text[a:b]
    good = _one_cell(text, "lu_inv_x1")
    v = {w: x for w, _, x in Cell(good).leak_entries()[0]}
    g = scale_leakage(g, "lu_inv_x1", "!A", v["A"] / v["!A"])
    g = scale_leakage(g, "lu_inv_x1", "A", v["!A"] / v["A"])
    bad = cell_of(parse_text(f"library (x) {{\n{g}\n}}\n"), "lu_inv_x1")
    got = fresh("lu_inv_x1", "tt")
    assert mismatches(good, got, "tt") == []
    m = mismatches(bad, got, "tt")
    assert len(m) == 2 and m[0].startswith("lu_inv_x1 tt leakage_power when !A:") and \
        m[1].startswith("lu_inv_x1 tt leakage_power when A:"), m


@pytest.mark.kit
@pytest.mark.parametrize("pick", [max, min])
def test_cell_leakage_as_largest_or_smallest_state_fails(pick):
    """lu_dff_sg_x1 at tt (states 292-362 pW, mean 337) with cell_leakage_power written as the
    largest or the smallest state instead of the mean: named."""
    text = FILES["tt"].read_text()
    good = _one_cell(text, "lu_dff_sg_x1")
    rows, total = Cell(good).leak_entries()
    v = pick(x for _, _, x in rows)
    bad_text = re.sub(r"(cell_leakage_power : )[^;]+;", lambda m: f"{m.group(1)}{v:.6g};",
                      text[slice(*_span(text, "cell (lu_dff_sg_x1)"))], count=1)
    bad = cell_of(parse_text(f"library (x) {{\n{bad_text}\n}}\n"), "lu_dff_sg_x1")
    got = fresh("lu_dff_sg_x1", "tt")
    assert mismatches(good, got, "tt") == []
    m = mismatches(bad, got, "tt")
    assert len(m) == 1 and m[0].startswith("lu_dff_sg_x1 tt cell_leakage_power:"), m


# ------------------------------------------------------------------ the limits, on a toy cell
TOY = """library (toy) {
  cell (c) {
    cell_leakage_power : %(total)s;
%(leak)s
    pg_pin (VDD) { pg_type : primary_power; }
    pg_pin (VSS) { pg_type : primary_ground; }
    pin (A) {
      direction : input;
%(caps)s
    }
    pin (Y) { direction : output; function : "!A"; }
  }
}
"""
TOY_CAPS = {"capacitance": 0.0025, "rise_capacitance": 0.003, "fall_capacitance": 0.002}
TOY_LEAK = {"!A": 100.0, "A": 300.0}
TOY_FRESH = {"caps": {"A": {"rise": 0.003, "fall": 0.002}},
             "leak": {(("A", 0),): 100.0, (("A", 1),): 300.0}, "notes": {}}


def toy(caps=None, leak=None, total=200.0, extra_leak: str = ""):
    """The one-pin toy cell with the given entries (default: equal to TOY_FRESH)."""
    caps = {**TOY_CAPS, **(caps or {})}
    leak = {**TOY_LEAK, **(leak or {})}
    lk = "\n".join(f'    leakage_power () {{ when : "{w}"; value : {v!r}; }}'
                   for w, v in leak.items() if v is not None) + extra_leak
    cp = "\n".join(f"      {k} : {v};" for k, v in caps.items() if v is not None)
    return cell_of(parse_text(TOY % {"total": total, "leak": lk, "caps": cp}), "c")


def _fresh(**kw) -> dict:
    f = {"caps": {p: dict(d) for p, d in TOY_FRESH["caps"].items()},
         "leak": dict(TOY_FRESH["leak"]), "notes": {}}
    for k, v in kw.items():
        if k == "leak":
            f["leak"].update(v)
        else:
            f["caps"]["A"].update(v)
    return f


def test_toy_passes():
    assert mismatches(toy(), _fresh(), "tt") == []


@pytest.mark.parametrize("f,fails", [(1.051, True), (1.049, False), (0.949, True),
                                     (0.951, False)])
@pytest.mark.parametrize("what", list(TOY_CAPS))
def test_cap_rel_limit_each_side(what, f, fails):
    """One capacitance 4.9 or 5.1 % above or below the fresh value (2-3 fF: the relative term
    rules); only that entry is named."""
    m = mismatches(toy(caps={what: round(TOY_CAPS[what] * f, 9)}), _fresh(), "tt")
    assert len(m) == int(fails), m
    if fails:
        assert m[0].startswith(f"c tt pin A {what}:"), m


@pytest.mark.parametrize("d,fails", [(2.1e-5, True), (1.9e-5, False), (-2.1e-5, True),
                                     (-1.9e-5, False)])
def test_cap_abs_limit_each_side(d, fails):
    """At a fresh rise_capacitance of 0.2 fF, 5 % is 0.01 fF, so CAP_ABS (0.02 fF) rules: the
    entry 0.021 fF off either way fails, 0.019 fF off passes."""
    fr = _fresh(caps={"rise": 2e-4})
    cell = toy(caps={"rise_capacitance": round(2e-4 + d, 9),
                     "capacitance": round((2e-4 + 0.002) / 2, 9)})
    m = mismatches(cell, fr, "ff")
    assert len(m) == int(fails), m
    if fails:
        assert m[0].startswith("c ff pin A rise_capacitance:"), m


@pytest.mark.parametrize("f,fails", [(1.051, True), (1.049, False), (0.949, True),
                                     (0.951, False)])
@pytest.mark.parametrize("what", ["leakage_power", "cell_leakage_power"])
def test_leak_rel_limit_each_side(what, f, fails):
    """The leakage_power of state A (300 pW) or cell_leakage_power (200 pW) 4.9 or 5.1 % off:
    only that entry is named."""
    if what == "leakage_power":
        cell = toy(leak={"A": round(300.0 * f, 9)})
    else:
        cell = toy(total=round(200.0 * f, 9))
    m = mismatches(cell, _fresh(), "ss")
    assert len(m) == int(fails), m
    if fails:
        assert m[0].startswith("c ss leakage_power when A:" if what == "leakage_power"
                               else "c ss cell_leakage_power:"), m


@pytest.mark.parametrize("d,fails", [(0.11, True), (0.09, False), (-0.11, True),
                                     (-0.09, False)])
def test_leak_abs_limit_each_side(d, fails):
    """At fresh states of 1.0 and 1.4 pW (5 %: 0.05-0.07 pW), LEAK_ABS (0.1 pW) rules: the
    state !A 0.11 pW off either way fails, 0.09 pW off passes (cell_leakage_power, the mean,
    moves half as far and passes)."""
    fr = _fresh(leak={(("A", 0),): 1.0, (("A", 1),): 1.4})
    m = mismatches(toy(leak={"!A": round(1.0 + d, 9), "A": 1.4}, total=1.2), fr, "tt")
    assert len(m) == int(fails), m
    if fails:
        assert m[0].startswith("c tt leakage_power when !A:"), m


@pytest.mark.parametrize("pick,fails", [(max, True), (min, True), (mean_over_states, False)])
def test_cell_leakage_is_the_mean_not_the_largest_or_smallest(pick, fails):
    total = pick([100.0, 300.0])
    m = mismatches(toy(total=total), _fresh(), "tt")
    assert len(m) == int(fails), m


@pytest.mark.parametrize("where", ["rise", "fall", "leak"])
def test_unmeasured_fresh_value_fails(where):
    """A NaN fresh value (an edge not measured, a state not held or not settled) fails every
    entry it enters, with the reason."""
    if where == "leak":
        fr = _fresh(leak={(("A", 1),): math.nan})
        fr["notes"][(("A", 1),)] = "not settled"
        m = mismatches(toy(), fr, "tt")
        assert len(m) == 2 and "leakage_power when A:" in m[0] and "(not settled)" in m[0] \
            and "cell_leakage_power" in m[1] and "fresh mean nan" in m[1], m
    else:
        fr = _fresh(caps={where: math.nan})
        fr["notes"]["A"] = "the edge was not measured"
        m = mismatches(toy(), fr, "tt")
        assert len(m) == 2 and all("fresh nan pF (the edge was not measured)" in x for x in m), m
        assert {x.split(":")[0] for x in m} == {"c tt pin A capacitance",
                                                f"c tt pin A {where}_capacitance"}, m


@pytest.mark.parametrize("case,error", [
    ({"caps": {"rise_capacitance": None}}, "c pin A: no rise_capacitance"),
    ({"caps": {"capacitance": None}}, "c pin A: no capacitance"),
    ({"caps": {"fall_capacitance": "abc"}}, "c pin A fall_capacitance: 'abc' is not a number"),
    ({"extra_leak": '\n    leakage_power () { when : "A"; }'}, "without a value"),
    ({"extra_leak": '\n    leakage_power () { when : "A"; value : 1.0; }'},
     "two leakage_power groups name one state"),
    ({"leak": {"!A": None, "A": None}}, "cell_leakage_power but no leakage_power group"),
    ({"extra_leak": '\n    leakage_power () { value : 1.0; }'}, "without `when` on a cell"),
])
def test_missing_or_garbled_entry_raises(case, error):
    with pytest.raises(ValueError, match=re.escape(error)):
        mismatches(toy(**case), _fresh(), "tt")


def test_missing_cell_leakage_power_raises():
    text = TOY % {"total": 1, "leak": '    leakage_power () { when : "A"; value : 1.0; }',
                  "caps": "\n".join(f"      {k} : {v};" for k, v in TOY_CAPS.items())}
    with pytest.raises(ValueError, match="leakage_power groups but no cell_leakage_power"):
        mismatches(cell_of(parse_text(text.replace("    cell_leakage_power : 1;\n", "")), "c"),
                   _fresh(), "tt")


def test_garbled_text_and_missing_file_and_cell_raise(tmp_path):
    with pytest.raises(ValueError, match="does not parse"):
        parse_text(TOY.replace("pin (A) {", "pin (A) {{"))
    missing = tmp_path / "lugate_typ_1p20V_27C.lib"
    with pytest.raises(FileNotFoundError, match=re.escape(str(missing))):
        read_lib(missing)
    bad = tmp_path / "garbled.lib"
    bad.write_text("library (x) { cell (c) { pin (A) { direction : input; ")
    with pytest.raises(ValueError, match="garbled.lib does not parse"):
        read_lib(bad)
    with pytest.raises(KeyError, match="cell lu_nope is not in the Liberty file"):
        cell_of(parse_text(TOY % {"total": 1, "leak": "", "caps": ""}), "lu_nope")


def test_pin_or_state_missing_from_the_file_fails():
    """A pin or a state that was simulated but has no entry in the file is named (here a pin B
    and the state A)."""
    fr = _fresh()
    fr["caps"]["B"] = {"rise": 0.001, "fall": 0.001}
    m = mismatches(toy(leak={"A": None}, total=100.0), fr, "tt")
    assert len(m) == 2, m
    assert m[0] == "c tt pin B: simulated, but the file has no capacitance for it", m
    assert m[1] == "c tt leakage state {'A': 1}: simulated, but the file has no leakage_power " \
        "for it", m


@pytest.mark.parametrize("when,error", [
    ("!B", "names ['B'], not among the state pins ['A']"),
    ("A&!A", "is satisfied by 0 states"),
    ("A|!A", "is satisfied by 2 states"),
])
def test_when_naming_no_one_state_raises(when, error):
    with pytest.raises(ValueError, match=re.escape(error)):
        mismatches(toy(leak={"A": None}, extra_leak=f'\n    leakage_power () {{ when : "{when}";'
                             f' value : 300.0; }}'), _fresh(), "tt")


def test_when_of_no_simulated_state_raises():
    """The file's `when` names a state the simulation did not hold (here A, with only !A
    simulated)."""
    fr = _fresh()
    del fr["leak"][(("A", 1),)]
    with pytest.raises(ValueError, match="leakage_power when 'A' matches no simulated state"):
        mismatches(toy(), fr, "tt")


def test_clock_gate_when_leaving_the_latch_held_raises():
    """lu_icg_x1 (typ file) with a leakage state EN&CLK: the latch is closed, its value not
    given by the pins."""
    text = FILES["tt"].read_text()
    a, b = _span(text, "cell (lu_icg_x1)")
    g = text[a:b].replace('when : "EN&!CLK";', 'when : "EN&CLK";')
    with pytest.raises(ValueError, match=re.escape("when 'EN&CLK' leaves int_GATE held")):
        Cell(cell_of(parse_text(f"library (x) {{\n{g}\n}}\n"), "lu_icg_x1")).leak_entries()


@pytest.mark.parametrize("order", [0, 1])
def test_mean_and_worst_over_states(order):
    """On unequal values in both orders: the mean is neither the smallest nor the largest, the
    worst is the largest; a NaN in either makes both NaN."""
    v = [100.0, 300.0] if order == 0 else [300.0, 100.0]
    assert mean_over_states(v) == 200.0 and worst(v) == 300.0
    assert math.isnan(mean_over_states(v + [math.nan])) and math.isnan(worst([math.nan] + v))


@pytest.mark.parametrize("name,pin,levels", [
    ("lu_aoi21_x1", "B1", {"A1": 0, "A2": 0}),
    ("lu_cinv_x1", "CLK", {"A": 0, "CLKB": 0}),
    ("lu_cinv_x1", "A", {"CLK": 1, "CLKB": 0}),
    ("lu_icgs_x1", "CLK", {"EN": 0, "SE": 1}),
    ("lu_icgs_x1", "EN", {"CLK": 1, "SE": 0}),
    ("lu_icgn_x1", "EN", {"CLK": 0}),
    ("lu_dlatr_sg_x1", "D", {"GATE": 0, "RESET_B": 1}),
    ("lu_dlatr_sg_x1", "RESET_B", {"D": 0, "GATE": 0}),
    ("lu_dlatn_sg_x1", "D", {"GATE_N": 1}),
    ("lu_tgate_x1", "CLKB", {"A": 1, "CLK": 1}),
])
def test_levels_around_a_pin_edge_come_from_the_file(name, pin, levels):
    """The other pins' levels around a measured edge, as the module docstring says (the
    sensitising state, the enables ORed for a clock gate, clock inactive and clear off for a
    latch)."""
    text = FILES["tt"].read_text()
    cell = Cell(_one_cell(text, name))
    assert cap_levels(cell, pin) == levels


def test_states_of_the_files_whens():
    """A `when` names one state of the inputs and the stored output: lu_dff_sg_x1 D&CLK&!Q;
    the clock gate's states leave the latch transparent."""
    text = FILES["tt"].read_text()
    dff = Cell(_one_cell(text, "lu_dff_sg_x1"))
    assert dff.state_of("D&CLK&!Q") == {"D": 1, "CLK": 1, "Q": 0}
    icg = Cell(_one_cell(text, "lu_icgs_x1"))
    assert [st for _, st, _ in icg.leak_entries()[0]] == [
        {"CLK": 0, "EN": 0, "SE": 0}, {"CLK": 0, "EN": 1, "SE": 0}]
    assert icg.transparent() == ("CLK", 0)
