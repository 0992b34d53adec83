"""Support cells: inverters, buffers, ties, the well tap, fillers and a decap."""
from kompa import tech
from kompa.draw import primitives as prim
from kompa.draw.assembler import draw_frame
from kompa.draw.cell import CellSpec
from kompa.draw.layout import Layout


def _draw_tap(spec):
    """Well tap: p-tap to VGND at the bottom, n-tap to VPWR at the top (no hvtp)."""
    W = spec.sites * tech.SITE_WIDTH
    lay = Layout(spec.full)
    lay.meta = {"sites": spec.sites, "width": W, "pins": {}, "obs_li": []}
    H = tech.CELL_HEIGHT
    draw_frame(lay, W, nwell=False, implants=False, hvtp=False, body_pins=False)
    lay.rect("nwell", -tech.NWELL_OVERHANG, tech.NWELL_Y, W + tech.NWELL_OVERHANG, H + tech.NWELL_OVERHANG)
    x0, x1 = W / 2 - prim.CUT / 2, W / 2 + prim.CUT / 2
    prim.tap_strip(lay, "p", x0, x1, 0.30, 1.20, rail_y=0.0)
    prim.tap_strip(lay, "n", x0, x1, H - 1.20, H - 0.30, rail_y=H)
    lay.rect("psdm", 0, 0, W, 1.40)
    lay.rect("nsdm", 0, 1.40, W, tech.NWELL_Y)
    lay.rect("nsdm", 0, H - 1.44, W, H)
    lay.meta["obs_li"] = [r[1:] for r in lay.rects if r[0] == "li1"]
    return lay


def _draw_fill(spec):
    W = spec.sites * tech.SITE_WIDTH
    lay = Layout(spec.full)
    lay.meta = {"sites": spec.sites, "width": W, "pins": {}, "obs_li": []}
    draw_frame(lay, W)
    return lay


CELLS = [
    CellSpec("inv_1", ["A"], ["Y"], n="VGND A Y", p="VPWR A Y", wn=0.65, wp=1.0,
             function={"Y": "~A"}, kit_twin="sky130_fd_sc_hd__inv_1",
             about="Inverter, one finger each side."),
    # two rows per polarity (kompa/draw/cell.py): 4 sites against 5 in one row
    CellSpec("buf_2", ["A"], ["X"], n="n1 A:0.65 VGND n1:0.65 X", ni="n1 A:0.42 VGND n1:0.42 X",
             pi="n1 A:0.69 VPWR n1:0.69 X", p="n1 A:0.84 VPWR n1:0.84 X", function={"X": "A"},
             route_hint={"pin_access": True}, kit_twin="sky130_fd_sc_hd__buf_2",
             about="Buffer in two rows per polarity: input and output inverter side by side in all four strips "
                   "(A and n1 each one poly line through all four; a one-row input inverter would need its own "
                   "poly contacts in both gaps, leaving none for n1's column beside it). 4 sites against 5; "
                   "compare bench (20 fF / 50 ps): 1.14x the kit's delay (one row: 1.10x), 1.63x its energy (1.71x)."),
    CellSpec("tiehi", [], ["HI"], n="VGND HI:0.42 nl", p="VPWR nl:0.42 HI", function={"HI": "1"},
             kind="tie", kit_twin="sky130_fd_sc_hd__conb_1",
             about="Tie-high: the output is a pfet drain; no gate sees a rail directly."),
    CellSpec("tielo", [], ["LO"], n="VGND nh:0.42 LO", p="VPWR LO:0.42 nh", function={"LO": "0"},
             kind="tie", kit_twin="sky130_fd_sc_hd__conb_1",
             about="Tie-low: the output is an nfet drain; no gate sees a rail directly."),
    CellSpec("decap4", [], [], n="VGND nh nl nh VGND", p="VPWR nl nh nl VPWR", kind="decap",
             kit_twin="sky130_fd_sc_hd__decap_4",
             about="Decoupling capacitor: cross-tied gates, no gate on a rail; capacitance VPWR-VGND 8.1 fF "
                   "(tt, extracted, small-signal at 1 MHz)."),
    CellSpec("tap", [], [], sites=1, kind="tap", draw=_draw_tap, kit_twin="sky130_fd_sc_hd__tapvpwrvgnd_1",
             about="Well tap: n-well to VPWR, substrate to VGND."),
    CellSpec("fill1", [], [], sites=1, kind="fill", draw=_draw_fill, kit_twin="sky130_fd_sc_hd__fill_1"),
    CellSpec("fill2", [], [], sites=2, kind="fill", draw=_draw_fill, kit_twin="sky130_fd_sc_hd__fill_2"),
    CellSpec("fill4", [], [], sites=4, kind="fill", draw=_draw_fill, kit_twin="sky130_fd_sc_hd__fill_4"),
]
