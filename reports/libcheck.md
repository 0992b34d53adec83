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
| fall_power | 406 | 1.120 | 406 | 0.917 |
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
| rise_power | 433 | 1.201 | 433 | 0.917 |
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
| tt_025C_1v80 | 4338 | 1 |
| ss_100C_1v60 | 4338 | 0 |

Failing points:

- libcheck: FAIL kompa__ha_1 pin SUM rise_power (related A, internal_power, when !B) tt_025C_1v80 point [5,6] input_transition_time 0.65074, total_output_net_capacitance 0.08: Liberty -0.0015644, deck -0.00130298 pJ (1.201x, tolerance 15 %)
