"""NAND, NOR, AND, OR (kit names, kompa__<name>).

One diffusion island per row: the series stack and the parallel devices of a gate share
contacts, and the n and p gates of one input sit in one column (one poly contact).  AND / OR
are NAND / NOR followed by an output inverter that shares a rail contact with the stack's
parallel devices (so the inverter has the island's finger width).  Widths by stack depth:
kompa/cells/_rowkit.py."""
from dataclasses import replace

from kompa.cells._rowkit import inverter_row, sizes, island
from kompa.draw.cell import CellSpec

KIT = "sky130_fd_sc_hd__"
LETTERS = "ABCD"


def _nand_rows(k, out, fingers):
    """k-input NAND stacks; fingers 1, 2 or 4 (pairs mirrored around a shared contact)."""
    ins = LETTERS[:k]
    if fingers == 1:
        n = ["VGND"]
        p = ["VPWR"]
        for i, a in enumerate(ins):
            n += [a, out if i == k - 1 else f"m{i}"]
            p += [a, out if i % 2 == 0 else "VPWR"]
        return " ".join(n), " ".join(p)
    # k == 2, mirrored pairs: Y B m A VGND A m' B Y ...
    n, p = [out], [out]
    for f in range(fingers):
        order = "BA" if f % 2 == 0 else "AB"
        nodes_n = [f"m{f}", "VGND" if f % 2 == 0 else out]
        nodes_p = ["VPWR", out]
        for a, nn, pp in zip(order, nodes_n, nodes_p):
            n += [a, nn]
            p += [a, pp]
    return " ".join(n), " ".join(p)


def nand(name, k, fingers=1):
    n, p = _nand_rows(k, "Y", fingers)
    n, p = island(n, p, *sizes(k, 1))
    ins = list(LETTERS[:k])
    return CellSpec(name, ins, ["Y"], n=n, p=p, function={"Y": "~(" + " & ".join(ins) + ")"},
                    kit_twin=KIT + name,
                    about=f"{k}-input NAND{f', {fingers} fingers' if fingers > 1 else ''}: nfet stack "
                          f"{sizes(k, 1)[0]:g}, parallel hvt pfets {sizes(k, 1)[1]:g} at L 0.18.")


def _dual(text):
    return text.replace("VGND", "@").replace("VPWR", "VGND").replace("@", "VPWR")


def nor(name, k, fingers=1):
    n, p = _nand_rows(k, "Y", fingers)
    n, p = island(_dual(p), _dual(n), *sizes(1, k))
    ins = list(LETTERS[:k])
    return CellSpec(name, ins, ["Y"], n=n, p=p, function={"Y": "~(" + " | ".join(ins) + ")"},
                    kit_twin=KIT + name,
                    about=f"{k}-input NOR{f', {fingers} fingers' if fingers > 1 else ''}: parallel nfets "
                          f"{sizes(1, k)[0]:g}, hvt pfet stack {sizes(1, k)[1]:g} at L 0.18.")


def _andor_rows(k, out_fingers):
    """n1 = NAND(inputs) then X = ~n1: the stack runs from n1 to VGND, the parallel pfets
    alternate VPWR / n1 and end on VPWR, where the output inverter starts."""
    ins = LETTERS[:k][::-1]
    n, p = ["n1"], ["VPWR" if k % 2 == 0 else "n1"]
    for i, a in enumerate(ins):
        n += [a, "VGND" if i == k - 1 else f"m{i}"]
        p += [a, "n1" if p[-1] == "VPWR" else "VPWR"]
    if p[-1] != "VPWR":
        raise ValueError("pull-up row must end on VPWR")
    n += inverter_row("n1", "X", out_fingers, "VGND")[0][1:]
    p += inverter_row("n1", "X", out_fingers, "VPWR")[0][1:]
    return " ".join(n), " ".join(p)


def and_(name, k, out_fingers=1):
    n, p = _andor_rows(k, out_fingers)
    n, p = island(n, p, *sizes(k, 1))
    ins = list(LETTERS[:k])
    return CellSpec(name, ins, ["X"], n=n, p=p, function={"X": " & ".join(ins)},
                    kit_twin=KIT + name,
                    about=f"{k}-input AND: NAND (nfet stack {sizes(k, 1)[0]:g}, hvt pfets {sizes(k, 1)[1]:g} at L 0.18) and a "
                          f"{out_fingers}-finger output inverter on the same island.")


def or_(name, k, out_fingers=1):
    n, p = _andor_rows(k, out_fingers)
    n, p = island(_dual(p), _dual(n), *sizes(1, k))
    ins = list(LETTERS[:k])
    return CellSpec(name, ins, ["X"], n=n, p=p, function={"X": " | ".join(ins)},
                    kit_twin=KIT + name,
                    about=f"{k}-input OR: NOR (nfets {sizes(1, k)[0]:g}, hvt pfet stack {sizes(1, k)[1]:g} at L 0.18) and a "
                          f"{out_fingers}-finger output inverter on the same island.")


# nand2_4 in two device rows per polarity (tall template): the fold search's winner (kompa/bench/fold.py,
# `make fold CELL=nand2_4`, reports/fold.md), 8 sites where the one-row island takes 10. Each half
# holds the four A/B series pairs (n) and the eight parallel pfets (p) in an outer and an inner row.
NAND2_4_FOLD = dict(
    tall=True,
    n="VGND A:0.42 m1 B:0.42 Y B:0.42 m2 A:0.42 VGND A:0.42 m3 B:0.42 Y",
    ni="VGND A:0.68 m0 B:0.68 Y",
    pi="Y A:0.69:0.18 VPWR B:0.69:0.18 Y",
    p="Y A:0.975:0.18 VPWR B:0.975:0.18 Y B:0.975:0.18 VPWR A:0.975:0.18 Y A:0.975:0.18 VPWR B:0.975:0.18 Y")


def nand2_4():
    return replace(nand("nand2_4", 2, 4), **NAND2_4_FOLD,
                   about="2-input NAND, 4 fingers, in two device rows per polarity (the fold search's winner): "
                         "nfet series pairs 0.42 (outer row, three) and 0.68 (inner row, one), parallel hvt pfets "
                         "0.975 (outer row, six) and 0.69 (inner row, two), all at L 0.18; B next to Y in every series pair.")


CELLS = [
    nand("nand2_1", 2), nand("nand2_2", 2, 2), nand2_4(), nand("nand3_1", 3), nand("nand4_1", 4),
    nor("nor2_1", 2), nor("nor2_2", 2, 2), nor("nor2_4", 2, 4), nor("nor3_1", 3), nor("nor4_1", 4),
    and_("and2_1", 2), and_("and2_2", 2, 2), and_("and3_1", 3), and_("and4_1", 4),
    or_("or2_1", 2), or_("or2_2", 2, 2), or_("or3_1", 3), or_("or4_1", 4),
]
