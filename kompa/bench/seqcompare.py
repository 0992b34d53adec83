"""The sequential cells against their sky130_fd_sc_hd twins on the same bench (kompa.bench.seqchar):
our extracted cell (parasitic C), the kit's SPICE netlist from $PDK_ROOT and the kit cell's own layout
through the same Magic extraction as ours (kompa.bench.compare.kit_extracted_text), tt 25 C 1.8 V.

Rows: area and sites, clock-to-output (rise / fall, 0.1 ns clock slew, 20 fF), setup and hold of the
data pin (worst of rise / fall, 10 % clock-to-output degradation), energy per clock cycle with and
without a data change (no load), leakage (mean over the reachable states).  Targets (issue 15, read by
targets.toml): sites <= max(3, 0.65x the twin's sites) (area <= 1.3x at twice the kit's height),
and against the kit's extracted layout clock-to-output <= 1.2x, setup + hold <= 1.2x, leakage <= 0.5x.
python3 -m kompa.bench.seqcompare [--cell C] -j N -> reports/compare_hd.md (its own section)"""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

from kompa import cells, tech
from kompa.bench import compare, seqarcs, seqchar, seqstate
from kompa.bench.reduce import greatest
from kompa.bench.seqsim import seq_cells
from kompa.bench.toolkit import write_report
from kompa.check import flow
from kompa.errors import KompaError
from kompa.verify import ngspice, run_main

CORNER = "tt_025C_1v80"
SLEW = 0.1
LOAD = 0.02
REPORT = os.path.join("reports", "compare_hd.md")
TARGETS = {"sites": 1.0, "clk_q": 1.2, "setup_hold": 1.2, "leakage": 0.5}


def ours(spec):
    net = open(flow.pex_one(spec.name)).read()
    return seqchar.Cell(spec.full, list(spec.inputs), list(spec.outputs), dict(spec.seq),
                        ngspice.subckt_ports(net, spec.full), net)


def kit(spec, extracted=False):
    """The kit twin: its SPICE netlist, or (extracted) its own layout through our Magic extraction."""
    twin = spec.kit_twin.replace("sky130_fd_sc_hd__", "")
    text = compare.kit_extracted_text(twin) if extracted else compare.kit_subckt(twin)
    name = spec.kit_twin
    ports = ngspice.subckt_ports(text, name)
    missing = [p for p in spec.pins if p not in ports]
    if missing:
        raise KompaError(f"{spec.name}: {name} lacks pins {missing}")
    return seqchar.Cell(name, list(spec.inputs), list(spec.outputs), dict(spec.seq), ports, text), \
        compare.kit_area(twin)


def rows_of(cell, corner=CORNER, cache=None):
    """The comparison row of a cell; cache: kompa.char.seqlib's result for the same netlist at this
    corner (same bench, same conditions), whose setup / hold, energy and leakage are taken as they are."""
    arc = seqchar.delay_arcs(cell)[0]
    t = seqarcs.delay_table(cell, corner, arc, [LOAD], slews=[SLEW])
    data = seqchar.data_of(cell)
    if cache:
        vals = {c["key"]: c["value"] for c in cache["constraints"]
                if c["pin"] == data and c["timing_type"].startswith(("setup", "hold"))}
        e, leak = cache["energy"], cache["leakage"]
    else:
        tests = [x for x in seqchar.constraint_tests(cell)
                 if x[3].startswith(("setup", "hold")) and x[1] == data]
        vals = seqchar.sweep(cell, corner, tests)
        e = seqstate.clock_energy(cell, corner)
        leak = seqstate.leakage(cell, corner)
    setup, hold = constraint_worst(vals)
    return {"arc": f"{arc[1]}->{arc[2]}", "rise": t.get("cell_rise", [[None]])[0][0],
            "fall": t.get("cell_fall", [[None]])[0][0], "setup": setup, "hold": hold,
            "e_change": e["with_change"], "e_same": e["without_change"],
            "leak": sum(x["nw"] for x in leak) / len(leak)}


def constraint_worst(vals):
    """The worst (greatest) setup and the worst hold of a cell's constraint sweep ({key: ns})."""
    return (greatest(vals[k] for k in vals if k.startswith("setup")),
            greatest(vals[k] for k in vals if k.startswith("hold")))


def compare_cell(name):
    spec = cells.get(name)
    a = ours(spec)
    k, kit_area = kit(spec)
    area = flow.layout(name).meta["width"] * tech.CELL_HEIGHT
    out = {"cell": name, "twin": spec.kit_twin, "area": area, "kit_area": kit_area,
           "ours": rows_of(a, cache=seqchar.cached(CORNER, name, a.netlist, a.seq)), "kit": rows_of(k)}
    try:
        out["kitx"] = rows_of(kit(spec, extracted=True)[0])
    except KompaError as e:        # the report then keeps the netlist reference for this cell, saying why
        out["kitx_error"] = str(e)
    return out


def _r(a, b):
    return None if a is None or b in (None, 0) else a / b


def _ratios(r, k):
    """clock-to-output (worse edge), setup + hold, leakage: ours / the kit side k."""
    o = r["ours"]
    sh_k = k["setup"] + k["hold"]
    return {"clk_q": _r(greatest((o["rise"], o["fall"])), greatest((k["rise"], k["fall"]))),
            "setup_hold": _r(o["setup"] + o["hold"], sh_k) if sh_k > 0 else None, "leakage": _r(o["leak"], k["leak"])}


def _ps(k, a, b):
    return f"{k[a] * 1e3:.0f} / {k[b] * 1e3:.0f}"


def report(results):
    L = ["## Sequential cells (kompa/bench/seqcompare.py)", "",
         f"`make seqcompare`: our extracted cell (parasitic C), the kit twin's SPICE netlist and the kit twin's own "
         f"layout through the same Magic extraction as ours on the same bench (kompa/bench/seqchar.py), {CORNER}, "
         f"clock slew {SLEW} ns (20-80 %), {LOAD * 1000:.0f} fF on the output. "
         "Setup / hold: worst of data rise and fall, 10 % clock-to-output degradation, 0.1 ns slews. Energy per "
         "clock cycle (both clock edges, no load) with the stored bit toggling each cycle and without. Leakage: "
         "mean over the reachable states. Sites, site limit and sites to limit as in the summary above "
         f"(limit max({compare.SITE_FLOOR}, floor({compare.SITE_FRACTION} x kit sites))). Targets (targets.toml): "
         "sites to limit <= 1.0, and against the kit's layout extracted like ours clock-to-output <= 1.2x (worse "
         "edge), setup + hold <= 1.2x, leakage <= 0.5x; the ratios to the kit netlist (no wiring, no junction "
         "parasitics) stay beside them and are not targets. The misses are rows of reports/unmet.md.", "",
         "| cell | arc | area um2 (kit) | clk-to-out rise / fall ps (kit) | setup / hold ps (kit) | "
         "E/clock change / none fJ (kit) | leakage pW (kit) | area ratio | clk-to-out ratio | setup+hold ratio | "
         "leakage ratio | clk-to-out rise / fall ps kit layout | setup / hold ps kit layout | leakage pW kit layout | "
         "clk-to-out ratio vs kit layout | setup+hold ratio vs kit layout | leakage ratio vs kit layout | "
         "sites ours / kit | site limit | sites to limit |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    misses, fallback = [], []
    for r in results:
        o, k = r["ours"], r["kit"]
        so, sk = compare.our_sites(r["area"]), compare.kit_sites(r["kit_area"])
        ratios = {"area": _r(r["area"], r["kit_area"]), **_ratios(r, k)}
        kx = r.get("kitx")
        if kx:
            x = _ratios(r, kx)
            xs = [f"{v:.2f}" if v is not None else "n/a" for v in x.values()]
            xk = f"{_ps(kx, 'rise', 'fall')} | {_ps(kx, 'setup', 'hold')} | {kx['leak'] * 1e3:.1f}"
        else:       # no extracted kit layout: the netlist reference, marked
            x = _ratios(r, k)
            xs = [f"{v:.2f} (kit netlist)" if v is not None else "n/a" for v in x.values()]
            xk = "- | - | -"
            fallback.append(f"{r['cell']}: {r.get('kitx_error', 'no kit layout result')}")
        target = {"sites": compare.sites_to_limit(so, sk), **x}
        for key, v in target.items():
            if v is not None and round(v, 2) > TARGETS[key]:
                misses.append((r["cell"], key, TARGETS[key], v))
        rs = " | ".join("n/a" if v is None else f"{v:.2f}" for v in ratios.values())
        L.append(f"| kompa__{r['cell']} | {o['arc']} | {r['area']:.2f} ({r['kit_area']:.2f}) | "
                 f"{_ps(o, 'rise', 'fall')} ({_ps(k, 'rise', 'fall')}) | "
                 f"{_ps(o, 'setup', 'hold')} ({_ps(k, 'setup', 'hold')}) | "
                 f"{o['e_change'] * 1e3:.1f} / {o['e_same'] * 1e3:.1f} ({k['e_change'] * 1e3:.1f} / {k['e_same'] * 1e3:.1f}) | "
                 f"{o['leak'] * 1e3:.1f} ({k['leak'] * 1e3:.1f}) | {rs} | {xk} | {' | '.join(xs)} | "
                 f"{so} / {sk} | {compare.site_limit(sk)} | {target['sites']:.2f} |")
    if fallback:
        L += ["", "Kit layout not extracted, the netlist reference kept: " + "; ".join(fallback) + "."]
    return "\n".join(L) + "\n", misses


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.bench.seqcompare")
    ap.add_argument("--cell", default="")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    args = ap.parse_args(argv)

    def body():
        names = seq_cells(args.cell, need=True)
        out = []
        with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as ex:
            for k, r in enumerate(ex.map(compare_cell, names), 1):
                out.append(r)
                print(f"[{k}/{len(names)}] seqcompare {r['cell']}: clk-to-out "
                      f"{max(r['ours']['rise'], r['ours']['fall']) * 1e3:.0f} ps (kit "
                      f"{max(r['kit']['rise'], r['kit']['fall']) * 1e3:.0f}, kit layout "
                      + (f"{max(r['kitx']['rise'], r['kitx']['fall']) * 1e3:.0f})" if "kitx" in r
                         else f"not measured: {r['kitx_error']})"), flush=True)
                if not args.cell and k < len(names):      # the rows so far, in case the run is cut
                    write_report(REPORT, report(out)[0].replace(
                        "\n\n| cell", f"\n\nPartial: {k} of {len(names)} cells so far.\n\n| cell", 1))
        text, misses = report(out)
        import json
        from kompa.draw.layout import write_atomic
        write_atomic(os.path.join("build", "seqcompare.json"), json.dumps(out, indent=1))
        if not args.cell:
            write_report(REPORT, text)      # keeps every other section of the report
            print(f"seqcompare: {REPORT}")
        else:
            print(text)
        return 0
    return run_main("kompa.bench.seqcompare", body)


if __name__ == "__main__":
    sys.exit(main())
