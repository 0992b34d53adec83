# The Liberty check

Written by `make libcheck` (kompa/signoff/libcheck.py) over every cell at the committed corners: every
entry type of every cell re-simulated on the extracted cell by the check's own decks
(kompa/signoff/deck_comb.py, deck_seq.py, deck_dyn.py; no code of the characterizer). Tolerances:
delay and transition 10 % or 5 ps, capacitance 10 %, internal energy 15 %, leakage 20 % or 1 pW,
constraints 0.02 ns. The worst ratio is Liberty / deck at the point farthest from the deck in units
of its tolerance.

| entry type | tt_025C_1v80: points | tt_025C_1v80: worst Liberty / deck | ss_100C_1v60: points | ss_100C_1v60: worst Liberty / deck |
|---|---|---|---|---|
| capacitance | 228 | 0.906 | 228 | 0.912 |
| cell_fall | 378 | 0.975 | 378 | 0.953 |
| cell_leakage_power | 83 | 1.008 | 83 | 0.998 |
| cell_rise | 409 | 0.983 | 409 | 0.981 |
| clear cell_fall | 2 | 0.999 | 2 | 0.996 |
| clear cell_rise | 1 | 1.001 | 1 | 1.002 |
| clear fall_transition | 2 | 0.999 | 2 | 0.999 |
| clear rise_transition | 1 | 1.013 | 1 | 1.003 |
| fall_capacitance | 228 | 0.906 | 228 | 0.912 |
| fall_power | 406 | 4.320 | 406 | 1.939 |
| fall_transition | 378 | 1.021 | 378 | 1.021 |
| falling_edge cell_fall | 2 | 0.997 | 2 | 1.003 |
| falling_edge fall_transition | 2 | 1.010 | 2 | 1.015 |
| hold_falling fall_constraint | 1 | 1.000 | 1 | 1.000 |
| hold_falling rise_constraint | 1 | 1.000 | 1 | 1.000 |
| hold_rising fall_constraint | 9 | 1.000 | 9 | 1.000 |
| hold_rising rise_constraint | 9 | 1.000 | 9 | 1.000 |
| leakage_power | 988 | 1.026 | 988 | 0.990 |
| min_pulse_width fall_constraint | 11 | 1.000 | 11 | 0.956 |
| min_pulse_width rise_constraint | 8 | 1.000 | 8 | 1.000 |
| non_seq_hold_rising rise_constraint | 2 | 1.000 | 2 | 0.997 |
| preset cell_rise | 1 | 0.996 | 1 | 0.997 |
| preset rise_transition | 1 | 1.047 | 1 | 1.013 |
| recovery_rising rise_constraint | 3 | 1.000 | 3 | 1.000 |
| removal_rising rise_constraint | 3 | 1.000 | 3 | 1.000 |
| rise_capacitance | 228 | 0.907 | 228 | 0.913 |
| rise_power | 433 | 2.079 | 433 | 1.511 |
| rise_transition | 409 | 1.034 | 409 | 1.046 |
| rising_edge cell_fall | 11 | 0.995 | 11 | 0.994 |
| rising_edge cell_rise | 9 | 0.997 | 9 | 0.998 |
| rising_edge fall_transition | 11 | 1.079 | 11 | 1.022 |
| rising_edge rise_transition | 9 | 1.063 | 9 | 1.015 |
| setup_falling fall_constraint | 1 | 1.000 | 1 | 1.071 |
| setup_falling rise_constraint | 1 | 1.000 | 1 | 1.000 |
| setup_rising fall_constraint | 44 | 0.875 | 44 | 0.923 |
| setup_rising rise_constraint | 9 | 1.000 | 9 | 1.000 |
| three_state_disable cell_fall | 2 | 1.001 | 2 | 0.997 |
| three_state_disable cell_rise | 2 | 0.994 | 2 | 0.993 |
| three_state_disable fall_transition | 2 | 1.000 | 2 | 1.000 |
| three_state_disable rise_transition | 2 | 1.000 | 2 | 1.000 |
| three_state_enable cell_fall | 2 | 1.193 | 2 | 0.985 |
| three_state_enable cell_rise | 2 | 0.999 | 2 | 1.000 |
| three_state_enable fall_transition | 2 | 1.011 | 2 | 1.013 |
| three_state_enable rise_transition | 2 | 1.002 | 2 | 1.001 |

| corner | points | failing |
|---|---|---|
| tt_025C_1v80 | 4338 | 24 |
| ss_100C_1v60 | 4338 | 34 |

## Coverage

The entry types that an independent draw of points did not reach (issue 49), each with its points
at both corners (targets.toml: none may be 0), then every entry type by cell family (the module of
kompa/cells/ that describes the cell).

| entry type | tt_025C_1v80: points | tt_025C_1v80: failing | ss_100C_1v60: points | ss_100C_1v60: failing |
|---|---|---|---|---|
| the clock gate's CLK pulse width (dlclkp_1) | 1 | 0 | 1 | 0 |
| setup of the flip-flops other than dfxtp_1 | 14 | 0 | 14 | 0 |
| hold of the flip-flops other than dfxtp_1 | 14 | 0 | 14 | 0 |
| recovery | 3 | 0 | 3 | 0 |
| removal | 3 | 0 | 3 | 0 |
| RESET_B and SET_B pulse widths | 3 | 0 | 3 | 0 |
| clear arcs | 6 | 0 | 6 | 0 |
| preset arcs | 2 | 0 | 2 | 0 |
| internal energy of the sequential cells | 44 | 0 | 44 | 0 |
| internal energy of the clocked (dynamic) cells | 45 | 0 | 45 | 0 |
| three-state disable transitions | 4 | 0 | 4 | 0 |
| constraint tables of the clocked (dynamic) cells | 37 | 0 | 37 | 0 |

| family | entry type | tt_025C_1v80: points | ss_100C_1v60: points |
|---|---|---|---|
| arith | capacitance | 23 | 23 |
| arith | cell_fall | 112 | 112 |
| arith | cell_leakage_power | 7 | 7 |
| arith | cell_rise | 112 | 112 |
| arith | fall_capacitance | 23 | 23 |
| arith | fall_power | 112 | 112 |
| arith | fall_transition | 112 | 112 |
| arith | leakage_power | 108 | 108 |
| arith | rise_capacitance | 23 | 23 |
| arith | rise_power | 112 | 112 |
| arith | rise_transition | 112 | 112 |
| complex | capacitance | 50 | 50 |
| complex | cell_fall | 118 | 118 |
| complex | cell_leakage_power | 14 | 14 |
| complex | cell_rise | 118 | 118 |
| complex | fall_capacitance | 50 | 50 |
| complex | fall_power | 118 | 118 |
| complex | fall_transition | 118 | 118 |
| complex | leakage_power | 176 | 176 |
| complex | rise_capacitance | 50 | 50 |
| complex | rise_power | 118 | 118 |
| complex | rise_transition | 118 | 118 |
| drive | capacitance | 13 | 13 |
| drive | cell_fall | 13 | 13 |
| drive | cell_leakage_power | 14 | 14 |
| drive | cell_rise | 13 | 13 |
| drive | fall_capacitance | 13 | 13 |
| drive | fall_power | 13 | 13 |
| drive | fall_transition | 13 | 13 |
| drive | leakage_power | 26 | 26 |
| drive | rise_capacitance | 13 | 13 |
| drive | rise_power | 13 | 13 |
| drive | rise_transition | 13 | 13 |
| dynamic | capacitance | 46 | 46 |
| dynamic | cell_fall | 5 | 5 |
| dynamic | cell_leakage_power | 6 | 6 |
| dynamic | cell_rise | 36 | 36 |
| dynamic | fall_capacitance | 46 | 46 |
| dynamic | fall_power | 9 | 9 |
| dynamic | fall_transition | 5 | 5 |
| dynamic | falling_edge cell_fall | 2 | 2 |
| dynamic | falling_edge fall_transition | 2 | 2 |
| dynamic | leakage_power | 390 | 390 |
| dynamic | non_seq_hold_rising rise_constraint | 2 | 2 |
| dynamic | rise_capacitance | 46 | 46 |
| dynamic | rise_power | 36 | 36 |
| dynamic | rise_transition | 36 | 36 |
| dynamic | rising_edge cell_fall | 2 | 2 |
| dynamic | rising_edge fall_transition | 2 | 2 |
| dynamic | setup_rising fall_constraint | 35 | 35 |
| logic | capacitance | 48 | 48 |
| logic | cell_fall | 48 | 48 |
| logic | cell_leakage_power | 18 | 18 |
| logic | cell_rise | 48 | 48 |
| logic | fall_capacitance | 48 | 48 |
| logic | fall_power | 48 | 48 |
| logic | fall_transition | 48 | 48 |
| logic | leakage_power | 136 | 136 |
| logic | rise_capacitance | 48 | 48 |
| logic | rise_power | 48 | 48 |
| logic | rise_transition | 48 | 48 |
| seq | capacitance | 22 | 22 |
| seq | cell_fall | 2 | 2 |
| seq | cell_leakage_power | 9 | 9 |
| seq | cell_rise | 2 | 2 |
| seq | clear cell_fall | 2 | 2 |
| seq | clear cell_rise | 1 | 1 |
| seq | clear fall_transition | 2 | 2 |
| seq | clear rise_transition | 1 | 1 |
| seq | fall_capacitance | 22 | 22 |
| seq | fall_power | 22 | 22 |
| seq | fall_transition | 2 | 2 |
| seq | hold_falling fall_constraint | 1 | 1 |
| seq | hold_falling rise_constraint | 1 | 1 |
| seq | hold_rising fall_constraint | 9 | 9 |
| seq | hold_rising rise_constraint | 9 | 9 |
| seq | leakage_power | 88 | 88 |
| seq | min_pulse_width fall_constraint | 11 | 11 |
| seq | min_pulse_width rise_constraint | 8 | 8 |
| seq | preset cell_rise | 1 | 1 |
| seq | preset rise_transition | 1 | 1 |
| seq | recovery_rising rise_constraint | 3 | 3 |
| seq | removal_rising rise_constraint | 3 | 3 |
| seq | rise_capacitance | 22 | 22 |
| seq | rise_power | 22 | 22 |
| seq | rise_transition | 2 | 2 |
| seq | rising_edge cell_fall | 9 | 9 |
| seq | rising_edge cell_rise | 9 | 9 |
| seq | rising_edge fall_transition | 9 | 9 |
| seq | rising_edge rise_transition | 9 | 9 |
| seq | setup_falling fall_constraint | 1 | 1 |
| seq | setup_falling rise_constraint | 1 | 1 |
| seq | setup_rising fall_constraint | 9 | 9 |
| seq | setup_rising rise_constraint | 9 | 9 |
| sleep | capacitance | 2 | 2 |
| sleep | cell_fall | 4 | 4 |
| sleep | cell_leakage_power | 1 | 1 |
| sleep | cell_rise | 4 | 4 |
| sleep | fall_capacitance | 2 | 2 |
| sleep | fall_power | 4 | 4 |
| sleep | fall_transition | 4 | 4 |
| sleep | leakage_power | 4 | 4 |
| sleep | rise_capacitance | 2 | 2 |
| sleep | rise_power | 4 | 4 |
| sleep | rise_transition | 4 | 4 |
| support | capacitance | 2 | 2 |
| support | cell_fall | 2 | 2 |
| support | cell_leakage_power | 5 | 5 |
| support | cell_rise | 2 | 2 |
| support | fall_capacitance | 2 | 2 |
| support | fall_power | 2 | 2 |
| support | fall_transition | 2 | 2 |
| support | leakage_power | 4 | 4 |
| support | rise_capacitance | 2 | 2 |
| support | rise_power | 2 | 2 |
| support | rise_transition | 2 | 2 |
| tristate | capacitance | 4 | 4 |
| tristate | cell_fall | 2 | 2 |
| tristate | cell_leakage_power | 2 | 2 |
| tristate | cell_rise | 2 | 2 |
| tristate | fall_capacitance | 4 | 4 |
| tristate | fall_power | 6 | 6 |
| tristate | fall_transition | 2 | 2 |
| tristate | leakage_power | 8 | 8 |
| tristate | rise_capacitance | 4 | 4 |
| tristate | rise_power | 6 | 6 |
| tristate | rise_transition | 2 | 2 |
| tristate | three_state_disable cell_fall | 2 | 2 |
| tristate | three_state_disable cell_rise | 2 | 2 |
| tristate | three_state_disable fall_transition | 2 | 2 |
| tristate | three_state_disable rise_transition | 2 | 2 |
| tristate | three_state_enable cell_fall | 2 | 2 |
| tristate | three_state_enable cell_rise | 2 | 2 |
| tristate | three_state_enable fall_transition | 2 | 2 |
| tristate | three_state_enable rise_transition | 2 | 2 |
| xor | capacitance | 18 | 18 |
| xor | cell_fall | 72 | 72 |
| xor | cell_leakage_power | 7 | 7 |
| xor | cell_rise | 72 | 72 |
| xor | fall_capacitance | 18 | 18 |
| xor | fall_power | 72 | 72 |
| xor | fall_transition | 72 | 72 |
| xor | leakage_power | 48 | 48 |
| xor | rise_capacitance | 18 | 18 |
| xor | rise_power | 72 | 72 |
| xor | rise_transition | 72 | 72 |


Failing points:

- libcheck: FAIL kompa__a211oi_1 pin Y fall_power (related A1, internal_power) tt_025C_1v80 point [6,6] input_transition_time 1.5, total_output_net_capacitance 0.08: Liberty 0.0049381, deck 0.00600689 pJ (0.822x, tolerance 15 %)
- libcheck: FAIL kompa__a211oi_1 pin Y fall_power (related A2, internal_power) tt_025C_1v80 point [6,0] input_transition_time 1.5, total_output_net_capacitance 0.0005: Liberty 0.0046902, deck 0.00553057 pJ (0.848x, tolerance 15 %)
- libcheck: FAIL kompa__a211oi_1 pin Y fall_power (related B1, internal_power, when !A1&A2&!C1) tt_025C_1v80 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.001676, deck 0.0019989 pJ (0.838x, tolerance 15 %)
- libcheck: FAIL kompa__a211oi_1 pin Y fall_power (related B1, internal_power, when A1&!A2&!C1) tt_025C_1v80 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty 0.0010947, deck 0.00136951 pJ (0.799x, tolerance 15 %)
- libcheck: FAIL kompa__a21oi_1 pin Y fall_power (related A1, internal_power) tt_025C_1v80 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.0029803, deck 0.00352127 pJ (0.846x, tolerance 15 %)
- libcheck: FAIL kompa__a21oi_1 pin Y fall_power (related A2, internal_power) tt_025C_1v80 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty 0.0021581, deck 0.00262507 pJ (0.822x, tolerance 15 %)
- libcheck: FAIL kompa__a21oi_2 pin Y fall_power (related A1, internal_power) tt_025C_1v80 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.16: Liberty 0.0039829, deck 0.00506126 pJ (0.787x, tolerance 15 %)
- libcheck: FAIL kompa__a21oi_2 pin Y fall_power (related A2, internal_power) tt_025C_1v80 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.012649: Liberty 0.0023538, deck 0.0032933 pJ (0.715x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B1, internal_power, when !A1_N&A2_N&B2) tt_025C_1v80 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.0029702, deck 0.00352109 pJ (0.844x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B1, internal_power, when A1_N&!A2_N&B2) tt_025C_1v80 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty 0.0020356, deck 0.0025117 pJ (0.810x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B1, internal_power, when A1_N&A2_N&B2) tt_025C_1v80 point [6,6] input_transition_time 1.5, total_output_net_capacitance 0.08: Liberty 0.0022876, deck 0.00282422 pJ (0.810x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B2, internal_power, when !A1_N&A2_N&B1) tt_025C_1v80 point [6,0] input_transition_time 1.5, total_output_net_capacitance 0.0005: Liberty 0.0020165, deck 0.00245864 pJ (0.820x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B2, internal_power, when A1_N&A2_N&B1) tt_025C_1v80 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.0030325, deck 0.00357113 pJ (0.849x, tolerance 15 %)
- libcheck: FAIL kompa__fa_1 pin SUM rise_power (related B, internal_power, when A&CIN) tt_025C_1v80 point [0,0] input_transition_time 0.01, total_output_net_capacitance 0.0005: Liberty -0.0014538, deck -0.000699138 pJ (2.079x, tolerance 15 %)
- libcheck: FAIL kompa__nor2_1 pin Y fall_power (related A, internal_power) tt_025C_1v80 point [0,0] input_transition_time 0.01, total_output_net_capacitance 0.0005: Liberty 0.0011415, deck 0.00137187 pJ (0.832x, tolerance 15 %)
- libcheck: FAIL kompa__nor2_2 pin Y fall_power (related A, internal_power) tt_025C_1v80 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.012649: Liberty 0.0009647, deck 0.00146804 pJ (0.657x, tolerance 15 %)
- libcheck: FAIL kompa__nor2_4 pin Y fall_power (related A, internal_power) tt_025C_1v80 point [6,0] input_transition_time 1.5, total_output_net_capacitance 0.002: Liberty 0.0023649, deck 0.00311602 pJ (0.759x, tolerance 15 %)
- libcheck: FAIL kompa__nor3_1 pin Y fall_power (related A, internal_power) tt_025C_1v80 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.0040682, deck 0.00488162 pJ (0.833x, tolerance 15 %)
- libcheck: FAIL kompa__nor3_1 pin Y fall_power (related B, internal_power) tt_025C_1v80 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty 0.0012278, deck 0.00150718 pJ (0.815x, tolerance 15 %)
- libcheck: FAIL kompa__xor2_1 pin X fall_power (related A, internal_power, when B) tt_025C_1v80 point [4,0] input_transition_time 0.28231, total_output_net_capacitance 0.0005: Liberty -0.0009299, deck -0.000644616 pJ (1.443x, tolerance 15 %)
- libcheck: FAIL kompa__xor2_1 pin X fall_power (related B, internal_power, when A) tt_025C_1v80 point [6,6] input_transition_time 1.5, total_output_net_capacitance 0.08: Liberty 0.0007612, deck 0.00101585 pJ (0.749x, tolerance 15 %)
- libcheck: FAIL kompa__xor2_2 pin X fall_power (related A, internal_power, when B) tt_025C_1v80 point [0,0] input_transition_time 0.01, total_output_net_capacitance 0.001: Liberty -0.0006636, deck -0.000153594 pJ (4.320x, tolerance 15 %)
- libcheck: FAIL kompa__xor2_2 pin X fall_power (related B, internal_power, when A) tt_025C_1v80 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.012649: Liberty 0.0012599, deck 0.00169841 pJ (0.742x, tolerance 15 %)
- libcheck: FAIL kompa__xor2l_1 pin X fall_power (related B, internal_power, when A) tt_025C_1v80 point [4,0] input_transition_time 0.28231, total_output_net_capacitance 0.0005: Liberty -0.0009133, deck -0.000594086 pJ (1.537x, tolerance 15 %)
- libcheck: FAIL kompa__a211oi_1 pin Y fall_power (related A1, internal_power) ss_100C_1v60 point [6,6] input_transition_time 1.5, total_output_net_capacitance 0.08: Liberty 0.004556, deck 0.00567302 pJ (0.803x, tolerance 15 %)
- libcheck: FAIL kompa__a211oi_1 pin Y fall_power (related A2, internal_power) ss_100C_1v60 point [6,0] input_transition_time 1.5, total_output_net_capacitance 0.0005: Liberty 0.0040299, deck 0.00501734 pJ (0.803x, tolerance 15 %)
- libcheck: FAIL kompa__a211oi_1 pin Y fall_power (related B1, internal_power, when !A1&!A2&!C1) ss_100C_1v60 point [0,0] input_transition_time 0.01, total_output_net_capacitance 0.0005: Liberty 0.0015478, deck 0.00185258 pJ (0.835x, tolerance 15 %)
- libcheck: FAIL kompa__a211oi_1 pin Y fall_power (related B1, internal_power, when !A1&A2&!C1) ss_100C_1v60 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.001751, deck 0.00209293 pJ (0.837x, tolerance 15 %)
- libcheck: FAIL kompa__a211oi_1 pin Y fall_power (related B1, internal_power, when A1&!A2&!C1) ss_100C_1v60 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty 0.00137, deck 0.0017009 pJ (0.805x, tolerance 15 %)
- libcheck: FAIL kompa__a21oi_1 pin Y fall_power (related A1, internal_power) ss_100C_1v60 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.0029146, deck 0.00348052 pJ (0.837x, tolerance 15 %)
- libcheck: FAIL kompa__a21oi_1 pin Y fall_power (related A2, internal_power) ss_100C_1v60 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty 0.0022352, deck 0.0027993 pJ (0.798x, tolerance 15 %)
- libcheck: FAIL kompa__a21oi_2 pin Y fall_power (related A1, internal_power) ss_100C_1v60 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.16: Liberty 0.0041324, deck 0.00525845 pJ (0.786x, tolerance 15 %)
- libcheck: FAIL kompa__a21oi_2 pin Y fall_power (related A2, internal_power) ss_100C_1v60 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.012649: Liberty 0.0027759, deck 0.00392005 pJ (0.708x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B1, internal_power, when !A1_N&A2_N&B2) ss_100C_1v60 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.0029076, deck 0.00348089 pJ (0.835x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B1, internal_power, when A1_N&!A2_N&B2) ss_100C_1v60 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty 0.0021621, deck 0.00272626 pJ (0.793x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B1, internal_power, when A1_N&A2_N&B2) ss_100C_1v60 point [6,6] input_transition_time 1.5, total_output_net_capacitance 0.08: Liberty 0.002298, deck 0.00286539 pJ (0.802x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B2, internal_power, when !A1_N&A2_N&B1) ss_100C_1v60 point [6,0] input_transition_time 1.5, total_output_net_capacitance 0.0005: Liberty 0.0017975, deck 0.00229541 pJ (0.783x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B2, internal_power, when A1_N&!A2_N&B1) ss_100C_1v60 point [0,0] input_transition_time 0.01, total_output_net_capacitance 0.0005: Liberty 0.0026041, deck 0.00312317 pJ (0.834x, tolerance 15 %)
- libcheck: FAIL kompa__a2bb2oi_1 pin Y fall_power (related B2, internal_power, when A1_N&A2_N&B1) ss_100C_1v60 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.0029609, deck 0.00352239 pJ (0.841x, tolerance 15 %)
- libcheck: FAIL kompa__fa_1 pin SUM rise_power (related A, internal_power, when !B&!CIN) ss_100C_1v60 point [6,6] input_transition_time 1.5, total_output_net_capacitance 0.08: Liberty -0.0027189, deck -0.00228563 pJ (1.190x, tolerance 15 %)
- libcheck: FAIL kompa__fa_1 pin SUM rise_power (related B, internal_power, when !A&!CIN) ss_100C_1v60 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty -0.0016097, deck -0.00122607 pJ (1.313x, tolerance 15 %)
- libcheck: FAIL kompa__fa_1 pin SUM rise_power (related B, internal_power, when A&CIN) ss_100C_1v60 point [6,0] input_transition_time 1.5, total_output_net_capacitance 0.0005: Liberty -0.0024702, deck -0.00163462 pJ (1.511x, tolerance 15 %)
- libcheck: FAIL kompa__ha_1 pin SUM rise_power (related A, internal_power, when !B) ss_100C_1v60 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty 0.0007335, deck 0.000906469 pJ (0.809x, tolerance 15 %)
- libcheck: FAIL kompa__ha_1 pin SUM rise_power (related B, internal_power, when !A) ss_100C_1v60 point [6,0] input_transition_time 1.5, total_output_net_capacitance 0.0005: Liberty 0.000971, deck 0.00151337 pJ (0.642x, tolerance 15 %)
- libcheck: FAIL kompa__nor2_1 pin Y fall_power (related A, internal_power) ss_100C_1v60 point [0,0] input_transition_time 0.01, total_output_net_capacitance 0.0005: Liberty 0.0012991, deck 0.00158814 pJ (0.818x, tolerance 15 %)
- libcheck: FAIL kompa__nor2_2 pin Y fall_power (related A, internal_power) ss_100C_1v60 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.012649: Liberty 0.0017336, deck 0.00233608 pJ (0.742x, tolerance 15 %)
- libcheck: FAIL kompa__nor2_4 pin Y fall_power (related A, internal_power) ss_100C_1v60 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.32: Liberty 0.0039957, deck 0.00527677 pJ (0.757x, tolerance 15 %)
- libcheck: FAIL kompa__nor3_1 pin Y fall_power (related A, internal_power) ss_100C_1v60 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.0038095, deck 0.00467395 pJ (0.815x, tolerance 15 %)
- libcheck: FAIL kompa__nor3_1 pin Y fall_power (related B, internal_power) ss_100C_1v60 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty 0.0014781, deck 0.00181402 pJ (0.815x, tolerance 15 %)
- libcheck: FAIL kompa__nor4_1 pin Y fall_power (related A, internal_power) ss_100C_1v60 point [6,0] input_transition_time 1.5, total_output_net_capacitance 0.0005: Liberty 0.0048647, deck 0.00599056 pJ (0.812x, tolerance 15 %)
- libcheck: FAIL kompa__nor4_1 pin Y fall_power (related B, internal_power) ss_100C_1v60 point [0,0] input_transition_time 0.01, total_output_net_capacitance 0.0005: Liberty 0.0037568, deck 0.00450819 pJ (0.833x, tolerance 15 %)
- libcheck: FAIL kompa__o22ai_1 pin Y fall_power (related A2, internal_power, when !A1&B1&!B2) ss_100C_1v60 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.0063246: Liberty 0.0026682, deck 0.00315384 pJ (0.846x, tolerance 15 %)
- libcheck: FAIL kompa__xor2_1 pin X fall_power (related A, internal_power, when B) ss_100C_1v60 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.0005667, deck 0.000822336 pJ (0.689x, tolerance 15 %)
- libcheck: FAIL kompa__xor2_1 pin X fall_power (related B, internal_power, when A) ss_100C_1v60 point [6,6] input_transition_time 1.5, total_output_net_capacitance 0.08: Liberty 0.0009777, deck 0.0012216 pJ (0.800x, tolerance 15 %)
- libcheck: FAIL kompa__xor2_2 pin X fall_power (related A, internal_power, when B) ss_100C_1v60 point [5,0] input_transition_time 0.65074, total_output_net_capacitance 0.001: Liberty -0.0012498, deck -0.000644544 pJ (1.939x, tolerance 15 %)
- libcheck: FAIL kompa__xor2_2 pin X fall_power (related B, internal_power, when A) ss_100C_1v60 point [3,3] input_transition_time 0.12247, total_output_net_capacitance 0.012649: Liberty 0.0016542, deck 0.00215933 pJ (0.766x, tolerance 15 %)
- libcheck: FAIL kompa__xor2l_1 pin X fall_power (related A, internal_power, when B) ss_100C_1v60 point [6,0] input_transition_time 1.5, total_output_net_capacitance 0.0005: Liberty -0.0022296, deck -0.00188611 pJ (1.182x, tolerance 15 %)
- libcheck: FAIL kompa__xor2l_1 pin X fall_power (related B, internal_power, when A) ss_100C_1v60 point [0,6] input_transition_time 0.01, total_output_net_capacitance 0.08: Liberty 0.0004931, deck 0.000751238 pJ (0.656x, tolerance 15 %)
