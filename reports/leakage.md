# KOMPA leakage per parked state

Made by `make leakage` (`python3 -m kompa.bench.dynamic leakage`; `CELL=` re-measures some cells and
keeps the other cells' rows). ngspice operating point on the
extracted netlists (build/pex, Magic with parasitic C), kit models; leakage power = DC power from the
cell's supply (VPWR and VPB) plus every input held high, at gmin = 1e-15 S (ngspice's default 1e-12 S
would add about 1.8 pA across every junction, more than the off current being measured).
Static cells: one instance, one operating point per input state (as the Liberty's leakage_power is
measured; a deck with an instance per state converged some pA off at ff_n40C_1v95). Dynamic cells:
an instance per state; bistable dynamic nodes are steered into the named state with .nodeset; the table
lists the node voltage the operating point settled at, so a state that cannot hold shows it.
CLKd is parked with CLK (it has followed it by the time the clock is parked).

Corners: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, ff_100C_1v95 (section, temperature, VDD as named).

## Dynamic cells (this library's domino and conditional-precharge cells)

| cell | state | kind | tt_025C_1v80 (pW) | ss_100C_1v60 (pW) | ff_n40C_1v95 (pW) | ff_100C_1v95 (pW) | dn at tt (V) |
|---|---|---|---|---|---|---|---|
| kompa__cmpbit_1 | A=0 B=0, Z held high | parked | 0.3 | 11.5 | 0.0 | 66.6 | - |
| kompa__cmpbit_1 | A=0 B=1, Z held low | parked | -0.0 | -0.0 | -0.0 | -0.0 | - |
| kompa__cmpbit_1 | A=1 B=0, Z held low | parked | -0.0 | -0.0 | -0.0 | -0.0 | - |
| kompa__cmpbit_1 | A=1 B=1, Z held high | parked | 0.3 | 11.5 | 0.0 | 66.6 | - |
| kompa__dbuf_1 | CLK=0 (precharge), inputs low | parked | 2.7 | 5.4 | 9.9 | 500.0 | dn 1.800 |
| kompa__dbuf_1 | CLK=1 (evaluate), inputs low, dn high (keeper) | parked | 2.7 | 5.4 | 9.9 | 500.0 | dn 1.800 |
| kompa__dbuf_1 | CLK=1 (evaluate), inputs high, dn low | parked | 9.5 | 7.7 | 29.1 | 1001.4 | dn 0.000 |
| kompa__dbuf_1 | CLK=0, inputs high (footless: precharge fights the pull-down) | contention | 2.87e+08 | 1.31e+08 | 4.9e+08 | 4.06e+08 | dn 1.409 |
| kompa__dor8_1 | CLK=0 (precharge), inputs low | parked | 2.8 | 8.6 | 9.9 | 638.7 | dn 1.800 |
| kompa__dor8_1 | CLK=1 (evaluate), inputs low, dn high (keeper) | parked | 2.8 | 8.6 | 9.9 | 638.7 | dn 1.800 |
| kompa__dor8_1 | CLK=1 (evaluate), inputs high, dn low | parked | 9.5 | 7.7 | 29.1 | 1001.4 | dn 0.000 |
| kompa__dor8_1 | CLK=0, inputs high (footless: precharge fights the pull-down) | contention | 4.74e+08 | 2.68e+08 | 6.15e+08 | 6.14e+08 | dn 0.091 |
| kompa__dor8_cp | CLK=0, inputs low, dn high (keeper) | parked | 2.8 | 14.2 | 9.9 | 664.9 | dn 1.800 |
| kompa__dor8_cp | CLK=0, A0 high, dn low | parked | 4.2 | 13.1 | 9.3 | 148.8 | dn 0.000 |
| kompa__dor8_cp | CLK=0, inputs high, dn low | parked | 4.2 | 13.1 | 9.3 | 148.8 | dn 0.000 |
| kompa__dor8_cp | CLK=1, inputs low, dn high (keeper) | parked | 2.8 | 14.2 | 9.9 | 664.9 | dn 1.800 |
| kompa__dor8_cp | CLK=1, A0 high, dn low | parked | 6.7 | 9.5 | 16.7 | 351.0 | dn 0.000 |
| kompa__dor8_cp | CLK=1, inputs high, dn low | parked | 6.7 | 9.5 | 16.7 | 351.0 | dn 0.000 |
| kompa__dor8_cp | SLEEP, CLK=0, inputs low | sleep | 4.2 | 13.1 | 9.3 | 148.8 | dn 0.000 |
| kompa__dor8_cp | SLEEP, CLK=0, inputs high | sleep | 4.2 | 13.1 | 9.3 | 148.8 | dn 0.000 |
| kompa__dor8_cp | SLEEP, CLK=1, inputs low | sleep | 6.7 | 9.5 | 16.7 | 351.0 | dn 0.000 |
| kompa__dor8_cp | SLEEP, CLK=1, inputs high | sleep | 6.7 | 9.5 | 16.7 | 351.0 | dn 0.000 |
| kompa__dor16_cp | CLK=0, inputs low, dn high (keeper) | parked | 2.9 | 20.6 | 10.0 | 826.6 | dn 1.800 |
| kompa__dor16_cp | CLK=0, A0 high, dn low | parked | 4.1 | 9.6 | 9.3 | 128.6 | dn 0.000 |
| kompa__dor16_cp | CLK=0, inputs high, dn low | parked | 4.1 | 9.6 | 9.3 | 128.6 | dn 0.000 |
| kompa__dor16_cp | CLK=1, inputs low, dn high (keeper) | parked | 2.9 | 20.6 | 10.0 | 826.6 | dn 1.800 |
| kompa__dor16_cp | CLK=1, A0 high, dn low | parked | 6.8 | 10.1 | 19.2 | 589.8 | dn 0.000 |
| kompa__dor16_cp | CLK=1, inputs high, dn low | parked | 6.8 | 10.1 | 19.2 | 589.8 | dn 0.000 |
| kompa__dor16_cp | SLEEP, CLK=0, inputs low | sleep | 4.1 | 9.6 | 9.3 | 128.6 | dn 0.000 |
| kompa__dor16_cp | SLEEP, CLK=0, inputs high | sleep | 4.1 | 9.6 | 9.3 | 128.6 | dn 0.000 |
| kompa__dor16_cp | SLEEP, CLK=1, inputs low | sleep | 6.8 | 10.1 | 19.2 | 589.8 | dn 0.000 |
| kompa__dor16_cp | SLEEP, CLK=1, inputs high | sleep | 6.8 | 10.1 | 19.2 | 589.8 | dn 0.000 |
| kompa__ckdly_1 | CLK=0 | parked | 2.6 | 4.6 | 7.4 | 35.7 | - |
| kompa__ckdly_1 | CLK=1 | parked | 4.1 | 4.3 | 9.3 | 40.0 | - |

## Static cells

Every static cell, by the same bench, one row per input state. kompa__fill1, kompa__fill2, kompa__fill4, kompa__tap hold no devices and leak nothing. The sequential cells (dfrbp_1, dfrtp_1, dfstp_1, dfxtp_1, dfxtp_2, dfxtp_4, dlclkp_1, dlxtp_1, edfxtp_1) are not here: their leakage depends on the stored bit as well as on the inputs, and an operating point cannot set the bit; lib/kompa__<corner>.lib has it per input state and stored bit (`make seqlib`: the bit set by a transient, the supply current after 1 ms).

| cell | state | kind | tt_025C_1v80 (pW) | ss_100C_1v60 (pW) | ff_n40C_1v95 (pW) | ff_100C_1v95 (pW) | dn at tt (V) |
|---|---|---|---|---|---|---|---|
| kompa__a211oi_1 | A1=0, A2=0, B1=0, C1=0 | parked | 0.1 | 6.7 | 0.0 | 42.8 | - |
| kompa__a211oi_1 | A1=0, A2=0, B1=0, C1=1 | parked | 1.4 | 4.7 | 4.6 | 18.9 | - |
| kompa__a211oi_1 | A1=0, A2=0, B1=1, C1=0 | parked | 0.1 | 5.5 | 0.1 | 14.4 | - |
| kompa__a211oi_1 | A1=0, A2=0, B1=1, C1=1 | parked | 1.4 | 4.7 | 4.6 | 12.3 | - |
| kompa__a211oi_1 | A1=0, A2=1, B1=0, C1=0 | parked | 0.1 | 7.1 | 0.0 | 56.1 | - |
| kompa__a211oi_1 | A1=0, A2=1, B1=0, C1=1 | parked | 1.4 | 4.7 | 4.6 | 18.9 | - |
| kompa__a211oi_1 | A1=0, A2=1, B1=1, C1=0 | parked | 0.1 | 5.5 | 0.1 | 14.4 | - |
| kompa__a211oi_1 | A1=0, A2=1, B1=1, C1=1 | parked | 1.4 | 4.7 | 4.6 | 12.3 | - |
| kompa__a211oi_1 | A1=1, A2=0, B1=0, C1=0 | parked | 0.1 | 8.7 | 0.0 | 55.1 | - |
| kompa__a211oi_1 | A1=1, A2=0, B1=0, C1=1 | parked | 1.4 | 4.7 | 4.6 | 18.9 | - |
| kompa__a211oi_1 | A1=1, A2=0, B1=1, C1=0 | parked | 0.1 | 5.5 | 0.1 | 14.4 | - |
| kompa__a211oi_1 | A1=1, A2=0, B1=1, C1=1 | parked | 1.4 | 4.7 | 4.6 | 12.3 | - |
| kompa__a211oi_1 | A1=1, A2=1, B1=0, C1=0 | parked | 0.1 | 10.9 | 0.1 | 27.9 | - |
| kompa__a211oi_1 | A1=1, A2=1, B1=0, C1=1 | parked | 1.4 | 4.7 | 4.6 | 14.8 | - |
| kompa__a211oi_1 | A1=1, A2=1, B1=1, C1=0 | parked | 0.1 | 5.5 | 0.1 | 11.2 | - |
| kompa__a211oi_1 | A1=1, A2=1, B1=1, C1=1 | parked | 1.4 | 4.7 | 4.6 | 12.0 | - |
| kompa__a21o_1 | A1=0, A2=0, B1=0 | parked | 0.9 | 10.3 | 3.8 | 43.0 | - |
| kompa__a21o_1 | A1=0, A2=0, B1=1 | parked | 1.3 | 8.0 | 4.3 | 40.2 | - |
| kompa__a21o_1 | A1=0, A2=1, B1=0 | parked | 0.9 | 10.6 | 3.8 | 56.2 | - |
| kompa__a21o_1 | A1=0, A2=1, B1=1 | parked | 1.3 | 8.0 | 4.3 | 40.2 | - |
| kompa__a21o_1 | A1=1, A2=0, B1=0 | parked | 0.9 | 12.3 | 3.9 | 55.2 | - |
| kompa__a21o_1 | A1=1, A2=0, B1=1 | parked | 1.3 | 8.0 | 4.3 | 40.2 | - |
| kompa__a21o_1 | A1=1, A2=1, B1=0 | parked | 0.1 | 12.9 | 0.1 | 48.1 | - |
| kompa__a21o_1 | A1=1, A2=1, B1=1 | parked | 1.3 | 8.0 | 4.3 | 36.1 | - |
| kompa__a21oi_1 | A1=0, A2=0, B1=0 | parked | 0.0 | 6.7 | 0.0 | 27.0 | - |
| kompa__a21oi_1 | A1=0, A2=0, B1=1 | parked | 1.2 | 4.3 | 4.3 | 17.7 | - |
| kompa__a21oi_1 | A1=0, A2=1, B1=0 | parked | 0.1 | 7.0 | 0.0 | 40.2 | - |
| kompa__a21oi_1 | A1=0, A2=1, B1=1 | parked | 1.2 | 4.3 | 4.3 | 17.7 | - |
| kompa__a21oi_1 | A1=1, A2=0, B1=0 | parked | 0.1 | 8.7 | 0.0 | 39.2 | - |
| kompa__a21oi_1 | A1=1, A2=0, B1=1 | parked | 1.2 | 4.3 | 4.3 | 17.7 | - |
| kompa__a21oi_1 | A1=1, A2=1, B1=0 | parked | 0.1 | 9.2 | 0.1 | 25.6 | - |
| kompa__a21oi_1 | A1=1, A2=1, B1=1 | parked | 1.2 | 4.3 | 4.3 | 13.6 | - |
| kompa__a21oi_2 | A1=0, A2=0, B1=0 | parked | 0.1 | 10.0 | 0.0 | 49.7 | - |
| kompa__a21oi_2 | A1=0, A2=0, B1=1 | parked | 2.5 | 1.9 | 8.7 | 27.2 | - |
| kompa__a21oi_2 | A1=0, A2=1, B1=0 | parked | 0.1 | 10.6 | 0.0 | 76.2 | - |
| kompa__a21oi_2 | A1=0, A2=1, B1=1 | parked | 2.5 | 1.9 | 8.7 | 27.2 | - |
| kompa__a21oi_2 | A1=1, A2=0, B1=0 | parked | 0.1 | 13.8 | 0.0 | 74.2 | - |
| kompa__a21oi_2 | A1=1, A2=0, B1=1 | parked | 2.5 | 1.9 | 8.7 | 27.2 | - |
| kompa__a21oi_2 | A1=1, A2=1, B1=0 | parked | 0.2 | 11.7 | 0.2 | 42.9 | - |
| kompa__a21oi_2 | A1=1, A2=1, B1=1 | parked | 2.5 | 1.9 | 8.7 | 19.0 | - |
| kompa__a22o_1 | A1=0, A2=0, B1=0, B2=0 | parked | 0.9 | 6.7 | 3.8 | 27.4 | - |
| kompa__a22o_1 | A1=0, A2=0, B1=0, B2=1 | parked | 0.9 | 7.0 | 3.8 | 40.7 | - |
| kompa__a22o_1 | A1=0, A2=0, B1=1, B2=0 | parked | 0.9 | 8.6 | 3.9 | 39.7 | - |
| kompa__a22o_1 | A1=0, A2=0, B1=1, B2=1 | parked | 0.1 | 14.0 | 0.1 | 49.7 | - |
| kompa__a22o_1 | A1=0, A2=1, B1=0, B2=0 | parked | 0.9 | 6.8 | 3.8 | 38.7 | - |
| kompa__a22o_1 | A1=0, A2=1, B1=0, B2=1 | parked | 0.9 | 7.1 | 3.8 | 52.0 | - |
| kompa__a22o_1 | A1=0, A2=1, B1=1, B2=0 | parked | 0.9 | 8.8 | 3.9 | 51.0 | - |
| kompa__a22o_1 | A1=0, A2=1, B1=1, B2=1 | parked | 1.4 | 14.1 | 4.5 | 54.1 | - |
| kompa__a22o_1 | A1=1, A2=0, B1=0, B2=0 | parked | 0.9 | 12.0 | 3.9 | 41.9 | - |
| kompa__a22o_1 | A1=1, A2=0, B1=0, B2=1 | parked | 0.9 | 12.3 | 3.9 | 55.1 | - |
| kompa__a22o_1 | A1=1, A2=0, B1=1, B2=0 | parked | 0.9 | 13.9 | 3.9 | 54.1 | - |
| kompa__a22o_1 | A1=1, A2=0, B1=1, B2=1 | parked | 1.4 | 14.1 | 4.5 | 54.1 | - |
| kompa__a22o_1 | A1=1, A2=1, B1=0, B2=0 | parked | 2.5 | 12.4 | 8.7 | 57.9 | - |
| kompa__a22o_1 | A1=1, A2=1, B1=0, B2=1 | parked | 2.5 | 12.4 | 8.7 | 57.9 | - |
| kompa__a22o_1 | A1=1, A2=1, B1=1, B2=0 | parked | 2.5 | 12.4 | 8.7 | 57.9 | - |
| kompa__a22o_1 | A1=1, A2=1, B1=1, B2=1 | parked | 2.5 | 12.2 | 8.7 | 45.6 | - |
| kompa__a22oi_1 | A1=0, A2=0, B1=0, B2=0 | parked | 0.0 | 3.1 | 0.0 | 11.4 | - |
| kompa__a22oi_1 | A1=0, A2=0, B1=0, B2=1 | parked | 0.0 | 3.4 | 0.0 | 24.7 | - |
| kompa__a22oi_1 | A1=0, A2=0, B1=1, B2=0 | parked | 0.0 | 5.0 | 0.0 | 23.7 | - |
| kompa__a22oi_1 | A1=0, A2=0, B1=1, B2=1 | parked | 0.1 | 10.2 | 0.1 | 27.2 | - |
| kompa__a22oi_1 | A1=0, A2=1, B1=0, B2=0 | parked | 0.0 | 3.2 | 0.0 | 22.7 | - |
| kompa__a22oi_1 | A1=0, A2=1, B1=0, B2=1 | parked | 0.1 | 3.5 | 0.0 | 36.0 | - |
| kompa__a22oi_1 | A1=0, A2=1, B1=1, B2=0 | parked | 0.1 | 5.2 | 0.0 | 35.0 | - |
| kompa__a22oi_1 | A1=0, A2=1, B1=1, B2=1 | parked | 1.3 | 10.4 | 4.5 | 31.6 | - |
| kompa__a22oi_1 | A1=1, A2=0, B1=0, B2=0 | parked | 0.0 | 8.4 | 0.0 | 25.9 | - |
| kompa__a22oi_1 | A1=1, A2=0, B1=0, B2=1 | parked | 0.1 | 8.7 | 0.0 | 39.2 | - |
| kompa__a22oi_1 | A1=1, A2=0, B1=1, B2=0 | parked | 0.1 | 10.3 | 0.0 | 38.2 | - |
| kompa__a22oi_1 | A1=1, A2=0, B1=1, B2=1 | parked | 1.3 | 10.4 | 4.5 | 31.6 | - |
| kompa__a22oi_1 | A1=1, A2=1, B1=0, B2=0 | parked | 2.5 | 8.6 | 8.7 | 35.4 | - |
| kompa__a22oi_1 | A1=1, A2=1, B1=0, B2=1 | parked | 2.5 | 8.6 | 8.7 | 35.4 | - |
| kompa__a22oi_1 | A1=1, A2=1, B1=1, B2=0 | parked | 2.5 | 8.6 | 8.7 | 35.4 | - |
| kompa__a22oi_1 | A1=1, A2=1, B1=1, B2=1 | parked | 2.5 | 8.5 | 8.7 | 23.1 | - |
| kompa__a2bb2oi_1 | A1_N=0, A2_N=0, B1=0, B2=0 | parked | 1.3 | 8.5 | 4.4 | 58.7 | - |
| kompa__a2bb2oi_1 | A1_N=0, A2_N=0, B1=0, B2=1 | parked | 1.3 | 8.5 | 4.4 | 58.7 | - |
| kompa__a2bb2oi_1 | A1_N=0, A2_N=0, B1=1, B2=0 | parked | 1.3 | 8.5 | 4.4 | 58.7 | - |
| kompa__a2bb2oi_1 | A1_N=0, A2_N=0, B1=1, B2=1 | parked | 1.3 | 8.4 | 4.4 | 54.6 | - |
| kompa__a2bb2oi_1 | A1_N=0, A2_N=1, B1=0, B2=0 | parked | 1.3 | 11.0 | 4.4 | 44.7 | - |
| kompa__a2bb2oi_1 | A1_N=0, A2_N=1, B1=0, B2=1 | parked | 1.3 | 11.3 | 4.4 | 57.9 | - |
| kompa__a2bb2oi_1 | A1_N=0, A2_N=1, B1=1, B2=0 | parked | 1.3 | 13.0 | 4.4 | 56.9 | - |
| kompa__a2bb2oi_1 | A1_N=0, A2_N=1, B1=1, B2=1 | parked | 1.3 | 13.5 | 4.5 | 43.3 | - |
| kompa__a2bb2oi_1 | A1_N=1, A2_N=0, B1=0, B2=0 | parked | 0.1 | 11.9 | 0.1 | 40.6 | - |
| kompa__a2bb2oi_1 | A1_N=1, A2_N=0, B1=0, B2=1 | parked | 0.1 | 12.2 | 0.1 | 53.8 | - |
| kompa__a2bb2oi_1 | A1_N=1, A2_N=0, B1=1, B2=0 | parked | 0.1 | 13.8 | 0.1 | 52.8 | - |
| kompa__a2bb2oi_1 | A1_N=1, A2_N=0, B1=1, B2=1 | parked | 0.1 | 14.3 | 0.2 | 39.2 | - |
| kompa__a2bb2oi_1 | A1_N=1, A2_N=1, B1=0, B2=0 | parked | 1.3 | 11.0 | 4.4 | 38.5 | - |
| kompa__a2bb2oi_1 | A1_N=1, A2_N=1, B1=0, B2=1 | parked | 1.3 | 11.3 | 4.4 | 51.8 | - |
| kompa__a2bb2oi_1 | A1_N=1, A2_N=1, B1=1, B2=0 | parked | 1.3 | 12.9 | 4.4 | 50.8 | - |
| kompa__a2bb2oi_1 | A1_N=1, A2_N=1, B1=1, B2=1 | parked | 1.3 | 13.5 | 4.5 | 37.1 | - |
| kompa__and2_1 | A=0, B=0 | parked | 0.9 | 6.9 | 3.8 | 22.8 | - |
| kompa__and2_1 | A=0, B=1 | parked | 0.9 | 8.9 | 3.8 | 33.5 | - |
| kompa__and2_1 | A=1, B=0 | parked | 0.9 | 7.0 | 3.8 | 33.7 | - |
| kompa__and2_1 | A=1, B=1 | parked | 1.8 | 5.2 | 7.7 | 43.1 | - |
| kompa__and2_2 | A=0, B=0 | parked | 1.8 | 5.0 | 7.7 | 32.2 | - |
| kompa__and2_2 | A=0, B=1 | parked | 1.8 | 7.0 | 7.7 | 42.8 | - |
| kompa__and2_2 | A=1, B=0 | parked | 1.8 | 5.2 | 7.7 | 43.1 | - |
| kompa__and2_2 | A=1, B=1 | parked | 1.8 | 4.8 | 7.7 | 56.1 | - |
| kompa__and3_1 | A=0, B=0, C=0 | parked | 0.9 | 7.5 | 3.8 | 24.3 | - |
| kompa__and3_1 | A=0, B=0, C=1 | parked | 0.9 | 9.7 | 3.9 | 27.9 | - |
| kompa__and3_1 | A=0, B=1, C=0 | parked | 0.9 | 7.6 | 3.8 | 26.9 | - |
| kompa__and3_1 | A=0, B=1, C=1 | parked | 0.9 | 12.1 | 3.9 | 46.7 | - |
| kompa__and3_1 | A=1, B=0, C=0 | parked | 0.9 | 7.5 | 3.8 | 25.4 | - |
| kompa__and3_1 | A=1, B=0, C=1 | parked | 0.9 | 9.9 | 3.9 | 44.6 | - |
| kompa__and3_1 | A=1, B=1, C=0 | parked | 0.9 | 7.8 | 3.8 | 47.1 | - |
| kompa__and3_1 | A=1, B=1, C=1 | parked | 2.7 | 9.6 | 11.5 | 72.4 | - |
| kompa__and4_1 | A=0, B=0, C=0, D=0 | parked | 0.9 | 7.5 | 3.8 | 24.1 | - |
| kompa__and4_1 | A=0, B=0, C=0, D=1 | parked | 0.9 | 9.7 | 3.8 | 26.8 | - |
| kompa__and4_1 | A=0, B=0, C=1, D=0 | parked | 0.9 | 7.6 | 3.8 | 25.9 | - |
| kompa__and4_1 | A=0, B=0, C=1, D=1 | parked | 0.9 | 11.9 | 3.9 | 30.6 | - |
| kompa__and4_1 | A=0, B=1, C=0, D=0 | parked | 0.9 | 7.5 | 3.8 | 24.5 | - |
| kompa__and4_1 | A=0, B=1, C=0, D=1 | parked | 0.9 | 9.7 | 3.8 | 29.2 | - |
| kompa__and4_1 | A=0, B=1, C=1, D=0 | parked | 0.9 | 7.7 | 3.8 | 28.1 | - |
| kompa__and4_1 | A=0, B=1, C=1, D=1 | parked | 0.9 | 14.3 | 3.9 | 49.1 | - |
| kompa__and4_1 | A=1, B=0, C=0, D=0 | parked | 0.9 | 7.5 | 3.8 | 24.3 | - |
| kompa__and4_1 | A=1, B=0, C=0, D=1 | parked | 0.9 | 9.7 | 3.8 | 27.9 | - |
| kompa__and4_1 | A=1, B=0, C=1, D=0 | parked | 0.9 | 7.6 | 3.8 | 26.9 | - |
| kompa__and4_1 | A=1, B=0, C=1, D=1 | parked | 0.9 | 12.1 | 3.9 | 46.7 | - |
| kompa__and4_1 | A=1, B=1, C=0, D=0 | parked | 0.9 | 7.5 | 3.8 | 25.4 | - |
| kompa__and4_1 | A=1, B=1, C=0, D=1 | parked | 0.9 | 9.9 | 3.9 | 44.6 | - |
| kompa__and4_1 | A=1, B=1, C=1, D=0 | parked | 0.9 | 7.8 | 3.8 | 47.1 | - |
| kompa__and4_1 | A=1, B=1, C=1, D=1 | parked | 3.6 | 7.7 | 15.4 | 81.7 | - |
| kompa__buf_1 | A=0 | parked | 1.1 | 7.2 | 3.2 | 151.7 | - |
| kompa__buf_1 | A=1 | parked | 2.9 | 8.5 | 6.4 | 58.0 | - |
| kompa__buf_16 | A=0 | parked | 18.8 | 22.7 | 57.9 | 1062.8 | - |
| kompa__buf_16 | A=1 | parked | 7.2 | 22.4 | 21.7 | 561.2 | - |
| kompa__buf_2 | A=0 | parked | 5.4 | 15.5 | 16.5 | 683.5 | - |
| kompa__buf_2 | A=1 | parked | 5.4 | 15.5 | 16.5 | 683.5 | - |
| kompa__buf_4 | A=0 | parked | 4.4 | 9.7 | 12.2 | 261.4 | - |
| kompa__buf_4 | A=1 | parked | 2.3 | 12.2 | 6.1 | 193.6 | - |
| kompa__buf_8 | A=0 | parked | 6.5 | 17.8 | 17.4 | 418.4 | - |
| kompa__buf_8 | A=1 | parked | 4.5 | 17.2 | 11.6 | 354.0 | - |
| kompa__clkbuf_1 | A=0 | parked | 1.1 | 7.2 | 3.2 | 151.7 | - |
| kompa__clkbuf_1 | A=1 | parked | 3.0 | 12.3 | 6.4 | 69.8 | - |
| kompa__clkbuf_16 | A=0 | parked | 9.8 | 20.7 | 34.2 | 200.5 | - |
| kompa__clkbuf_16 | A=1 | parked | 4.4 | 37.7 | 12.9 | 287.8 | - |
| kompa__clkbuf_4 | A=0 | parked | 3.2 | 6.1 | 9.7 | 54.6 | - |
| kompa__clkbuf_4 | A=1 | parked | 1.7 | 9.8 | 4.8 | 65.1 | - |
| kompa__clkinv_1 | A=0 | parked | 0.2 | 6.9 | 0.0 | 38.0 | - |
| kompa__clkinv_1 | A=1 | parked | 1.1 | 4.0 | 4.1 | 16.9 | - |
| kompa__clkinv_4 | A=0 | parked | 0.1 | 4.1 | 0.0 | 41.0 | - |
| kompa__clkinv_4 | A=1 | parked | 4.2 | 4.4 | 11.6 | 215.0 | - |
| kompa__conb_1 | (no inputs) | parked | -0.0 | 0.0 | 0.0 | -0.0 | - |
| kompa__decap4 | (no inputs) | parked | -0.0 | 0.0 | 0.0 | 0.0 | - |
| kompa__ebufn_1 | A=0, TE_B=0 | parked | 1.0 | 13.9 | 3.7 | 73.8 | - |
| kompa__ebufn_1 | A=0, TE_B=1 | parked | 1.0 | 13.7 | 3.7 | 61.6 | - |
| kompa__ebufn_1 | A=1, TE_B=0 | parked | 0.7 | 10.1 | 3.1 | 55.3 | - |
| kompa__ebufn_1 | A=1, TE_B=1 | parked | 1.4 | 9.8 | 6.8 | 37.6 | - |
| kompa__einvp_1 | A=0, TE=0 | parked | 0.0 | 6.7 | 0.0 | 26.9 | - |
| kompa__einvp_1 | A=0, TE=1 | parked | 0.8 | 7.0 | 3.7 | 35.8 | - |
| kompa__einvp_1 | A=1, TE=0 | parked | 0.0 | 6.9 | 0.0 | 28.1 | - |
| kompa__einvp_1 | A=1, TE=1 | parked | 1.6 | 6.9 | 7.4 | 31.4 | - |
| kompa__fa_1 | A=0, B=0, CIN=0 | parked | 2.8 | 20.1 | 9.0 | 98.4 | - |
| kompa__fa_1 | A=0, B=0, CIN=1 | parked | 2.8 | 19.8 | 9.1 | 101.2 | - |
| kompa__fa_1 | A=0, B=1, CIN=0 | parked | 2.8 | 14.1 | 9.1 | 98.0 | - |
| kompa__fa_1 | A=0, B=1, CIN=1 | parked | 2.8 | 14.5 | 9.0 | 98.1 | - |
| kompa__fa_1 | A=1, B=0, CIN=0 | parked | 4.2 | 15.0 | 13.6 | 101.5 | - |
| kompa__fa_1 | A=1, B=0, CIN=1 | parked | 4.0 | 15.3 | 13.3 | 101.2 | - |
| kompa__fa_1 | A=1, B=1, CIN=0 | parked | 2.8 | 21.9 | 9.1 | 104.7 | - |
| kompa__fa_1 | A=1, B=1, CIN=1 | parked | 4.1 | 13.0 | 13.5 | 90.7 | - |
| kompa__ha_1 | A=0, B=0 | parked | 1.8 | 11.7 | 7.7 | 78.8 | - |
| kompa__ha_1 | A=0, B=1 | parked | 1.6 | 23.2 | 5.0 | 111.3 | - |
| kompa__ha_1 | A=1, B=0 | parked | 1.2 | 22.0 | 3.9 | 116.9 | - |
| kompa__ha_1 | A=1, B=1 | parked | 2.2 | 16.1 | 8.9 | 73.1 | - |
| kompa__inv_1 | A=0 | parked | 0.2 | 6.9 | 0.0 | 38.0 | - |
| kompa__inv_1 | A=1 | parked | 2.7 | 3.9 | 9.9 | 478.9 | - |
| kompa__inv_16 | A=0 | parked | 0.2 | 12.8 | 0.0 | 185.2 | - |
| kompa__inv_16 | A=1 | parked | 18.7 | 15.8 | 57.8 | 990.9 | - |
| kompa__inv_2 | A=0 | parked | 0.0 | 3.4 | 0.0 | 18.6 | - |
| kompa__inv_2 | A=1 | parked | 2.4 | 5.4 | 7.5 | 134.5 | - |
| kompa__inv_4 | A=0 | parked | 0.0 | 3.0 | 0.0 | 30.8 | - |
| kompa__inv_4 | A=1 | parked | 4.7 | 3.9 | 14.5 | 247.7 | - |
| kompa__inv_8 | A=0 | parked | 0.3 | 12.8 | 0.0 | 139.1 | - |
| kompa__inv_8 | A=1 | parked | 6.5 | 10.8 | 18.3 | 333.6 | - |
| kompa__maj3_1 | A=0, B=0, C=0 | parked | 1.2 | 7.4 | 4.4 | 29.9 | - |
| kompa__maj3_1 | A=0, B=0, C=1 | parked | 1.3 | 12.5 | 4.4 | 55.9 | - |
| kompa__maj3_1 | A=0, B=1, C=0 | parked | 1.3 | 7.8 | 4.4 | 53.7 | - |
| kompa__maj3_1 | A=0, B=1, C=1 | parked | 1.3 | 6.2 | 4.4 | 43.2 | - |
| kompa__maj3_1 | A=1, B=0, C=0 | parked | 1.3 | 9.5 | 4.4 | 52.7 | - |
| kompa__maj3_1 | A=1, B=0, C=1 | parked | 2.5 | 5.4 | 8.7 | 47.3 | - |
| kompa__maj3_1 | A=1, B=1, C=0 | parked | 1.3 | 10.2 | 4.5 | 49.0 | - |
| kompa__maj3_1 | A=1, B=1, C=1 | parked | 2.5 | 5.3 | 8.7 | 37.1 | - |
| kompa__mux2_1 | A0=0, A1=0, S=0 | parked | 1.0 | 10.6 | 3.9 | 61.2 | - |
| kompa__mux2_1 | A0=0, A1=0, S=1 | parked | 1.8 | 10.6 | 7.7 | 56.7 | - |
| kompa__mux2_1 | A0=0, A1=1, S=0 | parked | 1.0 | 12.5 | 3.9 | 73.5 | - |
| kompa__mux2_1 | A0=0, A1=1, S=1 | parked | 1.0 | 17.6 | 4.0 | 65.7 | - |
| kompa__mux2_1 | A0=1, A1=0, S=0 | parked | 2.5 | 16.1 | 8.7 | 80.4 | - |
| kompa__mux2_1 | A0=1, A1=0, S=1 | parked | 1.8 | 15.9 | 7.7 | 71.1 | - |
| kompa__mux2_1 | A0=1, A1=1, S=0 | parked | 2.5 | 16.1 | 8.7 | 80.4 | - |
| kompa__mux2_1 | A0=1, A1=1, S=1 | parked | 2.3 | 17.7 | 8.3 | 70.1 | - |
| kompa__mux2_4 | A0=0, A1=0, S=0 | parked | 4.0 | 13.4 | 13.3 | 95.3 | - |
| kompa__mux2_4 | A0=0, A1=0, S=1 | parked | 5.2 | 14.2 | 17.8 | 88.6 | - |
| kompa__mux2_4 | A0=0, A1=1, S=0 | parked | 4.0 | 15.3 | 13.3 | 107.5 | - |
| kompa__mux2_4 | A0=0, A1=1, S=1 | parked | 1.5 | 21.8 | 4.6 | 120.4 | - |
| kompa__mux2_4 | A0=1, A1=0, S=0 | parked | 2.6 | 19.5 | 8.7 | 137.2 | - |
| kompa__mux2_4 | A0=1, A1=0, S=1 | parked | 5.3 | 19.5 | 17.8 | 103.1 | - |
| kompa__mux2_4 | A0=1, A1=1, S=0 | parked | 2.6 | 19.5 | 8.7 | 137.2 | - |
| kompa__mux2_4 | A0=1, A1=1, S=1 | parked | 2.7 | 22.0 | 9.0 | 124.7 | - |
| kompa__mux2i_1 | A0=0, A1=0, S=0 | parked | 0.1 | 7.0 | 0.0 | 45.3 | - |
| kompa__mux2i_1 | A0=0, A1=0, S=1 | parked | 0.9 | 7.0 | 3.8 | 40.7 | - |
| kompa__mux2i_1 | A0=0, A1=1, S=0 | parked | 0.1 | 8.9 | 0.0 | 57.5 | - |
| kompa__mux2i_1 | A0=0, A1=1, S=1 | parked | 1.0 | 13.8 | 4.0 | 43.2 | - |
| kompa__mux2i_1 | A0=1, A1=0, S=0 | parked | 2.5 | 12.4 | 8.7 | 57.9 | - |
| kompa__mux2i_1 | A0=1, A1=0, S=1 | parked | 0.9 | 12.3 | 3.9 | 55.1 | - |
| kompa__mux2i_1 | A0=1, A1=1, S=0 | parked | 2.5 | 12.4 | 8.7 | 57.9 | - |
| kompa__mux2i_1 | A0=1, A1=1, S=1 | parked | 2.2 | 14.0 | 8.3 | 47.6 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=0, A3=0, S0=0, S1=0 | parked | 2.6 | 22.5 | 8.7 | 125.9 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=0, A3=0, S0=0, S1=1 | parked | 2.3 | 24.2 | 8.4 | 115.6 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=0, A3=0, S0=1, S1=0 | parked | 3.5 | 22.7 | 12.6 | 123.3 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=0, A3=0, S0=1, S1=1 | parked | 3.2 | 24.4 | 12.2 | 112.9 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=0, A3=1, S0=0, S1=0 | parked | 2.6 | 24.5 | 8.7 | 138.1 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=0, A3=1, S0=0, S1=1 | parked | 2.4 | 26.1 | 8.4 | 127.8 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=0, A3=1, S0=1, S1=0 | parked | 3.5 | 29.6 | 12.7 | 125.8 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=0, A3=1, S0=1, S1=1 | parked | 2.0 | 29.5 | 7.8 | 123.0 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=1, A3=0, S0=0, S1=0 | parked | 5.0 | 27.9 | 17.4 | 138.6 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=1, A3=0, S0=0, S1=1 | parked | 3.5 | 27.8 | 12.6 | 135.8 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=1, A3=0, S0=1, S1=0 | parked | 3.5 | 28.0 | 12.6 | 137.7 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=1, A3=0, S0=1, S1=1 | parked | 3.2 | 29.7 | 12.2 | 127.4 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=1, A3=1, S0=0, S1=0 | parked | 5.0 | 27.9 | 17.4 | 138.6 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=1, A3=1, S0=0, S1=1 | parked | 3.5 | 27.8 | 12.6 | 135.8 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=1, A3=1, S0=1, S1=0 | parked | 4.8 | 29.7 | 17.0 | 130.2 | - |
| kompa__mux4_1 | A0=0, A1=0, A2=1, A3=1, S0=1, S1=1 | parked | 3.2 | 29.7 | 12.2 | 127.4 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=0, A3=0, S0=0, S1=0 | parked | 2.6 | 24.5 | 8.7 | 138.1 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=0, A3=0, S0=0, S1=1 | parked | 2.4 | 26.1 | 8.4 | 127.8 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=0, A3=0, S0=1, S1=0 | parked | 1.1 | 26.1 | 4.0 | 125.4 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=0, A3=0, S0=1, S1=1 | parked | 2.0 | 31.1 | 8.0 | 111.1 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=0, A3=1, S0=0, S1=0 | parked | 2.7 | 26.4 | 8.7 | 150.4 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=0, A3=1, S0=0, S1=1 | parked | 2.4 | 28.1 | 8.4 | 140.0 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=0, A3=1, S0=1, S1=0 | parked | 1.2 | 31.0 | 4.1 | 115.7 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=0, A3=1, S0=1, S1=1 | parked | 2.0 | 31.1 | 7.9 | 111.1 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=1, A3=0, S0=0, S1=0 | parked | 5.1 | 29.9 | 17.4 | 150.8 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=1, A3=0, S0=0, S1=1 | parked | 3.5 | 29.8 | 12.6 | 148.0 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=1, A3=0, S0=1, S1=0 | parked | 1.1 | 31.4 | 4.0 | 139.8 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=1, A3=0, S0=1, S1=1 | parked | 2.0 | 36.3 | 8.0 | 125.6 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=1, A3=1, S0=0, S1=0 | parked | 5.1 | 29.9 | 17.4 | 150.8 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=1, A3=1, S0=0, S1=1 | parked | 3.5 | 29.8 | 12.6 | 148.0 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=1, A3=1, S0=1, S1=0 | parked | 2.4 | 31.2 | 8.5 | 120.0 | - |
| kompa__mux4_1 | A0=0, A1=1, A2=1, A3=1, S0=1, S1=1 | parked | 3.2 | 31.2 | 12.3 | 115.5 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=0, A3=0, S0=0, S1=0 | parked | 2.6 | 24.5 | 8.7 | 138.1 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=0, A3=0, S0=0, S1=1 | parked | 3.5 | 29.4 | 12.7 | 123.9 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=0, A3=0, S0=1, S1=0 | parked | 3.5 | 28.0 | 12.6 | 137.7 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=0, A3=0, S0=1, S1=1 | parked | 3.2 | 29.7 | 12.2 | 127.4 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=0, A3=1, S0=0, S1=0 | parked | 2.7 | 26.4 | 8.7 | 150.4 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=0, A3=1, S0=0, S1=1 | parked | 3.5 | 31.4 | 12.7 | 136.1 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=0, A3=1, S0=1, S1=0 | parked | 3.5 | 34.9 | 12.7 | 140.3 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=0, A3=1, S0=1, S1=1 | parked | 2.0 | 34.8 | 7.8 | 137.5 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=1, A3=0, S0=0, S1=0 | parked | 5.0 | 27.9 | 17.4 | 138.6 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=1, A3=0, S0=0, S1=1 | parked | 5.9 | 28.0 | 21.2 | 134.0 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=1, A3=0, S0=1, S1=0 | parked | 3.5 | 33.3 | 12.6 | 152.2 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=1, A3=0, S0=1, S1=1 | parked | 3.2 | 34.9 | 12.2 | 141.9 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=1, A3=1, S0=0, S1=0 | parked | 5.0 | 27.9 | 17.4 | 138.6 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=1, A3=1, S0=0, S1=1 | parked | 5.9 | 28.0 | 21.2 | 134.0 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=1, A3=1, S0=1, S1=0 | parked | 4.8 | 35.0 | 17.0 | 144.7 | - |
| kompa__mux4_1 | A0=1, A1=0, A2=1, A3=1, S0=1, S1=1 | parked | 3.2 | 34.9 | 12.2 | 141.9 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=0, A3=0, S0=0, S1=0 | parked | 2.6 | 24.5 | 8.7 | 138.1 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=0, A3=0, S0=0, S1=1 | parked | 3.5 | 29.4 | 12.7 | 123.9 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=0, A3=0, S0=1, S1=0 | parked | 2.4 | 26.3 | 8.4 | 129.7 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=0, A3=0, S0=1, S1=1 | parked | 3.2 | 31.2 | 12.3 | 115.5 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=0, A3=1, S0=0, S1=0 | parked | 2.7 | 26.4 | 8.7 | 150.4 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=0, A3=1, S0=0, S1=1 | parked | 3.5 | 31.4 | 12.7 | 136.1 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=0, A3=1, S0=1, S1=0 | parked | 2.4 | 31.2 | 8.5 | 120.0 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=0, A3=1, S0=1, S1=1 | parked | 3.2 | 31.2 | 12.3 | 115.5 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=1, A3=0, S0=0, S1=0 | parked | 5.0 | 27.9 | 17.4 | 138.6 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=1, A3=0, S0=0, S1=1 | parked | 5.9 | 28.0 | 21.2 | 134.0 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=1, A3=0, S0=1, S1=0 | parked | 2.4 | 31.6 | 8.4 | 144.2 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=1, A3=0, S0=1, S1=1 | parked | 3.3 | 36.5 | 12.3 | 129.9 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=1, A3=1, S0=0, S1=0 | parked | 5.0 | 27.9 | 17.4 | 138.6 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=1, A3=1, S0=0, S1=1 | parked | 5.9 | 28.0 | 21.2 | 134.0 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=1, A3=1, S0=1, S1=0 | parked | 3.6 | 31.4 | 12.8 | 124.4 | - |
| kompa__mux4_1 | A0=1, A1=1, A2=1, A3=1, S0=1, S1=1 | parked | 4.5 | 31.4 | 16.7 | 119.8 | - |
| kompa__nand2_1 | A=0, B=0 | parked | 0.0 | 3.3 | 0.0 | 6.8 | - |
| kompa__nand2_1 | A=0, B=1 | parked | 0.0 | 5.3 | 0.0 | 17.5 | - |
| kompa__nand2_1 | A=1, B=0 | parked | 0.0 | 3.4 | 0.0 | 17.7 | - |
| kompa__nand2_1 | A=1, B=1 | parked | 1.8 | 1.8 | 7.7 | 25.3 | - |
| kompa__nand2_2 | A=0, B=0 | parked | 0.0 | 6.6 | 0.0 | 13.7 | - |
| kompa__nand2_2 | A=0, B=1 | parked | 0.0 | 10.5 | 0.0 | 34.9 | - |
| kompa__nand2_2 | A=1, B=0 | parked | 0.0 | 6.8 | 0.0 | 35.5 | - |
| kompa__nand2_2 | A=1, B=1 | parked | 3.5 | 9.0 | 15.4 | 57.3 | - |
| kompa__nand2_4 | A=0, B=0 | parked | 0.0 | 6.2 | 0.0 | 21.7 | - |
| kompa__nand2_4 | A=0, B=1 | parked | 0.1 | 12.7 | 0.0 | 82.9 | - |
| kompa__nand2_4 | A=1, B=0 | parked | 0.2 | 8.6 | 0.0 | 95.4 | - |
| kompa__nand2_4 | A=1, B=1 | parked | 8.1 | 15.2 | 29.7 | 117.9 | - |
| kompa__nand3_1 | A=0, B=0, C=0 | parked | 0.0 | 3.9 | 0.0 | 8.3 | - |
| kompa__nand3_1 | A=0, B=0, C=1 | parked | 0.0 | 6.1 | 0.0 | 11.9 | - |
| kompa__nand3_1 | A=0, B=1, C=0 | parked | 0.0 | 4.0 | 0.0 | 10.9 | - |
| kompa__nand3_1 | A=0, B=1, C=1 | parked | 0.0 | 8.4 | 0.0 | 30.8 | - |
| kompa__nand3_1 | A=1, B=0, C=0 | parked | 0.0 | 3.9 | 0.0 | 9.5 | - |
| kompa__nand3_1 | A=1, B=0, C=1 | parked | 0.0 | 6.3 | 0.0 | 28.6 | - |
| kompa__nand3_1 | A=1, B=1, C=0 | parked | 0.0 | 4.2 | 0.0 | 31.1 | - |
| kompa__nand3_1 | A=1, B=1, C=1 | parked | 2.6 | 5.4 | 11.5 | 41.3 | - |
| kompa__nand4_1 | A=0, B=0, C=0, D=0 | parked | 0.0 | 3.9 | 0.0 | 8.1 | - |
| kompa__nand4_1 | A=0, B=0, C=0, D=1 | parked | 0.0 | 6.1 | 0.0 | 10.9 | - |
| kompa__nand4_1 | A=0, B=0, C=1, D=0 | parked | 0.0 | 4.0 | 0.0 | 9.9 | - |
| kompa__nand4_1 | A=0, B=0, C=1, D=1 | parked | 0.0 | 8.3 | 0.0 | 14.6 | - |
| kompa__nand4_1 | A=0, B=1, C=0, D=0 | parked | 0.0 | 3.9 | 0.0 | 8.5 | - |
| kompa__nand4_1 | A=0, B=1, C=0, D=1 | parked | 0.0 | 6.1 | 0.0 | 13.2 | - |
| kompa__nand4_1 | A=0, B=1, C=1, D=0 | parked | 0.0 | 4.1 | 0.0 | 12.1 | - |
| kompa__nand4_1 | A=0, B=1, C=1, D=1 | parked | 0.1 | 10.6 | 0.0 | 33.2 | - |
| kompa__nand4_1 | A=1, B=0, C=0, D=0 | parked | 0.0 | 3.9 | 0.0 | 8.3 | - |
| kompa__nand4_1 | A=1, B=0, C=0, D=1 | parked | 0.0 | 6.1 | 0.0 | 11.9 | - |
| kompa__nand4_1 | A=1, B=0, C=1, D=0 | parked | 0.0 | 4.0 | 0.0 | 10.9 | - |
| kompa__nand4_1 | A=1, B=0, C=1, D=1 | parked | 0.0 | 8.4 | 0.0 | 30.8 | - |
| kompa__nand4_1 | A=1, B=1, C=0, D=0 | parked | 0.0 | 3.9 | 0.0 | 9.5 | - |
| kompa__nand4_1 | A=1, B=1, C=0, D=1 | parked | 0.0 | 6.3 | 0.0 | 28.6 | - |
| kompa__nand4_1 | A=1, B=1, C=1, D=0 | parked | 0.0 | 4.2 | 0.0 | 31.1 | - |
| kompa__nand4_1 | A=1, B=1, C=1, D=1 | parked | 3.5 | 3.5 | 15.4 | 50.7 | - |
| kompa__nor2_1 | A=0, B=0 | parked | 0.1 | 4.1 | 0.0 | 41.0 | - |
| kompa__nor2_1 | A=0, B=1 | parked | 1.2 | 4.3 | 4.3 | 17.7 | - |
| kompa__nor2_1 | A=1, B=0 | parked | 0.0 | 5.1 | 0.1 | 13.6 | - |
| kompa__nor2_1 | A=1, B=1 | parked | 1.2 | 4.3 | 4.3 | 11.5 | - |
| kompa__nor2_2 | A=0, B=0 | parked | 0.2 | 11.6 | 0.0 | 86.0 | - |
| kompa__nor2_2 | A=0, B=1 | parked | 2.5 | 8.6 | 8.7 | 35.4 | - |
| kompa__nor2_2 | A=1, B=0 | parked | 0.1 | 10.2 | 0.1 | 27.2 | - |
| kompa__nor2_2 | A=1, B=1 | parked | 2.5 | 8.5 | 8.7 | 23.1 | - |
| kompa__nor2_4 | A=0, B=0 | parked | 0.3 | 19.9 | 0.0 | 168.1 | - |
| kompa__nor2_4 | A=0, B=1 | parked | 4.9 | 10.5 | 17.4 | 62.6 | - |
| kompa__nor2_4 | A=1, B=0 | parked | 0.2 | 13.7 | 0.3 | 46.2 | - |
| kompa__nor2_4 | A=1, B=1 | parked | 4.9 | 10.3 | 17.4 | 38.0 | - |
| kompa__nor3_1 | A=0, B=0, C=0 | parked | 0.1 | 7.9 | 0.0 | 63.5 | - |
| kompa__nor3_1 | A=0, B=0, C=1 | parked | 1.4 | 4.7 | 4.6 | 18.9 | - |
| kompa__nor3_1 | A=0, B=1, C=0 | parked | 0.1 | 5.5 | 0.1 | 14.4 | - |
| kompa__nor3_1 | A=0, B=1, C=1 | parked | 1.4 | 4.7 | 4.6 | 12.3 | - |
| kompa__nor3_1 | A=1, B=0, C=0 | parked | 0.0 | 6.5 | 0.1 | 15.4 | - |
| kompa__nor3_1 | A=1, B=0, C=1 | parked | 1.4 | 4.7 | 4.6 | 12.8 | - |
| kompa__nor3_1 | A=1, B=1, C=0 | parked | 0.1 | 5.4 | 0.1 | 9.3 | - |
| kompa__nor3_1 | A=1, B=1, C=1 | parked | 1.4 | 4.7 | 4.6 | 11.7 | - |
| kompa__nor4_1 | A=0, B=0, C=0, D=0 | parked | 0.2 | 8.3 | 0.0 | 82.0 | - |
| kompa__nor4_1 | A=0, B=0, C=0, D=1 | parked | 1.4 | 4.7 | 4.6 | 18.9 | - |
| kompa__nor4_1 | A=0, B=0, C=1, D=0 | parked | 0.1 | 5.5 | 0.1 | 14.4 | - |
| kompa__nor4_1 | A=0, B=0, C=1, D=1 | parked | 1.4 | 4.7 | 4.6 | 12.3 | - |
| kompa__nor4_1 | A=0, B=1, C=0, D=0 | parked | 0.1 | 6.5 | 0.1 | 15.4 | - |
| kompa__nor4_1 | A=0, B=1, C=0, D=1 | parked | 1.4 | 4.7 | 4.6 | 12.8 | - |
| kompa__nor4_1 | A=0, B=1, C=1, D=0 | parked | 0.1 | 5.4 | 0.1 | 9.3 | - |
| kompa__nor4_1 | A=0, B=1, C=1, D=1 | parked | 1.4 | 4.7 | 4.6 | 11.7 | - |
| kompa__nor4_1 | A=1, B=0, C=0, D=0 | parked | 0.1 | 7.5 | 0.1 | 16.5 | - |
| kompa__nor4_1 | A=1, B=0, C=0, D=1 | parked | 1.4 | 4.7 | 4.6 | 13.2 | - |
| kompa__nor4_1 | A=1, B=0, C=1, D=0 | parked | 0.1 | 5.5 | 0.1 | 9.8 | - |
| kompa__nor4_1 | A=1, B=0, C=1, D=1 | parked | 1.4 | 4.7 | 4.6 | 11.8 | - |
| kompa__nor4_1 | A=1, B=1, C=0, D=0 | parked | 0.0 | 6.4 | 0.1 | 10.4 | - |
| kompa__nor4_1 | A=1, B=1, C=0, D=1 | parked | 1.4 | 4.7 | 4.6 | 12.3 | - |
| kompa__nor4_1 | A=1, B=1, C=1, D=0 | parked | 0.1 | 5.4 | 0.1 | 8.8 | - |
| kompa__nor4_1 | A=1, B=1, C=1, D=1 | parked | 1.4 | 4.7 | 4.6 | 11.6 | - |
| kompa__o211ai_1 | A1=0, A2=0, B1=0, C1=0 | parked | 0.0 | 3.9 | 0.0 | 8.8 | - |
| kompa__o211ai_1 | A1=0, A2=0, B1=0, C1=1 | parked | 0.0 | 6.2 | 0.0 | 15.5 | - |
| kompa__o211ai_1 | A1=0, A2=0, B1=1, C1=0 | parked | 0.0 | 4.1 | 0.0 | 14.4 | - |
| kompa__o211ai_1 | A1=0, A2=0, B1=1, C1=1 | parked | 0.1 | 12.5 | 0.0 | 55.4 | - |
| kompa__o211ai_1 | A1=0, A2=1, B1=0, C1=0 | parked | 0.0 | 3.9 | 0.0 | 9.5 | - |
| kompa__o211ai_1 | A1=0, A2=1, B1=0, C1=1 | parked | 0.0 | 6.3 | 0.0 | 28.6 | - |
| kompa__o211ai_1 | A1=0, A2=1, B1=1, C1=0 | parked | 0.0 | 4.2 | 0.0 | 31.1 | - |
| kompa__o211ai_1 | A1=0, A2=1, B1=1, C1=1 | parked | 2.3 | 6.8 | 8.4 | 39.7 | - |
| kompa__o211ai_1 | A1=1, A2=0, B1=0, C1=0 | parked | 0.0 | 3.9 | 0.0 | 9.5 | - |
| kompa__o211ai_1 | A1=1, A2=0, B1=0, C1=1 | parked | 0.0 | 6.3 | 0.0 | 28.6 | - |
| kompa__o211ai_1 | A1=1, A2=0, B1=1, C1=0 | parked | 0.0 | 4.2 | 0.0 | 31.1 | - |
| kompa__o211ai_1 | A1=1, A2=0, B1=1, C1=1 | parked | 3.4 | 5.9 | 12.6 | 43.6 | - |
| kompa__o211ai_1 | A1=1, A2=1, B1=0, C1=0 | parked | 0.0 | 3.9 | 0.0 | 9.5 | - |
| kompa__o211ai_1 | A1=1, A2=1, B1=0, C1=1 | parked | 0.0 | 6.3 | 0.0 | 28.6 | - |
| kompa__o211ai_1 | A1=1, A2=1, B1=1, C1=0 | parked | 0.0 | 4.2 | 0.0 | 31.1 | - |
| kompa__o211ai_1 | A1=1, A2=1, B1=1, C1=1 | parked | 3.4 | 5.9 | 12.6 | 37.6 | - |
| kompa__o21a_1 | A1=0, A2=0, B1=0 | parked | 0.9 | 7.0 | 3.8 | 25.5 | - |
| kompa__o21a_1 | A1=0, A2=0, B1=1 | parked | 0.9 | 12.1 | 3.9 | 51.6 | - |
| kompa__o21a_1 | A1=0, A2=1, B1=0 | parked | 0.9 | 7.1 | 3.8 | 36.1 | - |
| kompa__o21a_1 | A1=0, A2=1, B1=1 | parked | 1.3 | 13.2 | 4.4 | 53.8 | - |
| kompa__o21a_1 | A1=1, A2=0, B1=0 | parked | 0.9 | 7.1 | 3.8 | 36.1 | - |
| kompa__o21a_1 | A1=1, A2=0, B1=1 | parked | 2.5 | 12.4 | 8.7 | 57.9 | - |
| kompa__o21a_1 | A1=1, A2=1, B1=0 | parked | 0.9 | 7.1 | 3.8 | 36.1 | - |
| kompa__o21a_1 | A1=1, A2=1, B1=1 | parked | 2.5 | 12.3 | 8.7 | 51.8 | - |
| kompa__o21ai_1 | A1=0, A2=0, B1=0 | parked | 0.0 | 3.4 | 0.0 | 9.5 | - |
| kompa__o21ai_1 | A1=0, A2=0, B1=1 | parked | 0.1 | 8.5 | 0.0 | 35.6 | - |
| kompa__o21ai_1 | A1=0, A2=1, B1=0 | parked | 0.0 | 3.5 | 0.0 | 20.1 | - |
| kompa__o21ai_1 | A1=0, A2=1, B1=1 | parked | 1.3 | 9.4 | 4.4 | 31.3 | - |
| kompa__o21ai_1 | A1=1, A2=0, B1=0 | parked | 0.0 | 3.5 | 0.0 | 20.1 | - |
| kompa__o21ai_1 | A1=1, A2=0, B1=1 | parked | 2.5 | 8.6 | 8.7 | 35.4 | - |
| kompa__o21ai_1 | A1=1, A2=1, B1=0 | parked | 0.0 | 3.5 | 0.0 | 20.1 | - |
| kompa__o21ai_1 | A1=1, A2=1, B1=1 | parked | 2.5 | 8.6 | 8.7 | 29.2 | - |
| kompa__o21ai_2 | A1=0, A2=0, B1=0 | parked | 0.0 | 3.2 | 0.0 | 14.8 | - |
| kompa__o21ai_2 | A1=0, A2=0, B1=1 | parked | 0.1 | 13.4 | 0.0 | 66.9 | - |
| kompa__o21ai_2 | A1=0, A2=1, B1=0 | parked | 0.1 | 3.5 | 0.0 | 36.0 | - |
| kompa__o21ai_2 | A1=0, A2=1, B1=1 | parked | 2.6 | 12.1 | 8.8 | 54.4 | - |
| kompa__o21ai_2 | A1=1, A2=0, B1=0 | parked | 0.1 | 3.5 | 0.0 | 36.0 | - |
| kompa__o21ai_2 | A1=1, A2=0, B1=1 | parked | 4.9 | 10.5 | 17.4 | 62.6 | - |
| kompa__o21ai_2 | A1=1, A2=1, B1=0 | parked | 0.1 | 3.5 | 0.0 | 36.0 | - |
| kompa__o21ai_2 | A1=1, A2=1, B1=1 | parked | 4.9 | 10.4 | 17.4 | 50.3 | - |
| kompa__o22a_1 | A1=0, A2=0, B1=0, B2=0 | parked | 0.9 | 10.0 | 3.8 | 29.8 | - |
| kompa__o22a_1 | A1=0, A2=0, B1=0, B2=1 | parked | 0.9 | 10.6 | 3.8 | 56.2 | - |
| kompa__o22a_1 | A1=0, A2=0, B1=1, B2=0 | parked | 0.9 | 10.6 | 3.8 | 56.2 | - |
| kompa__o22a_1 | A1=0, A2=0, B1=1, B2=1 | parked | 0.9 | 10.6 | 3.8 | 56.2 | - |
| kompa__o22a_1 | A1=0, A2=1, B1=0, B2=0 | parked | 0.9 | 13.9 | 3.9 | 53.8 | - |
| kompa__o22a_1 | A1=0, A2=1, B1=0, B2=1 | parked | 0.1 | 14.0 | 0.1 | 49.6 | - |
| kompa__o22a_1 | A1=0, A2=1, B1=1, B2=0 | parked | 1.3 | 13.1 | 4.4 | 53.7 | - |
| kompa__o22a_1 | A1=0, A2=1, B1=1, B2=1 | parked | 1.3 | 13.1 | 4.4 | 47.5 | - |
| kompa__o22a_1 | A1=1, A2=0, B1=0, B2=0 | parked | 0.9 | 13.9 | 3.9 | 53.8 | - |
| kompa__o22a_1 | A1=1, A2=0, B1=0, B2=1 | parked | 1.3 | 6.4 | 4.4 | 45.6 | - |
| kompa__o22a_1 | A1=1, A2=0, B1=1, B2=0 | parked | 2.5 | 5.6 | 8.7 | 49.7 | - |
| kompa__o22a_1 | A1=1, A2=0, B1=1, B2=1 | parked | 2.5 | 5.6 | 8.7 | 43.6 | - |
| kompa__o22a_1 | A1=1, A2=1, B1=0, B2=0 | parked | 0.9 | 13.9 | 3.9 | 54.2 | - |
| kompa__o22a_1 | A1=1, A2=1, B1=0, B2=1 | parked | 1.3 | 6.4 | 4.4 | 41.7 | - |
| kompa__o22a_1 | A1=1, A2=1, B1=1, B2=0 | parked | 2.5 | 5.6 | 8.7 | 45.8 | - |
| kompa__o22a_1 | A1=1, A2=1, B1=1, B2=1 | parked | 2.5 | 5.5 | 8.7 | 39.6 | - |
| kompa__o22ai_1 | A1=0, A2=0, B1=0, B2=0 | parked | 0.0 | 6.4 | 0.0 | 13.8 | - |
| kompa__o22ai_1 | A1=0, A2=0, B1=0, B2=1 | parked | 0.1 | 7.0 | 0.0 | 40.2 | - |
| kompa__o22ai_1 | A1=0, A2=0, B1=1, B2=0 | parked | 0.1 | 7.0 | 0.0 | 40.2 | - |
| kompa__o22ai_1 | A1=0, A2=0, B1=1, B2=1 | parked | 0.1 | 7.0 | 0.0 | 40.2 | - |
| kompa__o22ai_1 | A1=0, A2=1, B1=0, B2=0 | parked | 0.1 | 10.3 | 0.0 | 37.8 | - |
| kompa__o22ai_1 | A1=0, A2=1, B1=0, B2=1 | parked | 0.1 | 10.2 | 0.1 | 27.1 | - |
| kompa__o22ai_1 | A1=0, A2=1, B1=1, B2=0 | parked | 1.3 | 9.4 | 4.4 | 31.2 | - |
| kompa__o22ai_1 | A1=0, A2=1, B1=1, B2=1 | parked | 1.3 | 9.4 | 4.4 | 25.0 | - |
| kompa__o22ai_1 | A1=1, A2=0, B1=0, B2=0 | parked | 0.1 | 10.3 | 0.0 | 37.8 | - |
| kompa__o22ai_1 | A1=1, A2=0, B1=0, B2=1 | parked | 1.3 | 2.7 | 4.4 | 23.1 | - |
| kompa__o22ai_1 | A1=1, A2=0, B1=1, B2=0 | parked | 2.5 | 1.9 | 8.7 | 27.2 | - |
| kompa__o22ai_1 | A1=1, A2=0, B1=1, B2=1 | parked | 2.5 | 1.8 | 8.7 | 21.0 | - |
| kompa__o22ai_1 | A1=1, A2=1, B1=0, B2=0 | parked | 0.1 | 10.3 | 0.0 | 38.2 | - |
| kompa__o22ai_1 | A1=1, A2=1, B1=0, B2=1 | parked | 1.3 | 2.7 | 4.4 | 19.1 | - |
| kompa__o22ai_1 | A1=1, A2=1, B1=1, B2=0 | parked | 2.5 | 1.9 | 8.7 | 23.2 | - |
| kompa__o22ai_1 | A1=1, A2=1, B1=1, B2=1 | parked | 2.5 | 1.8 | 8.7 | 17.1 | - |
| kompa__o2bb2ai_1 | A1_N=0, A2_N=0, B1=0, B2=0 | parked | 0.1 | 11.8 | 0.0 | 42.4 | - |
| kompa__o2bb2ai_1 | A1_N=0, A2_N=0, B1=0, B2=1 | parked | 1.3 | 12.7 | 4.4 | 38.2 | - |
| kompa__o2bb2ai_1 | A1_N=0, A2_N=0, B1=1, B2=0 | parked | 2.5 | 11.9 | 8.7 | 42.2 | - |
| kompa__o2bb2ai_1 | A1_N=0, A2_N=0, B1=1, B2=1 | parked | 2.5 | 11.8 | 8.7 | 36.1 | - |
| kompa__o2bb2ai_1 | A1_N=0, A2_N=1, B1=0, B2=0 | parked | 0.1 | 13.7 | 0.0 | 53.0 | - |
| kompa__o2bb2ai_1 | A1_N=0, A2_N=1, B1=0, B2=1 | parked | 1.3 | 14.7 | 4.4 | 48.8 | - |
| kompa__o2bb2ai_1 | A1_N=0, A2_N=1, B1=1, B2=0 | parked | 2.5 | 13.9 | 8.7 | 52.9 | - |
| kompa__o2bb2ai_1 | A1_N=0, A2_N=1, B1=1, B2=1 | parked | 2.5 | 13.8 | 8.7 | 46.7 | - |
| kompa__o2bb2ai_1 | A1_N=1, A2_N=0, B1=0, B2=0 | parked | 0.1 | 11.9 | 0.0 | 53.3 | - |
| kompa__o2bb2ai_1 | A1_N=1, A2_N=0, B1=0, B2=1 | parked | 1.3 | 12.8 | 4.4 | 49.0 | - |
| kompa__o2bb2ai_1 | A1_N=1, A2_N=0, B1=1, B2=0 | parked | 2.5 | 12.0 | 8.7 | 53.1 | - |
| kompa__o2bb2ai_1 | A1_N=1, A2_N=0, B1=1, B2=1 | parked | 2.5 | 12.0 | 8.7 | 47.0 | - |
| kompa__o2bb2ai_1 | A1_N=1, A2_N=1, B1=0, B2=0 | parked | 1.8 | 5.1 | 7.7 | 34.9 | - |
| kompa__o2bb2ai_1 | A1_N=1, A2_N=1, B1=0, B2=1 | parked | 1.8 | 5.3 | 7.7 | 45.4 | - |
| kompa__o2bb2ai_1 | A1_N=1, A2_N=1, B1=1, B2=0 | parked | 1.8 | 5.3 | 7.7 | 45.4 | - |
| kompa__o2bb2ai_1 | A1_N=1, A2_N=1, B1=1, B2=1 | parked | 1.8 | 5.3 | 7.7 | 45.4 | - |
| kompa__or2_1 | A=0, B=0 | parked | 1.3 | 8.5 | 4.4 | 58.7 | - |
| kompa__or2_1 | A=0, B=1 | parked | 1.3 | 8.0 | 4.3 | 40.2 | - |
| kompa__or2_1 | A=1, B=0 | parked | 0.1 | 8.8 | 0.1 | 36.1 | - |
| kompa__or2_1 | A=1, B=1 | parked | 1.3 | 8.0 | 4.3 | 34.1 | - |
| kompa__or2_2 | A=0, B=0 | parked | 2.5 | 6.0 | 8.7 | 68.2 | - |
| kompa__or2_2 | A=0, B=1 | parked | 1.3 | 8.5 | 4.4 | 58.7 | - |
| kompa__or2_2 | A=1, B=0 | parked | 0.1 | 9.3 | 0.1 | 54.6 | - |
| kompa__or2_2 | A=1, B=1 | parked | 1.3 | 8.4 | 4.4 | 52.6 | - |
| kompa__or3_1 | A=0, B=0, C=0 | parked | 1.6 | 12.6 | 4.6 | 82.4 | - |
| kompa__or3_1 | A=0, B=0, C=1 | parked | 1.5 | 8.5 | 4.6 | 41.4 | - |
| kompa__or3_1 | A=0, B=1, C=0 | parked | 0.1 | 9.2 | 0.1 | 36.9 | - |
| kompa__or3_1 | A=0, B=1, C=1 | parked | 1.5 | 8.4 | 4.6 | 34.8 | - |
| kompa__or3_1 | A=1, B=0, C=0 | parked | 0.1 | 10.2 | 0.1 | 37.9 | - |
| kompa__or3_1 | A=1, B=0, C=1 | parked | 1.5 | 8.4 | 4.6 | 35.3 | - |
| kompa__or3_1 | A=1, B=1, C=0 | parked | 0.1 | 9.2 | 0.1 | 31.8 | - |
| kompa__or3_1 | A=1, B=1, C=1 | parked | 1.5 | 8.4 | 4.6 | 34.3 | - |
| kompa__or4_1 | A=0, B=0, C=0, D=0 | parked | 1.6 | 13.0 | 4.6 | 100.9 | - |
| kompa__or4_1 | A=0, B=0, C=0, D=1 | parked | 1.5 | 8.5 | 4.6 | 41.4 | - |
| kompa__or4_1 | A=0, B=0, C=1, D=0 | parked | 0.1 | 9.2 | 0.1 | 36.9 | - |
| kompa__or4_1 | A=0, B=0, C=1, D=1 | parked | 1.5 | 8.4 | 4.6 | 34.8 | - |
| kompa__or4_1 | A=0, B=1, C=0, D=0 | parked | 0.1 | 10.2 | 0.1 | 37.9 | - |
| kompa__or4_1 | A=0, B=1, C=0, D=1 | parked | 1.5 | 8.4 | 4.6 | 35.3 | - |
| kompa__or4_1 | A=0, B=1, C=1, D=0 | parked | 0.1 | 9.2 | 0.1 | 31.8 | - |
| kompa__or4_1 | A=0, B=1, C=1, D=1 | parked | 1.5 | 8.4 | 4.6 | 34.3 | - |
| kompa__or4_1 | A=1, B=0, C=0, D=0 | parked | 0.1 | 11.2 | 0.1 | 39.0 | - |
| kompa__or4_1 | A=1, B=0, C=0, D=1 | parked | 1.5 | 8.4 | 4.6 | 35.8 | - |
| kompa__or4_1 | A=1, B=0, C=1, D=0 | parked | 0.1 | 9.2 | 0.1 | 32.3 | - |
| kompa__or4_1 | A=1, B=0, C=1, D=1 | parked | 1.5 | 8.4 | 4.6 | 34.3 | - |
| kompa__or4_1 | A=1, B=1, C=0, D=0 | parked | 0.1 | 10.2 | 0.1 | 32.9 | - |
| kompa__or4_1 | A=1, B=1, C=0, D=1 | parked | 1.5 | 8.4 | 4.6 | 34.9 | - |
| kompa__or4_1 | A=1, B=1, C=1, D=0 | parked | 0.1 | 9.2 | 0.1 | 31.4 | - |
| kompa__or4_1 | A=1, B=1, C=1, D=1 | parked | 1.5 | 8.4 | 4.6 | 34.1 | - |
| kompa__par4_1 | A=0, B=0, C=0, D=0 | parked | 3.2 | 32.6 | 6.7 | 199.2 | - |
| kompa__par4_1 | A=0, B=0, C=0, D=1 | parked | 2.5 | 32.6 | 7.5 | 325.8 | - |
| kompa__par4_1 | A=0, B=0, C=1, D=0 | parked | 4.5 | 31.0 | 14.5 | 382.5 | - |
| kompa__par4_1 | A=0, B=0, C=1, D=1 | parked | 8.7 | 30.0 | 19.6 | 203.6 | - |
| kompa__par4_1 | A=0, B=1, C=0, D=0 | parked | 5.3 | 31.2 | 13.8 | 334.1 | - |
| kompa__par4_1 | A=0, B=1, C=0, D=1 | parked | 6.6 | 30.0 | 21.9 | 507.0 | - |
| kompa__par4_1 | A=0, B=1, C=1, D=0 | parked | 8.6 | 28.4 | 28.9 | 563.8 | - |
| kompa__par4_1 | A=0, B=1, C=1, D=1 | parked | 10.8 | 28.6 | 26.7 | 338.6 | - |
| kompa__par4_1 | A=1, B=0, C=0, D=0 | parked | 7.2 | 29.6 | 20.9 | 390.9 | - |
| kompa__par4_1 | A=1, B=0, C=0, D=1 | parked | 8.6 | 28.4 | 28.9 | 563.8 | - |
| kompa__par4_1 | A=1, B=0, C=1, D=0 | parked | 10.5 | 26.8 | 35.9 | 620.6 | - |
| kompa__par4_1 | A=1, B=0, C=1, D=1 | parked | 12.8 | 27.0 | 33.7 | 395.3 | - |
| kompa__par4_1 | A=1, B=1, C=0, D=0 | parked | 8.7 | 30.0 | 19.6 | 203.6 | - |
| kompa__par4_1 | A=1, B=1, C=0, D=1 | parked | 8.1 | 30.1 | 20.3 | 330.2 | - |
| kompa__par4_1 | A=1, B=1, C=1, D=0 | parked | 10.1 | 28.5 | 27.4 | 387.0 | - |
| kompa__par4_1 | A=1, B=1, C=1, D=1 | parked | 14.3 | 27.5 | 32.5 | 208.1 | - |
| kompa__tiehi | (no inputs) | parked | -0.0 | 0.0 | 0.0 | -0.0 | - |
| kompa__tielo | (no inputs) | parked | -0.0 | 0.0 | 0.0 | -0.0 | - |
| kompa__xnor2_1 | A=0, B=0 | parked | 0.1 | 11.3 | 0.0 | 50.5 | - |
| kompa__xnor2_1 | A=0, B=1 | parked | 2.3 | 12.7 | 7.3 | 202.8 | - |
| kompa__xnor2_1 | A=1, B=0 | parked | 4.3 | 11.1 | 14.4 | 259.5 | - |
| kompa__xnor2_1 | A=1, B=1 | parked | 5.7 | 8.7 | 12.9 | 55.0 | - |
| kompa__xnor2_2 | A=0, B=0 | parked | 0.2 | 16.7 | 0.0 | 94.0 | - |
| kompa__xnor2_2 | A=0, B=1 | parked | 6.3 | 15.4 | 19.2 | 1276.0 | - |
| kompa__xnor2_2 | A=1, B=0 | parked | 11.7 | 12.5 | 37.5 | 1610.0 | - |
| kompa__xnor2_2 | A=1, B=1 | parked | 11.3 | 14.8 | 25.8 | 106.7 | - |
| kompa__xnor3_1 | A=0, B=0, C=0 | parked | 5.6 | 43.2 | 18.7 | 369.4 | - |
| kompa__xnor3_1 | A=0, B=0, C=1 | parked | 8.5 | 45.8 | 28.4 | 531.1 | - |
| kompa__xnor3_1 | A=0, B=1, C=0 | parked | 8.5 | 45.8 | 28.4 | 531.1 | - |
| kompa__xnor3_1 | A=0, B=1, C=1 | parked | 6.3 | 45.9 | 20.9 | 349.6 | - |
| kompa__xnor3_1 | A=1, B=0, C=0 | parked | 8.1 | 44.4 | 27.3 | 541.0 | - |
| kompa__xnor3_1 | A=1, B=0, C=1 | parked | 5.9 | 44.6 | 19.8 | 359.5 | - |
| kompa__xnor3_1 | A=1, B=1, C=0 | parked | 5.9 | 44.6 | 19.8 | 359.5 | - |
| kompa__xnor3_1 | A=1, B=1, C=1 | parked | 8.8 | 47.2 | 29.5 | 521.2 | - |
| kompa__xor2_1 | A=0, B=0 | parked | 1.9 | 4.6 | 7.2 | 101.5 | - |
| kompa__xor2_1 | A=0, B=1 | parked | 2.8 | 7.2 | 6.5 | 80.8 | - |
| kompa__xor2_1 | A=1, B=0 | parked | 0.1 | 8.7 | 0.1 | 72.5 | - |
| kompa__xor2_1 | A=1, B=1 | parked | 3.0 | 10.0 | 6.7 | 98.1 | - |
| kompa__xor2_2 | A=0, B=0 | parked | 3.9 | 9.3 | 14.4 | 203.0 | - |
| kompa__xor2_2 | A=0, B=1 | parked | 6.7 | 7.4 | 13.2 | 550.5 | - |
| kompa__xor2_2 | A=1, B=0 | parked | 0.7 | 10.4 | 0.5 | 460.2 | - |
| kompa__xor2_2 | A=1, B=1 | parked | 6.5 | 13.4 | 13.6 | 232.6 | - |
| kompa__xor2l_1 | A=0, B=0 | parked | 0.6 | 4.0 | 1.7 | 51.2 | - |
| kompa__xor2l_1 | A=0, B=1 | parked | 0.6 | 5.2 | 1.7 | 48.7 | - |
| kompa__xor2l_1 | A=1, B=0 | parked | 0.0 | 4.9 | 0.0 | 50.0 | - |
| kompa__xor2l_1 | A=1, B=1 | parked | 0.6 | 9.3 | 1.7 | 25.7 | - |
| kompa__xor3_1 | A=0, B=0, C=0 | parked | 7.8 | 45.6 | 25.7 | 473.2 | - |
| kompa__xor3_1 | A=0, B=0, C=1 | parked | 5.9 | 44.6 | 19.8 | 359.5 | - |
| kompa__xor3_1 | A=0, B=1, C=0 | parked | 5.9 | 44.6 | 19.8 | 359.5 | - |
| kompa__xor3_1 | A=0, B=1, C=1 | parked | 8.6 | 48.4 | 28.0 | 453.4 | - |
| kompa__xor3_1 | A=1, B=0, C=0 | parked | 5.6 | 43.2 | 18.7 | 369.4 | - |
| kompa__xor3_1 | A=1, B=0, C=1 | parked | 8.2 | 47.0 | 26.9 | 463.3 | - |
| kompa__xor3_1 | A=1, B=1, C=0 | parked | 8.2 | 47.0 | 26.9 | 463.3 | - |
| kompa__xor3_1 | A=1, B=1, C=1 | parked | 6.3 | 45.9 | 20.9 | 349.6 | - |

## SLEEP against the normal parked states (conditional-precharge cells)

| cell | corner | lowest SLEEP state (pW) | parked, dn high (pW) | parked, dn low (pW) | saving vs dn high |
|---|---|---|---|---|---|
| kompa__dor8_cp | tt_025C_1v80 | 4.2 | 2.8..2.8 | 4.2..6.7 | 0.7x |
| kompa__dor8_cp | ss_100C_1v60 | 9.5 | 14.2..14.2 | 9.5..13.1 | 1.5x |
| kompa__dor8_cp | ff_n40C_1v95 | 9.3 | 9.9..9.9 | 9.3..16.7 | 1.1x |
| kompa__dor8_cp | ff_100C_1v95 | 148.8 | 664.9..664.9 | 148.8..351.0 | 4.5x |
| kompa__dor16_cp | tt_025C_1v80 | 4.1 | 2.9..2.9 | 4.1..6.8 | 0.7x |
| kompa__dor16_cp | ss_100C_1v60 | 9.6 | 20.6..20.6 | 9.6..10.1 | 2.1x |
| kompa__dor16_cp | ff_n40C_1v95 | 9.3 | 10.0..10.0 | 9.3..19.2 | 1.1x |
| kompa__dor16_cp | ff_100C_1v95 | 128.6 | 826.6..826.6 | 128.6..589.8 | 6.4x |

SLEEP parks dn low (X = 1): every pull-down then sees Vds = 0, and what is left to leak is the
keeper pfet (off, Vds = VDD), the output nfet and, with CLK low, M2 (with CLK high: M1). The lowest
SLEEP state is the one with CLK parked low. Where the hvt pfets' off current dominates (25 C, ff -40 C)
the SLEEP state is not below the dn-high parked state, whose only full-Vds pfet is the output pfet;
where the nfets dominate (100 C) SLEEP is the lowest state by the factor in the last column.
A factor below 1 is reported as measured, not hidden.

## Compare leg per bit: xor2_1 against cmpbit_1 + 2 inv_1

The macro needs A != B per bit. A static xor2_1 leg takes A and B; a cmpbit_1 leg (pull-down
stacks on a shared dynamic node) also needs AN and BN, i.e. two inv_1 per bit. Mean over the four
(A, B) states of the rows above (the inverters at A and at B).

| leg | sites | tt_025C_1v80 (pW) | ss_100C_1v60 (pW) | ff_n40C_1v95 (pW) | ff_100C_1v95 (pW) |
|---|---|---|---|---|---|
| xor2_1 | 5 | 1.9 | 7.6 | 5.1 | 88.2 |
| cmpbit_1 + 2 inv_1 | 12 | 3.1 | 16.5 | 9.9 | 550.2 |

The xor2_1 leg leaks less at every corner. The cmpbit_1 leg takes +7 sites per bit and
hangs sixteen drains and a macro-wide wire on one keeper (charge sharing, noise margin), which a
static leg feeding dor16_cp's gates avoids. The macro uses static legs: xor2l_1, the low-leakage
xor2_1 of the macro sleep leakage study below (reports/macro.md).

<!-- kompa_macro section (kompa/macro/report.py) -->

## kompa_macro (SLEEP = 1, CLK parked low)

Mean VPWR leakage power over 16 input states, extracted macros (kompa/macro/sim.py), beside the hd baseline (reports/macro.md: routed by OpenROAD, extracted with the kit's cell layouts).

| macro | corner | mean (pW) | min (pW) | max (pW) | hd extracted (pW) | ratio | hd netlists (pW) |
|---|---|---|---|---|---|---|---|
| kompa_macro8 | tt_025C_1v80 | 16.3 | 13.9 | 18.2 | 58.2 | 0.28 | 59.5 |
| kompa_macro8 | ss_100C_1v60 | 109.3 | 82.0 | 145.0 | 204.7 | 0.53 | 110.0 |
| kompa_macro8 | ff_n40C_1v95 | 46.6 | 38.9 | 52.5 | 194.8 | 0.24 | 196.2 |
| kompa_macro16 | tt_025C_1v80 | 23.8 | 18.7 | 27.4 | 114.6 | 0.21 | 117.3 |
| kompa_macro16 | ss_100C_1v60 | 200.1 | 142.8 | 268.8 | 439.4 | 0.46 | 226.4 |
| kompa_macro16 | ff_n40C_1v95 | 69.5 | 53.3 | 80.2 | 376.1 | 0.18 | 379.0 |
| kompa_macro32 | tt_025C_1v80 | 42.2 | 31.8 | 49.0 | 264.7 | 0.16 | 270.5 |
| kompa_macro32 | ss_100C_1v60 | 397.2 | 282.0 | 533.6 | 872.1 | 0.46 | 472.0 |
| kompa_macro32 | ff_n40C_1v95 | 119.0 | 86.4 | 139.8 | 858.0 | 0.14 | 864.0 |

<!-- kompa_macro leakage study (kompa/macro/leakstudy.py, make macro-leakstudy) -->

## Macro sleep leakage study

The XOR legs and parity nodes are nearly all of the macro (2W - 1 of 2W + 3 cells). Options, each measured on the extracted cell (mean over its states in sleep, pW):

| option | cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| no gating, the library's xor2_1, inputs as they come (mean over A, B) | xor2_1 | 1.96 | 7.64 | 5.11 |
| pull-up header (hvt, gate SLEEP) + clamps to VGND on X, n1 | xor2s_1 | 0.53 | 13.36 | 2.06 |
| nfet footer (gate SLEEPB) + hvt clamps to VPWR on X, n1 | xor2f_1 | 0.15 | 14.25 | 0.04 |
| no gating, less diffusion: narrow devices (nfets 0.42, pfets 0.95 L 0.19) | xor2l_1 | 0.44 | 5.84 | 1.29 |
| inputs forced in sleep to the corner's best state | xor2_1 | 0.11 | 4.65 | 0.11 |

Where the current goes (A = 1, B = 0, X high; the n-well and the substrate on their own sources, so their currents are the reverse-biased junctions', the VPWR current less the substrate current is channel current through off devices):

| cell | corner | from VPWR (pA) | n-well junctions (pA) | substrate junctions (pA) |
|---|---|---|---|---|
| xor2_1 | tt_025C_1v80 | 0.02 | 0.04 | 0.01 |
| xor2_1 | ss_100C_1v60 | 3.67 | 1.74 | 3.61 |
| xor2_1 | ff_n40C_1v95 | 0.01 | 0.05 | 0.01 |
| xor2l_1 | tt_025C_1v80 | 0.01 | 0.01 | 0.00 |
| xor2l_1 | ss_100C_1v60 | 0.81 | 2.24 | 0.73 |
| xor2l_1 | ff_n40C_1v95 | 0.00 | 0.02 | 0.00 |

Reading: at ss_100C_1v60 in this state (xor2_1: 0.06 pA channel, 5.35 pA junctions; xor2l_1: 0.08 pA channel, 2.97 pA junctions). Gating the cell (xor2s_1 header, xor2f_1 footer) removes the channel path, but parks every wide diffusion at the opposite rail of its well, so junction current replaces it (their ss means above); forcing the inputs to the best state helps xor2_1 (its minimum row) but needs a gate per input, which leaks itself. xor2l_1 has narrow nfets (little channel current) and less diffusion, with pfets kept at 0.95 um and L 0.19 so that the hvt subthreshold current stays low at tt and ff (the sweep is in the cell's description, kompa/cells/sleep.py). The kit's SPICE netlists carry no junction areas, so measured that way the hd baseline has no junction leakage at all: the like-for-like baseline is its routed layout extracted by the same Magic flow (table above, and reports/macro.md). The macro uses xor2l_1 for its W legs and W - 1 parity nodes, inv_1 (not inv_4) after the CP OR (in sleep miss = 1: the smaller off pfet), and SLEEP only on the CP OR.

Where the macro's sleep leakage goes: each cell in the state the 16 leakage states put it in (SLEEP = 1, CLK = 0; the cell tables above and of the same bench), summed, beside the macro's own figure (extracted macro, one .op per state). The routing adds no device: the two differ only by the CP OR's partly-high input states, counted as all high. The share of each cell says what a change must touch.

| macro | corner | macro (pW) | sum of cells (pW) | by cell (pW, share) |
|---|---|---|---|---|
| kompa_macro8 | tt_025C_1v80 | 16.3 | 16.4 | xor2l_1 6.8 (42 %), dor8_cp 4.2 (26 %), inv_1 2.7 (17 %), ckdly_1 2.6 (16 %) |
| kompa_macro8 | ss_100C_1v60 | 109.3 | 109.3 | xor2l_1 87.6 (80 %), dor8_cp 13.1 (12 %), ckdly_1 4.6 (4 %), inv_1 3.9 (4 %) |
| kompa_macro8 | ff_n40C_1v95 | 46.6 | 46.7 | xor2l_1 20.1 (43 %), inv_1 9.9 (21 %), dor8_cp 9.3 (20 %), ckdly_1 7.4 (16 %) |
| kompa_macro16 | tt_025C_1v80 | 23.8 | 23.9 | xor2l_1 14.5 (61 %), dor16_cp 4.1 (17 %), inv_1 2.7 (11 %), ckdly_1 2.6 (11 %) |
| kompa_macro16 | ss_100C_1v60 | 200.1 | 200.1 | xor2l_1 181.9 (91 %), dor16_cp 9.6 (5 %), ckdly_1 4.6 (2 %), inv_1 3.9 (2 %) |
| kompa_macro16 | ff_n40C_1v95 | 69.5 | 69.3 | xor2l_1 42.7 (62 %), inv_1 9.9 (14 %), dor16_cp 9.3 (13 %), ckdly_1 7.4 (11 %) |
| kompa_macro32 | tt_025C_1v80 | 42.2 | 41.5 | xor2l_1 29.5 (71 %), dor16_cp 8.2 (20 %), ckdly_1 2.6 (6 %), nor2_1 1.2 (3 %) |
| kompa_macro32 | ss_100C_1v60 | 397.2 | 396.7 | xor2l_1 368.5 (93 %), dor16_cp 19.3 (5 %), ckdly_1 4.6 (1 %), nor2_1 4.3 (1 %) |
| kompa_macro32 | ff_n40C_1v95 | 119.0 | 117.5 | xor2l_1 87.1 (74 %), dor16_cp 18.6 (16 %), ckdly_1 7.4 (6 %), nor2_1 4.3 (4 %) |

xor2l_1 at ss_100C_1v60 in each state (pA; channel = VPWR current less the substrate junctions'):

| state | from VPWR | n-well junctions | substrate junctions | channel | power (pW) |
|---|---|---|---|---|---|
| A=0, B=0 | 0.82 | 1.69 | 0.73 | 0.09 | 4.02 |
| A=0, B=1 | 1.54 | 1.69 | 1.45 | 0.09 | 5.18 |
| A=1, B=0 | 0.81 | 2.24 | 0.73 | 0.08 | 4.88 |
| A=1, B=1 | 0.16 | 5.64 | 0.00 | 0.16 | 9.27 |
