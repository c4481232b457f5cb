# AMBRA

AMBRA sizes, draws and checks a single-ended current-mode read sense amplifier with built-in self-test for one-transistor-one-resistor memory cells. A chip team gives the cell resistances, the read voltage, the row count and the supply in a design file (designs/sky130.toml). AMBRA builds gm/ID tables from ngspice sweeps of the kit devices, sizes the circuit from them, writes xschem schematics and testbenches, draws the layout with Magic, and hands the result to `signoff`.

The design follows "A Built-In Self-Test Structure (BIST) for Resistive RAMs Characterization" (sections 3.1 and 3.2). SKY130 at 1.8 V is the first kit; SG13G2 at 1.2 V follows.

## Commands

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make build` | makes the venv, sizes the default SKY130 design, and writes its schematics, symbol, bench, netlists and layout under build/sky130/ |
| `make test` | makes the venv and runs the tests with pytest |

`make signoff` runs `signoff run signoff/sense_sky130.toml` on what was built. `make check-prediction` compares the predicted latch offset sigma and each pair's area-law ratio with a fixed-seed ngspice Monte Carlo at both offset benches (about three minutes on 8 cores). `bash .ci/run` does all of it as CI does, and doc/ci_budget.md gives the time of each step.

`make size` prints, for every locked corner, the V_IN range of the self-test cells (R_ON * exp(-0.9) to R_OFF * exp(0.9)) beside the common modes where each input pair decides, and stops when the cells reach a band that neither pair covers with the design's range margin.

## Tools

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, Python 3.11 with venv, and the kits under $PDK_ROOT. It also needs `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

xschem exits without a netlist when $HOME/.xschem is missing, so the build creates that folder.

## Benches

The offset benches and the decks of the sizing and the prediction check are jinja2 templates in ambra/templates/. latch_bench.j2 holds what they share (the strobe, the input sources behind their source resistances, and the offset bisection). offset.spice.j2 is the code block of the xschem testbenches offset.sch and offset_low.sch, which signoff runs. The other templates are plain ngspice decks.

## Layout

layout/sky130/sa_latch.tcl draws sa_latch in Magic from the device table that `ambra layout` writes from sizes.json. It takes the kit's rules from the ruleset of the kit's own Magic Tcl (sky130::ruleset) and names the few rules that the ruleset lacks once, at the top. The cell is mirror-symmetric about the pairs' axis, with the INP half on the left. From the top:

- the PMOS pair as a common centroid with a dummy at each end, in a closed n-tap ring, with its drain and tail tracks in metal2 over the diffusion
- a row of small PMOS devices on the VDD strip, a shared gate row, and a row of small NMOS devices on the VSS strip
- the NMOS pair as a common centroid with a dummy at each end, in a closed p-tap ring, with the tail, transfer and cross-coupled NMOS sharing diffusion beside it
- the two sampling capacitors

Rows are joined by metal3 risers in mirrored pairs. A re-sized design gets a new layout from the same script.

## Status

sa_latch is the complementary StrongARM of revision 3 and passes drc, lvs and pex on SKY130 at 274.8 um2. On the extracted netlist both offset rows hold at all five corners: 3.66 to 4.16 mV at the read window's common mode and 3.72 to 3.90 mV where only the PMOS pair decides (40 samples per corner, CI run of commit 0538cfe). The faults quarter_width_pair, quarter_width_pmos_pair and dropped_sqrt are caught in the same sign-off run. doc/design_review.rst keeps the review findings and what covers each. Everything not yet built or not yet met is listed in signoff/pending with its reason.
