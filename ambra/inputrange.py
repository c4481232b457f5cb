"""Input common-mode range of the complementary latch against the V_IN range of self-test cells."""

import math

from . import readpath
from .design import require

# a pair decides where it is at least in moderate inversion: gm/ID at most half its weak-inversion peak
DECIDE_FRACTION = 0.5
TAIL_DROP_V = 0.05        # across a tail switch while the pairs integrate near the crossover
SPREAD_SIGMAS = 3.0
WIDE_SIGMA_LN_R = 0.30


def cell_range(read_path, design, r_load, tables, kit):
    """V_IN of the lowest and the highest self-test cell at every corner, from the read-path solver, with
    `r_load` holding the load at each corner."""
    cells = design["cells"]
    reach = math.exp(SPREAD_SIGMAS * WIDE_SIGMA_LN_R)
    clamp = read_path["clamp"]
    ranges = {}
    for corner, values in read_path["corners"].items():
        v_clamp = values["v_clamp"]

        def v_in(resistance):
            current = readpath.cell_current(tables[kit.nmos][corner], clamp["w"], clamp["l"], v_clamp,
                                            resistance + values["r_fixed"])
            return values["vdd"] - current * r_load[corner]
        ranges[corner] = (v_in(cells["r_on"] / reach), v_in(cells["r_off"] * reach))
    return ranges


def pair_ranges(tables, kit, spec, supplies):
    """Common modes over which each pair decides at every corner: the NMOS pair from `nmos_from` up to
    VDD and the PMOS pair from VSS up to `pmos_to`."""
    ranges = {}
    for corner, vdd in supplies.items():
        nmos = tables[kit.nmos][corner].at_peak_fraction(spec["pair_length"], TAIL_DROP_V, DECIDE_FRACTION)
        pmos = tables[kit.pmos_input][corner].at_peak_fraction(spec["pmos_pair_length"], TAIL_DROP_V,
                                                               DECIDE_FRACTION)
        ranges[corner] = {"vdd": vdd, "nmos_from": nmos["vgs"] + TAIL_DROP_V,
                          "pmos_to": vdd - pmos["vgs"] - TAIL_DROP_V}
    return ranges


def shortfalls(cells, pairs, margin):
    """Per corner, how far the cells' range reaches into the band that no pair covers with `margin`,
    in volts (zero or less is covered), and the overlap of the two pairs less twice the margin."""
    result = {}
    for corner, pair in pairs.items():
        if corner not in cells:
            raise ValueError(f"no cell range at corner {corner}")
        low, high = cells[corner]
        for name, value in (("lowest cell", low), ("highest cell", high), ("PMOS end", pair["pmos_to"]),
                            ("NMOS start", pair["nmos_from"])):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"the {name} at {corner} is not a voltage: {value!r}")
        band_low, band_high = pair["pmos_to"] - margin, pair["nmos_from"] + margin
        reach = min(high, band_high) - max(low, band_low) if band_low < band_high else -math.inf
        result[corner] = {"cells": reach, "overlap": pair["pmos_to"] - pair["nmos_from"] - 2 * margin}
    return result


def worst(values):
    """Corner with the greatest value, taken in sorted order of the corner names on a tie."""
    if not values:
        raise ValueError("no corner to judge")
    return max(sorted(values), key=lambda corner: values[corner])


def check(cells, pairs, margin):
    """Refuse a design whose cells fall where no pair decides with margin, or whose pairs do not overlap
    by the margin on both sides, at any corner."""
    gaps = shortfalls(cells, pairs, margin)
    cells_worst = worst({corner: gap["cells"] for corner, gap in gaps.items()})
    reach = gaps[cells_worst]["cells"]
    require(reach <= 0, f"at {cells_worst} the self-test cells span {cells[cells_worst][0]:.3f} to "
                        f"{cells[cells_worst][1]:.3f} V and reach {reach * 1e3:.0f} mV into the band from "
                        f"{pairs[cells_worst]['pmos_to'] - margin:.3f} to {pairs[cells_worst]['nmos_from'] + margin:.3f} V "
                        f"where neither pair decides with {margin * 1e3:.0f} mV of margin")
    overlap_worst = worst({corner: -gap["overlap"] for corner, gap in gaps.items()})
    short = -gaps[overlap_worst]["overlap"]
    require(short <= 0, f"at {overlap_worst} the PMOS pair decides up to {pairs[overlap_worst]['pmos_to']:.3f} V "
                        f"and the NMOS pair from {pairs[overlap_worst]['nmos_from']:.3f} V, an overlap "
                        f"{short * 1e3:.0f} mV short of twice the {margin * 1e3:.0f} mV margin")
    return {"cells": cells_worst, "overlap": overlap_worst}


def low_tap(pairs, segments, margin):
    """Highest ladder tap that lies at least two margins below the NMOS pair's range, and a margin inside
    the PMOS pair's, at every corner: there the PMOS pair decides alone."""
    taps = []
    for corner, pair in pairs.items():
        limit = min(pair["nmos_from"] - 2 * margin, pair["pmos_to"] - margin)
        taps.append(math.floor(limit / (pair["vdd"] / segments) + 1e-9))
    tap = min(taps)
    require(tap >= 1, "no ladder tap lies in the PMOS-only range at every corner")
    return tap


def table(cells, pairs):
    lines = [f"{'corner':<9}{'cells from':>11}{'to':>8}{'PMOS to':>9}{'NMOS from':>11}{'overlap':>9}"]
    for corner, pair in pairs.items():
        low, high = cells[corner]
        lines.append(f"{corner:<9}{low:>9.3f} V{high:>6.3f} V{pair['pmos_to']:>7.3f} V{pair['nmos_from']:>9.3f} V"
                     f"{(pair['pmos_to'] - pair['nmos_from']) * 1e3:>6.0f} mV")
    return "\n".join(lines)
