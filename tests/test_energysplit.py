import json
import re
import shutil
from pathlib import Path

import pytest

from ambra import cli, energysplit

CASE = Path(__file__).parent / "cases" / "energy_split"
MOVED = {"X0": "read", "X1": "read", "X3": "delay", "X4": "delay", "X5": "logic", "X6": "logic", "X7": "latch",
         "X8": "latch"}


def sizes():
    return json.loads((CASE / "sizes.json").read_text())


def cells():
    return (CASE / "cells.spice").read_text()


def deck():
    return (CASE / "run.sp").read_text()


def tokens_by_name(text):
    return {line.split()[0]: line.split() for line in energysplit.joined(text) if line.split()}


def bench(tmp_path, files=("cells.spice", "run.sp")):
    build = tmp_path / "build"
    (build / "sky130").mkdir(parents=True)
    shutil.copy(CASE / "sizes.json", build / "sky130")
    run = tmp_path / "run"
    run.mkdir()
    for name in files:
        shutil.copy(CASE / name, run)
    return build, run


# NETS OF THE DESIGN
def test_latch_nets_take_the_instance_prefix_except_ports():
    nets = energysplit.supply_nets(sizes())
    assert nets["outp"] == "latch" and nets["x1_on"] == "latch"
    assert "x1_ptail" not in nets
    assert nets["vin"] == "read" and nets["lt"] == "read" and nets["enb"] == "delay" and nets["out"] == "logic"


def test_net_driven_from_two_parts_fails():
    design = sizes()
    design["sa_latch"]["devices"]["MSTRAY"] = dict(design["sa_latch"]["devices"]["MRON"], d="OUT")
    design["sa_latch"]["ports"].append("OUT")
    with pytest.raises(energysplit.SplitError, match="MSTRAY"):
        energysplit.supply_nets(design)


# CELLS
def test_rewrite_moves_exactly_the_supply_devices():
    text, moved = energysplit.rewrite_cells(cells(), energysplit.supply_nets(sizes()))
    assert {name: part for name, (part, _) in moved.items()} == MOVED
    pairs = list(zip(energysplit.joined(cells()), energysplit.joined(text), strict=True))
    changed = [new.split()[:2] for old, new in pairs if old.split() != new.split()]
    assert sorted(name for name, _ in changed) == sorted([".subckt", *MOVED])
    assert [".subckt", "sense_amp"] in changed
    before, after = tokens_by_name(cells()), tokens_by_name(text)
    for name, part in MOVED.items():
        swapped = [index for index, (old, new) in enumerate(zip(before[name], after[name])) if old != new]
        assert len(swapped) == 1 and swapped[0] in (1, 3)
        assert before[name][swapped[0]] == "VDD" and after[name][swapped[0]] == f"VDD_{part}"
        assert after[name][4] == "VDD"


def test_rewrite_adds_one_port_per_part_in_order():
    text, _ = energysplit.rewrite_cells(cells(), energysplit.supply_nets(sizes()))
    header = next(line for line in text.splitlines() if line.startswith(".subckt sense_amp"))
    assert header.split()[-4:] == ["VDD_read", "VDD_delay", "VDD_latch", "VDD_logic"]
    assert text.count(".subckt") == cells().count(".subckt")


def test_unmapped_supply_device_fails():
    text = cells().replace("R0 VDD VSS 100k", "X99 stray EN VDD VDD pch\nR0 VDD VSS 100k")
    with pytest.raises(energysplit.SplitError, match="X99.*stray"):
        energysplit.rewrite_cells(text, energysplit.supply_nets(sizes()))


def test_part_without_a_device_fails():
    nets = energysplit.supply_nets(sizes())
    nets.update(outp="logic", x1_on="logic")
    with pytest.raises(energysplit.SplitError, match="latch"):
        energysplit.rewrite_cells(cells(), nets)


def test_crossings_count_each_capacitor_once():
    per_net, total = energysplit.crossing_capacitance(cells())
    assert per_net == pytest.approx({"SAE": 3e-15, "TRACK": 1e-15, "OUTP": 3e-15, "OUTN": 4e-15, "RUNB": 5e-15})
    assert total == pytest.approx(15e-15)


def test_crossing_without_wiring_fails():
    with pytest.raises(energysplit.SplitError, match="RUNB"):
        energysplit.crossing_capacitance(cells().replace("Cw5 runb VDD 5e-15\n", ""))


# DECK
def test_deck_rewrite():
    text, reads = energysplit.rewrite_deck(deck())
    lines = text.splitlines()
    assert reads == ["charge1", "charge2"]
    assert "XDUT VDD VSS EN BL VREF VCLAMP OUT DONE VDD_read VDD_delay VDD_latch VDD_logic sense_amp" in lines
    assert "RLADC TREF VDD_ladder 60000" in lines
    assert sum(line.startswith("VP") for line in lines) == 5
    for read in reads:
        measures = [line for line in lines if line.startswith(f"meas tran {read}_")]
        assert len(measures) == 5 and all(line.endswith(" from=0n to=10n") == (read == "charge1")
                                          for line in measures)
    assert lines.count("print supply") == 1
    assert len(lines) == len(deck().splitlines()) + 5 + 2 * (2 * 5 + 1) + 1


def test_bias_cell_goes_on_the_ladder_part():
    text, _ = energysplit.rewrite_deck(deck().replace("VSS VSS 0 0", "VSS VSS 0 0\nXBIAS VDD VSS VCLAMP clamp_bias"))
    assert "XBIAS VDD_ladder VSS VCLAMP clamp_bias" in text.splitlines()
    with pytest.raises(energysplit.SplitError, match="XBIAS"):
        energysplit.rewrite_deck(deck().replace("VSS VSS 0 0", "VSS VSS 0 0\nXBIAS VDD VDD VCLAMP clamp_bias"))


def test_bench_element_on_vdd_fails():
    with pytest.raises(energysplit.SplitError, match="CSTRAY"):
        energysplit.rewrite_deck(deck().replace("VSS VSS 0 0", "VSS VSS 0 0\nCSTRAY VDD VSS 1p"))


@pytest.mark.parametrize("old, new, message", [("RLADC TREF VDD 60000", "RLADC TREF VSS 60000", "RLADC"),
                                               ("meas tran charge", "meas tran energy", "charge"),
                                               ("sense_amp\nVDD", "other\nVDD", "XDUT")])
def test_deck_without_a_needed_line_fails(old, new, message):
    assert old in deck()
    with pytest.raises(energysplit.SplitError, match=message):
        energysplit.rewrite_deck(deck().replace(old, new))


# FIGURES
def printed(totals, part="-1e-13"):
    lines = ["supply = 1.8"]
    for read, total in totals.items():
        lines += [f"{read}_{name} = {part}" for name in energysplit.ENERGY_PARTS]
        lines.append(f"{read} = {total}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, second, picked", [("-1e-12", "-2e-12", "charge2"), ("-2e-12", "-1e-12", "charge1")])
def test_largest_read_is_picked(first, second, picked):
    _, energies = energysplit.read_energies(printed({"charge1": first, "charge2": second}), ["charge1", "charge2"])
    assert energysplit.largest_read(energies) == picked
    assert energies[picked]["total"] == pytest.approx(3.6)
    assert energies[picked]["latch"] == pytest.approx(0.18)


def test_meas_echo_is_not_a_printed_figure():
    text = "charge1 = -1.0e-12 from= 3.2e-08 to= 6.2e-08\ncharge1 = -1.0e-12\n"
    assert energysplit.figure(text, "charge1") == -1e-12


@pytest.mark.parametrize("figure", ["missing", "nan", "failed", "twice"])
def test_bad_charge_figure_fails(figure):
    text = printed({"charge1": "-1e-12"})
    line = "charge1_latch = -1e-13\n"
    text = text.replace(line, {"missing": "", "nan": "charge1_latch = nan\n", "failed": "charge1_latch = failed\n",
                               "twice": line * 2}[figure])
    with pytest.raises(energysplit.SplitError, match="charge1_latch"):
        energysplit.read_energies(text, ["charge1"])


def test_no_reads_fails():
    with pytest.raises(energysplit.SplitError):
        energysplit.largest_read({})


# COMMAND
def test_missing_run_folder_fails(tmp_path, capsys):
    build, _ = bench(tmp_path)
    assert cli.main(["energy-split", "--build", str(build), "--run", str(tmp_path / "elsewhere")]) == 2
    assert "elsewhere" in capsys.readouterr().err


def test_missing_cells_fails(tmp_path, capsys):
    build, run = bench(tmp_path, files=("run.sp",))
    assert cli.main(["energy-split", "--build", str(build), "--run", str(run)]) == 2
    assert "cells.spice" in capsys.readouterr().err


def test_split_of_the_resistor_bench(tmp_path, capsys):
    build, run = bench(tmp_path)
    assert cli.main(["energy-split", "--build", str(build), "--run", str(run)]) == 0
    assert sorted(path.name for path in run.iterdir()) == ["cells.spice", "run.sp"]
    assert (run / "cells.spice").read_text() == cells()
    lines = capsys.readouterr().out.splitlines()
    rows = {row[0]: row[1:] for row in (re.split(r"\s{2,}", line.strip()) for line in lines)}
    # 30 ns of 1.8 V at the currents of the resistor network
    expected = {"cell and clamp": 112.5e-6, "SAE delay": 180e-6, "latch": 180e-6, "logic and buffers": 180e-6,
                "ladder and VCLAMP bias": 20e-6, "wells and wiring to VDD": 18e-6}
    for label, current in expected.items():
        assert float(rows[label][0]) == pytest.approx(current * 1.8 * 30e-9 * 1e12, abs=1e-3)
    assert float(rows["total"][0]) == pytest.approx(float(rows["bench energy_pj"][0]), abs=1e-3)


def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    build, run = bench(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path))
    assert cli.main(["energy-split", "--build", str(build), "--run", str(run)]) == 2
    assert "ngspice" in capsys.readouterr().err


def test_failed_split_leaves_no_report(tmp_path):
    build, run = bench(tmp_path)
    assert cli.main(["energy-split", "--build", str(build), "--run", str(run)]) == 0
    (run / "cells.spice").unlink()
    assert cli.main(["energy-split", "--build", str(build), "--run", str(run)]) == 2
    assert not (build / "sky130" / "energy_split").exists()
