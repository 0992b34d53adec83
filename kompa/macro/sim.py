"""ngspice benches on the extracted kompa_macro<W> (parasitic C): vectors, glitch, sleep, leakage.

vectors  every cycle of tests/cases/kompa_macro<W>.vec at 200 MHz (50% duty, 10 ps edges); inputs change
         2 ns before CLK rises; MATCH and PAR are read at the end of CLK high (t_rise + 2.4 ns)
         against the expected columns; also CLK->MATCH delay (rising MATCH), A->PAR delay and
         the energy per cycle from VPWR.  `--first N` runs the first N cycles only (the test's sample).
glitch   inputs held >= 20 cycles in a match state, a mismatch state and a second match state;
         MATCH must stay within 10% of its rail through each hold (after the first cycle).
sleep    SLEEP = 1, CLK parked low: .op over 64 input states; every dynamic node (the node of each
         dor8_cp / dor16_cp, found as the drain of its A0 pull-down) within 10% of a rail; leakage per state.
leakage  macro sleep leakage (mean over 16 input states) at tt, ss and ff.
"""
import os
import random

from kompa import tech
from kompa.bench.reduce import greatest, least, rail_distance
from kompa.errors import KompaError
from kompa.macro.build import NAME, OUTPUTS, path, save, log, step_pex
from kompa.macro.vectors import read_vectors, golden
from kompa.verify import ngspice

T = 5e-9
EDGE = 10e-12
T0 = 1e-9
LOAD = 10e-15


def _pex(w):
    p = path(w, ".pex.spice")
    if not os.path.exists(p) or os.path.getmtime(p) < os.path.getmtime(path(w, ".gds")):
        step_pex(w)
    return p


def _node(n):
    return n.replace("[", "_").replace("]", "")


def _dynamic_nodes(text, w):
    """Hierarchical names of the dynamic node of every dor8_cp / dor16_cp: the drain/source (not VGND) of the
    nfet whose gate is A0 inside the dor16_cp subckt, reached through the top instance."""
    subs = _subckts(text)
    cp = "kompa__dor8_cp" if w == 8 else "kompa__dor16_cp"
    if cp not in subs:
        raise KompaError(f"extracted macro has no {cp} subckt")
    dn = None
    for t in subs[cp]["lines"]:
        if t[0][0] in "Xx" and len(t) > 5 and "nfet" in t[5] and t[2] == "A0":
            dn = t[3] if t[1] == "VGND" else t[1]
    if dn is None:
        raise KompaError(f"no A0 pull-down found in {cp}")
    out = []
    top_ports = set(subs[NAME(w)]["ports"])
    for t in subs[NAME(w)]["lines"]:
        if t[0][0] in "Xx" and t[-1] == cp:
            ports = subs[cp]["ports"]
            if dn in ports:                      # exported (parasitic C in the parent): the parent's net
                net = t[1 + ports.index(dn)]
                out.append(net if net in top_ports else f"x1.{net}")
            else:
                out.append(f"x1.{t[0]}.{dn}")
    if len(out) != max(1, w // 16):
        raise KompaError(f"{len(out)} {cp} instances in the extracted macro, expected {max(1, w // 16)}")
    return [n.lower() for n in out]


def _subckts(text):
    subs, cur, joined = {}, None, []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        t = line.split()
        if not t:
            continue
        if t[0].lower() == ".subckt":
            cur = t[1]
            subs[cur] = {"ports": t[2:], "lines": []}
        elif t[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur]["lines"].append(t)
    return subs


def _gate_nets(text, w):
    """ngspice names of every net of the extracted macro that drives a cell input (a gate),
    and the two outputs: the static nodes of the sleep check.  An instance of a subckt of the netlist
    that is not a library cell fails (its input nets would leave the check unseen)."""
    from kompa import cells
    subs = _subckts(text)
    top = subs[NAME(w)]
    top_ports = {p: _node(p).lower() for p in top["ports"]}
    out = {"match", "par"}
    for t in top["lines"]:
        if t[0][0] not in "Xx" or t[-1] not in subs:
            continue
        try:
            spec = cells.get(t[-1])
        except KompaError:
            raise KompaError(f"{NAME(w)} sleep bench: instance {t[0]} is a {t[-1]}, not a library cell: "
                             f"the static nodes it reads are not known") from None
        ports = subs[t[-1]]["ports"]
        for pin in spec.inputs:
            if pin in ports:
                net = t[1 + ports.index(pin)]
                out.add(top_ports.get(net, f"x1.{net}".lower()))
    return sorted(out)


def _head(text, w, corner="tt_025C_1v80", load=LOAD):
    section, temp, vdd = tech.CORNERS[corner]
    ports = ngspice.subckt_ports(text, NAME(w))
    lines = [f"* {NAME(w)} bench", ngspice.models(section), text, f".temp {temp}", ".option method=gear",
             f"Vvpwr VPWR 0 {vdd}", "Vvgnd VGND 0 0"]
    lines.append("X1 " + " ".join(_node(p) for p in ports) + f" {NAME(w)}")
    for o in OUTPUTS:
        lines.append(f"C{o} {o} 0 {load}")
    return lines, vdd, ports


def _pwl(times_vals):
    return "PWL(" + " ".join(f"{t:.9g} {v:g}" for t, v in times_vals) + ")"


def _wave_sources(seq, vdd, w, clk=True):
    """seq: per cycle (a, b, sleep).  Inputs of cycle k settle 2 ns before its CLK rise."""
    lines = []
    if clk:
        lines.append(f"Vclk CLK 0 PULSE(0 {vdd} {T0} {EDGE} {EDGE} {T / 2 - EDGE} {T})")
    bits = {}
    for k, (a, b, s) in enumerate(seq):
        for i in range(w):
            bits.setdefault(f"A[{i}]", []).append((a >> i) & 1)
            bits.setdefault(f"B[{i}]", []).append((b >> i) & 1)
        bits.setdefault("SLEEP", []).append(s)
    for name, vals in bits.items():
        pts = [(0.0, vals[0] * vdd)]
        for k in range(1, len(vals)):
            if vals[k] != vals[k - 1]:
                t = T0 + k * T - 2e-9
                pts += [(t, vals[k - 1] * vdd), (t + 20e-12, vals[k] * vdd)]
        lines.append(f"V{_node(name)} {_node(name)} 0 {_pwl(pts)}")
    return lines


def _read(text, cols, what):
    rows = ngspice.read_table(text, what)
    ts = [r[0] for r in rows]
    return ts, {c: [r[1 + k] for r in rows] for k, c in enumerate(cols)}


def _at(ts, vs, t):
    from kompa.bench.measure import interp
    return interp(ts, vs, t)


def _cross(ts, vs, level, t0, t1, rising):
    for k in range(1, len(ts)):
        if ts[k] < t0 or ts[k - 1] > t1:
            continue
        a, b = vs[k - 1] - level, vs[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            return ts[k - 1] + (ts[k] - ts[k - 1]) * (-a) / (b - a) if b != a else ts[k]
    return None


def run_vectors(w, first=None, corner="tt_025C_1v80"):
    text = open(_pex(w)).read()
    vec = read_vectors(w)
    if first:
        vec = vec[:first]
    seq = [(a, b, s) for a, b, s, _, _ in vec]
    lines, vdd, _ = _head(text, w, corner)
    lines += _wave_sources(seq, vdd, w)
    tstop = T0 + len(seq) * T
    lines += [".control", "set wr_singlescale", f"tran 50p {tstop:.5g}",
              "wrdata wave.txt v(MATCH) v(PAR) v(CLK) v(A_0) i(Vvpwr)", "quit", ".endc", ".end"]
    log(f"{NAME(w)} vectors: ngspice on {len(seq)} cycles ({tstop * 1e9:.0f} ns) ...")
    import time
    t_start = time.time()
    _, data = ngspice.run("\n".join(lines) + "\n", f"{NAME(w)} vectors", ["wave.txt"])
    runtime = time.time() - t_start
    ts, wv = _read(data["wave.txt"], ["MATCH", "PAR", "CLK", "A0", "I"], f"{NAME(w)} vectors")
    fails = []
    delays_m, delays_p = [], []
    hx = (w + 3) // 4
    for k, (a, b, s, m, p) in enumerate(vec):
        ts_k = T0 + k * T + T / 2 - 0.1e-9
        gm, gp = _at(ts, wv["MATCH"], ts_k), _at(ts, wv["PAR"], ts_k)
        okm = abs(gm - m * vdd) < 0.1 * vdd
        okp = abs(gp - p * vdd) < 0.1 * vdd
        if not (okm and okp):
            fails.append(f"cycle {k}: A={a:0{hx}x} B={b:0{hx}x} SLEEP={s} MATCH={gm:.2f} V (exp {m}) "
                         f"PAR={gp:.2f} V (exp {p})")
        if k and m and not vec[k - 1][3] and not s:
            tr = T0 + k * T
            tm = _cross(ts, wv["MATCH"], vdd / 2, tr, tr + T / 2, True)
            if tm:
                delays_m.append(tm - (tr + EDGE / 2))
        if k and p != vec[k - 1][4] and not s and not vec[k - 1][2]:
            tin = T0 + k * T - 2e-9 + 10e-12
            tp = _cross(ts, wv["PAR"], vdd / 2, tin, tin + 2e-9, bool(p))
            if tp:
                delays_p.append(tp - tin)
    e = 0.0
    for k in range(1, len(ts)):
        if ts[k] > T0 + T:
            e += -(wv["I"][k] + wv["I"][k - 1]) / 2 * (ts[k] - ts[k - 1]) * vdd
    ncy = len(vec) - 1
    return {"cycles": len(vec), "passed": len(vec) - len(fails), "fails": fails[:50], "corner": corner,
            **delay_summary(delays_m, delays_p),
            "energy_per_cycle_fJ": e / ncy * 1e15 if ncy > 0 else None,
            "runtime_s": runtime}


def delay_summary(delays_m, delays_p):
    """The slowest (and the mean) CLK -> MATCH and the slowest A -> PAR delay of a vector run, in ps;
    None where no such edge was measured."""
    return {"clk_to_match_ps": {"max": greatest(delays_m) * 1e12 if delays_m else None,
                                "mean": sum(delays_m) / len(delays_m) * 1e12 if delays_m else None},
            "a_to_par_ps": {"max": greatest(delays_p) * 1e12 if delays_p else None}}


def step_vectors(w, first=None):
    res = run_vectors(w, first)
    res["ok"] = res["passed"] == res["cycles"]
    save(w, "vectors" if not first else f"vectors_first{first}", res)
    log(f"{NAME(w)} vectors: {res['passed']}/{res['cycles']} cycles agree; CLK->MATCH max "
        f"{res['clk_to_match_ps']['max']} ps; energy/cycle {res['energy_per_cycle_fJ']} fJ; "
        f"{res['runtime_s']:.0f} s")
    for f in res["fails"][:10]:
        log(f"  FAIL {NAME(w)} {f}")
    return res


HOLD = 21


def glitch_states(w):
    m = (1 << w) - 1
    x = 0x1234_5678 & m
    return [(x, x), (x, x ^ 2), (m, m), (0, 1 << (w - 1))]


def step_glitch(w):
    text = open(_pex(w)).read()
    seq = []
    states = glitch_states(w)
    for a, b in states:
        seq += [(a, b, 0)] * HOLD
    lines, vdd, _ = _head(text, w)
    lines += _wave_sources(seq, vdd, w)
    tstop = T0 + len(seq) * T
    lines += [".control", "set wr_singlescale", f"tran 50p {tstop:.5g}",
              "wrdata wave.txt v(MATCH)", "quit", ".endc", ".end"]
    log(f"{NAME(w)} glitch: {len(states)} held states x {HOLD} cycles ...")
    _, data = ngspice.run("\n".join(lines) + "\n", f"{NAME(w)} glitch", ["wave.txt"])
    ts, wv = _read(data["wave.txt"], ["MATCH"], f"{NAME(w)} glitch")
    out = []
    ok = True
    hx = (w + 3) // 4
    for j, (a, b) in enumerate(states):
        m, _ = golden(a, b)
        t_from = T0 + (j * HOLD + 1) * T          # from the first CLK rise after the change + 1 cycle
        t_to = T0 + (j + 1) * HOLD * T - 2.05e-9   # until the inputs change again
        worst, dev = held_worst([v for t, v in zip(ts, wv["MATCH"]) if t_from <= t <= t_to], m, vdd)
        good = dev <= 0.1 * vdd
        ok &= good
        out.append({"A": f"{a:0{hx}x}", "B": f"{b:0{hx}x}", "match": m, "cycles": HOLD - 1,
                    "worst_V": round(worst, 4), "deviation_pct": round(100 * dev / vdd, 2), "ok": good})
        log(f"{NAME(w)} glitch: A={a:0{hx}x} B={b:0{hx}x} MATCH={m}: worst {worst:.3f} V "
            f"({100 * dev / vdd:.1f}% from the rail) {'ok' if good else 'FAIL'}")
    res = {"ok": ok, "states": out}
    save(w, "glitch", res)
    return res


def held_worst(vals, m, vdd):
    """The sample of an output held at m (1: high, 0: low) farthest from that rail, and its distance
    from the rail (the glitch check's deviation)."""
    worst = least(vals) if m else greatest(vals)
    return worst, (vdd - worst) if m else worst


SLEEP_SEED = 11         # the random states of the SLEEP bench (random.Random)
LEAKAGE_SEED = 3        # the random states of the leakage figure


def sleep_states(w, n=64, seed=SLEEP_SEED):
    """n input states (A, B): the four corner words, then random pairs (half equal) from seed."""
    rng = random.Random(seed)
    m = (1 << w) - 1
    st = [(0, 0), (m, m), (m, 0), (0, m)]
    while len(st) < n:
        a = rng.randrange(1 << w)
        st.append((a, a if rng.random() < 0.5 else rng.randrange(1 << w)))
    return st


def leakage_states(w):
    """The input states of the leakage figure; the hd baseline uses the same ones."""
    return sleep_states(w, 16, seed=LEAKAGE_SEED)


def _op_deck(text, w, states, corner, clk=0.0, sleep=1, nodeset=None):
    lines, vdd, _ = _head(text, w, corner)
    lines.append(f".option gmin={ngspice.LEAK_GMIN:g}")
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({n})={v * vdd:g}" for n, v in nodeset.items()))
    lines.append(f"Vclk CLK 0 {clk * vdd}")
    lines.append(f"Vsleep SLEEP 0 {sleep * vdd}")
    for i in range(w):
        lines.append(f"Va{i} {_node(f'A[{i}]')} 0 0")
        lines.append(f"Vb{i} {_node(f'B[{i}]')} 0 0")
    ctl = [".control", "set wr_singlescale", "echo > out.txt"]
    for k, (a, b) in enumerate(states):
        for i in range(w):
            ctl.append(f"alter Va{i} = {vdd * ((a >> i) & 1)}")
            ctl.append(f"alter Vb{i} = {vdd * ((b >> i) & 1)}")
        ctl.append("op")
        ctl.append(f"echo STATE {k} >> out.txt")
        ctl.append("print all >> out.txt")   # node names may hold '/', which expressions cannot
        ctl.append("destroy all")
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n", vdd


def run_sleep(w, corner="tt_025C_1v80", states=None, sleep=1, dn=None):
    """SLEEP = sleep, CLK parked low, .op over the states: the dynamic nodes, the static nodes
    that drive gates (every leg output mm<i>, parity node and MATCH/PAR), and the VPWR leakage.
    dn (0 or 1), if given, steers every dynamic node there with .nodeset (the keeper makes a
    matched, awake node bistable: without it .op may settle at the metastable point)."""
    text = open(_pex(w)).read()
    nodes = _dynamic_nodes(text, w)
    states = states or sleep_states(w)
    deck, vdd = _op_deck(text, w, states, corner, sleep=sleep,
                         nodeset={n: dn for n in nodes} if dn is not None else None)
    _, data = ngspice.run(deck, f"{NAME(w)} sleep {corner}", ["out.txt"])
    rows = []
    vals = {}
    for line in data["out.txt"].splitlines() + ["STATE end"]:
        t = line.split()
        if t and t[0] == "STATE":
            if vals:
                rows.append(vals)
            vals = {}
        elif len(t) == 3 and t[1] == "=":
            try:
                vals[t[0].lower()] = float(t[2])
            except ValueError:
                pass
    if len(rows) != len(states) or any("vvpwr#branch" not in r or any(n not in r for n in nodes) for r in rows):
        raise KompaError(f"{NAME(w)} sleep bench: {len(rows)} of {len(states)} operating points, "
                         f"or node voltages missing (want {nodes})")
    statics = _gate_nets(text, w)
    worst, worst_s, bad = sleep_verdict(w, states, rows, nodes, statics, vdd, sleep)
    return {"corner": corner, "states": len(states), "nodes": nodes, "static_nodes": len(statics),
            "worst_from_rail_V": worst, "worst_static_from_rail_V": worst_s,
            "bad": bad[:20], "ok": not bad, **leak_summary(rows, vdd)}


def leak_summary(rows, vdd):
    """The VPWR leakage of each operating point (W) and its mean, greatest and least."""
    leak = [-r["vvpwr#branch"] * vdd for r in rows]
    return {"leakage_W_mean": sum(leak) / len(leak), "leakage_W_max": greatest(leak), "leakage_W_min": least(leak),
            "leakage_W": leak}


def sleep_verdict(w, states, rows, nodes, statics, vdd, sleep):
    """The sleep check over the operating points rows ({node: V}, one per state): (the greatest distance
    of a dynamic node from its nearer rail, the same of the static nodes, [the nodes more than 10 % of
    VDD from a rail]); the static nodes are judged only asleep (sleep = 1)."""
    dyn, stat, bad = [0.0], [0.0], []
    hx = (w + 3) // 4
    for (a, b), r in zip(states, rows):
        for n in nodes:
            d = rail_distance(r[n], vdd)
            dyn.append(d)
            if d > 0.1 * vdd:
                bad.append(f"A={a:0{hx}x} B={b:0{hx}x}: dynamic {n} = {r[n]:.3f} V")
        for n in statics:
            if n not in r:
                raise KompaError(f"{NAME(w)} sleep bench: node {n} missing from the operating point")
            d = rail_distance(r[n], vdd)
            stat.append(d)
            if sleep and d > 0.1 * vdd:
                bad.append(f"A={a:0{hx}x} B={b:0{hx}x}: static {n} = {r[n]:.3f} V")
    return greatest(dyn), greatest(stat), bad


def step_sleep(w):
    res = run_sleep(w)
    save(w, "sleep", res)
    log(f"{NAME(w)} sleep: {res['states']} states, dynamic nodes {len(res['nodes'])}, worst "
        f"{res['worst_from_rail_V'] * 1000:.1f} mV from a rail; {res['static_nodes']} static nodes, worst "
        f"{res['worst_static_from_rail_V'] * 1000:.1f} mV; leakage mean {res['leakage_W_mean'] * 1e12:.1f} pW "
        f"{'ok' if res['ok'] else 'FAIL'}")
    for b in res["bad"][:5]:
        log(f"  FAIL {NAME(w)} sleep {b}")
    return res


def step_leakage(w):
    out = {}
    for k, corner in enumerate(tech.CORNERS):
        r = run_sleep(w, corner, leakage_states(w))
        out[corner] = {"mean_pW": r["leakage_W_mean"] * 1e12, "max_pW": r["leakage_W_max"] * 1e12,
                       "min_pW": r["leakage_W_min"] * 1e12, "nodes_ok": r["ok"],
                       "per_state_pW": [x * 1e12 for x in r["leakage_W"]]}
        log(f"[{k + 1}/{len(tech.CORNERS)}] {NAME(w)} leakage {corner}: mean {out[corner]['mean_pW']:.1f} pW")
    save(w, "leakage", out)
    out["ok"] = all(v["nodes_ok"] for v in out.values() if isinstance(v, dict))
    return out


STEPS = {"vectors": step_vectors, "glitch": step_glitch, "sleep": step_sleep, "leakage": step_leakage}
