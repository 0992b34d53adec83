"""The shared bench toolkit (kompa/bench/deck.py, measure.py) on small synthetic decks and
waveforms: every function against values worked out by hand."""
from types import SimpleNamespace

import pytest

from kompa.bench import deck, measure
from kompa.errors import KompaError, report_failures
from kompa.verify import ngspice

SUBCKT = """* two cells
.subckt kompa__dor2 A0 A1 CLK
+ VGND VNB VPB VPWR X
X0 dn A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X1 dn A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X2 dn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 X dn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
"""
DOR2 = SimpleNamespace(full="kompa__dor2", inputs=["A0", "A1", "CLK"], outputs=["X"],
                       clock="CLK", clock_delayed=None, sleep=None)
CP = SimpleNamespace(full="kompa__cp", inputs=["A0", "CLK", "CLKd", "SLEEP"], outputs=["X"],
                     clock="CLK", clock_delayed="CLKd", sleep="SLEEP")


# --- deck ---------------------------------------------------------------------------------
@pytest.fixture
def dut(tmp_path):
    p = tmp_path / "dor2.pex.spice"
    p.write_text(SUBCKT)
    return deck.Dut(DOR2, str(p))


def test_dut_ports_follow_continuation_lines(dut):
    assert dut.ports == ["A0", "A1", "CLK", "VGND", "VNB", "VPB", "VPWR", "X"]


def test_dut_inst_ties_bodies_to_rails_and_refuses_an_open_port(dut):
    assert dut.inst("u1", {"A0": "a", "A1": "b", "CLK": "ck", "X": "x", "VPWR": "VP1"}) == \
        "Xu1 a b ck VGND VGND VPWR VP1 x kompa__dor2"
    with pytest.raises(KompaError, match="port A1 left unconnected"):
        dut.inst("u2", {"A0": "a", "CLK": "ck", "X": "x"})


def test_dut_internal_nets(dut):
    assert dut.internal_nets() == ["dn"]


def test_header_takes_each_netlist_once_in_order(dut):
    lines = deck.header("t (tt)", "tt", 25.0, [dut, "* other", dut, "* other"], deck.rails(1.8), ".option x")
    assert lines[0] == "* t (tt)"
    assert lines[1] == ngspice.models("tt") and lines[1].splitlines()[0].endswith("sky130.lib.spice\" tt: "
                                                                              "the section's lines (read alone: "
                                                                              "ngspice reads every section for a .lib line)")
    assert lines[2:] == [SUBCKT, "* other", ".temp 25.0", ".option x", "Vvpwr VPWR 0 1.8", "Vvgnd VGND 0 0"]


def test_rails_with_bodies():
    assert deck.rails(1.6, bodies=True) == ["Vvpwr VPWR 0 1.6", "Vvgnd VGND 0 0", "Vvpb VPB 0 1.6", "Vvnb VNB 0 0"]


def test_pwl_moves_a_repeated_time_past_the_previous_one():
    assert deck.pwl([(0, 0), (1e-9, 0), (1e-9, 1.8)]) == "PWL(0 0 1e-09 0 1.0001e-09 1.8)"


def test_steps_pwl_ramps_only_where_the_value_changes():
    assert deck.steps_pwl([0, 0, 1, 0], [0, 1e-9, 2e-9, 3e-9], 1.8, edge=1e-11) == \
        "PWL(0 0 2e-09 0 2.01e-09 1.8 3e-09 1.8 3.01e-09 0)"


def test_vector_pwl_and_its_digits():
    assert deck.vector_pwl([0, 1, 1, 0], 1e-10, 1e-9, 5e-11, 1.8) == \
        "PWL(0 0 1.1e-09 0 1.15e-09 1.8 3.1e-09 1.8 3.15e-09 0)"
    # past 100 ns, 4 significant digits (the cell bench's deck until it wrote 12) write a 50 ps ramp as 100 ps
    def times(digits):
        return deck.vector_pwl([0] * 100 + [1], 2e-10, 1e-9, 5e-11, 1.8, digits)[4:-1].split()[2::2]
    assert times(6) == ["1.002e-07", "1.0025e-07"]
    assert times(4) == ["1.002e-07", "1.003e-07"]


def test_vector_dut():
    steps = [{"A": 0, "B": 0}, {"A": 1, "B": 0}, {"A": 1, "B": 1}]
    lines, tstop = deck.vector_dut(["A", "B"], ["Y"], ["A", "B", "VGND", "VPWR", "Y"], "inv", steps,
                                   0.0, 1e-9, 0, 1.0, 1e-14, src="Vin_", cap="CL_")
    assert lines == ["Vin_A A 0 PWL(0 0 1e-09 0 1e-09 1)", "Vin_B B 0 PWL(0 0 2e-09 0 2e-09 1)",
                     "CL_Y Y 0 1e-14", "Xdut A B VGND VPWR Y inv"]
    assert tstop == pytest.approx(3e-9)
    # stagger: the second input's edges 1 fs later, written with enough digits to keep it
    lines, _ = deck.vector_dut(["A", "B"], ["Y"], ["A", "B", "VGND", "VPWR", "Y"], "inv", steps,
                               0.0, 1e-9, 0, 1.0, 1e-14, digits=12, stagger=1e-15)
    assert lines[:2] == ["VA A 0 PWL(0 0 1e-09 0 1e-09 1)", "VB B 0 PWL(0 0 2.000001e-09 0 2.000001e-09 1)"]


def test_clock_src_free_running_and_parked():
    assert deck.clock_src("clk", "CLK", 1.8) == "Vclk CLK 0 PULSE(0 1.8 1e-09 1e-11 1e-11 2.49e-09 5e-09)"
    parked = deck.clock_src("c", "C", 1.8, t0=1e-9, period=4e-9, edge=1e-10, park=(4e-9, 1))
    # one full pulse from 1 ns, then held high from 4 ns on
    assert parked == "Vc C 0 PWL(0 0 1e-09 0 1.1e-09 1.8 3e-09 1.8 3.1e-09 0 4e-09 0 4.1e-09 1.8)"


def test_noise_pulse():
    assert deck.noise_pulse(1.0, 0.5, width=2.0, edge=0.25) == [(1.0, 0), (1.25, 0.5), (3.25, 0.5), (3.5, 0)]


def test_data_inputs_and_cp_conn():
    assert deck.data_inputs(CP) == ["A0"]
    assert deck.cp_conn(CP, {"A0": "N1"}, clkd="CKD", out="X1", extra={"VPWR": "VP"}) == \
        {"A0": "N1", "CLK": "CLK", "CLKd": "CKD", "SLEEP": "VGND", "X": "X1", "VPWR": "VP"}
    assert deck.cp_conn(DOR2, {}) == {"A0": "VGND", "A1": "VGND", "CLK": "CLK", "X": "X"}


# --- measure ------------------------------------------------------------------------------
TS = [0.0, 1.0, 2.0, 3.0, 4.0]
UP_DOWN = [0.0, 1.0, 2.0, 1.0, 0.0]


def test_columns():
    w = measure.columns([[0, 1, 2], [1, 3, 4]], ["a", "b"])
    assert w == {"t": [0, 1], "a": [1, 3], "b": [2, 4]}
    with pytest.raises(KompaError, match="3 columns, expected 2"):
        measure.columns([[0, 1, 2]], ["a"])
    with pytest.raises(KompaError, match="0 columns"):
        measure.columns([], ["a"])


def test_crossing_either_direction_rising_falling():
    assert measure.crossing(TS, UP_DOWN, 1.5, 0, 4) == pytest.approx(1.5)
    assert measure.crossing(TS, UP_DOWN, 1.5, 0, 4, direction=-1) == pytest.approx(2.5)
    assert measure.crossing(TS, UP_DOWN, 1.5, 0, 4, direction=1) == pytest.approx(1.5)
    assert measure.crossing(TS, UP_DOWN, 2.5, 0, 4) is None
    # a sample exactly on the level: taken there, in the direction the step arrives
    assert measure.crossing(TS, UP_DOWN, 1.0, 0, 4, direction=1) == 1.0
    assert measure.crossing(TS, UP_DOWN, 1.0, 0.5, 4, direction=-1) == 3.0
    assert measure.crossing(TS, UP_DOWN, 1.0, 0.5, 4) == 1.0


def test_crossing_within_the_window_or_the_step_around_it():
    # the rise through 1.5 is at t = 1.5, before the window [1.8, 4]
    assert measure.crossing(TS, UP_DOWN, 1.5, 1.8, 4) == pytest.approx(2.5)
    assert measure.crossing(TS, UP_DOWN, 1.5, 1.8, 4, within=False) == pytest.approx(1.5)


def test_index_at_interp_value_at():
    assert [measure.index_at(TS, t) for t in (-1, 0, 0.5, 2, 3.9, 9)] == [0, 0, 0, 2, 3, 3]
    assert measure.interp(TS, UP_DOWN, 2.5) == pytest.approx(1.5)
    assert measure.interp(TS, UP_DOWN, -1) == 0.0 and measure.interp(TS, UP_DOWN, 9) == 0.0
    w = {"t": TS, "v": UP_DOWN}
    assert measure.value_at(w, "v", 0.25) == pytest.approx(0.25)
    assert measure.value_at(w, "v", 3.5) == pytest.approx(0.5)
    assert measure.value_at(w, "v", TS[-1]) == 0.0
    with pytest.raises(KompaError, match="^a transient: v asked at 9e\\+09 ns, but the run ends at"):
        measure.value_at(w, "v", 9)                      # past the data: the run stopped early


def test_window():
    assert measure.window({"t": TS, "v": UP_DOWN}, "v", 1, 3) == [1.0, 2.0, 1.0]


def test_energy():
    assert measure.energy(TS, UP_DOWN, 0, 4) == pytest.approx(4.0)
    assert measure.energy(TS, UP_DOWN, 0.5, 1.5) == pytest.approx(1.0)
    assert measure.energy(TS, [-1, 1, -1, 1, -1], 0, 4) == pytest.approx(0.0)
    # positive_only clips the samples, then integrates: each step from 0 to 1 gives 0.5
    assert measure.energy(TS, [-1, 1, -1, 1, -1], 0, 4, positive_only=True) == pytest.approx(2.0)


def test_ung():
    amps = [0.2, 0.4, 0.6, 0.8]
    assert measure.ung(amps, [0.0, 0.1, 0.8, 1.8]) == pytest.approx(0.4 + 0.2 * 0.3 / 0.5)
    assert measure.ung(amps, [0.0, 0.1, 0.2, 0.3]) is None


# --- failures -----------------------------------------------------------------------------
def test_report_failures(capsys):
    assert report_failures("kompa", [], 20, "none") == 0
    assert capsys.readouterr().err == ""
    assert report_failures("kompa", ["a", "b", "c"], 2, "3 failure(s) in sim") == 1
    assert capsys.readouterr().err == "kompa: FAIL a\nkompa: FAIL b\nkompa: 3 failure(s) in sim\n"


def test_cell_bench_deck_corners_apart():
    """mux4_1's vector deck (576 steps, up to four inputs switching together): every PWL time
    strictly increasing within a source, no corner shared by two sources, one transient (a shared
    corner stopped ngspice 45 with "timestep too small", see kompa/bench/cellsim.py STAGGER)."""
    from kompa import cells
    from kompa.bench import cellsim
    spec = cells.get("mux4_1")
    ports = spec.inputs + spec.outputs + ["VGND", "VNB", "VPB", "VPWR"]
    text, _, tstop = cellsim.comb_deck(spec, "", ports, cellsim.vector_steps(spec.inputs))
    corners = {}
    for line in text.splitlines():
        if line.startswith("V") and "PWL(" in line:
            ts = [float(t) for t in line.split("PWL(")[1].rstrip(")").split()[0::2]]
            assert all(b > a for a, b in zip(ts, ts[1:])), line.split()[0]
            corners[line.split()[0]] = set(ts[1:])
    assert sorted(corners) == sorted("V" + p for p in spec.inputs)
    names = sorted(corners)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            assert not corners[a] & corners[b], (a, b)
    assert text.count("tran ") == 1
    assert max(max(c) for c in corners.values()) < tstop
