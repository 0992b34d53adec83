# Speed figures, measured by `make bench-ci`

Written by kompa/signoff/benchci.py (`make bench-ci [CORES=0,1]`): `.ci/run` on a clean clone of the
committed HEAD under `taskset -c CORES`, CI=true, an empty HOME. One row per figure and core set; a run
rewrites only its own rows. "value" is minutes for the .ci/run and make wall times, seconds for the
lib-check's CPU per core, CPU seconds per cell and corner. No check passes or fails on these numbers;
targets.toml compares them with the brief's figures.

| figure | cores | value | commit | date | CPU s | result | how |
|---|---|---|---|---|---|---|---|
| .ci/run wall time, taskset -c 0,1, minutes | 0,1 | 43.8 | 140c2cf | 2026-12-18 | 5241 | 1605 passed | bash .ci/run on a clean clone, CI=true, empty HOME |
| make (a newcomer's first: build and verify) on a clean clone, taskset -c 0,1, minutes | 0,1 | 9.2 | c8a6d29 | 2026-12-18 | 1069 | passed: 87 cells, macros 3/3 | make on a clean clone, empty HOME (its closing line: kompa/signoff/verdict.py) |
| make (a newcomer's first: build and verify) on a clean clone, taskset -c 0-7, minutes | 0-7 | 3.7 | c8a6d29 | 2026-12-18 | 1105 | passed: 87 cells, macros 3/3 | make on a clean clone, empty HOME (its closing line: kompa/signoff/verdict.py) |
| make lib-check (the three committed corners from scratch) inside that run: its ngspice CPU seconds / the cores (its time alone on them at best), taskset -c 0,1, seconds | 0,1 | 1406 | 140c2cf | 2026-12-18 | 2811 | 1605 passed | 2811 ngspice CPU s / 2 cores; the run itself took 2524 s in the background (nice 19) of the other tests, from the session's start |
| make lib: ngspice CPU seconds per cell and corner (the lib-check of that run), taskset -c 0,1 | 0,1 | 10.8 | 140c2cf | 2026-12-18 | 2811 | 1605 passed | 2811 ngspice CPU s / 261 cell-corners, as characterize records them |
