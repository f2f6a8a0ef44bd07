# ==============================================================================
# test_imports.py        Drawers stay below the netlister
# ==============================================================================

import ast

import pytest

from conftest import ROOT

LAYOUT = ROOT / "lysro" / "layout"


def imported(source, package):
    """Every module that a source names in its imports, relative ones resolved."""
    names = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            parts = package.split(".")
            base = parts[:len(parts) - node.level + 1] if node.level else []
            module = ".".join(base + ([node.module] if node.module else []))
            names.add(module)
            names.update(f"{module}.{alias.name}" for alias in node.names)
    return names


@pytest.mark.parametrize("source", [
    "from .. import netlist",
    "from ..netlist import GENERATOR",
    "from lysro import netlist",
    "import lysro.netlist",
    "def late():\n    from ..netlist import write\n",
])
def test_imported_finds_the_netlister(source):
    assert "lysro.netlist" in imported(source, "lysro.layout")


def test_imported_leaves_siblings():
    names = imported("from . import mos\nfrom ..design import Device", "lysro.layout")
    assert names == {"lysro.layout", "lysro.layout.mos", "lysro.design", "lysro.design.Device"}


@pytest.mark.parametrize("path", sorted(LAYOUT.rglob("*.py")), ids=lambda path: path.name)
def test_drawers_never_import_the_netlister(path):
    package = ".".join(path.parent.relative_to(ROOT).parts)
    assert "lysro.netlist" not in imported(path.read_text(), package)
