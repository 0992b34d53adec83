"""Waveform arithmetic of the Liberty check's decks: crossings, values at a time, integrals, how far a
node moved and how far a value is from the nearer rail (kompa/signoff/deck_seq.py); Wave, a table of
columns over time with the same readings (kompa/signoff/deck_dyn.py)."""
from kompa.errors import KompaError
from kompa.verify.worst import greatest, least


def cross(ts, vs, level, after, rising):
    """First time >= after at which vs crosses level in the direction rising (None: none)."""
    for k in range(1, len(ts)):
        if ts[k] < after:
            continue
        a, b = vs[k - 1] - level, vs[k] - level
        if (a < 0 <= b) if rising else (a > 0 >= b):
            t = ts[k - 1] + (ts[k] - ts[k - 1]) * (-a) / (b - a) if b != a else ts[k]
            if t >= after:
                return t
    return None


def at_time(ts, vs, t):
    for k in range(1, len(ts)):
        if ts[k] >= t:
            f = (t - ts[k - 1]) / (ts[k] - ts[k - 1]) if ts[k] > ts[k - 1] else 1.0
            return vs[k - 1] + f * (vs[k] - vs[k - 1])
    return vs[-1]


def integral(ts, vs, t0, t1):
    """Trapezoidal integral of vs over [t0, t1] (ts in ns; result in value * ns)."""
    s = 0.0
    for k in range(1, len(ts)):
        a, b = max(ts[k - 1], t0), min(ts[k], t1)
        if b > a:
            seg_t, seg_v = ts[k - 1:k + 1], vs[k - 1:k + 1]
            s += (at_time(seg_t, seg_v, a) + at_time(seg_t, seg_v, b)) / 2 * (b - a)
    return s


def swing(ts, vs, t0):
    """Greatest minus least of vs from t0 on (how far a node moved)."""
    seg = [v for t, v in zip(ts, vs) if t >= t0]
    return greatest(seg, what="samples") - least(seg, what="samples")


def rail_distance(v, vdd):
    """How far v is from the nearer rail (0 or vdd)."""
    return least([abs(v), abs(v - vdd)])


class Wave:
    """Columns over time (ns) of one transient; `what` names its run in a failure."""

    def __init__(self, ts, cols, what="a transient"):
        self.t, self.c, self.what = ts, cols, what

    def at(self, name, t):
        ts, vs = self.t, self.c[name]
        lo, hi = 0, len(ts) - 1
        if t <= ts[0]:
            return vs[0]
        if t >= ts[-1]:
            if t > ts[-1] * (1 + 1e-5):     # past the data (the stop time is written to 7 digits)
                raise KompaError(f"{self.what}: {name} read at {t:.6g} ns, past the transient's end {ts[-1]:.6g} ns")
            return vs[-1]
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if ts[mid] <= t:
                lo = mid
            else:
                hi = mid
        f = (t - ts[lo]) / (ts[hi] - ts[lo]) if ts[hi] > ts[lo] else 0.0
        return vs[lo] + f * (vs[hi] - vs[lo])

    def cross(self, name, level, rising, after, before):
        ts, vs = self.t, self.c[name]
        for k in range(1, len(ts)):
            if ts[k] <= after:
                continue
            if ts[k - 1] > before:
                break
            a, b = vs[k - 1], vs[k]
            if (rising and a < level <= b) or (not rising and a > level >= b):
                return ts[k - 1] + (level - a) / (b - a) * (ts[k] - ts[k - 1])
        return None

    def integ(self, name, a, b):
        ts, vs = self.t, self.c[name]
        tot = 0.0
        for k in range(1, len(ts)):
            t0, t1 = max(ts[k - 1], a), min(ts[k], b)
            if t1 <= t0:
                continue
            tot += 0.5 * (self.at(name, t0) + self.at(name, t1)) * (t1 - t0)
        return tot
