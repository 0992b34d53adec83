"""Runs inside a copy of the tree made by tests/faultkit.py (cwd: the copy, PYTHONPATH: the copy): the
copy's own kompa (patched or not) builds the cells from their descriptions under the copy's build/ and
runs the named checks; their results go to --out as JSON.

    python3 <tests>/faults/incopy.py --out results.json [-j N] hold:dor8_cp ckdly:ckdly_1 ...

checks: hold:<cell> (the hold-phase droop test), hold0:<cell> (the same without noise pulses,
information), ckdly:ckdly_1 (the CLKd delay test), glitch:<cell> (the output-glitch invariant at tt),
lvs:<cell>, drc:<cell> (Magic DRC between taps).  A kompa that is not the copy's, an unknown check or a
check that cannot run is one line and exit 2."""
import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor

KINDS = ("hold", "hold0", "ckdly", "glitch", "lvs", "drc")


def one(check):
    from kompa.bench import dynamic as B
    from kompa.check import flow
    kind, _, cell = check.partition(":")
    if kind in ("hold", "hold0"):
        return B.hold_one(B.lib_dut(cell), B.lib_dut("ckdly_1"), amp_frac=B.NOISE_FRACTION if kind == "hold" else 0.0)
    if kind == "ckdly":
        return B.ckdly_one(dut=B.lib_dut(cell))
    if kind == "glitch":
        return B.glitch_one(cell, "tt_025C_1v80")
    if kind == "lvs":
        ok, summary = flow.lvs_one(cell)
        return {"pass": ok, "summary": summary}
    errs = flow.drc_one(cell)
    return {"pass": not errs, "errors": len(errs),
            "summary": f"Magic drc(full): {len(errs)} errors" + (f", first {errs[0][0]}" if errs else "")}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="incopy")
    ap.add_argument("checks", nargs="+")
    ap.add_argument("--out", required=True)
    ap.add_argument("-j", "--jobs", type=int, default=1)
    args = ap.parse_args(argv)
    here = os.getcwd()
    import kompa
    mine = os.path.dirname(os.path.abspath(kompa.__file__))
    if mine != os.path.join(here, "kompa"):
        print(f"incopy: error: kompa comes from {mine}, not from the copy {here}", file=sys.stderr)
        return 2
    from kompa.cells import names
    from kompa.draw.layout import write_atomic
    from kompa.errors import KompaError
    from kompa.verify import run_main

    def body():
        from kompa.bench import dynamic as B
        for c in args.checks:
            kind, _, cell = c.partition(":")
            if kind not in KINDS or cell not in names():
                raise KompaError(f"unknown check {c!r} (kinds: {', '.join(KINDS)}, each with :<cell>)")
        B.set_jobs(args.jobs)
        with ThreadPoolExecutor(max_workers=len(args.checks)) as ex:
            futs = {c: ex.submit(one, c) for c in args.checks}
            res = {c: f.result() for c, f in futs.items()}
        write_atomic(args.out, json.dumps({"kompa": mine, "results": res}, indent=1, sort_keys=True) + "\n")
        return 0
    return run_main("incopy", body)


if __name__ == "__main__":
    sys.exit(main())
