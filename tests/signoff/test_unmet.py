"""One list of unmet figures: targets.toml against the committed reports -> reports/unmet.md;
make release refuses while it has a row."""
import os
import re
import subprocess
import sys

import pytest

from kompa.errors import KompaError
from kompa.signoff import unmet as U

ROOT = os.getcwd()


def test_committed_targets_read_from_committed_reports():
    targets = U.load()
    assert len(targets) >= 29
    for t in targets:
        v, raw = U.measured(t)
        if v is None and "commit_column" in t:      # a speed figure of a failed or an older run: says which
            assert re.fullmatch(r"[^,]+, [0-9a-f]{7,40}, (failed run|no value|not measured since [0-9a-f]{7,40})", raw), raw
            continue
        assert v is not None, f"{t['figure']}: {raw} in {t['report']}"


def test_known_misses_are_listed():
    rows = U.unmet(U.load())
    figs = [r[0] for r in rows]
    assert any("xor2_1 sites to its site limit" in f for f in figs)      # 5 sites, limit 4 (twin 7)
    assert any("ss_100C_1v60" in f and "kompa_macro" in f for f in figs)


def _project(tmp_path, value):
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "r.md").write_text(f"| cell | ratio |\n|---|---|\n| a | {value} |\nspeed {value} x\n")
    (tmp_path / "targets.toml").write_text(
        '[[target]]\nfigure = "{row} ratio"\nmax = 1.0\nreport = "reports/r.md"\nrows = ["a"]\ncolumn = "ratio"\n'
        '[[target]]\nfigure = "speed"\nmin = 0.5\nreport = "reports/r.md"\npattern = "speed ([\\\\d.]+) x"\n')


def test_unmet_rows_and_release_refusal(tmp_path, monkeypatch):
    _project(tmp_path, 1.5)
    monkeypatch.chdir(tmp_path)
    targets, rows = U.write()
    assert [r[:3] for r in rows] == [("a ratio", "<= 1.0", "1.5")]
    assert "| a ratio | <= 1.0 | 1.5 | reports/r.md |" in open(U.UNMET).read()
    with pytest.raises(KompaError, match="refused: 1 figure"):
        U.release("1.0")
    assert not os.path.exists(U.CHANGELOG)


def test_release_when_every_figure_is_met(tmp_path, monkeypatch):
    _project(tmp_path, 0.7)
    monkeypatch.chdir(tmp_path)
    assert U.write()[1] == []
    U.release("1.0")
    assert "## 1.0 (" in open(U.CHANGELOG).read()
    with pytest.raises(KompaError, match="already has it"):
        U.release("1.0")


def _committed(*paths):
    """{path: (bytes, mtime)} of committed files: a refused release or a check leaves them alone."""
    return {p: (open(os.path.join(ROOT, p), "rb").read(), os.stat(os.path.join(ROOT, p)).st_mtime_ns)
            for p in paths if os.path.exists(os.path.join(ROOT, p))}


def test_make_release_refuses_with_one_line():
    before = _committed(U.UNMET, U.CHANGELOG)
    p = subprocess.run(["make", "-s", "release", "VERSION=9.9"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode != 0
    lines = [l for l in p.stderr.splitlines() if l.strip() and not l.startswith("make")]
    assert len(lines) == 1 and "release 9.9 refused" in lines[0] and "Traceback" not in p.stderr
    assert U.BUILD_UNMET in lines[0]
    assert _committed(U.UNMET, U.CHANGELOG) == before           # not even rewritten as it was


def test_bad_targets_file_is_one_line(tmp_path):
    (tmp_path / "t.toml").write_text('[[target]]\nfigure = "x"\nreport = "r"\nmax = 1\nmin = 0\npattern = "a"\n')
    with pytest.raises(KompaError, match="exactly one of max, min"):
        U.load(str(tmp_path / "t.toml"))


def test_check_prints_the_list_and_the_committed_one_is_current(tmp_path):
    """CI's `make unmet-check`: the list made now (into build/, here tmp) printed and equal to the
    committed reports/unmet.md, which stays untouched."""
    before = _committed(U.UNMET)
    out = tmp_path / "unmet.md"
    p = subprocess.run([sys.executable, "-m", "kompa.signoff", "unmet", "--check", "--out", str(out)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    assert "# Unmet figures" in p.stdout and "not met" in p.stdout
    assert out.read_text() == open(os.path.join(ROOT, U.UNMET)).read()
    assert _committed(U.UNMET) == before


def test_check_fails_on_a_stale_list_with_one_line(tmp_path):
    """A committed list one row off (a row dropped, a value changed, a line appended) against the
    list made now: one line naming the committed file and the first line that differs."""
    U.write(out=str(tmp_path / "fresh.md"))
    fresh = (tmp_path / "fresh.md").read_text()
    U.compare(str(tmp_path / "fresh.md"), str(tmp_path / "fresh.md"))
    lines = fresh.splitlines()
    row = next(k for k, l in enumerate(lines) if l.startswith("| ") and "---" not in l and k > 5)
    for name, text in (("dropped", "\n".join(lines[:row] + lines[row + 1:]) + "\n"),
                       ("changed", fresh.replace(lines[row], lines[row][:-1] + "x |", 1)),
                       ("appended", fresh + "| x | <= 1 | 2 | reports/x.md |\n")):
        stale = tmp_path / f"{name}.md"
        stale.write_text(text)
        assert text != fresh, name
        with pytest.raises(KompaError, match=rf"^{re.escape(str(stale))} is stale: .* differs at line \d+: ") as e:
            U.compare(str(stale), str(tmp_path / "fresh.md"))
        assert "\n" not in str(e.value)


@pytest.mark.parametrize("ratio, speed, unmet", [(1.0, 0.5, []), (1.01, 0.5, ["a ratio"]), (1.0, 0.49, ["speed"])])
def test_a_figure_exactly_at_its_target_is_met(tmp_path, monkeypatch, ratio, speed, unmet):
    """max = 1.0 met by 1.0 and not by 1.01; min = 0.5 met by 0.5 and not by 0.49."""
    _project(tmp_path, ratio)
    (tmp_path / "reports" / "r.md").write_text(f"| cell | ratio |\n|---|---|\n| a | {ratio} |\nspeed {speed} x\n")
    monkeypatch.chdir(tmp_path)
    assert [r[0] for r in U.unmet(U.load())] == unmet
