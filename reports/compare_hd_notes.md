Hand-written analysis for reports/compare_hd.md (kompa/bench/compare.py puts the `## <cell>` sections under
"Where we lose"; `## _summary` goes under the table, `## _tail` at the end). Numbers quoted here are from
the run the report shows.

## _summary
The ratios quoted below (issue 14) are to the kit's SPICE netlist and area in um2, as the targets read
them then; the targets now read the 'vs kit layout' columns and 'sites to limit' (see the summary).

**Where we stand (issue 14, two rows per polarity).** The two-row assembler takes xor2_1 and xnor2_1 from 9
to 5 sites, xor2_2 from 14 and xnor2_2 from 12 to 8, par4_1 from 27 to 15 and buf_2 from 5 to 4. Area now meets the 1.3x target for xor2_2 and xnor2_2 (1.23x) and misses it for xor2_1 / xnor2_1
(1.43x), par4_1 (1.43x) and xor3_1 / xnor3_1 (2.00x / 2.11x, still one row). Delay meets 1.2x for xor2_1
(1.19x), xnor2_1 (1.17x), xnor2_2 (1.18x), inv_1 and buf_2; it misses for xor2_2 (1.32x), xor3_1 /
xnor3_1 (1.33x / 1.31x, from 1.63x) and par4_1 (1.37x). Energy meets 1.3x nowhere among the
XOR cells (xor2_2 1.33x, xor2_1 1.66x, xnor2 1.70-1.90x; xor3 2.8-2.9x). Leakage is where two rows cost most: the
one-row cells were at 0.20-0.40x; the two-row cells are at 0.79-1.09x and only xor3_1 / xnor3_1 (one row)
stay under 0.5x.

**Why, for the whole family.**
- *Area*: two strips per half make one gate column hold up to four devices, so the XOR stages take 3 gate
  columns instead of 7-8. What stops them from going narrower: two neighbouring gate columns cannot both
  put a poly contact on the same gap track (0.46 um apart, a pad is 0.27 wide: poly.2), so each column's net
  has to run through the middle rows and alternate between the n gap and the p gap; and a xor2 needs five
  sites (three gate columns) where hd needs 3.5 of its own height. 4 sites would meet 1.3x.
- *Leakage*: the wide inner p strip is at most 1.03 um (p gap on track 12) and the outer one 0.505 um, or
  0.69 / 0.845 (track 11). hvt pfets narrower than 0.84 um leak 0.9-1.8 pA at |Vds| = 1.8 V whatever their
  length (measured: W 0.5 at L 0.19 1.57 pA, W 1.03 at L 0.18 0.36 pA), against 0.22-0.34 pA for the one-row
  cells' W >= 1.0 at L 0.18/0.19. Where the narrow pfets form a series stack (the xor2 NOR pull-up) that
  hardly matters; where they are parallel and off at full Vds (the xnor2 NAND pull-ups, inverter
  pull-ups) it does. Moving the xnor2 NAND pull-ups into the wide strip gave 0.40x leakage but put the
  output's series pull-up in the narrow one: 2.2x delay. Dropping xnor2's second n2 pull-up (a narrow
  pfet off whenever A != B) took it from 1.20x to 0.83x at no cost in delay.
- *Delay*: the output stages now have 1.03 um pull-ups (L 0.15-0.16) where the one-row cells had 1.29 um at
  L 0.18; the drive-2 cells cannot double every output device in four gate columns, so they lose 10-20 %.
- *Energy*: half the width is about half the horizontal wire; the two-row cells gained 10-35 % (xor2_2 2.00x
  -> 1.33x, par4_1 2.40x -> 1.68x, xnor2_2 1.91x -> 1.70x), xnor2_1 the least (2.01x -> 1.90x): its wide
  inner nfets (0.9) add input capacitance. Against the kit's own layouts extracted the same way they are at 0.86-1.47x.
- *xor3_1 / xnor3_1* stay in one row: every transmission-gate column carries one net in the n half and
  another (its complement) in the p half, so each needs a contact in both gaps and no two such columns can
  stand side by side. The A inverters and the output inverter were upsized (nfets 0.84, pfets 1.85 at
  L 0.15), which took the delay from 537 to 440 ps: 1.33x the kit netlist, 0.90x the kit's extracted layout
  (487 ps); with every pfet at L 0.15 it was 426 ps at 0.94x leakage.
- *Inverters and buffers*: inv_1 cannot get narrower. inv_2/4/8/16, clkinv_4, buf_4/8/16 and clkbuf_4/16 are
  tall since issue 23 (one strip fills each half, kompa/cells/drive.py): against the kit's layouts extracted
  like ours 0.81-1.14x delay, 0.73-0.99x energy, 0.26-0.41x leakage; all within their site limit except
  inv_4, buf_4 and clkbuf_4, 4 sites against a limit of 3 (a buffer has two gate columns; inv_4 in 3 sites
  would hold one, half the kit's pull-up).

## xor2_1
Two rows, 5 sites (was 9): area 1.43x, delay 1.19x (443 ps), energy 1.66x (1.02x the kit's layout),
leakage 0.79x. The worst arc is A rising -> X rising through the AOI pull-up (B || A in series with n1) in
the inner p strip; at L 0.15 there it was 1.16x delay but 1.16x leakage, at L 0.18 1.28x / 0.65x.

## xor2_2
Two rows, 8 sites (was 14): area 1.23x, delay 1.32x (291 ps, A falling -> X falling: n1 rises through the
two narrow NOR stacks), energy 1.33x (0.89x the kit's layout), leakage 0.89x. With n1 pull-downs in both n
strips the delay was 338 ps; the NOR stacks cannot be wider than 0.505 um while the AOI pull-up has 1.03.

## xnor2_1
Two rows, 5 sites (was 9): area 1.43x, delay 1.17x, energy 1.90x (1.23x the kit's layout), leakage 0.83x
(was 0.24x): the NAND pull-ups sit in the narrow outer p strip (0.5 um) and are both off when A = B = 1.

## xnor2_2
Two rows, 8 sites (was 12): area 1.23x, delay 1.18x, energy 1.70x, leakage 0.99x (as xnor2_1, with the
inner pull-ups at L 0.15 for delay).

## xor3_1
One row (see above), resized: delay 1.63x -> 1.33x (440 ps; the kit's extracted layout 487 ps), leakage
0.20x -> 0.44x, energy 2.47x -> 2.89x (the larger inverters), area 2.00x.

## xnor3_1
As xor3_1; its output pfet is 1.29 um (with 1.85 the router finds no way for Y0 around the pin access spots):
delay 1.31x, leakage 0.45x, energy 2.81x, area 2.11x.

## par4_1
Two rows, three xor-family blocks side by side, 15 sites (was 27): area 1.43x, delay
1.37x (703 ps, was 1.18x), energy 1.68x (was 2.40x), leakage 1.09x (was 0.40x): the two first-level xnor2 blocks
carry the xnor2 leakage (narrow parallel NAND pull-ups). Measured alternative: three xor2 blocks
(X = (A^B)^(C^D)), 15 sites: 1.43x area, 1.51x delay, 1.57x energy, 0.79x leakage (0.69x with the inner
pull-ups at L 0.18, 1.52x delay). Neither meets the delay or leakage target; the one-row cell did both at
2.57x area.

## buf_8
Tall, 7 sites (limit 7; 12 in one row, 8 in two): against the kit's extracted layout delay 0.81x, energy
0.84x, leakage 0.36x.


## _tail
Reproduce: `make compare` (every static cell with a kit twin, KIT_TWIN in kompa/bench/compare.py; `CELL=` reruns some),
`python3 -m kompa.bench.compare --cell xor2_1 --quick` for one point, `python3 -m kompa.bench.compare --render` to
rewrite this report from the last run after editing reports/compare_hd_notes.md.
