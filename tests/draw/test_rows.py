"""The assembler's rows: one-row descriptions draw exactly what they drew before two-row cells;
a two-row description places four strips where the template says, runs a gate through both rows
of a half, puts its poly contact between them, and passes Magic DRC (between taps) and LVS."""
import hashlib
import json
import os

import pytest

from kompa import tech
from kompa.draw import cdl
from kompa.draw.assembler import assemble, Placement, gate_groups, assign_poly_contacts
from kompa.draw.cell import CellSpec
from kompa.draw.layout import Layout
from kompa.draw.router import AssemblyError

CASES = os.path.join("tests", "cases", "one_row_layouts.json")


def geometry_hash(lay):
    h = hashlib.sha256()
    for r in sorted(lay.rects):
        h.update(repr(r).encode())
    for lab in sorted(lay.labels):
        h.update(repr(lab).encode())
    return h.hexdigest()


def _one_row_cases():
    return json.load(open(CASES))["cells"]


def _one_row_spec(name, d):
    return CellSpec(name, d["inputs"], d["outputs"], n=d["n"], p=d["p"], wn=d["wn"], wp=d["wp"],
                    sites=d["sites"], route_hint=d["route_hint"], dynamic_nodes=d["dynamic_nodes"],
                    function={o: "0" for o in d["outputs"]})


@pytest.fixture(scope="module")
def redrawn():
    """Every one-row case assembled once, on one process per core of the CPU affinity (the router
    is pure Python); {name: the layout or the exception}."""
    import multiprocessing
    from concurrent.futures import ProcessPoolExecutor
    from kompa.verify import cpu_count
    cases = _one_row_cases()
    specs = {n: _one_row_spec(n, d) for n, d in cases.items()}
    out = {}
    with ProcessPoolExecutor(max_workers=max(1, min(cpu_count(), len(specs))),
                             mp_context=multiprocessing.get_context("spawn")) as ex:
        futs = {n: ex.submit(assemble, s) for n, s in specs.items()}
        for n, f in futs.items():
            try:
                out[n] = f.result()
            except Exception as e:              # the test of this cell reports it
                out[n] = e
    return out


@pytest.mark.parametrize("name", sorted(_one_row_cases()))
def test_one_row_layouts_unchanged(redrawn, name):
    """Every one-row cell of the library before two-row cells, redrawn from its description:
    the same rectangles and labels, to the grid."""
    d = _one_row_cases()[name]
    lay = redrawn[name]
    if isinstance(lay, Exception):
        raise lay
    assert geometry_hash(lay) == d["sha256"], f"{name}: one-row layout changed"


# an inverter with four fingers, two per row in each half: A drives all four rows of its columns
INV4 = dict(n="VGND A:0.65 Y A:0.65 VGND", ni="VGND A:0.55 Y A:0.55 VGND",
            p="VPWR A:0.84 Y A:0.84 VPWR", pi="VPWR A:0.69 Y A:0.69 VPWR")


def two_row_inv():
    return CellSpec("t2inv", ["A"], ["Y"], function={"Y": "~A"}, **INV4)


def test_two_row_strips_where_the_template_says():
    spec = two_row_inv()
    pl = Placement(spec)
    assert pl.sites == 4                        # one row with the same devices: 6 sites
    span = {k: {(round(g[3], 3), round(g[4], 3)) for (r, c), g in pl.gates.items() if r == k} for k in pl.tok}
    assert span["n"] == {(tech.N_OUTER_BOTTOM, tech.snap(tech.N_OUTER_BOTTOM + 0.65))}
    assert span["ni"] == {(tech.snap(tech.N_INNER_TOP - 0.55), tech.N_INNER_TOP)}
    assert span["p"] == {(tech.snap(tech.P_OUTER_TOP - 0.84), tech.P_OUTER_TOP)}
    assert span["pi"] == {(tech.P_INNER_BOTTOM, tech.snap(tech.P_INNER_BOTTOM + 0.69))}
    # strips of a half do not touch: the gap holds a poly contact track
    assert pl.gap_rows == {"n": 4, "p": 11}
    # A's gate columns are poly lines through all four rows (joined by a bar), the contact in a gap
    groups = assign_poly_contacts(pl, gate_groups(pl))
    assert [g["rows"] for g in groups] == [{3: ["n", "ni", "pi", "p"], 5: ["n", "ni", "pi", "p"]}]
    assert groups[0]["row"] in (4, 11)
    devs = spec.devices()
    assert len(devs) == 8 and {d.row for d in devs} == {"n", "ni", "p", "pi"}
    assert {(d.kind, d.w, d.l) for d in devs} == {("n", 0.65, tech.L_N), ("n", 0.55, tech.L_N),
                                                  ("p", 0.84, tech.L_P), ("p", 0.69, tech.L_P)}


def test_two_row_wider_inner_strip_takes_the_other_gap_track():
    spec = CellSpec("t2w", ["A"], ["Y"], function={"Y": "~A"}, n="VGND A:0.42 Y", ni="VGND A:0.9 Y",
                    p="VPWR A:0.5 Y", pi="VPWR A:1.0 Y")
    pl = Placement(spec)
    assert pl.gap_rows == {"n": 3, "p": 12}


def test_two_row_gate_keeps_each_rows_length():
    """A poly line through rows of different L: each device keeps its own length over its diffusion."""
    spec = CellSpec("t2l", ["A"], ["Y"], function={"Y": "~A"}, n="VGND A:0.65 Y", ni="VGND A:0.55 Y",
                    p="VPWR A:0.84:0.18 Y", pi="VPWR A:0.69 Y")
    lay = assemble(spec)
    x = tech.col_x(3)
    pi_y = (tech.P_INNER_BOTTOM + 0.69 / 2)
    over_pi = [r for r in lay.layer_rects("poly") if r[0] < x < r[2] and r[1] < pi_y < r[3]]
    assert over_pi and max(r[2] - r[0] for r in over_pi) == pytest.approx(tech.L_P)


@pytest.mark.parametrize("rows, why", [
    (dict(n="VGND A:1.0 Y", ni="VGND A:0.55 Y"), "do not fit the two-row template"),
    (dict(p="VPWR A:0.9 Y", pi="VPWR A:0.9 Y"), "do not fit the two-row template"),
    # two nets in one column of a half: the outer gate's contact has nowhere to go
    (dict(n="VGND A:0.42 m B:0.42 Y", ni="Y B:0.42 VGND A:0.42 Y"), "poly contact"),
])
def test_two_row_bad_descriptions_fail_clearly(rows, why):
    d = dict(n="VGND A Y", p="VPWR A Y", wn=0.42, wp=0.5)
    d.update(rows)
    spec = CellSpec("t2bad", ["A", "B"], ["Y"], function={"Y": "~A"}, **d)
    with pytest.raises(AssemblyError, match=why):
        assemble(spec)


def _drc_and_lvs(spec, tmp_path):
    """Magic DRC with the cell between two taps (as a row places it) and netgen LVS."""
    from kompa import cells
    from kompa.verify import magic, netgen
    lay = assemble(spec)
    tap = assemble(cells.get("tap"))
    top = Layout(f"ctx_{spec.name}")
    top.place(tap, 0, 0)
    top.place(lay, tap.meta["width"], 0)
    top.place(tap, tap.meta["width"] + lay.meta["width"], 0)
    path = str(tmp_path / "ctx.gds")
    top.write_gds(path)
    errs = magic.drc(path, top.name)
    assert errs == [], errs[:5]
    gds = str(tmp_path / "cell.gds")
    lay.write_gds(gds)
    ext = magic.extract(gds, spec.full, str(tmp_path / "cell.spice"))
    ref = tmp_path / "ref.spice"
    ref.write_text(cdl.subckt(spec))
    ok, summary = netgen.lvs(ext, spec.full, str(ref), spec.full, str(tmp_path / "lvs.out"))
    assert ok, summary


def test_two_row_cell_drc_and_lvs(tmp_path):
    _drc_and_lvs(two_row_inv(), tmp_path)


# --- tall strips (CellSpec.tall): one strip filling each half ------------------------------------
def tall_inv(wn=1.0, wp=1.8, name="ttinv"):
    return CellSpec(name, ["A"], ["Y"], function={"Y": "~A"}, tall=True,
                    n=f"VGND A:{wn:g} Y A:{wn:g} VGND", p=f"VPWR A:{wp:g}:0.15 Y A:{wp:g}:0.15 VPWR")


def test_tall_strips_fill_each_half():
    """The n strip grows up from TALL_N_BOTTOM, the p strip down from TALL_P_TOP; contacts from the
    tracks next to the rails (1 and 14); the gate's contact in the band between the halves."""
    pl = Placement(tall_inv())
    assert pl.sites == 4
    span = {k: {(round(g[3], 3), round(g[4], 3)) for (r, c), g in pl.gates.items() if r == k} for k in pl.tok}
    assert span["n"] == {(tech.TALL_N_BOTTOM, tech.snap(tech.TALL_N_BOTTOM + 1.0))}
    assert span["p"] == {(tech.snap(tech.TALL_P_TOP - 1.8), tech.TALL_P_TOP)}
    rows = {k: {j for (kind, c), (net, js) in pl.contacts.items() if kind == k for j in js} for k in ("n", "p")}
    assert min(rows["n"]) == 1 and max(rows["p"]) == tech.TOP_TRACK - 1
    groups = assign_poly_contacts(pl, gate_groups(pl))
    assert len(groups) == 1 and 5 <= groups[0]["row"] <= 9
    # the end caps keep poly.2 / 2 from the cell edge: a mirrored row's face ours across the rail
    assert tech.TALL_N_BOTTOM - tech.RULES["poly.8"] == pytest.approx(tech.RULES["poly.2"] / 2)
    assert tech.CELL_HEIGHT - tech.TALL_P_TOP - tech.RULES["poly.8"] == pytest.approx(tech.RULES["poly.2"] / 2)


def test_tall_is_off_by_default_one_row_cells_keep_their_strips():
    spec = CellSpec("t1", ["A"], ["Y"], function={"Y": "~A"}, n="VGND A:1.0 Y", p="VPWR A:1.8 Y")
    pl = Placement(spec)
    assert {g[3] for (r, c), g in pl.gates.items() if r == "n"} == {tech.NDIFF_BOTTOM}
    assert {g[4] for (r, c), g in pl.gates.items() if r == "p"} == {tech.PDIFF_TOP}


@pytest.mark.parametrize("pol, w, ok", [
    ("n", tech.snap(tech.N_INNER_TOP - tech.TALL_N_BOTTOM), True),            # up to the well-edge limit
    ("n", tech.snap(tech.N_INNER_TOP - tech.TALL_N_BOTTOM + tech.GRID), False),
    ("p", tech.snap(tech.TALL_P_TOP - tech.P_INNER_BOTTOM), True),
    ("p", tech.snap(tech.TALL_P_TOP - tech.P_INNER_BOTTOM + tech.GRID), False),
])
def test_tall_strip_widths_up_to_the_half(pol, w, ok):
    spec = tall_inv(**({"wn": w} if pol == "n" else {"wp": w}))
    if ok:
        Placement(spec)
    else:
        with pytest.raises(AssemblyError, match=f"{pol}fet W={w:g} exceeds the template"):
            Placement(spec)


def _mirrored_rows(lay):
    """The cell between taps, in a row and in its two mirrored neighbours: one flipped onto the VGND
    rail (below), one onto the VPWR rail (above), as the tiler and OpenROAD place rows."""
    from kompa import cells
    tap = assemble(cells.get("tap"))
    H = tech.CELL_HEIGHT
    top = Layout(f"rows_{lay.name}")
    for base, flip in ((0.0, False), (0.0, True), (2 * H, True)):
        x = 0.0
        for part in (tap, lay, tap):
            top.place(part, x, base, mirror_x=flip)
            x += part.meta["width"]
    return top


def _mirrored_rows_drc(spec, tmp_path):
    """Magic DRC of the cell in a row and its two mirrored neighbour rows: the list of errors."""
    from kompa.verify import magic
    top = _mirrored_rows(assemble(spec))
    path = str(tmp_path / "rows.gds")
    top.write_gds(path)
    return magic.drc(path, top.name)


def test_tall_cell_drc_lvs_and_mirrored_rows(tmp_path):
    spec = tall_inv()
    _drc_and_lvs(spec, tmp_path)
    errs = _mirrored_rows_drc(spec, tmp_path)
    assert errs == [], errs[:5]


@pytest.mark.parametrize("name, value", [("TALL_N_BOTTOM", tech.snap(tech.TALL_N_BOTTOM - tech.GRID)),
                                         ("TALL_P_TOP", tech.snap(tech.TALL_P_TOP + tech.GRID))])
def test_tall_strip_one_grid_step_nearer_the_rail_breaks_poly_spacing(tmp_path, monkeypatch, name, value):
    """Planted: the strip one grid step nearer its rail puts the end caps of two mirrored rows
    0.2 um apart; Magic names poly.2 (the rows' own check passes at the template's numbers above)."""
    monkeypatch.setattr(tech, name, value)
    errs = _mirrored_rows_drc(tall_inv(name=f"ttinv_{name.lower()}"), tmp_path)
    assert errs and all("poly.2" in why for why, box in errs), errs[:5]


# --- stages stacked in one column (tall two-row cells, kompa/cells/drive.py sbuf) ----------------
def stacked_buf(wp_in=0.505, tall=True, wn=0.68, wp=0.975):
    return CellSpec("tsbuf", ["A"], ["X"], function={"X": "A"}, tall=tall, n=f"VGND n1:{wn:g} X",
                    ni="VGND A:0.55 n1", pi=f"VPWR A:{wp_in:g}:0.18 n1", p=f"VPWR n1:{wp:g}:0.18 X")


def test_stacked_stages_share_one_column():
    """The input line through ni and pi has its contact between the halves (TALL_MID_ROW), the output's
    two lines theirs in the gaps of the halves: three contacts in column 3, 3 sites."""
    pl = Placement(stacked_buf())
    assert pl.sites == 3
    groups = assign_poly_contacts(pl, gate_groups(pl))
    rows = {(g["seg"], tuple(g["rows"][3])): g["row"] for g in groups}
    assert rows[(("np", "A"), ("ni", "pi"))] == tech.TALL_MID_ROW
    assert rows[(("n", "n1"), ("n",))] == pl.gap_rows["n"]
    assert rows[(("p", "n1"), ("p",))] == pl.gap_rows["p"]
    span = {k: {(round(g[3], 3), round(g[4], 3)) for (r, c), g in pl.gates.items() if r == k} for k in pl.tok}
    assert span["n"] == {(tech.TALL_N_BOTTOM, tech.snap(tech.TALL_N_BOTTOM + 0.68))}
    assert span["ni"] == {(tech.snap(tech.TALL_N_INNER_TOP - 0.55), tech.TALL_N_INNER_TOP)}
    assert span["p"] == {(tech.snap(tech.TALL_P_TOP - 0.975), tech.TALL_P_TOP)}


@pytest.mark.parametrize("spec", [stacked_buf(wp_in=tech.snap(0.505 + tech.GRID)), stacked_buf(tall=False, wn=0.5, wp=0.5)],
                         ids=["inner pfet one grid step wider", "not tall"])
def test_stacked_stages_past_the_limits_fail_clearly(spec):
    """Planted: an inner pfet one grid step wider brings its end cap within poly.2 of the p gap's contact;
    without `tall` the inner n strip keeps to the well edge and a line through both halves may not
    share its column with another."""
    with pytest.raises(AssemblyError, match="poly contact"):
        assemble(spec)


def test_stacked_cell_drc_lvs_and_mirrored_rows(tmp_path):
    spec = stacked_buf()
    _drc_and_lvs(spec, tmp_path)
    errs = _mirrored_rows_drc(spec, tmp_path)
    assert errs == [], errs[:5]
