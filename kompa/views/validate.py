"""Validation of our characterizer against the kit: the same benches (kompa.char.characterize) on
sky130_fd_sc_hd cells from the kit's own SPICE netlists, compared table by table with the kit's
own Liberty.

    python3 -m kompa.views.validate [--cell inv_1,dfxtp_1] [--corner tt_025C_1v80] [-j N]

The kit's netlist (libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice) and Liberty
(libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__<corner>.lib) are read from $PDK_ROOT at run
time; nothing of the kit is copied into the repository.  Pins, functions and the flip-flop's
state come from the kit's Liberty; devices from its netlist.  Each cell is measured at the kit
table's own index points (slews, loads, constraint slews), so no interpolation is needed.
Our Liberty for these cells goes to build/char_validate/kit__<corner>.lib; the summary
(median / worst difference per table kind) to reports/char_validation.md.
"""
import argparse
import os
import re
import statistics
import sys
import time

from kompa import tech
from kompa.char import characterize, liberty, seqlib
from kompa.char.lod import layout_lod, with_lod
from kompa.bench.reduce import greatest
from kompa.errors import KompaError
from kompa.verify import run_main
from kompa.views import libdiff, libparse

KIT = "sky130_fd_sc_hd"
CELLS = ("inv_1", "buf_1", "nand2_1", "nor2_1", "xor2_1", "a21oi_1", "o21ai_1", "mux2_1", "dfxtp_1")
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
WORK = os.path.join("build", "char_validate")
REPORT = os.path.join("reports", "char_validation.md")
TARGET_MEDIAN, TARGET_WORST = 0.05, 0.15          # delay and transition


class Dev:
    def __init__(self, kind, d, g, s, w):
        self.kind, self.d, self.g, self.s, self.w = kind, d, g, s, w


class KitSpec:
    """The kit cell, described the way kompa.char reads our cells."""

    def __init__(self, name, lib_cell, subckt_text):
        self.name = name
        self.full = f"{KIT}__{name}"
        self.inputs, self.outputs, self.function = [], [], {}
        self.kind, self.clock, self.clock_delayed, self.sleep = "comb", "", "", ""
        self.seq = {}
        self.dynamic_nodes, self.precharge = [], {}
        self.wn, self.wp = 0.65, 1.0
        for pin in lib_cell.sub("pin"):
            d = pin.attrs.get("direction")
            if d == "input":
                self.inputs.append(pin.args[0])
            elif d == "output":
                self.outputs.append(pin.args[0])
                self.function[pin.args[0]] = py_function(pin.attrs.get("function", ""))
        self.seq = seq_roles(self.full, lib_cell, self.inputs, self.function)
        if self.seq:
            # sequential: the roles of kompa/cells/seq.py, measured by kompa/char/seqlib.py (the bench
            # of our flip-flops and latches)
            self.kind = "seq"
        self.devs = []
        for line in subckt_text.splitlines():
            t = line.split()
            if len(t) >= 6 and t[0][0] in "Xx" and "fet" in t[5]:
                m = re.search(r"\bw=([\d.e+-]+)(u?)", line)
                w = (float(m.group(1)) * (1e-6 if m.group(2) else 1.0)) if m else 1.0
                self.devs.append(Dev("n" if "nfet" in t[5] else "p", t[1], t[2], t[3], w))

    def devices(self):
        return self.devs

    def evaluate(self, values):
        return {o: int(eval(self.function[o], {"__builtins__": {}}, dict(values))) & 1 for o in self.outputs}


def _pin_of(full, expr, pins, what):
    """The pin an expression names (optionally inverted: (pin, True)); anything else is refused."""
    e = expr.replace(" ", "").strip("()")
    inv = e.startswith("!")
    name = e.lstrip("!")
    if name not in pins:
        raise KompaError(f"{full}: {what} '{expr}' is not a pin (not characterized)")
    return name, inv


def seq_roles(full, lib_cell, inputs, function):
    """The roles (kompa/cells/seq.py: type, clock, data, enable, clear, preset, q, qn) of a kit
    flip-flop or latch, read off its Liberty group; {} for a combinational cell."""
    ff, latch = lib_cell.first("ff"), lib_cell.first("latch")
    if lib_cell.first("statetable") is not None or lib_cell.get("clock_gating_integrated_cell"):
        raise KompaError(f"{full}: clock gates are not read from the kit's Liberty (not characterized)")
    g = ff or latch
    if g is None:
        return {}
    state, state_n = g.args[0], (g.args[1] if len(g.args) > 1 else "")
    roles = {}
    for o, f in function.items():
        if f == state:
            roles["q"] = o
        elif state_n and f == state_n:
            roles["qn"] = o
    if "q" not in roles:
        raise KompaError(f"{full}: no output is the state {state}")
    if ff is not None:
        clk, inv = _pin_of(full, g.attrs["clocked_on"], inputs, "clocked_on")
        if inv:
            raise KompaError(f"{full}: falling-edge flip-flops are not characterized")
        nxt = g.attrs["next_state"].replace(" ", "")
        m = re.fullmatch(r"\((\w+)&(\w+)\)\|\(" + re.escape(state) + r"&!(\w+)\)", nxt)
        if m and m.group(2) == m.group(3):
            roles.update(type="ff", clock=clk, data=m.group(1), enable=m.group(2))
        else:
            roles.update(type="ff", clock=clk, data=_pin_of(full, nxt, inputs, "next_state")[0])
        for role in ("clear", "preset"):
            if role in g.attrs:
                pin, inv = _pin_of(full, g.attrs[role], inputs, role)
                if not inv:
                    raise KompaError(f"{full}: active-high {role} is not characterized")
                roles[role] = pin
    else:
        en, inv = _pin_of(full, g.attrs["enable"], inputs, "enable")
        if inv:
            raise KompaError(f"{full}: active-low latches are not characterized")
        roles.update(type="latch", enable=en, data=_pin_of(full, g.attrs["data_in"], inputs, "data_in")[0])
    return roles


def py_function(expr):
    """Liberty boolean expression -> Python (~ & | ^)."""
    e = expr.replace("!", "~").replace("*", "&").replace("+", "|")
    e = re.sub(r"([\w\)])\s+(?=[~\w\(])", r"\1 & ", e.strip())      # juxtaposition is AND
    return e


def kit_lib(corner):
    from kompa.verify import pdk_file
    p = pdk_file("libs.ref", KIT, "lib", f"{KIT}__{corner}.lib")
    if not os.path.exists(p):
        raise KompaError(f"no kit Liberty {p}")
    return p


def kit_netlist():
    from kompa.verify import pdk_file
    p = pdk_file("libs.ref", KIT, "spice", f"{KIT}.spice")
    if not os.path.exists(p):
        raise KompaError(f"no kit netlist {p}")
    return open(p).read()


def subckt(text, full):
    m = re.search(r"^\.subckt\s+" + re.escape(full) + r"\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KompaError(f"no .subckt {full} in the kit netlist")
    return m.group(0) + "\n"


def kit_index(cell):
    """Table points of the kit's own tables for one cell: slews and loads of its first delay
    table, constraint slews of its first constraint table (else our 3 of 7)."""
    idx = None
    cs = None
    for pin in cell.sub("pin"):
        for t in pin.sub("timing"):
            for tab in t.groups:
                if tab.kind == "cell_rise" and idx is None:
                    i1, i2, _ = libparse.table(tab)
                    idx = (i1, i2)
                if tab.kind.endswith("_constraint") and "index_2" in tab.attrs and cs is None:
                    cs = libparse.table(tab)[0]
    if idx is None:
        raise KompaError(f"{cell.args[0]}: no delay table in the kit Liberty")
    slews, loads = idx
    return {"slews": slews, "loads": loads,
            "cslews": cs or [slews[a] for a in characterize.CONSTRAINT_SLEWS]}


def netlist_of(name, extracted, text, lod=False):
    """The kit cell's subckt: from the kit's SPICE netlist, or (extracted) its own layout
    through the same Magic extraction with parasitic C as ours (kompa.bench.compare); lod: each
    transistor also with its layout's diffusion lengths sa / sb (kit_lod)."""
    full = f"{KIT}__{name}"
    if not extracted:
        return subckt(text, full)
    from kompa.bench import compare
    raw = compare.kit_extracted_text(name)
    return characterize.canonical_netlist(with_lod(raw, kit_lod(name)) if lod else raw)


# --- length of diffusion (LOD): kompa/char/lod.py; the kit's layouts here ----------------------
def kit_lod(name):
    """[(model, gate, {terminals}, w units, l units, sa units, sb units)] of the kit cell's
    layout, from Magic's .ext (the same extraction as kompa.bench.compare) and its mag file."""
    from kompa.bench import compare
    from kompa.verify import magic
    full = f"{KIT}__{name}"
    mag = compare._kit_file("mag", f"{full}.mag")
    extdir = os.path.abspath(os.path.join(WORK, "lod", name))
    ext = os.path.join(extdir, f"{full}.ext")
    if not os.path.exists(ext):
        os.makedirs(extdir, exist_ok=True)
        log_text = magic.run(compare.KIT_EXT_TCL.format(mag=mag, extdir=extdir, out=os.path.join(extdir, "out.spice")),
                             extdir, f"{full} (extraction)")
        if "EXTRACT_DONE" not in log_text or not os.path.exists(ext):
            raise KompaError(f"magic extraction of {full} failed")
    return layout_lod(mag, ext)


def run(names, corners, jobs, log=print, extracted=False, variant=None):
    """variant: a name of VARIANTS (default: 'extracted' if extracted else 'netlist')."""
    variant = variant or ("extracted" if extracted else "netlist")
    if variant not in VARIANTS:
        raise KompaError(f"unknown variant '{variant}' (known: {', '.join(VARIANTS)})")
    v = VARIANTS[variant]
    extracted, lod = v["extracted"], v["lod"]
    text = kit_netlist()
    work = os.path.join(WORK, variant)
    characterize.CHAR_DIR = work
    from kompa.verify import pdk_file
    model_lib = pdk_file("libs.tech", v["models"], "sky130.lib.spice") if v["models"] else ""
    if model_lib and not os.path.exists(model_lib):
        raise KompaError(f"no model library {model_lib}")
    # the sequential cells' bench (kompa.bench.seqchar) too: before, the s8 variant's dfxtp_1 ran on the
    # kit's combined models (its rows were the extracted-lod ones)
    from kompa.bench import seqchar
    saved = characterize.MODEL_LIB, seqchar.MODEL_LIB
    characterize.MODEL_LIB = seqchar.MODEL_LIB = model_lib
    try:
        return _run(names, corners, jobs, log, variant, extracted, lod, text, work)
    finally:
        characterize.MODEL_LIB, seqchar.MODEL_LIB = saved


def _run(names, corners, jobs, log, variant, extracted, lod, text, work):
    out = {}
    t0 = time.time()
    for corner in corners:
        if corner not in tech.KIT_CORNERS:
            raise KompaError(f"unknown corner '{corner}' (known: {', '.join(tech.KIT_CORNERS)})")
        lib = kit_lib(corner)
        kit_cells = libdiff.read_cells(lib, [f"{KIT}__{n}" for n in names])
        specs, nets, idx = [], {}, {}
        for n in names:
            full = f"{KIT}__{n}"
            if full not in kit_cells:
                raise KompaError(f"{full}: not in {lib}")
            nets[n] = netlist_of(n, extracted, text, lod)
            s = KitSpec(n, kit_cells[full], nets[n])
            specs.append(s)
            idx[n] = kit_index(kit_cells[full])
        res = characterize.characterize(names, [corner], jobs, log=log, specs=specs, netlists=nets,
                                        index=lambda s, c: idx[s.name])[corner]
        lines = liberty.header(corner, one_d=True)
        for s in specs:
            if s.kind == "seq":
                lines += seqlib.cell(s, 0.0, corner, res[s.name]) + [""]
            else:
                lines += liberty.cell(s, 0.0, res[s.name], corner) + [""]
        ours = os.path.join(work, f"kit__{corner}.lib")
        from kompa.draw.layout import write_atomic
        write_atomic(ours, "\n".join(lines + ["}"]) + "\n")
        rows = []
        mine = libdiff.read_cells(ours)
        for s in specs:
            rows += [(k, (s.name,) + key, pt, r, v, d)
                     for k, key, pt, r, v, d in libdiff.compare_cells(kit_cells[s.full], mine[s.full])]
        out[corner] = {"rows": rows, "cpu": {s.name: res[s.name].get("cpu_s") for s in specs}}
        keep_rows(work, corner, out[corner])
        log(f"validate {corner} ({variant}): {len(names)} kit cells, "
            f"{len(rows)} table entries compared")
    log(f"validate: {time.time() - t0:.0f} s")
    return out


def _rows_path(work, corner):
    return os.path.join(work, f"rows_{corner}.json")


def keep_rows(work, corner, r):
    """Store a run's compared entries per cell (build/char_validate/<variant>/rows_<corner>.json,
    the cells of earlier runs kept), so that a run for some cells can write the whole report."""
    import json
    from kompa.draw.layout import write_atomic
    path = _rows_path(work, corner)
    old = json.load(open(path)) if os.path.exists(path) else {}
    for n, cpu in r["cpu"].items():
        old[n] = {"cpu": cpu, "rows": [list(x) for x in r["rows"] if x[1][0] == n]}
    write_atomic(path, json.dumps(old, sort_keys=True) + "\n")


def _row(x):
    """A stored entry as compare_cells made it (JSON made its tuples lists)."""
    k, key, pt, ref, new, d = x
    return (k, tuple(key), tuple(pt) if isinstance(pt, list) else pt, ref, new, d)


def with_kept(outs, names, cells=CELLS):
    """(outs, cell names) for the report: each (variant, corner) run of `names` with the entries of the
    report's other cells (`cells`) as their last run in this build measured them; a cell of `cells`
    no run in this build measured is an error (the report's tables hold every cell)."""
    import json
    order = list(dict.fromkeys(list(cells) + list(names)))
    full, missing = {}, set()
    for (variant, corner), r in outs.items():
        path = _rows_path(os.path.join(WORK, variant), corner)
        kept = json.load(open(path)) if os.path.exists(path) else {}
        rows, cpu = list(r["rows"]), dict(r["cpu"])
        for n in order:
            if n in names:
                continue
            if n not in kept:
                missing.add(f"{n} ({variant} {corner})")
                continue
            rows += [_row(x) for x in kept[n]["rows"]]
            cpu[n] = kept[n]["cpu"]
        rows.sort(key=lambda x: order.index(x[1][0]))
        full[(variant, corner)] = {"rows": rows, "cpu": cpu}
    if missing:
        raise KompaError("char-validate: the report needs every cell's entries; not measured in this build: "
                         + ", ".join(sorted(missing)) + " (run it for all cells once, or --no-report)")
    # variants and corners this run did not make: as last measured, where every cell was
    for variant in DEFAULT_VARIANTS:
        for corner in CORNERS:
            path = _rows_path(os.path.join(WORK, variant), corner)
            if (variant, corner) in full or not os.path.exists(path):
                continue
            kept = json.load(open(path))
            if all(n in kept for n in order):
                full[(variant, corner)] = {"rows": [_row(x) for n in order for x in kept[n]["rows"]],
                                           "cpu": {n: kept[n]["cpu"] for n in order}}
    full = {k: full[k] for k in sorted(full, key=lambda k: (list(VARIANTS).index(k[0]), CORNERS.index(k[1])
                                                            if k[1] in CORNERS else len(CORNERS)))}
    return full, order


def keep_lines(old, new, measured, cells=CELLS):
    """The new report text with each per-cell line of a cell not measured in this run ('| <cell> | ...',
    under the same '## ' heading) as the committed report has it (its CPU seconds are those of the run
    that measured it).  Its entries as this build last measured them must give the same figures (all
    but the CPU column); if not, the report would mix two measurements: an error."""
    def lines_by_section(text):
        out, head = {}, ""
        for ln in text.split("\n"):
            if ln.startswith("## "):
                head = ln
            elif ln.startswith("| "):
                out.setdefault(head, {})[ln.split("|")[1].strip()] = ln
        return out
    before = lines_by_section(old)
    res, head = [], ""
    for ln in new.split("\n"):
        if ln.startswith("## "):
            head = ln
        elif ln.startswith("| "):
            n = ln.split("|")[1].strip()
            was = before.get(head, {}).get(n)
            if n in cells and n not in measured and was is not None:
                if was.rsplit("|", 2)[0] != ln.rsplit("|", 2)[0]:
                    raise KompaError(f"char-validate: {n}'s entries in build/char_validate differ from "
                                     f"reports/char_validation.md ({head[3:]}): run it for all cells")
                ln = was
        res.append(ln)
    return "\n".join(res)


def _pct(x):
    return f"{x * 100:.1f} %"


# what the kit cell is simulated as: netlist or extracted layout, with or without the layout's
# sa / sb (kit_lod), with the models of ngspice.models (libs.tech/combined) or another model
# library of the PDK (libs.tech/ngspice: the original micro-binned s8 models the kit's device
# files in libs.ref/sky130_fd_pr/spice hold)
VARIANTS = {
    "netlist": {"extracted": False, "lod": False, "models": "",
                "title": "the kit's SPICE netlist (spice/sky130_fd_sc_hd.spice, no parasitics)"},
    "extracted": {"extracted": True, "lod": False, "models": "",
                  "title": "the kit's own layout (mag/) through our Magic extraction with parasitic C"},
    "extracted-lod": {"extracted": True, "lod": True, "models": "",
                      "title": "the kit's own layout, extracted with parasitic C, and each transistor's "
                               "diffusion lengths sa / sb from the layout (BSIM4 stress effect)"},
    "extracted-lod-s8": {"extracted": True, "lod": True, "models": "ngspice",
                         "title": "as the previous, with the original s8 device models "
                                  "(libs.tech/ngspice/sky130.lib.spice) instead of libs.tech/combined"},
}
DEFAULT_VARIANTS = tuple(VARIANTS)

# --- what explains the gap: one factor at a time on a few arcs (python3 -m kompa.views.validate --explain)
EXPLAIN_ARCS = (("inv_1", "A"), ("nand2_1", "A"), ("nand2_1", "B"))
EXPLAIN_SLEWS, EXPLAIN_LOADS = (0, 2, 4, 6), (0, 3, 6)         # indices into the kit's 7 x 7 tables
EXPLAIN_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# name -> (what it tests, settings): extracted / lod / models as in VARIANTS; wave "real": the input is
# the output waveform of a kit inv_1 driving four inv_1 (SHAPE_CELL), time-scaled to the table's 20-80 %
# slew, instead of a linear ramp; frac: the share of the full ramp the table slew stands for (0.6:
# 20-80 % as the kit's normalized_driver_waveform says; 0.8: as if it were 10-90 %); temp: degrees C
EXPLAIN = {
    "netlist": ("our bench as `make char-validate` (kit netlist, linear ramp, libs.tech/combined)", {}),
    "netlist, slew as 10-90 %": ("index_1 read as a 10-90 % slew (ramp = slew / 0.8)", {"frac": 0.8}),
    "netlist, real input waveform": ("input: a real inverter's output with the same 20-80 % slew",
                                     {"wave": "real"}),
    "netlist, s8 models": ("libs.tech/ngspice models instead of libs.tech/combined", {"models": "ngspice"}),
    "netlist + sa/sb": ("each transistor with its layout's sa / sb", {"lod": True}),
    "extracted": ("the kit's layout through our Magic extraction (parasitic C)", {"extracted": True}),
    "extracted + sa/sb": ("extracted, and sa / sb", {"extracted": True, "lod": True}),
    "extracted, s8 models": ("extracted, libs.tech/ngspice models", {"extracted": True, "models": "ngspice"}),
    "extracted + sa/sb, s8 models": ("extracted, sa / sb, libs.tech/ngspice models",
                                     {"extracted": True, "lod": True, "models": "ngspice"}),
    "... and a real input waveform": ("the previous with a real inverter's waveform at the input",
                                      {"extracted": True, "lod": True, "models": "ngspice", "wave": "real"}),
    "... and slew as 10-90 %": ("the previous with index_1 read as 10-90 %",
                                {"extracted": True, "lod": True, "models": "ngspice", "frac": 0.8}),
    "... at 0 C instead of 25 C": ("temperature sensitivity (the kit says 25 C)",
                                   {"extracted": True, "lod": True, "models": "ngspice", "temp": 0.0}),
}
SHAPE_CELL = "inv_1"


def _cross(seg, x):
    for (ta, va), (tb, vb) in zip(seg, seg[1:]):
        if va < x <= vb:
            return ta + (x - va) / (vb - va) * (tb - ta)
    raise KompaError(f"explain: the driver waveform does not cross {x}")


def real_shape(corner, models_line):
    """{'rise'|'fall': [(t, v)]} normalised waveform of a kit inv_1 driving four kit inv_1: v from
    0 to 1 (the falling one as 1 - v), t in units of its 20-80 % time, 0 at its 50 % crossing."""
    from kompa.verify import ngspice
    section, temp, vdd = tech.corner(corner)
    sub = subckt(kit_netlist(), f"{KIT}__{SHAPE_CELL}")
    deck = "\n".join([
        "* explain: driver waveform", models_line, sub, f".temp {temp:g}", ".option method=gear reltol=3e-5",
        f"Vvpwr VPWR 0 {vdd:g}", "Vvgnd VGND 0 0", f"Vin a 0 PWL(0 0 0.1n 0 0.12n {vdd:g} 2.1n {vdd:g} 2.12n 0)",
        f"Xd a VGND VGND VPWR VPWR y {KIT}__{SHAPE_CELL}",
        *[f"Xl{k} y VGND VGND VPWR VPWR n{k} {KIT}__{SHAPE_CELL}" for k in range(4)],
        ".control", "tran 0.5p 4n", "wrdata wave.txt v(y)", ".endc", ".end"]) + "\n"
    _, files = ngspice.run(deck, "explain shape", files=["wave.txt"])
    rows = [tuple(map(float, ln.split()[:2])) for ln in files["wave.txt"].splitlines() if ln.strip()]
    res = {}
    for d, (t0, t1) in {"fall": (0.1e-9, 2.0e-9), "rise": (2.1e-9, 4e-9)}.items():
        seg = [(t, v / vdd if d == "rise" else 1 - v / vdd) for t, v in rows if t0 <= t <= t1]
        t20, t50, t80 = _cross(seg, 0.2), _cross(seg, 0.5), _cross(seg, 0.8)
        clean = [(-10.0, 0.0)]
        for t, v in seg:
            t, v = (t - t50) / (t80 - t20), min(max(v, 0.0), 1.0)
            if t > clean[-1][0] + 1e-6 and v >= clean[-1][1]:
                clean.append((t, v))
        clean.append((clean[-1][0] + 1e-3, 1.0))
        k0 = max(i for i, (t, v) in enumerate(clean) if v <= 0.001)
        k1 = min(i for i, (t, v) in enumerate(clean) if v >= 0.999)
        res[d] = clean[k0:k1 + 1]
    return res


def _input_pwl(s, t_rise, t_fall, vdd, shape=None, frac=0.6):
    if shape is None:
        r = s / frac
        pts = [(0, 0), (t_rise - r / 2, 0), (t_rise + r / 2, vdd), (t_fall - r / 2, vdd), (t_fall + r / 2, 0)]
    else:
        pts = [(0, 0)] + [(t_rise + t * s, v * vdd) for t, v in shape["rise"]] + \
              [(t_fall + t * s, (1 - v) * vdd) for t, v in shape["fall"]]
    out = [pts[0]]
    for t, v in pts[1:]:
        if t > out[-1][0] + 1e-15:
            out.append((t, v))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in out)


def explain_deck(cell, pin, sub, slew_ns, load_pf, corner, models_line, temp=None, shape=None, frac=0.6,
                 full=None):
    """One transient: the pin rises (output falls) then falls; the other inputs held at VDD
    (non-controlling for the inverting cells of EXPLAIN_ARCS).  Echoes 'R name=value ...'."""
    section, temp0, vdd = tech.corner(corner)
    temp = temp0 if temp is None else temp
    ports = re.search(r"^\.subckt\s+\S+\s+(.*)$", sub, re.M | re.I).group(1).split()
    s = slew_ns * 1e-9
    span = s / 0.6 * 3 + 6e-9 * (load_pf / 0.05 + 0.3) * (2.5 if section.startswith("ss") else 1)
    t_r = 0.2e-9 + s * 3
    t_f = t_r + span
    lines = [f"* explain {cell} {pin}", models_line, sub, f".temp {temp:g}",
             f".option method=gear {characterize.TRAN_OPTIONS}",
             f"Vvpwr VPWR 0 {vdd:g}", "Vvgnd VGND 0 0", f"Vvpb VPB 0 {vdd:g}", "Vvnb VNB 0 0",
             f"Vin {pin} 0 PWL({_input_pwl(s, t_r, t_f, vdd, shape, frac)})", f"CL Y 0 {load_pf * 1e-12:.6g}"]
    lines += [f"V{p} {p} 0 {vdd:g}" for p in ports if p not in (pin, "Y", "VPWR", "VGND", "VPB", "VNB")]
    lines.append(f"Xdut {' '.join(ports)} {full or KIT + '__' + cell}")
    step = min(max(s / 40, 0.5e-12), 20e-12)
    meas = []
    for tag, pdir, odir, t0 in (("fall", "RISE", "FALL", 0), ("rise", "FALL", "RISE", t_f - s * 2)):
        meas.append(f"meas tran d_{tag} TRIG v({pin}) VAL={vdd / 2:g} TD={t0:.6g} {pdir}=1 "
                    f"TARG v(Y) VAL={vdd / 2:g} TD={t0:.6g} {odir}=1")
        meas += [f"meas tran t{x}_{tag} WHEN v(Y)={vdd * x / 100:.6g} TD={t0:.6g} {odir}=1" for x in (20, 80)]
    names = [m.split()[2] for m in meas]
    lines += [".control", f"tran {step:.4g} {t_f + span:.6g} 0 {step:.4g}"] + meas + [
        "echo \"R " + " ".join(f"{n}=$&{n}" for n in names) + "\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def explain_one(settings, corner, jobs, shape_cache):
    """Rows (cell, pin, si, li, kind, kit, ours, relative difference) of one experiment."""
    from concurrent.futures import ThreadPoolExecutor
    from kompa.verify import ngspice, pdk_file
    section = tech.corner(corner)[0]
    models = settings.get("models")
    models_line = (f'.lib "{pdk_file("libs.tech", models, "sky130.lib.spice")}" {section}' if models
                   else ngspice.models(section))
    shape = None
    if settings.get("wave") == "real":
        if models_line not in shape_cache:
            shape_cache[models_line] = real_shape(corner, models_line)
        shape = shape_cache[models_line]
    kit = libdiff.read_cells(kit_lib(corner), [f"{KIT}__{c}" for c, _ in EXPLAIN_ARCS])
    text = kit_netlist()
    jobs_list = []
    for cell, pin in EXPLAIN_ARCS:
        sub = netlist_of(cell, settings.get("extracted", False), text) if settings.get("extracted") \
            else subckt(text, f"{KIT}__{cell}")
        if settings.get("lod"):
            sub = with_lod(sub, kit_lod(cell))
        tabs = {}
        for p in kit[f"{KIT}__{cell}"].sub("pin"):
            for t in p.sub("timing"):
                if t.attrs.get("related_pin") == pin:
                    tabs = {g.kind: libparse.table(g) for g in t.groups}
        i1, i2, _ = tabs["cell_rise"]
        for si in EXPLAIN_SLEWS:
            for li in EXPLAIN_LOADS:
                jobs_list.append((cell, pin, si, li, tabs,
                                  explain_deck(cell, pin, sub, i1[si], i2[li], corner, models_line,
                                               settings.get("temp"), shape, settings.get("frac", 0.6))))

    def one(j):
        cell, pin, si, li, tabs, d = j
        out, _ = ngspice.run(d, f"explain {cell} {pin} ({si}, {li})")
        m = re.search(r"^R (.*)$", out, re.M)
        if not m or "failed" in m.group(1):
            raise KompaError(f"explain {cell} {pin} ({si}, {li}): a measurement failed")
        v = {k: float(x) for k, x in (kv.split("=") for kv in m.group(1).split())}
        ours = {"cell_rise": v["d_rise"], "cell_fall": v["d_fall"],
                "rise_transition": v["t80_rise"] - v["t20_rise"], "fall_transition": v["t20_fall"] - v["t80_fall"]}
        rows = []
        for k in EXPLAIN_KINDS:
            kv = tabs[k][2][si][li]
            rows.append((cell, pin, si, li, k, kv, ours[k] * 1e9, (ours[k] * 1e9 - kv) / kv))
        return rows
    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return [r for rows in ex.map(one, jobs_list) for r in rows]


def explain(corner, jobs, names=None, log=print):
    """{experiment: rows}, each of EXPLAIN on EXPLAIN_ARCS at the 12 table points."""
    out, shapes = {}, {}
    for name in names or EXPLAIN:
        t0 = time.time()
        out[name] = explain_one(EXPLAIN[name][1], corner, jobs, shapes)
        log(f"explain {corner}: {name} ({time.time() - t0:.0f} s)")
    return out


def explain_report(corner, res):
    def med(xs):
        return f"{statistics.median(xs) * 100:+.1f}" if xs else "-"
    n_pts = len(EXPLAIN_SLEWS) * len(EXPLAIN_LOADS)
    L = [f"### {corner}: one factor at a time ({', '.join(c + '/' + p for c, p in EXPLAIN_ARCS)}; "
         f"{n_pts} table points each: slews {EXPLAIN_SLEWS} x loads {EXPLAIN_LOADS} of the kit's index)", "",
         "|median| and worst |difference| over the delays (cell_rise, cell_fall) and the transitions; then the",
         "signed median (ours - kit) / kit per load index: rise delay / fall delay / rise transition / fall transition.",
         "", "| experiment | delay median | delay worst | transition median | transition worst | "
         + " | ".join(f"signed, load {li}" for li in EXPLAIN_LOADS) + " |",
         "|---|---|---|---|---|" + "---|" * len(EXPLAIN_LOADS)]
    for name, rows in res.items():
        d = [abs(r[7]) for r in rows if r[4].startswith("cell_")]
        t = [abs(r[7]) for r in rows if r[4].endswith("_transition")]
        sig = [" / ".join(med([r[7] for r in rows if r[3] == li and r[4] == k]) for k in EXPLAIN_KINDS)
               for li in EXPLAIN_LOADS]
        L.append(f"| {name} | {_pct(statistics.median(d))} | {_pct(greatest(d))} | {_pct(statistics.median(t))} | "
                 f"{_pct(greatest(t))} | " + " | ".join(sig) + " |")
    return "\n".join(L) + "\n"


SIGNED = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def side_by_side(outs):
    """The variants in one table: medians / worsts of |difference|, and the signed median
    (ours - kit) / kit of each delay and transition table kind, which shows the direction."""
    L = ["## The variants side by side", "",
         "| variant | corner | delay median | delay worst | transition median | transition worst | "
         "constraint median | pin capacitance median | signed: " + " | ".join(SIGNED) + " |",
         "|---|---|---|---|---|---|---|---|" + "---|" * len(SIGNED)]
    corners = list(dict.fromkeys(c for _, c in outs))
    for (variant, corner), r in sorted(outs.items(), key=lambda x: (corners.index(x[0][1]),
                                                                    list(VARIANTS).index(x[0][0]))):
        s = libdiff.summary(r["rows"])

        def m(kind, what):
            return _pct(s[kind][what]) if kind in s else "-"
        sig = []
        for k in SIGNED:
            xs = [x[5] for x in r["rows"] if x[0] in ("delay", "transition") and x[1][-1] == k]
            sig.append(f"{statistics.median(xs) * 100:+.1f} %" if xs else "-")
        L.append(f"| {variant} | {corner} | {m('delay', 'median')} | {m('delay', 'worst')} | "
                 f"{m('transition', 'median')} | {m('transition', 'worst')} | {m('constraint', 'median')} | "
                 f"{m('capacitance', 'median')} | " + " | ".join(sig) + " |")
    return L + [""]


def report(outs, names, notes=""):
    L = ["# Characterizer validation against sky130_fd_sc_hd", "",
         "`make char-validate` (kompa/views/validate.py): our benches (kompa/char/characterize.py, the same code",
         "that writes lib/kompa__*.lib) on the kit's own cells (SPICE netlists or layouts, see the variants),",
         "at the kit tables' own index points, compared entry by entry with the kit's Liberty, read from",
         "$PDK_ROOT at run time.",
         f"Cells: {', '.join(names)}.", "",
         "Differences: delay, transition, pin capacitance, leakage relative to the kit's value; internal",
         "power and constraints relative to the largest magnitude in the kit's table (both cross zero).",
         f"Target: delay and transition median <= {_pct(TARGET_MEDIAN)}, worst <= {_pct(TARGET_WORST)}.", ""]
    if notes:
        L += [notes, ""]
    L += side_by_side(outs)
    for (variant, corner), r in outs.items():
        s = libdiff.summary(r["rows"])
        L += [f"## {corner}: {VARIANTS[variant]['title']}", "", "| kind | entries | median | worst | worst at | kit | ours |", "|---|---|---|---|---|---|---|"]
        for kind, v in s.items():
            w = v["where"]
            L.append(f"| {kind} | {v['n']} | {_pct(v['median'])} | {_pct(v['worst'])} | "
                     f"{'/'.join(str(x) for x in w[1] if x)} {w[2] if w[2] != '' else ''} | {w[3]:.5g} | {w[4]:.5g} |")
        L += ["", "Per cell (median / worst |difference|):", "",
              "| cell | delay | transition | power | constraint | capacitance | leakage | CPU s |",
              "|---|---|---|---|---|---|---|---|"]
        for n in names:
            cells_rows = [x for x in r["rows"] if x[1][0] == n]
            cs = libdiff.summary(cells_rows)
            L.append(f"| {n} | " + " | ".join(
                f"{_pct(cs[k]['median'])} / {_pct(cs[k]['worst'])}" if k in cs else "-" for k in libdiff.KINDS)
                + f" | {r['cpu'].get(n)} |")
        L.append("")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.views.validate")
    ap.add_argument("--cell", default="", help="kit cell names without the library prefix")
    ap.add_argument("--corner", default="", help="default tt_025C_1v80 and ss_100C_1v60")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    ap.add_argument("--no-report", action="store_true")
    ap.add_argument("--explain", action="store_true",
                    help="instead: the factors one at a time on a few arcs (EXPLAIN) -> "
                         "build/char_validate/explain_<corner>.md")
    ap.add_argument("--only", default="", help="with --explain: experiment names (comma-separated)")
    ap.add_argument("--variant", default="", help="comma-separated names of " + ", ".join(VARIANTS) +
                    " (default: all, the netlist first: its table is the target's)")
    args = ap.parse_args(argv)

    def body():
        names = args.cell.replace(",", " ").split() or list(CELLS)
        corners = args.corner.replace(",", " ").split() or list(CORNERS)
        if args.explain:
            only = [x.strip() for x in args.only.split(",") if x.strip()]
            for x in only:
                if x not in EXPLAIN:
                    raise KompaError(f"unknown experiment '{x}' (known: {'; '.join(EXPLAIN)})")
            for corner in corners:
                if corner not in tech.KIT_CORNERS:
                    raise KompaError(f"unknown corner '{corner}'")
                text = explain_report(corner, explain(corner, max(1, args.jobs), only))
                print(text)
                from kompa.draw.layout import write_atomic
                write_atomic(os.path.join(WORK, f"explain_{corner}.md"), text)
            return 0
        outs = {}
        variants = args.variant.replace(",", " ").split() or list(DEFAULT_VARIANTS)
        for v in variants:
            if v not in VARIANTS:
                raise KompaError(f"unknown variant '{v}' (known: {', '.join(VARIANTS)})")
        for v in variants:
            for corner, r in run(names, corners, max(1, args.jobs), variant=v).items():
                outs[(v, corner)] = r
        notes_path = os.path.join("reports", "char_validation_notes.md")
        measured = list(names)
        if not args.no_report:          # a run for some cells: the others' entries as last measured
            outs, names = with_kept(outs, names)
        text = report(outs, names, open(notes_path).read().strip() if os.path.exists(notes_path) else "")
        if not args.no_report and os.path.exists(REPORT):
            text = keep_lines(open(REPORT).read(), text, measured)
        print(text)
        if not args.no_report:
            from kompa.bench.toolkit import write_report
            write_report(REPORT, text)
        return 0
    return run_main("kompa.views.validate", body)


if __name__ == "__main__":
    sys.exit(main())
