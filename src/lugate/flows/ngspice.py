"""Batch ngspice runner for the kit models.

Each deck runs in its own folder with the kit's ``.spiceinit`` copied beside
it and ``PDK=ihp-sg13g2`` in the environment (that file loads the PSP OSDI
models and puts the kit model folder on the source path, so decks can say
``.lib cornerMOSlv.lib mos_tt``).

Decks report results by printing lines ``@@RES <name> <value>`` from their
``.control`` block; a failed ``meas`` prints an empty value, read back as NaN.
:func:`run_many` runs decks in parallel, one ngspice process per core
(``OMP_NUM_THREADS=1`` so processes do not fight over cores).
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

_RES = "@@RES"
_lock = threading.Lock()
_sem = None
SIM_COUNT = [0]  # decks run by this process (for simulations-per-second figures)
DECK_STATS: list = []  # (deck file name, wall s, ngspice CPU s) per ngspice run


def _spawn(cmd, cwd: Path, timeout: float):
    """Run one ngspice; (exit code, stdout, stderr, CPU seconds of that process)."""
    fo, fe = cwd / f".{cmd[-1]}.out", cwd / f".{cmd[-1]}.err"
    with open(fo, "w") as o, open(fe, "w") as e:
        p = subprocess.Popen(cmd, cwd=cwd, env=_env(), stdout=o, stderr=e)
        timer = threading.Timer(timeout, p.kill)
        timer.start()
        try:
            _, status, ru = os.wait4(p.pid, 0)
        finally:
            timer.cancel()
    rc = os.waitstatus_to_exitcode(status)
    p.returncode = rc
    out, err = fo.read_text(errors="replace"), fe.read_text(errors="replace")
    fo.unlink()
    fe.unlink()
    if rc < 0 and timer.finished.is_set():
        err += f"\nkilled after {timeout} s"
    return rc, out, err, ru.ru_utime + ru.ru_stime


class SimError(RuntimeError):
    pass


def kit_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def ncores() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:  # pragma: no cover
        return os.cpu_count() or 1


def _env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", str(kit_root().parent))
    env["OMP_NUM_THREADS"] = "1"
    # ngspice runs 2 OpenMP threads whatever OMP_NUM_THREADS says; with the default (spinning)
    # wait policy, more threads than cores slow every process down by 10x and more: two decks
    # of lu_gfmux2_x1 (tt, 23 ns) on 2 cores took > 100 s each, 8 s each with PASSIVE
    env.setdefault("OMP_WAIT_POLICY", "PASSIVE")
    return env


def parse_results(text: str) -> dict:
    out = {}
    for line in text.splitlines():
        if line.startswith(_RES):
            parts = line.split()
            name = parts[1]
            try:
                out[name] = float(parts[2]) if len(parts) > 2 else math.nan
            except ValueError:
                out[name] = math.nan
    return out


def slot() -> threading.BoundedSemaphore:
    """The process-wide ngspice slot (one per core): hold it around any other ngspice call."""
    global _sem
    with _lock:
        if _sem is None:
            _sem = threading.BoundedSemaphore(ncores())
    return _sem


def spiceinit(folder: Path) -> Path:
    """The kit's .spiceinit in ``folder``, put there atomically: decks of one folder start in
    parallel, and a thread that found a half-copied file started ngspice without the kit's
    source path ("Could not find library file cornerMOSlv.lib", seen in a test run)."""
    init = Path(folder) / ".spiceinit"
    if not init.exists():
        tmp = init.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
        shutil.copyfile(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", tmp)
        os.replace(tmp, init)
    return init


def run_deck(deck: str, path: Path, timeout: float = 600) -> dict:
    """Write ``deck`` to ``path`` and run it; return the @@RES values."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck)
    spiceinit(path.parent)
    sem = slot()
    for attempt in range(3):
        with sem:  # at most one ngspice per core, however many threads submit
            t0 = time.time()
            rc, out, err, cpu = _spawn(["ngspice", "-b", path.name], path.parent, timeout)
        with _lock:
            DECK_STATS.append((path.name, time.time() - t0, cpu))
        # ngspice 45 sometimes stops with "Timestep too small" when a PWL breakpoint
        # falls badly against the print step; a slightly different step avoids it.
        if rc == 0 or "too small" not in err:
            break
        deck = re.sub(r"^tran (\S+)", lambda m: f"tran {float(m.group(1)) * 0.87:.4e}",
                      deck, count=1, flags=re.M)
        path.write_text(deck)
    log = path.with_suffix(".log")
    log.write_text(out + "\n--- stderr ---\n" + err)
    with _lock:
        SIM_COUNT[0] += 1
    res = parse_results(out)
    if rc != 0 or not res:
        raise SimError(f"ngspice failed ({rc}) on {path}; see {log}")
    return res


def run_many(jobs: list[tuple[str, Path]], workers: int | None = None) -> list[dict]:
    """Run (deck, path) pairs in parallel; results in input order."""
    workers = workers or ncores()
    if len(jobs) == 1:
        return [run_deck(*jobs[0])]
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(lambda j: run_deck(*j), jobs))


