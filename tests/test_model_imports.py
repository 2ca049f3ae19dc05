"""model/ holds the loop's equations and imports no bench: the block fits that run ngspice live
in benches/, which call the model, never the other way round."""

import ast
from pathlib import Path

import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"


def imported(path):
    """Every module name that a Python file imports, at any depth."""
    names = []
    for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
        if isinstance(node, ast.Import):
            names.extend(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            names.append("." * node.level + (node.module or ""))
    return names


def model_files():
    files = sorted(MODEL.glob("*.py"))
    assert files, "model/ holds no Python file"
    return files


@pytest.mark.parametrize("path", model_files(), ids=lambda path: path.name)
def test_model_imports_no_bench(path):
    benches = [name for name in imported(path) if name.split(".")[0].lstrip(".") == "benches"
               or name.startswith("..benches")]
    assert benches == [], f"{path.name} imports {benches}"


def test_imported_finds_a_bench_import(tmp_path):
    planted = tmp_path / "planted.py"
    planted.write_text("import numpy\nfrom benches import pump_fit\ndef f():\n    import benches.spice\n")
    assert imported(planted) == ["numpy", "benches", "benches.spice"]
