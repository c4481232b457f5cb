# CI budget

CI runs `bash .ci/run` on a clean clone with an empty HOME. It makes the venv, builds the SKY130 design (`make build`), runs `signoff run signoff/sense_sky130.toml` and then `make test`. The budget is 60 minutes on a 2-core machine.

## Measured run

The run below was made on an 8-core machine (x86-64, 24 GB) from a clean clone of commit 0538cfe, with HOME pointing at an empty folder. Times are seconds, as printed by the `time` lines of `.ci/run` and by `signoff`. Processor time is the user time that `time` reports.

| step | wall, 8 cores | processor time |
|---|---|---|
| `make build` (venv, gm/ID tables, sizing with its gain runs, schematics, layout) | 64 | 267 |
| signoff drc, lvs, pex | 6 | |
| signoff spec (two offset benches, 5 corners x 40 samples each, extracted) | 105 | |
| signoff faults, all three in parallel | 286 | |
| signoff run, whole | 391 | 2846 |
| `make test` (121 tests) | 75 | 249 |
| `bash .ci/run`, whole | 530 | 3361 |

One sample of each offset bench on the extracted netlist takes about 3 s on one processor: 3.8 s for offset and 3.2 s for offset_low (medians of three runs of `signoff sim signoff/sense_sky130.toml BENCH --corner tt --samples 0`, pinned to one processor, at commit 0538cfe). The two rows therefore cost 400 samples, about 1400 processor-seconds, and each quarter-width fault re-runs one of them (200 samples). The dropped_sqrt fault runs `make check-prediction` twice, on the clean copy and on the patched one, each 160 latch samples and 800 pair samples.

Two choices keep the sample cost down. The transient step cap is 50 ps, which gave offsets within 0.1 mV of a 10 ps cap (extracted, 6 samples at tt, ff_cold and ss_hot) in less than half the time. The strobe is read 5.8 ns after SAE, because the PMOS pair needs up to 4.4 ns at ss_cold, so every sample simulates 8.5 ns.

## 2-core projection

This round was not run on 2 processors. The whole run used 3361 processor-seconds plus about 120 s of system time, and nearly all of it is ngspice runs that signoff and AMBRA spread over every processor. On 2 processors it therefore takes at least 29 minutes; with the serial steps (venv, xschem, Magic, netgen) and the faults' rebuilds we expect 30 to 35 minutes, inside the 60-minute budget. The last measured 2-core run (commit facd890, `taskset -c 0,1`) took 15 min 25 s for 17 minutes of processor time on one bench.

Each further mismatch row at five corners with 40 samples adds about 6 minutes on 2 cores at the present cost per sample, and each fault that re-runs such a row as much again. The read and self-test benches must be timed per sample before they join CI.

## Hazard found while measuring

ngspice ignores OMP_NUM_THREADS, and with two runs on two processors the idle OpenMP thread of each run spun away the processor that the other needed. Every run that AMBRA starts writes `set num_threads=1` into the run folder's .spiceinit, and no more runs are started at a time than the processors that the process may use. signoff already sets one thread in its own .spiceinit.
