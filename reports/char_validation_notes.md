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
