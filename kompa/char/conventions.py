"""What a constraint value in our Liberty means, and the window of the sequential cells' internal
energy: the definitions the Liberty header comment (kompa.char.liberty.header) and the datasheets
(kompa.views.datasheet) state, written from the numbers the benches use: the sequential cells' sweeps
(kompa.bench.seqchar) and delay tables (kompa.bench.seqarcs) and the clocked cells' bisections
(kompa.char.characterize.constraint_script, whose constants live here so that the text and the bench
cannot drift apart)."""
import textwrap

from kompa.bench import seqarcs, seqchar

# the clocked (dynamic) cells' constraint tables (kompa.char.characterize.constraint_script)
BISECT_STEPS = 9                       # halvings of the search range
TAU_LO, TAU_HI = -0.5e-9, 1.0e-9       # s, the search range of a constraint, beyond the ramps
CONSTRAINT_SLEWS = (0, 3, 6)           # slew indices of the 3 x 3 constraint tables
CONSTRAINT_LOAD = 2                    # load index while a constraint is measured
CLOCKED_BAND = 0.1                     # of VDD: the output ends this close to the checked value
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


def energy(gaps=False):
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
        f"the output ends the transient within {CLOCKED_BAND * 100:g} % VDD of the checked (precharged) "
        f"value, by {BISECT_STEPS} bisection steps over the offsets from -({_n(-TAU_LO * 1e9)} ns + r) to "
        f"{_n(TAU_HI * 1e9)} ns + r (non_seq_hold: from 0 to {_n(TAU_HI * 1e9)} ns + r), r = half the sum of "
        f"the two ramps: the upper end of the last interval, a grid of the range / {2 ** BISECT_STEPS}. No "
        "clock-to-output criterion."], gaps)


TITLE = "Definitions of constraints and sequential energy (kompa/char/conventions.py):"


def definitions():
    """The whole text (the Liberty header comment), lines without comment marks."""
    return [TITLE] + offsets() + sequential() + energy() + clocked()


def comment(indent=4):
    """definitions() as a Liberty comment block."""
    p = " " * indent
    body = definitions()
    if any("*/" in x or "/*" in x for x in body):
        raise ValueError("a definition line holds a comment mark")
    return [f"{p}/* {body[0]}"] + [f"{p}   {x}" for x in body[1:]] + [f"{p}*/"]
