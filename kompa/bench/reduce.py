"""The reductions whose result is judged, reported or written to a Liberty file: one function per
kind, so that every such place names its kind and `make mutants` (tests/mutants.py) can swap one
kind for its opposite there.  The lowest package that needs them (bench); char, views, macro and
the packages above import them from here.

An empty input is an error (ValueError, as the builtins give), never a zero: a worst case of
nothing was not measured."""


def greatest(values, key=None):
    """The greatest of values (by key when given; the first one of equal greatest)."""
    vals = list(values)
    if not vals:
        raise ValueError("greatest() of no values")
    return max(vals, key=key)


def least(values, key=None):
    """The least of values (by key when given; the first one of equal least)."""
    vals = list(values)
    if not vals:
        raise ValueError("least() of no values")
    return min(vals, key=key)


def greatest_abs(values):
    """The value (with its sign) whose magnitude is the greatest: of [0.002, -0.004] it is -0.004."""
    vals = list(values)
    if not vals:
        raise ValueError("greatest_abs() of no values")
    return max(vals, key=abs)


def index_of_greatest(values):
    """The index of the greatest value (the first one of equal greatest): the slowest bit of a sweep."""
    vals = list(values)
    if not vals:
        raise ValueError("index_of_greatest() of no values")
    return max(range(len(vals)), key=lambda i: vals[i])


def slowest_arc(pairs):
    """The slowest (time, arc) pair of a run (of equal times the greater arc name), or (None, "")
    when no arc was measured."""
    return greatest(pairs) if pairs else (None, "")


def rail_distance(v, vdd):
    """How far v is from the nearer rail (0 or vdd): a node that should sit on a rail is judged on
    the greatest of these."""
    return min(abs(v), abs(vdd - v))
