"""Planted damages of a Liberty file, made on a copy of its text (kompa/signoff/libcheck.py must
catch each with a line naming the cell, pin, entry and corner; tests/signoff/test_libcheck.py).

Every damage changes the text of one group and leaves every other byte of the file as it was:
- set_value: one value of one Point (a table entry, a scalar, a capacitance, a leakage value);
- swap: the rise and fall forms of one entry of one group (cell_rise <-> cell_fall,
  rise_transition <-> fall_transition, rise_power <-> fall_power, rise_constraint <->
  fall_constraint, rise_capacitance <-> fall_capacitance);
- flip_sense: one timing group's timing_sense, positive_unate <-> negative_unate."""
import re

from kompa.char.liberty import brace_end
from kompa.errors import KompaError

_HEAD = re.compile(r'(\w+)\s*\(([^(){}]*)\)\s*\{')
_NUM = re.compile(r'[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?')
PAIRS = {"cell_rise": "cell_fall", "rise_transition": "fall_transition", "rise_power": "fall_power",
         "rise_constraint": "fall_constraint", "rise_capacitance": "fall_capacitance"}


def _close(text, i):
    """Index of the '}' closing the '{' at text[i]."""
    end = brace_end(text, i)
    if end is None:
        raise KompaError("Liberty copy: a group is not closed")
    return end


def children(text, a, b):
    """[(kind, args, start, open brace, close brace)] of the groups directly inside text[a:b]
    (a: just after the parent's '{')."""
    out, i = [], a
    while i < b:
        m = _HEAD.search(text, i, b)
        if not m:
            break
        # skip a match inside a deeper group: the scanner jumps over whole groups
        ob = m.end() - 1
        cb = _close(text, ob)
        out.append((m.group(1), [x.strip().strip('"') for x in m.group(2).split(",") if x.strip()], m.start(), ob, cb))
        i = cb + 1
    return out


def _attr(text, a, b, name):
    """(start, end) of the value of the simple attribute `name : value;` directly inside text[a:b]."""
    pat = re.compile(r'\b' + re.escape(name) + r'\s*:\s*("?)([^;"]*)\1\s*;')
    spans = []
    for g in children(text, a, b):
        spans.append((g[2], g[4]))
    for m in pat.finditer(text, a, b):
        if any(s <= m.start() <= e for s, e in spans):
            continue
        return m.start(2), m.end(2)
    return None


def _cell(text, cell):
    i = text.find(f'cell ("{cell}")')
    if i >= 0:
        ob = text.index("{", i)
        return ob + 1, _close(text, ob)
    m = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not m:
        raise KompaError(f"Liberty copy: no cell {cell}")
    return m.end(), _close(text, m.end() - 1)


def _pin(text, cell, pin):
    a, b = _cell(text, cell)
    for kind, args, s, ob, cb in children(text, a, b):
        if kind == "pin" and args and args[0] == pin:
            return ob + 1, cb
    raise KompaError(f"Liberty copy: no pin {pin} in {cell}")


def _group(text, p):
    """(start, end) inside the timing / internal_power group of Point-like p."""
    a, b = _pin(text, p.cell, p.pin)
    kind = "internal_power" if p.ttype == "internal_power" else "timing"
    n = -1
    for k, args, s, ob, cb in children(text, a, b):
        if k != kind:
            continue
        rel = _value(text, ob + 1, cb, "related_pin") or ""
        tt = "internal_power" if kind == "internal_power" else (_value(text, ob + 1, cb, "timing_type") or "combinational")
        when = _value(text, ob + 1, cb, "when") or ""
        if (rel, tt, when) == (p.related, p.ttype, p.when):
            n += 1
            if n == p.n:
                return ob + 1, cb
    raise KompaError(f"Liberty copy: no {kind} group {p.related}/{p.ttype}/{p.when} #{p.n} on {p.cell} pin {p.pin}")


def _value(text, a, b, name):
    sp = _attr(text, a, b, name)
    return text[sp[0]:sp[1]] if sp else None


def _table(text, a, b, entry):
    for k, args, s, ob, cb in children(text, a, b):
        if k == entry:
            return ob + 1, cb
    raise KompaError(f"Liberty copy: no table {entry}")


def _numbers_of_values(text, a, b):
    """[(start, end)] of every number of the values(...) attribute inside text[a:b], row-major."""
    m = re.compile(r'\bvalues\s*\(').search(text, a, b)
    if not m:
        raise KompaError("Liberty copy: a table without values")
    end = text.index(")", m.end())
    return [(x.start(), x.end()) for x in _NUM.finditer(text, m.end(), end)]


def value_span(text, p):
    """(start, end) of the number of Point p in the Liberty text."""
    if p.entry == "cell_leakage_power":
        a, b = _cell(text, p.cell)
        sp = _attr(text, a, b, "cell_leakage_power")
    elif p.entry == "leakage_power":
        a, b = _cell(text, p.cell)
        sp = None
        for k, args, s, ob, cb in children(text, a, b):
            if k == "leakage_power" and (_value(text, ob + 1, cb, "when") or "") == p.when:
                sp = _attr(text, ob + 1, cb, "value")
                break
    elif p.ttype == "capacitance":
        a, b = _pin(text, p.cell, p.pin)
        sp = _attr(text, a, b, p.entry)
    else:
        a, b = _table(text, *_group(text, p), p.entry)
        nums = _numbers_of_values(text, a, b)
        ncol = None
        if p.j is not None and p.j >= 0:
            m = re.compile(r'\bindex_2\s*\(\s*"([^"]*)"').search(text, a, b)
            ncol = len([x for x in m.group(1).split(",") if x.strip()]) if m else None
        k = 0 if p.i < 0 else (p.i * ncol + p.j if ncol else p.i)
        sp = nums[k] if k < len(nums) else None
    if not sp:
        raise KompaError(f"Liberty copy: no value for {p.where()}")
    return sp


def set_value(text, p, v):
    """The text with Point p's value replaced by v."""
    a, b = value_span(text, p)
    return text[:a] + f"{v:.7g}" + text[b:]


def swap(text, p):
    """The text with the rise and fall forms of p's entry swapped in p's group (both tables or
    both capacitance attributes)."""
    rise = p.entry if p.entry in PAIRS else next(k for k, v in PAIRS.items() if v == p.entry)
    fall = PAIRS[rise]
    if p.ttype == "capacitance":
        a, b = _pin(text, p.cell, p.pin)
        sa, sb = _attr(text, a, b, rise), _attr(text, a, b, fall)
    else:
        ga, gb = _group(text, p)
        sa, sb = _table(text, ga, gb, rise), _table(text, ga, gb, fall)
    (x0, x1), (y0, y1) = sorted([sa, sb])
    return text[:x0] + text[y0:y1] + text[x1:y0] + text[x0:x1] + text[y1:]


def flip_sense(text, p):
    """The text with the timing_sense of p's timing group flipped (unate senses only)."""
    a, b = _group(text, p)
    sp = _attr(text, a, b, "timing_sense")
    if not sp:
        raise KompaError(f"Liberty copy: {p.where()} has no timing_sense")
    cur = text[sp[0]:sp[1]]
    new = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}.get(cur)
    if new is None:
        raise KompaError(f"Liberty copy: {p.where()}: a {cur} sense has no flip")
    return text[:sp[0]] + new + text[sp[1]:]
