import json
from pathlib import Path

import pytest

from ambra import benches, design, kits, sense

REPO = Path(__file__).resolve().parents[1]
SEGMENTS = 32


def _levels(**corners):
    return {name: {"vdd": 1.8, "v_on": v_on, "v_off": v_off} for name, (v_on, v_off) in corners.items()}


# TRIM CODE

def test_trim_code_takes_the_largest_worst_case_margin():
    # tap 24 (1.35 V) leaves 50 mV at both corners, tap 23 leaves 6 mV at hot, tap 25 leaves 6 mV at cold
    levels = _levels(cold=(1.00, 1.40), hot=(1.30, 1.60))
    assert sense.trim_code(levels, SEGMENTS) == 24
    margins = sense.trim_margins(levels, 24, SEGMENTS)
    assert margins["cold"] == pytest.approx(0.05) and margins["hot"] == pytest.approx(0.05)


@pytest.mark.parametrize("order", [("cold", "hot"), ("hot", "cold")])
def test_trim_code_does_not_depend_on_corner_order(order):
    values = {"cold": (1.00, 1.45), "hot": (1.32, 1.70)}
    levels = _levels(**{name: values[name] for name in order})
    tap = sense.trim_code(levels, SEGMENTS)
    assert tap == 25
    margins = sense.trim_margins(levels, tap, SEGMENTS)
    assert min(margins, key=margins.get) == "cold"


def test_trim_code_needs_a_corner():
    with pytest.raises(design.DesignError):
        sense.trim_code({}, SEGMENTS)


@pytest.mark.parametrize("margin, passed", [(28.1, True), (27.9, False)])
def test_trim_margin_just_past_six_sigma_plus_mean(margin, passed):
    rows = {"tt": {"margin_mv": 90.0, "needed_mv": 28.0}, "ss_cold": {"margin_mv": margin, "needed_mv": 28.0}}
    if passed:
        assert sense.require_trim_margin(rows, 25) == "ss_cold"
    else:
        with pytest.raises(design.DesignError, match="ss_cold"):
            sense.require_trim_margin(rows, 25)


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_trim_margin_worst_corner_does_not_depend_on_order(order):
    values = {"tt": {"margin_mv": 40.0, "needed_mv": 20.0}, "ss_cold": {"margin_mv": 45.0, "needed_mv": 30.0}}
    assert sense.require_trim_margin({name: values[name] for name in order}, 25) == "ss_cold"


@pytest.mark.parametrize("rows", [{}, {"tt": {"margin_mv": 40.0}}, {"tt": {"margin_mv": "40", "needed_mv": 20.0}},
                                  {"tt": {"margin_mv": float("nan"), "needed_mv": 20.0}}])
def test_missing_or_garbled_trim_rows_fail(rows):
    with pytest.raises(design.DesignError):
        sense.require_trim_margin(rows, 25)


# LOAD AND SETTLING

PARTS = {"tt": {"load": {"per_um": 1000.0, "ends": 1000.0}, "r_mpen": 800.0},
         "slow": {"load": {"per_um": 1200.0, "ends": 1100.0}, "r_mpen": 1000.0}}


def test_settle_time_is_ln_step_over_2_mv_time_constants():
    # RL of 21 kOhm at tt is 20 um of poly; at the slow corner 20 um give 25.1 kOhm plus 1 kOhm of MPEN
    # 26.1 kOhm and 20 uA step V_IN by 522 mV: ln(261) = 5.565 time constants of 1.566 ns
    values = {"i_on": 20e-6}
    assert sense.settle_time_ns(PARTS, "slow", values, 21000.0, 60e-15) == pytest.approx(8.714, abs=1e-3)


def test_settle_bound_holds_the_budget_at_every_corner():
    read_path = {"corners": {"tt": {"i_on": 30e-6}, "slow": {"i_on": 20e-6}}}
    c_in = {"tt": 60e-15, "slow": 60e-15}
    bound = sense.settle_bound(PARTS, read_path, 40000.0, c_in, 8.0)
    times = [sense.settle_time_ns(PARTS, corner, read_path["corners"][corner], bound, c_in[corner])
             for corner in ("tt", "slow")]
    assert max(times) == pytest.approx(8.0, abs=0.01)
    assert sense.settle_bound(PARTS, read_path, 5000.0, c_in, 8.0) == 5000.0


# CIRCUIT

DEVICES = sense.devices_for(kits.SKY130, {"precharge_width": 1.0, "load_switch_width": 4.0, "enable_width": 3.0,
                                          "delay_cap_width": 1.0, "delay_cap_length": 4.0},
                            {"w": 10.0, "l": 1.0, "model": "nfet_01v8"}, 20.0, 50.0)


def _terminals(device):
    return [device[key] for key in ("d", "g", "s", "b", "p", "m") if key in device]


def test_bitline_has_no_pull_down_and_vclamp_is_only_a_gate():
    touching = {name: device for name, device in DEVICES.items() if "BL" in _terminals(device)}
    assert list(touching) == ["MEN"] and DEVICES["MEN"]["g"] == "RUN"
    clamp_users = [name for name, device in DEVICES.items() if "VCLAMP" in _terminals(device)]
    assert clamp_users == ["MCL"] and DEVICES["MCL"]["g"] == "VCLAMP"


def test_done_opens_both_switches_and_ends_the_strobe():
    assert DEVICES["MPEN"]["g"] == "RUNB" and DEVICES["MEN"]["g"] == "RUN"
    run_gates = {DEVICES[name]["g"] for name in ("MRNN1", "MRNN2")}
    assert run_gates == {"EN", "DONEB"}
    assert {DEVICES["MSAN1"]["g"], DEVICES["MSAN2"]["g"]} == {"TRACK", "RUNB"}
    assert DEVICES["MDIN"]["d"] == "DONE" and DEVICES["MDIN"]["g"] == "DONEB"


def test_the_precharge_holds_vin_while_en_is_low():
    assert DEVICES["MPRE"]["model"].startswith("pfet") and DEVICES["MPRE"]["g"] == "EN"
    assert DEVICES["MPRE"]["d"] == "VIN" and DEVICES["MPRE"]["s"] == "VDD"


# READ BENCH SCHEDULE

def test_every_read_of_the_pattern_changes_out():
    reads, flip = benches.pattern_reads(dict(benches.READ, rows=16))
    assert len(reads) == 33 and sum(read["counted"] for read in reads) == 32
    expected = [read["expected"] for read in reads]
    assert all(first != second for first, second in zip(expected, expected[1:]))
    assert [read["row"] for read in reads[1:17]] == list(range(16))
    assert [read["row"] for read in reads[17:]] == list(range(15, -1, -1))
    assert reads[16]["start"] + benches.READ["high_ns"] < flip < reads[17]["start"]
    # the checkerboard puts R_OFF on even rows, the inverse on odd rows
    assert reads[1]["expected"] and not reads[2]["expected"]
    assert reads[17]["row"] == 15 and reads[17]["expected"]


def test_two_read_bench_presets_out_then_reads_both_rows():
    sizes = json.loads((REPO / "build" / "sky130" / "sizes.json").read_text()) \
        if (REPO / "build" / "sky130" / "sizes.json").exists() else None
    if sizes is None:
        pytest.skip("needs build/sky130/sizes.json from make build")
    bench = sizes["read_bench"]
    deck = benches.read_mc_control(bench, 1, 0)
    assert deck.count("meas tran vin") == 3 and deck.count("meas tran valid") == 2
    assert "print window_mv" in deck and "print errors" in deck and "print t_valid_ns" in deck


# KICKBACK

PAIRS = {"tt": {"nmos_from": 0.80, "pmos_to": 1.40}, "ss_cold": {"nmos_from": 0.83, "pmos_to": 1.04}}


def _kick(held, down=0.0, up=0.0):
    return {"held": held, "kick_down": down, "kick_up": up}


@pytest.mark.parametrize("down, inside", [(0.299, True), (0.301, False)])
def test_kick_just_past_the_nmos_range(down, inside):
    # 1.2 V held, NMOS pair from 0.8 V, 0.1 V margin: 300 mV of kick is the limit
    shortfall = sense.kick_shortfalls({("offset", "tt"): _kick(1.2, down=down)}, PAIRS, 0.1)[("offset", "tt")]
    assert (shortfall <= 0) is inside


@pytest.mark.parametrize("up, inside", [(0.399, True), (0.401, False)])
def test_kick_just_past_the_pmos_range(up, inside):
    # 0.9 V held, PMOS pair up to 1.4 V, 0.1 V margin: 400 mV of kick is the limit
    shortfall = sense.kick_shortfalls({("offset_low", "tt"): _kick(0.9, up=up)}, PAIRS, 0.1)[("offset_low", "tt")]
    assert (shortfall <= 0) is inside


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_kick_worst_corner_does_not_depend_on_order(order):
    kicks = {("offset", name): _kick(1.2, down=0.25) for name in order}
    shortfalls = sense.kick_shortfalls(kicks, PAIRS, 0.1)
    assert max(sorted(shortfalls), key=shortfalls.get) == ("offset", "ss_cold")


@pytest.mark.parametrize("kicks", [{}, {("offset", "ff_hot"): _kick(1.2)}, {("offset", "tt"): {"held": 1.2}},
                                   {("offset", "tt"): _kick(1.2, down="0.2")},
                                   {("offset", "tt"): _kick(float("nan"))}])
def test_missing_or_garbled_kicks_fail(kicks):
    with pytest.raises(design.DesignError):
        sense.kick_shortfalls(kicks, PAIRS, 0.1)


# LADDER

def test_ladder_resistance_meets_its_share_at_1v8():
    # 1.8 V squared over 30 ns within 0.15 pJ needs 648 kOhm, taken up to the next 10 kOhm
    assert sense.ladder_resistance(1.8, 0.15) == pytest.approx(650e3)
    assert 1.8 ** 2 / sense.ladder_resistance(1.8, 0.15) * 30e-9 <= 0.15e-12


def test_ladder_resistance_just_past_a_step_goes_up():
    exact = 1.2 ** 2 * 30e-9 / 0.15e-12
    assert exact == pytest.approx(288e3)
    assert sense.ladder_resistance(1.2, 0.15) == pytest.approx(290e3)
    assert sense.ladder_resistance(1.2, 0.15 * 288 / 290.01) == pytest.approx(300e3)


@pytest.mark.parametrize("share", [0.0, -0.1])
def test_ladder_resistance_refuses_a_share_that_is_not_positive(share):
    with pytest.raises(design.DesignError):
        sense.ladder_resistance(1.8, share)
