"""Laid-out sequential cells, extracted, against the reference model (issue 4).

Every laid-out lugate sequential cell is built from its PCell into a temporary folder
(``lugate.build.write_cell``), extracted with kpex 2.5D CC (kpex's LVS verdict must be
"match"), and simulated with a random data pattern of 20 cycles (2 ns period, 60 ps ramps,
10 fF on Q) at tt 27 °C / 1.20 V and ss 125 °C / 1.08 V (the supplies of the kit's typ and slow
Liberty corners).  Q is sampled twice per cycle (just before the clock's rising edge and just
before its falling edge) and must be within 10 % of VDD of the reference model
(lugate.cells.seq_sizing.make_stim: flip-flop Q takes D at rising CLK; latch transparent while
GATE=1 / GATE_N=0; Q=0 while RESET_B=0 -- RESET_B pulsed low in three cycles of
lu_dlatr_sg_x1's pattern).  The kit's sg13g2_dfrbp_1 (RESET_B tied high) and sg13g2_dlhq_1 run
on the same bench as a control.  The comparison is shown not to be vacuous: the inverted model
must fail at most check points.
"""
import dataclasses
import time
from concurrent.futures import ThreadPoolExecutor

import pytest

from lugate import parallel

pytestmark = [pytest.mark.kit]


NCYC = 20


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    from lugate.char import seq_cells as sc
    t0 = time.time()
    tmp = tmp_path_factory.mktemp("seqx")
    built = sc.build_all(tmp / "lib", tmp / "build")
    corners = [sc.kit_corner("tt", 27), sc.kit_corner("ss", 125)]
    with ThreadPoolExecutor(max_workers=parallel.jobs(32)) as ex:
        futs = {(n, c.name): ex.submit(sc.functional, b.spec, c, ncyc=NCYC,
                                       test_reset=(n == "lu_dlatr_sg_x1"))
                for n, b in built.items() for c in corners}
        res = {k: f.result() for k, f in futs.items()}
    print(f"\nbuild + extract + {len(res)} simulations: {time.time() - t0:.1f} s")
    return built, res, tmp


def test_all_cells_extracted_with_lvs_match(run):
    from lugate.char import seq_cells as sc
    from lugate.flows import extract
    built, _, tmp = run
    assert set(built) == set(sc.LAID_OUT) | set(sc.KIT_SEQ)
    for n in sc.LAID_OUT:
        b = built[n]
        assert b.gds.parent == tmp / "lib"
        r = extract.extract(b.gds, n, b.cdl, build=tmp / "build")   # cached: the verdict of the run
        assert r.lvs == "match" and r.netlist == b.spec.netlist
        assert "k25d" in r.netlist.name                              # 2.5D CC netlist


@pytest.mark.parametrize("corner", ["tt_1.20V_27C", "ss_1.08V_125C"])
@pytest.mark.parametrize("cell", ["lu_dff_sg_x1", "lu_dlat_sg_x1", "lu_dlat_sg_x2", "lu_dlatn_sg_x1",
                                  "lu_dlatr_sg_x1", "lu_dlat_tg_x1", "sg13g2_dfrbp_1", "sg13g2_dlhq_1"])
def test_pattern_matches_model(run, cell, corner):
    _, res, _ = run
    fr, r, stim = res[(cell, corner)]
    assert fr.checks >= 2 * 16, fr.checks
    assert not fr.failures, f"{cell} {corner}: Q differs from the model at (t, expected, V) {fr.failures}"
    if cell == "lu_dlatr_sg_x1":
        assert fr.reset_tested
        # check points inside the RESET_B=0 windows, where the model says Q=0
        w = stim.waves["RESET_B"]
        lows = [(t, w[i + 1][0]) for i, (t, v) in enumerate(w[:-1]) if v == 0]
        inside = [(t, e) for t, e in stim.checks if any(a < t < b for a, b in lows)]
        assert len(lows) == 3 and inside and all(e == 0 for _, e in inside)


def test_comparison_can_fail(run):
    """A copy of each run's stimulus with every expected Q inverted (the test's own damage to
    its reference, not a switch of judge) must be rejected at every check point of every run."""
    from lugate.char import seq_cells as sc
    _, res, _ = run
    for (cell, corner), (fr, r, stim) in res.items():
        vdd = 1.2 if corner.startswith("tt") else 1.08
        wrong = dataclasses.replace(stim, checks=[(t, None if e is None else 1 - e)
                                                  for t, e in stim.checks])
        n, bad = sc.judge(wrong, r, vdd)
        assert n == fr.checks and len(bad) == n, (cell, corner, len(bad), n)
