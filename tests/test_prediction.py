import copy
import json
import math

import pytest

from ambra import benches, cli, kits, offset_model, prediction, spice

PAIR = {"model": "nfet_01v8", "w": 10.48, "l": 0.5, "nf": 4, "d": "DP", "g": "INP", "s": "TAIL", "b": "VSS"}
PMOS_PAIR = {"model": "pfet_01v8_lvt", "w": 46.64, "l": 0.35, "nf": 8, "d": "FP", "g": "INP", "s": "PTAIL",
             "b": "VDD"}
SOURCE = {"r_load": 27500.0, "c_vin": 2e-14, "c_vref": 2e-13}
SIZES = {
    "kit": "sky130",
    "offset_sources": {"offset": dict(SOURCE, cm_fraction=0.685, r_reference=72750.0),
                       "offset_low": dict(SOURCE, cm_fraction=0.28125, r_reference=68687.5)},
    "sa_latch": {"ports": ["VDD", "VSS", "VIN", "VREF", "TRACK", "SAE", "OUTP", "OUTN"],
                 "devices": {"MIP": PAIR, "MQP": PMOS_PAIR},
                 "predictions": {"offset": {"sigma_mv": 3.7, "area_law_ratio": 2.2, "pair": "MIP",
                                            "worst_corner": "ff_cold",
                                            "corners": {"tt": {"sigma_mv": 3.6}, "ff_cold": {"sigma_mv": 3.7}}},
                                 "offset_low": {"sigma_mv": 4.1, "area_law_ratio": 2.0, "pair": "MQP",
                                                "worst_corner": "tt", "corners": {"tt": {"sigma_mv": 4.1}}}}},
}


def _runs(sigma_mv, ratio):
    latch_run = prediction.LatchRun(sigma_mv, 0.3, 40, (101, 102))
    pair_run = prediction.PairRun(2.0, 2.0 * ratio, ratio, 200, 7, 10.48, 0.5, 4)
    return latch_run, pair_run


# LIMITS

@pytest.mark.parametrize("predicted, passed", [
    (5.004, False), (4.996, True),    # predicted above simulated
    (2.996, False), (3.004, True),    # predicted below simulated
])
def test_offset_sigma_limit_is_25_percent(predicted, passed):
    comparisons = prediction.judge({"sigma_mv": predicted, "area_law_ratio": 2.0}, *_runs(4.0, 2.0))
    assert comparisons["sigma"].passed is passed
    assert comparisons["sigma"].error == pytest.approx(abs(predicted - 4.0) / 4.0)


@pytest.mark.parametrize("predicted, passed", [
    (2.402, False), (2.398, True),
    (1.598, False), (1.602, True),
])
def test_area_law_ratio_limit_is_20_percent(predicted, passed):
    comparisons = prediction.judge({"sigma_mv": 4.0, "area_law_ratio": predicted}, *_runs(4.0, 2.0))
    assert comparisons["area-law ratio"].passed is passed


def test_relative_error_is_taken_against_the_simulated_value():
    assert prediction.compare(3.0, 2.0, 0.25).error == pytest.approx(0.5)
    assert prediction.compare(2.0, 3.0, 0.25).error == pytest.approx(1.0 / 3.0)


def _results(low_sigma=4.0, low_ratio=2.0, sigma=4.0, ratio=2.0):
    runs = _runs(4.0, 2.0)
    return {"offset": (prediction.judge({"sigma_mv": sigma, "area_law_ratio": ratio}, *runs), *runs),
            "offset_low": (prediction.judge({"sigma_mv": low_sigma, "area_law_ratio": low_ratio}, *runs), *runs)}


def test_worst_and_verdict_do_not_depend_on_order():
    small = prediction.compare(1.1, 1.0, 0.25)
    large = prediction.compare(1.3, 1.0, 0.25)
    assert prediction.worst([small, large]) is large
    assert prediction.worst([large, small]) is large
    for sigma, ratio in ((5.1, 2.0), (4.0, 2.5)):
        passed, text = prediction.report(kits.SKY130, _results(sigma=sigma, ratio=ratio))
        assert not passed
        assert text.rstrip().endswith("PREDICTION FAIL")
        assert text.count("FAIL") == 2


@pytest.mark.parametrize("failing", ["offset", "offset_low"])
def test_either_bench_fails_the_check(failing):
    results = _results(low_sigma=5.1) if failing == "offset_low" else _results(sigma=5.1)
    passed, text = prediction.report(kits.SKY130, results)
    assert not passed
    failed = [line for line in text.splitlines() if line.endswith("FAIL") and not line.startswith("PREDICTION")]
    assert len(failed) == 1 and failed[0].split()[0] == failing


def test_report_names_the_runs():
    passed, text = prediction.report(kits.SKY130, _results(sigma=4.1, ratio=2.1))
    assert passed
    for words in ("seeds 101 to 102", "40 samples", "seed 7", "200 pairs", "tt", "offset_low", "PREDICTION PASS"):
        assert words in text


# MISSING OR GARBLED INPUTS

@pytest.mark.parametrize("value", [None, "3.6", float("nan"), float("inf"), 0.0, -1.0, True, [3.6]])
def test_bad_figures_never_compare(value):
    with pytest.raises(prediction.PredictionError):
        prediction.compare(value, 3.0, 0.25)
    with pytest.raises(prediction.PredictionError):
        prediction.compare(3.0, value, 0.25)


def _read_inputs(sizes, bench="offset"):
    return (prediction.predicted_figures(sizes, bench), prediction.pair_device(sizes, bench),
            prediction.latch_source(sizes, bench))


def test_complete_sizes_are_read():
    # the Monte Carlo runs at tt, so it is judged against the tt prediction and not the worst corner's
    predicted, device, source = _read_inputs(SIZES)
    assert predicted == {"sigma_mv": 3.6, "area_law_ratio": 2.2}
    assert device["nf"] == 4 and source["r_load"] == 27500.0
    predicted, device, source = _read_inputs(SIZES, "offset_low")
    assert predicted["sigma_mv"] == 4.1 and device["model"] == "pfet_01v8_lvt" and source["cm_fraction"] == 0.28125


@pytest.mark.parametrize("path, value", [
    (("sa_latch", "predictions", "offset", "corners", "tt", "sigma_mv"), None),
    (("sa_latch", "predictions", "offset", "corners", "tt"), None),
    (("sa_latch", "predictions", "offset", "corners", "tt", "sigma_mv"), "3.6"),
    (("sa_latch", "predictions", "offset", "area_law_ratio"), "2.8"),
    (("sa_latch", "predictions", "offset", "pair"), 3),
    (("sa_latch", "predictions", "offset"), None),
    (("sa_latch", "devices", "MIP", "nf"), 4.0),
    (("sa_latch", "devices", "MIP", "w"), None),
    (("offset_sources", "offset", "r_load"), None),
    (("offset_sources", "offset", "cm_fraction"), "0.7"),
])
def test_missing_or_garbled_sizes_fail(path, value):
    sizes = copy.deepcopy(SIZES)
    node = sizes
    for key in path[:-1]:
        node = node[key]
    if value is None:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    with pytest.raises(prediction.PredictionError):
        _read_inputs(sizes)


def _latch_output(copies, offsets, strobes=None):
    lines = []
    for _ in range(strobes or benches.narrow_search()["steps"]):
        for i in range(copies):
            lines += [f"up{i}                 =  1.799995e+00", f"down{i}               =  2.6e-05"]
    lines += offsets
    return "\n".join(lines) + "\n"


def test_latch_output_is_read_in_full():
    output = _latch_output(2, ["offset[0] = -1.2207", "offset[1] = 0.244141"])
    assert prediction.latch_offsets(output, 2) == [-1.2207, 0.244141]


@pytest.mark.parametrize("offsets", [
    ["offset[0] = -1.2207"],
    ["offset[0] = -1.2207", "offset[1] not bracketed"],
    ["offset[0] = -1.2207", "offset[1] = 1.2.3"],
])
def test_latch_output_without_every_offset_fails(offsets):
    with pytest.raises(spice.SpiceError):
        prediction.latch_offsets(_latch_output(2, offsets), 2)


def test_latch_output_after_the_wide_search_is_read():
    # the two narrow bracket checks, then the whole search at the wide span
    search = benches.narrow_search()
    output = _latch_output(2, ["offset[0] = -31.2", "offset[1] = 0.2"], strobes=2 + search["wide_steps"])
    assert prediction.latch_offsets(output, 2) == [-31.2, 0.2]
    for strobes in (search["steps"] - 1, search["steps"] + 1, benches.bisection_steps()):
        with pytest.raises(spice.SpiceError, match="values of up0"):
            prediction.latch_offsets(_latch_output(2, ["offset[0] = -1.2", "offset[1] = 0.2"], strobes), 2)


def test_latch_output_with_a_missing_strobe_fails():
    output = _latch_output(2, ["offset[0] = -1.2", "offset[1] = 0.2"]).replace("up1 ", "xx1 ", 1)
    with pytest.raises(spice.SpiceError, match="up1"):
        prediction.latch_offsets(output, 2)


def test_pair_output_without_every_pair_fails():
    output = "wide[0] = 0.001\nwide[1] = -0.002\nnarrow[0] = 0.003\n"
    with pytest.raises(spice.SpiceError, match="narrow"):
        prediction.pair_differences(output, 2)


def test_latch_decks_split_by_count():
    assert prediction.deck_sizes(40, 5) == [8] * 5
    assert prediction.deck_sizes(41, 5) == [9, 8, 8, 8, 8]
    with pytest.raises(prediction.PredictionError):
        prediction.deck_sizes(9, 5)


def test_decks_carry_seed_and_mismatch_corner():
    latch = prediction.latch_deck(kits.SKY130, SIZES["sa_latch"], prediction.latch_source(SIZES, "offset_low"),
                                  3, 55)
    pairs = prediction.pair_deck(kits.SKY130, PAIR, 3, 56)
    pmos_pairs = prediction.pair_deck(kits.SKY130, PMOS_PAIR, 3, 57)
    # the kit's tt_mm section, included file by file: typical models with the mismatch switch on
    mismatch = (".param MC_MM_SWITCH=1", "continuous/parameters_fet_tt.spice", "rescap/res_typical__cap_typical.spice")
    assert all(line in latch for line in mismatch) and ".lib" not in latch
    assert ".option seed=55" in latch and "X2 " in latch
    assert "DC 0.506250" in latch and "RREF2 SN2 VREF2 68687.5" in latch
    assert all(line in pairs for line in mismatch) and ".option seed=56" in pairs and pairs.count("sky130_fd_pr__nfet_01v8") == 12 * PAIR["nf"]
    assert pmos_pairs.count("sky130_fd_pr__pfet_01v8_lvt") == 12 * PMOS_PAIR["nf"] and "VDD VDD 0 1.8" in pmos_pairs


def test_check_without_prediction_exits_non_zero(tmp_path, capsys):
    sizes = copy.deepcopy(SIZES)
    del sizes["sa_latch"]["predictions"]["offset_low"]["corners"]["tt"]
    (tmp_path / "sky130").mkdir()
    (tmp_path / "sky130" / "sizes.json").write_text(json.dumps(sizes))
    (tmp_path / "sky130" / "prediction.txt").write_text("PREDICTION PASS\n")
    assert cli.main(["check-prediction", "--build", str(tmp_path)]) == 2
    assert "PREDICTION ERROR" in (tmp_path / "sky130" / "prediction.txt").read_text()
    assert cli.main(["check-prediction", "--build", str(tmp_path / "none")]) == 2


# NGSPICE

def _hand_sigma_mv(device, width):
    # one threshold draw per finger: sqrt(2) * A_VT * geometry(finger) / sqrt(W L)
    finger, length = width / device["nf"], device["l"]
    if device["model"] == "nfet_01v8":
        geometry = ((0.008 * 8 / length + 0.992) * (0.035 * 7 / finger + 0.965)
                    * (0.001 * 56 / (finger * length) + 0.999))
        return math.sqrt(2) * 3.356 * geometry / math.sqrt(width * length)
    # the low-threshold PMOS has no geometry factor on its mismatch term
    return math.sqrt(2) * 10.89 / math.sqrt(width * length)


@pytest.mark.parametrize("device", [PAIR, PMOS_PAIR], ids=["nfet_01v8", "pfet_01v8_lvt"])
def test_pair_sigma_matches_pelgrom_hand_calculation(tmp_path, device):
    run = prediction.pair_monte_carlo(kits.SKY130, device, tmp_path, count=100, seed=7)
    for width, simulated in ((device["w"], run.sigma_wide_mv), (device["w"] / 4, run.sigma_narrow_mv)):
        hand = _hand_sigma_mv(device, width)
        pelgrom = offset_model.pair_sigma_mv(kits.SKY130, device["model"], width, device["l"], device["nf"])
        assert pelgrom == pytest.approx(hand, rel=1e-6)
        assert simulated == pytest.approx(hand, rel=0.3)


def test_same_seed_repeats_and_another_differs(tmp_path):
    first, again, other = (prediction.pair_monte_carlo(kits.SKY130, PAIR, tmp_path / name, count=10, seed=seed)
                           for name, seed in (("first", 7), ("again", 7), ("other", 8)))
    assert again.sigma_wide_mv == first.sigma_wide_mv
    assert other.sigma_wide_mv != first.sigma_wide_mv


# READ WINDOW

WINDOWS = {"tt": 450.0, "ss_cold": 230.0}


@pytest.mark.parametrize("factor, passed", [
    (1.249, True), (1.251, False),    # predicted above simulated
    (0.751, True), (0.749, False),    # predicted below simulated
])
def test_window_limit_is_25_percent(factor, passed):
    predicted = {corner: value * (factor if corner == "ss_cold" else 1.0) for corner, value in WINDOWS.items()}
    judged = prediction.judge_windows(predicted, WINDOWS)
    assert judged["ss_cold"].passed is passed and judged["tt"].passed
    assert prediction.worst_corner(judged) == "ss_cold"


@pytest.mark.parametrize("order", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_worst_window_corner_does_not_depend_on_order(order):
    errors = {"tt": 1.10, "ss_cold": 1.20}
    predicted = {corner: WINDOWS[corner] * errors[corner] for corner in order}
    simulated = {corner: WINDOWS[corner] for corner in order}
    judged = prediction.judge_windows(predicted, simulated)
    assert prediction.worst_corner(judged) == "ss_cold"
    passed, text = prediction.report(kits.SKY130, _results(sigma=4.1, ratio=2.1), judged)
    assert passed and "worst window corner: ss_cold" in text


def test_a_failing_window_fails_the_check():
    judged = prediction.judge_windows({"tt": 450.0, "ss_cold": 300.0}, WINDOWS)
    passed, text = prediction.report(kits.SKY130, _results(sigma=4.1, ratio=2.1), judged)
    assert not passed and "PREDICTION FAIL" in text


@pytest.mark.parametrize("predicted, simulated", [
    ({"tt": 450.0}, WINDOWS),                       # a corner without a prediction
    (WINDOWS, {"tt": 450.0}),                       # a corner without a simulation
    ({}, {}),
    ({"tt": 450.0, "ss_cold": "230"}, WINDOWS),     # garbled figure
    ({"tt": 450.0, "ss_cold": float("nan")}, WINDOWS),
    ({"tt": 450.0, "ss_cold": -230.0}, WINDOWS),
])
def test_missing_or_garbled_windows_fail(predicted, simulated):
    with pytest.raises(prediction.PredictionError):
        prediction.judge_windows(predicted, simulated)


@pytest.mark.parametrize("levels", [None, {}, {"tt": {}}, {"tt": {"window_mv": "450"}}])
def test_missing_or_garbled_predicted_windows_fail(levels):
    sizes = {"read": {} if levels is None else {"levels": levels}}
    with pytest.raises(prediction.PredictionError):
        prediction.predicted_windows(sizes)


@pytest.mark.parametrize("output", ["", "window_mv = \n", "window_mv = 1.0\nwindow_mv = 2.0\n", "window_mv = nan\n"])
def test_garbled_window_output_fails(output):
    with pytest.raises(spice.SpiceError):
        prediction.read_window(output)
