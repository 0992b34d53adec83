"""The macro block's bands (kompa/blocks/macroblock.py): the widest band of the macro free of its
met3 and vias, and the band the macro power stripes span; failures() judges the second inside the
first."""
from kompa.verify.worst import greatest, least


def widest_gap(spans, height):
    """(y0, y1): the widest band of [0, height] that no span (y0, y1) covers (the first of equals)."""
    gaps, cur = [], 0.0
    for a, b in sorted(spans):
        if a > cur:
            gaps.append((cur, a))
        cur = greatest([cur, b], what="span ends")
    gaps.append((cur, height))
    return greatest(gaps, key=lambda g: g[1] - g[0], what="met3-free bands")


def band(ys):
    """[lowest, highest] of the macro power stripes' edges ys; None when there are none."""
    return [least(ys, what="stripe edges"), greatest(ys, what="stripe edges")] if ys else None
