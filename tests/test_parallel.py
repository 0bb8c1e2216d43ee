"""lugate.parallel: LUGATE_JOBS caps every pool; a folder of its own per run."""
from __future__ import annotations

import os

import pytest

from lugate import parallel


def test_jobs_capped_by_lugate_jobs(monkeypatch):
    monkeypatch.setenv("LUGATE_JOBS", "3")
    assert parallel.jobs(16) == 3
    assert parallel.jobs(2) == 2
    assert parallel.jobs() == 3
    assert parallel.jobs(0) == 1      # a pool has at least one worker
    monkeypatch.setenv("LUGATE_JOBS", "1")   # the smallest legal value (0 is refused below)
    assert parallel.jobs(16) == 1


@pytest.mark.parametrize("bad", ["0", "abc", "-2", "1.5"])
def test_bad_lugate_jobs_raises(monkeypatch, bad):
    monkeypatch.setenv("LUGATE_JOBS", bad)
    with pytest.raises(ValueError, match="LUGATE_JOBS"):
        parallel.jobs(4)


def test_default_is_nproc(monkeypatch):
    monkeypatch.delenv("LUGATE_JOBS", raising=False)
    assert parallel.jobs() == len(os.sched_getaffinity(0))
    assert parallel.jobs(10_000) == len(os.sched_getaffinity(0))


def test_run_folders_differ(tmp_path):
    a, b = parallel.run_folder(tmp_path, "x/y"), parallel.run_folder(tmp_path, "x/y")
    assert a != b and a.is_dir() and b.is_dir() and a.parent == b.parent == tmp_path


def test_scratch_kept_on_error(tmp_path):
    with parallel.scratch(tmp_path, "ok") as d:
        (d / "f").write_text("1")
    assert not d.exists()
    with pytest.raises(RuntimeError):
        with parallel.scratch(tmp_path, "bad") as d:
            raise RuntimeError("kept")
    assert d.is_dir()


def test_write_atomic(tmp_path):
    p = parallel.write_atomic(tmp_path / "sub" / "a.sp", "x\n")
    parallel.write_atomic(p, b"y\n")
    assert p.read_text() == "y\n"
    assert [f.name for f in p.parent.iterdir()] == ["a.sp"]
