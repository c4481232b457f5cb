import copy
import json
from pathlib import Path

import pytest

from ambra import kits, layout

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
