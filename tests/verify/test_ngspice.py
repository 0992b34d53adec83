"""The ngspice driver: the reduced model library (models with a netlist), the pipe-mode session,
one thread per run, and a non-zero exit as one line."""
import os
import re
import subprocess

import pytest

from kompa import tech
from kompa.errors import KompaError
from kompa.verify import ngspice, pdk_file
from tests.verify.modelwork import FACTOR, model_cards, within

# an inverter on the library's two devices, and a deck around it (VDD, a ramp on A, a load)
INV = """.subckt tinv A Y VPWR VGND
X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.18
X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
"""


def deck(models, corner, control):
    section, temp, vdd = tech.corner(corner)
    return "\n".join(["* t", models, INV, f".temp {temp}", ".option method=gear abstol=1e-15",
                      f"Vp vp 0 {vdd}", f"Va a 0 PWL(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0)", "Cy y 0 5f",
                      "X1 a y vp 0 tinv", *control, ".end"]) + "\n"


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_reduced_models_give_the_same_transient(corner):
    """models(section, netlist) cuts the kit's section to the devices the netlist uses: the same
    transient to the last digit as with the whole library, and fewer than a quarter of its model
    cards to parse (counted by tests/verify/modelwork.py, not by kompa's reducer)."""
    section = tech.corner(corner)[0]
    red = ngspice.models(section, INV)
    kit = f'.lib "{pdk_file("libs.tech", "combined", "sky130.lib.spice")}" {section}'   # the kit's own line
    assert red.startswith(".include ")
    ctl = [".control", "set wr_singlescale", "tran 5p 5n", "wrdata out.txt v(y) i(Vp)", "quit", ".endc"]
    out = {}
    for k, m in (("full", kit), ("reduced", red)):
        out[k] = ngspice.run(deck(m, corner, ctl), f"models {k}", ["out.txt"])[1]["out.txt"]
    assert out["full"] == out["reduced"] and len(out["full"].splitlines()) > 500
    cards = {"full": model_cards(pdk_file("libs.tech", "combined", "sky130.lib.spice"), section),
             "reduced": model_cards(red.split('"')[1])}
    assert cards["reduced"] > 0 and within(cards["full"], cards["reduced"]), cards


def test_model_work_gate_and_its_counter(tmp_path):
    """The counter follows a section's .include and .lib lines and counts no other section, no comment
    and no continuation line; the gate is strict: a reduced load of exactly a FACTOR-th fails, one
    a little below passes."""
    (tmp_path / "inc").mkdir()
    cards = "".join(f".model m{k} nmos level=54\n+ vth0=0.4\n* .model comment nmos\n" for k in range(300))
    (tmp_path / "inc" / "a.spice").write_text(cards)
    (tmp_path / "inc" / "b.spice").write_text("".join(f".MODEL b{k} pmos\n" for k in range(101)))
    (tmp_path / "lib.spice").write_text(
        ".lib tt\n.param x=1\n.include inc/a.spice\n.lib lib.spice other\n.endl tt\n"
        ".lib other\n.inc 'inc/b.spice'\n.endl other\n.lib ff\n.model f0 nmos\n.endl ff\n")
    full = model_cards(str(tmp_path / "lib.spice"), "tt")
    assert full == 401 and model_cards(str(tmp_path / "lib.spice"), "ff") == 1
    (tmp_path / "red.spice").write_text("".join(f".model r{k} nmos\n" for k in range(100)))
    red = model_cards(str(tmp_path / "red.spice"))
    assert red == 100 and FACTOR == 4
    assert within(full, red)                  # 4.01x: just inside, passes
    assert not within(400, red)               # 4.00x: just past (the bound is strict), fails
    assert not within(399, red)


def test_reduced_library_holds_what_the_netlist_names():
    """The reduced section defines the subcircuits of every kit device the netlist names (a kit
    resistor too) and of none it does not; a device the kit does not define is named."""
    def defined(netlist):
        text = open(ngspice.models("tt", netlist).split('"')[1]).read()
        return {n.lower() for n in re.findall(r"^\s*\.(?:subckt|model)\s+(\S+)", text, re.M | re.I)}
    inv = defined(INV)
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= inv
    assert "sky130_fd_pr__pfet_01v8" not in inv and "sky130_fd_pr__res_generic_po" not in inv
    assert "sky130_fd_pr__res_generic_po" in defined(INV + "X9 a b sky130_fd_pr__res_generic_po w=1 l=1\n")
    with pytest.raises(KompaError, match="define no sky130_fd_pr__nosuch"):
        ngspice.models("tt", INV + "X9 a b sky130_fd_pr__nosuch w=1 l=1\n")


def test_session_runs_commands_in_order_and_reports_cpu():
    """A session keeps one ngspice process: the second transient sees the first one's alter, an
    error names the run, and close() counts the CPU seconds."""
    usage = []
    ctl = []
    with ngspice.Session(deck(ngspice.models("tt", INV), "tt_025C_1v80", ctl), "session test",
                         usage=usage) as s:
        s.cmd(["set wr_singlescale"])
        _, a = s.cmd(["tran 5p 5n", "wrdata o.txt v(y)", "destroy all"], ["o.txt"])
        _, b = s.cmd(["alter Cy 50f", "tran 5p 5n", "wrdata o.txt v(y)", "destroy all"], ["o.txt"])
        ya = ngspice.read_table(a["o.txt"])
        yb = ngspice.read_table(b["o.txt"])
        # the heavier load: the output is still higher 20 ps into the rising input
        t = 1.045e-9
        va = [r[1] for r in ya if r[0] >= t][0]
        vb = [r[1] for r in yb if r[0] >= t][0]
        assert vb > va
        with pytest.raises(KompaError, match="session test wrote no nothing.txt"):
            s.cmd(["echo hello"], ["nothing.txt"])
    assert len(usage) == 1 and usage[0] > 0


# --- one thread per run: the thread count of the running ngspice, read from /proc ----------------------
# run from the deck after a transient (`shell sh th.sh`): finds its ngspice ancestor and copies its
# /proc status into the run's folder (the script is a file: ngspice would expand $ in a deck line)
TH_SH = """p=$$
while [ "$p" -gt 1 ]; do
  if [ "$(cat /proc/$p/comm)" = ngspice ]; then cat /proc/$p/status > status.txt; exit 0; fi
  p=$(awk '/^PPid:/ {print $2}' /proc/$p/status)
done
"""


def threads_of(status):
    """The thread count in the text of a /proc/<pid>/status."""
    m = re.search(r"^Threads:\s+(\d+)\s*$", status, re.M)
    assert m, status[:200]
    return int(m.group(1))


def _thread_deck(script):
    ctl = [".control", "tran 5p 5n", f"shell sh {script}", "quit", ".endc"]
    return deck(ngspice.models("tt", INV), "tt_025C_1v80", ctl)


def _bare(d, deck, spiceinit=ngspice.SPICEINIT):
    """ngspice outside the driver, in folder d with its own .spiceinit and no seed added; its stdout."""
    d.mkdir()
    (d / "tb.spice").write_text(deck)
    (d / ".spiceinit").write_text(spiceinit)
    p = subprocess.run(["ngspice", "-b", "tb.spice"], cwd=d, capture_output=True, text=True, env=ngspice.env())
    assert p.returncode == 0, p.stdout[-300:]
    return p.stdout


def test_one_thread_per_run(tmp_path, monkeypatch):
    """A batch run and a pipe session each run on one thread after a transient (device evaluation is
    OpenMP-parallel in this ngspice), whatever the caller's OMP_NUM_THREADS and ~/.spiceinit ask."""
    script = tmp_path / "th.sh"
    script.write_text(TH_SH)
    home = tmp_path / "home"
    home.mkdir()
    (home / ".spiceinit").write_text("set num_threads=4\n")
    monkeypatch.setenv("HOME", str(home))
    monkeypatch.setenv("OMP_NUM_THREADS", "4")
    _, data = ngspice.run(_thread_deck(script), "thread count", ["status.txt"])
    assert threads_of(data["status.txt"]) == 1
    with ngspice.Session(deck(ngspice.models("tt", INV), "tt_025C_1v80", []), "thread count session") as s:
        s.cmd(["tran 5p 5n", "destroy all"])
        with open(f"/proc/{s.p.pid}/status") as f:
            status = f.read()
        assert "ngspice" in status.splitlines()[0]
        assert threads_of(status) == 1


def test_thread_count_reading_sees_two(tmp_path):
    """Planted: ngspice started outside the driver with its own .spiceinit asking for 2 threads is
    read as 2 by the same reading, so the check above fails on it."""
    script = tmp_path / "th.sh"
    script.write_text(TH_SH)
    _bare(tmp_path / "planted", _thread_deck(script), "set num_threads=2\n")
    assert threads_of((tmp_path / "planted" / "status.txt").read_text()) == 2


# --- exit codes ----------------------------------------------------------------------------------------
def test_a_failing_run_is_one_line_naming_ngspice_and_the_run(tmp_path):
    """Planted: a deck that includes a missing file makes ngspice exit with 1: a batch run, a session
    on the same deck, and a session that ends with a non-zero code under a command list each fail with
    one line naming ngspice and the run."""
    bad = deck(f'.include "{tmp_path}/nosuch.spice"', "tt_025C_1v80", [".control", "op", "quit", ".endc"])
    for make in (lambda: ngspice.run(bad, "cell inv_missing planted"),
                 lambda: ngspice.Session(bad, "cell inv_missing planted")):
        with pytest.raises(KompaError) as e:
            make()
        msg = str(e.value)
        assert "\n" not in msg and "nosuch.spice" in msg, msg
        assert msg.startswith("ngspice run for cell inv_missing planted exited with code 1"), msg
    with pytest.raises(KompaError, match=r"^ngspice run for cell inv quit exited with code 3"):
        with ngspice.Session(deck(ngspice.models("tt", INV), "tt_025C_1v80", []), "cell inv quit") as s:
            s.cmd(["quit 3"])
    assert s.code == 3 and not os.path.exists(s.tmp)


# --- seeds: every run's random numbers are the stated seed's ------------------------------------------
RANDOM_DECK = """* an agauss draw
.param p = agauss(0, 1, 1)
V1 a 0 {p}
R1 a 0 1k
.control
op
echo "P $&v(a)"
quit
.endc
.end
"""


def _draw(out):
    return float(re.search(r"^P (\S+)", out, re.M).group(1))


def test_runs_draw_the_seeds_numbers(tmp_path):
    """Driver runs (batch and session) of a deck with an agauss parameter all give the value of the
    deck seeded by hand with ngspice.SEED; another seed gives another value (the option is read);
    ngspice outside the driver without a seed draws differently run to run (the planted case)."""
    got = {_draw(ngspice.run(RANDOM_DECK, f"seed {k}")[0]) for k in range(3)}
    with ngspice.Session(RANDOM_DECK.split(".control")[0] + ".end\n", "seed session") as s:
        got.add(_draw(s.cmd(["op", 'echo "P $&v(a)"'])[0]))
    assert len(got) == 1, got
    seeded = RANDOM_DECK.replace("\n", f"\n.option seed={ngspice.SEED}\n", 1)
    assert _draw(_bare(tmp_path / "s1", seeded)) in got
    assert _draw(_bare(tmp_path / "s2", seeded.replace(f"seed={ngspice.SEED}", f"seed={ngspice.SEED + 1}"))) not in got
    bare = {_draw(_bare(tmp_path / f"bare{k}", RANDOM_DECK)) for k in range(3)}
    assert len(bare) > 1, bare


def test_seed_goes_after_the_title():
    assert ngspice.seeded("* t\nR1 a 0 1\n.end\n") == f"* t\n{ngspice.SEED_OPTION}\nR1 a 0 1\n.end\n"
    assert ngspice.seeded("* only a title") == f"* only a title\n{ngspice.SEED_OPTION}\n"


def test_read_table_reads_every_row_blank_lines_between():
    text = " 0.00000000e+00  1.00000000e+00 \n\n 1.00000000e-09  nan \n 2.00000000e-09 -3.5e-01 \n"
    rows = ngspice.read_table(text)
    assert len(rows) == 3 and rows[0] == [0.0, 1.0] and rows[2] == [2e-9, -0.35]


@pytest.mark.parametrize("line, why", [
    ("Warning: singular matrix", "line 2 does not read as numbers: 'Warning: singular matrix'"),
    (" 1.50000000e-09 ", "line 2 holds 1 numbers, the first row 2: '1.50000000e-09'"),
    (" 1.50000000e-09  2.0 3.0", "line 2 holds 3 numbers, the first row 2"),
])
def test_read_table_refuses_a_line_it_cannot_read_naming_the_run(line, why):
    """Planted: a line that is not a row of the table (it was dropped and the rest read as the table)."""
    text = " 0.00000000e+00  1.00000000e+00 \n" + line + "\n 2.00000000e-09  1.0 \n"
    with pytest.raises(KompaError) as e:
        ngspice.read_table(text, "inv_1 tt (bench)")
    assert str(e.value).startswith("ngspice table of inv_1 tt (bench): " + why), str(e.value)
