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
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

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
# Kit TIMING_DELAY_7x7ds1 / CONSTRAINT_4x4 indices (sg13g2_stdcell 0.1.4).
KIT_SLEWS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
KIT_CONSTRAINT = (0.0186, 0.51636, 1.263, 2.5074)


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
    "full": Grid("full", KIT_SLEWS, KIT_LOADS, KIT_SLEWS, KIT_LOADS, KIT_CONSTRAINT, 2e-12),
    # the default of `make liberty`: sequential benches are single-instance decks and the
    # constraint searches ~10 decks each, hence the smaller sequential grids
    "std": Grid("std", (0.0186, 0.0966, 0.3294, 1.263, 2.5074), (0.001, 0.0234, 0.0648, 0.18, 0.3),
                (0.0186, 0.3294, 1.263), (0.001, 0.0648, 0.18), (0.0186,), 5e-12),
    # what fits the machine today (shared, load ~30 on 8 cores): 2x2 delay tables, one
    # constraint point, 10 ps constraint resolution
    "coarse": Grid("coarse", (0.0186, 0.3294), (0.001, 0.0648), (0.0186, 0.3294), (0.001, 0.0648),
                   (0.0186,), 10e-12),
}

MAX_JOBS = 4          # at most 4 ngspice processes at once (shared machine)


def limit_cores(n: int = MAX_JOBS) -> None:
    """Make the harness believe it has n cores: ngspice.run_many / the constraint searches size
    their parallelism from ngspice.ncores(), and run_deck holds one semaphore slot per process."""
    ngspice.ncores = lambda: n
    with ngspice._lock:
        ngspice._sem = threading.BoundedSemaphore(n)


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
            # lu_gfmux2: no Liberty model yet (its timing arcs are clock-to-clock through two
            # synchronisers; not written); the cell has layout, LEF, Verilog and CDL only
            continue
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
def icg_constraints(gate, corner: Corner, negedge: bool, en_slew: float, ck_slew: float) -> dict:
    """EN setup/hold of a clock gate against its active CLK edge (s), Liberty sense: rise = EN
    rising (the gate opens: setup = GCLK's pulse within 10 % of its delay and width; hold = the
    gate stays closed), fall = EN falling.  Slews are 20-80 % (Liberty index); the bench's
    linear ramps are 0-100 %, so 1/0.6 of them.  Load on GCLK: bench.CONSTRAINT_LOAD."""
    from lugate.char import cg_bench
    key = next((k for k, (proc, temp, vdd) in cg_bench.CORNERS.items()
                if f"mos_{proc}" == corner.lib and temp == corner.temp
                and abs(vdd - corner.vdd) < 1e-9), None)
    if key is None:
        raise ValueError(f"{gate.name}: corner {corner.name} has no clock-gate bench corner "
                         f"(char.cg_bench.CORNERS: {', '.join(cg_bench.CORNERS)})")
    return cg_bench.icg_timing(gate, key, load=bench.CONSTRAINT_LOAD, ck_slew=ck_slew / 0.6,
                               negedge=negedge, en_slew=en_slew / 0.6)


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
    (each bench runs its decks through ngspice.run_many, at most MAX_JOBS processes overall)."""
    c, spec = p.cell, p.spec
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
            fut["icg"] = [[ex.submit(icg_constraints, p.gate, corner, c.kind == "icg_neg",
                                     ds * NS, cs * NS) for cs in grid.constraint]
                          for ds in grid.constraint]
    elif spec is not None and c.kind != "comb":     # flip-flops and latches
        sslews = [s * NS for s in grid.seq_slews]
        sloads = [l * PF for l in grid.seq_loads]
        fut["ckq"] = ex.submit(bench.clk_to_q, spec, corner, sslews, sloads)
        if p.dq_spec is not None:
            fut["dq"] = ex.submit(bench.comb_tables, p.dq_spec, corner, sslews, sloads)
        cg = [s * NS for s in grid.constraint] if constraints else []
        for w in ("setup", "hold"):
            for e in ("rise", "fall"):
                fut[f"{w}_{e}"] = [[ex.submit(bench.constraint, spec, corner, w, e, ds, cs,
                                              res=grid.search_res) for cs in cg] for ds in cg]
        fut["mpw_hi"] = cg and [ex.submit(bench.min_pulse_width, spec, corner, "hi", cs,
                                   res=grid.search_res) for cs in cg]
        if not spec.is_latch and cg:
            fut["mpw_lo"] = [ex.submit(bench.min_pulse_width, spec, corner, "lo", cs,
                                       res=grid.search_res) for cs in cg]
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
    if "icg" in fut:
        out["constraints"] = {f"{w}_{e}": [[round(f.result()[f"{w}_{e}"] / NS, 6) for f in row]
                                           for row in fut["icg"]]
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
                cons[f"{w}_{e}"] = [[round(f.result()["value"] / NS, 6) for f in row]
                                    for row in fut[f"{w}_{e}"]]
        out["constraints"] = cons
        out["mpw"] = {k: [round(f.result()["value"] / NS, 6) for f in fut[k]]
                      for k in ("mpw_hi", "mpw_lo") if fut.get(k)}
    return out
