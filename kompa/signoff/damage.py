"""The damage campaign: each damage of tests/cases/damages.toml is made on a copy under
build/damage/ (never on the sources) and every check named beside it must catch it.

python -m kompa.signoff damage [--only NAME]: one line per (damage, check) with the check's
own words, and a failure when a check lets its damage through."""
import copy
import os
import re
import tomllib

from kompa import cells
from kompa.check import flow
from kompa.draw.layout import Layout, write_atomic
from kompa.errors import KompaError

SPECS = os.path.join("tests", "cases", "damages.toml")
WORK = os.path.join("build", "damage")
KINDS = ("add_rect", "remove_rect", "swap_labels", "cut", "lef_move", "lib_scale")
CHECKS = ("magic_drc", "klayout_drc", "lvs", "bench", "lef", "arc")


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
    from kompa.draw import cdl
    from kompa.verify import magic, netgen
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


RUN = {"magic_drc": check_magic_drc, "klayout_drc": check_klayout_drc, "lvs": check_lvs, "bench": check_bench,
       "lef": check_lef, "arc": check_arc}


def run_one(name, d, log=print):
    """[(check, caught, line)] for one damage."""
    lay = damaged_layout(d) if d["kind"] not in ("lef_move", "lib_scale") else None
    out = []
    for c in d["caught_by"]:
        caught, line = RUN[c](name, d, lay)
        log(f"damage {name}: {c}: {'CAUGHT' if caught else 'MISSED'}: {line}")
        out.append((c, caught, line))
    return out
