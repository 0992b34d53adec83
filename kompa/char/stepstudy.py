"""The characterizer's transient step control against a fine reference (issue 25's study).

    python3 -m kompa.char.stepstudy --cell mux4_1[,par4_1 ...] [--corner C] [--every N]
                                    [--settings committed,reltol=6e-5,...] [-j N] [--report FILE]

Every N-th table point of each cell (the characterizer's own plan and benches: point_script on the
extracted netlist, one ngspice session per cell and setting) is simulated under each setting and under
REFERENCE, and compared with REFERENCE measure by measure: delay (50 % to 50 %) and transition
(20-80 %) against max(2 %, 2 ps) of the reference value, the supply charge of an edge's energy window
(qp + qb) against 2 % of the cell's largest; the table gives the worst of each, in units of that
tolerance. Cost is given as ngspice's transient Newton iterations and time points (its own counters:
they repeat to the last digit, where CPU seconds move by tens of percent with the machine's load) and
as CPU seconds. No check passes or fails on these numbers: reports/char_speed.md (section 8) quotes them.
"""
import argparse
import os
import re
import sys
from concurrent.futures import ProcessPoolExecutor

from kompa.bench.reduce import greatest
from kompa.errors import KompaError

# the committed step control is characterize.TRAN_OPTIONS with characterize.TMAX_STEPS; a setting
# replaces the TRAN_OPTIONS (key=value ...) and may scale the step cap ("tmax/4": four times finer)
REFERENCE = "reltol=1e-6 trtol=1 tmax/4"
DELAY_TOL = (0.02, 2e-12)          # relative, absolute (s): delay and transition
CHARGE_TOL = 0.02                  # of the cell's largest window charge
DEFAULT_SETTINGS = ("committed", "reltol=6e-5 trtol=1", "reltol=1e-4 trtol=1")


def parse_setting(setting):
    """(ngspice options or None, factor on the step cap) of a setting; KompaError when it is not one."""
    if setting == "committed":
        return None, 1.0
    opts = [w for w in setting.split() if not w.startswith("tmax/")]
    caps = [w for w in setting.split() if w.startswith("tmax/")]
    if not opts and not caps:
        raise KompaError(f"stepstudy: setting {setting!r}: give ngspice options (reltol=... trtol=...) or tmax/N")
    for w in opts:
        if not re.fullmatch(r"(reltol|trtol|chgtol|abstol|vntol)=[0-9.]+([eE][+-]?[0-9]+)?", w):
            raise KompaError(f"stepstudy: setting {setting!r}: {w!r} is not a step-control option")
    factor = 1.0
    for w in caps:
        try:
            factor *= float(w[5:])
        except ValueError:
            raise KompaError(f"stepstudy: setting {setting!r}: {w!r}: tmax/ needs a number")
        if factor <= 0:
            raise KompaError(f"stepstudy: setting {setting!r}: {w!r}: tmax/ needs a positive number")
    return (" ".join(opts) or None), factor


def sample(points, every):
    """The table points (not constraint searches) of a plan, every `every`-th in plan order."""
    if every < 1:
        raise KompaError("stepstudy: --every must be 1 or more")
    return [k for k, pt in enumerate(points) if pt["kind"] != "c"][::every]


def run_one(cell, corner, every, setting):
    """One ngspice session of the sampled points under a setting: {"P": {point: values}, "iters",
    "points", "cpu"}."""
    from kompa import cells
    from kompa.char import characterize as C
    opts, factor = parse_setting(setting)
    saved = C.TRAN_OPTIONS, C.TMAX_STEPS
    try:
        # this process's characterizer under the setting (a pool process runs several settings in turn)
        C.TRAN_OPTIONS, C.TMAX_STEPS = opts or C.TRAN_OPTIONS, C.TMAX_STEPS * factor
        return _session(C, cells.get(cell), corner, every, setting)
    finally:
        C.TRAN_OPTIONS, C.TMAX_STEPS = saved


def _session(C, spec, corner, every, setting):
    from kompa.check import flow
    from kompa.verify import ngspice
    cell = spec.name
    pex = C.canonical_netlist(open(flow.pex_one(cell)).read())
    points, states, _ = C.plan_cell(spec, corner)
    sel = sample(points, every)
    if not sel:
        raise KompaError(f"stepstudy: {cell} has no table points")
    body = []
    for k in sel:
        body += C.point_script(spec, points[k], corner, k)
    body.append("rusage traniter tranpoints")
    usage = []
    out, _ = ngspice.run(C.deck(spec, pex, ngspice.subckt_ports(pex, spec.full), corner, body),
                         f"{spec.full} {corner} ({setting})", usage=usage)
    it = re.search(r"Transient iterations = (\d+)", out)
    tp = re.search(r"Transient timepoints = (\d+)", out)
    P = C._parse(out, "P")
    if not it or not tp or not usage or sorted(P) != sorted(sel):
        raise KompaError(f"stepstudy: {cell} {corner} ({setting}): ngspice gave no result for every point")
    return {"P": P, "iters": int(it.group(1)), "points": int(tp.group(1)), "cpu": usage[0]}


def _kind(name):
    if re.fullmatch(r"d\d+\w+", name):
        return "delay"
    if re.fullmatch(r"s\d+\w+", name):
        return "transition"
    if re.fullmatch(r"qp\d+", name):
        return "charge"
    return None


def worst(ref, got):
    """{kind: (excess over the tolerance, relative difference, where)} over every measure of every point
    (the largest excess per kind); delay and transition against max(2 %, 2 ps) of the reference, the
    window charge qp + qb against 2 % of the reference's largest. A measure the reference has and the
    setting lacks is an error."""
    qmax = greatest([0.0] + [abs(v[n] + v.get("qb" + n[2:], 0.0)) for v in ref.values() for n in v
                             if _kind(n) == "charge" and v[n] is not None])
    per = {}
    for k, rv in sorted(ref.items()):
        for name, r in sorted(rv.items()):
            kind = _kind(name)
            if kind is None or r is None:
                continue
            x = got.get(k, {}).get(name)
            if x is None:
                raise KompaError(f"stepstudy: point {k}: {name} measured by the reference only")
            if kind == "charge":
                r = r + rv.get("qb" + name[2:], 0.0)
                x = x + got[k].get("qb" + name[2:], 0.0)
                diff = abs(x - r)
                excess, rel = (diff / (CHARGE_TOL * qmax), diff / qmax) if qmax else (0.0, 0.0)
            else:
                r, x = abs(r), abs(x)
                diff = abs(x - r)
                excess, rel = diff / max(DELAY_TOL[0] * r, DELAY_TOL[1]), diff / r if r else 0.0
            per.setdefault(kind, []).append((excess, rel, f"point {k} {name}: {r:.4g} -> {x:.4g}"))
    return {kind: greatest(v, key=lambda e: e[0]) for kind, v in per.items()}


def table(cell, corner, n, results):
    """Markdown rows of one cell: results {setting: run_one's dict}, REFERENCE among them."""
    ref = results[REFERENCE]
    lines = [f"### {cell}, {corner}, {n} table points", "",
             "| setting | transient iterations | time points | CPU s | delay | transition | window charge |",
             "|---|---|---|---|---|---|---|"]
    base = results.get("committed")
    for s, r in results.items():
        w = worst(ref["P"], r["P"]) if s != REFERENCE else {}
        rel = f" ({r['iters'] / base['iters']:.2f} of committed)" if base and s != "committed" else ""
        cells_ = [f"{w[k][0]:.2f} x tol ({w[k][1] * 100:.1f} %)" if k in w else "-" for k in
                  ("delay", "transition", "charge")]
        lines.append(f"| {s} | {r['iters']}{rel} | {r['points']} | {r['cpu']:.1f} | " + " | ".join(cells_) + " |")
    return "\n".join(lines) + "\n"


def _job(args):
    return args, run_one(*args)


def study(names, corner, every, settings, jobs):
    from kompa import cells
    for n in names:
        cells.get(n)                                   # an unknown cell: one clear line
    settings = list(dict.fromkeys(list(settings) + [REFERENCE]))
    for s in settings:
        parse_setting(s)                               # a bad setting: one line, before any run
    todo = [(n, corner, every, s) for n in names for s in settings]
    res = {}
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as ex:
        for i, ((n, _, _, s), r) in enumerate(ex.map(_job, todo), 1):
            print(f"[{i}/{len(todo)}] {n} {s}: {r['iters']} iterations, {r['points']} time points, "
                  f"{r['cpu']:.1f} CPU s", flush=True)
            res.setdefault(n, {})[s] = r
    return "".join(table(n, corner, len(res[n][REFERENCE]["P"]), res[n]) + "\n" for n in names)


def main(argv=None):
    from kompa.verify import cpu_count, run_main
    ap = argparse.ArgumentParser(prog="kompa.char.stepstudy", description=__doc__.split("\n")[0])
    ap.add_argument("--cell", required=True, help="cells, comma-separated")
    ap.add_argument("--corner", default="tt_025C_1v80")
    ap.add_argument("--every", type=int, default=16, help="every N-th table point (default 16)")
    ap.add_argument("--settings", default=",".join(DEFAULT_SETTINGS),
                    help="comma-separated: committed, or ngspice options such as 'reltol=1e-4 trtol=1'")
    ap.add_argument("-j", type=int, default=0, help="parallel sessions (default: the cores)")
    ap.add_argument("--report", default="", help="also write the tables to this file")
    args = ap.parse_args(argv)

    def go():
        from kompa import tech
        if args.corner not in tech.CORNERS and args.corner not in tech.KIT_CORNERS:
            raise KompaError(f"stepstudy: no corner {args.corner!r}")
        text = study([c for c in args.cell.split(",") if c], args.corner, args.every,
                     [s.strip() for s in args.settings.split(",") if s.strip()], args.j or cpu_count())
        print(text)
        if args.report:
            from kompa.draw.layout import write_atomic
            write_atomic(args.report, text)
        return 0
    return run_main("kompa.char.stepstudy", go)


if __name__ == "__main__":
    sys.exit(main())
