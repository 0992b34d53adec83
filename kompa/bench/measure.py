"""Measurements on ngspice waveforms: wrdata tables as named columns, threshold crossings,
values between samples, windows, integrals and the unity noise gain."""
from kompa.errors import KompaError


class Wave(dict):
    """{'t': [...], name: [...]} of one run; .run names it (for the one line of a run cut short)."""
    run = ""


def columns(rows, names, run=""):
    """wrdata rows written with wr_singlescale (t y1 y2 ...) -> {'t': [...], name: [...]} (a Wave named run)."""
    if not rows or len(rows[0]) != len(names) + 1:
        raise KompaError(f"{run + ': ' if run else ''}wrdata table has {len(rows[0]) if rows else 0} columns, "
                         f"expected {len(names) + 1}")
    w = Wave(t=[r[0] for r in rows])
    w.run = run
    for k, n in enumerate(names):
        w[n] = [r[k + 1] for r in rows]
    return w


def crossing(ts, vs, level, t_from, t_to, direction=0, within=True):
    """First time vs crosses level in the samples around [t_from, t_to] (linear between samples).

    Args:
        direction: +1 rising only, -1 falling only, 0 either.
        within: the crossing itself must lie in [t_from, t_to]; False also takes one in the
            sample step that straddles t_from (the vector benches' convention).

    A directional crossing onto a sample exactly on the level is taken at that sample (the
    macro bench's rule; the dynamic and paper benches used to skip it: a float tie, never seen
    in a report)."""
    # start at the sample before t_from (binary search): the same first crossing as a scan from
    # the start, without its quadratic cost over long vector runs (mux4_1: 384 steps)
    for k in range(max(1, index_at(ts, t_from)), len(ts)):
        if ts[k] < t_from:
            continue
        if ts[k - 1] > t_to:
            break
        a, b = vs[k - 1] - level, vs[k] - level
        if direction > 0 and not (a < 0 <= b):
            continue
        if direction < 0 and not (a > 0 >= b):
            continue
        # a sample on the level: either way it counts where it starts; in one direction where
        # the step in that direction ends on it
        if a == 0 or a * b < 0 or (direction and b == 0):
            t = ts[k - 1] + (ts[k] - ts[k - 1]) * (-a) / (b - a) if b != a else ts[k - 1]
            if not within or t_from <= t <= t_to:
                return t
    return None


def index_at(ts, t):
    """The last sample index at or before t (0 before the first sample; binary search)."""
    lo, hi = 0, len(ts) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if ts[mid] <= t:
            lo = mid
        else:
            hi = mid
    return lo


def interp(ts, vs, t):
    """vs at time t, linear between samples, held at the ends."""
    if t <= ts[0]:
        return vs[0]
    if t >= ts[-1]:
        return vs[-1]
    lo = index_at(ts, t)
    hi = lo + 1
    f = (t - ts[lo]) / (ts[hi] - ts[lo]) if ts[hi] > ts[lo] else 0
    return vs[lo] + f * (vs[hi] - vs[lo])


# relative: a time this close past the last sample is read there: the benches write tran's stop time with
# 6 significant digits ({tstop:g}), which may round it down by up to 5e-6 of itself
END_SLACK = 1e-5


def value_at(w, name, t):
    """Column `name` of the waveform w at time t: linear between the first sample at or after t
    and the one before it (extrapolated from the first two samples before them).  A time past the
    last sample is a transient that stopped early: it fails, naming the run (w.run), never the last
    sample's value."""
    ts, vs = w["t"], w[name]
    for k in range(1, len(ts)):
        if ts[k] >= t:
            a = (t - ts[k - 1]) / (ts[k] - ts[k - 1]) if ts[k] > ts[k - 1] else 0
            return vs[k - 1] + a * (vs[k] - vs[k - 1])
    if ts and t <= ts[-1] + END_SLACK * abs(ts[-1]):
        return vs[-1]
    raise KompaError(f"{getattr(w, 'run', '') or 'a transient'}: {name} asked at {t * 1e9:.4g} ns, but the run ends at "
                     f"{ts[-1] * 1e9 if ts else 0:.4g} ns (stopped before its stop time)")


def window(w, name, t0, t1):
    """The samples of column `name` with t0 <= t <= t1."""
    return [v for t, v in zip(w["t"], w[name]) if t0 <= t <= t1]


def energy(ts, ys, t0, t1, positive_only=False):
    """Trapezoid integral of ys over [t0, t1] (ys clipped at 0 from below when asked)."""
    e = 0.0
    for k in range(1, len(ts)):
        a, b = ts[k - 1], ts[k]
        if b <= t0 or a >= t1:
            continue
        y0, y1 = ys[k - 1], ys[k]
        if positive_only:
            y0, y1 = max(y0, 0.0), max(y1, 0.0)
        lo, hi = max(a, t0), min(b, t1)
        if hi <= lo:
            continue
        # linear interpolation inside the step
        f0 = y0 + (y1 - y0) * (lo - a) / (b - a)
        f1 = y0 + (y1 - y0) * (hi - a) / (b - a)
        e += 0.5 * (f0 + f1) * (hi - lo)
    return e


def ung(amps, peaks):
    """Unity noise gain: the first input amplitude where the output noise peak reaches it
    (linear interpolation between sweep points); None if it never does."""
    prev = None
    for a, p in zip(amps, peaks):
        if prev is not None and (prev[1] - prev[0]) < 0 <= (p - a):
            a0, d0 = prev[0], prev[1] - prev[0]
            d1 = p - a
            return a0 + (a - a0) * (-d0) / (d1 - d0)
        prev = (a, p)
    return None
