# ----------------------------------------------------------------------------
# test_imports.py    no import cycle among the project's modules
# ----------------------------------------------------------------------------

import ast
import os


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PACKAGES = ("tumref", "layout")


# ----------------------------------------------------------------------------
# Import graph
# ----------------------------------------------------------------------------

def project_modules():
    """{module name: path} of every module of the project's packages."""
    modules = {}
    for package in PACKAGES:
        folder = os.path.join(ROOT, package)
        for file_name in sorted(os.listdir(folder)):
            if not file_name.endswith(".py"):
                continue
            stem = file_name[:-3]
            name = package if stem == "__init__" else f"{package}.{stem}"
            modules[name] = os.path.join(folder, file_name)
    return modules


def imported(tree, name, modules):
    """The project's modules that one module imports anywhere, in functions too."""
    package = name if name in PACKAGES else name.rsplit(".", 1)[0]
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = ".".join(package.split(".")[:len(package.split(".")) - node.level + 1]
                                + ([base] if base else []))
            # from package import module names the module itself
            targets = [f"{base}.{alias.name}" if f"{base}.{alias.name}" in modules else base
                       for alias in node.names]
        else:
            continue
        for target in targets:
            while target and target not in modules:
                target = target.rpartition(".")[0]
            if target and target != name:
                found.add(target)
    return found


def import_graph(modules):
    graph = {}
    for name, path in modules.items():
        with open(path) as handle:
            tree = ast.parse(handle.read(), filename=path)
        graph[name] = imported(tree, name, modules)
    return graph


def find_cycle(graph):
    """One cycle of the graph as [a, b, ..., a], or None."""
    state = {}

    def visit(node, trail):
        state[node] = "open"
        trail.append(node)
        for target in sorted(graph.get(node, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                cycle = visit(target, trail)
                if cycle:
                    return cycle
        trail.pop()
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            cycle = visit(node, [])
            if cycle:
                return cycle
    return None


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def test_cycle_finder_on_a_graph_without_a_cycle():
    assert find_cycle({"a": {"b", "c"}, "b": {"c"}, "c": set(), "d": {"a"}}) is None


def test_cycle_finder_finds_a_cycle():
    cycle = find_cycle({"a": {"b"}, "b": {"c"}, "c": {"d", "a"}, "d": set()})
    assert cycle == ["a", "b", "c", "a"]


def test_cycle_finder_finds_a_pair():
    assert find_cycle({"x": {"y"}, "y": {"x"}}) == ["x", "y", "x"]


def test_imports_inside_functions_and_from_packages_count(tmp_path):
    source = "from tumref import deck as decks\n\ndef run():\n    from tumref.lod import lod_bench\n"
    modules = {"tumref": "", "tumref.deck": "", "tumref.lod": "", "tumref.benches": ""}
    assert imported(ast.parse(source), "tumref.benches", modules) == {"tumref.deck", "tumref.lod"}


def test_every_module_is_read():
    graph = import_graph(project_modules())
    assert {"tumref.benches", "tumref.deck", "layout.annotate"} <= set(graph)
    assert "tumref.deck" in graph["tumref.benches"]


def test_no_import_cycle():
    cycle = find_cycle(import_graph(project_modules()))
    assert cycle is None, "import cycle: " + " -> ".join(cycle)
