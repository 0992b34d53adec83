# The fold search over the cells above their site limit

Written by `python3 -m kompa.bench.fold --cell mux4_1 --judged 30` (kompa/bench/fold.py). 1 cells, 0 with a narrower placement that passes the delay judgement (its schematic, then its extracted layout, at 20 and 50 fF).

| cell | sites now | search's best | site limit | shapes made / tried, sizings examined, routings, delay runs | CPU s | winner, or the next narrower candidate and what stopped it |
|---|---|---|---|---|---|---|
| mux4_1 | 22 | 22 | 13 | 5617 / 27 / 1600 / 0 / 30 | 5752.7 | 12 sites: the delay-run bound (30 bench runs) reached; before it: schematic delay 1.84 x the kit layout at 50 fF, over 1.20 at the widest sizing |
