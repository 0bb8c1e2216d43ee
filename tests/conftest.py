import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="session")
def build_dir() -> Path:
    d = ROOT / "build" / "tests"
    d.mkdir(parents=True, exist_ok=True)
    return d


def pytest_terminal_summary(terminalreporter):
    """The shortfalls this run reported through lugate.notmet.check (figures with a row in
    NOT_MET.toml that were measured and are still not met)."""
    from lugate import notmet
    if not notmet.REPORTED:
        return
    terminalreporter.section("figures not yet met, as measured in this run")
    for row, measured in notmet.REPORTED:
        terminalreporter.write_line(f"{row.id}: {measured} (target {row.target})")
