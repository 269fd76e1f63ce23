# ======================================================================
# test_module_references.py  Names taken from the project's own modules
# ======================================================================
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = sorted(p for folder in ("benches", "whirl", "tb", "flow")
                 for p in (ROOT / folder).glob("*.py"))


def top_level_names(tree):
    names = set()
    for node in tree.body:
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
        elif isinstance(node, (ast.Assign, ast.AnnAssign)):
            targets = node.targets if isinstance(node, ast.Assign) else [node.target]
            for target in targets:
                names.update(n.id for n in ast.walk(target) if isinstance(n, ast.Name))
        elif isinstance(node, (ast.Import, ast.ImportFrom)):
            names.update((a.asname or a.name).split(".")[0] for a in node.names)
    return names


MODULES = {}
for source in SOURCES:
    MODULES.setdefault(source.stem, set()).update(
        top_level_names(ast.parse(source.read_text())))


def missing_names(source):
    tree = ast.parse(source.read_text())
    imported = set()
    missing = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            imported.update((a.asname or a.name).split(".")[-1] for a in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module:
            module = node.module.split(".")[-1]
            if module in MODULES:
                missing += [f"{module}.{a.name}" for a in node.names
                            if a.name not in MODULES[module]]
            imported.update(a.asname or a.name for a in node.names)
    for node in ast.walk(tree):
        if (isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name)
                and node.value.id in imported and node.value.id in MODULES
                and node.attr not in MODULES[node.value.id]):
            missing.append(f"{node.value.id}.{node.attr} (line {node.lineno})")
    return missing


# The model bench called a pump bench function that a later change had
# removed, and only a whole sign-off run found it.
@pytest.mark.parametrize("source", SOURCES, ids=lambda p: f"{p.parent.name}/{p.name}")
def test_every_name_taken_from_a_project_module_exists(source):
    assert missing_names(source) == []


def test_a_removed_function_is_found(tmp_path):
    caller = tmp_path / "caller.py"
    caller.write_text("import pump\npump.header_for(1, 2, 3, 4)\n")
    assert missing_names(caller) == ["pump.header_for (line 2)"]
