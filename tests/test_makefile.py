"""The Makefile's J follows the CPU affinity (issue 47): `make -n gds` under taskset shows `-j <cores>`,
whatever OMP_NUM_THREADS / OMP_THREAD_LIMIT say (GNU nproc honours both, and the Makefile exports
OMP_NUM_THREADS=1 to every recipe and $(shell))."""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _jobs_under(cores, **env_extra):
    """The -j of `make -n gds` run under `taskset -c <cores>`, with no J given (environment or MAKEFLAGS)."""
    for tool in ("make", "taskset"):
        assert shutil.which(tool), f"{tool} not on PATH: the check cannot run"
    env = {k: v for k, v in os.environ.items() if k not in ("J", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env.update(env_extra)
    p = subprocess.run(["taskset", "-c", ",".join(map(str, cores)), "make", "-n", "gds"], cwd=ROOT, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-500:]
    got = re.findall(r"-m kompa gds -j (\S+)", p.stdout)
    assert len(got) == 1, p.stdout[-500:]
    return got[0]


def _cores(n):
    mine = sorted(os.sched_getaffinity(0))
    assert len(mine) >= n, f"this test needs {n} cores in the CPU affinity, has {len(mine)}"
    return mine[:n]


@pytest.mark.parametrize("omp", [{}, {"OMP_NUM_THREADS": "1"}, {"OMP_THREAD_LIMIT": "1"},
                                 {"OMP_NUM_THREADS": "1", "OMP_THREAD_LIMIT": "1"}])
def test_make_j_is_the_affinity_on_two_cores(omp):
    assert _jobs_under(_cores(2), **omp) == "2"


def test_make_j_is_one_on_one_core():
    assert _jobs_under(_cores(1), OMP_NUM_THREADS="4") == "1"


def test_a_given_j_wins():
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    p = subprocess.run(["make", "-n", "gds", "J=3"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert p.returncode == 0 and "-m kompa gds -j 3" in p.stdout, p.stdout[-300:]
