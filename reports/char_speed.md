# Characterization cost (issue 16)

All CPU figures are ngspice user + system seconds of the child processes (kompa.verify.ngspice now
reports them per run; build/char/<corner>/<cell>.json keeps `cpu_s`). The machine was shared with
up to 7 other helpers the whole time (load average 18-28 on 8 cores), so CPU seconds are the
comparable figure; wall times are given as measured and are 1.5-3 times what an idle machine gives.

The current state (the whole library, 87 cells, profile and changes of this session) is section 7 (the sequential cells: section 6);
sections 1-5 are the earlier steps. Section 8 (issue 25) is the study of the transient step control against a fine
reference and why the characterizer did not become 2x cheaper.

## 1. Profile of kompa-char-3 (the committed characterizer), tt_025C_1v80, all 24 cells

Every batch deck of `make lib` re-run with `rusage` (3 at a time, OMP_WAIT_POLICY=passive):

| | runs | CPU s | share |
|---|---|---|---|
| whole corner | 94 | 2502 | 100 % |
| model load (combined/sky130.lib.spice, about 6.5 CPU s per run here, 2.9 s idle) | 94 | ~620 | 25 % |
| leakage-only runs (almost all of it model load) | 25 | 170 | 7 % |
| table-point transients (5690 points) | | ~1400 | 56 % |
| constraint bisections (333 table points x 10 transients, ~1.4 CPU s per point) | | ~480 | 19 % |
| the dynamic cells (dor16_cp 716, dor8_cp 296, dor8_1 205, cmpbit_1 46, dbuf_1 30) | 40 | 1292 | 52 % |
| par4_1 (32 conditioned arcs, 1568 points) | 12 | 577 | 23 % |

Where the transient time goes: 8.4 M accepted time points for 9020 transients, about 1000 per
transient whatever the edge. The step cap was (input ramp + output estimate) / 100 over the whole
timeline, and a phase lasts ramp + 4 x estimate + 0.3 ns, so most steps fell on flat waveforms; the
truncation-error control never got to choose. Device evaluation is 75-95 % of a transient
(`Matrix load time`); matrix factor and solve are small (KLU).

Measured alternatives (par4_1 and xor2_1 points at tt):

| idea | measured | taken |
|---|---|---|
| error control instead of the cap: reltol 3e-5, trtol 1, cap x16 | 3.7x fewer time points (7099 -> 1939 for 6 points), 2.6x fewer Newton iterations; against a 4x finer reference run: delay 0.18 % / slew 1.2 % worst, the old setting 0.2 % / 1.7 % | yes |
| looser: reltol 1e-4 trtol 1 | 4.2x fewer points, slew 3.3 % off the reference | no (accuracy) |
| one device-evaluation thread (`set num_threads=1`) | 15 % less CPU on a 150-point batch (54 -> 46 CPU s), same results to the last digit | yes |
| OMP_WAIT_POLICY=passive in the driver | the issue's measurement (230 s -> 13 s for a 2-run pair on 2 cores); now set for every run | yes |
| many copies of the cell in one transient (7 loads of one slew row, xor2_1) | 1.09 s for the one 7-copy transient against 0.25 s for the 7 single transients: every copy takes every step any copy needs, and the matrix is 7 times larger | no |
| constraints from one sweep of N copies instead of bisection | CPU grows with N: a 3-8 ps resolution over the 1.5-3 ns search range needs 200-500 copies against 10 single trials | no: bisection kept, its trials made cheaper (step cap 20 -> 50 ps under error control: 24.8 -> 15.8 CPU s for 18 points, values within one bisection step) |
| leakage operating points in the first transient run (`option gmin` switched in the session) | saves one model load per cell (25 runs, ~165 CPU s per corner); the operating points are identical to the last digit | yes |
| `bypass=1` | no repeatable gain (18.2 / 22.5 against 20.3 / 22.2 CPU s) | no |
| larger runs (RUN_COST 150 -> 800 transients per session) | 94 -> ~40 runs per corner (fewer model loads) | yes |

## 2. kompa-char-4: ngspice CPU seconds per cell and corner (from scratch, all 24 cells)

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | kompa-char-3 at tt (profile) | tt ratio |
| dor16_cp | 350.5 | 359.2 | 360.2 | 716 | 2.0x |
| par4_1 | 189.8 | 197.7 | 204.1 | 577 | 3.0x |
| dor8_cp | 132.8 | 140.8 | 136.6 | 296 | 2.2x |
| dor8_1 | 90.5 | 96.1 | 95.0 | 205 | 2.3x |
| xor3_1 | 50.2 | 49.5 | 45.6 | 158 | 3.1x |
| xnor3_1 | 41.7 | 43.5 | 45.5 | 160 | 3.8x |
| dbuf_1 | 26.7 | 27.6 | 27.5 | 30 | 1.1x |
| cmpbit_1 | 24.1 | 28.6 | 25.8 | 46 | 1.9x |
| xor2_2 | 19.6 | 20.3 | 22.0 | 57 | 2.9x |
| xnor2_2 | 18.2 | 18.4 | 19.4 | 52 | 2.9x |
| xnor2_1 | 13.8 | 15.9 | 14.9 | 44 | 3.2x |
| xor2_1 | 12.9 | 13.2 | 13.5 | 44 | 3.4x |
| ckdly_1 | 12.0 | 10.2 | 9.4 | 22 | 1.8x |
| buf_2 | 10.8 | 9.8 | 9.9 | 18 | 1.6x |
| inv_4 | 10.6 | 10.1 | 10.7 | 19 | 1.7x |
| buf_8 | 10.3 | 10.1 | 11.3 | 23 | 2.2x |
| inv_1 | 7.9 | 8.2 | 10.6 | 17 | 2.1x |
| tiehi | 7.4 | 6.4 | 6.8 | 7 | 0.9x |
| tielo | 6.8 | 7.2 | 6.8 | 6 | 0.9x |
| decap4 | 6.4 | 5.7 | 5.7 | 6 | 1.0x |
| **all 24 cells** | **1043** | **1078** | **1081** | **2502** | **2.4x** |

Per cell the cost depends on its arcs and devices, not on the size of the library (each cell is its
own set of runs; nothing is shared between cells but the scheduler): 8-15 CPU s for a one- or
two-input static cell, 40-50 s for a 3-input XOR, 190-200 s for par4_1 (32 `when` arcs) and 350 s
for dor16_cp (16 inputs, 162 constraint points).

Wall times, measured on the shared machine (load 18-28 on 8 cores all the time):

| run | wall | CPU (ngspice + Python) | target | met |
|---|---|---|---|---|
| 24 cells only (before the other 63 and the sequential cells were in `make lib`): the three committed corners from scratch under `taskset -c 0,1`, `-j 2` | 3706 s (62 min) | 3248 s | <= 15 min | no |
| the same CPU on two idle cores (CPU / 2; includes about 110 CPU s of dor8_1 at ss and ff run twice after a driver fix) | >= 1624 s (27 min) | | <= 15 min | no |
| tt_025C_1v80 from scratch, `-j 4`, no affinity (first kompa-char-4 run, RUN_COST 400) | 1031 s | 1140 s | whole library at one corner <= 2 min on 8 cores (960 CPU s if perfectly parallel) | no |
| one corner on 8 idle cores, lower bound (longest cell dor16_cp: 350 CPU s in 3 runs; 1043 CPU s / 8) | >= 130 s | 1043 s | <= 2 min | no (just) |

`make lib-check J=4` (no affinity, same shared machine) after the regeneration: **the three Liberty files
regenerated from scratch into build/lib_check/ are byte-identical to lib/**; 1670 s wall (28 min),
2969 CPU s of ngspice. tests/char/test_char.py::test_lib_check_regenerates_the_committed_corners runs
the same with the CPU affinity's cores: on 2 cores that is the 62 min above here (about 27 min on two
idle cores); it does not fit a 60-minute CI budget on 2 cores next to the other tests (test_dynamic
alone took over 30 minutes there). Also: tests/views test_lib_recharacterization_is_bit_identical
(inv_1, tt, twice from scratch, against lib/) passes, and inv_1, xor2_1, dbuf_1 from scratch into a
second cache at all three corners gave byte-identical cell groups.

## 3. Did the results change? Tolerance and measured differences

The tables come from the same benches (stimuli, windows, thresholds, measures); only the time-step
control changed. Stated tolerance of kompa-char-4 against kompa-char-3 on the same extracted netlist:
delay and transition |difference| <= max(4 %, 5 ps); internal power <= 1 fJ; constraints <= one bisection
step (search range / 512, 3-13 ps); pin capacitance <= 1 %; leakage <= 0.1 %.

Measured on the same extraction (xnor2_1, xnor3_1, dor8_1 at tt, kompa-char-3 run again on today's
cells against kompa-char-4; `python3 -m kompa.views.libdiff OLD NEW`):

| kind | median | worst | worst absolute |
|---|---|---|---|
| delay | 0.10 % | 2.5 % | 2.5 ps |
| transition | 0.31 % | 3.7 % | 4.5 ps |
| internal power | 0.21 % of the table's largest | 52.9 % of a near-zero table (xnor2_1 fall_power) | 0.5 fJ |
| constraint | 0.00 % | 1.6 % | 7.8 ps (one bisection step) |
| capacitance | 0.14 % | 0.6 % | 0.01 fF |
| leakage | 0 | 0 | 0 |

Against the committed Liberty (lib/ at 17baa7c, characterized on older layouts: the committed files were
no longer current for the cells of today, kompa-char-3 on today's extraction already differs from them
by 2.3 % median / 8.7 % worst in delay for the three cells above), every table of the library:

| corner | kind | entries | median | worst | worst absolute | worst at |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | delay | 9653 | 0.27 % | 24.99 % | 0.0496 | kompa__cmpbit_1 cell_fall (5, 0) |
| tt_025C_1v80 | transition | 9653 | 0.32 % | 8.26 % | 0.0156 | kompa__dor8_1 rise_transition (0, 0) |
| tt_025C_1v80 | power | 9653 | 0.46 % | 52.89 % | 0.00685 | kompa__xnor2_1 fall_power (0, 6) |
| tt_025C_1v80 | constraint | 333 | 0.00 % | 1.66 % | 0.00821 | kompa__dor8_1 fall_constraint (2, 1) |
| tt_025C_1v80 | capacitance | 136 | 0.13 % | 3.95 % | 0.000121 | kompa__dor8_1 rise_capacitance  |
| tt_025C_1v80 | leakage | 470 | 0.00 % | 0.01 % | 4.5e-07 | kompa__par4_1 A&B&C&D  |
| ss_100C_1v60 | delay | 9653 | 0.31 % | 19.06 % | 0.067 | kompa__cmpbit_1 cell_fall (6, 0) |
| ss_100C_1v60 | transition | 9653 | 0.30 % | 9.22 % | 0.0218 | kompa__dor8_1 rise_transition (1, 0) |
| ss_100C_1v60 | power | 9653 | 0.50 % | 21.20 % | 0.00549 | kompa__xor2_2 fall_power (0, 5) |
| ss_100C_1v60 | constraint | 333 | 0.00 % | 1.23 % | 0.00821 | kompa__dor16_cp fall_constraint (1, 2) |
| ss_100C_1v60 | capacitance | 136 | 0.18 % | 4.25 % | 0.000118 | kompa__dor8_1 rise_capacitance  |
| ss_100C_1v60 | leakage | 470 | 0.00 % | 0.00 % | 1e-07 | kompa__par4_1 !B&A&C&D  |
| ff_n40C_1v95 | delay | 9653 | 0.25 % | 165.55 % | 0.0347 | kompa__xnor2_2 cell_fall (6, 2) |
| ff_n40C_1v95 | transition | 9653 | 0.31 % | 8.11 % | 0.0077 | kompa__xnor3_1 fall_transition (4, 0) |
| ff_n40C_1v95 | power | 9653 | 0.42 % | 27.56 % | 0.00796 | kompa__xnor2_1 fall_power (0, 6) |
| ff_n40C_1v95 | constraint | 333 | 0.00 % | 3.26 % | 0.00821 | kompa__dbuf_1 fall_constraint (1, 2) |
| ff_n40C_1v95 | capacitance | 136 | 0.11 % | 4.21 % | 0.000112 | kompa__dor8_1 rise_capacitance  |
| ff_n40C_1v95 | leakage | 470 | 0.00 % | 0.00 % | 1e-07 | kompa__par4_1 !A&B&C&D  |

The large relative worst cases are entries of a few picoseconds (delays at slow input slew and light
load, where the output moves while the input is still in its ramp: cmpbit_1, xnor2_2) and internal
power tables whose entries are all near zero. The absolute worst cases are xnor3_1 (whose layout changed
since the committed files: kompa-char-3 on today's extraction differs there as much): cell_fall 67 ps of
1.25 ns (5.4 %, ss), rise_power 7 fJ of 56 fJ (12 %); transitions at most 22 ps of 4.4 ns (0.5 %).

## 4. What was not done

- Constraints still by bisection (10 transients per table point); the sweep the issue suggests
  costs more CPU for the same resolution (section 1). A narrower first bracket from the neighbouring
  table point would save about a third of the constraint CPU; not done.
- Model load is still ~6.5 CPU s per run on this machine (about 40 runs per corner, ~25 % of the
  corner); a reduced model file with only nfet_01v8 / pfet_01v8_hvt was not tried.

## 5. The sequential cells in `make lib` and `make lib-check` (issues 15 and 16)

`make lib` now measures every cell, the nine sequential ones included (kompa/char/seqlib.py on
kompa/bench/seqchar.py, one job per cell and corner in the same pool and cache build/char/, canonical
netlists as for every other cell), and writes the whole Liberty file; `make seqlib` is `make lib` for
the nine. A run for some cells (`CELL=`) rewrites their groups and keeps the other groups as the file
has them. `make lib-check` regenerates from scratch into build/lib_check/ (own cache) and compares;
`CELL=` / `CORNER=` compare the header and those cells' groups.

**Measured** (shared machine, load 11-17 on 8 cores, `-j 2`): `make lib-check J=2
CELL=dfxtp_1,dfxtp_2,dfxtp_4,dfrtp_1,dfstp_1,dfrbp_1,edfxtp_1,dlxtp_1,dlclkp_1,inv_1,nand2_1,fa_1,mux4_1`
(all three corners): *13 cells x 3 corners regenerated from scratch: the header and their cell groups
are byte-identical to lib/*; 2123 s wall, 3825 CPU s of ngspice. The sequential groups compared are
the ones `make seqlib J=2` had written 35 minutes earlier from a separate cache (1533 s wall, 2343 CPU s);
inv_1, nand2_1, fa_1 and mux4_1 reproduce the groups committed by the previous session. Afterwards
the kit validation found the sequential transitions divided by 0.6 (kompa-seqchar-5 fixes it): the
delay tables of the 27 cell-corners were re-run with the fix (every cell_rise / cell_fall / power entry
came out equal to the cached one, checked), the other measurements kept, and the Liberty rewritten;
tests/char/test_char.py::test_lib_check_regenerates_a_latch_and_an_inverter regenerates dlxtp_1 and
inv_1 from scratch at the three corners against these files.

ngspice CPU seconds of the sequential cells (kompa-seqchar-4), the `make seqlib` run / the lib-check run
(CPU seconds grow with the machine's load):

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|
| dfxtp_1 | 58.8 / 83.8 | 61.7 / 84.9 | 55.0 / 76.4 |
| dfxtp_2 | 73.3 / 79.5 | 67.3 / 99.9 | 66.2 / 97.3 |
| dfxtp_4 | 75.8 / 71.0 | 77.1 / 74.7 | 76.9 / 80.6 |
| dfrtp_1 | 108.2 / 148.0 | 112.6 / 141.6 | 109.2 / 134.8 |
| dfstp_1 | 90.7 / 119.9 | 96.5 / 138.3 | 91.5 / 147.6 |
| dfrbp_1 | 143.5 / 180.6 | 150.5 / 183.2 | 145.1 / 178.4 |
| edfxtp_1 | 124.6 / 131.7 | 121.4 / 121.0 | 134.7 / 128.8 |
| dlxtp_1 | 56.9 / 64.4 | 57.9 / 64.4 | 51.2 / 64.3 |
| dlclkp_1 | 45.6 / 58.2 | 44.6 / 52.5 | 46.3 / 49.8 |
| **all 9** | **777 / 937** | **790 / 961** | **776 / 958** |

Combinational cells of the same lib-check run: inv_1 4.6 / 4.7 / 5.3, nand2_1 5.9 / 5.4 / 5.5,
fa_1 54.1 / 52.4 / 53.0, mux4_1 260.8 / 256.1 / 261.3 CPU s (tt / ss / ff).

**Why ff of dfxtp_4 and dfrbp_1 did not finish before.** kompa-seqchar-2 swept each constraint's
offsets as 60-120 copies of the cell in one transient. Copies near the pass / fail boundary go
metastable and force tiny time steps on every copy, so that one run took most of a cell's CPU:
dfrtp_1 at ff 620 CPU s for the cell, its coarse sweep run still going after 6 min of CPU; dfrbp_1
513 (ff), 638 (ss), 813 (tt) CPU s; the runs ran 2.5 times their CPU in wall time on this machine
(dfrtp_1 ff: 1544 s wall for 620 s CPU), and kompa.verify.ngspice stops a run after 1800 s of wall
time ("took longer than 1800 s"). The most likely cause: with the two largest flip-flops' sweeps in
flight next to other helpers' runs, those runs crossed that limit. Not proven: no log of the failed run
was kept, and here both finish (dfxtp_4 207 and dfrbp_1 460-513 CPU s at ff with kompa-seqchar-2). kompa-seqchar-4
runs the sweep's copies one after the other in one ngspice session (kompa.bench.seqchar.run_serial):
the dfrtp_1 ff sweep takes 67 CPU s instead of about 500 with the same nine values, and the longest
ngspice run of any sequential cell is now about a minute.

**The whole `make lib-check`** (every cell, three corners) was not run. From the CPU seconds per cell:
the nine sequential cells 2340-2860 CPU s; the 24 cells of section 2: 3200 CPU s; the other 52
combinational cells are not measured one by one, the four measured above span 5-260 CPU s per corner:
about 1200 CPU s per corner if 25 of them cost like nand2_1 (~8 s), 20 like a 3-4 input AOI / OAI
(~25 s), and fa_1, mux4_1 and five more wide cells 50-260 s: about 3600 CPU s. In all about 9,500 CPU s
(2.6 CPU hours, +-30 % for the unmeasured cells): about 80 minutes on two idle cores, 2-2.7 hours
on two cores of this shared machine (wall 1.5-2 times CPU), 20-25 minutes on 8 idle cores (the
longest single job, mux4_1 / dor16_cp at 260-360 CPU s, bounds it from below).

## 6. The sequential cells: one ngspice session per cell, constraints by bisection (kompa-seqchar-6)

The nine sequential cells (kompa/bench/seqchar.py, kompa/char/seqlib.py). All figures are ngspice
CPU seconds (user + system of the child processes), measured from scratch with an own cache on
`taskset -c 2-7`, 3 jobs, on the shared machine (load average 18-25 on 8 cores the whole time;
CPU seconds grow with the load, so compare figures of the same table).

**Tolerance, stated before the change** (against the committed kompa-seqchar-5 groups): constraints
and pulse widths within one step of the search grid (0.02 ns); delay and transition within
max(2 %, 2 ps); internal power, clock energy, pin capacitance within 1 %; leakage within 1 %.

### Profile of kompa-seqchar-5 (the committed bench), tt_025C_1v80, all nine cells

Each measurement was its own ngspice run (60 runs), every run parsing the kit's whole model library
(combined/sky130.lib.spice: 6.5-7 CPU s per run on this machine, about 390 CPU s of the 970):

| measurement | runs | CPU s | share | what it ran |
|---|---|---|---|---|
| constraints and pulse widths | 18 | 534 | 55 % | 65 tests x 20 transients of 14 ns (a 0.2 ns coarse grid + wide point, then ten 0.02 ns points), one copy each in one session per sweep |
| clock-to-output / clear / preset tables | 15 | 220 | 23 % | one transient of 9 copies (3 slews x 3 loads) per arc, 24 ns |
| leakage | 9 | 84 | 9 % | one 1 ms transient of all states as copies (almost all model load) |
| clock energy | 9 | 69 | 7 % | one transient of 2 copies (model load) |
| pin capacitance | 9 | 63 | 7 % | one transient of one copy per input (model load) |
| **all** | **60** | **970** | | dfrbp_1 186, edfxtp_1 152, dfrtp_1 143, dfstp_1 121, dfxtp_4 85, dfxtp_1 81, dfxtp_2 76, dlxtp_1 66, dlclkp_1 61 |

What dominated: the constraint transients (1300 at one corner), then the model load (40 % of the
whole), then the 9-copy delay transients.

### What changed, and what each step gave (tt, nine cells, CPU s)

| step | tt CPU s | measured |
|---|---|---|
| kompa-seqchar-5 | 970 | the profile above |
| 1. one ngspice session per cell and corner (`ngspice -p`, kompa.verify.ngspice.Session): one copy of the cell, each transient alters its sources and loads (kompa.bench.seqchar.Bench); delay tables, energy, capacitance, leakage as single-copy transients; constraints by bisection on the same 0.02 ns grid (start 0.1 ns, pulse widths 0.25 ns) | 302 (3.2x) | 60 model loads -> 9; constraint transients 1300 -> 404; the 9 delay points of an arc as 9 single transients 6.3 CPU s against 16.6 for the one 9-copy run (of which ~6.5 model load): one transient of many copies takes every step any copy needs |
| 2. constraint transients under ngspice's error control (reltol 3e-5, trtol 1, step cap 50 ps instead of reltol 1e-3 under a 10 ps cap), the search starting at the middle of the library's values per timing type (setup / recovery 0.2, hold / removal -0.06, pulse width 0.27 ns; first move 3 grid steps, doubling), a transient the session already ran not run again (the Q and Q_N tables of dfrbp_1 share their stimuli) | 216 (4.5x) | constraint CPU about halved (dfrbp_1 20.7 -> 10.9 CPU s, dfxtp_1 10.7 -> 6.8); 4.9 instead of 5.6 bisection transients per test |
| 3. the model library cut to the netlist's devices (kompa.verify.ngspice.models(section, netlist): the section's .param lines, its parameter files and models_global.spice as the kit has them, models_fet.spice cut to the FET subcircuits the netlist uses, written to build/models/ at run time) | 157 (6.2x) | 0.13 instead of 6.8 CPU s to load; the 27 cell-corners' Liberty groups byte-identical with the whole library and with the cut one |

A transient does not depend on those run before it in the session (the same instance run again after
another, with the error control switched on and off in between, gives the same numbers to the last
digit; tests/char/test_seqlib.py), so the order of the measurements and the skipped repeats change
nothing.

Copies in one transient, measured again for the delay tables (the brief's question): the 9 copies of
one arc cost about 1.6 times the CPU of 9 single transients of the same points (about 10 against
6.3 CPU s for dfrbp_1 CLK->Q, model load aside), and previous sessions
measured 7x for an offset sweep's copies near the boundary (they go metastable and force tiny steps
on every copy). So no copies at all now: every point is its own transient in the one session.

### CPU seconds per cell and corner, before and after (from scratch, 27 cell-corners)

| cell | tt before / after | ss before / after | ff before / after |
|---|---|---|---|
| dfxtp_1 | 58.8 / 11.6 | 61.7 / 13.0 | 55.0 / 13.4 |
| dfxtp_2 | 73.3 / 12.7 | 67.3 / 13.8 | 66.2 / 13.9 |
| dfxtp_4 | 75.8 / 16.9 | 77.1 / 16.0 | 76.9 / 15.4 |
| dfrtp_1 | 108.2 / 22.7 | 112.6 / 24.4 | 109.2 / 24.5 |
| dfstp_1 | 90.7 / 24.3 | 96.5 / 26.7 | 91.5 / 26.9 |
| dfrbp_1 | 143.5 / 25.6 | 150.5 / 26.8 | 145.1 / 25.8 |
| edfxtp_1 | 124.6 / 27.2 | 121.4 / 26.9 | 134.7 / 24.2 |
| dlxtp_1 | 56.9 / 8.1 | 57.9 / 8.5 | 51.2 / 9.3 |
| dlclkp_1 | 45.6 / 7.5 | 44.6 / 8.6 | 46.3 / 6.8 |
| **all nine** | **777 / 157** | **790 / 165** | **776 / 160** |

"Before" is section 5's `make seqlib` run (kompa-seqchar-4, the lighter-loaded of its two runs; the
last session's from-scratch total for the three corners was 2963 CPU s); "after" is kompa-seqchar-6:
**481 CPU s for the three corners** (4.9x against 2343, 6.2x against 2963), 10.5 min wall on 3 jobs
on this loaded machine (`python3 -m kompa.char.characterize -j 3 --cell <the nine> --fresh
--char-dir build/seqred/char --out build/seqred`; Python's own share about 20 CPU s). The longest
cell-corner is now edfxtp_1 / dfrbp_1 at about 27 CPU s, so splitting a cell over several jobs is
not needed: the library's longest jobs are combinational (mux4_1, dor16_cp: 260-360 CPU s).

Where the CPU goes now (tt, the profile above on the final code, at a heavier load: 176 CPU s for the
nine cells): constraints 79 CPU s (45 %; 351 transients of 14 ns, was 1300), delay tables 74 (42 %;
117 single transients of 24 ns under the 10 ps cap, 18 more are dfrbp_1's Q_N repeats, not run),
clock energy 10, capacitance 5, leakage 5, model load 1.8 (0.2 per cell).

### Measured differences against the committed groups (kompa-seqchar-5 -> -6)

`python3 -m kompa.views.libdiff OLD NEW --cell <the nine>` per corner (constraint: relative to the
value, so one 0.02 ns step on a -0.04 ns removal reads 50 %):

| corner | kind | entries | median | worst | worst absolute | at |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | delay | 234 | 0.010 % | 0.096 % | 0.23 ps | dlclkp_1 cell_fall (0, 1) |
| tt_025C_1v80 | transition | 234 | 0.024 % | 3.4 % | 1.0 ps | dfxtp_1 fall_transition (0, 0): 29.7 -> 30.7 ps |
| tt_025C_1v80 | power | 252 | 0.010 % | 0.37 % | 0.04 fJ | dlclkp_1 rise_power (1, 2) |
| tt_025C_1v80 | constraint | 65 | 0 | 1 step | 0.02 ns | dfrbp_1 removal -0.04 -> -0.02; dfrtp_1 setup (fall) 0.18 -> 0.20 |
| tt_025C_1v80 | capacitance | 44 | 0 | 0.004 % | 1e-4 fF | dfxtp_4 D |
| tt_025C_1v80 | leakage | 97 | 0.018 % | 0.69 % | 0.026 pW | dfrtp_1 !Q&!RESET_B&CLK&D (3.63 pW) |
| ss_100C_1v60 | delay | 234 | 0.004 % | 0.14 % | 0.23 ps | dlclkp_1 cell_fall (0, 0) |
| ss_100C_1v60 | transition | 234 | 0.008 % | 1.8 % | 0.7 ps | dfrbp_1 rise_transition (0, 0) |
| ss_100C_1v60 | power | 252 | 0.005 % | 0.22 % | 0.02 fJ | dlclkp_1 rise_power (1, 1) |
| ss_100C_1v60 | constraint | 65 | 0 | 0 | 0 | |
| ss_100C_1v60 | capacitance | 44 | 0 | 0.004 % | 1e-4 fF | |
| ss_100C_1v60 | leakage | 97 | 0.003 % | 0.015 % | 0.003 pW | |
| ff_n40C_1v95 | delay | 234 | 0.018 % | 0.16 % | 0.35 ps | dlxtp_1 D->Q cell_fall (0, 0) |
| ff_n40C_1v95 | transition | 234 | 0.025 % | 5.3 % | 1.3 ps | dfrbp_1 Q_N fall_transition (2, 0): 19.8 -> 20.8 ps |
| ff_n40C_1v95 | power | 252 | 0.008 % | 0.34 % | 0.14 fJ | dlclkp_1 rise_power (1, 2) |
| ff_n40C_1v95 | constraint | 65 | 0 | 1 step | 0.02 ns | dlclkp_1 hold (rise) -0.08 -> -0.06 |
| ff_n40C_1v95 | capacitance | 44 | 0 | 0.006 % | 2e-4 fF | |
| ff_n40C_1v95 | leakage | 97 | 0.008 % | 0.24 % | 0.032 pW | dfstp_1 !CLK&!D&!SET_B&Q |

All within the stated tolerance: 3 of 195 constraints moved by one grid step, each to the larger
(safer) value, all three from the error-controlled constraint transients (step 1 alone changed no
constraint); the transitions that moved most (1.0-1.3 ps) are the fastest ones (20-30 ps at the
smallest load). Determinism: two from-scratch runs (the whole model library, then the cut one) wrote
byte-identical Liberty files for the 27 cell-corners, and after the commit `make lib-check J=3
CELL=<the nine>` (a third run from scratch, own cache) found the header and the nine groups
byte-identical to lib/ at the three corners: 448 CPU s of ngspice, 6.9 min wall (load 13-19);
tests/char/test_char.py's lib-check sample (dfxtp_1, dlxtp_1 among its 8 cells) passes as well.

### What was tried and left, and what is left

- The delay tables under the same error control as the constraints (reltol 3e-5, trtol 1, 50 ps
  cap): another ~25 % of the sequential CPU (dfrbp_1 27.4 against 53.4 CPU s with step 1 alone,
  dfxtp_1 19.4 against 24.7), but the fastest transitions move by up to 2.7 ps (27.1 -> 24.4 ps,
  dfrbp_1 Q_N at 0.01 ns slew and 0.5 fF), beyond the 2 ps tolerance. They move toward the truth:
  a reference run under a 1 ps cap with reltol 1e-5 gives 23.9 ps there, so the committed fastest
  transitions (10 ps cap, reltol 1e-3) read about 3 ps (12 %) high; delays agree within 0.7 ps in all
  three settings. Not taken here (it changes committed numbers beyond the stated tolerance); worth
  taking with a new tolerance, as it is both cheaper and closer to the reference.
- At integration the two reduced model libraries written in parallel (this section's `models_for`, a
  cut of models_fet.spice, and the combinational characterizer's `ngspice.models(section, netlist)`,
  a dependency closure over every file of the section) became one: `ngspice.models(section,
  netlist)`, which both characterizers now use (tests/verify/test_ngspice.py: the same transient to
  the last digit at the three corners; tests/char/test_char.py the same numbers).
- The kit's dfxtp_1 in `make char-validate` (7 x 7 delay tables, 3 x 3 constraint tables, one
  session per slew pair's sweep) runs through the same Bench: `python3 -m kompa.views.validate --cell
  dfxtp_1 --corner tt_025C_1v80 --variant netlist --no-report -j 3` took 107.6 CPU s against 540 in
  reports/char_validation.md, with the same medians / worst against the kit's Liberty (delay 33.3 /
  49.4 %, transition 13.3 / 27.1 %, power 5.4 / 109.0 %, constraint 5.8 / 56.9 %, capacitance 31.9 /
  35.2 %, leakage 83.8 / 127.9 %; the report has 33.4 / 49.3 and 13.3 / 26.3 for delay and
  transition). reports/char_validation.md itself was not regenerated; the kit's sequential twins of
  `make seqcompare` give the committed rows of reports/compare_hd.md (kit dlxtp_1 checked: the same
  delays, setup / hold, energies and leakage to the digits shown).

## 7. The whole library (87 cells): profile, and what this session changed (issue 16)

Same machine, shared all along (1-minute load average 6-28 on 8 cores while these runs went; the
other helpers' jobs share cores 2-7): CPU seconds are the comparable figure, wall times are what
the shared cores gave.

### 7.1 Profile: the characterizer as committed (kompa-char-4), tt_025C_1v80, every cell from scratch

`taskset -c 2-7 python3 -m kompa.char.characterize -j 3 --corner tt_025C_1v80 --fresh --char-dir
build/prof/char --out build/prof`: 63.5 min wall, 3483 CPU s in all (layouts, Magic extraction, Python,
ngspice), **3049 CPU s of ngspice**; the Liberty it wrote is byte-identical to lib/kompa__tt_025C_1v80.lib.

| where the ngspice time goes | cells | ngspice runs | CPU s | share |
|---|---|---|---|---|
| the whole corner | 83 with devices | 93 + the sequential cells' own | 3049 | 100 % |
| sequential cells (kompa/bench/seqchar.py, one job per cell) | 9 | ~7 each (dlxtp_1: 7) | 932 | 31 % |
| combinational and tristate cells (18032 table points) | 65 | 69 | 1470 | 48 % |
| dynamic cells (1917 table points, 333 constraint points) | 5 | 20 | 621 | 20 % |
| ties and decap (leakage only: nothing but a model load) | 4 | 4 | 26 | 1 % |
| model load of libs.tech/combined/sky130.lib.spice (6.1-7.0 CPU s per run, measured with `op`-only decks: inv_1 6.28, a21oi_1 6.12, xor3_1 6.35, mux4_1 6.97, dor16_cp 6.97) | | 93 | ~590 | 19 % |
| constraint bisections (333 points x 10 transients; measured alone: dor16_cp 207, dor8_cp 58, dor8_1 48 CPU s) | 4 | | ~320 | 10 % |
| table-point transients of the combinational, tristate and dynamic cells (the rest) | | | ~1200 | 39 % |

The largest cells: dor16_cp 356.7, mux4_1 352.4, dfrbp_1 169.6, par4_1 163.5, edfxtp_1 138.0, dfrtp_1 128.3,
dor8_cp 126.1, dfstp_1 124.7 CPU s; a one- or two-input static cell 8-12 CPU s, of which 6-7 were the
model load. The critical path on 8 cores was the longest run: a mux4_1 or dor16_cp run of ~90 CPU s
(800 transients) or a sequential cell (dfrbp_1, one job, 170 CPU s); with 3049 CPU s / 8 = 381 s, one
corner could not take less than 6.4 minutes on 8 idle cores.

Inside a transient (mux4_1, one point, `rusage`): 220-340 time points, 3.2 Newton iterations each, the
device evaluation (`Matrix load time`) 60-65 % of it; the operating point at its start 2 %.

### 7.2 What was changed (every change keeps every number: no tolerance is used)

Tolerance stated before measuring: delay and transition <= max(2 %, 2 ps), internal power <= 2 % of the
table's largest entry, constraints <= one bisection step, pin capacitance <= 1 %, leakage <= 0.1 %.
None of it was needed: the changes below were each checked to give the same printed digits, and the
three Liberty files regenerated from scratch are byte-identical to lib/ (6.3).

| change | measured | per corner (tt) |
|---|---|---|
| **only the devices the netlist names out of the kit's model library** (kompa.verify.ngspice.models(section, netlist) / reduced_models: the section's statements in the kit's order, includes followed, with every .subckt / .model no named device needs left out; a temporary file per process) | model load 6.1-7.0 -> 0.12-0.30 CPU s per run; the same output to the last printed digit (op and transients of a21oi_1 tt, cmpbit_1 ss, dbuf_1 ff; tests/char/test_char.py::test_reduced_models_give_the_same_numbers) | about -530 CPU s (93 loads of 6.1-7.0 s; now ~250 runs of 0.1-0.3 s) |
| **runs of 100 transients instead of 800** (RUN_COST): a run now starts in 0.1-0.3 s, so the long cells become many short jobs | the same results whatever the split (points 20-40 of a21oi_1 alone, reversed, or inside a run of 40: identical); longest combinational job ~8-12 CPU s instead of ~90 | wall time only |
| **constraint points searched from the result before them** (constraint_script, warm): the points of one chain (same reference pin, order, check and table position: the 8 / 16 inputs and SLEEP of a wide OR) run one after the other in a run; each after the first steps 1, 2, 4, ... grid points from the previous point's index and then halves, evaluating the bisection's own grid points (the same halvings in the same order, so the same doubles) | dor16_cp 207 -> 70.6, dor8_cp 57.7 -> 23.8, dor8_1 48.0 -> 14.8 CPU s, every tau the same (under a pass / fail that is monotonic in tau both end on the smallest passing grid point); a right guess takes 2 trials instead of 10 (test_warm_constraint_search_ends_where_the_bisection_ends) | -204 CPU s (dbuf_1: one point per chain, unchanged) |

Measured and not taken:

| idea | measured | why not |
|---|---|---|
| a larger step cap or a shorter window per table point | mux4_1, 40 points: cap x4 3.29, x16 3.24, no cap at all (0.5 ns) 2.95 CPU s against 3.31; slews move up to 0.4 % | at most 11 %: the truncation-error control (reltol 3e-5, trtol 1), not the cap, sets the steps; the numbers would change |
| `save` only the measured vectors | 2.97 / 3.47 against 2.91 / 3.52 CPU s (two runs each) | no gain |
| `set ng_nomodcheck` (the kit's spinit) | model load 4.86 against 4.80 CPU s | no gain |
| one ngspice kept alive across cells | | not needed once a run starts in 0.1-0.3 s |

### 7.3 Results: the three committed corners from scratch, byte for byte

`taskset -c 6,7 make lib-check J=2` (every cell, the sequential ones included, own cache in
build/lib_check/): **"lib-check: 3 Liberty files regenerated from scratch are byte-identical to lib/"**.
So every table kind differs by 0 (median and worst) at every corner, and the same inputs give the same
Liberty (the profile's tt file, written by the code before these changes, is byte-identical too). Nothing
derived from lib/ changes (lib/kompa.v, docs/datasheets).

### 7.4 ngspice CPU seconds per cell and corner after the changes

From that run (build/lib_check/char/<corner>/<cell>.json `cpu_s`). The load differed between the two
runs (profile: load 14-25; the lib-check's sequential cells at load 10-28, its other cells at 4-9), and
CPU seconds grow with the load: the sequential cells, whose code did not change, are the control
(0.9x overall, 0.7-1.1x each).

| cell | kind | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | profile at tt (before) | tt ratio |
|---|---|---|---|---|---|---|
| mux4_1 | comb | 226.9 | 220.3 | 268.9 | 352.4 | 1.6x |
| dfrbp_1 | seq | 211.4 | 204.0 | 195.9 | 169.6 | 0.8x |
| dfrtp_1 | seq | 161.4 | 163.5 | 157.9 | 128.3 | 0.8x |
| dfstp_1 | seq | 160.7 | 160.6 | 147.3 | 124.7 | 0.8x |
| par4_1 | comb | 125.4 | 120.9 | 129.8 | 163.5 | 1.3x |
| edfxtp_1 | seq | 121.5 | 112.9 | 119.7 | 138.0 | 1.1x |
| dor16_cp | dynamic | 120.0 | 120.4 | 119.4 | 356.7 | 3.0x |
| dfxtp_1 | seq | 102.0 | 102.7 | 98.8 | 76.2 | 0.7x |
| dfxtp_2 | seq | 96.5 | 97.4 | 95.1 | 80.7 | 0.8x |
| dfxtp_4 | seq | 85.8 | 84.0 | 100.6 | 89.9 | 1.0x |
| dlclkp_1 | seq | 72.4 | 74.7 | 71.0 | 59.3 | 0.8x |
| dlxtp_1 | seq | 59.3 | 65.2 | 73.0 | 65.7 | 1.1x |
| fa_1 | comb | 57.8 | 56.9 | 53.8 | 69.8 | 1.2x |
| dor8_cp | dynamic | 43.9 | 53.8 | 51.0 | 126.1 | 2.9x |
| xnor3_1 | comb | 34.2 | 31.9 | 36.1 | 53.1 | 1.6x |
| xor3_1 | comb | 31.8 | 39.6 | 34.4 | 51.6 | 1.6x |
| dor8_1 | dynamic | 24.0 | 26.8 | 29.0 | 88.9 | 3.7x |
| o2bb2ai_1 | comb | 20.5 | 19.8 | 21.4 | 23.1 | 1.1x |
| o22a_1 | comb | 14.8 | 16.4 | 22.6 | 25.7 | 1.7x |
| mux2_4 | comb | 14.4 | 14.8 | 14.6 | 22.6 | 1.6x |
| a22oi_1 | comb | 12.4 | 10.3 | 10.3 | 19.0 | 1.5x |
| a22o_1 | comb | 11.5 | 14.4 | 15.5 | 25.4 | 2.2x |
| a2bb2oi_1 | comb | 10.6 | 11.0 | 11.8 | 25.0 | 2.4x |
| o22ai_1 | comb | 10.6 | 9.0 | 9.2 | 19.3 | 1.8x |
| mux2i_1 | comb | 9.6 | 9.2 | 8.1 | 16.4 | 1.7x |
| xor2_2 | comb | 9.2 | 9.1 | 8.6 | 17.4 | 1.9x |
| xnor2_2 | comb | 8.7 | 8.7 | 9.6 | 18.4 | 2.1x |
| ha_1 | comb | 8.0 | 7.5 | 7.7 | 18.5 | 2.3x |
| maj3_1 | comb | 7.9 | 7.7 | 7.6 | 19.1 | 2.4x |
| a211oi_1 | comb | 7.8 | 8.1 | 10.1 | 15.1 | 1.9x |
| or4_1 | comb | 7.8 | 8.1 | 8.2 | 12.8 | 1.6x |
| o211ai_1 | comb | 7.6 | 7.7 | 7.4 | 16.4 | 2.2x |
| mux2_1 | comb | 6.8 | 6.8 | 7.2 | 19.3 | 2.8x |
| xnor2_1 | comb | 5.9 | 5.8 | 6.2 | 11.7 | 2.0x |
| and4_1 | comb | 5.7 | 5.9 | 5.8 | 13.3 | 2.3x |
| xor2l_1 | comb | 5.7 | 5.5 | 5.6 | 11.7 | 2.1x |
| buf_16 | comb | 5.7 | 5.5 | 5.8 | 12.4 | 2.2x |
| clkbuf_16 | comb | 5.4 | 5.3 | 5.7 | 12.8 | 2.4x |
| a21oi_2 | comb | 5.0 | 4.7 | 5.1 | 15.2 | 3.0x |
| o21ai_2 | comb | 4.7 | 4.5 | 4.8 | 15.1 | 3.2x |
| a21o_1 | comb | 4.7 | 4.2 | 4.8 | 14.1 | 3.0x |
| dbuf_1 | dynamic | 4.3 | 3.9 | 3.9 | 24.9 | 5.8x |
| o21a_1 | comb | 4.3 | 3.8 | 4.5 | 14.2 | 3.3x |
| o21ai_1 | comb | 4.2 | 4.2 | 4.7 | 11.2 | 2.7x |
| ebufn_1 | comb | 3.8 | 3.6 | 3.8 | 13.1 | 3.4x |
| nor4_1 | comb | 3.8 | 3.7 | 3.5 | 11.1 | 2.9x |
| nand4_1 | comb | 3.5 | 3.6 | 3.9 | 11.6 | 3.3x |
| a21oi_1 | comb | 3.4 | 3.5 | 4.2 | 10.8 | 3.2x |
| nor2_4 | comb | 3.4 | 3.5 | 3.4 | 11.0 | 3.2x |
| einvp_1 | comb | 3.3 | 3.5 | 3.8 | 11.9 | 3.6x |
| nand2_4 | comb | 3.3 | 3.1 | 4.1 | 11.5 | 3.5x |
| xor2_1 | comb | 3.2 | 3.3 | 3.5 | 12.7 | 4.0x |
| inv_16 | comb | 3.1 | 3.2 | 3.4 | 11.1 | 3.6x |
| cmpbit_1 | dynamic | 3.0 | 3.4 | 3.3 | 24.5 | 8.2x |
| and3_1 | comb | 2.9 | 2.7 | 3.2 | 11.1 | 3.8x |
| or3_1 | comb | 2.9 | 3.0 | 3.4 | 11.4 | 3.9x |
| or2_2 | comb | 2.7 | 2.8 | 3.0 | 10.5 | 3.9x |
| buf_8 | comb | 2.7 | 2.5 | 2.8 | 9.9 | 3.7x |
| nor3_1 | comb | 2.6 | 2.3 | 2.0 | 10.4 | 4.0x |
| and2_2 | comb | 2.3 | 2.2 | 2.5 | 9.9 | 4.3x |
| nand3_1 | comb | 2.3 | 2.5 | 2.3 | 10.0 | 4.3x |
| or2_1 | comb | 2.0 | 1.9 | 2.1 | 8.8 | 4.4x |
| and2_1 | comb | 2.0 | 1.8 | 2.1 | 9.5 | 4.8x |
| nor2_2 | comb | 1.8 | 1.6 | 1.5 | 10.3 | 5.7x |
| nand2_2 | comb | 1.4 | 1.6 | 1.6 | 9.9 | 7.1x |
| inv_8 | comb | 1.2 | 1.0 | 1.1 | 8.5 | 7.1x |
| nand2_1 | comb | 1.1 | 1.1 | 0.9 | 8.1 | 7.4x |
| clkbuf_4 | comb | 1.1 | 0.9 | 0.9 | 9.5 | 8.6x |
| nor2_1 | comb | 1.0 | 1.0 | 1.1 | 8.2 | 8.2x |
| ckdly_1 | comb | 0.9 | 1.1 | 1.1 | 8.9 | 9.9x |
| buf_1 | comb | 0.8 | 0.8 | 0.8 | 8.2 | 10.2x |
| buf_4 | comb | 0.8 | 0.8 | 0.8 | 9.3 | 11.6x |
| inv_2 | comb | 0.7 | 0.6 | 0.7 | 8.0 | 11.4x |
| buf_2 | comb | 0.7 | 0.8 | 0.8 | 9.1 | 13.0x |
| clkbuf_1 | comb | 0.7 | 0.7 | 0.8 | 8.3 | 11.9x |
| inv_4 | comb | 0.6 | 0.6 | 0.7 | 8.1 | 13.5x |
| clkinv_4 | comb | 0.5 | 0.5 | 0.5 | 7.6 | 15.2x |
| clkinv_1 | comb | 0.4 | 0.4 | 0.4 | 7.9 | 19.8x |
| inv_1 | comb | 0.3 | 0.3 | 0.4 | 7.8 | 26.0x |
| tiehi | tie/decap | 0.1 | 0.1 | 0.1 | 6.6 | 66.0x |
| decap4 | tie/decap | 0.1 | 0.1 | 0.1 | 6.3 | 63.0x |
| conb_1 | tie/decap | 0.1 | 0.1 | 0.1 | 6.6 | 66.0x |
| tielo | tie/decap | 0.1 | 0.1 | 0.1 | 6.7 | 67.0x |
| **seq (9)** | | **1071** | **1065** | **1059** | **932** | **0.9x** |
| **dynamic (5)** | | **195** | **208** | **207** | **621** | **3.2x** |
| **comb (65)** | | **763** | **754** | **827** | **1470** | **1.9x** |
| **tie/decap (4)** | | **0** | **0** | **0** | **26** | **65.5x** |
| **all (83)** | | **2029** | **2028** | **2093** | **3049** | **1.5x** |

Per cell the cost depends only on its own arcs and devices (each cell is its own set of runs; nothing is
shared between cells but the job pool), so it stays flat as the library grows: after the changes a one- or
two-input static cell costs 0.7-3.5 CPU s per corner (was 8-12), a tie or decap 0.1 (was 6.5), a 4-input
AOI / OAI 8-22, fa_1 / xor3_1 / xnor3_1 30-60, par4_1 120-130, mux4_1 220-270; dor16_cp 120 (was 357).
Without the sequential cells a corner costs 958 / 962 / 1034 CPU s (tt / ss / ff) against 2117 at tt before
(2.2x); with them 2029 / 2028 / 2093 against 3049 (1.5x).

### 7.5 Wall times

| run | wall | CPU | target | met |
|---|---|---|---|---|
| the three committed corners from scratch, `taskset -c 0,1`, `-j 2` | 4521 s (75.4 min; the integrated code: this section's characterizer and section 6's sequential bench, both on `ngspice.models(section, netlist)`; `taskset -c 0,1 make lib-check J=2` on a fresh clone of 7e3c597, the layouts and extraction built first; from 23:20 three other helpers also ran on cores 0 and 1: 3422 CPU s in 4521 s wall, 0.76 of the two cores) | 3422 s (ngspice 2975: tt 944, ss 1035, ff 997; the sequential cells 126 / 132 / 128) | <= 15 min | no |
| (before the merge) the same as measured on this section's branch alone, sequential cells on the old bench | 6270 s (104.5 min; `taskset -c 6,7 make lib-check J=2`, cores 6 and 7 shared with other helpers' test runs: the job got 100 % of one core on average) | 6283 s (ngspice 6151: sequential cells 3195, the others 3036) | <= 15 min | no |
| the integrated code on two idle cores (CPU / 2) | >= 1711 s (28.5 min) | 3422 s | <= 15 min | no |
| the whole library at one corner on 8 idle cores, lower bound (2029-2093 CPU s / 8; longest single job dfrbp_1, one sequential job of 170-211 CPU s; the longest other job ~8-12 CPU s) | >= 260 s | | <= 2 min | no |
| profile run before the changes, tt only, `-j 3` on cores 2-7 (load 14-25) | 3807 s | 3483 s (ngspice 3049) | | |

The integrated run's three Liberty files were byte-identical to lib/ (`lib-check: 3 Liberty files
regenerated from scratch are byte-identical to lib/`).

What is left, in order of size (written before the merge; the first item is done: the sequential bench
now loads the reduced library too, 126-132 CPU s per corner for the nine cells):

- **The sequential cells were half of every corner** (1060-1070 CPU s per corner here, 780-930 at
  lower load). kompa/bench/seqchar.py (the other helper's file, not touched here) calls
  `ngspice.models(section)` without the netlist, so each of its runs still loads the whole model
  library (6-7 CPU s). Measured here with seqchar's `ngspice.models` pointed at the reduced file
  (nothing committed): dlxtp_1 at tt 7 runs, 29.0 CPU s instead of 65.7, and a result identical to the
  profile's (the same JSON). The change for seqchar is one argument: `ngspice.models(section, cell.netlist)`.
  Each sequential cell is also one job (dfrbp_1 170-211 CPU s), which bounds one corner on 8 cores from
  below; splitting its tables into jobs of their own is seqlib's to do.
- The combinational table points: 18032 per corner at 0.02-0.1 CPU s each, set by the truncation-error
  control at reltol 3e-5 (a looser reltol was measured by the previous session and rejected for accuracy;
  the step cap and the windows are worth at most 11 %, 6.2). mux4_1 (3136 points, 64 `when` arcs) and
  par4_1 (1568) are a third of it.
- The 15-minute 2-core target needs about 1800 CPU s for the three corners: today about 3000 for the
  combinational, tristate and dynamic cells alone and 2400-3200 for the sequential cells. CI therefore
  still regenerated a sample (at integration, with the 2-core `.ci/run` down to about 27 minutes and the
  whole check at 3422 CPU s, tests/char/test_char.py was changed to regenerate every cell; the sample was tests/char/test_char.py: 8 cells of every kind at the three corners, 149 s
  on 3 cores here).

## 8. Issue 25: the step control against a fine reference; the 2x not reached

### 8.1 Where a corner's CPU goes now

`python3 -m kompa.char.characterize -j 8 --corner tt_025C_1v80 --fresh --char-dir /tmp/study/prof/char --out
/tmp/study/prof` on 6f69e52 (the characterizer of 537e2fa, RUN_COST 100), all 8 cores busy: 1130 ngspice CPU s for
the 83 cells with devices (13.0 per cell; CPU seconds grow with the load, so compare shares, not sums). Five cells
take 52 %: mux4_1 232.0 (3136 table points: 64 `when` arcs x 49), dor16_cp 131.9 (835 table points, 207 constraint
points), par4_1 124.5 (1568: 32 `when` arcs), dor8_cp 54.3, fa_1 47.7; then xnor3_1 30.5, xor3_1 29.9, dor8_1 28.7
and the sequential cells (edfxtp_1 28.6, dfrbp_1 27.9, dfstp_1 23.8, dfrtp_1 22.2; the nine 160). A one- or two-input
static cell costs 0.3-3 CPU s.

One table point of mux4_1 (tt, 0.053 ns, 80 fF; its deck run alone with `rusage all`): 285 accepted and 59 rejected
time points, 1080 Newton iterations (3.8 per point), 0.091 s of analysis, of which the device evaluation
("Matrix load") 0.065 s and factor + solve 0.014 s (KLU instead of Sparse 1.3: the same). The 28 devices are
BSIM4 instances with the kit's rbodymod = 1 and drain / source resistance, 175 equations. The time points sit
on the edges: the input ramp and the internal nodes after it (70 points in the first 0.2 ns), each PWL corner
(the step restarts at 0.1 ps), and the output's approach to the rail under the charge tolerance; the flat rest
of a phase costs 1-2 points per 0.25 ns. A session starts in 0.1-0.4 CPU s (a one-point run: nand2_1 0.11-0.18,
mux4_1 0.31-0.40).

So a table point costs its time points x iterations x devices, and the ways the issue names change little of it:

- **one session per cell over all arcs and corners**: session starts are 3-5 % of a corner (about 270 runs of
  0.1-0.4 CPU s). RUN_COST went from 100 to 400 transients per session (2eafc8f; `make lib-check` of nand2_1,
  mux4_1, a21oi_1, dor8_cp, dfxtp_1 at the three corners byte-identical to lib/), which removes about 160 starts
  per corner. Corners need their own model sections and temperatures: a session per corner stays.
- **table points that share a transient**: a combinational point is already one transient with no set-up edge
  (the operating point sets the side inputs, then the measured pin rises and falls). Points of other arcs in the
  same transient would add set-up edges and save only the operating point (2 % of a transient). Copies of the cell
  in one transient were measured before (sections 1 and 6): 1.6-4.4x the CPU of single transients.
- **the step control**: below.

### 8.2 The study

`make char-study EVERY=8 J=8` on 2eafc8f (kompa/char/stepstudy.py): every 8th table point of six cells, the
characterizer's own decks, one session per cell and setting. The reference is reltol 1e-6 and a four times
finer step cap; the tolerance, stated before the runs, is max(2 %, 2 ps) of the reference for delay and
transition and 2 % of the cell's largest window charge for energy. "x tol" is the worst measure in units of that
tolerance (below 1 is inside), with its relative difference. The iteration and time-point counts are ngspice's own
counters and repeat to the last digit; the CPU column was measured with 8 sessions at once and moves by tens of
percent with the load.

#### mux4_1, tt_025C_1v80, 392 table points

| setting | transient iterations | time points | CPU s | delay | transition | window charge |
|---|---|---|---|---|---|---|
| committed | 375015 | 113884 | 32.7 | 0.29 x tol (0.6 %) | 0.81 x tol (1.9 %) | 0.05 x tol (0.1 %) |
| reltol=6e-5 trtol=1 | 311298 (0.83 of committed) | 94696 | 26.7 | 0.48 x tol (1.0 %) | 1.01 x tol (2.4 %) | 0.09 x tol (0.2 %) |
| reltol=1e-4 trtol=1 | 270598 (0.72 of committed) | 82518 | 28.0 | 0.87 x tol (1.7 %) | 1.63 x tol (3.9 %) | 0.11 x tol (0.2 %) |
| reltol=1e-6 trtol=1 tmax/4 | 1020407 (2.72 of committed) | 315348 | 76.4 | - | - | - |

#### par4_1, tt_025C_1v80, 196 table points

| setting | transient iterations | time points | CPU s | delay | transition | window charge |
|---|---|---|---|---|---|---|
| committed | 195703 | 59029 | 17.2 | 0.13 x tol (0.3 %) | 0.62 x tol (1.6 %) | 0.04 x tol (0.1 %) |
| reltol=6e-5 trtol=1 | 160519 (0.82 of committed) | 48397 | 19.6 | 0.24 x tol (0.5 %) | 1.34 x tol (3.5 %) | 0.05 x tol (0.1 %) |
| reltol=1e-4 trtol=1 | 139638 (0.71 of committed) | 42138 | 14.3 | 0.41 x tol (0.8 %) | 1.69 x tol (4.4 %) | 0.09 x tol (0.2 %) |
| reltol=1e-6 trtol=1 tmax/4 | 532132 (2.72 of committed) | 163717 | 44.4 | - | - | - |

#### fa_1, tt_025C_1v80, 74 table points

| setting | transient iterations | time points | CPU s | delay | transition | window charge |
|---|---|---|---|---|---|---|
| committed | 84649 | 25835 | 8.3 | 0.11 x tol (0.2 %) | 0.44 x tol (1.9 %) | 0.06 x tol (0.1 %) |
| reltol=6e-5 trtol=1 | 70420 (0.83 of committed) | 21473 | 6.8 | 0.21 x tol (0.4 %) | 0.69 x tol (3.0 %) | 0.10 x tol (0.2 %) |
| reltol=1e-4 trtol=1 | 61501 (0.73 of committed) | 18743 | 6.4 | 0.36 x tol (0.7 %) | 1.21 x tol (4.6 %) | 0.10 x tol (0.2 %) |
| reltol=1e-6 trtol=1 tmax/4 | 230257 (2.72 of committed) | 70351 | 16.5 | - | - | - |

#### xor2_1, tt_025C_1v80, 25 table points

| setting | transient iterations | time points | CPU s | delay | transition | window charge |
|---|---|---|---|---|---|---|
| committed | 18989 | 6038 | 0.8 | 0.17 x tol (0.4 %) | 0.52 x tol (1.0 %) | 0.03 x tol (0.1 %) |
| reltol=6e-5 trtol=1 | 15996 (0.84 of committed) | 5128 | 0.6 | 0.28 x tol (0.7 %) | 0.82 x tol (1.6 %) | 0.04 x tol (0.1 %) |
| reltol=1e-4 trtol=1 | 14304 (0.75 of committed) | 4621 | 0.7 | 0.42 x tol (1.0 %) | 1.26 x tol (2.5 %) | 0.04 x tol (0.1 %) |
| reltol=1e-6 trtol=1 tmax/4 | 50189 (2.64 of committed) | 16320 | 1.4 | - | - | - |

#### a21oi_1, tt_025C_1v80, 31 table points

| setting | transient iterations | time points | CPU s | delay | transition | window charge |
|---|---|---|---|---|---|---|
| committed | 20581 | 6511 | 0.5 | 0.19 x tol (0.6 %) | 0.73 x tol (1.5 %) | 0.04 x tol (0.1 %) |
| reltol=6e-5 trtol=1 | 17158 (0.83 of committed) | 5440 | 0.5 | 0.41 x tol (1.0 %) | 1.05 x tol (2.1 %) | 0.09 x tol (0.2 %) |
| reltol=1e-4 trtol=1 | 14937 (0.73 of committed) | 4756 | 0.4 | 0.52 x tol (1.2 %) | 1.78 x tol (3.6 %) | 0.05 x tol (0.1 %) |
| reltol=1e-6 trtol=1 tmax/4 | 51502 (2.50 of committed) | 16635 | 0.9 | - | - | - |

#### nand2_1, tt_025C_1v80, 13 table points

| setting | transient iterations | time points | CPU s | delay | transition | window charge |
|---|---|---|---|---|---|---|
| committed | 8354 | 2725 | 0.3 | 0.09 x tol (0.2 %) | 0.41 x tol (0.8 %) | 0.05 x tol (0.1 %) |
| reltol=6e-5 trtol=1 | 7010 (0.84 of committed) | 2301 | 0.2 | 0.23 x tol (0.5 %) | 0.63 x tol (1.3 %) | 0.08 x tol (0.2 %) |
| reltol=1e-4 trtol=1 | 6208 (0.74 of committed) | 2048 | 0.2 | 0.51 x tol (1.0 %) | 0.88 x tol (1.8 %) | 0.12 x tol (0.2 %) |
| reltol=1e-6 trtol=1 tmax/4 | 20978 (2.51 of committed) | 6886 | 0.3 | - | - | - |

What the table says:

- The committed setting (reltol 3e-5, trtol 1) is inside the tolerance everywhere (worst 0.81 x, a transition 1.9 %
  off the reference); the reference costs 2.5-2.7 times its iterations.
- A looser reltol saves 16-17 % of the iterations at 6e-5 and 25-29 % at 1e-4, and the transitions leave the
  tolerance (1.0-1.3 x at 6e-5, up to 1.78 x = 4.6 % at 1e-4). Half the iterations would need a tolerance about
  8 times looser (the step grows with the cube root of it under gear 2): transitions several percent off.
- Not in the table (variants of the same decks from a study script that is not in the repository: every 32nd
  point of mux4_1, every 16th of par4_1 and fa_1, every 4th of xor2_1 and a21oi_1, every 2nd of nand2_1; iteration
  counts): ngspice's trapezoidal rule 15-21 % fewer iterations at reltol 3e-5, the transitions up to 1.3 x tol (the
  earlier session's whole-library trial of it failed the Liberty check on 14 energy points and changed dfxtp_1's
  leakage); shorter measured phases (2 instead of 4 output-transition estimates) 5-11 % fewer, but in three of the
  six cells 12-18 % of the points then ended their phase before the energy window (an error, never a number), and a
  par4_1 phase-2 delay moved 2.2 % (its phase 1 had not settled); no step cap at all (2 ns) 5-13 % fewer, the
  transitions as before but a21oi_1's at 1.04 x tol; a looser charge tolerance (chgtol 1e-13) 33-42 % fewer, the
  transitions 8-18 % off.

**Not reached: the characterizer at least 2x cheaper per cell and corner.** The step control is the only lever
that moves a table point's cost by tens of percent, and 2x of it takes the tables several percent away from the
fine reference; the committed setting stays (tables unchanged). What was done: RUN_COST 400 (the same tables,
3-5 % fewer CPU seconds), this study and `make char-study`. The whole-library figure (ngspice CPU s per cell and
corner, reports/bench_ci.md) stays in reports/unmet.md.
