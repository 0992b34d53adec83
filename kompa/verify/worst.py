"""The least, the greatest and the largest in magnitude of a set of values: one function per kind, for
the figures that kompa judges, reports or writes to a Liberty file (the worst slack of a block, the
worst energy of a cell's alternatives, the closest kit cell of the XOR check ...).  Each figure is
computed by a call to one of these, at one place, so that a test can put the worst value first and
last and a mutation (tests/mutants/) can swap least and greatest at that place.

Ties keep the first of the equal values in the order given (as min() and max() do).  An empty set
fails with one line naming it: a reduction over nothing is never a value."""
from kompa.errors import KompaError


def _list(values, what):
    vals = list(values)
    if not vals:
        raise KompaError(f"no {what} to reduce: the set is empty")
    return vals


def least(values, key=None, what="values"):
    """The smallest of values (by key when given)."""
    return min(_list(values, what), key=key)


def greatest(values, key=None, what="values"):
    """The largest of values (by key when given)."""
    return max(_list(values, what), key=key)


def greatest_abs(values, what="values"):
    """The value of largest |x|, its sign kept (of -0.004 and 0.002: -0.004)."""
    return max(_list(values, what), key=abs)
