"""ref_ladder's sizing step: the VCLAMP bias, the decoder, the tap source and t_CE."""

import json
import math
from pathlib import Path

import pytest

from ambra import design, kits, ladder

REPO = Path(__file__).resolve().parents[1]
SIZES = REPO / "build" / "sky130" / "sizes.json"


class SquareLaw:
    """A stand-in table: I/W = k (V_GS - V_T)^2 above V_T, with a fixed gm."""

    def __init__(self, k=100e-6, vt=0.5):
        self.k, self.vt = k, vt

    def at_vgs(self, l, vsb, vgs):
        over = max(vgs - self.vt, 0.0)
        return {"id_w": self.k * over ** 2, "gm_w": 2 * self.k * over}


def test_bias_current_from_the_share():
    # 0.05 pJ over 30 ns at 1.8 V
    assert ladder.bias_current(1.8, 0.05) == pytest.approx(0.05e-12 / (1.8 * 30e-9))
    for share in (0.0, -0.05, "0.05", float("nan"), True):
        with pytest.raises(design.DesignError):
            ladder.bias_current(1.8, share)
    with pytest.raises(design.DesignError):
        ladder.bias_current(0.0, 0.05)


def test_replica_at_the_clamp_density():
    clamp = {"w": 12.85, "l": 1.0}
    replica = ladder.replica_sizes(kits.SKY130, clamp, 3.0, 0.15, 20e-6, 0.926e-6)
    assert replica["clamp"]["l"] == 1.0
    # the same current per width as MCL at the reference cell, to the 0.01 um grid
    assert replica["clamp"]["w"] / clamp["w"] == pytest.approx(0.926 / 20, abs=0.01 / clamp["w"])
    # MEN's replica keeps MEN's width to length ratio times the current ratio
    ratio = replica["enable"]["w"] / replica["enable"]["l"]
    assert ratio == pytest.approx(3.0 / 0.15 * 0.926 / 20, rel=0.03)
    assert replica["enable"]["w"] >= kits.SKY130.wmin


def test_a_replica_just_below_the_narrowest_width_is_refused():
    wmin = kits.SKY130.wmin
    clamp = {"w": 10.0, "l": 1.0}
    # a ratio that puts the replica at wmin passes, one just below it is refused with the share needed
    assert ladder.replica_sizes(kits.SKY130, clamp, 3.0, 0.15, 1.0, wmin / 10.0)["clamp"]["w"] == wmin
    with pytest.raises(design.DesignError, match="energy share would have to reach"):
        ladder.replica_sizes(kits.SKY130, clamp, 3.0, 0.15, 1.0, (wmin - 0.011) / 10.0)


def test_bias_point_satisfies_the_square_law():
    """With a square law the solved point must satisfy VDD - I (R_t + R_b + R_s) = V_T + sqrt(I / (W k))."""
    table = SquareLaw()
    replica = {"clamp": {"w": 1.0, "l": 1.0}}
    r_top, r_bottom, r_switch, vdd = 800e3, 300e3, 5e3, 1.8
    point = ladder.solve_bias(table, replica, r_top, r_bottom, r_switch, vdd)
    current = point["i_rep"]
    assert vdd - current * (r_top + r_bottom + r_switch) == pytest.approx(0.5 + math.sqrt(current / 100e-6),
                                                                        abs=1e-6)
    assert point["v_rd"] == pytest.approx(current * r_bottom)
    assert point["v_clamp"] == pytest.approx(vdd - current * r_top)
    # roughly 1.2 V across 1.1 MOhm: a factor of 2 in either resistor would move it far more
    assert 0.9e-6 < current < 1.2e-6


def test_kick_charge_from_the_gate_capacitance():
    table = SquareLaw()
    clamp = {"w": 10.0, "l": 1.0}
    kick = ladder.kick_charge(kits.SKY130, table, clamp, 20e-6, 0.3)
    assert kick["c_gs"] == pytest.approx(2 / 3 * 10.0 * kits.SKY130.cox_f_um2)
    assert kick["charge"] == pytest.approx(kick["c_gs"] * kick["swing"])
    # the square law's V_GS at the full and at the reduced density
    on = 0.5 + math.sqrt(2e-6 / 100e-6)
    off = 0.5 + math.sqrt(2e-6 / 10 ** ladder.SUBTHRESHOLD_DECADES / 100e-6)
    assert kick["swing"] == pytest.approx(on - off, abs=1e-4)


def _levels(devices, code):
    """Static logic levels of the decoder for one code. In static CMOS a gate's output is low where
    conducting NMOS devices join it to VSS and high otherwise; the tap switches are left out."""
    logic = {name: device for name, device in devices.items()
             if "d" in device and not name.startswith(("MTN", "MTP"))}
    nmos = [device for device in logic.values() if device["model"] == kits.SKY130.nmos]
    # a gate's output is a drain of both an NMOS and a PMOS device
    outputs = {device["d"] for device in nmos} & {device["d"] for device in logic.values()
                                                   if device["model"] == kits.SKY130.pmos}
    levels = {"VDD": 1, "VSS": 0}
    levels.update({f"CODE{bit}": (code >> bit) & 1 for bit in range(ladder.CODE_BITS)})

    def pulled_down(net):
        seen, frontier = {net}, [net]
        while frontier:
            node = frontier.pop()
            for device in nmos:
                if levels.get(device["g"]) != 1:
                    continue
                for end, other in ((device["d"], device["s"]), (device["s"], device["d"])):
                    if end == node and other not in seen:
                        if other == "VSS":
                            return True
                        seen.add(other)
                        frontier.append(other)
        return False

    # four gate levels from CODE to SB, each settled by one more pass
    for _ in range(8):
        for net in sorted(outputs):
            levels[net] = 0 if pulled_down(net) else 1
    return levels


@pytest.mark.parametrize("code", range(32))
def test_the_decoder_turns_on_exactly_one_tap(code):
    devices = ladder.ladder_devices(kits.SKY130, 32, 20.0, {"n": 0.42, "p": 0.84})
    levels = _levels(devices, code)
    on = [tap for tap in range(32) if levels[f"S{tap}"] == 1 and levels[f"SB{tap}"] == 0]
    assert on == [code]
    assert all(levels[f"SB{tap}"] == 1 - levels[f"S{tap}"] for tap in range(32))


def test_the_string_runs_from_vss_to_vdd_with_a_dummy_at_each_end():
    devices = ladder.ladder_devices(kits.SKY130, 32, 20.0, {"n": 0.42, "p": 0.84})
    segments = [devices[f"RS{index}"] for index in range(32)]
    assert segments[0]["m"] == "VSS" and segments[-1]["p"] == "VDD"
    assert all(segments[index]["p"] == segments[index + 1]["m"] for index in range(31))
    assert devices["RDUM0"]["p"] == devices["RDUM0"]["m"] == "VSS"
    assert devices["RDUM1"]["p"] == devices["RDUM1"]["m"] == "VDD"
    assert {device["l"] for device in segments} == {20.0}
    with pytest.raises(design.DesignError):
        ladder.ladder_devices(kits.SKY130, 64, 20.0, {"n": 0.42, "p": 0.84})


def test_t_ce_takes_the_slowest_jump_and_corner_in_both_orders():
    settling = {"tt": {"settle_up_ns": 80.0, "settle_down_ns": 60.0},
                "ss_hot": {"settle_up_ns": 90.0, "settle_down_ns": 101.0}}
    assert ladder.code_to_enable(settling) == {"t_ce_ns": 101.0, "corner": "ss_hot",
                                               "corners": {"tt": 80.0, "ss_hot": 101.0}}
    reverse = dict(reversed(list(settling.items())))
    assert ladder.code_to_enable(reverse)["corner"] == "ss_hot"
    swapped = {"tt": {"settle_up_ns": 60.0, "settle_down_ns": 120.0}, "ss_hot": settling["ss_hot"]}
    assert ladder.code_to_enable(swapped)["corner"] == "tt"


def test_t_ce_refuses_missing_or_garbled_settling():
    with pytest.raises(design.DesignError):
        ladder.code_to_enable({})
    with pytest.raises(design.DesignError):
        ladder.code_to_enable({"tt": {"settle_up_ns": 80.0}})
    with pytest.raises(design.DesignError):
        ladder.code_to_enable({"tt": {"settle_up_ns": "80", "settle_down_ns": 60.0}})
    with pytest.raises(design.DesignError):
        ladder.code_to_enable({"tt": {"settle_up_ns": -1.0, "settle_down_ns": 60.0}})


@pytest.fixture(scope="module")
def sizes():
    if not SIZES.exists():
        pytest.fail(f"{SIZES} is missing: run make size first")
    return json.loads(SIZES.read_text())


def test_trim_tap_source_matches_the_thevenin_resistance(sizes):
    """The ladder transient's source resistance at the trim tap against the Thevenin formula R_LAD k/32 (1 - k/32),
    plus one tap switch, which must lie between zero and 20 kOhm."""
    share = sizes["read"]["trim_tap"] / 32
    thevenin = sizes["ladder"]["r_total"] * share * (1 - share)
    switch = sizes["ladder"]["trim_r_source"] - thevenin
    # the drawn segments carry their end resistance on top of R_LAD, a few percent
    assert -0.02 * thevenin < switch < 20e3, (sizes["ladder"]["trim_r_source"], thevenin)


def test_the_bias_divider_holds_v_rd_at_tt(sizes):
    bias = sizes["bias"]
    tt = bias["corners"]["tt"]
    assert tt["v_rd"] == pytest.approx(0.3, abs=0.005)
    # V_RD follows VDD minus the replica's V_GS through the divider's ratio
    for name, point in bias["corners"].items():
        assert point["v_rd"] == pytest.approx(point["i_rep"] * point["r_bottom"], rel=1e-6)
        assert point["v_clamp"] > point["v_rd"] + 0.4, name


def test_a_design_file_without_the_bias_section_is_refused(tmp_path):
    text = (REPO / "designs" / "sky130.toml").read_text()
    start = text.index("[bias]")
    end = text.index("[", start + 1)
    path = tmp_path / "nobias.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(design.DesignError, match=r"\[bias\]"):
        design.load(path)


def _read_path(v_clamps):
    from ambra import readpath
    cells = {"r_on": 7000.0, "r_off": 25000.0, "r_access": 1000.0}
    tables = {kits.SKY130.nmos: {name: SquareLaw() for name in v_clamps}}
    switches = {name: 500.0 for name in v_clamps}
    corners = {name: 1.8 for name in v_clamps}
    return readpath.size_read_path({"cells": cells}, tables, kits.SKY130, corners, switches, v_clamps,
                                   {name: 300.0 for name in v_clamps}, {"w": 10.0, "l": 1.0}, 20e-6)


def test_bitline_voltages_follow_the_cell_currents():
    path = _read_path({"tt": 1.0})
    tt = path["corners"]["tt"]
    # the bitline sits above the access resistor and the select device, below MEN
    assert tt["v_bl_on"] == pytest.approx(tt["i_on"] * (7000 + 1000 + 300))
    assert tt["v_bl_off"] == pytest.approx(tt["i_off"] * (25000 + 1000 + 300))
    assert tt["v_bl_off"] > tt["v_bl_on"] and tt["i_on"] > tt["i_off"]


def test_vclamp_outside_the_supply_is_refused():
    for value in (0.0, 1.8, 2.0):
        with pytest.raises(design.DesignError, match="outside the supply"):
            _read_path({"tt": value})
