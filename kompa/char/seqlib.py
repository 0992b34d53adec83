"""Liberty for the sequential cells (kind "seq": flip-flops, latches, clock gates): the
measurements of kompa.bench.seqchar on a netlist and the cell groups in the kit's conventions:
ff / latch / clock_gating_integrated_cell (with its statetable), clock-to-output and clear / preset
NLDM tables with internal energy, setup / hold / recovery / removal and minimum pulse width, clock pin
energy per cycle, pin capacitance and leakage per state.  A constraint the bench measures storing 0
and storing 1 (pulse widths, the enable's setup / hold) is written as the larger of the two
(worst_stored); the definitions are in the Liberty header (kompa.char.conventions).

The library's cells (kompa/cells/seq.py) are measured on their extracted netlists by
kompa.char.characterize, in the same job pool and cache (build/char/<corner>/<cell>.json) as every
other cell, and written into the same Liberty file (`make lib`; `make seqlib` is `make lib` for the
sequential cells).  Our tables: 3 x 3 points of the 7 x 7 grid (related slew x load), scalar
constraints at 0.1 ns clock and data slew.  The kit's cells (kompa/views/validate.py, the kit's
dfxtp_1) go through the same code at the kit tables' own points (index): 7 x 7 delay tables,
3 x 3 constraint tables (related x constrained slew), pulse widths by the pulse's slew."""
import re

from kompa import tech
from kompa.bench import seqarcs, seqchar, seqstate
from kompa.bench.reduce import greatest
from kompa.char.liberty import _table, footprint, lnum, num, pg_pins
from kompa.errors import KompaError


def drive(spec):
    m = re.search(r"_(\d+)$", spec.name)
    return max(1, int(m.group(1))) if m else 1


def bench_cell(spec, netlist, ports):
    return seqchar.Cell(spec.full, list(spec.inputs), list(spec.outputs), dict(spec.seq), list(ports), netlist)


def key_of(spec, corner, netlist, index=None):
    return seqchar.cache_key(corner, netlist, spec.seq, index)


def measure(cell, corner, drv=1, index=None, jobs=1):
    """Every number the Liberty group needs, for a seqchar.Cell (ours or the kit's).  index: the
    kit tables' points {"slews", "loads", "cslews"} (constraints as tables over cslews); None:
    ours (TABLE_SLEWS x loads_for(drv), scalar constraints at CONS_SLEW).  jobs: sweeps of the
    constraint tables at once (one per slew pair)."""
    slews = list(index["slews"]) if index else list(seqchar.TABLE_SLEWS)
    loads = list(index["loads"]) if index else seqchar.loads_for(drv)
    res = {"slews": slews, "loads": loads, "arcs": {}}
    # one ngspice session for the cell (the models parsed once): seqchar.Bench
    with seqchar.Bench(cell, corner) as b:
        for arc in seqchar.delay_arcs(cell):
            per = {}            # each side-input state's tables where there are several (the worst is written)
            res["arcs"][f"{arc[0]}:{arc[2]}"] = {"related": arc[1], "output": arc[2], "timing_type": arc[3],
                                                  "sense": arc[4],
                                                  "tables": seqarcs.delay_table(cell, corner, arc, loads, slews, b, per)}
            if per:
                res["arcs"][f"{arc[0]}:{arc[2]}"]["by_state"] = per
        if index is None:
            tests = seqchar.constraint_tests(cell)
            vals = seqchar.sweep(cell, corner, tests, bench=b)
            res["constraints"] = worst_stored([{"key": k, "pin": p, "related": r, "timing_type": t, "edge": e,
                                                "value": vals[k]} for k, p, r, t, e, _ in tests])
        else:                   # tables of sweeps, `jobs` sessions at once
            res["constraints"] = constraint_tables(cell, corner, list(index["cslews"]), jobs)
        res["energy"] = seqstate.clock_energy(cell, corner, b)
        res["cap"] = seqstate.caps(cell, corner, b)
        res["leakage"] = seqstate.leakage(cell, corner, b)
    return res


def constraint_tables(cell, corner, cslews, jobs=1):
    """Constraints as tables: setup / hold / recovery / removal over (related slew, constrained
    slew), pulse widths over the pulse's own slew; one sweep per slew pair (jobs at once)."""
    from concurrent.futures import ThreadPoolExecutor
    n = len(cslews)
    pairs = [(i, j) for i in range(n) for j in range(n)]
    usage = seqchar.cpu_counter()

    def one(ij):
        i, j = ij
        seqchar.count_cpu(usage)
        tests = [t for t in seqchar.constraint_tests(cell, cslews[i], cslews[j])
                 if t[3] != "min_pulse_width" or j == 0]
        return tests, seqchar.sweep(cell, corner, tests, extra=seqchar.room(cslews[i], cslews[j]))

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        done = list(ex.map(one, pairs))
    tabs = {}           # by test key (storing 0 and storing 1 apart; worst_stored joins them)
    for (i, j), (tests, vals) in zip(pairs, done):
        for k, p, r, tt, e, _ in tests:
            one_d = tt == "min_pulse_width"
            c = tabs.setdefault(k, {"key": k, "pin": p, "related": r, "timing_type": tt, "edge": e,
                                    "table": {"index_1": list(cslews), "index_2": None if one_d else list(cslews),
                                              "values": [[None] * n] if one_d else [[None] * n for _ in range(n)]}})
            if one_d:
                c["table"]["values"][0][i] = vals[k]
            else:
                c["table"]["values"][i][j] = vals[k]
    return worst_stored(list(tabs.values()))


def worst_value(cons):
    """The scalar constraint written for one edge of a pin: the worst (largest) of its entries."""
    return greatest(c["value"] for c in cons)


def worst_stored(cons):
    """Constraints measured storing 0 and storing 1 (test keys seqchar.stored_key(key, q)) joined into
    one entry per constraint: key `key`, the larger value (a table: the larger at each point), the
    value of each stored bit under 'stored' ({"0": v0, "1": v1}).  Entries of a single test are
    returned as they are, in the order of the list (an entry joined at its first test's place).
    A constraint with one of its two stored bits missing is an error (a half-measured constraint)."""
    out, joined = [], {}
    for c in cons:
        base, q = seqchar.split_key(c["key"])
        if q is None:
            out.append(c)
            continue
        if base not in joined:
            joined[base] = {**{k: v for k, v in c.items() if k not in ("value", "table")}, "key": base, "stored": {}}
            out.append(joined[base])
        j = joined[base]
        if (j["pin"], j["related"], j["timing_type"], j["edge"]) != (c["pin"], c["related"], c["timing_type"], c["edge"]):
            raise KompaError(f"{c['key']}: stored variants of {base} disagree on pin, related pin, type or edge")
        j["stored"][str(q)] = c["table"]["values"] if "table" in c else c["value"]
    for base, j in joined.items():
        st = j["stored"]
        if sorted(st) != ["0", "1"]:
            raise KompaError(f"{base}: measured storing {' and '.join(sorted(st))} only (needs 0 and 1)")
        a, b = st["0"], st["1"]
        if isinstance(a, list):
            first = next(c for c in cons if seqchar.split_key(c["key"])[0] == base and "table" in c)
            j["table"] = {**first["table"], "values": [[greatest((x, y)) for x, y in zip(ra, rb)]
                                                       for ra, rb in zip(a, b)]}
        else:
            j["value"] = greatest((a, b))
    return out


# ------------------------------------------------------------------------------------------
# Liberty groups
# ------------------------------------------------------------------------------------------
def _when(state, q_pin, q):
    parts = [("" if v else "!") + p for p, v in state.items()]
    if q_pin:
        parts.append(("" if q else "!") + q_pin)
    return "&".join(parts)


def cell(spec, width, corner, res):
    """Liberty lines of a seq cell from its measurements (None when it has none)."""
    ind = "    "
    if res is None:
        return None
    s = spec.seq
    i2 = ind * 2
    L = [f'{ind}cell ("{spec.full}") {{', f"{i2}area : {num(width * tech.CELL_HEIGHT, 4)};",
         f'{i2}cell_footprint : "{footprint(spec)}";']
    leak = res["leakage"]
    L.append(f"{i2}cell_leakage_power : {lnum(sum(x['nw'] for x in leak) / len(leak))};")
    qpin = s.get("q") or s.get("out")
    for x in leak:
        qv = x["q"] if s["type"] != "icg" else x["q"] & x["state"][s["clock"]]
        L += [f"{i2}leakage_power () {{", f'{i2}    when : "{_when(x["state"], qpin, qv)}";',
              f"{i2}    value : {lnum(x['nw'])};", f"{i2}}}"]
    if s["type"] == "ff":
        nxt = f'({s["data"]}&{s["enable"]}) | (IQ&!{s["enable"]})' if s.get("enable") else s["data"]
        L += [f'{i2}ff ("IQ","IQ_N") {{', f'{i2}    clocked_on : "{s["clock"]}";', f'{i2}    next_state : "{nxt}";']
        if s.get("clear"):
            L.append(f'{i2}    clear : "!{s["clear"]}";')
        if s.get("preset"):
            L.append(f'{i2}    preset : "!{s["preset"]}";')
        L.append(f"{i2}}}")
    elif s["type"] == "latch":
        L += [f'{i2}latch ("IQ","IQ_N") {{', f'{i2}    enable : "{s["enable"]}";',
              f'{i2}    data_in : "{s["data"]}";', f"{i2}}}"]
    else:
        L.append(f'{i2}clock_gating_integrated_cell : "latch_posedge";')
    L += pg_pins(spec, 8)
    clock = seqchar.clock_of(bench_cell_roles(spec))
    cons = res["constraints"]
    for p in spec.inputs:
        cr, cf = res["cap"][p]
        L += [f'{i2}pin ("{p}") {{', f'{i2}    direction : "input";',
              f'{i2}    clock : "{"true" if p == clock else "false"}";']
        if s["type"] == "icg":
            L.append(f'{i2}    {"clock_gate_clock_pin" if p == s["clock"] else "clock_gate_enable_pin"} : "true";')
        L += [f"{i2}    capacitance : {num((cr + cf) / 2)};", f"{i2}    rise_capacitance : {num(cr)};",
              f"{i2}    fall_capacitance : {num(cf)};", f"{i2}    max_transition : 1.5000000;",
              f'{i2}    related_power_pin : "VPWR";', f'{i2}    related_ground_pin : "VGND";']
        if p == clock:
            e = res["energy"]["without_change"]
            L += [f"{i2}    internal_power () {{",
                  f'{i2}        rise_power ("scalar") {{ values("{num(e / 2)}"); }}',
                  f'{i2}        fall_power ("scalar") {{ values("{num(e / 2)}"); }}', f"{i2}    }}"]
        groups = {}
        for c in cons:
            if c["pin"] == p:
                groups.setdefault((c["related"], c["timing_type"]), []).append(c)
        for (rel, tt), cs in groups.items():
            L += [f"{i2}    timing () {{", f'{i2}        related_pin : "{rel}";', f'{i2}        timing_type : "{tt}";']
            for edge in ("rise", "fall"):
                v = [c for c in cs if c["edge"] == edge]
                if not v:
                    continue
                if "table" in v[0]:          # the kit's points (validation): one table per edge
                    if len(v) > 1:
                        raise KompaError(f"{spec.full}: two {edge} tables of {p} {tt}")
                    tb = v[0]["table"]
                    L += _table(f"{edge}_constraint", "constraint_3" if tb["index_2"] is None else "constraint_3_3",
                                tb["index_1"], tb["index_2"], tb["values"], 16)
                else:
                    L.append(f'{i2}        {edge}_constraint ("scalar") {{ values("{num(worst_value(v))}"); }}')
            L.append(f"{i2}    }}")
        L.append(f"{i2}}}")
    for o in spec.outputs:
        L += [f'{i2}pin ("{o}") {{', f'{i2}    direction : "output";']
        if s["type"] == "icg":
            L += [f'{i2}    clock_gate_out_pin : "true";', f'{i2}    state_function : "({s["clock"]}*IQ)";']
        else:
            L.append(f'{i2}    function : "{"IQ_N" if o == s.get("qn") else "IQ"}";')
        L += [f"{i2}    max_capacitance : {num(res['loads'][-1])};", f"{i2}    max_transition : 1.5000000;",
              f'{i2}    power_down_function : "(!VPWR + VGND)";',
              f'{i2}    related_power_pin : "VPWR";', f'{i2}    related_ground_pin : "VGND";']
        # in delay_arcs' order (a result read back from the cache has its arcs in key order)
        for a in (res["arcs"][f"{x[0]}:{x[2]}"] for x in seqchar.delay_arcs(bench_cell_roles(spec))):
            if a["output"] != o:
                continue
            t = a["tables"]
            L += [f"{i2}    internal_power () {{", f'{i2}        related_pin : "{a["related"]}";']
            for d in ("rise", "fall"):
                if f"{d}_power" in t:
                    L += _table(f"{d}_power", "power_outputs_1", res["slews"], res["loads"], t[f"{d}_power"], 16)
            L.append(f"{i2}    }}")
            L += [f"{i2}    timing () {{", f'{i2}        related_pin : "{a["related"]}";',
                  f'{i2}        timing_type : "{a["timing_type"]}";', f'{i2}        timing_sense : "{a["sense"]}";']
            for d in ("rise", "fall"):
                if f"cell_{d}" in t:
                    L += _table(f"cell_{d}", "del_1_7_7", res["slews"], res["loads"], t[f"cell_{d}"], 16)
                    L += _table(f"{d}_transition", "del_1_7_7", res["slews"], res["loads"], t[f"{d}_transition"], 16)
            L.append(f"{i2}    }}")
        L.append(f"{i2}}}")
    if s["type"] == "icg":
        L += [f'{i2}pin ("IQ") {{', f'{i2}    direction : "internal";', f'{i2}    internal_node : "IQ";', f"{i2}}}",
              f'{i2}statetable ("{s["clock"]} {s["enable"]}","IQ") {{',
              f'{i2}    table : "L L : - : L,L H : - : H,H - : - : N";', f"{i2}}}"]
    L.append(f"{ind}}}")
    return L


def bench_cell_roles(spec):
    return seqchar.Cell(spec.full, list(spec.inputs), list(spec.outputs), dict(spec.seq))
