"""The in-cell router: a maze router on li1 (with met1 as a second layer) over the cell's grid,
and the clean-ups after it (licon enclosure, notches, small shapes, pin access spots).

Used by the assembler (kompa/draw/assembler.py) and by its fallback, the negotiated rip-up
and reroute (kompa/draw/negotiate.py)."""
import heapq

from kompa import tech
from kompa.draw.cell import POWER

R = tech.RULES
CUT = R["licon.1"]
TOP_ROW = tech.N_TRACKS - 1


def _halo(layer, i, j):
    """Grid nodes that may not hold another net when (layer, i, j) is used."""
    if layer == LI:
        return [(LI, i + d, j) for d in (-1, 0, 1)]
    return [(M1, i + di, j + dj) for di in (-1, 0, 1) for dj in (-1, 0, 1)]


def grid_free(layer, i, j, net, ncols, maps):
    """May net use grid node (layer, i, j)?  Inside the grid, li on a rail row only where the first
    map gives it to net, met1 on its rows only, and no map (node -> net) holds another net in the
    node's halo."""
    if not 1 <= i <= ncols - 1 or not 0 <= j <= TOP_ROW:
        return False
    if layer == LI:
        if j in (0, TOP_ROW) and maps[0].get((LI, i, j)) != net:
            return False
    elif j not in tech.MET1_ROWS:
        return False
    return all(m.get(h) in (None, net) for h in _halo(layer, i, j) for m in maps)


class AssemblyError(Exception):
    pass


LI, M1 = 0, 1


def shortest_path(tree, targets, steps):
    """Dijkstra from every node of `tree` to the nearest node of `targets` not in the tree.
    steps(node, prev) yields the legal moves (next node, cost) from node; prev maps each
    reached node to the one before it.  Returns the path (a list of nodes) or None."""
    dist = {n: 0.0 for n in tree}
    prev = {}
    heap = [(0.0, n) for n in tree]
    heapq.heapify(heap)
    while heap:
        d, node = heapq.heappop(heap)
        if d > dist.get(node, 1e18):
            continue
        if node in targets and node not in tree:
            path = [node]
            while path[-1] in prev:
                path.append(prev[path[-1]])
            return path[::-1]
        for nxt, cost in steps(node, prev):
            nd = d + cost
            if nd < dist.get(nxt, 1e18):
                dist[nxt] = nd
                prev[nxt] = node
                heapq.heappush(heap, (nd, nxt))
    return None


def via_free(mcons, i, j, net, free):
    """True if net may have an mcon at (i, j): its own is there already, or no mcon sits there or
    next to it (ct.2) and free(layer, i, j, net) holds on li1 and met1."""
    if (i, j) in mcons:
        return mcons[(i, j)] == net
    if any((di or dj) and (i + di, j + dj) in mcons for di in (-1, 0, 1) for dj in (-1, 0, 1)):
        return False
    return free(LI, i, j, net) and free(M1, i, j, net)


def planar_steps(node):
    """The four moves within a layer from node and their base costs (li1 1.0 along a row, 1.2
    across rows; met1 1.6)."""
    layer, i, j = node
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        yield (layer, i + di, j + dj), (1.6 if layer == M1 else (1.2 if dj else 1.0))


def base_router(pl, groups, fixed):
    """A Router holding the fixed parts of a placement: rails, contacts and their licon strips,
    poly contacts (fixed: [(node, net)])."""
    rt = Router(pl.ncols, pl.spec.name)
    for n, net in fixed:
        rt.claim(*n, net)
    for (kind, c), (net, rows) in pl.contacts.items():
        for j0, j1 in zip(rows, rows[1:]):
            rt.edges.add((LI, (c, j0), (c, j1), net))
        rt.licon_nodes |= {(c, j) for j in rows}
    for g in groups:
        rt.licon_nodes.add((g["pc_col"], g["row"]))
    return rt


class Edges(dict):
    """A set of wire segments that iterates in the order they were added.  A plain set of tuples
    holding net names would iterate in an order set by Python's string hashing (PYTHONHASHSEED),
    and the layout lists its shapes in this order: the same cell would list them differently in
    two processes (the geometry is the same)."""

    def add(self, edge):
        self[edge] = None


class Router:
    def __init__(self, ncols, name):
        self.ncols = ncols
        self.name = name
        self.owner = {}          # (layer, i, j) -> net
        self.edges = Edges()     # (layer, (i, j), (i2, j2), net), in the order they were added
        self.mcons = {}          # (i, j) -> net
        self.licon_nodes = set()
        self.reserved = {}       # (M1, i, j) -> pin net: a pin's access spot, kept free of other nets' met1 (not drawn)
        self.wide = set()        # (i, j) licon nodes whose li1 encloses them sideways (li.5 in x): no extra node

    def claim(self, layer, i, j, net):
        cur = self.owner.get((layer, i, j))
        if cur not in (None, net):
            raise AssemblyError(f"{self.name}: {net} and {cur} collide at column {i} row {j}")
        self.owner[(layer, i, j)] = net

    def free_for(self, layer, i, j, net):
        return grid_free(layer, i, j, net, self.ncols, (self.owner,) if layer == LI else (self.owner, self.reserved))

    def via_ok(self, i, j, net):
        return via_free(self.mcons, i, j, net, self.free_for)

    def route(self, net, tree, targets, use_m1=True):
        """Shortest path from the tree (set of (layer,i,j)) to any target node."""
        def steps(node, prev):
            layer, i, j = node
            for nxt, cost in planar_steps(node):
                if self.free_for(*nxt, net):
                    yield nxt, cost
            if use_m1 and self.via_ok(i, j, net) and not _via_behind(prev, node, i, j):
                yield (M1 if layer == LI else LI, i, j), 6.0
        return shortest_path(tree, targets, steps)

    def commit(self, net, path):
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                self.mcons[(a[1], a[2])] = net
            else:
                self.edges.add((a[0], (a[1], a[2]), (b[1], b[2]), net))
        for n in path:
            self.claim(*n, net)

    def nodes_of(self, net, layer=None):
        return {k for k, v in self.owner.items() if v == net and (layer is None or k[0] == layer)}


def _via_behind(prev, node, i, j, depth=3):
    """True if the path leading to `node` changed layer within one column and row of (i, j) in
    its last few steps: two vias of one path that close break ct.2 (mcon spacing)."""
    cur = node
    for _ in range(depth):
        p = prev.get(cur)
        if p is None:
            return False
        if p[0] != cur[0] and max(abs(p[1] - i), abs(p[2] - j)) <= 1 and (p[1], p[2]) != (i, j):
            return True
        cur = p
    return False


def access_candidates(pl, groups, pin):
    """Grid nodes where pin's access spot may go before routing: its poly contacts on a met1 row
    (pin tracks: gate columns are odd), then its diffusion contacts on a met1 row (contact
    columns), both li1 terminals the router gives the pin's net anyway."""
    out = [(g["pc_col"], g["row"]) for g in groups
           if g["seg"][1] == pin and g["pc_col"] % 2 and g["row"] in tech.MET1_ROWS]
    for (kind, c), (net, rows) in sorted(pl.contacts.items(), key=lambda kv: kv[0][::-1]):
        if net == pin:
            mid = (len(rows) - 1) / 2
            out += [(c, j) for j in sorted(rows, key=lambda j: (abs(rows.index(j) - mid), j))
                    if j in tech.MET1_ROWS and (c, j) not in out]
    return out


def reserve_pin_access(rt, pl, groups, auto=None):
    """Keep an access spot free for each pin the cell's route_hint["pin_access"] names
    (a list of input pins, or True for every input), and at each spot of `auto` ({pin: (i, j)},
    the assembler's general rule, see search_access).

    A router outside the cell reaches an li1 pin with an mcon and a met1 pad; the pad needs
    the spacing to the cell's own met1 (LEF OBS).  A hinted pin's spot is over its poly contact:
    on a pin track (gate columns are odd: x = 0.23 + k * 0.46) and on a met1 row.  The met1 node
    above a spot is reserved for the pin: no other net's met1 or mcon may come within one column
    or row of it (the same halo Router.free_for keeps between two nets).  Nothing is drawn there.
    Cells without the hint and without `auto` route exactly as before."""
    pins = (pl.spec.route_hint or {}).get("pin_access", ())
    if pins is True:
        pins = pl.spec.inputs
    for p in pins:
        if p not in pl.spec.inputs:
            raise AssemblyError(f"{pl.spec.name}: pin_access names {p}, not an input pin")
        cands = [g for g in groups if g["seg"][1] == p and g["pc_col"] % 2 and g["row"] in tech.MET1_ROWS]
        if not cands:
            raise AssemblyError(f"{pl.spec.name}: pin {p} has no poly contact on a pin track and met1 row")
        for g in cands:
            i, j = g["pc_col"], g["row"]
            if _spot_free(rt, i, j, p):
                rt.reserved[(M1, i, j)] = p
                break
        else:
            raise AssemblyError(f"{pl.spec.name}: no free met1 spot over a poly contact of {p}")
    for p, (i, j) in sorted((auto or {}).items()):
        if p in pins:
            continue
        if not _spot_free(rt, i, j, p):
            raise AssemblyError(f"{pl.spec.name}: the access spot of pin {p} at column {i} row {j} is not free")
        rt.reserved[(M1, i, j)] = p


def search_access(route, pl, groups, budget, per_pin=6):
    """The general pin-access rule: the first routed cell (route({})) is kept when every pin has an
    access spot (access_spots); otherwise the first pin without one gets a reserved spot over one
    of its contacts (access_candidates, up to per_pin of them, in turn), the cell is routed again,
    and so on for the pins still without a spot, breadth first, at most `budget` routings.
    route(reserve) returns a Router or None.  Returns (Router or None, the pins the first routing
    left without a spot)."""
    queue, seen, first_miss = [{}], set(), None
    while queue and budget > 0:
        res = queue.pop(0)
        key = tuple(sorted(res.items()))
        if key in seen:
            continue
        seen.add(key)
        budget -= 1
        rt = route(res)
        if rt is None:
            continue
        miss = [p for p in unreachable_pins(rt, pl.spec) if p not in res]
        if first_miss is None:
            first_miss = miss
        if not miss:
            return rt, first_miss
        p = miss[0]
        for spot in access_candidates(pl, groups, p)[:per_pin]:
            queue.append({**res, p: spot})
    return None, first_miss or []


def _spot_free(rt, i, j, p):
    return rt.free_for(M1, i, j, p) and not any(
        (i + di, j + dj) in rt.mcons for di in (-1, 0, 1) for dj in (-1, 0, 1))


def access_spots(rt, net):
    """Grid nodes (i, j) where a router outside the cell can reach net from met1: net's li1 on a
    met1 row (MET1_ROWS) with net's own mcon there, or room for one: no mcon on the eight
    nodes around it (ct.2: 0.23 / 0.34 apart the cuts come 0.06 / 0.18 close) and no other net's
    met1 (or reserved spot) within one column and row of the met1 pad (Router.free_for's halo;
    the pad of the kit's L1M1 via is 0.29 x 0.23 like the in-cell met1, so the halo keeps met1.2)."""
    out = []
    for (layer, i, j), n in rt.owner.items():
        if layer != LI or n != net or j not in tech.MET1_ROWS:
            continue
        if rt.mcons.get((i, j)) == net:
            out.append((i, j))
        elif (i, j) not in rt.mcons and not any(
                (i + di, j + dj) in rt.mcons for di in (-1, 0, 1) for dj in (-1, 0, 1) if di or dj) \
                and rt.free_for(M1, i, j, net):
            out.append((i, j))
    return sorted(out)


def unreachable_pins(rt, spec):
    """Signal pins of spec with no access spot (access_spots) in the routed cell."""
    return [p for p in spec.pins if not access_spots(rt, p)]


def _enclose_licons(rt, pl, groups, horizontal_first=False):
    """li.5: li1 must pass every licon by 0.08 on both sides of one axis.  Strips of
    diffusion licons take one more node at each end; a poly contact takes the nodes
    above and below it (or left and right when those are taken; left and right first
    with horizontal_first).

    Cells with two rows in a half (pl.spec.ni / pi) are denser: there every licon's li1 is
    drawn 0.08 wider on both sides in x instead (rt.wide).  That takes no grid node: the
    neighbours in its row are kept free by the router's halo anyway, and the next column
    but one stays li.3 away (0.46 - 0.165 - 0.085 = 0.21)."""
    if pl.spec.tall_strips():
        _enclose_wide(rt, pl, groups)
        return
    for (kind, c), (net, rows) in pl.contacts.items():
        for j, nb in ((rows[0], rows[0] - 1), (rows[-1], rows[-1] + 1)):
            if not rt.free_for(LI, c, nb, net):
                raise AssemblyError(f"{pl.spec.name}: no li1 room beyond the contacts at column {c}")
            rt.claim(LI, c, nb, net)
            rt.edges.add((LI, (c, j), (c, nb), net))
    for g in groups:
        i, j, net = g["pc_col"], g["row"], g["seg"][1]
        pairs = (((i, j - 1), (i, j + 1)), ((i - 1, j), (i + 1, j)))
        for pair in (pairs[::-1] if horizontal_first else pairs):
            if all(rt.free_for(LI, a, b, net) for a, b in pair):
                for a, b in pair:
                    rt.claim(LI, a, b, net)
                    rt.edges.add((LI, (i, j), (a, b), net))
                break
        else:
            raise AssemblyError(f"{pl.spec.name}: no li1 room around the poly contact of {net}")


def _enclose_wide(rt, pl, groups):
    """li.5 for cells with two rows in a half: every licon strip's li1 0.08 wider on both sides in
    x (rt.wide), except where a strip of another net two columns away in the same row is wide too
    (0.46 - 2 x 0.165 < li.3): then one of the two takes the nodes above and below instead."""
    strips = [(c, list(rows), net) for (kind, c), (net, rows) in sorted(pl.contacts.items(), key=lambda kv: kv[0][::-1])]
    strips += [(g["pc_col"], [g["row"]], g["seg"][1]) for g in groups]
    strips.sort(key=lambda s: (s[0], s[1]))
    owner = {}                                     # (i, j) -> net of the wide nodes so far

    def clash(c, rows, net):
        return any(owner.get((c + d, j)) not in (None, net) for d in (-2, 2) for j in rows)

    def vertical(c, rows, net):
        ends = [(c, rows[0] - 1), (c, rows[-1] + 1)]
        if not all(rt.free_for(LI, i, j, net) for i, j in ends):
            return False
        for (i, j), r in zip(ends, (rows[0], rows[-1])):
            rt.claim(LI, i, j, net)
            rt.edges.add((LI, (c, r), (i, j), net))
        return True

    for c, rows, net in strips:
        if not clash(c, rows, net):
            owner.update({(c, j): net for j in rows})
        elif not vertical(c, rows, net):
            # turn the wide neighbours that clash into vertical ones
            for d in (-2, 2):
                for j in rows:
                    o = owner.get((c + d, j))
                    if o not in (None, net):
                        nb = [s for s in strips if s[0] == c + d and j in s[1]][0]
                        for jj in nb[1]:
                            owner.pop((c + d, jj), None)
                        if not vertical(*nb):
                            raise AssemblyError(f"{pl.spec.name}: no li1 room to enclose the licons at column {c + d}")
            owner.update({(c, j): net for j in rows})
    rt.wide |= set(owner)


def _fill_notches(rt):
    """Join same-net nodes that sit too close to stand apart (li1 side by side, met1 side
    by side or stacked), so no notch narrower than the spacing rule is left."""
    for (layer, i, j), net in list(rt.owner.items()):
        nbrs = [(1, 0)] if layer == LI else [(1, 0), (0, 1)]
        for di, dj in nbrs:
            if rt.owner.get((layer, i + di, j + dj)) == net:
                rt.edges.add((layer, (i, j), (i + di, j + dj), net))


def _li_neighbours(rt, net, node):
    i, j = node
    out = []
    for (l, a, b, n) in rt.edges:
        if l == LI and n == net:
            if a == node:
                out.append(b)
            elif b == node:
                out.append(a)
    return out


def _grow_small(rt, pl, terminals):
    """Give every li1 piece room for li.5 (licon enclosure) and li.6 (area)."""
    for net in terminals:
        if net in POWER:
            continue
        nodes = [(i, j) for (l, i, j) in rt.nodes_of(net, LI)]
        if nodes and all(n in rt.wide for n in nodes):
            continue                  # licons enclosed sideways: each li1 piece is 0.33 x 0.17 (li.6)
        if len(nodes) >= 2 and all(_li_neighbours(rt, net, n) for n in nodes if n in rt.licon_nodes - rt.wide):
            continue
        for n in nodes:
            if (_li_neighbours(rt, net, n) or n in rt.wide) and len(nodes) >= 2:
                continue
            i, j = n
            for di, dj in ((0, 1), (0, -1), (1, 0), (-1, 0)):
                if rt.free_for(LI, i + di, j + dj, net) and 1 <= j + dj <= TOP_ROW - 1:
                    rt.claim(LI, i + di, j + dj, net)
                    rt.edges.add((LI, n, (i + di, j + dj), net))
                    nodes.append((i + di, j + dj))
                    break
            else:
                raise AssemblyError(f"{pl.spec.name}: no room to grow li1 of {net} at column {i} row {j}")
