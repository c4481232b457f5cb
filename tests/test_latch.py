import copy
import math

import pytest

from ambra import benches, cli, design, kits, latch, offset_model, spice, views
from ambra.cli import size as size_design

CORNERS = cli.locked_corner_table(".", "sky130")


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
    ({"offset_target_mv": 4.201}, "above the 4.2 mV"),
    ({"cross_p_length": 0.49}, "below 0.5 um"),
    ({"pair_fingers": 6}, "multiple of 4"),
    ({"pmos_pair_fingers": 10}, "multiple of 4"),
])
def test_latch_inputs_past_a_limit_stop(changes, words):
    with pytest.raises(design.DesignError, match=words):
        latch.size(kits.SKY130, _spec(**changes), tables=None, sources={"offset": {"v_cm": 1.3}},
                   corners=CORNERS, build_dir="unused")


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
    gains = benches.gain_deck("* header", ["* subcircuit"] * 2, source, 1.26)
    # the offset bench and the prediction's Monte Carlo decks start at the narrow bracket, and the gain
    # decks search the wide span alone
    for deck in (single, many):
        assert f"let steps = {benches.bisection_steps(benches.NARROW_SPAN_V)}" in deck
        assert f"let steps = {benches.bisection_steps()}" in deck
    assert f"while step < {benches.bisection_steps()}" in gains and "let steps" not in gains
    assert many.count("meas tran up") == 3 and single.count("meas tran up") == 1
    assert f"at={benches.STROBE['t_sample']}n" in single


def _offset_on_a_comparator(tmp_path, offset_mv):
    """The offset bench around an ideal comparator that flips at `offset_mv`, and its strobe count."""
    source = {"cm_fraction": 0.7, "r_load": 1e4, "r_reference": 6e4, "c_vin": 2e-14, "c_vref": 2e-13}
    deck = "\n".join([
        "* offset bench on an ideal comparator",
        ".param vdd=1.8",
        ".subckt sa_latch VDD VSS VIN VREF TRACK SAE OUTP OUTN",
        f"BP OUTP VSS V=(v(VIN) - v(VREF) > {offset_mv * 1e-3:.6g}) ? 1.8 : 0",
        f"BN OUTN VSS V=(v(VIN) - v(VREF) > {offset_mv * 1e-3:.6g}) ? 0 : 1.8",
        ".ends",
        "XDUT VDD VSS VIN VREF TRACK SAE OUTP OUTN sa_latch",
        benches.offset_control(source),
        ".end",
    ])
    output = spice.run(deck, tmp_path, "offset")
    return output, output.count("up0 ")


@pytest.mark.parametrize("offset_mv, strobes", [(3.03, 10), (-3.03, 10), (12.4, 10), (-12.4, 10),
                                                (12.6, 15), (-12.6, 15), (62.0, 15), (-99.9, 15)])
def test_offset_search_widens_only_when_the_narrow_bracket_misses(tmp_path, offset_mv, strobes):
    output, count = _offset_on_a_comparator(tmp_path, offset_mv)
    assert spice.single(output, "offset_mv") == pytest.approx(offset_mv, abs=0.1)
    assert count == strobes


@pytest.mark.parametrize("offset_mv", [100.1, -100.1])
def test_offset_past_the_wide_span_is_not_bracketed(tmp_path, offset_mv):
    output, count = _offset_on_a_comparator(tmp_path, offset_mv)
    assert "not bracketed within 100 mV" in output and count == 15
    with pytest.raises(spice.SpiceError):
        spice.single(output, "offset_mv")


def test_gain_deck_shifts_every_finger_of_the_device():
    devices = latch.devices_for(kits.SKY130, _spec()["latch"], 1.83, 3.5, 5.26, 5.83)
    source = {"cm_fraction": 0.28, "r_load": 1e4, "r_reference": 6e4, "c_vin": 2e-14, "c_vref": 2e-13}
    deck = offset_model.gain_deck(kits.SKY130, CORNERS["ff_hot"], source, devices, {"pair": ("MQP", -0.02)})
    fingers = devices["MQP"]["nf"]
    assert deck.count("VSHIFTMQP_") == fingers and "VSHIFTMQN" not in deck
    assert deck.count("XMQP_") == 2 * fingers and " nf=1" in deck and f"nf={fingers}" not in deck
    assert "X1 VDD 0 VIN1 VREF1 TRACK SAE OUTP1 OUTN1 latch1" in deck and "X2 " not in deck


def test_gain_deck_loads_its_own_corner():
    devices = latch.devices_for(kits.SKY130, _spec()["latch"], 1.83, 3.5, 5.26, 5.83)
    source = {"cm_fraction": 0.28, "r_load": 1e4, "r_reference": 6e4, "c_vin": 2e-14, "c_vref": 2e-13}
    decks = {name: offset_model.gain_deck(kits.SKY130, corner, source, devices, latch.TERMS["offset_low"])
             for name, corner in CORNERS.items()}
    assert len(set(decks.values())) == len(CORNERS)
    assert ".lib" not in decks["ff_hot"] and "corners/ff.spice" in decks["ff_hot"]
    assert ".temp 125" in decks["ff_hot"] and "DC 0.453600" in decks["ff_hot"]
    assert decks["ff_hot"].count("let plus") == len(latch.TERMS["offset_low"]) + 1


# GAINS AND THE WORST CORNER

TERMS = {"pair": ("MIP", 0.02), "cross_n": ("MNP", 0.02)}


def _gain_output(offsets):
    return "\n".join(f"offset[{index}] = {value}" for index, value in enumerate(offsets)) + "\n"


def test_gains_are_read_against_the_unshifted_copy():
    gains = offset_model.read_gains(_gain_output([0.5, 19.5, -13.5]), TERMS)
    assert gains == pytest.approx({"pair": 0.95, "cross_n": 0.7, "systematic_mv": 0.5})


@pytest.mark.parametrize("output", [
    _gain_output([0.5, 19.5]),
    _gain_output([0.5, 19.5, -13.5, 2.0]),
    _gain_output([0.5, 19.5]) + "offset[2] not bracketed\n",
])
def test_gain_output_without_every_copy_fails(output):
    with pytest.raises(spice.SpiceError):
        offset_model.read_gains(output, TERMS)


def _gains(pair=0.95, cross_n=0.7):
    return {"pair": pair, "other_pair": 0.04, "transfer": 0.005, "cross_n": cross_n, "cross_p": 0.03,
            "systematic_mv": 0.5}


def test_worst_corner_is_the_largest_in_either_order():
    assert latch.worst_corner({"tt": 3.61, "ff_cold": 3.79}, ["tt", "ff_cold"]) == "ff_cold"
    assert latch.worst_corner({"ff_cold": 3.79, "tt": 3.61}, ["ff_cold", "tt"]) == "ff_cold"
    assert latch.worst_corner({"tt": 3.79, "ff_cold": 3.61}, ["tt", "ff_cold"]) == "tt"
    assert latch.worst_corner({"ff_cold": 3.61, "tt": 3.79}, ["ff_cold", "tt"]) == "tt"


@pytest.mark.parametrize("first, second", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_prediction_carries_the_worst_corner_at_the_top(first, second):
    devices = latch.devices_for(kits.SKY130, _spec()["latch"], 1.83, 4.0, 2.0, 7.1)
    gains = {name: _gains() for name in CORNERS}
    gains[first] = _gains(cross_n=0.9)
    gains[second] = _gains(cross_n=0.8)
    result = latch.corner_predictions(kits.SKY130, devices, gains, latch.TERMS["offset"], CORNERS)
    assert result["worst_corner"] == first
    assert result["sigma_mv"] == result["corners"][first]["sigma_mv"] > result["corners"][second]["sigma_mv"]
    assert result["gains"]["cross_n"] == 0.9 and result["pair"] == "MIP" and result["area_law_ratio"] > 1
    assert set(result["corners"]) == set(CORNERS)


def test_a_missing_corner_fails():
    devices = latch.devices_for(kits.SKY130, _spec()["latch"], 1.83, 4.0, 2.0, 7.1)
    gains = {name: _gains() for name in CORNERS if name != "ss_hot"}
    with pytest.raises(design.DesignError, match="no offset gains at ss_hot"):
        latch.corner_predictions(kits.SKY130, devices, gains, latch.TERMS["offset"], CORNERS)
    with pytest.raises(design.DesignError, match="no predicted offset sigma at ff_hot"):
        latch.worst_corner({"tt": 3.6}, ["tt", "ff_hot"])


@pytest.mark.parametrize("key, value", [
    ("cross_n", None), ("cross_n", "0.7"), ("pair", float("nan")), ("pair", True), ("transfer", -0.1),
    ("systematic_mv", float("inf")),
])
def test_a_garbled_gain_fails(key, value):
    devices = latch.devices_for(kits.SKY130, _spec()["latch"], 1.83, 4.0, 2.0, 7.1)
    gains = {name: _gains() for name in CORNERS}
    if value is None:
        del gains["ff_cold"][key]
    else:
        gains["ff_cold"][key] = value
    with pytest.raises(design.DesignError, match=f"{key} gain at ff_cold"):
        latch.corner_predictions(kits.SKY130, devices, gains, latch.TERMS["offset"], CORNERS)


@pytest.mark.parametrize("sigma", [0.0, -3.6, float("nan"), "3.6", None])
def test_a_garbled_sigma_has_no_worst_corner(sigma):
    with pytest.raises(design.DesignError, match="at ff_cold"):
        latch.worst_corner({"tt": 3.6, "ff_cold": sigma}, ["tt", "ff_cold"])


@pytest.mark.parametrize("text", ["{not json", '{"pair": "0.9"}', '{"pair": 0.9}'])
def test_a_garbled_cache_is_dropped(tmp_path, text):
    cache = tmp_path / "gains.json"
    cache.write_text(text)
    assert latch._read_cache(cache, TERMS) is None
    assert not cache.exists()


class _FirstPass(Exception):
    pass


@pytest.mark.parametrize("nmos, pmos, expected", [
    (2.06, 7.24, (2.06, 7.24)),
    # a first guess below four times the narrowest width starts there instead
    (0.5, 1.0, (4 * kits.SKY130.wmin, 4 * kits.SKY130.wmin)),
])
def test_the_search_starts_at_the_design_file_first_guess(monkeypatch, nmos, pmos, expected):
    seen = {}

    def first_pass(kit, devices, sources, corners, build_dir):
        seen.update(devices)
        raise _FirstPass

    class Table:
        def at_vgs(self, l, vsb, vgs):
            return {"cgg_w": 1e-15}

    monkeypatch.setattr(latch, "cached_gains", first_pass)
    spec = _spec(pair_finger_width=nmos, pmos_pair_finger_width=pmos)
    with pytest.raises(_FirstPass):
        latch.size(kits.SKY130, spec, tables={kits.SKY130.nmos: {"tt": Table()}},
                   sources={"offset": {"v_cm": 1.3}}, corners=CORNERS, build_dir="unused")
    fingers = spec["latch"]["pair_fingers"], spec["latch"]["pmos_pair_fingers"]
    assert seen["MIP"]["w"] == pytest.approx(fingers[0] * expected[0])
    assert seen["MQP"]["w"] == pytest.approx(fingers[1] * expected[1])
    assert seen["MNP"]["w"] == spec["latch"]["cross_n_width"]
