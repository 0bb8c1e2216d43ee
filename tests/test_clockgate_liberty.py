"""yosys `clockgate -liberty` picks lugate's clock gates on its own (issue 7).

A register with an enable on a rising clock and one on a falling clock, through yosys `proc; opt`
then `clockgate -liberty lib/lugate_typ_1p20V_27C.lib` (no -pos/-neg given): yosys must select
lu_icg_x1 (clock_gating_integrated_cell "latch_posedge", the smallest) for the rising-edge
register and lu_icgn_x1 ("latch_negedge") for the falling-edge one, and wire them as clock gates
(EN from the enable, CLK from the clock, GCLK to the flip-flops' clock). With lu_icg_x1 made
dont_use, the next one by area (lu_icg_x2) must be chosen: the choice follows the Liberty.
About a second.
"""
import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIB = ROOT / "lib" / "lugate_typ_1p20V_27C.lib"

RTL = """
module cgtest (input clk, input en, input en_n, input [7:0] d,
               output reg [7:0] q, output reg [7:0] qn);
  always @(posedge clk) if (en) q <= d;
  always @(negedge clk) if (en_n) qn <= d;
endmodule
"""

pytestmark = pytest.mark.skipif(shutil.which("yosys") is None, reason="yosys not on PATH")


def _clockgate(tmp_path: Path, extra: str = "") -> tuple[dict, str]:
    (tmp_path / "cg.v").write_text(RTL)
    out = tmp_path / "cg.json"
    script = (f"read_verilog {tmp_path / 'cg.v'}; proc; opt; "
              f"clockgate -liberty {LIB} {extra}; opt_clean; write_json {out}")
    proc = subprocess.run(["yosys", "-p", script], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout[-2000:] + proc.stderr[-2000:]
    return json.loads(out.read_text())["modules"]["cgtest"], proc.stdout


def _check_gate(mod: dict, celltype: str, en: str, edge_polarity: int) -> None:
    ports = mod["ports"]
    gates = [c for c in mod["cells"].values() if c["type"] == celltype]
    assert len(gates) == 1, (celltype, sorted(c["type"] for c in mod["cells"].values()))
    conn = gates[0]["connections"]
    assert conn["EN"] == ports[en]["bits"], (celltype, "EN", conn)
    assert conn["CLK"] == ports["clk"]["bits"], (celltype, "CLK", conn)
    # the flip-flops of that clock edge are clocked by GCLK and have no enable left
    ffs = [c for c in mod["cells"].values() if c["type"] in ("$dff", "$dffe")
           and c["parameters"]["CLK_POLARITY"] in (edge_polarity, format(edge_polarity, "032b"))]
    assert ffs, ("no flip-flop on edge", edge_polarity)
    for ff in ffs:
        assert ff["type"] == "$dff", ff["type"]
        assert ff["connections"]["CLK"] == conn["GCLK"], (celltype, ff["connections"])


def test_clockgate_liberty_picks_lu_icg(tmp_path):
    mod, log = _clockgate(tmp_path)
    assert "Selected rising edge ICG \\lu_icg_x1 from Liberty file" in log, log[-3000:]
    assert "Selected falling edge ICG \\lu_icgn_x1 from Liberty file" in log, log[-3000:]
    _check_gate(mod, "lu_icg_x1", "en", 1)
    _check_gate(mod, "lu_icgn_x1", "en_n", 0)


def test_clockgate_liberty_follows_dont_use(tmp_path):
    mod, log = _clockgate(tmp_path, "-dont_use lu_icg_x1")
    assert "Selected rising edge ICG \\lu_icg_x2 from Liberty file" in log, log[-3000:]
    _check_gate(mod, "lu_icg_x2", "en", 1)
