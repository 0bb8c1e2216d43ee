"""No fault switch in the product (issue 50).  A planted fault is a patch that a test applies to a
copy (tests/cases/planted/, tests/cases/gls/, tests/cases/liberty/, tests/cases/routes/), never a
field, argument, variable, define or plusarg of the product that draws a rule violation or
falsifies a result.

:func:`switches` reads every file of the product -- src/, block/, mk/ and the Makefile -- and
names:

* a word of a fault switch (``WORDS``: fault, planted, inject, sabotage, corrupt, mutate,
  deliberate, bug, override, waive, falsify, tamper, as the start of a word of an identifier or a
  string) in Python code, in identifiers and in every string that is not a docstring; in the
  other files outside their comments (Make's own ``override`` directive is Make's, not a word).
  Comments and docstrings are not searched: they may say what the tests do;
* a plusarg a generated testbench reads ($test$plusargs / $value$plusargs) that is not in
  ``PLUSARGS``; a Verilog define tested by `ifdef / `ifndef / `elsif that is not in ``DEFINES``;
* an environment variable that Python code reads (os.environ[...], os.environ.get, os.getenv)
  that is not in ``ENVIRONMENT``.

The three lists are fixed, each entry with what it does; none of them turns a check off or
changes what a check compares against.  Environment variables are searched in Python code only
(a Make variable can always come from the environment: the words above are what finds a Make
switch).  Markdown files (block/README.md) are documentation and not searched.

A search that cannot run fails: a folder that is missing or holds no file, a Python file that does
not parse, a file that is not UTF-8 text, a file of a kind the search does not know.

Planted (each a deliberate test bug in tests/cases/planted/, applied to a copy of the product):
the width override the drawing engine had (Plan.width_override, honoured by geom/draw.py), the
block testbench's +fault plusarg that flipped its reference model, and an environment variable
that makes the full-deck DRC report clean without running.  Each must be named, by the list or
word that finds it; the unpatched copy gives none.
"""
from __future__ import annotations

import ast
import re
import shutil
from pathlib import Path

import pytest

from cases_util import apply_patch

ROOT = Path(__file__).resolve().parents[1]
PRODUCT = ("src", "block", "mk", "Makefile")
PLANTED = ROOT / "tests" / "cases" / "planted"

WORDS = ("fault", "plant", "inject", "sabotag", "corrupt", "mutat", "mutan", "deliberat", "bug",
         "override", "waive", "falsif", "tamper")
PLUSARGS = {
    "sdf": "the SDF file the gate-level run back-annotates (flows/block.py's testbench)",
}
DEFINES = {
    "SDF": "the testbench annotates the SDF named by +sdf (flows/block.py)",
    "RTL": "the testbench instantiates the block's RTL instead of the routed netlist (flows/block.py)",
    "LUGATE_MAP_FF": "the full variant's register file in behavioural flip-flops that synthesis "
                     "maps to lugate's Liberty (block/config.mk, block/rtl/lu_clkblock.v)",
    "OPENROAD_CLKGATE": "ORFS's clock-gate map: lu_icg_x1 or a wire (block/cells_clkgate_lugate.v)",
}
ENVIRONMENT = {
    "PDK_ROOT": "where the kit is (default /opt/pdk)",
    "PYTHON_EXE": "the Python with the klayout module that runs the kit's DRC and LVS",
    "FLOW_HOME": "the OpenROAD-flow-scripts flow folder",
    "LUGATE_JOBS": "how many processes run at once",
    "LUGATE_FRESH_ROUTES": "route each cell afresh instead of replaying its frozen route "
                           "(the router's own output, signed off the same way)",
}

HASH_COMMENTS = {".mk", ".tcl", ".sdc", "Makefile", "find-python312"}
DATA = {".json", ".route"}
DOCS = {".md"}


class SearchError(RuntimeError):
    """The search could not read the product: a missing folder, a file it cannot parse."""


def _words(text: str) -> list[str]:
    text = re.sub(r"([a-z])([A-Z])", r"\1_\2", text)
    return [w for w in (x.lower() for x in re.split(r"[^A-Za-z]+", text) if x) if w.startswith(WORDS)]


def _python(path: Path, text: str) -> tuple[list[str], list[str]]:
    """(texts searched for words and Verilog, environment variables read) of one Python file."""
    try:
        tree = ast.parse(text, filename=str(path))
    except SyntaxError as e:
        raise SearchError(f"{path}: does not parse ({e.msg}, line {e.lineno})") from e
    docs = set()
    for n in ast.walk(tree):
        if isinstance(n, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)) and n.body:
            first = n.body[0]
            if isinstance(first, ast.Expr) and isinstance(first.value, ast.Constant) \
                    and isinstance(first.value.value, str):
                docs.add(id(first.value))
    texts, env = [], []
    for n in ast.walk(tree):
        if isinstance(n, ast.Name):
            texts.append(n.id)
        elif isinstance(n, ast.Attribute):
            texts.append(n.attr)
        elif isinstance(n, ast.arg):
            texts.append(n.arg)
        elif isinstance(n, ast.keyword) and n.arg:
            texts.append(n.arg)
        elif isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            texts.append(n.name)
        elif isinstance(n, ast.alias):
            texts.append(n.asname or n.name)
        elif isinstance(n, ast.Constant) and isinstance(n.value, str) and id(n) not in docs:
            texts.append(n.value)
        # os.environ["X"] read, os.environ.get("X"), os.getenv("X")
        if isinstance(n, ast.Subscript) and isinstance(n.ctx, ast.Load) \
                and isinstance(n.value, ast.Attribute) and n.value.attr == "environ":
            env.append(_name_of(path, n.slice))
        if isinstance(n, ast.Call) and isinstance(n.func, ast.Attribute) and n.args and (
                (n.func.attr == "get" and isinstance(n.func.value, ast.Attribute)
                 and n.func.value.attr == "environ") or n.func.attr == "getenv"):
            env.append(_name_of(path, n.args[0]))
    return texts, env


def _name_of(path: Path, node) -> str:
    if isinstance(node, ast.Constant) and isinstance(node.value, str):
        return node.value
    raise SearchError(f"{path}:{node.lineno}: an environment variable read by a computed name "
                      f"({ast.unparse(node)}): the search cannot tell which")


def _uncommented(path: Path, text: str) -> str:
    kind = path.suffix or path.name
    if kind in HASH_COMMENTS:
        text = re.sub(r"#.*", "", text)
        if kind in (".mk", "Makefile"):
            text = re.sub(r"^(\s*)override\b", r"\1", text, flags=re.M)
        return text
    if kind == ".v":
        return re.sub(r"//.*", "", re.sub(r"/\*.*?\*/", "", text, flags=re.S))
    if kind == ".j2":
        text = re.sub(r"\{#.*?#\}", "", text, flags=re.S)
        text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
        return re.sub(r"^\s*\*.*", "", text, flags=re.M)    # a SPICE comment line
    if kind in DATA:
        return text
    raise SearchError(f"{path}: a file of a kind the search does not know ({kind})")


def _verilog(where: str, text: str) -> list[str]:
    found = []
    for m in re.finditer(r"\$(?:test|value)\$plusargs\s*\(\s*\"([A-Za-z_0-9]*)", text):
        if m.group(1) not in PLUSARGS:
            found.append(f"{where}: plusarg +{m.group(1)} is not in PLUSARGS")
    for m in re.finditer(r"`(?:ifdef|ifndef|elsif)\s+(\w+)", text):
        if m.group(1) not in DEFINES:
            found.append(f"{where}: define {m.group(1)} is not in DEFINES")
    return found


def switches(root: Path) -> list[str]:
    """Every fault switch the search finds in the product under ``root`` (see the module
    docstring); raises SearchError when it cannot read it."""
    files = []
    for part in PRODUCT:
        p = root / part
        if not p.exists():
            raise SearchError(f"{p}: missing")
        files += [p] if p.is_file() else sorted(
            f for f in p.rglob("*") if f.is_file() and "__pycache__" not in f.parts
            and not any(x.endswith(".egg-info") for x in f.parts))
    if not any(f.suffix == ".py" for f in files):
        raise SearchError(f"{root}: no Python file of the product to search")
    found = []
    for f in files:
        if f.suffix in DOCS:
            continue
        where = f.relative_to(root).as_posix()
        try:
            text = f.read_text(encoding="utf-8")
        except UnicodeDecodeError as e:
            raise SearchError(f"{where}: not UTF-8 text ({e})") from e
        if f.suffix == ".py":
            texts, env = _python(f, text)
            found += [f"{where}: environment variable {v} is not in ENVIRONMENT"
                      for v in env if v not in ENVIRONMENT]
        else:
            texts = [_uncommented(f, text)]
        for t in texts:
            found += [f"{where}: word {w!r} in {t.strip().splitlines()[0][:60]!r}"
                      for w in dict.fromkeys(_words(t))]
            found += _verilog(where, t)
    return found


def _copy(folder: Path) -> Path:
    for part in PRODUCT:
        src = ROOT / part
        if src.is_file():
            shutil.copy2(src, folder / part)
        else:
            shutil.copytree(src, folder / part,
                            ignore=shutil.ignore_patterns("__pycache__", "*.egg-info"))
    return folder


def _mini(folder: Path) -> Path:
    """A small product tree of every kind the search reads, without a switch (the cases below
    add one file each to it)."""
    (folder / "src" / "lugate").mkdir(parents=True)
    (folder / "src" / "lugate" / "__init__.py").write_text('"""lugate."""\nJOBS = 1\n')
    (folder / "block" / "rtl").mkdir(parents=True)
    (folder / "block" / "rtl" / "m.v").write_text("module m(input a, output y);\n"
                                                   "  assign y = ~a;\nendmodule\n")
    (folder / "block" / "run.tcl").write_text("set_dont_touch [get_cells u_*]\n")
    (folder / "mk").mkdir()
    (folder / "mk" / "a.mk").write_text("override export X = 1\n")
    (folder / "Makefile").write_text("all:\n\techo $(X)\n")
    return folder


def test_the_product_has_no_fault_switch():
    found = switches(ROOT)
    assert found == [], "\n".join(found)


# patch -> what the search must name (every entry: each list or word that finds it)
PLANTS = {
    "width_override.patch": ["src/lugate/geom/plan.py: word 'override'",
                             "src/lugate/geom/draw.py: word 'override'"],
    "fault_plusarg.patch": ["src/lugate/flows/block.py: plusarg +fault is not in PLUSARGS",
                            "src/lugate/flows/block.py: word 'fault'"],
    "drc_env_switch.patch": ["src/lugate/flows/drc.py: environment variable LUGATE_DRC_CLEAN "
                             "is not in ENVIRONMENT"],
}


@pytest.mark.parametrize("patch", sorted(PLANTS))
def test_a_planted_switch_is_named(tmp_path, patch):
    copy = _copy(tmp_path)
    apply_patch(PLANTED / patch, copy)
    found = switches(copy)
    for want in PLANTS[patch]:
        assert any(f.startswith(want) for f in found), (want, found)
    # the patch's own words are in the product only: nothing else of the copy is named
    touched = {w.split(":")[0] for w in PLANTS[patch]}
    assert {f.split(":")[0] for f in found} <= touched, found


@pytest.mark.parametrize("text, kind", [
    ("PLUSARG", "plusarg +fault"), ("DEFINE", "define FAULT"), ("ENV", "environment variable"),
    ("WORD", "word 'planted'")])
def test_each_list_and_the_words_name_one_case(tmp_path, text, kind):
    """One file of three carries the switch; only it is named, by the term that finds it."""
    copy = _mini(tmp_path)
    src = {
        "PLUSARG": 'TB = """initial if ($test$plusargs("fault")) x = 1;"""\n',
        "DEFINE": 'TB = """`ifdef FAULT\\n assign y = ~a;\\n`endif"""\n',
        "ENV": 'import os\nQUICK = os.environ.get("LUGATE_QUICK")\n',
        "WORD": "def draw(planted_gap=0):\n    return planted_gap\n",
    }[text]
    for k, name in enumerate(("a.py", "b.py", "c.py")):
        (copy / "src" / "lugate" / name).write_text(src if k == 1 else "X = 1\n")
    found = switches(copy)
    assert len(found) >= 1 and all(f.startswith("src/lugate/b.py:") for f in found), found
    assert any(kind in f for f in found), found


@pytest.mark.parametrize("name, inside", [
    ("PLUSARGS", 'TB = """if ($value$plusargs("sdf=%s", f)) $sdf_annotate(f, dut);"""\n'),
    ("DEFINES", 'TB = """`ifdef SDF\\n`endif\\n`ifndef RTL\\n`endif"""\n'),
    ("ENVIRONMENT", 'import os\nK = os.environ.get("PDK_ROOT") or os.getenv("FLOW_HOME")\n'),
    ("WORDS", 'D = "default"\ndef debug_default(faultless=None):\n    pass\n'),
])
def test_what_the_lists_hold_and_near_words_pass(tmp_path, name, inside):
    """Just inside: a listed plusarg, define and variable, and words that only contain a stem
    (default, debug) are not named.  ('faultless' starts with a stem and is named: the words
    are stems, on purpose.)"""
    copy = _mini(tmp_path)
    (copy / "src" / "lugate" / "near.py").write_text(inside)
    found = switches(copy)
    if name == "WORDS":
        assert found == ["src/lugate/near.py: word 'faultless' in 'faultless'"], found
    else:
        assert found == [], found


def test_comments_and_docstrings_are_not_searched(tmp_path):
    copy = _mini(tmp_path)
    (copy / "src" / "lugate" / "doc.py").write_text(
        '"""The tests plant a fault in a copy."""\n# a deliberate test bug lives in tests/\n'
        "def f():\n    \"\"\"No fault switch here.\"\"\"\n    return 1\n")
    (copy / "block" / "note.v").write_text("// planted fault\n/* a deliberate\n bug */\nmodule m; endmodule\n")
    (copy / "mk" / "note.mk").write_text("# the fault patch\noverride export X = 1\n")
    assert switches(copy) == []


@pytest.mark.parametrize("damage, rule", [
    ("missing", "missing"), ("empty", "no Python file"), ("syntax", "does not parse"),
    ("binary", "not UTF-8"), ("kind", "does not know"), ("computed", "computed name")])
def test_a_search_that_cannot_run_fails(tmp_path, damage, rule):
    copy = _mini(tmp_path)
    lugate = copy / "src" / "lugate"
    if damage == "missing":
        shutil.rmtree(copy / "block")
    elif damage == "empty":
        shutil.rmtree(copy / "src")
        (copy / "src").mkdir()
    elif damage == "syntax":
        (lugate / "__init__.py").write_text('"""lugate."""\nJOBS = (1\n')
    elif damage == "binary":
        (copy / "block" / "rtl" / "m.v").write_bytes(b"module m;\xff\xfe endmodule\n")
    elif damage == "kind":
        (copy / "block" / "run.sh").write_text("echo hi\n")
    elif damage == "computed":
        (lugate / "env.py").write_text('import os\nN = "LUGATE_" + "X"\nV = os.environ[N]\n')
    with pytest.raises(SearchError, match=rule):
        switches(copy)
