"""signoff cannot extract the bridged column, whose ports BL_COL and WL5 are one net, so these cases
stand in for the bitline_wordline_bridge fault: the patched layout joins the two ports, and the read
bench with that bridge on the column reads wrong."""
import json
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from ambra import cli, kits, layout, layoutcheck, prediction, spice

PATCH = Path("tests/faults/bitline_wordline_bridge.patch").resolve()
SIZES = Path("build/sky130/sizes.json")
READ = Path("build/sky130/netlist/read.spice")
LABEL_LAYERS = {(67, 5): "li", (68, 5): "met1", (69, 5): "met2", (70, 5): "met3"}


def _built(path):
    if not path.exists():
        pytest.fail(f"{path} is missing: run make build first")
    return path


def label_nets(gds, cell_name):
    """Net of every port label, from the label's own metal."""
    drawing = db.Layout()
    drawing.read(str(gds))
    cell = drawing.cell(cell_name)
    indexes = {name: drawing.find_layer(*pair) for name, pair in layoutcheck.LAYERS["sky130"].items()}
    extractor, _ = layoutcheck.connectivity(drawing, cell, indexes)
    nets = {}
    for (number, datatype), conductor in LABEL_LAYERS.items():
        index = drawing.find_layer(number, datatype)
        if index is None:
            continue
        for shape in cell.each_shape(index):
            if shape.is_text():
                net = extractor.probe_net(extractor.layer_by_name(conductor), shape.text.trans.disp)
                assert net is not None, f"label {shape.text_string} sits on no {conductor}"
                nets[shape.text_string] = net.cluster_id
    return nets


def draw_column(tmp_path, patched):
    shutil.copytree("layout", tmp_path / "layout")
    if patched:
        subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=tmp_path, check=True)
    devices = json.loads(_built(SIZES).read_text())["bitline16"]["devices"]
    return layout.draw(kits.SKY130, "bitline16", devices, tmp_path / "build", tmp_path / "layout")["gds"]


@pytest.mark.parametrize("patched", [False, True])
def test_bridge_joins_the_bitline_to_one_word_line(tmp_path, patched):
    nets = label_nets(draw_column(tmp_path, patched), "bitline16")
    assert len(nets) == 34
    joined = sorted(name for name in nets if name != "BL_COL" and nets[name] == nets["BL_COL"])
    assert joined == (["WL5"] if patched else [])


def test_bridged_column_reads_wrong(tmp_path):
    netlist = _built(READ).read_text()
    assert "\nRACCESS BL BL_COL" in netlist
    bridged = netlist.replace("\nRACCESS BL BL_COL", "\nRBRIDGE BL_COL WL5 1\nRACCESS BL BL_COL", 1)
    corner = cli.locked_corner_table(".", "sky130")["tt"]

    def errors(name, text):
        output = spice.run(prediction.window_deck(kits.SKY130, corner, text), tmp_path / name, "read",
                           init=prediction.READ_INIT)
        return spice.single(output, "errors")

    with ThreadPoolExecutor(max_workers=2) as pool:
        clean, wrong = pool.map(errors, ("clean", "bridged"), (netlist, bridged))
    assert clean == 0
    assert wrong >= 8
