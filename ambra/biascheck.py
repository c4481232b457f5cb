"""The sizing's bitline voltages, VCLAMP kick and t_CE against the benches on sense_top."""

import csv
import math
from pathlib import Path

from .design import DesignError, is_number

# relative error allowed; a factor of 2 either way is 50% or 100% off
TOLERANCES = {"bitline": 0.10, "kick": 0.40, "t_ce": 0.30}
# row of signoff/sense_KIT.toml: (kind, the sizing's figure, scale from the row's unit to the sizing's)
ROWS = {
    "bitline_on": ("bitline", ("read", "corners", "{corner}", "v_bl_on"), 1e-3),
    "bitline_off": ("bitline", ("read", "corners", "{corner}", "v_bl_off"), 1e-3),
    "clamp_kick": ("kick", ("bias", "corners", "{corner}", "kick_mv"), 1.0),
    "code_jump_settle": ("t_ce", ("ladder", "t_ce", "corners", "{corner}"), 1.0),
}


class CheckError(DesignError):
    pass


def read_values(path):
    """Figures of signoff's values.csv as {(row, corner): value}. A garbled line or a value that is
    not a number fails."""
    path = Path(path)
    if not path.exists():
        raise CheckError(f"the sign-off values {path} are missing: run signoff first")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise CheckError(f"{path} has no row, where and value columns")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise CheckError(f"{path} line {number}: {line.get('value')!r} is not a number") from None
            if not math.isfinite(value):
                raise CheckError(f"{path} line {number}: {value!r} is not finite")
            values[(line["row"], line["where"])] = value
    return values


def _sizing_figure(sizes, path, corner):
    node = sizes
    for key in path:
        key = key.format(corner=corner)
        if not isinstance(node, dict) or key not in node:
            raise CheckError(f"sizes.json has no {'.'.join(part.format(corner=corner) for part in path)}")
        node = node[key]
    if not is_number(node) or node <= 0:
        raise CheckError(f"the sizing's {'.'.join(path).format(corner=corner)} is not a positive number: {node!r}")
    return float(node)


def compare(sizes, values, corners):
    """One row a figure and corner: (row, corner, predicted, measured in the sizing's unit, error,
    tolerance, passed). The code_jump bench measures the bitline and VCLAMP's move in its first R_ON
    and R_OFF reads, with the bias settled, and the time that V_REF takes to come within 2 mV after
    CODE jumps. A figure that the run does not hold fails the check."""
    results = []
    for row, (kind, path, scale) in ROWS.items():
        for corner in corners:
            predicted = _sizing_figure(sizes, path, corner)
            if (row, corner) not in values:
                raise CheckError(f"the sign-off run has no {row} figure at {corner}")
            measured = values[(row, corner)] * scale
            if measured <= 0:
                raise CheckError(f"the {row} figure at {corner} is not positive: {values[(row, corner)]!r}")
            error = abs(predicted - measured) / measured
            tolerance = TOLERANCES[kind]
            results.append((row, corner, predicted, measured, error, tolerance, error <= tolerance))
    return results


def worst(results):
    """The comparison whose error comes nearest its tolerance, or furthest past it; a tie goes to the
    first row and corner in order."""
    if not results:
        raise CheckError("no comparison to judge")
    return max(results, key=lambda item: item[4] - item[5])


def report(results):
    lines = [f"{'row':<18}{'corner':<9}{'sizing':>10}{'bench':>10}{'apart':>8}{'allowed':>9}"]
    for row, corner, predicted, measured, error, tolerance, passed in results:
        lines.append(f"{row:<18}{corner:<9}{predicted:>10.4g}{measured:>10.4g}{error:>8.1%}{tolerance:>9.0%}"
                     f"{'' if passed else '  FAIL'}")
    passed = all(item[6] for item in results)
    far = worst(results)
    lines.append(f"nearest its tolerance: {far[0]} at {far[1]}, {far[4]:.1%} apart against {far[5]:.0%}")
    lines.append(f"BIAS AND LADDER PREDICTION {'PASS' if passed else 'FAIL'}")
    return passed, "\n".join(lines) + "\n"
