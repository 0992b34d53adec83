"""Dynamic cells: the compare leg, standard footless domino and the conditional-precharge buffer.

cmpbit_1  one bit-compare leg: pulls the shared dynamic node Z low when A != B
          (two series nfet pairs A.BN + AN.B, true and complement inputs as the macro gives them)
dbuf_1    footless domino buffer with keeper (paper Fig. 1 plus a keeper): precharge pfet on CLK
dor8_1    8-input footless domino OR with keeper
dor8_cp   conditional-precharge buffer (paper Fig. 7) with 8 pull-down inputs, keeper, SLEEP
dor16_cp  the same with 16 pull-down inputs
ckdly_1   CLK -> CLKd, the delayed clock of the conditional-precharge cells

Conditional precharge: the dynamic node dn is pulled up only through a series pfet (gate CLKd)
and nfet (gate CLK), i.e. for Td at the start of each CLK high; a keeper (pfet stack, gate X)
holds it; the pull-down nfets (the paper's M6, one per input) win the short contention when an
input is high.  SLEEP pulls dn to VGND (X = 1): every pull-down then sees Vds = 0.

Every size comes from the generator functions below; the sizing study (kompa/bench/dynamic.py,
reports/sizing_cp.md) calls the same functions with other parameters.
"""
from dataclasses import replace

from kompa.draw.cell import CellSpec

BREAK = [".", ".", "."]      # diffusion break between two islands (contact columns 4 apart)


def _row(*islands):
    """Join islands (token lists) with diffusion breaks."""
    out = []
    for isl in islands:
        if out:
            out += BREAK
        out += isl
    return " ".join(out)


def _align(n_islands, p_islands):
    """n and p rows from their islands, right-aligned (the output inverter ends both rows);
    the shorter row is padded on the left.  Every island has an odd token count, so the
    padding is even and contact columns stay on even columns."""
    n, p = _row(*n_islands).split(), _row(*p_islands).split()
    m = max(len(n), len(p))
    return " ".join(["."] * (m - len(n)) + n), " ".join(["."] * (m - len(p)) + p)


def _g(net, w, l=None):
    return f"{net}:{w:g}" + (f":{l:g}" if l else "")


def _keeper(w, stack, gate="X", name="k"):
    """A keeper pfet stack VPWR .. dn (gate X), `stack` devices in series."""
    toks = ["VPWR"]
    for s in range(stack):
        toks += [_g(gate, w), f"{name}{s}" if s < stack - 1 else "dn"]
    return toks


def _pulldowns(inputs, w):
    """Parallel pull-down nfets on dn, two per dn contact: VGND A0 dn A1 VGND A2 dn ..."""
    toks = ["VGND"]
    for k, a in enumerate(inputs):
        toks += [_g(a, w), "dn" if k % 2 == 0 else "VGND"]
    return toks


CP_DEFAULT = dict(wpd=0.42, w1=0.65, w2=0.65, wk=0.42, kstack=1, wno=1.0, wpo=1.0, ostack=1, wsl=0.42)   # = dor8_cp


def _out_p(w, stack):
    """Output-inverter pull-up VPWR .. X, `stack` pfets in series (gate dn)."""
    toks = ["VPWR"]
    for s in range(stack):
        toks += [_g("dn", w), f"o{s}" if s < stack - 1 else "X"]
    return toks


def cp_spec(name, n_in, wpd, w1, w2, wk, kstack, wno, wpo, ostack, wsl, about=""):
    """Conditional-precharge buffer with n_in pull-down inputs A0..A{n-1}.

    wpd: each pull-down nfet (M6); w1: pull-up pfet on CLKd (M1); w2: pull-up nfet on CLK (M2);
    wk, kstack: keeper pfet width and number in series (gate X); wno/wpo: output inverter;
    wsl: SLEEP nfet dn -> VGND."""
    ins = [f"A{k}" for k in range(n_in)]
    pd = _pulldowns(ins, wpd)
    # n row: pull-downs | SLEEP + M2 (shared dn) | output inverter n
    # SLEEP nfet (dn -> VGND) and M2 (pu -> dn): share diffusion where the widths allow (poly.7)
    if wsl == wpd and pd[-1] == "VGND":
        pd = pd + [_g("SLEEP", wsl), "dn"]
        mid = [["dn", _g("CLK", w2), "pu"]]
    elif wsl == w2:
        mid = [["VGND", _g("SLEEP", wsl), "dn", _g("CLK", w2), "pu"]]
    else:
        mid = [["VGND", _g("SLEEP", wsl), "dn"], ["dn", _g("CLK", w2), "pu"]]
    kp = list(reversed(_keeper(wk, kstack)))                # dn X k0 X VPWR: dn column is the keeper's alone
    m1 = ["VPWR", _g("CLKd", w1), "pu"]
    out_p = _out_p(wpo, ostack)
    out_n = ["VGND", _g("dn", wno), "X"] + ["."] * (len(out_p) - 3)
    n, p = _align([pd, *mid, out_n], [kp, m1, out_p])
    return CellSpec(name, ins + ["CLK", "CLKd", "SLEEP"], ["X"], n=n, p=p,
                    function={"X": " | ".join(ins)}, kind="clocked", clock="CLK", clock_delayed="CLKd",
                    sleep="SLEEP", dynamic_nodes=["dn"], precharge={"X": "hold"},
                    about=about or f"Conditional-precharge {n_in}-input OR buffer: dn precharged only for Td "
                                   "after CLK rises (pfet CLKd + nfet CLK in series), keeper, SLEEP holds dn low.")


DOM_DEFAULT = dict(wpd=0.42, wpc=1.0, pcf=2, wk=0.42, kstack=2, wno=0.42, wpo=1.0)


def domino_spec(name, n_in, wpd, wpc, pcf, wk, kstack, wno, wpo, about=""):
    """Standard footless domino OR with keeper: precharge pfet on CLK, pull-downs, keeper, inverter."""
    ins = ["A"] if n_in == 1 else [f"A{k}" for k in range(n_in)]
    pd = _pulldowns(ins, wpd)
    kp = list(reversed(_keeper(wk, kstack)))
    pc = ["VPWR", _g("CLK", wpc), "dn"]          # precharge pfet, pcf fingers
    for f in range(1, pcf):
        pc += [_g("CLK", wpc), "VPWR" if f % 2 else "dn"]
    out_p = ["VPWR", _g("dn", wpo), "X"]
    n, p = _align([pd, ["VGND", _g("dn", wno), "X"]], [kp, pc, out_p])
    return CellSpec(name, ins + ["CLK"], ["X"], n=n, p=p,
                    function={"X": " | ".join(ins)}, kind="clocked", clock="CLK",
                    dynamic_nodes=["dn"], precharge={"X": 0},
                    about=about or f"Footless domino {n_in}-input OR with keeper: dn precharged while CLK is low.")




def _stack(rail, gate, w, k, out, name):
    toks = [rail]
    for s in range(k):
        toks += [_g(gate, w), f"{name}{s}" if s < k - 1 else out]
    return toks


CKDLY_DEFAULT = dict(k1=4, wn1=0.42, wp1=0.42, k2=2, wn2=0.42, wp2=0.65)


def ckdly_spec(name, k1, wn1, wp1, k2, wn2, wp2, about=""):
    """CLK -> CLKd: a k1-high stacked inverter (slow, the delay) then an output inverter whose
    pull-up (the CLKd rise, which ends the precharge window) is a k2-high pfet stack."""
    n = _row(_stack("VGND", "CLK", wn1, k1, "n1", "s"), ["VGND", _g("n1", wn2), "CLKd"] + ["."] * (2 * k2 - 2))
    p = _row(_stack("VPWR", "CLK", wp1, k1, "n1", "t"), _stack("VPWR", "n1", wp2, k2, "CLKd", "u"))
    return CellSpec(name, ["CLK"], ["CLKd"], n=n, p=p, function={"CLKd": "CLK"}, kind="clocked",
                    clock="CLK", dynamic_nodes=["n1"],
                    about=about or f"Clock delay: CLKd = CLK delayed by Td ({k1}-stack inverter + inverter).")


# the sizes chosen by the sizing study (reports/sizing_cp.md; `make sizing` checks they agree)
CP_SIZES = {
    "dor8_cp": dict(CP_DEFAULT),
    "dor16_cp": dict(CP_DEFAULT, w1=1.0, w2=1.0),      # 16 drains on dn: the wider pull-up pair precharges in time at ss
}

# nearest sky130_fd_sc_hd cells for the datasheets: an 8- / 16-input OR as a tree of or4_1
# (2 + 1 and 4 + 1 cells), the compare leg beside xnor2_1 (its function), CLKd beside a clock delay buffer
_TWIN = {"cmpbit_1": "sky130_fd_sc_hd__xnor2_1", "dbuf_1": "sky130_fd_sc_hd__buf_1",
         "dor8_1": "3 x sky130_fd_sc_hd__or4_1", "dor8_cp": "3 x sky130_fd_sc_hd__or4_1",
         "dor16_cp": "5 x sky130_fd_sc_hd__or4_1", "ckdly_1": "sky130_fd_sc_hd__clkdlybuf4s15_1"}

CELLS = [replace(s, kit_twin=_TWIN[s.name]) for s in [
    CellSpec("cmpbit_1", ["A", "AN", "B", "BN"], ["Z"], n="VGND BN:0.65 m1 A:0.65 Z AN:0.65 m2 B:0.65 VGND",
             function={"Z": "~(A ^ B)"}, kind="clocked", dynamic_nodes=["Z"],
             about="Bit-compare leg: pulls the shared dynamic node Z low when A != B (AN, BN complements)."),
    domino_spec("dbuf_1", 1, **DOM_DEFAULT),
    # the in-cell router ran dn's met1 riser beside A7's poly contact (no mcon could land on A7:
    # OpenROAD pin_access); a met1 spot is kept free over one poly contact of every input
    # (kompa/draw/assembler.py reserve_pin_access)
    replace(domino_spec("dor8_1", 8, **DOM_DEFAULT), route_hint={"pin_access": True}),
    cp_spec("dor8_cp", 8, **CP_SIZES["dor8_cp"]),
    cp_spec("dor16_cp", 16, **CP_SIZES["dor16_cp"]),
    ckdly_spec("ckdly_1", **CKDLY_DEFAULT),
]]


# --- limits on the CLKd delay Td of ckdly_1 (checked by kompa.bench.dynamic ckdly), from the sizing study
PRECHARGE_MARGIN = 1.5  # Td over the shortest window that completes the precharge (Td_min), at ss
TD_MIN_SS_PS = 250      # Td_min at ss of both chosen CP cells (reports/sizing_cp.md)
TD_SS_MIN_PS = PRECHARGE_MARGIN * TD_MIN_SS_PS    # ss 1.60 V 100 C: 375 ps
TD_FF_MAX_PS = 200      # ff 1.95 V -40 C: the contention window (an input high at CLK rise) stays short
