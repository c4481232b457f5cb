# AMBRA

AMBRA sizes, draws and checks a single-ended current-mode read sense amplifier with built-in self-test for one-transistor-one-resistor memory cells. A chip team gives the cell resistances, the read voltage, the row count and the supply in a design file (designs/sky130.toml). AMBRA builds gm/ID tables from ngspice sweeps of the kit devices, sizes the circuit from them, writes xschem schematics and testbenches, and hands the result to `signoff`.

The design follows "A Built-In Self-Test Structure (BIST) for Resistive RAMs Characterization" (sections 3.1 and 3.2). SKY130 at 1.8 V is the first kit; SG13G2 at 1.2 V follows.

## Commands

On a fresh machine, from the repository root:

| command | what it does |
|---|---|
| `make build` | makes the venv, sizes the default SKY130 design and writes its schematics, symbol, bench and netlists under build/sky130/ |
| `make test` | makes the venv and runs the tests with pytest |

`make signoff` runs `signoff run signoff/sense_sky130.toml` on what was built. `bash .ci/run` does all of it as CI does.

## Tools

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, Python 3.11 with venv, and the kits under $PDK_ROOT. It also needs `signoff`, the project's sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints.

xschem exits without a netlist when $HOME/.xschem is missing, so the build creates that folder.

## Status

The sa_latch schematic, its offset bench and the latch sizing with its offset prediction are built. Everything not yet built or not yet met is listed in signoff/pending with its reason.
