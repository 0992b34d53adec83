"""The XOR-against-the-kit verdict (kompa/signoff/layout.py closest_kit_cells) on made-up KLayout rows:
the closest kit cell is the one of smallest XOR area, first and last among the rows; a cell with no
kit cell of its width, or a kit cell of its width the kit's GDS does not hold, fails with one line
naming them (such a cell dropped out of the check before)."""
import pytest

from kompa.errors import KompaError
from kompa.signoff import layout as L

ROWS = [("kit_a", 2.5, {"met1": 2.5}), ("kit_b", 0.75, {"met1": 0.5, "li1": 0.25}), ("kit_c", 4.0, {"poly": 4.0})]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1], [ROWS[1], ROWS[0], ROWS[2]], [ROWS[0], ROWS[2], ROWS[1]]])
def test_the_closest_kit_cell_first_and_last(rows):
    got = L.closest_kit_cells({"kompa__x": rows}, "kit.gds")
    assert got == {"kompa__x": (0.75, "kit_b", {"met1": 0.5, "li1": 0.25}, 3)}


def test_a_cell_with_no_kit_cell_of_its_width_fails_naming_it():
    """Planted: kompa__odd with no kit cell of its width (it passed as 'not compared')."""
    with pytest.raises(KompaError, match=r"^XOR against the kit's cells: kompa__odd: no kit cell of its width"):
        L.closest_kit_cells({"kompa__x": ROWS, "kompa__odd": []}, "kit.gds")
    with pytest.raises(KompaError, match=r"kompa__odd: no kit cell"):
        L.closest_kit_cells({"kompa__odd": None}, "kit.gds")


def test_a_kit_cell_missing_from_the_kit_gds_fails_naming_it():
    """Planted: one kit cell of the LEF that the kit's GDS lacks (KLayout's row without an area)."""
    rows = ROWS + [("kit_gone", None, {})]
    with pytest.raises(KompaError, match=r"^XOR against the kit's cells: kompa__x: kit_gone not in kit\.gds$"):
        L.closest_kit_cells({"kompa__x": rows}, "kit.gds")
