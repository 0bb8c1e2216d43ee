"""The one list of figures not yet met (``NOT_MET.toml`` at the top of the repo).

Each row names a figure with a target, the target, the value last measured and the test that
checks it.  A check calls :func:`check` with the row's id and what it measured:

* met, no row        -> passes;
* not met, a row     -> passes, and the shortfall is reported (printed at the end of the run);
* not met, no row    -> fails: a new shortfall must be written into the list, not hidden;
* met, but a row     -> fails until the row is removed (the list never holds a met figure).

``python -m lugate.notmet`` prints the list (``.ci/run`` does at the end of every run);
``--require-empty`` exits 1 while it holds a row (``make release`` refuses then).
"""
from __future__ import annotations

import argparse
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
LIST = REPO / "NOT_MET.toml"   # the one list: no variable or flag points the gate elsewhere
FIELDS = ("id", "figure", "target", "measured", "test")


@dataclass(frozen=True)
class Row:
    id: str
    figure: str
    target: str
    measured: str
    test: str


class NotMetListError(ValueError):
    """The list file breaks its own format (a missing field, a repeated id)."""


def list_path() -> Path:
    """The list file, NOT_MET.toml at the top of the repository this module sits in."""
    return LIST


def rows(path: Path | None = None) -> dict[str, Row]:
    path = path or list_path()
    data = tomllib.loads(path.read_text())
    out: dict[str, Row] = {}
    for k, r in enumerate(data.get("row", [])):
        missing = [f for f in FIELDS if not str(r.get(f, "")).strip()]
        if missing:
            raise NotMetListError(f"{path}: row {k + 1} ({r.get('id', '?')}) lacks {', '.join(missing)}")
        extra = sorted(set(r) - set(FIELDS))
        if extra:
            raise NotMetListError(f"{path}: row {r['id']} has unknown fields {extra}")
        if r["id"] in out:
            raise NotMetListError(f"{path}: id {r['id']} appears twice")
        out[r["id"]] = Row(**{f: str(r[f]) for f in FIELDS})
    return out


# shortfalls reported in this process (conftest prints them after the run)
REPORTED: list[tuple[Row, str]] = []


class FigureNotMet(AssertionError):
    pass


def check(row_id: str, met: bool, measured: str) -> bool:
    """Gate one figure against its target; see the module docstring.  Returns ``met``."""
    listed = rows().get(row_id)
    if met and listed:
        raise FigureNotMet(f"{row_id} is met now ({measured}; target {listed.target}): "
                           f"remove its row from {list_path().name}")
    if not met and not listed:
        raise FigureNotMet(f"{row_id} not met ({measured}) and not in {list_path().name}: "
                           "fix it, or add a row (figure, target, measured, test)")
    if not met:
        REPORTED.append((listed, measured))
    return met


def render(table: dict[str, Row]) -> str:
    if not table:
        return f"Figures not yet met ({list_path().name}): none.\n"
    lines = [f"Figures not yet met ({list_path().name}): {len(table)}", ""]
    for r in table.values():
        lines += [f"- {r.id}: {r.figure}", f"    target:   {r.target}",
                  f"    measured: {r.measured}", f"    checked by: {r.test}"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--require-empty", action="store_true",
                    help="exit 1 while the list holds a row (make release)")
    a = ap.parse_args(argv)
    table = rows()
    sys.stdout.write(render(table))
    if a.require_empty and table:
        print(f"refused: {len(table)} figure(s) not yet met", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
