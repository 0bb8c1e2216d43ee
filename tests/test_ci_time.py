"""CI's budget, 60 minutes on a 2-core machine, gated on the committed record of two-core runs
(reports/ci_time.md, section "On two cores": a table, one row per clean-clone run of
`HOME=<empty> env -u PYENV_ROOT CI=true taskset -c 0,1 /usr/bin/time -v bash .ci/run`, oldest
first).  Nothing is timed here: the newest row's wall time goes through the one list
(NOT_MET.toml).  The reading and the limit are tested on planted tables, just inside and just
past the limit, and with the rows in both orders (the newest one is judged)."""
import re
from pathlib import Path

import pytest

from lugate import notmet

ROOT = Path(__file__).resolve().parents[1]
BUDGET_S = 60 * 60
ROW_ID = "ci.two_core.wall"
HEADER = "| commit | wall | user + system CPU-s | tests |"


def wall_seconds(text: str) -> int:
    """'1 h 3 min 56 s' / '45 min 23 s' -> seconds; ValueError on anything else."""
    m = re.fullmatch(r"(?:(\d+) h )?(?:(\d+) min )?(\d+) s", text.strip())
    if not m:
        raise ValueError(f"ci_time report: wall {text!r} is not '[H h ][M min ]S s'")
    h, mi, s = (int(g or 0) for g in m.groups())
    return 3600 * h + 60 * mi + s


def newest_run(report: str) -> tuple[str, int]:
    """(commit, wall s) of the last row of the table under '## On two cores'."""
    m = re.search(r"^## On two cores\n(.*?)(?=^## |\Z)", report, re.M | re.S)
    if not m:
        raise ValueError("ci_time report: no section '## On two cores'")
    lines = m.group(1).splitlines()
    try:
        head = lines.index(HEADER)
    except ValueError:
        raise ValueError(f"ci_time report: no table {HEADER!r} under '## On two cores'") from None
    rows = []
    for line in lines[head + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) != 4 or not re.fullmatch(r"[0-9a-f]{7}\b.*", cells[0]):
            raise ValueError(f"ci_time report: unparsed table row {line!r}")
        rows.append((cells[0].split()[0], wall_seconds(cells[1])))
    if not rows:
        raise ValueError("ci_time report: the two-core table has no row")
    return rows[-1]


def _judge(report: str) -> tuple[bool, str]:
    commit, wall = newest_run(report)
    return wall <= BUDGET_S, f"{wall // 60} min {wall % 60} s ({commit}, reports/ci_time.md)"


def test_committed_record_through_the_list():
    met, measured = _judge((ROOT / "reports" / "ci_time.md").read_text())
    notmet.check(ROW_ID, met, measured)


def _table(*rows: tuple[str, str]) -> str:
    body = "".join(f"| {c} | {w} | 5 000 | 800 passed |\n" for c, w in rows)
    return ("# CI time\n\n## On two cores\n\ntext\n\n"
            f"{HEADER}\n|---|---:|---:|---:|\n{body}\nmore text\n\n## Next\n\n{HEADER}\n")


@pytest.mark.parametrize("wall,ok", [("60 min 0 s", True), ("1 h 0 min 0 s", True),
                                     ("59 min 59 s", True), ("60 min 1 s", False),
                                     ("1 h 0 min 1 s", False)])
def test_the_budget_on_each_side(wall, ok):
    assert _judge(_table(("abcdef0", wall)))[0] is ok


@pytest.mark.parametrize("rows,commit,ok", [
    ((("aaaaaaa", "1 h 5 min 0 s"), ("bbbbbbb", "45 min 0 s")), "bbbbbbb", True),
    ((("bbbbbbb", "45 min 0 s"), ("aaaaaaa", "1 h 5 min 0 s")), "aaaaaaa", False),
])
def test_the_newest_row_is_judged_in_both_orders(rows, commit, ok):
    text = _table(*rows)
    assert newest_run(text)[0] == commit
    assert _judge(text)[0] is ok


@pytest.mark.parametrize("damage,rule", [
    (lambda t: t.replace("## On two cores", "## On 2 cores"), "no section"),
    (lambda t: t.replace(f"{HEADER}\n|---", "| commit | time | CPU | tests |\n|---"), "no table"),
    (lambda t: t.replace("45 min 0 s", "45 minutes"), "is not"),
    (lambda t: t.replace("| bbbbbbb |", "| latest |"), "unparsed table row"),
    (lambda t: t.replace("| 800 passed |\n\nmore", "|\n\nmore"), "unparsed table row"),
    (lambda t: re.sub(r"\| [ab]{7} .*\n", "", t), "has no row"),
])
def test_a_damaged_record_fails(damage, rule):
    text = damage(_table(("aaaaaaa", "1 h 5 min 0 s"), ("bbbbbbb", "45 min 0 s")))
    with pytest.raises(ValueError, match=rule):
        newest_run(text)
