"""Measurements of sequential cells on any netlist (our extracted cells, the kit's twins): setup /
hold / recovery / removal, minimum pulse widths (clock-to-output tables with their energy:
kompa.bench.seqarcs; energy per clock, pin capacitance and leakage per state: kompa.bench.seqstate;
all on the same bench).

Every measurement is a set of independent instances of the cell (each with its own supplies and
sources), run one after the other in one ngspice session per cell and corner (Bench: the models
parsed once; each transient alters the one copy's sources and loads and takes only its own time
steps: in one transient of many copies every copy takes every step any copy needs, and copies near
a constraint's boundary go metastable).  Constraints by bisection on a 0.02 ns grid (sweep).
Conventions (sky130_fd_sc_hd): ns, pF, pJ, nW; delay 50 %-50 %; transition 20-80 %; slews are
20-80 % of linear ramps.  A constraint is the smallest offset at which the cell still works with
its clock-to-output delay at most 10 % above the delay with a wide margin (the kit's
violation_delay_degrade_pct 10); a 'stay' check (a capture that must not happen) allows 10 % VDD
of disturbance.  A constraint whose timing type and edge leave the stored bit open (pulse widths,
the enable's setup / hold) is the worse of storing 0 and storing 1 (constraint_tests).  The
definitions as the Liberty header and the datasheets state them: kompa.char.conventions.
Roles come from spec.seq (kompa/cells/seq.py); `cell` below is a small record
(name, inputs, outputs, seq) so the kit's subcircuits run on the same bench."""
import hashlib
import json
import math
import os
import threading
from dataclasses import dataclass, field

from kompa import tech
from kompa.bench.reduce import greatest
from kompa.errors import KompaError
from kompa.verify import ngspice

N_IDX = 7
SLEW_FRACTION = 0.6
OTHER_SLEW = 0.05            # ns, 20-80 %, ramps that only set up a state
CONS_SLEW = 0.1              # ns, clock and data slews of the constraint and pulse-width sweeps
CONS_LOAD = 0.005            # pF on outputs during constraint sweeps
DEGRADE = 0.10               # clock-to-output at most this much above its value at the WIDE margin
BAND = 0.10                  # of VDD: an output within this of a level is at it ('stay', 'final', ...)
GRID_STEP = 0.02             # ns, the grid of constraint values
# ns, the offsets searched (lower end, upper end, coarse step); a test passing at the lower end or
# failing at the upper end is an error, not a value (-0.4 was the lower end before kompa-seqchar-8:
# edfxtp_1's holds at ss sat on it, -0.46 true)
RANGE = (-1.0, 1.2, 0.2)
# ns, the smallest pulse width searched (widths: RANGE's span from here), on the grid of the 0.05 it
# was before kompa-seqchar-8; narrower than any table slew's ramp (0.0167 ns at 0.01 ns): a pulse
# narrower than its own ramps cannot be driven and fails (judge_offset), so the end is never a value
# (the kit's dfxtp_1 netlist stores a 0 with a 0.05 ns CLK pulse at 0.01 ns slew)
WIDTH_MIN = 0.01
WIDE = 2.5                   # ns, the wide margin: offset or width at which a test's nominal delay is taken
T_END = 14.0                 # ns, the end of a constraint transient (the related edge at 6 ns)
# the time-step control of the constraint transients (Bench.tran(errctl=True)): ngspice's error control
# (reltol 3e-5, trtol 1) with a 50 ps cap instead of reltol 1e-3 / trtol 7 (ngspice's defaults) under
# the TSTEP cap: half the CPU, values within one grid step (0.02 ns); the delay tables keep the cap
ERRCTL = ("reltol=3e-5 trtol=1", 50)
DEFAULT_CTL = ("reltol=1e-3 trtol=7", None)
TSTEP = 10               # ps, the largest transient step (ngspice takes the tstep as its maximum step)


CACHE = os.path.join("build", "char")          # kompa.char.characterize.CHAR_DIR
# opt-in (the validation's s8 variant, kompa.views.validate, sets it with characterize.MODEL_LIB):
# another model library, loaded whole; "" = the kit's, only the devices the netlist names
MODEL_LIB = ""
VERSION = "kompa-seqchar-8"     # 7: pulse widths and DE setup / hold storing 0 and storing 1
# 8: delay tables by kompa.bench.seqarcs (the energy window from the related ramp to the next edge,
# past every output's settling, leakage taken off; the complementary output's C V^2; the worst
# side-input state; any slew); offsets from -1.0 ns; a value on a search end is an error


def _element(line):
    """A netlist element without its name, in a form that does not depend on the order Magic
    wrote it in: a capacitor's two nodes sorted, a transistor's drain and source in name order
    (with their ad / as, pd / ps)."""
    t = line.split()
    kind, rest = t[0][0].upper(), t[1:]
    if kind == "C" and len(rest) >= 3:
        return "C " + " ".join(sorted(rest[:2]) + rest[2:])
    if kind == "X" and len(rest) >= 5 and rest[0] > rest[2]:
        kv = [x.split("=", 1) for x in rest[5:]]
        swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
        vals = {k: v for k, v in (x for x in kv if len(x) == 2)}
        params = [f"{k}={vals[swap[k]]}" if k in swap and swap[k] in vals else "=".join(x)
                  for x in kv for k in [x[0]]]
        return "X " + " ".join([rest[2], rest[1], rest[0]] + rest[3:5] + params)
    return f"{kind} " + " ".join(rest) if kind in "CX" else line.strip()


def cache_key(corner, netlist, seq, index=None):
    """Key of a cached measurement: the bench version (VERSION: change it with the bench), the corner,
    the netlist, the roles, the table points (index: kit tables' points; None: ours)."""
    # Magic writes the same parasitic capacitors in a different order from run to run: the key
    # takes the netlist's elements as a sorted set (the raw extraction and the canonical netlist
    # of kompa.char.characterize give the same key)
    lines = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("*"):
            lines.append(raw.strip())
    h = hashlib.sha256()
    for part in (VERSION, corner, "\n".join(sorted(_element(x) for x in lines)), json.dumps(seq, sort_keys=True),
                 json.dumps(index, sort_keys=True)):
        h.update(part.encode())
    if MODEL_LIB:
        h.update(MODEL_LIB.encode())
    return h.hexdigest()


def cache_path(corner, name):
    return os.path.join(CACHE, corner, f"{name}.json")


def cached(corner, name, netlist, seq):
    """The result kompa.char.characterize cached for this cell (our table points) if it is for this
    very netlist and bench."""
    p = cache_path(corner, name)
    if not os.path.exists(p):
        return None
    r = json.load(open(p))
    return r if r.get("key") == cache_key(corner, netlist, seq) else None


def geom(lo, hi, n=N_IDX):
    return [float(f"{lo * (hi / lo) ** (k / (n - 1)):.5g}") for k in range(n)]


SLEWS = geom(0.01, 1.5)
# the Liberty tables use 3 x 3 of the 7 x 7 grid (first, middle, last index): one ngspice run per arc
# holds every point as its own instance; a 7 x 7 run took over 5 minutes on this shared machine
TABLE_IDX = (0, 3, 6)
TABLE_SLEWS = [SLEWS[i] for i in TABLE_IDX]


def loads_for(drive):
    g = geom(0.0005 * drive, 0.08 * drive)
    return [g[i] for i in TABLE_IDX]


@dataclass
class Cell:
    name: str                 # subckt name
    inputs: list
    outputs: list
    seq: dict
    ports: list = field(default_factory=list)     # subckt port order
    netlist: str = ""         # text holding the subckt


# ------------------------------------------------------------------------------------------
# Instances and the deck
# ------------------------------------------------------------------------------------------
class Inst:
    """One copy of the cell: input waveforms [(t ns, v 0/1, slew ns)], output loads, checks."""

    def __init__(self, cell, init, load=0.0):
        self.cell = cell
        self.wave = {p: [(0.0, init.get(p, 0), OTHER_SLEW)] for p in cell.inputs}
        self.load = load

    def at(self, t, pin, v, slew=OTHER_SLEW):
        self.wave[pin].append((t, v, slew))
        return self

    def pwl(self, pin, vdd):
        return "PWL(" + " ".join(f"{t:.5f}n {v:.4g}" for t, v in self.points(pin, vdd)) + ")"

    def points(self, pin, vdd):
        """[(t ns, v)] of the pin's piecewise-linear source."""
        ev = sorted(self.wave[pin])
        cur = ev[0][1]
        pts = [(0.0, cur * vdd)]
        for t, v, s in ev[1:]:
            if v == cur:
                continue
            ramp = s / SLEW_FRACTION
            t0 = t - ramp / 2              # the 50 % point at t
            if t0 <= pts[-1][0]:
                raise KompaError(f"{self.cell.name}: overlapping ramps on {pin} at {t} ns")
            pts += [(t0, cur * vdd), (t0 + ramp, v * vdd)]
            cur = v
        pts.append((pts[-1][0] + 1000.0, cur * vdd))      # a one-point PWL is not a constant in ngspice
        return [(round(t, 5), v) for t, v in pts]


def instance(cell, it, k, vdd):
    """Deck lines of copy k of the cell: its own supply source vp<k>, its input sources and
    output loads (node names <pin>_<k>) and the instance X<k>."""
    L = [f"Vp{k} vp{k} 0 {vdd}"]
    conn = {"VPWR": f"vp{k}", "VPB": f"vp{k}", "VGND": "0", "VNB": "0"}
    for p in cell.inputs:
        L.append(f"V{p}_{k} {p}_{k} 0 {it.pwl(p, vdd)}")
        conn[p] = f"{p}_{k}"
    for o in cell.outputs:
        conn[o] = f"{o}_{k}"
        if it.load:
            L.append(f"C{o}_{k} {o}_{k} 0 {it.load}p")
    L.append(f"X{k} {' '.join(conn[p] for p in cell.ports)} {cell.name}")
    return L


def _models(section, netlist):
    """The deck's model line: MODEL_LIB when set, else the kit's (netlist: only its devices)."""
    if MODEL_LIB:
        return f'.lib "{MODEL_LIB}" {section}'
    return ngspice.models(section, netlist) if netlist else ngspice.models(section)


def deck(cell, insts, corner, tend, probes=True, gmin=None, tstep=None):
    section, temp, vdd = tech.corner(corner)
    L = [f"* seqchar {cell.name} {corner}", _models(section, None), cell.netlist, f".temp {temp}",
         ".option method=gear abstol=1e-15" + (f" gmin={gmin:g}" if gmin else "")]
    cols = []
    for k, it in enumerate(insts):
        L += instance(cell, it, k, vdd)
        cols += [f"v({o}_{k})" for o in cell.outputs] + [f"i(Vp{k})"]
        if probes:
            cols += [f"v({p}_{k})" for p in cell.inputs]
    L += [".control", "set wr_singlescale", f"tran {tstep or f'{TSTEP}p'} {tend:.3f}n", f"wrdata out.txt {' '.join(cols)}",
          "quit", ".endc", ".end"]
    return "\n".join(L) + "\n", cols


_USAGE = threading.local()


def count_cpu(usage):
    """From now on this thread's ngspice runs append their CPU seconds to `usage` (a list)."""
    _USAGE.list = usage


def cpu_counter():
    """The list this thread's runs count into (worker threads of one measurement share it)."""
    return getattr(_USAGE, "list", None)


def run(cell, insts, corner, tend, what, probes=True, gmin=None, tstep=None):
    text, cols = deck(cell, insts, corner, tend, probes, gmin, tstep)
    _, data = ngspice.run(text, f"{cell.name} {corner} {what}", ["out.txt"], usage=getattr(_USAGE, "list", None))
    rows = ngspice.read_table(data["out.txt"], f"{cell.name} {corner} {what}")
    ts = [r[0] * 1e9 for r in rows]
    waves = {c: [r[1 + k] for r in rows] for k, c in enumerate(cols)}
    return ts, waves


class Bench:
    """One copy of the cell in one ngspice session (kompa.verify.ngspice.Session, pipe mode) for a
    cell and corner: the kit's models are parsed once (the whole model library took 6-7 CPU s each
    time: a third of a cell's CPU when every measurement was a run of its own; the reduced one of
    ngspice.models(section, netlist): 0.1 s), then each transient alters the copy's input
    sources and output loads and takes only its own time steps (one transient of many copies takes
    every step any copy needs).  A bisection chooses its next offset from the last transient."""

    def __init__(self, cell, corner):
        self.cell, self.corner = cell, corner
        section, temp, self.vdd = tech.corner(corner)
        # the models the netlist uses only (ngspice.models with the netlist: 0.1 CPU s to parse instead of 6-7)
        L = [f"* seqchar {cell.name} {corner} (session)", _models(section, cell.netlist), cell.netlist,
             f".temp {temp}",
             ".option method=gear abstol=1e-15"]
        L += instance(cell, Inst(cell, idle(cell), 0.0), 0, self.vdd)
        L += [f"C{o}_0 {o}_0 0 0" for o in cell.outputs]          # the loads, altered per transient
        self.gmin, self.ctl, self.memo = None, DEFAULT_CTL, {}
        self.session = ngspice.Session("\n".join(L + [".end"]) + "\n", f"{cell.name} {corner}",
                                       usage=cpu_counter())
        try:
            self.session.cmd(["set wr_singlescale"])
        except KompaError:
            self.session.close()
            raise

    def tran(self, it, tend, what, cols=None, tstep=None, gmin=None, errctl=False):
        """(ts ns, {column: values}) of one transient of instance `it`; columns as run() names them
        for copy 0 (default: the outputs and the supply current).  gmin: another gmin (S) for this
        transient; errctl: ERRCTL's time-step control instead of the TSTEP cap.  A transient the
        session has run before is not run again (a transient does not depend on the ones before it
        in the session, options switched back and forth included: checked, byte for byte; e.g. the
        Q and Q_N tables of an edge come from the same stimuli)."""
        L = []
        for p in self.cell.inputs:
            L.append(f"alter @V{p}_0[pwl] = [ " + " ".join(f"{t * 1e-9:.6g} {v:.4g}" for t, v in it.points(p, self.vdd))
                     + " ]")
        L += [f"alter C{o}_0 {it.load or 0}p" for o in self.cell.outputs]
        cols = cols or [f"v({o}_0)" for o in self.cell.outputs] + ["i(Vp0)"]
        ctl = ERRCTL if errctl else DEFAULT_CTL
        tmax = f" 0 {ctl[1]}p" if ctl[1] and not tstep else ""
        L += [f"tran {tstep or f'{TSTEP}p'} {tend:.3f}n{tmax}", f"wrdata out.txt {' '.join(cols)}", "destroy all"]
        key = (gmin, ctl, tuple(L))
        if key not in self.memo:
            if gmin != self.gmin:
                L.insert(0, f"option gmin={gmin or 1e-12:g}")
                self.gmin = gmin
            if ctl != self.ctl:
                L.insert(0, f"option {ctl[0]}")
                self.ctl = ctl
            try:
                _, data = self.session.cmd(L, ["out.txt"])
            except KompaError as e:
                raise KompaError(f"{self.cell.name} {self.corner} {what}: {e}") from None
            rows = ngspice.read_table(data["out.txt"], f"{self.cell.name} {self.corner} {what}")
            self.memo[key] = ([r[0] * 1e9 for r in rows], {c: [r[1 + k] for r in rows] for k, c in enumerate(cols)})
        return self.memo[key]

    def close(self):
        self.session.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


class _own_bench:
    """`with _own_bench(cell, corner, bench) as b`: the given bench, or a new one closed at the end."""

    def __init__(self, cell, corner, bench):
        self.bench, self.own = bench, None if bench else (cell, corner)

    def __enter__(self):
        if self.own:
            self.bench = Bench(*self.own)
        return self.bench

    def __exit__(self, *exc):
        if self.own:
            self.bench.close()
        return False


def cross(ts, vs, level, after, rising=None):
    """First time after `after` at which vs crosses level (rising True / False / either)."""
    for k in range(1, len(ts)):
        if ts[k] < after:
            continue
        a, b = vs[k - 1] - level, vs[k] - level
        if a * b <= 0 and a != b:
            up = b > a
            if rising is None or up == rising:
                t = ts[k - 1] + (ts[k] - ts[k - 1]) * (-a) / (b - a)
                if t >= after:
                    return t
    return None


def value_at(ts, vs, t):
    for k in range(1, len(ts)):
        if ts[k] >= t:
            f = (t - ts[k - 1]) / (ts[k] - ts[k - 1]) if ts[k] > ts[k - 1] else 0
            return vs[k - 1] + f * (vs[k] - vs[k - 1])
    return vs[-1]


def energy(ts, ivdd, vdd, t0, t1):
    """pJ drawn from the instance's supply between t0 and t1 (ngspice source current is negative
    when the source delivers)."""
    e = 0.0
    for k in range(1, len(ts)):
        a, b = max(ts[k - 1], t0), min(ts[k], t1)
        if b <= a:
            continue
        i = -(ivdd[k - 1] + ivdd[k]) / 2
        e += i * (b - a) * 1e-9 * vdd
    return e * 1e12


# ------------------------------------------------------------------------------------------
# Roles
# ------------------------------------------------------------------------------------------
def idle(cell):
    """Input values with asynchronous controls inactive and the enable on."""
    s = cell.seq
    v = {p: 0 for p in cell.inputs}
    for r in ("clear", "preset"):
        if s.get(r):
            v[s[r]] = 1
    if s.get("enable") and s["type"] == "ff":
        v[s["enable"]] = 1
    return v


def clock_of(cell):
    s = cell.seq
    return s["enable"] if s["type"] == "latch" else s["clock"]


def out_of(cell):
    s = cell.seq
    return s["out"] if s["type"] == "icg" else s["q"]


def data_of(cell):
    s = cell.seq
    return s["enable"] if s["type"] == "icg" else s["data"]


# ------------------------------------------------------------------------------------------
# Delay arcs (their tables: kompa.bench.seqarcs.delay_table)
# ------------------------------------------------------------------------------------------
def delay_arcs(cell):
    """[(arc name, related pin, output, timing_type, sense)]; the tables: kompa.bench.seqarcs."""
    s = cell.seq
    outs = [s["q"]] + ([s["qn"]] if s.get("qn") else []) if s["type"] != "icg" else [s["out"]]
    arcs = []
    if s["type"] == "ff":
        for o in outs:
            arcs.append(("clk", s["clock"], o, "rising_edge", "non_unate"))
            if s.get("clear"):
                arcs.append(("clear", s["clear"], o, "clear", "positive_unate" if o == s["q"] else "negative_unate"))
            if s.get("preset"):
                arcs.append(("preset", s["preset"], o, "preset", "negative_unate" if o == s["q"] else "positive_unate"))
    elif s["type"] == "latch":
        arcs.append(("gate", s["enable"], s["q"], "rising_edge", "non_unate"))
        arcs.append(("d", s["data"], s["q"], "combinational", "positive_unate"))
    else:
        arcs.append(("clk", s["clock"], s["out"], "combinational", "positive_unate"))
    return arcs


# ------------------------------------------------------------------------------------------
# Constraints and pulse widths: offset sweeps
# ------------------------------------------------------------------------------------------
def room(*slews):
    """ns added to the sweep's offset range and to the bench's times for ramps slower than
    CONS_SLEW's (0 at CONS_SLEW: the library's constraint decks stay as they are)."""
    extra = max(0.0, (max(slews) - CONS_SLEW) / SLEW_FRACTION)
    return round(math.ceil(extra / 0.2 - 1e-9) * 0.2, 4)


STORED = (1, 0)          # the bits a constraint that does not fix the stored value is measured storing


def stored_key(key, q):
    """Key of the test of constraint `key` that stores bit q (STORED): '<key>:q<q>'."""
    return f"{key}:q{q}"


def split_key(key):
    """(constraint key, stored bit or None) of a test key: 'mpw_lo:q0' -> ('mpw_lo', 0)."""
    base, sep, q = key.rpartition(":q")
    return (base, int(q)) if sep and q in ("0", "1") else (key, None)


def constraint_tests(cell, rel_slew=CONS_SLEW, pin_slew=CONS_SLEW):
    """[(key, pin, related, timing_type, edge of the constrained pin, builder(tau) -> (inst, check))].
    check: ('switch', out, t_ref, want), ('stay', out, t0, t1, value), ('pulse', out, t0, t1),
    ('settle', out, t0, t1, value) or ('final', out, value) (_judge).
    Where the timing type and the constrained pin's edge fix the bit the cell ends up storing (setup /
    hold of D and of the clock gate's GATE: the edge; recovery, removal and the pulse width of clear /
    preset: the forced bit), one test.  Where they do not (the pulse widths of CLK and of the latch's
    GATE, setup / hold of the enable DE), one test per stored bit q, key stored_key(key, q): the
    constraint is the larger of the two (kompa.char.seqlib.worst_stored).
    rel_slew: the related pin's edges (clock, gate; both edges of a pulse width); pin_slew: the
    constrained pin's edge.  Slower ramps than CONS_SLEW (the kit's tables: up to 5 ns) move the
    related edge later by 2 room() (the widest offset's edge then starts after the preamble) and keep
    the clock high room() longer (its two ramps must not overlap); at CONS_SLEW the times are 6 ns
    and 3 ns (the clock gate's pulse: 2 ns)."""
    s = cell.seq
    ext = room(rel_slew, pin_slew)
    T = 6.0 + 2 * ext                            # the related edge
    H, P = 3.0 + ext, 2.0 + ext                  # the clock's high time after it (the clock gate's: P)
    tests = []
    out = out_of(cell)
    cr, cp = rel_slew, pin_slew
    if s["type"] == "ff":
        clk = s["clock"]
        dp = s["data"]
        for v in (1, 0):
            edge = "rise" if v else "fall"

            def setup(tau, v=v):
                # D moves to v tau before the edge: Q = !v, the edge stores v
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, dp, 1 - v).at(1.5, clk, 1).at(3.0, clk, 0)           # Q = !v
                it.at(T - tau, dp, v, cp)
                it.at(T, clk, 1, cr).at(T + H, clk, 0, cr)
                return it, ("switch", out, T, v)

            def hold(tau, v=v):
                # D = !v at the edge, Q = v first; D moves to v tau after the edge: the edge stores !v
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, dp, v).at(1.5, clk, 1).at(3.0, clk, 0)               # Q = v
                it.at(4.0, dp, 1 - v)
                it.at(T + tau, dp, v, cp)
                it.at(T, clk, 1, cr).at(T + H, clk, 0, cr)
                return it, ("switch", out, T, 1 - v)
            tests.append((f"setup_{dp}_{edge}", dp, clk, "setup_rising", edge, setup))
            tests.append((f"hold_{dp}_{edge}", dp, clk, "hold_rising", edge, hold))
        if s.get("enable"):
            de, d = s["enable"], s["data"]
            for v in (1, 0):
                edge = "rise" if v else "fall"
                for q in STORED:
                    def setup_de(tau, v=v, q=q):
                        # DE moves to v tau before the edge.  DE rises: the edge captures D = q over
                        # Q = !q; DE falls: the edge must not capture D = !q, Q keeps q
                        it = Inst(cell, idle(cell), CONS_LOAD)
                        q0, dv = (1 - q, q) if v else (q, 1 - q)
                        it.at(0.5, d, q0).at(1.5, clk, 1).at(3.0, clk, 0)             # Q = q0
                        it.at(3.3, d, dv).at(3.2, de, 1 - v)
                        it.at(T - tau, de, v, cp)
                        it.at(T, clk, 1, cr).at(T + H, clk, 0, cr)
                        return it, ("switch", out, T, q) if v else ("stay", out, T, T + H, q)

                    def hold_de(tau, v=v, q=q):
                        # DE moves to v tau after the edge.  DE rises: DE was 0 at the edge, which must
                        # not capture D = !q, Q keeps q; DE falls: the edge captures D = q over Q = !q
                        it = Inst(cell, idle(cell), CONS_LOAD)
                        q0, dv = (q, 1 - q) if v else (1 - q, q)
                        it.at(0.5, d, q0).at(1.5, clk, 1).at(3.0, clk, 0)             # Q = q0
                        it.at(3.3, d, dv).at(3.2, de, 1 - v)
                        it.at(T + tau, de, v, cp)
                        it.at(T, clk, 1, cr).at(T + H, clk, 0, cr)
                        return it, ("stay", out, T, T + H, q) if v else ("switch", out, T, q)
                    tests.append((stored_key(f"setup_{de}_{edge}", q), de, clk, "setup_rising", edge, setup_de))
                    tests.append((stored_key(f"hold_{de}_{edge}", q), de, clk, "hold_rising", edge, hold_de))
        for role, val in (("clear", 0), ("preset", 1)):
            if not s.get(role):
                continue
            a = s[role]

            def recovery(tau, a=a, val=val):
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, s["data"], 1 - val).at(1.0, a, 0).at(T - tau, a, 1, cp)
                it.at(T, clk, 1, cr).at(T + H, clk, 0, cr)
                return it, ("switch", out, T, 1 - val)

            def removal(tau, a=a, val=val):
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, s["data"], 1 - val).at(1.0, a, 0).at(T + tau, a, 1, cp)
                it.at(T, clk, 1, cr).at(T + H, clk, 0, cr)
                return it, ("stay", out, T, T + H, val)
            tests.append((f"recovery_{a}", a, clk, "recovery_rising", "rise", recovery))
            tests.append((f"removal_{a}", a, clk, "removal_rising", "rise", removal))

            def width_a(w, a=a, val=val):
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, s["data"], 1 - val).at(1.5, clk, 1).at(3.0, clk, 0)
                it.at(T, a, 0, cr).at(T + w, a, 1, cr)
                return it, ("final", out, val)
            tests.append((f"mpw_{a}", a, a, "min_pulse_width", "fall", width_a))

        for q in STORED:
            def width_hi(w, q=q):
                # Q = !q, D = q, then a high pulse of CLK w wide: its rising edge stores q
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, s["data"], 1 - q).at(1.5, clk, 1).at(3.0, clk, 0).at(4.0, s["data"], q)
                it.at(T, clk, 1, cr).at(T + w, clk, 0, cr)
                return it, ("final", out, q)

            def width_lo(w, q=q):
                # CLK high with Q = !q, D = q, then a low pulse w wide: the master takes q, the rising
                # edge that ends the pulse stores it
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, s["data"], 1 - q).at(1.5, clk, 1).at(4.0, s["data"], q)
                it.at(T, clk, 0, cr).at(T + w, clk, 1, cr)
                return it, ("final", out, q)
            tests.append((stored_key("mpw_hi", q), clk, clk, "min_pulse_width", "rise", width_hi))
            tests.append((stored_key("mpw_lo", q), clk, clk, "min_pulse_width", "fall", width_lo))
    elif s["type"] == "latch":
        g, d = s["enable"], s["data"]
        for v in (1, 0):
            edge = "rise" if v else "fall"

            def setup(tau, v=v):
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, d, 1 - v).at(1.0, g, 1).at(T - tau, d, v, cp).at(T, g, 0, cr)
                return it, ("final", out, v)

            def hold(tau, v=v):
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, d, 1 - v).at(1.0, g, 1).at(T, g, 0, cr).at(T + tau, d, v, cp)
                return it, ("stay", out, T, T + H, 1 - v)
            tests.append((f"setup_{d}_{edge}", d, g, "setup_falling", edge, setup))
            tests.append((f"hold_{d}_{edge}", d, g, "hold_falling", edge, hold))

        for q in STORED:
            def width_g(w, q=q):
                # Q = !q, D = q, then a high pulse of GATE w wide: the latch stores q
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, d, 1 - q).at(1.0, g, 1).at(2.0, g, 0).at(3.0, d, q)
                it.at(T, g, 1, cr).at(T + w, g, 0, cr)
                return it, ("final", out, q)
            tests.append((stored_key("mpw_hi", q), g, g, "min_pulse_width", "rise", width_g))
    else:
        clk, g = s["clock"], s["enable"]
        for v in (1, 0):
            edge = "rise" if v else "fall"

            def setup(tau, v=v):
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, g, 1 - v).at(T - tau, g, v, cp).at(T, clk, 1, cr).at(T + P, clk, 0, cr)
                return it, (("pulse", out, T, T + P) if v else ("stay", out, T, T + P, 0))

            def hold(tau, v=v):
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, g, 1 - v).at(T, clk, 1, cr).at(T + tau, g, v, cp).at(T + P, clk, 0, cr)
                # GATE rises after the edge: no pulse; GATE falls after the edge: a whole pulse
                return it, (("stay", out, T, T + P, 0) if v else ("pulse", out, T, T + P))
            tests.append((f"setup_{g}_{edge}", g, clk, "setup_rising", edge, setup))
            tests.append((f"hold_{g}_{edge}", g, clk, "hold_rising", edge, hold))

        for q in STORED:
            def width_lo(w, q=q):
                # the latch holds !q (GATE = !q while CLK is low), CLK rises, GATE = q, then a low
                # pulse of CLK w wide: the latch takes q; the rising edge that ends the pulse gives
                # a whole GCLK pulse (q = 1), or GCLK falls with CLK and stays low (q = 0)
                it = Inst(cell, idle(cell), CONS_LOAD)
                it.at(0.5, g, 1 - q).at(1.0, clk, 1).at(3.0, g, q)
                it.at(T, clk, 0, cr).at(T + w, clk, 1, cr).at(T + w + P, clk, 0, cr)
                return it, ("pulse", out, T + w, T + w + P) if q else ("settle", out, T, T + w + P, 0)
            tests.append((stored_key("mpw_lo", q), clk, clk, "min_pulse_width", "fall", width_lo))
    return tests


def _judge(ts, w, k, chk, vdd, nominal):
    kind, out = chk[0], chk[1]
    q = w[f"v({out}_{k})"]
    if kind == "switch":
        t_ref, want = chk[2], chk[3]
        t = cross(ts, q, vdd / 2, t_ref - 0.05, bool(want))
        if t is None:
            return False, None
        d = t - t_ref
        final = value_at(ts, q, ts[-1])
        ok_final = final > (1 - BAND) * vdd if want else final < BAND * vdd
        return ok_final and (nominal is None or d <= nominal * (1 + DEGRADE)), d
    if kind == "stay":
        t0, t1, val = chk[2], chk[3], chk[4]
        seg = [v for t, v in zip(ts, q) if t0 <= t <= t1 + 2.0]
        dev = greatest(abs(v - val * vdd) for v in seg)
        return dev <= BAND * vdd, None
    if kind == "settle":
        # the output comes within BAND of the value after t0 and stays there through t1 + 2 ns
        t0, t1, val = chk[2], chk[3], chk[4]
        inside = [abs(v - val * vdd) <= BAND * vdd for t, v in zip(ts, q) if t0 <= t <= t1 + 2.0]
        if True not in inside:
            return False, None
        return all(inside[inside.index(True):]), None
    if kind == "pulse":
        t0, t1 = chk[2], chk[3]
        t = cross(ts, q, vdd / 2, t0 - 0.05, True)
        if t is None:
            return False, None
        d = t - t0
        high = value_at(ts, q, t1 - 0.05) > (1 - BAND) * vdd
        return high and (nominal is None or d <= nominal * (1 + DEGRADE)), d
    # final
    val = chk[2]
    final = value_at(ts, q, ts[-1])
    return (final > (1 - BAND) * vdd if val else final < BAND * vdd), None


def judge_offset(bench, key, build, tau, nominal, tend=T_END):
    """(passes, delay ns or None) of a constraint test (constraint_tests: key, builder) at offset or
    width tau, nominal: its delay at a wide margin (None: judged without a delay limit)."""
    vdd = bench.vdd
    it, chk = build(tau)
    try:                          # a pulse shorter than its own ramps cannot be driven: a fail
        for p in bench.cell.inputs:
            it.pwl(p, vdd)
    except KompaError:
        return False, None
    ts, w = bench.tran(it, tend, f"{key} at {tau} ns", errctl=True)
    return _judge(ts, w, 0, chk, vdd, nominal)


# ns, where a search starts, by timing type (the middle of the library's values at the three corners:
# setup 0.1-0.7, hold -0.4-0.06, pulse widths 0.17-0.55), and the grid steps of its first move
# (doubling after): 4.9 transients per test on those values besides the wide-margin one
GUESS = {"setup": 0.2, "recovery": 0.2, "hold": -0.06, "removal": -0.06, "min": 0.27}
GUESS_SPAN = 3


def sweep(cell, corner, tests, coarse=RANGE, fine_step=GRID_STEP, extra=0.0, bench=None):
    """{key: value ns}: for each test the smallest offset (or width) on the fine_step grid from the
    coarse range's lower end (pulse widths: from WIDTH_MIN) to its upper end that passes, found by
    bisection (pass / fail is taken as monotonic in the offset): a transient at a wide margin sets
    the test's nominal delay, then a bracket from GUESS (moving GUESS_SPAN steps, doubling) and
    bisection on it, each offset one transient in the bench's session.  A test that passes at the
    lower end, or fails at the upper end, is an error (the end of the search is no value).
    extra: room() of the tests' slews: the range (at either end) and the wide-margin point are
    that much longer, the transients 5 extra (constraint_tests' times)."""
    lo, hi, step = coarse
    lo, hi = lo - extra, hi + extra
    top = int(round((hi - lo) / step)) * int(round(step / fine_step))      # last index of the grid
    tend = T_END + 5 * extra       # constraint_tests: the related edge 2 extra later, the clock high extra longer
    res = {}
    with _own_bench(cell, corner, bench) as b:
        for key, pin, rel, ttype, edge, build in tests:
            base = WIDTH_MIN if ttype == "min_pulse_width" else lo        # pulse widths are positive

            def at(k):
                return round(base + k * fine_step, 4)

            def trial(tau, nominal):
                return judge_offset(b, key, build, tau, nominal, tend)

            ok_wide, nominal = trial(WIDE + extra, None)
            if not ok_wide:
                raise KompaError(f"{cell.name} {corner}: {key} fails even at a wide margin")
            seen = {}

            def ok(k):
                if k not in seen:
                    seen[k] = trial(at(k), nominal)[0]
                return seen[k]

            g = min(top, max(0, int(round((GUESS[ttype.split("_")[0]] - base) / fine_step))))
            span = GUESS_SPAN
            if ok(g):                         # down from the guess to a fail (or the lower end)
                good, bad = g, None
                while bad is None and good > 0:
                    k = max(0, good - span)
                    if ok(k):
                        good = k
                    else:
                        bad = k
                    span *= 2
                if bad is None:
                    raise KompaError(f"{cell.name} {corner}: {key}: passes at the lower end of the search, "
                                     f"{at(0)} ns (a floor, not a value)")
            else:                             # up from the guess to a pass
                bad, good = g, None
                while good is None:
                    if bad == top:
                        raise KompaError(f"{cell.name} {corner}: {key}: no passing offset")
                    k = min(top, bad + span)
                    if ok(k):
                        good = k
                    else:
                        bad = k
                    span *= 2
            while good - bad > 1:
                m = (good + bad) // 2
                if ok(m):
                    good = m
                else:
                    bad = m
            res[key] = at(good)
    return res
