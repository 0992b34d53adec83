"""make bench-ci (kompa/signoff/benchci.py): the speed figures measured by a target, never typed.
The parsing of .ci/run's output, the rows a passing and a failing run write, the report keeping
other rows, and targets.toml reading the committed report with the 60-minute limit on both sides."""
import re
import subprocess

import pytest

from kompa.errors import KompaError
from kompa.signoff import benchci as B
from kompa.signoff import unmet as U

PASSING = """\
........................................................................ [ 98%]
...........                                                              [100%]
============================= slowest 25 durations =============================
1790.52s call     tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner
402.11s setup    tests/signoff/test_signoff.py::test_magic_drc_between_taps[inv_1]
1017 passed, 3 warnings in 3080.12s (0:51:20)
== unmet figures (targets.toml -> reports/unmet.md) ==
| xor2_1 area ratio | <= 1.3 | 1.43 | reports/compare_hd.md |
== .ci/run: make test exit 0, 51 min 30 s ==
"""

FAILING = """\
...F.....                                                                [100%]
FAILED tests/verify/test_x.py::test_y - assert 2 == 1
1 failed, 1016 passed in 3001.00s (0:50:01)
== .ci/run: make test exit 2, 50 min 10 s ==
"""


def test_parse_a_passing_run():
    p = B.parse_log(PASSING)
    assert p == {"passed": 1017, "failed": 0, "errors": 0}


def test_parse_a_failing_run_and_one_without_pytest():
    p = B.parse_log(FAILING)
    assert p["passed"] == 1016 and p["failed"] == 1
    assert B.parse_log("make: *** [Makefile:45: test] Error 2\n")["passed"] is None


def _report(rows, tmp_path):
    path = tmp_path / "bench_ci.md"
    path.write_text(B.merge_report("", rows))
    return str(path)


def _target(report, cores="0,1"):
    return {"figure": "ci", "report": report, "max": 60, "row": B.figure_names(cores)["ci"], "column": "value"}


def test_a_passing_run_writes_its_minutes(tmp_path):
    rows = B.rows_of("0,1", "abc1234", "2026-12-17", 51.4 * 60, 3000, 0, B.parse_log(PASSING))
    rec = tmp_path / "lib_check_cpu.json"
    rec.write_text('{"ngspice_cpu_s": 3991, "cell_corners": 261, "wall_s": 2500.4, "cores": 2}')
    rows.update(B.lib_cpu_rows("0,1", "abc1234", "2026-12-17", "1017 passed", str(rec)))
    rep = _report(rows, tmp_path)
    assert U.measured(_target(rep))[0] == 51.4
    lib = {**_target(rep), "row": B.figure_names("0,1")["lib"], "max": 900}
    assert U.measured(lib)[0] == 1996                 # 3991 CPU s / 2 cores
    assert U.measured({**lib, "row": B.figure_names("0,1")["cell"]})[0] == 15.3


def _git(repo, *args):
    subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *args], cwd=repo, check=True,
                   capture_output=True)
    if args[0] != "commit":
        return None
    return subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=repo, check=True, capture_output=True,
                          text=True).stdout.strip()


@pytest.fixture
def repo(tmp_path, monkeypatch):
    """A git project with three commits: kompa/ changed (first), kompa/ changed (second), reports/
    only (third); the run folder is the project's root, as for `make unmet`."""
    monkeypatch.chdir(tmp_path)
    _git(tmp_path, "init", "-q")
    (tmp_path / "kompa").mkdir()
    (tmp_path / "reports").mkdir()
    hashes = {}
    for k, (path, text) in enumerate([("kompa/a.py", "1"), ("kompa/a.py", "2"), ("reports/x.md", "r")]):
        (tmp_path / path).write_text(text)
        _git(tmp_path, "add", "-A")
        hashes[("first", "second", "third")[k]] = _git(tmp_path, "commit", "-q", "-m", f"c{k}")
    return hashes


def _run_target(report, cores="0,1"):
    return {**_target(report, cores), "commit_column": "commit", "result_column": "result", "measures": ["kompa"]}


@pytest.mark.parametrize("log,rc", [(FAILING, 2), (PASSING, 1), ("no pytest line\n", 2)])
def test_a_failing_run_writes_its_time_and_is_unmet(repo, tmp_path, log, rc):
    """A run that failed (pytest failures, a non-zero exit after a green pytest, no pytest at all)
    writes its time and result; the figure is unmet as "<value>, <commit>, failed run", however
    small the time, and never met by an older passing number."""
    rows = B.rows_of("0,1", repo["second"], "2026-12-17", 10 * 60, 100, rc, B.parse_log(log))
    assert rows[B.figure_names("0,1")["ci"]][2] == "10.0" and rows[B.figure_names("0,1")["ci"]][6].startswith("failed")
    rep = _report(rows, tmp_path)
    assert U.measured(_run_target(rep)) == (None, f"10.0, {repo['second']}, failed run")
    assert [r[0] for r in U.unmet([_run_target(rep)])] == ["ci"]


def test_a_run_of_the_last_change_is_read_and_an_older_one_is_not(repo, tmp_path):
    """The commit that made the last change to what the figure measures, or a later one that changed
    only reports, is current; the commit before that change is 'not measured since' it."""
    for commit in (repo["second"], repo["third"]):
        rep = _report(B.rows_of("0,1", commit, "d", 30 * 60, 100, 0, B.parse_log(PASSING)), tmp_path)
        assert U.measured(_run_target(rep)) == (30.0, "30.0")
    rep = _report(B.rows_of("0,1", repo["first"], "d", 30 * 60, 100, 0, B.parse_log(PASSING)), tmp_path)
    assert U.measured(_run_target(rep)) == (None, f"30.0, {repo['first']}, not measured since {repo['second']}")


def test_a_garbled_or_unknown_commit_is_not_read(repo, tmp_path):
    rows = B.rows_of("0,1", "not-a-hash", "d", 30 * 60, 100, 0, B.parse_log(PASSING))
    assert U.measured(_run_target(_report(rows, tmp_path)))[0] is None
    rows = B.rows_of("0,1", "abcdef1", "d", 30 * 60, 100, 0, B.parse_log(PASSING))
    with pytest.raises(KompaError, match="merge-base"):
        U.measured(_run_target(_report(rows, tmp_path)))


def test_without_history_the_figure_cannot_be_read(tmp_path, monkeypatch):
    """Outside a git checkout the check cannot run: one line, never a pass."""
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    rows = B.rows_of("0,1", "abcdef1", "d", 30 * 60, 100, 0, B.parse_log(PASSING))
    with pytest.raises(KompaError, match="git log"):
        U.measured(_run_target(_report(rows, tmp_path)))


def test_a_run_target_without_its_columns_is_refused(tmp_path):
    (tmp_path / "t.toml").write_text('[[target]]\nfigure = "x"\nreport = "r"\nmax = 1\nrows = ["a"]\n'
                                     'column = "value"\ncommit_column = "commit"\n')
    with pytest.raises(KompaError, match="measured on a commit"):
        U.load(str(tmp_path / "t.toml"))


@pytest.mark.parametrize("minutes,met", [(60.0, True), (60.1, False), (59.9, True)])
def test_the_60_minute_limit_on_both_sides(tmp_path, minutes, met):
    rows = B.rows_of("0,1", "abc1234", "2026-12-17", minutes * 60, 100, 0, B.parse_log(PASSING))
    rep = _report(rows, tmp_path)
    assert (U.unmet([_target(rep)]) == []) is met


def test_a_run_rewrites_only_its_own_rows(tmp_path):
    two = B.rows_of("0,1", "aaaaaaa", "2026-12-16", 50 * 60, 100, 0, B.parse_log(PASSING))
    four = B.rows_of("0-3", "bbbbbbb", "2026-12-16", 30 * 60, 100, 0, B.parse_log(PASSING))
    text = B.merge_report(B.merge_report("", two), four)
    again = B.rows_of("0,1", "ccccccc", "2026-12-17", 55 * 60, 100, 0, B.parse_log(PASSING))
    text = B.merge_report(text, again)
    assert "bbbbbbb" in text and "aaaaaaa" not in text and "ccccccc" in text
    assert len([ln for ln in text.splitlines() if re.match(r"\| \.ci/run", ln)]) == 2


def test_bad_cores_are_refused_with_one_line():
    with pytest.raises(KompaError, match="CORES='0;rm'"):
        B._cores("0;rm")
    assert B._cores("0,1") == "0,1" and B._cores("2-7") == "2-7"



def test_the_committed_targets_read_the_measured_report():
    """The two speed rows of targets.toml read reports/bench_ci.md (written by make bench-ci)."""
    speed = [t for t in U.load() if t["report"] == B.REPORT]
    assert sorted(set(t["row"] for t in speed)) == sorted(B.figure_names("0,1").values())
    assert sorted(t["max"] for t in speed) == [6, 40, 60, 900]
    for t in speed:
        assert (t["commit_column"], t["result_column"]) == ("commit", "result")
        assert {"kompa", "tests", "Makefile", ".ci"} <= set(t["measures"])


MAKE_OK = """[12/12] kompa_macro32 lvs
kompa_macro32 lvs: Final result: Circuits match uniquely.
make: 87 cells built; Magic DRC 87/87, KLayout deck 87/87, LVS 87/87, extracted vectors 67/67, abutment 87/87; macros 3/3 (kompa_macro8, kompa_macro16, kompa_macro32: drc, klayout, lvs); 9 min 12 s
"""


def test_a_make_run_writes_its_minutes_and_counts():
    row = B.make_rows("0,1", "abc1234", "d", 552, 1100, 0, MAKE_OK)[B.make_figure("0,1")]
    assert row[2] == "9.2" and row[6] == "passed: 87 cells, macros 3/3"


@pytest.mark.parametrize("rc,text", [(2, MAKE_OK + "make: FAIL LVS inv_1: failed\n"), (2, "kompa: FAIL DRC x_1: 1 errors\n"),
                                     (0, "no closing line\n"), (0, "")])
def test_a_failed_or_unfinished_make_is_written_as_failed(rc, text):
    row = B.make_rows("0-7", "abc1234", "d", 100, 100, rc, text)[B.make_figure("0-7")]
    assert row[6].startswith(f"failed (exit {rc}; last line: ")
    assert row[2] == "1.7"


@pytest.mark.parametrize("cores,n,per_core", [("0,1", 2, "1996"), ("2-7", 6, "665"), ("0,2-4", 4, "998")])
def test_the_cpu_per_cell_and_corner_and_per_core_rows(tmp_path, cores, n, per_core):
    rec = tmp_path / "lib_check_cpu.json"
    rec.write_text('{"ngspice_cpu_s": 3991, "cell_corners": 261, "wall_s": 2500, "cores": %d}' % n)
    rows = B.lib_cpu_rows(cores, "abc1234", "d", "1200 passed", str(rec))
    row = rows[B.figure_names(cores)["cell"]]
    assert row[2] == "15.3" and row[5] == "3991" and row[6] == "1200 passed"
    assert rows[B.figure_names(cores)["lib"]][2] == per_core and "2500 s in the background" in rows[B.figure_names(cores)["lib"]][7]
    for bad in ("", "{", '{"ngspice_cpu_s": 10}', '{"ngspice_cpu_s": 10, "cell_corners": 0, "wall_s": 1, "cores": 2}',
                '{"ngspice_cpu_s": 10, "cell_corners": 5, "wall_s": 1}', '{"ngspice_cpu_s": 10, "cell_corners": 5, "wall_s": 1, "cores": 0}'):
        rec.write_text(bad)
        rows = B.lib_cpu_rows(cores, "abc1234", "d", "r", str(rec))
        assert {r[2] for r in rows.values()} == {"not run"}
    assert B.lib_cpu_rows(cores, "a", "d", "r", str(tmp_path / "none"))[B.figure_names(cores)["cell"]][2] == "not run"


def test_a_passing_run_without_a_value_is_unmet(repo, tmp_path):
    rec = tmp_path / "none.json"
    rows = B.lib_cpu_rows("0,1", repo["second"], "d", "1200 passed", str(rec))
    rep = _report(rows, tmp_path)
    t = {**_run_target(rep), "row": B.figure_names("0,1")["cell"], "max": 6}
    assert U.measured(t) == (None, f"not run, {repo['second']}, no value")
