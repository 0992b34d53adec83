"""The paper bench's plots are part of its output: a missing matplotlib fails `make paper` with one line
before the report is written (kompa/bench/toolkit.py pyplot), never a report without plots and a pass."""
import sys

from kompa.bench import paper


def test_missing_matplotlib_fails_with_one_line_and_writes_nothing(monkeypatch, capsys, tmp_path):
    """Planted: matplotlib cannot be imported (its sys.modules entry is None)."""
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    monkeypatch.setitem(sys.modules, "matplotlib.pyplot", None)
    monkeypatch.setattr(paper, "REPORT", str(tmp_path / "paper.md"))
    monkeypatch.setattr(paper, "WORK", str(tmp_path / "work"))
    assert paper.main(["report"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert err == ["kompa.bench.paper: error: matplotlib is not installed (pip install -r requirements.txt): "
                   "the plots cannot be made"]
    assert not (tmp_path / "paper.md").exists() and not (tmp_path / "work").exists()
