# The fold search over the cells above their site limit

Written by `python3 -m kompa.bench.fold` (kompa/bench/fold.py). 50 cells, 7 with a narrower placement that passes the schematic delay judgement.

| cell | sites now | search's best | site limit | shapes made / tried, sizings examined, routings | CPU s | winner, or the next narrower candidate and what stopped it |
|---|---|---|---|---|---|---|
| a211oi_1 | 6 | 6 | 3 | 337 / 288 / 0 / 0 | 468.8 | 4 sites: schematic delay 1.37 x the kit layout at the widest sizing, over 1.20 |
| a21o_1 | 8 | 8 | 3 | 337 / 90 / 20000 / 0 | 132.4 | 5 sites: schematic delay 1.52 x the kit layout at the widest sizing, over 1.20 |
| a21oi_1 | 5 | 5 | 3 | 161 / 128 / 0 / 0 | 117.0 | 4 sites: schematic delay 1.31 x the kit layout at the widest sizing, over 1.20 |
| a21oi_2 | 8 | 8 | 4 | 759 / 241 / 11272 / 100 | 566.9 | 5 sites: schematic delay 1.36 x the kit layout at the widest sizing, over 1.20 |
| a22o_1 | 9 | 9 | 4 | 577 / 34 / 20000 / 0 | 176.7 | 6 sites: schematic delay 1.32 x the kit layout at the widest sizing, over 1.20 |
| a22oi_1 | 6 | 6 | 3 | 337 / 288 / 0 / 0 | 417.0 | 4 sites: schematic delay 1.41 x the kit layout at the widest sizing, over 1.20 |
| a2bb2oi_1 | 9 | 9 | 4 | 577 / 83 / 20000 / 0 | 326.6 | 5 sites: schematic delay 1.48 x the kit layout at the widest sizing, over 1.20 |
| and2_1 | 5 | 5 | 3 | 161 / 50 / 20000 / 0 | 52.6 | 4 sites: schematic delay 1.40 x the kit layout at the widest sizing, over 1.20 |
| and2_2 | 6 | 6 | 3 | 287 / 17 / 20000 / 0 | 49.0 | 4 sites: placement: and2_2: poly contacts cannot be placed in the mid band |
| and3_1 | 6 | 6 | 3 | 337 / 27 / 20000 / 0 | 82.9 | 4 sites: the candidate bound (20000 sizings examined) reached |
| and4_1 | 7 | 7 | 4 | 577 / 25 / 20000 / 0 | 177.6 | 5 sites: schematic delay 1.21 x the kit layout at the widest sizing, over 1.20 |
| buf_2 | 4 | 4 | 3 | 1 / 0 / 0 / 0 | 0.3 | no candidate narrower than now |
| buf_4 | 5 | 4 | 3 | 63 / 32 / 20000 / 49 | 112.4 | winner (tall): n X n1:0.68 VGND; ni X n1:0.81 VGND A:0.81 n1; pi X n1:0.69:0.15 VPWR A:0.69:0.15 n1; p X n1:0.975:0.15 VPWR |
| clkbuf_4 | 5 | 4 | 3 | 63 / 33 / 20000 / 41 | 94.7 | winner (tall): n X n1:0.68 VGND; ni X n1:0.8 VGND A:0.8 n1; pi X n1:0.69:0.18 VPWR A:0.69:0.18 n1; p X n1:0.975:0.18 VPWR |
| ebufn_1 | 8 | 8 | 5 | 337 / 89 / 20000 / 0 | 62.0 | 5 sites: schematic delay 1.46 x the kit layout at the widest sizing, over 1.20 |
| einvp_1 | 5 | 5 | 3 | 161 / 101 / 20000 / 0 | 66.6 | 4 sites: schematic delay 1.76 x the kit layout at the widest sizing, over 1.20 |
| fa_1 | 18 | 18 | 10 | 5617 / 21 / 20000 / 0 | 267.9 | 10 sites: the candidate bound (20000 sizings examined) reached |
| ha_1 | 14 | 14 | 6 | 1681 / 40 / 9254 / 100 | 1436.1 | 8 sites: schematic delay 1.67 x the kit layout at the widest sizing, over 1.20 |
| inv_4 | 4 | 4 | 3 | 24 / 16 / 0 / 0 | 1.6 | 3 sites: schematic delay 1.77 x the kit layout at the widest sizing, over 1.20 |
| maj3_1 | 8 | 8 | 5 | 881 / 21 / 20000 / 0 | 109.1 | 5 sites: the candidate bound (20000 sizings examined) reached |
| mux2_1 | 10 | 10 | 5 | 881 / 22 / 20000 / 0 | 121.5 | 6 sites: the candidate bound (20000 sizings examined) reached |
| mux2_4 | 12 | 12 | 7 | 1681 / 26 / 20000 / 0 | 132.4 | 6 sites: the candidate bound (20000 sizings examined) reached |
| mux2i_1 | 9 | 9 | 5 | 577 / 99 / 20000 / 0 | 179.2 | 6 sites: schematic delay 1.52 x the kit layout at the widest sizing, over 1.20 |
| mux4_1 | 22 | 22 | 13 | 5617 / 24 / 20000 / 0 | 1363.5 | 12 sites: the candidate bound (20000 sizings examined) reached |
| nand2_1 | 4 | 4 | 3 | 49 / 32 / 0 / 0 | 13.0 | 3 sites: schematic delay 1.45 x the kit layout at the widest sizing, over 1.20 |
| nand2_2 | 6 | 5 | 3 | 337 / 92 / 15043 / 100 | 93.7 | winner (tall): n Y B:0.68 m0 A:0.68 VGND A:0.68 m1; ni Y B:0.81 m1; pi Y B:0.69:0.18 VPWR; p Y B:0.975:0.18 VPWR A:0.975:0.18 Y A:0.975:0.18 VPWR |
| nand2_4 | 10 | 8 | 5 | 1507 / 319 / 18716 / 100 | 217.8 | winner (tall): n VGND A:0.68 m3 B:0.68 Y; ni VGND A:0.81 m2 B:0.81 Y B:0.81 m1 A:0.81 VGND A:0.81 m0 B:0.81 Y; pi Y A:1.03:0.18 VPWR B:1.03:0.18 Y B:1.03:0.18 VPWR A:1.03:0.18 Y A:1.03:0.18 VPWR B:1.03:0.18 Y; p Y A:0.635:0.18 VPWR B:0.635:0.18 Y |
| nand3_1 | 5 | 5 | 3 | 161 / 128 / 0 / 0 | 105.8 | 4 sites: schematic delay 1.35 x the kit layout at the widest sizing, over 1.20 |
| nand4_1 | 6 | 6 | 3 | 337 / 108 / 20000 / 0 | 288.5 | 4 sites: schematic delay 1.38 x the kit layout at the widest sizing, over 1.20 |
| nor2_1 | 4 | 4 | 3 | 49 / 32 / 0 / 0 | 13.4 | 3 sites: schematic delay 1.33 x the kit layout at the widest sizing, over 1.20 |
| nor2_2 | 6 | 5 | 3 | 337 / 75 / 8338 / 100 | 68.0 | winner (tall): n VGND B:0.68 Y; ni Y B:0.81 VGND A:0.81 Y A:0.81 VGND; pi Y B:0.69:0.18 m1; p Y B:0.975:0.18 m0 A:0.975:0.18 VPWR A:0.975:0.18 m1 |
| nor2_4 | 10 | 7 | 5 | 1507 / 86 / 20000 / 64 | 139.5 | winner (tall): n Y B:0.68 VGND A:0.68 Y A:0.68 VGND B:0.68 Y B:0.68 VGND; ni Y B:0.81 VGND A:0.81 Y A:0.81 VGND; pi Y B:1.03:0.18 m3 A:1.03:0.18 VPWR A:1.03:0.18 m2 B:1.03:0.18 Y B:1.03:0.18 m1; p Y B:0.635:0.18 m0 A:0.635:0.18 VPWR A:0.635:0.18 m1 |
| nor3_1 | 5 | 5 | 3 | 161 / 128 / 0 / 0 | 93.5 | 4 sites: schematic delay 1.23 x the kit layout at the widest sizing, over 1.20 |
| nor4_1 | 6 | 6 | 3 | 337 / 288 / 7200 / 0 | 401.6 | 4 sites: schematic delay 1.32 x the kit layout at the widest sizing, over 1.20 |
| o211ai_1 | 6 | 6 | 3 | 337 / 58 / 20000 / 0 | 206.5 | 4 sites: schematic delay 1.49 x the kit layout at the widest sizing, over 1.20 |
| o21a_1 | 8 | 8 | 3 | 337 / 134 / 20000 / 0 | 145.7 | 5 sites: schematic delay 1.49 x the kit layout at the widest sizing, over 1.20 |
| o21ai_1 | 5 | 5 | 3 | 161 / 97 / 20000 / 0 | 142.7 | 4 sites: schematic delay 1.62 x the kit layout at the widest sizing, over 1.20 |
| o21ai_2 | 8 | 6 | 4 | 759 / 86 / 20000 / 2 | 233.6 | winner (tall): n p1 A1:0.68 VGND A2:0.68 p1 A2:0.68 VGND; ni VGND A1:0.55 p1 B1:0.55 Y B1:0.55 p1; pi m2 A1:0.505:0.18 Y B1:0.505:0.18 VPWR B1:0.505:0.18 Y; p Y A1:0.975:0.18 m A2:0.975:0.18 VPWR A2:0.975:0.18 m2 |
| o22a_1 | 9 | 9 | 4 | 577 / 66 / 20000 / 0 | 215.2 | 6 sites: schematic delay 1.39 x the kit layout at the widest sizing, over 1.20 |
| o22ai_1 | 6 | 6 | 3 | 337 / 288 / 14400 / 0 | 461.5 | 4 sites: schematic delay 1.38 x the kit layout at the widest sizing, over 1.20 |
| o2bb2ai_1 | 9 | 9 | 4 | 577 / 83 / 20000 / 0 | 321.0 | 5 sites: schematic delay 1.51 x the kit layout at the widest sizing, over 1.20 |
| or2_1 | 5 | 5 | 3 | 161 / 25 / 20000 / 0 | 41.4 | 4 sites: placement: or2_1: poly contacts cannot be placed in the mid band |
| or2_2 | 6 | 6 | 3 | 287 / 17 / 20000 / 0 | 46.6 | 4 sites: placement: or2_2: poly contacts cannot be placed in the mid band |
| or3_1 | 6 | 6 | 3 | 337 / 21 / 20000 / 0 | 78.2 | 4 sites: the candidate bound (20000 sizings examined) reached |
| or4_1 | 7 | 7 | 3 | 577 / 25 / 20000 / 0 | 175.6 | 5 sites: placement: or4_1: poly contacts cannot be placed in the mid band |
| par4_1 | 15 | 15 | - | 1 / 0 / 0 / 0 | 11.3 | no candidate narrower than now |
| xnor2_1 | 5 | 5 | 4 | 1 / 0 / 0 / 0 | 0.9 | no candidate narrower than now |
| xnor3_1 | 19 | 19 | 11 | 3361 / 57 / 20000 / 0 | 333.8 | 11 sites: placement: xnor3_1: poly contacts cannot be placed in the mid band |
| xor2_1 | 5 | 5 | 4 | 1 / 0 / 0 / 0 | 0.6 | no candidate narrower than now |
| xor3_1 | 19 | 19 | 12 | 3361 / 57 / 20000 / 0 | 343.0 | 11 sites: placement: xor3_1: poly contacts cannot be placed in the mid band |
