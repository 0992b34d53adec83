"""Functional simulation of extracted static cells: every input vector, every arc.

The bench toggles each input under every assignment of the others, samples each output
at the end of every step against the cell's function and measures 50%-50% delays."""
from itertools import product

from kompa import cells, tech
from kompa.bench import deck
from kompa.bench.measure import crossing, interp
from kompa.bench.reduce import slowest_arc
from kompa.errors import KompaError
from kompa.check import flow
from kompa.verify import ngspice


def vector_steps(inputs):
    """A sequence of input assignments that visits every vector and toggles every input
    under every assignment of the others (both directions)."""
    steps = []
    n = len(inputs)
    if n == 0:
        return [{}]
    for i, pin in enumerate(inputs):
        others = [p for p in inputs if p != pin]
        for vals in product((0, 1), repeat=n - 1):
            base = dict(zip(others, vals))
            for v in (0, 1, 0):
                s = dict(base)
                s[pin] = v
                if not steps or steps[-1] != s:
                    steps.append(s)
    return steps


# PWL times: 12 significant digits resolve 1 fs at the longest run (mux4_1, 1.15 us); the 4 digits
# written before rounded the edges past 100 ns to 0.1 ns and past 1 us to 1 ns (50 ps ramps became
# 0 or 100 ps, edges moved up to 0.5 ns, ngspice warned of non-increasing PWL points).
TIME_DIGITS = 12
# The i-th input's edges start i * STAGGER late.  Several inputs change at once where vector_steps
# moves to the next assignment of the other inputs; ngspice 45 registers each source's next corner
# as (time + corner) - time, so simultaneous corners of different sources become breakpoints an ulp
# or two apart (2e-22 s at 528 ns), not merged (ngspice merges below 10 * delmin = 2e-22 s at a 2 ps
# step limit); the first step after the corner is then 0.1 of that gap, Newton cannot converge in
# 2e-23 s (the quiet sources' branch currents are C * dV / dt of rounding noise against abstol) and
# the run stops with "timestep too small" (mux4_1 at 528.2 ns, S0, S1, A1, A3 switching together).
# 1 fs apart the corners are separate breakpoints; 1 fs is 2e-5 of the 50 ps ramp.
STAGGER = 1e-15


def comb_deck(spec, pex_text, ports, steps, corner="tt_025C_1v80", load=10e-15, slew=50e-12,
              period=2e-9, out="wave.txt", pull=None):
    """pull: {output: 0/1}: a weak resistor (PULL_R) from that output to the rail (tristate cells)."""
    section, temp, vdd = tech.CORNERS[corner]
    t0 = 0.2e-9
    lines = deck.header(f"functional bench for {spec.full}", section, temp, [pex_text],
                        deck.rails(vdd, bodies=True))
    dut, tstop = deck.vector_dut(spec.inputs, spec.outputs, ports, spec.full, steps, t0, period, slew, vdd, load,
                                 digits=TIME_DIGITS, stagger=STAGGER)
    lines += dut
    lines += [f"Rpull{o} {o} {'VPWR' if v else 'VGND'} {PULL_R:g}" for o, v in sorted((pull or {}).items())]
    vecs = " ".join(f"v({p})" for p in spec.inputs + spec.outputs)
    lines += [".control", "set wr_singlescale", f"tran 2p {tstop:.4g}", f"wrdata {out} {vecs}", "quit", ".endc",
              ".end"]
    return "\n".join(lines) + "\n", t0, tstop


def analyse(spec, table, steps, t0, period, vdd, expected=None, driven=None):
    """expected: the outputs per step (e.g. from the Verilog model); default the cell's function.
    driven: per step {output: True when it drives} (tristate cells): a delay is measured only
    between two driven values (a released output moves at the pull's pace)."""
    rows = ngspice.read_table(table, f"{spec.full} vector bench")
    t_end = t0 + len(steps) * period
    if not rows or rows[-1][0] < t_end * 0.999:
        raise KompaError(f"{spec.full}: the vector run stopped early at {rows[-1][0] * 1e9 if rows else 0:.1f} ns "
                         f"of {t_end * 1e9:.1f} ns (ngspice: timestep too small)")
    ts = [r[0] for r in rows]
    cols = spec.inputs + spec.outputs
    wave = {c: [r[1 + k] for r in rows] for k, c in enumerate(cols)}
    passed, fails, delays = 0, [], []
    prev_exp = None
    for k, s in enumerate(steps):
        exp = expected[k] if expected is not None else spec.evaluate(s)
        t_edge = t0 + k * period
        ok = True
        for o, v in exp.items():
            got = interp(ts, wave[o], t_edge + 0.9 * period)
            if abs(got - v * vdd) > 0.1 * vdd:
                ok = False
                fails.append(f"{spec.full}: vector {k} {s} -> {o}={got:.3f} V, expected {v}")
            if driven is not None and not (driven[k][o] and driven[k - 1][o]):
                continue
            if prev_exp is not None and k > 0 and prev_exp[o] != v:
                changed = [p for p in spec.inputs if steps[k - 1][p] != s[p]]
                tin = crossing(ts, wave[changed[0]], vdd / 2, t_edge - period * 0.01, t_edge + period / 2,
                               within=False)
                tout = crossing(ts, wave[o], vdd / 2, tin or t_edge, t_edge + period, within=False)
                if tin is not None and tout is not None:
                    delays.append((tout - tin, f"{changed[0]}->{o} {'rise' if v else 'fall'}"))
        passed += ok
        prev_exp = exp
    return passed, len(steps), fails, delays


# tristate outputs: each vector runs twice, the output held by PULL_R to VGND and then to VPWR.
# A disabled output ('z') must follow the pull in both runs, an enabled one must keep its value
# against it in both.  200 kohm: the pull-up stacks (about 12 kohm at ss_100C_1v60) hold 94 % of
# VDD against it (against 100 kohm 89 %: below the bench's 90 % level).  The period lets the pull
# move a released output (RC about 2.6 ns with the 10 fF load and the cell's own capacitance).
PULL_R = 200e3
TRI_PERIOD = 12e-9


def tristate_outputs(spec):
    return [o for o in spec.outputs if getattr(spec, "enable", {}).get(o)]


def _check_tristate(spec, pex_text, ports, corner, load, expected):
    steps = vector_steps(spec.inputs)
    period = TRI_PERIOD
    vdd = tech.CORNERS[corner][2]
    if expected:
        raw = expected(steps)
    else:
        raw = [{o: (v if spec.drives(s)[o] else "z") for o, v in spec.evaluate(s).items()} for s in steps]
    driven = [{o: raw[k][o] != "z" for o in spec.outputs} for k in range(len(steps))]
    ok = [True] * len(steps)
    fails, delays = [], []
    for pv in (0, 1):
        pull = {o: pv for o in tristate_outputs(spec)}
        exp = [{o: (pv if v == "z" else v) for o, v in r.items()} for r in raw]
        text, t0, _ = comb_deck(spec, pex_text, ports, steps, corner, load, period=period, pull=pull)
        _, data = ngspice.run(text, f"{spec.full} pulled to {pv}", ["wave.txt"])
        _, _, f, d = analyse(spec, data["wave.txt"], steps, t0, period, vdd, exp, driven)
        for line in f:
            k = int(line.split(" vector ")[1].split()[0])
            ok[k] = False
            fails.append(f"{line} (output pulled to {pv}{', high impedance' if not all(driven[k].values()) else ''})")
        delays += d
    return {"cell": spec.name, "corner": corner, "passed": sum(ok), "total": len(steps), "fails": fails,
            **worst_fields(delays),
            "pulled": f"each vector with the output pulled to VGND and to VPWR through {PULL_R / 1e3:g} kohm"}


def check_cell(spec, pex_path, corner="tt_025C_1v80", load=10e-15, expected=None):
    """Simulate the extracted cell on all vectors; returns a result dict.

    expected(steps) -> outputs per step, when given, replaces the cell's function (the
    Verilog model under Icarus, kompa/signoff/sim.py; 'z' for a released tristate output)."""
    pex_text = open(pex_path).read()
    if tristate_outputs(spec):
        return _check_tristate(spec, pex_text, ngspice.subckt_ports(pex_text, spec.full), corner, load, expected)
    ports = ngspice.subckt_ports(pex_text, spec.full)
    steps = vector_steps(spec.inputs)
    period = 2e-9
    deck, t0, _ = comb_deck(spec, pex_text, ports, steps, corner, load, period=period)
    out, data = ngspice.run(deck, spec.full, ["wave.txt"])
    vdd = tech.CORNERS[corner][2]
    exp = expected(steps) if expected else None
    passed, total, fails, delays = analyse(spec, data["wave.txt"], steps, t0, period, vdd, exp)
    return {"cell": spec.name, "corner": corner, "passed": passed, "total": total, "fails": fails,
            **worst_fields(delays)}


def worst_fields(delays):
    """The worst delay of a vector run as reports/cells.md gives it, from [(delay s, arc)]."""
    worst = slowest_arc(delays)
    return {"worst_delay_ps": None if worst[0] is None else worst[0] * 1e12, "worst_arc": worst[1]}


# --- the flow's sim step: every input vector on the extracted netlist ----------------------
def sim_one(name):
    spec = cells.get(name)
    if not spec.outputs or spec.kind in ("clocked", "seq"):
        flow.save_result("sim", name, {"passed": 0, "total": 0, "fails": [], "worst_delay_ps": None,
                                       "note": "no logic output" if not spec.outputs else f"{spec.kind}: own bench"})
        return []
    pex = flow.pex_one(name)
    res = check_cell(spec, pex)
    flow.save_result("sim", name, res)
    return res["fails"]


def judge_sim(n, res):
    r = flow.load_result("sim", n)
    msg = f"{r['passed']}/{r['total']} vectors" + (
        f", worst delay {r['worst_delay_ps']:.1f} ps ({r['worst_arc']})" if r["worst_delay_ps"] else "")
    return msg, res[:5]


def step_sim(names, jobs):
    return flow.run_cells(names, sim_one, "sim", jobs, judge_sim)
