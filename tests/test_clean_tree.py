"""A test never writes a committed file: the two guards, on a small git repository of their own.

  tests/conftest.py  a pytest run that changes a committed file, or leaves a new file git does not
                     ignore, fails naming it; writing under build/ (ignored) passes.
  .ci/tree-clean     the end of .ci/run: exit 1 listing the files when `git status --porcelain` is
                     not empty; 0 on a clean tree."""
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def _repo(tmp_path):
    """tmp/repo: a committed a.txt, .gitignore (build/ and the caches), tests/conftest.py and the
    tests/background.py it imports (ours)."""
    r = tmp_path / "repo"
    (r / "tests").mkdir(parents=True)
    for f in ("conftest.py", "background.py"):          # conftest imports background (the lib-check's run)
        shutil.copy(os.path.join(ROOT, "tests", f), r / "tests" / f)
    (r / "a.txt").write_text("committed\n")
    (r / ".gitignore").write_text(open(os.path.join(ROOT, ".gitignore")).read())
    git = ["git", "-c", "user.name=t", "-c", "user.email=t@t", "-c", "init.defaultBranch=main"]
    for cmd in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "x"]):
        subprocess.run(git + cmd, cwd=r, check=True, capture_output=True)
    return r


def _pytest(r, body, env=None):
    (r / "tests" / "test_w.py").write_text(f"def test_w():\n{body}\n")
    for cmd in (["add", "-A"], ["commit", "-q", "-m", "t"]):
        subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *cmd], cwd=r, check=True, capture_output=True)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"], cwd=r,
                          capture_output=True, text=True, env=env)


def test_session_fails_on_a_changed_committed_file(tmp_path):
    r = _repo(tmp_path)
    p = _pytest(r, '    open("a.txt", "a").write("x\\n")')
    assert p.returncode == 1, p.stdout[-500:]
    assert "the test run wrote into the tree: a.txt (committed, changed)" in p.stdout
    assert "1 passed" in p.stdout                    # the test itself passed: the guard failed the run


def test_session_fails_on_a_new_file_outside_build(tmp_path):
    r = _repo(tmp_path)
    p = _pytest(r, '    open("tests/out.txt", "w").write("x\\n")')
    assert p.returncode == 1 and "tests/out.txt (new)" in p.stdout, p.stdout[-500:]


def test_session_passes_when_only_build_is_written(tmp_path):
    r = _repo(tmp_path)
    p = _pytest(r, '    import os\n    os.makedirs("build/x", exist_ok=True)\n'
                   '    open("build/x/a.txt", "w").write(open("a.txt").read() + "x\\n")\n'
                   '    open("build/x/run.log", "w").write("x\\n")')
    assert p.returncode == 0, p.stdout[-500:]
    assert "wrote into the tree" not in p.stdout


def test_session_fails_when_git_is_missing(tmp_path):
    """Planted: git not on PATH under the guard (the run passed unguarded)."""
    r = _repo(tmp_path)
    nogit = tmp_path / "bin"
    nogit.mkdir()
    p = _pytest(r, "    pass", env={**os.environ, "PATH": str(nogit)})
    assert p.returncode == 1, p.stdout[-500:]
    assert "kompa: the tree guard cannot run: git ls-files could not start" in p.stdout, p.stdout[-500:]
    assert "1 passed" in p.stdout


def test_session_fails_outside_a_git_checkout(tmp_path):
    """Planted: the same tests in a copy without .git (git ls-files exits 128)."""
    r = _repo(tmp_path)
    _pytest(r, "    pass")
    shutil.rmtree(r / ".git")
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"], cwd=r,
                       capture_output=True, text=True, env={**os.environ, "GIT_CEILING_DIRECTORIES": str(tmp_path)})
    assert p.returncode == 1, p.stdout[-500:]
    assert "kompa: the tree guard cannot run: git ls-files -z exited with 128" in p.stdout, p.stdout[-500:]


def test_ci_tree_clean(tmp_path):
    r = _repo(tmp_path)
    script = os.path.join(ROOT, ".ci", "tree-clean")
    ok = subprocess.run(["bash", script], cwd=r, capture_output=True, text=True)
    assert ok.returncode == 0 and ok.stdout == "", ok.stdout
    os.makedirs(r / "build")
    (r / "build" / "x.md").write_text("x\n")
    (r / "top.def").write_text("x\n")
    (r / "s.spef").write_text("x\n")
    assert subprocess.run(["bash", script], cwd=r, capture_output=True).returncode == 0   # ignored
    (r / "a.txt").write_text("changed\n")
    (r / "new.md").write_text("x\n")
    bad = subprocess.run(["bash", script], cwd=r, capture_output=True, text=True)
    assert bad.returncode == 1
    assert "FAIL the run changed the tree" in bad.stdout
    assert " M a.txt" in bad.stdout and "?? new.md" in bad.stdout
