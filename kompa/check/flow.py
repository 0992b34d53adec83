"""The per-cell flow: layout, GDS, CDL, Magic DRC between taps, LVS, extraction, abutment, report.

Each step works per cell, writes its result under build/results/<step>/ and fails naming the
cell and the rule or mismatch.  The command line is kompa/cli.py (python -m kompa <step>);
the extracted-netlist vector bench is kompa/bench/cellsim.py."""
import json
import os
import threading
from concurrent.futures import ThreadPoolExecutor

from kompa import cells, tech
from kompa.errors import KompaError
from kompa.draw.layout import Layout, write_atomic

BUILD = "build"
LIB = "lib"
REPORTS = "reports"


def log(msg):
    print(msg, flush=True)


def _path(*p):
    return os.path.join(*p)


def result_path(step, name):
    return _path(BUILD, "results", step, f"{name}.json")


def save_result(step, name, data):
    write_atomic(result_path(step, name), json.dumps(data, indent=1, sort_keys=True) + "\n")


def load_result(step, name):
    p = result_path(step, name)
    return json.load(open(p)) if os.path.exists(p) else None


# --- layout -------------------------------------------------------------------------------
_LAYOUTS = {}


_SOURCE_DIGEST = []


def _source_digest():
    """One digest of every source a layout can depend on: the rule table, kompa/draw, kompa/cells."""
    if not _SOURCE_DIGEST:
        import hashlib
        h = hashlib.sha256()
        top = os.path.dirname(os.path.abspath(tech.__file__))
        files = [tech.__file__] + sorted(os.path.join(r, f) for d in ("draw", "cells")
                                         for r, _, fs in os.walk(os.path.join(top, d)) for f in fs if f.endswith(".py"))
        for f in files:
            h.update(os.path.relpath(f, top).encode() + b"\0" + open(f, "rb").read())
        _SOURCE_DIGEST.append(h.hexdigest()[:16])
    return _SOURCE_DIGEST[0]


_LOCKS = {}
_LOCKS_LOCK = threading.Lock()


def _lock(kind, name):
    """One lock per (kind, cell) in this process: threads asking for the same cell's layout or GDS
    at once wait for one of them to make it (no two threads write one file)."""
    with _LOCKS_LOCK:
        return _LOCKS.setdefault((kind, name), threading.Lock())


def layout(name):
    """The cell's layout from its description.  The router takes seconds to minutes per cell, so a
    layout is kept in build/layouts/ under the digest of the sources that made it and read back by
    any later process (a changed source, rule or description makes a new one).  Threads asking
    for the same cell at once: one routes and writes the cache, the others wait and take its
    layout; processes each write their own temp file (pid) and rename it."""
    if name in _LAYOUTS:
        return _LAYOUTS[name]
    with _lock("layout", name):
        if name in _LAYOUTS:
            return _LAYOUTS[name]
        import pickle
        cache = _cache_path(name)
        if os.path.exists(cache):
            try:
                _LAYOUTS[name] = pickle.load(open(cache, "rb"))
                return _LAYOUTS[name]
            except (OSError, EOFError, pickle.UnpicklingError, AttributeError):
                pass                                    # unreadable: made again below
        from kompa.draw.assembler import assemble, AssemblyError
        try:
            lay = assemble(cells.get(name))
        except AssemblyError as e:
            raise KompaError(f"cell {name}: layout failed: {e}")
        os.makedirs(os.path.dirname(cache), exist_ok=True)
        tmp = f"{cache}.{os.getpid()}.tmp"
        with open(tmp, "wb") as f:
            pickle.dump(lay, f, protocol=pickle.HIGHEST_PROTOCOL)
        os.replace(tmp, cache)
        _LAYOUTS[name] = lay
    return _LAYOUTS[name]


def _cache_path(name):
    return _path(BUILD, "layouts", f"{name}.{_source_digest()}.pkl")


def _layout_in_child(name):
    """Worker of build_layouts: route the cell in a fresh process; the parent reads the cache."""
    layout(name)
    return name


def build_layouts(names, jobs):
    """Every layout of names not yet in build/layouts/ routed on jobs processes (the router is
    pure Python: threads would share one core), the slowest first; then read by this process.
    A layout lists its shapes in the same order in every process, whatever its string hashing
    (PYTHONHASHSEED; tests/draw/test_determinism.py), so any start method gives the layout this
    process would make; fork because it skips the imports of a fresh interpreter."""
    todo = [n for n in names if n not in _LAYOUTS and not os.path.exists(_cache_path(n))]
    if len(todo) > 1 and jobs > 1:
        import multiprocessing
        from concurrent.futures import ProcessPoolExecutor
        todo.sort(key=lambda n: (-len(cells.get(n).devices()), n))
        with ProcessPoolExecutor(max_workers=min(jobs, len(todo)),
                                 mp_context=multiprocessing.get_context("fork")) as ex:
            for n in ex.map(_layout_in_child, todo):
                log(f"layout {n}: built")
    return [layout(n) for n in names]


def gds_path(name):
    return _path(BUILD, "gds", f"{cells.get(name).full}.gds")


def cell_gds(name):
    """gds_path(name) holding the cell's current layout: written from layout(name) every time,
    so a GDS left by an older layout (another description, rule or router) is never read for
    this one.  The bytes are a function of the layout (layout.GDS_TIMESTAMP), so a file that
    already holds them is left untouched (keep_same: its modification time stays).  Threads
    asking at once write it one after the other: the first writes, the others find its bytes."""
    path = gds_path(name)
    lay = layout(name)
    with _lock("gds", name):
        lay.write_gds(path, keep_same=True)
    return path


def step_gds(names, jobs):
    # every layout (the library's top places them all), the missing ones routed on `jobs` processes
    build_layouts(list(names) + [n for n in cells.names() if n not in names], jobs)
    for k, n in enumerate(names, 1):
        cell_gds(n)
    every = [layout(n) for n in cells.names()]
    top = Layout("kompa")
    x = 0.0
    for lay in every:
        top.place(lay, x, 0)
        x += lay.meta["width"] + 2 * tech.SITE_WIDTH
    top.write_gds(_path(BUILD, "gds", "kompa.gds"))
    log(f"gds: {len(names)} cells -> build/gds/")


def step_cdl(names=None, jobs=None):
    from kompa.draw import cdl
    specs = [cells.get(n) for n in cells.names()]
    write_atomic(_path(LIB, "kompa.cdl"), cdl.library(specs))
    log("cdl: lib/kompa.cdl")


# --- per-cell checks ----------------------------------------------------------------------
def context_layout(name):
    """The cell between two tap cells, as a row would place it (taps give it its wells)."""
    lay = layout(name)
    tap = layout("tap")
    top = Layout(f"ctx_{cells.get(name).full}")
    x = 0.0
    if name != "tap":
        top.place(tap, 0, 0)
        x = tap.meta["width"]
    top.place(lay, x, 0)
    top.place(tap, x + lay.meta["width"], 0)
    return top


def drc_one(name):
    from kompa.verify import magic
    top = context_layout(name)
    path = _path(BUILD, "drc", f"{top.name}.gds")
    top.write_gds(path)
    errs = magic.drc(path, top.name)
    save_result("drc", name, {"errors": len(errs), "list": [f"{w} at ({b})" for w, b in errs]})
    return errs


def drc_cells(names, name="kompa_drcbatch"):
    """drc_one of every cell of names in one Magic session: their contexts (each cell between two
    taps) as top cells of one GDS file, each checked on its own (magic.drc_many); {cell: errors},
    each saved as drc_one saves it.  Magic's start-up and the file read once instead of per cell."""
    from kompa.verify import magic
    tops = {n: context_layout(n) for n in names}
    path = _path(BUILD, "drc", f"{name}.gds")
    first, *rest = tops.values()
    first.write_gds(path, extra=rest)
    res = magic.drc_many(path, [t.name for t in tops.values()])
    out = {}
    for n, top in tops.items():
        errs = out[n] = res[top.name]
        save_result("drc", n, {"errors": len(errs), "list": [f"{w} at ({b})" for w, b in errs]})
    return out


def lvs_one(name):
    from kompa.verify import magic, netgen, ngspice
    from kompa.draw import cdl
    spec = cells.get(name)
    ext = magic.extract(cell_gds(name), spec.full, _path(BUILD, "lvs", f"{name}.spice"))
    ref = _path(BUILD, "lvs", f"{name}.ref.spice")
    write_atomic(ref, cdl.subckt(spec))
    if not spec.devices():
        text = open(ext).read()
        ports = set(ngspice.subckt_ports(text, spec.full))
        devs = [l for l in text.splitlines() if l and l[0] in "XxMm"]
        ok = ports == set(cdl.ports(spec)) and not devs
        summary = (f"no devices; ports {'match' if ok else 'differ'}: layout {sorted(ports)}, "
                   f"reference {sorted(cdl.ports(spec))}")
    else:
        ok, summary = netgen.lvs(ext, spec.full, ref, spec.full, _path(BUILD, "lvs", f"{name}.out"))
    save_result("lvs", name, {"ok": ok, "summary": summary})
    return ok, summary


_PEX = {}                       # cell -> digest of the GDS its build/pex/ netlist was extracted from
_PEX_LOCKS = {}
_PEX_LOCK = threading.Lock()


def pex_one(name):
    """The cell's netlist with parasitic C (Magic) of its current layout (cell_gds).  Benches of
    several tests ask for the same cell; within one process a cell is extracted again only when
    its GDS changed (one lock per cell, so threads asking at once wait for one extraction)."""
    import hashlib
    from kompa.verify import magic
    spec = cells.get(name)
    with _PEX_LOCK:
        lock = _PEX_LOCKS.setdefault(name, threading.Lock())
    with lock:
        digest = hashlib.sha256(open(cell_gds(name), "rb").read()).hexdigest()
        out = _path(BUILD, "pex", f"{name}.spice")
        if _PEX.get(name) == digest and os.path.exists(out):
            return os.path.abspath(out)
        path = magic.extract(gds_path(name), spec.full, out, pex=True)
        _PEX[name] = digest
        return path


def klayout_one(name):
    """The kit's KLayout deck (sky130A_mr.drc, FEOL + BEOL + off-grid) on the cell between two taps."""
    from kompa.verify import klayout
    top = context_layout(name)
    path = _path(BUILD, "klayout", f"{top.name}.gds")
    top.write_gds(path)
    errs = klayout.drc(path, top.name, _path(BUILD, "klayout", f"{top.name}.lyrdb"))
    n, cats = klayout.summary(errs)
    save_result("klayout", name, {"errors": n, "categories": cats})
    return errs


def judge_klayout(n, res):
    fails = [f"KLayout DRC {n}: {len(res)} errors, first {res[0][0]} at {res[0][1]}"] if res else []
    return f"{len(res)} errors" + (f" (first: {res[0][0]})" if res else ""), fails


def judge_drc(n, res):
    fails = [f"DRC {n}: {len(res)} errors, first {res[0][0]} at ({res[0][1]})"] if res else []
    return f"{len(res)} errors" + (f" (first: {res[0][0]})" if res else ""), fails


def judge_lvs(n, res):
    return res[1], ([] if res[0] else [f"LVS {n}: {res[1]}"])


def judge_ok(n, res):
    return "ok", []


def run_cells(names, fn, what, jobs, judge=judge_ok):
    """Run fn over cells on jobs threads (the tools are processes), with progress (i of N).

    judge(name, result) -> (message, failures) says what a result means."""
    failures = []
    total = len(names)

    def one(n):
        try:
            return n, fn(n), None
        except KompaError as e:
            return n, None, str(e)

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for k, (n, res, err) in enumerate(ex.map(one, names), 1):
            if err:
                failures.append(err)
                log(f"[{k}/{total}] {what} {n}: ERROR {err}")
                continue
            msg, fails = judge(n, res)
            failures += fails
            log(f"[{k}/{total}] {what} {n}: {msg}")
    return failures


# --- abutment -----------------------------------------------------------------------------
def abut_layout(first, others):
    """Rows 'tap first other tap' and 'tap first MY(other) tap', stacked with every other
    row flipped (MX) so neighbouring rows share a rail."""
    tap = layout("tap")
    A = layout(first)
    top = Layout(f"abut_{first}")
    rows = []
    y = 0.0
    H = tech.CELL_HEIGHT
    k = 0
    for other in others:
        B = layout(other)
        for mirror in (False, True):
            flip = k % 2 == 1
            base = y + (H if flip else 0)
            x = 0.0
            for lay, my in ((tap, False), (A, False), (B, mirror), (tap, False)):
                w = lay.meta["width"]
                px = x + (w if my else 0)
                top.place(lay, px, base, mirror_x=flip, mirror_y=my)
                x += w
            rows.append((y, y + H, f"{first} | {'MY ' if mirror else ''}{other}" + (" (row flipped)" if flip else "")))
            y += H
            k += 1
    return top, rows


def abut_one(first):
    from kompa.verify import magic
    others = cells.names()
    top, rows = abut_layout(first, others)
    path = _path(BUILD, "abut", f"{top.name}.gds")
    top.write_gds(path)
    return _abut_result(first, rows, magic.drc(path, top.name))


def _abut_result(first, rows, errs):
    where = []
    for why, box in errs:
        y0 = float(box.split()[1])
        hit = [r[2] for r in rows if r[0] - 0.4 <= y0 <= r[1] + 0.4]
        where.append(f"{why} at ({box}) in {' / '.join(hit) or '?'}")
    save_result("abut", first, {"errors": len(errs), "rows": len(rows), "list": where[:50]})
    return where


def judge_abut(n, res):
    return (f"with {len(cells.names())} cells (R0, MY, rows flipped): {len(res)} DRC errors",
            [f"abut {n}: {w}" for w in res[:5]])


def step_abut(names, jobs):
    # one Magic run per pair layout: the pair layouts as top cells of one session per core
    # (magic.drc_many, as for the small contexts) ran slower than one by one (3 sessions of 29
    # layouts past 13 CPU min against about 10 CPU min for all 87 runs), so each keeps its own run
    return run_cells(names, abut_one, "abut", jobs, judge_abut)


# --- report -------------------------------------------------------------------------------
def step_report(names=None, jobs=None):
    rows = ["# KOMPA cells: layout checks",
            "",
            "Made by `make report` from the results of `make drc lvs sim` (build/results).",
            "DRC: Magic drc(full), the cell between two tap cells. LVS: Magic extraction + netgen "
            "(kit setup) against lib/kompa.cdl. Vectors: ngspice tt 1.8 V 25 C on the extracted netlist "
            "with parasitic C; every input toggled under every assignment of the others. Delay: worst 50%-50% "
            "arc at 10 fF.",
            "",
            "| cell | area (um2) | sites | DRC errors | LVS | vectors passed / total | worst delay @10 fF (ps) |",
            "|---|---|---|---|---|---|---|"]
    path = _path(REPORTS, "cells.md")
    old = open(path).read().splitlines() if os.path.exists(path) else []
    old_rows = {c[0]: c for c in ([x.strip() for x in line.strip().strip("|").split("|")]
                                  for line in old if line.startswith("| kompa__"))}
    old_abut = next((line for line in old if line.startswith("Abutment (`make abut`)")), None)
    for n in cells.names():
        spec = cells.get(n)
        lay = layout(n)
        area = lay.meta["width"] * tech.CELL_HEIGHT
        d, l, s = load_result("drc", n), load_result("lvs", n), load_result("sim", n)
        drc = str(d["errors"]) if d else "not run"
        lvs = ("match" if l["ok"] else "FAIL") + (" (no devices)" if l and "no devices" in l["summary"] else "") if l else "not run"
        if spec.kind == "clocked":
            vec, dly = "clocked: reports/dynamic.md", ""
        elif s is None:
            vec, dly = "not run", ""
        elif s["total"] == 0:
            vec, dly = "n/a", ""
        else:
            vec = f"{s['passed']} / {s['total']}"
            dly = f"{s['worst_delay_ps']:.1f} ({s['worst_arc']})" if s["worst_delay_ps"] else ""
        row = [spec.full, f"{area:.3f}", str(lay.meta["sites"]), drc, lvs, vec, dly]
        was = old_rows.get(spec.full)
        if was and len(was) == len(row) and was[1:3] == row[1:3]:
            # a check this build did not run keeps the committed result of the same layout
            row = [w if r == "not run" or (r == "" and k == 6 and row[5] == "not run") else r
                   for k, (r, w) in enumerate(zip(row, was))]
        rows.append("| " + " | ".join(row) + " |")
    ab = [load_result("abut", n) for n in cells.names()]
    if all(ab):
        rows += ["", f"Abutment (`make abut`): {sum(a['rows'] for a in ab)} rows "
                     f"(every ordered pair, R0 and MY, alternate rows flipped), "
                     f"{sum(a['errors'] for a in ab)} DRC errors."]
    elif old_abut:
        rows += ["", old_abut]
    write_atomic(path, "\n".join(rows) + "\n")
    log("report: reports/cells.md")


STEPS = {
    "gds": step_gds,
    "cdl": step_cdl,
    "drc": lambda names, jobs: run_cells(names, drc_one, "drc", jobs, judge_drc),
    "klayout": lambda names, jobs: run_cells(names, klayout_one, "klayout", jobs, judge_klayout),
    "lvs": lambda names, jobs: run_cells(names, lvs_one, "lvs", jobs, judge_lvs),
    "pex": lambda names, jobs: run_cells(names, pex_one, "pex", jobs),
    "abut": step_abut,
    "report": step_report,
}
