"""Channel router: constrained left-edge with doglegs, horizontal met3 (+ met1) tracks, vertical met2.

Layers (stated once): horizontal track segments are met3 (pitch tech.M3_PITCH), vertical
wires are met2 on the column grid x = x0 + 0.23 + 0.46 * c (the pin tracks).  Pins reach the
channel from li1 through mcon + via1 (kompa.macro) and enter it on met2 at its top or bottom
edge; a via2 joins a vertical to its met3 track.  With layers=("met3", "met1") (the macro's
tech.CHANNEL_LAYERS) every track holds two segment layers at the same y: met3 (via2 onto the
vertical) and met1 (via1 onto the vertical); the channel is free of other met1 (the rows' rails
end 0.325 inside it, a met1 track of 0.26 keeps 0.225 from them).  Segments of different nets on
one layer of a track keep tech.M3_MIN_GAP_COLS columns apart; the VCG still orders tracks (two
segments on one track, whatever their layers, sit at one depth, so a column's top and bottom
verticals must reach different tracks).

Algorithm (Deutsch's dogleg router on top of Hashimoto-Stevens left-edge):
  1. every net is cut at each of its terminal columns into subnets [c_i, c_i+1];
  2. vertical constraint graph (VCG) on subnets: at a column whose top terminal is net T and
     bottom terminal is net B != T, every subnet of T ending there must lie above every
     subnet of B ending there;
  3. tracks are filled from the top: a subnet may take the current track when all its VCG
     predecessors sit on tracks above and it keeps tech.M3_MIN_GAP_COLS columns from the
     segments of other nets on the track's layer (same-net subnets may touch: that restores the
     unbroken net when no dogleg is needed); candidates are taken by left edge, layer by layer
     (the first layer is filled, then the second from what is left ready);
  4. when no subnet can start a new track the remaining VCG has a cycle: one subnet of the
     cycle is cut at a free column (no terminal, not blocked, no other dogleg) inside it,
     a dogleg, and step 3 starts again.  A cycle with no free column is an error.

The track count is reported with the channel density (max number of nets whose span covers
a column), its lower bound (with L layers: ceil(density / L)), and the spaced density (spans
widened by the end-to-end gap), the bound one-layer left-edge reaches when the VCG is empty.

Not done: no track sharing between channels, no over-the-cell routing, no net reordering to
lower the count beyond the left-edge order; edge (left/right) terminals are not supported:
macro pins enter at the top and bottom boundary (kompa/macro/build.py).
"""
from dataclasses import dataclass, field

from kompa import tech
from kompa.errors import KompaError
from kompa.verify.worst import greatest, least

R = tech.RULES
P3 = tech.M3_PITCH
COLW = tech.M2_PITCH
GAP = tech.M3_MIN_GAP_COLS
M3_H = R["via2.1a"] + 2 * R["m3.4"]                  # met3 track height = via2 pad (0.33)
V2_M2 = (R["via2.1a"] + 2 * R["via2.4"], R["via2.1a"] + 2 * R["via2.4a"])   # met2 pad (x, y)
M1_H = R["via.1a"] + 2 * R["via.4a"]                  # met1 track height (0.26); 0.085 past the via at the ends
M1_END = R["via.1a"] / 2 + R["via.5a"]
V1_M2 = (R["via.1a"] + 2 * R["m2.4"], R["via.1a"] + 2 * R["m2.5"])        # met2 pad on a via1 (x, y)


class ChannelError(KompaError):
    pass


@dataclass
class Subnet:
    net: str
    left: int
    right: int
    track: int = None
    layer: int = 0                     # index into the route's layers


@dataclass
class ChannelRoute:
    ncols: int
    top: list
    bottom: list
    subnets: list
    tracks: int
    density: int
    density_spaced: int
    doglegs: list = field(default_factory=list)      # (column, net)
    layers: tuple = ("met3",)

    def verticals(self):
        """[(column, net, t_hi, t_lo, reaches_top, reaches_bottom)] in track units.

        Track t sits at depth t + 1 below the top edge; the top edge is depth 0 and the
        bottom edge depth tracks + 1."""
        out = []
        cols = {}
        for s in self.subnets:
            for c in (s.left, s.right):
                cols.setdefault((c, s.net), set()).add(s.track)
        for c in range(self.ncols):
            for net in {self.top[c], self.bottom[c]} - {None}:
                ts = cols.get((c, net), set())
                up = self.top[c] == net
                dn = self.bottom[c] == net
                depths = {t + 1 for t in ts}
                if up:
                    depths.add(0)
                if dn:
                    depths.add(self.tracks + 1)
                out.append((c, net, min(depths), max(depths), up, dn))
        for c, net in self.doglegs:
            ts = cols[(c, net)]
            out.append((c, net, min(ts) + 1, max(ts) + 1, False, False))
        return out


def density(top, bottom, widen=0):
    """Max over columns of nets whose [first, last + widen] span covers the column."""
    spans = {}
    for c, n in list(enumerate(top)) + list(enumerate(bottom)):
        if n is not None:
            lo, hi = spans.get(n, (c, c))
            spans[n] = (least([lo, c]), greatest([hi, c]))
    per_column = [sum(1 for lo, hi in spans.values() if hi > lo and lo <= c <= hi + widen)
                  for c in range(len(top) + widen)]
    return greatest(per_column + [0], what="channel column counts")


def _subnets(top, bottom, cuts):
    cols = {}
    for c, n in list(enumerate(top)) + list(enumerate(bottom)):
        if n is not None:
            cols.setdefault(n, set()).add(c)
    for n, extra in cuts.items():
        cols.setdefault(n, set()).update(extra)
    subs = []
    for n in sorted(cols):
        cs = sorted(cols[n])
        for a, b in zip(cs, cs[1:]):
            subs.append(Subnet(n, a, b))
    return subs


def _vcg(subs, top, bottom):
    """preds[i] = subnets that must lie above subnet i."""
    at = {}
    for i, s in enumerate(subs):
        at.setdefault((s.left, s.net), []).append(i)
        at.setdefault((s.right, s.net), []).append(i)
    preds = [set() for _ in subs]
    for c in range(len(top)):
        t, b = top[c], bottom[c]
        if t is None or b is None or t == b:
            continue
        for i in at.get((c, b), []):
            preds[i].update(at.get((c, t), []))
    return preds


def _left_edge(subs, preds, nlayers=1):
    """Assign tracks (and layers); returns the number of tracks or a cycle (list of subnet indices)."""
    for s in subs:
        s.track = None
        s.layer = 0
    left = set(range(len(subs)))
    track = 0
    order = sorted(range(len(subs)), key=lambda i: (subs[i].left, subs[i].right, subs[i].net))
    while left:
        ready = [i for i in order if i in left and not (preds[i] & left)]
        if not ready:
            return None, _find_cycle(left, preds)
        for layer in range(nlayers):
            placed = []              # (left, right, net) on this track's layer
            for i in ready:
                s = subs[i]
                if s.track is not None:
                    continue
                ok = True
                for (l, r, n) in placed:
                    if n == s.net:
                        if s.left < r and s.right > l:
                            ok = False
                    elif not (s.left >= r + GAP or s.right <= l - GAP):
                        ok = False
                    if not ok:
                        break
                if ok:
                    placed.append((s.left, s.right, s.net))
                    s.track = track
                    s.layer = layer
        for i in ready:
            if subs[i].track == track:
                left.discard(i)
        track += 1
    return track, None


def _find_cycle(left, preds):
    start = min(left)
    seen = []
    pos = {}
    i = start
    while i not in pos:
        pos[i] = len(seen)
        seen.append(i)
        i = min(preds[i] & left)
    return seen[pos[i]:]


def route_channel(top, bottom, blocked=(), name="channel", layers=("met3",)):
    """Route one channel.  top/bottom: per column the net entering there (or None).
    blocked: columns where no dogleg may go (power straps); layers: the segment layers of a
    track (met3, or met3 and met1)."""
    layers = tuple(layers)
    if not layers or any(l not in ("met3", "met1") for l in layers) or len(set(layers)) != len(layers):
        raise ChannelError(f"{name}: track layers {layers}: choose met3 and/or met1")
    if len(top) != len(bottom):
        raise ChannelError(f"{name}: top and bottom differ in length")
    ncols = len(top)
    blocked = set(blocked)
    for c in range(ncols):
        if c in blocked and (top[c] is not None or bottom[c] is not None):
            raise ChannelError(f"{name}: terminal on blocked column {c}")
    used = {c for c in range(ncols) if top[c] is not None or bottom[c] is not None} | blocked
    cuts = {}
    doglegs = []
    for _ in range(10 * ncols + 10):
        subs = _subnets(top, bottom, cuts)
        preds = _vcg(subs, top, bottom)
        ntracks, cycle = _left_edge(subs, preds, len(layers))
        if cycle is None:
            return ChannelRoute(ncols, list(top), list(bottom), subs, ntracks,
                                density(top, bottom), density(top, bottom, GAP - 1), doglegs, layers)
        best = None
        for i in cycle:
            s = subs[i]
            mid = (s.left + s.right) / 2
            for f in range(s.left + 1, s.right):
                if f not in used:
                    key = (abs(f - mid), f)
                    if best is None or key < best[0]:
                        best = (key, f, s.net)
        if best is None:
            nets = sorted({subs[i].net for i in cycle})
            raise ChannelError(f"{name}: vertical constraint cycle among {', '.join(nets)} "
                               "with no free column for a dogleg")
        _, f, net = best
        cuts.setdefault(net, set()).add(f)
        used.add(f)
        doglegs.append((f, net))
    raise ChannelError(f"{name}: dogleg insertion did not converge")


# ------------------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------------------
def channel_height(ntracks):
    return tech.snap((ntracks + 1) * P3)


def col_x(x0, c):
    return tech.snap(x0 + tech.PIN_TRACK_OFFSET + c * COLW)


def draw_channel(lay, route, x0, y_bot, shapes=None):
    """Draw a routed channel whose bottom edge is y_bot; returns its top edge.

    shapes, if given, collects (layer, rect, net) for the connectivity check."""
    out = []
    y_top = tech.snap(y_bot + channel_height(route.tracks))

    def ty(depth):
        return tech.snap(y_top - depth * P3)

    vias = set()
    for s in route.subnets:
        y = ty(s.track + 1)
        layer = route.layers[s.layer]
        if layer == "met3":
            r = (col_x(x0, s.left) - M3_H / 2, y - M3_H / 2, col_x(x0, s.right) + M3_H / 2, y + M3_H / 2)
        else:
            r = (col_x(x0, s.left) - M1_END, y - M1_H / 2, col_x(x0, s.right) + M1_END, y + M1_H / 2)
        out.append((layer, r, s.net))
        vias |= {(c, s.track + 1, layer, s.net) for c in (s.left, s.right)}
    w = tech.M2_WIDTH
    for c, net, d_hi, d_lo, up, dn in route.verticals():
        x = col_x(x0, c)
        ya, yb = ty(d_lo), ty(d_hi)
        out.append(("met2", (x - w / 2, ya, x + w / 2, yb), net))
    for c, d, layer, net in sorted(vias):
        x, y = col_x(x0, c), ty(d)
        v, pad = (R["via2.1a"], V2_M2) if layer == "met3" else (R["via.1a"], V1_M2)
        out.append(("via2" if layer == "met3" else "via", (x - v / 2, y - v / 2, x + v / 2, y + v / 2), net))
        out.append(("met2", (x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2), net))
    for layer, r, net in out:
        lay.rect(layer, *r)
    if shapes is not None:
        shapes += out
    return y_top


# ------------------------------------------------------------------------------------------
# Connectivity check on drawn shapes (net-blind: nets are only read at the terminals)
# ------------------------------------------------------------------------------------------
SPACING = {"met1": R["m1.2"], "met2": R["m2.2"], "met3": R["m3.2"]}
VIA_LAYERS = {"mcon": ("li1", "met1"), "via": ("met1", "met2"), "via2": ("met2", "met3")}


def _touch(a, b, gap=0.0):
    return a[0] <= b[2] + gap and b[0] <= a[2] + gap and a[1] <= b[3] + gap and b[1] <= a[3] + gap


def _gap(a, b):
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    return (dx * dx + dy * dy) ** 0.5


def connectivity(shapes, terminals, eps=1e-6):
    """Components of the drawn metal; returns (opens, shorts, spacing).

    shapes: (layer, rect, net) with net ignored except for reporting.
    terminals: (net, layer, x, y) points that must be on metal of their net.
    opens: nets whose terminals fall into more than one component (or on no metal);
    shorts: components holding terminals of more than one net;
    spacing: pairs of shapes of different components on one layer closer than the rule."""
    n = len(shapes)
    parent = list(range(n))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def union(i, j):
        a, b = find(i), find(j)
        if a != b:
            parent[a] = b

    by_layer = {}
    for i, (layer, r, _) in enumerate(shapes):
        by_layer.setdefault(layer, []).append(i)
    B = 2.0

    def buckets(idx):
        grid = {}
        for i in idx:
            r = shapes[i][1]
            for bx in range(int(r[0] // B) - 1, int(r[2] // B) + 2):
                for by in range(int(r[1] // B) - 1, int(r[3] // B) + 2):
                    grid.setdefault((bx, by), []).append(i)
        return grid

    pairs = set()
    grids = {l: buckets(idx) for l, idx in by_layer.items()}
    for layer, grid in grids.items():
        for cell in grid.values():
            for a in range(len(cell)):
                for b in range(a + 1, len(cell)):
                    pairs.add((min(cell[a], cell[b]), max(cell[a], cell[b])))
    for i, j in pairs:
        if _touch(shapes[i][1], shapes[j][1], eps):
            union(i, j)
    for via, (lo, hi) in VIA_LAYERS.items():
        for i in by_layer.get(via, []):
            r = shapes[i][1]
            for layer in (lo, hi):
                cand = set()
                for bx in range(int(r[0] // B) - 1, int(r[2] // B) + 2):
                    for by in range(int(r[1] // B) - 1, int(r[3] // B) + 2):
                        cand.update(grids.get(layer, {}).get((bx, by), []))
                for j in cand:
                    if _touch(r, shapes[j][1], -eps):
                        union(i, j)
    comp_nets = {}
    net_comps = {}
    opens = []
    for net, layer, x, y in terminals:
        hit = [i for i in by_layer.get(layer, []) if
               shapes[i][1][0] - eps <= x <= shapes[i][1][2] + eps and shapes[i][1][1] - eps <= y <= shapes[i][1][3] + eps]
        if not hit:
            opens.append(f"{net}: terminal ({x:.3f}, {y:.3f}) on no {layer}")
            continue
        c = find(hit[0])
        comp_nets.setdefault(c, set()).add(net)
        net_comps.setdefault(net, set()).add(c)
    opens += [f"{net}: {len(cs)} pieces" for net, cs in net_comps.items() if len(cs) > 1]
    shorts = [" + ".join(sorted(ns)) for ns in comp_nets.values() if len(ns) > 1]
    spacing = []
    for i, j in pairs:
        layer = shapes[i][0]
        if layer in SPACING and find(i) != find(j) and _gap(shapes[i][1], shapes[j][1]) < SPACING[layer] - eps:
            spacing.append(f"{layer} {shapes[i][2]}/{shapes[j][2]} at {shapes[i][1]} {shapes[j][1]}")
    return opens, shorts, spacing


def channel_terminals(route, x0, y_bot):
    y_top = y_bot + channel_height(route.tracks)
    out = []
    for c in range(route.ncols):
        if route.top[c] is not None:
            out.append((route.top[c], "met2", col_x(x0, c), y_top))
        if route.bottom[c] is not None:
            out.append((route.bottom[c], "met2", col_x(x0, c), y_bot))
    return out


def random_channel(rng, ncols, nnets, fill=0.7, blocked_every=0):
    """A random channel problem: each net gets 2..4 terminals on random free slots."""
    top, bottom = [None] * ncols, [None] * ncols
    blocked = {c for c in range(ncols) if blocked_every and c % blocked_every == blocked_every - 1}
    slots = [(side, c) for side in (0, 1) for c in range(ncols) if c not in blocked]
    rng.shuffle(slots)
    budget = int(len(slots) * fill)
    k = 0
    for n in range(nnets):
        m = rng.randint(2, 4)
        if k + m > budget:
            break
        for side, c in slots[k:k + m]:
            (top if side == 0 else bottom)[c] = f"n{n}"
        k += m
    return top, bottom, blocked
