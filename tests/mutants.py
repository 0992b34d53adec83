"""`make mutants`: every site of tests/mutants/*.toml swapped on its own copy of the tracked tree, its
tests run there, every site reported killed or survived in reports/mutants.md.

A site (one [[site]] table; the format is fixed, see tests/mutants/bench.toml):
    name  = "..."        unique over all files; its slug names the run folder build/mutants/<slug>/
    file  = "kompa/..."  a tracked file
    find  = "max(..."    text that occurs exactly once in that file
    swap  = "min(..."    what find becomes on the copy
    tests = ["tests/...::test_..."]   pytest node ids run on the copy

Each site: the tracked files (git ls-files, as the working tree has them) copied to
build/mutants/<slug>/, made a git checkout of their own (the tests' tree-write guard reads git
there), find replaced by swap, then one pytest process on the site's tests in that folder.
"killed": the tests fail (pytest exit 1); "survived": they pass.  A survivor is an unmet figure
(targets.toml reads their count from reports/mutants.md), not an error: the run exits 0.

Before any mutant, the union of the sites' tests runs once on an unchanged copy (build/mutants/_base):
a test that fails there would kill every mutant for nothing, so the run stops.

The run fails (one line, exit 2, reports/mutants.md left as it was) when a site cannot run: a toml
that does not parse or lacks a key, a name used twice, a file not tracked, find absent or more than
once, a pytest run that crashes, finds no test or cannot collect (exit other than 0 and 1).

    python3 tests/mutants.py [-j N] [--sites DIR] [--out FILE] [--root DIR]
"""
import argparse
import glob
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KEYS = ("name", "file", "find", "swap", "tests")


class SiteError(Exception):
    """A site that cannot run: the message is the one line printed."""


# comparison signs in a site's name, spelled out in its folder name ('a <= target' and 'a >= target' differ)
_SIGNS = (("<=", " le "), (">=", " ge "), ("==", " eq "), ("!=", " ne "), ("<", " lt "), (">", " gt "))


def slug(name):
    low = name.lower()
    for sign, word in _SIGNS:
        low = low.replace(sign, word)
    s = re.sub(r"[^a-z0-9]+", "-", low).strip("-")
    if not s:
        raise SiteError(f"site {name!r}: its name gives no folder name")
    return s


def load_sites(sites_dir):
    """[site dict with 'toml' and 'slug'] of every *.toml in sites_dir, in file and table order."""
    paths = sorted(glob.glob(os.path.join(sites_dir, "*.toml")))
    if not paths:
        raise SiteError(f"{sites_dir}: no *.toml site file")
    out, names, slugs = [], {}, {}
    for p in paths:
        try:
            with open(p, "rb") as f:
                data = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise SiteError(f"{p}: {e}")
        extra = set(data) - {"site"}
        if extra:
            raise SiteError(f"{p}: unknown table or key {sorted(extra)[0]!r} (only [[site]] tables)")
        sites = data.get("site")
        if not isinstance(sites, list) or not sites:
            raise SiteError(f"{p}: no [[site]] table")
        for k, s in enumerate(sites, 1):
            where = f"{p} site {k}" + (f" ({s['name']!r})" if isinstance(s.get("name"), str) else "")
            for key in KEYS:
                if key not in s:
                    raise SiteError(f"{where}: no {key}")
            unknown = set(s) - set(KEYS)
            if unknown:
                raise SiteError(f"{where}: unknown key {sorted(unknown)[0]!r}")
            for key in KEYS[:4]:
                if not isinstance(s[key], str) or not s[key]:
                    raise SiteError(f"{where}: {key} must be a non-empty string")
            if s["find"] == s["swap"]:
                raise SiteError(f"{where}: swap is the same text as find")
            if not isinstance(s["tests"], list) or not s["tests"] or \
                    not all(isinstance(t, str) and t.startswith("tests/") for t in s["tests"]):
                raise SiteError(f"{where}: tests must be a non-empty list of pytest node ids under tests/")
            if s["name"] in names:
                raise SiteError(f"{where}: name used twice (also {names[s['name']]})")
            sl = slug(s["name"])
            if sl in slugs or sl.startswith("_"):
                raise SiteError(f"{where}: its folder name {sl} is taken (also {slugs.get(sl, 'the base run')})")
            names[s["name"]], slugs[sl] = where, where
            out.append(dict(s, toml=os.path.relpath(p, ROOT) if p.startswith(ROOT) else p, slug=sl))
    return out


def tracked(root):
    p = subprocess.run(["git", "ls-files", "-z"], cwd=root, capture_output=True)
    if p.returncode != 0:
        raise SiteError(f"{root}: git ls-files failed: {p.stderr.decode(errors='replace').strip()[:200]}")
    return [f for f in p.stdout.decode().split("\0") if f]


def check_sites(sites, root, files):
    """Every site's file tracked and its find there exactly once (before any run)."""
    have = set(files)
    for s in sites:
        if s["file"] not in have:
            raise SiteError(f"site {s['name']!r}: {s['file']} is not a tracked file")
        n = open(os.path.join(root, s["file"]), encoding="utf-8").read().count(s["find"])
        if n != 1:
            raise SiteError(f"site {s['name']!r}: {s['file']}: find {s['find']!r} occurs {n} times, not once")


GIT_ENV = {"GIT_AUTHOR_NAME": "mutants", "GIT_AUTHOR_EMAIL": "mutants@localhost",
           "GIT_COMMITTER_NAME": "mutants", "GIT_COMMITTER_EMAIL": "mutants@localhost"}


def make_copy(root, files, dest):
    """The tracked files of root (working-tree contents) under dest, committed in a git checkout of
    its own there."""
    if os.path.exists(dest):
        shutil.rmtree(dest)
    for f in files:
        src = os.path.join(root, f)
        if not os.path.lexists(src):
            continue
        d = os.path.join(dest, f)
        os.makedirs(os.path.dirname(d), exist_ok=True)
        if os.path.islink(src):
            os.symlink(os.readlink(src), d)
        else:
            shutil.copy2(src, d)
    env = dict(os.environ, **GIT_ENV)
    for args in (["init", "-q"], ["add", "-A"], ["commit", "-q", "--no-gpg-sign", "-m", "mutant base"]):
        p = subprocess.run(["git", *args], cwd=dest, capture_output=True, env=env)
        if p.returncode != 0:
            raise SiteError(f"{dest}: git {args[0]} failed: {p.stderr.decode(errors='replace').strip()[:200]}")


def run_pytest(dest, tests):
    """(exit code, the last line of pytest's summary without its time, CPU seconds of the process)."""
    env = dict(os.environ, PYTHONPATH=dest, PYTHONDONTWRITEBYTECODE="1")
    env.pop("PYTEST_ADDOPTS", None)
    with open(os.path.join(dest, "pytest.out"), "w+") as out:
        p = subprocess.Popen([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *tests],
                             cwd=dest, env=env, stdout=out, stderr=subprocess.STDOUT)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        lines = [l.strip() for l in out.read().splitlines() if l.strip()]
    summary = re.sub(r"\s+in [\d.]+s( \([^)]*\))?$", "", lines[-1].strip("= ")) if lines else "(no output)"
    return p.returncode, summary, ru.ru_utime + ru.ru_stime


def run_site(root, files, work, s):
    dest = os.path.join(work, s["slug"])
    make_copy(root, files, dest)
    path = os.path.join(dest, s["file"])
    text = open(path, encoding="utf-8").read()
    if text.count(s["find"]) != 1:
        raise SiteError(f"site {s['name']!r}: {s['file']}: find does not occur once on the copy")
    with open(path, "w", encoding="utf-8") as f:
        f.write(text.replace(s["find"], s["swap"]))
    code, summary, cpu = run_pytest(dest, s["tests"])
    if code not in (0, 1):
        raise SiteError(f"site {s['name']!r}: pytest exit {code} ({summary}); see {dest}/pytest.out")
    shutil.rmtree(dest)
    return {"verdict": "survived" if code == 0 else "killed", "tests": summary, "cpu": cpu}


def cell(x):
    return str(x).replace("|", "\\|").replace("\n", " ")


def report(sites, results, cpu, jobs, n_files):
    killed = sum(r["verdict"] == "killed" for r in results)
    surv = len(results) - killed
    L = ["# Mutants: max and min (and < and <=) swapped at each listed reduction", "",
         f"Made by `make mutants` (tests/mutants.py) from tests/mutants/*.toml ({n_files} files): each site's find "
         "text replaced by its swap on a copy of the tracked tree under build/mutants/, the site's tests run there "
         "(pytest). killed: the tests fail on the mutant; survived: they pass (an unmet figure: targets.toml).", "",
         f"- sites: {len(results)}",
         f"- killed: {killed}",
         f"- survived: {surv}",
         f"- CPU s: {cpu:.0f} (every pytest process, the base run included; -j {jobs})", "",
         "| site | file | find -> swap | verdict | tests on the mutant |", "|---|---|---|---|---|"]
    for s, r in zip(sites, results):
        L.append(f"| {cell(s['name'])} | {cell(s['file'])} | `{cell(s['find'])}` -> `{cell(s['swap'])}` | "
                 f"{r['verdict']} | {cell(r['tests'])} |")
    survivors = [s["name"] for s, r in zip(sites, results) if r["verdict"] == "survived"]
    L += ["", "Survivors: " + ("; ".join(survivors) if survivors else "none") + "."]
    return "\n".join(L) + "\n"


def write_atomic(path, text):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = f"{path}.tmp{os.getpid()}"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


def need_kit(root):
    """The project's sites run its tests, which need the kit: $PDK_ROOT/$PDK checked before any copy
    (one line naming the kit, as every entry point gives). A root without kompa/ (the runner's own
    tests' small repositories) runs no kit."""
    if not os.path.isdir(os.path.join(root, "kompa")):
        return
    if root not in sys.path:
        sys.path.insert(0, root)
    from kompa.errors import KompaError
    from kompa.verify import pdk_root
    try:
        pdk_root()
    except KompaError as e:
        raise SiteError(str(e)) from None


def main(argv=None):
    ap = argparse.ArgumentParser(prog="mutants", description=__doc__.split("\n")[0])
    ap.add_argument("-j", "--jobs", type=int, default=1)
    ap.add_argument("--root", default=ROOT, help="the repository (default: this one)")
    ap.add_argument("--sites", default=None, help="the folder of site files (default: <root>/tests/mutants)")
    ap.add_argument("--out", default=None, help="the report (default: <root>/reports/mutants.md)")
    a = ap.parse_args(argv)
    root = os.path.abspath(a.root)
    sites_dir = a.sites or os.path.join(root, "tests", "mutants")
    out = a.out or os.path.join(root, "reports", "mutants.md")
    work = os.path.join(root, "build", "mutants")
    try:
        if a.jobs < 1:
            raise SiteError(f"-j {a.jobs}: needs at least 1")
        need_kit(root)
        sites = load_sites(sites_dir)
        files = tracked(root)
        check_sites(sites, root, files)
        n_files = len(glob.glob(os.path.join(sites_dir, "*.toml")))
        os.makedirs(work, exist_ok=True)
        t0 = time.monotonic()
        base = os.path.join(work, "_base")
        make_copy(root, files, base)
        union = list(dict.fromkeys(t for s in sites for t in s["tests"]))
        code, summary, cpu = run_pytest(base, union)
        if code != 0:
            raise SiteError(f"the sites' tests fail on the unchanged tree (pytest exit {code}: {summary}); "
                            f"see {base}/pytest.out")
        shutil.rmtree(base)
        print(f"mutants: base run: {summary}", file=sys.stderr)
        lock, done, results = threading.Lock(), [0], [None] * len(sites)

        def one(k):
            r = run_site(root, files, work, sites[k])
            with lock:
                done[0] += 1
                results[k] = r
                print(f"mutants: {done[0]} of {len(sites)}: {sites[k]['name']}: {r['verdict']} ({r['tests']})",
                      file=sys.stderr, flush=True)
            return r

        ex = ThreadPoolExecutor(max_workers=a.jobs)
        try:
            for f in [ex.submit(one, k) for k in range(len(sites))]:
                f.result()
        finally:
            ex.shutdown(cancel_futures=True)
        cpu += sum(r["cpu"] for r in results)
        write_atomic(out, report(sites, results, cpu, a.jobs, n_files))
        surv = sum(r["verdict"] == "survived" for r in results)
        print(f"mutants: {len(sites)} sites, {len(sites) - surv} killed, {surv} survived, {cpu:.0f} CPU s, "
              f"{time.monotonic() - t0:.0f} s -> {os.path.relpath(out, root)}", file=sys.stderr)
        return 0
    except SiteError as e:
        print(f"mutants: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
