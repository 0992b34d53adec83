"""The Liberty check: every entry type of every cell re-simulated on the extracted cell by decks
written for this check alone, at tt_025C_1v80 and ss_100C_1v60 (`make libcheck`).

    python3 -m kompa.signoff.libcheck [--corner C] [--cell X] [--lib PATH] [-j N] [--every-point]

What is checked.  Every value a Liberty cell holds is a Point: the cell, the pin whose group holds
it, the related pin, the timing type (or 'internal_power', 'capacitance', 'leakage'), the `when`,
the entry (cell_rise, cell_fall, rise_transition, fall_transition, rise_power, fall_power,
rise_capacitance, fall_capacitance, capacitance, leakage_power, cell_leakage_power,
rise_constraint, fall_constraint) and its table position.  plan() picks at least one point of
every table (every leakage state; every pin capacitance): the table positions rotate over the
cells through the four corners and the middle of each table, so that every corner of every table
template is visited somewhere; a delay, transition and energy of one arc and edge share the point
(one transient gives all three).  An energy point whose value is under POWER_FLOOR of its table's
largest magnitude moves to that largest one: an internal energy near zero is the difference of two
charges and no deck reproduces it to 15 %.

Who measures.  The deck modules of this package (DECKS: combinational, tristate, ties and decap;
sequential; clocked / dynamic) build ngspice decks from the cell description and the points
alone; none imports the characterizer's benches, stimuli or measurement code
(tests/signoff/test_libcheck.py checks the imports).  A module's measure(spec, corner, points,
netlist, usage) returns {point key: [value, ...]}: one value per alternative the Liberty takes the
worst of (side inputs that sensitize an arc, stored values), None where the deck saw no edge.
reduce() applies the Liberty's rule: the largest delay, transition, capacitance and constraint,
the energy of largest magnitude; capacitance is the mean of the rise and fall capacitance,
cell_leakage_power the mean of the states (of a cell without states, a tie or the decap, its
deck measures it).

Verdict.  A point passes when |Liberty - deck| <= max(rel x |deck|, abs) (TOLERANCES: delay and
transition 10 % or 5 ps, capacitance 10 %, internal energy 15 %, leakage 20 % or 1 pW, a
constraint one 0.02 ns grid step).  Each failure is one line naming the cell, pin, entry and
corner.  Measurements are cached in build/libcheck/<corner>/<cell>.json under a key of the netlist,
the deck module's VERSION and the points' deck inputs (not their Liberty values): a damaged copy of
a Liberty file re-simulates only the cells whose decks it changes."""
import argparse
import hashlib
import importlib
import json
import os
import re
import sys

from kompa import cells, tech
from kompa.draw.layout import write_atomic
from kompa.errors import KompaError
from kompa.verify.worst import greatest, greatest_abs

CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
WORK = os.path.join("build", "libcheck")
VERSION = "libcheck-1"

# entry -> tolerance kind; kind -> (relative, absolute in the Liberty's unit: ns, pF, pJ, nW)
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy",
        "rise_capacitance": "capacitance", "fall_capacitance": "capacitance", "capacitance": "capacitance",
        "leakage_power": "leakage", "cell_leakage_power": "leakage",
        "rise_constraint": "constraint", "fall_constraint": "constraint"}
TOLERANCES = {"delay": (0.10, 0.005), "transition": (0.10, 0.005), "capacitance": (0.10, 0.0),
              "energy": (0.15, 0.0), "leakage": (0.20, 0.001), "constraint": (0.0, 0.02)}
UNIT = {"delay": "ns", "transition": "ns", "capacitance": "pF", "energy": "pJ", "leakage": "nW",
        "constraint": "ns"}
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")
POWER_FLOOR = 0.25
DERIVED = ("capacitance", "cell_leakage_power")     # computed from other points' measurements (derived())

# deck modules by cell kind (kompa/cells: spec.kind)
DECKS = {"comb": "kompa.signoff.deck_comb", "tie": "kompa.signoff.deck_comb", "decap": "kompa.signoff.deck_comb",
         "seq": "kompa.signoff.deck_seq", "clocked": "kompa.signoff.deck_dyn"}


class Point:
    """One Liberty value to check (module docstring).  key identifies it in any copy of the same
    Liberty: (pin, related, timing type, when, entry, n, i, j); n counts groups of the same
    (pin, related, timing type, when) in file order; i, j: table position (-1: scalar / 1-D)."""
    __slots__ = ("cell", "corner", "pin", "related", "ttype", "sense", "when", "entry", "n", "i", "j",
                 "x1", "x2", "var1", "var2", "value", "template")

    def __init__(self, **kw):
        for k in self.__slots__:
            setattr(self, k, kw.get(k))

    @property
    def key(self):
        return (self.pin, self.related, self.ttype, self.when, self.entry, self.n, self.i, self.j)

    @property
    def skey(self):
        """The key as one string (JSON caches, reports)."""
        return "|".join(str(v) for v in self.key)

    @property
    def kind(self):
        return KIND[self.entry]

    def deck_inputs(self):
        """What a deck may depend on: everything but the Liberty value."""
        return [self.skey, self.sense, self.x1, self.x2, self.var1, self.var2]

    def where(self):
        """cell, pin, entry and corner, as a failure line names them."""
        s = f"{self.cell} pin {self.pin or '-'} {self.entry}"
        if self.related:
            s += f" (related {self.related}, {self.ttype}"
            s += f", when {self.when})" if self.when else ")"
        elif self.when:
            s += f" (when {self.when})"
        s += f" {self.corner}"
        if self.i is not None and self.i >= 0:
            s += f" point [{self.i}{',' + str(self.j) if self.j is not None and self.j >= 0 else ''}]"
            s += f" {self.var1} {self.x1}" + (f", {self.var2} {self.x2}" if self.x2 is not None else "")
        return s

    def __repr__(self):
        return f"Point({self.where()} = {self.value})"


def lib_path(corner):
    """The committed Liberty file of a corner."""
    return os.path.join("lib", f"kompa__{corner}.lib")


# --- reading a Liberty file -------------------------------------------------------------------------
def read_lib(path):
    """{cell full name: cell Group} of a Liberty file, and its templates {name: (var1, var2)}."""
    from kompa.views import libparse
    try:
        text = open(path).read()
    except OSError as e:
        raise KompaError(f"libcheck: cannot read {path}: {e.strerror}")
    try:
        root = libparse.parse(text)
    except KompaError as e:
        raise KompaError(f"libcheck: {path}: {e}")
    lib = root.first("library")
    if lib is None:
        raise KompaError(f"libcheck: {path} holds no library group")
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.sub(kind):
            templates[g.args[0]] = (g.get("variable_1"), g.get("variable_2"))
    return {g.args[0]: g for g in lib.sub("cell")}, templates


def _values(g):
    from kompa.views import libparse
    try:
        i1, i2, vals = libparse.table(g)
    except (ValueError, KeyError) as e:
        raise KompaError(f"libcheck: unreadable table {g.kind}: {e}")
    return i1, i2, vals


def entries(cell, corner, templates):
    """Every value of one cell Group as Points (all table positions)."""
    name = cell.args[0]
    pts = []

    def add(**kw):
        pts.append(Point(cell=name, corner=corner, **kw))
    for lg in cell.sub("leakage_power"):
        add(pin="", related="", ttype="leakage", sense="", when=lg.get("when", ""), entry="leakage_power",
            n=0, i=-1, j=-1, value=float(lg.get("value")), template="scalar")
    if cell.get("cell_leakage_power") is not None:
        add(pin="", related="", ttype="leakage", sense="", when="", entry="cell_leakage_power", n=0, i=-1, j=-1,
            value=float(cell.get("cell_leakage_power")), template="scalar")
    for pin in cell.sub("pin"):
        p = pin.args[0]
        if pin.get("direction") == "input":
            for e in ("rise_capacitance", "fall_capacitance", "capacitance"):
                if pin.get(e) is not None:
                    add(pin=p, related="", ttype="capacitance", sense="", when="", entry=e, n=0, i=-1, j=-1,
                        value=float(pin.get(e)), template="scalar")
        seen = {}
        for kind, ents in (("internal_power", ("rise_power", "fall_power")), ("timing", TABLES)):
            for g in pin.sub(kind):
                rel = g.get("related_pin", "")
                ttype = "internal_power" if kind == "internal_power" else g.get("timing_type", "combinational")
                when = g.get("when", "")
                gk = (rel, ttype, when)
                n = seen[gk] = seen.get(gk, -1) + 1
                for e in ents:
                    t = g.first(e)
                    if t is None:
                        continue
                    tmpl = t.args[0] if t.args else "scalar"
                    v1, v2 = templates.get(tmpl, (None, None))
                    i1, i2, vals = _values(t)
                    common = dict(pin=p, related=rel, ttype=ttype, sense=g.get("timing_sense", ""), when=when,
                                  entry=e, n=n, template=tmpl, var1=v1, var2=v2)
                    if not i1:                                   # scalar
                        add(i=-1, j=-1, x1=None, x2=None, value=vals[0][0], **dict(common, var1=None, var2=None))
                        continue
                    for a, x1 in enumerate(i1):
                        if not i2:                               # one-dimensional
                            add(i=a, j=-1, x1=x1, x2=None, value=vals[0][a], **dict(common, var2=None))
                            continue
                        for b, x2 in enumerate(i2):
                            add(i=a, j=b, x1=x1, x2=x2, value=vals[a][b], **common)
    return pts


# --- which points are simulated ---------------------------------------------------------------------
def _corners(n, m):
    """Table positions a rotation visits: the four corners, then the middle."""
    if m is None:
        return [(0, -1), (n - 1, -1), (n // 2, -1)]
    return [(0, 0), (n - 1, m - 1), (0, m - 1), (n - 1, 0), (n // 2, m // 2)]


def plan(all_points, start=0):
    """The points to simulate (module docstring): every scalar; one position per table, rotating
    over the tables in file order from `start`; the delay, transition and energy of one
    (pin, related, when, edge) at one position."""
    tables = {}
    for p in all_points:
        if p.i == -1:
            continue
        tables.setdefault((p.cell, p.pin, p.related, p.ttype, p.when, p.n, p.entry), []).append(p)
    chosen = [p for p in all_points if p.i == -1]
    shared = {}                  # (cell, pin, related, when, edge) -> position of the delay tables
    k = start
    for tk, pts in tables.items():
        cell, pin, rel, ttype, when, n, entry = tk
        edge = "rise" if "rise" in entry else "fall"
        size_i = max(p.i for p in pts) + 1
        size_j = max(p.j for p in pts) + 1 if pts[0].j >= 0 else None
        sk = (cell, pin, rel, when, n, edge, size_i, size_j)
        if sk in shared and entry not in ("rise_constraint", "fall_constraint"):
            pos = shared[sk]
        else:
            cands = _corners(size_i, size_j)
            pos = cands[k % len(cands)]
            k += 1
            shared.setdefault(sk, pos)
        at = {(p.i, p.j): p for p in pts}
        pick = at[pos]
        if KIND[entry] == "energy":
            big = greatest(pts, key=lambda q: (abs(q.value), -q.i, -q.j), what="energies of a table")
            if abs(pick.value) < POWER_FLOOR * abs(big.value):
                pick = big
        chosen.append(pick)
    return chosen


def template_corners_visited(points, chosen):
    """{template: corner positions (first / last index per axis) that no chosen point visits},
    over every table of points (a test asserts it is empty for each committed corner)."""
    sizes, tmpl = {}, {}
    for p in points:
        if p.i >= 0:
            k = (p.cell, p.pin, p.related, p.ttype, p.when, p.n, p.entry)
            a, b = sizes.get(k, (0, -1))
            sizes[k] = (max(a, p.i), max(b, p.j))
            tmpl[k] = p.template
    want, got = {}, {}
    for k, (a, b) in sizes.items():
        want.setdefault(tmpl[k], set()).update(
            (ci, cj) for ci in ("first", "last") for cj in (("first", "last") if b >= 0 else ("-",)))
    for p in chosen:
        k = (p.cell, p.pin, p.related, p.ttype, p.when, p.n, p.entry)
        if p.i < 0 or k not in sizes:
            continue
        a, b = sizes[k]
        ci = "first" if p.i == 0 else "last" if p.i == a else None
        cj = "-" if b < 0 else "first" if p.j == 0 else "last" if p.j == b else None
        if ci and cj:
            got.setdefault(tmpl[k], set()).add((ci, cj))
    return {t: c - got.get(t, set()) for t, c in want.items() if c - got.get(t, set())}


# --- measuring ----------------------------------------------------------------------------------------
def derived(p, points):
    """True for a point the framework computes from the cell's other points: capacitance (the mean
    of rise and fall), cell_leakage_power of a cell that lists leakage states (their mean).  A cell
    without states (the ties and the decap: no inputs) has its cell_leakage_power measured by its
    deck like any other point."""
    if p.entry == "cell_leakage_power":
        return any(q.entry == "leakage_power" and q.cell == p.cell for q in points)
    return p.entry in DERIVED


def deck_module(spec):
    mod = DECKS.get(spec.kind)
    if mod is None:
        raise KompaError(f"libcheck: {spec.full}: no deck module for cells of kind {spec.kind}")
    return importlib.import_module(mod)


def _cache_key(spec, corner, points, netlist, mod):
    h = hashlib.sha256()
    # Magic writes the parasitic capacitors of one layout in a different order run to run, and numbers
    # them in that order: the lines sorted, with the capacitors' names left out, are the key
    canon = "\n".join(sorted(re.sub(r"^[Cc]\S*\s", "C ", line) for line in netlist.splitlines()))
    h.update(json.dumps([VERSION, getattr(mod, "VERSION", ""), corner, canon,
                         sorted(p.deck_inputs() for p in points if not derived(p, points))],
                        sort_keys=True, default=str).encode())
    return h.hexdigest()


def _cache_path(corner, spec, key):
    """One file per cell, corner and key: a damaged copy's measurement never replaces the good one's."""
    return os.path.join(WORK, corner, f"{spec.name}.{key[:16]}.json")


def measure_cell(spec, corner, points, netlist, fresh=False, usage=None):
    """{point skey: [values]} for one cell's chosen points (derived ones excluded), cached by
    _cache_key; usage collects the CPU seconds of the runs made now."""
    mod = deck_module(spec)
    todo = [p for p in points if not derived(p, points)]
    key = _cache_key(spec, corner, todo, netlist, mod)
    path = _cache_path(corner, spec, key)
    if not fresh and os.path.exists(path):
        try:
            old = json.load(open(path))
        except ValueError:
            old = None
        if old and old.get("key") == key:
            return old["values"]
    own = []
    got = mod.measure(spec, corner, todo, netlist, own)
    if usage is not None:
        usage.extend(own)
    vals = {}
    for p in todo:
        v = got.get(p.key)
        vals[p.skey] = [None if x is None else float(x) for x in (v if isinstance(v, (list, tuple)) else [v])] \
            if v is not None else []
    write_atomic(path, json.dumps({"key": key, "cpu_s": round(sum(own), 2), "values": vals}, indent=1,
                                  sort_keys=True) + "\n")
    return vals


def reduce(points, raw):
    """{point skey: measured value or None} with the Liberty's rules (module docstring)."""
    out = {}
    for p in points:
        if derived(p, points):
            continue
        vals = raw.get(p.skey) or []
        if not vals or any(v is None for v in vals):
            out[p.skey] = None
        elif p.kind == "energy":
            out[p.skey] = greatest_abs(vals)
        else:
            out[p.skey] = greatest(vals)
    for p in points:
        if p.entry == "capacitance":
            rf = [out.get(q.skey) for q in points if q.pin == p.pin and q.entry in ("rise_capacitance", "fall_capacitance")]
            out[p.skey] = sum(rf) / len(rf) if rf and None not in rf else None
        elif p.entry == "cell_leakage_power" and derived(p, points):
            st = [out.get(q.skey) for q in points if q.entry == "leakage_power"]
            out[p.skey] = sum(st) / len(st) if st and None not in st else None
    return out


def limit(kind, measured):
    """The tolerance of a point of that kind against its measurement: the larger of the relative and
    the absolute term (module docstring)."""
    rel, ab = TOLERANCES[kind]
    return greatest([rel * abs(measured), ab], what=f"{kind} tolerances")


def verdict(p, measured):
    """(passes, one line) of one point against its measurement."""
    rel, ab = TOLERANCES[p.kind]
    unit = UNIT[p.kind]
    if measured is None:
        return False, f"libcheck: FAIL {p.where()}: Liberty {p.value:g} {unit}, the deck measured no value"
    lim = limit(p.kind, measured)
    diff = p.value - measured
    ok = abs(diff) <= lim + 1e-12
    ratio = p.value / measured if measured else float("inf") if p.value else 1.0
    tol = " or ".join(x for x in ((f"{rel * 100:g} %" if rel else ""), (f"{ab:g} {unit}" if ab else "")) if x)
    line = (f"libcheck: {'ok' if ok else 'FAIL'} {p.where()}: Liberty {p.value:.6g}, deck {measured:.6g} {unit} "
            f"({ratio:.3f}x, tolerance {tol})")
    return ok, line


def choose(all_points, names=None, every_point=False, start=0):
    """The points to simulate: plan()'s over the whole library; every_point: every value of the named
    cells instead (every table position; `--every-point`)."""
    if not every_point:
        return plan(all_points, start=start)
    if not names:
        raise KompaError("libcheck: --every-point needs the cells named (--cell)")
    want = {cells.get(n).full for n in names}
    return [p for p in all_points if p.cell in want]


def check_lib(path, corner, names=None, jobs=None, fresh=False, progress=print, usage=None, start=0,
              every_point=False):
    """Check one Liberty file at its corner: returns (failure lines, results) where results is a list
    of (point, measured, passes, line, raw values) for every chosen point.  names: cells (default every cell
    of the library with a deck module); every_point: every value of those cells (choose)."""
    from kompa.check import flow
    from kompa.verify import run_jobs
    if corner not in tech.CORNERS:
        raise KompaError(f"libcheck: unknown corner {corner} (known: {', '.join(tech.CORNERS)})")
    libcells, templates = read_lib(path)
    for n in names or ():
        if cells.get(n).full not in libcells:
            raise KompaError(f"libcheck: {cells.get(n).full} is not in {path}")
    # the plan is made over the whole library (the rotation does not depend on `names`)
    every = [s for s in (cells.get(n) for n in cells.names()) if s.full in libcells and s.kind in DECKS]
    chosen = choose([p for s in every for p in entries(libcells[s.full], corner, templates)], names,
                    every_point, start)
    specs = [s for s in every if not names or s.name in names]
    by_cell = {}
    for p in chosen:
        by_cell.setdefault(p.cell, []).append(p)
    usage = usage if usage is not None else []

    def job(spec):
        def run():
            pts = by_cell.get(spec.full, [])
            if not pts:                  # a cell the plan leaves out is not a pass
                raise KompaError("no point of the cell chosen: the cell is not checked")
            netlist = open(flow.pex_one(spec.name)).read()
            return measure_cell(spec, corner, pts, netlist, fresh=fresh, usage=usage)
        return run
    jobs_ = {s.name: job(s) for s in specs}
    done = run_jobs(jobs_, label=f"libcheck {corner}" if progress else None, n_jobs=jobs)
    errs = [f"libcheck: FAIL {s.full} {corner}: {done[s.name]}" for s in specs if isinstance(done[s.name], Exception)]
    for s in specs:
        if isinstance(done[s.name], Exception) and not isinstance(done[s.name], KompaError):
            raise done[s.name]
    results, fails = [], list(errs)
    for s in specs:
        if isinstance(done[s.name], Exception):
            continue
        pts = by_cell.get(s.full, [])
        red = reduce(pts, done[s.name])
        for p in pts:
            ok, line = verdict(p, red.get(p.skey))
            results.append((p, red.get(p.skey), ok, line, done[s.name].get(p.skey, [])))
            if not ok:
                fails.append(line)
    return fails, results


# --- the summary -----------------------------------------------------------------------------------
def category(p):
    """The row of the summary table: the entry type as the Liberty groups it."""
    if p.ttype in ("leakage", "capacitance", "internal_power"):
        return p.entry
    if p.ttype == "combinational":
        return p.entry
    return f"{p.ttype} {p.entry}"


def summary(results_by_corner):
    """Markdown table: entry type x corner, points checked and the worst ratio (Liberty / deck,
    the one farthest from 1 in units of its tolerance)."""
    cats = sorted({category(r[0]) for res in results_by_corner.values() for r in res})
    corners = list(results_by_corner)
    head = "| entry type | " + " | ".join(f"{c}: points | {c}: worst Liberty / deck" for c in corners) + " |"
    lines = [head, "|" + "---|" * (1 + 2 * len(corners))]
    for cat in cats:
        row = [cat]
        for c in corners:
            pts = [(r[0], r[1]) for r in results_by_corner[c] if category(r[0]) == cat]
            got = [(p, m) for p, m in pts if m is not None]
            worst = None
            if got:
                p, m = greatest(got, key=lambda pm: abs(pm[0].value - pm[1]) / (limit(pm[0].kind, pm[1]) or 1e-30))
                worst = p.value / m if m else 1.0 if p.value == 0 else float("inf")
            row += [str(len(pts)), "-" if worst is None else f"{worst:.3f}"]
        lines.append("| " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def family(cell):
    """The module of kompa/cells/ that describes a cell (kompa__<name>): its family."""
    from kompa import cells
    try:
        return cells.family(cell)
    except KompaError:
        raise KompaError(f"libcheck: {cell} is in no module of kompa/cells")


# the entry types an independent draw of points (issue 49) could not reach: each must have points
# at both corners (targets.toml reads this table: a type no point reaches is an unmet figure)
REQUIRED = (
    ("the clock gate's CLK pulse width (dlclkp_1)",
     lambda p: p.cell == "kompa__dlclkp_1" and p.ttype == "min_pulse_width" and p.pin == "CLK"),
    ("setup of the flip-flops other than dfxtp_1",
     lambda p: p.ttype.startswith("setup_") and p.cell.split("__")[-1].startswith(("df", "edf", "sdf"))
     and p.cell != "kompa__dfxtp_1"),
    ("hold of the flip-flops other than dfxtp_1",
     lambda p: p.ttype.startswith("hold_") and p.cell.split("__")[-1].startswith(("df", "edf", "sdf"))
     and p.cell != "kompa__dfxtp_1"),
    ("recovery", lambda p: p.ttype.startswith("recovery_")),
    ("removal", lambda p: p.ttype.startswith("removal_")),
    ("RESET_B and SET_B pulse widths", lambda p: p.ttype == "min_pulse_width" and p.pin in ("RESET_B", "SET_B")),
    ("clear arcs", lambda p: p.ttype == "clear"),
    ("preset arcs", lambda p: p.ttype == "preset"),
    ("internal energy of the sequential cells",
     lambda p: p.ttype == "internal_power" and cells.get(p.cell).kind == "seq"),
    ("internal energy of the clocked (dynamic) cells",
     lambda p: p.ttype == "internal_power" and cells.get(p.cell).kind == "clocked"),
    ("three-state disable transitions",
     lambda p: p.ttype == "three_state_disable" and p.entry.endswith("_transition")),
    ("constraint tables of the clocked (dynamic) cells",
     lambda p: cells.get(p.cell).kind == "clocked" and p.entry.endswith("_constraint")),
)


def coverage(results_by_corner):
    """Markdown: the REQUIRED entry types' points checked and failing per corner, then every entry
    type by cell family (kompa/cells/<family>.py): points checked per corner."""
    corners = list(results_by_corner)
    head = "| entry type | " + " | ".join(f"{c}: points | {c}: failing" for c in corners) + " |"
    lines = [head, "|" + "---|" * (1 + 2 * len(corners))]
    for label, pred in REQUIRED:
        row = [label]
        for c in corners:
            pts = [r for r in results_by_corner[c] if pred(r[0])]
            row += [str(len(pts)), str(sum(1 for r in pts if not r[2]))]
        lines.append("| " + " | ".join(row) + " |")
    fam = {}
    for c in corners:
        for r in results_by_corner[c]:
            k = (family(r[0].cell), category(r[0]))
            fam.setdefault(k, {}).setdefault(c, 0)
            fam[k][c] += 1
    lines += ["", "| family | entry type | " + " | ".join(f"{c}: points" for c in corners) + " |",
              "|" + "---|" * (2 + len(corners))]
    for (f, cat) in sorted(fam):
        lines.append(f"| {f} | {cat} | " + " | ".join(str(fam[(f, cat)].get(c, 0)) for c in corners) + " |")
    return "\n".join(lines) + "\n"


REPORT = os.path.join("reports", "libcheck.md")


def report(results_by_corner, fails_by_corner):
    """reports/libcheck.md: what was checked (module docstring), the table of entry type x corner,
    the count of points and of failing points per corner (targets.toml reads "failing") and every
    failing line.  Only measured numbers; no CPU time (it is not the same run to run)."""
    lines = ["# The Liberty check", "",
             "Written by `make libcheck` (kompa/signoff/libcheck.py) over every cell at the committed corners: every",
             "entry type of every cell re-simulated on the extracted cell by the check's own decks",
             "(kompa/signoff/deck_comb.py, deck_seq.py, deck_dyn.py; no code of the characterizer). Tolerances:",
             "delay and transition 10 % or 5 ps, capacitance 10 %, internal energy 15 %, leakage 20 % or 1 pW,",
             "constraints 0.02 ns. The worst ratio is Liberty / deck at the point farthest from the deck in units",
             "of its tolerance.", "", summary(results_by_corner), "| corner | points | failing |", "|---|---|---|"]
    for c, res in results_by_corner.items():
        lines.append(f"| {c} | {len(res)} | {len(fails_by_corner.get(c, []))} |")
    lines += ["", "## Coverage", "",
              "The entry types that an independent draw of points did not reach (issue 49), each with its points",
              "at both corners (targets.toml: none may be 0), then every entry type by cell family (the module of",
              "kompa/cells/ that describes the cell).", "", coverage(results_by_corner)]
    every = [f for c in results_by_corner for f in fails_by_corner.get(c, [])]
    lines += ["", "Failing points:" if every else "No point fails.", ""] + [f"- {f}" for f in every]
    return "\n".join(lines).rstrip() + "\n"


def failing_where(report_text):
    """The failing points a report lists (their cell, pin, entry, corner and position)."""
    return sorted(m.group(1) for m in re.finditer(r"^- libcheck: FAIL (.*?): ", report_text, re.M))


def main(argv=None):
    from kompa.verify import cpu_count, run_main
    ap = argparse.ArgumentParser(prog="kompa.signoff.libcheck")
    ap.add_argument("--corner", default=",".join(CORNERS))
    ap.add_argument("--cell", default="", help="cell names, comma separated (default all)")
    ap.add_argument("--lib", default="", help="a Liberty file to check instead of lib/kompa__<corner>.lib (one corner)")
    ap.add_argument("-j", "--jobs", type=int, default=0)
    ap.add_argument("--fresh", action="store_true", help="re-simulate even when a cached measurement matches")
    ap.add_argument("--every-point", action="store_true",
                    help="every value of the --cell cells (every table position), not the plan's points")
    args = ap.parse_args(argv)

    def body():
        corners = [c for c in args.corner.replace(",", " ").split() if c]
        if args.lib and len(corners) != 1:
            raise KompaError("libcheck: --lib checks one file: name its one --corner")
        names = [n for n in args.cell.replace(",", " ").split() if n] or None
        for n in names or ():
            cells.get(n)
        res, fails, usage, by_corner = {}, [], [], {}
        for c in corners:
            f, r = check_lib(args.lib or lib_path(c), c, names, jobs=args.jobs or cpu_count(), fresh=args.fresh,
                             usage=usage, every_point=args.every_point)
            res[c] = r
            fails += f
            by_corner[c] = f
        table = summary(res)
        os.makedirs(WORK, exist_ok=True)
        write_atomic(os.path.join(WORK, "summary_" + "_".join(corners) + ("_every" if args.every_point else "")
                                  + ".md"), table)
        print(table, end="")
        for line in fails:
            print(line, file=sys.stderr)
        if not names and not args.lib and tuple(corners) == CORNERS:     # the whole check: its report
            write_atomic(REPORT, report(res, by_corner))
            print(f"libcheck: wrote {REPORT}")
        n = sum(len(r) for r in res.values())
        print(f"libcheck: {n - len(fails)} of {n} points within tolerance at {', '.join(corners)}; "
              f"ngspice CPU {sum(usage):.0f} s for the runs made now", flush=True)
        return 1 if fails else 0
    return run_main("kompa.signoff.libcheck", body)


if __name__ == "__main__":
    sys.exit(main())
