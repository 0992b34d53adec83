"""The dynamic benches' worst values out of their measurements (kompa/bench/dynamic.py runs the decks;
that file is past its size limit, so what is judged from many samples, cycles or states lives here):
each over kompa/bench/reduce.py."""
from kompa.bench.reduce import greatest, rail_distance


def slowest_edge_ps(edges, ref, edge):
    """The slowest of the delays edges[k - 1] - ref(k) - edge / 2 (k = 1, 2, ...: one per cycle), in ps;
    None when an edge is missing (a cycle whose output did not switch)."""
    return None if None in edges else greatest(t - ref(k) - edge / 2 for k, t in enumerate(edges, 1)) * 1e12


def glitch_summary(name, corner, res):
    """The no-glitch result of a cell from its states (glitch_analyse): the worst deviation of any state."""
    return {"cell": name, "corner": corner, "states": res, "worst_dev_frac": greatest(r["max_dev_frac"] for r in res),
            "pass": all(x["pass"] for x in res),
            "summary": "; ".join(f"{x['state']}: {100 * x['max_dev_frac']:.1f} % ({x['cycles_out_of_band']} pulses)"
                                 for x in res)}


def sleep_worst(rows, vdd_of):
    """The greatest distance from its nearer rail of any node asleep (rows: {corner, v}; vdd_of(corner));
    None when no node has a value."""
    ds = [rail_distance(x["v"], vdd_of(x["corner"])) for x in rows if x["v"] is not None]
    return greatest(ds) if ds else None
