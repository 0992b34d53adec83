"""The internal-energy window (kompa/char/energy.py): from the start of the input ramp to TAIL after
the ramp's end and the switching outputs' last entry within 1 % of their rails; a phase that does not
hold the window is an error naming the cell and the point, never a number."""
import pytest

from kompa import cells, tech
from kompa.char import characterize, energy
from kompa.errors import KompaError

VDD = 1.8
STIM = {"expect": [{"Y": 1}, {"Y": 0}, {"Y": 1}], "events": {}}
TE = 2.0e-9


def _r(we, es=1.0e-9, fin=0.0):
    return {"es1Y": es, "v1Y": fin, "we1": we, "qp1": -1e-15, "qb1": -1e-16}


def test_switching_outputs_and_the_ramp_end():
    assert energy.switching(STIM, 1) == {"Y": 0} and energy.switching(STIM, 2) == {"Y": 1}
    tri = {"expect": [{"Z": None}, {"Z": 1}, {"Z": None}], "zlevel": {"Z": 0}}
    assert energy.switching(tri, 1) == {"Z": 1} and energy.switching(tri, 2) == {}
    waves = {"A": [(0.0, 0.0), (1e-9, 0.0), (1.5e-9, VDD)], "B": [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, VDD)]}
    assert energy.ramp_end(waves, 1e-9) == 1.5e-9 and energy.ramp_end(waves, 3e-9) == 3e-9
    lines, names = energy.lines(STIM, 1, 1e-9, TE, 1.5e-9, VDD)
    assert names == ["es1Y", "we1", "qp1", "qb1"]
    assert any("WHEN v(Y)=0.018 " in x and "CROSS=LAST" in x for x in lines)


def test_window_just_inside_the_phase_passes_and_just_past_fails():
    e = energy.supply_energy(_r(TE), STIM, 1, TE, VDD, "cell x")
    assert e == pytest.approx(1.1e-15 * VDD * 1e12)
    with pytest.raises(KompaError, match=r"cell x: phase 1: the energy window ends .* phase too short"):
        energy.supply_energy(_r(TE * 1.0001), STIM, 1, TE, VDD, "cell x")


def test_output_not_settled_within_one_percent_fails():
    ok = 0.0099 * VDD
    energy.supply_energy(_r(TE, fin=ok), STIM, 1, TE, VDD, "cell x")
    for bad in (_r(TE, fin=0.0101 * VDD), _r(TE, es=-1)):
        with pytest.raises(KompaError, match=r"cell x: phase 1: Y not within 1 % of VDD"):
            energy.supply_energy(bad, STIM, 1, TE, VDD, "cell x")


def test_a_phase_too_short_for_the_window_is_an_error_naming_cell_and_point(tmp_path, monkeypatch):
    """xor2l_1 at tt and 80 fF: its output settles later than the characterizer's estimate; with the
    committed stretch the window fits, without it the characterization stops with one line."""
    monkeypatch.setattr(characterize, "CHAR_DIR", str(tmp_path))
    corner = "tt_025C_1v80"
    index = {"slews": [0.01, 0.05, 0.1], "loads": [0.08], "cslews": []}
    spec = cells.get("xor2l_1")
    assert energy.stretch(spec) > 1
    res = characterize.characterize(["xor2l_1"], [corner], 2, fresh=True, log=lambda m: None,
                                    index=lambda s, c: index)
    assert res[corner]["xor2l_1"]["groups"]
    monkeypatch.setattr(energy, "STRETCH", {})
    with pytest.raises(KompaError, match=r"kompa__xor2l_1 tt_025C_1v80 .* load 0\.08 pF: phase \d: "
                                         r"(the energy window ends|X not within 1 %).*phase too short"):
        characterize.characterize(["xor2l_1"], [corner], 2, fresh=True, log=lambda m: None,
                                  index=lambda s, c: index)


def test_the_load_share_is_what_the_rising_output_gained_over_the_window():
    """Issue 49: the load's share of the supply energy is C_L * VDD * the output's rise over the window
    (as delivered), not C_L * VDD^2: an output 0.5 % short of its rail at the window's end leaves
    0.5 % of C_L * VDD^2 in the internal energy."""
    lines, names = energy.lines(STIM, 2, 3e-9, 5e-9, 3.5e-9, VDD)     # phase 2: Y rises
    assert names[-2:] == ["vs2Y", "vw2Y"]
    assert any(x.startswith("meas tran vw2Y FIND v(Y) AT=$&we2") for x in lines)
    r = {"vs2Y": 0.001, "vw2Y": 0.995 * VDD}
    load = 0.32                                                         # pF
    assert energy.load_energy(r, STIM, 2, load, VDD, "cell x") == pytest.approx(load * VDD * (0.995 * VDD - 0.001))
    assert energy.load_energy(r, STIM, 2, load, VDD, "cell x") < load * VDD * VDD
    _, fall_names = energy.lines(STIM, 1, 1e-9, TE, 1.5e-9, VDD)       # phase 1: Y falls, no load share
    assert not [n for n in fall_names if n.startswith(("vs", "vw"))]
    assert energy.load_energy({}, STIM, 1, load, VDD, "cell x") == 0.0
    for bad in ({"vs2Y": 0.0}, {"vw2Y": VDD}, {}):
        with pytest.raises(KompaError, match=r"cell x: phase 2: Y's level at the energy window's ends"):
            energy.load_energy(bad, STIM, 2, load, VDD, "cell x")


def test_the_stretch_by_full_name_and_for_the_kit_s_cells():
    assert energy.stretch(cells.get("xor2l_1")) == 2.5 and energy.stretch(cells.get("inv_1")) == 1.0

    class Kit:
        full = energy.KIT_PREFIX + "inv_1"
    assert energy.stretch(Kit) == energy.KIT_STRETCH
