"""sa_latch benches, rendered from the templates in ambra/templates."""

import math

from .views import TEMPLATES

# timing of one strobe: the switches open, then SAE rises a gate delay later. Near its threshold the
# extracted latch at the PMOS-only bench's common mode (ss_cold) needs more than 5.8 ns to decide, so
# the decision is read 7.8 ns after SAE.
STROBE = {"t_open": 2.0, "t_open_end": 2.05, "t_strobe": 2.2, "t_strobe_end": 2.25,
          "t_sample": 10.0, "t_stop": 10.5}
SPAN_V = 0.1
CODE_BITS = 5
NARROW_SPAN_V = 0.0125  # the offset bench's first bracket, widened to SPAN_V only when it misses
RESOLUTION_V = 1e-4


def bisection_steps(span=SPAN_V, resolution=RESOLUTION_V):
    """Two bracket checks plus enough halvings of 2 * span to reach the resolution."""
    halvings = 0
    width = 2 * span
    while width / 2 ** halvings > resolution:
        halvings += 1
    return halvings + 2


def _search():
    return {"span": SPAN_V, "span_mv": f"{SPAN_V * 1e3:g}", "steps": bisection_steps()}


def narrow_search():
    """A bracket of NARROW_SPAN_V first, and the whole search again at SPAN_V where it misses."""
    return dict(_search(), span=NARROW_SPAN_V, steps=bisection_steps(NARROW_SPAN_V), wide=SPAN_V,
                wide_steps=bisection_steps())


def render(name, search=None, **values):
    return TEMPLATES.get_template(name).render(timing=STROBE, search=search or _search(), **values)


def offset_control(source):
    """Sources and control script of the xschem offset bench around one sa_latch."""
    # xschem cuts a code block at its first double quote, so this script uses none
    return render("offset.spice.j2", search=narrow_search(), source=source, outputs=lambda i: ("OUTP", "OUTN"))


def gain_deck(header, subcircuits, source, v_cm):
    """One latch copy per subcircuit, all bisected together, the subcircuit `latchN` in copy N."""
    return render("offset_gain.spice.j2", header=header, subcircuits=subcircuits, count=len(subcircuits),
                  source=source, v_cm=v_cm, outputs=lambda i: (f"OUTP{i}", f"OUTN{i}"))


def monte_carlo_deck(header, subcircuit, source, count, seed, v_cm, nets):
    """Copies of one latch with mismatch, bisected together from the narrow bracket, as the offset
    bench is."""
    return render("offset_mc.spice.j2", search=narrow_search(), header=header, subcircuit=subcircuit,
                  source=source, count=count, seed=seed, v_cm=v_cm, nets=nets,
                  outputs=lambda i: (f"OUTP{i}", f"OUTN{i}"))


def strobe_counts(search):
    """Strobes that a search takes: its own steps, or its two bracket checks and the wide search."""
    counts = (search["steps"],)
    if search.get("wide"):
        counts += (2 + search["wide_steps"],)
    return counts


def pair_deck(header, lines, count, seed, supply=None):
    return render("pair_mc.spice.j2", header=header, lines=lines, count=count, seed=seed, supply=supply)


def decision_deck(header, subcircuit, source, points):
    """One strobe of a latch copy at each point, a dict of v_cm and v_diff in volts."""
    return render("decision.spice.j2", header=header, subcircuit=subcircuit, source=source, points=points)


def cell_read_deck(header, clamp, v_clamp, r_load, resistances):
    """Operating point of the load, the clamp and one cell resistance after another (the cell's
    resistance includes the access and switch resistances)."""
    return render("cell_read.spice.j2", header=header, clamp=clamp, v_clamp=v_clamp, r_load=r_load,
                  resistances=resistances)


# READ BENCHES

READ = {"start_ns": 2.0, "cycle_ns": 30.0, "high_ns": 20.0, "edge_ns": 0.1, "sample_ns": 20.0,
        "ramp_ns": 100.0, "wake_reads": 8, "wake_spacing_ns": 150.0, "idle_ns": 5.0,
        "step_ps": 100}


def code_bits(code, bits=CODE_BITS):
    """CODE as its bits, bit 0 first."""
    return [(code >> bit) & 1 for bit in range(bits)]


def _cells(design):
    """Rows, access resistor and cells of every read bench: a cell is R_OFF, or R_OFF in parallel
    with the resistance that makes it R_ON."""
    cells = design["cells"]
    r_on, r_off = cells["r_on"], cells["r_off"]
    return dict(READ, rows=cells["rows"], r_access=cells["r_access"], r_off=r_off,
                r_parallel=r_on * r_off / (r_off - r_on))


def read_source(design, trim_tap, r_source):
    """Ladder stand-in, access resistor and cells of the read benches on sense_amp: the ladder as two
    resistors split at the trim tap, with the rest of the tap's measured source resistance (the tap
    switch) in series. The VCLAMP bias is the clamp_bias cell itself, which the bench schematic
    places."""
    ladder = design["ladder"]
    segments, total = ladder["segments"], ladder["r_total"]
    unit = total / segments
    share = trim_tap / segments
    r_thevenin = total * share * (1 - share)
    return dict(_cells(design), r_below_ref=trim_tap * unit, r_above_ref=(segments - trim_tap) * unit,
                r_tap_switch=max(r_source - r_thevenin, 1.0), c_vref=ladder["c_vref"], probe="xdut")


def top_source(design, trim_tap, t_ce_ns, wake_ns):
    """Cells, access resistor and CODE of the benches on sense_top. The wake-up estimate is the time for
    VCLAMP to come within the kick allowance, and reads turn right well before that; once they are
    right, VCLAMP only comes closer. The wake-up bench therefore reads over half the estimate, and
    at least its eight reads."""
    reads = max(READ["wake_reads"], math.ceil(0.5 * wake_ns / READ["wake_spacing_ns"]))
    return dict(_cells(design), trim=trim_tap, code_bits=CODE_BITS, segments=design["ladder"]["segments"],
                t_ce_ns=round(t_ce_ns, 1), probe="xdut.xsa", wake_reads=reads)


def _schedule(reads, rows, bench, stop=None):
    word_lines = [[read["start"] for read in reads if read["row"] == row] for row in range(rows)]
    stop = stop or reads[-1]["start"] + bench["cycle_ns"]
    for index, read in enumerate(reads):
        read["next_start"] = reads[index + 1]["start"] if index + 1 < len(reads) else stop
    return {"reads": reads, "enable": [read["start"] for read in reads], "word_lines": word_lines, "stop": stop}


def _timed(order, bench):
    """Reads one cycle apart from (row, expected OUT, counted) in `order`."""
    first, cycle = bench["start_ns"], bench["cycle_ns"]
    return [{"row": row, "expected": expected, "counted": counted, "start": first + index * cycle}
            for index, (row, expected, counted) in enumerate(order)]


def _pattern_lines(rows):
    return ["PEVEN" if row % 2 == 0 else "PODD" for row in range(rows)]


def pattern_reads(bench):
    """A preset read of row 1, the checkerboard (R_OFF on even rows) from row 0 up, then its inverse
    from the last row down: every read changes OUT."""
    rows = bench["rows"]
    order = [(1, False, False)]
    order += [(row, row % 2 == 0, True) for row in range(rows)]
    order += [(row, row % 2 == 1, True) for row in reversed(range(rows))]
    return _timed(order, bench), bench["start_ns"] + (rows + 1) * bench["cycle_ns"] - 5.0


def wake_reads(bench):
    reads = []
    for index in range(bench["wake_reads"]):
        row = index % 2
        reads.append({"row": row, "expected": row == 0, "counted": False,
                      "start": bench["ramp_ns"] + 50.0 + index * bench["wake_spacing_ns"]})
    return reads


def read_control(bench):
    reads, flip = pattern_reads(bench)
    bench = dict(bench, flip_ns=flip)
    return render("read.spice.j2", bench=bench, lines=_pattern_lines(bench["rows"]),
                  pattern=_schedule(reads, bench["rows"], bench))


def wake_control(bench):
    return render("wake.spice.j2", bench=bench, lines=_pattern_lines(bench["rows"]),
                  wake=_schedule(wake_reads(bench), bench["rows"], bench))


def read_mc_control(bench, on_row, off_row):
    """Preset read of the R_OFF row, then the R_ON row and the R_OFF row, with the checkerboard held."""
    reads = _timed([(off_row, True, False), (on_row, False, True), (off_row, True, True)], bench)
    return render("read_mc.spice.j2", bench=bench, lines=_pattern_lines(bench["rows"]),
                  pattern=_schedule(reads, bench["rows"], bench))


def code_jump_cases(bench):
    """(start code, cell is R_ON) of each read: R_ON and R_OFF after a jump from code 0 and from the
    top code to the trim code."""
    top = bench["segments"] - 1
    return [(start, on) for start in (0, top) for on in (True, False)]


def code_jump_control(bench):
    """Each read starts from the operating point at its start code; CODE jumps to the trim code
    1 ns in, and EN rises t_CE later. The first read of each cell also gives the bitline voltage and
    VCLAMP's kick with the bias settled."""
    jump = 1.0
    enable = jump + bench["t_ce_ns"]
    cases, seen = [], set()
    for start, on in code_jump_cases(bench):
        cell = "on" if on else "off"
        cases.append({"start": code_bits(start, bench["code_bits"]), "on": on, "expected": not on,
                      "cell": cell, "first": cell not in seen})
        seen.add(cell)
    trim = code_bits(bench["trim"], bench["code_bits"])
    return render("code_jump.spice.j2", bench=bench, cases=cases, trim=trim, jump=jump, enable=enable,
                  stop=enable + bench["high_ns"] + 2.0, lines=["CELLON"] * bench["rows"])


# SELF-TEST BENCH

# EN rises 0.5 ns after the operating point at each code, and a read ends when DONE rises; it is void
# where DONE has not risen by stop_ns. Six halvings take a range's V_IN bracket of up to one and a half
# steps to about 1.3 mV.
BIST = {"t_en_ns": 0.5, "edge_ns": 0.1, "stop_ns": 30.0, "step_ps": 100, "halvings": 6, "vin_lead_ns": 0.5}


def bist_cells(design, levels, reach):
    """(name, resistance) of the cells that the self-test reads end to end: the lowest self-test cell,
    R_ON and R_OFF, each with the code that its tt V_IN would first read low at (`levels`, volts)."""
    cells = design["cells"]
    step = design["vdd"] / design["ladder"]["segments"]
    top = design["ladder"]["segments"] - 1
    resistances = {"low": cells["r_on"] / reach, "on": cells["r_on"], "off": cells["r_off"]}
    return [{"name": name, "r": resistances[name], "guess": min(top, math.floor(levels[name] / step) + 1)}
            for name in ("low", "on", "off")]


def bist_source(design, cells, split_fraction, bits=CODE_BITS):
    """The self-test bench on sense_top: its cells, the code count and the fraction of VDD below which
    a tap belongs to the PMOS-only range."""
    return dict(BIST, rows=design["cells"]["rows"], r_access=design["cells"]["r_access"],
                r_off=design["cells"]["r_off"], cells=cells, bits=bits, codes=2 ** bits,
                split_fraction=split_fraction, probe="xdut.xsa", vref="xdut.vref")


def bist_control(bench):
    return render("bist.spice.j2", bench=bench)
