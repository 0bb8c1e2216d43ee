"""Every primitive over its parameter grid passes the kit DRC (full deck, --no_density only) and
the kit LVS against the family's schematic (views/cdl.schematic, written from the gate table,
not from the plan), pins paired by name. Instances are batched (a few DRC runs
side by side, one LVS run); DRC markers are mapped back to instances by position."""
from collections import Counter

import pytest

from lugate import signoff
from lugate.sweep import grid


@pytest.fixture(scope="module")
def sweep():
    return signoff.draw(grid())


def test_grid_is_big_enough(sweep):
    fams = Counter(f for f, _ in sweep.meta.values())
    assert len(sweep.meta) >= 200, fams
    assert set(fams) >= {"lu_inv", "lu_nand2", "lu_nor2", "lu_aoi21", "lu_oai21", "lu_cinv", "lu_tgate", "lu_mos_stack"}


def test_sweep_drc_clean(sweep, build_dir):
    bad, stray = signoff.drc(sweep, build_dir / "sweep_drc")
    msg = "\n".join(f"{n} {sweep.meta[n]}: {r}" for n, r in list(bad.items())[:20])
    assert not bad and not stray, f"DRC violations:\n{msg}\nunassigned: {stray[:5]}"


def test_sweep_lvs_match(sweep, build_dir):
    bad = signoff.lvs(sweep, build_dir / "sweep_lvs")
    assert not bad, f"LVS mismatches: {dict(list(bad.items())[:10])}"
