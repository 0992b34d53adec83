"""reports/ci_profile.md: where the time of `.ci/run` goes, by phase, measured in the run itself.

tests/conftest.py records, for every test of a suite run, the CPU seconds (user + system of the pytest
process and of the tools and `python -m kompa ...` processes it waited for) and the wall seconds of its
setup, call and teardown (a module fixture's work counts in the test that first needs it), and the
routing of the layouts at the session's start alone; it writes them to build/ci_profile.json.
`make bench-ci` reads that file from its clean clone and writes one section of this report per commit and
core set (a run replaces its own section and keeps the others: the profile before and after a change).

A phase is a group of test files (PHASES, the first pattern that matches a test's node id), named by the
work its tests do; a file that does several kinds of work is in the phase of its heaviest."""
import fnmatch
import json
import os
import re

from kompa.draw.layout import write_atomic
from kompa.errors import KompaError

REPORT = os.path.join("reports", "ci_profile.md")
# (phase, node id patterns), first match wins
PHASES = [
    ("characterization: make lib-check (every cell, three corners, from scratch)",
     ["tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner"]),
    ("characterization: other tests of the characterizer", ["tests/char/*", "tests/cells/test_tristate.py::test_committed*"]),
    ("Liberty check (the check's own decks, tt and ss)", ["tests/signoff/test_libcheck*"]),
    ("sign-off: KLayout deck per cell, abutment array, vectors at tt and ss, ties, wells, dynamic function",
     ["tests/signoff/test_signoff.py*"]),
    ("damage campaign", ["tests/signoff/test_damage.py*"]),
    ("layout faults: patches applied to copies of the tree, each cell built and checked there", ["tests/faults/*"]),
    ("Magic DRC, LVS, abutment of every pair", ["tests/check/*"]),
    ("layouts: router, rows, pin access, determinism", ["tests/draw/*", "tests/pnr/*"]),
    ("vector, dynamic, sequential and comparison benches", ["tests/bench/*", "tests/cells/*"]),
    ("views: LEF, Verilog, CDL, Liberty readers, datasheets", ["tests/views/*"]),
    ("blocks: Yosys, OpenROAD, ORFS, the macro block", ["tests/blocks/*"]),
    ("macro", ["tests/macro/*"]),
    ("tools, rules and reports", ["tests/*"]),
]
LAYOUTS = "layouts routed at the session's start (all cores)"


def phase_of(nodeid):
    for name, pats in PHASES:
        if any(fnmatch.fnmatchcase(nodeid, p) for p in pats):
            return name
    return "other"


def load(path):
    """The profile a suite run wrote; KompaError (one line) when it is missing or garbled."""
    try:
        with open(path) as f:
            data = json.load(f)
        tests = data["tests"]
        if not (isinstance(tests, dict) and tests and all(
                isinstance(k, str) and len(v) == 2 and all(isinstance(x, (int, float)) for x in v)
                for k, v in tests.items())):
            raise ValueError("not a profile")
        return data
    except FileNotFoundError:
        raise KompaError(f"{path}: no profile (the suite did not run to its end)")
    except (OSError, ValueError, KeyError, TypeError):
        raise KompaError(f"{path}: not a profile written by tests/conftest.py")


def by_phase(data):
    """[(phase, tests, CPU s, wall s)], the largest CPU first; the session's layout routing on a row
    of its own (taken out of the first test, which holds it)."""
    rows = {}
    for nodeid, (cpu, wall) in data["tests"].items():
        r = rows.setdefault(phase_of(nodeid), [0, 0.0, 0.0])
        r[0] += 1
        r[1] += cpu
        r[2] += wall
    lay = data.get("session", {}).get("layouts")
    if lay:
        first = next(iter(data["tests"]))
        r = rows[phase_of(first)]
        r[1] -= lay[0]
        r[2] -= lay[1]
        rows[LAYOUTS] = [0, lay[0], lay[1]]
    return sorted(((k, v[0], v[1], v[2]) for k, v in rows.items()), key=lambda r: (-r[2], r[0]))


def section(data, commit, cores, date, wall_s, result, top=12):
    phases = by_phase(data)
    total_cpu = sum(r[2] for r in phases)
    total_wall = sum(r[3] for r in phases)
    L = [f"## {commit}, taskset -c {cores}, {date}",
         "",
         f".ci/run {wall_s / 60:.1f} min ({result}); the tests: {total_wall:.0f} wall s, {total_cpu:.0f} CPU s "
         f"(CPU / wall {total_cpu / max(total_wall, 1e-9):.2f} on {data.get('cores', '?')} cores).",
         "",
         "| phase | tests | CPU s | wall s | share of CPU |", "|---|---|---|---|---|"]
    L += [f"| {p} | {n} | {c:.0f} | {w:.0f} | {100 * c / max(total_cpu, 1e-9):.1f} % |" for p, n, c, w in phases]
    L += ["", f"The {top} tests with the most CPU seconds:", "", "| test | CPU s | wall s |", "|---|---|---|"]
    for nodeid, (c, w) in sorted(data["tests"].items(), key=lambda kv: -kv[1][0])[:top]:
        L.append(f"| {nodeid.replace('|', '/')} | {c:.0f} | {w:.0f} |")
    return "\n".join(L) + "\n"


TITLE = """# CI profile: where `.ci/run`'s time goes

Written by `make bench-ci` (kompa/signoff/ciprofile.py) from build/ci_profile.json, which tests/conftest.py
writes in the measured run: CPU seconds (user + system of pytest and of every tool and kompa process it
waited for) and wall seconds of each test, grouped by phase (ciprofile.PHASES: groups of test files). One
section per commit and core set, newest first; a run replaces its own section.
"""


def merge(old_text, commit, cores, text):
    """The report with the section of (commit, cores) replaced by text, the others kept, newest first."""
    parts = re.split(r"(?m)^(?=## )", old_text or "")
    keep = [p for p in parts[1:] if not p.startswith(f"## {commit}, taskset -c {cores}, ")]
    return TITLE + "\n" + text + "".join("\n" + p.rstrip("\n") + "\n" for p in keep)


def write(profile_path, commit, cores, date, wall_s, result, report=REPORT):
    data = load(profile_path)
    old = open(report).read() if os.path.exists(report) else ""
    write_atomic(report, merge(old, commit, cores, section(data, commit, cores, date, wall_s, result)))
    return report
