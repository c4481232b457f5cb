import pytest

from ambra import benches, spice

ROWS = 16
BENCH = dict(benches.READ, rows=ROWS, r_access=1000.0, r_off=25000.0, r_parallel=9722.2, r_below_clamp=190000.0,
             r_between=60000.0, r_above_ref=70000.0, r_tap_switch=4000.0, c_vref=2e-13, c_clamp=2e-12)
TRACK_FALL_NS = 9.0


def _pwl(points):
    return "PWL(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def _stand_in(levels, delays, outputs, track=True):
    """A sense_amp of ideal sources: V_IN holds one level a read, TRACK falls 9 ns into each read, and
    OUT moves to each read's level after its delay."""
    starts = [BENCH["start_ns"] + index * BENCH["cycle_ns"] for index in range(len(levels))]
    vin, track_points, out = [(0, 1.8)], [(0, 1.8)], [(0, 0.0)]
    level_before = 0.0
    for start, level, delay, output in zip(starts, levels, delays, outputs):
        vin += [(start, vin[-1][1]), (start + 1, level)]
        if track:
            track_points += [(start + TRACK_FALL_NS, 1.8), (start + TRACK_FALL_NS + 0.1, 0.0),
                             (start + BENCH["high_ns"], 0.0), (start + BENCH["high_ns"] + 0.1, 1.8)]
        out += [(start + delay, level_before), (start + delay + 0.1, output)]
        level_before = output
    return "\n".join([
        ".subckt sense_amp VDD VSS EN BL VREF VCLAMP OUT DONE",
        f"VIN vin VSS {_pwl(vin)}",
        f"VTRACK track VSS {_pwl(track_points)}",
        f"VOUT OUT VSS {_pwl(out)}",
        "RLOAD VDD VSS 100k",
        ".ends",
        ".subckt bitline16 BL_COL " + " ".join(f"WL{row}" for row in range(ROWS)) + " "
        + " ".join(f"C{row}" for row in range(ROWS)) + " VSS",
        "RCOLUMN BL_COL VSS 1meg",
        ".ends",
    ])


def _run(tmp_path, levels, delays, outputs, track=True):
    control = benches.read_mc_control(BENCH, 1, 0)
    deck = "\n".join([
        "* read_mc bench on an ideal stand-in",
        ".param vdd=1.8",
        _stand_in(levels, delays, outputs, track),
        "XDUT VDD VSS EN BL VREF VCLAMP OUT DONE sense_amp",
        "XBL BL_COL " + " ".join(f"WL{row}" for row in range(ROWS)) + " "
        + " ".join(f"C{row}" for row in range(ROWS)) + " VSS bitline16",
        control,
        ".end",
    ])
    output = spice.run(deck, tmp_path, "read_mc")
    return {name: spice.single(output, name) for name in ("window_mv", "t_valid_ns", "errors")}


# the preset read of the R_OFF row, then the R_ON row, then the R_OFF row again

@pytest.mark.parametrize("first_off, second_off", [(1.50, 1.45), (1.45, 1.50)])
def test_window_takes_the_lowest_r_off_read(tmp_path, first_off, second_off):
    figures = _run(tmp_path, [first_off, 1.20, second_off], [10.0, 10.0, 10.0], [1.8, 0.0, 1.8])
    assert figures["window_mv"] == pytest.approx(250.0, abs=0.5)
    assert figures["errors"] == 0


@pytest.mark.parametrize("delays", [(10.0, 12.0, 9.0), (10.0, 9.0, 12.0)])
def test_t_valid_takes_the_slowest_judged_read(tmp_path, delays):
    figures = _run(tmp_path, [1.50, 1.20, 1.50], list(delays), [1.8, 0.0, 1.8])
    assert figures["t_valid_ns"] == pytest.approx(12.0, abs=0.02)


def test_a_wrong_read_is_counted(tmp_path):
    # the R_ON read leaves OUT high, so it and the R_OFF read after it give no crossing to time
    figures = _run(tmp_path, [1.50, 1.20, 1.50], [10.0, 10.0, 10.0], [1.8, 1.8, 1.8])
    assert figures["errors"] == 1


def test_out_settling_just_after_the_sampling_time_is_an_error(tmp_path):
    # OUT is sampled 20 ns into the read
    late = _run(tmp_path, [1.50, 1.20, 1.50], [10.0, 20.05, 10.0], [1.8, 0.0, 1.8])
    early = _run(tmp_path / "early", [1.50, 1.20, 1.50], [10.0, 19.8, 10.0], [1.8, 0.0, 1.8])
    assert late["errors"] >= 1 and early["errors"] == 0


def test_a_bench_without_track_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        _run(tmp_path, [1.50, 1.20, 1.50], [10.0, 10.0, 10.0], [1.8, 0.0, 1.8], track=False)


# FULL READ BENCH: WAKE-UP RAMP, THEN THE PATTERN

def _waves(starts, levels, delays, outputs):
    vin, track_points, out = [(0, 1.8)], [(0, 1.8)], [(0, 0.0)]
    level_before = 0.0
    for start, level, delay, output in zip(starts, levels, delays, outputs):
        vin += [(start, vin[-1][1]), (start + 1, level)]
        track_points += [(start + TRACK_FALL_NS, 1.8), (start + TRACK_FALL_NS + 0.1, 0.0),
                         (start + BENCH["high_ns"], 0.0), (start + BENCH["high_ns"] + 0.1, 1.8)]
        out += [(start + delay, level_before), (start + delay + 0.1, output)]
        level_before = output
    return vin, track_points, out


def _run_read(tmp_path, wake_right):
    """The read bench on a stand-in whose wake-up reads are right where `wake_right` says, and whose
    pattern reads are all right with V_IN of 1.5 V or 1.2 V and 10 ns to OUT."""
    wake = benches.wake_reads(BENCH)
    pattern, _ = benches.pattern_reads(BENCH)
    outputs = [1.8 if read["expected"] == right else 0.0 for read, right in zip(wake, wake_right)]
    waves = {
        "w": _waves([read["start"] for read in wake], [1.5 if read["expected"] else 1.2 for read in wake],
                    [10.0] * len(wake), outputs),
        "p": _waves([read["start"] for read in pattern], [1.5 if read["expected"] else 1.2 for read in pattern],
                    [10.0] * len(pattern), [1.8 if read["expected"] else 0.0 for read in pattern]),
    }
    lines = [".subckt sense_amp VDD VSS EN BL VREF VCLAMP OUT DONE"]
    for phase, (vin, track_points, out) in waves.items():
        lines += [f"V{phase}VIN vin{phase} VSS {_pwl(vin)}", f"V{phase}TRACK track{phase} VSS {_pwl(track_points)}",
                  f"V{phase}OUT out{phase} VSS {_pwl(out)}"]
    for node in ("vin", "track"):
        lines.append(f"B{node} {node} VSS V=wake*v({node}w)+(1-wake)*v({node}p)")
    lines += ["BOUT OUT VSS V=wake*v(outw)+(1-wake)*v(outp)", "RLOAD VDD VSS 100k", ".ends",
              ".subckt bitline16 BL_COL " + " ".join(f"WL{row}" for row in range(ROWS)) + " "
              + " ".join(f"C{row}" for row in range(ROWS)) + " VSS", "RCOLUMN BL_COL VSS 1meg", ".ends"]
    deck = "\n".join([
        "* read bench on an ideal stand-in",
        ".param vdd=1.8",
        *lines,
        "XDUT VDD VSS EN BL VREF VCLAMP OUT DONE sense_amp",
        "XBL BL_COL " + " ".join(f"WL{row}" for row in range(ROWS)) + " "
        + " ".join(f"C{row}" for row in range(ROWS)) + " VSS bitline16",
        benches.read_control(BENCH),
        ".end",
    ])
    output = spice.run(deck, tmp_path, "read")
    names = ("window_mv", "t_valid_ns", "energy_pj", "errors", "idle_ua", "wake_ns")
    return {name: spice.single(output, name) for name in names}, wake


def test_read_bench_figures_on_a_right_pattern(tmp_path):
    figures, wake = _run_read(tmp_path, [True] * BENCH["wake_reads"])
    assert figures["window_mv"] == pytest.approx(300.0, abs=0.5)
    assert figures["t_valid_ns"] == pytest.approx(10.0, abs=0.02)
    assert figures["errors"] == 0
    # 1.8 V across 100 kOhm and the 320 kOhm ladder stand-in
    assert figures["idle_ua"] == pytest.approx(1.8 / 100e3 * 1e6 + 1.8 / 320e3 * 1e6, rel=0.01)
    assert figures["energy_pj"] == pytest.approx((1.8 ** 2 / 100e3 + 1.8 ** 2 / 320e3) * 30e-9 * 1e12, rel=0.02)
    # every wake-up read right: from VDD at 90% of the 100 ns ramp to the first read
    assert figures["wake_ns"] == pytest.approx(wake[0]["start"] - 90.0, abs=0.5)


@pytest.mark.parametrize("wrong", [[0, 1, 2, 3], [3], [0, 5]])
def test_wake_up_starts_after_the_last_wrong_read(tmp_path, wrong):
    right = [index not in wrong for index in range(BENCH["wake_reads"])]
    figures, wake = _run_read(tmp_path, right)
    last = max(wrong)
    assert figures["wake_ns"] == pytest.approx(wake[last + 1]["start"] - 90.0, abs=0.5)


def test_a_wrong_last_wake_up_read_gives_the_whole_ramp(tmp_path):
    right = [True] * (BENCH["wake_reads"] - 1) + [False]
    figures, wake = _run_read(tmp_path, right)
    assert figures["wake_ns"] == pytest.approx(wake[-1]["start"] + BENCH["cycle_ns"] - 90.0, abs=0.5)
