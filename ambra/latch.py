"""StrongARM latch sizing and its offset prediction."""

import hashlib
import json
import math
from pathlib import Path

from . import offset_model
from .design import require

# a 40-sample sigma scatters by about 11%, so 4.2 mV keeps the estimate under the 5 mV limit
OFFSET_CEILING_MV = 4.2
CROSS_P_MIN_LENGTH = 0.5
LATCH_GATE_AREA_UM2 = 100.0      # leaves room for wiring in the 600 um2 amplifier
MAX_FINGER_UM = 4.0
SNAP = 0.01
PORTS = ["VDD", "VSS", "VIN", "VREF", "TRACK", "SAE", "OUTP", "OUTN"]


def _snap_up(value):
    return math.ceil(value / SNAP - 1e-9) * SNAP


def _folded(width):
    """Finger count and total width of a device folded into fingers of at most MAX_FINGER_UM,
    each on the snap grid."""
    fingers = max(1, math.ceil(width / MAX_FINGER_UM - 1e-9))
    return fingers, fingers * _snap_up(width / fingers)


def _device(model, w, l, nf, d, g, s, b):
    return {"model": model, "w": round(w, 3), "l": l, "nf": nf, "d": d, "g": g, "s": s, "b": b}


def devices_for(kit, spec, pair_finger, cross_n_width, cap_width):
    n, p = kit.nmos, kit.pmos
    fingers = spec["pair_fingers"]
    pair_length = spec["pair_length"]
    pair_width = fingers * pair_finger
    cross_n_fingers, cross_n_width = _folded(cross_n_width)
    cross_n = _device(n, cross_n_width, spec["cross_n_length"], cross_n_fingers, "ON", "OP", "DP", "VSS")
    cross_p = _device(p, spec["cross_p_width"], spec["cross_p_length"], 1, "ON", "OP", "VDD", "VDD")
    pair = _device(n, pair_width, pair_length, fingers, "DP", "INP", "TAIL", "VSS")
    tail_fingers, tail_width = _folded(_snap_up(pair_width / 2))
    switch = spec["switch_width"]
    cap_fingers, cap_width = _folded(cap_width)
    return {
        # two fingers each, so the layout can place one on either side of the axis
        "MTN": _device(n, 1.0, 0.15, 2, "TRACKB", "TRACK", "VSS", "VSS"),
        "MTP": _device(p, 2.0, 0.15, 2, "TRACKB", "TRACK", "VDD", "VDD"),
        "MSNP": _device(n, switch, 0.15, 1, "VIN", "TRACK", "INP", "VSS"),
        "MSPP": _device(p, switch, 0.15, 1, "VIN", "TRACKB", "INP", "VDD"),
        "MSNN": _device(n, switch, 0.15, 1, "VREF", "TRACK", "INN", "VSS"),
        "MSPN": _device(p, switch, 0.15, 1, "VREF", "TRACKB", "INN", "VDD"),
        "MCP": _device(n, cap_width, 2.0, cap_fingers, "VSS", "INP", "VSS", "VSS"),
        "MCN": _device(n, cap_width, 2.0, cap_fingers, "VSS", "INN", "VSS", "VSS"),
        "MTAIL": _device(n, tail_width, 0.15, tail_fingers, "TAIL", "SAE", "VSS", "VSS"),
        "MIP": pair,
        "MIN": dict(pair, d="DN", g="INN"),
        "MDL": _device(n, pair_finger, pair_length, 1, "TAIL", "VSS", "TAIL", "VSS"),
        "MDR": _device(n, pair_finger, pair_length, 1, "TAIL", "VSS", "TAIL", "VSS"),
        "MNP": cross_n,
        "MNN": dict(cross_n, d="OP", g="ON", s="DN"),
        "MPP": cross_p,
        "MPN": dict(cross_p, d="OP", g="ON"),
        "MRON": _device(p, 1.0, 0.15, 1, "ON", "SAE", "VDD", "VDD"),
        "MROP": _device(p, 1.0, 0.15, 1, "OP", "SAE", "VDD", "VDD"),
        "MRDP": _device(p, 1.0, 0.15, 1, "DP", "SAE", "VDD", "VDD"),
        "MRDN": _device(p, 1.0, 0.15, 1, "DN", "SAE", "VDD", "VDD"),
        "MOPN": _device(n, 0.5, 0.15, 1, "OUTP", "ON", "VSS", "VSS"),
        "MOPP": _device(p, 1.0, 0.15, 1, "OUTP", "ON", "VDD", "VDD"),
        "MONN": _device(n, 0.5, 0.15, 1, "OUTN", "OP", "VSS", "VSS"),
        "MONP": _device(p, 1.0, 0.15, 1, "OUTN", "OP", "VDD", "VDD"),
    }


def cached_gains(kit, devices, source, build_dir):
    key = hashlib.sha256(json.dumps([devices, source], sort_keys=True).encode()).hexdigest()[:16]
    cache = Path(build_dir) / "gains" / f"{key}.json"
    if cache.exists():
        try:
            return json.loads(cache.read_text())
        except json.JSONDecodeError:
            cache.unlink()
    result = offset_model.gains(kit, [devices], source, Path(build_dir) / "gains" / key)[0]
    cache.write_text(json.dumps(result))
    return result


def _pair_finger_for(kit, spec, budget, gain, min_finger):
    fingers, length = spec["pair_fingers"], spec["pair_length"]

    def sigma(finger):
        return gain * offset_model.pair_sigma_mv(kit, kit.nmos, fingers * finger, length, fingers)

    low, high = min_finger, 100.0
    if sigma(high) > budget:
        return None
    if sigma(low) <= budget:
        return min_finger
    for _ in range(60):
        middle = 0.5 * (low + high)
        if sigma(middle) > budget:
            low = middle
        else:
            high = middle
    return _snap_up(high)


def _optimise(kit, spec, gains, target, min_finger, cap_width):
    """Smallest gate area of pair and cross-coupled NMOS that meets the target with these gains."""
    best = None
    p_term = gains["cross_p"] * offset_model.pair_sigma_mv(kit, kit.pmos, spec["cross_p_width"],
                                                           spec["cross_p_length"], 1)
    for step in range(1, 65):
        cross_width = 0.5 * step
        cross_fingers = _folded(cross_width)[0]
        n_term = gains["cross_n"] * offset_model.pair_sigma_mv(kit, kit.nmos, cross_width,
                                                               spec["cross_n_length"], cross_fingers)
        budget_sq = target ** 2 - n_term ** 2 - p_term ** 2
        if budget_sq <= 0:
            continue
        finger = _pair_finger_for(kit, spec, math.sqrt(budget_sq), gains["pair"], min_finger)
        if finger is None:
            continue
        area = 2 * (spec["pair_fingers"] * finger * spec["pair_length"] + cross_width * spec["cross_n_length"])
        if best is None or area < best[0]:
            best = (area, finger, cross_width)
    require(best is not None, f"no pair and cross-coupled NMOS up to 32 um meet the {target:g} mV offset target")
    return best[1], best[2]


def size(kit, design, tables, source, build_dir):
    spec = design["latch"]
    target = spec["offset_target_mv"]
    require(0 < target <= OFFSET_CEILING_MV,
            f"offset target {target:g} mV is above the {OFFSET_CEILING_MV} mV ceiling that keeps a "
            f"40-sample sigma under the 5 mV limit")
    require(spec["cross_p_length"] >= CROSS_P_MIN_LENGTH,
            f"cross-coupled PMOS length {spec['cross_p_length']:g} um is below {CROSS_P_MIN_LENGTH} um")
    require(spec["pair_fingers"] % 4 == 0,
            f"pair finger count {spec['pair_fingers']} must be a multiple of 4 for the common centroid")

    # narrow fingers raise the kit's mismatch geometry factor, so keep them at 4 x minimum width
    min_finger = 4 * kit.wmin
    v_cm = source["v_cm"]
    point = tables[kit.nmos]["tt"].at_vgs(spec["pair_length"], 0.0, v_cm)

    # gains from a first guess, then sizes for the target, then gains again at those sizes
    finger, cross_width = 2 * min_finger, spec["cross_n_width"]
    for attempt in range(3):
        cap_width = _cap_width(kit, spec, point, finger)
        devices = devices_for(kit, spec, finger, cross_width, cap_width)
        gains = cached_gains(kit, devices, source, build_dir)
        prediction = offset_model.predict(kit, devices, gains)
        if attempt > 0 and prediction["sigma_mv"] <= target * 1.02:
            break
        finger, cross_width = _optimise(kit, spec, gains, target, min_finger, cap_width)

    gate_area = sum(device["w"] * device["l"] for device in devices.values())
    require(gate_area <= LATCH_GATE_AREA_UM2,
            f"latch gate area {gate_area:.0f} um2 is above the {LATCH_GATE_AREA_UM2:g} um2 that the "
            f"600 um2 amplifier area limit leaves it")
    require(prediction["sigma_mv"] <= OFFSET_CEILING_MV,
            f"predicted offset sigma {prediction['sigma_mv']:.2f} mV is above the {OFFSET_CEILING_MV} mV ceiling")
    return {"ports": PORTS, "devices": devices, "prediction": prediction, "gate_area_um2": gate_area,
            "offset_target_mv": target}


def _cap_width(kit, spec, point, finger):
    pair_cgg = point["cgg_w"] * spec["pair_fingers"] * finger
    area = spec["sample_cap_ratio"] * pair_cgg / kit.cox_f_um2
    return max(kit.wmin, _snap_up(area / 2.0))
