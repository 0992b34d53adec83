"""The closing line of `make`: what this run built and checked, read from the results it wrote.

    python3 -m kompa.signoff.verdict --since EPOCH [--cell C] [--no-macro]

`make` runs `python -m kompa all` (every cell: GDS, CDL, Magic DRC, the kit's KLayout deck, LVS, the
vector bench on the extracted netlist, abutment with every cell), the views, and `python -m kompa.macro
all` (each width: build, Magic DRC, KLayout DRC, LVS), then this.  It reads the result of every check of
every cell (build/results/<check>/<cell>.json) and of every macro step (build/macro/<name>.<step>.json),
counts only results written at or after EPOCH (the moment make started: an older file is a check this
run did not make) and prints one line:

    make: 87 cells built; Magic DRC 87/87, KLayout deck 87/87, LVS 87/87, extracted vectors 67/67 (20 cells
    without a vector bench here: 6 clocked: own bench, ...), abutment 87/87; macros 3/3 (...); 9 min 12 s

(the sequential cells' vectors are `make seq`, the clocked cells' `make dynamic`)

A check with a result missing, older than the run or failing ends the command with exit 1 and, as its
last line, the first such cell and check.  The steps themselves stop make at their first failure with
their own line naming cell and check (kompa/cli.py); this line is only reached when every step exited 0."""
import argparse
import json
import os
import sys
import time

from kompa import cells
from kompa.check import flow
from kompa.errors import KompaError
from kompa.macro import build as macro
from kompa.verify import run_main

# (result folder, name in the line, pass test of its JSON)
CHECKS = [("drc", "Magic DRC", lambda r: r.get("errors") == 0),
          ("klayout", "KLayout deck", lambda r: r.get("errors") == 0),
          ("lvs", "LVS", lambda r: r.get("ok") is True),
          ("sim", "extracted vectors", lambda r: not r.get("fails") and r.get("passed") == r.get("total")),
          ("abut", "abutment", lambda r: r.get("errors") == 0)]
# as kompa/macro/build.py saves them: drc {errors, list}, klayout {errors, categories}, lvs {ok, summary}
MACRO_STEPS = [("drc", lambda r: r.get("errors") == 0),
               ("klayout", lambda r: r.get("errors") == 0),
               ("lvs", lambda r: r.get("ok") is True)]


def _read(path, since):
    """(result dict, None) or (None, why: missing / older than this run / unreadable)."""
    try:
        if os.stat(path).st_mtime < since:
            return None, "not run by this make (result older than its start)"
        with open(path) as f:
            return json.load(f), None
    except FileNotFoundError:
        return None, "no result"
    except (OSError, ValueError) as e:
        return None, f"unreadable result ({e.__class__.__name__})"


def _minutes(seconds):
    s = int(round(seconds))
    return f"{s // 60} min {s % 60} s"


def verdict(names, since, widths, now=None):
    """(line, first failure line or None)."""
    fails = []
    parts = []
    no_bench = []
    for folder, label, ok in CHECKS:
        passed = counted = 0
        for n in names:
            r, why = _read(flow.result_path(folder, n), since)
            if r is None:
                fails.append(f"{label} {n}: {why} ({flow.result_path(folder, n)})")
                continue
            if folder == "sim" and r.get("total") == 0 and not r.get("fails"):
                no_bench.append(r.get("note") or "no vectors")
                continue
            counted += 1
            if ok(r):
                passed += 1
            else:
                fails.append(f"{label} {n}: failed ({flow.result_path(folder, n)})")
        text = f"{label} {passed}/{counted}"
        if folder == "sim" and no_bench:
            kinds = {}
            for why in no_bench:
                kinds[why] = kinds.get(why, 0) + 1
            text += (f" ({len(no_bench)} cells without a vector bench here: "
                     + ", ".join(f"{k} {why}" for why, k in sorted(kinds.items())) + ")")
        parts.append(text)
    line = f"make: {len(names)} cells built; " + ", ".join(parts)
    if widths:
        good = 0
        for w in widths:
            bad = []
            for step, ok in MACRO_STEPS:
                path = os.path.join(macro.OUT, f"{macro.NAME(w)}.{step}.json")
                r, why = _read(path, since)
                if r is None or not ok(r):
                    bad.append(step)
                    fails.append(f"macro {macro.NAME(w)} {step}: {why or 'failed'} ({path})")
            good += not bad
        line += (f"; macros {good}/{len(widths)} ({', '.join(macro.NAME(w) for w in widths)}: "
                 f"{', '.join(s for s, _ in MACRO_STEPS)})")
    line += f"; {_minutes((now or time.time()) - since)}"
    return line, (fails[0] if fails else None)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="kompa.signoff.verdict", description=__doc__.split("\n")[0])
    ap.add_argument("--since", required=True, help="the start of the make run (seconds since the epoch)")
    ap.add_argument("--cell", default="", help="the cells of the run (default all)")
    ap.add_argument("--no-macro", action="store_true", help="the run built no macro (make CELL=...)")
    args = ap.parse_args(argv)

    def body():
        try:
            since = float(args.since)
        except ValueError:
            raise KompaError(f"--since {args.since!r}: give the start as seconds since the epoch")
        names = cells.names(args.cell)
        line, first = verdict(names, since, [] if args.no_macro else list(macro.WIDTHS))
        print(line, flush=True)
        if first:
            print(f"make: FAIL {first}", file=sys.stderr, flush=True)
            return 1
        return 0
    return run_main("kompa.signoff.verdict", body)


if __name__ == "__main__":
    sys.exit(main())
