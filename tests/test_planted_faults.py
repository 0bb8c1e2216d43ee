"""Planted faults: the sign-off checks used by the sweep must catch them.

* a MOS stack whose gate-to-gate space (finger pitch) is one grid step below the poly spacing
  rule Gat.b must fail DRC, with Gat.b named and the marker on that instance only.  The fault is
  a deliberate test bug (tests/cases/planted/gatb_space.patch) applied to a copy of src/; the
  faulty stack is drawn by that copy in its own process, the good one by the product;
* a schematic (views/cdl.schematic) with one device width changed must fail LVS for that cell
  only (tests/test_lvs_schematic.py: W and L one grid step past the tolerance, pins, ports).
"""
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from lugate.flows.drc import pack, run_drc
from lugate.flows.lvs import library_ports, run_lvs_batch

from cases_util import draw_into, patched_src

ROOT = Path(__file__).resolve().parents[1]
DRAW_FAULT = """import sys
import klayout.db as kdb
from lugate.cells.primitives import make_plan
from lugate.geom.draw import realize
ly = kdb.Layout()
ly.dbu = 0.001
plan = make_plan("lu_mos_stack", {"type": "nmos", "connection": "series", "n": 2, "fingers": 1},
                 "fault_gatb")
realize(plan).insert(ly, ly.create_cell("fault_gatb"))
ly.write(sys.argv[1])
"""


def _faulty_stack_gds(folder: Path) -> Path:
    """The series stack drawn by a copy of src/ with the Gat.b patch applied."""
    env = patched_src(ROOT / "tests" / "cases" / "planted" / "gatb_space.patch", folder / "copy")
    gds = folder / "fault_gatb_only.gds"
    subprocess.run([sys.executable, "-c", DRAW_FAULT, str(gds)], check=True, env=env)
    return gds


def test_planted_poly_space_fault_fails_drc(build_dir, tmp_path):
    ly = kdb.Layout()
    ly.dbu = 0.001
    good, _, _ = draw_into(ly, "good_stack", "lu_mos_stack", {"type": "nmos", "n": 2})
    ly.read(str(_faulty_stack_gds(tmp_path)))
    bad = ly.cell("fault_gatb")
    top, regions = pack(ly, {"good_stack": good, "fault_gatb": bad}, "FAULT")
    gds = build_dir / "fault_gatb.gds"
    ly.write(str(gds))
    rep = run_drc(gds, build_dir / "fault_gatb_drc", "FAULT")
    assert not rep.clean
    per, stray = rep.assign(regions)
    assert "Gat.b" in {v.rule for v in per["fault_gatb"]}, rep.by_rule()
    assert per["good_stack"] == [] and stray == []


def test_planted_width_fault_fails_lvs(build_dir):
    ly = kdb.Layout()
    ly.dbu = 0.001
    a, cdl_a, _ = draw_into(ly, "lvs_ok", "lu_nand2", {})
    b, cdl_b, _ = draw_into(ly, "lvs_bad", "lu_nand2", {})
    assert "w=740n" in cdl_b
    cdl_b = cdl_b.replace("w=740n", "w=800n", 1)
    order = library_ports("lu_nand2_x1")
    res = run_lvs_batch({"lvs_ok": (a, cdl_a), "lvs_bad": (b, cdl_b)}, build_dir / "fault_lvs",
                        ports={"lvs_ok": order, "lvs_bad": order})
    assert res["lvs_ok"].match
    assert not res["lvs_bad"].match
