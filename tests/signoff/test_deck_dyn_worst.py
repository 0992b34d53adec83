"""The clocked cells' deck (kompa/signoff/deck_dyn.py): the weakest output pull that sizes its settle
times is the greatest over outputs and rails of the strongest path's resistance (least over paths),
each extreme first and last; stand-in paths, no simulation."""
import pytest

from kompa.signoff import deck_dyn as D


class _Dev:
    def __init__(self, w):
        self.w = w


class _Spec:
    outputs = ["Y", "Z"]

    def devices(self):
        return []


@pytest.mark.parametrize("order", [1, -1])
def test_weakest_output_pull_greatest_over_outputs_least_over_paths(monkeypatch, order):
    # Y's pull-down: paths of 6 / 1.0 = 6 kohm and 6 / 0.5 + 6 / 0.5 = 24 kohm: its strongest is 6;
    # Z's pull-up: 14 / 0.5 = 28 kohm and 14 / 1.0 = 14 kohm: its strongest is 14 (the weakest output pull)
    paths = {("Y", "VGND"): [({}, [_Dev(1.0)]), ({}, [_Dev(0.5), _Dev(0.5)])][::order],
             ("Z", "VPWR"): [({}, [_Dev(0.5)]), ({}, [_Dev(1.0)])][::order]}
    monkeypatch.setattr(D, "_paths", lambda devs, o, rail, kinds: paths.get((o, rail), []))
    monkeypatch.setattr(_Spec, "outputs", _Spec.outputs[::order])
    assert D._r_out(_Spec()) == pytest.approx(14.0)
