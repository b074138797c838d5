import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGES = ("engine", "tables", "model", "views", "wires", "figures")


def imports(root):
    """Per module `stage.name`, the modules of the package that it imports, as `stage.name`."""
    found = {}
    for path in sorted(root.glob("*/*.py")):
        if path.name == "__init__.py":
            continue
        stage = path.parent.name
        targets = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.level in (1, 2):
                base = [stage] if node.level == 1 else []
                parts = base + (node.module.split(".") if node.module else [])
                if len(parts) == 2:
                    targets.add(".".join(parts))
                else:
                    targets |= {f"{parts[0]}.{alias.name}" for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("jig_orbit."):
                parts = node.module.split(".")[1:]
                targets |= {".".join(parts)} if len(parts) == 2 else {f"{parts[0]}.{alias.name}" for alias in node.names}
        found[f"{stage}.{path.stem}"] = targets
    return found


def upward(found):
    return sorted((module, target) for module, targets in found.items() for target in targets
                  if STAGES.index(target.split(".")[0]) > STAGES.index(module.split(".")[0]))


def circles(found):
    """Every module that lies on a circle of imports."""
    on_circle = set()
    for start in found:
        stack, seen = [start], set()
        while stack:
            module = stack.pop()
            for target in found.get(module, ()):
                if target == start:
                    on_circle.add(start)
                elif target not in seen:
                    seen.add(target)
                    stack.append(target)
    return sorted(on_circle)


def test_every_module_lies_in_a_stage():
    package = ROOT / "jig_orbit"
    assert sorted(path.name for path in package.glob("*.py")) == []
    assert sorted(path.name for path in package.iterdir() if path.is_dir() and path.name != "__pycache__") == sorted(STAGES)


def test_imports_point_to_earlier_stages_only():
    found = imports(ROOT / "jig_orbit")
    assert found and all(target.split(".")[0] in STAGES for targets in found.values() for target in targets)
    assert upward(found) == []


def test_no_module_imports_itself_round_a_circle():
    assert circles(imports(ROOT / "jig_orbit")) == []


def test_an_upward_import_and_a_circle_are_found(tmp_path):
    for stage, name, text in (("engine", "kit", "from ..views import spef\n"),
                              ("views", "spef", "from ..engine import kit\nfrom . import ladder\n"),
                              ("views", "ladder", "from .spef import escaped\n")):
        (tmp_path / stage).mkdir(exist_ok=True)
        (tmp_path / stage / f"{name}.py").write_text(text)
    found = imports(tmp_path)
    assert upward(found) == [("engine.kit", "views.spef")]
    assert circles(found) == ["engine.kit", "views.ladder", "views.spef"]
