"""Decks of the Liberty check (kompa/signoff/libcheck.py) for clocked cells (spec.kind "clocked": the
dynamic OR gates, the conditional-precharge buffers, the compare leg and the clock delay line).

Written for the check alone: nothing here imports the characterizer or its benches.  The cells are
sensitized from their descriptions (kompa/cells/dynamic.py), read by Model:

  the dynamic node    spec.dynamic_nodes[0]; its pull-down paths (channel paths to VGND, keepers
                      -- devices gated by an output -- left out) and pull-up paths (to VPWR)
  domino              spec.clock and spec.precharge: the pull-up path is gated by the clock alone
                      (a pfet: precharge while CLK is low, evaluate while it is high)
  conditional         spec.clock and spec.clock_delayed: the pull-up path is gated by both (pfet on
  precharge (cp)      CLKd, nfet on CLK: the window CLK = 1, CLKd = 0); CLKd is the delayed copy of
                      CLK, so the cycle from the window is (1,0) -> (1,1) -> (0,1) -> (0,0) -> (1,0)
  open-drain leg      the dynamic node is an output with no pull-up (cmpbit): the deck precharges it
  (od)                through an ideal switch from a source of its own (not VPWR) and releases it
  static              anything else (ckdly_1): the function gives the outputs
  an output is the dynamic node itself or the output of the inverter whose gate it is.

Decks (one ngspice session per cell and corner, kompa.verify.ngspice.Session):

  timing and energy   one transient per (slew, load) of the chosen points: episodes that start and end
                      in the reset state (precharge on, inputs low), one pin change per phase.  A data
                      input p is raised and lowered in every evaluate state of the clock cycle (cp:
                      (1,1), (0,1), (0,0); domino: CLK = 1; od: precharge released) under every side
                      assignment of the other inputs that lets p alone open a pull-down path (cmpbit A:
                      BN = 1 with AN.B off: three), then the cycle is walked back to the precharge,
                      whose clock edge is the rising_edge / falling_edge arc.  Each (state, side) is one
                      alternative.  The measured pins ramp at the point's slew (linear, 20-80 % =
                      slew), others at FAST.  Delay: input 50 % -> output 50 %; transition: 20 % -> 80 %
                      of the output; internal energy: charge drawn from VPWR and VPB from the start of
                      the edge's phase to the start of the next (outputs settled) times VDD, minus
                      what the load of an output that rises took from the supply over the phase,
                      C_L * VDD * its rise (charge conservation; the phase is the deck's own, not
                      the characterizer's window).  Every phase end is checked against the
                      behaviour the model predicts (10 % of VDD); an episode that misbehaves gives None.
  pin capacitance     the same episodes at CAP_SLEW and the cell's smallest load: the charge the input
                      source delivers over the pin's edge phase / VDD; a clock pin over one walk of the
                      clock cycle with the data inputs low (the dynamic node stays precharged).
  setup_rising        data input p against the edge that ends the precharge (domino: CLK rising; cp:
                      CLKd rising, closing the window): p discharges the node in evaluate, stays high
                      into the precharge (contention, settled), falls tau before the reference edge;
                      passes when the output ends at its precharged value.  tau = reference 50 % minus
                      p 50 %; the constraint is the smallest passing tau.  (The contention before p
                      falls is a settled state: one alternative.)
  non_seq_hold_rising CLKd against CLK (cp): after an evaluation the window opens with CLK rising and
                      closes with CLKd rising tau later; passes when the output ends precharged; the
                      smallest passing window, searched from 0 (a window is never negative).  Each
                      history of the discharge is one alternative: the first input raised in evaluate
                      state i and lowered in state j >= i; the clock edges after it leave the floating
                      node at different undershoots (an input that falls while CLK is still high needs
                      the longest window).
                      The read ("ends"): the output is read READ_AFTER after the later of the two edges
                      has ended (its ramp reached the rail), per trial, as the Liberty header states
                      it (a test reads the number there).  Near the threshold the cp outputs resolve
                      slowly (X near mid-rail for ns), so the value depends on the read time: dor8_cp
                      A3 setup at ss, 10 ps slews: 0.125 / 0.106 / 0.103 / 0.099 ns read 2 / 5 / 10 /
                      20 ns after; the CLKd window at CLK 1.5 ns, tt: 0.717 / 0.680 / 0.664 / 0.650.
                      Search: bisection over [lo, hi] (lo fails, hi passes, each checked when the
                      result lands next to it) down to RES = 4 ps; the value is the passing end of the
                      last bracket (at most RES above the threshold).  Points of one chain (the same
                      reference, pin kind and slews: the inputs of a wide OR) start from the previous
                      result and bracket it with steps RES, 2 RES, 4 RES ..., so every point is
                      resolved by its own trials.  Constraints at CONSTRAINT_LOAD.
  leakage             one operating point per `when` state at gmin 1e-15 S: -(I(VPWR) + I(VPB)) * VDD,
                      plus the current of the od precharge source where it holds the output high.
                      The dynamic node holds the state reached from reset (precharged, then the inputs
                      raised): precharged unless an input opens a pull-down path (a .nodeset of the
                      outputs at their precharged values selects the keeper's state; the outputs are
                      checked).

Conventions not printed in the Liberty (learned from the characterizer's code, kompa/char): pin
capacitance at slew CAP_SLEW and the cell's smallest table load; constraints at the cell's third
table load; clock pin capacitance with the data inputs low; leakage of the dynamic cells in the state
reached from reset only.
"""
import math
import re
from itertools import product

from kompa.errors import KompaError
from kompa.verify.worst import greatest, least
from kompa.signoff import deckkit
from kompa.signoff.waves import Wave
from kompa.verify import ngspice

VERSION = "dyn-4"
READ_AFTER = 5.0            # ns: a constraint trial's output is read this long after the later edge ends
                            # (the definition the Liberty header states; tests/signoff/test_libcheck_dyn.py)
FAST = 0.05                 # ns (20-80 %): pins that only set up a phase
CAP_SLEW = 0.053133         # ns: the third slew of the tables (10 ps * 150^(1/3)), where capacitance is read
LOAD_MIN = 0.0005           # pF per unit drive: the smallest table load
CONSTRAINT_LOAD = 0.0027144  # pF per unit drive: the third table load (LOAD_MIN * 160^(1/3))
RES = 0.004                 # ns: constraint search resolution
T0 = 0.2                    # ns before the first phase
PRE = "~pre"                # the od precharge switch, as a pseudo-pin
SLOWDOWN = {"tt": 1.0, "ss": 2.5, "ff": 1.0}
R_UNIT = {"n": 6.0, "p": 14.0}   # kohm * um: a generous on resistance per width at tt (phase lengths)
MAX_EPISODES = 8            # episodes per transient
# time-step control: deckkit.TRAN_OPTIONS (reltol 1e-4, ngspice's trtol 7) made 20-80 % times of small
# loads under slow inputs 35 % long (dbuf_1 X fall at 1.5 ns / 0.5 fF: 0.085 ns); these agree within
# 1 % with reltol 1e-6 and 1 ps steps (0.0621 ns) at a tenth more CPU
TRAN_OPTIONS = ".option method=gear reltol=1e-5 trtol=1"
POWER = ("VPWR", "VGND", "VPB", "VNB")


# --- reading the description -------------------------------------------------------------------------
def _paths(devs, start, target, kinds="np"):
    """[({gate: level}, [devices])] of the simple channel paths start -> target through devs of the
    given kinds (a path whose conditions contradict each other is left out)."""
    out = []

    def dfs(n, seen, cond, used):
        for d in devs:
            if d.kind not in kinds:
                continue
            for a, b in ((d.d, d.s), (d.s, d.d)):
                if a != n or b in seen:
                    continue
                lv = 1 if d.kind == "n" else 0
                if cond.get(d.g, lv) != lv:
                    continue
                c = {**cond, d.g: lv}
                if b == target:
                    out.append((c, used + [d]))
                elif b not in POWER:
                    dfs(b, seen | {b}, c, used + [d])
    if start:
        dfs(start, {start}, {}, [])
    return out


class Model:
    """What the deck knows of a clocked cell (module docstring): kind, clock cycle, paths, behaviour."""

    def __init__(self, spec):
        self.spec = spec
        outs = list(spec.outputs)
        self.c, self.d = spec.clock or "", spec.clock_delayed or ""
        node = spec.dynamic_nodes[0] if spec.dynamic_nodes else ""
        strong = [x for x in spec.devices() if x.g not in outs]
        self.node = node
        self.pd = [c for c, _ in _paths(strong, node, "VGND")]
        self.pu = [c for c, _ in _paths(strong, node, "VPWR")]
        if self.c and self.d:
            kind = "cp"
        elif self.c and spec.precharge:
            kind = "domino"
        elif node in outs and not self.pu and self.pd:
            kind = "od"
        else:
            kind = "static"
        self.kind = kind
        clocks = [p for p in (self.c, self.d) if p]
        self.net = list(spec.inputs) if kind == "static" else [p for p in spec.inputs if p not in clocks]
        self.inv = {}
        if kind != "static":
            for o in outs:
                if o == node:
                    self.inv[o] = False
                elif any(x.g == node and o in (x.d, x.s) for x in spec.devices()):
                    self.inv[o] = True
                else:
                    raise KompaError(f"deck_dyn: {spec.full}: output {o} is neither {node} nor its inverter")
        bad = KompaError(f"deck_dyn: {spec.full}: no precharge path of the {kind} kind from {node} to VPWR")
        if kind == "domino":
            lv = [p[self.c] for p in self.pu if set(p) == {self.c}]
            if not lv:
                raise bad
            self.cycle = [{self.c: lv[0]}, {self.c: 1 - lv[0]}]
        elif kind == "cp":
            w = [p for p in self.pu if set(p) == {self.c, self.d}]
            if not w or w[0][self.c] == w[0][self.d]:
                raise bad
            s0 = dict(w[0])                          # the window; CLKd follows CLK
            s1 = {**s0, self.d: s0[self.c]}
            s2 = {**s1, self.c: 1 - s0[self.c]}
            s3 = {**s2, self.d: s2[self.c]}
            self.cycle = [s0, s1, s2, s3]
        elif kind == "od":
            self.cycle = [{PRE: 1}, {PRE: 0}]
        else:
            self.cycle = [{}]
        self.reset = {**{p: 0 for p in spec.inputs}, **self.cycle[0]}
        self.estates = [k for k, s in enumerate(self.cycle) if kind == "static" or not self.charging(s)]

    def charging(self, v):
        if self.kind == "od":
            return v.get(PRE) == 1
        return any(all(v.get(g) == lv for g, lv in p.items()) for p in self.pu)

    def pulled(self, v):
        return any(all(v.get(g) == lv for g, lv in p.items()) for p in self.pd)

    def next_node(self, v, prev):
        """The dynamic node after a change: 0 pulled down, 1 precharged, None contention, else kept."""
        if self.kind == "static":
            return None
        pl, ch = self.pulled(v), self.charging(v)
        if pl and ch:
            return None
        return 0 if pl else 1 if ch else prev

    def outputs(self, v, node):
        if self.kind == "static":
            return self.spec.evaluate({p: v[p] for p in self.spec.inputs})
        return {o: None if node is None else (1 - node if self.inv[o] else node) for o in self.spec.outputs}

    def precharged(self):
        return self.outputs(self.reset, 1)

    def sides(self, p, k):
        """Side assignments (dicts of the other network inputs set to 1) under which p alone moves an
        output in cycle state k."""
        base = {**self.reset, **self.cycle[k]}
        others = [q for q in self.net if q != p]
        if self.kind == "static":
            rel = others
        else:
            rel = [q for q in others if any(q in c and (p in c or len([g for g in c if g in self.net]) > 1)
                                            for c in self.pd)]
        rel = rel[:8]
        out = []
        for vals in product((0, 1), repeat=len(rel)):
            s = dict(zip(rel, vals))
            v0, v1 = {**base, **s, p: 0}, {**base, **s, p: 1}
            if self.kind == "static":
                if self.outputs(v0, None) != self.outputs(v1, None):
                    out.append({q: 1 for q, x in s.items() if x})
            elif not self.pulled(v0) and self.pulled(v1) and not self.charging(v1):
                out.append({q: 1 for q, x in s.items() if x})
        return out


def _drive(spec):
    """Drive strength as the Liberty's load axis scales with it: the _N suffix, else the output
    stage's nfet width over the default width, as a power of two."""
    m = re.search(r"_(\d+)$", spec.name)
    if m:
        return max(1, int(m.group(1)))
    w = sum(d.w for d in spec.devices() if d.kind == "n" and (d.d in spec.outputs or d.s in spec.outputs))
    return max(1, 2 ** int(round(math.log2(max(w / spec.wn, 1.0)))))


def _r_out(spec):
    """kohm: the weakest output pull (series sums of R_UNIT / width): sizes the settle times."""
    devs = spec.devices()
    worst = 1.0
    for o in spec.outputs:
        for rail, kind in (("VPWR", "p"), ("VGND", "n")):
            ps = _paths(devs, o, rail, kinds=kind)
            if ps:
                worst = greatest([worst, least(sum(R_UNIT[kind] / d.w for d in used) for _, used in ps)])
    return worst


# --- timelines -------------------------------------------------------------------------------------
class Timeline:
    """Input waveforms built phase by phase from the reset state; each phase changes one pin and
    records what the model expects of the outputs before and after it."""

    def __init__(self, m, slew, slow, settle_long, settle_short):
        self.m, self.slew, self.slow = m, slew, set(slow)
        self.long, self.short = settle_long, settle_short
        self.v = dict(m.reset)
        self.node = 1 if m.kind != "static" else None
        self.t = T0
        self.w = {p: [(0.0, x)] for p, x in self.v.items()}
        self.phases = []

    def step(self, pin, val, ep, slew=None):
        ramp = (slew or (self.slew if pin in self.slow else FAST)) / deckkit.SLEW_FRACTION
        v2 = {**self.v, pin: val}
        n2 = self.m.next_node(v2, self.node)
        o1, o2 = self.m.outputs(self.v, self.node), self.m.outputs(v2, n2)
        moving = n2 != self.node or o1 != o2 or n2 is None
        dur = ramp + (self.long if moving else self.short)
        ts = self.t
        self.w[pin] += [(ts, self.v[pin]), (ts + ramp, val)]
        self.phases.append({"ts": ts, "te": ts + dur, "pin": pin, "frm": self.v[pin], "to": val,
                            "ramp": ramp, "o1": o1, "o2": o2, "ep": ep})
        self.t += dur
        self.v, self.node = v2, n2

    def walk(self, i, j, ep):
        """Clock states i -> j along the cycle (all the way round when i == j and full)."""
        n = len(self.m.cycle)
        k = i
        while True:
            k = (k + 1) % n
            for pin, val in self.m.cycle[k].items():
                if self.v[pin] != val:
                    self.step(pin, val, ep)
            if k == j:
                break

    def data_episode(self, p, side, k, ep):
        for q in sorted(side):
            self.step(q, 1, ep)
        if k:
            self.walk(0, k, ep)
        self.step(p, 1, ep)
        self.step(p, 0, ep)
        if k:
            self.walk(k, 0, ep)
        for q in sorted(side, reverse=True):
            self.step(q, 0, ep)


def _episodes_of(m, pin):
    """(side, cycle state) alternatives of a data pin; a pin that moves nothing: one plain edge pair."""
    alts = [(s, k) for k in m.estates for s in m.sides(pin, k)]
    return alts or [({}, m.estates[0])]


# --- waveforms ----------------------------------------------------------------------------------------
def _src(pin):
    return "Vpre" if pin == PRE else f"Vin{pin}"


class Bench:
    """One ngspice session of the cell at a corner: input sources Vin<pin> (PWL / DC), loads
    Cload<output>, the od precharge (Vzh through switch Szh, controlled by Vpre), .nodeset of the
    precharged outputs; leakage operating points first (gmin 1e-15 S), then transients at gmin 1e-12."""

    def __init__(self, spec, m, corner, netlist, usage):
        self.spec, self.m, self.corner = spec, m, corner
        section, _, self.vdd = deckkit.corner(corner)
        self.slow = SLOWDOWN.get(section[:2], 2.5)
        self.drive, self.r = _drive(spec), _r_out(spec)
        L = deckkit.head(spec, corner, netlist, f"libcheck deck_dyn {spec.full} {corner}", gmin=deckkit.LEAK_GMIN)
        L.append(TRAN_OPTIONS)
        L += [f"{_src(p)} {p} 0 DC 0 PWL(0 0 1 0)" for p in spec.inputs]
        L += [f"Cload{o} {o} 0 1f" for o in spec.outputs]
        if m.kind == "od":
            L += [f"Vzh zh 0 DC {self.vdd}", "Vpre pre 0 DC 0 PWL(0 0 1 0)",
                  f"Szh zh {m.node} pre 0 dynpre",
                  f".model dynpre sw vt={self.vdd / 2:g} vh=0 ron=1 roff=1e13"]
        if m.kind in ("domino", "cp"):
            L.append(".nodeset " + " ".join(f"v({o})={v * self.vdd:g}" for o, v in m.precharged().items()))
        L.append(".end")
        self.s = ngspice.Session("\n".join(L) + "\n", f"{spec.full} {corner} (libcheck deck_dyn)", usage=usage)
        self.s.cmd(["set wr_singlescale"])
        self.gmin = deckkit.LEAK_GMIN

    def close(self):
        self.s.close()

    def settle(self, load):
        return self.slow * (0.6 + 4 * self.r * (load + 0.02)), self.slow * 0.3

    def _tran_gmin(self):
        if self.gmin != 1e-12:
            self.s.cmd(["option gmin=1e-12"])
            self.gmin = 1e-12

    def _waves(self, w, tend):
        lines = []
        for pin in list(self.spec.inputs) + ([PRE] if self.m.kind == "od" else []):
            pts = w.get(pin) or [(0.0, self.m.reset.get(pin, 0))]
            if len(pts) == 1:
                pts = pts + [(tend, pts[0][1])]
            lines.append(f"alter @{_src(pin)}[pwl] = [ "
                         + " ".join(f"{t * 1e-9:.7e} {x * self.vdd:.5g}" for t, x in pts) + " ]")
        return lines

    def tran(self, w, load, tend, tmax, cols):
        self._tran_gmin()
        L = self._waves(w, tend)
        L += [f"alter Cload{o} {load * 1e-12:.6e}" for o in self.spec.outputs]
        L += [f"tran {tmax * 1e-9:.4e} {tend * 1e-9:.6e} 0 {tmax * 1e-9:.4e}",
              f"wrdata dyn.txt {' '.join(cols)}", "destroy all"]
        _, data = self.s.cmd(L, ["dyn.txt"])
        rows = ngspice.read_table(data["dyn.txt"], self.s.what)
        if not rows or rows[-1][0] * 1e9 < tend * 0.999:         # never judged on a run cut short
            raise KompaError(f"{self.s.what}: the transient ended at "
                             f"{rows[-1][0] * 1e9 if rows else 0:.4g} ns of {tend:.4g} ns")
        return Wave([r[0] * 1e9 for r in rows], {c: [r[1 + k] for r in rows] for k, c in enumerate(cols)}, self.s.what)

    def trial(self, w, load, tend, tmax, checks):
        """Output values at the given times of one transient: {name: volts}; checks: {name: (output,
        t ns)}.  A value ngspice could not measure (the transient ended early) fails with one line naming
        the run: never a failed trial of a search."""
        self._tran_gmin()
        L = self._waves(w, tend)
        L += [f"alter Cload{o} {load * 1e-12:.6e}" for o in self.spec.outputs]
        L += [f"tran {tmax * 1e-9:.4e} {tend * 1e-9:.6e} 0 {tmax * 1e-9:.4e}"]
        for name, (o, t) in checks.items():
            L.append(f"meas tran {name} FIND v({o}) AT={t * 1e-9:.7e}")
        L += ["echo \"K 0 " + " ".join(f"{n}=$&{n}" for n in checks) + "\"", "destroy all"]
        out, _ = self.s.cmd(L)
        got = deckkit.echoes(out, "K").get("0", {})
        lost = [n for n in checks if got.get(n) is None]
        if lost:
            raise KompaError(f"{self.s.what}: transient to {tend:.4g} ns: no value of {', '.join(lost)}")
        return got


def _tmax(slew, settle):
    return min(max((slew / deckkit.SLEW_FRACTION + settle / 4) / 10, 0.005), 0.1)


# --- timing, energy and pin capacitance ---------------------------------------------------------------
SLEW_VARS = ("input_net_transition", "input_transition_time")
LOAD_VARS = ("total_output_net_capacitance",)


def _axis(p, names):
    for var, x in ((p.var1, p.x1), (p.var2, p.x2)):
        if var in names and x is not None:
            return float(x)
    return None


def _logic_ok(v, x, vdd):
    return v is not None and (v < 0.1 * vdd if x == 0 else v > 0.9 * vdd)


def _group_episodes(m, slow, kind):
    """The episodes of one transient group: every alternative of each data pin in slow; for clock
    pins a walk of the cycle with the inputs low (capacitance) or, when no data episode carries
    their edges, evaluations by the first data input in every evaluate state (clock arcs)."""
    eps = []
    for pin in m.net:
        if pin in slow:
            eps += [{"pin": pin, "side": s, "k": k, "cap": {pin}} for s, k in _episodes_of(m, pin)]
    clocks = {q for q in (m.c, m.d) if q and q in slow and q not in m.net}
    if clocks and kind == "cap":
        eps.append({"pin": None, "cap": clocks})
    elif clocks and not eps:
        seen = set()
        for s, k in _episodes_of(m, m.net[0]):
            if k not in seen:
                seen.add(k)
                eps.append({"pin": m.net[0], "side": s, "k": k, "cap": set()})
    return eps


def _run_group(b, m, slew, load, eps, slow, cap_pins):
    """Phase records of one group's episodes (transients of MAX_EPISODES episodes each); the pins of
    slow ramp at slew."""
    vdd, recs = b.vdd, []
    long, short = b.settle(load)
    outs = list(m.spec.outputs)
    for c0 in range(0, len(eps), MAX_EPISODES):
        tl = Timeline(m, slew, slow, long, short)
        for e in eps[c0:c0 + MAX_EPISODES]:
            if e["pin"] is None:
                tl.walk(0, 0, e)
            else:
                tl.data_episode(e["pin"], e["side"], e["k"], e)
        cols = [f"v({o})" for o in outs] + ["i(vvpwr)", "i(vvpb)"] + [f"i({_src(q)})" for q in sorted(cap_pins)]
        wv = b.tran(tl.w, load, tl.t + 0.05, _tmax(slew, long), cols)
        bad = set()
        for ph in tl.phases:
            for o, x in ph["o2"].items():
                if x is not None and not _logic_ok(wv.at(f"v({o})", ph["te"] - 0.001), x, vdd):
                    bad.add(id(ph["ep"]))
        for ph in tl.phases:
            ts, te = ph["ts"], ph["te"]
            r = {"pin": ph["pin"], "rise": ph["to"] > ph["frm"], "ep": ph["ep"], "bad": id(ph["ep"]) in bad,
                 "out": {}}
            e = -(wv.integ("i(vvpwr)", ts, te) + wv.integ("i(vvpb)", ts, te)) * vdd * 1e3     # pJ
            for o in outs:
                a, z = ph["o1"][o], ph["o2"][o]
                if a is None or z is None or a == z:
                    continue
                up = z > a
                if up:                    # what the load took from the supply: C_L * VDD * its rise
                    e -= load * vdd * (wv.at(f"v({o})", te) - wv.at(f"v({o})", ts))
                t50 = wv.cross(f"v({o})", 0.5 * vdd, up, ts, te)
                t20 = wv.cross(f"v({o})", 0.2 * vdd, up, ts, te)
                t80 = wv.cross(f"v({o})", 0.8 * vdd, up, ts, te)
                r["out"][o] = {"rise": up, "delay": None if t50 is None else t50 - (ts + ph["ramp"] / 2),
                               "trans": None if None in (t20, t80) else abs(t80 - t20)}
            r["energy"] = e
            if ph["pin"] in cap_pins:
                r["cap"] = abs(wv.integ(f"i({_src(ph['pin'])})", ts, te)) / vdd * 1e-9 * 1e12   # pF
            recs.append(r)
    return recs


def _arc_values(p, recs):
    """Values of one delay / transition / energy point over the records of its group."""
    up = "rise" in p.entry
    vals = []
    for r in recs:
        o = r["out"].get(p.pin)
        if r["pin"] != p.related or o is None or o["rise"] != up:
            continue
        if p.ttype == "rising_edge" and not r["rise"] or p.ttype == "falling_edge" and r["rise"]:
            continue
        if p.ttype == "combinational":
            if p.sense == "positive_unate" and r["rise"] != up or p.sense == "negative_unate" and r["rise"] == up:
                continue
        if r["bad"]:
            vals.append(None)
        elif p.entry.startswith("cell_"):
            vals.append(o["delay"])
        elif p.entry.endswith("_transition"):
            vals.append(o["trans"])
        else:
            vals.append(r["energy"])
    return vals or [None]


def _cap_values(p, recs):
    up = p.entry == "rise_capacitance"
    vals = [None if r["bad"] else r.get("cap") for r in recs
            if r["pin"] == p.pin and p.pin in r["ep"]["cap"] and r["rise"] == up]
    return vals or [None]


def _timing(b, m, points):
    res, groups = {}, {}
    for p in points:
        if p.ttype == "capacitance":
            key = ("cap", CAP_SLEW, LOAD_MIN * b.drive)
        else:
            s, c = _axis(p, SLEW_VARS), _axis(p, LOAD_VARS)
            if s is None or c is None:
                res[p.key] = [None]
                continue
            key = ("arc", s, c)
        groups.setdefault(key, []).append(p)
    for (kind, slew, load), pts in sorted(groups.items(), key=lambda kv: kv[0]):
        slow = {p.pin if kind == "cap" else p.related for p in pts}
        eps = _group_episodes(m, slow, kind)
        recs = _run_group(b, m, slew, load, eps, slow, slow if kind == "cap" else set()) if eps else []
        for p in pts:
            res[p.key] = _cap_values(p, recs) if kind == "cap" else _arc_values(p, recs)
    return res


# --- constraints ----------------------------------------------------------------------------------
class _Bad(Exception):
    pass


def _flip(a, b):
    return [q for q in b if b[q] != a.get(q)]


def _constraint_cases(b, m, p):
    """[(build(tau) -> (waves, checks), lo, hi, floor, expect, tend, tmax, load)]: the alternatives of a
    setup or window point this cell has (module docstring); [] when it has none."""
    s_rel = _axis(p, ("related_pin_transition",))
    s_con = _axis(p, ("constrained_pin_transition",))
    if m.kind not in ("domino", "cp") or s_rel is None or s_con is None:
        return []
    cyc = m.cycle
    if p.ttype == "setup_rising" and p.entry == "fall_constraint" and p.pin in m.net:
        if _flip(cyc[0], cyc[1]) != [p.related] or cyc[1][p.related] != 1 or not m.sides(p.pin, m.estates[0]):
            return []
        # the input high through the precharge (a settled contention): one state, whatever came before
        return [_case(b, m, p, s_rel, s_con, m.estates[0], "setup")]
    if p.ttype == "non_seq_hold_rising" and p.entry == "rise_constraint" and m.kind == "cp":
        if (_flip(cyc[-1], cyc[0]) != [p.related] or cyc[0][p.related] != 1
                or _flip(cyc[0], cyc[1]) != [p.pin] or cyc[1][p.pin] != 1):
            return []
        # the node discharged by an input raised in one evaluate state and lowered in the same or a
        # later one: the clock edges after it leave the floating node at different undershoots
        return [_case(b, m, p, s_rel, s_con, (i, j), "window") for i in m.estates for j in m.estates if j >= i]
    return []


def _case(b, m, p, s_rel, s_con, k, what):
    load = CONSTRAINT_LOAD * b.drive
    long, short = b.settle(load)
    r_ramp, c_ramp = s_rel / deckkit.SLEW_FRACTION, s_con / deckkit.SLEW_FRACTION
    hi = (r_ramp + c_ramp) / 2 + 1.0 * b.slow
    tl = Timeline(m, FAST, (), long, short)
    ep = {}
    if what == "setup":
        pin = p.pin
        for q in sorted(m.sides(pin, k)[0]):
            tl.step(q, 1, ep)
        tl.walk(0, k, ep)
        tl.step(pin, 1, ep)
        up = tl.phases[-1]
        tl.walk(k, 0, ep)                       # into the precharge with the input high: contention
        lo, floor = -hi, False
        t_ref = tl.t + hi + c_ramp / 2
        ref_pts = [(t_ref - r_ramp / 2, 0), (t_ref + r_ramp / 2, 1)]

        def con_pts(tau):
            return [(t_ref - tau - c_ramp / 2, 1), (t_ref - tau + c_ramp / 2, 0)]
    else:
        (i, j), last = k, len(m.cycle) - 1
        pin, p0 = p.pin, m.net[0]
        for q in sorted(m.sides(p0, i)[0]):
            tl.step(q, 1, ep)
        tl.walk(0, i, ep)
        tl.step(p0, 1, ep)
        if j != i:
            tl.walk(i, j, ep)
        tl.step(p0, 0, ep)
        if j != last:
            tl.walk(j, last, ep)                # window still closed, node discharged
        up = tl.phases[-1]
        lo, floor = 0.0, True
        t_ref = tl.t + max(r_ramp, c_ramp) / 2 + 0.05
        ref_pts = [(t_ref - r_ramp / 2, 0), (t_ref + r_ramp / 2, 1)]

        def con_pts(tau):
            return [(t_ref + tau - c_ramp / 2, 0), (t_ref + tau + c_ramp / 2, 1)]
    base = {q: list(v) for q, v in tl.w.items()}
    base[p.related] = base[p.related] + ref_pts
    outs = list(m.spec.outputs)

    def read(tau):
        """The read: READ_AFTER after the later of the two ramps has ended (the Liberty header)."""
        return max(t_ref + r_ramp / 2, con_pts(tau)[1][0]) + READ_AFTER

    def build(tau):
        w = dict(base)
        w[pin] = base[pin] + con_pts(tau)
        checks = {f"vp{j}": (o, up["te"] - 0.001) for j, o in enumerate(outs)}
        checks.update({f"vc{j}": (o, read(tau)) for j, o in enumerate(outs)})
        return w, checks
    expect = {f"vp{j}": up["o2"][o] for j, o in enumerate(outs)}
    expect.update({f"vc{j}": m.precharged()[o] for j, o in enumerate(outs)})
    return build, lo, hi, floor, expect, max(read(lo), read(hi)) + 0.02, 0.05, load


def _search(test, lo, hi, guess, floor):
    """The smallest passing tau in [lo, hi] within RES (module docstring); None when hi fails (or lo
    passes where the range has no floor)."""
    known = {}

    def ok(t):
        if t not in known:
            known[t] = test(t)
        return known[t]
    l, h = lo, hi
    if guess is not None and lo < guess < hi:
        step = RES
        if ok(guess):
            h = guess
            while h - step > lo and ok(h - step):
                h -= step
                step *= 2
            l = max(lo, h - step)           # the failing trial, or lo (untested)
        else:
            l = guess
            while l + step < hi and not ok(l + step):
                l += step
                step *= 2
            h = min(hi, l + step)
    while h - l > RES:
        mid = (l + h) / 2
        if ok(mid):
            h = mid
        else:
            l = mid
    if not ok(h):
        return None
    if l == lo and ok(lo):
        return lo if floor else None
    return h


def _constraints(b, m, points):
    res, memo = {}, {}
    for p in sorted(points, key=lambda q: (q.ttype, q.related, q.x1 or 0, q.x2 or 0, q.pin)):
        cases = _constraint_cases(b, m, p)
        vals = []
        for a, case in enumerate(cases):
            build, lo, hi, floor, expect, tend, tmax, load = case

            def test(tau):
                w, checks = build(tau)
                got = b.trial(w, load, tend, tmax, checks)
                for n, x in expect.items():
                    if n.startswith("vp") and x is not None and not _logic_ok(got.get(n), x, b.vdd):
                        raise _Bad(n)
                return all(got.get(n) is not None and abs(got[n] - x * b.vdd) < 0.1 * b.vdd
                           for n, x in expect.items() if n.startswith("vc"))
            chain = (p.ttype, p.related, p.entry, p.x1, p.x2, a)
            guess = memo.get(chain, vals[-1] if vals else None)
            try:
                v = _search(test, lo, hi, guess, floor)
            except _Bad:
                v = None
            if v is not None:
                memo[chain] = v
            vals.append(v)
        res[p.key] = vals or [None]
    return res


# --- leakage ------------------------------------------------------------------------------------------
def _state(when, spec):
    st = {}
    for term in (when or "").split("&"):
        term = term.strip()
        neg = term.startswith("!")
        pin = term.lstrip("!").strip()
        if pin not in spec.inputs:
            return None
        st[pin] = 0 if neg else 1
    return st if set(st) == set(spec.inputs) else None


def _leakage(b, m, points):
    res, lines, exp = {}, [], {}
    vdd, outs = b.vdd, list(m.spec.outputs)
    if b.gmin != deckkit.LEAK_GMIN:
        lines.append(f"option gmin={deckkit.LEAK_GMIN:g}")
        b.gmin = deckkit.LEAK_GMIN
    for n, p in enumerate(points):
        st = _state(p.when, m.spec)
        if st is None:
            res[p.key] = [None]
            continue
        v, hold = dict(st), False
        if m.kind == "od":
            hold = not m.pulled(v)
            v[PRE] = int(hold)
            lines.append(f"alter @Vpre[dc] = {vdd if hold else 0:g}")
        exp[n] = (p, m.outputs(v, m.next_node(v, 1)))
        lines += [f"alter @{_src(q)}[dc] = {st[q] * vdd:g}" for q in m.spec.inputs]
        lines += ["op", f"let lk = -(i(vvpwr) + i(vvpb){' + i(vzh)' if hold else ''}) * {vdd:g}",
                  f"echo \"L {n} lk=$&lk " + " ".join(f"o{j}=$&v({o})" for j, o in enumerate(outs)) + "\"",
                  "destroy all"]
    if not lines:
        return res
    out, _ = b.s.cmd(lines)
    got = deckkit.echoes(out, "L")
    for n, (p, want) in exp.items():
        r = got.get(str(n), {})
        ok = r.get("lk") is not None and all(
            x is None or _logic_ok(r.get(f"o{j}"), x, vdd) for j, x in enumerate(want[o] for o in outs))
        res[p.key] = [r["lk"] * 1e9 if ok else None]
    return res


# --- the module's entry point ---------------------------------------------------------------------------
def measure(spec, corner, points, netlist, usage):
    """{point key: [value per alternative]} for the chosen points of one clocked cell at a corner
    (kompa/signoff/libcheck.py; module docstring)."""
    m = Model(spec)
    leaks = [p for p in points if p.entry == "leakage_power"]
    cons = [p for p in points if p.entry in ("rise_constraint", "fall_constraint")]
    arcs = [p for p in points if p.ttype in ("combinational", "rising_edge", "falling_edge", "internal_power")
            or p.entry in ("rise_capacitance", "fall_capacitance")]
    res = {}
    b = Bench(spec, m, corner, netlist, usage)
    try:
        res.update(_leakage(b, m, leaks))
        res.update(_timing(b, m, arcs))
        res.update(_constraints(b, m, cons))
    except BaseException:
        b.s.close(check=False)
        raise
    b.close()
    for p in points:
        res.setdefault(p.key, [None])
    return res
