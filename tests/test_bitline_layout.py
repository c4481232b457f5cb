import copy
import json
import re
from pathlib import Path

import pytest

from ambra import kits, layout

SIZES = Path("build/sky130/sizes.json")


def _devices():
    if not SIZES.exists():
        pytest.fail(f"{SIZES} is missing: run make build first")
    return json.loads(SIZES.read_text())["bitline16"]["devices"]


def _refused(tmp_path, devices, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.draw(kits.SKY130, "bitline16", devices, tmp_path)
    assert not (tmp_path / "sky130" / "layout" / "bitline16.gds").exists()


def test_column_is_drawn_at_its_row_pitch(tmp_path):
    report = layout.draw(kits.SKY130, "bitline16", _devices(), tmp_path)
    assert report["gds"].stat().st_size > 0
    log = (tmp_path / "sky130" / "layout" / "bitline16.log").read_text()
    found = re.search(r"bitline16 row pitch ([0-9.]+) um", log)
    assert found, "the layout log gives no row pitch"
    # each source end 0.29 um (0.145 um from gate to contact centre, as much again to the diffusion edge), two
    # 0.15 um gates, a shared drain that keeps the 0.27 um poly pads centred on the gates 0.21 um apart, and
    # 0.28 um diffusion spacing to the next pair
    drain = 0.27 + 0.21 - 0.15
    assert float(found.group(1)) == pytest.approx((2 * 0.29 + 2 * 0.15 + drain + 0.28) / 2)


def test_odd_row_count_is_refused(tmp_path):
    devices = copy.deepcopy(_devices())
    del devices["MS15"]
    _refused(tmp_path, devices, "even number of rows, not 15")


def test_empty_table_is_refused(tmp_path):
    _refused(tmp_path, {}, "even number of rows, not 0")


@pytest.mark.parametrize("name", ["MS0", "MS9"])
def test_unequal_select_devices_are_refused(tmp_path, name):
    devices = copy.deepcopy(_devices())
    devices[name]["w"] = devices[name]["w"] + 0.5
    _refused(tmp_path, devices, "differ in w")


def test_drains_must_share_the_bitline(tmp_path):
    devices = copy.deepcopy(_devices())
    devices["MS7"]["d"] = "BL_OTHER"
    _refused(tmp_path, devices, "MS7 and MS0 differ in d")


def test_shared_word_line_is_refused(tmp_path):
    devices = copy.deepcopy(_devices())
    devices["MS4"]["g"] = devices["MS3"]["g"]
    _refused(tmp_path, devices, "its own word line")


def test_other_model_is_refused(tmp_path):
    devices = copy.deepcopy(_devices())
    devices["MS2"]["model"] = "pfet_01v8"
    _refused(tmp_path, devices, "nfet_01v8 only")


def test_garbled_table_is_refused(tmp_path):
    devices = copy.deepcopy(_devices())
    devices["MSX"] = devices.pop("MS15")
    _refused(tmp_path, devices, "MSX is not a select device")


def test_missing_terminal_is_refused(tmp_path):
    devices = copy.deepcopy(_devices())
    del devices["MS5"]["s"]
    _refused(tmp_path, devices, "MS5 has no s")
