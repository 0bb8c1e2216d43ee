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
