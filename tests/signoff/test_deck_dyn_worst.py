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


class _Session:
    what = "kompa__x tt_025C_1v80 (libcheck deck_dyn)"

    def __init__(self, out):
        self.out = out

    def cmd(self, lines, files=()):
        return self.out(lines), {"dyn.txt": self.out(lines)}


def _bench(out):
    b = object.__new__(D.Bench)
    b.s = out
    b._tran_gmin = lambda: None
    b._waves = lambda w, tend: []
    b.spec = type("S", (), {"outputs": ["Y"]})()
    return b


def test_a_measure_ngspice_could_not_take_fails_naming_the_run():
    """Planted: the transient of a trial ends before its check time (the .meas fails: it was a failed
    trial of the search)."""
    b = _bench(_Session(lambda lines: "K 0 vc0=1.79 vc1=failed\n"))
    with pytest.raises(D.KompaError, match=r"^kompa__x tt_025C_1v80 \(libcheck deck_dyn\): transient to 8 ns: no value of vc1$"):
        b.trial({}, 0.001, 8.0, 0.01, {"vc0": ("Y", 2.0), "vc1": ("Y", 7.9)})
    assert b.trial({}, 0.001, 8.0, 0.01, {"vc0": ("Y", 2.0)}) == {"vc0": 1.79, "vc1": None}


def _table(end_ns):
    return lambda lines: "".join(f" {k * end_ns * 1e-10:.8e}  {0.1 * k:.8e} \n" for k in range(11))


def test_a_transient_cut_short_fails_naming_the_run():
    """Planted: ngspice's table ends at 4 ns of 8 (Wave.at gave its last sample past the end)."""
    b = _bench(_Session(_table(4.0)))
    with pytest.raises(D.KompaError, match=r"^kompa__x tt_025C_1v80 \(libcheck deck_dyn\): the transient ended at 4 ns of 8 ns$"):
        b.tran({}, 0.001, 8.0, 0.01, ["v(Y)"])
    w = _bench(_Session(_table(8.0))).tran({}, 0.001, 8.0, 0.01, ["v(Y)"])
    assert w.at("v(Y)", 8.0) == pytest.approx(1.0)
    with pytest.raises(D.KompaError, match=r"v\(Y\) read at 8\.5 ns, past the transient's end 8 ns"):
        w.at("v(Y)", 8.5)
