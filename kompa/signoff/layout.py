"""Sign-off checks beyond the per-cell flow (kompa/check/flow.py) on top of the layers below:

- the kit's KLayout deck on each cell between taps and on the abutment array;
- the abutment array itself: every cell in rows with taps, alternate rows flipped, R0 and MY;
- the LEF against the layout (every LEF pin rectangle lies on a layout shape of the pin's net
  and layer);
- the layers of each cell XORed against every sky130_fd_sc_hd cell of the same width.

Every function picks up the cells kompa.cells.names() returns.  The benches that simulate
(extracted netlist against the Verilog model, ties, decap, one arc per cell) are in
kompa/signoff/sim.py."""
import os
import re

from kompa import cells, tech
from kompa.check import flow
from kompa.draw.layout import Layout
from kompa.errors import KompaError
from kompa.verify.worst import least

BUILD = os.path.join("build", "signoff")
ROW_SITES = 60                 # sites per row of the array (whole tap-grid periods, taps included)
XOR_LAYERS = ("diff", "poly", "li1", "met1")


def log(msg):
    print(msg, flush=True)


# --- KLayout deck ---------------------------------------------------------------------------
def klayout_one(name):
    """The kit's KLayout deck on the cell between two tap cells; returns [(category, where)]."""
    from kompa.verify import klayout
    top = flow.context_layout(name)
    path = os.path.join(BUILD, "drc", f"{top.name}.gds")
    top.write_gds(path)
    errs = klayout.drc(path, top.name, report=os.path.join(BUILD, "drc", f"{top.name}.lyrdb"))
    flow.save_result("klayout", name, {"errors": len(errs), "list": [f"{c}: {w}" for c, w in errs[:50]]})
    return errs


# The deck's start-up and rule compilation (about 3-4 CPU s) dwarf its work on one small cell, so
# many contexts go through one run: each context (the cell between two taps, as klayout_one builds
# it) at (0, k * pitch), KL_GAP apart.  KL_GAP is three times the deck's largest rule distance
# (dnwell.2, 6.3 um; on our layers nwell.2a, 1.27 um), so no rule sees two contexts at once and
# every context meets the same checks as in a run of its own; every error is given back to the
# context it lies in (tests/signoff/test_signoff.py compares a damaged cell's batch errors with
# its run alone).
KL_GAP = 20.0


def _cells_under(lay, out=None):
    out = set() if out is None else out
    out.add(lay.name)
    for child, *_ in lay.refs:
        _cells_under(child, out)
    return out


def klayout_batch(contexts, name="kompa_klbatch", report=None):
    """The kit's deck (FEOL, BEOL, off-grid) once on a layout holding every context Layout of
    contexts ({key: Layout}).  An error the deck reports in a placed cell counts for every context
    holding that cell (as in their own runs); one in the top cell for the context at its place; one
    it cannot place (none should occur) for every context.  Returns {key: [(category, where)]}."""
    from kompa.verify import klayout
    keys = list(contexts)
    pitch = tech.snap(tech.CELL_HEIGHT + KL_GAP)
    top = Layout(name)
    for k, key in enumerate(keys):
        top.place(contexts[key], 0, k * pitch)
    path = os.path.join(BUILD, "drc", f"{name}.gds")
    top.write_gds(path)
    text = klayout.drc_report(path, name, report=report or os.path.join(BUILD, "drc", f"{name}.lyrdb"))
    under = {key: _cells_under(contexts[key]) for key in keys}
    out = {key: [] for key in keys}
    for cat, cell, val in klayout.items(text, cell=True):
        where = f"{val[:120]} in {cell}"
        if cell == name:
            m = re.search(r"\(\s*([-\d.eE+]+)\s*,\s*([-\d.eE+]+)", val)
            hit = [keys[min(len(keys) - 1, max(0, int(round(float(m.group(2)) / pitch))))]] if m else keys
        else:
            base = re.sub(r"\$\d+$", "", cell)
            hit = [key for key in keys if cell in under[key] or base in under[key]] or keys
        for key in hit:
            out[key].append((cat, where))
    return out


def klayout_cells(names, name="kompa_klbatch"):
    """klayout_batch of the cells' contexts (each cell between two taps, as klayout_one builds
    them) in one run; {cell: [(category, where)]}, each cell's result saved as klayout_one saves it."""
    res = klayout_batch({n: flow.context_layout(n) for n in names}, name=name)
    for n, errs in res.items():
        flow.save_result("klayout", n, {"errors": len(errs), "list": [f"{c}: {w}" for c, w in errs[:50]]})
    return res


# --- the abutment array -----------------------------------------------------------------------
def array_layout(names=None, row_sites=ROW_SITES):
    """Every cell in rows on a tap grid: a tap column every P sites in every row (P =
    tech.TAP_PITCH_SITES, or the widest cell plus a tap when that is wider), as OpenROAD's tapcell
    places them; a cell that does not fit before the next tap column is preceded by fill cells
    up to it.  The cells once in R0 and once mirrored (MY); every other row flipped (MX) so
    that neighbouring rows share a rail.  Returns (layout, rows) with rows [(y0, y1, 'cells')]
    for naming where an error is."""
    names = [n for n in (names or cells.names()) if cells.get(n).kind != "tap"]
    tap = flow.layout("tap")
    fills = sorted((flow.layout(n) for n in cells.names() if cells.get(n).kind == "fill"),
                   key=lambda l: -l.meta["sites"])
    if not any(f.meta["sites"] == 1 for f in fills):
        raise KompaError("the array needs a one-site fill cell")
    sites = {n: flow.layout(n).meta["sites"] for n in names}
    ts = tap.meta["sites"]
    P = max(tech.TAP_PITCH_SITES, max(sites.values()) + ts)
    per_row = max(1, row_sites // P) * P
    site_w = tech.SITE_WIDTH
    top = Layout("kompa_array")
    H = tech.CELL_HEIGHT
    rows = []
    items = [(n, False) for n in names] + [(n, True) for n in names]
    k = 0
    while items:
        flip = k % 2 == 1
        base = k * H + (H if flip else 0)
        here = []
        col = 0                                    # sites used in the row

        def put(lay, my=False):
            nonlocal col
            top.place(lay, col * site_w + (lay.meta["width"] if my else 0), base, mirror_x=flip, mirror_y=my)
            col += lay.meta["sites"]

        def fill_to(target):
            while col < target:
                put(next(f for f in fills if f.meta["sites"] <= target - col))
        while True:
            if col % P == 0:
                put(tap)
            nxt = items[0] if items else None
            room = P - col % P
            if nxt and sites[nxt[0]] <= room and (col + sites[nxt[0]] <= per_row or not here):
                put(flow.layout(nxt[0]), nxt[1])
                here.append(nxt)
                items.pop(0)
                continue
            if nxt and col + room < per_row and sites[nxt[0]] <= P - ts:
                fill_to(col + room)                # to the next tap column, then go on
                continue
            fill_to(max(per_row, col + room))
            put(tap)                               # the row-end tap
            break
        rows.append((k * H, (k + 1) * H, " ".join(("MY " if my else "") + n for n, my in here)
                     + (" (row flipped)" if flip else "")))
        k += 1
    return top, rows


def array_dir(check):
    """The run folder of one check of the array (build/signoff/array/<check>/): the Magic and the
    KLayout checks run as parallel jobs (tests/signoff), each on files of its own."""
    return os.path.join(BUILD, "array", check)


def array_gds(check):
    """(GDS path, top cell, rows): the array written into check's own run folder."""
    top, rows = array_layout()
    path = os.path.join(array_dir(check), f"{top.name}.gds")
    top.write_gds(path)
    return path, top.name, rows


def locate(rows, y):
    hit = [r[2] for r in rows if r[0] - 0.4 <= y <= r[1] + 0.4]
    return " / ".join(hit) or "?"


def array_magic():
    from kompa.verify import magic
    path, top, rows = array_gds("magic")
    errs = magic.drc(path, top)
    return [f"{w} at ({b}) in row {locate(rows, float(b.split()[1]))}" for w, b in errs], len(rows)


def array_klayout():
    from kompa.verify import klayout
    path, top, rows = array_gds("klayout")
    errs = klayout.drc(path, top, report=os.path.join(array_dir("klayout"), f"{top}.lyrdb"))
    return [f"{c}: {w}" for c, w in errs], len(rows)


# --- LEF against the layout -------------------------------------------------------------------
def read_lef(text):
    """{macro: {pin: [(layer, (x0, y0, x1, y1))]}} of a LEF text (PORT shapes only)."""
    out = {}
    macro = pin = layer = None
    in_port = False
    for raw in text.splitlines():
        t = raw.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = t[1]
            out[macro] = {}
        elif t[0] == "PIN" and macro:
            pin = t[1]
            out[macro][pin] = []
        elif t[0] == "PORT":
            in_port = True
        elif t[0] == "END":
            if in_port and len(t) == 1:
                in_port = False
            elif len(t) > 1 and t[1] == pin:
                pin = None
            elif len(t) > 1 and t[1] == macro:
                macro = None
        elif in_port and t[0] == "LAYER":
            layer = t[1]
        elif in_port and t[0] == "RECT" and pin:
            out[macro][pin].append((layer, tuple(float(v) for v in t[1:5])))
    return out


ROUTING = ("li1", "met1", "met2", "met3")
CUTS = {("li1", "met1"): "mcon", ("met1", "met2"): "via", ("met2", "met3"): "via2"}


def _touch(a, b):
    return a[0] <= b[2] + 1e-9 and b[0] <= a[2] + 1e-9 and a[1] <= b[3] + 1e-9 and b[1] <= a[3] + 1e-9


def _inside(p, r):
    return r[0] - 1e-9 <= p[0] <= r[2] + 1e-9 and r[1] - 1e-9 <= p[1] <= r[3] + 1e-9


def nets(lay):
    """{label text: {layer: [rect]}} of a flat layout: the conductors under each label, joined
    through touching shapes of a layer and through contacts between layers."""
    shapes = [(l.split(".")[0], tuple(r)) for l, *r in lay.rects
              if l.split(".")[0] in ROUTING and not l.endswith(".label")]
    cuts = [(c, tuple(r)) for l, *r in lay.rects for c in (l,) if c in CUTS.values()]
    nodes = shapes + cuts
    below = {cut: pair for pair, cut in CUTS.items()}
    near = [[] for _ in nodes]                 # a sweep over x: the shapes each shape joins
    active = []
    for i in sorted(range(len(nodes)), key=lambda i: nodes[i][1][0]):
        li, ri = nodes[i]
        active = [j for j in active if nodes[j][1][2] >= ri[0] - 1e-9]
        for j in active:
            lj, rj = nodes[j]
            if _touch(ri, rj) and (lj == li or li in below.get(lj, ()) or lj in below.get(li, ())):
                near[i].append(j)
                near[j].append(i)
        active.append(i)
    comp = [None] * len(nodes)                 # connected components, breadth first
    for s0 in range(len(nodes)):
        if comp[s0] is None:
            comp[s0] = s0
            todo = [s0]
            while todo:
                for j in near[todo.pop()]:
                    if comp[j] is None:
                        comp[j] = s0
                        todo.append(j)
    out = {}
    for ll, text, x, y in lay.labels:
        roots = {comp[i] for i, (l, r) in enumerate(shapes) if ll.split(".")[0] == l and _inside((x, y), r)}
        for i, (l, r) in enumerate(shapes):
            if comp[i] in roots:
                out.setdefault(text, {}).setdefault(l, []).append(r)
    return out


def _uncovered(rect, rects):
    """Area (um2) of rect not covered by the union of rects."""
    import gdstk
    a = gdstk.rectangle(rect[:2], rect[2:])
    if not rects:
        return a.area()
    rest = gdstk.boolean([a], [gdstk.rectangle(r[:2], r[2:]) for r in rects], "not", precision=1e-4)
    return sum(p.area() for p in rest)


def lef_against_layout(lef_text, layouts):
    """Every LEF pin rectangle on a routing layer lies on layout shapes of the same net and
    layer; an nwell rectangle lies on the layout's n-well, a pwell rectangle inside the cell
    and off the n-well.  layouts: {macro name: flat Layout}.  Returns a list of failures."""
    lef = read_lef(lef_text)
    fails = []
    conductors = {}
    for macro, lay in layouts.items():
        if macro not in lef:
            fails.append(f"{macro}: no MACRO in the LEF")
            continue
        W = lay.meta["width"]
        nwell = lay.layer_rects("nwell")
        for pin, shapes in lef[macro].items():
            for layer, r in shapes:
                if layer in ROUTING:
                    net = conductors.setdefault(macro, nets(lay)).get(pin, {})
                    left = _uncovered(r, net.get(layer, []))
                elif layer == "nwell":
                    left = _uncovered(r, nwell)
                elif layer == "pwell":
                    box = (0.0, 0.0, W, tech.CELL_HEIGHT)
                    left = _uncovered(r, [box]) + (_uncovered(r, []) - _uncovered(r, nwell) if nwell else 0.0)
                else:
                    fails.append(f"{macro} pin {pin}: LEF layer {layer} not checked by this test")
                    continue
                if left > 1e-6:
                    fails.append(f"{macro} pin {pin}: LEF {layer} RECT {' '.join(f'{v:.3f}' for v in r)} "
                                 f"is off the layout's {pin} shapes by {left:.4f} um2")
    return fails


def lef_check(lef_path=os.path.join("lib", "kompa.lef"), names=None):
    layouts = {cells.get(n).full: flow.layout(n) for n in (names or cells.names())}
    return lef_against_layout(open(lef_path).read(), layouts)


# --- XOR against the kit's cells --------------------------------------------------------------
def kit_widths():
    """{kit cell: width um} from the kit's LEF (read at run time)."""
    from kompa.views import datasheet
    text = open(datasheet.kit_lef()).read()
    return {m: float(w) for m, w in re.findall(r"^MACRO (\S+)\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY", text, re.M | re.S)}


def xor_kit(names=None):
    """For each of our cells: the XOR area of diff, poly, li1, met1 against every kit cell of
    the same width.  Returns {cell: (smallest area um2, kit cell, per layer, count compared)}."""
    from kompa.verify import klayout, pdk_file
    kit_gds = pdk_file("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")
    if not os.path.exists(kit_gds):
        raise KompaError(f"kit GDS not found: {kit_gds}")
    widths = kit_widths()
    pairs = {}
    for n in names or cells.names():
        lay = flow.layout(n)
        w = lay.meta["width"]
        same = sorted(k for k, kw in widths.items() if abs(kw - w) < 1e-3)
        path = flow.cell_gds(n)         # the cell's GDS as every other job has it (one writer per file)
        pairs[path] = (cells.get(n).full, same)
    res = klayout.xor(pairs, kit_gds, {l: tech.LAYERS[l] for l in XOR_LAYERS})
    return closest_kit_cells({c: res.get(c) for c, _ in pairs.values()}, kit_gds)


def closest_kit_cells(res, kit_gds):
    """{cell: (smallest XOR area um2, kit cell, per layer, count compared)} of klayout.xor's rows
    ({cell: [(kit cell, area or None, {layer: area})]}).  A cell with no kit cell of its width, one
    that KLayout gave no rows for, or a kit cell of its width that the kit's GDS does not hold fails
    with one line naming them: a comparison that could not run is never a pass."""
    out, bad = {}, []
    for cell, rows in res.items():
        if not rows:
            bad.append(f"{cell}: no kit cell of its width compared")
            continue
        lost = [r[0] for r in rows if r[1] is None]
        if lost:
            bad.append(f"{cell}: {', '.join(lost)} not in {kit_gds}")
            continue
        best = least(rows, key=lambda r: r[1], what=f"XOR areas of {cell}")
        out[cell] = (best[1], best[0], best[2], len(rows))
    if bad:
        raise KompaError(f"XOR against the kit's cells: {'; '.join(bad)}")
    return out
