# Unmet figures

Made by `make unmet` from targets.toml (398 figures) and the committed reports; one row per figure not met. `make release` refuses while this list has a row.

| figure | target | measured | report |
|---|---|---|---|
| xor2_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.25 | reports/compare_hd.md |
| xnor2_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.25 | reports/compare_hd.md |
| xor3_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.58 | reports/compare_hd.md |
| xnor3_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.73 | reports/compare_hd.md |
| par4_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.15 | reports/compare_hd.md |
| inv_4 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.33 | reports/compare_hd.md |
| buf_2 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.33 | reports/compare_hd.md |
| buf_4 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.67 | reports/compare_hd.md |
| clkbuf_4 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.67 | reports/compare_hd.md |
| nand2_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.33 | reports/compare_hd.md |
| nand2_2 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| nand2_4 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.60 | reports/compare_hd.md |
| nand3_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.67 | reports/compare_hd.md |
| nand4_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| nor2_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.33 | reports/compare_hd.md |
| nor2_2 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| nor2_4 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| nor3_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.67 | reports/compare_hd.md |
| nor4_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| and2_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.67 | reports/compare_hd.md |
| and2_2 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| and3_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| and4_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.75 | reports/compare_hd.md |
| or2_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.67 | reports/compare_hd.md |
| or2_2 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| or3_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| or4_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.33 | reports/compare_hd.md |
| a21oi_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.67 | reports/compare_hd.md |
| a21oi_2 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| a22oi_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| a211oi_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| a21o_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.67 | reports/compare_hd.md |
| a22o_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.25 | reports/compare_hd.md |
| o21ai_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.67 | reports/compare_hd.md |
| o21ai_2 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| o22ai_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| o211ai_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| o21a_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.67 | reports/compare_hd.md |
| o22a_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.25 | reports/compare_hd.md |
| a2bb2oi_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.25 | reports/compare_hd.md |
| o2bb2ai_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.25 | reports/compare_hd.md |
| mux2_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.00 | reports/compare_hd.md |
| mux2_4 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.71 | reports/compare_hd.md |
| mux2i_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.80 | reports/compare_hd.md |
| mux4_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.69 | reports/compare_hd.md |
| maj3_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.60 | reports/compare_hd.md |
| ha_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.33 | reports/compare_hd.md |
| fa_1 sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.80 | reports/compare_hd.md |
| xor2_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.02 | reports/compare_hd.md |
| xnor2_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.23 | reports/compare_hd.md |
| xnor2_2 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.11 | reports/compare_hd.md |
| xor3_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.48 | reports/compare_hd.md |
| xnor3_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.47 | reports/compare_hd.md |
| par4_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.11 | reports/compare_hd.md |
| inv_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.15 | reports/compare_hd.md |
| buf_2 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.20 | reports/compare_hd.md |
| buf_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.25 | reports/compare_hd.md |
| buf_4 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.26 | reports/compare_hd.md |
| clkbuf_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.21 | reports/compare_hd.md |
| clkbuf_4 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.20 | reports/compare_hd.md |
| clkinv_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.17 | reports/compare_hd.md |
| nand2_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.49 | reports/compare_hd.md |
| nand2_2 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.59 | reports/compare_hd.md |
| nand2_4 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.04 | reports/compare_hd.md |
| nand3_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.66 | reports/compare_hd.md |
| nand4_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.81 | reports/compare_hd.md |
| nor2_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.58 | reports/compare_hd.md |
| nor2_2 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.65 | reports/compare_hd.md |
| nor2_4 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.57 | reports/compare_hd.md |
| nor3_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.55 | reports/compare_hd.md |
| nor4_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.68 | reports/compare_hd.md |
| and2_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.81 | reports/compare_hd.md |
| and2_2 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.78 | reports/compare_hd.md |
| and3_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 2.12 | reports/compare_hd.md |
| and4_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 2.25 | reports/compare_hd.md |
| or2_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.91 | reports/compare_hd.md |
| or2_2 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.89 | reports/compare_hd.md |
| or3_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 2.11 | reports/compare_hd.md |
| or4_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 2.18 | reports/compare_hd.md |
| a21oi_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.67 | reports/compare_hd.md |
| a21oi_2 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.66 | reports/compare_hd.md |
| a22oi_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.54 | reports/compare_hd.md |
| a211oi_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.65 | reports/compare_hd.md |
| a21o_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.53 | reports/compare_hd.md |
| a22o_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.52 | reports/compare_hd.md |
| o21ai_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.81 | reports/compare_hd.md |
| o21ai_2 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.69 | reports/compare_hd.md |
| o22ai_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.66 | reports/compare_hd.md |
| o211ai_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.58 | reports/compare_hd.md |
| o21a_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.55 | reports/compare_hd.md |
| o22a_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.54 | reports/compare_hd.md |
| a2bb2oi_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.64 | reports/compare_hd.md |
| o2bb2ai_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.69 | reports/compare_hd.md |
| mux2_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 2.34 | reports/compare_hd.md |
| mux2_4 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.59 | reports/compare_hd.md |
| mux2i_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.75 | reports/compare_hd.md |
| mux4_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 2.12 | reports/compare_hd.md |
| maj3_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.76 | reports/compare_hd.md |
| ha_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 1.36 | reports/compare_hd.md |
| fa_1 energy ratio to its sky130_fd_sc_hd twin's extracted layout (20 fF, 50 ps) | <= 1.0 | 2.15 | reports/compare_hd.md |
| xor2_1 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 0.81 | reports/compare_hd.md |
| xor2_2 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 0.92 | reports/compare_hd.md |
| xnor2_1 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 0.85 | reports/compare_hd.md |
| xnor2_2 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 1.01 | reports/compare_hd.md |
| par4_1 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 1.12 | reports/compare_hd.md |
| inv_1 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 0.98 | reports/compare_hd.md |
| buf_2 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 1.28 | reports/compare_hd.md |
| buf_1 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 0.73 | reports/compare_hd.md |
| clkbuf_1 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 0.76 | reports/compare_hd.md |
| nor3_1 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 0.51 | reports/compare_hd.md |
| nor4_1 leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 0.51 | reports/compare_hd.md |
| einvp_1 (tristate) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.67 | reports/compare_hd.md |
| ebufn_1 (tristate) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.60 | reports/compare_hd.md |
| kompa_macro8 sleep leakage / hd baseline (extracted), ss_100C_1v60 | <= 0.5 | 0.53x | reports/macro.md |
| kompa_macro8 sleep leakage / hd baseline (kit SPICE netlists, no junction areas), ss_100C_1v60 | <= 0.5 | 0.99x | reports/macro.md |
| kompa_macro16 sleep leakage / hd baseline (kit SPICE netlists, no junction areas), ss_100C_1v60 | <= 0.5 | 0.88x | reports/macro.md |
| kompa_macro32 sleep leakage / hd baseline (kit SPICE netlists, no junction areas), ss_100C_1v60 | <= 0.5 | 0.84x | reports/macro.md |
| block secded: fmax KOMPA / sky130_fd_sc_hd (tt) | >= 0.8 | 0.69 | reports/block.md |
| block secded: leakage KOMPA / sky130_fd_sc_hd (tt) | <= 0.3 | 0.62 | reports/block.md |
| block gcd: routed die area KOMPA / sky130_fd_sc_hd | <= 1.5 | 1.98 | reports/block.md |
| block gcd: leakage KOMPA / sky130_fd_sc_hd (tt) | <= 0.3 | 0.69 | reports/block.md |
| block allcells: routed die area KOMPA / sky130_fd_sc_hd | <= 1.5 | 1.78 | reports/block.md |
| block allcells: leakage KOMPA / sky130_fd_sc_hd (tt) | <= 0.3 | 0.89 | reports/block.md |
| block block_small: fmax KOMPA / sky130_fd_sc_hd (tt) | >= 0.8 | 0.53 | reports/block.md |
| block block_small: leakage KOMPA / sky130_fd_sc_hd (tt) | <= 0.3 | 0.96 | reports/block.md |
| block secded_dec: routed die area KOMPA / sky130_fd_sc_hd | <= 1.5 | 1.89 | reports/block.md |
| block secded_dec: leakage KOMPA / sky130_fd_sc_hd (tt) | <= 0.3 | 0.68 | reports/block.md |
| .ci/run wall time on 2 cores (taskset -c 0,1), minutes: room to grow | <= 40 | 43.8 | reports/bench_ci.md |
| make lib: ngspice CPU seconds per cell and corner (the lib-check of the 2-core .ci/run) | <= 6 | 10.8 | reports/bench_ci.md |
| characterizer validation, tt_025C_1v80 (first table: the kit netlist): median delay difference, % | <= 5 | 12.8 % | reports/char_validation.md |
| characterizer validation, tt_025C_1v80 (first table: the kit netlist): median transition difference, % | <= 5 | 10.5 % | reports/char_validation.md |
| characterizer validation, tt_025C_1v80 (first table: the kit netlist): worst delay difference, % | <= 15 | 1582.2 % | reports/char_validation.md |
| characterizer validation, tt_025C_1v80 (first table: the kit netlist): worst transition difference, % | <= 15 | 41.9 % | reports/char_validation.md |
| the three committed Liberty corners from scratch (the lib-check of .ci/run): ngspice CPU seconds / 2 cores | <= 900 | 1406 | reports/bench_ci.md |
| kompa__dfxtp_1 (sequential) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.60 | reports/compare_hd.md |
| kompa__dfxtp_2 (sequential) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.55 | reports/compare_hd.md |
| kompa__dfxtp_4 (sequential) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.58 | reports/compare_hd.md |
| kompa__dfrtp_1 (sequential) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.85 | reports/compare_hd.md |
| kompa__dfstp_1 (sequential) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.08 | reports/compare_hd.md |
| kompa__dfrbp_1 (sequential) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 2.07 | reports/compare_hd.md |
| kompa__edfxtp_1 (sequential) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.73 | reports/compare_hd.md |
| kompa__dlxtp_1 (sequential) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.71 | reports/compare_hd.md |
| kompa__dlclkp_1 (sequential) sites to its site limit (sites <= max(3, 0.65 x twin sites)) | <= 1.0 | 1.44 | reports/compare_hd.md |
| kompa__dfxtp_2 clock-to-output ratio to its sky130_fd_sc_hd twin's extracted layout (worse edge, 20 fF, 0.1 ns clock) | <= 1.2 | 1.31 | reports/compare_hd.md |
| kompa__dfxtp_4 clock-to-output ratio to its sky130_fd_sc_hd twin's extracted layout (worse edge, 20 fF, 0.1 ns clock) | <= 1.2 | 1.38 | reports/compare_hd.md |
| kompa__dfrbp_1 clock-to-output ratio to its sky130_fd_sc_hd twin's extracted layout (worse edge, 20 fF, 0.1 ns clock) | <= 1.2 | 1.22 | reports/compare_hd.md |
| kompa__dlclkp_1 clock-to-output ratio to its sky130_fd_sc_hd twin's extracted layout (worse edge, 20 fF, 0.1 ns clock) | <= 1.2 | 1.27 | reports/compare_hd.md |
| kompa__dfxtp_1 setup + hold ratio to its sky130_fd_sc_hd twin's extracted layout | <= 1.2 | 1.33 | reports/compare_hd.md |
| kompa__dfxtp_2 setup + hold ratio to its sky130_fd_sc_hd twin's extracted layout | <= 1.2 | 1.33 | reports/compare_hd.md |
| kompa__dfxtp_4 setup + hold ratio to its sky130_fd_sc_hd twin's extracted layout | <= 1.2 | 1.40 | reports/compare_hd.md |
| kompa__dfrtp_1 setup + hold ratio to its sky130_fd_sc_hd twin's extracted layout | <= 1.2 | 1.83 | reports/compare_hd.md |
| kompa__dfstp_1 setup + hold ratio to its sky130_fd_sc_hd twin's extracted layout | <= 1.2 | 2.50 | reports/compare_hd.md |
| kompa__dfrbp_1 setup + hold ratio to its sky130_fd_sc_hd twin's extracted layout | <= 1.2 | 2.20 | reports/compare_hd.md |
| kompa__edfxtp_1 setup + hold ratio to its sky130_fd_sc_hd twin's extracted layout | <= 1.2 | 1.27 | reports/compare_hd.md |
| kompa__dlxtp_1 setup + hold ratio to its sky130_fd_sc_hd twin's extracted layout | <= 1.2 | 1.22 | reports/compare_hd.md |
| kompa__dlclkp_1 setup + hold ratio to its sky130_fd_sc_hd twin's extracted layout | <= 1.2 | 1.50 | reports/compare_hd.md |
| kompa__dlxtp_1 (sequential) leakage ratio to its sky130_fd_sc_hd twin's extracted layout | <= 0.5 | 0.52 | reports/compare_hd.md |
| Liberty check: points outside their tolerance at tt_025C_1v80 | <= 0 | 24 | reports/libcheck.md |
| Liberty check: points outside their tolerance at ss_100C_1v60 | <= 0 | 34 | reports/libcheck.md |
