"""Clocked (dynamic) cells: behaviour, arcs and constraints read off the description.

Nothing here knows a cell by name.  The behaviour comes from a switch-level model of the
transistor rows (kompa.cell): a net is pulled low/high through conducting devices, a
dynamic net with no path keeps its value, devices gated by an output are keepers (weak).
The spec fields say how the cell is clocked:

  clock          the clock pin; its cycle is CLK 0 -> 1 -> 0
  clock_delayed  CLKd, the delayed copy of CLK (conditional precharge): the cycle is
                 (CLK, CLKd) = (1,0) -> (1,1) -> (0,1) -> (0,0) -> (1,0)
  sleep          SLEEP, treated as one more input of the switch network
  precharge      output value while precharged (0/1) or "hold"
  no clock       an open-drain dynamic leg (the output has no pull-up device): the bench
                 precharges the output through a switch, the cell only pulls it low

Arcs (groups) come from stimuli that walk the clock cycle: each input of the switch
network (data and SLEEP) is raised at the first clock state where it changes an output,
under every side assignment that lets it (other inputs raised, at most MAX_SIDE_ONES of
them: cmpbit_1's A with BN alone, with BN and AN, with BN and B, where the other leg's
inner node hangs on Z), lowered, and the cycle is walked back to the reset state; every
phase changes one pin, and a phase whose pin change moves an output is a measured arc: an
input edge gives a `combinational` arc with the sense of the edge pair, a clock edge gives
`rising_edge` / `falling_edge`.  Stimuli for one group are merged (worst value per table
point: the Liberty holds the worst over the side assignments that sensitize the arc).

Constraints (bisection in ngspice, 3 x 3 slews):
  setup_rising (fall_constraint) of every switch-network input against the clock pin
     whose edge starts precharge (the one that turns on the pull-up path of the dynamic
     net; CLKd for conditional precharge, where it closes the window): the input must be
     low that long before the edge, else the precharge is lost (the output does not come
     back to its precharged value / rises falsely).
  non_seq_hold_rising of CLKd against CLK: the shortest window (CLK rise to CLKd rise) that
     still precharges the dynamic net (the output falls and stays low), the largest over the
     histories of the discharge before it: the first input raised in evaluate state i and
     lowered in state j >= i (one stimulus each, merged into one group).  An input that falls
     while CLK is still high leaves the floating net below ground after the clock edges
     (undershoot), so it needs a longer window than one that falls after CLK.
  The output is read READ_AFTER after the later of the two edges ends (kompa.char.conventions).

Open-drain legs: the bench precharges the output through an ideal switch from a source of its
own (precharge_lines), so its off current is no part of the cell's supply current; in a leakage
state where the switch holds the output high, the source's current (the leg's leakage) counts.
"""
from itertools import combinations

from kompa.draw.cell import POWER
from kompa.errors import KompaError

CONSTRAINT_SLEWS = (0, 3, 6)        # indices into the table slews for constraint tables
MAX_SIDE_ONES = 2                   # side inputs raised to sensitize an input: at most this many
# keys the clocked cells' cached results (characterize.cache_key): bump when their benches change.
# clocked-2: every sensitizing side assignment, the window over the discharge histories, the
# precharge switch's own source, the constraint read READ_AFTER after the later edge
VERSION = "clocked-2"


# ------------------------------------------------------------------------------------------
# Switch-level model
# ------------------------------------------------------------------------------------------
class SwitchModel:
    def __init__(self, spec):
        self.spec = spec
        self.devs = spec.devices()
        self.nets = sorted({n for d in self.devs for n in (d.d, d.g, d.s)} | set(spec.outputs))
        self.weak = [d.g in spec.outputs for d in self.devs]
        self.free = [n for n in self.nets if n not in POWER and n not in spec.inputs]
        # outputs with no pull-up device at all: open-drain legs
        self.open_drain = [o for o in spec.outputs
                           if not any(d.kind == "p" and o in (d.d, d.s) for d in self.devs)]

    def _on(self, d, val, unknown_on):
        g = val.get(d.g)
        if g is None:
            return unknown_on
        return g == 1 if d.kind == "n" else g == 0

    def _reach(self, start, target, val, weak_ok, unknown_on):
        seen, todo = {start}, [start]
        while todo:
            n = todo.pop()
            for k, d in enumerate(self.devs):
                if (self.weak[k] and not weak_ok) or not self._on(d, val, unknown_on):
                    continue
                for a, b in ((d.d, d.s), (d.s, d.d)):
                    if a == n and b not in seen:
                        if b == target:
                            return True
                        if b in POWER:
                            continue
                        seen.add(b)
                        todo.append(b)
        return False

    def _resolve(self, n, val, pre, unknown_on):
        """(value, contention) of net n from its paths to the rails."""
        spd = self._reach(n, "VGND", val, False, unknown_on)
        spu = self._reach(n, "VPWR", val, False, unknown_on) or n in pre
        if spd and spu:
            return None, True
        if spd or spu:
            return (0 if spd else 1), False
        wpd = self._reach(n, "VGND", val, True, unknown_on)
        wpu = self._reach(n, "VPWR", val, True, unknown_on)
        if wpd and wpu:
            return None, True
        if wpd or wpu:
            return (0 if wpd else 1), False
        return val[n], False                       # dynamic: keeps its charge

    def settle(self, inputs, prev, pre=()):
        """Steady state after an input change: {net: 0/1/None}; the key '~contention'
        lists nets where a pull-up and a pull-down of equal strength fight.
        pre: outputs held high by the bench's precharge switch."""
        val = {"VPWR": 1, "VGND": 0}
        free = [n for n in self.free if n not in inputs]      # a net given in inputs is held
        for n in free:
            val[n] = prev.get(n) if prev else None
        val.update(inputs)
        fights = set()
        for _ in range(4 * len(free) + 4):
            changed = False
            fights = set()
            for n in free:
                v0, c0 = self._resolve(n, val, pre, False)
                v1, c1 = self._resolve(n, val, pre, True)
                v = v0 if v0 == v1 and not c0 else None
                if c0:
                    fights.add(n)
                if v != val[n]:
                    val[n] = v
                    changed = True
            if not changed:
                break
        val["~contention"] = sorted(fights)
        return val

    def run(self, phases):
        """Net values at the end of each phase (phases: input dicts, key '~pre' = list of
        outputs held high by the bench switch)."""
        out, prev = [], None
        for ph in phases:
            ins = {k: v for k, v in ph.items() if not k.startswith("~")}
            prev = self.settle(ins, prev, ph.get("~pre", ()))
            out.append(prev)
        return out


def precharge_lines(outputs, vdd):
    """Netlist lines of the bench's precharge of open-drain outputs (module docstring): source
    Vzh<o> at VDD, switch Spre<o> closed while Vpre<o> is high."""
    lines = []
    for o in outputs:
        lines += [f"Vzh{o} zh{o} 0 DC {vdd:.6g}", f"Vpre{o} pre{o} 0 DC 0 PWL(0 0 1 0)",
                  f"Spre{o} zh{o} {o} pre{o} 0 kompa_pre"]
    if outputs:
        lines.append(f".model kompa_pre sw vt={vdd / 2:.6g} vh=0 ron=1 roff=1e12")
    return lines


def paths(sm, start, target, strong=True):
    """Conduction conditions (sorted lists of (gate net, level)) of the simple channel paths
    from start to target; keepers left out when strong."""
    out = []

    def dfs(n, seen, cond):
        for k, d in enumerate(sm.devs):
            if strong and sm.weak[k]:
                continue
            for a, b in ((d.d, d.s), (d.s, d.d)):
                if a != n or b in seen:
                    continue
                c = cond + [(d.g, 1 if d.kind == "n" else 0)]
                if b == target:
                    out.append(c)
                elif b not in POWER:
                    dfs(b, seen | {b}, c)
    dfs(start, {start}, [])
    uniq = []
    for c in out:
        key = sorted(set(c))
        if key not in uniq:
            uniq.append(key)
    return sorted(uniq)


def can_float(spec, net, max_vars=12):
    """True when some state of the gates of its channel paths (inputs or internal nets)
    leaves net with no strong path to either rail."""
    from itertools import product
    sm = SwitchModel(spec)
    pd, pu = paths(sm, net, "VGND"), paths(sm, net, "VPWR")
    gates = sorted({g for c in pd + pu for g, _ in c})
    if len(gates) > max_vars:
        return True                       # too wide to enumerate: treat as dynamic
    for vals in product((0, 1), repeat=len(gates)):
        env = dict(zip(gates, vals))
        on = lambda c: all(env[g] == v for g, v in c)
        if not any(on(c) for c in pd) and not any(on(c) for c in pu):
            return True
    return False


# ------------------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------------------
def walk_to(start, cyc, k):
    """(phases, last state): the phases start, then the clock pins walked from cycle state 1
    to cycle state k, one pin change per phase."""
    phases = list(start)
    cur = dict(phases[-1])
    for j in range(1, k + 1):
        for q, v in cyc[j].items():
            if cur.get(q) != v:
                cur = {**cur, q: v}
                phases.append(dict(cur))
    return phases, cur


def clock_cycle(spec):
    """States of the clock pins along one cycle, starting at the reset state."""
    if spec.clock and spec.clock_delayed:
        c, d = spec.clock, spec.clock_delayed
        return [{c: 1, d: 0}, {c: 1, d: 1}, {c: 0, d: 1}, {c: 0, d: 0}]
    if spec.clock:
        return [{spec.clock: 0}, {spec.clock: 1}]
    return [{}]


def network_inputs(spec):
    clocks = {spec.clock, spec.clock_delayed} - {""}
    return [p for p in spec.inputs if p not in clocks]


def _defined(res, outs):
    return all(r.get(o) is not None for r in res for o in outs) and not any(r["~contention"] for r in res)


def _edge_type(rise):
    return "rising_edge" if rise else "falling_edge"


def plan(spec):
    sm = SwitchModel(spec)
    if not spec.outputs:
        return [], []
    cyc = clock_cycle(spec)
    ins = network_inputs(spec)
    od = sm.open_drain
    zero = {p: 0 for p in ins}
    reset = {**zero, **cyc[0]}
    if od:
        reset["~pre"] = list(od)
    r0 = sm.run([reset])
    if not _defined(r0, spec.outputs):
        raise KompaError(f"cell {spec.name}: no defined reset state (clock pins {cyc[0]}, inputs low)")

    def walk_from(state, k0):
        """Phases walking the clock cycle from cycle index k0 back to the reset state."""
        phases = []
        cur = dict(state)
        n = len(cyc)
        k = k0
        while k % n != 0 or not phases and k0 % n != 0:
            k += 1
            for p, v in cyc[k % n].items():
                if cur.get(p) != v:
                    cur = {**cur, p: v}
                    phases.append(dict(cur))
            if k % n == 0:
                break
        return phases

    stims, groups = [], {}
    # the reset state with the precharge switch released (open-drain legs)
    base = [reset] + ([{**{k: v for k, v in reset.items() if k != "~pre"}}] if od else [])
    cap_done = set()
    # inputs gate nfets only: raising inputs only adds conduction, so a side input that moves an
    # output by itself is in no sensitizing assignment (pruned: a wide OR tries the empty one only)
    monotone = all(d.kind == "n" for d in sm.devs if d.g in ins)
    for p in ins:
        found = None
        for k in range(len(cyc)):
            # phases: reset .. clock state k
            ph, cur = walk_to(base, cyc, k)
            others = [q for q in ins if q != p]
            sides, alone = [], set()
            for weight in range(0, min(MAX_SIDE_ONES, len(others)) + 1):
                for ones in combinations(others, weight):
                    if monotone and alone & set(ones):
                        continue
                    # an open-drain leg: the side inputs set while the precharge still holds the
                    # output (as a leg's inputs settle in use: an inner node they tie to the output
                    # is charged, not shared), then the precharge released
                    seq = list(ph[:1] if od else ph)
                    c2, n0 = dict(seq[-1]), len(seq) - 1
                    for q in ones:
                        c2 = {**c2, q: 1}
                        seq.append(dict(c2))
                    if od:
                        c2 = {q: v for q, v in c2.items() if q != "~pre"}
                        seq.append(dict(c2))
                    k_up = len(seq)
                    seq.append({**c2, p: 1})
                    seq.append({**c2, p: 0})
                    for q in ones:
                        c2 = {**c2, q: 0}
                        seq.append({**seq[-1], q: 0})
                    back = walk_from(seq[-1], k)
                    if od:
                        back.append({**seq[-1], "~pre": list(od)})
                    seq += back
                    res = sm.run(seq)
                    if weight == 1 and any(res[k_up - 1][o] != res[n0][o] for o in spec.outputs):
                        alone.add(ones[0])
                    if not _defined(res, spec.outputs):
                        continue
                    if any(res[k_up][o] != res[k_up - 1][o] for o in spec.outputs):
                        if res[-1] and all(res[-1][o] == r0[0][o] for o in spec.outputs):
                            sides.append((ones, seq, res))
            if sides:
                found = sides
                break
        if not found:
            # an input that moves no output: capacitance only
            seq = list(base) + [{**base[-1], p: 1}, {**base[-1], p: 0}]
            res = sm.run(seq)
            stims.append(_stim(spec, f"{p}:cap", p, seq, res, [], {}, cap_only=True))
            continue
        for ones, seq, res in found:
            measure, events, gmap = [], {}, {}
            for k in range(1, len(seq)):
                ch = [q for q in spec.inputs if seq[k].get(q) != seq[k - 1].get(q)]
                if len(ch) != 1:
                    continue
                q = ch[0]
                moved = [o for o in spec.outputs if res[k][o] != res[k - 1][o]]
                if not moved:
                    continue
                if q in ones:
                    continue                     # side inputs set up the state, not measured
                measure.append((k, q))
                rise_in = seq[k][q] > seq[k - 1][q]
                for o in moved:
                    d = "rise" if res[k][o] > res[k - 1][o] else "fall"
                    events.setdefault(k, []).append((o, d))
                    if q in ins:
                        sense = "positive_unate" if (d == "rise") == rise_in else "negative_unate"
                        key = f"{o}:{q}:"
                        g = {"key": key, "output": o, "related": q, "timing_type": "combinational",
                             "sense": sense, "when": "", "sdf_cond": "", "tables": []}
                    else:
                        tt = _edge_type(rise_in)
                        key = f"{o}:{q}:{tt}"
                        g = {"key": key, "output": o, "related": q, "timing_type": tt,
                             "sense": "", "when": "", "sdf_cond": "", "tables": []}
                    old = groups.setdefault(key, g)
                    if old.get("sense") and g.get("sense") and old["sense"] != g["sense"]:
                        old["sense"] = "non_unate"
                    if d not in old["tables"]:
                        old["tables"].append(d)
                    gmap[f"{k}{o}"] = key
            sid = f"{p}:" + "&".join(ones)
            stims.append(_stim(spec, sid, p, seq, res, measure, events, gmap=gmap))
            cap_done.add(p)
    for p in (spec.clock, spec.clock_delayed):
        if p:
            # the capacitance of a clock pin: one walk of the cycle with the inputs low
            seq, cur = [reset], dict(reset)
            for j in list(range(1, len(cyc))) + [0]:
                for q, v in cyc[j].items():
                    if cur.get(q) != v:
                        cur = {**cur, q: v}
                        seq.append(dict(cur))
            res = sm.run(seq)
            stims.append(_stim(spec, f"{p}:cap", p, seq, res, [], {}, cap_only=True))
    cons, cgroups = _constraints(spec, sm, cyc, ins, reset, base, walk_from)
    stims += cons
    gl = [groups[k] for k in sorted(groups)] + cgroups
    for g in gl:
        g["tables"] = sorted(g["tables"], reverse=True)       # rise before fall
    return stims, gl


def _stim(spec, sid, pin, seq, res, measure, events, gmap=None, cap_only=False):
    expect = [{o: r[o] for o in spec.outputs} for r in res]
    phases = [{q: ph[q] for q in spec.inputs} for ph in seq]
    pre = [list(ph.get("~pre", ())) for ph in seq]
    if cap_only:
        # capacitance of pin: both of its edges, no output events
        measure = [(k, pin) for k in range(1, len(seq)) if seq[k][pin] != seq[k - 1][pin]]
    return {"id": sid, "pin": pin, "phases": phases, "pre": pre, "measure": measure, "events": events,
            "expect": expect, "loaded": list(spec.outputs), "groups": gmap or {}, "cap_only": cap_only}


def _constraints(spec, sm, cyc, ins, reset, base, walk_from):
    """Bisection stimuli; see the module docstring."""
    stims, groups = [], []
    if not spec.clock:
        return stims, groups
    o = spec.outputs[0]
    # the edge that starts (conditional) precharge: CLKd rising closes the window when
    # there is one, else the clock's own edge that turns the precharge device on
    if spec.clock_delayed:
        ref, ref_rise = spec.clock_delayed, True
    else:
        ref = spec.clock
        ref_rise = True
    pre_val = sm.run([reset])[0][o]
    for p in ins:
        # state: clock at the evaluate state with p high (output discharged), then p falls
        # tau before the reference edge; the output must come back to pre_val and stay.
        if spec.clock_delayed:
            # (1,1) eval -> p up -> (0,1) -> (0,0) -> CLK up (window) ; p falls before CLKd up
            c, d = spec.clock, spec.clock_delayed
            seq = [reset, {**reset, d: 1}, {**reset, d: 1, p: 1}, {**reset, c: 0, d: 1, p: 1},
                   {**reset, c: 0, d: 0, p: 1}, {**reset, c: 1, d: 0, p: 1}]
            cons = {**reset, c: 1, d: 0, p: 0}
            after = {**reset, c: 1, d: 1, p: 0}
        else:
            c = spec.clock
            seq = [reset, {**reset, c: 1}, {**reset, c: 1, p: 1}, {**reset, c: 0, p: 1}]
            cons = {**reset, c: 0, p: 0}
            after = {**reset, c: 1, p: 0}
        key = f"{p}:{ref}:setup_rising"
        groups.append({"key": key, "constrained": p, "related": ref, "timing_type": "setup_rising",
                       "when": "", "sdf_cond": "", "tables": ["fall"], "output": None})
        stims.append({"id": f"{p}:setup", "type": "constraint", "pin": p, "ref": ref,
                      "phases": [{q: ph[q] for q in spec.inputs} for ph in seq + [cons, after]],
                      "pre": [[] for _ in range(len(seq) + 2)],
                      "c_phase": len(seq), "r_phase": len(seq) + 1,
                      "check": {"out": o, "value": pre_val, "stay": True},
                      "group": key, "table": "fall_constraint", "loaded": list(spec.outputs)})
    if spec.clock_delayed:
        c, d = spec.clock, spec.clock_delayed
        # the first input raised in evaluate state i and lowered in state j >= i (the discharge's
        # history), the clock walked on to the last state, then a window of length tau: the output
        # must come back to pre_val (the dynamic net precharged); one stimulus per history
        p = ins[0]
        key = f"{d}:{c}:non_seq_hold_rising"
        groups.append({"key": key, "constrained": d, "related": c, "timing_type": "non_seq_hold_rising",
                       "when": "", "sdf_cond": "", "tables": ["rise"], "output": None})
        for i, j in window_histories(cyc):
            seq = [reset] + _walk(reset, cyc, 0, i)
            seq.append({**seq[-1], p: 1})
            seq += _walk(seq[-1], cyc, i, j)
            seq.append({**seq[-1], p: 0})
            seq += _walk(seq[-1], cyc, j, len(cyc) - 1)
            stims.append({"id": f"{d}:window:{i}{j}", "type": "constraint", "pin": d, "ref": c, "order": "after",
                          "phases": [{q: ph[q] for q in spec.inputs} for ph in seq + [{**seq[-1], c: 1},
                                                                                   {**seq[-1], c: 1, d: 1}]],
                          "pre": [[] for _ in range(len(seq) + 2)],
                          "c_phase": len(seq) + 1, "r_phase": len(seq),
                          "check": {"out": o, "value": pre_val, "stay": False},
                          "group": key, "table": "rise_constraint", "loaded": list(spec.outputs)})
    return stims, groups


def window_histories(cyc):
    """(i, j) of the window's discharge histories: the input raised in evaluate state i (the cycle's
    states after the window, state 0) and lowered in state j >= i."""
    ev = range(1, len(cyc))
    return [(i, j) for i in ev for j in ev if j >= i]


def _walk(state, cyc, a, b):
    """Phases walking the clock pins from cycle state a to b (a <= b) from state, one pin change
    each (state itself not included)."""
    out, cur = [], dict(state)
    for k in range(a + 1, b + 1):
        for q, v in cyc[k].items():
            if cur[q] != v:
                cur = {**cur, q: v}
                out.append(dict(cur))
    return out


def leakage_states(spec, max_full=8):
    """Steady input states of a clocked cell reached from reset (clock pins at a steady
    state of the cycle, network inputs raised one by one), with the output values the
    switch model gives (used as .nodeset for the keeper's bistable states) and the
    open-drain outputs that the precharge holds high.  Contention states are left out."""
    from itertools import product
    sm = SwitchModel(spec)
    cyc = clock_cycle(spec)
    ins = network_inputs(spec)
    od = sm.open_drain
    if len(ins) <= max_full:
        datas = [dict(zip(ins, v)) for v in product((0, 1), repeat=len(ins))]
    else:
        datas = [dict.fromkeys(ins, 0), dict.fromkeys(ins, 1)]
        datas += [{q: int(q == p) for q in ins} for p in ins]
        datas += [{q: int(q != p) for q in ins} for p in ins]
    reset = {**dict.fromkeys(ins, 0), **cyc[0]}
    if od:
        reset["~pre"] = list(od)
    out = []
    for k, cs in enumerate(cyc):
        if spec.clock_delayed and cs[spec.clock] != cs[spec.clock_delayed]:
            continue                      # CLKd follows CLK: (1,0) and (0,1) are transient
        seq, cur = walk_to([reset] + ([{q: v for q, v in reset.items() if q != "~pre"}] if od else []), cyc, k)
        for ds in datas:
            s2 = list(seq)
            c2 = dict(cur)
            for q in ins:
                if ds[q]:
                    c2 = {**c2, q: 1}
                    s2.append(dict(c2))
            res = sm.run(s2)[-1]
            if any(res.get(o) is None for o in spec.outputs) or res["~contention"]:
                continue
            state = {q: c2[q] for q in spec.inputs}
            pre = [o for o in od if res[o] == 1]
            out.append({"state": state, "pre": pre, "nodeset": {o: res[o] for o in spec.outputs}})
    return out
