"""Datasheets: docs/datasheets/<cell>.md from the description, the layout, our tt Liberty
and the kit's own Liberty and LEF (read at run time: the nearest sky130_fd_sc_hd cell
side by side).  Layout pictures are rendered by KLayout in batch mode into
build/datasheets/ (not committed); a gdstk SVG is the fallback when KLayout is missing."""
import os
import re
import shutil
import tempfile

from kompa.char import arcs, conventions
from kompa import cells
from kompa.bench.reduce import greatest
from kompa.check import flow
from kompa import tech
from kompa.draw.layout import write_atomic
from kompa.draw import cdl
from kompa.errors import KompaError
from kompa.views import libparse
from kompa.views import lef as lefview

DOCS = os.path.join("docs", "datasheets")
PICS = os.path.join("build", "datasheets")
TT = "tt_025C_1v80"
SLEW_IDX = 2                 # input slew of the highlights (index into the 7 table slews)
LOAD_IDX = (1, 5)            # the two loads of the highlights
CONSTRAINT_TYPES = ("setup", "hold", "recovery", "removal", "min_pulse_width")   # (non_seq_hold holds "hold")

KLAYOUT_SCRIPT = """
import pya
lv = pya.LayoutView()
lv.load_layout(gds, 0)
if lyp:
    lv.load_layer_props(lyp)
lv.max_hier()
lv.zoom_fit()
lv.save_image_with_options(png, int(w), int(h), 0, 0, 0, pya.DBox(), False)
"""


def kit_dir():
    from kompa.verify import pdk_file
    return pdk_file("libs.ref", "sky130_fd_sc_hd")


def kit_lib():
    return os.path.join(kit_dir(), "lib", f"sky130_fd_sc_hd__{TT}.lib")


def kit_lef():
    return os.path.join(kit_dir(), "lef", "sky130_fd_sc_hd.lef")


def twin(spec):
    """(count, kit cell name) from spec.kit_twin ('sky130_fd_sc_hd__xor2_1' or '3 x ...')."""
    t = (spec.kit_twin or "").strip()
    if not t:
        return None
    m = re.match(r"^(\d+)\s*x\s*(\S+)$", t)
    return (int(m.group(1)), m.group(2)) if m else (1, t)


def kit_size(name, lef_text):
    m = re.search(r"^MACRO " + re.escape(name) + r"\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef_text, re.M | re.S)
    return (float(m.group(1)), float(m.group(2))) if m else None


def render(name, width):
    """Layout picture: build/datasheets/<cell>.png by KLayout, else (no KLayout on PATH) an SVG by
    gdstk.  One picture per run; a KLayout run that fails (non-zero exit, or no picture written)
    is one line naming klayout and the cell."""
    os.makedirs(PICS, exist_ok=True)
    gds = os.path.join(PICS, f"{name}.gds")
    flow.layout(name).write_gds(gds)
    full = cells.get(name).full
    png = os.path.join(PICS, f"{name}.png")
    if shutil.which("klayout"):
        from kompa.verify import pdk_file, run_tool
        lyp = pdk_file("libs.tech", "klayout", "tech", "{pdk}.lyp")
        h = 900
        w = max(200, int(h * (width + 1.0) / (tech.CELL_HEIGHT + 1.0)))
        with tempfile.TemporaryDirectory(prefix="kompa_kl_") as tmp:
            script = os.path.join(tmp, "render.py")
            open(script, "w").write(KLAYOUT_SCRIPT)
            run_tool(["klayout", "-zz", "-rd", f"gds={os.path.abspath(gds)}",
                      "-rd", f"lyp={lyp if os.path.exists(lyp) else ''}",
                      "-rd", f"png={os.path.abspath(png)}.tmp.png", "-rd", f"w={w}", "-rd", f"h={h}",
                      "-r", script], tmp, name)
        if not os.path.exists(png + ".tmp.png"):
            raise KompaError(f"klayout wrote no picture on {name}")
        os.replace(png + ".tmp.png", png)
        return png
    import gdstk
    lib = gdstk.read_gds(gds)
    svg = os.path.join(PICS, f"{name}.svg")
    top = [c for c in lib.top_level() if c.name == full][0]
    top.write_svg(svg)
    return svg


def _lib_cell(path, full):
    if not os.path.exists(path):
        return None
    return libparse.read_cell(path, full)


def _worst_delay(cell, slew, load, outputs=None):
    """Worst cell_rise / cell_fall over the combinational and edge arcs at (slew, load)."""
    worst = {}
    for pin in cell.sub("pin"):
        if outputs and pin.args[0] not in outputs:
            continue
        for t in pin.sub("timing"):
            tt = t.get("timing_type", "combinational")
            if "setup" in tt or "hold" in tt:
                continue
            for d in ("cell_rise", "cell_fall"):
                g = t.first(d)
                if g is not None:
                    v = libparse.lookup(g, slew, load)
                    key = (t.get("related_pin"), pin.args[0], d)
                    worst[key] = greatest((worst.get(key, -1e9), v))
    return worst


def _is_constraint(timing_type):
    return any(k in timing_type for k in CONSTRAINT_TYPES)


def _constraints(spec, lib_cell):
    """Markdown lines: every constraint of the cell's Liberty group (scalar: its value; a table: its
    range) and the definitions the Liberty header states for its kind of cell (conventions)."""
    rows, tables = [], False
    for pin in lib_cell.sub("pin"):
        for t in pin.sub("timing"):
            tt = t.get("timing_type", "")
            if not _is_constraint(tt):
                continue
            for d in ("rise_constraint", "fall_constraint"):
                g = t.first(d)
                if g is None:
                    continue
                _, _, v = libparse.table(g)
                flat = [x for r in v for x in r]
                if len(flat) == 1:
                    val = f"{flat[0]:.4f}"
                else:
                    tables = True
                    val = f"{min(flat):.4f} .. {max(flat):.4f}"
                what = (f"{pin.args[0]} {'high' if d.startswith('rise') else 'low'} pulse" if tt == "min_pulse_width"
                        else f"{pin.args[0]} vs {t.get('related_pin')}")
                rows.append(f"| {what} | {tt} {d} | {val} |")
    if not rows:
        return []
    kind = conventions.sequential(gaps=True) if spec.kind == "seq" else conventions.clocked(gaps=True)
    text = conventions.offsets(gaps=True) + [""] + kind
    return ([f"Constraints (ns{'; tables: their range over the 3 x 3 slew table' if tables else ''}):", "",
             "| pins | check | value |", "|---|---|---|"] + rows + ["", "How they are defined (as the Liberty header "
             "states it, kompa/char/conventions.py):", ""] + [f"> {x}".rstrip() for x in text] + [""])


def _fmt_ps(v):
    return f"{v * 1000:.1f}"


def _twin_row(what, ours, kit, fmt):
    """A row of the twin table: the greatest of our values ({pin or arc: value}) and of the kit's."""
    return f"| {what} | {fmt(greatest(ours.values()))} | {fmt(greatest(kit.values()))} |"


def _input_caps(cell):
    return {p.args[0]: float(p.get("capacitance")) for p in cell.sub("pin")
            if p.get("direction") == "input" and p.get("capacitance")}


def _seq_function(spec):
    s = spec.seq
    if s["type"] == "ff":
        L = [f"- D flip-flop, rising edge of `{s['clock']}`: `{s['q']}` <= "
             + (f"`{s['enable']} ? {s['data']} : {s['q']}`" if s.get("enable") else f"`{s['data']}`")]
        if s.get("clear"):
            L.append(f"- asynchronous clear: `{s['clear']}` = 0 forces `{s['q']}` = 0")
        if s.get("preset"):
            L.append(f"- asynchronous preset: `{s['preset']}` = 0 forces `{s['q']}` = 1")
        if s.get("qn"):
            L.append(f"- `{s['qn']}` = ~`{s['q']}`")
    elif s["type"] == "latch":
        L = [f"- latch: `{s['q']}` follows `{s['data']}` while `{s['enable']}` = 1, holds while 0"]
    else:
        L = [f"- integrated clock gate: `{s['enable']}` latched while `{s['clock']}` = 0; "
             f"`{s['out']}` = `{s['clock']}` & latched `{s['enable']}`"]
    return L + ["- models: lib/kompa.v (kompa/views/seqv.py); bench against the extracted cell: reports/seq.md; "
                "against the kit twin on the same bench: reports/compare_hd.md (Sequential cells)"]


def sheet(name, pic_path):
    spec = cells.get(name)
    lay = flow.layout(name)
    W = lay.meta["width"]
    area = W * tech.CELL_HEIGHT
    ours = _lib_cell(os.path.join("lib", f"kompa__{TT}.lib"), spec.full)
    L = [f"# {spec.full}", "", f"*Generated by `make datasheets` from kompa/cells, lib/kompa__{TT}.lib and the "
         "kit's sky130_fd_sc_hd Liberty/LEF (read at run time); do not edit.*", ""]
    if spec.about:
        L += [spec.about, ""]
    L += ["## Function", ""]
    if spec.outputs and spec.function and not arcs.is_dynamic(spec):
        L += [f"- `{o} = {spec.function[o]}`" + (f" while `{spec.enable[o]}`; otherwise `{o}` is high impedance "
                                                 "('z'; `three_state` in the Liberty, enable / disable arcs)"
                                                 if getattr(spec, "enable", {}).get(o) else "")
              for o in spec.outputs]
    elif arcs.is_dynamic(spec):
        L += [f"- dynamic cell; logic when evaluated: " + ", ".join(f"`{o} = {spec.function.get(o, '?')}`"
                                                                  for o in spec.outputs)]
        if spec.clock:
            L.append(f"- clock `{spec.clock}`" + (f", delayed clock `{spec.clock_delayed}`" if spec.clock_delayed else "")
                     + (f", sleep `{spec.sleep}`" if spec.sleep else "")
                     + (f"; precharge: {spec.precharge}" if spec.precharge else ""))
        L.append("- behaviour as modelled in lib/kompa.v (read off the transistors by kompa.char.clocked)")
    elif spec.kind == "seq":
        L += _seq_function(spec)
    else:
        L.append(f"- {spec.kind} cell (no logic function)")
    L += ["", "## Pins", "", "| pin | direction | use | capacitance @tt (fF) |", "|---|---|---|---|"]
    caps = _input_caps(ours) if ours else {}
    clocks = {spec.clock, spec.clock_delayed} - {""}
    if spec.kind == "seq":
        clocks = {spec.seq.get("clock") or spec.seq.get("enable")}
    for p in spec.inputs:
        c = f"{caps[p] * 1000:.2f}" if p in caps else "-"
        L.append(f"| {p} | input | {'clock' if p in clocks else ('sleep' if p == spec.sleep else 'signal')} | {c} |")
    for o in spec.outputs:
        L.append(f"| {o} | output | signal | - |")
    for p, use in (("VPWR", "power (met1 rail)"), ("VGND", "ground (met1 rail)"), ("VPB", "n-well body"),
                   ("VNB", "p-well body")):
        if p in cdl.ports(spec):
            L.append(f"| {p} | inout | {use} | - |")
    L += ["", "## Schematic netlist", "", "```", cdl.subckt(spec).rstrip(), "```", "",
          "## Area", "", f"- {lay.meta['sites']} sites of {tech.SITE_NAME} ({tech.SITE_WIDTH} x {tech.CELL_HEIGHT} um): "
          f"{W:.3f} x {tech.CELL_HEIGHT:.2f} um = {area:.3f} um2", f"- LEF class {lefview.macro_class(spec)}", "",
          "## Layout", "", f"![layout of {spec.full}](../../{pic_path})", "",
          f"(`make datasheets` renders {pic_path} with KLayout; build/ is not committed.)", ""]
    # Liberty highlights
    L += [f"## Liberty at {TT}", ""]
    if ours is None:
        L += ["Not characterized yet (`make lib`).", ""]
    else:
        slews, loads = None, None
        for pin in ours.sub("pin"):
            for t in pin.sub("timing"):
                g = t.first("cell_rise") or t.first("cell_fall")
                if g is not None:
                    slews, loads, _ = libparse.table(g)
                    break
            if slews:
                break
        if slews:
            # the 7-point index of the highlights, scaled to a shorter table (seq cells: 3 x 3)
            at = lambda ax, k: ax[min(len(ax) - 1, k * (len(ax) - 1) // 6)]
            s, l1, l2 = at(slews, SLEW_IDX), at(loads, LOAD_IDX[0]), at(loads, LOAD_IDX[1])
            L += [f"Delays (ns) at input slew {s} ns, loads {l1 * 1000:.2f} fF and {l2 * 1000:.2f} fF:", "",
                  "| arc | type | when | rise @" + f"{l1 * 1000:.1f} fF | fall @{l1 * 1000:.1f} fF | rise @{l2 * 1000:.1f} fF"
                  f" | fall @{l2 * 1000:.1f} fF | rise energy (pJ) | fall energy (pJ) |", "|---|---|---|---|---|---|---|---|---|"]
            for pin in ours.sub("pin"):
                ip = {(ip_.get("related_pin"), ip_.get("when", "")): ip_ for ip_ in pin.sub("internal_power")}
                for t in pin.sub("timing"):
                    tt = t.get("timing_type", "combinational")
                    if _is_constraint(tt):
                        continue
                    row = [f"{t.get('related_pin')} -> {pin.args[0]}", tt + (f" {t.get('timing_sense')}" if t.get("timing_sense") else ""),
                           t.get("when", "") or "-"]
                    for load in (l1, l2):
                        for d in ("cell_rise", "cell_fall"):
                            g = t.first(d)
                            row.append(f"{libparse.lookup(g, s, load):.4f}" if g is not None else "-")
                    pw = ip.get((t.get("related_pin"), t.get("when", "")))
                    for d in ("rise_power", "fall_power"):
                        g = pw.first(d) if pw is not None else None
                        row.append(f"{libparse.lookup(g, s, l1):.5f}" if g is not None else "-")
                    L.append("| " + " | ".join(row) + " |")
            L.append("")
            if spec.kind == "seq":          # the energy window the Liberty header states
                L += ["How the energies are defined (as the Liberty header states it, kompa/char/conventions.py):",
                      ""] + [f"> {x}".rstrip() for x in conventions.seq_energy(gaps=True)] + [""]
        L += _constraints(spec, ours)
        leaks = ours.sub("leakage_power")
        L += [f"Leakage: cell_leakage_power {float(ours.get('cell_leakage_power', 0)) * 1000:.3f} pW"
              + (" (mean over the states below)" if leaks else ""), ""]
        if leaks:
            L += ["| state | leakage (pW) |", "|---|---|"]
            L += [f"| `{g.get('when')}` | {float(g.get('value')) * 1000:.3f} |" for g in leaks]
            L.append("")
    # kit twin
    tw = twin(spec)
    L += ["## Nearest sky130_fd_sc_hd cell", ""]
    if not tw:
        L += ["None named (spec.kit_twin is empty).", ""]
    else:
        n, kname = tw
        lef_text = open(kit_lef()).read() if os.path.exists(kit_lef()) else ""
        size = kit_size(kname, lef_text)
        kcell = _lib_cell(kit_lib(), kname)
        label = f"{n} x {kname}" if n > 1 else kname
        L += [f"{label}, numbers from the kit's LEF and `{os.path.basename(kit_lib())}` (read at run time)."
              + (" Area and leakage are multiplied by the count; its delay is for one cell." if n > 1 else ""), "",
              f"| | {spec.full} | {label} |", "|---|---|---|"]
        karea = size[0] * size[1] * n if size else None
        L.append(f"| area (um2) | {area:.3f} | {karea:.3f} |" if karea else f"| area (um2) | {area:.3f} | - |")
        L.append(f"| height (um) | {tech.CELL_HEIGHT:.2f} | {size[1]:.2f} |" if size else "| height | | - |")
        if kcell is not None and ours is not None:
            kc = _input_caps(kcell)
            oc = _input_caps(ours)
            if oc and kc:
                L.append(_twin_row("max input capacitance (fF)", oc, kc, lambda v: f"{v * 1000:.2f}"))
            if slews:
                for load in (l1, l2):
                    ow = _worst_delay(ours, s, load)
                    kw = _worst_delay(kcell, s, load)
                    if ow and kw:
                        L.append(_twin_row(f"worst delay @{load * 1000:.1f} fF, {s} ns (ps)", ow, kw, _fmt_ps))
            L.append(f"| leakage (pW, cell_leakage_power) | {float(ours.get('cell_leakage_power', 0)) * 1000:.3f} | "
                     f"{float(kcell.get('cell_leakage_power', 0)) * 1000 * n:.3f} |")
        elif kcell is None:
            L.append("| Liberty | | not found in the kit |")
        L.append("")
    return "\n".join(L)


def write_all(names, log=print):
    from kompa.verify import pdk_root
    pdk_root()
    for k, name in enumerate(names, 1):
        spec = cells.get(name)
        pic = render(name, flow.layout(name).meta["width"])
        text = sheet(name, pic.replace(os.sep, "/"))
        write_atomic(os.path.join(DOCS, f"{name}.md"), text + "\n")
        log(f"[{k}/{len(names)}] datasheet {spec.full}: {DOCS}/{name}.md, {pic}")
    index = ["# KOMPA datasheets", "", "Generated by `make datasheets` (layout pictures in build/datasheets/).", ""]
    index += [f"- [{cells.get(n).full}]({n}.md): {cells.get(n).about}" for n in cells.names()
              if os.path.exists(os.path.join(DOCS, f"{n}.md"))]
    write_atomic(os.path.join(DOCS, "README.md"), "\n".join(index) + "\n")
