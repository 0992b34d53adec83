"""Table-by-table comparison of two Liberty descriptions of a cell (ours against an earlier
version of ours, or ours against the kit's), per table kind.

    python3 -m kompa.views.libdiff OLD.lib NEW.lib [--cell a,b]

Kinds: delay (cell_rise/fall), transition (rise/fall_transition), power (internal rise/fall_power),
constraint (setup/hold/width: rise/fall_constraint), capacitance (pin rise/fall), leakage
(per-state and cell).  A table entry is compared where both sides have the same arc (related pin,
timing type, when) at the same index point; when the index vectors differ the new side is
read at the reference side's points by bilinear interpolation (kompa.views.libparse.lookup).

Differences: delay, transition, capacitance and leakage relative to the reference value;
power and constraints cross zero, so relative to the largest magnitude in the reference table
(and the absolute difference is given too)."""
import argparse
import statistics
import sys

from kompa.bench.reduce import greatest
from kompa.errors import KompaError
from kompa.verify import run_main
from kompa.views import libparse

KINDS = ("delay", "transition", "power", "constraint", "capacitance", "leakage")
_KIND_OF = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
            "fall_transition": "transition", "rise_power": "power", "fall_power": "power",
            "rise_constraint": "constraint", "fall_constraint": "constraint"}
_NORM_BY_TABLE = ("power", "constraint")


def _nums(v):
    return [float(x) for x in str(v).replace(",", " ").split()]


def tables(cell):
    """{key: (kind, group or None, scalar or None)} of one parsed cell group."""
    out = {}
    if "cell_leakage_power" in cell.attrs:
        out[("cell_leakage_power",)] = ("leakage", None, float(cell.attrs["cell_leakage_power"]))
    for g in cell.sub("leakage_power"):
        when = g.attrs.get("when", "")
        out[("leakage_power", _canon_when(when))] = ("leakage", None, float(g.attrs["value"]))
    for pin in cell.sub("pin"):
        p = pin.args[0]
        for a in ("rise_capacitance", "fall_capacitance"):
            if a in pin.attrs:
                out[(p, a)] = ("capacitance", None, float(pin.attrs[a]))
        for t in pin.sub("timing"):
            arc = (p, t.attrs.get("related_pin", ""), t.attrs.get("timing_type", "combinational"),
                   _canon_when(t.attrs.get("when", "")))
            sense = t.attrs.get("timing_sense", "")
            for tab in t.groups:
                if tab.kind in _KIND_OF:
                    key = arc + (tab.kind,)
                    if key in out and not arc[3]:
                        # arcs told apart by their sense only (the kit's non-unate XOR): key by sense
                        key = arc[:3] + (f"~{sense}",) + (tab.kind,)
                    out[key] = (_KIND_OF[tab.kind], tab, None, sense)
        for t in pin.sub("internal_power"):
            arc = (p, t.attrs.get("related_pin", ""), "power", _canon_when(t.attrs.get("when", "")))
            for tab in t.groups:
                if tab.kind in _KIND_OF:
                    out[arc + (tab.kind,)] = (_KIND_OF[tab.kind], tab, None)
    return {k: v if len(v) == 4 else v + ("",) for k, v in out.items()}


def _canon_when(w):
    """A `when` as a sorted conjunction ('A&!B' and '!B&A' agree)."""
    w = w.replace(" ", "").strip("()")
    return "&".join(sorted(x for x in w.split("&") if x)) if "|" not in w else w


def _values(tab):
    i1, i2, vals = libparse.table(tab)
    return i1, i2, vals


def _input_power(cell, key):
    """An internal power table of an input pin of cell (the kit's Liberty has them; ours has none:
    the one kind of entry one side lacks by rule)."""
    pin = cell.first("pin", key[0])
    return len(key) == 5 and key[2] == "power" and pin is not None and pin.attrs.get("direction") == "input"


def compare_cells(ref, new, kinds=KINDS):
    """[(kind, key, point, ref value, new value, relative difference)] over the entries both have.
    Every entry of either side (of kinds) is compared, or read into the worst / mean of the new side's
    per-`when` arcs, or is an input pin's internal power of the reference: another entry one side
    lacks (or a table point the other cannot give) fails, naming the cell and the entry."""
    rt, nt = tables(ref), tables(new)
    rows, used, lost = [], set(), []
    cell = ref.args[0] if getattr(ref, "args", None) else "?"
    for key in sorted(rt, key=str):
        kind, rg, rs, sense = rt[key]
        if kind not in kinds:
            continue
        if key in nt and nt[key][3] == sense:
            _, ng, ns, _ = nt[key]
            used.add(key)
        elif rg is not None and len(key) == 5 and (not key[3] or key[3].startswith("~")):
            # the reference has one unconditional arc where the new side has one per `when`:
            # compare with the worst of them (delay, transition) or their mean (power)
            ks = [k for k in sorted(nt, key=str) if k[:3] == key[:3] and k[4] == key[4]
                  and (not sense or nt[k][3] == sense) and nt[k][1] is not None]
            if not ks:
                lost += [] if _input_power(ref, key) else [f"{'/'.join(key)} only in the reference"]
                continue
            used.update(ks)
            ng, ns = _combine([nt[k][1] for k in ks], "mean" if kind == "power" else "max"), None
        else:
            lost += [] if _input_power(ref, key) else [f"{'/'.join(key)} only in the reference"]
            continue
        if rg is None:
            if rs is None or ns is None:
                lost.append(f"{'/'.join(key)}: a value on one side only")
                continue
            rows.append((kind, key, "", rs, ns, _rel(ns - rs, abs(rs))))
            continue
        i1, i2, rv = _values(rg)
        j1, j2, nv = _values(ng)
        same = (len(i1) == len(j1) and len(i2) == len(j2)
                and all(abs(a - b) <= 1e-6 * max(1.0, abs(a)) for a, b in zip(i1 + i2, j1 + j2)))
        # a table without indices on the new side (a `scalar` template: dfxtp_1's CLK internal power)
        # holds one value for every point, as Liberty reads it: each reference point is compared with it
        flat = not j1 and not j2 and len(nv) == 1 and len(nv[0]) == 1
        scale = max((abs(v) for row in rv for v in row), default=0.0)
        for a, row in enumerate(rv):
            for b, r in enumerate(row):
                if flat:
                    n = nv[0][0]
                elif same:
                    n = nv[a][b] if len(nv) > a and len(nv[a]) > b else None
                elif i2 and j2 and len(j1) > 1 and len(j2) > 1:
                    n = libparse.lookup(ng, i1[a], i2[b])
                else:
                    n = None
                if n is None:
                    lost.append(f"{'/'.join(key)} at ({a}, {b}): no point of the new side there")
                    continue
                den = scale if kind in _NORM_BY_TABLE else abs(r)
                rows.append((kind, key, (a, b), r, n, _rel(n - r, den)))
    lost += [f"{'/'.join(k)} only in the new side" for k in sorted(nt, key=str) if nt[k][0] in kinds and k not in used]
    if lost:
        raise KompaError(f"{cell}: {len(lost)} entries not compared (one side lacks them): " + "; ".join(lost[:5])
                         + (" ..." if len(lost) > 5 else ""))
    return rows


class _Merged:
    """A table made of several (same index points): elementwise max or mean."""
    kind = "merged"

    def __init__(self, i1, i2, vals):
        self.attrs = {"index_1": ", ".join(map(str, i1)), "index_2": ", ".join(map(str, i2)),
                      "values": [", ".join(map(str, r)) for r in vals]}


def _combine(groups, how):
    tabs = [libparse.table(g) for g in groups]
    i1, i2, _ = tabs[0]
    vals = [[(greatest if how == "max" else (lambda xs: sum(xs) / len(xs)))([t[2][a][b] for t in tabs])
             for b in range(len(tabs[0][2][a]))] for a in range(len(tabs[0][2]))]
    return _Merged(i1, i2, vals)


def _rel(d, den):
    if den == 0:
        return 0.0 if d == 0 else float("inf")
    return d / den


def summary(rows):
    """{kind: {"n", "median", "worst", "worst_abs", "where"}} of |relative difference|."""
    out = {}
    for kind in KINDS:
        sel = [r for r in rows if r[0] == kind]
        if not sel:
            continue
        mags = [abs(r[5]) for r in sel]
        w = greatest(sel, key=lambda r: abs(r[5]))
        out[kind] = {"n": len(sel), "median": statistics.median(mags), "worst": abs(w[5]),
                     "worst_abs": greatest(abs(r[4] - r[3]) for r in sel), "where": w}
    return out


def read_cells(path, names=None):
    """{cell name: parsed cell group} of a Liberty file (names: only these)."""
    text = open(path).read()
    root = libparse.parse(text) if names is None else None
    if root is not None:
        lib = root.first("library")
        if lib is None:
            raise KompaError(f"{path}: no library group")
        return {c.args[0]: c for c in lib.sub("cell")}
    out = {}
    for n in names:
        t = libparse.cell_text(text, n)
        if t is not None:
            out[n] = libparse.parse(t).first("cell")
    return out


def compare_files(old, new, names=None):
    a, b = read_cells(old, names), read_cells(new, names)
    missing = sorted(set(a) ^ set(b))
    rows = []
    for n in sorted(set(a) & set(b)):
        rows += [(k, (n,) + key, pt, r, v, d) for k, key, pt, r, v, d in compare_cells(a[n], b[n])]
    return rows, missing


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.views.libdiff")
    ap.add_argument("old")
    ap.add_argument("new")
    ap.add_argument("--cell", default="", help="full cell names, comma separated; default all")
    args = ap.parse_args(argv)

    def body():
        names = [c for c in args.cell.replace(",", " ").split()] or None
        rows, missing = compare_files(args.old, args.new, names)
        if missing:
            print(f"cells in one file only: {' '.join(missing)}")
        for kind, s in summary(rows).items():
            w = s["where"]
            print(f"{kind:12s} n={s['n']:6d} median {s['median'] * 100:7.3f} %  worst {s['worst'] * 100:7.3f} %  "
                  f"worst abs {s['worst_abs']:.4g}  at {'/'.join(map(str, w[1]))} {w[2]} ({w[3]:.5g} -> {w[4]:.5g})")
        return 0
    return run_main("kompa.views.libdiff", body)


if __name__ == "__main__":
    sys.exit(main())
