"""Benches vs the kit Liberty on the kit's own cells (extracted, kpex 2.5D CC).

Subset of Liberty points (calibrate.SUBSET); the full tables are in
`make char-kit` -> reports/calibration.md.  Tolerances are the measured state
plus a margin; reports/calibration.md explains the remaining differences.
"""
import math
import os
import shutil

import pytest

pytestmark = [pytest.mark.kit]

need = pytest.mark.skipif(shutil.which("ngspice") is None
                          or not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")),
                          reason="needs ngspice and the kit")

# tolerances
COMB_DELAY = 0.12        # relative, combinational delay (slew <= 0.0966 ns)
CKQ_DELAY = 0.20         # relative, clock->Q (dlhq_1 GATE->Q rise is +17 %)
SLEW = 0.20              # relative, output slews
CONSTRAINT_PS = 50.0     # absolute, setup/hold (dfrbp_1 setup is ~+40 ps)
LEAK_FACTOR = {"typ": 2.0, "slow": 2.0, "fast": 6.0}   # fast -40 C: ours is lower, see report


@pytest.fixture(scope="module")
def rows():
    from lugate.char import calibrate
    return calibrate.run()


@need
def test_calibration(rows):
    bad = []
    seen = set()
    for r in rows:
        q = r["qty"]
        seen.add(q.split()[0])
        if q.startswith("leakage"):
            f = LEAK_FACTOR[r["corner"]]
            ok = 1 / f <= r["ratio"] <= f
        elif q.startswith(("setup", "hold")):
            ok = abs(r["diff_ps"]) <= CONSTRAINT_PS
        elif "transition" in q:
            ok = abs(r["ratio"] - 1) <= SLEW
        elif "->" in q and r["cell"] in ("sg13g2_dfrbp_1", "sg13g2_dlhq_1"):
            ok = abs(r["ratio"] - 1) <= CKQ_DELAY
        else:
            ok = abs(r["ratio"] - 1) <= COMB_DELAY
        if not ok or math.isnan(r["ratio"]):
            bad.append(r)
    assert {"setup", "hold", "leakage"} <= seen
    assert len(rows) > 100
    assert not bad, "\n".join(f"{r['cell']} {r['corner']} {r['qty']} {r['point']}: "
                              f"ours {r['ours']:.4g} kit {r['kit']:.4g} ({r['ratio']:.3f})" for r in bad)
