"""Foundation: primitives, every cell's DRC/LVS/simulation, abutment, bad input, faults."""
import os
import subprocess
import sys

import pytest

from kompa import cells
from kompa.check import flow
from kompa.draw import primitives
from kompa.bench import cellsim as sim
from kompa.draw.cell import CellSpec
from kompa.draw.layout import Layout
from kompa.verify import batches, cpu_count, magic, run_jobs, unbatch

ALL = cells.names()


def test_rule_table_is_the_only_source():
    """No layer number or rule value outside kompa/tech.py (by a scan of the sources)."""
    import re
    bad = []
    for root, _, files in os.walk("kompa"):
        for f in files:
            if f.endswith(".py") and f != "tech.py":
                text = open(os.path.join(root, f)).read()
                bad += [f"{f}: {m}" for m in re.findall(r"\(\s*(?:6[4-9]|7[0-9]|9[345]|81|122|235)\s*,\s*\d+\s*\)", text)]
    assert not bad, bad


def test_primitives_drc_clean():
    bench = primitives.drc_bench()
    path = "build/test/primitive_bench.gds"
    bench.write_gds(path)
    errs = magic.drc(path, bench.name)
    assert errs == [], errs[:5]


@pytest.fixture(scope="module")
def checked():
    """Magic DRC between taps and LVS of every cell, run once on the cores of the CPU affinity:
    the DRC in one Magic session per core (flow.drc_cells: every cell's context a top cell of one
    GDS, each checked on its own), LVS one Magic + netgen run per cell; {(check, cell): result or
    the exception}."""
    flow.build_layouts(ALL, cpu_count())
    jobs = batches(ALL, lambda names, p: flow.drc_cells(names, f"kompa_drcbatch{p}"), "drc")
    jobs.update({("lvs", n): (lambda n=n: flow.lvs_one(n)) for n in ALL})
    return unbatch(run_jobs(jobs), ALL, "drc")


def _got(checked, key):
    r = checked[key]
    if isinstance(r, Exception):
        pytest.fail(f"{key[0]} {key[1]}: {r}")
    return r


@pytest.mark.parametrize("name", ALL)
def test_cell_drc(checked, name):
    errs = _got(checked, ("drc", name))
    assert errs == [], f"{name}: {errs[:5]}"


@pytest.mark.parametrize("name", ALL)
def test_cell_lvs(checked, name):
    ok, summary = _got(checked, ("lvs", name))
    assert ok, f"{name}: {summary}"


# every vector of every static cell on the extracted netlist: against the Verilog model at tt and
# ss in tests/signoff/test_signoff.py (the same bench, kompa/bench/cellsim.py, run once per corner)


def test_abutment_all_pairs():
    failures = flow.step_abut(ALL, cpu_count())
    assert failures == [], failures[:5]


# --- the checks must be able to fail ---------------------------------------------------
def test_drc_batch_gives_each_cell_its_own_errors():
    """One Magic session for many contexts (flow.drc_cells, magic.drc_many) against a run alone: a
    damaged inv_1 (li1 0.16 um from its A pin, tests/cases/damages.toml) among xor2_1, buf_2 and
    fa_1 gets the same error list as alone; the others none."""
    import damagekit as D
    bad = D._context(D.damaged_layout(D.load()["li1_spacing"]))
    bad.write_gds("build/test/drc_alone.gds")
    alone = magic.drc("build/test/drc_alone.gds", bad.name)
    others = [flow.context_layout(n) for n in ("xor2_1", "buf_2", "fa_1")]
    others[0].write_gds("build/test/drc_many.gds", extra=others[1:2] + [bad] + others[2:])
    res = magic.drc_many("build/test/drc_many.gds", [t.name for t in others[:2] + [bad] + others[2:]])
    assert alone and res[bad.name] == alone
    assert all(res[t.name] == [] for t in others)


def test_drc_catches_injected_error():
    lay = flow.layout("inv_1")
    bad = Layout("inv_1_bad")
    bad.rects = list(lay.rects) + [("li1", 0.60, 2.0, 0.70, 2.05)]      # li1 sliver: li.1
    bad.labels = list(lay.labels)
    tap = flow.layout("tap")
    top = Layout("ctx_bad")
    top.place(tap, 0, 0)
    top.place(bad, 0.46, 0)
    top.place(tap, 0.46 + lay.meta["width"], 0)
    top.write_gds("build/test/ctx_bad.gds")
    errs = magic.drc("build/test/ctx_bad.gds", "ctx_bad")
    assert any("li.1" in w for w, _ in errs)


# LVS's own damages (a device's W or L just past the kit's netgen tolerance and just inside it, two ports
# swapped in a copy of lib/kompa.cdl): tests/cases/damages.toml, tests/signoff/test_damage.py


def test_sim_catches_wrong_function():
    spec = cells.get("inv_1")
    pex = flow.pex_one("inv_1")
    wrong = CellSpec(**{**spec.__dict__, "function": {"Y": "A"}})
    r = sim.check_cell(wrong, pex)
    assert r["passed"] == 0 and r["fails"]


# --- bad input: one line, exit 2, no traceback ------------------------------------------
def _run(args, env=None):
    return subprocess.run([sys.executable, "-m", "kompa"] + args, capture_output=True, text=True,
                          env={**os.environ, **(env or {})})


def test_unknown_cell():
    p = _run(["cell", "--cell", "nosuch"])
    assert p.returncode == 2
    assert p.stderr.strip().count("\n") == 0 and "unknown cell 'nosuch'" in p.stderr
    assert "Traceback" not in p.stderr


def test_make_unknown_cell():
    p = subprocess.run(["make", "-s", "cell", "CELL=nosuch"], capture_output=True, text=True)
    assert p.returncode == 2 and "unknown cell 'nosuch'" in p.stderr and "Traceback" not in p.stderr


def test_missing_pdk_root():
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    p = subprocess.run([sys.executable, "-m", "kompa", "drc", "--cell", "inv_1"], capture_output=True,
                       text=True, env=env)
    assert p.returncode == 2 and "PDK_ROOT is not set" in p.stderr and "Traceback" not in p.stderr


@pytest.mark.parametrize("tool", ["magic", "netgen", "ngspice"])
def test_missing_tool(tool, tmp_path):
    """A PATH where one tool is missing: the error names it."""
    import shutil
    for t in ("magic", "netgen", "ngspice"):
        if t != tool:
            os.symlink(shutil.which(t), tmp_path / t)
    p = _run(["cell", "--cell", "inv_1"], env={"PATH": str(tmp_path)})
    assert p.returncode == 2 and f"'{tool}' not found" in p.stderr and "Traceback" not in p.stderr


def test_failed_write_leaves_no_partial_file(tmp_path):
    from kompa.draw.layout import write_atomic

    target = tmp_path / "view.lib"
    with pytest.raises(TypeError):
        write_atomic(str(target), object())
    assert not target.exists() and os.listdir(tmp_path) == []


def test_klayout_deck_clean_on_a_two_row_cell_and_catches_injected_error(tmp_path):
    """The KLayout step: the kit deck passes xor2_1 between taps and finds an li1 gap of 0.10 um."""
    from kompa.verify import klayout
    assert flow.klayout_one("xor2_1") == []
    lay = Layout("klbad")
    lay.rect("li1", 0, 0, 1, 0.17)
    lay.rect("li1", 0, 0.27, 1, 0.44)
    path = str(tmp_path / "klbad.gds")
    lay.write_gds(path)
    errs = dict(klayout.drc(path, "klbad"))
    assert any("li" in k for k in errs), errs
