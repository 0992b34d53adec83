"""reports/corners.md: our cells at every NLDM corner the kit ships for sky130_fd_sc_hd.

    python3 -m kompa.views.corners [--cell inv_1,xor2_1] [--corner all] [-j N]

Characterizes the cells at the corners (kompa.char.characterize, cached in build/char/; the
Liberty of a corner outside kompa.tech.CORNERS goes to build/lib/, never committed), then per
cell and corner: the worst delay (largest cell_rise/cell_fall entry over every arc) and the cell
leakage; and per corner one arc re-simulated by a separate hand-written ngspice deck (a single
PWL ramp on the extracted netlist, fixed 1 ps step, no error control), which must agree with the
table within 10 %.
"""
import argparse
import os
import re
import sys

from kompa import cells, tech
from kompa.bench.reduce import greatest
from kompa.char import arcs, characterize
from kompa.errors import KompaError
from kompa.verify import run_main
from kompa.views import libparse

REPORT = os.path.join("reports", "corners.md")
REMEASURE_TOL = 0.10
REMEASURE_POINT = (3, 3)


def lib_of(corner):
    p = characterize.lib_path(corner)
    if corner not in tech.CORNERS:
        p = os.path.join(characterize.EXTRA_LIB_DIR, os.path.basename(p))
    if not os.path.exists(p):
        raise KompaError(f"no Liberty for {corner} ({p}): make lib CORNER={corner}")
    return p


def worst_delay(cell):
    """The largest cell_rise / cell_fall entry over every arc of a Liberty cell group (None: no table)."""
    vals = [v for pin in cell.sub("pin") for t in pin.sub("timing") for tab in t.groups
            if tab.kind in ("cell_rise", "cell_fall") for r in libparse.table(tab)[2] for v in r]
    return greatest(vals) if vals else None


def remeasure(name, corner):
    """(table value, direct ngspice value) in ns of the first arc's cell_rise at REMEASURE_POINT."""
    from kompa.check import flow
    from kompa.verify import ngspice
    s = cells.get(name)
    section, temp, vdd = tech.corner(corner)
    cell = libparse.read_cell(lib_of(corner), s.full)
    t = next(t for t in cell.first("pin", s.outputs[0]).sub("timing") if t.first("cell_rise") is not None)
    rel = t.get("related_pin")
    i1, i2, vals = libparse.table(t.first("cell_rise"))
    si, li = REMEASURE_POINT
    slew, load, want = i1[si], i2[li], vals[si][li]
    when = t.get("when", "")
    side = {lit.lstrip("!"): 0 if lit.startswith("!") else 1 for lit in filter(None, when.split("&"))}
    if not when:
        side = arcs.sensitizations(s, rel)[0][0]
    rising_in = t.get("timing_sense") == "positive_unate"
    pex = characterize.canonical_netlist(open(flow.pex_one(name)).read())
    ports = ngspice.subckt_ports(pex, s.full)
    ramp = slew / characterize.SLEW_FRACTION
    v0, v1 = (0, vdd) if rising_in else (vdd, 0)
    stop = 4 + 3 * ramp + 40 * load
    lines = ["* corner re-measure", ngspice.models(section), pex, f".temp {temp}", ".option method=gear",
             f"VP VPWR 0 {vdd}", "VG VGND 0 0", f"VB VPB 0 {vdd}", "VN VNB 0 0",
             f"VIN {rel} 0 PWL(0 {v0} 1n {v0} {1 + ramp:.6f}n {v1})"]
    lines += [f"VS{p} {p} 0 {vdd * v}" for p, v in side.items()]
    lines += [f"CL{o} {o} 0 {load}p" for o in s.outputs]
    lines += [f"X1 {' '.join(ports)} {s.full}", f".tran 1p {stop:.3f}n 0 1p",
              f".meas tran d TRIG v({rel}) VAL={vdd / 2} {'RISE' if rising_in else 'FALL'}=1 "
              f"TARG v({s.outputs[0]}) VAL={vdd / 2} RISE=1", ".end"]
    out, _ = ngspice.run("\n".join(lines) + "\n", f"{name} {corner} re-measure")
    m = re.search(r"^d\s+=\s+([-\d.eE+]+)", out, re.M)
    if not m:
        raise KompaError(f"{name} {corner}: the re-measure deck gave no delay")
    return want, float(m.group(1)) * 1e9, f"{rel}->{s.outputs[0]} rise" + (f" when {when}" if when else "")


def report(names, corners, jobs, log=print):
    from concurrent.futures import ThreadPoolExecutor
    # the committed corners are read from lib/ (make lib); the others are characterized here
    extra = [c for c in corners if c not in tech.CORNERS]
    res = characterize.characterize(names, extra, jobs, log=log) if extra else {}
    every = cells.names()
    for c in extra:
        merged = characterize.load_results(c, every)
        merged.update(res.get(c, {}))
        characterize.write_libs([c], {c: merged}, log=log)
    rows = {}
    for c in corners:
        text = open(lib_of(c)).read()
        for n in names:
            ct = libparse.cell_text(text, cells.get(n).full)
            if ct is None:
                continue
            cell = libparse.parse(ct).first("cell")
            rows[(n, c)] = (worst_delay(cell), float(cell.get("cell_leakage_power", "0")))
    pick = next((n for n in names if any(arcs.groups(cells.get(n)))
                 and not arcs.is_dynamic(cells.get(n))), None)
    checks = {}
    if pick:
        with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
            for c, r in zip(corners, ex.map(lambda c: remeasure(pick, c), corners)):
                checks[c] = r
    cpu = {(n, c): res.get(c, {}).get(n, {}).get("cpu_s") for n in names for c in corners}
    L = ["# KOMPA at the kit's NLDM corners", "",
         "`python3 -m kompa.views.corners` (`make corners`): our characterizer at every corner of",
         "kompa/tech.py KIT_CORNERS (the 16 NLDM corners sky130_fd_sc_hd ships, named after the kit's Liberty",
         "files: model section, temperature, VDD); only tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95 are committed",
         "(lib/), the others are built on demand into build/lib/ (`make lib CORNER=all`).",
         f"Cells in this report: {', '.join(names)}.", "",
         "## Worst delay (ns) / cell leakage (nW)", "",
         "| corner | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for c in corners:
        L.append(f"| {c} | " + " | ".join(
            (f"{rows[(n, c)][0]:.4f} / {rows[(n, c)][1]:.4g}" if rows.get((n, c)) and rows[(n, c)][0] is not None
             else (f"- / {rows[(n, c)][1]:.4g}" if rows.get((n, c)) else "-")) for n in names) + " |")
    if checks:
        L += ["", f"## One arc per corner re-simulated ({pick}, table point slew/load index {REMEASURE_POINT})", "",
              "A separate deck: one PWL ramp on the extracted netlist, fixed 1 ps step (no error control).",
              f"Tolerance {REMEASURE_TOL * 100:.0f} %.", "",
              "| corner | arc | Liberty (ns) | direct ngspice (ns) | difference | within |", "|---|---|---|---|---|---|"]
        for c, (want, got, arc) in checks.items():
            d = (got - want) / want
            L.append(f"| {c} | {arc} | {want:.5f} | {got:.5f} | {d * 100:+.2f} % | "
                     f"{'yes' if abs(d) <= REMEASURE_TOL else 'NO'} |")
    L += ["", "## ngspice CPU seconds per cell and corner (as recorded when characterized; committed corners: "
          "reports/char_speed.md)", "",
          "| corner | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
    for c in corners:
        L.append(f"| {c} | " + " | ".join(str(cpu[(n, c)] or "") for n in names) + " |")
    bad = [c for c, (w, g, _) in checks.items() if abs(g - w) > REMEASURE_TOL * abs(w)]
    return "\n".join(L) + "\n", bad


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.views.corners")
    ap.add_argument("--cell", default="inv_1,buf_2,xor2_1", help="cells (default inv_1,buf_2,xor2_1)")
    ap.add_argument("--corner", default="all")
    ap.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1)
    args = ap.parse_args(argv)

    def body():
        names = cells.names(args.cell)
        corners = characterize.corner_names(args.corner)
        text, bad = report(names, corners, max(1, args.jobs))
        from kompa.bench.toolkit import write_report
        write_report(REPORT, text)
        print(text)
        if bad:
            raise KompaError(f"re-measured arc beyond {REMEASURE_TOL * 100:.0f} % at {', '.join(bad)}")
        return 0
    return run_main("kompa.views.corners", body)


if __name__ == "__main__":
    sys.exit(main())
