# CI budget

CI runs `bash .ci/run` on a clean clone with an empty HOME. It makes the venv, builds the SKY130 design (`make build`), runs the layout rule check (`make check-layout`), runs `signoff run signoff/sense_sky130.toml`, checks the energy and the ladder and bias predictions against that run (`make check-energy`, `make check-ladder`) and then runs `make test`. The budget is 60 minutes on a 2-core machine, and the 2-core projection is held to 45 minutes while the ladder and the self-test rows come in.

## Measured runs

Both runs below were made at the same time from clean clones of commit 24b2d9c on an 8-core machine (x86-64, 24 GB), each with HOME pointing at an empty folder. One was pinned to six processors with `taskset -c 2-7` and the other to two with `taskset -c 0,1`. Times are seconds, as printed by the `time` lines of `.ci/run` and by `signoff`. Processor time is the user time that `time` reports.

| step | wall, 6 cores | processor time, 6 cores | wall, 2 cores | processor time, 2 cores |
|---|---|---|---|---|
| `make build` (venv, gm/ID tables, sizing with its ngspice runs, schematics, four layouts) | 123 | 453 | 222 | 391 |
| `make check-layout` (sa_latch and sense_amp) | 12 | 13 | 8 | 8 |
| signoff drc, lvs, pex (three cells) | 7 | | 8 | |
| signoff spec (every bench on the extracted cells) | 430 | | 1154 | |
| signoff faults, all five | 551 | | 1164 | |
| signoff run, whole | 982 | 4785 | 2319 | 4440 |
| `make test` (241 tests) | 109 | 266 | 187 | 295 |
| `bash .ci/run`, whole | 1226 | 5518 | 2736 | 5134 |

The 6-core run ended in 20 min 26 s, and the 2-core run in 45 min 36 s.

The same measurement was repeated on commit b789531, which adds the wiring allowances, the energy check and the latch sized at its worst corner. One clean clone ran pinned to five processors and one to two (`taskset -c 6,7`), at different times.

| step | wall, 5 cores | wall, 2 cores |
|---|---|---|
| `make build` | | 292 |
| signoff spec | 439 | 1085 |
| signoff faults, all six entries | 541 | 1183 |
| signoff run, whole | | 2269 |
| `make test` (334 tests) | 90 | 148 |
| `bash .ci/run`, whole | 1215 | 2719 |

The 2-core run ended in 45 min 19 s (86 min 28 s of processor time), 17 seconds less than commit 24b2d9c, and the 5-core run in 20 min 15 s.

## Cost of one sample

Each bench sample was timed three times with `signoff sim signoff/sense_sky130.toml BENCH --corner tt --samples 0` at commit 24b2d9c, each run pinned to its own processor. Six runs went at once on processors 2 to 7 while a 2-core CI run used processors 0 and 1, so the figures include that load. The median is given, with the number of samples that one CI run simulates.

| bench | netlist | one sample | samples in the spec check | processor time |
|---|---|---|---|---|
| offset | sa_latch extracted | 3.3 s | 200 (40 at each corner) | 660 s |
| offset_low | sa_latch extracted | 3.5 s | 200 | 700 s |
| read | sense_amp and bitline16 extracted | 23.6 s | 45 (40 at tt, one at each corner) | 1060 s |
| read_mc | sense_amp and bitline16 extracted | 3.6 s | 200 (40 at each corner) | 720 s |

On the schematics the read bench took 13.3 s and the two-read bench 1.7 s (commit d4a5a86), so the extracted cells make a read sample 1.8 times and a two-read sample 2.1 times dearer. The extracted sense_amp carries 229 fF of wiring.

The two quarter-width faults re-run one offset row each (about 660 s and 700 s). quarter_width_pair rebuilds the design, and quarter_width_pmos_pair rebuilds the views and the latch alone (review finding F17). bitline_wordline_bridge rebuilds the design, and its pattern runs end at once because signoff cannot extract the bridged column (F18). open_guard_ring runs `make check-layout` on the clean copy and on the patched one, and dropped_sqrt runs `make check-prediction` twice: 160 latch samples, 800 pair samples and the two-read bench at five corners each.

Up to commit 614cbee the read bench simulated a 1.83 us wake-up ramp with 12 reads and then 33 reads of 30 ns, with a 100 ps step cap in the reads and 400 ps in the ramp. On the extracted cells the 400 ps cap misread two wake-up reads at tt (review finding F27), so from commit 047dee7 the wake-up is a bench of its own at 100 ps, run once at each corner, and the read bench keeps the 33 reads. A 200 ps cap in the reads moved the read energy at tt by 1.8%, so the reads keep 100 ps. The offset benches read the decision 7.8 ns after SAE (F10), so an offset sample simulates 10.5 ns.

One sample at tt, timed with `farm-bench --pin N` while a 2-core CI run used processors 6 and 7. The read bench of commit 047dee7 was paired with the combined bench of commit 9a7dd8d (`--vs`, three pairs), and the offset bench of commit 84442c9 with that of 9a7dd8d (five pairs).

| bench | one sample, median | against the bench before | samples in the spec check | processor time |
|---|---|---|---|---|
| read (pattern alone) | 19.0 s | 25.9 s with the ramp, ratio 0.74 | 45 (40 at tt, one at each corner) | 855 s |
| wake | 26.3 s | new | 5 (one at each corner) | 131 s |
| read_mc | 4.5 s (five other runs at once) | unchanged | 200 | 900 s |
| offset | 3.30 s | 3.35 s, ratio 0.92 | 200 | 660 s |

The split saves about 180 s of processor time a CI run, since the ramp at 100 ps costs 26 s once a corner instead of about 7 s in each of 45 samples. The offset bench brackets at 25 mV first, which saves two of 13 strobes. On the extracted latch at ff_cold, 40 samples gave the same sigma to the printed digits as the 100 mV bracket (3.859 mV for offset and 3.236 mV for offset_low), because the narrow search's points lie on the wide one's grid and no sample reached 25 mV. The quarter-width faults re-run one offset row each, and their samples past 25 mV take 15 strobes.

## The ladder, the bias and sense_top

Commits 2961a62 to 88294c5 add ref_ladder, the VCLAMP bias and sense_top on the schematic. The wake-up bench moves onto sense_top, the code_jump bench is new, the read benches take VCLAMP from the bias cell, and the sizing gains a ladder transient. Each bench sample below was timed with `farm-bench`, pinned to one processor, on the run folders of the CI run of commit bddea7f (run.sp and cells.spice as signoff wrote them, one ngspice thread). The wake, read and code_jump samples ran while that CI run used processors 0 to 5, so they include its load. The two decks of the prediction check were timed as a pair on a quiet processor. Each process's model load is inside these figures: every deck below includes the corner's model files directly, which loads in about 0.2 s (review finding R22).

| bench or deck | before | after | samples a CI run | processor time a CI run, after |
|---|---|---|---|---|
| read, one sample at tt | 19.0 s (commit 047dee7) | 19.2 s, with the five devices of the bias cell | 45 | 864 s |
| wake, one corner | 26.3 s on sense_amp, 12 reads (commit 047dee7) | 70.7 s on sense_top, 12 reads; 60.0 s with 8 reads (commit 5f6be4e) | 5 | 300 s |
| code_jump, one corner | new | 36.1 s, median of 3 (32.9 to 39.8 s); 37.9 s on a quiet machine (commit 5f6be4e, median of 3) | 5 | 190 s |
| offset, offset_low | 3.30 s (commit 84442c9) | unchanged | 400, and 400 more in the two quarter-width faults | |
| read_mc | 4.5 s (five other runs at once) | unchanged but for the bias cell | 200 | |
| prediction check, one latch deck of 8 copies | 26.3 s with `.lib` | 15.4 s with the model files included, median of three pairs, ratio 0.58 | 20 a check, 2 checks in dropped_sqrt | about 440 s saved |
| sizing, ladder transient at one corner | 54.4 s (four ladder copies, 600 ns at 200 ps) | 10.3 s (one copy, two jumps of 300 ns at 500 ps) | 5 a sizing | 52 s |

The wake-up bench is dearer on sense_top because the ladder's 330 transistors and 34 resistors are solved at every step. A 200 ps step halved it but gave another wake_ns at ff_cold (review finding F28), so it keeps 100 ps. It reads until the sizing's slowest wake-up estimate has passed, 12 reads here, and not one and a half times that estimate, which had taken 112 s at tt with 20 reads. The ladder transient gave the same settling times and source resistance as the four-copy deck to within 0.3 ns and 0.01%.

The plan's cache of the prediction check's runs is built (`spice.cached_run`), so a second `make check-prediction` on one build runs nothing again. In the dropped_sqrt fault it saves nothing: the patch changes `kits.sigma_vth`, which the latch sizing uses, and the patched copy drew pairs of 7.32 and 37.28 um against 8.24 and 57.92 um in the clean copy (CI run of commit bddea7f), so none of their decks match (review finding F29). The saving in that fault comes from the Monte Carlo decks' direct includes instead, twice over.

The CI run of commit bddea7f, pinned to six processors, took 21 min 32 s (101.5 min of processor time): `make build` 150 s, `make check-layout` 10 s, signoff spec 472 s, faults 563 s, the energy and ladder checks under a second each, and `make test` 95 s. One test failed there (it looked for the `.lib` section's name in the Monte Carlo deck), and commit 88294c5 mends it.

A 2-core run of commit 88294c5 (`taskset -c 6,7`, clean clone, nothing else running) took 51 min 9 s (94 min of processor time): `make build` 409 s, `make check-layout` 12 s, signoff 2516 s (spec 1286 s, faults 1229 s) and `make test` 131 s (412 tests). That is inside the 60 minutes but over the 45. Against commit b789531 the spec check grew by 201 s, about what the wake and code_jump benches cost, and the build by 117 s. In the faults the two quarter-width entries ran side by side for 7.7 minutes, the bridge and guard-ring entries and the clean run of dropped_sqrt's `make check-prediction` (4.1 minutes) came next, and the patched run of dropped_sqrt, which sizes the latch again from its first guess, ran alone at the end for 8.7 minutes.

Commit 5f6be4e makes four benches and checks cheaper, each with the same figures:

- The latch search starts at the design file's first guess of each pair finger, and the design file now holds the finger widths that the search settles at (2.06 and 7.24 um). The build's sizing then takes one pass of ten gain runs instead of five passes of ten, and writes the same sizes.json (every figure equal, compared with that of the CI run of commit 88294c5). A re-sized design, and dropped_sqrt's patched copy, still search from there.
- The offset searches bracket at plus and minus 12.5 mV first, 10 strobes instead of 11, and widen to 100 mV only where that misses. The points lie on the same grid as before, and 40 samples at ff_cold (offset) and at ss_cold (offset_low) gave the same offset_mv in every sample as the 25 mV bracket. One offset_low sample took 3.29 s against 3.63 s (median of five pairs on one processor, ratio 0.93).
- The prediction check's Monte Carlo decks search in the same way as the offset bench, and gave the same sigma, mean and area-law figures to every printed digit.
- The wake-up bench reads over half the sizing's wake-up estimate, 8 reads here instead of 12. Its estimate is the time for VCLAMP to come within its kick allowance, and the reads turn right well before it (360 to 660 ns at every corner), after which VCLAMP only comes closer.

A strobe that starts at 1 ns instead of 2 ns gave the same offsets in all 80 samples, but took 0.98 times as long (median of five pairs), so the strobe timing stays as it is.

## 2-core projection

A 2-core run of commit 5f6be4e (`taskset -c 6,7`, clean clone, nothing else running) took 43 min 44 s, 80.8 min of processor time, inside the 45 minutes with 1.3 to spare:

| step | wall, 2 cores |
|---|---|
| `make build` | 175 s |
| `make check-layout` | 11 s |
| signoff spec | 1196 s |
| signoff faults, all six entries | 1098 s |
| signoff run, whole | 2295 s |
| `make check-energy`, `make check-ladder` | under 1 s each |
| `make test` (417 tests) | 142 s |
| `bash .ci/run`, whole | 2624 s |

Against the run of commit 88294c5 the build fell by 234 s (one sizing pass instead of five), the spec check by 90 s (the 12.5 mV bracket and the shorter wake-up bench) and the faults by 131 s (the bracket in the quarter-width rows and the prediction's Monte Carlo decks, and a shorter patched sizing in dropped_sqrt). Every spec figure came out as in the run of commit bddea7f, but for two window and t_valid samples at tt that moved in the fifth digit, and idle_ua, which is read at the end of the shorter wake-up run (3.59 to 7.53 uA against 3.58 to 7.52 uA).

Before the self-test bench was built, its cost was taken from the plan's 8 s a sample: 40 samples of about 320 s of processor time, and as much again in each ladder fault. The bench as built costs much more (next section).

The earlier runs, for the record: commit b789531 took 45 min 19 s on 2 cores and commit 24b2d9c 45 min 36 s. A run of commit cac6f15 took 62 min 8 s on a machine whose other processors were busy, with parts that the commit did not change running 20 to 60% slower (a two-read sample 2.72 s against 1.82 s), so it did not show what that commit cost.

## The self-test bench and the offset cut (commit ff08784)

Commit ff08784 adds the bist bench on the schematic of sense_top. The locked row bist_error runs it 40 times at tt with mismatch, and the stretch row bist_error_corners once nominal at each corner, so a CI run makes 45 bist runs: 41 at tt and one at each of the four other corners. The same commit makes the offset benches alter a difference source in place instead of resetting ngspice at every strobe.

These figures come from a machine that runs the decks more slowly than the one of the earlier sections: a read sample at tt took 41.0 s alone on one of its processors, against 19.2 s on the run folders of commit bddea7f in the section above. Each sample was timed on the run folders of the 8-processor CI run of commit ff08784, pinned to one processor.

| bench | one sample | runs a CI run | processor time a CI run |
|---|---|---|---|
| bist, tt, nominal | 51.5 s alone on the machine (one run); 71.6 s, median of 3 (65.7 to 85.6 s), while two 2-core CI runs used four other processors | 45 | about 2300 s alone, more at ss_hot and ff_cold |
| offset, tt sample 1, new deck against the old one | 1.75 s against 2.45 s, median of 7 pairs, ratio 0.70 (0.57 to 1.10) | 400 in the spec check, 400 in the two quarter-width faults | about 560 s saved |

The old deck was rebuilt from the template of commit 2aa1d8a and compared line by line with the one that commit writes; both gave the same offset_mv. The offset benches gave the same sigma at every corner as in the run of commit 5f6be4e (3.27 to 3.86 mV and 3.15 to 3.24 mV). The bist run at ss_hot and ff_cold takes longer than at tt (88.6 and 124.0 s against 69.8 s, eight runs at once).

The 8-processor CI run of commit ff08784 (clean clone, empty HOME) took 35 min 37 s and 219 min of processor time: `make build` 122 s, `make check-layout` 19 s, signoff 1847 s (spec 1064 s, faults 783 s) and `make test` 148 s (443 tests). Runs of the ss_cold study (review finding F36) shared its processors during part of the spec check, so its processor time is high.

Two clean clones ran side by side on this machine from 04:28 and 04:42 UTC, each pinned to two processors: commit ff08784 on processors 6 and 7, and commit 5f6be4e, the last one with a 2-core run on the earlier machine, on processors 4 and 5. A 4-processor CI run of commit da0ca51 used processors 0 to 3 from 06:00, during the faults of both. The run of commit 5f6be4e ended after signoff, since its pending list fails the lock (review finding F33), so it has no test time.

| step | 5f6be4e, this machine | ff08784, this machine | ratio | 5f6be4e, earlier machine | ff08784, projected |
|---|---|---|---|---|---|
| `make build` | 429 s | 262 s | | 175 s | 175 s, unchanged code |
| `make check-layout` | 27 s | 31 s | | 11 s | 11 s |
| signoff spec | 3710 s | 5063 s | 1.36 | 1196 s | 1632 s |
| signoff faults, all six entries | 3548 s | 3241 s | 0.91 | 1098 s | 1003 s |
| signoff run, whole | 7259 s | 8306 s | 1.14 | 2295 s | 2670 s |
| `make test` | not run | 290 s (443 tests) | | 142 s (417 tests) | about 150 s |
| `bash .ci/run`, whole | | 8891 s (148 min 11 s) | | 2624 s | about 3010 s |

The spec check grows by the bist bench and shrinks by the offset cut, and the faults shrink by the offset cut in the two quarter-width entries. Scaled step by step from the earlier machine's run of commit 5f6be4e, the 2-core run of commit ff08784 comes to about 50 minutes: inside the 60-minute budget, but over the 45 minutes that this budget holds, by about 5 minutes. The bist bench's 45 runs are about 11 minutes of that on 2 cores, and at the plan's 8 s a sample they would be about 3 (review finding F35). On this machine the same run took 148 minutes, which is over the 60-minute budget, as the runs of commit 5f6be4e (129 minutes without its tests) already were: this machine runs the benches two to three times slower than the earlier one.

Cuts that were measured and left out: a 200 ps step cap in the bist reads (figures moved by up to 1.6 mV), the KLU solver (slower) and device bypass (figures moved by up to 14 steps). The test suite runs in one process and took 349 s on 2 processors of this machine (commit ff08784, `pytest --durations`), the slowest tests being the latch sizing's refusals (74 s) and the input-range check (64 s).

## Sizing runs

The sizing takes the latch's offset gains at every locked corner. A sizing pass runs one gain deck per offset bench and corner, ten in all, and each deck holds the unshifted latch and one copy per threshold shift. On commit 712373b, pinned to three processors with the gm/ID tables cached, `make size` made 50 gain runs in five passes and took 3 min 32 s (8 min 0 s of processor time). At tt only, commit c4d9a4d made 36 runs in 1 min 42 s (4 min 45 s). With the gains cached as well `make size` takes 7.0 s.

A fault's build gets a copy of the build folder with its gain cache, so only dropped_sqrt, whose patch changes the sizing, runs the gains again (50 runs in 3 min 16 s on three processors). The two sizings add about 6.5 min of processor time to a CI run, which projects to about 3.5 min on two cores and leaves about 10 of the 14 minutes to spare.

## Hazard found while measuring

ngspice ignores OMP_NUM_THREADS, and with two runs on two processors the idle OpenMP thread of each run spun away the processor that the other needed. Every run that AMBRA starts writes `set num_threads=1` into the run folder's .spiceinit, and no more runs are started at a time than the processors that the process may use. signoff already sets one thread in its own .spiceinit.
