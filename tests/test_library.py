"""The lugate library is registered on import, headless and in the KLayout application."""
import subprocess
import sys

import klayout.db as kdb
import pytest

import lugate
from lugate.cells.primitives import SPECS
from lugate.cells.physical import NAMES as PHYSICAL
from lugate.cells.sequential import LIBRARY as SEQUENTIAL

from conftest import ROOT


def test_registered_headless():
    lib = kdb.Library.library_by_name("lugate")
    assert lib is not None
    assert set(lib.layout().pcell_names()) == set(SPECS) | set(SEQUENTIAL) | set(PHYSICAL)


def test_every_pcell_places_its_default():
    ly = kdb.Layout()
    for family in SPECS:
        c = ly.create_cell(family, "lugate", {})
        assert c.bbox().height() > 3000, family


def test_loads_in_the_app(tmp_path):
    script = tmp_path / "probe.py"
    script.write_text(
        "import sys\n"
        f"sys.path.insert(0, {str(ROOT / 'src')!r})\n"
        "exec(open(" + repr(str(ROOT / 'src/lugate/klayout_macro.py')) + ").read())\n"
        "import pya\n"
        "lib = pya.Library.library_by_name('lugate')\n"
        "ly = pya.Layout()\n"
        "c = ly.create_cell('lu_nand2', 'lugate', {})\n"
        "print('PCELLS', ','.join(sorted(lib.layout().pcell_names())), c.bbox().height())\n")
    out = subprocess.run(["klayout", "-zz", "-r", str(script)], capture_output=True, text=True)
    line = [l for l in out.stdout.splitlines() if l.startswith("PCELLS")]
    assert line, out.stdout + out.stderr
    names, height = line[0].split()[1:]
    assert set(names.split(",")) == set(SPECS) | set(SEQUENTIAL) | set(PHYSICAL)
    assert int(height) > 3000
