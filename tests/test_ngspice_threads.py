"""One thread per ngspice run, read from ngspice's own CPU use.

This ngspice build ignores OMP_NUM_THREADS=1 and runs each deck on about two cores; the runner's
.spiceinit (flows.ngspice.spiceinit: the kit's file with ``set num_threads=1`` before the OSDI
lines) makes it one.  The check: CPU seconds of the ngspice process (os.wait4, kept in
ngspice.DECK_STATS) over its wall seconds stays near 1.  The planted case: the test runs the same
deck itself beside a copy of the kit's unmodified .spiceinit (the runner has no switch for that),
which must show clearly more than one core, so the check can fail.
A ratio of CPU to wall time is asserted, never a time.
"""
from __future__ import annotations

import os
import shutil

import pytest

from lugate.flows import ngspice
from lugate.parallel import run_folder
from lugate import kit as lugate_kit

pytestmark = [pytest.mark.kit]

STAGES = 10          # inverters in the chain: about 2 s of simulation (tran 1p 8n) on one core
ONE_CORE = 1.3       # CPU / wall of a one-thread run stays below this
TWO_CORES = 1.5      # ... and the kit's .spiceinit alone gives more than this


def _deck() -> str:
    lines = ["* chain of sg13_lv inverters, FO1", ".lib cornerMOSlv.lib mos_tt", ".temp 27",
             "VDD vdd 0 1.2", "VIN n0 0 PULSE(0 1.2 0.2n 50p 50p 1n 2n)"]
    for i in range(STAGES):
        lines += [f"XP{i} n{i + 1} n{i} vdd vdd sg13_lv_pmos w=1.12u l=0.13u",
                  f"XN{i} n{i + 1} n{i} 0 0 sg13_lv_nmos w=0.74u l=0.13u"]
    lines += [".control", "tran 1p 8n",
              f"meas tran tpd trig v(n0) val=0.6 rise=1 targ v(n{STAGES}) val=0.6 rise=1",
              'echo "@@RES tpd $&tpd"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _cpu_per_wall(folder) -> float:
    """CPU over wall seconds of the chain deck run by the runner (its own .spiceinit)."""
    path = folder / "chain.sp"
    n0 = len(ngspice.DECK_STATS)
    res = ngspice.run_deck(_deck(), path)
    assert ngspice.THREADS_LINE in (folder / ".spiceinit").read_text()
    assert res["tpd"] > 0
    (name, wall, cpu, _), = ngspice.DECK_STATS[n0:]
    assert name == str(path)
    return cpu / wall


def _cpu_per_wall_kit_spiceinit(folder) -> float:
    """The same deck run by this test beside a copy of the kit's .spiceinit, unchanged."""
    import time
    path = folder / "chain.sp"
    path.write_text(_deck())
    shutil.copyfile(lugate_kit.root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    assert ngspice.THREADS_LINE not in (folder / ".spiceinit").read_text()
    t0 = time.time()
    rc, out, err, cpu = ngspice._spawn(["ngspice", "-b", path.name], folder)
    wall = time.time() - t0
    assert rc == 0 and ngspice.parse_results(out)["tpd"] > 0, err
    return cpu / wall


@pytest.fixture
def folder(build_dir):
    d = run_folder(build_dir, "ngspice_threads")
    yield d
    shutil.rmtree(d, ignore_errors=True)


def test_one_thread_per_run(folder):
    ratio = _cpu_per_wall(folder)
    assert ratio < ONE_CORE, f"ngspice used {ratio:.2f} cores with num_threads=1"


def test_kit_spiceinit_alone_uses_two_threads(folder):
    """The planted case: without the line ngspice runs on about two cores (every machine of
    this project has at least two)."""
    assert len(os.sched_getaffinity(0)) >= 2, "the planted two-thread case needs two cores"
    ratio = _cpu_per_wall_kit_spiceinit(folder)
    assert ratio > TWO_CORES, f"the kit's .spiceinit alone gave {ratio:.2f} cores: the one-thread " \
                              f"check above could not fail"


def test_old_spiceinit_is_rewritten(tmp_path, monkeypatch):
    """A folder holding the kit's copy (older runs) gets the line, before the first osdi line."""
    root = tmp_path / "kit" / lugate_kit.NAME
    for f in lugate_kit.NEEDED:          # a kit folder lugate.kit accepts (files empty)
        (root / f).parent.mkdir(parents=True, exist_ok=True)
        (root / f).touch()
    kit = root / "libs.tech" / "ngspice"
    (kit / ".spiceinit").write_text("* kit\nsetcs sourcepath = ( $sourcepath models )\n"
                                    "osdi 'a.osdi'\nosdi 'b.osdi'\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    run = tmp_path / "run"
    run.mkdir()
    shutil.copyfile(kit / ".spiceinit", run / ".spiceinit")
    ngspice.spiceinit(run)
    lines = (run / ".spiceinit").read_text().splitlines()
    assert lines.index(ngspice.THREADS_LINE) == lines.index("osdi 'a.osdi'") - 1
    assert [f.name for f in run.iterdir()] == [".spiceinit"]     # no temp file left behind
