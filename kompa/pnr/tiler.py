"""Row tiler: places cells in rows on the KOMPA site, abutting, with taps, fills and power straps.

What it does:
  * packs each row's cells left to right in the given order on the 0.46 um site grid;
  * puts a kompa__tap at each row end and between cells so that at most P - 1 cell sites
    (P = tech.TAP_PITCH_SITES = 12) lie between two taps; a cell wider than that gets a tap
    on each side (its own span is checked by Magic's latch-up rules LU.2/LU.3 in the macro DRC);
  * closes every gap with fill4/fill2/fill1;
  * draws rows at the y given by the caller, mirrored (MX) when asked, so neighbouring rows
    share a rail;
  * draws the power straps: met2, on every column where all rows have a tap (always the two
    row ends), alternating VGND / VPWR, running the full height of the block, with via1 pairs
    onto every met1 rail of the strap's net.

What it does not do: choose the row order or the cell order (the macro does), or route
signals (kompa/pnr/router.py).
"""
from dataclasses import dataclass, field

from kompa import tech
from kompa.errors import KompaError
from kompa.verify.worst import greatest

R = tech.RULES
SW = tech.SITE_WIDTH
H = tech.CELL_HEIGHT


@dataclass
class Placed:
    inst: str            # instance name ('' for taps and fills)
    cell: str            # short cell name
    site: int            # left site index
    sites: int
    kind: str = "cell"   # cell, tap, fill


@dataclass
class Row:
    index: int
    placed: list = field(default_factory=list)
    y: float = 0.0       # y of the row's lower edge
    flip: bool = False   # MX: VPWR at the bottom, VGND at the top

    def rail_nets(self):
        """(net at the lower edge, net at the upper edge)."""
        return ("VPWR", "VGND") if self.flip else ("VGND", "VPWR")


def pack_row(cells, layout_of, width=None):
    """Place [(inst, cell)] left to right with a tap at the start, one whenever the next cell
    would leave more than P - 1 cell sites since the last tap, one right after a cell wider
    than that, and one at the row end.  Returns (placed, width).

    If width is None the row is as short as the cells allow; otherwise fills close the row
    to `width` sites (an error if the cells do not fit)."""
    P = tech.TAP_PITCH_SITES
    out = [Placed("", "tap", 0, 1, "tap")]
    site, run = 1, 0
    for inst, cell in cells:
        n = layout_of(cell).meta["sites"]
        if run and run + n > P - 1:
            out.append(Placed("", "tap", site, 1, "tap"))
            site, run = site + 1, 0
        out.append(Placed(inst, cell, site, n))
        site, run = site + n, run + n
        if n > P - 1:
            out.append(Placed("", "tap", site, 1, "tap"))
            site, run = site + 1, 0
    need = site + 1
    if width is None:
        width = need
    if need > width:
        raise KompaError(f"row needs {need} sites but the block is {width} wide")
    # the gap before the end tap: more taps if it grows past P - 1 sites
    while width - 1 - site + run > P - 1:
        gap_end = site + (P - 1 - run)
        if gap_end >= width - 1:
            break
        out.append(Placed("", "tap", gap_end, 1, "tap"))
        site, run = gap_end + 1, 0
    out.append(Placed("", "tap", width - 1, 1, "tap"))
    return _fill(out, width), width


def _fill(placed, width):
    occupied = {}
    for p in placed:
        for s in range(p.site, p.site + p.sites):
            if s in occupied:
                raise KompaError(f"tiler: {p.inst or p.cell} overlaps {occupied[s]} at site {s}")
            occupied[s] = p.inst or p.cell
    placed = list(placed)
    s = 0
    while s < width:
        if s in occupied:
            s += 1
            continue
        e = s
        while e < width and e not in occupied:
            e += 1
        gap = e - s
        x = s
        for fsz, fname in ((4, "fill4"), (2, "fill2"), (1, "fill1")):
            while gap >= fsz:
                placed.append(Placed("", fname, x, fsz, "fill"))
                x += fsz
                gap -= fsz
        s = e
    placed.sort(key=lambda p: p.site)
    if sum(p.sites for p in placed) != width:
        raise KompaError(f"tiler: row does not cover its {width} sites")
    return placed


def tap_sites(row):
    return [p.site for p in row.placed if p.kind == "tap"]


def tile(row_cells, layout_of, width=None):
    """Pack several rows to one common width (the widest row's, or `width`)."""
    need = []
    for cells in row_cells:
        _, w = pack_row(cells, layout_of)
        need.append(w)
    W = greatest(need + [width or 0], what="row widths")
    # round so that the last tap-grid step is not a one-site sliver
    rows = []
    for k, cells in enumerate(row_cells):
        placed, _ = pack_row(cells, layout_of, W)
        rows.append(Row(k, placed))
    return rows, W


def strap_columns(width, rows):
    """Site indices of the power straps and their nets: the sites where every row has a tap
    (always both row ends), VGND and VPWR in turn."""
    sites = [s for s in range(width) if all(s in tap_sites(r) for r in rows)]
    return [(s, "VGND" if k % 2 == 0 else "VPWR") for k, s in enumerate(sites)]


def draw_rows(lay, rows, layout_of, x0=0.0):
    """Place every row's cells into lay at the row's y (MX rows mirrored)."""
    for row in rows:
        for p in row.placed:
            cl = layout_of(p.cell)
            x = x0 + p.site * SW
            if row.flip:
                lay.place(cl, x, row.y + H, mirror_x=True)
            else:
                lay.place(cl, x, row.y)


def rails(rows):
    """{net: [y of each met1 rail centre]}."""
    out = {"VGND": set(), "VPWR": set()}
    for row in rows:
        lo, hi = row.rail_nets()
        out[lo].add(tech.snap(row.y))
        out[hi].add(tech.snap(row.y + H))
    return {k: sorted(v) for k, v in out.items()}


def draw_straps(lay, rows, width, y0, y1, x0=0.0, shapes=None):
    """met2 straps from y0 to y1 on every tap-grid column, via1 pairs on their rails.

    shapes, if given, collects (layer, rect, net) for connectivity checks."""
    rl = rails(rows)
    w = tech.STRAP_WIDTH
    v = R["via.1a"]
    out = []
    for site, net in strap_columns(width, rows):
        xc = x0 + site * SW + SW / 2
        r = (xc - w / 2, y0, xc + w / 2, y1)
        lay.rect("met2", *r)
        out.append(("met2", r, net))
        for y in rl[net]:
            for dy in (-(v + R["via.2"]) / 2, (v + R["via.2"]) / 2):
                lay.box("via", xc, y + dy, v, v)
                out.append(("via", (xc - v / 2, y + dy - v / 2, xc + v / 2, y + dy + v / 2), net))
            lay.box("met1", xc, y, v + 2 * R["via.5a"], tech.RAIL_WIDTH)
        lay.pin("met2", net, *r)
    if shapes is not None:
        shapes += out
    return out
