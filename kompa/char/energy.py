"""The internal-energy window of the combinational and clocked cells' tables (kompa.char.characterize
point_script / reduce_cell), defined from the waveform alone (the Liberty header states it:
kompa.char.conventions.energy):

The internal energy of an output edge is the energy drawn from VPWR and VPB from the start of the
input ramp until TAIL after the later of (a) the end of the input ramp and (b) the moment every
output that switches in that phase has come, for the last time in the phase, within SETTLED (1 %)
of VDD of its final rail, minus, for every output that rises, the energy its load took from the
supply over the same window: C_L * VDD * the output's rise over the window (as delivered: at the
window's end the output may still lack part of its last 1 %, and C_L * VDD^2 would take that part
off too). The window does not depend on the characterizer's estimate of the output transition
(_est), only on the simulated waves; the phase must hold it: a phase that ends before the window
(or an output not within 1 % of its rail at the phase's end) is an error naming the cell and the
point, never a number.
"""
from kompa.errors import KompaError

TAIL = 0.3e-9            # s, after the input ramp's end and the outputs' last entry into the 1 % band
SETTLED = 0.01           # of VDD: an output within this of its final rail has settled
# measured phases lengthened (their four output-transition estimates times this) where the window
# did not fit the phase at some point of the three committed corners (kompa-char-5's survey: the
# estimate is below the actual settling; xor2l_1 at 80 fF, tt, was 40 mV short of VDD at the
# phase's end, the others came within 1 % less than TAIL before it)
STRETCH = {"kompa__xor2l_1": 2.5, "kompa__xor2_1": 2.0, "kompa__xor2_2": 2.0, "kompa__xnor2_1": 2.0,
           "kompa__xnor2_2": 2.0, "kompa__a22oi_1": 2.0, "kompa__o22ai_1": 2.0, "kompa__o21ai_1": 2.0,
           # the conditional-precharge cells: their evaluate phase ended 0.03 ns before the window at ff
           # (dor16_cp A0, 0.01 ns, 68.7 fF: window 3.332 ns, phase 3.304 ns), also dor8_cp at tt and ff
           "kompa__dor8_cp": 2.0, "kompa__dor16_cp": 2.0}
# the kit's cells in the characterizer's validation (kompa/views/validate.py) at their own table points,
# larger loads for their drive than ours: a21oi_1, o21ai_1 and nor2_1 at tt, 0.01 ns and 32-36 fF ran out
# of phase with the factor 1 (a21oi_1 A1: window 4.025 ns, phase 3.735 ns)
KIT_PREFIX, KIT_STRETCH = "sky130_fd_sc_hd__", 2.0


def stretch(spec):
    """The factor on a measured phase's output-transition estimates (1 for most cells), by the cell's
    full name (the library's kompa__<name>; the kit's cells in the validation: KIT_STRETCH)."""
    return STRETCH.get(spec.full, KIT_STRETCH if spec.full.startswith(KIT_PREFIX) else 1.0)


def _f(x):
    return f"{x:.6g}"


def switching(stim, k):
    """{output: final level} of the outputs whose expected level changes in phase k (a floating
    output before the phase: the level the pull held it at, as the load energy counts it)."""
    out = {}
    for o, v in stim["expect"][k].items():
        prev = stim["expect"][k - 1].get(o)
        if prev is None:
            prev = stim.get("zlevel", {}).get(o)
        if v is not None and prev is not None and v != prev:
            out[o] = v
    return out


def ramp_end(waves, ts):
    """The end of the last input ramp that starts at ts (s), ts when none does."""
    end = ts
    for pts in waves.values():
        for (t0, _), (t1, _) in zip(pts, pts[1:]):
            if t0 == ts and t1 > t0:
                end = max(end, t1)
    return end


def lines(stim, k, ts, te, t_ramp, vdd):
    """ngspice lines for phase k ([ts, te] s; input ramps end at t_ramp): the settling times es<k><o>
    (-1 when the output never enters its band in the phase), the window's end we<k> and the charges
    qp<k>, qb<k> drawn from VPWR and VPB over [ts, we<k>].  Returns (lines, echoed names)."""
    L, names = [], []
    L.append(f"let we{k} = {_f(t_ramp)}")
    for o, v in sorted(switching(stim, k).items()):
        n = f"es{k}{o}"
        lvl = (1 - SETTLED) * vdd if v else SETTLED * vdd
        L += [f"let {n} = -1",
              f"meas tran {n} WHEN v({o})={_f(lvl)} FROM={_f(ts)} TO={_f(te)} CROSS=LAST",
              f"if {n} > we{k}", f"let we{k} = {n}", "end"]
        names.append(n)
    L += [f"let we{k} = we{k} + {_f(TAIL)}",
          f"meas tran qp{k} INTEG i(Vvpwr) FROM={_f(ts)} TO=$&we{k}",
          f"meas tran qb{k} INTEG i(Vvpb) FROM={_f(ts)} TO=$&we{k}"]
    names += [f"we{k}", f"qp{k}", f"qb{k}"]
    for o in rising(stim, k):                 # the rising outputs' level at the window's ends
        L += [f"meas tran vs{k}{o} FIND v({o}) AT={_f(ts)}",
              f"meas tran vw{k}{o} FIND v({o}) AT=$&we{k}"]
        names += [f"vs{k}{o}", f"vw{k}{o}"]
    return L, names


def rising(stim, k):
    """The outputs that rise in phase k (from low, or from the low level a pull held them at)."""
    return [o for o, v in sorted(switching(stim, k).items()) if v == 1]


def load_energy(r, stim, k, load, vdd, where):
    """pJ the loads of the outputs that rise in phase k took from the supply over its window:
    C_L * VDD * each one's rise over the window (load in pF)."""
    e = 0.0
    for o in rising(stim, k):
        a, b = r.get(f"vs{k}{o}"), r.get(f"vw{k}{o}")
        if a is None or b is None:
            raise KompaError(f"{where}: phase {k}: {o}'s level at the energy window's ends: measure failed")
        e += load * vdd * (b - a)
    return e


def supply_energy(r, stim, k, te, vdd, where):
    """pJ drawn from VPWR and VPB over phase k's window (r: the point's echoed values); KompaError
    naming the point when an output did not settle within the phase or the window outlasts it."""
    for o, v in sorted(switching(stim, k).items()):
        es, fin = r.get(f"es{k}{o}"), r.get(f"v{k}{o}")
        if es is None or es < 0 or fin is None or abs(fin - v * vdd) > SETTLED * vdd:
            raise KompaError(f"{where}: phase {k}: {o} not within {SETTLED * 100:g} % of VDD of its rail "
                             f"by the phase's end (energy window; phase too short)")
    we, qp, qb = r.get(f"we{k}"), r.get(f"qp{k}"), r.get(f"qb{k}")
    if None in (we, qp, qb):
        raise KompaError(f"{where}: phase {k}: charge measure failed")
    if we > te:
        raise KompaError(f"{where}: phase {k}: the energy window ends at {we * 1e9:.4g} ns, after the "
                         f"phase ({te * 1e9:.4g} ns): phase too short")
    return -(qp + qb) * vdd * 1e12
