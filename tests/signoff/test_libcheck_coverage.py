"""reports/libcheck.md's coverage table (kompa/signoff/libcheck.py coverage(), issue 49): the entry
types an independent draw of points could not reach, counted per corner; a type with no point is an
unmet figure (targets.toml), one point is enough; a failing point is counted as failing."""
import pytest

from kompa.signoff import libcheck as lc
from kompa.signoff import unmet

TT, SS = lc.CORNERS


def _p(cell, ttype, pin, entry, related="CLK"):
    return lc.Point(cell=cell, corner=TT, pin=pin, related=related, ttype=ttype, sense="", when="", entry=entry,
                    n=0, i=0, j=0, value=1.0)


def _results(points, failing=()):
    return [(p, 1.0, k not in failing, "", []) for k, p in enumerate(points)]


def _targets(tmp_path, text):
    path = tmp_path / "libcheck.md"
    path.write_text(text)
    ts = [t for t in unmet.load() if t["figure"].startswith("Liberty check: points of ")]
    assert len(ts) == 2 * len(lc.REQUIRED)
    return [dict(t, report=str(path)) for t in ts]


def test_a_type_with_no_point_is_unmet_and_one_point_is_enough(tmp_path):
    pw = _p("kompa__dlclkp_1", "min_pulse_width", "CLK", "rise_constraint")
    rec = _p("kompa__dfrtp_1", "recovery_rising", "RESET_B", "rise_constraint")
    tt = _results([pw, rec], failing=(1,))
    ss = _results([pw])                       # recovery reached at tt only
    table = lc.coverage({TT: tt, SS: ss})
    assert "| the clock gate's CLK pulse width (dlclkp_1) | 1 | 0 | 1 | 0 |" in table
    assert "| recovery | 1 | 1 | 0 | 0 |" in table            # one point at tt, failing; none at ss
    assert "| seq | min_pulse_width rise_constraint | 1 | 1 |" in table
    rows = {r[0] for r in unmet.unmet(_targets(tmp_path, table))}
    assert "Liberty check: points of recovery at ss_100C_1v60" in rows
    assert "Liberty check: points of recovery at tt_025C_1v80" not in rows
    assert "Liberty check: points of the clock gate's CLK pulse width (dlclkp_1) at tt_025C_1v80" not in rows
    assert "Liberty check: points of removal at tt_025C_1v80" in rows


@pytest.mark.parametrize("text", ["", "# The Liberty check\n\nno tables\n"])
def test_the_table_missing_is_every_type_unmet(tmp_path, text):
    rows = unmet.unmet(_targets(tmp_path, text))
    assert len(rows) == 2 * len(lc.REQUIRED) and all(r[2] == "not in the report" for r in rows)


def test_a_family_that_no_module_holds_is_an_error():
    from kompa.errors import KompaError
    with pytest.raises(KompaError):
        lc.family("kompa__nokit_cell")
