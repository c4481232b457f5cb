import json
import math
import re
import shutil
from pathlib import Path

from . import kits, spice
from .sense import CROSSINGS, ENERGY_PARTS, energy_part
from .views import TEMPLATES

CELL = "sense_amp"
LATCH_INSTANCE = "x1"
LADDER_RESISTOR = "RLADC"  # ladder stand-in from the trim tap to VDD, in read_bench.j2
BIAS_INSTANCE = "XBIAS"    # the VCLAMP bias cell of the read benches, counted with the ladder
SUPPLY = "vdd"
CELL_PARTS = tuple(part for part in ENERGY_PARTS if part != "ladder")
REMAINDER = "wells and wiring to VDD"
CHARGE = re.compile(r"^meas\s+tran\s+(charge\d+)\s+integ\s+i\(\s*vdd\s*\)\s+(from=\S+\s+to=\S+)\s*$", re.IGNORECASE)
TWO_NODES = set("RCLDVIB")
FOUR_NODES = set("EGMS")


class SplitError(RuntimeError):
    pass


def part_net(part):
    return f"VDD_{part}"


# NETS OF THE DESIGN

def _channel(device):
    """Drain and source of a MOS device, or the two ends of a resistor."""
    if "d" in device:
        return device["d"], device["s"]
    return device["p"], device["m"]


def _supplied(devices, rename, part_of):
    for name, device in devices.items():
        ends = _channel(device)
        for end, other in (ends, ends[::-1]):
            if end.lower() == SUPPLY and other.lower() != SUPPLY:
                yield rename(other), part_of(name), name


def supply_nets(sizes):
    """Every net that a device of the design drives from VDD, lowercased as the extraction writes it,
    with the part of that device."""
    latch_ports = {port.lower() for port in sizes["sa_latch"]["ports"]}

    def latch_net(net):
        net = net.lower()
        return net if net in latch_ports else f"{LATCH_INSTANCE}_{net}"

    found = [*_supplied(sizes[CELL]["devices"], str.lower, energy_part),
             *_supplied(sizes["sa_latch"]["devices"], latch_net, lambda name: "latch")]
    nets, owners = {}, {}
    for net, part, device in found:
        if nets.get(net, part) != part:
            raise SplitError(f"net {net} is driven from VDD by {owners[net]} ({ENERGY_PARTS[nets[net]]}) "
                             f"and by {device} ({ENERGY_PARTS[part]})")
        nets[net], owners[net] = part, device
    return nets


# NETLIST LINES

def joined(text):
    """Lines with their continuation lines joined on."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _device_nodes(tokens):
    """Terminals of an extracted device: the tokens between its name and its model."""
    end = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    return tokens[1:end - 1]


def _cell_block(lines):
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] and [token.lower() for token in line.split()[:2]] == [".subckt", CELL]]
    if len(starts) != 1:
        raise SplitError(f"expected one .subckt {CELL} in cells.spice, found {len(starts)}")
    start = starts[0]
    for index in range(start + 1, len(lines)):
        if lines[index].lower().startswith(".ends"):
            return start, index
    raise SplitError(f".subckt {CELL} in cells.spice has no .ends")


def rewrite_cells(text, nets):
    """cells.spice with a supply port per part on sense_amp and the VDD end of every extracted device
    that drives a net from VDD moved onto its part's port. Returns the text and the moved devices as
    name: (part, net)."""
    lines = joined(text)
    start, end = _cell_block(lines)
    lines[start] += " " + " ".join(part_net(part) for part in CELL_PARTS)
    moved = {}
    for index in range(start + 1, end):
        tokens = lines[index].split()
        if not tokens or tokens[0][0].upper() != "X":
            continue
        nodes = _device_nodes(tokens)
        ends = {4: (0, 2), 3: (0, 1)}.get(len(nodes))
        if ends is None:
            if any(node.lower() == SUPPLY for node in nodes):
                raise SplitError(f"{tokens[0]} in {CELL} has {len(nodes)} terminals, one of them VDD, "
                                 f"and is neither a MOS device nor a resistor")
            continue
        first, second = (nodes[position].lower() for position in ends)
        # a channel with both ends on VDD carries no current, so it stays there
        if (first == SUPPLY) == (second == SUPPLY):
            continue
        position, other = (ends[0], second) if first == SUPPLY else (ends[1], first)
        if other not in nets:
            raise SplitError(f"{tokens[0]} in {CELL} drives net {other} from VDD, and no device of the "
                             f"design that drives {other} from VDD gives it a part")
        part = nets[other]
        tokens[1 + position] = part_net(part)
        lines[index] = " ".join(tokens)
        moved[tokens[0]] = (part, other)
    empty = [ENERGY_PARTS[part] for part in CELL_PARTS if part not in {part for part, _ in moved.values()}]
    if empty:
        raise SplitError(f"no extracted device of {CELL} drives a net from VDD for: {', '.join(empty)}")
    return "\n".join(lines) + "\n", moved


def crossing_capacitance(text):
    """Wiring capacitance of each crossing net in the extracted sense_amp, and of all of them with
    each capacitor counted once, in farads."""
    lines = joined(text)
    start, end = _cell_block(lines)
    wanted = {net.lower(): net for net in CROSSINGS}
    per_net, total = dict.fromkeys(CROSSINGS, 0.0), 0.0
    for line in lines[start + 1:end]:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("cw"):
            continue
        touched = {wanted[node.lower()] for node in tokens[1:3] if node.lower() in wanted}
        if not touched:
            continue
        value = _number(tokens[3] if len(tokens) > 3 else "", tokens[0])
        for net in touched:
            per_net[net] += value
        total += value
    bare = [net for net, value in per_net.items() if value == 0.0]
    if bare:
        raise SplitError(f"no wiring capacitance on {', '.join(bare)} in the extracted {CELL}")
    return per_net, total


def _element_nodes(tokens):
    letter = tokens[0][0].upper()
    if letter in TWO_NODES:
        return tokens[1:3]
    if letter in FOUR_NODES:
        return tokens[1:5]
    if letter == "X":
        return _device_nodes(tokens)
    return []


def rewrite_deck(text):
    """run.sp with the part nets on XDUT, a 0 V source from VDD to each part, the ladder's VDD end
    and the VCLAMP bias cell's supply on the ladder's part, and each part's charge beside every
    read's charge. Returns the text and the reads' charge names."""
    macros = TEMPLATES.get_template("energy_split.spice.j2").module
    parts = tuple(ENERGY_PARTS)
    lines, reads = [], []
    found = {"XDUT": False, LADDER_RESISTOR: False}
    control = False
    for line in joined(text):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        if control or not tokens or keyword[0] in "*.":
            match = CHARGE.match(line.strip()) if control else None
            lines.append(line)
            if match:
                lines += str(macros.measures(match[1], match[2], parts, not reads)).strip().splitlines()
                reads.append(match[1])
            continue

        name = tokens[0].upper()
        if name == "XDUT":
            if tokens[-1].lower() != CELL:
                raise SplitError(f"XDUT in run.sp is a {tokens[-1]}, not a {CELL}")
            lines.append(" ".join(tokens[:-1] + [part_net(part) for part in CELL_PARTS] + tokens[-1:]))
            lines += str(macros.sources(parts)).strip().splitlines()
            found["XDUT"] = True
            continue
        nodes = _element_nodes(tokens)
        if name in (LADDER_RESISTOR, BIAS_INSTANCE):
            ends = [index for index, node in enumerate(nodes) if node.lower() == SUPPLY]
            if len(ends) != 1:
                raise SplitError(f"{tokens[0]} in run.sp does not tie to VDD once")
            tokens[1 + ends[0]] = part_net("ladder")
            lines.append(" ".join(tokens))
            found[name] = True
            continue
        if name != "VDD" and any(node.lower() == SUPPLY for node in nodes):
            raise SplitError(f"{tokens[0]} in run.sp ties to VDD, and no part of the split holds it")
        lines.append(line)

    missing = [name for name, seen in found.items() if not seen]
    if missing:
        raise SplitError(f"run.sp has no {' or '.join(missing)}")
    if not reads:
        raise SplitError("run.sp measures no read's charge (meas tran chargeN integ i(VDD))")
    return "\n".join(lines) + "\n", reads


# FIGURES

def _number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise SplitError(f"{name} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SplitError(f"{name} is {text}")
    return value


def figure(output, name):
    """The one value that ngspice printed as `name = value`."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
    values = pattern.findall(output)
    if len(values) != 1:
        raise SplitError(f"expected one printed value of {name}, found {len(values)}")
    return _number(values[0], name)


def read_energies(output, reads):
    """Energy of every read and of each of its parts, in pJ, from the printed charges."""
    supply = figure(output, "supply")
    energies = {}
    for read in reads:
        values = {part: -figure(output, f"{read}_{part}") * supply * 1e12 for part in ENERGY_PARTS}
        values["total"] = -figure(output, read) * supply * 1e12
        energies[read] = values
    return supply, energies


def largest_read(energies):
    """The read with the largest total energy; the first of equals."""
    if not energies:
        raise SplitError("no read energies to choose from")
    return max(energies, key=lambda read: energies[read]["total"])


def table(read, values, bench_pj, supply, crossings):
    total = values["total"]
    per_net, capacitance = crossings
    rows = [(ENERGY_PARTS[part], values[part]) for part in ENERGY_PARTS]
    rows.append((REMAINDER, total - sum(values[part] for part in ENERGY_PARTS)))
    crossing_pj = capacitance * supply ** 2 * 1e12
    width = max(len(label) for label, _ in rows)
    lines = [f"energy split of {read}, the largest read, at VDD {supply:g} V", "",
             f"{'part':<{width}}  {'pJ':>7}  {'share':>7}"]
    lines += [f"{label:<{width}}  {value:7.3f}  {value / total:7.1%}" for label, value in rows]
    lines += [f"{'total':<{width}}  {total:7.3f}  {1:7.1%}",
              f"{'bench energy_pj':<{width}}  {bench_pj:7.3f}", "",
              "crossings in metal4 over the logic block, already inside the parts above:"]
    lines += [f"  {net:<5} {value * 1e15:7.2f} fF" for net, value in per_net.items()]
    lines.append(f"  all   {capacitance * 1e15:7.2f} fF, C VDD^2 {crossing_pj:.3f} pJ a read, "
                 f"{crossing_pj / total:.1%} of the total")
    return "\n".join(lines) + "\n"


# RUN

def split(kit_name, build_root, run_folder):
    kit = kits.get(kit_name)
    run_folder = Path(run_folder)

    # a report from an earlier run must not outlive a split that could not run
    out = Path(build_root) / kit.name / "energy_split"
    if out.resolve() in (run_folder.resolve(), *run_folder.resolve().parents):
        raise SplitError(f"the run folder {run_folder} lies in {out}, which the split empties first")
    if out.exists():
        shutil.rmtree(out)

    if not run_folder.is_dir():
        raise SplitError(f"the run folder {run_folder} is missing: run signoff sim on the read bench first")
    sources = {name: run_folder / name for name in ("cells.spice", "run.sp")}
    for path in sources.values():
        if not path.is_file():
            raise SplitError(f"{path} is missing")
    sizes_path = Path(build_root) / kit.name / "sizes.json"
    if not sizes_path.is_file():
        raise SplitError(f"{sizes_path} is missing: run ambra size first")
    sizes = json.loads(sizes_path.read_text())
    for table_name in (CELL, "sa_latch"):
        if "devices" not in sizes.get(table_name, {}):
            raise SplitError(f"{sizes_path} has no device table of {table_name}")

    cells_text = sources["cells.spice"].read_text()
    cells, moved = rewrite_cells(cells_text, supply_nets(sizes))
    deck, reads = rewrite_deck(sources["run.sp"].read_text())
    crossings = crossing_capacitance(cells_text)

    # rewritten copy
    shutil.copytree(run_folder, out)
    (out / "cells.spice").write_text(cells)
    output = spice.run(deck, out, "run")

    supply, energies = read_energies(output, reads)
    read = largest_read(energies)
    bench_pj = figure(output, "energy_pj")
    if not math.isclose(energies[read]["total"], bench_pj, rel_tol=1e-4):
        raise SplitError(f"the total of {read} ({energies[read]['total']:.4f} pJ) is not the bench's "
                         f"energy_pj ({bench_pj:.4f} pJ)")
    text = table(read, energies[read], bench_pj, supply, crossings)
    (out / "energy_split.txt").write_text(text)
    return text, out, len(moved)
