"""Clock-gate and clock-mux benches (issue 5): glitch checks, settling, and the figures compared
with the kit's sg13g2_lgcp_1 / sg13g2_mux2_1.

One bench serves a schematic netlist (``schematic``), an extracted lugate cell (``extracted``) and
an extracted kit cell (``kit``): all become a :class:`Cell` (netlist file, subckt, pin order, and
a map from the bench's pin roles to the cell's pins).

Criteria (the same for every cell)
----------------------------------
* **Clock gate** (:func:`icg_bench`): CLK has period T; in each test cycle EN (or SE) is set in
  the low phase to v0 and toggled once at a phase offset delta from the rising edge: across the
  whole high time and within +-60 ps of both edges.  Per period window, GCLK's 50 %-crossings must
  be either none (and then GCLK stays below VDD/2: no pulse) or exactly one full clock pulse: a rise
  within ``T/4`` after CLK's rise and a width of at least RUNT x the steady-state pulse width
  (measured in the same run with EN held 1, which itself must equal CLK's active phase within
  STEADY_TOL = 10 %).  Anything else is a glitch.  Where delta is clear of
  the edge (>= 150 ps after the rising edge) the pulse must be present iff v0 = 1; before the edge,
  iff the toggled value is 1.  A full-swing pulse that starts late because EN moved inside the
  setup/hold window is a timing violation, not a glitch: a pulse is a glitch when it is narrower
  than RUNT = 0.5 x the steady pulse width (a width a downstream flip-flop may or may not take);
  the narrowest pulse and the highest peak of a closed cycle are reported with their deltas.  For a falling-edge gate (GCLK high while closed) the bench is the
  mirror: EN toggles while CLK is low, and GCLK (inverted) is judged the same way.
* **Clock mux** (:func:`mux_bench`): CLK0/CLK1 with a period ratio and phase; S switches at
  mid-cycle points.  Every CLK_OUT high and low pulse (between 50 %-crossings) must be at least the
  narrower input half-period minus the duty-cycle distortion measured in the same run on a
  settled stretch, minus 20 ps.  After each switch CLK_OUT must follow the selected clock (each
  rising edge within 0.5 ns after one of its rising edges, and none missing) from at most
  2 periods of the old clock + 3 periods of the new one on.
"""
from __future__ import annotations

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lugate import parallel
from lugate.char import bench
from lugate.flows import ngspice

ROOT = Path(__file__).resolve().parents[3]
BUILD = ROOT / "build" / "cg"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SLEW = 60e-12          # 0-100 % ramps of the ideal sources
LOAD = 10e-15          # on GCLK / CLK_OUT
OPTIONS = "reltol=1e-4 abstol=1e-14 vntol=1e-7"
CORNERS = {"tt27": ("tt", 27, 1.2), "ss125": ("ss", 125, 1.08), "ff-40": ("ff", -40, 1.32)}
DEFAULT_CORNERS = ("tt27", "ss125")


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    subckt: str
    pins: tuple
    roles: dict = field(default_factory=dict)   # bench role -> cell pin
    source: str = "schematic"
    options: str = ""                            # extra ngspice options (e.g. rshunt)
    ties: tuple = ()                             # (role, level): held unless a bench drives it

    def pin(self, role):
        return self.roles.get(role, role)


def _clean(text: str) -> str:
    return text.replace("\\$", "n_")


def schematic(name: str) -> Cell:
    """A lugate clock-gate design (cg_designs) as its transistor netlist, no parasitics."""
    from lugate.cells import cg_designs as cg, seq_designs as sd
    d = cg.design(name)
    p = parallel.update(BUILD / "schem" / f"{name}.sp", sd.spice_netlist(d))
    return Cell(name, p, name, tuple(d.ports) + ("VDD", "VSS"), {}, "schematic",
                ties=_ties(d.ports))


def _ties(pins):
    """The test enable of lu_icgs is held low unless a bench toggles it."""
    return (("SE", 0),) if "SE" in pins else ()


def _from_extracted(name, r, roles, source, options=""):
    p = parallel.update(BUILD / "nets" / f"{name}_{source}.sp",
                        _clean(Path(r.netlist).read_text()))
    return Cell(name, p, r.subckt, tuple(r.pins), roles, source, options, _ties(r.pins))


def extracted(name: str, out: Path | None = None) -> Cell:
    """A lugate cell built from its PCell (as ``make`` does), extracted with kpex 2.5D CC
    (kpex's LVS verdict checked)."""
    from lugate import build
    from lugate.flows import extract as ex
    out = out or BUILD / "lib"
    gds, cdl = build.write_cell(out, "seq", name, {"cell": name})
    r = ex.extract(gds, name, cdl, engine="cc")
    if r.lvs != "match":
        raise ex.ExtractionError(f"{name}: LVS verdict {r.lvs}")
    return _from_extracted(name, r, {}, "extracted")


KIT_ROLES = {"sg13g2_lgcp_1": {"EN": "GATE"},
             "sg13g2_mux2_1": {"CLK0": "A0", "CLK1": "A1", "CLK_OUT": "X"}}


def kit(name: str) -> Cell:
    from lugate.flows import extract as ex
    r = ex.extract_kit_cell(name, engine="cc")
    if r.lvs != "match":
        raise ex.ExtractionError(f"{name}: LVS verdict {r.lvs}")
    return _from_extracted(name, r, KIT_ROLES.get(name, {}), "kit")


# ------------------------------------------------------------------ simulation

def pwl(events, vdd, slew=SLEW, init=0):
    """events: [(t_start_of_ramp, level)] -> ngspice PWL text (ramps of ``slew`` 0-100 %)."""
    pts = [(0.0, init * vdd)]
    for t, v in sorted(events):
        if t < pts[-1][0]:
            raise ValueError(f"overlapping edges at {t}")
        pts.append((t, pts[-1][1]))
        pts.append((t + slew, v * vdd))
    return "PWL(" + " ".join(f"{t:.6e} {v:.4g}" for t, v in pts) + ")"


def clock_events(period, tstop, t_rise0, high):
    """Rising ramps start at t_rise0 + k*period, falling ones ``high`` later (50 % points
    half a ramp later)."""
    ev, k = [], 0
    while t_rise0 + k * period < tstop:
        r = t_rise0 + k * period
        ev += [(r, 1), (r + high, 0)]
        k += 1
    return ev


def _circuit(cell: Cell, corner: str, sources: dict, probes: list, tag: str,
             held: dict | None = None, load=LOAD, slews: dict | None = None) -> list[str]:
    """The lines of a bench deck before its .control block: models, cell, supply, the PWL
    sources (``sources`` role -> (events, init), named ``V<role>``), held pins (DC), the loads
    on the probes.  ``slews``: 0-100 % ramp time per source role (default SLEW)."""
    proc, temp, vdd = CORNERS[corner]
    held = dict(held or {})
    for role, v in cell.ties:
        if role not in sources and role not in held:
            held[role] = v
    lines = [f"* {cell.name} {corner} {tag}", f".lib cornerMOSlv.lib mos_{proc}",
             f".include {cell.netlist}", f".temp {temp}", f".option {OPTIONS} {cell.options}",
             f"VDD vdd 0 DC {vdd}"]
    role_of = {cell.pin(r): r for r in list(sources) + list(held) + list(probes)}
    conn = []
    for p in cell.pins:
        if p == "VDD":
            conn.append("vdd")
        elif p == "VSS":
            conn.append("0")
        else:
            conn.append(f"n_{role_of.get(p, p)}".lower())
    for role, (ev, init) in sources.items():
        sl = (slews or {}).get(role, SLEW)
        lines.append(f"V{role} n_{role.lower()} 0 {pwl(ev, vdd, slew=sl, init=init)}")
    for role, v in held.items():
        lines.append(f"V{role} n_{role.lower()} 0 DC {v * vdd}")
    lines.append("XDUT " + " ".join(conn) + f" {cell.subckt}")
    for role in probes:
        lines.append(f"C{role} n_{role.lower()} 0 {load}")
    return lines


def tran(cell: Cell, corner: str, sources: dict, probes: list, tstop: float, tag: str,
         held: dict | None = None, load=LOAD, step=None, slews: dict | None = None) -> dict:
    """Transient: ``sources`` role -> (events, init); returns {"t", probe roles..., "idd"}.
    ``slews``: 0-100 % ramp time per source role (default SLEW)."""
    vdd = CORNERS[corner][2]
    lines = _circuit(cell, corner, sources, probes, tag, held, load, slews)
    step = step or 2e-12
    vecs = " ".join(f"v(n_{r.lower()})" for r in probes) + " i(VDD)"
    # a folder per run (two benches of one cell may share a tag), removed once read, kept when
    # the run fails
    with parallel.scratch(BUILD / "work", f"{cell.name}_{cell.source}_{corner}_{tag}") as run:
        out = run / "wave.txt"
        lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
                  f"tran {step:.3e} {tstop:.4e} 0 {step * 5:.3e}", f"wrdata {out} {vecs}", ".endc",
                  ".end"]
        _, log, _ = ngspice.run_text("\n".join(lines) + "\n", run / "tran.sp")
        if not out.exists():
            raise RuntimeError(f"{cell.name} {corner} {tag}: no output (kept in {run})\n{log[-2000:]}")
        a = np.loadtxt(out, skiprows=1)
    res = {"t": a[:, 0], "vdd": vdd}
    for k, r in enumerate(probes):
        res[r] = a[:, 1 + k]
    res["idd"] = -a[:, 1 + len(probes)]
    return res


def crossings(t, v, level):
    """[(time, +1 rising | -1 falling)] of v through level (linear interpolation)."""
    s = v > level
    idx = np.nonzero(s[1:] != s[:-1])[0]
    out = []
    for i in idx:
        tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
        out.append((float(tc), 1 if s[i + 1] else -1))
    return out


# ------------------------------------------------------------------ clock-gate bench

RUNT = 0.5            # a GCLK pulse narrower than this x the steady pulse is a glitch
STEADY_TOL = 0.10     # with EN held 1, GCLK's pulse must be the clock's active phase +-10 %


def _fmt(x):
    return "none" if x is None else f"{x * 1e12:.0f}"
DELTAS_EDGE = (-60e-12, -30e-12, -10e-12, 0.0, 10e-12, 30e-12, 60e-12)


def icg_schedule(period=2e-9):
    """Test cycles: (delta from the active edge's 50 % point, v0).  Deltas: the high (active)
    phase at 10/30/50/70/90 %, and +-60 ps around both edges."""
    h = period / 2
    deltas = [f * h for f in (0.1, 0.3, 0.5, 0.7, 0.9)] + list(DELTAS_EDGE) + \
             [h + d for d in DELTAS_EDGE]
    return [(d, v0) for d in deltas for v0 in (0, 1)]


def icg_bench(cell: Cell, corner: str, negedge=False, pin="EN", period=2e-9, tag="glitch",
              held=None) -> dict:
    """Run the clock-gate glitch bench; return the verdict and every glitch found."""
    sched = icg_schedule(period)
    h = period / 2
    n_ref = 3                     # first cycles: enable held 1, steady pulse width
    ncyc = n_ref + len(sched) + 1
    t0 = 1e-9
    # active edge: rising (or falling for negedge) ramps start at t0 + k*period + h
    act = [t0 + (k * period) + h for k in range(ncyc)]
    ck_ev = []
    for a in act:
        ck_ev += [(a, 0 if negedge else 1), (a + h, 1 if negedge else 0)]
    ck_init = 1 if negedge else 0
    en_ev, expect, lvl = [], [], 1
    for k in range(n_ref):
        expect.append(1)
    for i, (d, v0) in enumerate(sched):
        k = n_ref + i
        a50 = act[k] + SLEW / 2
        tset = a50 - h / 2 - SLEW / 2       # middle of the inactive phase before the edge
        if lvl != v0:
            en_ev.append((tset, v0))
            lvl = v0
        en_ev.append((a50 + d - SLEW / 2, 1 - v0))
        lvl = 1 - v0
        if d >= 150e-12:
            expect.append(v0)
        elif d <= -150e-12:
            expect.append(1 - v0)
        else:
            expect.append(None)
    tstop = act[-1] + period
    srcs = {"CLK": (ck_ev, ck_init), pin: (en_ev, 1)}
    held = dict(held or {})
    w = tran(cell, corner, srcs, ["GCLK"], tstop, f"{tag}_{pin}", held=held)
    vdd = w["vdd"]
    g = w["GCLK"] if not negedge else vdd - w["GCLK"]
    return judge_icg(w["t"], g, vdd, act, period, expect, sched, n_ref) | {"cell": cell.name,
                                                                            "corner": corner}


def judge_icg(t, g, vdd, act, period, expect, sched, n_ref):
    h = period / 2
    xs = crossings(t, g, vdd / 2)
    widths, verdicts, glitches = [], [], []
    for k, a in enumerate(act):
        lo, hi = a + SLEW / 2 - h / 2, a + SLEW / 2 + period - h / 2
        c = [x for x in xs if lo <= x[0] < hi]
        m = (t >= lo) & (t < hi)
        peak = float(g[m].max()) if m.any() else 0.0
        if not c:
            verdicts.append((0, peak))
            continue
        if len(c) == 2 and c[0][1] == 1 and c[1][1] == -1 and c[0][0] - (a + SLEW / 2) < h / 2:
            widths.append(c[1][0] - c[0][0])
            verdicts.append((1, c[1][0] - c[0][0]))
        else:
            verdicts.append(("bad", c))
    ref_w = min(v[1] for v in verdicts[:n_ref] if v[0] == 1) if any(
        v[0] == 1 for v in verdicts[:n_ref]) else None
    errors = []
    for k, v in enumerate(verdicts[:len(expect)]):
        what = sched[k - n_ref] if k >= n_ref else ("ref", 1)
        if v[0] == "bad":
            errors.append((k, what, "GCLK crossings " + ", ".join(
                f"{x * 1e9:.3f} ns {'rise' if d == 1 else 'fall'}" for x, d in v[1])))
            continue
        if v[0] == 1 and ref_w is not None and v[1] < RUNT * ref_w:
            errors.append((k, what, f"runt pulse {v[1] * 1e12:.0f} ps (steady {ref_w * 1e12:.0f})"))
            continue
        if expect[k] is not None and v[0] != expect[k]:
            errors.append((k, what, f"pulse {v[0]} expected {expect[k]}"))
    closed = [(v[1], k) for k, v in enumerate(verdicts[:len(expect)]) if v[0] == 0]
    pk, pk_k = max(closed, default=(0.0, None))
    pulses = [(v[1], k) for k, v in enumerate(verdicts[:len(expect)]) if v[0] == 1]
    mw, mw_k = min(pulses, default=(math.nan, None))
    at = lambda k: None if k is None else (sched[k - n_ref] if k >= n_ref else ("ref", 1))
    if ref_w is None or abs(ref_w - h) > STEADY_TOL * h:
        errors.append(("ref", None, f"steady GCLK pulse {_fmt(ref_w)} ps is not the clock's "
                                    f"{h * 1e12:.0f} ps high phase (+-{STEADY_TOL:.0%})"))
    return {"ok": not errors and ref_w is not None, "errors": errors, "ref_width": ref_w,
            "cycles": len(expect), "peak_closed": pk, "peak_closed_at": at(pk_k),
            "min_width": mw, "min_width_at": at(mw_k)}


# ------------------------------------------------------------------ clock-mux bench

MUX_CASES = {  # name: (T0, T1, phase of CLK1 start, [S switch times as fractions])
    "1:1 anti-phase": (2e-9, 2e-9, 1e-9),
    "1:3": (2e-9, 6e-9, 0.7e-9),
    "3:7": (3e-9, 7e-9, 1.3e-9),
}


def mux_bench(cell: Cell, corner: str, case: str, nswitch=4, tag="mux") -> dict:
    T0, T1, ph = MUX_CASES[case]
    Tmax = max(T0, T1)
    settle0 = 6 * Tmax                      # both clocks run, S = 0, before the first switch
    gap = 2 * Tmax + 3 * Tmax + 3 * Tmax    # per switch: settle + observe
    # switch points at varied phases of both clocks (mid-cycle, not aligned to either)
    fr = [0.37, 0.61, 0.13, 0.83, 0.49, 0.71]
    sw = [settle0 + i * gap + fr[i % len(fr)] * Tmax for i in range(nswitch)]
    tstop = sw[-1] + gap
    ck0 = clock_events(T0, tstop, 0.5e-9, T0 / 2)
    ck1 = clock_events(T1, tstop, 0.5e-9 + ph, T1 / 2)
    s_ev = [(t, (i + 1) % 2) for i, t in enumerate(sw)]
    w = tran(cell, corner, {"CLK0": (ck0, 0), "CLK1": (ck1, 0), "S": (s_ev, 0)},
             ["CLK_OUT"], tstop, f"{tag}_{case.replace(':', '_').replace(' ', '_')}",
             step=4e-12)
    vdd = w["vdd"]
    xo = crossings(w["t"], w["CLK_OUT"], vdd / 2)
    r0 = [t + SLEW / 2 for t, v in ck0 if v == 1]
    r1 = [t + SLEW / 2 for t, v in ck1 if v == 1]
    hmin = min(T0, T1) / 2
    # duty-cycle distortion on the settled stretch before the first switch (CLK0 selected)
    pre = [x for x in xo if 2 * Tmax < x[0] < sw[0]]
    hw = [b[0] - a[0] for a, b in zip(pre, pre[1:]) if a[1] == 1 and b[1] == -1]
    lw = [b[0] - a[0] for a, b in zip(pre, pre[1:]) if a[1] == -1 and b[1] == 1]
    dcd = max(abs(T0 / 2 - min(hw)) if hw else math.inf, abs(T0 / 2 - min(lw)) if lw else math.inf)
    limit = hmin - dcd - 20e-12
    pulses = [(a[0], b[0] - a[0], "high" if a[1] == 1 else "low")
              for a, b in zip(xo, xo[1:]) if a[0] > 2 * Tmax]
    narrow = [p for p in pulses if p[1] < limit]
    # settling: from each switch, CLK_OUT's rising edges follow the selected clock
    settle_err = []
    for i, ts in enumerate(sw):
        new = r1 if (i % 2 == 0) else r0
        Told, Tnew = (T0, T1) if i % 2 == 0 else (T1, T0)
        t_ok = ts + 2 * Told + 3 * Tnew
        t_end = sw[i + 1] if i + 1 < len(sw) else tstop - Tmax
        # every CLK_OUT rise in the window follows a rise of the selected clock by less than
        # 0.5 ns, and every selected rise that has 0.5 ns left in the window is followed so
        # (matched edge by edge: counting the two lists over one window miscounted an edge
        # that the selected clock gave just before the window's end)
        rises = [x[0] for x in xo if x[1] == 1 and t_ok <= x[0] < t_end]
        want = [r for r in new if t_ok <= r < t_end - 0.5e-9]
        spurious = [x for x in rises if not any(0 < x - r < 0.5e-9 for r in new)]
        missing = [r for r in want if not any(0 < x - r < 0.5e-9 for x in rises)]
        if spurious or missing:
            settle_err.append((i, ts, len(spurious), len(missing)))
    return {"cell": cell.name, "corner": corner, "case": case, "ok": not narrow and not settle_err,
            "narrow": narrow, "limit": limit, "dcd": dcd, "settle_errors": settle_err,
            "min_pulse": min((p[1] for p in pulses), default=math.nan), "switches": len(sw)}


# ------------------------------------------------------------------ figures

def pmap(fn, jobs, workers=None):
    """fn(*args) for each args in ``jobs`` on parallel.jobs(workers or 4) threads (ngspice runs
    themselves are capped by flows.ngspice.slot); results in order."""
    with ThreadPoolExecutor(parallel.jobs(workers or 4)) as ex:
        return list(ex.map(lambda a: fn(*a), jobs))


PUSHOUT = 0.10        # EN setup/hold criterion: the harness's clk->Q push-out (char/bench.py)
CLOSED = 0.10         # a gate counts as closed when GCLK stays below this x VDD


T_EDGE = 2e-9         # 50 % of the active clock edge in the edge benches (short ramps)
EN_RANGE = (-0.4e-9, 0.6e-9)   # EN offsets searched (short ramps)


def edge_timing(ck_slew: float, en_slew: float) -> tuple:
    """(t_edge, high, tstop, en_range) of an edge-bench run with these 0-100 % ramps: the clock's
    active edge 50 % point, how long it stays active, the end of the transient and the EN
    offsets a search covers.  For ramps up to 0.2 ns together: T_EDGE, 1 ns, T_EDGE + 2 ns and
    EN_RANGE; longer ramps (the Liberty's 1.26 and 2.51 ns slews are 2.1 and 4.2 ns ramps)
    stretch all four by the excess, so that the clock is inactive >= 1 ns before EN's earliest
    move, reaches its active level before it leaves it, and EN's offsets keep their margins."""
    r = max(0.0, ck_slew + en_slew - 0.2e-9)
    rng = (EN_RANGE[0] - r, EN_RANGE[1] + r)
    t_edge = max(T_EDGE, 1e-9 - rng[0] + en_slew / 2, 1e-9 + ck_slew / 2)
    high = max(1e-9, ck_slew + 0.5e-9, 1e-9 + r)
    return t_edge, high, t_edge + max(2e-9, high + ck_slew + 0.6e-9), rng


def _edge_sources(en_from, en_to, dt, ck_slew, en_slew, role_en, negedge):
    """(sources, slews) of one edge-bench run: one active clock edge (:func:`edge_timing`), EN
    moving en_from -> en_to ``dt`` after it (dt < 0: before)."""
    t_edge, high, _, _ = edge_timing(ck_slew, en_slew)
    # the clock is inactive >= 1 ns before EN moves: the latch is transparent and loads en_from
    ck = [(t_edge - ck_slew / 2, 1 if not negedge else 0), (t_edge + high - ck_slew / 2,
                                                            0 if not negedge else 1)]
    en = [(t_edge + dt - en_slew / 2, en_to)] if en_to != en_from else []
    return ({"CLK": (ck, 1 if negedge else 0), role_en: (en, en_from)},
            {"CLK": ck_slew, role_en: en_slew})


def _edge_run(cell, corner, en_from, en_to, dt, load=LOAD, ck_slew=SLEW, tag="edge",
              role_en="EN", held=None, negedge=False, en_slew=SLEW):
    """One active clock edge (edge_timing) with EN moving en_from -> en_to ``dt`` after it (dt < 0:
    before).  Returns (rise delay of the gated pulse | None, its width | None, peak of GCLK)."""
    t_edge, _, tstop, _ = edge_timing(ck_slew, en_slew)
    srcs, slews = _edge_sources(en_from, en_to, dt, ck_slew, en_slew, role_en, negedge)
    w = tran(cell, corner, srcs, ["GCLK"],
             tstop, f"{tag}_{en_from}{en_to}_{dt * 1e12:+.1f}_c{ck_slew * 1e12:.0f}"
             f"e{en_slew * 1e12:.0f}l{load * 1e15:.1f}", held=held, load=load,
             step=1e-12, slews=slews)
    vdd = w["vdd"]
    g = w["GCLK"] if not negedge else vdd - w["GCLK"]
    m = w["t"] > t_edge - 0.5e-9
    xs = crossings(w["t"][m], g[m], vdd / 2)
    peak = float(g[m].max()) / vdd
    if len(xs) >= 2 and xs[0][1] == 1 and xs[1][1] == -1:
        return xs[0][0] - t_edge, xs[1][0] - xs[0][0], peak
    return None, None, peak


EDGE_DECKS: list = []   # (tag, runs) per serial edge deck of this process (benchmarks)
# tran step of the serial edge decks (the max step is bench.search_step): ngspice starts each transient,
# and restarts after each breakpoint (PWL corner), from a fraction of it.  lu_icg_x1 extracted,
# tt27, 31 ps ramps, 23.4 fF: with a 20 ps max step the EN=1 delay read 226.61 ps against the
# 1 ps legacy deck's 227.88 (and the setup/hold values up to 1.9 ps off the 5 ps max step's);
# with this 1 ps step 227.34 ps (0.6 ps), for 9 % more CPU (10 ps max step: +70 %).
EDGE_TSTEP = 1e-12


def _edge_serial(cell, corner, items, load=LOAD, ck_slew=SLEW, tag="edge", role_en="EN",
                 held=None, negedge=False, en_slew=SLEW, step=None):
    """:func:`_edge_run` for several runs in ONE ngspice process (ngspice.run_serial): the
    circuit is read once, each run alters the CLK and EN PWL sources and runs its own transient,
    at a max step of bench.search_step (of the 20-80 % slews; ``step`` overrides it) instead of 5 ps,
    with a tran step of EDGE_TSTEP.  GCLK is measured inside ngspice (meas when / max): its
    first opening and closing 50 % crossings from 0.5 ns before the edge on (a pulse when the
    opening one comes first, as _edge_run's crossings) and its peak over the same window.
    items: [(en_from, en_to, dt)]; returns [(delay | None, width | None, peak / VDD)] in order
    (one serial deck: ngspice.run_serial re-runs alone a transient that stopped early)."""
    vdd = CORNERS[corner][2]
    plans = [_edge_sources(f, t, dt, ck_slew, en_slew, role_en, negedge) for f, t, dt in items]
    lines = _circuit(cell, corner, plans[0][0], ["GCLK"], tag, held, load, plans[0][1])
    step = step or bench.search_step(0.6 * ck_slew, 0.6 * en_slew)
    t_edge, _, tstop, _ = edge_timing(ck_slew, en_slew)
    t0 = t_edge - 0.5e-9
    g = "v(n_gclk)"
    up, down = ("fall", "rise") if negedge else ("rise", "fall")
    meas = [f"meas tran lu_to when {g}={vdd / 2:.6g} {up}=1 td={t0:.6e}",
            f"meas tran lu_tc when {g}={vdd / 2:.6g} {down}=1 td={t0:.6e}",
            f"meas tran lu_pk {'min' if negedge else 'max'} {g} from={t0:.6e} to={tstop:.6e}"]
    runs = []
    for srcs, slews in plans:
        alter = [f"alter @v{role.lower()}[pwl] = [ "
                 f"{pwl(ev, vdd, slew=slews[role], init=init)[4:-1]} ]"
                 for role, (ev, init) in srcs.items()]
        runs.append({"alter": alter, "analysis": f"tran {EDGE_TSTEP:.3e} {tstop:.6e} 0 {step:.3e}",
                     "meas": meas, "results": ["lu_to", "lu_tc", "lu_pk"]})
    name = (f"{tag}_c{ck_slew * 1e12:.0f}e{en_slew * 1e12:.0f}l{load * 1e15:.1f}"
            f"_{len(items)}runs")
    with parallel.scratch(BUILD / "work", f"{cell.name}_{cell.source}_{corner}_{name}") as run:
        res = ngspice.run_serial("\n".join(lines) + "\n", runs, run / "serial.sp")
    EDGE_DECKS.append((tag, len(items)))
    out = []
    for r in res:
        to, tc, pk = (r.get(k, math.nan) for k in ("lu_to", "lu_tc", "lu_pk"))
        peak = (vdd - pk if negedge else pk) / vdd
        if math.isfinite(to) and math.isfinite(tc) and to < tc:
            out.append((to - t_edge, tc - to, peak))
        else:
            out.append((None, None, peak))
    return out


def _bisect(ok, lo, hi, rounds=3, n=6):
    """Smallest x in [lo, hi] with ok(x) (ok monotone: False below, True above), by rounds of n
    parallel points.  Raises ValueError when [lo, hi] does not bracket the change (the first
    round's points all fail, or already its lowest passes) or ok is not monotone."""
    for rnd in range(rounds):
        xs = [lo + (hi - lo) * (k + 1) / (n + 1) for k in range(n)]
        res = [r for (r,) in pmap(lambda x: (bool(ok(x)),), [(x,) for x in xs], workers=n)]
        first = next((k for k, r in enumerate(res) if r), None)
        if rnd == 0 and first in (None, 0):
            raise ValueError(f"bisect: [{lo:.4g}, {hi:.4g}] does not bracket the change "
                             f"({'no point passes' if first is None else 'the lowest point passes'})")
        if first is not None and not all(res[first:]):
            raise ValueError(f"bisect: not monotone at {xs} -> {res}")
        if first is None:
            lo = xs[-1]
        else:
            hi = xs[first]
            lo = xs[first - 1] if first > 0 else lo
    return hi


SERIAL_RES = 2e-12    # EN setup/hold resolution of the serial searches (the Liberty full grid's)
SERIAL_N = 3          # evenly spread offsets per search and round (fewer once the bracket is small)
SERIAL_ROUNDS = 12    # a search still open after this many rounds is stuck


def _split(lo, hi, res, n=SERIAL_N):
    """Offsets splitting (lo, hi) evenly: the fewest per round that still close the bracket to
    ``res`` in the rounds that n per round need (k = ceil(log(w/res) / log(n+1)) rounds, then
    the smallest m with (m+1)^k >= w/res); [] when hi - lo <= res."""
    r = (hi - lo) / res
    if r <= 1 + 1e-9:
        return []
    k = math.ceil(math.log(r) / math.log(n + 1) - 1e-9)
    m = min(n, math.ceil(r ** (1 / k) - 1e-9) - 1)
    return [lo + (hi - lo) * (i + 1) / (m + 1) for i in range(m)]


class EnSearch:
    """Smallest offset s in [lo, hi] that passes (pass monotone in s: fail below, pass above),
    to ``res``, in rounds whose offsets all go into one serial deck (the caller runs them:
    :meth:`offsets`, then :meth:`record` with each offset's (pass, u)).

    The first round splits [lo, hi] evenly (SERIAL_N offsets), or with a ``guess`` (from the
    neighbouring points of a Liberty table: views.liberty_char.icg_table) tries it and its half
    width (default bench.GUESS_SPAN of [lo, hi]) on either side; each later one splits the bracket
    (last failing, first passing offset) evenly, as few offsets as keep the number of rounds at
    its minimum (:func:`_split`).  Where the criterion gives a delay excess u (``estimate``: the
    pulse searches, u = log(excess / allowed excess), pass iff u <= 0), a boundary estimate from
    the u seen (char.bench._estimate) is framed by two offsets 0.45 res apart and the even split
    drops two offsets (SERIAL_N - 2, at least one): a good estimate closes the bracket in that
    round.  Not in a round that the even split alone closes.  A bracket end that is
    [lo, hi]'s own end is simulated before it is relied on: [lo, hi] must bracket the change
    (ValueError "does not bracket" when lo passes or hi fails).  Where a failing offset lies
    above a passing one (not monotone: seen within 2 ps of the boundary at ff -40 C and ss
    125 C), the bracket starts at the highest failing offset -- the conservative value, as
    char.bench.search keeps the passing run that ends at hi -- and ``nonmonotone`` is set.  The
    offsets depend only on the results."""

    def __init__(self, name, lo, hi, res=SERIAL_RES, estimate=False, n=SERIAL_N, guess=None):
        self.name, self.lo, self.hi, self.res = name, lo, hi, res
        self.estimate, self.n = estimate, n
        self.guess = guess             # boundary expected near: offset or (offset, half width)
        self.seen = {}                 # s -> (pass, u)
        self.rounds = self.runs = 0
        self.value = None              # the passing end of the final bracket
        self.resolution = None
        self.nonmonotone = False       # a failing offset was seen above a passing one

    def bracket(self):
        """(a, b): highest failing offset and the first passing one above it (lo / hi where
        none is)."""
        xs = sorted(self.seen)
        ok = [self.seen[x][0] for x in xs]
        last_fail = max((k for k, o in enumerate(ok) if not o), default=None)
        if last_fail is not None and any(ok[:last_fail]):
            self.nonmonotone = True
            xs, ok = xs[last_fail:], ok[last_fail:]
        first = next((k for k, o in enumerate(ok) if o), None)
        if first is not None and xs[first] <= self.lo:
            raise ValueError(f"{self.name}: [{self.lo:.4g}, {self.hi:.4g}] does not bracket the "
                             f"change (its lower end passes)")
        if first is None and xs and xs[-1] >= self.hi:
            raise ValueError(f"{self.name}: [{self.lo:.4g}, {self.hi:.4g}] does not bracket the "
                             f"change (its upper end fails)")
        a = xs[first - 1] if first else (xs[-1] if first is None and xs else self.lo)
        b = xs[first] if first is not None else self.hi
        return a, b

    def offsets(self) -> list:
        """The next round's offsets; [] once the search is done (then ``value`` is set)."""
        if self.value is not None:
            return []
        if not self.seen:
            if self.guess is None:
                return _split(self.lo, self.hi, self.res, self.n)
            g, d = self.guess if isinstance(self.guess, tuple) else (self.guess, None)
            d = max(bench.GUESS_SPAN * (self.hi - self.lo) if d is None else d,
                    bench.GUESS_MIN * self.res)
            inside = lambda x: min(max(x, self.lo + 0.2 * self.res), self.hi - 0.2 * self.res)
            return sorted({inside(g - d), inside(g), inside(g + d)})
        a, b = self.bracket()
        res = self.res
        ends = [x for x in (a, b) if x not in self.seen]   # lo / hi, not simulated yet
        if b - a <= res * (1 + 1e-9) and not ends:
            self.value, self.resolution = float(b), float(b - a)
            return []
        xs = _split(a, b, res, self.n)
        if self.estimate and (b - a) / res > self.n + 1:    # even splits need 2 rounds or more
            seen = {x: (o, math.nan, u) for x, (o, u) in self.seen.items()}
            xe = bench._estimate(seen, a, b)
            if xe is not None:
                xs = [xe - 0.45 * res, xe + 0.45 * res] + _split(a, b, res, max(1, self.n - 2))
        xs = {min(max(x, a + 0.2 * res), b - 0.2 * res) for x in xs} if b - a > res else set()
        xs = sorted((xs | set(ends)) - set(self.seen))
        if not xs or self.rounds >= SERIAL_ROUNDS:
            raise ValueError(f"{self.name}: search stuck in [{a:.4g}, {b:.4g}]")
        return xs

    def record(self, xs, judged):
        """judged: (pass, u) per offset of xs (u: NaN where the criterion gives none)."""
        for x, (ok, u) in zip(xs, judged):
            self.seen[x] = (bool(ok), u)
        self.rounds += 1
        self.runs += len(xs)


def icg_delay(cell: Cell, corner: str, load=LOAD, ck_slew=SLEW, negedge=False,
              en_slew=SLEW) -> float | None:
    """CLK->GCLK delay with EN = 1: 50 % of the active clock edge to 50 % of GCLK's opening
    edge (None when no full pulse comes)."""
    return _edge_run(cell, corner, 1, 1, 0.0, load, ck_slew, "nom", negedge=negedge,
                     en_slew=en_slew)[0]


def icg_timing(cell: Cell, corner: str, load=LOAD, ck_slew=SLEW, negedge=False,
               en_slew=SLEW, strict=True, legacy=False, res=SERIAL_RES,
               guesses: dict | None = None, role_en: str = "EN") -> dict:
    """CLK->GCLK delays, and EN setup/hold for the gate opening (rise) and closing (fall).
    ``strict=False``: a search whose bracket fails gives NaN (and its reason in "errors")
    instead of raising -- for reports; the Liberty run stays strict.
    ``role_en="SE"``: the same searches on the test enable of lu_icgs (EN held 0; the latch
    takes EN | SE, so SE opens and closes the gate as EN does).

    Criteria (both paths): with d0, w0 the GCLK pulse's delay and width with EN held 1, an
    offset passes a "full" search when GCLK gives a pulse of delay <= d0 (1 + PUSHOUT) and width
    >= w0 (1 - PUSHOUT) (setup_rise: EN rising s before the edge; hold_fall: EN falling s after
    it), and a "closed" search when no pulse comes and GCLK's peak stays below CLOSED x VDD
    (setup_fall: EN falling s before; hold_rise: EN rising s after).  Each value is the smallest
    passing s in [-0.4, 0.6] ns (wider for long ramps: :func:`edge_timing`).

    The four searches advance together, one serial deck per round (:func:`_edge_serial`; the
    first also holds the EN = 1 run), each by :class:`EnSearch` to ``res`` (``guesses``: result
    key -> that search's guess); the result also gives "decks", "runs", "rounds" and
    "resolution" per search.  ``legacy``: one deck per
    offset at a 1 ps step, 3 rounds of 6 offsets per search (:func:`_bisect`, 2.9 ps), kept for
    the side-by-side benchmark."""
    if role_en not in ("EN", "SE"):
        raise ValueError(f"{cell.name}: role_en must be EN or SE, not {role_en!r}")
    if legacy:
        if role_en != "EN":
            raise ValueError(f"{cell.name}: the legacy EN searches have no role_en={role_en}")
        return _icg_timing_legacy(cell, corner, load, ck_slew, negedge, en_slew, strict)
    return _icg_timing_serial(cell, corner, load, ck_slew, negedge, en_slew, strict, res,
                              guesses or {}, role_en)


# (result key, EN from, EN to, sign of dt = sign * s, criterion)
EN_SEARCHES = (("setup_rise", 0, 1, -1, "full"), ("setup_fall", 1, 0, -1, "closed"),
               ("hold_fall", 1, 0, 1, "full"), ("hold_rise", 0, 1, 1, "closed"))

def _full(d, w, d0, w0) -> bool:
    """The "full" criterion: a GCLK pulse within PUSHOUT of the EN = 1 delay and width."""
    return d is not None and d <= d0 * (1 + PUSHOUT) and w >= w0 * (1 - PUSHOUT)


def _closed(d, peak) -> bool:
    """The "closed" criterion: no GCLK pulse, and its peak below CLOSED x VDD."""
    return d is None and peak < CLOSED


def _pulse_excess(d, w, d0, w0) -> float:
    """u = log(excess / allowed excess) of a pulse, the larger of the delay's and the width's
    (pass iff u <= 0); NaN without a pulse or when neither is off by bench.EXCESS_MIN."""
    if d is None:
        return math.nan
    us = []
    if d > d0 * (1 + bench.EXCESS_MIN):
        us.append(math.log((d - d0) / (PUSHOUT * d0)))
    if w < w0 * (1 - bench.EXCESS_MIN):
        us.append(math.log((w0 - w) / (PUSHOUT * w0)))
    return max(us) if us else math.nan


def _icg_timing_serial(cell, corner, load, ck_slew, negedge, en_slew, strict, res,
                       guesses, role_en="EN") -> dict:
    errors, values = [], {}
    if role_en != "EN" and cell.pin("EN") not in cell.pins:
        raise ValueError(f"{cell.name}: no EN pin to hold at 0 while {role_en} is searched")
    held = {"EN": 0} if role_en != "EN" else None
    rng = edge_timing(ck_slew, en_slew)[3]
    searches = {k: EnSearch(f"{cell.name} {corner} {k}", *rng, res, estimate=crit == "full",
                            guess=guesses.get(k))
                for k, _, _, _, crit in EN_SEARCHES}
    d0 = w0 = None
    decks = runs = 0

    def failed(key, e):
        if strict:
            raise e
        errors.append(str(e))
        values[key] = math.nan
        del searches[key]

    while True:
        todo = []                              # (search spec, offset s)
        for spec in EN_SEARCHES:
            key = spec[0]
            if key not in searches:
                continue
            try:
                todo += [(spec, x) for x in searches[key].offsets()]
            except ValueError as e:
                failed(key, e)
        if not todo and d0 is not None:
            break
        items = [(1, 1, 0.0)] if d0 is None else []
        items += [(frm, to, sign * x) for (_, frm, to, sign, _), x in todo]
        out = _edge_serial(cell, corner, items, load, ck_slew, f"{role_en.lower()}{decks}",
                           role_en=role_en, held=held, negedge=negedge, en_slew=en_slew)
        decks += 1
        runs += len(items)
        if d0 is None:
            (d0, w0, _), out = out[0], out[1:]
            if d0 is None:
                raise RuntimeError(f"{cell.name} {corner}: no GCLK pulse with {role_en} = 1")
        for spec in EN_SEARCHES:
            key, crit = spec[0], spec[4]
            mine = [(x, r) for (sp, x), r in zip(todo, out) if sp is spec]
            if not mine:
                continue
            judged = []
            for _, (d, w, pk) in mine:
                if crit == "full":
                    judged.append((_full(d, w, d0, w0), _pulse_excess(d, w, d0, w0)))
                else:
                    judged.append((_closed(d, pk), math.nan))
            searches[key].record([x for x, _ in mine], judged)
    values.update({k: s.value for k, s in searches.items()})
    return {"delay": d0, "width": w0, **{k: values[k] for k, *_ in EN_SEARCHES},
            "errors": errors, "decks": decks, "runs": runs,
            "rounds": {k: s.rounds for k, s in searches.items()},
            "nonmonotone": sorted(k for k, s in searches.items() if s.nonmonotone),
            "resolution": {k: s.resolution for k, s in searches.items()}}


AGREE_ABS = 3e-12     # setup/hold of two icg_timing paths agree within max(this, 2 resolutions)
AGREE_DELAY = 0.01    # and their EN = 1 delays within this fraction


def disagreements(old: dict, new: dict) -> list[str]:
    """Where two icg_timing results (e.g. legacy and serial, same cell and conditions) differ:
    a setup/hold value by more than max(AGREE_ABS, 2 x the coarser of the two searches'
    resolutions) or the CLK->GCLK delay by more than AGREE_DELAY; [] when they agree."""
    out = []
    for k, *_ in EN_SEARCHES:
        a, b = old[k], new[k]
        tol = max(AGREE_ABS, 2 * max(old["resolution"].get(k) or 0.0,
                                     new["resolution"].get(k) or 0.0))
        if not (abs(a - b) <= tol):
            out.append(f"{k}: {a * 1e12:.2f} ps vs {b * 1e12:.2f} ps "
                       f"(tolerance {tol * 1e12:.2f} ps)")
    if not (abs(new["delay"] - old["delay"]) <= AGREE_DELAY * old["delay"]):
        out.append(f"delay: {old['delay'] * 1e12:.2f} ps vs {new['delay'] * 1e12:.2f} ps "
                   f"(tolerance {AGREE_DELAY:.0%})")
    return out


def _icg_timing_legacy(cell, corner, load, ck_slew, negedge, en_slew, strict) -> dict:
    """The EN searches before the serial decks (``icg_timing(..., legacy=True)``)."""
    errors = []

    def search(ok, lo, hi):
        try:
            return _bisect(ok, lo, hi)
        except ValueError as e:
            if strict:
                raise
            errors.append(str(e))
            return math.nan
    d0, w0, _ = _edge_run(cell, corner, 1, 1, 0.0, load, ck_slew, "nom", negedge=negedge, en_slew=en_slew)
    if d0 is None:
        raise RuntimeError(f"{cell.name} {corner}: no GCLK pulse with EN = 1")
    full = lambda d, w: _full(d, w, d0, w0)
    closed = _closed
    # setup (EN arrives dt before the edge, i.e. at -dt): smallest dt that still works
    su_r = search(lambda s: full(*_edge_run(cell, corner, 0, 1, -s, load, ck_slew, "sur",
                                             negedge=negedge, en_slew=en_slew)[:2]), -0.4e-9, 0.6e-9)
    su_f = search(lambda s: closed(*[_edge_run(cell, corner, 1, 0, -s, load, ck_slew, "suf",
                                                negedge=negedge, en_slew=en_slew)[i] for i in (0, 2)]),
                   -0.4e-9, 0.6e-9)
    # hold (EN leaves dt after the edge): smallest dt that still works
    h_f = search(lambda s: full(*_edge_run(cell, corner, 1, 0, s, load, ck_slew, "hf",
                                            negedge=negedge, en_slew=en_slew)[:2]), -0.4e-9, 0.6e-9)
    h_r = search(lambda s: closed(*[_edge_run(cell, corner, 0, 1, s, load, ck_slew, "hr",
                                               negedge=negedge, en_slew=en_slew)[i] for i in (0, 2)]),
                  -0.4e-9, 0.6e-9)
    res = (EN_RANGE[1] - EN_RANGE[0]) / 7 ** 3        # _bisect's 3 rounds of 6
    return {"delay": d0, "width": w0, "setup_rise": su_r, "setup_fall": su_f,
            "hold_fall": h_f, "hold_rise": h_r, "errors": errors,
            "resolution": {k: res for k, *_ in EN_SEARCHES}}


def power(cell: Cell, corner: str, sources: dict, held: dict, tstop: float, window: tuple,
          tag: str) -> float:
    """Mean supply power (VDD only) over ``window`` (s) -> W."""
    w = tran(cell, corner, sources, [], tstop, tag, held=held, step=4e-12)
    m = (w["t"] >= window[0]) & (w["t"] <= window[1])
    t, p = w["t"][m], w["idd"][m] * w["vdd"]
    return float(np.trapezoid(p, t) / (t[-1] - t[0]))


def icg_energy(cell: Cell, corner: str, period=2e-9, n=5, en_pin="EN", negedge=False) -> dict:
    """Energy per clock cycle from VDD: gate open (EN = 1) and closed (EN = 0, idle clock)."""
    ck = clock_events(period, (n + 2) * period, 0.5e-9, period / 2)
    out = {}
    for en in (1, 0):
        p = power(cell, corner, {"CLK": (ck, 0)}, {en_pin: en}, (n + 2) * period,
                  (0.5e-9 + 2 * period - SLEW, 0.5e-9 + (n + 1) * period - SLEW), f"e_en{en}")
        out["open" if en else "closed"] = p * period
    return out


def leakage(cell: Cell, corner: str, negedge: bool = False) -> list:
    """Supply leakage of a clock gate, [(state, W)]: CLK held in the latch's transparent phase
    (0 for a rising-edge gate, 1 for lu_icgn), EN = 0 and 1, test enable low; by the harness's
    .op with the state forced and GCLK checked (char.bench.leakage, as the Liberty view).  In the
    other phase a DC solve cannot tell which state the latch holds, and a transient average does
    not settle (an earlier form of this bench averaged 6 ns of transient: -15 nW on lu_icg_x2)."""
    from lugate.char.cells import CellSpec, corner as mk_corner
    proc, temp, vdd = CORNERS[corner]
    clk, en, gclk = cell.pin("CLK"), cell.pin("EN"), cell.pin("GCLK")
    held = {clk: 1 if negedge else 0, **{cell.pin(r): v for r, v in cell.ties}}
    spec = CellSpec(name=cell.name, netlist=cell.netlist, subckt=cell.subckt, pins=cell.pins,
                    inputs=tuple(dict.fromkeys((clk, en, *held))), outputs=(gclk,),
                    function={gclk: "True" if negedge else "False"}, held=held)
    return [(row["state"], row["power"]) for row in bench.leakage(spec, mk_corner(proc, temp, vdd))]
