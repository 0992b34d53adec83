"""Any synthesizable Verilog through our library, and the same RTL and flow through sky130_fd_sc_hd.

    python -m kompa.blocks.flow DESIGN TOP [--clock PORT] [--period NS] [--util PCT] [--flavor kompa|hd|both]
    (make block DESIGN=rtl.v TOP=module [CLOCK= PERIOD= UTIL=])

Per flavour, in build/block/<TOP>/<flavour>/:
  1 yosys     : generic synthesis, flip-flops (dfflibmap) and logic (ABC, or the direct map by
                function where ABC cannot use the library) onto the one Liberty
  2 openroad  : floorplan on the library's site, taps, PDN, placement, buffering, CTS, timing repair,
                fill, global + detailed route, RC extraction (kompa/blocks/pnr.tcl)
  3 magic     : DEF + cell GDS -> merged GDS, drc(full), extraction
  4 klayout   : the kit's DRC deck on the merged GDS (feol, beol, offgrid)
  5 netgen    : LVS of the extraction against the routed netlist and the library's CDL
  6 icarus    : routed netlist (cell models) against the RTL on random vectors after a reset
  7 opensta   : WNS / TNS at the three corners with the extracted RC, power at tt
build/block/<TOP>/result.json: the KOMPA keys at the top, the same keys for the kit under "hd".

Every tool runs to its end (no wall-clock limit) and a non-zero exit is one line naming the tool and
the design.  What bounds the work is counted: OpenROAD's detailed route by its iterations
(-droute_end_iter), global route by its congestion iterations, timing repair by its passes
(pnr.tcl); the simulation by its vector count (--vectors); Magic, KLayout, netgen and OpenSTA make
one pass over the routed block.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time

from kompa import cells, tech
from kompa.errors import KompaError, report_failures
from kompa.draw.layout import write_atomic
from kompa.verify import need_tool, pdk_file, run_main, run_tool
from kompa.verify import magic as magic_tool, netgen as netgen_tool
from kompa.verify.magic import DRC_FULL_TCL
from kompa.verify.worst import greatest, least
from kompa.blocks import libinfo, synth, gatesim

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
FLAVORS = ("kompa", "hd")
KEYS = ["cells", "cell_area_um2", "die_area_um2", "utilization", "route_drc", "magic_drc",
        "klayout_drc", "lvs", "sim_pass", "sim_fail", "wns_ns", "tns_ns", "fmax_mhz",
        "leakage_nw", "power_mw", "runtime_s"]


def log(msg):
    print(msg, flush=True)


def hd(*p):
    return pdk_file("libs.ref", "sky130_fd_sc_hd", *p)


def dynamic_cells():
    from kompa.cells import dynamic
    return [c.name for c in dynamic.CELLS]


def settings(flavor):
    """Everything the flow needs to know about one library.  Cell choices are rules over the
    library (kinds, functions), not lists."""
    tlef = hd("techlef", "sky130_fd_sc_hd__nom.tlef")
    if flavor == "kompa":
        physical = [c for c in cells.names() if cells.get(c).kind in ("tap", "fill", "decap")]
        fills = sorted((c for c in cells.names() if cells.get(c).kind == "fill"),
                       key=lambda c: -cells.get(c).sites)
        s = {
            "TECH_LEF": tlef,
            "CELL_LEFS": os.path.join(ROOT, "lib", "kompa.lef"),
            "corner_libs": {c: os.path.join(ROOT, "lib", f"kompa__{c}.lib") for c in tech.CORNERS},
            "SITE": tech.SITE_NAME,
            "TAP_DISTANCE": f"{tech.TAP_PITCH_SITES * tech.SITE_WIDTH:.2f}",
            "TAP_SITES": str(tech.TAP_PITCH_SITES),
            "TAP_CELL": "kompa__tap",
            "FILL_CELLS": " ".join(f"kompa__{c}" for c in fills),
            "dont_use": [f"kompa__{c}" for c in physical + dynamic_cells()],
            # the clock buffers and inverters are kept for the clock network: CTS takes them,
            # synthesis and timing repair take the other buffers and inverters
            "clock_only": [f"kompa__{c}" for c in cells.names() if c.startswith(("clkbuf_", "clkinv_"))],
            # our cells' pins are probed for the detailed router (kompa/blocks/pinaccess.py); the
            # kit's cells route on its own OpenROAD platform
            "probe_pins": True,
            "gds": os.path.join(ROOT, "build", "gds", "kompa.gds"),
            "cdl": os.path.join(ROOT, "lib", "kompa.cdl"),
            "models": [os.path.join(ROOT, "lib", "kompa.v")],
            "defines": [],
        }
    else:
        s = {
            "TECH_LEF": tlef,
            "CELL_LEFS": hd("lef", "sky130_fd_sc_hd.lef"),
            "corner_libs": {c: hd("lib", f"sky130_fd_sc_hd__{c}.lib") for c in tech.CORNERS},
            "SITE": "unithd",
            "TAP_DISTANCE": "14",
            "TAP_CELL": "sky130_fd_sc_hd__tapvpwrvgnd_1",
            "FILL_CELLS": " ".join(f"sky130_fd_sc_hd__fill_{k}" for k in (8, 4, 2, 1)),
            # as the kit's OpenROAD platform: no probe or multi-supply cells
            "dont_use": ["*probe*", "*lpflow*"],
            "clock_only": [],
            "gds": hd("gds", "sky130_fd_sc_hd.gds"),
            "cdl": hd("spice", "sky130_fd_sc_hd.spice"),
            "models": [hd("verilog", "primitives.v"), hd("verilog", "sky130_fd_sc_hd.v")],
            "defines": ["-DFUNCTIONAL", "-DUNIT_DELAY=#0"],
        }
    s["LIB"] = s["corner_libs"]["tt_025C_1v80"]
    return s


def sh(cmd, cwd, on, env=None):
    """Run one tool of the flow to its end; returns its output.  A non-zero exit is one KompaError
    line "<tool> failed (exit N) on <on>: <first error line>" (on: the design and flavour)."""
    p = run_tool(cmd, cwd, on, env=env)
    return p.stdout + p.stderr


def work(top, flavor):
    d = os.path.join(ROOT, "build", "block", top, flavor)
    os.makedirs(d, exist_ok=True)
    return d


# --- 1 synthesis -----------------------------------------------------------------------------
def library(flavor, reachable_only=True):
    """The flavour's Liberty as synthesis and repair see it.  reachable_only: cells with a pin
    that OpenROAD's detailed router cannot reach (kompa/blocks/pinaccess.py) are kept from
    synthesis and repair too (lib.unreachable names them and their pins)."""
    s = settings(flavor)
    for f in list(s["corner_libs"].values()) + [s["CELL_LEFS"]]:
        if not os.path.exists(f):
            raise KompaError(f"missing view {f}: run `make lib views` first")
    lib = libinfo.Library(s["LIB"], s["dont_use"], s.get("clock_only", ()))
    lib.unreachable = {}
    if reachable_only and s.get("probe_pins"):
        from kompa.blocks import pinaccess
        need_tool("openroad")
        lib.unreachable = pinaccess.unreachable(flavor, lib, s)
        lib.dont_use_patterns = lib.dont_use_patterns + sorted(lib.unreachable)
    return lib


def instantiates_kompa(design):
    return bool(re.search(r"^\s*kompa__\w+\s+\w+\s*\(", open(design).read(), re.M))


def instantiated_kompa(design):
    """Our cells that the RTL instantiates by name."""
    text = re.sub(r"//[^\n]*", "", open(design).read())
    return sorted(set(re.findall(r"^\s*(?:\(\*[^*]*\*\)\s*)?(kompa__\w+)\s+\w+\s*\(", text, re.M)))


def foreign_models(design, flavor):
    """Verilog models of our cells when the RTL instantiates them and the flavour is not ours."""
    if flavor != "kompa" and instantiates_kompa(design):
        return [os.path.join(ROOT, "lib", "kompa.v")]
    return []


def run_synth(design, top, flavor):
    need_tool("yosys")
    d = work(top, flavor)
    lib = library(flavor)
    ports, generic = synth.elaborate(design, top, d, lib.path, foreign_models(design, flavor))
    counts, method = synth.map_design(top, d, lib, lib.ties(), f"{top}.syn.v")
    return ports, counts, method, lib


# --- 2 place and route -------------------------------------------------------------------------
def sdc(top, ports, clock, period):
    lines = [f"current_design {top}"]
    if clock:
        lines.append(f"create_clock -name clk -period {period} [get_ports {{{clock}}}]")
        lines.append("set_input_delay 0 -clock clk [all_inputs -no_clocks]")
    else:
        lines.append(f"create_clock -name clk -period {period}")
        lines.append("set_input_delay 0 -clock clk [all_inputs]")
    lines.append("set_output_delay 0 -clock clk [all_outputs]")
    lines.append("set_load 0.005 [all_outputs]")
    return "\n".join(lines) + "\n"


def lef_widths(path):
    text = open(path).read()
    return {m: float(w) for m, w in re.findall(r"^MACRO (\S+).*?^\s*SIZE ([\d.]+) BY", text, re.M | re.S)}


def tap_sites(lib, used, lef):
    """(sites from one tap to the next, cells too wide for that gap).  The library's pitch is
    tech.TAP_PITCH_SITES; a netlist cell wider than the gap between two taps raises it to that
    cell's width + 1, as kompa/pnr/tiler.py lets a wide cell sit alone between two taps
    (OpenROAD places the taps before the cells).  Cells wider than the gap are kept from
    buffering and sizing."""
    widths = lef_widths(lef)
    sites = {c: round(widths.get(c, 0) / tech.SITE_WIDTH) for c in lib.cells}
    widest = greatest([sites.get(c, 0) for c in used] + [0], what="cell widths")
    n = greatest([tech.TAP_PITCH_SITES, widest + 1], what="tap pitches")
    placeable = [c for c in lib.cells if not lib.banned(c) or lib.clock_only(c)]   # the clock buffers too
    return n, [c for c in placeable if sites.get(c, 0) > n - 1 and c not in used]


def run_pnr(top, flavor, lib, clock, period, util, used=(), sdc_text=None, extra_env=None):
    """sdc_text replaces the generated constraints; extra_env adds to (or overrides) the
    settings pnr.tcl reads (hard macros: LIB, CELL_LEFS, DIE_AREA, CORE_AREA, HALO, MACRO_TCL, PDN_TCL)."""
    need_tool("openroad")
    s = settings(flavor)
    d = work(top, flavor)
    too_wide = []
    if s.get("TAP_SITES"):
        n, too_wide = tap_sites(lib, used, s["CELL_LEFS"])
        if n != int(s["TAP_SITES"]):
            log(f"      taps every {n} sites: the widest cell of the netlist is {n - 1} sites")
        s = dict(s, TAP_SITES=str(n))
    write_atomic(os.path.join(d, f"{top}.sdc"), sdc_text or sdc(top, None, clock, period))
    env = {k: v for k, v in s.items() if k.isupper()}
    env.update({"OUT_DIR": d, "NETLIST": os.path.join(d, f"{top}.syn.v"), "TOP": top,
                "SDC": os.path.join(d, f"{top}.sdc"), "UTIL": str(util), "CLOCK": clock or "",
                "DONT_USE": " ".join(lib.dont_use() + too_wide),
                "CTS_BUFS": " ".join([c for c in lib.clock_buffers() if c not in too_wide] or lib.clock_buffers()),
                "RC_TCL": os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd", "setRC.tcl"),
                "RCX_RULES": os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "platforms", "sky130hd", "rcx_patterns.rules")})
    env.update(extra_env or {})
    if not os.path.exists(env["RC_TCL"]):
        raise KompaError(f"no RC settings at {env['RC_TCL']} (FLOW_HOME must point at OpenROAD-flow-scripts' flow/)")
    # streamed (the STEP lines are progress); the work is bounded by pnr.tcl's counts
    p = subprocess.Popen(["openroad", "-no_init", "-exit", os.path.join(HERE, "pnr.tcl")], cwd=d,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL,
                         env={**os.environ, **env})
    lines = []
    for line in p.stdout:
        lines.append(line)
        if line.startswith("STEP "):
            log(f"      openroad {line[5:].strip()}")
    p.wait()
    out = "".join(lines)
    write_atomic(os.path.join(d, "pnr.log"), out)
    if p.returncode != 0 or "DRT_VIOLATIONS" not in out:
        # every failure names the tool, its exit and the design
        err = next((l.strip() for l in lines if "[ERROR" in l), lines[-1].strip() if lines else "no output")
        blocked = sorted({f"{m}/{pin}" for _, pin, m in re.findall(r"No access point for (\S+)/(\S+) \((\S+)\)", out)})
        if blocked:
            raise KompaError(f"openroad failed (exit {p.returncode}) on {top} ({flavor}): {top} does not route: "
                             f"{len(blocked)} cell pins the router cannot reach (DRT-0073): {', '.join(blocked)}")
        if "GRT" in err or "DRT" in err:
            raise KompaError(f"openroad failed (exit {p.returncode}) on {top} ({flavor}): {top} does not route: {err}")
        raise KompaError(f"openroad failed (exit {p.returncode}) on {top} ({flavor}): {err}")
    if "DPL-0033" in out:
        raise KompaError(f"placement check failed for {top} ({flavor})")
    return int(re.search(r"DRT_VIOLATIONS (\d+)", out).group(1))


# --- 3/4 Magic stream-out, DRC, extraction; KLayout DRC --------------------------------------
def cells_gds_fresh(path):
    """Build build/gds/kompa.gds when it is missing or older than the cell sources."""
    src = [os.path.join(dp, f) for sub in ("cells", "draw") for dp, _, fs in os.walk(os.path.join(ROOT, "kompa", sub))
           for f in fs if f.endswith(".py")] + [os.path.join(ROOT, "kompa", "tech.py")]
    if os.path.exists(path) and os.path.getmtime(path) >= max(os.path.getmtime(f) for f in src):
        return
    from kompa.check import flow as cellflow
    cellflow.step_gds(cells.names(), 1)


MAGIC = """
gds readonly true
gds read {cells_gds}
lef read {tlef}
def read {def_file}
kompa_need_cell {top} {def_file}
load {top}
select top cell
gds write {gds}
puts "GDS_WRITTEN"
""" + DRC_FULL_TCL + """extract path {extdir}
extract all
ext2spice lvs
ext2spice -p {extdir} -o {spice}
puts "EXTRACT_DONE"
quit -noprompt
"""


def magic(top, flavor, d=None, cells_gds=None):
    """cells_gds: the GDS holding every master of the DEF (default: the library's)."""
    need_tool("magic")
    s = settings(flavor)
    d = d or work(top, flavor)
    if flavor == "kompa":
        cells_gds_fresh(s["gds"])
    extdir = os.path.join(d, "ext")
    os.makedirs(extdir, exist_ok=True)
    script = MAGIC.format(cells_gds=cells_gds or s["gds"], tlef=s["TECH_LEF"], def_file=os.path.join(d, f"{top}.def"),
                          top=top, gds=os.path.join(d, f"{top}.gds"), extdir=extdir,
                          spice=os.path.join(d, f"{top}.lvs.spice"))
    out = magic_tool.run(script, d, f"{top} ({flavor})", name="magic")
    write_atomic(os.path.join(d, "magic.log"), out)
    m = re.search(r"^DRC_COUNT (\d+)", out, re.M)
    if not m or "EXTRACT_DONE" not in out:
        raise KompaError(f"magic gave no DRC/extraction result for {top} ({flavor})")
    errs = re.findall(r"^DRC: (.*) @ (.*)$", out, re.M)
    return int(m.group(1)), [f"{w} @ {b}" for w, b in errs[:5]]


def klayout_drc(top, flavor, d=None):
    need_tool("klayout")
    d = d or work(top, flavor)
    report = os.path.join(d, "klayout_drc.lyrdb")
    if os.path.exists(report):
        os.remove(report)
    sh(["klayout", "-b", "-r", pdk_file("libs.tech", "klayout", "drc", "{pdk}_mr.drc"),
        "-rd", f"input={os.path.join(d, top + '.gds')}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
        "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1"], d, f"{top} ({flavor})")
    if not os.path.exists(report):
        raise KompaError(f"klayout wrote no DRC report on {top} ({flavor})")
    text = open(report).read()
    n = text.count("<item>")
    items = re.findall(r"<item>.*?<category>'?([^<']+?)'?</category>.*?<value>([^<]*)</value>", text, re.S)
    return n, [f"{c} @ {v}" for c, v in items[:5]]


# --- 5 LVS -----------------------------------------------------------------------------------
NETGEN = r"""
set c1 [readnet spice {layout}]
set c2 [readnet verilog {netlist}]
readnet spice {cdl} $c2
lvs "$c1 {top}" "$c2 {top}" {setup} {report} -json
"""


def lvs(top, flavor, netlist=None, d=None, cdl=None):
    """-> "match" or the failure.  cdl: the reference subckts (default: the library's CDL)."""
    need_tool("netgen")
    s = settings(flavor)
    d = d or work(top, flavor)
    report = os.path.join(d, "lvs.out")
    if os.path.exists(report):
        os.remove(report)
    script = NETGEN.format(layout=os.path.join(d, f"{top}.lvs.spice"),
                           netlist=netlist or os.path.join(d, f"{top}.pnr_pwr.v"), cdl=cdl or s["cdl"], top=top,
                           setup=pdk_file("libs.tech", "netgen", "{pdk}_setup.tcl"), report=report)
    netgen_tool.run(script, d, f"{top} ({flavor})", name="lvs")
    if not os.path.exists(report):
        return "netgen wrote no report"
    text = open(report).read()
    final = [l.strip() for l in text.splitlines() if l.startswith("Final result")]
    if final and final[-1].startswith("Final result: Circuits match uniquely") and \
            "Property errors were found" not in text:
        return "match"
    if "Property errors were found" in text:
        return "property errors"
    return final[-1] if final else "no final result"


# --- 7 STA -----------------------------------------------------------------------------------
STA = r"""
{read_libs}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
{spef}
{prop}
report_checks -path_delay max -format full -digits 4
puts "WORST_SLACK [sta::worst_slack_cmd max]"
puts "TNS [sta::total_negative_slack_cmd max]"
report_power -digits 8
exit
"""


def sta(top, flavor, corner, clocked, libs=None):
    """libs: the Liberty files of this corner (default: the library's)."""
    need_tool("sta")
    s = settings(flavor)
    d = work(top, flavor)
    spef = os.path.join(d, f"{top}.spef")
    script = STA.format(read_libs="\n".join(f"read_liberty {l}" for l in (libs or [s["corner_libs"][corner]])),
                        netlist=os.path.join(d, f"{top}.pnr.v"), top=top,
                        sdc=os.path.join(d, f"{top}.sdc"),
                        spef=f"read_spef {spef}" if os.path.exists(spef) else "",
                        prop="set_propagated_clock [all_clocks]" if clocked else "")
    path = os.path.join(d, f"sta_{corner}.tcl")
    write_atomic(path, script)
    out = sh(["sta", "-no_init", "-exit", path], d, f"{top} ({flavor}, {corner})")
    log_path = os.path.join(d, f"sta_{corner}.log")
    write_atomic(log_path, out)
    return sta_figures(out, f"sta {corner} ({flavor}), {os.path.relpath(log_path, ROOT)}")


def sta_figures(out, run):
    """{worst_slack_ns, wns_ns, tns_ns, leakage_w, power_w} of one OpenSTA run's output (the STA
    script above); a figure the output lacks or that does not read as a number fails with one line
    naming the run (its corner, flavour and log)."""
    ws = re.search(r"^WORST_SLACK (\S+)", out, re.M)
    tns = re.search(r"^TNS (\S+)", out, re.M)
    if not ws:
        raise KompaError(f"{run}: no path reported")
    try:
        worst = float(ws.group(1)) * 1e9          # OpenSTA's Tcl commands speak seconds
    except ValueError:
        raise KompaError(f"{run}: no constrained path ({ws.group(1)})")
    try:
        tns_ns = float(tns.group(1)) * 1e9 if tns else None
    except ValueError:
        tns_ns = None
    if tns_ns is None:
        raise KompaError(f"{run}: no total negative slack (TNS line) in the output")
    p = re.search(r"^Total\s+([-\d.e+]+)\s+([-\d.e+]+)\s+([-\d.e+]+)\s+([-\d.e+]+)", out, re.M)
    try:
        leakage, power = (float(p.group(3)), float(p.group(4))) if p else (None, None)
    except ValueError:
        leakage = power = None
    if power is None:
        raise KompaError(f"{run}: no Total line of report_power in the output")
    return {"worst_slack_ns": worst, "wns_ns": worst_negative_slack(worst), "tns_ns": tns_ns,
            "leakage_w": leakage, "power_w": power}


def worst_negative_slack(worst):
    """WNS: the worst slack where it is negative, else 0."""
    return least([0.0, worst], what="slacks")


def corner_missing(flavor, corner, masters):
    """The netlist's cells that the corner's Liberty does not hold (not characterized there)."""
    have = libinfo.split_cells(open(settings(flavor)["corner_libs"][corner]).read())
    return sorted(m for m in masters if m not in have)


def stats(top, flavor):
    d = work(top, flavor)
    text = open(os.path.join(d, "pnr.log")).read()
    m = re.findall(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", text)
    if not m:                    # never a row of "-" in block.md: the figure was not read
        raise KompaError(f"{os.path.relpath(os.path.join(d, 'pnr.log'), ROOT)}: no 'Design area' line (cell area, utilization)")
    area, util = float(m[-1][0]), float(m[-1][1])
    deftext = open(os.path.join(d, f"{top}.def")).read()
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", deftext)
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", deftext).group(1))
    die_area = (int(die.group(3)) - int(die.group(1))) * (int(die.group(4)) - int(die.group(2))) / dbu ** 2
    comps = re.search(r"^COMPONENTS (\d+)", deftext, re.M)
    s = settings(flavor)
    phys = set(s["FILL_CELLS"].split()) | {s["TAP_CELL"]}
    masters = re.findall(r"^\s*- \S+ (\S+)", deftext[deftext.index("\nCOMPONENTS"):deftext.index("END COMPONENTS")], re.M)
    logic = [m for m in masters if m not in phys]
    return {"cells": len(logic), "cell_area_um2": area, "die_area_um2": round(die_area, 2),
            "utilization": util, "masters": sorted(set(logic)), "taps": sum(m == s["TAP_CELL"] for m in masters)}


# --- one flavour end to end ------------------------------------------------------------------
def run_flavor(design, top, flavor, clock, period, util, vectors, seed):
    t0 = time.time()
    d = work(top, flavor)
    res = {"flavor": flavor, "design": os.path.relpath(os.path.abspath(design), ROOT), "top": top,
           "clock": clock, "period_ns": period, "util_target": util}
    log(f"[1/7] {flavor}: yosys")
    ports, counts, method, lib = run_synth(design, top, flavor)
    res["map"] = method
    if getattr(lib, "unreachable", None):
        res["unreachable"] = lib.unreachable
    log(f"      {sum(counts.values())} cells ({method} map): {', '.join(sorted(counts))}")
    log(f"[2/7] {flavor}: openroad")
    res["route_drc"] = run_pnr(top, flavor, lib, clock, period, util, counts)
    res["tap_sites"] = tap_sites(lib, counts, settings(flavor)["CELL_LEFS"])[0] if settings(flavor).get("TAP_SITES") else None
    res.update(stats(top, flavor))
    log(f"      {res['cells']} cells, {res['cell_area_um2']} um2, die {res['die_area_um2']} um2, "
        f"route violations {res['route_drc']}")
    if flavor == "kompa":
        # every cell the RTL instantiates by name is still in the routed netlist (not resized away)
        res["lost_cells"] = sorted(set(instantiated_kompa(design)) - set(res["masters"]))
    log(f"[3/7] {flavor}: magic stream-out, DRC, extraction")
    res["magic_drc"], res["magic_drc_first"] = magic(top, flavor)
    log(f"      Magic DRC {res['magic_drc']}")
    log(f"[4/7] {flavor}: klayout DRC")
    res["klayout_drc"], res["klayout_drc_first"] = klayout_drc(top, flavor)
    log(f"      KLayout DRC {res['klayout_drc']}")
    log(f"[5/7] {flavor}: netgen LVS")
    res["lvs"] = lvs(top, flavor)
    log(f"      LVS {res['lvs']}")
    log(f"[6/7] {flavor}: gate-level simulation against the RTL")
    s = settings(flavor)
    rtl_models = [os.path.join(ROOT, "lib", "kompa.v")] if instantiates_kompa(design) else []
    sim = gatesim.run(design, top, ports, clock, d, os.path.join(d, f"{top}.pnr.v"),
                      s["models"], s["defines"], vectors, seed, rtl_models)
    res["sim_pass"], res["sim_fail"] = sim["pass"], sim["fail"]
    res["sim_first_fail"] = sim["first_fail"]
    log(f"      {sim['pass']} pass, {sim['fail']} fail")
    log(f"[7/7] {flavor}: opensta at {len(tech.CORNERS)} corners")
    clocked = bool(clock) and any(lib.cells.get(m) and m in lib.sequential() for m in res["masters"])
    res["wns_ns"], res["tns_ns"], res["worst_slack_ns"] = {}, {}, {}
    for c in tech.CORNERS:
        missing = corner_missing(flavor, c, res["masters"])
        if missing:
            # a cell without timing at this corner: no slack there (never the figure of another corner)
            res.setdefault("sta_missing", {})[c] = missing
            res["wns_ns"][c] = res["tns_ns"][c] = res["worst_slack_ns"][c] = None
            log(f"      {c}: {os.path.basename(s['corner_libs'][c])} has no {', '.join(missing)}")
            if c == "tt_025C_1v80":
                raise KompaError(f"{os.path.basename(s['corner_libs'][c])} has no {', '.join(missing)}")
            continue
        r = sta(top, flavor, c, clocked)
        res["wns_ns"][c], res["tns_ns"][c], res["worst_slack_ns"][c] = r["wns_ns"], r["tns_ns"], r["worst_slack_ns"]
        if c == "tt_025C_1v80":
            res["leakage_nw"] = r["leakage_w"] * 1e9          # sta_figures: never None (a missing line fails)
            res["power_mw"] = r["power_w"] * 1e3
        log(f"      {c}: worst slack {r['worst_slack_ns']:.3f} ns, TNS {r['tns_ns']:.3f}")
    crit = period - res["worst_slack_ns"]["tt_025C_1v80"]
    res["fmax_mhz"] = round(1000.0 / crit, 1) if crit > 0 else None
    res["runtime_s"] = round(time.time() - t0, 1)
    return res


def failures(res):
    f = []
    if res.get("error"):
        return [res["error"]]
    if res["route_drc"]:
        f.append(f"{res['route_drc']} detailed-route violations")
    if res["magic_drc"]:
        f.append(f"Magic DRC {res['magic_drc']}: {res['magic_drc_first'][:1]}")
    if res["klayout_drc"]:
        f.append(f"KLayout DRC {res['klayout_drc']}: {res['klayout_drc_first'][:1]}")
    if res["lvs"] != "match":
        f.append(f"LVS: {res['lvs']}")
    if res.get("lost_cells"):
        f.append(f"cells of the RTL not in the routed netlist: {', '.join(res['lost_cells'])}")
    for c, missing in sorted((res.get("sta_missing") or {}).items()):
        f.append(f"STA {c}: no timing for {', '.join(missing)} in the {c} Liberty")
    if res["sim_fail"] or not res["sim_pass"]:
        f.append(f"gate-level simulation: {res['sim_fail']} of {res['sim_pass'] + res['sim_fail']} vectors wrong "
                 f"(first: {res['sim_first_fail']})")
    return f


def result_path(top):
    return os.path.join(ROOT, "build", "block", top, "result.json")


def block(design, top, clock=None, period=10.0, util=40, flavors=FLAVORS, vectors=300, seed=gatesim.VECTOR_SEED):
    """Run the flavours; write build/block/<TOP>/result.json; return (result, failures)."""
    if not os.path.isfile(design):
        raise KompaError(f"design file {design} does not exist")
    design = os.path.abspath(design)
    if clock is not None and not re.match(r"^\w+$", clock):
        raise KompaError(f"bad clock port name '{clock}'")
    path = result_path(top)
    result = json.load(open(path)) if os.path.exists(path) else {}
    fails = []
    for fl in flavors:
        try:
            r = run_flavor(design, top, fl, clock, period, util, vectors, seed)
        except KompaError as e:
            if str(e).startswith(("design file", "no module", "yosys cannot read")):
                raise
            r = {"flavor": fl, "top": top, "error": str(e), "clock": clock, "period_ns": period,
                 "util_target": util, "design": os.path.relpath(os.path.abspath(design), ROOT)}
            log(f"      {fl}: {e}")
        fails += [f"{fl}: {x}" for x in failures(r)]
        if fl == "kompa":
            hd_part = result.get("hd")
            result = dict(r)
            if hd_part:
                result["hd"] = hd_part
        else:
            result["hd"] = r
    write_atomic(path, json.dumps(result, indent=1, sort_keys=True) + "\n")
    log(f"result: {os.path.relpath(path, ROOT)}")
    return result, fails


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.blocks.flow")
    ap.add_argument("design")
    ap.add_argument("top")
    ap.add_argument("--clock", default=None)
    ap.add_argument("--period", type=float, default=10.0)
    ap.add_argument("--util", type=float, default=40)
    ap.add_argument("--vectors", type=int, default=300)
    ap.add_argument("--flavor", choices=["kompa", "hd", "both"], default="both")
    ap.add_argument("--report", default=None, help="title of this design's section in reports/block.md")
    args = ap.parse_args(argv)

    def body():
        if args.period <= 0 or not 1 <= args.util <= 95:
            raise KompaError("PERIOD must be > 0 and UTIL between 1 and 95")
        flavors = FLAVORS if args.flavor == "both" else [args.flavor]
        res, fails = block(args.design, args.top, args.clock or None, args.period, args.util, flavors,
                           args.vectors)
        if args.report:
            from kompa.blocks import report
            report.write(args.top, args.report)
        return report_failures("kompa.blocks.flow", [f"{args.top} {f}" for f in fails])
    return run_main("kompa.blocks.flow", body)


if __name__ == "__main__":
    sys.exit(main())
