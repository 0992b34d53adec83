"""The characterizer's merges of several measurements into one Liberty value (kompa/char/characterize.py
reduce_cell; that file is past its size limit): the worst of the stimuli merged into one table point, the
constraint of a point over its histories, the pin capacitance over the edges measured.  Each over
kompa/bench/reduce.py."""
from kompa.bench.reduce import greatest, greatest_abs


def merged(cur, val, power):
    """The worst of the stimuli merged into one table point: for an energy (which crosses zero) the
    value of greatest magnitude, with its sign; else the greatest.  cur None (the first): val."""
    if cur is None:
        return val
    return greatest_abs((cur, val)) if power else greatest((cur, val))


def constraint_point(old, new):
    """A constraint table point over the histories of its group (the window's stimuli): the largest."""
    return new if old is None else greatest((old, new))


def pin_caps(caps):
    """{pin: {"rise": [pF], "fall": [pF]}} -> {pin: {"rise": the greatest or None, "fall": ...}}."""
    return {pin: {"rise": greatest(d["rise"]) if d["rise"] else None,
                  "fall": greatest(d["fall"]) if d["fall"] else None} for pin, d in caps.items()}
