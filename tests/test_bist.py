"""The self-test bench's sweep, offset search and error figure, on an ideal stand-in of sense_top and on
literal inputs."""

import math

import pytest

from ambra import benches, spice
from ambra.views import TEMPLATES

ROWS = 16
VDD = 1.8
STEP = VDD / 32
DESIGN = {"vdd": VDD, "cells": {"rows": ROWS, "r_access": 1000.0, "r_on": 7000.0, "r_off": 25000.0},
          "ladder": {"segments": 32}}
REACH = math.exp(0.9)
# six halvings of a V_IN bracket of up to one and a half steps leave the offset within 0.66 mV
RESOLUTION = 1.5 * STEP / 2 ** 6 / 2
# the stand-in's V_IN is V(BL), which reads the cell through 10 kOhm from VDD with 1 kOhm of select and
# 1 kOhm of access in series
SERIES = 2000.0
TOP = 10000.0
CODE_PORTS = " ".join(f"CODE{bit}" for bit in range(5))


def v_in(resistance):
    return VDD * (resistance + SERIES) / (resistance + SERIES + TOP)


def _bench(cells=None, split=0.45):
    levels = {"low": v_in(7000.0 / REACH), "on": v_in(7000.0), "off": v_in(25000.0)}
    cells = cells or benches.bist_cells(DESIGN, levels, REACH)
    return benches.bist_source(DESIGN, cells, split)


def _stand_in(vos_low=0.0, vos_high=0.0, split=0.45, taps=None):
    """A sense_top whose V_REF is the tap of CODE (ideal unless `taps` gives the 32 voltages), whose V_IN
    is V(BL), and whose OUT is high where V_IN lies above V_REF less the range's offset. TRACK falls and
    then DONE rises a few ns after EN."""
    taps = taps or [code * STEP for code in range(32)]
    code = " + ".join(f"v(CODE{bit}) / {VDD} * {2 ** bit}" for bit in range(5))
    table = ", ".join(f"{index}, {value:.6f}" for index, value in enumerate(taps))
    return "\n".join([
        f".subckt sense_top VDD VSS EN {CODE_PORTS} BL OUT DONE",
        f"BTAP VREF VSS V = pwl({code}, {table})",
        f"RTOP VDD BL {TOP:g}",
        f"BOUT OUT VSS V = (v(BL) > v(VREF) - (v(VREF) < {split * VDD:.6f} ? {vos_low:.6f} : {vos_high:.6f})) ? {VDD} : 0",
        "RD EN END 1k",
        "CD END VSS 4p",
        f"BDONE DONE VSS V = v(END) > 1.2 ? {VDD} : 0",
        "XSA END BL sense_amp",
        ".ends",
        ".subckt sense_amp END BL",
        f"BTRACK track 0 V = v(END) > 0.9 ? 0 : {VDD}",
        "BVIN vin 0 V = v(BL)",
        ".ends",
        ".subckt bitline16 BL_COL " + " ".join(f"WL{row}" for row in range(ROWS)) + " "
        + " ".join(f"C{row}" for row in range(ROWS)) + " VSS",
        "RSEL BL_COL C0 1k",
        ".ends",
    ])


def _run(tmp_path, bench, **stand_in):
    deck = "\n".join(["* bist bench on an ideal stand-in", f".param vdd={VDD}", _stand_in(**stand_in),
                      f"XDUT VDD VSS EN {CODE_PORTS} BL OUT DONE sense_top",
                      "XBL BL_COL " + " ".join(f"WL{row}" for row in range(ROWS)) + " "
                      + " ".join(f"C{row}" for row in range(ROWS)) + " VSS bitline16",
                      benches.bist_control(bench), ".end"])
    return spice.run(deck, tmp_path, "bist")


def _figures(output):
    names = ("error_steps5", "range_steps", "vos_low_mv", "vos_high_mv", "code_low", "code_on", "code_off")
    return {name: spice.single(output, name) for name in names}


def test_cells_and_guesses_from_the_tt_levels():
    cells = benches.bist_cells(DESIGN, {"low": 0.636, "on": 1.081, "off": 1.514}, REACH)
    assert [cell["name"] for cell in cells] == ["low", "on", "off"]
    assert cells[0]["r"] == pytest.approx(2846.0, abs=1.0)
    # the first code whose tap lies above V_IN: 0.636 / 56.25 mV = 11.3, 19.2 and 26.9
    assert [cell["guess"] for cell in cells] == [12, 20, 27]
    # a level on a tap reads low one code above it, and the guess stays within the ladder
    edge = benches.bist_cells(DESIGN, {"low": 11 * STEP, "on": 1.0, "off": 1.79}, REACH)
    assert edge[0]["guess"] == 12 and edge[2]["guess"] == 31


def test_an_ideal_ladder_without_offset_gives_half_a_step(tmp_path):
    # the hand calculation: T(k) = k steps, and a cell reported at (c - 1/2) steps lies within half a
    # step, up to the offset search's resolution
    figures = _figures(_run(tmp_path, _bench()))
    assert figures["range_steps"] == pytest.approx(0.5, abs=RESOLUTION / STEP)
    assert figures["error_steps5"] == pytest.approx(0.5, abs=RESOLUTION / STEP)
    assert max(abs(figures["vos_low_mv"]), abs(figures["vos_high_mv"])) < RESOLUTION * 1e3
    # V_IN of 0.720, 1.137 and 1.551 V first read low at codes 13, 21 and 28
    assert [figures[f"code_{name}"] for name in ("low", "on", "off")] == [
        math.floor(v_in(resistance) / STEP) + 1 for resistance in (7000.0 / REACH, 7000.0, 25000.0)]


@pytest.mark.parametrize("vos_low, vos_high", [(-5e-3, 3e-3), (3e-3, -5e-3)])
def test_each_range_offset_is_found_with_its_sign(tmp_path, vos_low, vos_high):
    figures = _figures(_run(tmp_path, _bench(), vos_low=vos_low, vos_high=vos_high))
    assert figures["vos_low_mv"] == pytest.approx(vos_low * 1e3, abs=RESOLUTION * 1e3)
    assert figures["vos_high_mv"] == pytest.approx(vos_high * 1e3, abs=RESOLUTION * 1e3)
    # the larger offset sets the error, whichever range holds it
    assert figures["range_steps"] == pytest.approx(0.5 + 5e-3 / STEP, abs=RESOLUTION / STEP)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, expected", [(2e-3, True), (-2e-3, False)])
def test_an_offset_of_half_a_step_is_the_limit_on_either_side(tmp_path, sign, past, expected):
    # 2 mV past half a step, three times the search's resolution
    vos = sign * (STEP / 2 + past)
    figures = _figures(_run(tmp_path, _bench(), vos_low=vos, vos_high=vos))
    assert (figures["error_steps5"] > 1.0) == expected
    assert figures["error_steps5"] == pytest.approx(1.0 + past / STEP, abs=RESOLUTION / STEP)


@pytest.mark.parametrize("errors", [(0.010, -0.020), (-0.020, 0.010)])
def test_the_worst_tap_sets_the_range_error_in_either_order(tmp_path, errors):
    taps = [code * STEP for code in range(32)]
    taps[5] += errors[0]
    taps[24] += errors[1]
    figures = _figures(_run(tmp_path, _bench(), taps=taps))
    assert figures["range_steps"] == pytest.approx(0.5 + 0.020 / STEP, abs=RESOLUTION / STEP)


def test_an_open_cell_reports_the_code_above_the_ladder(tmp_path):
    levels = {"low": v_in(7000.0 / REACH), "on": v_in(7000.0), "off": VDD}
    cells = benches.bist_cells(DESIGN, levels, REACH)
    cells[2]["r"] = 1e12
    figures = _figures(_run(tmp_path, _bench(cells)))
    assert figures["code_off"] == 32
    # an open cell's V_IN is VDD, reported at 31.5 steps
    assert figures["error_steps5"] == pytest.approx(0.5, abs=RESOLUTION / STEP)


def test_a_bench_without_track_fails(tmp_path):
    deck = _stand_in().replace("BTRACK track 0", "BTRACK other 0")
    with pytest.raises(spice.SpiceError):
        spice.run("\n".join(["* bist without track", f".param vdd={VDD}", deck,
                             f"XDUT VDD VSS EN {CODE_PORTS} BL OUT DONE sense_top",
                             "XBL BL_COL " + " ".join(f"WL{row}" for row in range(ROWS)) + " "
                             + " ".join(f"C{row}" for row in range(ROWS)) + " VSS bitline16",
                             benches.bist_control(_bench()), ".end"]), tmp_path, "bist")


# THE ERROR AND THE REPORTED CODE ON LITERAL INPUTS

def _literal(tmp_path, taps, vos_low=0.0, vos_high=0.0, cells=((0.62, 12), (1.10, 20)), void=0):
    parts = TEMPLATES.get_template("bist_parts.j2").module
    bench = _bench()
    control = "\n".join([
        ".control",
        "op",
        "compose vref values " + " ".join(f"{tap:.6f}" for tap in taps),
        f"let supply = {VDD}", f"let step = {STEP}", f"let void = {void}", "let split = 0.45",
        f"let vos_low = {vos_low}", f"let vos_high = {vos_high}",
        "compose cell_vin values " + " ".join(f"{cell[0]}" for cell in cells),
        "compose cell_code values " + " ".join(f"{cell[1]}" for cell in cells),
        str(parts.error(bench, "error_steps5")),
        ".endc",
    ])
    return spice.run("\n".join(["* bist error on literal inputs", "R1 A 0 1k", control, ".end"]), tmp_path, "error")


def test_literal_ideal_taps_give_half_a_step(tmp_path):
    output = _literal(tmp_path, [code * STEP for code in range(32)])
    assert spice.single(output, "error_steps5") == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("cells", [((0.62, 12), (1.0, 20)), ((1.0, 20), (0.62, 12))])
def test_the_worst_cell_sets_the_error_in_either_order(tmp_path, cells):
    # 1.0 V reported at 19.5 steps (1.097 V) is 1.72 steps off
    output = _literal(tmp_path, [code * STEP for code in range(32)], cells=cells)
    assert spice.single(output, "error_steps5") == pytest.approx((19.5 * STEP - 1.0) / STEP, abs=1e-4)


IDEAL = [code * STEP for code in range(32)]


@pytest.mark.parametrize("taps, cells, void, reason", [
    (IDEAL[:31], ((0.62, 12), (1.10, 20)), 0, "not 32 taps"),
    (IDEAL[:31] + [1.9], ((0.62, 12), (1.10, 20)), 0, "tap above the supply"),
    ([-0.05] + IDEAL[1:], ((0.62, 12), (1.10, 20)), 0, "tap below ground"),
    (IDEAL, ((0.62, 12), (1.10, 20)), 1, "void reads or searches"),
])
def test_missing_or_garbled_inputs_give_no_figure(tmp_path, taps, cells, void, reason):
    output = _literal(tmp_path, taps, cells=cells, void=void)
    assert spice.figures(output, "error_steps5") == []
    assert reason in output and "bist gives no error_steps5" in output


def test_cells_that_do_not_pair_up_give_no_figure(tmp_path):
    parts = TEMPLATES.get_template("bist_parts.j2").module
    control = "\n".join([".control", "op", "compose vref values " + " ".join(f"{tap:.6f}" for tap in IDEAL),
                         f"let supply = {VDD}", f"let step = {STEP}", "let void = 0", "let split = 0.45",
                         "let vos_low = 0", "let vos_high = 0", "compose cell_vin values 0.62 1.10",
                         "compose cell_code values 12", str(parts.error(_bench(), "error_steps5")), ".endc"])
    output = spice.run("\n".join(["* bist cells", "R1 A 0 1k", control, ".end"]), tmp_path, "cells")
    assert spice.figures(output, "error_steps5") == [] and "bist cells garbled" in output


def test_a_missing_offset_stops_the_run(tmp_path):
    parts = TEMPLATES.get_template("bist_parts.j2").module
    control = "\n".join([".control", "op", "compose vref values " + " ".join(f"{tap:.6f}" for tap in IDEAL),
                         f"let supply = {VDD}", f"let step = {STEP}", "let void = 0", "let split = 0.45",
                         "let vos_low = 0", "compose cell_vin values 0.62 1.10", "compose cell_code values 12 20",
                         str(parts.error(_bench(), "error_steps5")), ".endc"])
    with pytest.raises(spice.SpiceError):
        spice.run("\n".join(["* bist without vos_high", "R1 A 0 1k", control, ".end"]), tmp_path, "missing")


@pytest.mark.parametrize("first, low, reported", [
    (9, [0, 0, 1, 1, 1], 11),   # the first low read going up
    (9, [1, 1, 1, 1, 1], 9),    # low from the window's first code
    (9, [0, 0, 1, 0, 1], 11),   # a later high read does not move the first flip
    (17, [0, 0, 0, 0, 0], 22),  # never low: the code above the window
    (27, [0, 0, 0, 0, 0], 32),  # never low up to the top tap: above the ladder, as an open cell
])
def test_the_reported_code_is_the_first_low_read(tmp_path, first, low, reported):
    parts = TEMPLATES.get_template("bist_parts.j2").module
    control = "\n".join([".control", "op", f"let win_first = {first}", f"let win_last = {first + len(low) - 1}",
                         "compose win_low values " + " ".join(str(value) for value in low),
                         str(parts.reported_code(_bench())), "print reported", ".endc"])
    output = spice.run("\n".join(["* reported code", "R1 A 0 1k", control, ".end"]), tmp_path, "code")
    assert spice.single(output, "reported") == reported
