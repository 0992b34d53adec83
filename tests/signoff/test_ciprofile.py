"""reports/ci_profile.md (kompa/signoff/ciprofile.py): the suite's CPU and wall seconds per test, as
tests/conftest.py records them, grouped by phase; a missing or garbled profile is one line, not a pass."""
import json

import pytest

from kompa.errors import KompaError
from kompa.signoff import ciprofile as P

LIB = "tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner"
DATA = {"cores": 2, "session": {"layouts": [100.0, 60.0]},
        "tests": {"tests/bench/test_dynamic.py::test_a": [150.0, 90.0],        # holds the layouts too
                  LIB: [4000.0, 2100.0],
                  "tests/char/test_char.py::test_small": [10.0, 6.0],
                  "tests/signoff/test_libcheck.py::test_x": [700.0, 380.0],
                  "tests/test_nokit.py::test_y": [5.0, 5.0]}}


def test_phases_of_the_suite():
    assert P.phase_of(LIB).startswith("characterization: make lib-check")
    assert P.phase_of("tests/char/test_char.py::test_small").startswith("characterization: other")
    assert P.phase_of("tests/signoff/test_libcheck_comb.py::t[a]").startswith("Liberty check")
    assert P.phase_of("tests/check/test_foundation.py::test_cell_drc[inv_1]").startswith("Magic DRC")
    assert P.phase_of("tests/test_makefile.py::t") == "tools, rules and reports"
    assert P.phase_of("elsewhere.py::t") == "other"


def test_by_phase_sums_and_takes_the_layouts_out_of_the_first_test():
    rows = {p: (n, c, w) for p, n, c, w in P.by_phase(DATA)}
    assert rows[P.LAYOUTS] == (0, 100.0, 60.0)
    assert rows[P.phase_of("tests/bench/test_dynamic.py::test_a")] == (1, 50.0, 30.0)
    assert rows[P.phase_of(LIB)] == (1, 4000.0, 2100.0)
    assert [r[0] for r in P.by_phase(DATA)][0] == P.phase_of(LIB)        # the largest CPU first


@pytest.mark.parametrize("first,second", [(10.0, 20.0), (20.0, 10.0)])
def test_the_largest_phase_comes_first_in_either_order(first, second):
    data = {"tests": {"tests/macro/test_macro.py::a": [first, 1.0], "tests/views/test_views.py::b": [second, 1.0]}}
    order = [r[2] for r in P.by_phase(data)]
    assert order == [20.0, 10.0]


def test_a_section_and_the_report_keep_the_other_runs(tmp_path):
    prof = tmp_path / "p.json"
    prof.write_text(json.dumps(DATA))
    rep = tmp_path / "r.md"
    P.write(str(prof), "aaaaaaa", "0,1", "2026-12-17", 3000, "1200 passed", str(rep))
    P.write(str(prof), "bbbbbbb", "0,1", "2026-12-18", 2400, "1200 passed", str(rep))
    P.write(str(prof), "aaaaaaa", "0,1", "2026-12-19", 2000, "1200 passed", str(rep))
    text = rep.read_text()
    assert text.count("## aaaaaaa, taskset -c 0,1") == 1 and "2026-12-19" in text and "2026-12-17" not in text
    assert text.index("## aaaaaaa") < text.index("## bbbbbbb")
    assert "| characterization: make lib-check (every cell, three corners, from scratch) | 1 | 4000 | 2100 |" in text
    assert "4865 CPU s" in text and f"| {LIB} | 4000 | 2100 |" in text


def test_a_missing_or_garbled_profile_is_one_line(tmp_path):
    with pytest.raises(KompaError, match="no profile"):
        P.load(str(tmp_path / "none.json"))
    bad = tmp_path / "bad.json"
    for text in ("{", json.dumps({"tests": {}}), json.dumps({"tests": {"a": [1]}}), json.dumps({"x": 1})):
        bad.write_text(text)
        with pytest.raises(KompaError, match="not a profile"):
            P.load(str(bad))


@pytest.mark.parametrize("first,second", [(10.0, 20.0), (20.0, 10.0)])
def test_the_test_with_most_cpu_is_listed_first_in_either_order(first, second):
    data = {"tests": {"tests/macro/test_macro.py::a": [first, 1.0], "tests/views/test_views.py::b": [second, 1.0]}}
    text = P.section(data, "aaaaaaa", "0", "2026-12-18", 60, "2 passed", top=1)
    slow = "tests/macro/test_macro.py::a" if first > second else "tests/views/test_views.py::b"
    fast = "tests/views/test_views.py::b" if first > second else "tests/macro/test_macro.py::a"
    assert f"| {slow} | 20 | 1 |" in text and f"| {fast} |" not in text
