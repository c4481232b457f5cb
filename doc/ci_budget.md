# CI budget

CI runs `bash .ci/run` on a clean clone with an empty HOME. It makes the venv, builds the SKY130 design (`make build`), runs `signoff run signoff/sense_sky130.toml` and then `make test`. The budget is 60 minutes on a 2-core machine.

## Measured runs

Both runs below were made on the same 8-core machine (x86-64, 2.45 GHz, 24 GB) with HOME pointing at an empty folder, the 8-core run from a clean clone of commit 7bdb2e0 and the 2-core run from commit facd890, which differs from it only in this file. The 2-core run was held to two processors with `taskset -c 0,1`, so every tool saw two processors, as it would on a 2-core machine. Times are wall-clock seconds, as printed by the `time` lines of `.ci/run` and by `signoff`.

| step | 8 cores | 2 cores |
|---|---|---|
| `make build` (venv, gm/ID tables, sizing, schematics, layout) | 38 | 77 |
| signoff lock, drc, lvs, pex | 6 | 6 |
| signoff spec (offset bench, 5 corners x 40 samples, extracted) | 62 | 228 |
| signoff faults, both in parallel | 131 | 544 |
| fault quarter_width_pair (rebuild, then the offset row alone) | 130 | 543 |
| fault dropped_sqrt (`make check-prediction` on the patched copy) | 48 | 118 |
| signoff run, whole | 193 | 773 |
| `make test` (79 tests) | 37 | 74 |
| `bash .ci/run`, whole | 268 | 925 |

One sample of the offset bench on the extracted netlist takes 3.0 s on one processor (median of three runs of `signoff sim signoff/sense_sky130.toml offset --corner tt --samples 0`, timed with farm-bench and pinned to one core). The offset row therefore costs 200 samples, about 600 processor-seconds, and the quarter-width fault costs the same again.

`make check-prediction` is not a CI step of its own; it runs inside the dropped_sqrt fault. On the clean project it takes 53 s on 6 of the 8 cores (4 min 36 s of processor time).

## 2-core projection

The 2-core run above took 15 min 25 s, so CI stays well inside 60 minutes. Nearly all of the time is ngspice: 400 offset samples (the row and the fault) make up about 13 of the 15 minutes. Each new mismatch row at five corners with 40 samples adds about 10 minutes on 2 cores, and each fault that re-runs such a row adds as much again. The read and self-test benches must therefore be timed per sample before they join CI, and this table must be updated with them.

## Hazard found while measuring

The first 2-core attempt ran for more than 10 minutes inside the sizing step. ngspice ignores OMP_NUM_THREADS, and with two runs on two processors the idle OpenMP thread of each run spun away the processor that the other needed, so one gain run took 167 s instead of 6 s. Every run that AMBRA starts now writes `set num_threads=1` into the run folder's .spiceinit, and no more runs are started at a time than the processors that the process may use. signoff already sets one thread in its own .spiceinit.
