"""Verilog: one module per cell with a functional model and a specify block holding the
arcs of the Liberty (kompa.char.arcs: the same groups, senses and conditions).

Static cells: a continuous assignment of spec.function.  Clocked cells: a model read off
the transistor rows (kompa.char.clocked.SwitchModel): each dynamic net is pulled low when one of
its pull-down paths conducts, pulled high when a (non-keeper) pull-up path conducts, and
keeps its value otherwise; outputs follow from the dynamic nets through their static
stages, and an output with no pull-up device (an open-drain leg) drives only 0, else z.

Path delays are the tt Liberty's at input slew SPEC_SLEW and load SPEC_LOAD (index 3 of 7);
timing checks carry the constraint at the middle of its table.  With `USE_POWER_PINS` the
modules get VPWR VGND VPB VNB and drive x while VPWR/VGND are not 1/0."""
import re

from kompa.char import arcs
from kompa.draw.cell import POWER

SPEC_IDX = 3


def vexpr(expr):
    e = expr.strip()
    if e in ("0", "1"):
        return f"1'b{e}"
    return re.sub(r"\s+", " ", e)


def power_ports(spec):
    return ["VPWR", "VGND"] if spec.kind == "tap" else ["VPWR", "VGND", "VPB", "VNB"]


def header_ports(spec):
    """The module's ports in the order of the cell's .subckt line in lib/kompa.cdl (kompa.draw.cdl.ports:
    inputs, power, outputs), split into (inputs, power, outputs): a netlist that instantiates a cell by
    position, as Yosys's write_spice does from the module, then means the same pins in the CDL."""
    from kompa.draw import cdl
    order = cdl.ports(spec)
    pp = set(power_ports(spec))
    k = [i for i, p in enumerate(order) if p in pp]
    first, last = (k[0], k[-1] + 1) if k else (len(order), len(order))
    ins, power, outs = order[:first], order[first:last], order[last:]
    if set(power) != pp or pp & set(ins + outs):
        raise ValueError(f"{spec.full}: the CDL's power ports {power} are not one run of {sorted(pp)}")
    return ins, power, outs


def header(spec):
    """`module <cell> (...);` with the power ports inside `ifdef USE_POWER_PINS`."""
    ins, power, outs = header_ports(spec)
    L = [f"module {spec.full} (" + ", ".join(ins) + ("," if ins and outs else "")]
    L.append("`ifdef USE_POWER_PINS")
    if outs:
        L.append("  " + ", ".join(power) + ",")
    else:
        L.append(("  , " if ins else "  ") + ", ".join(power))
    L.append("`endif")
    if outs:
        L.append("  " + ", ".join(outs))
    L.append(");")
    return L


def _fmt(v):
    return f"{v:.4f}"


# ------------------------------------------------------------------------------------------
# Clocked cells: switch-level derived model
# ------------------------------------------------------------------------------------------
def _paths(sm, start, target):
    from kompa.char.clocked import paths
    return paths(sm, start, target)


def _sop(paths, name):
    if not paths:
        return "1'b0"
    terms = []
    for c in paths:
        lits = [(f"{name(g)}" if v else f"~{name(g)}") for g, v in c]
        terms.append("(" + " & ".join(lits) + ")" if len(lits) > 1 else lits[0])
    return " | ".join(terms)


def clocked_body(spec):
    from kompa.char.clocked import SwitchModel
    sm = SwitchModel(spec)
    dyn = [n for n in spec.dynamic_nodes if n not in spec.outputs]
    od = sm.open_drain

    def name(n):
        return n if n in spec.inputs or n in spec.outputs else f"{n}_q"

    L = []
    for n in dyn:
        pd = _paths(sm, n, "VGND")
        pu = _paths(sm, n, "VPWR")
        L += [f"  reg {n}_q;",
              f"  initial {n}_q = 1'bx;",
              "  always @* begin",
              f"    if ({_sop(pd, name)}) {n}_q = 1'b0;",
              f"    else if ({_sop(pu, name)}) {n}_q = 1'b1;",
              "  end"]
    for o in spec.outputs:
        if o in od:
            pd = _paths(sm, o, "VGND")
            L.append(f"  assign {o}_f = ({_sop(pd, name)}) ? 1'b0 : 1'bz;")
            continue
        # a static stage from the dynamic nets (and inputs): truth table by the switch model
        gates = sorted({d.g for d in sm.devs if o in (d.d, d.s) and d.g not in POWER})
        ins = [g for g in gates]
        terms = []
        from itertools import product
        for vals in product((0, 1), repeat=len(ins)):
            env = dict(zip(ins, vals))
            r = sm.settle({**{p: 0 for p in spec.inputs}, **env}, None)
            if r.get(o) == 1:
                terms.append(" & ".join((name(g) if v else f"~{name(g)}") for g, v in zip(ins, vals)))
        expr = " | ".join(f"({t})" for t in terms) if terms else "1'b0"
        L.append(f"  assign {o}_f = {expr};")
    return L


# ------------------------------------------------------------------------------------------
# Specify
# ------------------------------------------------------------------------------------------
def _timings(lib_cell, pin_name, g, **match):
    """The timing groups of pin_name in our tt Liberty cell related to g's pin whose attributes
    equal `match` (a value (name, default) when the attribute may be absent)."""
    if lib_cell is None:
        return
    pin = lib_cell.first("pin", pin_name)
    if pin is None:
        return
    for t in pin.sub("timing"):
        if t.get("related_pin") == g["related"] and all(
                (t.get(k, v[1]) == v[0]) if isinstance(v, tuple) else t.get(k) == v for k, v in match.items()):
            yield t


def _delays(lib_cell, g):
    """(rise, fall) ns of a group from our tt Liberty cell (None when not there)."""
    from kompa.views import libparse
    for t in _timings(lib_cell, g["output"], g, timing_type=(g["timing_type"], "combinational"),
                      when=(g["when"], "")):
        out = []
        for d in ("cell_rise", "cell_fall"):
            tab = t.first(d)
            out.append(None if tab is None else libparse.table(tab)[2][SPEC_IDX][SPEC_IDX])
        return tuple(out)
    return None


def _constraint_value(lib_cell, g):
    from kompa.views import libparse
    for t in _timings(lib_cell, g["constrained"], g, timing_type=g["timing_type"]):
        for d in ("rise_constraint", "fall_constraint"):
            tab = t.first(d)
            if tab is not None:
                v = libparse.table(tab)[2]
                return v[len(v) // 2][len(v[0]) // 2]
    return None


def specify(spec, lib_cell):
    groups = arcs.groups(spec)
    if not groups:
        return []
    L = ["  specify"]
    done = set()
    for g in groups:
        if g.get("power_only") or (g["output"], g["related"]) in done:
            continue
        if g["timing_type"].startswith("three_state"):
            # one six-value path per enable pin: (01, 10, 0z, z1, 1z, z0) from the enable and
            # disable groups (rise = Z->1 / 0->Z, fall = Z->0 / 1->Z)
            done.add((g["output"], g["related"]))
            d = {}
            for tt in ("three_state_enable", "three_state_disable"):
                gg = next((x for x in groups if x["output"] == g["output"] and x["related"] == g["related"]
                           and x["timing_type"] == tt), None)
                r, f = (_delays(lib_cell, gg) if gg else None) or (None, None)
                d[tt] = (r or f or 0.0, f or r or 0.0)
            (er, ef), (dr, df) = d["three_state_enable"], d["three_state_disable"]
            vals = ", ".join(_fmt(v) for v in (er, ef, dr, er, df, ef))
            L.append(f"    ({g['related']} => {g['output']}) = ({vals});")
            continue
        if g.get("constrained"):
            t = _constraint_value(lib_cell, g) or 0.0
            t = max(t, 0.0)
            c, r = g["constrained"], g["related"]
            cedge = "negedge" if "fall" in g["tables"] else "posedge"
            if g["timing_type"].startswith("setup"):
                L.append(f"    $setup({cedge} {c}, posedge {r}, {_fmt(t)});")
            else:
                L.append(f"    $hold(posedge {r}, {cedge} {c}, {_fmt(t)});")
            continue
        d = _delays(lib_cell, g) or (None, None)
        rise = d[0] if d[0] is not None else (d[1] or 0.0)
        fall = d[1] if d[1] is not None else (d[0] or 0.0)
        o, p = g["output"], g["related"]
        if g["timing_type"] == "combinational":
            pol = {"positive_unate": "+", "negative_unate": "-"}.get(g["sense"], "")
            path = f"({p} {pol}=> {o})"
        else:
            edge = "posedge" if g["timing_type"] == "rising_edge" else "negedge"
            path = f"({edge} {p} => ({o} : {p}))"
        cond = f"if ({g['sdf_cond']}) " if g["when"] else ""
        L.append(f"    {cond}{path} = ({_fmt(rise)}, {_fmt(fall)});")
    L.append("  endspecify")
    return L


def module(spec, lib_cell=None):
    pp = power_ports(spec)
    name = spec.full
    L = [f"// {name}: {spec.about}".rstrip(": ") if spec.about else f"// {name}", "`celldefine"] + header(spec)
    L += [f"  output {o};" for o in spec.outputs] + [f"  input {p};" for p in spec.inputs]
    L += ["`ifdef USE_POWER_PINS"] + [f"  inout {p};" for p in pp]
    if spec.outputs:
        L.append("  wire pwrgood = (VPWR === 1'b1) && (VGND === 1'b0);")
    L.append("`endif")
    if spec.outputs:
        L += [f"  wire {o}_f;" for o in spec.outputs]
        if spec.kind == "seq":
            from kompa.views import seqv
            L += seqv.body(spec)
        elif arcs.is_dynamic(spec):
            L += clocked_body(spec)
        else:
            L += [f"  assign {o}_f = {vexpr(spec.function[o])};" if not spec.enable.get(o) else
                  f"  assign {o}_f = ({vexpr(spec.enable[o])}) ? {vexpr(spec.function[o])} : 1'bz;"
                  for o in spec.outputs]
        L.append("`ifdef USE_POWER_PINS")
        L += [f"  assign {o} = pwrgood ? {o}_f : 1'bx;" for o in spec.outputs]
        L.append("`else")
        L += [f"  assign {o} = {o}_f;" for o in spec.outputs]
        L.append("`endif")
    if spec.kind == "seq":
        from kompa.views import seqv
        L += seqv.specify(spec, lib_cell)
    else:
        L += specify(spec, lib_cell)
    L += ["endmodule", "`endcelldefine", ""]
    return L


def library(specs, lib_path=None):
    """Text of lib/kompa.v.  lib_path: our tt Liberty (for the specify delays)."""
    from kompa.views import libparse
    text = open(lib_path).read() if lib_path else ""
    L = ["// KOMPA standard cells for sky130A: generated from kompa/cells by kompa.views (do not edit).",
         f"// Path delays: tt Liberty at input slew / load index {SPEC_IDX + 1} of 7; 0 where a cell is not "
         "characterized yet.",
         "`timescale 1ns / 1ps", ""]
    for spec in sorted(specs, key=lambda s: s.name):
        cell = None
        if text:
            t = libparse.cell_text(text, spec.full)
            cell = libparse.parse(t).first("cell") if t else None
        L += module(spec, cell)
    return "\n".join(L)
