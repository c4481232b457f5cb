# AMBRA

AMBRA sizes, draws and checks a single-ended current-mode read sense amplifier with built-in self-test for one-transistor-one-resistor memory cells. A chip team gives the cell resistances, the read voltage, the row count and the supply in a design file (designs/sky130.toml). AMBRA builds gm/ID tables from ngspice sweeps of the kit devices, sizes the circuit from them, writes xschem schematics and testbenches, draws the layout with Magic, and hands the result to `signoff`.

The design follows "A Built-In Self-Test Structure (BIST) for Resistive RAMs Characterization" (sections 3.1 and 3.2). SKY130 at 1.8 V is the first kit; SG13G2 at 1.2 V follows.

## Commands

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make build` | makes the venv, sizes the default SKY130 design, and writes its schematics, symbol, bench, netlists and layout under build/sky130/ |
| `make test` | makes the venv and runs the tests with pytest |

`make signoff` runs `signoff run signoff/sense_sky130.toml` on what was built. `make check-prediction` compares the predicted latch offset sigma and each pair's area-law ratio with a fixed-seed ngspice Monte Carlo at both offset benches, and the predicted read window with the two-read bench at every corner (about three minutes on 8 cores). `make check-layout` runs the layout rule check on the drawn latch and amplifier. `make energy-split` splits the read energy at tt by block on the extracted bench (below), and `make check-energy` holds the sizing's predicted read energy within 10% of the figure of the last sign-off run. `make allowances` extracts the drawn sense_amp and writes the wiring capacitance of each net to designs/sky130.wiring.toml, which the sizing adds to C_IN, to the SAE delay deck and to the energy equation. That file is generated and committed, so it is remade after a layout change. `make check-ladder` compares the sizing's bitline voltages, VCLAMP's kick and t_CE at every corner with the benches on sense_top of the last sign-off run (below). `bash .ci/run` builds, checks the layout, signs off, checks the energy and ladder predictions and tests as CI does, and doc/ci_budget.md gives the time of each step.

`make size` prints, for every locked corner, the V_IN range of the self-test cells (R_ON * exp(-0.9) to R_OFF * exp(0.9)) beside the common modes where each input pair decides, and stops when the cells reach a band that neither pair covers with the design's range margin. It then prints the amplifier's timing and trim margin at every corner and the read energy at tt:

| column | meaning |
|---|---|
| C_IN | capacitance on V_IN while the latch tracks (ngspice AC) |
| settle | ln(dV / 2 mV) time constants of RL and C_IN |
| t_SAE | EN to SAE through the delay stage, with the latch as its load |
| t_valid | t_SAE plus the latch and logic allowance |
| trim margin | distance of the trim tap to V_IN(R_ON) below it and V_IN(R_OFF) above it |
| 6 sigma+mean | six sigma of the read path's offset plus the latch's systematic offset, which the margin must exceed |

Then it prints the ladder and the VCLAMP bias: R_LAD, the estimate of t_CE with its corner, the bias current and capacitor and the replica's sizes, and for every corner VCLAMP, V_RD, the bitline voltage of the R_ON and R_OFF reads, the bias's wake-up estimate and the ladder's settling time.

It ends with the latch's predicted offset sigma for both offset benches at every corner and names the worst corner of each. The offset gains behind the prediction come from a threshold-perturbation run at that corner, and each input pair is sized for the design's offset target at the worst corner of its own bench. The search starts from the design file's first guess of each pair finger, and a guess near the result saves whole passes of gain runs. The gains are cached under build/sky130/gains, keyed on the text of each deck.

## Tools

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, Python 3.11 with venv, and the kits under $PDK_ROOT. It also needs `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

xschem exits without a netlist when $HOME/.xschem is missing, so the build creates that folder.

## sense_amp

sense_amp is the amplifier without the ladder. While EN is low, MPRE holds V_IN at VDD and the latch tracks it. When EN rises, MPEN and MEN connect the load RL (res_high_po) and the clamp MCL to the bitline, and the cell current pulls V_IN down to VDD - I_cell * RL. VCLAMP, from the bias in ref_ladder, sits on MCL's gate and is never switched. EN also charges a delay stage of res_xhigh_po and a MOS capacitor, and when its output crosses the threshold TRACK falls, which opens the latch's input switches, and SAE rises a gate later. An SR latch of NAND gates takes the decision and drives OUT. DONE is set once the SR latch holds the latch's decision with the other output low, and it stays set until EN falls. DONE opens MEN and MPEN and ends the strobe, so the cell current and the latch's PMOS stage stop once OUT is valid.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| EN | in | read enable, active high |
| BL | inout | bitline, through the access resistance to bitline16 |
| VREF | in | reference from the ladder's trim tap |
| VCLAMP | in | clamp gate from the VCLAMP bias in ref_ladder |
| OUT | out | 1 when V_IN > V_REF (cell resistance above the reference) |
| DONE | out | the read has been decided, until EN falls |

bitline16 holds 16 nfet_01v8 select devices with their drains on BL_COL, gates on WL0 to WL15 and sources on C0 to C15.

The sizing solves the cell currents through the clamp at every corner, with MEN and the select device as simulated there, and sizes RL as the largest value that keeps V_IN(R_ON) inside the NMOS pair's range and the clamp saturated for the lowest self-test cell with MPEN's drop counted, and that lets V_IN settle to 2 mV within the budget. The window must reach 1.5 x 150 mV at the worst corner. The delay resistor is sized so that TRACK falls only after V_IN has settled at every corner. The trim code is the tap with the largest worst-case margin over all corners, and the sizing refuses it if that margin is less than six sigma of the read path's offset (latch and clamp) plus the latch's systematic offset. The sizing puts the trim tap of designs/sky130.toml at 25 (`make size` on commit 82d3a0e). Reads are specified at the nominal R_ON and R_OFF, and every read bench uses those two cells. At ss_hot the trim tap lies close to V_IN(R_OFF), so R_OFF cells a little below 25 kOhm read as R_ON there, and cells of a narrow spread are not read reliably at that corner. The read energy at tt comes from the energy equation, which sums the cell current until DONE, the ladder's current, the latch's strobe deck with its wiring, the delay capacitor, the logic's gate capacitance and the switched wiring of the allowances. The design is held to 1.8 pJ, 10% below the row. The ladder's total resistance is the smallest multiple of 10 kOhm that keeps VDD^2 * 30 ns / R_LAD within the ladder's share of 0.15 pJ, 650 kOhm at 1.8 V, and `make size` prints it. The energy equation counts the VCLAMP bias's current over the cycle too.

## ref_ladder and sense_top

ref_ladder holds the reference ladder and the VCLAMP bias, apart from each other (review case C3).

- The ladder is 32 equal segments of res_high_po_0p35, RL's poly, from VSS to VDD, with a dummy segment at each end. Tap k lies at k * VDD / 32.
- Each tap has one transmission gate to VREF, of the narrowest devices, since the tap's Thevenin resistance (up to R_LAD / 4) is far above theirs.
- A static decoder drives the gates. It predecodes the low two bits and the high three bits of CODE into active-low lines with NAND gates, and takes one NOR gate and one inverter per tap, so that exactly one tap is on.
- The bias (cell clamp_bias) is a divider of its own in res_xhigh_po_0p35: a resistor from VDD to VCLAMP, a diode-connected replica of MCL, an always-on replica of MEN, and a resistor from the replica's source, V_RD, to VSS, with an NMOS capacitor on VCLAMP.
- The replica carries I_rep at MCL's current density for the reference cell, the geometric mean of the R_ON and R_OFF currents at the read voltage. The replica's V_GS and the read current's V_GS then cancel, and the bitline sits near V_RD at every corner (review finding R21).
- I_rep comes from the bias's energy share (0.05 pJ a cycle, 0.93 uA at 1.8 V). The divider puts V_RD at the design's read voltage at tt.
- The capacitor holds the kick of MCL's gate when a read starts to the design's fraction of V_RD (5%). The sizing estimates that kick from MCL's gate capacitance and the fall of its source's V_GS while EN is low. The capacitor also sets the wake-up time.
- The sizing estimates t_CE, the least time from a CODE change to the rise of EN, from a transient of the ladder's schematic at every corner. In that run CODE jumps from 0 and from 31 to the trim code, with the latch side's capacitance (C_IN and the V_REF wire) on VREF. t_CE is the slowest time for V_REF to come within 2 mV.

sense_top joins sense_amp and ref_ladder.

| port of sense_top | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V |
| EN | in | read enable, active high |
| CODE0 to CODE4 | in | ladder tap, bit 0 first; changed while EN is low and at least t_CE = 102 ns before EN rises (code_jump reads right at 102 ns at every corner; the sizing's estimate is 102 ns) |
| BL | inout | bitline input |
| OUT | out | 1 when V_IN > V_REF (cell resistance above the reference) |
| DONE | out | the read has been decided, until EN falls |

t_CE is 102 ns. That is the sizing's estimate, from the ladder's transient at ss_hot, and the code_jump bench on the schematic of sense_top reads right at every corner with EN exactly 102 ns after the change. In that bench V_REF comes within 2 mV 64 to 95 ns after the change (CI run of commit bddea7f). The wake-up after power-up is set by the bias capacitor: the sizing estimates 1.3 to 1.8 us for VCLAMP to come within its kick allowance, and the wake bench reads right from 360 to 660 ns after VDD reaches 90%.

VREF and VCLAMP are nets of sense_top, so benches probe them as xdut.vref and xdut.vclamp. VIN is sense_amp's net, xdut.xsa.vin.

## Benches

Every bench is a jinja2 template in ambra/templates/ and becomes an xschem testbench with the device under test as XDUT.

| bench | device | what it prints |
|---|---|---|
| offset | sa_latch at the trim tap's common mode | offset_mv, by bisection to 0.1 mV |
| offset_low | sa_latch at tap 9, where only the PMOS pair decides | offset_mv |
| read | sense_amp and bitline16, 16 cells | window_mv, t_valid_ns, energy_pj, errors |
| read_mc | sense_amp and bitline16, two rows | window_mv, t_valid_ns, errors |
| wake | sense_top and bitline16 at the trim code, VDD ramped from zero | wake_ns, idle_ua |
| code_jump | sense_top and bitline16, four reads right after CODE jumps | errors, settle_ns, vref_error_mv, v_bl_on_mv, v_bl_off_mv, kick_on_mv, kick_off_mv |
| bist | sense_top and bitline16, the self-test of three cells | error_steps5, range_steps, tap_error_steps, vos_low_mv, vos_high_mv, code_low, code_on, code_off, vin_low_mv, vin_on_mv, vin_off_mv, reads |

latch_bench.j2 holds what the offset benches share (the strobe, the input sources behind their source resistances, and the bisection), and read_bench.j2 what the read benches share. The offset benches set the input difference with a source that the search alters in place, with no reset between strobes. The offset benches bracket the decision at plus and minus 12.5 mV and halve the bracket to 0.1 mV in 10 strobes. A sample that the bracket misses starts again at plus and minus 100 mV (15 strobes in all), and one outside that prints no offset_mv, so its run fails. The prediction check's Monte Carlo decks search in the same way, and the sizing's gain runs bracket at 100 mV alone. The read benches on sense_amp stand in for the ladder with a divider of the sized R_LAD (650 kOhm) split at the trim tap. The rest of the trim tap's source resistance from the sizing's ladder transient stands in for the tap switch, and 200 fF sits on V_REF. VCLAMP comes from the clamp_bias cell itself, so the bias follows every corner as it does in sense_top. The divider and the bias hang from the same VDD source as the amplifier, so their currents are counted in energy_pj. Cells are ideal resistors from C0 to C15 to VSS behind a 1 kOhm access resistor.

The read bench reads the checkerboard (R_OFF on even rows) from row 0 up and its inverse from row 15 down, after a preset read of row 1, so that every read changes OUT. Each cycle is 30 ns with EN and the word line high for 20 ns. The wake bench ramps VDD from zero in 100 ns and reads rows 0 and 1 of sense_top in turn every 150 ns, over half the sizing's slowest wake-up estimate, and 8 reads at least. That estimate is the time for VCLAMP to come within its kick allowance, and the reads turn right well before it, after which VCLAMP only comes closer. wake_ns is the time from VDD at 90% to the first read of the last unbroken run of right reads, and idle_ua is the supply current over the last 5 ns with EN low, ladder and bias included.

The code_jump bench starts each of its four reads from the operating point at code 0 or 31. CODE jumps to the trim code 1 ns in, and EN rises t_CE later, with an R_ON or an R_OFF cell on row 0. errors counts wrong reads. settle_ns is the longest time after a jump until V_REF stays within 2 mV of its settled value, cut at the rise of EN. vref_error_mv is V_REF's largest distance from that value when EN rises. The first R_ON and the first R_OFF read also print the bitline voltage when the switches open and VCLAMP's fall from before EN to that time. The read, two-read, wake and code_jump benches cap the step at 100 ps. A 400 ps cap misread two of the wake-up reads on the extracted cells (review finding F27). On sense_top a 200 ps cap gave another wake_ns at ff_cold (F28). The two-read bench reads the R_OFF row, then the R_ON row and the R_OFF row again, and judges the last two. On the schematic every row is alike, so it reads rows 1 and 0.

The bist bench measures the self-test as "A Built-In Self-Test Structure (BIST) for Resistive RAMs Characterization" (sections 3.1 and 3.2) uses it, in four parts, all in one ngspice run of sense_top:

- V_REF(k) for k = 0 to 31 from one DC sweep of a code index with EN low. CODE's bits follow the index through behavioural sources of the bench. tap_error_steps is the largest distance of a tap from k VDD/32, in steps of VDD/32.
- Three cells, the lowest self-test cell (R_ON / e^0.9, 2.85 kOhm), R_ON and R_OFF, each read end to end. A first read at the code that the sizing's tt V_IN gives measures V_IN. The expected flip is then the first code whose V_REF lies above that V_IN, and the cell is read at every code from two below it to two above, within the ladder. The first code that reads low going up is the reported code. A cell that reads high at every code of its window reports the code above the window, so an open cell reports 32.
- V_os of each range: the lowest cell at its reported code for the PMOS-only range, and R_ON at its code for the NMOS range. The cell resistance is bisected in six halvings of the V_IN bracket, each read at the resistance that interpolates ln R to the bracket's middle. V_os is V_REF at that code less the V_IN of the flip, to about 0.7 mV.
- error_steps5: T(k) = V_REF(k) - V_os of its range, where a tap below the NMOS pair's range at tt belongs to the PMOS-only range. A cell that first reads low at code c is reported as (c - 1/2) VDD/32. range_steps is the largest distance from (c - 1/2) VDD/32 to T(c - 1) and to T(c), for c from 1 to 31, in steps. error_steps5 is the largest of range_steps and the three cells' errors. Missing taps, taps outside the supply, cells that do not pair up, and a void read or search print no figure.

In the CI run of commit ff08784, on the schematic of sense_top, error_steps5 was 0.536 to 0.707 steps over the 40 samples at tt (mean 0.597, worst in sample 16), and 0.530 (tt), 0.571 (ss_hot), 0.537 (ff_cold) and 0.611 (ff_hot) nominal, each with at least 0.29 steps of margin. At ss_cold it was 3.79 steps: the latch's sampling switches do not pass mid-rail there, so the 2.85 kOhm cell at 0.794 V reads three codes high (review finding F36). At tt the taps lie within 0.01 mV of k VDD/32. At ff_hot they bow by up to +3.1 mV at code 7 and -6.2 mV at code 31 (tap_error_steps 0.12). With an ideal ladder and V_os = 0 the error is half a step exactly, which tests/test_bist.py checks on literal taps and on an ideal stand-in of sense_top. Over the 40 samples V_os had a sigma of 3.88 mV in the PMOS-only range and 2.87 mV in the NMOS range, against 3.23 and 3.66 mV from the offset benches of sa_latch in the same run. A 10 mV shift planted on the gate of one input device moved each V_os by 9.4 to 11.2 mV, opposite in sign to the offset bench's figure, as the two are defined (review finding R20). One sample costs 51.5 s at tt on one processor of that machine, against the plan's 8 s (F35).

Each read starts from the operating point at its code, since the code_jump bench judges the settling after a code change (review finding R23). EN rises 0.5 ns into the read and the read ends when DONE rises, with OUT then at a rail, or else it is void. V_IN is taken 0.5 ns before TRACK falls. The falling edge of TRACK kicks V_IN down by some 20 mV within 0.1 ns, and V_IN in the middle of that edge moved by up to 10 mV between step caps of 20 and 200 ps, where V_IN 0.3 ns before it agreed within 0.15 mV (review finding F34). The reads keep the 100 ps step cap of the other read benches.

The decks of the sizing and the prediction check are plain ngspice templates in the same folder.

## Layout

layout/sky130/sa_latch.tcl draws sa_latch in Magic from the device table that `ambra layout` writes from sizes.json. It takes the kit's rules from the ruleset of the kit's own Magic Tcl (sky130::ruleset) and names the few rules that the ruleset lacks once, at the top. The cell is mirror-symmetric about the pairs' axis, with the INP half on the left. From the top:

- the PMOS pair as a common centroid with a dummy at each end, in a closed n-tap ring, with its drain and tail tracks in metal2 over the diffusion
- a row of small PMOS devices on the VDD strip, a shared gate row, and a row of small NMOS devices on the VSS strip
- the NMOS pair as a common centroid with a dummy at each end, in a closed p-tap ring, with the tail, transfer and cross-coupled NMOS sharing diffusion beside it
- the two sampling capacitors

Rows are joined by metal3 risers in mirrored pairs. A re-sized design gets a new layout from the same script.

layout/sky130/sense_amp.tcl reads the GDS of sa_latch and sense_logic, places both as instances and draws the read path between them, so the amplifier is one band of the latch's height. From left to right:

- sense_logic, as drawn or mirrored, whichever lets every pin be routed
- RD (res_xhigh_po_0p35) and RL (res_high_po_0p35) as equal straight segments standing in columns, joined head to head in li
- the read-path column: MPEN and MPRE hanging from the band's top in a well that joins the latch's, MCL and MEN standing above a p-tap that runs into the latch's bottom tap
- sa_latch

The pins of both subcells are found with `findlabel`. A logic pin on the edge that faces the resistors comes over in metal2, and one on the far edge crosses the block in metal4. Either is brought to its own metal3 column over the resistors, which a small search assigns. The latch's pins are reached through the free metal2 band over its PMOS pair.

layout/sky130/bitline16.tcl draws the column as one column of a 1T1R array. Neighbouring rows share a drain contact to BL_COL in mirrored pairs, the word lines run across the column in poly with their contacts on one edge, and pairs are parted by diffusion spacing, which gives a row pitch of 0.745 um. Each source Ci has its own contact and metal1 pad, BL_COL runs along the column in metal2, and a contacted p-tap strip along the far edge carries VSS. The cell is 2.655 x 11.89 um (31.6 um2).

## Layout rule check

`make check-layout` draws the layout and runs `ambra check-layout --kit sky130 --build build --cell CELL` on sa_latch and on sense_amp, which holds it. The check reads build/sky130/layout/CELL.gds with KLayout and flattens the cell. CI runs it after every build. Every tap ring that encloses gates holds one pair. The tap is first closed over gaps of up to 1 um so that a ring with a gap is still found, and there must be exactly one such ring around NMOS gates and one around PMOS gates in the n-well. The gates in a ring are split into nets by connectivity over poly, licon, li, mcon, metal1 to metal3 and their vias. The two nets with the most gates, in equal number, are the pair, and every other gate is a dummy.

| item | passes when |
|---|---|
| ring | a hole of the merged tap (65/44) holds every gate of the ring, so a gap of one 5 nm grid step fails |
| contacts | no stretch of the hole's edge longer than 1 um lacks a licon (66/44) under li (67/20) in the inner 0.41 um of the ring |
| centroid | the mean gate centres of the two devices agree within 5 nm in x and in y |
| dummies | the outermost gate at each end of the row belongs to neither device |

No SKY130 rule bounds the spacing of contacts along a tap, so the 1 um limit is taken from the drawn rings with margin. Their longest bare stretch is 0.255 um around the NMOS pair and 0.17 um around the PMOS pair (`make check-layout` on commit c37251e), and at the 0.34 um contact pitch 1 um lets two neighbouring contacts be left out but not three.

The check prints one line per item and pair and ends with LAYOUT RULES PASS, or LAYOUT RULES FAIL with exit status 1. It stops with exit status 2 and never passes when the GDS is missing or unreadable, the cell is missing, one of nwell, diff, tap, poly, licon and li is empty, or the rings are not one of each kind. The fault open_guard_ring cuts 0.3 um out of the left side of the NMOS pair's ring. That layout still passes drc and lvs, and only this check catches it.

## Energy split

The read bench counts one figure, energy_pj, for the whole supply. `make energy-split` runs the read bench at tt with `signoff sim signoff/sense_sky130.toml read --corner tt --samples 0` and then `ambra energy-split --kit sky130 --build build --run RUNFOLDER` on that run's folder. The command copies the folder to build/sky130/energy_split/ and changes only the copy. There every part gets a supply net on sense_amp and a 0 V source from VDD, and each read's charge is measured through every source over the read's window. ngspice then runs the copy with one thread.

The parts come from the design. Each device of sizes.json that drives a net from VDD gives that net its part, and the latch's inner nets are found under the instance prefix x1_. An extracted device of sense_amp with its drain or source on VDD has its VDD end moved onto the part of the net at its other end, and the command stops with exit status 2 if that net has no part.

| part | devices |
|---|---|
| cell and clamp | MPRE, MPEN, MCL, MEN and RL (READ_PATH in ambra/sense.py) |
| SAE delay | DELAY_PATH |
| latch | every device of sa_latch |
| logic and buffers | every other device of sense_amp |
| ladder | RLADC, the ladder stand-in from the trim tap to VDD |
| wells and wiring to VDD | the rest of the total, drawn by bulk terminals and wiring capacitance that stay on VDD |

The report is for the read with the largest total, the one that sets energy_pj, and it prints energy_pj beside the total. It also gives the wiring capacitance of SAE, TRACK, OUTP, OUTN and RUNB, which cross the logic block in metal4, and its C * VDD^2. That energy is already inside the parts and is given as a share of the total. The table goes to build/sky130/energy_split/energy_split.txt. A missing folder, file, figure or tool, or a figure that is not a number, stops the command with exit status 2.

On the extracted bench the largest read is read 30, an R_ON read (`make energy-split` in the CI tree of commit b789531).

| part | pJ | share |
|---|---|---|
| cell and clamp | 0.838 | 36.1% |
| SAE delay | 0.364 | 15.7% |
| latch | 0.584 | 25.1% |
| logic and buffers | 0.336 | 14.4% |
| ladder | 0.150 | 6.5% |
| wells and wiring to VDD | 0.051 | 2.2% |
| total (energy_pj 2.323) | 2.323 | 100% |

The five crossings carry 46.9 fF, or 0.152 pJ a read (6.5%). Review findings F15 and F26 give the split before the ladder step and by device.

## Status

sa_latch, sense_amp and bitline16 pass drc, lvs and pex on SKY130, and every read row is judged on the extracted amplifier and column. ref_ladder and sense_top are built on the schematic, and the wake, code_jump and bist benches run there. The read benches take VCLAMP from the schematic of the bias cell (clamp_bias) and the reference from a stand-in of the sized ladder. The figures are from `bash .ci/run` on a clean clone of commit ff08784 (8 processors, 35 min 37 s). Scaled to the machine of the earlier 2-core runs, a 2-core run now takes about 50 minutes, 5 over the 45 that the CI budget holds, mostly for the bist bench, whose sample costs several times the plan's 8 s (doc/ci_budget.md, review finding F35).

| row | figure | limit |
|---|---|---|
| area of sense_amp | 555.2 um2 (sa_latch 283.5, sense_logic 121.5 um2 of it) | 600 um2 |
| window, 40 samples at tt / every corner / two-read bench at every corner with mismatch | 456.0 / 322.9 / 318.4 mV at least, the last two at ss_cold, with nominal cells (R_OFF cells a little below 25 kOhm read as R_ON at ss_hot) | 150 mV |
| t_valid, same three | 14.8 / 18.4 / 19.2 ns at most, the last two at ss_hot | 20 ns |
| energy at tt | 2.36 pJ (missed), 2.31 pJ predicted | 2 pJ |
| pattern and pattern_mc | 0 wrong reads | 0 |
| offset sigma at the trim tap / in the PMOS-only range, 40 samples at each corner | 3.27 to 3.86 / 3.15 to 3.24 mV | 5 mV |
| code_jump, on the schematic of sense_top | 0 wrong reads at every corner | 0 (project row, printed until sense_top is drawn) |
| bist_error, on the schematic of sense_top: 40 samples at tt / every corner, nominal | 0.707 / 0.611 steps at most (ff_hot), and 3.79 steps at ss_cold (missed, review finding F36) | 1 step |

The replica-biased VCLAMP (review finding R21) raised the worst window from 249.9 to 322.9 mV, because the sizing's R_ON bitline now spans 0.21 to 0.31 V over the corners instead of 0.17 to 0.35 V, and the R_ON current at ss_cold rose from 19.7 to 24.3 uA. The read energy still misses its row. At tt the bias holds V_RD at the design's 0.3 V, so the cell current there hardly fell (review finding F31), and the bias adds its 0.05 pJ. The latch is sized for 4.2 mV at its worst corner. At 3.8 mV the sizing refuses the design, because the pairs' gate area grows to 283 um2 against the 130 um2 that the latch's share of the area leaves (review findings R25 and F24). The faults quarter_width_pair, quarter_width_pmos_pair, dropped_sqrt, open_guard_ring and the lvs entry of the bitline to word line bridge are caught in the same sign-off run. signoff cannot extract the bridged column for the bridge's pattern entry, so that entry stays open with a stand-in in tests/test_bridge.py (F18). doc/design_review.rst keeps the review findings and what covers each. Everything not yet built or not yet met is listed in signoff/pending with its reason.
