"""The tool check (`make tools`, run by `make test` first) and the kit lookup.

* every program the suite and the flows start is in lugate.tools' list (a static scan);
* with one tool hidden from PATH the check fails and names it; with the kit or ORFS moved
  away it names those;
* a missing Debian-packaged tool is handed to apt-get by its package name (apt-get replaced by
  a recorder here: the test installs nothing);
* a kit tool wrapper asked for the made-up kit `nokit` raises KitError naming the kit and the
  folder it looked in, before it writes anything.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lugate import kit, tools

ROOT = Path(__file__).resolve().parents[1]


def _tool_check(env: dict) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "lugate.tools"], capture_output=True, text=True,
                          env=env, cwd=ROOT)


SYSTEM_DIRS = "/usr/bin:/bin"   # sh, bash, env for the tools' wrapper scripts


def _path_without(tmp: Path, hidden: str) -> str:
    """A PATH with a link to every listed program but ``hidden``, then the system folders
    (the tools' own wrapper scripts need bash and env); ``hidden`` must not be in those."""
    assert not hidden or shutil.which(hidden, path=SYSTEM_DIRS) is None, \
        f"{hidden} is in {SYSTEM_DIRS}: choose another tool to hide"
    bin_dir = tmp / "bin"
    bin_dir.mkdir()
    for t in tools.PROGRAMS:
        exe = tools.path_of(t)
        assert exe, f"{t.name} must be present for this test (make tools installs it)"
        if t.name != hidden:
            (bin_dir / t.name).symlink_to(exe)
    return f"{bin_dir}:{SYSTEM_DIRS}"


def test_all_tools_present():
    bad = [f"{r.name}: {r.detail}" for r in tools.check_all() if not r.ok]
    assert not bad, bad


@pytest.mark.parametrize("hidden", ["yosys", "ngspice", "openroad"])
def test_a_hidden_tool_fails_the_check_by_name(tmp_path, hidden):
    env = dict(os.environ, PATH=_path_without(tmp_path, hidden))
    p = _tool_check(env)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(rf"^MISSING {hidden}\s", p.stdout, re.M), p.stdout
    assert f"missing or broken: {hidden}" in p.stderr, p.stderr
    # and nothing else is reported missing
    assert p.stdout.count("MISSING") == 1, p.stdout


def test_the_check_passes_with_every_tool_linked(tmp_path):
    """The linked PATH itself is enough (so the failing cases above fail for the hidden tool)."""
    env = dict(os.environ, PATH=_path_without(tmp_path, hidden=""))
    p = _tool_check(env)
    assert p.returncode == 0, p.stdout + p.stderr


def test_kit_and_orfs_missing_are_named(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"), FLOW_HOME=str(tmp_path / "orfs"))
    p = _tool_check(env)
    assert p.returncode == 1
    assert f"MISSING {kit.NAME}" in p.stdout and str(tmp_path / "pdk" / kit.NAME) in p.stdout, p.stdout
    assert "MISSING ORFS" in p.stdout and str(tmp_path / "orfs") in p.stdout, p.stdout


def test_missing_debian_tool_goes_to_apt_get(monkeypatch):
    calls = []
    monkeypatch.setattr(tools.shutil, "which",
                        lambda name, *a, **k: None if name == "yosys" else f"/usr/bin/{name}")
    monkeypatch.setattr(tools.os, "geteuid", lambda: 0)
    monkeypatch.setattr(tools.subprocess, "run", lambda cmd, **k: calls.append(cmd))
    results = [tools.Result("yosys", False, "not found"), tools.Result("openroad", False, "x"),
               tools.Result("ngspice", True, "ok")]
    assert tools.install_missing(results) == ["yosys"]   # openroad: no Debian package
    assert calls[0][:2] == ["apt-get", "update"]
    assert calls[1][:2] == ["apt-get", "install"] and calls[1][-1] == "yosys"


def _started_programs() -> set[str]:
    """Program names started by subprocess with a literal first argument, in src/ and tests/."""
    pat = re.compile(r"(?:subprocess\.(?:run|Popen|check_output|check_call)|_spawn)\(\s*\[\s*\"([\w.+-]+)\"")
    found = set()
    for d in (ROOT / "src", ROOT / "tests"):
        for f in d.rglob("*.py"):
            found |= set(pat.findall(f.read_text()))
    return found


def test_every_started_program_is_checked():
    listed = {t.name for t in tools.PROGRAMS} | {"apt-get"}
    started = _started_programs()
    assert {"ngspice", "openroad", "iverilog", "yosys"} <= started, started  # the scan sees the calls
    assert started <= listed, f"started but not in lugate.tools.PROGRAMS: {sorted(started - listed)}"


# ------------------------------------------------------------------------------ the kit

def test_nokit_is_refused_by_the_drc_wrapper(tmp_path):
    from lugate.flows.drc import run_drc
    run_dir = tmp_path / "drc"
    with pytest.raises(kit.KitError) as e:
        run_drc(tmp_path / "x.gds", run_dir, kit_name="nokit")
    msg = str(e.value)
    assert "'nokit'" in msg and str(kit.pdk_root() / "nokit") in msg, msg
    assert not run_dir.exists()      # nothing written before the kit was found


def test_nokit_is_refused_by_the_lvs_wrapper(tmp_path):
    from lugate.flows.lvs import run_lvs
    run_dir = tmp_path / "lvs"
    with pytest.raises(kit.KitError, match=r"kit 'nokit' not found: looked for the folder"):
        run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", run_dir, kit_name="nokit")
    assert not run_dir.exists()


def test_kit_missing_under_pdk_root_names_the_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError) as e:
        kit.root()
    assert f"'{kit.NAME}'" in str(e.value) and str(tmp_path / kit.NAME) in str(e.value)


def test_another_kit_folder_is_not_taken_for_sg13g2(tmp_path, monkeypatch):
    """A folder that exists under PDK_ROOT but is not SG13G2 is refused by name."""
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match=rf"kit 'nokit' .* is not supported: lugate is built for {kit.NAME}"):
        kit.root("nokit")
