"""Every internal_power entry of the committed Liberty files against a simulation of this file's
own (issue 61): every cell that has internal_power, at tt, and at ff and ss all but the two
clock muxes (see "Simulated" below).

What an entry claims (the files' model, views/liberty.py): a scalar energy in pJ, at one point
(input slew 0.0966 ns, 1 fF on every output), counted by STA once per event: an entry on an
output pin with a related_pin on each transition of that output caused by an edge of the
related pin (rise_power when the output rises, fall_power when it falls), an entry on an input
pin without related_pin on each edge of that pin (rise_power / fall_power by the input's edge),
each only while its ``when`` holds.  STA adds the load's switching energy and the leakage.

The check.  For each cell and corner one ngspice deck holds the extracted cell once per input
sequence, each copy with its own VDD source, inputs and 1 fF loads.  The sequences, the states
they set up and the measuring code are this file's, read from the Liberty groups under test
(function, three_state, ff, latch, statetable and the clock-gate pins, state_function, when),
not from the characterisation harness; what is the harness's is the extracted netlist (via
tests/test_liberty_arcs.py's extracted(): kpex 2.5D CC, cached in build/) and the shape of an
input edge (lugate.char.bench.driver_shape, through test_liberty_arcs._pwl).  A sequence of a
flip-flop, a latch or the mux runs one warm-up cycle (its state is the DC point's guess before
it) and then CYCLES counted ones; one of a combinational cell or a clock gate (whose latch is
transparent at the start) counts CYCLES cycles from the start.  For a counted stretch of a
sequence the file predicts

    the entries of every event STA counts in it + C_load * VDD^2 per output rise
    + cell_leakage_power * its length

and the simulation measures the integral of VDD * (the copy's VDD source current) over it.
Leakage is added as STA adds it; it is small here (336 pW over a 4 ns cycle of lu_dff_sg_x1 at
tt is 0.0013 fJ of its 54 fJ), so it neither hides nor makes a difference.

The checks, each judging one entry (its name opens every line a failure prints):

* combinational output O, related pin P: P rises and falls every cycle in a state of the other
  inputs in which O follows P (three_state off); every such state is a check of its own (the
  entry has no ``when``: it claims them all; lu_aoi21_x1 and lu_oai21_x1 B1 have three).
* flip-flop / latch clock pin (no related_pin): the clock runs with D held at 0, and with D held
  at 1: two checks (the entry claims both).
* flip-flop / latch Q, related to the clock: D moves every cycle while the flip-flop waits for
  its edge / the latch is closed (so that Q moves on the clock's active edge, the event STA
  counts with this entry); judged on the energy this adds over the same clock with D held,
  i.e. (D moving) - (mean of D held at 0 and D held at 1), predicted the same way from the file.
  Judged on the whole sequence instead, the clock's entries (about 60 fJ a cycle) would hide a
  Q entry of lu_dff_sgb_x1 (1.6 fJ) halved.
* clock gate output, related to the clock: the gate on (every state of the enable and test pins
  the statetable opens), the clock runs; one check per such state.
* glitch-free clock mux: for each state of the select, after a settling sequence (both clocks
  run with S held), the selected clock runs (entry on the output, related to it, with its
  ``when``), then the unselected one alone (entry on its pin without related_pin, ``when``).

Verdict: |predicted - measured| <= max(POWER_REL * |measured|, POWER_ABS) for every check; a
measured value that is not finite fails.  A check whose entry is not in the file, an entry
that is not one finite number, a file or a cell that is missing raise PowerFileError (an
error, never a pass).

Where a clock pin's energy depends on the state held (lu_dff_sg_x1: 54 fJ a cycle with D = Q =
0, 18 fJ with D = Q = 1) and its entry has no ``when``, the clock pin's check fails in the state
the entry does not stand for, and the Q check fails too: (D moving) lies between the two held
states, not on the one the entry was made in.  The two are one fault, of the clock entry.

Simulated: every cell at tt; at ff and ss every cell but the two clock muxes (NOT_AT_FF_SS: the
module's CPU budget).  Every cell's groups are read and its prediction made at every corner.

Rise and fall: in these files rise_power = fall_power on every entry (each is half of the
energy of a cycle), so a swap of rise and fall cannot be seen by any check, per cycle or per
edge.  The simulation also integrates each edge on its own (fresh_edges(), written to
build/tests/liberty_power/<corner>.tsv by the kit tests); the checks judge the sum over whole
cycles only.

Not checked (no entry claims them, so STA counts nothing for them): an edge that moves no
output and has no entry of its own (a flip-flop's or latch's D moving with no capture after
it, a clock gate's clock while the gate is off, lu_cinv_x1's CLK and CLKB, the mux's S, a
latch's reset); the entries' dependence on input slew and output load (each is one number,
for one point).
"""
from __future__ import annotations

import functools
import itertools
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

sys.path.insert(0, str(Path(__file__).parent))
from test_liberty_arcs import _attrs, _eval, _pwl, _s, _sensitising, extracted  # noqa: E402

from lugate import notmet, parallel  # noqa: E402
from lugate.char import bench  # noqa: E402
from lugate.flows import ngspice  # noqa: E402
from lugate.views import liberty_char as lc  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
ORDER = ("ff", "tt", "ss")
FILES = {k: ROOT / "lib" / f"{lc.CORNERS[k][1]}.lib" for k in ORDER}
BUILD = ROOT / "build" / "tests" / "liberty_power"

# The point an internal_power entry stands for (views/liberty.py: one bench point).
SLEW = 0.0966           # ns, 20-80 % of every input edge
LOAD = 0.001            # pF on every output
# Periods (ns): each edge's current has died away long before the next edge (the edges span
# 0.08 ns before to 0.23 ns after their 50 % point; the slowest output here, a 1 fF load at ss,
# settles within 0.1 ns of it).  A flip-flop's data moves 1 ns from either clock edge, well
# outside its setup and hold windows.
P_COMB, P_SEQ, P_MUX = 2.0, 4.0, 2.0
CYCLES = 2              # counted cycles: a Q rise and a Q fall for the flip-flops and latches
                        # (the circuit is periodic: more cycles repeat)

# Tolerance, chosen before any comparison was run.  A factor of 2 on one entry moves the
# prediction of its check by half the entry's share of the check (halved) or the whole share
# (doubled); a flipped sign by twice the share.  The smallest share of any check here is that of
# an inverter at ss: 2 x 1.33 fJ of entries against 1.17 fJ of load per cycle, 0.69 of the
# measured energy (measured since: 0.695, lu_inv_tap_x1 at ss, the least of every check that
# passes); so halving any one entry moves its check by at least 34 % of the measured energy.
# POWER_REL = 10 % fails that with a margin of 3 (a halved entry still fails if the rest of its
# check is off by 24 %), and it is the mission's figure for a re-simulated delay
# (test_liberty_arcs ARC_REL).  test_every_entry_doubled_halved_or_negated_fails shows it on
# every entry and its measured energies.
# POWER_ABS is for a check whose measured energy is near 0 (a negative Q entry close to
# -C*VDD^2/2): 0.25 fJ, under a fifth of the smallest entry's half-share (1.43 fJ: lu_dff_sgb_x1
# Q at ss, 2 x 1.43 fJ over the counted cycles), and five times what the integral of an
# inverter's check moves between the solver settings of deck() and much finer ones (0.05 fJ).
POWER_REL, POWER_ABS = 0.10, 0.25       # -, fJ


class PowerFileError(Exception):
    """A Liberty file, cell or internal_power entry that the check needs is missing or not
    what Liberty allows (an error of the file under test, never a pass)."""


# ------------------------------------------------------------------ the file
@functools.lru_cache(maxsize=None)
def _parsed(text: str):
    return parse_liberty(text)


def load(path: Path):
    """The parsed Liberty file at ``path``; a file that is missing raises PowerFileError."""
    path = Path(path)
    if not path.is_file():
        raise PowerFileError(f"{path}: Liberty file missing")
    return _parsed(path.read_text())


def _lib(corner_key: str):
    return load(FILES[corner_key])


def cell_of(lib, name: str):
    for c in lib.get_groups("cell"):
        if _s(c.args[0]) == name:
            return c
    raise PowerFileError(f"cell {name} is not in the file")


@dataclass(frozen=True)
class Entry:
    """One internal_power group: on ``pin``, related to ``related`` (None: an input pin's own
    power), while ``when`` (None: always); rise and fall energies in fJ."""
    pin: str
    related: str | None
    when: str | None
    rise: float
    fall: float

    @property
    def name(self) -> str:
        r = f"related_pin {self.related}" if self.related else "no related_pin"
        return f"internal_power of {self.pin} ({r}{', when ' + self.when if self.when else ''})"


def _scalar(cell_name, pin, ip, what) -> float:
    gs = ip.get_groups(what)
    if len(gs) != 1:
        raise PowerFileError(f"{cell_name} pin {pin}: an internal_power group has {len(gs)} "
                             f"{what} groups, not one")
    try:
        v = np.array(gs[0].get_array("values"), dtype=float).ravel()
    except Exception as e:          # noqa: BLE001 - any unreadable values
        raise PowerFileError(f"{cell_name} pin {pin}: {what} values unreadable ({e})") from e
    if v.size != 1 or not np.isfinite(v[0]):
        raise PowerFileError(f"{cell_name} pin {pin}: {what} is not one finite number: "
                             f"{v.tolist()}")
    return float(v[0]) * 1e3         # pJ -> fJ


def entries_of(cell) -> list[Entry]:
    """Every internal_power group of the cell; one whose rise_power or fall_power is missing,
    doubled or not one finite number raises PowerFileError."""
    name = _s(cell.args[0])
    out = []
    for p in cell.get_groups("pin"):
        for ip in p.get_groups("internal_power"):
            a = _attrs(ip)
            out.append(Entry(_s(p.args[0]), a.get("related_pin"), a.get("when"),
                             _scalar(name, _s(p.args[0]), ip, "rise_power"),
                             _scalar(name, _s(p.args[0]), ip, "fall_power")))
    return out


def leakage_of(cell) -> float:
    """cell_leakage_power, pW."""
    v = _attrs(cell).get("cell_leakage_power")
    try:
        x = float(v)
    except (TypeError, ValueError):
        x = math.nan
    if not np.isfinite(x):
        raise PowerFileError(f"{_s(cell.args[0])}: no finite cell_leakage_power ({v})")
    return x


def find_entry(cell, pin: str, related: str | None, state: dict, entries=None) -> Entry:
    """The one entry STA uses for an event: on ``pin``, related to ``related`` (None: the pin's
    own), whose ``when`` holds in ``state``; from ``entries`` (default entries_of(cell)).  None
    or several: PowerFileError."""
    found = [e for e in (entries_of(cell) if entries is None else entries)
             if e.pin == pin and e.related == related and (e.when is None or _eval(e.when, state))]
    what = f"related_pin {related}" if related else "without related_pin"
    st = " ".join(f"{k}={v}" for k, v in sorted(state.items()) if v is not None)
    if not found:
        raise PowerFileError(f"{_s(cell.args[0])}: no internal_power on {pin} {what} that "
                             f"holds in {st}")
    if len(found) > 1:
        raise PowerFileError(f"{_s(cell.args[0])}: {len(found)} internal_power groups on {pin} "
                             f"{what} hold in {st}")
    return found[0]


# ------------------------------------------------------------------ the cell's logic
class Model:
    """The cell as its Liberty groups describe it: the next state after an input edge (ff,
    latch, statetable) and the output levels (function, state_function).  State: {pin or
    internal node: 0, 1 or None (not known yet)}."""

    def __init__(self, cell):
        self.name = _s(cell.args[0])
        self.pins = {_s(p.args[0]): _attrs(p) for p in cell.get_groups("pin")}
        self.inputs = [p for p, a in self.pins.items() if a.get("direction") == "input"]
        self.outputs = [p for p, a in self.pins.items() if a.get("direction") == "output"]
        g = {x.group_name: x for x in cell.groups}
        self.ff = _attrs(g["ff"]) if "ff" in g else None
        self.latch = _attrs(g["latch"]) if "latch" in g else None
        self.node = None
        if "ff" in g or "latch" in g:
            self.node = _s((g.get("ff") or g.get("latch")).args[0])
        self.table = None
        if "statetable" in g:
            st = g["statetable"]
            ins, node = (_s(a).split() for a in st.args)
            self.node = node[0]
            rows = []
            for r in _attrs(st)["table"].split(","):
                lhs, _, out = (x.split() for x in r.split(":"))
                rows.append((dict(zip(ins, lhs)), out[0]))
            self.table = rows

    def out(self, state: dict) -> dict:
        r = {}
        for o in self.outputs:
            a = self.pins[o]
            fn = a.get("function") or a.get("state_function")
            try:
                r[o] = int(_eval(fn, state))
            except (NameError, TypeError):
                r[o] = None
            if any(state.get(k) is None for k in re.findall(r"\w+", fn)):
                r[o] = None
        return r

    def _settle_node(self, st: dict) -> None:
        if self.latch is not None and _eval(self.latch["enable"], st):
            st[self.node] = st[self.latch["data_in"]]
        for k, v in (("clear", 0), ("preset", 1)):
            src = self.ff or self.latch
            if src and src.get(k) and _eval(src[k], st):
                st[self.node] = v
        if self.table is not None:
            for cond, o in self.table:
                if all(v == "-" or st[p] == (v == "H") for p, v in cond.items()):
                    if o in ("L", "H"):
                        st[self.node] = int(o == "H")
                    break

    def start(self, levels: dict) -> dict:
        st = {**levels}
        if self.node is not None:
            st[self.node] = None
            self._settle_node(st)
        st.update(self.out(st))
        return st

    def step(self, state: dict, pin: str, level: int) -> dict:
        st = {**state, pin: level}
        if self.ff is not None:
            ck = self.ff["clocked_on"]
            if not _eval(ck, state) and _eval(ck, st):
                st[self.node] = int(_eval(self.ff["next_state"], state))
        self._settle_node(st)
        st.update(self.out(st))
        return st


# ------------------------------------------------------------------ the sequences
@dataclass
class Inst:
    """One copy of the cell: initial input levels, input edges [(t50 ns, pin, level)], the
    counted stretches {name: (from ns, to ns)}."""
    note: str
    levels: dict
    edges: list = field(default_factory=list)
    windows: dict = field(default_factory=dict)
    low: list = field(default_factory=list)     # [(output, from, to)]: must stay low (mux)

    def events(self, model: Model):
        """[(t50, pin, level, state before, state after)] in time order, and the state at 0."""
        st = model.start(self.levels)
        s0, out = st, []
        for t, p, lv in sorted(self.edges):
            nxt = model.step(st, p, lv)
            out.append((t, p, lv, st, nxt))
            st = nxt
        return s0, out


@dataclass
class Check:
    """One entry judged: ``label`` (the entry's name and the state), and the energy it is judged
    on: sum of coef x (an Inst's windows)."""
    label: str
    entry: Entry
    terms: list        # [(coef, inst note, [window names])]


def _clean(model, levels):
    """``levels`` with every other input at the level that keeps clear and preset off."""
    src = model.ff or model.latch or {}
    for p in model.inputs:
        if p in levels:
            continue
        for v in (1, 0):
            st = {**{q: 0 for q in model.inputs}, **levels, p: v}
            if not any(src.get(k) and _eval(src[k], st) for k in ("clear", "preset")):
                levels[p] = v
                break
    return levels


def _cycle_edges(pin, rest, period, t_leave, t_back, n):
    return [e for k in range(n) for e in ((k * period + t_leave, pin, 1 - rest),
                                          (k * period + t_back, pin, rest))]


def sequences(cell) -> tuple[list[Inst], list[Check]]:
    """The copies to simulate and the checks made from them, read from the cell's groups."""
    model = Model(cell)
    name = model.name
    clocks = [p for p in model.inputs if model.pins[p].get("clock") == "true"]
    n = CYCLES + 1
    insts, checks = [], []

    def st_note(st):
        return " ".join(f"{p}={v}" for p, v in st.items())

    if model.ff is not None or model.latch is not None:
        if model.ff is not None:
            ck_expr, d = model.ff["clocked_on"], model.ff["next_state"]
        else:
            ck_expr, d = model.latch["enable"], model.latch["data_in"]
        ck = ck_expr.lstrip("!")
        rest = 1 if ck_expr.startswith("!") else 0           # clock waits / latch closed
        P = P_SEQ
        # per cycle: D moves at 1/8, the clock's active edge at 3/8, its other edge at 7/8
        win = {f"{k}{w}": (k * P + a * P, k * P + b * P) for k in range(1, n)
               for w, a, b in (("d", 0, 0.25), ("a", 0.25, 0.625), ("i", 0.625, 1.0))}
        q = model.outputs[0]
        for dv in (0, 1):
            i = Inst(f"{d}={dv}", _clean(model, {ck: rest, d: dv}),
                     _cycle_edges(ck, rest, P, 0.375 * P, 0.875 * P, n), dict(win))
            insts.append(i)
            s0, ev = i.events(model)
            st = next(x[3] for x in ev if x[0] >= P)        # after the warm-up cycle
            e = find_entry(cell, ck, None, st)
            checks.append(Check(f"{name} {{corner}} {e.name}, {d} held at {dv}", e,
                                [(1.0, i.note, list(win))]))
        tog = Inst(f"{d} moves", _clean(model, {ck: rest, d: 0}),
                   _cycle_edges(ck, rest, P, 0.375 * P, 0.875 * P, n)
                   + [(k * P + 0.125 * P, d, (k + 1) % 2) for k in range(n)], dict(win))
        insts.append(tog)
        s0, ev = tog.events(model)
        qe = next((x for x in ev if x[1] == ck and x[3][q] != x[4][q] and x[3][q] is not None),
                  None)
        if qe is None:
            raise PowerFileError(f"{name}: {q} does not follow {d} on {ck}'s edges")
        e = find_entry(cell, q, ck, qe[3])
        checks.append(Check(f"{name} {{corner}} {e.name}, {d} moving every cycle, over {d} "
                            f"held", e, [(1.0, tog.note, list(win)),
                                         (-0.5, f"{d}=0", list(win)),
                                         (-0.5, f"{d}=1", list(win))]))
        return insts, checks

    if model.table is not None:                          # integrated clock gate
        role = {k: next((p for p in model.inputs if model.pins[p].get(k) == "true"), None)
                for k in ("clock_gate_clock_pin", "clock_gate_enable_pin",
                          "clock_gate_test_pin")}
        ck = role["clock_gate_clock_pin"]
        outs = [p for p in model.outputs if model.pins[p].get("clock_gate_out_pin") == "true"]
        if ck is None or len(outs) != 1:
            raise PowerFileError(f"{name}: a statetable without one clock pin and one "
                                 f"clock-gate output")
        out = outs[0]
        # the clock's resting level: the one at which the statetable's latch is transparent
        rest = next(int(c[ck] == "H") for c, o in model.table if o != "N")
        others = [p for p in model.inputs if p != ck]
        P = P_SEQ
        win = {f"{k}{w}": (k * P + a * P, k * P + b * P) for k in range(CYCLES)
               for w, a, b in (("a", 0, 0.625), ("i", 0.625, 1.0))}
        for bits in itertools.product((0, 1), repeat=len(others)):
            lv = {**dict(zip(others, bits)), ck: rest}
            if model.start(lv)[model.node] != 1:
                continue                                 # gate off: no event has an entry
            i = Inst(st_note(dict(zip(others, bits))), lv,
                     _cycle_edges(ck, rest, P, 0.375 * P, 0.875 * P, CYCLES), dict(win))
            insts.append(i)
            e = find_entry(cell, out, ck, model.start(lv))
            checks.append(Check(f"{name} {{corner}} {e.name}, {i.note}", e,
                                [(1.0, i.note, list(win))]))
        if not checks:
            raise PowerFileError(f"{name}: no state of {others} opens the gate")
        return insts, checks

    fn0 = model.pins[model.outputs[0]].get("function", "") if model.outputs else ""
    if len(clocks) >= 2 and all(c in re.findall(r"\w+", fn0) for c in clocks):
        out = model.outputs[0]                           # glitch-free clock mux
        sel = [p for p in model.inputs if p not in clocks]
        fn = model.pins[out]["function"]
        P = P_MUX
        for bits in itertools.product((0, 1), repeat=len(sel)):
            s = dict(zip(sel, bits))
            on = [c for c in clocks if _eval(fn, {**s, **{x: int(x == c) for x in clocks}})]
            if len(on) != 1:
                raise PowerFileError(f"{name}: {st_note(s)} selects {on}, not one clock")
            ck = on[0]
            off = [c for c in clocks if c != ck]
            # settling: every clock runs 4 cycles with the select held, at incommensurate
            # periods (each side's two-stage synchroniser needs two edges of its own clock; the
            # counted windows check that the output follows the selected clock only)
            edges = []
            for j, c in enumerate([*off, ck]):
                per = 1.7 + 0.6 * j
                edges += _cycle_edges(c, 0, per, 0.3 + 0.7 * j, 0.3 + 0.7 * j + per / 2, 4)
            t = max(t for t, _, _ in edges) + 2.0
            win, low = {}, []
            for c in [ck, *off]:
                edges += [(t + x, p, lv) for x, p, lv in
                          _cycle_edges(c, 0, P, 0.25 * P, 0.75 * P, n)]
                for k in range(1, n):
                    win[f"{c}{k}r"] = (t + k * P, t + (k + 0.5) * P)
                    win[f"{c}{k}f"] = (t + (k + 0.5) * P, t + (k + 1) * P)
                if c != ck:
                    low.append((out, t, t + n * P))
                t += n * P + 1.0
            i = Inst(st_note(s), {**s, **{c: 0 for c in clocks}}, edges, win, low)
            insts.append(i)
            st = {**i.levels}
            e = find_entry(cell, out, ck, st)
            checks.append(Check(f"{name} {{corner}} {e.name}, {i.note}, {ck} running", e,
                                [(1.0, i.note, [w for w in win if w.startswith(ck)])]))
            for c in off:
                e = find_entry(cell, c, None, st)
                checks.append(Check(f"{name} {{corner}} {e.name}, {i.note}, {c} running alone",
                                    e, [(1.0, i.note, [w for w in win if w.startswith(c)])]))
        return insts, checks

    # combinational
    P = P_COMB
    win = {f"{k}{w}": (k * P + a * P, k * P + b * P) for k in range(CYCLES)
           for w, a, b in (("r", 0, 0.5), ("f", 0.5, 1.0))}
    for o in model.outputs:
        fn, tri = model.pins[o].get("function"), model.pins[o].get("three_state")
        if not fn:
            continue
        for pin in model.inputs:
            if pin not in re.findall(r"\w+", fn):
                continue
            states = _sensitising(fn, tri, model.inputs, pin)
            if not states:
                raise PowerFileError(f"{name}: no state makes {o} follow {pin}")
            for st, _ in states:
                i = Inst(f"{pin} moves, {st_note(st)}".rstrip(", "), {**st, pin: 0},
                         _cycle_edges(pin, 0, P, 0.25 * P, 0.75 * P, CYCLES), dict(win))
                insts.append(i)
                e = find_entry(cell, o, pin, {**st, pin: 0, o: None})
                checks.append(Check(f"{name} {{corner}} {e.name}, {i.note}", e,
                                    [(1.0, i.note, list(win))]))
    return insts, checks


# ------------------------------------------------------------------ prediction from the file
def predict_windows(cell, inst: Inst, vdd: float, entries=None) -> dict:
    """{window: energy (fJ) the file predicts for it}: the entries of the events STA counts in
    it (an input pin's own entry on each of its edges while its ``when`` holds; an output's
    entry related to the pin whose edge moved it), C_load*VDD^2 per output rise,
    cell_leakage_power x its length.  ``entries``: these instead of the cell's own."""
    ents = entries_of(cell) if entries is None else entries
    model = Model(cell)
    leak = leakage_of(cell)
    s0, ev = inst.events(model)
    out = {}
    for w, (a, b) in inst.windows.items():
        e = leak * (b - a) * 1e-6                       # pW x ns = 1e-6 fJ
        for t, pin, lv, before, after in ev:
            if not a <= t < b:
                continue
            if any(x.pin == pin and x.related is None and (x.when is None or _eval(x.when, before))
                   for x in ents):
                x = find_entry(cell, pin, None, before, ents)
                e += x.rise if lv else x.fall
            for o in model.outputs:
                if before[o] == after[o]:
                    continue
                if before[o] is None or after[o] is None:
                    raise PowerFileError(f"{model.name} {inst.note}: {o} not known at {t} ns, "
                                         f"inside the counted window {w}")
                x = find_entry(cell, o, pin, before, ents)
                e += (x.rise + LOAD * 1e3 * vdd ** 2) if after[o] else x.fall
        out[w] = e
    return out


def combine(checks, energies: dict, corner_key: str) -> dict:
    """{check label: sum of coef x energies[(copy, window)] over the check's terms}."""
    return {c.label.format(corner=corner_key): sum(k * energies[(n, w)] for k, n, ws in c.terms
                                                   for w in ws) for c in checks}


def predicted(cell, corner_key: str, entries=None) -> dict:
    """{check label: energy (fJ) the file predicts} (``entries``: these instead of the
    cell's own)."""
    vdd = lc.CORNERS[corner_key][0].vdd
    insts, checks = sequences(cell)
    by = {(i.note, w): v for i in insts for w, v in predict_windows(cell, i, vdd, entries).items()}
    return combine(checks, by, corner_key)


def judged(cell) -> dict:
    """{check label with {corner}: the Entry it judges}."""
    return {c.label: c.entry for c in sequences(cell)[1]}


# ------------------------------------------------------------------ simulation
def deck(net: Path, subckt: str, pins, corner, model: Model, insts, tstop: float):
    """(deck text, {(inst index, window): energy result name}, [(result, inst, output, level,
    what)]: the output levels and quiet windows to verify)."""
    vdd = corner.vdd
    shape = bench.driver_shape(corner)
    lines = [f"* liberty power {subckt} at {corner.name}", f".lib cornerMOSlv.lib {corner.lib}",
             f".include {net}", f".temp {corner.temp}",
             ".option reltol=1e-3 trtol=0.25"]
    ctl, names, verify = [], {}, []
    for k, i in enumerate(insts):
        node = lambda p: f"vdd_{k}" if p == "VDD" else "0" if p == "VSS" else f"{p.lower()}_{k}"
        lines.append(f"Vdd_{k} vdd_{k} 0 DC {vdd}")
        for p in model.inputs:
            ev = [(t, lv, SLEW) for t, q, lv in i.edges if q == p]
            lines.append(f"V{p.lower()}_{k} {node(p)} 0 {_pwl(i.levels[p], ev, vdd, shape)}")
        for o in model.outputs:
            lines.append(f"CL{o.lower()}_{k} {node(o)} 0 {LOAD}p")
        lines.append(f"X{k} {' '.join(node(p) for p in pins)} {subckt}")
        s0, ev = i.events(model)
        for m, (w, (a, b)) in enumerate(i.windows.items()):
            e = f"e{k}_{m}"
            ctl += [f"meas tran {e} integ i(vdd_{k}) from={a}n to={b}n",
                    f'echo "@@RES {e} $&{e}"']
            names[(k, w)] = e
            # every output where the model has it at the window's end
            st = s0
            for t, _, _, _, after in ev:
                if t < b:
                    st = after
            for o in model.outputs:
                if st[o] is None:
                    continue
                v = f"v{k}_{m}_{o.lower()}"
                ctl += [f"meas tran {v} find v({node(o)}) at={b - 0.05}n",
                        f'echo "@@RES {v} $&{v}"']
                verify.append((v, k, o, st[o], f"at the end of window {w}"))
        for m, (o, a, b) in enumerate(i.low):
            v = f"q{k}_{m}"
            ctl += [f"meas tran {v} max v({node(o)}) from={a}n to={b}n",
                    f'echo "@@RES {v} $&{v}"']
            verify.append((v, k, o, None, f"from {a:g} to {b:g} ns (the other clock running)"))
    # 1 ps output step, 50 ps largest internal step, reltol 1e-3, tight truncation error
    # (trtol).  Against a 5 ps largest step and reltol 1e-4 (2-3 times the CPU time), no check of
    # lu_inv_x1, lu_dff_sgb_x1 and lu_gfmux2_x1 at ff, nor of these, lu_aoi21_x1 and lu_dgff_x1 at
    # ss, moved by more than 0.35 % (0.05 fJ on the inverter, 0.8 fJ of the mux's 276 fJ).
    lines += [".control", "set noaskquit", f"tran 1p {tstop}n 0 50p", *ctl, ".endc", ".end", ""]
    return "\n".join(lines), names, verify


_FRESH: dict = {}
_EDGES: dict = {}


def fresh(cell, corner_key: str) -> dict:
    """{check label: measured energy (fJ)} from this file's simulation, kept per (cell, corner)
    for the run so that a damaged copy is judged on the same numbers."""
    key = (_s(cell.args[0]), corner_key)
    if key not in _FRESH:
        _FRESH[key] = _simulate(cell, corner_key)
    return _FRESH[key]


def _simulate(cell, corner_key: str) -> dict:
    name = _s(cell.args[0])
    corner = lc.CORNERS[corner_key][0]
    model = Model(cell)
    net, sub, pins = extracted(name)
    insts, checks = sequences(cell)
    tstop = max(b for i in insts for _, b in i.windows.values()) + 0.1
    text, names, verify = deck(net, sub, pins, corner, model, insts, tstop)
    r = ngspice.run_deck(text, BUILD / corner.tag / f"{name}_{os.getpid()}.sp")
    for v, k, o, level, where in verify:
        x = r.get(v, math.nan)
        want = 0.0 if level is None else level * corner.vdd
        ok = (x < 0.1 * corner.vdd) if level is None else abs(x - want) < 0.1 * corner.vdd
        if not ok:
            raise AssertionError(f"{name} at {corner_key}, {insts[k].note}: {o} is {x:.3g} V "
                                 f"{where}; the Liberty's function says "
                                 f"{'low' if level is None else level}: the sequence did not "
                                 f"do what the file describes")
    got = {(insts[k].note, w): -r.get(e, math.nan) * corner.vdd * 1e15
           for (k, w), e in names.items()}
    _EDGES[(name, corner_key)] = got
    return combine(checks, got, corner_key)


def fresh_edges(name: str, corner_key: str) -> dict:
    """{(copy, window): measured energy (fJ)} of a simulated cell: each edge on its own."""
    return _EDGES[(name, corner_key)]


# ------------------------------------------------------------------ verdict
def mismatches(cell, got: dict, corner_key: str, rel=POWER_REL, abs_=POWER_ABS,
               entries=None) -> list[str]:
    """Every check of ``cell`` whose prediction from the file is off the fresh energy by more
    than max(rel * |fresh|, abs_) (a fresh energy that is not finite fails too), one line
    each, opening with the cell, the corner and the entry (``entries``: these instead of the
    cell's own)."""
    bad = []
    for label, p in predicted(cell, corner_key, entries).items():
        f = got.get(label, math.nan)
        if not np.isfinite(f) or abs(p - f) > max(rel * abs(f), abs_):
            bad.append(f"{label}: file {p:.4g} fJ, fresh {f:.4g} fJ over {CYCLES} cycles")
    return bad


def cells_with_power(lib) -> list[str]:
    return [_s(c.args[0]) for c in lib.get_groups("cell")
            if any(p.get_groups("internal_power") for p in c.get_groups("pin"))]


CELLS = cells_with_power(_lib("tt"))
# Simulated: every cell at tt; at ff and ss every cell but the two glitch-free clock muxes.  A mux
# deck (its settling sequence, the largest netlist) costs 12-17 CPU-s, and the four at ff and ss
# would take the module from about 140 to about 190 CPU-s (issue 61's budget: 150).  The muxes'
# entries at ff and ss come from the same mux bench as at tt, which is checked; at every corner
# their groups are read and their prediction made (test_every_check_can_be_made).
NOT_AT_FF_SS = ("lu_gfmux2_x1", "lu_gfmux2_x2")
SIMULATED = [(n, k) for k in ORDER for n in CELLS if k == "tt" or n not in NOT_AT_FF_SS]


def simulate_all(items) -> dict:
    """{(cell, corner): fresh(...)} for every (cell, corner) of ``items``, at most
    lugate.parallel.jobs() ngspice runs at once; an item that raised holds its exception (its
    own test raises it: one broken cell does not take the others down)."""
    def one(it):
        try:
            return fresh(cell_of(_lib(it[1]), it[0]), it[1])
        except Exception as e:          # noqa: BLE001 - kept and raised by the item's test
            return e
    with ThreadPoolExecutor(parallel.jobs()) as ex:
        got = list(ex.map(one, items))
    return dict(zip(items, got))


def _got(simulated: dict, name: str, corner: str) -> dict:
    g = simulated[(name, corner)]
    if isinstance(g, Exception):
        raise g
    return g


def _write_table(sim: dict) -> None:
    """build/tests/liberty_power/<corner>.tsv: every check (file, fresh, relative difference)
    and every edge's measured energy, for the record."""
    BUILD.mkdir(parents=True, exist_ok=True)
    for k in ORDER:
        rows = ["cell\tcheck\tfile_fJ\tfresh_fJ\trel"]
        for (n, kk), got in sorted(sim.items()):
            if kk != k or isinstance(got, Exception):
                continue
            pred = predicted(cell_of(_lib(k), n), k)
            for label, f in got.items():
                rows.append(f"{n}\t{label}\t{pred[label]:.5g}\t{f:.5g}\t"
                            f"{(pred[label] - f) / abs(f):+.4f}")
        rows.append("")
        rows.append("cell\tcopy\twindow\tfresh_fJ")
        for (n, kk), got in sorted(sim.items()):
            if kk == k and not isinstance(got, Exception):
                for (note, w), v in fresh_edges(n, k).items():
                    rows.append(f"{n}\t{note}\t{w}\t{v:.5g}")
        (BUILD / f"{k}.tsv").write_text("\n".join(rows) + "\n")


@pytest.fixture(scope="module")
def simulated() -> dict:
    """Every (cell, corner) of SIMULATED."""
    sim = simulate_all(SIMULATED)
    _write_table(sim)
    return sim


def test_every_corner_has_the_same_cells_with_power():
    """A cell with internal_power at tt that has none at ff or ss (or the reverse) is named."""
    for k in ORDER:
        assert cells_with_power(_lib(k)) == CELLS, k


@pytest.mark.parametrize("corner", ORDER)
def test_every_check_can_be_made(corner):
    """Every cell's sequences and prediction at every corner (the muxes at ff and ss too): an
    entry the sequences need that is missing or garbled raises here, without a simulation."""
    for name in CELLS:
        p = predicted(cell_of(_lib(corner), name), corner)
        assert p and all(np.isfinite(v) for v in p.values()), name


@pytest.mark.kit
@pytest.mark.parametrize("name", CELLS)
def test_every_internal_power_entry_matches_a_fresh_simulation(simulated, name):
    """Every check of the cell at every corner it is simulated at.  A cell whose entries do not
    hold is a row of NOT_MET.toml (``<cell>.internal_power``): the check reports it while the row
    is there, fails without one, and fails once the cell passes until the row is removed; so is
    a cell not simulated at every corner (``<cell>.internal_power.corners``)."""
    bad = []
    for k in ORDER:
        if (name, k) in SIMULATED:
            bad += mismatches(cell_of(_lib(k), name), _got(simulated, name, k), k)
    missing = [k for k in ORDER if (name, k) not in SIMULATED]
    notmet.check(f"{name}.internal_power.corners", not missing,
                 f"not simulated at {', '.join(missing)} (NOT_AT_FF_SS)" if missing else "all")
    notmet.check(f"{name}.internal_power", not bad,
                 f"{len(bad)} checks off, e.g. " + "; ".join(bad[:2]) if bad else "all within")


# ------------------------------------------------------------------ the check catches faults
@pytest.mark.kit
@pytest.mark.parametrize("corner", ORDER)
def test_every_entry_doubled_halved_or_negated_fails(simulated, corner):
    """Each entry of each simulated cell times 2, 1/2 and -1 (the file otherwise as committed),
    judged on the same fresh energies: every check of that entry that passes as committed fails,
    every other check keeps its verdict.  This is POWER_REL's claim, on the measured numbers of
    every entry."""
    for name in [n for n, k in SIMULATED if k == corner]:
        cell = cell_of(_lib(corner), name)
        ents = entries_of(cell)
        got = _got(simulated, name, corner)
        base = {m.split(":")[0] for m in mismatches(cell, got, corner)}
        labels = {k.format(corner=corner): e for k, e in judged(cell).items()}
        for e in ents:
            mine = {k for k, x in labels.items() if x == e}
            assert mine, (name, corner, e.name, "judged by no check")
            for f in (2.0, 0.5, -1.0):
                scaled = [Entry(x.pin, x.related, x.when, x.rise * f, x.fall * f) if x == e
                          else x for x in ents]
                bad = {m.split(":")[0] for m in mismatches(cell, got, corner, entries=scaled)}
                assert mine - base <= bad, (name, corner, e.name, f, (mine - base) - bad)
                assert bad - mine == base - mine, (name, corner, e.name, f)


def _cell_span(text: str, name: str) -> tuple[int, int]:
    a = text.index(f"  cell ({name}) {{")
    b = text.find("\n  cell (", a + 1)
    return a, (b if b >= 0 else text.rindex("}"))


def scale_entry(text: str, cell: str, pin: str, related: str, f: float) -> str:
    """``text`` with the rise_power and fall_power of ``cell``'s internal_power group on ``pin``
    related to ``related`` times ``f``."""
    a, b = _cell_span(text, cell)
    part = text[a:b]
    m = re.search(rf'pin \({pin}\) \{{.*?internal_power \(\) \{{\s*related_pin : "{related}";'
                  r'.*?rise_power \(scalar\) \{\s*values \("([-\d.e]+)"\);\s*\}'
                  r'\s*fall_power \(scalar\) \{\s*values \("([-\d.e]+)"\);', part, re.S)
    for g in (2, 1):                  # the later one first: the earlier offsets stay valid
        part = part[:m.start(g)] + f"{float(m.group(g)) * f:.6g}" + part[m.end(g):]
    return text[:a] + part + text[b:]


DAMAGED = ("lu_nand2_x1", "Y", "B")      # a cell whose checks pass at tt (see the kit test)


@pytest.mark.kit
@pytest.mark.parametrize("f", [2.0, 0.5])
def test_a_doubled_or_halved_entry_is_named(simulated, f):
    """A copy of the typ file with lu_nand2_x1's Y/B entry (rise and fall) doubled or halved:
    exactly that entry's check is added to what the committed file gives, over every cell."""
    cell, pin, rel = DAMAGED
    bad_lib = parse_liberty(scale_entry(FILES["tt"].read_text(), cell, pin, rel, f))
    good, worse = set(), set()
    for name in CELLS:
        got = _got(simulated, name, "tt")
        good |= {m.split(":")[0] for m in mismatches(cell_of(_lib("tt"), name), got, "tt")}
        worse |= {m.split(":")[0] for m in mismatches(cell_of(bad_lib, name), got, "tt")}
    assert not any(x.startswith(f"{cell} tt") for x in good), good
    assert worse - good == {f"{cell} tt internal_power of {pin} (related_pin {rel}), {rel} "
                            f"moves, A=1"}, worse - good
    assert good <= worse


# ------------------------------------------------------------------ the verdict, on toy files
TOY = """library (x) {
  cell (c) {
    cell_leakage_power : 100;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
%s
    }
  }
}
"""


def _group(rel, rise, fall=None, extra=""):
    fall = rise if fall is None else fall
    return (f'      internal_power () {{ related_pin : "{rel}"; {extra}\n'
            f'        rise_power (scalar) {{ values ("{rise}"); }}\n'
            f'        fall_power (scalar) {{ values ("{fall}"); }} }}')


def _toy(a=0.002, b=0.003, text=None):
    src = TOY % (text if text is not None else _group("A", a) + "\n" + _group("B", b))
    return next(iter(parse_liberty(src).get_groups("cell")))


LA, LB = ("c {corner} internal_power of Y (related_pin A), A moves, B=1",
          "c {corner} internal_power of Y (related_pin B), B moves, A=1")


def test_toy_checks_and_prediction():
    """The toy NAND2's two checks, and the prediction of one by hand: CYCLES cycles of
    (rise + fall + 1 fF x 1.2 V^2) + 100 pW x CYCLES x 2 ns."""
    p = predicted(_toy(), "tt")
    assert set(p) == {LA.format(corner="tt"), LB.format(corner="tt")}
    hand = CYCLES * (2 + 2 + 1.0 * 1.2 ** 2) + 100 * CYCLES * P_COMB * 1e-6
    assert p[LA.format(corner="tt")] == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("f,fails", [(1.11, True), (1.09, False), (0.89, True), (0.91, False)])
def test_rel_limit_each_side(f, fails):
    """The A entry set so that its check predicts 9 or 11 % above or below the fresh energy
    (about 12 fJ: the relative term rules); only that check is named, B's passes."""
    k = "tt"
    fresh_ = predicted(_toy(), k)
    zero = predicted(_toy(a=0.0), k)[LA.format(corner=k)]
    one = predicted(_toy(a=0.001), k)[LA.format(corner=k)] - zero      # per pJ of the entry
    target = f * fresh_[LA.format(corner=k)]
    m = mismatches(_toy(a=round((target - zero) / one * 0.001, 12)), fresh_, k)
    assert len(m) == int(fails), m
    if fails:
        assert m[0].startswith(LA.format(corner=k) + ":"), m


@pytest.mark.parametrize("d,fails", [(0.26, True), (0.24, False), (-0.26, True),
                                     (-0.24, False)])
def test_abs_limit_each_side(d, fails):
    """A fresh energy of 1 fJ (10 % is 0.1 fJ, so POWER_ABS, 0.25 fJ, rules): a prediction
    0.26 fJ off either way fails, 0.24 fJ off passes."""
    k = "ss"
    lb = LB.format(corner=k)
    p = predicted(_toy(), k)
    zero = predicted(_toy(b=0.0), k)[lb]
    one = predicted(_toy(b=0.001), k)[lb] - zero                  # per pJ of the entry
    m = mismatches(_toy(b=round((1.0 + d - zero) / one * 0.001, 12)), {**p, lb: 1.0}, k)
    assert len(m) == int(fails), m
    if fails:
        assert m[0].startswith(lb + ":"), m


def test_unmeasured_fresh_value_fails():
    p = predicted(_toy(), "ff")
    m = mismatches(_toy(), {**p, LA.format(corner="ff"): math.nan}, "ff")
    assert len(m) == 1 and m[0].startswith(LA.format(corner="ff")) and "fresh nan" in m[0], m
    m = mismatches(_toy(), {LB.format(corner="ff"): p[LB.format(corner="ff")]}, "ff")
    assert len(m) == 1 and "fresh nan" in m[0], m          # a check with no fresh value


@pytest.mark.parametrize("text,words", [
    (_group("A", 0.002), "no internal_power on Y related_pin B"),
    ('      internal_power () { related_pin : "A";\n'
     '        fall_power (scalar) { values ("0.002"); } }\n' + _group("B", 0.003),
     "0 rise_power groups"),
    (_group("A", "abc") + "\n" + _group("B", 0.003), "rise_power values unreadable"),
    (_group("A", "0.002, 0.003") + "\n" + _group("B", 0.003), "not one finite number"),
    (_group("A", "nan") + "\n" + _group("B", 0.003), "not one finite number"),
    (_group("A", 0.002) + "\n" + _group("B", 0.003) + "\n" + _group("B", 0.004),
     "2 internal_power groups on Y related_pin B"),
])
def test_missing_or_garbled_group_raises(text, words):
    with pytest.raises(PowerFileError, match=words):
        predicted(_toy(text=text), "tt")


def test_missing_file_raises(tmp_path):
    with pytest.raises(PowerFileError, match="Liberty file missing"):
        load(tmp_path / "lugate_typ_1p20V_27C.lib")


def test_missing_cell_raises():
    with pytest.raises(PowerFileError, match="cell lu_nope_x1 is not in the file"):
        cell_of(_lib("tt"), "lu_nope_x1")


def test_committed_copy_without_a_group_raises():
    """The typ file with lu_dff_sg_x1's Q internal_power group taken out."""
    text = FILES["tt"].read_text()
    a, b = _cell_span(text, "lu_dff_sg_x1")
    part = text[a:b]
    m = re.search(r'\n\s*internal_power \(\) \{\s*related_pin : "CLK";.*?\n      \}', part, re.S)
    cell = cell_of(parse_liberty(text[:a] + part[:m.start()] + part[m.end():] + text[b:]),
                   "lu_dff_sg_x1")
    with pytest.raises(PowerFileError, match="no internal_power on Q related_pin CLK"):
        predicted(cell, "tt")


FF_TOY = """library (x) {
  cell (f) {
    cell_leakage_power : 300;
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (D) { direction : input; }
    pin (CLK) { direction : input; clock : true;
      internal_power () { rise_power (scalar) { values ("0.02"); }
                          fall_power (scalar) { values ("0.02"); } } }
    pin (Q) { direction : output; function : "IQ";
%s
    }
  }
}
"""


@pytest.mark.parametrize("order", [0, 1])
def test_q_check_takes_the_mean_of_both_held_states(order):
    """The Q check's baseline, the mean of the two D-held copies, on unequal energies given in
    both orders (D=0 copy 100 fJ a window, D=1 copy 40 fJ, or the reverse): the same, and
    (moving) - (100 + 40) / 2."""
    cell = next(iter(parse_liberty(FF_TOY % _group("CLK", -0.005)).get_groups("cell")))
    insts, checks = sequences(cell)
    e = [100.0, 40.0] if order == 0 else [40.0, 100.0]
    energies = {(i.note, w): {"D=0": e[0], "D=1": e[1], "D moves": 90.0}[i.note]
                for i in insts for w in i.windows}
    nw = len(insts[0].windows)
    got = combine(checks, energies, "tt")
    q = next(v for k, v in got.items() if "related_pin CLK" in k)
    assert q == pytest.approx(nw * (90.0 - 70.0))
    held = sorted(v for k, v in got.items() if "held at" in k)
    assert held == [nw * 40.0, nw * 100.0]


def test_flip_flop_sequence_from_its_groups():
    """The toy flip-flop: D held at 0, at 1, and moving one edge ahead of each rising CLK
    edge; Q known from the ff group after the warm-up cycle, rising and falling once in the
    counted cycles."""
    cell = next(iter(parse_liberty(FF_TOY % _group("CLK", -0.005)).get_groups("cell")))
    insts, _ = sequences(cell)
    assert [i.note for i in insts] == ["D=0", "D=1", "D moves"]
    model = Model(cell)
    s0, ev = insts[2].events(model)
    qs = [(t, after["Q"]) for t, p, lv, before, after in ev
          if p == "CLK" and before["Q"] != after["Q"]]
    assert [q for _, q in qs] == [1, 0, 1]
    assert qs[0][0] < P_SEQ <= qs[1][0]              # the first in the warm-up cycle
