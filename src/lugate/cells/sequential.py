"""The sequential cells of the library: gate-level designs (cells/seq_designs.py, and the clock
gates / clock muxes of cells/cg_designs.py) laid out as composite cells (cells/composite.py)."""
from __future__ import annotations

from functools import lru_cache

from ..geom.draw import realize
from . import cg_designs, seq_designs
from .composite import compose

CLOCK_CELLS = tuple(cg_designs.LAID_OUT)
LIBRARY = tuple(seq_designs.NAMES) + CLOCK_CELLS


def design(name: str):
    if name in seq_designs.NAMES:
        return seq_designs.design(name)
    if name in cg_designs.NAMES:
        return cg_designs.design(name)
    raise KeyError(f"no sequential cell {name!r}")


def plan_sequential(name: str):
    d = design(name)
    return compose(name, d.gates, d.ports)


@lru_cache(maxsize=None)
def drawing(name: str):
    """The routed drawing of a sequential cell (routing takes seconds: done once per process)."""
    return realize(plan_sequential(name))
