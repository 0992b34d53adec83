# Speed figures, measured by `make bench-ci`

Written by kompa/signoff/benchci.py (`make bench-ci [CORES=0,1]`): `.ci/run` on a clean clone of the
committed HEAD under `taskset -c CORES`, CI=true, an empty HOME. One row per figure and core set; a run
rewrites only its own rows. "value" is minutes for the .ci/run wall time and seconds for the lib-check
test. No check passes or fails on these numbers; targets.toml compares them with the brief's figures.

| figure | cores | value | commit | date | CPU s | result | how |
|---|---|---|---|---|---|---|---|
| .ci/run wall time, taskset -c 0,1, minutes | 0,1 | 47.7 | 3f1d26b | 2026-12-17 | 5175 | 1105 passed | bash .ci/run on a clean clone, CI=true, empty HOME |
| make lib-check (the three committed corners from scratch) inside that run, taskset -c 0,1, seconds | 0,1 | 1515 | 3f1d26b | 2026-12-17 |  | 1105 passed | pytest's duration of tests/char/test_char.py::test_lib_check_regenerates_every_committed_corner in the same run |
