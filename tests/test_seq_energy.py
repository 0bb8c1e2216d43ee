"""The independent activity bench (lugate.char.activity) against the Liberty bench
(lugate.char.bench), on the extracted kit sg13g2_dfrbp_1 and on the flip-flop synthesis maps to
(seq_designs.MAPPED_FF), at tt 1.20 V 27 C:

* energy per cycle from VDD: activity 0 with D held at 0 against bench.energy's "idle" (which
  holds D = 0), activity 1 (mean of the runs with D starting at 0 and at 1) against
  bench.energy's "toggle", within 10 %, on bench.energy's own period, slew and load
  (bench.ENERGY_*);
* the clock pin's capacitance (mean of its rising and falling edge) against bench.pin_caps,
  within 15 %.

Each comparison is one function (:func:`agree`); a planted case (the activity bench's figure
doubled) must fail it.  The two benches share no measuring code: edges are linear ramps here and
driver-shaped there, 40 counted cycles here and 3 there.  Also: the D-change cycles are set by
count, and bad arguments raise ValueError naming the parameter.
"""
from __future__ import annotations

import math
from pathlib import Path

import pytest

from lugate import build
from lugate.cells import seq_designs as sd
from lugate.char import activity as act, bench, cells, seq_cells as sc

pytestmark = [pytest.mark.kit]

ENERGY_TOL = 0.10
CAP_TOL = 0.15
KIT_FF = "sg13g2_dfrbp_1"
CELLS = (KIT_FF, sd.MAPPED_FF)


def agree(ours: float, ref: float, tol: float) -> tuple[bool, str]:
    """(|ours / ref - 1| <= tol, the comparison in words)."""
    if not (ref > 0 and math.isfinite(ours)):
        return False, f"no comparison: ours {ours!r}, reference {ref!r}"
    r = ours / ref
    return abs(r - 1) <= tol, f"{ours:.4e} vs {ref:.4e} = {r:.3f}x (tolerance {tol:.0%})"


@pytest.fixture(scope="module")
def specs(tmp_path_factory):
    out = tmp_path_factory.mktemp("seq_energy")
    g, c = build.write_cell(out, "seq", sd.MAPPED_FF, {"cell": sd.MAPPED_FF})
    return {sd.MAPPED_FF: sc.lugate_seq_cell(sd.MAPPED_FF, g, c).spec,
            KIT_FF: sc.kit_seq_cell(KIT_FF).spec}


CORNER = sc.kit_corner("tt", 27)
ON_BENCH = dict(load=bench.ENERGY_LOAD, slew=bench.ENERGY_SLEW, period=bench.ENERGY_PERIOD)


@pytest.mark.parametrize("cell", CELLS)
def test_energy_agrees_with_the_liberty_bench(specs, cell):
    spec = specs[cell]
    ref = bench.energy(spec, CORNER)
    idle, toggle = ref["idle"]["vdd_energy"], ref["toggle"]["vdd_energy"]
    e0 = act.energy(spec, CORNER, 0.0, **ON_BENCH)
    e1 = act.energy(spec, CORNER, 1.0, **ON_BENCH)
    assert e1["changes"] == e1["cycles"] == act.CYCLES and e0["changes"] == 0
    for e in (e0, e1):
        assert e["vdd"] == pytest.approx((e["vdd_d0"] + e["vdd_d1"]) / 2)
    for what, ours, theirs in (("activity 0, D = 0 vs idle", e0["vdd_d0"], idle),
                               ("activity 1 vs toggle", e1["vdd"], toggle)):
        ok, how = agree(ours, theirs, ENERGY_TOL)
        assert ok, f"{cell} {what}: {how}"
        planted, how2 = agree(2 * ours, theirs, ENERGY_TOL)
        assert not planted, f"{cell} {what}: the doubled figure passed ({how2})"
    assert e1["vdd"] > e0["vdd"] > 0 and e1["clock"] > 0


@pytest.mark.parametrize("cell", CELLS)
def test_clock_cap_agrees_with_pin_caps(specs, cell):
    spec = specs[cell]
    ref = bench.pin_caps(spec, CORNER)[spec.clock]
    theirs = (ref["rise"] + ref["fall"]) / 2
    ours = act.clock_cap(spec, CORNER)
    assert ours["mean"] == pytest.approx((ours["rise"] + ours["fall"]) / 2)
    ok, how = agree(ours["mean"], theirs, CAP_TOL)
    assert ok, f"{cell} CLK capacitance: {how}"
    planted, how2 = agree(2 * ours["mean"], theirs, CAP_TOL)
    assert not planted, f"{cell} CLK capacitance: the doubled figure passed ({how2})"


@pytest.mark.parametrize("a, cycles, n", [(0.0, 40, 0), (0.1, 40, 4), (0.25, 40, 10), (1.0, 40, 40),
                                          (0.5, 7, 4), (0.3, 5, 2)])
def test_changes_are_counted_not_drawn(a, cycles, n):
    got = act.change_cycles(a, cycles, seed=3)
    assert len(got) == n == round(a * cycles)
    assert len(set(got)) == n and all(1 <= k <= cycles for k in got)
    assert got == act.change_cycles(a, cycles, seed=3)                 # the seed fixes them
    assert act.change_cycles(1.0, cycles) == tuple(range(1, cycles + 1))


def test_different_seeds_place_the_changes_differently():
    assert act.change_cycles(0.25, 40, seed=1) != act.change_cycles(0.25, 40, seed=2)


def _a_flip_flop_spec() -> cells.CellSpec:
    """A spec that is never simulated (the arguments are refused first)."""
    return cells.CellSpec(name="ff", netlist=Path("ff.sp"), subckt="ff",
                          pins=("CLK", "D", "Q", "VDD", "VSS"), inputs=("CLK", "D"), outputs=("Q",),
                          kind="dff_pos", clock="CLK", data="D", q="Q")


@pytest.mark.parametrize("bad", [-0.1, 1.01, float("nan"), "0.5", True, None])
def test_bad_activity_is_refused(bad):
    with pytest.raises(ValueError, match=r"activity=.*must be a number from 0 to 1"):
        act.energy(_a_flip_flop_spec(), CORNER, bad)
    with pytest.raises(ValueError, match=r"activity=.*must be a number from 0 to 1"):
        act.change_cycles(bad, 40)


@pytest.mark.parametrize("kw, rule", [
    (dict(cycles=0), r"cycles=0: must be a whole number >= 1"),
    (dict(cycles=2.5), r"cycles=2.5: must be a whole number >= 1"),
    (dict(period=0.0), r"period=0.0: must be a finite number > 0"),
    (dict(slew=-1e-12), r"slew=-1e-12: must be a finite number > 0"),
    (dict(load=-1e-15), r"load=-1e-15: must be a finite number >= 0"),
    (dict(slew=1e-9), r"slew=1e-09: its ramp .* must fit in period / 8"),
])
def test_bad_bench_arguments_are_refused(kw, rule):
    with pytest.raises(ValueError, match=rule):
        act.energy(_a_flip_flop_spec(), CORNER, 0.5, **kw)


def test_a_combinational_cell_is_refused():
    inv = cells.CellSpec(name="inv", netlist=Path("inv.sp"), subckt="inv", pins=("A", "Y", "VDD", "VSS"),
                         inputs=("A",), outputs=("Y",), function={"Y": "not A"})
    with pytest.raises(ValueError, match=r"spec inv: must be a flip-flop or latch"):
        act.energy(inv, CORNER, 0.5)
    with pytest.raises(ValueError, match=r"spec inv: must be a flip-flop or latch"):
        act.clock_cap(inv, CORNER)
