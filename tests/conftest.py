import hashlib
import json
import os
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
os.chdir(ROOT)
os.environ.setdefault("PDK_ROOT", "/opt/pdk")


import pytest  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import background  # noqa: E402


# --- CPU and wall seconds of every test (setup, call, teardown) into build/ci_profile.json -------------
# (kompa/signoff/ciprofile.py groups them by phase into reports/ci_profile.md, `make bench-ci`)
PROFILE = os.path.join(ROOT, "build", "ci_profile.json")
_PROFILE = {"tests": {}, "session": {}}


def _cpu():
    """User + system seconds of this process and of its waited-for children (tools, python -m kompa ...)."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    c0, w0 = _cpu(), time.monotonic()
    yield
    _PROFILE["tests"][item.nodeid] = [round(_cpu() - c0, 2), round(time.monotonic() - w0, 2)]


def _write_profile(session):
    if len(_PROFILE["tests"]) <= 50:                 # the suite, not a single test file
        return
    from kompa.draw.layout import write_atomic
    from kompa.verify import cpu_count
    _PROFILE["cores"] = cpu_count()
    _PROFILE["exitstatus"] = int(session.exitstatus)
    write_atomic(PROFILE, json.dumps(_PROFILE, indent=0, sort_keys=True) + "\n")


# --- the whole-library lib-check in the background (tests/background.py) --------------------------------
def pytest_collection_modifyitems(session, config, items):
    """The lib-check test runs last: it waits for the run that started with the session's first test
    (_layouts_in_parallel, after the layouts)."""
    last = [it for it in items if it.nodeid == background.NODEID]
    if last:
        items[:] = [it for it in items if it.nodeid != background.NODEID] + last


def _start_lib_check(session):
    """Start the lib-check run when the session holds its test (after the layouts are routed: the run
    extracts every cell, and reads the layouts from build/layouts/)."""
    if getattr(session.config, "_kompa_lib_check", None) is None and \
            any(it.nodeid == background.NODEID for it in session.items):
        from kompa.verify import cpu_count
        session.config._kompa_lib_check = background.LibCheck(ROOT, cpu_count())


@pytest.fixture
def lib_check_run(request):
    """The background lib-check of this session (started with the session's first test, or now)."""
    _start_lib_check(request.session)
    return request.config._kompa_lib_check


@pytest.fixture(scope="session", autouse=True)
def _layouts_in_parallel(request):
    """A run of many tests (the suite, a package) needs most cells' layouts: route the missing ones
    on every core of the CPU affinity at the start (kompa/check/flow.py build_layouts) instead of one
    after the other in whichever test first asks.  The same layouts, cached in build/layouts/.
    (Its CPU and wall seconds are part of the first test's, and recorded alone as "layouts".)"""
    if len(request.session.items) > 50:
        from kompa import cells
        from kompa.check import flow
        from kompa.verify import cpu_count
        c0, w0 = _cpu(), time.monotonic()
        flow.build_layouts(cells.names(), cpu_count())
        _PROFILE["session"]["layouts"] = [round(_cpu() - c0, 2), round(time.monotonic() - w0, 2)]
    _start_lib_check(request.session)


@pytest.fixture
def job_writes(monkeypatch):
    """run(jobs) -> (results, shared): the jobs ({key: function}) run at once by kompa.verify.run_jobs,
    every file a job puts in place by os.replace (every atomic write of kompa: GDS, views, results,
    the layout cache, Magic's netlists) counted for that job; shared: {path: [job keys]} of the
    files more than one job wrote (one run folder per worker: it must be empty)."""
    import threading
    from kompa.verify import run_jobs
    local = threading.local()
    writes = []
    replace = os.replace

    def recorded(src, dst, *a, **kw):
        replace(src, dst, *a, **kw)
        writes.append((getattr(local, "key", None), os.path.abspath(dst)))

    def run(jobs):
        def tracked(key, fn):
            def job():
                local.key = key
                try:
                    return fn()
                finally:
                    local.key = None
            return job
        monkeypatch.setattr(os, "replace", recorded)
        try:
            out = run_jobs({k: tracked(k, fn) for k, fn in jobs.items()}, n_jobs=len(jobs))
        finally:
            monkeypatch.setattr(os, "replace", replace)
        by = {}
        for key, path in writes:
            if key is not None and key not in by.setdefault(path, []):
                by[path].append(key)
        return out, {p: ks for p, ks in by.items() if len(ks) > 1}
    return run


# --- a test never writes a committed file ------------------------------------------------------
def _tree(root=ROOT):
    """({tracked file: sha1 of its bytes}, set of untracked files git does not ignore), or the one
    line saying why git could not list them (git missing, not a checkout): the guard cannot run then,
    and a guard that cannot run fails the session (pytest_sessionfinish)."""
    def git(*args):
        try:
            p = subprocess.run(["git", *args], cwd=root, capture_output=True)
        except OSError as e:
            return f"git {args[0]} could not start ({e.strerror})"
        if p.returncode != 0:
            err = " ".join(p.stderr.decode(errors="replace").split())[:200]
            return f"git {' '.join(args)} exited with {p.returncode}: {err}"
        return p.stdout.decode(errors="replace").split("\0")
    tracked = git("ls-files", "-z")
    if isinstance(tracked, str):
        return tracked
    untracked = git("ls-files", "-z", "--others", "--exclude-standard")
    if isinstance(untracked, str):
        return untracked
    sums = {}
    for f in filter(None, tracked):
        p = os.path.join(root, f)
        sums[f] = hashlib.sha1(open(p, "rb").read()).hexdigest() if os.path.isfile(p) else None
    return sums, set(filter(None, untracked))


def tree_verdict(before, after):
    """None when the tree is as it was; else the one line of the failure: the files written, or why
    the guard could not run (_tree's line, or no listing taken at the start)."""
    for t in (before, after):
        if t is None or isinstance(t, str):
            return f"kompa: the tree guard cannot run: {t or 'no listing of the tree at the start'}"
    changed = sorted(f for f in set(before[0]) | set(after[0]) if before[0].get(f) != after[0].get(f))
    new = sorted(after[1] - before[1])
    if changed or new:
        return ("kompa: the test run wrote into the tree: "
                + ", ".join([f"{f} (committed, changed)" for f in changed] + [f"{f} (new)" for f in new]))
    return None


def pytest_sessionstart(session):
    session.config._kompa_tree = _tree()


def pytest_sessionfinish(session, exitstatus):
    """Every committed file as it was when the run began, and no new file outside build/ (git's
    ignore rules): otherwise the run fails, naming the files (regenerated views go under build/).
    Without git, or outside a git checkout, the guard cannot run: the run fails saying so.
    A run of the suite also writes its CPU profile (build/ci_profile.json)."""
    run = getattr(session.config, "_kompa_lib_check", None)
    if run is not None:
        run.stop()
    _write_profile(session)
    before = getattr(session.config, "_kompa_tree", None)
    after = _tree()
    msg = tree_verdict(before, after)
    if msg:
        tw = session.config.get_terminal_writer() if hasattr(session.config, "get_terminal_writer") else None
        if tw:
            tw.line("")
            tw.line(msg, red=True)
        else:
            print(msg, file=sys.stderr)
        session.exitstatus = 1
