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
# deliberate test bugs in the reference's model of lu_clkblock_aux: aux[4]'s reset ignored, the
# inputs of mix's mux on re swapped
AUX_FAULTS = (CASES / "gls" / "reference_fault_reset.patch", CASES / "gls" / "reference_fault_mux.patch")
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


SWITCH_NETLIST = """module top (a, s, y, z);
  input a, s;
  output y, z;
  wire an, sn, t;
  lu_inv_x1 u_a (.A(a), .Y(an));
  lu_inv_x1 u_s (.A(s), .Y(sn));
  lu_tgate_x1 u_tg (.A(an), .Y(t), .CLK(s), .CLKB(sn));
  lu_inv_x1 u_y (.A(t), .Y(y));
  sg13g2_buf_1 u_z (.A(sn), .X(z));
endmodule
"""

SWITCH_SDF = """(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (DIVIDER .)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "top")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u_a.A (0.001:0.001:0.001))
    (INTERCONNECT u_a.Y u_tg.A (0.002:0.002:0.002))
    (INTERCONNECT u_tg.Y u_y.A (0.003:0.003:0.003))
    (INTERCONNECT u_s.Y u_tg.CLKB (0.004:0.004:0.004))
    (INTERCONNECT u_s.Y u_z.A (0.005:0.005:0.005))
   )
  )
 )
)
"""


def test_sdf_rewrite_drops_switch_nets(tmp_path):
    """Icarus cannot annotate an INTERCONNECT on a net joined to a transmission gate's or a MOS
    stack's inout pin: those entries (and only those) are dropped and counted; the gate's
    control pins stay annotated."""
    (tmp_path / "n.v").write_text(SWITCH_NETLIST)
    (tmp_path / "in.sdf").write_text(SWITCH_SDF)
    pins = block.switch_net_pins(tmp_path / "n.v")
    assert pins == {"u_a.Y", "u_tg.A", "u_tg.Y", "u_y.A"}
    counts = block.sdf_for_iverilog(tmp_path / "in.sdf", tmp_path / "out.sdf", {},
                                    {"u_a", "u_s", "u_tg", "u_y", "u_z"}, pins)
    out = (tmp_path / "out.sdf").read_text()
    assert counts["interconnect_dropped_switch_nets"] == 2
    assert "u_tg.A" not in out and "u_tg.Y" not in out
    for kept in ("a u_a.A", "u_s.Y u_tg.CLKB", "u_s.Y u_z.A"):
        assert f"(INTERCONNECT {kept} " in out
    # without the switch pins nothing is dropped
    counts = block.sdf_for_iverilog(tmp_path / "in.sdf", tmp_path / "out2.sdf", {},
                                    {"u_a", "u_s", "u_tg", "u_y", "u_z"})
    assert counts["interconnect_dropped_switch_nets"] == 0
    assert (tmp_path / "out2.sdf").read_text().count("INTERCONNECT") == 5


def test_icarus_annotation_errors_count(tmp_path):
    """An SDF entry Icarus cannot apply (an INTERCONNECT on a transmission gate's net) is an SDF
    error of the run (block._simulate), not a silent skip; the rewritten SDF has none."""
    from lugate.views import verilog
    models = verilog.write_all(tmp_path / "views")[-1]
    (tmp_path / "n.v").write_text(SWITCH_NETLIST.replace("sg13g2_buf_1 u_z (.A(sn), .X(z));",
                                                         "lu_inv_x1 u_z (.A(sn), .Y(z));"))
    (tmp_path / "in.sdf").write_text(SWITCH_SDF)
    block.sdf_for_iverilog(tmp_path / "in.sdf", tmp_path / "out.sdf", {},
                           {"u_a", "u_s", "u_tg", "u_y", "u_z"}, block.switch_net_pins(tmp_path / "n.v"))
    (tmp_path / "tb.v").write_text(
        "`timescale 1ns/1ps\nmodule tb;\n  reg a = 0, s = 1;\n  wire y, z;\n  reg [8*1024-1:0] f;\n"
        "  top dut (.a(a), .s(s), .y(y), .z(z));\n"
        "  initial begin\n    if ($value$plusargs(\"sdf=%s\", f)) $sdf_annotate(f, dut);\n    #1;\n"
        "    $display(\"GLS_RESULT cycles=0 compared_bits=0 mismatches=0 x_in_gate=0 toggles_rdata=0 "
        "toggles_snap=0 toggles_shadow=0 toggles_aux=0 toggles_mix=0 max_out_delay_ns=0.0\");\n"
        "    $finish;\n  end\nendmodule\n")
    src = [tmp_path / "tb.v", tmp_path / "n.v", models]
    flags = ["-gspecify", "-ginterconnect"]
    raw = block._simulate(tmp_path, "raw", src, [], [f"+sdf={tmp_path / 'in.sdf'}"], flags)
    assert raw["sdf_errors"] > 0, raw["sdf_messages"]
    assert any("Could not" in m for m in raw["sdf_messages"]), raw["sdf_messages"]
    ok = block._simulate(tmp_path, "ok", src, [], [f"+sdf={tmp_path / 'out.sdf'}"], flags)
    assert ok["sdf_errors"] == 0, ok["sdf_messages"]


def test_sdf_rewrite_refuses_unknown_cond(tmp_path):
    (tmp_path / "in.sdf").write_text(SDF.replace("(COND A0 == 1'b1 & A1 == 1'b0\n     (IOPATH",
                                                 "(COND A0 (IOPATH"))
    with pytest.raises(RuntimeError, match="COND"):
        block.sdf_for_iverilog(tmp_path / "in.sdf", tmp_path / "out.sdf", {}, {"plain"})


def _flow_placed() -> set[str]:
    """The library cells the flow places itself, as block/lugate.mk names them: fill
    (FILL_CELLS) and ties (TIEHI/TIELO_CELL_AND_PORT, the flow's hilomap)."""
    mk = (block.BLOCK / "lugate.mk").read_text()
    fill = re.search(r"^export FILL_CELLS = (.*)$", mk, re.M).group(1).split()
    ties = re.findall(r"^override export TIE(?:HI|LO)_CELL_AND_PORT = (\w+)", mk, re.M)
    return set(fill) | set(ties)


def test_block_rtl_uses_every_cell():
    """The lugate block's RTL instantiates every library cell the flow does not place itself
    (issue 49); the routed block is held to all of them by tests/test_block.py."""
    lib = set(block.library_cells())
    assert len(lib) == 35
    placed = _flow_placed()
    assert placed == {"lu_fill_x1", "lu_fill_x2", "lu_fill_x4", "lu_fill_x8", "lu_tiehi", "lu_tielo"}
    assert block.used_cells() | placed == lib, sorted(lib - block.used_cells() - placed)


def test_rtl_with_a_cell_left_out_is_caught(tmp_path):
    """A copy of lu_clkblock_aux.v without its one lu_cinv_x1 (and one without its lu_inv_x4)
    leaves that cell out of used_cells; the others stay."""
    full = block.used_cells()
    for cell in ("lu_cinv_x1", "lu_inv_x4"):
        text = (block.BLOCK / "rtl/lu_clkblock_aux.v").read_text()
        lines = [l for l in text.splitlines() if not re.match(rf"\s*{cell}\s", l)]
        assert len(lines) == len(text.splitlines()) - 1
        copy = tmp_path / f"aux_without_{cell}.v"
        copy.write_text("\n".join(lines))
        files = [block.BLOCK / "rtl/lu_clkblock.v", copy, block.BLOCK / "cells_clkgate_lugate.v"]
        assert block.used_cells(files) == full - {cell}


def test_cells_missing_names_the_cell_left_out():
    """block.cells_missing on a block's cell counts: none when every library cell has an
    instance; exactly the one left out (absent, or with 0 instances) otherwise, for the
    first, a middle and the last library cell."""
    every = {c: 1 for c in block.library_cells()}
    every["sg13g2_buf_1"] = 3               # kit cells in the counts are not library cells
    assert block.cells_missing(every) == []
    lib = block.library_cells()
    for cell in (lib[0], lib[len(lib) // 2], lib[-1]):
        cut = {c: n for c, n in every.items() if c != cell}
        assert block.cells_missing(cut) == [cell]
        cut[cell] = 0
        assert block.cells_missing(cut) == [cell]


@pytest.mark.parametrize("variant", ["small", "full", "kit-small"])
def test_reference_model_matches_rtl(tmp_path, variant):
    from lugate.views import verilog
    models = verilog.write_all(tmp_path / "views")[-1]     # lugate.v, from the specs (< 1 s)
    W, AW, NREG = block.VARIANT_PARAMS[variant]
    (tmp_path / "tb.v").write_text(block.testbench(variant, 500, 3))
    rtl = [tmp_path / "tb.v", *block.rtl_sources(variant, models)]
    ok = block._simulate(tmp_path, "rtl", rtl, ["RTL", "OPENROAD_CLKGATE"], [], [])
    assert ok["mismatches"] == 0 and ok["compared_bits"] > 500 * (3 * W + 8 + 5 + 1) * 0.9, ok
    assert min(ok["toggles_rdata"], ok["toggles_snap"], ok["toggles_shadow"], ok["toggles_aux"],
               ok["toggles_mix"]) > 50, ok
    for patch in (FAULT, *AUX_FAULTS):   # copies of the testbench, each with a deliberate fault
        fault = tmp_path / patch.stem
        fault.mkdir()
        shutil.copy(tmp_path / "tb.v", fault / "tb.v")
        apply_patch(patch, fault)
        bad = block._simulate(fault, "fault", [fault / "tb.v", *rtl[1:]], ["RTL", "OPENROAD_CLKGATE"], [], [])
        assert bad["mismatches"] > 0, patch.name


def test_route_drc_left(tmp_path):
    """The router's leftover violations as reports/block.md names them (a copy of the full
    variant's 5_route_drc.rpt); an empty report is none; a garbled line or a violation without
    its box is an error, never a shorter list."""
    rpt = CASES / "block" / "route_drc_short.rpt"
    left = block.route_drc_left(rpt)
    assert left == ["Short (inst:g_rd[0].u_ff net:clknet_1_1__leaf_core_clk_regs) at "
                    "(70.5150, 33.2200) - (70.6600, 33.4200) on Layer Metal2",
                    "Short (inst:g_rd[0].u_ff net:clknet_1_1__leaf_core_clk_regs) at "
                    "(70.5150, 33.2200) - (70.7150, 33.4200) on Layer Metal2"]
    (tmp_path / "empty.rpt").write_text("")
    assert block.route_drc_left(tmp_path / "empty.rpt") == []
    lines = rpt.read_text().splitlines()
    for name, text in (("garbled", lines[:1] + ["\tsrcs inst:x"] + lines[2:]),
                       ("no_bbox", [l for l in lines if "bbox" not in l][:2]),
                       ("last_cut", lines[:-1])):
        (tmp_path / f"{name}.rpt").write_text("\n".join(text) + "\n")
        with pytest.raises(ValueError):
            block.route_drc_left(tmp_path / f"{name}.rpt")
