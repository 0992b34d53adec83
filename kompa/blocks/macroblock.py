"""kompa_cmp64: a 64-bit tag compare and parity from four kompa_macro16 hard macros and glue in our
standard cells, through the block flow (make macro-block).

    python -m kompa.blocks.macroblock [--period NS] [--vectors N] [--no-report]

RTL tests/cases/kompa_cmp64.v (four macros, MATCH64 = AND of the MATCHes, PAR64 = XOR of the PARs,
both registered on the falling edge of CLK); its model without the macros tests/cases/kompa_cmp64_model.v.
The steps are kompa/blocks/flow.py's, with the macro's views added (lib/kompa_macro16.lef, its
Liberty at every corner, lib/kompa_macro16.v, build/macro/kompa_macro16.gds and the hand-written LVS
reference kompa/macro/ref/):
  1 yosys     glue onto our Liberty, the macros kept as instances (their Liberty read -lib)
  2 openroad  fixed floorplan: the four macros side by side (R0, pins on the met2 tracks), rows cut
              around them with a halo; the core PDN (met1 rails, met4 stripes) plus one met3 pair
              per macro across its power straps (met2) where the macro has no met3 of its own;
              then placement, CTS, repair, route, RC (pnr.tcl)
  3 magic     the merged GDS (our cells + the macro's GDS), drc(full), extraction
  4 klayout   the kit's deck on the merged GDS
  5 netgen    the extracted block against the routed netlist, the macro's reference being the
              hand-written kompa/macro/ref/kompa_macro16.spice (hierarchical: the macro is matched
              as a subcircuit down to its transistors, no black box)
  6 icarus    the routed netlist with lib/kompa.v and lib/kompa_macro16.v against the model on random
              vectors (equal tags, tags equal but in one quarter, random, SLEEP)
  7 opensta   the three corners with our Liberty and the macro's, the extracted RC
build/block/kompa_cmp64/result.json and reports/macro_block.md.
"""
import argparse
import json
import os
import random
import re
import sys
import time

from kompa import tech
from kompa.errors import KompaError, report_failures
from kompa.verify import run_main
from kompa.verify.worst import least
from kompa.draw.layout import write_atomic
from kompa.blocks import bands, flow, gatesim, libinfo, synth

ROOT = flow.ROOT
TOP = "kompa_cmp64"
FLAVOR = "kompa"
RTL = os.path.join(ROOT, "tests", "cases", "kompa_cmp64.v")
MODEL = os.path.join(ROOT, "tests", "cases", "kompa_cmp64_model.v")
WIDTH = 16
MACRO = f"kompa_macro{WIDTH}"
NMACRO = 4
CLOCK = "CLK"
PERIOD = 5.0          # ns; A -> PAR -> PAR64 (full cycle) and CLK rise -> MATCH -> CLK fall (half) set it
HOLD_MARGIN = 0.1     # ns, for OpenROAD's hold repair: SLEEP -> MATCH -> MATCH64 ends at the CLK fall it starts from
NVEC = 256
FRESH_SEQCHAR_S = 149   # measured: kompa.char.seqlib on dfxtp_1 at ff_n40C_1v95, empty cache (reports/macro_block.md)
REPORT = os.path.join(ROOT, "reports", "macro_block.md")

# floorplan, um (site 0.46 x 5.44): macros side by side, GAP apart, on the met2 track grid;
# ROWS_BELOW full rows under them (clock and SLEEP buffers), the rest of ROWS_TOTAL over them (the glue)
SITE_W, ROW_H = tech.SITE_WIDTH, 5.44
HALO = 5.52           # no standard-cell row within this of a macro (tapcell cuts the rows)
GAP = 10.12           # between macros: < 2 x HALO, so no row slivers between them
SIDE = 11.04          # core edge to the first / last macro
ROWS_BELOW, ROWS_TOTAL = 3, 19
DIE_MARGIN_X, DIE_MARGIN_Y = 4.6, 5.44


def log(msg):
    print(msg, flush=True)


def rel(p):
    return os.path.relpath(p, ROOT)


# --- the macro's views ---------------------------------------------------------------------
def views():
    lib = {c: os.path.join(ROOT, "lib", f"{MACRO}__{c}.lib") for c in tech.CORNERS}
    v = {"lef": os.path.join(ROOT, "lib", f"{MACRO}.lef"), "lib": lib,
         "model": os.path.join(ROOT, "lib", f"{MACRO}.v"),
         "gds": os.path.join(ROOT, "build", "macro", f"{MACRO}.gds")}
    for f in [v["lef"], v["model"], *lib.values()]:
        if not os.path.exists(f):
            raise KompaError(f"missing macro view {rel(f)}: run `make macro-char macro-model WIDTH={WIDTH}`")
    return v


def macro_size():
    text = open(views()["lef"]).read()
    m = re.search(r"MACRO %s\b.*?SIZE ([\d.]+) BY ([\d.]+)" % MACRO, text, re.S)
    if not m:
        raise KompaError(f"no SIZE for {MACRO} in lib/{MACRO}.lef")
    return float(m.group(1)), float(m.group(2))


def macro_gds():
    """build/macro/kompa_macro16.gds, rebuilt when missing or older than our cells' GDS."""
    from kompa.macro import build as mbuild
    v = views()
    cells_gds = flow.settings(FLAVOR)["gds"]
    flow.cells_gds_fresh(cells_gds)
    if not os.path.exists(v["gds"]) or os.path.getmtime(v["gds"]) < os.path.getmtime(cells_gds):
        cwd = os.getcwd()
        os.chdir(ROOT)
        try:
            mbuild.step_build(WIDTH)              # GDS and LEF under build/macro/; lib/ is not written
        finally:
            os.chdir(cwd)
        bad = mbuild.lef_diff(v["lef"], open(os.path.join(ROOT, mbuild.path(WIDTH, ".lef"))).read())
        if bad:
            raise KompaError(f"lib/{MACRO}.lef is not the rebuilt macro's abstract ({bad}): run "
                             f"`make macro WIDTH={WIDTH}` and re-characterize it first")
    return v["gds"]


def merged_gds(d):
    """Our cells' GDS and the macro's in one library (the macro's copies of our cells must be the
    same as the library's: checked polygon by polygon)."""
    import gdstk
    cells = gdstk.read_gds(flow.settings(FLAVOR)["gds"])
    mac = gdstk.read_gds(macro_gds())
    have = {c.name: c for c in cells.cells}
    for c in mac.cells:
        if c.name in have:
            a = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist()))) for p in have[c.name].polygons)
            b = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist()))) for p in c.polygons)
            if a != b:
                raise KompaError(f"{MACRO}.gds holds a {c.name} unlike build/gds/kompa.gds: rebuild the macro")
        else:
            cells.add(c)
    path = os.path.join(d, f"cells_and_{MACRO}.gds")
    tmp = path + ".tmp"
    cells.write_gds(tmp)
    os.replace(tmp, path)
    return path


def reference(d):
    """The LVS reference: our cells' subckts, the macro's hand-written parts and top."""
    from kompa.macro import build as mbuild
    from kompa import cells
    from kompa.draw import cdl
    text = cdl.library([cells.get(n) for n in cells.names()])
    for p in (os.path.join(mbuild.REF_DIR, "parts.spice"), mbuild.HAND(WIDTH)):
        text += "\n" + open(p).read()
    path = os.path.join(d, f"{TOP}.ref.spice")
    write_atomic(path, text)
    return path


# --- floorplan and constraints --------------------------------------------------------------
def floorplan():
    mw, mh = macro_size()
    core_w = 2 * SIDE + NMACRO * mw + (NMACRO - 1) * GAP
    core_w = round(-(-core_w // SITE_W) * SITE_W, 3)
    core_h = ROWS_TOTAL * ROW_H
    x0, y0 = DIE_MARGIN_X, DIE_MARGIN_Y
    my = y0 + ROWS_BELOW * ROW_H + HALO
    if my + mh + HALO > y0 + core_h - ROW_H:
        raise KompaError("floorplan: no row left above the macros")
    # macro x on the met2 track grid (pitch 0.46, from the die origin), so its pins are on tracks
    xs = [round(round((x0 + SIDE + k * (mw + GAP)) / SITE_W) * SITE_W, 3) for k in range(NMACRO)]
    return {"die": (0, 0, round(x0 + core_w + DIE_MARGIN_X, 3), round(y0 + core_h + DIE_MARGIN_Y, 3)),
            "core": (x0, y0, round(x0 + core_w, 3), round(y0 + core_h, 3)),
            "macros": [(x, round(my, 3)) for x in xs], "macro_size": (mw, mh)}


PLACE_TCL = """# {top}: the {n} {macro} instances side by side, in the order of the A bits they take
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set found {{}}
foreach inst [$block getInsts] {{
  if {{[[$inst getMaster] getName] ne "{macro}"}} {{ continue }}
  set net [[$inst findITerm "A\\[0\\]"] getNet]
  if {{$net eq "NULL" || ![regexp {{\\[(\\d+)\\]$}} [$net getName] -> bit]}} {{ error "{macro} [$inst getName]: A\\[0\\] not on a bit of A" }}
  lappend found [list $bit $inst]
}}
if {{[llength $found] != {n}}} {{ error "expected {n} {macro} instances, found [llength $found]" }}
set places {{{places}}}
set k 0
foreach pair [lsort -integer -index 0 $found] {{
  set inst [lindex $pair 1]
  lassign [lindex $places $k] x y
  $inst setOrient R0
  $inst setLocation [expr {{round($x * $dbu)}}] [expr {{round($y * $dbu)}}]
  $inst setPlacementStatus FIRM
  puts "MACRO_PLACED [$inst getName] A\\[[lindex $pair 0]\\] at $x $y"
  incr k
}}
"""

# pdngen: a grid per macro instance: a VPWR and a VGND stripe on met3 across the macro where it has
# no met3 (between its two routing channels), vias to its met2 power straps and to the core met4 stripes
PDN_TCL = """define_pdn_grid -macro -cells {{{macro}}} -name macro_grid -starts_with POWER -halo {{0 0}}
add_pdn_stripe -grid macro_grid -layer met3 -width {w} -spacing {sp} -pitch {pitch} -offset {off} -starts_with POWER
add_pdn_connect -grid macro_grid -layers {{met2 met3}}
add_pdn_connect -grid macro_grid -layers {{met3 met4}}
"""


def met3_window():
    """(y0, y1) inside the macro free of its met3 and via2/via3, the widest such band (from the GDS)."""
    import gdstk
    lib = gdstk.read_gds(macro_gds())
    top = next(c for c in lib.top_level() if c.name == MACRO)
    _, mh = macro_size()
    return bands.widest_gap([(p.bounding_box()[0][1], p.bounding_box()[1][1])
                             for l, dt in (tech.LAYERS[k] for k in ("met3", "via3", "via2"))
                             for p in top.get_polygons(layer=l, datatype=dt)], mh)


def pdn_tcl():
    y0, y1 = met3_window()
    w, sp = 1.0, 2.0
    # the pair centred in the band, >= 0.3 (met3.2) from the macro's own met3 on each side
    if y1 - y0 < 2 * w + sp + 2 * 0.5:
        raise KompaError(f"{MACRO}: no met3-free band wide enough for its power stripes ({y0:.2f}..{y1:.2f})")
    # pdngen's offset places the first stripe's centre line (as measured in the routed DEF)
    off = round((y0 + y1) / 2 - (w + sp) / 2, 2)
    _, mh = macro_size()
    return PDN_TCL.format(macro=MACRO, w=w, sp=sp, pitch=round(2 * mh, 2), off=off)


def sdc_text(period):
    return "\n".join([
        f"current_design {TOP}",
        f"create_clock -name clk -period {period} [get_ports {{{CLOCK}}}]",
        "# A, B and SLEEP change after the CLK fall (the macro's protocol: inputs settle while CLK is low)",
        "set_input_delay 0 -clock clk -clock_fall [get_ports {A[*] B[*] SLEEP}]",
        "set_output_delay 0 -clock clk [all_outputs]",
        "set_load 0.005 [all_outputs]",
    ]) + "\n"


# --- gate-level simulation ------------------------------------------------------------------
TB = """`timescale 1ns/1ps
module tb;
  reg CLK, SLEEP;
  reg [63:0] A, B;
  wire MATCH64, PAR64;
  reg [63:0] mA [0:{n1}];
  reg [63:0] mB [0:{n1}];
  reg mS [0:{n1}];
  integer k, f;
  {top} dut (.CLK(CLK), .SLEEP(SLEEP), .A(A), .B(B), .MATCH64(MATCH64), .PAR64(PAR64));
  initial begin
    $readmemh("vec_A.hex", mA);
    $readmemh("vec_B.hex", mB);
    $readmemh("vec_S.hex", mS);
    f = $fopen("{out}", "w");
    CLK = 0; SLEEP = 0; A = 0; B = 0;
    for (k = 0; k < {n}; k = k + 1) begin
      #1 A = mA[k]; B = mB[k]; SLEEP = mS[k];   // 1 ns after the CLK fall
      #4 CLK = 1;                               // the macros evaluate
      #5 CLK = 0;                               // the registers take vector k
      #0.5 $fdisplay(f, "V %0d %b %b", k, MATCH64, PAR64);
      #4.5;
    end
    $fclose(f);
    $finish;
  end
endmodule
"""


VECTOR_SEED = 1         # make_vectors' random.Random (the gate-level check of the block)


def make_vectors(n, seed=VECTOR_SEED):
    """[(A, B, SLEEP, kind)]: a quarter equal tags, a quarter equal but one bit in one 16-bit
    quarter (three macros match, one does not), half random; SLEEP = 1 on every eighth."""
    rng = random.Random(seed)
    out = []
    for k in range(n):
        a = rng.getrandbits(64)
        kind = ("equal", "one quarter", "random", "random")[k % 4]
        if kind == "equal":
            b = a
        elif kind == "one quarter":
            b = a ^ (1 << (16 * rng.randrange(NMACRO) + rng.randrange(16)))
        else:
            b = rng.getrandbits(64)
        sleep = 1 if k % 8 == 4 or k % 8 == 7 else 0   # every other equal vector and some random ones
        out.append((a, b, sleep, kind))
    return out


def gate_sim(netlist, d, nvec=NVEC, seed=VECTOR_SEED, name="gate"):
    """The netlist (with lib/kompa.v and the macro's model) and the model on the same vectors.
    -> {"pass", "fail", "first_fail", "kinds": {kind: [pass, total]}}"""
    sd = os.path.join(d, "sim_macro")
    os.makedirs(sd, exist_ok=True)
    vec = make_vectors(nvec, seed)
    write_atomic(os.path.join(sd, "vec_A.hex"), "".join(f"{a:016x}\n" for a, _, _, _ in vec))
    write_atomic(os.path.join(sd, "vec_B.hex"), "".join(f"{b:016x}\n" for _, b, _, _ in vec))
    write_atomic(os.path.join(sd, "vec_S.hex"), "".join(f"{s:x}\n" for _, _, s, _ in vec))
    res = {}
    for who, sources in (("model", [MODEL]), (name, [netlist, os.path.join(ROOT, "lib", "kompa.v"), views()["model"]])):
        write_atomic(os.path.join(sd, f"tb_{who}.v"), TB.format(n=nvec, n1=nvec - 1, top=TOP, out=f"{who}.out"))
        res[who] = gatesim._sim(sd, who, [f"tb_{who}.v", *[os.path.abspath(s) for s in sources]], [],
                                f"{TOP} ({who})")
    ref, got = res["model"], res[name]
    if len(ref) != nvec:
        raise KompaError(f"the model gave {len(ref)} of {nvec} vectors")
    kinds = {}
    for (_, _, s, kind), a, b in zip(vec, ref, got + [""] * (nvec - len(got))):
        key = kind + (", SLEEP" if s else "")
        kinds.setdefault(key, [0, 0])
        kinds[key][1] += 1
        kinds[key][0] += a == b and "x" not in a.lower()
    npass = sum(1 for a, b in zip(ref, got) if a == b and "x" not in a.lower())
    first = next((f"{a} / {name} {b.split(' ', 2)[-1]}" for a, b in zip(ref, got) if a != b), None)
    equal = sum(1 for a, b, _, _ in vec if a == b)
    return {"pass": npass, "fail": nvec - npass, "first_fail": first, "kinds": kinds, "equal_tags": equal,
            "model_match64_ones": sum(1 for l in ref if l.split()[2] == "1")}


# --- our Liberty at each corner ---------------------------------------------------------------
def our_liberty(d, corner, masters, log=log):
    """(path, cells added): lib/kompa__<corner>.lib, or, when it lacks sequential cells the block
    uses (lib/kompa__ff_n40C_1v95.lib has none: make seqlib has run at tt and ss), a copy in d with
    those cells characterized at that corner by kompa.char.seqlib (cached in build/seqchar/) and
    spliced in; any other missing cell is an error."""
    from kompa import cells as kcells
    path = flow.settings(FLAVOR)["corner_libs"][corner]
    have = synth.libinfo_cells(path)
    missing = sorted(m for m in masters if m.startswith("kompa__") and m not in have)
    if not missing:
        return path, []
    names = [m[len("kompa__"):] for m in missing]
    other = [m for m, n in zip(missing, names) if n not in kcells.names() or kcells.get(n).kind != "seq"]
    if other:
        raise KompaError(f"{rel(path)} has no {', '.join(other)}")
    from kompa.char import seqlib
    from kompa.check import flow as cellflow
    log(f"      {rel(path)} has no {', '.join(missing)}: characterizing at {corner} (kompa.char.seqlib)")
    errors = seqlib.characterize(names, [corner], 2, log=lambda m: log("      " + m))
    if errors:
        raise KompaError(f"characterizing {', '.join(names)} at {corner}: {errors[0]}")
    groups = {}
    for n in names:
        lines = seqlib.cell(kcells.get(n), cellflow.layout(n).meta["width"], corner)
        if lines is None:
            raise KompaError(f"no Liberty group for {n} at {corner}")
        groups[kcells.get(n).full] = lines
    out = os.path.join(d, f"kompa__{corner}.lib")
    write_atomic(out, seqlib.splice(open(path).read(), groups))
    return out, missing


# --- the run --------------------------------------------------------------------------------
def run(period=PERIOD, nvec=NVEC):
    t0 = time.time()
    d = flow.work(TOP, FLAVOR)
    v = views()
    res = {"flavor": FLAVOR, "top": TOP, "design": rel(RTL), "model": rel(MODEL), "macro": MACRO,
           "clock": CLOCK, "period_ns": period, "step_s": {}, "cores": len(os.sched_getaffinity(0))}
    mark = [time.time()]

    def lap(name):
        now = time.time()
        res["step_s"][name] = round(res["step_s"].get(name, 0) + now - mark[0], 1)
        mark[0] = now
    fp = floorplan()
    places = " ".join(f"{{{x} {y}}}" for x, y in fp["macros"])
    write_atomic(os.path.join(d, "macros.tcl"), PLACE_TCL.format(top=TOP, n=NMACRO, macro=MACRO, places=places))
    write_atomic(os.path.join(d, "macro_pdn.tcl"), pdn_tcl())
    s = flow.settings(FLAVOR)
    env = {"LIB": " ".join([s["LIB"], v["lib"]["tt_025C_1v80"]]),
           "CELL_LEFS": " ".join([s["CELL_LEFS"], v["lef"]]),
           "DIE_AREA": " ".join(map(str, fp["die"])), "CORE_AREA": " ".join(map(str, fp["core"])),
           "HALO": str(HALO), "HOLD_MARGIN": str(HOLD_MARGIN), "MACRO_TCL": os.path.join(d, "macros.tcl"), "PDN_TCL": os.path.join(d, "macro_pdn.tcl")}
    # a cell whose pin the detailed router cannot reach (DRT-0073) is kept from synthesis and the
    # run repeated; the report names it
    res["no_pin_access"] = []
    for attempt in range(10):
        log(f"[1/7] yosys: glue onto our Liberty, {NMACRO} x {MACRO} kept"
            + (f" (not using {', '.join(res['no_pin_access'])})" if res["no_pin_access"] else ""))
        lib = libinfo.Library(s["LIB"], s["dont_use"] + res["no_pin_access"])
        ports, _ = synth.elaborate(RTL, TOP, d, lib.path, blackbox_libs=[v["lib"]["tt_025C_1v80"]])
        counts, method = synth.map_design(TOP, d, lib, lib.ties(), f"{TOP}.syn.v",
                                          blackbox_libs=[v["lib"]["tt_025C_1v80"]])
        if counts.get(MACRO) != NMACRO:
            raise KompaError(f"synthesis kept {counts.get(MACRO, 0)} of {NMACRO} {MACRO} instances")
        res["synth_cells"] = counts
        log(f"      {', '.join(f'{n} x {c}' for c, n in sorted(counts.items()))}")
        lap("yosys")
        log("[2/7] openroad: macros, PDN, placement, CTS, route")
        try:
            res["route_drc"] = flow.run_pnr(TOP, FLAVOR, lib, CLOCK, period, None, counts, sdc_text(period), env)
            lap("openroad")
            break
        except KompaError as e:
            lap("openroad")
            if "DRT-0073" not in str(e) or attempt == 9:
                raise
            text = open(os.path.join(d, "pnr.log")).read()
            bad = sorted(set(re.findall(r"DRT-0073\] No access point for \S+ \((\S+)\)", text)) - set(res["no_pin_access"]))
            if not bad:
                raise
            log(f"      {', '.join(bad)}: a pin without router access (DRT-0073); synthesis again without")
            res["no_pin_access"] += bad
    st = flow.stats(TOP, FLAVOR)
    res.update({k: st[k] for k in ("cells", "cell_area_um2", "die_area_um2", "utilization", "taps")})
    res["masters"] = st["masters"]
    res["floorplan"] = fp
    res["macro_pdn_stripes"] = macro_stripes(d)
    ys = [y for st in res["macro_pdn_stripes"] for _, y0, y1 in st for y in (y0, y1)]
    res["macro_pdn_band_um"] = bands.band(ys)
    res["macro_met3_free_um"] = [round(y, 3) for y in met3_window()]
    pnr_log = open(os.path.join(d, "pnr.log")).read()
    res["macros_placed"] = len(re.findall(r"^MACRO_PLACED", pnr_log, re.M))
    ok, total, placed = macro_straps(d)
    res["macro_straps_via"], res["macro_straps"], res["macros_in_def"] = ok, total, placed
    log(f"      die {res['die_area_um2']} um2, {res['cells']} instances, route violations {res['route_drc']}, "
        f"macro power straps with a via to the PDN: {ok} of {total}")

    log("[3/7] magic: merged GDS, drc(full), extraction")
    gds = merged_gds(d)
    res["magic_drc"], res["magic_drc_first"] = flow.magic(TOP, FLAVOR, d, cells_gds=gds)
    lap("magic (merge, DRC, extraction)")
    log(f"      Magic DRC {res['magic_drc']}")
    log("[4/7] klayout DRC")
    res["klayout_drc"], res["klayout_drc_first"] = flow.klayout_drc(TOP, FLAVOR, d)
    lap("klayout")
    log(f"      KLayout DRC {res['klayout_drc']}")
    log("[5/7] netgen LVS (the macro against its hand-written reference)")
    res["lvs"] = flow.lvs(TOP, FLAVOR, d=d, cdl=reference(d))
    res["lvs_macro"] = lvs_macro(d)
    lap("netgen")
    log(f"      LVS {res['lvs']}; {MACRO} against its hand-written reference: "
        f"{'equivalent' if res['lvs_macro']['subckt_equivalent'] else 'NOT equivalent'}, "
        f"instances {res['lvs_macro']['instances']}")

    log(f"[6/7] icarus: routed netlist against the model, {nvec} vectors")
    sim = gate_sim(os.path.join(d, f"{TOP}.pnr.v"), d, nvec)
    res.update({"sim_pass": sim["pass"], "sim_fail": sim["fail"], "sim_first_fail": sim["first_fail"],
                "sim_kinds": sim["kinds"], "sim_equal_tags": sim["equal_tags"],
                "sim_match64_ones": sim["model_match64_ones"]})
    lap("icarus")
    log(f"      {sim['pass']} pass, {sim['fail']} fail ({sim['equal_tags']} with A == B)")

    log(f"[7/7] opensta at {len(tech.CORNERS)} corners with {MACRO}'s Liberty")
    res["wns_ns"], res["tns_ns"], res["worst_slack_ns"], res["worst_hold_slack_ns"] = {}, {}, {}, {}
    res["min_period_ns"], res["liberty"], res["liberty_added"], res["sta_black_boxes"] = {}, {}, {}, {}
    used = set(re.findall(r"^\s*(kompa__\w+) \S+ \(", open(os.path.join(d, f"{TOP}.pnr.v")).read(), re.M))
    for c in tech.CORNERS:
        tc = time.time()
        ours, added = our_liberty(d, c, used)
        res["liberty_char_s"] = round(res.get("liberty_char_s", 0) + time.time() - tc, 1)
        res["liberty"][c], res["liberty_added"][c] = rel(ours), added
        libs = [ours, v["lib"][c]]
        r = flow.sta(TOP, FLAVOR, c, True, libs=libs)
        res["sta_black_boxes"][c] = re.findall(r"module (\S+) not found",
                                               open(os.path.join(d, f"sta_{c}.log")).read())
        res["wns_ns"][c], res["tns_ns"][c], res["worst_slack_ns"][c] = r["wns_ns"], r["tns_ns"], r["worst_slack_ns"]
        setup, hold = sta_slacks(d, c, libs, period, "hold")
        res["worst_hold_slack_ns"][c] = round(hold, 4)
        res["min_period_ns"][c] = min_period(d, c, libs, 4 * period)
        if c == "tt_025C_1v80":
            res["leakage_nw"], res["power_mw"] = r["leakage_w"] * 1e9, r["power_w"] * 1e3     # never None
        log(f"      {c}: setup slack {r['worst_slack_ns']:.3f} ns, hold slack {res['worst_hold_slack_ns'][c]:.3f} ns, "
            f"shortest period {res['min_period_ns'][c]} ns")
    res["critical_path"] = critical_path(d, "ss_100C_1v60")
    lap("opensta (3 corners, shortest period)")
    res["runtime_s"] = round(time.time() - t0, 1)
    write_atomic(flow.result_path(TOP), json.dumps(res, indent=1, sort_keys=True) + "\n")
    log(f"result: {rel(flow.result_path(TOP))} ({res['runtime_s']} s)")
    return res


def lef_straps():
    """{net: [(x0, x1)]}: the macro's power straps (LEF pin rectangles on met2), macro coordinates."""
    text = open(views()["lef"]).read()
    out = {}
    for net in ("VPWR", "VGND"):
        m = re.search(r"^  PIN %s\b(.*?)^  END %s" % (net, net), text, re.S | re.M)
        out[net] = [(float(x0), float(x1)) for x0, _, x1, _ in
                    re.findall(r"RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+) ;", m.group(1) if m else "")]
    return out


def macro_straps(d):
    """(straps with a met2-met3 via of their own net in the routed DEF, all straps of all macros)."""
    text = open(os.path.join(d, f"{TOP}.def")).read()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    m23 = set(re.findall(r"^\s*- (\S+) .*?LAYERS met2 via2 met3", text, re.M))
    spec = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", text, re.S | re.M)
    vias = {}
    if spec:
        for net, body in re.findall(r"^\s*- (\S+) (.*?);\s*$", spec.group(0), re.S | re.M):
            vias[net] = [(int(x) / dbu, int(y) / dbu) for x, y, name in
                         re.findall(r"\( (-?\d+) (-?\d+) \) (\S+)", body) if name in m23]
    origins = _def_macros(text, dbu)
    _, mh = macro_size()
    ok = total = 0
    for ox, oy in origins:
        for net, rects in lef_straps().items():
            for x0, x1 in rects:
                total += 1
                ok += any(ox + x0 <= vx <= ox + x1 and oy <= vy <= oy + mh for vx, vy in vias.get(net, []))
    return ok, total, len(origins)


def _def_macros(text, dbu):
    return [(int(x) / dbu, int(y) / dbu) for x, y in
            re.findall(r"^\s*- \S+ %s \+ (?:FIXED|FIRM|PLACED) \( (-?\d+) (-?\d+) \) N" % MACRO, text, re.M)]


def macro_stripes(d):
    """Per macro (in the DEF's order): the met3 power stripes over it, [(net, y0, y1)] in macro
    coordinates, measured in the routed DEF's SPECIALNETS."""
    text = open(os.path.join(d, f"{TOP}.def")).read()
    dbu = int(re.search(r"UNITS DISTANCE MICRONS (\d+)", text).group(1))
    spec = re.search(r"^SPECIALNETS.*?^END SPECIALNETS", text, re.S | re.M)
    wires = []
    for net, body in re.findall(r"^\s*- (\S+) (.*?);\s*$", spec.group(0) if spec else "", re.S | re.M):
        for w, x0, y0, x1, y1 in re.findall(r"met3 (\d+) \+ SHAPE STRIPE \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", body):
            if y0 == y1:
                wires.append((net, int(x0) / dbu, int(x1) / dbu, int(y0) / dbu, int(w) / dbu))
    mw, mh = macro_size()
    out = []
    for ox, oy in _def_macros(text, dbu):
        out.append(sorted((net, round(y - w / 2 - oy, 3), round(y + w / 2 - oy, 3)) for net, x0, x1, y, w in wires
                          if x0 < ox + mw and x1 > ox and oy <= y <= oy + mh))
    return out


def lvs_macro(d):
    """What netgen said of the macro: its subcircuit against the hand-written reference, and the
    number of its instances matched in the top."""
    path = os.path.join(d, "lvs.out")
    text = open(path).read() if os.path.exists(path) else ""
    equivalent = f"Device classes {MACRO} and {MACRO} are equivalent." in text
    m = re.search(r"^%s \((\d+)\)\s+\|%s \((\d+)\)" % (MACRO, MACRO), text, re.M)
    leaves = re.search(r"Circuit 1: %s\s.*?Number of devices: (\d+)\s+\|Number of devices: (\d+)" % MACRO, text, re.S)
    return {"subckt_equivalent": equivalent,
            "instances": [int(m.group(1)), int(m.group(2))] if m else None,
            "cells_in_macro": [int(leaves.group(1)), int(leaves.group(2))] if leaves else None}


STA_EXTRA = r"""
{read_libs}
read_verilog {netlist}
link_design {top}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "WORST_MAX [sta::worst_slack_cmd max]"
puts "WORST_MIN [sta::worst_slack_cmd min]"
exit
"""


def sta_slacks(d, corner, libs, period, tag):
    """(worst setup slack, worst hold slack) in ns on the routed netlist and its RC, with the
    clock period set to `period` (the clock tree as built)."""
    sdc = os.path.join(d, f"{TOP}.{tag}.sdc")
    write_atomic(sdc, sdc_text(period))
    script = STA_EXTRA.format(read_libs="\n".join(f"read_liberty {l}" for l in libs),
                              netlist=os.path.join(d, f"{TOP}.pnr.v"), top=TOP, sdc=sdc,
                              spef=os.path.join(d, f"{TOP}.spef"))
    path = os.path.join(d, f"sta_{tag}_{corner}.tcl")
    write_atomic(path, script)
    out = flow.sh(["sta", "-no_init", "-exit", path], d, f"{TOP} ({tag}, {corner})")
    write_atomic(os.path.join(d, f"sta_{tag}_{corner}.log"), out)
    mx = re.search(r"^WORST_MAX (\S+)", out, re.M)
    mn = re.search(r"^WORST_MIN (\S+)", out, re.M)
    if not mx or not mn:
        raise KompaError(f"sta {tag} {corner}: no path reported")
    try:
        return float(mx.group(1)) * 1e9, float(mn.group(1)) * 1e9
    except ValueError:
        raise KompaError(f"sta {tag} {corner}: no constrained path")


def min_period(d, corner, libs, hi):
    """The shortest clock period (0.01 ns steps) at which setup and hold both close on the routed
    block at that corner (bisection over OpenSTA runs); None when `hi` does not close."""
    lo = 0.5
    if not closes(d, corner, libs, hi):
        return None
    while hi - lo > 0.01:
        mid = round((lo + hi) / 2, 3)
        if closes(d, corner, libs, mid):
            hi = mid
        else:
            lo = mid
    return round(hi, 2)


def closes(d, corner, libs, period):
    """Setup and hold both close at that period: the worse slack is not negative (0 closes)."""
    return least(sta_slacks(d, corner, libs, period, "minperiod"), what=f"slacks at {corner}") >= 0


def critical_path(d, corner):
    """The worst setup path at that corner (from its sta log): start, end and the pins it passes
    with their cells."""
    text = open(os.path.join(d, f"sta_{corner}.log")).read()
    sp = re.search(r"^Startpoint: (.*)$", text, re.M)
    ep = re.search(r"^Endpoint: (.*)$", text, re.M)
    body = text[sp.end():text.find("data arrival time", sp.end())] if sp else ""
    pins = [f"{p} ({c})" for p, c in re.findall(r"^\s+[-\d.]+\s+[-\d.]+ [v^] (\S+) \((\S+)\)", body, re.M)]
    return {"start": sp.group(1).strip() if sp else None, "end": ep.group(1).strip() if ep else None,
            "pins": pins}


def failures(res):
    """The block flow's checks (route, Magic, KLayout, LVS, gate sim) and the macro's own."""
    f = flow.failures(res)
    if res["macros_placed"] != NMACRO:
        f.append(f"{res['macros_placed']} of {NMACRO} macros placed")
    if res["macros_in_def"] != NMACRO or res["macro_straps_via"] != res["macro_straps"]:
        f.append(f"{res['macro_straps_via']} of {res['macro_straps']} macro power straps reach the PDN")
    stripes = res["macro_pdn_stripes"]
    if len(stripes) != NMACRO or any(sorted(n for n, _, _ in st) != ["VGND", "VPWR"] for st in stripes):
        f.append(f"not one VPWR and one VGND met3 stripe over each macro: {stripes}")
    elif not (res["macro_met3_free_um"][0] + 0.3 <= res["macro_pdn_band_um"][0]
              and res["macro_pdn_band_um"][1] <= res["macro_met3_free_um"][1] - 0.3):
        f.append(f"macro power stripes {res['macro_pdn_band_um']} not inside the met3-free band "
                 f"{res['macro_met3_free_um']} with 0.3 um clearance")
    if res["lvs"] == "match" and (not res["lvs_macro"]["subckt_equivalent"]
                                  or res["lvs_macro"]["instances"] != [NMACRO, NMACRO]):
        f.append(f"LVS: {MACRO} not matched as a subcircuit against its reference ({res['lvs_macro']})")
    for c in tech.CORNERS:
        if res["sta_black_boxes"][c]:
            f.append(f"STA at {c}: no Liberty for {', '.join(res['sta_black_boxes'][c])}")
        if res["worst_slack_ns"][c] < 0:
            f.append(f"setup slack {res['worst_slack_ns'][c]:.3f} ns at {c}")
        if res["worst_hold_slack_ns"][c] < 0:
            f.append(f"hold slack {res['worst_hold_slack_ns'][c]:.3f} ns at {c}")
    return f


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.blocks.macroblock")
    ap.add_argument("--period", type=float, default=PERIOD)
    ap.add_argument("--vectors", type=int, default=NVEC)
    ap.add_argument("--no-report", action="store_true", help="do not rewrite reports/macro_block.md")
    args = ap.parse_args(argv)

    def body():
        if args.period <= 0 or args.vectors < 1:
            raise KompaError("--period must be > 0 and --vectors >= 1")
        res = run(args.period, args.vectors)
        fails = failures(res)
        if not args.no_report:
            write_report(res, fails)
        return report_failures("kompa.blocks.macroblock", fails)
    return run_main("kompa.blocks.macroblock", body)


def _f(x, nd=3):
    return "n/a" if x is None else f"{x:.{nd}f}"


def write_report(res, fails, path=REPORT):
    c3 = list(tech.CORNERS)
    fp = res["floorplan"]
    mw, mh = fp["macro_size"]
    L = [f"# {TOP}: four {MACRO} hard macros through OpenROAD (make macro-block)", "",
         f"Written by `make macro-block` (kompa/blocks/macroblock.py) from build/block/{TOP}/result.json; "
         f"the run took {res['runtime_s']:.0f} s wall on this machine "
         f"({res['cores']} cores allowed, OpenROAD on 2 threads).", "",
         f"RTL {res['design']}: A[63:0] and B[63:0] go 16 bits to each of four {MACRO} "
         f"(lib/{MACRO}.lef, lib/{MACRO}__<corner>.lib, lib/{MACRO}.v, build/macro/{MACRO}.gds); "
         "the glue in our cells makes MATCH64 = AND of the four MATCH and PAR64 = XOR of the four PAR, "
         "both registered in kompa__dfxtp_1 on the falling edge of CLK (a clock inverter before each flop). "
         f"The model {res['model']} says what the block must do without the macros.", "",
         "## Result", "",
         "| check | value |", "|---|---|",
         f"| macros placed | {res['macros_placed']} |",
         f"| detailed-route violations | {res['route_drc']} |",
         f"| macro power straps without a via to the PDN | {res['macro_straps'] - res['macro_straps_via']} |",
         f"| Magic DRC errors (merged GDS, drc(full)) | {res['magic_drc']} |",
         f"| KLayout DRC errors (sky130A_mr.drc, feol beol offgrid) | {res['klayout_drc']} |",
         f"| LVS match (1 = match uniquely, no property error) | {1 if res['lvs'] == 'match' else 0} |",
         f"| LVS: {MACRO} against its hand-written reference (1 = equivalent) | {1 if res['lvs_macro']['subckt_equivalent'] else 0} |",
         f"| gate-level vectors | {res['sim_pass'] + res['sim_fail']} |",
         f"| gate-level vectors wrong | {res['sim_fail']} |",
         f"| glue cells kept from synthesis for want of router pin access | {len(res['no_pin_access'])} |",
         f"| sequential cells missing from our Liberty at a corner | "
         f"{len(set(x for a in res['liberty_added'].values() for x in a))} |"]
    for c in c3:
        L.append(f"| setup slack {c} (ns) | {_f(res['worst_slack_ns'][c])} |")
    for c in c3:
        L.append(f"| hold slack {c} (ns) | {_f(res['worst_hold_slack_ns'][c])} |")
    for c in c3:
        L.append(f"| shortest period {c} (ns) | {_f(res['min_period_ns'][c], 2)} |")
    L += [f"| die area (um2) | {res['die_area_um2']} |",
          f"| leakage tt (nW, OpenSTA, macros' Liberty included) | {_f(res.get('leakage_nw'), 2)} |", "",
          "Checks of the block failing (make macro-block exits 1 on any): " + ("none." if not fails else "; ".join(fails))
          + (" The two library gaps in the table (glue cells without router pin access, a sequential cell "
             "missing from a committed Liberty) are worked around and counted as not met: see Synthesis and Timing."
             if res["no_pin_access"] or any(res["liberty_added"].values()) else ""), ""]
    L += ["## Floorplan and power", "",
          f"Die {fp['die'][2]:.2f} x {fp['die'][3]:.2f} um, core {fp['core'][0]:.2f} {fp['core'][1]:.2f} "
          f"{fp['core'][2]:.2f} {fp['core'][3]:.2f}. The four macros ({mw:.2f} x {mh:.2f} um, R0) sit side by "
          f"side, {GAP:.2f} um apart, at x = {', '.join(f'{x:.2f}' for x, _ in fp['macros'])} and y = "
          f"{fp['macros'][0][1]:.2f}, on the 0.46 um met2 track grid (their pins are on tracks), in the "
          "order of the A bits they take. tapcell cuts the rows within "
          f"{HALO:.2f} um of a macro (no row between two macros); {ROWS_BELOW} full rows below them "
          "hold the clock and SLEEP buffers, the rows above them the glue. "
          "Inputs arrive on met2 at the macros' bottom edge, MATCH and PAR leave at the top.", "",
          f"PDN: the block's grid (met1 rails on the rows, met4 stripes 1.6 um every 13.6 um) plus, for each "
          f"macro, a VPWR and a VGND stripe on met3 (1.0 um) across it, together within y = "
          f"{res['macro_pdn_band_um'][0]:.2f} .. {res['macro_pdn_band_um'][1]:.2f} um from its origin (as routed): "
          f"inside the band y = {res['macro_met3_free_um'][0]:.2f} .. {res['macro_met3_free_um'][1]:.2f} between the "
          "macro's two routing channels where its GDS has no met3 (nor via2 / via3). pdngen puts a via2 on every met2 "
          "power strap of the macro's own net there and via3 up to the met4 stripes. OpenROAD reads the "
          f"committed lib/{MACRO}.lef, whose obstructions follow the macro's shapes layer by layer "
          "(kompa/macro/views.py), so that band is open on met3. "
          f"{res['macro_straps_via']} of {res['macro_straps']} straps have their via; Magic DRC and LVS "
          "on the merged GDS (the macro's real layout) check the result.", "",
          "## Timing", "",
          "The macro's protocol (lib/kompa_macro16.v): A, B and SLEEP settle while CLK is low, the compare "
          "evaluates from the CLK rise (the Liberty's setup / hold of A and B against CLK), MATCH holds "
          "through the high phase. So the constraints (kompa_cmp64.sdc) launch A, B and SLEEP at the CLK "
          "fall (input delay 0) and the output registers take MATCH64 and PAR64 at the next fall: "
          "CLK rise -> MATCH -> AND -> register is a half-cycle path, A -> PAR -> XOR -> register a full "
          "cycle, A / B -> macro a half cycle (setup) and MATCH64 / PAR64 reach the outputs by the "
          f"following rise (output delay 0, 5 fF). Period {res['period_ns']} ns; OpenROAD repairs hold with "
          f"a {HOLD_MARGIN} ns margin (SLEEP -> MATCH -> register starts and ends at the same fall). "
          "OpenSTA reads our Liberty and the macro's at each corner with the extracted RC (SPEF) and the "
          "propagated clock tree. The shortest period is found by bisection over OpenSTA runs on the same "
          "routed block (setup and hold both >= 0).", "",
          f"Worst setup path at ss: {' -> '.join(res['critical_path']['pins'])}, captured by "
          f"{res['critical_path']['end']} (clk' is the inverted clock of the output registers).", ""]
    added = {c: a for c, a in res["liberty_added"].items() if a}
    L += ["| corner | our Liberty | setup slack (ns) | hold slack (ns) | shortest period (ns) |",
          "|---|---|---|---|---|"]
    for c in c3:
        L.append(f"| {c} | {res['liberty'][c]} | {_f(res['worst_slack_ns'][c])} | "
                 f"{_f(res['worst_hold_slack_ns'][c])} | {_f(res['min_period_ns'][c], 2)} |")
    L.append("")
    if added:
        for c, a in added.items():
            L += [f"Not met: lib/kompa__{c}.lib has no {', '.join(a)} (`make seqlib` has not written the "
                  f"sequential cells at {c}). Without them OpenSTA makes the registers black boxes and times "
                  f"nothing into them, so the flow characterizes {', '.join(a)} at {c} with our own "
                  "characterizer (kompa.char.seqlib on the extracted cell, cached in build/seqchar/) and "
                  f"splices the groups into a copy, {res['liberty'][c]}; lib/ is not changed. "
                  f"The committed file should get them (`make seqlib CORNER={c}`).", ""]
    L += [
          "## LVS", "",
          "netgen compares Magic's extraction of the merged GDS with the routed netlist "
          f"({TOP}.pnr_pwr.v). The reference of {MACRO} is the hand-written "
          f"kompa/macro/ref/{MACRO}.spice with kompa/macro/ref/parts.spice, and our cells' subckts: netgen "
          f"matches the macro as a subcircuit down to its cells' transistors (not a black box), then the top "
          f"with the macro instances. Macro subcircuit: cells {res['lvs_macro']['cells_in_macro']} (layout | "
          f"reference), instances in the top {res['lvs_macro']['instances']}.", "",
          "## Gate-level simulation", "",
          f"{TOP}.pnr.v (after CTS, repair and route) with lib/kompa.v and lib/{MACRO}.v under Icarus "
          f"against the model, {res['sim_pass'] + res['sim_fail']} vectors from a fixed seed, one per CLK "
          "cycle (inputs 1 ns after the fall, registers read 0.5 ns after the next fall):", "",
          "| vectors | pass | total |", "|---|---|---|"]
    for k, (pa, tot) in sorted(res["sim_kinds"].items()):
        L.append(f"| {k} | {pa} | {tot} |")
    L += ["", f"{res['sim_equal_tags']} vectors have A == B; the model's MATCH64 is 1 on {res['sim_match64_ones']}. "
          "\"one quarter\" vectors are equal tags with one bit flipped in one 16-bit quarter (three macros match, "
          "one does not).", "",
          "## Synthesis", "",
          "Yosys with our Liberty and the macro's (read -lib, the macros stay instances): "
          + ", ".join(f"{n} x {c}" for c, n in sorted(res["synth_cells"].items())) + "."]
    if res["no_pin_access"]:
        L += ["", "Not met: OpenROAD's detailed router found no access point on a pin of these cells "
              "(DRT-0073) and the flow synthesized the glue again without them, one attempt after another: "
              + ", ".join(res["no_pin_access"]) + ". (kompa__and4_1's pin C, for one: its li1 pin is 0.17 um "
              "wide at x = 1.065 .. 1.235 and the cell's own met1 ends at x = 1.065 beside it, so no mcon with "
              "its met1 pad fits on the pin.) A defect of the cells' LEF / layout, not of this block; "
              "counted in the table above and in targets.toml."]
    L += ["", "## Steps and time", "",
          "Per step, of the run above (the OpenROAD time includes every synthesis and route attempt):", "",
          "| step | s |", "|---|---|"]
    for k, t in res["step_s"].items():
        L.append(f"| {k} | {t:.1f} |")
    if any(res["liberty_added"].values()):
        L += ["", f"The OpenSTA step includes {res['liberty_char_s']:.1f} s for the sequential cells missing at a "
              "corner: their measurement is cached in build/seqchar/; with an empty cache, kompa__dfxtp_1 at "
              f"ff_n40C_1v95 took {FRESH_SEQCHAR_S} s on this machine (one ngspice job, load average about 15)."]
    write_atomic(path, "\n".join(L) + "\n")
    return path


if __name__ == "__main__":
    sys.exit(main())
