"""The whole-library lib-check of the suite, run in the background from the session's start.

`make test` regenerates every committed Liberty corner from scratch (tests/char/test_char.py
test_lib_check_regenerates_every_committed_corner): about 4000 CPU seconds, half of the suite's.  The
other tests leave cores idle between their parallel parts (a single-threaded test, a tool's start-up,
a fixture's last job), so conftest.py starts this run with the session's first test (once the layouts
are routed), at the lowest CPU
priority (nice 19: it takes a core only when no test wants it), and runs its test last, which waits for
it and checks its output as before.  Nothing is dropped or thinned: the same command, every cell at every
committed corner, byte for byte.  The run has its own folder and process group; a session that ends
before the test (deselected, interrupted, failed early) ends the group and removes the folder."""
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import time

NODEID = "tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner"
NICE = 19


def _child():
    """In the run's process before it starts: the lowest priority, and SIGTERM when the test process
    dies without ending the session (killed: no sessionfinish; Linux PR_SET_PDEATHSIG)."""
    os.nice(NICE)
    try:
        import ctypes
        ctypes.CDLL(None, use_errno=True).prctl(1, signal.SIGTERM)      # PR_SET_PDEATHSIG = 1
    except (OSError, AttributeError):
        pass


class LibCheck:
    def __init__(self, root, jobs, cmd=None):
        """cmd: another command (tests/test_background.py); {dir} in it is the run's folder."""
        self.dir = tempfile.mkdtemp(prefix="kompa_lib_check_")
        self.log = os.path.join(self.dir, "out.txt")
        self.cmd = [a.replace("{dir}", self.dir) for a in cmd] if cmd else \
            [sys.executable, "-m", "kompa.char.characterize", "-j", str(jobs), "--fresh",
             "--char-dir", os.path.join(self.dir, "char"), "--out", self.dir, "--check"]
        self.t0 = time.monotonic()
        self.wall = None
        with open(self.log, "w") as out:
            # its own process group (ended as one), in the test process's session: Linux's scheduler
            # autogroups share the CPU between sessions first, so a new session would get half the
            # cores whatever its nice value (sched_autogroup_enabled)
            self.p = subprocess.Popen(self.cmd, cwd=root, stdout=out, stderr=subprocess.STDOUT,
                                      stdin=subprocess.DEVNULL, process_group=0, preexec_fn=_child)

    def wait(self):
        """(exit status, output, its folder, wall seconds from its start) once the run has ended."""
        rc = self.p.wait()
        if self.wall is None:
            self.wall = time.monotonic() - self.t0
        with open(self.log) as f:
            return rc, f.read(), self.dir, self.wall

    def stop(self):
        """End the run's process group if it still runs (SIGKILL: nothing of an unfinished run is kept,
        so it needs no grace period, and no wait is bounded by seconds), and remove its folder."""
        if self.p.poll() is None:
            try:
                os.killpg(self.p.pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
        self.p.wait()
        shutil.rmtree(self.dir, ignore_errors=True)
