"""The library's figure targets, measured here and gated through the one list (NOT_MET.toml).

Targets (issues 4 and 5), each measured on the cells built from their PCells and extracted with
kpex 2.5D CC (LVS verdict checked), against the kit cell extracted the same way, on the same
bench (lugate.char.bench / lugate.char.cg_bench):

* lu_dff_sg_x1 at <= 20 sites; lu_dlat_sg_x1 at <= 0.9x the area of sg13g2_dlhq_1;
  lu_icg_x1 at <= 15 sites (sg13g2_lgcp_1's width) -- prBoundary widths;
* lu_dff_sg_x1 leakage (mean over the forced stored states, .op) <= 0.75x sg13g2_dfrbp_1's,
  at the kit's three corners and at tt 1.20 V from -40 to 125 C;
* lu_dff_sg_x1 clock->Q (worst of rise/fall, 23.4 fF, 0.0966 ns slews) no slower than
  sg13g2_dfrbp_1's, at the same corners;
* lu_icg_x1 CLK->GCLK (EN = 1, 10 fF) no slower than sg13g2_lgcp_1's at tt 27, ss 125, ff -40 C.

Each (figure, corner) goes through lugate.notmet.check: a miss passes only while its row is in
NOT_MET.toml, a figure met with its row still there fails.
"""
from __future__ import annotations


import pytest

from lugate import build, notmet
from lugate.char import bench, cg_bench as cb, seq_cells as sc
from lugate.flows import extract as ex

PF = 1e-12
LOAD = 0.0234 * PF
SLEW = 0.0966e-9
LEAK_RATIO = 0.75
# the kit's Liberty corners, then tt 1.20 V over temperature
SEQ_CORNERS = {"tt27": ("tt", 27), "ss125": ("ss", 125), "ff-40": ("ff", -40),
               "tt-40": ("tt", -40), "tt0": ("tt", 0), "tt85": ("tt", 85), "tt125": ("tt", 125)}


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """GDS + CDL of the lugate cells under test, built from their PCells."""
    out = tmp_path_factory.mktemp("targets")
    return {n: build.write_cell(out, "seq", n, {"cell": n})
            for n in ("lu_dff_sg_x1", "lu_dlat_sg_x1", "lu_icg_x1")}


def _sites(gds, cell) -> float:
    return sc.area(gds, cell)["sites"]


def test_flip_flop_width(lib):
    sites = _sites(lib["lu_dff_sg_x1"][0], "lu_dff_sg_x1")
    notmet.check("lu_dff_sg_x1.sites", sites <= 20, f"{sites:.0f} sites (dfrbp_1: 29)")


def test_latch_area_against_dlhq_1(lib):
    ours = sc.area(lib["lu_dlat_sg_x1"][0], "lu_dlat_sg_x1")["um2"]
    kit = sc.area(ex.kit_inputs("sg13g2_dlhq_1")[0], "sg13g2_dlhq_1")["um2"]
    assert kit > 30.0, kit                      # dlhq_1 is 17 sites, 30.84 um2: a sane read
    notmet.check("lu_dlat_sg_x1.area_vs_dlhq_1", ours <= 0.9 * kit,
                 f"{ours:.2f} um2 = {ours / kit:.3f}x dlhq_1 ({kit:.2f} um2)")


def test_clock_gate_width(lib):
    sites = _sites(lib["lu_icg_x1"][0], "lu_icg_x1")
    lgcp = _sites(ex.kit_inputs("sg13g2_lgcp_1")[0], "sg13g2_lgcp_1")
    assert lgcp == pytest.approx(15)
    notmet.check("lu_icg_x1.sites", sites <= 15, f"{sites:.0f} sites (lgcp_1: {lgcp:.0f})")


@pytest.fixture(scope="module")
def flops(lib):
    g, c = lib["lu_dff_sg_x1"]
    return sc.lugate_seq_cell("lu_dff_sg_x1", g, c).spec, sc.kit_seq_cell("sg13g2_dfrbp_1").spec


def _mean_leak(spec, corner) -> float:
    rows = bench.leakage(spec, corner)
    assert len(rows) >= 2
    return sum(r["power"] for r in rows) / len(rows)


@pytest.mark.parametrize("tag", list(SEQ_CORNERS))
def test_flip_flop_leakage_against_dfrbp_1(flops, tag):
    ours, kit = flops
    corner = sc.kit_corner(*SEQ_CORNERS[tag])
    lo, lk = _mean_leak(ours, corner), _mean_leak(kit, corner)
    assert lo > 0 and lk > 0, (lo, lk)
    ratio = lo / lk
    notmet.check(f"lu_dff_sg_x1.leakage.{tag}", ratio <= LEAK_RATIO,
                 f"{lo / PF:.1f} pW vs dfrbp_1 {lk / PF:.1f} pW = {ratio:.3f}x")


@pytest.mark.parametrize("tag", list(SEQ_CORNERS))
def test_flip_flop_clk_to_q_against_dfrbp_1(flops, tag):
    ours, kit = flops
    corner = sc.kit_corner(*SEQ_CORNERS[tag])
    worst = {}
    for name, spec in (("ours", ours), ("kit", kit)):
        t = bench.clk_to_q(spec, corner, [SLEW], [LOAD], SLEW)
        r, f = float(t["cell_rise"][0, 0]), float(t["cell_fall"][0, 0])
        assert 20e-12 < r < 2e-9 and 20e-12 < f < 2e-9, (name, r, f)
        worst[name] = max(r, f)
    notmet.check(f"lu_dff_sg_x1.clk_q.{tag}", worst["ours"] <= worst["kit"],
                 f"{worst['ours'] * 1e12:.1f} ps vs dfrbp_1 {worst['kit'] * 1e12:.1f} ps "
                 f"= {worst['ours'] / worst['kit']:.3f}x")


@pytest.fixture(scope="module")
def gates():
    return cb.extracted("lu_icg_x1"), cb.kit("sg13g2_lgcp_1")


@pytest.mark.parametrize("corner", list(cb.CORNERS))
def test_clock_gate_delay_against_lgcp_1(gates, corner):
    ours, kit = gates
    d = {n: cb.icg_delay(c, corner) for n, c in (("ours", ours), ("kit", kit))}
    assert all(x is not None and 10e-12 < x < 2e-9 for x in d.values()), d
    notmet.check(f"lu_icg_x1.clk_gclk.{corner}", d["ours"] <= d["kit"],
                 f"{d['ours'] * 1e12:.1f} ps vs lgcp_1 {d['kit'] * 1e12:.1f} ps "
                 f"= {d['ours'] / d['kit']:.3f}x")
