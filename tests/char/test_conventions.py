"""The constraint definitions (kompa/char/conventions.py): stated in the header comment of every
committed Liberty and in the datasheets of the cells with constraints, written from the numbers the
benches use."""
import os
import re

import pytest

from kompa import cells, tech
from kompa.bench import seqarcs, seqchar
from kompa.char import characterize, conventions, liberty
from kompa.views import libparse


def stated(text):
    """The definitions the header comment of a Liberty text states (lines without comment marks), or
    None: the comment block before the first cell that starts with conventions.TITLE."""
    head = text[:text.find("\n    cell (")]
    m = re.search(r"/\* (" + re.escape(conventions.TITLE) + r".*?)\n *\*/", head, re.S)
    if not m:
        return None
    lines = m.group(1).split("\n")
    return lines[:1] + [x[7:] if x.startswith(" " * 7) else x for x in lines[1:]]


def test_stated_reads_a_header_and_sees_a_changed_one():
    text = "\n".join(liberty.header("tt_025C_1v80") + ['    cell ("x") {', "    }", "}"])
    assert stated(text) == conventions.definitions()
    changed = text.replace(f"on a {seqchar.GRID_STEP:g} ns grid", "on a 0.04 ns grid")
    assert changed != text and stated(changed) != conventions.definitions()
    read = f"read {conventions.READ_AFTER * 1e9:g} ns"
    changed = text.replace(read, "read 4 ns")                 # the clocked cells' read time
    assert read in text and changed != text and stated(changed) != conventions.definitions()
    assert stated(text.replace(conventions.TITLE, "Constraints:")) is None


@pytest.mark.parametrize("corner", tech.CORNERS)
def test_every_committed_liberty_states_the_definitions(corner):
    text = open(characterize.lib_path(corner)).read()
    got = stated(text)
    assert got == conventions.definitions(), f"{corner}: header comment is not conventions.definitions()"
    words = " ".join(got)
    for phrase in (f"{seqchar.CONS_SLEW:g} ns slew", f"{seqchar.CONS_LOAD:g} pF on every output",
                   f"{seqchar.GRID_STEP:g} ns grid", f"at most {seqchar.DEGRADE * 100:g} % above the delay",
                   "the worse (larger) of storing 0 and storing 1", "min_pulse_width of CLK",
                   f"by {conventions.BISECT_STEPS} bisection steps",
                   f"read {conventions.READ_AFTER * 1e9:g} ns after the later of the two edges has ended",
                   "the largest over the histories of the discharge"):
        assert phrase in words, (corner, phrase)
    # the comment is one block in the header, the library still parses
    assert libparse.parse(text[:text.find("\n    cell (")] + "\n}\n").first("library") is not None


def test_the_numbers_are_the_benches():
    """The text is written from the constants the benches run with: the clocked cells' bisection
    (characterize takes them from conventions) and the sequential sweeps (seqchar)."""
    for k in ("BISECT_STEPS", "TAU_LO", "TAU_HI", "CONSTRAINT_SLEWS", "CONSTRAINT_LOAD", "CLOCKED_BAND", "READ_AFTER"):
        assert getattr(characterize, k) == getattr(conventions, k), k
    assert characterize.GRID == 2 ** conventions.BISECT_STEPS
    assert seqchar.sweep.__defaults__[:2] == (seqchar.RANGE, seqchar.GRID_STEP)
    lo, hi, _ = seqchar.RANGE
    words = " ".join(conventions.sequential())
    assert f"offsets from {lo:g} to {hi:g} ns" in words
    assert f"widths from {seqchar.WIDTH_MIN:g} to {seqchar.WIDTH_MIN + hi - lo:g} ns" in words


def _constraint_values(full):
    c = libparse.parse(libparse.cell_text(open(characterize.lib_path("tt_025C_1v80")).read(), full)).first("cell")
    out = []
    for pin in c.sub("pin"):
        for t in pin.sub("timing"):
            tt = t.get("timing_type", "")
            if any(k in tt for k in ("setup", "hold", "recovery", "removal", "min_pulse_width")):
                for d in ("rise_constraint", "fall_constraint"):
                    g = t.first(d)
                    if g is not None:
                        out.append((pin.args[0], tt, d, [x for r in libparse.table(g)[2] for x in r]))
    return out


@pytest.mark.parametrize("name", [n for n in cells.names() if cells.get(n).kind in ("seq", "clocked")])
def test_datasheets_state_the_definitions_and_every_constraint(name):
    spec = cells.get(name)
    path = os.path.join("docs", "datasheets", f"{name}.md")
    text = open(path).read()
    vals = _constraint_values(spec.full)
    if not vals:
        assert "How they are defined" not in text, name
        return
    kind = conventions.sequential(gaps=True) if spec.kind == "seq" else conventions.clocked(gaps=True)
    block = "\n".join(f"> {x}".rstrip() for x in conventions.offsets(gaps=True) + [""] + kind)
    assert block in text, f"{path}: the definitions are not stated (make datasheets)"
    for pin, tt, d, v in vals:
        shown = f"{v[0]:.4f}" if len(v) == 1 else f"{min(v):.4f} .. {max(v):.4f}"
        assert re.search(rf"\| {re.escape(pin)} [^|]*\| {tt} {d} \| {re.escape(shown)} \|", text), (path, pin, tt, d, shown)


def test_the_energy_definition_is_the_window_the_characterizer_measures():
    """The header states the energy window with the constants kompa.char.energy measures with."""
    from kompa.char import energy
    words = " ".join(conventions.energy())
    assert f"until {energy.TAIL * 1e9:g} ns after the later of the ramp's end" in words
    assert f"within {energy.SETTLED * 100:g} % of VDD of its final rail" in words
    assert "minus the energy the load of each output that rises took from the supply over the same window, " \
        "C_L * VDD * the output's rise over the window (as delivered" in words
    assert conventions.energy() == conventions.definitions()[-len(conventions.energy()):]


def test_the_energy_window_is_stated_from_the_bench():
    """The sequential cells' energy window (kompa/bench/seqarcs.py) is in the header text, with the
    bench's own numbers, and in every committed Liberty."""
    words = " ".join(conventions.seq_energy())
    for phrase in (f"quiet for at least {seqarcs.GAP:g} ns", f"within {seqarcs.SETTLE_BAND * 100:g} % VDD of its rail",
                   f"at least {seqarcs.SETTLED_FOR:g} ns after every output", f"its last {seqarcs.LEAK_AVG:g} ns",
                   "from the start of the related pin's ramp", "Q_N's rise is taken off Q's fall",
                   "clear and preset: CLK and D", "GCLK fall: GATE", "the energy of the largest magnitude"):
        assert phrase in words, phrase
    assert conventions.seq_energy() == [x for x in conventions.definitions() if x in conventions.seq_energy()]
    for corner in tech.CORNERS:
        assert " ".join(conventions.seq_energy()) in " ".join(stated(open(characterize.lib_path(corner)).read()) or []), corner


@pytest.mark.parametrize("name", [n for n in cells.names() if cells.get(n).kind == "seq"])
def test_sequential_datasheets_state_the_energy_window(name):
    text = open(os.path.join("docs", "datasheets", f"{name}.md")).read()
    block = "\n".join(f"> {x}".rstrip() for x in conventions.seq_energy(gaps=True))
    assert block in text, f"{name}: the energy window is not stated (make datasheets)"
