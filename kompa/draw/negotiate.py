"""Negotiated-congestion routing for the in-cell router (the assembler's fallback).

The assembler first routes net by net on the li1/met1 grid, trying net orders; a net that finds
no path ends the attempt.  Dense cells (transmission-gate muxes, where the same nets sit in the
n row and the p row at different columns) can fail under every order.  This fallback is the
PathFinder scheme: every net is routed with the other nets' wiring treated as a soft cost
instead of a wall; nodes that end up shared get a growing history cost, and nets are ripped up
and rerouted until no two nets conflict.  The fixed parts (contacts, their li1 strips, poly
contacts and rails) stay hard obstacles, and the final result is checked against the same
spacing rules the net-by-net router obeys (Router.free_for / via_ok), so nothing it returns is
less legal than the first router's output.
"""
from kompa import tech
from kompa.draw.router import (AssemblyError, _enclose_licons, _grow_small, _fill_notches, _halo, base_router,
                               grid_free, planar_steps, reserve_pin_access, search_access, shortest_path, via_free)

LI, M1 = 0, 1
TOP_ROW = tech.N_TRACKS - 1


class Negotiator:
    def __init__(self, base, ncols):
        self.base = base                  # Router holding only the fixed parts
        self.ncols = ncols
        self.hard = dict(base.owner)      # node -> net
        self.hard.update({n: net for n, net in base.reserved.items() if n not in self.hard})   # pin access spots
        self.hist = {}
        self.pres = 0.6
        self.users = {}                   # node -> {net: count} of routed (soft) nodes
        self.vias = {}                    # (i, j) -> {net: count}

    # --- occupancy -------------------------------------------------------------------------
    def _add(self, net, path, sign):
        for a, b in zip(path, path[1:]):
            if a[0] != b[0]:
                d = self.vias.setdefault((a[1], a[2]), {})
                d[net] = d.get(net, 0) + sign
        for n in set(path):
            if n in self.hard:
                continue
            d = self.users.setdefault(n, {})
            d[net] = d.get(net, 0) + sign

    def _others(self, node, net):
        d = self.users.get(node)
        return sum(1 for k, v in d.items() if v > 0 and k != net) if d else 0

    # --- legality of one step (hard parts only) and its congestion cost --------------------
    def _hard_ok(self, layer, i, j, net):
        return grid_free(layer, i, j, net, self.ncols, (self.hard,))

    def _node_cost(self, layer, i, j, net):
        c = sum(self._others(h, net) for h in _halo(layer, i, j))
        return (1.0 + self.hist.get((layer, i, j), 0.0)) * (1.0 + self.pres * c)

    def _via_cost(self, i, j, net):
        c = 0
        for di in (-1, 0, 1):
            for dj in (-1, 0, 1):
                d = self.vias.get((i + di, j + dj))
                if d:
                    c += sum(1 for k, v in d.items() if v > 0 and (k != net or (di or dj)))
        return c

    def _via_hard_ok(self, i, j, net):
        return via_free(self.base.mcons, i, j, net, self._hard_ok)

    def route(self, net, tree, targets, use_m1=True):
        def steps(node, prev):
            layer, i, j = node
            for nxt, base in planar_steps(node):
                if self._hard_ok(*nxt, net):
                    yield nxt, base * self._node_cost(*nxt, net)
            if use_m1 and self._via_hard_ok(i, j, net):
                nxt = (M1 if layer == LI else LI, i, j)
                yield nxt, 6.0 * (1.0 + self.pres * 2 * self._via_cost(i, j, net)) * self._node_cost(*nxt, net)
        return shortest_path(tree, targets, steps)

    # --- conflicts of the current solution --------------------------------------------------
    def conflicts(self):
        bad = set()
        owner = {}
        for n, d in self.users.items():
            live = [k for k, v in d.items() if v > 0]
            if len(live) > 1:
                bad.add(n)
            elif live:
                owner[n] = live[0]
        for n, net in owner.items():
            for h in _halo(*n):
                o = owner.get(h) or self.hard.get(h)
                if o not in (None, net):
                    bad.add(n)
        vias = {k: [n for n, v in d.items() if v > 0] for k, d in self.vias.items()}
        vias = {k: v for k, v in vias.items() if v}
        for (i, j), nets in vias.items():
            if len(nets) > 1:
                bad.add((LI, i, j))
            for di in (-1, 0, 1):
                for dj in (-1, 0, 1):
                    if (di or dj) and ((i + di, j + dj) in vias or (i + di, j + dj) in self.base.mcons):
                        bad.add((LI, i, j))
        return bad


def negotiate(base, ncols, nets, terminals, pins, iters=60):
    """Route nets (in order) over the fixed parts held by `base` (a Router).  Returns
    {net: [paths]} with no conflicts, or None."""
    ng = Negotiator(base, ncols)
    paths = {net: [] for net in nets}
    pin_targets = {(LI, i, j) for i in range(1, ncols, 2) for j in range(2, 14)}
    for it in range(iters):
        for net in nets:
            for p in paths[net]:
                ng._add(net, p, -1)
            paths[net] = []
            groups_left = [set(s) for s in terminals[net]]
            tree = set(groups_left.pop(0))
            while groups_left:
                targets = set().union(*groups_left)
                path = ng.route(net, tree, targets)
                if path is None:
                    return None
                paths[net].append(path)
                ng._add(net, path, +1)
                hit = path[-1]
                k = next(k for k, s in enumerate(groups_left) if hit in s)
                tree |= set(path) | groups_left.pop(k)
            if net in pins and not any(l == LI and i % 2 and 2 <= j <= 13 for (l, i, j) in tree):
                path = ng.route(net, tree, pin_targets, use_m1=False)
                if path is None:
                    return None
                paths[net].append(path)
                ng._add(net, path, +1)
        bad = ng.conflicts()
        if not bad:
            return paths
        for n in bad:
            ng.hist[n] = ng.hist.get(n, 0.0) + 1.0
        ng.pres *= 1.4
    return None


def fallback(pl, groups, terminals, fixed, nets, pins):
    """The assembler's last resort for one placement: negotiated routing, first with the poly
    contacts' li1 enclosure taken sideways (it then blocks one row of the mid band instead of
    three), then with it vertical as the first router does.  A result that leaves a pin without
    an access spot is routed again with spots reserved (router.search_access, the rule the
    net-by-net router follows).  Returns a Router or None."""
    def route(reserve):
        for horizontal in (True, False):
            rt = _negotiated(pl, groups, terminals, fixed, nets, pins, horizontal, reserve)
            if rt is not None:
                return rt
        return None
    return search_access(route, pl, groups, budget=12)[0]


def _negotiated(pl, groups, terminals, fixed, nets, pins, horizontal, reserve):
    rt = base_router(pl, groups, fixed)
    try:
        _enclose_licons(rt, pl, groups, horizontal_first=horizontal)
        reserve_pin_access(rt, pl, groups, reserve)
    except AssemblyError:
        return None
    hard = set(rt.owner)
    paths = negotiate(rt, pl.ncols, nets, terminals, pins)
    if paths is None:
        return None
    try:
        for net in nets:
            for p in paths[net]:
                rt.commit(net, p)
        for (l, i, j), net in rt.owner.items():
            if (l, i, j) not in hard and not rt.free_for(l, i, j, net):
                raise AssemblyError(f"{pl.spec.name}: negotiated route breaks spacing at {(l, i, j)}")
        for (i, j), net in rt.mcons.items():
            if any((i + di, j + dj) in rt.mcons for di in (-1, 0, 1) for dj in (-1, 0, 1) if di or dj):
                raise AssemblyError(f"{pl.spec.name}: negotiated route puts vias too close at {(i, j)}")
        _grow_small(rt, pl, terminals)
        _fill_notches(rt)
    except AssemblyError:
        return None
    return rt
