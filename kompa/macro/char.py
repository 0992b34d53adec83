"""Characterization of the extracted kompa_macro<W> (parasitic C) at tt, ss and ff -> Liberty.

Per corner (kompa.tech.CORNERS), all on the extracted macro in ngspice:
  tables   for each input slew in SLEWS (20-80 %, a linear ramp of slew / 0.6) and output load in
           LOADS: one transient of 8 cycles (200 MHz) that holds every arc once:
             c0 A=0 B=1 | c1 A=0 B=0: CLK -> MATCH rise | c2 A<bit> rises: A -> MATCH fall, A -> PAR rise |
             c3 B<bit> rises: CLK -> MATCH rise | c4 SLEEP rises: SLEEP -> MATCH fall |
             c5 SLEEP falls (MATCH back at the CLK rise) | c6 A<bit> falls: A -> MATCH fall, A -> PAR fall
           delays 50 % -> 50 %, output transitions 20 % -> 80 %; on the first table point the input
           capacitance of A<bit>, B<bit>, CLK and SLEEP = charge drawn from the source over its edge / VDD.
  setup    pairs of cycles (mismatch, then B0 makes A == B at CLK rise - ts) for ts on a 100 ps grid:
           setup = the smallest ts from which on MATCH still rises at most 10 % later than with the
           inputs settled 2 ns early and reaches 90 % of VDD by the end of CLK high.
  hold     pairs of cycles (mismatch, then match from 2 ns before CLK): B0 leaves the match at
           CLK rise + th (100 ps grid): hold = the smallest th from which on MATCH completes its rise (90 % of VDD)
           first.  (A mismatch arriving later than that is the A/B -> MATCH fall arc, not a violation.)
  leakage  .op, 16 input states, CLK parked low, SLEEP high and SLEEP low (kompa/macro/sim.py).
Bit:      the tables are characterized on the slowest bit of A -> MATCH fall, found by a bit sweep (every bit's
           A -> MATCH fall and A -> PAR in one transient at tt, the check's table point; `worst_bit`).
Check: an independent bench (the same bit, a different history: the first cycle has every bit different)
at one table point per arc class must land within 10 % of the Liberty value, and the slowest bit of the
bit sweep (its own bench: every bit in turn, another stimulus) must land within 10 % of the Liberty value
of A -> MATCH fall, A -> PAR rise and fall (`check`, tt): the Liberty holds the worst case.
"""
import os

from kompa import tech
from kompa.bench.reduce import greatest, index_of_greatest
from kompa.errors import KompaError
from kompa.draw.layout import write_atomic
from kompa.macro.build import NAME, load, save, log
from kompa.macro import sim
from kompa.verify import ngspice

SLEWS = (0.05, 0.5)          # ns, 20-80 %
LOADS = (0.005, 0.02)        # pF
T = sim.T
T0 = sim.T0


def _ramp(t, v0, v1, slew):
    tr = slew * 1e-9 / 0.6
    return [(t - tr / 2, v0), (t + tr / 2, v1)]


def _src(name, node, pts):
    out, last = [], None
    for t, v in pts:
        if last is not None and t <= last:
            t = last + 1e-13
        out.append((t, v))
        last = t
    return f"V{name} {node} 0 PWL(" + " ".join(f"{t:.12g} {v:g}" for t, v in out) + ")"


def _deck(w, text, corner, slew, load, seq, extra_events=(), bit=0):
    """seq: per cycle (a, b, sleep); inputs of cycle k change at CLK rise k - 2 ns unless
    extra_events move one: [(t, pin, value)] applied after the cycle's own value."""
    lines, vdd, _ = sim._head(text, w, corner, load=f"{load * 1e-12:g}")
    ncy = len(seq)
    # CLK: rises at T0 + k T, falls at T0 + k T + T/2
    pts = [(0.0, 0.0)]
    for k in range(ncy + 1):
        tr = T0 + k * T
        pts += _ramp(tr, 0, vdd, slew) + _ramp(tr + T / 2, vdd, 0, slew)
    lines.append(_src("clk", "CLK", pts))
    events = {}
    for k, (a, b, s) in enumerate(seq):
        t = T0 + k * T - 2e-9
        for i in range(w):
            events.setdefault(f"A[{i}]", []).append((t, (a >> i) & 1))
            events.setdefault(f"B[{i}]", []).append((t, (b >> i) & 1))
        events.setdefault("SLEEP", []).append((t, s))
    for t, pin, v in extra_events:
        events[pin].append((t, v))
    for pin, evs in events.items():
        evs.sort(key=lambda e: e[0])
        cur = evs[0][1]
        p = [(0.0, cur * vdd)]
        for t, v in evs[1:]:
            if v != cur:
                p += _ramp(t, cur * vdd, v * vdd, slew)
                cur = v
        lines.append(_src(sim._node(pin), sim._node(pin), p))
    tstop = T0 + ncy * T
    probes = "v(MATCH) v(PAR) v(CLK) v(SLEEP) " + f"v(A_{bit}) v(B_{bit}) " + \
        f"i(VA_{bit}) i(VB_{bit}) i(Vclk) i(VSLEEP)"
    lines += [".control", "set wr_singlescale", f"tran 50p {tstop:.6g}",
              f"wrdata wave.txt {probes}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", vdd, tstop


COLS = ["MATCH", "PAR", "CLK", "SLEEP", "A", "B", "IA", "IB", "ICLK", "ISLEEP"]


def _run(deck, what):
    return _run_cols(deck, what, COLS)


def _run_cols(deck, what, cols):
    _, data = ngspice.run(deck, what, ["wave.txt"])
    return sim._read(data["wave.txt"], cols)


def _cross(ts, vs, level, t0, t1, rising):
    return sim._cross(ts, vs, level, t0, t1, rising)


WIN_PAR = 9.8e-9   # A -> PAR: A does not change again for two cycles (the 32-bit one at ss takes ~5 ns)


def _delay(ts, wv, inp, out, t_ev, vdd, in_rise, out_rise, win=4.8e-9):
    ti = _cross(ts, wv[inp], vdd / 2, t_ev - 1.5e-9, t_ev + 1.5e-9, in_rise)
    to = _cross(ts, wv[out], vdd / 2, ti if ti else t_ev, t_ev + win, out_rise) if ti else None
    if ti is None or to is None:
        return None, None
    a = _cross(ts, wv[out], (0.2 if out_rise else 0.8) * vdd, ti - 0.5e-9, to, out_rise)
    b = _cross(ts, wv[out], (0.8 if out_rise else 0.2) * vdd, to - 1e-12, t_ev + win + 2e-9, out_rise)
    tr = (b - a) if (a is not None and b is not None) else None
    return (to - ti) * 1e9, (tr * 1e9 if tr else None)


def _charge(ts, i, t0, t1):
    q = 0.0
    for k in range(1, len(ts)):
        if t0 <= ts[k] <= t1:
            q += (i[k] + i[k - 1]) / 2 * (ts[k] - ts[k - 1])
    return abs(q)


TABLE_SEQ = lambda w: [(0, 1, 0), (0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1), (1, 1, 0), (0, 1, 0), (0, 1, 0)]


def bit_sweep(w, text, corner="tt_025C_1v80", slew=SLEWS[1], load=LOADS[1]):
    """A -> MATCH fall and A -> PAR rise/fall of every bit in one transient: per bit i four cycles
    (0,0) | A_i rises (A -> MATCH fall, A -> PAR rise) | B_i rises | A_i falls (A -> MATCH fall, A -> PAR fall).
    Returns {arc: [delay of bit 0 .. W-1]} and the slowest bit of A -> MATCH fall."""
    seq = []
    for i in range(w):
        seq += [(0, 0, 0), (1 << i, 0, 0), (1 << i, 1 << i, 0), (0, 1 << i, 0)]
    deck, vdd, _ = _deck(w, text, corner, slew, load, seq)
    probes = "v(MATCH) v(PAR) " + " ".join(f"v(A_{i})" for i in range(w))
    deck = "\n".join((f"wrdata wave.txt {probes}" if l.startswith("wrdata ") else l)
                      for l in deck.split("\n"))
    ts, wv = _run_cols(deck, f"{NAME(w)} bit sweep {corner} {slew}/{load}",
                       ["MATCH", "PAR"] + [f"A{i}" for i in range(w)])
    inp = lambda k: T0 + k * T - 2e-9
    edges = []
    for i in range(w):
        v = dict(wv, A=wv[f"A{i}"])
        k = 4 * i
        m1, _ = _delay(ts, v, "A", "MATCH", inp(k + 1), vdd, True, False)
        m2, _ = _delay(ts, v, "A", "MATCH", inp(k + 3), vdd, False, False)
        pr, _ = _delay(ts, v, "A", "PAR", inp(k + 1), vdd, True, True, WIN_PAR)
        pf, _ = _delay(ts, v, "A", "PAR", inp(k + 3), vdd, False, False, WIN_PAR)
        if None in (m1, m2, pr, pf):
            raise KompaError(f"{NAME(w)} bit sweep {corner}: bit {i}: MATCH/PAR did not switch where expected")
        edges.append((m1, m2, pr, pf))
    out, worst = sweep_reduce(edges)
    return {"corner": corner, "slew": slew, "load": load, "delays_ns": out, "worst_bit": worst}


def sweep_reduce(edges):
    """Per bit (A -> MATCH fall as A rises, as A falls, A -> PAR rise, A -> PAR fall) ->
    ({arc: [delay of bit 0 .. W-1]}, the slowest bit of A -> MATCH fall): a bit's A -> MATCH fall is
    the slower of its two edges."""
    out = {"a_match_fall": [], "a_par_rise": [], "a_par_fall": []}
    for m1, m2, pr, pf in edges:
        out["a_match_fall"].append(greatest((m1, m2)))
        out["a_par_rise"].append(pr)
        out["a_par_fall"].append(pf)
    return out, index_of_greatest(out["a_match_fall"])


def worst_bit(w, text=None):
    """The slowest bit of A -> MATCH fall (bit sweep at tt, the check's table point), cached in
    build/macro/<name>.bitsweep.json; the Liberty tables are characterized on that bit."""
    r = load(w, "bitsweep")
    if not r or not os.path.exists(sim._pex(w)) or r.get("pex_mtime") != os.path.getmtime(sim._pex(w)):
        log(f"{NAME(w)} bit sweep: A -> MATCH fall and A -> PAR of each of {w} bits ({4 * w} cycles) ...")
        r = bit_sweep(w, text or open(sim._pex(w)).read())
        r["pex_mtime"] = os.path.getmtime(sim._pex(w))
        save(w, "bitsweep", r)
        d = r["delays_ns"]["a_match_fall"]
        log(f"{NAME(w)} bit sweep: A -> MATCH fall {min(d):.4f} .. {max(d):.4f} ns, slowest bit {r['worst_bit']}")
    return r["worst_bit"]


def table_point(w, text, corner, slew, load, bit=0, seq=None):
    seq = seq or [(a << bit, b << bit, s) for a, b, s in TABLE_SEQ(w)]
    deck, vdd, _ = _deck(w, text, corner, slew, load, seq, bit=bit)
    ts, wv = _run(deck, f"{NAME(w)} char {corner} {slew}/{load}")
    clk = lambda k: T0 + k * T
    inp = lambda k: T0 + k * T - 2e-9
    r = {}
    r["clk_match_rise"] = [_delay(ts, wv, "CLK", "MATCH", clk(k), vdd, True, True) for k in (1, 3)]
    r["a_match_fall"] = [_delay(ts, wv, "A", "MATCH", inp(k), vdd, k == 2, False) for k in (2, 6)]
    r["a_par_rise"] = [_delay(ts, wv, "A", "PAR", inp(2), vdd, True, True, WIN_PAR)]
    r["a_par_fall"] = [_delay(ts, wv, "A", "PAR", inp(6), vdd, False, False, WIN_PAR)]
    r["sleep_match_fall"] = [_delay(ts, wv, "SLEEP", "MATCH", inp(4), vdd, True, False)]
    out = arcs_worst(r, f"{NAME(w)} char {corner} slew {slew} load {load}")
    caps = {"A": _charge(ts, wv["IA"], inp(2) - 0.1e-9, inp(2) + 1.5e-9) / vdd,
            "B": _charge(ts, wv["IB"], inp(3) - 0.1e-9, inp(3) + 1.5e-9) / vdd,
            "CLK": _charge(ts, wv["ICLK"], clk(1) - 0.1e-9, clk(1) + 1.5e-9) / vdd,
            "SLEEP": _charge(ts, wv["ISLEEP"], inp(4) - 0.1e-9, inp(4) + 1.5e-9) / vdd}
    out["cap_pf"] = {k: v * 1e12 for k, v in caps.items()}
    return out


def arcs_worst(r, what):
    """{arc: [(delay, transition) of each edge]} -> {arc: {"delay": the slowest edge's, "transition": the
    slowest transition}} (the Liberty's value of a table point); an edge not seen fails naming `what`."""
    out = {}
    for k, v in r.items():
        ds = [d for d, _ in v if d is not None]
        trs = [t for _, t in v if t is not None]
        if len(ds) != len(v) or len(trs) != len(v):
            raise KompaError(f"{what}: arc {k} not seen (MATCH/PAR did not switch where expected)")
        out[k] = {"delay": greatest(ds), "transition": greatest(trs)}
    return out


SETUP_TS = [round(0.30 - 0.10 * k, 2) for k in range(8)]   # ns before the CLK rise (negative: after)
HOLD_TH = [round(0.10 * k, 2) for k in range(10)]          # ns after the CLK rise


def setup_hold(w, text, corner, nominal_ns, slew=SLEWS[0], load=LOADS[0]):
    vdd = tech.CORNERS[corner][2]
    # setup: cycle 2k mismatch (B0 = 1), cycle 2k+1: B0 falls at CLK - ts
    seq, ev = [], []
    for k, tsu in enumerate(SETUP_TS):
        seq += [(0, 1, 0), (0, 1, 0)]
        ev.append((T0 + (2 * k + 1) * T - tsu * 1e-9, "B[0]", 0))
        ev.append((T0 + (2 * k + 2) * T - 2e-9, "B[0]", 1))
    deck, vdd, _ = _deck(w, text, corner, slew, load, seq, ev)
    ts, wv = _run(deck, f"{NAME(w)} setup {corner}")
    ok = []
    for k, tsu in enumerate(SETUP_TS):
        tr = T0 + (2 * k + 1) * T
        tc = _cross(ts, wv["CLK"], vdd / 2, tr - 0.5e-9, tr + 0.5e-9, True)
        tm = _cross(ts, wv["MATCH"], vdd / 2, tr - 1e-9, tr + T / 2, True)
        end = sim._at(ts, wv["MATCH"], tr + T / 2 - 0.1e-9)
        ok.append(tm is not None and tc is not None and (tm - tc) * 1e9 <= 1.1 * nominal_ns and end >= 0.9 * vdd)
    setup = None
    for k in range(len(SETUP_TS)):
        if all(ok[:k + 1]):
            setup = SETUP_TS[k]
    if not ok[0]:
        raise KompaError(f"{NAME(w)} setup {corner}: fails even with {SETUP_TS[0]} ns; widen SETUP_TS")
    # hold: cycle 2k mismatch, cycle 2k+1 match from 2 ns before CLK, B0 back to 1 at CLK + th
    seq, ev = [], []
    for k, th in enumerate(HOLD_TH):
        seq += [(0, 1, 0), (0, 0, 0)]
        ev.append((T0 + (2 * k + 1) * T + th * 1e-9 + 1e-12, "B[0]", 1))
    deck, vdd, _ = _deck(w, text, corner, slew, load, seq, ev)
    ts, wv = _run(deck, f"{NAME(w)} hold {corner}")
    okh = []
    for k, th in enumerate(HOLD_TH):
        tr = T0 + (2 * k + 1) * T
        okh.append(hold_completes(ts, wv["MATCH"], tr, tr + T / 2, vdd))
    hold = None
    for k in range(len(HOLD_TH) - 1, -1, -1):
        if all(okh[k:]):
            hold = HOLD_TH[k]
    if not okh[-1]:
        raise KompaError(f"{NAME(w)} hold {corner}: MATCH never completes within {HOLD_TH[-1]} ns")
    return {"setup_ns": setup, "hold_ns": hold, "setup_pass": ok, "hold_pass": okh}


def hold_completes(ts, match, t0, t1, vdd):
    """MATCH reaches 90 % of VDD between t0 and t1 (its highest sample there; no sample: it does not)."""
    vals = [v for t, v in zip(ts, match) if t0 <= t <= t1]
    return bool(vals) and greatest(vals) >= 0.9 * vdd


def run(w, corners=None):
    text = open(sim._pex(w)).read()
    corners = corners or list(tech.CORNERS)
    res = load(w, "char") or {}
    bit = worst_bit(w, text)
    n = len(corners) * (len(SLEWS) * len(LOADS) + 4)
    k = 0
    for corner in corners:
        c = {"table": {}, "bit": bit}
        for s in SLEWS:
            for l in LOADS:
                k += 1
                log(f"[{k}/{n}] {NAME(w)} char {corner}: slew {s} ns, load {l} pF")
                c["table"][f"{s}/{l}"] = table_point(w, text, corner, s, l, bit=bit)
        nominal = c["table"][f"{SLEWS[0]}/{LOADS[0]}"]["clk_match_rise"]["delay"]
        k += 2
        log(f"[{k}/{n}] {NAME(w)} char {corner}: setup and hold")
        c.update(setup_hold(w, text, corner, nominal))
        k += 2
        log(f"[{k}/{n}] {NAME(w)} char {corner}: leakage, SLEEP high and low")
        c.update(leakage(w, corner))
        res = load(w, "char") or {}          # another process may have written other corners meanwhile
        res[corner] = c
        save(w, "char", res)
    res = load(w, "char")
    paths = write_liberty(w, {c: v for c, v in res.items() if c in corners})
    log(f"{NAME(w)}: " + ", ".join(paths))
    return {"ok": True}


def leakage(w, corner):
    """Mean leakage over the 16 leakage states with SLEEP high, and with SLEEP low and CLK parked low
    (awake and parked: a matched state keeps its dynamic node high through the keeper, steered
    there with .nodeset; a mismatched one has it pulled low).  Every dynamic node must end within
    10 % of the rail it was steered to."""
    states = sim.leakage_states(w)
    r1 = sim.run_sleep(w, corner, states, sleep=1)
    vdd = tech.CORNERS[corner][2]
    vals = []
    for match in (True, False):
        st = [s for s in states if (s[0] == s[1]) == match]
        if not st:
            continue
        r = sim.run_sleep(w, corner, st, sleep=0, dn=1 if match else 0)
        if r["worst_from_rail_V"] > 0.1 * vdd:
            raise KompaError(f"{NAME(w)} leakage {corner}, SLEEP low: a dynamic node sits "
                             f"{r['worst_from_rail_V']:.3f} V from its rail")
        vals += r["leakage_W"]
    return {"leakage_sleep1_pW": r1["leakage_W_mean"] * 1e12,
            "leakage_sleep0_pW": sum(vals) / len(vals) * 1e12}


def releak(w):
    """Only the leakage entries of an existing characterization, and the Liberty again."""
    res = load_char(w)
    for corner in res:
        res[corner].update(leakage(w, corner))
        log(f"{NAME(w)} leakage {corner}: SLEEP high {res[corner]['leakage_sleep1_pW']:.1f} pW, "
            f"low {res[corner]['leakage_sleep0_pW']:.1f} pW")
    save(w, "char", res)
    write_liberty(w, res)
    return {"ok": True}


def check(w, corner="tt_025C_1v80", slew=SLEWS[1], load=LOADS[1]):
    """Independent re-simulation of the characterized arcs: the bit the tables were characterized on
    (the slowest one of A -> MATCH fall), a different history (the first cycle has every bit different),
    one table point: every arc class within 10 % of the Liberty value.  And the Liberty holds the worst
    case: the slowest bit of the bit sweep within 10 % of the Liberty's A -> MATCH fall and A -> PAR."""
    res = load_char(w)
    text = open(sim._pex(w)).read()
    b = res[corner].get("bit")
    if b is None:
        raise KompaError(f"{NAME(w)} check: the {corner} Liberty does not say which bit it was characterized on "
                         f"(characterized before the bit sweep; make macro-char WIDTH={w})")
    seq = [((1 << w) - 1, 0, 0)] + [(a << b, bb << b, s) for a, bb, s in TABLE_SEQ(w)[1:]]   # all bits differ first
    got = table_point(w, text, corner, slew, load, bit=b, seq=seq)
    ref = res[corner]["table"][f"{slew}/{load}"]
    rows, ok = [], True
    for arc in ("clk_match_rise", "a_match_fall", "a_par_rise", "a_par_fall", "sleep_match_fall"):
        d = abs(got[arc]["delay"] - ref[arc]["delay"]) / ref[arc]["delay"]
        ok &= d <= 0.10
        rows.append({"arc": arc, "bit": b, "liberty_ns": ref[arc]["delay"], "resim_ns": got[arc]["delay"], "rel": d})
        log(f"{NAME(w)} check {arc} (bit {b}): Liberty {ref[arc]['delay']:.4f} ns, re-simulated {got[arc]['delay']:.4f} ns "
            f"({100 * d:.1f} %) {'ok' if d <= 0.10 else 'FAIL'}")
    from kompa.macro.build import load as load_json
    sw = load_json(w, "bitsweep") or {}
    if (sw.get("corner"), sw.get("slew"), sw.get("load")) != (corner, slew, load):
        raise KompaError(f"{NAME(w)} check: no bit sweep at {corner} {slew}/{load} (make macro-char WIDTH={w})")
    worst = slowest_bits(sw["delays_ns"], ref)
    for x in worst:
        ok &= abs(x["over"]) <= 0.10
        log(f"{NAME(w)} check {x['arc']}: slowest bit {x['slowest_bit']} {x['sweep_ns']:.4f} ns vs Liberty "
            f"{x['liberty_ns']:.4f} ns ({100 * x['over']:+.1f} %) {'ok' if abs(x['over']) <= 0.10 else 'FAIL'}")
    out = {"ok": ok, "corner": corner, "slew": slew, "load": load, "bit": b, "rows": rows, "worst": worst}
    save(w, "charcheck", out)
    return out


def slowest_bits(delays_ns, ref):
    """Per arc of a bit sweep ({arc: [delay of each bit]}) its slowest bit against the Liberty's table
    point ref ({arc: {"delay": ...}}): [{arc, slowest_bit, sweep_ns, liberty_ns, over}]."""
    out = []
    for arc, d in delays_ns.items():
        i = index_of_greatest(d)
        over = (d[i] - ref[arc]["delay"]) / ref[arc]["delay"]
        out.append({"arc": arc, "slowest_bit": i, "sweep_ns": d[i], "liberty_ns": ref[arc]["delay"], "over": over})
    return out


def load_char(w):
    res = load(w, "char")
    if not res:
        raise KompaError(f"{NAME(w)}: not characterized yet (make macro-char)")
    return res


def write_liberty(w, res):
    from kompa.macro import views
    b = load(w, "build")
    out = []
    for corner, c in res.items():
        p = os.path.join("lib", f"{NAME(w)}__{corner}.lib")
        write_atomic(p, views.liberty(w, corner, c, b["area"], NAME(w), SLEWS, LOADS))
        out.append(p)
    return out


def write_verilog(w):
    from kompa.macro import views
    ch = load(w, "char") or {}
    p = os.path.join("lib", f"{NAME(w)}.v")
    write_atomic(p, views.verilog(w, ch.get("tt_025C_1v80"), SLEWS, LOADS))
    return p
