"""The clock-gate EN setup/hold searches on serial decks (cg_bench.icg_timing) against the legacy
path (one deck per offset, ``legacy=True``), and the search itself (cg_bench.EnSearch) on known
predicates.

The comparison: lu_icg_x1 extracted (kpex 2.5D CC), tt 27 C, the Liberty's conditions at its
smallest constraint index (20-80 % slews 18.6 ps on EN and CLK, bench.CONSTRAINT_LOAD on GCLK).
The four setup/hold values must agree within max(3 ps, 2 search resolutions) and the CLK->GCLK
delay within 1 % (cg_bench.disagreements).  Planted: the serial search run by a copy of src/
with the criterion's push-out doubled (the deliberate test bug
tests/cases/planted/icg_pushout_doubled.patch) must disagree, so that the check can fail.
"""
from __future__ import annotations

import math
import pickle
from pathlib import Path

import pytest

from lugate.char import bench, cg_bench as cb

from cases_util import run_patched

LO, HI = cb.EN_RANGE
RES = cb.SERIAL_RES


def _drive(search, ok, u=lambda x: math.nan):
    """Run a search on a predicate; the offsets of each round."""
    rounds = []
    while xs := search.offsets():
        rounds.append(xs)
        search.record(xs, [(ok(x), u(x)) for x in xs])
    return rounds


def test_en_search_finds_the_change():
    s = cb.EnSearch("t", LO, HI)
    rounds = _drive(s, lambda x: x >= 0.123e-9)
    assert 0.123e-9 <= s.value <= 0.123e-9 + RES
    assert s.resolution <= RES
    # fewer offsets than the legacy bisection's 3 rounds of 6 (at 2.9 ps)
    assert s.runs == sum(map(len, rounds)) < 18
    # deterministic: the offsets depend on the results only
    s2 = cb.EnSearch("t", LO, HI)
    assert _drive(s2, lambda x: x >= 0.123e-9) == rounds
    # a change close to the range's lower end is found (lo itself is simulated, and fails)
    s3 = cb.EnSearch("t", LO, HI)
    _drive(s3, lambda x: x >= -0.399e-9)
    assert -0.399e-9 <= s3.value <= -0.399e-9 + RES


def test_en_search_estimate_closes_early():
    """With a delay excess u (linear here, pass iff u <= 0) the estimate frames the boundary:
    the same answer as the even split, in fewer offsets."""
    b = 0.0437e-9
    ok = lambda x: x >= b
    u = lambda x: (b - x) / 30e-12
    plain, est = cb.EnSearch("t", LO, HI), cb.EnSearch("t", LO, HI, estimate=True)
    _drive(plain, ok)
    _drive(est, ok, u)
    for s in (plain, est):
        assert b <= s.value <= b + RES
    assert est.runs < plain.runs and est.rounds < plain.rounds


def test_en_search_refuses_a_bad_bracket():
    for ok in (lambda x: True, lambda x: False):
        with pytest.raises(ValueError, match="bracket"):
            _drive(cb.EnSearch("t", LO, HI), ok)
    with pytest.raises(ValueError, match="bracket"):       # passes only inside: hi fails
        _drive(cb.EnSearch("t", LO, HI), lambda x: abs(x - 0.1e-9) < 0.1e-9)


def test_en_search_not_monotone_gives_the_conservative_value():
    """A pass window below a failing one: the value is the boundary above the highest failure."""
    s = cb.EnSearch("t", LO, HI)
    ok = lambda x: x > 0.3e-9 or -0.2e-9 < x < 0.0           # passes in (-0.2, 0) ns too
    _drive(s, ok)
    assert s.nonmonotone and 0.3e-9 < s.value <= 0.3e-9 + RES
    m = cb.EnSearch("t", LO, HI)
    _drive(m, lambda x: x > 0.3e-9)
    assert not m.nonmonotone and m.value == s.value


# ---------------------------------------------------------------- serial against legacy

SLEW = 0.0186e-9          # Liberty 20-80 % index; the bench's ramps are 0-100 %: / 0.6
KW = dict(load=bench.CONSTRAINT_LOAD, ck_slew=SLEW / 0.6, en_slew=SLEW / 0.6)


@pytest.fixture(scope="module")
def icg():
    return cb.extracted("lu_icg_x1")


@pytest.fixture(scope="module")
def legacy(icg):
    return cb.icg_timing(icg, "tt27", legacy=True, **KW)


def test_serial_search_agrees_with_legacy(icg, legacy):
    new = cb.icg_timing(icg, "tt27", **KW)
    assert not new["errors"] and not legacy["errors"]
    assert cb.disagreements(legacy, new) == [], (legacy, new)
    # one serial deck per round of the four searches, each to the Liberty full grid's 2 ps
    assert new["decks"] == max(new["rounds"].values())
    assert all(r <= RES for r in new["resolution"].values()), new["resolution"]


DOUBLED = Path(__file__).resolve().parent / "cases" / "planted" / "icg_pushout_doubled.patch"
TIMING_ON_COPY = """import pickle, sys
from lugate.char import cg_bench as cb
icg, kw = pickle.loads(open(sys.argv[1], "rb").read())
open(sys.argv[2], "wb").write(pickle.dumps(cb.icg_timing(icg, "tt27", **kw)))
"""


def test_planted_doubled_pushout_disagrees(icg, legacy, tmp_path):
    """The serial search with a 20 % push-out criterion (instead of 10 %), run by a patched copy
    of src/ on the same extracted cell, must not pass the comparison: its pulse searches
    (setup_rise, hold_fall) move."""
    given, got = tmp_path / "icg.pickle", tmp_path / "timing.pickle"
    given.write_bytes(pickle.dumps((icg, KW)))
    run_patched(DOUBLED, tmp_path / "copy", TIMING_ON_COPY, given, got)
    wrong = pickle.loads(got.read_bytes())
    bad = cb.disagreements(legacy, wrong)
    assert any(b.startswith("setup_rise") for b in bad), (legacy, wrong)
