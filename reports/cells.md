# KOMPA cells: layout checks

Made by `make report` from the results of `make drc lvs sim` (build/results).
DRC: Magic drc(full), the cell between two tap cells. LVS: Magic extraction + netgen (kit setup) against lib/kompa.cdl. Vectors: ngspice tt 1.8 V 25 C on the extracted netlist with parasitic C; every input toggled under every assignment of the others. Delay: worst 50%-50% arc at 10 fF.

| cell | area (um2) | sites | DRC errors | LVS | vectors passed / total | worst delay @10 fF (ps) |
|---|---|---|---|---|---|---|
| kompa__buf_2 | 12.512 | 5 | 0 | match | 3 / 3 | 128.8 (A->X fall) |
| kompa__buf_8 | 30.029 | 12 | 0 | match | 3 / 3 | 144.3 (A->X fall) |
| kompa__ckdly_1 | 25.024 | 10 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__cmpbit_1 | 15.014 | 6 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__dbuf_1 | 27.526 | 11 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__decap4 | 10.010 | 4 | 0 | match | n/a |  |
| kompa__dor16_cp | 62.560 | 25 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__dor8_1 | 32.531 | 13 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__dor8_cp | 42.541 | 17 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__fill1 | 2.502 | 1 | 0 | match (no devices) | n/a |  |
| kompa__fill2 | 5.005 | 2 | 0 | match (no devices) | n/a |  |
| kompa__fill4 | 10.010 | 4 | 0 | match (no devices) | n/a |  |
| kompa__inv_1 | 7.507 | 3 | 0 | match | 3 / 3 | 108.3 (A->Y rise) |
| kompa__inv_4 | 15.014 | 6 | 0 | match | 3 / 3 | 47.1 (A->Y rise) |
| kompa__par4_1 | 67.565 | 27 | 0 | match | 96 / 96 | 517.9 (A->X rise) |
| kompa__tap | 2.502 | 1 | 0 | match (no devices) | n/a |  |
| kompa__tiehi | 7.507 | 3 | 0 | match | 1 / 1 |  |
| kompa__tielo | 7.507 | 3 | 0 | match | 1 / 1 |  |
| kompa__xnor2_1 | 22.522 | 9 | 0 | match | 12 / 12 | 248.5 (A->Y rise) |
| kompa__xnor2_2 | 30.029 | 12 | 0 | match | 12 / 12 | 199.7 (B->Y fall) |
| kompa__xnor3_1 | 47.546 | 19 | 0 | match | 36 / 36 | 489.9 (A->Y fall) |
| kompa__xor2_1 | 22.522 | 9 | 0 | match | 12 / 12 | 267.8 (B->X rise) |
| kompa__xor2_2 | 35.034 | 14 | 0 | match | 12 / 12 | 218.0 (A->X fall) |
| kompa__xor3_1 | 47.546 | 19 | 0 | match | 36 / 36 | 482.5 (A->X fall) |

Abutment (`make abut`): 1152 rows (every ordered pair, R0 and MY, alternate rows flipped), 0 DRC errors.
