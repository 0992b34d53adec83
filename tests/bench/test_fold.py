"""kompa/bench/fold.py: the fold search's cuts, template limits, bounds, winner and determinism."""
import os
import subprocess
import sys
from dataclasses import replace

import pytest

from kompa import cells, tech
from kompa.bench import compare as B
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
    with pytest.raises(KompaError, match="--judged"):
        F.search("nor2_1", max_judged=0, delay=False)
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
    assert min(r["delay_limit"].values()) >= 1.2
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
    """The delay judgement with fixed verdicts (the search's handling of the gate alone): the
    schematic passes; the extracted layout passes or not as `extracted_ok` says."""
    extracted_ok = True
    limit = {20e-15: 1.2, 50e-15: 1.2}

    def __init__(self, name):
        pass

    def schematic(self, spec):
        return None

    def extracted(self, spec, lay):
        assert lay.meta["sites"] < 4               # the routed layout itself is judged
        return None if self.extracted_ok else "extracted delay 1.30 x the kit layout at 20 fF, over 1.20"


@pytest.mark.parametrize("ok", [True, False])
def test_a_routed_layout_too_slow_once_extracted_is_not_taken(monkeypatch, ok):
    monkeypatch.setattr(_FakeJudge, "extracted_ok", ok)
    monkeypatch.setattr(F, "DelayJudge", _FakeJudge)
    r = F.search("nor2_1", max_routes=5, log=lambda m: None)
    assert (r["winner"] is not None) == ok and r["extracted"] >= 1
    if not ok:
        assert r["best"] == r["now"] == 4 and r["extracted"] <= r["routed"]
        assert "before it: extracted delay 1.30 x the kit layout at 20 fF, over 1.20 (3 sites)" in F.table([r])


def _judge(got):
    """A DelayJudge whose bench gives `got` {load: delay} for the candidate; the kit 100 ps at both
    loads, the limits 1.2 at 20 fF and 1.3 at 50 fF."""
    j = F.DelayJudge.__new__(F.DelayJudge)
    j.kit = {20e-15: 100.0, 50e-15: 100.0}
    j.limit = {20e-15: 1.2, 50e-15: 1.3}
    j._delays = lambda dut: got
    return j


@pytest.mark.parametrize("d20,d50,verdict", [
    (120.0, 130.0, None),                       # at both limits
    (119.99, 129.99, None),                     # just inside at both
    (120.01, 100.0, "at 20 fF, over 1.20"),     # just past at 20 fF, 50 fF well inside
    (100.0, 130.01, "at 50 fF, over 1.30"),     # just past at 50 fF, 20 fF well inside
    (150.0, 140.0, "1.50 x the kit layout at 20 fF"),   # both past: the worse one (20 fF) named
    (140.0, 170.0, "1.70 x the kit layout at 50 fF"),   # both past, the other way round
])
def test_the_delay_gate_at_each_load(d20, d50, verdict):
    got = _judge({20e-15: d20, 50e-15: d50})._verdict(None, "extracted")
    if verdict is None:
        assert got is None
    else:
        assert got is not None and verdict in got and got.startswith("extracted delay")


POINTS = f"""{B.POINTS_HEAD}
|---|---|---|---|---|---|---|---|
| nor2_1 | kompa nor2_1 | 50 | 20 | 130.0 (Af->Yr) | 1 | 1 | 1 |
| nor2_1 | kompa nor2_1 | 50 | 50 | 260.0 (Af->Yr) | 1 | 1 | 1 |
| nor2_1 | kompa nor2_1 | 200 | 20 | 999.0 (Af->Yr) | 1 | 1 | 1 |
| nor2_1 | hd nor2_1 | 50 | 20 | 10.0 (Af->Yr) | 1 | 1 | 1 |
| nor2_1 | hd-x nor2_1 | 50 | 20 | 100.0 (Af->Yr) | 1 | 1 | 1 |
| nor2_1 | hd-x nor2_1 | 50 | 50 | 200.0 (Af->Yr) | 1 | 1 | 1 |
"""


def test_the_current_layout_s_ratios_come_from_the_points_table(tmp_path):
    path = tmp_path / "compare_hd.md"
    path.write_text(POINTS)
    got = F.current_ratios("nor2_1", str(path))
    assert got == pytest.approx({20e-15: 1.3, 50e-15: 1.3})


def test_a_tree_twin_s_rows_are_read_by_their_side():
    """par4_1's reference is three kit xor2_1 ('hd-x 3x xor2_1'): its rows count as the kit's
    extracted layout (the 50 fF judge found none under 'hd-x par4_1' and left par4_1 unsearched)."""
    got = F.current_ratios("par4_1")             # the committed report
    pts = B.parse_points()
    assert got[20e-15] == pytest.approx(pts[("par4_1", "kompa", 50.0, 20.0)] / pts[("par4_1", "hd-x", 50.0, 20.0)])
    assert set(got) == set(F.JUDGED_LOADS)


@pytest.mark.parametrize("why", ["wrong level", "no delay"])
def test_a_candidate_without_a_delay_on_the_bench_is_refused_not_an_error(why):
    """A candidate whose bench run shows a wrong output level or no output edge is refused with
    the reason (ebufn_1's search stopped whole on one); the kit's reference without a delay is an error."""
    j = _judge({})
    got = ("wrong level at 20 fF: step 3 Z=0.90 V, expected 1" if why == "wrong level"
           else "the compare bench gave no delay at 50 fF")
    j._delays = lambda dut: got
    assert j._verdict(None, "schematic") == f"schematic: {got}"
    with pytest.raises(KompaError):
        j._kit(B.Dut("hd-x x", "x", "", [], [], [], {}, 1.0))


@pytest.mark.parametrize("judged", [1, 2])
def test_the_delay_run_bound_stops_the_search_by_count(monkeypatch, judged):
    """--judged bounds the bench runs (an envelope is one that no sizing count holds): the search ends
    after that many, saying so; a bound one larger runs one more."""
    calls = []

    class Slow(_FakeJudge):
        def schematic(self, spec):
            calls.append(spec)
            return "schematic delay 1.50 x the kit layout at 50 fF, over 1.20"
    monkeypatch.setattr(F, "DelayJudge", Slow)
    r = F.search("nand3_1", log=lambda m: None, max_judged=judged)
    assert len(calls) == judged == r["delay_runs"]
    assert "the delay-run bound" in F.table([r]) and f"({judged} bench runs)" in F.table([r])


@pytest.mark.parametrize("text", [None, "# compare\n\nno table here\n",
                                  POINTS.replace("| 260.0 (Af->Yr)", "| x (Af->Yr)"),
                                  POINTS.replace("| nor2_1 | hd-x nor2_1 | 50 | 50 | 200.0", "| nor2_1 | hd nor2_1 | 50 | 50 | 200.0")])
def test_the_delay_row_missing_or_garbled_is_an_error(monkeypatch, tmp_path, text):
    from kompa.bench import compare as B
    path = tmp_path / "compare_hd.md"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(B, "REPORT", str(path))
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


def test_a_winner_an_earlier_run_wrote_goes_when_the_search_finds_none(monkeypatch, tmp_path):
    monkeypatch.setattr(F, "WORK", str(tmp_path))
    stale = tmp_path / "nor2_1.txt"
    stale.write_text("[nor2_1]\ntall = true\n")
    assert F.main(["--cell", "nor2_1", "--routes", "5", "-j", "1"]) == 0
    assert not stale.exists()                    # nor2_1 has no narrower placement within the delay row


@pytest.mark.parametrize("argv", [["--cell", "nor2_1", "--skip", "nor2_1"], ["--cell", "nor2_1", "--skip", "nosuch"],
                                  ["--cell", "nor2_1", "--judged", "0"]])
def test_skipping_every_cell_an_unknown_skip_or_a_zero_run_bound_is_one_line(capsys, argv):
    assert F.main(argv + ["-j", "1", "--no-delay"]) != 0
    err = capsys.readouterr().err
    assert "Traceback" not in err and err.strip().count("\n") == 0 and "fold" in err
