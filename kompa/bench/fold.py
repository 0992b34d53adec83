"""The fold search (issue 48): the narrowest placement of a cell with two device rows per polarity.

    python3 -m kompa.bench.fold --cell nand2_1[,a21oi_1 ...] [--candidates N] [--routes N] [--no-delay]

A half (n or p) described in one row is folded: its row of tokens (diffusion, gate, diffusion, ...)
is cut in two at a diffusion token (both pieces keep that net: a contact in each row, joined by the
router) or at a diffusion break, one piece goes to the outer row and the other to the inner row (as it
is or reversed). A half that already has an inner row is kept. A shape is a pair of the halves' options
in the plain or the tall template (kompa.draw.cell.CellSpec.tall: a gate line through both inner rows
beside the outer rows' own lines in one column, stages stacked). Shapes go narrowest first (then tall
before plain, then by their text).

A folded row's gates take at most the width its strip allows at the half's poly-contact track
(gap_options: the assembler's anchors and kompa.tech.gap_limits) or one of the widths below it that
the library's two-row cells use (LADDER), never wider than they are; a half's sizing the placement
alone refuses is dropped. Per shape and pair of tracks: first the envelope (every folded row at its
track's limit) on the delay judgement, then the sizings widest first (least sum of ladder steps, at
most SIZINGS): the placement and poly contacts (no routing), the delay judgement, then the assembler's
routing with every pin reachable (wider where the router needs room). The first sizing that routes
narrower than the cell is now is the shape's result; once a shape wins, the other shapes of that
width are tried too (the tie-break), none wider.

The delay judgement runs the compare bench's transient (kompa.bench.compare: 50 ps inputs, the worst
edge) at 20 fF (the delay row's point) and at 50 fF (the drive a block's timing repair counts on)
against the kit's extracted layout: at neither load may the candidate miss the delay row (targets:
1.2) by more than the cell's current layout does (its points in the committed reports/compare_hd.md);
fewer sites must not buy a slower cell. It judges the schematic (its CDL, no wiring) before routing
and the routed layout, extracted by Magic with parasitic C in build/fold/<cell>/, after it: the wires
and junctions slow a folded cell by more than the schematic shows. The search assumes that narrowing
gates does not make the schematic faster (at these loads the output stage's drive dominates): it does
not simulate an envelope's sizings when the envelope is too slow, nor any sizing (of any shape) none
of whose transistors is wider than in one whose schematic was already too slow. The winner is the narrowest candidate that passes; ties: fewer poly
contacts, then less li1 (routing grid nodes), then the rows' text.

Counts bound the search (--candidates: sizings examined, 20000; --routes: routings, 100; --judged:
delay-bench runs, schematic or extracted, 2000: an envelope is a bench run that no sizing count
holds, and mux4_1's search ran over 2.5 h on one core without one); nothing depends on time or
on a random draw (the assembler's own net orders are fixed). The winner's four rows go to
build/fold/<cell>.txt (its name in brackets, tall and the four rows, as TOML) and to the table; nothing
in the library changes without a commit.
"""
import argparse
import itertools
import os
import sys
from dataclasses import replace

from kompa import tech
from kompa.bench.reduce import greatest, least
from kompa.errors import KompaError

MAX_CANDIDATES = 20000           # sizings examined per cell (placement, delay, routing)
MAX_SHAPES = 100000              # shapes made per cell
MAX_ROUTES = 100
MAX_JUDGED = 2000                # delay-bench runs per cell (schematics and extracted layouts)
WORK = os.path.join("build", "fold")


def gap_options(pol, tall=False):
    """[(gap track, outer strip's largest gate width, inner strip's)] of a two-row half, from the
    template: the strips' anchors (kompa.draw.assembler.Placement.anchors; tall: the TALL_ ones)
    and the poly-contact track's limits (kompa.tech.gap_limits)."""
    n0 = tech.TALL_N_BOTTOM if tall else tech.N_OUTER_BOTTOM
    ni1 = tech.TALL_N_INNER_TOP if tall else tech.N_INNER_TOP
    p1 = tech.TALL_P_TOP if tall else tech.P_OUTER_TOP
    out = []
    for j in (tech.N_GAP_ROWS if pol == "n" else tech.P_GAP_ROWS):
        lo, hi = tech.gap_limits(pol, j)
        wo, wi = (lo - n0, ni1 - hi) if pol == "n" else (p1 - lo, hi - tech.P_INNER_BOTTOM)
        if wo > 0 and wi > 0:
            out.append((j, tech.snap(wo), tech.snap(wi)))
    return out


def _trim(toks):
    toks = list(toks)
    while toks and toks[0] == ".":
        toks.pop(0)
    while toks and toks[-1] == ".":
        toks.pop()
    return toks


def pieces(toks):
    """[(first, second)]: the row cut at each diffusion token (both pieces keep it) and at each
    diffusion break ('. . .'), every piece holding a gate and starting and ending on diffusion."""
    out = []
    for i in range(2, len(toks) - 2, 2):
        if toks[i] != "." and "." not in (toks[i - 1], toks[i + 1]):
            out.append((toks[:i + 1], toks[i:]))
    i = 0
    while i < len(toks):
        if toks[i] == ".":
            j = i
            while j < len(toks) and toks[j] == ".":
                j += 1
            out.append((toks[:i], toks[j:]))
            i = j
        else:
            i += 1
    return [(_trim(a), _trim(b)) for a, b in out if len(_trim(a)) >= 3 and len(_trim(b)) >= 3]


# gate widths a folded row tries, below its track's limit (the widths the library's two-row cells
# use: strips that hold their contacts on the track grid); a row tries its limit and every
# ladder width below it; a half's sizing that the placement alone refuses (a contact with no room, a
# gap track the widths do not fit) is dropped before any routing; the sizings of a shape go widest
# first (least sum of steps), at most SIZINGS of them per shape
LADDER = {"n": (0.84, 0.81, 0.75, 0.68, 0.6, 0.55, 0.5, 0.42),
          "p": (1.03, 0.975, 0.9, 0.845, 0.75, 0.69, 0.6, 0.505, 0.42)}
SIZINGS = 400


def ladder(pol, limit):
    """The widths a row tries: its track's limit, then the library's widths below it."""
    return [limit] + [w for w in LADDER[pol] if w < limit - 1e-9]


def sized(toks, wmax, w_default=None):
    """Gate tokens at most wmax wide (a token without a width has w_default, the description's
    default for its polarity; the length kept where the token gives one)."""
    from kompa.draw.cell import parse_gate
    out = list(toks)
    for k in range(1, len(out), 2):
        if out[k] == ".":
            continue
        net, w, l = parse_gate(out[k], w_default or 0.0, 0.0)
        if not w:
            raise KompaError(f"fold: gate token {out[k]!r} has no width and no default")
        w = min(w, wmax)
        out[k] = f"{net}:{w:g}" + (f":{l:g}" if l else "")
    return out


def half_shapes(spec, pol):
    """[(label, outer tokens, inner tokens)] for one half: as it is (label "as now"), and every fold
    of a one-row half: cut (pieces()), either piece outer, the inner one as it is or reversed."""
    outer, inner = getattr(spec, pol).split(), getattr(spec, pol + "i").split()
    out = [("as now", outer, inner)]
    if inner or not outer:
        return out
    for a, b in pieces(outer):
        for o, i in ((a, b), (b, a)):
            for rev in (False, True):
                out.append(("fold", o, list(reversed(i)) if rev else i))
    seen, uniq = set(), []
    for lab, o, i in out:
        key = (" ".join(o), " ".join(i))
        if key not in seen:
            seen.add(key)
            uniq.append((lab, o, i))
    return uniq


def tracks(pol, shape, tall):
    """The gap-track options of one half: [(track, outer limit, inner limit)], or [None] for a half
    kept as it is."""
    return [None] if shape[0] == "as now" else gap_options(pol, tall)


def _half_sizings(spec, pol, shape, tall, track):
    """[(outer text, inner text, steps)] of one half at one gap track: each row at each width of its
    ladder, kept where the placement alone takes it (the other half as the cell has it); a half as
    it is: itself."""
    lab, o, i = shape
    if track is None:
        return [(" ".join(o), " ".join(i), 0)]
    from kompa.draw import assembler as A
    j, wo, wi = track
    out = []
    for a, x in enumerate(ladder(pol, wo)):
        for b, y in enumerate(ladder(pol, wi)):
            dw = spec.wn if pol == "n" else spec.wp
            ot, it = " ".join(sized(o, x, dw)), " ".join(sized(i, y, dw))
            try:
                A.Placement(replace(spec, sites=0, tall=tall, **{pol: ot, pol + "i": it}))
            except A.AssemblyError:
                continue
            out.append((ot, it, a + b))
    return out


def sizings(spec, shape_n, shape_p, tall, track_n, track_p):
    """[(n, ni, p, pi)] row texts of a shape pair at one gap track per folded half, widest first
    (least sum of ladder steps), at most SIZINGS."""
    hn = _half_sizings(spec, "n", shape_n, tall, track_n)
    hp = _half_sizings(spec, "p", shape_p, tall, track_p)
    pairs = sorted(itertools.product(hn, hp), key=lambda t: (t[0][2] + t[1][2], t))
    return [(n, ni, p, pi) for (n, ni, _), (p, pi, _) in pairs][:SIZINGS]


def shapes(spec, limit=MAX_SHAPES):
    """([(est sites, tall, shape n, shape p)], how many there were): the candidates' shapes, narrowest
    first (then the tall template before the plain one, then by text), at most `limit`."""
    if limit < 1:
        raise KompaError("fold: the shape bound must be 1 or more")
    out = []
    for tall in sorted({False, True, bool(spec.tall)}):
        if spec.tall and not tall:
            continue                     # a cell marked tall stays tall
        for sn, sp in itertools.product(half_shapes(spec, "n"), half_shapes(spec, "p")):
            if sn[0] == sp[0] == "as now" and tall == bool(spec.tall):
                continue
            n = max(len(t) for t in (sn[1], sn[2], sp[1], sp[2]))
            est = max(spec.sites, (n + 3) // 2)
            out.append((est, tall, sn, sp))
    out.sort(key=lambda t: (t[0], not t[1], " ".join(t[2][1] + ["|"] + t[2][2]), " ".join(t[3][1] + ["|"] + t[3][2])))
    return out[:limit], len(out)


def placed(spec):
    """The placement and its poly contacts (cheap: no routing); AssemblyError when they fail, or
    when a pin touches no device (nothing could reach it)."""
    from kompa.draw import assembler as A
    nets = {x for d in spec.devices() for x in (d.d, d.g, d.s)}
    missing = [p for p in spec.pins if p not in nets]
    if missing:
        raise A.AssemblyError(f"{spec.name}: pin {', '.join(missing)} touches no device")
    pl = A.Placement(spec)
    return pl, A.assign_poly_contacts(pl, A.gate_groups(pl))


def assemble_measured(spec):
    """(sites, poly contacts, li1 grid nodes, layout) of the assembler's layout of `spec`;
    AssemblyError when it cannot place or route."""
    from kompa.draw.assembler import assemble
    lay = assemble(spec)
    return lay.meta["sites"], lay.meta["poly_contacts"], lay.meta["li_nodes"], lay


def rows_text(spec):
    """The winner as a TOML section: [cell], tall and the four rows."""
    return "\n".join([f"[{spec.name}]", f"tall = {'true' if spec.tall else 'false'}"] +
                     [f"{k:2s} = '{getattr(spec, k)}'" for k in ("n", "ni", "pi", "p") if getattr(spec, k).split()])


JUDGED_LOADS = (20e-15, 50e-15)     # the compare bench's loads the delay judgement reads (50 ps inputs)


def current_ratios(name, path=None):
    """{load: the current layout's delay over the kit's extracted layout} at 50 ps and JUDGED_LOADS,
    from the points table of the committed compare report (kompa.bench.compare.parse_points: the rows
    of 'kompa <cell>' and of the kit's extracted layout, 'hd-x ...'); KompaError when the report or a
    row is missing or does not read."""
    from kompa.bench import compare as B
    path = path or B.REPORT
    got = B.parse_points(path)
    out = {}
    for load in JUDGED_LOADS:
        ours, kit = (got.get((name, side, 50.0, round(load * 1e15, 6))) for side in ("kompa", "hd-x"))
        if not ours or not kit:
            raise KompaError(f"fold: {name} has no delay at 50 ps, {load * 1e15:.0f} fF for itself and the kit's "
                             f"extracted layout in {path}")
        out[load] = ours / kit
    return out


class DelayJudge:
    """A candidate's delay against the kit's extracted layout on the compare bench's own transient
    (kompa.bench.compare.tran_deck: its vector sequence at 50 ps; the worst edge) at each load of
    JUDGED_LOADS (20 fF: the delay row's point; 50 fF: the drive a block's timing repair counts on),
    and the most it may be at each: max(the delay row's target, the current layout's ratio there,
    read from the committed reports/compare_hd.md). The schematic (its CDL, no wiring) is judged
    before routing, the routed layout (Magic extraction with parasitic C) after it."""

    def __init__(self, name):
        from kompa.bench import compare as B
        self.B, self.name = B, name
        self.current = current_ratios(name)
        self.limit = {load: max(B.TARGETS["delay"], r) for load, r in self.current.items()}
        self.kit = self._kit(B.kit_dut(name, extracted=True))

    def _delays(self, dut):
        """{load: worst delay s}, or the reason there is none: the bench's first wrong output level,
        or that no output edge was seen at a load. As the compare bench does (kompa.bench.compare.run),
        a run in which an output has not settled by the end of a step runs again with twice the period."""
        from kompa.verify import ngspice
        B = self.B
        for period in (B.PERIOD, 2 * B.PERIOD):
            deck, steps, files = B.tran_deck(dut, B.REF_SLEW, list(JUDGED_LOADS), period)
            _, data = ngspice.run(deck, f"fold {dut.label}", files=files)
            got = [B.analyse_tran(dut, data[f], steps, load, 0.0, period) for load, f in zip(JUDGED_LOADS, files)]
            if not any(a["fails"] for a in got):
                break
        out = {}
        for load, a in zip(JUDGED_LOADS, got):
            if a["fails"]:
                return f"wrong level at {load * 1e15:.0f} fF (period {period * 1e9:g} ns): {a['fails'][0]}"
            if not a["delay"][0]:
                return f"the compare bench gave no delay at {load * 1e15:.0f} fF"
            out[load] = a["delay"][0]
        return out

    def _kit(self, dut):
        got = self._delays(dut)
        if isinstance(got, str):                  # the reference itself: nothing can be judged
            raise KompaError(f"fold: {dut.label}: {got}")
        return got

    def _verdict(self, dut, what):
        """None when the delay is within the limit at every load, else the reason (the worst load);
        a candidate with a wrong output level or no output edge on the bench is refused, saying so."""
        got = self._delays(dut)
        if isinstance(got, str):
            return f"{what}: {got}"
        over = [(got[l] / self.kit[l] / self.limit[l], l) for l in JUDGED_LOADS if got[l] / self.kit[l] > self.limit[l] + 1e-9]
        if not over:
            return None
        _, l = greatest(over)
        return (f"{what} delay {got[l] / self.kit[l]:.2f} x the kit layout at {l * 1e15:.0f} fF, over "
                f"{self.limit[l]:.2f}")

    def schematic(self, spec):
        from kompa.draw import cdl
        return self._verdict(self.B.Dut(f"fold {spec.name}", spec.full, cdl.subckt(spec), cdl.ports(spec),
                                        spec.inputs, spec.outputs, spec.function, 1.0, spec.enable), "schematic")

    def extracted(self, spec, lay):
        """The routed layout `lay` of `spec` extracted in build/fold/<cell>/ (this worker's folder)."""
        from kompa.verify import magic
        where = os.path.join(WORK, spec.name)
        os.makedirs(where, exist_ok=True)
        gds = os.path.join(where, "candidate.gds")
        lay.write_gds(gds)
        text = open(magic.extract(gds, spec.full, os.path.join(where, "candidate.spice"), pex=True)).read()
        return self._verdict(self.B.Dut(f"fold {spec.name} extracted", spec.full, text,
                                        self.B._ports_of(text, spec.full), spec.inputs, spec.outputs, spec.function,
                                        1.0, spec.enable), "extracted")


def best(wins):
    """The winner of [(sites, poly contacts, li1 nodes, n, ni, p, pi, spec)]: the fewest sites, then the
    fewest poly contacts, then the least li1, then the rows' text (a fixed order)."""
    if not wins:
        raise KompaError("fold: no candidate to choose from")
    return least(wins, key=lambda t: t[:7])


def _cpu():
    """CPU seconds of this process and of the tool processes it waited for (ngspice)."""
    import resource
    me, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + kids.ru_utime + kids.ru_stime


def widths(spec):
    """{transistor: its widths, largest first}: a transistor named by its polarity, gate and the
    nets beside it, which no cut or row changes (parallel fingers share a name: their widths sort)."""
    out = {}
    for d in spec.devices():
        out.setdefault((d.kind, min(d.d, d.s), max(d.d, d.s), d.g, d.l), []).append(d.w)
    return {k: sorted(v, reverse=True) for k, v in out.items()}


def dominated(w, slow_ones):
    """True when some sizing in slow_ones (over the delay limit) has every transistor at least as wide
    as w has it: under the search's assumption (narrower is not faster), w is too slow as well."""
    for f in slow_ones:
        if f.keys() == w.keys() and all(len(f[k]) == len(w[k]) and all(a <= b + 1e-9 for a, b in zip(w[k], f[k]))
                                        for k in w):
            return True
    return False


def envelope(spec, sn, sp, tall, track_n, track_p):
    """The shape at these gap tracks with every folded row at its track's limit (no wider than its
    gates are): every sizing there is as narrow or narrower gate by gate, so none is faster."""
    rows = {}
    for pol, (lab, o, i), tr in (("n", sn, track_n), ("p", sp, track_p)):
        if tr is None:
            rows[pol], rows[pol + "i"] = " ".join(o), " ".join(i)
        else:
            dw = spec.wn if pol == "n" else spec.wp
            rows[pol], rows[pol + "i"] = " ".join(sized(o, tr[1], dw)), " ".join(sized(i, tr[2], dw))
    return replace(spec, sites=0, tall=tall, **rows)


class _Bound(Exception):
    """The delay-run bound reached inside a shape's search."""


def search(name, max_candidates=MAX_CANDIDATES, max_routes=MAX_ROUTES, delay=True, log=print,
           max_judged=MAX_JUDGED):
    """{cell, now, limit, best, winner (spec or None), made, tried, routed, cpu_s, stopped, delay_limit}.

    Shapes go narrowest first; a shape whose envelope (envelope()) misses the delay limit is passed
    over whole; otherwise its sizings go widest first: the placement and poly contacts (no routing),
    then the schematic delay, then the routing; the first sizing that routes narrower than the cell
    is now is the shape's result. Once a shape wins, the other shapes of that width are tried too
    (the tie-break), none wider."""
    from kompa import cells
    from kompa.bench.compare import KIT_TWIN, kit_area, kit_sites, site_limit
    from kompa.check import flow
    if max_routes < 1:
        raise KompaError("fold: --routes must be 1 or more")
    if max_candidates < 1:
        raise KompaError("fold: --candidates must be 1 or more")
    if max_judged < 1:
        raise KompaError("fold: --judged must be 1 or more")
    t0 = _cpu()
    spec = cells.get(name)
    if not (spec.n.split() or spec.p.split()):
        raise KompaError(f"fold: {name} is not described in rows")
    now = flow.layout(name).meta["sites"]
    twin = KIT_TWIN.get(name)
    limit = site_limit(kit_sites(kit_area(twin))) if twin and twin != "tree" else None
    cands, made = shapes(spec)
    judge = DelayJudge(name) if delay else None
    verdicts = {}                         # the schematic's verdict per set of devices
    runs = [0]                            # delay-bench runs (schematic and extracted)

    def bench():
        if runs[0] >= max_judged:
            raise _Bound()
        runs[0] += 1

    def slow(c):
        """Why the schematic is too slow, or None (one bench run per set of devices)."""
        if not judge:
            return None
        # the schematic is the device list alone: placements with the same devices share one run
        key = tuple(sorted((d.kind, min(d.d, d.s), max(d.d, d.s), d.g, d.w, d.l) for d in c.devices()))
        if key not in verdicts:
            bench()
            verdicts[key] = judge.schematic(c)
        return verdicts[key]

    wins, stopped, routed, tried, examined, extracted, bounded = [], [], 0, 0, 0, 0, False
    too_slow = []                         # transistor widths of sizings over the delay limit (widths())
    for i, (est, tall, sn, sp) in enumerate(cands, 1):
        if est >= now or (wins and est > wins[0][0]):
            break
        if routed >= max_routes or examined >= max_candidates or bounded:
            break
        tried += 1
        shape = replace(spec, n=" ".join(sn[1]), ni=" ".join(sn[2]), p=" ".join(sp[1]), pi=" ".join(sp[2]), tall=tall)
        log(f"[{i}/{len(cands)}] fold {name}: {est} sites before routing ({routed} routings so far)")
        why = (0, "no sizing the placement takes")
        done = False
        try:
            for tn, tp in itertools.product(tracks("n", sn, tall), tracks("p", sp, tall)):
                if done:
                    break
                env = envelope(spec, sn, sp, tall, tn, tp)
                try:
                    env_w = widths(env)
                except ValueError as e:       # the description itself (a gate without diffusion beside it)
                    why = max(why, (1, f"placement: {str(e)[:160]}"), key=lambda t: t[0])
                    continue
                if judge and dominated(env_w, too_slow):
                    why = max(why, (2, "schematic delay over the limit at the widest sizing (as narrow as one "
                                       "already too slow)"), key=lambda t: t[0])
                    continue
                r = slow(env)
                if r is not None:
                    too_slow.append(env_w)
                    why = max(why, (2, f"{r} at the widest sizing"), key=lambda t: t[0])
                    continue
                for n, ni, p, pi in sizings(spec, sn, sp, tall, tn, tp):
                    if examined >= max_candidates:
                        why = (6, f"the candidate bound ({max_candidates} sizings examined) reached" + _before(why))
                        done = True
                        break
                    examined += 1
                    c = replace(spec, n=n, ni=ni, p=p, pi=pi, sites=0, tall=tall)
                    w = widths(c)
                    if judge and dominated(w, too_slow):
                        continue              # no transistor wider than in a sizing already too slow
                    try:
                        placed(c)
                    except Exception as e:    # the placement's verdict (AssemblyError): no routing
                        why = max(why, (1, f"placement: {str(e).splitlines()[0][:160]}"), key=lambda t: t[0])
                        continue
                    r = slow(c)
                    if r is not None:
                        too_slow.append(w)
                        why = max(why, (2, r), key=lambda t: t[0])
                        continue
                    if routed >= max_routes:
                        why = (6, f"the route bound ({max_routes} routings) reached" + _before(why))
                        done = True
                        break
                    routed += 1
                    try:
                        sites, pcs, li, lay = assemble_measured(c)
                    except Exception as e:    # the router's verdict (AssemblyError)
                        why = max(why, (3, f"routing: {str(e).splitlines()[0][:160]}"), key=lambda t: t[0])
                        continue
                    if sites >= now:
                        why = max(why, (4, f"routed only at {sites} sites"), key=lambda t: t[0])
                        continue
                    if judge:
                        bench()
                        extracted += 1
                        r = judge.extracted(c, lay)
                        # the wiring's and junctions' load; no pruning by it (another shape wires otherwise)
                        if r is not None:
                            why = max(why, (5, f"{r} ({sites} sites)"), key=lambda t: t[0])
                            continue
                    wins.append((sites, pcs, li, c.n, c.ni, c.p, c.pi, c))
                    wins = [best(wins)]
                    why, done = None, True
                    break
        except _Bound:
            why = (6, f"the delay-run bound ({max_judged} bench runs) reached" + _before(why))
            bounded = True
        if why:
            stopped.append((est, shape, why[1], why[0]))
        if routed >= max_routes or examined >= max_candidates or bounded:
            break
    win = wins[0] if wins else None
    return {"cell": name, "now": now, "limit": limit, "best": win[0] if win else now, "winner": win[7] if win else None,
            "poly": win[1] if win else None, "li": win[2] if win else None, "made": made, "tried": tried,
            "routed": routed, "examined": examined, "cpu_s": _cpu() - t0, "stopped": stopped,
            "delay_limit": judge.limit if judge else None, "delay_runs": runs[0], "extracted": extracted}


def _before(why):
    """What the shape's sizings met before a bound stopped it (the furthest stage), as a suffix."""
    return f"; before it: {why[1]}" if why and why[0] >= 1 else ""


def next_narrower(stopped):
    """Of [(sites before routing, shape, why, how far it got)], the row the table reports: the
    narrowest shape, of those the one that got furthest (6 a bound, 5 the extracted layout's delay,
    4 routed too wide, 3 routing, 2 the schematic's delay, 1 placement), of those the first in the
    search's order."""
    if not stopped:
        raise KompaError("fold: no refused shape to report")
    return least(stopped, key=lambda t: (t[0], -t[3]))


def table(results):
    lines = ["| cell | sites now | search's best | site limit | shapes made / tried, sizings examined, routings, delay runs | CPU s | "
             "winner, or the next narrower candidate and what stopped it |", "|---|---|---|---|---|---|---|"]
    for r in results:
        if r["winner"] is not None:
            what = ("winner (tall): " if r["winner"].tall else "winner: ") + "; ".join(f"{k} {getattr(r['winner'], k)}" for k in ("n", "ni", "pi", "p")
                                          if getattr(r["winner"], k).split())
        elif r.get("error"):
            what = f"not searched: {r['error']}"
        elif r["stopped"]:
            est, c, why, _ = next_narrower(r["stopped"])
            what = f"{est} sites: {why}"
        else:
            what = "no candidate narrower than now"
        lines.append(f"| {r['cell']} | {r['now']} | {r['best']} | {r['limit'] if r['limit'] else '-'} | "
                     f"{r['made']} / {r['tried']} / {r['examined']} / {r['routed']} / {r.get('delay_runs', 0)} | {r['cpu_s']:.1f} | "
                     f"{what.replace('|', '/')} |")
    return "\n".join(lines) + "\n"


REPORT = os.path.join("reports", "fold.md")


def over_limit():
    """The cells over their site limit in the committed reports/compare_hd.md ("sites to limit" > 1)."""
    from kompa.bench.compare import parse_report
    return sorted(n for n, r in parse_report().items() if r.get("sites_to_limit") and r["sites_to_limit"] > 1.0 + 1e-9)


def _one(args):
    """One cell's search in a pool process; a cell the search cannot take (drawn without rows, no
    delay row to judge by) comes back as a row of the table saying so, never as a winner."""
    name, cands, routes, delay, judged = args
    try:
        return search(name, cands, routes, delay=delay, log=lambda m: None, max_judged=judged)
    except KompaError as e:
        from kompa.check import flow
        now = flow.layout(name).meta["sites"]
        return {"cell": name, "now": now, "limit": None, "best": now, "winner": None, "made": 0, "tried": 0,
                "routed": 0, "examined": 0, "cpu_s": 0.0, "stopped": [], "error": str(e)}


def report_text(results, command):
    won = [r for r in results if r["winner"] is not None]
    return (f"# The fold search over the cells above their site limit\n\nWritten by `{command}` "
            f"(kompa/bench/fold.py). {len(results)} cells, {len(won)} with a narrower placement that passes the "
            f"delay judgement (its schematic, then its extracted layout, at 20 and 50 fF).\n\n" + table(results))


def main(argv=None):
    from kompa.verify import cpu_count, run_main
    ap = argparse.ArgumentParser(prog="kompa.bench.fold", description=__doc__.split("\n")[0])
    ap.add_argument("--cell", default="", help="cells, comma-separated (default: every cell over its site limit)")
    ap.add_argument("--candidates", type=int, default=MAX_CANDIDATES,
                    help=f"most sizings examined per cell (default {MAX_CANDIDATES})")
    ap.add_argument("--routes", type=int, default=MAX_ROUTES, help=f"most routings per cell (default {MAX_ROUTES})")
    ap.add_argument("--skip", default="", help="cells left out of the default set, comma-separated (make fold: "
                    "mux4_1, searched on its own with a smaller --judged)")
    ap.add_argument("--judged", type=int, default=MAX_JUDGED,
                    help=f"most delay-bench runs per cell (default {MAX_JUDGED})")
    ap.add_argument("--no-delay", action="store_true", help="skip the delay judgement (a table "
                    "without it says so; its winners are not for adoption)")
    ap.add_argument("-j", type=int, default=0, help="cells searched at once (default: the cores)")
    ap.add_argument("--report", default="", help=f"also write the table here (make fold writes {REPORT})")
    args = ap.parse_args(argv)

    def go():
        from concurrent.futures import ProcessPoolExecutor, as_completed
        from kompa import cells
        from kompa.draw.layout import write_atomic
        skip = [c for c in args.skip.split(",") if c]
        for n in skip:
            cells.get(n)
        names = [c for c in ([c for c in args.cell.split(",") if c] or over_limit()) if c not in skip]
        for n in names:
            cells.get(n)                            # an unknown cell: one line, before any search
        if not names:
            raise KompaError("fold: no cell to search")
        if args.candidates < 1 or args.routes < 1 or args.judged < 1:
            raise KompaError("fold: --candidates, --routes and --judged must be 1 or more")
        todo = [(n, args.candidates, args.routes, not args.no_delay, args.judged) for n in names]
        res = {}
        with ProcessPoolExecutor(max_workers=max(1, min(args.j or cpu_count(), len(todo)))) as ex:
            futs = [ex.submit(_one, t) for t in todo]
            for k, fut in enumerate(as_completed(futs), 1):
                r = fut.result()
                print(f"[{k}/{len(todo)}] fold {r['cell']}: {r['now']} -> {r['best']} sites, {r['routed']} routings, "
                      f"{r['cpu_s']:.0f} CPU s", flush=True)
                res[r["cell"]] = r
        results = [res[n] for n in names]
        for r in results:
            out = os.path.join(WORK, f"{r['cell']}.txt")
            if r["winner"] is not None and not args.no_delay:
                write_atomic(out, rows_text(r["winner"]) + "\n")
            elif not args.no_delay and os.path.exists(out):
                os.remove(out)                  # an earlier run's winner that this run did not find
        print(table(results))
        if args.report:
            cmd = "python3 -m kompa.bench.fold" + (f" --cell {args.cell}" if args.cell else "") + \
                  (f" --skip {args.skip}" if args.skip else "") + \
                  "".join(f" --{k} {v}" for k, v, d in (("candidates", args.candidates, MAX_CANDIDATES),
                                                        ("routes", args.routes, MAX_ROUTES),
                                                        ("judged", args.judged, MAX_JUDGED)) if v != d) + \
                  (" --no-delay" if args.no_delay else "")
            write_atomic(args.report, report_text(results, cmd))
        if args.no_delay:
            print("fold: --no-delay: the delay was not judged; no winner here is for adoption")
        for r in results:
            if r["winner"] is not None:
                where = "" if args.no_delay else f" ({os.path.join(WORK, r['cell'] + '.txt')})"
                print(f"fold: {r['cell']}: {r['now']} -> {r['best']} sites{where}")
            else:
                print(f"fold: {r['cell']}: no narrower placement found ({r['now']} sites)")
        return 0
    return run_main("kompa.bench.fold", go)


if __name__ == "__main__":
    sys.exit(main())
