# KOMPA cells: layout checks

Made by `make report` from the results of `make drc lvs sim` (build/results).
DRC: Magic drc(full), the cell between two tap cells. LVS: Magic extraction + netgen (kit setup) against lib/kompa.cdl. Vectors: ngspice tt 1.8 V 25 C on the extracted netlist with parasitic C; every input toggled under every assignment of the others. Delay: worst 50%-50% arc at 10 fF.

| cell | area (um2) | sites | DRC errors | LVS | vectors passed / total | worst delay @10 fF (ps) |
|---|---|---|---|---|---|---|
| kompa__a211oi_1 | 15.014 | 6 | 0 | match | 96 / 96 | 308.6 (A2->Y rise) |
| kompa__a21o_1 | 20.019 | 8 | 0 | match | 36 / 36 | 219.4 (A2->X fall) |
| kompa__a21oi_1 | 12.512 | 5 | 0 | match | 36 / 36 | 208.4 (A2->Y rise) |
| kompa__a21oi_2 | 20.019 | 8 | 0 | match | 36 / 36 | 149.0 (A2->Y rise) |
| kompa__a22o_1 | 22.522 | 9 | 0 | match | 96 / 96 | 267.3 (B2->X fall) |
| kompa__a22oi_1 | 15.014 | 6 | 0 | match | 96 / 96 | 249.0 (B2->Y rise) |
| kompa__a2bb2oi_1 | 22.522 | 9 | 0 | match | 96 / 96 | 233.0 (A1_N->Y rise) |
| kompa__and2_1 | 12.512 | 5 | 0 | match | 12 / 12 | 155.7 (A->X rise) |
| kompa__and2_2 | 15.014 | 6 | 0 | match | 12 / 12 | 152.3 (A->X fall) |
| kompa__and3_1 | 15.014 | 6 | 0 | match | 36 / 36 | 184.2 (A->X rise) |
| kompa__and4_1 | 17.517 | 7 | 0 | match | 96 / 96 | 225.3 (A->X rise) |
| kompa__buf_1 | 7.507 | 3 | 0 | match | 3 / 3 | 174.9 (A->X fall) |
| kompa__buf_16 | 32.531 | 13 | 0 | match | 3 / 3 | 101.6 (A->X fall) |
| kompa__buf_2 | 10.010 | 4 | 0 | match | 3 / 3 | 108.0 (A->X rise) |
| kompa__buf_4 | 12.512 | 5 | 0 | match | 3 / 3 | 99.2 (A->X fall) |
| kompa__buf_8 | 17.517 | 7 | 0 | match | 3 / 3 | 80.2 (A->X fall) |
| kompa__ckdly_1 | 25.024 | 10 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__clkbuf_1 | 7.507 | 3 | 0 | match | 3 / 3 | 178.1 (A->X fall) |
| kompa__clkbuf_16 | 32.531 | 13 | 0 | match | 3 / 3 | 114.6 (A->X fall) |
| kompa__clkbuf_4 | 12.512 | 5 | 0 | match | 3 / 3 | 117.4 (A->X fall) |
| kompa__clkinv_1 | 7.507 | 3 | 0 | match | 3 / 3 | 86.8 (A->Y rise) |
| kompa__clkinv_4 | 10.010 | 4 | 0 | match | 3 / 3 | 40.5 (A->Y rise) |
| kompa__cmpbit_1 | 15.014 | 6 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__conb_1 | 7.507 | 3 | 0 | match | 1 / 1 |  |
| kompa__dbuf_1 | 27.526 | 11 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__decap4 | 10.010 | 4 | 0 | match | n/a |  |
| kompa__dfrbp_1 | 72.570 | 29 | 0 | match | n/a |  |
| kompa__dfrtp_1 | 60.058 | 24 | 0 | match | n/a |  |
| kompa__dfstp_1 | 67.565 | 27 | 0 | match | n/a |  |
| kompa__dfxtp_1 | 40.038 | 16 | 0 | match | n/a |  |
| kompa__dfxtp_2 | 42.541 | 17 | 0 | match | n/a |  |
| kompa__dfxtp_4 | 47.546 | 19 | 0 | match | n/a |  |
| kompa__dlclkp_1 | 32.531 | 13 | 0 | match | n/a |  |
| kompa__dlxtp_1 | 30.029 | 12 | 0 | match | n/a |  |
| kompa__dor16_cp | 62.560 | 25 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__dor8_1 | 32.531 | 13 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__dor8_cp | 42.541 | 17 | 0 | match | clocked: reports/dynamic.md |  |
| kompa__ebufn_1 | 20.019 | 8 | 0 | match | 12 / 12 | 251.3 (A->Z rise) |
| kompa__edfxtp_1 | 65.062 | 26 | 0 | match | n/a |  |
| kompa__einvp_1 | 12.512 | 5 | 0 | match | 12 / 12 | 213.2 (A->Z rise) |
| kompa__fa_1 | 45.043 | 18 | 0 | match | 36 / 36 | 457.7 (B->SUM rise) |
| kompa__fill1 | 2.502 | 1 | 0 | match (no devices) | n/a |  |
| kompa__fill2 | 5.005 | 2 | 0 | match (no devices) | n/a |  |
| kompa__fill4 | 10.010 | 4 | 0 | match (no devices) | n/a |  |
| kompa__ha_1 | 35.034 | 14 | 0 | match | 12 / 12 | 267.1 (B->SUM rise) |
| kompa__inv_1 | 7.507 | 3 | 0 | match | 3 / 3 | 108.3 (A->Y rise) |
| kompa__inv_16 | 25.024 | 10 | 0 | match | 3 / 3 | 31.2 (A->Y rise) |
| kompa__inv_2 | 7.507 | 3 | 0 | match | 3 / 3 | 73.2 (A->Y rise) |
| kompa__inv_4 | 10.010 | 4 | 0 | match | 3 / 3 | 46.8 (A->Y rise) |
| kompa__inv_8 | 12.512 | 5 | 0 | match | 3 / 3 | 38.7 (A->Y rise) |
| kompa__maj3_1 | 20.019 | 8 | 0 | match | 36 / 36 | 241.5 (B->X fall) |
| kompa__mux2_1 | 25.024 | 10 | 0 | match | 36 / 36 | 280.5 (S->X fall) |
| kompa__mux2_4 | 30.029 | 12 | 0 | match | 36 / 36 | 335.6 (S->X fall) |
| kompa__mux2i_1 | 22.522 | 9 | 0 | match | 36 / 36 | 246.9 (S->Y rise) |
| kompa__mux4_1 | 55.053 | 22 | 0 | match | 576 / 576 | 440.1 (S0->X rise) |
| kompa__nand2_1 | 10.010 | 4 | 0 | match | 12 / 12 | 116.7 (A->Y rise) |
| kompa__nand2_2 | 15.014 | 6 | 0 | match | 12 / 12 | 86.6 (A->Y rise) |
| kompa__nand2_4 | 20.019 | 8 | 0 | match | 12 / 12 | 71.9 (A->Y rise) |
| kompa__nand3_1 | 12.512 | 5 | 0 | match | 36 / 36 | 142.7 (A->Y rise) |
| kompa__nand4_1 | 15.014 | 6 | 0 | match | 96 / 96 | 158.3 (A->Y rise) |
| kompa__nor2_1 | 10.010 | 4 | 0 | match | 12 / 12 | 175.3 (A->Y rise) |
| kompa__nor2_2 | 15.014 | 6 | 0 | match | 12 / 12 | 124.6 (A->Y rise) |
| kompa__nor2_4 | 25.024 | 10 | 0 | match | 12 / 12 | 94.0 (A->Y rise) |
| kompa__nor3_1 | 12.512 | 5 | 0 | match | 36 / 36 | 284.3 (A->Y rise) |
| kompa__nor4_1 | 15.014 | 6 | 0 | match | 96 / 96 | 424.1 (A->Y rise) |
| kompa__o211ai_1 | 15.014 | 6 | 0 | match | 96 / 96 | 279.6 (A2->Y rise) |
| kompa__o21a_1 | 20.019 | 8 | 0 | match | 36 / 36 | 227.8 (A2->X fall) |
| kompa__o21ai_1 | 12.512 | 5 | 0 | match | 36 / 36 | 215.2 (A2->Y rise) |
| kompa__o21ai_2 | 20.019 | 8 | 0 | match | 36 / 36 | 155.3 (A2->Y rise) |
| kompa__o22a_1 | 22.522 | 9 | 0 | match | 96 / 96 | 252.7 (B2->X fall) |
| kompa__o22ai_1 | 15.014 | 6 | 0 | match | 96 / 96 | 237.9 (B2->Y rise) |
| kompa__o2bb2ai_1 | 22.522 | 9 | 0 | match | 96 / 96 | 216.5 (A2_N->Y rise) |
| kompa__or2_1 | 12.512 | 5 | 0 | match | 12 / 12 | 192.8 (A->X fall) |
| kompa__or2_2 | 15.014 | 6 | 0 | match | 12 / 12 | 221.8 (A->X fall) |
| kompa__or3_1 | 15.014 | 6 | 0 | match | 36 / 36 | 299.2 (A->X fall) |
| kompa__or4_1 | 17.517 | 7 | 0 | match | 96 / 96 | 425.1 (A->X fall) |
| kompa__par4_1 | 37.536 | 15 | 0 | match | 96 / 96 | 616.6 (A->X fall) |
| kompa__tap | 2.502 | 1 | 0 | match (no devices) | n/a |  |
| kompa__tiehi | 7.507 | 3 | 0 | match | 1 / 1 |  |
| kompa__tielo | 7.507 | 3 | 0 | match | 1 / 1 |  |
| kompa__xnor2_1 | 12.512 | 5 | 0 | match | 12 / 12 | 282.4 (B->Y rise) |
| kompa__xnor2_2 | 20.019 | 8 | 0 | match | 12 / 12 | 213.7 (A->Y fall) |
| kompa__xnor3_1 | 47.546 | 19 | 0 | match | 36 / 36 | 392.6 (A->Y fall) |
| kompa__xor2_1 | 12.512 | 5 | 0 | match | 12 / 12 | 343.3 (A->X fall) |
| kompa__xor2_2 | 20.019 | 8 | 0 | match | 12 / 12 | 257.7 (A->X fall) |
| kompa__xor2l_1 | 22.522 | 9 | 0 | match | 12 / 12 | 328.9 (B->X rise) |
| kompa__xor3_1 | 47.546 | 19 | 0 | match | 36 / 36 | 396.0 (A->X fall) |

Abutment (`make abut`): 15138 rows (every ordered pair, R0 and MY, alternate rows flipped), 0 DRC errors.
