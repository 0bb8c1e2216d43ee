"""Verilog functional models, with specify blocks, of every fixed lugate cell (``make views``).

Everything follows from the cell's one spec (views/catalog.py):

* combinational primitives: ``assign`` from the spec's Liberty function;
* the clocked inverter, transmission gate and MOS stack (no Boolean function in the Liberty
  sense): switch-level behaviour (tri-state ``assign``, ``tranif1/tranif0``);
* ties: constant drivers; fill: an empty module (as the kit's fill cells);
* sequential cells and clock gates: a behavioural model read from the design's Liberty-style
  function (``ff``: next_state/clocked_on/clear/preset, ``latch``: data_in/enable/clear/preset,
  ``clock_gate``: latch_posedge/latch_negedge with enable/test), outputs as expressions of the
  state IQ/IQN;
* any other gate-level design (e.g. the glitch-free clock mux, whose function is sequential but
  not a single ff/latch): a structural model of its gates (``structural_model``), which the
  tests also use to cross-check every behavioural model.

Specify blocks carry zero-delay paths from each input to each output (edge-sensitive from the
clock for sequential cells) and $setuphold/$width checks on the clock/enable, so an SDF from
the Liberty can annotate them. Writes build/lib/<cell>.v and build/lib/lugate.v.
"""
from __future__ import annotations

import argparse
import re
import time
from pathlib import Path

from . import catalog
from .cdl import env

_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()*+']|[01])")


def vexpr(expr: str) -> str:
    """Liberty Boolean expression -> Verilog (``!`` -> ``~``, ``*``/``+`` -> ``&``/``|``,
    constants 0/1 -> 1'b0/1'b1). Implicit AND by juxtaposition is not used in lugate specs and
    is refused."""
    out, pos, prev = [], 0, None
    s = expr.strip()
    while pos < len(s):
        m = _TOKEN.match(s, pos)
        if not m:
            raise ValueError(f"cannot translate {expr!r} at {s[pos:]!r}")
        t = m.group(1)
        pos = m.end()
        operand = re.match(r"[A-Za-z_0-9]", t) is not None
        if operand and prev is not None and (re.match(r"[A-Za-z_0-9]", prev) or prev == ")"):
            raise ValueError(f"implicit AND in {expr!r}: write '&'")
        out.append({"!": "~", "*": "&", "+": "|", "0": "1'b0", "1": "1'b1"}.get(t, t))
        if t == "'":
            raise ValueError(f"postfix ' in {expr!r}: write '!'")
        prev = t
    return " ".join(out).replace("~ ", "~").replace("( ", "(").replace(" )", ")")


def _names(expr: str) -> list[str]:
    return [t for t in re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expr)]


def _edge(expr: str) -> tuple[str, str, str]:
    """A clock/enable expression 'X' or '!X' -> (pin, active edge, inactive edge)."""
    e = expr.replace(" ", "")
    if re.fullmatch(r"[A-Za-z_]\w*", e):
        return e, "posedge", "negedge"
    m = re.fullmatch(r"!([A-Za-z_]\w*)", e)
    if m:
        return m.group(1), "negedge", "posedge"
    raise ValueError(f"clock/enable {expr!r} is not a pin or an inverted pin")


def _io(ci) -> tuple[list[str], list[str], list[str], list[str]]:
    ins = [p for p, d in ci.ports.items() if d == "input"]
    outs = [p for p, d in ci.ports.items() if d == "output"]
    inouts = [p for p, d in ci.ports.items() if d == "inout"]
    decls = []
    for kind, ps in (("output", outs), ("input", ins), ("inout", inouts)):
        if ps:
            decls.append(f"{kind} {', '.join(ps)}")
    return ins, outs, inouts, decls


def _module(ci, body, specify, decls, doc):
    return {"name": ci.name, "ports": list(ci.ports), "decls": decls, "body": body,
            "specify": specify, "doc": doc}


def _comb_paths(ins, outs):
    return [f"({i} => {o}) = (0.0, 0.0)" for o in outs for i in ins]


# the C2MOS stack as switches: pulled down while A & CLK, up while !A & !CLKB
_CINV = "({A} & {CLK}) ? 1'b0 : (~{A} & ~{CLKB}) ? 1'b1 : 1'bz"


# ---- behavioural models --------------------------------------------------------------------

def behavioural(ci) -> dict | None:
    ins, outs, inouts, decls = _io(ci)
    f = ci.function
    if ci.kind == "fill":
        return _module(ci, [], [], [], "fill (no function)")
    if ci.kind in ("tiehi", "tielo"):
        (o, v), = f.items()
        return _module(ci, [f"buf ({o}, {vexpr(v)});"], [], decls, f"tie, {o} = {v}")
    if ci.kind in ("comb", "welltap"):
        body = [f"assign {o} = {vexpr(f[o])};" for o in outs]
        return _module(ci, body, _comb_paths(ins, outs), decls, "; ".join(f"{o} = {f[o]}" for o in outs))
    if ci.kind == "cinv":
        (o,) = outs
        body = [f"assign {o} = {_CINV.format(A='A', CLK='CLK', CLKB='CLKB')};"]
        return _module(ci, body, _comb_paths(ins, outs), decls,
                       f"{o} = !A while CLK=1 and CLKB=0, high impedance while CLK=0 and CLKB=1")
    if ci.kind == "tgate":
        # CLK=1, CLKB=0: both devices on, a full switch. CLK=CLKB: one device on, which passes
        # its strong level (NMOS 0, PMOS 1) fully and its weak one only to a threshold away from
        # the rail (SPICE: 0.50 / 0.70 V at tt): that side reads x. CLK=0, CLKB=1: off.
        # The one-device states are two weak drivers, each side from the other's value. (A
        # switch whose control read its own terminals, as this model had, oscillated without
        # end at zero delay while CLK and CLKB were equal with A and Y apart: the block's SDF
        # simulation hung at time 0, CLK and CLKB being 2.5 ps apart there.)
        one = ("(n_only ? ({s} === 1'b0 ? 1'b0 : {s} === 1'b1 ? 1'bx : 1'bz) : "
               "p_only ? ({s} === 1'b1 ? 1'b1 : {s} === 1'b0 ? 1'bx : 1'bz) : 1'bz)")
        body = ["wire n_only = CLK & CLKB, p_only = ~CLK & ~CLKB;",
                "tranif1 (A, Y, CLK & ~CLKB);",
                "assign (weak0, weak1) Y = " + one.format(s="A") + ";",
                "assign (weak0, weak1) A = " + one.format(s="Y") + ";"]
        return _module(ci, body, [], decls,
                       "switch between A and Y: on while CLK=1 and CLKB=0; with CLK=CLKB only the "
                       "strong level of the one device on passes (0 while both are 1, 1 while both "
                       "are 0), the weak one gives x; off while CLK=0 and CLKB=1")
    if ci.kind == "mos_stack":
        gates = ins
        nmos = str(ci.extra["type"]).lower() == "nmos"
        op = " & " if str(ci.extra["connection"]).lower() == "series" else " | "
        on = op.join(g if nmos else f"~{g}" for g in gates)
        val = "1'b0" if nmos else "1'b1"
        body = [f"assign D = ({on}) ? {val} : 1'bz;"]
        return _module(ci, body, [], decls, f"{'pull-down' if nmos else 'pull-up'} of D through "
                       f"{ci.extra['connection']} {ci.extra['type']} gated by {', '.join(gates)}")
    if "ff" in f:
        return _ff(ci, ins, outs, decls)
    if "latch" in f:
        return _latch(ci, ins, outs, decls)
    if "clock_gate" in f:
        return _clock_gate(ci, ins, outs, decls)
    return None


def _state_outputs(ci, outs, iq, iqn):
    body = [f"assign {iqn} = ~{iq};"]
    for o in outs:
        body.append(f"assign {o} = {vexpr(ci.function[o])};")
    return body


def _async(f, iq):
    """Asynchronous clear/preset as (condition, value) pairs, clear first (Liberty's default
    clear_preset_var is L when both are active)."""
    out = []
    if "clear" in f:
        out.append((vexpr(f["clear"]), "1'b0"))
    if "preset" in f:
        out.append((vexpr(f["preset"]), "1'b1"))
    return out


def _ff(ci, ins, outs, decls):
    f = ci.function
    iq, iqn = f["ff"]
    clk, edge, _ = _edge(f["clocked_on"])
    asyncs = _async(f, iq)
    sens = [f"{edge} {clk}"]
    for cond, _v in asyncs:
        pin, e, _ = _edge(cond.replace("~", "!"))
        sens.append(f"{e} {pin}")
    chain = "".join(f"if ({c}) {iq} <= {v}; else " for c, v in asyncs)
    body = [f"always @({' or '.join(sens)}) {chain}{iq} <= {vexpr(f['next_state'])};"]
    body += _state_outputs(ci, outs, iq, iqn)
    data = [p for p in _names(f["next_state"]) if p in ins]
    spec = []
    for o in outs:
        spec.append(f"({edge} {clk} => ({o} +: {vexpr(f['next_state'])})) = (0.0, 0.0)")
        for c, v in asyncs:
            pin, e, _ = _edge(c.replace("~", "!"))
            spec.append(f"({e} {pin} => ({o} +: {v})) = (0.0, 0.0)")
    spec += [f"$setuphold ({edge} {clk}, {d}, 0.0, 0.0, notifier)" for d in data]
    spec += [f"$width (posedge {clk}, 0.0, 0, notifier)", f"$width (negedge {clk}, 0.0, 0, notifier)"]
    return _module(ci, body, spec, decls + [f"reg {iq}", f"wire {iqn}", "reg notifier"],
                   f"flip-flop: {iq} <= {f['next_state']} on {edge} {clk}")


def _latch(ci, ins, outs, decls):
    f = ci.function
    iq, iqn = f["latch"]
    en, open_edge, close_edge = _edge(f["enable"])
    asyncs = _async(f, iq)
    chain = "".join(f"if ({c}) {iq} = {v}; else " for c, v in asyncs)
    body = [f"always @(*) {chain}if ({vexpr(f['enable'])}) {iq} = {vexpr(f['data_in'])};"]
    body += _state_outputs(ci, outs, iq, iqn)
    data = [p for p in _names(f["data_in"]) if p in ins]
    spec = []
    for o in outs:
        spec += [f"({d} => {o}) = (0.0, 0.0)" for d in data]
        spec.append(f"({open_edge} {en} => ({o} +: {vexpr(f['data_in'])})) = (0.0, 0.0)")
        for c, v in asyncs:
            pin, e, _ = _edge(c.replace("~", "!"))
            spec.append(f"({e} {pin} => ({o} +: {v})) = (0.0, 0.0)")
    spec += [f"$setuphold ({close_edge} {en}, {d}, 0.0, 0.0, notifier)" for d in data]
    spec.append(f"$width ({open_edge} {en}, 0.0, 0, notifier)")
    return _module(ci, body, spec, decls + [f"reg {iq}", f"wire {iqn}", "reg notifier"],
                   f"latch: {iq} = {f['data_in']} while {f['enable']}")


def _clock_gate(ci, ins, outs, decls):
    f = ci.function
    clk = f["clock"]
    enables = [f["enable"]] + ([f["test"]] if "test" in f else [])
    if f["clock_gate"] == "latch_posedge":   # latch transparent while the clock is low
        open_cond, close_edge = f"~{clk}", "posedge"
    elif f["clock_gate"] == "latch_negedge":
        open_cond, close_edge = clk, "negedge"
    else:
        raise ValueError(f"{ci.name}: unknown clock_gate {f['clock_gate']!r}")
    body = [f"always @(*) if ({open_cond}) IQ = {' | '.join(enables)};"]
    body += [f"assign {o} = {vexpr(f[o])};" for o in outs]
    spec = [f"({clk} => {o}) = (0.0, 0.0)" for o in outs]
    spec += [f"$setuphold ({close_edge} {clk}, {e}, 0.0, 0.0, notifier)" for e in enables]
    spec += [f"$width (posedge {clk}, 0.0, 0, notifier)", f"$width (negedge {clk}, 0.0, 0, notifier)"]
    return _module(ci, body, spec, decls + ["reg IQ", "reg notifier"],
                   f"clock gate ({f['clock_gate']}): {', '.join(f'{o} = {f[o]}' for o in outs)}")


# ---- structural (gate-level) models --------------------------------------------------------

GATE = {
    "inv": "assign {Y} = ~{A};",
    "nand2": "assign {Y} = ~({A} & {B});",
    "nor2": "assign {Y} = ~({A} | {B});",
    "aoi21": "assign {Y} = ~(({A1} & {A2}) | {B1});",
    "oai21": "assign {Y} = ~(({A1} | {A2}) & {B1});",
    # in a gate-level design a clocked inverter is the feedback keeper, sized to be overridden
    # by the forward path: pull strength, so that an unknown stored value yields to it
    "cinv": "assign (pull0, pull1) {Y} = " + _CINV + ";",
    "tgate": "tranif1 ({A}, {Y}, {CLK}); tranif0 ({A}, {Y}, {CLKB});",
}


def structural_model(ci, name: str | None = None) -> dict:
    """A gate-level model of a design's gates (zero delay, continuous assignments)."""
    if ci.design is None:
        raise ValueError(f"{ci.name}: no gate-level design")
    ins, outs, inouts, decls = _io(ci)
    nets = sorted({n for _, _, pins, _ in ci.design.gates for n in pins.values()} - set(ci.ports))
    body = [GATE[t].format(**pins) for t, _, pins, _ in ci.design.gates]
    m = _module(ci, body, _comb_paths(ins, outs), decls + ([f"wire {', '.join(nets)}"] if nets else []),
                f"gate-level model of {ci.design.doc or ci.name}")
    if name:
        m["name"] = name
    return m


def model(ci) -> dict:
    m = behavioural(ci)
    if m is None:
        if ci.design is None:
            raise ValueError(f"{ci.name}: no function the Verilog writer understands and no gates")
        m = structural_model(ci)
    return m


def render(modules: list[dict], header: str | None = None) -> str:
    return env().get_template("cell.v.j2").render(modules=modules, header=header)


def write_all(out: Path, cells=None) -> list[Path]:
    out.mkdir(parents=True, exist_ok=True)
    cells = catalog.all_cells() if cells is None else cells
    mods, files = [], []
    for family, name, params in cells:
        m = model(catalog.info(family, name, params))
        mods.append(m)
        f = out / f"{name}.v"
        f.write_text(render([m], f"{name}: written by lugate.views.verilog from its spec"))
        files.append(f)
    lib = out / "lugate.v"
    lib.write_text(render(mods, f"lugate: written by lugate.views.verilog from the specs of {len(mods)} cells"))
    return files + [lib]


def main(argv=None) -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/lib")
    a = ap.parse_args(argv)
    t0 = time.monotonic()
    files = write_all(Path(a.out))
    print(f"{len(files)} Verilog files in {a.out} ({time.monotonic() - t0:.1f} s)")


if __name__ == "__main__":
    main()
