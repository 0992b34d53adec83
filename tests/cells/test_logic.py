"""The logic families (kompa/cells/drive.py, logic.py, complex.py, arith.py): kit names and pins,
the transistor rows against the function at switch level, internal net names, the compare
report, and synthesis of a design with every gate family onto our tt Liberty alone (Yosys + ABC),
checked against the RTL by simulation of the mapped netlist with lib/kompa.v."""
import os
import re
import shutil
import subprocess
from itertools import product

import pytest

from kompa import cells
from kompa.bench import compare
from kompa.cells import arith, complex as cx, drive, logic
from kompa.char.clocked import SwitchModel
from kompa.verify import pdk_file

FAMILIES = [s.name for m in (drive, logic, cx, arith) for s in m.CELLS]
LIB_TT = os.path.join("lib", "kompa__tt_025C_1v80.lib")
DESIGN = os.path.join("tests", "cases", "comb_families.v")


def _kit_pins(name):
    text = open(pdk_file("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")).read()
    m = re.search(rf"^\.subckt sky130_fd_sc_hd__{name} (.*)$", text, re.M | re.I)
    assert m, f"no kit cell {name}"
    return set(m.group(1).split()) - {"VGND", "VNB", "VPB", "VPWR"}


@pytest.mark.parametrize("name", FAMILIES)
def test_named_and_pinned_as_the_kit_twin(name):
    spec = cells.get(name)
    assert spec.kit_twin == f"sky130_fd_sc_hd__{name}"
    assert set(spec.pins) == _kit_pins(name), (spec.pins, _kit_pins(name))
    assert spec.about


@pytest.mark.parametrize("name", FAMILIES)
def test_rows_implement_the_function(name):
    """The devices read off the rows, settled at switch level for every input state, give the
    function on every output, with no fight and no floating output."""
    spec = cells.get(name)
    if spec.kind == "tie":      # conb_1: a cross-held loop (HI holds LO low, LO holds HI high); the switch model starts it unknown
        assert spec.evaluate({}) == {"HI": 1, "LO": 0}
        return
    sm = SwitchModel(spec)
    for vals in product((0, 1), repeat=len(spec.inputs)):
        state = dict(zip(spec.inputs, vals))
        got = sm.settle(state, None)
        assert got["~contention"] == [], (name, state, got["~contention"])
        want = spec.evaluate(state)
        for o in spec.outputs:
            assert got[o] == want[o], (name, state, o, got[o], want[o])


def test_internal_nets_clear_of_pin_names():
    """SPICE (and so netgen) ignores case: an internal net 'a' would be the pin 'A'."""
    for n, spec in cells.CELLS.items():
        ports = {p.lower() for p in spec.all_ports()}
        bad = [x for x in spec.nets() if x not in spec.all_ports() and x.lower() in ports]
        assert not bad, (n, bad)


def test_compare_report_covers_every_family_cell():
    table = compare.parse_report()
    missing = [n for n in FAMILIES if n not in table and n != "conb_1"]
    assert not missing, f"reports/compare_hd.md lacks {missing}"
    assert "| conb_1 |" in open(compare.REPORT).read()
    assert set(FAMILIES) <= set(compare.KIT_TWIN)


# ------------------------------------------------------------------------------------------
# Synthesis onto our tt Liberty alone
# ------------------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    assert shutil.which("yosys") and shutil.which("iverilog")
    out = str(tmp_path_factory.mktemp("abc") / "mapped.v")
    script = (f"read_verilog {DESIGN}; synth -top comb_families -flatten; "
              f"abc -liberty {LIB_TT}; opt_clean -purge; stat -liberty {LIB_TT}; "
              f"write_verilog -noattr -noexpr {out}")
    p = subprocess.run(["yosys", "-q", "-p", script, "-l", out + ".log"], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    return out, open(out).read()


def test_abc_maps_every_gate_onto_our_cells(mapped):
    _, text = mapped
    # instance lines: "  <type> <name> (" (Yosys writes one per line; internal types start with \$)
    types = re.findall(r"^[ \t]*(\\?\$?[A-Za-z_][\w$]*)[ \t]+\\?[\w$\[\].]+[ \t]*\([ \t]*$", text, re.M)
    types = [t for t in types if t not in ("module", "input", "output", "wire", "assign")]
    assert types, "no cell instances in the mapped netlist"
    unmapped = sorted({t for t in types if not t.startswith("kompa__")})
    assert not unmapped, f"unmapped cells: {unmapped}"
    used = {t[len("kompa__"):] for t in types}
    # the design has adders, muxes, AOI/OAI, NAND/NOR and XOR logic: ABC must reach for more than
    # an inverter and one gate type
    assert len(used) >= 8, sorted(used)


# The Icarus testbench: the RTL and the mapped netlist on N_VEC input vectors from $random(seed).
# The seed is a variable of its own, given to every $random call; the loop has its own counter.
INS = "a b cin d s e f g h".split()
WIDTHS = {"a": 8, "b": 8, "cin": 1, "d": 4, "s": 2, "e": 1, "f": 1, "g": 1, "h": 1}
OUTS = ("sum all4 any4 nall3 nany3 nand2 nor2 aoi oai ao22 oa22 aoi_n oai_n mx2 mx2n mx4 maj "
        "par hsum hcarry sel_inv sel_buf").split()
OWIDTH = {"sum": 9, "sel_inv": 4, "sel_buf": 4}
VECTOR_SEED = 15
N_VEC = 4000


def icarus_tb(seed, n_vec=N_VEC):
    """The testbench text: vector k is {$random(seed), $random(seed)} (its low bits) after k
    vectors, the sequence a function of seed alone.  Run with +dump it prints every vector
    ("V <k> <hex>"); at the end "DONE <vectors> <mismatches>"."""
    total = sum(WIDTHS.values())
    L = ["`timescale 1ns/1ps", "module tb;", f"  reg [{total - 1}:0] v;"]
    for o in OUTS:
        w = OWIDTH.get(o, 1)
        L.append(f"  wire [{w - 1}:0] r_{o}, g_{o};")
    conn = ", ".join(f".{i}(v[{sum(WIDTHS[x] for x in INS[:k]) + WIDTHS[i] - 1}:{sum(WIDTHS[x] for x in INS[:k])}])"
                     for k, i in enumerate(INS))
    L.append(f"  comb_families rtl ({conn}, " + ", ".join(f".{o}(r_{o})" for o in OUTS) + ");")
    L.append(f"  comb_families_gate gl ({conn}, " + ", ".join(f".{o}(g_{o})" for o in OUTS) + ");")
    cmp = " || ".join(f"(r_{o} !== g_{o})" for o in OUTS)
    L += ["  integer seed, k, bad, dump;", "  initial begin",
          f"    seed = {int(seed)};", "    bad = 0;", '    dump = $test$plusargs("dump");',
          f"    for (k = 0; k < {int(n_vec)}; k = k + 1) begin",
          "      v = {$random(seed), $random(seed)};",
          "      #1;",
          '      if (dump) $display("V %0d %h", k, v);',
          f"      if ({cmp}) begin bad = bad + 1; if (bad < 5) $display(\"MISMATCH %h\", v); end",
          "    end", "    $display(\"DONE %0d %0d\", k, bad);", "    $finish;", "  end", "endmodule"]
    return "\n".join(L) + "\n"


def _compile(tb_text, d, mapped_path):
    """iverilog of the testbench with the RTL, the mapped netlist (as comb_families_gate) and
    lib/kompa.v in folder d; returns the simulation file."""
    gpath = os.path.join(d, "gate.v")
    if not os.path.exists(gpath):
        with open(gpath, "w") as f:
            f.write(open(mapped_path).read().replace("module comb_families", "module comb_families_gate"))
    n = len([f for f in os.listdir(d) if f.startswith("tb")])
    tb = os.path.join(d, f"tb{n}.v")
    with open(tb, "w") as f:
        f.write(tb_text)
    sim = os.path.join(d, f"sim{n}")
    p = subprocess.run(["iverilog", "-g2005", "-o", sim, tb, DESIGN, gpath, os.path.join("lib", "kompa.v")],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    return sim


def _vectors(sim):
    r = subprocess.run(["vvp", "-n", sim, "+dump"], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-500:] + r.stderr[-500:]
    return re.findall(r"^V \d+ (\S+)$", r.stdout, re.M)


def _follows_seed(make_tb, seed, d, mapped_path, n_vec=64):
    """(vectors of seed run twice, vectors of seed + 1): the first two must be equal, the third other."""
    a = _compile(make_tb(seed, n_vec), d, mapped_path)
    b = _compile(make_tb(seed + 1, n_vec), d, mapped_path)
    return _vectors(a), _vectors(a), _vectors(b)


def test_vectors_follow_their_seed(mapped, tmp_path):
    """The same seed gives the same vectors, run after run; the next seed other vectors."""
    first, again, other = _follows_seed(icarus_tb, VECTOR_SEED, str(tmp_path), mapped[0])
    assert len(first) == 64 and len(set(first)) > 32, first[:8]
    assert first == again
    assert other != first and sum(x != y for x, y in zip(first, other)) > 32, (first[:4], other[:4])


def _overwritten_seed_tb(seed, n_vec):
    """Planted: the testbench as it was (the seed variable reused as the loop counter, so every
    vector after the first comes from the unseeded $random)."""
    tb = icarus_tb(seed, n_vec)
    return (tb.replace("integer seed, k,", "integer k,").replace(f"    seed = {seed};\n", f"    k = {seed};\n    v = $random(k);\n")
            .replace("{$random(seed), $random(seed)}", "{$random, $random}"))


def test_vectors_of_an_overwritten_seed_are_caught(mapped, tmp_path):
    first, again, other = _follows_seed(_overwritten_seed_tb, VECTOR_SEED, str(tmp_path), mapped[0])
    assert first == again and first == other, "the planted testbench should ignore its seed"


def test_mapped_netlist_matches_the_rtl(mapped, tmp_path):
    """Icarus: the mapped netlist on lib/kompa.v against the RTL on N_VEC input vectors from
    $random(VECTOR_SEED)."""
    out, _ = mapped
    sim = _compile(icarus_tb(VECTOR_SEED), str(tmp_path), out)
    r = subprocess.run(["vvp", "-n", sim], capture_output=True, text=True)
    m = re.search(r"DONE (\d+) (\d+)", r.stdout)
    assert r.returncode == 0 and m, r.stdout[-1000:]
    assert int(m.group(1)) == N_VEC and int(m.group(2)) == 0, r.stdout[-1000:]
