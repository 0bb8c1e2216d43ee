"""lu_inv_x1 against sg13g2_inv_1 on the same bench, both extracted (issue 3 proof, one point).

Only physically necessary facts are asserted: both cells extract with kpex's LVS
matching their reference netlists, they invert, delays and slews are positive
and within a factor 2 of each other (same function, similar device sizes, same
load), leakage is positive, and the input capacitance is positive.
`make char-primitives` writes the full comparison (reports/primitives_vs_kit.md).
"""
import math

import pytest

pytestmark = [pytest.mark.kit]



@pytest.fixture(scope="module")
def res(tmp_path_factory):
    from lugate.char import cells, primitives
    c = cells.corner("tt", 27, 1.2)
    out = tmp_path_factory.mktemp("lib")
    lu = cells.lugate_cell("lu_inv_x1", out=out)
    kit = cells.kit_cell("sg13g2_inv_1")
    r = {s.name: (s, primitives.characterise(s, c, slews=[0.0966], loads=[0.0234])) for s in (lu, kit)}
    r["gds"] = out / "lu_inv_x1.gds"
    return r


def test_inv_vs_kit(res):
    from lugate.flows import extract
    (lu, a), (kit, b) = res["lu_inv_x1"], res["sg13g2_inv_1"]
    assert extract.extract_kit_cell("sg13g2_inv_1").lvs == "match"
    gds = res["gds"]
    assert extract.extract(gds, "lu_inv_x1", gds.with_suffix(".cdl")).lvs == "match"
    for s in (lu, kit):
        assert set(s.pins) == {"A", "Y", "VDD", "VSS"}
        assert extract.subckt_pins(s.netlist, s.subckt) == s.pins
    ta, tb = a["comb"][("A", "Y")], b["comb"][("A", "Y")]
    assert ta["sense"] == tb["sense"] == "negative_unate"
    for q in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        x, y = float(ta[q][0, 0]), float(tb[q][0, 0])
        assert x > 0 and y > 0 and not math.isnan(x + y), q
        assert 0.5 < x / y < 2.0, f"{q}: lugate {x * 1e12:.1f} ps, kit {y * 1e12:.1f} ps"
    for r in (a, b):
        by = {st["state"]["A"]: st for st in r["leakage"]}
        assert by[0]["Y"] > 1.08 and by[1]["Y"] < 0.12           # the state was really forced
        assert all(st["power"] > 0 for st in r["leakage"])
        assert r["pin_cap"]["A"]["rise"] > 0 and r["pin_cap"]["A"]["fall"] > 0
