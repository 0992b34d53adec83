"""The block flow's smallest-cell choices (kompa/blocks/libinfo.py) on made-up Liberty files: the tie
cells and the direct map's twin of each Yosys gate are the smallest by area, the smaller cell first and
last in the file; a cell whose area is missing or not a number fails with one line naming the cell and
the file (it read as 0 before and won every choice)."""
import pytest

from kompa.blocks import libinfo
from kompa.errors import KompaError

TIE = """  cell ("{name}") {{
    {area}
    pin ("HI") {{ direction : "output"; function : "1"; }}
    pin ("LO") {{ direction : "output"; function : "0"; }}
  }}
"""
NAND = """  cell ("{name}") {{
    {area}
    pin ("A") {{ direction : "input"; }}
    pin ("B") {{ direction : "input"; }}
    pin ("Y") {{ direction : "output"; function : "!(A&B)"; }}
  }}
"""


def _lib(tmp_path, cells):
    text = 'library ("t") {\n' + "".join(t.format(name=n, area=f"area : {a};" if a is not None else "")
                                         for t, n, a in cells) + "}\n"
    p = tmp_path / "t.lib"
    p.write_text(text)
    return libinfo.Library(str(p))


@pytest.mark.parametrize("order", [1, -1])
def test_the_smallest_tie_cell_first_and_last(tmp_path, order):
    cells = [(TIE, "conb_small", 2.5), (TIE, "conb_big", 7.5), (TIE, "conb_mid", 5.0)][::order]
    assert _lib(tmp_path, cells).ties() == ("conb_small HI", "conb_small LO")


@pytest.mark.parametrize("order", [1, -1])
def test_the_smallest_twin_of_a_gate_first_and_last(tmp_path, order):
    cells = [(TIE, "conb", 1.0), (NAND, "nand_small", 3.75), (NAND, "nand_big", 6.25), (NAND, "nand_mid", 5.0)][::order]
    _, chosen = libinfo.gate_map(_lib(tmp_path, cells))
    assert chosen["$_NAND_"] == "nand_small"


@pytest.mark.parametrize("area", [None, '"wide"'])
@pytest.mark.parametrize("which", ["ties", "gate_map"])
def test_an_unreadable_area_fails_naming_the_cell(tmp_path, area, which):
    """Planted: a cell without an area (or one that is no number), the largest of its kind otherwise."""
    lib = _lib(tmp_path, [(TIE, "conb", 5.0), (TIE, "conb_noarea", area), (NAND, "nand", 3.75),
                          (NAND, "nand_noarea", area)])
    with pytest.raises(KompaError, match=r"^Liberty .*t\.lib: cell (conb|nand)_noarea has no readable area"):
        lib.ties() if which == "ties" else libinfo.gate_map(lib)
