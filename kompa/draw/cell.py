"""Cell descriptions: the transistor rows (netlist + placement in one) and the function.

A row string lists layout columns from column 2 on, alternating diffusion nets (even
columns) and gate nets (odd columns); '.' leaves a column empty.  Each polarity has an outer
row (n: next to VGND, p: next to VPWR) and an optional inner row (ni, pi: next to the well
edge); with an inner row the half holds two narrower strips with poly contacts between them.  A gate token may carry
its width and length: 'A:0.84' or 'K:0.42:0.5'.  Each gate is one transistor between the
diffusion nets beside it, so the CDL netlist is read off the same description as the
layout and the two cannot disagree.
"""
from dataclasses import dataclass, field

from kompa import tech

POWER = ("VPWR", "VGND")
BODY = {"n": "VNB", "p": "VPB"}
ROWS = ("n", "p", "ni", "pi")          # description order (device names follow it)
STACK = ("n", "ni", "pi", "p")         # bottom to top in the cell


def polarity(row):
    """'n' or 'p' of a row key (n, ni, p, pi)."""
    return row[0]


@dataclass
class Device:
    name: str
    kind: str          # 'n' or 'p'
    d: str
    g: str
    s: str
    w: float
    l: float
    col: int
    row: str = ""      # row key: n, ni, p or pi

    @property
    def model(self):
        return tech.NFET if self.kind == "n" else tech.PFET


@dataclass
class CellSpec:
    name: str                         # short name, e.g. "inv_1"; full name kompa__inv_1
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    n: str = ""
    p: str = ""
    ni: str = ""                      # inner n row (optional): two n strips in the n half
    pi: str = ""                      # inner p row (optional)
    wn: float = 0.65
    wp: float = 1.0
    function: dict = field(default_factory=dict)   # output -> expression over inputs (~ & | ^)
    sites: int = 0                    # 0: as narrow as the rows allow
    tall: bool = False                # each half's strips fill the half (tall_strips; assembler Placement.anchors)
    kind: str = "comb"               # comb, tie, tap, fill, decap, clocked
    about: str = ""
    kit_twin: str = ""                # nearest sky130_fd_sc_hd cell
    draw: object = None               # custom drawing function for cells without rows
    route_hint: dict = field(default_factory=dict)
    # clocked (domino / conditional-precharge) cells
    clock: str = ""                   # clock pin (kind == "clocked")
    clock_delayed: str = ""           # CLKd pin of conditional-precharge cells
    sleep: str = ""                   # SLEEP pin, if any
    dynamic_nodes: list = field(default_factory=list)   # internal dynamic nets, for hold/sleep checks
    precharge: dict = field(default_factory=dict)       # output -> value while the clock is low ("hold": keeps)
    # sequential cells (kind == "seq", kompa/cells/seq.py): type ff / latch / icg and the pin roles
    seq: dict = field(default_factory=dict)
    # tristate outputs (kompa/cells/tristate.py): output -> expression over inputs that is 1 when
    # the output drives (function[o] then gives its value); 0: high impedance ('z)
    enable: dict = field(default_factory=dict)

    @property
    def full(self):
        return f"kompa__{self.name}"

    @property
    def pins(self):
        return list(self.inputs) + list(self.outputs)

    def all_ports(self):
        return self.pins + ["VGND", "VNB", "VPB", "VPWR"]

    def two_row(self, pol):
        """True if the half of polarity pol ('n' or 'p') has an inner row."""
        return bool(getattr(self, pol + "i").split())

    def tall_strips(self):
        """True for every cell with an inner row and a cell marked tall: its halves use the whole
        height.  A half without an inner row then holds one strip that may fill the half, from
        tech.TALL_N_BOTTOM up to tech.N_INNER_TOP (n) or from tech.TALL_P_TOP down to
        tech.P_INNER_BOTTOM (p), instead of the one-row template's NDIFF_BOTTOM / PDIFF_TOP; its poly
        contacts sit wherever they fit (the band between the halves, or the gap of the other half's
        two rows).  Two-row halves place their strips at the assembler's Placement.anchors."""
        return self.tall or self.two_row("n") or self.two_row("p")

    def rows(self):
        """{'n': [tokens], 'p': [tokens]} (plus 'ni' / 'pi' where given) padded to one length."""
        out = {}
        for kind in ROWS:
            text = getattr(self, kind)
            if kind in ("n", "p") or text.split():
                out[kind] = text.split() if text else []
        m = max([len(v) for v in out.values()] + [0])
        for kind in out:
            out[kind] += ["."] * (m - len(out[kind]))
        return out

    def devices(self):
        devs = []
        for kind, toks in self.rows().items():
            for k, tok in enumerate(toks):
                col = 2 + k
                if col % 2 == 0 or tok == ".":
                    continue
                pol = polarity(kind)
                net, w, l = parse_gate(tok, self.wn if pol == "n" else self.wp,
                                       tech.L_N if pol == "n" else tech.L_P)
                left, right = toks[k - 1], toks[k + 1] if k + 1 < len(toks) else "."
                if left == "." or right == ".":
                    raise ValueError(f"{self.name}: gate {net} at column {col} ({kind}) lacks diffusion on a side")
                devs.append(Device(f"M{pol.upper()}{len(devs)}", pol, left, net, right, w, l, col, kind))
        return devs

    def nets(self):
        nets = set()
        for d in self.devices():
            nets |= {d.d, d.g, d.s}
        return nets

    def drives(self, values):
        """{output: True when it drives} for an input assignment (every output of a cell
        without `enable`)."""
        env = {k: int(v) for k, v in values.items()}
        return {o: (not self.enable.get(o)) or bool(int(eval(self.enable[o], {"__builtins__": {}}, dict(env))) & 1)
                for o in self.outputs}

    def evaluate(self, values):
        """Output values for an input assignment {pin: 0/1}."""
        env = {k: int(v) for k, v in values.items()}
        return {o: int(eval(self.function[o], {"__builtins__": {}}, dict(env))) & 1
                for o in self.outputs}


def parse_gate(tok, w_default, l_default):
    parts = tok.split(":")
    net = parts[0]
    w = float(parts[1]) if len(parts) > 1 and parts[1] else w_default
    l = float(parts[2]) if len(parts) > 2 else l_default
    return net, w, l
