"""Issue 15's speed goals, gated on the committed benchmark (reports/bench_char.md, written by
`make bench-char`, lugate.char.speed): one sequential cell at one corner at the kit grid in
<= 60 s, the whole library at three corners at the kit grid in <= 15 min, both on 8 cores, and
>= 30x the legacy harness on the same work.  Nothing is timed here: the figures are read from the
report, and each goes through the one list (NOT_MET.toml).  The reading and the limits are
tested on planted reports, just inside and just past each limit."""
from pathlib import Path

import pytest

from lugate import notmet
from lugate.char import speed

ROOT = Path(__file__).resolve().parents[1]


def _report(slots=8, old=1800.0, new=60.0, library=900):
    return (f"Made by: `make bench-char` (`python -m lugate.char.speed`) on {slots} ngspice slots\n"
            "| | legacy | serial | ratio |\n|---|---|---|---|\n"
            f"| wall time s | {old:.1f} | {new:.1f} | {old / new:.2f} |\n"
            "| grid | cells | wall time s | of which build + extraction s | command |\n"
            f"| coarse | 35 | 100 | 60 | `x` |\n| full | 35 | {library} | 60 | `x` |\n")


def _met(text) -> dict:
    return {i: met for i, met, _ in speed.targets(speed.figures(text))}


def test_committed_report_through_the_list():
    f = speed.figures((ROOT / "reports" / "bench_char.md").read_text())
    for row_id, met, measured in speed.targets(f):
        notmet.check(row_id, met, measured)


@pytest.mark.parametrize("new,ok", [(60.0, True), (60.1, False)])
def test_cell_limit(new, ok):
    assert _met(_report(old=30 * 61, new=new))["char.cell_kit_grid.wall"] is ok


@pytest.mark.parametrize("library,ok", [(900, True), (901, False)])
def test_library_limit(library, ok):
    assert _met(_report(library=library))["char.library_kit_grid.wall"] is ok


@pytest.mark.parametrize("old,ok", [(1800.0, True), (1799.0, False)])
def test_speedup_limit(old, ok):
    assert _met(_report(old=old, new=60.0))["char.speedup"] is ok


@pytest.mark.parametrize("slots,ok", [(8, True), (9, False)])
def test_times_count_on_eight_cores_only(slots, ok):
    m = _met(_report(slots=slots))
    assert m["char.cell_kit_grid.wall"] is ok and m["char.library_kit_grid.wall"] is ok


def test_report_without_a_kit_grid_library_row_is_not_met():
    text = _report().replace("| full |", "| std |")
    assert _met(text)["char.library_kit_grid.wall"] is False


def test_report_without_its_table_names_what_is_missing():
    with pytest.raises(ValueError, match="wall time row"):
        speed.figures(_report().replace("| wall time s |", "| wall s |"))
