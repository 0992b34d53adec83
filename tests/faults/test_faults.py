"""The specification's three layout faults, each a patch (tests/faults/<fault>.patch) that tests/faultkit.py
applies to a copy of the tree under build/faults/<fault>/ (git apply, never the sources); the cell is
built in the copy and the check that must catch the fault fails there with its line, while the same check
passes on an unpatched copy (build/faults/unpatched/).  A patch that no longer applies fails its test."""
import os
import re
import subprocess
import sys

import pytest

import faultkit as F
from kompa.errors import KompaError

JOBS = min(3, len(os.sched_getaffinity(0)))
ROOT = F.ROOT
# the check each patch's header must name, with the function that runs it (tests/faults/incopy.py)
CHECK_WORDS = {"hold": ("hold-phase droop test", "hold_one"), "ckdly": ("CLKd delay test", "ckdly_one"),
               "glitch": ("output-glitch invariant", "glitch_one")}


@pytest.fixture(scope="module")
def runs():
    """Every fault on its patched copy and the checks on the unpatched copy, once (at most JOBS tools)."""
    return F.run_all(jobs=JOBS)


def test_the_three_faults_of_the_specification():
    assert F.FAULTS == {"keeper_open": ("dor8_cp", "hold", "the hold-phase droop test"),
                        "ckdly_cut": ("ckdly_1", "ckdly", "the CLKd delay test"),
                        "clk_swap": ("dor8_cp", "glitch", "the output-glitch invariant")}
    assert sorted(f for f in os.listdir(F.PATCHES) if f.endswith(".patch")) == sorted(f"{n}.patch" for n in F.FAULTS)


@pytest.mark.parametrize("name", list(F.FAULTS))
def test_unpatched_copy_passes_the_check(runs, name):
    r = runs[F.UNPATCHED]
    assert "error" not in r, r.get("error")
    res = r[F.check_key(name)]
    print(f"unpatched copy: {F.FAULTS[name][2]}: {res['summary']}")
    assert res["pass"], f"{F.FAULTS[name][2]} fails on the unpatched copy: {res['summary']}"


@pytest.mark.parametrize("name", list(F.FAULTS))
def test_fault_is_caught_by_its_check(runs, name):
    r = runs[name]
    assert "error" not in r, r.get("error")          # a patch that does not apply (or a copy that did not run)
    res = r[F.check_key(name)]
    line = f"{name}: {F.FAULTS[name][2]}: {res['summary']}" + ("" if res["summary"].endswith(("PASS", "FAIL")) else
                                                                (": PASS" if res["pass"] else ": FAIL"))
    print(line)
    assert not res["pass"], f"{F.FAULTS[name][2]} misses {name}: {res['summary']}"
    assert runs[F.UNPATCHED][F.check_key(name)]["pass"]


def test_the_patches_change_the_copies_only(runs):
    """Each patched copy's file differs from the source; the unpatched copy's equals it."""
    for n in F.FAULTS:
        for f in F.patched_files(F.read_patch(F.patch_path(n))):
            src = open(os.path.join(ROOT, f)).read()
            assert open(os.path.join(F.WORK, F.UNPATCHED, f)).read() == src, f
            assert open(os.path.join(F.WORK, n, f)).read() != src, (n, f)
            assert "deliberate test bug" not in src, f


@pytest.mark.parametrize("name", list(F.FAULTS))
def test_patch_says_what_it_is(name):
    """Its first line says it is a deliberate test bug; its header names the check that must catch it;
    it patches kompa/ only, and each line it adds under a comment of its own."""
    text = F.read_patch(F.patch_path(name))
    head = F.header(text)
    assert head[0].startswith("Deliberate test bug"), head[0]
    words, fn = CHECK_WORDS[F.FAULTS[name][1]]
    assert words in " ".join(head[:3]) and fn in " ".join(head[:4]), head[:4]
    assert F.FAULTS[name][0] in " ".join(head)
    files = F.patched_files(text)
    assert files and all(f.startswith("kompa/") for f in files), files
    added = [ln[1:] for ln in text.splitlines() if ln.startswith("+") and not ln.startswith("+++")]
    assert f"# deliberate test bug (tests/faults/{name}.patch)" in added[0].strip(), added[:1]


def test_a_patch_that_does_not_apply_fails(tmp_path):
    """The context of a patch garbled (the source it was made against changed): git apply refuses and the
    kit says so in one line; a missing patch too; never a skip."""
    text = F.read_patch(F.patch_path("keeper_open"))
    bad = tmp_path / "keeper_open.patch"
    bad.write_text(text.replace("        for j in rows:\n", "        for j in sorted(rows):\n", 1))
    dest = F.make_copy("notapply")
    with pytest.raises(KompaError, match="does not apply to the copy"):
        F.apply_patch(dest, str(bad))
    with pytest.raises(KompaError, match="fault patch .*missing.patch"):
        F.apply_patch(dest, str(tmp_path / "missing.patch"))
    noop = tmp_path / "noop.patch"
    noop.write_text("Deliberate test bug.\n")
    with pytest.raises(KompaError, match="no file to patch"):
        F.apply_patch(dest, str(noop))


def test_a_patch_goes_only_into_a_copy(tmp_path):
    with pytest.raises(KompaError, match="only into a copy under"):
        F.apply_patch(ROOT, F.patch_path("keeper_open"))
    with pytest.raises(KompaError, match="only into a copy under"):
        F.apply_patch(str(tmp_path), F.patch_path("keeper_open"))


def test_the_copy_runs_its_own_kompa(tmp_path):
    """incopy.py refuses a kompa that is not the copy's (here the main tree's, first on PYTHONPATH)."""
    dest = os.path.abspath(F.make_copy("foreign"))
    p = subprocess.run([sys.executable, F.INCOPY, "--out", str(tmp_path / "r.json"), "hold:dor8_cp"], cwd=dest,
                       env={**os.environ, "PYTHONPATH": ROOT}, capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(err) == 1 and "not from the copy" in err[0], p.stderr
    assert not (tmp_path / "r.json").exists()
    with pytest.raises(KompaError, match="did not run: incopy: error: unknown check 'melt:dor8_cp'"):
        F.run_in_copy(dest, ["melt:dor8_cp"])


def test_the_report_section_names_every_fault():
    """reports/dynamic.md's section (make faults) has a row per fault with its check caught."""
    text = open(os.path.join(ROOT, "reports", "dynamic.md")).read()
    sec = text.split("## Faults (`make faults`)", 1)[1].split("\n## ", 1)[0]
    for n, (cell, check, _) in F.FAULTS.items():
        rows = re.findall(rf"^\| {n} \| {cell} \| {re.escape(F.NAMES[check])} \| PASS: .* \| FAIL: .* \| (\d+) \| (.*) \|$",
                          sec, re.M)
        assert len(rows) == 1 and F.NAMES[check] in rows[0][1], (n, rows)
