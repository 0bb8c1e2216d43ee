"""Verilog view: every model compiles in Icarus Verilog (with specify blocks), and simulates to
the behaviour of the cell's own transistors or gates:

* cells without state (gates, ties, clocked inverter, transmission gate, MOS stacks, the tapped
  inverter): every input vector, against a switch-level evaluation of the cell's device list
  (the netlist LVS matches to the layout), solved for the steady state;
* cells with a gate-level design (latches, flip-flops, clock gates): a random sequence, the
  shipped behavioural model against a structural model of the design's gates (unit gate delays);
* the glitch-free clock mux, whose shipped model is structural: its output follows the selected
  clock once the select has been stable for some cycles.

The check against extracted SPICE netlists is in tests/test_views_verilog_spice.py.
"""
from __future__ import annotations

import itertools
import random
import re
import subprocess
from pathlib import Path

import pytest

from lugate.cells import seq_designs

from lugate.build import draw_cell
from lugate.views import catalog, verilog


STATELESS = ("comb", "welltap", "tiehi", "tielo", "cinv", "tgate", "mos_stack")


def run_iverilog(files: list[Path], top: str, work: Path) -> str:
    work.mkdir(parents=True, exist_ok=True)
    exe = work / f"{top}.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-s", top, "-o", str(exe), *map(str, files)],
                       capture_output=True, text=True)
    errors = [ln for ln in (p.stdout + p.stderr).splitlines()
              if ln.strip() and "Timing checks are not supported" not in ln]
    assert p.returncode == 0 and not errors, errors
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout


@pytest.fixture(scope="module")
def models(build_dir):
    out = build_dir / "views_v"
    cells = catalog.all_cells()
    files = verilog.write_all(out, cells)
    return out, cells, files


def test_every_model_compiles(models):
    out, cells, files = models
    assert len(files) == len(cells) + 1
    tb = out / "tb_compile.v"
    tb.write_text("module tb_compile; endmodule\n")
    run_iverilog([out / "lugate.v", tb], "tb_compile", out / "sim")
    for f in files[:-1]:  # each file on its own too
        run_iverilog([f, tb], "tb_compile", out / "sim")


# ---- switch-level reference ------------------------------------------------------------------

def switch_level(devices, inputs: dict, nodes_fixed: dict) -> dict:
    """Value of every net ('0', '1', 'x' for a fight, 'z' undriven) with the gate nets fixed.
    A net that reaches its source only through devices passing that level weakly (an NMOS
    passing 1, a PMOS passing 0: a threshold away from the rail) reads 'x'."""
    fixed = {"VDD": "1", "VSS": "0", **inputs}
    parent = {}

    def find(a):
        parent.setdefault(a, a)
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    vals = {**nodes_fixed, **fixed}
    for d in devices:
        g = vals.get(d.g)
        on = g == ("1" if d.model.endswith("nmos") else "0")
        find(d.d), find(d.s)
        if on:
            parent[find(d.d)] = find(d.s)
    groups = {}
    for n in list(parent):
        groups.setdefault(find(n), set()).add(n)
    out = {}
    for members in groups.values():
        src = {fixed[m] for m in members if m in fixed}
        v = src.pop() if len(src) == 1 else ("x" if src else "z")
        strong = _strongly_driven(devices, vals, members, fixed, v) if v in "01" else members
        for m in members:
            out[m] = fixed.get(m, v if m in strong else "x")
    return out


def _strongly_driven(devices, vals, members, fixed, v) -> set:
    """Nets of ``members`` joined to a source of value v through devices that pass v fully."""
    kind = "nmos" if v == "0" else "pmos"
    strong = {m for m in members if m in fixed}
    grown = True
    while grown:
        grown = False
        for d in devices:
            if d.model.endswith(kind) and vals.get(d.g) == ("1" if kind == "nmos" else "0"):
                for a, b in ((d.d, d.s), (d.s, d.d)):
                    if a in strong and b not in strong and b in members:
                        strong.add(b)
                        grown = True
    return strong


def steady_state(devices, inputs: dict) -> dict:
    """The unique steady state: gate nets that are not inputs are enumerated and a state kept
    when each such net is driven to the value assumed for it."""
    gates = sorted({d.g for d in devices} - set(inputs) - {"VDD", "VSS"})
    sols = []
    for bits in itertools.product("01", repeat=len(gates)):
        assume = dict(zip(gates, bits))
        v = switch_level(devices, inputs, assume)
        if all(v.get(g) == assume[g] for g in gates):
            sols.append(v)
    assert len(sols) == 1, f"{len(sols)} steady states for {inputs}"
    return sols[0]


def test_stateless_cells_match_their_transistors(models):
    out, cells, _ = models
    checked = 0
    for family, name, params in cells:
        ci = catalog.info(family, name, params)
        if ci.kind not in STATELESS:
            continue
        d = draw_cell(family, name, params)
        drive = [p for p, v in ci.ports.items() if v == "input"] + \
                ([p for p, v in ci.ports.items() if v == "inout"][:1] if ci.kind == "tgate" else [])
        observe = [p for p in ci.ports if p not in drive]
        vectors = [dict(zip(drive, bits)) for bits in itertools.product("01", repeat=len(drive))]
        want = [[steady_state(d.devices, v)[o] for o in observe] for v in vectors]
        tb = out / f"tb_{name}.v"
        decl = "".join(f"  reg {p}_r; wire {p} = {p}_r;\n" for p in drive)
        decl += "".join(f"  wire {p};\n" for p in observe)
        conn = ", ".join(f".{p}({p})" for p in ci.ports)
        steps = "".join("    " + " ".join(f"{p}_r = 1'b{v[p]};" for p in drive)
                        + f" #1 $display(\"V {k} %b\", {{{', '.join(observe)}}});\n"
                        for k, v in enumerate(vectors))
        tb.write_text(f"`timescale 1ns/1ps\nmodule tb;\n{decl}  {name} dut ({conn});\n"
                      f"  initial begin\n{steps}  end\nendmodule\n")
        got = re.findall(r"^V (\d+) (\S+)$", run_iverilog([out / f"{name}.v", tb], "tb", out / "sim"), re.M)
        got = [list(bits) for _, bits in got]
        assert got == want, (name, vectors, got, want)
        checked += 1
    assert checked >= 12


_TGATE_PAIR = """`timescale 1ns/1ps
module tb;
  // two transmission gates onto one node Y, their A sides driven apart (1 and 0), as in a mux
  reg a0_r = 1, a1_r = 0, c0 = 0, cb0 = 1, c1 = 0, cb1 = 1;
  wire A0 = a0_r, A1 = a1_r;
  wire Y;
  lu_tgate_x1 g0 (.A(A0), .Y(Y), .CLK(c0), .CLKB(cb0));
  lu_tgate_x1 g1 (.A(A1), .Y(Y), .CLK(c1), .CLKB(cb1));
  integer n = 0;
  always @(Y) begin
    n = n + 1;
    if (n == 1000) begin $display("OSCILLATES"); $finish; end
  end
  initial begin
    #1 c1 = 1; cb1 = 0;  #0.5 $display("S g1_on %b", Y);      // g1 on: Y = A1
    #1 c0 = 1;           #0.5 $display("S g0_nmos %b", Y);    // g0's NMOS on too: g1, fully on, keeps its 0
    #1 cb1 = 1;          #0.5 $display("S both_nmos %b", Y);  // both NMOS only (CLK = CLKB)
    #1 c0 = 0;           #0.5 $display("S g1_nmos %b", Y);    // g1's NMOS alone passes its 0
    #1 $display("EVENTS %0d", n); $finish;
  end
endmodule
"""


def _self_controlled_switches(text: str) -> list[str]:
    """The tran primitives of a Verilog text whose control expression reads one of the
    switch's own two terminals."""
    bad = []
    for m in re.finditer(r"\b(r?tranif[01])\s*(?:\w+\s*)?\(\s*(\w+)\s*,\s*(\w+)\s*,(.*?)\);", text, re.S):
        _, a, y, ctrl = m.groups()
        if re.search(rf"\b({a}|{y})\b", ctrl):
            bad.append(m.group(0))
    return bad


def test_tgate_model_settles_with_equal_controls(models, tmp_path):
    """The transmission gate's model with CLK = CLKB (one device on) and the two sides of a pair
    of them driven apart: the strong level passes and x where the two fight. The model
    views/verilog.py wrote before issue 49 (tests/cases/verilog/tgate_self_controlled.v, a
    deliberate test bug) never returned from time 0 there in Icarus (the block's SDF run hung):
    its switch read its own terminals in its control. No switch of any model may do that, and
    the check must name the old one."""
    out, _, _ = models
    tb = tmp_path / "tb.v"
    tb.write_text(_TGATE_PAIR)
    got = run_iverilog([out / "lu_tgate_x1.v", tb], "tb", tmp_path / "new")
    states = dict(re.findall(r"^S (\w+) (\S+)$", got, re.M))
    assert states == {"g1_on": "0", "g0_nmos": "0", "both_nmos": "x", "g1_nmos": "0"}, got
    assert int(re.search(r"^EVENTS (\d+)$", got, re.M).group(1)) < 1000
    assert _self_controlled_switches((out / "lugate.v").read_text()) == []
    old = Path(__file__).parent / "cases" / "verilog" / "tgate_self_controlled.v"
    bad = _self_controlled_switches(old.read_text())
    assert len(bad) == 1 and "A === 1'b0 | Y === 1'b0" in bad[0], bad


# ---- sequential: behavioural vs structural -----------------------------------------------------

def _clock_pin(ci) -> str | None:
    f = ci.function
    for key in ("clocked_on", "enable", "clock"):
        if key in f and ("ff" in f or "latch" in f or "clock_gate" in f):
            return f[key].replace("!", "").strip()
    return None


def _stimulus(ci, cycles: int, seed: int, period: int = 10_000) -> list[tuple[int, str, int]]:
    """(time ps, pin, value): the clock/enable toggles every half period; every other input
    changes at a quarter and three quarters of the period (well clear of the clock edges), the
    active-low clear/reset now and then."""
    rnd = random.Random(seed)
    clk = _clock_pin(ci)
    ins = [p for p, v in ci.ports.items() if v == "input"]
    ev = [(0, p, 1 if p.endswith("_B") else rnd.randint(0, 1)) for p in ins]
    for k in range(cycles):
        t = k * period
        if clk:
            ev += [(t + period // 2, clk, 1), (t + period, clk, 0)]
        for p in ins:
            if p == clk:
                continue
            for frac in (0.25, 0.75):
                if p.endswith("_B"):
                    v = 0 if rnd.random() < 0.1 else 1
                else:
                    v = rnd.randint(0, 1)
                ev.append((t + int(frac * period), p, v))
    return sorted(ev)


def _tb_sequence(ci, module: str, ev, tb: Path, power_up: dict | None = None):
    """Testbench applying ``ev``; ``power_up``: {net: value} forced for the first 100 ps
    (a random power-up state of a gate-level model, which otherwise starts unknown)."""
    ins = [p for p, v in ci.ports.items() if v == "input"]
    outs = [p for p, v in ci.ports.items() if v == "output"]
    lines = ["`timescale 1ns/1ps", "module tb;"]
    lines += [f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]
    lines.append(f"  {module} dut ({', '.join(f'.{p}({p})' for p in ci.ports)});")
    if power_up:
        lines.append("  initial begin")
        lines += [f"    force dut.{n} = 1'b{v};" for n, v in power_up.items()]
        lines.append("    #0.100;")
        lines += [f"    release dut.{n};" for n in power_up]
        lines.append("  end")
    lines.append("  initial begin")
    now = 0
    for t, p, v in ev:
        if t != now:
            # sample just before every change (all gates settled), in ps
            lines.append(f"    #{(t - now - 1) / 1000:.3f} $display(\"S {now} %b\", {{{', '.join(outs)}}}); #0.001;")
            now = t
        lines.append(f"    {p} = 1'b{v};")
    lines.append(f"    #1 $display(\"S {now} %b\", {{{', '.join(outs)}}});")
    lines.append("    $finish;")
    lines += ["  end", "endmodule"]
    tb.write_text("\n".join(lines) + "\n")


def _structural_file(ci, out: Path) -> tuple[Path, str]:
    """The design's gates with an (inertial) delay of 5..15 ps each, drawn per gate: unequal
    delays let a loop started in an inconsistent power-up state settle instead of ringing."""
    m = verilog.structural_model(ci, name=f"{ci.name}__gates")
    rnd = random.Random(ci.name)
    m["body"] = [re.sub(r"^assign (\([a-z01, ]+\) )?",
                        lambda x: f"assign {x.group(1) or ''}#{rnd.randint(5, 15) / 1000:.3f} ", b)
                 for b in m["body"]]
    f = out / f"{ci.name}__gates.v"
    f.write_text(verilog.render([m]))
    return f, m["name"]


def _sampled(text):
    return [(int(t), v) for t, v in re.findall(r"^S (\d+) (\S+)$", text, re.M)]


def _designs_not_built(cells, out: Path) -> list:
    """Gate-level designs (cells/*_designs.py) not (yet) among the fixed cells, e.g. clock gates
    still being laid out: their models are written here and checked the same way."""
    built = {n for _, n, _ in cells}
    extra = [("design", n, {}) for mod in catalog._design_modules() for n in mod.NAMES if n not in built]
    for fam, n, p in extra:
        (out / f"{n}.v").write_text(verilog.render([verilog.model(catalog.info(fam, n, p))]))
    return extra


def _model_and_gates(ci, name: str, out: Path, tag: str) -> tuple[list, list]:
    """Samples of the behavioural model ``name`` and of its gates (_structural_file) under the
    same random stimulus: [(ps, outputs)] each."""
    ev = _stimulus(ci, 40, seed=len(name))
    sf, smod = _structural_file(ci, out)
    rnd = random.Random(name)
    # the gates start unknown: every net gets a random power-up value (a design whose state
    # only settles from a known one, like the data-gated flip-flop whose clock is enabled
    # by Q != D, would otherwise stay unknown)
    internal = sorted({n for g in ci.design.gates for n in g[2].values()}
                      - {p for p, v in ci.ports.items() if v == "input"})
    res = {}
    for mod, files, init in ((name, [out / f"{name}.v"], None),
                             (smod, [sf], {n: rnd.randint(0, 1) for n in internal})):
        tb = out / f"tb_{tag}_{mod}.v"
        _tb_sequence(ci, mod, ev, tb, init)
        res[mod] = _sampled(run_iverilog(files + [tb], "tb", out / f"sim_{tag}"))
    return res[name], res[smod]


def test_behavioural_models_match_their_gates(models):
    out, cells, _ = models
    checked, skipped_tg, skew = [], [], []
    for family, name, params in cells + _designs_not_built(cells, out):
        ci = catalog.info(family, name, params)
        if ci.design is None or verilog.behavioural(ci) is None:
            continue
        if any(g[0] == "tgate" for g in ci.design.gates):
            # a unit-delay switch model of the two-phase transmission-gate references has the
            # clock-overlap race that the real cells resolve by device strength: these are
            # checked against their extracted netlists instead (test_views_verilog_spice.py)
            skipped_tg.append(name)
            continue
        if seq_designs.skew_ordered(name):
            # one clock edge is ordered by the gates' switching thresholds (seq_designs
            # .skew_ordered): gates with arbitrary logic delays race there, as above; these too
            # are checked against their extracted netlists (test_views_verilog_spice.py)
            skew.append(name)
            continue
        a, b = _model_and_gates(ci, name, out, "seq")
        assert len(a) == len(b) > 100
        # after a warm-up of 10 cycles (power-up states differ) every sample is known and equal
        late = [(t, x, y) for (t, x), (_, y) in zip(a, b) if t >= 10 * 10_000]
        assert all(set(x + y) <= set("01") for _, x, y in late), (name, late[:5])
        assert len({x for _, x, _ in late}) > 1, name  # the output moves
        diff = [(t, x, y) for t, x, y in late if x != y]
        assert not diff, (name, diff[:5])
        checked.append(name)
    assert {"lu_dff_sg_x1", "lu_dlat_sg_x1", "lu_dlatn_sg_x1", "lu_dlatr_sg_x1"} <= set(checked + skew)
    assert {"lu_dlatn_sg_x1", "lu_dff_sgb_x1", "lu_dgff_x1"} <= set(checked)
    print(f"checked {checked}; left to the SPICE check: transmission-gate references {skipped_tg}, "
          f"skew-ordered {skew}")


def test_skew_ordered_designs_race_at_logic_level(models):
    """Why the skew-ordered cells are left to the SPICE check: their gates with the logic delays
    above disagree with the model (the edge order that the thresholds keep is lost)."""
    out, cells, _ = models
    name = "lu_dff_sg_x1"
    assert seq_designs.skew_ordered(name)
    a, b = _model_and_gates(catalog.info("seq", name, {}), name, out, "race")
    late = [(t, x, y) for (t, x), (_, y) in zip(a, b) if t >= 10 * 10_000]
    assert any(x != y for _, x, y in late), "the gate-level model no longer races: check it here"


def test_a_wrong_model_is_caught(models):
    """The behavioural-vs-gates check is not vacuous: a flip-flop model clocked on the wrong
    edge differs from its gates."""
    out, cells, _ = models
    ci = catalog.info("seq", "lu_dff_sg_x1", {})
    m = verilog.behavioural(ci)
    m["body"] = [b.replace("posedge CLK", "negedge CLK") for b in m["body"]]
    m["name"] = "lu_dff_sg_x1__wrong"
    f = out / "lu_dff_sg_x1__wrong.v"
    f.write_text(verilog.render([m]))
    sf, smod = _structural_file(ci, out)
    ev = _stimulus(ci, 40, seed=3)
    res = []
    for mod, files in ((m["name"], [f]), (smod, [sf])):
        tb = out / f"tb_wrong_{mod}.v"
        _tb_sequence(ci, mod, ev, tb)
        res.append(_sampled(run_iverilog(files + [tb], "tb", out / "sim")))
    diff = [1 for (_, x), (_, y) in zip(*res) if set(x + y) <= set("01") and x != y]
    assert len(diff) > 5


def test_structural_clock_mux_follows_the_select(models):
    out, cells, _ = models
    muxes = []
    for family, name, params in cells + _designs_not_built(cells, out):
        ci = catalog.info(family, name, params)
        if ci.design is None or verilog.behavioural(ci) is not None:
            continue
        muxes.append(ci)
    assert muxes, "no cell with a structural-only model: the lu_gfmux2 models are structural"
    for ci in muxes:
        if set(ci.ports) != {"CLK0", "CLK1", "S", "CLK_OUT"}:
            pytest.fail(f"{ci.name}: no check written for a structural-only model with ports {list(ci.ports)}")
        # CLK0 period 10 ns, CLK1 period 14 ns; S held for 20 CLK0 cycles at a time
        ev = []
        for t in range(0, 400_000, 5_000):
            ev.append((t, "CLK0", (t // 5_000) % 2))
        for t in range(0, 400_000, 7_000):
            ev.append((t, "CLK1", (t // 7_000) % 2))
        for k, s in enumerate((0, 1, 0, 1)):
            ev.append((k * 100_000, "S", s))
        ev.sort()
        tb = out / f"tb_mux_{ci.name}.v"
        _tb_sequence(ci, ci.name, ev, tb)
        samples = _sampled(run_iverilog([out / f"{ci.name}.v", tb], "tb", out / "sim"))
        state = {}
        evi = 0
        bad, checked = [], 0
        for t, v in samples:
            while evi < len(ev) and ev[evi][0] <= t:
                state[ev[evi][1]] = ev[evi][2]
                evi += 1
            if t % 100_000 < 60_000:  # let the switch-over finish
                continue
            want = state["CLK1"] if state["S"] else state["CLK0"]
            checked += 1
            if v != str(want):
                bad.append((t, v, want))
        assert checked > 20 and not bad, (ci.name, bad[:5])
