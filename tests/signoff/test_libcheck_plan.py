"""The Liberty check's own parts, without a simulation (kompa/signoff/libcheck.py; the damages: tests/libdamage.py):
the plan visits every corner of every table template at both corners and a point of every table
and scalar; the verdict's limits on each side of each tolerance (relative and absolute); the
damages change one value, one pair of tables or one sense and nothing else; the decks import
nothing of the characterizer."""
import ast
import glob
import os

import pytest

from kompa.signoff import libcheck as lc
import libdamage as ld


@pytest.fixture(scope="module", params=lc.CORNERS)
def lib(request):
    c = request.param
    cells, templates = lc.read_lib(lc.lib_path(c))
    pts = [p for g in cells.values() for p in lc.entries(g, c, templates)]
    return c, open(lc.lib_path(c)).read(), pts, lc.plan(pts)


def test_every_template_corner_is_visited(lib):
    c, _, pts, chosen = lib
    assert lc.template_corners_visited(pts, chosen) == {}


def test_a_template_corner_left_out_is_named(lib):
    c, _, pts, chosen = lib
    corner_pts = [p for p in chosen if p.template == "del_1_7_7" and (p.i, p.j) == (0, 0)]
    assert corner_pts
    rest = [p for p in chosen if not (p.template == "del_1_7_7" and (p.i, p.j) == (0, 0))]
    assert lc.template_corners_visited(pts, rest) == {"del_1_7_7": {("first", "first")}}


def test_every_table_and_scalar_has_a_chosen_point(lib):
    c, _, pts, chosen = lib
    def group(p):
        return (p.cell, p.pin, p.related, p.ttype, p.when, p.n, p.entry)
    assert {group(p) for p in pts} == {group(p) for p in chosen}
    # every leakage state and every capacitance is checked, not a sample
    assert {(p.cell, p.key) for p in pts if p.ttype in ("leakage", "capacitance")} <= \
        {(p.cell, p.key) for p in chosen}


def test_delay_transition_and_energy_of_one_edge_share_the_point(lib):
    c, _, pts, chosen = lib
    at = {}
    for p in chosen:
        if p.entry in ("cell_rise", "rise_transition") and p.ttype == "combinational":
            at.setdefault((p.cell, p.pin, p.related, p.when, p.n), set()).add((p.i, p.j))
    assert at and all(len(v) == 1 for v in at.values())


def test_an_energy_point_near_zero_moves_to_the_largest():
    pts = [lc.Point(cell="c", corner="tt", pin="Y", related="A", ttype="internal_power", sense="", when="",
                    entry="fall_power", n=0, i=i, j=j, x1=i, x2=j, var1="a", var2="b", template="t",
                    value=(0.5 if (i, j) != (1, 1) else 2.0)) for i in range(3) for j in range(3)]
    # the rotation's first position is the corner (0, 0): 0.5 is exactly 25 % of 2.0: it stays
    assert [(p.i, p.j) for p in lc.plan(pts)] == [(0, 0)]
    pts[4].value = -2.0000001                  # just over four times its magnitude: the point moves
    assert [(p.i, p.j) for p in lc.plan(pts)] == [(1, 1)]


def _pt(entry, value):
    return lc.Point(cell="kompa__x", corner="tt_025C_1v80", pin="Y", related="A", ttype="combinational",
                    sense="", when="", entry=entry, n=0, i=-1, j=-1, value=value, template="scalar")


@pytest.mark.parametrize("entry", ["cell_rise", "rise_transition", "rise_capacitance", "fall_power",
                                   "leakage_power", "rise_constraint"])
def test_each_tolerance_on_both_sides(entry):
    kind = lc.KIND[entry]
    rel, ab = lc.TOLERANCES[kind]
    # the relative limit (a measurement large enough that it is over the absolute one)
    if rel:
        m = 10 * ab / rel if ab else 0.5
        for sign in (1, -1):
            assert not lc.verdict(_pt(entry, m * (1 + sign * rel * 1.001)), m)[0]
            assert lc.verdict(_pt(entry, m * (1 + sign * rel * 0.999)), m)[0]
    # the absolute limit (a measurement small enough that it is over the relative one)
    if ab:
        m = ab / 10 if rel else 0.3
        for sign in (1, -1):
            assert not lc.verdict(_pt(entry, m + sign * ab * 1.001), m)[0]
            assert lc.verdict(_pt(entry, m + sign * ab * 0.999), m)[0]


def test_a_failure_is_one_line_naming_cell_pin_entry_corner():
    ok, line = lc.verdict(_pt("cell_fall", 0.2), 0.1)
    assert not ok and "\n" not in line
    for word in ("FAIL", "kompa__x", "pin Y", "cell_fall", "tt_025C_1v80"):
        assert word in line
    ok, line = lc.verdict(_pt("cell_fall", 0.2), None)
    assert not ok and "measured no value" in line and "cell_fall" in line


def test_reduce_takes_the_liberty_rule():
    ps = [_pt("cell_rise", 0), _pt("fall_power", 0)]
    ps[1].pin = "Z"
    red = lc.reduce(ps, {ps[0].skey: [0.1, 0.3, 0.2], ps[1].skey: [0.002, -0.004]})
    assert red[ps[0].skey] == 0.3 and red[ps[1].skey] == -0.004
    assert lc.reduce(ps[:1], {ps[0].skey: [0.1, None]})[ps[0].skey] is None


@pytest.mark.parametrize("vals, want", [
    ([0.002, -0.004], -0.004), ([-0.004, 0.002], -0.004),     # the most negative is the largest |x|
    ([-0.002, 0.004], 0.004), ([0.004, -0.002], 0.004),       # the largest is the largest |x|: min() gives -0.002
])
def test_reduce_energy_of_largest_magnitude_first_and_last(vals, want):
    p = _pt("fall_power", 0)
    assert lc.reduce([p], {p.skey: vals})[p.skey] == want


@pytest.mark.parametrize("entry", ["cell_rise", "rise_transition", "rise_capacitance", "rise_constraint",
                                   "leakage_power"])
@pytest.mark.parametrize("vals", [[0.3, 0.1, 0.2], [0.1, 0.2, 0.3], [-0.1, 0.3, -0.5]])
def test_reduce_takes_the_largest_first_and_last(entry, vals):
    p = _pt(entry, 0)
    assert lc.reduce([p], {p.skey: vals})[p.skey] == 0.3


@pytest.mark.parametrize("kind", sorted(lc.TOLERANCES))
def test_the_limit_is_the_larger_term_whichever_it_is(kind):
    rel, ab = lc.TOLERANCES[kind]
    if rel and ab:
        big = 10 * ab / rel                  # the relative term is the larger
        assert lc.limit(kind, big) == pytest.approx(rel * big)
        assert lc.limit(kind, -big) == pytest.approx(rel * big)
        assert lc.limit(kind, ab / 10 / rel) == ab       # the absolute term is the larger
    elif rel:
        assert lc.limit(kind, 2.0) == pytest.approx(rel * 2.0)
    else:
        assert lc.limit(kind, 2.0) == ab


def test_a_difference_exactly_at_the_limit_passes():
    """|Liberty - deck| equal to the limit (plus the 1e-12 the verdict allows for rounding) passes."""
    rel, ab = lc.TOLERANCES["delay"]
    assert lc.verdict(_pt("cell_rise", ab + 1e-12), 0.0)[0]
    assert lc.verdict(_pt("cell_rise", -(ab + 1e-12)), 0.0)[0]
    assert not lc.verdict(_pt("cell_rise", ab + 2e-12), 0.0)[0]


@pytest.mark.parametrize("at", [(1, 1), (2, 2), (0, 1), (2, 0)])
def test_an_energy_point_moves_to_the_largest_wherever_it_is(at):
    pts = [lc.Point(cell="c", corner="tt", pin="Y", related="A", ttype="internal_power", sense="", when="",
                    entry="fall_power", n=0, i=i, j=j, x1=i, x2=j, var1="a", var2="b", template="t",
                    value=(0.1 if (i, j) != at else -3.0)) for i in range(3) for j in range(3)]
    pts[5 if at != (1, 2) else 4].value = 1.0          # a second one, larger than the rest, smaller than at's
    assert [(p.i, p.j) for p in lc.plan(pts)] == [at]


@pytest.mark.parametrize("order", [1, -1])
def test_the_summary_names_the_worst_ratio_first_and_last(order):
    a, b, c = _pt("cell_rise", 0.11), _pt("cell_rise", 0.3), _pt("cell_rise", 0.105)
    b.pin, c.pin = "Z", "W"
    res = [(a, 0.1), (b, 0.2), (c, 0.1)][::order]          # b: 1.5x, the farthest in tolerances
    text = lc.summary({"tt_025C_1v80": [(p, m, True, "", [m]) for p, m in res]})
    assert "| cell_rise | 3 | 1.500 |" in text, text


def test_a_cell_the_plan_leaves_out_fails_naming_it(monkeypatch):
    """Planted: a plan without any point of inv_1 (it was skipped as a pass)."""
    monkeypatch.setattr(lc, "choose", lambda pts, *a, **k: [p for p in pts if p.cell != "kompa__inv_1"])
    fails, results = lc.check_lib(lc.lib_path(lc.CORNERS[0]), lc.CORNERS[0], names=["inv_1"], progress=None)
    assert results == [] and len(fails) == 1, fails
    assert fails[0].startswith(f"libcheck: FAIL kompa__inv_1 {lc.CORNERS[0]}: no point of the cell chosen"), fails


def test_damages_change_only_their_value(lib):
    c, text, pts, chosen = lib
    for p in chosen[::97]:
        a, b = ld.value_span(text, p)
        assert float(text[a:b]) == pytest.approx(p.value, abs=1e-12), p
        new = ld.set_value(text, p, p.value * 0.5 + 1.0)
        assert new[:a] == text[:a] and new[len(new) - (len(text) - b):] == text[b:]


def test_swap_and_flip(lib):
    c, text, pts, chosen = lib
    p = next(q for q in chosen if q.cell == "kompa__nand2_1" and q.entry == "cell_rise")
    q = next(q for q in pts if q.cell == p.cell and q.key == p.key)
    f = next(r for r in pts if r.cell == p.cell and r.key[:4] == p.key[:4] and r.entry == "cell_fall"
             and (r.n, r.i, r.j) == (p.n, p.i, p.j))
    sw = ld.swap(text, p)
    assert len(sw) == len(text)
    cells, t = _read(sw)
    back = {r.key: r.value for r in lc.entries(cells["kompa__nand2_1"], c, t)}
    assert back[q.key] == f.value and back[f.key] == q.value
    fl = ld.flip_sense(text, p)
    cells, t = _read(fl)
    g = [r for r in lc.entries(cells["kompa__nand2_1"], c, t) if r.key == p.key][0]
    assert g.sense == {"negative_unate": "positive_unate", "positive_unate": "negative_unate"}[p.sense]


def _read(text):
    import tempfile
    with tempfile.NamedTemporaryFile("w", suffix=".lib", delete=False) as f:
        f.write(text)
    try:
        return lc.read_lib(f.name)
    finally:
        os.remove(f.name)


CHECK_FILES = ["kompa/signoff/libcheck.py", "kompa/signoff/deckkit.py"] + sorted(glob.glob("kompa/signoff/deck_*.py"))


@pytest.mark.parametrize("path", CHECK_FILES)
def test_the_check_imports_nothing_of_the_characterizer(path):
    tree = ast.parse(open(path).read())
    names = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            names += [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom):
            names.append(node.module or "")
            names += [f"{node.module}.{a.name}" for a in node.names]
    bad = [n for n in names if n.startswith(("kompa.char", "kompa.bench")) or n in ("kompa.char", "kompa.bench")]
    assert not bad, f"{path} imports {bad}"
