"""The damage campaign (tests/cases/damages.toml, tests/damagekit.py): each damage, made on a copy under
build/damage/, is caught by every check named beside it, and the same checks pass on the undamaged cell."""
import os
import subprocess
import sys

import pytest

import damagekit as D
from kompa.errors import KompaError

SPECS = D.load()
PAIRS = [(n, c) for n, d in SPECS.items() for c in d["caught_by"]]
SCALES = [n for n, d in SPECS.items() if d["kind"] == "device_scale"]
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def test_every_kind_and_check_is_specified():
    kinds = {d["kind"] for d in SPECS.values()}
    assert set(D.KINDS) <= kinds
    checks = {c for d in SPECS.values() for c in d["caught_by"]}
    assert set(D.CHECKS) <= checks
    # W and L, on an nfet_01v8 and on a pfet_01v8_hvt
    scaled = {(SPECS[n]["model"], SPECS[n]["prop"]) for n in SCALES}
    assert scaled >= {(m, p) for m in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt") for p in "wl"}


@pytest.mark.parametrize("name,check", PAIRS)
def test_damage_is_caught(name, check):
    d = SPECS[name]
    lay = D.damaged_layout(d) if d["kind"] in D.LAYOUT_KINDS else None
    caught, line = D.RUN[check](name, d, lay)
    print(f"damage {name}: {check}: {line}")
    assert caught, f"{check} lets {name} through: {line}"


# --- LVS's property damages: the kit's tolerance, read from its setup ---------------------------------
def test_tolerances_come_from_the_kit_setup():
    for m in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"):
        for p in "wl":
            assert D.netgen_tolerance(m, p) == 0.01, (m, p)
    steps = D.scale_steps(0.01)
    assert [round(f, 6) for _, f, _ in steps] == [1.011, 0.989, 1.009, 0.991]
    assert [m for _, _, m in steps] == [False, False, True, True]


def _setup_copy(tmp_path, edit):
    text = open(D.setup_path()).read()
    new = edit(text)
    assert new != text
    p = tmp_path / "setup.tcl"
    p.write_text(new)
    return str(p)


def test_a_setup_without_the_tolerance_line_fails(tmp_path):
    """The MOS block's tolerance lines removed: no tolerance for the model, one line."""
    path = _setup_copy(tmp_path, lambda t: "\n".join(l for l in t.splitlines() if "tolerance {w 0.01} {l 0.01}" not in l))
    with pytest.raises(KompaError, match="no tolerance of w for sky130_fd_pr__nfet_01v8"):
        D.netgen_tolerance("sky130_fd_pr__nfet_01v8", "w", setup=path)


def test_a_garbled_tolerance_fails(tmp_path):
    path = _setup_copy(tmp_path, lambda t: t.replace("tolerance {w 0.01} {l 0.01}", "tolerance {w 0.0x1} {l 0.01}"))
    with pytest.raises(KompaError, match="not a number"):
        D.netgen_tolerance("sky130_fd_pr__pfet_01v8_hvt", "w", setup=path)
    path = _setup_copy(tmp_path, lambda t: t.replace("tolerance {w 0.01} {l 0.01}", "tolerance {w 0.02} {l 0.01}", 1))
    with pytest.raises(KompaError, match="not one value"):
        D.netgen_tolerance("sky130_fd_pr__pfet_01v8_hvt", "w", setup=path)


def test_a_missing_setup_fails(tmp_path):
    with pytest.raises(KompaError, match="netgen setup"):
        D.netgen_tolerance("sky130_fd_pr__nfet_01v8", "w", setup=str(tmp_path / "none.tcl"))


@pytest.mark.parametrize("name", SCALES)
def test_the_scaled_copy_differs_in_one_value(name):
    """The copy of lib/kompa.cdl differs from it in the one device line, by the one property."""
    d = SPECS[name]
    path, value = D.scaled_cdl(name, d, 1.011, "copycheck")
    old, new = open(D.CDL).read().splitlines(), open(path).read().splitlines()
    diff = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(old) == len(new) and len(diff) == 1, diff
    a, b = diff[0]
    assert a.startswith(d["device"] + " ") and f"{d['prop']}={value:.7g}" in b
    assert a.replace(a.split(f"{d['prop']}=")[1].split()[0], "") == b.replace(f"{value:.7g}", "")


def test_a_device_in_parallel_is_refused(tmp_path, monkeypatch):
    """netgen adds the widths of parallel devices: scaling one of two would move their sum by half."""
    text = open(D.CDL).read()
    a, b = D.subckt_span(text, "kompa__a21oi_1")
    block = text[a:b]
    twin = "XMN9 VGND B1 Y VNB sky130_fd_pr__nfet_01v8 w=0.9 l=0.18\n"
    copy = tmp_path / "kompa.cdl"
    copy.write_text(text[:a] + block.replace(".ends", twin + ".ends", 1) + text[b:])
    monkeypatch.setattr(D, "CDL", str(copy))
    with pytest.raises(KompaError, match="in parallel with XMN9"):
        D.scaled_cdl("nfet_w_past_tolerance", SPECS["nfet_w_past_tolerance"], 1.011, "parallel")


# --- the port swap: invisible to a lone cell, seen by a block that instantiates by position ------------
def test_a_lone_cell_compare_does_not_see_the_port_swap():
    """netgen matches a lone cell's pins by name: the swapped copy matches the cell's layout (why the
    port swap is checked on a block)."""
    name = "ports_swapped"
    ok, summary = D.lone_cell_lvs_with_swap(name, SPECS[name])
    assert ok, summary


def test_the_swap_is_in_the_subckt_line_only():
    d = SPECS["ports_swapped"]
    old = open(D.CDL).read().splitlines()
    new = open(D.swapped_cdl("ports_swapped", d)).read().splitlines()
    diff = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(old) == len(new) and len(diff) == 1 and diff[0][0].startswith(".subckt kompa__a21oi_1 ")
    a, b = (x.split() for x in diff[0])
    assert sorted(a) == sorted(b) and [i for i in range(len(a)) if a[i] != b[i]] == sorted(a.index(p) for p in d["pins"])


# --- the campaign's own input ---------------------------------------------------------------------------
def test_damages_leave_the_sources_alone():
    paths = ("lib/kompa.lef", "lib/kompa__tt_025C_1v80.lib", "lib/kompa.cdl")
    before = {p: open(p).read() for p in paths}
    D.damaged_lef("lef_pin_moved", SPECS["lef_pin_moved"])
    D.damaged_lib("liberty_delay_halved", SPECS["liberty_delay_halved"])
    D.scaled_cdl("nfet_w_past_tolerance", SPECS["nfet_w_past_tolerance"], 0.5, "alone")
    D.swapped_cdl("ports_swapped", SPECS["ports_swapped"])
    assert all(open(p).read() == t for p, t in before.items())
    assert os.path.exists(os.path.join(D.WORK, "lef_pin_moved", "kompa.lef"))


def test_the_lef_check_passes_the_undamaged_cell():
    from kompa.signoff import layout
    assert layout.lef_check("lib/kompa.lef", [SPECS["lef_pin_moved"]["cell"]]) == []


@pytest.mark.parametrize("text,msg", [
    ('[x]\ncell = "inv_1"\nkind = "melt"\ncaught_by = ["lvs"]\n', "unknown kind 'melt'"),
    ('[x]\ncell = "inv_1"\nkind = "device_scale"\ndevice = "XMN0"\nprop = "w"\ncaught_by = ["lvs"]\n', "needs model"),
    ('[x]\ncell = "inv_1"\nkind = "device_scale"\ndevice = "XMN0"\nmodel = "m"\nprop = "nf"\ncaught_by = ["lvs"]\n',
     "prop must be w or l"),
    ('[x]\ncell = "inv_1"\nkind = "port_swap"\npins = ["A"]\ncaught_by = ["lvs_block"]\n', "two port names"),
    ('[x]\ncell = "inv_1"\nkind = "port_swap"\npins = ["A", "Y"]\ncaught_by = ["lvs_blok"]\n', "caught_by must name"),
    ('[x\ncell = "inv_1"\n', "damage specs"),
])
def test_bad_damage_spec_is_one_line(tmp_path, text, msg):
    p = tmp_path / "d.toml"
    p.write_text(text)
    with pytest.raises(KompaError, match=msg):
        D.load(str(p))


def test_make_damage_unknown_name_is_one_line():
    p = subprocess.run([sys.executable, "tests/damagekit.py", "--only", "nosuch"], cwd=ROOT, capture_output=True, text=True)
    err = p.stderr.strip().splitlines()
    assert p.returncode == 2 and len(err) == 1 and "unknown damage(s) nosuch" in err[0], p.stderr
    assert "Traceback" not in p.stderr
