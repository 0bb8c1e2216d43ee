"""Verilog models against the cells' extracted SPICE netlists, on the same vectors, for every
fixed cell at tt 27 °C / 1.20 V and ss 125 °C / 1.08 V (kit model corners mos_tt, mos_ss).

Every cell of ``lugate.build.fixed_cells(sequential=True, physical=True)`` is built from its
PCell (``lugate.build.write_cell``, as ``make`` does), extracted with kpex 2.5D CC (kpex's LVS
verdict must be "match"; extractions are cached by content in build/extract) and simulated with
ngspice; its Verilog model (``lugate.views.verilog``) runs in Icarus on the same vectors. Which
check a cell gets follows from its kind (``lugate.views.catalog``); a kind this file has no check
for fails ``test_every_fixed_cell_has_a_check``.

* Cells without state (kinds comb, welltap, cinv, tgate, mos_stack): every input vector, solved
  as a DC operating point twice, with every observed pin (outputs, and inouts not driven) pulled
  through 1 MΩ to VDD and then to VSS. The pin is 1 (0) when it is above 90 % of VDD (below
  10 %) both times, and high impedance (Verilog z) when it follows the pull (above 90 % pulled
  up, below 10 % pulled down). A cell with two inouts (the transmission gate) is checked once
  driven from each of them. The model's value (0, 1 or z) must be the SPICE value at every
  vector.
* Flip-flops and latches (kinds dff_pos, latch_high, latch_low): the random 20-cycle pattern of
  the sequential harness (``lugate.char.seq_cells.functional_deck``: 2 ns period, 60 ps ramps,
  10 fF on Q; RESET_B, where there is one, pulsed low in three cycles), Q sampled twice per
  cycle. Pin roles are read from the cell's Liberty-style function and must equal
  ``seq_cells.SEQ_ROLES`` where that names the cell.
* Clock gates (icg_pos, icg_neg): CLK with a 2 ns period (rising at 0.5 T, falling at T); every
  enable (EN, and SE of lu_icgs) takes a random value at 0.25 T and 0.75 T of each of 24 cycles,
  one point in each clock phase and 0.5 ns from either edge; GCLK (10 fF) sampled at 0.45 T and
  0.95 T, 0.1 ns before each clock edge.
* Glitch-free clock mux (clkmux): CLK0 with a 4 ns period and CLK1 with 8 ns, their edges 1 ns
  apart or more; S toggles (at random, seeded) at points 1 ns from any clock edge; CLK_OUT
  (10 fF) sampled 0.1 ns before every clock edge.
* Ties: a transient from all nodes at 0 V with VDD ramped up in 1 ns, the output sampled 2 ns
  later against the model's constant.

For the clocked cells the Verilog inputs switch at the ramps' midpoints, and a sample is
compared where the model's output is defined (0 or 1; before the first capture a model's state
is x); each clocked cell must give at least 30 compared samples at each corner, with both
values on the output. A SPICE sample counts as 1 above 90 % of VDD and 0 below 10 %; anything
between fails.

Fill cells (kind fill) have no logic: the check is that the extracted netlist has no port but
VDD and VSS and holds no device but capacitors, that the Verilog model has no port, and that at a
DC operating point (VDD at the corner's supply) the current drawn from VDD is below 1 pA.

Not vacuous: models with a planted error (lu_nand2_x1 as an AND, lu_dff_sg_x1 clocked on the
falling edge, lu_gfmux2_x1 with its select inverted) must disagree with the same SPICE results
at both corners.

All extractions, ngspice decks and Icarus runs go through one pool of
``lugate.parallel.jobs()`` workers (LUGATE_JOBS).
"""
from __future__ import annotations

import itertools
import random
import re
import threading
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import pytest

from lugate import parallel
from lugate.build import fixed_cells, write_cell
from lugate.char import bench, cells as cc, cg_bench as cb, seq_cells as sc
from lugate.flows import extract as ex, ngspice
from lugate.views import catalog, verilog

from test_views_verilog import run_iverilog

pytestmark = pytest.mark.kit

CORNERS = {"tt": sc.kit_corner("tt", 27), "ss": sc.kit_corner("ss", 125)}
STATIC = ("comb", "welltap", "cinv", "tgate", "mos_stack")
FF_LATCH = ("dff_pos", "latch_high", "latch_low")
CLOCK_GATES = ("icg_pos", "icg_neg")
MUX = ("clkmux",)
TIES = ("tiehi", "tielo")
FILL = ("fill",)
RPULL = "1meg"          # weak pull on observed pins of the DC check
SLEW = 60e-12           # 0-100 % ramps of the clocked benches
MIN_SAMPLES = 30        # compared samples per clocked cell and corner
LEAK_MAX = 1e-12        # A, a fill cell's VDD current at .op


def _logic(v: float, vdd: float) -> str:
    return "1" if v > 0.9 * vdd else "0" if v < 0.1 * vdd else "?"


def _node(p: str) -> str:
    return "0" if p == "VSS" else ("vdd" if p == "VDD" else p.lower())


def _header(title, spec, corner):
    return [f"* {title} {spec.name} {corner.name}", f".lib cornerMOSlv.lib {corner.lib}",
            f".include {bench.sim_netlist(spec)}", f".temp {corner.temp}",
            f".option {bench.OPTIONS}"]


def _xline(r) -> str:
    return "X0 " + " ".join(_node(p) for p in r.pins) + f" {r.subckt}"


def _verilog_file(ci, out: Path, mutate=None) -> Path:
    m = verilog.model(ci)
    if mutate:
        m["body"] = [mutate(b) for b in m["body"]]
    f = out / f"{ci.name}.v"
    f.write_text(verilog.render([m]))
    return f


# ---------------------------------------------------------------- cases, one per cell
@dataclass
class Case:
    """One cell's check: its ngspice decks at a corner, how to read them, and its Verilog bench.
    ``spice(corner, results)`` gives {sample label: (value, what was measured)} and
    ``model(work, mutate)`` {sample label: value} (a fill cell: its current, its module)."""
    name: str
    kind: str
    ci: object
    r: object

    def __post_init__(self):
        pass

    def decks(self, corner) -> list[str]:
        raise NotImplementedError

    def spice(self, corner, results: list[dict]) -> dict:
        raise NotImplementedError

    def model(self, work: Path, mutate=None) -> dict:
        raise NotImplementedError


class Static(Case):
    """Every input vector as a DC operating point, observed pins pulled up and then down."""

    def __post_init__(self):
        ports = self.ci.ports
        ins = [p for p, d in ports.items() if d == "input"]
        outs = [p for p, d in ports.items() if d == "output"]
        inouts = [p for p, d in ports.items() if d == "inout"]
        if len(inouts) >= 2:   # a switch: driven from each side in turn
            self.runs = [(ins + [d], outs + [o for o in inouts if o != d]) for d in inouts]
        else:
            self.runs = [(ins, outs + inouts)]
        self.vectors = [[dict(zip(dr, bits)) for bits in itertools.product((0, 1), repeat=len(dr))]
                        for dr, _ in self.runs]

    def _label(self, i, vec, o):
        return f"run{i} {' '.join(f'{p}={v}' for p, v in vec.items())} -> {o}"

    def decks(self, corner):
        out = []
        for i, ((driven, observed), vecs) in enumerate(zip(self.runs, self.vectors)):
            spec = cc.CellSpec(name=self.name, netlist=self.r.netlist, subckt=self.r.subckt,
                               pins=self.r.pins, inputs=tuple(driven), outputs=tuple(observed))
            lines = _header(f"DC vectors run{i}", spec, corner)
            lines += [f"VDD vdd 0 DC {corner.vdd}", "VPULL pull 0 DC 0"]
            lines += [f"V{p} {_node(p)} 0 DC 0" for p in driven]
            lines += [f"R{o} {_node(o)} pull {RPULL}" for o in observed]
            lines += [_xline(self.r), ".control", "set noaskquit"]
            for k, vec in enumerate(vecs):
                for side, lvl in (("u", corner.vdd), ("d", 0.0)):
                    lines += [f"alter V{p} dc = {vec[p] * corner.vdd}" for p in driven]
                    lines += [f"alter VPULL dc = {lvl}", "op"]
                    for o in observed:
                        lines += [f"let r_ = v({_node(o)})", f'echo "@@RES {side}{k}_{o} $&r_"']
            out.append("\n".join(lines + [".endc", ".end"]) + "\n")
        return out

    def spice(self, corner, results):
        got, vdd = {}, corner.vdd
        for i, ((driven, observed), vecs) in enumerate(zip(self.runs, self.vectors)):
            res = results[i]
            for k, vec in enumerate(vecs):
                for o in observed:
                    u, d = res.get(f"u{k}_{o}", float("nan")), res.get(f"d{k}_{o}", float("nan"))
                    lu, ld = _logic(u, vdd), _logic(d, vdd)
                    val = lu if lu == ld and lu != "?" else "z" if (lu, ld) == ("1", "0") else "?"
                    got[self._label(i, vec, o)] = (val, f"pulled up {u:.4g} V, down {d:.4g} V")
        return got

    def model(self, work, mutate=None):
        lines = ["`timescale 1ns/1ps", "module tb;"]
        for i, (driven, observed) in enumerate(self.runs):
            lines += [f"  wire r{i}_{p};" for p in self.ci.ports]
            lines += [f"  reg d{i}_{p};\n  assign r{i}_{p} = d{i}_{p};" for p in driven]
            lines.append(f"  {self.name} dut{i} ({', '.join(f'.{p}(r{i}_{p})' for p in self.ci.ports)});")
        lines.append("  initial begin")
        for i, ((driven, observed), vecs) in enumerate(zip(self.runs, self.vectors)):
            for k, vec in enumerate(vecs):
                sets = " ".join(f"d{i}_{p} = 1'b{v};" for p, v in vec.items())
                fmt = " ".join("%b" for _ in observed)
                args = ", ".join(f"r{i}_{o}" for o in observed)
                lines.append(f"    {sets} #1 $display(\"S {i} {k} {fmt}\", {args});")
        lines += ["    $finish;", "  end", "endmodule"]
        tb = work / "tb.v"
        tb.write_text("\n".join(lines) + "\n")
        text = run_iverilog([_verilog_file(self.ci, work, mutate), tb], "tb", work)
        got = {}
        for i, k, vals in re.findall(r"^S (\d+) (\d+) (.*)$", text, re.M):
            i, k = int(i), int(k)
            for o, v in zip(self.runs[i][1], vals.split()):
                got[self._label(i, self.vectors[i][k], o)] = v
        return got


class Timed(Case):
    """A transient with input waves ([(0, level), (ramp start, level), ...]) and the output
    sampled at given times; the model sees each input switch at its ramp's midpoint."""
    probe: str = ""
    waves: dict = None
    held: dict = None
    checks: list = None          # sample times (s)
    tstop: float = 0.0
    spec: object = None

    def decks(self, corner):
        return [sc.waves_deck(self.spec, corner, self.waves, self.probe, self.checks,
                              self.tstop, slew=SLEW, title=self.kind)]

    def spice(self, corner, results):
        res = results[0]
        out = {}
        for k, t in enumerate(self.checks):
            v = res.get(f"c{k}", float("nan"))
            out[f"t={t * 1e9:.3f} ns"] = (_logic(v, corner.vdd), f"{v:.4g} V")
        return out

    def model(self, work, mutate=None):
        ev = sorted((round((t + (SLEW / 2 if i else 0)) * 1e12), p, v)
                    for p, w in self.waves.items() for i, (t, v) in enumerate(w))
        ins = [p for p, d in self.ci.ports.items() if d == "input"]
        lines = ["`timescale 1ns/1ps", "module tb;"] + [f"  reg {p};" for p in ins]
        lines += [f"  wire {self.probe};",
                  f"  {self.name} dut ({', '.join(f'.{p}({p})' for p in self.ci.ports)});",
                  "  initial begin"]
        lines += [f"    {p} = 1'b{v};" for p, v in self.held.items()]
        checks = [round(t * 1e12) for t in self.checks]
        timeline = sorted([(t, 0, p, v) for t, p, v in ev] + [(t, 1, k, None) for k, t in enumerate(checks)])
        now = 0
        for t, what, a, v in timeline:
            if t > now:
                lines.append(f"    #{(t - now) / 1000:.3f};")
                now = t
            lines.append(f"    {a} = 1'b{v};" if what == 0 else f"    $display(\"C {a} %b\", {self.probe});")
        lines += ["    $finish;", "  end", "endmodule"]
        tb = work / "tb.v"
        tb.write_text("\n".join(lines) + "\n")
        text = run_iverilog([_verilog_file(self.ci, work, mutate), tb], "tb", work)
        return {f"t={self.checks[int(k)] * 1e9:.3f} ns": v
                for k, v in re.findall(r"^C (\d+) (\S+)$", text, re.M)}


def seq_roles(ci) -> dict:
    """CellSpec roles of a flip-flop or latch, read from its Liberty-style function: clock and
    data pins, the output that is the state, asynchronous pins held at their inactive level."""
    f = ci.function
    state, clk, data = (("ff", "clocked_on", "next_state") if "ff" in f else
                        ("latch", "enable", "data_in"))
    (q,) = [o for o, d in ci.ports.items() if d == "output" and f.get(o) == f[state][0]]
    held = {}
    for key in ("clear", "preset"):
        if key in f:
            pin, active_edge, _ = verilog._edge(f[key])
            held[pin] = 1 if active_edge == "negedge" else 0   # active low: held high
    roles = dict(inputs=tuple(p for p, d in ci.ports.items() if d == "input"), outputs=(q,),
                 kind=ci.kind, clock=verilog._edge(f[clk])[0], data=f[data], q=q)
    if held:
        roles["held"] = held
    return roles


class FlipFlopLatch(Timed):
    def __post_init__(self):
        roles = seq_roles(self.ci)
        known = sc.SEQ_ROLES.get(self.name)
        if known is not None and {**known, "inputs": set(known["inputs"])} != {
                **roles, "inputs": set(roles["inputs"])}:
            raise ValueError(f"{self.name}: roles {roles} from the function, {known} in SEQ_ROLES")
        if set(roles.get("held", ())) - {"RESET_B"}:
            raise ValueError(f"{self.name}: the harness pulses RESET_B only, not {roles['held']}")
        self.spec = cc.CellSpec(name=self.name, netlist=self.r.netlist, subckt=self.r.subckt,
                                pins=self.r.pins, **roles)
        self.test_reset = "RESET_B" in self.spec.inputs
        _, stim, _ = sc.functional_deck(self.spec, CORNERS["tt"], ncyc=20, slew=SLEW,
                                        test_reset=self.test_reset)
        self.probe, self.waves, self.tstop = self.spec.q, stim.waves, stim.tstop
        self.held = {p: v for p, v in self.spec.held.items() if p not in stim.waves}
        self.checks = [t for t, _ in stim.checks]

    def decks(self, corner):   # the harness's own deck (same stimulus at every corner)
        deck, stim, _ = sc.functional_deck(self.spec, corner, ncyc=20, slew=SLEW,
                                           test_reset=self.test_reset)
        assert [t for t, _ in stim.checks] == self.checks and stim.waves == self.waves
        return [deck]


def _clock(period, first_rise, tstop):
    """[(0, 0), (ramp start, level), ...]: rising 50 % points at first_rise + k period, 50 %
    duty (the clock-gate bench's cg_bench.clock_events, shifted to ramp starts)."""
    return [(0.0, 0)] + [(t - SLEW / 2, v)
                         for t, v in cb.clock_events(period, tstop, first_rise, period / 2)]


class ClockGate(Timed):
    NCYC, T, SEED = 24, 2e-9, 13

    def __post_init__(self):
        f = self.ci.function
        clk, self.probe = f["clock"], f["out"]
        enables = [f["enable"]] + ([f["test"]] if "test" in f else [])
        if set(self.ci.ports) != {clk, self.probe, *enables}:
            raise ValueError(f"{self.name}: ports {self.ci.ports} not clock, enables, output")
        T, rnd = self.T, random.Random(self.SEED)
        self.tstop = self.NCYC * T
        self.waves = {clk: _clock(T, 0.5 * T, self.tstop)}
        for e in enables:
            lvl = rnd.randint(0, 1)
            w = [(0.0, lvl)]
            for k in range(self.NCYC):
                for ph in (0.25, 0.75):
                    v = rnd.randint(0, 1)
                    if v != lvl:
                        w.append(((k + ph) * T - SLEW / 2, v))
                        lvl = v
            self.waves[e] = w
        self.held = {}
        self.checks = [(k + ph) * T for k in range(self.NCYC) for ph in (0.45, 0.95)]
        self.spec = cc.CellSpec(name=self.name, netlist=self.r.netlist, subckt=self.r.subckt,
                                pins=self.r.pins, inputs=(clk, *enables), outputs=(self.probe,))


class ClockMux(Timed):
    T0, T1, RISE0, RISE1 = 4e-9, 8e-9, 1e-9, 2e-9   # CLK0 edges at 1, 3 mod 4 ns; CLK1 at 2 mod 4
    TSTOP, SEED, P_TOGGLE = 100e-9, 7, 0.4

    def __post_init__(self):
        ins = [p for p, d in self.ci.ports.items() if d == "input"]
        outs = [p for p, d in self.ci.ports.items() if d == "output"]
        clocks = sorted(p for p in ins if p.startswith("CLK"))
        sel = [p for p in ins if p not in clocks]
        if len(clocks) != 2 or len(sel) != 1 or len(outs) != 1:
            raise ValueError(f"{self.name}: ports {self.ci.ports} are not two clocks, a select, an output")
        (s,), (self.probe,) = sel, outs
        self.tstop = self.TSTOP
        self.waves = {clocks[0]: _clock(self.T0, self.RISE0, self.tstop),
                      clocks[1]: _clock(self.T1, self.RISE1, self.tstop)}
        edges = sorted({t + SLEW / 2 for w in self.waves.values() for t, _ in w[1:]})
        # S toggles at multiples of 4 ns (1 ns from the nearest edge of either clock)
        rnd, lvl, w = random.Random(self.SEED), 0, [(0.0, 0)]
        for m in range(4, int(self.tstop / 4e-9) - 1):
            if rnd.random() < self.P_TOGGLE:
                lvl = 1 - lvl
                w.append((m * 4e-9 - SLEW / 2, lvl))
        self.waves[s] = w
        assert all(min(abs(t + SLEW / 2 - e) for e in edges) >= 0.99e-9 for t, _ in w[1:])
        self.held = {}
        self.checks = [e - 0.1e-9 for e in edges if 1e-9 < e < self.tstop]
        self.spec = cc.CellSpec(name=self.name, netlist=self.r.netlist, subckt=self.r.subckt,
                                pins=self.r.pins, inputs=tuple(ins), outputs=(self.probe,))


class Tie(Case):
    def __post_init__(self):
        ((self.out, self.value),) = self.ci.function.items()

    def decks(self, corner):
        spec = cc.CellSpec(name=self.name, netlist=self.r.netlist, subckt=self.r.subckt,
                           pins=self.r.pins, inputs=(), outputs=(self.out,))
        return ["\n".join(_header("power-up", spec, corner) + [
            f"VDD vdd 0 PWL(0 0 1n {corner.vdd})", f"CL {_node(self.out)} 0 5f", _xline(self.r),
            ".control", "set noaskquit", "tran 5p 3n uic",
            f"meas tran c0 find v({_node(self.out)}) at=3n", 'echo "@@RES c0 $&c0"', ".endc",
            ".end"]) + "\n"]

    def spice(self, corner, results):
        v = results[0].get("c0", float("nan"))
        return {f"{self.out} after power-up": (_logic(v, corner.vdd), f"{v:.4g} V")}

    def model(self, work, mutate=None):
        tb = work / "tb.v"
        tb.write_text(f"`timescale 1ns/1ps\nmodule tb;\n  wire {self.out};\n  {self.name} dut "
                      f"(.{self.out}({self.out}));\n  initial #1 $display(\"T %b\", {self.out});\n"
                      "endmodule\n")
        text = run_iverilog([_verilog_file(self.ci, work, mutate), tb], "tb", work)
        v = re.search(r"^T (\S+)$", text, re.M).group(1)
        assert v == self.value, (self.name, "model's constant", v, "spec", self.value)
        return {f"{self.out} after power-up": v}


class Fill(Case):
    def decks(self, corner):
        spec = cc.CellSpec(name=self.name, netlist=self.r.netlist, subckt=self.r.subckt,
                           pins=self.r.pins, inputs=(), outputs=())
        return ["\n".join(_header(".op", spec, corner) + [
            f"VDD vdd 0 DC {corner.vdd}", _xline(self.r), ".control", "set noaskquit", "op",
            "let i_ = -i(VDD)", 'echo "@@RES idd $&i_"', ".endc", ".end"]) + "\n"]

    def spice(self, corner, results):
        return {"idd": results[0].get("idd", float("nan"))}

    def devices(self) -> list[str]:
        """Element lines of the extracted subckt other than capacitors."""
        text = Path(self.r.netlist).read_text()
        m = re.search(rf"^\.subckt\s+{re.escape(self.r.subckt)}\b.*?^\.ends", text, re.M | re.S | re.I)
        assert m, (self.name, "no subckt in", self.r.netlist)
        return [ln for ln in m.group(0).splitlines()[1:-1]
                if ln.strip() and ln.strip()[0] not in "*+Cc"]

    def model(self, work, mutate=None):
        return verilog.model(self.ci)


HANDLERS = {**{k: Static for k in STATIC}, **{k: FlipFlopLatch for k in FF_LATCH},
            **{k: ClockGate for k in CLOCK_GATES}, **{k: ClockMux for k in MUX},
            **{k: Tie for k in TIES}, **{k: Fill for k in FILL}}


# ---------------------------------------------------------------- the run
# cells whose extraction and decks take longest go first, so that the pool does not end on them
def _order(cell):
    fam, name, params = cell
    kind = catalog.info(fam, name, params).kind
    return (kind not in MUX, fam != "seq", name)


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """Every fixed cell built, extracted, simulated at both corners and run in Icarus, in one
    pool of parallel.jobs() workers (a cell's decks are queued as soon as it is extracted):
    ({name: {"kind", "error", "case", "spice": {corner: [results per deck]}, "model"}}, tmp)."""
    tmp = tmp_path_factory.mktemp("vspice")
    cells = sorted(fixed_cells(sequential=True, physical=True), key=_order)
    out = {n: {"kind": catalog.info(f, n, p).kind, "error": None, "spice": {}} for f, n, p in cells}
    pool = ThreadPoolExecutor(parallel.jobs())
    lock = threading.Lock()
    futures = []

    def submit(name, fn, *a):
        def guarded():
            try:
                fn(*a)
            except Exception as e:  # reported by the cell's own test, not by every test
                out[name]["error"] = f"{type(e).__name__}: {e}"
        with lock:
            futures.append(pool.submit(guarded))

    def deck(name, cn, i, text, path):
        out[name]["spice"][cn][i] = ngspice.run_deck(text, path)

    def model(name, path):
        path.mkdir(parents=True, exist_ok=True)
        out[name]["model"] = out[name]["case"].model(path)

    def extract(fam, name, params):
        ci = catalog.info(fam, name, params)
        if ci.kind not in HANDLERS:
            return
        gds, cdl = write_cell(tmp / "lib", fam, name, params)
        r = ex.extract(gds, name, cdl, engine="cc")
        assert r.lvs == "match", (name, r.lvs)
        case = out[name]["case"] = HANDLERS[ci.kind](name, ci.kind, ci, r)
        decks = {cn: case.decks(corner) for cn, corner in CORNERS.items()}
        for cn, texts in decks.items():
            out[name]["spice"][cn] = [None] * len(texts)
            for i, text in enumerate(texts):
                submit(name, deck, name, cn, i, text, tmp / "sp" / name / cn / f"deck{i}.sp")
        submit(name, model, name, tmp / "v" / name)

    for fam, name, params in cells:
        submit(name, extract, fam, name, params)
    done = 0
    while True:  # futures grows while extractions queue their decks
        with lock:
            pending = futures[done:]
        if not pending:
            break
        wait(pending)
        done += len(pending)
    pool.shutdown()
    return out, tmp


def _of(lib, kinds):
    data, _ = lib
    names = [n for n, d in data.items() if d["kind"] in kinds]
    assert names, f"no fixed cell of kinds {kinds}"
    return data, names


def _compare(d, cn, corner):
    """[(label, spice value, model value, detail)] of the samples the model defines."""
    case = d["case"]
    spice = case.spice(corner, d["spice"][cn])
    model = d["model"]
    assert set(model) == set(spice), ("samples differ", sorted(set(model) ^ set(spice))[:5])
    return [(lab, spice[lab][0], model[lab], spice[lab][1]) for lab in spice]


def test_every_fixed_cell_has_a_check(lib):
    data, _ = lib
    missing = {n: d["kind"] for n, d in data.items() if d["kind"] not in HANDLERS}
    assert not missing, f"cells of a kind this test cannot check: {missing}"
    assert len(data) == len(list(fixed_cells(sequential=True, physical=True)))
    assert set(HANDLERS) >= {d["kind"] for d in data.values()}


def _each_cell(lib, cn, kinds, judge):
    """judge(d, cn) -> (what to print, problem or None) for every cell of ``kinds``; a cell
    whose build, extraction or simulation raised fails with that error."""
    data, names = _of(lib, kinds)
    bad, seen = {}, {}
    for name in names:
        d = data[name]
        if d["error"]:
            bad[name] = d["error"]
            continue
        seen[name], problem = judge(d, cn)
        if problem:
            bad[name] = problem
    print(f"{cn}: {seen}")
    assert not bad, bad


def _stateless(d, cn):
    """Model == SPICE at every vector; a model x matches only a SPICE level between 10 and 90 %
    of VDD (a degraded level, e.g. a transmission gate with one device on)."""
    rows = _compare(d, cn, CORNERS[cn])
    return f"{len(rows)} vectors x pins", [r for r in rows if r[1] != r[2]
                                           and (r[1], r[2]) != ("?", "x")][:6]


def _clocked(d, cn):
    rows = [r for r in _compare(d, cn, CORNERS[cn]) if r[2] in ("0", "1")]
    diff = [r for r in rows if r[1] != r[2]]
    if not diff and (len(rows) < MIN_SAMPLES or {r[1] for r in rows} != {"0", "1"}):
        diff = f"{len(rows)} samples, values {sorted({r[1] for r in rows})}"
    return f"{len(rows)} samples", diff[:6]


def _tie(d, cn):
    rows = _compare(d, cn, CORNERS[cn])
    return rows, [r for r in rows if r[1] != r[2]]


def _fill(d, cn):
    case = d["case"]
    idd = case.spice(CORNERS[cn], d["spice"][cn])["idd"]
    problems = []
    if set(case.r.pins) != {"VDD", "VSS"}:
        problems.append(f"ports {case.r.pins}")
    if case.devices():
        problems.append(f"devices {case.devices()[:3]}")
    if d["model"]["ports"]:
        problems.append(f"model ports {d['model']['ports']}")
    if not abs(idd) < LEAK_MAX:
        problems.append(f"I(VDD) {idd:.3g} A at .op")
    return f"I(VDD) = {idd:.3g} A", problems


# what each group of cells is held to: model == SPICE at every sample, or (fill) no logic
GROUPS = {"stateless": (STATIC, _stateless), "flip_flops_latches": (FF_LATCH, _clocked),
          "clock_gates": (CLOCK_GATES, _clocked), "clock_mux": (MUX, _clocked),
          "ties": (TIES, _tie), "fill_no_logic_no_dc_path": (FILL, _fill)}


def test_groups_cover_every_check():
    assert {k for kinds, _ in GROUPS.values() for k in kinds} == set(HANDLERS)


@pytest.mark.parametrize("cn", CORNERS)
@pytest.mark.parametrize("group", GROUPS)
def test_cells_against_extracted_spice(lib, group, cn):
    kinds, judge = GROUPS[group]
    _each_cell(lib, cn, kinds, judge)


PLANTED = {  # cell: (what is wrong, the edit of the model's body, samples that must disagree)
    "lu_nand2_x1": ("AND for NAND", lambda b: b.replace("~(A & B)", "(A & B)"), 4),
    "lu_dff_sg_x1": ("clocked on the falling edge", lambda b: b.replace("posedge", "negedge"), 6),
    "lu_gfmux2_x1": ("select inverted", lambda b: b.replace("assign SB = ~S;", "assign SB = S;"), 6),
}


@pytest.mark.parametrize("cn", CORNERS)
@pytest.mark.parametrize("name", PLANTED)
def test_a_wrong_model_fails_against_spice(lib, name, cn):
    """Not vacuous: a model with a planted error disagrees with the cell's SPICE."""
    data, tmp = lib
    d = data[name]
    assert not d["error"], d["error"]
    what, edit, least = PLANTED[name]
    right_dir, wrong_dir = tmp / "planted" / name / cn / "right", tmp / "planted" / name / cn / "wrong"
    right_dir.mkdir(parents=True, exist_ok=True)
    wrong_dir.mkdir(parents=True, exist_ok=True)
    right = d["case"].model(right_dir)
    wrong = d["case"].model(wrong_dir, mutate=edit)
    assert wrong != right, f"{name}: the edit ({what}) changed nothing"
    spice = d["case"].spice(CORNERS[cn], d["spice"][cn])
    n = sum(wrong[lab] in ("0", "1", "z") and wrong[lab] != spice[lab][0] for lab in spice)
    print(f"{cn} {name} ({what}): {n} of {len(spice)} samples disagree")
    assert n >= least
