"""The macro's sleep-leakage study: which option cuts the XOR legs' leakage at each corner.

Options measured (ngspice .op on extracted cells, kompa/bench/dynamic.py's leakage bench: VPWR + VPB
+ inputs held high, gmin 1e-15 S, every input state):
  xor2_1    the plain leg / parity node: its best state (A = B = 0) stands for "input states forced
            in sleep" (every off path then a stack or at Vds = 0), its mean for no forcing;
  xor2s_1   pull-up header (hvt pfet, gate SLEEP) + nfet clamps on X and n1 (X = 0 in sleep);
  xor2f_1   nfet footer (gate SLEEPB) + pfet clamps on X and n1 (X = 1 in sleep);
  xor2l_1   no gating, narrow devices (nfets 0.42, hvt pfets 0.95 at L 0.19): less diffusion.
The macro's other cells (ckdly_1, the CP ORs, inv_1, nor2_1) are measured by the same bench, and
attribution() adds up every cell of a macro in the state its leakage states put it in (report:
reports/leakage.md, beside the macro's own figure).
Diagnosis: one .op of a cell state with ngspice `show`, the current through every device split into
channel (id) and junction (ibd + ibs) parts: at ss_100C_1v60 the drain/source junctions of the
extracted devices (areas and perimeters from Magic) carry most of the leakage, and the kit's SPICE
netlists carry no junction areas at all, which is why the baseline is also measured extracted.
"""
import json
import os
import re

from kompa.bench.reduce import greatest, least
from kompa.errors import KompaError
from kompa.draw.layout import write_atomic
from kompa.verify import ngspice
from kompa import tech

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
OUT = os.path.join("reports", "leakstudy.json")       # small, committed: the report re-reads it
NAMES = ("xor2_1", "xor2s_1", "xor2f_1", "xor2l_1")


def _sleep_rows(name, rows):
    if name == "xor2s_1":
        return [r for r in rows if "SLEEP=1" in r["state"]]
    if name == "xor2f_1":
        return [r for r in rows if "SLEEPB=0" in r["state"]]
    return rows


def _register_study_cells():
    """xor2s_1 and xor2f_1 are not library cells: put them in the registry for this run only."""
    from kompa import cells
    from kompa.cells import sleep
    for spec in sleep.STUDY:
        cells.CELLS.setdefault(spec.name, spec)


def cell_options():
    _register_study_cells()
    from kompa.bench import dynamic
    out = {}
    for k, name in enumerate(NAMES):
        print(f"[{k + 1}/{len(NAMES) + 1}] leakage study: {name}", flush=True)
        r = dynamic.leakage_one(name, CORNERS)
        out[name] = {}
        for c in CORNERS:
            rows = _sleep_rows(name, r["corners"][c])
            p = [x["power_pw"] for x in rows]
            out[name][c] = {**power_spread(p), "states": {x["state"]: x["power_pw"] for x in rows}}
    return out


def power_spread(p):
    """The mean, least and greatest of a cell's per-state leakage (pW)."""
    return {"mean": sum(p) / len(p), "min": least(p), "max": greatest(p)}


def junction_split(name="xor2l_1", corner="ss_100C_1v60", state=None):
    """Where a cell's supply current goes in one state: the n-well (VPB) and substrate (VNB) get
    their own sources, so their currents are the reverse-biased p- and n-diffusion junctions'; the
    rest of the VPWR current is channel (off-device) current.  Returns pA."""
    from kompa import cells
    from kompa.bench import dynamic
    _register_study_cells()
    spec = cells.get(name)
    state = state or {p: (1 if p in ("SLEEP", "A") else 0) for p in spec.inputs}
    dut = dynamic.lib_dut(name)
    section, temp, vdd = tech.CORNERS[corner]
    sub = spec.full
    ports = ngspice.subckt_ports(dut.text, sub)
    conn = {"VPWR": "VPWR", "VPB": "NW", "VGND": "0", "VNB": "SUB"}
    lines = [f"* {name} junction split", ngspice.models(section), dut.text, f".temp {temp}",
             f".option gmin={ngspice.LEAK_GMIN:g}", f"Vp VPWR 0 {vdd}", f"Vw NW 0 {vdd}", "Vs SUB 0 0"]
    for p in spec.inputs:
        lines.append(f"V{p} {p} 0 {vdd * state[p]}")
    lines.append("X1 " + " ".join(conn.get(p, p) for p in ports) + f" {sub}")
    lines += [".control", "op", "echo SPLIT $&i(Vp) $&i(Vw) $&i(Vs) > out.txt", "quit", ".endc", ".end"]
    _, data = ngspice.run("\n".join(lines) + "\n", f"{name} junction split", ["out.txt"])
    t = data["out.txt"].split()
    if len(t) != 4 or t[0] != "SPLIT":
        raise KompaError(f"{name}: no currents from the junction split run")
    ip, iw, isub = (float(x) for x in t[1:])
    return {"cell": name, "corner": corner, "state": state, "vpwr_pA": -ip * 1e12,
            "nwell_junction_pA": -iw * 1e12, "substrate_junction_pA": isub * 1e12}


MACRO_CELLS = ("ckdly_1", "dor8_cp", "dor16_cp", "inv_1", "nor2_1")   # the macro's cells other than xor2l_1


def macro_cell_tables():
    """Leakage of the macro's other cells in every state (pW), the same bench as the options."""
    from kompa.bench import dynamic
    out = {}
    for name in MACRO_CELLS:
        r = dynamic.leakage_one(name, CORNERS)
        out[name] = {c: {x["state"]: x["power_pw"] for x in r["corners"][c]} for c in CORNERS}
    return out


def attribution(w, study, corner):
    """The macro's leakage as the sum of its cells, each in the state the macro's leakage states
    (SLEEP = 1, CLK = 0) put it in, from the cell tables of the study: {cell: mean pW over the
    states}.  A CP OR counts as 'inputs high' when any of its inputs is high (in sleep its node is
    held low, so every pull-down sees Vds = 0 either way)."""
    from kompa.macro import build, sim
    tab = dict(study.get("macro_cells", {}))
    tab["xor2l_1"] = {c: v["states"] for c, v in study["cells"]["xor2l_1"].items()}
    blk = build.block(w)
    states = sim.leakage_states(w)
    tot = {}
    for a, b in states:
        v = {f"A[{i}]": (a >> i) & 1 for i in range(w)}
        v.update({f"B[{i}]": (b >> i) & 1 for i in range(w)})
        for inst in blk.insts:
            cell, con = inst.cell, inst.conn
            if cell not in tab:
                raise KompaError(f"leakage attribution: no table for {cell} (make macro-leakstudy)")
            t = tab[cell][corner]
            if cell == "xor2l_1":
                x, y = v[con["A"]], v[con["B"]]
                v[con["X"]] = x ^ y
                p = t[f"A={x}, B={y}"]
            elif cell == "ckdly_1":
                p = t["CLK=0"]
            elif cell in ("dor8_cp", "dor16_cp"):
                hi = any(v[n] for q, n in con.items() if q[0] == "A" and q[1:].isdigit())
                p = t["SLEEP, CLK=0, inputs high" if hi else "SLEEP, CLK=0, inputs low"]
                v[con["X"]] = 1
            elif cell == "inv_1":
                p = t[f"A={v[con['A']]}"]
                v[con["Y"]] = 1 - v[con["A"]]
            elif cell == "nor2_1":
                p = t[f"A={v[con['A']]}, B={v[con['B']]}"]
                v[con["Y"]] = int(not (v[con["A"]] or v[con["B"]]))
            else:
                raise KompaError(f"leakage attribution: {cell} has no state rule")
            tot[cell] = tot.get(cell, 0.0) + p / len(states)
    return tot


def run():
    res = {"cells": cell_options()}
    print(f"[{len(NAMES) + 1}/{len(NAMES) + 1}] leakage study: device currents, the macro's other cells", flush=True)
    res["split"] = [junction_split(n, c) for n in ("xor2_1", "xor2l_1") for c in CORNERS]
    res["split_xor2l_ss"] = [junction_split("xor2l_1", "ss_100C_1v60", {"A": a, "B": b})
                             for a in (0, 1) for b in (0, 1)]
    res["macro_cells"] = macro_cell_tables()
    write_atomic(OUT, json.dumps(res, indent=1, sort_keys=True) + "\n")
    return res


def load():
    return json.load(open(OUT)) if os.path.exists(OUT) else None
