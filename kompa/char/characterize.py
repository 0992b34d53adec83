"""Characterization: our own ngspice benches on the extracted netlists (with parasitic C).

    python3 -m kompa.char.characterize [--cell X] [--corner C] [-j N] [--fresh]

For every cell and corner (kompa.tech.CORNERS) this plans the measurements from the cell
description alone (kompa.char.arcs), runs them in batches of about RUN_COST transients (one ngspice
session each, loading only the devices the netlist names: ngspice.models), many batches in parallel,
and writes lib/kompa__<corner>.lib (kompa.views.liberty).  Constraint points of one chain (the
inputs of a wide OR against its clock at one table position) search from the result before them
(constraint_script, warm): the bisection's value in 2-4 trials instead of 10.

Conventions (those of sky130_fd_sc_hd): time 1 ns, capacitance 1 pF, energy 1 pJ,
leakage 1 nW (operating points at gmin 1e-15 S); delay 50 % input to 50 % output; transition 20 %-80 %; input slews
0.01..1.5 ns (20-80 %), driven as linear ramps.  Internal energy of an output edge is the
energy drawn from VPWR and VPB over the window of kompa.char.energy (until 0.3 ns after the
outputs settle within 1 %) minus, for each output that rises, the energy its load took from the
supply over that window (C_L * VDD * the output's rise over it), so internal + C*V^2/2 per toggle
adds up to the supply energy.

Measured results are cached in build/char/<corner>/<cell>.json under a key made of the
extracted netlist, the bench and the corner; --fresh ignores the cache.
"""
import argparse
import hashlib
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed

from kompa.bench import seqchar
from kompa.char import arcs, clocked, energy, seqlib
from kompa.char.merge import constraint_point, merged, pin_caps
# the constraint tables' constants: beside the definitions the Liberty header states (conventions.clocked)
from kompa.char.conventions import (BISECT_STEPS, CLOCKED_BAND, CONSTRAINT_LOAD, CONSTRAINT_SLEWS, READ_AFTER,
                                    TAU_HI, TAU_LO)
from kompa.char.liberty import lib_path
from kompa import cells, tech
from kompa.errors import KompaError
from kompa.verify import run_main
from kompa.draw.layout import write_atomic

BENCH_VERSION = "kompa-char-6"     # 6: a rising output's load share as delivered over the energy window (issue 49)
N_IDX = 7
SLEW_MIN, SLEW_MAX = 0.01, 1.5                 # ns, 20-80 %
LOAD_MIN, LOAD_MAX = 0.0005, 0.08              # pF, for drive strength 1 (scaled by drive)
SLEW_FRACTION = 0.6                            # 20-80 % of a linear ramp
CAP_POINT = (2, 0)                             # (slew, load) index where pin capacitance is read
OTHER_SLEW = 0.05                              # ns: ramps of pins that only set up a phase
CORNER_SLOWDOWN = {"ss": 2.5, "tt": 1.3, "ff": 1.0}
RUN_COST = 400                                 # transients per ngspice session (a constraint point
                                               # counts its bisection trials); a session starts in
                                               # 0.1-0.4 CPU s (only the netlist's devices loaded:
                                               # ngspice.models), so 400 rather than 100 saves about 160
                                               # starts per corner; results do not depend on the split
TRAN_OPTIONS = "reltol=3e-5 trtol=1"           # time-step control (see _tmax)
CHAR_DIR = os.path.join("build", "char")           # kompa.bench.seqchar.CACHE reads the same folder
SEQ_COST = 10 ** 9                                 # a sequential cell's job: the longest, started first
EXTRA_LIB_DIR = os.path.join("build", "lib")          # corners of KIT_CORNERS not in CORNERS
LOD = False           # opt-in (--lod, never into lib/): each transistor also with its layout's diffusion
                      # lengths sa / sb (BSIM4 stress effect; kompa.char.lod.own_lod), which
                      # Magic's extraction does not write (reports/char_validation.md)
MODEL_LIB = ""        # opt-in (validation experiments, kompa.views.validate --models): another model
                      # library file of the PDK, its section named as the corner's; "" = ngspice.models


def geom(lo, hi, n=N_IDX):
    return [float(f"{lo * (hi / lo) ** (k / (n - 1)):.5g}") for k in range(n)]


SLEWS = geom(SLEW_MIN, SLEW_MAX)


def drive(spec):
    """Drive strength: the _N suffix of the name, else the output stage's nfet width."""
    m = re.search(r"_(\d+)$", spec.name)
    if m:
        return max(1, int(m.group(1)))
    w = sum(d.w for d in spec.devices() if d.kind == "n" and (d.d in spec.outputs or d.s in spec.outputs))
    return max(1, 2 ** int(round(math.log2(max(w / spec.wn, 1.0)))))


def loads(spec):
    k = drive(spec)
    return geom(LOAD_MIN * k, LOAD_MAX * k)


def _f(x):
    return f"{x:.6g}"


# ------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------
def canonical_netlist(text):
    """The extracted netlist with its elements in a fixed order and numbered afresh: Magic
    writes the same coupling capacitors in a different order from run to run, and the
    order changes ngspice's last digits.  Sorting makes the decks (and the Liberty) repeat."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    out, body = [], []
    for line in lines:
        t = line.split()
        if not t or line.startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            out.append(" ".join(t))
        elif t[0].lower() == ".ends":
            devs = sorted(_canon_mos(b[1]) for b in body if b[0] in "Xx")
            caps = []
            for b in body:
                if b[0] in "Cc":
                    n1, n2, v = b[1].split()
                    caps.append(" ".join(sorted((n1, n2)) + [v]))
            other = sorted(b for b in body if b[0] not in "XxCc")
            out += [f"X{k} {d}" for k, d in enumerate(devs)]
            out += [f"C{k} {c}" for k, c in enumerate(sorted(caps))]
            out += [f"{b[0]}{k} {b[1]}" for k, b in enumerate(other)]
            out.append(".ends")
            body = []
        else:
            body.append((t[0][0], " ".join(t[1:])))
    return "\n".join(out) + "\n"


def _canon_mos(text):
    """'d g s b model k=v ...' with drain and source in name order (their ad/as, pd/ps too)."""
    t = text.split()
    if len(t) < 5 or t[0] <= t[2]:
        return text
    kv = dict(x.split("=", 1) for x in t[5:] if "=" in x)
    for a, b in (("ad", "as"), ("pd", "ps")):
        if a in kv and b in kv:
            kv[a], kv[b] = kv[b], kv[a]
    rest = [f"{k}={v}" for k, v in ((x.split("=", 1)[0], kv[x.split("=", 1)[0]]) for x in t[5:] if "=" in x)]
    return " ".join([t[2], t[1], t[0], t[3], t[4]] + rest)


def _pwl(points):
    return "[ " + " ".join(f"{_f(t)} {_f(v)}" for t, v in points) + " ]"


def spec_depth(spec):
    """Rough logic depth: 1 for one stage, more when internal nets drive gates."""
    internal = {d.g for d in spec.devices()} - set(spec.inputs) - set(spec.outputs)
    return 1 + min(len(internal), 3) * 0.5


def stack_factor(spec):
    """max(1, k / 2) for the longest series chain k from a stage output to its rail: a stack of
    three or four pulls slower than the estimate assumes (nor4_1's pfets at ff, 80 fF, did not
    settle in a set-up phase).  1 for every cell with stacks of two at most, whose windows stay."""
    stage = set(spec.outputs) | ({d.g for d in spec.devices()} - set(spec.inputs))
    best = 1
    for kind, rail in (("n", "VGND"), ("p", "VPWR")):
        adj = {}
        for d in spec.devices():
            if d.kind == kind:
                adj.setdefault(d.d, []).append(d.s)
                adj.setdefault(d.s, []).append(d.d)

        def walk(node, seen):
            deep = 0
            for nxt in adj.get(node, []):
                if nxt in seen:
                    continue
                if nxt == rail:
                    deep = max(deep, 1)
                elif nxt not in stage and nxt not in POWER_NETS:
                    deep = max(deep, 1 + walk(nxt, seen | {nxt}) if walk(nxt, seen | {nxt}) else 0)
            return deep
        for out in stage:
            if out in adj:
                best = max(best, walk(out, {out}))
    return max(1.0, best / 2)


POWER_NETS = ("VPWR", "VGND")


def low_supply_factor(corner):
    """(V_ref / V)^4, at least 1: V_ref is the supply of the committed corner of the same model section."""
    section, _, vdd = tech.corner(corner)
    ref = next((v for s, _, v in tech.CORNERS.values() if s == section), vdd)
    return max(1.0, (ref / vdd) ** 4)


def _est(spec, corner, load_pf):
    """A generous estimate (ns) of a stage's output transition at this load and corner."""
    section, _, vdd = tech.corner(corner)
    slow = CORNER_SLOWDOWN.get(section[:2], 2.5)
    # below the committed corner's supply of the same model section (the kit's 1v28 .. 1v76 corners)
    # the stages are slower: (V_ref / V)^4; 1 at the committed corners, whose tables stay as they are
    slow *= low_supply_factor(corner) * stack_factor(spec)
    return slow * (0.1 + 6.0 * load_pf / drive(spec)) * spec_depth(spec)


TMAX_STEPS = 100 / 16     # the step cap: about 6 steps per edge (input ramp + output estimate)


def _tmax(spec, corner, slew_ns, load_pf):
    """Largest transient step (s).  Accuracy comes from ngspice's truncation-error control at
    TRAN_OPTIONS (reltol 3e-5, trtol 1), which puts the steps where the edges are; a fixed
    cap of a hundredth of the edge (kompa-char-3) spent most of its steps on flat waves
    and took 3.7 times as many of them for the same accuracy (reports/char_speed.md)."""
    ramp = slew_ns / SLEW_FRACTION
    return min(max((ramp + _est(spec, corner, load_pf)) / TMAX_STEPS, 0.016), 0.16) * 1e-9


T0 = 0.05e-9
SETTLE = 0.3e-9          # extra time at the end of every phase


def _ramp(slew_ns):
    return slew_ns / SLEW_FRACTION * 1e-9


def _timeline(spec, corner, stim, slew_ns, load_pf, extra=None):
    """Phase start times (index k >= 1; starts[0] = 0) and the stop time.  A phase lasts the
    ramp of the pin that changes in it (the table slew where measured, else OTHER_SLEW),
    four output-transition estimates and SETTLE; extra: {phase: added seconds}."""
    measured = {k for k, _ in stim["measure"]}
    est = _est(spec, corner, load_pf) * 1e-9
    starts, t = [0.0], T0
    for k in range(1, len(stim["phases"])):
        starts.append(t)
        if k in measured or (extra and k in extra):
            t += _ramp(slew_ns) + 4 * est * energy.stretch(spec) + SETTLE + (extra or {}).get(k, 0.0)
        else:                     # a set-up phase: fast ramp, outputs must still settle (checked)
            t += _ramp(OTHER_SLEW) + 2 * est + SETTLE / 3
    return starts, t


def _waves(spec, stim, slew_ns, starts, vdd, override=None, slews=None):
    """PWL points per input: the pin measured at a phase ramps with the table slew, pins
    that only set up a phase with OTHER_SLEW.  override: {pin: (phase, start time, ramp)};
    slews: {(phase, pin): slew ns} for pins with their own slew."""
    phases = stim["phases"]
    measured = {(k, q) for k, q in stim["measure"]}
    waves = {}
    for p in spec.inputs:
        pts = [(0.0, phases[0][p] * vdd)]
        for k in range(1, len(phases)):
            a, b = phases[k - 1][p], phases[k][p]
            if a == b:
                continue
            if override and p in override and override[p][0] == k:
                ts, ramp = override[p][1], override[p][2]
            else:
                ts = starts[k]
                if slews and (k, p) in slews:
                    ramp = _ramp(slews[(k, p)])
                else:
                    ramp = _ramp(slew_ns if (k, p) in measured else OTHER_SLEW)
            pts.append((ts, a * vdd))
            pts.append((ts + ramp, b * vdd))
        waves[p] = pts
    return waves


def _pre_wave(stim, o, starts, vdd):
    pre = stim.get("pre") or [[] for _ in stim["phases"]]
    pts = [(0.0, vdd if o in pre[0] else 0.0)]
    for k in range(1, len(pre)):
        a, b = o in pre[k - 1], o in pre[k]
        if a != b:
            ts = starts[k]
            pts += [(ts, vdd if a else 0.0), (ts + _ramp(OTHER_SLEW), vdd if b else 0.0)]
    return pts


def _loads_lines(spec, stim, load):
    return [f"alter CL{o} {_f(load * 1e-12)}" for o in spec.outputs]


def point_script(spec, pt, corner, idx):
    """ngspice control lines for one point; results echoed as 'P idx name=value ...'."""
    section, temp, vdd = tech.corner(corner)
    stim = pt["stim"]
    starts, tstop = _timeline(spec, corner, stim, pt["slew"], pt["load"])
    tmax = _tmax(spec, corner, pt["slew"], pt["load"])
    waves = _waves(spec, stim, pt["slew"], starts, vdd)
    nph = len(stim["phases"])
    lines = [f"alter @V{p}[pwl] = {_pwl(waves[p])}" for p in spec.inputs]
    lines += [f"alter @Vpre{o}[pwl] = {_pwl(_pre_wave(stim, o, starts, vdd))}" for o in open_drain(spec)]
    lines += _loads_lines(spec, stim, pt["load"])
    lines += _pull_lines(spec, stim, starts, vdd)
    lines.append(f"tran {_f(tmax)} {_f(tstop)} 0 {_f(tmax)}")
    names = []
    h = vdd / 2
    for k, pin in stim["measure"]:
        ts = starts[k]
        te = starts[k + 1] if k + 1 < nph else tstop
        a, b = stim["phases"][k - 1][pin], stim["phases"][k][pin]
        pdir = "RISE" if b > a else "FALL"
        for o, odir in stim["events"].get(k, []):
            if o in stim.get("disable", {}).get(k, []):
                continue                  # a disable edge: measured by the output current below
            od = "RISE" if odir == "rise" else "FALL"
            first, second = (0.2 * vdd, 0.8 * vdd) if odir == "rise" else (0.8 * vdd, 0.2 * vdd)
            tag = f"{k}{o}"
            lines += [f"meas tran d{tag} TRIG v({pin}) VAL={_f(h)} TD={_f(ts)} {pdir}=1 "
                      f"TARG v({o}) VAL={_f(h)} TD={_f(ts)} {od}=1",
                      f"meas tran ta{tag} WHEN v({o})={_f(first)} TD={_f(ts)} {od}=1",
                      f"meas tran tb{tag} WHEN v({o})={_f(second)} TD={_f(ts)} {od}=1",
                      f"let s{tag} = tb{tag} - ta{tag}"]
            names += [f"d{tag}", f"s{tag}"]
        el, en = energy.lines(stim, k, ts, te, energy.ramp_end(waves, ts), vdd)      # the energy window
        lines += el
        names += en
    # input charge of the stimulus pin at each of its edges (pin capacitance)
    if (pt["si"], pt["li"]) == CAP_POINT:
        for k in cap_phases(stim):
            ts, te = starts[k], (starts[k + 1] if k + 1 < nph else tstop)
            lines.append(f"meas tran qi{k} INTEG i(V{stim['pin']}) FROM={_f(ts)} TO={_f(te)}")
            names.append(f"qi{k}")
    # every output settled at the end of every phase (function and window check)
    for k in range(nph):
        te = (starts[k + 1] if k + 1 < nph else tstop) - 0.001e-9
        if k == 0:
            te = T0 - 0.001e-9
        for o in spec.outputs:
            lines.append(f"meas tran v{k}{o} FIND v({o}) AT={_f(te)}")
            names.append(f"v{k}{o}")
    lines.append(f"echo \"P {idx} " + " ".join(f"{n}=$&{n}" for n in names) + "\"")
    lines.append("destroy all")
    if stim.get("disable"):
        lines += _disable_script(spec, stim, starts, tstop, tmax, idx, vdd)
    return lines


# --- tristate outputs (kompa.char.arcs._tristate) ------------------------------------------
R_PULL = 10e3          # ohm: the switched pull that holds a disabled output at its other rail


def tristate_outputs(spec):
    return [o for o in spec.outputs if getattr(spec, "enable", {}).get(o)]


def _pull_lines(spec, stim, starts, vdd):
    """The pull of each tristate output: on (towards the stimulus's zlevel) during phase 0 only, so
    the output starts at the other rail and then floats until the cell drives it; off for
    stimuli that keep the output enabled."""
    out = []
    for o in tristate_outputs(spec):
        z = stim.get("zlevel", {}).get(o)
        out.append(f"alter @Vprail{o}[dc] = {_f((z or 0) * vdd)}")
        pts = [(0.0, vdd), (starts[1], vdd), (starts[1] + 1e-12, 0.0)] if z is not None else [(0.0, 0.0)]
        out.append(f"alter @Vpctl{o}[pwl] = {_pwl(pts)}")
    return out


def _disable_script(spec, stim, starts, tstop, tmax, idx, vdd):
    """Second transient of an enable stimulus: the pull stays on, so the enabled output drives
    against it; the disable delay runs from the enable pin's 50 % crossing to the moment the
    output's current (through Vsns) falls to 10 % of what it carried before the edge.  The
    output must then follow the pull (w: its value at the end of the phase)."""
    lines = []
    for o in tristate_outputs(spec):
        lines.append(f"alter @Vpctl{o}[pwl] = {_pwl([(0.0, vdd)])}")
    lines.append(f"tran {_f(tmax)} {_f(tstop)} 0 {_f(tmax)}")
    names = []
    h = vdd / 2
    nph = len(stim["phases"])
    for k, outs in sorted(stim["disable"].items()):
        pin = stim["pin"]
        ts = starts[k]
        te = starts[k + 1] if k + 1 < nph else tstop
        a, b = stim["phases"][k - 1][pin], stim["phases"][k][pin]
        for o in outs:
            tag = f"{k}{o}"
            lines += [f"meas tran ih{tag} FIND i(Vsns{o}) AT={_f(ts)}",
                      f"let ith{tag} = 0.1 * ih{tag}",
                      f"meas tran ti{tag} WHEN v({pin})={_f(h)} TD={_f(ts)} {'RISE' if b > a else 'FALL'}=1",
                      f"meas tran tz{tag} WHEN i(Vsns{o})=$&ith{tag} TD={_f(ts)} CROSS=1",
                      f"let d{tag} = tz{tag} - ti{tag}", f"let s{tag} = 0",
                      f"meas tran w{tag} FIND v({o}) AT={_f(te - 0.001e-9)}"]
            names += [f"d{tag}", f"s{tag}", f"w{tag}", f"ih{tag}"]
    lines.append(f"echo \"P {idx} " + " ".join(f"{n}=$&{n}" for n in names) + "\"")
    lines.append("destroy all")
    return lines


def cap_phases(stim):
    p = stim["pin"]
    ph = stim["phases"]
    return [k for k in range(1, len(ph)) if ph[k][p] != ph[k - 1][p]]


CONSTRAINT_TMAX = 50e-12                # a constraint is read off final values: a coarser step (the
                                        # error control places the steps on the edges)


def constraint_script(spec, pt, corner, idx, memo=None, warm=False):
    """Bisection for one constraint table point: the smallest tau (s) between the reference
    pin's 50 % crossing and the constrained pin's 50 % crossing (constrained first for
    setup, after for a window) at which the output is at the checked value (within CLOCKED_BAND of
    VDD, READ_AFTER after the later of the two ramps ends; the definition the Liberty header states:
    conventions.clocked).
    memo: an ngspice variable that carries the result's grid index to the next point of the same
    chain (chain_key: the same grid); warm: search from the index it holds (_warm_search)."""
    section, temp, vdd = tech.corner(corner)
    stim = pt["stim"]
    s_rel, s_con = pt["slew_rel"], pt["slew_con"]
    c, r = stim["c_phase"], stim["r_phase"]
    ref, pin = stim["ref"], stim["pin"]
    r_ramp, c_ramp = _ramp(s_rel), _ramp(s_con)
    order = stim.get("order", "before")
    after = order != "before"
    span = r_ramp / 2 + c_ramp / 2
    # search ranges: a window after the reference edge starts at 0; a hold may be negative (the
    # pin may move before the edge)
    lo = {"after": 0.0}.get(order, TAU_LO - span)
    hi = TAU_HI + span
    # the phase holding the moving edge is long enough for the whole search range
    first = r if after else c
    tl = dict(stim, measure=[(r, ref)])
    extra = {first: hi + c_ramp, r if not after else c: -lo + c_ramp}
    if order == "hold":
        extra[r - 1] = -lo + c_ramp          # room before the reference edge for a negative hold
    starts, _ = _timeline(spec, corner, tl, s_rel, pt["load"], extra=extra)
    tmax = CONSTRAINT_TMAX
    t_ref50 = starts[r] + r_ramp / 2
    o = stim["check"]["out"]
    val = stim["check"]["value"] * vdd
    # the read: READ_AFTER after the later ramp's end (the constrained one's moves with tau)
    r_read = t_ref50 + r_ramp / 2 + READ_AFTER
    tstop = max(r_read, t_ref50 + (hi if after else -lo) + c_ramp / 2 + READ_AFTER) + 0.01e-9
    waves = _waves(spec, tl, s_rel, starts, vdd, override={pin: (c, 0.0, c_ramp)})
    lines = [f"alter @V{p}[pwl] = {_pwl(w)}" for p, w in waves.items() if p != pin]
    lines += [f"alter @Vpre{q}[pwl] = {_pwl(_pre_wave(stim, q, starts, vdd))}" for q in open_drain(spec)]
    lines += _loads_lines(spec, stim, pt["load"])
    w0 = waves[pin]
    # the moving transition of the constrained pin (marked by start time 0.0)
    j0 = [j for j, (t, v) in enumerate(w0) if j > 0 and t == 0.0][0]
    items = []
    for j, (t, v) in enumerate(w0):
        if j == j0:
            items.append(f"$&tca {_f(v)}")
        elif j == j0 + 1:
            items.append(f"$&tcb {_f(v)}")
        else:
            items.append(f"{_f(t)} {_f(v)}")
    sign = 1 if after else -1
    lines += [f"let lo = {_f(lo)}", f"let hi = {_f(hi)}", "let ok = 0", "let lo0 = lo", "let hi0 = hi", "let ntr = 0"]

    def trial(tau_var):
        return ["let ntr = ntr + 1", f"let tca = {_f(t_ref50)} + {sign} * {tau_var} - {_f(c_ramp / 2)}",
                f"let tcb = tca + {_f(c_ramp)}",
                f"alter @V{pin}[pwl] = [ " + " ".join(items) + " ]",
                f"let tchk = tcb + {_f(READ_AFTER)}", f"if tchk < {_f(r_read)}", f"let tchk = {_f(r_read)}", "end",
                f"tran {_f(tmax)} {_f(tstop)} 0 {_f(tmax)}", f"meas tran vchk FIND v({o}) AT=$&tchk",
                f"let bad = abs(vchk - {_f(val)})"]
    if memo and warm:
        lines += _warm_search(trial, memo, f"{_f(CLOCKED_BAND * vdd)}")
        lines.append(f"echo \"C {idx} ok=$&ok tau=$&tv n=$&ntr\"")
        return lines
    lines += trial("hi")
    lines += [f"if bad < {_f(CLOCKED_BAND * vdd)}", "let ok = 1", "end", "destroy all"]
    lines += [f"repeat {BISECT_STEPS}", "let mid = (lo + hi) / 2"] + trial("mid")
    lines += [f"if bad < {_f(CLOCKED_BAND * vdd)}", "let hi = mid", "else", "let lo = mid", "end", "destroy all", "end"]
    if memo:                # the grid index of the result: the guess of the next point of its chain
        lines.append(f"let {memo} = floor((hi - lo0) / (hi0 - lo0) * {GRID} + 0.5)")
    lines.append(f"echo \"C {idx} ok=$&ok tau=$&hi n=$&ntr\"")
    return lines


GRID = 2 ** BISECT_STEPS
BRACKET_STEPS = BISECT_STEPS + 3       # the warm search's loops: more than either needs (_warm_search)


def _grid_value(target):
    """ngspice lines: tv = the grid point `target` (1 .. GRID) of the bisection over [lo0, hi0] as the
    bisection computes it: the same halvings in the same order (mid = (lo + hi) / 2 along the path of
    intervals that holds the point), so the same double to the last bit."""
    return ["let ga = lo0", "let gb = hi0", "let ia = 0", f"let ib = {GRID}", f"repeat {BISECT_STEPS}",
            "let gm = (ga + gb) / 2", "let im = (ia + ib) / 2",
            f"if {target} <= im", "let gb = gm", "let ib = im", "else", "let ga = gm", "let ia = im", "end",
            "end", "let tv = gb"]


def _warm_search(trial, memo, thr):
    """The bisection's result found from a guess (the result of the previous point of the chain, an
    index of the same grid): the smallest grid index j >= 1 whose trial passes, bracketed by steps
    1, 2, 4, ... from the guess and then halved.  With a pass / fail that is monotonic in tau this
    is the point the plain bisection ends on (its hi; GRID itself must pass for ok = 1): the same
    value, found in 2 trials when the guess is right instead of BISECT_STEPS + 1."""
    def test(j):
        return [f"let jj = {j}"] + _grid_value("jj") + trial("tv") + [
            f"if bad < {thr}", "let jp = jj", "else", "let jf = jj", "end",
            "destroy all"]
    lines = ["let jf = 0", f"let jp = {GRID + 1}", "let gd = 1",
             f"let jg = {memo}", "if jg < 1", "let jg = 1", "end", f"if jg > {GRID}", f"let jg = {GRID}", "end"]
    lines += test("jg")
    # counted loops (no while): the bracket's step doubles from 1, so it reaches either end of
    # 1 .. GRID within BISECT_STEPS + 1 steps; the halving of a bracket of at most GRID + 1 within
    # BISECT_STEPS; the repeats below leave room for that and do nothing once the search is done
    lines += ["let go = 1", f"repeat {BRACKET_STEPS}", "if go > 0",
              f"if jp < {GRID + 1}",          # below a pass: step down to a fail (0 counts as one)
              "let jn = jp - gd", "else", "let jn = jf + gd", f"if jn > {GRID}", f"let jn = {GRID}", "end", "end",
              "if jn < 1", "let go = 0", "end", "if jn = jf", "let go = 0", "end",
              "if go > 0"] + test("jn") + [
              f"if jp < {GRID + 1}", "if jf > 0", "let go = 0", "end", "if jf = jn", "let go = 0", "end", "end",
              "let gd = 2 * gd", "end", "end", "end"]
    lines += [f"repeat {BRACKET_STEPS}", "if jp - jf > 1", f"if jp < {GRID + 1}",
              "let jm = floor((jf + jp) / 2)"] + test("jm") + ["end", "end", "end"]
    lines += ["let ok = 0", f"if jp < {GRID + 1}", "let ok = 1", "end", f"let {memo} = jp",
              "let jj = jp", f"if jj > {GRID}", f"let jj = {GRID}", "end"] + _grid_value("jj")
    return lines


def leak_script(spec, states, corner, offset):
    section, temp, vdd = tech.corner(corner)
    lines = []
    for k, st in enumerate(states):
        for p in spec.inputs:
            lines.append(f"alter @V{p}[dc] = {_f(st['state'][p] * vdd)}")
        for o in open_drain(spec):
            lines.append(f"alter @Vpre{o}[dc] = {_f(vdd if o in st['pre'] else 0.0)}")
        for o in tristate_outputs(spec):           # a disabled output floats
            lines.append(f"alter @Vpctl{o}[pwl] = {_pwl([(0.0, 0.0)])}")
        # the precharge source counts where it holds an output high (the leg's leakage), not where it is off
        lines += ["op", f"let lk = -(i(Vvpwr) + i(Vvpb){''.join(f' + i(Vzh{o})' for o in st['pre'])}) * {_f(vdd)}",
                  f"echo \"L {offset + k} lk=$&lk " + " ".join(f"o{o}=$&v({o})" for o in spec.outputs) + "\"",
                  "destroy all"]
    return lines


def open_drain(spec):
    return clocked.SwitchModel(spec).open_drain if arcs.is_dynamic(spec) else []


def deck(spec, pex_text, ports, corner, body, nodeset=None, gmin=None):
    section, temp, vdd = tech.corner(corner)
    from kompa.verify import ngspice
    # only the devices the netlist names (the same results as the whole library, 2-5 CPU s less per run)
    models = f'.lib "{MODEL_LIB}" {section}' if MODEL_LIB else ngspice.models(section, pex_text)
    lines = [f"* {BENCH_VERSION}: {spec.full} at {corner}", models, pex_text,
             f".temp {_f(temp)}", ".option method=gear" + (f" gmin={gmin:g}" if gmin else f" {TRAN_OPTIONS}"),
             f"Vvpwr VPWR 0 {_f(vdd)}", "Vvgnd VGND 0 0", f"Vvpb VPB 0 {_f(vdd)}", "Vvnb VNB 0 0"]
    for p in spec.inputs:
        lines.append(f"V{p} {p} 0 DC 0 PWL(0 0 1 0)")
    tri = tristate_outputs(spec)
    for o in spec.outputs:
        # a tristate output: its load behind a current probe Vsns, and a switched pull
        lines.append(f"CL{o} {o}x 0 1f" if o in tri else f"CL{o} {o} 0 1f")
    for o in tri:
        lines += [f"Vsns{o} {o} {o}x 0", f"Vprail{o} prail{o} 0 DC 0", f"Vpctl{o} pctl{o} 0 DC 0 PWL(0 0 1 0)",
                  f"Spull{o} {o}x prail{o} pctl{o} 0 kompa_pull"]
    if tri:
        lines.append(f".model kompa_pull sw vt={_f(vdd / 2)} vh=0 ron={_f(R_PULL)} roff=1e14")
    lines += clocked.precharge_lines(open_drain(spec), vdd)          # the bench's precharge of an open drain
    if nodeset:
        lines.append(".nodeset " + " ".join(f"v({n})={_f(v * vdd)}" for n, v in sorted(nodeset.items())))
    lines.append(f"Xdut {' '.join(ports)} {spec.full}")
    lines += [".control", "set noaskquit"] + body + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _logic_ok(got, v, vdd):
    """A settled output at the right logic level: below 10 % of VDD for 0, above 90 % for 1
    (a held dynamic node may be pushed beyond the rail by coupling)."""
    if got is None:
        return False
    return got < 0.1 * vdd if v == 0 else got > 0.9 * vdd


def _parse(out, tag):
    res = {}
    for line in out.splitlines():
        if line.startswith(tag + " "):
            parts = line.split()
            k = int(parts[1])
            vals = {}
            for tok in parts[2:]:
                name, _, v = tok.partition("=")
                try:
                    vals[name] = float(v)
                except ValueError:
                    vals[name] = None
            res.setdefault(k, {}).update(vals)
    return res


# ------------------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------------------
def plan_cell(spec, corner, index=None):
    """Everything to measure for one cell at one corner: (points, leakage states, meta).
    index: {"slews", "loads", "cslews"} to measure at other table points than ours (the kit's,
    in the validation); default SLEWS, loads(spec) and the CONSTRAINT_SLEWS of SLEWS."""
    slews = list(index["slews"]) if index else SLEWS
    lds = list(index["loads"]) if index else loads(spec)
    cslews = list(index["cslews"]) if index else [slews[a] for a in CONSTRAINT_SLEWS]
    points = []
    for stim in arcs.stimuli(spec):
        if stim.get("type") == "constraint":
            for a, sa in enumerate(cslews):
                for b, sb in enumerate(cslews):
                    points.append({"stim": stim, "kind": "c", "ri": a, "ci": b, "slew_rel": sa,
                                   "slew_con": sb, "load": lds[CONSTRAINT_LOAD]})
        elif stim.get("cap_only"):
            points.append({"stim": stim, "kind": "p", "si": CAP_POINT[0], "li": CAP_POINT[1],
                           "slew": slews[CAP_POINT[0]], "load": lds[CAP_POINT[1]]})
        else:
            for si, sl in enumerate(slews):
                for li, c in enumerate(lds):
                    points.append({"stim": stim, "kind": "p", "si": si, "li": li, "slew": sl, "load": c})
    states = arcs.leakage_states(spec) if spec.devices() else []
    return points, states, {"slews": slews, "loads": lds, "cslews": cslews}


def _stim_digest(stim):
    return json.dumps(stim, sort_keys=True, default=str)


def cache_key(spec, corner, pex_text, points, states, meta=None):
    h = hashlib.sha256()
    for part in (BENCH_VERSION, repr(tech.corner(corner)), pex_text, repr(SLEWS), repr(loads(spec)),
                 json.dumps(states, sort_keys=True), json.dumps(meta, sort_keys=True)):
        h.update(part.encode())
    if low_supply_factor(corner) != 1.0:             # longer windows at the kit's low-supply corners
        h.update(repr(low_supply_factor(corner)).encode())
    for f in (stack_factor(spec), energy.stretch(spec)):     # longer windows: stacks of three or more,
        if f != 1.0:                                          # energy windows (kompa.char.energy)
            h.update(repr(f).encode())
    if arcs.is_dynamic(spec):                        # the clocked cells' benches (constraint read, precharge)
        h.update(clocked.VERSION.encode())
    if MODEL_LIB:                                    # opt-in model library (validation only)
        h.update(MODEL_LIB.encode())
    for s in arcs.stimuli(spec):
        h.update(_stim_digest(s).encode())
    h.update(repr(len(points)).encode())
    return h.hexdigest()


def char_path(corner, name):
    return os.path.join(CHAR_DIR, corner, f"{name}.json")


WARM_COST = 3          # trials of a constraint point searched from its chain's previous result (typical)


def chain_key(pt):
    """Constraint points of one cell whose searches share a grid and usually a result: the same
    reference pin, order, check and table position (the inputs of a wide OR against its clock)."""
    st = pt["stim"]
    return json.dumps([st["ref"], st.get("order") or "before", st["check"], pt["ri"], pt["ci"]], sort_keys=True)


def cell_weight(spec):
    """Relative cost of one transient of the cell (its devices), for the run order."""
    return 10 + len(spec.devices())


def _cost(pt):
    return BISECT_STEPS + 1 if pt["kind"] == "c" else 1


def batches_of(points, states):
    """[{"leak": state indices, "pts": point indices, "nodeset": {net: 0/1}, "cost": transients}]:
    points in runs of at most RUN_COST transients (a constraint point counts BISECT_STEPS + 1).
    Leakage states are grouped by their .nodeset; the group without one (every static cell's
    only group) rides in the first run of points, so it costs no model load of its own."""
    out = []
    groups = {}
    for k, st in enumerate(states):
        groups.setdefault(json.dumps(st["nodeset"], sort_keys=True), []).append(k)
    cur, cost = [], 0
    # table points first, then the constraint points by chain (chain_key): in a run, every point of
    # a chain after its first starts its search from the one before (constraint_script, warm)
    order = [k for k, pt in enumerate(points) if pt["kind"] != "c"]
    order += sorted((k for k, pt in enumerate(points) if pt["kind"] == "c"),
                    key=lambda k: (chain_key(points[k]), k))
    seen = set()
    for k in order:
        pt = points[k]
        c = _cost(pt)
        if pt["kind"] == "c" and chain_key(pt) in seen:
            c = WARM_COST
        if cur and cost + c > RUN_COST:
            out.append({"leak": [], "pts": cur, "nodeset": None, "cost": cost})
            cur, cost, seen = [], 0, set()
            c = _cost(pt)
        cur.append(k)
        cost += c
        if pt["kind"] == "c":
            seen.add(chain_key(pt))
    if cur:
        out.append({"leak": [], "pts": cur, "nodeset": None, "cost": cost})
    for ns, ks in sorted(groups.items()):
        if ns == "{}" and out:
            out[0]["leak"] = ks
        else:
            out.append({"leak": ks, "pts": [], "nodeset": json.loads(ns), "cost": 1})
    return out


def run_batch(spec, pex_text, ports, corner, batch, points, states):
    """One ngspice session: the leakage operating points first (at gmin 1e-15 S: the default
    1e-12 S adds about 1.8 pA across every junction), then the transients at the default gmin
    and TRAN_OPTIONS.  Returns (output, CPU seconds)."""
    from kompa.verify import ngspice
    body = []
    for k in batch["leak"]:
        body += leak_script(spec, [states[k]], corner, k)
    if batch["leak"] and batch["pts"]:
        body.append(f"option gmin=1e-12 {TRAN_OPTIONS}")
    memos = {}
    for k in batch["pts"]:
        pt = points[k]
        if pt["kind"] == "c":
            ck = chain_key(pt)
            warm = ck in memos
            memos.setdefault(ck, f"cm{len(memos)}")
            body += constraint_script(spec, pt, corner, k, memo=memos[ck], warm=warm)
        else:
            body += point_script(spec, pt, corner, k)
    gmin = ngspice.LEAK_GMIN if batch["leak"] else None
    usage = []
    out, _ = ngspice.run(deck(spec, pex_text, ports, corner, body, batch["nodeset"], gmin),
                         f"{spec.full} {corner}", usage=usage)
    return out, usage[0]


def reduce_cell(spec, corner, points, states, outs, meta):
    """Raw ngspice echoes -> the per-cell result dict the Liberty writer reads."""
    vdd = tech.corner(corner)[2]
    P, L, C = {}, {}, {}
    for out in outs:
        P.update(_parse(out, "P"))
        L.update(_parse(out, "L"))
        C.update(_parse(out, "C"))
    res = {"cell": spec.name, "corner": corner, "slews": meta["slews"], "loads": meta["loads"],
           "groups": {}, "cap": {}, "leakage": []}
    for k, st in enumerate(states):
        r = L.get(k)
        if r is None or r.get("lk") is None:
            raise KompaError(f"{spec.full} {corner}: no leakage result for state {st['state']}")
        exp = st["nodeset"] if arcs.is_dynamic(spec) else (spec.evaluate(st["state"]) if spec.outputs else {})
        if arcs.is_tristate(spec):                 # a disabled output floats: nothing to check
            on = spec.drives(st["state"])
            exp = {o: v for o, v in exp.items() if on[o]}
        for o, v in exp.items():
            got = r.get(f"o{o}")
            if not _logic_ok(got, v, vdd):
                raise KompaError(f"{spec.full} {corner}: DC state {st['state']}: {o}={got} V, expected {v}")
        res["leakage"].append({"state": st["state"], "nw": r["lk"] * 1e9})
    caps = {}
    for idx, pt in enumerate(points):
        stim = pt["stim"]
        if pt["kind"] == "c":
            r = C.get(idx)
            where = (f"{spec.full} {corner} {stim['id']} slews {pt['slew_rel']}/{pt['slew_con']} ns")
            if r is None or r.get("tau") is None or r.get("ok") != 1:
                raise KompaError(f"{where}: constraint bisection found no passing point")
            g = res["groups"].setdefault(stim["group"], {})
            cs = meta["cslews"]
            one_d = pt["ci"] is None
            t = g.setdefault(stim["table"], {"index_1": list(cs), "index_2": None if one_d else list(cs),
                                             "values": [[None] * len(cs)] if one_d else
                                             [[None] * len(cs) for _ in cs]})
            row, col = (0, pt["ri"]) if one_d else (pt["ri"], pt["ci"])
            old = t["values"][row][col]          # stimuli of one group (the window's histories): the largest
            t["values"][row][col] = constraint_point(old, r["tau"] * 1e9)
            continue
        r = P.get(idx)
        where = f"{spec.full} {corner} {stim['id']} slew {pt['slew']} ns load {pt['load']} pF"
        if r is None:
            raise KompaError(f"{where}: ngspice gave no result")
        for k, exp in enumerate(stim["expect"]):
            for o, v in exp.items():
                if v is None:                     # high impedance: held by the pull in phase 0 only
                    if k == 0 and o in stim.get("zlevel", {}):
                        v = stim["zlevel"][o]
                    else:
                        continue
                got = r.get(f"v{k}{o}")
                if not _logic_ok(got, v, vdd):
                    raise KompaError(f"{where}: phase {k} {o}={got} V, expected {v} "
                                     f"(function or window too short)")
        if (pt["si"], pt["li"]) == CAP_POINT:
            pin = stim["pin"]
            for k in cap_phases(stim):
                qi = r.get(f"qi{k}")
                if qi is None:
                    raise KompaError(f"{where}: input charge measure failed")
                a, b = stim["phases"][k - 1][pin], stim["phases"][k][pin]
                caps.setdefault(pin, {"rise": [], "fall": []})["rise" if b > a else "fall"].append(abs(qi) / vdd * 1e12)
        for k, pin in stim["measure"]:
            starts, tstop = _timeline(spec, corner, stim, pt["slew"], pt["load"])
            te = starts[k + 1] if k + 1 < len(starts) else tstop
            e_supply = energy.supply_energy(r, stim, k, te, vdd, where)                      # pJ
            e_load = energy.load_energy(r, stim, k, pt["load"], vdd, where)                  # pJ
            for o in stim.get("disable", {}).get(k, []):
                w = r.get(f"w{k}{o}")
                if not _logic_ok(w, stim["zlevel"][o], vdd):
                    raise KompaError(f"{where}: disabled {o} does not follow the pull ({w} V at the end of "
                                     f"phase {k}, pulled to {stim['zlevel'][o]})")
            for o, odir in stim["events"].get(k, []):
                tag = f"{k}{o}"
                d, s = r.get(f"d{tag}"), r.get(f"s{tag}")
                if d is None or s is None:
                    raise KompaError(f"{where}: {pin}->{o} {odir} measure failed")
                for name, val in ((f"cell_{odir}", d * 1e9), (f"{odir}_transition", abs(s) * 1e9),
                                  (f"{odir}_power", e_supply - e_load)):
                    gkey = stim["groups"][tag]
                    if name.endswith("_power") and tag in stim.get("pgroups", {}):
                        gkey = stim["pgroups"][tag]          # tristate: energy per value of the data input
                    g = res["groups"].setdefault(gkey, {})
                    tab = g.setdefault(name, {})
                    key = f"{pt['si']},{pt['li']}"
                    # stimuli merged into one group: the worst value per point
                    tab[key] = merged(tab.get(key), val, name.endswith("power"))
    res["cap"].update(pin_caps(caps))
    ns, nl = len(meta["slews"]), len(meta["loads"])
    for key, g in res["groups"].items():
        for name, tab in list(g.items()):
            if name.endswith("_constraint"):
                continue
            g[name] = [[tab.get(f"{i},{j}") for j in range(nl)] for i in range(ns)]
            if any(v is None for row in g[name] for v in row):
                raise KompaError(f"{spec.full} {corner}: table {name} of {key} incomplete")
    return res


def _log(msg):
    print(msg, flush=True)


def _cached(path, key):
    """The cached result at path when it was made from the same inputs (its key), else None."""
    if not os.path.exists(path):
        return None
    try:
        old = json.load(open(path))
    except ValueError:
        return None
    return old if old and old.get("key") == key else None


def characterize(names, corners, jobs, fresh=False, log=_log, specs=None, netlists=None, index=None):
    """Characterize cells at corners; returns {corner: {cell: result}}.
    By default the cells of the library on their extracted netlists; specs + netlists ({name:
    subckt text}) characterize other descriptions (the kit's cells in the validation), and
    index(spec, corner) gives their table points (plan_cell)."""
    from kompa.verify import need_tool, pdk_root, ngspice
    pdk_root()
    need_tool("ngspice")
    t_start = time.time()
    if specs is None:
        from kompa.check import flow
        need_tool("magic")
        # extraction first (one Magic run per cell), in parallel
        specs = [cells.get(n) for n in names]
        active = [s for s in specs if s.devices()]
        pex = {}

        def ext(s):
            text = canonical_netlist(open(flow.pex_one(s.name)).read())
            if LOD:
                from kompa.char.lod import own_lod, with_lod
                text = canonical_netlist(with_lod(text, own_lod(s.name)))
            return s.name, text

        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            for name, text in ex.map(ext, active):
                pex[name] = text
    else:
        pex = dict(netlists)
    # plan, cache lookup, job list
    work = {}          # (cell, corner) -> dict
    job_list = []
    for corner in corners:
        for s in specs:
            if s.name not in pex:
                continue
            if s.kind == "seq":
                # flip-flops, latches, clock gates: kompa/char/seqlib.py (kompa/bench/seqchar.py), one
                # job per cell and corner (several ngspice runs, each a whole table or offset sweep)
                idx = index(s, corner) if index else None
                key = seqlib.key_of(s, corner, pex[s.name], idx)
                old = None if fresh else _cached(char_path(corner, s.name), key)
                if old:
                    work[(s.name, corner)] = {"done": old}
                    continue
                work[(s.name, corner)] = {"spec": s, "seq": idx or {}, "key": key, "outs": {}, "nbatch": 1,
                                          "points": [], "states": []}
                job_list.append((s.name, corner, 0, None, ngspice.subckt_ports(pex[s.name], s.full), SEQ_COST))
                continue
            points, states, meta = plan_cell(s, corner, index(s, corner) if index else None)
            key = cache_key(s, corner, pex[s.name], points, states, meta)
            old = None if fresh else _cached(char_path(corner, s.name), key)
            if old:
                work[(s.name, corner)] = {"done": old}
                continue
            ports = ngspice.subckt_ports(pex[s.name], s.full)
            w = {"spec": s, "points": points, "states": states, "meta": meta, "key": key,
                 "outs": {}, "nbatch": 0}
            batches = batches_of(points, states)
            w["nbatch"] = len(batches)
            work[(s.name, corner)] = w
            for b, batch in enumerate(batches):
                job_list.append((s.name, corner, b, batch, ports, batch["cost"] * cell_weight(s)))
    # longest runs first, so the cores stay busy to the end
    job_list.sort(key=lambda j: (-j[5], j[0], j[1], j[2]))
    total_cells = len(work)
    finished = [sum(1 for w in work.values() if "done" in w)]
    if finished[0]:
        log(f"characterize: {finished[0]} of {total_cells} cell-corners up to date in {CHAR_DIR}/")
    t_sim = time.time()

    def one(job):
        name, corner, b, batch, ports, _ = job
        w = work[(name, corner)]
        if "seq" in w:
            usage = []
            seqchar.count_cpu(usage)
            try:
                # the kit's points (validation): the constraint tables' sweeps share the jobs
                res = seqlib.measure(seqlib.bench_cell(w["spec"], pex[name], ports), corner,
                                     seqlib.drive(w["spec"]), w["seq"] or None, jobs=jobs if w["seq"] else 1)
            finally:
                seqchar.count_cpu(None)
            res["cpu_s"] = round(sum(usage), 1)
            return job, res
        # a finished run is kept (build/char/<corner>/<cell>.runs/), so an interrupted
        # characterization resumes where it stopped
        rp = os.path.join(CHAR_DIR, corner, f"{name}.runs", f"{w['key'][:16]}-{RUN_COST}-{b}.out")
        if not fresh and os.path.exists(rp):
            return job, open(rp).read()
        out, cpu = run_batch(w["spec"], pex[name], ports, corner, batch, w["points"], w["states"])
        out = "\n".join(l for l in out.splitlines() if l[:2] in ("P ", "L ", "C ", "V ")) + f"\nU {cpu:.2f}\n"
        write_atomic(rp, out)
        return job, out

    errors = []
    nb = [0]
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        futs = [ex.submit(one, j) for j in job_list]
        for fut in as_completed(futs):
            try:
                job, out = fut.result()
            except KompaError as e:
                errors.append(str(e))
                continue
            name, corner, b = job[0], job[1], job[2]
            w = work[(name, corner)]
            if "seq" in w:
                res = out
                res["key"] = w["key"]
                write_atomic(char_path(corner, name), json.dumps(res, indent=0, sort_keys=True) + "\n")
                w["done"] = res
                finished[0] += 1
                log(f"[{finished[0]}/{total_cells}] cell {w['spec'].full} {corner}: sequential, "
                    f"{res['cpu_s']} CPU s ({time.time() - t_sim:.0f} s)")
                continue
            w["outs"][b] = out
            nb[0] += 1
            if len(w["outs"]) < w["nbatch"]:
                log(f"  run {nb[0]}/{len(job_list)}: {w['spec'].full} {corner} "
                    f"({len(w['outs'])}/{w['nbatch']} of its runs; cells done {finished[0]}/{total_cells})")
            if len(w["outs"]) == w["nbatch"]:
                try:
                    res = reduce_cell(w["spec"], corner, w["points"], w["states"],
                                      [w["outs"][k] for k in sorted(w["outs"])], w["meta"])
                except KompaError as e:
                    errors.append(str(e))
                    continue
                res["key"] = w["key"]
                # CPU seconds of this cell's ngspice runs (reports only; not in the Liberty)
                res["cpu_s"] = round(sum(float(l.split()[1]) for o in w["outs"].values()
                                         for l in o.splitlines() if l.startswith("U ")), 1)
                write_atomic(char_path(corner, name), json.dumps(res, indent=0, sort_keys=True) + "\n")
                shutil.rmtree(os.path.join(CHAR_DIR, corner, f"{name}.runs"), ignore_errors=True)
                w["done"] = res
                finished[0] += 1
                log(f"[{finished[0]}/{total_cells}] cell {w['spec'].full} {corner}: "
                    f"{len(w['points'])} points, {len(w['states'])} leakage states, {w['nbatch']} ngspice runs "
                    f"({time.time() - t_sim:.0f} s)")
    if errors:
        raise KompaError(errors[0] + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    out = {}
    for (name, corner), w in work.items():
        out.setdefault(corner, {})[name] = w["done"]
    log(f"characterize: {len(names)} cells x {len(corners)} corners on {jobs} jobs in "
        f"{time.time() - t_start:.0f} s")
    return out


def load_results(corner, names):
    """Cached results for the cells that have them (the Liberty writer's input)."""
    out = {}
    for n in names:
        p = char_path(corner, n)
        if os.path.exists(p):
            out[n] = json.load(open(p))
    return out


def write_libs(corners, results, log=print, out_dir=None):
    """Write the Liberty file of each corner from the results.  Into lib/ (out_dir None), a cell with
    no result keeps its group as the file has it (a run for some cells rewrites only theirs); into
    out_dir (make lib-check) the file holds only what was measured."""
    from kompa.check import flow
    from kompa.char import liberty
    # widths of the cells written from results (laying out all 85 cells takes minutes)
    widths = {n: flow.layout(n).meta["width"] for n in cells.names()
              if not cells.get(n).devices() or any(n in results.get(c, {}) for c in corners)}
    specs = [cells.get(n) for n in cells.names()]
    for corner in corners:
        path = os.path.join(out_dir, os.path.basename(lib_path(corner))) if out_dir else lib_path(corner)
        if not out_dir and corner not in tech.CORNERS:
            # the kit's other corners are built on demand, never committed
            path = os.path.join(EXTRA_LIB_DIR, os.path.basename(lib_path(corner)))
        keep = {}
        res = results.get(corner, {})
        if not out_dir and os.path.exists(path):
            old = open(path).read()
            for s in specs:
                if s.name not in res:
                    g = liberty.cell_group(old, s.full)
                    if g is not None:
                        keep[s.full] = g
        text = liberty.library(corner, specs, res, widths, seq_cell=seqlib.cell, keep=keep)
        write_atomic(path, text)
        log(f"lib: {path}" + (f" ({len(keep)} cells not run now kept as they were)" if keep else ""))


def check_same(committed, fresh, names=None):
    """Fail with one line naming the first line where two Liberty files differ.  names: compare
    the header (everything before the first cell) and these cells' groups only."""
    a, b = open(committed).read(), open(fresh).read()
    if names is not None:
        from kompa.char.liberty import cell_group

        def parts(text):
            k = text.find("\n    cell (")
            out = [("header", text[:k if k >= 0 else len(text)])]
            for n in names:
                full = cells.get(n).full
                out.append((full, cell_group(text, full)))
            return out
        for (what, x), (_, y) in zip(parts(a), parts(b)):
            if x is None:
                raise KompaError(f"{committed} has no cell group {what}")
            if y is None:
                raise KompaError(f"{fresh} has no cell group {what}")
            if x != y:
                lx, ly = x.splitlines(), y.splitlines()
                k = next((i for i, (p, q) in enumerate(zip(lx, ly)) if p != q), min(len(lx), len(ly)))
                raise KompaError(f"{fresh}: {what} differs from {committed} at its line {k + 1}: "
                                 f"{(lx[k] if k < len(lx) else '<end>').strip()[:60]!r} vs "
                                 f"{(ly[k] if k < len(ly) else '<end>').strip()[:60]!r}")
        return
    if a == b:
        return
    la, lb = a.splitlines(), b.splitlines()
    k = next((i for i, (x, y) in enumerate(zip(la, lb)) if x != y), min(len(la), len(lb)))
    raise KompaError(f"{fresh} differs from {committed} at line {k + 1}: "
                     f"{(la[k] if k < len(la) else '<end>').strip()[:60]!r} vs {(lb[k] if k < len(lb) else '<end>').strip()[:60]!r}")


def corner_names(text):
    """Corner names of a --corner / CORNER= value: names, or `all` (the kit's 16); default the
    three committed ones (kompa.tech.CORNERS)."""
    names = text.replace(",", " ").split()
    if names == ["all"]:
        return list(tech.KIT_CORNERS)
    for c in names:
        if c not in tech.CORNERS and c not in tech.KIT_CORNERS:
            raise KompaError(f"unknown corner '{c}' (known: all, {', '.join(tech.KIT_CORNERS)})")
    return names or list(tech.CORNERS)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.char.characterize")
    ap.add_argument("--cell", default="", help="cell name(s), comma or space separated; default all")
    ap.add_argument("--corner", default="", help="corner name(s) or `all` (kompa.tech.KIT_CORNERS); "
                    "default the committed ones, kompa.tech.CORNERS")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--fresh", action="store_true", help="re-simulate even when a cached result matches")
    ap.add_argument("--out", default="", help="write the Liberty files here instead of lib/")
    ap.add_argument("--char-dir", default="", help=f"cache of measured results (default {CHAR_DIR})")
    ap.add_argument("--lod", action="store_true",
                    help="opt-in experiment: sa / sb of each transistor from the layout (needs --out; cache "
                         "build/char_lod unless --char-dir)")
    ap.add_argument("--check", action="store_true",
                    help="with --out: compare the written files byte for byte with lib/ (make lib-check)")
    args = ap.parse_args(argv)

    def body():
        global CHAR_DIR, LOD
        if args.check and not args.out:
            raise KompaError("--check needs --out (a folder for the regenerated files)")
        if args.lod:
            if not args.out or args.check:
                raise KompaError("--lod is an experiment: it needs --out (another folder than lib/), "
                                 "and no --check")
            LOD = True
            CHAR_DIR = os.path.join("build", "char_lod")
        names = cells.names(args.cell)
        corners = corner_names(args.corner)
        if args.char_dir:
            CHAR_DIR = args.char_dir
        if args.check and corners != [c for c in corners if c in tech.CORNERS]:
            raise KompaError("--check compares with the committed corners only: " + ", ".join(tech.CORNERS))
        res = characterize(names, corners, max(1, args.jobs), fresh=args.fresh)
        # the library holds every cell: merge with cached results for cells not run now (into lib/,
        # a cell with neither keeps its group as it is; --check compares what was run)
        every = cells.names()
        whole = set(names) == set(every)
        merged = {}
        for corner in corners:
            merged[corner] = load_results(corner, every)
            merged[corner].update(res.get(corner, {}))
            missing = [n for n in every if cells.get(n).devices() and n not in merged[corner]]
            if missing and not args.check and whole:
                print(f"kompa.char.characterize: note: {corner}: no result in {CHAR_DIR} for: {', '.join(missing)} "
                      "(their groups are kept as the file has them)", file=sys.stderr)
        write_libs(corners, merged, out_dir=args.out or None)
        if args.check:
            for corner in corners:
                check_same(lib_path(corner), os.path.join(args.out, os.path.basename(lib_path(corner))),
                           None if whole else names)
            if whole:
                print(f"lib-check: {len(corners)} Liberty files regenerated from scratch are byte-identical to lib/")
            else:
                print(f"lib-check: {len(names)} cells x {len(corners)} corners regenerated from scratch: the header "
                      f"and their cell groups are byte-identical to lib/ ({', '.join(names)})")
        cpu = sum(r.get("cpu_s", 0) for c in res.values() for r in c.values())
        print(f"characterize: ngspice CPU {cpu:.0f} s, as recorded per cell (cached cells: when they ran)")
        return 0
    return run_main("kompa.char.characterize", body)


if __name__ == "__main__":
    sys.exit(main())
