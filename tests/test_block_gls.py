"""Pieces of the block's gate-level simulation (lugate.flows.block gls) that need no routed block:
the SDF/netlist rewrite for Icarus, and the testbench's reference model against the block's RTL
(with lugate's cell models), and a copy of the testbench with a deliberate fault
(tests/cases/gls/reference_fault.patch) that the comparison must report.
About a second; the RTL part needs iverilog and writes lugate.v itself."""
import re
import shutil
from pathlib import Path

import pytest

from cases_util import apply_patch
from lugate.flows import block

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases"
FAULT = CASES / "gls" / "reference_fault.patch"   # deliberate test bug: the reference made wrong
NETLIST = (CASES / "gls_escaped_names.v").read_text()

# SDF of that netlist (a COND entry before an unconditional IOPATH of the same arc)
SDF = (CASES / "gls_escaped_names.sdf").read_text()


def test_sdf_rewrite_for_icarus(tmp_path):
    (tmp_path / "n.v").write_text(NETLIST)
    (tmp_path / "in.sdf").write_text(SDF)
    mapping = block.plain_netlist(tmp_path / "n.v", tmp_path / "p.v")
    assert mapping == {"g_r[0].n": "esc_g_r_0__n", "g_r[0].u_b": "esc_g_r_0__u_b"}
    plain = (tmp_path / "p.v").read_text()
    assert "\\" not in plain
    assert re.search(r"sg13g2_buf_1 esc_g_r_0__u_b\s+\(\.A\(a\), \.X\(esc_g_r_0__n\s*\)\);", plain), plain
    insts = block.netlist_instances(tmp_path / "p.v")
    assert insts == {"esc_g_r_0__u_b", "plain"}
    counts = block.sdf_for_iverilog(tmp_path / "in.sdf", tmp_path / "out.sdf", mapping, insts)
    out = (tmp_path / "out.sdf").read_text()
    assert counts["cond_dropped"] == 1 and "COND" not in out
    assert "(IOPATH S X (0.1168:0.1168:0.1168)" in out        # the unconditional arc stays
    assert "(INSTANCE esc_g_r_0__u_b)" in out
    assert "(INTERCONNECT a esc_g_r_0__u_b.A " in out
    assert "(INTERCONNECT esc_g_r_0__u_b.X plain.A " in out
    assert counts["dropped_instances_not_in_netlist"] == ["clkload0"]
    assert "clkload0" not in out
    assert "(VOLTAGE 1.200:1.200:1.200)" in out
    # every delay value of the kept entries is unchanged
    assert out.count("(0.1414:0.1414:0.1414)") == 1 and out.count("(0.0005:0.0005:0.0005)") == 2


def test_sdf_rewrite_refuses_unknown_cond(tmp_path):
    (tmp_path / "in.sdf").write_text(SDF.replace("(COND A0 == 1'b1 & A1 == 1'b0\n     (IOPATH",
                                                 "(COND A0 (IOPATH"))
    with pytest.raises(RuntimeError, match="COND"):
        block.sdf_for_iverilog(tmp_path / "in.sdf", tmp_path / "out.sdf", {}, {"plain"})


@pytest.mark.parametrize("variant", ["small", "full"])
def test_reference_model_matches_rtl(tmp_path, variant):
    from lugate.views import verilog
    models = verilog.write_all(tmp_path / "views")[-1]     # lugate.v, from the specs (< 1 s)
    W, AW, NREG = block.VARIANT_PARAMS[variant]
    tb = block._TB
    for k, v in dict(W=W, AW=AW, NREG=NREG, CYCLES=500, PERIOD=5.0, TIN=1.0, TSAMPLE=4.95, SEED=3).items():
        tb = tb.replace("{" + k + "}", str(v))
    (tmp_path / "tb.v").write_text(tb)
    rtl = [tmp_path / "tb.v", block.BLOCK / "rtl/lu_clkblock.v", block.BLOCK / "cells_clkgate_lugate.v", models]
    ok = block._simulate(tmp_path, "rtl", rtl, ["RTL", "OPENROAD_CLKGATE"], [], [])
    assert ok["mismatches"] == 0 and ok["compared_bits"] > 500 * 3 * W
    assert min(ok["toggles_rdata"], ok["toggles_snap"], ok["toggles_shadow"]) > 50
    fault = tmp_path / "fault"       # a copy of the testbench with the deliberate fault
    fault.mkdir()
    shutil.copy(tmp_path / "tb.v", fault / "tb.v")
    apply_patch(FAULT, fault)
    bad = block._simulate(fault, "fault", [fault / "tb.v", *rtl[1:]], ["RTL", "OPENROAD_CLKGATE"], [], [])
    assert bad["mismatches"] > 0
