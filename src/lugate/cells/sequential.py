"""The sequential cells of the library: gate-level designs (cells/seq_designs.py) laid out as
composite cells (cells/composite.py)."""
from __future__ import annotations

from functools import lru_cache

from ..geom.draw import realize
from . import seq_designs
from .composite import compose

# lu_dff_tg_x1 is designed (seq_designs) but the in-cell router does not yet find a legal route
# for it; it joins the library when it does.
LIBRARY = tuple(n for n in seq_designs.NAMES if n != "lu_dff_tg_x1")


def plan_sequential(name: str):
    if name not in seq_designs.NAMES:
        raise KeyError(f"no sequential cell {name!r}")
    d = seq_designs.design(name)
    return compose(name, d.gates, d.ports)


@lru_cache(maxsize=None)
def drawing(name: str):
    """The routed drawing of a sequential cell (routing takes seconds: done once per process)."""
    return realize(plan_sequential(name))
