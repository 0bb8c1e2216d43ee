"""Liberty view: one file per corner, every number from our own ngspice runs on extracted cells.

    python -m lugate.views.liberty --out build/lib/liberty            # all cells, ff/tt/ss
    python -m lugate.views.liberty --cells lu_inv_x1 --corners tt --grid coarse --out /tmp/x

Pipeline: liberty_char.cell_list() (every fixed cell, from its spec) -> prepare() (PCell -> GDS
+ CDL -> kpex 2.5D CC, LVS checked) -> characterise() per cell and corner (harness benches,
all cell x corner jobs in flight together, at most LUGATE_JOBS (nproc) ngspice processes) -> JSON per cell and
corner under <work>/char/ -> jinja2 template views/templates/liberty.lib.j2 -> <out>/<stem>.lib,
with the record of what the numbers were made from (code, kit, tools, each cell's GDS and CDL,
each cell group's text) as comment lines at the top; ``--check LIB_DIR`` names whatever of it
has changed since (check_inputs).  A file is only ever written whole, by one run: there is no
splicing of cells from other runs.

Units: ns, pF, pW, pJ (kit Liberty units).  Table conventions: kit thresholds (delay 50 %,
slew 20-80 %, slew_derate 1); setup/hold tables index_1 = data transition, index_2 = clock
transition.  Internal power is scalar (one bench point: input slew 0.0966 ns, 1 fF load):
combinational, per input: (energy per input cycle - C_load*VDD^2) / 2 for each output edge;
sequential: clock pin = energy per clock cycle with D constant (D=0), split over both clock
edges; Q (related to the clock) = extra energy per cycle when D toggles every cycle, split over
Q rise and fall (can be negative: some internal nodes toggle less when D moves with Q).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

from lugate import parallel
from lugate.cells import seq_designs
from lugate.views import liberty_char as lc

REPO = Path(__file__).resolve().parents[3]
TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(Path(__file__).parent / "templates")),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
COMMIT_LIMIT = 1_000_000          # bytes: copy a Liberty file into the repo only below this


def _f(x: float) -> str:
    return f"{x:.6g}"


def _row(vals) -> str:
    return '"' + ", ".join(_f(v) for v in vals) + '"'


class Templates:
    """lu_table_template groups, one per distinct index set (named after their size)."""

    def __init__(self):
        self.items: dict = {}

    def delay(self, slews, loads) -> str:
        name = f"delay_{len(slews)}x{len(loads)}"
        self.items.setdefault(name, dict(kind="lu_table_template", name=name,
                                         variables=["input_net_transition",
                                                    "total_output_net_capacitance"],
                                         indices=[", ".join(map(_f, slews)),
                                                  ", ".join(map(_f, loads))]))
        return name

    def constraint(self, ix) -> str:
        name = f"constraint_{len(ix)}x{len(ix)}"
        self.items.setdefault(name, dict(kind="lu_table_template", name=name,
                                         variables=["constrained_pin_transition",
                                                    "related_pin_transition"],
                                         indices=[", ".join(map(_f, ix))] * 2))
        return name

    def mpw(self, ix) -> str:
        name = f"mpw_constraint_{len(ix)}"
        self.items.setdefault(name, dict(kind="lu_table_template", name=name,
                                         variables=["related_pin_transition"],
                                         indices=[", ".join(map(_f, ix))]))
        return name


def _delay_tables(arc, tpl: Templates, slews, loads) -> list:
    name = tpl.delay(slews, loads)
    idx = [", ".join(map(_f, slews)), ", ".join(map(_f, loads))]
    return [dict(what=k, template=name, indices=idx, rows=[_row(r) for r in arc[k]])
            for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]


def _cap(pin_caps: dict, pin: str) -> dict:
    c = pin_caps.get(pin)
    if c is None:
        return dict(cap=None, cap_rise=None, cap_fall=None)
    return dict(cap=_f((c["rise"] + c["fall"]) / 2), cap_rise=_f(c["rise"]), cap_fall=_f(c["fall"]))


def cell_view(c: lc.LibCell, d: dict, vdd: float, tpl: Templates) -> dict:
    """Template data of one cell from its characterisation dict."""
    reason = seq_designs.DONT_USE.get(c.name)
    view = dict(name=c.name, area=_f(d["area"]), dont_use=c.kind == "block" or reason is not None,
                icg=None, comment=f"dont_use: {reason}" if reason else None,
                leakage=None, leakage_states=[], ff=None, latch=None, statetable=None, pins=[])
    if "leakage" in d:
        view["leakage"] = _f(d["cell_leakage"])
        view["leakage_states"] = [dict(when=l["when"], value=_f(l["value"])) for l in d["leakage"]]
    pins = {p: dict(name=p, direction=dr, attrs=[], timing=[], power=[], **_cap(d["caps"], p))
            for p, dr in c.ports.items()}
    slews, loads = d["slews"], d["loads"]
    eload = d.get("energy_load_pf", 0.0)
    if c.kind == "comb":
        for o, fn in c.function.items():
            pins[o]["attrs"].append(f'function : "{fn}"')
            if o in c.three_state:
                pins[o]["attrs"].append(f'three_state : "{c.three_state[o]}"')
        for a in d["arcs"]:
            pins[a["pin"]]["timing"].append(dict(related=a["related"], sense=a["sense"],
                                                 type=a["type"], when=None,
                                                 tables=_delay_tables(a, tpl, slews, loads)))
        for pin, e in d.get("energy", {}).items():
            internal = e["vdd_energy"] - eload * vdd ** 2
            for o in c.function:
                pins[o]["power"].append(dict(related=pin, rise=_f(internal / 2),
                                             fall=_f(internal / 2)))
    elif c.kind == "tie":
        for o, fn in c.function.items():
            pins[o]["attrs"].append(f'function : "{fn}"')
    elif c.kind in ("icg_pos", "icg_neg"):
        _icg_view(c, d, view, pins, tpl, slews, loads, vdd, eload)
    elif c.kind in ("dff_pos", "latch_high", "latch_low"):
        _seq_view(c, d, view, pins, tpl, slews, loads, vdd, eload)
    elif c.kind == "clkmux":
        _mux_view(c, d, view, pins, tpl, slews, loads, vdd, eload)
    view["pins"] = list(pins.values())
    return view


def _setup_hold(pin: dict, clock: str, edge: str, cons: dict, cix, tpl: Templates) -> None:
    """setup_/hold_<edge> timing groups on ``pin`` against ``clock``: rise/fall constraint
    tables ``cons["setup_rise"]`` ... indexed by data (index_1) and clock (index_2) slews."""
    ctpl = tpl.constraint(cix)
    cidx = [", ".join(map(_f, cix))] * 2
    for w in ("setup", "hold"):
        pin["timing"].append(dict(
            related=clock, sense=None, type=f"{w}_{edge}", when=None,
            tables=[dict(what=f"{e}_constraint", template=ctpl, indices=cidx,
                         rows=[_row(r) for r in cons[f"{w}_{e}"]]) for e in ("rise", "fall")]))


def _seq_view(c, d, view, pins, tpl, slews, loads, vdd, eload):
    """Flip-flop / latch: ff or latch group, clock->Q (and latch D->Q) arcs, setup/hold on the
    data pin, min_pulse_width on the clock, clock and Q internal power."""
    f = c.function
    q = next(p for p, dr in c.ports.items() if dr == "output")
    iq, iqn = f.get("ff") or f.get("latch") or ("IQ", "IQN")
    clock = (f.get("clocked_on") or f.get("enable")).lstrip("!")
    data = f.get("next_state") or f.get("data_in")
    active_rise = c.kind in ("dff_pos", "latch_high")
    if c.kind == "dff_pos":
        view["ff"] = dict(iq=iq, iqn=iqn, clocked_on=f["clocked_on"],
                          next_state=f["next_state"], clear_expr=f.get("clear"))
        capture = "rising"
    elif c.kind in ("latch_high", "latch_low"):
        view["latch"] = dict(iq=iq, iqn=iqn, enable=f["enable"], data_in=f["data_in"],
                             clear_expr=f.get("clear"))
        capture = "falling" if active_rise else "rising"   # the closing edge
    pins[q]["attrs"].append(f'function : "{f.get(q, iq)}"')
    pins[clock]["attrs"].append("clock : true")
    cons = d["constraints"]
    cix = d["constraint_index"]
    if not cons:                # not characterised at this corner (see the file's comment)
        _seq_arcs_power(c, d, pins, tpl, slews, loads, vdd, eload, q, clock)
        return
    _setup_hold(pins[data], clock, capture, cons, cix, tpl)
    cidx = [", ".join(map(_f, cix))] * 2
    mtpl = tpl.mpw(cix)
    mp = d["mpw"]
    # rise_constraint = width of the high pulse, fall_constraint = of the low pulse
    hi_key, lo_key = ("mpw_hi", "mpw_lo") if active_rise else ("mpw_lo", "mpw_hi")
    mt = [dict(what=w, template=mtpl, indices=[cidx[0]], rows=[_row(mp[k])])
          for w, k in (("rise_constraint", hi_key), ("fall_constraint", lo_key)) if k in mp]
    pins[clock]["timing"].append(dict(related=clock, sense=None, type="min_pulse_width",
                                      when=None, tables=mt))
    _seq_arcs_power(c, d, pins, tpl, slews, loads, vdd, eload, q, clock)


def _seq_arcs_power(c, d, pins, tpl, slews, loads, vdd, eload, q, clock):
    for a in d["arcs"]:
        pins[a["pin"]]["timing"].append(dict(related=a["related"], sense=a["sense"],
                                             type=a["type"], when=None,
                                             tables=_delay_tables(a, tpl, slews, loads)))
    en = d.get("energy", {})
    if "idle" in en:
        idle = en["idle"]["vdd_energy"]
        pins[clock]["power"].append(dict(related=None, rise=_f(idle / 2), fall=_f(idle / 2)))
        if "toggle" in en:
            # one Q transition per cycle; the load takes C*VDD^2 per rise+fall pair
            extra = en["toggle"]["vdd_energy"] - idle - eload * vdd ** 2 / 2
            pins[q]["power"].append(dict(related=clock, rise=_f(extra), fall=_f(extra)))


def _icg_view(c, d, view, pins, tpl, slews, loads, vdd, eload):
    """Clock gate: clock_gating_integrated_cell, clock_gate_* pins, statetable, CLK->GCLK arcs
    (enable on), clock pin power, setup/hold of the enable against the active clock edge
    (liberty_char.icg_constraints) where characterised at this corner."""
    f = c.function
    clk, en, gclk = f["clock"], f["enable"], f["out"]
    te = f.get("test")
    pos = c.kind == "icg_pos"
    view["icg"] = "latch_posedge" if pos else "latch_negedge"
    if te:
        view["icg"] += "_precontrol"
        pins[te]["attrs"].append("clock_gate_test_pin : true")
    # int_GATE: the latched enable; transparent while CLK=0 (posedge) / CLK=1 (negedge)
    ins = f"{clk} {en}" + (f" {te}" if te else "")
    if pos:
        rows = (["L L L : - : L", "L H - : - : H", "L - H : - : H", "H - - : - : N"] if te else
                ["L L : - : L", "L H : - : H", "H - : - : N"])
    else:
        rows = (["H L L : - : L", "H H - : - : H", "H - H : - : H", "L - - : - : N"] if te else
                ["H L : - : L", "H H : - : H", "L - : - : N"])
    view["statetable"] = dict(inputs=ins, node="int_GATE", table=" , ".join(rows))
    pins[clk]["attrs"] += ["clock : true", "clock_gate_clock_pin : true"]
    pins[en]["attrs"].append("clock_gate_enable_pin : true")
    sf = f"{clk} & int_GATE" if pos else f"{clk} | !int_GATE"
    pins[gclk]["attrs"] += ["clock_gate_out_pin : true", f'state_function : "{sf}"']
    for a in d["arcs"]:
        pins[a["pin"]]["timing"].append(dict(related=a["related"], sense=a["sense"],
                                             type=a["type"], when=None,
                                             tables=_delay_tables(a, tpl, slews, loads)))
    if d.get("constraints"):
        _setup_hold(pins[en], clk, "rising" if pos else "falling", d["constraints"],
                    d["constraint_index"], tpl)
        if te:          # the test enable goes into the same latch: it is sampled as EN is
            if not d.get("test_constraints"):
                raise ValueError(f"{c.name}: {te} is sampled by the enable latch but has no "
                                 f"setup/hold characterised")
            _setup_hold(pins[te], clk, "rising" if pos else "falling", d["test_constraints"],
                        d["constraint_index"], tpl)
    e = d.get("energy", {}).get(clk)
    if e:
        internal = e["vdd_energy"] - eload * vdd ** 2
        pins[gclk]["power"].append(dict(related=clk, rise=_f(internal / 2), fall=_f(internal / 2)))


MUX_COMMENT = (
    "Glitch-free 2:1 clock mux: CLK_OUT = CLK0 while S = 0, CLK1 while S = 1, once settled. "
    "S is not a combinational input: each side samples it (through the cross-coupling) with a "
    "two-stage synchroniser on its own clock (rising-edge CS2FF, then a latch transparent while "
    "that clock is low), so a change of S reaches CLK_OUT only after edges of BOTH clocks (the "
    "old side turns off, then the new one turns on; the issue-5 mux bench, char/cg_bench.py, "
    "requires it within 2 cycles of the old clock + 3 of the new) and never while a clock is "
    "stopped. No reset: after power-up both clocks must run a few cycles with S held. "
    "Modelled: CLK0 -> CLK_OUT (when !S) and CLK1 -> CLK_OUT (when S), measured in the settled "
    "cell (both clocks run {cycles} cycles with S held, then the unselected clock is parked low "
    "and checked not to reach CLK_OUT); capacitance of every input; leakage in the 8 settled "
    "states; internal power per cycle of the selected clock (CLK_OUT toggles) and of the "
    "unselected clock (its synchroniser only). "
    "Not modelled: S has no timing arcs. S is asynchronous by design (its time against a clock "
    "edge decides in which cycle a side switches, which the synchronisers are there to absorb), "
    "a setup/hold check against CLK0/CLK1 would flag every asynchronous S, and the harness's "
    "constraint criterion (push-out of an output's clock-to-Q) has no output here: the sampled "
    "value stays inside the cell for one more clock phase. The switch latency is not a Liberty "
    "arc. dont_use: the function describes the settled mux only; synthesis must not map logic "
    "multiplexers onto this cell; instantiate it by hand.")


def _mux_view(c, d, view, pins, tpl, slews, loads, vdd, eload):
    """Glitch-free clock mux (liberty_char.characterise_mux): see MUX_COMMENT."""
    view["dont_use"] = True
    view["comment"] = MUX_COMMENT.format(cycles=d.get("settle_cycles", lc.MUX_CYCLES))
    for o, fn in c.function.items():
        pins[o]["attrs"].append(f'function : "{fn}"')
    for ck in ("CLK0", "CLK1"):
        pins[ck]["attrs"].append("clock : true")
    for a in d["arcs"]:
        pins[a["pin"]]["timing"].append(dict(related=a["related"], sense=a["sense"],
                                             type=a["type"], when=a["when"],
                                             tables=_delay_tables(a, tpl, slews, loads)))
    e = d.get("energy", {})
    out = next(iter(c.function))
    for i, when in (("0", "!S"), ("1", "S")):
        if f"sel{i}" in e:
            internal = e[f"sel{i}"] - eload * vdd ** 2
            pins[out]["power"].append(dict(related=f"CLK{i}", when=when, rise=_f(internal / 2),
                                           fall=_f(internal / 2)))
        if f"unsel{i}" in e:
            # CLK_i toggling while the other clock is selected: an input-pin power
            pins[f"CLK{i}"]["power"].append(dict(related=None, when="S" if i == "0" else "!S",
                                                 rise=_f(e[f"unsel{i}"] / 2),
                                                 fall=_f(e[f"unsel{i}"] / 2)))


def table_range(chars: dict) -> tuple[float, float]:
    """(default_max_transition ns, max_capacitance pF) of a file: the smallest last index of
    any of its tables (delay and transition: slew and load; setup, hold and min_pulse_width:
    slew).  STA extrapolates past a table's last index, where nothing was simulated; these
    limits keep every cell inside its tables."""
    slews, loads = [], []
    for d in chars.values():
        if d.get("arcs"):
            slews.append(max(d["slews"]))
            loads.append(max(d["loads"]))
        if d.get("constraints") or d.get("mpw"):
            slews.append(max(d["constraint_index"]))
    if not slews or not loads:
        raise ValueError("no delay table characterised: the file has no range to state")
    return min(slews), min(loads)


def render(corner_key: str, chars: dict, cell_list, inputs: str) -> str:
    corner, stem = lc.CORNERS[corner_key]
    max_tr, max_cap = table_range(chars)
    tpl = Templates()
    views = [cell_view(c, chars[c.name], corner.vdd, tpl) for c in cell_list if c.name in chars]
    any_d = next(iter(chars.values()))
    lib = dict(name=stem, temp=_f(corner.temp), vdd=_f(corner.vdd),
               comment=f"lugate cells, {corner.lib} {corner.temp:g} C {corner.vdd:g} V; "
                       f"kpex 2.5D CC extraction, ngspice, grid {any_d['grid']}; sequential "
                       f"constraints: {'yes' if any(d.get('constraints') for d in chars.values()) else 'not characterised at this corner'}; "
                       f"internal power: {'yes' if any('energy' in d for d in chars.values()) else 'not characterised at this corner'}",
               max_transition=_f(max_tr), max_capacitance=_f(max_cap),
               templates=list(tpl.items.values()))
    missing = [c.name for c in cell_list if c.name not in chars]
    header = f"generated by lugate.views.liberty from {inputs}" + (
        f"; NOT CHARACTERISED (left out): {' '.join(missing)}" if missing else "")
    return TEMPLATES.get_template("liberty.lib.j2").render(header=header, lib=lib, cells=views)


def run(out: Path, work: Path, corners, cell_names=None, grid="full", jobs=None,
        log=print, constraint_corners=None, energy_corners=None) -> dict:
    """Characterise and write; returns {corner: path}."""
    lc.limit_cores(jobs)
    grid_ = lc.GRIDS[grid]
    cl = [c for c in lc.cell_list() if not cell_names or c.name in cell_names]
    if cell_names and len(cl) != len(set(cell_names)):
        raise SystemExit(f"unknown cells: {set(cell_names) - {c.name for c in cl}}")
    t0 = time.time()
    prepared, files = _build_extract(cl, work, jobs, log, t0)
    chars = {k: {} for k in corners}
    t1 = time.time()
    _characterise_all(prepared, corners, work, grid_, log, chars, constraint_corners,
                      energy_corners)
    return _write(out, corners, chars, cl, grid, log, t0, t1, files)


def _build_extract(cl, work, jobs, log, t0):
    import multiprocessing as mp
    from concurrent.futures import ProcessPoolExecutor
    with ProcessPoolExecutor(max_workers=parallel.jobs(jobs), mp_context=mp.get_context("spawn")) as px:
        files = list(px.map(lc.write_one, [str(work)] * len(cl), [c.family for c in cl],
                            [c.name for c in cl], [c.params for c in cl]))
    log(f"built {len(cl)} cells in {time.time() - t0:.1f} s", flush=True)
    with ThreadPoolExecutor(max_workers=parallel.jobs(jobs)) as ex:      # kpex runs
        prepared = list(ex.map(lambda cf: lc.prepare(cf[0], work, cf[1]), zip(cl, files)))
    log(f"built + extracted {len(prepared)} cells in {time.time() - t0:.1f} s", flush=True)
    return prepared, {c.name: f for c, f in zip(cl, files)}


def _characterise_all(prepared, corners, work, grid_, log, chars, constraint_corners,
                      energy_corners):
    # every (cell, corner) in flight at once: these threads only wait (on each other's futures
    # and on the ngspice slots, lugate.parallel.jobs() of them, which cap the processes)
    t1 = time.time()
    failed = []
    with ThreadPoolExecutor(max_workers=256) as ex, \
            ThreadPoolExecutor(max_workers=max(1, len(prepared) * len(corners))) as top:
        futs = {}
        long_first = sorted(prepared, key=lambda p: p.cell.kind in ("comb", "tie", "fill", "block"))
        for k in corners:
            for p in long_first:
                futs[(k, p.cell.name)] = top.submit(
                    lc.characterise, p, lc.CORNERS[k][0], grid_, ex,
                    constraint_corners is None or k in constraint_corners,
                    energy_corners is None or k in energy_corners)
        from concurrent.futures import as_completed
        keys = {f: kn for kn, f in futs.items()}
        for f in as_completed(keys):
            k, n = keys[f]
            try:
                d = f.result()
            except Exception as e:       # keep the other cells going; fail at the end
                failed.append((k, n, f"{type(e).__name__}: {e}"))
                log(f"{k} {n} FAILED: {e}", flush=True)
                continue
            chars[k][n] = d
            jd = work / "char" / k      # each cell's numbers, for reading (nothing reads them back)
            jd.mkdir(parents=True, exist_ok=True)
            (jd / f"{n}.json").write_text(json.dumps(d, indent=1))
            log(f"{k} {n} done at {time.time() - t1:.0f} s", flush=True)
    chars["__failed__"] = failed


def _write(out, corners, chars, cl, grid, log, t0, t1, files):
    failed = chars.pop("__failed__", [])
    paths = {}
    out.mkdir(parents=True, exist_ok=True)
    code = code_inputs()
    for k in corners:
        text = render(k, chars[k], cl, f"{len(chars[k])} cells, grid {grid}, kpex 2.5D CC")
        p = out / f"{lc.CORNERS[k][1]}.lib"
        parallel.update(p, with_inputs(text, code, files))
        paths[k] = p
    log(f"characterised in {time.time() - t1:.1f} s; total {time.time() - t0:.1f} s", flush=True)
    if failed:   # the files are written without these cells (their header lists them)
        raise SystemExit("characterisation failed:\n" + "\n".join(map(str, failed)))
    return paths


# ------------------------------------------------------------------ what a file was made from
# A file's numbers depend on the cells (their GDS and reference CDL, which the run extracts),
# on the code that simulates and writes them, on the kit's models and on the tools.  The
# generator records all of these, and a digest of each cell group it wrote, as comment lines
# after its first line; check_inputs() recomputes them, so that a committed file whose cells,
# code, kit, tools or text changed since it was written is named, without simulating anything.
# lugate.geom is left out of the code: it only draws, and what it draws is the GDS.
KIT_INPUTS = ("libs.tech/ngspice", "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
_INPUT = re.compile(r"^/\* input (\S+) (\S+) \*/$", re.M)
_CELL = re.compile(r"^/\* cell (\S+) gds (\S+) cdl (\S+) text (\S+) \*/$", re.M)


def _sha(data: bytes) -> str:
    return hashlib.sha256(data).hexdigest()[:16]


def _tree_sha(path: Path) -> str:
    """Digest of a file, or of every file under a folder (names and contents)."""
    if path.is_file():
        return _sha(path.read_bytes())
    h = hashlib.sha256()
    for f in sorted(x for x in path.rglob("*") if x.is_file()):
        h.update(str(f.relative_to(path)).encode() + b"\0" + hashlib.sha256(f.read_bytes()).digest())
    return h.hexdigest()[:16]


def _ngspice_version() -> str:
    import subprocess
    out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-(\S+)", out)
    if not m:
        raise RuntimeError(f"ngspice -v: no version in {out[:200]!r}")
    return m.group(1)


def code_inputs(paths=None) -> dict:
    """{name: digest or version}: the text of every lugate module this process has imported
    (``paths``: these files, relative to the folder holding lugate/, instead), lugate/geom
    left out; the deck and Liberty templates; the kit's ngspice folder (models, OSDI,
    .spiceinit) and its standard-cell netlist (the input driver's shape); the kpex and ngspice
    versions."""
    import lugate
    from lugate.flows import extract as ex
    from lugate.flows import ngspice
    top = Path(lugate.__file__).resolve().parent.parent          # the folder holding lugate/
    if paths is None:
        files = {Path(m.__file__).resolve() for m in list(sys.modules.values())
                 if getattr(m, "__file__", None)}
        paths = [f.relative_to(top).as_posix() for f in files
                 if f.is_relative_to(top / "lugate") and not f.is_relative_to(top / "lugate" / "geom")]
    out = {}
    for rel in sorted(paths):
        out[rel] = _tree_sha(top / rel) if (top / rel).is_file() else "missing"
    for t in sorted((top / "lugate" / "char" / "templates").glob("*.j2")) + [
            top / "lugate" / "views" / "templates" / "liberty.lib.j2"]:
        out[t.relative_to(top).as_posix()] = _tree_sha(t)
    for k in KIT_INPUTS:
        out[f"kit:{k}"] = _tree_sha(ngspice.kit_root() / k)
    out["tool:kpex"] = ex._kpex_version()
    out["tool:ngspice"] = _ngspice_version()
    return out


def with_inputs(text: str, code: dict, files: dict) -> str:
    """``text`` (a rendered file) with the inputs record after its first line: one
    ``/* input NAME DIGEST */`` per entry of ``code``, and per cell group one
    ``/* cell NAME gds D cdl D text D */`` (its GDS and CDL as ``files`` {cell: (gds, cdl)}
    give them, and the group's text as written)."""
    lines = [f"/* input {n} {v} */" for n, v in code.items()]
    for name, (a, b) in _groups(text, "cell").items():
        gds, cdl = (_tree_sha(Path(f)) for f in files[name])
        lines.append(f"/* cell {name} gds {gds} cdl {cdl} text {_sha(text[a:b].encode())} */")
    first, rest = text.split("\n", 1)
    return "\n".join([first, *lines, rest])


_DRAWN: dict = {}


def _drawn(c: lc.LibCell, build: Path) -> tuple[str, str]:
    """(GDS digest, CDL digest) of the cell drawn afresh into ``build``, once per process (the
    three files of a check name the same cells)."""
    key = (c.name, build.resolve())
    if key not in _DRAWN:
        _DRAWN[key] = tuple(_tree_sha(Path(f)) for f in lc.write_one(str(build), c.family, c.name,
                                                                      c.params))
    return _DRAWN[key]


def check_inputs(path: Path, build: Path) -> list[str]:
    """What has changed since the file at ``path`` was written: each code, template, kit or
    tool input whose digest or version is not today's; each cell whose GDS or CDL (drawn afresh
    into ``build``) is not the one characterised; each cell group whose text is not what the
    generator wrote; each cell missing from the record, the file or the library.  [] when
    nothing has.  A file without an inputs record is reported."""
    path = Path(path)
    text = path.read_text()
    code = dict(_INPUT.findall(text))
    cells = {m[0]: m[1:] for m in _CELL.findall(text)}
    if not code or not cells:
        return [f"{path.name}: no inputs record (/* input ... */ and /* cell ... */ lines)"]
    now = code_inputs([n for n in code if n.endswith(".py")])
    bad = [f"{path.name}: input {n} was {code.get(n, 'not recorded')}, is "
           f"{now.get(n, 'not an input now')}" for n in sorted(set(code) | set(now))
           if code.get(n) != now.get(n)]
    groups = _groups(text, "cell")
    known = {c.name: c for c in lc.cell_list()}
    for name in sorted(set(groups) | set(cells) | set(known)):
        where = [w for w, d in (("inputs record", cells), ("file", groups),
                                ("library (views.catalog)", known)) if name not in d]
        if where:
            bad.append(f"{path.name}: cell {name} is not in the {' nor the '.join(where)}")
            continue
        g, d = _drawn(known[name], Path(build))
        a, b = groups[name]
        for what, was, is_ in zip(("GDS", "CDL", "text"), cells[name],
                                  (g, d, _sha(text[a:b].encode()))):
            if was != is_:
                bad.append(f"{path.name}: cell {name}: {what} changed since the file was "
                           f"written (recorded {was}, now {is_})")
    return bad


# ------------------------------------------------------------------ entry-by-entry comparison
# the attributes that tell a timing / power group from its siblings
_KEYS = {"timing": ("related_pin", "timing_type", "when"),
         "internal_power": ("related_pin", "when", "related_pg_pin"),
         "leakage_power": ("when",)}


def entries(group, path: str = "") -> dict:
    """{path: value text} of every attribute of a liberty-parser group and its subgroups; a
    timing, internal_power or leakage_power group is named by its key attributes (_KEYS)."""
    attrs = {a.name: a.value for a in group.attributes}
    key = ",".join(str(attrs.get(k) or "").strip('"') for k in _KEYS.get(group.group_name, ()))
    args = ",".join(str(x).strip('"') for x in group.args)
    here = f"{path}/{group.group_name}({args}{';' + key if key else ''})"
    out = {}
    for a in group.attributes:
        v = a.value
        out[f"{here}/{a.name}"] = " ".join(map(str, v)) if isinstance(v, list) else str(v)
    for g in group.groups:
        for k, v in entries(g, here).items():
            n = 2
            while k in out:                     # same-named siblings: numbered in file order
                k = f"{k.rsplit('#', 1)[0]}#{n}"
                n += 1
            out[k] = v
    return out


_NUM = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def differences(old: str, new: str, cells=None, rel: float = 0.0, abs_: float = 0.0) -> list[str]:
    """The entries of the cell groups (``cells``, default every cell of either text) that
    differ between two Liberty texts, each as ``path: old vs new``.  A number differs when it is
    off by more than ``rel`` times the larger magnitude and more than ``abs_`` (both 0: when it
    is not equal); any other text when it is not the same."""
    from liberty.parser import parse_liberty
    libs = [{str(c.args[0]).strip('"'): c for c in parse_liberty(t).get_groups("cell")}
            for t in (old, new)]
    off = lambda x, y: abs(x - y) > max(rel * max(abs(x), abs(y)), abs_)
    out = []
    for name in sorted(cells or set(libs[0]) | set(libs[1])):
        if name not in libs[0] or name not in libs[1]:
            out.append(f"cell({name}): not in the {'old' if name not in libs[0] else 'new'} text")
            continue
        a, b = entries(libs[0][name]), entries(libs[1][name])
        for k in sorted(set(a) | set(b)):
            va, vb = a.get(k), b.get(k)
            na, nb = _NUM.findall(va or ""), _NUM.findall(vb or "")
            if (va is None or vb is None or _NUM.sub("#", va) != _NUM.sub("#", vb)
                    or any(off(float(x), float(y)) for x, y in zip(na, nb))):
                out.append(f"{k}: {va or 'absent'} vs {vb or 'absent'}")
    return out


def _groups(text: str, kind: str) -> dict:
    """{name: (start, end)} of the library-level ``kind (name) { ... }`` groups in ``text``, from
    the keyword to the closing brace (the blank lines between groups belong to none)."""
    out, depth, i = {}, 0, 0
    head = re.compile(rf"\s*({kind})\s*\(\s*([^)\s]+)\s*\)\s*\{{")
    while i < len(text):
        ch = text[i]
        if ch == "/" and text.startswith("/*", i):
            i = text.index("*/", i) + 2
            continue
        if ch == '"':
            i = text.index('"', i + 1) + 1
            continue
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
        elif depth == 1 and (ch == "\n"):
            m = head.match(text, i + 1)
            if m:
                start, j, d = m.start(1), m.end(), 1
                while d:
                    d += {"{": 1, "}": -1}.get(text[j], 0)
                    j += 1
                out[m.group(2)] = (start, j)
                i = j
                continue
        i += 1
    return out


def summary(lib_dir: Path) -> str:
    """Markdown table of the committed files: per cell area, leakage at each corner, and at
    tt the first arc's cell_rise/cell_fall at the grid point nearest 0.0966 ns / 0.0234 pF."""
    import numpy as np
    from lugate.char import liberty as kl
    libs = {k: kl.load.__wrapped__(str((lib_dir / f"{lc.CORNERS[k][1]}.lib").resolve()))
            for k in lc.CORNERS}
    rows = ["| cell | area µm² | leak ff −40 °C pW | leak tt 27 °C pW | leak ss 125 °C pW "
            "| tt arc | slew ns | load pF | rise ns | fall ns | tt setup r/f ns | tt hold r/f ns |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for c in libs["tt"].get_groups("cell"):
        name = str(c.args[0]).strip('"')
        lk = []
        for k in lc.CORNERS:
            try:
                v = kl.cell(libs[k], name)["cell_leakage_power"]
            except KeyError:
                lk.append("not characterised")
                continue
            lk.append("–" if v is None else f"{float(v):.1f}")
        arc, cons = ["–"] * 5, ["–", "–"]
        for p in c.get_groups("pin"):
            for t in p.get_groups("timing"):
                tt = str(t["timing_type"])
                g = {x.group_name: x for x in t.groups}
                if "cell_rise" in g and arc[0] == "–":
                    i1 = np.array(g["cell_rise"].get_array("index_1")).ravel()
                    i2 = np.array(g["cell_rise"].get_array("index_2")).ravel()
                    a, b = int(np.argmin(abs(i1 - 0.0966))), int(np.argmin(abs(i2 - 0.0234)))
                    r = np.array(g["cell_rise"].get_array("values"))[a, b]
                    f = np.array(g["cell_fall"].get_array("values"))[a, b]
                    arc = [f"{str(t['related_pin']).strip(chr(34))}→{str(p.args[0])}", f"{i1[a]:g}",
                           f"{i2[b]:g}", f"{r:.4f}", f"{f:.4f}"]
                for j, w in enumerate(("setup", "hold")):
                    if tt.startswith(w):
                        vr = np.array(g["rise_constraint"].get_array("values")).ravel()[0]
                        vf = np.array(g["fall_constraint"].get_array("values")).ravel()[0]
                        cons[j] = f"{vr:.3f} / {vf:.3f}"
        rows.append(f"| {name} | {float(c['area']):.2f} | " + " | ".join(lk) + " | "
                    + " | ".join(arc) + " | " + " | ".join(cons) + " |")
    return "\n".join(rows) + "\n"


def mux_summary(lib_dir: Path) -> str:
    """Markdown table of the clock-mux cells (lu_gfmux2_*) in the three files of ``lib_dir``:
    per arc cell_rise/cell_fall at the grid's corner points, transitions at the smallest slew
    and largest load, pin capacitances, leakage over the 8 states, internal power per cycle."""
    import numpy as np
    from lugate.char import liberty as kl
    rows = ["| cell | corner | arc | rise / fall ns, slew {s0} ns, load {l0} pF | rise / fall ns, "
            "slew {s1}, load {l1} | rise / fall transition ns, slew {s0}, load {l1} | C CLK0 / "
            "CLK1 / S fF | leakage pW min–max (cell) | internal power fJ per cycle, selected / "
            "unselected clock |", "|---|---|---|---|---|---|---|---|---|"]
    idx = None
    for k in lc.CORNERS:
        lib = kl.load.__wrapped__(str((lib_dir / f"{lc.CORNERS[k][1]}.lib").resolve()))
        for c in lib.get_groups("cell"):
            name = str(c.args[0]).strip('"')
            if not name.startswith("lu_gfmux2"):
                continue
            caps = " / ".join(f"{kl.capacitance(lib, name, p) * 1e3:.2f}" for p in ("CLK0", "CLK1", "S"))
            lk = kl.leakage(lib, name)
            vals = [v for w, v in lk.items() if w != "total"]
            out = kl.pin(c, "CLK_OUT")
            pw = {}
            for p in ("CLK_OUT", "CLK0", "CLK1"):
                for ip in kl.pin(c, p).get_groups("internal_power"):
                    r = float(np.ravel(ip.get_groups("rise_power")[0].get_array("values"))[0])
                    f = float(np.ravel(ip.get_groups("fall_power")[0].get_array("values"))[0])
                    pw[(p, str(ip["when"]).strip('"'))] = (r + f) * 1e3
            for t in out.get_groups("timing"):
                ck = str(t["related_pin"]).strip('"')
                when = str(t["when"]).strip('"')
                tab = {w: kl.table(lib, name, "CLK_OUT", ck, "combinational", w)
                       for w in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                i1, i2 = tab["cell_rise"][0], tab["cell_rise"][1]
                idx = (i1, i2)
                a, b = (0, 0), (len(i1) - 1, len(i2) - 1)
                v = lambda w, ij: tab[w][2][ij]
                other = "CLK1" if ck == "CLK0" else "CLK0"
                # selected: CLK_OUT power related to ck; unselected: the other clock's pin power
                # in this state (it toggles while ck is selected)
                sel = pw.get(("CLK_OUT", when), float("nan"))
                uns = pw.get((other, when), float("nan"))
                rows.append(
                    f"| {name} | {k} | {ck}→CLK_OUT ({when}) | {v('cell_rise', a):.4f} / "
                    f"{v('cell_fall', a):.4f} | {v('cell_rise', b):.4f} / {v('cell_fall', b):.4f} | "
                    f"{v('rise_transition', (0, b[1])):.4f} / {v('fall_transition', (0, b[1])):.4f} | "
                    f"{caps} | {min(vals):.0f}–{max(vals):.0f} ({lk['total']:.0f}) | {sel:.1f} / {uns:.1f} |")
    if idx is None:
        return "no lu_gfmux2 cell in these files\n"
    i1, i2 = idx
    fmt = dict(s0=f"{i1[0]:g}", s1=f"{i1[-1]:g}", l0=f"{i2[0]:g}", l1=f"{i2[-1]:g}")
    rows[0] = rows[0].format(**fmt)
    return "\n".join(rows) + "\n"


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    ap.add_argument("--out", default=str(REPO / "build" / "lib" / "liberty"))
    ap.add_argument("--work", default=str(REPO / "build" / "liberty"),
                    help="cells, extraction and per-cell JSON (wiped with --fresh)")
    ap.add_argument("--corners", nargs="+", default=list(lc.CORNERS), choices=list(lc.CORNERS))
    ap.add_argument("--cells", nargs="*")
    ap.add_argument("--grid", default="full", choices=list(lc.GRIDS))
    ap.add_argument("--jobs", type=int, help="ngspice processes at once (default: LUGATE_JOBS or nproc)")
    ap.add_argument("--fresh", action="store_true", help="delete --work first (from scratch)")
    ap.add_argument("--commit-dir", help="copy each .lib below 1 MB here")
    ap.add_argument("--constraint-corners", nargs="*", choices=list(lc.CORNERS),
                    help="setup/hold/mpw only at these corners (default: all)")
    ap.add_argument("--energy-corners", nargs="*", choices=list(lc.CORNERS),
                    help="internal power only at these corners (default: all)")
    ap.add_argument("--check", metavar="LIB_DIR",
                    help="name what changed since each file in LIB_DIR was written (cells, code, "
                         "kit, tools, text); exit 1 if anything did")
    ap.add_argument("--summary", metavar="LIB_DIR",
                    help="print a markdown table of the files in LIB_DIR and exit")
    ap.add_argument("--mux-summary", metavar="LIB_DIR",
                    help="print a markdown table of the clock muxes in LIB_DIR and exit")
    a = ap.parse_args(argv)
    if a.check:
        bad = [x for k in a.corners for x in check_inputs(
            Path(a.check) / f"{lc.CORNERS[k][1]}.lib", Path(a.work).resolve() / "check")]
        print("\n".join(bad) or f"{a.check}: every file is what its inputs give")
        raise SystemExit(1 if bad else 0)
    if a.summary:
        print(summary(Path(a.summary)), end="")
        return
    if a.mux_summary:
        print(mux_summary(Path(a.mux_summary)), end="")
        return
    work = Path(a.work).resolve()
    if a.fresh and work.exists():
        shutil.rmtree(work)
    paths = run(Path(a.out), work, a.corners, a.cells, a.grid, a.jobs,
                constraint_corners=a.constraint_corners, energy_corners=a.energy_corners)
    for k, p in paths.items():
        size = p.stat().st_size
        print(f"{p} {size} bytes")
        if a.commit_dir:
            if size < COMMIT_LIMIT:
                d = Path(a.commit_dir)
                d.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(p, d / p.name)
            else:
                print(f"  not copied: {size} bytes >= {COMMIT_LIMIT}", file=sys.stderr)


if __name__ == "__main__":
    main()
