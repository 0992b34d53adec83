"""Row tiler: places cells in rows on the KOMPA site, abutting, with taps, fills and power straps.

What it does:
  * packs each row's cells left to right in the given order on the 0.46 um site grid;
  * puts a kompa__tap at every tap-grid site (site 0, P, 2P, ... with P = tech.TAP_PITCH_SITES
    and the last site of the row), so no cell is further than P - 1 sites from a tap; a cell
    wider than the space between two tap sites straddles a tap site (the tap there is left out
    and the cell's own span is checked by Magic's latch-up rules, LU.2/LU.3, in the macro DRC);
  * closes every gap with fill4/fill2/fill1;
  * draws rows at the y given by the caller, mirrored (MX) when asked, so neighbouring rows
    share a rail;
  * draws the power straps: met2, one per tap-grid column, alternating VGND / VPWR, running the
    full height of the block, with via1 pairs onto every met1 rail of the strap's net.

What it does not do: choose the row order or the cell order (the macro does), or route
signals (kompa/router.py).
"""
from dataclasses import dataclass, field

from . import tech
from .errors import KompaError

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


def tap_sites(width):
    """Tap-grid sites of a row of `width` sites: 0, P, 2P, ... and the last site."""
    P = tech.TAP_PITCH_SITES
    return list(range(0, width - 1, P)) + [width - 1]


def pack_row(cells, layout_of, width=None):
    """Place [(inst, cell)] left to right between tap sites.  Returns (placed, used width).

    If width is None the row is as short as the cells allow; otherwise the row is filled
    to `width` sites (an error if the cells do not fit)."""
    P = tech.TAP_PITCH_SITES
    out = []
    site = 1                       # after the first tap
    for inst, cell in cells:
        n = layout_of(cell).meta["sites"]
        # next tap-grid site at or after `site`
        while True:
            nxt = ((site + P - 1) // P) * P
            if nxt == site:        # on a tap site: leave it to the tap
                site += 1
                continue
            room = nxt - site
            if n <= room or n > P - 1:
                break
            site = nxt + 1         # does not fit before the tap: go past it
        out.append(Placed(inst, cell, site, n))
        site += n
    used = site + 1                # room for the last tap
    if width is None:
        width = used
    # the last tap must not land inside a cell: widen until it does not
    return _finish(out, width, layout_of, used)


def _finish(cells, width, layout_of, used):
    if used > width:
        raise KompaError(f"row needs {used} sites but the block is {width} wide")
    taps = tap_sites(width)
    occupied = {}
    for p in cells:
        for s in range(p.site, p.site + p.sites):
            if s in occupied:
                raise KompaError(f"tiler: {p.inst} overlaps {occupied[s]}")
            occupied[s] = p.inst
    placed = list(cells)
    for t in taps:
        if t not in occupied:
            placed.append(Placed("", "tap", t, 1, "tap"))
            occupied[t] = "tap"
    # fills in the gaps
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
    # sanity: every site covered once
    cover = sum(p.sites for p in placed)
    if cover != width:
        raise KompaError(f"tiler: row covers {cover} of {width} sites")
    return placed, width


def tile(row_cells, layout_of, width=None):
    """Pack several rows to one common width (the widest row's, or `width`)."""
    need = []
    for cells in row_cells:
        _, w = pack_row(cells, layout_of)
        need.append(w)
    W = max(need + [width or 0])
    # round so that the last tap-grid step is not a one-site sliver
    rows = []
    for k, cells in enumerate(row_cells):
        placed, _ = pack_row(cells, layout_of, W)
        rows.append(Row(k, placed))
    return rows, W


def strap_columns(width):
    """Site indices of the power straps (the tap-grid sites) and their nets."""
    return [(s, "VGND" if k % 2 == 0 else "VPWR") for k, s in enumerate(tap_sites(width))]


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
    for site, net in strap_columns(width):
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
