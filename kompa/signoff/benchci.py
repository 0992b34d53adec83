"""make bench-ci: the speed figures of the project measured, never typed.

`.ci/run` on a clean clone of the committed HEAD, pinned to CORES (default 0,1: the 2-core figure of the
brief) with CI=true, an empty HOME (a fresh temporary folder) and no standard input, as CI runs it.
From that one run it takes:

  - the wall time of .ci/run (the brief: within 60 minutes on 2 cores) and its CPU seconds (user +
    system of the whole process tree);
  - the pytest closing line (passed / failed counts) and .ci/run's exit status;
  - from the record the lib-check test writes (build/lib_check_cpu.json): the ngspice CPU seconds of
    every cell at the three committed corners characterized from scratch and compared byte for byte
    (the same job as `make lib-check` with J = the cores given; in the run it starts with the session
    and runs in the background of the other tests, tests/background.py), per cell and corner and per
    core (its time alone on those cores at best).

and writes their rows of reports/bench_ci.md (one row per figure and core set; the rows of other
figures or core sets are kept).  A failed run writes its time and "failed (exit N; counts)" as its
result: targets.toml names the commit and result columns, so reports/unmet.md lists the figure as
"<value>, <commit>, failed run", and a figure whose commit is older than the last change to what it
measures as "not measured since <commit>" (kompa.signoff.unmet.provenance).

The run's profile (build/ci_profile.json of the clone, written by tests/conftest.py) goes by phase into
reports/ci_profile.md (kompa/signoff/ciprofile.py).

`--what make` measures a newcomer's first `make` the same way (clean clone, empty HOME, no CI variable):
its wall time, CPU seconds and closing line (kompa/signoff/verdict.py) -> one row per core set.

These are benchmarks: no test and no check passes or fails on a time.  The run's output goes to
build/bench_ci/ci.log; the clone to build/bench_ci/clone."""
import datetime
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

from kompa.draw.layout import write_atomic
from kompa.errors import KompaError

REPORT = os.path.join("reports", "bench_ci.md")
WORK = os.path.join("build", "bench_ci")
HEADER = ["figure", "cores", "value", "commit", "date", "CPU s", "result", "how"]
TITLE = """# Speed figures, measured by `make bench-ci`

Written by kompa/signoff/benchci.py (`make bench-ci [CORES=0,1]`): `.ci/run` on a clean clone of the
committed HEAD under `taskset -c CORES`, CI=true, an empty HOME. One row per figure and core set; a run
rewrites only its own rows. "value" is minutes for the .ci/run and make wall times, seconds for the
lib-check's CPU per core, CPU seconds per cell and corner. No check passes or fails on these numbers;
targets.toml compares them with the brief's figures.
"""


def figure_names(cores):
    return {"ci": f".ci/run wall time, taskset -c {cores}, minutes",
            "lib": f"make lib-check (the three committed corners from scratch) inside that run: its ngspice CPU seconds / "
                   f"the cores (its time alone on them at best), taskset -c {cores}, seconds",
            "cell": f"make lib: ngspice CPU seconds per cell and corner (the lib-check of that run), taskset -c {cores}"}


# written by the lib-check test (tests/char/test_char.py) in the measured clone: the ngspice CPU seconds
# characterize recorded and the number of cell-corners it characterized
LIB_CPU = os.path.join("build", "lib_check_cpu.json")


def lib_cpu_rows(cores, commit, date, result, path):
    """The rows of the lib-check in the run (tests/background.py: in the background of the other tests
    from the session's start): its ngspice CPU seconds per cell and corner, and per core of the run
    (its time alone on those cores at best, the cores as the test counted them); "not run" when the
    lib-check test left no record."""
    names = figure_names(cores)
    try:
        d = json.load(open(path))
        cpu, n = d["ngspice_cpu_s"], d["cores"]       # n: the cores the test process could run on
        per_cell = f"{cpu / d['cell_corners']:.1f}"
        per_core = f"{cpu / n:.0f}"
        how_cell = f"{cpu} ngspice CPU s / {d['cell_corners']} cell-corners, as characterize records them"
        how_core = (f"{cpu} ngspice CPU s / {n} cores; the run itself took {d['wall_s']:.0f} s in the background "
                    f"(nice 19) of the other tests, from the session's start")
    except (OSError, ValueError, KeyError, TypeError, ZeroDivisionError):
        per_cell = per_core = "not run"
        cpu = ""
        how_cell = how_core = "no record of the lib-check test (build/lib_check_cpu.json)"
    return {names["cell"]: [names["cell"], cores, per_cell, commit, date, f"{cpu}", result, how_cell],
            names["lib"]: [names["lib"], cores, per_core, commit, date, f"{cpu}", result, how_core]}


def make_figure(cores):
    return f"make (a newcomer's first: build and verify) on a clean clone, taskset -c {cores}, minutes"


VERDICT = re.compile(r"^make: (\d+) cells built; .*; macros (\d+)/(\d+) .*; \d+ min \d+ s$")


def make_rows(cores, commit, date, wall_s, cpu_s, rc, text):
    """The row of one `make` run: its wall time, CPU seconds and result (its closing line's counts)."""
    m = next((VERDICT.match(ln.strip()) for ln in reversed(text.splitlines()) if VERDICT.match(ln.strip())), None)
    if rc == 0 and m:
        result = f"passed: {m.group(1)} cells, macros {m.group(2)}/{m.group(3)}"
    else:
        last = next((ln.strip() for ln in reversed(text.splitlines()) if ln.strip()), "no output")
        result = f"failed (exit {rc}; last line: {last[:120]})"
    name = make_figure(cores)
    return {name: [name, cores, f"{wall_s / 60:.1f}", commit, date, f"{cpu_s:.0f}", result,
                   "make on a clean clone, empty HOME (its closing line: kompa/signoff/verdict.py)"]}


def parse_log(text):
    """{passed, failed, errors} from the output of .ci/run (pytest -q): the counts of pytest's closing line
    (passed None when there is none)."""
    out = {"passed": None, "failed": 0, "errors": 0}
    close = None
    for line in text.splitlines():
        s = line.strip().strip("=").strip()
        if re.match(r"^(\d+ (passed|failed|errors?|skipped|xfailed|xpassed|deselected|warnings?)(, )?)+ in [\d.]+s",
                    s):
            close = s
    if close:
        for n, kind in re.findall(r"(\d+) (passed|failed|errors?)", close):
            key = {"passed": "passed", "failed": "failed"}.get(kind, "errors")
            out[key] = int(n)
        if out["passed"] is None:
            out["passed"] = 0
    return out


def rows_of(cores, commit, date, wall_s, cpu_s, rc, parsed):
    """The report rows one run gives: {figure: [cells]}."""
    names = figure_names(cores)
    ok = rc == 0 and parsed["passed"] is not None and not parsed["failed"] and not parsed["errors"]
    result = (f"{parsed['passed']} passed" if ok else
              f"failed (exit {rc}; {parsed['passed']} passed, {parsed['failed']} failed, {parsed['errors']} errors)")
    how = "bash .ci/run on a clean clone, CI=true, empty HOME"
    # a failed run writes its time too; its result column says "failed (...)", and targets.toml
    # (kompa.signoff.unmet.provenance) lists the figure as unmet with that reason
    ci = f"{wall_s / 60:.1f}"
    rows = {names["ci"]: [names["ci"], cores, ci, commit, date, f"{cpu_s:.0f}", result, how]}
    return rows


def merge_report(old_text, new_rows):
    """The report with new_rows replacing the rows of the same figure and keeping every other row."""
    kept = {}
    for line in (old_text or "").splitlines():
        if not line.startswith("| ") or line.startswith("| figure |") or line.startswith("|---"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == len(HEADER):
            kept[cells[0]] = cells
    kept.update(new_rows)
    lines = [TITLE, "| " + " | ".join(HEADER) + " |", "|" + "---|" * len(HEADER)]
    lines += ["| " + " | ".join(c.replace("|", "/") for c in kept[k]) + " |" for k in sorted(kept)]
    return "\n".join(lines) + "\n"


def _git(*args, cwd=None):
    p = subprocess.run(["git", *args], cwd=cwd, capture_output=True, text=True)
    if p.returncode:
        raise KompaError(f"git {' '.join(args)} failed (exit {p.returncode}): {p.stderr.strip()[-200:]}")
    return p.stdout.strip()


def _cores(cores):
    if not re.fullmatch(r"\d+(-\d+)?(,\d+(-\d+)?)*", cores or ""):
        raise KompaError(f"CORES={cores!r}: give a taskset core list such as 0,1")
    return cores


def run(cores="0,1", what="ci"):
    """Measure once (what: "ci", .ci/run; "make", a first `make`) and write the rows; returns the
    measured command's exit status."""
    cores = _cores(cores)
    if not shutil.which("taskset"):
        raise KompaError("bench-ci needs taskset (util-linux) on PATH")
    root = os.getcwd()
    commit = _git("rev-parse", "--short=7", "HEAD")
    if _git("status", "--porcelain", "--untracked-files=no"):
        print(f"bench-ci: the work tree has uncommitted changes; measuring the commit {commit} alone", flush=True)
    clone = os.path.join(WORK, "clone")
    shutil.rmtree(clone, ignore_errors=True)
    os.makedirs(WORK, exist_ok=True)
    _git("clone", "-q", "--no-hardlinks", root, clone)
    _git("checkout", "-q", commit, cwd=clone)
    home = tempfile.mkdtemp(prefix="kompa_bench_home_")
    # the machine's environment as CI has it: not the calling make's (MAKEFLAGS, MAKELEVEL ...) or pytest's
    env = {k: v for k, v in os.environ.items()
           if not k.startswith(("PYTEST_", "KOMPA_")) and k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(CI="true", HOME=home)
    if what == "make":
        env.pop("CI", None)                     # a newcomer's shell, not CI's
    log = os.path.join(WORK, f"{what}.log")
    date = datetime.date.today().isoformat()
    cmd = ["bash", ".ci/run"] if what == "ci" else ["make"]
    print(f"bench-ci: {' '.join(cmd)} of {commit} under taskset -c {cores} in {clone} (output: {log})", flush=True)
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.Popen(["taskset", "-c", cores, *cmd], cwd=clone, env=env,
                             stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in p.stdout:                  # pytest's own progress ([ n%]) passes through
            f.write(line)
            sys.stdout.write(line)
        sys.stdout.flush()
        _, status, ru = os.wait4(p.pid, 0)
    wall = time.monotonic() - t0
    rc = os.waitstatus_to_exitcode(status)
    shutil.rmtree(home, ignore_errors=True)
    if what == "make":
        rows = make_rows(cores, commit, date, wall, ru.ru_utime + ru.ru_stime, rc, open(log).read())
    else:
        rows = rows_of(cores, commit, date, wall, ru.ru_utime + ru.ru_stime, rc, parse_log(open(log).read()))
        result = rows[figure_names(cores)["ci"]][6]
        rows.update(lib_cpu_rows(cores, commit, date, result, os.path.join(clone, LIB_CPU)))
    old = open(REPORT).read() if os.path.exists(REPORT) else ""
    write_atomic(REPORT, merge_report(old, rows))
    for r in rows.values():
        print(f"bench-ci: {r[0]}: {r[2]} ({r[6]})")
    print(f"bench-ci: rows written to {REPORT}")
    if what == "ci":                      # the run's profile by phase (tests/conftest.py wrote it)
        from kompa.signoff import ciprofile
        try:
            print(f"bench-ci: profile by phase -> "
                  f"{ciprofile.write(os.path.join(clone, 'build', 'ci_profile.json'), commit, cores, date, wall, result)}")
        except KompaError as e:
            print(f"bench-ci: error: {e}", file=sys.stderr)
            rc = rc or 1
    return rc


def main(argv=None):
    import argparse
    from kompa.verify import run_main
    ap = argparse.ArgumentParser(prog="kompa.signoff.benchci", description=__doc__.split("\n")[0])
    ap.add_argument("--cores", default="0,1", help="taskset core list (default 0,1)")
    ap.add_argument("--what", choices=["ci", "make"], default="ci",
                    help="ci: .ci/run (default); make: a newcomer's first `make`")
    args = ap.parse_args(argv)
    return run_main("kompa.signoff.benchci", lambda: run(args.cores, args.what))


if __name__ == "__main__":
    sys.exit(main())
