"""The shared bench toolkit: what every bench on extracted netlists uses.

Reports: a target writes only what it measured (write_report keeps the sections of a report
that another target made)."""
import os

from kompa.draw.layout import write_atomic
from kompa.errors import KompaError


def pyplot():
    """matplotlib.pyplot on the Agg backend.  A bench whose plots are part of its output fails with one
    line when the package is missing (never a report without its plots and a pass)."""
    try:
        import matplotlib
    except ImportError:
        raise KompaError("matplotlib is not installed (pip install -r requirements.txt): the plots cannot be "
                         "made") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _sections(text):
    """(preamble, [(key, lines)]): a section starts at a '## ' heading, with the comment lines
    ('<!-- ... -->') just above it; its key is the heading up to its first ' ('."""
    lines = text.rstrip("\n").split("\n")
    pre, secs, cur, pending = [], [], None, []
    for ln in lines:
        if ln.startswith("<!--") or (pending and not ln.strip()):
            pending.append(ln)
            continue
        if ln.startswith("## "):
            cur = (ln[3:].split(" (")[0].strip(), pending + [ln])
            secs.append(cur)
            pending = []
            continue
        if pending:
            (cur[1] if cur else pre).extend(pending)
            pending = []
        (cur[1] if cur else pre).append(ln)
    (secs[-1][1] if secs else pre).extend(pending)
    return pre, secs


def merge_report(old, new):
    """The new report's text with every section of the old one that the new one lacks kept in place.

    Args:
        old: the report as it is (another target's sections in it).
        new: the report as this target made it, from what it has measured."""
    if not old or not _sections(old)[1]:
        return new
    _, old_secs = _sections(old)
    pre, new_secs = _sections(new)
    if not "".join(pre).strip():                 # a target that made sections only keeps the title
        pre = _sections(old)[0]
    new_keys = [k for k, _ in new_secs]
    out = list(pre)
    last = None
    placed = set()
    for k, block in old_secs:
        if k in new_keys:
            # the new sections up to this one, in the new order
            for nk, nb in new_secs[:new_keys.index(k) + 1]:
                if nk not in placed:
                    out += _sep(out) + nb
                    last = nb
                    placed.add(nk)
        elif k not in placed:
            out += _sep(out) + block
            last = block
            placed.add(k)
    for nk, nb in new_secs:
        if nk not in placed:
            out += _sep(out) + nb
            last = nb
            placed.add(nk)
    # the file ends as the text its last section came from ended
    ends = len(old) - len(old.rstrip("\n")) if last is old_secs[-1][1] else len(new) - len(new.rstrip("\n"))
    return "\n".join(out).rstrip("\n") + "\n" * max(1, ends)


def _sep(out):
    return [""] if out and out[-1] != "" else []


def write_report(path, text):
    """Write a report, keeping the sections of the committed one that this run did not make."""
    old = open(path).read() if os.path.exists(path) else ""
    write_atomic(path, merge_report(old, text))
