# CI budget

CI runs `bash .ci/run` on a clean clone with an empty HOME. It makes the venv, builds the SKY130 design (`make build`), runs `signoff run signoff/sense_sky130.toml` and then `make test`. The budget is 60 minutes on a 2-core machine.

## Measured runs

Both runs below were made from clean clones of commit d4a5a86 on an 8-core machine (x86-64, 24 GB), with HOME pointing at an empty folder. The 2-core run was pinned to two processors with `taskset -c 0,1`. Times are seconds, as printed by the `time` lines of `.ci/run` and by `signoff`. Processor time is the user time that `time` reports.

| step | wall, 8 cores | processor time, 8 cores | wall, 2 cores |
|---|---|---|---|
| `make build` (venv, gm/ID tables, sizing with its ngspice runs, schematics, layout) | 115 | 459 | 218 |
| signoff drc, lvs, pex | 5 | | 6 |
| signoff spec (offset benches extracted; read benches on the schematic) | 288 | | 881 |
| signoff faults, all three in parallel | 378 | | 1089 |
| signoff run, whole | 666 | 4727 | 1970 |
| `make test` (172 tests) | 79 | 259 | 152 |
| `bash .ci/run`, whole | 860 | 5445 | 2341 |

## Cost of one sample

Each bench sample was timed three times on one processor with `taskset -c 7 signoff sim signoff/sense_sky130.toml BENCH --corner tt --samples 0`, at commit d4a5a86. The median is given, with the number of samples that one CI run simulates.

| bench | netlist | one sample | samples in the spec check | processor time |
|---|---|---|---|---|
| offset | sa_latch extracted | 2.9 s | 200 (40 at each corner) | 590 s |
| offset_low | sa_latch extracted | 2.9 s | 200 | 580 s |
| read | sense_amp and bitline16, schematic | 13.3 s | 45 (40 at tt, one at each corner) | 600 s |
| read_mc | sense_amp and bitline16, schematic | 1.7 s | 200 (40 at each corner) | 350 s |

The two quarter-width faults each rebuild the design (about 460 processor-seconds) and re-run one offset row (about 590 s). The dropped_sqrt fault runs `make check-prediction` on the clean copy and on the patched one: 160 latch samples, 800 pair samples and the two-read bench at five corners each.

The read bench simulates a 1.83 us wake-up ramp with 12 reads and then 33 reads of 30 ns. Its step cap is 100 ps in the reads and 400 ps in the ramp. Against 50 ps and 200 ps this moved the window by 1 mV, t_valid by 0.04 ns and the energy by 0.1% at tt, in half the time (review finding F12). The offset benches read the decision 7.8 ns after SAE (F10), so an offset sample simulates 10.5 ns.

## 2-core projection

The 2-core run of commit d4a5a86 took 39 min 1 s, inside the 60-minute budget with 21 minutes to spare. On two processors the whole run used 4378 processor-seconds against 5445 on eight, because fewer ngspice runs and tools compete for memory and cache. The faults take the largest share (18 minutes), since each quarter-width fault rebuilds the design and re-runs an offset row, and the dropped_sqrt fault runs the prediction check twice.

Each further mismatch row at five corners with 40 samples adds about 5 minutes on 2 cores at the offset bench's cost per sample, and each fault that re-runs such a row as much again. A read bench sample costs 4.5 offset samples, so the full pattern keeps its mismatch samples at tt, and the two-read bench carries mismatch at every corner.

## Hazard found while measuring

ngspice ignores OMP_NUM_THREADS, and with two runs on two processors the idle OpenMP thread of each run spun away the processor that the other needed. Every run that AMBRA starts writes `set num_threads=1` into the run folder's .spiceinit, and no more runs are started at a time than the processors that the process may use. signoff already sets one thread in its own .spiceinit.
