"""Sequential designs at transistor level (pre-layout, tt 27 °C, 1.2 V): Q against a Python
reference model over a random pattern, transistor counts, layout size limits, and a planted
fault the bench must catch.  Simulations run in parallel (LUGATE_JOBS at a time)."""
from __future__ import annotations

import copy
import re
from concurrent.futures import ProcessPoolExecutor

import pytest

from lugate.cells import seq_designs as sd
from lugate.cells import seq_sizing as ss
from lugate.parallel import jobs

TT = ("tt", 27.0, 1.2)
COUNTS = {"lu_dff_sg_x1": 24, "lu_dff_tg_x1": 22, "lu_dlat_sg_x1": 16, "lu_dlat_sg_x2": 16,
          "lu_dlatn_sg_x1": 16, "lu_dlatr_sg_x1": 18, "lu_dlat_tg_x1": 12,
          "lu_dff_sgb_x1": 30}


def _broken_cs2ff():
    """CS²FF with NOR4 reset by CKB instead of CLK: the slave is then never transparent."""
    d = copy.deepcopy(sd.DESIGNS["lu_dff_sg_x1"])
    d.gates = [(t, i, dict(p, B="CKB") if i == "N4" else p, s) for t, i, p, s in d.gates]
    d.name = "lu_dff_sg_broken"
    return d


def _sim(args):
    name, seed = args
    d = _broken_cs2ff() if name == "broken" else sd.DESIGNS[name]
    cell = ss.from_design(d)
    st = ss.make_stim(cell, 16, 2e-9, 60e-12, seed)
    w = ss.tran(cell, TT, 1.2, st, f"test/{name}_{seed}")
    r = ss.analyse(cell, st, w, 1.2)
    r["n_checks"] = sum(e is not None for _, e in st.checks)
    r["n_edges"] = len(st.edges)
    return name, r


@pytest.fixture(scope="module")
def sims():
    runs = [(n, 11) for n in sd.NAMES] + [("broken", 11)]
    with ProcessPoolExecutor(max_workers=jobs(len(runs))) as ex:
        return dict(ex.map(_sim, runs))


@pytest.mark.parametrize("name", sd.NAMES)
def test_function_tt27(sims, name):
    r = sims[name]
    assert r["n_checks"] >= 28 and r["n_edges"] >= 14
    assert r["fails"] == 0, f"{name}: {r['fails']} of {r['n_checks']} Q checks wrong"
    assert 0 < r["tcq"] < 1e-9


def test_planted_fault_is_caught(sims):
    assert sims["broken"]["fails"] > 0


def test_reference_model():
    """The stimulus' reference model on hand-checked cases."""
    ff = ss.from_design(sd.DESIGNS["lu_dff_sg_x1"])
    st = ss.make_stim(ff, 8, 1.0, 0.01, 3)
    d = {t: v for t, v in st.waves["D"][1:]}
    # FF: after each rising edge (t = k + 0.5) Q equals the D applied at k + 0.15
    for (tc, q) in st.checks:
        k = int(tc)
        if tc - k > 0.9:
            dk = [v for t, v in st.waves["D"][1:] if k + 0.1 < t < k + 0.2][0]
            assert q == dk
    lr = ss.from_design(sd.DESIGNS["lu_dlatr_sg_x1"])
    st = ss.make_stim(lr, 16, 1.0, 0.01, 3)
    for tc, q in st.checks:   # reset held over (k+0.05, k+0.3|0.6) in cycles 3, 9, 15
        k = int(tc)
        if k in (3, 9, 15) and tc - k < 0.3:
            assert q == 0
    assert d


@pytest.mark.parametrize("name", sd.NAMES)
def test_counts_and_limits(name):
    d = sd.DESIGNS[name]
    nl = sd.spice_netlist(d)
    assert sd.transistor_count(nl) == d.transistors == COUNTS[name]
    assert sd.transistor_count(sd.spice_netlist(d, mdev=True)) == COUNTS[name]
    sd.check_sizes(d)
    for ln in nl.splitlines()[1:-1]:
        assert re.search(r" l=130n$", ln), ln


def test_size_limits_enforced():
    with pytest.raises(ValueError):
        sd.design("lu_dff_sg_x1", {"N2": sd.sz(950, 800)})
    with pytest.raises(ValueError):
        sd.design("lu_dlatr_sg_x1", {"N1": sd.sz(500, 800)})   # oai21 wn < 690
    with pytest.raises(ValueError, match="sizes: no group 'master'"):
        sd.design("lu_dff_sg_x1", {"master": sd.sz(400, 800)})  # the groups are per gate now
    with pytest.raises(ValueError, match="order='nokit'"):
        sd.design("lu_dff_sg_x1", order="nokit")
    with pytest.raises(ValueError):
        sd.design("lu_dff_tg_x1", {"tg": sd.sz(425, 420)})     # off grid


def test_stack_order():
    """nor2 (A, B): PMOS VDD-A-x-B-Y, unless the layout drew it swapped (LAYOUT_SWAPS):
    VDD-B-x-A-Y. lu_dff_sg_x1 as laid out: N1 (A=D, B=CK2) swapped, N4 (A=Q, B=CK2) not; a
    design with other sizes (not laid out) keeps the design's order everywhere."""
    d = sd.design("lu_dff_sg_x1")
    assert "N1" in d.swapped and "N4" not in d.swapped
    nl = sd.spice_netlist(d)
    assert "XPN1_P1 N1_x CK2 VDD VDD" in nl and "XPN1_P2 DB D N1_x VDD" in nl
    assert "XPN4_P1 N4_x Q VDD VDD" in nl and "XPN4_P2 SB CK2 N4_x VDD" in nl
    other = sd.spice_netlist(sd.design("lu_dff_sg_x1", {"N2": sd.sz(400, 1200)}))
    assert "XPN1_P1 N1_x D VDD VDD" in other and "XPN1_P2 DB CK2 N1_x VDD" in other


def test_swaps_and_fingers_are_checked():
    d = sd.design("lu_dff_sg_x1")
    d.swapped = ("I1",)                       # an inverter has no inputs to exchange
    with pytest.raises(ValueError, match="symmetric"):
        sd.check_sizes(d)
    d = sd.design("lu_dff_sg_x1")
    d.gates = [(t, i, p, {**s, "fingers": 2} if i == "N1" else s) for t, i, p, s in d.gates]
    with pytest.raises(ValueError, match="fingers"):
        sd.check_sizes(d)


def test_fingers_are_parallel_devices():
    """lu_icg_x4's GCLK driver (4 fingers): four NMOS and four PMOS of the drawn width each."""
    from lugate.cells import cg_designs
    nl = sd.spice_netlist(cg_designs.design("lu_icg_x4"))
    drv = [ln for ln in nl.splitlines() if ln.startswith(("XNB2_", "XPB2_"))]
    assert len(drv) == 8, drv
    assert all(" GCLK FB " in ln for ln in drv)
    assert sum("w=740n" in ln for ln in drv) == 4 and sum("w=1120n" in ln for ln in drv) == 4
