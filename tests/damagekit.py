"""The damage campaign: each damage of tests/cases/damages.toml is made on a copy under
build/damage/ (never on the sources) and every check named beside it must catch it.

    python3 tests/damagekit.py [--only NAME,...]      (make damage)

one line per (damage, check) with the check's own words, and a failure (exit 1) when a check lets its
damage through.  Test machinery: tests/signoff/test_damage.py runs the same functions."""
import argparse
import copy
import os
import re
import sys
import tomllib

if __name__ == "__main__":                          # run as a script from the project's root
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kompa import cells  # noqa: E402
from kompa.check import flow  # noqa: E402
from kompa.draw.layout import Layout, write_atomic  # noqa: E402
from kompa.errors import KompaError, report_failures  # noqa: E402

SPECS = os.path.join("tests", "cases", "damages.toml")
WORK = os.path.join("build", "damage")
CDL = os.path.join("lib", "kompa.cdl")
KINDS = ("add_rect", "remove_rect", "swap_labels", "cut", "lef_move", "lib_scale", "device_scale", "port_swap")
CHECKS = ("magic_drc", "klayout_drc", "lvs", "lvs_block", "bench", "lef", "arc")
LAYOUT_KINDS = ("add_rect", "remove_rect", "swap_labels", "cut")


def load(path=SPECS):
    try:
        data = tomllib.load(open(path, "rb"))
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise KompaError(f"damage specs {path}: {e}")
    for name, d in data.items():
        if d.get("kind") not in KINDS:
            raise KompaError(f"damage {name}: unknown kind {d.get('kind')!r} (known: {', '.join(KINDS)})")
        bad = [c for c in d.get("caught_by", []) if c not in CHECKS]
        if bad or not d.get("caught_by"):
            raise KompaError(f"damage {name}: caught_by must name checks among {', '.join(CHECKS)}")
        need = {"device_scale": ("device", "model", "prop"), "port_swap": ("pins",)}.get(d["kind"], ())
        miss = [k for k in need if k not in d]
        if miss:
            raise KompaError(f"damage {name}: a {d['kind']} damage needs {', '.join(miss)}")
        if d["kind"] == "device_scale" and d["prop"] not in ("w", "l"):
            raise KompaError(f"damage {name}: prop must be w or l, not {d['prop']!r}")
        if d["kind"] == "port_swap" and (not isinstance(d["pins"], list) or len(d["pins"]) != 2):
            raise KompaError(f"damage {name}: pins must be two port names")
        cells.get(d["cell"])
    return data


# --- damaged layouts -----------------------------------------------------------------------------
def _minus(r, w):
    """Rectangle r less the window w, as rectangles."""
    x0, y0, x1, y1 = r
    a, b, c, d = w
    if a >= x1 or c <= x0 or b >= y1 or d <= y0:
        return [r]
    out = [(x0, y0, x1, b), (x0, d, x1, y1), (x0, max(y0, b), a, min(y1, d)), (c, max(y0, b), x1, min(y1, d))]
    return [q for q in out if q[2] > q[0] + 1e-9 and q[3] > q[1] + 1e-9]


def damaged_layout(d):
    """A copy of the cell's layout with the damage d applied (layout damages only)."""
    good = flow.layout(d["cell"])
    lay = Layout(good.name)
    lay.rects = list(good.rects)
    lay.labels = list(good.labels)
    lay.meta = copy.deepcopy(good.meta)
    kind = d["kind"]
    if kind == "add_rect":
        pin = [r[1:] for r in good.rects if r[0] == d["layer"] + ".pin" and
               any(t == d["pin"] and l == d["layer"] + ".label" and r[1] <= x <= r[3] and r[2] <= y <= r[4]
                   for l, t, x, y in good.labels)]
        if not pin:
            raise KompaError(f"{d['cell']}: no {d['layer']} pin shape under the label {d['pin']}")
        x0, y0, x1, y1 = pin[0]
        cy = (y0 + y1) / 2
        right = x0 - d["gap"]
        lay.rect(d["layer"], right - d["width"], cy - d["length"] / 2, right, cy + d["length"] / 2)
    elif kind == "remove_rect":
        want = tuple(round(v, 4) for v in d["rect"])
        keep = [r for r in lay.rects if not (r[0] == d["layer"] and tuple(round(v, 4) for v in r[1:]) == want)]
        if len(keep) == len(lay.rects):
            raise KompaError(f"{d['cell']}: no {d['layer']} shape at {d['rect']}")
        lay.rects = keep
    elif kind == "swap_labels":
        a, b = d["pins"]
        swap = {a: b, b: a}
        lay.labels = [(l, swap.get(t, t), x, y) for l, t, x, y in lay.labels]
    elif kind == "cut":
        w = tuple(d["rect"])
        out = []
        for r in lay.rects:
            if r[0] in (d["layer"], d["layer"] + ".pin"):
                out += [(r[0],) + q for q in _minus(r[1:], w)]
            else:
                out.append(r)
        lay.rects = out
    else:
        raise KompaError(f"damage kind {kind} is not a layout damage")
    return lay


def _gds(name, lay):
    path = os.path.join(WORK, name, f"{lay.name}.gds")
    lay.write_gds(path)
    return path


def _context(lay):
    tap = flow.layout("tap")
    top = Layout(f"ctx_{lay.name}")
    top.place(tap, 0, 0)
    top.place(lay, tap.meta["width"], 0)
    top.place(tap, tap.meta["width"] + lay.meta["width"], 0)
    return top


# --- the checks on a damaged copy -------------------------------------------------------------------
def check_magic_drc(name, d, lay):
    """The tests' batched run (magic.drc_many, as kompa/check/flow.py drc_cells): the damaged cell's
    context and an undamaged cell's in one Magic session; caught when the damaged one has errors
    and the other none."""
    from kompa.verify import magic
    top = _context(lay)
    other = flow.context_layout("buf_2" if d["cell"] != "buf_2" else "inv_1")
    path = os.path.join(WORK, name, f"{top.name}.gds")
    top.write_gds(path, extra=[other])
    res = magic.drc_many(path, [top.name, other.name])
    errs = res[top.name]
    return bool(errs) and not res[other.name], (f"Magic drc(full): {len(errs)} errors" +
                                                (f", first {errs[0][0]}" if errs else "") +
                                                f"; {len(res[other.name])} on the undamaged {other.name} beside it")


def check_klayout_drc(name, d, lay):
    """The sign-off's batched run (kompa/signoff/layout.py klayout_batch): the damaged cell's context
    beside an undamaged cell's; caught when the errors come back to the damaged cell and none to the
    other."""
    from kompa.signoff import layout as L
    other = "buf_2" if d["cell"] != "buf_2" else "inv_1"
    res = L.klayout_batch({"damaged": _context(lay), other: flow.context_layout(other)},
                          name=f"damage_{name}", report=os.path.join(WORK, name, "klayout.lyrdb"))
    errs = res["damaged"]
    cats = sorted({c for c, _ in errs})
    return bool(errs) and not res[other], (f"KLayout sky130A_mr.drc: {len(errs)} errors" +
                                           (f" ({', '.join(cats)})" if errs else "") +
                                           f"; {len(res[other])} on the undamaged {other} beside it")


def check_lvs(name, d, lay):
    """Layout damages: LVS of the damaged layout against the cell's subckt.  device_scale: see
    check_device_scale."""
    from kompa.draw import cdl
    from kompa.verify import magic, netgen
    if d["kind"] == "device_scale":
        return check_device_scale(name, d)
    if d["kind"] not in LAYOUT_KINDS:
        raise KompaError(f"damage {name}: the lvs check takes a layout damage or device_scale, not {d['kind']}")
    spec = cells.get(d["cell"])
    ext = magic.extract(_gds(name, lay), spec.full, os.path.join(WORK, name, "lvs.spice"))
    ref = os.path.join(WORK, name, "ref.spice")
    write_atomic(ref, cdl.subckt(spec))
    ok, summary = netgen.lvs(ext, spec.full, ref, spec.full, os.path.join(WORK, name, "lvs.out"))
    return not ok, f"netgen: {summary}"


def check_bench(name, d, lay):
    from kompa.verify import magic
    spec = cells.get(d["cell"])
    pex = magic.extract(_gds(name, lay), spec.full, os.path.join(WORK, name, "pex.spice"), pex=True)
    if spec.kind == "clocked":
        from kompa.bench import dynamic
        r = dynamic.function_one(spec.name, dut=dynamic.Dut(spec, pex), quick=True)
        return not r["pass"], f"dynamic function bench: {r['summary']}" + (f", first: {r['fails'][0]}" if r["fails"] else "")
    from kompa.signoff import sim
    r = sim.vectors_one(spec.name, "tt_025C_1v80", pex=pex, save=False)
    first = f", first: {r['fails'][0]}" if r["fails"] else ""
    return r["passed"] < r["total"], f"extracted bench vs Verilog model: {r['passed']}/{r['total']} vectors{first}"


def damaged_lef(name, d):
    lef = open(os.path.join("lib", "kompa.lef")).read()
    full = cells.get(d["cell"]).full
    m = re.search(rf"^MACRO {full}$.*?^END {full}$", lef, re.M | re.S)
    block = m.group(0)
    pm = re.search(rf"^  PIN {d['pin']}$.*?^  END {d['pin']}$", block, re.M | re.S)

    def move(r):
        v = [float(x) for x in r.group(1).split()]
        return f"RECT {v[0] + d['dx']:.3f} {v[1]:.3f} {v[2] + d['dx']:.3f} {v[3]:.3f} ;"
    pin = re.sub(r"RECT ([-\d. ]+) ;", move, pm.group(0))
    text = lef.replace(block, block.replace(pm.group(0), pin))
    path = os.path.join(WORK, name, "kompa.lef")
    write_atomic(path, text)
    return path


def check_lef(name, d, lay=None):
    from kompa.signoff import layout
    path = damaged_lef(name, d)
    fails = layout.lef_check(path, [d["cell"]])
    return bool(fails), "LEF against layout: " + (fails[0] if fails else "no failure")


def damaged_lib(name, d):
    from kompa.char import characterize
    from kompa.signoff import sim
    src = characterize.lib_path("tt_025C_1v80")
    text = open(src).read()
    spec = cells.get(d["cell"])
    t, kind, out = sim.first_arc(spec, src)
    # the cell's text, its output pin, the first timing group with that related pin: scale its table
    m = re.search(rf'cell \("{spec.full}"\)', text)
    start = m.start()
    rel = t.get("related_pin")
    tm = re.compile(rf'timing \(\) \{{\s*related_pin : "{rel}"\s*;.*?{kind} \([^)]*\) \{{.*?values\s*\((.*?)\)\s*;', re.S).search(text, start)
    if not tm:
        raise KompaError(f"{src}: no {kind} table of {spec.full} {rel} to damage")

    new = re.sub(r"[-+]?\d+\.?\d*(?:[eE][-+]?\d+)?", lambda x: f"{float(x.group(0)) * d['factor']:.6g}", tm.group(1))
    text = text[:tm.start(1)] + new + text[tm.end(1):]
    path = os.path.join(WORK, name, os.path.basename(src))
    write_atomic(path, text)
    return path


def check_arc(name, d, lay=None):
    """The Liberty check (kompa/signoff/libcheck.py) of the damaged cell on the damaged tt copy: caught
    when a failing line names the damaged table (cell, output pin, entry, related pin)."""
    from kompa.char import characterize
    from kompa.signoff import libcheck, sim
    spec = cells.get(d["cell"])
    t, kind, out = sim.first_arc(spec, characterize.lib_path("tt_025C_1v80"))
    path = damaged_lib(name, d)
    fails, _ = libcheck.check_lib(path, "tt_025C_1v80", names=[d["cell"]], progress=None)
    mark = f"{spec.full} pin {out} {kind} (related {t.get('related_pin')},"
    hit = [f for f in fails if mark in f]
    return bool(hit), "Liberty check: " + (hit[0] if hit else f"no failing line names {mark}")


# --- netlist damages: copies of lib/kompa.cdl against the cell's own layout ----------------------------
STEP = 0.001          # how far past (and inside) the kit's tolerance a device_scale damage goes


def setup_path():
    from kompa.verify import pdk_file
    return pdk_file("libs.tech", "netgen", "{pdk}_setup.tcl")


def netgen_tolerance(model, prop, setup=None):
    """The relative tolerance that the kit's netgen setup gives property prop (w or l) of the device
    model: the `property "-circuit1/2 $dev" tolerance {w t} {l t}` lines of the block (`set devices {}`,
    its `lappend devices` lines and its `foreach dev` loop) whose device list names the model.  A setup
    without that line, a value that is not a number in (0, 1), or two circuits with different values
    is one KompaError line."""
    path = setup or setup_path()
    try:
        text = open(path).read()
    except OSError as e:
        raise KompaError(f"netgen setup {path}: {e}")
    found = []
    for block in re.split(r"^\s*set devices \{\}\s*$", text, flags=re.M)[1:]:
        devs = [w for ln in re.findall(r"^\s*lappend devices (.+)$", block, re.M) for w in ln.split()]
        if model not in devs:
            continue
        for ln in re.findall(r'^\s*property\s+"-circuit[12] \$dev"\s+tolerance\s+(.+)$', block, re.M):
            found += [v for k, v in re.findall(r"\{\s*(\w+)\s+([^\s{}]+)\s*\}", ln) if k == prop]
    if not found:
        raise KompaError(f"netgen setup {path}: no tolerance of {prop} for {model}")
    try:
        vals = sorted({float(v) for v in found})
    except ValueError:
        raise KompaError(f"netgen setup {path}: the tolerance of {prop} for {model} is not a number: {found}")
    if len(vals) != 1 or not 0 < vals[0] < 1:
        raise KompaError(f"netgen setup {path}: the tolerance of {prop} for {model} is not one value in (0, 1): {found}")
    return vals[0]


def scale_steps(t):
    """(label, factor, must match) of a device_scale damage: just past the tolerance t on each side
    (netgen must report a property error) and just inside it on each side (it must match)."""
    return [("past, up", 1 + t + STEP, False), ("past, down", 1 - t - STEP, False),
            ("inside, up", 1 + t - STEP, True), ("inside, down", 1 - t + STEP, True)]


def subckt_span(text, full):
    """(start, end) of the subckt full (.subckt line to its .ends line) in a netlist's text."""
    m = re.search(rf"^\.subckt {re.escape(full)} .*?^\.ends\b[^\n]*\n?", text, re.M | re.S)
    if not m:
        raise KompaError(f"no .subckt {full} in the netlist")
    return m.start(), m.end()


def subckt_ports(text, full):
    m = re.search(rf"^\.subckt {re.escape(full)} (.*)$", text, re.M)
    if not m:
        raise KompaError(f"no .subckt {full} in the netlist")
    return m.group(1).split()


def _device(block, dev):
    """(line, terminals d g s b, model, {w, l}) of the device line dev in a subckt's text."""
    m = re.search(rf"^{re.escape(dev)} (\S+) (\S+) (\S+) (\S+) (\S+) (.*)$", block, re.M)
    if not m:
        raise KompaError(f"no device {dev} in the subckt")
    props = dict(re.findall(r"(\w+)=(\S+)", m.group(6)))
    return m.group(0), m.group(1, 2, 3, 4), m.group(5), props


def scaled_cdl(name, d, factor, tag):
    """A copy of lib/kompa.cdl with property d["prop"] of device d["device"] of the cell times factor,
    under build/damage/<name>/<tag>/; returns (path, the new value)."""
    text = open(CDL).read()
    spec = cells.get(d["cell"])
    a, b = subckt_span(text, spec.full)
    block = text[a:b]
    line, (dn, g, sn, _), model, props = _device(block, d["device"])
    if model != d["model"]:
        raise KompaError(f"damage {name}: {d['device']} of {spec.full} is a {model}, not {d['model']}")
    # netgen adds the widths of devices in parallel (the kit's setup): one device of a parallel pair
    # would move their sum by less than its own change
    for other in re.findall(r"^(X\S+) ", block, re.M):
        if other != d["device"]:
            _, (d2, g2, s2, _), m2, _ = _device(block, other)
            if m2 == model and g2 == g and {d2, s2} == {dn, sn}:
                raise KompaError(f"damage {name}: {d['device']} is in parallel with {other}: netgen adds their widths")
    old = float(props[d["prop"]])
    new = old * factor
    new_line = re.sub(rf"\b{d['prop']}=\S+", f"{d['prop']}={new:.7g}", line)
    path = os.path.join(WORK, name, tag, "kompa.cdl")
    write_atomic(path, text[:a] + block.replace(line, new_line) + text[b:])
    return path, float(f"{new:.7g}")


_EXTRACTED = {}


def extracted(cell, name):
    """The cell's LVS netlist (Magic) of its current layout, under build/damage/<name>/ (once a run)."""
    from kompa.verify import magic
    if (cell, name) not in _EXTRACTED:
        spec = cells.get(cell)
        _EXTRACTED[(cell, name)] = magic.extract(flow.cell_gds(cell), spec.full, os.path.join(WORK, name, "lvs.spice"))
    return _EXTRACTED[(cell, name)]


PROP_ERROR = re.compile(r"^(\S+?):(\S+) vs\. (\S+?):(\S+):\s*\n\s*(\w+) circuit1: (\S+)\s+circuit2: (\S+)\s+"
                        r"\(delta=([\d.]+)%, cutoff=([\d.]+)%\)", re.M)


def property_errors(text):
    """netgen's property error listing: [(model, device of circuit 2, property, value 1, value 2,
    delta %, cutoff %)]; the device as netgen names it (an X instance without its X)."""
    return [(m[2], m[3], m[4], float(m[5]), float(m[6]), float(m[7]), float(m[8])) for m in PROP_ERROR.findall(text)]


def netgen_name(dev):
    return dev[1:] if dev[:1] in ("X", "x") else dev


def device_scale_step(name, d, label, factor):
    """LVS of the cell's layout against the copy with one device scaled by factor: (ok, line, the
    property errors, the value written)."""
    from kompa.verify import netgen
    spec = cells.get(d["cell"])
    tag = f"x{factor:.4f}"
    ref, value = scaled_cdl(name, d, factor, tag)
    report = os.path.join(WORK, name, tag, "lvs.out")
    ok, summary = netgen.lvs(extracted(d["cell"], name), spec.full, ref, spec.full, report)
    errs = property_errors(open(report).read())
    return ok, summary, errs, value


def step_verdict(d, must_match, ok, summary, errs, value):
    """(right, words): a step inside the tolerance must match; one past it must give exactly one
    property error, on the scaled device, its property, the reference at the value written, with the
    circuits matching otherwise."""
    if must_match:
        return ok, f"{summary}" + ("" if ok else " (expected a match)")
    dev = netgen_name(d["device"])
    hit = [e for e in errs if e[0] == d["model"] and e[1] == dev and e[2] == d["prop"] and abs(e[4] - value) < 1e-9]
    right = (not ok and summary.startswith("Final result: Circuits match uniquely") and "(property errors)" in summary
             and len(errs) == 1 and len(hit) == 1)
    words = (f"property error {hit[0][0]}:{hit[0][1]} {hit[0][2]} circuit1 {hit[0][3]:g} circuit2 {hit[0][4]:g} "
             f"(delta {hit[0][5]:g} %, cutoff {hit[0][6]:g} %)" if hit else f"{summary}, property errors {errs}")
    return right, words


def check_device_scale(name, d):
    """One device's W or L in a copy of lib/kompa.cdl scaled just past the tolerance of the kit's netgen
    setup (read now) on each side, and just inside it: caught when both steps past give a property
    error naming the device and both steps inside match."""
    t = netgen_tolerance(d["model"], d["prop"])
    caught, words = True, []
    for label, factor, must_match in scale_steps(t):
        right, w = step_verdict(d, must_match, *device_scale_step(name, d, label, factor))
        caught &= right
        words.append(f"x{factor:.3f} ({label}): {w}")
    return caught, f"netgen, {d['prop']} tolerance {t:g} of {d['model']} (the kit's setup): " + "; ".join(words)


def swapped_cdl(name, d, swap=True):
    """A copy of lib/kompa.cdl with the two pins d["pins"] swapped in the cell's .subckt line (swap=False:
    the copy unchanged), under build/damage/<name>/; returns its path."""
    text = open(CDL).read()
    full = cells.get(d["cell"]).full
    ports = subckt_ports(text, full)
    a, b = d["pins"]
    if a not in ports or b not in ports or a == b:
        raise KompaError(f"damage {name}: {a} and {b} are not two ports of {full}")
    if swap:
        new = [{a: b, b: a}.get(p, p) for p in ports]
        text = text.replace(f".subckt {full} {' '.join(ports)}\n", f".subckt {full} {' '.join(new)}\n", 1)
    path = os.path.join(WORK, name, "swapped" if swap else "unswapped", "kompa.cdl")
    write_atomic(path, text)
    return path


PIN_BOX = 0.17        # the block's pin shapes: one li1 / met1 / well square on each of the cell's labels


def block_layout(cell):
    """A block of one instance of the cell, its pins brought to the block's top: a square pin shape
    and label over each of the cell's labels (the nets reach the instance through the overlap)."""
    lay = flow.layout(cell)
    top = Layout(f"blk_{lay.name}")
    top.place(lay, 0, 0)
    for layer, text, x, y in lay.labels:
        h = PIN_BOX / 2
        top.pin(layer.split(".")[0], text, x - h, y - h, x + h, y + h)
    return top


def block_reference(name, cell, cdl_path, tag):
    """The block's reference netlist: the subckts of the CDL copy and a top that instantiates the cell
    by position, in the port order of lib/kompa.cdl's .subckt line (as Yosys's write_spice does from
    the cell's module: tests/views/test_port_order.py checks that both orders are one)."""
    full = cells.get(cell).full
    ports = subckt_ports(open(CDL).read(), full)
    text = open(cdl_path).read() + f"\n.subckt blk_{full} {' '.join(ports)}\nX1 {' '.join(ports)} {full}\n.ends\n"
    path = os.path.join(WORK, name, tag, "block.ref.spice")
    write_atomic(path, text)
    return path


def block_lvs(name, d, swap):
    """LVS of the block (block_layout) against its reference made with the swapped (or unswapped) copy
    of lib/kompa.cdl: (ok, summary, the pins netgen marks as mismatched at the block's top)."""
    from kompa.verify import magic, netgen
    top = block_layout(d["cell"])
    gds = os.path.join(WORK, name, f"{top.name}.gds")
    top.write_gds(gds)
    ext = magic.extract(gds, top.name, os.path.join(WORK, name, f"{top.name}.spice"))
    tag = "swapped" if swap else "unswapped"
    ref = block_reference(name, d["cell"], swapped_cdl(name, d, swap), tag)
    report = os.path.join(WORK, name, tag, "block.lvs.out")
    ok, summary = netgen.lvs(ext, top.name, ref, top.name, report)
    text = open(report).read()
    mism = sorted({p for pair in re.findall(r"^(\S+)\s*\|(\S+) \*\*Mismatch\*\*", text, re.M) for p in pair})
    return ok, summary, mism


def check_lvs_block(name, d, lay=None):
    """Two ports swapped in the cell's .subckt line of a copy of lib/kompa.cdl, seen where the port order
    is used: a block whose reference instantiates the cell by position.  Caught when the swapped copy
    fails with both pins mismatched at the block's top and the unswapped copy matches."""
    if d["kind"] != "port_swap":
        raise KompaError(f"damage {name}: the lvs_block check takes a port_swap damage, not {d['kind']}")
    ok_good, sum_good, _ = block_lvs(name, d, swap=False)
    ok_bad, sum_bad, mism = block_lvs(name, d, swap=True)
    caught = ok_good and not ok_bad and mism == sorted(d["pins"])
    return caught, (f"netgen on the block: {sum_bad}, pins marked **Mismatch**: {', '.join(mism) or 'none'}; "
                    f"with the unswapped copy: {sum_good}")


def lone_cell_lvs_with_swap(name, d):
    """The cell's own compare against the swapped copy (netgen matches a lone cell's pins by name)."""
    from kompa.verify import netgen
    spec = cells.get(d["cell"])
    return netgen.lvs(extracted(d["cell"], name), spec.full, swapped_cdl(name, d), spec.full,
                      os.path.join(WORK, name, "swapped", "cell.lvs.out"))


RUN = {"magic_drc": check_magic_drc, "klayout_drc": check_klayout_drc, "lvs": check_lvs, "lvs_block": check_lvs_block,
       "bench": check_bench, "lef": check_lef, "arc": check_arc}


def run_one(name, d, log=print):
    """[(check, caught, line)] for one damage."""
    lay = damaged_layout(d) if d["kind"] in LAYOUT_KINDS else None
    out = []
    for c in d["caught_by"]:
        caught, line = RUN[c](name, d, lay)
        log(f"damage {name}: {c}: {'CAUGHT' if caught else 'MISSED'}: {line}")
        out.append((c, caught, line))
    return out


def main(argv=None):
    from kompa.verify import run_main
    ap = argparse.ArgumentParser(prog="tests/damagekit.py", description="the damage campaign of tests/cases/damages.toml")
    ap.add_argument("--only", default="", help="damage names, comma separated")
    args = ap.parse_args(argv)

    def body():
        specs = load()
        only = args.only.replace(",", " ").split()
        unknown = [n for n in only if n not in specs]
        if unknown:
            raise KompaError(f"unknown damage(s) {', '.join(unknown)} (known: {', '.join(specs)})")
        names = [n for n in specs if not only or n in only]
        results = {}
        for k, n in enumerate(names, 1):
            print(f"[{k}/{len(names)}] damage {n}: {specs[n]['about']}", flush=True)
            results[n] = run_one(n, specs[n])
        missed = sorted(f"{n} not caught by {c}" for n, rs in results.items() for c, caught, _ in rs if not caught)
        return report_failures("damagekit", [f"damage {m}" for m in missed])
    return run_main("damagekit", body)


if __name__ == "__main__":
    sys.exit(main())
