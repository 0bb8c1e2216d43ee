"""Energy per clock cycle at a data activity, and the clock pin's capacitance, of flip-flops and
latches: a bench of its own.

It writes its own decks (template ``templates/activity.sp.j2``) and shares no measuring code with
the Liberty generator's bench (lugate.char.bench), so each can check the other
(tests/test_seq_energy.py).  Units: SI throughout (s, F, V, J).

Conventions of both benches:

* one cell instance, its own supply ``VDD`` (the corner's), VSS the ground node; every input an
  ideal source with linear ramps whose 20-80 % time is the slew (a ramp of slew / 0.6 from 0 to
  100 %, centred on its 50 % time);
* pins in ``spec.held`` (e.g. RESET_B) are held at their level by a DC source;
* an ideal capacitor to ground on every output;
* the abstract clock is active high for dff_pos / latch_high and active low for dff_neg /
  latch_low (``spec.active_rise`` gives the polarity of ``spec.clock``): the active edge is the
  capture edge of a flip-flop and the opening edge of a latch.

:func:`energy` -- energy per clock cycle at a data activity ``a``: the fraction of counted clock
cycles in which D changes, set by count, not by chance.  Of ``cycles`` counted cycles exactly
``round(a * cycles)`` (Python's round) have a D change, at cycles drawn by
``random.Random(seed)`` (:func:`change_cycles`); a = 1 toggles D every cycle, a = 0 holds it
(once at 0 and once at 1, reported apart and as their mean).  Cycle k's active edge is at
t_k = period / 4 + k * period, its inactive edge half a period later, and a D change of cycle k
comes at t_k + 3/4 period, far from either clock edge.  Cycle 0 is a warm-up and is not counted;
the energy is integrated over [t_1 - period / 8, t_(cycles+1) - period / 8] and divided by
``cycles``.  A change in counted cycle k is captured at t_(k+1); the change of the last counted
cycle is captured after the window, so the warm-up cycle repeats it (its capture at t_1 is
inside): D's input side and the captures inside the window each see exactly round(a * cycles)
changes.  Q is checked in every counted cycle (before the D change) against the value captured;
a cell that does not follow raises ngspice.SimError.

Each activity runs twice, the second run's D the complement of the first's (same change cycles):
at activity 0 D held at 0 and held at 1, and the figure is their mean.  The cells' energy per
cycle can depend strongly on the level D sits at (a NOR latch holding D = 0 drew 5.6x what it
drew holding D = 1, extracted, tt 27 C), and with a handful of changes the time D spends at 1
follows the seed (25 of 40 cycles with the default seed at 10 %); in the pair it is exactly half.

:func:`clock_cap` -- the clock pin's input capacitance the Liberty way: the charge drawn from the
pin's source while its ramp goes from 20 % to 80 % of VDD, divided by 0.6 VDD; outputs loaded
with 23.4 fF, data low.  One warm-up clock pulse first stores Q = 0, so the measured edges move
no output (checked); the rising and the falling edge of the pin are measured, and their mean.
"""
from __future__ import annotations

import math
import numbers
import random
from pathlib import Path

import jinja2

from lugate import parallel
from lugate.char.cells import CellSpec, Corner
from lugate.flows import ngspice

REPO = Path(__file__).resolve().parents[3]
WORK = REPO / "build" / "activity"
TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7"
STEP = 10e-12            # s, largest time step (ngspice refines at the PWL breakpoints)
SEED = 14                # default seed of the D-change cycles (issue 14)
LOAD = 1e-15             # F on every output, energy bench
SLEW = 0.0966e-9         # s, 20-80 % of every input ramp
PERIOD = 5e-9            # s
CYCLES = 40              # counted cycles (one warm-up cycle more is simulated)
CAP_LOAD = 23.4e-15      # F on every output, clock-capacitance bench
CAP_LO, CAP_HI = 0.2, 0.8   # clock-capacitance window: the Liberty slew thresholds
QTOL = 0.1               # Q within 10 % of VDD of the value it must hold


# ---------------------------------------------------------------- checks of the arguments
def _check_spec(spec: CellSpec) -> None:
    if not spec.sequential or not spec.clock or not spec.data or not spec.q:
        raise ValueError(f"spec {spec.name}: must be a flip-flop or latch with clock, data and q "
                         f"pins (kind {spec.kind!r}, clock {spec.clock!r}, data {spec.data!r})")
    roles = {spec.clock, spec.data, *spec.held, *spec.outputs, spec.vdd, spec.vss}
    loose = [p for p in spec.pins if p not in roles]
    if loose:
        raise ValueError(f"spec {spec.name}: pins {loose} are neither clock, data, held, output "
                         "nor supply: the bench cannot drive them")


def _check_activity(activity) -> float:
    if (isinstance(activity, bool) or not isinstance(activity, numbers.Real)
            or not 0.0 <= float(activity) <= 1.0):
        raise ValueError(f"activity={activity!r}: must be a number from 0 to 1 (the fraction of "
                         "clock cycles in which D changes; 1 = D toggles every cycle)")
    return float(activity)


def _check_positive(name: str, value, allow_zero: bool = False) -> float:
    ok = isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)
    if not ok or not (value >= 0 if allow_zero else value > 0):
        rule = "a finite number >= 0" if allow_zero else "a finite number > 0"
        raise ValueError(f"{name}={value!r}: must be {rule}")
    return float(value)


def _check_cycles(cycles) -> int:
    if isinstance(cycles, bool) or not isinstance(cycles, numbers.Integral) or cycles < 1:
        raise ValueError(f"cycles={cycles!r}: must be a whole number >= 1")
    return int(cycles)


def _ramp(slew: float) -> float:
    """0-100 % time of a linear ramp whose 20-80 % time is ``slew``."""
    return slew / 0.6


# ---------------------------------------------------------------- stimulus
def change_cycles(activity: float, cycles: int = CYCLES, seed: int = SEED) -> tuple[int, ...]:
    """The counted cycles (1..cycles) in which D changes: exactly round(activity * cycles) of
    them, drawn without replacement by random.Random(seed); sorted."""
    a, n = _check_activity(activity), _check_cycles(cycles)
    m = round(a * n)
    return tuple(sorted(random.Random(seed).sample(range(1, n + 1), m)))


def _pwl(level0: int, events, vdd: float, slew: float) -> str:
    """Source value of a logic wave: ``level0`` at t = 0, then a linear ramp (20-80 % = slew)
    centred on each event's time [(t50, level)] that changes the level."""
    w = _ramp(slew)
    lvl, pts = level0, [(0.0, level0 * vdd)]
    for t50, new in sorted(events):
        if new == lvl:
            continue
        if t50 - w / 2 <= pts[-1][0]:
            raise ValueError(f"edges at {t50:.4e} s overlap the one before: slew {slew:.4e} s "
                             "too long for the timeline")
        pts += [(t50 - w / 2, lvl * vdd), (t50 + w / 2, new * vdd)]
        lvl = new
    if len(pts) == 1:
        return f"DC {level0 * vdd:.6g}"
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in pts) + ")"


def _netlist(spec: CellSpec) -> Path:
    """The cell's netlist with node names ngspice can address (\\$12 -> n_12), in build/."""
    text = Path(spec.netlist).read_text().replace("\\$", "n_")
    return parallel.update(WORK / "nets" / f"{spec.subckt}_{spec.key()}.sp", text)


def _node(spec: CellSpec, pin: str) -> str:
    if pin == spec.vss:
        return "0"
    if pin == spec.vdd:
        return "vdd"
    if pin == spec.clock:
        return "ck"
    if pin == spec.data:
        return "d"
    if pin in spec.held:
        return f"h_{pin.lower()}"
    return f"o_{pin.lower()}"


def _deck(spec: CellSpec, corner: Corner, title: str, clock_events, d_level0: int, d_events,
          slew: float, load: float, tstop: float, lets=(), meas=(), results=()) -> str:
    vdd = corner.vdd
    pin_level = (lambda l: l) if spec.active_rise else (lambda l: 1 - l)
    ck = _pwl(pin_level(0), [(t, pin_level(l)) for t, l in clock_events], vdd, slew)
    sources = [{"node": "ck", "value": ck},
               {"node": "d", "value": _pwl(d_level0, d_events, vdd, slew)}]
    sources += [{"node": _node(spec, p), "value": f"DC {vdd * lv:.6g}"} for p, lv in spec.held.items()]
    return TEMPLATES.get_template("activity.sp.j2").render(
        title=f"{title} {spec.name}", corner=corner, netlist=str(_netlist(spec)), options=OPTIONS,
        sources=sources, loads=[(_node(spec, o), load) for o in spec.outputs],
        nodes=[_node(spec, p) for p in spec.pins], subckt=spec.subckt, step=STEP, tstop=tstop,
        lets=list(lets), meas=list(meas), results=list(results))


# ---------------------------------------------------------------- energy per cycle
def energy(spec: CellSpec, corner: Corner, activity: float, *, load: float = LOAD,
           slew: float = SLEW, period: float = PERIOD, cycles: int = CYCLES,
           seed: int = SEED) -> dict:
    """Energy per clock cycle (J) at data activity ``activity`` (see the module docstring).

    Two runs, one the other's complement: D at 0 ("_d0") and at 1 ("_d1") before the first change
    (held there at activity 0).  Returns {"vdd_d0", "vdd_d1": from the cell's VDD, "clock_d0",
    "clock_d1": from the clock source, "vdd", "clock": the means of the two runs, "changes": D
    changes counted, "cycles"}.  ``load`` is on every output."""
    _check_spec(spec)
    a = _check_activity(activity)
    n = _check_cycles(cycles)
    period = _check_positive("period", period)
    slew = _check_positive("slew", slew)
    load = _check_positive("load", load, allow_zero=True)
    if _ramp(slew) > period / 8:
        raise ValueError(f"slew={slew!r}: its ramp (slew / 0.6) must fit in period / 8 = "
                         f"{period / 8:.4e} s (edges a quarter period apart)")
    changes = change_cycles(a, n, seed)
    t = [period / 4 + k * period for k in range(n + 2)]          # active edges t_0 .. t_(n+1)
    clock = [e for k in range(n + 1) for e in ((t[k], 1), (t[k] + period / 2, 0))]
    t_from, t_to = t[1] - period / 8, t[n + 1] - period / 8
    runs = {"d0": 0, "d1": 1}                    # D's level before the first change
    jobs, expect = [], {}
    with parallel.scratch(WORK / spec.name / corner.tag, f"energy_a{a:g}") as folder:
        for tag, d0 in runs.items():
            slots = set(changes) | ({0} if n in changes else set())   # warm-up repeats the last
            d_events, lvl, held = [], d0, {}
            for k in range(n + 1):
                if k in slots:
                    lvl = 1 - lvl
                    d_events.append((t[k] + 0.75 * period, lvl))
                held[k + 1] = lvl                           # D at t_(k+1): the value captured
            checks = [(k, t[k] + 0.625 * period, held[k]) for k in range(1, n + 1)]
            meas = [f"ev integ i(vdd) from={t_from:.6e} to={t_to:.6e}",
                    f"eck integ pck from={t_from:.6e} to={t_to:.6e}"]
            meas += [f"q{k} find v({_node(spec, spec.q)}) at={tq:.6e}" for k, tq, _ in checks]
            dk = _deck(spec, corner, f"energy activity {a:g} ({len(changes)} of {n} cycles) D0={d0}",
                       clock, d0, d_events, slew, load, t_to,
                       lets=["pck = -v(ck) * i(vck)"], meas=meas,
                       results=["ev", "eck", *(f"q{k}" for k, _, _ in checks)])
            jobs.append((dk, folder / f"energy_{tag}.sp"))
            expect[tag] = checks
        results = dict(zip(runs, ngspice.run_many(jobs)))
        out = {"changes": len(changes), "cycles": n}
        for tag, r in results.items():
            bad = [(k, want, r.get(f"q{k}", math.nan)) for k, _, want in expect[tag]
                   if not abs(r.get(f"q{k}", math.nan) - want * corner.vdd) < QTOL * corner.vdd]
            if bad:
                raise ngspice.SimError(
                    f"{spec.name} {corner.name} activity {a:g} {tag}: Q does not "
                    f"hold the captured value in cycles (cycle, expected, V) {bad[:5]}; decks in {folder}")
            out[f"vdd_{tag}"], out[f"clock_{tag}"] = -r["ev"] * corner.vdd / n, r["eck"] / n
    out["vdd"] = (out["vdd_d0"] + out["vdd_d1"]) / 2
    out["clock"] = (out["clock_d0"] + out["clock_d1"]) / 2
    return out


# ---------------------------------------------------------------- clock pin capacitance
def clock_cap(spec: CellSpec, corner: Corner, *, slew: float = SLEW, load: float = CAP_LOAD) -> dict:
    """Input capacitance (F) of ``spec.clock``: {"rise", "fall" (edges of the pin), "mean"}.

    Data low, one warm-up pulse (stores Q = 0), then one pulse measured: for each of its edges
    the charge from the clock source while the ramp goes from 20 % to 80 % of VDD, / 0.6 VDD.
    ``load`` on every output; Q must stay low through the measured pulse (else SimError)."""
    _check_spec(spec)
    slew = _check_positive("slew", slew)
    load = _check_positive("load", load, allow_zero=True)
    vdd, w = corner.vdd, _ramp(slew)
    half = max(2e-9, 4 * w) + 20e-9 * load / 1e-12          # Q settles at `load` in a phase
    t0 = 0.2e-9 + w / 2
    edges = [(t0 + k * half, 1 - k % 2) for k in range(4)]    # warm-up pulse, measured pulse
    tstop = t0 + 4 * half
    meas, names = [], []
    for name, (t50, _) in zip(("a", "b"), edges[2:]):
        lo, hi = t50 + (CAP_LO - 0.5) * w, t50 + (CAP_HI - 0.5) * w
        meas.append(f"{name} integ i(vck) from={lo:.6e} to={hi:.6e}")
        names.append(name)
    q = _node(spec, spec.q)
    meas += [f"qmax max v({q}) from={edges[1][0]:.6e} to={tstop:.6e}"]
    dk = _deck(spec, corner, "clock capacitance", edges, 0, (), slew, load, tstop,
               meas=meas, results=[*names, "qmax"])
    with parallel.scratch(WORK / spec.name / corner.tag, "clock_cap") as folder:
        r = ngspice.run_deck(dk, folder / "clock_cap.sp")
        if not r.get("qmax", math.nan) < QTOL * vdd:
            raise ngspice.SimError(f"{spec.name} {corner.name}: Q rose to {r.get('qmax')} V while "
                                   f"the clock pin was measured (data low); deck in {folder}")
    # pin edges: the abstract active edge is the pin's rise when spec.active_rise
    first, second = ("rise", "fall") if spec.active_rise else ("fall", "rise")
    dv = (CAP_HI - CAP_LO) * vdd
    out = {first: abs(r["a"]) / dv, second: abs(r["b"]) / dv}
    out["mean"] = (out["rise"] + out["fall"]) / 2
    return out
