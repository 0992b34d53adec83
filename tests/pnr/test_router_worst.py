"""The channel router's density (kompa/pnr/router.py; reported in reports/macro.md, the lower bound
the track count is judged against): the count of the busiest column, that column first and last, and
each net's span from its leftmost to its rightmost pin whichever side (top or bottom) holds which."""
import pytest

from kompa.pnr import router


@pytest.mark.parametrize("mirror", [False, True])
def test_density_is_the_busiest_column_first_and_last(mirror):
    # a (0-2), b (1-3), c (2-4) all cover column 2 (3); elsewhere at most 2 (d over 5-7, e over 6-7)
    top = ["a", "b", "c", None, None, "d", "e", None]
    bottom = [None, None, "a", "b", "c", None, "d", "e"]
    if mirror:
        top, bottom = top[::-1], bottom[::-1]
    assert router.density(top, bottom) == 3


@pytest.mark.parametrize("flip", [False, True])
def test_a_net_spans_from_its_leftmost_to_its_rightmost_pin(flip):
    # n from column 0 to 5 (its pins on either side); m at columns 2 and 3: density 2 inside, 1 at the ends
    top = ["n", None, "m", None, None, None]
    bottom = [None, None, None, "m", None, "n"]
    if flip:
        top, bottom = bottom, top
    assert router.density(top, bottom) == 2
    assert router.density(["n", None, None, None, None, "n"], [None] * 6, widen=2) == 1
    assert router.density([None] * 4, [None] * 4) == 0


@pytest.mark.parametrize("rows", [[[9], [3, 4], [1]], [[1], [3, 4], [9]], [[3, 4], [9], [1]]])
def test_the_rows_share_the_widest_rows_width_first_and_last(monkeypatch, rows):
    """kompa/pnr/tiler.py tile: every row packed to the widest row's width (the macro's width in
    reports/macro.md), or to `width` when that is wider."""
    from kompa.pnr import tiler
    packed = []

    def pack_row(cells, layout_of, width=None):
        if width is not None:
            packed.append(width)
        return [], sum(cells) if width is None else width
    monkeypatch.setattr(tiler, "pack_row", pack_row)
    assert tiler.tile(rows, None)[1] == 9 and packed == [9, 9, 9]
    assert tiler.tile(rows, None, width=12)[1] == 12
