"""The Liberty check's sequential decks (kompa/signoff/deck_seq.py): dfxtp_1, dfrtp_1 and dlxtp_1
at tt_025C_1v80 against the committed Liberty (one run, module fixture; the damaged copies below
reuse its measurements from the check's cache: their deck inputs are the same).  Every entry kind
passes, min_pulse_width included since the Liberty takes the worse of both stored values (issue 24
item 4); a point moved just past its tolerance fails with one line naming cell, pin, entry and
corner, and just inside it passes."""
import os
import re

import pytest

from kompa import cells
from kompa.signoff import deck_seq as D
from kompa.signoff import libcheck

CORNER = "tt_025C_1v80"
LIB = os.path.join("lib", f"kompa__{CORNER}.lib")
CELLS = ["dfxtp_1", "dfrtp_1", "dlxtp_1"]


@pytest.fixture(scope="module")
def checked():
    usage = []
    fails, results = libcheck.check_lib(LIB, CORNER, CELLS, jobs=2, progress=None, usage=usage)
    print(f"deck_seq: {len(results)} points, ngspice CPU {sum(usage):.1f} s for the runs made now (cached by test_libcheck.py)")
    return fails, results


# --- pure checks of the stimuli (no simulation) ----------------------------------------------------------
def test_leakage_states_reach_only_states_the_cell_can_be_in():
    R = D.Roles(cells.get("dfrtp_1"))
    assert D.leak_stim(R, D.parse_when("CLK&D&!RESET_B&Q")) is None          # reset forces Q = 0
    s = D.leak_stim(R, D.parse_when("CLK&!D&RESET_B&Q"))
    # the stored 1 is clocked in first (D = 1 at the clock pulse), then CLK = 1 and D = 0
    assert s.value("D", 1.0) == 1 and s.value("CLK") == 1 and s.value("D") == 0
    L = D.Roles(cells.get("dlxtp_1"))
    assert D.leak_stim(L, D.parse_when("D&GATE&!Q")) is None                  # transparent: Q = D
    G = D.Roles(cells.get("dlclkp_1"))
    assert D.leak_stim(G, D.parse_when("!CLK&GATE&GCLK")) is None            # GCLK = CLK & latched
    s = D.leak_stim(G, D.parse_when("CLK&!GATE&GCLK"))
    assert s.value("GATE", 0.9) == 1 and s.value("CLK") == 1 and s.value("GATE") == 0
    assert D.parse_when("A|B") is None


def test_constraints_the_cell_has_not_give_no_trials():
    R = D.Roles(cells.get("dfxtp_1"))
    assert D.cons_trials(R, "setup_falling", "D", "CLK", "rise_constraint") is None     # wrong edge
    assert D.cons_trials(R, "recovery_rising", "D", "CLK", "rise_constraint") is None
    fam, alts = D.cons_trials(R, "min_pulse_width", "CLK", "CLK", "fall_constraint")
    assert fam == "width" and len(alts) == 2
    # the two alternatives capture opposite bits
    assert {a(0.3)[1] for a in alts} == {("final", 1), ("final", 0)}
    # a pulse narrower than its own ramps (0.1 ns 20-80 %: 0.167 ns) cannot be driven
    with pytest.raises(D.Overlap):
        alts[0](0.15)[0].pwl("CLK", 1.8)
    alts[0](0.17)[0].pwl("CLK", 1.8)


def test_clear_arc_alternatives_cover_clk_and_d():
    R = D.Roles(cells.get("dfrtp_1"))
    st = D.arc_stims(R, "clear", "RESET_B", "Q", "fall", 0.1)
    assert sorted((s.value("CLK"), s.value("D")) for s, _ in st) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert D.arc_stims(R, "clear", "RESET_B", "Q", "rise", 0.1) == []           # a clear never raises Q


# --- the decks against the committed Liberty -------------------------------------------------------------
def test_every_entry_kind_passes(checked):
    fails, results = checked
    kinds = {libcheck.category(p) for p, *_ in results}
    for k in ("rising_edge cell_rise", "rising_edge fall_transition", "clear cell_fall", "cell_rise", "rise_power",
              "fall_power", "rise_capacitance", "capacitance", "leakage_power", "cell_leakage_power",
              "setup_rising rise_constraint", "hold_rising fall_constraint", "recovery_rising rise_constraint",
              "removal_rising rise_constraint", "setup_falling fall_constraint", "min_pulse_width fall_constraint"):
        assert k in kinds, k
    bad = [line for p, m, ok, line, *_ in results if not ok]
    assert not bad, "\n".join(bad)
    assert all(m is not None for p, m, ok, line, *_ in results), "a point without a measured value"


def test_pulse_widths_hold_both_stored_values(checked):
    """Every min_pulse_width point has two alternatives (capture 1 and capture 0, or D = 0 / 1 under
    an asynchronous pulse); the committed Liberty (the worse of storing 0 and storing 1) matches the
    larger within a grid step, and dfxtp_1's low pulse capturing a 0 needs a wider pulse."""
    _, results = checked
    for p, m, ok, line, vals in results:           # vals: the deck's alternatives (libcheck.check_lib)
        if p.ttype != "min_pulse_width":
            continue
        assert len(vals) == 2 and None not in vals, line
        if p.pin in ("CLK", "GATE"):
            assert abs(max(vals) - p.value) <= libcheck.TOLERANCES["constraint"][1] + 1e-9, (line, vals)
    (v1, v0), = [vals for p, m, ok, line, vals in results
                 if p.cell == "kompa__dfxtp_1" and p.ttype == "min_pulse_width" and p.entry == "fall_constraint"]
    assert v0 >= v1 + 2 * D.GRID - 1e-9, (v1, v0)


# --- planted values on a copy ----------------------------------------------------------------------------
def _block(text, start):
    """The end index of the brace block opening at or after start."""
    k = text.index("{", start)
    depth = 0
    for n in range(k, len(text)):
        depth += {"{": 1, "}": -1}.get(text[n], 0)
        if depth == 0:
            return n + 1
    raise ValueError("unbalanced")


def plant(text, p, value):
    """The Liberty text with point p's number set to value (its cell, pin, group, entry, i, j)."""
    c0 = text.index(f'cell ("{p.cell}")')
    c1 = _block(text, c0)
    s0 = text.index(f'pin ("{p.pin}")', c0, c1)
    s1 = _block(text, s0)
    kind = "internal_power" if p.ttype == "internal_power" else "timing"
    for m in re.finditer(rf"\b{kind} \(\) \{{", text[s0:s1]):
        g0 = s0 + m.start()
        g1 = _block(text, g0)
        g = text[g0:g1]
        if f'related_pin : "{p.related}"' not in g or (kind == "timing" and f'timing_type : "{p.ttype}"' not in g):
            continue
        e0 = g0 + g.index(f"{p.entry} (")
        v0 = text.index("values(", e0) + len("values(")
        v1 = text.index(");", v0)
        rows = [[x.strip() for x in r.split(",")] for r in re.findall(r'"([^"]*)"', text[v0:v1])]
        r, c = (0, 0) if p.i < 0 else (0, p.i) if p.j < 0 else (p.i, p.j)
        rows[r][c] = f"{value:.7f}"
        new = ", \\\n".join(f'"{", ".join(r)}"' for r in rows)
        return text[:v0] + new + text[v1:]
    raise ValueError(f"no group for {p}")


@pytest.mark.parametrize("what", ["setup_rising rise_constraint", "rising_edge cell_fall"])
def test_a_point_just_past_its_tolerance_fails_and_just_inside_passes(checked, tmp_path, what):
    _, results = checked
    p, m = next((p, m) for p, m, ok, *_ in results if p.cell == "kompa__dfxtp_1" and libcheck.category(p) == what)
    rel, ab = libcheck.TOLERANCES[p.kind]
    lim = max(rel * abs(m), ab)
    text = open(LIB).read()
    for factor, fails in ((1.1, True), (0.9, False), (-1.1, True), (-0.9, False)):
        path = tmp_path / f"planted_{factor}.lib"
        path.write_text(plant(text, p, m + factor * lim))
        got, res = libcheck.check_lib(str(path), CORNER, CELLS, jobs=2, progress=None)
        lines = [line for q, _, ok, line, *_ in res if q.key == p.key and q.cell == p.cell and not ok]
        assert bool(lines) == fails, (factor, lines)
        if fails:
            assert all(s in lines[0] for s in ("kompa__dfxtp_1", f"pin {p.pin}", p.entry, CORNER)), lines[0]
            assert lines[0] in got
    assert open(LIB).read() == text
