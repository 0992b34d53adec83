# KOMPA

A standard-cell library and a tiled tag-compare / parity macro for SKY130 (sky130A), generated in Python.
Every layout is drawn by our own code (gdstk) from a short cell description; CDL, LEF, Liberty and
Verilog come from the same description. Checks use the kit's own tool setups: Magic DRC (`drc(full)`),
Magic extraction + netgen LVS, ngspice with the kit models.

## Two commands on a fresh machine

    make          # installs the Python packages it imports, then builds and verifies the library and the macro
    make test     # the tests (.ci/run calls this)

`make` runs, for every cell: layout and GDS, CDL, Magic DRC between taps, the kit's KLayout deck
(sky130A_mr.drc, FEOL + BEOL + off-grid), LVS (Magic extraction + netgen), the vector bench on the
extracted netlist (every input vector at tt; the 9 sequential cells have their own bench, `make seq`, the
6 clocked cells theirs, `make dynamic`, and the 5 cells without a logic output none), abutment with every
cell; then LEF / Verilog / CDL (`make views`) and the three macro widths (build, Magic DRC, KLayout DRC,
LVS). It does not characterize (`make lib`), run the Liberty check (`make libcheck`), the blocks (`make
blocks`) or the tests (`make test`). It uses every core of its CPU affinity (J = nproc; `make J=4` sets
it) and ends with one line (kompa/signoff/verdict.py), or, at the first failing step, with the line naming
the cell and the check:

    make: 87 cells built; Magic DRC 87/87, KLayout deck 87/87, LVS 87/87, extracted vectors 67/67 (...), abutment 87/87; macros 3/3 (...); 9 min 12 s

How long it takes on a clean clone (`make bench-make`, commit c8a6d29, rows of reports/bench_ci.md): **9.2 min on
2 cores** (`CORES=0,1`) and **3.7 min on 8 cores** (`CORES=0-7`), each ending with that line (87 cells, every check
passing, macros 3/3).

Needs `magic`, `netgen`, `ngspice` on PATH and `PDK_ROOT` pointing at the folder holding the kit `$PDK`
(default `sky130A`; `/opt/pdk` is taken when PDK_ROOT is unset in CI). The kit's name is read in one place
(kompa/verify/__init__.py `pdk()`); every command checks it before it does anything else (each entry point runs
through `kompa.verify.run_main`, which checks the kit and then runs the body) and ends with one line otherwise (`kompa: error: PDK=nokit: /opt/pdk holds no nokit (PDK_ROOT)`, tests/test_nokit.py).

No test and no CI step writes a committed file: regenerated views go under build/ and are compared there
(tests/conftest.py fails a test run that changes a committed file or leaves a new file outside build/;
`.ci/run` ends with `.ci/tree-clean`, which fails listing the files when `git status --porcelain` is not
empty). `.ci/run` installs what it uses (`make deps`; Debian's make, git, tcl only when missing), runs with
OMP_NUM_THREADS=1 and needs nothing in HOME.

## Targets

| target | what it does |
|---|---|
| `make gds` | build/gds/kompa__<cell>.gds per cell and build/gds/kompa.gds with all cells. A layout is a function of its description alone: the same shapes in the same order and the same GDS bytes in any process, whatever its PYTHONHASHSEED (the router's wire segments iterate in the order they were added; GDS stamped with a fixed time, kompa/draw/layout.py GDS_TIMESTAMP; tests/draw/test_determinism.py). The per-cell steps (LVS, extraction, the sequential cells' KLayout run) write the cell's GDS from its current layout each time (kompa/check/flow.py `cell_gds`: about 3 ms a cell; a file with the same bytes is left untouched), never a file an older layout left |
| `make cdl` | lib/kompa.cdl |
| `make drc` | Magic drc(full); each cell between two tap cells, as a row places it; 0 errors required |
| `make klayout` | the kit's KLayout deck (libs.tech/klayout/drc/sky130A_mr.drc with FEOL, BEOL and off-grid checks) on each cell between two tap cells; 0 errors required (Magic stays the sign-off DRC) |
| `make lvs` | Magic extraction + netgen against the cell's subckt; "Circuits match uniquely" and no property errors |
| `make pex` | extraction with parasitic C to build/pex/<cell>.spice |
| `make sim` | ngspice (tt, 1.8 V, 25 C) on the extracted netlist: every input vector, worst delay at 10 fF |
| `make abut` | every ordered pair of cells side by side (R0 and mirrored), rows flipped to share rails: Magic DRC |
| `make block DESIGN=rtl.v TOP=module [CLOCK=port PERIOD=ns UTIL=%]` | any synthesizable Verilog through Yosys (our Liberty alone) + OpenROAD (our site, taps every 12 sites, PDN, CTS, repair, route, RC), Magic stream-out + DRC, the kit's KLayout deck, netgen LVS, Icarus gate-level vs the RTL, OpenSTA at 3 corners; the same RTL and flow on sky130_fd_sc_hd: build/block/<TOP>/result.json (kompa/blocks/flow.py) |
| `make blocks [BLOCKS="gcd secded"]` | the committed designs (kompa/blocks/designs.py: block_small, secded, secded_dec, gcd, allcells) with their sections of reports/block.md |
| `make macro-block [MACRO_PERIOD=ns]` | the macro as a hard macro: tests/cases/kompa_cmp64.v (four kompa_macro16 + glue in our cells, registers on the CLK fall) through the block flow with the macro's LEF / Liberty / GDS: fixed macro placement, PDN onto the macros' met2 straps, route, merged-GDS Magic + KLayout DRC, LVS with the macro matched against its hand-written reference, Icarus against tests/cases/kompa_cmp64_model.v, OpenSTA at 3 corners with the macro's Liberty and the shortest period: build/block/kompa_cmp64/result.json, reports/macro_block.md (kompa/blocks/macroblock.py; about 100 s) |
| `make orfs [ORFS_DESIGN=secded\|gcd]` | OpenROAD-flow-scripts with `PLATFORM=kompa` (platforms/kompa/) up to route in build/orfs/<design>/, then our Magic DRC, KLayout DRC and netgen LVS on its routed block |
| `make report` | reports/cells.md |
| `make cell CELL=xor2_1` | every step for one cell (any target takes `CELL=a,b`) |
| `make lib` | characterization: our ngspice benches on the extracted cells (parasitic C) at every corner of `kompa/tech.py` CORNERS -> lib/kompa__<corner>.lib (NLDM 7x7, internal energy, pin caps, leakage per state; clocked cells: edge arcs, setup / non-seq constraints; the sequential cells through kompa/char/seqlib.py, see `make seqlib`). One command writes the whole file; a run for some cells (`CELL=`) rewrites their groups and keeps the others as the file has them. `CORNER=` picks corners, `CORNER=all` the kit's 16 NLDM corners (tech.KIT_CORNERS; the 13 not committed go to build/lib/); results cached in build/char/. Cost and accuracy: reports/char_speed.md (all 87 cells, one corner from scratch: 944-1035 CPU s of ngspice, of it 126-132 the nine sequential cells; 3.2x less (tt: 3049 -> 944) than before the runs loaded only their devices, the sequential cells ran in one session each and the constraint searches were chained; the three corners: 3422 CPU s, 75 min on 2 shared cores, at least 28.5 min on 2 idle cores; 15 min is the target); the output is bit-identical run to run. Leakage operating points at gmin 1e-15 S |
| `make lib-check` | the three committed corners from scratch (own cache in build/lib_check/), every cell including the sequential ones, compared byte for byte with lib/; `CELL=` / `CORNER=` regenerate a subset and compare the header and those cells' groups (tests/char/test_char.py runs the whole check in CI, `make test` and `make signoff`: the same command, started with the session's first test in the background at nice 19 so that it takes the cores the other tests leave idle, its test run last and waiting for it; tests/background.py) |
| `make char-validate` | the characterizer on sky130_fd_sc_hd cells (read from $PDK_ROOT at run time) against the kit's Liberty at tt and ss in four variants: the kit's SPICE netlists (the table the target reads), the kit's layouts through our extraction, the same with each transistor's sa / sb from the layout (BSIM4 stress), and that with the older libs.tech/ngspice models; `python3 -m kompa.views.validate --explain` measures one factor at a time: reports/char_validation.md (13 min at J=2) |
| `make corners` | our cells at the kit's 16 NLDM corners (default inv_1, buf_2, xor2_1; `CELL=`): worst delay, leakage, one arc per corner re-simulated by a separate deck: reports/corners.md |
| `make views` | lib/kompa.lef (SITE kompa_core + a MACRO per cell), lib/kompa.v (functional models, specify from the tt Liberty, `USE_POWER_PINS`), lib/kompa.cdl; part of `make` |
| `make datasheets` | docs/datasheets/<cell>.md with the kit twin side by side; layout pictures in build/datasheets/ (KLayout) |
| `make compare` | every static cell with a kit twin (the XOR family and the logic families; `KIT_TWIN` in kompa/bench/compare.py) against its sky130_fd_sc_hd twin (same ngspice bench on our extracted cells, the kit's SPICE netlists and the kit's extracted layouts): reports/compare_hd.md with a before/after table against reports/compare_hd_before.json. The targets read the ratios against the kit's layout extracted like ours (the kit's netlists carry no wiring or junction parasitics; their ratios stay reported, not targets) and "sites to limit": our sites / max(3, floor(0.65 x the twin's sites)), the area rule (1.3x) at twice the kit's height; `CELL=` reruns some cells and merges them into the last full run (build/compare/results.pkl) |
| `make fold [CELL=...]` | the fold search (kompa/bench/fold.py): for a cell (or, without CELL, every cell over its site limit in reports/compare_hd.md, into reports/fold.md) the narrowest placement with two device rows per polarity: each one-row half cut in two at a diffusion token or break, the pieces in the outer and inner rows, the gates sized to the two-row template's strips, in the plain and the tall template; candidates narrowest first through the assembler (placement, poly contacts, routing with every pin reachable), a candidate kept only if its delay (the compare bench at 50 ps and at 20 and 50 fF, against the kit's extracted layout) misses the delay row by no more than the cell's current layout does at each load: its schematic before routing, its routed layout extracted by Magic (build/fold/<cell>/) after; bounded by counts (`--candidates` sizings, `--routes` routings, `--judged` delay-bench runs), no time limit and no random draw; a candidate whose bench shows no output edge or a wrong level (at twice the period, as the compare bench reruns) is refused with that reason. One mux4_1 judgement takes about 90 CPU s (its 6 inputs' vector sequence at two loads), so reports/fold.md holds the other cells and reports/fold_mux4_1.md mux4_1 alone with `--judged 30`. Winners go to build/fold/<cell>.txt; nothing in the library changes without a commit |
| `make char-study [CELL=...] [EVERY=N]` | the characterizer's transient step control against a fine reference (kompa/char/stepstudy.py): every N-th table point of the cells under the committed setting and looser ones, ngspice's iteration and time-point counts and the worst delay / transition / energy-window differences in units of the stated tolerance (reports/char_speed.md, section 8) |
| `make dynamic` / `faults` / `sizing` / `leakage` | the dynamic cells (cmpbit_1, dbuf_1, dor8_1, dor8_cp, dor16_cp, ckdly_1) on extracted netlists: no-glitch, hold droop, sleep, function, CLKd delay -> reports/dynamic.md; `make faults`: the three layout faults of the specification, each a patch (tests/faults/<fault>.patch) applied to a copy of kompa/ under build/faults/<fault>/, the cell built there and its check run (tests/faultkit.py) -> the Faults section of reports/dynamic.md; the conditional-precharge sizing sweep -> reports/sizing_cp.md; per-state leakage -> reports/leakage.md (kompa/bench/dynamic.py): `make leakage [CELL=]` measures the 6 dynamic and the 68 static cells with devices (the 9 sequential cells' leakage depends on the stored bit: lib/, `make seqlib`) at tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95, one operating point per state; all 74 cells in 89 CPU s with their extraction; `CELL=` rewrites those cells' rows and keeps every other row and the macro sections (tests/bench/test_leakage_report.py). The static rows agree with lib/kompa__<corner>.lib leakage_power at the three committed corners: 1542 of 1542 states within 0.04 pW |
| `make libcheck [CELL=...] [CORNER=...]` | every entry type of every cell's Liberty (delays, transitions, internal energy, pin capacitance, leakage per state, clock-to-output, setup / hold / recovery / removal / pulse width, three-state arcs) re-simulated on the extracted cells by the check's own decks at tt_025C_1v80 and ss_100C_1v60 (kompa/signoff/libcheck.py; tolerances there); one FAIL line per point naming cell, pin, entry and corner; the table of entry type x corner, the points checked and failing per corner and every failing line into reports/libcheck.md (targets.toml reads the failing counts; `make test` runs it with its planted damages: tests/signoff/test_libcheck.py); `python3 -m kompa.signoff.libcheck --cell X --every-point` checks every value (every table position) of the named cells instead of the plan's points |
| `make signoff` | the user's CI order in one pytest run (tests/signoff + the foundation, views and dynamic tests): see "Sign-off" below |
| `make damage` | the damage campaign of tests/cases/damages.toml on copies under build/damage/: each damage against the checks named beside it (tests/damagekit.py) |
| `make mutants` | every site of tests/mutants/*.toml (a reduction whose result is judged, reported or written to Liberty: its `max` made `min`, `<` made `<=` and the like) on its own copy of the tracked tree under build/mutants/<site>/, the site's tests run there with pytest, J sites at once -> reports/mutants.md, each site killed (its tests fail) or survived (they pass: an unmet figure, targets.toml reads the count). A site that cannot run (a garbled toml, a find that is not in its file exactly once, a pytest run that crashes or collects nothing, a site's test failing on the unchanged tree) stops the run with one line and leaves the report as it was (tests/mutants.py, tests/test_mutants.py) |
| `make unmet` | reports/unmet.md: targets.toml against the committed reports, one row per figure not met |
| `make bench-ci [CORES=0,1]` | the speed figures measured, never typed: `.ci/run` on a clean clone of the committed HEAD under `taskset -c CORES`, CI=true, an empty HOME; its wall time, CPU seconds, pass counts and the duration of the lib-check test in it (the three committed corners from scratch) -> the rows of reports/bench_ci.md that targets.toml reads (kompa/signoff/benchci.py). A failed run writes its time and "failed (...)": the figure is then unmet as "<minutes>, <commit>, failed run"; a figure whose commit is older than the last change to kompa/, tests/, Makefile, .ci/, lib/, platforms/ or requirements.txt is unmet as "not measured since <commit>" (kompa/signoff/unmet.py `provenance`) |
| `make bench-make [CORES=0,1]` | the same for a newcomer's first `make` on a clean clone (empty HOME): its wall time, CPU seconds and closing line -> reports/bench_ci.md |
| `make unmet-check` | the same list into build/unmet.md, printed, and compared with the committed reports/unmet.md: one line and a non-zero exit when that one is stale (its command ends `.ci/run`) |
| `make release VERSION=x.y` | CHANGELOG.md and reports/unmet.md; refuses with one line while a figure is unmet (the list then goes to build/unmet.md only) |
| `make seq` | the sequential cells (kompa/cells/seq.py: dfxtp_1/2/4, dfrtp_1, dfstp_1, dfrbp_1, edfxtp_1, dlxtp_1, dlclkp_1) on their extracted netlists against their Verilog models (lib/kompa.v under Icarus) on one stimulus at tt and ss: capture, hold of state, asynchronous clear / preset, enable, latch transparency, clock gating without glitch -> reports/seq.md (kompa/bench/seqsim.py) |
| `make seqlib` | their Liberty groups (ff / latch / clock_gating_integrated_cell, clock-to-output and clear / preset tables, setup / hold / recovery / removal, minimum pulse width, clock energy, leakage per state; kompa/char/seqlib.py on the measurements of kompa/bench/seqchar.py): `make lib` for the sequential cells (same job pool, cache build/char/ and Liberty writer; the other cells' groups stay as they are); `CORNER=` picks corners; one ngspice session per cell and corner (the models parsed once, cut to the cell's devices), constraints by bisection on a 0.02 ns grid (a value on an end of the search is an error), pulse widths and the enable's setup / hold the worse of storing 0 and storing 1, internal energy over a window from the related ramp to past every output's settling, each arc the worst of its sensitizing side-input states (definitions: the Liberty header comment, kompa/char/conventions.py): the nine cells at the three corners from scratch in 461-497 CPU s (kompa-seqchar-8, `make lib` on 2 cores; 679 with the machine loaded; earlier figures: reports/char_speed.md, section 6). The kit's dfxtp_1 in `make char-validate` runs through the same code |
| `make seqcompare` | the sequential cells against their sky130_fd_sc_hd twins on the same bench (the kit's netlist and its layout extracted like ours, kompa/bench/compare.py `kit_extracted_text`) -> reports/compare_hd.md, section "Sequential cells"; the same site columns and "vs kit layout" targets as `make compare` |
| `make seqmap` | Yosys `dfflibmap` + `abc` onto the tt Liberty alone: tests/cases/seq_design.v and ORFS's gcd -> reports/seq_map.md |
| `make paper` / `paper-temp` / `paper-noise` | the source paper's domino vs conditional-precharge comparison, temperature sweep and unity noise gain on extracted cells -> reports/paper.md (kompa/bench/paper.py) |

`J=N` sets the number of parallel jobs (default: all cores). Results go under build/ (git-ignored).

## Layout of the code

Packages follow the data. Each imports only from its own layer and the layers above it in this list
(the order of LAYERS in tests/test_architecture.py, which walks every import, also those inside functions,
and fails on a circle or an upward import):

    layer  package           what is in it
    1      kompa/tech.py     the one rule table: layers, rules, the 16-track template, corners
           kompa/errors.py   the one error type (KompaError); run_main and report_failures for every command line
    2      kompa/draw/       layout.py (shapes -> GDS, write_atomic), primitives.py (devices, contacts, rails),
                             cell.py (CellSpec, the description), cdl.py (its netlist), assembler.py (description ->
                             layout), router.py (in-cell li1/met1 router), negotiate.py (the router's fallback)
           kompa/verify/     run_main (the kit checked, then errors.run_main), run_tool / run_tcl (a tool's exit as one
                             line); one thin driver per tool: magic.py (DRC, extraction), netgen.py (LVS), ngspice.py (runs decks,
                             pipe-mode sessions (Session), reads wrdata tables and .subckt ports; models(section,
                             netlist) loads only the devices a netlist names out of the kit's model library: the
                             same numbers, 0.1-0.3 instead of 6 CPU s per run); worst.py (least, greatest,
                             greatest_abs: the one definition of each plain kind, an empty set an error)
    3      kompa/cells/      the library: one module per family (support, xor, dynamic), each defines CELLS
    4      kompa/check/      flow.py, the per-cell flow: GDS, CDL, DRC between taps, LVS, extraction, abutment, reports/cells.md
    5      kompa/bench/      the bench toolkit: deck.py (the device under test, deck header, supplies, PWL / vector /
                             clock / noise stimuli, port map of a dynamic cell), measure.py (wrdata columns, crossings,
                             values between samples, windows, integrals, unity noise gain), toolkit.py (reports that
                             several targets write), reduce.py (the benches' kinds of worst value, the plain ones from
                             kompa/verify/worst.py: `make mutants` swaps them at each listed place); the
                             benches on extracted cells: cellsim.py (every vector; the flow's sim step), compare.py
                             (against the kit's twins), dynamic.py (the dynamic cells; their worst values of many
                             states and cycles: dynjudge.py), paper.py (the source paper)
    6      kompa/char/       characterization: arcs.py (timing arcs of a cell), clocked.py (switch model of clocked cells),
                             seqlib.py (flip-flops, latches, clock gates on kompa/bench/seqchar.py, seqarcs.py (delay
                             tables, energy windows) and seqstate.py: ours and the kit's), characterize.py (ngspice
                             runs, every cell; merge.py: the worst of the stimuli merged into a table point),
                             liberty.py (the writer), conventions.py (what a constraint value and a
                             sequential cell's energy mean: the Liberty header comment, the datasheets),
                             lod.py (sa / sb of each transistor from a layout: `characterize --lod`, validation)
    7      kompa/views/      lef.py, verilog.py, libparse.py (Liberty reader), datasheet.py (python -m kompa.views); libdiff.py
                             (Liberty table comparison), validate.py (the characterizer against the kit: four variants, `--explain`), corners.py
    8      kompa/pnr/        tiler.py (rows, taps, fills, straps), router.py (left-edge channel router), units.py (two rows
                             around a channel)
    9      kompa/macro/      the macro at 8, 16, 32 bits: build.py (generator, DRC, KLayout, LVS), sim.py (benches),
                             vectors.py, char.py (Liberty), views.py (LEF, Liberty, Verilog text), baseline.py (hd
                             through OpenROAD), leakstudy.py, report.py; ref/ (the hand-written LVS references: parts
                             + one top per width); python -m kompa.macro
    10     kompa/blocks/     the block flow (make block / blocks / orfs): flow.py (the steps), synth.py (Yosys; direct map by
                             Liberty function where ABC cannot use the library), libinfo.py (what a Liberty
                             offers), pinaccess.py (cells whose pins OpenROAD's detailed router cannot reach), gatesim.py (netlist vs RTL), pnr.tcl (OpenROAD), report.py, designs.py, bands.py (the macro block's met3-free and stripe bands),
                             orfs.py (platforms/kompa), secded.py (the SECDED RTL and its reference model)
    11     kompa/signoff/    sign-off over every layer: layout.py (KLayout deck, abutment array, LEF against layout,
                             XOR against the kit), sim.py (extracted cells against lib/kompa.v at tt and ss, ties,
                             decap, taps, OpenSTA), libcheck.py + deck_*.py (every Liberty entry type re-simulated; waves.py their
                             waveform arithmetic), unmet.py (targets)
    12     kompa/cli.py      python -m kompa <step> (kompa/__main__.py)
           tests/<package>/  the tests of each package; tests/test_architecture.py the import rules and the
                             scan for planted faults (kompa/ holds none); tests/cases/ inputs the project writes;
                             tests/fixtures/ files from elsewhere; the test machinery that damages copies:
                             tests/damagekit.py (the damage campaign), tests/libdamage.py (Liberty copies),
                             tests/faultkit.py + tests/faults/ (the layout faults as patches), tests/mutants.py +
                             tests/mutants/*.toml (make mutants)

How the data flows:

    cell description (cells) -> layout (draw: assembler, router) -> GDS
      -> DRC / LVS / extraction (check, through verify: magic, netgen)
      -> benches on the extracted netlists (bench, through verify: ngspice)
      -> Liberty (char) and LEF / Verilog / CDL / datasheets (views)
      -> tiles and channels (pnr) -> the macro (macro: build, benches, report, baseline)
      -> blocks through Yosys + OpenROAD with our views (blocks)

## The template

Height 5.44 um (16 tracks of 0.34 um), site `kompa_core` 0.46 x 5.44. met1 rails 0.65 um wide centred on
y = 0 (VGND) and y = 5.44 (VPWR). n-well from mid-height (2.72) to the top. Pins are li1 shapes with a label on a
pin track x = 0.23 + k * 0.46. nfets are nfet_01v8 at L = 0.18 um; pfets are pfet_01v8_hvt, at L = 0.18 um in most cells and
0.15 um in some inverters and buffers (each cell's description states its lengths; lib/kompa.cdl lists them).
Cells carry no taps: `kompa__tap` goes at each row end and every 12 sites; bodies are the VPB/VNB pins.

## Describing a cell

    CellSpec("inv_1", ["A"], ["Y"], n="VGND A Y", p="VPWR A Y", wn=0.65, wp=1.0, function={"Y": "~A"})

A row lists layout columns from left to right: diffusion nets on contact columns and gate nets in between
(`A:0.84` sets a gate's width, `K:0.42:0.5` width and length, `.` leaves a column empty, `. . .` breaks the
diffusion: the next island starts on the contact column four columns on). Each gate is one transistor between
its neighbours, so the CDL is read off the same text. A gate longer than about 0.19 um does not fit between
two contact columns (0.46 um apart: Magic reports diff/tap.2); weaken a device by stacking instead
(`VPWR X:0.42 k0 X:0.42 dn`: the middle column has no contact).

### Two rows per polarity

A half may hold a second, inner row: `ni` (the n row next to the well edge) and `pi` (the p row next to
it). The outer rows `n` / `p` then sit at the rails (strips from `tech.N_OUTER_BOTTOM` up and from
`tech.P_OUTER_TOP` down), the inner ones at the well edge (`tech.N_INNER_TOP` down, `tech.P_INNER_BOTTOM`
up), and a track between the two strips of a half holds poly contacts. The assembler picks that track
from `tech.N_GAP_ROWS` / `tech.P_GAP_ROWS`, the first where the widths fit: n outer <= 0.89 and inner
<= 0.575 (track 4) or 0.55 / 0.915 (track 3); p outer <= 0.845 and inner <= 0.69 (track 11) or
0.505 / 1.03 (track 12). xor2_1 (kompa/cells/xor.py):

    CellSpec("xor2_1", ["A", "B"], ["X"], function={"X": "A ^ B"},
             n="VGND A:0.42 n1 B:0.42 VGND n1:0.42 X",           # NOR pull-downs, n1's pull-down
             ni="X A:0.42 m B:0.42 VGND n1:0.42 X",              # the A.B stack, n1's pull-down
             pi="pp A:1.03:0.16 VPWR B:1.03:0.16 pp n1:1.03:0.16 X",   # the AOI pull-up (output rise)
             p="VPWR A:0.5:0.19 q B:0.5:0.19 n1")                # the NOR's series pull-up

Rules of the four rows (the assembler fails naming the cell and the column otherwise):
- A column carries one gate net per half. Gates of one net in neighbouring rows of a column (n, ni, pi,
  p bottom to top; a row the cell does not have counts as absent) are one poly line with one contact;
  each device keeps its own width and length over its own strip.
- Two gate columns side by side cannot both put a poly contact on the same gap track (0.46 um apart,
  pads 0.27 wide: poly.2). So in a run of gate columns, contacts alternate between the n gap and the p
  gap, which works when the column's net runs through the middle rows (ni and pi) or all four; a gate
  only in an outer row takes its own half's gap.
- A poly line may not pass a strip it does not gate: its column must be clear of that row's diffusion
  (poly.4), so a column that skips a row needs that row's island to end two columns away.
- In two-row cells every licon's li1 is drawn 0.08 wider in x (li.5) instead of taking the grid nodes
  above and below; where two such strips of different nets would face each other two columns apart one
  of them takes the vertical enclosure.
One-row descriptions (no `ni` / `pi`) draw exactly what they drew before (tests/draw/test_rows.py checks
the geometry of every former library cell against tests/cases/one_row_layouts.json).

### Tall strips (`tall=True`)

A cell marked `tall` (and any half without an inner row in a two-row cell) draws each half as one
strip that may fill it: n from `tech.TALL_N_BOTTOM` (0.235 um: the gate's end cap then stays poly.2 / 2
from the cell edge, where the mirrored row below puts its own) up to `tech.N_INNER_TOP`, p from
`tech.TALL_P_TOP` (5.205) down to `tech.P_INNER_BOTTOM`: up to 2.145 um of nfet and 2.305 um of pfet per
gate column, against 1.29 / 1.85 in the one-row template. Contacts start on the tracks next to the rails
(1 and 14); the poly contacts go wherever they fit, for full-height strips the band between the halves
(n up to about 2.04 um with a contact on track 7). The inverters and buffers of drive.py are tall:

    CellSpec("inv_8", ["A"], ["Y"], tall=True, function={"Y": "~A"},
             n="VGND A:1.5 Y A:1.5 VGND A:1.5 Y", p="VPWR A:2.2:0.15 Y A:2.2:0.15 VPWR A:2.2:0.15 Y")

Three gate columns in 5 sites where the kit's inv_8 has eight fingers in 9. A cell is (gate columns + 2)
sites whatever the placement (f gates at the contacted pitch span 0.46 f + 0.25 um of diffusion, 0.135 from
each edge), so height per column is what lowers the width of a single-island cell.

Two rows per half in a tall cell (`tall=True` with `ni` / `pi`): the outer strips start at the same
rail-side limits, and the inner n strip ends at `tech.TALL_N_INNER_TOP` (2.275) so that the band between
the halves holds a poly contact on `tech.TALL_MID_ROW`. A gate line through ni and pi then has its contact
there, and the outer rows of its column may carry another net, each line with its contact in its half's
gap: two stages stacked in one column. buf_1 and clkbuf_1 (drive.py `sbuf`) are 3 sites so:

    CellSpec("buf_1", ["A"], ["X"], tall=True, function={"X": "A"},
             n="VGND n1:0.68 X", ni="VGND A:0.55 n1", pi="VPWR A:0.505:0.18 n1", p="VPWR n1:0.975:0.18 X")

The limits are the contacts': the inner n strip needs 0.55 um to hold a licon on the track grid, which
puts the n gap's contact on track 3 and leaves the outer nfet 0.68; the inner pfet's end cap keeps poly.2
from the p gap's contact (0.505). Only tall cells may put a line through both halves beside another in
its column (tests/draw/test_rows.py plants both limits).

### Pin access (every cell, no hint needed)

Blocks route on met1..met4 (kompa/blocks/pnr.tcl, platforms/kompa), so a router reaches an li1 pin
with an mcon and a met1 pad beside the cell's own met1 and mcons. The in-cell router
(kompa/draw/router.py `search_access`) therefore requires of every routed cell that each signal pin
has an access spot: a node of its li1 on a met1 row with no mcon on the eight nodes around it and no
other net's met1 within one column and row (`access_spots`). The first routing is kept when it
gives every pin a spot (so such cells draw what they drew before); otherwise the first pin without
one gets a met1 spot reserved over one of its contacts (poly contacts first, then diffusion
contacts), the cell is routed again, and so on breadth first (at most 40 routings; the negotiated
fallback does the same with 12). The older `route_hint={"pin_access": ...}` still reserves over a
poly contact before the first routing (the cells that carry it keep their layouts).
tests/views/test_pin_access.py runs OpenROAD's `pin_access` on every row cell in all four
orientations on the block flow's layers and names each cell/pin without an access point (DRT-0073);
tests/draw/test_pin_access_rule.py tests the rule itself.

## Logic families (kompa/cells/drive.py, logic.py, complex.py, arith.py)

Named and pinned as their sky130_fd_sc_hd twins (kompa__nand2_1 is sky130_fd_sc_hd__nand2_1's twin):

| module | cells |
|---|---|
| drive.py | inv_2, inv_4, inv_8, inv_16, buf_1, buf_4, buf_8, buf_16, clkbuf_1, clkbuf_4, clkbuf_16, clkinv_1, clkinv_4, conb_1 (HI and LO); tall except clkinv_1 and conb_1; buf_1 and clkbuf_1 stack their stages in one column |
| logic.py | nand2_1/2/4, nand3_1, nand4_1, nor2_1/2/4, nor3_1, nor4_1, and2_1/2, and3_1, and4_1, or2_1/2, or3_1, or4_1 |
| complex.py | a21oi_1/2, a22oi_1, a211oi_1, a21o_1, a22o_1, o21ai_1/2, o22ai_1, o211ai_1, o21a_1, o22a_1, a2bb2oi_1, o2bb2ai_1 |
| arith.py | mux2_1, mux2_4, mux2i_1, mux4_1, maj3_1, ha_1, fa_1 |

kompa/cells/_rowkit.py holds the shared sizing (`sizes(dn, dp)`: widths by stack depth within what the
mid band allows for staggered poly contacts) and the island helpers. Rules learnt on the way: an internal
net must not share a name with a pin up to case (SPICE ignores case: `a` is `A`; a test checks it); a row
whose diffusion graph has more than two odd-degree nodes needs a diffusion break (`join`); when the
in-cell router cannot finish, another island order usually can (mux4_1, fa_1 say which).

## Tristate cells (kompa/cells/tristate.py)

`einvp_1` (Z = TE ? ~A : 'z) and `ebufn_1` (Z = TE_B ? 'z : A), named and pinned as their kit twins.
A CellSpec's `enable` ({output: expression}) says when an output drives; `function` gives its value
then. What follows from it:
- lib/kompa.v: `assign Z_f = (TE) ? ~A : 1'bz;`, and a six-value path `(TE => Z) = (01, 10, 0z, z1, 1z, z0)`
  from the enable and disable arcs.
- the vector bench (kompa/bench/cellsim.py, the sign-off's extracted-cell bench): every vector twice,
  the output pulled to VGND and then to VPWR through 200 kohm (12 ns steps); a released output must
  follow the pull, a driven one must hold its value against it (tests/cells/test_tristate.py breaks
  the netlist both ways and checks the bench fails).
- Liberty (kompa/char/arcs.py `_tristate`): `three_state` on the output, the data arcs while enabled,
  `three_state_enable` (rise = Z->1, fall = Z->0) and `three_state_disable` (rise = 0->Z, fall = 1->Z,
  scalar 0 transitions, as the kit and OpenSTA read them) on the enable pin, the enable pin's energy
  per value of A, a leakage per state (a released output floats). The bench holds a released output
  at the other rail by a switched 10 kohm pull before it is enabled; the disable delay runs from the
  enable pin's 50 % point until the output current (against the pull) falls to 10 %.
- `make lib CELL=einvp_1,ebufn_1` characterizes only the named cells and puts their groups into the
  committed lib/kompa__<corner>.lib; every other cell keeps its group as it is.
- the compare bench: a released output keeps its level on the load, so an enable that drives it to
  the other level is an arc like any other; `make compare CELL=...` without a full previous run merges
  the cells' rows into reports/compare_hd.md.

## Dynamic cells (kompa/cells/dynamic.py)

| cell | pins | what |
|---|---|---|
| `cmpbit_1` | A AN B BN -> Z | one compare leg: Z (the shared dynamic node, an nfet drain) is pulled low when A != B (A.BN + AN.B stacks) |
| `dbuf_1` | A CLK -> X | footless domino buffer with keeper: precharge pfet on CLK (low = precharge) |
| `dor8_1` | A0..A7 CLK -> X | 8-input footless domino OR with keeper |
| `dor8_cp`, `dor16_cp` | A0..A7 / A0..A15 CLK CLKd SLEEP -> X | conditional-precharge OR: dn pulled up only through pfet(CLKd) + nfet(CLK) in series, i.e. for Td after CLK rises; keeper; SLEEP = 1 holds dn low (X = 1) |
| `ckdly_1` | CLK -> CLKd | CLKd = CLK delayed by Td (tt 258 ps, ss 462 ps, ff 168 ps) |

X of the CP cells is static: it rises as soon as an input rises and falls only at a CLK rise after every
input went low. Sizes, the sweep that chose them and the benches: reports/sizing_cp.md, reports/dynamic.md,
reports/leakage.md (`make sizing`, `make dynamic`, `make faults`, `make leakage`).

## The macro (kompa_macro8, kompa_macro16, kompa_macro32)

    make macro [WIDTH=8]  # build/macro/kompa_macro<W>.{gds,lef}, the LEF copied to lib/, Magic DRC, KLayout DRC, netgen LVS
                          # (the tests build into build/macro/ only and compare lib/kompa_macro<W>.lef with it)
    make macro-vectors    # every cycle of tests/cases/kompa_macro<W>.vec on the extracted macro (ngspice, 200 MHz;
                          # 8 bits ~5 min, 16 ~13 min, 32 ~50 min)
    make macro-glitch macro-sleep macro-leakage   # no-glitch, sleep check (.op, 64 states), sleep leakage at 3 corners
    make macro-char macro-check   # Liberty lib/kompa_macro<W>__<corner>.lib + the Verilog specify; an independent re-simulation
    make macro-baseline macro-leakstudy macro-report   # hd baseline through OpenROAD; reports/macro.md, reports/leakage.md
    make macro-vectorfile macro-model   # tests/cases/kompa_macro<W>.vec and lib/kompa_macro<W>.v (+ Icarus on the vectors)

Every macro step takes WIDTH (8, 16, 32 or a comma list; default all three). kompa/pnr/tiler.py (rows, taps,
fills, straps), kompa/pnr/router.py (left-edge channel router with doglegs: each track a met3 and a met1 layer at one y, met2 verticals),
kompa/pnr/units.py (units of two rows around a channel, pin access, feedthroughs), kompa/macro/build.py (the
generator), kompa/macro/sim.py (benches), kompa/macro/char.py (characterization), kompa/macro/baseline.py (the
sky130_fd_sc_hd baseline: Yosys, OpenROAD, OpenSTA, Magic extraction with the kit's cell layouts). kompa/macro/leakstudy.py
(the XOR options, and each macro's sleep leakage cell by cell: reports/leakage.md). The LVS
references are hand-written: kompa/macro/ref/parts.spice (bit slice, parity node, clock part) and
kompa/macro/ref/kompa_macro<W>.spice; the Verilog models lib/kompa_macro<W>.v run on the same vectors under
Icarus (tests/macro/test_macro.py).

## Blocks: any RTL on our cells (`make block`)

    make block DESIGN=tests/cases/secded.v TOP=secded
    make block DESIGN=tests/fixtures/gcd.v TOP=gcd CLOCK=clk PERIOD=5

Synthesis uses whatever the Liberty offers: dfflibmap for flip-flops, ABC for logic, and where ABC
cannot use the library (no AND/OR basis, as today: XOR family, inverters, buffers) each of Yosys's
gates goes onto the smallest cell of the same Liberty function. Tap, fill, decap and the dynamic cells
are never chosen (dont_use rules from the cell kinds). A design that needs flip-flops stops with
`no flip-flop in the library: ...` until the library has them; one that needs a gate the library lacks
stops with `... does not map onto ...: no cell for N x $_AND_`. Taps: a kompa__tap at each row end
and every 12 sites in every row; a netlist cell wider than 11 sites widens the pitch to its width + 1
(it sits alone between two taps, as in kompa/pnr/tiler.py) and cells wider than the gap are kept
from buffering and sizing. result.json keys: cells, cell_area_um2, die_area_um2, utilization,
route_drc, magic_drc, klayout_drc, lvs, sim_pass, sim_fail, wns_ns / tns_ns per corner, fmax_mhz,
leakage_nw, power_mw, runtime_s, and the same under "hd" (sky130_fd_sc_hd, same RTL and flow).
A flavour that stops early carries "error" instead.

ORFS: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<config with PLATFORM = kompa> PLATFORM_DIR=$PWD/platforms/kompa`
(`make orfs` does it in build/orfs/). platforms/kompa/config.mk reads lib/kompa.lef, lib/kompa__*.lib and
build/gds/kompa.gds where they lie, the kit's technology LEF, and sky130's RC from the kit platform of
$FLOW_HOME. ORFS's own synthesis maps both configs (secded: tests/cases/secded.v; gcd: ORFS's gcd RTL and SDC)
onto our Liberty, and both route with route 0, Magic 0, KLayout 0, LVS match (reports/block.md, ORFS
section; wall time under load on 2 threads: secded 5 min (26 min with the old straps: the detailed router went on to its 25th iteration, now it ends after 4), gcd 12 min).

Two things that made the sign-off disagree with a router at 0 violations (both fixed where they arose):
- kompa/blocks/pnr.tcl writes the DEF and the netlists before `extract_parasitics`: the RC extraction
  orders each net's wire and drops the detailed router's patches (the DEF's `RECT` items that bring a
  short met3 jog up to met3.6's 0.24 um2). secded_dec had three via3-met3-via2 jogs of 0.19 um2 without
  their patches: Magic 15 / KLayout 3 met3.6 errors, now 0 / 0.
- platforms/kompa/pdn.tcl puts the met4 straps wholly inside the core, met3's spacing from its edges
  (straps.tcl, centred, every half pitch as pdngen alternates the two nets). With the kit platform's
  fixed offset the last strap of ORFS secded hung 0.11 um over the core edge and its via stack's met3
  came 0.225 um from three met3 I/O pins; pin and PDN are both fixed shapes, which neither the pin
  placer nor the router checks against each other: Magic 42 / KLayout 6 met3.2 errors, now 0 / 0.


## Sign-off (`make signoff`; `make test` runs the same tests)

For every cell `kompa.cells.names()` returns (a new cell is picked up without any change here):

| check | where |
|---|---|
| Magic drc(full) 0 errors, each cell between two tap cells | tests/check/test_foundation.py |
| the kit's KLayout deck `sky130A_mr.drc` with `-rd feol=1 -rd beol=1 -rd offgrid=1`, 0 errors, each cell between taps | tests/signoff/test_signoff.py (kompa/verify/klayout.py) |
| the abutment array: every cell in rows on a tap grid (a tap column every 12 sites, or the widest cell plus a tap: 28 sites today, the same columns in every row, as OpenROAD's tapcell places them; fill cells up to a tap column), each cell once R0 and once MY, every other row flipped: Magic 0 and KLayout 0 (plus every ordered pair side by side in tests/check) | tests/signoff |
| netgen LVS "match uniquely", no property errors, against lib/kompa.cdl | tests/check/test_foundation.py |
| each cell's port order in its .subckt line of lib/kompa.cdl equals its module's in lib/kompa.v (with USE_POWER_PINS: inputs, VGND VNB VPB VPWR, outputs), so that a netlist instantiating a cell by position means the same pins | tests/views/test_port_order.py |
| ngspice on the Magic-extracted netlist (parasitic C) against the Verilog model lib/kompa.v under Icarus on the same vectors (every input toggled under every assignment of the others), tt_025C_1v80 and ss_100C_1v60 | tests/signoff (kompa/signoff/sim.py) |
| dynamic cells: their own benches (function, no-glitch) at tt (tests/bench/test_dynamic.py) and ss (tests/signoff); ckdly_1 at tt/ss/ff; the three layout faults (patches on copies) each failing its check, the unpatched copy passing | tests/faults/test_faults.py |
| sequential cells: the extracted netlist against the same Verilog models under Icarus at tt and ss on one stimulus (capture, hold of state, asynchronous clear / preset, enable, latch transparency, clock gating without glitch) | tests/bench/test_seqsim.py (kompa/bench/seqsim.py) |
| tiehi / tielo within 1 % of their rail (DC), decap4's VPWR-VGND capacitance within 10 % of the figure its datasheet states (AC, tt and ss), taps tie the wells (VPB on VPWR, VNB on VGND in the extracted tap context) | tests/signoff |
| OpenSTA reads every Liberty corner with no warning | tests/signoff, tests/views |
| lib/kompa.lef, lib/kompa.v, lib/kompa.cdl equal what the generator writes; every committed Liberty (lib/kompa__<corner>.lib, all 87 cells at the three corners) regenerated from scratch into its own cache and compared byte for byte (`make lib-check`; about 3400 CPU s: reports/char_speed.md section 7) | tests/views, tests/char |
| every entry type of every cell's Liberty at tt and ss, at least one table point each (the points rotate so that every corner of every table template is visited), re-simulated by the decks of kompa/signoff/deck_*.py (no code of the characterizer): delay and transition 10 % or 5 ps, capacitance 10 %, internal energy 15 %, leakage 20 % or 1 pW, constraints 0.02 ns; planted damages (each type halved, just past each tolerance on both sides and just inside, rise / fall swapped, a sense flipped, the best alternative for the worst, an ss-only damage) each fail with their line (`make libcheck`); the internal energy's own measurement (the whole settled phase, less C_L * VDD * each rising output's rise: not the characterizer's window), with inv_4's rise_power at [6,6] under the old convention (C_L * VDD^2 off an output short of its rail) planted to fail at tt and ss; reports/libcheck.md counts the points per entry type and cell family, and the entry types named in issue 49 (clock-gate pulse width, setup / hold of the flip-flops other than dfxtp_1, recovery, removal, RESET_B / SET_B pulse widths, clear, preset, sequential and clocked internal energy, three-state disable transitions, clocked constraint tables) each need a point at both corners (unmet otherwise) | tests/signoff/test_libcheck.py, test_libcheck_plan.py, test_energy_convention.py, test_libcheck_coverage.py |
| every LEF pin rectangle lies on layout shapes of the same net and layer (wells: on the n-well / off it) | tests/signoff (kompa/signoff/layout.py) |
| KLayout XOR of diff, poly, li1, met1 of each cell against every sky130_fd_sc_hd cell of the same width (the kit's GDS read at run time): no cell equal to a kit cell; the smallest difference is printed | tests/signoff |

### Damage campaign (`make damage`, tests/signoff/test_damage.py)

tests/cases/damages.toml says each damage and the checks that must catch it; the damage is made on a copy
under build/damage/, never on the sources, and the same checks pass on the undamaged cell:

| damage | caught by |
|---|---|
| li1 shape 0.16 um beside inv_1's A pin (li.3: 0.17) | Magic (li.3) and KLayout (li.3) |
| inv_1's only gate licon removed | LVS (pin mismatch) and the extracted bench (0/3 vectors) |
| cmpbit_1's A and B swapped at the pins | LVS (netlists do not match) and the dynamic function bench |
| buf_2's inner node n1 cut in li1 | LVS and the extracted bench |
| inv_1's LEF pin A moved 0.46 um | the LEF-against-layout check |
| xor2_1's re-simulated Liberty delay table halved | the arc re-simulation (+100 %) |
| W of a21oi_1's nfet_01v8 MN2, then its L, in a copy of lib/kompa.cdl: x1.011 and x0.989 (the kit's netgen tolerance, 0.01, read from sky130A_setup.tcl at run time, plus and minus 0.001) | LVS: a property error naming MN2 (e.g. `w circuit1: 0.9 circuit2: 0.9099 (delta=1.09%, cutoff=1%)`); x1.009 and x0.991 match |
| the same for a21oi_1's pfet_01v8_hvt MP5 | LVS: a property error naming MP5; x1.009 and x0.991 match |
| A1 and B1 of a21oi_1 swapped in its .subckt line of a copy of lib/kompa.cdl | LVS of a block of one a21oi_1 whose reference instantiates it by position: "Top level cell failed pin matching", A1 and B1 marked **Mismatch**; the unswapped copy matches (the cell's own compare matches the swapped copy: netgen matches a lone cell's pins by name) |

The three layout faults of the specification are patches, tests/faults/<fault>.patch, each applied by
tests/faults/test_faults.py (tests/faultkit.py) to a copy of kompa/ under build/faults/<fault>/ with git apply:
dor8_cp's keeper without its only drain contact (the hold-phase droop test: 86.6 % VDD against 3.1 %
unpatched), ckdly_1's inner node n1 not routed (the CLKd delay test: no CLKd edge at tt, ss or ff) and
dor8_cp's CLK and CLKd pins swapped (the output-glitch invariant: X 101.1 % of VDD off its rail after the
inputs fall). `make faults` writes them into reports/dynamic.md.

## Targets and the unmet list (targets.toml, `make unmet`, `make release`)

targets.toml holds one `[[target]]` table per figure (or per family of figures):

    [[target]]
    figure = "{row} area ratio to its sky130_fd_sc_hd twin"   # {row} is replaced by each entry of rows
    max = 1.3                          # or min = ...: met when measured <= max (>= min)
    report = "reports/compare_hd.md"   # the committed report the value is read from
    rows = ["xor2_1", "xor2_2"]        # markdown table: the row whose first cell is the entry ...
    column = "area ratio"              # ... the column with exactly this header (first number in the cell)
    # or: pattern = 'regex with one group'   (the first match's group is the value)

A helper adding a figure adds a table there and has its report state the number. `make unmet` writes
reports/unmet.md (figure, target, measured, report) for every figure not met or not found; `.ci/run` prints
the list at the end of every run (`make unmet-check`: made into build/unmet.md, never into reports/) and fails
with one line when the committed reports/unmet.md is not that list, so commit `make unmet` with any change of
targets.toml or of a report it reads; `make release VERSION=x.y` writes CHANGELOG.md only when the list is
empty and otherwise refuses with one line.

## Time of `.ci/run`

The figures targets.toml reads are measured, never typed: `make bench-ci` runs `.ci/run` on a clean clone of the
committed HEAD under `taskset -c 0,1` with CI=true and an empty HOME and writes its rows of reports/bench_ci.md
(wall time, CPU seconds, result, and from the lib-check test's record its ngspice CPU seconds per cell and corner
and per core) and its profile by phase into reports/ci_profile.md (tests/conftest.py records every test's CPU and
wall seconds; the lib-check test's wall seconds there are its wait at the end, its run having started with the
session). A figure is read with its commit: one whose run failed, or whose commit is older than the last change to
what it measures, is unmet with that reason (reports/unmet.md).

Last measured: **43.8 min, 5241 CPU s, 1605 passed** (commit 140c2cf, `make bench-ci CORES=0,1`; a one-core
fold-search job on core 7 for its first 33 min, a 51-CPU-s one on core 6 near its start); the lib-check in it ngspice
10.8 CPU s per cell and corner (2811 CPU s). Before it: 50.7 min, 6053 CPU s, 1323 passed at 5fbc68d (a one-core
fold-search job on core 7 throughout); the lib-check 12.7 CPU s per cell and corner. Before that: 51.4 min, 6132 CPU s, 1265 passed at e1dcda5, nothing else running; the lib-check 3503 CPU s (ngspice
13.0 per cell and corner). The same suite at
c8a6d29 took 43.5 min and 5204 CPU s: on this machine on 2026-12-18 the phases whose code did not change took
5-28 % more CPU than then (reports/ci_profile.md), and the lib-check 19 % more. Since 14f2ab9 the
whole-library lib-check starts in the background of the other tests (tests/background.py, nice 19, in the test
process's session), so the tests keep both cores busy (CPU / wall 1.99-2.00, reports/ci_profile.md):

| run (`make bench-ci CORES=0,1`) | wall time (min) | CPU s | tests |
|---|---|---|---|
| 249bb1e, the lib-check in the foreground; a 6-core run of the suite shared the machine for most of it | 62.7 | 6853 | 1225 passed |
| 5f706a0, the lib-check in the background (then in a session of its own, see tests/background.py); alone | 43.5 | (profile: 5195) | 1237 passed, 3 failed (tests/test_clean_tree.py, fixed in 8201814) |
| c8a6d29, alone | 43.5 | 5204 | 1240 passed |
| 6d6ed4c, a one-core fold-search job on core 7 throughout | 50.4 | (profile: 6020) | 1247 passed |
| e1dcda5, alone | 51.4 | (profile: 6132) | 1265 passed |
| 5fbc68d, a one-core fold-search job on core 7 throughout | 50.7 | 6053 | 1323 passed |
| 140c2cf, a one-core fold-search job on core 7 for the first 33 min | 43.8 | 5241 | 1605 passed |

One thread per ngspice run (issue 22), on 2 cores (`taskset -c 0,1`, fresh clones, empty HOME):

| run | wall time (min) | lib-check test (s) | tests |
|---|---|---|---|
| 2b6adba, before: ngspice on its default 2 threads (by hand: `CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`; cores 2-7 busy with four helpers' test runs) | 53.5 | 1748 | 1017 passed |
| 03929cb, after: one thread per run (`make bench-ci`; cores 2-7 mostly idle) | 43.4 | 1429 | 1077 passed |
| ab5d6e7 on 6 cores (`taskset -c 2-7`, by hand, cores 0,1 running the 2-core run above) | 23.8 | 565 | 1077 passed |
| 8fa7c8f (`make bench-ci`; cores 2-7 busy with a 6-core `.ci/run` and helpers' runs the whole time): 8435 CPU s | 78.0 | 2481 | 1105 passed |
| 3f1d26b (`make bench-ci`; nothing else running on the machine): 5175 CPU s, the same tests' work as the row above | 47.7 | 1515 | 1105 passed |

Earlier runs, measured on fresh clones on this 8-core machine (87 cells, 3 macro widths, 5 block designs and the
macro block: about 990 tests then):

| run | wall time (min) | what |
|---|---|---|
| all cores, d645312 | 47.1 | load 10-15 from other jobs; 971 passed, 7 failed (all seven fixed since) |
| all cores, 706c9b5 | 36.4 | nothing else running; 984 passed |
| 2 cores, f427d97 (before the cuts below) | 65.8 | `taskset -c 0,1`, two cores kept free for it; 984 passed |
| 2 cores, 7e3c597 (2,3) | 26.8 | `taskset -c 2,3`, before the whole Liberty was regenerated in CI; 1002 passed, 1 failed (a test not yet updated to the inlined model section, fixed in 90a9113) |
| 4 cores, 90a9113 (4-7) | 21.1 | `taskset -c 4-7`, before the whole Liberty was regenerated in CI; all passed |
| 6 cores, b21dff1 (2-7) | 25.0 | `taskset -c 2-7`, with the whole Liberty regenerated (the lib-check test 576 s); 1004 passed; a 2-core run beside it on cores 0,1 |
| 2 cores: `taskset -c 0,1 bash .ci/run` | 51.4 | fresh clone of 002855e, cores 2-7 running the 6-core run above until its 20th minute and idle after; 1017 passed; the whole Liberty (87 cells x 3 corners from scratch, byte for byte) about 31 min of it |
| 2 cores, ba34225 (6,7; helper branch) | 55.8 | the CI-time cuts alone, cores shared with other helpers' jobs; 988 passed |

What the run spent its time on (the 2-core run of f427d97, per module): sign-off fixture 24.2 min (one KLayout
run and two ngspice runs per cell), tests/bench 9.9 (the sequential benches one after the other), tests/check 8.6
(the pair abutment 5.5, DRC and LVS one cell after the other), tests/char 6.0, tests/blocks 5.2, tests/views 4.2,
tests/cells 3.5, tests/macro 2.4. The cuts, every check still on every cell (CPU seconds measured on this machine):

- ngspice: `.lib "<combined/sky130.lib.spice>" <section>` makes ngspice read every section of the file, 5.9 CPU s
  a run; the section's own lines written into the deck (kompa/verify/ngspice.py `models`) take 0.85 s and give the
  same waveforms bit for bit (tests/verify/test_ngspice_models.py at tt and ss; `make lib-check` of inv_1, xor2_1,
  nand2_1, dbuf_1, dfxtp_1 at the three corners byte-identical). Every ngspice run of the project gains about 5 s.
- KLayout: the kit deck's start-up and rule compilation cost 4.5 CPU s a run, the work on one cell almost nothing;
  every cell's context (between two taps) in one layout, 20 um apart (three times the deck's largest rule
  distance), one run per core, each error given back to the cell it lies in (kompa/signoff/layout.py
  `klayout_batch`): 87 cells 7.5 CPU s instead of 388. A damaged cell gets the same errors in the batch as alone
  (tests/signoff/test_signoff.py), and the damage campaign runs its KLayout and Magic checks through the batches.
- Magic DRC between taps: every context a top cell of one GDS, one Magic session per core (magic.drc_many,
  flow.drc_cells): 87 cells 6.5 CPU s instead of 131, the same error list for a damaged cell as alone
  (tests/check/test_foundation.py).
- Layouts: routing the 87 cells takes 354 CPU s; a run of the suite routes them at the start on every core of the
  CPU affinity (tests/conftest.py, flow.build_layouts) instead of one after the other inside whichever test asks first.
- One after the other -> on every core of the affinity: Magic DRC / LVS of every cell (tests/check), the
  sequential benches at tt and ss (tests/bench/test_seqsim.py), the one-row redraws (tests/draw/test_rows.py);
  the sign-off's vector benches longest first. A cell's parasitic extraction is made once per process and GDS
  (flow.pex_one).

Tried and left: the pair abutment stays O(N^2). The exact reduction (cells whose geometry near an edge is the same
are interchangeable) finds almost no equal edges here: 85 right-edge and 86 left-edge classes of 87 cells for a strip
of 2.54 um (twice nwell spacing), still 75 / 69 for 0.5 um; and the pair layout also checks each cell over itself
flipped (shared rails), which an edge argument does not cover. The pair layouts as top cells of one Magic session
ran slower than one run each; Magic extraction of many cells in one session names nodes and orders capacitors
differently from a run alone, so it is not used.

mux4_1's vector bench (kompa/bench/cellsim.py) stopped at 528.2 ns with "timestep too small" and its retry chain
ran the transient up to four times (`tran 2p`, then step limits 4p, 3p, 5p; the 4p and 3p runs stopped too, at
32.2 and 972.2 ns). The cause (traced step by step through libngspice's sync callback): at 528.2 ns four inputs
(S0, S1, A1, A3) switch together; ngspice 45 registers each PWL source's next corner on its own, with a rounding
of an ulp or two, and keeps the copies as separate breakpoints 2.1e-22 s apart (it merges below 10 * delmin = 2e-22 s
at the 2 ps step limit); the first step after the corner is 0.1 of that gap, 2.1e-23 s, in which Newton cannot
converge (the quiet sources' branch currents are C * dV / dt of rounding noise, against abstol 1e-12 A), and the run
stops on "vs1#branch". The same corner at 28.2 ns passes; the digits of the PWL times, gear / trap, itl4, gmin, and
ngspice's `minbreak` option change nothing. The bench now starts the i-th input's edges i fs late (no two sources
share a corner; 1 fs is 2e-5 of the 50 ps ramp) and writes PWL times with 12 digits instead of 4 (past 100 ns the
50 ps ramps were written as 0 or 100 ps, past 1 us edges moved up to 0.5 ns); one transient, no retry. All 67 cells
at tt and ss (vectors_one, same extraction): every pass count the same; 114 of 134 worst delays the same to 0.01 ps;
the 20 others are the cells whose run goes past 100 ns (the 4-input cells, mux4_1, ebufn_1) where the worst arc
now sees the 50 ps ramp (e.g. mux4_1 453.7 -> 440.1 ps at tt, 683.6 -> 670.1 ps at ss; a22o_1 256.2 -> 267.3 ps at
tt); the 1 fs stagger alone moves no worst delay by 0.01 ps (the 4-input cells at tt with and without it).
mux4_1 CPU (ngspice + Icarus, 2 shared cores): tt 160 -> 118 s, ss 175 -> 108 s; all 67 cells at both corners 864
-> 750 CPU s. reports/cells.md still has the old delays of those cells until `make sim report` runs them again.

`make test` prints the 25 slowest tests. Every ngspice run is one thread (`set num_threads=1` in its folder's
.spiceinit, OMP_NUM_THREADS=1, `OMP_WAIT_POLICY=passive`; tests/verify/test_ngspice.py reads the count from
/proc), has no wall-clock limit (a transient is bounded by its step and iteration counts), and a non-zero exit
of ngspice fails the run with one line; job counts follow the CPU affinity.

## Test data

tests/cases/ holds the inputs the project writes (vector files, RTL of the blocks, damages.toml).
tests/fixtures/ holds files taken from elsewhere, each named in its README with where it came from (gcd.v
from OpenROAD-flow-scripts). The kit's files (GDS, LEF, Liberty, SPICE, decks) are read from $PDK_ROOT at
run time, never copied.

## Packages

Every package the project names was served: gdstk, pytest and matplotlib from requirements.txt; the
sign-off adds none (TOML is read with Python 3.11's tomllib, KLayout runs as the `klayout` program).
