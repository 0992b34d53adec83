"""Issue 49: internal energy at a large load. inv_4's A -> Y rise_power at its largest slew and load
([6,6]: 1.5 ns, 0.32 pF) in the committed Liberty against the Liberty check's deck, which integrates
the supply over the whole settled phase and takes off C_L * VDD * the output's rise over it (charge
conservation, not the characterizer's window: kompa/signoff/deck_comb.py). The committed value must be
within the check's 15 %; the old convention's value (tests/cases/energy_old_convention.toml: C_L *
VDD^2 taken off an output not yet at its rail) planted at the same point must fail."""
import copy
import os
import tomllib

import pytest

from kompa import cells
from kompa.check import flow
from kompa.signoff import libcheck as lc

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
OLD = tomllib.load(open(os.path.join(ROOT, "tests", "cases", "energy_old_convention.toml"), "rb"))


def _point_and_measure(corner):
    libcells, templates = lc.read_lib(lc.lib_path(corner))
    pts = [p for p in lc.entries(libcells["kompa__inv_4"], corner, templates)
           if p.entry == "rise_power" and p.related == "A" and p.i == 6 and p.j == 6]
    assert len(pts) == 1, [p.where() for p in pts]
    p = pts[0]
    assert (float(p.x1), float(p.x2)) == (1.5, 0.32)
    spec = cells.get("inv_4")
    raw = lc.measure_cell(spec, corner, [p], open(flow.pex_one("inv_4")).read())
    return p, lc.reduce([p], raw)[p.skey]


@pytest.mark.parametrize("corner", lc.CORNERS)
def test_inv_4_rise_power_at_the_largest_point_holds_against_a_settled_measurement(corner):
    p, m = _point_and_measure(corner)
    ok, line = lc.verdict(p, m)
    assert ok, line
    old = copy.copy(p)
    old.value = OLD[corner]["rise_power"]
    ok_old, line_old = lc.verdict(old, m)
    assert not ok_old and "libcheck: FAIL kompa__inv_4 pin Y rise_power (related A" in line_old, line_old
