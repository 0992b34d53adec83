# Characterizer validation against sky130_fd_sc_hd

`make char-validate` (kompa/views/validate.py): our benches (kompa/char/characterize.py, the same code
that writes lib/kompa__*.lib) on the kit's own cells (SPICE netlists or layouts, see the variants),
at the kit tables' own index points, compared entry by entry with the kit's Liberty, read from
$PDK_ROOT at run time.
Cells: inv_1, buf_1, nand2_1, nor2_1, xor2_1, a21oi_1, o21ai_1, mux2_1, dfxtp_1.

Differences: delay, transition, pin capacitance, leakage relative to the kit's value; internal
power and constraints relative to the largest magnitude in the kit's table (both cross zero).
Target: delay and transition median <= 5.0 %, worst <= 15.0 %.

The tables below come in four variants of what the kit cell is simulated as (`--variant`, default all
four; the first, the kit's SPICE netlist, is the one targets.toml reads):
`netlist` (the kit's spice/, no parasitics), `extracted` (the kit's own layout through our Magic
extraction with parasitic C), `extracted-lod` (the same, each transistor also given the diffusion
lengths sa / sb measured on the kit's layout, kompa.views.validate.kit_lod) and `extracted-lod-s8`
(the same with the PDK's other model library, libs.tech/ngspice: the original s8 models, instead of
libs.tech/combined, which our Liberty uses). Bench, thresholds, ramps and table points are the same
in all four.

## What explains the gap

The generated table "The variants side by side" (after this section) adds one factor after the
other: at tt_025C_1v80 the delay / transition medians go 12.8 / 10.5 % (kit netlist) -> 7.2 / 9.0 %
(+ parasitic C) -> 5.5 / 6.4 % (+ sa / sb) -> 4.5 / 5.2 % (+ s8 models); at ss_100C_1v60 23.8 / 18.5 %
-> 13.2 / 5.9 % -> 12.9 / 8.9 % -> 3.7 / 4.3 %. Its signed medians show the direction of each step.

One factor at a time, on inv_1/A, nand2_1/A and nand2_1/B at 12 points of the kit's tables (slews
0.01, 0.053, 0.28, 1.5 ns x the smallest, middle and largest load; 144 entries per row), by
`python3 -m kompa.views.validate --explain` (its output: build/char_validate/explain_<corner>.md).
Signed medians per load (index 0 / 3 / 6), each as rise delay / fall delay / rise transition / fall transition:

| experiment | delay median | delay worst | transition median | transition worst | signed, load 0 | signed, load 3 | signed, load 6 |
|---|---|---|---|---|---|---|---|
| netlist | 11.0 % | 298.1 % | 11.4 % | 42.3 % | -3.7 / -29.4 / -13.5 / -17.2 | +10.9 / -6.7 / +7.7 / -0.8 | +19.1 / +4.0 / +19.9 / +5.3 |
| netlist, slew as 10-90 % | 13.3 % | 203.6 % | 18.4 % | 42.6 % | -15.9 / -33.2 / -25.7 / -27.8 | +2.3 / -13.0 / +3.1 / -11.7 | +17.7 / -1.2 / +19.9 / +4.1 |
| netlist, real input waveform | 11.9 % | 360.1 % | 12.4 % | 43.0 % | -0.4 / -20.6 / -13.1 / -8.6 | +19.9 / +1.5 / +15.7 / +3.5 | +27.7 / +6.0 / +24.9 / +6.0 |
| netlist, s8 models | 13.1 % | 353.7 % | 13.2 % | 48.4 % | -6.0 / -37.7 / -17.1 / -23.7 | +5.4 / -17.8 / -1.6 / -13.9 | +7.2 / -12.0 / +5.8 / -13.3 |
| netlist + sa/sb | 8.2 % | 87.5 % | 9.6 % | 39.2 % | -15.4 / -20.7 / -15.6 / -17.1 | +0.3 / +0.6 / +1.6 / +0.8 | +8.2 / +8.3 / +9.8 / +9.3 |
| extracted | 13.7 % | 171.1 % | 9.0 % | 38.8 % | +21.0 / -0.5 / +11.2 / +8.2 | +17.8 / +0.2 / +16.1 / +4.5 | +19.9 / +4.5 / +20.6 / +5.8 |
| extracted + sa/sb | 8.8 % | 84.0 % | 9.6 % | 24.4 % | +8.5 / +12.7 / +8.2 / +9.2 | +7.8 / +8.9 / +9.0 / +5.3 | +8.9 / +8.9 / +10.5 / +9.9 |
| extracted, s8 models | 11.4 % | 234.8 % | 7.4 % | 23.2 % | +14.5 / -12.0 / +7.9 / -0.2 | +11.0 / -11.3 / +5.8 / -8.6 | +8.0 / -11.3 / +6.5 / -12.8 |
| extracted + sa/sb, s8 models | 4.2 % | 45.9 % | 3.1 % | 12.0 % | +3.6 / -4.8 / +4.4 / +0.5 | +1.1 / -6.1 / -0.0 / -6.7 | -0.2 / -8.2 / -2.1 / -9.8 |
| ... and a real input waveform | 6.9 % | 90.2 % | 6.3 % | 34.2 % | +9.0 / +2.5 / +8.8 / +9.3 | +6.8 / +2.7 / +3.8 / -2.4 | +3.5 / -6.2 / -0.7 / -9.7 |
| ... and slew as 10-90 % | 9.7 % | 28.9 % | 10.2 % | 20.3 % | -8.0 / -7.7 / -11.4 / -14.8 | -7.5 / -11.9 / -6.4 / -13.9 | -2.8 / -10.3 / -2.1 / -10.8 |
| ... at 0 C instead of 25 C | 6.4 % | 50.8 % | 4.0 % | 15.7 % | +8.7 / -6.5 / +6.0 / -3.0 | +4.6 / -9.0 / +1.5 / -10.7 | +2.8 / -12.3 / +0.2 / -15.2 |

What each hypothesis comes to:

1. **Conventions: not a difference, and not a mistake on our side.** The kit's Liberty header says
   input_threshold_pct 50 / 50, output_threshold_pct 50 / 50, slew_lower / upper_threshold_pct 20 / 80,
   slew_derate_from_library 1.0, driver_model "ramp", and its normalized_driver_waveform ("ramp") gives
   the time to 50 % and 100 % of the input swing for each index_1 slew: 0.00833 / 0.01667 ns for 0.01 ns,
   1.25 / 2.5 ns for 1.5 ns: a linear ramp of full length slew / 0.6, whose 20-80 % time is the index
   itself. That is exactly our bench (SLEW_FRACTION 0.6, delay 50 % -> 50 %, transition 20-80 %, no
   derating). Reading index_1 as 10-90 % (ramp slew / 0.8) makes the comparison worse everywhere
   (table above: delay 11.0 -> 13.3 %, transition 11.4 -> 18.4 % on the netlist; 4.2 -> 9.7 % and
   3.1 -> 10.2 % on the best variant). Nothing to correct in the comparison or in our Liberty.
2. **Input waveform: not it.** The kit's Liberty itself declares ramp drivers. Driving the input with a
   real inverter's output waveform (a kit inv_1 driving four inv_1, time-scaled to the same 20-80 %
   slew) instead of the linear ramp makes the rise delays up to 10 % slower and the fit worse: netlist
   11.0 -> 11.9 % (delay), 11.4 -> 12.4 % (transition); best variant 4.2 -> 6.9 %, 3.1 -> 6.3 %.
3. **Parasitics: the largest single factor on the light-load entries.** The kit's SPICE netlists have
   no parasitic C and no drain / source areas (no junction capacitance): at the smallest load our fall
   delays are 29 % and our transitions 13-17 % faster than the kit's (signed medians, 12-point set).
   With the kit's own layout extracted these move to -0.5 % (fall delay) and +8 to +11 % (transitions),
   the pin capacitance median from 17.4 % to 8.1 %, and the delay median at tt from 12.8 % to 7.2 %
   (ss 23.8 -> 13.2 %). What it leaves at tt is a rise-only excess: rise delays +18 to +21 % and rise
   transitions +11 to +21 % at every load, fall delays within 5 %.
4. **The rise-only excess is the stress effect (sa / sb), not an hvt pfet model.** The models
   (libs.tech/combined and libs.tech/ngspice alike) carry BSIM4's stress parameters (saref = sbref =
   3 um, ku0, kvth0); they act only when an instance gives sa and sb. Magic's extraction (of the kit's
   layouts here, and of ours for lib/) writes neither, so every transistor is simulated as if its
   diffusion were 3 um long. Standard cells have short diffusions: inv_1 0.26 um either side of the
   gate, nand2_1 0.26 um and 0.68 um (through the other gate). Operating point, W/L as inv_1's,
   |Vgs| = |Vds| = 1.8 V, libs.tech/combined tt at 25 C:

   | device | no sa / sb | sa = sb = 0.26 um | sa 0.26, sb 0.68 um |
   |---|---|---|---|
   | pfet_01v8_hvt 1 / 0.15 | 133.7 uA | 155.2 uA (+16 %) | 146.8 uA (+10 %) |
   | nfet_01v8 0.65 / 0.15 | 296.2 uA | 278.5 uA (-6 %) | 284.4 uA (-4 %) |

   Exactly the signature left after the parasitics: pull-ups too slow, pull-downs slightly fast. With
   sa / sb the rise and fall differences become about equal (signed medians +5 to +8 % on all four
   kinds over the 9 cells at tt; +5 to +13 % on the 12-point set) and the constraint median drops
   from 5.5 % to 1.8 %. The kit's own tables agree: its nand2_1 has the same single 1 / 0.15
   pull-up as inv_1, but its rise transition per pF at the largest load is 10 % slower (8.89 vs 8.10
   ns/pF; ours without sa / sb: 10.54 and 10.52, equal), the direction of nand2_1's longer diffusion.
   The hvt pfet itself: libs.tech/combined and libs.tech/ngspice give the same thresholds (Vgs at
   1 uA: 0.80 vs 0.79 V) and differ in drive by as much as the nfet does (next point); nothing pfet-
   specific was found.
5. **The model release: the rest.** After parasitics and sa / sb, ours are 5-8 % slower than the kit at
   tt and 4-17 % faster at ss, on both edges. The PDK's second model library, libs.tech/ngspice (the
   original s8 models in libs.ref/sky130_fd_pr/spice), is stronger at tt (saturation current +13 % nfet,
   +11 % hvt pfet, same device and bias as above) and weaker at ss 100 C 1.6 V (-6 %, -8 %) than
   libs.tech/combined. With it the signed medians come to 0 to -7 % at tt and +2 to -6 % at ss, and
   the medians to 4.5 / 5.2 % (tt) and 3.7 / 4.3 % (ss): the kit's timing tables are consistent with the
   s8 models at both corners. Not entirely: with s8 the pin capacitances move away from the kit's
   (tt 8.4 -> 12.2 %, ss 6.8 -> 14.2 %; our pin capacitances come out larger with s8), so neither
   model library in this PDK is exactly the one the kit was characterized with, which the kit does
   not name.
6. **Temperature: not it.** The kit says 25 C (nom_temperature, operating_conditions) and 25 C fits
   best: the best variant at 0 C gives 6.4 % / 4.0 % instead of 4.2 % / 3.1 %.

What remains in the best variant (extracted-lod-s8): at tt the delay median 4.5 % (target 5 %) but
the transition median 5.3 %; fall edges 4-7 % faster than the kit's; the worst delays are entries of a
few ps at slow input slews and light loads (a21oi_1 B1 at 1.5 ns, 0.5 fF: kit 3.2 ps, ours -3.4 ps),
where any relative measure explodes; the worst transitions are light-load entries (o21ai_1 B1 fall
at 0.5 fF: 24.3 vs 18.9 ps), most likely a little output capacitance our extraction of the kit layout
does not see (not measured; the kit's extraction is not known, and ours extracts no R).

### Consequences for our own Liberty (lib/, not regenerated here)

- **Conventions: keep them.** They are the kit's, entry for entry (thresholds, 20-80 % slews, linear
  ramps of slew / 0.6, no derating). Changing them would make our tables inconsistent with the kit's and
  with what OpenROAD expects from a sky130 library.
- **sa / sb: a real omission in our extraction.** Our cells have the same short diffusions (our inv_1:
  0.265 um either side of the nfet, 0.28 um of the pfet; validate.own_lod), and Magic's extraction of
  them writes no sa / sb either, so lib/ simulates every transistor at the models' 3 um default. Measured
  with the opt-in `python3 -m kompa.char.characterize --lod --out <dir>` (own cache build/char_lod; lib/
  untouched) on inv_1, nand2_1, nor2_1, buf_1, a21oi_1 and xor2_1, against the committed lib/, signed
  median change per table kind (rise delay / fall delay / rise transition / fall transition):

  | cell | tt_025C_1v80 | ss_100C_1v60 |
  |---|---|---|
  | inv_1 | -11.5 / +6.1 / -9.7 / +1.7 % | -12.9 / +7.0 / -12.2 / +4.6 % |
  | nand2_1 | -8.1 / +4.5 / -7.9 / +2.6 % | -9.2 / +5.4 / -9.2 / +4.4 % |
  | nor2_1 | -9.1 / +4.9 / -7.6 / +2.2 % | -10.3 / +5.3 / -9.2 / +3.7 % |
  | buf_1 | -2.1 / -3.8 / -7.9 / +1.2 % | -3.0 / -4.1 / -8.9 / +2.0 % |
  | a21oi_1 | -6.7 / +3.8 / -5.7 / +2.0 % | -7.6 / +4.2 / -6.9 / +3.2 % |
  | xor2_1 | -4.7 / -0.4 / -5.0 / +1.0 % | -5.5 / -0.3 / -5.8 / +1.6 % |
  | all six | -6.8 / +3.7 / -5.8 / +1.5 % | -7.6 / +4.2 / -6.9 / +2.3 % |

  (pin capacitance +0.5 to +1.0 %, internal power -0.1 to +1.9 %.) So lib/ has rising outputs 2-13 %
  too slow and falling ones mostly 1-7 % too fast (buf_1 and xor2_1, two stages mixing both edges:
  fall -4 to 0 %), as far as the models' stress parameters hold. Adopting it
  means: sa / sb into the characterization netlist only (not the LVS netlist), every cell re-characterized
  at every corner (one `make lib`, the three committed corners, <= 15 min on 2 cores by its target,
  reports/char_speed.md, plus `make lib CORNER=...` for the kit's other corners), every committed table
  changing by a few % (lib-check, reports/corners.md and any report quoting our timing regenerated), and
  the sequential cells' benches (kompa/char/seqlib.py, not touched here) given the same netlists; per
  run, one more Magic extraction per cell (it saves the .mag the diffusion is measured on).
- **Models: keep libs.tech/combined.** It is the PDK's current model set (the kit's xschemrc points
  SKYWATER_MODELS at it) and the one designers simulate with; the kit's Liberty matches the older s8
  timing but not its capacitances. The s8 models are an opt-in of the validation only
  (characterize.MODEL_LIB and, for dfxtp_1, seqchar.MODEL_LIB, set by `--variant extracted-lod-s8`); our
  lib/ is unchanged.

Other differences (unchanged by the variants):

- **Internal power.** sky130_fd_sc_hd subtracts a different share of the supply energy (its fall_power
  entries are often negative and large); ours is supply energy minus C_L VDD times a rising output's
  rise over the window. Differences are relative to the table's largest magnitude and are large; the definitions differ.
- **Leakage.** Ours are operating points at gmin 1e-15 S (reports/leakage.md). At tt the kit's values are
  2-4 times ours; at ss_100C_1v60 the kit gives inv_1 7.6 nW (700 times its tt value), while the present
  ss models at 100 C give 1.1 pW in a direct operating point of the kit's own inv_1 netlist (tt at
  100 C: 13 pW): the ss section raises the thresholds more than 100 C lowers them. The kit's leakage
  cannot come from these model files; not investigated further.
- **Constraints (dfxtp_1).** Ours: the smallest setup/hold at which the new (setup) or old (hold) value
  is still captured (pass / fail of the stored value, bisection to about 5 ps). The kit's Liberty says
  violation_delay_degrade_pct 10 (a clock-to-Q push-out criterion), as ours since issue 16 (seqchar);
  with parasitics and sa / sb the constraint median is 3.9 % (tt) and 1.7 % (ss, s8 models).
  Minimum pulse widths: the kit's slow-slew entries are the ramp time itself
  (0.833 = 0.5 / 0.6 ns), as ours, which cannot be shorter than its two half ramps.

### dfxtp_1 on the bench of our flip-flops (issue 16)

Since issue 16 the kit's dfxtp_1 is measured by the same code as our nine sequential cells
(kompa/char/seqlib.py on kompa/bench/seqchar.py; kompa/char/sequential.py, the flip-flop planner of
kompa/char/characterize.py, is deleted); its roles come from the kit's ff group (kompa.views.validate.seq_roles).
Median / worst |difference| to the kit's Liberty at tt_025C_1v80 (`python3 -m kompa.views.validate --cell
dfxtp_1 --corner tt_025C_1v80 --no-report -j 2`); before: the tables below (kompa/char/sequential.py):

| variant | | delay | transition | power | constraint | capacitance | leakage | CPU s |
|---|---|---|---|---|---|---|---|---|
| kit netlist | before (sequential.py) | 33.5 / 49.7 % | 14.2 / 36.2 % | 5.4 / 109.0 % | 8.4 / 52.9 % | 32.0 / 35.4 % | 90.9 / 127.1 % | 92 |
| kit netlist | after (seqchar), as run | 33.4 / 49.3 % | 54.7 / 90.6 % | 5.4 / 109.0 % | 5.8 / 56.9 % | 31.9 / 35.2 % | 83.8 / 127.9 % | 540 |
| kit netlist | after, transitions fixed | | 13.3 / 26.3 % | | | | | |
| extracted layout | before (sequential.py) | 3.3 / 12.2 % | 10.2 / 15.9 % | 10.0 / 117.0 % | 5.5 / 19.9 % | 8.8 / 18.7 % | 68.4 / 125.0 % | 87 |
| extracted layout | after (seqchar), as run | 3.4 / 12.1 % | 91.9 / 106.7 % | 10.6 / 117.0 % | 5.2 / 22.8 % | 9.0 / 18.9 % | 80.9 / 125.0 % | 609 |
| extracted layout | after, transitions fixed | | 15.1 / 24.0 % | | | | | |

The first "after" run showed a bug of the sequential bench: its transitions were the 20-80 % time
divided by 0.6 (a 0-100 % equivalent), 1.67 times the Liberty convention of the library (20-80 %,
slew_derate_from_library 1.0). Fixed (kompa-seqchar-5; the library's sequential groups regenerated);
"transitions fixed" is the same run's transition tables times 0.6, compared again (the other columns do
not change). The constraints move closer to the kit's (median 5.8 against 8.4 % on the netlist);
delay, capacitance and leakage are within a few tenths of a percent of before. The sequential bench
costs 6 to 7 times the CPU at the kit's 7 x 7 / 3 x 3 points (540 against 92 s: 9 constraint sweeps
of up to 130 transients each instead of 10-step bisections). At ss_100C_1v60 the kit's tables go to
5 ns slews (index 0.01 .. 5.0, constraints 0.01 / 2.5 / 5.0): the bench's fixed timeline (room for
1.5 ns ramps in the delay tables) stopped with "overlapping ramps on CLK at 6.0 ns", and its constraint
tests (the clock high for 3 ns) could not drive 2.5 and 5 ns clock ramps; ss was not run.
Fixed in kompa-seqchar-8: the delay tables' times follow the ramps (kompa/bench/seqarcs.py) and the
constraint tests' related edge and clock-high time grow with the slews (seqchar.constraint_tests; at
the library's 0.1 ns slews the times are as before). The generated tables below are all of the seqchar
bench now, ss included, `make char-validate CELL=dfxtp_1` (the other cells' rows as their last run
measured them); the extracted-lod-s8 variant's dfxtp_1 runs on the s8 models (seqchar.MODEL_LIB: before,
the sequential bench loaded the combined ones whatever the variant). Width searches start at 0.01 ns
(below any drivable pulse): at 0.01 ns slew the kit netlist's dfxtp_1 stores a 0 with a 0.05 ns CLK
pulse, the old floor.

## The variants side by side

| variant | corner | delay median | delay worst | transition median | transition worst | constraint median | pin capacitance median | signed: cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|---|---|---|---|---|---|
| netlist | tt_025C_1v80 | 12.8 % | 1582.2 % | 10.5 % | 41.9 % | 5.8 % | 17.5 % | -0.9 % | -14.5 % | +2.3 % | -8.1 % |
| extracted | tt_025C_1v80 | 7.3 % | 364.2 % | 9.0 % | 40.6 % | 5.1 % | 8.2 % | +12.2 % | +2.6 % | +14.6 % | +3.9 % |
| extracted-lod | tt_025C_1v80 | 5.5 % | 625.3 % | 6.4 % | 25.4 % | 3.9 % | 8.4 % | +6.5 % | +4.9 % | +8.7 % | +5.4 % |
| extracted-lod-s8 | tt_025C_1v80 | 4.5 % | 204.1 % | 5.2 % | 22.0 % | 4.2 % | 12.2 % | +0.1 % | -5.6 % | +0.3 % | -6.9 % |
| netlist | ss_100C_1v60 | 23.8 % | 128.0 % | 18.5 % | 57.5 % | 14.0 % | 18.9 % | -9.3 % | -29.8 % | -7.5 % | -23.5 % |
| extracted | ss_100C_1v60 | 13.2 % | 177.0 % | 5.9 % | 27.0 % | 6.7 % | 6.4 % | -0.3 % | -19.4 % | +0.3 % | -15.3 % |
| extracted-lod | ss_100C_1v60 | 12.8 % | 66.8 % | 8.8 % | 25.3 % | 4.0 % | 6.8 % | -6.7 % | -16.8 % | -4.2 % | -13.6 % |
| extracted-lod-s8 | ss_100C_1v60 | 3.7 % | 25.1 % | 4.3 % | 16.6 % | 1.7 % | 14.2 % | +1.8 % | -3.8 % | +1.9 % | -6.1 % |

## tt_025C_1v80: the kit's SPICE netlist (spice/sky130_fd_sc_hd.spice, no parasitics)

| kind | entries | median | worst | worst at | kit | ours |
|---|---|---|---|---|---|---|
| delay | 2058 | 12.8 % | 1582.2 % | a21oi_1/Y/B1/combinational/cell_fall (6, 0) | 0.0032486 | -0.04815 |
| transition | 2058 | 10.5 % | 41.9 % | inv_1/Y/A/combinational/fall_transition (0, 0) | 0.0078064 | 0.0045353 |
| power | 1778 | 7.0 % | 109.0 % | dfxtp_1/Q/CLK/power/fall_power (6, 6) | -0.24127 | 0.022108 |
| constraint | 42 | 5.8 % | 56.9 % | dfxtp_1/D/CLK/hold_rising/rise_constraint (0, 2) | -0.18578 | -0.08 |
| capacitance | 38 | 17.5 % | 44.5 % | mux2_1/A1/rise_capacitance  | 0.001964 | 0.0010896 |
| leakage | 57 | 55.1 % | 886.3 % | mux2_1/leakage_power/A0&A1&S  | 0.0012616 | 0.012443 |

Per cell (median / worst |difference|):

| cell | delay | transition | power | constraint | capacitance | leakage | CPU s |
|---|---|---|---|---|---|---|---|
| inv_1 | 16.4 % / 298.5 % | 9.4 % / 41.9 % | 5.4 % / 99.5 % | - | 10.7 % / 14.0 % | 72.3 % / 73.9 % | 0.5 |
| buf_1 | 11.3 % / 51.3 % | 13.3 % / 36.4 % | 5.7 % / 104.0 % | - | 22.0 % / 25.2 % | 136.3 % / 136.3 % | 0.8 |
| nand2_1 | 8.6 % / 183.6 % | 6.5 % / 27.4 % | 4.3 % / 99.7 % | - | 11.8 % / 16.8 % | 29.7 % / 106.2 % | 1.1 |
| nor2_1 | 10.8 % / 836.2 % | 9.2 % / 36.6 % | 6.2 % / 99.8 % | - | 14.6 % / 18.0 % | 35.9 % / 798.5 % | 1.2 |
| xor2_1 | 11.3 % / 49.4 % | 10.6 % / 41.1 % | 13.8 % / 105.7 % | - | 17.6 % / 26.6 % | 41.6 % / 66.6 % | 3.8 |
| a21oi_1 | 6.5 % / 1582.2 % | 6.4 % / 35.4 % | 6.2 % / 100.0 % | - | 14.1 % / 18.0 % | 16.2 % / 851.7 % | 3.9 |
| o21ai_1 | 9.0 % / 140.9 % | 9.8 % / 36.1 % | 6.1 % / 100.1 % | - | 13.6 % / 22.9 % | 28.6 % / 401.4 % | 4.0 |
| mux2_1 | 18.5 % / 45.3 % | 18.3 % / 34.2 % | 5.0 % / 104.7 % | - | 37.3 % / 44.5 % | 67.1 % / 886.3 % | 8.1 |
| dfxtp_1 | 33.3 % / 49.4 % | 13.3 % / 27.1 % | 9.6 % / 109.0 % | 5.8 % / 56.9 % | 31.9 % / 35.2 % | 83.8 % / 127.9 % | 51.2 |

## ss_100C_1v60: the kit's SPICE netlist (spice/sky130_fd_sc_hd.spice, no parasitics)

| kind | entries | median | worst | worst at | kit | ours |
|---|---|---|---|---|---|---|
| delay | 2058 | 23.8 % | 128.0 % | inv_1/Y/A/combinational/cell_rise (6, 0) | 0.27162 | 0.61934 |
| transition | 2058 | 18.5 % | 57.5 % | inv_1/Y/A/combinational/fall_transition (0, 0) | 0.016683 | 0.0070865 |
| power | 1778 | 4.7 % | 104.0 % | dfxtp_1/Q/CLK/power/fall_power (6, 6) | -0.42565 | 0.017556 |
| constraint | 42 | 14.0 % | 58.4 % | dfxtp_1/D/CLK/hold_rising/rise_constraint (0, 2) | -0.91352 | -0.38 |
| capacitance | 38 | 18.9 % | 44.9 % | mux2_1/A1/rise_capacitance  | 0.001892 | 0.0010424 |
| leakage | 57 | 99.9 % | 100.0 % | inv_1/leakage_power/A  | 7.6447 | 0.0011352 |

Per cell (median / worst |difference|):

| cell | delay | transition | power | constraint | capacitance | leakage | CPU s |
|---|---|---|---|---|---|---|---|
| inv_1 | 20.6 % / 128.0 % | 17.6 % / 57.5 % | 3.6 % / 99.8 % | - | 10.7 % / 13.1 % | 99.9 % / 100.0 % | 0.5 |
| buf_1 | 20.2 % / 70.3 % | 22.0 % / 49.2 % | 4.1 % / 102.1 % | - | 22.7 % / 25.0 % | 99.9 % / 99.9 % | 0.7 |
| nand2_1 | 21.6 % / 107.9 % | 14.1 % / 48.8 % | 3.4 % / 99.9 % | - | 14.2 % / 18.5 % | 99.2 % / 100.0 % | 1.2 |
| nor2_1 | 18.6 % / 124.6 % | 11.6 % / 49.9 % | 4.7 % / 100.0 % | - | 16.8 % / 19.7 % | 99.9 % / 100.0 % | 1.1 |
| xor2_1 | 22.6 % / 77.8 % | 18.8 % / 53.3 % | 8.5 % / 103.2 % | - | 20.1 % / 28.3 % | 99.8 % / 99.9 % | 4.2 |
| a21oi_1 | 21.2 % / 122.3 % | 13.8 % / 48.9 % | 4.7 % / 100.2 % | - | 16.6 % / 19.9 % | 99.8 % / 100.0 % | 3.7 |
| o21ai_1 | 22.2 % / 99.7 % | 17.3 % / 51.7 % | 4.8 % / 100.2 % | - | 15.8 % / 24.2 % | 99.3 % / 100.0 % | 3.9 |
| mux2_1 | 29.0 % / 60.2 % | 22.9 % / 50.2 % | 3.5 % / 102.1 % | - | 37.5 % / 44.9 % | 99.9 % / 100.0 % | 11.1 |
| dfxtp_1 | 43.6 % / 56.2 % | 24.4 % / 43.0 % | 7.4 % / 104.0 % | 14.0 % / 58.4 % | 28.6 % / 35.7 % | 99.9 % / 99.9 % | 90.9 |

## tt_025C_1v80: the kit's own layout (mag/) through our Magic extraction with parasitic C

| kind | entries | median | worst | worst at | kit | ours |
|---|---|---|---|---|---|---|
| delay | 2058 | 7.3 % | 364.2 % | a21oi_1/Y/B1/combinational/cell_fall (6, 0) | 0.0032486 | -0.0085833 |
| transition | 2058 | 9.0 % | 40.6 % | inv_1/Y/A/combinational/rise_transition (0, 0) | 0.014542 | 0.020443 |
| power | 1778 | 7.0 % | 117.0 % | dfxtp_1/Q/CLK/power/fall_power (6, 6) | -0.24127 | 0.041477 |
| constraint | 42 | 5.1 % | 20.4 % | dfxtp_1/D/CLK/setup_rising/rise_constraint (2, 1) | 0.050421 | 0.1 |
| capacitance | 38 | 8.2 % | 24.7 % | mux2_1/S/fall_capacitance  | 0.003285 | 0.0040956 |
| leakage | 57 | 48.5 % | 880.7 % | mux2_1/leakage_power/A0&A1&S  | 0.0012616 | 0.012372 |

Per cell (median / worst |difference|):

| cell | delay | transition | power | constraint | capacitance | leakage | CPU s |
|---|---|---|---|---|---|---|---|
| inv_1 | 17.8 % / 171.0 % | 5.8 % / 40.6 % | 5.2 % / 99.9 % | - | 5.3 % / 9.2 % | 72.6 % / 74.1 % | 0.5 |
| buf_1 | 10.3 % / 17.7 % | 9.4 % / 20.9 % | 6.3 % / 106.3 % | - | 6.2 % / 10.7 % | 133.4 % / 133.4 % | 0.6 |
| nand2_1 | 10.6 % / 46.5 % | 9.7 % / 36.3 % | 4.1 % / 100.1 % | - | 6.2 % / 9.9 % | 30.0 % / 31.8 % | 1.6 |
| nor2_1 | 13.9 % / 292.6 % | 8.0 % / 31.9 % | 5.4 % / 100.7 % | - | 4.0 % / 13.2 % | 36.3 % / 791.2 % | 1.3 |
| xor2_1 | 8.3 % / 26.1 % | 11.4 % / 13.9 % | 14.3 % / 108.9 % | - | 4.5 % / 5.1 % | 43.4 % / 67.2 % | 4.1 |
| a21oi_1 | 4.8 % / 364.2 % | 6.5 % / 15.2 % | 5.3 % / 101.8 % | - | 6.3 % / 18.1 % | 33.2 % / 844.3 % | 3.4 |
| o21ai_1 | 8.9 % / 29.6 % | 6.7 % / 24.0 % | 5.0 % / 101.0 % | - | 6.8 % / 16.6 % | 41.1 % / 397.6 % | 3.8 |
| mux2_1 | 5.9 % / 22.2 % | 11.7 % / 24.3 % | 6.3 % / 107.4 % | - | 18.1 % / 24.7 % | 64.9 % / 880.7 % | 10.7 |
| dfxtp_1 | 3.3 % / 12.0 % | 15.1 % / 25.1 % | 10.5 % / 117.0 % | 5.1 % / 20.4 % | 9.0 % / 18.9 % | 80.9 % / 125.0 % | 55.8 |

## ss_100C_1v60: the kit's own layout (mag/) through our Magic extraction with parasitic C

| kind | entries | median | worst | worst at | kit | ours |
|---|---|---|---|---|---|---|
| delay | 2058 | 13.2 % | 177.0 % | inv_1/Y/A/combinational/cell_rise (6, 0) | 0.27162 | 0.75235 |
| transition | 2058 | 5.9 % | 27.0 % | o21ai_1/Y/B1/combinational/fall_transition (1, 4) | 0.43582 | 0.31834 |
| power | 1778 | 4.5 % | 107.8 % | dfxtp_1/Q/CLK/power/fall_power (0, 6) | -0.42631 | 0.033085 |
| constraint | 42 | 6.7 % | 33.5 % | dfxtp_1/D/CLK/hold_rising/rise_constraint (2, 0) | 0.52567 | 0.22 |
| capacitance | 38 | 6.4 % | 26.4 % | mux2_1/S/fall_capacitance  | 0.003175 | 0.0040121 |
| leakage | 57 | 99.8 % | 100.0 % | nand2_1/leakage_power/A&B  | 8.0462 | 0.0032058 |

Per cell (median / worst |difference|):

| cell | delay | transition | power | constraint | capacitance | leakage | CPU s |
|---|---|---|---|---|---|---|---|
| inv_1 | 19.9 % / 177.0 % | 17.7 % / 23.1 % | 3.6 % / 100.0 % | - | 5.8 % / 8.7 % | 99.9 % / 100.0 % | 0.6 |
| buf_1 | 7.6 % / 45.0 % | 3.2 % / 21.3 % | 4.2 % / 103.0 % | - | 6.1 % / 9.3 % | 99.8 % / 99.8 % | 0.8 |
| nand2_1 | 19.1 % / 82.6 % | 5.4 % / 23.0 % | 3.2 % / 100.1 % | - | 3.9 % / 7.0 % | 98.8 % / 100.0 % | 1.2 |
| nor2_1 | 16.6 % / 97.6 % | 6.8 % / 21.1 % | 4.3 % / 100.5 % | - | 3.3 % / 9.8 % | 99.7 % / 99.9 % | 1.2 |
| xor2_1 | 10.0 % / 50.9 % | 4.0 % / 16.5 % | 8.5 % / 104.8 % | - | 3.3 % / 5.9 % | 99.7 % / 99.8 % | 4.8 |
| a21oi_1 | 15.4 % / 94.0 % | 4.9 % / 20.9 % | 4.3 % / 101.1 % | - | 4.8 % / 14.0 % | 99.7 % / 99.9 % | 3.5 |
| o21ai_1 | 17.8 % / 69.4 % | 7.1 % / 27.0 % | 4.2 % / 100.7 % | - | 6.8 % / 13.0 % | 98.9 % / 99.9 % | 3.6 |
| mux2_1 | 10.6 % / 30.0 % | 6.0 % / 22.7 % | 4.1 % / 103.4 % | - | 20.2 % / 26.4 % | 99.8 % / 99.9 % | 15.6 |
| dfxtp_1 | 14.7 % / 24.2 % | 5.1 % / 23.5 % | 6.9 % / 107.8 % | 6.7 % / 33.5 % | 16.1 % / 24.8 % | 99.8 % / 99.8 % | 106.7 |

## tt_025C_1v80: the kit's own layout, extracted with parasitic C, and each transistor's diffusion lengths sa / sb from the layout (BSIM4 stress effect)

| kind | entries | median | worst | worst at | kit | ours |
|---|---|---|---|---|---|---|
| delay | 2058 | 5.5 % | 625.3 % | a21oi_1/Y/B1/combinational/cell_fall (6, 0) | 0.0032486 | 0.023563 |
| transition | 2058 | 6.4 % | 25.4 % | nand2_1/Y/A/combinational/fall_transition (0, 0) | 0.014375 | 0.018032 |
| power | 1778 | 7.0 % | 117.0 % | dfxtp_1/Q/CLK/power/fall_power (6, 6) | -0.24127 | 0.04143 |
| constraint | 42 | 3.9 % | 15.0 % | dfxtp_1/D/CLK/setup_rising/rise_constraint (0, 2) | 0.24349 | 0.28 |
| capacitance | 38 | 8.4 % | 24.5 % | mux2_1/S/fall_capacitance  | 0.003285 | 0.0040895 |
| leakage | 57 | 59.5 % | 880.9 % | mux2_1/leakage_power/A0&A1&S  | 0.0012616 | 0.012375 |

Per cell (median / worst |difference|):

| cell | delay | transition | power | constraint | capacitance | leakage | CPU s |
|---|---|---|---|---|---|---|---|
| inv_1 | 6.7 % / 31.8 % | 5.6 % / 23.2 % | 5.2 % / 99.9 % | - | 6.5 % / 10.5 % | 72.9 % / 73.1 % | 0.5 |
| buf_1 | 7.3 % / 23.5 % | 7.0 % / 13.4 % | 6.4 % / 106.3 % | - | 6.9 % / 11.3 % | 132.4 % / 132.4 % | 0.7 |
| nand2_1 | 9.0 % / 83.7 % | 10.7 % / 25.4 % | 4.1 % / 100.1 % | - | 6.8 % / 10.6 % | 55.4 % / 59.7 % | 1.1 |
| nor2_1 | 6.8 % / 244.8 % | 7.1 % / 22.0 % | 5.4 % / 100.7 % | - | 4.2 % / 13.8 % | 59.5 % / 792.4 % | 1.1 |
| xor2_1 | 4.2 % / 43.2 % | 4.7 % / 17.6 % | 14.6 % / 109.2 % | - | 4.2 % / 5.7 % | 43.0 % / 68.3 % | 4.2 |
| a21oi_1 | 3.0 % / 625.3 % | 3.5 % / 13.1 % | 5.4 % / 101.8 % | - | 6.8 % / 18.6 % | 59.4 % / 845.3 % | 3.4 |
| o21ai_1 | 5.5 % / 36.5 % | 6.0 % / 18.4 % | 5.0 % / 101.0 % | - | 7.3 % / 16.9 % | 52.0 % / 399.9 % | 3.5 |
| mux2_1 | 5.9 % / 16.1 % | 11.6 % / 20.6 % | 6.3 % / 107.4 % | - | 18.0 % / 24.5 % | 64.9 % / 880.9 % | 9.4 |
| dfxtp_1 | 3.8 % / 7.3 % | 6.1 % / 23.2 % | 10.5 % / 117.0 % | 3.9 % / 15.0 % | 9.2 % / 18.8 % | 79.9 % / 123.9 % | 63.6 |

## ss_100C_1v60: the kit's own layout, extracted with parasitic C, and each transistor's diffusion lengths sa / sb from the layout (BSIM4 stress effect)

| kind | entries | median | worst | worst at | kit | ours |
|---|---|---|---|---|---|---|
| delay | 2058 | 12.8 % | 66.8 % | o21ai_1/Y/A2/combinational/cell_fall (6, 0) | 0.50286 | 0.16675 |
| transition | 2058 | 8.8 % | 25.3 % | o21ai_1/Y/B1/combinational/fall_transition (1, 4) | 0.43582 | 0.32538 |
| power | 1778 | 4.5 % | 107.8 % | dfxtp_1/Q/CLK/power/fall_power (0, 6) | -0.42631 | 0.033207 |
| constraint | 42 | 4.0 % | 25.6 % | dfxtp_1/D/CLK/hold_rising/rise_constraint (0, 2) | -0.91352 | -0.68 |
| capacitance | 38 | 6.8 % | 26.2 % | mux2_1/S/fall_capacitance  | 0.003175 | 0.0040071 |
| leakage | 57 | 99.8 % | 99.9 % | nand2_1/leakage_power/A&B  | 8.0462 | 0.0067249 |

Per cell (median / worst |difference|):

| cell | delay | transition | power | constraint | capacitance | leakage | CPU s |
|---|---|---|---|---|---|---|---|
| inv_1 | 12.5 % / 54.9 % | 4.0 % / 17.3 % | 3.5 % / 100.0 % | - | 7.1 % / 10.1 % | 99.8 % / 99.9 % | 0.9 |
| buf_1 | 10.5 % / 30.8 % | 7.0 % / 18.4 % | 4.3 % / 103.2 % | - | 6.8 % / 10.1 % | 99.8 % / 99.8 % | 1.3 |
| nand2_1 | 13.3 % / 49.4 % | 5.9 % / 19.0 % | 3.2 % / 100.1 % | - | 4.6 % / 7.9 % | 99.1 % / 99.9 % | 1.4 |
| nor2_1 | 12.0 % / 60.8 % | 3.8 % / 17.3 % | 4.2 % / 100.5 % | - | 3.4 % / 10.6 % | 99.7 % / 99.9 % | 2.0 |
| xor2_1 | 13.3 % / 42.7 % | 10.5 % / 14.5 % | 8.5 % / 105.0 % | - | 3.5 % / 5.2 % | 99.6 % / 99.8 % | 7.4 |
| a21oi_1 | 14.1 % / 62.8 % | 9.9 % / 18.3 % | 4.3 % / 101.2 % | - | 4.6 % / 14.6 % | 99.7 % / 99.8 % | 4.1 |
| o21ai_1 | 15.3 % / 66.8 % | 9.5 % / 25.3 % | 4.1 % / 100.7 % | - | 6.8 % / 13.3 % | 99.0 % / 99.9 % | 5.1 |
| mux2_1 | 9.9 % / 24.6 % | 3.5 % / 22.7 % | 4.1 % / 103.4 % | - | 20.1 % / 26.2 % | 99.8 % / 99.9 % | 14.4 |
| dfxtp_1 | 13.6 % / 18.3 % | 9.6 % / 19.8 % | 6.9 % / 107.8 % | 4.0 % / 25.6 % | 16.1 % / 24.7 % | 99.8 % / 99.8 % | 107.4 |

## tt_025C_1v80: as the previous, with the original s8 device models (libs.tech/ngspice/sky130.lib.spice) instead of libs.tech/combined

| kind | entries | median | worst | worst at | kit | ours |
|---|---|---|---|---|---|---|
| delay | 2058 | 4.5 % | 204.1 % | a21oi_1/Y/B1/combinational/cell_fall (6, 0) | 0.0032486 | -0.0033827 |
| transition | 2058 | 5.2 % | 22.0 % | o21ai_1/Y/B1/combinational/fall_transition (1, 0) | 0.024332 | 0.018975 |
| power | 1778 | 7.1 % | 117.3 % | dfxtp_1/Q/CLK/power/fall_power (0, 6) | -0.24089 | 0.042692 |
| constraint | 42 | 4.2 % | 15.0 % | dfxtp_1/D/CLK/hold_rising/fall_constraint (0, 2) | -0.51781 | -0.44 |
| capacitance | 38 | 12.2 % | 27.1 % | mux2_1/S/fall_capacitance  | 0.003285 | 0.0041756 |
| leakage | 57 | 58.6 % | 1010.9 % | mux2_1/leakage_power/A0&A1&S  | 0.0012616 | 0.014014 |

Per cell (median / worst |difference|):

| cell | delay | transition | power | constraint | capacitance | leakage | CPU s |
|---|---|---|---|---|---|---|---|
| inv_1 | 6.1 % / 46.1 % | 3.4 % / 12.2 % | 5.2 % / 99.8 % | - | 11.9 % / 16.1 % | 78.0 % / 78.4 % | 19.4 |
| buf_1 | 2.1 % / 8.7 % | 3.1 % / 12.3 % | 6.4 % / 106.5 % | - | 11.7 % / 16.4 % | 54.2 % / 54.2 % | 21.1 |
| nand2_1 | 3.2 % / 11.8 % | 2.6 % / 11.4 % | 3.9 % / 100.0 % | - | 12.3 % / 16.1 % | 56.4 % / 59.6 % | 18.2 |
| nor2_1 | 4.9 % / 110.1 % | 3.9 % / 10.5 % | 5.3 % / 100.7 % | - | 9.4 % / 19.6 % | 59.5 % / 374.9 % | 23.3 |
| xor2_1 | 5.2 % / 13.7 % | 7.0 % / 9.6 % | 14.8 % / 109.7 % | - | 6.8 % / 11.6 % | 60.4 % / 74.4 % | 23.2 |
| a21oi_1 | 6.6 % / 204.1 % | 7.1 % / 12.7 % | 5.3 % / 101.8 % | - | 12.1 % / 24.4 % | 59.3 % / 403.0 % | 23.4 |
| o21ai_1 | 5.2 % / 43.3 % | 5.4 % / 22.0 % | 4.9 % / 100.9 % | - | 12.2 % / 22.0 % | 43.1 % / 83.3 % | 22.6 |
| mux2_1 | 3.4 % / 11.3 % | 3.7 % / 16.6 % | 6.3 % / 107.5 % | - | 20.8 % / 27.1 % | 74.5 % / 1010.9 % | 28.4 |
| dfxtp_1 | 3.3 % / 8.3 % | 6.5 % / 14.9 % | 10.9 % / 117.3 % | 4.2 % / 15.0 % | 12.1 % / 23.1 % | 60.6 % / 121.8 % | 206.7 |

## ss_100C_1v60: as the previous, with the original s8 device models (libs.tech/ngspice/sky130.lib.spice) instead of libs.tech/combined

| kind | entries | median | worst | worst at | kit | ours |
|---|---|---|---|---|---|---|
| delay | 2058 | 3.7 % | 25.1 % | inv_1/Y/A/combinational/cell_rise (6, 0) | 0.27162 | 0.33973 |
| transition | 2058 | 4.3 % | 16.6 % | mux2_1/X/A1/combinational/fall_transition (3, 6) | 3.1414 | 2.6192 |
| power | 1778 | 4.5 % | 108.1 % | dfxtp_1/Q/CLK/power/fall_power (0, 6) | -0.42631 | 0.034326 |
| constraint | 42 | 1.7 % | 15.3 % | dfxtp_1/D/CLK/hold_rising/fall_constraint (0, 2) | -1.6057 | -1.36 |
| capacitance | 38 | 14.2 % | 30.5 % | dfxtp_1/CLK/fall_capacitance  | 0.001596 | 0.0020822 |
| leakage | 57 | 99.8 % | 99.9 % | nand2_1/leakage_power/A&B  | 8.0462 | 0.0046114 |

Per cell (median / worst |difference|):

| cell | delay | transition | power | constraint | capacitance | leakage | CPU s |
|---|---|---|---|---|---|---|---|
| inv_1 | 7.5 % / 25.1 % | 9.1 % / 13.4 % | 3.4 % / 99.9 % | - | 16.4 % / 19.8 % | 99.9 % / 99.9 % | 19.3 |
| buf_1 | 0.8 % / 10.2 % | 3.3 % / 12.8 % | 4.4 % / 103.1 % | - | 13.5 % / 16.9 % | 99.9 % / 99.9 % | 18.5 |
| nand2_1 | 3.2 % / 15.2 % | 3.0 % / 14.1 % | 3.1 % / 100.0 % | - | 13.5 % / 17.0 % | 99.5 % / 99.9 % | 21.8 |
| nor2_1 | 4.3 % / 11.1 % | 5.1 % / 11.5 % | 4.1 % / 100.4 % | - | 10.7 % / 20.1 % | 99.8 % / 99.9 % | 17.9 |
| xor2_1 | 2.7 % / 9.1 % | 3.2 % / 8.3 % | 8.5 % / 104.8 % | - | 7.3 % / 12.2 % | 99.8 % / 99.9 % | 27.4 |
| a21oi_1 | 3.8 % / 10.4 % | 4.1 % / 11.7 % | 4.2 % / 100.9 % | - | 12.5 % / 24.1 % | 99.8 % / 99.9 % | 23.3 |
| o21ai_1 | 5.0 % / 16.0 % | 5.2 % / 15.6 % | 3.9 % / 100.5 % | - | 13.2 % / 22.0 % | 99.5 % / 99.9 % | 24.2 |
| mux2_1 | 4.7 % / 13.0 % | 7.3 % / 16.6 % | 4.1 % / 103.5 % | - | 22.1 % / 28.3 % | 99.8 % / 99.9 % | 30.5 |
| dfxtp_1 | 2.0 % / 9.4 % | 3.0 % / 14.1 % | 6.3 % / 108.1 % | 1.7 % / 15.3 % | 19.6 % / 30.5 % | 99.8 % / 99.9 % | 232.8 |

