import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LATCH_PACKAGE = "swale.dptpl"


class ScanError(ValueError):
    pass


def imported(text, package):
    """Every module a source text imports, relative imports resolved against package."""
    found = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                if node.level > len(parts):
                    raise ScanError(f"line {node.lineno}: relative import beyond {package}")
                base = ".".join(parts[:len(parts) - node.level + 1] + [base] * bool(base))
            found.append(base)
            found += [f"{base}.{alias.name}" for alias in node.names]
        elif isinstance(node, ast.Call):
            function = node.func
            name = function.attr if isinstance(function, ast.Attribute) else \
                getattr(function, "id", None)
            if name not in ("import_module", "__import__"):
                continue
            if not node.args or not isinstance(node.args[0], ast.Constant) \
                    or not isinstance(node.args[0].value, str):
                raise ScanError(f"line {node.lineno}: {name} of a name that is not written out")
            found.append(node.args[0].value)
    return found


def latch_imports(text, package="swale.char"):
    return [name for name in imported(text, package)
            if name == LATCH_PACKAGE or name.startswith(LATCH_PACKAGE + ".")]


def test_swale_char_imports_nothing_of_the_latch():
    files = sorted((ROOT / "swale" / "char").glob("*.py"))
    assert {"__main__.py", "liberty.py", "table.py"} <= {path.name for path in files}
    found = {path.name: latch_imports(path.read_text()) for path in files}
    assert {name: modules for name, modules in found.items() if modules} == {}


@pytest.mark.parametrize("text", [
    "from swale.dptpl import latch\n",
    "import swale.dptpl.latch\n",
    "import swale.dptpl as latch\n",
    "from swale import dptpl\n",
    "from swale import grid, dptpl\n",
    "from ..dptpl import latch\n",
    "from .. import dptpl\n",
    "def run():\n    from swale.dptpl import bench\n",
    "import importlib\nimportlib.import_module('swale.dptpl.latch')\n",
    "__import__('swale.dptpl')\n"])
def test_each_form_of_import_is_found(text):
    assert latch_imports(text)


@pytest.mark.parametrize("text", [
    "from swale.char import liberty\n",
    "from . import grid\n",
    "from .. import cdl\n",
    "import swale.dptplx\n",
    "from swale import char\n",
    "text = 'swale.dptpl'\n"])
def test_other_imports_pass(text):
    assert latch_imports(text) == []


@pytest.mark.parametrize("text, error", [
    ("from swale.dptpl import (latch\n", SyntaxError),
    ("from ... import dptpl\n", ScanError),
    ("import importlib\nimportlib.import_module(name)\n", ScanError),
    ("__import__()\n", ScanError)])
def test_unreadable_source_fails(text, error):
    with pytest.raises(error):
        latch_imports(text)
