"""How many workers a run may use, and a folder of its own for every run.

``LUGATE_JOBS`` caps every pool in lugate (threads that start ngspice, kit DRC/LVS batches,
extraction pools, OpenROAD's thread count): the default is the number of cores this process
may run on (``nproc``).  A caller's own wish (``jobs(16)``) is capped by it, never raised above.

Every run writes into a folder of its own (:func:`run_folder`), so two runs started at once,
in one process or in two, never write the same files.
"""
from __future__ import annotations

import os
import shutil
import tempfile
from contextlib import contextmanager
from pathlib import Path


def cores() -> int:
    """Cores this process may run on (what ``nproc`` prints)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:  # pragma: no cover - not Linux
        return os.cpu_count() or 1


def jobs(wanted: int | None = None) -> int:
    """Workers a pool may use: ``wanted`` (default: all) capped by LUGATE_JOBS (default nproc).

    A LUGATE_JOBS that is not a whole number >= 1 raises ValueError naming the variable.
    """
    raw = os.environ.get("LUGATE_JOBS", "").strip()
    if raw:
        try:
            cap = int(raw)
        except ValueError:
            cap = 0
        if cap < 1:
            raise ValueError(f"LUGATE_JOBS={raw!r}: must be a whole number of workers >= 1")
    else:
        cap = cores()
    if wanted is None:
        return cap
    return max(1, min(int(wanted), cap))


def run_folder(base: Path | str, tag: str) -> Path:
    """A new, empty folder under ``base`` for one run (``<tag>-<random>``), never shared."""
    base = Path(base)
    base.mkdir(parents=True, exist_ok=True)
    safe = "".join(c if c.isalnum() or c in "._-" else "_" for c in tag) or "run"
    return Path(tempfile.mkdtemp(prefix=f"{safe}-", dir=base))


@contextmanager
def scratch(base: Path | str, tag: str):
    """A :func:`run_folder` for one run, removed when the block ends normally; kept when the
    block raises, so the deck and log of a failed run can be read."""
    d = run_folder(base, tag)
    yield d
    shutil.rmtree(d, ignore_errors=True)


def write_atomic(path: Path | str, data: str | bytes) -> Path:
    """Write ``data`` to ``path`` through a private temp file and os.replace: a reader (another
    worker starting ngspice on the same netlist) sees the old file or the new one, never half."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    with os.fdopen(fd, "wb" if isinstance(data, bytes) else "w") as fh:
        fh.write(data)
    os.replace(tmp, path)
    return path


def update(path: Path | str, text: str) -> Path:
    """``path`` holding ``text``: left alone when it already does, else :func:`write_atomic`
    (netlists that parallel benches write and read)."""
    path = Path(path)
    try:
        if path.read_text() == text:
            return path
    except FileNotFoundError:
        pass
    return write_atomic(path, text)
