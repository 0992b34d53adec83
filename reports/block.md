# Blocks through Yosys and OpenROAD: KOMPA beside sky130_fd_sc_hd

Made by `make blocks` (kompa/blocks/designs.py: one section per design, each through
kompa/blocks/flow.py, which `make block DESIGN=... TOP=...` runs on any RTL without touching this report). Each design goes through the same flow twice from the same RTL: Yosys (flip-flops by
`dfflibmap`, logic by ABC) onto our Liberty alone (tap, fill, decap and dynamic cells not used by
synthesis; the clock buffers and inverters kept for the clock tree; cells with a pin OpenROAD's
detailed router cannot reach, found by kompa/blocks/pinaccess.py, kept out and named below) on our site `kompa_core`
with a tap at each row end and every 12 sites (a netlist cell wider than 11 sites widens the
pitch to its width + 1 and sits alone between two taps, as in kompa/pnr/tiler.py; cells wider
than the gap are then kept from buffering and sizing: row "tap pitch"), and onto sky130_fd_sc_hd on `unithd` with its tap
cell every 14 um (the kit's OpenROAD platform's setting). Floorplan at the same utilization target,
PDN, placement, buffering, CTS (when clocked: our clkbuf cells), timing repair (our buf cells), fill, global and detailed route
(met1-met4), RC extraction (OpenRCX with the kit's rules); Magic streams the merged GDS (drc(full)
and extraction), the kit's KLayout deck checks it (feol, beol, offgrid), netgen compares the
extraction with the routed netlist, Icarus runs the routed netlist with the cell models against the
RTL on random vectors after a reset, OpenSTA reports slack at the three corners with the extracted
RC and power at tt (OpenSTA's default activity). Cell area is OpenROAD's design area (logic, buffers,
taps). fmax = 1 / (period - worst slack) at tt, inputs and outputs constrained at 0 ns to the clock,
5 fF on each output. Leakage and power are each library's own Liberty figures summed by OpenSTA.
A corner whose Liberty has no timing for a cell of the netlist gets no slack ("-") and is listed
under the table as a miss.

## secded ([72,64] SECDED encoder + syndrome, combinational)

RTL: tests/cases/secded.v, top `secded`, clock none (virtual clock), period 10.0 ns, utilization target 40 %.

| | KOMPA | sky130_fd_sc_hd | KOMPA / hd |
|---|---|---|---|
| cells (logic and buffers) | 122 | 162 | 0.75 |
| cell area (um2) | 2993.0 | 1992.0 | 1.50 |
| die area (um2) | 7970.9 | 5824.0 | 1.37 |
| utilization (%) | 49 | 45 |  |
| map | abc | abc |  |
| tap pitch (sites) | 20 | 14 um | |
| worst slack tt_025C_1v80 (ns) | 6.200 | 7.396 | |
| TNS tt_025C_1v80 (ns) | 0.000 | 0.000 | |
| worst slack ss_100C_1v60 (ns) | 3.609 | 5.034 | |
| TNS ss_100C_1v60 (ns) | 0.000 | 0.000 | |
| worst slack ff_n40C_1v95 (ns) | 7.357 | 8.392 | |
| TNS ff_n40C_1v95 (ns) | 0.000 | 0.000 | |
| fmax tt (MHz) | 263.1 | 384.0 | 0.69 |
| leakage tt (nW) | 0.5422 | 0.8769 | 0.62 |
| power tt (mW) | 0.81147 | 0.70152 | 1.16 |
| detailed-route violations | 0 | 0 |  |
| Magic DRC (drc(full)) | 0 | 0 |  |
| KLayout DRC (sky130A_mr) | 0 | 0 |  |
| netgen LVS | match | match |  |
| gate-level vs RTL (vectors pass / fail) | 300 / 0 | 300 / 0 | |
| flow run time (s) | 71 | 76 | 0.93 |

Targets missed: fmax_mhz KOMPA / hd (target >= 0.8, measured 0.69); leakage_nw KOMPA / hd (target <= 0.3, measured 0.62).

## gcd (ORFS's gcd, $FLOW_HOME/designs/src/gcd)

RTL: tests/fixtures/gcd.v, top `gcd`, clock clk, period 5.0 ns, utilization target 40 %.

ORFS runs gcd at 1.1 ns on sky130hd; here both libraries get 5 ns.

| | KOMPA | sky130_fd_sc_hd | KOMPA / hd |
|---|---|---|---|
| cells (logic and buffers) | 271 | 219 | 1.24 |
| cell area (um2) | 5600.0 | 2626.0 | 2.13 |
| die area (um2) | 12881.1 | 6492.3 | 1.98 |
| utilization (%) | 51 | 51 |  |
| map | abc | abc |  |
| tap pitch (sites) | 27 | 14 um | |
| worst slack tt_025C_1v80 (ns) | 0.084 | 0.059 | |
| TNS tt_025C_1v80 (ns) | 0.000 | 0.000 | |
| worst slack ss_100C_1v60 (ns) | -2.706 | -5.453 | |
| TNS ss_100C_1v60 (ns) | -87.722 | -193.531 | |
| worst slack ff_n40C_1v95 (ns) | 1.536 | 2.082 | |
| TNS ff_n40C_1v95 (ns) | 0.000 | 0.000 | |
| fmax tt (MHz) | 203.4 | 202.4 | 1.00 |
| leakage tt (nW) | 0.6080 | 0.8792 | 0.69 |
| power tt (mW) | 1.32803 | 0.96486 | 1.38 |
| detailed-route violations | 0 | 0 |  |
| Magic DRC (drc(full)) | 0 | 0 |  |
| KLayout DRC (sky130A_mr) | 0 | 2 |  |
| netgen LVS | match | match |  |
| gate-level vs RTL (vectors pass / fail) | 300 / 0 | 300 / 0 | |
| flow run time (s) | 99 | 145 | 0.68 |

Targets missed: die_area_um2 KOMPA / hd (target <= 1.5, measured 1.98); leakage_nw KOMPA / hd (target <= 0.3, measured 0.69).

## allcells (every row cell of the library)

RTL: tests/cases/allcells.v, top `allcells`, clock clk, period 10.0 ns, utilization target 40 %.

The RTL instantiates every row cell by name (tap and fill come from the flow; tests/blocks/test_allcells.py fails when one is missing): the flip-flops, the latch and the clock gate on clk, part of it through the clock buffers and inverters. The hd column synthesizes the same RTL with our cells' Verilog models (lib/kompa.v) onto sky130_fd_sc_hd: the domino and conditional-precharge cells become latches and gates and the open-drain compare leg (cmpbit_1, output z when it does not pull low) becomes a driven output, so that column is not an equivalent circuit and its vector mismatches are on those outputs (d_buf, d_cp8, zleg).

| | KOMPA | sky130_fd_sc_hd | KOMPA / hd |
|---|---|---|---|
| cells (logic and buffers) | 178 | 206 | 0.86 |
| cell area (um2) | 3606.0 | 1685.0 | 2.14 |
| die area (um2) | 6193.7 | 3479.2 | 1.78 |
| utilization (%) | 78 | 68 |  |
| map | abc | abc |  |
| tap pitch (sites) | 30 | 14 um | |
| worst slack tt_025C_1v80 (ns) | 0.667 | 0.339 | |
| TNS tt_025C_1v80 (ns) | 0.000 | 0.000 | |
| worst slack ss_100C_1v60 (ns) | 1.022 | -6.460 | |
| TNS ss_100C_1v60 (ns) | 0.000 | -8.073 | |
| worst slack ff_n40C_1v95 (ns) | 0.474 | 0.233 | |
| TNS ff_n40C_1v95 (ns) | 0.000 | 0.000 | |
| fmax tt (MHz) | 107.1 | 103.5 | 1.03 |
| leakage tt (nW) | 0.5786 | 0.6518 | 0.89 |
| power tt (mW) | 0.81870 | 0.25122 | 3.26 |
| detailed-route violations | 0 | 0 |  |
| Magic DRC (drc(full)) | 0 | 0 |  |
| KLayout DRC (sky130A_mr) | 0 | 1 |  |
| netgen LVS | match | match |  |
| gate-level vs RTL (vectors pass / fail) | 300 / 0 | 0 / 300 | |
| flow run time (s) | 485 | 120 | 4.06 |

Targets missed: die_area_um2 KOMPA / hd (target <= 1.5, measured 1.78); leakage_nw KOMPA / hd (target <= 0.3, measured 0.89).

## block_small (the small test design of tests/blocks)

RTL: tests/cases/block_small.v, top `block_small`, clock none (virtual clock), period 10.0 ns, utilization target 40 %.

| | KOMPA | sky130_fd_sc_hd | KOMPA / hd |
|---|---|---|---|
| cells (logic and buffers) | 15 | 19 | 0.79 |
| cell area (um2) | 268.0 | 166.0 | 1.61 |
| die area (um2) | 981.6 | 736.0 | 1.33 |
| utilization (%) | 53 | 54 |  |
| map | abc | abc |  |
| tap pitch (sites) | 16 | 14 um | |
| worst slack tt_025C_1v80 (ns) | 9.074 | 9.508 | |
| TNS tt_025C_1v80 (ns) | 0.000 | 0.000 | |
| worst slack ss_100C_1v60 (ns) | 8.456 | 9.095 | |
| TNS ss_100C_1v60 (ns) | 0.000 | 0.000 | |
| worst slack ff_n40C_1v95 (ns) | 9.355 | 9.688 | |
| TNS ff_n40C_1v95 (ns) | 0.000 | 0.000 | |
| fmax tt (MHz) | 1080.4 | 2030.6 | 0.53 |
| leakage tt (nW) | 0.0448 | 0.0465 | 0.96 |
| power tt (mW) | 0.00974 | 0.00987 | 0.99 |
| detailed-route violations | 0 | 0 |  |
| Magic DRC (drc(full)) | 0 | 0 |  |
| KLayout DRC (sky130A_mr) | 0 | 0 |  |
| netgen LVS | match | match |  |
| gate-level vs RTL (vectors pass / fail) | 300 / 0 | 300 / 0 | |
| flow run time (s) | 89 | 32 | 2.82 |

Targets missed: fmax_mhz KOMPA / hd (target >= 0.8, measured 0.53); leakage_nw KOMPA / hd (target <= 0.3, measured 0.96).

## secded_dec ([72,64] SECDED decoder: single-error correction, single/double-error flags, registered)

RTL: tests/cases/secded_dec.v, top `secded_dec`, clock clk, period 5.0 ns, utilization target 40 %.

| | KOMPA | sky130_fd_sc_hd | KOMPA / hd |
|---|---|---|---|
| cells (logic and buffers) | 861 | 716 | 1.20 |
| cell area (um2) | 16663.0 | 7881.0 | 2.11 |
| die area (um2) | 32668.8 | 17329.1 | 1.89 |
| utilization (%) | 57 | 53 |  |
| map | abc | abc |  |
| tap pitch (sites) | 20 | 14 um | |
| worst slack tt_025C_1v80 (ns) | 0.007 | 0.777 | |
| TNS tt_025C_1v80 (ns) | 0.000 | 0.000 | |
| worst slack ss_100C_1v60 (ns) | -3.343 | -3.143 | |
| TNS ss_100C_1v60 (ns) | -203.137 | -126.409 | |
| worst slack ff_n40C_1v95 (ns) | 1.470 | 2.382 | |
| TNS ff_n40C_1v95 (ns) | 0.000 | 0.000 | |
| fmax tt (MHz) | 200.3 | 236.8 | 0.85 |
| leakage tt (nW) | 2.1692 | 3.2108 | 0.68 |
| power tt (mW) | 6.66463 | 4.43714 | 1.50 |
| detailed-route violations | 0 | 0 |  |
| Magic DRC (drc(full)) | 0 | 0 |  |
| KLayout DRC (sky130A_mr) | 0 | 7 |  |
| netgen LVS | match | match |  |
| gate-level vs RTL (vectors pass / fail) | 300 / 0 | 300 / 0 | |
| flow run time (s) | 346 | 316 | 1.10 |

Targets missed: die_area_um2 KOMPA / hd (target <= 1.5, measured 1.89); leakage_nw KOMPA / hd (target <= 0.3, measured 0.68).

## ORFS with PLATFORM=kompa

`make orfs` (kompa/blocks/orfs.py): `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=platforms/kompa/designs/<design>/config.mk PLATFORM_DIR=platforms/kompa route` in build/orfs/<design>/, then our sign-off on its 5_route.odb (Magic drc(full), the kit's KLayout deck, netgen LVS against the routed netlist; the flow's own `make lvs` fails as installed).

| design | result | route violations | cell area (um2) | utilization | Magic DRC | KLayout DRC | LVS |
|---|---|---|---|---|---|---|---|
| gcd | routed | 0 | 8964.0 | 70.0 % | 0 | 0 | match |
| secded | routed | 0 | 2815.0 | 69.0 % | 0 | 0 | match |
