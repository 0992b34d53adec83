# KOMPA static cells against sky130_fd_sc_hd

Made by `make compare` (`python3 -m kompa.bench.compare`); the prose sections come from reports/compare_hd_notes.md. The same ngspice bench runs on our cell (Magic extraction with parasitic C, build/pex) and on the kit's cell: its SPICE netlist read at run time from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice and the kit cell's own layout (libs.ref/.../mag) through the same Magic extraction as ours (the columns 'vs kit layout'). tt models (libs.tech/combined/sky130.lib.spice), 1.8 V, 25 C, ideal input ramps (0-100 %) of 50 ps and 200 ps, loads 5 / 20 / 50 fF; every input rises and falls once under every assignment of the others (an Euler circuit of the input cube, one input changing per step).

- **delay**: worst 50 %-50 % arc. **slew**: worst 20 %-80 % output transition.
- **energy**: energy from all sources (VPWR, VPB, input drivers) over the sequence, less leakage and less C V^2 of the load per rising output (the load's share, equal on both sides), per output transition.
- **leakage**: DC power from all sources per input state (gmin 1e-15 S: the default 1e-12 S adds 1.8 pA per junction, more than an nfet's real off current), averaged over the states.
- **pin cap**: charge from the input driver over that pin's arcs / VDD (rise and fall averaged, at 20 fF, 50 ps; Miller charge included).
- par4_1 is compared with three sky130_fd_sc_hd__xor2_1 as a tree: X = (A^B)^(C^D) (of the kit's options the smaller one: xor3_1 + xor2_1 take 32.5 um2).
- **sites**: ours = layout width / 0.46 um; the kit's = its LEF width / 0.46 (its site is 0.46 x 2.72 um, ours 0.46 x 5.44). **site limit** = max(3, floor(0.65 x kit sites)); **sites to limit** = ours / limit (<= 1.0: met).

**What the targets read** (targets.toml, reports/unmet.md): 'sites to limit', 'delay ratio vs kit layout', 'energy ratio vs kit layout', 'leakage ratio vs kit layout'. The kit's SPICE netlists carry no wiring and no junction parasitics (no ad / as, no wire capacitance); ours are extracted layouts, so a ratio against the netlist charges our cell with what the kit's netlist leaves out. The kit cell's own layout extracted by the same Magic deck as ours is the like-for-like reference, so delay, energy and leakage targets read the 'vs kit layout' columns; the ratios against the kit netlist stay reported beside them and are not targets. The site limit is the issue's area rule: area <= 1.3x the twin; our cells are 2x the kit's height, so at most 0.65 x the twin's sites, with 3 sites as the template's floor (one contacted gate column with 0.135 um diffusion margins needs about 0.94 um, more than two sites). The 'area ratio' column stays as it was (um2 against um2).

## Summary: ratio ours / kit (delay and energy at 20 fF, 50 ps)

| cell | kit reference | area um2 ours / kit | area ratio | delay ps ours / kit | delay ratio | energy fJ ours / kit | energy ratio | avg leakage pW ours / kit | leakage ratio | delay ratio vs kit layout | energy ratio vs kit layout | leakage ratio vs kit layout | sites ours / kit | site limit | sites to limit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| xor2_1 | hd xor2_1 | 12.51 / 8.76 | 1.43 | 442.7 / 373.0 | 1.19 | 12.19 / 7.35 | 1.66 | 1.96 / 2.50 | 0.79 | 1.10 | 1.02 | 0.81 | 5 / 7 | 4 | 1.25 |
| xor2_2 | hd xor2_2 | 20.02 / 16.27 | 1.23 | 291.4 / 221.2 | 1.32 | 19.54 / 14.71 | 1.33 | 4.45 / 4.99 | 0.89 | 1.18 | 0.89 | 0.92 | 8 / 13 | 8 | 1.00 |
| xnor2_1 | hd xnor2_1 | 12.51 / 8.76 | 1.43 | 437.6 / 373.4 | 1.17 | 13.69 / 7.21 | 1.90 | 3.09 / 3.73 | 0.83 | 1.09 | 1.23 | 0.85 | 5 / 7 | 4 | 1.25 |
| xnor2_2 | hd xnor2_2 | 20.02 / 16.27 | 1.23 | 260.9 / 221.4 | 1.18 | 24.56 / 14.42 | 1.70 | 7.35 / 7.47 | 0.99 | 1.06 | 1.11 | 1.01 | 8 / 13 | 8 | 1.00 |
| xor3_1 | hd xor3_1 | 47.55 / 23.77 | 2.00 | 439.6 / 330.6 | 1.33 | 54.44 / 18.84 | 2.89 | 7.06 / 15.88 | 0.44 | 0.90 | 1.48 | 0.45 | 19 / 19 | 12 | 1.58 |
| xnor3_1 | hd xnor3_1 | 47.55 / 22.52 | 2.11 | 436.5 / 332.5 | 1.31 | 52.87 / 18.84 | 2.81 | 7.19 / 15.88 | 0.45 | 0.91 | 1.47 | 0.46 | 19 / 18 | 11 | 1.73 |
| par4_1 | hd 3x xor2_1 | 37.54 / 26.28 | 1.43 | 702.8 / 514.3 | 1.37 | 33.07 / 19.66 | 1.68 | 8.15 / 7.49 | 1.09 | 1.16 | 1.11 | 1.12 | 15 / 21 | 13 | 1.15 |
| inv_1 | hd inv_1 | 7.51 / 3.75 | 2.00 | 182.4 / 172.5 | 1.06 | 4.63 / 2.46 | 1.88 | 1.44 / 1.48 | 0.97 | 1.02 | 1.15 | 0.98 | 3 / 3 | 3 | 1.00 |
| inv_4 | hd inv_4 | 10.01 / 6.26 | 1.60 | 67.6 / 60.8 | 1.11 | 10.58 / 8.82 | 1.20 | 2.36 / 5.91 | 0.40 | 1.04 | 0.82 | 0.40 | 4 / 5 | 3 | 1.33 |
| buf_2 | hd buf_2 | 10.01 / 5.00 | 2.00 | 156.6 / 136.9 | 1.14 | 19.19 / 11.80 | 1.63 | 5.42 / 4.29 | 1.26 | 0.96 | 1.20 | 1.28 | 4 / 4 | 3 | 1.33 |
| buf_8 | hd buf_8 | 17.52 / 15.01 | 1.17 | 87.5 / 95.2 | 0.92 | 59.03 / 45.27 | 1.30 | 5.50 / 16.24 | 0.34 | 0.78 | 0.99 | 0.34 | 7 / 12 | 7 | 1.00 |
| inv_2 | hd inv_2 | 7.51 / 3.75 | 2.00 | 116.5 / 98.3 | 1.18 | 6.38 / 4.71 | 1.36 | 1.20 / 2.95 | 0.41 | 1.14 | 0.99 | 0.41 | 3 / 3 | 3 | 1.00 |
| inv_8 | hd inv_8 | 12.51 / 11.26 | 1.11 | 50.1 / 41.7 | 1.20 | 20.90 / 16.24 | 1.29 | 3.37 / 11.81 | 0.29 | 1.08 | 0.84 | 0.29 | 5 / 9 | 5 | 1.00 |
| inv_16 | hd inv_16 | 25.02 / 20.02 | 1.25 | 36.5 / 32.0 | 1.14 | 39.24 / 29.42 | 1.33 | 9.46 / 23.62 | 0.40 | 1.01 | 0.86 | 0.41 | 10 / 16 | 10 | 1.00 |
| buf_1 | hd buf_1 | 7.51 / 3.75 | 2.00 | 236.7 / 226.1 | 1.05 | 12.36 / 5.86 | 2.11 | 2.03 / 2.79 | 0.73 | 0.97 | 1.25 | 0.73 | 3 / 3 | 3 | 1.00 |
| buf_4 | hd buf_4 | 12.51 / 7.51 | 1.67 | 110.7 / 134.2 | 0.83 | 35.90 / 22.02 | 1.63 | 3.34 / 7.38 | 0.45 | 0.71 | 1.26 | 0.46 | 5 / 6 | 3 | 1.67 |
| buf_16 | hd buf_16 | 32.53 / 27.53 | 1.18 | 107.1 / 87.6 | 1.22 | 103.77 / 87.90 | 1.18 | 13.01 / 32.48 | 0.40 | 1.04 | 0.89 | 0.41 | 13 / 22 | 14 | 0.93 |
| clkbuf_1 | hd clkbuf_1 | 7.51 / 3.75 | 2.00 | 234.8 / 226.1 | 1.04 | 12.00 / 5.86 | 2.05 | 2.09 / 2.79 | 0.75 | 0.96 | 1.21 | 0.76 | 3 / 3 | 3 | 1.00 |
| clkbuf_4 | hd clkbuf_4 | 12.51 / 7.51 | 1.67 | 134.8 / 135.2 | 1.00 | 30.45 / 18.46 | 1.65 | 2.43 / 7.01 | 0.35 | 0.83 | 1.20 | 0.35 | 5 / 6 | 3 | 1.67 |
| clkbuf_16 | hd clkbuf_16 | 32.53 / 25.02 | 1.30 | 121.9 / 107.3 | 1.14 | 87.20 / 69.08 | 1.26 | 7.07 / 28.04 | 0.25 | 0.96 | 0.93 | 0.26 | 13 / 20 | 13 | 1.00 |
| clkinv_1 | hd clkinv_1 | 7.51 / 3.75 | 2.00 | 140.6 / 125.2 | 1.12 | 5.55 / 2.86 | 1.94 | 0.62 / 2.71 | 0.23 | 1.07 | 1.17 | 0.23 | 3 / 3 | 3 | 1.00 |
| clkinv_4 | hd clkinv_4 | 10.01 / 8.76 | 1.14 | 56.6 / 46.2 | 1.23 | 11.32 / 9.51 | 1.19 | 2.15 / 8.33 | 0.26 | 1.11 | 0.73 | 0.26 | 4 / 7 | 4 | 1.00 |
| conb_1 | hd conb_1 | 7.51 / 3.75 | 2.00 | - / - | - | - / - | - | -0.00 / 0.00 | - | - | - | - | 3 / 3 | 3 | 1.00 |
| nand2_1 | hd nand2_1 | 10.01 / 3.75 | 2.67 | 179.3 / 182.5 | 0.98 | 8.48 / 3.69 | 2.30 | 0.45 / 1.49 | 0.30 | 0.94 | 1.49 | 0.31 | 4 / 3 | 3 | 1.33 |
| nand2_2 | hd nand2_2 | 15.01 / 6.26 | 2.40 | 118.2 / 108.6 | 1.09 | 17.73 / 7.25 | 2.45 | 0.91 / 2.98 | 0.30 | 1.00 | 1.59 | 0.31 | 6 / 5 | 3 | 2.00 |
| nand3_1 | hd nand3_1 | 12.51 / 5.00 | 2.50 | 206.0 / 192.4 | 1.07 | 13.90 / 4.98 | 2.79 | 0.35 / 1.15 | 0.31 | 0.99 | 1.66 | 0.32 | 5 / 4 | 3 | 1.67 |
| nand4_1 | hd nand4_1 | 15.01 / 6.26 | 2.40 | 222.6 / 245.7 | 0.91 | 17.73 / 6.52 | 2.72 | 0.24 / 0.80 | 0.30 | 0.84 | 1.81 | 0.33 | 6 / 5 | 3 | 2.00 |
| nor2_1 | hd nor2_1 | 10.01 / 3.75 | 2.67 | 280.6 / 353.0 | 0.79 | 9.51 / 4.09 | 2.33 | 0.65 / 1.52 | 0.43 | 0.76 | 1.58 | 0.43 | 4 / 3 | 3 | 1.33 |
| nor2_2 | hd nor2_2 | 15.01 / 6.26 | 2.40 | 177.8 / 200.8 | 0.89 | 19.75 / 8.03 | 2.46 | 1.30 / 3.04 | 0.43 | 0.82 | 1.65 | 0.44 | 6 / 5 | 3 | 2.00 |
| nor2_4 | hd nor2_4 | 25.02 / 11.26 | 2.22 | 121.0 / 124.0 | 0.98 | 36.47 / 15.63 | 2.33 | 2.59 / 6.08 | 0.43 | 0.87 | 1.57 | 0.43 | 10 / 9 | 5 | 2.00 |
| nor3_1 | hd nor3_1 | 12.51 / 5.00 | 2.50 | 412.3 / 550.7 | 0.75 | 13.72 / 5.59 | 2.46 | 0.75 / 1.52 | 0.49 | 0.69 | 1.55 | 0.51 | 5 / 4 | 3 | 1.67 |
| nor4_1 | hd nor4_1 | 15.01 / 6.26 | 2.40 | 584.0 / 761.8 | 0.77 | 16.87 / 7.10 | 2.38 | 0.75 / 1.50 | 0.50 | 0.72 | 1.68 | 0.51 | 6 / 5 | 3 | 2.00 |
| and2_1 | hd and2_1 | 12.51 / 6.26 | 2.00 | 219.1 / 213.5 | 1.03 | 20.75 / 7.19 | 2.88 | 1.12 / 4.19 | 0.27 | 0.90 | 1.81 | 0.27 | 5 / 5 | 3 | 1.67 |
| and2_2 | hd and2_2 | 15.01 / 7.51 | 2.00 | 174.1 / 192.5 | 0.90 | 29.58 / 12.05 | 2.46 | 1.78 / 6.30 | 0.28 | 0.75 | 1.78 | 0.29 | 6 / 6 | 3 | 2.00 |
| and3_1 | hd and3_1 | 15.01 / 6.26 | 2.40 | 248.4 / 239.9 | 1.04 | 26.34 / 7.92 | 3.32 | 1.13 / 4.01 | 0.28 | 0.87 | 2.12 | 0.29 | 6 / 5 | 3 | 2.00 |
| and4_1 | hd and4_1 | 17.52 / 8.76 | 2.00 | 291.1 / 272.1 | 1.07 | 30.94 / 8.80 | 3.52 | 1.07 / 3.66 | 0.29 | 0.87 | 2.25 | 0.30 | 7 / 7 | 4 | 1.75 |
| or2_1 | hd or2_1 | 12.51 / 6.26 | 2.00 | 226.0 / 253.9 | 0.89 | 21.56 / 7.25 | 2.97 | 0.99 / 2.98 | 0.33 | 0.69 | 1.91 | 0.34 | 5 / 5 | 3 | 1.67 |
| or2_2 | hd or2_2 | 15.01 / 6.26 | 2.40 | 245.1 / 310.1 | 0.79 | 30.72 / 12.05 | 2.55 | 1.33 / 3.83 | 0.35 | 0.64 | 1.89 | 0.35 | 6 / 5 | 3 | 2.00 |
| or3_1 | hd or3_1 | 15.01 / 6.26 | 2.40 | 324.1 / 364.0 | 0.89 | 26.56 / 7.92 | 3.35 | 0.96 / 2.68 | 0.36 | 0.64 | 2.11 | 0.37 | 6 / 5 | 3 | 2.00 |
| or4_1 | hd or4_1 | 17.52 / 7.51 | 2.33 | 435.4 / 486.6 | 0.89 | 29.51 / 8.62 | 3.42 | 0.87 / 2.53 | 0.35 | 0.64 | 2.18 | 0.35 | 7 / 6 | 3 | 2.33 |
| a21oi_1 | hd a21oi_1 | 12.51 / 5.00 | 2.50 | 313.5 / 372.2 | 0.84 | 11.52 / 4.51 | 2.55 | 0.65 / 1.55 | 0.42 | 0.79 | 1.67 | 0.43 | 5 / 4 | 3 | 1.67 |
| a21oi_2 | hd a21oi_2 | 20.02 / 8.76 | 2.29 | 202.0 / 220.4 | 0.92 | 20.77 / 8.89 | 2.34 | 1.29 / 3.09 | 0.42 | 0.84 | 1.66 | 0.43 | 8 / 7 | 4 | 2.00 |
| a22oi_1 | hd a22oi_1 | 15.01 / 7.51 | 2.00 | 354.4 / 396.9 | 0.89 | 15.66 / 6.04 | 2.59 | 0.81 / 1.96 | 0.42 | 0.81 | 1.54 | 0.43 | 6 / 6 | 3 | 2.00 |
| a211oi_1 | hd a211oi_1 | 15.01 / 7.51 | 2.00 | 454.0 / 579.2 | 0.78 | 15.31 / 6.03 | 2.54 | 0.75 / 1.54 | 0.48 | 0.72 | 1.65 | 0.50 | 6 / 6 | 3 | 2.00 |
| a21o_1 | hd a21o_1 | 20.02 / 7.51 | 2.67 | 253.7 / 215.0 | 1.18 | 22.02 / 9.52 | 2.31 | 1.00 / 2.71 | 0.37 | 1.02 | 1.53 | 0.38 | 8 / 6 | 3 | 2.67 |
| a22o_1 | hd a22o_1 | 22.52 / 8.76 | 2.57 | 303.2 / 231.3 | 1.31 | 26.32 / 11.14 | 2.36 | 1.33 / 3.60 | 0.37 | 1.01 | 1.52 | 0.38 | 9 / 7 | 4 | 2.25 |
| o21ai_1 | hd o21ai_1 | 12.51 / 5.00 | 2.50 | 320.4 / 372.6 | 0.86 | 11.88 / 4.27 | 2.78 | 0.80 / 1.83 | 0.43 | 0.80 | 1.81 | 0.44 | 5 / 4 | 3 | 1.67 |
| o21ai_2 | hd o21ai_2 | 20.02 / 8.76 | 2.29 | 208.5 / 221.8 | 0.94 | 21.52 / 8.94 | 2.41 | 1.59 / 3.74 | 0.42 | 0.84 | 1.69 | 0.43 | 8 / 7 | 4 | 2.00 |
| o22ai_1 | hd o22ai_1 | 15.01 / 6.26 | 2.40 | 343.1 / 393.6 | 0.87 | 14.98 / 6.15 | 2.44 | 0.96 / 2.29 | 0.42 | 0.80 | 1.66 | 0.43 | 6 / 5 | 3 | 2.00 |
| o211ai_1 | hd o211ai_1 | 15.01 / 7.51 | 2.00 | 393.4 / 394.1 | 1.00 | 15.56 / 5.75 | 2.71 | 0.59 / 1.51 | 0.39 | 0.89 | 1.58 | 0.40 | 6 / 6 | 3 | 2.00 |
| o21a_1 | hd o21a_1 | 20.02 / 7.51 | 2.67 | 262.3 / 215.0 | 1.22 | 22.38 / 9.55 | 2.34 | 1.36 / 3.66 | 0.37 | 1.03 | 1.55 | 0.38 | 8 / 6 | 3 | 2.67 |
| o22a_1 | hd o22a_1 | 22.52 / 8.76 | 2.57 | 287.8 / 229.6 | 1.25 | 25.42 / 11.25 | 2.26 | 1.37 / 3.60 | 0.38 | 1.00 | 1.54 | 0.39 | 9 / 7 | 4 | 2.25 |
| a2bb2oi_1 | hd a2bb2oi_1 | 22.52 / 8.76 | 2.57 | 338.8 / 382.2 | 0.89 | 21.46 / 8.72 | 2.46 | 1.00 / 2.48 | 0.40 | 0.82 | 1.64 | 0.42 | 9 / 7 | 4 | 2.25 |
| o2bb2ai_1 | hd o2bb2ai_1 | 22.52 / 8.76 | 2.57 | 320.9 / 373.8 | 0.86 | 21.70 / 8.64 | 2.51 | 1.63 / 4.20 | 0.39 | 0.80 | 1.69 | 0.40 | 9 / 7 | 4 | 2.25 |
| mux2_1 | hd mux2_1 | 25.02 / 11.26 | 2.22 | 332.2 / 305.5 | 1.09 | 38.18 / 9.89 | 3.86 | 1.74 / 6.73 | 0.26 | 0.81 | 2.34 | 0.26 | 10 / 9 | 5 | 2.00 |
| mux2_4 | hd mux2_4 | 30.03 / 15.01 | 2.00 | 354.9 / 276.7 | 1.28 | 60.39 / 27.94 | 2.16 | 3.48 / 9.65 | 0.36 | 1.05 | 1.59 | 0.37 | 12 / 12 | 7 | 1.71 |
| mux2i_1 | hd mux2i_1 | 22.52 / 10.01 | 2.25 | 351.6 / 388.2 | 0.91 | 23.97 / 9.03 | 2.66 | 1.28 / 3.75 | 0.34 | 0.83 | 1.75 | 0.35 | 9 / 8 | 5 | 1.80 |
| mux4_1 | hd mux4_1 | 55.05 / 26.28 | 2.10 | 547.1 / 406.7 | 1.35 | 63.82 / 14.48 | 4.41 | 3.38 / 14.22 | 0.24 | 0.77 | 2.12 | 0.24 | 22 / 21 | 13 | 1.69 |
| maj3_1 | hd maj3_1 | 20.02 / 10.01 | 2.00 | 274.8 / 347.6 | 0.79 | 27.31 / 9.91 | 2.76 | 1.59 / 6.23 | 0.26 | 0.58 | 1.76 | 0.26 | 8 / 8 | 5 | 1.60 |
| ha_1 | hd ha_1 | 35.03 / 12.51 | 2.80 | 398.3 / 324.5 | 1.23 | 16.23 / 7.79 | 2.08 | 1.70 / 8.83 | 0.19 | 0.98 | 1.36 | 0.20 | 14 / 10 | 6 | 2.33 |
| fa_1 | hd fa_1 | 45.04 / 20.02 | 2.25 | 504.4 / 478.0 | 1.06 | 31.58 / 8.92 | 3.54 | 3.27 / 8.91 | 0.37 | 0.71 | 2.15 | 0.38 | 18 / 16 | 10 | 1.80 |
| einvp_1 | hd einvp_1 | 12.51 / 6.26 | 2.00 | 352.2 / 340.2 | 1.04 | 32.83 / 17.88 | 1.84 | 0.62 / 2.85 | 0.22 | 0.98 | 1.24 | 0.22 | 5 / 5 | 3 | 1.67 |
| ebufn_1 | hd ebufn_1 | 20.02 / 10.01 | 2.00 | 389.8 / 361.6 | 1.08 | 25.50 / 10.43 | 2.44 | 1.00 / 3.45 | 0.29 | 0.97 | 1.35 | 0.30 | 8 / 8 | 5 | 1.60 |
| nand2_4 | hd nand2_4 | 20.02 / 11.26 | 1.78 | 94.7 / 71.2 | 1.33 | 22.15 / 14.08 | 1.57 | 2.10 / 5.96 | 0.35 | 1.19 | 1.04 | 0.36 | 8 / 9 | 5 | 1.60 |

TARGETS (targets.toml): sites to limit <= 1.0, and against the kit's layout extracted like ours delay <= 1.2, energy <= 1.0, leakage <= 0.5; the ratios to the kit netlist are reported, not targets.

Run with a 5 ns step period (an output, ours or the kit's, had not settled within 2.5 ns at 50 fF): nor3_1, nor4_1, a211oi_1.

## Before / after two rows per polarity

Before: our cells on main 17baa7c (one row per polarity), XOR family from the reports/compare_hd.md of that commit, inverters and buffers measured with the same bench at 20 fF / 50 ps on that commit's layouts. After: this run. Rows: 2+2 / 1+1 / mixed inner rows per half, tall: one strip filling each half (CellSpec.tall). Ratios against the kit cell's layout extracted like ours (the targets' reference; the kit netlist where a run has no such side) at 20 fF, 50 ps; 'misses' lists the targets the cell misses now (sites: ours / the site limit).

| cell | rows | sites | area um2 | area ratio | delay ps | delay ratio | energy fJ | energy ratio | leakage pW | leakage ratio | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|
| xor2_1 | 2+2 | 9 -> 5 | 22.52 -> 12.51 | 2.57 -> 1.43 | 398.9 -> 442.7 | 0.99 -> 1.10 | 14.02 -> 12.19 | 1.17 -> 1.02 | 0.59 -> 1.96 | 0.24 -> 0.81 | sites 1.25, energy 1.02, leakage 0.81 |
| xor2_2 | 2+2 | 14 -> 8 | 35.03 -> 20.02 | 2.15 -> 1.23 | 246.8 -> 291.4 | 1.00 -> 1.18 | 29.36 -> 19.54 | 1.34 -> 0.89 | 1.55 -> 4.45 | 0.32 -> 0.92 | leakage 0.92 |
| xnor2_1 | 2+2 | 9 -> 5 | 22.52 -> 12.51 | 2.57 -> 1.43 | 382.7 -> 437.6 | 0.96 -> 1.09 | 14.47 -> 13.69 | 1.30 -> 1.23 | 0.89 -> 3.09 | 0.24 -> 0.85 | sites 1.25, energy 1.23, leakage 0.85 |
| xnor2_2 | 2+2 | 12 -> 8 | 30.03 -> 20.02 | 1.85 -> 1.23 | 249.1 -> 260.9 | 1.01 -> 1.06 | 27.60 -> 24.56 | 1.24 -> 1.11 | 1.77 -> 7.35 | 0.24 -> 1.01 | energy 1.11, leakage 1.01 |
| xor3_1 | 1+1 | 19 -> 19 | 47.55 -> 47.55 | 2.00 -> 2.00 | 537.5 -> 439.6 | 1.10 -> 0.90 | 46.46 -> 54.44 | 1.26 -> 1.48 | 3.13 -> 7.06 | 0.20 -> 0.45 | sites 1.58, energy 1.48 |
| xnor3_1 | 1+1 | 19 -> 19 | 47.55 -> 47.55 | 2.11 -> 2.11 | 544.8 -> 436.5 | 1.13 -> 0.91 | 45.92 -> 52.87 | 1.28 -> 1.47 | 3.13 -> 7.19 | 0.20 -> 0.46 | sites 1.73, energy 1.47 |
| par4_1 | 2+2 | 27 -> 15 | 67.56 -> 37.54 | 2.57 -> 1.43 | 606.8 -> 702.8 | 1.00 -> 1.16 | 47.13 -> 33.07 | 1.58 -> 1.11 | 2.96 -> 8.15 | 0.41 -> 1.12 | sites 1.15, energy 1.11, leakage 1.12 |
| inv_1 | 1+1 | 3 -> 3 | 7.51 -> 7.51 | 2.00 -> 2.00 | 182.4 -> 182.4 | 1.02 -> 1.02 | 4.63 -> 4.63 | 1.15 -> 1.15 | 1.44 -> 1.44 | 0.99 -> 0.98 | energy 1.15, leakage 0.98 |
| inv_4 | tall | 6 -> 4 | 15.01 -> 10.01 | 2.40 -> 1.60 | 66.3 -> 67.6 | 1.02 -> 1.04 | 13.75 -> 10.58 | 1.06 -> 0.82 | 5.74 -> 2.36 | 0.98 -> 0.40 | sites 1.33 |
| buf_2 | 2+2 | 5 -> 4 | 12.51 -> 10.01 | 2.50 -> 2.00 | 150.2 -> 156.6 | 0.92 -> 0.96 | 20.17 -> 19.19 | 1.26 -> 1.20 | 4.31 -> 5.42 | 1.02 -> 1.28 | sites 1.33, energy 1.20, leakage 1.28 |
| buf_8 | tall | 12 -> 7 | 30.03 -> 17.52 | 2.00 -> 1.17 | 154.2 -> 87.5 | 1.38 -> 0.78 | 61.79 -> 59.03 | 1.04 -> 0.99 | 14.35 -> 5.50 | 0.89 -> 0.34 | none |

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

## Every point

| cell | side | slew ps | load fF | worst delay ps (arc) | worst slew ps | energy fJ | energy incl. load fJ |
|---|---|---|---|---|---|---|---|
| xor2_1 | kompa xor2_1 | 50 | 5 | 314.2 (Af->Xf) | 173.4 | 12.05 | 20.15 |
| xor2_1 | kompa xor2_1 | 50 | 20 | 442.7 (Ar->Xr) | 487.1 | 12.19 | 44.59 |
| xor2_1 | kompa xor2_1 | 50 | 50 | 902.0 (Ar->Xr) | 1113.0 | 10.28 | 91.28 |
| xor2_1 | kompa xor2_1 | 200 | 5 | 349.1 (Af->Xf) | 173.5 | 11.55 | 19.65 |
| xor2_1 | kompa xor2_1 | 200 | 20 | 475.8 (Ar->Xr) | 487.1 | 11.78 | 44.18 |
| xor2_1 | kompa xor2_1 | 200 | 50 | 936.9 (Ar->Xr) | 1113.0 | 9.77 | 90.77 |
| xor2_1 | hd xor2_1 | 50 | 5 | 144.8 (Af->Xr) | 141.2 | 7.32 | 15.42 |
| xor2_1 | hd xor2_1 | 50 | 20 | 373.0 (Af->Xr) | 453.4 | 7.35 | 39.75 |
| xor2_1 | hd xor2_1 | 50 | 50 | 827.0 (Af->Xr) | 1076.7 | 5.75 | 86.75 |
| xor2_1 | hd xor2_1 | 200 | 5 | 180.2 (Af->Xr) | 141.2 | 6.77 | 14.87 |
| xor2_1 | hd xor2_1 | 200 | 20 | 408.9 (Af->Xr) | 453.4 | 6.93 | 39.33 |
| xor2_1 | hd xor2_1 | 200 | 50 | 863.5 (Af->Xr) | 1076.7 | 5.30 | 86.30 |
| xor2_1 | hd-x xor2_1 | 50 | 5 | 178.6 (Br->Xr) | 173.0 | 11.93 | 20.03 |
| xor2_1 | hd-x xor2_1 | 50 | 20 | 403.3 (Br->Xr) | 485.3 | 11.97 | 44.37 |
| xor2_1 | hd-x xor2_1 | 50 | 50 | 857.1 (Af->Xr) | 1108.8 | 10.03 | 91.03 |
| xor2_1 | hd-x xor2_1 | 200 | 5 | 211.9 (Af->Xr) | 173.0 | 11.27 | 19.37 |
| xor2_1 | hd-x xor2_1 | 200 | 20 | 440.5 (Af->Xr) | 485.3 | 11.43 | 43.83 |
| xor2_1 | hd-x xor2_1 | 200 | 50 | 895.0 (Af->Xr) | 1108.8 | 9.43 | 90.43 |
| xor2_2 | kompa xor2_2 | 50 | 5 | 236.6 (Af->Xf) | 107.3 | 19.33 | 27.43 |
| xor2_2 | kompa xor2_2 | 50 | 20 | 291.4 (Af->Xf) | 264.7 | 19.54 | 51.94 |
| xor2_2 | kompa xor2_2 | 50 | 50 | 489.1 (Ar->Xr) | 578.1 | 19.48 | 100.48 |
| xor2_2 | kompa xor2_2 | 200 | 5 | 267.9 (Af->Xf) | 107.6 | 18.26 | 26.36 |
| xor2_2 | kompa xor2_2 | 200 | 20 | 322.5 (Af->Xf) | 264.7 | 18.65 | 51.05 |
| xor2_2 | kompa xor2_2 | 200 | 50 | 523.1 (Ar->Xr) | 578.1 | 18.77 | 99.77 |
| xor2_2 | hd xor2_2 | 50 | 5 | 110.6 (Af->Xf) | 88.9 | 14.51 | 22.61 |
| xor2_2 | hd xor2_2 | 50 | 20 | 221.2 (Af->Xr) | 245.4 | 14.71 | 47.11 |
| xor2_2 | hd xor2_2 | 50 | 50 | 448.7 (Af->Xr) | 557.3 | 14.69 | 95.69 |
| xor2_2 | hd xor2_2 | 200 | 5 | 146.0 (Af->Xf) | 89.6 | 13.35 | 21.45 |
| xor2_2 | hd xor2_2 | 200 | 20 | 256.7 (Af->Xr) | 245.4 | 13.73 | 46.13 |
| xor2_2 | hd xor2_2 | 200 | 50 | 484.8 (Af->Xr) | 557.3 | 13.88 | 94.88 |
| xor2_2 | hd-x xor2_2 | 50 | 5 | 147.6 (Af->Xf) | 108.5 | 21.70 | 29.80 |
| xor2_2 | hd-x xor2_2 | 50 | 20 | 246.8 (Af->Xr) | 265.4 | 21.92 | 54.32 |
| xor2_2 | hd-x xor2_2 | 50 | 50 | 474.5 (Af->Xr) | 577.7 | 21.90 | 102.90 |
| xor2_2 | hd-x xor2_2 | 200 | 5 | 183.3 (Af->Xf) | 108.7 | 20.28 | 28.38 |
| xor2_2 | hd-x xor2_2 | 200 | 20 | 283.9 (Af->Xr) | 265.4 | 20.66 | 53.06 |
| xor2_2 | hd-x xor2_2 | 200 | 50 | 512.2 (Af->Xr) | 577.7 | 20.81 | 101.81 |
| xnor2_1 | kompa xnor2_1 | 50 | 5 | 229.7 (Af->Yf) | 198.1 | 13.53 | 21.63 |
| xnor2_1 | kompa xnor2_1 | 50 | 20 | 437.6 (Bf->Yr) | 511.3 | 13.69 | 46.09 |
| xnor2_1 | kompa xnor2_1 | 50 | 50 | 900.3 (Bf->Yr) | 1137.5 | 12.41 | 93.41 |
| xnor2_1 | kompa xnor2_1 | 200 | 5 | 271.8 (Af->Yf) | 198.0 | 12.97 | 21.07 |
| xnor2_1 | kompa xnor2_1 | 200 | 20 | 473.6 (Bf->Yr) | 511.3 | 13.24 | 45.64 |
| xnor2_1 | kompa xnor2_1 | 200 | 50 | 937.3 (Bf->Yr) | 1137.5 | 11.79 | 92.79 |
| xnor2_1 | hd xnor2_1 | 50 | 5 | 144.9 (Af->Yr) | 143.5 | 7.18 | 15.28 |
| xnor2_1 | hd xnor2_1 | 50 | 20 | 373.4 (Af->Yr) | 455.5 | 7.21 | 39.61 |
| xnor2_1 | hd xnor2_1 | 50 | 50 | 827.5 (Af->Yr) | 1078.9 | 6.25 | 87.25 |
| xnor2_1 | hd xnor2_1 | 200 | 5 | 180.1 (Af->Yr) | 143.5 | 6.62 | 14.72 |
| xnor2_1 | hd xnor2_1 | 200 | 20 | 409.1 (Af->Yr) | 455.5 | 6.82 | 39.22 |
| xnor2_1 | hd xnor2_1 | 200 | 50 | 863.8 (Af->Yr) | 1078.9 | 5.73 | 86.73 |
| xnor2_1 | hd-x xnor2_1 | 50 | 5 | 171.0 (Af->Yr) | 170.2 | 11.09 | 19.19 |
| xnor2_1 | hd-x xnor2_1 | 50 | 20 | 399.9 (Af->Yr) | 482.5 | 11.13 | 43.53 |
| xnor2_1 | hd-x xnor2_1 | 50 | 50 | 854.4 (Af->Yr) | 1106.1 | 10.03 | 91.03 |
| xnor2_1 | hd-x xnor2_1 | 200 | 5 | 206.2 (Af->Yr) | 170.1 | 10.39 | 18.49 |
| xnor2_1 | hd-x xnor2_1 | 200 | 20 | 435.8 (Af->Yr) | 482.5 | 10.58 | 42.98 |
| xnor2_1 | hd-x xnor2_1 | 200 | 50 | 890.8 (Af->Yr) | 1106.1 | 9.33 | 90.33 |
| xnor2_2 | kompa xnor2_2 | 50 | 5 | 200.4 (Af->Yf) | 129.6 | 24.13 | 32.23 |
| xnor2_2 | kompa xnor2_2 | 50 | 20 | 260.9 (Bf->Yr) | 280.7 | 24.56 | 56.96 |
| xnor2_2 | kompa xnor2_2 | 50 | 50 | 482.7 (Bf->Yr) | 583.0 | 24.63 | 105.63 |
| xnor2_2 | kompa xnor2_2 | 200 | 5 | 241.7 (Af->Yf) | 129.3 | 22.91 | 31.01 |
| xnor2_2 | kompa xnor2_2 | 200 | 20 | 295.2 (Bf->Yr) | 280.7 | 23.44 | 55.84 |
| xnor2_2 | kompa xnor2_2 | 200 | 50 | 517.8 (Bf->Yr) | 583.0 | 23.73 | 104.73 |
| xnor2_2 | hd xnor2_2 | 50 | 5 | 106.0 (Af->Yr) | 91.5 | 14.20 | 22.30 |
| xnor2_2 | hd xnor2_2 | 50 | 20 | 221.4 (Af->Yr) | 247.6 | 14.42 | 46.82 |
| xnor2_2 | hd xnor2_2 | 50 | 50 | 449.1 (Af->Yr) | 559.5 | 14.40 | 95.40 |
| xnor2_2 | hd xnor2_2 | 200 | 5 | 141.3 (Af->Yr) | 92.6 | 13.00 | 21.10 |
| xnor2_2 | hd xnor2_2 | 200 | 20 | 256.8 (Af->Yr) | 247.6 | 13.48 | 45.88 |
| xnor2_2 | hd xnor2_2 | 200 | 50 | 485.0 (Af->Yr) | 559.5 | 13.66 | 94.66 |
| xnor2_2 | hd-x xnor2_2 | 50 | 5 | 131.1 (Af->Yr) | 115.0 | 21.96 | 30.06 |
| xnor2_2 | hd-x xnor2_2 | 50 | 20 | 246.7 (Af->Yr) | 271.3 | 22.20 | 54.60 |
| xnor2_2 | hd-x xnor2_2 | 50 | 50 | 474.6 (Af->Yr) | 583.4 | 22.18 | 103.18 |
| xnor2_2 | hd-x xnor2_2 | 200 | 5 | 167.4 (Af->Yr) | 115.0 | 20.53 | 28.63 |
| xnor2_2 | hd-x xnor2_2 | 200 | 20 | 283.2 (Af->Yr) | 271.3 | 20.98 | 53.38 |
| xnor2_2 | hd-x xnor2_2 | 200 | 50 | 511.7 (Af->Yr) | 583.4 | 21.16 | 102.16 |
| xor3_1 | kompa xor3_1 | 50 | 5 | 368.1 (Ar->Xf) | 69.7 | 53.95 | 62.05 |
| xor3_1 | kompa xor3_1 | 50 | 20 | 439.6 (Ar->Xf) | 141.8 | 54.44 | 86.84 |
| xor3_1 | kompa xor3_1 | 50 | 50 | 541.5 (Ar->Xf) | 300.7 | 54.84 | 135.84 |
| xor3_1 | kompa xor3_1 | 200 | 5 | 402.2 (Ar->Xf) | 69.9 | 52.91 | 61.01 |
| xor3_1 | kompa xor3_1 | 200 | 20 | 473.7 (Ar->Xf) | 141.9 | 53.39 | 85.79 |
| xor3_1 | kompa xor3_1 | 200 | 50 | 575.6 (Ar->Xf) | 300.8 | 53.79 | 134.79 |
| xor3_1 | hd xor3_1 | 50 | 5 | 225.9 (Ar->Xf) | 65.6 | 18.51 | 26.61 |
| xor3_1 | hd xor3_1 | 50 | 20 | 330.6 (Af->Xr) | 218.5 | 18.84 | 51.24 |
| xor3_1 | hd xor3_1 | 50 | 50 | 552.2 (Af->Xr) | 532.4 | 18.97 | 99.97 |
| xor3_1 | hd xor3_1 | 200 | 5 | 258.3 (Af->Xr) | 66.1 | 18.02 | 26.12 |
| xor3_1 | hd xor3_1 | 200 | 20 | 372.0 (Af->Xr) | 218.5 | 18.36 | 50.76 |
| xor3_1 | hd xor3_1 | 200 | 50 | 593.5 (Af->Xr) | 532.4 | 18.51 | 99.51 |
| xor3_1 | hd-x xor3_1 | 50 | 5 | 398.2 (Ar->Xf) | 85.3 | 36.40 | 44.50 |
| xor3_1 | hd-x xor3_1 | 50 | 20 | 487.5 (Af->Xr) | 234.2 | 36.74 | 69.14 |
| xor3_1 | hd-x xor3_1 | 50 | 50 | 710.1 (Af->Xr) | 544.1 | 36.93 | 117.93 |
| xor3_1 | hd-x xor3_1 | 200 | 5 | 431.5 (Ar->Xf) | 85.4 | 35.72 | 43.82 |
| xor3_1 | hd-x xor3_1 | 200 | 20 | 528.1 (Af->Xr) | 234.3 | 36.05 | 68.45 |
| xor3_1 | hd-x xor3_1 | 200 | 50 | 750.7 (Af->Xr) | 544.1 | 36.25 | 117.25 |
| xnor3_1 | kompa xnor3_1 | 50 | 5 | 364.7 (Ar->Yf) | 76.7 | 52.39 | 60.49 |
| xnor3_1 | kompa xnor3_1 | 50 | 20 | 436.5 (Af->Yr) | 190.4 | 52.87 | 85.27 |
| xnor3_1 | kompa xnor3_1 | 50 | 50 | 608.9 (Af->Yr) | 425.1 | 53.20 | 134.20 |
| xnor3_1 | kompa xnor3_1 | 200 | 5 | 398.8 (Ar->Yf) | 76.9 | 51.33 | 59.43 |
| xnor3_1 | kompa xnor3_1 | 200 | 20 | 477.7 (Af->Yr) | 190.5 | 51.78 | 84.18 |
| xnor3_1 | kompa xnor3_1 | 200 | 50 | 650.2 (Af->Yr) | 425.1 | 52.12 | 133.12 |
| xnor3_1 | hd xnor3_1 | 50 | 5 | 226.5 (Ar->Xf) | 65.9 | 18.50 | 26.60 |
| xnor3_1 | hd xnor3_1 | 50 | 20 | 332.5 (Af->Xr) | 218.7 | 18.84 | 51.24 |
| xnor3_1 | hd xnor3_1 | 50 | 50 | 554.0 (Af->Xr) | 532.4 | 18.96 | 99.96 |
| xnor3_1 | hd xnor3_1 | 200 | 5 | 259.9 (Af->Xr) | 66.0 | 18.02 | 26.12 |
| xnor3_1 | hd xnor3_1 | 200 | 20 | 373.8 (Af->Xr) | 218.7 | 18.35 | 50.75 |
| xnor3_1 | hd xnor3_1 | 200 | 50 | 595.4 (Af->Xr) | 532.4 | 18.50 | 99.50 |
| xnor3_1 | hd-x xnor3_1 | 50 | 5 | 386.2 (Ar->Xf) | 83.3 | 35.59 | 43.69 |
| xnor3_1 | hd-x xnor3_1 | 50 | 20 | 482.0 (Af->Xr) | 233.1 | 35.94 | 68.34 |
| xnor3_1 | hd-x xnor3_1 | 50 | 50 | 704.6 (Af->Xr) | 543.3 | 36.13 | 117.13 |
| xnor3_1 | hd-x xnor3_1 | 200 | 5 | 419.5 (Ar->Xf) | 83.4 | 34.90 | 43.00 |
| xnor3_1 | hd-x xnor3_1 | 200 | 20 | 522.6 (Af->Xr) | 233.2 | 35.25 | 67.65 |
| xnor3_1 | hd-x xnor3_1 | 200 | 50 | 745.2 (Af->Xr) | 543.4 | 35.45 | 116.45 |
| par4_1 | kompa par4_1 | 50 | 5 | 586.5 (Af->Xf) | 173.9 | 32.88 | 40.98 |
| par4_1 | kompa par4_1 | 50 | 20 | 702.8 (Bf->Xr) | 487.1 | 33.07 | 65.47 |
| par4_1 | kompa par4_1 | 50 | 50 | 1163.2 (Bf->Xr) | 1112.9 | 31.02 | 112.02 |
| par4_1 | kompa par4_1 | 200 | 5 | 628.7 (Af->Xf) | 174.0 | 32.30 | 40.40 |
| par4_1 | kompa par4_1 | 200 | 20 | 737.7 (Bf->Xr) | 487.1 | 32.50 | 64.90 |
| par4_1 | kompa par4_1 | 200 | 50 | 1198.1 (Bf->Xr) | 1112.9 | 30.44 | 111.44 |
| par4_1 | hd 3x xor2_1 | 50 | 5 | 284.4 (Af->Xr) | 142.6 | 19.56 | 27.66 |
| par4_1 | hd 3x xor2_1 | 50 | 20 | 514.3 (Af->Xr) | 454.1 | 19.66 | 52.06 |
| par4_1 | hd 3x xor2_1 | 50 | 50 | 969.4 (Af->Xr) | 1077.2 | 17.99 | 98.99 |
| par4_1 | hd 3x xor2_1 | 200 | 5 | 319.9 (Af->Xr) | 142.7 | 18.98 | 27.08 |
| par4_1 | hd 3x xor2_1 | 200 | 20 | 549.8 (Af->Xr) | 454.1 | 19.08 | 51.48 |
| par4_1 | hd 3x xor2_1 | 200 | 50 | 1004.9 (Af->Xr) | 1077.2 | 17.42 | 98.42 |
| par4_1 | hd-x 3x xor2_1 | 50 | 5 | 383.2 (Dr->Xr) | 174.4 | 29.62 | 37.72 |
| par4_1 | hd-x 3x xor2_1 | 50 | 20 | 608.4 (Cf->Xr) | 486.1 | 29.74 | 62.14 |
| par4_1 | hd-x 3x xor2_1 | 50 | 50 | 1062.4 (Cf->Xr) | 1109.4 | 27.68 | 108.68 |
| par4_1 | hd-x 3x xor2_1 | 200 | 5 | 417.4 (Cf->Xr) | 174.4 | 28.96 | 37.06 |
| par4_1 | hd-x 3x xor2_1 | 200 | 20 | 645.7 (Cf->Xr) | 486.1 | 29.08 | 61.48 |
| par4_1 | hd-x 3x xor2_1 | 200 | 50 | 1099.6 (Cf->Xr) | 1109.4 | 27.02 | 108.02 |
| inv_1 | kompa inv_1 | 50 | 5 | 70.5 (Af->Yr) | 69.8 | 4.38 | 12.48 |
| inv_1 | kompa inv_1 | 50 | 20 | 182.4 (Af->Yr) | 227.1 | 4.63 | 37.03 |
| inv_1 | kompa inv_1 | 50 | 50 | 403.7 (Af->Yr) | 541.8 | 4.71 | 85.71 |
| inv_1 | kompa inv_1 | 200 | 5 | 111.4 (Af->Yr) | 74.5 | 3.82 | 11.92 |
| inv_1 | kompa inv_1 | 200 | 20 | 223.1 (Af->Yr) | 227.1 | 4.27 | 36.67 |
| inv_1 | kompa inv_1 | 200 | 50 | 445.0 (Af->Yr) | 541.8 | 4.50 | 85.50 |
| inv_1 | hd inv_1 | 50 | 5 | 60.8 (Af->Yr) | 58.6 | 2.21 | 10.31 |
| inv_1 | hd inv_1 | 50 | 20 | 172.5 (Af->Yr) | 215.9 | 2.46 | 34.86 |
| inv_1 | hd inv_1 | 50 | 50 | 393.7 (Af->Yr) | 530.5 | 2.53 | 83.53 |
| inv_1 | hd inv_1 | 200 | 5 | 102.2 (Af->Yr) | 65.5 | 1.76 | 9.86 |
| inv_1 | hd inv_1 | 200 | 20 | 213.5 (Af->Yr) | 215.9 | 2.17 | 34.57 |
| inv_1 | hd inv_1 | 200 | 50 | 435.2 (Af->Yr) | 530.5 | 2.37 | 83.37 |
| inv_1 | hd-x inv_1 | 50 | 5 | 67.7 (Af->Yr) | 67.5 | 3.78 | 11.88 |
| inv_1 | hd-x inv_1 | 50 | 20 | 179.4 (Af->Yr) | 224.8 | 4.01 | 36.41 |
| inv_1 | hd-x inv_1 | 50 | 50 | 400.7 (Af->Yr) | 539.4 | 4.08 | 85.08 |
| inv_1 | hd-x inv_1 | 200 | 5 | 109.0 (Af->Yr) | 72.7 | 3.30 | 11.40 |
| inv_1 | hd-x inv_1 | 200 | 20 | 220.4 (Af->Yr) | 224.8 | 3.70 | 36.10 |
| inv_1 | hd-x inv_1 | 200 | 50 | 442.1 (Af->Yr) | 539.4 | 3.90 | 84.90 |
| inv_4 | kompa inv_4 | 50 | 5 | 36.1 (Af->Yr) | 24.1 | 9.45 | 17.55 |
| inv_4 | kompa inv_4 | 50 | 20 | 67.6 (Af->Yr) | 67.0 | 10.58 | 42.98 |
| inv_4 | kompa inv_4 | 50 | 50 | 128.9 (Af->Yr) | 152.9 | 11.16 | 92.16 |
| inv_4 | kompa inv_4 | 200 | 5 | 72.7 (Af->Yr) | 40.1 | 7.74 | 15.84 |
| inv_4 | kompa inv_4 | 200 | 20 | 109.2 (Af->Yr) | 72.0 | 8.91 | 41.31 |
| inv_4 | kompa inv_4 | 200 | 50 | 170.3 (Af->Yr) | 152.9 | 9.92 | 90.92 |
| inv_4 | hd inv_4 | 50 | 5 | 32.0 (Af->Yr) | 19.7 | 7.35 | 15.45 |
| inv_4 | hd inv_4 | 50 | 20 | 60.8 (Af->Yr) | 58.6 | 8.82 | 41.22 |
| inv_4 | hd inv_4 | 50 | 50 | 116.9 (Af->Yr) | 137.2 | 9.57 | 90.57 |
| inv_4 | hd inv_4 | 200 | 5 | 65.5 (Af->Yr) | 36.6 | 5.87 | 13.97 |
| inv_4 | hd inv_4 | 200 | 20 | 102.2 (Af->Yr) | 65.5 | 7.05 | 39.45 |
| inv_4 | hd inv_4 | 200 | 50 | 157.9 (Af->Yr) | 137.3 | 8.16 | 89.16 |
| inv_4 | hd-x inv_4 | 50 | 5 | 36.3 (Af->Yr) | 24.2 | 11.53 | 19.63 |
| inv_4 | hd-x inv_4 | 50 | 20 | 65.2 (Af->Yr) | 63.4 | 12.92 | 45.32 |
| inv_4 | hd-x inv_4 | 50 | 50 | 121.4 (Af->Yr) | 142.0 | 13.70 | 94.70 |
| inv_4 | hd-x inv_4 | 200 | 5 | 72.3 (Af->Yr) | 40.5 | 9.52 | 17.62 |
| inv_4 | hd-x inv_4 | 200 | 20 | 106.4 (Af->Yr) | 69.2 | 10.82 | 43.22 |
| inv_4 | hd-x inv_4 | 200 | 50 | 162.2 (Af->Yr) | 142.0 | 12.05 | 93.05 |
| buf_2 | kompa buf_2 | 50 | 5 | 90.7 (Af->Xf) | 51.2 | 18.71 | 26.81 |
| buf_2 | kompa buf_2 | 50 | 20 | 156.6 (Ar->Xr) | 153.4 | 19.19 | 51.59 |
| buf_2 | kompa buf_2 | 50 | 50 | 300.7 (Ar->Xr) | 358.1 | 19.34 | 100.34 |
| buf_2 | kompa buf_2 | 200 | 5 | 131.3 (Af->Xf) | 51.9 | 17.35 | 25.45 |
| buf_2 | kompa buf_2 | 200 | 20 | 183.6 (Ar->Xr) | 153.4 | 17.90 | 50.30 |
| buf_2 | kompa buf_2 | 200 | 50 | 328.2 (Ar->Xr) | 358.1 | 18.18 | 99.18 |
| buf_2 | hd buf_2 | 50 | 5 | 104.0 (Af->Xf) | 35.5 | 11.04 | 19.14 |
| buf_2 | hd buf_2 | 50 | 20 | 136.9 (Af->Xf) | 112.7 | 11.80 | 44.20 |
| buf_2 | hd buf_2 | 50 | 50 | 246.9 (Ar->Xr) | 270.0 | 12.11 | 93.11 |
| buf_2 | hd buf_2 | 200 | 5 | 145.1 (Af->Xf) | 36.3 | 10.55 | 18.65 |
| buf_2 | hd buf_2 | 200 | 20 | 178.0 (Af->Xf) | 112.8 | 11.22 | 43.62 |
| buf_2 | hd buf_2 | 200 | 50 | 277.9 (Ar->Xr) | 270.0 | 11.63 | 92.63 |
| buf_2 | hd-x buf_2 | 50 | 5 | 128.2 (Af->Xf) | 41.2 | 15.19 | 23.29 |
| buf_2 | hd-x buf_2 | 50 | 20 | 163.7 (Af->Xf) | 117.8 | 15.97 | 48.37 |
| buf_2 | hd-x buf_2 | 50 | 50 | 263.8 (Ar->Xr) | 274.8 | 16.36 | 97.36 |
| buf_2 | hd-x buf_2 | 200 | 5 | 168.6 (Af->Xf) | 41.6 | 14.61 | 22.71 |
| buf_2 | hd-x buf_2 | 200 | 20 | 204.1 (Af->Xf) | 117.9 | 15.29 | 47.69 |
| buf_2 | hd-x buf_2 | 200 | 50 | 296.5 (Ar->Xr) | 274.8 | 15.74 | 96.74 |
| buf_8 | kompa buf_8 | 50 | 5 | 75.7 (Af->Xf) | 20.8 | 56.92 | 65.02 |
| buf_8 | kompa buf_8 | 50 | 20 | 87.5 (Af->Xf) | 42.3 | 59.03 | 91.43 |
| buf_8 | kompa buf_8 | 50 | 50 | 109.3 (Ar->Xr) | 86.7 | 60.75 | 141.75 |
| buf_8 | kompa buf_8 | 200 | 5 | 117.4 (Af->Xf) | 22.2 | 53.48 | 61.58 |
| buf_8 | kompa buf_8 | 200 | 20 | 129.2 (Af->Xf) | 43.1 | 55.06 | 87.46 |
| buf_8 | kompa buf_8 | 200 | 50 | 147.3 (Af->Xf) | 86.9 | 56.72 | 137.72 |
| buf_8 | hd buf_8 | 50 | 5 | 82.7 (Af->Xf) | 16.5 | 43.08 | 51.18 |
| buf_8 | hd buf_8 | 50 | 20 | 95.2 (Af->Xf) | 34.7 | 45.27 | 77.67 |
| buf_8 | hd buf_8 | 50 | 50 | 112.4 (Af->Xf) | 73.2 | 47.32 | 128.32 |
| buf_8 | hd buf_8 | 200 | 5 | 124.1 (Af->Xf) | 18.2 | 41.42 | 49.52 |
| buf_8 | hd buf_8 | 200 | 20 | 136.5 (Af->Xf) | 35.6 | 42.90 | 75.30 |
| buf_8 | hd buf_8 | 200 | 50 | 153.7 (Af->Xf) | 73.4 | 44.66 | 125.66 |
| buf_8 | hd-x buf_8 | 50 | 5 | 99.0 (Af->Xf) | 21.6 | 57.43 | 65.53 |
| buf_8 | hd-x buf_8 | 50 | 20 | 111.7 (Af->Xf) | 39.8 | 59.41 | 91.81 |
| buf_8 | hd-x buf_8 | 50 | 50 | 129.7 (Af->Xf) | 78.3 | 61.51 | 142.51 |
| buf_8 | hd-x buf_8 | 200 | 5 | 140.0 (Af->Xf) | 22.9 | 55.32 | 63.42 |
| buf_8 | hd-x buf_8 | 200 | 20 | 152.6 (Af->Xf) | 40.5 | 56.81 | 89.21 |
| buf_8 | hd-x buf_8 | 200 | 50 | 170.6 (Af->Xf) | 78.4 | 58.58 | 139.58 |
| inv_2 | kompa inv_2 | 50 | 5 | 51.0 (Af->Yr) | 44.3 | 5.95 | 14.05 |
| inv_2 | kompa inv_2 | 50 | 20 | 116.5 (Af->Yr) | 135.3 | 6.38 | 38.78 |
| inv_2 | kompa inv_2 | 50 | 50 | 245.2 (Af->Yr) | 317.5 | 6.55 | 87.55 |
| inv_2 | kompa inv_2 | 200 | 5 | 92.3 (Af->Yr) | 53.9 | 5.10 | 13.20 |
| inv_2 | kompa inv_2 | 200 | 20 | 157.8 (Af->Yr) | 135.4 | 5.76 | 38.16 |
| inv_2 | kompa inv_2 | 200 | 50 | 286.9 (Af->Yr) | 317.5 | 6.17 | 87.17 |
| inv_2 | hd inv_2 | 50 | 5 | 41.7 (Af->Yr) | 32.5 | 4.06 | 12.16 |
| inv_2 | hd inv_2 | 50 | 20 | 98.3 (Af->Yr) | 111.0 | 4.71 | 37.11 |
| inv_2 | hd inv_2 | 50 | 50 | 209.4 (Af->Yr) | 268.3 | 4.97 | 85.97 |
| inv_2 | hd inv_2 | 200 | 5 | 80.4 (Af->Yr) | 46.6 | 3.17 | 11.27 |
| inv_2 | hd inv_2 | 200 | 20 | 139.3 (Af->Yr) | 112.0 | 3.95 | 36.35 |
| inv_2 | hd inv_2 | 200 | 50 | 250.5 (Af->Yr) | 268.3 | 4.46 | 85.46 |
| inv_2 | hd-x inv_2 | 50 | 5 | 45.4 (Af->Yr) | 36.9 | 5.81 | 13.91 |
| inv_2 | hd-x inv_2 | 50 | 20 | 102.1 (Af->Yr) | 115.6 | 6.42 | 38.82 |
| inv_2 | hd-x inv_2 | 50 | 50 | 213.2 (Af->Yr) | 272.9 | 6.68 | 87.68 |
| inv_2 | hd-x inv_2 | 200 | 5 | 85.2 (Af->Yr) | 49.3 | 4.80 | 12.90 |
| inv_2 | hd-x inv_2 | 200 | 20 | 143.0 (Af->Yr) | 116.3 | 5.60 | 38.00 |
| inv_2 | hd-x inv_2 | 200 | 50 | 254.3 (Af->Yr) | 272.9 | 6.13 | 87.13 |
| inv_8 | kompa inv_8 | 50 | 5 | 32.7 (Af->Yr) | 19.4 | 18.83 | 26.93 |
| inv_8 | kompa inv_8 | 50 | 20 | 50.1 (Af->Yr) | 42.5 | 20.90 | 53.30 |
| inv_8 | kompa inv_8 | 50 | 50 | 84.2 (Af->Yr) | 89.2 | 22.37 | 103.37 |
| inv_8 | kompa inv_8 | 200 | 5 | 67.5 (Af->Yr) | 35.8 | 15.85 | 23.95 |
| inv_8 | kompa inv_8 | 200 | 20 | 91.4 (Af->Yr) | 52.4 | 17.37 | 49.77 |
| inv_8 | kompa inv_8 | 200 | 50 | 125.6 (Af->Yr) | 91.4 | 19.19 | 100.19 |
| inv_8 | hd inv_8 | 50 | 5 | 27.1 (Af->Yr) | 14.1 | 13.77 | 21.87 |
| inv_8 | hd inv_8 | 50 | 20 | 41.7 (Af->Yr) | 32.5 | 16.24 | 48.64 |
| inv_8 | hd inv_8 | 50 | 50 | 70.2 (Af->Yr) | 71.7 | 18.07 | 99.07 |
| inv_8 | hd inv_8 | 200 | 5 | 55.7 (Af->Yr) | 30.2 | 11.11 | 19.21 |
| inv_8 | hd inv_8 | 200 | 20 | 80.4 (Af->Yr) | 46.6 | 12.69 | 45.09 |
| inv_8 | hd inv_8 | 200 | 50 | 111.5 (Af->Yr) | 76.4 | 14.63 | 95.63 |
| inv_8 | hd-x inv_8 | 50 | 5 | 31.6 (Af->Yr) | 18.3 | 22.62 | 30.72 |
| inv_8 | hd-x inv_8 | 50 | 20 | 46.3 (Af->Yr) | 37.5 | 25.03 | 57.43 |
| inv_8 | hd-x inv_8 | 50 | 50 | 74.9 (Af->Yr) | 76.7 | 26.87 | 107.87 |
| inv_8 | hd-x inv_8 | 200 | 5 | 64.4 (Af->Yr) | 35.1 | 18.80 | 26.90 |
| inv_8 | hd-x inv_8 | 200 | 20 | 86.1 (Af->Yr) | 49.5 | 20.53 | 52.93 |
| inv_8 | hd-x inv_8 | 200 | 50 | 115.9 (Af->Yr) | 80.6 | 22.73 | 103.73 |
| inv_16 | kompa inv_16 | 50 | 5 | 28.4 (Af->Yr) | 14.7 | 36.16 | 44.26 |
| inv_16 | kompa inv_16 | 50 | 20 | 36.5 (Af->Yr) | 24.4 | 39.24 | 71.64 |
| inv_16 | kompa inv_16 | 50 | 50 | 52.4 (Af->Yr) | 45.8 | 42.46 | 123.46 |
| inv_16 | kompa inv_16 | 200 | 5 | 59.0 (Af->Yr) | 30.6 | 30.09 | 38.19 |
| inv_16 | kompa inv_16 | 200 | 20 | 73.4 (Af->Yr) | 40.2 | 32.13 | 64.53 |
| inv_16 | kompa inv_16 | 200 | 50 | 93.8 (Af->Yr) | 55.0 | 34.97 | 115.97 |
| inv_16 | hd inv_16 | 50 | 5 | 24.5 (Af->Yr) | 11.8 | 26.21 | 34.31 |
| inv_16 | hd inv_16 | 50 | 20 | 32.0 (Af->Yr) | 19.7 | 29.42 | 61.82 |
| inv_16 | hd inv_16 | 50 | 50 | 46.5 (Af->Yr) | 39.0 | 33.40 | 114.40 |
| inv_16 | hd inv_16 | 200 | 5 | 49.7 (Af->Yr) | 26.3 | 21.55 | 29.65 |
| inv_16 | hd inv_16 | 200 | 20 | 65.5 (Af->Yr) | 36.6 | 23.47 | 55.87 |
| inv_16 | hd inv_16 | 200 | 50 | 86.6 (Af->Yr) | 50.8 | 26.15 | 107.15 |
| inv_16 | hd-x inv_16 | 50 | 5 | 28.8 (Af->Yr) | 15.2 | 42.78 | 50.88 |
| inv_16 | hd-x inv_16 | 50 | 20 | 36.1 (Af->Yr) | 24.0 | 45.56 | 77.96 |
| inv_16 | hd-x inv_16 | 50 | 50 | 50.7 (Af->Yr) | 43.6 | 49.30 | 130.30 |
| inv_16 | hd-x inv_16 | 200 | 5 | 58.8 (Af->Yr) | 31.5 | 35.48 | 43.58 |
| inv_16 | hd-x inv_16 | 200 | 20 | 72.1 (Af->Yr) | 40.4 | 37.57 | 69.97 |
| inv_16 | hd-x inv_16 | 200 | 50 | 91.4 (Af->Yr) | 53.8 | 40.54 | 121.54 |
| buf_1 | kompa buf_1 | 50 | 5 | 153.0 (Af->Xf) | 80.4 | 12.01 | 20.11 |
| buf_1 | kompa buf_1 | 50 | 20 | 236.7 (Ar->Xr) | 252.8 | 12.36 | 44.76 |
| buf_1 | kompa buf_1 | 50 | 50 | 484.7 (Ar->Xr) | 597.7 | 12.44 | 93.44 |
| buf_1 | kompa buf_1 | 200 | 5 | 194.8 (Af->Xf) | 80.6 | 11.40 | 19.50 |
| buf_1 | kompa buf_1 | 200 | 20 | 264.4 (Ar->Xr) | 252.8 | 11.81 | 44.21 |
| buf_1 | kompa buf_1 | 200 | 50 | 512.9 (Ar->Xr) | 597.7 | 11.96 | 92.96 |
| buf_1 | hd buf_1 | 50 | 5 | 86.3 (Ar->Xr) | 72.7 | 5.74 | 13.84 |
| buf_1 | hd buf_1 | 50 | 20 | 226.1 (Ar->Xr) | 270.8 | 5.86 | 38.26 |
| buf_1 | hd buf_1 | 50 | 50 | 503.9 (Ar->Xr) | 666.8 | 5.83 | 86.83 |
| buf_1 | hd buf_1 | 200 | 5 | 116.5 (Af->Xf) | 73.2 | 5.23 | 13.33 |
| buf_1 | hd buf_1 | 200 | 20 | 246.6 (Ar->Xr) | 270.8 | 5.46 | 37.86 |
| buf_1 | hd buf_1 | 200 | 50 | 524.8 (Ar->Xr) | 666.8 | 5.47 | 86.47 |
| buf_1 | hd-x buf_1 | 50 | 5 | 105.0 (Ar->Xr) | 82.8 | 9.73 | 17.83 |
| buf_1 | hd-x buf_1 | 50 | 20 | 245.1 (Ar->Xr) | 280.8 | 9.90 | 42.30 |
| buf_1 | hd-x buf_1 | 50 | 50 | 523.1 (Ar->Xr) | 676.8 | 9.88 | 90.88 |
| buf_1 | hd-x buf_1 | 200 | 5 | 141.9 (Af->Xf) | 83.0 | 8.97 | 17.07 |
| buf_1 | hd-x buf_1 | 200 | 20 | 271.6 (Ar->Xr) | 280.8 | 9.23 | 41.63 |
| buf_1 | hd-x buf_1 | 200 | 50 | 550.0 (Ar->Xr) | 676.8 | 9.26 | 90.26 |
| buf_4 | kompa buf_4 | 50 | 5 | 91.9 (Af->Xf) | 24.6 | 34.35 | 42.45 |
| buf_4 | kompa buf_4 | 50 | 20 | 110.7 (Af->Xf) | 58.3 | 35.90 | 68.30 |
| buf_4 | kompa buf_4 | 50 | 50 | 147.6 (Ar->Xr) | 128.0 | 36.96 | 117.96 |
| buf_4 | kompa buf_4 | 200 | 5 | 133.5 (Af->Xf) | 25.7 | 32.66 | 40.76 |
| buf_4 | kompa buf_4 | 200 | 20 | 152.2 (Af->Xf) | 58.6 | 33.89 | 66.29 |
| buf_4 | kompa buf_4 | 200 | 50 | 180.3 (Af->Xf) | 128.0 | 34.98 | 115.98 |
| buf_4 | hd buf_4 | 50 | 5 | 111.3 (Af->Xf) | 24.6 | 20.71 | 28.81 |
| buf_4 | hd buf_4 | 50 | 20 | 134.2 (Af->Xf) | 61.6 | 22.02 | 54.42 |
| buf_4 | hd buf_4 | 50 | 50 | 165.2 (Af->Xf) | 139.4 | 23.00 | 104.00 |
| buf_4 | hd buf_4 | 200 | 5 | 152.5 (Af->Xf) | 25.5 | 20.12 | 28.22 |
| buf_4 | hd buf_4 | 200 | 20 | 175.2 (Af->Xf) | 61.9 | 21.16 | 53.56 |
| buf_4 | hd buf_4 | 200 | 50 | 206.2 (Af->Xf) | 139.4 | 22.10 | 103.10 |
| buf_4 | hd-x buf_4 | 50 | 5 | 132.3 (Af->Xf) | 30.0 | 27.20 | 35.30 |
| buf_4 | hd-x buf_4 | 50 | 20 | 156.2 (Af->Xf) | 66.8 | 28.42 | 60.82 |
| buf_4 | hd-x buf_4 | 50 | 50 | 189.0 (Af->Xf) | 144.1 | 29.45 | 110.45 |
| buf_4 | hd-x buf_4 | 200 | 5 | 173.0 (Af->Xf) | 30.4 | 26.52 | 34.62 |
| buf_4 | hd-x buf_4 | 200 | 20 | 196.8 (Af->Xf) | 66.9 | 27.51 | 59.91 |
| buf_4 | hd-x buf_4 | 200 | 50 | 229.6 (Af->Xf) | 144.2 | 28.48 | 109.48 |
| buf_16 | kompa buf_16 | 50 | 5 | 98.2 (Af->Xf) | 19.0 | 101.39 | 109.49 |
| buf_16 | kompa buf_16 | 50 | 20 | 107.1 (Af->Xf) | 28.7 | 103.77 | 136.17 |
| buf_16 | kompa buf_16 | 50 | 50 | 120.3 (Af->Xf) | 48.9 | 107.04 | 188.04 |
| buf_16 | kompa buf_16 | 200 | 5 | 139.6 (Af->Xf) | 19.8 | 98.02 | 106.12 |
| buf_16 | kompa buf_16 | 200 | 20 | 148.5 (Af->Xf) | 29.2 | 99.82 | 132.22 |
| buf_16 | kompa buf_16 | 200 | 50 | 161.6 (Af->Xf) | 49.2 | 102.37 | 183.37 |
| buf_16 | hd buf_16 | 50 | 5 | 79.7 (Af->Xf) | 14.2 | 85.16 | 93.26 |
| buf_16 | hd buf_16 | 50 | 20 | 87.6 (Af->Xf) | 22.3 | 87.90 | 120.30 |
| buf_16 | hd buf_16 | 50 | 50 | 98.5 (Af->Xf) | 41.0 | 91.52 | 172.52 |
| buf_16 | hd buf_16 | 200 | 5 | 121.1 (Af->Xf) | 15.4 | 82.16 | 90.26 |
| buf_16 | hd buf_16 | 200 | 20 | 128.9 (Af->Xf) | 23.8 | 83.86 | 116.26 |
| buf_16 | hd buf_16 | 200 | 50 | 139.8 (Af->Xf) | 41.7 | 86.59 | 167.59 |
| buf_16 | hd-x buf_16 | 50 | 5 | 95.8 (Af->Xf) | 19.7 | 114.56 | 122.66 |
| buf_16 | hd-x buf_16 | 50 | 20 | 103.2 (Af->Xf) | 28.1 | 117.03 | 149.43 |
| buf_16 | hd-x buf_16 | 50 | 50 | 114.3 (Af->Xf) | 46.7 | 120.51 | 201.51 |
| buf_16 | hd-x buf_16 | 200 | 5 | 136.9 (Af->Xf) | 20.4 | 110.60 | 118.70 |
| buf_16 | hd-x buf_16 | 200 | 20 | 144.2 (Af->Xf) | 29.1 | 112.42 | 144.82 |
| buf_16 | hd-x buf_16 | 200 | 50 | 155.3 (Af->Xf) | 47.2 | 115.09 | 196.09 |
| clkbuf_1 | kompa clkbuf_1 | 50 | 5 | 154.5 (Af->Xf) | 79.7 | 11.69 | 19.79 |
| clkbuf_1 | kompa clkbuf_1 | 50 | 20 | 234.8 (Ar->Xr) | 252.1 | 12.00 | 44.40 |
| clkbuf_1 | kompa clkbuf_1 | 50 | 50 | 482.6 (Ar->Xr) | 597.1 | 12.06 | 93.06 |
| clkbuf_1 | kompa clkbuf_1 | 200 | 5 | 196.2 (Af->Xf) | 80.0 | 11.08 | 19.18 |
| clkbuf_1 | kompa clkbuf_1 | 200 | 20 | 262.3 (Ar->Xr) | 252.1 | 11.46 | 43.86 |
| clkbuf_1 | kompa clkbuf_1 | 200 | 50 | 510.5 (Ar->Xr) | 597.1 | 11.59 | 92.59 |
| clkbuf_1 | hd clkbuf_1 | 50 | 5 | 86.3 (Ar->Xr) | 72.7 | 5.74 | 13.84 |
| clkbuf_1 | hd clkbuf_1 | 50 | 20 | 226.1 (Ar->Xr) | 270.8 | 5.86 | 38.26 |
| clkbuf_1 | hd clkbuf_1 | 50 | 50 | 503.9 (Ar->Xr) | 666.8 | 5.83 | 86.83 |
| clkbuf_1 | hd clkbuf_1 | 200 | 5 | 116.5 (Af->Xf) | 73.2 | 5.23 | 13.33 |
| clkbuf_1 | hd clkbuf_1 | 200 | 20 | 246.6 (Ar->Xr) | 270.8 | 5.46 | 37.86 |
| clkbuf_1 | hd clkbuf_1 | 200 | 50 | 524.8 (Ar->Xr) | 666.8 | 5.47 | 86.47 |
| clkbuf_1 | hd-x clkbuf_1 | 50 | 5 | 104.9 (Ar->Xr) | 82.7 | 9.70 | 17.80 |
| clkbuf_1 | hd-x clkbuf_1 | 50 | 20 | 245.0 (Ar->Xr) | 280.7 | 9.88 | 42.28 |
| clkbuf_1 | hd-x clkbuf_1 | 50 | 50 | 523.0 (Ar->Xr) | 676.8 | 9.85 | 90.85 |
| clkbuf_1 | hd-x clkbuf_1 | 200 | 5 | 141.8 (Af->Xf) | 83.0 | 8.95 | 17.05 |
| clkbuf_1 | hd-x clkbuf_1 | 200 | 20 | 271.5 (Ar->Xr) | 280.7 | 9.21 | 41.61 |
| clkbuf_1 | hd-x clkbuf_1 | 200 | 50 | 549.9 (Ar->Xr) | 676.8 | 9.25 | 90.25 |
| clkbuf_4 | kompa clkbuf_4 | 50 | 5 | 106.7 (Af->Xf) | 29.0 | 29.02 | 37.12 |
| clkbuf_4 | kompa clkbuf_4 | 50 | 20 | 134.8 (Af->Xf) | 68.6 | 30.45 | 62.85 |
| clkbuf_4 | kompa clkbuf_4 | 50 | 50 | 186.9 (Ar->Xr) | 151.2 | 31.24 | 112.24 |
| clkbuf_4 | kompa clkbuf_4 | 200 | 5 | 151.4 (Af->Xf) | 29.4 | 27.67 | 35.77 |
| clkbuf_4 | kompa clkbuf_4 | 200 | 20 | 179.4 (Af->Xf) | 68.8 | 28.88 | 61.28 |
| clkbuf_4 | kompa clkbuf_4 | 200 | 50 | 224.7 (Af->Xf) | 151.2 | 29.76 | 110.76 |
| clkbuf_4 | hd clkbuf_4 | 50 | 5 | 107.3 (Af->Xf) | 26.6 | 17.27 | 25.37 |
| clkbuf_4 | hd clkbuf_4 | 50 | 20 | 135.2 (Af->Xf) | 62.8 | 18.46 | 50.86 |
| clkbuf_4 | hd clkbuf_4 | 50 | 50 | 177.7 (Af->Xf) | 139.4 | 19.23 | 100.23 |
| clkbuf_4 | hd clkbuf_4 | 200 | 5 | 148.7 (Af->Xf) | 27.0 | 16.78 | 24.88 |
| clkbuf_4 | hd clkbuf_4 | 200 | 20 | 176.5 (Af->Xf) | 62.9 | 17.75 | 50.15 |
| clkbuf_4 | hd clkbuf_4 | 200 | 50 | 219.0 (Af->Xf) | 139.4 | 18.55 | 99.55 |
| clkbuf_4 | hd-x clkbuf_4 | 50 | 5 | 132.3 (Af->Xf) | 33.6 | 24.26 | 32.36 |
| clkbuf_4 | hd-x clkbuf_4 | 50 | 20 | 161.9 (Af->Xf) | 69.6 | 25.41 | 57.81 |
| clkbuf_4 | hd-x clkbuf_4 | 50 | 50 | 206.4 (Af->Xf) | 145.4 | 26.29 | 107.29 |
| clkbuf_4 | hd-x clkbuf_4 | 200 | 5 | 173.3 (Af->Xf) | 33.6 | 23.70 | 31.80 |
| clkbuf_4 | hd-x clkbuf_4 | 200 | 20 | 202.8 (Af->Xf) | 69.7 | 24.67 | 57.07 |
| clkbuf_4 | hd-x clkbuf_4 | 200 | 50 | 247.2 (Af->Xf) | 145.4 | 25.53 | 106.53 |
| clkbuf_16 | kompa clkbuf_16 | 50 | 5 | 110.0 (Af->Xf) | 21.5 | 84.81 | 92.91 |
| clkbuf_16 | kompa clkbuf_16 | 50 | 20 | 121.9 (Af->Xf) | 33.8 | 87.20 | 119.60 |
| clkbuf_16 | kompa clkbuf_16 | 50 | 50 | 139.8 (Af->Xf) | 58.3 | 90.26 | 171.26 |
| clkbuf_16 | kompa clkbuf_16 | 200 | 5 | 154.7 (Af->Xf) | 21.9 | 82.17 | 90.27 |
| clkbuf_16 | kompa clkbuf_16 | 200 | 20 | 166.5 (Af->Xf) | 34.0 | 84.16 | 116.56 |
| clkbuf_16 | kompa clkbuf_16 | 200 | 50 | 184.2 (Af->Xf) | 58.4 | 86.71 | 167.71 |
| clkbuf_16 | hd clkbuf_16 | 50 | 5 | 96.3 (Af->Xf) | 17.5 | 67.09 | 75.19 |
| clkbuf_16 | hd clkbuf_16 | 50 | 20 | 107.3 (Af->Xf) | 26.6 | 69.08 | 101.48 |
| clkbuf_16 | hd clkbuf_16 | 50 | 50 | 122.7 (Af->Xf) | 44.4 | 72.00 | 153.00 |
| clkbuf_16 | hd clkbuf_16 | 200 | 5 | 137.8 (Af->Xf) | 17.9 | 65.54 | 73.64 |
| clkbuf_16 | hd clkbuf_16 | 200 | 20 | 148.7 (Af->Xf) | 27.0 | 67.11 | 99.51 |
| clkbuf_16 | hd clkbuf_16 | 200 | 50 | 164.1 (Af->Xf) | 44.7 | 69.44 | 150.44 |
| clkbuf_16 | hd-x clkbuf_16 | 50 | 5 | 116.7 (Af->Xf) | 24.8 | 91.95 | 100.05 |
| clkbuf_16 | hd-x clkbuf_16 | 50 | 20 | 127.2 (Af->Xf) | 33.3 | 93.79 | 126.19 |
| clkbuf_16 | hd-x clkbuf_16 | 50 | 50 | 143.0 (Af->Xf) | 51.3 | 96.65 | 177.65 |
| clkbuf_16 | hd-x clkbuf_16 | 200 | 5 | 158.0 (Af->Xf) | 24.8 | 90.23 | 98.33 |
| clkbuf_16 | hd-x clkbuf_16 | 200 | 20 | 168.4 (Af->Xf) | 33.4 | 91.80 | 124.20 |
| clkbuf_16 | hd-x clkbuf_16 | 200 | 50 | 184.2 (Af->Xf) | 51.3 | 94.15 | 175.15 |
| clkinv_1 | kompa clkinv_1 | 50 | 5 | 59.1 (Af->Yr) | 51.7 | 5.24 | 13.34 |
| clkinv_1 | kompa clkinv_1 | 50 | 20 | 140.6 (Af->Yr) | 162.8 | 5.55 | 37.95 |
| clkinv_1 | kompa clkinv_1 | 50 | 50 | 301.6 (Af->Yr) | 385.3 | 5.66 | 86.66 |
| clkinv_1 | kompa clkinv_1 | 200 | 5 | 104.0 (Af->Yr) | 57.2 | 4.49 | 12.59 |
| clkinv_1 | kompa clkinv_1 | 200 | 20 | 185.4 (Af->Yr) | 162.8 | 5.08 | 37.48 |
| clkinv_1 | kompa clkinv_1 | 200 | 50 | 346.9 (Af->Yr) | 385.3 | 5.40 | 86.40 |
| clkinv_1 | hd clkinv_1 | 50 | 5 | 46.9 (Ar->Yf) | 38.2 | 2.57 | 10.67 |
| clkinv_1 | hd clkinv_1 | 50 | 20 | 125.2 (Ar->Yf) | 139.5 | 2.86 | 35.26 |
| clkinv_1 | hd clkinv_1 | 50 | 50 | 279.4 (Ar->Yf) | 342.5 | 2.94 | 83.94 |
| clkinv_1 | hd clkinv_1 | 200 | 5 | 82.1 (Af->Yr) | 52.1 | 2.03 | 10.13 |
| clkinv_1 | hd clkinv_1 | 200 | 20 | 158.4 (Ar->Yf) | 139.9 | 2.52 | 34.92 |
| clkinv_1 | hd clkinv_1 | 200 | 50 | 313.1 (Ar->Yf) | 342.5 | 2.77 | 83.77 |
| clkinv_1 | hd-x clkinv_1 | 50 | 5 | 52.8 (Ar->Yf) | 43.9 | 4.46 | 12.56 |
| clkinv_1 | hd-x clkinv_1 | 50 | 20 | 131.0 (Ar->Yf) | 145.3 | 4.75 | 37.15 |
| clkinv_1 | hd-x clkinv_1 | 50 | 50 | 285.3 (Ar->Yf) | 348.2 | 4.83 | 85.83 |
| clkinv_1 | hd-x clkinv_1 | 200 | 5 | 87.8 (Af->Yr) | 55.7 | 3.76 | 11.86 |
| clkinv_1 | hd-x clkinv_1 | 200 | 20 | 164.1 (Ar->Yf) | 145.5 | 4.33 | 36.73 |
| clkinv_1 | hd-x clkinv_1 | 200 | 50 | 319.0 (Ar->Yf) | 348.2 | 4.62 | 85.62 |
| clkinv_4 | kompa clkinv_4 | 50 | 5 | 32.1 (Af->Yr) | 19.9 | 10.12 | 18.22 |
| clkinv_4 | kompa clkinv_4 | 50 | 20 | 56.6 (Af->Yr) | 52.9 | 11.32 | 43.72 |
| clkinv_4 | kompa clkinv_4 | 50 | 50 | 104.3 (Af->Yr) | 119.9 | 11.92 | 92.92 |
| clkinv_4 | kompa clkinv_4 | 200 | 5 | 66.5 (Af->Yr) | 36.7 | 8.29 | 16.39 |
| clkinv_4 | kompa clkinv_4 | 200 | 20 | 98.7 (Af->Yr) | 60.6 | 9.51 | 41.91 |
| clkinv_4 | kompa clkinv_4 | 200 | 50 | 146.4 (Af->Yr) | 120.4 | 10.60 | 91.60 |
| clkinv_4 | hd clkinv_4 | 50 | 5 | 26.8 (Af->Yr) | 15.0 | 7.93 | 16.03 |
| clkinv_4 | hd clkinv_4 | 50 | 20 | 46.2 (Ar->Yf) | 39.7 | 9.51 | 41.91 |
| clkinv_4 | hd clkinv_4 | 50 | 50 | 85.5 (Ar->Yf) | 92.0 | 10.29 | 91.29 |
| clkinv_4 | hd clkinv_4 | 200 | 5 | 55.2 (Af->Yr) | 31.7 | 6.22 | 14.32 |
| clkinv_4 | hd clkinv_4 | 200 | 20 | 86.1 (Af->Yr) | 52.1 | 7.53 | 39.93 |
| clkinv_4 | hd clkinv_4 | 200 | 50 | 124.8 (Af->Yr) | 94.6 | 8.76 | 89.76 |
| clkinv_4 | hd-x clkinv_4 | 50 | 5 | 30.9 (Af->Yr) | 18.6 | 14.11 | 22.21 |
| clkinv_4 | hd-x clkinv_4 | 50 | 20 | 50.9 (Ar->Yf) | 44.1 | 15.59 | 47.99 |
| clkinv_4 | hd-x clkinv_4 | 50 | 50 | 90.2 (Ar->Yf) | 96.5 | 16.40 | 97.40 |
| clkinv_4 | hd-x clkinv_4 | 200 | 5 | 63.0 (Af->Yr) | 35.9 | 11.48 | 19.58 |
| clkinv_4 | hd-x clkinv_4 | 200 | 20 | 90.9 (Af->Yr) | 54.7 | 13.01 | 45.41 |
| clkinv_4 | hd-x clkinv_4 | 200 | 50 | 129.0 (Af->Yr) | 98.5 | 14.47 | 95.47 |
| nand2_1 | kompa nand2_1 | 50 | 5 | 84.7 (Af->Yr) | 75.7 | 8.22 | 16.32 |
| nand2_1 | kompa nand2_1 | 50 | 20 | 179.3 (Af->Yr) | 205.4 | 8.48 | 40.88 |
| nand2_1 | kompa nand2_1 | 50 | 50 | 366.2 (Af->Yr) | 464.4 | 8.57 | 89.57 |
| nand2_1 | kompa nand2_1 | 200 | 5 | 128.9 (Af->Yr) | 76.8 | 7.32 | 15.42 |
| nand2_1 | kompa nand2_1 | 200 | 20 | 223.8 (Af->Yr) | 205.4 | 7.87 | 40.27 |
| nand2_1 | kompa nand2_1 | 200 | 50 | 411.3 (Af->Yr) | 464.4 | 8.18 | 89.18 |
| nand2_1 | hd nand2_1 | 50 | 5 | 71.2 (Bf->Yr) | 68.1 | 3.52 | 11.62 |
| nand2_1 | hd nand2_1 | 50 | 20 | 182.5 (Bf->Yr) | 225.6 | 3.69 | 36.09 |
| nand2_1 | hd nand2_1 | 50 | 50 | 403.6 (Bf->Yr) | 540.4 | 3.74 | 84.74 |
| nand2_1 | hd nand2_1 | 200 | 5 | 112.7 (Bf->Yr) | 72.3 | 3.03 | 11.13 |
| nand2_1 | hd nand2_1 | 200 | 20 | 224.1 (Bf->Yr) | 225.6 | 3.40 | 35.80 |
| nand2_1 | hd nand2_1 | 200 | 50 | 445.5 (Bf->Yr) | 540.4 | 3.56 | 84.56 |
| nand2_1 | hd-x nand2_1 | 50 | 5 | 80.3 (Bf->Yr) | 79.1 | 5.52 | 13.62 |
| nand2_1 | hd-x nand2_1 | 50 | 20 | 191.7 (Bf->Yr) | 236.6 | 5.68 | 38.08 |
| nand2_1 | hd-x nand2_1 | 50 | 50 | 412.8 (Bf->Yr) | 551.5 | 5.72 | 86.72 |
| nand2_1 | hd-x nand2_1 | 200 | 5 | 121.6 (Bf->Yr) | 81.8 | 4.98 | 13.08 |
| nand2_1 | hd-x nand2_1 | 200 | 20 | 233.2 (Bf->Yr) | 236.6 | 5.35 | 37.75 |
| nand2_1 | hd-x nand2_1 | 200 | 50 | 454.6 (Bf->Yr) | 551.5 | 5.52 | 86.52 |
| nand2_2 | kompa nand2_2 | 50 | 5 | 70.2 (Af->Yr) | 56.5 | 17.16 | 25.26 |
| nand2_2 | kompa nand2_2 | 50 | 20 | 118.2 (Af->Yr) | 121.3 | 17.73 | 50.13 |
| nand2_2 | kompa nand2_2 | 50 | 50 | 212.2 (Af->Yr) | 250.9 | 18.01 | 99.01 |
| nand2_2 | kompa nand2_2 | 200 | 5 | 114.5 (Af->Yr) | 59.3 | 15.22 | 23.32 |
| nand2_2 | kompa nand2_2 | 200 | 20 | 162.5 (Af->Yr) | 121.3 | 16.15 | 48.55 |
| nand2_2 | kompa nand2_2 | 200 | 50 | 256.9 (Af->Yr) | 250.9 | 16.89 | 97.89 |
| nand2_2 | hd nand2_2 | 50 | 5 | 52.2 (Bf->Yr) | 41.9 | 6.77 | 14.87 |
| nand2_2 | hd nand2_2 | 50 | 20 | 108.6 (Bf->Yr) | 120.6 | 7.25 | 39.65 |
| nand2_2 | hd nand2_2 | 50 | 50 | 219.4 (Bf->Yr) | 278.1 | 7.42 | 88.42 |
| nand2_2 | hd nand2_2 | 200 | 5 | 93.4 (Bf->Yr) | 50.9 | 5.72 | 13.82 |
| nand2_2 | hd nand2_2 | 200 | 20 | 150.0 (Bf->Yr) | 121.0 | 6.44 | 38.84 |
| nand2_2 | hd nand2_2 | 200 | 50 | 261.1 (Bf->Yr) | 278.1 | 6.90 | 87.90 |
| nand2_2 | hd-x nand2_2 | 50 | 5 | 61.3 (Bf->Yr) | 51.7 | 10.70 | 18.80 |
| nand2_2 | hd-x nand2_2 | 50 | 20 | 117.9 (Bf->Yr) | 130.5 | 11.12 | 43.52 |
| nand2_2 | hd-x nand2_2 | 50 | 50 | 228.9 (Bf->Yr) | 288.1 | 11.28 | 92.28 |
| nand2_2 | hd-x nand2_2 | 200 | 5 | 102.7 (Bf->Yr) | 57.8 | 9.47 | 17.57 |
| nand2_2 | hd-x nand2_2 | 200 | 20 | 159.1 (Bf->Yr) | 130.5 | 10.19 | 42.59 |
| nand2_2 | hd-x nand2_2 | 200 | 50 | 270.5 (Bf->Yr) | 288.0 | 10.67 | 91.67 |
| nand3_1 | kompa nand3_1 | 50 | 5 | 110.3 (Af->Yr) | 99.9 | 13.72 | 21.82 |
| nand3_1 | kompa nand3_1 | 50 | 20 | 206.0 (Af->Yr) | 229.8 | 13.90 | 46.30 |
| nand3_1 | kompa nand3_1 | 50 | 50 | 393.7 (Af->Yr) | 489.1 | 13.96 | 94.96 |
| nand3_1 | kompa nand3_1 | 200 | 5 | 154.3 (Af->Yr) | 99.8 | 12.54 | 20.64 |
| nand3_1 | kompa nand3_1 | 200 | 20 | 250.4 (Af->Yr) | 229.8 | 13.05 | 45.45 |
| nand3_1 | kompa nand3_1 | 200 | 50 | 438.6 (Af->Yr) | 489.1 | 13.34 | 94.34 |
| nand3_1 | hd nand3_1 | 50 | 5 | 80.5 (Cf->Yr) | 77.3 | 4.86 | 12.96 |
| nand3_1 | hd nand3_1 | 50 | 20 | 192.4 (Cf->Yr) | 234.9 | 4.98 | 37.38 |
| nand3_1 | hd nand3_1 | 50 | 50 | 413.7 (Cf->Yr) | 549.8 | 5.00 | 86.00 |
| nand3_1 | hd nand3_1 | 200 | 5 | 121.9 (Cf->Yr) | 79.7 | 4.29 | 12.39 |
| nand3_1 | hd nand3_1 | 200 | 20 | 234.0 (Cf->Yr) | 234.9 | 4.63 | 37.03 |
| nand3_1 | hd nand3_1 | 200 | 50 | 455.6 (Cf->Yr) | 549.9 | 4.77 | 85.77 |
| nand3_1 | hd-x nand3_1 | 50 | 5 | 95.9 (Cf->Yr) | 96.3 | 8.30 | 16.40 |
| nand3_1 | hd-x nand3_1 | 50 | 20 | 207.9 (Cf->Yr) | 253.8 | 8.38 | 40.78 |
| nand3_1 | hd-x nand3_1 | 50 | 50 | 429.4 (Cf->Yr) | 568.8 | 8.38 | 89.38 |
| nand3_1 | hd-x nand3_1 | 200 | 5 | 137.1 (Cf->Yr) | 97.1 | 7.65 | 15.75 |
| nand3_1 | hd-x nand3_1 | 200 | 20 | 249.5 (Cf->Yr) | 253.8 | 7.98 | 40.38 |
| nand3_1 | hd-x nand3_1 | 200 | 50 | 471.2 (Cf->Yr) | 568.8 | 8.11 | 89.11 |
| nand4_1 | kompa nand4_1 | 50 | 5 | 125.1 (Af->Yr) | 115.3 | 17.65 | 25.75 |
| nand4_1 | kompa nand4_1 | 50 | 20 | 222.6 (Af->Yr) | 245.4 | 17.73 | 50.13 |
| nand4_1 | kompa nand4_1 | 50 | 50 | 411.6 (Af->Yr) | 504.8 | 17.73 | 98.73 |
| nand4_1 | kompa nand4_1 | 200 | 5 | 169.2 (Af->Yr) | 115.2 | 16.18 | 24.28 |
| nand4_1 | kompa nand4_1 | 200 | 20 | 267.2 (Af->Yr) | 245.5 | 16.63 | 49.03 |
| nand4_1 | kompa nand4_1 | 200 | 50 | 456.6 (Af->Yr) | 504.8 | 16.87 | 97.87 |
| nand4_1 | hd nand4_1 | 50 | 5 | 97.0 (Cr->Yf) | 90.4 | 6.45 | 14.55 |
| nand4_1 | hd nand4_1 | 50 | 20 | 245.7 (Cr->Yf) | 289.7 | 6.52 | 38.92 |
| nand4_1 | hd nand4_1 | 50 | 50 | 541.6 (Cr->Yf) | 688.1 | 6.43 | 87.43 |
| nand4_1 | hd nand4_1 | 200 | 5 | 129.9 (Df->Yr) | 94.4 | 5.74 | 13.84 |
| nand4_1 | hd nand4_1 | 200 | 20 | 268.1 (Cr->Yf) | 289.7 | 6.05 | 38.45 |
| nand4_1 | hd nand4_1 | 200 | 50 | 564.4 (Cr->Yf) | 688.1 | 6.06 | 87.06 |
| nand4_1 | hd-x nand4_1 | 50 | 5 | 115.6 (Cr->Yf) | 111.1 | 9.74 | 17.84 |
| nand4_1 | hd-x nand4_1 | 50 | 20 | 264.1 (Cr->Yf) | 310.4 | 9.77 | 42.17 |
| nand4_1 | hd-x nand4_1 | 50 | 50 | 560.0 (Cr->Yf) | 708.8 | 9.62 | 90.62 |
| nand4_1 | hd-x nand4_1 | 200 | 5 | 145.1 (Df->Yr) | 113.1 | 8.96 | 17.06 |
| nand4_1 | hd-x nand4_1 | 200 | 20 | 287.0 (Cr->Yf) | 310.4 | 9.24 | 41.64 |
| nand4_1 | hd-x nand4_1 | 200 | 50 | 583.3 (Cr->Yf) | 708.8 | 9.21 | 90.21 |
| nor2_1 | kompa nor2_1 | 50 | 5 | 122.0 (Af->Yr) | 112.0 | 9.24 | 17.34 |
| nor2_1 | kompa nor2_1 | 50 | 20 | 280.6 (Af->Yr) | 320.5 | 9.51 | 41.91 |
| nor2_1 | kompa nor2_1 | 50 | 50 | 594.1 (Af->Yr) | 737.2 | 9.46 | 90.46 |
| nor2_1 | kompa nor2_1 | 200 | 5 | 160.3 (Af->Yr) | 112.2 | 8.31 | 16.41 |
| nor2_1 | kompa nor2_1 | 200 | 20 | 318.7 (Af->Yr) | 320.5 | 8.81 | 41.21 |
| nor2_1 | kompa nor2_1 | 200 | 50 | 633.1 (Af->Yr) | 737.2 | 8.90 | 89.90 |
| nor2_1 | hd nor2_1 | 50 | 5 | 124.0 (Af->Yr) | 126.3 | 3.91 | 12.01 |
| nor2_1 | hd nor2_1 | 50 | 20 | 353.0 (Af->Yr) | 437.8 | 4.09 | 36.49 |
| nor2_1 | hd nor2_1 | 50 | 50 | 807.5 (Af->Yr) | 1060.7 | 2.41 | 83.41 |
| nor2_1 | hd nor2_1 | 200 | 5 | 158.6 (Af->Yr) | 126.7 | 3.43 | 11.53 |
| nor2_1 | hd nor2_1 | 200 | 20 | 387.6 (Af->Yr) | 437.8 | 3.75 | 36.15 |
| nor2_1 | hd nor2_1 | 200 | 50 | 842.9 (Af->Yr) | 1060.7 | 1.81 | 82.81 |
| nor2_1 | hd-x nor2_1 | 50 | 5 | 140.4 (Af->Yr) | 145.5 | 5.83 | 13.93 |
| nor2_1 | hd-x nor2_1 | 50 | 20 | 369.4 (Af->Yr) | 457.1 | 6.01 | 38.41 |
| nor2_1 | hd-x nor2_1 | 50 | 50 | 823.9 (Af->Yr) | 1080.0 | 4.11 | 85.11 |
| nor2_1 | hd-x nor2_1 | 200 | 5 | 175.1 (Af->Yr) | 145.5 | 5.29 | 13.39 |
| nor2_1 | hd-x nor2_1 | 200 | 20 | 404.2 (Af->Yr) | 457.1 | 5.62 | 38.02 |
| nor2_1 | hd-x nor2_1 | 200 | 50 | 859.6 (Af->Yr) | 1080.0 | 3.43 | 84.43 |
| nor2_2 | kompa nor2_2 | 50 | 5 | 97.6 (Af->Yr) | 80.2 | 19.17 | 27.27 |
| nor2_2 | kompa nor2_2 | 50 | 20 | 177.8 (Af->Yr) | 184.6 | 19.75 | 52.15 |
| nor2_2 | kompa nor2_2 | 50 | 50 | 335.4 (Af->Yr) | 393.0 | 20.06 | 101.06 |
| nor2_2 | kompa nor2_2 | 200 | 5 | 136.2 (Af->Yr) | 81.8 | 17.12 | 25.22 |
| nor2_2 | kompa nor2_2 | 200 | 20 | 215.8 (Af->Yr) | 184.6 | 18.01 | 50.41 |
| nor2_2 | kompa nor2_2 | 200 | 50 | 373.7 (Af->Yr) | 393.0 | 18.70 | 99.70 |
| nor2_2 | hd nor2_2 | 50 | 5 | 84.9 (Af->Yr) | 74.3 | 7.58 | 15.68 |
| nor2_2 | hd nor2_2 | 50 | 20 | 200.8 (Af->Yr) | 230.1 | 8.03 | 40.43 |
| nor2_2 | hd nor2_2 | 50 | 50 | 428.9 (Af->Yr) | 541.6 | 8.21 | 89.21 |
| nor2_2 | hd nor2_2 | 200 | 5 | 120.2 (Af->Yr) | 78.9 | 6.55 | 14.65 |
| nor2_2 | hd nor2_2 | 200 | 20 | 235.2 (Af->Yr) | 230.2 | 7.19 | 39.59 |
| nor2_2 | hd nor2_2 | 200 | 50 | 463.6 (Af->Yr) | 541.6 | 7.58 | 88.58 |
| nor2_2 | hd-x nor2_2 | 50 | 5 | 100.3 (Af->Yr) | 88.0 | 11.57 | 19.67 |
| nor2_2 | hd-x nor2_2 | 50 | 20 | 216.1 (Af->Yr) | 244.0 | 11.99 | 44.39 |
| nor2_2 | hd-x nor2_2 | 50 | 50 | 444.1 (Af->Yr) | 555.5 | 12.17 | 93.17 |
| nor2_2 | hd-x nor2_2 | 200 | 5 | 136.8 (Af->Yr) | 90.4 | 10.36 | 18.46 |
| nor2_2 | hd-x nor2_2 | 200 | 20 | 251.8 (Af->Yr) | 244.0 | 11.00 | 43.40 |
| nor2_2 | hd-x nor2_2 | 200 | 50 | 480.4 (Af->Yr) | 555.5 | 11.40 | 92.40 |
| nor2_4 | kompa nor2_4 | 50 | 5 | 80.2 (Af->Yr) | 57.7 | 35.40 | 43.50 |
| nor2_4 | kompa nor2_4 | 50 | 20 | 121.0 (Af->Yr) | 110.1 | 36.47 | 68.87 |
| nor2_4 | kompa nor2_4 | 50 | 50 | 200.8 (Af->Yr) | 214.4 | 37.28 | 118.28 |
| nor2_4 | kompa nor2_4 | 200 | 5 | 119.2 (Af->Yr) | 62.1 | 31.21 | 39.31 |
| nor2_4 | kompa nor2_4 | 200 | 20 | 159.3 (Af->Yr) | 110.2 | 32.56 | 64.96 |
| nor2_4 | kompa nor2_4 | 200 | 50 | 238.7 (Af->Yr) | 214.4 | 33.95 | 114.95 |
| nor2_4 | hd nor2_4 | 50 | 5 | 65.1 (Af->Yr) | 48.2 | 14.71 | 22.81 |
| nor2_4 | hd nor2_4 | 50 | 20 | 124.0 (Af->Yr) | 126.3 | 15.63 | 48.03 |
| nor2_4 | hd nor2_4 | 50 | 50 | 239.0 (Af->Yr) | 282.1 | 16.17 | 97.17 |
| nor2_4 | hd nor2_4 | 200 | 5 | 100.3 (Af->Yr) | 57.9 | 12.66 | 20.76 |
| nor2_4 | hd nor2_4 | 200 | 20 | 158.6 (Af->Yr) | 126.7 | 13.71 | 46.11 |
| nor2_4 | hd nor2_4 | 200 | 50 | 273.3 (Af->Yr) | 282.1 | 14.59 | 95.59 |
| nor2_4 | hd-x nor2_4 | 50 | 5 | 80.1 (Af->Yr) | 61.7 | 22.40 | 30.50 |
| nor2_4 | hd-x nor2_4 | 50 | 20 | 138.8 (Af->Yr) | 139.8 | 23.22 | 55.62 |
| nor2_4 | hd-x nor2_4 | 50 | 50 | 253.8 (Af->Yr) | 295.7 | 23.75 | 104.75 |
| nor2_4 | hd-x nor2_4 | 200 | 5 | 116.7 (Af->Yr) | 67.7 | 19.90 | 28.00 |
| nor2_4 | hd-x nor2_4 | 200 | 20 | 174.6 (Af->Yr) | 139.9 | 20.93 | 53.33 |
| nor2_4 | hd-x nor2_4 | 200 | 50 | 289.3 (Af->Yr) | 295.7 | 21.85 | 102.85 |
| nor3_1 | kompa nor3_1 | 50 | 5 | 193.8 (Af->Yr) | 177.8 | 13.52 | 21.62 |
| nor3_1 | kompa nor3_1 | 50 | 20 | 412.3 (Af->Yr) | 461.4 | 13.72 | 46.12 |
| nor3_1 | kompa nor3_1 | 50 | 50 | 844.8 (Af->Yr) | 1027.2 | 12.17 | 93.17 |
| nor3_1 | kompa nor3_1 | 200 | 5 | 230.3 (Af->Yr) | 177.9 | 12.44 | 20.54 |
| nor3_1 | kompa nor3_1 | 200 | 20 | 448.7 (Af->Yr) | 461.4 | 12.85 | 45.25 |
| nor3_1 | kompa nor3_1 | 200 | 50 | 882.3 (Af->Yr) | 1027.2 | 11.14 | 92.14 |
| nor3_1 | hd nor3_1 | 50 | 5 | 200.6 (Af->Yr) | 204.2 | 5.44 | 13.54 |
| nor3_1 | hd nor3_1 | 50 | 20 | 550.7 (Af->Yr) | 672.1 | 5.59 | 37.99 |
| nor3_1 | hd nor3_1 | 50 | 50 | 1245.2 (Af->Yr) | 1607.3 | 5.36 | 86.36 |
| nor3_1 | hd nor3_1 | 200 | 5 | 232.4 (Af->Yr) | 204.2 | 4.90 | 13.00 |
| nor3_1 | hd nor3_1 | 200 | 20 | 582.5 (Af->Yr) | 672.1 | 5.18 | 37.58 |
| nor3_1 | hd nor3_1 | 200 | 50 | 1278.3 (Af->Yr) | 1607.3 | 5.01 | 86.01 |
| nor3_1 | hd-x nor3_1 | 50 | 5 | 243.7 (Af->Yr) | 251.2 | 8.71 | 16.81 |
| nor3_1 | hd-x nor3_1 | 50 | 20 | 593.9 (Af->Yr) | 719.1 | 8.86 | 41.26 |
| nor3_1 | hd-x nor3_1 | 50 | 50 | 1288.6 (Af->Yr) | 1654.2 | 8.55 | 89.55 |
| nor3_1 | hd-x nor3_1 | 200 | 5 | 275.1 (Af->Yr) | 251.2 | 8.06 | 16.16 |
| nor3_1 | hd-x nor3_1 | 200 | 20 | 625.6 (Af->Yr) | 719.1 | 8.36 | 40.76 |
| nor3_1 | hd-x nor3_1 | 200 | 50 | 1321.9 (Af->Yr) | 1654.2 | 8.13 | 89.13 |
| nor4_1 | kompa nor4_1 | 50 | 5 | 287.8 (Af->Yr) | 259.0 | 16.69 | 24.79 |
| nor4_1 | kompa nor4_1 | 50 | 20 | 584.0 (Af->Yr) | 640.9 | 16.87 | 49.27 |
| nor4_1 | kompa nor4_1 | 50 | 50 | 1170.8 (Af->Yr) | 1402.3 | 16.83 | 97.83 |
| nor4_1 | kompa nor4_1 | 200 | 5 | 322.7 (Af->Yr) | 259.1 | 15.45 | 23.55 |
| nor4_1 | kompa nor4_1 | 200 | 20 | 619.1 (Af->Yr) | 641.0 | 15.80 | 48.20 |
| nor4_1 | kompa nor4_1 | 200 | 50 | 1207.5 (Af->Yr) | 1402.3 | 15.90 | 96.90 |
| nor4_1 | hd nor4_1 | 50 | 5 | 289.3 (Af->Yr) | 291.5 | 6.96 | 15.06 |
| nor4_1 | hd nor4_1 | 50 | 20 | 761.8 (Af->Yr) | 916.8 | 7.10 | 39.50 |
| nor4_1 | hd nor4_1 | 50 | 50 | 1699.2 (Af->Yr) | 2165.9 | 5.18 | 86.18 |
| nor4_1 | hd nor4_1 | 200 | 5 | 319.5 (Af->Yr) | 291.5 | 6.32 | 14.42 |
| nor4_1 | hd nor4_1 | 200 | 20 | 792.0 (Af->Yr) | 916.9 | 6.56 | 38.96 |
| nor4_1 | hd nor4_1 | 200 | 50 | 1731.2 (Af->Yr) | 2165.9 | 4.60 | 85.60 |
| nor4_1 | hd-x nor4_1 | 50 | 5 | 340.9 (Af->Yr) | 347.5 | 9.93 | 18.03 |
| nor4_1 | hd-x nor4_1 | 50 | 20 | 812.8 (Af->Yr) | 972.9 | 10.05 | 42.45 |
| nor4_1 | hd-x nor4_1 | 50 | 50 | 1750.1 (Af->Yr) | 2222.1 | 7.76 | 88.76 |
| nor4_1 | hd-x nor4_1 | 200 | 5 | 371.3 (Af->Yr) | 347.5 | 9.22 | 17.32 |
| nor4_1 | hd-x nor4_1 | 200 | 20 | 843.6 (Af->Yr) | 972.9 | 9.46 | 41.86 |
| nor4_1 | hd-x nor4_1 | 200 | 50 | 1782.7 (Af->Yr) | 2222.1 | 7.12 | 88.12 |
| and2_1 | kompa and2_1 | 50 | 5 | 124.0 (Af->Xf) | 65.4 | 20.20 | 28.30 |
| and2_1 | kompa and2_1 | 50 | 20 | 219.1 (Ar->Xr) | 193.6 | 20.75 | 53.15 |
| and2_1 | kompa and2_1 | 50 | 50 | 406.5 (Ar->Xr) | 452.3 | 20.94 | 101.94 |
| and2_1 | kompa and2_1 | 200 | 5 | 167.8 (Af->Xf) | 65.7 | 18.95 | 27.05 |
| and2_1 | kompa and2_1 | 200 | 20 | 243.9 (Br->Xr) | 193.7 | 19.52 | 51.92 |
| and2_1 | kompa and2_1 | 200 | 50 | 431.8 (Br->Xr) | 452.3 | 19.79 | 100.79 |
| and2_1 | hd and2_1 | 50 | 5 | 122.0 (Bf->Xf) | 61.4 | 6.89 | 14.99 |
| and2_1 | hd and2_1 | 50 | 20 | 213.5 (Br->Xr) | 217.6 | 7.19 | 39.59 |
| and2_1 | hd and2_1 | 50 | 50 | 434.7 (Br->Xr) | 532.2 | 7.27 | 88.27 |
| and2_1 | hd and2_1 | 200 | 5 | 163.6 (Bf->Xf) | 62.1 | 6.48 | 14.58 |
| and2_1 | hd and2_1 | 200 | 20 | 238.3 (Ar->Xr) | 217.6 | 6.82 | 39.22 |
| and2_1 | hd and2_1 | 200 | 50 | 459.8 (Ar->Xr) | 532.2 | 6.94 | 87.94 |
| and2_1 | hd-x and2_1 | 50 | 5 | 161.3 (Bf->Xf) | 74.3 | 11.14 | 19.24 |
| and2_1 | hd-x and2_1 | 50 | 20 | 243.2 (Br->Xr) | 229.5 | 11.50 | 43.90 |
| and2_1 | hd-x and2_1 | 50 | 50 | 464.6 (Br->Xr) | 544.0 | 11.61 | 92.61 |
| and2_1 | hd-x and2_1 | 200 | 5 | 201.9 (Bf->Xf) | 74.5 | 10.66 | 18.76 |
| and2_1 | hd-x and2_1 | 200 | 20 | 269.0 (Ar->Xr) | 229.5 | 11.02 | 43.42 |
| and2_1 | hd-x and2_1 | 200 | 50 | 490.7 (Ar->Xr) | 544.0 | 11.18 | 92.18 |
| and2_2 | kompa and2_2 | 50 | 5 | 141.3 (Af->Xf) | 43.4 | 28.36 | 36.46 |
| and2_2 | kompa and2_2 | 50 | 20 | 174.1 (Ar->Xr) | 105.2 | 29.58 | 61.98 |
| and2_2 | kompa and2_2 | 50 | 50 | 269.6 (Ar->Xr) | 233.2 | 30.40 | 111.40 |
| and2_2 | kompa and2_2 | 200 | 5 | 185.1 (Af->Xf) | 43.5 | 27.31 | 35.41 |
| and2_2 | kompa and2_2 | 200 | 20 | 213.1 (Af->Xf) | 105.3 | 28.38 | 60.78 |
| and2_2 | kompa and2_2 | 200 | 50 | 296.4 (Br->Xr) | 233.2 | 29.19 | 110.19 |
| and2_2 | hd and2_2 | 50 | 5 | 153.7 (Bf->Xf) | 41.3 | 11.30 | 19.40 |
| and2_2 | hd and2_2 | 50 | 20 | 192.5 (Bf->Xf) | 116.0 | 12.05 | 44.45 |
| and2_2 | hd and2_2 | 50 | 50 | 278.5 (Br->Xr) | 271.8 | 12.46 | 93.46 |
| and2_2 | hd and2_2 | 200 | 5 | 195.3 (Bf->Xf) | 41.6 | 10.99 | 19.09 |
| and2_2 | hd and2_2 | 200 | 20 | 234.1 (Bf->Xf) | 116.1 | 11.65 | 44.05 |
| and2_2 | hd and2_2 | 200 | 50 | 307.1 (Ar->Xr) | 271.8 | 12.09 | 93.09 |
| and2_2 | hd-x and2_2 | 50 | 5 | 191.4 (Bf->Xf) | 50.0 | 15.89 | 23.99 |
| and2_2 | hd-x and2_2 | 50 | 20 | 233.6 (Bf->Xf) | 124.1 | 16.61 | 49.01 |
| and2_2 | hd-x and2_2 | 50 | 50 | 306.5 (Br->Xr) | 278.8 | 17.09 | 98.09 |
| and2_2 | hd-x and2_2 | 200 | 5 | 232.1 (Bf->Xf) | 50.1 | 15.53 | 23.63 |
| and2_2 | hd-x and2_2 | 200 | 20 | 274.3 (Bf->Xf) | 124.1 | 16.17 | 48.57 |
| and2_2 | hd-x and2_2 | 200 | 50 | 333.6 (Ar->Xr) | 278.8 | 16.67 | 97.67 |
| and3_1 | kompa and3_1 | 50 | 5 | 150.7 (Ar->Xr) | 68.6 | 25.71 | 33.81 |
| and3_1 | kompa and3_1 | 50 | 20 | 248.4 (Ar->Xr) | 194.4 | 26.34 | 58.74 |
| and3_1 | kompa and3_1 | 50 | 50 | 436.5 (Ar->Xr) | 452.4 | 26.63 | 107.63 |
| and3_1 | kompa and3_1 | 200 | 5 | 193.3 (Af->Xf) | 68.8 | 24.31 | 32.41 |
| and3_1 | kompa and3_1 | 200 | 20 | 269.2 (Br->Xr) | 194.5 | 24.90 | 57.30 |
| and3_1 | kompa and3_1 | 200 | 50 | 457.4 (Br->Xr) | 452.4 | 25.24 | 106.24 |
| and3_1 | hd and3_1 | 50 | 5 | 137.7 (Cf->Xf) | 65.0 | 7.58 | 15.68 |
| and3_1 | hd and3_1 | 50 | 20 | 239.9 (Cr->Xr) | 218.8 | 7.92 | 40.32 |
| and3_1 | hd and3_1 | 50 | 50 | 461.2 (Cr->Xr) | 533.0 | 8.02 | 89.02 |
| and3_1 | hd and3_1 | 200 | 5 | 179.3 (Cf->Xf) | 65.5 | 7.17 | 15.27 |
| and3_1 | hd and3_1 | 200 | 20 | 262.7 (Br->Xr) | 218.9 | 7.51 | 39.91 |
| and3_1 | hd and3_1 | 200 | 50 | 484.3 (Br->Xr) | 533.0 | 7.65 | 88.65 |
| and3_1 | hd-x and3_1 | 50 | 5 | 185.2 (Cf->Xf) | 78.0 | 12.03 | 20.13 |
| and3_1 | hd-x and3_1 | 50 | 20 | 284.6 (Cr->Xr) | 229.5 | 12.41 | 44.81 |
| and3_1 | hd-x and3_1 | 50 | 50 | 506.4 (Cr->Xr) | 542.5 | 12.56 | 93.56 |
| and3_1 | hd-x and3_1 | 200 | 5 | 225.6 (Cf->Xf) | 78.2 | 11.53 | 19.63 |
| and3_1 | hd-x and3_1 | 200 | 20 | 305.1 (Br->Xr) | 229.5 | 11.90 | 44.30 |
| and3_1 | hd-x and3_1 | 200 | 50 | 527.0 (Br->Xr) | 542.5 | 12.07 | 93.07 |
| and4_1 | kompa and4_1 | 50 | 5 | 190.2 (Ar->Xr) | 75.9 | 30.29 | 38.39 |
| and4_1 | kompa and4_1 | 50 | 20 | 291.1 (Ar->Xr) | 199.4 | 30.94 | 63.34 |
| and4_1 | kompa and4_1 | 50 | 50 | 480.1 (Ar->Xr) | 455.3 | 31.31 | 112.31 |
| and4_1 | kompa and4_1 | 200 | 5 | 213.2 (Af->Xf) | 76.1 | 28.66 | 36.76 |
| and4_1 | kompa and4_1 | 200 | 20 | 310.3 (Ar->Xr) | 199.4 | 29.28 | 61.68 |
| and4_1 | kompa and4_1 | 200 | 50 | 499.2 (Ar->Xr) | 455.3 | 29.66 | 110.66 |
| and4_1 | hd and4_1 | 50 | 5 | 155.9 (Cr->Xr) | 70.1 | 8.44 | 16.54 |
| and4_1 | hd and4_1 | 50 | 20 | 272.1 (Cr->Xr) | 221.2 | 8.80 | 41.20 |
| and4_1 | hd and4_1 | 50 | 50 | 493.9 (Cr->Xr) | 534.0 | 8.92 | 89.92 |
| and4_1 | hd and4_1 | 200 | 5 | 193.4 (Df->Xf) | 70.3 | 7.97 | 16.07 |
| and4_1 | hd and4_1 | 200 | 20 | 293.6 (Cr->Xr) | 221.2 | 8.32 | 40.72 |
| and4_1 | hd and4_1 | 200 | 50 | 515.4 (Cr->Xr) | 534.0 | 8.47 | 89.47 |
| and4_1 | hd-x and4_1 | 50 | 5 | 213.8 (Dr->Xr) | 86.6 | 13.40 | 21.50 |
| and4_1 | hd-x and4_1 | 50 | 20 | 334.2 (Dr->Xr) | 234.9 | 13.77 | 46.17 |
| and4_1 | hd-x and4_1 | 50 | 50 | 556.9 (Dr->Xr) | 544.6 | 13.95 | 94.95 |
| and4_1 | hd-x and4_1 | 200 | 5 | 248.1 (Df->Xf) | 86.6 | 12.84 | 20.94 |
| and4_1 | hd-x and4_1 | 200 | 20 | 355.0 (Cr->Xr) | 234.9 | 13.20 | 45.60 |
| and4_1 | hd-x and4_1 | 200 | 50 | 577.8 (Cr->Xr) | 544.6 | 13.39 | 94.39 |
| or2_1 | kompa or2_1 | 50 | 5 | 172.8 (Af->Xf) | 50.5 | 20.95 | 29.05 |
| or2_1 | kompa or2_1 | 50 | 20 | 226.0 (Af->Xf) | 151.2 | 21.56 | 53.96 |
| or2_1 | kompa or2_1 | 50 | 50 | 321.6 (Ar->Xr) | 353.5 | 21.77 | 102.77 |
| or2_1 | kompa or2_1 | 200 | 5 | 210.7 (Af->Xf) | 50.6 | 19.75 | 27.85 |
| or2_1 | kompa or2_1 | 200 | 20 | 263.9 (Af->Xf) | 151.2 | 20.35 | 52.75 |
| or2_1 | kompa or2_1 | 200 | 50 | 355.0 (Ar->Xr) | 353.5 | 20.64 | 101.64 |
| or2_1 | hd or2_1 | 50 | 5 | 188.0 (Af->Xf) | 59.6 | 6.92 | 15.02 |
| or2_1 | hd or2_1 | 50 | 20 | 253.9 (Af->Xf) | 216.8 | 7.25 | 39.65 |
| or2_1 | hd or2_1 | 50 | 50 | 418.9 (Ar->Xr) | 531.5 | 7.35 | 88.35 |
| or2_1 | hd or2_1 | 200 | 5 | 221.2 (Af->Xf) | 60.0 | 6.54 | 14.64 |
| or2_1 | hd or2_1 | 200 | 20 | 287.0 (Af->Xf) | 216.8 | 6.89 | 39.29 |
| or2_1 | hd or2_1 | 200 | 50 | 446.7 (Ar->Xr) | 531.5 | 7.04 | 88.04 |
| or2_1 | hd-x or2_1 | 50 | 5 | 253.2 (Af->Xf) | 70.6 | 10.96 | 19.06 |
| or2_1 | hd-x or2_1 | 50 | 20 | 325.8 (Af->Xf) | 227.7 | 11.31 | 43.71 |
| or2_1 | hd-x or2_1 | 50 | 50 | 439.0 (Ar->Xr) | 542.3 | 11.44 | 92.44 |
| or2_1 | hd-x or2_1 | 200 | 5 | 284.6 (Af->Xf) | 70.8 | 10.48 | 18.58 |
| or2_1 | hd-x or2_1 | 200 | 20 | 357.2 (Af->Xf) | 227.7 | 10.85 | 43.25 |
| or2_1 | hd-x or2_1 | 200 | 50 | 470.5 (Ar->Xr) | 542.3 | 11.03 | 92.03 |
| or2_2 | kompa or2_2 | 50 | 5 | 206.9 (Af->Xf) | 40.0 | 29.50 | 37.60 |
| or2_2 | kompa or2_2 | 50 | 20 | 245.1 (Af->Xf) | 81.6 | 30.72 | 63.12 |
| or2_2 | kompa or2_2 | 50 | 50 | 298.7 (Af->Xf) | 182.2 | 31.62 | 112.62 |
| or2_2 | kompa or2_2 | 200 | 5 | 244.6 (Af->Xf) | 39.9 | 28.42 | 36.52 |
| or2_2 | kompa or2_2 | 200 | 20 | 282.7 (Af->Xf) | 81.6 | 29.49 | 61.89 |
| or2_2 | kompa or2_2 | 200 | 50 | 336.3 (Af->Xf) | 182.2 | 30.40 | 111.40 |
| or2_2 | hd or2_2 | 50 | 5 | 256.9 (Af->Xf) | 54.8 | 11.43 | 19.53 |
| or2_2 | hd or2_2 | 50 | 20 | 310.1 (Af->Xf) | 112.9 | 12.05 | 44.45 |
| or2_2 | hd or2_2 | 50 | 50 | 378.5 (Af->Xf) | 270.1 | 12.47 | 93.47 |
| or2_2 | hd or2_2 | 200 | 5 | 289.4 (Af->Xf) | 54.8 | 11.07 | 19.17 |
| or2_2 | hd or2_2 | 200 | 20 | 342.4 (Af->Xf) | 113.0 | 11.63 | 44.03 |
| or2_2 | hd or2_2 | 200 | 50 | 410.8 (Af->Xf) | 270.1 | 12.10 | 93.10 |
| or2_2 | hd-x or2_2 | 50 | 5 | 322.6 (Af->Xf) | 68.7 | 15.65 | 23.75 |
| or2_2 | hd-x or2_2 | 50 | 20 | 381.0 (Af->Xf) | 118.3 | 16.24 | 48.64 |
| or2_2 | hd-x or2_2 | 50 | 50 | 456.0 (Af->Xf) | 275.3 | 16.71 | 97.71 |
| or2_2 | hd-x or2_2 | 200 | 5 | 353.1 (Af->Xf) | 68.7 | 15.20 | 23.30 |
| or2_2 | hd-x or2_2 | 200 | 20 | 411.4 (Af->Xf) | 118.3 | 15.72 | 48.12 |
| or2_2 | hd-x or2_2 | 200 | 50 | 486.3 (Af->Xf) | 275.3 | 16.23 | 97.23 |
| or3_1 | kompa or3_1 | 50 | 5 | 260.2 (Af->Xf) | 53.9 | 25.88 | 33.98 |
| or3_1 | kompa or3_1 | 50 | 20 | 324.1 (Af->Xf) | 137.7 | 26.56 | 58.96 |
| or3_1 | kompa or3_1 | 50 | 50 | 419.3 (Af->Xf) | 317.8 | 26.89 | 107.89 |
| or3_1 | kompa or3_1 | 200 | 5 | 296.0 (Af->Xf) | 54.0 | 24.59 | 32.69 |
| or3_1 | kompa or3_1 | 200 | 20 | 359.8 (Af->Xf) | 137.5 | 25.25 | 57.65 |
| or3_1 | kompa or3_1 | 200 | 50 | 455.0 (Af->Xf) | 317.7 | 25.63 | 106.63 |
| or3_1 | hd or3_1 | 50 | 5 | 283.9 (Af->Xf) | 63.9 | 7.58 | 15.68 |
| or3_1 | hd or3_1 | 50 | 20 | 364.0 (Af->Xf) | 217.2 | 7.92 | 40.32 |
| or3_1 | hd or3_1 | 50 | 50 | 477.9 (Af->Xf) | 531.7 | 8.05 | 89.05 |
| or3_1 | hd or3_1 | 200 | 5 | 313.7 (Af->Xf) | 63.9 | 7.21 | 15.31 |
| or3_1 | hd or3_1 | 200 | 20 | 393.7 (Af->Xf) | 217.2 | 7.56 | 39.96 |
| or3_1 | hd or3_1 | 200 | 50 | 507.6 (Af->Xf) | 531.7 | 7.73 | 88.73 |
| or3_1 | hd-x or3_1 | 50 | 5 | 415.3 (Af->Xf) | 88.1 | 12.24 | 20.34 |
| or3_1 | hd-x or3_1 | 50 | 20 | 509.3 (Af->Xf) | 226.3 | 12.58 | 44.98 |
| or3_1 | hd-x or3_1 | 50 | 50 | 636.8 (Af->Xf) | 540.7 | 12.76 | 93.76 |
| or3_1 | hd-x or3_1 | 200 | 5 | 440.8 (Af->Xf) | 88.2 | 11.74 | 19.84 |
| or3_1 | hd-x or3_1 | 200 | 20 | 534.7 (Af->Xf) | 226.2 | 12.09 | 44.49 |
| or3_1 | hd-x or3_1 | 200 | 50 | 662.2 (Af->Xf) | 540.7 | 12.31 | 93.31 |
| or4_1 | kompa or4_1 | 50 | 5 | 360.8 (Af->Xf) | 66.0 | 28.86 | 36.96 |
| or4_1 | kompa or4_1 | 50 | 20 | 435.4 (Af->Xf) | 140.2 | 29.51 | 61.91 |
| or4_1 | kompa or4_1 | 50 | 50 | 542.4 (Af->Xf) | 320.1 | 29.89 | 110.89 |
| or4_1 | kompa or4_1 | 200 | 5 | 394.5 (Af->Xf) | 66.0 | 27.48 | 35.58 |
| or4_1 | kompa or4_1 | 200 | 20 | 469.0 (Af->Xf) | 139.6 | 28.10 | 60.50 |
| or4_1 | kompa or4_1 | 200 | 50 | 575.9 (Af->Xf) | 319.7 | 28.53 | 109.53 |
| or4_1 | hd or4_1 | 50 | 5 | 392.2 (Af->Xf) | 79.6 | 8.31 | 16.41 |
| or4_1 | hd or4_1 | 50 | 20 | 486.6 (Af->Xf) | 218.1 | 8.62 | 41.02 |
| or4_1 | hd or4_1 | 50 | 50 | 614.1 (Af->Xf) | 532.2 | 8.76 | 89.76 |
| or4_1 | hd or4_1 | 200 | 5 | 419.7 (Af->Xf) | 79.6 | 7.89 | 15.99 |
| or4_1 | hd or4_1 | 200 | 20 | 514.0 (Af->Xf) | 217.8 | 8.22 | 40.62 |
| or4_1 | hd or4_1 | 200 | 50 | 641.4 (Af->Xf) | 532.2 | 8.40 | 89.40 |
| or4_1 | hd-x or4_1 | 50 | 5 | 567.4 (Af->Xf) | 110.6 | 13.22 | 21.32 |
| or4_1 | hd-x or4_1 | 50 | 20 | 679.3 (Af->Xf) | 227.1 | 13.51 | 45.91 |
| or4_1 | hd-x or4_1 | 50 | 50 | 825.7 (Af->Xf) | 541.2 | 13.69 | 94.69 |
| or4_1 | hd-x or4_1 | 200 | 5 | 590.3 (Af->Xf) | 110.6 | 12.68 | 20.78 |
| or4_1 | hd-x or4_1 | 200 | 20 | 702.1 (Af->Xf) | 226.8 | 12.97 | 45.37 |
| or4_1 | hd-x or4_1 | 200 | 50 | 848.4 (Af->Xf) | 541.1 | 13.19 | 94.19 |
| a21oi_1 | kompa a21oi_1 | 50 | 5 | 155.8 (A2f->Yr) | 136.2 | 11.28 | 19.38 |
| a21oi_1 | kompa a21oi_1 | 50 | 20 | 313.5 (A2f->Yr) | 345.4 | 11.52 | 43.92 |
| a21oi_1 | kompa a21oi_1 | 50 | 50 | 626.7 (A2f->Yr) | 762.6 | 11.51 | 92.51 |
| a21oi_1 | kompa a21oi_1 | 200 | 5 | 196.1 (A2f->Yr) | 136.3 | 10.33 | 18.43 |
| a21oi_1 | kompa a21oi_1 | 200 | 20 | 354.4 (A2f->Yr) | 345.4 | 10.83 | 43.23 |
| a21oi_1 | kompa a21oi_1 | 200 | 50 | 668.2 (A2f->Yr) | 762.6 | 11.00 | 92.00 |
| a21oi_1 | hd a21oi_1 | 50 | 5 | 144.1 (A2f->Yr) | 140.7 | 4.35 | 12.45 |
| a21oi_1 | hd a21oi_1 | 50 | 20 | 372.2 (A2f->Yr) | 452.8 | 4.51 | 36.91 |
| a21oi_1 | hd a21oi_1 | 50 | 50 | 826.3 (A2f->Yr) | 1076.1 | 3.49 | 84.49 |
| a21oi_1 | hd a21oi_1 | 200 | 5 | 179.7 (A2f->Yr) | 140.7 | 3.85 | 11.95 |
| a21oi_1 | hd a21oi_1 | 200 | 20 | 408.4 (A2f->Yr) | 452.8 | 4.18 | 36.58 |
| a21oi_1 | hd a21oi_1 | 200 | 50 | 863.0 (A2f->Yr) | 1076.1 | 3.10 | 84.10 |
| a21oi_1 | hd-x a21oi_1 | 50 | 5 | 166.8 (A2f->Yr) | 162.5 | 6.76 | 14.86 |
| a21oi_1 | hd-x a21oi_1 | 50 | 20 | 394.9 (A2f->Yr) | 474.8 | 6.92 | 39.32 |
| a21oi_1 | hd-x a21oi_1 | 50 | 50 | 849.1 (A2f->Yr) | 1098.3 | 5.73 | 86.73 |
| a21oi_1 | hd-x a21oi_1 | 200 | 5 | 204.1 (A2f->Yr) | 162.6 | 6.19 | 14.29 |
| a21oi_1 | hd-x a21oi_1 | 200 | 20 | 432.8 (A2f->Yr) | 474.8 | 6.53 | 38.93 |
| a21oi_1 | hd-x a21oi_1 | 200 | 50 | 887.4 (A2f->Yr) | 1098.3 | 5.28 | 86.28 |
| a21oi_2 | kompa a21oi_2 | 50 | 5 | 122.3 (A2f->Yr) | 92.7 | 20.22 | 28.32 |
| a21oi_2 | kompa a21oi_2 | 50 | 20 | 202.0 (A2f->Yr) | 197.8 | 20.77 | 53.17 |
| a21oi_2 | kompa a21oi_2 | 50 | 50 | 359.2 (A2f->Yr) | 406.7 | 21.05 | 102.05 |
| a21oi_2 | kompa a21oi_2 | 200 | 5 | 162.7 (A2f->Yr) | 92.9 | 18.21 | 26.31 |
| a21oi_2 | kompa a21oi_2 | 200 | 20 | 242.6 (A2f->Yr) | 197.8 | 19.09 | 51.49 |
| a21oi_2 | kompa a21oi_2 | 200 | 50 | 400.3 (A2f->Yr) | 406.7 | 19.78 | 100.78 |
| a21oi_2 | hd a21oi_2 | 50 | 5 | 105.4 (A2f->Yr) | 88.5 | 8.47 | 16.57 |
| a21oi_2 | hd a21oi_2 | 50 | 20 | 220.4 (A2f->Yr) | 244.8 | 8.89 | 41.29 |
| a21oi_2 | hd a21oi_2 | 50 | 50 | 448.0 (A2f->Yr) | 556.7 | 9.05 | 90.05 |
| a21oi_2 | hd a21oi_2 | 200 | 5 | 141.1 (A2f->Yr) | 90.0 | 7.40 | 15.50 |
| a21oi_2 | hd a21oi_2 | 200 | 20 | 256.2 (A2f->Yr) | 244.9 | 8.04 | 40.44 |
| a21oi_2 | hd a21oi_2 | 200 | 50 | 484.3 (A2f->Yr) | 556.7 | 8.43 | 89.43 |
| a21oi_2 | hd-x a21oi_2 | 50 | 5 | 125.3 (A2f->Yr) | 103.9 | 12.15 | 20.25 |
| a21oi_2 | hd-x a21oi_2 | 50 | 20 | 240.4 (A2f->Yr) | 260.5 | 12.53 | 44.93 |
| a21oi_2 | hd-x a21oi_2 | 50 | 50 | 468.0 (A2f->Yr) | 572.5 | 12.68 | 93.68 |
| a21oi_2 | hd-x a21oi_2 | 200 | 5 | 162.6 (A2f->Yr) | 104.1 | 10.97 | 19.07 |
| a21oi_2 | hd-x a21oi_2 | 200 | 20 | 277.9 (A2f->Yr) | 260.5 | 11.60 | 44.00 |
| a21oi_2 | hd-x a21oi_2 | 200 | 50 | 506.1 (A2f->Yr) | 572.5 | 12.00 | 93.00 |
| a22oi_1 | kompa a22oi_1 | 50 | 5 | 196.1 (B2f->Yr) | 170.1 | 15.54 | 23.64 |
| a22oi_1 | kompa a22oi_1 | 50 | 20 | 354.4 (B2f->Yr) | 380.1 | 15.66 | 48.06 |
| a22oi_1 | kompa a22oi_1 | 50 | 50 | 668.1 (B2f->Yr) | 798.0 | 15.62 | 96.62 |
| a22oi_1 | kompa a22oi_1 | 200 | 5 | 236.8 (B2f->Yr) | 170.2 | 14.56 | 22.66 |
| a22oi_1 | kompa a22oi_1 | 200 | 20 | 395.7 (B2f->Yr) | 380.1 | 14.97 | 47.37 |
| a22oi_1 | kompa a22oi_1 | 200 | 50 | 710.1 (B2f->Yr) | 797.9 | 15.11 | 96.11 |
| a22oi_1 | hd a22oi_1 | 50 | 5 | 168.6 (A2f->Yr) | 160.4 | 5.94 | 14.04 |
| a22oi_1 | hd a22oi_1 | 50 | 20 | 396.9 (A2f->Yr) | 473.1 | 6.04 | 38.44 |
| a22oi_1 | hd a22oi_1 | 50 | 50 | 851.1 (A2f->Yr) | 1096.7 | 5.43 | 86.43 |
| a22oi_1 | hd a22oi_1 | 200 | 5 | 204.8 (A2f->Yr) | 160.4 | 5.45 | 13.55 |
| a22oi_1 | hd a22oi_1 | 200 | 20 | 433.7 (A2f->Yr) | 473.1 | 5.72 | 38.12 |
| a22oi_1 | hd a22oi_1 | 200 | 50 | 888.3 (A2f->Yr) | 1096.7 | 5.12 | 86.12 |
| a22oi_1 | hd-x a22oi_1 | 50 | 5 | 209.5 (A2f->Yr) | 206.1 | 10.10 | 18.20 |
| a22oi_1 | hd-x a22oi_1 | 50 | 20 | 437.8 (A2f->Yr) | 518.9 | 10.17 | 42.57 |
| a22oi_1 | hd-x a22oi_1 | 50 | 50 | 892.2 (A2f->Yr) | 1142.7 | 9.37 | 90.37 |
| a22oi_1 | hd-x a22oi_1 | 200 | 5 | 246.4 (A2f->Yr) | 206.2 | 9.57 | 17.67 |
| a22oi_1 | hd-x a22oi_1 | 200 | 20 | 475.4 (A2f->Yr) | 518.9 | 9.83 | 42.23 |
| a22oi_1 | hd-x a22oi_1 | 200 | 50 | 930.5 (A2f->Yr) | 1142.7 | 9.01 | 90.01 |
| a211oi_1 | kompa a211oi_1 | 50 | 5 | 236.4 (A2f->Yr) | 205.3 | 15.11 | 23.21 |
| a211oi_1 | kompa a211oi_1 | 50 | 20 | 454.0 (A2f->Yr) | 489.7 | 15.31 | 47.71 |
| a211oi_1 | kompa a211oi_1 | 50 | 50 | 886.0 (A2f->Yr) | 1056.2 | 14.18 | 95.18 |
| a211oi_1 | kompa a211oi_1 | 200 | 5 | 275.0 (A2f->Yr) | 205.3 | 13.95 | 22.05 |
| a211oi_1 | kompa a211oi_1 | 200 | 20 | 493.4 (A2f->Yr) | 489.7 | 14.39 | 46.79 |
| a211oi_1 | kompa a211oi_1 | 200 | 50 | 926.5 (A2f->Yr) | 1056.2 | 13.26 | 94.26 |
| a211oi_1 | hd a211oi_1 | 50 | 5 | 230.7 (A2f->Yr) | 225.9 | 5.89 | 13.99 |
| a211oi_1 | hd a211oi_1 | 50 | 20 | 579.2 (A2f->Yr) | 694.6 | 6.03 | 38.43 |
| a211oi_1 | hd a211oi_1 | 50 | 50 | 1273.1 (A2f->Yr) | 1630.3 | 5.88 | 86.88 |
| a211oi_1 | hd a211oi_1 | 200 | 5 | 264.1 (A2f->Yr) | 225.9 | 5.33 | 13.43 |
| a211oi_1 | hd a211oi_1 | 200 | 20 | 613.6 (A2f->Yr) | 694.6 | 5.61 | 38.01 |
| a211oi_1 | hd a211oi_1 | 200 | 50 | 1308.3 (A2f->Yr) | 1630.3 | 5.54 | 86.54 |
| a211oi_1 | hd-x a211oi_1 | 50 | 5 | 278.0 (A2f->Yr) | 273.4 | 9.18 | 17.28 |
| a211oi_1 | hd-x a211oi_1 | 50 | 20 | 626.3 (A2f->Yr) | 742.3 | 9.31 | 41.71 |
| a211oi_1 | hd-x a211oi_1 | 50 | 50 | 1320.2 (A2f->Yr) | 1678.2 | 9.10 | 90.10 |
| a211oi_1 | hd-x a211oi_1 | 200 | 5 | 313.7 (A2f->Yr) | 273.4 | 8.54 | 16.64 |
| a211oi_1 | hd-x a211oi_1 | 200 | 20 | 663.0 (A2f->Yr) | 742.3 | 8.82 | 41.22 |
| a211oi_1 | hd-x a211oi_1 | 200 | 50 | 1357.7 (A2f->Yr) | 1678.2 | 8.70 | 89.70 |
| a21o_1 | kompa a21o_1 | 50 | 5 | 198.9 (A2f->Xf) | 65.1 | 21.49 | 29.59 |
| a21o_1 | kompa a21o_1 | 50 | 20 | 253.7 (A2f->Xf) | 192.5 | 22.02 | 54.42 |
| a21o_1 | kompa a21o_1 | 50 | 50 | 428.5 (A2r->Xr) | 450.9 | 22.21 | 103.21 |
| a21o_1 | kompa a21o_1 | 200 | 5 | 239.2 (A2f->Xf) | 65.2 | 20.35 | 28.45 |
| a21o_1 | kompa a21o_1 | 200 | 20 | 294.0 (A2f->Xf) | 192.5 | 20.87 | 53.27 |
| a21o_1 | kompa a21o_1 | 200 | 50 | 456.3 (A1r->Xr) | 450.8 | 21.13 | 102.13 |
| a21o_1 | hd a21o_1 | 50 | 5 | 144.5 (A2f->Xf) | 60.8 | 9.24 | 17.34 |
| a21o_1 | hd a21o_1 | 50 | 20 | 215.0 (A2r->Xr) | 217.4 | 9.52 | 41.92 |
| a21o_1 | hd a21o_1 | 50 | 50 | 436.5 (A2r->Xr) | 531.9 | 9.59 | 90.59 |
| a21o_1 | hd a21o_1 | 200 | 5 | 180.2 (A2f->Xf) | 61.2 | 8.54 | 16.64 |
| a21o_1 | hd a21o_1 | 200 | 20 | 240.7 (A1r->Xr) | 217.4 | 8.88 | 41.28 |
| a21o_1 | hd a21o_1 | 200 | 50 | 462.4 (A1r->Xr) | 531.9 | 9.00 | 90.00 |
| a21o_1 | hd-x a21o_1 | 50 | 5 | 186.7 (A2f->Xf) | 71.0 | 14.04 | 22.14 |
| a21o_1 | hd-x a21o_1 | 50 | 20 | 248.3 (A2f->Xf) | 226.8 | 14.39 | 46.79 |
| a21o_1 | hd-x a21o_1 | 50 | 50 | 462.5 (A2r->Xr) | 541.3 | 14.49 | 95.49 |
| a21o_1 | hd-x a21o_1 | 200 | 5 | 224.0 (A2f->Xf) | 71.0 | 13.27 | 21.37 |
| a21o_1 | hd-x a21o_1 | 200 | 20 | 285.5 (A2f->Xf) | 226.8 | 13.64 | 46.04 |
| a21o_1 | hd-x a21o_1 | 200 | 50 | 490.5 (A1r->Xr) | 541.3 | 13.80 | 94.80 |
| a22o_1 | kompa a22o_1 | 50 | 5 | 245.5 (B2f->Xf) | 69.8 | 25.75 | 33.85 |
| a22o_1 | kompa a22o_1 | 50 | 20 | 303.2 (B2f->Xf) | 194.2 | 26.32 | 58.72 |
| a22o_1 | kompa a22o_1 | 50 | 50 | 451.4 (B2r->Xr) | 451.5 | 26.58 | 107.58 |
| a22o_1 | kompa a22o_1 | 200 | 5 | 286.2 (B2f->Xf) | 69.8 | 24.67 | 32.77 |
| a22o_1 | kompa a22o_1 | 200 | 20 | 343.9 (B2f->Xf) | 194.2 | 25.22 | 57.62 |
| a22o_1 | kompa a22o_1 | 200 | 50 | 479.9 (B1r->Xr) | 451.6 | 25.51 | 106.51 |
| a22o_1 | hd a22o_1 | 50 | 5 | 172.0 (A2f->Xf) | 62.4 | 10.82 | 18.92 |
| a22o_1 | hd a22o_1 | 50 | 20 | 231.3 (A2f->Xf) | 217.6 | 11.14 | 43.54 |
| a22o_1 | hd a22o_1 | 50 | 50 | 447.7 (A2r->Xr) | 532.1 | 11.22 | 92.22 |
| a22o_1 | hd a22o_1 | 200 | 5 | 208.2 (A2f->Xf) | 62.6 | 10.15 | 18.25 |
| a22o_1 | hd a22o_1 | 200 | 20 | 267.5 (A2f->Xf) | 217.6 | 10.49 | 42.89 |
| a22o_1 | hd a22o_1 | 200 | 50 | 475.6 (A1r->Xr) | 532.1 | 10.61 | 91.61 |
| a22o_1 | hd-x a22o_1 | 50 | 5 | 235.3 (A2f->Xf) | 73.7 | 16.94 | 25.04 |
| a22o_1 | hd-x a22o_1 | 50 | 20 | 301.5 (A2f->Xf) | 227.2 | 17.33 | 49.73 |
| a22o_1 | hd-x a22o_1 | 50 | 50 | 482.7 (A2r->Xr) | 541.4 | 17.47 | 98.47 |
| a22o_1 | hd-x a22o_1 | 200 | 5 | 271.8 (A2f->Xf) | 73.8 | 16.27 | 24.37 |
| a22o_1 | hd-x a22o_1 | 200 | 20 | 338.0 (A2f->Xf) | 227.2 | 16.65 | 49.05 |
| a22o_1 | hd-x a22o_1 | 200 | 50 | 509.8 (A1r->Xr) | 541.4 | 16.83 | 97.83 |
| o21ai_1 | kompa o21ai_1 | 50 | 5 | 162.1 (A2f->Yr) | 146.5 | 11.65 | 19.75 |
| o21ai_1 | kompa o21ai_1 | 50 | 20 | 320.4 (A2f->Yr) | 355.8 | 11.88 | 44.28 |
| o21ai_1 | kompa o21ai_1 | 50 | 50 | 634.0 (A2f->Yr) | 773.2 | 11.92 | 92.92 |
| o21ai_1 | kompa o21ai_1 | 200 | 5 | 200.5 (A2f->Yr) | 146.6 | 10.65 | 18.75 |
| o21ai_1 | kompa o21ai_1 | 200 | 20 | 359.4 (A2f->Yr) | 355.8 | 11.17 | 43.57 |
| o21ai_1 | kompa o21ai_1 | 200 | 50 | 673.6 (A2f->Yr) | 773.2 | 11.42 | 92.42 |
| o21ai_1 | hd o21ai_1 | 50 | 5 | 144.2 (A1f->Yr) | 141.6 | 4.13 | 12.23 |
| o21ai_1 | hd o21ai_1 | 50 | 20 | 372.6 (A1f->Yr) | 453.8 | 4.27 | 36.67 |
| o21ai_1 | hd o21ai_1 | 50 | 50 | 826.7 (A1f->Yr) | 1077.3 | 3.93 | 84.93 |
| o21ai_1 | hd o21ai_1 | 200 | 5 | 179.3 (A1f->Yr) | 141.6 | 3.66 | 11.76 |
| o21ai_1 | hd o21ai_1 | 200 | 20 | 408.2 (A1f->Yr) | 453.8 | 3.96 | 36.36 |
| o21ai_1 | hd o21ai_1 | 200 | 50 | 862.8 (A1f->Yr) | 1077.3 | 3.66 | 84.66 |
| o21ai_1 | hd-x o21ai_1 | 50 | 5 | 169.5 (A1f->Yr) | 167.9 | 6.46 | 14.56 |
| o21ai_1 | hd-x o21ai_1 | 50 | 20 | 398.2 (A1f->Yr) | 480.4 | 6.58 | 38.98 |
| o21ai_1 | hd-x o21ai_1 | 50 | 50 | 852.6 (A1f->Yr) | 1104.1 | 6.17 | 87.17 |
| o21ai_1 | hd-x o21ai_1 | 200 | 5 | 204.6 (A1f->Yr) | 167.9 | 5.92 | 14.02 |
| o21ai_1 | hd-x o21ai_1 | 200 | 20 | 434.0 (A1f->Yr) | 480.4 | 6.22 | 38.62 |
| o21ai_1 | hd-x o21ai_1 | 200 | 50 | 888.9 (A1f->Yr) | 1104.1 | 5.86 | 86.86 |
| o21ai_2 | kompa o21ai_2 | 50 | 5 | 128.3 (A2f->Yr) | 102.8 | 20.95 | 29.05 |
| o21ai_2 | kompa o21ai_2 | 50 | 20 | 208.5 (A2f->Yr) | 207.8 | 21.52 | 53.92 |
| o21ai_2 | kompa o21ai_2 | 50 | 50 | 366.2 (A2f->Yr) | 416.9 | 21.79 | 102.79 |
| o21ai_2 | kompa o21ai_2 | 200 | 5 | 166.7 (A2f->Yr) | 102.9 | 18.81 | 26.91 |
| o21ai_2 | kompa o21ai_2 | 200 | 20 | 247.2 (A2f->Yr) | 207.8 | 19.72 | 52.12 |
| o21ai_2 | kompa o21ai_2 | 200 | 50 | 405.4 (A2f->Yr) | 416.9 | 20.46 | 101.46 |
| o21ai_2 | hd o21ai_2 | 50 | 5 | 106.5 (A1f->Yr) | 91.0 | 8.50 | 16.60 |
| o21ai_2 | hd o21ai_2 | 50 | 20 | 221.8 (A1f->Yr) | 247.4 | 8.94 | 41.34 |
| o21ai_2 | hd o21ai_2 | 50 | 50 | 449.4 (A1f->Yr) | 559.4 | 9.09 | 90.09 |
| o21ai_2 | hd o21ai_2 | 200 | 5 | 141.6 (A1f->Yr) | 92.4 | 7.38 | 15.48 |
| o21ai_2 | hd o21ai_2 | 200 | 20 | 257.0 (A1f->Yr) | 247.4 | 8.05 | 40.45 |
| o21ai_2 | hd o21ai_2 | 200 | 50 | 485.1 (A1f->Yr) | 559.4 | 8.47 | 89.47 |
| o21ai_2 | hd-x o21ai_2 | 50 | 5 | 131.4 (A1f->Yr) | 111.8 | 12.32 | 20.42 |
| o21ai_2 | hd-x o21ai_2 | 50 | 20 | 247.3 (A1f->Yr) | 268.5 | 12.71 | 45.11 |
| o21ai_2 | hd-x o21ai_2 | 50 | 50 | 475.4 (A1f->Yr) | 580.8 | 12.85 | 93.85 |
| o21ai_2 | hd-x o21ai_2 | 200 | 5 | 166.5 (A1f->Yr) | 111.9 | 11.09 | 19.19 |
| o21ai_2 | hd-x o21ai_2 | 200 | 20 | 282.8 (A1f->Yr) | 268.5 | 11.74 | 44.14 |
| o21ai_2 | hd-x o21ai_2 | 200 | 50 | 511.6 (A1f->Yr) | 580.8 | 12.17 | 93.17 |
| o22ai_1 | kompa o22ai_1 | 50 | 5 | 184.8 (B2f->Yr) | 184.5 | 14.85 | 22.95 |
| o22ai_1 | kompa o22ai_1 | 50 | 20 | 343.1 (B2f->Yr) | 396.2 | 14.98 | 47.38 |
| o22ai_1 | kompa o22ai_1 | 50 | 50 | 656.7 (B2f->Yr) | 814.1 | 14.88 | 95.88 |
| o22ai_1 | kompa o22ai_1 | 200 | 5 | 222.9 (B2f->Yr) | 184.5 | 13.92 | 22.02 |
| o22ai_1 | kompa o22ai_1 | 200 | 20 | 381.7 (B2f->Yr) | 396.2 | 14.31 | 46.71 |
| o22ai_1 | kompa o22ai_1 | 200 | 50 | 696.1 (B2f->Yr) | 814.1 | 14.36 | 95.36 |
| o22ai_1 | hd o22ai_1 | 50 | 5 | 165.1 (A1f->Yr) | 175.1 | 6.05 | 14.15 |
| o22ai_1 | hd o22ai_1 | 50 | 20 | 393.6 (A1f->Yr) | 487.3 | 6.15 | 38.55 |
| o22ai_1 | hd o22ai_1 | 50 | 50 | 847.9 (A1f->Yr) | 1110.8 | 5.09 | 86.09 |
| o22ai_1 | hd o22ai_1 | 200 | 5 | 199.8 (A1f->Yr) | 175.1 | 5.54 | 13.64 |
| o22ai_1 | hd o22ai_1 | 200 | 20 | 428.9 (A1f->Yr) | 487.3 | 5.81 | 38.21 |
| o22ai_1 | hd o22ai_1 | 200 | 50 | 883.8 (A1f->Yr) | 1110.8 | 4.69 | 85.69 |
| o22ai_1 | hd-x o22ai_1 | 50 | 5 | 199.3 (A1f->Yr) | 211.0 | 8.93 | 17.03 |
| o22ai_1 | hd-x o22ai_1 | 50 | 20 | 428.3 (A1f->Yr) | 523.5 | 9.02 | 41.42 |
| o22ai_1 | hd-x o22ai_1 | 50 | 50 | 882.9 (A1f->Yr) | 1147.4 | 7.75 | 88.75 |
| o22ai_1 | hd-x o22ai_1 | 200 | 5 | 234.0 (A1f->Yr) | 211.0 | 8.36 | 16.46 |
| o22ai_1 | hd-x o22ai_1 | 200 | 20 | 463.7 (A1f->Yr) | 523.5 | 8.63 | 41.03 |
| o22ai_1 | hd-x o22ai_1 | 200 | 50 | 919.1 (A1f->Yr) | 1147.4 | 7.30 | 88.30 |
| o211ai_1 | kompa o211ai_1 | 50 | 5 | 221.9 (A2f->Yr) | 196.5 | 15.36 | 23.46 |
| o211ai_1 | kompa o211ai_1 | 50 | 20 | 393.4 (A2f->Yr) | 421.5 | 15.56 | 47.96 |
| o211ai_1 | kompa o211ai_1 | 50 | 50 | 730.7 (A2f->Yr) | 869.5 | 15.56 | 96.56 |
| o211ai_1 | kompa o211ai_1 | 200 | 5 | 259.3 (A2f->Yr) | 196.6 | 14.05 | 22.15 |
| o211ai_1 | kompa o211ai_1 | 200 | 20 | 431.7 (A2f->Yr) | 421.6 | 14.58 | 46.98 |
| o211ai_1 | kompa o211ai_1 | 200 | 50 | 769.6 (A2f->Yr) | 869.4 | 14.84 | 95.84 |
| o211ai_1 | hd o211ai_1 | 50 | 5 | 164.9 (A1f->Yr) | 161.4 | 5.64 | 13.74 |
| o211ai_1 | hd o211ai_1 | 50 | 20 | 394.1 (A1f->Yr) | 474.0 | 5.75 | 38.15 |
| o211ai_1 | hd o211ai_1 | 50 | 50 | 848.6 (A1f->Yr) | 1097.8 | 5.52 | 86.52 |
| o211ai_1 | hd o211ai_1 | 200 | 5 | 200.2 (A1f->Yr) | 161.4 | 5.02 | 13.12 |
| o211ai_1 | hd o211ai_1 | 200 | 20 | 430.0 (A1f->Yr) | 474.0 | 5.34 | 37.74 |
| o211ai_1 | hd o211ai_1 | 200 | 50 | 884.8 (A1f->Yr) | 1097.8 | 5.20 | 86.20 |
| o211ai_1 | hd-x o211ai_1 | 50 | 5 | 210.3 (A1f->Yr) | 213.4 | 9.78 | 17.88 |
| o211ai_1 | hd-x o211ai_1 | 50 | 20 | 440.1 (A1f->Yr) | 526.1 | 9.85 | 42.25 |
| o211ai_1 | hd-x o211ai_1 | 50 | 50 | 895.1 (A1f->Yr) | 1150.2 | 9.54 | 90.54 |
| o211ai_1 | hd-x o211ai_1 | 200 | 5 | 245.8 (A1f->Yr) | 213.4 | 9.13 | 17.23 |
| o211ai_1 | hd-x o211ai_1 | 200 | 20 | 476.1 (A1f->Yr) | 526.1 | 9.42 | 41.82 |
| o211ai_1 | hd-x o211ai_1 | 200 | 50 | 931.4 (A1f->Yr) | 1150.2 | 9.18 | 90.18 |
| o21a_1 | kompa o21a_1 | 50 | 5 | 206.7 (A2f->Xf) | 64.8 | 21.88 | 29.98 |
| o21a_1 | kompa o21a_1 | 50 | 20 | 262.3 (A2f->Xf) | 192.0 | 22.38 | 54.78 |
| o21a_1 | kompa o21a_1 | 50 | 50 | 429.3 (A2r->Xr) | 450.4 | 22.58 | 103.58 |
| o21a_1 | kompa o21a_1 | 200 | 5 | 245.1 (A2f->Xf) | 64.9 | 20.69 | 28.79 |
| o21a_1 | kompa o21a_1 | 200 | 20 | 300.7 (A2f->Xf) | 192.0 | 21.20 | 53.60 |
| o21a_1 | kompa o21a_1 | 200 | 50 | 455.7 (A2r->Xr) | 450.4 | 21.45 | 102.45 |
| o21a_1 | hd o21a_1 | 50 | 5 | 146.0 (A1f->Xf) | 60.6 | 9.28 | 17.38 |
| o21a_1 | hd o21a_1 | 50 | 20 | 215.0 (A1r->Xr) | 217.3 | 9.55 | 41.95 |
| o21a_1 | hd o21a_1 | 50 | 50 | 436.4 (A1r->Xr) | 531.8 | 9.61 | 90.61 |
| o21a_1 | hd o21a_1 | 200 | 5 | 181.1 (A1f->Xf) | 61.1 | 8.55 | 16.65 |
| o21a_1 | hd o21a_1 | 200 | 20 | 239.7 (A1r->Xr) | 217.3 | 8.87 | 41.27 |
| o21a_1 | hd o21a_1 | 200 | 50 | 461.3 (A1r->Xr) | 531.8 | 8.99 | 89.99 |
| o21a_1 | hd-x o21a_1 | 50 | 5 | 192.6 (A1f->Xf) | 70.9 | 14.13 | 22.23 |
| o21a_1 | hd-x o21a_1 | 50 | 20 | 254.5 (A1f->Xf) | 226.8 | 14.45 | 46.85 |
| o21a_1 | hd-x o21a_1 | 50 | 50 | 462.3 (A1r->Xr) | 541.3 | 14.55 | 95.55 |
| o21a_1 | hd-x o21a_1 | 200 | 5 | 227.8 (A1f->Xf) | 71.0 | 13.31 | 21.41 |
| o21a_1 | hd-x o21a_1 | 200 | 20 | 289.6 (A1f->Xf) | 226.8 | 13.67 | 46.07 |
| o21a_1 | hd-x o21a_1 | 200 | 50 | 488.8 (A1r->Xr) | 541.3 | 13.81 | 94.81 |
| o22a_1 | kompa o22a_1 | 50 | 5 | 231.1 (B2f->Xf) | 65.9 | 24.86 | 32.96 |
| o22a_1 | kompa o22a_1 | 50 | 20 | 287.8 (B2f->Xf) | 192.8 | 25.42 | 57.82 |
| o22a_1 | kompa o22a_1 | 50 | 50 | 449.3 (B2r->Xr) | 451.1 | 25.66 | 106.66 |
| o22a_1 | kompa o22a_1 | 200 | 5 | 269.1 (B2f->Xf) | 65.9 | 23.81 | 31.91 |
| o22a_1 | kompa o22a_1 | 200 | 20 | 325.7 (B2f->Xf) | 192.8 | 24.34 | 56.74 |
| o22a_1 | kompa o22a_1 | 200 | 50 | 476.1 (B2r->Xr) | 451.1 | 24.62 | 105.62 |
| o22a_1 | hd o22a_1 | 50 | 5 | 168.2 (A1f->Xf) | 61.3 | 10.92 | 19.02 |
| o22a_1 | hd o22a_1 | 50 | 20 | 229.6 (A1f->Xf) | 217.6 | 11.25 | 43.65 |
| o22a_1 | hd o22a_1 | 50 | 50 | 449.6 (A1r->Xr) | 532.1 | 11.33 | 92.33 |
| o22a_1 | hd o22a_1 | 200 | 5 | 203.0 (A1f->Xf) | 61.5 | 10.24 | 18.34 |
| o22a_1 | hd o22a_1 | 200 | 20 | 264.6 (A1f->Xf) | 217.6 | 10.58 | 42.98 |
| o22a_1 | hd o22a_1 | 200 | 50 | 475.9 (A1r->Xr) | 532.1 | 10.71 | 91.71 |
| o22a_1 | hd-x o22a_1 | 50 | 5 | 222.0 (A1f->Xf) | 71.6 | 16.08 | 24.18 |
| o22a_1 | hd-x o22a_1 | 50 | 20 | 287.3 (A1f->Xf) | 226.9 | 16.46 | 48.86 |
| o22a_1 | hd-x o22a_1 | 50 | 50 | 478.2 (A1r->Xr) | 541.3 | 16.59 | 97.59 |
| o22a_1 | hd-x o22a_1 | 200 | 5 | 256.7 (A1f->Xf) | 71.6 | 15.37 | 23.47 |
| o22a_1 | hd-x o22a_1 | 200 | 20 | 322.2 (A1f->Xf) | 226.9 | 15.75 | 48.15 |
| o22a_1 | hd-x o22a_1 | 200 | 50 | 505.7 (A1r->Xr) | 541.3 | 15.92 | 96.92 |
| a2bb2oi_1 | kompa a2bb2oi_1 | 50 | 5 | 179.2 (A1_Nf->Yf) | 137.5 | 21.13 | 29.23 |
| a2bb2oi_1 | kompa a2bb2oi_1 | 50 | 20 | 338.8 (A1_Nr->Yr) | 347.0 | 21.46 | 53.86 |
| a2bb2oi_1 | kompa a2bb2oi_1 | 50 | 50 | 653.1 (A1_Nr->Yr) | 764.2 | 21.54 | 102.54 |
| a2bb2oi_1 | kompa a2bb2oi_1 | 200 | 5 | 217.5 (A1_Nf->Yf) | 137.5 | 20.02 | 28.12 |
| a2bb2oi_1 | kompa a2bb2oi_1 | 200 | 20 | 370.8 (A1_Nr->Yr) | 347.0 | 20.45 | 52.85 |
| a2bb2oi_1 | kompa a2bb2oi_1 | 200 | 50 | 685.7 (A1_Nr->Yr) | 764.2 | 20.62 | 101.62 |
| a2bb2oi_1 | hd a2bb2oi_1 | 50 | 5 | 152.9 (A1_Nr->Yr) | 141.3 | 8.55 | 16.65 |
| a2bb2oi_1 | hd a2bb2oi_1 | 50 | 20 | 382.2 (A1_Nr->Yr) | 453.5 | 8.72 | 41.12 |
| a2bb2oi_1 | hd a2bb2oi_1 | 50 | 50 | 836.7 (A1_Nr->Yr) | 1076.8 | 8.20 | 89.20 |
| a2bb2oi_1 | hd a2bb2oi_1 | 200 | 5 | 180.7 (B1f->Yr) | 141.3 | 7.90 | 16.00 |
| a2bb2oi_1 | hd a2bb2oi_1 | 200 | 20 | 409.5 (B1f->Yr) | 453.5 | 8.16 | 40.56 |
| a2bb2oi_1 | hd a2bb2oi_1 | 200 | 50 | 864.1 (B1f->Yr) | 1076.8 | 7.68 | 88.68 |
| a2bb2oi_1 | hd-x a2bb2oi_1 | 50 | 5 | 181.9 (A1_Nr->Yr) | 165.4 | 12.87 | 20.97 |
| a2bb2oi_1 | hd-x a2bb2oi_1 | 50 | 20 | 412.0 (A1_Nr->Yr) | 477.8 | 13.07 | 45.47 |
| a2bb2oi_1 | hd-x a2bb2oi_1 | 50 | 50 | 866.9 (A1_Nr->Yr) | 1101.3 | 12.48 | 93.48 |
| a2bb2oi_1 | hd-x a2bb2oi_1 | 200 | 5 | 209.3 (A1_Nr->Yr) | 165.4 | 12.15 | 20.25 |
| a2bb2oi_1 | hd-x a2bb2oi_1 | 200 | 20 | 439.9 (A1_Nr->Yr) | 477.8 | 12.43 | 44.83 |
| a2bb2oi_1 | hd-x a2bb2oi_1 | 200 | 50 | 895.6 (A1_Nr->Yr) | 1101.3 | 11.87 | 92.87 |
| o2bb2ai_1 | kompa o2bb2ai_1 | 50 | 5 | 162.8 (A1_Nf->Yf) | 148.6 | 21.38 | 29.48 |
| o2bb2ai_1 | kompa o2bb2ai_1 | 50 | 20 | 320.9 (B2f->Yr) | 357.2 | 21.70 | 54.10 |
| o2bb2ai_1 | kompa o2bb2ai_1 | 50 | 50 | 634.5 (B2f->Yr) | 774.3 | 21.72 | 102.72 |
| o2bb2ai_1 | kompa o2bb2ai_1 | 200 | 5 | 206.7 (A1_Nf->Yf) | 148.5 | 20.18 | 28.28 |
| o2bb2ai_1 | kompa o2bb2ai_1 | 200 | 20 | 359.9 (B2f->Yr) | 357.2 | 20.63 | 53.03 |
| o2bb2ai_1 | kompa o2bb2ai_1 | 200 | 50 | 674.2 (B2f->Yr) | 774.3 | 20.75 | 101.75 |
| o2bb2ai_1 | hd o2bb2ai_1 | 50 | 5 | 145.4 (B1f->Yr) | 143.9 | 8.50 | 16.60 |
| o2bb2ai_1 | hd o2bb2ai_1 | 50 | 20 | 373.8 (B1f->Yr) | 455.6 | 8.64 | 41.04 |
| o2bb2ai_1 | hd o2bb2ai_1 | 50 | 50 | 828.0 (B1f->Yr) | 1078.9 | 7.92 | 88.92 |
| o2bb2ai_1 | hd o2bb2ai_1 | 200 | 5 | 180.5 (B1f->Yr) | 143.9 | 7.81 | 15.91 |
| o2bb2ai_1 | hd o2bb2ai_1 | 200 | 20 | 409.5 (B1f->Yr) | 455.6 | 8.09 | 40.49 |
| o2bb2ai_1 | hd o2bb2ai_1 | 200 | 50 | 864.2 (B1f->Yr) | 1078.9 | 7.31 | 88.31 |
| o2bb2ai_1 | hd-x o2bb2ai_1 | 50 | 5 | 171.0 (B1f->Yr) | 169.6 | 12.67 | 20.77 |
| o2bb2ai_1 | hd-x o2bb2ai_1 | 50 | 20 | 399.9 (B1f->Yr) | 481.7 | 12.84 | 45.24 |
| o2bb2ai_1 | hd-x o2bb2ai_1 | 50 | 50 | 854.3 (B1f->Yr) | 1105.2 | 12.01 | 93.01 |
| o2bb2ai_1 | hd-x o2bb2ai_1 | 200 | 5 | 206.3 (B1f->Yr) | 169.6 | 11.87 | 19.97 |
| o2bb2ai_1 | hd-x o2bb2ai_1 | 200 | 20 | 435.8 (B1f->Yr) | 481.7 | 12.17 | 44.57 |
| o2bb2ai_1 | hd-x o2bb2ai_1 | 200 | 50 | 890.8 (B1f->Yr) | 1105.2 | 11.27 | 92.27 |
| mux2_1 | kompa mux2_1 | 50 | 5 | 258.1 (Sr->Xf) | 74.2 | 37.47 | 45.57 |
| mux2_1 | kompa mux2_1 | 50 | 20 | 332.2 (Sf->Xr) | 198.4 | 38.18 | 70.58 |
| mux2_1 | kompa mux2_1 | 50 | 50 | 519.9 (Sf->Xr) | 455.5 | 38.50 | 119.50 |
| mux2_1 | kompa mux2_1 | 200 | 5 | 285.1 (Sr->Xf) | 74.2 | 35.54 | 43.64 |
| mux2_1 | kompa mux2_1 | 200 | 20 | 376.0 (Sf->Xr) | 198.4 | 36.21 | 68.61 |
| mux2_1 | kompa mux2_1 | 200 | 50 | 563.7 (Sf->Xr) | 455.5 | 36.57 | 117.57 |
| mux2_1 | hd mux2_1 | 50 | 5 | 237.5 (Sr->Xf) | 63.2 | 9.53 | 17.63 |
| mux2_1 | hd mux2_1 | 50 | 20 | 305.5 (Sr->Xf) | 217.8 | 9.89 | 42.29 |
| mux2_1 | hd mux2_1 | 50 | 50 | 489.2 (Sf->Xr) | 532.4 | 10.02 | 91.02 |
| mux2_1 | hd mux2_1 | 200 | 5 | 257.6 (Sf->Xf) | 63.9 | 9.04 | 17.14 |
| mux2_1 | hd mux2_1 | 200 | 20 | 325.5 (Sf->Xf) | 217.9 | 9.40 | 41.80 |
| mux2_1 | hd mux2_1 | 200 | 50 | 530.4 (Sf->Xr) | 532.4 | 9.56 | 90.56 |
| mux2_1 | hd-x mux2_1 | 50 | 5 | 331.1 (Sf->Xf) | 75.5 | 15.97 | 24.07 |
| mux2_1 | hd-x mux2_1 | 50 | 20 | 411.1 (Sf->Xf) | 227.9 | 16.34 | 48.74 |
| mux2_1 | hd-x mux2_1 | 50 | 50 | 555.5 (Sf->Xr) | 541.8 | 16.53 | 97.53 |
| mux2_1 | hd-x mux2_1 | 200 | 5 | 360.6 (Sf->Xf) | 75.8 | 15.29 | 23.39 |
| mux2_1 | hd-x mux2_1 | 200 | 20 | 440.6 (Sf->Xf) | 227.9 | 15.65 | 48.05 |
| mux2_1 | hd-x mux2_1 | 200 | 50 | 597.4 (Sf->Xr) | 541.8 | 15.86 | 96.86 |
| mux2_4 | kompa mux2_4 | 50 | 5 | 323.0 (Sr->Xf) | 53.3 | 59.46 | 67.56 |
| mux2_4 | kompa mux2_4 | 50 | 20 | 354.9 (Sr->Xf) | 78.9 | 60.39 | 92.79 |
| mux2_4 | kompa mux2_4 | 50 | 50 | 396.5 (Sr->Xf) | 139.1 | 61.72 | 142.72 |
| mux2_4 | kompa mux2_4 | 200 | 5 | 359.0 (A1f->Xf) | 53.3 | 57.85 | 65.95 |
| mux2_4 | kompa mux2_4 | 200 | 20 | 390.8 (A1f->Xf) | 78.9 | 58.77 | 91.17 |
| mux2_4 | kompa mux2_4 | 200 | 50 | 432.5 (A1f->Xf) | 139.1 | 60.06 | 141.06 |
| mux2_4 | hd mux2_4 | 50 | 5 | 242.7 (Sr->Xf) | 42.5 | 27.22 | 35.32 |
| mux2_4 | hd mux2_4 | 50 | 20 | 276.7 (Sr->Xf) | 70.3 | 27.94 | 60.34 |
| mux2_4 | hd mux2_4 | 50 | 50 | 318.7 (Sr->Xf) | 144.6 | 28.92 | 109.92 |
| mux2_4 | hd mux2_4 | 200 | 5 | 263.4 (Sf->Xf) | 42.6 | 26.49 | 34.59 |
| mux2_4 | hd mux2_4 | 200 | 20 | 297.3 (Sf->Xf) | 70.5 | 27.15 | 59.55 |
| mux2_4 | hd mux2_4 | 200 | 50 | 339.3 (Sf->Xf) | 144.7 | 28.06 | 109.06 |
| mux2_4 | hd-x mux2_4 | 50 | 5 | 303.3 (Sr->Xf) | 54.8 | 37.50 | 45.60 |
| mux2_4 | hd-x mux2_4 | 50 | 20 | 339.4 (Sr->Xf) | 79.8 | 38.09 | 70.49 |
| mux2_4 | hd-x mux2_4 | 50 | 50 | 385.5 (Sr->Xf) | 153.2 | 39.05 | 120.05 |
| mux2_4 | hd-x mux2_4 | 200 | 5 | 328.8 (Sr->Xf) | 54.9 | 36.62 | 44.72 |
| mux2_4 | hd-x mux2_4 | 200 | 20 | 364.9 (Sr->Xf) | 80.0 | 37.19 | 69.59 |
| mux2_4 | hd-x mux2_4 | 200 | 50 | 411.0 (Sr->Xf) | 153.3 | 38.09 | 119.09 |
| mux2i_1 | kompa mux2i_1 | 50 | 5 | 193.8 (Sr->Yr) | 160.8 | 23.84 | 31.94 |
| mux2i_1 | kompa mux2i_1 | 50 | 20 | 351.6 (Sr->Yr) | 370.6 | 23.97 | 56.37 |
| mux2i_1 | kompa mux2i_1 | 50 | 50 | 664.8 (Sr->Yr) | 788.3 | 23.91 | 104.91 |
| mux2i_1 | kompa mux2i_1 | 200 | 5 | 222.5 (A1f->Yr) | 160.8 | 22.26 | 30.36 |
| mux2i_1 | kompa mux2i_1 | 200 | 20 | 383.1 (A1f->Yr) | 370.6 | 22.64 | 55.04 |
| mux2i_1 | kompa mux2i_1 | 200 | 50 | 698.8 (A1f->Yr) | 788.3 | 22.75 | 103.75 |
| mux2i_1 | hd mux2i_1 | 50 | 5 | 160.6 (Sr->Yr) | 154.3 | 8.91 | 17.01 |
| mux2i_1 | hd mux2i_1 | 50 | 20 | 388.2 (Sr->Yr) | 466.1 | 9.03 | 41.43 |
| mux2i_1 | hd mux2i_1 | 50 | 50 | 841.9 (Sr->Yr) | 1089.0 | 8.17 | 89.17 |
| mux2i_1 | hd mux2i_1 | 200 | 5 | 181.1 (Sf->Yr) | 154.4 | 8.15 | 16.25 |
| mux2i_1 | hd mux2i_1 | 200 | 20 | 409.6 (Sf->Yr) | 466.0 | 8.45 | 40.85 |
| mux2i_1 | hd mux2i_1 | 200 | 50 | 864.0 (Sf->Yr) | 1088.9 | 7.62 | 88.62 |
| mux2i_1 | hd-x mux2i_1 | 50 | 5 | 194.4 (Sr->Yr) | 186.0 | 13.60 | 21.70 |
| mux2i_1 | hd-x mux2i_1 | 50 | 20 | 422.5 (Sr->Yr) | 499.4 | 13.70 | 46.10 |
| mux2i_1 | hd-x mux2i_1 | 50 | 50 | 876.6 (Sr->Yr) | 1122.1 | 12.69 | 93.69 |
| mux2i_1 | hd-x mux2i_1 | 200 | 5 | 219.7 (Sr->Yr) | 185.8 | 12.65 | 20.75 |
| mux2i_1 | hd-x mux2i_1 | 200 | 20 | 448.4 (Sr->Yr) | 499.4 | 12.94 | 45.34 |
| mux2i_1 | hd-x mux2i_1 | 200 | 50 | 902.8 (Sr->Yr) | 1122.1 | 11.95 | 92.95 |
| mux4_1 | kompa mux4_1 | 50 | 5 | 386.9 (S0f->Xr) | 157.8 | 63.40 | 71.50 |
| mux4_1 | kompa mux4_1 | 50 | 20 | 547.1 (S0f->Xr) | 366.1 | 63.82 | 96.22 |
| mux4_1 | kompa mux4_1 | 50 | 50 | 861.1 (S0f->Xr) | 783.2 | 63.92 | 144.92 |
| mux4_1 | kompa mux4_1 | 200 | 5 | 429.7 (S0f->Xr) | 157.8 | 60.69 | 68.79 |
| mux4_1 | kompa mux4_1 | 200 | 20 | 589.9 (S0f->Xr) | 366.1 | 61.15 | 93.55 |
| mux4_1 | kompa mux4_1 | 200 | 50 | 903.9 (S0f->Xr) | 783.2 | 61.29 | 142.29 |
| mux4_1 | hd mux4_1 | 50 | 5 | 323.0 (A3f->Xf) | 71.6 | 14.15 | 22.25 |
| mux4_1 | hd mux4_1 | 50 | 20 | 406.7 (A3f->Xf) | 219.6 | 14.48 | 46.88 |
| mux4_1 | hd mux4_1 | 50 | 50 | 550.4 (S0f->Xr) | 533.3 | 14.64 | 95.64 |
| mux4_1 | hd mux4_1 | 200 | 5 | 356.5 (A3f->Xf) | 71.6 | 13.56 | 21.66 |
| mux4_1 | hd mux4_1 | 200 | 20 | 440.2 (A3f->Xf) | 219.6 | 13.88 | 46.28 |
| mux4_1 | hd mux4_1 | 200 | 50 | 593.2 (S0f->Xr) | 533.3 | 14.05 | 95.05 |
| mux4_1 | hd-x mux4_1 | 50 | 5 | 601.2 (S0r->Xf) | 123.3 | 29.82 | 37.92 |
| mux4_1 | hd-x mux4_1 | 50 | 20 | 712.0 (S0r->Xf) | 236.4 | 30.08 | 62.48 |
| mux4_1 | hd-x mux4_1 | 50 | 50 | 853.3 (S0r->Xf) | 545.7 | 30.29 | 111.29 |
| mux4_1 | hd-x mux4_1 | 200 | 5 | 626.2 (S0r->Xf) | 123.4 | 28.94 | 37.04 |
| mux4_1 | hd-x mux4_1 | 200 | 20 | 737.0 (S0r->Xf) | 236.4 | 29.20 | 61.60 |
| mux4_1 | hd-x mux4_1 | 200 | 50 | 878.3 (S0r->Xf) | 545.7 | 29.42 | 110.42 |
| maj3_1 | kompa maj3_1 | 50 | 5 | 221.3 (Bf->Xf) | 56.9 | 26.61 | 34.71 |
| maj3_1 | kompa maj3_1 | 50 | 20 | 274.8 (Bf->Xf) | 154.0 | 27.31 | 59.71 |
| maj3_1 | kompa maj3_1 | 50 | 50 | 369.4 (Ar->Xr) | 355.7 | 27.63 | 108.63 |
| maj3_1 | kompa maj3_1 | 200 | 5 | 258.1 (Bf->Xf) | 57.2 | 25.29 | 33.39 |
| maj3_1 | kompa maj3_1 | 200 | 20 | 311.6 (Bf->Xf) | 153.9 | 25.93 | 58.33 |
| maj3_1 | kompa maj3_1 | 200 | 50 | 400.4 (Ar->Xr) | 355.7 | 26.30 | 107.30 |
| maj3_1 | hd maj3_1 | 50 | 5 | 276.0 (Cf->Xf) | 65.5 | 9.53 | 17.63 |
| maj3_1 | hd maj3_1 | 50 | 20 | 347.6 (Cf->Xf) | 218.3 | 9.91 | 42.31 |
| maj3_1 | hd maj3_1 | 50 | 50 | 456.6 (Cr->Xr) | 532.7 | 10.05 | 91.05 |
| maj3_1 | hd maj3_1 | 200 | 5 | 304.6 (Cf->Xf) | 66.3 | 8.99 | 17.09 |
| maj3_1 | hd maj3_1 | 200 | 20 | 376.1 (Cf->Xf) | 218.3 | 9.35 | 41.75 |
| maj3_1 | hd maj3_1 | 200 | 50 | 487.7 (Cr->Xr) | 532.6 | 9.52 | 90.52 |
| maj3_1 | hd-x maj3_1 | 50 | 5 | 388.0 (Cf->Xf) | 84.0 | 15.13 | 23.23 |
| maj3_1 | hd-x maj3_1 | 50 | 20 | 472.5 (Cf->Xf) | 230.4 | 15.50 | 47.90 |
| maj3_1 | hd-x maj3_1 | 50 | 50 | 590.5 (Cf->Xf) | 543.3 | 15.70 | 96.70 |
| maj3_1 | hd-x maj3_1 | 200 | 5 | 414.6 (Cf->Xf) | 84.0 | 14.56 | 22.66 |
| maj3_1 | hd-x maj3_1 | 200 | 20 | 499.0 (Cf->Xf) | 230.4 | 14.92 | 47.32 |
| maj3_1 | hd-x maj3_1 | 200 | 50 | 616.9 (Cf->Xf) | 543.3 | 15.13 | 96.13 |
| ha_1 | kompa ha_1 | 50 | 5 | 226.7 (Af->SUMf) | 152.0 | 15.99 | 24.09 |
| ha_1 | kompa ha_1 | 50 | 20 | 398.3 (Br->SUMr) | 419.6 | 16.23 | 48.63 |
| ha_1 | kompa ha_1 | 50 | 50 | 794.5 (Ar->SUMr) | 953.1 | 15.75 | 96.75 |
| ha_1 | kompa ha_1 | 200 | 5 | 263.7 (Af->SUMf) | 152.0 | 15.04 | 23.14 |
| ha_1 | kompa ha_1 | 200 | 20 | 429.3 (Br->SUMr) | 419.6 | 15.37 | 47.77 |
| ha_1 | kompa ha_1 | 200 | 50 | 828.7 (Ar->SUMr) | 953.1 | 14.92 | 95.92 |
| ha_1 | hd ha_1 | 50 | 5 | 221.9 (Af->SUMf) | 63.5 | 7.44 | 15.54 |
| ha_1 | hd ha_1 | 50 | 20 | 324.5 (Af->SUMr) | 219.0 | 7.79 | 40.19 |
| ha_1 | hd ha_1 | 50 | 50 | 545.6 (Af->SUMr) | 532.5 | 7.90 | 88.90 |
| ha_1 | hd ha_1 | 200 | 5 | 255.5 (Af->SUMr) | 63.8 | 7.21 | 15.31 |
| ha_1 | hd ha_1 | 200 | 20 | 366.1 (Af->SUMr) | 219.0 | 7.56 | 39.96 |
| ha_1 | hd ha_1 | 200 | 50 | 587.1 (Af->SUMr) | 532.5 | 7.69 | 88.69 |
| ha_1 | hd-x ha_1 | 50 | 5 | 296.0 (Af->SUMr) | 75.8 | 11.57 | 19.67 |
| ha_1 | hd-x ha_1 | 50 | 20 | 405.5 (Af->SUMr) | 229.9 | 11.94 | 44.34 |
| ha_1 | hd-x ha_1 | 50 | 50 | 626.4 (Af->SUMr) | 542.3 | 12.10 | 93.10 |
| ha_1 | hd-x ha_1 | 200 | 5 | 335.8 (Af->SUMr) | 75.9 | 11.28 | 19.38 |
| ha_1 | hd-x ha_1 | 200 | 20 | 445.4 (Af->SUMr) | 230.0 | 11.65 | 44.05 |
| ha_1 | hd-x ha_1 | 200 | 50 | 666.2 (Af->SUMr) | 542.3 | 11.82 | 92.82 |
| fa_1 | kompa fa_1 | 50 | 5 | 437.4 (Bf->SUMr) | 62.2 | 30.90 | 39.00 |
| fa_1 | kompa fa_1 | 50 | 20 | 504.4 (Bf->SUMr) | 160.1 | 31.58 | 63.98 |
| fa_1 | kompa fa_1 | 50 | 50 | 636.1 (Bf->SUMr) | 362.3 | 32.01 | 113.01 |
| fa_1 | kompa fa_1 | 200 | 5 | 473.2 (Bf->SUMr) | 62.4 | 29.95 | 38.05 |
| fa_1 | kompa fa_1 | 200 | 20 | 540.2 (Bf->SUMr) | 160.1 | 30.60 | 63.00 |
| fa_1 | kompa fa_1 | 200 | 50 | 672.0 (Bf->SUMr) | 362.2 | 31.04 | 112.04 |
| fa_1 | hd fa_1 | 50 | 5 | 369.4 (Bf->SUMr) | 68.3 | 8.56 | 16.66 |
| fa_1 | hd fa_1 | 50 | 20 | 478.0 (Bf->SUMr) | 219.8 | 8.92 | 41.32 |
| fa_1 | hd fa_1 | 50 | 50 | 698.7 (Bf->SUMr) | 534.4 | 9.08 | 90.08 |
| fa_1 | hd fa_1 | 200 | 5 | 397.6 (Bf->SUMr) | 68.4 | 8.28 | 16.38 |
| fa_1 | hd fa_1 | 200 | 20 | 506.2 (Bf->SUMr) | 219.8 | 8.63 | 41.03 |
| fa_1 | hd fa_1 | 200 | 50 | 726.9 (Bf->SUMr) | 534.4 | 8.81 | 89.81 |
| fa_1 | hd-x fa_1 | 50 | 5 | 600.9 (Af->SUMr) | 96.9 | 14.29 | 22.39 |
| fa_1 | hd-x fa_1 | 50 | 20 | 706.9 (Af->SUMr) | 232.1 | 14.66 | 47.06 |
| fa_1 | hd-x fa_1 | 50 | 50 | 926.6 (Af->SUMr) | 544.8 | 14.89 | 95.89 |
| fa_1 | hd-x fa_1 | 200 | 5 | 624.0 (Af->SUMr) | 97.0 | 13.93 | 22.03 |
| fa_1 | hd-x fa_1 | 200 | 20 | 730.0 (Af->SUMr) | 232.1 | 14.29 | 46.69 |
| fa_1 | hd-x fa_1 | 200 | 50 | 949.7 (Af->SUMr) | 544.8 | 14.53 | 95.53 |
| einvp_1 | kompa einvp_1 | 50 | 5 | 132.3 (Af->Zr) | 137.7 | 26.30 | 34.40 |
| einvp_1 | kompa einvp_1 | 50 | 20 | 352.2 (Af->Zr) | 424.6 | 32.83 | 65.23 |
| einvp_1 | kompa einvp_1 | 50 | 50 | 783.1 (Af->Zr) | 997.9 | 44.13 | 125.13 |
| einvp_1 | kompa einvp_1 | 200 | 5 | 167.2 (Af->Zr) | 137.6 | 23.54 | 31.64 |
| einvp_1 | kompa einvp_1 | 200 | 20 | 387.6 (Af->Zr) | 424.6 | 30.42 | 62.82 |
| einvp_1 | kompa einvp_1 | 200 | 50 | 820.9 (Af->Zr) | 997.9 | 41.95 | 122.95 |
| einvp_1 | hd einvp_1 | 50 | 5 | 109.9 (Af->Zr) | 121.1 | 11.44 | 19.54 |
| einvp_1 | hd einvp_1 | 50 | 20 | 340.2 (Af->Zr) | 432.7 | 17.88 | 50.28 |
| einvp_1 | hd einvp_1 | 50 | 50 | 794.9 (Af->Zr) | 1055.6 | 28.78 | 109.78 |
| einvp_1 | hd einvp_1 | 200 | 5 | 144.4 (Af->Zr) | 121.5 | 10.36 | 18.46 |
| einvp_1 | hd einvp_1 | 200 | 20 | 375.3 (Af->Zr) | 432.7 | 17.06 | 49.46 |
| einvp_1 | hd einvp_1 | 200 | 50 | 831.4 (Af->Zr) | 1055.6 | 28.10 | 109.10 |
| einvp_1 | hd-x einvp_1 | 50 | 5 | 129.6 (Af->Zr) | 143.4 | 20.01 | 28.11 |
| einvp_1 | hd-x einvp_1 | 50 | 20 | 360.1 (Af->Zr) | 455.0 | 26.53 | 58.93 |
| einvp_1 | hd-x einvp_1 | 50 | 50 | 814.9 (Af->Zr) | 1077.9 | 37.40 | 118.40 |
| einvp_1 | hd-x einvp_1 | 200 | 5 | 163.2 (Af->Zr) | 143.1 | 18.33 | 26.43 |
| einvp_1 | hd-x einvp_1 | 200 | 20 | 394.6 (Af->Zr) | 455.0 | 25.15 | 57.55 |
| einvp_1 | hd-x einvp_1 | 200 | 50 | 851.2 (Af->Zr) | 1077.9 | 36.20 | 117.20 |
| ebufn_1 | kompa ebufn_1 | 50 | 5 | 170.3 (Ar->Zr) | 140.7 | 25.20 | 33.30 |
| ebufn_1 | kompa ebufn_1 | 50 | 20 | 389.8 (Ar->Zr) | 427.7 | 25.50 | 57.90 |
| ebufn_1 | kompa ebufn_1 | 50 | 50 | 820.0 (Ar->Zr) | 1001.1 | 24.38 | 105.38 |
| ebufn_1 | kompa ebufn_1 | 200 | 5 | 199.8 (TE_Bf->Zr) | 140.7 | 23.27 | 31.37 |
| ebufn_1 | kompa ebufn_1 | 200 | 20 | 418.0 (TE_Bf->Zr) | 427.7 | 23.72 | 56.12 |
| ebufn_1 | kompa ebufn_1 | 200 | 50 | 848.9 (Ar->Zr) | 1001.1 | 22.58 | 103.58 |
| ebufn_1 | hd ebufn_1 | 50 | 5 | 132.2 (Ar->Zr) | 121.8 | 10.29 | 18.39 |
| ebufn_1 | hd ebufn_1 | 50 | 20 | 361.6 (Ar->Zr) | 433.5 | 10.43 | 42.83 |
| ebufn_1 | hd ebufn_1 | 50 | 50 | 815.8 (Ar->Zr) | 1056.5 | 8.88 | 89.88 |
| ebufn_1 | hd ebufn_1 | 200 | 5 | 166.0 (TE_Bf->Zr) | 121.8 | 9.53 | 17.63 |
| ebufn_1 | hd ebufn_1 | 200 | 20 | 394.9 (TE_Bf->Zr) | 433.5 | 9.80 | 42.20 |
| ebufn_1 | hd ebufn_1 | 200 | 50 | 849.1 (TE_Bf->Zr) | 1056.5 | 8.19 | 89.19 |
| ebufn_1 | hd-x ebufn_1 | 50 | 5 | 170.0 (Ar->Zr) | 151.2 | 18.63 | 26.73 |
| ebufn_1 | hd-x ebufn_1 | 50 | 20 | 400.0 (Ar->Zr) | 463.0 | 18.86 | 51.26 |
| ebufn_1 | hd-x ebufn_1 | 50 | 50 | 854.5 (Ar->Zr) | 1086.0 | 17.06 | 98.06 |
| ebufn_1 | hd-x ebufn_1 | 200 | 5 | 198.1 (Ar->Zr) | 151.2 | 17.52 | 25.62 |
| ebufn_1 | hd-x ebufn_1 | 200 | 20 | 429.2 (Ar->Zr) | 463.0 | 17.85 | 50.25 |
| ebufn_1 | hd-x ebufn_1 | 200 | 50 | 884.5 (Ar->Zr) | 1086.0 | 15.96 | 96.96 |
| nand2_4 | kompa nand2_4 | 50 | 5 | 59.9 (Af->Yr) | 46.4 | 21.52 | 29.62 |
| nand2_4 | kompa nand2_4 | 50 | 20 | 94.7 (Af->Yr) | 93.3 | 22.15 | 54.55 |
| nand2_4 | kompa nand2_4 | 50 | 50 | 162.6 (Af->Yr) | 187.2 | 22.46 | 103.46 |
| nand2_4 | kompa nand2_4 | 200 | 5 | 104.0 (Af->Yr) | 51.5 | 18.91 | 27.01 |
| nand2_4 | kompa nand2_4 | 200 | 20 | 138.8 (Af->Yr) | 93.8 | 20.04 | 52.44 |
| nand2_4 | kompa nand2_4 | 200 | 50 | 207.1 (Af->Yr) | 187.2 | 20.99 | 101.99 |
| nand2_4 | hd nand2_4 | 50 | 5 | 42.5 (Bf->Yr) | 28.8 | 13.00 | 21.10 |
| nand2_4 | hd nand2_4 | 50 | 20 | 71.2 (Bf->Yr) | 68.1 | 14.08 | 46.48 |
| nand2_4 | hd nand2_4 | 50 | 50 | 127.1 (Bf->Yr) | 146.9 | 14.61 | 95.61 |
| nand2_4 | hd nand2_4 | 200 | 5 | 81.7 (Bf->Yr) | 41.4 | 10.97 | 19.07 |
| nand2_4 | hd nand2_4 | 200 | 20 | 112.7 (Bf->Yr) | 72.3 | 12.11 | 44.51 |
| nand2_4 | hd nand2_4 | 200 | 50 | 168.6 (Bf->Yr) | 146.9 | 13.12 | 94.12 |
| nand2_4 | hd-x nand2_4 | 50 | 5 | 51.0 (Bf->Yr) | 37.6 | 20.34 | 28.44 |
| nand2_4 | hd-x nand2_4 | 50 | 20 | 79.8 (Bf->Yr) | 77.0 | 21.23 | 53.63 |
| nand2_4 | hd-x nand2_4 | 50 | 50 | 135.9 (Bf->Yr) | 155.8 | 21.71 | 102.71 |
| nand2_4 | hd-x nand2_4 | 200 | 5 | 91.7 (Bf->Yr) | 46.8 | 17.84 | 25.94 |
| nand2_4 | hd-x nand2_4 | 200 | 20 | 121.0 (Bf->Yr) | 79.7 | 18.97 | 51.37 |
| nand2_4 | hd-x nand2_4 | 200 | 50 | 177.2 (Bf->Yr) | 155.8 | 20.01 | 101.01 |

## Leakage per input state (pW) and input pin capacitance (fF)

| cell | side | leakage per state (inputs in pin order) | average | pin cap |
|---|---|---|---|---|
| xor2_1 | kompa xor2_1 | 00:1.95 01:2.84 10:0.11 11:2.96 | 1.96 | A:3.53 B:3.68 |
| xor2_1 | hd xor2_1 | 00:3.18 01:3.17 10:0.63 11:3.01 | 2.50 | A:3.81 B:3.31 |
| xor2_1 | hd-x xor2_1 | 00:3.13 01:3.08 10:0.55 11:2.93 | 2.42 | A:4.37 B:4.26 |
| xor2_2 | kompa xor2_2 | 00:3.89 01:6.68 10:0.69 11:6.53 | 4.45 | A:7.38 B:6.99 |
| xor2_2 | hd xor2_2 | 00:6.35 01:6.34 10:1.26 11:6.03 | 4.99 | A:7.62 B:6.62 |
| xor2_2 | hd-x xor2_2 | 00:6.25 01:6.17 10:1.09 11:5.86 | 4.84 | A:9.26 B:8.18 |
| xnor2_1 | kompa xnor2_1 | 00:0.10 01:2.32 10:4.29 11:5.66 | 3.09 | A:4.20 B:4.44 |
| xnor2_1 | hd xnor2_1 | 00:0.45 01:5.67 10:3.13 11:5.68 | 3.73 | A:3.80 B:3.34 |
| xnor2_1 | hd-x xnor2_1 | 00:0.34 01:5.59 10:3.05 11:5.63 | 3.65 | A:4.48 B:4.51 |
| xnor2_2 | kompa xnor2_2 | 00:0.19 01:6.26 10:11.65 11:11.31 | 7.35 | A:8.74 B:8.46 |
| xnor2_2 | hd xnor2_2 | 00:0.90 01:11.34 10:6.26 11:11.36 | 7.47 | A:7.61 B:6.68 |
| xnor2_2 | hd-x xnor2_2 | 00:0.68 01:11.17 10:6.10 11:11.26 | 7.30 | A:8.82 B:8.43 |
| xor3_1 | kompa xor3_1 | 000:7.83 001:5.93 010:5.93 011:8.57 100:5.56 101:8.20 110:8.20 111:6.30 | 7.06 | A:4.10 B:9.24 C:6.62 |
| xor3_1 | hd xor3_1 | 000:14.70 001:14.72 010:14.53 011:19.56 100:12.20 101:17.23 110:17.03 111:17.06 | 15.88 | A:2.04 B:4.46 C:2.61 |
| xor3_1 | hd-x xor3_1 | 000:14.41 001:14.43 010:14.24 011:19.27 100:11.91 101:16.94 110:16.74 111:16.76 | 15.59 | A:2.57 B:5.95 C:3.54 |
| xnor3_1 | kompa xnor3_1 | 000:5.56 001:8.46 010:8.46 011:6.30 100:8.09 101:5.93 110:5.93 111:8.83 | 7.19 | A:4.13 B:9.94 C:5.77 |
| xnor3_1 | hd xnor3_1 | 000:12.20 001:17.23 010:17.03 011:17.06 100:14.70 101:14.72 110:14.53 111:19.56 | 15.88 | A:2.04 B:4.46 C:2.61 |
| xnor3_1 | hd-x xnor3_1 | 000:11.90 001:16.93 010:16.74 011:16.76 100:14.41 101:14.43 110:14.24 111:19.27 | 15.59 | A:2.57 B:5.95 C:3.52 |
| par4_1 | kompa par4_1 | 0000:3.16 0001:2.53 0010:4.50 0011:8.71 0100:5.26 0101:6.59 0110:8.56 0111:10.82 1000:7.23 1001:8.56 1010:10.53 1011:12.79 1100:8.71 1101:8.09 1110:10.06 1111:14.27 | 8.15 | A:4.28 B:4.45 C:4.30 D:4.47 |
| par4_1 | hd 3x xor2_1 | 0000:9.53 0001:9.52 0010:6.98 0011:9.37 0100:6.98 0101:9.35 0110:6.81 0111:6.81 1000:4.44 1001:6.81 1010:4.27 1011:4.27 1100:9.37 1101:9.35 1110:6.81 1111:9.20 | 7.49 | A:3.81 B:3.32 C:3.82 D:3.32 |
| par4_1 | hd-x 3x xor2_1 | 0000:9.38 0001:9.30 0010:6.76 0011:9.18 0100:6.76 0101:9.10 0110:6.56 0111:6.57 1000:4.22 1001:6.56 1010:4.03 1011:4.03 1100:9.18 1101:9.10 1110:6.57 1111:8.99 | 7.27 | A:4.37 B:4.26 C:4.37 D:4.26 |
| inv_1 | kompa inv_1 | 0:0.16 1:2.71 | 1.44 | A:2.84 |
| inv_1 | hd inv_1 | 0:0.22 1:2.73 | 1.48 | A:2.06 |
| inv_1 | hd-x inv_1 | 0:0.21 1:2.71 | 1.46 | A:2.42 |
| inv_4 | kompa inv_4 | 0:0.04 1:4.67 | 2.36 | A:8.23 |
| inv_4 | hd inv_4 | 0:0.90 1:10.91 | 5.91 | A:8.22 |
| inv_4 | hd-x inv_4 | 0:0.83 1:10.84 | 5.83 | A:9.60 |
| buf_2 | kompa buf_2 | 0:5.42 1:5.42 | 5.42 | A:4.27 |
| buf_2 | hd buf_2 | 0:5.53 1:3.05 | 4.29 | A:1.33 |
| buf_2 | hd-x buf_2 | 0:5.48 1:3.00 | 4.24 | A:1.92 |
| buf_8 | kompa buf_8 | 0:6.52 1:4.49 | 5.50 | A:11.00 |
| buf_8 | hd buf_8 | 0:22.50 1:9.98 | 16.24 | A:6.17 |
| buf_8 | hd-x buf_8 | 0:22.30 1:9.79 | 16.05 | A:7.34 |
| inv_2 | kompa inv_2 | 0:0.03 1:2.38 | 1.20 | A:4.03 |
| inv_2 | hd inv_2 | 0:0.45 1:5.46 | 2.95 | A:4.11 |
| inv_2 | hd-x inv_2 | 0:0.41 1:5.42 | 2.92 | A:4.70 |
| inv_8 | kompa inv_8 | 0:0.27 1:6.47 | 3.37 | A:15.94 |
| inv_8 | hd inv_8 | 0:1.80 1:21.82 | 11.81 | A:16.45 |
| inv_8 | hd-x inv_8 | 0:1.66 1:21.68 | 11.67 | A:19.14 |
| inv_16 | kompa inv_16 | 0:0.24 1:18.69 | 9.46 | A:33.96 |
| inv_16 | hd inv_16 | 0:3.60 1:43.65 | 23.62 | A:32.79 |
| inv_16 | hd-x inv_16 | 0:3.32 1:43.36 | 23.34 | A:37.87 |
| buf_1 | kompa buf_1 | 0:1.14 1:2.91 | 2.03 | A:1.89 |
| buf_1 | hd buf_1 | 0:2.79 1:2.79 | 2.79 | A:1.64 |
| buf_1 | hd-x buf_1 | 0:2.76 1:2.76 | 2.76 | A:2.23 |
| buf_4 | kompa buf_4 | 0:4.39 1:2.30 | 3.34 | A:5.42 |
| buf_4 | hd buf_4 | 0:11.14 1:3.63 | 7.38 | A:2.06 |
| buf_4 | hd-x buf_4 | 0:11.05 1:3.54 | 7.29 | A:2.58 |
| buf_16 | kompa buf_16 | 0:18.78 1:7.25 | 13.01 | A:13.08 |
| buf_16 | hd buf_16 | 0:45.00 1:19.97 | 32.48 | A:12.33 |
| buf_16 | hd-x buf_16 | 0:44.61 1:19.58 | 32.10 | A:14.39 |
| clkbuf_1 | kompa clkbuf_1 | 0:1.14 1:3.04 | 2.09 | A:1.89 |
| clkbuf_1 | hd clkbuf_1 | 0:2.79 1:2.79 | 2.79 | A:1.64 |
| clkbuf_1 | hd-x clkbuf_1 | 0:2.76 1:2.76 | 2.76 | A:2.23 |
| clkbuf_4 | kompa clkbuf_4 | 0:3.19 1:1.68 | 2.43 | A:4.67 |
| clkbuf_4 | hd clkbuf_4 | 0:10.99 1:3.03 | 7.01 | A:1.71 |
| clkbuf_4 | hd-x clkbuf_4 | 0:10.90 1:2.94 | 6.92 | A:2.31 |
| clkbuf_16 | kompa clkbuf_16 | 0:9.76 1:4.39 | 7.07 | A:11.31 |
| clkbuf_16 | hd clkbuf_16 | 0:43.95 1:12.12 | 28.04 | A:6.83 |
| clkbuf_16 | hd-x clkbuf_16 | 0:43.60 1:11.77 | 27.68 | A:8.17 |
| clkinv_1 | kompa clkinv_1 | 0:0.16 1:1.08 | 0.62 | A:3.56 |
| clkinv_1 | hd clkinv_1 | 0:0.08 1:5.34 | 2.71 | A:2.45 |
| clkinv_1 | hd-x clkinv_1 | 0:0.06 1:5.30 | 2.68 | A:3.21 |
| clkinv_4 | kompa clkinv_4 | 0:0.08 1:4.22 | 2.15 | A:8.70 |
| clkinv_4 | hd clkinv_4 | 0:0.30 1:16.37 | 8.33 | A:8.99 |
| clkinv_4 | hd-x clkinv_4 | 0:0.23 1:16.26 | 8.25 | A:11.07 |
| conb_1 | kompa conb_1 | :-0.00 | -0.00 |  |
| conb_1 | hd conb_1 | :-0.00 | 0.00 |  |
| conb_1 | hd-x conb_1 | :-0.00 | 0.00 |  |
| nand2_1 | kompa nand2_1 | 00:0.01 01:0.02 10:0.02 11:1.76 | 0.45 | A:3.59 B:3.37 |
| nand2_1 | hd nand2_1 | 00:0.06 01:0.22 10:0.22 11:5.46 | 1.49 | A:1.75 B:1.92 |
| nand2_1 | hd-x nand2_1 | 00:0.02 01:0.21 10:0.17 11:5.42 | 1.45 | A:2.14 B:2.30 |
| nand2_2 | kompa nand2_2 | 00:0.02 01:0.05 10:0.04 11:3.52 | 0.91 | A:7.08 B:6.89 |
| nand2_2 | hd nand2_2 | 00:0.12 01:0.45 10:0.43 11:10.91 | 2.98 | A:3.50 B:3.83 |
| nand2_2 | hd-x nand2_2 | 00:0.04 01:0.41 10:0.33 11:10.84 | 2.91 | A:4.13 B:4.44 |
| nand3_1 | kompa nand3_1 | 000:0.01 001:0.02 010:0.01 011:0.05 100:0.01 101:0.04 110:0.04 111:2.64 | 0.35 | A:3.77 B:3.59 C:3.27 |
| nand3_1 | hd nand3_1 | 000:0.06 001:0.06 010:0.08 011:0.23 100:0.10 101:0.22 110:0.25 111:8.18 | 1.15 | A:1.61 B:1.68 C:1.86 |
| nand3_1 | hd-x nand3_1 | 000:0.01 001:0.02 010:0.02 011:0.21 100:0.03 101:0.17 110:0.17 111:8.13 | 1.09 | A:1.99 B:2.14 C:2.26 |
| nand4_1 | kompa nand4_1 | 0000:0.01 0001:0.02 0010:0.01 0011:0.02 0100:0.01 0101:0.02 0110:0.01 0111:0.05 1000:0.01 1001:0.02 1010:0.01 1011:0.05 1100:0.01 1101:0.04 1110:0.04 1111:3.52 | 0.24 | A:3.72 B:3.60 C:3.34 D:3.12 |
| nand4_1 | hd nand4_1 | 0000:0.06 0001:0.06 0010:0.06 0011:0.06 0100:0.08 0101:0.08 0110:0.10 0111:0.23 1000:0.10 1001:0.10 1010:0.12 1011:0.22 1100:0.14 1101:0.25 1110:0.29 1111:10.91 | 0.80 | A:1.54 B:1.56 C:1.69 D:1.83 |
| nand4_1 | hd-x nand4_1 | 0000:0.01 0001:0.01 0010:0.01 0011:0.02 0100:0.01 0101:0.02 0110:0.02 0111:0.21 1000:0.02 1001:0.03 1010:0.03 1011:0.17 1100:0.03 1101:0.17 1110:0.17 1111:10.84 | 0.74 | A:1.96 B:2.10 C:2.20 D:2.18 |
| nor2_1 | kompa nor2_1 | 00:0.08 01:1.23 10:0.05 11:1.23 | 0.65 | A:3.77 B:3.38 |
| nor2_1 | hd nor2_1 | 00:0.45 01:2.73 10:0.18 11:2.73 | 1.52 | A:1.92 B:1.67 |
| nor2_1 | hd-x nor2_1 | 00:0.41 01:2.71 10:0.13 11:2.70 | 1.49 | A:2.32 B:2.07 |
| nor2_2 | kompa nor2_2 | 00:0.17 01:2.46 10:0.10 11:2.46 | 1.30 | A:7.43 B:7.12 |
| nor2_2 | hd nor2_2 | 00:0.90 01:5.46 10:0.36 11:5.45 | 3.04 | A:3.85 B:3.33 |
| nor2_2 | hd-x nor2_2 | 00:0.83 01:5.42 10:0.27 11:5.41 | 2.98 | A:4.44 B:3.96 |
| nor2_4 | kompa nor2_4 | 00:0.34 01:4.92 10:0.19 11:4.92 | 2.59 | A:15.25 B:14.20 |
| nor2_4 | hd nor2_4 | 00:1.80 01:10.91 10:0.72 11:10.90 | 6.08 | A:7.70 B:6.67 |
| nor2_4 | hd-x nor2_4 | 00:1.66 01:10.84 10:0.53 11:10.81 | 5.96 | A:8.85 B:7.80 |
| nor3_1 | kompa nor3_1 | 000:0.13 001:1.42 010:0.05 011:1.42 100:0.05 101:1.42 110:0.05 111:1.42 | 0.75 | A:3.86 B:3.57 C:3.17 |
| nor3_1 | hd nor3_1 | 000:0.67 001:2.73 010:0.18 011:2.73 100:0.19 101:2.73 110:0.18 111:2.73 | 1.52 | A:1.87 B:1.66 C:1.48 |
| nor3_1 | hd-x nor3_1 | 000:0.62 001:2.71 010:0.13 011:2.70 100:0.11 101:2.70 110:0.13 111:2.70 | 1.48 | A:2.35 B:2.23 C:1.87 |
| nor4_1 | kompa nor4_1 | 0000:0.17 0001:1.42 0010:0.05 0011:1.42 0100:0.05 0101:1.42 0110:0.05 0111:1.42 1000:0.05 1001:1.42 1010:0.05 1011:1.42 1100:0.05 1101:1.42 1110:0.05 1111:1.42 | 0.75 | A:3.81 B:3.57 C:3.18 D:2.97 |
| nor4_1 | hd nor4_1 | 0000:0.90 0001:2.73 0010:0.18 0011:2.73 0100:0.19 0101:2.73 0110:0.18 0111:2.73 1000:0.22 1001:2.73 1010:0.18 1011:2.73 1100:0.19 1101:2.73 1110:0.18 1111:2.73 | 1.50 | A:1.84 B:1.65 C:1.48 D:1.39 |
| nor4_1 | hd-x nor4_1 | 0000:0.83 0001:2.71 0010:0.13 0011:2.70 0100:0.11 0101:2.70 0110:0.13 0111:2.70 1000:0.11 1001:2.70 1010:0.13 1011:2.70 1100:0.11 1101:2.70 1110:0.13 1111:2.70 | 1.46 | A:2.26 B:2.24 C:2.05 D:1.79 |
| and2_1 | kompa and2_1 | 00:0.89 01:0.90 10:0.90 11:1.78 | 1.12 | A:3.77 B:3.35 |
| and2_1 | hd and2_1 | 00:2.77 01:2.80 10:2.83 11:8.37 | 4.19 | A:0.90 B:1.01 |
| and2_1 | hd-x and2_1 | 00:2.72 01:2.77 10:2.76 11:8.32 | 4.14 | A:1.40 B:1.49 |
| and2_2 | kompa and2_2 | 00:1.77 01:1.78 10:1.78 11:1.80 | 1.78 | A:3.78 B:3.35 |
| and2_2 | hd and2_2 | 00:5.50 01:5.53 10:5.56 11:8.60 | 6.30 | A:0.90 B:1.01 |
| and2_2 | hd-x and2_2 | 00:5.43 01:5.48 10:5.47 11:8.53 | 6.23 | A:1.42 B:1.49 |
| and3_1 | kompa and3_1 | 000:0.89 001:0.90 010:0.89 011:0.93 100:0.89 101:0.92 110:0.92 111:2.68 | 1.13 | A:3.89 B:3.61 C:3.26 |
| and3_1 | hd and3_1 | 000:2.77 001:2.77 010:2.78 011:2.80 100:2.81 101:2.83 110:2.87 111:12.44 | 4.01 | A:0.82 B:0.86 C:0.98 |
| and3_1 | hd-x and3_1 | 000:2.72 001:2.72 010:2.72 011:2.77 100:2.73 101:2.76 110:2.77 111:12.37 | 3.94 | A:1.32 B:1.39 C:1.50 |
| and4_1 | kompa and4_1 | 0000:0.89 0001:0.90 0010:0.89 0011:0.90 0100:0.89 0101:0.90 0110:0.89 0111:0.93 1000:0.89 1001:0.90 1010:0.89 1011:0.93 1100:0.89 1101:0.92 1110:0.92 1111:3.56 | 1.07 | A:3.88 B:3.64 C:3.36 D:3.09 |
| and4_1 | hd and4_1 | 0000:2.77 0001:2.77 0010:2.77 0011:2.77 0100:2.78 0101:2.78 0110:2.78 0111:2.80 1000:2.81 1001:2.81 1010:2.82 1011:2.83 1100:2.85 1101:2.87 1110:2.91 1111:16.52 | 3.66 | A:0.77 B:0.79 C:0.87 D:0.96 |
| and4_1 | hd-x and4_1 | 0000:2.72 0001:2.72 0010:2.72 0011:2.72 0100:2.72 0101:2.72 0110:2.72 0111:2.77 1000:2.72 1001:2.73 1010:2.73 1011:2.76 1100:2.73 1101:2.77 1110:2.77 1111:16.43 | 3.59 | A:1.37 B:1.41 C:1.48 D:1.56 |
| or2_1 | kompa or2_1 | 00:1.31 01:1.27 10:0.09 11:1.27 | 0.99 | A:3.94 B:3.36 |
| or2_1 | hd or2_1 | 00:2.88 01:4.30 10:0.43 11:4.30 | 2.98 | A:1.02 B:0.91 |
| or2_1 | hd-x or2_1 | 00:2.83 01:4.26 10:0.36 11:4.26 | 2.93 | A:1.49 B:1.38 |
| or2_2 | kompa or2_2 | 00:2.54 01:1.31 10:0.13 11:1.31 | 1.33 | A:3.93 B:3.36 |
| or2_2 | hd or2_2 | 00:5.61 01:4.52 10:0.65 11:4.52 | 3.83 | A:1.02 B:0.90 |
| or2_2 | hd-x or2_2 | 00:5.54 01:4.47 10:0.57 11:4.47 | 3.76 | A:1.53 B:1.35 |
| or3_1 | kompa or3_1 | 000:1.55 001:1.47 010:0.10 011:1.47 100:0.09 101:1.47 110:0.10 111:1.47 | 0.96 | A:4.01 B:3.65 C:3.20 |
| or3_1 | hd or3_1 | 000:2.95 001:4.30 010:0.43 011:4.30 100:0.44 101:4.30 110:0.43 111:4.30 | 2.68 | A:0.98 B:0.89 C:0.82 |
| or3_1 | hd-x or3_1 | 000:2.89 001:4.26 010:0.36 011:4.26 100:0.34 101:4.26 110:0.36 111:4.26 | 2.62 | A:1.56 B:1.56 C:1.23 |
| or4_1 | kompa or4_1 | 0000:1.59 0001:1.47 0010:0.10 0011:1.47 0100:0.09 0101:1.47 0110:0.10 0111:1.47 1000:0.09 1001:1.47 1010:0.10 1011:1.47 1100:0.09 1101:1.47 1110:0.10 1111:1.47 | 0.87 | A:3.92 B:3.59 C:3.23 D:2.98 |
| or4_1 | hd or4_1 | 0000:3.03 0001:4.30 0010:0.43 0011:4.30 0100:0.44 0101:4.30 0110:0.43 0111:4.30 1000:0.46 1001:4.30 1010:0.43 1011:4.30 1100:0.44 1101:4.30 1110:0.43 1111:4.30 | 2.53 | A:0.96 B:0.88 C:0.81 D:0.77 |
| or4_1 | hd-x or4_1 | 0000:2.94 0001:4.26 0010:0.36 0011:4.26 0100:0.34 0101:4.26 0110:0.36 0111:4.26 1000:0.33 1001:4.26 1010:0.36 1011:4.26 1100:0.34 1101:4.26 1110:0.36 1111:4.26 | 2.47 | A:1.38 B:1.64 C:1.36 D:1.17 |
| a21oi_1 | kompa a21oi_1 | 000:0.04 001:1.23 010:0.06 011:1.23 100:0.06 101:1.23 110:0.08 111:1.23 | 0.65 | A1:3.61 A2:3.80 B1:3.82 |
| a21oi_1 | hd a21oi_1 | 000:0.29 001:2.73 010:0.45 011:2.73 100:0.44 101:2.73 110:0.29 111:2.73 | 1.55 | A1:1.77 A2:1.85 B1:1.86 |
| a21oi_1 | hd-x a21oi_1 | 000:0.23 001:2.71 010:0.41 011:2.71 100:0.37 101:2.71 110:0.23 111:2.71 | 1.51 | A1:2.27 A2:2.21 B1:2.35 |
| a21oi_2 | kompa a21oi_2 | 000:0.08 001:2.46 010:0.12 011:2.46 100:0.13 101:2.46 110:0.16 111:2.46 | 1.29 | A1:7.47 A2:7.37 B1:7.32 |
| a21oi_2 | hd a21oi_2 | 000:0.57 001:5.46 010:0.90 011:5.46 100:0.88 101:5.46 110:0.57 111:5.45 | 3.09 | A1:3.54 A2:3.70 B1:3.72 |
| a21oi_2 | hd-x a21oi_2 | 000:0.46 001:5.42 010:0.83 011:5.42 100:0.74 101:5.42 110:0.45 111:5.41 | 3.02 | A1:4.10 A2:4.64 B1:4.40 |
| a22oi_1 | kompa a22oi_1 | 0000:0.02 0001:0.04 0010:0.04 0011:0.10 0100:0.04 0101:0.06 0110:0.06 0111:1.34 1000:0.04 1001:0.06 1010:0.06 1011:1.34 1100:2.46 1101:2.46 1110:2.46 1111:2.46 | 0.81 | A1:3.48 A2:3.68 B1:3.71 B2:3.95 |
| a22oi_1 | hd a22oi_1 | 0000:0.12 0001:0.29 0010:0.28 0011:5.46 0100:0.29 0101:0.45 0110:0.44 0111:5.46 1000:0.28 1001:0.44 1010:0.43 1011:5.46 1100:0.36 1101:3.10 1110:3.10 1111:5.45 | 1.96 | A1:1.75 A2:1.88 B1:1.63 B2:1.76 |
| a22oi_1 | hd-x a22oi_1 | 0000:0.04 0001:0.23 0010:0.19 0011:5.42 0100:0.23 0101:0.42 0110:0.37 0111:5.42 1000:0.19 1001:0.37 1010:0.33 1011:5.42 1100:0.27 1101:3.01 1110:3.01 1111:5.41 | 1.90 | A1:2.19 A2:2.27 B1:2.05 B2:2.15 |
| a211oi_1 | kompa a211oi_1 | 0000:0.07 0001:1.42 0010:0.05 0011:1.42 0100:0.09 0101:1.42 0110:0.05 0111:1.42 1000:0.09 1001:1.42 1010:0.05 1011:1.42 1100:0.08 1101:1.42 1110:0.05 1111:1.42 | 0.75 | A1:3.91 A2:4.01 B1:3.99 C1:3.47 |
| a211oi_1 | hd a211oi_1 | 0000:0.51 0001:2.73 0010:0.18 0011:2.73 0100:0.68 0101:2.73 0110:0.18 0111:2.73 1000:0.67 1001:2.73 1010:0.18 1011:2.73 1100:0.28 1101:2.73 1110:0.18 1111:2.73 | 1.54 | A1:1.78 A2:1.83 B1:1.82 C1:1.57 |
| a211oi_1 | hd-x a211oi_1 | 0000:0.44 0001:2.71 0010:0.13 0011:2.70 0100:0.62 0101:2.71 0110:0.13 0111:2.70 1000:0.58 1001:2.71 1010:0.13 1011:2.70 1100:0.19 1101:2.71 1110:0.13 1111:2.70 | 1.50 | A1:2.32 A2:2.23 B1:2.41 C1:2.03 |
| a21o_1 | kompa a21o_1 | 000:0.92 001:1.27 010:0.94 011:1.27 100:0.94 101:1.27 110:0.12 111:1.27 | 1.00 | A1:3.61 A2:3.79 B1:3.82 |
| a21o_1 | hd a21o_1 | 000:3.01 001:2.95 010:3.18 011:2.95 100:3.17 101:2.95 110:0.51 111:2.95 | 2.71 | A1:1.77 A2:1.85 B1:1.86 |
| a21o_1 | hd-x a21o_1 | 000:2.94 001:2.92 010:3.13 011:2.92 100:3.08 101:2.92 110:0.44 111:2.91 | 2.66 | A1:2.29 A2:2.21 B1:2.36 |
| a22o_1 | kompa a22o_1 | 0000:0.90 0001:0.92 0010:0.92 0011:0.14 0100:0.92 0101:0.94 0110:0.94 0111:1.38 1000:0.92 1001:0.94 1010:0.95 1011:1.38 1100:2.50 1101:2.50 1110:2.50 1111:2.50 | 1.33 | A1:3.47 A2:3.71 B1:3.71 B2:3.94 |
| a22o_1 | hd a22o_1 | 0000:2.85 0001:3.01 0010:3.01 0011:5.68 0100:3.01 0101:3.18 0110:3.17 0111:5.68 1000:3.01 1001:3.17 1010:3.16 1011:5.68 1100:0.58 1101:3.33 1110:3.32 1111:5.68 | 3.60 | A1:1.75 A2:1.88 B1:1.63 B2:1.76 |
| a22o_1 | hd-x a22o_1 | 0000:2.75 0001:2.94 0010:2.90 0011:5.63 0100:2.94 0101:3.13 0110:3.08 0111:5.63 1000:2.90 1001:3.09 1010:3.04 1011:5.63 1100:0.47 1101:3.22 1110:3.22 1111:5.62 | 3.51 | A1:2.17 A2:2.31 B1:2.05 B2:2.11 |
| o21ai_1 | kompa o21ai_1 | 000:0.01 001:0.06 010:0.03 011:1.28 100:0.03 101:2.46 110:0.03 111:2.46 | 0.80 | A1:3.51 A2:3.80 B1:3.91 |
| o21ai_1 | hd o21ai_1 | 000:0.08 001:0.39 010:0.23 011:5.35 100:0.23 101:2.80 110:0.23 111:5.35 | 1.83 | A1:1.84 A2:1.72 B1:1.59 |
| o21ai_1 | hd-x o21ai_1 | 000:0.03 001:0.32 010:0.21 011:5.31 100:0.21 101:2.74 110:0.21 111:5.31 | 1.79 | A1:2.19 A2:2.30 B1:2.05 |
| o21ai_2 | kompa o21ai_2 | 000:0.02 001:0.11 010:0.06 011:2.56 100:0.06 101:4.92 110:0.06 111:4.92 | 1.59 | A1:7.39 A2:7.34 B1:7.56 |
| o21ai_2 | hd o21ai_2 | 000:0.16 001:0.77 010:0.45 011:10.91 100:0.45 101:5.81 110:0.45 111:10.91 | 3.74 | A1:3.69 A2:3.45 B1:3.80 |
| o21ai_2 | hd-x o21ai_2 | 000:0.07 001:0.64 010:0.41 011:10.84 100:0.41 101:5.68 110:0.41 111:10.83 | 3.66 | A1:4.70 A2:4.04 B1:4.47 |
| o22ai_1 | kompa o22ai_1 | 0000:0.02 0001:0.06 0010:0.06 0011:0.06 0100:0.06 0101:0.10 0110:1.28 0111:1.28 1000:0.06 1001:1.28 1010:2.46 1011:2.46 1100:0.06 1101:1.28 1110:2.46 1111:2.46 | 0.96 | A1:3.41 A2:3.72 B1:3.52 B2:3.85 |
| o22ai_1 | hd o22ai_1 | 0000:0.12 0001:0.43 0010:0.43 0011:0.43 0100:0.45 0101:5.46 0110:2.91 0111:5.45 1000:0.45 1001:2.91 1010:0.36 1011:2.90 1100:0.45 1101:5.45 1110:2.90 1111:5.45 | 2.29 | A1:1.87 A2:1.69 B1:1.80 B2:1.62 |
| o22ai_1 | hd-x o22ai_1 | 0000:0.04 0001:0.33 0010:0.33 0011:0.33 0100:0.41 0101:5.42 0110:2.84 0111:5.41 1000:0.41 1001:2.84 1010:0.26 1011:2.84 1100:0.41 1101:5.41 1110:2.83 1111:5.41 | 2.22 | A1:2.22 A2:2.25 B1:2.33 B2:2.08 |
| o211ai_1 | kompa o211ai_1 | 0000:0.01 0001:0.02 0010:0.02 0011:0.08 0100:0.01 0101:0.04 0110:0.04 0111:2.29 1000:0.01 1001:0.04 1010:0.04 1011:3.37 1100:0.01 1101:0.04 1110:0.04 1111:3.37 | 0.59 | A1:3.94 A2:4.08 B1:4.09 C1:3.74 |
| o211ai_1 | hd o211ai_1 | 0000:0.06 0001:0.12 0010:0.10 0011:0.42 0100:0.06 0101:0.22 0110:0.23 0111:8.18 1000:0.06 1001:0.22 1010:0.23 1011:5.63 1100:0.06 1101:0.22 1110:0.23 1111:8.18 | 1.51 | A1:1.82 A2:1.76 B1:1.82 C1:1.67 |
| o211ai_1 | hd-x o211ai_1 | 0000:0.02 0001:0.04 0010:0.04 0011:0.31 0100:0.02 0101:0.17 0110:0.21 0111:8.13 1000:0.02 1001:0.17 1010:0.21 1011:5.55 1100:0.02 1101:0.17 1110:0.21 1111:8.12 | 1.46 | A1:2.17 A2:2.28 B1:2.27 C1:2.14 |
| o21a_1 | kompa o21a_1 | 000:0.89 001:0.94 010:0.91 011:1.32 100:0.91 101:2.50 110:0.91 111:2.50 | 1.36 | A1:3.51 A2:3.79 B1:3.91 |
| o21a_1 | hd o21a_1 | 000:2.81 001:3.11 010:2.95 011:5.68 100:2.95 101:3.13 110:2.95 111:5.68 | 3.66 | A1:1.84 A2:1.72 B1:1.90 |
| o21a_1 | hd-x o21a_1 | 000:2.75 001:3.03 010:2.92 011:5.63 100:2.92 101:3.05 110:2.92 111:5.62 | 3.60 | A1:2.23 A2:2.27 B1:2.35 |
| o22a_1 | kompa o22a_1 | 0000:0.90 0001:0.94 0010:0.94 0011:0.94 0100:0.94 0101:0.14 0110:1.32 0111:1.32 1000:0.94 1001:1.32 1010:2.50 1011:2.50 1100:0.94 1101:1.32 1110:2.50 1111:2.50 | 1.37 | A1:3.41 A2:3.75 B1:3.52 B2:3.86 |
| o22a_1 | hd o22a_1 | 0000:2.85 0001:3.16 0010:3.16 0011:3.16 0100:3.18 0101:5.68 0110:3.13 0111:5.68 1000:3.18 1001:3.13 1010:0.58 1011:3.13 1100:3.18 1101:5.68 1110:3.13 1111:5.68 | 3.60 | A1:1.87 A2:1.69 B1:1.80 B2:1.62 |
| o22a_1 | hd-x o22a_1 | 0000:2.75 0001:3.04 0010:3.04 0011:3.04 0100:3.13 0101:5.63 0110:3.05 0111:5.62 1000:3.13 1001:3.05 1010:0.47 1011:3.04 1100:3.13 1101:5.62 1110:3.04 1111:5.61 | 3.52 | A1:2.22 A2:2.24 B1:2.25 B2:2.01 |
| a2bb2oi_1 | kompa a2bb2oi_1 | 0000:1.31 0001:1.31 0010:1.31 0011:1.31 0100:1.27 0101:1.29 0110:1.29 0111:1.31 1000:0.09 1001:0.11 1010:0.11 1011:0.13 1100:1.27 1101:1.29 1110:1.29 1111:1.31 | 1.00 | A1_N:3.76 A2_N:3.40 B1:3.60 B2:3.86 |
| a2bb2oi_1 | hd a2bb2oi_1 | 0000:3.18 0001:3.18 0010:3.18 0011:3.18 0100:3.01 0101:3.17 0110:3.18 0111:3.01 1000:0.47 1001:0.62 1010:0.63 1011:0.47 1100:3.01 1101:3.17 1110:3.18 1111:3.01 | 2.48 | A1_N:1.92 A2_N:1.67 B1:1.87 B2:1.75 |
| a2bb2oi_1 | hd-x a2bb2oi_1 | 0000:3.13 0001:3.13 0010:3.13 0011:3.12 0100:2.94 0101:3.08 0110:3.13 0111:2.94 1000:0.36 1001:0.51 1010:0.55 1011:0.36 1100:2.93 1101:3.08 1110:3.12 1111:2.93 | 2.40 | A1_N:2.27 A2_N:2.11 B1:2.26 B2:2.28 |
| o2bb2ai_1 | kompa o2bb2ai_1 | 0000:0.06 0001:1.29 0010:2.47 0011:2.47 0100:0.08 0101:1.30 0110:2.49 0111:2.48 1000:0.08 1001:1.30 1010:2.48 1011:2.48 1100:1.77 1101:1.79 1110:1.79 1111:1.79 | 1.63 | A1_N:3.61 A2_N:3.38 B1:3.48 B2:3.86 |
| o2bb2ai_1 | hd o2bb2ai_1 | 0000:0.45 0001:5.52 0010:2.97 0011:5.52 0100:0.60 0101:5.67 0110:3.12 0111:5.67 1000:0.61 1001:5.68 1010:3.13 1011:5.68 1100:5.54 1101:5.68 1110:5.68 1111:5.68 | 4.20 | A1_N:1.91 A2_N:1.74 B1:1.87 B2:1.69 |
| o2bb2ai_1 | hd-x o2bb2ai_1 | 0000:0.34 0001:5.44 0010:2.86 0011:5.43 0100:0.48 0101:5.59 0110:3.01 0111:5.58 1000:0.53 1001:5.63 1010:3.05 1011:5.62 1100:5.45 1101:5.63 1110:5.63 1111:5.63 | 4.12 | A1_N:2.29 A2_N:2.32 B1:2.24 B2:2.33 |
| mux2_1 | kompa mux2_1 | 000:0.96 001:1.80 010:0.99 011:1.02 100:2.55 101:1.83 110:2.55 111:2.26 | 1.74 | A0:3.63 A1:3.87 S:9.30 |
| mux2_1 | hd mux2_1 | 000:2.92 001:6.92 010:2.98 011:8.57 100:4.57 101:6.98 110:8.45 111:12.44 | 6.73 | A0:0.90 A1:0.89 S:2.06 |
| mux2_1 | hd-x mux2_1 | 000:2.84 001:6.83 010:2.88 011:8.48 100:4.48 101:6.88 110:8.37 111:12.37 | 6.64 | A0:1.59 A1:1.90 S:3.73 |
| mux2_4 | kompa mux2_4 | 000:3.96 001:5.23 010:3.99 011:1.49 100:2.59 101:5.25 110:2.59 111:2.73 | 3.48 | A0:3.65 A1:3.87 S:9.47 |
| mux2_4 | hd mux2_4 | 000:11.42 001:13.93 010:11.58 011:6.53 100:4.03 101:14.08 110:6.58 111:9.08 | 9.65 | A0:1.70 A1:1.69 S:3.90 |
| mux2_4 | hd-x mux2_4 | 000:11.28 001:13.78 010:11.42 011:6.38 100:3.88 101:13.92 110:6.45 111:8.95 | 9.51 | A0:2.09 A1:2.08 S:5.28 |
| mux2i_1 | kompa mux2i_1 | 000:0.08 001:0.92 010:0.11 011:0.98 100:2.50 101:0.94 110:2.50 111:2.22 | 1.28 | A0:3.65 A1:3.87 S:8.21 |
| mux2i_1 | hd mux2i_1 | 000:0.51 001:3.01 010:0.67 011:5.63 100:3.13 101:3.17 110:5.68 111:8.18 | 3.75 | A0:1.70 A1:1.69 S:3.90 |
| mux2i_1 | hd-x mux2i_1 | 000:0.44 001:2.94 010:0.58 011:5.55 100:3.05 101:3.08 110:5.62 111:8.13 | 3.67 | A0:2.08 A1:2.24 S:4.82 |
| mux4_1 | kompa mux4_1 | 000000:2.62 000001:2.34 000010:3.46 000011:3.18 000100:2.65 000101:2.36 000110:3.52 000111:1.96 001000:5.05 001001:3.49 001010:3.49 001011:3.20 001100:5.05 001101:3.49 001110:4.76 001111:3.20 010000:2.65 010001:2.36 010010:1.12 010011:2.00 010100:2.67 010101:2.38 010110:1.16 010111:2.00 011000:5.07 011001:3.51 011010:1.15 011011:2.02 011100:5.07 011101:3.51 011110:2.39 011111:3.23 100000:2.65 100001:3.52 100010:3.49 100011:3.20 100100:2.67 100101:3.54 100110:3.54 100111:1.99 101000:5.05 101001:5.89 101010:3.51 101011:3.23 101100:5.05 101101:5.89 101110:4.78 101111:3.22 110000:2.65 110001:3.52 110010:2.36 110011:3.23 110100:2.67 110101:3.54 110110:2.39 110111:3.23 111000:5.05 111001:5.89 111010:2.39 111011:3.26 111100:5.05 111101:5.89 111110:3.63 111111:4.47 | 3.38 | A0:3.58 A1:3.80 A2:3.62 A3:3.83 S0:13.26 S1:8.24 |
| mux4_1 | hd mux4_1 | 000000:3.26 000001:7.25 000010:7.25 000011:11.25 000100:3.29 000101:7.29 000110:15.49 000111:16.98 001000:11.49 001001:12.99 001010:7.29 001011:11.28 001100:11.49 001101:12.98 001110:15.49 001111:16.98 010000:3.29 010001:7.29 010010:12.99 010011:19.49 010100:3.32 010101:7.32 010110:21.10 010111:25.10 011000:11.52 011001:13.02 011010:13.02 011011:19.52 011100:11.52 011101:13.02 011110:21.10 011111:25.10 100000:8.99 100001:15.49 100010:7.29 100011:11.28 100100:9.02 100101:15.52 100110:15.52 100111:17.01 101000:17.11 101001:21.10 101010:7.32 101011:11.32 101100:17.11 101101:21.10 101110:15.52 101111:17.01 110000:8.99 110001:15.49 110010:12.98 110011:19.49 110100:9.02 110101:15.52 110110:21.10 110111:25.10 111000:17.11 111001:21.10 111010:13.02 111011:19.52 111100:17.11 111101:21.10 111110:21.10 111111:25.10 | 14.22 | A0:0.99 A1:0.99 A2:0.99 A3:0.99 S0:2.53 S1:1.83 |
| mux4_1 | hd-x mux4_1 | 000000:2.96 000001:6.96 000010:6.96 000011:10.96 000100:3.01 000101:7.01 000110:15.22 000111:16.71 001000:11.22 001001:12.72 001010:7.01 001011:11.01 001100:11.22 001101:12.71 001110:15.22 001111:16.71 010000:3.01 010001:7.01 010010:12.72 010011:19.22 010100:3.06 010101:7.06 010110:20.86 010111:24.85 011000:11.27 011001:12.77 011010:12.76 011011:19.27 011100:11.27 011101:12.76 011110:20.85 011111:24.85 100000:8.72 100001:15.22 100010:7.01 100011:11.01 100100:8.77 100101:15.27 100110:15.27 100111:16.76 101000:16.86 101001:20.86 101010:7.06 101011:11.06 101100:16.86 101101:20.85 101110:15.27 101111:16.76 110000:8.71 110001:15.22 110010:12.71 110011:19.21 110100:8.76 110101:15.27 110110:20.85 110111:24.85 111000:16.86 111001:20.85 111010:12.76 111011:19.26 111100:16.85 111101:20.85 111110:20.85 111111:24.85 | 13.96 | A0:1.57 A1:1.49 A2:1.55 A3:1.55 S0:4.40 S1:2.91 |
| maj3_1 | kompa maj3_1 | 000:1.25 001:1.29 010:1.29 011:1.31 100:1.29 101:2.49 110:1.34 111:2.49 | 1.59 | A:7.48 B:8.35 C:3.59 |
| maj3_1 | hd maj3_1 | 000:2.86 001:2.95 010:2.98 011:12.44 100:2.92 101:4.70 110:8.57 111:12.44 | 6.23 | A:1.94 B:1.79 C:1.86 |
| maj3_1 | hd-x maj3_1 | 000:2.74 001:2.83 010:2.82 011:12.37 100:2.84 101:4.57 110:8.47 111:12.37 | 6.12 | A:2.82 B:2.53 C:3.17 |
| ha_1 | kompa ha_1 | 00:1.79 01:1.57 10:1.24 11:2.22 | 1.70 | A:9.97 B:9.09 |
| ha_1 | hd ha_1 | 00:5.66 01:11.20 10:7.30 11:11.17 | 8.83 | A:2.00 B:1.76 |
| ha_1 | hd-x ha_1 | 00:5.52 01:11.08 10:7.19 11:11.09 | 8.72 | A:3.24 B:3.02 |
| fa_1 | kompa fa_1 | 000:2.76 001:2.80 010:2.80 011:2.79 100:4.17 101:3.98 110:2.83 111:4.06 | 3.27 | A:15.66 B:16.71 CIN:12.68 |
| fa_1 | hd fa_1 | 000:5.81 001:11.30 010:7.41 011:11.32 100:7.39 101:7.41 110:7.50 111:13.10 | 8.91 | A:3.89 B:3.62 CIN:2.60 |
| fa_1 | hd-x fa_1 | 000:5.58 001:11.13 010:7.24 011:11.14 100:7.22 101:7.24 110:7.35 111:12.94 | 8.73 | A:7.35 B:6.39 CIN:4.88 |
| einvp_1 | kompa einvp_1 | 00:0.04 01:0.82 10:0.04 11:1.59 | 0.62 | A:2.94 TE:5.33 |
| einvp_1 | hd einvp_1 | 00:0.13 01:4.30 10:0.17 11:6.80 | 2.85 | A:1.60 TE:1.91 |
| einvp_1 | hd-x einvp_1 | 00:0.07 01:4.26 10:0.11 11:6.77 | 2.80 | A:2.12 TE:2.79 |
| ebufn_1 | kompa ebufn_1 | 00:0.99 01:0.97 10:0.66 11:1.40 | 1.00 | A:3.13 TE_B:5.43 |
| ebufn_1 | hd ebufn_1 | 00:2.88 01:2.77 10:2.90 11:5.26 | 3.45 | A:1.33 TE_B:2.33 |
| ebufn_1 | hd-x ebufn_1 | 00:2.83 01:2.69 10:2.85 11:5.19 | 3.39 | A:1.96 TE_B:3.17 |
| nand2_4 | kompa nand2_4 | 00:0.03 01:0.14 10:0.15 11:8.08 | 2.10 | A:9.54 B:9.17 |
| nand2_4 | hd nand2_4 | 00:0.25 01:0.90 10:0.87 11:21.82 | 5.96 | A:6.99 B:7.67 |
| nand2_4 | hd-x nand2_4 | 00:0.08 01:0.83 10:0.66 11:21.68 | 5.81 | A:8.05 B:8.92 |

## Where we lose, why, and what would win it back

**xor2_1**: Two rows, 5 sites (was 9): area 1.43x, delay 1.19x (443 ps), energy 1.66x (1.02x the kit's layout),
leakage 0.79x. The worst arc is A rising -> X rising through the AOI pull-up (B || A in series with n1) in
the inner p strip; at L 0.15 there it was 1.16x delay but 1.16x leakage, at L 0.18 1.28x / 0.65x.

**xor2_2**: Two rows, 8 sites (was 14): area 1.23x, delay 1.32x (291 ps, A falling -> X falling: n1 rises through the
two narrow NOR stacks), energy 1.33x (0.89x the kit's layout), leakage 0.89x. With n1 pull-downs in both n
strips the delay was 338 ps; the NOR stacks cannot be wider than 0.505 um while the AOI pull-up has 1.03.

**xnor2_1**: Two rows, 5 sites (was 9): area 1.43x, delay 1.17x, energy 1.90x (1.23x the kit's layout), leakage 0.83x
(was 0.24x): the NAND pull-ups sit in the narrow outer p strip (0.5 um) and are both off when A = B = 1.

**xnor2_2**: Two rows, 8 sites (was 12): area 1.23x, delay 1.18x, energy 1.70x, leakage 0.99x (as xnor2_1, with the
inner pull-ups at L 0.15 for delay).

**xor3_1**: One row (see above), resized: delay 1.63x -> 1.33x (440 ps; the kit's extracted layout 487 ps), leakage
0.20x -> 0.44x, energy 2.47x -> 2.89x (the larger inverters), area 2.00x.

**xnor3_1**: As xor3_1; its output pfet is 1.29 um (with 1.85 the router finds no way for Y0 around the pin access spots):
delay 1.31x, leakage 0.45x, energy 2.81x, area 2.11x.

**par4_1**: Two rows, three xor-family blocks side by side, 15 sites (was 27): area 1.43x, delay
1.37x (703 ps, was 1.18x), energy 1.68x (was 2.40x), leakage 1.09x (was 0.40x): the two first-level xnor2 blocks
carry the xnor2 leakage (narrow parallel NAND pull-ups). Measured alternative: three xor2 blocks
(X = (A^B)^(C^D)), 15 sites: 1.43x area, 1.51x delay, 1.57x energy, 0.79x leakage (0.69x with the inner
pull-ups at L 0.18, 1.52x delay). Neither meets the delay or leakage target; the one-row cell did both at
2.57x area.

**buf_8**: Tall, 7 sites (limit 7; 12 in one row, 8 in two): against the kit's extracted layout delay 0.81x, energy
0.84x, leakage 0.36x.


Reproduce: `make compare` (every static cell with a kit twin, KIT_TWIN in kompa/bench/compare.py; `CELL=` reruns some),
`python3 -m kompa.bench.compare --cell xor2_1 --quick` for one point, `python3 -m kompa.bench.compare --render` to
rewrite this report from the last run after editing reports/compare_hd_notes.md.

## Sequential cells (kompa/bench/seqcompare.py)

`make seqcompare`: our extracted cell (parasitic C), the kit twin's SPICE netlist and the kit twin's own layout through the same Magic extraction as ours on the same bench (kompa/bench/seqchar.py), tt_025C_1v80, clock slew 0.1 ns (20-80 %), 20 fF on the output. Setup / hold: worst of data rise and fall, 10 % clock-to-output degradation, 0.1 ns slews. Energy per clock cycle (both clock edges, no load) with the stored bit toggling each cycle and without. Leakage: mean over the reachable states. Sites, site limit and sites to limit as in the summary above (limit max(3, floor(0.65 x kit sites))). Targets (targets.toml): sites to limit <= 1.0, and against the kit's layout extracted like ours clock-to-output <= 1.2x (worse edge), setup + hold <= 1.2x, leakage <= 0.5x; the ratios to the kit netlist (no wiring, no junction parasitics) stay beside them and are not targets. The misses are rows of reports/unmet.md.

| cell | arc | area um2 (kit) | clk-to-out rise / fall ps (kit) | setup / hold ps (kit) | E/clock change / none fJ (kit) | leakage pW (kit) | area ratio | clk-to-out ratio | setup+hold ratio | leakage ratio | clk-to-out rise / fall ps kit layout | setup / hold ps kit layout | leakage pW kit layout | clk-to-out ratio vs kit layout | setup+hold ratio vs kit layout | leakage ratio vs kit layout | sites ours / kit | site limit | sites to limit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kompa__dfrbp_1 | CLK->Q | 72.57 (28.78) | 627 / 648 (369 / 341) | 200 / 20 (100 / -20) | 130.1 / 59.9 (45.5 / 16.7) | 6.3 (20.6) | 2.52 | 1.75 | 2.75 | 0.31 | 523 / 531 | 140 / -40 | 20.3 | 1.22 | 2.20 | 0.31 | 29 / 23 | 14 | 2.07 |
| kompa__dfrtp_1 | CLK->Q | 60.06 (25.02) | 554 / 591 (348 / 302) | 240 / -20 (100 / -20) | 124.4 / 62.7 (37.9 / 16.7) | 5.7 (17.8) | 2.40 | 1.70 | 2.75 | 0.32 | 491 / 480 | 140 / -20 | 17.5 | 1.20 | 1.83 | 0.32 | 24 / 20 | 13 | 1.85 |
| kompa__dfstp_1 | CLK->Q | 67.56 (26.28) | 600 / 595 (457 / 294) | 220 / -20 (80 / -20) | 122.9 / 58.2 (43.6 / 17.2) | 5.2 (17.9) | 2.57 | 1.31 | 3.33 | 0.29 | 642 / 455 | 80 / 0 | 17.7 | 0.93 | 2.50 | 0.29 | 27 / 21 | 13 | 2.08 |
| kompa__dfxtp_1 | CLK->Q | 40.04 (20.02) | 543 / 524 (347 / 255) | 160 / 0 (100 / -20) | 109.7 / 56.5 (39.6 / 16.7) | 4.4 (15.5) | 2.00 | 1.56 | 2.00 | 0.28 | 454 / 397 | 140 / -20 | 15.3 | 1.20 | 1.33 | 0.29 | 16 / 16 | 10 | 1.60 |
| kompa__dfxtp_2 | CLK->Q | 42.54 (21.27) | 485 / 516 (288 / 245) | 160 / 0 (100 / -20) | 115.4 / 56.6 (44.1 / 16.7) | 4.7 (17.0) | 2.00 | 1.79 | 2.00 | 0.28 | 393 / 385 | 140 / -20 | 16.7 | 1.31 | 1.33 | 0.28 | 17 / 17 | 11 | 1.55 |
| kompa__dfxtp_4 | CLK->Q | 47.55 (23.77) | 484 / 545 (276 / 265) | 140 / 0 (100 / -20) | 128.1 / 58.0 (53.2 / 16.7) | 5.5 (19.9) | 2.00 | 1.98 | 1.75 | 0.28 | 382 / 396 | 120 / -20 | 19.6 | 1.38 | 1.40 | 0.28 | 19 / 19 | 12 | 1.58 |
| kompa__dlclkp_1 | CLK->GCLK | 32.53 (17.52) | 342 / 236 (236 / 181) | 300 / -120 (140 / -40) | 56.7 / 16.0 (30.7 / 12.3) | 3.1 (10.0) | 1.86 | 1.45 | 1.80 | 0.31 | 269 / 214 | 180 / -60 | 9.9 | 1.27 | 1.50 | 0.31 | 13 / 14 | 9 | 1.44 |
| kompa__dlxtp_1 | GATE->Q | 30.03 (15.01) | 471 / 449 (362 / 248) | 180 / 40 (140 / -20) | 77.9 / 43.3 (28.8 / 12.0) | 4.7 (9.2) | 2.00 | 1.30 | 1.83 | 0.52 | 464 / 368 | 200 / -20 | 9.0 | 1.02 | 1.22 | 0.52 | 12 / 12 | 7 | 1.71 |
| kompa__edfxtp_1 | CLK->Q | 65.06 (30.03) | 557 / 455 (329 / 375) | 400 / -120 (180 / -60) | 127.9 / 58.6 (43.0 / 16.8) | 5.9 (15.7) | 2.17 | 1.48 | 2.33 | 0.37 | 496 / 511 | 320 / -100 | 15.4 | 1.09 | 1.27 | 0.38 | 26 / 24 | 15 | 1.73 |
