# -----------------------------------------------------------------------------
# test_tolerances.py    Absolute floors of approx, allclose and isclose
# -----------------------------------------------------------------------------

import ast
import os
import shutil

import pytest

from conftest import HERE, case

# pytest.approx adds abs=1e-12 and numpy adds atol=1e-8 unless told otherwise.
# In SI units that is 1 ps or 1 pF and 10 ns or 10 nF, which hides any error in
# a time or capacitance, so every call must state its own floor.
FLOORS = {"approx": "abs", "allclose": "atol", "isclose": "atol"}
OWNERS = {"approx": "pytest", "allclose": "numpy", "isclose": "numpy"}


# =============================================================================
# Checker
# =============================================================================

def _bindings(tree):
    """Local names of pytest, numpy and the functions imported from them."""
    modules = {"pytest": set(), "numpy": set()}
    functions = {}
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name in modules:
                    modules[alias.name].add(alias.asname or alias.name)
        elif isinstance(node, ast.ImportFrom) and node.module in modules:
            for alias in node.names:
                if OWNERS.get(alias.name) == node.module:
                    functions[alias.asname or alias.name] = alias.name
    return modules, functions


def _root(node):
    while isinstance(node, ast.Attribute):
        node = node.value
    return node.id if isinstance(node, ast.Name) else None


def _called(call, modules, functions):
    """approx, allclose or isclose if the call reaches one of them, else None."""
    target = call.func
    if isinstance(target, ast.Name):
        return functions.get(target.id)
    if isinstance(target, ast.Attribute) and target.attr in OWNERS:
        if _root(target.value) in modules[OWNERS[target.attr]]:
            return target.attr
    return None


def loose_calls(source, name="<text>"):
    """(line, message) for each call that leaves its absolute floor to the default."""
    try:
        tree = ast.parse(source, filename=name)
    except (SyntaxError, ValueError) as error:
        return [(getattr(error, "lineno", None) or 0, f"does not parse ({error})")]

    modules, functions = _bindings(tree)
    found = []
    for node in ast.walk(tree):
        if not isinstance(node, ast.Call):
            continue
        called = _called(node, modules, functions)
        if called and FLOORS[called] not in {keyword.arg for keyword in node.keywords}:
            found.append((node.lineno, f"{called} without {FLOORS[called]}="))
    return sorted(found)


def folder_findings(folder):
    paths = sorted(name for name in os.listdir(folder) if name.endswith(".py"))
    if not paths:
        return [f"{folder}: no Python files to check"]

    findings = []
    for name in paths:
        try:
            with open(os.path.join(folder, name), encoding="utf-8") as handle:
                source = handle.read()
        except (OSError, UnicodeDecodeError) as error:
            findings.append(f"{name}: cannot read ({error})")
            continue
        findings += [f"{name}:{line}: {message}" for line, message in loose_calls(source, name)]
    return findings


# =============================================================================
# Test files of this folder
# =============================================================================

def test_every_comparison_states_its_floor():
    findings = folder_findings(HERE)
    assert not findings, "\n".join(findings)


# =============================================================================
# Checker on small texts
# =============================================================================

@pytest.mark.parametrize("source, line, message", [
    # approx
    ("import pytest\nassert x == pytest.approx(1e-12, rel=0.01)\n",            2, "approx without abs="),
    ("import pytest\nassert x == pytest.approx(1e-12)\n",                      2, "approx without abs="),
    ("import pytest\nassert x == pytest.approx(1e-12, rel=0.01, nan_ok=True)", 2, "approx without abs="),
    ("import pytest as pt\n\nassert x == pt.approx(1e-12, rel=0.01)\n",        3, "approx without abs="),
    ("from pytest import approx\nassert x == approx(1e-12, rel=0.01)\n",       2, "approx without abs="),
    ("from pytest import approx as near\nassert x == near(1e-12)\n",           2, "approx without abs="),
    ("import pytest\nfloor = dict(abs=0)\nx == pytest.approx(1, **floor)\n",   3, "approx without abs="),
    ("import pytest\nassert x == pytest.approx(\n    1e-12,\n    rel=0.01)\n", 2, "approx without abs="),

    # allclose and isclose
    ("import numpy as np\nassert np.allclose(a, b, rtol=1e-6)\n",             2, "allclose without atol="),
    ("import numpy as np\nassert np.allclose(a, b, rtol=0)\n",                2, "allclose without atol="),
    ("import numpy as np\nassert np.isclose(a, b).all()\n",                   2, "isclose without atol="),
    ("import numpy\nassert numpy.isclose(a, b, rtol=1e-6).all()\n",           2, "isclose without atol="),
    ("from numpy import isclose\nassert isclose(a, b).all()\n",               2, "isclose without atol="),
    ("from numpy import allclose as near\nassert near(a, b)\n",               2, "allclose without atol="),
])
def test_loose_call_is_flagged(source, line, message):
    assert loose_calls(source) == [(line, message)]


@pytest.mark.parametrize("source", [
    "import pytest\nassert x == pytest.approx(1e-12, rel=0.01, abs=0)\n",
    "import pytest\nassert x == pytest.approx(1e-12, abs=0.01e-12)\n",
    "from pytest import approx\nassert x == approx(1e-12, rel=0.01, abs=0)\n",
    "import numpy as np\nassert np.allclose(a, b, rtol=1e-6, atol=0)\n",
    "import numpy as np\nassert np.isclose(a, b, atol=1e-18).all()\n",
    "from numpy import isclose\nassert isclose(a, b, atol=1e-9).all()\n",

    # numpy's assert_allclose has atol=0 and math.isclose has abs_tol=0 by default
    "import numpy as np\nnp.testing.assert_allclose(a, b, rtol=1e-4)\n",
    "import math\nassert math.isclose(a, b, rel_tol=1e-6)\n",

    # a name that only looks like approx
    "def approx(value):\n    return value\n\nassert approx(1.0) == 1.0\n",
])
def test_stated_floor_passes(source):
    assert loose_calls(source) == []


def test_every_loose_call_of_a_text_is_listed():
    source = ("import numpy as np\nimport pytest\n\n"
              "assert x == pytest.approx(1e-12, abs=0)\n"
              "assert y == pytest.approx(2e-12, rel=0.01)\n"
              "assert np.allclose(a, b) and np.allclose(c, d, atol=0)\n")

    assert loose_calls(source) == [(5, "approx without abs="), (6, "allclose without atol=")]


# =============================================================================
# Damaged and missing input
# =============================================================================

def test_garbled_text_fails():
    with open(case("tolerances_garbled.txt")) as handle:
        (line, message), = loose_calls(handle.read())

    assert message.startswith("does not parse")


def test_text_with_a_null_byte_fails():
    (_, message), = loose_calls("import pytest\n\0\n")
    assert message.startswith("does not parse")


def test_folder_names_file_and_line(tmp_path):
    (tmp_path / "test_good.py").write_text("import pytest\nassert 1 == pytest.approx(1, abs=0)\n")
    (tmp_path / "test_loose.py").write_text("import pytest\n\nassert 1 == pytest.approx(1)\n")

    assert folder_findings(str(tmp_path)) == ["test_loose.py:3: approx without abs="]


def test_folder_with_a_garbled_file_fails(tmp_path):
    (tmp_path / "test_good.py").write_text("import pytest\nassert 1 == pytest.approx(1, abs=0)\n")
    shutil.copy(case("tolerances_garbled.txt"), tmp_path / "test_garbled.py")

    findings = folder_findings(str(tmp_path))

    assert len(findings) == 1 and findings[0].startswith("test_garbled.py:")
    assert "does not parse" in findings[0]


def test_folder_with_an_undecodable_file_fails(tmp_path):
    (tmp_path / "test_latin.py").write_bytes(b"# caf\xe9\nimport pytest\n")

    findings = folder_findings(str(tmp_path))

    assert len(findings) == 1 and findings[0].startswith("test_latin.py: cannot read")


@pytest.mark.parametrize("content", [None, "notes.txt"])
def test_folder_without_python_files_fails(tmp_path, content):
    if content:
        (tmp_path / content).write_text("import pytest\n")

    assert folder_findings(str(tmp_path)) == [f"{tmp_path}: no Python files to check"]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        folder_findings(str(tmp_path / "missing"))
