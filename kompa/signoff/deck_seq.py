"""The Liberty check's decks for the sequential cells (kind seq: flip-flops, the latch, the clock
gate), written for this check alone from the cell descriptions (spec.seq) and the Liberty header's
conventions; nothing here imports the characterizer or its benches.  One ngspice process per cell
and corner (ngspice.Session): the extracted cell, a PWL source on every input, a capacitor on
every output; each transient alters sources and loads.

- Arcs (rising_edge, clear, preset, the latch's D -> Q, the gate's CLK -> GCLK): a clocked preamble
  stores the opposite bit; once every output has settled within 1 % of a rail, the related pin
  ramps at the point's slew (20-80 % of a linear ramp) with the point's load on every output (the
  library's convention: dfrbp_1's Q_N is an inverter on Q).  Delay 50-50 %, transition 20-80 %,
  internal energy = energy from VPWR and VPB from the ramp's start to SETTLE ns after its end minus
  C_L * VDD * (voltage gain) of each rising output (the header's window: to 1 ns after the outputs
  settle within 1 %, at least 4 ns after the ramp, its leakage taken off).  Alternatives: every
  side-input assignment that sensitizes the arc (clear / preset: CLK and D; the gate's GCLK fall: GATE).
- A clock pin's scalar internal energy: the Liberty's number is half the energy of a clock cycle
  without a data change, no load (kompa/char/seqlib.py); here one CLK_SLEW cycle after the
  preamble, halved; alternatives: stored bit 0 and 1 (the gate: GATE = 0, GCLK quiet).
- rise / fall_capacitance: the charge through the pin's source over a CAP_SLEW ramp / VDD, in every
  state of the other inputs and the stored bit in which the pin's edges move no output.
- leakage_power of a `when` state: a clocked preamble brings the cell to the state (stored bit
  included); the transient's final node voltages become .nodeset lines of one operating point
  holding an instance per state (own supplies; a state lost there is solved alone) at gmin 1e-15 S
  (ngspice.LEAK_GMIN); leakage = VDD * the current from VPWR and VPB; no value when the output
  does not hold the `when`'s value.
- setup / hold / recovery / removal / min_pulse_width: the smallest offset (width) on the 0.02 ns
  grid that passes, by bracketing and bisection, one transient per trial at CONS_SLEW slews and
  CONS_LOAD on every output.  The library's criteria: a capture ('switch') passes when the output
  reaches its new value with a delay at most PUSH_OUT above the delay at a WIDE margin and ends
  within 10 % of the rail; a non-capture ('stay') when the output stays within 10 % VDD; a pulse
  width when the final value is the captured one (the gate: GCLK pulses with the push-out
  criterion, or falls and stays low).  Alternatives: both stored values wherever the stored bit is
  free (D: capture or keep; DE: both data / stored pairs; pulse widths: capture 1 or 0; an
  asynchronous pulse: D = 0 or 1)."""
import math
import os
import re

from kompa.errors import KompaError
from kompa.signoff import deckkit
from kompa.signoff.waves import at_time, cross, integral, rail_distance, swing
from kompa.verify import ngspice
from kompa.verify.worst import greatest

VERSION = "seq-5"       # 5: own time-step control (TRAN_OPTIONS)

SET_SLEW = 0.05          # ns, ramps of the preambles (they only set a state)
CAP_SLEW = 0.1           # ns, the pin's ramps of the capacitance decks
CLK_SLEW = 0.05          # ns, the clock's ramps of the clock-pin energy cycle
CONS_SLEW = 0.1          # ns, related and constrained slews of the constraint searches
CONS_LOAD = 0.005        # pF on every output during the searches
GRID = 0.02              # ns
PUSH_OUT = 0.10          # the 'switch' criterion: delay at most 10 % above the wide-margin delay
STAY = 0.10              # fraction of VDD an output may move in a 'stay' check
WIDE = 2.0               # ns, the wide margin (offset or width) of the nominal delay
T_CONS = 4.0             # ns, the related edge of a constraint trial
SETTLE = 5.0             # ns of an arc's transient after the related ramp's end
T_ARC = 3.0              # ns, where an arc's related ramp starts (the preamble is quiet by then)
PREAMBLE_WAIT, PREAMBLE_TRIES = 4.0, 3   # ns later, times: an arc's related edge waits for the preamble
TMAX_ARC = 20            # ps, the largest time step of the arc and capacitance transients
# deckkit's reltol 1e-4 (trtol 7) made dfrtp_1's CLK -> Q rise time (0.01 ns, 0.5 fF, tt) 42.4 ps, 35.1 ps
# with reltol 1e-6 trtol 1 and 1 ps steps; this (deck_dyn's) 35.3 ps, delay and energy within 0.1 %
TRAN_OPTIONS = ".option method=gear reltol=1e-5 trtol=1"
TMAX_CONS = 25           # ps, of the constraint trials
LEAK_ABSTOL = 1e-15      # A, the operating points of the leakage states
OFFSET_LO, OFFSET_HI = -1.0, WIDE        # ns, the offsets a search may report
WIDTH_LO, WIDTH_HI = 0.05, WIDE          # ns, the widths (0.05 + k * GRID)
# where a search starts (ns); later searches of a cell start from the last result of their family
GUESS = {"setup": 0.2, "recovery": 0.2, "hold": 0.0, "removal": 0.0, "width": 0.25}


class Overlap(Exception):
    """Two ramps of one pin overlap (e.g. a pulse narrower than its own ramps)."""


class Roles:
    """The cell's pins by role, from spec.seq: clock (the latch's GATE), data (the clock gate's
    GATE), q (the gate's GCLK), qn, clear, preset (active low), de (the enable of a flip-flop)."""

    def __init__(self, spec):
        s = spec.seq or {}
        self.kind = s.get("type")
        self.inputs, self.outputs = list(spec.inputs), list(spec.outputs)
        if self.kind == "latch":
            self.clock, self.data, self.q = s["enable"], s["data"], s["q"]
        elif self.kind == "icg":
            self.clock, self.data, self.q = s["clock"], s["enable"], s["out"]
        elif self.kind == "ff":
            self.clock, self.data, self.q = s["clock"], s["data"], s["q"]
        else:
            raise KompaError(f"libcheck: {spec.full}: spec.seq names no flip-flop, latch or clock gate")
        self.qn = s.get("qn") or None
        self.clear = s.get("clear") or None
        self.preset = s.get("preset") or None
        self.de = s.get("enable") if self.kind == "ff" else None
        self.asyncs = {p: v for p, v in ((self.clear, 0), (self.preset, 1)) if p}   # pin -> Q it forces

    def idle(self, **kw):
        """Input values: asynchronous pins inactive (1), the enable on, the rest 0; kw override."""
        v = {p: 0 for p in self.inputs}
        for p in self.asyncs:
            v[p] = 1
        if self.de:
            v[self.de] = 1
        v.update(kw)
        return v


class Stim:
    """Input waveforms: initial values and events (50 % time ns, pin, value, 20-80 % slew ns)."""

    def __init__(self, init):
        self.init, self.ev = dict(init), []

    def at(self, t, pin, v, slew=SET_SLEW):
        self.ev.append((round(t, 6), pin, int(v), slew))
        return self

    def pulse(self, pin, t0, t1, slew=SET_SLEW):
        """pin to !init at t0 and back at t1 (a preamble's clock pulse)."""
        v = self.value(pin)
        return self.at(t0, pin, 1 - v, slew).at(t1, pin, v, slew)

    def value(self, pin, t=math.inf):
        cur = self.init[pin]
        for tt, p, v, _ in sorted(self.ev):
            if p == pin and tt <= t:
                cur = v
        return cur

    def pwl(self, pin, vdd):
        """[(t ns, V)] of the pin's linear ramps; Overlap when two ramps overlap."""
        cur = self.init[pin]
        pts = [(0.0, cur * vdd)]
        for t, p, v, s in sorted(e for e in self.ev if e[1] == pin):
            if v == cur:
                continue
            r = deckkit.ramp_ns(s)
            if t - r / 2 <= pts[-1][0] + 1e-6:
                raise Overlap(f"{pin} at {t} ns")
            pts += [(t - r / 2, cur * vdd), (t + r / 2, v * vdd)]
            cur = v
        pts.append((pts[-1][0] + 1000.0, cur * vdd))
        return pts


def internal_nodes(netlist, cell):
    """The subcircuit's nodes that are not its ports (Magic's names), sorted."""
    ports = {p.lower() for p in ngspice.subckt_ports(netlist, cell)}
    nodes, inside = set(), False
    for line in netlist.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt" and len(t) > 1 and t[1] == cell:
            inside = True
            continue
        if t[0].lower() == ".ends":
            inside = False
        if not inside:
            continue
        k = t[0][0].upper()
        if k == "X":
            nodes.update(t[1:5])
        elif k in "CR":
            nodes.update(t[1:3])
    return sorted(n for n in nodes if n.lower() not in ports and n != "0")


# --- the session ------------------------------------------------------------------------------------
class Bench:
    """One ngspice process for a cell and corner: the cell, a PWL source Vin_<pin> on every input,
    a capacitor Cld_<out> on every output (module docstring); identical transients run once."""

    def __init__(self, spec, corner, netlist, usage):
        self.spec, self.corner, self.netlist = spec, corner, netlist
        self.R = Roles(spec)
        self.vdd = deckkit.corner(corner)[2]
        self.nodes = internal_nodes(netlist, spec.full)
        lines = deckkit.head(spec, corner, netlist, f"libcheck seq {spec.full} {corner}")
        lines.append(TRAN_OPTIONS)
        lines += [f"Vin_{p} {p} 0 PWL(0 0 1 0)" for p in spec.inputs]
        lines += [f"Cld_{o} {o} 0 0" for o in spec.outputs]
        self.memo, self.left = {}, False
        self.s = ngspice.Session("\n".join(lines + [".end"]) + "\n", f"libcheck {spec.full} {corner}", usage=usage)
        try:
            self.s.cmd(["set wr_singlescale"])
        except KompaError:
            self.s.close(check=False)
            raise

    def tran(self, stim, tend, loads=None, cols=None, tmax=TMAX_ARC):
        """(ts ns, {column: values}) of one transient; None when its stimulus overlaps (a trial that
        cannot be driven fails).  An ngspice error, no table, or a transient that ends before tend
        fails the cell with one line naming it, the corner and the transient (never a failed trial
        of a search, nor a value).  cols: extra columns besides the outputs, the supply currents and
        the inputs."""
        if self.left:
            raise KompaError(f"libcheck: {self.spec.full}: a transient after the leakage operating points")
        try:
            pw = {p: stim.pwl(p, self.vdd) for p in self.spec.inputs}
        except Overlap:
            return None
        base = [f"v({o})" for o in self.spec.outputs] + ["i(Vvpwr)", "i(Vvpb)"] + [f"v({p})" for p in self.spec.inputs]
        cols = base + list(cols or [])
        L = [f"alter @vin_{p.lower()}[pwl] = [ " + " ".join(f"{t * 1e-9:.7g} {v:.5g}" for t, v in pts) + " ]"
             for p, pts in pw.items()]
        L += [f"alter cld_{o.lower()} {(loads or {}).get(o, 0.0) * 1e-12:.6g}" for o in self.spec.outputs]
        L += [f"tran 1p {tend:.4f}n 0 {tmax}p", "wrdata out.txt " + " ".join(cols), "destroy all"]
        key = tuple(L)
        if key not in self.memo:
            ev = " ".join(f"{p}={v}@{t:g}" for t, p, v, _ in sorted(stim.ev))
            run = f"{self.s.what}: transient to {tend:.4g} ns ({ev})"
            try:
                _, data = self.s.cmd(L, ["out.txt"])
            except KompaError as e:
                raise KompaError(f"{run}: {e}")
            rows = ngspice.read_table(data["out.txt"], run)
            if not rows or rows[-1][0] * 1e9 < tend * 0.999:
                raise KompaError(f"{run}: ended at {rows[-1][0] * 1e9 if rows else 0:.4g} ns")
            self.memo[key] = ([r[0] * 1e9 for r in rows], {c: [r[1 + k] for r in rows] for k, c in enumerate(cols)})
        return self.memo[key]

    def supply(self, w):
        """Current drawn from VPWR and VPB (A) per time point."""
        return [-(a + b) for a, b in zip(w["i(Vvpwr)"], w["i(Vvpb)"])]

    def energy(self, ts, w, t0, t1):
        """pJ drawn from VPWR and VPB over [t0, t1] ns."""
        return integral(ts, self.supply(w), t0, t1) * self.vdd * 1e3

    def close(self):
        self.s.close()


# --- arcs: delay, transition, internal energy ------------------------------------------------------
def _slew_load(p):
    """(slew ns, load pF) of a table point from its template's variable names."""
    slew = load = None
    for var, x in ((p.var1, p.x1), (p.var2, p.x2)):
        if var and "transition" in var:
            slew = x
        elif var and "capacitance" in var:
            load = x
    return slew, load


def arc_stims(R, ttype, related, out, edge, slew, t_arc=T_ARC):
    """[(stimulus, t50 of the related edge)]: one per sensitizing side-input assignment of the arc
    related -> out producing out's edge; [] when the cell has no such arc.  The related ramp
    starts at t_arc (clear / preset: 0.5 ns later), the preamble's edges end by 2.0 ns."""
    up = edge == "rise"
    r = deckkit.ramp_ns(slew)
    T0 = t_arc + r / 2
    if out not in (R.q, R.qn):
        return []
    qnew = int(up) if out == R.q else int(not up)          # the stored bit after the edge
    res = []
    if ttype == "rising_edge" and related == R.clock and R.kind in ("ff", "latch"):
        s = Stim(R.idle(**{R.data: 1 - qnew}))
        s.pulse(R.clock, 0.3, 1.3).at(1.8, R.data, qnew).at(T0, R.clock, 1, slew)
        res.append((s, T0))
    elif ttype in ("clear", "preset") and R.kind == "ff" and R.asyncs.get(related) is not None \
            and (ttype == "clear") == (related == R.clear):
        val = R.asyncs[related]
        if qnew != val:
            return []
        for clk in (0, 1):
            for d in (0, 1):
                s = Stim(R.idle(**{R.data: 1 - val}))
                s.pulse(R.clock, 0.3, 1.3)
                if clk:
                    s.at(1.6, R.clock, 1)
                s.at(2.0, R.data, d).at(T0 + 0.5, related, 0, slew)
                res.append((s, T0 + 0.5))
    elif ttype == "combinational" and R.kind == "latch" and related == R.data and out == R.q:
        s = Stim(R.idle(**{R.data: 1 - qnew, R.clock: 1})).at(T0, R.data, qnew, slew)
        res.append((s, T0))
    elif ttype == "combinational" and R.kind == "icg" and related == R.clock and out == R.q:
        if up:
            res.append((Stim(R.idle(**{R.data: 1})).at(T0, R.clock, 1, slew), T0))
        else:
            for g in (1, 0):
                s = Stim(R.idle(**{R.data: 1})).at(0.5, R.clock, 1).at(1.5, R.data, g)
                res.append((s.at(T0, R.clock, 0, slew), T0))
    return res


def arc_values(b, ttype, related, out, edge, slew, load):
    """{'delay': [...], 'transition': [...], 'energy': [...]} over the arc's alternatives (None
    where the output made no such edge).  The related edge waits (PREAMBLE_WAIT more ns, at most
    PREAMBLE_TRIES times) until every output has settled within 1 % of a rail after the preamble."""
    res = {"delay": [], "transition": [], "energy": []}
    if slew is None or load is None or not arc_stims(b.R, ttype, related, out, edge, slew):
        return None
    up, vdd, r = edge == "rise", b.vdd, deckkit.ramp_ns(slew)
    for k in range(len(arc_stims(b.R, ttype, related, out, edge, slew))):
        for n in range(PREAMBLE_TRIES):
            s, t0 = arc_stims(b.R, ttype, related, out, edge, slew, T_ARC + n * PREAMBLE_WAIT)[k]
            start, tend = t0 - r / 2, t0 + r / 2 + SETTLE
            run = b.tran(s, tend, loads={o: load for o in b.spec.outputs})
            if run and all(rail_distance(v, vdd) <= 0.01 * vdd
                           for v in (at_time(run[0], run[1][f"v({o})"], start - 0.05) for o in b.spec.outputs)):
                break
        else:
            run = None                            # never settled (or no result): no value
        d = tr = e = None
        if run:
            ts, w = run
            q = w[f"v({out})"]
            t50 = cross(ts, q, 0.5 * vdd, start, up)
            a = cross(ts, q, (0.2 if up else 0.8) * vdd, start, up)
            bb = cross(ts, q, (0.8 if up else 0.2) * vdd, a if a is not None else start, up)
            if t50 is not None and a is not None and bb is not None:
                d, tr = t50 - t0, bb - a
                e = b.energy(ts, w, start - 0.05, tend)
                for o in b.spec.outputs:          # the supply's charge into each rising load: not internal
                    gain = w[f"v({o})"][-1] - at_time(ts, w[f"v({o})"], start - 0.05)
                    e -= load * vdd * greatest([gain, 0.0])
        res["delay"].append(d)
        res["transition"].append(tr)
        res["energy"].append(e)
    return res


# --- input pins: capacitance, clock energy ------------------------------------------------------------
def cap_stims(R, pin):
    """[stimulus] in which pin rises at CAP_T1 and falls at CAP_T2 and no output changes, one per
    state of the other inputs and the stored bit."""
    out = []
    T1, T2 = 3.0, 5.0
    if R.kind == "ff":
        if pin == R.clock:
            for q in (0, 1):
                out.append(Stim(R.idle(**{R.data: q})).pulse(R.clock, 0.3, 1.3))
        elif pin in (R.data, R.de) or pin in R.asyncs:
            val = R.asyncs.get(pin)
            qs = (val,) if val is not None else (0, 1)
            ds = (0, 1) if pin != R.data else (None,)
            for clk in (0, 1):
                for q in qs:
                    for d in ds:
                        s = Stim(R.idle(**{R.data: q})).pulse(R.clock, 0.3, 1.3)
                        if clk:
                            s.at(1.6, R.clock, 1)
                        if d is not None:
                            s.at(1.9, R.data, d)
                        if pin == R.data or pin == R.de:
                            s.at(2.2, pin, 0)
                        out.append(s)
        else:
            return []
        for s in out:
            if pin in R.asyncs:
                s.at(T1, pin, 0, CAP_SLEW).at(T2, pin, 1, CAP_SLEW)
            else:
                s.at(T1, pin, 1, CAP_SLEW).at(T2, pin, 0, CAP_SLEW)
        return out
    if R.kind == "latch":
        for q in (0, 1):
            s = Stim(R.idle(**{R.data: q})).pulse(R.clock, 0.3, 1.3)
            if pin == R.data:
                s.at(1.9, R.data, 0)
            elif pin != R.clock:
                return []
            out.append(s.at(T1, pin, 1, CAP_SLEW).at(T2, pin, 0, CAP_SLEW))
        return out
    if pin == R.clock:                                     # the gate: GATE = 0, GCLK stays low
        return [Stim(R.idle()).at(T1, pin, 1, CAP_SLEW).at(T2, pin, 0, CAP_SLEW)]
    if pin == R.data:
        out.append(Stim(R.idle()).at(T1, pin, 1, CAP_SLEW).at(T2, pin, 0, CAP_SLEW))     # CLK = 0
        for latched in (0, 1):                               # CLK = 1: the latch holds, GCLK = latched
            s = Stim(R.idle(**{R.data: latched})).at(0.5, R.clock, 1).at(1.5, R.data, 0)
            out.append(s.at(T1, pin, 1, CAP_SLEW).at(T2, pin, 0, CAP_SLEW))
    return out


def cap_values(b, pin):
    """{'rise': [pF], 'fall': [pF]} over cap_stims' states (None where an output moved)."""
    res = {"rise": [], "fall": []}
    stims = cap_stims(b.R, pin)
    if not stims:
        return None
    col = f"i(Vin_{pin})"
    for s in stims:
        run = b.tran(s, 7.0, cols=[col])
        cr = cf = None
        if run:
            ts, w = run
            if all(swing(ts, w[f"v({o})"], 2.8) < STAY * b.vdd for o in b.spec.outputs):     # no output moved
                r = deckkit.ramp_ns(CAP_SLEW)
                ch = {v: -integral(ts, w[col], t - r / 2 - 0.05, t + 1.5) * 1e3           # pC
                      for t, p, v, sl in s.ev if p == pin and sl == CAP_SLEW}
                cr, cf = ch[1] / b.vdd, -ch[0] / b.vdd
        res["rise"].append(cr)
        res["fall"].append(cf)
    return res


def clock_energy(b, pin):
    """[pJ per clock edge]: half the energy of one clock cycle without a data change, no load,
    one value per stored bit (the gate: GATE = 0); [] when pin is no clock."""
    R = b.R
    if pin != R.clock:
        return []
    T1, T2, tend = 2.5, 4.5, 7.0
    stims = []
    for q in ((0, 1) if R.kind != "icg" else (0,)):
        s = Stim(R.idle(**{R.data: q}))
        if R.kind != "icg":
            s.pulse(R.clock, 0.3, 1.3)
        stims.append(s.at(T1, pin, 1, CLK_SLEW).at(T2, pin, 0, CLK_SLEW))
    out = []
    for s in stims:
        if not (run := b.tran(s, tend)):
            out.append(None)
            continue
        ts, w = run
        moved = any(swing(ts, w[f"v({o})"], 2.0) > STAY * b.vdd for o in b.spec.outputs)
        r = deckkit.ramp_ns(CLK_SLEW)
        out.append(None if moved else b.energy(ts, w, T1 - r / 2 - 0.05, tend) / 2)
    return out


# --- leakage ------------------------------------------------------------------------------------------
def parse_when(when):
    """{pin: 0/1} of a `when` (literals joined by &); None when it is not such a conjunction."""
    res = {}
    for lit in when.split("&"):
        lit = lit.strip()
        m = re.fullmatch(r"(!?)\s*(\w+)", lit)
        if not m:
            return None
        res[m.group(2)] = 0 if m.group(1) else 1
    return res


def leak_stim(R, state):
    """A stimulus bringing the cell to the `when` state (inputs and stored bit) by 3.5 ns, or None
    when the state is not one the cell can be in."""
    if set(state) != set(R.inputs) | {R.q}:
        return None
    ins = {p: state[p] for p in R.inputs}
    q = state[R.q]
    if R.kind == "ff":
        for a, val in R.asyncs.items():
            if ins[a] == 0 and q != val:
                return None
        s = Stim(R.idle(**{R.data: q})).pulse(R.clock, 0.3, 1.3)
        if ins[R.clock]:
            s.at(1.8, R.clock, 1)
        for p in R.inputs:
            if p != R.clock:
                s.at(2.3, p, ins[p])
        return s
    if R.kind == "latch":
        if ins[R.clock] and q != ins[R.data]:
            return None
        s = Stim(R.idle(**{R.data: q})).pulse(R.clock, 0.3, 1.3).at(1.8, R.data, ins[R.data])
        return s.at(2.3, R.clock, ins[R.clock])
    latched = q if ins[R.clock] else ins[R.data]          # the gate: GCLK = CLK & latched
    if not ins[R.clock] and q:
        return None
    s = Stim(R.idle(**{R.data: latched}))
    if ins[R.clock]:
        s.at(1.0, R.clock, 1)
    return s.at(1.8, R.data, ins[R.data])


def leakage_values(b, whens):
    """{when: nW or None}: transients to the states, then one operating point of one instance per
    state held by .nodeset from the transients' final voltages (module docstring)."""
    R, vdd = b.R, b.vdd
    ncols = [f"v(xdut.{n})" for n in b.nodes]
    states, res = [], {}
    for when in whens:
        st = parse_when(when) if when else None
        s = leak_stim(R, st) if st else None
        run = b.tran(s, 3.5, cols=ncols) if s else None
        if not run:
            res[when] = None
            continue
        ts, w = run
        qv = w[f"v({R.q})"][-1]
        if abs(qv - st[R.q] * vdd) > 0.1 * vdd:
            res[when] = None
            continue
        final = {n: w[c][-1] for n, c in zip(b.nodes, ncols)}
        final.update({o: w[f"v({o})"][-1] for o in R.outputs})
        states.append((when, st, final))
    if states:
        res.update(_leak_op(b, states, "all"))
        for k, one in enumerate(x for x in states if res[x[0]] is None):     # lost in the joint point: alone
            res.update(_leak_op(b, [one], k))
    return res


def _leak_op(b, states, tag):
    """{when: nW or None} of one operating point holding an instance per state (leakage_values);
    the circuit replaces the session's transient one (the leakage comes last)."""
    R, vdd = b.R, b.vdd
    section, temp, _ = deckkit.corner(b.corner)
    ports = ngspice.subckt_ports(b.netlist, b.spec.full)
    L = [f"* libcheck seq leakage {b.spec.full} {b.corner}", ngspice.SEED_OPTION, ngspice.models(section, b.netlist),
         b.netlist, f".temp {temp}", f".option gmin={deckkit.LEAK_GMIN:g} abstol={LEAK_ABSTOL:g} reltol=1e-4"]
    for k, (when, st, final) in enumerate(states):
        conn = {"VPWR": f"vp{k}", "VPB": f"vp{k}", "VGND": "0", "VNB": "0"}
        L.append(f"Vp{k} vp{k} 0 {vdd}")
        for p in R.inputs:
            conn[p] = f"{p}_{k}"
            L.append(f"Vi{p}_{k} {p}_{k} 0 {st[p] * vdd}")
        conn.update({o: f"{o}_{k}" for o in R.outputs})
        L.append(f"Xl{k} {' '.join(conn[p] for p in ports)} {b.spec.full}")
        L += [f".nodeset v({o}_{k})={final[o]:.6g}" for o in R.outputs]
        L += [f".nodeset v(xl{k}.{n})={final[n]:.6g}" for n in b.nodes]
    with open(os.path.join(b.s.tmp, f"leak_{tag}.cir"), "w") as f:
        f.write("\n".join(L + [".end"]) + "\n")
    qcols = [f"v({R.q}_{k})" for k in range(len(states))]
    icols = [f"i(Vp{k})" for k in range(len(states))]
    b.memo.clear()
    b.left = True                       # no more transients: the session holds another circuit now
    out, _ = b.s.cmd([f"source leak_{tag}.cir", "op", "print " + " ".join(qcols + icols)])
    vals = {m.group(1).lower(): float(m.group(2)) for m in
            re.finditer(r"^\s*([\w().#]+)\s*=\s*([-+]?\d[-+\d.eE]*)\s*$", out, re.M)}
    res = {}
    for k, (when, st, _) in enumerate(states):
        qv, i = vals.get(qcols[k].lower()), vals.get(icols[k].lower())
        ok = qv is not None and i is not None and abs(qv - st[R.q] * vdd) <= STAY * vdd
        res[when] = -i * vdd * 1e9 if ok else None
    return res


# --- constraints ----------------------------------------------------------------------------------------
def cons_trials(R, ttype, pin, related, entry):
    """(family, [build(x) -> (stimulus, check, t_end)] one per alternative); None when the cell has
    no such constraint.  x: the offset (setup / recovery: the pin's edge x before the related edge;
    hold / removal: x after it) or the pulse width.  Checks: ('switch', t_ref, value) (needs the
    wide-margin delay), ('stay', t0, value), ('final', value), ('fallstay', t0)."""
    T, S = T_CONS, CONS_SLEW
    v = 1 if entry == "rise_constraint" else 0 if entry == "fall_constraint" else None
    fam = ttype.split("_")[0]
    if v is None or fam not in ("setup", "hold", "recovery", "removal", "min"):
        return None
    end = T + 3.0
    alts = []
    if fam == "min":
        if pin != related:
            return None
        d, c = R.data, R.clock
        if pin == c and R.kind in ("ff", "latch") and (v == 1 or R.kind == "ff"):
            for q0 in (0, 1):                    # capture 1 (stored 0), capture 0 (stored 1)
                def b(w, q0=q0):
                    s = Stim(R.idle(**{d: q0}))
                    if v:                        # high pulse: stored by a pulse, D moves while CLK is low
                        s.pulse(c, 0.3, 1.3).at(1.8, d, 1 - q0).at(T, c, 1, S).at(T + w, c, 0, S)
                    else:                        # low pulse: CLK high from 0.3, D moves while CLK is high
                        s.at(0.3, c, 1).at(1.8, d, 1 - q0).at(T, c, 0, S).at(T + w, c, 1, S)
                    return s, ("final", 1 - q0), T + w + 2.5
                alts.append(b)
        elif pin in R.asyncs and v == 0:
            val = R.asyncs[pin]
            for dv in (1 - val, val):            # stored !val; D = either value while the pulse clears / sets
                def b(w, dv=dv, val=val):
                    s = Stim(R.idle(**{d: 1 - val})).pulse(c, 0.3, 1.3).at(1.8, d, dv)
                    return s.at(T, pin, 0, S).at(T + w, pin, 1, S), ("final", val), T + w + 2.5
                alts.append(b)
        elif pin == c and R.kind == "icg" and v == 0:
            for g in (1, 0):                     # GATE = g latched in the low pulse: GCLK pulses / falls, stays low
                def b(w, g=g):
                    s = Stim(R.idle(**{d: 1 - g})).at(0.5, c, 1).at(1.8, d, g).at(T, c, 0, S).at(T + w, c, 1, S)
                    return s, ("switch", T + w, 1) if g else ("fallstay", T), T + w + 2.5
                alts.append(b)
        return ("width", alts) if alts else None
    if related != R.clock or not ttype.endswith("_falling" if R.kind == "latch" else "_rising"):
        return None
    c, d = R.clock, R.data
    if R.kind == "ff" and pin == d and fam in ("setup", "hold"):
        # D is !v from 1.6 ns and moves to v x before (setup) / after (hold) the edge; the stored
        # bit q0: setup captures v (q0 = !v) or keeps v (q0 = v); hold captures !v (q0 = v) or keeps !v
        for q0 in ((1 - v, v) if fam == "setup" else (v, 1 - v)):
            def b(x, q0=q0):
                s = Stim(R.idle(**{d: q0})).pulse(c, 0.3, 1.3).at(1.6, d, 1 - v)
                if fam == "setup":
                    s.at(T - x, d, v, S).at(T, c, 1, S)
                    return s, ("switch", T, v) if q0 != v else ("stay", T, v), end
                s.at(T, c, 1, S).at(T + x, d, v, S)
                return s, ("switch", T, 1 - v) if q0 == v else ("stay", T, 1 - v), end
            alts.append(b)
        return fam, alts
    if R.kind == "ff" and pin == R.de and fam in ("setup", "hold"):
        e = R.de
        for q0, dv in ((1 - v, v), (v, 1 - v)) if v else ((1, 0), (0, 1)):
            def b(x, q0=q0, dv=dv):
                s = Stim(R.idle(**{d: q0})).pulse(c, 0.3, 1.3)
                if v:
                    s.at(1.5, e, 0)
                s.at(1.6, d, dv)
                if fam == "setup":
                    s.at(T - x, e, v, S).at(T, c, 1, S)
                    # DE rises in time: D is captured; DE falls in time: the stored bit stays
                    return s, (("switch", T, dv) if v else ("stay", T, q0)), end
                s.at(T, c, 1, S).at(T + x, e, v, S)
                # DE rises after the edge: nothing captured; DE falls after it: D was captured
                return s, (("stay", T, q0) if v else ("switch", T, dv)), end
            alts.append(b)
        return fam, alts
    if R.kind == "ff" and pin in R.asyncs and fam in ("recovery", "removal") and v == 1:
        val = R.asyncs[pin]

        def b(x):
            s = Stim(R.idle(**{d: 1 - val})).at(1.0, pin, 0)
            if fam == "recovery":
                return s.at(T - x, pin, 1, S).at(T, c, 1, S), ("switch", T, 1 - val), end
            return s.at(T, c, 1, S).at(T + x, pin, 1, S), ("stay", T, val), end
        return fam, [b]
    if R.kind == "latch" and pin == d and fam in ("setup", "hold"):
        def b(x):
            s = Stim(R.idle(**{d: 1 - v, c: 1}))
            if fam == "setup":
                return s.at(T - x, d, v, S).at(T, c, 0, S), ("final", v), end
            return s.at(T, c, 0, S).at(T + x, d, v, S), ("stay", T, 1 - v), end
        return fam, [b]
    if R.kind == "icg" and pin == d and fam in ("setup", "hold"):
        def b(x):
            s = Stim(R.idle(**{d: 1 - v}))
            if fam == "setup":       # GATE rises in time: a whole GCLK pulse; falls in time: none
                return s.at(T - x, d, v, S).at(T, c, 1, S), (("switch", T, 1) if v else ("stay", T, 0)), end
            # GATE rises after the edge: no pulse; falls after it: the pulse goes on
            return s.at(T, c, 1, S).at(T + x, d, v, S), (("stay", T, 0) if v else ("switch", T, 1)), end
        return fam, [b]
    return None


def judge(b, run, chk, nominal):
    """(passes, delay ns or None) of one trial."""
    if run is None:
        return False, None
    ts, w = run
    q, vdd = w[f"v({b.R.q})"], b.vdd
    kind = chk[0]
    if kind == "switch":
        t_ref, want = chk[1], chk[2]
        t = cross(ts, q, 0.5 * vdd, t_ref - 0.05, bool(want))
        if t is None:
            return False, None
        ends = q[-1] > (1 - STAY) * vdd if want else q[-1] < STAY * vdd
        return ends and (nominal is None or t - t_ref <= nominal * (1 + PUSH_OUT)), t - t_ref
    if kind == "stay":
        t0, val = chk[1], chk[2]
        return greatest(abs(x - val * vdd) for t, x in zip(ts, q) if t >= t0) <= STAY * vdd, None
    if kind == "final":
        return abs(q[-1] - chk[1] * vdd) <= STAY * vdd, None
    t1 = cross(ts, q, STAY * vdd, chk[1], False)          # fallstay
    return t1 is not None and greatest(x for t, x in zip(ts, q) if t >= t1) <= STAY * vdd, None


def search(b, family, build, guess):
    """The smallest grid offset (width) that passes, or None (module docstring)."""
    lo, hi = (WIDTH_LO, WIDTH_HI) if family == "width" else (OFFSET_LO, OFFSET_HI)
    kmax = int(math.floor((hi - lo) / GRID + 1e-9))
    loads = {o: CONS_LOAD for o in b.spec.outputs}

    def x_of(k):
        return round(lo + k * GRID, 4)

    def trial(x, nominal):
        s, chk, tend = build(x)
        return judge(b, b.tran(s, tend, loads=loads, tmax=TMAX_CONS), chk, nominal)
    nominal = None
    if build(WIDE)[1][0] == "switch":
        ok, nominal = trial(WIDE, None)
        if not ok:
            return None
    seen = {}

    def ok(k):
        if k not in seen:
            seen[k] = trial(x_of(k), nominal)[0]
        return seen[k]
    g = min(kmax, max(0, int(round((guess - lo) / GRID))))
    span = 1
    if ok(g):
        good, bad = g, None
        while bad is None and good > 0:
            k = max(0, good - span)
            if ok(k):
                good = k
            else:
                bad = k
            span *= 2
        if bad is None:
            return x_of(0)
    else:
        bad, good = g, None
        while good is None:
            if bad >= kmax:
                return None
            k = min(kmax, bad + span)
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
    return x_of(good)


# --- the module's entry ---------------------------------------------------------------------------------
def _arc_type(R, related):
    """The timing type of the arc an internal_power group (related pin) belongs to."""
    if R.kind in ("ff", "latch") and related == R.clock:
        return "rising_edge"
    if related == R.clear:
        return "clear"
    if related == R.preset:
        return "preset"
    if (R.kind == "latch" and related == R.data) or (R.kind == "icg" and related == R.clock):
        return "combinational"
    return None


def measure(spec, corner, points, netlist, usage):
    """{point key: [value per alternative]} (kompa/signoff/libcheck.py; module docstring)."""
    b = Bench(spec, corner, netlist, usage)
    memo, last, out = {}, {}, {}

    def once(key, fn):
        if key not in memo:
            memo[key] = fn()
        return memo[key]

    def constraint(p):
        tr = cons_trials(b.R, p.ttype, p.pin, p.related, p.entry)
        vals = []
        for build in tr[1] if tr else ():
            vals.append(search(b, tr[0], build, last.get(tr[0], GUESS[tr[0]])))
            last[tr[0]] = vals[-1] if vals[-1] is not None else last.get(tr[0], GUESS[tr[0]])
        return vals or None
    try:
        for p in points:
            e, tt = p.entry, p.ttype
            if tt == "capacitance":
                c = once(("cap", p.pin), lambda: cap_values(b, p.pin))
                out[p.key] = c and c.get(e.split("_")[0])
            elif tt == "internal_power" and not p.related:
                out[p.key] = once(("clk", p.pin), lambda: clock_energy(b, p.pin)) or None
            elif tt in ("internal_power", "rising_edge", "falling_edge", "clear", "preset", "combinational"):
                at = _arc_type(b.R, p.related) if tt == "internal_power" else tt
                edge = "rise" if e.startswith("rise") or e == "cell_rise" else "fall"
                slew, load = _slew_load(p)
                a = once(("arc", at, p.related, p.pin, edge, slew, load),
                         lambda: at and arc_values(b, at, p.related, p.pin, edge, slew, load))
                out[p.key] = a and a["energy" if e.endswith("_power") else "delay" if e.startswith("cell_")
                                     else "transition"]
            elif e in ("rise_constraint", "fall_constraint"):
                out[p.key] = once(("cons", tt, p.pin, p.related, e), lambda: constraint(p))
            elif tt != "leakage":
                out[p.key] = None
        whens = [p.when for p in points if p.ttype == "leakage" and p.entry == "leakage_power"]
        leak = leakage_values(b, whens) if whens else {}
        out.update({p.key: [leak.get(p.when)] for p in points if p.ttype == "leakage" and p.entry == "leakage_power"})
    except BaseException:
        b.s.close(check=False)
        raise
    b.close()
    return out
