"""Complementary StrongARM latch sizing and its offset prediction at both common modes."""

import hashlib
import json
import math
from pathlib import Path

from . import offset_model
from .design import require

# a 40-sample sigma scatters by about 11%, so 4.2 mV keeps the estimate under the 5 mV limit
OFFSET_CEILING_MV = 4.2
CROSS_P_MIN_LENGTH = 0.5
LATCH_GATE_AREA_UM2 = 130.0      # leaves room for wiring in the 280 um2 that the amplifier gives the latch
MAX_FINGER_UM = 4.0
SNAP = 0.01
PORTS = offset_model.PORTS

# offset terms and the device that carries each, per bench; 'pair' is the pair that the bench sizes
TERMS = {
    "offset": {"pair": ("MIP", 0.02), "other_pair": ("MQP", -0.02), "transfer": ("MXP", 0.02),
               "cross_n": ("MNP", 0.02), "cross_p": ("MPP", -0.02)},
    "offset_low": {"pair": ("MQP", -0.02), "other_pair": ("MIP", 0.02), "transfer": ("MXP", 0.02),
                   "cross_n": ("MNP", 0.02), "cross_p": ("MPP", -0.02)},
}


def _snap_up(value):
    return math.ceil(value / SNAP - 1e-9) * SNAP


def _folded(width, even=False):
    """Finger count and total width of a device folded into fingers of at most MAX_FINGER_UM,
    each on the snap grid. `even` rounds the count up to split the device about the axis."""
    fingers = max(1, math.ceil(width / MAX_FINGER_UM - 1e-9))
    if even:
        fingers += fingers % 2
    return fingers, fingers * _snap_up(width / fingers)


def _device(model, w, l, nf, d, g, s, b):
    return {"model": model, "w": round(w, 3), "l": l, "nf": nf, "d": d, "g": g, "s": s, "b": b}


def devices_for(kit, spec, pair_finger, cross_n_width, cap_width, pmos_finger):
    n, p, lvt = kit.nmos, kit.pmos, kit.pmos_input
    pair = _device(n, spec["pair_fingers"] * pair_finger, spec["pair_length"], spec["pair_fingers"],
                   "DP", "INP", "TAIL", "VSS")
    pmos_pair = _device(lvt, spec["pmos_pair_fingers"] * pmos_finger, spec["pmos_pair_length"],
                        spec["pmos_pair_fingers"], "FP", "INP", "PTAIL", "VDD")
    cross_n_fingers, cross_n_width = _folded(cross_n_width)
    cross_n = _device(n, cross_n_width, spec["cross_n_length"], cross_n_fingers, "ON", "OP", "DP", "VSS")
    cross_p_fingers, cross_p_width = _folded(spec["cross_p_width"])
    cross_p = _device(p, cross_p_width, spec["cross_p_length"], cross_p_fingers, "ON", "OP", "VDD", "VDD")
    transfer_fingers, transfer_width = _folded(spec["transfer_width"])
    transfer = _device(n, transfer_width, spec["transfer_length"], transfer_fingers, "DN", "FP", "VSS", "VSS")
    tail_fingers, tail_width = _folded(_snap_up(pair["w"] / 2), even=True)
    switch = spec["switch_width"]
    # two fingers at least, one on either side of the axis
    cap_fingers, cap_width = _folded(max(cap_width, 2 * spec["sample_cap_finger"]), even=True)
    return {
        # two fingers each, so the layout can place one on either side of the axis
        "MTN": _device(n, 1.0, 0.15, 2, "TRACKB", "TRACK", "VSS", "VSS"),
        "MTP": _device(p, 2.0, 0.15, 2, "TRACKB", "TRACK", "VDD", "VDD"),
        "MBN": _device(n, 1.0, 0.15, 2, "SAEB", "SAE", "VSS", "VSS"),
        "MBP": _device(p, 2.0, 0.15, 2, "SAEB", "SAE", "VDD", "VDD"),
        "MSNP": _device(n, switch, 0.15, 1, "VIN", "TRACK", "INP", "VSS"),
        "MSPP": _device(p, switch, 0.15, 1, "VIN", "TRACKB", "INP", "VDD"),
        "MSNN": _device(n, switch, 0.15, 1, "VREF", "TRACK", "INN", "VSS"),
        "MSPN": _device(p, switch, 0.15, 1, "VREF", "TRACKB", "INN", "VDD"),
        "MCP": _device(n, cap_width, spec["sample_cap_length"], cap_fingers, "VSS", "INP", "VSS", "VSS"),
        "MCN": _device(n, cap_width, spec["sample_cap_length"], cap_fingers, "VSS", "INN", "VSS", "VSS"),

        # NMOS input stage
        "MTAIL": _device(n, tail_width, 0.15, tail_fingers, "TAIL", "SAE", "VSS", "VSS"),
        "MIP": pair,
        "MIN": dict(pair, d="DN", g="INN"),
        "MDL": _device(n, pair_finger, spec["pair_length"], 1, "TAIL", "VSS", "TAIL", "VSS"),
        "MDR": _device(n, pair_finger, spec["pair_length"], 1, "TAIL", "VSS", "TAIL", "VSS"),

        # PMOS input stage: its pair charges FP and FN from VSS, and they pull down the far latch side
        # a long, narrow tail holds the pair in moderate inversion, which keeps its gain above the
        # transfer devices' mismatch at low common modes
        "MPTAIL": _device(p, spec["pmos_tail_width"], spec["pmos_tail_length"], 2, "PTAIL", "SAEB", "VDD", "VDD"),
        "MQP": pmos_pair,
        "MQN": dict(pmos_pair, d="FN", g="INN"),
        "MEL": _device(lvt, pmos_finger, spec["pmos_pair_length"], 1, "PTAIL", "VDD", "PTAIL", "VDD"),
        "MER": _device(lvt, pmos_finger, spec["pmos_pair_length"], 1, "PTAIL", "VDD", "PTAIL", "VDD"),
        "MRFP": _device(n, 0.5, 0.15, 1, "FP", "SAEB", "VSS", "VSS"),
        "MRFN": _device(n, 0.5, 0.15, 1, "FN", "SAEB", "VSS", "VSS"),
        "MXP": transfer,
        "MXN": dict(transfer, d="DP", g="FN"),

        # latch and outputs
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


def cached_gains(kit, devices, source, terms, build_dir):
    # the deck's own text is in the key, so a changed bench never reads gains of the old one
    deck = offset_model.gain_deck(kit, source, devices, {})
    key = hashlib.sha256(json.dumps([deck, devices, source, terms], sort_keys=True).encode()).hexdigest()[:16]
    cache = Path(build_dir) / "gains" / f"{key}.json"
    if cache.exists():
        try:
            return json.loads(cache.read_text())
        except json.JSONDecodeError:
            cache.unlink()
    result = offset_model.gains(kit, [devices], source, terms, Path(build_dir) / "gains" / key)[0]
    cache.write_text(json.dumps(result))
    return result


def _finger_for(sigma, budget, min_finger):
    """Narrowest finger on the snap grid whose sigma(finger) meets the budget, or None."""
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


def _term(kit, gains, devices, term, terms):
    device = devices[terms[term][0]]
    return gains[term] * offset_model.pair_sigma_mv(kit, device["model"], device["w"], device["l"], device["nf"])


def _optimise_nmos(kit, spec, gains, devices, target, min_finger):
    """Smallest gate area of NMOS pair and cross-coupled NMOS that meets the target with these gains."""
    best = None
    fingers, length = spec["pair_fingers"], spec["pair_length"]
    fixed_sq = sum(_term(kit, gains, devices, term, TERMS["offset"]) ** 2
                   for term in ("other_pair", "transfer", "cross_p"))
    # the layout draws the cross-coupled NMOS as one finger
    for step in range(1, int(MAX_FINGER_UM / 0.5) + 1):
        cross_width = 0.5 * step
        cross_fingers = _folded(cross_width)[0]
        n_term = gains["cross_n"] * offset_model.pair_sigma_mv(kit, kit.nmos, cross_width,
                                                               spec["cross_n_length"], cross_fingers)
        budget_sq = target ** 2 - n_term ** 2 - fixed_sq
        if budget_sq <= 0:
            continue

        def sigma(finger):
            return gains["pair"] * offset_model.pair_sigma_mv(kit, kit.nmos, fingers * finger, length, fingers)
        finger = _finger_for(sigma, math.sqrt(budget_sq), min_finger)
        if finger is None:
            continue
        area = 2 * (fingers * finger * length + cross_width * spec["cross_n_length"])
        if best is None or area < best[0]:
            best = (area, finger, cross_width)
    require(best is not None, f"no NMOS pair and cross-coupled NMOS up to {MAX_FINGER_UM:g} um meet the "
                              f"{target:g} mV offset target at the read window's common mode")
    return best[1], best[2]


def _optimise_pmos(kit, spec, gains, devices, target, min_finger):
    """Narrowest PMOS pair finger that meets the target in the PMOS-only range with these gains."""
    others = [_term(kit, gains, devices, term, TERMS["offset_low"])
              for term in ("other_pair", "transfer", "cross_n", "cross_p")]
    budget_sq = target ** 2 - sum(value ** 2 for value in others)
    require(budget_sq > 0, f"the devices beside the PMOS pair alone exceed the {target:g} mV offset "
                           f"target in the PMOS-only range")
    fingers, length = spec["pmos_pair_fingers"], spec["pmos_pair_length"]

    def sigma(finger):
        return gains["pair"] * offset_model.pair_sigma_mv(kit, kit.pmos_input, fingers * finger, length, fingers)
    finger = _finger_for(sigma, math.sqrt(budget_sq), min_finger)
    require(finger is not None, f"no PMOS pair finger up to 100 um meets the {target:g} mV offset target "
                                f"in the PMOS-only range")
    return finger


def size(kit, design, tables, sources, build_dir):
    """Size both pairs for the offset target, each at the common mode where it alone decides.

    `sources` holds the offset bench's source for each bench name in TERMS.
    """
    spec = design["latch"]
    target = spec["offset_target_mv"]
    require(0 < target <= OFFSET_CEILING_MV,
            f"offset target {target:g} mV is above the {OFFSET_CEILING_MV} mV ceiling that keeps a "
            f"40-sample sigma under the 5 mV limit")
    require(spec["cross_p_length"] >= CROSS_P_MIN_LENGTH,
            f"cross-coupled PMOS length {spec['cross_p_length']:g} um is below {CROSS_P_MIN_LENGTH} um")
    for key in ("pair_fingers", "pmos_pair_fingers"):
        require(spec[key] % 4 == 0, f"{key} is {spec[key]}, and it must be a multiple of 4 for the "
                                    f"common centroid")

    # narrow fingers raise the kit's mismatch geometry factor, so keep them at 4 x minimum width
    min_finger = 4 * kit.wmin
    point = tables[kit.nmos]["tt"].at_vgs(spec["pair_length"], 0.0, sources["offset"]["v_cm"])

    # gains from a first guess, then sizes for the target, then gains again at those sizes
    finger, cross_width, pmos_finger = 2 * min_finger, spec["cross_n_width"], 4 * min_finger
    for attempt in range(10):
        cap_width = _cap_width(kit, spec, point, finger)
        devices = devices_for(kit, spec, finger, cross_width, cap_width, pmos_finger)
        predictions = {}
        for bench, terms in TERMS.items():
            gains = cached_gains(kit, devices, sources[bench], terms, build_dir)
            predictions[bench] = offset_model.predict(kit, devices, gains, terms)
        if attempt > 0 and all(p["sigma_mv"] <= target for p in predictions.values()):
            break
        # the gains move a little with the sizes, so aim 1% below the target. Each step goes half way:
        # the cross-coupled NMOS gain falls as the NMOS pair widens, and full steps swung the sizes
        # between two states
        aim = 0.99 * target
        nmos_finger, cross_width = _optimise_nmos(kit, spec, predictions["offset"]["gains"], devices, aim,
                                                  min_finger)
        low_finger = _optimise_pmos(kit, spec, predictions["offset_low"]["gains"], devices, aim, min_finger)
        finger = nmos_finger if attempt == 0 else _snap_up(0.5 * (finger + nmos_finger))
        pmos_finger = low_finger if attempt == 0 else _snap_up(0.5 * (pmos_finger + low_finger))

    gate_area = sum(device["w"] * device["l"] for device in devices.values())
    require(gate_area <= LATCH_GATE_AREA_UM2,
            f"latch gate area {gate_area:.0f} um2 is above the {LATCH_GATE_AREA_UM2:g} um2 that the "
            f"latch's 280 um2 share of the amplifier leaves it")
    for bench, prediction in predictions.items():
        require(prediction["sigma_mv"] <= OFFSET_CEILING_MV,
                f"predicted {bench} sigma {prediction['sigma_mv']:.2f} mV is above the "
                f"{OFFSET_CEILING_MV} mV ceiling")
    return {"ports": PORTS, "devices": devices, "predictions": predictions, "gate_area_um2": gate_area,
            "offset_target_mv": target}


def _cap_width(kit, spec, point, finger):
    pair_cgg = point["cgg_w"] * spec["pair_fingers"] * finger
    area = spec["sample_cap_ratio"] * pair_cgg / kit.cox_f_um2
    return max(kit.wmin, _snap_up(area / spec["sample_cap_length"]))
