"""kompa/bench/fold.py: the fold search's cuts, template limits, bounds, winner and determinism."""
import os
import subprocess
import sys
from dataclasses import replace

import pytest

from kompa import cells, tech
from kompa.bench import fold as F
from kompa.errors import KompaError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def test_a_row_is_cut_at_each_inner_diffusion_token_and_at_a_break():
    toks = "VGND A m B Y . . . Y C VGND".split()
    cuts = [(" ".join(a), " ".join(b)) for a, b in F.pieces(toks)]
    assert ("VGND A m", "m B Y . . . Y C VGND") in cuts  # at m: both pieces keep it
    assert ("VGND A m B Y", "Y C VGND") in cuts          # at the break: nothing shared
    assert len(cuts) == 2                                # a cut beside the break is the break itself
    assert all(a.split()[0] != "." and a.split()[-1] != "." and b.split()[-1] != "." for a, b in cuts)
    assert F.pieces("VGND A Y".split()) == []            # one gate: nothing to fold


def test_the_width_limits_come_from_the_template():
    for tall in (False, True):
        for pol in ("n", "p"):
            for j, wo, wi in F.gap_options(pol, tall):
                lo, hi = tech.gap_limits(pol, j)
                if pol == "n":
                    bottom = tech.TALL_N_BOTTOM if tall else tech.N_OUTER_BOTTOM
                    top = tech.TALL_N_INNER_TOP if tall else tech.N_INNER_TOP
                    assert wo == tech.snap(lo - bottom) and wi == tech.snap(top - hi)
                else:
                    top = tech.TALL_P_TOP if tall else tech.P_OUTER_TOP
                    assert wo == tech.snap(top - lo) and wi == tech.snap(hi - tech.P_INNER_BOTTOM)
    assert F.sized("VGND A:1 m B:0.5 Y".split(), 0.68) == "VGND A:0.68 m B:0.5 Y".split()
    assert F.sized("VPWR A:1.65:0.18 Y".split(), 0.975) == "VPWR A:0.975:0.18 Y".split()
    assert F.sized("VGND A Y".split(), 0.68, 0.65) == "VGND A:0.65 Y".split()       # the default width
    with pytest.raises(KompaError):
        F.sized("VGND A Y".split(), 0.68)


def test_zero_bounds_and_a_cell_without_rows_are_errors():
    with pytest.raises(KompaError, match="shape bound"):
        F.shapes(cells.get("nor2_1"), 0)
    with pytest.raises(KompaError, match="--candidates"):
        F.search("nor2_1", max_candidates=0, delay=False)
    with pytest.raises(KompaError, match="--routes"):
        F.search("nor2_1", max_routes=0, delay=False)
    with pytest.raises(KompaError):
        F.search("nosuch", delay=False)


@pytest.mark.parametrize("order", [0, 1])
def test_the_least_wins_in_either_order(order):
    s = cells.get("nor2_1")
    a = (3, 3, 50, "a", "", "", "", s)
    b = (3, 3, 53, "a", "", "", "", s)          # more li1
    c = (3, 2, 70, "z", "", "", "", s)          # fewer poly contacts
    d = (4, 1, 10, "a", "", "", "", s)          # wider
    wins = [a, b, c, d] if order == 0 else [d, c, b, a]
    assert F.best(wins) is c
    assert F.best([a, b] if order == 0 else [b, a]) is a
    with pytest.raises(KompaError):
        F.best([])


def _winner(routes=5):
    r = F.search("nor2_1", max_routes=routes, delay=False, log=lambda m: None)
    assert r["winner"] is not None and r["best"] == 3 < r["now"] == 4
    return F.rows_text(r["winner"])


def test_the_same_winner_twice_and_under_another_hash_seed():
    first = _winner()
    assert first == _winner()
    code = ("from kompa.bench import fold as F\n"
            "r = F.search('nor2_1', max_routes=5, delay=False, log=lambda m: None)\n"
            "print(F.rows_text(r['winner']))\n")
    for seed in ("1", "12345"):
        p = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                           env={**os.environ, "PYTHONHASHSEED": seed})
        assert p.returncode == 0, p.stderr[-400:]
        assert p.stdout.strip() == first


def test_the_winner_assembles_and_keeps_the_cell_s_devices_and_pins():
    r = F.search("nor2_1", max_routes=5, delay=False, log=lambda m: None)
    w, s = r["winner"], cells.get("nor2_1")
    from kompa.draw import assembler
    lay = assembler.assemble(w)
    assert lay.meta["sites"] == 3 and set(lay.meta["pins"]) == set(s.pins)
    key = lambda spec: sorted((d.kind, min(d.d, d.s), max(d.d, d.s), d.g) for d in spec.devices())
    assert key(w) == key(s)                      # the same transistors, only placed and sized anew


def test_a_planted_candidate_with_an_unreachable_pin_or_a_broken_row_is_never_chosen(monkeypatch):
    """Two planted narrower shapes: one leaves pin B on no device (the assembler refuses it), one
    whose inner row ends on a gate (no placement); the real shapes follow. Neither planted one wins."""
    s = cells.get("nor2_1")
    real, made = F.shapes(s)
    bad_pin = (2, True, ("fold", "VGND A:0.84 Y".split(), "VGND A:0.84 Y".split()),
               ("fold", "VPWR A:1.65:0.18 m0".split(), "m0 A:1.65:0.18 Y".split()))
    bad_row = (2, True, ("fold", "VGND A:0.84 Y".split(), "VGND B:0.84".split()),
               ("fold", "VPWR A:1.65:0.18 m0".split(), "m0 B:1.65:0.18 Y".split()))
    monkeypatch.setattr(F, "shapes", lambda spec, limit=F.MAX_SHAPES: ([bad_pin, bad_row] + real, made + 2))
    r = F.search("nor2_1", max_routes=5, delay=False, log=lambda m: None)
    assert r["winner"] is not None and r["best"] == 3
    assert "B" in r["winner"].ni + r["winner"].n and "B" in r["winner"].pi + r["winner"].p
    assert sorted(t[0] for t in r["stopped"])[:2] == [2, 2]      # both planted shapes were tried and refused


def test_the_delay_judge_refuses_a_slower_schematic():
    """nor2_1 folded into 3 sites puts its series pfets in narrow strips: its schematic is slower than
    the delay row allows, so the search keeps 4 sites and says why."""
    r = F.search("nor2_1", max_routes=5, log=lambda m: None)
    assert r["winner"] is None and r["best"] == r["now"] == 4
    assert r["delay_limit"] >= 1.2
    table = F.table([r])
    assert "| nor2_1 | 4 | 4 | 3 |" in table and "schematic delay" in table


def test_make_fold_prints_its_table(tmp_path):
    p = subprocess.run([sys.executable, "-m", "kompa.bench.fold", "--cell", "nor2_1", "--routes", "3", "--no-delay"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-400:]
    assert "| nor2_1 | 4 |" in p.stdout and "no winner here is for adoption" in p.stdout
    few = F.search("nor2_1", max_candidates=3, delay=False, log=lambda m: None)
    assert few["examined"] == 3 and "candidate bound" in F.table([few])
    bad = subprocess.run([sys.executable, "-m", "kompa.bench.fold", "--cell", "nor2_1", "--routes", "0"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and "Traceback" not in bad.stderr and "--routes" in bad.stderr


class _FakeJudge:
    """The delay judgement with a fixed ratio for every schematic (the gate's boundary alone)."""
    value = 1.2

    def __init__(self, name):
        self.limit = 1.2

    def ratio(self, spec):
        return self.value


@pytest.mark.parametrize("value,wins", [(1.2, True), (1.2001, False), (1.1999, True)])
def test_the_delay_gate_at_its_limit(monkeypatch, value, wins):
    monkeypatch.setattr(_FakeJudge, "value", value)
    monkeypatch.setattr(F, "DelayJudge", _FakeJudge)
    r = F.search("nor2_1", max_routes=5, log=lambda m: None)
    assert (r["winner"] is not None) == wins
    if not wins:
        assert "over 1.20" in F.table([r])


@pytest.mark.parametrize("text", [None, "# compare\n\nno table here\n",
                                  "| cell | kit reference |\n|---|---|\n| nor2_1 | x |\n"])
def test_the_delay_row_missing_or_garbled_is_an_error(monkeypatch, tmp_path, text):
    from kompa.bench import compare as B
    path = tmp_path / "compare_hd.md"
    if text is not None:
        path.write_text(text)
    orig = B.parse_report
    monkeypatch.setattr(B, "parse_report", lambda p=str(path): orig(p))
    with pytest.raises(KompaError):
        F.search("nor2_1", max_routes=5, log=lambda m: None)


@pytest.mark.parametrize("order", [0, 1])
def test_the_reported_refusal_is_the_narrowest_that_got_furthest_in_either_order(order):
    s = cells.get("nor2_1")
    rows = [(3, s, "placement", 1), (3, s, "delay", 2), (4, s, "routed only at 5 sites", 4), (3, s, "delay again", 2)]
    if order:
        rows = rows[::-1]
    got = F.next_narrower(rows)
    assert got[0] == 3 and got[3] == 2 and got[2] == ("delay" if order == 0 else "delay again")
    with pytest.raises(KompaError):
        F.next_narrower([])
