"""Inverters, buffers, clock-tree cells and the two-output tie cell (kit names, kompa__<name>).

Most of them are tall (kompa/draw/cell.py `tall_strips`): each gate column is one nfet that fills
the n half (tech.TALL_N_BOTTOM up, up to 2.04 um) and one hvt pfet that fills the p half
(tech.TALL_P_TOP down, up to 2.305 um), one poly line through both with its contact in the band
between the halves; the template's height is spent on width per column, so a drive-N cell needs
fewer columns than the kit's N fingers (inv_16: 8 columns, 10 sites against the kit's 16).  A
cell is (gate columns + 2) sites whatever the placement: f gates at the contacted pitch span
0.46 f + 0.25 um of diffusion, 0.135 um (difftap.3 / 2) from each edge, more than 0.46 (f + 1);
at L 0.18 the closest legal pitch is 0.45 (licon.1 + 2 x licon.11 + L).  So a buffer (two gate
columns) takes 4 sites, and one gate column at the half's full height drives like 2 of the kit's
fingers on the pull-up side.  buf_1 and clkbuf_1 stack their two stages in one column (sbuf): 3 sites.

Sizes (measured on the compare bench against the kit twin's layout extracted like ours, 50 ps
inputs, see reports/compare_hd.md): the smallest widths whose worst delay stays within 1.2x of the
kit's at 20 fF and at 50 fF and whose delay grows from 20 to 50 fF by at most about 1.2x the kit's
(the drive a block's timing repair counts on), for the least energy; pull-ups at L 0.15 like the
kit's (tall cells: their leakage stays within 0.5x of the kit's), at L 0.18 where the pull-up length
would break that (clkbuf_16).
Buffers share one rail contact between the input and the output inverter, so both stages have
the same width per column."""
from kompa.cells._rowkit import LP, buffer_rows, inverter_row, sized
from kompa.draw.cell import CellSpec

KIT = "sky130_fd_sc_hd__"


def inv(name, fingers, wn, wp, about, lp=LP, tall=False):
    n, _ = inverter_row("A", "Y", fingers, "VGND")
    p, _ = inverter_row("A", "Y", fingers, "VPWR")
    return CellSpec(name, ["A"], ["Y"], n=sized(" ".join(n), wn), p=sized(" ".join(p), wp, lp), tall=tall,
                    function={"Y": "~A"}, kit_twin=KIT + name, about=about)


def tbuf(name, f_in, f_out, wn, wp, lp, why=""):
    """A tall buffer: the input and the output inverter side by side, sharing a rail contact."""
    n, p = buffer_rows("A", "n1", "X", f_in, f_out)
    return CellSpec(name, ["A"], ["X"], n=sized(n, wn), p=sized(p, wp, lp), tall=True,
                    function={"X": "A"}, kit_twin=KIT + name, about=_tall_buf(f_in, f_out, wn, wp, lp) + why)


def _inv_about(f, wn, wp):
    return f"Inverter, {f} finger{'s' if f > 1 else ''} of nfet {wn:g} / hvt pfet {wp:g} at L 0.18."


def _tall_inv(f, wn, wp, lp):
    return (f"Inverter in tall strips: {f} gate column{'s' if f > 1 else ''}, each an nfet {wn:g} (L 0.18) "
            f"in the n half and an hvt pfet {wp:g} (L {lp:g}) in the p half.")


def _tall_buf(fi, fo, wn, wp, lp):
    return (f"Buffer in tall strips: {fi} input and {fo} output gate column{'s' if fo > 1 else ''} sharing a "
            f"rail contact, each an nfet {wn:g} (L 0.18) and an hvt pfet {wp:g} (L {lp:g}).")


def sbuf(name, wn, wp, wn_in, wp_in, lp, about):
    """A buffer of one gate column, its stages stacked (tall, two rows per half): the input inverter
    in the inner rows (one poly line through ni and pi, its contact between the halves on
    tech.TALL_MID_ROW), the output inverter in the outer rows (a poly line each, contacts in the
    gaps of the halves).  3 sites where two columns side by side take 4."""
    return CellSpec(name, ["A"], ["X"], tall=True, function={"X": "A"}, kit_twin=KIT + name, about=about,
                    n=f"VGND n1:{wn:g} X", ni=f"VGND A:{wn_in:g} n1",
                    pi=f"VPWR A:{wp_in:g}:{lp:g} n1", p=f"VPWR n1:{wp:g}:{lp:g} X")


def _stacked_about(wn, wp, wn_in, wp_in, lp):
    return (f"Buffer in one gate column, stages stacked: the input inverter in the inner rows (nfet {wn_in:g}, "
            f"hvt pfet {wp_in:g}), the output inverter in the outer rows (nfet {wn:g}, hvt pfet {wp:g}); "
            f"nfets at L 0.18, pfets at L {lp:g}. The inner pfet is as wide as the p gap's poly contact "
            f"allows (0.505: poly.2 to its end cap), and narrow hvt pfets leak more per device (W 0.5: 1.6 pA, "
            f"W 1.0: 0.34 pA at L 0.18).")


def tinv(name, f, wn, wp, lp, why=""):
    return inv(name, f, wn, wp, _tall_inv(f, wn, wp, lp) + why, lp=lp, tall=True)


CELLS = [
    tinv("inv_2", 1, 0.95, 1.7, 0.15),
    tinv("inv_4", 2, 1.0, 1.8, 0.15, " 4 sites: 3 hold one gate column (nfet 2.04, pfet 2.305 at most), 1.47x the kit's delay."),
    tinv("inv_8", 3, 1.5, 2.2, 0.15),
    tinv("inv_16", 8, 1.1, 1.8, 0.15),
    sbuf("buf_1", 0.68, 0.975, 0.55, 0.505, 0.18, _stacked_about(0.68, 0.975, 0.55, 0.505, 0.18)),
    tbuf("buf_4", 1, 2, 1.4, 2.2, 0.15, " 5 sites: with one output column (4 sites) it drives like the kit's "
         "buf_1 (1.43x the kit's delay at 50 fF), stacked in one column (3 sites) 1.39x at 20 fF."),
    tbuf("buf_8", 2, 3, 1.5, 2.3, 0.15),
    tbuf("buf_16", 3, 8, 1.1, 1.8, 0.15),
    sbuf("clkbuf_1", 0.6, 0.975, 0.55, 0.505, 0.18, "Clock buffer. " + _stacked_about(0.6, 0.975, 0.55, 0.505, 0.18)),
    tbuf("clkbuf_4", 1, 2, 0.8, 2.0, 0.18, " Clock buffer; 5 sites (see buf_4)."),
    tbuf("clkbuf_16", 3, 8, 0.7, 1.6, 0.18, " Clock buffer; pull-ups at L 0.18 (at 0.15 its leakage is 0.48x "
         "the kit's)."),
    inv("clkinv_1", 1, 0.65, 1.5, "Clock inverter, balanced rise/fall: " + _inv_about(1, 0.65, 1.5)),
    tinv("clkinv_4", 2, 0.84, 2.3, 0.15, " Clock inverter."),
    CellSpec("conb_1", [], ["HI", "LO"], n="VGND HI:0.42 LO", p="VPWR LO:0.42 HI",
             function={"HI": "1", "LO": "0"}, kind="tie", kit_twin=KIT + "conb_1",
             about="Tie-high and tie-low in one column (3 sites): HI is a pfet drain held on by LO, LO an nfet "
                   "drain held on by HI; no gate sees a rail directly (the two-loop form, a pfet and an nfet per "
                   "output, took two columns: 4 sites)."),
]
