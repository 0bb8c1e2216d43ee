"""Reduced block (issue 7): the small variant of block/rtl/lu_clkblock.v (2 registers of 2 bits)
through ORFS synthesis, placement, CTS and routing on ihp-sg13g2, then kit LVS of the final GDS
against OpenROAD write_cdl -include_fillers + kit CDL + lugate CDL (verdict from the .lvsdb).

test_kit_small_block_lvs runs the same block built from the kit's equivalents
(block/rtl/kit_equiv.v), which checks the chain apart from lugate's cells.

Out of the default run: set LUGATE_BLOCK_TEST=1 (or `make block-test`). Needs the library views
(`make` and `make views`: build/lib/*.gds, *.cdl, lugate.lef) and ORFS at $FLOW_HOME.
"""
import os
import shutil
from pathlib import Path

import pytest

pytestmark = pytest.mark.skipif(not os.environ.get("LUGATE_BLOCK_TEST"),
                                reason="block flow takes minutes: set LUGATE_BLOCK_TEST=1")

ROOT = Path(__file__).resolve().parents[1]


def _run(variant: str) -> dict:
    from lugate.flows import block

    lib = ROOT / "build/lib"
    if not (lib / "lugate.lef").exists() or not list(lib.glob("lu_*.gds")):
        pytest.fail("library views missing: run `make` and `make views` first")
    views_dir = ROOT / "build/block/views"
    info = block.views(lib, ROOT / "lib", views_dir)
    assert info["gds_cells"] > 0
    wd = block.work_dir(variant)
    if wd.exists():
        shutil.rmtree(wd)  # a fresh flow, not a cached one
    block.flow(variant, cores=int(os.environ.get("LUGATE_BLOCK_CORES", "2")),
               views_dir=views_dir, liberty=views_dir / "liberty")
    return block.signoff(variant, views_dir, mp=2, drc=False)


def test_small_block_lvs():
    """lugate cells: synthesis maps the register file to lu_dff_sg_x1 (the reference
    lu_dff_tg_x1 is dont_use), the block routes and matches LVS, and the routed netlist passes
    gate-level simulation against the reference model at zero delay and with SDF (typ)."""
    from lugate.flows import block

    out = _run("small")
    counts = out["stats"]["counts"]
    # the block's lugate cells are in the routed block
    for cell in ("lu_dff_sg_x1", "lu_dgff_x1", "lu_dlat_sg_x1", "lu_dlatn_sg_x1",
                 "lu_icg_x1", "lu_icgn_x1"):
        assert counts.get(cell, 0) >= 1, (cell, counts)
    assert "lu_dff_tg_x1" not in counts and "lu_dlat_tg_x1" not in counts, counts
    assert out["lvs"]["match"], out["lvs"]
    g = block.gls("small", ROOT / "build/block/views", ROOT / "build/lib", cycles=500, corners=("typ",))
    assert g["pass"] and g["zero_delay"]["mismatches"] == 0 and g["sdf_typ"]["mismatches"] == 0


def test_kit_small_block_lvs():
    """The same small block from the kit's equivalents: checks the flow and sign-off chain
    (ORFS config, write_cdl -include_fillers, kit LVS verdict from the .lvsdb) on its own."""
    out = _run("kit-small")
    assert out["stats"]["counts"].get("sg13g2_lgcp_1", 0) >= 1
    assert out["lvs"]["match"], out["lvs"]
