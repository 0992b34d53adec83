"""Reference bench: our extracted static cells (the XOR family, logic families, inverters,
buffers) against their nearest sky130_fd_sc_hd cells.

    python3 -m kompa.bench.compare [--cell xor2_1,par4_1] [-j 3] [--quick] [--no-report]

The same ngspice test runs on both sides: the kit models (libs.tech/combined, tt), 1.8 V, 25 C,
ideal input ramps of 50 ps and 200 ps (0-100 %), loads of 5, 20 and 50 fF.  Our side is the
Magic extraction with parasitic C (build/pex, kompa.flow.pex_one); the kit sides are its SPICE
netlist and its own layout through the same extraction (`kitx`: the reference the targets read,
with the sites to the site limit), read from $PDK_ROOT at run time (nothing of the kit is copied).

Per cell and side:
  area       ours: layout width x 5.44; kit: SIZE from the kit LEF (par4: three xor2_1)
  delay      worst 50 %-50 % input-to-output delay over every arc (every input toggled under
             every assignment of the others, both directions)
  slew       worst 20 %-80 % output transition time over the same arcs
  energy     energy delivered by all sources (VPWR, VPB and the input drivers) over the whole
             vector sequence, minus leakage, minus C_load V^2 per rising output (what the supply
             puts into the load), divided by the number of output transitions ("internal"
             switching energy per transition; the load's own share is the same for both sides)
  leakage    DC power from all sources for every input state, and its average
  pin cap    charge the input driver delivers on that pin's toggles / VDD, averaged over its
             rise and fall arcs (Miller effect included), at 20 fF and 50 ps

Leakage runs at gmin = 1e-15 S: ngspice's default 1e-12 S puts 1.8 pA across every junction,
more than the real off current of an nfet at L = 0.18 um, and would hide the difference.
"""
import argparse
import math
import os
import re
import sys
import time
from itertools import product

from kompa.bench import deck, toolkit
from kompa.bench.measure import crossing, index_at
from kompa.bench.reduce import slowest_arc
from kompa.verify import ngspice as _ngspice
from kompa import tech
from kompa.errors import KompaError
from kompa.verify import run_main

SLEWS = (50e-12, 200e-12)
LOADS = (5e-15, 20e-15, 50e-15)
REF_SLEW, REF_LOAD = 50e-12, 20e-15        # the point the ratio table uses
VDD, TEMP, SECTION = 1.8, 25.0, "tt"
PERIOD = 2.5e-9
T0 = 0.3e-9
GMIN_LEAK = _ngspice.LEAK_GMIN

KIT_LIB = "sky130_fd_sc_hd"
# our cell -> (kit cells forming the reference, how they are wired)
KIT_TWIN = {
    "xor2_1": "xor2_1", "xor2_2": "xor2_2", "xnor2_1": "xnor2_1", "xnor2_2": "xnor2_2",
    "xor3_1": "xor3_1", "xnor3_1": "xnor3_1",
    "par4_1": "tree",       # X = (A ^ B) ^ (C ^ D) from three sky130_fd_sc_hd__xor2_1
    "inv_1": "inv_1", "inv_4": "inv_4", "buf_2": "buf_2", "buf_8": "buf_8",
}
# the targets of targets.toml: sites to the site limit, and delay / energy (20 fF, 50 ps) and leakage
# as ratios ours / the kit cell's own layout extracted like ours (the `kitx` side)
TARGETS = {"sites": 1.0, "delay": 1.2, "energy": 1.0, "leakage": 0.5}
# the kit's site (sky130_fd_sc_hd unithd, um); ours: tech.SITE_WIDTH x tech.CELL_HEIGHT (twice as tall)
KIT_SITE_W, KIT_SITE_H = 0.46, 2.72
# the issue's area rule, area <= 1.3x the twin, in sites: ours are twice the kit's height, so
# sites <= 0.65x the twin's, never below the template's floor of 3 (one contacted gate column with
# 0.135 um diffusion margins needs about 0.94 um, more than two sites)
SITE_FRACTION, SITE_FLOOR = 0.65, 3
# our cells as main held them before two-row cells (17baa7c), measured by this bench then
BEFORE = os.path.join("reports", "compare_hd_before.json")
# the logic families (kompa/cells/drive.py, logic.py, complex.py, arith.py): same name, same pins as the kit
KIT_TWIN.update({n: n for n in (
    "inv_2 inv_8 inv_16 buf_1 buf_4 buf_16 clkbuf_1 clkbuf_4 clkbuf_16 clkinv_1 clkinv_4 conb_1 "
    "nand2_1 nand2_2 nand2_4 nand3_1 nand4_1 nor2_1 nor2_2 nor2_4 nor3_1 nor4_1 and2_1 and2_2 and3_1 and4_1 "
    "or2_1 or2_2 or3_1 or4_1 a21oi_1 a21oi_2 a22oi_1 a211oi_1 a21o_1 a22o_1 o21ai_1 o21ai_2 o22ai_1 o211ai_1 "
    "o21a_1 o22a_1 a2bb2oi_1 o2bb2ai_1 mux2_1 mux2_4 mux2i_1 mux4_1 maj3_1 ha_1 fa_1").split()})
# the tristate cells (kompa/cells/tristate.py): a released output keeps its level on the load, so an
# enable that drives it to the other level is an arc (TE -> Z) like any other; see Dut.held
KIT_TWIN.update({n: n for n in ("einvp_1", "ebufn_1")})
TREE_NOTE = "three sky130_fd_sc_hd__xor2_1 as a tree: X = (A^B)^(C^D)"
REPORT = os.path.join("reports", "compare_hd.md")
WORK = os.path.join("build", "compare")


def log(msg):
    print(msg, flush=True)


# ------------------------------------------------------------------------------------------
# The two sides
# ------------------------------------------------------------------------------------------
class Dut:
    """A cell to measure: a subckt in some netlist text, its pins and its function."""

    def __init__(self, label, subckt, text, ports, inputs, outputs, function, area, enable=None):
        self.label, self.subckt, self.text = label, subckt, text
        self.ports, self.inputs, self.outputs = ports, list(inputs), list(outputs)
        self.function, self.area = dict(function), area
        self.enable = dict(enable or {})          # tristate outputs: output -> when it drives

    def evaluate(self, values):
        """{output: 0/1}, None for a tristate output that is released."""
        env = {k: int(v) for k, v in values.items()}
        out = {o: int(eval(self.function[o], {"__builtins__": {}}, dict(env))) & 1 for o in self.outputs}
        for o, e in self.enable.items():
            if not int(eval(e, {"__builtins__": {}}, dict(env))) & 1:
                out[o] = None
        return out

    def held(self, steps):
        """Per step the output levels the bench expects: a released tristate output keeps the
        level it had (its load holds it; None while it has never been driven)."""
        out, last = [], {o: None for o in self.outputs}
        for s in steps:
            e = self.evaluate(s)
            last = {o: (last[o] if e[o] is None else e[o]) for o in self.outputs}
            out.append(dict(last))
        return out


def _kit_file(*parts):
    from kompa.verify import pdk_file
    path = pdk_file("libs.ref", KIT_LIB, *parts)
    if not os.path.exists(path):
        raise KompaError(f"kit file not found: {path}")
    return path


_KIT_TEXT = {}


def kit_subckt(cell):
    """The .subckt text of sky130_fd_sc_hd__<cell>, read from the kit netlist in $PDK_ROOT."""
    name = f"{KIT_LIB}__{cell}"
    if name not in _KIT_TEXT:
        text = open(_kit_file("spice", f"{KIT_LIB}.spice")).read()
        m = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not m:
            raise KompaError(f"no subckt {name} in the kit netlist")
        _KIT_TEXT[name] = m.group(0) + "\n"
    return _KIT_TEXT[name]


def kit_area(cell):
    text = open(_kit_file("lef", f"{KIT_LIB}.lef")).read()
    m = re.search(rf"^MACRO {KIT_LIB}__{cell}\s*$.*?^\s*SIZE ([\d.]+) BY ([\d.]+)", text, re.M | re.S)
    if not m:
        raise KompaError(f"no MACRO {KIT_LIB}__{cell} in the kit LEF")
    return float(m.group(1)) * float(m.group(2))


def _ports_of(text, name):
    from kompa.verify import ngspice
    return ngspice.subckt_ports(text, name)


KIT_EXT_TCL = r"""
load {mag}
select top cell
extract path {extdir}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p {extdir} -o {out}
puts "EXTRACT_DONE"
quit -noprompt
"""


def kit_extracted_text(cell):
    """The kit cell's own layout (libs.ref/.../mag) through the same Magic extraction as ours
    (parasitic C), written under build/compare/kit at run time; returns the netlist text."""
    from kompa.verify import magic
    import tempfile
    out = os.path.abspath(os.path.join(WORK, "kit", f"{KIT_LIB}__{cell}.pex.spice"))
    if not os.path.exists(out):
        os.makedirs(os.path.dirname(out), exist_ok=True)
        with tempfile.TemporaryDirectory(prefix="kompa_kitext_") as tmp:
            extdir = os.path.join(tmp, "ext")
            os.makedirs(extdir)
            tmp_out = os.path.join(tmp, "out.spice")
            log_text = magic.run(KIT_EXT_TCL.format(mag=_kit_file("mag", f"{KIT_LIB}__{cell}.mag"), extdir=extdir,
                                                    out=tmp_out), tmp, f"{KIT_LIB}__{cell} (extraction)")
            if "EXTRACT_DONE" not in log_text or not os.path.exists(tmp_out):
                raise KompaError(f"magic extraction of {KIT_LIB}__{cell} failed")
            os.replace(tmp_out, out)
    return open(out).read()


def kit_dut(name, extracted=False):
    """The kit reference for our cell `name`: its SPICE netlist from $PDK_ROOT, or with
    extracted=True its own layout through the same Magic extraction as ours."""
    from kompa import cells
    spec = cells.get(name)
    twin = KIT_TWIN[name]
    cell = "xor2_1" if twin == "tree" else twin
    text = kit_extracted_text(cell) if extracted else kit_subckt(cell)
    sub = f"{KIT_LIB}__{cell}"
    ports = _ports_of(text, sub)
    tag = "hd-x" if extracted else "hd"
    if twin == "tree":
        def inst(nm, conn):
            return f"{nm} {' '.join(conn.get(p, p) for p in ports)} {sub}"
        text += "\n".join([
            "* reference for par4_1: " + TREE_NOTE,
            ".subckt kit_par4_tree A B C D VGND VNB VPB VPWR X",
            inst("Xab", {"A": "A", "B": "B", "X": "ab"}),
            inst("Xcd", {"A": "C", "B": "D", "X": "cd"}),
            inst("Xx", {"A": "ab", "B": "cd", "X": "X"}),
            ".ends"]) + "\n"
        return Dut(f"{tag} 3x xor2_1", "kit_par4_tree", text, ["A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "X"],
                   spec.inputs, ["X"], {"X": spec.function[spec.outputs[0]]}, 3 * kit_area("xor2_1"))
    outs = [p for p in ports if p not in spec.inputs and p not in ("VGND", "VNB", "VPB", "VPWR")]
    if sorted(outs) == sorted(spec.outputs):        # same pin names (ha_1, fa_1, conb_1, the tristates)
        return Dut(f"{tag} {twin}", sub, text, ports, spec.inputs, spec.outputs,
                   {o: spec.function[o] for o in spec.outputs}, kit_area(twin), spec.enable)
    if len(outs) != 1 or len(spec.outputs) != 1:
        raise KompaError(f"{name}: cannot pair the outputs with {sub} ({outs})")
    return Dut(f"{tag} {twin}", sub, text, ports, spec.inputs, outs,
               {outs[0]: spec.function[spec.outputs[0]]}, kit_area(twin))


def our_sites(area):        # our width in sites from the area (width x tech.CELL_HEIGHT)
    return round(area / tech.CELL_HEIGHT / tech.SITE_WIDTH)


def kit_sites(area):        # the kit cell's width in its own sites (0.46 x 2.72) from its LEF area
    return round(area / KIT_SITE_H / KIT_SITE_W)


def site_limit(kit):        # the most sites a cell may take: max(3, floor(0.65 x the twin's sites))
    return max(SITE_FLOOR, math.floor(SITE_FRACTION * kit + 1e-9))


def sites_to_limit(ours, kit):      # <= 1.0: the area rule is met
    return ours / site_limit(kit)


def our_dut(name):
    from kompa import cells
    from kompa.check import flow
    spec = cells.get(name)
    path = flow.pex_one(name)
    text = open(path).read()
    area = flow.layout(name).meta["width"] * tech.CELL_HEIGHT
    return Dut(f"kompa {name}", spec.full, text, _ports_of(text, spec.full), spec.inputs, spec.outputs,
               spec.function, area, spec.enable)


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------
def vector_steps(inputs):
    """Input assignments in which consecutive steps differ in exactly one input and every arc
    (each input rising and falling under every assignment of the others) appears once: an
    Euler circuit of the n-cube with each edge taken both ways, from and back to all-zero."""
    n = len(inputs)
    out_arcs = {v: [v ^ (1 << b) for b in range(n)] for v in range(1 << n)}
    stack, circuit = [0], []
    while stack:
        v = stack[-1]
        if out_arcs[v]:
            stack.append(out_arcs[v].pop(0))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    return [{p: (v >> b) & 1 for b, p in enumerate(inputs)} for v in circuit]


def _head(dut):
    return deck.header(f"kompa.bench.compare bench: {dut.label}", SECTION, TEMP, [dut.text],
                       deck.rails(VDD, bodies=True))


def tran_deck(dut, slew, loads, period=PERIOD):
    """One ngspice session: the vector sequence at one input slew for each load."""
    steps = vector_steps(dut.inputs)
    lines = _head(dut)
    bench, tstop = deck.vector_dut(dut.inputs, dut.outputs, dut.ports, dut.subckt, steps, T0, period, slew, VDD,
                                   loads[0], src="Vin_", cap="Cload_")
    lines += bench
    cols = " ".join([f"v({p})" for p in dut.inputs + dut.outputs] +
                    [f"i(vin_{p.lower()})" for p in dut.inputs] + ["i(vvpwr)", "i(vvpb)"])
    lines += [".control", "set wr_singlescale"]
    for k, c in enumerate(loads):
        for o in dut.outputs:
            lines.append(f"alter Cload_{o} {c}")
        # a hard PWL corner can stop a run with "timestep too small": retry with other step limits
        lines += [f"tran 1p {tstop:.6g} 0 4p"]
        for tmax in ("3p", "5p", "2p"):
            lines += ["let tend = time[length(time) - 1]", f"if tend < {tstop * 0.9999:.6g}", "destroy all",
                      f"tran 1p {tstop:.6g} 0 {tmax}", "end"]
        lines += [f"wrdata wave{k}.txt {cols}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", steps, [f"wave{k}.txt" for k in range(len(loads))]


def leak_deck(dut):
    """DC operating point for every input state; prints the source currents."""
    lines = _head(dut) + [f".option gmin={GMIN_LEAK}"]
    for p in dut.inputs:
        lines.append(f"Vin_{p} {p} 0 DC 0")
    lines.append(f"Xdut {' '.join(dut.ports)} {dut.subckt}")
    lines += [".control"]
    states = list(product((0, 1), repeat=len(dut.inputs)))
    for k, st in enumerate(states):
        for p, v in zip(dut.inputs, st):
            lines.append(f"alter Vin_{p} dc={v * VDD}")
        lines.append("op")
        parts = " ".join(f"$&vin_{p.lower()}#branch" for p in dut.inputs)
        lines.append(f"echo LEAK {k} $&vvpwr#branch $&vvpb#branch {parts}")
        for o in dut.outputs:
            lines.append(f"echo OUT {k} {o} $&v({o})")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", states


# ------------------------------------------------------------------------------------------
# Analysis
# ------------------------------------------------------------------------------------------
def _integral(ts, ys, t_from, t_to):
    i0, i1 = index_at(ts, t_from), index_at(ts, t_to)
    s = 0.0
    for k in range(i0 + 1, i1 + 1):
        s += 0.5 * (ys[k] + ys[k - 1]) * (ts[k] - ts[k - 1])
    return s


def analyse_tran(dut, table, steps, load, leak_w, period=PERIOD):
    from kompa.verify import ngspice
    rows = ngspice.read_table(table, f"{dut.label} transient")
    if not rows or rows[-1][0] < T0 + (len(steps) - 0.01) * period:
        raise KompaError(f"{dut.label}: the transient run stopped early (ngspice: timestep too small)")
    ts = [r[0] for r in rows]
    names = dut.inputs + dut.outputs + [f"i_{p}" for p in dut.inputs] + ["i_vpwr", "i_vpb"]
    w = {n: [r[1 + k] for r in rows] for k, n in enumerate(names)}
    # power delivered by every source: -V * I (ngspice: I flows into the + terminal)
    power = [-(VDD * (w["i_vpwr"][k] + w["i_vpb"][k]) + sum(w[p][k] * w[f"i_{p}"][k] for p in dut.inputs))
             for k in range(len(ts))]
    delays, slews, fails, n_trans, n_rise, per_arc = [], [], [], 0, 0, []
    pin_q = {p: [] for p in dut.inputs}
    held = dut.held(steps)            # a released tristate output keeps its level (no pull here)
    for k in range(1, len(steps)):
        t_edge = T0 + k * period
        changed = [p for p in dut.inputs if steps[k][p] != steps[k - 1][p]][0]
        q = _integral(ts, w[f"i_{changed}"], t_edge - 0.05e-9, t_edge + period - 0.1e-9)
        pin_q[changed].append(abs(q))
        exp0, exp1 = held[k - 1], held[k]
        now = dut.evaluate(steps[k])
        for o in dut.outputs:
            if exp1[o] is None:       # never driven yet: floats where the operating point left it
                continue
            got = w[o][index_at(ts, t_edge + period - 0.1e-9)]
            # a released output is not judged here: it floats on the load, and the cell's own
            # switching couples into it (ebufn_1 at 5 fF: -0.2 V when A rises); the sign-off's
            # vector bench judges released outputs against a pull to either rail
            if now[o] is not None and abs(got - exp1[o] * VDD) > 0.1 * VDD:
                fails.append(f"{dut.label}: step {k} {steps[k]} {o}={got:.2f} V, expected {exp1[o]}")
            if exp0[o] == exp1[o] or exp0[o] is None:
                continue
            n_trans += 1
            n_rise += exp1[o]
            tin = crossing(ts, w[changed], VDD / 2, t_edge - 1e-12, t_edge + period, within=False)
            tout = crossing(ts, w[o], VDD / 2, tin or t_edge, t_edge + period, within=False)
            lo, hi = (0.2 * VDD, 0.8 * VDD) if exp1[o] else (0.8 * VDD, 0.2 * VDD)
            t20 = crossing(ts, w[o], lo, t_edge, t_edge + period, within=False)
            t80 = crossing(ts, w[o], hi, t20 or t_edge, t_edge + period, within=False)
            arc = f"{changed}{'r' if steps[k][changed] else 'f'}->{o}{'r' if exp1[o] else 'f'}"
            if tin is None or tout is None or t20 is None or t80 is None:
                fails.append(f"{dut.label}: no output transition for {arc} at step {k}")
                continue
            delays.append((tout - tin, arc))
            per_arc.append((arc, steps[k - 1], _integral(ts, power, t_edge - 0.05e-9, t_edge + period - 0.05e-9)))
            slews.append((t80 - t20, arc))
    t_a, t_b = T0 + period - 0.05e-9, T0 + len(steps) * period - 0.05e-9
    e_total = _integral(ts, power, t_a, t_b)
    e_dyn = e_total - leak_w * (t_b - t_a)
    e_int = (e_dyn - n_rise * load * VDD ** 2) / max(n_trans, 1)
    caps = {p: (sum(v) / len(v) / VDD if v else 0.0) for p, v in pin_q.items()}
    return {"delay": slowest_arc(delays), "slew": slowest_arc(slews),
            "energy": e_int, "energy_total": e_dyn / max(n_trans, 1), "pin_cap": caps,
            "fails": fails, "transitions": n_trans, "per_arc": per_arc}


def analyse_leak(dut, out, states):
    power, values = {}, {}
    for m in re.finditer(r"^LEAK (\d+) (.*)$", out, re.M):
        vals = [float(v) for v in m.group(2).split()]
        st = states[int(m.group(1))]
        p = -VDD * (vals[0] + vals[1]) - sum(st[i] * VDD * vals[2 + i] for i in range(len(dut.inputs)))
        power[int(m.group(1))] = p
    for m in re.finditer(r"^OUT (\d+) (\S+) (\S+)$", out, re.M):
        values.setdefault(int(m.group(1)), {})[m.group(2)] = float(m.group(3))
    if len(power) != len(states):
        tail = "\n".join(l for l in out.splitlines() if "rror" in l)[-300:]
        raise KompaError(f"{dut.label}: leakage run incomplete ({len(power)}/{len(states)} states) {tail}")
    fails = []
    for k, st in enumerate(states):
        exp = dut.evaluate(dict(zip(dut.inputs, st)))
        for o, v in exp.items():
            if v is None:             # a released tristate output floats where the leakages meet
                continue
            if abs(values[k][o] - v * VDD) > 0.1 * VDD:
                fails.append(f"{dut.label}: DC state {st} {o}={values[k][o]:.2f} V, expected {v}")
    per = ["".join(str(v) for v in st) for st in states]
    return {"states": dict(zip(per, [power[k] for k in range(len(states))])),
            "avg": sum(power.values()) / len(power), "fails": fails}


# ------------------------------------------------------------------------------------------
# Driver
# ------------------------------------------------------------------------------------------
def measure(duts, jobs=3, slews=SLEWS, loads=LOADS, progress=True):
    """Run every deck for every Dut in parallel; returns {label: result dict}."""
    from kompa.verify import ngspice
    plan, meta = [], []
    for d in duts:
        deck, states = leak_deck(d)
        plan.append((deck, f"{d.label} leakage", []))
        meta.append((d, "leak", states, None))
        for s in slews:
            deck, steps, files = tran_deck(d, s, loads)
            plan.append((deck, f"{d.label} slew {s * 1e12:.0f} ps", files))
            meta.append((d, "tran", steps, s))
    t_start = time.time()

    def prog(done, total, what):
        if progress:
            log(f"[{done}/{total}] ngspice {what} ({time.time() - t_start:.0f} s)")

    outs = ngspice.run_many(plan, n_jobs=max(1, min(jobs, 3)), progress=prog)
    res = {d.label: {"area": d.area, "tran": {}, "dut": d, "period": PERIOD} for d in duts}
    for (d, kind, info, s), (out, data) in zip(meta, outs):
        if kind == "leak":
            res[d.label]["leak"] = analyse_leak(d, out, info)
    for (d, kind, info, s), (out, data) in zip(meta, outs):
        if kind == "tran":
            lw = res[d.label]["leak"]["avg"]
            for k, c in enumerate(loads):
                res[d.label]["tran"][(s, c)] = analyse_tran(d, data[f"wave{k}.txt"], info, c, lw)
    # a cell whose output has not settled by the end of a step (a weak twin at 50 fF) runs again
    # with twice the period, so every step is judged settled; the report gives the period
    slow = [d for d in duts if any(r["fails"] for r in res[d.label]["tran"].values())]
    if slow:
        plan2, meta2 = [], []
        for d in slow:
            for s in slews:
                deck2, steps, files = tran_deck(d, s, loads, 2 * PERIOD)
                plan2.append((deck2, f"{d.label} slew {s * 1e12:.0f} ps (period {2 * PERIOD * 1e9:g} ns)", files))
                meta2.append((d, steps, s))
        outs2 = ngspice.run_many(plan2, n_jobs=max(1, min(jobs, 3)), progress=prog)
        for (d, steps, s), (out, data) in zip(meta2, outs2):
            res[d.label]["period"] = 2 * PERIOD
            for k, c in enumerate(loads):
                res[d.label]["tran"][(s, c)] = analyse_tran(d, data[f"wave{k}.txt"], steps, c,
                                                            res[d.label]["leak"]["avg"], 2 * PERIOD)
    return res


def ratios(ours, kit, slew=REF_SLEW, load=REF_LOAD):
    o, k = ours["tran"][(slew, load)], kit["tran"][(slew, load)]
    return {"area": ours["area"] / kit["area"],
            "delay": o["delay"][0] / k["delay"][0] if o["delay"][0] and k["delay"][0] else None,   # None: no input
            "energy": o["energy"] / k["energy"] if o["transitions"] and k["transitions"] else None,
            # None: the kit cell has no leakage path (conb_1 is two resistors)
            "leakage": ours["leak"]["avg"] / kit["leak"]["avg"] if kit["leak"]["avg"] > 0 else None}


def compare_cells(names, jobs=3, slews=SLEWS, loads=LOADS, with_layout=True):
    """Measure our cells, their kit twins (SPICE netlist) and, with_layout, the kit twins'
    own layouts extracted like ours.  Returns {cell: {"ours", "kit"[, "kitx"]: result}}."""
    for n in names:
        if n not in KIT_TWIN:
            raise KompaError(f"cell {n} has no kit reference in the compare bench (known: {', '.join(KIT_TWIN)})")
    sides = {}
    for k, n in enumerate(names, 1):
        log(f"[{k}/{len(names)}] extract {n}" + (" and its kit twin's layout" if with_layout else ""))
        sides[n] = {"ours": our_dut(n), "kit": kit_dut(n)}
        if with_layout:
            sides[n]["kitx"] = kit_dut(n, extracted=True)
    res = measure([d for s in sides.values() for d in s.values()], jobs, slews, loads)
    out = {}
    for n, s in sides.items():
        out[n] = {side: res[d.label] for side, d in s.items()}
        fails = []
        for r in out[n].values():
            fails += r["leak"]["fails"]
            for t in r["tran"].values():
                fails += t["fails"]
        if fails:
            raise KompaError(f"{n}: functional failure in the compare bench: {fails[0]}")
    return out


# ------------------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------------------
SUMMARY_HEAD = ("| cell | kit reference | area um2 ours / kit | area ratio | delay ps ours / kit | delay ratio | "
                "energy fJ ours / kit | energy ratio | avg leakage pW ours / kit | leakage ratio | "
                "delay ratio vs kit layout | energy ratio vs kit layout | leakage ratio vs kit layout | "
                "sites ours / kit | site limit | sites to limit |")
TARGET_COLUMNS = ("sites to limit", "delay ratio vs kit layout", "energy ratio vs kit layout",
                  "leakage ratio vs kit layout")


def _f(v, scale, digits):
    return "-" if v is None else f"{v * scale:.{digits}f}"


def report(results, notes=None):
    notes = notes or {}
    ref = f"{REF_LOAD * 1e15:.0f} fF, {REF_SLEW * 1e12:.0f} ps"
    L = ["# KOMPA static cells against sky130_fd_sc_hd",
         "",
         "Made by `make compare` (`python3 -m kompa.bench.compare`); the prose sections come from "
         "reports/compare_hd_notes.md. The same ngspice bench runs on our cell (Magic extraction with "
         "parasitic C, build/pex) and on the kit's cell: its SPICE netlist read at run time from "
         "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice and the kit cell's own layout (libs.ref/.../mag) "
         "through the same Magic extraction as ours (the columns 'vs kit layout'). "
         "tt models (libs.tech/combined/sky130.lib.spice), 1.8 V, 25 C, ideal input ramps (0-100 %) of 50 ps "
         "and 200 ps, loads 5 / 20 / 50 fF; every input rises and falls once under every assignment of the "
         "others (an Euler circuit of the input cube, one input changing per step).",
         "",
         "- **delay**: worst 50 %-50 % arc. **slew**: worst 20 %-80 % output transition.",
         "- **energy**: energy from all sources (VPWR, VPB, input drivers) over the sequence, less leakage and "
         "less C V^2 of the load per rising output (the load's share, equal on both sides), per output "
         "transition.",
         "- **leakage**: DC power from all sources per input state (gmin 1e-15 S: the default 1e-12 S adds "
         "1.8 pA per junction, more than an nfet's real off current), averaged over the states.",
         "- **pin cap**: charge from the input driver over that pin's arcs / VDD (rise and fall averaged, "
         f"at {ref}; Miller charge included).",
         f"- par4_1 is compared with {TREE_NOTE} (of the kit's options the smaller one: "
         "xor3_1 + xor2_1 take 32.5 um2).",
         "- **sites**: ours = layout width / 0.46 um; the kit's = its LEF width / 0.46 (its site is "
         f"0.46 x 2.72 um, ours 0.46 x {tech.CELL_HEIGHT:g}). **site limit** = max({SITE_FLOOR}, "
         f"floor({SITE_FRACTION} x kit sites)); **sites to limit** = ours / limit (<= 1.0: met).",
         "",
         "**What the targets read** (targets.toml, reports/unmet.md): "
         + ", ".join(f"'{c}'" for c in TARGET_COLUMNS) + ". The kit's SPICE netlists carry no wiring and no "
         "junction parasitics (no ad / as, no wire capacitance); ours are extracted layouts, so a ratio against "
         "the netlist charges our cell with what the kit's netlist leaves out. The kit cell's own layout "
         "extracted by the same Magic deck as ours is the like-for-like reference, so delay, energy and "
         "leakage targets read the 'vs kit layout' columns; the ratios against the kit netlist stay reported "
         "beside them and are not targets. The site limit is the issue's area rule: area <= 1.3x the twin; "
         f"our cells are {tech.CELL_HEIGHT / KIT_SITE_H:g}x the kit's height, so at most "
         f"{SITE_FRACTION} x the twin's sites, with {SITE_FLOOR} sites as the template's floor (one contacted "
         "gate column with 0.135 um diffusion margins needs about 0.94 um, more than two sites). The "
         "'area ratio' column stays as it was (um2 against um2).",
         "",
         f"## Summary: ratio ours / kit (delay and energy at {ref})",
         "",
         SUMMARY_HEAD,
         "|" + "---|" * SUMMARY_HEAD.count(" | ") + "---|"]
    for n, r in results.items():
        o, k = r["ours"], r["kit"]
        q = ratios(o, k)
        ot, kt = o["tran"][(REF_SLEW, REF_LOAD)], k["tran"][(REF_SLEW, REF_LOAD)]
        t = target_ratios(r)
        xd, xe, xl = (_f(t[key], 1, 2) for key in ("delay", "energy", "leakage"))
        so, sk = our_sites(o["area"]), kit_sites(k["area"])
        L.append(f"| {n} | {k['dut'].label} | {o['area']:.2f} / {k['area']:.2f} | {q['area']:.2f} | "
                 f"{_f(ot['delay'][0], 1e12, 1)} / {_f(kt['delay'][0], 1e12, 1)} | {_f(q['delay'], 1, 2)} | "
                 f"{_f(q['energy'] and ot['energy'], 1e15, 2)} / {_f(q['energy'] and kt['energy'], 1e15, 2)} | "
                 f"{_f(q['energy'], 1, 2)} | "
                 f"{o['leak']['avg'] * 1e12:.2f} / {k['leak']['avg'] * 1e12:.2f} | {_f(q['leakage'], 1, 2)} | {xd} | {xe} | "
                 f"{xl} | {so} / {sk} | {site_limit(sk)} | {t['sites']:.2f} |")
    L += ["", f"TARGETS (targets.toml): sites to limit <= {TARGETS['sites']}, and against the kit's layout "
          f"extracted like ours delay <= {TARGETS['delay']}, energy <= {TARGETS['energy']}, leakage <= "
          f"{TARGETS['leakage']}; the ratios to the kit netlist are reported, not targets.", ""]
    long = [n for n, r in results.items() if any(v.get("period", PERIOD) != PERIOD for v in r.values()
                                                  if isinstance(v, dict))]
    if long:
        L += [f"Run with a {2 * PERIOD * 1e9:g} ns step period (an output, ours or the kit's, had not settled "
              f"within {PERIOD * 1e9:g} ns at 50 fF): {', '.join(long)}.", ""]
    L += before_after(results)
    if notes.get("_summary"):
        L += [notes["_summary"], ""]
    L += ["## Every point", "", POINTS_HEAD, "|---|---|---|---|---|---|---|---|"]
    for n, r in results.items():
        for side, d in r.items():
            for (s, c), t in sorted(d["tran"].items()):
                if t["delay"][0] is None:      # no input (conb_1): nothing switches
                    continue
                L.append(f"| {n} | {d['dut'].label} | {s * 1e12:.0f} | {c * 1e15:.0f} | "
                         f"{t['delay'][0] * 1e12:.1f} ({t['delay'][1]}) | {t['slew'][0] * 1e12:.1f} | "
                         f"{t['energy'] * 1e15:.2f} | {t['energy_total'] * 1e15:.2f} |")
    L += ["", "## Leakage per input state (pW) and input pin capacitance (fF)", "",
          "| cell | side | leakage per state (inputs in pin order) | average | pin cap |", "|---|---|---|---|---|"]
    for n, r in results.items():
        for side, d in r.items():
            st = " ".join(f"{s}:{v * 1e12:.2f}" for s, v in d["leak"]["states"].items())
            key = (REF_SLEW, REF_LOAD) if (REF_SLEW, REF_LOAD) in d["tran"] else sorted(d["tran"])[0]
            caps = " ".join(f"{p}:{c * 1e15:.2f}" for p, c in d["tran"][key]["pin_cap"].items())
            L.append(f"| {n} | {d['dut'].label} | {st} | {d['leak']['avg'] * 1e12:.2f} | {caps} |")
    body = [notes[n] for n in results if notes.get(n)]
    if body:
        L += ["", "## Where we lose, why, and what would win it back", ""] + [b + "\n" for b in body]
    if notes.get("_tail"):
        L += ["", notes["_tail"]]
    return "\n".join(L) + "\n"


def target_ratios(r):
    """The figures targets.toml reads for one cell's result r ({'ours', 'kit'[, 'kitx']}): sites to
    the site limit, and delay / energy / leakage against the kit's own layout extracted like ours
    (None without that side, or where nothing switches / the kit cell does not leak)."""
    o = r["ours"]
    qx = ratios(o, r["kitx"]) if "kitx" in r else {}
    return {"sites": sites_to_limit(our_sites(o["area"]), kit_sites(r["kit"]["area"])),
            "delay": qx.get("delay"), "energy": qx.get("energy"), "leakage": qx.get("leakage")}


def _misses(r):
    """The targets (TARGETS) the cell misses, as the report states them (two decimals), with the value."""
    q = target_ratios(r)
    return [(k, q[k]) for k, lim in TARGETS.items() if q[k] is not None and round(q[k], 2) > lim]


def rows_label(spec):
    """How a cell's halves are laid: 'tall' (CellSpec.tall: one strip filling each half), '2+2' (an
    inner row in both halves), '1+1' (the one-row template) or 'mixed'."""
    if spec.tall:
        return "tall"
    if spec.two_row("n") and spec.two_row("p"):
        return "2+2"
    return "1+1" if not (spec.two_row("n") or spec.two_row("p")) else "mixed"


def before_after(results, path=BEFORE):
    """The 'before / after two rows' table: our cell as main held it before two-row cells (the
    committed measurement in reports/compare_hd_before.json) against this run."""
    if not os.path.exists(path):
        return []
    import json
    before = json.load(open(path))["cells"]
    L = ["## Before / after two rows per polarity", "",
         f"Before: {json.load(open(path))['about']} After: this run. Rows: 2+2 / 1+1 / mixed inner rows per "
         "half, tall: one strip filling each half (CellSpec.tall). Ratios against the kit cell's layout extracted "
         f"like ours (the targets' reference; the kit netlist where a run has no such side) at "
         f"{REF_LOAD * 1e15:.0f} fF, {REF_SLEW * 1e12:.0f} ps; 'misses' lists the targets the cell misses now "
         "(sites: ours / the site limit).", "",
         "| cell | rows | sites | area um2 | area ratio | delay ps | delay ratio | energy fJ | energy ratio | "
         "leakage pW | leakage ratio | misses |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    from kompa import cells
    for n, r in results.items():
        if n not in before:          # a cell that did not exist before two rows: the summary has it
            continue
        o, k = r["ours"], r.get("kitx", r["kit"])
        ot, kt = o["tran"][(REF_SLEW, REF_LOAD)], k["tran"][(REF_SLEW, REF_LOAD)]
        now = {"area_um2": o["area"], "delay_ps": ot["delay"][0] * 1e12, "energy_fJ": ot["energy"] * 1e15,
               "leakage_pW": o["leak"]["avg"] * 1e12, "sites": our_sites(o["area"])}
        rows = rows_label(cells.get(n))
        b = before.get(n)
        kitv = {"area_um2": k["area"], "delay_ps": kt["delay"][0] * 1e12, "energy_fJ": kt["energy"] * 1e15,
                "leakage_pW": k["leak"]["avg"] * 1e12}

        def cell(key, fmt):
            return (f"{b[key]:{fmt}} -> {now[key]:{fmt}}" if b else f"{now[key]:{fmt}}")

        def rat(key):
            return (f"{b[key] / kitv[key]:.2f} -> {now[key] / kitv[key]:.2f}" if b else f"{now[key] / kitv[key]:.2f}")
        miss = ", ".join(f"{m} {v:.2f}" for m, v in _misses(r)) or "none"
        L.append(f"| {n} | {rows} | {cell('sites', 'd')} | {cell('area_um2', '.2f')} | {rat('area_um2')} | "
                 f"{cell('delay_ps', '.1f')} | {rat('delay_ps')} | {cell('energy_fJ', '.2f')} | {rat('energy_fJ')} | "
                 f"{cell('leakage_pW', '.2f')} | {rat('leakage_pW')} | {miss} |")
    return L + [""]


def merge_rows(old, new, names):
    """The committed report `old` with the table rows of cells `names` taken from `new` (a report
    of those cells alone): in every table of `new`, the rows of those cells replace theirs in the
    table of `old` with the same header, or follow its last row; every other line of `old` stays."""
    lines = old.splitlines()
    new_lines = new.splitlines()
    tables, head = {}, None
    for k, line in enumerate(new_lines):
        if line.startswith("|") and k + 1 < len(new_lines) and new_lines[k + 1].startswith("|---"):
            head = line
        elif not line.startswith("|"):
            head = None
        elif head and not line.startswith("|---") and line.split("|")[1].strip() in names:
            tables.setdefault(head, []).append(line)
    for head, rows in tables.items():
        if head not in lines:
            raise KompaError(f"{REPORT}: no table headed {head[:60]!r} to merge rows into")
        k = lines.index(head) + 2
        end = k
        while end < len(lines) and lines[end].startswith("|"):
            end += 1
        body = [r for r in lines[k:end] if r.split("|")[1].strip() not in names]
        lines[k:end] = body + rows
    return "\n".join(lines) + "\n"


PARSED = (("area", "area ratio"), ("delay", "delay ratio"), ("energy", "energy ratio"), ("leakage", "leakage ratio"),
          ("delay_x", "delay ratio vs kit layout"), ("energy_x", "energy ratio vs kit layout"),
          ("leakage_x", "leakage ratio vs kit layout"), ("site_limit", "site limit"),
          ("sites_to_limit", "sites to limit"))


def parse_report(path=REPORT):
    """{cell: {'area', 'delay', 'energy', 'leakage' (ratios to the kit netlist), 'delay_x', 'energy_x',
    'leakage_x' (to the kit's extracted layout), 'sites' (ours, kit), 'site_limit', 'sites_to_limit'}}
    from the summary table (the one headed SUMMARY_HEAD); '-' (nothing switches: conb_1) is None."""
    if not os.path.exists(path):
        raise KompaError(f"{path} not found (run make compare)")
    lines = open(path).read().splitlines()
    if SUMMARY_HEAD not in lines:
        raise KompaError(f"{path}: no summary table with the columns of this bench (run make compare)")
    head = [c.strip() for c in SUMMARY_HEAD.strip("|").split("|")]
    out = {}
    for line in lines[lines.index(SUMMARY_HEAD) + 2:]:
        if not line.startswith("|"):
            break
        t = dict(zip(head, (c.strip() for c in line.strip().strip("|").split("|"))))
        try:
            row = {k: None if t[c] == "-" else float(t[c]) for k, c in PARSED}
            row["sites"] = tuple(int(x) for x in t["sites ours / kit"].split("/"))
        except (KeyError, ValueError):
            raise KompaError(f"{path}: summary row {line[:60]!r} does not read as numbers")
        out[t["cell"]] = row
    return out


POINTS_HEAD = ("| cell | side | slew ps | load fF | worst delay ps (arc) | worst slew ps | energy fJ | "
               "energy incl. load fJ |")


def parse_points(path=REPORT):
    """{(cell, side, slew ps, load fF): worst delay ps} from the table of every point (the one headed
    POINTS_HEAD); side is the first word of the row's label: 'kompa', 'hd' (the kit's netlist) or 'hd-x'
    (the kit's extracted layout, par4_1's tree of three xor2_1 too)."""
    if not os.path.exists(path):
        raise KompaError(f"{path} not found (run make compare)")
    lines = open(path).read().splitlines()
    if POINTS_HEAD not in lines:
        raise KompaError(f"{path}: no table of every point with the columns of this bench (run make compare)")
    out = {}
    for line in lines[lines.index(POINTS_HEAD) + 2:]:
        if not line.startswith("|"):
            break
        c = [x.strip() for x in line.strip().strip("|").split("|")]
        try:
            out[(c[0], c[1].split()[0], float(c[2]), float(c[3]))] = float(c[4].split()[0])
        except (IndexError, ValueError):
            raise KompaError(f"{path}: point row {line[:60]!r} does not read as numbers")
    return out


NOTES_FILE = os.path.join("reports", "compare_hd_notes.md")


def _notes():
    """Hand-written analysis kept next to the generated tables: '## <cell>' sections."""
    if not os.path.exists(NOTES_FILE):
        return {}
    notes, cur = {}, None
    for line in open(NOTES_FILE):
        m = re.match(r"^## (\S+)\s*$", line)
        if m:
            cur = m.group(1)
            notes[cur] = ""
            continue
        if cur:
            notes[cur] += line
    return {k: (f"**{k}**: " + v.strip() if not k.startswith("_") else v.strip()) for k, v in notes.items()}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.bench.compare")
    ap.add_argument("--cell", default="", help="cells (comma separated); default: every cell with a kit twin (KIT_TWIN)")
    ap.add_argument("-j", "--jobs", type=int, default=3)
    ap.add_argument("--quick", action="store_true",
                    help="only 50 ps / 20 fF against the kit netlist (no report written)")
    ap.add_argument("--no-report", action="store_true")
    ap.add_argument("--render", action="store_true",
                    help="rewrite reports/compare_hd.md from the last full run (build/compare/results.pkl) "
                         "and the notes, without simulating")
    args = ap.parse_args(argv)

    def body():
        from kompa import cells
        from kompa.verify import need_tool
        for t in ("magic", "ngspice"):
            need_tool(t)
        import pickle
        saved = os.path.join(WORK, "results.pkl")
        if args.render:
            if not os.path.exists(saved):
                raise KompaError(f"{saved} not found: run python3 -m kompa.bench.compare first")
            toolkit.write_report(REPORT, report(pickle.load(open(saved, "rb")), _notes()))
            log(f"compare: {REPORT} (from {saved})")
            return 0
        names = [cells.get(n).name for n in args.cell.replace(",", " ").split()] if args.cell else list(KIT_TWIN)
        for n in names:
            if n not in KIT_TWIN:
                raise KompaError(f"cell {n} has no kit reference in the compare bench (known: {', '.join(KIT_TWIN)})")
        quick = args.quick
        res = compare_cells(names, args.jobs, (REF_SLEW,) if quick else SLEWS, (REF_LOAD,) if quick else LOADS,
                            with_layout=not quick)
        for n, r in res.items():
            q = ratios(r["ours"], r["kit"])
            t = target_ratios(r)
            log(f"{n}: area {q['area']:.2f}  delay@20fF {_f(q['delay'], 1, 2)}  energy {_f(q['energy'], 1, 2)}  "
                f"leakage {_f(q['leakage'], 1, 2)}  (ours/kit netlist); sites to limit {t['sites']:.2f}"
                + ("; vs the kit's extracted layout: " + "  ".join(f"{k} {_f(t[k], 1, 2)}" for k in
                                                                     ("delay", "energy", "leakage")) if "kitx" in r else ""))
        if not quick and not args.no_report:
            # a subset updates its cells in the last full run's results; the report is written
            # once every cell of the family has a result
            merged = pickle.load(open(saved, "rb")) if args.cell and os.path.exists(saved) else {}
            merged.update(res)
            merged = {n: merged[n] for n in KIT_TWIN if n in merged}
            os.makedirs(WORK, exist_ok=True)
            with open(saved, "wb") as f:
                pickle.dump(merged, f)
            if set(merged) == set(KIT_TWIN):
                toolkit.write_report(REPORT, report(merged, _notes()))
                log(f"compare: {REPORT}" + (f" (cells {', '.join(res)} rerun)" if args.cell else ""))
            elif args.cell and os.path.exists(REPORT):
                # no full run here: the rerun cells' rows go into the committed report in place
                # (written as is: merge_rows keeps every other line, a repeated section included)
                from kompa.draw.layout import write_atomic
                write_atomic(REPORT, merge_rows(open(REPORT).read(), report(res), set(res)))
                log(f"compare: {REPORT} (rows of {', '.join(res)} merged; other rows as committed)")
            else:
                log(f"compare: results for {', '.join(merged)} kept in {saved}; the report needs the whole family")
        return 0
    return run_main("kompa.bench.compare", body)


if __name__ == "__main__":
    sys.exit(main())
