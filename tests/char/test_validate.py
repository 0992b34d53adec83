"""The validation's opt-in variants (kompa/views/validate.py): sa / sb measured on the kit's layouts,
matched onto netlist devices, and the other model library; the default deck stays as it was."""
import os
import re

import pytest

from kompa import tech
from kompa.char import characterize, lod
from kompa.errors import KompaError
from kompa.views import validate

KIT_TT = "tt_025C_1v80"


def test_lod_of_the_kit_layouts():
    """inv_1: one gate on its own diffusion, 0.26 um each side (52 units of 0.005 um in its mag);
    nand2_1: two gates on one strip 0.26 | gate | 0.27 | gate | 0.26, so 0.26 on the outer side and
    0.27 + 0.15 + 0.26 = 0.68 um through the other gate."""
    inv = validate.kit_lod("inv_1")
    assert len(inv) == 2 and {(d[0], d[5], d[6]) for d in inv} == {
        ("sky130_fd_pr__nfet_01v8", 52, 52), ("sky130_fd_pr__pfet_01v8_hvt", 52, 52)}
    nand = validate.kit_lod("nand2_1")
    assert len(nand) == 4 and all(sorted((d[5], d[6])) == [52, 136] and d[4] == 30 for d in nand)


def test_with_lod_on_the_kit_netlist_and_the_extracted_layout():
    text = validate.kit_netlist()
    sub = validate.subckt(text, f"{validate.KIT}__nand2_1")
    out = lod.with_lod(sub, validate.kit_lod("nand2_1"))
    fets = [ln for ln in out.splitlines() if ln.startswith("X")]
    assert len(fets) == 4 and all(ln.endswith(("sa=0.68 sb=0.26", "sa=0.26 sb=0.68")) for ln in fets)
    ext = validate.netlist_of("inv_1", True, text, lod=True)
    assert sum("sa=0.26 sb=0.26" in ln for ln in ext.splitlines()) == 2
    assert "sa=" not in validate.netlist_of("inv_1", True, text)            # only when asked


def test_with_lod_refuses_a_device_the_layout_does_not_have():
    sub = validate.subckt(validate.kit_netlist(), f"{validate.KIT}__inv_1").replace("w=650000u", "w=420000u")
    with pytest.raises(KompaError, match="no layout device"):
        lod.with_lod(sub, validate.kit_lod("inv_1"))


def test_model_lib_is_opt_in():
    s = validate.KitSpec("inv_1", *_kit("inv_1"))
    sub = _kit("inv_1")[1]
    deck = characterize.deck(s, sub, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], KIT_TT, [])
    # by default the netlist's devices out of libs.tech/combined (ngspice.reduced_models)
    path = re.search(r'^\.include "(.+)"$', deck, re.M).group(1)
    models = open(path).read()
    assert characterize.MODEL_LIB == "" and "combined" not in deck
    assert ".subckt  sky130_fd_pr__nfet_01v8  d g s b" in models and "sky130_fd_pr__pfet_01v8_hvt" in models
    with pytest.raises(KompaError, match="unknown variant"):
        validate.run(["inv_1"], [KIT_TT], 1, variant="no-such")
    try:
        characterize.MODEL_LIB = "/x/libs.tech/ngspice/sky130.lib.spice"
        deck2 = characterize.deck(s, "", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], KIT_TT, [])
        assert '.lib "/x/libs.tech/ngspice/sky130.lib.spice" tt' in deck2 and "combined" not in deck2
    finally:
        characterize.MODEL_LIB = ""
    assert tech.corner(KIT_TT)[0] == "tt"


def test_the_sequential_bench_takes_the_model_library_too():
    """The s8 variant's dfxtp_1: the sequential bench (kompa.bench.seqchar) loads MODEL_LIB as the
    combinational decks do (it ran on the combined models before), and its cache key tells them apart."""
    from kompa.bench import seqchar
    cell = seqchar.Cell("sky130_fd_sc_hd__dfxtp_1", ["CLK", "D"], ["Q"],
                        {"type": "ff", "clock": "CLK", "data": "D", "q": "Q"}, ["CLK", "D", "Q"], "")
    it = seqchar.Inst(cell, {"CLK": 0, "D": 0})
    assert seqchar.MODEL_LIB == "" and "libs.tech/ngspice" not in seqchar.deck(cell, [it], KIT_TT, 1.0)[0]
    key = seqchar.cache_key(KIT_TT, "", cell.seq)
    try:
        seqchar.MODEL_LIB = "/x/libs.tech/ngspice/sky130.lib.spice"
        assert '.lib "/x/libs.tech/ngspice/sky130.lib.spice" tt' in seqchar.deck(cell, [it], KIT_TT, 1.0)[0]
        assert seqchar.cache_key(KIT_TT, "", cell.seq) != key
    finally:
        seqchar.MODEL_LIB = ""


def _kit(name):
    from kompa.views import libdiff
    full = f"{validate.KIT}__{name}"
    cell = libdiff.read_cells(validate.kit_lib(KIT_TT), [full])[full]
    return cell, validate.subckt(validate.kit_netlist(), full)


def test_own_lod_of_our_inv_1():
    """Our inv_1 too has short diffusions (so lib/, made without sa / sb, simulates them at the
    models' 3 um default): 53 units = 0.265 um (nfet) and 56 = 0.28 um (pfet) either side."""
    devs = lod.own_lod("inv_1")
    assert sorted((d[0], d[5], d[6]) for d in devs) == [
        ("sky130_fd_pr__nfet_01v8", 53, 53), ("sky130_fd_pr__pfet_01v8_hvt", 56, 56)]


def test_characterize_lod_never_writes_lib(tmp_path):
    import subprocess
    import sys
    for extra in ([], ["--out", str(tmp_path), "--check"]):
        p = subprocess.run([sys.executable, "-m", "kompa.char.characterize", "--lod", "--cell", "inv_1"] + extra,
                           capture_output=True, text=True)
        assert p.returncode != 0 and "--lod is an experiment" in p.stderr and "Traceback" not in p.stderr
    assert characterize.LOD is False


# --- a run for some cells writes only what it measured (reports/char_validation.md) -----------------------
def _entries(cell, d):
    return [("delay", (cell, "Y", "A", "combinational", "cell_rise"), (0, 0), 0.1, 0.1 * (1 + d), d),
            ("delay", (cell, "Y", "A", "combinational", "cell_fall"), (0, 1), 0.2, 0.2 * (1 - d), -d)]


def test_a_run_for_some_cells_reports_the_others_as_last_measured(tmp_path, monkeypatch):
    from kompa.views import validate as V
    monkeypatch.setattr(V, "WORK", str(tmp_path))
    work = os.path.join(str(tmp_path), "netlist")
    # an earlier run measured a, b and c; this run measures b again
    V.keep_rows(work, "tt_025C_1v80", {"rows": _entries("a", 0.1) + _entries("b", 0.2) + _entries("c", 0.3),
                                       "cpu": {"a": 1.0, "b": 2.0, "c": 3.0}})
    outs = {("netlist", "tt_025C_1v80"): {"rows": _entries("b", 0.05), "cpu": {"b": 2.5}}}
    V.keep_rows(work, "tt_025C_1v80", outs[("netlist", "tt_025C_1v80")])          # as _run does
    full, names = V.with_kept(outs, ["b"], cells=("a", "b", "c"))
    assert names == ["a", "b", "c"]
    r = full[("netlist", "tt_025C_1v80")]
    assert [x[1][0] for x in r["rows"]] == ["a", "a", "b", "b", "c", "c"]
    assert r["rows"][:2] == _entries("a", 0.1) and r["rows"][2:4] == _entries("b", 0.05)
    assert r["cpu"] == {"a": 1.0, "b": 2.5, "c": 3.0}
    # the store now holds b's new entries, a and c as they were
    again, _ = V.with_kept({("netlist", "tt_025C_1v80"): {"rows": [], "cpu": {}}}, [], cells=("a", "b", "c"))
    assert again[("netlist", "tt_025C_1v80")]["rows"] == r["rows"]
    # a cell no run of this build measured: one line naming it, no report
    with pytest.raises(KompaError, match=r"not measured in this build: d \(netlist tt_025C_1v80\)"):
        V.with_kept(outs, ["b"], cells=("a", "b", "c", "d"))


def test_per_cell_lines_of_cells_not_run_stay_as_committed():
    from kompa.views import validate as V
    old = "\n".join(["# R", "## tt: x", "| cell | delay | CPU s |", "| a | 1.0 % | 3.5 |", "| b | 2.0 % | 80.0 |",
                     "## ss: x", "| a | 5.0 % | 6.1 |"])
    new = "\n".join(["# R", "## tt: x", "| cell | delay | CPU s |", "| a | 1.0 % | 0.3 |", "| b | 2.5 % | 70.0 |",
                     "## ss: x", "| a | 5.0 % | 0.4 |"])
    got = V.keep_lines(old, new, ["b"], cells=("a", "b"))
    assert got.split("\n") == ["# R", "## tt: x", "| cell | delay | CPU s |", "| a | 1.0 % | 3.5 |",
                               "| b | 2.5 % | 70.0 |", "## ss: x", "| a | 5.0 % | 6.1 |"]
    # a's entries in build/ no longer give the committed figures: an error, not a mixed report
    with pytest.raises(KompaError, match="a's entries in build/char_validate differ"):
        V.keep_lines(old, new.replace("| a | 1.0 % | 0.3 |", "| a | 1.1 % | 0.3 |"), ["b"], cells=("a", "b"))
