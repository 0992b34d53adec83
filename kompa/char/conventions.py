"""What a constraint value in our Liberty means, and the window of the sequential cells' internal
energy: the definitions the Liberty header comment (kompa.char.liberty.header) and the datasheets
(kompa.views.datasheet) state, written from the numbers the benches use: the sequential cells' sweeps
(kompa.bench.seqchar) and delay tables (kompa.bench.seqarcs) and the clocked cells' bisections
(kompa.char.characterize.constraint_script, whose constants live here so that the text and the bench
cannot drift apart)."""
import textwrap

from kompa.bench import seqarcs, seqchar
from kompa.char import energy as _energy

# the clocked (dynamic) cells' constraint tables (kompa.char.characterize.constraint_script)
BISECT_STEPS = 9                       # halvings of the search range
TAU_LO, TAU_HI = -0.5e-9, 1.0e-9       # s, the search range of a constraint, beyond the ramps
CONSTRAINT_SLEWS = (0, 3, 6)           # slew indices of the 3 x 3 constraint tables
CONSTRAINT_LOAD = 2                    # load index while a constraint is measured
CLOCKED_BAND = 0.1                     # of VDD: the output ends this close to the checked value
# s: the output is read this long after the later of the two edges has ended (its ramp reached the rail).
# An ordinary precharge has settled well before: the precharge arcs (CLK rising_edge of dor8_cp / dor16_cp,
# falling_edge of the domino cells) list delay + transition of at most 2.7 ns from the CLK 50 % point at the
# constraint load at ss_100C_1v60 (dor16_cp, 1.5 ns clock slew; 1.6 ns at 10 ps), of which the clock's
# ramp takes up to 1.25 ns.  An output still outside the band 5 ns after the last edge was not precharged
# by the window: it is resolving a partial charge through the keeper, slowly near the threshold (a read
# 1 ns later lowers the value by up to 12 ps at ss, 4 ps at tt: the CLKd window of dor8_cp / dor16_cp at
# 1.5 ns CLK slew, measured from 2 to 40 ns), so such a trial counts as a failure.
READ_AFTER = 5.0e-9
WIDTH = 96                             # characters per line of the text


def _n(x):
    return f"{x:g}"


def _wrap(paragraphs, gaps=False):
    """Paragraphs (a string; '- ' starts a list item) -> lines of at most WIDTH characters; gaps: an
    empty line between paragraphs, and between a paragraph and a list (Markdown)."""
    out = []
    for k, p in enumerate(paragraphs):
        item = p.startswith("- ")
        if gaps and k and not (item and paragraphs[k - 1].startswith("- ")):
            out.append("")
        out += textwrap.wrap(p, WIDTH, subsequent_indent="  " if item else "",
                             break_long_words=False, break_on_hyphens=False)
    return out


def offsets(gaps=False):
    """Lines: how an offset and a pulse width are measured (every cell)."""
    return _wrap([
        "Offsets (ns) are taken between the 50 % points of the constrained pin's edge and the related "
        "pin's edge: positive when the constrained edge comes first for setup and recovery, when it comes "
        "after for hold, removal and non_seq_hold. A pulse width is the time between the 50 % points of the "
        "pulse's two edges. Slews are 20-80 % times of linear ramps (ramp = slew / 0.6)."], gaps)


def sequential(gaps=False):
    """Lines: the sequential cells' constraints (flip-flops, latch, clock gate; kompa/bench/seqchar.py)."""
    s = seqchar
    lo, hi, _ = s.RANGE
    band = f"{s.BAND * 100:g} % VDD"
    push = f"at most {s.DEGRADE * 100:g} % above the delay at a wide margin ({_n(s.WIDE)} ns offset or width)"
    return _wrap([
        f"Sequential cells (flip-flops, latch, clock gate; kompa/bench/seqchar.py): scalar values at "
        f"{_n(s.CONS_SLEW)} ns slew on the related and on the constrained pin (pins that only set up the "
        f"state: {_n(s.OTHER_SLEW)} ns), {_n(s.CONS_LOAD)} pF on every output. A value is the smallest offset "
        f"(width) on a {_n(s.GRID_STEP)} ns grid, offsets from {_n(lo)} to {_n(hi)} ns, widths from "
        f"{_n(s.WIDTH_MIN)} to {_n(s.WIDTH_MIN + hi - lo)} ns (a pulse narrower than its own ramps cannot be "
        "driven: it fails), at which the cell stores the bit the test expects; found by bisection, pass / "
        "fail taken as monotonic in the offset (a test that passes at the lower end or fails at the upper "
        "end is an error, never a value). Stores means, by test:",
        "- switch (flip-flop setup and hold of D, setup with DE rising, hold with DE falling, recovery): the "
        "output crosses 50 % towards the bit (from 0.05 ns before the clock edge on), ends the transient "
        f"within {band} of it, and its clock-to-output delay (clock 50 % to output 50 %) is {push};",
        "- hold (removal, setup with DE falling, hold with DE rising, latch hold, clock gate setup with GATE "
        f"falling and hold with GATE rising): the output stays within {band} of the bit it holds from the "
        "related edge through 5 ns after it (clock gate: 4 ns);",
        "- gated pulse (clock gate setup with GATE rising, hold with GATE falling, CLK low pulse storing 1): "
        f"GCLK crosses 50 % rising after the CLK edge with a delay {push}, and is within {band} of VDD "
        "0.05 ns before CLK falls 2 ns after that edge;",
        f"- no gated pulse (clock gate CLK low pulse storing 0): after CLK falls, GCLK comes within {band} of "
        "0 and stays there through 4 ns after the CLK edge that ends the pulse;",
        "- final value (latch setup, pulse widths of CLK, GATE, RESET_B, SET_B): the output ends the "
        f"transient ({_n(s.T_END - 6.0)} ns after the related edge or the pulse's first edge) within {band} "
        "of the bit.",
        "Setup and hold of D and of the clock gate's GATE: the constrained edge fixes the stored bit, "
        "rise_constraint and fall_constraint are the two bits (setup: the new bit, rise stores 1; hold: the "
        "old bit, rise stores 0). Recovery, removal and the pulse widths of RESET_B / SET_B: the bit the pin "
        "forces (the only observable one). min_pulse_width of CLK and of the latch's GATE, setup and hold of "
        "DE: the worse (larger) of storing 0 and storing 1."], gaps)


def seq_energy(gaps=False):
    """Lines: the internal energy of the sequential cells' output edges (kompa/bench/seqarcs.py) and
    the side-input states their tables hold the worst of."""
    a = seqarcs
    band = f"{a.SETTLE_BAND * 100:g} % VDD"
    return _wrap([
        "Internal energy of the sequential cells' output edges (kompa/bench/seqarcs.py): the energy drawn "
        "from VPWR and VPB from the start of the related pin's ramp (every other input quiet for at least "
        f"{_n(a.GAP)} ns before it, every output within {band} of a rail) to the start of the next edge, at "
        f"least {_n(a.GAP)} ns after the ramp's end and at least {_n(a.SETTLED_FOR)} ns after every output has "
        f"come within {band} of its rail for good; minus the energy the load of each output that rises took "
        "from the supply, C_L * VDD * the output's rise over the window (C_L * VDD^2 once settled); minus "
        f"the leakage over the window (the same difference over its last {_n(a.LEAK_AVG)} ns, times the "
        f"window's length / {_n(a.LEAK_AVG)} ns). Every output carries the table's load, so Q_N's rise is "
        "taken off Q's fall and the Q and Q_N entries of one edge hold the same energy. Where side inputs "
        "leave an arc sensitized in several "
        "states (clear and preset: CLK and D; the clock gate's GCLK fall: GATE while CLK is high), each entry "
        "of the arc is the worst over them: the largest delay and transition, the energy of the largest "
        "magnitude."], gaps)


def _nth(k):
    return f"{k}{ {1: 'st', 2: 'nd', 3: 'rd'}.get(k if k < 20 else k % 10, 'th')}"


def clocked(gaps=False):
    """Lines: the clocked (dynamic) cells' constraint tables (kompa/char/characterize.py)."""
    slews = ", ".join(_nth(i + 1) for i in CONSTRAINT_SLEWS[:-1]) + f" and {_nth(CONSTRAINT_SLEWS[-1] + 1)}"
    return _wrap([
        "Clocked (dynamic) cells (kompa/char/characterize.py constraint_script): constraint_3_3 tables over "
        f"related x constrained pin slew (the {slews} slew of the delay tables), at the "
        f"{_nth(CONSTRAINT_LOAD + 1)} load of the cell's delay tables. A value is the smallest offset at which "
        f"the output, read {_n(READ_AFTER * 1e9)} ns after the later of the two edges has ended (its ramp "
        f"reached the rail), is within {CLOCKED_BAND * 100:g} % VDD of the checked (precharged) value, by "
        f"{BISECT_STEPS} bisection steps over the offsets from -({_n(-TAU_LO * 1e9)} ns + r) to "
        f"{_n(TAU_HI * 1e9)} ns + r (non_seq_hold: from 0 to {_n(TAU_HI * 1e9)} ns + r), r = half the sum of "
        f"the two ramps: the upper end of the last interval, a grid of the range / {2 ** BISECT_STEPS}. No "
        "clock-to-output criterion. The read time: an ordinary precharge has settled by then at every table "
        "position and committed corner; an output still outside the band is resolving a partial charge "
        "through the keeper (the window did not precharge it), which counts as a failure. setup_rising of a "
        "data input against the clock edge that ends the precharge: the input high from the evaluation "
        "through the precharge, falling before that edge. non_seq_hold_rising of CLKd against CLK (the "
        "precharge window): the largest over the histories of the discharge before the window (the first "
        "data input raised in one evaluate state of the clock cycle and lowered in the same or a later "
        "one)."], gaps)


def energy(gaps=False):
    """Lines: the internal energy of the combinational, tie and clocked cells' tables
    (kompa/char/energy.py, the window the characterizer measures over)."""
    return _wrap([
        "Internal energy (internal_power tables of the combinational and clocked cells; "
        "kompa/char/energy.py): the energy drawn from VPWR and VPB from the start of the input ramp until "
        f"{_n(_energy.TAIL * 1e9)} ns after the later of the ramp's end and the moment every output that "
        f"switches has come, for the last time in the phase, within {_n(_energy.SETTLED * 100)} % of VDD of "
        "its final rail (measured on the waveform), minus the energy the load of each output that rises took "
        "from the supply over the same window, C_L * VDD * the output's rise over the window (as delivered; "
        "C_L: the table's load, on every output). The charge that a node isolated inside a series stack "
        "(between two transistors of which one has just turned off) keeps drawing after the window, as it "
        "relaxes through the off devices, is not counted: it falls off over tens of ns with no settled end "
        "(a longer window counts more of it)."], gaps)


TITLE = "Constraint and internal energy definitions (kompa/char/conventions.py):"


def definitions():
    """The whole text (the Liberty header comment), lines without comment marks."""
    return [TITLE] + offsets() + sequential() + seq_energy() + clocked() + energy()


def comment(indent=4):
    """definitions() as a Liberty comment block."""
    p = " " * indent
    body = definitions()
    if any("*/" in x or "/*" in x for x in body):
        raise ValueError("a definition line holds a comment mark")
    return [f"{p}/* {body[0]}"] + [f"{p}   {x}" for x in body[1:]] + [f"{p}*/"]
