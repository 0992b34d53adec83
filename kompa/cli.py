"""Command line of the cell flow: python -m kompa <step> [--cell C] [-j N].

Steps: gds, cdl, drc, klayout, lvs, pex, sim, abut, report, cell (= every step for the cells), all
(= every step with abutment).  A run with failures ends with them, one line each naming the check and
the cell, after the count: its last line names a cell and a check.  The steps live in kompa/check/flow.py and, for the vector
bench on extracted netlists, kompa/bench/cellsim.py."""
import argparse
import os
import sys

from kompa import cells
from kompa.bench import cellsim
from kompa.check import flow
from kompa.errors import report_failures
from kompa.verify import cpu_count, need_tool, pdk_root, run_main

STEPS = dict(flow.STEPS, sim=cellsim.step_sim)
TOOLS = {"drc": ["magic"], "klayout": ["klayout"], "lvs": ["magic", "netgen"], "pex": ["magic"], "sim": ["magic", "ngspice"],
         "abut": ["magic"], "cell": ["magic", "netgen", "ngspice"], "all": ["magic", "netgen", "ngspice"]}


def preflight(step):
    """A missing tool or kit fails before any step runs."""
    if step in TOOLS:
        pdk_root()
        for tool in TOOLS[step]:
            need_tool(tool)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa")
    ap.add_argument("step", choices=sorted(STEPS) + ["cell", "all"])
    ap.add_argument("--cell", default="", help="cell name(s), comma or space separated; default all")
    ap.add_argument("-j", "--jobs", type=int, default=cpu_count())
    args = ap.parse_args(argv)

    def body():
        names = cells.names(args.cell)
        preflight(args.step)
        if args.step in ("cell", "all"):
            order = ["gds", "cdl", "drc", "klayout", "lvs", "sim"] + (["abut"] if args.step == "all" else []) + ["report"]
        else:
            order = [args.step]
        failures = []
        for st in order:
            failures += STEPS[st](names, args.jobs) or []
        if failures:                      # the count first: the last line names a cell and its check
            print(f"kompa: {len(failures)} failure(s) in {' '.join(order)}"
                  + (", the first 20:" if len(failures) > 20 else ":"), file=sys.stderr)
        return report_failures("kompa", failures, 20)
    return run_main("kompa", body)


if __name__ == "__main__":
    sys.exit(main())
