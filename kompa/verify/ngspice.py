"""ngspice driver: runs decks in batch mode (in parallel when asked) and reads wrdata tables.

Every run, whatever the caller: one thread.  ngspice-45 here links libgomp and evaluates devices on
`num_threads` threads (2 unless set; OMP_NUM_THREADS alone does not change it): each run's folder
gets a .spiceinit with `set num_threads=1` (ngspice reads ./.spiceinit before ~/.spiceinit) and its
environment OMP_NUM_THREADS=1 and OMP_WAIT_POLICY=passive (spinning idle threads starve each other
when several runs share few cores: two runs on two cores took 18x longer).

No clock: a run is bounded by counts ngspice understands, never by seconds.  A transient ends at
tstop or aborts ("timestep too small") when its step falls below delmin (1e-11 of the largest
step): at most tstop / delmin time points, each of at most itl4 Newton iterations (10) before the
step is cut by 8; an operating point takes at most itl1 iterations (100) plus the gminsteps and
srcsteps stepping counts; the decks' own loops are `repeat N` (the constraint searches of
kompa/char/characterize.py included).  usage= collects CPU seconds: a
benchmark figure for reports, no verdict.

Seeds: every deck gets `.option seed=1` after its title line (ngspice otherwise seeds its random
numbers per process: the kit's agauss terms differ run to run).

Exit codes: a non-zero exit of ngspice (a batch run, or a pipe session at close) is one KompaError
line naming ngspice, the run's `what` (which names the cell) and the code.
"""
import atexit
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
from concurrent.futures import ThreadPoolExecutor

from kompa.verify import cpu_count, first_error, need_tool, pdk_file
from kompa.errors import KompaError

# the .spiceinit of every run's folder (ngspice's default is 2 threads)
SPICEINIT = "set num_threads=1\n"

# every run's random numbers (the kit's agauss / MC terms; ngspice seeds by process otherwise): a fixed
# seed, written as the deck's second line (the first line of a SPICE deck is its title)
SEED = 1
SEED_OPTION = f".option seed={SEED}"

# leakage operating points: ngspice's default gmin (1e-12 S) puts about 1.8 pA across every junction
LEAK_GMIN = 1e-15


_SECTIONS = {}
_SECTIONS_LOCK = threading.Lock()


def models(section="tt", netlist=None):
    """The deck lines that load the kit's models of one section of libs.tech/combined/sky130.lib.spice.
    netlist: the text of the circuit; then only the devices it names (sky130_fd_pr__*) are loaded
    (reduced_models): the same .param statements and the same model text of those devices, so the
    same results to the last digit, at a hundredth of the load time (6 CPU s per run for a .lib line).
    Without a netlist: what `.lib "<sky130.lib.spice>" <section>` reads, with the section's lines
    written into the deck (_section_lines: ngspice reads through every section of the file for one
    .lib line; 0.2-0.9 s for the section alone, the same waveforms bit for bit,
    tests/verify/test_ngspice_models.py)."""
    if netlist is None:
        lib = pdk_file("libs.tech", "combined", "sky130.lib.spice")
        with _SECTIONS_LOCK:
            if (lib, section) not in _SECTIONS:
                _SECTIONS[(lib, section)] = _section_lines(lib, section)
        return _SECTIONS[(lib, section)]
    return f'.include "{reduced_models(section, devices_of(netlist))}"'


def _section_lines(lib, section):
    """The section's own lines (_lib_section): its .param lines and its .include lines with the paths
    made absolute, under a comment naming the file and section; a section holding anything else (or
    a file not found) stays a plain .lib line."""
    plain = f'.lib "{lib}" {section}'
    try:
        stmts = _lib_section(lib, section)
    except (OSError, KompaError):
        return plain
    body = []
    for lines, _ in stmts:
        t = lines[0].strip()
        low = t.lower().split()
        if len(lines) == 1 and low[0] == ".param":
            body.append(t)
        elif len(lines) == 1 and low[0] == ".include" and len(t.split(None, 1)) == 2:
            path = t.split(None, 1)[1].strip().strip('"').strip("'")
            body.append(f'.include "{os.path.normpath(os.path.join(os.path.dirname(lib), path))}"')
        else:
            return plain
    return "\n".join([f'* {plain}: the section\'s lines (read alone: ngspice reads every section for a .lib line)']
                     + body)


def devices_of(text):
    """The kit device names (sky130_fd_pr__*) a netlist names outside its comment lines, sorted."""
    body = "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("*"))
    return sorted(set(re.findall(r"\bsky130_fd_pr__\w+", body)))


def _statements(path):
    """[(text, file)]: one statement per element; '+' continuation lines stay with theirs as written
    (inline comments included); whole-line comments and blank lines dropped."""
    out = []
    with open(path, errors="replace") as f:
        for raw in f.read().splitlines():
            s = raw.strip()
            if not s or s.startswith("*"):
                continue
            if raw.startswith("+") and out:
                out[-1][0].append(raw)
            else:
                out.append(([raw], path))
    return out


def _lib_section(path, name):
    body, on = [], False
    for lines, p in _statements(path):
        t = lines[0].split()
        k = t[0].lower()
        if k == ".lib" and len(t) == 2:
            on = t[1].lower() == name.lower()
        elif k == ".endl":
            if on:
                return body
        elif on:
            body.append((lines, p))
    if not body:
        raise KompaError(f"{path} has no .lib section '{name}'")
    return body


def _flatten(stmts):
    out = []
    for lines, p in stmts:
        t = lines[0].split()
        k = t[0].lower()
        if (k in (".include", ".inc") and len(t) >= 2) or (k == ".lib" and len(t) >= 3):
            f = os.path.normpath(os.path.join(os.path.dirname(p), t[1].strip("\"'")))
            out += _flatten(_lib_section(f, t[2]) if k == ".lib" else _statements(f))
        else:
            out.append((lines, p))
    return out


_REDUCED = {}
_REDUCED_LOCK = threading.Lock()


def reduced_models(section, devices):
    """Path of a model file holding, in the kit's order, every statement of the section (its
    includes followed) except the .subckt and .model definitions no device in `devices` needs
    (the kept ones' bodies are searched for the names they use, transitively).  Written once per
    process into a temporary folder (removed at exit); a device the kit does not define fails."""
    key = (section, tuple(devices))
    with _REDUCED_LOCK:
        if key in _REDUCED:
            return _REDUCED[key]
        stmts = _flatten(_lib_section(pdk_file("libs.tech", "combined", "sky130.lib.spice"), section))
        # top-level blocks: [kind, name, lines]
        blocks, cur = [], None
        for lines, _ in stmts:
            t = lines[0].split()
            k = t[0].lower()
            if cur is not None:
                cur[2] += lines
                if k == ".ends":
                    cur = None
                continue
            if k == ".subckt":
                cur = ["subckt", t[1].lower(), list(lines)]
                blocks.append(cur)
            elif k == ".model":
                blocks.append(["model", t[1].lower(), list(lines)])
            else:
                blocks.append(["other", "", list(lines)])
        defined = {}
        for b in blocks:
            if b[0] != "other":
                defined.setdefault(b[1], []).append(b)
        need, todo = set(), [d.lower() for d in devices]
        while todo:
            n = todo.pop()
            if n in need:
                continue
            if n not in defined:
                raise KompaError(f"the kit's models ({section}) define no {n}")
            need.add(n)
            for b in defined[n]:
                words = set(re.findall(r"[\w.]+", " ".join(b[2][1:]).lower()))
                todo += [w for w in words & defined.keys() if w not in need]
        text = "\n".join(line for b in blocks if b[0] == "other" or b[1] in need for line in b[2]) + "\n"
        folder = _REDUCED.get("dir")
        if folder is None:
            folder = tempfile.mkdtemp(prefix="kompa_models_")
            atexit.register(shutil.rmtree, folder, True)
            _REDUCED["dir"] = folder
        path = os.path.join(folder, f"{section}_{hashlib.sha256(repr(key).encode()).hexdigest()[:12]}.spice")
        with open(path, "w") as f:
            f.write(text)
        _REDUCED[key] = path
        return path


def env():
    """The environment of an ngspice run: one OpenMP thread, waiting passively (module docstring)."""
    e = dict(os.environ)
    e["OMP_NUM_THREADS"] = "1"
    e["OMP_WAIT_POLICY"] = "passive"
    return e


def seeded(deck):
    """The deck with SEED_OPTION after its title line (the kit's models draw agauss numbers: in the
    three committed corners they are multiplied by MC_MM_SWITCH = 0, still every draw is seeded)."""
    title, nl, rest = deck.partition("\n")
    return f"{title}\n{SEED_OPTION}\n{rest}" if nl else f"{title}\n{SEED_OPTION}\n"


def _folder(deck):
    """A new run folder holding the deck (tb.spice, seeded) and the one-thread .spiceinit."""
    tmp = tempfile.mkdtemp(prefix="kompa_spice_")
    with open(os.path.join(tmp, "tb.spice"), "w") as f:
        f.write(seeded(deck))
    with open(os.path.join(tmp, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    return tmp


def _exit_error(code, what, out):
    """The one line of a non-zero exit: ngspice, the run, the code and ngspice's first error line."""
    return KompaError(f"ngspice run for {what} exited with code {code}: {first_error(out)}")


def _read_files(folder, files, out, what):
    """{name: text} of the files a run wrote in its folder; one that is missing fails with one line
    naming the run and ngspice's error lines (out: the run's output)."""
    data = {}
    for name in files or ():
        fp = os.path.join(folder, name)
        if not os.path.exists(fp):
            tail = "; ".join(l.strip() for l in out.splitlines() if "rror" in l)[-400:]
            raise KompaError(f"ngspice run for {what} wrote no {name}: " + (tail or " ".join(out[-300:].split())))
        with open(fp) as f:
            data[name] = f.read()
    return data


def _run_counted(cmd, cwd, what):
    """(stdout + stderr, CPU seconds of the child) of one command; a non-zero exit fails (_exit_error)."""
    p = subprocess.Popen(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True, env=env())
    # stdout and stderr read apart: ngspice's notes on stderr would otherwise land inside echo lines
    chunks = {}
    readers = [threading.Thread(target=lambda k=k, f=f: chunks.__setitem__(k, f.read()), daemon=True)
               for k, f in (("out", p.stdout), ("err", p.stderr))]
    for r in readers:
        r.start()
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    for r in readers:
        r.join()
    out = chunks.get("out", "") + chunks.get("err", "")
    if p.returncode != 0:
        raise _exit_error(p.returncode, what, out)
    return out, ru.ru_utime + ru.ru_stime


def run(deck, what, files=None, usage=None):
    """Run one deck (one thread, module docstring); returns (stdout, {name: text}) for files the deck
    writes into its cwd.  usage: a list; the run's CPU seconds (user + system) are appended to it."""
    need_tool("ngspice")
    tmp = _folder(deck)
    try:
        out, cpu = _run_counted(["ngspice", "-b", "tb.spice"], tmp, what)
        if usage is not None:
            usage.append(cpu)
        data = _read_files(tmp, files, out, what)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return out, data


def run_many(jobs, n_jobs=None, progress=None):
    """jobs: list of (deck, what, files).  Runs them on n_jobs cores, keeps the order."""
    n_jobs = n_jobs or cpu_count()
    results = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=n_jobs) as ex:
        futs = {ex.submit(run, d, w, f): k for k, (d, w, f) in enumerate(jobs)}
        done = 0
        for fut in futs:
            k = futs[fut]
            results[k] = fut.result()
            done += 1
            if progress:
                progress(done, len(jobs), jobs[k][1])
    return results


def read_table(text, what="a wrdata table"):
    """wrdata table -> list of rows of floats (x y x y ... columns; one x column under
    wr_singlescale).  wrdata writes numbers only, the same count on every line, and blank lines
    between the blocks of a nested sweep (skipped here).  A line that does not read as numbers, or
    holds another count of them than the first line (a line cut short), fails with one line naming
    `what` (the run or file), the line's number and its text: a table is never read in part."""
    rows = []
    for k, line in enumerate(text.splitlines(), 1):
        parts = line.split()
        if not parts:
            continue
        try:
            row = [float(v) for v in parts]
        except ValueError:
            row = None
        if row is None or (rows and len(row) != len(rows[0])):
            why = "does not read as numbers" if row is None else f"holds {len(row)} numbers, the first row {len(rows[0])}"
            raise KompaError(f"ngspice table of {what}: line {k} {why}: '{line.strip()[:80]}'")
        rows.append(row)
    return rows


def subckt_ports(spice_text, cell):
    lines = spice_text.splitlines()
    for k, line in enumerate(lines):
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt" and t[1] == cell:
            ports = t[2:]
            for more in lines[k + 1:]:          # '+' continuation lines (wide cells)
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return ports
    raise KompaError(f"no .subckt {cell} in the extracted netlist")


class Session:
    """One ngspice process in pipe mode (`ngspice -p`) on one deck: the models are parsed once, then
    any number of command lists (alter, tran, wrdata ...) run in it, each waiting for its end, so a
    caller can choose the next transient from the last one's result (a bisection).  One thread, no
    clock (module docstring).  Use as a context manager; cpu (user + system seconds of the process)
    is known after close() and appended to usage; a non-zero exit fails at close (or when the
    process ends under a command list) with one line naming ngspice and `what`."""

    def __init__(self, deck, what, usage=None):
        import collections
        import queue
        need_tool("ngspice")
        self.what, self.usage, self.cpu, self.code, self._n = what, usage, None, None, 0
        self.tmp = _folder(deck)
        self.p = subprocess.Popen(["ngspice", "-p", "tb.spice"], cwd=self.tmp, stdin=subprocess.PIPE,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env())
        self.q = queue.Queue()
        self.out = collections.deque(maxlen=2000)   # the last output lines (an exit message quotes them)

        def read():
            for line in self.p.stdout:
                self.q.put(line)
            self.q.put(None)
        threading.Thread(target=read, daemon=True).start()
        try:
            self.cmd([])                       # the deck is loaded (or its errors are in the output)
        except KompaError:
            self.close(check=False)
            raise

    def cmd(self, lines, files=()):
        """Run command lines; returns (output, {name: text}) for files they write in the run's folder."""
        self._n += 1
        mark = f"kompa_done_{self._n}"
        for name in files:
            fp = os.path.join(self.tmp, name)
            if os.path.exists(fp):
                os.remove(fp)
        try:
            self.p.stdin.write("".join(x + "\n" for x in lines) + f"echo {mark}\n")
            self.p.stdin.flush()
        except (BrokenPipeError, ValueError):
            pass                               # the process has ended: its output and code say why
        out = []
        while True:
            line = self.q.get()
            if line is None:                   # the process ended under this command list
                self.q.put(None)
                text = "".join(list(self.out) + out)
                self.close(check=False)
                if self.code:
                    raise _exit_error(self.code, self.what, text)
                raise KompaError(f"ngspice session for {self.what} ended unexpectedly: "
                                 + " ".join(text[-300:].split()))
            if line.strip() == mark:
                break
            out.append(line)
        self.out.extend(out)
        out = "".join(out)
        return out, _read_files(self.tmp, files, out, self.what)

    def close(self, check=True):
        """Quit ngspice and wait for it (ngspice exits on `quit`); check: a non-zero exit fails."""
        if self.cpu is None:
            try:
                self.p.stdin.write("quit\n")
                self.p.stdin.close()
            except (BrokenPipeError, OSError, ValueError):
                pass
            _, status, ru = os.wait4(self.p.pid, 0)
            self.p.returncode = self.code = os.waitstatus_to_exitcode(status)
            self.cpu = ru.ru_utime + ru.ru_stime
            if self.usage is not None:
                self.usage.append(self.cpu)
            shutil.rmtree(self.tmp, ignore_errors=True)
            while (line := self.q.get()) is not None:     # the rest of the output, to its end
                self.out.append(line)
            self.q.put(None)
        if check and self.code:
            raise _exit_error(self.code, self.what, "".join(self.out))

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close(check=exc[0] is None)       # an error under way is the one reported
        return False
