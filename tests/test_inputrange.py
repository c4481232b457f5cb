import json
import math
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from ambra import benches, design, inputrange, kits, spice

REPO = Path(__file__).resolve().parents[1]

MARGIN = 0.1


def _pairs(**corners):
    return {name: {"vdd": 1.8, "pmos_to": pmos_to, "nmos_from": nmos_from}
            for name, (pmos_to, nmos_from) in corners.items()}


# a corner whose pairs overlap by less than twice the margin leaves a band from 0.80 to 0.95 V
GAP = _pairs(gap=(0.90, 0.85))


@pytest.mark.parametrize("cells, covered", [
    ((0.50, 0.799), True), ((0.50, 0.801), False),    # PMOS end of the band
    ((0.951, 1.70), True), ((0.949, 1.70), False),    # NMOS end of the band
])
def test_cells_just_past_each_end_of_a_pair_range(cells, covered):
    reach = inputrange.shortfalls({"gap": cells}, GAP, MARGIN)["gap"]["cells"]
    assert (reach <= 0) is covered


def test_cells_across_a_band_are_refused():
    with pytest.raises(design.DesignError, match="gap.*reach"):
        inputrange.check({"gap": (0.5, 1.7)}, GAP, MARGIN)


@pytest.mark.parametrize("overlap, passed", [(0.199, False), (0.201, True)])
def test_overlap_just_past_twice_the_margin(overlap, passed):
    pairs = _pairs(tt=(0.80 + overlap, 0.80))
    cells = {"tt": (1.2, 1.7)}
    if passed:
        assert inputrange.check(cells, pairs, MARGIN) == {"cells": "tt", "overlap": "tt"}
    else:
        with pytest.raises(design.DesignError, match="overlap"):
            inputrange.check(cells, pairs, MARGIN)


@pytest.mark.parametrize("order", [("narrow", "wide"), ("wide", "narrow")])
def test_worst_corner_does_not_depend_on_order(order):
    overlaps = {"wide": (1.30, 0.80), "narrow": (1.05, 0.80)}
    pairs = _pairs(**{name: overlaps[name] for name in order})
    cells = {name: (0.5, 1.7) for name in order}
    assert inputrange.check(cells, pairs, MARGIN)["overlap"] == "narrow"
    with pytest.raises(design.DesignError, match="at narrow"):
        inputrange.check(cells, pairs, 0.2)
    high_cells = {name: (1.2, 1.7) for name in order}
    with pytest.raises(design.DesignError, match="at narrow.*overlap"):
        inputrange.check(high_cells, pairs, 0.2)


def test_worst_of_unequal_values_in_both_orders():
    assert inputrange.worst({"a": 1.0, "b": 2.0}) == "b"
    assert inputrange.worst({"b": 2.0, "a": 1.0}) == "b"
    with pytest.raises(ValueError):
        inputrange.worst({})


def test_missing_corner_fails():
    with pytest.raises(ValueError, match="no cell range at corner gap"):
        inputrange.check({"tt": (0.5, 1.7)}, GAP, MARGIN)


@pytest.mark.parametrize("value", [math.nan, None, "0.5"])
def test_garbled_range_fails(value):
    with pytest.raises((design.DesignError, TypeError, ValueError)):
        inputrange.check({"gap": (value, 1.7)}, _pairs(gap=(1.3, 0.8)), MARGIN)


@pytest.mark.parametrize("nmos_from, tap", [(2 * MARGIN + 9 * 1.8 / 32, 9),
                                            (2 * MARGIN + 9 * 1.8 / 32 - 1e-3, 8)])
def test_low_tap_lies_two_margins_below_the_nmos_range(nmos_from, tap):
    pairs = _pairs(tt=(1.4, nmos_from), hot=(1.9, 2.0))
    assert inputrange.low_tap(pairs, 32, MARGIN) == tap


# AGAINST A SECOND SIMULATION

def _locked_corners():
    with open(REPO / "signoff" / "sense_sky130.limits.toml", "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


@pytest.fixture(scope="module")
def sizes():
    path = REPO / "build" / "sky130" / "sizes.json"
    if not path.exists():
        pytest.fail(f"{path} is missing: run make build first")
    return json.loads(path.read_text())


def test_latch_decides_across_the_cells_range_at_every_corner(sizes, tmp_path):
    """The nominal latch must decide 4 mV of either sign at the lowest and highest self-test cell and in
    the middle of the crossover, where the range rule says both pairs decide."""
    cell = sizes["sa_latch"]
    source = sizes["offset_sources"]["offset"]
    subcircuit = spice.subcircuit("sa_latch", cell["ports"], spice.as_drawn(cell["devices"]))
    corners = _locked_corners()

    def run(name):
        setting, ranges = corners[name], sizes["input_range"]["corners"][name]
        levels = [*ranges["cells"], 0.5 * (ranges["pmos_to"] + ranges["nmos_from"])]
        points = [{"v_cm": level, "v_diff": sign * 4e-3} for level in levels for sign in (1, -1)]
        header = spice.header(kits.SKY130, setting["process"], setting["temp"], setting["vdd"])
        output = spice.run(benches.decision_deck(header, subcircuit, source, points), tmp_path / name, "decision")
        decisions = [spice.single(output, f"decision{index}") for index in range(len(points))]
        return [(point, decision, setting["vdd"]) for point, decision in zip(points, decisions)]

    with ThreadPoolExecutor(max_workers=min(5, spice.cores())) as pool:
        results = [item for items in pool.map(run, corners) for item in items]
    assert len(results) == 30
    for point, decision, vdd in results:
        assert math.copysign(1, decision) == math.copysign(1, point["v_diff"]), point
        assert abs(decision) > 0.5 * vdd, point


def test_cell_range_matches_an_operating_point(sizes, tmp_path):
    """V_IN of the lowest and the highest self-test cell at tt, from the read-path solver and from ngspice."""
    read = sizes["read"]
    cells = design.load(REPO / "designs" / "sky130.toml")["cells"]
    reach = math.exp(inputrange.SPREAD_SIGMAS * inputrange.WIDE_SIGMA_LN_R)
    resistances = [cells["r_on"] / reach + read["r_fixed"], cells["r_off"] * reach + read["r_fixed"]]
    clamp = dict(read["clamp"], model=kits.SKY130.nmos)
    v_clamp = read["corners"]["tt"]["v_clamp"]
    header = spice.header(kits.SKY130, "tt", 27, 1.8)
    r_load = read["levels"]["tt"]["r_load"]
    output = spice.run(benches.cell_read_deck(header, clamp, v_clamp, r_load, resistances), tmp_path, "read")
    simulated = [spice.single(output, f"vin{index}") for index in range(2)]
    predicted = sizes["input_range"]["corners"]["tt"]["cells"]
    for model, ngspice in zip(predicted, simulated):
        # 3% of the drop across RL, which a factor of 2 in the cell current would pass many times over
        assert abs(model - ngspice) < 0.03 * (1.8 - ngspice), (model, ngspice)
