"""The serial harness (issue 15) against the legacy one, on the kit's pre-layout netlists.

* A serial deck (ngspice.run_serial: the circuit read once, one transient per run, sources set by
  ``alter``) gives the numbers of one deck per run, to the last printed digit; a measure that
  fails in a run reads as NaN even when the run before measured it (``destroy all``).
* clock->Q rows in serial decks within 0.5 ps and 0.5 % of the legacy decks (both at the step
  bench.ckq_step gives).  Combinational rows (one
  transient per load, bench.tmax) within 1 % of the legacy decks (the loads as parallel
  instances at a 2 ps step).
* The serial searches (bench.search) land within SAME_PS of the legacy ones (the resolution is
  1 ps for both; the search step differs, SEARCH_STEP against SEQ_STEP) for setup and hold,
  rise and fall, of dfrbp_1 and dlhq_1; a search with the push-out criterion doubled lands more
  than SAME_PS away (the check sees a changed criterion: the deliberate test bug
  tests/cases/planted/bench_pushout_doubled.patch, applied to a copy of src/ that runs the search
  in its own process), and a second run gives the same numbers bit for bit.
"""
import json
import math
from pathlib import Path

import numpy as np
import pytest

from lugate.char import bench, cells
from lugate.flows import ngspice

from cases_util import run_patched

pytestmark = [pytest.mark.kit]

NS, PF = 1e-9, 1e-12
CORNER = cells.corner("tt", 27, 1.2)
SAME_PS = 3.0          # serial against legacy search, ps (3 resolutions of 1 ps)
SLEW = 0.0966 * NS


@pytest.fixture(scope="module")
def dff():
    return cells.kit_cell("sg13g2_dfrbp_1", "schematic")


def _runs(c, xs):
    """Setup probes of dfrbp_1 (capture 1) at offsets xs, one run each."""
    tm = bench.SeqTiming(SLEW, SLEW, bench.CONSTRAINT_LOAD)
    runs, plans, ns = [], [], None
    for x in xs:
        inst, meas, names, pl, ns = bench._seq_probe(c, CORNER, tm, "setup", 1, x)
        runs.append({"insts": [inst], "tstop": pl["end"], "tmax": bench.SEQ_STEP, "meas": meas,
                     "results": names})
        plans.append(pl)
    return runs, plans, ns


def test_serial_deck_equals_one_deck_per_run(dff):
    xs = [0.4 * NS, 0.2 * NS, -0.3 * NS, 0.3 * NS]      # the third does not capture
    runs, plans, ns = _runs(dff, xs)
    got = bench.serial(dff, CORNER, runs, ns, "test serial")
    for x, r, pl, g in zip(xs, runs, plans, got):
        alone = bench.serial(dff, CORNER, [r], ns, f"test alone {x}")[0]
        assert set(alone) == set(g)
        for k in alone:
            assert (math.isnan(alone[k]) and math.isnan(g[k])) or alone[k] == g[k], (x, k)
    # the failing run reads NaN although the run before it measured tq
    assert math.isfinite(got[1]["tq"]) and math.isnan(got[2]["tq"])
    assert math.isfinite(got[3]["tq"])


def test_serial_deck_runs_must_share_a_shape(dff):
    runs, _, ns = _runs(dff, [0.4 * NS, 0.2 * NS])
    runs[1]["insts"][0].loads = {}                        # one run without its load capacitor
    with pytest.raises(ValueError, match="different shape"):
        bench.serial(dff, CORNER, runs, ns, "test shape")


def test_clk_to_q_rows_as_legacy(dff):
    s, l = [0.0186 * NS, 0.3294 * NS], [0.001 * PF, 0.0648 * PF]
    old = bench.clk_to_q(dff, CORNER, s, l, legacy=True)
    new = bench.clk_to_q(dff, CORNER, s, l)
    for k in old:
        assert np.all(np.abs(new[k] - old[k]) < np.maximum(0.5e-12, 0.005 * old[k])), k


def test_comb_rows_as_legacy():
    c = cells.kit_cell("sg13g2_nand2_1", "schematic")
    s, l = [0.0186 * NS, 1.263 * NS], [0.001 * PF, 0.3 * PF]
    old = bench.comb_tables(c, CORNER, s, l, legacy=True)
    new = bench.comb_tables(c, CORNER, s, l)
    assert old.keys() == new.keys()
    for arc in old:
        for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            rel = np.abs(new[arc][k] / old[arc][k] - 1)
            assert np.all(rel < 0.01), (arc, k, rel.tolist())


@pytest.fixture(scope="module")
def searches(dff):
    lat = cells.kit_cell("sg13g2_dlhq_1", "schematic")
    out = {}
    for c in (dff, lat):
        for w in ("setup", "hold"):
            for e in ("rise", "fall"):
                out[c.name, w, e] = [bench.constraint(c, CORNER, w, e, SLEW, SLEW, legacy=lg)
                                     for lg in (True, False)]
    return out


def test_search_same_answers(searches):
    bad = {k: (o["value"] * 1e12, n["value"] * 1e12) for k, (o, n) in searches.items()
           if not abs(n["value"] - o["value"]) <= SAME_PS * 1e-12}
    assert not bad, bad
    assert all(n["resolution"] <= bench.SEARCH_RES for _, n in searches.values())


DOUBLED = Path(__file__).resolve().parent / "cases" / "planted" / "bench_pushout_doubled.patch"
SEARCH_ON_COPY = """import json, sys
from lugate.char import bench, cells
c = cells.kit_cell("sg13g2_dfrbp_1", "schematic")
slew = float(sys.argv[1])
print(json.dumps(bench.constraint(c, cells.corner("tt", 27, 1.2), "setup", "rise", slew, slew)["value"]))
"""


def test_search_sees_a_changed_criterion(searches, tmp_path):
    value = json.loads(run_patched(DOUBLED, tmp_path, SEARCH_ON_COPY, repr(SLEW)).splitlines()[-1])
    legacy = searches["sg13g2_dfrbp_1", "setup", "rise"][0]["value"]
    assert abs(value - legacy) > SAME_PS * 1e-12, (value, legacy)


def test_search_deterministic(dff, searches):
    again = bench.constraint(dff, CORNER, "hold", "fall", SLEW, SLEW)
    first = searches["sg13g2_dfrbp_1", "hold", "fall"][1]
    assert again == first


def test_table_guess():
    nan = None
    val = [[100.0, 80.0, nan], [150.0, nan, nan], [nan, nan, nan]]
    assert bench.table_guess(val, 0, 0) is None
    assert bench.table_guess(val, 0, 1) == 100.0              # one neighbour: no width
    g, d = bench.table_guess(val, 1, 1)                        # additive: 150 + 80 - 100
    assert g == pytest.approx(130.0) and d == pytest.approx(5.0)
    g, d = bench.table_guess(val, 0, 2)                        # along the edge: 80 - 20
    assert g == pytest.approx(60.0) and d == pytest.approx(5.0)
    g, d = bench.table_guess(val, 2, 0)                        # 150 + 50
    assert g == pytest.approx(200.0) and d == pytest.approx(12.5)


def test_constraint_table_as_independent_searches(dff):
    """A table searched in waves from its neighbours' guesses lands where independent legacy
    searches of each point land, and twice the same."""
    s = [0.0186 * NS, 0.51636 * NS]
    new = bench.constraint_table(dff, CORNER, "setup", "rise", s, s)
    again = bench.constraint_table(dff, CORNER, "setup", "rise", s, s)
    old = bench.constraint_table(dff, CORNER, "setup", "rise", s, s, legacy=True)
    for i in range(2):
        for j in range(2):
            assert new[i][j] == again[i][j]
            assert abs(new[i][j]["value"] - old[i][j]["value"]) <= SAME_PS * 1e-12, (i, j)
