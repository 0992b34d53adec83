"""Decks of the Liberty check (kompa/signoff/libcheck.py) for the cells of kind comb (inverters,
buffers, NAND / NOR / AOI / OAI, the XOR family, muxes, fa_1, ha_1, maj3, par4 and the tristates
ebufn_1 / einvp_1), tie (conb_1, tiehi, tielo) and decap (decap4).  Written for this check alone
from the cell descriptions (kompa.cells: inputs, outputs, evaluate(), drives()) and the Liberty's
conventions; nothing of the characterizer's benches, stimuli or measurement code is used.

One ngspice process per cell and corner (deckkit.head: the extracted cell with its parasitic C,
only the devices it names): first the leakage operating points at gmin 1e-15 S, then every
transient of the cell's points in one .control block (alter the input PWLs, loads and pulls; tran;
meas; one echo line per transient; destroy).  Every transient starts from the operating point of
its first input state and changes the inputs in phases; an input that changes ramps linearly over
slew / 0.6 (its 20-80 % time is the slew).  Each phase lasts its ramp, three ramps more and a
settling time from the load (settle()); at the end of every phase each driven output must sit
within 10 % of VDD of the level the cell's function gives it (a floating tristate output: the
level it held, or the pull's rail), else the transient's values are None.  Every output of the
cell carries the point's load (the characterizer's convention for fa_1 and ha_1, unstated in the
Liberty: the table's load index is the load of every output).

History before a measured edge (the characterizer's convention, unstated in the Liberty): a related
pin that rises does so from the operating point (its low state settled); one that falls does so
right after its own rise at the same slew.  It matters: isolated nodes of series stacks hold the
charge the last edge left them, not a DC state's leakage balance (maj3_1 A -> X fall, B & !C, at
10 ps / 0.5 fF: 0.157 ns from the DC state, 0.143 ns after the rise; nand3_1 A -> Y fall at 1.5 ns
/ 0.5 fF: 0.064 ns from the DC state, 0.053 ns after a fall).

What each entry is measured as (values in ns, pF, pJ, nW; one value per alternative):

- cell_rise / cell_fall / rise_transition / fall_transition (combinational): the related pin
  ramps at the point's input slew, the output pin carries the point's load.  Side inputs: the
  group's `when`; without one, every assignment of the other inputs in which the related pin
  changes the output (and it drives at both values), each an alternative.  The input edge comes
  from timing_sense alone: positive_unate the output's direction, negative_unate the opposite,
  non_unate (or none) the edge that gives the output edge under that assignment.  A wrong sense
  drives the output the other way: the deck sees no edge of the entry's direction (None).
  Delay: 50 % of the input to 50 % of the output; transition: 20 % -> 80 % (80 -> 20) of VDD.
- rise_power / fall_power (internal_power): the energy drawn from VPWR and VPB over the whole phase
  of the edge, from the start of the input ramp to the next phase (settle(): long enough for the
  slowest cell of the kind at its largest load to settle several times over), less the energy the
  load of every output that rises took from the supply over it, C_L * VDD * the output's rise over
  the phase (charge conservation: what the supply gave less what sits on the load).  This does not
  share the characterizer's window (kompa/char/energy.py ends 0.3 ns after the outputs come within
  1 % of their rails): an error of that window's load share or length shows as a difference here.
  The leakage over the phase is not taken off (pW over tens of ns: under 0.01 fJ).  An output that
  switches and is not within ENERGY_BAND (1 %) of its rail at the phase's end: None (a FAIL).
  Where isolated stack nodes relax slowly after the outputs have settled, the charge they draw late
  counts here and not in the characterizer's window (nor4_1 A -> Y fall energy at ss, 10 ps / 0.5
  fF: 4.9 fJ to 0.4 ns after the ramp, 6.2 fJ to 2.4 ns, 6.8 fJ to 8 ns); such small energies are
  moved to their table's largest point by the plan (libcheck POWER_FLOOR).
  Side inputs as above (the input edge is the one that gives the output edge).  A tristate's
  enable pin (the output turns on or off under that assignment, `when` naming the data value y
  the output then drives): the disabled output is held at the other level 1 - y by a 10 kohm pull
  (a switch) until the enable edge starts, then left to the cell (what the characterizer's bench
  does: a bus held by another driver until this one turns on); the enable edge gives Z -> y, the
  disable edge after it y -> Z with the output left floating.  rise_power is Z -> 1 or 0 -> Z,
  fall_power Z -> 0 or 1 -> Z (the output's level after the edge against the held level before
  the enable).
- three_state_enable: the same enable edge, the input edge from timing_sense (a sense that turns
  the output off there sees no edge); delay 50 % -> 50 %, transition 20-80 % of the output.
- three_state_disable: the characterizer's definition (kompa/char/characterize.py
  _disable_script, README "Tristate cells"; the Liberty's header does not state it): the output
  pin drives its load C_L and a 10 kohm pull to the other rail; the delay runs from the enable
  pin's 50 % crossing to the moment the current out of the output pin falls to 10 % of what it
  carried just before the enable pin starts to move.  The deck requires that current to be at
  least PULL_MIN (5 %) of VDD / 10 kohm in the driven direction (the cell drives: tens of uA; an
  output that is off carries pA) and the output to reach the pull's rail at the end; otherwise (a
  wrong sense: the output was off before the edge) None.  rise = 0 -> Z (pulled up), fall = 1 ->
  Z.  rise_transition / fall_transition of a disable (scalars): 0 when the deck saw the disable
  at CAP_SLEW and CAP_LOAD (a disabled output has no slew of its own: the kit's convention),
  else None.
- rise_capacitance / fall_capacitance of an input pin: the charge the pin's source delivers over
  its rising (falling) ramp and the settling after it, |Q| / VDD, with CAP_SLEW (0.05 ns) and every
  output loaded with CAP_LOAD (2 fF).  The settled charge is a function of the two DC states only
  (the Liberty's number, read at its slew index 2 and load index 0, is the same quantity; the gate
  and Miller charge of every stage the pin drives are in it).  Alternatives (the Liberty holds the
  worst): every assignment of the other inputs in which the pin changes an output's value (the
  pin toggled 0 -> 1 -> 0) and every one in which it turns a tristate output on or off (the enable
  sequence above: output held at 1 - y, enabled, disabled); a pin that changes no output: the
  other inputs at 0.
- leakage_power of a `when` state: an operating point with the inputs at the rails, gmin 1e-15 S,
  the power drawn from VPWR and VPB: VDD * (I(VPWR) + I(VPB)), each the current the cell draws
  from that supply, signed, added (no absolute values; VGND / VNB not counted) -- how the
  characterizer turns currents into nW.  A disabled tristate output floats.  The driven outputs
  must sit at their function's levels (else None).  cell_leakage_power of a cell without states
  (the ties and the decap): the one operating point; with states: the mean of every state.
"""
import re
from itertools import product

from kompa.errors import KompaError
from kompa.signoff import deckkit

VERSION = "comb-10"
TAG = "KC"
R_PULL = 10e3            # ohm: the disable delay's pull to the other rail
R_OFF = 1e15             # ohm: the pull while off (1.8 fA at most: nothing next to 1 pW)
CAP_SLEW = 0.05          # ns: input slew of the pin capacitance
CAP_LOAD = 0.002         # pF: every output's load while the pin capacitance is measured
T_FIRST = 0.05           # ns: the first edge
LOGIC = 0.1              # a settled output within 10 % of VDD of its rail
PULL_MIN = 0.05          # an output the cell drives against the pull carries 5 % of VDD / R_PULL or more
DISABLE_FRACTION = 0.1   # the disable delay ends where the output current falls to 10 %
# the transients' step control, set after the operating points (which keep ngspice's defaults: at
# reltol 1e-5 nor2_4's A&B state did not converge): reltol 3e-5 and a charge tolerance of 1e-17 C.
# ngspice's default charge tolerance (1e-14 C) is larger than the charges an internal energy is
# the difference of (a few fC): it left 5-25 % of noise on ebufn_1's enable energies (1 % with
# 1e-17); at reltol 1e-4 buf_2's rise energy at 0.16 pF was 3-9 % off its converged value (reltol
# 1e-6, trtol 1), at 3e-5 within 2.5 %, for a quarter of the CPU time of 1e-5 with trtol 1
TRAN_OPTIONS = "reltol=3e-5 chgtol=1e-17"
# an output that switches must be within ENERGY_BAND x VDD of its rail at its phase's end for the
# phase's charge to count as complete (module docstring)
ENERGY_BAND = 0.01       # of VDD


def drive(spec):
    """The drive strength from the name's _N suffix (1 without one)."""
    m = re.search(r"_(\d+)$", spec.name)
    return max(1, int(m.group(1))) if m else 1


def settle(spec, corner, load):
    """(settling time after a ramp, largest time step), ns: generous for the weakest cell of the
    kind at its largest load (nor4_1's 20-80 % rise at 80 fF is about 3.2 ns at ss)."""
    section = deckkit.corner(corner)[0]
    slow = 1.0 if section.startswith("tt") else 1.8
    est = (0.3 + 40.0 * load / drive(spec)) * slow
    return 0.3 + 6 * est, min(max(est / 5, 0.01), 0.25)


def level(spec, vals, o):
    """The output's value for a full input assignment, None where it is high impedance."""
    return spec.evaluate(vals)[o] if spec.drives(vals)[o] else None


def parse_when(spec, when):
    """{pin: 0/1} of a Liberty `when` (a product of pins and negated pins), None if unreadable."""
    out = {}
    for term in re.split(r"\s*[&*]\s*", when.strip().strip("()")):
        m = re.fullmatch(r"(!?)\s*([A-Za-z_]\w*)", term.strip())
        if not m or m.group(2) not in spec.inputs or m.group(2) in out:
            return None
        out[m.group(2)] = 0 if m.group(1) else 1
    return out


def side_kind(spec, rel, o, side):
    """How `rel` acts on output o under the other inputs `side`: ("data",) when both of its values
    give driven, different outputs; ("enable", on, y) when one value turns o off (on: the value of
    rel that drives it, y: the level it then drives); None when it does neither."""
    v0, v1 = level(spec, {**side, rel: 0}, o), level(spec, {**side, rel: 1}, o)
    if v0 is not None and v1 is not None and v0 != v1:
        return ("data",)
    if (v0 is None) != (v1 is None):
        return ("enable", 0 if v1 is None else 1, v0 if v1 is None else v1)
    return None


def sides(spec, rel, when):
    """(assignments of the other inputs, from_when): the `when`'s completions, or all of them."""
    others = [q for q in spec.inputs if q != rel]
    fixed = {}
    if when:
        fixed = parse_when(spec, when)
        if fixed is None or rel in fixed:
            return None, True
    free = [q for q in others if q not in fixed]
    return [{**fixed, **dict(zip(free, v))} for v in product((0, 1), repeat=len(free))], bool(when)


def axes(p):
    """(input slew ns, load pF) of a table point, from its template's variable names."""
    slew = load = None
    for var, x in ((p.var1, p.x1), (p.var2, p.x2)):
        if var and x is not None:
            if "capacitance" in var:
                load = x
            elif "transition" in var:
                slew = x
    return slew, load


class Job:
    """One transient: phases [(full input assignment, slew ns or None, label)], phase 0 the
    operating point; every output loaded with `load` pF; pulls {output: (rail, release)}: a
    switch of R_PULL to the rail, on from the operating point until the start of phase `release`
    (None: the whole transient)."""

    def __init__(self, spec, phases, load, pulls):
        ph = [phases[0]]
        for a, s, lab in phases[1:]:
            if a == ph[-1][0]:
                continue                    # nothing changes: no phase
            ph.append((a, s, lab))
        self.spec, self.phases, self.load, self.pulls = spec, ph, load, dict(pulls)
        self.meas = []                      # (name, ngspice lines)
        self.names = set()
        self.id = None

    @property
    def key(self):
        return (tuple((tuple(sorted(a.items())), s, lab) for a, s, lab in self.phases), self.load,
                tuple(sorted((o, r, -1 if k is None else k) for o, (r, k) in self.pulls.items())))

    def index(self, label):
        for k, (_, _, lab) in enumerate(self.phases):
            if lab == label:
                return k
        return None

    def pulled(self, k, o):
        """The output's pull is on during phase k."""
        if o not in self.pulls:
            return False
        release = self.pulls[o][1]
        return release is None or k < release

    def levels(self):
        """[{output: expected level}] at the end of every phase (held / pulled where off)."""
        out, prev = [], {}
        for k, (a, _, _) in enumerate(self.phases):
            cur = {}
            for o in self.spec.outputs:
                v = level(self.spec, a, o)
                if v is None:
                    v = self.pulls[o][0] if self.pulled(k, o) else prev.get(o)
                cur[o] = v
            out.append(cur)
            prev = cur
        return out

    def driven(self, k, o):
        return level(self.spec, self.phases[k][0], o) is not None

    def add(self, name, lines):
        if name not in self.names:
            self.names.add(name)
            self.meas.append((name, lines))
        return name


class Deck:
    """The cell's points turned into operating points and transients, run as one ngspice deck."""

    def __init__(self, spec, corner):
        self.spec, self.corner = spec, corner
        self.vdd = deckkit.corner(corner)[2]
        self.jobs, self.ops = {}, {}
        self.tri = [o for o in spec.outputs if spec.enable.get(o)]

    # --- building -----------------------------------------------------------------------------
    def job(self, phases, load, pulls=None):
        j = Job(self.spec, phases, load, pulls or {})
        if j.key not in self.jobs:
            j.id = len(self.jobs)
            self.jobs[j.key] = j
        return self.jobs[j.key]

    def op(self, state):
        key = tuple(sorted(state.items()))
        if key not in self.ops:
            self.ops[key] = (len(self.ops), dict(state))
        return self.ops[key][0]

    def times(self, job):
        """Phase start times (ns; t[0] = 0, t[k] the start of phase k's ramp), the stop time, the
        largest step.  A phase lasts its ramp, the settling time of the load and 3 ramps more (a
        slow input stretches the output's edge)."""
        wait, tmax = settle(self.spec, self.corner, job.load)
        if any(k is None for _, k in job.pulls.values()):
            wait += 8 * R_PULL * job.load * 1e-3          # 8 R C_L (ns): the disabled output follows the pull
        t, cur = [0.0], T_FIRST
        for _, s, _ in job.phases[1:]:
            t.append(cur)
            cur += 4 * deckkit.ramp_ns(s) + wait
        return t, cur, tmax

    def edge_job(self, side, rel, pre, slew, load):
        """The related pin from `pre` to the other value under `side` (measured phase 'm'): a rising
        pin from the operating point, a falling one right after its rise at the same slew (module
        docstring: the state of isolated stack nodes before the edge)."""
        if pre == 0:
            return self.job([({**side, rel: 0}, None, "0"), ({**side, rel: 1}, slew, "m")], load)
        return self.job([({**side, rel: 0}, None, "0"), ({**side, rel: 1}, slew, "pre"),
                         ({**side, rel: 0}, slew, "m")], load)

    def enable_job(self, o, rel, side, start, pre, slew, load):
        """Output o held at `start` by the pull until 'm': the enable pin `rel` -> 1 - pre, then
        'back': rel -> pre, both at the point's slew, the other inputs at `side`.  From the start
        of 'm' the output is left to the cell (floating while it is off)."""
        return self.job([({**side, rel: pre}, None, "0"), ({**side, rel: 1 - pre}, slew, "m"),
                         ({**side, rel: pre}, slew, "back")], load, {o: (start, 1)})

    # --- measurements (names of echoed values) ------------------------------------------------
    def _dir(self, job, k, pin):
        return "RISE" if job.phases[k][0][pin] > job.phases[k - 1][0][pin] else "FALL"

    def m_delay(self, job, k, pin, o, odir):
        t, _, _ = self.times(job)
        h = self.vdd / 2
        n = f"d{k}{pin}{o}{odir}".lower()
        return job.add(n, [f"meas tran {n} TRIG v({pin}) VAL={h:g} TD={t[k] * 1e-9:.6e} {self._dir(job, k, pin)}=1 "
                           f"TARG v({o}) VAL={h:g} TD={t[k] * 1e-9:.6e} {odir}=1"])

    def m_transition(self, job, k, o, odir):
        t, _, _ = self.times(job)
        lo, hi = (0.2, 0.8) if odir == "RISE" else (0.8, 0.2)
        a, b = f"ta{k}{o}{odir}".lower(), f"tb{k}{o}{odir}".lower()
        job.add(a, [f"meas tran {a} WHEN v({o})={lo * self.vdd:g} TD={t[k] * 1e-9:.6e} {odir}=1"])
        job.add(b, [f"meas tran {b} WHEN v({o})={hi * self.vdd:g} TD={t[k] * 1e-9:.6e} {odir}=1"])
        return a, b

    def _window(self, job, k):
        t, stop, _ = self.times(job)
        return t[k] * 1e-9, (t[k + 1] if k + 1 < len(t) else stop) * 1e-9

    def m_energy(self, job, k):
        """(VPWR charge, VPB charge, [(output, level name at the phase's start, at its end, final
        level)]) of phase k (module docstring): the charges over the whole phase, which settle()
        makes long enough for every output to settle; the outputs that switch in it."""
        a, b = self._window(job, k)
        lev = job.levels()
        outs = [o for o in self.spec.outputs if lev[k - 1][o] is not None and lev[k][o] is not None
                and lev[k - 1][o] != lev[k][o] and job.driven(k, o)]
        qp, qb = f"qp{k}", f"qb{k}"
        job.add(qp, [f"meas tran {qp} INTEG i(Vvpwr) FROM={a:.6e} TO={b:.6e}"])
        job.add(qb, [f"meas tran {qb} INTEG i(Vvpb) FROM={a:.6e} TO={b:.6e}"])
        ends = []
        for o in outs:
            va, vz = f"ea{k}{o}".lower(), f"ez{k}{o}".lower()
            job.add(va, [f"meas tran {va} FIND v({o}) AT={a:.6e}"])
            job.add(vz, [f"meas tran {vz} FIND v({o}) AT={b - 1e-12:.6e}"])   # 1 ps before the end (as the checks)
            ends.append((o, va, vz, lev[k][o]))
        return qp, qb, ends

    def m_charge(self, job, k, pin):
        a, b = self._window(job, k)
        n = f"qi{k}{pin}".lower()
        return job.add(n, [f"meas tran {n} INTEG i(V{pin}) FROM={a:.6e} TO={b:.6e}"])

    def m_disable(self, job, k, pin, o):
        t, _, _ = self.times(job)
        ih, ti, tz = f"ih{k}{o}".lower(), f"ti{k}{pin}".lower(), f"tz{k}{o}".lower()
        ts = f"{t[k] * 1e-9:.6e}"
        job.add(ih, [f"meas tran {ih} FIND i(Vsns{o}) AT={ts}"])
        job.add(ti, [f"meas tran {ti} WHEN v({pin})={self.vdd / 2:g} TD={ts} {self._dir(job, k, pin)}=1"])
        job.add(tz, [f"let {tz}th = {DISABLE_FRACTION} * {ih}",
                     f"meas tran {tz} WHEN i(Vsns{o})=$&{tz}th TD={ts} CROSS=1"])
        return ih, ti, tz

    def m_checks(self, job):
        """The output levels at the end of every phase (names v<k><o>)."""
        t, stop, _ = self.times(job)
        out = []
        for k in range(len(job.phases)):
            end = (t[k + 1] if k + 1 < len(t) else stop) if k else T_FIRST
            for o in self.spec.outputs:
                n = f"v{k}{o}".lower()
                job.add(n, [f"meas tran {n} FIND v({o}) AT={(end - 0.001) * 1e-9:.6e}"])
                out.append((k, o, n))
        return out

    # --- the deck -----------------------------------------------------------------------------
    def lines(self, netlist):
        spec, vdd = self.spec, self.vdd
        L = deckkit.head(spec, self.corner, netlist, f"libcheck {VERSION}: {spec.full} {self.corner}",
                         gmin=deckkit.LEAK_GMIN)
        L.append(".option method=gear")
        for p in spec.inputs:
            L.append(f"V{p} {p} 0 DC 0 PWL(0 0 1 0)")
        for o in spec.outputs:
            if o in self.tri:
                L += [f"Vsns{o} {o} {o}_x 0", f"CL{o} {o}_x 0 1f", f"Spull{o} {o}_x {o}_rail {o}_ctl 0 kc_pull",
                      f"Vrail{o} {o}_rail 0 DC 0", f"Vctl{o} {o}_ctl 0 DC 0 PWL(0 0 1 0)"]
            else:
                L.append(f"CL{o} {o} 0 1f")
        if self.tri:      # the pull: a switch, on above 0.5 V of its control
            L.append(f".model kc_pull sw vt=0.5 vh=0 ron={R_PULL:g} roff={R_OFF:g}")
        C = [".control", "set noaskquit"]
        for key, (k, state) in sorted(self.ops.items(), key=lambda kv: kv[1][0]):
            for p in spec.inputs:
                C.append(f"alter @V{p}[dc] = {state[p] * vdd:g}")
            C += ["op", f"let lk = -(i(Vvpwr) + i(Vvpb)) * {vdd:g}",
                  f'echo "{TAG} o{k} lk=$&lk ' + " ".join(f"v{o.lower()}=$&v({o})" for o in spec.outputs) + '"',
                  "destroy all"]
        C.append(f"option gmin=1e-12 {TRAN_OPTIONS}")
        for job in sorted(self.jobs.values(), key=lambda j: j.id):
            C += self.job_lines(job)
        C += ["quit", ".endc", ".end"]
        return L + C

    def job_lines(self, job):
        spec, vdd = self.spec, self.vdd
        checks = self.m_checks(job)
        job.checks = checks
        t, stop, tmax = self.times(job)
        C = []
        for p in spec.inputs:
            pts = [(0.0, job.phases[0][0][p])]
            for k in range(1, len(job.phases)):
                a, b = job.phases[k - 1][0][p], job.phases[k][0][p]
                if a != b:
                    pts += [(t[k], a), (t[k] + deckkit.ramp_ns(job.phases[k][1]), b)]
            C.append(f"alter @V{p}[pwl] = [ " + " ".join(f"{x * 1e-9:.6e} {v * vdd:g}" for x, v in pts) + " ]")
        for o in spec.outputs:
            C.append(f"alter CL{o} {job.load * 1e-12:.6e}")
        for o in self.tri:
            rail, release = job.pulls.get(o, (0, 0))
            ctl = [(0.0, 1.0)] if release is None else \
                [(0.0, 1.0), (t[release], 1.0), (t[release] + 0.001, 0.0)] if release > 0 else [(0.0, 0.0)]
            C += [f"alter @Vrail{o}[dc] = {rail * vdd:g}",
                  f"alter @Vctl{o}[pwl] = [ " + " ".join(f"{x * 1e-9:.6e} {v:g}" for x, v in ctl) + " ]"]
        C.append(f"tran {tmax * 1e-9:.4e} {stop * 1e-9:.6e} 0 {tmax * 1e-9:.4e}")
        for _, lines in job.meas:
            C += lines
        C.append(f'echo "{TAG} j{job.id} ' + " ".join(f"{n}=$&{n}" for n, _ in job.meas) + '"')
        C.append("destroy all")
        return C

    def run(self, netlist, usage):
        if not self.jobs and not self.ops:
            return {}
        out = deckkit.run(self.lines(netlist), f"libcheck {self.spec.full} {self.corner}", usage)
        return deckkit.echoes(out, TAG)


# --- from echoed values to the Liberty's numbers ---------------------------------------------
class Result:
    def __init__(self, deck, raw):
        self.deck, self.raw, self.vdd = deck, raw, deck.vdd
        self.valid = {}

    def vals(self, job):
        return self.raw.get(f"j{job.id}", {})

    def ok(self, job):
        """Every output at its expected level at the end of every phase (module docstring)."""
        if job.id in self.valid:
            return self.valid[job.id]
        r, good = self.vals(job), True
        lev = job.levels()
        for k, o, n in getattr(job, "checks", []):
            want = lev[k][o]
            if job.pulled(k, o) and job.driven(k, o) and job.pulls[o][1] is None:
                continue                        # the disable bench: a driven output against the pull
            # (the enable bench's hold: a cell that drives against it before the edge is a FAIL)
            v = r.get(n)
            if want is None or v is None or abs(v - want * self.vdd) > LOGIC * self.vdd:
                good = False
        self.valid[job.id] = good
        return good

    def get(self, job, *names):
        if job is None or not self.ok(job):
            return None
        r = self.vals(job)
        v = [r.get(n) for n in names]
        return None if any(x is None for x in v) else v

    def delay(self, job, n):
        v = self.get(job, n)
        return v and v[0] * 1e9

    def transition(self, job, ab):
        v = self.get(job, *ab)
        return v and abs(v[1] - v[0]) * 1e9

    def energy(self, job, k, win):
        """The charge drawn from VPWR and VPB over the whole phase times VDD, less the energy the
        load of every output that rises took from the supply (C_L * VDD * its rise over the phase);
        None where an output that switches is not within ENERGY_BAND of its rail at the phase's end
        (the deck's settling time too short for the charge to be complete)."""
        qp, qb, ends = win
        v = self.get(job, qp, qb, *[n for _, va, vz, _ in ends for n in (va, vz)])
        if v is None:
            return None
        e = -(v[0] + v[1]) * self.vdd * 1e12
        for j, (o, _, _, fin) in enumerate(ends):
            start, end = v[2 + 2 * j], v[3 + 2 * j]
            if abs(end - fin * self.vdd) > ENERGY_BAND * self.vdd:
                return None
            if fin == 1:
                e -= job.load * self.vdd * (end - start)
        return e

    def charge(self, job, n):
        v = self.get(job, n)
        return v and abs(v[0]) / self.vdd * 1e12

    def disable(self, job, names, y):
        v = self.get(job, *names)
        if v is None:
            return None
        ih, ti, tz = v
        sign = 1 if y == 1 else -1
        if sign * ih < PULL_MIN * self.vdd / R_PULL:
            return None                          # the cell did not drive the output before the edge
        return (tz - ti) * 1e9

    def leak(self, k, state):
        r = self.raw.get(f"o{k}")
        if not r or r.get("lk") is None:
            return None
        spec = self.deck.spec
        for o in spec.outputs:
            want = level(spec, state, o)
            got = r.get(f"v{o.lower()}")
            if want is not None and (got is None or abs(got - want * self.vdd) > LOGIC * self.vdd):
                return None
        return r["lk"] * 1e9


# --- the points --------------------------------------------------------------------------------
def _plan(d, p):
    """[getter(result) -> value or None] of one point: one per alternative."""
    spec = d.spec
    if p.ttype == "leakage":
        return _plan_leak(d, p)
    if p.ttype == "capacitance":
        return _plan_cap(d, p)
    slew, load = axes(p) if p.i is None or p.i >= 0 else (CAP_SLEW, CAP_LOAD)     # a scalar: CAP_ conditions
    if p.pin not in spec.outputs or p.related not in spec.inputs or slew is None or load is None:
        return [None]
    o, rel = p.pin, p.related
    d_out = 1 if p.entry.startswith("rise") or p.entry.startswith("cell_rise") else 0
    odir = "RISE" if d_out else "FALL"
    alts, from_when = sides(spec, rel, p.when)
    if alts is None:
        return [None]
    kinds = [(s, side_kind(spec, rel, o, s)) for s in alts]
    if p.ttype == "combinational":
        use = kinds if from_when else [(s, k) for s, k in kinds if k and k[0] == "data"]
        return [_arc(d, p, s, rel, o, d_out, odir, slew, load) for s, _ in use] or [None]
    if p.ttype == "internal_power":
        use = kinds if from_when else [(s, k) for s, k in kinds if k]
        return [_power(d, s, k, rel, o, d_out, slew, load) for s, k in use] or [None]
    if p.ttype in ("three_state_enable", "three_state_disable"):
        dis = p.ttype == "three_state_disable"
        want_y = 1 - d_out if dis else d_out
        use = kinds if from_when else [(s, k) for s, k in kinds if k and k[0] == "enable" and k[2] == want_y]
        return [_tristate(d, p, s, k, rel, o, d_out, odir, dis, slew, load) for s, k in use] or [None]
    return [None]


def _input_pre(p, spec, side, rel, o, d_out):
    """The related pin's value before the edge: from timing_sense; non_unate / none: the value
    from which its edge gives the output edge under `side`."""
    if p.sense == "positive_unate":
        return 1 - d_out
    if p.sense == "negative_unate":
        return d_out
    for a in (0, 1):
        if level(spec, {**side, rel: a}, o) == 1 - d_out and level(spec, {**side, rel: 1 - a}, o) == d_out:
            return a
    return 0


def _arc(d, p, side, rel, o, d_out, odir, slew, load):
    pre = _input_pre(p, d.spec, side, rel, o, d_out)
    return _edge(d, p, d.edge_job(side, rel, pre, slew, load), rel, o, odir)


def _edge(d, p, job, rel, o, odir):
    """The delay (cell_*) or transition of the output edge the job measures in its phase 'm'."""
    k = job.index("m")
    if p.entry.startswith("cell_"):
        n = d.m_delay(job, k, rel, o, odir)
        return lambda r: r.delay(job, n)
    ab = d.m_transition(job, k, o, odir)
    return lambda r: r.transition(job, ab)


def _power(d, side, kind, rel, o, d_out, slew, load):
    if kind is None:
        return None
    if kind[0] == "data":
        pre = next(a for a in (0, 1) if level(d.spec, {**side, rel: a}, o) == 1 - d_out)
        job = d.edge_job(side, rel, pre, slew, load)
        k = job.index("m")
    else:
        _, on, y = kind
        job = d.enable_job(o, rel, side, 1 - y, 1 - on, slew, load)
        k = job.index("m" if y == d_out else "back")
    qs = d.m_energy(job, k)
    return lambda r: r.energy(job, k, qs)


def _tristate(d, p, side, kind, rel, o, d_out, odir, dis, slew, load):
    """three_state_enable / three_state_disable of one side assignment (module docstring)."""
    pre = 0 if p.sense == "positive_unate" else 1 if p.sense == "negative_unate" else \
        (1 - kind[1] if not dis else kind[1]) if kind and kind[0] == "enable" else 0
    if not dis:
        return _edge(d, p, d.enable_job(o, rel, side, 1 - d_out, pre, slew, load), rel, o, odir)
    y = 1 - d_out                              # rise = 0 -> Z (pulled up), fall = 1 -> Z
    job = d.job([({**side, rel: pre}, None, "0"), ({**side, rel: 1 - pre}, slew, "m")], load, {o: (d_out, None)})
    k = job.index("m")
    names = d.m_disable(job, k, rel, o)
    if p.entry.startswith("cell_"):
        return lambda r: r.disable(job, names, y)
    return lambda r: None if r.disable(job, names, y) is None else 0.0


def _plan_cap(d, p):
    spec, pin = d.spec, p.pin
    if pin not in spec.inputs:
        return [None]
    rise = p.entry == "rise_capacitance"
    others = [q for q in spec.inputs if q != pin]
    getters = []
    for v in product((0, 1), repeat=len(others)):
        side = dict(zip(others, v))
        kinds = [side_kind(spec, pin, o, side) for o in spec.outputs]
        en = next((k for k in kinds if k and k[0] == "enable"), None)
        if en:
            o = spec.outputs[kinds.index(en)]
            _, on, y = en
            job = d.enable_job(o, pin, side, 1 - y, 1 - on, CAP_SLEW, CAP_LOAD)
            k = job.index("m" if (on == 1) == rise else "back")
        elif any(k and k[0] == "data" for k in kinds):
            job = d.job([({**side, pin: 0}, None, "0"), ({**side, pin: 1}, CAP_SLEW, "r"),
                         ({**side, pin: 0}, CAP_SLEW, "f")], CAP_LOAD)
            k = job.index("r" if rise else "f")
        else:
            continue
        n = d.m_charge(job, k, pin)
        getters.append(lambda r, job=job, n=n: r.charge(job, n))
    if not getters:                              # a pin no output depends on: the others at 0
        side = dict.fromkeys(others, 0)
        job = d.job([({**side, pin: 0}, None, "0"), ({**side, pin: 1}, CAP_SLEW, "r"),
                     ({**side, pin: 0}, CAP_SLEW, "f")], CAP_LOAD)
        k = job.index("r" if rise else "f")
        n = d.m_charge(job, k, pin)
        getters.append(lambda r: r.charge(job, n))
    return getters


def _plan_leak(d, p):
    spec = d.spec
    if p.entry == "leakage_power":
        state = parse_when(spec, p.when) if p.when else {}
        if state is None or set(state) != set(spec.inputs):
            return [None]
        k = d.op(state)
        return [lambda r: r.leak(k, state)]
    # cell_leakage_power: the one state of a cell without inputs, else the mean of every state
    states = [dict(zip(spec.inputs, v)) for v in product((0, 1), repeat=len(spec.inputs))]
    ks = [(d.op(s), s) for s in states]

    def mean(r):
        v = [r.leak(k, s) for k, s in ks]
        return None if any(x is None for x in v) else sum(v) / len(v)
    return [mean]


def measure(spec, corner, points, netlist, usage):
    """{point key: [value or None per alternative]} for one cell at one corner (module docstring)."""
    if spec.kind not in ("comb", "tie", "decap"):
        raise KompaError(f"libcheck: deck_comb has no deck for {spec.full} (kind {spec.kind})")
    d = Deck(spec, corner)
    plans = {p.key: _plan(d, p) for p in points}
    res = Result(d, d.run(netlist, usage))
    return {k: [g(res) if g else None for g in gs] for k, gs in plans.items()}
