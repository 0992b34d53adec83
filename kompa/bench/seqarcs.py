"""Delay tables of the sequential cells on the bench of kompa.bench.seqchar (the same cells, ours and
the kit's twins; the same Bench sessions, thresholds and units): clock-to-output, clear / preset, the
latch's GATE and D arcs and the clock gate's CLK -> GCLK, each with the internal energy of the output
edge.

Stimuli.  Each table point (related slew x load; the load on every output, the library's convention)
is one transient per side-input state that leaves the arc sensitized (side_states: clear / preset
with CLK = 0 or 1 and D = 0 or 1; the clock gate's GCLK fall with GATE = 0 or 1 while CLK is high;
the other arcs have none: the edge fixes D, DE, the asynchronous pins).  A preamble stores the bit
the arc starts from, then the arc's edges come one after the other (steps): an edge starts GAP ns
after the end of the ramp before it when it is measured or follows a measured one, PRE_GAP ns after
it otherwise; slews are 20-80 % of linear ramps, OTHER_SLEW on the edges that only set up a state.
The times follow from the ramps, so any slew can be driven (the kit's tables go to 5 ns).

Energy window (the definition the Liberty header states: kompa.char.conventions.seq_energy): from the
start of the related pin's ramp, when every other input has been quiet for GAP ns and every output
is within SETTLE_BAND (1 %) of a rail, to the start of the next edge, GAP ns after the ramp's end and
at least SETTLED_FOR ns after every output has come within SETTLE_BAND of its rail for good (the
cell's inner nodes go on drawing current for a few hundred ps after its outputs have settled: a
window ending at the outputs' settling missed up to 30 % of an edge's energy).  Internal energy = the
energy drawn from VPWR and VPB over the window, minus what the loads of the outputs that rise in it
took from the supply (C_L * VDD times the output's rise over the window: C_L * VDD^2 once settled),
minus the leakage over it (the same difference over its last LEAK_AVG ns, scaled to its length; a
few pW in our cells: 1e-7 pJ).  A transient whose outputs do not settle that early, or whose edge
does not start quiet, is run again with GAP doubled (TRIES times, then an error naming the cell, arc
and point).

A table entry is the worst over the side-input states (worst_over_states): the largest delay and
transition, the energy of the largest magnitude."""
from kompa.bench.seqchar import (OTHER_SLEW, SLEW_FRACTION, TABLE_SLEWS, Inst, _own_bench, cross, energy,
                                 idle, value_at)
from kompa.bench.reduce import greatest, greatest_abs
from kompa.errors import KompaError

GAP = 4.0              # ns between a ramp's end and the next ramp's start around a measured edge
PRE_GAP = 1.0          # ns between the preamble's edges (and an edge after an unmeasured one)
TRIES = 3              # GAP, 2 GAP, 4 GAP
SETTLE_BAND = 0.01     # of VDD: an output this close to a rail has settled
SETTLED_FOR = 1.0      # ns: every output settled at least this long before the window ends
LEAK_AVG = 0.5         # ns: the window's last stretch, whose energy (loads' charge off) is leakage
T_START = 0.5          # ns, the first edge's start
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def side_states(cell, name):
    """[{pin: value}] of the side inputs that leave arc `name` sensitized ([{}]: none free)."""
    s = cell.seq
    if name in ("clear", "preset"):
        return [{s["clock"]: c, s["data"]: d} for c in (0, 1) for d in (0, 1)]
    if name == "clk" and s["type"] == "icg":
        return [{s["enable"]: g} for g in (1, 0)]          # GATE while CLK is high: the fall's side input
    return [{}]


def steps_of(cell, name, state):
    """(initial input values, [(pin, value, slew or None for the related slew, measured edges
    {output: 'rise' / 'fall'} or None)]) of arc `name` in side state `state`."""
    s = cell.seq
    init = idle(cell)
    outs = [s["out"]] if s["type"] == "icg" else [s["q"]] + ([s["qn"]] if s.get("qn") else [])

    def edges(qv):
        """The measured edges when the stored bit becomes qv (Q_N opposite)."""
        e = {s["q"]: "rise" if qv else "fall"}
        if s.get("qn"):
            e[s["qn"]] = "fall" if qv else "rise"
        return e
    O = OTHER_SLEW
    if name in ("clk", "gate") and s["type"] in ("ff", "latch"):
        c = s["clock"] if s["type"] == "ff" else s["enable"]
        d = s["data"]
        init[d] = 0
        st = [(c, 1, O, None), (c, 0, O, None),                      # stores 0
              (d, 1, O, None), (c, 1, None, edges(1)),               # the edge stores 1
              (c, 0, None, None), (d, 0, O, None), (c, 1, None, edges(0))]
    elif name in ("clear", "preset"):
        a, clk, d = s[name], s["clock"], s["data"]
        val = 0 if name == "clear" else 1                            # the bit the pin forces
        init[d] = 1 - val
        st = [(clk, 1, O, None), (clk, 0, O, None)]                  # stores !val
        if state[clk]:
            st.append((clk, 1, O, None))
        if state[d] != 1 - val:
            st.append((d, state[d], O, None))
        st.append((a, 0, None, edges(val)))
    elif name == "d":                                                # the latch's D -> Q, GATE high
        g, d = s["enable"], s["data"]
        init[g], init[d] = 1, 0
        st = [(d, 1, None, edges(1)), (d, 0, None, edges(0))]
    elif name == "clk" and s["type"] == "icg":
        clk, g, o = s["clock"], s["enable"], s["out"]
        init[g], init[clk] = 0, 0
        st = [(g, 1, O, None), (clk, 1, None, {o: "rise"})]
        if not state[g]:
            st.append((g, 0, O, None))
        st.append((clk, 0, None, {o: "fall"}))
    else:
        raise KompaError(f"{cell.name}: no delay arc '{name}'")
    missing = {o for x in st if x[3] for o in x[3]} - set(outs)
    if missing:
        raise KompaError(f"{cell.name}: arc {name} measures unknown outputs {sorted(missing)}")
    return init, st


def place(cell, init, steps, slew, gap, load):
    """(Inst, [(t50, ramp start, ramp end, next ramp start or None, {output: edge})] of the measured
    steps, transient end): the steps laid out one after the other (module docstring)."""
    it = Inst(cell, init, load)
    t, out, prev_measured = T_START, [], False
    for k, (pin, v, sl, meas) in enumerate(steps):
        sl = slew if sl is None else sl
        ramp = sl / SLEW_FRACTION
        if k:
            t += gap if (meas or prev_measured) else PRE_GAP
        start, t50, end = t, t + ramp / 2, t + ramp
        it.at(t50, pin, v, sl)
        if out and out[-1][3] is None:
            out[-1] = out[-1][:3] + (start,) + out[-1][4:]
        if meas:
            out.append((t50, start, end, None, meas))
        t, prev_measured = end, bool(meas)
    tend = t + gap
    if out[-1][3] is None:
        out[-1] = out[-1][:3] + (tend,) + out[-1][4:]
    return it, out, tend


def _rail(v, vdd):
    """0 or 1: the rail v is within SETTLE_BAND of, or None."""
    if abs(v) <= SETTLE_BAND * vdd:
        return 0
    if abs(v - vdd) <= SETTLE_BAND * vdd:
        return 1
    return None


def settle_time(ts, vs, t0, t1, vdd):
    """The time from which vs stays within SETTLE_BAND of the rail it ends [t0, t1] at (None: it
    ends [t0, t1] at no rail).  t0 when it is there all along."""
    r = _rail(value_at(ts, vs, t1), vdd)
    if r is None:
        return None
    lim = SETTLE_BAND * vdd
    last = t0
    prev_t, prev_v = t0, value_at(ts, vs, t0)
    for t, v in zip(ts, vs):
        if t <= t0:
            continue
        if t > t1:
            break
        if abs(v - r * vdd) > lim:
            last = t
        elif abs(prev_v - r * vdd) > lim:        # came back into the band between prev_t and t
            a, b = abs(prev_v - r * vdd) - lim, abs(v - r * vdd) - lim
            last = prev_t + (t - prev_t) * a / (a - b) if a != b else t
        prev_t, prev_v = t, v
    return last


def window(ts, w, outs, start, nxt, vdd):
    """{output: (rail at the start, rail at the end)} of a measured edge whose ramp starts at start
    and whose window ends at nxt (the next ramp's start); None when an output is off its rails at
    the start or has not settled SETTLED_FOR ns before nxt (the transient is run again, longer)."""
    rails = {}
    for o in outs:
        v = w[f"v({o}_0)"]
        r0 = _rail(value_at(ts, v, start), vdd)
        t_set = settle_time(ts, v, start, nxt, vdd)
        if r0 is None or t_set is None or t_set > nxt - SETTLED_FOR:
            return None
        rails[o] = (r0, _rail(value_at(ts, v, nxt), vdd))
    return rails


def _charge(ts, w, vdd, t0, t1, rails, load):
    """pJ the loads of the outputs that rise (rails (0, 1)) took from the supply over [t0, t1]."""
    e = 0.0
    for o, (r0, r1) in rails.items():
        if (r0, r1) == (0, 1):
            v = w[f"v({o}_0)"]
            e += load * vdd * (value_at(ts, v, t1) - value_at(ts, v, t0))
    return e


def internal_energy(ts, w, vdd, t0, t1, rails, load):
    """pJ: the supply's energy over [t0, t1], minus what the loads of the outputs that rise took from
    it (load * VDD * their rise: load * VDD^2 once settled), minus the leakage over [t0, t1]: the
    same difference over its last LEAK_AVG ns (a load still creeping to VDD draws its charge then,
    which is not leakage) times its length / LEAK_AVG."""
    i = w["i(Vp0)"]
    e = energy(ts, i, vdd, t0, t1) - _charge(ts, w, vdd, t0, t1, rails, load)
    tl = t1 - LEAK_AVG
    leak = energy(ts, i, vdd, tl, t1) - _charge(ts, w, vdd, tl, t1, rails, load)
    return e - leak * (t1 - t0) / LEAK_AVG


def measure_point(b, cell, corner, name, state, slew, load):
    """{output: {edge: (delay ns, transition ns, energy pJ)}} of one point of arc `name` in side state
    `state` on the bench b (module docstring)."""
    vdd = b.vdd
    init, steps = steps_of(cell, name, state)
    outs = list(cell.outputs)
    gap = GAP
    for _ in range(TRIES):
        it, meas, tend = place(cell, init, steps, slew, gap, load)
        ts, w = b.tran(it, tend, f"delay {name} {state or ''} slew {slew} load {load}")
        res, ok = {}, True
        for t50, start, end, nxt, edges in meas:
            rails = window(ts, w, outs, start, nxt, vdd)
            if rails is None:
                ok = False
                break
            e = internal_energy(ts, w, vdd, start, nxt, rails, load)
            for o, edge in edges.items():
                up = edge == "rise"
                q = w[f"v({o}_0)"]
                if rails[o] != ((0, 1) if up else (1, 0)):
                    raise KompaError(f"{cell.name} {corner}: {name} -> {o} {edge} did not switch "
                                     f"(slew {slew} ns, load {load} pF, {state or 'no side input'})")
                t_mid = cross(ts, q, vdd / 2, start, up)
                a = cross(ts, q, (0.2 if up else 0.8) * vdd, start, up)
                bb = cross(ts, q, (0.8 if up else 0.2) * vdd, a, up)
                res.setdefault(o, {})[edge] = (round(t_mid - t50, 6), round(bb - a, 6), round(e, 7))
        if ok:
            return res
        gap *= 2
    raise KompaError(f"{cell.name} {corner}: {name} arc: the outputs do not settle within "
                     f"{gap / 2:g} ns of the edge (slew {slew} ns, load {load} pF, {state or 'no side input'})")


def worst_over_states(per_state):
    """One table set from {state label: {kind: [[...]]}}: the largest delay and transition, the
    energy of the largest magnitude, point by point (module docstring)."""
    tabs = list(per_state.values())
    out = {}
    for kind in tabs[0]:
        rows = []
        for i, row in enumerate(tabs[0][kind]):
            r = []
            for j in range(len(row)):
                vals = [t[kind][i][j] for t in tabs]
                r.append(greatest_abs(vals) if kind.endswith("_power") else greatest(vals))
            rows.append(r)
        out[kind] = rows
    return out


def state_label(state):
    return ",".join(f"{p}={v}" for p, v in sorted(state.items())) or "-"


def delay_table(cell, corner, arc, loads, slews=None, bench=None, by_state=None):
    """{cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power}: lists
    (related slew x load) of arc (seqchar.delay_arcs) at output arc[2], the worst over the side
    states; an edge the arc does not have is absent.  by_state: a dict to receive each state's
    tables (its label -> tables) when there is more than one state."""
    name, rel, out = arc[0], arc[1], arc[2]
    slews = slews or TABLE_SLEWS
    states = side_states(cell, name)
    per = {}
    with _own_bench(cell, corner, bench) as b:
        for st in states:
            tabs = {k: [[None] * len(loads) for _ in slews] for k in KINDS}
            for i, sl in enumerate(slews):
                for j, c in enumerate(loads):
                    for edge, (d, tr, e) in measure_point(b, cell, corner, name, st, sl, c).get(out, {}).items():
                        tabs[f"cell_{edge}"][i][j] = d
                        tabs[f"{edge}_transition"][i][j] = tr
                        tabs[f"{edge}_power"][i][j] = e
            per[state_label(st)] = {k: v for k, v in tabs.items() if v[0][0] is not None}
    if by_state is not None and len(per) > 1:
        by_state.update(per)
    return worst_over_states(per)
