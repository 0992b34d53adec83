"""Sign-off (make signoff): the kit's KLayout deck on every cell between taps and on the abutment
array (Magic too), LEF against layout, no cell equal to a kit cell, the extracted cells against
the Verilog model at tt and ss, the dynamic cells' own benches at ss (tt: tests/bench/test_dynamic.py),
ties / decap / tap, OpenSTA reading every Liberty corner.  Every Liberty entry of every cell against
the check's own decks: tests/signoff/test_libcheck.py (make libcheck; it replaced the one arc per cell
that this module re-simulated).

Magic DRC and LVS of every cell, the pair abutment and the views re-made are in
tests/check/test_foundation.py and tests/views/test_views.py (make signoff runs those too).
The heavy parts run once per module on the cores of the CPU affinity and the tests read them."""
import pytest

from kompa import cells, tech
from kompa.check import flow
from kompa.signoff import layout as L
from kompa.signoff import sim as S
from kompa.verify import batches, cpu_count, run_jobs, unbatch

ALL = cells.names()
CORNERS = S.CORNERS
LOGIC = S.logic_cells()
TIES = [n for n in ALL if cells.get(n).kind == "tie"]
DECAPS = [n for n in ALL if cells.get(n).kind == "decap"]
DYNAMIC = [n for n in ALL if cells.get(n).kind == "clocked" and n != "ckdly_1"]
CP = [n for n in DYNAMIC if cells.get(n).clock_delayed]
SS = "ss_100C_1v60"
WELLS = [n for n in ALL if cells.get(n).devices()]      # a cell with devices has bodies to tie


@pytest.fixture(scope="module")
def res():
    from kompa.bench import dynamic as B
    B.set_jobs(cpu_count())
    flow.build_layouts(ALL, cpu_count())
    for n in ALL:                                     # the cells' GDS once, before the threads
        flow.cell_gds(n)
    # the KLayout deck: every cell between taps, in one run per core (kompa/signoff/layout.py
    # klayout_batch: the deck's start-up once per run, each error given back to its cell)
    jobs = batches(ALL, lambda names, p: L.klayout_cells(names, f"kompa_klbatch{p}"), "klayout")
    jobs[("array", "magic")] = L.array_magic
    jobs[("array", "klayout")] = L.array_klayout
    # the vector benches longest first (their length: the number of steps, doubled for a tristate
    # cell), so that no long one starts last and runs alone on one core
    from kompa.bench import cellsim
    cost = {n: len(cellsim.vector_steps(cells.get(n).inputs)) * (2 if cellsim.tristate_outputs(cells.get(n)) else 1)
            * max(1, len(cells.get(n).devices())) for n in LOGIC}
    for n in sorted(LOGIC, key=lambda n: -cost[n]):
        for c in CORNERS:
            jobs[("vectors", n, c)] = lambda n=n, c=c: S.vectors_one(n, c)
    for n in TIES:
        for c in CORNERS:
            jobs[("tie", n, c)] = lambda n=n, c=c: S.tie_dc(n, c)
    for n in DECAPS:
        for c in CORNERS:
            jobs[("decap", n, c)] = lambda n=n, c=c: S.decap_cap(n, c)
    for n in WELLS:
        jobs[("wells", n)] = lambda n=n: S.tap_wells(n)
    for n in DYNAMIC:
        jobs[("function", n, SS)] = lambda n=n: B.function_one(n, SS, quick=True)
        if n in B.CP_CELLS + B.DOMINO_CELLS:
            jobs[("glitch", n, SS)] = lambda n=n: B.glitch_one(n, SS)
    jobs[("xor",)] = L.xor_kit
    return unbatch(run_jobs(jobs, "signoff"), ALL, "klayout")


def _get(res, key):
    r = res[key]
    if isinstance(r, Exception):
        pytest.fail(f"{' '.join(map(str, key))}: {r}")
    return r


@pytest.mark.parametrize("name", ALL)
def test_klayout_deck_between_taps(res, name):
    errs = _get(res, ("klayout", name))
    assert errs == [], f"{name}: KLayout sky130A_mr.drc {len(errs)} errors, first {errs[:3]}"


def test_abutment_array_magic(res):
    errs, rows = _get(res, ("array", "magic"))
    print(f"array: {rows} rows, every cell R0 and MY, alternate rows flipped: Magic {len(errs)} errors")
    assert rows >= 2 and errs == [], errs[:5]


def test_abutment_array_klayout(res):
    errs, rows = _get(res, ("array", "klayout"))
    assert errs == [], errs[:5]


def test_array_has_every_cell_both_ways():
    top, rows = L.array_layout()
    placed = [(c.name, my) for c, x, y, mx, my in top.refs]
    for n in ALL:
        full = cells.get(n).full
        assert (full, False) in placed and (n == "tap" or (full, True) in placed), n
    flips = {mx for c, x, y, mx, my in top.refs}
    assert flips == {False, True}


def test_array_checks_write_files_of_their_own(job_writes, monkeypatch, tmp_path):
    """The array's Magic and KLayout checks run as parallel jobs (res above): each writes the array
    into its own run folder, the same bytes; no file is written by both jobs."""
    import os
    from kompa.verify import klayout, magic
    monkeypatch.setattr(L, "BUILD", str(tmp_path))
    read = {}
    monkeypatch.setattr(magic, "drc", lambda path, top: read.setdefault("magic", path) and [])
    monkeypatch.setattr(klayout, "drc", lambda path, top, report=None: read.setdefault("klayout", path) and [])
    out, shared = job_writes({("array", "magic"): L.array_magic, ("array", "klayout"): L.array_klayout})
    assert all(not isinstance(r, Exception) for r in out.values()), out
    assert shared == {}, f"files written by two jobs: {shared}"
    assert os.path.dirname(read["magic"]) != os.path.dirname(read["klayout"])
    assert open(read["magic"], "rb").read() == open(read["klayout"], "rb").read()


def test_array_jobs_in_one_folder_are_caught(job_writes, monkeypatch, tmp_path):
    """Planted: two jobs writing the array into one folder (as array_gds did before each check had
    its own) are two writers of one file."""
    import os
    monkeypatch.setattr(L, "BUILD", str(tmp_path))
    out, shared = job_writes({("array", "a"): lambda: L.array_gds("one"), ("array", "b"): lambda: L.array_gds("one")})
    assert all(not isinstance(r, Exception) for r in out.values()), out
    path = os.path.abspath(os.path.join(L.array_dir("one"), "kompa_array.gds"))
    assert shared == {path: [("array", "a"), ("array", "b")]} or shared == {path: [("array", "b"), ("array", "a")]}


def test_lef_pins_lie_on_layout_shapes():
    fails = L.lef_check()
    assert fails == [], fails[:5]


def test_no_cell_equals_a_kit_cell(res):
    """Every cell compared with at least one kit cell (one that cannot be compared fails in xor_kit:
    tests/signoff/test_xor_verdict.py) and differing from each."""
    r = _get(res, ("xor",))
    smallest = min(r.items(), key=lambda kv: kv[1][0])
    print(f"XOR of {', '.join(L.XOR_LAYERS)} against every sky130_fd_sc_hd cell of the same width: "
          f"smallest difference {smallest[1][0]:.4f} um2 ({smallest[0]} vs {smallest[1][1]}, "
          f"per layer {smallest[1][2]})")
    assert sorted(r) == sorted(cells.get(n).full for n in ALL)
    for cell, (area, kit, per, count) in r.items():
        assert count > 0 and area > 0, f"{cell} equals {kit} on {', '.join(L.XOR_LAYERS)}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_extracted_cell_matches_verilog_model(res, name, corner):
    r = _get(res, ("vectors", name, corner))
    assert r["total"] > 0 and r["passed"] == r["total"], r["fails"][:5]


@pytest.mark.parametrize("name", DYNAMIC)
def test_dynamic_cell_function_at_ss(res, name):
    r = _get(res, ("function", name, SS))
    assert r["pass"], f"{name} at {SS}: {r['summary']}: {r['fails'][:3]}"


@pytest.mark.parametrize("name", CP)
def test_cp_cell_no_glitch_at_ss(res, name):
    r = _get(res, ("glitch", name, SS))
    assert r["pass"], f"{name} at {SS}: {r.get('summary', r)}"


def test_standard_domino_shows_the_precharge_pulse_at_ss(res):
    """The reference, as at tt (tests/bench/test_dynamic.py): footless domino drops X in every
    precharge phase with its input held high; the bench sees it."""
    hi = _get(res, ("glitch", "dbuf_1", SS))["states"][0]
    assert hi["state"] == "high" and hi["cycles_out_of_band"] >= 20 and hi["max_dev_frac"] > 0.9
    assert _get(res, ("glitch", "dor8_1", SS))["states"][1]["cycles_out_of_band"] >= 20


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", TIES)
def test_tie_within_one_percent_of_its_rail(res, name, corner):
    o, v, rail = _get(res, ("tie", name, corner))
    vdd = tech.CORNERS[corner][2]
    print(f"{name} {o} at {corner}: {v:.6f} V (rail {rail} V)")
    assert abs(v - rail) <= S.TIE_TOL * vdd, f"{name} {o} = {v:.4f} V at {corner}, rail {rail} V"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", DECAPS)
def test_decap_capacitance_as_its_datasheet_states(res, name, corner):
    c = _get(res, ("decap", name, corner))
    stated = S.stated_cap(name)
    print(f"{name} at {corner}: {c:.3f} fF (datasheet {stated} fF)")
    assert abs(c - stated) <= S.DECAP_TOL * stated, f"{name} at {corner}: {c:.3f} fF, datasheet {stated} fF"


@pytest.mark.parametrize("name", WELLS)
def test_taps_tie_the_wells(res, name):
    nets = _get(res, ("wells", name))
    assert nets["VPB"] == nets["VPWR"] and nets["VNB"] == nets["VGND"], f"{name} between taps: {nets}"


def test_every_cell_with_an_output_has_a_function_bench():
    """Static cells: the vector bench above (tt, ss); clocked cells: their own benches
    (tests/bench/test_dynamic.py, ckdly_1 in test_ckdly); sequential cells: kompa/bench/seqsim.py
    against the same Verilog models at tt and ss (tests/bench/test_seqsim.py)."""
    from kompa.bench import seqsim
    assert set(seqsim.CORNERS) >= set(CORNERS)
    have = {n for n in ALL if cells.get(n).outputs}
    covered = set(LOGIC) | {n for n in ALL if cells.get(n).kind == "clocked"} | set(seqsim.seq_cells())
    assert have <= covered, sorted(have - covered)


@pytest.mark.parametrize("corner", list(tech.CORNERS))
def test_opensta_reads_liberty_without_warning(corner):
    from kompa.char import characterize
    out = S.sta_read(characterize.lib_path(corner))            # a non-zero exit raises
    assert "STA_READ_DONE" in out, out[-1000:]
    bad = [l for l in out.splitlines() if "Warning" in l or "Error" in l]
    assert not bad, bad[:5]


def test_klayout_batch_gives_each_cell_its_own_errors():
    """The batched deck run (every context in one layout, KL_GAP apart) against a run of its own: a
    damaged inv_1 (li1 0.16 um from its A pin, tests/cases/damages.toml) between xor2_1 and buf_2
    gets the same errors, by category and count, as alone; the cells beside it get none."""
    from collections import Counter
    import damagekit as D
    from kompa.verify import klayout
    bad = D._context(D.damaged_layout(D.load()["li1_spacing"]))
    path = "build/test/kl_alone.gds"
    bad.write_gds(path)
    alone = klayout.drc(path, bad.name)
    res = L.klayout_batch({"xor2_1": flow.context_layout("xor2_1"), "bad": bad,
                           "buf_2": flow.context_layout("buf_2")}, name="kl_batch_test")
    assert alone and Counter(c for c, _ in res["bad"]) == Counter(c for c, _ in alone), (res["bad"], alone)
    assert res["xor2_1"] == [] and res["buf_2"] == []
