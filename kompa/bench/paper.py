"""The source paper's comparison ("Conditional Precharge Dynamic Buffer Circuit", Tables 1-4) on
extracted SKY130 cells, and the survey's unity-noise-gain test.

    python3 -m kompa.bench.paper table|temp|noise|report|all [-j 3]

table  functions A, A.B, A+B, A+B+C+D, each as footless domino (domino_spec, the dbuf_1 / dor8_1
       generator) and as conditional precharge (cp_spec, the dor8_cp generator); A.B takes the
       two-input cell of the same generator with its parallel pull-downs rewritten as a series
       stack.  1.8 V, 200 MHz CLK (50 % duty, 10 ps edges), tt, 25 C, loads 100 fF and 500 fF.
       CLKd of every CP instance comes from its own extracted ckdly_1.
temp   function A at 100 fF, 30 .. 110 C (power, delay, PDP: the paper's Tables 2-4).
noise  unity noise gain of dor8_1 and dor8_cp (library cells): 50 ps pulses (flat top, 10 ps
       edges) of rising amplitude on all eight inputs at once, CLK high (evaluate; for dor8_cp
       also CLKd high, the precharge window closed), dynamic node precharged; UNG = the input
       amplitude where the peak of X (the output inverter) equals it.  tt and ff.
report reports/paper.md from the json results, plots into build/paper/.

Every cell (variants and the library cells used) is drawn by kompa.assembler, checked by
Magic DRC (between two tap cells) and netgen LVS, and extracted with parasitic C under
build/paper/cells/; none of the variants is added to the library registry.

Power accounting (every instance has its own supply and 0 V probes in its clock pins):
  cell   energy from the cell's VPWR (VPB on the same source)
  clock  the charge the cell's clock pins take while their current flows in, times VDD
         (what a CMOS clock driver draws from its supply: C V^2 per cycle for a pure gate load);
         for CP cells CLK and CLKd
  ckdly  the ckdly_1 that makes this instance's CLKd: its VPWR and its CLK pin (its VPWR
         already pays for the charge into the CP cell's CLKd pin, so 'CP + ckdly_1' counts
         CLKd once: cell + CLK pin + ckdly_1)
Input sources are ideal and not counted (both styles alike).
"""
import argparse
import dataclasses
import hashlib
import json
import os
import sys
import time

from kompa.cells import dynamic as dyn
from kompa.errors import KompaError
from kompa.verify import run_main
from kompa.bench import deck, toolkit
from kompa.bench.deck import Dut, clock_src, cp_conn, data_inputs, noise_pulse, pwl
from kompa.bench.measure import columns, crossing, energy, ung, value_at, window
from kompa.bench.reduce import greatest, least, span
from kompa.draw.layout import Layout, write_atomic

WORK = os.path.join("build", "paper")
REPORT = os.path.join("reports", "paper.md")
VDD = 1.8
PERIOD = deck.PERIOD           # 200 MHz
EDGE = deck.EDGE
T0 = deck.T0                   # first CLK rise
IN_CYCLES = 4                  # 50 MHz input: 4 clock cycles per input period
IN_OFFSET = 0.1 * PERIOD       # input edges 500 ps after a CLK rise (evaluate, the CP window closed)
WARM = 4                       # cycles before the measured window
MEAS = 8                       # measured cycles (two input periods)
LOADS = (100e-15, 500e-15)
TEMPS = (30, 50, 70, 90, 110)
TEMP_LOAD = 100e-15
TMAX = 10e-12

# name, tag, inputs, kind (or / and)
FUNCS = [("A", "buf", 1, "or"), ("A.B", "and2", 2, "and"), ("A+B", "or2", 2, "or"), ("A+B+C+D", "or4", 4, "or")]
STYLES = ("dom", "cp")

# the paper (0.18 um PTM, HSPICE): Table 1 at 100 fF, text at 500 fF, Tables 2-4 (buffer, 100 fF)
PAPER_T1 = {"A": (394.95, 51.10, 87.05), "A.B": (263.86, 51.72, 80.39), "A+B": (391.33, 52.59, 86.55),
            "A+B+C+D": (403.58, 56.04, 86.11)}
PAPER_SAVING_500 = 72.69
PAPER_T2 = {30: (389.56, 51.09), 50: (382.81, 51.31), 70: (359.59, 51.58), 90: (339.88, 51.54), 110: (322.35, 51.81)}
PAPER_T3 = {30: (185.11, 197.39), 50: (196.42, 208.26), 70: (208.13, 219.80), 90: (220.35, 232.19),
            110: (233.77, 245.37)}
PAPER_T4 = {30: (72.11, 10.08), 50: (75.19, 10.68), 70: (74.84, 11.33), 90: (74.99, 11.96), 110: (75.35, 12.71)}

NOISE_CELLS = ("dor8_1", "dor8_cp")
NOISE_CORNERS = {"tt": ("tt", 25.0, 1.80), "ff": ("ff", 25.0, 1.80), "ff_100C_1v95": ("ff", 100.0, 1.95)}
NOISE_LOAD = 10e-15
NOISE_WIDTH = 50e-12
NOISE_T = T0 + 1e-9            # 1 ns after CLK rises (CP: after the window closes)
COARSE = 0.05                  # V, first sweep
FINE = 0.01                    # V, second sweep around the crossing


def log(msg):
    print(msg, flush=True)


def save(kind, data):
    write_atomic(os.path.join(WORK, "results", f"{kind}.json"), json.dumps(data, indent=1, sort_keys=True) + "\n")


def load(kind):
    p = os.path.join(WORK, "results", f"{kind}.json")
    if not os.path.exists(p):
        raise KompaError(f"no results in {p}: run `make paper-{kind}`" if kind != "table"
                         else f"no results in {p}: run `make paper`")
    return json.load(open(p))


# ------------------------------------------------------------------------------------------
# Cells: bench variants from the generators of kompa/cells/dynamic.py
# ------------------------------------------------------------------------------------------
def _series(spec, w):
    """The two-input cell with its parallel pull-downs (VGND A0 dn A1 VGND) rewritten as a
    series stack (VGND A0 s0 A1 dn): same columns, same widths, X = A0 & A1."""
    par = " ".join(dyn._pulldowns(["A0", "A1"], w))
    ser = " ".join(["VGND", dyn._g("A0", w), "s0", dyn._g("A1", w), "dn"])
    if spec.n.count(par) != 1:
        raise KompaError(f"{spec.name}: no unique two-input pull-down island '{par}' to make a series stack")
    return dataclasses.replace(spec, n=spec.n.replace(par, ser), function={"X": "A0 & A1"},
                               about=spec.about.replace("OR", "AND (series pull-down)"))


def variant(style, tag):
    """CellSpec of one bench variant (never registered in the library)."""
    f = next((x for x in FUNCS if x[1] == tag), None)
    if f is None or style not in STYLES:
        raise KompaError(f"unknown paper variant {style}_{tag}")
    _, _, n_in, kind = f
    name = f"paper_{style}_{tag}"
    if style == "dom":
        spec = dyn.domino_spec(name, n_in, **dyn.DOM_DEFAULT)
        w = dyn.DOM_DEFAULT["wpd"]
    else:
        spec = dyn.cp_spec(name, n_in, **dyn.CP_DEFAULT)
        w = dyn.CP_DEFAULT["wpd"]
    return _series(spec, w) if kind == "and" else spec


def lib_spec(name):
    from kompa import cells
    return cells.get(name)


def _src_hash(spec):
    h = hashlib.sha256(repr(spec).encode())
    here = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for f in (os.path.join("draw", "assembler.py"), os.path.join("draw", "primitives.py"), "tech.py",
              os.path.join("draw", "layout.py"), os.path.join("draw", "negotiate.py"), os.path.join("cells", "support.py")):
        p = os.path.join(here, f)
        if os.path.exists(p):
            h.update(open(p, "rb").read())
    return h.hexdigest()[:16]


def build(spec):
    """Layout -> GDS, Magic DRC between two tap cells (0 errors required), netgen LVS
    (match required), extraction with parasitic C.  Returns (Dut, info); reuses a previous
    build of the same description and code."""
    from kompa.check import flow
    from kompa.draw.assembler import assemble, AssemblyError
    from kompa.verify import magic, netgen
    from kompa.draw import cdl
    d = os.path.join(WORK, "cells")
    info_p = os.path.join(d, f"{spec.name}.json")
    pex = os.path.join(d, f"{spec.name}.pex.spice")
    key = _src_hash(spec)
    if os.path.exists(info_p) and os.path.exists(pex):
        info = json.load(open(info_p))
        if info.get("key") == key:
            return Dut(spec, pex), info
    try:
        lay = assemble(spec)
    except AssemblyError as e:
        raise KompaError(f"{spec.name}: layout failed: {e}")
    gds = os.path.join(d, f"{spec.full}.gds")
    lay.write_gds(gds)
    tap = flow.layout("tap")
    top = Layout(f"ctx_{spec.full}")
    top.place(tap, 0, 0)
    top.place(lay, tap.meta["width"], 0)
    top.place(tap, tap.meta["width"] + lay.meta["width"], 0)
    ctx = os.path.join(d, f"ctx_{spec.full}.gds")
    top.write_gds(ctx)
    errs = magic.drc(ctx, top.name)
    if errs:
        raise KompaError(f"{spec.name}: Magic DRC {len(errs)} errors, first {errs[0][0]} at ({errs[0][1]})")
    ext = magic.extract(gds, spec.full, os.path.join(d, f"{spec.name}.lvs.spice"))
    ref = os.path.join(d, f"{spec.name}.ref.spice")
    write_atomic(ref, cdl.subckt(spec))
    ok, summary = netgen.lvs(ext, spec.full, ref, spec.full, os.path.join(d, f"{spec.name}.lvs.out"))
    if not ok:
        raise KompaError(f"{spec.name}: LVS failed: {summary}")
    magic.extract(gds, spec.full, pex, pex=True)
    from kompa import tech
    info = {"key": key, "drc_errors": 0, "lvs": summary, "width_um": lay.meta["width"],
            "area_um2": round(lay.meta["width"] * tech.CELL_HEIGHT, 3),
            "devices": len(spec.devices()), "n": spec.n, "p": spec.p}
    write_atomic(info_p, json.dumps(info, indent=1) + "\n")
    return Dut(spec, pex), info


def build_all(specs, jobs):
    """Build (DRC, LVS, extract) specs on `jobs` threads with progress; {name: (Dut, info)}."""
    from concurrent.futures import ThreadPoolExecutor
    out = {}
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [(s, ex.submit(build, s)) for s in specs]
        for k, (s, f) in enumerate(futs, 1):
            out[s.name] = f.result()
            info = out[s.name][1]
            log(f"[{k}/{len(specs)}] build {s.name}: {info['area_um2']} um2, DRC 0, LVS {info['lvs']}")
    return out


# ------------------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------------------
def header(section, temp, vdd, duts, title):
    return deck.header(title, section, f"{temp:g}", duts, ["Vvgnd VGND 0 0", f"Vvpwr VPWR 0 {vdd}"])


def square(period_cycles, first_rise, n_edges_t, vdd, high_cycles):
    """PWL points of a square wave: rises at first_rise + k*period, high for high_cycles clock periods."""
    pts = [(0.0, 0.0)]
    t = first_rise
    while t < n_edges_t:
        pts += [(t, 0.0), (t + EDGE, vdd), (t + high_cycles * PERIOD, vdd), (t + high_cycles * PERIOD + EDGE, 0.0)]
        t += period_cycles * PERIOD
    return pts


# ------------------------------------------------------------------------------------------
# Power / delay bench (Table 1, Tables 2-4)
# ------------------------------------------------------------------------------------------
def _instances(spec):
    """(tag, {input: 'hi'|'lo'|'sw'}) per bench instance: all inputs high, all low, and one per
    input switching at 50 MHz with the others at their non-controlling value."""
    ins = data_inputs(spec)
    kind = "and" if "&" in spec.function["X"] else "or"
    nc = "hi" if kind == "and" else "lo"
    out = [("high", {p: "hi" for p in ins}), ("low", {p: "lo" for p in ins})]
    for p in ins:
        out.append((f"sw_{p}", {q: ("sw" if q == p else nc) for q in ins}))
    return out


def power_deck(dut, ck, load, section, temp, vdd):
    spec = dut.spec
    cp = bool(spec.clock_delayed)
    lines = header(section, temp, vdd, [dut] + ([ck] if cp else []), f"paper power {spec.name}")
    tstop = T0 + (WARM + MEAS) * PERIOD
    lines.append(clock_src("clk", "CLK", vdd))
    lines.append("Vsw SW 0 " + pwl(square(IN_CYCLES, T0 + IN_OFFSET, tstop, vdd, IN_CYCLES // 2)))
    lines.append(f"Vhi HI 0 {vdd}")
    probes, names = ["v(CLK)", "v(SW)"], ["CLK", "SW"]
    insts = _instances(spec)
    for k, (tag, levels) in enumerate(insts):
        src = {"hi": "HI", "lo": "VGND", "sw": "SW"}
        conn = {p: src[v] for p, v in levels.items()}
        lines += [f"Vv{k} VP{k} 0 {vdd}", f"Vc{k} CLK CLK{k} 0"]
        extra = {"VPWR": f"VP{k}", "VPB": f"VP{k}"}
        if cp:
            lines += [f"Vk{k} VK{k} 0 {vdd}", f"Vkc{k} CLK CK{k} 0", f"Vd{k} CLKD{k} CLKDI{k} 0",
                      ck.inst(f"k{k}", {"CLK": f"CK{k}", "CLKd": f"CLKD{k}", "VPWR": f"VK{k}", "VPB": f"VK{k}"})]
            lines.append(dut.inst(f"d{k}", {**cp_conn(spec, conn, clk=f"CLK{k}", clkd=f"CLKDI{k}", out=f"X{k}"),
                                            **extra}))
            probes += [f"v(X{k})", f"i(Vv{k})", f"i(Vc{k})", f"i(Vd{k})", f"i(Vk{k})", f"i(Vkc{k})", f"v(CLKD{k})",
                       f"v(xd{k}.dn)"]
            names += [f"X{k}", f"iv{k}", f"ic{k}", f"id{k}", f"ik{k}", f"ikc{k}", f"CLKd{k}", f"dn{k}"]
        else:
            lines.append(dut.inst(f"d{k}", {**cp_conn(spec, conn, clk=f"CLK{k}", out=f"X{k}"), **extra}))
            probes += [f"v(X{k})", f"i(Vv{k})", f"i(Vc{k})", f"v(xd{k}.dn)"]
            names += [f"X{k}", f"iv{k}", f"ic{k}", f"dn{k}"]
        lines.append(f"CL{k} X{k} 0 {load:g}")
    lines += [".control", "set wr_singlescale", f"tran {TMAX:g} {tstop:g} 0 {TMAX:g}",
              f"wrdata w.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return lines, names, insts


def power_analyse(spec, w, insts, vdd):
    cp = bool(spec.clock_delayed)
    t0, t1 = T0 + WARM * PERIOD, T0 + (WARM + MEAS) * PERIOD
    dur = t1 - t0
    ts = w["t"]
    res = {}
    for k, (tag, levels) in enumerate(insts):
        e_cell = -vdd * energy(ts, w[f"iv{k}"], t0, t1)
        e_clk = vdd * energy(ts, w[f"ic{k}"], t0, t1, positive_only=True)
        r = {"p_cell_uw": e_cell / dur * 1e6, "p_clk_uw": e_clk / dur * 1e6}
        if cp:
            e_clkd = vdd * energy(ts, w[f"id{k}"], t0, t1, positive_only=True)
            e_k = -vdd * energy(ts, w[f"ik{k}"], t0, t1) + vdd * energy(ts, w[f"ikc{k}"], t0, t1, positive_only=True)
            r["p_clkd_uw"] = e_clkd / dur * 1e6
            r["p_ckdly_uw"] = e_k / dur * 1e6
            r["p_uw"] = r["p_cell_uw"] + r["p_clk_uw"] + r["p_clkd_uw"]
            r["p_with_ckdly_uw"] = r["p_cell_uw"] + r["p_clk_uw"] + r["p_ckdly_uw"]
            tk = crossing(ts, w[f"CLKd{k}"], vdd / 2, T0 + WARM * PERIOD, T0 + (WARM + 0.5) * PERIOD, 1)
            r["td_ps"] = (tk - T0 - WARM * PERIOD - EDGE / 2) * 1e12 if tk else None
        else:
            r["p_uw"] = r["p_cell_uw"] + r["p_clk_uw"]
            r["p_with_ckdly_uw"] = r["p_uw"]
        # function: X against the function at the end of every measured CLK high and CLK low.
        # Inputs change 0.1 P after a CLK rise; X follows with the clocked latency of each style:
        # a rise at once (domino: during evaluate; CP: any time), a fall only after the next
        # reset edge (domino: CLK fall, X low all through CLK low; CP: the next CLK rise).  So the
        # expected value is f(inputs at the start of the cycle) | f(inputs now) (monotone
        # functions), and 0 for domino in CLK low.
        bad = []

        def f_at(t):
            vals = {p: (int(value_at(w, "SW", t) > vdd / 2) if v == "sw" else int(v == "hi"))
                    for p, v in levels.items()}
            return spec.evaluate(vals)["X"]

        for c in range(WARM, WARM + MEAS):
            for frac, label in ((0.48, "high"), (0.98, "low")):
                t = T0 + (c + frac) * PERIOD
                exp = f_at(T0 + (c + 0.02) * PERIOD) | f_at(t)
                if not cp and label == "low":
                    # footless domino while CLK is low: precharged (X low) if the inputs let it;
                    # with the function's inputs high the precharge fights the pull-down and X
                    # may or may not pulse low (the paper's 'precharge pulse'): not checked
                    if f_at(t):
                        continue
                    exp = 0
                got = value_at(w, f"X{k}", t)
                if abs(got - exp * vdd) > 0.1 * vdd:
                    bad.append(f"cycle {c} CLK {label}: X={got:.2f} V, expected {exp}")
        r["function_ok"] = not bad
        r["function_fails"] = bad[:4]
        # X swing seen in the window: precharge pulses of standard domino
        xs = window(w, f"X{k}", t0, t1)
        r["x_min"], r["x_max"] = least(xs), greatest(xs)
        # delays: every SW rise in the window -> X rise, SW fall -> X fall (50 %)
        if any(v == "sw" for v in levels.values()):
            rises, falls = [], []
            t = T0 + IN_OFFSET
            while t < t1:
                if t >= t0:
                    ta = t + EDGE / 2
                    tx = crossing(ts, w[f"X{k}"], vdd / 2, ta, ta + (IN_CYCLES // 2) * PERIOD, 1)
                    rises.append((tx - ta) * 1e12 if tx else None)
                    # reset edge after the input fall: domino the CLK fall, CP the next CLK rise
                    tfall = t + (IN_CYCLES // 2) * PERIOD
                    tr = tfall - IN_OFFSET + (PERIOD if cp else PERIOD / 2) + EDGE / 2
                    tx = crossing(ts, w[f"X{k}"], vdd / 2, tr, tr + (IN_CYCLES // 2) * PERIOD, -1)
                    falls.append((tx - tr) * 1e12 if tx else None)
                t += IN_CYCLES * PERIOD
            r["rise_delays_ps"] = rises
            r["fall_delays_ps"] = falls
            r["t_rise_ps"] = None if (not rises or None in rises) else greatest(rises)
            r["t_fall_ps"] = None if (not falls or None in falls) else greatest(falls)
        res[tag] = r
    return res


def summarize(style, res):
    """One table row from the instance results of one cell at one load."""
    sw = {k: v for k, v in res.items() if k.startswith("sw_")}
    stuck = next((k for k, v in sw.items() if v["t_rise_ps"] is None), None)     # the first arc X never rises on
    k = stuck or greatest(sw, key=lambda k: sw[k]["t_rise_ps"])
    worst, arc = (None, k[3:] + " (X does not rise)") if stuck else (sw[k]["t_rise_ps"], k[3:])
    first = sw[sorted(sw)[0]]
    p50 = first["p_uw"]
    s = {"p50_uw": p50, "p50_with_ckdly_uw": first["p_with_ckdly_uw"],
         "p50_cell_uw": first["p_cell_uw"], "p50_clk_uw": first["p_clk_uw"] + first.get("p_clkd_uw", 0.0),
         "p50_ckdly_uw": first.get("p_ckdly_uw"),
         "phigh_uw": res["high"]["p_uw"], "phigh_with_ckdly_uw": res["high"]["p_with_ckdly_uw"],
         "pstby_uw": res["low"]["p_uw"], "pstby_with_ckdly_uw": res["low"]["p_with_ckdly_uw"],
         "delay_ps": worst, "delay_arc": arc,
         "t_fall_ps": None if any(v["t_fall_ps"] is None for v in sw.values()) else greatest(v["t_fall_ps"] for v in sw.values()),
         "pdp_fj": p50 * worst * 1e-3 if worst else None,
         "function_ok": all(v["function_ok"] for v in res.values()),
         "function_fails": [f"{k}: {x}" for k, v in res.items() for x in v["function_fails"]][:6],
         "td_ps": first.get("td_ps")}
    return s


def _power_jobs(points, label):
    decks, meta = [], []
    for key, dut, ck, ld, section, temp, vdd in points:
        lines, names, insts = power_deck(dut, ck, ld, section, temp, vdd)
        decks.append(("\n".join(lines) + "\n", f"{label} {key}", ["w.txt"]))
        meta.append((key, dut, names, insts, vdd))
    return decks, meta


def _power_results(meta, outs):
    from kompa.verify import ngspice
    results = {}
    for (key, dut, names, insts, vdd), (_, data) in zip(meta, outs):
        w = columns(ngspice.read_table(data["w.txt"], f"power {key}"), names, f"power {key}")
        res = power_analyse(dut.spec, w, insts, vdd)
        results[key] = {"instances": res, "summary": summarize("cp" if dut.spec.clock_delayed else "dom", res)}
    return results


def _progress():
    t_start = time.time()

    def progress(done, total, what):
        log(f"[{done}/{total}] ngspice {what} ({time.time() - t_start:.0f} s)")
    return progress


def run_power(points, jobs, label):
    """points: list of (key, dut, ck, load, section, temp, vdd).  Runs the decks with run_many."""
    from kompa.verify import ngspice
    decks, meta = _power_jobs(points, label)
    return _power_results(meta, ngspice.run_many(decks, jobs, _progress()))


def _cells_for(styles_tags, jobs):
    specs = [variant(s, t) for s, t in styles_tags] + [lib_spec("ckdly_1")]
    built = build_all(specs, jobs)
    return built


def step_table(jobs, funcs=None, loads=LOADS):
    funcs = funcs or [f[1] for f in FUNCS]
    built = _cells_for([(s, t) for t in funcs for s in STYLES], jobs)
    ck = built["ckdly_1"][0]
    pts = []
    for t in funcs:
        for s in STYLES:
            for ld in loads:
                pts.append((f"{s}_{t}_{ld * 1e15:.0f}fF", built[f"paper_{s}_{t}"][0], ck, ld, "tt", 25.0, VDD))
    res = run_power(pts, jobs, "table")
    cells = {n: i for n, (_, i) in built.items()}
    return {"points": res, "cells": cells, "sizes": {"dom": dyn.DOM_DEFAULT, "cp": dyn.CP_DEFAULT,
                                                      "ckdly": dyn.CKDLY_DEFAULT}}


def step_temp(jobs, temps=TEMPS, styles=STYLES):
    built = _cells_for([(s, "buf") for s in styles], jobs)
    ck = built["ckdly_1"][0]
    pts = []
    for temp in temps:
        for s in styles:
            pts.append((f"{s}_buf_{temp}C", built[f"paper_{s}_buf"][0], ck, TEMP_LOAD, "tt", float(temp), VDD))
    return {"points": run_power(pts, jobs, "temp")}


# ------------------------------------------------------------------------------------------
# Unity noise gain
# ------------------------------------------------------------------------------------------
def noise_deck(dut, ck, amps, section, temp, vdd):
    spec = dut.spec
    cp = bool(spec.clock_delayed)
    lines = header(section, temp, vdd, [dut] + ([ck] if cp else []), f"paper UNG {spec.name}")
    # CLK low (precharge for domino) until T0, then high to the end
    lines.append("Vclk CLK 0 " + pwl([(0, 0), (T0, 0), (T0 + EDGE, vdd)]))
    ins = data_inputs(spec)
    probes, names = [], []
    for k, a in enumerate(amps):
        lines.append(f"VN{k} N{k} 0 " + pwl([(0, 0)] + noise_pulse(NOISE_T, a, NOISE_WIDTH, EDGE)))
        conn = {p: f"N{k}" for p in ins}
        if cp:
            lines.append(ck.inst(f"k{k}", {"CLK": "CLK", "CLKd": f"CLKD{k}"}))
            lines.append(dut.inst(f"u{k}", cp_conn(spec, conn, clk="CLK", clkd=f"CLKD{k}", out=f"X{k}")))
        else:
            lines.append(dut.inst(f"u{k}", cp_conn(spec, conn, clk="CLK", out=f"X{k}")))
        lines.append(f"CL{k} X{k} 0 {NOISE_LOAD:g}")
        probes += [f"v(X{k})", f"v(xu{k}.dn)"]
        names += [f"X{k}", f"dn{k}"]
    tstop = NOISE_T + 1.5e-9
    lines += [".control", "set wr_singlescale", f"tran 2p {tstop:g} 0 2p",
              f"wrdata w.txt {' '.join(probes)}", "quit", ".endc", ".end"]
    return lines, names


def noise_analyse(w, amps, vdd):
    t0, t1 = NOISE_T, NOISE_T + 1.5e-9
    rows = []
    for k, a in enumerate(amps):
        x = window(w, f"X{k}", t0, t1)
        dn = window(w, f"dn{k}", t0, t1)
        rows.append({"amp": a, "x_peak": greatest(x) - value_at(w, f"X{k}", t0 - 1e-12),
                     "dn_dip": value_at(w, f"dn{k}", t0 - 1e-12) - least(dn),
                     "dn_before": value_at(w, f"dn{k}", t0 - 1e-12),
                     "x_before": value_at(w, f"X{k}", t0 - 1e-12)})
    return rows


def _cross(rows, key):
    return ung([r["amp"] for r in rows], [r[key] for r in rows])


def step_noise(jobs, cells_=NOISE_CELLS, corners=tuple(NOISE_CORNERS)):
    from kompa.verify import ngspice
    specs = [lib_spec(n) for n in cells_] + [lib_spec("ckdly_1")]
    built = build_all(specs, jobs)
    ck = built["ckdly_1"][0]
    t_start = time.time()

    def progress(done, total, what):
        log(f"[{done}/{total}] ngspice {what} ({time.time() - t_start:.0f} s)")

    def sweep(amp_lists, label):
        decks, meta = [], []
        for (name, corner), amps in amp_lists.items():
            section, temp, vdd = NOISE_CORNERS[corner]
            lines, names = noise_deck(built[name][0], ck, amps, section, temp, vdd)
            decks.append(("\n".join(lines) + "\n", f"{label} {name} {corner}", ["w.txt"]))
            meta.append(((name, corner), names, amps, vdd))
        outs = ngspice.run_many(decks, jobs, progress)
        return {key: noise_analyse(columns(ngspice.read_table(d["w.txt"], f"{label} {key[0]} {key[1]}"), names), amps, vdd)
                for (key, names, amps, vdd), (_, d) in zip(meta, outs)}

    keys = [(n, c) for n in cells_ for c in corners]
    coarse = {}
    for key in keys:
        vdd = NOISE_CORNERS[key[1]][2]
        n = int(round(vdd / COARSE))
        coarse[key] = [round(COARSE * (i + 1), 4) for i in range(n)]
    rc = sweep(coarse, "UNG coarse")
    fine = {}
    for key in keys:
        fine_key = {}
        for probe in ("x_peak", "dn_dip"):
            u = _cross(rc[key], probe)
            if u is not None:
                fine_key.update(dict.fromkeys(fine_grid(u), 1))
        if fine_key:
            fine[key] = sorted(fine_key)
    rf = sweep(fine, "UNG fine") if fine else {}
    out = {}
    for key in keys:
        rows = sorted(rc[key] + rf.get(key, []), key=lambda r: r["amp"])
        vdd = NOISE_CORNERS[key[1]][2]
        ux, ud = _cross(rows, "x_peak"), _cross(rows, "dn_dip")
        out[f"{key[0]}@{key[1]}"] = {
            "cell": key[0], "corner": key[1], "vdd": vdd, "temp": NOISE_CORNERS[key[1]][1],
            "section": NOISE_CORNERS[key[1]][0],
            "ung_x_v": ux, "ung_x_frac": ux / vdd if ux else None,
            "ung_dn_v": ud, "ung_dn_frac": ud / vdd if ud else None,
            "precharged": all(r["dn_before"] >= 0.9 * vdd and r["x_before"] <= 0.1 * vdd for r in rows),
            "curve": [[round(r["amp"], 4), round(r["x_peak"], 4), round(r["dn_dip"], 4)] for r in rows]}
        log(f"UNG {key[0]} {key[1]}: X {ux if ux is None else round(ux, 3)} V, dn "
            f"{ud if ud is None else round(ud, 3)} V")
    return {"points": out, "load_f": NOISE_LOAD, "width_s": NOISE_WIDTH}


def fine_grid(u):
    """The second-pass amplitudes step_noise sweeps around a crossing u."""
    lo = max(FINE, round(u / COARSE) * COARSE - COARSE)
    return [round(lo + FINE * i, 4) for i in range(int(round(2 * COARSE / FINE)) + 1)]


def spot_check(ung_near, jobs=2):
    """One point of each table, in one parallel batch (tests/test_paper.py): function A at
    100 fF and 25 C (both styles), the CP buffer at 70 C, and the UNG of dor8_cp at tt at X
    from the second-pass sweep around ung_near (the reported value)."""
    from kompa.verify import ngspice
    built = build_all([variant("dom", "buf"), variant("cp", "buf"), lib_spec("ckdly_1"), lib_spec("dor8_cp")], jobs)
    ck = built["ckdly_1"][0]
    section, temp, vdd = NOISE_CORNERS["tt"]
    amps = fine_grid(ung_near)
    lines, names = noise_deck(built["dor8_cp"][0], ck, amps, section, temp, vdd)
    decks = [("\n".join(lines) + "\n", "spot UNG dor8_cp tt", ["w.txt"])]
    pdecks, meta = _power_jobs([("dom_buf_100fF", built["paper_dom_buf"][0], ck, 100e-15, "tt", 25.0, VDD),
                                ("cp_buf_100fF", built["paper_cp_buf"][0], ck, 100e-15, "tt", 25.0, VDD),
                                ("cp_buf_70C", built["paper_cp_buf"][0], ck, TEMP_LOAD, "tt", 70.0, VDD)], "spot")
    outs = ngspice.run_many(decks + pdecks, jobs, _progress())
    rows = noise_analyse(columns(ngspice.read_table(outs[0][1]["w.txt"], "spot UNG dor8_cp tt"), names), amps, vdd)
    res = _power_results(meta, outs[1:])
    return {k: v["summary"] for k, v in res.items()} | {"ung_x_v": _cross(rows, "x_peak")}


# ------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------
def _f(v, nd=1):
    return "n/a" if v is None else f"{v:.{nd}f}"


def _sav(a, b):
    return None if (a is None or b is None or a == 0) else 100.0 * (a - b) / a


def _pen(a, b):
    return None if (a is None or b is None or a == 0) else 100.0 * (b - a) / a


def _pairs(P, lt):
    """(function, tag, std summary, CP summary) of every function with both styles run at load lt."""
    for fname, tag, _, _ in FUNCS:
        a, b = P.get(f"dom_{tag}_{lt}"), P.get(f"cp_{tag}_{lt}")
        if a and b:
            yield fname, tag, a["summary"], b["summary"]


def report_text(table, temp, noise):
    L = ["# The conditional-precharge paper, reproduced on extracted SKY130 cells", "",
         "Made by `make paper`, `make paper-temp` and `make paper-noise` (kompa/bench/paper.py); plots go to build/paper/*.png.",
         "Paper: Pandey et al., \"Conditional Precharge Dynamic Buffer Circuit\" (0.18 um PTM, HSPICE), Tables 1-4;",
         "noise test (UNG, 50 ps pulses on all inputs) from the survey in ../shared/seeds/001_*.txt.",
         "This is a comparison, not a pass mark: our numbers are what our cells give in SKY130.", ""]
    L += ["## Setup", "",
          "- ngspice with the sky130A models on netlists extracted by Magic with parasitic C; every cell drawn by "
          "kompa.assembler, Magic DRC 0 (between two tap cells) and netgen LVS match before it is simulated.",
          "- 1.8 V, CLK 200 MHz, 50 % duty, 10 ps edges; input 50 MHz (4 clock cycles: high 2, low 2), its edges "
          "500 ps after a CLK rise (evaluate phase, after the CP window has closed); tt, 25 C unless stated.",
          f"- Measured over {MEAS} clock cycles (two input periods) after {WARM} warm-up cycles.",
          "- Standard footless domino: `domino_spec` (the dbuf_1 / dor8_1 generator, keeper, output inverter); "
          "conditional precharge (CP): `cp_spec` (the dor8_cp generator: M1 pfet on CLKd, M2 nfet on CLK, keeper, "
          "SLEEP tied low). Both with the function's own inputs; A.B is the two-input cell of the same generator "
          "with the parallel pull-downs rewritten as a series stack of the same widths.",
          "- CLKd: every CP instance has its own extracted **ckdly_1** (CLK -> CLKd) in the bench.",
          "- Power = cell supply (VPWR) + its clock pins (charge into the pin x VDD, what a CMOS clock driver "
          "draws; CP: CLK and CLKd). The 'CP + ckdly_1' column adds the delay cell (its supply pays for the CLKd pin "
          "charge, so CLKd is counted once). Ideal input sources are not counted.",
          "- Delay: input rise -> X rise (50 %-50 %), worst over the function's inputs (each switching with the others "
          "at their non-controlling value) and over the measured edges. The falling output is clock-bound "
          "(domino: the next precharge; CP: the next CLK rise + Td); its reset delay is listed apart, from the "
          "clock edge that resets X (domino: CLK fall; CP: the CLK rise after the input fell) to X fall.",
          "- PDP = power with the 50 MHz input x worst delay. Standby: inputs low, clock running.", ""]
    if table:
        s = table["sizes"]
        L += ["Sizes (um, from kompa/cells/dynamic.py at the time of the run): domino " +
              ", ".join(f"{k}={v}" for k, v in s["dom"].items()) + "; CP " +
              ", ".join(f"{k}={v}" for k, v in s["cp"].items()) + "; ckdly_1 " +
              ", ".join(f"{k}={v}" for k, v in s["ckdly"].items()) +
              ". The paper sized every pfet 27 Lmin (4.9 um) with Wp/Wn = 2.", ""]
        L += ["Cells (build/paper/cells):", "", "| cell | area (um2) | devices | DRC | LVS |", "|---|---|---|---|---|"]
        for n, i in sorted(table["cells"].items()):
            L.append(f"| {n} | {i['area_um2']} | {i['devices']} | {i['drc_errors']} | {i['lvs']} |")
        L.append("")
        P = table["points"]
        td = [v["summary"]["td_ps"] for k, v in P.items() if k.startswith("cp_") and v["summary"]["td_ps"]]
        if td:
            lo, hi = span(td, "ckdly_1 Td values")
            rng = f"{lo:.0f}" if round(lo) == round(hi) else f"{lo:.0f}-{hi:.0f}"
            L += [f"ckdly_1 Td (CLK rise -> CLKd rise, 50 %) in the benches: {rng} ps.", ""]
        for ld in LOADS:
            lt = f"{ld * 1e15:.0f}fF"
            L += [f"## Table 1 at {ld * 1e15:.0f} fF: power with the 50 MHz input (uW)", "",
                  "| function | paper std | paper CP | paper saving % | std | CP | saving % | CP + ckdly_1 | saving % (with ckdly_1) | function ok (std / CP) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
            for fname, tag, a, b in _pairs(P, lt):
                pp = PAPER_T1[fname] if ld == 100e-15 else (None, None, PAPER_SAVING_500 if tag == "buf" else None)
                L.append(f"| {fname} | {_f(pp[0], 2)} | {_f(pp[1], 2)} | {_f(pp[2], 2)} | {_f(a['p50_uw'])} | "
                         f"{_f(b['p50_uw'])} | {_f(_sav(a['p50_uw'], b['p50_uw']))} | {_f(b['p50_with_ckdly_uw'])} | "
                         f"{_f(_sav(a['p50_uw'], b['p50_with_ckdly_uw']))} | "
                         f"{'yes' if a['function_ok'] else 'NO'} / {'yes' if b['function_ok'] else 'NO'} |")
            L += ["", f"Delay, PDP, power with the inputs held high, standby at {ld * 1e15:.0f} fF:", "",
                  "| function | std delay (ps) | CP delay (ps) | delay penalty % | std PDP (fJ) | CP PDP (fJ) | PDP saving % | "
                  "std P high (uW) | CP P high (uW) | saving % | std standby (uW) | CP standby (uW) | CP + ckdly_1 standby (uW) | "
                  "std CLK fall -> X fall (ps) | CP CLK rise -> X fall (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
            for fname, tag, a, b in _pairs(P, lt):
                L.append(f"| {fname} | {_f(a['delay_ps'])} | {_f(b['delay_ps'])} | {_f(_pen(a['delay_ps'], b['delay_ps']))} | "
                         f"{_f(a['pdp_fj'], 2)} | {_f(b['pdp_fj'], 2)} | {_f(_sav(a['pdp_fj'], b['pdp_fj']))} | "
                         f"{_f(a['phigh_uw'])} | {_f(b['phigh_uw'])} | {_f(_sav(a['phigh_uw'], b['phigh_uw']))} | "
                         f"{_f(a['pstby_uw'], 2)} | {_f(b['pstby_uw'], 2)} | {_f(b['pstby_with_ckdly_uw'], 2)} | "
                         f"{_f(a['t_fall_ps'])} | {_f(b['t_fall_ps'])} |")
            L.append("")
            L += [f"Power split at {ld * 1e15:.0f} fF, 50 MHz input (uW): cell supply / clock pins / ckdly_1:", "",
                  "| function | std cell | std CLK pin | CP cell | CP CLK+CLKd pins | ckdly_1 |", "|---|---|---|---|---|---|"]
            for fname, tag, a, b in _pairs(P, lt):
                L.append(f"| {fname} | {_f(a['p50_cell_uw'])} | {_f(a['p50_clk_uw'])} | {_f(b['p50_cell_uw'])} | "
                         f"{_f(b['p50_clk_uw'])} | {_f(b['p50_ckdly_uw'])} |")
            L.append("")
        fails = [(k, v["summary"]["function_fails"]) for k, v in P.items() if not v["summary"]["function_ok"]]
        if fails:
            L += ["Function check failed in the runs below (X within 10 % of VDD of the expected value at the end "
                  "of every measured CLK high and CLK low; expected = f(inputs at the cycle start) OR f(inputs now), "
                  "and for standard domino X low in CLK low when the inputs allow the precharge):", ""]
            for k, f in sorted(fails):
                L.append(f"- {k}: " + "; ".join(f))
            L.append("")
    if temp:
        P = temp["points"]
        L += ["## Tables 2-4: buffer (function A) at 100 fF against temperature", "",
              "| T (C) | paper std P (uW) | paper CP P (uW) | std P (uW) | CP P (uW) | CP + ckdly_1 P (uW) | "
              "paper std delay (ps) | paper CP delay (ps) | std delay (ps) | CP delay (ps) | "
              "paper std PDP (fJ) | paper CP PDP (fJ) | std PDP (fJ) | CP PDP (fJ) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for t in TEMPS:
            a, b = P.get(f"dom_buf_{t}C"), P.get(f"cp_buf_{t}C")
            if not a or not b:
                continue
            a, b = a["summary"], b["summary"]
            L.append(f"| {t} | {PAPER_T2[t][0]} | {PAPER_T2[t][1]} | {_f(a['p50_uw'])} | {_f(b['p50_uw'])} | "
                     f"{_f(b['p50_with_ckdly_uw'])} | {PAPER_T3[t][0]} | {PAPER_T3[t][1]} | {_f(a['delay_ps'])} | "
                     f"{_f(b['delay_ps'])} | {PAPER_T4[t][0]} | {PAPER_T4[t][1]} | {_f(a['pdp_fj'], 2)} | {_f(b['pdp_fj'], 2)} |")
        L.append("")
    if noise:
        P = noise["points"]
        L += ["## Unity noise gain: dor8_1 against dor8_cp", "",
              f"50 ps pulses (flat top, 10 ps edges) on all eight inputs at once, 1 ns after CLK rises (CP: CLKd "
              f"from ckdly_1 has risen, the window is closed; dynamic node precharged, keeper on), "
              f"{noise['load_f'] * 1e15:.0f} fF on X. Amplitude swept in {COARSE * 1e3:.0f} mV steps, then "
              f"{FINE * 1e3:.0f} mV around the crossing. UNG measured **at the output inverter X** "
              "(peak rise of X = pulse amplitude); the same crossing for the dip of the dynamic node dn is listed too.", "",
              "| cell | corner | UNG at X (V) | UNG at X / VDD | UNG at dn (V) | UNG at dn / VDD | precharged before the pulse |",
              "|---|---|---|---|---|---|---|"]
        for n in NOISE_CELLS:
            for c in NOISE_CORNERS:
                r = P.get(f"{n}@{c}")
                if not r:
                    continue
                cl = f"{r['section']} {r['temp']:g} C {r['vdd']:g} V"
                L.append(f"| {n} | {cl} | {_f(r['ung_x_v'], 3)} | {_f(r['ung_x_frac'], 3)} | {_f(r['ung_dn_v'], 3)} | "
                         f"{_f(r['ung_dn_frac'], 3)} | {'yes' if r['precharged'] else 'NO'} |")
        L.append("")
    L += ["## Headline", ""] + headline(table, temp, noise) + ["", "## Why our numbers differ from the paper's", ""]
    L += [DIFFERENCES, ""]
    return "\n".join(L)


def _s(P, key):
    return (P.get(key) or {}).get("summary") or {}


def headline(table, temp, noise):
    H = []
    if table:
        P = table["points"]
        for lt in ("500fF", "100fF"):
            a, b = _s(P, f"dom_buf_{lt}"), _s(P, f"cp_buf_{lt}")
            if a and b:
                ok = a["function_ok"] and b["function_ok"]
                H.append(f"- Buffer (A) at {lt[:-2]} fF, 50 MHz input: std {_f(a['p50_uw'])} uW, CP {_f(b['p50_uw'])} uW: "
                         f"saving {_f(_sav(a['p50_uw'], b['p50_uw']))} % ({_f(_sav(a['p50_uw'], b['p50_with_ckdly_uw']))} % "
                         f"counting its own ckdly_1)" + ("" if lt != "500fF" else f"; paper {PAPER_SAVING_500} %") +
                         ("" if ok else ". Neither cell swings fully at this load within a 200 MHz half cycle "
                                        "(see the function check), so this is power, not a working point") + ".")
        sav = [_sav(_s(P, f"dom_{t}_100fF").get("p50_uw"), _s(P, f"cp_{t}_100fF").get("p50_uw")) for _, t, _, _ in FUNCS]
        sav = [x for x in sav if x is not None]
        if sav:
            (lo, hi), (plo, phi) = span(sav, "savings"), span((v[2] for v in PAPER_T1.values()), "paper savings")
            H.append(f"- Saving at 100 fF over the four functions: {lo:.1f} to {hi:.1f} % (paper {plo} to {phi} %).")
        a, b = _s(P, "dom_buf_100fF"), _s(P, "cp_buf_100fF")
        if a and b:
            H.append(f"- Delay (input rise -> X rise) at 100 fF: std {_f(a['delay_ps'])} ps, CP {_f(b['delay_ps'])} ps: "
                     f"penalty {_f(_pen(a['delay_ps'], b['delay_ps']))} % (paper {_f(_pen(185.11, 197.39))} % at 30 C). "
                     f"PDP {_f(a['pdp_fj'], 1)} fJ against {_f(b['pdp_fj'], 1)} fJ "
                     f"({_f(_sav(a['pdp_fj'], b['pdp_fj']))} % less). CP reset (CLK rise -> X fall) {_f(b['t_fall_ps'])} ps, "
                     f"std precharge (CLK fall -> X fall) {_f(a['t_fall_ps'])} ps.")
            H.append(f"- Inputs held high: std {_f(a['phigh_uw'])} uW, CP {_f(b['phigh_uw'])} uW. Standby (inputs low): "
                     f"std {_f(a['pstby_uw'], 2)} uW, CP {_f(b['pstby_uw'], 2)} uW, CP with its own ckdly_1 "
                     f"{_f(b['pstby_with_ckdly_uw'], 2)} uW (ckdly_1 alone {_f(b['p50_ckdly_uw'], 2)} uW).")
    if temp:
        P = temp["points"]
        t0, t1 = TEMPS[0], TEMPS[-1]
        parts = []
        for s, lab in (("dom", "std"), ("cp", "CP")):
            a, b = _s(P, f"{s}_buf_{t0}C"), _s(P, f"{s}_buf_{t1}C")
            if a and b:
                parts.append(f"{lab} power {_f(a['p50_uw'])} -> {_f(b['p50_uw'])} uW ({_f(_pen(a['p50_uw'], b['p50_uw']))} %), "
                             f"delay {_f(a['delay_ps'])} -> {_f(b['delay_ps'])} ps ({_f(_pen(a['delay_ps'], b['delay_ps']))} %), "
                             f"PDP {_f(a['pdp_fj'], 1)} -> {_f(b['pdp_fj'], 1)} fJ")
        if parts:
            H.append(f"- {t0} -> {t1} C (A, 100 fF): " + "; ".join(parts) +
                     ". Paper: std power -17 %, CP +1 %, delays +26 % / +24 %.")
    if noise:
        P = noise["points"]
        for c in ("tt", "ff"):
            a, b = P.get(f"dor8_1@{c}"), P.get(f"dor8_cp@{c}")
            if a and b:
                H.append(f"- UNG at X, {c} ({a['section']} {a['temp']:g} C {a['vdd']:g} V): dor8_1 {_f(a['ung_x_v'], 3)} V "
                         f"({_f(a['ung_x_frac'], 3)} VDD), dor8_cp {_f(b['ung_x_v'], 3)} V ({_f(b['ung_x_frac'], 3)} VDD).")
    return H or ["- no results yet"]


DIFFERENCES = """\
- **Device sizes.** The paper sized every pfet 27 Lmin (4.9 um) with Wp/Wn = 2; our cells are library
  _1 cells (output inverter pfet 1.0 um hvt, domino output nfet 0.42 um), drawn in the 16-track template, where one
  device is at most 1.29 um (nfet) / 1.85 um (pfet) wide and the generators have no fingered output stage. 100 fF is about 10x, 500 fF about 50x the load such a cell is made for. So
  our delays are 4-5x the paper's, and at 500 fF neither style swings within a 200 MHz half cycle: the domino
  output does not reach 50 % before the next precharge, and the CP output does not come back low (below).
  The 500 fF numbers are the power these cells draw there, not a working design point; a fair 500 fF
  comparison needs a fingered output stage in domino_spec / cp_spec (not there yet). At 100 fF the A.B
  cells (two 0.42 / 0.65 um nfets in series, same widths as the OR pull-downs) only bring X to about
  1.6 V by the end of the evaluate phase, and a 500 ps input pulse into evaluate leaves the domino AND
  half-discharged (X 1.3 V): both are marked as failing the function check, not hidden.
- **Where the power goes.** Standard footless domino pays the precharge pulse on X (C V^2 per clock cycle
  while the input is high) plus the contention of the footless precharge pfet against the pull-down all
  through CLK low; with two or four parallel pull-downs on, the precharge loses outright and X stays high
  (no pulse, pure contention). Our smaller devices draw less of both than the paper's, so our std power is
  about a third of the paper's and the saving is lower (about 79 % against 86-87 % at 100 fF). The CP cell
  pays one X rise and fall per input period plus the contention in the Td window; the ckdly_1 that makes its
  CLKd costs about 9 uW on its own, more than the CP cell's standby, so it must be shared across many cells.
- **The CP reset is slow in SKY130.** The CP pull-up is pfet M1 in series with nfet M2: M2 passes dn only
  to about VDD - Vtn (with body effect, about 1.05 V at tt), and the keeper (gate X) cannot finish the job
  until X has fallen. With the _1 output inverter X falls in about 1.7 ns at 100 fF (CLK rise -> X fall; for
  A+B+C+D X is still at 0.23 V at the end of that CLK high, a function-check failure) and stalls near
  1.1-1.2 V at 500 fF. In the paper's 0.18 um PTM with much larger devices this does not show.
- **Temperature.** The paper's std power falls with temperature and its delays rise by about 25 %. Ours:
  std power falls a little, CP power rises a little (as in the paper), but the delays fall by about 5 %
  from 30 to 110 C. The evaluate delay is mostly the hvt pfet of the output inverter charging 100 fF at a
  small overdrive; a delay that falls with temperature is what temperature inversion gives (the threshold
  drop outweighs the mobility loss), which the paper's 0.18 um PTM devices at 1.8 V do not show.
- **Noise.** The paper gives no UNG; the survey's figures are for 32 nm PTM/FinFET at 0.9 V and are not
  comparable. Here the two cells have nearly the same UNG (about 0.56-0.58 VDD at tt): dor8_cp has wider
  pull-downs (0.65 um against 0.42 um, more noise current) but a stronger single keeper (against a
  two-high stack), and the two roughly cancel; ff lowers both by 0.03-0.1 V."""


def write_report():
    toolkit.pyplot()                 # no plotting package: one line, before the report is written
    table, temp, noise = (_try_load(k) for k in ("table", "temp", "noise"))
    text = report_text(table, temp, noise)
    toolkit.write_report(REPORT, text if text.endswith("\n") else text + "\n")
    log(f"report: {REPORT}")
    plots(table, temp, noise)


def _try_load(kind):
    p = os.path.join(WORK, "results", f"{kind}.json")
    return json.load(open(p)) if os.path.exists(p) else None


def _save_plot(plt, fig, axes, titles, name):
    """Title and legend on each of axes, then fig to build/paper/<name>."""
    for ax, tl in zip(axes, titles):
        ax.set_title(tl)
        ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(os.path.join(WORK, name), dpi=110)
    plt.close(fig)


def plots(table, temp, noise):
    plt = toolkit.pyplot()
    os.makedirs(WORK, exist_ok=True)
    if table:
        P = table["points"]
        fig, axes = plt.subplots(1, 3, figsize=(14, 4))
        xs = range(len(FUNCS))
        for i, ld in enumerate(LOADS):
            lt = f"{ld * 1e15:.0f}fF"
            for j, (s, lab) in enumerate((("dom", "std"), ("cp", "CP"))):
                vals = [P.get(f"{s}_{t}_{lt}", {}).get("summary", {}).get("p50_uw") or 0 for _, t, _, _ in FUNCS]
                axes[0].bar([x + 0.2 * (2 * i + j) - 0.3 for x in xs], vals, 0.2, label=f"{lab} {lt}")
                d = [P.get(f"{s}_{t}_{lt}", {}).get("summary", {}).get("delay_ps") or 0 for _, t, _, _ in FUNCS]
                axes[1].bar([x + 0.2 * (2 * i + j) - 0.3 for x in xs], d, 0.2, label=f"{lab} {lt}")
                e = [P.get(f"{s}_{t}_{lt}", {}).get("summary", {}).get("pstby_uw") or 0 for _, t, _, _ in FUNCS]
                axes[2].bar([x + 0.2 * (2 * i + j) - 0.3 for x in xs], e, 0.2, label=f"{lab} {lt}")
        for ax in axes:
            ax.set_xticks(list(xs))
            ax.set_xticklabels([f[0] for f in FUNCS])
        _save_plot(plt, fig, axes, ("power, 50 MHz input (uW)", "worst delay (ps)", "standby power (uW)"), "table1.png")
    if temp:
        P = temp["points"]
        fig, axes = plt.subplots(1, 3, figsize=(14, 4))
        for s, lab, pk in (("dom", "std", 0), ("cp", "CP", 1)):
            for ax, key, pt in zip(axes, ("p50_uw", "delay_ps", "pdp_fj"), (PAPER_T2, PAPER_T3, PAPER_T4)):
                ys = [P.get(f"{s}_buf_{t}C", {}).get("summary", {}).get(key) for t in TEMPS]
                ax.plot(TEMPS, [y if y is not None else float("nan") for y in ys], "o-", label=f"{lab} SKY130")
                ax.plot(TEMPS, [pt[t][pk] for t in TEMPS], "x--", label=f"{lab} paper")
        for ax in axes:
            ax.set_xlabel("T (C)")
        _save_plot(plt, fig, axes, ("power (uW)", "delay (ps)", "PDP (fJ)"), "temp.png")
    if noise:
        fig, ax = plt.subplots(figsize=(6, 5))
        for k, r in sorted(noise["points"].items()):
            a = [c[0] for c in r["curve"]]
            ax.plot(a, [c[1] for c in r["curve"]], label=f"{r['cell']} {r['corner']} (X)")
        ax.plot([0, 2], [0, 2], "k:", label="unity")
        ax.set_xlabel("input noise amplitude (V)")
        ax.set_ylabel("output noise peak at X (V)")
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(os.path.join(WORK, "ung.png"), dpi=110)
        plt.close(fig)
    log(f"plots: {WORK}/table1.png temp.png ung.png")


# ------------------------------------------------------------------------------------------
# Report parsing (tests)
# ------------------------------------------------------------------------------------------
def report_tables(text):
    """Markdown tables of the report: list of (last '#' heading, last text line, [row dicts])."""
    out, lines = [], text.splitlines()
    k = 0
    head, para = "", ""
    while k < len(lines):
        l = lines[k]
        if l.startswith("#"):
            head, para = l, ""
        elif l and not l.startswith("|"):
            para = l
        if l.startswith("|") and k + 1 < len(lines) and lines[k + 1].startswith("|---"):
            cols = [c.strip() for c in l.strip("|").split("|")]
            rows = []
            k += 2
            while k < len(lines) and lines[k].startswith("|"):
                rows.append(dict(zip(cols, [c.strip() for c in lines[k].strip("|").split("|")])))
                k += 1
            out.append((head, para, rows))
            continue
        k += 1
    return out


# ------------------------------------------------------------------------------------------
# CLI
# ------------------------------------------------------------------------------------------
def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.bench.paper")
    ap.add_argument("step", choices=["table", "temp", "noise", "report", "all"])
    ap.add_argument("-j", "--jobs", type=int, default=3)
    args = ap.parse_args(argv)

    def body():
        from kompa.verify import need_tool
        toolkit.pyplot()
        if args.step != "report":
            for t in ("magic", "netgen", "ngspice"):
                need_tool(t)
        steps = ["table", "temp", "noise"] if args.step == "all" else [args.step]
        for st in steps:
            if st == "report":
                continue
            t = time.time()
            res = {"table": step_table, "temp": step_temp, "noise": step_noise}[st](args.jobs)
            save(st, res)
            log(f"{st}: done in {time.time() - t:.0f} s -> {WORK}/results/{st}.json")
        write_report()
        return 0
    return run_main("kompa.bench.paper", body)


if __name__ == "__main__":
    sys.exit(main())
