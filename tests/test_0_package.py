"""The package itself: stages import only lower stages, no import circles, nothing imports the CLI, and the
tests skip nothing (the one list of unmet figures is reports/unmet.md)."""
import ast
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PKG = ROOT / "adept_slice"
# stage order, lowest first; modules outside a stage folder (paths, jobs) are shared by all
STAGES = ["layout", "verify", "sim", "views", "reports", "block"]


def module_name(f: Path) -> str:
    parts = list(f.relative_to(ROOT).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts = parts[:-1]
    return ".".join(parts)


def import_graph() -> dict[str, set[str]]:
    mods = {module_name(f): f for f in PKG.rglob("*.py")}
    graph = {}
    for m, f in mods.items():
        deps = set()
        pkg = m if f.name == "__init__.py" else m.rpartition(".")[0]
        for n in ast.walk(ast.parse(f.read_text())):
            if isinstance(n, ast.ImportFrom):
                base = n.module or ""
                if n.level:
                    up = pkg.split(".")[: len(pkg.split(".")) - (n.level - 1)]
                    base = ".".join(up + ([n.module] if n.module else []))
                targets = [base] + [f"{base}.{a.name}" for a in n.names]
            elif isinstance(n, ast.Import):
                targets = [a.name for a in n.names]
            else:
                continue
            deps |= {t for t in targets if t in mods and t != m}
        graph[m] = deps
    return graph


def stage(m: str) -> int:
    parts = m.split(".")
    if len(parts) > 1 and parts[1] in STAGES:
        return STAGES.index(parts[1]) + 1
    if m == "adept_slice.cli":
        return len(STAGES) + 1
    return 0    # adept_slice, paths, jobs


def test_graph_is_read():
    g = import_graph()
    assert "adept_slice.cli" in g and "adept_slice.layout.rules" in g["adept_slice.layout.draw"]
    # the scan sees lazy imports inside functions too
    assert "adept_slice.reports.signoff" in g["adept_slice.cli"]


def test_stages_import_only_lower_stages():
    bad = [(m, d) for m, deps in import_graph().items() for d in deps
           if stage(d) > stage(m) and not m.endswith(("adept_slice", "__init__"))]
    assert not bad, f"imports from a higher stage: {bad}"


def test_nothing_imports_the_cli():
    assert not [m for m, deps in import_graph().items() if "adept_slice.cli" in deps]


def _cycle(graph):
    state = {}

    def visit(m, path):
        state[m] = 1
        for d in sorted(graph.get(m, ())):
            if d.startswith(m + "."):      # a package importing its own submodules is not a circle
                continue
            if state.get(d) == 1:
                return path + [d]
            if not state.get(d):
                c = visit(d, path + [d])
                if c:
                    return c
        state[m] = 2
        return None
    for m in sorted(graph):
        if not state.get(m):
            c = visit(m, [m])
            if c:
                return c
    return None


def test_no_import_circles():
    assert _cycle(import_graph()) is None, _cycle(import_graph())


def test_cycle_finder_finds_a_circle():
    assert _cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert _cycle({"a": {"b"}, "b": set()}) is None


# the forbidden words, spelled in pieces so that this file does not contain them itself
_S, _X, _D = "sk" + "ip", "x" + "fail", "--de" + "select"
SKIP = re.compile(rf"pytest\.{_S}|{_S}if|{_X}|{_D}|pytest\.mark\.{_S}|importor{_S}")


def test_nothing_is_skipped():
    hits = []
    for f in [*(ROOT / "tests").rglob("*.py"), ROOT / "Makefile", ROOT / ".ci" / "run", ROOT / "pyproject.toml"]:
        if f.resolve() == Path(__file__).resolve():
            continue
        for i, line in enumerate(f.read_text().splitlines(), 1):
            if SKIP.search(line):
                hits.append(f"{f.relative_to(ROOT)}:{i}: {line.strip()}")
    assert not hits, "skips outside reports/unmet.md:\n" + "\n".join(hits)


def test_stages_are_populated():
    counts = {s: len(list((PKG / s).rglob("*.py"))) for s in STAGES}
    assert all(counts[s] >= 2 for s in STAGES[:5]), counts
