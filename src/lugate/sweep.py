"""The parameter grid the primitive sweep draws: every family at its smallest and largest legal
widths, several gate lengths, and every finger count up to what fits in a cell.

Legal limits are found by asking the drawing code (which raises ParamError), so the grid follows
the rules and the template rather than numbers written here.
"""
from __future__ import annotations

from .cells.primitives import SPECS, make_plan
from .errors import ParamError
from .geom.draw import realize

STEP = 10  # nm, width search step


def legal(family: str, params: dict) -> bool:
    try:
        realize(make_plan(family, params))
        return True
    except ParamError:
        return False


def width_limits(family: str, key: str, base: dict | None = None) -> tuple[int, int]:
    """Smallest and largest legal value (nm) of width parameter ``key``."""
    base = dict(base or {})
    lo = next(w for w in range(150, 3000, STEP) if legal(family, {**base, key: f"{w}n"}))
    hi = next(w for w in range(3000, lo - 1, -STEP) if legal(family, {**base, key: f"{w}n"}))
    return lo, hi


def max_fingers(family: str, base: dict | None = None, limit: int = 200) -> int:
    base = dict(base or {})
    f = 1
    while f < limit and legal(family, {**base, "fingers": f + 1}):
        f += 1
    return f


def grid() -> list[tuple[str, dict]]:
    out: list[tuple[str, dict]] = []
    lengths = ("0.13u", "0.2u", "0.5u")
    for family, (spec, _) in SPECS.items():
        if family == "lu_mos_stack":
            continue
        d = spec.defaults
        wn = width_limits(family, "wn", {"wp": d["wp"]})
        wp = width_limits(family, "wp", {"wn": d["wn"]})
        for a in (f"{wn[0]}n", d["wn"], f"{wn[1]}n"):
            for b in (f"{wp[0]}n", d["wp"], f"{wp[1]}n"):
                out.append((family, {"wn": a, "wp": b}))
        for l in lengths[1:]:
            out.append((family, {"l": l}))
        if "fingers" in d:
            for f in range(2, max_fingers(family) + 1):
                out.append((family, {"fingers": f}))
            out.append((family, {"fingers": 3, "l": "0.2u", "wn": f"{wn[0]}n", "wp": f"{wp[1]}n"}))
    for kind in ("nmos", "pmos"):
        for conn in ("series", "parallel"):
            base = {"type": kind, "connection": conn}
            n = 1
            while legal("lu_mos_stack", {**base, "n": n + 1}):
                n += 1
            for k in range(1, n + 1):
                fmax = max_fingers("lu_mos_stack", {**base, "n": k})
                for f in sorted({1, 2, 3, fmax}):
                    out.append(("lu_mos_stack", {**base, "n": k, "fingers": f}))
            w = width_limits("lu_mos_stack", "w", {**base, "n": 2})
            for ww in w:
                out.append(("lu_mos_stack", {**base, "n": 2, "fingers": 2, "w": f"{ww}n"}))
            out.append(("lu_mos_stack", {**base, "n": 1, "fingers": 2, "l": "0.5u"}))
    return out
