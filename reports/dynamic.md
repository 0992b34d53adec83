# Dynamic cells: invariant benches and faults

Made by `make dynamic` (`python3 -m kompa.bench.dynamic ...`) and `make faults` (tests/faultkit.py) from
extracted netlists (Magic, parasitic C) with the kit models. Load 10 fF on every output. CP cells get
CLKd from the extracted ckdly_1.

## No-glitch (inputs held 22 cycles per state at 200 MHz, 50 % duty, 10 ps edges)

Max deviation of X from the rail OR(inputs), from the end of the first CLK-high phase of the state
to the next input change (21.25 cycles); 'pulses' = whole cycles in which X leaves the 10 % band.
On dbuf_1 / dor8_1 (standard footless domino) the same bench is the reference: their precharge pulse.

| cell | corner | state | max deviation (% VDD) | pulses | dn min..max (V) | E per cycle (fJ) | verdict |
|---|---|---|---|---|---|---|---|
| dor8_cp | tt_025C_1v80 | all high | 0.3 | 0 | -0.04..0.07 | 36.4 | PASS |
| dor8_cp | tt_025C_1v80 | one high | 1.1 | 0 | -0.11..0.31 | 34.9 | PASS |
| dor8_cp | tt_025C_1v80 | all low | 0.3 | 0 | 1.74..1.86 | 0.0 | PASS |
| dor8_cp | ss_100C_1v60 | all high | 0.3 | 0 | -0.04..0.08 | 35.6 | PASS |
| dor8_cp | ss_100C_1v60 | one high | 1.1 | 0 | -0.09..0.32 | 33.4 | PASS |
| dor8_cp | ss_100C_1v60 | all low | 0.3 | 0 | 1.55..1.65 | 0.0 | PASS |
| dor8_cp | ff_n40C_1v95 | all high | 0.3 | 0 | -0.04..0.07 | 36.4 | PASS |
| dor8_cp | ff_n40C_1v95 | one high | 1.1 | 0 | -0.12..0.32 | 35.3 | PASS |
| dor8_cp | ff_n40C_1v95 | all low | 0.3 | 0 | 1.88..2.02 | 0.0 | PASS |
| dor16_cp | tt_025C_1v80 | all high | 0.3 | 0 | -0.03..0.06 | 56.2 | PASS |
| dor16_cp | tt_025C_1v80 | one high | 1.4 | 0 | -0.12..0.43 | 51.9 | PASS |
| dor16_cp | tt_025C_1v80 | all low | 0.3 | 0 | 1.74..1.86 | 0.0 | PASS |
| dor16_cp | ss_100C_1v60 | all high | 0.3 | 0 | -0.04..0.06 | 57.0 | PASS |
| dor16_cp | ss_100C_1v60 | one high | 1.5 | 0 | -0.10..0.44 | 47.4 | PASS |
| dor16_cp | ss_100C_1v60 | all low | 0.3 | 0 | 1.54..1.65 | 0.0 | PASS |
| dor16_cp | ff_n40C_1v95 | all high | 0.2 | 0 | -0.03..0.06 | 49.5 | PASS |
| dor16_cp | ff_n40C_1v95 | one high | 1.4 | 0 | -0.14..0.37 | 47.1 | PASS |
| dor16_cp | ff_n40C_1v95 | all low | 0.3 | 0 | 1.88..2.02 | 0.0 | PASS |
| dbuf_1 | tt_025C_1v80 | high | 102.0 | 20 | -0.08..1.50 | 775.5 | reference |
| dbuf_1 | tt_025C_1v80 | low | 1.3 | 0 | 1.58..2.10 | -0.2 | reference |
| dbuf_1 | ss_100C_1v60 | high | 102.5 | 20 | -0.08..1.48 | 375.7 | reference |
| dbuf_1 | ss_100C_1v60 | low | 1.3 | 0 | 1.40..1.87 | -0.1 | reference |
| dbuf_1 | ff_n40C_1v95 | high | 101.3 | 20 | -0.07..1.34 | 1284.2 | reference |
| dbuf_1 | ff_n40C_1v95 | low | 1.2 | 0 | 1.71..2.27 | -0.2 | reference |
| dor8_1 | tt_025C_1v80 | all high | 0.6 | 0 | -0.02..0.10 | 1183.7 | reference |
| dor8_1 | tt_025C_1v80 | one high | 102.1 | 20 | -0.05..1.47 | 783.5 | reference |
| dor8_1 | tt_025C_1v80 | all low | 1.5 | 0 | 1.64..2.00 | -0.1 | reference |
| dor8_1 | ss_100C_1v60 | all high | 0.7 | 0 | -0.03..0.12 | 668.8 | reference |
| dor8_1 | ss_100C_1v60 | one high | 102.5 | 20 | -0.05..1.43 | 383.2 | reference |
| dor8_1 | ss_100C_1v60 | all low | 1.5 | 0 | 1.46..1.78 | -0.0 | reference |
| dor8_1 | ff_n40C_1v95 | all high | 0.5 | 0 | -0.01..0.08 | 1535.6 | reference |
| dor8_1 | ff_n40C_1v95 | one high | 100.9 | 20 | -0.04..1.32 | 1289.9 | reference |
| dor8_1 | ff_n40C_1v95 | all low | 1.4 | 0 | 1.78..2.17 | -0.2 | reference |

## Hold droop (ff_100C_1v95: ff, 1.95 V, 100 C)

dn precharged, clock parked (CP cells: CLK low, SLEEP low; standard domino: CLK high, the evaluate phase), every input low with a 50 ps noise pulse of 0.25 VDD on all inputs every 10 ns. Droop = VDD - min(dn) over the whole hold. Limit 10 % VDD.

| cell | hold (ns) | pulses | noise (V) | droop (mV) | % VDD | dn at end (V) | X max (V) | verdict |
|---|---|---|---|---|---|---|---|---|
| dor8_cp | 1005 | 100 | 0.49 | 60.8 | 3.12 | 1.950 | 0.006 | PASS |
| dor16_cp | 1005 | 100 | 0.49 | 77.5 | 3.98 | 1.950 | 0.009 | PASS |
| dbuf_1 | 1005 | 100 | 0.49 | 11.8 | 0.60 | 1.950 | 0.001 | PASS |
| dor8_1 | 1005 | 100 | 0.49 | 50.8 | 2.60 | 1.950 | 0.010 | PASS |

Information (not a check of the issue): the keeper holds dn only high. After a CP cell evaluated low, with CLK parked low and the inputs falling, nothing drives dn; it starts below VGND (the inputs' gate-drain coupling) and drifts:

| cell | corner | hold (ns) | dn after the inputs fall (V) | dn at end (V) | X flips after (ns) |
|---|---|---|---|---|---|
| dor8_cp | ff_100C_1v95 | 2000 | -0.071 | -0.029 | no flip |
| dor16_cp | ff_100C_1v95 | 2000 | -0.050 | -0.027 | no flip |

## Sleep (SLEEP high, CLK parked; operating point)

| cell | corner | state | node | V | power (pW) | verdict |
|---|---|---|---|---|---|---|
| dor8_cp | tt_025C_1v80 | SLEEP, CLK=0, inputs low | dn | 0.0000 | 4.2 | PASS |
| dor8_cp | tt_025C_1v80 | SLEEP, CLK=0, inputs high | dn | 0.0000 | 4.2 | PASS |
| dor8_cp | tt_025C_1v80 | SLEEP, CLK=1, inputs low | dn | 0.0000 | 6.7 | PASS |
| dor8_cp | tt_025C_1v80 | SLEEP, CLK=1, inputs high | dn | 0.0000 | 6.7 | PASS |
| dor8_cp | ss_100C_1v60 | SLEEP, CLK=0, inputs low | dn | 0.0000 | 13.1 | PASS |
| dor8_cp | ss_100C_1v60 | SLEEP, CLK=0, inputs high | dn | 0.0000 | 13.1 | PASS |
| dor8_cp | ss_100C_1v60 | SLEEP, CLK=1, inputs low | dn | 0.0000 | 9.5 | PASS |
| dor8_cp | ss_100C_1v60 | SLEEP, CLK=1, inputs high | dn | 0.0000 | 9.5 | PASS |
| dor8_cp | ff_n40C_1v95 | SLEEP, CLK=0, inputs low | dn | 0.0000 | 9.3 | PASS |
| dor8_cp | ff_n40C_1v95 | SLEEP, CLK=0, inputs high | dn | 0.0000 | 9.3 | PASS |
| dor8_cp | ff_n40C_1v95 | SLEEP, CLK=1, inputs low | dn | 0.0000 | 16.7 | PASS |
| dor8_cp | ff_n40C_1v95 | SLEEP, CLK=1, inputs high | dn | 0.0000 | 16.7 | PASS |
| dor8_cp | ff_100C_1v95 | SLEEP, CLK=0, inputs low | dn | 0.0000 | 148.8 | PASS |
| dor8_cp | ff_100C_1v95 | SLEEP, CLK=0, inputs high | dn | 0.0000 | 148.8 | PASS |
| dor8_cp | ff_100C_1v95 | SLEEP, CLK=1, inputs low | dn | 0.0000 | 351.0 | PASS |
| dor8_cp | ff_100C_1v95 | SLEEP, CLK=1, inputs high | dn | 0.0000 | 351.0 | PASS |
| dor16_cp | tt_025C_1v80 | SLEEP, CLK=0, inputs low | dn | 0.0000 | 4.1 | PASS |
| dor16_cp | tt_025C_1v80 | SLEEP, CLK=0, inputs high | dn | 0.0000 | 4.1 | PASS |
| dor16_cp | tt_025C_1v80 | SLEEP, CLK=1, inputs low | dn | 0.0000 | 6.8 | PASS |
| dor16_cp | tt_025C_1v80 | SLEEP, CLK=1, inputs high | dn | 0.0000 | 6.8 | PASS |
| dor16_cp | ss_100C_1v60 | SLEEP, CLK=0, inputs low | dn | 0.0000 | 9.6 | PASS |
| dor16_cp | ss_100C_1v60 | SLEEP, CLK=0, inputs high | dn | 0.0000 | 9.6 | PASS |
| dor16_cp | ss_100C_1v60 | SLEEP, CLK=1, inputs low | dn | 0.0000 | 10.1 | PASS |
| dor16_cp | ss_100C_1v60 | SLEEP, CLK=1, inputs high | dn | 0.0000 | 10.1 | PASS |
| dor16_cp | ff_n40C_1v95 | SLEEP, CLK=0, inputs low | dn | 0.0000 | 9.3 | PASS |
| dor16_cp | ff_n40C_1v95 | SLEEP, CLK=0, inputs high | dn | 0.0000 | 9.3 | PASS |
| dor16_cp | ff_n40C_1v95 | SLEEP, CLK=1, inputs low | dn | 0.0000 | 19.2 | PASS |
| dor16_cp | ff_n40C_1v95 | SLEEP, CLK=1, inputs high | dn | 0.0000 | 19.2 | PASS |
| dor16_cp | ff_100C_1v95 | SLEEP, CLK=0, inputs low | dn | 0.0000 | 128.6 | PASS |
| dor16_cp | ff_100C_1v95 | SLEEP, CLK=0, inputs high | dn | 0.0000 | 128.6 | PASS |
| dor16_cp | ff_100C_1v95 | SLEEP, CLK=1, inputs low | dn | 0.0000 | 589.8 | PASS |
| dor16_cp | ff_100C_1v95 | SLEEP, CLK=1, inputs high | dn | 0.0000 | 589.8 | PASS |

## Function (truth table, cycle by cycle)

CP cells: inputs change in the middle of CLK low; X sampled at the end of CLK high and at the end of
CLK low (it must hold). Standard domino and cmpbit_1: inputs high only during evaluation; output
sampled at the end of evaluation and of precharge. Vector sets: see `function_vectors`.

| cell | corner | cycles | samples passed | verdict |
|---|---|---|---|---|
| cmpbit_1 | tt_025C_1v80 | 9 | 18/18 | PASS |
| cmpbit_1 | ss_100C_1v60 | 9 | 18/18 | PASS |
| cmpbit_1 | ff_n40C_1v95 | 9 | 18/18 | PASS |
| dbuf_1 | tt_025C_1v80 | 9 | 18/18 | PASS |
| dbuf_1 | ss_100C_1v60 | 9 | 18/18 | PASS |
| dbuf_1 | ff_n40C_1v95 | 9 | 18/18 | PASS |
| dor8_1 | tt_025C_1v80 | 384 | 768/768 | PASS |
| dor8_1 | ss_100C_1v60 | 384 | 768/768 | PASS |
| dor8_1 | ff_n40C_1v95 | 384 | 768/768 | PASS |
| dor8_cp | tt_025C_1v80 | 384 | 768/768 | PASS |
| dor8_cp | ss_100C_1v60 | 384 | 768/768 | PASS |
| dor8_cp | ff_n40C_1v95 | 384 | 768/768 | PASS |
| dor16_cp | tt_025C_1v80 | 147 | 294/294 | PASS |
| dor16_cp | ss_100C_1v60 | 147 | 294/294 | PASS |
| dor16_cp | ff_n40C_1v95 | 147 | 294/294 | PASS |

## ckdly_1 (CLKd loaded by the CLKd pin of dor16_cp)

Limits: Td(ss) >= 375.0 ps, Td(ff) <= 200 ps.

| corner | Td = CLK rise -> CLKd rise (ps) | CLK fall -> CLKd fall (ps) | CLKd follows CLK | verdict |
|---|---|---|---|---|
| ff_n40C_1v95 | 168 | 377 | True | PASS |
| ss_100C_1v60 | 462 | 933 | True | PASS |
| tt_025C_1v80 | 258 | 552 | True | PASS |

## Faults (`make faults`)

Each fault is a patch, tests/faults/<fault>.patch (a unified diff of kompa/draw/assembler.py), applied
with git apply to a copy of kompa/ under build/faults/<fault>/; the cell is built there from its
description (the copy's own build/) and extracted like the library cell. The same checks run on a copy
without a patch (build/faults/unpatched/). A fault is caught when its check passes on the unpatched copy
and fails on the patched one (tests/faultkit.py; tests/faults/test_faults.py runs the named checks).

| fault | cell | check | unpatched copy | patched copy | Magic DRC errors (patched) | caught by |
|---|---|---|---|---|---|---|
| keeper_open | dor8_cp | hold droop | PASS: droop 60.8 mV (3.1 % VDD) over 1005 ns, 100 noise pulses of 0.49 V: PASS | FAIL: droop 1688.1 mV (86.6 % VDD) over 1005 ns, 100 noise pulses of 0.49 V: FAIL | 0 | hold droop, LVS (information) |
| keeper_open | dor8_cp | hold droop, no noise pulses (information) | - | FAIL: droop 811.1 mV (41.6 % VDD) over 1005 ns, 100 noise pulses of 0.00 V: FAIL | 0 | hold droop, LVS (information) |
| keeper_open | dor8_cp | LVS (information) | PASS: Final result: Circuits match uniquely. | FAIL: Final result: Top level cell failed pin matching. (pin mismatch) | 0 | hold droop, LVS (information) |
| ckdly_cut | ckdly_1 | CLKd delay | PASS: tt Td 258 ps, ss Td 462 ps, ff Td 168 ps: PASS | FAIL: tt no CLKd edge, ss no CLKd edge, ff no CLKd edge: FAIL | 0 | CLKd delay, LVS (information) |
| ckdly_cut | ckdly_1 | LVS (information) | PASS: Final result: Circuits match uniquely. | FAIL: Final result: Netlists do not match. | 0 | CLKd delay, LVS (information) |
| clk_swap | dor8_cp | no-glitch (tt) | PASS: all high: 0.3 % (0 pulses); one high: 1.1 % (0 pulses); all low: 0.3 % (0 pulses) | FAIL: all high: 0.5 % (0 pulses); one high: 0.6 % (0 pulses); all low: 101.1 % (0 pulses) | 0 | no-glitch (tt), LVS (information) |
| clk_swap | dor8_cp | LVS (information) | PASS: Final result: Circuits match uniquely. | FAIL: Final result: Top level cell failed pin matching. (pin mismatch) | 0 | no-glitch (tt), LVS (information) |

How each is caught: keeper_open leaves dn with nothing but leakage and noise to hold it; the hold
test sees it droop even without noise pulses (its second row). ckdly_cut leaves the stage-2 gate
floating: CLKd never switches, and the extracted netlist no longer matches. clk_swap puts CLK on the
pull-up pfet and CLKd on the pull-up nfet: the pull-up then conducts for Td after CLK *falls*. With
50 % duty and inputs held, the steady output is the same; what the no-glitch bench sees is the state
change: after the inputs fall, the patched cell's X stays high through the first CLK-high phase,
where the unpatched cell has precharged at the CLK rise.

