"""The Liberty check (make libcheck) at tt_025C_1v80 and ss_100C_1v60 on the committed files, and
the planted damages on copies (tests/libdamage.py), each failing with a line that names the
cell, pin, entry and corner:
- one entry of each type halved;
- one entry of each type just past its tolerance on each side, for each term of the verdict
  (relative, absolute), and just inside (must pass);
- rise and fall swapped for each timing and power type on a cell where they differ by over 25 %;
- one timing_sense flipped;
- the best of several alternatives written where the Liberty holds the worst (an arc sensitized by
  several side inputs, a pulse width over both stored values, the leakage over the states);
- one damage at ss only, with tt untouched.
The check runs once per corner (all cells; measurements cached under build/libcheck); a damaged
copy re-simulates only the cells whose decks it changes (the flipped sense)."""
import os

import pytest

from kompa.signoff import libcheck as lc
import libdamage as ld
from kompa.verify import cpu_count

TT, SS = lc.CORNERS
PAIRS = {"delay": ("cell_rise", "cell_fall"), "transition": ("rise_transition", "fall_transition"),
         "energy": ("rise_power", "fall_power"), "constraint": ("rise_constraint", "fall_constraint")}


@pytest.fixture(scope="module")
def runs():
    out = {}
    for c in lc.CORNERS:
        out[c] = lc.check_lib(lc.lib_path(c), c, jobs=cpu_count())
    return out


def _check_copy(tmp_path, corner, text, names, tag):
    path = tmp_path / f"{tag}_{corner}.lib"
    path.write_text(text)
    fails, _ = lc.check_lib(str(path), corner, names=sorted(names), progress=None)
    return fails


def _named(fails, p):
    """The failure lines that name Point p (cell, pin, entry, corner, its table position)."""
    w = p.where()
    return [f for f in fails if w + ":" in f]


def _short(name):
    return name.replace("kompa__", "")


@pytest.mark.parametrize("corner", lc.CORNERS)
def test_the_check_measures_every_chosen_point(runs, corner):
    """Every chosen point has a measurement; the points outside their tolerance are figures of
    reports/libcheck.md (targets.toml: unmet while any is listed; the test below compares it)."""
    fails, results = runs[corner]
    assert results
    assert all(r[1] is not None for r in results), [r[3] for r in results if r[1] is None][:3]
    print(f"libcheck {corner}: {len(results) - len(fails)} of {len(results)} points within tolerance")


@pytest.mark.parametrize("corner", lc.CORNERS)
def test_every_entry_type_of_every_cell_is_measured(runs, corner):
    cells, templates = lc.read_lib(lc.lib_path(corner))
    checked = {(r[0].cell, lc.category(r[0])) for r in runs[corner][1] if r[1] is not None}
    want = set()
    for g in cells.values():
        from kompa import cells as C
        name = _short(g.args[0])
        if C.get(name).kind not in lc.DECKS:
            continue
        want |= {(p.cell, lc.category(p)) for p in lc.entries(g, corner, templates)}
    assert want - checked == set()


def _measured(runs, corner):
    return [r for r in runs[corner][1] if r[1] is not None and r[2]]


def _pick(rows, pred, key=None):
    rows = [r for r in rows if pred(r)]
    return max(rows, key=key) if key else (rows[0] if rows else None)


def _chosen_in(text, corner):
    """{(cell, key)} of the points the plan chooses in a Liberty text (a damaged copy: an energy
    point of a table moves with its values, POWER_FLOOR)."""
    import tempfile
    with tempfile.NamedTemporaryFile("w", suffix=".lib", delete=False) as f:
        f.write(text)
    try:
        cells, templates = lc.read_lib(f.name)
    finally:
        os.remove(f.name)
    return {(p.cell, p.key) for p in lc.plan([p for g in cells.values() for p in lc.entries(g, corner, templates)])}


def test_each_entry_type_halved_fails(runs, tmp_path):
    rows = _measured(runs, TT)
    text0 = open(lc.lib_path(TT)).read()
    cands = {}
    for r in rows:
        p, m = r[0], r[1]
        rel, ab = lc.TOLERANCES[p.kind]
        if abs(p.value) / 2 <= max(rel * abs(m), ab) * 1.01:       # halving must leave the tolerance
            continue
        cands.setdefault(lc.category(p), []).append(r)
    for v in cands.values():
        v.sort(key=lambda r: -abs(r[0].value))
    assert len(cands) >= 20
    # one damaged entry per type, each still a chosen point in the damaged copy (halving the largest
    # energy of a table moves that table's point: then the next candidate of the type is damaged)
    at = {cat: 0 for cat in cands}
    for _ in range(6):
        text = text0
        for cat, k in at.items():
            text = ld.set_value(text, cands[cat][k][0], cands[cat][k][0].value / 2)
        chosen = _chosen_in(text, TT)
        moved = [cat for cat, k in at.items() if (cands[cat][k][0].cell, cands[cat][k][0].key) not in chosen]
        for cat in moved:
            at[cat] += 1
        if not moved:
            break
    assert not moved, moved
    picks = {cat: cands[cat][k] for cat, k in at.items()}
    fails = _check_copy(tmp_path, TT, text, {_short(r[0].cell) for r in picks.values()}, "halved")
    missed = [lc.category(r[0]) + ": " + r[0].where() for r in picks.values() if not _named(fails, r[0])]
    assert not missed, missed


def _term_rows(rows):
    """Per entry type and term of the verdict ('rel', 'abs'), a point whose limit is that term."""
    out = {}
    for r in rows:
        p, m = r[0], r[1]
        rel, ab = lc.TOLERANCES[p.kind]
        term = "rel" if rel * abs(m) > ab else "abs"
        if rel and ab and abs(rel * abs(m) - ab) < 0.2 * ab:
            continue                                  # the two terms too close to tell apart
        out.setdefault((lc.category(p), term), r)
    return out


@pytest.mark.parametrize("side", [1, -1])
def test_each_tolerance_just_past_fails_and_just_inside_passes(runs, tmp_path, side):
    rows = _measured(runs, TT)
    picks = _term_rows(rows)
    text0 = open(lc.lib_path(TT)).read()
    past, inside = text0, text0
    for (cat, term), r in picks.items():
        p, m = r[0], r[1]
        rel, ab = lc.TOLERANCES[p.kind]
        lim = max(rel * abs(m), ab)
        past = ld.set_value(past, p, m + side * lim * 1.02)
        inside = ld.set_value(inside, p, m + side * lim * 0.98)
    names = {_short(r[0].cell) for r in picks.values()}
    fails = _check_copy(tmp_path, TT, past, names, f"past{side}")
    missed = [f"{cat} ({term}): {r[0].where()}" for (cat, term), r in picks.items() if not _named(fails, r[0])]
    assert not missed, missed
    assert {t for _, t in picks} == {"rel", "abs"}
    fails = _check_copy(tmp_path, TT, inside, names, f"inside{side}")
    fails = [f for f in fails if f not in runs[TT][0]]        # the committed file's own (listed) misses
    assert not fails, fails[:3]


def test_rise_and_fall_swapped_fail(runs, tmp_path):
    rows = _measured(runs, TT)
    allp = {}
    cells, templates = lc.read_lib(lc.lib_path(TT))
    text = open(lc.lib_path(TT)).read()
    picks = {}
    for r in rows:
        p, m = r[0], r[1]
        for kind, (rise, fall) in PAIRS.items():
            if p.entry != rise or kind in picks:
                continue
            if p.cell not in allp:
                allp[p.cell] = {q.key: q for q in lc.entries(cells[p.cell], TT, templates)}
            other = allp[p.cell].get(p.key[:4] + (fall,) + p.key[5:])
            if other is None:
                continue
            rel, ab = lc.TOLERANCES[p.kind]
            if abs(other.value - p.value) > 0.25 * abs(p.value) and \
                    abs(other.value - m) > max(rel * abs(m), ab) * 1.05:
                picks[kind] = r
    assert set(picks) == set(PAIRS), sorted(picks)
    for r in picks.values():
        text = ld.swap(text, r[0])
    fails = _check_copy(tmp_path, TT, text, {_short(r[0].cell) for r in picks.values()}, "swapped")

    def table_named(p):          # the swapped table fails at its chosen point (an energy point may move)
        head = f"{p.cell} pin {p.pin} {p.entry} (related {p.related}, {p.ttype}"
        return [f for f in fails if head in f and p.corner in f]
    missed = [f"{k}: {r[0].where()}" for k, r in picks.items() if not table_named(r[0])]
    assert not missed, missed


def test_a_flipped_timing_sense_fails(runs, tmp_path):
    rows = _measured(runs, TT)
    r = _pick(rows, lambda r: r[0].cell == "kompa__nand2_1" and r[0].entry == "cell_rise")
    text = ld.flip_sense(open(lc.lib_path(TT)).read(), r[0])
    fails = _check_copy(tmp_path, TT, text, {"nand2_1"}, "sense")
    p = r[0]
    hit = [f for f in fails if f"{p.cell} pin {p.pin} cell_" in f and f"related {p.related}" in f and TT in f]
    assert hit, fails[:5]


def test_the_best_written_for_the_worst_fails(runs, tmp_path):
    rows = _measured(runs, TT)
    text = open(lc.lib_path(TT)).read()

    def spread(r):
        p, m, raw = r[0], r[1], [v for v in r[4] if v is not None]
        rel, ab = lc.TOLERANCES[p.kind]
        best = min(raw, key=abs) if p.kind == "energy" else min(raw)
        return abs(m - best) / max(rel * abs(m), ab)
    side = _pick(rows, lambda r: r[0].ttype == "combinational" and r[0].kind == "delay" and len(r[4]) > 1,
                 key=spread)
    mpw = _pick(rows, lambda r: r[0].ttype == "min_pulse_width" and len(r[4]) > 1, key=spread)
    picks = {"side inputs": side, "stored values": mpw}
    assert all(picks.values()), {k: v is not None for k, v in picks.items()}
    for r in picks.values():
        assert spread(r) > 1.05, f"{r[0].where()}: its alternatives {r[4]} lie within the tolerance"
        text = ld.set_value(text, r[0], min(v for v in r[4] if v is not None))
    # the cell's leakage: the best state written for the mean over the states (the cell whose states
    # spread most)
    leak = {}
    for r in rows:
        if r[0].entry == "leakage_power":
            leak.setdefault(r[0].cell, []).append(r[1])
    cl = [r for r in rows if r[0].entry == "cell_leakage_power" and r[0].cell in leak]
    lk = max(cl, key=lambda r: (r[1] - min(leak[r[0].cell])) / max(0.2 * r[1], 0.001))
    text = ld.set_value(text, lk[0], min(leak[lk[0].cell]))
    picks["leakage state"] = lk
    fails = _check_copy(tmp_path, TT, text, {_short(r[0].cell) for r in picks.values()}, "best")
    missed = [f"{k}: {r[0].where()}" for k, r in picks.items() if not _named(fails, r[0])]
    assert not missed, missed


def test_a_damage_at_ss_only_fails_with_tt_untouched(runs, tmp_path):
    rows = _measured(runs, SS)
    r = _pick(rows, lambda r: r[0].entry == "cell_fall" and r[1] > 0.1)
    text = ld.set_value(open(lc.lib_path(SS)).read(), r[0], r[0].value * 0.85)
    fails = _check_copy(tmp_path, SS, text, {_short(r[0].cell)}, "ssonly")
    assert _named(fails, r[0]) and SS in _named(fails, r[0])[0]
    # the untouched tt file: its failures are the committed report's, the ss damage adds none there
    assert lc.failing_where("".join(f"- {f}\n" for f in runs[TT][0])) == \
        [w for w in lc.failing_where(open(lc.REPORT).read()) if TT in w]
    assert not os.path.exists(lc.lib_path(SS) + ".orig")


def _counts(text):
    """Every table cell of a libcheck report except the worst-ratio columns (printed to 3 digits,
    they may move in the last one between extractions)."""
    out, drop = [], set()
    for line in text.splitlines():
        if not line.startswith("|") or set(line) <= set("|-"):
            continue
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells[0] in ("entry type", "corner"):
            drop = {k for k, c in enumerate(cells) if "worst" in c}
        out.append([c for k, c in enumerate(cells) if k not in drop])
    return out


def test_the_committed_report_is_what_the_check_measures(runs):
    made = lc.report({c: runs[c][1] for c in lc.CORNERS}, {c: runs[c][0] for c in lc.CORNERS})
    committed = open(lc.REPORT).read()
    assert lc.failing_where(committed) == lc.failing_where(made)
    assert _counts(committed) == _counts(made)


def test_a_report_with_a_failing_point_names_it():
    p = _pt_fail()
    ok, line = lc.verdict(p, 0.1)
    text = lc.report({TT: [(p, 0.1, ok, line, [0.1])]}, {TT: [line]})
    assert lc.failing_where(text) == [p.where()]
    assert "| tt_025C_1v80 | 1 | 1 |" in text


def _pt_fail():
    return lc.Point(cell="kompa__inv_1", corner=TT, pin="Y", related="A", ttype="combinational", sense="",
                    when="", entry="cell_rise", n=0, i=-1, j=-1, value=0.2, template="scalar")
