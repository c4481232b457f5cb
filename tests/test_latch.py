import copy
import math

import pytest

from ambra import benches, design, kits, latch, offset_model, views
from ambra.cli import size as size_design


def test_bisection_reaches_a_tenth_of_a_millivolt():
    steps = benches.bisection_steps()
    halvings = steps - 2
    assert 2 * benches.SPAN_V / 2 ** halvings <= benches.RESOLUTION_V
    assert 2 * benches.SPAN_V / 2 ** (halvings - 1) > benches.RESOLUTION_V


def test_pelgrom_area_law_against_hand_calculation():
    # nfet_01v8 at 2 um x 0.5 um: 3.356 mV um times the kit's geometry factor over sqrt(W L)
    geometry = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 2 + 0.965) * (0.001 * 56 / 1 + 0.999)
    expected = 3.356e-3 * geometry / math.sqrt(1.0)
    assert kits.sigma_vth(kits.SKY130, "nfet_01v8", 2.0, 0.5) == pytest.approx(expected, rel=1e-9)
    wide = offset_model.pair_sigma_mv(kits.SKY130, "pfet_01v8", 8.0, 1.0, 1)
    narrow = offset_model.pair_sigma_mv(kits.SKY130, "pfet_01v8", 2.0, 1.0, 1)
    assert narrow / wide == pytest.approx(2.0, rel=1e-9)


def test_unknown_kit_and_bad_size_fail():
    with pytest.raises(kits.KitError):
        kits.get("nokit")
    with pytest.raises(kits.KitError):
        kits.sigma_vth(kits.SKY130, "nfet_01v8", 0.0, 0.5)
    with pytest.raises(kits.KitError):
        kits.sigma_vth(kits.SKY130, "nokit_fet", 1.0, 0.5)


def _spec(**latch_changes):
    spec = design.load("designs/sky130.toml")
    spec = copy.deepcopy(spec)
    spec["latch"].update(latch_changes)
    return spec


@pytest.mark.parametrize("changes, words", [
    ({"offset_target_mv": 4.21}, "4.2 mV ceiling"),
    ({"cross_p_length": 0.49}, "below 0.5 um"),
    ({"pair_fingers": 6}, "multiple of 4"),
    ({"pmos_pair_fingers": 10}, "multiple of 4"),
])
def test_latch_inputs_past_a_limit_stop(changes, words):
    with pytest.raises(design.DesignError, match=words):
        latch.size(kits.SKY130, _spec(**changes), tables=None, sources={"offset": {"v_cm": 1.3}},
                   build_dir="unused")


def test_partners_mirror_and_unsplit_devices_split_evenly():
    devices = latch.devices_for(kits.SKY130, _spec()["latch"], 1.83, 3.5, 5.26, 5.83)
    for plus, minus in (("MIP", "MIN"), ("MQP", "MQN"), ("MXP", "MXN"), ("MNP", "MNN"), ("MCP", "MCN")):
        assert {key: devices[plus][key] for key in ("w", "l", "nf", "model")} == \
               {key: devices[minus][key] for key in ("w", "l", "nf", "model")}
    for name in ("MTAIL", "MPTAIL", "MTN", "MTP", "MBN", "MBP"):
        assert devices[name]["nf"] % 2 == 0
    assert devices["MQP"]["model"] == "pfet_01v8_lvt" and devices["MEL"]["w"] == 5.83


def test_read_inputs_past_a_limit_stop_and_write_nothing(tmp_path):
    bad = tmp_path / "sky130.toml"
    text = open("designs/sky130.toml").read().replace("r_off = 25000.0", "r_off = 6999.0")
    bad.write_text(text)
    with pytest.raises(design.DesignError, match="R_OFF"):
        size_design("sky130", bad, tmp_path / "build")
    assert not (tmp_path / "build" / "sky130" / "sizes.json").exists()


def test_missing_or_garbled_design_fails(tmp_path):
    with pytest.raises(design.DesignError, match="does not exist"):
        design.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = \n[latch")
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.load(garbled)
    partial = tmp_path / "partial.toml"
    partial.write_text('kit = "sky130"\n[cells]\n')
    with pytest.raises(design.DesignError, match=r"\[read\]"):
        design.load(partial)


def test_xschem_escape_keeps_spice_braces():
    assert views.xschem_escape("V1 a 0 {vdd}") == "V1 a 0 \\{vdd\\}"
    control = benches.offset_control({"cm_fraction": 0.7, "r_load": 1e4, "r_reference": 6e4,
                                      "c_vin": 2e-14, "c_vref": 2e-13})
    assert "\"" not in control
    assert "print offset_mv" in control and "RREF SN VREF 60000" in control and "{vdd*0.70000}" in control


def test_decks_share_one_bisection():
    source = {"cm_fraction": 0.7, "r_load": 1e4, "r_reference": 6e4, "c_vin": 2e-14, "c_vref": 2e-13}
    single = benches.offset_control(source)
    many = benches.monte_carlo_deck("* header", "* subcircuit", source, 3, 5, 1.26, lambda i: ["VDD"] * 8)
    steps = f"while step < {benches.bisection_steps()}"
    assert steps in single and steps in many
    assert many.count("meas tran up") == 3 and single.count("meas tran up") == 1
    assert f"at={benches.STROBE['t_sample']}n" in single


def test_gain_deck_shifts_every_finger_of_the_device():
    devices = latch.devices_for(kits.SKY130, _spec()["latch"], 1.83, 3.5, 5.26, 5.83)
    source = {"cm_fraction": 0.28, "r_load": 1e4, "r_reference": 6e4, "c_vin": 2e-14, "c_vref": 2e-13}
    deck = offset_model.gain_deck(kits.SKY130, source, devices, {"MQP": -0.02})
    fingers = devices["MQP"]["nf"]
    assert deck.count("VSHIFTMQP_") == fingers and "VSHIFTMQN" not in deck
    assert deck.count("XMQP_") == fingers and " nf=1" in deck and f"nf={fingers}" not in deck
