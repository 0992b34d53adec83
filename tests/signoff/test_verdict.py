"""make's closing line (kompa/signoff/verdict.py): counts of this run's results, the wall time, and a
failing, missing, stale or garbled result ending it with the line naming cell and check."""
import json
import os
import subprocess
import sys

import pytest

from kompa.check import flow
from kompa.macro import build as macro
from kompa.signoff import verdict as V

NAMES = ["inv_1", "nand2_1"]
GOOD = {"drc": {"errors": 0, "list": []}, "klayout": {"errors": 0, "categories": {}},
        "lvs": {"ok": True, "summary": "Final result: Circuits match uniquely."},
        "sim": {"fails": [], "passed": 3, "total": 3, "worst_delay_ps": 10.0},
        "abut": {"errors": 0, "rows": 174, "list": []}}
MACRO = {"drc": {"errors": 0, "list": []}, "klayout": {"errors": 0, "categories": {}},
         "lvs": {"ok": True, "summary": "Final result: Circuits match uniquely."}}
T0 = 1_800_000_000


def _write(path, data, mtime):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(data if isinstance(data, str) else json.dumps(data))
    os.utime(path, (mtime, mtime))


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder holding a passing result of every check for NAMES and width 8, written at T0."""
    monkeypatch.chdir(tmp_path)
    for folder, data in GOOD.items():
        for n in NAMES:
            _write(flow.result_path(folder, n), data, T0)
    for step, data in MACRO.items():
        _write(os.path.join(macro.OUT, f"{macro.NAME(8)}.{step}.json"), data, T0)
    return tmp_path


def test_a_passing_run_gives_counts_and_time(run):
    line, first = V.verdict(NAMES, T0, [8], now=T0 + 552)
    assert first is None
    assert line == ("make: 2 cells built; Magic DRC 2/2, KLayout deck 2/2, LVS 2/2, extracted vectors 2/2, "
                    "abutment 2/2; macros 1/1 (kompa_macro8: drc, klayout, lvs); 9 min 12 s")


def test_a_result_written_at_the_start_counts_and_one_a_second_before_does_not(run):
    _write(flow.result_path("lvs", "nand2_1"), GOOD["lvs"], T0)
    assert V.verdict(NAMES, T0, [8], now=T0)[1] is None
    _write(flow.result_path("lvs", "nand2_1"), GOOD["lvs"], T0 - 1)
    line, first = V.verdict(NAMES, T0, [8], now=T0)
    assert first.startswith("LVS nand2_1: not run by this make") and "LVS 1/1" in line


@pytest.mark.parametrize("folder,bad,label", [
    ("drc", {"errors": 1, "list": ["li.1"]}, "Magic DRC"),
    ("klayout", {"errors": 2, "categories": {"m1.1": 2}}, "KLayout deck"),
    ("lvs", {"ok": False, "summary": "Netlists do not match."}, "LVS"),
    ("sim", {"fails": ["A=1 B=0"], "passed": 2, "total": 3}, "extracted vectors"),
    ("sim", {"fails": [], "passed": 2, "total": 3}, "extracted vectors"),
    ("abut", {"errors": 3, "rows": 174, "list": []}, "abutment")])
def test_one_failing_cell_of_one_check_is_named_and_the_rest_pass(run, folder, bad, label):
    _write(flow.result_path(folder, "nand2_1"), bad, T0)
    line, first = V.verdict(NAMES, T0, [8], now=T0)
    assert first.startswith(f"{label} nand2_1: failed")
    assert f"{label} 1/2" in line
    others = [lab for f, lab, _ in V.CHECKS if lab != label]
    assert all(f"{lab} 2/2" in line for lab in others)


@pytest.mark.parametrize("step,bad", [("drc", {"errors": 1}), ("klayout", {"errors": 1}),
                                      ("lvs", {"ok": False, "summary": "x"})])
def test_a_failing_macro_step_is_named(run, step, bad):
    _write(os.path.join(macro.OUT, f"{macro.NAME(8)}.{step}.json"), bad, T0)
    line, first = V.verdict(NAMES, T0, [8], now=T0)
    assert first.startswith(f"macro kompa_macro8 {step}: failed") and "macros 0/1" in line


def test_a_removed_result_fails(run):
    os.remove(flow.result_path("abut", "inv_1"))
    assert V.verdict(NAMES, T0, [8], now=T0)[1].startswith("abutment inv_1: no result")
    os.remove(os.path.join(macro.OUT, f"{macro.NAME(8)}.lvs.json"))
    assert V.verdict(["nand2_1"], T0, [8], now=T0)[1].startswith("macro kompa_macro8 lvs: no result")
    assert V.verdict(NAMES, T0, [], now=T0)[1].startswith("abutment inv_1")


def test_a_garbled_result_fails(run):
    _write(flow.result_path("drc", "inv_1"), '{"errors": 0,', T0)
    assert V.verdict(NAMES, T0, [8], now=T0)[1].startswith("Magic DRC inv_1: unreadable result")


def test_cells_without_a_vector_bench_are_said_not_counted(run):
    _write(flow.result_path("sim", "nand2_1"), {"fails": [], "passed": 0, "total": 0, "note": "seq: own bench"}, T0)
    line, first = V.verdict(NAMES, T0, [8], now=T0)
    assert first is None and "extracted vectors 1/1 (1 cells without a vector bench here: 1 seq: own bench)" in line


def test_the_command_ends_with_the_failing_line_and_exit_1(run):
    _write(flow.result_path("lvs", "inv_1"), {"ok": False, "summary": "Netlists do not match."}, T0 + 5)
    env = dict(os.environ, PYTHONPATH=os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
    p = subprocess.run([sys.executable, "-m", "kompa.signoff.verdict", "--since", str(T0), "--cell", "inv_1",
                        "--no-macro"], capture_output=True, text=True, env=env)
    assert p.returncode == 1, p.stderr
    assert p.stdout.startswith("make: 1 cells built; Magic DRC 1/1, KLayout deck 1/1, LVS 0/1")
    assert p.stderr.strip().splitlines()[-1] == "make: FAIL LVS inv_1: failed (build/results/lvs/inv_1.json)"
    p = subprocess.run([sys.executable, "-m", "kompa.signoff.verdict", "--since", "yesterday"],
                       capture_output=True, text=True, env=env)
    assert p.returncode == 2 and "Traceback" not in p.stderr and len(p.stderr.strip().splitlines()) == 1


def test_make_ends_with_the_verdict():
    """`make -n` (no CELL): the closing line comes after the macro, with make's start time."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    root = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
    out = subprocess.run(["make", "-n", "all"], cwd=root, env=env, capture_output=True, text=True).stdout.splitlines()
    steps = [ln for ln in out if " -m kompa" in ln]
    assert "-m kompa all -j" in steps[0] and "-m kompa.macro all" in steps[-2]
    assert "-m kompa.signoff.verdict --since" in steps[-1] and "--no-macro" not in steps[-1]
    out = subprocess.run(["make", "-n", "all", "CELL=inv_1"], cwd=root, env=env, capture_output=True,
                         text=True).stdout
    assert "kompa.macro all" not in out and "--no-macro" in out
