"""The worst values of reports/corners.md, the datasheets and the char validation (kompa/views/corners.py,
datasheet.py, libdiff.py, validate.py) on unequal inputs with the worst first and last, each failing when
min and max change places (tests/mutants/bench.toml); and the char validation failing, naming the cell,
on an entry one side lacks (planted Liberty cells) instead of leaving it out."""
import pytest

from kompa.errors import KompaError
from kompa.views import corners, datasheet, libdiff, libparse, validate


def _timing(when, rise, fall, pin="A"):
    tab = lambda kind, v: (f'{kind} (t) {{ index_1 ("0.1, 0.2"); index_2 ("0.01, 0.02"); '
                           f'values ("{v[0]}, {v[1]}", "{v[2]}, {v[3]}"); }}')
    return (f'timing () {{ related_pin : "{pin}"; when : "{when}"; timing_sense : negative_unate; '
            f'{tab("cell_rise", rise)} {tab("cell_fall", fall)} }}')


def _cell(timings, name="c", caps=(0.002, 0.005), extra=""):
    return libparse.parse(
        f'cell ({name}) {{ pin (A) {{ direction : input; capacitance : {caps[0]}; }} '
        f'pin (B) {{ direction : input; capacitance : {caps[1]}; }} {extra} '
        f'pin (Y) {{ direction : output; {" ".join(timings)} }} }}').first("cell")


SLOW = _timing("B", (0.1, 0.2, 0.3, 0.9), (0.1, 0.1, 0.1, 0.1))          # cell_rise up to 0.9
FAST = _timing("!B", (0.05, 0.1, 0.15, 0.2), (0.05, 0.05, 0.05, 0.05))


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_corners_worst_delay_both_orders(order):
    assert corners.worst_delay(_cell(order)) == 0.9


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_datasheet_worst_delay_of_an_arc_both_orders(order):
    w = datasheet._worst_delay(_cell(order), 0.1, 0.01)
    assert w[("A", "Y", "cell_rise")] == pytest.approx(0.1) and w[("A", "Y", "cell_fall")] == pytest.approx(0.1)
    w = datasheet._worst_delay(_cell(order), 0.2, 0.02)
    assert w[("A", "Y", "cell_rise")] == pytest.approx(0.9)


@pytest.mark.parametrize("ours,kit", [({"A": 3.0, "B": 1.0}, {"A": 2.0, "B": 5.0}),
                                      ({"A": 1.0, "B": 3.0}, {"A": 5.0, "B": 2.0})])
def test_datasheet_twin_row_greatest_both_orders(ours, kit):
    assert datasheet._twin_row("x", ours, kit, str) == "| x | 3.0 | 5.0 |"


def _row(rel, ref=1.0):
    return ("delay", ("c", "Y"), (0, 0), ref, ref * (1 + rel), rel)


@pytest.mark.parametrize("rels", [[-0.2, 0.05, 0.1], [0.05, 0.1, -0.2]])
def test_libdiff_worst_is_the_largest_magnitude_both_orders(rels):
    # the most negative difference (-0.2) is the worst, not the largest (0.1)
    s = libdiff.summary([_row(r) for r in rels])["delay"]
    assert s["worst"] == pytest.approx(0.2) and s["where"][5] == -0.2
    assert s["worst_abs"] == pytest.approx(0.2)


@pytest.mark.parametrize("rels", [[0.5, -0.1], [-0.1, 0.5]])
def test_libdiff_worst_abs_both_orders(rels):
    # absolute differences 0.5 x 1.0 and -0.1 x 10.0: the worst absolute difference is 1.0
    rows = [_row(0.5, 1.0), _row(-0.1, 10.0)] if rels[0] == 0.5 else [_row(-0.1, 10.0), _row(0.5, 1.0)]
    s = libdiff.summary(rows)["delay"]
    assert s["worst_abs"] == pytest.approx(1.0) and s["worst"] == pytest.approx(0.5)


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_libdiff_unconditional_reference_against_the_worst_when_both_orders(order):
    ref = _cell([_timing("", (0.1, 0.2, 0.3, 0.9), (0.1, 0.1, 0.1, 0.1)).replace('when : ""; ', "")])
    rows = libdiff.compare_cells(ref, _cell(order))
    assert {r[5] for r in rows} == {0.0}                   # the worst of the two `when` arcs is the reference


def test_char_validation_fails_on_an_arc_the_new_side_lacks():
    """Planted: our side lacks the reference's only timing arc."""
    with pytest.raises(KompaError, match=r"^c: 2 entries not compared \(one side lacks them\): "
                                         r"Y/A/combinational/B/cell_fall only in the reference; "):
        libdiff.compare_cells(_cell([SLOW]), _cell([]))


def test_char_validation_fails_on_an_arc_the_reference_lacks():
    """Planted: our side has an arc the reference does not."""
    with pytest.raises(KompaError, match=r"^c: 2 entries not compared .*Y/A/combinational/!B/cell_fall only in "
                                         r"the new side"):
        libdiff.compare_cells(_cell([SLOW]), _cell([SLOW, FAST]))


def test_char_validation_compares_every_reference_point_with_a_scalar():
    """The reference's 1-D table against our scalar (the kit's CLK power of dfxtp_1): a scalar holds
    for every point, as Liberty reads it, so each reference point is compared with it."""
    one_d = 'internal_power () { rise_power (p) { index_1 ("0.1, 0.2"); values ("0.02, 0.03"); } }'
    scalar = 'internal_power () { rise_power (scalar) { values ("0.01"); } }'
    ref = _cell([SLOW], extra=f"pin (CLK) {{ direction : output; {one_d} }}")
    new = _cell([SLOW], extra=f"pin (CLK) {{ direction : output; {scalar} }}")
    clk = [r for r in libdiff.compare_cells(ref, new) if r[1][0] == "CLK"]
    assert [(r[3], r[4]) for r in clk] == [(0.02, 0.01), (0.03, 0.01)]


def test_char_validation_fails_on_a_table_point_the_new_side_cannot_give():
    """Planted: the reference's 2-D table against a 1-D table of ours (no load index to look up)."""
    two_d = ('internal_power () { rise_power (p) { index_1 ("0.1, 0.2"); index_2 ("0.001, 0.01"); '
             'values ("0.02, 0.03", "0.04, 0.05"); } }')
    one_d = 'internal_power () { rise_power (p) { index_1 ("0.1, 0.2"); values ("0.02, 0.03"); } }'
    ref = _cell([SLOW], extra=f"pin (CLK) {{ direction : output; {two_d} }}")
    new = _cell([SLOW], extra=f"pin (CLK) {{ direction : output; {one_d} }}")
    with pytest.raises(KompaError, match=r"CLK//power//rise_power at \(0, 0\): no point of the new side there"):
        libdiff.compare_cells(ref, new)


def test_char_validation_leaves_out_an_input_pins_power_by_rule():
    power = 'internal_power () { rise_power (p) { index_1 ("0.1, 0.2"); values ("0.02, 0.03"); } }'
    ref = _cell([SLOW], extra=f"pin (CLK) {{ direction : input; {power} }}")
    assert len(libdiff.compare_cells(ref, _cell([SLOW]))) == 8       # the two delay tables, 4 points each


@pytest.mark.parametrize("first", [True, False])
def test_validate_explain_worst_both_orders(first):
    # rows: r[3] load index, r[4] table kind, r[7] relative difference
    d = [0.3, -0.05, 0.1] if first else [0.1, -0.05, 0.3]
    rows = [(None, None, None, 0, "cell_rise", None, None, x) for x in d] + \
           [(None, None, None, 0, "rise_transition", None, None, x) for x in [-0.4, 0.2] if first] + \
           [(None, None, None, 0, "rise_transition", None, None, x) for x in [0.2, -0.4] if not first]
    text = validate.explain_report("tt", {"base": rows})
    line = next(l for l in text.splitlines() if l.startswith("| base |"))
    cols = [c.strip() for c in line.split("|")]
    assert cols[3] == validate._pct(0.3) and cols[5] == validate._pct(0.4), line
