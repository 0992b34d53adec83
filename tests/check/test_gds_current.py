"""The per-cell flow never reads a GDS left by another layout: lvs_one and pex_one (and every
step through flow.cell_gds) work on the GDS of the cell's current layout."""
import os

import pytest

from kompa import cells
from kompa.check import flow
from kompa.draw.assembler import assemble

DEVICE = ("X", "x", "M", "m")                   # a device line of an extracted netlist


@pytest.fixture
def stale_inv(tmp_path, monkeypatch):
    """build/ in tmp_path, with build/gds/kompa__inv_1.gds holding buf_1's layout under inv_1's
    name: what an older description of the cell could have left there."""
    monkeypatch.setattr(flow, "BUILD", str(tmp_path))
    monkeypatch.setattr(flow, "_PEX", {})
    stale = assemble(cells.get("buf_1"))
    stale.name = cells.get("inv_1").full

    def write():
        stale.write_gds(flow.gds_path("inv_1"))
    write()
    return write


def _current_bytes(tmp_path):
    path = str(tmp_path / "current.gds")
    flow.layout("inv_1").write_gds(path)
    return open(path, "rb").read()


def test_lvs_one_rewrites_a_stale_gds(stale_inv, tmp_path):
    ok, summary = flow.lvs_one("inv_1")
    assert ok, summary
    assert open(flow.gds_path("inv_1"), "rb").read() == _current_bytes(tmp_path)


def test_pex_one_rewrites_a_stale_gds(stale_inv, tmp_path):
    text = open(flow.pex_one("inv_1")).read()
    devs = [l for l in text.splitlines() if l.startswith(DEVICE)]
    assert len(devs) == len(cells.get("inv_1").devices()), devs
    assert open(flow.gds_path("inv_1"), "rb").read() == _current_bytes(tmp_path)
    # the file goes stale again within the same process: the netlist still comes from the layout
    stale_inv()
    text = open(flow.pex_one("inv_1")).read()
    assert len([l for l in text.splitlines() if l.startswith(DEVICE)]) == len(devs)


def test_cell_gds_leaves_the_current_file_alone(stale_inv):
    path = flow.cell_gds("inv_1")
    os.utime(path, (1, 1))
    assert flow.cell_gds("inv_1") == path and os.path.getmtime(path) == 1


# --- one writer per file: threads asking for the same cell at once ---------------------------
@pytest.fixture
def fresh_build(tmp_path, monkeypatch):
    """build/ in tmp_path, inv_1's layout already in this process (read from the real cache)."""
    flow.layout("inv_1")
    monkeypatch.setattr(flow, "BUILD", str(tmp_path))
    return tmp_path


def test_jobs_asking_for_one_cell_gds_write_it_once(fresh_build, job_writes):
    out, shared = job_writes({("gds", k): (lambda: flow.cell_gds("inv_1")) for k in range(4)})
    assert set(out.values()) == {flow.gds_path("inv_1")}, out
    assert shared == {}, f"written by more than one job: {shared}"


def test_jobs_writing_one_cell_gds_each_are_caught(fresh_build, job_writes):
    """Planted: every job writing the cell's GDS itself (as xor_kit did beside the benches' cell_gds)."""
    out, shared = job_writes({("gds", k): (lambda: flow.layout("inv_1").write_gds(flow.gds_path("inv_1")))
                              for k in range(2)})
    assert list(shared) == [os.path.abspath(flow.gds_path("inv_1"))], shared


def test_jobs_asking_for_one_new_layout_route_it_once(job_writes, monkeypatch, tmp_path):
    """Threads asking for a cell whose layout is in no cache: one routes it and writes the cache
    (the others waited for it), none writes the temp file of another."""
    import threading
    from kompa.draw import assembler
    monkeypatch.setattr(flow, "BUILD", str(tmp_path))
    monkeypatch.setattr(flow, "_LAYOUTS", {})
    calls = []
    second = threading.Event()

    def fake_assemble(spec):
        calls.append(spec.name)
        if len(calls) > 1:
            second.set()
        second.wait(2)                  # room for another thread to come in; the count is the check
        return {"cell": spec.name}
    monkeypatch.setattr(assembler, "assemble", fake_assemble)
    out, shared = job_writes({("layout", k): (lambda: flow.layout("inv_1")) for k in range(3)})
    assert calls == ["inv_1"], f"routed {len(calls)} times"
    assert shared == {} and all(r == {"cell": "inv_1"} for r in out.values()), (shared, out)
    assert os.listdir(tmp_path / "layouts") == [os.path.basename(flow._cache_path("inv_1"))]
