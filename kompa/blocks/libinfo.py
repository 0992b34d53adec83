"""What a Liberty file offers to the block flow, read at run time: its cells, which of them are
sequential (ff / latch groups), buffers and clock buffers, and the single-output
combinational functions (for the direct map when ABC cannot use the library).

Nothing here lists cells by name: every answer comes from the Liberty text, so cells another
branch adds (flip-flops, NAND/NOR, muxes, clock buffers) are picked up as soon as the Liberty
holds them."""
import fnmatch
import itertools
import re

from kompa.errors import KompaError
from kompa.verify.worst import least
from kompa.views import libparse

_CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)


def split_cells(text):
    """name -> text of each cell group (brace matched)."""
    out = {}
    for m in _CELL.finditer(text):
        end = libparse.brace_end(text, m.end() - 1)
        out[m.group(1)] = text[m.start():(len(text) if end is None else end) + 1]
    return out


class Library:
    def __init__(self, path, dont_use=(), clock_only=()):
        try:
            text = open(path).read()
        except OSError as e:
            raise KompaError(f"cannot read Liberty {path}: {e.strerror}")
        self.path = path
        self.cells = split_cells(text)
        if not self.cells:
            raise KompaError(f"Liberty {path} holds no cell")
        self.dont_use_patterns = list(dont_use)
        # cells kept for the clock network: neither synthesis nor repair takes them, CTS does
        self.clock_only_patterns = list(clock_only)

    def banned(self, name):
        return any(fnmatch.fnmatchcase(name, p) for p in self.dont_use_patterns + self.clock_only_patterns)

    def clock_only(self, name):
        return any(fnmatch.fnmatchcase(name, p) for p in self.clock_only_patterns) and \
            not any(fnmatch.fnmatchcase(name, p) for p in self.dont_use_patterns)

    def usable(self):
        return [c for c in self.cells if not self.banned(c)]

    def dont_use(self):
        return [c for c in self.cells if self.banned(c)]

    def sequential(self, kind=None):
        """Usable cells with an ff (kind 'ff') or latch (kind 'latch') group."""
        kinds = [kind] if kind else ["ff", "latch"]
        return [c for c in self.usable()
                if any(re.search(r"^\s*%s\s*\(" % k, self.cells[c], re.M) for k in kinds)]

    def _parsed(self, name):
        return libparse.parse(self.cells[name]).first("cell")

    def area(self, name, g):
        """The cell's area (um2) from its parsed group g; missing or not a number fails with one line
        naming the cell and the Liberty (an area of 0 would win every smallest-cell choice)."""
        a = g.get("area")
        try:
            return float(a)
        except (TypeError, ValueError):
            raise KompaError(f"Liberty {self.path}: cell {name} has no readable area ({a!r})")

    def functions(self, names=None):
        """Usable single-output combinational cells: name -> (inputs, output, function, area)."""
        out = {}
        for c in (names if names is not None else self.usable()):
            t = self.cells[c]
            if re.search(r"^\s*(ff|latch|statetable)\s*\(", t, re.M) or "function" not in t:
                continue
            g = self._parsed(c)
            pins = g.sub("pin")
            ins = [p.args[0] for p in pins if p.get("direction") == "input"]
            outs = [p for p in pins if p.get("direction") == "output" and p.get("function")]
            if len(outs) != 1 or any(p.get("clock") == "true" for p in pins):
                continue
            out[c] = (ins, outs[0].args[0], outs[0].get("function"), self.area(c, g))
        return out

    def ties(self):
        """(tie-high "cell pin", tie-low "cell pin"): the smallest usable cells with an input-less
        output of function 1 / 0 (a cell may carry both, as the kit's conb_1)."""
        cands = {1: [], 0: []}
        for c in self.usable():
            t = self.cells[c]
            if not re.search(r'function\s*:\s*"?\s*[01]\s*"?\s*;', t):
                continue
            g = self._parsed(c)
            area = self.area(c, g)
            for p in g.sub("pin"):
                fn = (p.get("function") or "").strip()
                if p.get("direction") == "output" and fn in ("0", "1"):
                    cands[int(fn)].append((area, f"{c} {p.args[0]}"))
        if not cands[1] or not cands[0]:
            raise KompaError(f"{self.path} has no tie-high / tie-low cell")
        return tuple(least(cands[v], key=lambda a: a[0], what="tie cells")[1] for v in (1, 0))

    def buffers(self, names=None):
        """Usable cells whose one output is its one input."""
        res = []
        for c, (ins, _, fn, area) in self.functions(names).items():
            if len(ins) == 1 and truth(fn, ins) == (0, 1):
                res.append((area, c))
        return [c for _, c in sorted(res)]

    def clock_buffers(self):
        """Buffers named as clock buffers (the kit's and our naming: *clkbuf*), those kept for the
        clock network included; else every buffer."""
        clk = self.buffers([c for c in self.cells if "clkbuf" in c and (not self.banned(c) or self.clock_only(c))])
        return clk or self.buffers()


# --- Liberty boolean functions --------------------------------------------------------------
_FTOK = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[!'&*|+^()01])")


def _tokens(expr):
    toks, pos = [], 0
    expr = expr.strip()
    while pos < len(expr):
        m = _FTOK.match(expr, pos)
        if not m:
            if expr[pos:].strip() == "":
                break
            raise KompaError(f"cannot read Liberty function '{expr}'")
        toks.append(m.group(1))
        pos = m.end()
    return toks


def evaluate(expr, env):
    """Value (0/1) of a Liberty function under env (pin -> 0/1).  Operators: ! ' & * | + ^,
    juxtaposition is AND."""
    toks = _tokens(expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def take():
        t = toks[pos[0]]
        pos[0] += 1
        return t

    def primary():
        t = take()
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = orexpr()
            if take() != ")":
                raise KompaError(f"unbalanced Liberty function '{expr}'")
        elif t in ("0", "1"):
            v = int(t)
        else:
            if t not in env:
                raise KompaError(f"Liberty function '{expr}' names unknown pin {t}")
            v = env[t]
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andexpr():
        v = primary()
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v &= primary()
        return v

    def xorexpr():
        v = andexpr()
        while peek() == "^":
            take()
            v ^= andexpr()
        return v

    def orexpr():
        v = xorexpr()
        while peek() in ("|", "+"):
            take()
            v |= xorexpr()
        return v

    v = orexpr()
    if pos[0] != len(toks):
        raise KompaError(f"cannot read Liberty function '{expr}'")
    return v


def truth(expr, inputs):
    """Truth table as a tuple indexed by the input bits (inputs[0] is the least significant)."""
    return tuple(evaluate(expr, {p: (k >> i) & 1 for i, p in enumerate(inputs)})
                 for k in range(2 ** len(inputs)))


# Yosys's internal gates: (inputs, output, truth table)
YOSYS_GATES = {
    "$_BUF_": (["A"], "Y", lambda a: a),
    "$_NOT_": (["A"], "Y", lambda a: 1 - a),
    "$_AND_": (["A", "B"], "Y", lambda a, b: a & b),
    "$_NAND_": (["A", "B"], "Y", lambda a, b: 1 - (a & b)),
    "$_OR_": (["A", "B"], "Y", lambda a, b: a | b),
    "$_NOR_": (["A", "B"], "Y", lambda a, b: 1 - (a | b)),
    "$_XOR_": (["A", "B"], "Y", lambda a, b: a ^ b),
    "$_XNOR_": (["A", "B"], "Y", lambda a, b: 1 - (a ^ b)),
    "$_ANDNOT_": (["A", "B"], "Y", lambda a, b: a & (1 - b)),
    "$_ORNOT_": (["A", "B"], "Y", lambda a, b: a | (1 - b)),
    "$_MUX_": (["A", "B", "S"], "Y", lambda a, b, s: b if s else a),
    "$_AOI3_": (["A", "B", "C"], "Y", lambda a, b, c: 1 - ((a & b) | c)),
    "$_OAI3_": (["A", "B", "C"], "Y", lambda a, b, c: 1 - ((a | b) & c)),
}


def gate_map(lib):
    """Verilog techmap of each Yosys gate onto the smallest usable cell of the same function
    (any pin order).  Returns (text, {gate: cell}).  Used where ABC cannot map onto the
    library (no AND/OR basis); a gate with no twin stays unmapped and is reported."""
    funcs = lib.functions()
    chosen = {}
    for gate, (gins, gout, f) in YOSYS_GATES.items():
        want = tuple(f(*[(k >> i) & 1 for i in range(len(gins))]) for k in range(2 ** len(gins)))
        twins = []
        for cell, (ins, out, fn, area) in funcs.items():
            if len(ins) != len(gins):
                continue
            for perm in itertools.permutations(ins):
                if truth(fn, list(perm)) == want:
                    twins.append((area, cell, perm, out))
                    break
        if twins:
            chosen[gate] = least(twins, key=lambda b: b[0], what=f"cells of {gate}")
    lines = ["// generated by kompa/blocks/libinfo.py from the Liberty functions"]
    for gate, (_, cell, perm, out) in chosen.items():
        gins, gout, _ = YOSYS_GATES[gate]
        conns = ", ".join([f".{p}({g})" for p, g in zip(perm, gins)] + [f".{out}({gout})"])
        lines += [f"module \\{gate} ({', '.join(f'input {g}' for g in gins)}, output {gout});",
                  f"  {cell} _TECHMAP_REPLACE_ ({conns});", "endmodule"]
    return "\n".join(lines) + "\n", {g: v[1] for g, v in chosen.items()}
