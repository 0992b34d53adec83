"""A kit that is not there (PDK=nokit, PDK_ROOT an empty folder): every entry point of kompa/ (and the
test machinery's own command lines that make runs) ends with one line naming nokit and a non-zero exit,
no traceback, and writes nothing into the tree.  The list of entry points is checked against the
modules with a __main__ and the Makefile's `$(PY) -m` and `$(PY) tests/...py` lines, so a new one cannot
be left out."""
import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

ENTRIES = [
    ("kompa", ["gds"]), ("kompa", ["cdl"]), ("kompa", ["report"]), ("kompa", ["all", "--cell", "inv_1"]),
    ("kompa.views", ["views"]), ("kompa.views", ["datasheets"]),
    ("kompa.views.corners", []), ("kompa.views.validate", []),
    ("kompa.views.libdiff", ["lib/kompa__tt_025C_1v80.lib", "lib/kompa__ss_100C_1v60.lib"]),
    ("kompa.char.characterize", ["--cell", "inv_1"]),
    ("kompa.char.stepstudy", ["--cell", "inv_1"]),
    ("kompa.bench.fold", ["--cell", "inv_1"]),
    ("kompa.macro", ["all"]), ("kompa.macro", ["build", "--width", "8"]), ("kompa.macro", ["vectorfile"]),
    ("kompa.macro", ["report"]), ("kompa.macro", ["leakstudy"]),
    ("kompa.bench.dynamic", ["dynamic"]), ("kompa.bench.dynamic", ["leakage"]), ("kompa.bench.compare", []),
    ("kompa.bench.paper", ["table"]), ("kompa.bench.paper", ["report"]),
    ("kompa.bench.seqsim", []), ("kompa.bench.seqcompare", []),
    ("kompa.blocks.flow", ["tests/cases/block_small.v", "block_small"]), ("kompa.blocks.designs", []),
    ("kompa.blocks.seqmap", []), ("kompa.blocks.orfs", ["dont-use"]), ("kompa.blocks.orfs", ["run"]),
    ("kompa.blocks.macroblock", []), ("kompa.blocks.secded", []),
    ("kompa.signoff", ["unmet"]), ("kompa.signoff", ["unmet", "--check"]), ("kompa.signoff", ["release", "9.9"]),
    ("kompa.signoff.benchci", []), ("kompa.signoff.libcheck", []),
    ("kompa.signoff.verdict", ["--since", "0"]),
    ("tests/damagekit.py", []), ("tests/faultkit.py", []), ("tests/mutants.py", []),
]


def _command(mod):
    """python -m <module>, or python <script> for the test machinery's command lines."""
    return [sys.executable, mod] if mod.endswith(".py") else [sys.executable, "-m", mod]


def _status():
    """git status --porcelain of the tree; git missing or failing fails the test (a tree check that
    cannot run is never a pass)."""
    try:
        p = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    except OSError as e:
        pytest.fail(f"the tree check cannot run: git could not start ({e.strerror})")
    if p.returncode != 0:
        pytest.fail(f"the tree check cannot run: git status exited with {p.returncode}: {' '.join(p.stderr.split())[:200]}")
    return p.stdout


def test_every_entry_point_is_listed():
    mains = set()
    for dp, _, fn in os.walk(os.path.join(ROOT, "kompa")):
        for f in fn:
            p = os.path.join(dp, f)
            if f.endswith(".py") and (f == "__main__.py" or '__name__ == "__main__"' in open(p).read()):
                m = os.path.relpath(p, ROOT)[:-3].replace(os.sep, ".")
                m = m[:-len(".__main__")] if m.endswith(".__main__") else m
                if m == "kompa.cli":
                    m = "kompa"          # python -m kompa runs kompa/cli.py
                mains.add(m)
    made = set(re.findall(r"\$\(PY\) -m (kompa[\w.]*)", open(os.path.join(ROOT, "Makefile")).read()))
    made |= {"kompa"} if "$(KOMPA)" in open(os.path.join(ROOT, "Makefile")).read() else set()
    made |= set(re.findall(r"\$\(PY\) (tests/[\w/]+\.py)", open(os.path.join(ROOT, "Makefile")).read()))
    listed = {m for m, _ in ENTRIES}
    assert mains | made <= listed, f"entry points without a nokit case: {sorted(mains | made - listed)}"


def test_nokit_is_one_line_everywhere(tmp_path):
    """Each entry point with PDK=nokit and PDK_ROOT=<empty folder>: exit non-zero, the last line of
    stderr names nokit, no traceback; the tree (git status) as it was."""
    empty = tmp_path / "pdk"
    empty.mkdir()
    env = {**os.environ, "PDK": "nokit", "PDK_ROOT": str(empty)}
    before = _status()
    bad = []
    for mod, args in ENTRIES:
        p = subprocess.run(_command(mod) + args, cwd=ROOT, env=env, capture_output=True, text=True)
        err = p.stderr.strip().splitlines()
        what = " ".join(["python"] + _command(mod)[1:] + args)
        if p.returncode == 0:
            bad.append(f"{what}: exit 0")
        elif not err or "nokit" not in err[-1]:
            bad.append(f"{what}: last stderr line {err[-1:] or 'none'} does not name nokit")
        elif "Traceback" in p.stderr:
            bad.append(f"{what}: a traceback")
        elif len(err) != 1:
            bad.append(f"{what}: {len(err)} lines on stderr")
    assert bad == [], bad
    assert _status() == before, "an entry point with PDK=nokit changed the tree"
    assert os.listdir(empty) == []


def test_the_message_names_kit_and_folder(tmp_path, monkeypatch):
    from kompa.errors import KompaError
    from kompa.verify import pdk, pdk_file, pdk_root
    monkeypatch.setenv("PDK", "nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert pdk() == "nokit"
    with pytest.raises(KompaError, match=rf"^PDK=nokit: {re.escape(str(tmp_path))} holds no nokit \(PDK_ROOT\)$"):
        pdk_root()
    with pytest.raises(KompaError, match="holds no nokit"):
        pdk_file("libs.tech", "magic", "{pdk}.magicrc")
    # the name is a folder of $PDK_ROOT: with one there, the kit's files are looked up in it by name
    (tmp_path / "nokit").mkdir()
    assert pdk_file("libs.tech", "magic", "{pdk}.magicrc") == str(tmp_path / "nokit" / "libs.tech" / "magic" /
                                                                  "nokit.magicrc")
    monkeypatch.delenv("PDK")
    assert pdk() == "sky130A"


@pytest.mark.parametrize("how", ["no git", "git fails"])
def test_the_tree_check_fails_when_git_cannot_run(tmp_path, monkeypatch, how):
    """Planted: git not on PATH, or a git that exits 1 (the check compared None with None and passed)."""
    if how == "git fails":
        (tmp_path / "git").write_text("#!/bin/sh\necho 'fatal: not a git repository' >&2\nexit 1\n")
        (tmp_path / "git").chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(pytest.fail.Exception, match=r"^the tree check cannot run: git"):
        _status()
