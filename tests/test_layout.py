import copy
import json
import re
import subprocess
from pathlib import Path

import pytest

from ambra import design, kits, latch, layout

SIZES = Path("build/sky130/sizes.json")


def _devices():
    if not SIZES.exists():
        pytest.fail(f"{SIZES} is missing: run make build first")
    return json.loads(SIZES.read_text())["sa_latch"]["devices"]


def test_device_table_is_tcl():
    table = layout.tcl_device_table({"MX": {"w": 1.5, "l": 0.15, "nf": 1, "d": "A", "g": "B", "s": "C", "b": "VSS",
                                            "model": "nfet_01v8"}})
    assert table.splitlines() == ["set devices [dict create]",
                                  "dict set devices MX {w 1.5 l 0.15 nf 1 d A g B s C b VSS model nfet_01v8}"]


def test_resistor_table_keeps_its_terminals():
    table = layout.tcl_device_table({"RX": {"l": 8.0, "p": "A", "m": "B", "b": "VSS", "model": "res_high_po_0p35"}})
    assert table.splitlines()[1] == "dict set devices RX {l 8.0 p A m B b VSS model res_high_po_0p35}"


def test_missing_script_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="no layout script"):
        layout.draw(kits.SKY130, "nocell", {}, tmp_path)


def test_missing_magic_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(layout.LayoutError, match="magic is not on PATH"):
        layout.draw(kits.SKY130, "sa_latch", {}, tmp_path)


def test_unequal_partners_are_refused(tmp_path):
    devices = copy.deepcopy(_devices())
    devices["MNN"]["w"] = devices["MNP"]["w"] + 1.0
    with pytest.raises(layout.LayoutError, match="Magic did not draw"):
        layout.draw(kits.SKY130, "sa_latch", devices, tmp_path)
    assert not (tmp_path / "sky130" / "layout" / "sa_latch.gds").exists()


def test_drawn_latch_is_written(tmp_path):
    report = layout.draw(kits.SKY130, "sa_latch", _devices(), tmp_path)
    assert report["gds"].stat().st_size > 0


@pytest.mark.parametrize("names", [("MIP", "MIN", "MDL", "MDR"), ("MQP", "MQN", "MEL", "MER")])
def test_quarter_width_pair_is_drawn(tmp_path, names):
    devices = copy.deepcopy(_devices())
    for name in names:
        devices[name]["w"] = devices[name]["w"] / 4
    report = layout.draw(kits.SKY130, "sa_latch", devices, tmp_path)
    assert report["gds"].stat().st_size > 0


def test_dummy_width_must_match_the_pair(tmp_path):
    devices = copy.deepcopy(_devices())
    for name in ("MDL", "MDR"):
        devices[name]["w"] = devices[name]["w"] * 2
    with pytest.raises(layout.LayoutError, match="MDL must have the finger width of MIP"):
        layout.draw(kits.SKY130, "sa_latch", devices, tmp_path)


def test_partner_nets_are_checked(tmp_path):
    devices = copy.deepcopy(_devices())
    devices["MNN"]["g"] = devices["MNP"]["g"]
    with pytest.raises(layout.LayoutError, match="partner nets"):
        layout.draw(kits.SKY130, "sa_latch", devices, tmp_path)


def test_script_keeps_magic_commands(tmp_path):
    """The kit's generators call Magic's own commands, so no proc of the script may take their names."""
    procs = set()
    for script in Path("layout/sky130").glob("*.tcl"):
        procs |= set(re.findall(r"^\s*proc\s+(\S+)", script.read_text(), re.M))
    assert "island" in procs
    probe = tmp_path / "commands.tcl"
    listing = tmp_path / "commands.txt"
    probe.write_text(f"set f [open {listing} w]\n"
                     "foreach space [concat :: [namespace children ::]] {\n"
                     "    foreach name [info commands ${space}::*] {puts $f [namespace tail $name]}\n"
                     "}\nclose $f\nquit -noprompt\n")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(layout.magicrc(kits.SKY130)), str(probe)],
                   cwd=tmp_path, capture_output=True, stdin=subprocess.DEVNULL, timeout=120, check=False)
    commands = set(listing.read_text().split())
    assert commands, "Magic listed no commands"
    assert not procs & commands


def _amplifier_devices():
    if not SIZES.exists():
        pytest.fail(f"{SIZES} is missing: run make build first")
    return json.loads(SIZES.read_text())["sense_amp"]["devices"]


def _draw_logic(tmp_path, devices):
    layout.draw(kits.SKY130, "sa_latch", _devices(), tmp_path)
    return layout.draw(kits.SKY130, "sense_logic", devices, tmp_path)


def test_drawn_logic_is_written(tmp_path):
    report = _draw_logic(tmp_path, _amplifier_devices())
    assert report["gds"].stat().st_size > 0


def test_logic_needs_the_latch(tmp_path):
    with pytest.raises(layout.LayoutError, match="sa_latch must be drawn first"):
        layout.draw(kits.SKY130, "sense_logic", _amplifier_devices(), tmp_path)


def test_logic_gate_on_another_net_is_refused(tmp_path):
    devices = copy.deepcopy(_amplifier_devices())
    devices["MQN1"]["s"] = "VSS"
    with pytest.raises(layout.LayoutError, match="MQN1 is drawn between"):
        _draw_logic(tmp_path, devices)


def test_logic_device_left_out_is_refused(tmp_path):
    devices = copy.deepcopy(_amplifier_devices())
    devices["MSPARE"] = dict(devices["MOUTN"])
    with pytest.raises(layout.LayoutError, match="MSPARE of the table is not drawn"):
        _draw_logic(tmp_path, devices)


def test_logic_device_missing_from_table_is_refused(tmp_path):
    devices = copy.deepcopy(_amplifier_devices())
    del devices["MOUTN"]
    with pytest.raises(layout.LayoutError, match="MOUTN is missing from the table"):
        _draw_logic(tmp_path, devices)


def test_logic_rows_taller_than_the_latch_are_refused(tmp_path):
    """PMOS fingers of 1.3 um instead of 1 um make the four row pairs just taller than a latch with a
    7.1 um PMOS pair finger (17.545 um)."""
    spec = design.load("designs/sky130.toml")["latch"]
    layout.draw(kits.SKY130, "sa_latch", latch.devices_for(kits.SKY130, spec, 1.83, 4.0, 2.0, 7.1), tmp_path)
    devices = copy.deepcopy(_amplifier_devices())
    assert layout.draw(kits.SKY130, "sense_logic", devices, tmp_path)["gds"].exists()
    for device in devices.values():
        if device.get("model") == "pfet_01v8" and device["w"] == 1.0:
            device["w"] = 1.3
    with pytest.raises(layout.LayoutError, match=r"the rows need 17\.6\d+ um, more than the latch.s 17\.545 um"):
        layout.draw(kits.SKY130, "sense_logic", devices, tmp_path)


def test_short_capacitor_still_holds_its_gate(tmp_path):
    devices = copy.deepcopy(_amplifier_devices())
    devices["MCD"]["l"] = 2.0
    report = _draw_logic(tmp_path, devices)
    assert report["gds"].stat().st_size > 0


def test_capacitor_shorter_than_its_gate_is_refused(tmp_path):
    devices = copy.deepcopy(_amplifier_devices())
    devices["MCD"]["l"] = devices["MTRN"]["l"] / 2
    with pytest.raises(layout.LayoutError, match="MCD is shorter than MTRN"):
        _draw_logic(tmp_path, devices)
