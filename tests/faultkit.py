"""The specification's three layout faults, each a patch (tests/faults/<name>.patch) applied to a copy of
the tree and caught there by its check.

    python3 tests/faultkit.py [-j 3]      (make faults: the section "Faults" of reports/dynamic.md)

For each fault, kompa/ is copied to build/faults/<name>/ (with a build/ of its own there: nothing of the
main tree's build/ is read), the patch is applied to the copy with git apply (never to the sources; a
patch that does not apply is an error, never a skip), and tests/faults/incopy.py runs in the copy, on the
copy's kompa, to build the cell from its description and run the check that must catch the fault.
build/faults/unpatched/ is the same copy without a patch: the same checks must pass there.
tests/faults/test_faults.py runs the same functions."""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
if __name__ == "__main__":                          # run as a script from the project's root
    sys.path.insert(0, ROOT)

from kompa.errors import KompaError, report_failures  # noqa: E402

# fault -> (cell, the check that must catch it (incopy.py), its name in the specification)
FAULTS = {
    "keeper_open": ("dor8_cp", "hold", "the hold-phase droop test"),
    "ckdly_cut": ("ckdly_1", "ckdly", "the CLKd delay test"),
    "clk_swap": ("dor8_cp", "glitch", "the output-glitch invariant"),
}
UNPATCHED = "unpatched"
WORK = os.path.join("build", "faults")
PATCHES = os.path.join(HERE, "faults")
INCOPY = os.path.join(HERE, "faults", "incopy.py")
COPIED = ("kompa",)                # what a copy holds: the sources that build and check a cell


def patch_path(name):
    return os.path.join(PATCHES, f"{name}.patch")


def read_patch(path):
    try:
        return open(path).read()
    except OSError as e:
        raise KompaError(f"fault patch {path}: {e.strerror}")


def header(text):
    """The patch's lines before its diff (what it says it is)."""
    out = []
    for ln in text.splitlines():
        if ln.startswith(("--- ", "diff ")):
            break
        out.append(ln)
    return out


def patched_files(text):
    return re.findall(r"^\+\+\+ b/(\S+)", text, re.M)


def make_copy(name):
    """A fresh copy of the tree's sources under build/faults/<name>/ (a copy from an earlier run goes)."""
    dest = os.path.join(WORK, name)
    shutil.rmtree(dest, ignore_errors=True)
    for d in COPIED:
        shutil.copytree(os.path.join(ROOT, d), os.path.join(dest, d), ignore=shutil.ignore_patterns("__pycache__"))
    return dest


def apply_patch(dest, path):
    """git apply the patch at path in the copy dest (under build/faults/, never the sources): a patch that
    does not apply, or that leaves a file it names as it was, is one KompaError line."""
    if shutil.which("git") is None:
        raise KompaError("git not on PATH: the fault patches cannot be applied")
    top = os.path.abspath(WORK)
    dest = os.path.abspath(dest)
    if os.path.dirname(dest) != top:
        raise KompaError(f"{dest}: a fault patch goes only into a copy under {top}")
    text = read_patch(path)
    files = patched_files(text)
    if not files:
        raise KompaError(f"{path}: no file to patch (not a unified diff)")
    before = {}
    for f in files:
        try:
            before[f] = open(os.path.join(dest, f)).read()
        except OSError:
            raise KompaError(f"{path} does not apply to the copy: no {f} there")
    # the copy lies inside the project's git tree: the ceiling keeps git from finding that repository,
    # so git apply patches the copy's files (paths relative to the copy) and nothing else
    env = {**os.environ, "GIT_CEILING_DIRECTORIES": top}
    p = subprocess.run(["git", "apply", os.path.abspath(path)], cwd=dest, env=env, capture_output=True, text=True)
    if p.returncode != 0:
        last = (p.stderr.strip().splitlines() or [f"exit {p.returncode}"])[-1]
        raise KompaError(f"{os.path.relpath(path, ROOT)} does not apply to the copy: {last}")
    same = [f for f in files if open(os.path.join(dest, f)).read() == before[f]]
    if same:
        raise KompaError(f"{path}: git apply left {', '.join(same)} as it was")
    return files


def run_in_copy(dest, checks, jobs=1):
    """tests/faults/incopy.py in the copy on its own kompa: {check: result}."""
    dest = os.path.abspath(dest)
    out = os.path.join(dest, "build", "incopy.json")
    if os.path.exists(out):
        os.remove(out)
    env = {**os.environ, "PYTHONPATH": dest, "OMP_NUM_THREADS": "1"}
    p = subprocess.run([sys.executable, INCOPY, "--out", out, "-j", str(jobs)] + list(checks), cwd=dest, env=env,
                       capture_output=True, text=True)
    if p.returncode != 0 or not os.path.exists(out):
        last = (p.stderr.strip().splitlines() or [f"exit {p.returncode}, no result"])[-1]
        raise KompaError(f"the checks in {os.path.relpath(dest, ROOT)} did not run: {last}")
    data = json.load(open(out))
    if data["kompa"] != os.path.join(dest, "kompa") or sorted(data["results"]) != sorted(checks):
        raise KompaError(f"the checks in {os.path.relpath(dest, ROOT)} ran on {data['kompa']} or not all of them")
    return data["results"]


def check_key(name):
    cell, check, _ = FAULTS[name]
    return f"{check}:{cell}"


def plan(names, info):
    """(checks on the unpatched copy, {fault: checks on its copy}).  info: the LVS and Magic DRC of each
    patched cell and the hold test without noise pulses too (make faults' report)."""
    own = {}
    for n in names:
        cell = FAULTS[n][0]
        own[n] = [check_key(n)] + ([f"lvs:{cell}", f"drc:{cell}"] + (["hold0:" + cell] if n == "keeper_open" else [])
                                   if info else [])
    clean = sorted({check_key(n) for n in names} | ({f"lvs:{FAULTS[n][0]}" for n in names} if info else set()))
    return clean, own


def run_all(jobs=3, names=tuple(FAULTS), info=False, log=None):
    """Every fault of names on its patched copy, and their checks on the unpatched copy:
    {"unpatched": {check: result} or {"error": line}, fault: {check: result} or {"error": line}}.
    At most `jobs` tool processes at once: the unpatched copy first (its checks side by side), then
    the patched copies side by side (one tool each)."""
    clean, own = plan(names, info)
    out = {}
    try:
        out[UNPATCHED] = run_in_copy(make_copy(UNPATCHED), clean, jobs)
    except KompaError as e:
        out[UNPATCHED] = {"error": str(e)}
    if log:
        log(f"faults: {UNPATCHED}: done")

    def one(n):
        try:
            dest = make_copy(n)
            apply_patch(dest, patch_path(n))
            return run_in_copy(dest, own[n], 1)
        except KompaError as e:
            return {"error": str(e)}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for n, r in zip(names, ex.map(one, names)):
            out[n] = r
            if log:
                log(f"faults: {n}: {r['error'] if 'error' in r else r[check_key(n)]['summary']}")
    return out


def verdicts(runs, name):
    """[(check, unpatched result or None, patched result)] of one fault, the named check first."""
    keys = [k for k in runs[name] if k != "error"]
    keys.sort(key=lambda k: (k != check_key(name), k))
    return [(k, runs[UNPATCHED].get(k), runs[name][k]) for k in keys]


def failures(runs, names=tuple(FAULTS)):
    """One line per fault not caught: its patch did not apply or its copy did not run, its check passed
    on the patched copy, or failed on the unpatched one."""
    bad = []
    if "error" in runs[UNPATCHED]:
        return [runs[UNPATCHED]["error"]]
    for n in names:
        r = runs[n]
        k = check_key(n)
        if "error" in r:
            bad.append(f"{n}: {r['error']}")
            continue
        if not runs[UNPATCHED][k]["pass"]:
            bad.append(f"{n}: {FAULTS[n][2]} fails on the unpatched copy: {runs[UNPATCHED][k]['summary']}")
        if r[k]["pass"]:
            bad.append(f"{n}: {FAULTS[n][2]} passes the patched copy: {r[k]['summary']}")
    return bad


# --- make faults: the section of reports/dynamic.md ------------------------------------------------------
NAMES = {"hold": "hold droop", "hold0": "hold droop, no noise pulses (information)", "ckdly": "CLKd delay",
         "glitch": "no-glitch (tt)", "lvs": "LVS (information)"}


def _v(r):
    return "-" if r is None else f"{'PASS' if r['pass'] else 'FAIL'}: {r['summary']}"


def report_text(runs):
    from kompa.bench.dynamic import REPORT_HEAD
    L = list(REPORT_HEAD) + [
        "## Faults (`make faults`)", "",
        "Each fault is a patch, tests/faults/<fault>.patch (a unified diff of kompa/draw/assembler.py), applied",
        "with git apply to a copy of kompa/ under build/faults/<fault>/; the cell is built there from its",
        "description (the copy's own build/) and extracted like the library cell. The same checks run on a copy",
        "without a patch (build/faults/unpatched/). A fault is caught when its check passes on the unpatched copy",
        "and fails on the patched one (tests/faultkit.py; tests/faults/test_faults.py runs the named checks).", "",
        "| fault | cell | check | unpatched copy | patched copy | Magic DRC errors (patched) | caught by |",
        "|---|---|---|---|---|---|---|"]
    for n, (cell, _, _) in FAULTS.items():
        r = runs[n]
        if "error" in r:
            L.append(f"| {n} | {cell} | - | - | ERROR: {r['error']} | - | - |")
            continue
        rows = verdicts(runs, n)
        caught = [NAMES[k.split(":")[0]] for k, g, b in rows if g and g["pass"] and not b["pass"]]
        drc = r.get(f"drc:{cell}")
        for k, g, b in rows:
            if k.startswith("drc:"):
                continue
            L.append(f"| {n} | {cell} | {NAMES[k.split(':')[0]]} | {_v(g)} | {_v(b)} | "
                     f"{drc['errors'] if drc else '-'} | {', '.join(caught) or 'nothing'} |")
    L += ["",
          "How each is caught: keeper_open leaves dn with nothing but leakage and noise to hold it; the hold",
          "test sees it droop even without noise pulses (its second row). ckdly_cut leaves the stage-2 gate",
          "floating: CLKd never switches, and the extracted netlist no longer matches. clk_swap puts CLK on the",
          "pull-up pfet and CLKd on the pull-up nfet: the pull-up then conducts for Td after CLK *falls*. With",
          "50 % duty and inputs held, the steady output is the same; what the no-glitch bench sees is the state",
          "change: after the inputs fall, the patched cell's X stays high through the first CLK-high phase,",
          "where the unpatched cell has precharged at the CLK rise.", ""]
    return "\n".join(L) + "\n"


def main(argv=None):
    from kompa.verify import need_tool, run_main
    ap = argparse.ArgumentParser(prog="tests/faultkit.py", description="the three layout faults, each on a patched copy")
    ap.add_argument("-j", "--jobs", type=int, default=3, help="tool processes at once (default 3)")
    args = ap.parse_args(argv)

    def body():
        from kompa.bench.toolkit import write_report
        for tool in ("git", "magic", "netgen", "ngspice"):
            need_tool(tool)
        runs = run_all(args.jobs, info=True, log=lambda m: print(m, flush=True))
        if "error" in runs[UNPATCHED]:
            raise KompaError(runs[UNPATCHED]["error"])
        write_report(os.path.join("reports", "dynamic.md"), report_text(runs))
        print("faults: reports/dynamic.md", flush=True)
        return report_failures("faultkit", failures(runs))
    return run_main("faultkit", body)


if __name__ == "__main__":
    sys.exit(main())
