"""Benches of the dynamic cells (kompa/cells/dynamic.py) on extracted netlists.

    python3 -m kompa.bench.dynamic glitch|hold|sleep|function|ckdly|leakage|sizing|all
                                   [--cell dor8_cp,...] [-j 3] [--quick]

glitch    inputs held for >= 20 CLK cycles (200 MHz, 50 % duty, 10 ps edges) in each state
          (all high, one high, all low, in that order); the output must stay within 10 % of the
          rail OR(inputs) from the end of the first CLK-high phase of each state (the output of a
          static-output buffer is valid then) to the next input change.  Conditional-precharge cells get CLKd from the extracted ckdly_1.
          On dbuf_1 / dor8_1 the same bench records the precharge pulse of standard domino.
hold      CLK parked low (SLEEP low), dn precharged high, all inputs low with noise pulses on
          every input, >= 1 us at ff 1.95 V 100 C: dn must droop < 10 % VDD (min over the run).
sleep     SLEEP high, CLK parked low and high, inputs low and high: operating point, every
          dynamic node within 10 % of a rail (other internal nets are listed).
function  every cell against its truth table, cycle by cycle.
ckdly     the CLKd delay Td of ckdly_1 at tt / ss / ff against the limits of the sizing study.
leakage   per-state DC leakage (reports/leakage.md).
sizing    the conditional-precharge sizing sweep (reports/sizing_cp.md).

Results go to build/dynamic/ (json); reports to reports/.  Every run prints progress (i of N).
"""
import argparse
import json
import os
import random
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from kompa import cells, tech
from kompa.errors import KompaError, report_failures
from kompa.bench import deck
from kompa.bench.deck import Dut, clock_src, cp_conn, data_inputs, noise_pulse, pwl, rails, steps_pwl
from kompa.bench.dynjudge import glitch_summary, sleep_worst, slowest_edge_ps
from kompa.bench.measure import columns, crossing, ung, value_at, window
from kompa.bench.reduce import greatest, least
from kompa.bench.toolkit import write_report
from kompa.draw.layout import write_atomic
from kompa.verify import ngspice, run_main

WORK = os.path.join("build", "dynamic")
REPORTS = "reports"
PERIOD = deck.PERIOD     # 200 MHz
EDGE = deck.EDGE
T0 = deck.T0             # first CLK rise
TOL = 0.10               # 10 % of VDD
GMIN_LEAK = ngspice.LEAK_GMIN

CORNERS = dict(tech.CORNERS)
CORNERS["ff_100C_1v95"] = ("ff", 100.0, 1.95)     # worst leakage corner for the hold test
HOLD_CORNER = "ff_100C_1v95"

DYN_CELLS = ["cmpbit_1", "dbuf_1", "dor8_1", "dor8_cp", "dor16_cp", "ckdly_1"]
CP_CELLS = ["dor8_cp", "dor16_cp"]
DOMINO_CELLS = ["dbuf_1", "dor8_1"]


_TOOL_SLOTS = threading.Semaphore(3)      # ngspice / magic processes at once (set by -j)


def set_jobs(n):
    global _TOOL_SLOTS
    _TOOL_SLOTS = threading.Semaphore(max(1, n))


def log(msg):
    print(msg, flush=True)


def save(kind, name, data):
    write_atomic(os.path.join(WORK, "results", kind, f"{name}.json"), json.dumps(data, indent=1, sort_keys=True) + "\n")


def load(kind, name):
    p = os.path.join(WORK, "results", kind, f"{name}.json")
    return json.load(open(p)) if os.path.exists(p) else None


# ------------------------------------------------------------------------------------------
# Devices under test: extracted netlists (library cells, sizing variants)
# ------------------------------------------------------------------------------------------
def lib_dut(name):
    """The library cell's extracted netlist (build/pex via kompa.flow.pex_one)."""
    from kompa.check import flow
    with _LIB_LOCK:
        if name not in _LIB_DUTS:
            with _TOOL_SLOTS:
                _LIB_DUTS[name] = Dut(cells.get(name), flow.pex_one(name))
    return _LIB_DUTS[name]


_LIB_DUTS = {}
_LIB_LOCK = threading.Lock()


def variant_dut(spec, tag):
    """Layout of a cell description (a sizing point), extracted with C to build/dynamic/<tag>/;
    returns (Dut, layout)."""
    from kompa.draw.assembler import assemble, AssemblyError
    from kompa.verify import magic
    try:
        lay = assemble(spec)
    except AssemblyError as e:
        raise KompaError(f"{spec.name} ({tag}): layout failed: {e}")
    gds = os.path.join(WORK, tag, f"{spec.full}.gds")
    lay.write_gds(gds)
    with _TOOL_SLOTS:
        out = magic.extract(gds, spec.full, os.path.join(WORK, tag, f"{spec.name}.pex.spice"), pex=True)
    return Dut(spec, out), lay


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------
def header(corner, duts, title, gmin=None, reduced=False):
    section, temp, vdd = CORNERS[corner]
    return deck.header(f"{title} ({corner})", section, temp, duts, rails(vdd),
                       ".option method=gear" + (f" gmin={gmin:g}" if gmin else ""), reduced=reduced), vdd


def run_deck(lines, what, files):
    from kompa.verify import ngspice
    with _TOOL_SLOTS:
        out, data = ngspice.run("\n".join(lines) + "\n", what, files)
    return out, {k: ngspice.read_table(v, f"{what} ({k})") for k, v in data.items()}


def run_parallel(jobs, n_jobs, label):
    """jobs: list of (name, fn).  Runs on n_jobs threads (each fn starts its own tools)."""
    results = {}
    total = len(jobs)
    with ThreadPoolExecutor(max_workers=max(1, n_jobs)) as ex:
        futs = [(name, ex.submit(fn)) for name, fn in jobs]
        for k, (name, f) in enumerate(futs, 1):
            try:
                results[name] = f.result()
                log(f"[{k}/{total}] {label} {name}: {results[name].get('summary', 'done')}")
            except KompaError as e:
                results[name] = {"error": str(e), "pass": False, "summary": f"ERROR {e}"}
                log(f"[{k}/{total}] {label} {name}: ERROR {e}")
    return results


# ------------------------------------------------------------------------------------------
# Building blocks shared by the benches
# ------------------------------------------------------------------------------------------
def ideal_clkd(name, node, vdd, td, t0=T0, period=PERIOD, edge=EDGE, cycles=None):
    """An ideal CLKd: CLK delayed by td (cycles=None: free running)."""
    if cycles is None:
        return f"V{name} {node} 0 PULSE(0 {vdd} {t0 + td:g} {edge:g} {edge:g} {period / 2 - edge:g} {period:g})"
    pts = [(0, 0)]
    for k in range(cycles):
        a = t0 + k * period + td
        pts += [(a, 0), (a + edge, vdd), (a + period / 2, vdd), (a + period / 2 + edge, 0)]
    return f"V{name} {node} 0 " + pwl(pts)


# ------------------------------------------------------------------------------------------
# Conditional-precharge metrics (sizing study and the chosen cell)
# ------------------------------------------------------------------------------------------
TD_LIST = (75e-12, 100e-12, 150e-12, 200e-12, 250e-12, 300e-12, 400e-12, 500e-12, 600e-12, 800e-12)
UNG_STEPS = 10
UNG_RANGE = (0.2, 0.8)         # amplitudes, fraction of VDD
UNG_WIDTH = 50e-12
LOAD = 10e-15


def cp_metrics(dut, ck, corner, load=LOAD):
    """Delay, energy, contention, noise (UNG) and the smallest precharge window of one
    conditional-precharge netlist at one corner (three ngspice runs).

    main  CLKd from the extracted ckdly_1; A0 high for cycles 0-1 (contention), low from the
          middle of the CLK-low before cycle 2 (precharge, clk->X fall), rises in the middle of
          cycle 4's CLK-high (evaluation, A0->X rise), falls before cycle 5.
    ung   dn precharged by one CLK pulse, CLK parked low, then one noise pulse (50 ps flat top,
          10 ps edges) on every input at once; the peak of X against the pulse amplitude.
    tdmin ideal CLKd delayed by each of TD_LIST; every input falls together (the worst case:
          their gate-drain coupling pulls dn below VGND) in the middle of CLK low; the
          precharge completes if dn >= 0.9 VDD and X <= 0.1 VDD at the end of that CLK high."""
    decks = [_main_deck(dut, ck, corner, load), _ung_deck(dut, corner, load), _tdmin_deck(dut, corner, load)]
    with ThreadPoolExecutor(max_workers=len(decks)) as ex:
        res = list(ex.map(lambda d: run_deck(d[0], d[1], ["w.txt"])[1]["w.txt"], decks))
    vdd = CORNERS[corner][2]
    r = {}
    r.update(_main_analyse(columns(res[0], decks[0][2], decks[0][1]), vdd))
    r.update(_ung_analyse(columns(res[1], decks[1][2], decks[1][1]), vdd, decks[1][3]))
    r.update(_tdmin_analyse(columns(res[2], decks[2][2], decks[2][1]), vdd))
    return r


def _finish(lines, probes, names, tstop, step=10e-12):
    lines += [".control", "set wr_singlescale", f"tran {step:g} {tstop:g}",
              f"wrdata w.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return names


def _main_deck(dut, ck, corner, load):
    spec, P = dut.spec, PERIOD
    lines, vdd = header(corner, [dut, ck], f"cp main {spec.name}")
    lines += [f"Vvm VPWRm 0 {vdd}", clock_src("clk", "CLK", vdd), "Vsck CLK CLKm 0", "Vsckd CLKd CLKdi 0",
              ck.inst("ck", {"CLK": "CLK", "CLKd": "CLKd"}),
              dut.inst("m", {**cp_conn(spec, {"A0": "A0"}, clk="CLKm", clkd="CLKdi", out="X"),
                             "VPWR": "VPWRm", "VPB": "VPWRm"}),
              f"Cm X 0 {load:g}",
              "VA0 A0 0 " + pwl([(0, vdd), (T0 + 1.75 * P, vdd), (T0 + 1.75 * P + EDGE, 0),
                                 (T0 + 4.25 * P, 0), (T0 + 4.25 * P + EDGE, vdd),
                                 (T0 + 4.75 * P, vdd), (T0 + 4.75 * P + EDGE, 0)])]
    names = _finish(lines, ["v(CLK)", "v(A0)", "v(X)", "v(xm.dn)", "i(Vvm)", "i(Vsck)", "i(Vsckd)", "v(CLKd)"],
                    ["CLK", "A0", "X", "dn", "ivdd", "ick", "ickd", "CLKd"], T0 + 6 * P)
    return lines, f"{spec.name} main {corner}", names


UNG_T = T0 + 0.9 * PERIOD


def _ung_deck(dut, corner, load):
    spec = dut.spec
    lines, vdd = header(corner, [dut], f"cp ung {spec.name}")
    lo, hi = UNG_RANGE
    amps = [vdd * (lo + (hi - lo) * k / (UNG_STEPS - 1)) for k in range(UNG_STEPS)]
    lines += [clock_src("clku", "CLKu", vdd, park=(T0 + PERIOD - 1e-12, 0)),
              ideal_clkd("clkdu", "CLKdu", vdd, 1.2e-9, cycles=1)]
    ins = data_inputs(spec)
    for k, a in enumerate(amps):
        lines.append(f"VN{k} N{k} 0 " + pwl([(0, 0)] + noise_pulse(UNG_T, a, UNG_WIDTH)))
        lines.append(dut.inst(f"u{k}", cp_conn(spec, {p: f"N{k}" for p in ins}, clk="CLKu", clkd="CLKdu",
                                               out=f"Xu{k}")))
        lines.append(f"Cu{k} Xu{k} 0 {load:g}")
    names = _finish(lines, [f"v(Xu{k})" for k in range(UNG_STEPS)] + [f"v(xu{k}.dn)" for k in range(UNG_STEPS)],
                    [f"Xu{k}" for k in range(UNG_STEPS)] + [f"dnu{k}" for k in range(UNG_STEPS)], UNG_T + 1.5e-9)
    return lines, f"{spec.name} ung {corner}", names, amps


def _tdmin_deck(dut, corner, load):
    spec = dut.spec
    lines, vdd = header(corner, [dut], f"cp tdmin {spec.name}")
    lines.append(clock_src("clk", "CLK", vdd))
    lines.append("VAT AT 0 " + pwl([(0, vdd), (T0 - PERIOD / 4, vdd), (T0 - PERIOD / 4 + EDGE, 0)]))
    for k, td in enumerate(TD_LIST):
        lines.append(ideal_clkd(f"ckt{k}", f"CKT{k}", vdd, td))
        lines.append(dut.inst(f"t{k}", cp_conn(spec, {p: "AT" for p in data_inputs(spec)}, clk="CLK",
                                               clkd=f"CKT{k}", out=f"Xt{k}")))
        lines.append(f"Ct{k} Xt{k} 0 {load:g}")
    n = len(TD_LIST)
    names = _finish(lines, [f"v(Xt{k})" for k in range(n)] + [f"v(xt{k}.dn)" for k in range(n)],
                    [f"Xt{k}" for k in range(n)] + [f"dnt{k}" for k in range(n)], T0 + PERIOD / 2)
    return lines, f"{spec.name} tdmin {corner}", names


def _energy(w, t0, t1, vdd):
    """Energy into the main instance over [t0, t1]: supply plus clock pins (fJ)."""
    ts = w["t"]
    e = 0.0
    for k in range(1, len(ts)):
        if ts[k] <= t0 or ts[k - 1] >= t1:
            continue
        dt = ts[k] - ts[k - 1]
        p0 = -vdd * w["ivdd"][k - 1] + w["CLK"][k - 1] * w["ick"][k - 1] + w["CLKd"][k - 1] * w["ickd"][k - 1]
        p1 = -vdd * w["ivdd"][k] + w["CLK"][k] * w["ick"][k] + w["CLKd"][k] * w["ickd"][k]
        e += 0.5 * (p0 + p1) * dt
    return e * 1e15


def _main_analyse(w, vdd):
    P = PERIOD
    r = {}
    ts = w["t"]
    # contention (A0 high, cycles 0-1): dn bump and X dip
    r["dn_bump"] = greatest(window(w, "dn", T0, T0 + 1.7 * P))
    r["x_dip"] = vdd - least(window(w, "X", T0 + 0.05 * P, T0 + 1.7 * P))
    # precharge: CLK rise of cycle 2 -> X fall
    tc = T0 + 2 * P
    tx = crossing(ts, w["X"], vdd / 2, tc, tc + P / 2, -1)
    r["t_pre_ps"] = (tx - tc - EDGE / 2) * 1e12 if tx else None
    r["pre_ok"] = value_at(w, "dn", tc + 0.48 * P) >= 0.9 * vdd and value_at(w, "X", tc + 0.48 * P) <= 0.1 * vdd
    # evaluation: A0 rise -> X rise
    ta = T0 + 4.25 * P + EDGE / 2
    tx = crossing(ts, w["X"], vdd / 2, ta, ta + P / 2, 1)
    r["t_eval_ps"] = (tx - ta) * 1e12 if tx else None
    # Td of the ckdly at this corner (CLK rise -> CLKd rise, 50 %)
    tk = crossing(ts, w["CLKd"], vdd / 2, T0, T0 + P / 2, 1)
    r["td_ps"] = (tk - T0 - EDGE / 2) * 1e12 if tk else None
    # energies per cycle (fJ): inputs high (contention), inputs low, and one X rise + fall
    r["e_hi_fj"] = _energy(w, T0 + P, T0 + 2 * P, vdd)
    r["e_lo_fj"] = _energy(w, T0 + 3 * P, T0 + 4 * P, vdd)
    r["e_toggle_fj"] = _energy(w, T0 + 4 * P, T0 + 6 * P, vdd) - 2 * r["e_lo_fj"]
    return r


def _ung_analyse(w, vdd, amps):
    tn = UNG_T
    peaks = [greatest(window(w, f"Xu{k}", tn, tn + 1.5e-9)) for k in range(len(amps))]
    u = ung(amps, peaks)
    r = {"ung_v": u, "ung_above_v": amps[-1] if u is None and peaks[-1] < amps[-1] else None,
         "ung_curve": [(round(a, 4), round(p, 4)) for a, p in zip(amps, peaks)],
         "ung_dn_dip": [round(vdd - least(window(w, f"dnu{k}", tn, tn + 1.5e-9)), 4) for k in range(len(amps))],
         "ung_precharged": all(value_at(w, f"dnu{k}", tn - 1e-12) >= 0.9 * vdd for k in range(len(amps)))}
    return r


def _tdmin_analyse(w, vdd):
    tend = T0 + 0.48 * PERIOD
    ok = [value_at(w, f"dnt{k}", tend) >= 0.9 * vdd and value_at(w, f"Xt{k}", tend) <= 0.1 * vdd
          for k in range(len(TD_LIST))]
    tdmin = None
    for k in range(len(TD_LIST) - 1, -1, -1):
        if not ok[k]:
            break
        tdmin = TD_LIST[k]
    return {"td_min_ps": None if tdmin is None else round(tdmin * 1e12), "td_ok": ok}


# ------------------------------------------------------------------------------------------
# Hold droop: CLK parked, dn held high by the keeper, noise pulses on every input
# ------------------------------------------------------------------------------------------
HOLD_TIME = 1e-6
NOISE_EVERY = 10e-9
NOISE_FRACTION = 0.25        # noise pulse amplitude, fraction of VDD (50 ps flat top, 10 ps edges)


def hold_deck(dut, ck, corner=HOLD_CORNER, amp_frac=NOISE_FRACTION, t_hold=HOLD_TIME):
    """dn precharged, then the clock parked (CP cells: CLK low after one pulse; standard
    domino: CLK high, the evaluate phase where only the keeper holds dn), SLEEP low, every
    input low with a noise pulse every 10 ns for t_hold."""
    spec = dut.spec
    lines, vdd = header(corner, [dut] + ([ck] if ck else []), f"hold droop {spec.name}")
    P = PERIOD
    if spec.clock_delayed:
        lines += [clock_src("clk", "CLK", vdd, park=(T0 + P - 1e-12, 0)),
                  ck.inst("ck", {"CLK": "CLK", "CLKd": "CLKd"})]
        t_start = T0 + P
    else:
        # precharge while CLK is low for the first T0 + P/2, then CLK high (evaluate) from there on
        lines.append(f"Vclk CLK 0 " + pwl([(0, 0), (T0 + P / 2, 0), (T0 + P / 2 + EDGE, vdd)]))
        t_start = T0 + P
    amp = amp_frac * vdd
    pts = [(0, 0)]
    t = t_start + NOISE_EVERY / 2
    n_pulses = 0
    while t < t_start + t_hold:
        pts += noise_pulse(t, amp, UNG_WIDTH)
        t += NOISE_EVERY
        n_pulses += 1
    lines.append("VN N 0 " + pwl(pts))
    lines.append(dut.inst("d", cp_conn(spec, {p: "N" for p in data_inputs(spec)})))
    lines.append(f"CX X 0 {LOAD:g}")
    t_end = t_start + t_hold + NOISE_EVERY / 2
    names = _finish(lines, ["v(xd.dn)", "v(X)", "v(N)"], ["dn", "X", "N"], t_end, step=50e-12)
    return lines, f"{spec.name} hold {corner}", names, (t_start, t_end, n_pulses, amp)


def hold_analyse(w, vdd, info):
    t_start, t_end, n_pulses, amp = info
    seg = window(w, "dn", t_start, t_end)
    droop = vdd - least(seg)
    return {"droop_v": droop, "droop_frac": droop / vdd, "dn_start": value_at(w, "dn", t_start),
            "dn_end": value_at(w, "dn", t_end), "x_max": greatest(window(w, "X", t_start, t_end)),
            "pulses": n_pulses, "noise_amp_v": amp, "hold_ns": (t_end - t_start) * 1e9,
            "pass": droop < TOL * vdd and value_at(w, "dn", t_start) >= (1 - TOL) * vdd}


def float_low_one(dut, ck, corner=HOLD_CORNER, t_hold=2e-6):
    """Information, not an invariant of the issue: a CP cell evaluates low (A0 high during the
    first CLK pulse), then CLK is parked low and A0 falls.  Nothing holds dn low (the keeper only
    holds it high): how far does it drift in t_hold, and does X flip?"""
    spec = dut.spec
    P = PERIOD
    lines, vdd = header(corner, [dut, ck], f"float low {spec.name}")
    lines += [clock_src("clk", "CLK", vdd, park=(T0 + P - 1e-12, 0)), ck.inst("ck", {"CLK": "CLK", "CLKd": "CLKd"}),
              "VA A0 0 " + pwl([(0, vdd), (T0 + 0.75 * P, vdd), (T0 + 0.75 * P + EDGE, 0)]),
              dut.inst("d", cp_conn(spec, {"A0": "A0"})), f"CX X 0 {LOAD:g}"]
    names = _finish(lines, ["v(xd.dn)", "v(X)"], ["dn", "X"], T0 + P + t_hold, step=1e-9)
    _, d = run_deck(lines, f"{spec.name} float {corner}", ["w.txt"])
    w = columns(d["w.txt"], names, f"{spec.name} float {corner}")
    t_flip = crossing(w["t"], w["X"], vdd / 2, T0 + P, T0 + P + t_hold, -1)
    return {"corner": corner, "hold_ns": t_hold * 1e9, "dn_start": value_at(w, "dn", T0 + P),
            "dn_end": value_at(w, "dn", T0 + P + t_hold),
            "x_flip_ns": None if t_flip is None else (t_flip - T0 - P) * 1e9}


def hold_one(dut, ck, corner=HOLD_CORNER, amp_frac=NOISE_FRACTION):
    lines, what, names, info = hold_deck(dut, ck, corner, amp_frac)
    _, d = run_deck(lines, what, ["w.txt"])
    r = hold_analyse(columns(d["w.txt"], names, what), CORNERS[corner][2], info)
    r["corner"] = corner
    r["summary"] = (f"droop {r['droop_v'] * 1e3:.1f} mV ({100 * r['droop_frac']:.1f} % VDD) over {r['hold_ns']:.0f} ns, "
                    f"{r['pulses']} noise pulses of {r['noise_amp_v']:.2f} V: {'PASS' if r['pass'] else 'FAIL'}")
    return r


# ------------------------------------------------------------------------------------------
# No-glitch: inputs held >= 20 cycles per state, output within 10 % of its rail
# ------------------------------------------------------------------------------------------
GLITCH_CYCLES = 22           # per state; the checked window covers 21.25 cycles of it


def glitch_states(spec):
    ins = data_inputs(spec)
    if len(ins) == 1:
        return [("high", {ins[0]: 1}), ("low", {ins[0]: 0})]
    return [("all high", {p: 1 for p in ins}), ("one high", {p: int(p == ins[0]) for p in ins}),
            ("all low", {p: 0 for p in ins})]


def glitch_deck(dut, ck, corner, cycles=GLITCH_CYCLES):
    spec, P = dut.spec, PERIOD
    lines, vdd = header(corner, [dut] + ([ck] if ck else []), f"no-glitch {spec.name}")
    states = glitch_states(spec)
    ins = data_inputs(spec)
    lines += [f"Vvd VPWRd 0 {vdd}", clock_src("clk", "CLK", vdd)]
    if spec.clock_delayed:
        lines.append(ck.inst("ck", {"CLK": "CLK", "CLKd": "CLKd"}))
    changes = [0.0] + [T0 + s * cycles * P - P / 4 for s in range(1, len(states))]
    for p in ins:
        lines.append(f"V{p} {p} 0 " + steps_pwl([st[p] for _, st in states], changes, vdd))
    lines.append(dut.inst("d", {**cp_conn(spec, {p: p for p in ins}), "VPWR": "VPWRd", "VPB": "VPWRd"}))
    lines.append(f"CX X 0 {LOAD:g}")
    tstop = T0 + len(states) * cycles * P
    names = _finish(lines, ["v(X)", "v(xd.dn)", "v(CLK)", "i(Vvd)"], ["X", "dn", "CLK", "ivdd"], tstop)
    return lines, f"{spec.name} glitch {corner}", names, states


def glitch_analyse(spec, w, vdd, states, cycles=GLITCH_CYCLES):
    P = PERIOD
    out = []
    for s, (label, st) in enumerate(states):
        rise0 = T0 + s * cycles * P
        t0, t1 = rise0 + P / 2, rise0 + cycles * P - P / 4
        exp = spec.evaluate(st)["X"]
        xs = window(w, "X", t0, t1)
        dev = greatest(abs(x - exp * vdd) for x in xs)
        # cycles whose X leaves the 10 % band (the precharge pulses of standard domino)
        bad = 0
        for k in range(1, cycles - 1):          # whole cycles inside the window
            seg = window(w, "X", rise0 + k * P, rise0 + (k + 1) * P)
            if seg and greatest(abs(x - exp * vdd) for x in seg) > TOL * vdd:
                bad += 1
        dn = window(w, "dn", t0, t1)
        # energy per cycle from the cell's supply over the window's whole cycles
        ts, iv = w["t"], w["ivdd"]
        ta, tb = rise0 + P, rise0 + (cycles - 1) * P
        e = 0.0
        for k in range(1, len(ts)):
            if ta <= ts[k - 1] and ts[k] <= tb:
                e += -0.5 * (iv[k - 1] + iv[k]) * vdd * (ts[k] - ts[k - 1])
        out.append({"state": label, "expect": exp, "max_dev_v": dev, "max_dev_frac": dev / vdd,
                    "cycles_out_of_band": bad, "dn_min": least(dn), "dn_max": greatest(dn),
                    "e_per_cycle_fj": e / (cycles - 2) * 1e15, "window_cycles": (t1 - t0) / P,
                    "pass": dev <= TOL * vdd})
    return out


def glitch_one(name, corner="tt_025C_1v80", dut=None, ck=None):
    spec = cells.get(name)
    dut = dut or lib_dut(name)
    if spec.clock_delayed and ck is None:
        ck = lib_dut("ckdly_1")
    lines, what, names, states = glitch_deck(dut, ck, corner)
    _, d = run_deck(lines, what, ["w.txt"])
    return glitch_summary(name, corner, glitch_analyse(spec, columns(d["w.txt"], names, what), CORNERS[corner][2],
                                                       states))


# ------------------------------------------------------------------------------------------
# Function: every cell against its truth table, cycle by cycle
# ------------------------------------------------------------------------------------------
FUNCTION_SEED = 16      # the random vectors of function_vectors (wide cells)


def function_vectors(spec, quick=False, seed=FUNCTION_SEED):
    """Input vectors ({pin: 0/1}) in the order the bench applies them.

    Up to 8 data inputs: the whole truth table (256 vectors for OR8), each odd-indexed vector
    followed by all-zero so the output falls as often as it rises.  16 inputs: all-zero,
    all-one, every one-hot and every one-cold vector and 64 random vectors (seed FUNCTION_SEED),
    interleaved the same way.  cmpbit_1: every (A, B) pair in every order.
    quick (the test suite's sample; `make dynamic` runs the full set): every width gets the
    16-input rule with 8 random vectors: all-zero, all-one, one-hot, one-cold."""
    ins = data_inputs(spec)
    if spec.name == "cmpbit_1":
        pairs = [(0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (1, 1), (0, 1), (1, 0), (0, 0)]
        return [{"A": a, "AN": 1 - a, "B": b, "BN": 1 - b} for a, b in pairs]
    n = len(ins)
    if n <= (2 if quick else 8):
        vals = list(range(2 ** n)) * (1 if n > 2 else 3)
    else:
        full = 2 ** n - 1
        rnd = random.Random(seed)
        vals = [0, full] + [1 << k for k in range(n)] + [full ^ (1 << k) for k in range(n)] + \
            [rnd.randrange(1, full) for _ in range(8 if quick else 64)]
    seq = []
    for k, v in enumerate(vals):
        seq.append(v)
        if k % 2:
            seq.append(0)
    return [{p: (v >> b) & 1 for b, p in enumerate(ins)} for v in seq]


def function_deck(dut, ck, corner, vectors):
    """CP cells and ckdly: inputs change in the middle of CLK low (static inputs);
    standard domino and cmpbit_1: inputs rise after CLK rises and return low at CLK fall
    (domino inputs are low while the node precharges)."""
    spec, P = dut.spec, PERIOD
    lines, vdd = header(corner, [dut] + ([ck] if ck else []), f"function {spec.name}")
    lines.append(clock_src("clk", "CLK", vdd))
    ins = data_inputs(spec)
    n = len(vectors)
    if spec.clock_delayed:
        lines.append(ck.inst("ck", {"CLK": "CLK", "CLKd": "CLKd"}))
        times = [0.0] + [T0 + k * P - P / 4 for k in range(1, n)]
        for p in ins:
            lines.append(f"V{p} {p} 0 " + steps_pwl([v[p] for v in vectors], times, vdd))
    else:
        for p in ins:
            pts = [(0, 0)]
            for k, v in enumerate(vectors):
                if v[p]:
                    a = T0 + k * P + 0.1 * P
                    pts += [(a, 0), (a + EDGE, vdd), (a + 0.38 * P, vdd), (a + 0.38 * P + EDGE, 0)]
            lines.append(f"V{p} {p} 0 " + pwl(pts))
    if spec.name == "cmpbit_1":
        # a bench precharge pfet on Z (kit device, not part of the cell) and the load
        lines.append(f"Xpre Z CLK VPWR VPWR {tech.PFET} w=1 l=0.15")
        lines.append(dut.inst("d", {p: p for p in ins} | {"Z": "Z"}))
        lines.append(f"CZ Z 0 {LOAD:g}")
        outs = ["Z"]
    else:
        lines.append(dut.inst("d", cp_conn(spec, {p: p for p in ins})))
        lines.append(f"CX X 0 {LOAD:g}")
        outs = ["X"]
    names = _finish(lines, [f"v({o})" for o in outs], outs, T0 + n * P)
    return lines, f"{spec.name} function {corner}", names


def function_one(name, corner="tt_025C_1v80", dut=None, ck=None, quick=False):
    spec = cells.get(name)
    dut = dut or lib_dut(name)
    if spec.clock_delayed and ck is None:
        ck = lib_dut("ckdly_1")
    vectors = function_vectors(spec, quick)
    lines, what, names = function_deck(dut, ck, corner, vectors)
    _, d = run_deck(lines, what, ["w.txt"])
    w = columns(d["w.txt"], names, what)
    vdd = CORNERS[corner][2]
    P = PERIOD
    fails, checks = [], 0
    out = names[0]
    for k, v in enumerate(vectors):
        exp = spec.evaluate(v)[out]
        t_eval = T0 + k * P + 0.48 * P           # end of CLK high
        t_hold = T0 + (k + 1) * P - 0.27 * P     # end of CLK low, before the next input change
        samples = [("eval", t_eval, exp)]
        if spec.clock_delayed:
            samples.append(("hold", t_hold, exp))      # static: the value holds through CLK low
        else:
            samples.append(("precharge", T0 + (k + 1) * P - 0.02 * P, 0 if spec.name != "cmpbit_1" else 1))
        for label, t, e in samples:
            got = value_at(w, out, t)
            checks += 1
            if abs(got - e * vdd) > TOL * vdd:
                fails.append(f"cycle {k} {label}: {out}={got:.3f} V, expected {e} for "
                             + "".join(str(v[p]) for p in reversed(data_inputs(spec))))
    return {"cell": name, "corner": corner, "vectors": len(vectors), "checks": checks, "fails": fails[:20],
            "n_fail": len(fails), "pass": not fails,
            "summary": f"{checks - len(fails)}/{checks} samples over {len(vectors)} cycles"}


# ------------------------------------------------------------------------------------------
# Sizing study of the conditional-precharge cells
# ------------------------------------------------------------------------------------------
SIZING_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
SWEEP_KEEPER = ((0.42, 2), (0.42, 1), (0.65, 1))          # (W, pfets in series), L = 0.15 each
SWEEP_PULLUP = ((0.42, 0.42), (0.65, 0.65), (1.0, 1.0))   # (M1 pfet on CLKd, M2 nfet on CLK)
SWEEP_PULLDOWN = (0.42, 0.65, 1.0)                         # each input's nfet (the paper's M6)
SWEEP_HOLD_TIME = 200e-9      # the sweep's hold test (20 noise pulses); the invariant bench holds 1 us


def sweep_points():
    from kompa.cells.dynamic import CP_DEFAULT
    pts = []
    for wk, ks in SWEEP_KEEPER:
        for w1, w2 in SWEEP_PULLUP:
            for wpd in SWEEP_PULLDOWN:
                pts.append(dict(CP_DEFAULT, wk=wk, kstack=ks, w1=w1, w2=w2, wpd=wpd))
    return pts


def point_tag(p):
    return f"k{p['wk']:g}x{p['kstack']}_pu{p['w1']:g}-{p['w2']:g}_pd{p['wpd']:g}"


def keeper_ratio(p):
    """Keeper W/L over one pull-down's W/L (the paper's keeper ratio, by geometry)."""
    return (p["wk"] / (p["kstack"] * tech.L_P)) / (p["wpd"] / tech.L_N)


def sizing(cell_names=CP_CELLS, jobs=3, points=None, corners=SIZING_CORNERS):
    """Run the sweep: every point of every cell, extracted, at every corner plus the hold test.
    Returns {cell: [{params, tag, corner results, hold}]} and writes build/dynamic/sizing.json."""
    from kompa.cells.dynamic import cp_spec
    points = points or sweep_points()
    ck = lib_dut("ckdly_1")
    # 1. layouts + extraction (magic), in parallel
    todo = [(c, p) for c in cell_names for p in points]
    n_in = {"dor8_cp": 8, "dor16_cp": 16}

    def extract(cp):
        c, p = cp
        spec = cp_spec(c, n_in[c], **p)
        return variant_dut(spec, os.path.join("sizing", f"{c}_{point_tag(p)}"))[0]

    duts = {}
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for k, (cp, d) in enumerate(zip(todo, ex.map(extract, todo)), 1):
            duts[(cp[0], point_tag(cp[1]))] = d
            log(f"[{k}/{len(todo)}] sizing: extracted {cp[0]} {point_tag(cp[1])}")
    # 2. decks
    decks = []
    for c, p in todo:
        d = duts[(c, point_tag(p))]
        for corner in corners:
            decks.append(((c, point_tag(p), corner, "main"), _main_deck(d, ck, corner, LOAD)))
            decks.append(((c, point_tag(p), corner, "ung"), _ung_deck(d, corner, LOAD)))
            decks.append(((c, point_tag(p), corner, "tdmin"), _tdmin_deck(d, corner, LOAD)))
        decks.append(((c, point_tag(p), HOLD_CORNER, "hold"), hold_deck(d, ck, t_hold=SWEEP_HOLD_TIME)))
    res = {}

    import hashlib
    cache = os.path.join(WORK, "sizing", "cache")

    def run(item):
        """One deck, analysed; cached by the deck's text (a re-run only simulates what changed)."""
        key, dk = item
        c, tag, corner, kind = key
        h = hashlib.sha1("\n".join(dk[0]).encode()).hexdigest()
        path = os.path.join(cache, f"{h}.json")
        if os.path.exists(path):
            return key, json.load(open(path)), True
        rows = run_deck(dk[0], dk[1], ["w.txt"])[1]["w.txt"]
        vdd = CORNERS[corner][2]
        w = columns(rows, dk[2], dk[1])
        if kind == "main":
            r = _main_analyse(w, vdd)
        elif kind == "ung":
            r = _ung_analyse(w, vdd, dk[3])
        elif kind == "tdmin":
            r = _tdmin_analyse(w, vdd)
        else:
            r = hold_analyse(w, vdd, dk[3])
        write_atomic(path, json.dumps(r))
        return key, r, False

    with ThreadPoolExecutor(max_workers=jobs) as ex:
        for k, (key, r, cached) in enumerate(ex.map(run, decks), 1):
            c, tag, corner, kind = key
            res.setdefault((c, tag), {}).setdefault(corner, {}).update(r)
            log(f"[{k}/{len(decks)}] sizing: {c} {tag} {corner} {kind}{' (cached)' if cached else ''}")
    out = {}
    for c, p in todo:
        tag = point_tag(p)
        out.setdefault(c, []).append({"tag": tag, "params": p, "keeper_ratio": keeper_ratio(p),
                                      "corners": res[(c, tag)]})
    write_atomic(os.path.join(WORK, "sizing.json"), json.dumps(out, indent=1, sort_keys=True) + "\n")
    return out


# ------------------------------------------------------------------------------------------
# Operating points: sleep check and per-state leakage
# ------------------------------------------------------------------------------------------
def op_states(spec):
    """Parked states of a cell: (label, {pin: 0/1}, {internal node: 0/1 guess}, kind).
    kind: 'sleep', 'parked' (normal parked state), 'contention' (a DC path by design)."""
    ins = data_inputs(spec)
    allv = lambda v: {p: v for p in ins}
    st = []
    if spec.name == "cmpbit_1":
        for a in (0, 1):
            for b in (0, 1):
                v = {"A": a, "AN": 1 - a, "B": b, "BN": 1 - b}
                st.append((f"A={a} B={b}, Z held {'high' if a == b else 'low'}", v, {"Z": int(a == b)}, "parked"))
        return st
    if spec.name == "ckdly_1":
        return [("CLK=0", {"CLK": 0}, {}, "parked"), ("CLK=1", {"CLK": 1}, {}, "parked")]
    if spec.clock_delayed:
        for clk in (0, 1):
            st.append((f"CLK={clk}, inputs low, dn high (keeper)", {**allv(0), "CLK": clk, "SLEEP": 0}, {"dn": 1}, "parked"))
            st.append((f"CLK={clk}, {ins[0]} high, dn low", {**allv(0), ins[0]: 1, "CLK": clk, "SLEEP": 0}, {"dn": 0}, "parked"))
            st.append((f"CLK={clk}, inputs high, dn low", {**allv(1), "CLK": clk, "SLEEP": 0}, {"dn": 0}, "parked"))
        for clk in (0, 1):
            for v in (0, 1):
                st.append((f"SLEEP, CLK={clk}, inputs {'high' if v else 'low'}", {**allv(v), "CLK": clk, "SLEEP": 1},
                           {"dn": 0}, "sleep"))
        return st
    # standard domino
    st.append(("CLK=0 (precharge), inputs low", {**allv(0), "CLK": 0}, {"dn": 1}, "parked"))
    st.append(("CLK=1 (evaluate), inputs low, dn high (keeper)", {**allv(0), "CLK": 1}, {"dn": 1}, "parked"))
    st.append(("CLK=1 (evaluate), inputs high, dn low", {**allv(1), "CLK": 1}, {"dn": 0}, "parked"))
    st.append(("CLK=0, inputs high (footless: precharge fights the pull-down)", {**allv(1), "CLK": 0}, {"dn": 1},
               "contention"))
    return st


def op_deck(dut, corner, states, gmin=GMIN_LEAK):
    """One instance per state, each with its own supply and input-high source."""
    spec = dut.spec
    lines, vdd = header(corner, [dut], f"operating points {spec.name}", gmin=gmin, reduced=True)
    nodeset = []
    probes = []
    for k, (label, v, guess, kind) in enumerate(states):
        lines += [f"Vp{k} P{k} 0 {vdd}", f"Vh{k} H{k} 0 {vdd}"]
        conn = {p: (f"H{k}" if val else "VGND") for p, val in v.items()}
        if spec.clock_delayed:
            conn["CLKd"] = conn["CLK"]                 # CLK parked: CLKd has followed it
        conn.update({"VPWR": f"P{k}", "VPB": f"P{k}"})
        for o in spec.outputs:
            if o not in conn:
                conn[o] = f"O{k}_{o}"             # each output on its own node
        if spec.name == "cmpbit_1":
            conn["Z"] = f"H{k}" if guess["Z"] else "VGND"
        lines.append(dut.inst(f"s{k}", conn))
        for n, g in guess.items():
            if spec.name != "cmpbit_1":
                nodeset.append(f"v(xs{k}.{n})={g * vdd:g}")
        probes += [f"i(Vp{k})", f"i(Vh{k})"] + [f"v(xs{k}.{n})" for n in spec.dynamic_nodes if n not in spec.pins]
    if nodeset:
        lines.append(".nodeset " + " ".join(nodeset))
    lines += [".control", "op"] + [f"print {p}" for p in probes] + ["quit", ".endc", ".end"]
    return lines, vdd


def op_values(out):
    vals = {}
    for m in re.finditer(r"^(\S+) = (\S+)$", out, re.M):
        try:
            vals[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    return vals


def op_run(dut, corner, states=None):
    spec = dut.spec
    states = states or op_states(spec)
    if not any(guess for _, _, guess, _ in states) and not spec.clock_delayed and spec.name != "cmpbit_1":
        return op_run_each(dut, corner, states)
    lines, vdd = op_deck(dut, corner, states)
    out, _ = run_deck(lines, f"{spec.name} op {corner}", [])
    vals = op_values(out)
    res = []
    for k, (label, v, guess, kind) in enumerate(states):
        ip, ih = vals.get(f"i(vp{k})"), vals.get(f"i(vh{k})")
        if ip is None or ih is None:
            raise KompaError(f"{spec.name} op {corner}: no current for state '{label}'")
        nodes = {n: vals.get(f"v(xs{k}.{n})".lower()) for n in spec.dynamic_nodes if n not in spec.pins}
        res.append({"state": label, "kind": kind, "power_pw": -vdd * (ip + ih) * 1e12, "nodes": nodes})
    return res


def op_run_each(dut, corner, states):
    """States without a .nodeset, one operating point each on one instance (inputs on sources
    set with alter; the bench of the Liberty's leakage, kompa/char/characterize.py leak_script).
    One deck with an instance per state converged, at ff_n40C_1v95, to operating points some pA
    off (o22ai_1: 7.2 pW against 0.02 pW for A1=1, A2=0, B1=0, B2=0; a 1 ms transient settles at
    0.02): each state's own Newton solve is the one to trust at the fA currents measured here."""
    spec = dut.spec
    lines, vdd = header(corner, [dut], f"operating points {spec.name}", gmin=GMIN_LEAK, reduced=True)
    lines.append(f"Vp P 0 {vdd}")
    conn = {"VPWR": "P", "VPB": "P"}
    for p in spec.inputs:
        lines.append(f"Vi{p} I{p} 0 0")
        conn[p] = f"I{p}"
    for o in spec.outputs:
        conn.setdefault(o, f"O_{o}")
    lines.append(dut.inst("s", conn))
    body = []
    for k, (label, v, guess, kind) in enumerate(states):
        body += [f"alter @Vi{p}[dc] = {vdd if v.get(p) else 0}" for p in spec.inputs]
        high = "".join(f" + i(Vi{p})" for p in spec.inputs if v.get(p))
        body += ["op", f"let lk = -(i(Vp){high}) * {vdd}", f'echo "S{k} $&lk"', "destroy all"]
    lines += [".control"] + body + ["quit", ".endc", ".end"]
    out, _ = run_deck(lines, f"{spec.name} op {corner}", [])
    vals = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^S(\d+) (\S+)$", out, re.M)}
    res = []
    for k, (label, v, guess, kind) in enumerate(states):
        if k not in vals:
            raise KompaError(f"{spec.name} op {corner}: no current for state '{label}'")
        res.append({"state": label, "kind": kind, "power_pw": vals[k] * 1e12, "nodes": {}})
    return res


def sleep_one(name, corners=("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", HOLD_CORNER), dut=None):
    """SLEEP high, CLK parked low and high, inputs low and high: every dynamic node within
    10 % of a rail at every corner."""
    spec = cells.get(name)
    dut = dut or lib_dut(name)
    states = [s for s in op_states(spec) if s[3] == "sleep"]
    rows, ok = [], True
    for corner in corners:
        vdd = CORNERS[corner][2]
        for r in op_run(dut, corner, states):
            for n, v in r["nodes"].items():
                good = v is not None and (v <= TOL * vdd or v >= (1 - TOL) * vdd)
                ok &= good
                rows.append({"corner": corner, "state": r["state"], "node": n, "v": v, "power_pw": r["power_pw"],
                             "pass": good})
    worst = sleep_worst(rows, lambda c: CORNERS[c][2])
    return {"cell": name, "rows": rows, "pass": ok,
            "summary": f"{len(rows)} node checks, worst distance from a rail {worst * 1e3:.2f} mV: "
                       f"{'PASS' if ok else 'FAIL'}"}


LEAK_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95", HOLD_CORNER)
# every static cell with devices; tap and fill cells have none (listed as such), and the sequential
# cells' leakage depends on the stored bit as well, which an operating point cannot set: theirs is
# in the Liberty (kompa/bench/seqchar.py: the bit set by a transient, the current after 1 ms)
STATIC_LEAK_CELLS = [n for n in cells.names() if cells.get(n).kind not in ("clocked", "seq")
                     and any(True for _ in cells.get(n).devices())]
NO_DEVICE_CELLS = [n for n in cells.names() if not any(True for _ in cells.get(n).devices())]
SEQ_CELLS = [n for n in cells.names() if cells.get(n).kind == "seq"]
LEAK_CELLS = DYN_CELLS + STATIC_LEAK_CELLS
LEAK_SECTIONS = ("Dynamic cells", "Static cells")     # the sections whose rows are per cell


def static_states(spec):
    from itertools import product
    ins = list(spec.inputs)
    return [(", ".join(f"{p}={b}" for p, b in zip(ins, bits)) or "(no inputs)", dict(zip(ins, bits)), {}, "parked")
            for bits in product((0, 1), repeat=len(ins))]


def leakage_one(name, corners=LEAK_CORNERS):
    spec = cells.get(name)
    dut = lib_dut(name)
    states = static_states(spec) if spec.kind != "clocked" else op_states(spec)
    out = {}
    for corner in corners:
        out[corner] = op_run(dut, corner, states)
    tt = out[corners[0]]
    parked = [r["power_pw"] for r in tt if r["kind"] == "parked"]
    sleep = [r["power_pw"] for r in tt if r["kind"] == "sleep"]
    s = f"tt parked {min(parked):.1f}..{max(parked):.1f} pW" + (f", sleep {min(sleep):.1f}..{max(sleep):.1f} pW" if sleep else "")
    return {"cell": name, "corners": out, "summary": s}


def leak_rows(name, result):
    """The table lines of one cell's leakage_one result."""
    rows = []
    first = result["corners"][LEAK_CORNERS[0]]
    for k, st in enumerate(first):
        vals = [result["corners"][cn][k]["power_pw"] for cn in LEAK_CORNERS]
        node = ", ".join(f"{n} {v:.3f}" for n, v in st["nodes"].items() if v is not None) or "-"
        rows.append(f"| {cells.get(name).full} | {st['state']} | {st['kind']} | "
                    + " | ".join(f"{v:.1f}" if abs(v) < 1e5 else f"{v:.3g}" for v in vals) + f" | {node} |")
    return rows


def leak_table_head():
    return ["| cell | state | kind | " + " | ".join(f"{c} (pW)" for c in LEAK_CORNERS) + " | dn at tt (V) |",
            "|---|---|---|" + "---|" * len(LEAK_CORNERS) + "---|"]


def committed_leak_rows(path):
    """{cell: [table lines]} of the per-cell tables of a report, for the cells of the library whose
    rows have this bench's columns (a row of other corners is not kept)."""
    rows = {}
    if not os.path.exists(path):
        return rows
    full = {cells.get(n).full: n for n in LEAK_CELLS}
    head = leak_table_head()[0]
    sec, ok = None, False
    for ln in open(path).read().splitlines():
        if ln.startswith("## "):
            sec = ln[3:].split(" (")[0].strip()
            ok = False
        elif sec in LEAK_SECTIONS and ln.startswith("| cell |"):
            ok = ln == head
        elif sec in LEAK_SECTIONS and ok and ln.startswith("| kompa__"):
            c = ln.split("|")[1].strip()
            if c in full:
                rows.setdefault(full[c], []).append(ln)
    return rows


def parse_leak_row(line):
    """(state, kind, {corner: pW}) of a table line."""
    c = [x.strip() for x in line.strip().strip("|").split("|")]
    return c[1], c[2], dict(zip(LEAK_CORNERS, (float(v) for v in c[3:3 + len(LEAK_CORNERS)])))


def leakage_report(results, path=None):
    """reports/leakage.md: the per-cell tables with the rows of the cells in results (leakage_one
    results) and, for every other cell, the rows the report has (a run for some cells keeps the
    others' rows); the summaries from the table as written; the other targets' sections kept."""
    path = path or os.path.join(REPORTS, "leakage.md")
    kept = committed_leak_rows(path)
    rows = {c: leak_rows(c, results[c]) if c in results else kept.get(c) for c in LEAK_CELLS}
    lines = ["# KOMPA leakage per parked state",
             "",
             "Made by `make leakage` (`python3 -m kompa.bench.dynamic leakage`; `CELL=` re-measures some cells and",
             "keeps the other cells' rows). ngspice operating point on the",
             "extracted netlists (build/pex, Magic with parasitic C), kit models; leakage power = DC power from the",
             "cell's supply (VPWR and VPB) plus every input held high, at gmin = 1e-15 S (ngspice's default 1e-12 S",
             "would add about 1.8 pA across every junction, more than the off current being measured).",
             "Static cells: one instance, one operating point per input state (as the Liberty's leakage_power is",
             "measured; a deck with an instance per state converged some pA off at ff_n40C_1v95). Dynamic cells:",
             "an instance per state; bistable dynamic nodes are steered into the named state with .nodeset; the table",
             "lists the node voltage the operating point settled at, so a state that cannot hold shows it.",
             "CLKd is parked with CLK (it has followed it by the time the clock is parked).",
             "",
             f"Corners: {', '.join(LEAK_CORNERS)} (section, temperature, VDD as named).", ""]
    for title, group in (("Dynamic cells (this library's domino and conditional-precharge cells)", DYN_CELLS),
                         ("Static cells", STATIC_LEAK_CELLS)):
        lines += [f"## {title}", ""]
        if title.startswith("Static"):
            lines += ["Every static cell, by the same bench, one row per input state. "
                      + ", ".join(cells.get(c).full for c in NO_DEVICE_CELLS)
                      + " hold no devices and leak nothing. The sequential cells ("
                      + ", ".join(SEQ_CELLS) + ") are not here: their leakage depends on the stored bit as"
                      " well as on the inputs, and an operating point cannot set the bit; lib/kompa__<corner>.lib"
                      " has it per input state and stored bit (`make seqlib`: the bit set by a transient, the"
                      " supply current after 1 ms).", ""]
        lines += leak_table_head()
        for c in group:
            lines += rows[c] or []
        missing = [c for c in group if not rows[c]]
        if missing:
            lines += ["", "Not measured yet (`make leakage CELL=...`): " + ", ".join(missing) + "."]
        lines.append("")
    table = {c: [parse_leak_row(r) for r in rs] for c, rs in rows.items() if rs}
    lines += sleep_summary(table)
    lines += leg_study(table)
    write_report(path, "\n".join(lines) + "\n")


def sleep_summary(table):
    """SLEEP against the normal parked states of the conditional-precharge cells, from the table."""
    cp = [c for c in DYN_CELLS if cells.get(c).sleep and c in table]
    if not cp:
        return []
    lines = ["## SLEEP against the normal parked states (conditional-precharge cells)", "",
             "| cell | corner | lowest SLEEP state (pW) | parked, dn high (pW) | parked, dn low (pW) | saving vs dn high |",
             "|---|---|---|---|---|---|"]
    for c in cp:
        for cn in LEAK_CORNERS:
            sl = least(v[cn] for st, kind, v in table[c] if kind == "sleep")
            hi = [v[cn] for st, kind, v in table[c] if kind == "parked" and "dn high" in st]
            lo = [v[cn] for st, kind, v in table[c] if kind == "parked" and "dn low" in st]
            lines.append(f"| {cells.get(c).full} | {cn} | {sl:.1f} | {least(hi):.1f}..{greatest(hi):.1f} | "
                         f"{least(lo):.1f}..{greatest(lo):.1f} | {least(hi) / sl:.1f}x |")
    return lines + ["",
                    "SLEEP parks dn low (X = 1): every pull-down then sees Vds = 0, and what is left to leak is the",
                    "keeper pfet (off, Vds = VDD), the output nfet and, with CLK low, M2 (with CLK high: M1). The lowest",
                    "SLEEP state is the one with CLK parked low. Where the hvt pfets' off current dominates (25 C, ff -40 C)",
                    "the SLEEP state is not below the dn-high parked state, whose only full-Vds pfet is the output pfet;",
                    "where the nfets dominate (100 C) SLEEP is the lowest state by the factor in the last column.",
                    "A factor below 1 is reported as measured, not hidden.", ""]


def leg_study(table):
    """The macro's compare leg per bit: a static xor2_1 against cmpbit_1 plus the two inv_1 that
    make its AN and BN, mean leakage over the four (A, B) states, from the rows of the table."""
    if not all(c in table for c in ("xor2_1", "cmpbit_1", "inv_1")):
        return []
    from kompa.check import flow

    def by_state(c, cn):
        out = {}
        for st, kind, v in table[c]:
            a = dict(re.findall(r"\b(A|B)=([01])\b", st))
            out[tuple(int(a[p]) for p in ("A", "B") if p in a)] = v[cn]
        return out

    def mean(v):
        return sum(v) / len(v)
    sites = {c: flow.layout(c).meta["sites"] for c in ("xor2_1", "cmpbit_1", "inv_1")}
    lines = ["## Compare leg per bit: xor2_1 against cmpbit_1 + 2 inv_1", "",
             "The macro needs A != B per bit. A static xor2_1 leg takes A and B; a cmpbit_1 leg (pull-down",
             "stacks on a shared dynamic node) also needs AN and BN, i.e. two inv_1 per bit. Mean over the four",
             "(A, B) states of the rows above (the inverters at A and at B).", "",
             "| leg | sites | " + " | ".join(f"{c} (pW)" for c in LEAK_CORNERS) + " |",
             "|---|---|" + "---|" * len(LEAK_CORNERS)]
    xo, cm = [], []
    for cn in LEAK_CORNERS:
        x = by_state("xor2_1", cn)
        c = by_state("cmpbit_1", cn)
        i = {k[0]: v for k, v in by_state("inv_1", cn).items()}
        states = [(a, b) for a in (0, 1) for b in (0, 1)]
        xo.append(mean([x[s] for s in states]))
        cm.append(mean([c[s] + i[s[0]] + i[s[1]] for s in states]))
    lines.append(f"| xor2_1 | {sites['xor2_1']} | " + " | ".join(f"{v:.1f}" for v in xo) + " |")
    lines.append(f"| cmpbit_1 + 2 inv_1 | {sites['cmpbit_1'] + 2 * sites['inv_1']} | "
                 + " | ".join(f"{v:.1f}" for v in cm) + " |")
    lower = [cn for cn, a, b in zip(LEAK_CORNERS, xo, cm) if b < a]
    who = (f"The cmpbit_1 leg leaks less at {', '.join(lower)}, the xor2_1 leg at the other corners."
           if lower else "The xor2_1 leg leaks less at every corner.")
    lines += ["", f"{who} The cmpbit_1 leg takes {sites['cmpbit_1'] + 2 * sites['inv_1'] - sites['xor2_1']:+d} sites per bit and",
              "hangs sixteen drains and a macro-wide wire on one keeper (charge sharing, noise margin), which a",
              "static leg feeding dor16_cp's gates avoids. The macro uses static legs: xor2l_1, the low-leakage",
              "xor2_1 of the macro sleep leakage study below (reports/macro.md).", ""]
    return lines


# ------------------------------------------------------------------------------------------
# ckdly_1: CLKd follows CLK, delayed by Td within the limits of the sizing study
# ------------------------------------------------------------------------------------------
CKDLY_CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")


def ckdly_one(dut=None, load_dut=None, cycles=4):
    """Td (CLK rise -> CLKd rise, 50 %) and the fall delay at tt / ss / ff, CLKd loaded by the
    CLKd pin of the extracted dor16_cp (the larger M1); CLKd must equal CLK at the end of every
    half cycle (full swing), Td(ss) >= TD_SS_MIN and Td(ff) <= TD_FF_MAX (kompa/cells/dynamic.py)."""
    from kompa.cells.dynamic import TD_SS_MIN_PS, TD_FF_MAX_PS
    dut = dut or lib_dut("ckdly_1")
    load_dut = load_dut or lib_dut("dor16_cp")
    P = PERIOD
    rows, ok = {}, True
    decks = []
    for corner in CKDLY_CORNERS:
        lines, vdd = header(corner, [dut, load_dut], "ckdly")
        lines += [clock_src("clk", "CLK", vdd), dut.inst("c", {"CLK": "CLK", "CLKd": "CLKd"}),
                  load_dut.inst("l", cp_conn(load_dut.spec, {}, clk="VGND", clkd="CLKd", out="XL"))]
        names = _finish(lines, ["v(CLK)", "v(CLKd)"], ["CLK", "CLKd"], T0 + cycles * P, step=5e-12)
        decks.append((corner, lines, names, vdd))
    with ThreadPoolExecutor(max_workers=len(decks)) as ex:
        outs = list(ex.map(lambda d: run_deck(d[1], f"ckdly {d[0]}", ["w.txt"])[1]["w.txt"], decks))
    for (corner, _, names, vdd), tab in zip(decks, outs):
        w = columns(tab, names, f"ckdly {corner}")
        follow = True
        for k in range(cycles):
            for half, lvl in ((0.45, 1), (0.95, 0)):
                v = value_at(w, "CLKd", T0 + (k + half) * P)
                follow &= abs(v - lvl * vdd) <= TOL * vdd
        tr = [crossing(w["t"], w["CLKd"], vdd / 2, T0 + k * P, T0 + (k + 0.5) * P, 1) for k in range(1, cycles)]
        tf = [crossing(w["t"], w["CLKd"], vdd / 2, T0 + (k + 0.5) * P, T0 + (k + 1) * P, -1) for k in range(1, cycles)]
        td = slowest_edge_ps(tr, lambda k: T0 + k * P, EDGE)
        tdf = slowest_edge_ps(tf, lambda k: T0 + (k + 0.5) * P, EDGE)
        lim_ok = True
        if corner.startswith("ss"):
            lim_ok = td is not None and td >= TD_SS_MIN_PS
        if corner.startswith("ff"):
            lim_ok = td is not None and td <= TD_FF_MAX_PS
        good = follow and td is not None and tdf is not None and lim_ok
        ok &= good
        rows[corner] = {"td_rise_ps": td, "td_fall_ps": tdf, "follows_clk": follow, "pass": good}
    s = ", ".join(f"{c.split('_')[0]} Td {r['td_rise_ps']:.0f} ps" if r["td_rise_ps"] else f"{c.split('_')[0]} no CLKd edge"
                  for c, r in rows.items())
    return {"corners": rows, "td_ss_min_ps": TD_SS_MIN_PS, "td_ff_max_ps": TD_FF_MAX_PS, "pass": ok,
            "summary": f"{s}: {'PASS' if ok else 'FAIL'}"}


# ------------------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------------------
def _f(v, fmt="{:.0f}", none="-"):
    return none if v is None else fmt.format(v)


def sizing_choice(data):
    """The rule of reports/sizing_cp.md, per cell: keep the points that
      (1) complete the precharge at ss within SIZING_TDMIN_SS_MAX of window,
      (2) show no output glitch in contention (X dip <= 10 % VDD) at tt, ss and ff,
      (3) hold dn within 10 % VDD at ff 100 C with noise pulses,
      (4) have UNG >= SIZING_UNG_MIN x VDD at every corner;
    among them take the lowest product of the tt delay (the larger of A->X rise and CLK->X fall)
    and the tt energy (one X rise + fall, plus one contention cycle)."""
    out = {}
    for cell, pts in data.items():
        keep = []
        for pt in pts:
            c = pt["corners"]
            why = []
            ss, tt = c["ss_100C_1v60"], c["tt_025C_1v80"]
            if ss.get("td_min_ps") is None or ss["td_min_ps"] > SIZING_TDMIN_SS_MAX:
                why.append("precharge at ss")
            if any(c[k]["x_dip"] > TOL * CORNERS[k][2] for k in SIZING_CORNERS):
                why.append("contention glitch")
            if not c[HOLD_CORNER]["pass"]:
                why.append("hold droop")
            for k in SIZING_CORNERS:
                u = c[k]["ung_v"] if c[k]["ung_v"] is not None else c[k].get("ung_above_v")
                if u is None or u < SIZING_UNG_MIN * CORNERS[k][2]:
                    why.append(f"UNG at {k.split('_')[0]}")
                    break
            if tt["t_eval_ps"] is None or tt["t_pre_ps"] is None:
                why.append("no delay at tt")
            pt["rejected"] = why
            if not why:
                pt["score"] = greatest((tt["t_eval_ps"], tt["t_pre_ps"])) * (tt["e_toggle_fj"] + tt["e_hi_fj"])
                keep.append(pt)
        out[cell] = least(keep, key=lambda p: p["score"]) if keep else None
    return out


def _tdmin_ss_max():
    from kompa.cells.dynamic import TD_MIN_SS_PS
    return TD_MIN_SS_PS


SIZING_TDMIN_SS_MAX = _tdmin_ss_max()   # ps: ckdly_1 gives >= 1.5x this at ss and <= 200 ps at ff
SIZING_UNG_MIN = 0.3           # x VDD, 50 ps pulse on every input


def sizing_report(data, confirm=None):
    from kompa.cells.dynamic import CP_DEFAULT
    choice = sizing_choice(data)
    L = ["# Sizing study: conditional-precharge buffer (dor8_cp, dor16_cp)", "",
         "Made by `make sizing` (`python3 -m kompa.bench.dynamic sizing`). Every point is a real layout from the",
         "same generator as the library cell (kompa/cells/dynamic.py `cp_spec`), extracted with parasitic C by Magic",
         "and simulated with the kit models; CLKd comes from the extracted ckdly_1 (except the Td_min column,",
         "which uses ideal delayed clocks). Load 10 fF on X. 200 MHz, 50 % duty, 10 ps edges.", "",
         "Swept: keeper (hvt pfet, W and number in series, L = 0.15 each), the pull-up series pair (M1 pfet on CLKd,",
         "M2 nfet on CLK, equal W) and the pull-down nfet of each input (the paper's M6, L = 0.18). Fixed: output",
         f"inverter nfet {CP_DEFAULT['wno']} / pfet {CP_DEFAULT['wpo']} um (its trip point must sit below the level the",
         "nfet M2 can precharge dn to: VDD - Vtn; a weaker pfet lowers it by only ~50 mV at ss and slows A->X by 40 %),",
         f"SLEEP nfet {CP_DEFAULT['wsl']} um. The paper's 27 Lmin and Wp:Wn = 2 are not used.", "",
         "Columns (per corner tt = tt 1.80 V 25 C, ss = ss 1.60 V 100 C, ff = ff 1.95 V -40 C):",
         "- K: keeper ratio = (W/L of the keeper stack) / (W/L of one pull-down).",
         "- Td_min: the shortest precharge window (ideal CLKd delay) after which dn reaches 0.9 VDD and X falls",
         "  below 0.1 VDD within the CLK-high phase, with every input falling together before the CLK rise",
         "  (their gate-drain coupling pulls dn below VGND: the worst case). Steps: "
         + ", ".join(f"{t * 1e12:.0f}" for t in TD_LIST) + " ps.",
         "- A->X: evaluation delay (an input rises during CLK high, dn held by the keeper; 50 %-50 %).",
         "- CK->X: precharge delay (CLK rise to X fall after the inputs went low).",
         "- E: energy per output rise + fall (cell supply plus its CLK and CLKd pins, fJ); Ec: energy of one",
         "  cycle with an input held high (the contention of the precharge window).",
         "- UNG: unity noise gain, the amplitude of a 50 ps pulse (10 ps edges) on every input at once, dn held",
         "  by the keeper (CLK parked low), at which the noise peak at X equals it; '>' = above the swept range",
         f"  ({UNG_RANGE[0]}-{UNG_RANGE[1]} VDD, {UNG_STEPS} amplitudes: the response is a step, so the resolution is "
         f"{(UNG_RANGE[1] - UNG_RANGE[0]) / (UNG_STEPS - 1):.3f} VDD).",
         "- bump: dn's peak while an input is held high across the precharge window (contention), at ff.",
         f"- droop: hold test at ff 1.95 V 100 C, CLK parked low, {SWEEP_HOLD_TIME * 1e9:.0f} ns with a noise pulse of "
         f"{NOISE_FRACTION} VDD on every input every {NOISE_EVERY * 1e9:.0f} ns (the invariant bench holds 1 us).", "",
         "Rule: " + " ".join(sizing_choice.__doc__.split()) .replace("SIZING_TDMIN_SS_MAX", f"{SIZING_TDMIN_SS_MAX} ps")
         .replace("SIZING_UNG_MIN", f"{SIZING_UNG_MIN}"), ""]
    for cell, pts in data.items():
        L += [f"## {cell}", "",
              "| keeper W x n | pull-up M1/M2 | pull-down | K | Td_min ss/tt/ff (ps) | A->X tt/ss/ff (ps) | "
              "CK->X tt/ss/ff (ps) | E tt (fJ) | Ec tt (fJ) | UNG tt/ss/ff (V) | bump ff (V) | droop (mV) | verdict |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        ch = choice[cell]
        for pt in pts:
            p, c = pt["params"], pt["corners"]
            cs = [c[k] for k in SIZING_CORNERS]
            u = lambda x: (_f(x["ung_v"], "{:.2f}") if x["ung_v"] is not None else
                           (f">{x['ung_above_v']:.2f}" if x.get("ung_above_v") else "-"))
            verdict = f"**chosen** ({pt['score'] / 1e3:.1f} ps.pJ)" if ch is not None and pt["tag"] == ch["tag"] else \
                ("; ".join(pt["rejected"]) if pt["rejected"] else f"ok ({pt['score'] / 1e3:.1f} ps.pJ)")
            L.append(f"| {p['wk']:g} x {p['kstack']} | {p['w1']:g}/{p['w2']:g} | {p['wpd']:g} | {pt['keeper_ratio']:.2f} | "
                     + "/".join(_f(x["td_min_ps"]) for x in (cs[1], cs[0], cs[2])) + " | "
                     + "/".join(_f(x["t_eval_ps"]) for x in cs) + " | "
                     + "/".join(_f(x["t_pre_ps"]) for x in cs) + " | "
                     + f"{cs[0]['e_toggle_fj']:.1f} | {cs[0]['e_hi_fj']:.1f} | "
                     + "/".join(u(x) for x in cs) + f" | {cs[2]['dn_bump']:.2f} | "
                     + f"{c[HOLD_CORNER]['droop_v'] * 1e3:.0f} | {verdict} |")
        L.append("")
        if ch:
            p = ch["params"]
            L += [f"Choice for {cell}: keeper {p['wk']:g} x {p['kstack']} (K = {ch['keeper_ratio']:.2f}), pull-up "
                  f"{p['w1']:g}/{p['w2']:g}, pull-down {p['wpd']:g} um.", ""]
    if confirm:
        L += ["## Confirmation on the library cells", "",
              "The chosen points are the library cells (kompa/cells/dynamic.py CP_SIZES); the same metrics, "
              "measured on `make pex` netlists of the library cells:", "",
              "| cell | corner | Td (ckdly_1, ps) | Td_min (ps) | A->X (ps) | CK->X (ps) | E (fJ) | Ec (fJ) | UNG (V) | precharge with ckdly_1 |",
              "|---|---|---|---|---|---|---|---|---|---|"]
        for cell, rs in confirm.items():
            for corner, x in rs.items():
                L.append(f"| {cell} | {corner} | {_f(x['td_ps'])} | {_f(x['td_min_ps'])} | {_f(x['t_eval_ps'])} | "
                         f"{_f(x['t_pre_ps'])} | {x['e_toggle_fj']:.1f} | {x['e_hi_fj']:.1f} | "
                         f"{_f(x['ung_v'], '{:.2f}') if x['ung_v'] is not None else '>' + _f(x.get('ung_above_v'), '{:.2f}')} | "
                         f"{'yes' if x['pre_ok'] else 'NO'} |")
        L.append("")
    write_atomic(os.path.join(REPORTS, "sizing_cp.md"), "\n".join(L) + "\n")
    return choice


def _rows(L, kind, names, head, row):
    """Append a table of the saved `kind` results of names (one row each) when there are any."""
    found = [(n, r) for n, r in ((n, load(kind, n)) for n in names) if r]
    if found:
        L += head + [row(n, r) for n, r in found] + [""]


# the report's title and opening lines (`make faults`, tests/faultkit.py, writes its section under them too)
REPORT_HEAD = ["# Dynamic cells: invariant benches and faults", "",
               "Made by `make dynamic` (`python3 -m kompa.bench.dynamic ...`) and `make faults` (tests/faultkit.py) from",
               "extracted netlists (Magic, parasitic C) with the kit models. Load 10 fF on every output. CP cells get",
               "CLKd from the extracted ckdly_1.", ""]


def dynamic_report():
    """reports/dynamic.md from the saved results of the invariant benches (the faults' section is
    `make faults`'s: kept as the committed report has it)."""
    L = list(REPORT_HEAD)
    names = DYN_CELLS
    g = [(n, c, load("glitch", f"{n}.{c}")) for n in CP_CELLS + DOMINO_CELLS for c in SIZING_CORNERS]
    if any(x[2] for x in g):
        L += ["## No-glitch (inputs held 22 cycles per state at 200 MHz, 50 % duty, 10 ps edges)", "",
              "Max deviation of X from the rail OR(inputs), from the end of the first CLK-high phase of the state",
              "to the next input change (21.25 cycles); 'pulses' = whole cycles in which X leaves the 10 % band.",
              "On dbuf_1 / dor8_1 (standard footless domino) the same bench is the reference: their precharge pulse.",
              "", "| cell | corner | state | max deviation (% VDD) | pulses | dn min..max (V) | E per cycle (fJ) | verdict |",
              "|---|---|---|---|---|---|---|---|"]
        for n, c, r in g:
            if not r:
                continue
            for s in r["states"]:
                ref = n in DOMINO_CELLS
                L.append(f"| {n} | {c} | {s['state']} | {100 * s['max_dev_frac']:.1f} | {s['cycles_out_of_band']} | "
                         f"{s['dn_min']:.2f}..{s['dn_max']:.2f} | {s['e_per_cycle_fj']:.1f} | "
                         f"{'reference' if ref else ('PASS' if s['pass'] else 'FAIL')} |")
        L.append("")
    _rows(L, "hold", CP_CELLS + DOMINO_CELLS,
          [f"## Hold droop ({HOLD_CORNER}: ff, 1.95 V, 100 C)", "",
           f"dn precharged, clock parked (CP cells: CLK low, SLEEP low; standard domino: CLK high, the evaluate "
           f"phase), every input low with a {UNG_WIDTH * 1e12:.0f} ps noise pulse of {NOISE_FRACTION} VDD on all "
           f"inputs every {NOISE_EVERY * 1e9:.0f} ns. Droop = VDD - min(dn) over the whole hold. Limit 10 % VDD.", "",
           "| cell | hold (ns) | pulses | noise (V) | droop (mV) | % VDD | dn at end (V) | X max (V) | verdict |",
           "|---|---|---|---|---|---|---|---|---|"],
          lambda n, r: f"| {n} | {r['hold_ns']:.0f} | {r['pulses']} | {r['noise_amp_v']:.2f} | {r['droop_v'] * 1e3:.1f} | "
                       f"{100 * r['droop_frac']:.2f} | {r['dn_end']:.3f} | {r['x_max']:.3f} | "
                       f"{'PASS' if r['pass'] else 'FAIL'} |")
    _rows(L, "float", CP_CELLS,
          ["Information (not a check of the issue): the keeper holds dn only high. After a CP cell evaluated "
           "low, with CLK parked low and the inputs falling, nothing drives dn; it starts below VGND (the inputs' "
           "gate-drain coupling) and drifts:", "",
           "| cell | corner | hold (ns) | dn after the inputs fall (V) | dn at end (V) | X flips after (ns) |",
           "|---|---|---|---|---|---|"],
          lambda n, r: f"| {n} | {r['corner']} | {r['hold_ns']:.0f} | {r['dn_start']:.3f} | {r['dn_end']:.3f} | "
                       f"{_f(r['x_flip_ns'], '{:.0f}', 'no flip')} |")
    s = [(n, load("sleep", n)) for n in CP_CELLS]
    if any(x[1] for x in s):
        L += ["## Sleep (SLEEP high, CLK parked; operating point)", "",
              "| cell | corner | state | node | V | power (pW) | verdict |", "|---|---|---|---|---|---|---|"]
        for n, r in s:
            if r:
                for x in r["rows"]:
                    L.append(f"| {n} | {x['corner']} | {x['state']} | {x['node']} | {x['v']:.4f} | {x['power_pw']:.1f} | "
                             f"{'PASS' if x['pass'] else 'FAIL'} |")
        L.append("")
    f = [(n, c, load("function", f"{n}.{c}")) for n in names if n != "ckdly_1" for c in SIZING_CORNERS]
    if any(x[2] for x in f):
        L += ["## Function (truth table, cycle by cycle)", "",
              "CP cells: inputs change in the middle of CLK low; X sampled at the end of CLK high and at the end of",
              "CLK low (it must hold). Standard domino and cmpbit_1: inputs high only during evaluation; output",
              "sampled at the end of evaluation and of precharge. Vector sets: see `function_vectors`.", "",
              "| cell | corner | cycles | samples passed | verdict |", "|---|---|---|---|---|"]
        for n, c, r in f:
            if r:
                L.append(f"| {n} | {c} | {r['vectors']} | {r['checks'] - r['n_fail']}/{r['checks']} | "
                         f"{'PASS' if r['pass'] else 'FAIL: ' + r['fails'][0]} |")
        L.append("")
    k = load("ckdly", "ckdly_1")
    if k:
        L += ["## ckdly_1 (CLKd loaded by the CLKd pin of dor16_cp)", "",
              f"Limits: Td(ss) >= {k['td_ss_min_ps']} ps, Td(ff) <= {k['td_ff_max_ps']} ps.", "",
              "| corner | Td = CLK rise -> CLKd rise (ps) | CLK fall -> CLKd fall (ps) | CLKd follows CLK | verdict |",
              "|---|---|---|---|---|"]
        for c, r in k["corners"].items():
            L.append(f"| {c} | {_f(r['td_rise_ps'])} | {_f(r['td_fall_ps'])} | {r['follows_clk']} | "
                     f"{'PASS' if r['pass'] else 'FAIL'} |")
        L.append("")
    write_report(os.path.join(REPORTS, "dynamic.md"), "\n".join(L) + "\n")


# ------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------
def _cells_arg(arg, default):
    if not arg:
        return list(default)
    out = []
    for n in arg.replace(",", " ").split():
        cells.get(n)
        if n not in DYN_CELLS:
            raise KompaError(f"{n} is not a dynamic cell (dynamic cells: {', '.join(DYN_CELLS)})")
        out.append(n)
    return out


def cmd_glitch(names, corners, jobs):
    jobs_l = [(f"{n}.{c}", (lambda n=n, c=c: glitch_one(n, c))) for n in names for c in corners]
    res = run_parallel(jobs_l, jobs, "glitch")
    for k, r in res.items():
        save("glitch", k, r)
    return [k for k, r in res.items() if not r["pass"] and k.split(".")[0] in CP_CELLS]


def cmd_hold(names, jobs):
    ck = lib_dut("ckdly_1")
    res = run_parallel([(n, (lambda n=n: hold_one(lib_dut(n), ck))) for n in names], jobs, "hold")
    for k, r in res.items():
        save("hold", k, r)
    fl = run_parallel([(n, (lambda n=n: {"summary": "done", **float_low_one(lib_dut(n), ck)})) for n in names
                       if n in CP_CELLS], jobs, "hold (dn low, information)")
    for k, r in fl.items():
        save("float", k, r)
    return [k for k, r in res.items() if not r["pass"]]


def cmd_sleep(names, jobs):
    res = run_parallel([(n, (lambda n=n: sleep_one(n))) for n in names], jobs, "sleep")
    for k, r in res.items():
        save("sleep", k, r)
    return [k for k, r in res.items() if not r["pass"]]


def cmd_function(names, corners, jobs):
    res = run_parallel([(f"{n}.{c}", (lambda n=n, c=c: function_one(n, c))) for n in names for c in corners],
                       jobs, "function")
    for k, r in res.items():
        save("function", k, r)
    return [k for k, r in res.items() if not r["pass"]]


def cmd_ckdly():
    r = ckdly_one()
    log(f"[1/1] ckdly ckdly_1: {r['summary']}")
    save("ckdly", "ckdly_1", r)
    return [] if r["pass"] else ["ckdly_1"]


def cmd_leakage(names, jobs):
    """Measure names; the report gets their rows (a cell that failed keeps the rows it has)."""
    res = run_parallel([(n, (lambda n=n: leakage_one(n))) for n in names], jobs, "leakage")
    bad = [k for k, r in res.items() if "error" in r]
    good = {k: r for k, r in res.items() if "error" not in r}
    if good:
        path = os.path.join(WORK, "leakage.json")
        old = json.load(open(path)) if os.path.exists(path) else {}
        write_atomic(path, json.dumps({**old, **good}, indent=1, sort_keys=True) + "\n")
        leakage_report(good)
        log("leakage: reports/leakage.md")
    return bad


def _leak_cells_arg(arg):
    """The cells of a leakage run: every dynamic and static cell, or those named."""
    if not arg:
        return list(LEAK_CELLS)
    out = []
    for n in arg.replace(",", " ").split():
        cells.get(n)
        if n in SEQ_CELLS:
            raise KompaError(f"{n} is a sequential cell: its leakage per stored bit is in lib/kompa__<corner>.lib "
                             "(make seqlib)")
        if n in NO_DEVICE_CELLS:
            raise KompaError(f"{n} holds no devices: it leaks nothing")
        out.append(n)
    return out


def cmd_sizing(jobs, rerun=True):
    from kompa.cells.dynamic import CP_SIZES
    path = os.path.join(WORK, "sizing.json")
    if rerun or not os.path.exists(path):
        data = sizing(jobs=jobs)
    else:
        data = json.load(open(path))
    # confirmation: the library cells, every corner
    ck = lib_dut("ckdly_1")
    confirm = {}
    for n in CP_CELLS:
        d = lib_dut(n)
        confirm[n] = {}
        for c in SIZING_CORNERS:
            r = cp_metrics(d, ck, c)
            confirm[n][c] = r
            log(f"sizing: confirmed {n} {c}")
    choice = sizing_report(data, confirm)
    keep = ("td_min_ps", "t_eval_ps", "t_pre_ps", "td_ps", "e_toggle_fj", "e_hi_fj", "e_lo_fj", "ung_v", "dn_bump",
            "x_dip", "pre_ok", "droop_v", "pass")
    short = {"choice": {n: (c["params"] if c else None) for n, c in choice.items()},
             "rule": " ".join(sizing_choice.__doc__.split()),
             "confirm": {n: {c: {k: v for k, v in x.items() if k in keep} for c, x in rs.items()}
                         for n, rs in confirm.items()}}
    write_atomic(os.path.join(REPORTS, "sizing_cp.json"), json.dumps(short, indent=1, sort_keys=True) + "\n")
    bad = []
    for n, ch in choice.items():
        if ch is None:
            bad.append(f"{n}: no sweep point meets the rule")
        elif ch["params"] != CP_SIZES[n]:
            bad.append(f"{n}: library sizes {CP_SIZES[n]} differ from the choice {ch['params']}")
    log("sizing: reports/sizing_cp.md")
    return bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.bench.dynamic", description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=["glitch", "hold", "sleep", "function", "ckdly", "leakage", "sizing",
                                      "sizing-report", "report", "dynamic", "all"])
    ap.add_argument("--cell", default="", help="dynamic cell(s), comma separated (leakage: any cell with devices "
                                               "but the sequential ones)")
    ap.add_argument("--corner", default="", help="corner(s) for glitch/function (default tt, ss, ff)")
    ap.add_argument("-j", "--jobs", type=int, default=3, help="ngspice/magic processes at once (default 3)")
    args = ap.parse_args(argv)
    t = time.time()

    def body():
        from kompa.verify import need_tool
        for tool in ("magic", "netgen", "ngspice"):
            need_tool(tool)
        set_jobs(args.jobs)
        corners = [c for c in args.corner.replace(",", " ").split()] or list(SIZING_CORNERS)
        for c in corners:
            if c not in CORNERS:
                raise KompaError(f"unknown corner '{c}' (known: {', '.join(CORNERS)})")
        fails = []
        w = args.what
        if w in ("glitch", "dynamic", "all"):
            fails += cmd_glitch(_cells_arg(args.cell, CP_CELLS + DOMINO_CELLS), corners, args.jobs)
        if w in ("hold", "dynamic", "all"):
            fails += cmd_hold(_cells_arg(args.cell, CP_CELLS + DOMINO_CELLS), args.jobs)
        if w in ("sleep", "dynamic", "all"):
            fails += cmd_sleep(_cells_arg(args.cell, CP_CELLS), args.jobs)
        if w in ("function", "dynamic", "all"):
            fails += cmd_function(_cells_arg(args.cell, [n for n in DYN_CELLS if n != "ckdly_1"]), corners, args.jobs)
        if w in ("ckdly", "dynamic", "all"):
            fails += cmd_ckdly()
        if w in ("leakage", "all"):
            fails += cmd_leakage(_leak_cells_arg(args.cell), args.jobs)
        if w in ("sizing", "all"):
            fails += cmd_sizing(args.jobs)
        if w == "sizing-report":
            fails += cmd_sizing(args.jobs, rerun=False)
        if w not in ("leakage", "sizing", "sizing-report"):
            dynamic_report()
            log("report: reports/dynamic.md")
        log(f"done in {time.time() - t:.0f} s")
        return report_failures("kompa.bench.dynamic", fails)
    return run_main("kompa.bench.dynamic", body)


if __name__ == "__main__":
    sys.exit(main())
