"""reports/compare_hd.md as the targets read it (issue 23): the site limit (sites <= max(3, 0.65 x the
twin's sites)) and the ratios against the kit cell's own layout extracted like ours; planted cells just
over and exactly at each limit through the report writer and kompa/signoff/unmet.py's generic reading;
the committed report's sites against the layouts."""
import re
import tomllib

import pytest

from kompa import cells
from kompa.bench import compare as C
from kompa.bench import seqcompare as S
from kompa.signoff import unmet as U

SEQ = ["dfxtp_1", "dfxtp_2", "dfxtp_4", "dfrtp_1", "dfstp_1", "dfrbp_1", "edfxtp_1", "dlxtp_1", "dlclkp_1"]
TALL = ["inv_2", "inv_4", "inv_8", "inv_16", "clkinv_4", "buf_4", "buf_8", "buf_16", "clkbuf_4", "clkbuf_16"]


def _side(label, sites_area, delay_ps, energy_fj=10.0, leak_pw=1.0):
    d = C.Dut(label, "x", "", [], ["A"], ["Y"], {"Y": "~A"}, sites_area)
    t = {"delay": (delay_ps * 1e-12, "Ar->Yf"), "slew": (50e-12, "Ar->Yf"), "energy": energy_fj * 1e-15,
         "energy_total": energy_fj * 1e-15, "pin_cap": {"A": 1e-15}, "fails": [], "transitions": 2, "per_arc": []}
    return {"area": sites_area, "tran": {(C.REF_SLEW, C.REF_LOAD): t}, "dut": d, "period": C.PERIOD,
            "leak": {"states": {"0": leak_pw * 1e-12, "1": leak_pw * 1e-12}, "avg": leak_pw * 1e-12, "fails": []}}


def _cell(ours_sites, kit_sites, delay=(100.0, 100.0, 100.0)):
    """A planted result: our cell of ours_sites, its twin of kit_sites; delay ps (ours, kit netlist, kit layout)."""
    from kompa import tech
    return {"ours": _side("kompa", ours_sites * tech.SITE_WIDTH * tech.CELL_HEIGHT, delay[0], leak_pw=0.4),
            "kit": _side("hd", kit_sites * C.KIT_SITE_W * C.KIT_SITE_H, delay[1]),
            "kitx": _side("hd-x", kit_sites * C.KIT_SITE_W * C.KIT_SITE_H, delay[2])}


def _committed_target(column, report="reports/compare_hd.md", row="xor2_1"):
    """The committed targets.toml table that reads column of report (for row): its max."""
    data = tomllib.load(open(U.TARGETS, "rb"))
    hits = [t for t in data["target"] if t.get("column") == column and t["report"] == report
            and any(row in r for r in t.get("rows", []))]
    assert len(hits) == 1, (column, row, len(hits))
    return hits[0]


@pytest.fixture()
def planted(tmp_path):
    results = {
        "over7": _cell(5, 7), "at7": _cell(4, 7),             # twin 7 sites: limit floor(4.55) = 4
        "over20": _cell(14, 20), "at20": _cell(13, 20),       # twin 20: limit 13
        "over3": _cell(4, 3), "at3": _cell(3, 3),             # twin 3 and 4: the floor, limit 3
        "over4": _cell(4, 4), "at4": _cell(3, 4),
        # delay: 1.21 / 1.20 against the kit layout, 1.51 / 1.50 against the kit netlist (not a target)
        "slowx": _cell(3, 7, (121.0, 80.0, 100.0)), "okx": _cell(3, 7, (120.0, 80.0, 100.0)),
    }
    path = tmp_path / "compare_hd.md"
    path.write_text(C.report(results))
    return results, str(path)


def test_site_limit_and_its_floor():
    assert [C.site_limit(k) for k in (1, 2, 3, 4, 5, 6)] == [3] * 6
    assert C.site_limit(7) == 4 and C.site_limit(20) == 13 and C.site_limit(40) == 26
    assert C.sites_to_limit(3, 4) == 1.0 and C.sites_to_limit(4, 4) > 1.0


def test_planted_sites_over_the_limit_fail_and_at_it_pass(planted):
    results, path = planted
    t = _committed_target("sites to limit")
    assert t["max"] == 1.0 and "max(3, 0.65 x twin sites)" in t["figure"]
    rows = {n: {"figure": n, "max": t["max"], "report": path, "row": n, "column": t["column"]}
            for n in ("over7", "at7", "over20", "at20", "over3", "at3", "over4", "at4")}
    failed = {r[0] for r in U.unmet(list(rows.values()))}
    assert failed == {"over7", "over20", "over3", "over4"}, failed
    assert U.measured(rows["at3"])[1] == "1.00" and U.measured(rows["over3"])[1] == "1.33"
    assert U.measured(rows["at20"])[1] == "1.00" and U.measured(rows["over20"])[1] == "1.08"
    table = C.parse_report(path)
    assert table["at4"]["sites"] == (3, 4) and table["at4"]["site_limit"] == 3
    assert table["at7"]["site_limit"] == 4 and table["over20"]["site_limit"] == 13
    # the report's own 'misses' say the same
    for n, r in results.items():
        assert (("sites" in dict(C._misses(r))) == n.startswith("over")), n


def test_delay_target_reads_the_kit_layout_not_the_netlist(planted):
    results, path = planted
    t = _committed_target("delay ratio vs kit layout")
    assert t["max"] == 1.2
    rows = [{"figure": n, "max": t["max"], "report": path, "row": n, "column": t["column"]} for n in ("slowx", "okx")]
    assert [r[0] for r in U.unmet(rows)] == ["slowx"]
    table = C.parse_report(path)
    assert table["okx"]["delay"] == 1.5 and table["okx"]["delay_x"] == 1.2
    assert dict(C._misses(results["slowx"])) == {"delay": pytest.approx(1.21)}
    assert C._misses(results["okx"]) == []


def test_targets_read_the_new_columns():
    """Every cell row of the compare report's targets reads sites to limit or a 'vs kit layout' column."""
    data = tomllib.load(open(U.TARGETS, "rb"))
    cols = [t["column"] for t in data["target"] if t["report"] == "reports/compare_hd.md"]
    assert cols and all(c == "sites to limit" or c.endswith("vs kit layout") for c in cols), cols
    assert cols.count("sites to limit") == 3          # static, tristate, sequential
    text = open(U.TARGETS).read()
    assert "not targets" in text and "no wiring or junction parasitics" in text


def test_rows_label_tall():
    assert all(C.rows_label(cells.get(n)) == "tall" for n in TALL)
    assert C.rows_label(cells.get("inv_1")) == "1+1" and C.rows_label(cells.get("xor2_1")) == "2+2"


def _layout_sites(name):
    from kompa import tech
    from kompa.check import flow
    return round(flow.layout(name).meta["width"] / tech.SITE_WIDTH)


def test_committed_summary_sites_follow_the_layouts():
    """The committed summary: every cell of the bench with its sites as its layout has them (a
    re-laid cell needs the report rerun), its twin's from the kit LEF, the limit and the ratio."""
    table = C.parse_report()
    lef = {n: _layout_sites(n) for n in C.KIT_TWIN}
    assert set(C.KIT_TWIN) <= set(table)
    for n in C.KIT_TWIN:
        r = table[n]
        kit = C.kit_sites(C.kit_dut(n).area)
        assert r["sites"] == (lef[n], kit), (n, r["sites"], lef[n], kit)
        assert r["site_limit"] == C.site_limit(kit), n
        assert r["sites_to_limit"] == pytest.approx(lef[n] / C.site_limit(kit), abs=0.006), n
        if n != "conb_1":        # nothing switches in conb_1
            assert None not in (r["delay_x"], r["energy_x"], r["leakage_x"]), n
    text = open(C.REPORT).read()
    assert "What the targets read" in text and "not targets" in text


def test_committed_sequential_rows():
    """The sequential section: every cell with its sites as its layout has them and a number in each
    column the targets read (against the kit layout; a cell kept on the netlist reference says so)."""
    text = open(S.REPORT).read().split("## Sequential cells")[1]
    for n in SEQ:
        row = f"kompa__{n}"
        sites = U.table_value(text, row, "sites ours / kit")
        assert sites and int(sites.split("/")[0]) == _layout_sites(n), (n, sites)
        for col in ("clk-to-out ratio vs kit layout", "setup+hold ratio vs kit layout",
                    "leakage ratio vs kit layout", "sites to limit"):
            raw = U.table_value(text, row, col)
            assert raw and re.match(r"^\d+\.\d\d( \(kit netlist\))?$", raw), (n, col, raw)
            if raw.endswith("(kit netlist)"):
                assert f"{n}: " in text.split("the netlist reference kept:")[1], n


def test_seqcompare_falls_back_to_the_netlist_saying_why():
    def row(f):
        return {"arc": "CLK->Q", "rise": 0.3 * f, "fall": 0.3 * f, "setup": 0.1 * f, "hold": 0.0,
                "e_change": 0.1, "e_same": 0.05, "leak": 0.005 * f}
    ok = {"cell": "dfxtp_1", "area": 40.04, "kit_area": 20.02, "ours": row(1.2), "kit": row(1.0), "kitx": row(1.0)}
    bad = {"cell": "dlxtp_1", "area": 30.03, "kit_area": 15.01, "ours": row(1.2), "kit": row(1.0),
           "kitx_error": "magic extraction of sky130_fd_sc_hd__dlxtp_1 failed"}
    text, misses = S.report([ok, bad])
    assert U.table_value(text, "kompa__dfxtp_1", "clk-to-out ratio vs kit layout") == "1.20"
    assert U.table_value(text, "kompa__dlxtp_1", "clk-to-out ratio vs kit layout") == "1.20 (kit netlist)"
    assert "dlxtp_1: magic extraction of sky130_fd_sc_hd__dlxtp_1 failed" in text
    # 16 sites against the twin's 16: limit 10; leakage 1.2x > 0.5x; clock-to-output and setup + hold
    # at 1.20 are met
    assert {(c, k) for c, k, *_ in misses} == {("dfxtp_1", "sites"), ("dfxtp_1", "leakage"),
                                               ("dlxtp_1", "sites"), ("dlxtp_1", "leakage")}
