# The fold search over the cells above their site limit

Written by `python3 -m kompa.bench.fold --cell a211oi_1,a21o_1,a21oi_1,a21oi_2,a22o_1,a22oi_1,a2bb2oi_1,and2_1,and2_2,and3_1,and4_1,buf_2,buf_4,clkbuf_4,ebufn_1,einvp_1,fa_1,ha_1,inv_4,maj3_1,mux2_1,mux2_4,mux2i_1,nand2_1,nand2_2,nand2_4,nand3_1,nand4_1,nor2_1,nor2_2,nor2_4,nor3_1,nor4_1,o211ai_1,o21a_1,o21ai_1,o21ai_2,o22a_1,o22ai_1,o2bb2ai_1,or2_1,or2_2,or3_1,or4_1,par4_1,xnor2_1,xnor3_1,xor2_1,xor3_1` (kompa/bench/fold.py). 49 cells, 0 with a narrower placement that passes the delay judgement (its schematic, then its extracted layout, at 20 and 50 fF).

| cell | sites now | search's best | site limit | shapes made / tried, sizings examined, routings, delay runs | CPU s | winner, or the next narrower candidate and what stopped it |
|---|---|---|---|---|---|---|
| a211oi_1 | 6 | 6 | 3 | 337 / 288 / 0 / 0 / 128 | 2172.8 | 4 sites: schematic delay 1.45 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| a21o_1 | 8 | 8 | 3 | 337 / 142 / 20000 / 0 / 76 | 213.1 | 5 sites: schematic delay 1.69 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| a21oi_1 | 5 | 5 | 3 | 161 / 128 / 0 / 0 / 72 | 389.4 | 4 sites: schematic delay 1.39 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| a21oi_2 | 8 | 8 | 4 | 759 / 400 / 20000 / 25 / 205 | 720.6 | 5 sites: schematic delay 1.41 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| a22o_1 | 9 | 9 | 4 | 577 / 102 / 20000 / 0 / 65 | 473.4 | 6 sites: schematic delay 1.66 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| a22oi_1 | 6 | 6 | 3 | 337 / 288 / 0 / 0 / 120 | 2040.8 | 4 sites: schematic delay 1.56 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| a2bb2oi_1 | 9 | 9 | 4 | 577 / 83 / 20000 / 0 / 67 | 1109.9 | 5 sites: schematic delay 1.59 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| and2_1 | 5 | 5 | 3 | 161 / 50 / 20000 / 0 / 37 | 43.8 | 4 sites: schematic delay 1.52 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| and2_2 | 6 | 6 | 3 | 287 / 33 / 20000 / 0 / 43 | 46.6 | 4 sites: schematic delay 1.43 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| and3_1 | 6 | 6 | 3 | 337 / 34 / 20000 / 0 / 35 | 113.2 | 4 sites: schematic delay 1.56 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| and4_1 | 7 | 7 | 4 | 577 / 50 / 20000 / 0 / 42 | 338.2 | 5 sites: schematic delay 1.45 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| buf_2 | 4 | 4 | 3 | 1 / 0 / 0 / 0 / 0 | 0.3 | no candidate narrower than now |
| buf_4 | 5 | 5 | 3 | 63 / 49 / 0 / 0 / 26 | 8.7 | 4 sites: schematic delay 1.42 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| clkbuf_4 | 5 | 5 | 3 | 63 / 49 / 0 / 0 / 20 | 6.8 | 4 sites: schematic delay 1.38 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| ebufn_1 | 8 | 8 | 5 | 337 / 89 / 20000 / 0 / 57 | 125.8 | 5 sites: schematic delay 1.59 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| einvp_1 | 5 | 5 | 3 | 161 / 101 / 20000 / 0 / 75 | 139.0 | 4 sites: schematic delay 1.82 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| fa_1 | 18 | 18 | 10 | 5617 / 22 / 20000 / 0 / 24 | 412.4 | 10 sites: the candidate bound (20000 sizings examined) reached; before it: placement: fa_1: poly contacts cannot be placed in the mid band |
| ha_1 | 14 | 14 | 6 | 1681 / 1568 / 0 / 0 / 250 | 901.8 | 8 sites: schematic delay 1.55 x the kit layout at 50 fF, over 1.27 at the widest sizing |
| inv_4 | 4 | 4 | 3 | 24 / 16 / 0 / 0 / 4 | 2.2 | 3 sites: schematic delay 2.05 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| maj3_1 | 8 | 8 | 5 | 881 / 25 / 20000 / 0 / 28 | 171.4 | 5 sites: schematic delay 1.33 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| mux2_1 | 10 | 10 | 5 | 881 / 34 / 20000 / 0 / 33 | 170.3 | 6 sites: schematic delay 1.50 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| mux2_4 | 12 | 12 | 7 | 1681 / 28 / 20000 / 0 / 32 | 172.8 | 6 sites: schematic delay 1.20 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| mux2i_1 | 9 | 9 | 5 | 577 / 99 / 20000 / 0 / 71 | 514.3 | 6 sites: schematic delay 1.61 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| nand2_1 | 4 | 4 | 3 | 49 / 32 / 0 / 0 / 32 | 19.6 | 3 sites: schematic delay 1.56 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| nand2_2 | 6 | 6 | 3 | 337 / 288 / 0 / 0 / 56 | 47.5 | 4 sites: schematic delay 1.28 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| nand2_4 | 8 | 8 | 5 | 0 / 0 / 0 / 0 / 0 | 1.2 | no candidate narrower than now |
| nand3_1 | 5 | 5 | 3 | 161 / 128 / 0 / 0 / 72 | 178.4 | 4 sites: schematic delay 1.50 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| nand4_1 | 6 | 6 | 3 | 337 / 164 / 20000 / 0 / 98 | 589.7 | 4 sites: schematic delay 1.38 x the kit layout at 20 fF, over 1.20 at the widest sizing |
| nor2_1 | 4 | 4 | 3 | 49 / 32 / 0 / 0 / 28 | 48.3 | 3 sites: schematic delay 1.37 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| nor2_2 | 6 | 6 | 3 | 337 / 288 / 0 / 0 / 40 | 26.9 | 4 sites: schematic delay 1.33 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| nor2_4 | 10 | 10 | 5 | 1507 / 251 / 13670 / 100 / 278 | 807.2 | 6 sites: schematic delay 1.28 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| nor3_1 | 5 | 5 | 3 | 161 / 128 / 0 / 0 / 66 | 380.8 | 4 sites: schematic delay 1.29 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| nor4_1 | 6 | 6 | 3 | 337 / 288 / 0 / 0 / 112 | 1832.6 | 4 sites: schematic: wrong level at 50 fF (period 5 ns): fold nor4_1: step 2 {'A': 0, 'B': 0, 'C': 0, 'D': 0} Y=1.60 V, expected 1 at the widest sizing |
| o211ai_1 | 6 | 6 | 3 | 337 / 58 / 20000 / 0 / 54 | 657.2 | 4 sites: schematic delay 1.59 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| o21a_1 | 8 | 8 | 3 | 337 / 178 / 20000 / 0 / 90 | 270.9 | 5 sites: schematic delay 1.69 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| o21ai_1 | 5 | 5 | 3 | 161 / 97 / 20000 / 0 / 83 | 390.0 | 4 sites: schematic delay 1.66 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| o21ai_2 | 8 | 8 | 4 | 759 / 140 / 20000 / 9 / 126 | 522.0 | 5 sites: schematic delay 1.22 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| o22a_1 | 9 | 9 | 4 | 577 / 186 / 20000 / 0 / 98 | 693.3 | 6 sites: schematic delay 1.68 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| o22ai_1 | 6 | 6 | 3 | 337 / 288 / 0 / 0 / 120 | 1813.6 | 4 sites: schematic delay 1.42 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| o2bb2ai_1 | 9 | 9 | 4 | 577 / 83 / 20000 / 0 / 72 | 1031.7 | 5 sites: schematic delay 1.61 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| or2_1 | 5 | 5 | 3 | 161 / 50 / 20000 / 0 / 37 | 43.0 | 4 sites: schematic delay 1.64 x the kit layout at 50 fF, over 1.20 at the widest sizing |
| or2_2 | 6 | 6 | 3 | 287 / 17 / 20000 / 0 / 32 | 46.5 | 4 sites: placement: or2_2: poly contacts cannot be placed in the mid band |
| or3_1 | 6 | 6 | 3 | 337 / 23 / 20000 / 0 / 24 | 90.1 | 4 sites: the candidate bound (20000 sizings examined) reached; before it: placement: or3_1: poly contacts cannot be placed in the mid band |
| or4_1 | 7 | 7 | 3 | 577 / 25 / 20000 / 0 / 32 | 249.6 | 5 sites: placement: or4_1: poly contacts cannot be placed in the mid band |
| par4_1 | 15 | 15 | - | 1 / 0 / 0 / 0 / 0 | 19.2 | no candidate narrower than now |
| xnor2_1 | 5 | 5 | 4 | 1 / 0 / 0 / 0 / 0 | 0.8 | no candidate narrower than now |
| xnor3_1 | 19 | 19 | 11 | 3361 / 57 / 20000 / 0 / 48 | 402.2 | 11 sites: placement: xnor3_1: poly contacts cannot be placed in the mid band |
| xor2_1 | 5 | 5 | 4 | 1 / 0 / 0 / 0 / 0 | 0.8 | no candidate narrower than now |
| xor3_1 | 19 | 19 | 12 | 3361 / 57 / 20000 / 0 / 48 | 423.3 | 11 sites: placement: xor3_1: poly contacts cannot be placed in the mid band |
