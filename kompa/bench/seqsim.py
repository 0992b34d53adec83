"""Sequential bench: each flip-flop, latch and clock gate on its extracted netlist (ngspice, parasitic
C) and its Verilog model (lib/kompa.v under Icarus) on the same stimulus; the outputs must agree.

The stimulus exercises capture on the active edge, hold of state (data moving while the cell is
opaque, and with the clock stopped low and high), asynchronous clear / preset (asserted with the
clock low and high, clock edges while asserted, release away from edges), the data enable, the
latch's transparency, and the clock gate's enable moving in both clock phases.  Checks:
  samples   every output just before every input event (the settled state) equals the model's
            (samples where the model is x, before the first defined state, are not compared);
  edges     every output makes exactly the model's number of transitions (a glitch or a missed
            capture adds or drops crossings of VDD/2).
python3 -m kompa.bench.seqsim [--cell C] [--corner K] -j N -> build/seq/, reports/seq.md"""
import argparse
import os
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

from kompa import cells, tech
from kompa.bench.measure import interp
from kompa.bench.toolkit import write_report
from kompa.check import flow
from kompa.errors import KompaError
from kompa.verify import need_tool, ngspice, run_main, run_tool

SLEW = 0.05          # ns, every input ramp (0-100 %)
LOAD = 10e-15        # F on every output
CORNERS = ("tt_025C_1v80", "ss_100C_1v60")
REPORT = os.path.join("reports", "seq.md")
MODEL = os.path.join("lib", "kompa.v")
PAT = [1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 0, 0]
T_INIT = 4.0         # ns: the first clock cycle initialises the cell and is not compared
# every stimulus time is stretched by the corner's factor: at ss (100 C, 1.6 V) the kit's own dlxtp_1
# on the 4 ns stimulus misses 6 samples (Q 1.377 V for 1.44 V, 0.58 ns after D moved), so the ss run
# uses an 8 ns period
TIME_SCALE = {"tt": 1.0, "ss": 2.0, "ff": 1.0}


def seq_cells(selection=None, need=False):
    """The sequential cells of a selection (all when None); need: none is an error."""
    names = [n for n in cells.names(selection) if cells.get(n).kind == "seq"]
    if need and not names:
        raise KompaError("no sequential cell selected")
    return names


# ------------------------------------------------------------------------------------------
# Stimulus: events (t ns, pin, value); clock period 4 ns, rising edges at 4k + 2
# ------------------------------------------------------------------------------------------
def _clock(ev, pin, cycles, start=0.0):
    for k in range(cycles):
        ev.append((start + 4 * k + 2.0, pin, 1))
        ev.append((start + 4 * k + 4.0, pin, 0))


def stimulus(spec, scale=1.0):
    """(initial values, events, end) for a seq cell (times in ns, stretched by scale); see the module
    text for what it covers."""
    init, ev, tend = _stimulus(spec)
    return init, [(round(t * scale, 4), p, v) for t, p, v in ev], tend * scale


def _stimulus(spec):
    s = spec.seq
    ev = []
    n = len(PAT)
    if s["type"] == "ff":
        clk, d = s["clock"], s["data"]
        init = {p: 0 for p in spec.inputs}
        for a in ("clear", "preset"):
            if s.get(a):
                init[s[a]] = 1
        _clock(ev, clk, n)
        for k in range(n):
            ev.append((4 * k + 0.5, d, PAT[k]))             # 1.5 ns before the edge
            ev.append((4 * k + 3.0, d, 1 - PAT[k]))         # moves while the clock is high
        if s.get("enable"):
            en = [1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 1, 1]
            for k in range(n):
                ev.append((4 * k + 0.6, s["enable"], en[k]))
        for a in ("clear", "preset"):
            if s.get(a):
                ev += [(4 * 4 + 1.0, s[a], 0), (4 * 5 + 1.0, s[a], 1),     # asserted with CLK low, an edge inside
                       (4 * 8 + 3.0, s[a], 0), (4 * 8 + 3.6, s[a], 1)]     # asserted with CLK high
        t = 4 * n
        # clock stopped low, then high, data moving
        for k in range(6):
            ev.append((t + 1.0 + k, d, k % 2))
        ev.append((t + 7.0, clk, 1))
        for k in range(6):
            ev.append((t + 8.0 + k, d, (k + 1) % 2))
        ev.append((t + 14.0, clk, 0))
        tend = t + 16.0
    elif s["type"] == "latch":
        g, d = s["enable"], s["data"]
        init = {g: 0, d: 0}
        _clock(ev, g, n)
        for k in range(n):
            ev.append((4 * k + 0.5, d, 1 - PAT[k]))         # opaque: must not pass
            ev.append((4 * k + 1.2, d, PAT[k]))
            ev.append((4 * k + 2.6, d, 1 - PAT[k]))         # transparent: follows
            ev.append((4 * k + 3.4, d, PAT[k]))
        tend = 4 * n + 2.0
    else:   # icg
        clk, g = s["clock"], s["enable"]
        init = {clk: 0, g: 0}
        _clock(ev, clk, n)
        for k in range(n):
            ev.append((4 * k + 0.5, g, PAT[k]))             # low phase: takes effect
            ev.append((4 * k + 3.0, g, 1 - PAT[k]))         # high phase: must not glitch GCLK
        tend = 4 * n + 2.0
    ev.sort()
    return init, ev, tend


# ------------------------------------------------------------------------------------------
# ngspice side
# ------------------------------------------------------------------------------------------
def _pwl(v0, events, pin, vdd):
    pts = [(0.0, v0 * vdd)]
    cur = v0
    for t, p, v in events:
        if p != pin or v == cur:
            continue
        pts.append((t, cur * vdd))
        pts.append((t + SLEW, v * vdd))
        cur = v
    return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in pts) + ")"


def spice_deck(spec, pex_text, ports, corner, init, events, tend):
    section, temp, vdd = tech.CORNERS[corner]
    L = [f"* sequential bench {spec.full} {corner}", ngspice.models(section), pex_text,
         f".temp {temp}", ".option method=gear",
         f"Vvpwr VPWR 0 {vdd}", "Vvgnd VGND 0 0", f"Vvpb VPB 0 {vdd}", "Vvnb VNB 0 0"]
    for p in spec.inputs:
        L.append(f"V{p} {p} 0 {_pwl(init[p], events, p, vdd)}")
    for o in spec.outputs:
        L.append(f"C{o} {o} 0 {LOAD}")
    L.append(f"Xdut {' '.join(ports)} {spec.full}")
    vecs = " ".join(f"v({p})" for p in spec.outputs)
    L += [".control", "set wr_singlescale", f"tran 2p {tend:.3f}n", f"wrdata out.txt {vecs}", "quit",
          ".endc", ".end"]
    return "\n".join(L) + "\n"


def analog(spec, corner, init, events, tend):
    pex = open(flow.pex_one(spec.name)).read()
    ports = ngspice.subckt_ports(pex, spec.full)
    out, data = ngspice.run(spice_deck(spec, pex, ports, corner, init, events, tend),
                            f"{spec.full} {corner}", ["out.txt"])
    rows = ngspice.read_table(data["out.txt"], f"{spec.full} {corner}")
    ts = [r[0] * 1e9 for r in rows]
    return ts, {o: [r[1 + k] for r in rows] for k, o in enumerate(spec.outputs)}


# ------------------------------------------------------------------------------------------
# Icarus side: the shipped model, lib/kompa.v
# ------------------------------------------------------------------------------------------
def verilog_tb(spec, init, events, tend):
    L = ["`timescale 1ns / 1ps", "module tb;"]
    L += [f"  reg {p} = 1'b{init[p]};" for p in spec.inputs]
    L += [f"  wire {o};" for o in spec.outputs]
    conns = ", ".join(f".{p}({p})" for p in spec.outputs + spec.inputs)
    L.append(f"  {spec.full} dut ({conns});")
    L.append("  initial begin")
    now = 0.0
    for t, p, v in events:
        if t > now:
            L.append(f"    #{t - now:.3f};")
            now = t
        L.append(f"    {p} = 1'b{v};")
    L.append(f"    #{tend - now:.3f};")
    L.append("    $finish;")
    L.append("  end")
    for o in spec.outputs:
        L.append(f'  always @({o}) $display("T %0.3f {o} %b", $realtime, {o});')
    L.append(f'  initial $display("T 0.000 {spec.outputs[0]} %b", {spec.outputs[0]});')
    L += ["endmodule", ""]
    return "\n".join(L)


def model(spec, init, events, tend):
    """The model's output transitions under Icarus: the events, then $finish at tend (bounded by
    the event count); a non-zero exit of iverilog or vvp is one line naming the tool and the cell."""
    need_tool("iverilog")
    if not os.path.exists(MODEL):
        raise KompaError(f"{MODEL} is missing: run make views")
    with tempfile.TemporaryDirectory(prefix="kompa_iv_") as tmp:
        tb = os.path.join(tmp, "tb.v")
        open(tb, "w").write(verilog_tb(spec, init, events, tend))
        vvp = os.path.join(tmp, "tb.vvp")
        run_tool(["iverilog", "-o", vvp, "-s", "tb", tb, os.path.abspath(MODEL)], tmp, spec.full)
        p = run_tool(["vvp", "-n", vvp], tmp, spec.full)
    trans = {o: [] for o in spec.outputs}
    for line in p.stdout.splitlines():
        t = line.split()
        if len(t) == 4 and t[0] == "T" and t[2] in trans:
            trans[t[2]].append((float(t[1]), t[3]))
    return trans


def _value_at(trans, t):
    v = "x"
    for tt, val in trans:
        if tt <= t:
            v = val
        else:
            break
    return v


def _crossings(ts, vs, level):
    """Transitions through `level` with a 10 % VDD hysteresis band (noise is not an edge)."""
    n, state = 0, None
    lo, hi = level * 0.8, level * 1.2
    for v in vs:
        s = 1 if v > hi else 0 if v < lo else state
        if state is not None and s != state:
            n += 1
        state = s
    return n


def check(spec, corner):
    scale = TIME_SCALE[tech.CORNERS[corner][0]]
    init, events, tend = stimulus(spec, scale)
    vdd = tech.CORNERS[corner][2]
    t_init = T_INIT * scale
    ts, waves = analog(spec, corner, init, events, tend)
    trans = model(spec, init, events, tend)
    # the first cycle (to 4 ns) brings the cell out of its power-up state (the operating point of
    # a keeper loop can sit near its metastable point); compared from the second cycle on
    samples = sorted({round(t - 0.02, 3) for t, _, _ in events if t >= t_init} | {round(tend - 0.02, 3)})
    fails, compared = [], 0
    for o in spec.outputs:
        for t in samples:
            m = _value_at(trans[o], t)
            if m not in ("0", "1"):
                continue
            compared += 1
            a = interp(ts, waves[o], t)
            got = 1 if a > 0.9 * vdd else 0 if a < 0.1 * vdd else None
            if got != int(m):
                fails.append(f"{spec.full} {corner}: {o} at {t:.2f} ns = {a:.3f} V, model {m}")
    edges = {}
    for o in spec.outputs:
        defined = [v for _, v in trans[o] if v in ("0", "1")]
        m_edges = sum(1 for a, b in zip(defined, defined[1:]) if a != b)
        # analog: count from the first model-defined time on
        t0 = max(t_init - 1.0, next((t for t, v in trans[o] if v in ("0", "1")), tend))
        k0 = next((k for k, t in enumerate(ts) if t >= t0 + 1.0), len(ts))
        a_edges = _crossings(ts[k0:], waves[o][k0:], vdd / 2)
        first_m = next((t for t, v in trans[o] if v in ("0", "1")), None)
        # model transitions in the window the analog count covers
        m_edges = 0
        prev = None
        for t, v in trans[o]:
            if v not in ("0", "1"):
                continue
            if prev is not None and v != prev and t >= t0 + 1.0:
                m_edges += 1
            prev = v
        edges[o] = (a_edges, m_edges)
        if a_edges != m_edges:
            fails.append(f"{spec.full} {corner}: {o} made {a_edges} transitions, the model {m_edges}")
    return {"cell": spec.name, "corner": corner, "compared": compared, "fails": fails,
            "edges": {o: list(v) for o, v in edges.items()}, "events": len(events), "tend": tend}


# ------------------------------------------------------------------------------------------
def report(results):
    L = ["# Sequential cells: extracted netlist against the Verilog model",
         "",
         "Made by `make seq` (kompa/bench/seqsim.py). Each cell's Magic-extracted netlist (parasitic C) in ngspice "
         f"and its model in lib/kompa.v under Icarus get the same stimulus (input ramps {SLEW * 1000:.0f} ps, "
         f"{LOAD * 1e15:.0f} fF on every output, clock period 4 ns at tt and 8 ns at ss, where the kit's own dlxtp_1 "
         "misses samples at 4 ns): capture on the active edge, data moving while "
         "the cell is opaque, the clock stopped low and high, asynchronous clear / preset asserted in both clock "
         "phases with an edge inside and released away from edges, the data enable, latch transparency, and the "
         "clock gate's enable moving in both clock phases. `samples`: outputs just before every input event "
         "equal to the model's; `transitions`: crossings of VDD/2 (10 % hysteresis) equal to the model's "
         "(a glitch or a lost capture changes the count).",
         "",
         "## Results",
         "",
         "| cell | corner | events | samples compared | mismatches | transitions (extracted / model) | result |",
         "|---|---|---|---|---|---|---|"]
    for r in results:
        e = ", ".join(f"{o} {a}/{m}" for o, (a, m) in r["edges"].items())
        L.append(f"| kompa__{r['cell']} | {r['corner']} | {r['events']} | {r['compared']} | "
                 f"{len(r['fails'])} | {e} | {'pass' if not r['fails'] else 'FAIL'} |")
    bad = [f for r in results for f in r["fails"]]
    if bad:
        L += ["", "First mismatches:", ""] + [f"- {f}" for f in bad[:20]]
    return "\n".join(L) + "\n"


def klayout_drc(name):
    """Errors of the kit's KLayout deck (sky130A_mr.drc, feol beol offgrid) on the cell's GDS (one
    pass of the deck; a non-zero exit is one line naming klayout and the cell)."""
    from kompa.verify import pdk_file
    need_tool("klayout")
    gds = os.path.abspath(flow.cell_gds(name))              # the current layout, never a stale file
    rep = os.path.abspath(os.path.join("build", "klayout", f"{name}.lyrdb"))
    os.makedirs(os.path.dirname(rep), exist_ok=True)
    deck = pdk_file("libs.tech", "klayout", "drc", "{pdk}_mr.drc")
    if os.path.exists(rep):
        os.remove(rep)
    run_tool(["klayout", "-b", "-r", deck, "-rd", f"input={gds}", "-rd", f"report={rep}",
              "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"], None, name)
    if not os.path.exists(rep):
        raise KompaError(f"klayout wrote no report on {name}")
    text = open(rep).read()
    if text.count("<category>") < 50:
        raise KompaError(f"{name}: the KLayout report lists too few rules (feol/beol not run?)")
    return text.count("<item>")


def checks_section(names):
    """Layout checks of the seq cells: Magic DRC between taps, abutment, KLayout deck, LVS."""
    L = ["## Layout checks", "",
         "Magic drc(full) with the cell between two taps (`make drc`), in the abutment array with every other "
         "cell (`make abut`), the KLayout deck sky130A_mr.drc with feol / beol / offgrid, netgen LVS (`make lvs`).",
         "", "| cell | sites | area um2 | Magic DRC | abutment DRC | KLayout | LVS |", "|---|---|---|---|---|---|---|"]
    for n in names:
        lay = flow.layout(n)
        d, a, l = flow.load_result("drc", n), flow.load_result("abut", n), flow.load_result("lvs", n)
        kl = klayout_drc(n)
        L.append(f"| kompa__{n} | {lay.meta['sites']} | {lay.meta['width'] * tech.CELL_HEIGHT:.2f} | "
                 f"{d['errors'] if d else 'not run'} | "
                 f"{(str(a['errors']) + ' (' + str(a['rows']) + ' rows)') if a else 'not run'} | {kl} | "
                 f"{('match' if l['ok'] else 'FAIL') if l else 'not run'} |")
    return "\n".join(L) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.bench.seqsim")
    ap.add_argument("--cell", default="")
    ap.add_argument("--corner", default="")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    ap.add_argument("--checks", action="store_true", help="only the layout-checks section of the report")
    args = ap.parse_args(argv)

    def body():
        names = seq_cells(args.cell)
        if args.checks:
            write_report(REPORT, "# Sequential cells: extracted netlist against the Verilog model\n\n"
                         + checks_section(names))
            print(f"seq: {REPORT} (layout checks)")
            return 0
        if not names:
            raise KompaError("no sequential cell selected")
        corners = args.corner.replace(",", " ").split() or list(CORNERS)
        for c in corners:
            if c not in tech.CORNERS:
                raise KompaError(f"unknown corner '{c}'")
        jobs = [(n, c) for n in names for c in corners]
        results = [None] * len(jobs)

        def one(k):
            n, c = jobs[k]
            return k, check(cells.get(n), c)

        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
            for done, (k, r) in enumerate(ex.map(one, range(len(jobs))), 1):
                results[k] = r
                print(f"[{done}/{len(jobs)}] seq {r['cell']} {r['corner']}: {r['compared']} samples, "
                      f"{len(r['fails'])} mismatches" + (f" (first: {r['fails'][0]})" if r["fails"] else ""),
                      flush=True)
        if not args.cell and not args.corner:
            write_report(REPORT, report(results) + "\n" + checks_section(names))
            print(f"seq: {REPORT}")
        fails = [f for r in results for f in r["fails"]]
        for f in fails[:10]:
            print(f"kompa.bench.seqsim: FAIL {f}", file=sys.stderr)
        return 1 if fails else 0
    return run_main("kompa.bench.seqsim", body)


if __name__ == "__main__":
    sys.exit(main())
