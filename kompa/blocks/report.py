"""reports/block.md: one section per design, KOMPA beside sky130_fd_sc_hd from the same RTL and
flow, with the ratios and the targets (routed die area <= 1.5x, fmax >= 0.8x, leakage <= 0.3x,
0 route violations, DRC 0, LVS match, every vector passing).  A section is replaced only by a
new run of its design (kompa.bench.toolkit.write_report keeps the others)."""
import json
import os

from kompa import tech
from kompa.errors import KompaError
from kompa.bench.toolkit import write_report

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TT = "tt_025C_1v80"
PREAMBLE = """# Blocks through Yosys and OpenROAD: KOMPA beside sky130_fd_sc_hd

Made by `make blocks` (kompa/blocks/designs.py: one section per design, each through
kompa/blocks/flow.py, which `make block DESIGN=... TOP=...` runs on any RTL without touching this report). Each design goes through the same flow twice from the same RTL: Yosys (flip-flops by
`dfflibmap`, logic by ABC) onto our Liberty alone (tap, fill, decap and dynamic cells not used by
synthesis; the clock buffers and inverters kept for the clock tree; cells with a pin OpenROAD's
detailed router cannot reach, found by kompa/blocks/pinaccess.py, kept out and named below) on our site `kompa_core`
with a tap at each row end and every 12 sites (a netlist cell wider than 11 sites widens the
pitch to its width + 1 and sits alone between two taps, as in kompa/pnr/tiler.py; cells wider
than the gap are then kept from buffering and sizing: row "tap pitch"), and onto sky130_fd_sc_hd on `unithd` with its tap
cell every 14 um (the kit's OpenROAD platform's setting). Floorplan at the same utilization target,
PDN, placement, buffering, CTS (when clocked: our clkbuf cells), timing repair (our buf cells), fill, global and detailed route
(met1-met4), RC extraction (OpenRCX with the kit's rules); Magic streams the merged GDS (drc(full)
and extraction), the kit's KLayout deck checks it (feol, beol, offgrid), netgen compares the
extraction with the routed netlist, Icarus runs the routed netlist with the cell models against the
RTL on random vectors after a reset, OpenSTA reports slack at the three corners with the extracted
RC and power at tt (OpenSTA's default activity). Cell area is OpenROAD's design area (logic, buffers,
taps). fmax = 1 / (period - worst slack) at tt, inputs and outputs constrained at 0 ns to the clock,
5 fF on each output. Leakage and power are each library's own Liberty figures summed by OpenSTA.
A corner whose Liberty has no timing for a cell of the netlist gets no slack ("-") and is listed
under the table as a miss.
"""


def _fmt(v, nd=2):
    if v is None:
        return "-"
    if isinstance(v, float):
        return f"{v:.{nd}f}"
    return str(v)


def _ratio(a, b):
    return f"{a / b:.2f}" if isinstance(a, (int, float)) and isinstance(b, (int, float)) and b else "-"


TARGETS = {"die_area_um2": ("<=", 1.5), "fmax_mhz": (">=", 0.8), "leakage_nw": ("<=", 0.3)}


def misses(res):
    """[(figure, target, measured)] for one design's result."""
    k, h = res, res.get("hd", {})
    out = []
    if k.get("error"):
        return [("KOMPA run", "completes", k["error"])]
    for key, (op, lim) in TARGETS.items():
        a, b = k.get(key), h.get(key)
        if isinstance(a, (int, float)) and isinstance(b, (int, float)) and b:
            r = a / b
            if (op == "<=" and r > lim) or (op == ">=" and r < lim):
                out.append((f"{key} KOMPA / hd", f"{op} {lim}", f"{r:.2f}"))
        else:                    # a figure either run lacks: the target is not met (never skipped)
            out.append((f"{key} KOMPA / hd", f"{op} {lim}", f"not measured (KOMPA {a}, hd {b})"))
    for key, want in (("route_drc", 0), ("magic_drc", 0), ("klayout_drc", 0), ("sim_fail", 0)):
        if k.get(key) != want:
            out.append((f"{key} (KOMPA)", str(want), str(k.get(key))))
    if k.get("lvs") != "match":
        out.append(("LVS (KOMPA)", "match", str(k.get("lvs"))))
    if k.get("lost_cells"):
        out.append(("cells of the RTL kept (KOMPA)", "all", f"lost {', '.join(k['lost_cells'])}"))
    for c, missing in sorted((k.get("sta_missing") or {}).items()):
        out.append((f"STA {c} (KOMPA)", "timing for every cell", f"no timing for {', '.join(missing)}"))
    return out


def section(top, title, note=None):
    path = os.path.join(ROOT, "build", "block", top, "result.json")
    if not os.path.exists(path):
        raise KompaError(f"no result for {top}: run `make block` on it first")
    r = json.load(open(path))
    h = r.get("hd", {})
    L = [f"## {top} ({title})", ""]
    L.append(f"RTL: {r.get('design', '-')}, top `{top}`, clock {r.get('clock') or h.get('clock') or 'none (virtual clock)'}, "
             f"period {_fmt(r.get('period_ns', h.get('period_ns')), 1)} ns, utilization target "
             f"{_fmt(r.get('util_target', h.get('util_target')), 0)} %.")
    L.append("")
    if note:
        L += [note, ""]
    if r.get("error"):
        L.append(f"KOMPA: **not run to the end**: {r['error']}")
        L.append("")
    if r.get("unreachable"):
        L.append(f"Kept from synthesis and repair ({len(r['unreachable'])} cells with a pin the detailed router "
                 "cannot reach, kompa/blocks/pinaccess.py): "
                 + ", ".join(f"{c[len('kompa__'):]} ({' '.join(p)})" for c, p in sorted(r["unreachable"].items())) + ".")
        L.append("")
    if r.get("sta_missing"):
        L.append("No timing at " + "; ".join(f"{c} for {', '.join(m)}" for c, m in sorted(r["sta_missing"].items()))
                 + " (those Liberty corners do not hold the cells yet).")
        L.append("")
    if h.get("error"):
        L.append(f"sky130_fd_sc_hd: **not run to the end**: {h['error']}")
        L.append("")
    L += ["| | KOMPA | sky130_fd_sc_hd | KOMPA / hd |", "|---|---|---|---|"]

    def row(label, key, nd=2, ratio=True):
        a, b = r.get(key), h.get(key)
        L.append(f"| {label} | {_fmt(a, nd)} | {_fmt(b, nd)} | {_ratio(a, b) if ratio else ''} |")
    row("cells (logic and buffers)", "cells", 0)
    row("cell area (um2)", "cell_area_um2", 1)
    row("die area (um2)", "die_area_um2", 1)
    row("utilization (%)", "utilization", 0, False)
    row("map", "map", 0, False)
    L.append(f"| tap pitch (sites) | {_fmt(r.get('tap_sites'))} | 14 um | |")
    for c in tech.CORNERS:
        a = (r.get("worst_slack_ns") or {}).get(c)
        b = (h.get("worst_slack_ns") or {}).get(c)
        L.append(f"| worst slack {c} (ns) | {_fmt(a, 3)} | {_fmt(b, 3)} | |")
        a = (r.get("tns_ns") or {}).get(c)
        b = (h.get("tns_ns") or {}).get(c)
        L.append(f"| TNS {c} (ns) | {_fmt(a, 3)} | {_fmt(b, 3)} | |")
    row("fmax tt (MHz)", "fmax_mhz", 1)
    L.append(f"| leakage tt (nW) | {_fmt(r.get('leakage_nw'), 4)} | {_fmt(h.get('leakage_nw'), 4)} | "
             f"{_ratio(r.get('leakage_nw'), h.get('leakage_nw'))} |")
    L.append(f"| power tt (mW) | {_fmt(r.get('power_mw'), 5)} | {_fmt(h.get('power_mw'), 5)} | "
             f"{_ratio(r.get('power_mw'), h.get('power_mw'))} |")
    row("detailed-route violations", "route_drc", 0, False)
    row("Magic DRC (drc(full))", "magic_drc", 0, False)
    row("KLayout DRC (sky130A_mr)", "klayout_drc", 0, False)
    row("netgen LVS", "lvs", 0, False)
    L.append(f"| gate-level vs RTL (vectors pass / fail) | "
             f"{_fmt(r.get('sim_pass'))} / {_fmt(r.get('sim_fail'))} | "
             f"{_fmt(h.get('sim_pass'))} / {_fmt(h.get('sim_fail'))} | |")
    row("flow run time (s)", "runtime_s", 0)
    m = misses(r)
    L.append("")
    if m:
        L.append("Targets missed: " + "; ".join(f"{f} (target {t}, measured {v})" for f, t, v in m) + ".")
    else:
        L.append("Every target met.")
    return "\n".join(L) + "\n"


def write(top, title, note=None):
    path = os.path.join(ROOT, "reports", "block.md")
    old = open(path).read() if os.path.exists(path) else ""
    if not old.startswith(PREAMBLE.split("\n")[0]):
        old = ""          # the report of the old single-design flow: replaced
        if os.path.exists(path):
            os.remove(path)
    write_report(path, PREAMBLE + "\n" + section(top, title, note))
    print(f"report: reports/block.md ({top})", flush=True)
