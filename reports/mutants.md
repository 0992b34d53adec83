# Mutants: max and min (and < and <=) swapped at each listed reduction

Made by `make mutants` (tests/mutants.py) from tests/mutants/*.toml (2 files): each site's find text replaced by its swap on a copy of the tracked tree under build/mutants/, the site's tests run there (pytest). killed: the tests fail on the mutant; survived: they pass (an unmet figure: targets.toml).

- sites: 146
- killed: 146
- survived: 0
- CPU s: 257 (every pytest process, the base run included; -j 2)

| site | file | find -> swap | verdict | tests on the mutant |
|---|---|---|---|---|
| reduce: index_of_greatest | kompa/bench/reduce.py | `return greatest(range(len(vals)), key=lambda i: vals[i]` -> `return least(range(len(vals)), key=lambda i: vals[i]` | killed | 2 failed |
| reduce: rail_distance | kompa/bench/reduce.py | `return min(abs(v), abs(vdd - v))` -> `return max(abs(v), abs(vdd - v))` | killed | 2 failed, 1 passed |
| macro char: a bit's A -> MATCH fall, the slower edge | kompa/macro/char.py | `greatest((m1, m2))` -> `min((m1, m2))` | killed | 2 failed |
| macro char: the slowest bit of the bit sweep | kompa/macro/char.py | `return out, index_of_greatest(out["a_match_fall"])` -> `return out, min(range(len(out["a_match_fall"])), key=out["a_match_fall"].__getitem__)` | killed | 2 failed |
| macro char: Liberty delay of a table point | kompa/macro/char.py | `"delay": greatest(ds)` -> `"delay": min(ds)` | killed | 2 failed |
| macro char: Liberty transition of a table point | kompa/macro/char.py | `"transition": greatest(trs)` -> `"transition": min(trs)` | killed | 2 failed |
| macro check: the slowest bit against the Liberty | kompa/macro/char.py | `i = index_of_greatest(d)` -> `i = min(range(len(d)), key=d.__getitem__)` | killed | 2 failed |
| macro vectors: slowest CLK -> MATCH | kompa/macro/sim.py | `greatest(delays_m) * 1e12` -> `least(delays_m) * 1e12` | killed | 2 failed |
| macro vectors: slowest A -> PAR | kompa/macro/sim.py | `greatest(delays_p) * 1e12` -> `least(delays_p) * 1e12` | killed | 2 failed |
| macro glitch: MATCH held high, the lowest sample | kompa/macro/sim.py | `worst = least(vals) if m` -> `worst = greatest(vals) if m` | killed | 2 failed |
| macro glitch: MATCH held low, the highest sample | kompa/macro/sim.py | `if m else greatest(vals)` -> `if m else least(vals)` | killed | 2 failed |
| macro sleep: dynamic nodes, the farthest from a rail | kompa/macro/sim.py | `return greatest(dyn), greatest(stat), bad` -> `return least(dyn), greatest(stat), bad` | killed | 2 failed |
| macro sleep: static nodes, the farthest from a rail | kompa/macro/sim.py | `return greatest(dyn), greatest(stat), bad` -> `return greatest(dyn), least(stat), bad` | killed | 2 failed |
| macro sleep: a node's distance to the nearer rail | kompa/macro/sim.py | `d = rail_distance(r[n], vdd)             dyn.append(d)` -> `d = abs(r[n])             dyn.append(d)` | killed | 2 failed |
| macro leakage: greatest | kompa/macro/sim.py | `"leakage_W_max": greatest(leak)` -> `"leakage_W_max": least(leak)` | killed | 2 failed |
| macro leakage: least | kompa/macro/sim.py | `"leakage_W_min": least(leak)` -> `"leakage_W_min": greatest(leak)` | killed | 2 failed |
| dynamic hold: droop, the lowest dn | kompa/bench/dynamic.py | `droop = vdd - least(seg)` -> `droop = vdd - greatest(seg)` | killed | 2 failed |
| dynamic hold: the highest X | kompa/bench/dynamic.py | `"x_max": greatest(window(w, "X", t_start, t_end))` -> `"x_max": least(window(w, "X", t_start, t_end))` | killed | 2 failed |
| dynamic glitch: a state's greatest deviation | kompa/bench/dynamic.py | `dev = greatest(abs(x - exp * vdd) for x in xs)` -> `dev = least(abs(x - exp * vdd) for x in xs)` | killed | 2 failed |
| dynamic glitch: dn_min | kompa/bench/dynamic.py | `"dn_min": least(dn)` -> `"dn_min": greatest(dn)` | killed | 2 failed |
| dynamic glitch: dn_max | kompa/bench/dynamic.py | `"dn_max": greatest(dn)` -> `"dn_max": least(dn)` | killed | 2 failed |
| dynamic glitch: the worst state | kompa/bench/dynjudge.py | `greatest(r["max_dev_frac"] for r in res)` -> `min(r["max_dev_frac"] for r in res)` | killed | 2 failed |
| dynamic ckdly: Td, the slowest cycle | kompa/bench/dynjudge.py | `greatest(t - ref(k) - edge / 2 for k, t in enumerate(edges, 1))` -> `min(t - ref(k) - edge / 2 for k, t in enumerate(edges, 1))` | killed | 2 failed |
| dynamic sleep: the node farthest from a rail | kompa/bench/dynjudge.py | `return greatest(ds) if ds else None` -> `return min(ds) if ds else None` | killed | 2 failed |
| dynamic sizing: a point's slower delay | kompa/bench/dynamic.py | `greatest((tt["t_eval_ps"], tt["t_pre_ps"]))` -> `least((tt["t_eval_ps"], tt["t_pre_ps"]))` | killed | 2 failed |
| dynamic sizing: the CP point of the lowest score | kompa/bench/dynamic.py | `least(keep, key=lambda p: p["score"])` -> `greatest(keep, key=lambda p: p["score"])` | killed | 2 failed |
| dynamic contention: the dn bump | kompa/bench/dynamic.py | `r["dn_bump"] = greatest(` -> `r["dn_bump"] = least(` | killed | 2 failed |
| dynamic contention: the X dip | kompa/bench/dynamic.py | `r["x_dip"] = vdd - least(` -> `r["x_dip"] = vdd - greatest(` | killed | 2 failed |
| measure: a time past the data fails | kompa/bench/measure.py | `if ts and t <= ts[-1] + END_SLACK * abs(ts[-1]):` -> `if ts:` | killed | 1 failed |
| reduce: slowest_arc | kompa/bench/reduce.py | `return greatest(pairs) if pairs` -> `return least(pairs) if pairs` | killed | 4 failed |
| cellsim: worst delay of reports/cells.md | kompa/bench/cellsim.py | `worst = slowest_arc(delays)` -> `worst = min(delays) if delays else (None, "")` | killed | 2 failed |
| compare: worst delay of a cell | kompa/bench/compare.py | `"delay": slowest_arc(delays)` -> `"delay": min(delays)` | killed | 2 failed |
| compare: worst slew of a cell | kompa/bench/compare.py | `"slew": slowest_arc(slews)` -> `"slew": min(slews)` | killed | 2 failed |
| seqcompare: worst setup | kompa/bench/seqcompare.py | `greatest(vals[k] for k in vals if k.startswith("setup"))` -> `min(vals[k] for k in vals if k.startswith("setup"))` | killed | 2 failed |
| seqcompare: worst hold | kompa/bench/seqcompare.py | `greatest(vals[k] for k in vals if k.startswith("hold"))` -> `min(vals[k] for k in vals if k.startswith("hold"))` | killed | 2 failed |
| seqcompare: our clock-to-output, the worse edge | kompa/bench/seqcompare.py | `greatest((o["rise"], o["fall"]))` -> `min((o["rise"], o["fall"]))` | killed | 2 failed |
| seqcompare: the kit's clock-to-output, the worse edge | kompa/bench/seqcompare.py | `greatest((k["rise"], k["fall"]))` -> `min((k["rise"], k["fall"]))` | killed | 2 failed |
| corners: worst delay of a cell | kompa/views/corners.py | `return greatest(vals) if vals else None` -> `return min(vals) if vals else None` | killed | 2 failed |
| datasheet: worst delay of an arc over its when groups | kompa/views/datasheet.py | `worst[key] = greatest((worst.get(key, -1e9), v))` -> `worst[key] = min((worst.get(key, 1e9), v))` | killed | 2 failed |
| datasheet: our greatest input capacitance and worst delay | kompa/views/datasheet.py | `fmt(greatest(ours.values()))` -> `fmt(min(ours.values()))` | killed | 2 failed |
| datasheet: the kit's greatest input capacitance and worst delay | kompa/views/datasheet.py | `fmt(greatest(kit.values()))` -> `fmt(min(kit.values()))` | killed | 2 failed |
| libdiff: the worst of the when arcs against an unconditional reference | kompa/views/libdiff.py | `(greatest if how == "max"` -> `(min if how == "max"` | killed | 2 failed |
| libdiff: worst difference, least magnitude | kompa/views/libdiff.py | `w = greatest(sel, key=lambda r: abs(r[5]))` -> `w = min(sel, key=lambda r: abs(r[5]))` | killed | 2 failed |
| libdiff: worst difference, greatest signed value | kompa/views/libdiff.py | `w = greatest(sel, key=lambda r: abs(r[5]))` -> `w = greatest(sel, key=lambda r: r[5])` | killed | 2 failed |
| libdiff: worst absolute difference | kompa/views/libdiff.py | `greatest(abs(r[4] - r[3]) for r in sel)` -> `min(abs(r[4] - r[3]) for r in sel)` | killed | 2 failed |
| libdiff: worst absolute difference, signed | kompa/views/libdiff.py | `greatest(abs(r[4] - r[3]) for r in sel)` -> `abs(greatest(r[4] - r[3] for r in sel))` | killed | 2 failed |
| libdiff: an entry one side lacks fails | kompa/views/libdiff.py | `    if lost: ` -> `    if False: ` | killed | 3 failed |
| validate explain: worst delay difference | kompa/views/validate.py | `_pct(greatest(d))` -> `_pct(min(d))` | killed | 2 failed |
| validate explain: worst transition difference | kompa/views/validate.py | `_pct(greatest(t))` -> `_pct(min(t))` | killed | 2 failed |
| char: merged delay / transition point, the greatest | kompa/char/merge.py | `if power else greatest((cur, val))` -> `if power else min((cur, val))` | killed | 2 failed |
| char: merged energy point, the greatest magnitude | kompa/char/merge.py | `return greatest_abs((cur, val)) if power` -> `return min((cur, val), key=abs) if power` | killed | 3 failed |
| char: merged energy point, the greatest signed value | kompa/char/merge.py | `return greatest_abs((cur, val)) if power` -> `return greatest((cur, val)) if power` | killed | 3 failed |
| char: constraint point over its histories | kompa/char/merge.py | `return new if old is None else greatest((old, new))` -> `return new if old is None else min((old, new))` | killed | 2 failed |
| char: pin rise capacitance | kompa/char/merge.py | `"rise": greatest(d["rise"])` -> `"rise": min(d["rise"])` | killed | 2 failed |
| char: pin fall capacitance | kompa/char/merge.py | `"fall": greatest(d["fall"])` -> `"fall": min(d["fall"])` | killed | 2 failed |
| seqlib: stored bits joined, scalar | kompa/char/seqlib.py | `j["value"] = greatest((a, b))` -> `j["value"] = min((a, b))` | killed | 2 failed |
| seqlib: stored bits joined, per table point | kompa/char/seqlib.py | `[[greatest((x, y)) for x, y in zip(ra, rb)]` -> `[[min((x, y)) for x, y in zip(ra, rb)]` | killed | 2 failed |
| seqlib: the scalar constraint of an edge | kompa/char/seqlib.py | `return greatest(c["value"] for c in cons)` -> `return min(c["value"] for c in cons)` | killed | 2 failed |
| paper: a missing plotting package fails | kompa/bench/toolkit.py | `    except ImportError:         raise KompaError(` -> `    except ImportError:         return None         raise KompaError(` | killed | 1 failed |
| macro sleep: an instance that is not a library cell fails | kompa/macro/sim.py | `        except KompaError:             raise KompaError(f"{NAME(w)} sleep bench: instance` -> `        except KompaError:             continue             raise KompaError(f"{NAME(w)} sleep bench: instance` | killed | 1 failed |
| seqarcs: the worst side-input state, delay and transition | kompa/bench/seqarcs.py | `else greatest(vals))` -> `else min(vals))` | killed | 1 failed |
| seqarcs: the worst side-input state, energy of the greatest magnitude | kompa/bench/seqarcs.py | `r.append(greatest_abs(vals) if` -> `r.append(min(vals, key=abs) if` | killed | 1 failed |
| seqarcs: the worst side-input state, energy as the greatest value | kompa/bench/seqarcs.py | `r.append(greatest_abs(vals) if` -> `r.append(greatest(vals) if` | killed | 1 failed |
| macro char: hold completion, the highest MATCH sample | kompa/macro/char.py | `return bool(vals) and greatest(vals) >= 0.9 * vdd` -> `return bool(vals) and min(vals) >= 0.9 * vdd` | killed | 2 failed |
| macro char: hold completion, < for >= | kompa/macro/char.py | `return bool(vals) and greatest(vals) >= 0.9 * vdd` -> `return bool(vals) and greatest(vals) > 0.9 * vdd` | killed | 2 failed |
| leakage report: the lowest SLEEP state | kompa/bench/dynamic.py | `sl = least(v[cn] for st, kind, v in table[c] if kind == "sleep")` -> `sl = greatest(v[cn] for st, kind, v in table[c] if kind == "sleep")` | killed | 2 failed |
| leakage report: parked dn high, least | kompa/bench/dynamic.py | `{least(hi):.1f}..{greatest(hi):.1f}` -> `{greatest(hi):.1f}..{greatest(hi):.1f}` | killed | 2 failed |
| leakage report: parked dn high, greatest | kompa/bench/dynamic.py | `{least(hi):.1f}..{greatest(hi):.1f}` -> `{least(hi):.1f}..{least(hi):.1f}` | killed | 2 failed |
| leakage report: parked dn low, least | kompa/bench/dynamic.py | `{least(lo):.1f}..{greatest(lo):.1f}` -> `{greatest(lo):.1f}..{greatest(lo):.1f}` | killed | 2 failed |
| leakage report: parked dn low, greatest | kompa/bench/dynamic.py | `{least(lo):.1f}..{greatest(lo):.1f}` -> `{least(lo):.1f}..{least(lo):.1f}` | killed | 2 failed |
| leakage report: the saving against dn high | kompa/bench/dynamic.py | `{least(hi) / sl:.1f}x` -> `{greatest(hi) / sl:.1f}x` | killed | 2 failed |
| paper: the worst rise delay of a cell | kompa/bench/paper.py | `k = stuck or greatest(sw, key=lambda k: sw[k]["t_rise_ps"])` -> `k = stuck or least(sw, key=lambda k: sw[k]["t_rise_ps"])` | killed | 2 failed |
| paper: the worst fall delay of a cell | kompa/bench/paper.py | `else greatest(v["t_fall_ps"] for v in sw.values())` -> `else least(v["t_fall_ps"] for v in sw.values())` | killed | 2 failed |
| paper: the noise peak at X | kompa/bench/paper.py | `"x_peak": greatest(x)` -> `"x_peak": least(x)` | killed | 2 failed |
| paper: the dn dip | kompa/bench/paper.py | `- least(dn),` -> `- greatest(dn),` | killed | 2 failed |
| macro report: the no-glitch worst state | kompa/macro/report.py | `greatest(s['deviation_pct'] for s in r['states'])` -> `min(s['deviation_pct'] for s in r['states'])` | killed | 2 failed |
| macro report: the worst arc of the Liberty re-simulation | kompa/macro/report.py | `greatest(x['rel'] for x in r['rows'])` -> `min(x['rel'] for x in r['rows'])` | killed | 2 failed |
| macro report: the worst \|excess\| of the slowest bit | kompa/macro/report.py | `greatest(abs(x['over']) for x in r['worst'])` -> `min(abs(x['over']) for x in r['worst'])` | killed | 2 failed |
| macro report: the worst excess as the greatest signed value | kompa/macro/report.py | `greatest(abs(x['over']) for x in r['worst'])` -> `abs(greatest(x['over'] for x in r['worst']))` | killed | 2 failed |
| leakstudy: least | kompa/macro/leakstudy.py | `"min": least(p)` -> `"min": greatest(p)` | killed | 2 failed |
| leakstudy: greatest | kompa/macro/leakstudy.py | `"max": greatest(p)` -> `"max": least(p)` | killed | 2 failed |
| dynamic UNG: the output noise peak | kompa/bench/dynamic.py | `peaks = [greatest(window(w, f"Xu{k}"` -> `peaks = [least(window(w, f"Xu{k}"` | killed | 2 failed |
| dynamic UNG: the dn dip | kompa/bench/dynamic.py | `round(vdd - least(window(w, f"dnu{k}"` -> `round(vdd - greatest(window(w, f"dnu{k}"` | killed | 2 failed |
| dynamic hold: droop < 10 % made <= | kompa/bench/dynamic.py | `"pass": droop < TOL * vdd` -> `"pass": droop <= TOL * vdd` | killed | 1 failed |
| dynamic glitch: deviation <= 10 % made < | kompa/bench/dynamic.py | `"pass": dev <= TOL * vdd` -> `"pass": dev < TOL * vdd` | killed | 1 failed |
| macro sleep: a dynamic node > 10 % from a rail made >= | kompa/macro/sim.py | `            if d > 0.1 * vdd:                 bad.append(f"A={a:0{hx}x} B={b:0{hx}x}: dynamic` -> `            if d >= 0.1 * vdd:                 bad.append(f"A={a:0{hx}x} B={b:0{hx}x}: dynamic` | killed | 1 failed |
| macro sleep: a static node > 10 % from a rail made >= | kompa/macro/sim.py | `if sleep and d > 0.1 * vdd:` -> `if sleep and d >= 0.1 * vdd:` | killed | 1 failed |
| stepstudy: the largest reference charge | kompa/char/stepstudy.py | `qmax = greatest([0.0] + [abs(` -> `qmax = min([0.0] + [abs(` | killed | 2 failed |
| stepstudy: the largest excess per kind | kompa/char/stepstudy.py | `return {kind: greatest(v, key=lambda e: e[0])` -> `return {kind: min(v, key=lambda e: e[0])` | killed | 2 failed |
| seqchar: 'stay' judged on the greatest deviation | kompa/bench/seqchar.py | `dev = greatest(abs(v - val * vdd) for v in seg)` -> `dev = min(abs(v - val * vdd) for v in seg)` | killed | 2 failed |
| fold: the worse load named in a delay refusal | kompa/bench/fold.py | `_, l = greatest(over)` -> `_, l = least(over)` | killed | 2 failed, 4 passed |
| fold: the winner, the least candidate | kompa/bench/fold.py | `return least(wins, key=lambda t: t[:7])` -> `return greatest(wins, key=lambda t: t[:7])` | killed | 2 failed |
| fold: the reported refusal, the narrowest that got furthest | kompa/bench/fold.py | `return least(stopped, key=lambda t: (t[0], -t[3]))` -> `return greatest(stopped, key=lambda t: (t[0], -t[3]))` | killed | 2 failed |
| paper: an instance's slowest rise | kompa/bench/paper.py | `else greatest(rises)` -> `else least(rises)` | killed | 2 failed |
| paper: an instance's slowest fall | kompa/bench/paper.py | `else greatest(falls)` -> `else least(falls)` | killed | 2 failed |
| dynamic glitch: a cycle out of the band, its greatest deviation | kompa/bench/dynamic.py | `if seg and greatest(abs(x - exp * vdd) for x in seg) > TOL * vdd:` -> `if seg and least(abs(x - exp * vdd) for x in seg) > TOL * vdd:` | killed | 2 failed |
| reduce: span, its ends swapped | kompa/bench/reduce.py | `return least(vals, what=what), greatest(vals, what=what)` -> `return greatest(vals, what=what), least(vals, what=what)` | killed | 3 failed |
| reduce: span, the least taken as the greatest | kompa/bench/reduce.py | `return least(vals, what=what), greatest(vals, what=what)` -> `return least(vals, what=what), least(vals, what=what)` | killed | 3 failed |
| worst: least | kompa/verify/worst.py | `return min(_list(values, what), key=key)` -> `return max(_list(values, what), key=key)` | killed | 4 failed |
| worst: greatest | kompa/verify/worst.py | `return max(_list(values, what), key=key)` -> `return min(_list(values, what), key=key)` | killed | 4 failed |
| worst: greatest_abs as least_abs | kompa/verify/worst.py | `return max(_list(values, what), key=abs)` -> `return min(_list(values, what), key=abs)` | killed | 6 failed |
| worst: greatest_abs as the greatest value | kompa/verify/worst.py | `return max(_list(values, what), key=abs)` -> `return max(_list(values, what))` | killed | 3 failed, 3 passed |
| worst: greatest_abs as the least value | kompa/verify/worst.py | `return max(_list(values, what), key=abs)` -> `return min(_list(values, what))` | killed | 3 failed, 3 passed |
| block flow: WNS | kompa/blocks/flow.py | `return least([0.0, worst], what="slacks")` -> `return greatest([0.0, worst], what="slacks")` | killed | 4 failed, 1 passed |
| block flow: widest used cell of the tap pitch | kompa/blocks/flow.py | `widest = greatest([sites.get(c, 0)` -> `widest = least([sites.get(c, 0)` | killed | 3 failed |
| block flow: tap pitch at least the library's | kompa/blocks/flow.py | `n = greatest([tech.TAP_PITCH_SITES` -> `n = least([tech.TAP_PITCH_SITES` | killed | 3 failed |
| macro block: worse of setup and hold slack | kompa/blocks/macroblock.py | `return least(sta_slacks(d, corner, libs, period, "minperiod"), what=f"slacks at {corner}")` -> `return max(sta_slacks(d, corner, libs, period, "minperiod"))` | killed | 3 failed |
| macro block: a slack of 0 closes (>= 0) | kompa/blocks/macroblock.py | `what=f"slacks at {corner}") >= 0` -> `what=f"slacks at {corner}") > 0` | killed | 1 failed |
| macro block: setup slack limit (< 0) | kompa/blocks/macroblock.py | `if res["worst_slack_ns"][c] < 0:` -> `if res["worst_slack_ns"][c] <= 0:` | killed | 1 failed, 1 passed |
| macro block: hold slack limit (< 0) | kompa/blocks/macroblock.py | `if res["worst_hold_slack_ns"][c] < 0:` -> `if res["worst_hold_slack_ns"][c] <= 0:` | killed | 1 failed, 1 passed |
| macro block: stripes' low clearance (<=) | kompa/blocks/macroblock.py | `res["macro_met3_free_um"][0] + 0.3 <= res["macro_pdn_band_um"][0]` -> `res["macro_met3_free_um"][0] + 0.3 < res["macro_pdn_band_um"][0]` | killed | 1 failed, 2 passed |
| macro block: stripes' high clearance (<=) | kompa/blocks/macroblock.py | `res["macro_pdn_band_um"][1] <= res["macro_met3_free_um"][1] - 0.3` -> `res["macro_pdn_band_um"][1] < res["macro_met3_free_um"][1] - 0.3` | killed | 1 failed, 2 passed |
| macro block bands: covered to the greatest span end | kompa/blocks/bands.py | `cur = greatest([cur, b], what="span ends")` -> `cur = least([cur, b], what="span ends")` | killed | 3 failed |
| macro block bands: widest met3-free band | kompa/blocks/bands.py | `return greatest(gaps, key=lambda g: g[1] - g[0]` -> `return least(gaps, key=lambda g: g[1] - g[0]` | killed | 3 failed |
| macro block bands: lowest stripe edge | kompa/blocks/bands.py | `[least(ys, what="stripe edges"),` -> `[greatest(ys, what="stripe edges"),` | killed | 3 failed |
| macro block bands: highest stripe edge | kompa/blocks/bands.py | ` greatest(ys, what="stripe edges")]` -> ` least(ys, what="stripe edges")]` | killed | 3 failed |
| block report: a <= target met exactly | kompa/blocks/report.py | `(op == "<=" and r > lim)` -> `(op == "<=" and r >= lim)` | killed | 2 failed, 1 passed |
| block report: a >= target met exactly | kompa/blocks/report.py | `(op == ">=" and r < lim)` -> `(op == ">=" and r <= lim)` | killed | 1 failed, 2 passed |
| libinfo: smallest tie cell | kompa/blocks/libinfo.py | `least(cands[v], key=lambda a: a[0], what="tie cells")` -> `max(cands[v], key=lambda a: a[0])` | killed | 2 failed |
| libinfo: smallest twin of a gate | kompa/blocks/libinfo.py | `least(twins, key=lambda b: b[0], what=f"cells of {gate}")` -> `max(twins, key=lambda b: b[0])` | killed | 2 failed |
| libcheck: the plan's largest energy of a table | kompa/signoff/libcheck.py | `greatest(pts, key=lambda q: (abs(q.value), -q.i, -q.j), what="energies of a table")` -> `min(pts, key=lambda q: (abs(q.value), -q.i, -q.j))` | killed | 5 failed |
| libcheck: the plan's power floor (<) | kompa/signoff/libcheck.py | `if abs(pick.value) < POWER_FLOOR * abs(big.value):` -> `if abs(pick.value) <= POWER_FLOOR * abs(big.value):` | killed | 1 failed |
| libcheck: energy of largest magnitude as the least magnitude | kompa/signoff/libcheck.py | `out[p.skey] = greatest_abs(vals)` -> `out[p.skey] = min(vals, key=abs)` | killed | 4 failed |
| libcheck: energy of largest magnitude as the least value | kompa/signoff/libcheck.py | `out[p.skey] = greatest_abs(vals)` -> `out[p.skey] = min(vals)` | killed | 2 failed, 2 passed |
| libcheck: energy of largest magnitude as the greatest value | kompa/signoff/libcheck.py | `out[p.skey] = greatest_abs(vals)` -> `out[p.skey] = max(vals)` | killed | 2 failed, 2 passed |
| libcheck: the largest delay, transition, capacitance, constraint | kompa/signoff/libcheck.py | `out[p.skey] = greatest(vals)` -> `out[p.skey] = min(vals)` | killed | 16 failed |
| libcheck: the tolerance is the larger term | kompa/signoff/libcheck.py | `greatest([rel * abs(measured), ab], what=f"{kind} tolerances")` -> `min([rel * abs(measured), ab])` | killed | 12 failed |
| libcheck: a difference at the limit passes (<=) | kompa/signoff/libcheck.py | `ok = abs(diff) <= lim + 1e-12` -> `ok = abs(diff) < lim + 1e-12` | killed | 1 failed |
| libcheck: the summary's worst ratio | kompa/signoff/libcheck.py | `p, m = greatest(got, key=` -> `p, m = min(got, key=` | killed | 2 failed |
| XOR: the closest kit cell | kompa/signoff/layout.py | `best = least(rows, key=lambda r: r[1], what=f"XOR areas of {cell}")` -> `best = max(rows, key=lambda r: r[1])` | killed | 4 failed |
| deck_seq: the rising load's charge | kompa/signoff/deck_seq.py | `e -= load * vdd * greatest([gain, 0.0])` -> `e -= load * vdd * min([gain, 0.0])` | killed | 2 failed |
| deck_seq: a stay trial's greatest deviation | kompa/signoff/deck_seq.py | `return greatest(abs(x - val * vdd) for t, x in zip(ts, q) if t >= t0)` -> `return min(abs(x - val * vdd) for t, x in zip(ts, q) if t >= t0)` | killed | 2 failed, 2 passed |
| deck_seq: a fallstay trial's greatest value | kompa/signoff/deck_seq.py | `t1 is not None and greatest(x for t, x in zip(ts, q) if t >= t1)` -> `t1 is not None and min(x for t, x in zip(ts, q) if t >= t1)` | killed | 2 failed, 1 passed |
| waves: swing's greatest | kompa/signoff/waves.py | `return greatest(seg, what="samples") - ` -> `return least(seg, what="samples") - ` | killed | 4 failed |
| waves: swing's least | kompa/signoff/waves.py | ` - least(seg, what="samples")` -> ` - greatest(seg, what="samples")` | killed | 4 failed |
| waves: distance to the nearer rail | kompa/signoff/waves.py | `return least([abs(v), abs(v - vdd)])` -> `return greatest([abs(v), abs(v - vdd)])` | killed | 2 failed, 1 passed |
| deck_dyn: the weakest output pull | kompa/signoff/deck_dyn.py | `worst = greatest([worst, least(` -> `worst = least([worst, least(` | killed | 2 failed |
| deck_dyn: the strongest path of a pull | kompa/signoff/deck_dyn.py | `least(sum(R_UNIT[kind] / d.w for d in used) for _, used in ps)` -> `greatest(sum(R_UNIT[kind] / d.w for d in used) for _, used in ps)` | killed | 2 failed |
| unmet: a figure at its max is met (<=) | kompa/signoff/unmet.py | `v <= t["max"]` -> `v < t["max"]` | killed | 2 failed, 1 passed |
| unmet: a figure at its min is met (>=) | kompa/signoff/unmet.py | `v >= t["min"]` -> `v > t["min"]` | killed | 2 failed, 1 passed |
| router: density is the busiest column | kompa/pnr/router.py | `return greatest(per_column + [0]` -> `return least(per_column + [0]` | killed | 2 failed |
| router: a net's span from its leftmost pin | kompa/pnr/router.py | `spans[n] = (least([lo, c]), ` -> `spans[n] = (greatest([lo, c]), ` | killed | 2 failed |
| router: a net's span to its rightmost pin | kompa/pnr/router.py | `greatest([hi, c]))` -> `least([hi, c]))` | killed | 2 failed |
| ci profile: phases by CPU, the largest first | kompa/signoff/ciprofile.py | `key=lambda r: (-r[2], r[0]))` -> `key=lambda r: (r[2], r[0]))` | killed | 2 failed |
| ci profile: the tests with the most CPU | kompa/signoff/ciprofile.py | `key=lambda kv: -kv[1][0])[:top]` -> `key=lambda kv: kv[1][0])[:top]` | killed | 2 failed |
| tiler: the rows' common width is the widest | kompa/pnr/tiler.py | `W = greatest(need + [width or 0], what="row widths")` -> `W = min(need + [width or 0])` | killed | 3 failed |

Survivors: none.
