import math

import pytest

from ambra import benches, spice

ROWS = 16
BENCH = dict(benches.READ, rows=ROWS, r_access=1000.0, r_off=25000.0, r_parallel=9722.2, r_below_ref=250000.0,
             r_above_ref=70000.0, r_tap_switch=4000.0, c_vref=2e-13, probe="xdut")
# the benches on sense_top, whose stand-in holds the sense_amp stand-in and a 320 kOhm ladder
TOP = dict(BENCH, trim=25, code_bits=5, segments=32, t_ce_ns=300.0, probe="xdut.xsa")
CODE_PORTS = " ".join(f"CODE{bit}" for bit in range(5))
TRACK_FALL_NS = 9.0


def _pwl(points):
    return "PWL(" + " ".join(f"{time:.6g}n {value:.6g}" for time, value in points) + ")"


def _stand_in(starts, levels, delays, outputs, track=True):
    """A sense_amp of ideal sources: V_IN holds one level a read from each start, TRACK falls 9 ns
    into each read, and OUT moves to each read's level after its delay."""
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
        _column("RCOLUMN BL_COL VSS 1meg"),
    ])


def _column(body):
    """A bitline16 of the given elements."""
    return "\n".join([".subckt bitline16 BL_COL " + " ".join(f"WL{row}" for row in range(ROWS)) + " "
                      + " ".join(f"C{row}" for row in range(ROWS)) + " VSS", body, ".ends"])


def _top(stand_in):
    """A sense_top around the sense_amp stand-in: the ladder as 320 kOhm across the supply."""
    return "\n".join([stand_in, f".subckt sense_top VDD VSS EN {CODE_PORTS} BL OUT DONE",
                      "XSA VDD VSS EN BL VREF VCLAMP OUT DONE sense_amp", "RLAD VDD VSS 320k",
                      "RREF VREF VSS 1meg", "VCL VCLAMP VSS 1.0", ".ends"])


def _simulate(tmp_path, name, stand_in, control, top=False):
    dut = (f"XDUT VDD VSS EN {CODE_PORTS} BL OUT DONE sense_top" if top
           else "XDUT VDD VSS EN BL VREF VCLAMP OUT DONE sense_amp")
    deck = "\n".join([
        f"* {name} bench on an ideal stand-in",
        ".param vdd=1.8",
        _top(stand_in) if top else stand_in,
        dut,
        "XBL BL_COL " + " ".join(f"WL{row}" for row in range(ROWS)) + " "
        + " ".join(f"C{row}" for row in range(ROWS)) + " VSS bitline16",
        control,
        ".end",
    ])
    return spice.run(deck, tmp_path, name)


def _run(tmp_path, levels, delays, outputs, track=True):
    starts = [BENCH["start_ns"] + index * BENCH["cycle_ns"] for index in range(len(levels))]
    output = _simulate(tmp_path, "read_mc", _stand_in(starts, levels, delays, outputs, track),
                       benches.read_mc_control(BENCH, 1, 0))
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


# FULL READ BENCH AND WAKE-UP BENCH

def _run_bench(tmp_path, name, control, reads, outputs, top=False):
    """`control` on a stand-in that reads 1.5 V (R_OFF) or 1.2 V (R_ON) with 10 ns to OUT in each of
    `reads`, and drives OUT to `outputs`."""
    stand_in = _stand_in([read["start"] for read in reads], [1.5 if read["expected"] else 1.2 for read in reads],
                         [10.0] * len(reads), outputs)
    return _simulate(tmp_path, name, stand_in, control, top)


def test_read_bench_figures_on_a_right_pattern(tmp_path):
    pattern, _ = benches.pattern_reads(BENCH)
    output = _run_bench(tmp_path, "read", benches.read_control(BENCH), pattern,
                        [1.8 if read["expected"] else 0.0 for read in pattern])
    figures = {name: spice.single(output, name) for name in ("window_mv", "t_valid_ns", "energy_pj", "errors")}
    assert figures["window_mv"] == pytest.approx(300.0, abs=0.5)
    assert figures["t_valid_ns"] == pytest.approx(10.0, abs=0.02)
    assert figures["errors"] == 0
    # 1.8 V across 100 kOhm and the 320 kOhm ladder stand-in
    assert figures["energy_pj"] == pytest.approx((1.8 ** 2 / 100e3 + 1.8 ** 2 / 320e3) * 30e-9 * 1e12, rel=0.02)


def test_read_bench_counts_a_wrong_pattern_read(tmp_path):
    pattern, _ = benches.pattern_reads(BENCH)
    outputs = [1.8 if read["expected"] else 0.0 for read in pattern]
    outputs[5] = 1.8 - outputs[5]
    output = _run_bench(tmp_path, "read", benches.read_control(BENCH), pattern, outputs)
    assert spice.single(output, "errors") >= 1


def _run_wake(tmp_path, wake_right):
    """The wake-up bench on a stand-in whose reads are right where `wake_right` says."""
    wake = benches.wake_reads(TOP)
    outputs = [1.8 if read["expected"] == right else 0.0 for read, right in zip(wake, wake_right)]
    output = _run_bench(tmp_path, "wake", benches.wake_control(TOP), wake, outputs, top=True)
    return {name: spice.single(output, name) for name in ("wake_ns", "idle_ua")}, wake


def test_wake_up_from_the_first_read_when_every_read_is_right(tmp_path):
    figures, wake = _run_wake(tmp_path, [True] * BENCH["wake_reads"])
    # from VDD at 90% of the 100 ns ramp to the first read
    assert figures["wake_ns"] == pytest.approx(wake[0]["start"] - 90.0, abs=0.5)
    # 1.8 V across 100 kOhm and the 320 kOhm ladder stand-in
    assert figures["idle_ua"] == pytest.approx(1.8 / 100e3 * 1e6 + 1.8 / 320e3 * 1e6, rel=0.01)


@pytest.mark.parametrize("wrong", [[0, 1, 2, 3], [3], [0, 5]])
def test_wake_up_starts_after_the_last_wrong_read(tmp_path, wrong):
    right = [index not in wrong for index in range(BENCH["wake_reads"])]
    figures, wake = _run_wake(tmp_path, right)
    last = max(wrong)
    assert figures["wake_ns"] == pytest.approx(wake[last + 1]["start"] - 90.0, abs=0.5)


def test_a_wrong_last_wake_up_read_gives_the_whole_ramp(tmp_path):
    right = [True] * (BENCH["wake_reads"] - 1) + [False]
    figures, wake = _run_wake(tmp_path, right)
    assert figures["wake_ns"] == pytest.approx(wake[-1]["start"] + BENCH["cycle_ns"] - 90.0, abs=0.5)


def test_the_read_bench_holds_no_ramp_and_the_wake_bench_no_pattern():
    read = benches.read_control(BENCH)
    wake = benches.wake_control(TOP)
    assert "print wake_ns" not in read and "print energy_pj" not in wake
    runs = [[line for line in deck.splitlines() if line.startswith("tran ")] for deck in (read, wake)]
    assert [len(lines) for lines in runs] == [1, 1]
    assert all(lines[0].startswith(f"tran {BENCH['step_ps']}p ") for lines in runs)


# CODE JUMP BENCH

def _jump_stand_in(margin=0.4, tau_ns=30.0):
    """A sense_top whose V_REF follows CODE * VDD / 32 through one pole of `tau_ns`, whose BL reads
    the cell through 10 kOhm from VDD, and whose OUT is high while V(BL) + `margin` lies above V_REF.
    TRACK falls as EN rises."""
    code = " + ".join(f"v(CODE{bit}) * {2 ** bit}" for bit in range(5))
    return "\n".join([
        f".subckt sense_top VDD VSS EN {CODE_PORTS} BL OUT DONE",
        f"BTAP TAP VSS V = ({code}) / 32",
        f"RTAP TAP VREF {tau_ns * 1e-9 / 100e-15:.6g}",
        "CTAP VREF VSS 100f",
        "RTOP VDD BL 10k",
        f"BOUT OUT VSS V = (v(BL) + {margin} > v(VREF)) ? 1.8 : 0",
        "XSA EN sense_amp",
        "VCL VCLAMP VSS 1.0",
        ".ends",
        ".subckt sense_amp EN",
        "BTRACK track 0 V = v(EN) > 0.9 ? 0 : 1.8",
        ".ends",
        _column("RSEL BL_COL C0 1k"),
    ])


def _code_jump(tmp_path, bench, **stand_in):
    deck = "\n".join(["* code_jump bench on an ideal stand-in", ".param vdd=1.8", _jump_stand_in(**stand_in),
                      f"XDUT VDD VSS EN {CODE_PORTS} BL OUT DONE sense_top",
                      "XBL BL_COL " + " ".join(f"WL{row}" for row in range(ROWS)) + " "
                      + " ".join(f"C{row}" for row in range(ROWS)) + " VSS bitline16",
                      benches.code_jump_control(bench), ".end"])
    output = spice.run(deck, tmp_path, "code_jump")
    names = ("errors", "vref_error_mv", "settle_ns", "v_bl_on_mv", "v_bl_off_mv", "kick_on_mv")
    return {name: spice.single(output, name) for name in names}


def test_code_jump_cases():
    assert benches.code_jump_cases(TOP) == [(0, True), (0, False), (31, True), (31, False)]


def test_code_jump_reads_right_and_times_the_slowest_jump(tmp_path):
    figures = _code_jump(tmp_path, TOP)
    assert figures["errors"] == 0
    # from code 0 V_REF climbs 25/32 of 1.8 V, from 31 it falls 6/32: 30 ns ln(dV / 2 mV)
    assert figures["settle_ns"] == pytest.approx(30.0 * math.log(1.8 * 25 / 32 / 2e-3) , abs=0.5)
    assert figures["vref_error_mv"] == pytest.approx(1.8 * 25 / 32 * math.exp(-300.0 / 30.0) * 1e3, abs=0.02)
    # BL through 10 kOhm from VDD into the cell, 1 kOhm of select and 1 kOhm of access
    assert figures["v_bl_on_mv"] == pytest.approx(1.8 * 9000 / 19000 * 1e3, rel=0.01)
    assert figures["v_bl_off_mv"] == pytest.approx(1.8 * 27000 / 37000 * 1e3, rel=0.01)
    assert figures["kick_on_mv"] == pytest.approx(0.0, abs=0.01)


def test_code_jump_counts_a_read_before_v_ref_has_settled(tmp_path):
    # 2 ns after the jump from code 0 V_REF still lies below the R_ON read's BL + margin
    early = _code_jump(tmp_path, dict(TOP, t_ce_ns=2.0))
    assert early["errors"] == 1
    assert early["vref_error_mv"] > 500.0
    # the settling then is cut at EN, 2 ns after the jump
    assert early["settle_ns"] == pytest.approx(2.0, abs=0.2)


def test_code_jump_counts_every_wrong_read(tmp_path):
    # a stand-in that reads every cell as R_OFF gets both R_ON reads wrong
    figures = _code_jump(tmp_path, TOP, margin=1.0)
    assert figures["errors"] == 2


def test_wake_reads_cover_half_the_sizing_estimate():
    design = {"cells": {"rows": 16, "r_access": 1000.0, "r_on": 7000.0, "r_off": 25000.0}, "ladder": {"segments": 32}}
    spacing = benches.READ["wake_spacing_ns"]
    assert benches.top_source(design, 25, 100.0, 1000.0)["wake_reads"] == 8
    assert benches.top_source(design, 25, 100.0, 2 * 8 * spacing)["wake_reads"] == 8
    assert benches.top_source(design, 25, 100.0, 2 * 8 * spacing + 1.0)["wake_reads"] == 9
