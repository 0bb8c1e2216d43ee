"""The library's figure targets, measured here and gated through the one list (NOT_MET.toml).

Targets (issues 4, 5 and 14), each measured on the cells built from their PCells and extracted
with kpex 2.5D CC (LVS verdict checked), against the kit cell extracted the same way, on the same
bench (lugate.char.bench / lugate.char.activity / lugate.char.cg_bench).  The flip-flop synthesis
maps to is seq_designs.MAPPED_FF, the latches are seq_designs.LATCHES: the tests name no cell of
ours but these (and the issue-4 figures of lu_dlat_sg_x1 and lu_icg_x1).

* MAPPED_FF at <= 20 sites; lu_dlat_sg_x1 at <= 0.9x the area of sg13g2_dlhq_1;
  lu_icg_x1 at <= 15 sites (sg13g2_lgcp_1's width) -- prBoundary widths;
* MAPPED_FF leakage (mean over the forced stored states, .op) <= 0.75x sg13g2_dfrbp_1's,
  at the kit's three corners and at tt 1.20 V from -40 to 125 C;
* lu_icg_x1 CLK->GCLK (EN = 1, 10 fF) no slower than sg13g2_lgcp_1's at tt 27, ss 125, ff -40 C.

Issue 14, MAPPED_FF against sg13g2_dfrbp_1 and every latch of LATCHES against sg13g2_dlhq_1, at
tt 27 C and ss 125 C (the kit Liberty supplies, sc.kit_corner):

* clock-pin capacitance (mean of the pin's rising and falling edge, bench.pin_caps) <= 1.25x the
  kit cell's (dfrbp_1 CLK, dlhq_1 GATE);
* energy per clock cycle from VDD (activity.energy: 5 ns period, 0.0966 ns slews, 1 fF on every
  output, 40 counted cycles) at data activity 0 %, 10 % and 100 % <= the kit cell's; each the
  mean of two runs, D starting at 0 and at 1 (held there at 0 %);
* clock->Q, worst of rise/fall, 23.4 fF, 0.0966 ns slews (bench.clk_to_q) <= the kit cell's
  (MAPPED_FF also at ff -40 C and tt 1.20 V over temperature).  For a latch bench.clk_to_q
  measures GATE->Q at the opening edge, data set while the latch was closed (its "ckq_open"
  experiment, the Liberty GATE->Q arc), not D->Q through the open latch;
* area (prBoundary) <= 0.75x dfrbp_1 (flip-flop), <= 0.7x dlhq_1 (latches);
* Vmin (bench.vmin) below the kit cell's at every temperature: tt -40, 0, 27, 85, 125 C, ss 125 C,
  ff -40 C.

Each (cell, figure, corner) is one test node and goes through lugate.notmet.check: a miss passes
only while its row is in NOT_MET.toml, a figure met with its row still there fails.  Each cell is
built and extracted once per module; kit figures shared by several cells are measured once.
"""
from __future__ import annotations

from concurrent.futures import ThreadPoolExecutor

import pytest

from lugate import build, notmet, parallel
from lugate.cells import seq_designs as sd
from lugate.char import activity, bench, cg_bench as cb, seq_cells as sc
from lugate.flows import extract as ex

PF = 1e-12
LOAD = 0.0234 * PF
SLEW = 0.0966e-9
LEAK_RATIO = 0.75
CAP_RATIO = 1.25
KIT_FF, KIT_LATCH = "sg13g2_dfrbp_1", "sg13g2_dlhq_1"
KIT_OF = {sd.MAPPED_FF: KIT_FF, **{n: KIT_LATCH for n in sd.LATCHES}}
AREA_RATIO = {KIT_FF: 0.75, KIT_LATCH: 0.7}
ACTIVITIES = {0: 0.0, 10: 0.1, 100: 1.0}           # percent -> activity
# the kit's Liberty corners, then tt 1.20 V over temperature
SEQ_CORNERS = {"tt27": ("tt", 27), "ss125": ("ss", 125), "ff-40": ("ff", -40),
               "tt-40": ("tt", -40), "tt0": ("tt", 0), "tt85": ("tt", 85), "tt125": ("tt", 125)}
TARGET_CORNERS = ("tt27", "ss125")
VMIN_CORNERS = ("tt-40", "tt0", "tt27", "tt85", "tt125", "ss125", "ff-40")


def _corner(tag):
    return sc.kit_corner(*SEQ_CORNERS[tag])


def _cases(tags, cells=tuple(KIT_OF)):
    return [pytest.param(n, t, id=f"{n}-{t}") for n in cells for t in tags]


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    """GDS + CDL of the lugate cells under test, built from their PCells."""
    out = tmp_path_factory.mktemp("targets")
    return {n: build.write_cell(out, "seq", n, {"cell": n})
            for n in dict.fromkeys((*KIT_OF, "lu_dlat_sg_x1", "lu_icg_x1"))}


@pytest.fixture(scope="module")
def specs(lib):
    """{name: CellSpec} of MAPPED_FF, the LATCHES and their kit cells, extracted (cached)."""
    with ThreadPoolExecutor(max_workers=parallel.jobs()) as tx:
        fs = {n: tx.submit(sc.lugate_seq_cell, n, *lib[n]) for n in KIT_OF}
        fs.update({k: tx.submit(sc.kit_seq_cell, k) for k in set(KIT_OF.values())})
        return {n: f.result().spec for n, f in fs.items()}


@pytest.fixture(scope="module")
def measure(specs):
    """measure(what, cell, tag): one figure of one cell at one corner, computed once per module
    (the kit's figures serve every cell compared with it)."""
    memo = {}

    def clk_cap(spec, corner):
        c = bench.pin_caps(spec, corner)[spec.clock]
        return (c["rise"] + c["fall"]) / 2

    def clk_q(spec, corner):
        t = bench.clk_to_q(spec, corner, [SLEW], [LOAD], SLEW)
        r, f = float(t["cell_rise"][0, 0]), float(t["cell_fall"][0, 0])
        assert 20e-12 < r < 2e-9 and 20e-12 < f < 2e-9, (spec.name, corner.name, r, f)
        return max(r, f)

    def leakage(spec, corner):
        rows = bench.leakage(spec, corner)
        assert len(rows) >= 2
        return sum(r["power"] for r in rows) / len(rows)

    how = {"clk_cap": clk_cap, "clk_q": clk_q, "leakage": leakage,
           "vmin": lambda s, c: bench.vmin(s, c)["vmin"],
           **{f"energy{p}": (lambda s, c, a=a: activity.energy(s, c, a)["vdd"])
              for p, a in ACTIVITIES.items()}}

    def get(what, cell, tag):
        key = (what, cell, tag)
        if key not in memo:
            memo[key] = how[what](specs[cell], _corner(tag))
        return memo[key]
    return get


def _sites(gds, cell) -> float:
    return sc.area(gds, cell)["sites"]


UNITS = {"ps": (1e12, 1), "fF": (1e15, 3), "fJ": (1e15, 2), "um2": (1.0, 2), "V": (1.0, 3)}


def _measured(ours, kit, unit) -> str:
    """"<ours> vs <kit> = <ratio>x", the NOT_MET row's measured text."""
    scale, nd = UNITS[unit]
    return f"{ours * scale:.{nd}f} {unit} vs {kit * scale:.{nd}f} {unit} = {ours / kit:.3f}x"


def _compare(row_id, ours, kit, limit, unit):
    """notmet.check of ours <= limit."""
    assert ours > 0 and kit > 0, (row_id, ours, kit)
    notmet.check(row_id, ours <= limit, _measured(ours, kit, unit))


def test_flip_flop_width(lib):
    sites = _sites(lib[sd.MAPPED_FF][0], sd.MAPPED_FF)
    notmet.check(f"{sd.MAPPED_FF}.sites", sites <= 20, f"{sites:.0f} sites (dfrbp_1: 29)")


def test_latch_area_against_dlhq_1(lib):
    ours = sc.area(lib["lu_dlat_sg_x1"][0], "lu_dlat_sg_x1")["um2"]
    kit = sc.area(ex.kit_inputs(KIT_LATCH)[0], KIT_LATCH)["um2"]
    assert kit > 30.0, kit                      # dlhq_1 is 17 sites, 30.84 um2: a sane read
    notmet.check("lu_dlat_sg_x1.area_vs_dlhq_1", ours <= 0.9 * kit,
                 f"{ours:.2f} um2 = {ours / kit:.3f}x dlhq_1 ({kit:.2f} um2)")


def test_clock_gate_width(lib):
    sites = _sites(lib["lu_icg_x1"][0], "lu_icg_x1")
    lgcp = _sites(ex.kit_inputs("sg13g2_lgcp_1")[0], "sg13g2_lgcp_1")
    assert lgcp == pytest.approx(15)
    notmet.check("lu_icg_x1.sites", sites <= 15, f"{sites:.0f} sites (lgcp_1: {lgcp:.0f})")


@pytest.mark.parametrize("tag", list(SEQ_CORNERS))
def test_flip_flop_leakage_against_dfrbp_1(measure, tag):
    lo, lk = measure("leakage", sd.MAPPED_FF, tag), measure("leakage", KIT_FF, tag)
    assert lo > 0 and lk > 0, (lo, lk)
    ratio = lo / lk
    notmet.check(f"{sd.MAPPED_FF}.leakage.{tag}", ratio <= LEAK_RATIO,
                 f"{lo / PF:.1f} pW vs dfrbp_1 {lk / PF:.1f} pW = {ratio:.3f}x")


@pytest.mark.parametrize("cell, tag", _cases(SEQ_CORNERS, (sd.MAPPED_FF,))
                         + _cases(TARGET_CORNERS, sd.LATCHES))
def test_clk_q(measure, cell, tag):
    ours, kit = measure("clk_q", cell, tag), measure("clk_q", KIT_OF[cell], tag)
    _compare(f"{cell}.clk_q.{tag}", ours, kit, kit, "ps")


@pytest.mark.parametrize("cell, tag", _cases(TARGET_CORNERS))
def test_clk_cap(measure, cell, tag):
    ours, kit = measure("clk_cap", cell, tag), measure("clk_cap", KIT_OF[cell], tag)
    _compare(f"{cell}.clk_cap.{tag}", ours, kit, CAP_RATIO * kit, "fF")


@pytest.mark.parametrize("pct", list(ACTIVITIES))
@pytest.mark.parametrize("cell, tag", _cases(TARGET_CORNERS))
def test_energy(measure, cell, tag, pct):
    ours, kit = measure(f"energy{pct}", cell, tag), measure(f"energy{pct}", KIT_OF[cell], tag)
    _compare(f"{cell}.energy{pct}.{tag}", ours, kit, kit, "fJ")


@pytest.mark.parametrize("cell", list(KIT_OF))
def test_area(lib, cell):
    kit_name = KIT_OF[cell]
    ours = sc.area(lib[cell][0], cell)["um2"]
    kit = sc.area(ex.kit_inputs(kit_name)[0], kit_name)["um2"]
    _compare(f"{cell}.area", ours, kit, AREA_RATIO[kit_name] * kit, "um2")


@pytest.mark.parametrize("cell, tag", _cases(VMIN_CORNERS))
def test_vmin(measure, cell, tag):
    ours, kit = measure("vmin", cell, tag), measure("vmin", KIT_OF[cell], tag)
    assert ours > 0 and kit > 0, (ours, kit)
    notmet.check(f"{cell}.vmin.{tag}", ours < kit, _measured(ours, kit, "V"))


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
