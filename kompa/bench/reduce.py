"""The reductions whose result is judged, reported or written to a Liberty file: one function per
kind, so that every such place names its kind and `make mutants` (tests/mutants.py) can swap one
kind for its opposite there.  The lowest package that needs them (bench); char, views, macro and
the packages above import them from here.

The plain kinds (greatest, least, greatest_abs) are kompa.verify.worst's, one definition for every
package; the kinds below are the benches' own.  An empty input is an error (KompaError, one line),
never a zero: a worst case of nothing was not measured."""
from kompa.verify.worst import greatest, greatest_abs, least  # noqa: F401  (the benches' one import)


def index_of_greatest(values):
    """The index of the greatest value (the first one of equal greatest): the slowest bit of a sweep."""
    vals = list(values)
    return greatest(range(len(vals)), key=lambda i: vals[i], what="values for index_of_greatest()")


def span(values, what="values"):
    """(least, greatest) of values: a range a report prints (ckdly_1's Td over the benches, the
    savings over the paper's functions)."""
    vals = list(values)
    return least(vals, what=what), greatest(vals, what=what)


def slowest_arc(pairs):
    """The slowest (time, arc) pair of a run (of equal times the greater arc name), or (None, "")
    when no arc was measured."""
    return greatest(pairs) if pairs else (None, "")


def rail_distance(v, vdd):
    """How far v is from the nearer rail (0 or vdd): a node that should sit on a rail is judged on
    the greatest of these."""
    return min(abs(v), abs(vdd - v))
