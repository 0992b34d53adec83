# CI profile: where `.ci/run`'s time goes

Written by `make bench-ci` (kompa/signoff/ciprofile.py) from build/ci_profile.json, which tests/conftest.py
writes in the measured run: CPU seconds (user + system of pytest and of every tool and kompa process it
waited for) and wall seconds of each test, grouped by phase (ciprofile.PHASES: groups of test files). One
section per commit and core set, newest first; a run replaces its own section.

## 140c2cf, taskset -c 0,1, 2026-12-18

.ci/run 43.8 min (1605 passed); the tests: 2626 wall s, 5238 CPU s (CPU / wall 1.99 on 2 cores).

| phase | tests | CPU s | wall s | share of CPU |
|---|---|---|---|---|
| characterization: make lib-check (every cell, three corners, from scratch) | 1 | 2894 | 1110 | 55.3 % |
| Liberty check (the check's own decks, tt and ss) | 111 | 529 | 302 | 10.1 % |
| sign-off: KLayout deck per cell, abutment array, vectors at tt and ss, ties, wells, dynamic function | 332 | 509 | 297 | 9.7 % |
| vector, dynamic, sequential and comparison benches | 330 | 325 | 252 | 6.2 % |
| Magic DRC, LVS, abutment of every pair | 196 | 307 | 167 | 5.9 % |
| layouts routed at the session's start (all cores) | 0 | 203 | 103 | 3.9 % |
| views: LEF, Verilog, CDL, Liberty readers, datasheets | 49 | 154 | 101 | 2.9 % |
| blocks: Yosys, OpenROAD, ORFS, the macro block | 77 | 110 | 108 | 2.1 % |
| macro | 61 | 65 | 66 | 1.2 % |
| layouts: router, rows, pin access, determinism | 65 | 44 | 28 | 0.8 % |
| tools, rules and reports | 192 | 43 | 45 | 0.8 % |
| layout faults: patches applied to copies of the tree, each cell built and checked there | 15 | 24 | 16 | 0.5 % |
| characterization: other tests of the characterizer | 140 | 20 | 20 | 0.4 % |
| damage campaign | 36 | 12 | 12 | 0.2 % |

The 12 tests with the most CPU seconds:

| test | CPU s | wall s |
|---|---|---|
| tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner | 2894 | 1110 |
| tests/signoff/test_signoff.py::test_klayout_deck_between_taps[a211oi_1] | 491 | 278 |
| tests/signoff/test_libcheck.py::test_the_check_measures_every_chosen_point[tt_025C_1v80] | 477 | 250 |
| tests/check/test_foundation.py::test_abutment_all_pairs | 266 | 137 |
| tests/bench/test_compare_reduce.py::test_cells_md_worst_delay_both_orders[delays0] | 203 | 103 |
| tests/bench/test_seqsim.py::test_extracted_matches_model[dfrbp_1-tt_025C_1v80] | 107 | 60 |
| tests/views/test_pin_access.py::test_every_row_cell_pin_has_an_access_point | 76 | 39 |
| tests/blocks/test_block_flow.py::test_every_key_for_both_libraries | 61 | 61 |
| tests/views/test_pin_access.py::test_every_row_cell_routes_in_a_block | 44 | 31 |
| tests/blocks/test_macro_block.py::test_every_check_passes | 44 | 41 |
| tests/bench/test_fold.py::test_the_delay_judge_refuses_a_slower_schematic | 43 | 43 |
| tests/bench/test_fold.py::test_a_winner_an_earlier_run_wrote_goes_when_the_search_finds_none | 42 | 42 |

## 5fbc68d, taskset -c 0,1, 2026-12-18

.ci/run 50.7 min (1323 passed); the tests: 3034 wall s, 6049 CPU s (CPU / wall 1.99 on 2 cores).

| phase | tests | CPU s | wall s | share of CPU |
|---|---|---|---|---|
| characterization: make lib-check (every cell, three corners, from scratch) | 1 | 3424 | 1386 | 56.6 % |
| sign-off: KLayout deck per cell, abutment array, vectors at tt and ss, ties, wells, dynamic function | 332 | 591 | 318 | 9.8 % |
| Liberty check (the check's own decks, tt and ss) | 78 | 567 | 330 | 9.4 % |
| Magic DRC, LVS, abutment of every pair | 196 | 387 | 208 | 6.4 % |
| vector, dynamic, sequential and comparison benches | 260 | 305 | 215 | 5.0 % |
| layouts routed at the session's start (all cores) | 0 | 222 | 113 | 3.7 % |
| views: LEF, Verilog, CDL, Liberty readers, datasheets | 30 | 187 | 123 | 3.1 % |
| blocks: Yosys, OpenROAD, ORFS, the macro block | 37 | 134 | 131 | 2.2 % |
| macro | 34 | 71 | 72 | 1.2 % |
| layouts: router, rows, pin access, determinism | 58 | 51 | 33 | 0.8 % |
| tools, rules and reports | 125 | 49 | 51 | 0.8 % |
| layout faults: patches applied to copies of the tree, each cell built and checked there | 15 | 25 | 19 | 0.4 % |
| characterization: other tests of the characterizer | 121 | 23 | 23 | 0.4 % |
| damage campaign | 36 | 12 | 13 | 0.2 % |

The 12 tests with the most CPU seconds:

| test | CPU s | wall s |
|---|---|---|
| tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner | 3424 | 1386 |
| tests/signoff/test_signoff.py::test_klayout_deck_between_taps[a211oi_1] | 567 | 295 |
| tests/signoff/test_libcheck.py::test_the_check_measures_every_chosen_point[tt_025C_1v80] | 511 | 274 |
| tests/check/test_foundation.py::test_abutment_all_pairs | 338 | 174 |
| tests/bench/test_compare_report.py::test_site_limit_and_its_floor | 222 | 113 |
| tests/bench/test_seqsim.py::test_extracted_matches_model[dfrbp_1-tt_025C_1v80] | 126 | 69 |
| tests/views/test_pin_access.py::test_every_row_cell_pin_has_an_access_point | 93 | 47 |
| tests/blocks/test_block_flow.py::test_every_key_for_both_libraries | 73 | 73 |
| tests/blocks/test_macro_block.py::test_every_check_passes | 55 | 52 |
| tests/views/test_pin_access.py::test_every_row_cell_routes_in_a_block | 52 | 37 |
| tests/bench/test_dynamic.py::test_no_glitch[dor8_cp] | 44 | 24 |
| tests/check/test_foundation.py::test_cell_drc[a211oi_1] | 37 | 20 |

## e1dcda5, taskset -c 0,1, 2026-12-18

.ci/run 51.4 min (1265 passed); the tests: 3076 wall s, 6132 CPU s (CPU / wall 1.99 on 2 cores).

| phase | tests | CPU s | wall s | share of CPU |
|---|---|---|---|---|
| characterization: make lib-check (every cell, three corners, from scratch) | 1 | 3503 | 1426 | 57.1 % |
| Liberty check (the check's own decks, tt and ss) | 74 | 563 | 331 | 9.2 % |
| sign-off: KLayout deck per cell, abutment array, vectors at tt and ss, ties, wells, dynamic function | 332 | 554 | 297 | 9.0 % |
| Magic DRC, LVS, abutment of every pair | 197 | 402 | 217 | 6.6 % |
| vector, dynamic, sequential and comparison benches | 256 | 352 | 239 | 5.7 % |
| layouts routed at the session's start (all cores) | 0 | 251 | 127 | 4.1 % |
| views: LEF, Verilog, CDL, Liberty readers, datasheets | 26 | 158 | 108 | 2.6 % |
| blocks: Yosys, OpenROAD, ORFS, the macro block | 37 | 147 | 143 | 2.4 % |
| macro | 34 | 78 | 79 | 1.3 % |
| layouts: router, rows, pin access, determinism | 58 | 47 | 32 | 0.8 % |
| tools, rules and reports | 117 | 42 | 43 | 0.7 % |
| characterization: other tests of the characterizer | 119 | 27 | 27 | 0.4 % |
| damage campaign | 14 | 8 | 8 | 0.1 % |

The 12 tests with the most CPU seconds:

| test | CPU s | wall s |
|---|---|---|
| tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner | 3503 | 1426 |
| tests/signoff/test_signoff.py::test_klayout_deck_between_taps[a211oi_1] | 534 | 277 |
| tests/signoff/test_libcheck.py::test_the_check_measures_every_chosen_point[tt_025C_1v80] | 508 | 276 |
| tests/check/test_foundation.py::test_abutment_all_pairs | 349 | 181 |
| tests/bench/test_compare_report.py::test_site_limit_and_its_floor | 251 | 127 |
| tests/bench/test_seqsim.py::test_extracted_matches_model[dfrbp_1-tt_025C_1v80] | 131 | 72 |
| tests/bench/test_dynamic.py::test_no_glitch[dor8_cp] | 95 | 52 |
| tests/views/test_pin_access.py::test_every_row_cell_pin_has_an_access_point | 80 | 42 |
| tests/blocks/test_block_flow.py::test_every_key_for_both_libraries | 77 | 78 |
| tests/blocks/test_macro_block.py::test_every_check_passes | 61 | 57 |
| tests/views/test_pin_access.py::test_every_row_cell_routes_in_a_block | 42 | 34 |
| tests/check/test_foundation.py::test_cell_drc[a211oi_1] | 40 | 21 |

## 6d6ed4c, taskset -c 0,1, 2026-12-18

.ci/run 50.4 min (1247 passed); the tests: 3019 wall s, 6020 CPU s (CPU / wall 1.99 on 2 cores).

| phase | tests | CPU s | wall s | share of CPU |
|---|---|---|---|---|
| characterization: make lib-check (every cell, three corners, from scratch) | 1 | 3282 | 1328 | 54.5 % |
| Liberty check (the check's own decks, tt and ss) | 74 | 697 | 401 | 11.6 % |
| sign-off: KLayout deck per cell, abutment array, vectors at tt and ss, ties, wells, dynamic function | 332 | 569 | 304 | 9.5 % |
| Magic DRC, LVS, abutment of every pair | 197 | 416 | 223 | 6.9 % |
| vector, dynamic, sequential and comparison benches | 238 | 317 | 208 | 5.3 % |
| layouts routed at the session's start (all cores) | 0 | 229 | 116 | 3.8 % |
| views: LEF, Verilog, CDL, Liberty readers, datasheets | 26 | 159 | 107 | 2.6 % |
| blocks: Yosys, OpenROAD, ORFS, the macro block | 37 | 137 | 133 | 2.3 % |
| macro | 34 | 87 | 88 | 1.4 % |
| layouts: router, rows, pin access, determinism | 58 | 51 | 33 | 0.8 % |
| tools, rules and reports | 117 | 42 | 43 | 0.7 % |
| characterization: other tests of the characterizer | 119 | 24 | 25 | 0.4 % |
| damage campaign | 14 | 9 | 10 | 0.2 % |

The 12 tests with the most CPU seconds:

| test | CPU s | wall s |
|---|---|---|
| tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner | 3282 | 1328 |
| tests/signoff/test_libcheck.py::test_the_check_measures_every_chosen_point[tt_025C_1v80] | 627 | 331 |
| tests/signoff/test_signoff.py::test_klayout_deck_between_taps[a211oi_1] | 549 | 284 |
| tests/check/test_foundation.py::test_abutment_all_pairs | 365 | 188 |
| tests/bench/test_compare_report.py::test_site_limit_and_its_floor | 229 | 116 |
| tests/bench/test_seqsim.py::test_extracted_matches_model[dfrbp_1-tt_025C_1v80] | 134 | 73 |
| tests/views/test_pin_access.py::test_every_row_cell_pin_has_an_access_point | 83 | 43 |
| tests/bench/test_dynamic.py::test_no_glitch[dor8_cp] | 81 | 46 |
| tests/blocks/test_block_flow.py::test_every_key_for_both_libraries | 73 | 73 |
| tests/blocks/test_macro_block.py::test_every_check_passes | 57 | 53 |
| tests/macro/test_macro.py::test_macro_vectors_sample[32] | 44 | 44 |
| tests/views/test_pin_access.py::test_every_row_cell_routes_in_a_block | 40 | 30 |

## c8a6d29, taskset -c 0,1, 2026-12-18

.ci/run 43.5 min (1240 passed); the tests: 2607 wall s, 5201 CPU s (CPU / wall 2.00 on 2 cores).

| phase | tests | CPU s | wall s | share of CPU |
|---|---|---|---|---|
| characterization: make lib-check (every cell, three corners, from scratch) | 1 | 2937 | 1201 | 56.5 % |
| Liberty check (the check's own decks, tt and ss) | 74 | 537 | 309 | 10.3 % |
| sign-off: KLayout deck per cell, abutment array, vectors at tt and ss, ties, wells, dynamic function | 332 | 513 | 275 | 9.9 % |
| Magic DRC, LVS, abutment of every pair | 197 | 320 | 184 | 6.1 % |
| vector, dynamic, sequential and comparison benches | 238 | 257 | 166 | 4.9 % |
| layouts routed at the session's start (all cores) | 0 | 196 | 98 | 3.8 % |
| views: LEF, Verilog, CDL, Liberty readers, datasheets | 26 | 151 | 100 | 2.9 % |
| blocks: Yosys, OpenROAD, ORFS, the macro block | 37 | 116 | 113 | 2.2 % |
| macro | 34 | 68 | 69 | 1.3 % |
| layouts: router, rows, pin access, determinism | 58 | 45 | 30 | 0.9 % |
| tools, rules and reports | 117 | 35 | 37 | 0.7 % |
| characterization: other tests of the characterizer | 112 | 19 | 17 | 0.4 % |
| damage campaign | 14 | 7 | 8 | 0.1 % |

The 12 tests with the most CPU seconds:

| test | CPU s | wall s |
|---|---|---|
| tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner | 2937 | 1201 |
| tests/signoff/test_signoff.py::test_klayout_deck_between_taps[a211oi_1] | 495 | 257 |
| tests/signoff/test_libcheck.py::test_the_check_measures_every_chosen_point[tt_025C_1v80] | 484 | 257 |
| tests/check/test_foundation.py::test_abutment_all_pairs | 276 | 152 |
| tests/bench/test_compare_report.py::test_site_limit_and_its_floor | 196 | 98 |
| tests/bench/test_seqsim.py::test_extracted_matches_model[dfrbp_1-tt_025C_1v80] | 109 | 61 |
| tests/views/test_pin_access.py::test_every_row_cell_pin_has_an_access_point | 78 | 40 |
| tests/bench/test_dynamic.py::test_no_glitch[dor8_cp] | 69 | 38 |
| tests/blocks/test_block_flow.py::test_every_key_for_both_libraries | 63 | 63 |
| tests/blocks/test_macro_block.py::test_every_check_passes | 46 | 43 |
| tests/views/test_pin_access.py::test_every_row_cell_routes_in_a_block | 38 | 28 |
| tests/check/test_foundation.py::test_cell_drc[a211oi_1] | 33 | 19 |

## 5f706a0, taskset -c 0,1, 2026-12-17

.ci/run 43.5 min (failed (exit 2; 1237 passed, 3 failed, 0 errors)); the tests: 2604 wall s, 5195 CPU s (CPU / wall 1.99 on 2 cores).

| phase | tests | CPU s | wall s | share of CPU |
|---|---|---|---|---|
| characterization: make lib-check (every cell, three corners, from scratch) | 1 | 2942 | 1212 | 56.6 % |
| Liberty check (the check's own decks, tt and ss) | 74 | 536 | 311 | 10.3 % |
| sign-off: KLayout deck per cell, abutment array, vectors at tt and ss, ties, wells, dynamic function | 332 | 514 | 275 | 9.9 % |
| Magic DRC, LVS, abutment of every pair | 197 | 315 | 175 | 6.1 % |
| vector, dynamic, sequential and comparison benches | 238 | 251 | 160 | 4.8 % |
| layouts routed at the session's start (all cores) | 0 | 197 | 99 | 3.8 % |
| views: LEF, Verilog, CDL, Liberty readers, datasheets | 26 | 149 | 99 | 2.9 % |
| blocks: Yosys, OpenROAD, ORFS, the macro block | 37 | 114 | 112 | 2.2 % |
| macro | 34 | 67 | 68 | 1.3 % |
| layouts: router, rows, pin access, determinism | 58 | 46 | 30 | 0.9 % |
| tools, rules and reports | 117 | 37 | 38 | 0.7 % |
| characterization: other tests of the characterizer | 112 | 19 | 18 | 0.4 % |
| damage campaign | 14 | 8 | 8 | 0.1 % |

The 12 tests with the most CPU seconds:

| test | CPU s | wall s |
|---|---|---|
| tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner | 2942 | 1212 |
| tests/signoff/test_signoff.py::test_klayout_deck_between_taps[a211oi_1] | 495 | 256 |
| tests/signoff/test_libcheck.py::test_the_check_measures_every_chosen_point[tt_025C_1v80] | 484 | 259 |
| tests/check/test_foundation.py::test_abutment_all_pairs | 271 | 143 |
| tests/bench/test_compare_report.py::test_site_limit_and_its_floor | 197 | 99 |
| tests/bench/test_seqsim.py::test_extracted_matches_model[dfrbp_1-tt_025C_1v80] | 106 | 58 |
| tests/views/test_pin_access.py::test_every_row_cell_pin_has_an_access_point | 77 | 39 |
| tests/bench/test_dynamic.py::test_no_glitch[dor8_cp] | 67 | 36 |
| tests/blocks/test_block_flow.py::test_every_key_for_both_libraries | 62 | 63 |
| tests/blocks/test_macro_block.py::test_every_check_passes | 46 | 43 |
| tests/views/test_pin_access.py::test_every_row_cell_routes_in_a_block | 38 | 28 |
| tests/check/test_foundation.py::test_cell_drc[a211oi_1] | 33 | 20 |
