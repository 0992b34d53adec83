"""tests/background.py: the lib-check's background run at nice 19, in its own folder and process
group; its test waits for it; a session that ends first ends the group and removes the folder."""
import os
import sys
import time

import background
import conftest


def test_the_lib_check_test_runs_last_and_its_run_starts_with_the_session(request):
    class Item:
        def __init__(self, nodeid):
            self.nodeid = nodeid
    items = [Item("a"), Item(background.NODEID), Item("b")]
    conftest.pytest_collection_modifyitems(None, None, items)
    assert [i.nodeid for i in items] == ["a", "b", background.NODEID]


def test_a_finished_run_gives_its_output_and_status():
    run = background.LibCheck(os.getcwd(), 2, cmd=[sys.executable, "-c",
                                                   "import os; print('prio', os.getpriority(os.PRIO_PROCESS, 0)); "
                                                   "open(os.path.join(r'{dir}', 'x'), 'w').write('1'); raise SystemExit(3)"])
    rc, out, folder, wall = run.wait()
    assert rc == 3 and f"prio {background.NICE}" in out and os.path.exists(os.path.join(folder, "x"))
    assert wall >= 0
    run.stop()
    assert not os.path.exists(folder)


def test_a_run_still_going_at_the_end_of_the_session_is_ended_with_its_children():
    run = background.LibCheck(os.getcwd(), 2, cmd=["bash", "-c", "sleep 300 & sleep 300; wait"])
    time.sleep(0.5)
    pgid = run.p.pid
    run.stop()
    assert run.p.poll() is not None and not os.path.exists(run.dir)
    time.sleep(0.2)
    alive = [p for p in os.listdir("/proc") if p.isdigit() and _pgid(int(p)) == pgid]
    assert alive == [], f"processes of the run's group still alive: {alive}"


def _pgid(pid):
    """The process group of a live process (None for one gone or a zombie waiting for its reaper)."""
    try:
        with open(f"/proc/{pid}/stat") as f:
            state = f.read().rsplit(")", 1)[1].split()[0]
        return None if state in "ZX" else os.getpgid(pid)
    except (OSError, IndexError):
        return None


def test_the_run_ends_when_the_test_process_is_killed(tmp_path):
    """A test process killed outright (no sessionfinish): its run gets SIGTERM (PR_SET_PDEATHSIG)."""
    import subprocess
    here = os.path.dirname(os.path.abspath(__file__))
    code = (f"import sys, time; sys.path.insert(0, {here!r}); import background; "
            "r = background.LibCheck('.', 1, cmd=['sleep', '300']); print(r.p.pid, flush=True); time.sleep(300)")
    parent = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
    child = int(parent.stdout.readline())
    parent.kill()
    parent.wait()
    for _ in range(50):
        if _pgid(child) is None:
            break
        time.sleep(0.1)
    assert _pgid(child) is None, "the run outlived the killed test process"


def test_the_run_shares_the_test_process_session_and_has_the_lowest_priority():
    """In the same session (Linux autogroups share the CPU between sessions before nice counts) and
    at nice 19: a core goes to the run only when no test wants it."""
    run = background.LibCheck(os.getcwd(), 2, cmd=["sleep", "30"])
    try:
        assert os.getsid(run.p.pid) == os.getsid(0)
        assert os.getpgid(run.p.pid) == run.p.pid != os.getpgid(0)
        assert os.getpriority(os.PRIO_PROCESS, run.p.pid) == background.NICE
        if os.path.exists("/proc/self/autogroup"):
            # The file is empty for a task whose CPU group is not an autogroup (a cgroup with the cpu
            # controller, as in a CI container): the two texts are then both empty, and equal.
            assert open(f"/proc/{run.p.pid}/autogroup").read() == open("/proc/self/autogroup").read()
    finally:
        run.stop()
