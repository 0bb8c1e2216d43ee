"""Abutment: one row in which every primitive stands next to every other in both orders, a
second row mirrored about the shared VSS rail, and a third mirrored about the shared VDD rail
with every cell also flipped left-right, are DRC-clean together (one kit run)."""
import klayout.db as kdb

from lugate.build import fixed_cells
from lugate.flows.drc import run_drc
from lugate.tech.template import row_height

from cases_util import draw_into


def pair_sequence(n: int) -> list[int]:
    """A walk over n items in which every ordered pair (a, b), a == b included, appears as
    neighbours at least once (an Eulerian circuit of the complete digraph with loops)."""
    stack, path = [0], []
    edges = {a: [b for b in range(n)] for a in range(n)}
    while stack:  # Hierholzer
        v = stack[-1]
        if edges[v]:
            stack.append(edges[v].pop())
        else:
            path.append(stack.pop())
    return path[::-1]


def test_pair_sequence_covers_every_ordered_pair():
    seq = pair_sequence(5)
    assert {(a, b) for a, b in zip(seq, seq[1:])} == {(a, b) for a in range(5) for b in range(5)}


def test_rows_abut_clean(build_dir):
    ly = kdb.Layout()
    ly.dbu = 0.001
    cells = [draw_into(ly, cell, fam, params)[0] for fam, cell, params in fixed_cells()]
    seq = pair_sequence(len(cells))
    top = ly.create_cell("ABUT")
    H = row_height()
    widths = [c.bbox_per_layer(ly.layer(189, 4)).width() for c in cells]
    x = 0
    for k in seq:
        c, w = cells[k].cell_index(), widths[k]
        top.insert(kdb.CellInstArray(c, kdb.Trans(kdb.Trans.R0, x, 0)))       # row 0
        top.insert(kdb.CellInstArray(c, kdb.Trans(kdb.Trans.M0, x, 0)))       # below, shares VSS
        top.insert(kdb.CellInstArray(c, kdb.Trans(kdb.Trans.R180, x + w, 2 * H)))  # above, shares VDD, flipped in x
        x += w
    gds = build_dir / "abut.gds"
    ly.write(str(gds))
    rep = run_drc(gds, build_dir / "abut_drc", "ABUT")
    assert rep.clean, rep.by_rule()
    box = top.bbox_per_layer(ly.layer(189, 4))
    assert (box.bottom, box.top) == (-H, 2 * H)  # three abutting rows, no gaps
