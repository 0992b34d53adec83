"""Waveform arithmetic of the Liberty check's sequential deck (kompa/signoff/deck_seq.py): crossings,
values at a time, integrals, how far a node moved and how far a value is from the nearer rail."""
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
