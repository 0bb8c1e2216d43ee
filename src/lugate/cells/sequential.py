"""The sequential cells of the library: gate-level designs (cells/seq_designs.py, and the clock
gates / clock muxes of cells/cg_designs.py) laid out as composite cells (cells/composite.py)."""
from __future__ import annotations

from dataclasses import replace
from functools import lru_cache

from ..errors import ParamError
from ..geom.draw import realize
from . import cg_designs, hier, seq_designs
from .composite import candidates

SEARCHED = 4  # searched placements tried before the design's own order
CLOCK_CELLS = tuple(cg_designs.LAID_OUT)
LIBRARY = tuple(seq_designs.NAMES) + CLOCK_CELLS


def design(name: str):
    if name in seq_designs.NAMES:
        return seq_designs.design(name)
    if name in cg_designs.NAMES:
        return cg_designs.design(name)
    raise KeyError(f"no sequential cell {name!r}")


def plan_sequential(name: str):
    """The column plan the cell is drawn from (the first candidate placement that routes)."""
    return _layout(name)[0]


def drawing(name: str):
    """The routed drawing of a sequential cell (routing takes seconds: done once per process)."""
    return _layout(name)[1]


@lru_cache(maxsize=None)
def _layout(name: str):
    """Try the composite's candidate placements (searched orders first, the design's own order
    last) until the in-cell router finds a legal route. A searched placement is taken only if
    its route leaves every signal pin a way in for the block router (geom/pin_access.access:
    the router's fallback pad modes may give up an input's access to route at all); the design's
    own order is taken whenever it routes (tests/test_views_lef.py then reports a blocked pin)."""
    from ..geom.pin_access import blocked_pins
    d = design(name)
    if name in hier.PARTS:      # composed of separately routed parts (cells/hier.py)
        return hier.layout(name, d)
    err = None
    plans = candidates(name, d.gates, d.ports, SEARCHED, cg_designs.VARIANTS.get(name))
    # narrowest first (an unrouted drawing is quick); a searched placement gets one router pass,
    # the design's own order the router's full effort
    width = {id(p): realize(replace(p, route=False)).width for p in plans}
    last = plans[-1]
    plans = sorted(plans, key=lambda p: width[id(p)])  # stable: cheaper placements first
    for plan in plans:
        searched = plan is not last
        if searched:
            plan = replace(plan, route_quick=True)
        try:
            drawn = realize(plan)
        except ParamError as e:
            if e.rule != "route":
                raise
            err = e
            continue
        blocked = blocked_pins(drawn) if searched else []
        if not blocked:
            return plan, drawn
        err = ParamError("layout", "pin access", f"{name}: a searched placement routes only "
                         f"with {', '.join(blocked)} out of the block router's reach")
    raise err
