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
