"""Shared helpers for the primitive tests: draw plans into one layout (with each cell's schematic,
views/cdl.schematic)."""
from __future__ import annotations

import klayout.db as kdb

from lugate.cells.primitives import make_plan
from lugate.geom.draw import realize
from lugate.views.cdl import schematic


def draw_into(layout: kdb.Layout, name: str, family: str, params: dict):
    d = realize(make_plan(family, params, name))
    cell = layout.create_cell(name)
    d.insert(layout, cell)
    return cell, schematic(family, name, params), d
