"""Dynamic cells: invariants on extracted netlists, the sizing sample.

The benches are kompa/bench/dynamic.py (the same code as `make dynamic`; the three layout faults, each a
patch applied to a copy of the tree: tests/faults/test_faults.py, `make faults`); DRC, LVS and
abutment of these cells are in tests/test_foundation.py with every other cell.  The heavy parts run
once per module, in parallel (at most 3 ngspice/magic processes), and the tests read the results.
"""
import json
import os
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from kompa import cells
from kompa.bench import dynamic as B
from kompa.cells import dynamic as D

JOBS = min(3, len(os.sched_getaffinity(0)))
TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def res():
    """Every bench the tests check, run once on JOBS tool slots."""
    B.set_jobs(JOBS)
    ck = B.lib_dut("ckdly_1")
    jobs = {}
    for n in B.CP_CELLS + B.DOMINO_CELLS:
        jobs[("glitch", n)] = lambda n=n: B.glitch_one(n, TT)
    for n in B.CP_CELLS:
        jobs[("hold", n)] = lambda n=n: B.hold_one(B.lib_dut(n), ck)
        jobs[("sleep", n)] = lambda n=n: B.sleep_one(n, corners=(TT, B.HOLD_CORNER))
    for n in ("cmpbit_1", "dbuf_1", "dor8_1", "dor8_cp", "dor16_cp"):
        # a sample of the vectors (every one-hot / one-cold, all-zero, all-one, 8 random);
        # the whole truth table runs in `make dynamic` (reports/dynamic.md)
        jobs[("function", n)] = lambda n=n: B.function_one(n, TT, quick=True)
    jobs[("ckdly", "ckdly_1")] = B.ckdly_one
    jobs[("sizing", "dor8_cp")] = lambda: B.cp_metrics(B.lib_dut("dor8_cp"), ck, TT)
    # enough threads that every bench can wait for a tool slot; the slots cap the processes
    with ThreadPoolExecutor(max_workers=len(jobs)) as ex:
        futs = {k: ex.submit(fn) for k, fn in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def test_pins_and_kinds():
    pins = {"cmpbit_1": ["A", "AN", "B", "BN", "Z"], "dbuf_1": ["A", "CLK", "X"],
            "dor8_1": [f"A{k}" for k in range(8)] + ["CLK", "X"],
            "dor8_cp": [f"A{k}" for k in range(8)] + ["CLK", "CLKd", "SLEEP", "X"],
            "dor16_cp": [f"A{k}" for k in range(16)] + ["CLK", "CLKd", "SLEEP", "X"],
            "ckdly_1": ["CLK", "CLKd"]}
    for n, p in pins.items():
        spec = cells.get(n)
        assert spec.pins == p and spec.kind == "clocked", n
    for n in B.CP_CELLS:
        spec = cells.get(n)
        assert (spec.clock, spec.clock_delayed, spec.sleep, spec.dynamic_nodes) == ("CLK", "CLKd", "SLEEP", ["dn"])


def test_devices_are_kit_devices():
    """Pull-ups and keepers pfet_01v8_hvt; every nfet nfet_01v8 at L = 0.18."""
    for n in B.DYN_CELLS:
        for d in cells.get(n).devices():
            assert d.model in ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__nfet_01v8")
            if d.kind == "n":
                assert d.l == 0.18


@pytest.mark.parametrize("name", B.CP_CELLS)
def test_no_glitch(res, name):
    r = res[("glitch", name)]
    assert r["pass"], r["summary"]
    assert [s["state"] for s in r["states"]] == ["all high", "one high", "all low"]
    assert all(s["window_cycles"] >= 20 for s in r["states"])


def test_standard_domino_shows_the_precharge_pulse(res):
    """The reference: dbuf_1 with its input held high drops X in every precharge phase."""
    hi = res[("glitch", "dbuf_1")]["states"][0]
    assert hi["state"] == "high" and hi["cycles_out_of_band"] >= 20 and hi["max_dev_frac"] > 0.9
    assert res[("glitch", "dor8_1")]["states"][1]["cycles_out_of_band"] >= 20      # one high


@pytest.mark.parametrize("name", B.CP_CELLS)
def test_hold_droop(res, name):
    r = res[("hold", name)]
    assert r["corner"] == B.HOLD_CORNER and r["hold_ns"] >= 1000 and r["pulses"] >= 100
    assert r["pass"], r["summary"]


@pytest.mark.parametrize("name", B.CP_CELLS)
def test_sleep_holds_dn_at_a_rail(res, name):
    r = res[("sleep", name)]
    assert len(r["rows"]) == 8 and r["pass"], r["summary"]


@pytest.mark.parametrize("name", ["cmpbit_1", "dbuf_1", "dor8_1", "dor8_cp", "dor16_cp"])
def test_function(res, name):
    r = res[("function", name)]
    assert r["pass"], r["fails"][:5]
    assert r["vectors"] == len(B.function_vectors(cells.get(name), quick=True))


@pytest.mark.parametrize("name", ["cmpbit_1", "dbuf_1", "dor8_1", "dor8_cp", "dor16_cp"])
def test_function_report_covers_the_full_vector_set(name):
    """reports/dynamic.md (make dynamic) holds the whole vector set, passing, at every corner."""
    text = open(os.path.join("reports", "dynamic.md")).read()
    rows = re.findall(rf"^\| {name} \| (\S+) \| (\d+) \| (\d+)/(\d+) \| (\w+) \|$", text, re.M)
    assert {r[0] for r in rows} == set(B.SIZING_CORNERS), rows
    full = len(B.function_vectors(cells.get(name)))
    for corner, cycles, good, total, verdict in rows:
        assert int(cycles) == full and good == total and verdict == "PASS", (corner, cycles, good, total, verdict)


def test_ckdly(res):
    r = res[("ckdly", "ckdly_1")]
    assert r["pass"], r["summary"]


def test_sizing_sample_matches_the_committed_report(res):
    """Re-measure the chosen dor8_cp at tt and compare with reports/sizing_cp.json."""
    rep = json.load(open(os.path.join("reports", "sizing_cp.json")))
    assert rep["choice"]["dor8_cp"] == D.CP_SIZES["dor8_cp"]
    assert rep["choice"]["dor16_cp"] == D.CP_SIZES["dor16_cp"]
    old, new = rep["confirm"]["dor8_cp"][TT], res[("sizing", "dor8_cp")]
    for k in ("t_eval_ps", "t_pre_ps", "td_ps", "e_toggle_fj", "e_hi_fj"):
        assert abs(new[k] - old[k]) <= 0.02 * abs(old[k]), (k, old[k], new[k])
    assert new["td_min_ps"] == old["td_min_ps"] and new["pre_ok"]


def test_bad_input_one_line():
    import subprocess
    import sys
    p = subprocess.run([sys.executable, "-m", "kompa.bench.dynamic", "glitch", "--cell", "inv_1"],
                       capture_output=True, text=True)
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and "not a dynamic cell" in p.stderr
    assert "Traceback" not in p.stderr
