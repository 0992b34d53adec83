# kompa_cmp64: four kompa_macro16 hard macros through OpenROAD (make macro-block)

Written by `make macro-block` (kompa/blocks/macroblock.py) from build/block/kompa_cmp64/result.json; the run took 76 s wall on this machine (6 cores allowed, OpenROAD on 2 threads).

RTL tests/cases/kompa_cmp64.v: A[63:0] and B[63:0] go 16 bits to each of four kompa_macro16 (lib/kompa_macro16.lef, lib/kompa_macro16__<corner>.lib, lib/kompa_macro16.v, build/macro/kompa_macro16.gds); the glue in our cells makes MATCH64 = AND of the four MATCH and PAR64 = XOR of the four PAR, both registered in kompa__dfxtp_1 on the falling edge of CLK (a clock inverter before each flop). The model tests/cases/kompa_cmp64_model.v says what the block must do without the macros.

## Result

| check | value |
|---|---|
| macros placed | 4 |
| detailed-route violations | 0 |
| macro power straps without a via to the PDN | 0 |
| Magic DRC errors (merged GDS, drc(full)) | 0 |
| KLayout DRC errors (sky130A_mr.drc, feol beol offgrid) | 0 |
| LVS match (1 = match uniquely, no property error) | 1 |
| LVS: kompa_macro16 against its hand-written reference (1 = equivalent) | 1 |
| gate-level vectors | 256 |
| gate-level vectors wrong | 0 |
| glue cells kept from synthesis for want of router pin access | 0 |
| sequential cells missing from our Liberty at a corner | 0 |
| setup slack tt_025C_1v80 (ns) | 1.596 |
| setup slack ss_100C_1v60 (ns) | 0.557 |
| setup slack ff_n40C_1v95 (ns) | 1.892 |
| hold slack tt_025C_1v80 (ns) | 0.112 |
| hold slack ss_100C_1v60 (ns) | 0.226 |
| hold slack ff_n40C_1v95 (ns) | 0.090 |
| shortest period tt_025C_1v80 (ns) | 2.15 |
| shortest period ss_100C_1v60 (ns) | 3.89 |
| shortest period ff_n40C_1v95 (ns) | 1.36 |
| die area (um2) | 26853.25 |
| leakage tt (nW, OpenSTA, macros' Liberty included) | 0.17 |

Checks of the block failing (make macro-block exits 1 on any): none.

## Floorplan and power

Die 235.06 x 114.24 um, core 4.60 5.44 230.46 108.80. The four macros (43.24 x 38.05 um, R0) sit side by side, 10.12 um apart, at x = 15.64, 69.00, 122.36, 175.72 and y = 27.28, on the 0.46 um met2 track grid (their pins are on tracks), in the order of the A bits they take. tapcell cuts the rows within 5.52 um of a macro (no row between two macros); 3 full rows below them hold the clock and SLEEP buffers, the rows above them the glue. Inputs arrive on met2 at the macros' bottom edge, MATCH and PAR leave at the top.

PDN: the block's grid (met1 rails on the rows, met4 stripes 1.6 um every 13.6 um) plus, for each macro, a VPWR and a VGND stripe on met3 (1.0 um) across it, together within y = 15.33 .. 19.33 um from its origin (as routed): inside the band y = 11.37 .. 23.28 between the macro's two routing channels where its GDS has no met3 (nor via2 / via3). pdngen puts a via2 on every met2 power strap of the macro's own net there and via3 up to the met4 stripes. OpenROAD reads the committed lib/kompa_macro16.lef, whose obstructions follow the macro's shapes layer by layer (kompa/macro/views.py), so that band is open on met3. 28 of 28 straps have their via; Magic DRC and LVS on the merged GDS (the macro's real layout) check the result.

## Timing

The macro's protocol (lib/kompa_macro16.v): A, B and SLEEP settle while CLK is low, the compare evaluates from the CLK rise (the Liberty's setup / hold of A and B against CLK), MATCH holds through the high phase. So the constraints (kompa_cmp64.sdc) launch A, B and SLEEP at the CLK fall (input delay 0) and the output registers take MATCH64 and PAR64 at the next fall: CLK rise -> MATCH -> AND -> register is a half-cycle path, A -> PAR -> XOR -> register a full cycle, A / B -> macro a half cycle (setup) and MATCH64 / PAR64 reach the outputs by the following rise (output delay 0, 5 fF). Period 5.0 ns; OpenROAD repairs hold with a 0.1 ns margin (SLEEP -> MATCH -> register starts and ends at the same fall). OpenSTA reads our Liberty and the macro's at each corner with the extracted RC (SPEF) and the propagated clock tree. The shortest period is found by bisection over OpenSTA runs on the same routed block (setup and hold both >= 0).

Worst setup path at ss: _12_/CLK (kompa_macro16) -> _12_/MATCH (kompa_macro16) -> _08_/X (kompa__and4_1) -> _10_/D (kompa__dfxtp_1), captured by _10_ (rising edge-triggered flip-flop clocked by clk') (clk' is the inverted clock of the output registers).

| corner | our Liberty | setup slack (ns) | hold slack (ns) | shortest period (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | lib/kompa__tt_025C_1v80.lib | 1.596 | 0.112 | 2.15 |
| ss_100C_1v60 | lib/kompa__ss_100C_1v60.lib | 0.557 | 0.226 | 3.89 |
| ff_n40C_1v95 | lib/kompa__ff_n40C_1v95.lib | 1.892 | 0.090 | 1.36 |

## LVS

netgen compares Magic's extraction of the merged GDS with the routed netlist (kompa_cmp64.pnr_pwr.v). The reference of kompa_macro16 is the hand-written kompa/macro/ref/kompa_macro16.spice with kompa/macro/ref/parts.spice, and our cells' subckts: netgen matches the macro as a subcircuit down to its cells' transistors (not a black box), then the top with the macro instances. Macro subcircuit: cells [34, 34] (layout | reference), instances in the top [4, 4].

## Gate-level simulation

kompa_cmp64.pnr.v (after CTS, repair and route) with lib/kompa.v and lib/kompa_macro16.v under Icarus against the model, 256 vectors from a fixed seed, one per CLK cycle (inputs 1 ns after the fall, registers read 0.5 ns after the next fall):

| vectors | pass | total |
|---|---|---|
| equal | 32 | 32 |
| equal, SLEEP | 32 | 32 |
| one quarter | 64 | 64 |
| random | 96 | 96 |
| random, SLEEP | 32 | 32 |

64 vectors have A == B; the model's MATCH64 is 1 on 32. "one quarter" vectors are equal tags with one bit flipped in one 16-bit quarter (three macros match, one does not).

## Synthesis

Yosys with our Liberty and the macro's (read -lib, the macros stay instances): 1 x kompa__and4_1, 2 x kompa__clkinv_1, 2 x kompa__dfxtp_1, 1 x kompa__par4_1, 4 x kompa_macro16.

## Steps and time

Per step, of the run above (the OpenROAD time includes every synthesis and route attempt):

| step | s |
|---|---|
| yosys | 2.1 |
| openroad | 21.7 |
| magic (merge, DRC, extraction) | 31.1 |
| klayout | 8.8 |
| netgen | 0.2 |
| icarus | 0.1 |
| opensta (3 corners, shortest period) | 11.5 |
