"""Reduced block (issue 7): the small variant of block/rtl/lu_clkblock.v (2 registers of 2 bits,
and lu_clkblock_aux: every row cell of the library is in the routed block, issue 49)
through ORFS synthesis, placement, CTS and routing on ihp-sg13g2, then the kit's sign-off of the
final GDS: LVS against OpenROAD write_cdl -include_fillers + kit CDL + lugate CDL (verdict from
the .lvsdb), DRC with the FULL deck (density included), and gate-level simulation of the routed
netlist against the testbench's reference model.

test_kit_small_block runs the same block built from the kit's equivalents
(block/rtl/kit_equiv.v), which checks the chain apart from lugate's cells.

Everything is built here, into a folder of this run's own (build/tests/block/run-*): the cells
(lugate.build), their LEF and Verilog views (lugate.views.lef / .verilog), the flow's views
(lugate.flows.block.views), then the flows with cores = lugate.parallel.jobs().

DRC: the non-density rules must be clean; a violation there fails unless NOT_MET.toml lists it
(row ``block.<variant>.drc.<rule>``). The density rules cannot pass before the block gets fill
(none is added yet): ``block.<variant>.density`` in NOT_MET.toml, checked by lugate.notmet.
"""
import shutil
from pathlib import Path

import pytest

from cases_util import apply_patch
from lugate import build, notmet
from lugate.flows import block
from lugate.parallel import jobs, run_folder
from lugate.views import lef, verilog

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "cases" / "gls" / "reference_fault.patch"   # deliberate test bug


@pytest.fixture(scope="module")
def run(build_dir) -> dict:
    """This run's folder: the library (GDS, CDL, LEF, Verilog) in lib/, the flow's views in views/."""
    base = run_folder(build_dir / "block", "run")
    lib = base / "lib"
    build.main(["--out", str(lib)])
    lef.write_all(lib)
    verilog.write_all(lib)
    views_dir = base / "views"
    info = block.views(lib, ROOT / "lib", views_dir)
    assert info["gds_cells"] > 0
    return {"base": base, "lib": lib, "views": views_dir}


def _flow_and_signoff(run: dict, variant: str) -> dict:
    views = run["views"]
    block.flow(variant, cores=jobs(), views_dir=views, liberty=views / "liberty", base=run["base"])
    # DRC --mp=1: one KLayout run of all tables is faster than one per table (drc_full_deck)
    return block.signoff(variant, views, mp=1, base=run["base"])


def _check_drc(variant: str, drc: dict) -> None:
    """Non-density rules clean (or each listed as a known shortfall, one row per rule); the
    density rules through their NOT_MET.toml row."""
    listed = {r for r in notmet.rows() if r.startswith(f"block.{variant}.drc.")}
    for rule in sorted(set(drc["other"]) | {r.removeprefix(f"block.{variant}.drc.") for r in listed}):
        n = drc["other"].get(rule, 0)
        notmet.check(f"block.{variant}.drc.{rule}", n == 0,
                     f"{n} marker(s) of {rule} (kit DRC, full deck, 6_final.gds)")
    figs = drc.get("density_figures", {})
    notmet.check(f"block.{variant}.density", not drc["density"],
                 "markers per density rule: " + (", ".join(
                     f"{k}: {n}" + (f" ({figs[k]})" if k in figs else "") for k, n in drc["density"].items())
                     or "none") + " (kit DRC, full deck, 6_final.gds, no fill)")


def _check_every_cell(variant: str, counts: dict) -> None:
    """Every library cell has an instance in the routed block (6_final.odb), or a NOT_MET.toml
    row ``block.<variant>.cell.<name>`` says why not."""
    missing = set(block.cells_missing(counts))
    for cell in block.library_cells():
        notmet.check(f"block.{variant}.cell.{cell}", cell not in missing,
                     f"no instance of {cell} in 6_final.odb")


def _check_gls(run: dict, variant: str) -> None:
    # SDF at all three corners: a path STA does not time (through a cell without arcs) showed
    # only at slow, where the clock reaches the flip-flops latest
    corners = ("slow", "typ", "fast")
    g = block.gls(variant, run["views"], run["lib"], cycles=500, corners=corners, base=run["base"])
    assert g["pass"] and g["zero_delay"]["mismatches"] == 0, g
    for c in corners:
        assert g[f"sdf_{c}"]["mismatches"] == 0 and g[f"sdf_{c}"]["sdf_errors"] == 0, (c, g[f"sdf_{c}"])
    # the same zero-delay run on a copy of the testbench with a deliberate fault must mismatch
    gd = block.work_dir(variant, run["base"]) / "gls"
    fault = gd / "fault"
    fault.mkdir(exist_ok=True)
    shutil.copy(gd / "tb.v", fault / "tb.v")
    apply_patch(FAULT, fault)
    sources = [fault / "tb.v", block.results_dir(variant, run["base"]) / "6_final.v",
               run["lib"] / "lugate.v", *block.kit_verilog()]
    bad = block._simulate(fault, "fault", sources, [], [], ["-gspecify"])
    assert bad["mismatches"] > 0, bad


def test_small_block(run):
    """lugate cells: synthesis maps the register file to lu_dff_sg_x1 (the reference
    lu_dff_tg_x1 is dont_use), the block routes, matches LVS, passes the full DRC deck but for
    the listed shortfalls, and the routed netlist passes gate-level simulation against the
    reference model at zero delay and with SDF (slow, typ, fast)."""
    out = _flow_and_signoff(run, "small")
    counts = out["stats"]["counts"]
    _check_every_cell("small", counts)
    # synthesis maps the register file (W x NREG bits) to lu_dff_sg_x1, never to the reference
    # cells: those are in the block once each, as lu_clkblock_aux instantiates them
    W, _, NREG = block.VARIANT_PARAMS["small"]
    assert counts.get("lu_dff_sg_x1") == W * NREG, counts
    assert counts.get("lu_dff_tg_x1") == 1 and counts.get("lu_dlat_tg_x1") == 1, counts
    assert out["lvs"]["match"], out["lvs"]
    _check_gls(run, "small")
    _check_drc("small", out["drc"])


def test_kit_small_block(run):
    """The same small block from the kit's equivalents: checks the flow and sign-off chain
    (ORFS config, write_cdl -include_fillers, kit LVS verdict from the .lvsdb, full-deck DRC,
    GLS) on its own."""
    out = _flow_and_signoff(run, "kit-small")
    assert out["stats"]["counts"].get("sg13g2_lgcp_1", 0) >= 1
    assert not any(c.startswith("lu_") for c in out["stats"]["counts"]), out["stats"]["counts"]
    assert out["lvs"]["match"], out["lvs"]
    _check_gls(run, "kit-small")
    _check_drc("kit-small", out["drc"])
