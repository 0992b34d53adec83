"""reports/macro.md and the macro sections of reports/leakage.md, from build/macro/*.json.

Every figure comes from a result file written by a run (kompa/macro/build.py, sim.py, char.py,
baseline.py, leakstudy.py); a missing result is written as "not run", never estimated."""
import os

from kompa.bench.reduce import greatest
from kompa.bench.toolkit import write_report
from kompa.errors import KompaError
from kompa.draw.layout import write_atomic
from kompa.macro.build import NAME, WIDTHS, load, log

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "ff_n40C_1v95")
TARGETS = {"area": 2.0, "delay": 1.0, "leakage": 0.5}
NR = "not run"



def glitch_cell(r):
    """The no-glitch row of reports/macro.md: the verdict and the worst state's distance from its rail."""
    return ("pass, " if r["ok"] else "FAIL, ") + f"{greatest(s['deviation_pct'] for s in r['states'])} %"


def charcheck_cell(r):
    """The Liberty re-simulation row: the worst relative difference of the arcs, and the worst |excess| of
    the sweep's slowest bit over the Liberty."""
    return (("pass" if r["ok"] else "FAIL") + f", bit {r.get('bit')}: {100 * greatest(x['rel'] for x in r['rows']):.1f} %; "
            + (f"{100 * greatest(abs(x['over']) for x in r['worst']):.1f} %" if r.get("worst") else NR))

def _v(x, fmt="{:.1f}"):
    return NR if x is None else fmt.format(x)


def _get(d, *keys):
    for k in keys:
        if not isinstance(d, dict) or k not in d:
            return None
        d = d[k]
    return d


def figures(w):
    """The width's figures against the baseline: [(figure, target, measured, met)]."""
    b, base, lk, ch = load(w, "build"), load(w, "baseline"), load(w, "leakage"), load(w, "char")
    out = []
    if b and base and base.get("die_um2"):
        r = b["area"] / base["die_um2"]
        out.append((f"{NAME(w)} area / hd baseline routed die area", f"<= {TARGETS['area']:g}x", r,
                    r <= TARGETS["area"]))
    vec = load(w, "vectors")
    cm = _get(vec, "clk_to_match_ps", "max")
    if cm is not None and base and base.get("sta_match_ns"):
        r = cm / 1e3 / base["sta_match_ns"]["tt_025C_1v80"]
        out.append((f"{NAME(w)} CLK->MATCH (vectors, tt, 10 fF) / hd baseline STA A,B->MATCH (tt, 10 fF)",
                    f"<= {TARGETS['delay']:g}x", r, r <= TARGETS["delay"]))
    if lk and base and base.get("leakage_extracted_pW"):
        for c in CORNERS:
            r = lk[c]["mean_pW"] / base["leakage_extracted_pW"][c]
            out.append((f"{NAME(w)} sleep leakage / hd baseline (extracted), {c}", f"<= {TARGETS['leakage']:g}x", r,
                        r <= TARGETS["leakage"]))
        for c in CORNERS:
            r = lk[c]["mean_pW"] / base["leakage_spice_pW"][c]
            out.append((f"{NAME(w)} sleep leakage / hd baseline (kit SPICE netlists, no junction areas), {c}",
                        f"<= {TARGETS['leakage']:g}x", r, r <= TARGETS["leakage"]))
    chk = load(w, "charcheck")
    if chk:
        b = chk.get("bit")
        for row in chk["rows"]:
            out.append((f"{NAME(w)} Liberty {row['arc']} re-simulated (bit {b}, other history, tt, {chk['slew']} ns, "
                        f"{chk['load']} pF) vs the table (bit {b}, the slowest)", "within 10 %", row["rel"],
                        row["rel"] <= 0.10))
        for row in chk.get("worst", []):
            out.append((f"{NAME(w)} {row['arc']}: slowest bit of the bit sweep (bit {row['slowest_bit']}) vs the "
                        f"Liberty value (tt, {chk['slew']} ns, {chk['load']} pF)", "within 10 %", row["over"],
                        abs(row["over"]) <= 0.10))
    return out


def write(widths=WIDTHS):
    L = ["# kompa_macro: 8-, 16- and 32-bit tag compare and parity", "",
         "Made by `make macro-report` from the result files of `make macro macro-vectors macro-glitch macro-sleep "
         "macro-leakage macro-char macro-check macro-baseline macro-leakstudy` (build/macro/*.json). Extracted "
         "netlists carry parasitic C and junction areas (Magic); models: the kit's combined sky130 library; "
         "tt = 1.80 V 25 C, ss = 1.60 V 100 C, ff = 1.95 V -40 C.", "",
         "## Structure", "",
         "One generator (kompa/macro/build.py) for W = 8, 16, 32: W low-leakage xor2l_1 legs -> conditional-"
         "precharge OR (8: dor8_cp; 16: dor16_cp; 32: two dor16_cp into nor2_1) -> inv_1 (8, 16) -> MATCH; "
         "ckdly_1 makes CLKd; parity: a balanced tree of W - 1 xor2l_1 -> PAR. SLEEP = 1: MATCH = 0 (the CP "
         "node held low); PAR stays the parity of A (static CMOS, every node driven). Units of two rows around one channel each "
         "(kompa/pnr/units.py); LVS against the hand-written kompa/macro/ref/kompa_macro<W>.spice (bit slice "
         "and parts once in ref/parts.spice).", ""]
    # ---- checks
    L += ["## Checks", "",
          "| check | " + " | ".join(NAME(w) for w in widths) + " |", "|---|" + "---|" * len(widths)]

    def row(label, f):
        L.append(f"| {label} | " + " | ".join(f(w) for w in widths) + " |")

    row("area (um2), width x height (um)", lambda w: (lambda b: f"{b['area']:.1f}, {b['width']:.2f} x {b['height']:.2f}"
                                                      if b else NR)(load(w, "build")))
    def chshare(b):
        from kompa.pnr.router import channel_height
        return sum(channel_height(c["tracks"]) for c in b["channels"]) / b["height"]
    row("rows x sites; channels' share of the height", lambda w: (lambda b: f"{b['rows']} x {b['sites']}; "
                                                                  f"{100 * chshare(b):.0f} %" if b else NR)(load(w, "build")))
    row("Magic DRC drc(full), whole macro", lambda w: (lambda r: f"{r['errors']} errors" if r else NR)(load(w, "drc")))
    row("KLayout sky130A_mr.drc (feol, beol, offgrid)", lambda w: (lambda r: f"{r['errors']} errors" if r else NR)(
        load(w, "klayout")))
    row("netgen LVS vs the hand-written reference", lambda w: (lambda r: r["summary"].replace("Final result: ", "")
                                                                if r else NR)(load(w, "lvs")))
    row("vectors (ngspice, 200 MHz, extracted)", lambda w: (lambda r: f"{r['passed']}/{r['cycles']} cycles agree"
                                                             if r else NR)(load(w, "vectors")))
    row("no-glitch (MATCH held 20 cycles, worst % from rail)",
        lambda w: (lambda r: glitch_cell(r) if r else NR)(load(w, "glitch")))
    row("sleep .op, 64 states: dynamic nodes / gate-driving nodes within 10 % of a rail",
        lambda w: (lambda r: ("pass" if r["ok"] else "FAIL") + f", worst {r['worst_from_rail_V'] * 1e3:.1f} / "
                   f"{r['worst_static_from_rail_V'] * 1e3:.1f} mV ({r['static_nodes']} nodes)" if r else NR)(load(w, "sleep")))
    row("Liberty re-simulation (the characterized slowest bit, other history, tt), worst of 5 arcs; "
        "slowest bit of the sweep vs the Liberty, worst of 3 A arcs",
        lambda w: (lambda r: charcheck_cell(r) if r else NR)(load(w, "charcheck")))
    L.append("")
    # ---- timing
    L += ["## Timing and energy", "",
          "From the vector run (tt, 10 fF, 200 MHz) and the characterization (kompa/macro/char.py: input slew "
          "0.05 ns, 5 fF, every corner).", "",
          "| figure | " + " | ".join(NAME(w) for w in widths) + " |", "|---|" + "---|" * len(widths)]
    row("vectors: CLK -> MATCH max (ps)", lambda w: _v(_get(load(w, "vectors"), "clk_to_match_ps", "max")))
    row("vectors: A -> PAR max (ps)", lambda w: _v(_get(load(w, "vectors"), "a_to_par_ps", "max")))
    row("vectors: energy per cycle (fJ)", lambda w: _v(_get(load(w, "vectors"), "energy_per_cycle_fJ")))
    for c in CORNERS:
        for arc, lab in (("clk_match_rise", "CLK -> MATCH"), ("a_match_fall", "A -> MATCH fall"),
                         ("a_par_rise", "A -> PAR rise")):
            row(f"{c}: {lab} (ps)", lambda w, c=c, arc=arc: _v(
                (lambda x: x * 1e3 if x is not None else None)(_get(load(w, "char"), c, "table", "0.05/0.005", arc, "delay"))))
        row(f"{c}: setup / hold of A, B vs CLK (ps)", lambda w, c=c: (lambda ch: f"{ch['setup_ns'] * 1e3:.0f} / "
                                                                       f"{ch['hold_ns'] * 1e3:.0f}" if ch else NR)(
            _get(load(w, "char"), c)))
    L.append("")
    # ---- baseline
    L += ["## Against the hd baseline", "",
          "The same function (MATCH = A == B, PAR = ^A) in sky130_fd_sc_hd: Yosys/ABC with the kit's tt Liberty, "
          "then OpenROAD with the block flow's script (kompa/blocks/pnr.tcl: 40 % utilization, 1 um core margin, "
          "taps, PDN, route). Delay: OpenSTA on the routed netlist, worst A/B -> MATCH, 10 fF, 50 ps input slew, "
          "no wire parasitics; ours: the worst CLK -> MATCH of the vector run (extracted macro, 10 fF, 10 ps edges). Leakage: the same 16 input states, .op mean, SLEEP = 1 and CLK low on our side; the "
          "baseline both on the kit's SPICE netlists (no junction areas) and on its routed layout extracted by "
          "Magic with the kit's own cell layouts (junctions and parasitic C, like ours: the ratio uses this).", ""]
    hdr = ["figure"] + [NAME(w) for w in widths]
    L += ["| " + " | ".join(hdr) + " |", "|---" * len(hdr) + "|"]
    row("hd cells (instances)", lambda w: (lambda r: str(r["instances"]) if r else NR)(load(w, "baseline")))
    row("hd cell area (um2)", lambda w: _v(_get(load(w, "baseline"), "area_um2")))
    row("hd routed die (um2), route DRC", lambda w: (lambda r: f"{r['die_um2']:.1f} ({r['die_w_um']:.1f} x "
                                                     f"{r['die_h_um']:.1f}), {r['route_drc']}" if r and r.get("die_um2")
                                                     else NR)(load(w, "baseline")))
    row("ours: area (um2)", lambda w: _v(_get(load(w, "build"), "area")))
    row("ours / hd: area; cell area", lambda w: (lambda b, r: f"{b['area'] / r['die_um2']:.2f}x; "
                                                 f"{b['area_parts']['cell_um2'] / r['area_um2']:.2f}x"
                                                 if b and r and b.get("area_parts") and r.get("die_um2") else NR)(
        load(w, "build"), load(w, "baseline")))
    for c in CORNERS:
        row(f"hd STA A/B -> MATCH {c} (ps)", lambda w, c=c: _v(
            (lambda x: x * 1e3 if x is not None else None)(_get(load(w, "baseline"), "sta_match_ns", c))))
    for c in CORNERS:
        row(f"leakage {c}: ours sleep / hd extracted / hd netlists (pW)",
            lambda w, c=c: f"{_v(_get(load(w, 'leakage'), c, 'mean_pW'))} / "
                           f"{_v(_get(load(w, 'baseline'), 'leakage_extracted_pW', c))} / "
                           f"{_v(_get(load(w, 'baseline'), 'leakage_spice_pW', c))}")
    L.append("")
    # ---- targets
    L += ["## Targets", "", "| figure | target | measured | met |", "|---|---|---|---|"]
    unmet = []
    for w in widths:
        for fig, tgt, val, ok in figures(w):
            L.append(f"| {fig} | {tgt} | " + (f"{100 * val:.1f} %" if "%" in tgt else f"{val:.2f}x")
                     + f" | {'yes' if ok else 'NO'} |")
            if not ok:
                unmet.append((fig, tgt, val))
    L.append("")
    # ---- area
    L += ["## Where the area goes", "",
          "The macro's rectangle by use (kompa/pnr/units.py): the rows' sites by kind (cells, taps, fills; "
          "one site 0.46 x 5.44 um), the routing channels (tracks + 1) x 0.68 um high over the full width, "
          "and the rest (one empty site at each side, 0.68 um + half a rail at the bottom and top edges). "
          "The hd baseline's routed die holds its cells at about 40 % utilization; our cells are 5.44 um tall "
          "(twice the hd row): the cells alone against the hd cells is the row 'ours / hd' above.", "",
          "| macro | area (um2) | cells | taps | fills | channels | edges | hd die (um2) | hd cells (um2) |",
          "|---|---|---|---|---|---|---|---|---|"]
    for w in widths:
        b, r = load(w, "build"), load(w, "baseline")
        p = (b or {}).get("area_parts")
        if not p:
            L.append(f"| {NAME(w)} | {NR} |" + f" {NR} |" * 7)
            continue
        A = b["area"]
        cells_ = [f"{p[k]:.1f} ({100 * p[k] / A:.0f} %)" for k in
                  ("cell_um2", "tap_um2", "fill_um2", "channels_um2", "margins_um2")]
        L.append(f"| {NAME(w)} | {A:.1f} | " + " | ".join(cells_) + f" | {_v(_get(r, 'die_um2'))} | "
                 f"{_v(_get(r, 'area_um2'))} |")
    L.append("")
    # ---- router
    L += ["## Router", "", "Left-edge with doglegs; each track holds a met3 and a met1 layer at the same y (pitch "
          "0.68), met2 verticals (pitch 0.46); tracks >= ceil(density / 2).", "",
          "| macro | channel | columns | tracks | density | doglegs | segments met3 / met1 |",
          "|---|---|---|---|---|---|---|"]
    for w in widths:
        b = load(w, "build")
        for k, c in enumerate((b or {}).get("channels", [])):
            seg = c.get("segments", {})
            L.append(f"| {NAME(w)} | {k} | {c['columns']} | {c['tracks']} | {c['density']} | {c['doglegs']} | "
                     f"{seg.get('met3', NR)} / {seg.get('met1', NR)} |")
    write_atomic(os.path.join("reports", "macro.md"), "\n".join(L) + "\n")
    log("report: reports/macro.md")
    _leakage_sections(widths)
    return {"ok": True, "unmet": unmet}


def _leakage_sections(widths):
    from kompa.macro import leakstudy
    sec = ["<!-- kompa_macro section (kompa/macro/report.py) -->", "",
           "## kompa_macro (SLEEP = 1, CLK parked low)", "",
           "Mean VPWR leakage power over 16 input states, extracted macros (kompa/macro/sim.py), beside the "
           "hd baseline (reports/macro.md: routed by OpenROAD, extracted with the kit's cell layouts).", "",
           "| macro | corner | mean (pW) | min (pW) | max (pW) | hd extracted (pW) | ratio | hd netlists (pW) |",
           "|---|---|---|---|---|---|---|---|"]
    for w in widths:
        lk, base = load(w, "leakage"), load(w, "baseline")
        for c in CORNERS:
            if not lk:
                sec.append(f"| {NAME(w)} | {c} | {NR} | | | | | |")
                continue
            v = lk[c]
            be = _get(base, "leakage_extracted_pW", c)
            bs = _get(base, "leakage_spice_pW", c)
            sec.append(f"| {NAME(w)} | {c} | {v['mean_pW']:.1f} | {v['min_pW']:.1f} | {v['max_pW']:.1f} | "
                       f"{_v(be)} | {_v(v['mean_pW'] / be if be else None, '{:.2f}')} | {_v(bs)} |")
    st = leakstudy.load()
    if st:
        sec += ["", "<!-- kompa_macro leakage study (kompa/macro/leakstudy.py, make macro-leakstudy) -->", "",
                "## Macro sleep leakage study", "",
                "The XOR legs and parity nodes are nearly all of the macro (2W - 1 of 2W + 3 cells). Options, each "
                "measured on the extracted cell (mean over its states in sleep, pW):", "",
                "| option | cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |", "|---|---|---|---|---|"]
        c = st["cells"]
        lab = {"xor2_1": "no gating, the library's xor2_1, inputs as they come (mean over A, B)",
               "xor2s_1": "pull-up header (hvt, gate SLEEP) + clamps to VGND on X, n1",
               "xor2f_1": "nfet footer (gate SLEEPB) + hvt clamps to VPWR on X, n1",
               "xor2l_1": "no gating, less diffusion: narrow devices (nfets 0.42, pfets 0.95 L 0.19)"}
        for n in ("xor2_1", "xor2s_1", "xor2f_1", "xor2l_1"):
            if n in c:
                sec.append(f"| {lab[n]} | {n} | " + " | ".join(f"{c[n][k]['mean']:.2f}" for k in CORNERS) + " |")
        sec.append("| inputs forced in sleep to the corner's best state | xor2_1 | "
                   + " | ".join(f"{c['xor2_1'][k]['min']:.2f}" for k in CORNERS) + " |")
        sec += ["", "Where the current goes (A = 1, B = 0, X high; the n-well and the substrate on their own "
                "sources, so their currents are the reverse-biased junctions', the VPWR current less the substrate "
                "current is channel current through off devices):", "",
                "| cell | corner | from VPWR (pA) | n-well junctions (pA) | substrate junctions (pA) |",
                "|---|---|---|---|---|"]
        for s_ in st["split"]:
            sec.append(f"| {s_['cell']} | {s_['corner']} | {s_['vpwr_pA']:.2f} | {s_['nwell_junction_pA']:.2f} | "
                       f"{s_['substrate_junction_pA']:.2f} |")
        ss = {s_["cell"]: s_ for s_ in st["split"] if s_["corner"] == "ss_100C_1v60"}
        parts = "; ".join(f"{n}: {x['vpwr_pA'] - x['substrate_junction_pA']:.2f} pA channel, "
                          f"{x['nwell_junction_pA'] + x['substrate_junction_pA']:.2f} pA junctions"
                          for n, x in sorted(ss.items()))
        sec += ["", f"Reading: at ss_100C_1v60 in this state ({parts}). "
                "Gating the cell (xor2s_1 header, xor2f_1 footer) removes the channel path, but parks every wide "
                "diffusion at the opposite rail of its well, so junction current replaces it (their ss means "
                "above); forcing the inputs to the best state helps xor2_1 (its minimum row) but needs a gate per "
                "input, which leaks itself. xor2l_1 has narrow nfets (little channel current) and less diffusion, "
                "with pfets kept at 0.95 um and L 0.19 so that the hvt subthreshold current stays low at tt and ff "
                "(the sweep is in the cell's description, kompa/cells/sleep.py). The kit's SPICE netlists carry no "
                "junction areas, so measured that way the hd baseline has no junction leakage at all: the "
                "like-for-like baseline is its routed layout extracted by the same Magic flow (table above, and "
                "reports/macro.md). The macro uses xor2l_1 for its W legs and W - 1 parity nodes, inv_1 (not inv_4) "
                "after the CP OR (in sleep miss = 1: the smaller off pfet), and SLEEP only on the CP OR."]
        if st and st.get("macro_cells"):
            sec += ["", "Where the macro's sleep leakage goes: each cell in the state the 16 leakage states put it in "
                    "(SLEEP = 1, CLK = 0; the cell tables above and of the same bench), summed, beside the macro's own "
                    "figure (extracted macro, one .op per state). The routing adds no device: the two differ only by the "
                    "CP OR's partly-high input states, counted as all high. The share of each cell says what a change "
                    "must touch.", "",
                    "| macro | corner | macro (pW) | sum of cells (pW) | by cell (pW, share) |", "|---|---|---|---|---|"]
            for w in widths:
                lk = load(w, "leakage")
                for c in CORNERS:
                    try:
                        t = leakstudy.attribution(w, st, c)
                    except KompaError as e:
                        sec.append(f"| {NAME(w)} | {c} | {NR} | {e} | |")
                        continue
                    S = sum(t.values())
                    by = ", ".join(f"{k} {x:.1f} ({100 * x / S:.0f} %)" for k, x in sorted(t.items(), key=lambda kv: -kv[1]))
                    sec.append(f"| {NAME(w)} | {c} | {_v(_get(lk, c, 'mean_pW'))} | {S:.1f} | {by} |")
        if st and st.get("split_xor2l_ss"):
            sec += ["", "xor2l_1 at ss_100C_1v60 in each state (pA; channel = VPWR current less the substrate junctions'):",
                    "", "| state | from VPWR | n-well junctions | substrate junctions | channel | power (pW) |",
                    "|---|---|---|---|---|---|"]
            for x in st["split_xor2l_ss"]:
                stt = ", ".join(f"{k}={v}" for k, v in sorted(x["state"].items()))
                pw = st["cells"]["xor2l_1"]["ss_100C_1v60"]["states"].get(stt)
                sec.append(f"| {stt} | {x['vpwr_pA']:.2f} | {x['nwell_junction_pA']:.2f} | "
                           f"{x['substrate_junction_pA']:.2f} | {x['vpwr_pA'] - x['substrate_junction_pA']:.2f} | "
                           f"{_v(pw, '{:.2f}')} |")
    write_report(os.path.join("reports", "leakage.md"), "\n".join(sec) + "\n")
