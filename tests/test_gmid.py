import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from ambra import gmid  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="session")
def build_root(tmp_path_factory):
    # Reuse the working tree's tables when they are current, otherwise build once
    if gmid.is_current("sky130", REPO / "build"):
        return REPO / "build"
    root = tmp_path_factory.mktemp("gmid_build")
    gmid.load("sky130", build_root=root)
    return root


@pytest.fixture(scope="session")
def tables(build_root):
    return gmid.load("sky130", build_root=build_root)


def fake_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR | stat.S_IXGRP | stat.S_IXOTH)
    return folder


OPERATING_POINTS = {"nfet_01v8": (0.5, 0.75), "pfet_01v8": (1.0, 1.2), "pfet_01v8_lvt": (0.5, 0.8)}


@pytest.fixture(scope="session")
def operating_points(tmp_path_factory):
    description = gmid.KITS["sky130"]
    library = gmid.pdk_root() / description.directory / description.library
    lines = ["* operating point check", f'.lib "{library}" tt', ".option scale=1e-6", ".temp 27"]
    probes = {}
    for index, (device, (length, vgs)) in enumerate(OPERATING_POINTS.items()):
        model = description.devices[device].model
        sign = description.devices[device].polarity
        lines += [f"vd{index} d{index} 0 {sign * 0.9}", f"vg{index} g{index} 0 {sign * vgs}",
                  f"xm{index} d{index} g{index} 0 0 {model} w=2 l={length}"]
        probes[device] = f"@m.xm{index}.m{model}"
    lines += [".control", "op"]
    lines += [f"print {probe}[{name}]" for probe in probes.values() for name in ("id", "gm", "gds", "cgg")]
    lines += [".endc", ".end"]

    folder = tmp_path_factory.mktemp("operating_point")
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    printed = dict(re.findall(r"^(@\S+) = (\S+)", result.stdout, re.MULTILINE))
    points = {}
    for device, probe in probes.items():
        names = ("id", "gm", "gds", "cgg")
        assert all(f"{probe}[{name}]" in printed for name in names), result.stdout + result.stderr
        points[device] = {name: abs(float(printed[f"{probe}[{name}]"])) for name in names}
    return points


# AGAINST A DIRECT OPERATING POINT

@pytest.mark.parametrize("device", OPERATING_POINTS)
def test_table_matches_operating_point(tables, operating_points, device):
    length, vgs = OPERATING_POINTS[device]
    reference = operating_points[device]
    point = tables[device]["tt"].at_vgs(l=length, vsb=0.0, vgs=vgs)

    assert point["id_w"] * 2 == pytest.approx(reference["id"], rel=0.02)
    assert point["gm_id"] == pytest.approx(reference["gm"] / reference["id"], rel=0.02)
    assert point["gds_w"] * 2 == pytest.approx(reference["gds"], rel=0.02)
    assert point["cgg_w"] * 2 == pytest.approx(reference["cgg"], rel=0.02)


# AGAINST A HAND CALCULATION

@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"])
def test_weak_inversion_slope(tables, device):
    table = tables[device]["tt"]
    thermal = BOLTZMANN * (table.temperature + 273.15) / CHARGE
    threshold = table.at_vgs(l=1.0, vsb=0.0, vgs=0.9)["vth"]
    point = table.at_vgs(l=1.0, vsb=0.0, vgs=threshold - 0.35)

    assert 1 / (1.7 * thermal) < point["gm_id"] < 1 / (1.1 * thermal)


# ORDERING

def strong_current(tables, device, vgs):
    return {corner: tables[device][corner].at_vgs(l=0.5, vsb=0.0, vgs=vgs)["id_w"]
            for corner in ("ff_cold", "ff_hot", "tt", "ss_hot", "ss_cold")}


def test_corner_order_nfet(tables):
    current = strong_current(tables, "nfet_01v8", 1.5)

    assert current["ff_cold"] > current["tt"] > current["ss_hot"]
    assert current["ff_cold"] > current["ss_cold"] and current["ff_hot"] > current["ss_hot"]


def test_corner_order_pfet(tables):
    # At 1.8 V the p-channel device is still below its zero temperature
    # coefficient point, so it carries more current hot and ss_cold is slowest
    current = strong_current(tables, "pfet_01v8", 1.8)

    assert current["ff_cold"] > current["tt"] > current["ss_cold"]
    assert current["ff_cold"] > current["ss_cold"] and current["ff_hot"] > current["ss_hot"]
    assert current["ff_hot"] > current["ff_cold"]


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_gm_id_falls_with_vgs(tables, device):
    table = tables[device]["tt"]
    ratios = [table.at_vgs(l=0.5, vsb=0.0, vgs=vgs)["gm_id"] for vgs in (0.3, 0.8, 1.2, 1.5, 1.8)]

    assert all(high > low for high, low in zip(ratios, ratios[1:]))


def test_gm_id_lookup_inverts_vgs_lookup(tables):
    table = tables["nfet_01v8"]["tt"]
    point = table.at_gm_id(l=0.5, vsb=0.2, gm_id=12.0)
    again = table.at_vgs(l=0.5, vsb=0.2, vgs=point["vgs"])

    assert point["gm_id"] == 12.0
    assert again["gm_id"] == pytest.approx(12.0, rel=1e-3)
    assert again["id_w"] == pytest.approx(point["id_w"], rel=1e-3)
    assert set(point) >= {"vgs", "id_w", "gm_w", "gds_w", "cgg_w", "gm_id", "gm_gds", "vth"}


def test_grid_and_units(tables):
    table = tables["nfet_01v8"]["tt"]

    assert list(table.lengths) == [0.15, 0.25, 0.5, 1.0, 2.0]
    assert list(table.vsbs) == [0.0, 0.2, 0.4, 0.6]
    assert len(table.vgs) == 181 and table.vgs[-1] == pytest.approx(1.8)
    assert 1e-6 < table.at_vgs(l=0.15, vsb=0.0, vgs=1.8)["id_w"] < 1e-3
    assert list(tables["pfet_01v8_lvt"]["tt"].lengths) == [0.35, 0.5, 1.0, 2.0]


def test_low_threshold_pmos_needs_less_gate_drive(tables):
    for corner in ("tt", "ss_cold", "ff_hot"):
        standard = tables["pfet_01v8"][corner].at_gm_id(l=0.5, vsb=0.0, gm_id=10.0)["vgs"]
        low = tables["pfet_01v8_lvt"][corner].at_gm_id(l=0.5, vsb=0.0, gm_id=10.0)["vgs"]
        assert standard - low > 0.2


@pytest.mark.parametrize("fraction", [0.3, 0.5, 0.8])
def test_peak_fraction_lands_on_its_gm_id(tables, fraction):
    table = tables["nfet_01v8"]["ss_hot"]
    peak = table.peak_gm_id(l=0.5, vsb=0.05)
    point = table.at_peak_fraction(l=0.5, vsb=0.05, fraction=fraction)
    assert point["gm_id"] == pytest.approx(fraction * peak)
    # the lookup blends the crossings of the neighbouring grid curves, which moves gm/ID a little
    assert table.at_vgs(l=0.5, vsb=0.05, vgs=point["vgs"])["gm_id"] == pytest.approx(fraction * peak, rel=1e-2)
    # the strong-inversion side: gm/ID falls further as VGS rises
    assert table.at_vgs(l=0.5, vsb=0.05, vgs=point["vgs"] + 0.05)["gm_id"] < fraction * peak


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.5, 1.5])
def test_peak_fraction_outside_zero_to_one_is_refused(tables, fraction):
    with pytest.raises(ValueError, match="fraction"):
        tables["nfet_01v8"]["tt"].at_peak_fraction(l=0.5, vsb=0.0, fraction=fraction)


# REFUSALS

def test_unknown_kit_is_refused(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        gmid.load("nokit", build_root=tmp_path)


def test_unknown_device_and_corner_are_refused(tables):
    with pytest.raises(ValueError, match="nfet_99v9"):
        tables["nfet_99v9"]
    with pytest.raises(ValueError, match="sf_hot"):
        tables["nfet_01v8"]["sf_hot"]


@pytest.mark.parametrize("length, vsb, limit", [(0.1, 0.0, "length"), (2.5, 0.0, "length"),
                                                 (0.5, 0.7, "VSB"), (0.5, -0.1, "VSB")])
def test_off_grid_is_refused(tables, length, vsb, limit):
    table = tables["nfet_01v8"]["tt"]
    with pytest.raises(ValueError, match=limit):
        table.at_vgs(l=length, vsb=vsb, vgs=0.8)
    with pytest.raises(ValueError, match=limit):
        table.at_gm_id(l=length, vsb=vsb, gm_id=12.0)


@pytest.mark.parametrize("gm_id", [60.0, 0.5])
def test_unreachable_gm_id_is_refused(tables, gm_id):
    with pytest.raises(ValueError, match="gm/ID"):
        tables["nfet_01v8"]["tt"].at_gm_id(l=0.5, vsb=0.0, gm_id=gm_id)


# BROKEN INPUTS

def copy_cache(source, destination):
    shutil.copytree(Path(source) / "sky130" / "gmid", destination / "sky130" / "gmid",
                    ignore=shutil.ignore_patterns("runs"))
    return destination / "sky130" / "gmid"


@pytest.mark.parametrize("damage", ["garbage", "truncated", "stale"])
def test_damaged_cache_is_not_used(build_root, tmp_path, monkeypatch, damage):
    cache = copy_cache(build_root, tmp_path / "build")
    target = cache / "pfet_01v8__ss_cold.npz"
    if damage == "garbage":
        target.write_bytes(b"not a table")
    elif damage == "truncated":
        target.write_bytes(target.read_bytes()[:5000])
    else:
        with np.load(target) as archive:
            arrays = {name: archive[name] for name in archive.files}
        arrays["fingerprint"] = np.array("0" * 64)
        np.savez(target, **arrays)

    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "exit 0")))
    with pytest.raises(gmid.BuildError, match="pfet_01v8 ss_cold"):
        gmid.load("sky130", build_root=tmp_path / "build")


def test_damaged_cache_is_rebuilt(build_root, tables, tmp_path):
    cache = copy_cache(build_root, tmp_path / "build")
    (cache / "nfet_01v8__ff_hot.npz").write_bytes(b"not a table")

    rebuilt = gmid.load("sky130", build_root=tmp_path / "build", workers=1)

    assert gmid.is_current("sky130", tmp_path / "build")
    assert np.allclose(rebuilt["nfet_01v8"]["ff_hot"].id_w, tables["nfet_01v8"]["ff_hot"].id_w)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(gmid.BuildError, match="not on PATH"):
        gmid.load("sky130", build_root=tmp_path / "build")


@pytest.mark.parametrize("body, message", [
    ("exit 0", "no data"),
    ("echo header > sweep.txt", "no data"),
    ("printf 'header\\n0 0 nonsense\\n' > sweep.txt", "unreadable"),
    ("printf 'header\\n0 0 1e-9\\n' > sweep.txt", "shape"),
    ("echo 'Error: no such vector' >&2; exit 1", "exited with 1"),
])
def test_run_without_data_fails(tmp_path, monkeypatch, body, message):
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", body)))
    with pytest.raises(gmid.BuildError, match=message):
        gmid.load("sky130", build_root=tmp_path / "build", workers=2)
    assert not list((tmp_path / "build" / "sky130" / "gmid").glob("*.npz"))
