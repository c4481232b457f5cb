"""The check of the sizing's bitline voltages, kick and t_CE against the benches on sense_top."""

import pytest

from ambra import biascheck

CORNERS = ["tt", "ss_hot"]


def sizes(v_bl_on=0.26, v_bl_off=0.32, kick=12.0, t_ce=90.0):
    corner = {"v_bl_on": v_bl_on, "v_bl_off": v_bl_off}
    return {"read": {"corners": {name: dict(corner) for name in CORNERS}},
            "bias": {"corners": {name: {"kick_mv": kick} for name in CORNERS}},
            "ladder": {"t_ce": {"corners": {name: t_ce for name in CORNERS}}}}


def values(on=260.0, off=320.0, kick=12.0, settle=90.0):
    figures = {"bitline_on": on, "bitline_off": off, "clamp_kick": kick, "code_jump_settle": settle}
    return {(row, corner): value for row, value in figures.items() for corner in CORNERS}


def test_equal_figures_pass():
    results = biascheck.compare(sizes(), values(), CORNERS)
    assert len(results) == 8 and all(item[6] for item in results)
    assert biascheck.report(results)[0]


@pytest.mark.parametrize("kind, row, keyword", [("bitline", "bitline_on", "on"), ("bitline", "bitline_off", "off"),
                                                ("kick", "clamp_kick", "kick"), ("t_ce", "code_jump_settle", "settle")])
def test_a_figure_just_past_its_tolerance_fails(kind, row, keyword):
    tolerance = biascheck.TOLERANCES[kind]
    base = values()
    measured = base[(row, "tt")]
    # the sizing's figure sits a hair past the tolerance above the bench's
    inside = values(**{keyword: measured / (1 + tolerance - 1e-3)})
    outside = values(**{keyword: measured / (1 + tolerance + 1e-3)})
    assert all(item[6] for item in biascheck.compare(sizes(), inside, CORNERS))
    results = biascheck.compare(sizes(), outside, CORNERS)
    failed = [item for item in results if not item[6]]
    assert {item[0] for item in failed} == {row}
    passed, text = biascheck.report(results)
    assert not passed and "FAIL" in text


def test_a_factor_of_two_fails_either_way():
    for scale in (0.5, 2.0):
        results = biascheck.compare(sizes(), values(settle=90.0 * scale, on=260.0 * scale), CORNERS)
        assert not biascheck.report(results)[0]


def test_worst_picks_the_furthest_in_both_orders():
    near = ("bitline_on", "tt", 1.0, 1.0, 0.01, 0.10, True)
    far = ("code_jump_settle", "ss_hot", 1.0, 1.0, 0.25, 0.30, True)
    worse = ("clamp_kick", "tt", 1.0, 1.0, 0.30, 0.40, True)
    assert biascheck.worst([near, far, worse]) == far
    assert biascheck.worst([worse, far, near]) == far
    with pytest.raises(biascheck.CheckError):
        biascheck.worst([])


def test_a_missing_bench_figure_fails():
    figures = values()
    del figures[("code_jump_settle", "ss_hot")]
    with pytest.raises(biascheck.CheckError, match="no code_jump_settle figure at ss_hot"):
        biascheck.compare(sizes(), figures, CORNERS)


def test_a_missing_or_garbled_sizing_figure_fails():
    broken = sizes()
    del broken["bias"]["corners"]["ss_hot"]
    with pytest.raises(biascheck.CheckError, match="bias.corners.ss_hot.kick_mv"):
        biascheck.compare(broken, values(), CORNERS)
    garbled = sizes(t_ce="90 ns")
    with pytest.raises(biascheck.CheckError, match="not a positive number"):
        biascheck.compare(garbled, values(), CORNERS)


def test_a_bench_figure_of_zero_fails():
    with pytest.raises(biascheck.CheckError, match="not positive"):
        biascheck.compare(sizes(), values(kick=0.0), CORNERS)


def test_values_file(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "bitline_on,tt,265.7,mV,schematic\ncode_jump,tt,0.0,reads,schematic\n")
    assert biascheck.read_values(path) == {("bitline_on", "tt"): 265.7, ("code_jump", "tt"): 0.0}


def test_a_missing_or_garbled_values_file_fails(tmp_path):
    with pytest.raises(biascheck.CheckError, match="missing"):
        biascheck.read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value\nbitline_on,tt,n/a\n")
    with pytest.raises(biascheck.CheckError, match="line 2"):
        biascheck.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("bitline_on;tt;265.7\n")
    with pytest.raises(biascheck.CheckError, match="columns"):
        biascheck.read_values(headless)
    infinite = tmp_path / "infinite.csv"
    infinite.write_text("row,where,value\nbitline_on,tt,inf\n")
    with pytest.raises(biascheck.CheckError, match="not finite"):
        biascheck.read_values(infinite)


def test_the_command_fails_without_its_inputs(tmp_path, capsys):
    from ambra import cli
    # no sizes.json under the build folder, then no values file beside a real one
    assert cli.main(["check-ladder", "--build", str(tmp_path), "--values", str(tmp_path / "values.csv")]) == 2
    assert "could not run" in capsys.readouterr().err
