"""The Liberty check's decks for clocked cells (kompa/signoff/deck_dyn.py).

Pure-Python parts: how the descriptions are read (cell kinds, clock cycles, the side assignments and
evaluate states that sensitize an arc), the constraint search (resolution, no passing point, the
window's floor) and the `when` states.  Then one module-scoped run of dor8_1 and dbuf_1 at
tt_025C_1v80 (every entry kind of the clocked decks: combinational and falling_edge delays and
transitions, rise and fall internal energy, pin capacitance, leakage states, setup_rising): each
passes on the committed Liberty, and a copy with one point of each kind moved just past its
tolerance fails with a line naming cell, pin, entry and corner, while just inside passes."""
import os
import re

import pytest

from kompa import cells
from kompa.errors import KompaError
from kompa.signoff import deck_dyn, libcheck

CORNER = "tt_025C_1v80"
CELLS = ["dor8_1", "dbuf_1"]
LIB = os.path.join("lib", f"kompa__{CORNER}.lib")


# --- reading the descriptions ----------------------------------------------------------------------
def test_kinds_and_cycles():
    kinds = {n: deck_dyn.Model(cells.get(n)).kind
             for n in ("ckdly_1", "cmpbit_1", "dbuf_1", "dor8_1", "dor8_cp", "dor16_cp")}
    assert kinds == {"ckdly_1": "static", "cmpbit_1": "od", "dbuf_1": "domino", "dor8_1": "domino",
                     "dor8_cp": "cp", "dor16_cp": "cp"}
    m = deck_dyn.Model(cells.get("dor8_cp"))
    # the window CLK = 1, CLKd = 0 first; CLKd follows CLK
    assert [(s["CLK"], s["CLKd"]) for s in m.cycle] == [(1, 0), (1, 1), (0, 1), (0, 0)]
    assert m.estates == [1, 2, 3]
    assert deck_dyn.Model(cells.get("dor8_1")).cycle == [{"CLK": 0}, {"CLK": 1}]


def test_sensitizing_alternatives():
    m = deck_dyn.Model(cells.get("cmpbit_1"))
    # A opens the path A.BN; AN and B may be set as long as AN.B stays off: three side assignments
    sides = sorted(sorted(s) for s, _ in deck_dyn._episodes_of(m, "A"))
    assert sides == [["AN", "BN"], ["B", "BN"], ["BN"]]
    cp = deck_dyn.Model(cells.get("dor16_cp"))
    assert deck_dyn._episodes_of(cp, "A7") == [({}, 1), ({}, 2), ({}, 3)]
    assert deck_dyn._episodes_of(cp, "SLEEP") == [({}, 1), ({}, 2), ({}, 3)]


def test_episode_behaviour():
    m = deck_dyn.Model(cells.get("dor8_cp"))
    tl = deck_dyn.Timeline(m, 0.1, {"A3"}, 1.0, 0.2)
    tl.data_episode("A3", {}, 2, {})
    moves = [(ph["pin"], ph["to"], ph["o2"]["X"]) for ph in tl.phases]
    # (1,0) -> (1,1) -> (0,1), A3 up (X rises), down (kept), -> (0,0) -> (1,0): precharge, X falls
    assert moves == [("CLKd", 1, 0), ("CLK", 0, 0), ("A3", 1, 1), ("A3", 0, 1), ("CLKd", 0, 1), ("CLK", 1, 0)]
    assert [ph["ramp"] for ph in tl.phases if ph["pin"] == "A3"] == [pytest.approx(0.1 / 0.6)] * 2


def test_search_resolution():
    calls = []

    def test(t):
        calls.append(t)
        return t >= 0.1234
    v = deck_dyn._search(test, -2.0, 2.0, None, False)
    assert 0.1234 <= v <= 0.1234 + deck_dyn.RES
    n_cold = len(calls)
    calls.clear()
    w = deck_dyn._search(test, -2.0, 2.0, 0.125, False)          # warm: a chain's previous result
    assert 0.1234 <= w <= 0.1234 + deck_dyn.RES and len(calls) < n_cold / 2
    assert deck_dyn._search(lambda t: False, -1.0, 1.0, None, False) is None     # never passes
    assert deck_dyn._search(lambda t: True, -1.0, 1.0, None, False) is None      # passes at lo: no threshold
    assert deck_dyn._search(lambda t: True, 0.0, 1.0, None, True) == 0.0         # a window: floor 0


def test_when_states():
    spec = cells.get("dbuf_1")
    assert deck_dyn._state("A&!CLK", spec) == {"A": 1, "CLK": 0}
    assert deck_dyn._state("A", spec) is None                     # every input named
    assert deck_dyn._state("A&!CLK&nokit", spec) is None


# --- the constraint definition the Liberty states -----------------------------------------------------
def stated_read(text):
    """The read time (ns) the header comment of a Liberty text states for the clocked cells, or None."""
    head = " ".join(text[:text.find("\n    cell (")].split())
    m = re.search(r"the output, read ([0-9.]+) ns after the later of the two edges has ended", head)
    return float(m.group(1)) if m else None


@pytest.mark.parametrize("corner", libcheck.CORNERS)
def test_the_read_time_is_the_liberty_s(corner):
    text = open(libcheck.lib_path(corner)).read()
    assert stated_read(text) == deck_dyn.READ_AFTER
    # planted: a header stating another read time, or none
    assert stated_read(text.replace(f"read {deck_dyn.READ_AFTER:g} ns", "read 4 ns", 1)) == 4.0
    assert stated_read(text.replace("the later of the two edges", "the edge")) is None


class _Bench:
    """What the constraint cases read of a Bench, without ngspice."""
    drive, slow = 1, 1.0

    def settle(self, load):
        return 1.0, 0.2


def _pt(**kw):
    base = dict(cell="kompa__dor8_cp", corner=CORNER, sense="", when="", n=0, i=0, j=0, value=0.0,
                var1="related_pin_transition", var2="constrained_pin_transition", template="constraint_3_3")
    return libcheck.Point(**{**base, **kw})


@pytest.mark.parametrize("slews", [(0.01, 1.5), (1.5, 0.01)])
def test_constraint_cases_read_after_the_later_edge(slews):
    """Every trial reads the output READ_AFTER after the later ramp's end (the constrained one's moves
    with the offset); the window has one case per discharge history (i <= j), the setup one."""
    m = deck_dyn.Model(cells.get("dor8_cp"))
    win = _pt(pin="CLKd", related="CLK", ttype="non_seq_hold_rising", entry="rise_constraint",
              x1=slews[0], x2=slews[1])
    setup = _pt(pin="A3", related="CLKd", ttype="setup_rising", entry="fall_constraint", x1=slews[0], x2=slews[1])
    cases = deck_dyn._constraint_cases(_Bench(), m, win)
    assert len(cases) == 6 and len(deck_dyn._constraint_cases(_Bench(), m, setup)) == 1
    for p, case in [(win, c) for c in cases] + [(setup, deck_dyn._constraint_cases(_Bench(), m, setup)[0])]:
        build, lo, hi, floor, expect, tend, _, _ = case
        for tau in (lo, (lo + hi) / 2, hi):
            w, checks = build(tau)
            end = max(t for t, _ in w[p.related][-2:] + w[p.pin][-2:])
            reads = [t for n, (o, t) in checks.items() if n.startswith("vc")]
            assert reads == pytest.approx([end + deck_dyn.READ_AFTER]) and max(reads) < tend, (p.pin, tau)


def test_every_point_chooses_every_value_of_the_named_cells():
    cells_, templates = libcheck.read_lib(LIB)
    every = [p for n in ("cmpbit_1", "dor8_cp", "inv_1") for p in libcheck.entries(cells_[cells.get(n).full],
                                                                                    CORNER, templates)]
    got = libcheck.choose(every, ["cmpbit_1", "dor8_cp"], every_point=True)
    assert {p.cell for p in got} == {"kompa__cmpbit_1", "kompa__dor8_cp"}
    assert len(got) == len([p for p in every if p.cell != "kompa__inv_1"])
    an = {(p.i, p.j) for p in got if p.pin == "Z" and p.related == "AN" and p.entry == "fall_transition"}
    assert an == {(i, j) for i in range(7) for j in range(7)}
    win = {(p.i, p.j) for p in got if p.ttype == "non_seq_hold_rising"}
    assert win == {(i, j) for i in range(3) for j in range(3)}
    assert libcheck.choose(every) == libcheck.plan(every)                 # default: the plan
    with pytest.raises(KompaError, match="--every-point needs the cells named"):
        libcheck.choose(every, None, every_point=True)


# --- one run of dor8_1 and dbuf_1 at tt ---------------------------------------------------------------
@pytest.fixture(scope="module")
def run():
    fails, results = libcheck.check_lib(LIB, CORNER, CELLS, jobs=2, progress=None)
    return fails, results


KINDS = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
         "energy": ("rise_power", "fall_power"), "capacitance": ("rise_capacitance", "fall_capacitance"),
         "leakage": ("leakage_power",), "constraint": ("fall_constraint",)}


def test_every_kind_passes(run):
    fails, results = run
    assert not fails, "\n".join(fails)
    cats = {libcheck.category(p) for p, *_ in results}
    for c in ("cell_rise", "rise_transition", "falling_edge cell_fall", "falling_edge fall_transition",
              "rise_power", "fall_power", "rise_capacitance", "fall_capacitance", "capacitance",
              "leakage_power", "cell_leakage_power", "setup_rising fall_constraint"):
        assert c in cats, c
    assert all(m is not None and ok for _, m, ok, *_ in results)


# --- a Liberty copy with one value changed ----------------------------------------------------------
_HEAD = re.compile(r'(\w+)\s*\(\s*"?([^")]*)"?\s*\)\s*\{')


def _groups(text, lo, hi):
    """[(kind, arg, start of body, end of body)] of the groups directly inside text[lo:hi]."""
    out, k = [], lo
    while True:
        m = _HEAD.search(text, k, hi)
        if not m:
            return out
        depth, j = 1, m.end()
        while depth:
            depth += {"{": 1, "}": -1}.get(text[j], 0)
            j += 1
        out.append((m.group(1), m.group(2), m.end(), j - 1))
        k = j


def _attr(text, lo, hi, name):
    m = re.search(rf'\n\s*{name}\s*:\s*"?([^";]*)"?;', text[lo:hi])
    return m.group(1) if m else ""


def _own(text, lo, hi):
    """text[lo:hi] without its subgroups (a group's own attributes)."""
    out, k = [], lo
    for _, _, a, b in _groups(text, lo, hi):
        out.append(text[k:a])
        k = b
    return "".join(out) + text[k:hi]


def set_value(text, p, value):
    """text with the value of point p replaced (p: a libcheck.Point of this Liberty)."""
    cell = [g for g in _groups(text, 0, len(text)) if g[0] == "library"][0]
    cg = [g for g in _groups(text, cell[2], cell[3]) if g[0] == "cell" and g[1] == p.cell][0]
    num = r"-?[0-9.]+(?:[eE][-+]?[0-9]+)?"
    if p.entry == "leakage_power":
        for kind, _, a, b in _groups(text, cg[2], cg[3]):
            if kind == "leakage_power" and _attr(text, a, b, "when") == p.when:
                m = re.search(rf"(value\s*:\s*)({num})", text[a:b])
                return text[:a + m.start(2)] + f"{value:.7g}" + text[a + m.end(2):]
        raise AssertionError(p)
    pin = [g for g in _groups(text, cg[2], cg[3]) if g[0] == "pin" and g[1] == p.pin][0]
    if p.ttype == "capacitance":
        own = text[pin[2]:pin[3]]
        m = re.search(rf"\n(\s*{p.entry}\s*:\s*)({num})", own)
        return text[:pin[2] + m.start(2)] + f"{value:.7g}" + text[pin[2] + m.end(2):]
    kind = "internal_power" if p.ttype == "internal_power" else "timing"
    seen = -1
    for k, _, a, b in _groups(text, pin[2], pin[3]):
        own = _own(text, a, b)
        tt = "internal_power" if k == "internal_power" else (_attr(own, 0, len(own), "timing_type") or "combinational")
        if k != kind or tt != p.ttype or _attr(own, 0, len(own), "related_pin") != p.related \
                or _attr(own, 0, len(own), "when") != p.when:
            continue
        seen += 1
        if seen != p.n:
            continue
        for e, _, c, d in _groups(text, a, b):
            if e != p.entry:
                continue
            m = re.search(r"values\s*\((.*?)\)\s*;", text[c:d], re.S)
            rows = re.findall(r'"([^"]*)"', m.group(1))
            i, j = max(p.i, 0), max(p.j, 0)
            if p.j < 0 and len(rows) == 1:
                i, j = 0, max(p.i, 0)
            vals = [r.split(",") for r in rows]
            vals[i][j] = f"{value:.7g}"
            new = ", \\\n".join('"' + ", ".join(x.strip() for x in r) + '"' for r in vals)
            s, t = c + m.start(1), c + m.end(1)
            return text[:s] + new + text[t:]
    raise AssertionError(p)


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_planted_point_just_past_and_inside(run, kind, tmp_path):
    _, results = run
    p, m = next((p, m) for p, m, ok, *_ in results if p.entry in KINDS[kind])
    rel, ab = libcheck.TOLERANCES[p.kind]
    lim = max(rel * abs(m), ab)
    text = open(LIB).read()
    for factor, fails in ((1.03, True), (0.97, False)):
        v = m + factor * lim * (1 if p.value >= m else -1)
        path = tmp_path / f"{kind}_{factor}.lib"
        path.write_text(set_value(text, p, v))
        got, res = libcheck.check_lib(str(path), CORNER, CELLS, jobs=2, progress=None)
        mine = [line for line in got if p.cell in line and f" pin {p.pin or '-'} " in line
                and f" {p.entry} " in line and CORNER in line]
        if fails:
            assert mine, f"{p} moved to {v}: no failure line; {got}"
            assert len(got) == 1, got
        else:
            assert not got, got
