"""The Liberty check's decks for combinational, tristate, tie and decap cells
(kompa/signoff/deck_comb.py): every entry kind is measured on the committed tt Liberty, and a point
outside its tolerance there is one reports/libcheck.md lists (a21oi_1's fall energies at the largest
slew: the charge its stack draws after the characterizer's window); a copy with one
point of each kind moved just past its tolerance (above and below, relative and absolute limits)
fails with a line naming cell, pin, entry and corner, and moved just inside passes; a flipped
timing_sense (combinational, three-state enable and disable) is a FAIL: the deck sees no edge."""
import ast
import os
import re

import pytest

from kompa import cells
from kompa.views.libparse import brace_end
from kompa.signoff import deck_comb as D
from kompa.signoff import libcheck as L

CORNER = "tt_025C_1v80"
LIB = os.path.join("lib", f"kompa__{CORNER}.lib")
# xnor2_1 stands for the XOR family: xor2_1's fall energies (A, when B) cross zero across the
# table, where the characterizer's energy window decides the number (the report's Liberty findings)
NAMES = ["nand2_1", "a21oi_1", "xnor2_1", "ebufn_1", "conb_1", "decap4", "inv_16"]


def _small_copy(path):
    """The committed Liberty cut to its header and NAMES' cells (a small file parses fast)."""
    text = open(LIB).read()
    first = re.search(r'^    cell \(', text, re.M).start()
    parts = [text[:first]]
    for n in NAMES:
        m = re.search(r'^    cell \("' + re.escape(cells.get(n).full) + r'"\) \{$', text, re.M)
        parts.append(text[m.start():brace_end(text, m.end() - 1) + 1] + "\n\n")
    path.write_text("".join(parts) + "}\n")
    return str(path)


@pytest.fixture(scope="module")
def base(tmp_path_factory):
    lib = _small_copy(tmp_path_factory.mktemp("libcheck_comb") / "base.lib")
    fails, results = L.check_lib(lib, CORNER, NAMES, jobs=2, progress=None)
    return lib, fails, results


def _check(lib):
    return L.check_lib(lib, CORNER, NAMES, jobs=2, progress=None)


# --- editing one value of a Liberty copy -------------------------------------------------------
def _group(text, start, end, header):
    """[(start, end)] of the groups `header` ({ included) between start and end."""
    out = []
    for m in re.finditer(re.escape(header) + r"\s*\{", text[start:end]):
        a = start + m.start()
        out.append((a, brace_end(text, start + m.end() - 1) + 1))
    return out


def _attr(text, a, b, name):
    m = re.search(rf'^\s*{name} : "?([^";]*)"?;', text[a:b], re.M)
    return m.group(1) if m else ""


def locate(text, p):
    """(start, end) of the number (or the values(...) argument) that holds point p."""
    (ca, cb), = _group(text, 0, len(text), f'cell ("{p.cell}")')
    if p.entry == "cell_leakage_power":
        m = re.compile(r"cell_leakage_power : ([^;]+);").search(text, ca, cb)
        return m.start(1), m.end(1)
    if p.entry == "leakage_power":
        for a, b in _group(text, ca, cb, "leakage_power ()"):
            if _attr(text, a, b, "when") == p.when:
                m = re.compile(r"value : ([^;]+);").search(text, a, b)
                return m.start(1), m.end(1)
    (pa, pb), = _group(text, ca, cb, f'pin ("{p.pin}")')
    if p.ttype == "capacitance":
        m = re.compile(rf"\b{p.entry} : ([^;]+);").search(text, pa, pb)
        return m.start(1), m.end(1)
    kind = "internal_power ()" if p.ttype == "internal_power" else "timing ()"
    n = -1
    for a, b in _group(text, pa, pb, kind):
        tt = "internal_power" if p.ttype == "internal_power" else _attr(text, a, b, "timing_type") or "combinational"
        if (_attr(text, a, b, "related_pin"), tt, _attr(text, a, b, "when")) != (p.related, p.ttype, p.when):
            continue
        n += 1
        if n == p.n:
            m = re.compile(rf"\b{p.entry} \([^)]*\) \{{.*?values\s*\((.*?)\)\s*;", re.S).search(text, a, b)
            return m.start(1), m.end(1)
    raise AssertionError(f"no {p!r} in the copy")


def with_value(text, p, new):
    a, b = locate(text, p)
    if p.i < 0 and p.ttype in ("leakage", "capacitance"):
        return text[:a] + f"{new:.10g}" + text[b:]
    rows = re.findall(r'"([^"]*)"', text[a:b])
    vals = [[x.strip() for x in r.split(",")] for r in rows]
    r, c = (p.i, p.j) if p.j >= 0 else (0, max(p.i, 0))
    vals[r][c] = f"{new:.10g}"
    return text[:a] + ", \\\n".join(f'"{", ".join(v)}"' for v in vals) + text[b:]


# --- every kind passes ---------------------------------------------------------------------------
def _where(fails):
    """The points (cell, pin, entry, corner, position) of failure lines (as the report lists them)."""
    return L.failing_where("".join(f"- {f}\n" for f in fails))


def test_every_entry_kind_of_the_cells_is_measured_and_each_failure_is_listed(base):
    """A point of these cells outside its tolerance belongs to a table (cell, pin, entry, arc) of which
    reports/libcheck.md lists failing points (unmet figures), never to an unlisted one. (The plan here,
    over NAMES alone, visits other table positions than the whole library's.)"""
    _, fails, results = base
    table = lambda w: w.split(" point [")[0]
    listed = {table(w) for w in L.failing_where(open(L.REPORT).read())}
    assert {table(w) for w in _where(fails)} <= listed, "\n".join(fails)
    cats = {L.category(p) for p, *_ in results}
    assert {"cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power",
            "rise_capacitance", "fall_capacitance", "capacitance", "leakage_power", "cell_leakage_power",
            "three_state_enable cell_rise", "three_state_enable fall_transition",
            "three_state_disable cell_rise", "three_state_disable cell_fall",
            "three_state_disable rise_transition"} <= cats
    by = {}
    for p, m, ok, *_ in results:
        by.setdefault(p.cell, set()).add(p.entry)
    assert by["kompa__conb_1"] == {"cell_leakage_power"} and by["kompa__decap4"] == {"cell_leakage_power"}
    assert all(m is not None for _, m, *_ in results)


# --- planted: one point of each kind just past / just inside its tolerance ------------------------
def _targets(results):
    """{label: (point, measured)}: a delay and a leakage under their absolute floors, one of each
    kind above it (relative limit), a transition, an energy well above its table's floor, a pin
    capacitance.  Points in different cells or groups, so each line names its own."""
    pick = {}
    for p, m, ok, *_ in results:
        if not ok:                        # a point the committed Liberty already misses (listed)
            continue
        rel, ab = L.TOLERANCES[p.kind]
        floor = ab and abs(m) * rel < ab
        if p.entry == "cell_rise" and p.ttype == "combinational":
            pick.setdefault("delay floor" if floor else "delay", (p, m))
        elif p.entry == "fall_transition" and p.ttype == "combinational" and not floor:
            pick.setdefault("transition", (p, m))
        elif p.entry == "rise_power" and abs(m) > 0.005:
            pick.setdefault("energy", (p, m))
        elif p.entry == "fall_capacitance":
            pick.setdefault("capacitance", (p, m))
        elif p.entry in ("leakage_power", "cell_leakage_power"):
            pick.setdefault("leakage floor" if floor else "leakage", (p, m))
    return pick


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("where", ["past", "inside"])
def test_one_point_per_kind_past_or_inside_its_tolerance(base, tmp_path, sign, where):
    lib, base_fails, results = base
    targets = _targets(results)
    assert set(targets) == {"delay floor", "delay", "transition", "energy", "capacitance", "leakage floor",
                            "leakage"}
    text = open(lib).read()
    for label, (p, m) in targets.items():
        rel, ab = L.TOLERANCES[p.kind]
        lim = max(rel * abs(m), ab)
        text = with_value(text, p, m + sign * lim * (1.03 if where == "past" else 0.97))
    path = tmp_path / "moved.lib"
    path.write_text(text)
    fails, res = _check(str(path))
    fails = [f for f in fails if f not in base_fails]           # the base's own misses are listed ones
    if where == "inside":
        assert fails == [], "\n".join(fails)
        return
    assert len(fails) == len(targets), "\n".join(fails)
    for label, (p, m) in targets.items():
        line = next((f for f in fails if p.where() in f), None)
        assert line, f"{label}: no FAIL line for {p.where()}"
        assert p.cell in line and p.entry in line and CORNER in line and (p.pin or "pin -") in line


# --- planted: a flipped timing_sense --------------------------------------------------------------
def _flip(text, cell, related, ttype):
    (ca, cb), = _group(text, 0, len(text), f'cell ("{cell}")')
    for a, b in _group(text, ca, cb, "timing ()"):
        if _attr(text, a, b, "related_pin") == related and (_attr(text, a, b, "timing_type") or
                                                            "combinational") == ttype:
            s = _attr(text, a, b, "timing_sense")
            other = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}[s]
            seg = text[a:b].replace(f'timing_sense : "{s}"', f'timing_sense : "{other}"')
            return text[:a] + seg + text[b:]
    raise AssertionError(f"no {ttype} group of {cell} on {related}")


def test_a_flipped_sense_is_a_fail_not_another_edge(base, tmp_path):
    lib, base_fails, _ = base
    text = open(lib).read()
    text = _flip(text, "kompa__nand2_1", "A", "combinational")
    text = _flip(text, "kompa__ebufn_1", "TE_B", "three_state_enable")
    text = _flip(text, "kompa__ebufn_1", "TE_B", "three_state_disable")
    path = tmp_path / "flipped.lib"
    path.write_text(text)
    fails, res = _check(str(path))
    flipped = [(p, m) for p, m, *_ in res
               if (p.cell, p.related) in (("kompa__nand2_1", "A"), ("kompa__ebufn_1", "TE_B"))
               and p.ttype in ("combinational", "three_state_enable", "three_state_disable")]
    assert len(flipped) == 12
    for p, m in flipped:
        assert m is None, f"{p.where()}: the deck measured {m} under the flipped sense"
        assert any(p.where() in f and "measured no value" in f for f in fails)
    flipped_where = {p.where() for p, _ in flipped}
    others = [f for f in fails if not any(w + ":" in f for w in flipped_where)]
    assert len(fails) - len(others) == 12 and set(others) <= set(base_fails), "\n".join(fails)


# --- what the decks decide, without simulating ------------------------------------------------------
def _point(cell, **kw):
    base = dict(cell=cells.get(cell).full, corner=CORNER, n=0, i=0, j=0, x1=0.05, x2=0.002,
                var1="input_net_transition", var2="total_output_net_capacitance", value=0.0, template="t")
    return L.Point(**{**base, **kw})


def test_alternatives_are_every_sensitizing_side_assignment():
    spec = cells.get("a21oi_1")
    d = D.Deck(spec, CORNER)
    # B1 -> Y sensitized by A1 A2 in {00, 01, 10}: three alternatives without a `when`, one with
    p = _point("a21oi_1", pin="Y", related="B1", ttype="combinational", sense="negative_unate", when="",
               entry="cell_rise")
    assert len(D._plan(d, p)) == 3
    p = _point("a21oi_1", pin="Y", related="B1", ttype="combinational", sense="negative_unate", when="!A1&A2",
               entry="cell_rise")
    assert len(D._plan(d, p)) == 1
    # the input edge comes from the sense alone: negative_unate -> a rising output from a falling
    # input, which falls right after its own rise (the rise from the operating point)
    job = next(iter(d.jobs.values()))
    m = job.index("m")
    assert [ph[0]["B1"] for ph in job.phases] == [0, 1, 0] and m == 2
    # xor: the energy of each side assignment, both input edges across the alternatives
    x = D.Deck(cells.get("xor2_1"), CORNER)
    p = _point("xor2_1", pin="X", related="A", ttype="internal_power", sense="", when="", entry="rise_power",
               var1="input_transition_time")
    assert len(D._plan(x, p)) == 2
    assert sorted(j.phases[j.index("m") - 1][0]["A"] for j in x.jobs.values()) == [0, 1]


def test_tristate_alternatives_and_capacitance_sides():
    spec = cells.get("ebufn_1")
    d = D.Deck(spec, CORNER)
    p = _point("ebufn_1", pin="Z", related="TE_B", ttype="three_state_enable", sense="negative_unate", when="",
               entry="cell_rise")
    assert len(D._plan(d, p)) == 1                       # Z -> 1: A = 1 only
    job = next(iter(d.jobs.values()))
    m = job.index("m")
    assert job.phases[m][0] == {"A": 1, "TE_B": 0} and job.levels()[m - 1]["Z"] == 0
    # TE_B's capacitance: both data values (enable sequences), A's: the enabled state only
    for pin, n in (("TE_B", 2), ("A", 1)):
        q = _point("ebufn_1", pin=pin, related="", ttype="capacitance", sense="", when="", entry="rise_capacitance",
                   i=-1, j=-1, x1=None, x2=None, var1=None, var2=None)
        assert len(D._plan(d, q)) == n


def test_deck_module_imports_no_characterizer():
    tree = ast.parse(open(D.__file__).read())
    mods = {n.module for n in ast.walk(tree) if isinstance(n, ast.ImportFrom)} | \
        {a.name for n in ast.walk(tree) if isinstance(n, ast.Import) for a in n.names}
    assert not any(m and (m.startswith("kompa.char") or m.startswith("kompa.bench")) for m in mods)


def test_cell_leakage_of_a_cell_without_states_is_measured_not_derived():
    lib, templates = L.read_lib(LIB)
    for name, derived in (("conb_1", False), ("decap4", False), ("nand2_1", True)):
        pts = L.entries(lib[cells.get(name).full], CORNER, templates)
        p = next(q for q in pts if q.entry == "cell_leakage_power")
        assert L.derived(p, pts) is derived, name


def test_energy_is_the_settled_phase_less_the_load_s_share_as_delivered():
    """deck_comb's internal energy (module docstring): the supply's charge over the whole phase less
    C_L * VDD * each rising output's rise over it; an output that switches and is just outside 1 % of
    its rail at the phase's end: None (a FAIL); just inside: the energy. A falling output takes
    nothing off."""
    spec = cells.get("inv_1")
    d = D.Deck(spec, CORNER)
    vdd = d.vdd
    for a_level, rising in ((0, False), (1, True)):        # A rises: Y falls; A falls: Y rises
        job = d.edge_job({}, "A", a_level, 0.05, 0.01)
        k = job.index("m")
        win = d.m_energy(job, k)
        qp, qb, ends = win
        assert [(o, fin) for o, _, _, fin in ends] == [("Y", 1 if rising else 0)]
        (_, va, vz, fin), = ends

        def energy(start, end):
            raw = {f"j{job.id}": {qp: -1e-15, qb: -1e-16, va: start, vz: end,
                                  **{n: lev * vdd for n, lev in _levels(d, job)}}}
            return D.Result(d, raw).energy(job, k, win)
        supply = 1.1e-15 * vdd * 1e12
        rail = fin * vdd
        share = (lambda st, en: job.load * vdd * (en - st)) if rising else (lambda st, en: 0.0)
        st = (1 - fin) * vdd
        for end in (rail, rail + (0.0099 if not rising else -0.0099) * vdd):
            assert energy(st, end) == pytest.approx(supply - share(st, end))
        assert energy(st, rail + (0.0101 if not rising else -0.0101) * vdd) is None


def _levels(d, job):
    """[(echoed name, level)] of the phase-end checks the deck reads (every output at its level)."""
    lev = job.levels()
    return [(n.lower(), lev[k][o]) for k, o, n in getattr(job, "checks", []) if lev[k][o] is not None]
