"""Energy per clock cycle, pin capacitance and leakage per state of the sequential cells, on the bench
of kompa.bench.seqchar (the same cells: ours and the kit's twins; the same Bench sessions and
conventions: ns, pF, pJ, nW)."""
from kompa import tech
from kompa.bench.seqchar import Inst, _own_bench, clock_of, data_of, energy, idle, out_of
from kompa.verify import ngspice


def _init_state(it, cell, q, t=1.0):
    """Sequence bringing the stored bit to q by t + 2 ns (clock ends low)."""
    s = cell.seq
    clk, d = clock_of(cell), data_of(cell)
    it.at(t, d, q)
    if s["type"] == "icg":
        it.at(t + 0.5, clk, 1).at(t + 1.5, clk, 0)          # GCLK pulses iff q; latch holds q
    else:
        it.at(t + 0.5, clk, 1).at(t + 1.5, clk, 0)
    return t + 2.0


def clock_energy(cell, corner, bench=None):
    """pJ per clock cycle (rise + fall of the clock, no load) with the stored bit toggling every
    cycle (data change) and without (data equal to the stored bit)."""
    vdd = tech.corner(corner)[2]
    s = cell.seq
    clk, d = clock_of(cell), data_of(cell)
    res = {}
    insts = []
    for change in (True, False):
        it = Inst(cell, idle(cell), 0.0)
        it.at(0.5, d, 0).at(1.5, clk, 1).at(3.0, clk, 0)
        for k in range(4):
            t = 4.0 + 4 * k
            v = (k + 1) % 2 if change else 0
            it.at(t + 0.5, d, v, 0.05).at(t + 2.0, clk, 1, 0.05).at(t + 4.0, clk, 0, 0.05)
        insts.append(it)
    with _own_bench(cell, corner, bench) as b:
        runs = [b.tran(it, 22.0, "energy") for it in insts]
    for (ts, w), change in zip(runs, (True, False)):
        e = energy(ts, w["i(Vp0)"], vdd, 8.0, 20.0) / 3.0
        res["with_change" if change else "without_change"] = round(e, 7)
    return res


T_CAP = 3.0


def caps(cell, corner, bench=None):
    """Input capacitance from the charge through each pin's source (one transient per pin, its
    source current probed)."""
    vdd = tech.corner(corner)[2]
    s = cell.seq
    res = {}
    with _own_bench(cell, corner, bench) as b:
        for p in cell.inputs:
            it = Inst(cell, idle(cell), 0.0)
            clk = clock_of(cell)
            if p == clk:
                it.at(T_CAP, p, 1, 0.1).at(T_CAP + 3, p, 0, 0.1)
            else:
                if s["type"] in ("ff",):
                    it.at(0.5, clk, 1)
                v0 = idle(cell)[p]
                it.at(T_CAP, p, 1 - v0, 0.1).at(T_CAP + 3, p, v0, 0.1)
            col = f"i(V{p}_0)"
            ts, w = b.tran(it, T_CAP + 6, f"caps {p}", cols=[col])
            i = w[col]
            qr = -energy(ts, [-x for x in i], 1.0, T_CAP - 0.5, T_CAP + 2.0)     # pC... in pJ/V = pC
            qf = -energy(ts, [-x for x in i], 1.0, T_CAP + 2.5, T_CAP + 5.0)
            res[p] = (round(abs(qr) / vdd, 7), round(abs(qf) / vdd, 7))
    return res


def leak_states(cell):
    """[(when-assignment {pin: v, out: v})] reachable states: every input value with each stored bit
    the inputs allow."""
    from itertools import product
    s = cell.seq
    ins = list(cell.inputs)
    states = []
    for vals in product((0, 1), repeat=len(ins)):
        v = dict(zip(ins, vals))
        for q in (0, 1):
            if s["type"] == "ff":
                if s.get("clear") and v[s["clear"]] == 0 and q != 0:
                    continue
                if s.get("preset") and v[s["preset"]] == 0 and q != 1:
                    continue
            if s["type"] == "latch" and v[s["enable"]] == 1 and q != v[s["data"]]:
                continue
            if s["type"] == "icg" and v[s["clock"]] == 0 and q != v[s["enable"]]:
                continue
            states.append((v, q))
    return states


def leakage(cell, corner, bench=None):
    """[{'state': {pins}, 'q': stored bit, 'nw': leakage nW}] from the supply current after the
    state has settled (a long transient, abstol 1e-15 A)."""
    vdd = tech.corner(corner)[2]
    s = cell.seq
    states = leak_states(cell)
    insts = []
    for v, q in states:
        it = Inst(cell, idle(cell), 0.0)
        clk, d = clock_of(cell), data_of(cell)
        _init_state(it, cell, q)                 # stored bit q by t = 3
        # then the target inputs: the clock first (an edge then captures q again), then the rest
        if s["type"] == "icg":
            if v[clk]:
                it.at(4.0, clk, 1)
            it.at(4.5, d, v[d])
            if not v[clk]:
                pass
        else:
            if v[clk]:
                it.at(4.0, clk, 1)
            for p in cell.inputs:
                if p != clk and v[p] != idle(cell).get(p, 0) or (p == d):
                    it.at(4.5, p, v[p])
        insts.append(it)
    # gmin 1e-15 S: ngspice's default 1e-12 S puts about 1.8 pA across every junction
    # the states are static after 6 ns, but nodes inside stacks creep to their final voltage through
    # subthreshold currents (the supply current falls like 1/t for microseconds): 1 ms of transient
    # with a 10 us step limit (the PWL corners still get fine steps), the current at its end
    tend = 1e6
    with _own_bench(cell, corner, bench) as b:
        runs = [b.tran(it, tend, "leakage", gmin=ngspice.LEAK_GMIN, tstep="10u") for it in insts]
    out = []
    for (ts, w), (v, q) in zip(runs, states):
        avg = -w["i(Vp0)"][-1]
        qv = w[f"v({out_of(cell)}_0)"][-1]
        out.append({"state": v, "q": q, "nw": round(avg * vdd * 1e9, 7), "out_v": round(qv, 3)})
    return out
