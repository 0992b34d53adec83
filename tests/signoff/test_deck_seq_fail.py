"""The Liberty check's sequential deck (kompa/signoff/deck_seq.py) when a transient cannot run: an
ngspice error under a trial, a table line that does not parse, or a transient that ends before its
stop time fails the cell with one line naming it, the corner and the transient; before, each was a
failed trial and the bisection went on to a value.  A session stand-in plays ngspice (no simulation)."""
import pytest

from kompa import cells
from kompa.errors import KompaError
from kompa.signoff import deck_seq as D

CELL = "dfxtp_1"


class FakeSession:
    what = "libcheck kompa__dfxtp_1 tt_025C_1v80"

    def __init__(self, table=None, error=None):
        self.table, self.error, self.cpu, self.calls = table, error, None, 0

    def cmd(self, lines, files=()):
        self.calls += 1
        if self.error:
            raise KompaError(f"ngspice run for {self.what} wrote no out.txt: {self.error}")
        return "", {"out.txt": self.table(lines)}


def _bench(session):
    spec = cells.get(CELL)
    b = object.__new__(D.Bench)
    b.spec, b.corner, b.R, b.vdd = spec, "tt_025C_1v80", D.Roles(spec), 1.8
    b.memo, b.left, b.s, b.nodes = {}, False, session, []
    return b


def _table(end_ns, ncols, bad_line=None):
    def make(lines):
        rows = [" ".join(f"{x:.8e}" for x in [k * end_ns * 1e-9 / 10] + [0.0] * ncols) for k in range(11)]
        if bad_line is not None:
            rows.insert(5, bad_line)
        return "\n".join(rows) + "\n"
    return make


def _setup_search(b):
    fam, builds = D.cons_trials(b.R, "setup_rising", "D", "CLK", "rise_constraint")
    return lambda: D.search(b, fam, builds[0], D.GUESS[fam])


def _ncols(b):
    return len(b.spec.outputs) + 2 + len(b.spec.inputs)


def test_an_ngspice_error_in_a_trial_fails_the_cell_naming_the_run():
    """Planted: every transient of the setup search errs (it was a failed trial: the search gave None
    or an offset)."""
    b = _bench(FakeSession(error="doAnalyses: TRAN:  Timestep too small"))
    with pytest.raises(KompaError) as e:
        _setup_search(b)()
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith("libcheck kompa__dfxtp_1 tt_025C_1v80: transient to ")
    assert "Timestep too small" in msg and "CLK=1@" in msg


def test_a_transient_that_ends_early_fails_naming_the_run():
    """Planted: ngspice's table ends at half the stop time (judged on what it had before)."""
    b = _bench(FakeSession(table=lambda lines: _table(1.0, _ncols(b))(lines)))
    with pytest.raises(KompaError, match=r"^libcheck kompa__dfxtp_1 tt_025C_1v80: transient to \S+ ns \(.*\): ended at 1 ns$"):
        _setup_search(b)()


def test_a_table_line_that_does_not_parse_fails_naming_the_run():
    b = _bench(FakeSession(table=lambda lines: _table(50.0, _ncols(b), "1.0e-09 garbage")(lines)))
    with pytest.raises(KompaError, match=r"^ngspice table of libcheck kompa__dfxtp_1 .*: line 6 does not read as numbers"):
        _setup_search(b)()


def test_a_whole_table_is_read():
    b = _bench(FakeSession(table=lambda lines: _table(50.0, _ncols(b))(lines)))
    s, chk, tend = D.cons_trials(b.R, "setup_rising", "D", "CLK", "rise_constraint")[1][0](0.3)
    ts, w = b.tran(s, tend)
    assert len(ts) == 11 and ts[-1] == pytest.approx(50.0) and set(w) >= {"v(Q)", "i(Vvpwr)"}
