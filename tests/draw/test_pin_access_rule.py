"""The in-cell router's pin-access rule (kompa/draw/router.py search_access): every signal pin of a
routed cell has an access spot, a node of its li1 on a met1 row where an outside router's mcon and
met1 pad fit beside the cell's own met1 and mcons.  OpenROAD's view of the same thing, on every
cell: tests/views/test_pin_access.py."""
import pytest

from kompa import cells, tech
from kompa.draw import assembler
from kompa.draw.router import LI, M1, access_candidates, access_spots, search_access, unreachable_pins


def routed(name, first_only=False):
    spec = cells.get(name)
    pl = assembler.Placement(spec)
    groups = assembler.assign_poly_contacts(pl, assembler.gate_groups(pl))
    if first_only:                      # the first net order's routing, before the rule
        terminals, fixed, nets = _terms(pl, groups)
        return next(assembler._routes(pl, groups, terminals, fixed, nets, 60, [])), pl, groups
    return assembler.route_cell(pl, groups), pl, groups


def _terms(pl, groups):
    """terminals / fixed / nets as route_cell builds them (rails first)."""
    captured = {}
    orig = assembler._routes

    def spy(pl_, groups_, terminals, fixed, nets, *a, **k):
        captured.update(terminals=terminals, fixed=fixed, nets=nets)
        return orig(pl_, groups_, terminals, fixed, nets, *a, **k)
    assembler._routes = spy
    try:
        assembler.route_cell(pl, groups)
    finally:
        assembler._routes = orig
    return captured["terminals"], captured["fixed"], captured["nets"]


@pytest.mark.parametrize("name,pin", [("nand2_1", "B"), ("nor2_1", "B"), ("and4_1", "C")])
def test_rule_gives_the_blocked_pin_a_spot(name, pin):
    """These pins had no access spot in the first routing (OpenROAD: DRT-0073); the rule
    reserves one and the cell keeps its width."""
    first, pl, _ = routed(name, first_only=True)
    assert pin in unreachable_pins(first, cells.get(name)), f"{name}/{pin} was reachable without the rule"
    rt, pl2, _ = routed(name)
    assert unreachable_pins(rt, cells.get(name)) == []
    assert pl2.sites == pl.sites
    i, j = access_spots(rt, pin)[0]
    assert rt.owner[(LI, i, j)] == pin and j in tech.MET1_ROWS
    for di in (-1, 0, 1):
        for dj in (-1, 0, 1):
            assert rt.owner.get((M1, i + di, j + dj)) in (None, pin)
            assert (di == dj == 0 and rt.mcons.get((i, j)) in (None, pin)) or (i + di, j + dj) not in rt.mcons


def test_accessible_cell_routes_as_before():
    """inv_1's first routing already gives A and Y a spot: the rule reserves nothing."""
    rt, _, _ = routed("inv_1")
    first, _, _ = routed("inv_1", first_only=True)
    assert rt.reserved == {} and rt.owner == first.owner and rt.mcons == first.mcons


def test_search_access_reserves_in_turn():
    """search_access: the first pin without a spot gets its contacts' spots one after the other,
    breadth first, until a routing leaves every pin a spot; `budget` bounds the routings."""
    rt0, pl, groups = routed("and2_1", first_only=True)
    cands = access_candidates(pl, groups, "A")
    assert cands
    calls = []

    def route(reserve):
        calls.append(dict(reserve))
        return rt0 if not reserve else None           # every reserving routing fails
    rt, miss = search_access(route, pl, groups, budget=20)
    assert rt is None and miss == ["A"]
    assert calls == [{}] + [{"A": c} for c in cands[:6]]
    calls.clear()
    assert search_access(route, pl, groups, budget=1)[0] is None and calls == [{}]
