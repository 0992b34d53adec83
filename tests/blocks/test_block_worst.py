"""The block flow's worst values and limits on made-up inputs, the worst value first and last (no tool
runs): WNS and the Total power line of an OpenSTA output (kompa/blocks/flow.py sta_figures), the
macro block's shortest period (the worse of setup and hold slack), its met3-free band and stripe band
(kompa/blocks/bands.py) and the slack and clearance limits of its failures(), the block report's
targets (kompa/blocks/report.py misses).  Each fails when least and greatest (or < and <=) change
places at the place it tests (tests/mutants/signoff.toml)."""
import pytest

from kompa import tech
from kompa.blocks import bands, flow, macroblock, report
from kompa.errors import KompaError

STA_OUT = """Startpoint: a (input port clocked by clk)
WORST_SLACK {ws}
TNS {tns}
Group                      Internal      Switching        Leakage          Total
                              Power          Power          Power          Power (Watts)
----------------------------------------------------------------------------------------
Sequential           1.0e-06 2.0e-06 3.0e-11 3.0e-06  30.0%
{total}
"""
TOTAL = "Total                5.64581342e-06 4.22315406e-06 4.64599054e-11 9.86901341e-06 100.0%"


def _out(ws, tns="0.0", total=TOTAL):
    return STA_OUT.format(ws=ws, tns=tns, total=total)


@pytest.mark.parametrize("ws, wns", [("9.5e-9", 0.0), ("-0.25e-9", -0.25)])
def test_wns_is_the_negative_worst_slack_else_zero(ws, wns):
    r = flow.sta_figures(_out(ws), "sta tt (kompa)")
    assert r["wns_ns"] == pytest.approx(wns, abs=1e-12)
    assert r["worst_slack_ns"] == pytest.approx(float(ws) * 1e9)
    assert r["leakage_w"] == pytest.approx(4.64599054e-11) and r["power_w"] == pytest.approx(9.86901341e-06)


@pytest.mark.parametrize("worst, wns", [(0.7, 0.0), (-0.7, -0.7), (0.0, 0.0)])
def test_worst_negative_slack_both_signs(worst, wns):
    assert flow.worst_negative_slack(worst) == wns


@pytest.mark.parametrize("total", ["", "Total  n/a n/a n/a n/a"])
def test_a_missing_total_power_line_fails_naming_the_run(total):
    """Planted: the report_power table without its Total line (it gave None in block.md before)."""
    with pytest.raises(KompaError, match=r"^sta tt_025C_1v80 \(kompa\), build/x/sta_tt\.log: no Total line"):
        flow.sta_figures(_out("1e-9", total=total), "sta tt_025C_1v80 (kompa), build/x/sta_tt.log")


def test_a_missing_tns_line_fails_naming_the_run():
    with pytest.raises(KompaError, match=r"^sta ss \(hd\): no total negative slack"):
        flow.sta_figures(_out("1e-9").replace("TNS 0.0\n", ""), "sta ss (hd)")


# --- the macro block --------------------------------------------------------------------------------
@pytest.mark.parametrize("which", ["setup", "hold"])
def test_shortest_period_takes_the_worse_of_setup_and_hold(monkeypatch, which):
    """Setup closes from 2.0 ns and hold from 3.0 ns (or the other way round): the shortest period is
    the one at which both close, 3.0 ns, whichever comes first in sta_slacks' pair."""
    def slacks(d, corner, libs, period, tag):
        a, b = period - 2.0, period - 3.0
        return (a, b) if which == "setup" else (b, a)
    monkeypatch.setattr(macroblock, "sta_slacks", slacks)
    assert macroblock.min_period("d", "tt", [], 8.0) == 3.0


def test_a_slack_of_zero_closes_and_below_does_not(monkeypatch):
    monkeypatch.setattr(macroblock, "sta_slacks", lambda d, c, l, period, tag: (period - 2.0, 1.0))
    assert macroblock.closes("d", "tt", [], 2.0)
    assert not macroblock.closes("d", "tt", [], 1.999)


@pytest.mark.parametrize("spans, height, want", [
    ([(0.0, 1.0), (4.0, 5.0), (5.5, 6.0)], 8.0, (1.0, 4.0)),        # widest first
    ([(0.0, 1.0), (1.5, 2.0), (2.5, 6.0)], 10.0, (6.0, 10.0)),      # widest last (to the top)
    ([(2.0, 3.0), (0.5, 9.0)], 10.0, (9.0, 10.0)),                  # a span inside another: covered to 9.0
])
def test_widest_met3_free_band_first_and_last(spans, height, want):
    assert bands.widest_gap(spans, height) == want
    assert bands.widest_gap(list(reversed(spans)), height) == want


@pytest.mark.parametrize("ys", [[1.0, 5.0, 3.0, 2.0], [5.0, 2.0, 3.0, 1.0], [3.0, 1.0, 2.0, 5.0]])
def test_stripe_band_lowest_and_highest_in_any_order(ys):
    assert bands.band(ys) == [1.0, 5.0]
    assert bands.band([]) is None


def _macro_res(**kw):
    """A macro block result that passes every check of macroblock.failures()."""
    st = [[("VPWR", 3.0, 3.5), ("VGND", 4.0, 4.5)] for _ in range(macroblock.NMACRO)]
    res = {"route_drc": 0, "magic_drc": 0, "klayout_drc": 0, "lvs": "match", "sim_pass": 10, "sim_fail": 0,
           "macros_placed": macroblock.NMACRO, "macros_in_def": macroblock.NMACRO, "macro_straps": 8,
           "macro_straps_via": 8, "macro_pdn_stripes": st, "macro_pdn_band_um": [3.0, 4.5],
           "macro_met3_free_um": [2.0, 6.0],
           "lvs_macro": {"subckt_equivalent": True, "instances": [macroblock.NMACRO, macroblock.NMACRO]},
           "sta_black_boxes": {c: [] for c in tech.CORNERS},
           "worst_slack_ns": {c: 0.5 for c in tech.CORNERS}, "worst_hold_slack_ns": {c: 0.5 for c in tech.CORNERS}}
    res.update(kw)
    return res


def test_macro_block_passing_result_passes():
    assert macroblock.failures(_macro_res()) == []


@pytest.mark.parametrize("key", ["worst_slack_ns", "worst_hold_slack_ns"])
def test_macro_block_slack_of_zero_passes_and_below_fails(key):
    c = list(tech.CORNERS)[-1]
    assert macroblock.failures(_macro_res(**{key: {**{k: 0.5 for k in tech.CORNERS}, c: 0.0}})) == []
    f = macroblock.failures(_macro_res(**{key: {**{k: 0.5 for k in tech.CORNERS}, c: -0.001}}))
    assert len(f) == 1 and c in f[0] and "-0.001" in f[0], f


@pytest.mark.parametrize("band, ok", [([2.3, 5.7], True), ([2.29, 5.7], False), ([2.3, 5.71], False)])
def test_macro_stripes_at_the_clearance_pass_and_past_it_fail(band, ok):
    f = macroblock.failures(_macro_res(macro_pdn_band_um=band))
    assert (f == []) == ok, f


# --- the block report's targets ---------------------------------------------------------------------------
def _block_res(kompa, hd):
    return {**kompa, "hd": hd}


@pytest.mark.parametrize("key, op, lim", [(k, op, lim) for k, (op, lim) in report.TARGETS.items()])
def test_a_target_exactly_met_passes_and_past_it_fails(key, op, lim):
    at = report.misses(_block_res({key: lim * 2.0}, {key: 2.0}))
    assert not [m for m in at if m[0].startswith(key)], at
    past = lim * 2.0 * (1.01 if op == "<=" else 0.99)
    assert [m for m in report.misses(_block_res({key: past}, {key: 2.0})) if m[0].startswith(key)]


@pytest.mark.parametrize("side", ["kompa", "hd"])
def test_a_target_figure_missing_on_either_side_is_a_miss(side):
    """Planted: a run without a power or area figure (the target was skipped before, 'Every target met')."""
    figs = {k: 1.0 for k in report.TARGETS}
    k, h = (({}, figs) if side == "kompa" else (figs, {}))
    got = [m[0] for m in report.misses(_block_res(k, h))]
    assert all(any(g.startswith(key) for g in got) for key in report.TARGETS), got


class _Lib:
    def __init__(self, names):
        self.cells = {n: "" for n in names}

    def banned(self, name):
        return False

    def clock_only(self, name):
        return False


@pytest.mark.parametrize("used", [["wide", "mid", "small"], ["small", "mid", "wide"], ["mid", "wide", "small"]])
def test_tap_pitch_follows_the_widest_used_cell_first_and_last(tmp_path, used):
    sw = tech.SITE_WIDTH
    n_wide = tech.TAP_PITCH_SITES + 5
    lef = tmp_path / "c.lef"
    lef.write_text("".join(f"MACRO {c}\n  SIZE {k * sw:.3f} BY 2.72 ;\nEND {c}\n"
                           for c, k in (("wide", n_wide), ("mid", 4), ("small", 1), ("huge", n_wide + 3))))
    n, too_wide = flow.tap_sites(_Lib(["wide", "mid", "small", "huge"]), used, str(lef))
    assert n == n_wide + 1 and too_wide == ["huge"]
    n, too_wide = flow.tap_sites(_Lib(["wide", "mid", "small", "huge"]), [c for c in used if c != "wide"], str(lef))
    assert n == tech.TAP_PITCH_SITES and sorted(too_wide) == ["huge", "wide"]


def test_a_pnr_log_without_the_design_area_fails_naming_it(tmp_path, monkeypatch):
    """Planted: OpenROAD's log without its 'Design area' line (cell area and utilization read as None, '-')."""
    monkeypatch.setattr(flow, "work", lambda top, flavor: str(tmp_path))
    (tmp_path / "pnr.log").write_text("[INFO GRT-0001] routing\n")
    with pytest.raises(KompaError, match=r"pnr\.log: no 'Design area' line"):
        flow.stats("t", "kompa")
