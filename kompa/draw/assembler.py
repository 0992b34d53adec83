"""Cell assembler: turns a CellSpec (transistor rows) into a layout on the 16-track template.

Steps: diffusion islands and gates on the column grid, poly contact rows, an in-cell maze
router on li1 (with met1 as a second layer), then wells, implants, rails and pins.
The grid: columns every 0.23 um (odd = pin tracks, even = contact columns / site edges),
rows every 0.34 um (the 16 tracks; rows 0 and 15 are the VGND and VPWR rails).
"""
import random

from kompa import tech
from kompa.draw import primitives as prim
from kompa.draw.cell import CellSpec, POWER, STACK, parse_gate, polarity
from kompa.draw.layout import Layout
from kompa.draw.negotiate import fallback
from kompa.draw.router import (LI, M1, AssemblyError, base_router, reserve_pin_access, search_access,
                               unreachable_pins, _enclose_licons, _fill_notches, _grow_small)

R = tech.RULES
CUT = R["licon.1"]
PAD_H = CUT + 2 * R["licon.8a"]
LI_W = R["li.1"]
M1_W = CUT + 2 * R["m1.4"]          # in-cell met1 height of horizontal runs (0.23)
M1_WX = CUT + 2 * R["m1.5"]         # in-cell met1 width of vertical runs (0.29): no notch at vias
TOP_ROW = tech.N_TRACKS - 1


# ------------------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------------------
class Placement:
    """Diffusion islands, gates and contacts of one cell, on the column grid."""

    def __init__(self, spec: CellSpec, extra_sites=0):
        self.spec = spec
        rows = spec.rows()
        self.tok = {k: {2 + i: t for i, t in enumerate(v)} for k, v in rows.items()}
        used = [c for k in rows for c, t in self.tok[k].items() if t != "."]
        last = max(used) if used else 0
        if last % 2:
            raise AssemblyError(f"{spec.name}: a row ends on a gate column")
        self.sites = max(spec.sites, (last + 2) // 2 + extra_sites)
        self.ncols = 2 * self.sites
        self.diff_rects = {k: [] for k in self.tok}     # row key (n, ni, p, pi) -> diffusion rects
        self.gates = {}          # (row, col) -> (net, w, l, y0, y1)
        self.contacts = {}       # (row, col) -> (net, rows)
        self.islands = {k: [] for k in self.tok}
        self.gap_rows = {}       # polarity -> poly-contact track between its two strips (two-row halves)
        self._islands()

    def anchors(self):
        """Where the strips of two-row halves start: {row key: y}, outer n and inner p from their
        bottom, inner n and outer p from their top (tall cells: tech.TALL_*)."""
        tall = self.spec.tall
        return {"n": tech.TALL_N_BOTTOM if tall else tech.N_OUTER_BOTTOM,
                "ni": tech.TALL_N_INNER_TOP if tall else tech.N_INNER_TOP,
                "p": tech.TALL_P_TOP if tall else tech.P_OUTER_TOP, "pi": tech.P_INNER_BOTTOM}

    def _gap_row(self, pol):
        """The poly-contact track between the two strips of a two-row half: the first of the
        template's candidates where every gate of both rows fits."""
        sp = self.spec
        ws = {k: [parse_gate(t, sp.wn if pol == "n" else sp.wp, 0)[1] for c, t in self.tok[k].items()
                  if c % 2 and t != "."] for k in (pol, pol + "i")}
        wo, wi = max(ws[pol] + [0]), max(ws[pol + "i"] + [0])
        rows = tech.N_GAP_ROWS if pol == "n" else tech.P_GAP_ROWS
        a = self.anchors()
        for j in rows:
            lo, hi = tech.gap_limits(pol, j)
            if pol == "n" and tech.snap(a["n"] + wo) <= lo + 1e-9 and tech.snap(a["ni"] - wi) >= hi - 1e-9:
                return j
            if pol == "p" and tech.snap(a["p"] - wo) >= lo - 1e-9 and tech.snap(a["pi"] + wi) <= hi + 1e-9:
                return j
        raise AssemblyError(f"{sp.name}: {'nfet' if pol == 'n' else 'pfet'} widths outer {wo:g} / inner {wi:g} "
                            "do not fit the two-row template")

    def _span(self, kind, w):
        """(y0, y1) of a gate of width w in row `kind` (n, ni, p, pi) on the template."""
        if self.spec.two_row(polarity(kind)):
            a = self.anchors()
            two = {"n": (a["n"], w), "ni": (a["ni"] - w, w), "p": (a["p"] - w, w), "pi": (a["pi"], w)}
            y0, w = two[kind]
            return tech.snap(y0), tech.snap(y0 + w)
        tall = self.spec.tall_strips()
        if kind == "n":
            y0 = tech.TALL_N_BOTTOM if tall else tech.NDIFF_BOTTOM
            y1 = tech.snap(y0 + w)
            if y1 > (tech.N_INNER_TOP if tall else tech.NDIFF_TOP_MAX) + 1e-9:
                raise AssemblyError(f"{self.spec.name}: nfet W={w} exceeds the template")
        else:
            y1 = tech.TALL_P_TOP if tall else tech.PDIFF_TOP
            y0 = tech.snap(y1 - w)
            if y0 < tech.PDIFF_BOTTOM_MIN - 1e-9:
                raise AssemblyError(f"{self.spec.name}: pfet W={w} exceeds the template")
        return y0, y1

    def _islands(self):
        sp = self.spec
        for kind in self.tok:
            toks = self.tok[kind]
            cols = sorted(c for c, t in toks.items() if t != ".")
            runs, cur = [], []
            for c in cols:
                if cur and c != cur[-1] + 1:
                    runs.append(cur)
                    cur = []
                cur.append(c)
            if cur:
                runs.append(cur)
            for k, run in enumerate(runs):
                if run[0] % 2 or run[-1] % 2:
                    raise AssemblyError(f"{sp.name}: {kind}-row island {run[0]}..{run[-1]} must start and end on diffusion")
                if k and run[0] - runs[k - 1][-1] < 4:
                    raise AssemblyError(f"{sp.name}: {kind}-row diffusion break at column {run[0]} needs '. .'")
            self.islands[kind] = runs
            pol = polarity(kind)
            if kind in ("ni", "pi"):
                self.gap_rows[pol] = self._gap_row(pol)
            for run in runs:
                for c in run:
                    if c % 2:
                        net, w, l = parse_gate(toks[c], sp.wn if pol == "n" else sp.wp,
                                               tech.L_N if pol == "n" else tech.L_P)
                        y0, y1 = self._span(kind, w)
                        self.gates[(kind, c)] = (net, w, l, y0, y1)
        for kind in self.tok:
            for c in range(0, 2 * len(self.tok[kind]) + 4, 2):
                ws = {self.gates[(kind, g)][1] for g in (c - 1, c + 1) if (kind, g) in self.gates}
                if len(ws) > 1:
                    raise AssemblyError(f"{sp.name}: {kind}-gates beside column {c} differ in width {sorted(ws)}; "
                                        "a width step on shared diffusion breaks poly.7 (break the island)")
        self.spans = {}
        for kind in self.tok:
            self.spans[kind] = {}
            for run in self.islands[kind]:
                lay = Layout("tmp")
                spans = {c: self.gates[(kind, c)][3:5] for c in run if c % 2}
                self.spans[kind].update(prim.diff_strip(lay, polarity(kind), run, spans))
                self.diff_rects[kind] += lay.layer_rects("diff")
        # which contact columns need licons
        count = {}
        for kind in self.tok:
            for c, t in self.tok[kind].items():
                if c % 2 == 0 and t != ".":
                    count[t] = count.get(t, 0) + 1
        gate_nets = {g[0] for g in self.gates.values()}
        pins = set(sp.pins) | set(POWER)
        for kind in self.tok:
            for c, (y0, y1) in self.spans[kind].items():
                net = self.tok[kind][c]
                if net in pins or net in gate_nets or count.get(net, 0) > 1:
                    rows = prim.contact_rows(y0, y1)
                    if not rows:
                        raise AssemblyError(f"{sp.name}: no room for a contact at column {c} ({kind})")
                    self.contacts[(kind, c)] = (net, rows)

    def width(self):
        return tech.snap(self.sites * tech.SITE_WIDTH)


# ------------------------------------------------------------------------------------------
# Poly contacts
# ------------------------------------------------------------------------------------------
def _rect_gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return max(dx, dy) if (dx == 0 or dy == 0) else (dx * dx + dy * dy) ** 0.5


def _overlap_or_near(a, b, d):
    """True if rects a and b overlap or come closer than d."""
    return a[0] < b[2] + d - 1e-9 and b[0] < a[2] + d - 1e-9 and a[1] < b[3] + d - 1e-9 and b[1] < a[3] + d - 1e-9


def gate_groups(pl: Placement):
    """Poly segments joined into groups that share one poly contact.

    In each gate column, gates of neighbouring rows (bottom to top: n, ni, pi, p) that carry the
    same net form one segment: one poly line through all of them.  A segment is ('np', net) when
    it holds n and p gates, else ('n', net) / ('p', net); g["rows"][column] names its rows.
    Neighbouring columns with the same segment join by a poly bar."""
    segs = {}
    cols = sorted({c for (_, c) in pl.gates})
    for c in cols:
        runs = []
        for k in STACK:
            g = pl.gates.get((k, c))
            if not g:
                continue
            between = STACK[STACK.index(runs[-1][0][-1]) + 1:STACK.index(k)] if runs else ()
            if runs and runs[-1][1] == g[0] and not any(m in pl.tok for m in between):
                runs[-1][0].append(k)             # the next row up carries the same net: one poly line
            else:
                runs.append(([k], g[0]))
        segs[c] = []
        for rows, net in runs:
            pols = {polarity(k) for k in rows}
            segs[c].append(("np" if len(pols) > 1 else pols.pop(), net, rows))
    groups = []
    for c in cols:
        for lab, net, rows in segs[c]:
            seg = (lab, net)
            g = next((g for g in groups if g["seg"] == seg and g["cols"][-1] == c - 2), None)
            if g:
                g["cols"].append(c)
            else:
                g = {"seg": seg, "cols": [c], "rows": {}}
                groups.append(g)
            g["rows"][c] = rows
    return groups


def poly_span(pl: Placement, g, c, yc):
    """(x0, y0, x1, y1) of group g's poly in column c with its contact at height yc (pad included)."""
    gates = [pl.gates[(k, c)] for k in g["rows"][c]]
    half = max(t[2] for t in gates) / 2
    x = tech.col_x(c)
    return (x - half, min([t[3] - R["poly.8"] for t in gates] + [yc - PAD_H / 2]),
            x + half, max([t[4] + R["poly.8"] for t in gates] + [yc + PAD_H / 2]))


def assign_poly_contacts(pl: Placement, groups, rng=None):
    """Choose a track row for each group's poly contact (licon.14, licon.9, poly.2, poly.4)."""
    def ok_row(g, j):
        y = tech.row_y(j)
        for c in g["cols"]:
            x = tech.col_x(c)
            box = (x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
            for k, rects in pl.diff_rects.items():
                gap = R["licon.14"] if polarity(k) == "n" else R["licon.9"]
                if any(_rect_gap(box, r) < gap - 1e-9 for r in rects):
                    return False
            # the poly line (and pad) may cross only its own rows' diffusion (poly.4)
            span = poly_span(pl, g, c, y)
            for k, rects in pl.diff_rects.items():
                if k not in g["rows"][c] and any(_overlap_or_near(span, r, R["poly.4"]) for r in rects):
                    return False
        return True

    cand = []
    for g in groups:
        kind = g["seg"][0]
        rows = [j for j in range(2, 14) if ok_row(g, j)]
        if kind == "n":
            rows.sort()
        elif kind == "p":
            rows.sort(reverse=True)
        else:
            rows.sort(key=lambda j: (abs(j - 7), j))
        if rng:
            rng.shuffle(rows)
        if not rows:
            raise AssemblyError(f"{pl.spec.name}: no row for the poly contact of {g['seg'][1]} at column {g['cols']}")
        g["pc_col"] = g["cols"][len(g["cols"]) // 2]
        cand.append(rows)

    order = sorted(range(len(groups)), key=lambda k: (groups[k]["cols"][0], groups[k]["seg"][0] != "n"))
    chosen = {}

    def conflict(k, j):
        g = groups[k]
        for m, jm in chosen.items():
            h = groups[m]
            shared = set(g["cols"]) & set(h["cols"])
            if shared:            # same column: n below p, rows 2 apart
                kinds = (g["seg"][0], h["seg"][0])
                if kinds == ("n", "p") and not jm >= j + 2:
                    return True
                if kinds == ("p", "n") and not j >= jm + 2:
                    return True
                # a line through both halves beside another in its column: only in tall cells, whose
                # inner n strip leaves the band between the halves for its contact (the poly check below)
                if ("np" in kinds and not pl.spec.tall) or kinds[0] == kinds[1]:
                    return True
                if any(_overlap_or_near(poly_span(pl, g, c, tech.row_y(j)), poly_span(pl, h, c, tech.row_y(jm)),
                                        R["poly.2"]) for c in shared):
                    return True
            if abs(g["pc_col"] - h["pc_col"]) == 2 and abs(j - jm) < 2:
                return True
            if g["pc_col"] == h["pc_col"] and abs(j - jm) < 2:
                return True
        return False

    def solve(idx):
        if idx == len(order):
            return True
        k = order[idx]
        for j in cand[k]:
            if not conflict(k, j):
                chosen[k] = j
                if solve(idx + 1):
                    return True
                del chosen[k]
        return False

    if not solve(0):
        raise AssemblyError(f"{pl.spec.name}: poly contacts cannot be placed in the mid band")
    for k, g in enumerate(groups):
        g["row"] = chosen[k]
    return groups


# ------------------------------------------------------------------------------------------
# In-cell router: kompa/draw/router.py; its fallback: kompa/draw/negotiate.py
# ------------------------------------------------------------------------------------------
def route_cell(pl: Placement, groups, seed_orders=60, negotiated=False):
    """Route every net; returns a Router.  Tries net orders until all nets connect.
    negotiated: route with rip-up and reroute instead (kompa/draw/negotiate.py), for dense cells
    the net-by-net router cannot finish at any width."""
    spec = pl.spec
    terminals = {}          # net -> list of node sets
    fixed = []              # (node, net)
    for (kind, c), (net, rows) in pl.contacts.items():
        nodes = {(LI, c, j) for j in rows}
        terminals.setdefault(net, []).append(nodes)
        fixed += [(n, net) for n in nodes]
    for g in groups:
        node = (LI, g["pc_col"], g["row"])
        terminals.setdefault(g["seg"][1], []).append({node})
        fixed.append((node, g["seg"][1]))
    rails = {"VGND": {(LI, i, 0) for i in range(1, pl.ncols)},
             "VPWR": {(LI, i, TOP_ROW) for i in range(1, pl.ncols)}}
    for net, nodes in rails.items():
        if net in terminals:
            terminals[net].insert(0, nodes)
        fixed += [(n, net) for n in nodes]
    for p in spec.pins:
        if p not in terminals:
            raise AssemblyError(f"{spec.name}: pin {p} touches no device")

    nets = sorted(terminals, key=lambda n: (n not in POWER, -len(terminals[n]), n))
    if negotiated:
        rt = fallback(pl, groups, terminals, fixed, nets, set(spec.pins))
        if rt is None:
            raise AssemblyError(f"{spec.name}: negotiated routing found no legal solution")
        return rt

    errs = []
    plain = _routes(pl, groups, terminals, fixed, nets, seed_orders, errs)
    rt = next(plain, None)
    if rt is None:
        raise AssemblyError(f"{errs[-1]} (after {seed_orders} net orders)")

    # pin access, the general rule (router.search_access): the first routing is kept when every
    # pin has an access spot; otherwise spots are reserved for the pins without one and the
    # cell is routed again (each time under the same net orders)
    def route(reserve):
        if not reserve:
            return rt
        try:
            return next(_routes(pl, groups, terminals, fixed, nets, seed_orders, [], reserve), None)
        except AssemblyError:
            return None
    found, miss = search_access(route, pl, groups, budget=40)
    if found is not None:
        return found
    # last: the remaining plain net orders, the first that leaves every pin an access spot
    for other in plain:
        if not unreachable_pins(other, spec):
            return other
    raise AssemblyError(f"{spec.name}: pins {', '.join(miss)} have no access spot for a router "
                        f"(met1 over their li1) under any of {seed_orders} net orders")


def _routes(pl, groups, terminals, fixed, nets, seed_orders, errs, reserve=None):
    """Routed Routers, one per net order that connects every net (the first order is the
    description's, then shuffles of a fixed seed).  reserve: {pin: (i, j)} access spots kept free
    (reserve_pin_access).  Orders that fail add their error to errs."""
    spec = pl.spec
    rng = random.Random(1)
    for attempt in range(seed_orders):
        order = list(nets)
        if attempt:
            rng.shuffle(order)
        rt = base_router(pl, groups, fixed)
        _enclose_licons(rt, pl, groups)
        reserve_pin_access(rt, pl, groups, reserve)
        try:
            for net in order:
                groups_left = [set(s) for s in terminals[net]]
                tree = groups_left.pop(0)
                while groups_left:
                    targets = set().union(*groups_left)
                    path = rt.route(net, tree, targets)
                    if path is None:
                        raise AssemblyError(f"{spec.name}: cannot route net {net}")
                    rt.commit(net, path)
                    hit = path[-1]
                    k = next(k for k, s in enumerate(groups_left) if hit in s)
                    tree |= set(path) | groups_left.pop(k)
                if net in spec.pins and not any(
                        l == LI and i % 2 and 2 <= j <= 13 for (l, i, j) in tree):
                    targets = {(LI, i, j) for i in range(1, pl.ncols, 2) for j in range(2, 14)}
                    path = rt.route(net, tree, targets, use_m1=False)
                    if path is None:
                        raise AssemblyError(f"{spec.name}: pin {net} cannot reach a pin track")
                    rt.commit(net, path)
            _grow_small(rt, pl, terminals)
            _fill_notches(rt)
        except AssemblyError as e:
            errs.append(e)
            continue
        yield rt


# ------------------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------------------
def draw_frame(lay, width, nwell=True, implants=True, hvtp=True, body_pins=True):
    """Parts every cell shares: boundary, area marker, rails, wells and implants."""
    H = tech.CELL_HEIGHT
    lay.rect("prBoundary", 0, 0, width, H)
    lay.rect("areaid.sc", 0, 0, width, H)
    rw = tech.RAIL_WIDTH / 2
    lay.rect("met1", 0, -rw, width, rw)
    lay.rect("met1", 0, H - rw, width, H + rw)
    lay.pin("met1", "VGND", 0, -rw, width, rw)
    lay.pin("met1", "VPWR", 0, H - rw, width, H + rw)
    lo, hi = tech.LI_RAIL
    lay.rect("li1", 0, lo, width, hi)
    lay.rect("li1", 0, H - hi, width, H - lo)
    nsites = int(round(width / tech.SITE_WIDTH))
    for k in range(nsites):
        x = tech.PIN_TRACK_OFFSET + k * tech.SITE_WIDTH
        lay.box("mcon", x, 0, CUT, CUT)
        lay.box("mcon", x, H, CUT, CUT)
    if nwell:
        lay.rect("nwell", -tech.NWELL_OVERHANG, tech.NWELL_Y, width + tech.NWELL_OVERHANG, H + tech.NWELL_OVERHANG)
    if body_pins:
        lay.pin("nwell", "VPB", 0, tech.NWELL_Y, width, H)
        lay.pin("pwell", "VNB", 0, 0, width, tech.NWELL_Y)
    if implants:
        lay.rect("nsdm", 0, 0, width, tech.NWELL_Y)
        lay.rect("psdm", 0, tech.NWELL_Y, width, H)
    if hvtp:
        lay.rect("hvtp", 0, tech.NWELL_Y, width, H)


def _merge_npc(boxes):
    boxes = [list(b) for b in boxes]
    changed = True
    while changed:
        changed = False
        for a in range(len(boxes)):
            for b in range(a + 1, len(boxes)):
                if _rect_gap(boxes[a], boxes[b]) < R["npc.2"] - 1e-9:
                    A, B = boxes[a], boxes[b]
                    boxes[a] = [min(A[0], B[0]), min(A[1], B[1]), max(A[2], B[2]), max(A[3], B[3])]
                    del boxes[b]
                    changed = True
                    break
            if changed:
                break
    return boxes


def assemble(spec: CellSpec):
    """Layout of a row-described cell.  Tries wider cells if the router needs room."""
    if spec.draw is not None:
        return spec.draw(spec)
    err = None
    # net-by-net routing at each width first; negotiated rip-up and reroute only if that fails
    # everywhere (so every cell that routed before keeps its layout)
    for negotiated in (False, True):
        for extra in range(0, 3):
            pl = Placement(spec, extra)
            try:
                groups = assign_poly_contacts(pl, gate_groups(pl))
                rt = route_cell(pl, groups, negotiated=negotiated)
            except AssemblyError as e:
                err = err if negotiated else e
                continue
            return _draw(pl, groups, rt)
    raise err


def _draw(pl, groups, rt):
    spec = pl.spec
    lay = Layout(spec.full)
    W = pl.width()
    # poly contacts and li1 grid nodes: the fold search's tie-break (kompa.bench.fold)
    lay.meta = {"sites": pl.sites, "width": W, "pins": {}, "poly_contacts": len(groups),
                "li_nodes": sum(1 for k in rt.owner if k[0] == LI)}
    draw_frame(lay, W)
    for kind in pl.diff_rects:
        for r in pl.diff_rects[kind]:
            lay.rect("diff", *r)
    for (kind, c), (net, rows) in pl.contacts.items():
        for j in rows:
            prim.licon(lay, tech.col_x(c), tech.row_y(j))
    # gate poly: each gate from its diffusion (plus end cap) to the contact row
    for g in groups:
        yc = tech.row_y(g["row"])
        for c in g["cols"]:
            x = tech.col_x(c)
            stack = [pl.gates[(k, c)] for k in g["rows"][c]]          # bottom to top
            for k, (_, _, l, y0, y1) in enumerate(stack):
                lo, hi = y0 - R["poly.8"], y1 + R["poly.8"]
                # toward the contact; where another gate of the line comes first, up to its end cap
                # (each gate's own length over its own diffusion)
                if yc > hi:
                    nxt = stack[k + 1][3] - R["poly.8"] if k + 1 < len(stack) else None
                    hi = nxt if nxt is not None and nxt < yc else yc
                if yc < lo:
                    prv = stack[k - 1][4] + R["poly.8"] if k > 0 else None
                    lo = prv if prv is not None and prv > yc else yc
                lay.rect("poly", x - l / 2, lo, x + l / 2, hi)
        if len(g["cols"]) > 1:
            lay.rect("poly", tech.col_x(g["cols"][0]), yc - PAD_H / 2, tech.col_x(g["cols"][-1]), yc + PAD_H / 2)
        prim.poly_contact(lay, tech.col_x(g["pc_col"]), yc, li=False)
    for box in _merge_npc([prim.npc_for(tech.col_x(g["pc_col"]), tech.row_y(g["row"])) for g in groups]):
        lay.rect("npc", *box)
    # li1 and met1 from the router
    nets_rects = {}
    for (layer, i, j), net in rt.owner.items():
        x, y = tech.col_x(i), tech.row_y(j)
        if layer == LI:
            r = (x - LI_W / 2, y - LI_W / 2, x + LI_W / 2, y + LI_W / 2)
            lay.rect("li1", *r)
            nets_rects.setdefault(net, []).append(r)
        else:
            lay.box("met1", x, y, M1_WX, M1_W)
    for (layer, a, b, net) in rt.edges:
        (i0, j0), (i1, j1) = sorted((a, b))
        x0, y0, x1, y1 = tech.col_x(i0), tech.row_y(j0), tech.col_x(i1), tech.row_y(j1)
        wx, wy = (LI_W, LI_W) if layer == LI else (M1_WX, M1_W)
        r = (x0 - wx / 2, y0 - wy / 2, x1 + wx / 2, y1 + wy / 2)
        lay.rect("li1" if layer == LI else "met1", *r)
        if layer == LI:
            nets_rects.setdefault(net, []).append(r)
    # licons enclosed sideways (cells with two rows in a half): li1 0.08 beyond the cut in x
    for (i, j) in sorted(rt.wide):
        net = rt.owner[(LI, i, j)]
        r = (tech.col_x(i) - CUT / 2 - R["li.5"], tech.row_y(j) - LI_W / 2,
             tech.col_x(i) + CUT / 2 + R["li.5"], tech.row_y(j) + LI_W / 2)
        lay.rect("li1", *r)
        nets_rects.setdefault(net, []).append(r)
    # li.3: four same-net li1 nodes in a square leave a 0.06 um hole between the columns; fill it
    for (layer, i, j), net in rt.owner.items():
        if layer == LI and all(rt.owner.get((LI, i + di, j + dj)) == net for di, dj in ((1, 0), (0, 1), (1, 1))):
            lay.rect("li1", tech.col_x(i), tech.row_y(j), tech.col_x(i + 1), tech.row_y(j + 1))
    for (i, j), net in rt.mcons.items():
        prim.mcon(lay, tech.col_x(i), tech.row_y(j))
    # signal pins: pin shapes over the net's li1, label on a pin track
    for p in spec.pins:
        nodes = sorted((i, j) for (l, i, j) in rt.nodes_of(p, LI) if i % 2 and 2 <= j <= 13)
        if not nodes:
            raise AssemblyError(f"{spec.name}: pin {p} has no li1 on a pin track")
        i, j = nodes[len(nodes) // 2]
        for r in nets_rects[p]:
            lay.rect("li1.pin", *r)
        lay.label("li1.label", p, tech.col_x(i), tech.row_y(j))
        lay.meta["pins"][p] = [tuple(r) for r in nets_rects[p]]
    # internal nets that benches probe (dynamic nodes): a text label (no pin shape, so no port)
    for net in getattr(spec, "dynamic_nodes", None) or []:
        nodes = sorted((i, j) for (l, i, j) in rt.nodes_of(net, LI))
        if net not in spec.pins and nodes:
            i, j = nodes[len(nodes) // 2]
            lay.label("li1.label", net, tech.col_x(i), tech.row_y(j))
    lay.meta["obs_li"] = [tuple(r) for n, rs in nets_rects.items() if n not in spec.pins for r in rs]
    lay.meta["has_met1"] = any(k[0] == M1 for k in rt.owner)
    return lay
