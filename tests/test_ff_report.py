"""The temperature report of the flip-flops and latches (lugate.char.ff_report, issue 14).

The report machinery runs on one flip-flop (lu_dff_tg_x1, extracted) and its kit reference
sg13g2_dfrbp_1 at tt 27 °C with two figures (clock->Q and glitch): the table cells hold numbers
in a sane range, the generated sentences cite them, and a second run resumes from the kept
results without simulating.  Cheap checks: the rows come from seq_designs, the pin roles of a
design are derived from it, the energy adapter fails clearly while lugate.char.activity is
missing.
"""
import re
import sys
import types

import pytest

from lugate.cells import seq_designs as sd
from lugate.char import ff_report as fr
from lugate.char import glitch, seq_cells as sc
from lugate.flows import ngspice

NUM = r"-?\d+(?:\.\d+)?"


def test_rows_come_from_seq_designs():
    names = fr.lugate_names()
    assert set(names) == set(sd.NAMES)
    kinds = [fr.family(sd.design(n).kind) for n in names]
    assert kinds == sorted(kinds)                     # flip-flops ("dff") first, then latches
    assert sd.MAPPED_FF in names and fr.note(sd.MAPPED_FF) == "mapped"
    assert all(fr.note(n) == "dont_use" for n in sd.DONT_USE)
    assert not fr.is_static("lu_dff_tg_x1") and fr.is_static(sd.MAPPED_FF)


def test_roles_derived_from_the_design(monkeypatch):
    """A design without a SEQ_ROLES row gets the same roles from seq_designs."""
    for n in sd.NAMES:
        row = sc.SEQ_ROLES[n]
        monkeypatch.delitem(sc.SEQ_ROLES, n)
        got = sc.roles(n)
        monkeypatch.setitem(sc.SEQ_ROLES, n, row)
        assert set(got.pop("inputs")) == set(row["inputs"]), n
        assert got == {k: v for k, v in row.items() if k != "inputs"}, n


def test_energy_adapter(monkeypatch):
    monkeypatch.setitem(sys.modules, "lugate.char.activity", None)
    with pytest.raises(fr.EnergyUnavailable, match="--no-energy"):
        fr.energy_bench()
    with pytest.raises(fr.EnergyUnavailable):      # before any cell is simulated
        fr.measure({}, temps=[27], figures=["energy"])
    monkeypatch.setitem(sys.modules, "lugate.char.activity", types.ModuleType("activity"))
    with pytest.raises(fr.EnergyUnavailable, match="no energy"):
        fr.energy_bench()
    fake = types.ModuleType("activity")
    fake.energy = lambda spec, corner, activity: {"vdd": 2e-15 * activity, "clock": 1e-15,
                                                  "note": "text is dropped"}
    monkeypatch.setitem(sys.modules, "lugate.char.activity", fake)
    assert fr.fig_energy(None, None) == {"vdd": 2e-15 * fr.ACTIVITY, "clock": 1e-15}


@pytest.mark.kit
def test_report_one_flipflop_27C(tmp_path):
    specs = fr.build(["lu_dff_tg_x1"], tmp_path / "lib", tmp_path / "build")
    assert set(specs) == {"lu_dff_tg_x1", "sg13g2_dfrbp_1"}
    figs = ["ckq", "glitch"]
    res = fr.measure(specs, temps=[27], figures=figs, cache=tmp_path / "cache")
    assert not res.errors(), res.errors()
    assert res.cells == ["lu_dff_tg_x1", "sg13g2_dfrbp_1"] and res.run == 4

    slews = glitch.limits("lu_dff_tg_x1").slews
    for n in res.cells:
        ck = fr.cell_text(res, n, 27, "ckq")
        r, f = (float(x) for x in re.fullmatch(f"({NUM}) / ({NUM})", ck).groups())
        assert 20 < r < 1000 and 20 < f < 1000, (n, ck)       # ps at 23.4 fF, tt 27 °C
        g = res.get(n, 27, "glitch")
        assert 0 <= g["worst"] < 1 and g["slew"] in slews and g["window"], (n, g)
        assert len(g["per_slew"]) == len(slews)
        gt = fr.cell_text(res, n, 27, "glitch")
        assert gt.startswith(f"{g['worst'] * 100:.1f} %"), gt

    text = fr.write(res, tmp_path / "flipflops.md", "test", 0.0, no_energy=True)
    assert text.count("--no-energy") >= 1
    for n in res.cells:     # every table row filled with the cell's numbers
        assert f"| {fr._label(n)} | {fr.cell_text(res, n, 27, 'ckq')} |" in text
        assert f"| {fr._label(n)} | {fr.cell_text(res, n, 27, 'glitch')} |" in text

    # the glitch sentence cites each cell's worst excursion
    s_glitch = fr.summary(res)[0]
    for n in res.cells:
        g = res.get(n, 27, "glitch")
        assert f"{n} (worst {g['worst'] * 100:.1f} % at 27 °C)" in s_glitch or \
            f"{n} ({g['worst'] * 100:.1f} % at 27 °C; above" in s_glitch, s_glitch
    # the comparison sentence cites both clk->Q figures and their ratio (tg taken as "static"
    # here: the machinery, not the family, is under test)
    s_ckq = fr.summary(res, static=["lu_dff_tg_x1"])[-1]
    a = fr._worst_ckq(res.get("lu_dff_tg_x1", 27, "ckq"))
    b = fr._worst_ckq(res.get("sg13g2_dfrbp_1", 27, "ckq"))
    assert (f"lu_dff_tg_x1 vs sg13g2_dfrbp_1: clk→Q {a / b:.2f}× at 27 °C "
            f"({fr._ps(a)} vs {fr._ps(b)} ps)") in s_ckq, s_ckq

    # a second run resumes from the kept results: nothing simulated, same values
    n0 = ngspice.SIM_COUNT[0]
    again = fr.measure(specs, temps=[27], figures=figs, cache=tmp_path / "cache", resume=True)
    assert ngspice.SIM_COUNT[0] == n0 and again.reused == 4 and again.run == 0
    assert again.values == res.values
