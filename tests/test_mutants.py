"""tests/mutants.py (`make mutants`) on a small repository of its own in tmp_path: a site the tests kill
is "killed", one they do not kill is "survived" (exit 0 both), and a site that cannot run fails with
one line and leaves no report: find missing, find twice, a garbled toml, a test that fails unchanged."""
import os
import subprocess
import sys

import pytest

RUNNER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "mutants.py")

MODULE = '''def top(vals):
    return max(vals)


def low(vals):
    return min(vals) + min([0])
'''
TESTS = '''from pkg import m


def test_top_unequal():
    assert m.top([1, 3, 2]) == 3


def test_top_equal():
    assert m.top([2, 2]) == 2


def test_low():
    assert m.low([4, 1]) == 1
'''


def site(name, find, swap, tests, file="pkg/m.py"):
    t = ", ".join(f'"{x}"' for x in tests)
    return f'[[site]]\nname = "{name}"\nfile = "{file}"\nfind = "{find}"\nswap = "{swap}"\ntests = [{t}]\n'


def repo(tmp_path, toml, tests=TESTS):
    r = tmp_path / "repo"
    (r / "pkg").mkdir(parents=True)
    (r / "tests" / "mutants").mkdir(parents=True)
    (r / "pkg" / "__init__.py").write_text("")
    (r / "pkg" / "m.py").write_text(MODULE)
    (r / "tests" / "test_m.py").write_text(tests)
    (r / "tests" / "mutants" / "a.toml").write_text(toml)
    (r / ".gitignore").write_text("build/\n__pycache__/\n")
    env = dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@localhost", GIT_COMMITTER_NAME="t",
               GIT_COMMITTER_EMAIL="t@localhost")
    for args in (["init", "-q"], ["add", "-A"], ["commit", "-q", "--no-gpg-sign", "-m", "x"]):
        subprocess.run(["git", *args], cwd=r, check=True, env=env, capture_output=True)
    return r


def run(r, *extra):
    p = subprocess.run([sys.executable, RUNNER, "--root", str(r), *extra], capture_output=True, text=True)
    out = r / "reports" / "mutants.md"
    return p, (out.read_text() if out.exists() else None)


def test_killed_and_survived(tmp_path):
    r = repo(tmp_path, site("top killed", "max(vals)", "min(vals)", ["tests/test_m.py::test_top_unequal"])
             + site("top survived", "max(vals)", "min(vals)", ["tests/test_m.py::test_top_equal"]), )
    p, rep = run(r, "-j", "2")
    assert p.returncode == 0, p.stderr
    assert "| top killed | pkg/m.py | `max(vals)` -> `min(vals)` | killed | 1 failed |" in rep
    assert "| top survived | pkg/m.py | `max(vals)` -> `min(vals)` | survived | 1 passed |" in rep
    assert "- sites: 2\n- killed: 1\n- survived: 1\n" in rep
    assert "Survivors: top survived." in rep
    assert "of 2: top killed: killed" in p.stderr and "of 2: top survived: survived" in p.stderr
    assert (r / "pkg" / "m.py").read_text() == MODULE            # the swap is made on the copy only


@pytest.mark.parametrize("toml,msg", [
    (site("absent", "max(nothing)", "min(nothing)", ["tests/test_m.py"]),
     "site 'absent': pkg/m.py: find 'max(nothing)' occurs 0 times, not once"),
    (site("twice", "min(", "max(", ["tests/test_m.py"]),
     "site 'twice': pkg/m.py: find 'min(' occurs 2 times, not once"),
    (site("untracked", "max(", "min(", ["tests/test_m.py"], file="pkg/none.py"),
     "site 'untracked': pkg/none.py is not a tracked file"),
    ('[[site]]\nname = "garbled"\nfile = "pkg/m.py\n', "a.toml: "),
    ('[[site]]\nname = "no tests"\nfile = "pkg/m.py"\nfind = "max(vals)"\nswap = "min(vals)"\n', "no tests"),
    (site("same", "max(vals)", "min(vals)", ["tests/test_m.py"]) + site("same", "min(vals)", "max(vals)",
                                                                        ["tests/test_m.py"]), "name used twice"),
    (site("no such test", "max(vals)", "min(vals)", ["tests/test_m.py::test_none"]), "pytest exit 4"),
])
def test_a_site_that_cannot_run_fails_with_one_line(tmp_path, toml, msg):
    p, rep = run(repo(tmp_path, toml))
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert lines[-1].startswith("mutants: error: ") and msg in lines[-1], p.stderr
    assert "Traceback" not in p.stderr
    assert rep is None                                           # no report, not half a report


def test_a_test_failing_on_the_unchanged_tree_stops_the_run(tmp_path):
    r = repo(tmp_path, site("top", "max(vals)", "min(vals)", ["tests/test_m.py::test_top_unequal"]),
             tests=TESTS.replace("== 3", "== 4"))
    p, rep = run(r)
    assert p.returncode == 2 and "fail on the unchanged tree (pytest exit 1: 1 failed)" in p.stderr
    assert rep is None


def test_a_collection_error_on_the_mutant_fails(tmp_path):
    r = repo(tmp_path, site("syntax", "return max(vals)", "return max(vals", ["tests/test_m.py::test_top_unequal"]))
    p, rep = run(r)
    assert p.returncode == 2 and "site 'syntax': pytest exit " in p.stderr
    assert rep is None


def test_comparison_signs_give_distinct_folder_names(tmp_path):
    """'a <= target' and 'a >= target' (two sites of tests/mutants/signoff.toml) must not share a folder."""
    toml = site("a <= b", "max(vals)", "min(vals)", ["tests/test_m.py::test_top_unequal"]) + "\n" + \
        site("a >= b", "max(vals)", "min(vals)", ["tests/test_m.py::test_top_unequal"])
    p, report = run(repo(tmp_path, toml))
    assert p.returncode == 0, p.stderr[-300:]
    assert report.count("killed") >= 2
