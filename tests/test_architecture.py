"""The house rules of kompa/: no import circle, and no package imports one above it.

Every import is counted, also those inside functions.  The layers, lowest first (README,
"Layout of the code"):"""
import ast
import os
import re

import pytest

LAYERS = [
    ("errors", "tech"),          # the one rule table and the one error type
    ("draw", "verify"),          # drawing (layout, primitives, description, assembler, router); one driver per tool
    ("cells",),                  # the library's descriptions
    ("check",),                  # per-cell flow: GDS, DRC, LVS, extraction, abutment
    ("bench",),                  # the bench toolkit and the benches on extracted cells
    ("char",),                   # characterization, Liberty
    ("views",),                  # LEF, Verilog, CDL, datasheets
    ("pnr",),                    # tiler, channel router, units
    ("macro",),                  # the macro: generator, benches, report, baseline
    ("blocks",),                 # the block flow
    ("signoff",),                # sign-off: the checks over every layer, unmet figures
    ("cli", "__main__"),         # command lines
]
RANK = {name: k for k, names in enumerate(LAYERS) for name in names}


def modules(root="kompa"):
    out = {}
    for dp, _, fn in os.walk(root):
        for f in fn:
            if f.endswith(".py"):
                p = os.path.join(dp, f)
                m = os.path.relpath(p, os.path.dirname(os.path.abspath(root)))[:-3].replace(os.sep, ".")
                pkg = m.endswith(".__init__")
                out[m[:-9] if pkg else m] = (p, pkg)
    return out


def imports(mods):
    """module -> set of kompa modules it imports (a package import counts as its __init__)."""
    graph = {}
    for m, (p, pkg) in mods.items():
        deps = set()
        for node in ast.walk(ast.parse(open(p).read(), p)):
            if isinstance(node, ast.ImportFrom):
                if node.level:
                    base = m if pkg else m.rsplit(".", 1)[0]
                    for _ in range(node.level - 1):
                        base = base.rsplit(".", 1)[0]
                    full = base + ("." + node.module if node.module else "")
                else:
                    full = node.module or ""
                for a in node.names:
                    sub = f"{full}.{a.name}"
                    deps.add(sub if sub in mods else full)
            elif isinstance(node, ast.Import):
                deps |= {a.name for a in node.names}
        graph[m] = {d for d in deps if d in mods and d != m}
    return graph


def layer(m):
    parts = m.split(".")
    return RANK.get(parts[1]) if len(parts) > 1 else None


def cycles(graph):
    """Strongly connected components of more than one module (Tarjan)."""
    index, low, stack, on, out, k = {}, {}, [], set(), [], [0]

    def visit(v):
        index[v] = low[v] = k[0]
        k[0] += 1
        stack.append(v)
        on.add(v)
        for w in sorted(graph[v]):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(sorted(comp))
    for v in sorted(graph):
        if v not in index:
            visit(v)
    return out


def upward(graph):
    bad = []
    for m, deps in graph.items():
        for d in deps:
            lm, ld = layer(m), layer(d)
            if lm is not None and ld is not None and ld > lm:
                bad.append(f"{m} (layer {lm}) imports {d} (layer {ld})")
    return sorted(bad)


def test_every_package_has_a_layer():
    pkgs = {m.split(".")[1] for m in modules() if m.count(".") >= 1}
    assert pkgs <= set(RANK), f"packages without a layer: {sorted(pkgs - set(RANK))}"


def test_no_import_circle():
    assert cycles(imports(modules())) == []


def test_no_upward_import():
    assert upward(imports(modules())) == []


@pytest.mark.parametrize("bad", ["circle", "upward"])
def test_the_walk_catches_damage(tmp_path, bad):
    """A circle and an upward import put into a copy of two modules must be found."""
    root = tmp_path / "kompa"
    (root / "draw").mkdir(parents=True)
    (root / "macro").mkdir()
    for d in (root, root / "draw", root / "macro"):
        (d / "__init__.py").write_text("")
    (root / "macro" / "build.py").write_text("from kompa.draw import layout\n")
    if bad == "circle":
        (root / "draw" / "layout.py").write_text("def f():\n    from kompa.draw import cell\n")
        (root / "draw" / "cell.py").write_text("from . import layout\n")
        found = cycles(imports(modules(str(root))))
    else:
        (root / "draw" / "layout.py").write_text("def f():\n    from kompa.macro import build\n")
        found = upward(imports(modules(str(root))))
    assert found, bad


# --- no planted bug in kompa/ ------------------------------------------------------------------------------
# A bug planted for a test is a patch under tests/faults/ that the test applies to a copy of the tree
# (tests/faultkit.py), and the damages of the campaign are made by tests/damagekit.py: kompa/ carries no
# switch, flag, parameter, table or module for either.  Names are read, not comments or text.
FAULT_TOKENS = {"fault", "faults", "faulty", "damage", "damages", "damaged", "sabotage", "planted", "inject",
                "injected", "bug", "bugs", "mutant", "mutate"}
# the parameters the assembler and the router once took to draw fault variants
DRAW_SWITCHES = {"cut", "skip", "drop", "swap", "broken"}


def _tokens(name):
    """The words of an identifier (snake_case, CamelCase), lower case."""
    return {t.lower() for t in re.split(r"_+|(?<=[a-z0-9])(?=[A-Z])", name) if t}


def planted(root="kompa"):
    """One line per place in kompa/ where code plants a fault: a module, function, class, parameter,
    keyword, name, attribute or import whose name speaks of faults or damages; in kompa/draw, a function
    parameter named like a fault switch (cut, skip, drop, swap, broken)."""
    out = []
    for m, (p, pkg) in sorted(modules(root).items()):
        if _tokens(m.rsplit(".", 1)[-1]) & FAULT_TOKENS:
            out.append(f"{p}: module {m}")
        draw = m.split(".")[1:2] == ["draw"]
        for node in ast.walk(ast.parse(open(p).read(), p)):
            names = []
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
                names.append(("definition", node.name))
            if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.Lambda)):
                a = node.args
                for arg in a.posonlyargs + a.args + a.kwonlyargs + [x for x in (a.vararg, a.kwarg) if x]:
                    names.append(("parameter", arg.arg))
                    if draw and arg.arg in DRAW_SWITCHES:
                        out.append(f"{p}:{node.lineno}: parameter {arg.arg} (a fault switch in kompa/draw)")
            elif isinstance(node, ast.keyword) and node.arg:
                names.append(("keyword", node.arg))
            elif isinstance(node, ast.Name):
                names.append(("name", node.id))
            elif isinstance(node, ast.Attribute):
                names.append(("attribute", node.attr))
            elif isinstance(node, ast.alias):
                names += [("import", n) for n in (node.asname, *node.name.split(".")) if n]
            for kind, n in names:
                if _tokens(n) & FAULT_TOKENS:
                    out.append(f"{p}:{getattr(node, 'lineno', 0)}: {kind} {n}")
    return sorted(set(out))


def test_no_fault_is_planted_in_kompa():
    assert planted() == []


@pytest.mark.parametrize("plant", ["parameter", "table", "module", "switch", "keyword"])
def test_the_scan_finds_a_planted_fault(tmp_path, plant):
    """Each way a fault used to live in kompa/, put into a copy of two modules, is found."""
    root = tmp_path / "kompa"
    for d in (root, root / "draw", root / "cells", root / "signoff"):
        d.mkdir(parents=True, exist_ok=True)
        (d / "__init__.py").write_text("")
    (root / "draw" / "assembler.py").write_text("def assemble(spec):\n    return spec\n")
    (root / "cells" / "dynamic.py").write_text("CELLS = []\n")
    assert planted(str(root)) == []
    if plant == "parameter":
        (root / "draw" / "assembler.py").write_text("def assemble(spec, fault=None):\n    return spec\n")
    elif plant == "table":
        (root / "cells" / "dynamic.py").write_text('CELLS = []\nFAULTS = {"keeper_open": ("dor8_cp", None)}\n')
    elif plant == "module":
        (root / "signoff" / "damage.py").write_text("def run_one(name):\n    return name\n")
    elif plant == "switch":
        (root / "draw" / "assembler.py").write_text("def route_cell(pl, groups, cut=()):\n    return pl\n")
    else:
        (root / "cells" / "dynamic.py").write_text('from kompa.draw import assembler\nX = assembler.assemble(1, fault={"cut_net": "n1"})\n')
    found = planted(str(root))
    assert found, plant
