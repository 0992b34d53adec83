"""Thin drivers for the verification tools: magic, netgen, ngspice, klayout; run_tool runs any
tool of the flow (Yosys, OpenROAD, OpenSTA, Icarus, ...) to its end and names it when it fails.

No driver has a wall-clock limit: no verdict depends on elapsed time.  What bounds a tool's work is
a count in its script (vectors, router iterations, cells), which each driver's docstring names."""
import os
import re
import shutil
import subprocess

from kompa.errors import KompaError


def need_tool(name):
    path = shutil.which(name)
    if not path:
        raise KompaError(f"required tool '{name}' not found on PATH")
    return path


DEFAULT_PDK = "sky130A"


def pdk():
    """The kit's name: $PDK, default sky130A.  The one place the name is read; the kit is the
    folder $PDK_ROOT/$PDK (check it with pdk_root())."""
    return os.environ.get("PDK") or DEFAULT_PDK


def pdk_root():
    """$PDK_ROOT, once it holds the kit $PDK; otherwise one line naming the kit (KompaError)."""
    name = pdk()
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KompaError(f"PDK={name}: PDK_ROOT is not set (it must point at the folder holding {name})")
    if not os.path.isdir(os.path.join(root, name)):
        raise KompaError(f"PDK={name}: {root} holds no {name} (PDK_ROOT)")
    return root


def pdk_file(*parts):
    """A file of the kit: $PDK_ROOT/$PDK/parts...; a part may hold {pdk} for the kit's name
    (e.g. "{pdk}.magicrc")."""
    return os.path.join(pdk_root(), pdk(), *(p.replace("{pdk}", pdk()) for p in parts))


def run_main(prog, body):
    """A command line's body under kompa.errors.run_main (a KompaError is one line, exit 2), the kit
    checked first: every entry point of kompa ends with one line naming $PDK when $PDK_ROOT does not
    hold it (tests/test_nokit.py), before it reads or writes anything."""
    from kompa.errors import run_main as one_line

    def checked():
        pdk_root()
        return body()
    return one_line(prog, checked)


def cpu_count():
    """The cores this process may run on (its CPU affinity, e.g. under taskset), not os.cpu_count()."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def run_jobs(jobs, label=None, n_jobs=None):
    """Every job of {key: function} on the cores of the CPU affinity (threads: each job waits on its
    own tool processes); {key: result, or the exception the job raised, for its caller to report}.
    With a label, progress lines "[i/N] label key" as the results come in, in the jobs' order."""
    from concurrent.futures import ThreadPoolExecutor
    out = {}
    with ThreadPoolExecutor(max_workers=n_jobs or cpu_count()) as ex:
        futs = {k: ex.submit(fn) for k, fn in jobs.items()}
        for i, (k, f) in enumerate(futs.items(), 1):
            try:
                out[k] = f.result()
            except Exception as e:          # noqa: BLE001 - the caller names the key that failed
                out[k] = e
            if label:
                print(f"[{i}/{len(futs)}] {label} {' '.join(map(str, k if isinstance(k, tuple) else (k,)))}",
                      flush=True)
    return out


def batches(names, batch, check):
    """{(check + " batch", p): job}, names split into one part per core: batch(part_names, p)
    returns {name: result} for its part (one tool run for many cells)."""
    parts = max(1, min(cpu_count(), len(names)))
    return {(f"{check} batch", p): (lambda p=p: batch(names[p::parts], p)) for p in range(parts)}


def unbatch(out, names, check):
    """Replace the (check + " batch", p) results of batches() in out by one (check, name) result per
    name (a part's exception goes to each of its names); returns out."""
    parts = max(1, min(cpu_count(), len(names)))
    for p in range(parts):
        r = out.pop((f"{check} batch", p))
        for n in names[p::parts]:
            out[(check, n)] = r if isinstance(r, Exception) else r[n]
    return out


# a line of a tool's output that says what went wrong
ERROR_LINE = re.compile(r"(?i)\b(error|fatal|exception|no such file|cannot|can't|unable to|not found)\b")
TAGGED_NOTE = re.compile(r"\[(WARNING|INFO) ")


def first_error(text, marker=None):
    """The first line of a tool's output that names an error, else its last line: one line.
    marker: the text after the first line that starts with it comes first (a script's own
    error line).  A tool that tags its lines (OpenROAD, OpenSTA: '[ERROR GRT-0232] ...') is named
    by its first [ERROR ...] line; its [WARNING ...] / [INFO ...] lines name no error even where
    their words match (RSZ-0062 "Unable to repair all setup violations")."""
    lines = [l.strip() for l in text.splitlines() if l.strip()]
    line = next((l[len(marker):].strip() for l in lines if marker and l.startswith(marker)), None) or \
        next((l for l in lines if l.startswith("[ERROR")), None) or \
        next((l for l in lines if ERROR_LINE.search(l) and not TAGGED_NOTE.match(l)),
             lines[-1] if lines else "no output")
    return line[:300]


def first_difference(old, new):
    """None when the two texts are equal; else (line number from 1, old line, new line) of the first
    line that differs, '<end>' standing for a text that ended before it."""
    if old == new:
        return None
    a, b = old.splitlines(), new.splitlines()
    k = next((i for i, (x, y) in enumerate(zip(a, b)) if x != y), min(len(a), len(b)))
    return k + 1, (a[k] if k < len(a) else "<end>"), (b[k] if k < len(b) else "<end>")


def tool_failure(tool, code, on, text, marker=None):
    """The one-line error of a tool run that failed: '<tool> failed (exit N) on <on>: <line>'."""
    return KompaError(f"{tool} failed (exit {code}) on {on}: {first_error(text, marker)}")


def run_tool(cmd, cwd, on, env=None, tool=None, marker=None, log=None):
    """Run one tool to its end; returns the finished process (stdout, stderr as text).

    stdin is empty (a tool that stops in its prompt ends instead of waiting).  No wall-clock limit:
    the caller's script bounds the work by counts.  A non-zero exit is one KompaError line naming
    the tool and what it ran on (on: the cell or design), with the tool's first error line.

    Args:
        cmd: the command line; tool: its name in the error (default: the program's name).
        env: variables added to this process's environment.
        marker: the start of the script's own error line (first_error).
        log: a file that gets the output (stdout, then stderr), failed or not."""
    tool = tool or os.path.basename(cmd[0])
    p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                       env=None if env is None else {**os.environ, **env})
    if log:
        with open(log, "w") as f:
            f.write(p.stdout + p.stderr)
    if p.returncode != 0:
        raise tool_failure(tool, p.returncode, on, p.stdout + p.stderr, marker)
    return p


# a Tcl tool's script (Magic, netgen) sourced inside a catch: a Tcl error ends the tool with exit 1 and
# one error line (both exit 0 after a script error in batch mode otherwise); the end line shows the
# script ran to its end.  A .format template.
TCL_WRAP = """if {{[catch {{source {body}}} kompa_err]}} {{
  puts "KOMPA_TCL_ERROR: $kompa_err"
  exit 1
}}
puts "KOMPA_TCL_END"
"""


def run_tcl(argv, script, cwd, on, name, prelude="", tail="", marker=True):
    """Run a Tcl script of a tool in batch: the script as <name>_body.tcl in cwd, sourced by
    <name>.tcl (prelude, the catch of TCL_WRAP, tail), which `argv + [<name>.tcl]` runs; returns the
    tool's output.  A Tcl error, a non-zero exit or a run without the end line is one KompaError line
    "<tool> failed (exit N) on <on>: <error>" (marker: the caught Tcl error is the reason; else the
    tool's first error line)."""
    body = os.path.join(os.path.abspath(cwd), f"{name}_body.tcl")
    with open(body, "w") as f:
        f.write(script)
    with open(os.path.join(cwd, f"{name}.tcl"), "w") as f:
        f.write(prelude + TCL_WRAP.format(body="{" + body + "}") + tail)
    tool = os.path.basename(argv[0])
    mark = "KOMPA_TCL_ERROR:" if marker else None
    p = run_tool(argv + [f"{name}.tcl"], cwd, on, marker=mark)
    out = p.stdout + p.stderr
    if not re.search(r"^KOMPA_TCL_END$", out, re.M):
        raise tool_failure(tool, p.returncode, on, out, mark)
    return out


def run_for_file(cmd, cwd, result, on, keep=None):
    """Run a tool that writes the file result; returns its text (copied to keep when given).
    A non-zero exit, or no result written, fails with one line naming the tool and on (the cell
    or design)."""
    p = run_tool(cmd, cwd, on)
    if not os.path.exists(result):
        raise KompaError(f"{os.path.basename(cmd[0])} wrote no result on {on}: "
                         f"{first_error(p.stdout + p.stderr)}")
    text = open(result).read()
    if keep:
        os.makedirs(os.path.dirname(os.path.abspath(keep)), exist_ok=True)
        with open(keep, "w") as f:
            f.write(text)
    return text
