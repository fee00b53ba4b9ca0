"""The house's import rules: every module of cpelab/ and blocks/ imports in a fresh interpreter; the
import graph (every import statement, at module level or inside a function) has no cycle; cpelab
imports no block at module level (only cpelab.blocks.get does, by name).  Each checker is shown able
to fail on a planted graph or module text."""
import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGES = ("cpelab", "blocks")


def modules() -> dict[str, Path]:
    out = {}
    for pkg in PACKAGES:
        for p in sorted((ROOT / pkg).rglob("*.py")):
            if "__pycache__" in p.parts or p.name == "__main__.py":
                continue
            if pkg == "blocks" and not (p.parent / "__init__.py").is_file():
                continue                      # scripts beside a block (layout/build_layout.py)
            rel = p.relative_to(ROOT).with_suffix("")
            parts = list(rel.parts)
            if parts[-1] == "__init__":
                parts = parts[:-1]
            out[".".join(parts)] = p
    return out


def _resolve(mod: str, is_pkg: bool, node: ast.ImportFrom) -> str:
    if node.level == 0:
        return node.module or ""
    base = mod.split(".") if is_pkg else mod.split(".")[:-1]
    base = base[:len(base) - (node.level - 1)]
    return ".".join(base + ([node.module] if node.module else []))


def imports_of(mod: str, path: Path, known: set, top_level_only: bool = False) -> set[str]:
    tree = ast.parse(path.read_text(), str(path))
    is_pkg = path.name == "__init__.py"
    nodes = tree.body if top_level_only else list(ast.walk(tree))
    out = set()
    for n in nodes:
        if isinstance(n, ast.Import):
            out |= {a.name for a in n.names}
        elif isinstance(n, ast.ImportFrom):
            base = _resolve(mod, is_pkg, n)
            for a in n.names:
                sub = f"{base}.{a.name}"
                out.add(sub if sub in known else base)
    return {m for m in out if m.split(".")[0] in PACKAGES and m != mod}


def graph(mods: dict[str, Path]) -> dict[str, set[str]]:
    known = set(mods)
    return {m: {d for d in imports_of(m, p, known) if d in known} for m, p in mods.items()}


def find_cycle(g: dict[str, set[str]]) -> list[str] | None:
    state, stack = {}, []

    def visit(n):
        state[n] = 1
        stack.append(n)
        for d in sorted(g.get(n, ())):
            if state.get(d) == 1:
                return stack[stack.index(d):] + [d]
            if d not in state:
                c = visit(d)
                if c:
                    return c
        stack.pop()
        state[n] = 2
        return None
    for n in sorted(g):
        if n not in state:
            c = visit(n)
            if c:
                return c
    return None


def test_every_module_imports_in_a_fresh_interpreter():
    names = sorted(modules())
    code = "import importlib, sys\nfor n in sys.argv[1:]:\n    importlib.import_module(n)\nprint('ok', len(sys.argv) - 1)"
    p = subprocess.run([sys.executable, "-c", code, *names], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0 and p.stdout.startswith("ok"), p.stderr[-3000:]
    assert "blocks.element.block" in names and "cpelab.signoff.flow" in names


def test_import_graph_has_no_cycle():
    g = graph(modules())
    assert len(g) > 20
    c = find_cycle(g)
    assert c is None, "import cycle: " + " -> ".join(c)


def test_cycle_finder_can_fail():
    g = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": set()}
    assert find_cycle(g) == ["a", "b", "c", "a"]
    assert find_cycle({"a": {"b"}, "b": set()}) is None


def module_level_block_imports(mods) -> dict[str, set[str]]:
    known = set(mods)
    return {m: {d for d in imports_of(m, p, known, top_level_only=True) if d.startswith("blocks")}
            for m, p in mods.items() if m.startswith("cpelab")}


def test_cpelab_imports_no_block_at_module_level():
    bad = {m: d for m, d in module_level_block_imports(modules()).items() if d}
    assert bad == {}


def test_module_level_rule_can_fail(tmp_path):
    p = tmp_path / "planted.py"
    p.write_text("from blocks.element import benches\n\ndef f():\n    from blocks.element import sizing\n")
    got = module_level_block_imports({"cpelab.planted": p, "blocks.element.benches": p, "blocks.element.sizing": p})
    assert got["cpelab.planted"] == {"blocks.element.benches"}


def test_registry():
    from cpelab import blocks
    assert "element" in blocks.names()
    b = blocks.get("element")
    assert b.name == "element" and b.cell == "cpe_element" and b.flow is not None
    assert {"impedance", "series", "bulk", "corners", "mc", "thd", "noise"} <= set(b.benches)
    with pytest.raises(KeyError, match="no block 'nosuchblock'"):
        blocks.get("nosuchblock")
