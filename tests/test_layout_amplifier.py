import copy
import json
from pathlib import Path

import pytest

from ambra import kits, layout

SIZES = Path("build/sky130/sizes.json")


def _tables():
    if not SIZES.exists():
        pytest.fail(f"{SIZES} is missing: run make build first")
    sizes = json.loads(SIZES.read_text())
    return sizes["sa_latch"]["devices"], sizes["sense_amp"]["devices"]


def _draw_subcells(build_root):
    latch, amplifier = _tables()
    layout.draw(kits.SKY130, "sa_latch", latch, build_root)
    layout.draw(kits.SKY130, "sense_logic", amplifier, build_root)
    return amplifier


def test_amplifier_is_drawn_on_its_subcells(tmp_path):
    amplifier = _draw_subcells(tmp_path)
    report = layout.draw(kits.SKY130, "sense_amp", amplifier, tmp_path)
    assert report["gds"].stat().st_size > 0


def test_amplifier_needs_the_latch(tmp_path):
    _, amplifier = _tables()
    with pytest.raises(layout.LayoutError, match="sa_latch.gds is missing"):
        layout.draw(kits.SKY130, "sense_amp", amplifier, tmp_path)
    assert not (tmp_path / "sky130" / "layout" / "sense_amp.gds").exists()


@pytest.mark.parametrize("name, model", [("RL", "res_xhigh_po_0p35"), ("RD", "res_high_po_0p35")])
def test_resistor_models_are_checked(tmp_path, name, model):
    devices = copy.deepcopy(_draw_subcells(tmp_path))
    devices[name]["model"] = model
    with pytest.raises(layout.LayoutError, match=f"{name} must be"):
        layout.draw(kits.SKY130, "sense_amp", devices, tmp_path)


def test_split_clamp_is_refused(tmp_path):
    devices = copy.deepcopy(_draw_subcells(tmp_path))
    devices["MCL"]["nf"] = 2
    with pytest.raises(layout.LayoutError, match="MCL is drawn from a one-finger entry"):
        layout.draw(kits.SKY130, "sense_amp", devices, tmp_path)


@pytest.mark.parametrize("name, key, value", [("RD", "l", 70.0), ("RL", "l", 26.0), ("MCL", "w", 10.0)])
def test_resized_read_path_is_drawn(tmp_path, name, key, value):
    devices = copy.deepcopy(_draw_subcells(tmp_path))
    devices[name][key] = value
    report = layout.draw(kits.SKY130, "sense_amp", devices, tmp_path)
    assert report["gds"].stat().st_size > 0


def test_clamp_taller_than_the_band_is_refused(tmp_path):
    devices = copy.deepcopy(_draw_subcells(tmp_path))
    devices["MCL"]["w"] = 14.0
    with pytest.raises(layout.LayoutError, match="MCL at 14.0 um does not fit"):
        layout.draw(kits.SKY130, "sense_amp", devices, tmp_path)
