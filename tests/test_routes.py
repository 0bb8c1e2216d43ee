"""Frozen in-cell routes (geom/route_store.py, `make routes`).

* every library cell draws from its frozen route (a design, size or placement change without
  `make routes` leaves a stale file: the router would run again in every process);
* the router, run afresh on a cell, reproduces the frozen metal box for box (the frozen files
  are the router's output, not hand edits);
* a frozen file that no longer fits its drawing is not used: the key changes and the cell is
  routed afresh.
The frozen metal itself is signed off by the kit DRC/LVS of every library cell
(test_sequential_signoff.py, test_clockgates.py).
"""
from __future__ import annotations

import pytest

from lugate.cells import composite, sequential
from lugate.geom import route_store
from lugate.geom.draw import realize

FRESH_CELL = "lu_dlat_tg_x1"     # small: routes afresh in seconds


def _metal(d) -> dict:
    return {k: sorted(v) for k, v in d.boxes.items() if k.startswith(("Metal", "Via"))}


@pytest.mark.parametrize("cell", sequential.LIBRARY)
def test_library_cell_uses_frozen_route(cell):
    entries = route_store._read(cell)
    assert entries, f"{cell}: no frozen route (run `make routes`)"
    k = route_store.plan_key(sequential.plan_sequential(cell))
    assert entries.get(k) is not None, f"{cell}: frozen route is stale (run `make routes`)"


def test_fresh_route_equals_frozen(monkeypatch):
    plan = sequential.plan_sequential(FRESH_CELL)
    frozen = realize(plan)
    monkeypatch.setenv("LUGATE_FRESH_ROUTES", "1")
    fresh = realize(plan)
    assert _metal(fresh) == _metal(frozen)
    assert {k: sorted(v) for k, v in fresh.pins.items()} == {k: sorted(v) for k, v in frozen.pins.items()}


def test_changed_drawing_is_routed_afresh():
    """A wider PMOS in the cell changes the key: the frozen file does not apply."""
    from lugate.cells import seq_designs as sd
    d = sd.design(FRESH_CELL)
    gates = [(g[0], g[1], g[2], {**g[3], "wp": g[3]["wp"] + 20}) if i == 0 else g
             for i, g in enumerate(d.gates)]
    plan = composite.compose(FRESH_CELL, gates, d.ports, search=False)
    before = len(route_store.MISSES)
    try:
        realize(plan)
    except Exception:
        pass    # whether it routes is not the point; that it was not replayed is
    assert len(route_store.MISSES) > before
