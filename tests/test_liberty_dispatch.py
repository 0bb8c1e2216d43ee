"""Which benches views.liberty_char.characterise runs for each kind of cell (no simulation).

A recording executor takes every submitted bench and fails it, so characterise stops at its
first result; the test reads what was submitted.  Caught: combinational cells sent down the
flip-flop path (bench.clk_to_q on lu_inv_x2), which a fresh `make liberty` hit at every corner.
"""
from __future__ import annotations

from concurrent.futures import Future
from pathlib import Path

import pytest

from lugate.char.cells import CellSpec
from lugate.views import liberty_char as lc


class _Recorder:
    def __init__(self):
        self.names = []

    def submit(self, fn, *a, **kw):
        self.names.append(getattr(fn, "__name__", str(fn)))
        f = Future()
        f.set_exception(RuntimeError("recorded, not run"))
        return f


def _prepared(kind, name, ports, spec_kw, gate=None):
    pins = (*ports, "VDD", "VSS")
    ins = tuple(p for p, d in ports.items() if d == "input")
    outs = tuple(p for p, d in ports.items() if d == "output")
    spec = CellSpec(name=name, netlist=Path("/nonexistent.spice"), subckt=name, pins=pins,
                    inputs=ins, outputs=outs, **spec_kw)
    cell = lc.LibCell(name, "f", {}, kind, ports, {})
    return lc.Prepared(cell, spec, [(spec, list(ins))], None, 1.0, None, gate=gate)


CASES = {
    "comb": (_prepared("comb", "inv", {"A": "input", "Y": "output"},
                       {"function": {"Y": "not A"}}),
             {"comb_tables", "pin_caps", "leakage", "energy"}, {"clk_to_q", "constraint_table"}),
    "dff_pos": (_prepared("dff_pos", "dff", {"D": "input", "CLK": "input", "Q": "output"},
                          {"kind": "dff_pos", "clock": "CLK", "data": "D", "q": "Q"}),
                {"clk_to_q", "constraint_table", "mpw_line", "leakage"}, {"comb_tables"}),
    "icg_pos": (_prepared("icg_pos", "icg", {"CLK": "input", "EN": "input", "GCLK": "output"},
                          {"function": {"GCLK": "CLK"}, "held": {"EN": 1}}, gate=object()),
                {"comb_tables", "icg_table", "leakage"}, {"clk_to_q", "constraint_table"}),
}


@pytest.mark.parametrize("kind", list(CASES))
def test_benches_per_kind(kind):
    p, want, never = CASES[kind]
    ex = _Recorder()
    with pytest.raises(RuntimeError, match="recorded, not run"):
        lc.characterise(p, lc.CORNERS["tt"][0], lc.GRIDS["coarse"], ex)
    got = set(ex.names)
    assert want <= got, f"{kind}: benches {sorted(want - got)} not run (ran {sorted(got)})"
    assert not never & got, f"{kind}: wrong benches {sorted(never & got)}"
