"""Characterisation of every lugate cell for the Liberty view (issue 6).

Units: the harness (lugate.char.bench) works in SI (s, F, W, J); this module converts once, when
it stores a result, to the Liberty units of the kit files (ns, pF, pW, pJ = pF*V^2).

* :func:`cell_list` names every fixed lugate cell (``build.fixed_cells(sequential=True)``) with
  its Liberty kind: "comb", "dff_pos", "latch_high", "latch_low", "icg" (clock gate,
  latch_posedge -- the hook for the clock-gate cells the lead adds), or "block" (analog building
  blocks without a logic function: transmission gate, MOS stacks).
* :func:`prepare` builds each cell from its PCell (as ``make`` does, into a private build
  folder), extracts it with kpex 2.5D CC (LVS verdict checked by lugate.flows.extract) and
  describes it as harness CellSpecs.
* :func:`characterise` runs the harness benches of lugate.char.bench on one cell at one corner
  and returns a JSON-ready dict of tables.

The only bench written here is the D->Q (transparent latch) arc, which is
``bench.comb_tables`` on a view of the latch whose enable is held active and whose function is
Q = D.
"""
from __future__ import annotations

import dataclasses
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lugate import parallel
from lugate.char import bench, cells
from lugate.char.cells import CellSpec, Corner
from lugate.flows import extract as _ex
from lugate.flows import ngspice

NS, PF, PW, PJ = 1e-9, 1e-12, 1e-12, 1e-12

# ---------------------------------------------------------------- corners, file names
# name: (harness corner, Liberty file stem). Stems follow the kit's
# sg13g2_stdcell_<typ|slow|fast>_<V>V_<T>C.lib pattern.
CORNERS = {
    "ff": (cells.corner("ff", -40, 1.32), "lugate_fast_1p32V_m40C"),
    "tt": (cells.corner("tt", 27, 1.20), "lugate_typ_1p20V_27C"),
    "ss": (cells.corner("ss", 125, 1.08), "lugate_slow_1p08V_125C"),
}

# ---------------------------------------------------------------- index grids (ns, pF)
# Kit TIMING_DELAY_7x7ds1 indices (sg13g2_stdcell 0.1.4).
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
LIB_LOADS = (0.001, 0.005, 0.01, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)   # grid "full", below


@dataclass(frozen=True)
class Grid:
    """Index values (ns, pF), all taken from the kit's own indices."""
    name: str
    slews: tuple            # combinational delay tables, index_1 (input transition)
    loads: tuple            # combinational delay tables, index_2 (output load)
    seq_slews: tuple        # clock->Q and latch D->Q tables, index_1
    seq_loads: tuple        # clock->Q and latch D->Q tables, index_2
    constraint: tuple       # setup/hold index_1 (data) = index_2 (clock); mpw index_1
    search_res: float       # constraint search resolution (s)


GRIDS = {
    # the committed files (make liberty): the kit's 7 slews for every slew index (delay, setup,
    # hold, min_pulse_width) -- not the kit's CONSTRAINT_4x4 (0.0186, 0.516, 1.263, 2.507 ns)
    # for setup and hold: a hold grows with the clock slew fastest below 0.3 ns (lu_icg_x1 EN
    # hold_rising rise_constraint at tt and data slew 0.0186 ns, in the typ file: 34, 69,
    # 102 ps at clock slews 0.0186, 0.0966, 0.174 ns), which a straight line from 0.0186 to
    # 0.516 ns reads short.  Loads: the kit's 7 and 0.005, 0.01 pF: with a slow input the delay
    # rises steeply with the first femtofarads, which the kit's first step (1 -> 23.4 fF) reads
    # short (tests/test_liberty_arcs.py reads the typ file without these two columns too).
    "full": Grid("full", KIT_SLEWS, LIB_LOADS, KIT_SLEWS, LIB_LOADS, KIT_SLEWS, 2e-12),
    # smaller grids for quick runs (not committed; a file written on one states the range its
    # tables cover as its max_transition / max_capacitance: views.liberty.table_range)
    "std": Grid("std", (0.0186, 0.0966, 0.3294, 1.263, 2.5074), (0.001, 0.0234, 0.0648, 0.18, 0.3),
                (0.0186, 0.3294, 1.263), (0.001, 0.0648, 0.18), (0.0186,), 5e-12),
    # 2x2 delay tables, one constraint point, 10 ps constraint resolution
    "coarse": Grid("coarse", (0.0186, 0.3294), (0.001, 0.0648), (0.0186, 0.3294), (0.001, 0.0648),
                   (0.0186,), 10e-12),
}

def limit_cores(n: int | None = None) -> None:
    """At most n workers from now on (default: all the cores LUGATE_JOBS or nproc allows; never
    more than LUGATE_JOBS already allows): every pool
    and the ngspice slots size themselves from lugate.parallel.jobs(), which reads LUGATE_JOBS
    (set here, so worker processes started later inherit it)."""
    os.environ["LUGATE_JOBS"] = str(parallel.jobs(n))


# ---------------------------------------------------------------- the cells
@dataclass
class LibCell:
    """A lugate cell as the Liberty writer sees it."""
    name: str
    family: str
    params: dict
    kind: str                      # comb | dff_pos | latch_high | latch_low | icg | block
    ports: dict                    # signal pin -> input | output | inout
    function: dict                 # comb: out -> Liberty expression; seq: Design.function
    three_state: dict = dataclasses.field(default_factory=dict)   # out -> Liberty expression
    held: dict = dataclasses.field(default_factory=dict)          # pins held in timing benches
    doc: str = ""


def _py(expr: str) -> str:
    """Liberty boolean expression -> python ('!A&B|C' -> 'not A and B or C')."""
    e = expr.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    return e.replace("|", " or ").replace("+", " or ")


def cell_list() -> list[LibCell]:
    """Every fixed lugate cell (views.catalog: build.fixed_cells with every family on) with its
    Liberty kind, from the one spec per cell."""
    from lugate.views import catalog
    out = []
    for family, name, params in catalog.all_cells():
        i = catalog.info(family, name, params)
        ports, fn, doc = dict(i.ports), dict(i.function), getattr(i.design, "doc", "")
        if i.kind in ("comb", "welltap"):
            out.append(LibCell(name, family, params, "comb", ports, fn, doc=doc))
        elif i.kind == "cinv":
            # C2MOS inverter: drives !A while CLK=1 and CLKB=0, high impedance otherwise
            out.append(LibCell(name, family, params, "comb", ports, fn,
                               three_state={"Y": "(!CLK)|CLKB"}, held={"CLK": 1, "CLKB": 0},
                               doc=doc))
        elif i.kind in ("tgate", "mos_stack"):
            out.append(LibCell(name, family, params, "block", ports, {}, doc=doc))
        elif i.kind in ("tiehi", "tielo"):
            out.append(LibCell(name, family, params, "tie", ports, fn, doc=doc))
        elif i.kind == "fill":
            out.append(LibCell(name, family, params, "fill", ports, {}, doc=doc))
        elif i.kind in ("dff_pos", "latch_high", "latch_low"):
            held = {"RESET_B": 1} if "RESET_B" in ports else {}
            out.append(LibCell(name, family, params, i.kind, ports, fn, held=held, doc=doc))
        elif i.kind in ("icg_pos", "icg_neg"):
            held = {p: 0 for p in ports if p == fn.get("test")}   # test enable off
            out.append(LibCell(name, family, params, i.kind, ports, fn, held=held, doc=doc))
        elif i.kind == "clkmux":
            # lu_gfmux2: CLK0/CLK1 -> CLK_OUT arcs in the settled cell (mux_tables), S without
            # timing arcs (see views/liberty._mux_view)
            out.append(LibCell(name, family, params, "clkmux", ports, fn, doc=doc))
        else:
            raise NotImplementedError(f"{name}: no Liberty writer for kind {i.kind!r}")
    return out


@dataclass
class Prepared:
    cell: LibCell
    spec: CellSpec | None          # the timing view (comb or sequential)
    cap_specs: list                # [(CellSpec, pins to take from it)] for input capacitance
    dq_spec: CellSpec | None       # latch: transparent view, Q = D
    area: float                    # µm²
    netlist: Path | None
    leak_spec: CellSpec | None = None   # leakage view when it differs from spec (clock gates)
    gate: object | None = None          # clock gates: the cell on the glitch bench (char.cg_bench)


def _area(gds: Path, name: str) -> float:
    from lugate.char.seq_cells import area
    return round(area(gds, name)["um2"], 4)


def write_one(build: str, family: str, name: str, params: dict) -> tuple[str, str]:
    """GDS + reference CDL of one cell from its PCell (process-pool friendly: routing a
    sequential cell is pure Python and takes seconds to minutes)."""
    from lugate.build import write_cell
    g, c = write_cell(Path(build).resolve() / "cells", family, name, params)
    return str(g), str(c)


def prepare(c: LibCell, build: Path, files: tuple | None = None) -> Prepared:
    """Build the cell from its PCell into build/cells (unless ``files`` = (gds, cdl) already
    written by :func:`write_one`) and extract it (kpex 2.5D CC, LVS checked)."""
    if files == "reuse":
        # the newest extraction of this cell already under build/extract (its GDS copy and
        # LVS-checked netlist), instead of routing and extracting again
        import json as _json
        metas = sorted(Path(build).resolve().glob(f"extract/{c.name}_cc_*/result.json"),
                       key=lambda m: m.stat().st_mtime)
        if not metas:
            raise FileNotFoundError(f"{c.name}: no extraction under {build}/extract to reuse")
        m = _json.loads(metas[-1].read_text())
        r = _ex.Extracted(Path(m["netlist"]), m["subckt"], tuple(m["pins"]), m["engine"], m["lvs"])
        gds = metas[-1].parent / f"{c.name}.gds"
    else:
        gds, cdl = map(Path, files or write_one(str(build), c.family, c.name, c.params))
        if c.kind == "fill":          # no devices: area only
            return Prepared(c, None, [], None, _area(gds, c.name), None)
        build = Path(build).resolve()   # kpex runs in its own folder: absolute paths only
        r = _ex.extract(gds, c.name, cdl, engine="cc", build=build)
    mk = lambda **kw: CellSpec(name=c.name, netlist=r.netlist, subckt=r.subckt, pins=r.pins, **kw)
    ins = tuple(p for p, d in c.ports.items() if d == "input")
    outs = tuple(p for p, d in c.ports.items() if d == "output")
    area = _area(gds, c.name)
    if c.kind == "comb":
        fn = {o: _py(c.function[o]) for o in outs}
        spec = mk(inputs=ins, outputs=outs, function=fn, held=dict(c.held))
        caps = [(spec, [p for p in ins if p not in c.held])]
        if c.held:
            # held (enable) pins: a view where the output is the enabled function
            en = " and ".join(f"({'' if v else 'not '}{p})" for p, v in c.held.items())
            fe = {o: f"({fn[o]}) and {en}" for o in outs}
            caps.append((mk(inputs=ins, outputs=outs, function=fe), list(c.held)))
        return Prepared(c, spec, caps, None, area, r.netlist)
    if c.kind == "tie":
        spec = mk(inputs=(), outputs=outs, function={o: _py(c.function[o]) for o in outs})
        return Prepared(c, None, [], None, area, r.netlist, leak_spec=spec)
    if c.kind in ("icg_pos", "icg_neg"):
        # Clock gate.  Timing view: enable held on (and test enable off), GCLK follows CLK
        # (CLK->GCLK arcs, clock energy).  Leakage view: CLK held in the transparent phase
        # (0 for posedge, 1 for negedge), where the latch state follows EN and GCLK is
        # constant; in the other phase a DC solve cannot tell which state the latch holds
        # (measured: GCLK 0.56 V at ss for CLK=1, EN=0).
        # Setup/hold of EN to the active CLK edge come from the clock-gate bench
        # (char.cg_bench.icg_timing: GCLK's pulse, not a latch Q, is what is observed).
        f = c.function
        clk, en, gclk = f["clock"], f["enable"], f["out"]
        pos = c.kind == "icg_pos"
        held = {en: 1, **c.held}
        spec = mk(inputs=ins, outputs=(gclk,), function={gclk: clk}, held=held)
        leak = mk(inputs=ins, outputs=(gclk,), function={gclk: "False" if pos else "True"},
                  held={clk: 0 if pos else 1, **c.held})
        te = f.get("test")
        on = f"({en} or {te})" if te else en
        capf = f"{clk} and {on}" if pos else f"{clk} or not {on}"
        caps = [(mk(inputs=ins, outputs=(gclk,), function={gclk: capf}), list(ins))]
        from lugate.char import cg_bench
        gate = cg_bench._from_extracted(c.name, r, {}, "lib")
        return Prepared(c, spec, caps, None, area, r.netlist, leak_spec=leak, gate=gate)
    if c.kind == "clkmux":
        # glitch-free clock mux: every bench is the mux's own (mux_tables, mux_caps,
        # mux_leakage, mux_energy), all on this one view; function = the settled behaviour
        spec = mk(inputs=ins, outputs=outs, function={o: _py(c.function[o]) for o in outs})
        return Prepared(c, spec, [], None, area, r.netlist)
    if c.kind == "block":
        # analog block: inout pins become a (held-low) input and an observed node
        io = [p for p, d in c.ports.items() if d == "inout"]
        gates = list(ins)
        if len(io) == 2:          # transmission gate A<->Y
            a, y = io
            fn = {y: f"{a} and " + " and ".join(
                p if p == "CLK" else f"not {p}" for p in gates)}
            spec = mk(inputs=(a, *gates), outputs=(y,), function=fn)
        else:                     # MOS stack: gates drive D
            spec = mk(inputs=tuple(gates), outputs=tuple(io), function={io[0]: "True"})
        return Prepared(c, None, [(spec, gates)], None, area, r.netlist)
    # sequential
    f = c.function
    clock = f.get("clocked_on") or f.get("enable") or f.get("clock_gate_clock_pin")
    clock = clock.lstrip("!")
    data = f.get("next_state") or f.get("data_in") or f.get("clock_gate_enable_pin")
    q = outs[0]
    kind = "latch_low" if c.kind == "icg" else c.kind   # ICG: latch open while CLK=0
    spec = mk(inputs=ins, outputs=outs, kind=kind, clock=clock, data=data, q=q,
              held=dict(c.held))
    caps = [(spec, [p for p in ins if p not in c.held])]
    if c.held:
        caps.append((dataclasses.replace(spec, held={}), list(c.held)))
    dq = None
    if c.kind.startswith("latch"):
        open_lvl = 1 if c.kind == "latch_high" else 0
        dq = mk(inputs=ins, outputs=(q,), function={q: data},
                held={clock: open_lvl, **c.held})
    return Prepared(c, spec, caps, dq, area, r.netlist)


# ---------------------------------------------------------------- characterisation
def icg_constraints(gate, corner: Corner, negedge: bool, en_slew: float, ck_slew: float,
                    guesses: dict | None = None, pin: str = "EN") -> dict:
    """EN setup/hold of a clock gate against its active CLK edge (s), Liberty sense: rise = EN
    rising (the gate opens: setup = GCLK's pulse within 10 % of its delay and width; hold = the
    gate stays closed), fall = EN falling.  Slews are 20-80 % (Liberty index); the bench's
    linear ramps are 0-100 %, so 1/0.6 of them.  Load on GCLK: bench.CONSTRAINT_LOAD.
    ``pin="SE"``: the test enable of lu_icgs instead (EN held 0), which the latch samples too."""
    from lugate.char import cg_bench
    key = next((k for k, (proc, temp, vdd) in cg_bench.CORNERS.items()
                if f"mos_{proc}" == corner.lib and temp == corner.temp
                and abs(vdd - corner.vdd) < 1e-9), None)
    if key is None:
        raise ValueError(f"{gate.name}: corner {corner.name} has no clock-gate bench corner "
                         f"(char.cg_bench.CORNERS: {', '.join(cg_bench.CORNERS)})")
    return cg_bench.icg_timing(gate, key, load=bench.CONSTRAINT_LOAD, ck_slew=ck_slew / 0.6,
                               negedge=negedge, en_slew=en_slew / 0.6, guesses=guesses,
                               role_en=pin)


def icg_table(gate, corner: Corner, negedge: bool, en_slews, ck_slews,
              pin: str = "EN") -> list[list[dict]]:
    """:func:`icg_constraints` over en_slews x ck_slews ([i][j]), in waves of i + j as
    bench.constraint_table: every point after the first starts each of its four EN searches
    from bench.table_guess of that search's values already found."""
    from lugate.char import cg_bench
    ni, nj = len(en_slews), len(ck_slews)
    out = [[None] * nj for _ in range(ni)]
    vals = {k: [[None] * nj for _ in range(ni)] for k, *_ in cg_bench.EN_SEARCHES}
    for w in range(ni + nj - 1):
        wave = [(i, w - i) for i in range(ni) if 0 <= w - i < nj]
        calls = [lambda i=i, j=j: icg_constraints(
            gate, corner, negedge, en_slews[i], ck_slews[j],
            {k: g for k in vals if (g := bench.table_guess(vals[k], i, j)) is not None}, pin)
            for i, j in wave]
        for (i, j), r in zip(wave, bench.parallel_calls(calls)):
            out[i][j] = r
            for k in vals:
                vals[k][i][j] = r[k]
    return out


def _ns(a) -> list:
    return np.round(np.asarray(a, float) / NS, 6).tolist()


def _check(name, what, arr):
    a = np.asarray(arr, float)
    if not np.all(np.isfinite(a)):
        raise ngspice.SimError(f"{name}: {what} has unmeasured points: {a.tolist()}")


def _when(state: dict, pins) -> str:
    return "&".join(p if state[p] else f"!{p}" for p in pins)


def characterise(p: Prepared, corner: Corner, grid: Grid, ex, constraints: bool = True,
                 energy: bool = True) -> dict:
    """All Liberty numbers of one cell at one corner; ex: a thread pool for parallel benches
    (each bench runs its decks through the ngspice slots, at most parallel.jobs() processes overall)."""
    c, spec = p.cell, p.spec
    if c.kind == "clkmux":
        return characterise_mux(p, corner, grid, ex, energy)
    slews = [s * NS for s in grid.slews]
    loads = [l * PF for l in grid.loads]
    fut = {"caps": [ex.submit(bench.pin_caps, s, corner) for s, _ in p.cap_specs]}
    if spec is not None or p.leak_spec is not None:
        fut["leak"] = ex.submit(bench.leakage, p.leak_spec or spec, corner)
    if spec is not None and energy:
        fut["energy"] = ex.submit(bench.energy, spec, corner)
    if c.kind in ("comb", "icg_pos", "icg_neg"):
        fut["comb"] = ex.submit(bench.comb_tables, spec, corner, slews, loads)
    if c.kind in ("icg_pos", "icg_neg"):
        if constraints and p.gate is not None:
            cg = [s * NS for s in grid.constraint]
            fut["icg"] = ex.submit(icg_table, p.gate, corner, c.kind == "icg_neg", cg, cg)
            te = c.function.get("test")
            if te:      # the test enable is sampled by the same latch: its own setup/hold
                fut["icg_test"] = ex.submit(icg_table, p.gate, corner, c.kind == "icg_neg",
                                            cg, cg, te)
    elif spec is not None and c.kind != "comb":     # flip-flops and latches
        sslews = [s * NS for s in grid.seq_slews]
        sloads = [l * PF for l in grid.seq_loads]
        fut["ckq"] = ex.submit(bench.clk_to_q, spec, corner, sslews, sloads)
        if p.dq_spec is not None:
            fut["dq"] = ex.submit(bench.comb_tables, p.dq_spec, corner, sslews, sloads)
        cg = [s * NS for s in grid.constraint] if constraints else []
        if cg:
            for w in ("setup", "hold"):
                for e in ("rise", "fall"):
                    fut[f"{w}_{e}"] = ex.submit(bench.constraint_table, spec, corner, w, e, cg, cg,
                                                res=grid.search_res)
            fut["mpw_hi"] = ex.submit(bench.mpw_line, spec, corner, "hi", cg, res=grid.search_res)
            if not spec.is_latch:
                fut["mpw_lo"] = ex.submit(bench.mpw_line, spec, corner, "lo", cg,
                                          res=grid.search_res)
    vdd = corner.vdd
    out = {"cell": c.name, "corner": corner.name, "area": p.area, "grid": grid.name,
           "slews": list(grid.slews if c.kind == "comb" else grid.seq_slews),
           "loads": list(grid.loads if c.kind == "comb" else grid.seq_loads),
           "constraint_index": list(grid.constraint)}
    # input capacitance (pF), mean of the rise and fall charge
    caps = {}
    for f, (_, pins) in zip(fut["caps"], p.cap_specs):
        r = f.result()
        for pin in pins:
            caps[pin] = {k: round(v / PF, 6) for k, v in r[pin].items()}
    out["caps"] = caps
    if "leak" in fut:
        rows = fut["leak"].result()
        lspec = p.leak_spec or spec
        sig = [x for x in lspec.logic_inputs]
        leak = []
        for row in rows:
            st = dict(row["state"])
            when_pins = list(sig)
            if lspec.sequential:
                st[lspec.q] = st.pop("Q")
                when_pins = [*sig, lspec.q]
            for hp, hv in lspec.held.items():      # held pins (enables) in the condition
                st[hp] = hv
                when_pins.append(hp)
            pw = row["power"] / PW
            if not pw > 0:
                raise ngspice.SimError(f"{c.name}: leakage {pw} pW in state {st}")
            leak.append({"when": _when(st, when_pins), "value": round(pw, 4)})
        if not when_pins:          # tie cells: one state, no condition
            leak = [{"when": None, "value": leak[0]["value"]}]
        out["leakage"] = leak
        out["cell_leakage"] = round(float(np.mean([x["value"] for x in leak])), 4)
    if "energy" in fut:
        en = fut["energy"].result()
        out["energy"] = {k: {kk: vv / PJ for kk, vv in v.items()} for k, v in en.items()}
        out["energy_load_pf"] = bench.ENERGY_LOAD / PF
    if "comb" in fut:
        arcs = []
        for (pin, o), t in fut["comb"].result().items():
            for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                _check(c.name, f"{pin}->{o} {k}", t[k])
            arcs.append({"pin": o, "related": pin, "sense": t["sense"], "type": "combinational",
                         **{k: _ns(t[k]) for k in ("cell_rise", "cell_fall", "rise_transition",
                                                   "fall_transition")}})
        out["arcs"] = arcs
    for key, res in (("constraints", "icg"), ("test_constraints", "icg_test")):
        if res in fut:
            out[key] = {f"{w}_{e}": [[round(r[f"{w}_{e}"] / NS, 6) for r in row]
                                     for row in fut[res].result()]
                        for w in ("setup", "hold") for e in ("rise", "fall")}
    if "ckq" in fut:
        t = fut["ckq"].result()
        for k in t:
            _check(c.name, f"clk->q {k}", t[k])
        ttype = "rising_edge" if spec.active_rise else "falling_edge"
        arcs = [{"pin": spec.q, "related": spec.clock, "sense": "non_unate", "type": ttype,
                 **{k: _ns(v) for k, v in t.items()}}]
        if "dq" in fut:
            for (pin, o), tt in fut["dq"].result().items():
                for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    _check(c.name, f"{pin}->{o} {k}", tt[k])
                arcs.append({"pin": o, "related": pin, "sense": tt["sense"],
                             "type": "combinational",
                             **{k: _ns(tt[k]) for k in ("cell_rise", "cell_fall",
                                                        "rise_transition", "fall_transition")}})
        out["arcs"] = arcs
        cons = {}
        for w in ("setup", "hold") if cg else ():
            for e in ("rise", "fall"):
                cons[f"{w}_{e}"] = [[round(r["value"] / NS, 6) for r in row]
                                    for row in fut[f"{w}_{e}"].result()]
        out["constraints"] = cons
        out["mpw"] = {k: [round(r["value"] / NS, 6) for r in fut[k].result()]
                      for k in ("mpw_hi", "mpw_lo") if fut.get(k)}
    return out


# ---------------------------------------------------------------- glitch-free clock mux
# lu_gfmux2 (cells/cg_designs.py): CLK_OUT = CLK0 while side 0 is on, CLK1 while side 1 is on;
# S reaches a side only through that side's rising-edge synchroniser (CS²FF on CLK_i, then the
# ICG latch transparent while CLK_i = 0), and a side turns on only after the other has turned
# off.  The cell has no reset, so every bench below first runs BOTH clocks for MUX_CYCLES cycles
# with S held (the cross-coupling settles within three cycles of each clock, cg_designs), parks
# both clocks low, and checks that it has settled: the unselected clock then gives one pulse of
# its own, which must not reach CLK_OUT (peak < 10 % VDD), and the last settling pulse of the
# selected clock must have reached it (peak > 50 % VDD).  Only then is anything measured, with
# the unselected clock parked low (its level does not reach CLK_OUT once its side is off:
# G_j = NOR(QB_j = 1, .) = 0).
MUX_CYCLES = 4
MUX_PERIODS = (2.0e-9, 2.6e-9)   # settling periods of CLK0 / CLK1 (not commensurate)
MUX_PHASE = 0.77e-9              # CLK1's first settling edge after CLK0's
MUX_SETTLE_LOAD = 64.8e-15       # heavier loads on CLK_OUT stretch the settling periods and phase
                                 # by load / this (x1 at ss with 0.18 pF reached 0.41 V in the
                                 # 1 ns pulse, x2 with 0.3 pF 0.46 V: "not settled")
MUX_SLEW = 0.0966e-9             # 20-80 % slew of the settling and probe edges
MUX_ENERGY_PERIOD = 2e-9         # clock period of the energy deck (bench.ENERGY_PERIOD: 5 ns,
                                 # a 69 ns deck here); the energy per cycle includes leakage x
                                 # period, as bench.energy's
MUX_CHECK = 0.10                 # settled: the unselected probe stays below 10 % VDD at CLK_OUT
                                 # (and the selected clock's last pulse passes 50 %: with 64.8 fF
                                 # x1 reached 85 % of VDD within the 1 ns pulse at ss)
MUX_STEP = 5e-12                 # max step of the delay and capacitance decks (harness: 1-2 ps);
                                 # measured on x1 at tt: 5 ps and 10 ps gave the same delays
                                 # within 0.3 ps (CLK0->CLK_OUT, 2 loads), 2 ps and 10 ps the
                                 # same pin charges within 0.2 %


def _mux_pins(sel: int) -> tuple[str, str]:
    """(selected clock, unselected clock) for S = sel."""
    return ("CLK1", "CLK0") if sel else ("CLK0", "CLK1")


def _mux_settle(vdd: float, sel: int, load: float = 0.0):
    """Waves of CLK0 / CLK1 for the settling sequence with S = sel, the probe pulse of the
    unselected clock, and the checks.  ``load`` (F, the largest on CLK_OUT in the deck) stretches
    the settling clocks above MUX_SETTLE_LOAD and sets how long CLK_OUT is given to fall before
    the probe (0.5 ns + 20 ns/pF after the last
    settling edge has ended: lu_gfmux2_x2 at ss with 23.4 fF was still at 0.51 V 0.3 ns after).  Returns (waves, t_free, checks) where t_free is the
    first time a measured edge may start and checks = [(name, kind, t_from, t_to)] (kind "lo":
    the max of CLK_OUT over the window must stay below MUX_CHECK*VDD; "hi": must exceed
    VDD/2)."""
    ck, unsel = _mux_pins(sel)
    s, pre, post = MUX_SLEW, bench.EDGE_PRE * MUX_SLEW, bench.EDGE_POST * MUX_SLEW
    waves = {}
    last = {}
    stretch = max(1.0, load / MUX_SETTLE_LOAD)
    for k, (pin, per) in enumerate(zip(("CLK0", "CLK1"), MUX_PERIODS)):
        per *= stretch
        w = bench.Wave(0, vdd)
        t0 = 0.2e-9 + pre + k * MUX_PHASE * stretch
        for n in range(MUX_CYCLES):
            r = t0 + n * per
            w.to(1, r, s).to(0, r + per / 2, s)
        waves[pin] = w
        last[pin] = (r, r + per / 2)      # 50 % points of the last settling pulse
    t_quiet = max(f for _, f in last.values()) + post + 0.5e-9 + 20e-9 * load / 1e-12
    # the unselected clock alone: one probe pulse, CLK_OUT must stay low
    r = t_quiet + pre
    waves[unsel].to(1, r, s).to(0, r + 0.8e-9, s)
    checks = [("chkhi", "hi", last[ck][0], last[ck][1]),
              ("chklo", "lo", r - pre, r + 0.8e-9 + post + 0.3e-9)]
    t_free = r + 0.8e-9 + post + 0.5e-9
    return waves, t_free, checks


def _check_meas(checks, out: str, i: int) -> tuple[list, list]:
    meas, res = [], []
    for name, _, a, b in checks:
        meas.append(f"{name}{i} max v({out.lower()}_{i}) from={a:.6e} to={b:.6e}")
        res.append(f"{name}{i}")
    return meas, res


def _check_settled(name, r, checks, i, vdd, what):
    for cn, kind, _, _ in checks:
        v = r.get(f"{cn}{i}", math.nan)
        ok = v < MUX_CHECK * vdd if kind == "lo" else v > 0.5 * vdd
        if not ok:
            raise ngspice.SimError(
                f"{name} {what}: not settled to the selected clock after {MUX_CYCLES} cycles "
                f"of each clock (CLK_OUT max {v:.3g} V, check {cn} {kind})")


def mux_tables(spec: CellSpec, corner: Corner, slews, loads, legacy: bool = False) -> dict:
    """CLK_i -> CLK_OUT delay and transition tables [slew][load] (s) with S = i, after the
    settling sequence (_mux_settle): the selected clock rises at t1 and falls at t2 with the
    driver-shaped edge of slew s; delays 50 %-50 %, transitions 20-80 %, as comb_tables.

    One transient per (S, load) settles the mux once and then gives the selected clock one
    pulse per slew, each timed for that slew and load as a row of comb_tables; the runs of one S
    share a serial deck (bench.serial), stepping at most MUX_STEP or bench.tmax's step if larger.
    ``legacy``: one deck per (S, slew), the loads as parallel instances of one transient, each
    settled on its own and timed for the largest load (at the kit grid 14 decks of up to 210 s,
    1.1 CPU-hours a corner, against 0.1 here).  Returns {(clock, "CLK_OUT"): {"sense",
    "cell_rise", ...}}."""
    if legacy:
        return _mux_tables_legacy(spec, corner, slews, loads)
    vdd = corner.vdd
    out = spec.outputs[0]
    o = f"v({out.lower()}_0)"
    jobs, keys = [], []
    for sel in (0, 1):
        ck, _ = _mux_pins(sel)
        runs = []
        for li, cl in enumerate(loads):
            waves, t_free, checks = _mux_settle(vdd, sel, cl)
            meas, res, times = [], [], []
            t = t_free
            for si, s in enumerate(slews):
                w = bench.full(s)
                settle = 0.5e-9 + 2 * w + 15e-9 * cl / 1e-12   # 15 ns per pF, as comb
                t1 = t + bench.EDGE_PRE * s
                t2 = t1 + settle
                waves[ck].to(1, t1, s).to(0, t2, s)
                for tag, tt, e in (("a", t1 - w / 2, "rise"), ("b", t2 - w / 2, "fall")):
                    for lvl, nm in ((0.5, "m"), (0.2, "l"), (0.8, "h")):
                        n = f"{tag}{nm}{si}"
                        meas.append(f"{n} when {o}={vdd * lvl:.6g} {e}=1 td={tt:.6e}")
                        res.append(n)
                times.append((t1, t2))
                t = t2 + settle
            m, rr = _check_meas(checks, out, 0)
            inst = bench.Inst(0, spec, vdd, {**waves, "S": sel}, {out: cl},
                              note=f"S={sel} {ck}->{out} load {cl:.4g}, {len(slews)} slews")
            step = max(MUX_STEP, bench.tmax(*slews, load=cl))
            runs.append({"insts": [inst], "tstop": t, "tmax": step, "meas": meas + m,
                         "results": res + rr})
            keys.append((ck, li, times, checks, sel))
        jobs.append(lambda runs=runs, sel=sel, ck=ck: bench.serial(
            spec, corner, runs, title=f"clkmux S={sel} {ck}->{out}", what=f"mux_{ck}"))
    results = [r for part in bench.parallel_calls(jobs) for r in part]
    tabs = {}
    for (ck, li, times, checks, sel), r in zip(keys, results):
        t = tabs.setdefault((ck, out), {
            "sense": "positive_unate",
            **{k: np.full((len(slews), len(loads)), np.nan)
               for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}})
        _check_settled(spec.name, r, checks, 0, vdd, f"S={sel} {ck} load {loads[li]:.4g}")
        for si, (t1, t2) in enumerate(times):
            for tag, t0, rising in (("a", t1, True), ("b", t2, False)):
                d = r.get(f"{tag}m{si}", math.nan) - t0
                sl = abs(r.get(f"{tag}h{si}", math.nan) - r.get(f"{tag}l{si}", math.nan))
                t["cell_rise" if rising else "cell_fall"][si, li] = d
                t["rise_transition" if rising else "fall_transition"][si, li] = sl
    return tabs


def _mux_tables_legacy(spec: CellSpec, corner: Corner, slews, loads) -> dict:
    """mux_tables before the serial decks (``legacy=True``)."""
    vdd = corner.vdd
    out = spec.outputs[0]
    jobs, keys = [], []
    for sel in (0, 1):
        ck, _ = _mux_pins(sel)
        for si, s in enumerate(slews):
            w = bench.full(s)
            _, t_free, checks = _mux_settle(vdd, sel, max(loads))   # waves: fresh per load below
            settle = 0.5e-9 + 2 * w + 15e-9 * max(loads) / 1e-12   # 15 ns per pF, as comb
            t1 = t_free + bench.EDGE_PRE * s
            t2 = t1 + settle
            tstop = t2 + settle
            insts, meas, res = [], [], []
            for li, cl in enumerate(loads):
                waves, _, _ = _mux_settle(vdd, sel, max(loads))
                waves[ck].to(1, t1, s).to(0, t2, s)
                insts.append(bench.Inst(li, spec, vdd, {**waves, "S": sel}, {out: cl},
                                        note=f"S={sel} {ck}->{out} slew {s:.4g} load {cl:.4g}"))
                o = f"v({out.lower()}_{li})"
                for tag, tt, e in (("a", t1 - w / 2, "rise"), ("b", t2 - w / 2, "fall")):
                    for lvl, nm in ((0.5, "m"), (0.2, "l"), (0.8, "h")):
                        n = f"{tag}{nm}{li}"
                        meas.append(f"{n} when {o}={vdd * lvl:.6g} {e}=1 td={tt:.6e}")
                        res.append(n)
                m, rr = _check_meas(checks, out, li)
                meas += m
                res += rr
            d = bench.deck(spec, corner, insts, bench._tran(tstop, MUX_STEP), meas, res,
                           title=f"clkmux S={sel} {ck}->{out} slew {s}")
            jobs.append((d, bench._path(spec, corner, f"mux_{ck}_s{si}")))
            keys.append((ck, si, t1, t2, checks, sel))
    tabs = {}
    for (ck, si, t1, t2, checks, sel), r in zip(keys, ngspice.run_many(jobs)):
        t = tabs.setdefault((ck, out), {
            "sense": "positive_unate",
            **{k: np.full((len(slews), len(loads)), np.nan)
               for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}})
        for li in range(len(loads)):
            _check_settled(spec.name, r, checks, li, vdd, f"S={sel} {ck} slew {slews[si]:.4g}")
            for tag, t0, rising in (("a", t1, True), ("b", t2, False)):
                d = r.get(f"{tag}m{li}", math.nan) - t0
                sl = abs(r.get(f"{tag}h{li}", math.nan) - r.get(f"{tag}l{li}", math.nan))
                t["cell_rise" if rising else "cell_fall"][si, li] = d
                t["rise_transition" if rising else "fall_transition"][si, li] = sl
    return tabs


def mux_caps(spec: CellSpec, corner: Corner, slew: float = bench.CAP_SLEW,
             load: float = bench.CAP_LOAD) -> dict:
    """Input capacitance per pin and edge (F), bench.pin_caps's definition (charge drawn from
    the pin's source between the 20 % and 80 % points of its own edge / 0.6 VDD, CLK_OUT
    loaded with ``load``), in the settled cell.  One deck per S: after settling, the selected
    clock gives a pulse (CLK_OUT follows), then the unselected one (CLK_OUT stays), then S
    toggles away and back with both clocks parked low (nothing is captured).  Returns
    {pin: {"rise", "fall"}}: for a clock the larger of its selected and unselected value, for S
    the larger of the two decks."""
    vdd = corner.vdd
    shape = bench.driver_shape(corner)
    out = spec.outputs[0]
    jobs, keys = [], []
    span = (bench.EDGE_PRE + bench.EDGE_POST) * slew
    gap = span + 1.0e-9 + 20e-9 * load / 1e-12
    for sel in (0, 1):
        ck, unsel = _mux_pins(sel)
        waves, t_free, checks = _mux_settle(vdd, sel, load)
        swave = bench.Wave(sel, vdd)
        t = t_free + bench.EDGE_PRE * slew
        edges = []
        for pin, wv in ((ck, waves[ck]), (unsel, waves[unsel]), ("S", swave)):
            first = 0 if pin == "S" and sel else 1      # S: away from sel and back
            wv.to(first, t, slew).to(1 - first, t + gap, slew)
            edges += [(pin, t, "rise" if first else "fall"),
                      (pin, t + gap, "fall" if first else "rise")]
            t += 2 * gap
        inst = bench.Inst(0, spec, vdd, {**waves, "S": swave}, {out: load}, note=f"caps S={sel}")
        meas, res = _check_meas(checks, out, 0)
        for k, (pin, t50, e) in enumerate(edges):
            a, b = bench.cap_window(shape, e, t50, slew)
            meas.append(f"q{k} integ i(v{pin.lower()}_0) from={a:.6e} to={b:.6e}")
            res.append(f"q{k}")
        tstop = t + bench.EDGE_POST * slew
        d = bench.deck(spec, corner, [inst], bench._tran(tstop, MUX_STEP), meas, res,
                       title=f"clkmux pin capacitance S={sel}")
        jobs.append((d, bench._path(spec, corner, f"mux_caps_s{sel}")))
        keys.append((sel, edges, checks))
    dv = (bench.CAP_HI - bench.CAP_LO) * vdd
    caps: dict = {}
    for (sel, edges, checks), r in zip(keys, ngspice.run_many(jobs)):
        _check_settled(spec.name, r, checks, 0, vdd, f"pin caps S={sel}")
        for k, (pin, _, e) in enumerate(edges):
            c = abs(r[f"q{k}"]) / dv
            caps.setdefault(pin, {}).setdefault(e, []).append(c)
    return {p: {e: max(v) for e, v in d.items()} for p, d in caps.items()}


def _gate_outputs(netlist: Path) -> set:
    """Lower-case names of the nodes that touch the drain/source of both an nmos and a pmos
    (gate outputs) in a flat extracted netlist (X<name> D G S B sg13_lv_nmos|pmos ...)."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    on = {"nmos": set(), "pmos": set()}
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 6 and f[0][0] in "Xx" and f[5].endswith(("_nmos", "_pmos")):
            on[f[5][-4:]].update((f[1].lower(), f[3].lower()))
    both = on["nmos"] & on["pmos"]
    if not both:
        raise ngspice.SimError(f"{netlist}: no gate outputs found (netlist format?)")
    return both


def mux_leakage(spec: CellSpec, corner: Corner) -> list[dict]:
    """Supply leakage in the 8 settled states (S, CLK0, CLK1), by .op as bench.leakage: one
    transient per state settles the cell with S held and parks the clocks at the state's levels
    (4 ns), its final node voltages become .nodeset values of an .op at those levels, and the
    .op must keep the written state: CLK_OUT at its function value, and every gate output
    (every internal node on both an nmos and a pmos diffusion: the state nodes among them)
    within 10 % of VDD of its value at the end of the transient.  (Series-stack nodes are left
    out: some end the transient beyond a rail, -0.17 V / 1.36 V, kicked there by coupling, and
    settle elsewhere in the .op.)  Returns [{"state", "power"} (W)]."""
    vdd = corner.vdd
    out = spec.outputs[0]
    states = [{"S": s, "CLK0": a, "CLK1": b} for s in (0, 1) for a in (0, 1) for b in (0, 1)]
    jobs, raws, ends = [], [], []
    for i, st in enumerate(states):
        waves, t_free, checks = _mux_settle(vdd, st["S"])
        t = t_free + bench.EDGE_PRE * MUX_SLEW
        for pin in ("CLK0", "CLK1"):
            if st[pin]:
                waves[pin].to(1, t, MUX_SLEW)
        tend = t + 4e-9
        inst = bench.Inst(i, spec, vdd, {**waves, "S": st["S"]}, note=str(st))
        meas, res = _check_meas(checks, out, i)
        p = bench._path(spec, corner, "mux_state_writer")
        raws.append(p.with_suffix(".raw"))
        jobs.append((bench.deck(spec, corner, [inst], f"tran 10p {tend:.4e}",
                                meas, res, post=["set filetype=ascii", f"write {raws[-1].name}"],
                                title=f"clkmux state writer {st}"), p))
        ends.append(checks)
    driven = _gate_outputs(bench.sim_netlist(spec))
    nodesets, written = [], []
    for i, (r, raw) in enumerate(zip(ngspice.run_many(jobs), raws)):
        _check_settled(spec.name, r, ends[i], i, vdd, f"leakage state {states[i]}")
        nodes = bench.instance_nodes(bench._parse_ascii_raw(raw), i)
        written.append(nodes)
        nodesets += bench._nodesets(spec, {"x." + k: v for k, v in nodes.items()}, i)
    insts = [bench.Inst(i, spec, vdd, dict(st), note=str(st)) for i, st in enumerate(states)]
    lets, res = [], []
    for i in range(len(states)):
        lets += [f"p{i} = -i(vdd_{i}) * {vdd}", f"o{i} = v({out.lower()}_{i})"]
        res += [f"p{i}", f"o{i}"]
        for k in written[i]:
            if k.lower() in driven:
                j = len([x for x in res if x.startswith(f"n{i}_")])
                lets.append(f"n{i}_{j} = v(x{i}.{k})")
                res.append(f"n{i}_{j}")
    dk = bench.deck(spec, corner, insts, "op", lets=lets, results=res, nodesets=nodesets,
                    title="clkmux leakage", template="op.sp.j2")
    r = ngspice.run_deck(dk, bench._path(spec, corner, "mux_leak_op"))
    rows = []
    for i, st in enumerate(states):
        want = int(spec.eval(out, st))
        if abs(r[f"o{i}"] - vdd * want) > 0.1 * vdd:
            raise ngspice.SimError(f"{spec.name} leakage {st}: {out}={r[f'o{i}']:.3g} V, "
                                   f"expected {want}")
        j = 0
        for k, v in written[i].items():
            if k.lower() in driven:
                got = r[f"n{i}_{j}"]
                j += 1
                if abs(got - v) > 0.1 * vdd:
                    raise ngspice.SimError(f"{spec.name} leakage {st}: node {k} {got:.3g} V "
                                           f"in the .op, {v:.3g} V after the transient")
        rows.append({"state": st, "power": r[f"p{i}"]})
    return rows


def mux_energy(spec: CellSpec, corner: Corner) -> dict:
    """Energy per clock cycle from VDD (J), settled cell, bench.energy's slew and load,
    period MUX_ENERGY_PERIOD:
    {"sel<i>": selected clock CLK_i runs (CLK_OUT follows), the other parked low;
     "unsel<i>": CLK_i runs while the other clock is selected (CLK_OUT static)}.
    One deck per S: after settling, the selected clock runs ENERGY_CYCLES+1 cycles, then the
    unselected one; the first cycle of each is left out of the average."""
    vdd, P, N, s = corner.vdd, MUX_ENERGY_PERIOD, bench.ENERGY_CYCLES, bench.ENERGY_SLEW
    out = spec.outputs[0]
    jobs, keys = [], []
    for sel in (0, 1):
        ck, unsel = _mux_pins(sel)
        waves, t_free, checks = _mux_settle(vdd, sel, bench.ENERGY_LOAD)
        t = t_free + 0.25 * P
        win = {}
        for pin in (ck, unsel):
            for k in range(N + 1):
                waves[pin].to(1, t + k * P, s).to(0, t + k * P + P / 2, s)
            a = t - 0.25 * P + P          # cycle boundaries: a quarter period before each rise
            win[pin] = (a, a + (N - 1) * P)
            t += (N + 1) * P + 0.5 * P
        inst = bench.Inst(0, spec, vdd, {**waves, "S": sel}, {out: bench.ENERGY_LOAD},
                          note=f"energy S={sel}")
        meas, res = _check_meas(checks, out, 0)
        for nm, pin in (("esel", ck), ("eunsel", unsel)):
            meas.append(f"{nm} integ i(vdd_0) from={win[pin][0]:.6e} to={win[pin][1]:.6e}")
            res.append(nm)
        d = bench.deck(spec, corner, [inst], bench._tran(t, bench.ENERGY_STEP), meas, res,
                       title=f"clkmux energy S={sel}")
        jobs.append((d, bench._path(spec, corner, f"mux_energy_s{sel}")))
        keys.append((sel, checks))
    res = {}
    for (sel, checks), r in zip(keys, ngspice.run_many(jobs)):
        _check_settled(spec.name, r, checks, 0, vdd, f"energy S={sel}")
        ck, unsel = _mux_pins(sel)
        res[f"sel{ck[-1]}"] = -r["esel"] * vdd / (N - 1)
        res[f"unsel{unsel[-1]}"] = -r["eunsel"] * vdd / (N - 1)
    return res


def characterise_mux(p: Prepared, corner: Corner, grid: Grid, ex, energy: bool = True) -> dict:
    """All Liberty numbers of the clock mux at one corner (same JSON keys as characterise;
    "energy" holds the mux's own cases, see mux_energy).  Delay tables on the combinational
    grid (grid.slews x grid.loads), as every other combinational clock path."""
    c, spec = p.cell, p.spec
    slews = [s * NS for s in grid.slews]
    loads = [l * PF for l in grid.loads]
    fut = {"caps": ex.submit(mux_caps, spec, corner), "leak": ex.submit(mux_leakage, spec, corner),
           "comb": ex.submit(mux_tables, spec, corner, slews, loads)}
    if energy:
        fut["energy"] = ex.submit(mux_energy, spec, corner)
    out = {"cell": c.name, "corner": corner.name, "area": p.area, "grid": grid.name,
           "slews": list(grid.slews), "loads": list(grid.loads),
           "constraint_index": list(grid.constraint), "settle_cycles": MUX_CYCLES}
    out["caps"] = {pin: {k: round(v / PF, 6) for k, v in d.items()}
                   for pin, d in fut["caps"].result().items()}
    leak = []
    for row in fut["leak"].result():
        pw = row["power"] / PW
        if not pw > 0:
            raise ngspice.SimError(f"{c.name}: leakage {pw} pW in state {row['state']}")
        leak.append({"when": _when(row["state"], ("CLK0", "CLK1", "S")), "value": round(pw, 4)})
    out["leakage"] = leak
    out["cell_leakage"] = round(float(np.mean([x["value"] for x in leak])), 4)
    if "energy" in fut:
        out["energy"] = {k: v / PJ for k, v in fut["energy"].result().items()}
        out["energy_load_pf"] = bench.ENERGY_LOAD / PF
    arcs = []
    for (pin, o), t in fut["comb"].result().items():
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            _check(c.name, f"{pin}->{o} {k}", t[k])
        arcs.append({"pin": o, "related": pin, "sense": t["sense"], "type": "combinational",
                     "when": "!S" if pin == "CLK0" else "S",
                     **{k: _ns(t[k]) for k in ("cell_rise", "cell_fall", "rise_transition",
                                               "fall_transition")}})
    out["arcs"] = arcs
    return out
