import ast

from conftest import ROOT

PACKAGE = ROOT / "ipmor"

# bottom first; a module imports only from layers below its own
LAYERS = (
    ("__init__",),
    ("corners", "processes", "measure", "network", "realise", "spef", "stimuli"),
    ("reduce", "source"),
    ("reduce.project",),
    ("reduce.shared", "reduce.transfer"),
    ("reduce.prima", "reduce.elmore"),
    ("reduce.svdmor", "reduce.baselines"),
    ("reduce.demor",),
    ("reduce.methods",),
    ("record", "liberty", "layout", "draws", "report"),
    ("header", "reference", "extract", "models", "playback"),
    ("sessions",),
    ("arcs",),
    ("kit", "step", "study"),
    ("drivers",),
    ("bench", "comparison"),
    ("cli",),
    ("__main__",),
)


def module_name(path):
    parts = path.relative_to(PACKAGE).with_suffix("").parts
    if parts[-1] == "__init__":
        parts = parts[:-1]
    return ".".join(parts) or "__init__"


def known(name):
    return name if (PACKAGE / f"{name.replace('.', '/')}.py").is_file() or (PACKAGE / name.replace(".", "/")).is_dir() \
        else None


def imports(path):
    """The ipmor modules that a file imports, at its top or inside a function."""
    name = module_name(path)
    package = name.split(".") if path.name == "__init__.py" and name != "__init__" else name.split(".")[:-1]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level:
            base = package[:len(package) - node.level + 1]
            stem = base + (node.module.split(".") if node.module else [])
            for alias in node.names:
                target = known(".".join(stem + [alias.name])) if not node.module else None
                found.add(target or ".".join(stem) or "__init__")
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == "ipmor":
            found.add(".".join(node.module.split(".")[1:]) or "__init__")
        elif isinstance(node, ast.Import):
            found |= {".".join(alias.name.split(".")[1:]) or "__init__" for alias in node.names
                      if alias.name.split(".")[0] == "ipmor"}
    return found - {name}


def test_every_module_has_a_layer():
    listed = [name for layer in LAYERS for name in layer]
    assert len(listed) == len(set(listed))
    assert {module_name(path) for path in PACKAGE.rglob("*.py")} == set(listed)


def test_nothing_imports_upward_or_in_a_circle():
    rank = {name: k for k, layer in enumerate(LAYERS) for name in layer}
    upward = [(module_name(path), target) for path in sorted(PACKAGE.rglob("*.py")) for target in imports(path)
              if rank[target] >= rank[module_name(path)]]
    assert not upward


def test_the_import_reader_sees_relative_and_lazy_imports():
    assert {"kit", "playback", "processes", "reduce.methods", "__init__"} <= imports(PACKAGE / "bench.py")
    assert {"reduce.prima", "reduce.demor", "__init__"} <= imports(PACKAGE / "reduce" / "methods.py")
    assert "reduce.svdmor" in imports(PACKAGE / "reduce" / "demor.py")
    assert "arcs" in imports(PACKAGE / "step.py")
