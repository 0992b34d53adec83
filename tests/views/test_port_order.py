"""Every cell's port order in its .subckt line of lib/kompa.cdl is its Verilog module's in lib/kompa.v
(with USE_POWER_PINS defined): a netlist that instantiates a cell by position (Yosys's write_spice
writes the module's order) then means the same pins as the CDL (the port-swap damage,
tests/cases/damages.toml ports_swapped, is caught where that order is used)."""
import re

import pytest

from kompa import cells

CDL = "lib/kompa.cdl"
VERILOG = "lib/kompa.v"


def cdl_orders(text):
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt (\S+)((?: \S+)*)\s*$", text, re.M)}


def verilog_orders(text):
    """{module: ports} of every module header, with USE_POWER_PINS defined (its `else branch left out);
    a header that does not parse is an error."""
    out = {}
    for m in re.finditer(r"^module (\S+) \((.*?)\);", text, re.M | re.S):
        keep, body = True, []
        for ln in m.group(2).splitlines():
            s = ln.strip()
            if s.startswith("`ifdef"):
                if s != "`ifdef USE_POWER_PINS":
                    raise ValueError(f"module {m.group(1)}: {s} in its header")
                keep = True
            elif s == "`else":
                keep = False
            elif s == "`endif":
                keep = True
            elif keep:
                body.append(s)
        ports = [p.strip() for p in " ".join(body).split(",")]
        if ports == [""]:
            ports = []
        if not all(re.fullmatch(r"[A-Za-z_]\w*", p) for p in ports):
            raise ValueError(f"module {m.group(1)}: header ports {ports} do not parse")
        out[m.group(1)] = ports
    return out


def differences(cdl_text, v_text, names):
    """One line per cell whose two orders differ or that one of the files lacks."""
    c, v = cdl_orders(cdl_text), verilog_orders(v_text)
    bad = []
    for n in names:
        full = cells.get(n).full
        if full not in c or full not in v:
            bad.append(f"{full}: {'no .subckt in ' + CDL if full not in c else 'no module in ' + VERILOG}")
        elif c[full] != v[full]:
            bad.append(f"{full}: .subckt {' '.join(c[full])} | module ({', '.join(v[full])})")
    return bad


def test_every_cell_has_one_port_order():
    names = cells.names()
    assert differences(open(CDL).read(), open(VERILOG).read(), names) == []
    assert len(names) == len(cdl_orders(open(CDL).read())) == len(verilog_orders(open(VERILOG).read()))


def test_a_swapped_verilog_header_is_found():
    text = open(VERILOG).read()
    bad = text.replace("module kompa__a21oi_1 (A1, A2, B1,", "module kompa__a21oi_1 (B1, A2, A1,", 1)
    assert bad != text
    assert differences(open(CDL).read(), bad, ["a21oi_1", "inv_1"]) == [
        "kompa__a21oi_1: .subckt A1 A2 B1 VGND VNB VPB VPWR Y | module (B1, A2, A1, VGND, VNB, VPB, VPWR, Y)"]


def test_a_missing_module_or_subckt_is_found():
    v, c = open(VERILOG).read(), open(CDL).read()
    assert differences(c, v.replace("module kompa__inv_1 (", "module kompa__inv_1x (", 1), ["inv_1"]) == [
        f"kompa__inv_1: no module in {VERILOG}"]
    assert differences(c.replace(".subckt kompa__inv_1 ", ".subckt kompa__inv_1x ", 1), v, ["inv_1"]) == [
        f"kompa__inv_1: no .subckt in {CDL}"]


def test_a_garbled_header_does_not_parse():
    text = open(VERILOG).read().replace("module kompa__inv_1 (A,", "module kompa__inv_1 (A B,", 1)
    with pytest.raises(ValueError, match="do not parse"):
        verilog_orders(text)
