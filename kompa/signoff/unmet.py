"""One list of unmet figures: targets.toml (figure, target, where it is measured) read against
the committed reports -> reports/unmet.md (`make unmet`); a release is refused while that list has
a row.  `make unmet-check` (CI) writes the list under build/ and fails with one line when the
committed reports/unmet.md is not that list: no check rewrites the committed file.

targets.toml holds [[target]] tables:

    [[target]]
    figure = "{row} area ratio to its sky130_fd_sc_hd twin"   # {row} is filled from rows
    max = 1.3                        # or min = ...: the figure is met when measured <= max (>= min)
    report = "reports/compare_hd.md" # the committed report the figure is read from
    rows = ["xor2_1", "xor2_2"]      # a markdown table: the row whose first cell is this ...
    column = "area ratio"            # ... and the column whose header is this
    # or, instead of column: pattern = 'regex with one group' (the first match is the value; with
    # rows, {row} in it stands for each row)

A figure measured on a commit (the speed figures of reports/bench_ci.md) also names the columns of
its run and what it measures:

    commit_column = "commit"         # the commit the row's run measured
    result_column = "result"         # "N passed", or "failed (...)"
    measures = ["kompa", "tests", "Makefile", ".ci"]   # paths whose last change the run must include

Such a figure is unmet, with the reason as its measured text, when its run failed ("72.2, a3c6660,
failed run") or when its commit is older than the last commit that changed a path of `measures`
("47.7, 3f1d26b, not measured since 10ebf4c"): never met by an older passing number.  The history
comes from git; where git cannot answer, the figure is not read (KompaError, one line).
"""
import datetime
import os
import re
import subprocess
import tomllib

from kompa.draw.layout import write_atomic
from kompa.errors import KompaError
from kompa.verify import first_difference

TARGETS = "targets.toml"
UNMET = os.path.join("reports", "unmet.md")
BUILD_UNMET = os.path.join("build", "unmet.md")      # the list made by a check or a refused release
CHANGELOG = "CHANGELOG.md"


def load(path=TARGETS):
    try:
        data = tomllib.load(open(path, "rb"))
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise KompaError(f"{path}: {e}")
    out = []
    for k, t in enumerate(data.get("target", []), 1):
        where = f"{path} target {k} ({t.get('figure', '?')})"
        if not t.get("figure") or not t.get("report"):
            raise KompaError(f"{where}: needs figure and report")
        if ("max" in t) == ("min" in t):
            raise KompaError(f"{where}: give exactly one of max, min")
        if ("pattern" in t) == ("column" in t):
            raise KompaError(f"{where}: give either pattern or rows + column")
        run_keys = ("commit_column", "result_column", "measures")
        if any(k in t for k in run_keys) and not (all(k in t for k in run_keys) and "column" in t):
            raise KompaError(f"{where}: a figure measured on a commit needs rows + column and all of {', '.join(run_keys)}")
        for row in t.get("rows", [None]):
            fig = t["figure"].replace("{row}", row) if row else t["figure"]
            one = {**t, "figure": fig, "row": row}
            if row and "pattern" in t:                    # a pattern per row: {row} is the row, escaped
                one["pattern"] = t["pattern"].replace("{row}", re.escape(row))
            out.append(one)
    return out


def table_value(text, row, column):
    """The cell of a markdown table: the row whose first cell is row, the column headed column."""
    header = None
    for line in text.splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if set(line.replace("|", "").strip()) <= set("-: "):
            continue
        if cells[0] == row and column in header:
            return cells[header.index(column)]
    return None


def _git(*args):
    p = subprocess.run(["git", *args], capture_output=True, text=True)
    return p.returncode, p.stdout.strip(), p.stderr.strip()


def last_change(paths):
    """The short hash of the last commit that changed any of paths (git log), or KompaError."""
    rc, out, err = _git("log", "-1", "--format=%h", "--", *paths)
    if rc or not out:
        raise KompaError(f"git log -- {' '.join(paths)}: no commit found (exit {rc}: {err[-120:]}); "
                         "the speed figures are read against the project's history")
    return out


def provenance(t, text, raw):
    """None when the row's run passed and its commit includes the last change to t['measures'];
    else the measured text that says why not (failed run, not measured since <commit>)."""
    commit = table_value(text, t["row"], t["commit_column"])
    result = table_value(text, t["row"], t["result_column"])
    if not commit or not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        return f"{raw}, no commit named"
    if not result or not re.match(r"\d+ passed$", result):
        return f"{raw}, {commit}, failed run"
    if not re.search(r"\d", raw):
        return f"{raw}, {commit}, no value"
    last = last_change(t["measures"])
    rc, _, err = _git("merge-base", "--is-ancestor", last, commit)
    if rc == 1:
        return f"{raw}, {commit}, not measured since {last}"
    if rc:
        raise KompaError(f"git merge-base --is-ancestor {last} {commit}: exit {rc} ({err[-120:]})")
    return None


def measured(t):
    """(value or None, text as read)."""
    if not os.path.exists(t["report"]):
        return None, "report missing"
    text = open(t["report"]).read()
    if "pattern" in t:
        m = re.search(t["pattern"], text, re.M)
        raw = m.group(1) if m else None
    else:
        raw = table_value(text, t["row"], t["column"])
    if raw is None:
        return None, "not in the report"
    if "commit_column" in t:
        why = provenance(t, text, raw)
        if why:
            return None, why
    m = re.search(r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?", raw)
    return (float(m.group(0)) if m else None), raw


def unmet(targets):
    """[(figure, target text, measured text, report)] for every figure not met (or not found)."""
    rows = []
    for t in targets:
        v, raw = measured(t)
        goal = f"<= {t['max']}" if "max" in t else f">= {t['min']}"
        ok = v is not None and (v <= t["max"] if "max" in t else v >= t["min"])
        if not ok:
            rows.append((t["figure"], goal, raw, t["report"]))
    return rows


def write(targets_path=TARGETS, out=UNMET):
    targets = load(targets_path)
    rows = unmet(targets)
    L = ["# Unmet figures", "",
         f"Made by `make unmet` from {targets_path} ({len(targets)} figures) and the committed reports; "
         "one row per figure not met. `make release` refuses while this list has a row.", ""]
    if rows:
        L += ["| figure | target | measured | report |", "|---|---|---|---|"]
        L += [f"| {f} | {g} | {m} | {r} |" for f, g, m, r in rows]
    else:
        L.append("Every figure is met.")
    write_atomic(out, "\n".join(L) + "\n")
    return targets, rows


def compare(committed=UNMET, fresh=BUILD_UNMET):
    """Nothing when the committed list is the one just made (fresh); else KompaError, one line
    naming the first line that differs."""
    new = open(fresh).read()
    if not os.path.exists(committed):
        raise KompaError(f"{committed} is missing: `make unmet` writes it ({fresh} has {len(new.splitlines())} lines)")
    diff = first_difference(open(committed).read(), new)
    if diff is None:
        return
    k, a, b = diff
    raise KompaError(f"{committed} is stale: the list made now ({fresh}) differs at line {k}: "
                     f"{a[:60]!r} vs {b[:60]!r} (run `make unmet` and commit it)")


def release(version, targets_path=TARGETS):
    """Write the CHANGELOG.md section of version and reports/unmet.md; refuses (KompaError, one line)
    while a figure is unmet, writing the list under build/ only (no committed file changes)."""
    if not re.fullmatch(r"\d+\.\d+(?:\.\d+)?", version or ""):
        raise KompaError(f"give the version as x.y: make release VERSION=x.y (got {version!r})")
    _, rows = write(targets_path, BUILD_UNMET)
    if rows:
        raise KompaError(f"release {version} refused: {len(rows)} figure(s) not met, listed in {BUILD_UNMET}")
    old = open(CHANGELOG).read() if os.path.exists(CHANGELOG) else "# Changelog\n"
    if re.search(rf"^## {re.escape(version)} ", old, re.M):
        raise KompaError(f"release {version} refused: {CHANGELOG} already has it")
    write(targets_path)
    log = subprocess.run(["git", "log", "--format=- %s", "-n", "50"], capture_output=True, text=True).stdout
    head, _, rest = old.partition("\n")
    section = f"## {version} ({datetime.date.today().isoformat()})\n\nEvery figure of {targets_path} met.\n\n{log}"
    write_atomic(CHANGELOG, f"{head}\n\n{section}\n{rest.lstrip()}")
    return CHANGELOG
