"""The one batch ngspice runner of lugate (kit models), and the one place that writes .spiceinit.

Each deck runs in its folder with the kit's ``.spiceinit`` beside it (:func:`spiceinit`, with
``set num_threads=1`` added) and ``PDK=ihp-sg13g2`` in the environment (that file loads the PSP
OSDI models and puts the kit model folder on the source path, so decks can say
``.lib cornerMOSlv.lib mos_tt``).

Decks report results by printing lines ``@@RES <name> <value>`` from their ``.control`` block;
a failed ``meas`` prints an empty value, read back as NaN (:func:`run_deck`).  Decks that report
otherwise (wrdata files, ``print`` lines) use :func:`run_text`.  Every run holds one of the
process's ngspice slots (:func:`slot`, sized by ``lugate.parallel.jobs()``); :func:`run_many`
runs decks in parallel, at most ``jobs()`` at once.

No wall-clock limit: a simulation stops by itself (tstop, or "timestep too small").
"""
from __future__ import annotations

import math
import os
import re
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lugate.parallel import jobs as _jobs, update
from lugate import kit

_RES = "@@RES"
_lock = threading.Lock()
_sem = None       # (size, BoundedSemaphore)
SIM_COUNT = [0]  # decks run by this process (for simulations-per-second figures)
DECK_STATS: list = []  # (deck path, wall s, ngspice CPU s, simulations) per ngspice run
# ngspice 45 runs each deck on ~2 cores whatever OMP_NUM_THREADS says (185 % CPU measured);
# this line in .spiceinit, before the OSDI models load, makes it one (99 %, same wall time).
THREADS_LINE = "set num_threads=1"


def _spawn(cmd, cwd: Path):
    """Run one ngspice; (exit code, stdout, stderr, CPU seconds of that process)."""
    fo, fe = cwd / f".{cmd[-1]}.out", cwd / f".{cmd[-1]}.err"
    with open(fo, "w") as o, open(fe, "w") as e:
        p = subprocess.Popen(cmd, cwd=cwd, env=_env(), stdout=o, stderr=e)
        _, status, ru = os.wait4(p.pid, 0)
    rc = os.waitstatus_to_exitcode(status)
    p.returncode = rc
    out, err = fo.read_text(errors="replace"), fe.read_text(errors="replace")
    fo.unlink()
    fe.unlink()
    return rc, out, err, ru.ru_utime + ru.ru_stime


class SimError(RuntimeError):
    pass


def kit_root() -> Path:
    return kit.root()


def _env() -> dict:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env.setdefault("PDK_ROOT", str(kit_root().parent))
    env["OMP_NUM_THREADS"] = "1"   # ngspice 45 ignores it: THREADS_LINE in .spiceinit does it
    # No OMP_WAIT_POLICY=PASSIVE any more: it only hid the second thread (a waiting thread then
    # sleeps, CPU/wall ~1.0, while a deck took 45 % longer than with one thread), so
    # tests/test_ngspice_threads.py could not see a lost THREADS_LINE.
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
    """The process-wide ngspice slots (``jobs()`` of them): every run holds one, so however many
    threads submit decks, at most ``jobs()`` ngspice processes run at once.  A new LUGATE_JOBS
    (views.liberty_char.limit_cores) gives a new semaphore for the runs that start after it."""
    global _sem
    n = _jobs()
    with _lock:
        if _sem is None or _sem[0] != n:
            _sem = (n, threading.BoundedSemaphore(n))
        return _sem[1]


def one_thread(kit_text: str) -> str:
    """The kit's .spiceinit text with THREADS_LINE before its first ``osdi`` line."""
    lines = kit_text.splitlines(keepends=True)
    for i, line in enumerate(lines):
        if line.split()[:1] == ["osdi"]:
            return "".join(lines[:i] + [THREADS_LINE + "\n"] + lines[i:])
    raise SimError("the kit's .spiceinit has no osdi line: cannot tell where num_threads goes")


def spiceinit(folder: Path) -> Path:
    """The kit's .spiceinit in ``folder`` with THREADS_LINE added.  An existing file that differs (old build
    folders hold the kit's copy) is replaced.  Put there atomically: decks of one folder start in
    parallel, and a thread that found a half-copied file started ngspice without the kit's source
    path ("Could not find library file cornerMOSlv.lib", seen in a test run)."""
    text = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    return update(Path(folder) / ".spiceinit", one_thread(text))


def _tran_step(deck: str, factor: float) -> str:
    return re.sub(r"^tran (\S+)", lambda m: f"tran {float(m.group(1)) * factor:.4e}",
                  deck, count=1, flags=re.M)


def run_text(deck: str, path: Path, attempts: int = 1, sims: int = 1) -> tuple[int, str, str]:
    """Write ``deck`` to ``path``, run it in its folder (one slot held); (exit code, stdout,
    stderr), also kept in ``path.log``.  ``attempts`` > 1: after a "timestep too small" stop, run
    again with a tran step 0.87 x smaller (a bounded number of tries, no time limit).
    ``sims``: the simulations the deck holds (a serial deck's runs), for DECK_STATS."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck)
    spiceinit(path.parent)
    sem = slot()
    for _ in range(attempts):
        with sem:  # at most jobs() ngspice processes, however many threads submit
            t0 = time.time()
            rc, out, err, cpu = _spawn(["ngspice", "-b", path.name], path.parent)
        with _lock:
            DECK_STATS.append((str(path), time.time() - t0, cpu, sims))
        # ngspice 45 sometimes stops with "Timestep too small" when a PWL breakpoint
        # falls badly against the print step; a slightly different step avoids it.
        if rc == 0 or "too small" not in err:
            break
        deck = _tran_step(deck, 0.87)
        path.write_text(deck)
    path.with_suffix(".log").write_text(out + "\n--- stderr ---\n" + err)
    with _lock:
        SIM_COUNT[0] += 1
    return rc, out, err


def run_deck(deck: str, path: Path) -> dict:
    """Write ``deck`` to ``path`` and run it (up to 3 tries, see run_text); the @@RES values."""
    path = Path(path)
    rc, out, _ = run_text(deck, path, attempts=3)
    res = parse_results(out)
    if rc != 0 or not res:
        raise SimError(f"ngspice failed ({rc}) on {path}; see {path.with_suffix('.log')}")
    return res


def serial_control(runs: list[dict]) -> str:
    """The .control block of a deck that simulates its circuit once per run, in one ngspice
    process: the circuit, the models and the cell netlist are read once.

    A run is {"alter": [lines], "analysis": "tran ...", "meas": ["meas tran ..."],
    "results": [names], "post": [lines]}: its alter lines set the sources and loads of this
    run (``alter @vd_0[pwl] = [ ... ]``), then the analysis, the measures and the results
    (printed as ``@@RES <k>:<name> <value>``), and ``destroy all`` so that a measure that fails
    in run k reads as empty, never as run k-1's value.  Each run also prints the last time
    point it reached (``<k>:@end``), checked by :func:`run_serial`."""
    out = [".control", "set noaskquit"]
    for k, r in enumerate(runs):
        out += list(r.get("alter", ()))
        out.append(r["analysis"])
        out += list(r.get("meas", ()))
        out += list(r.get("lets", ()))
        out += [f'echo "{_RES} {k}:{n} $&{n}"' for n in r.get("results", ())]
        if r["analysis"].startswith("tran"):
            out += ["let lu_end = time[length(time) - 1]", f'echo "{_RES} {k}:@end $&lu_end"']
        out += list(r.get("post", ()))
        out.append("destroy all")
    return "\n".join(out + [".endc", ".end", ""])


END_TOL = 1e-5   # relative: a serial run's last time point as echo prints it (6 digits)


def _tran_stop(analysis: str) -> float:
    return float(analysis.split()[2])


def run_serial(circuit: str, runs: list[dict], path: Path) -> list[dict]:
    """Simulate ``circuit`` (a deck up to, not including, its .control block) once per run in
    one ngspice process (:func:`serial_control`); the @@RES values of each run, in run order.

    A transient that stopped before its tstop ("timestep too small") is run again alone, as a
    deck of its own through :func:`run_deck` (which retries with a smaller step); so is every run
    of a process that failed as a whole.  Results are the same as from one deck per run: the
    circuit is solved afresh (operating point, then transient) for every run."""
    path = Path(path)
    rc, out, err = run_text(circuit + serial_control(runs), path, sims=len(runs))
    res = parse_results(out)
    per = [{} for _ in runs]
    for key, val in res.items():
        k, _, name = key.partition(":")
        per[int(k)][name] = val
    for k, r in enumerate(runs):
        end = per[k].pop("@end", None)
        if end is None:          # not a transient: the run counts when ngspice ended well
            ok = rc == 0 and bool(per[k])
        else:
            # echo prints 6 significant digits: a run that reached tstop reads within 1e-5
            ok = math.isfinite(end) and end >= _tran_stop(r["analysis"]) * (1 - END_TOL)
        if not ok:
            alone = circuit + serial_control([r])
            got = run_deck(alone, path.with_name(f"{path.stem}_run{k}{path.suffix}"))
            got = {key.partition(":")[2]: v for key, v in got.items()}
            got.pop("@end", None)
            per[k] = got
    return per


def run_many(decks: list[tuple[str, Path]], workers: int | None = None) -> list[dict]:
    """Run (deck, path) pairs in parallel, at most ``jobs(workers)`` at once; results in input
    order.  Paths must differ (each deck writes its own file and log)."""
    if len({Path(p) for _, p in decks}) != len(decks):
        raise ValueError("run_many: two decks with one path would overwrite each other")
    if len(decks) == 1:
        return [run_deck(*decks[0])]
    with ThreadPoolExecutor(max_workers=_jobs(workers)) as ex:
        return list(ex.map(lambda j: run_deck(*j), decks))
