"""A target writes only what it measured: a report rewritten by one target keeps the sections
that other targets made (make faults once dropped 131 committed lines of reports/dynamic.md),
and generated files are readable by other users (0644, not the temp file's 0600)."""
import os
import shutil
import stat

from kompa.bench import dynamic as B
from kompa.bench.toolkit import merge_report
from kompa.draw.layout import Layout, write_atomic

REPORT = os.path.join("reports", "dynamic.md")


def _headings(text):
    return [ln for ln in text.splitlines() if ln.startswith("## ")]


def test_a_run_with_no_results_keeps_every_section(tmp_path, monkeypatch):
    """dynamic_report() with no results at all (a fresh checkout that ran only one target)
    leaves the committed report as it is."""
    committed = open(REPORT).read()
    assert len(_headings(committed)) >= 6
    (tmp_path / "reports").mkdir()
    shutil.copy(REPORT, tmp_path / "reports" / "dynamic.md")
    monkeypatch.setattr(B, "REPORTS", str(tmp_path / "reports"))
    monkeypatch.setattr(B, "load", lambda *a, **k: None)
    B.dynamic_report()
    assert open(tmp_path / "reports" / "dynamic.md").read() == committed


def test_a_new_section_replaces_only_its_own():
    committed = open(REPORT).read()
    pre = committed.split("## ")[0]
    new = pre + "## Faults (`make faults`)\n\nre-measured\n"
    out = merge_report(committed, new)
    assert _headings(out) == _headings(committed)
    assert "re-measured" in out
    assert len(out.splitlines()) < len(committed.splitlines())   # the old faults text is gone
    # every other section is word for word the committed one
    for h in _headings(committed)[:-1]:
        sec = committed.split(h)[1].split("\n## ")[0]
        assert sec in out, h


def test_generated_files_are_0644(tmp_path):
    old = os.umask(0o022)
    try:
        p = tmp_path / "v" / "kompa.lef"
        write_atomic(str(p), "VERSION 5.8 ;\n")
        assert stat.S_IMODE(os.stat(p).st_mode) == 0o644
        g = tmp_path / "g.gds"
        Layout("x").write_gds(str(g))
        assert stat.S_IMODE(os.stat(g).st_mode) == 0o644
    finally:
        os.umask(old)


def test_committed_views_are_readable():
    for f in os.listdir("lib"):
        mode = stat.S_IMODE(os.stat(os.path.join("lib", f)).st_mode)
        assert mode & 0o044 == 0o044, f"lib/{f} is {oct(mode)}"
