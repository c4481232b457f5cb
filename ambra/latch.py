"""Complementary StrongARM latch sizing and its offset prediction at both common modes."""

import hashlib
import json
import math
from pathlib import Path

from . import offset_model
from .design import DesignError, is_number, require

# a 40-sample sigma scatters by about 11%, so 4.2 mV at the worst locked corner keeps the estimate
# under the 5 mV limit
OFFSET_TARGET_MV = 4.2
CROSS_P_MIN_LENGTH = 0.5
LATCH_GATE_AREA_UM2 = 130.0      # leaves room for wiring in the 280 um2 that the amplifier gives the latch
MAX_FINGER_UM = 4.0
STEP_LIMIT = 1.25                # widest change of a pair finger in one sizing pass
SETTLED = 0.02                   # largest change of a size that ends the sizing once the target is met
PASSES = 10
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


def check_gains(gains, terms, corner):
    """DesignError unless `gains` holds a finite, non-negative gain for every term and a finite
    systematic offset."""
    require(isinstance(gains, dict), f"the offset gains at {corner} are not a table: {gains!r}")
    for key in (*terms, "systematic_mv"):
        value = gains.get(key)
        require(is_number(value),
                f"the {key} gain at {corner} is not a number: {value!r}")
        require(key == "systematic_mv" or value >= 0, f"the {key} gain at {corner} is negative: {value!r}")


def _read_cache(path, terms):
    if not path.exists():
        return None
    try:
        gains = json.loads(path.read_text())
        check_gains(gains, terms, path.name)
        return gains
    except (json.JSONDecodeError, DesignError):
        path.unlink()
        return None


def cached_gains(kit, devices, sources, corners, build_dir):
    """Gains of every bench in TERMS at every corner, as {bench: {corner: gains}}. Each deck is kept
    under its own text, so a changed deck never reuses gains of the old one."""
    folder = Path(build_dir) / "gains"
    folder.mkdir(parents=True, exist_ok=True)
    found, decks, keys = {}, {}, {}
    for bench, terms in TERMS.items():
        for name, corner in corners.items():
            deck = offset_model.gain_deck(kit, corner, sources[bench], devices, terms)
            key = hashlib.sha256(json.dumps([deck, terms], sort_keys=True).encode()).hexdigest()[:16]
            keys[(bench, name)] = key
            cached = _read_cache(folder / f"{key}.json", terms)
            if cached is None:
                decks[key] = (deck, terms)
            else:
                found[key] = cached

    for key, gains in offset_model.gains(decks, folder).items():
        (folder / f"{key}.json").write_text(json.dumps(gains))
        found[key] = gains
    return {bench: {name: found[keys[(bench, name)]] for name in corners} for bench in TERMS}


def worst_corner(sigmas, corners):
    """Corner of the largest predicted sigma, the first in name order on a tie. Every corner in
    `corners` must have a positive, finite sigma."""
    require(corners, "no corner to predict the latch offset at")
    for name in corners:
        require(name in sigmas, f"no predicted offset sigma at {name}")
        value = sigmas[name]
        require(is_number(value)
                and value > 0, f"the predicted offset sigma at {name} is not a positive number: {value!r}")
    return max(sorted(corners), key=lambda name: sigmas[name])


def corner_predictions(kit, devices, gains, terms, corners):
    """One bench's prediction at every corner in `corners`, with the worst corner's figures also at the
    top level, where the trim check reads them."""
    per_corner = {}
    for name in corners:
        require(name in gains, f"no offset gains at {name}")
        check_gains(gains[name], terms, name)
        per_corner[name] = offset_model.predict(kit, devices, gains[name], terms)
    worst = worst_corner({name: value["sigma_mv"] for name, value in per_corner.items()}, corners)
    summary = {name: {key: value[key] for key in ("sigma_mv", "terms_mv", "gains")}
               for name, value in per_corner.items()}
    return dict(per_corner[worst], worst_corner=worst, corners=summary)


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


def _worst_sigma(kit, devices, gains, terms):
    return max(offset_model.predict(kit, devices, corner_gains, terms)["sigma_mv"]
               for corner_gains in gains.values())


def _optimise_nmos(kit, spec, gains, devices, target, min_finger):
    """Pair finger and cross-coupled NMOS width of the smallest gate area that meets the target at every
    corner with these gains, or None."""
    best = None
    fingers, length = spec["pair_fingers"], spec["pair_length"]
    # the layout draws the cross-coupled NMOS as one finger
    for step in range(1, int(MAX_FINGER_UM / 0.5) + 1):
        cross_width = 0.5 * step
        cross = dict(devices["MNP"], w=cross_width, nf=_folded(cross_width)[0])

        def sigma(finger):
            trial = dict(devices, MIP=dict(devices["MIP"], w=fingers * finger), MNP=cross)
            return _worst_sigma(kit, trial, gains, TERMS["offset"])
        finger = _finger_for(sigma, target, min_finger)
        if finger is None:
            continue
        area = 2 * (fingers * finger * length + cross_width * spec["cross_n_length"])
        if best is None or area < best[0]:
            best = (area, finger, cross_width)
    return None if best is None else best[1:]


def _optimise_pmos(kit, spec, gains, devices, target, min_finger):
    """Narrowest PMOS pair finger that meets the target in the PMOS-only range at every corner with
    these gains, or None."""
    fingers = spec["pmos_pair_fingers"]

    def sigma(finger):
        trial = dict(devices, MQP=dict(devices["MQP"], w=fingers * finger))
        return _worst_sigma(kit, trial, gains, TERMS["offset_low"])
    return _finger_for(sigma, target, min_finger)


def _next_finger(finger, optimum):
    """Half way to the optimum, by at most STEP_LIMIT either way, or STEP_LIMIT wider where no finger
    meets the target at these gains (a wider pair lowers the gains of the devices beside it)."""
    if optimum is None:
        return _snap_up(finger * STEP_LIMIT)
    return _snap_up(min(max(0.5 * (finger + optimum), finger / STEP_LIMIT), finger * STEP_LIMIT))


def size(kit, design, tables, sources, corners, build_dir):
    """Size both pairs for the offset target at the worst corner, each at the common mode where it
    alone decides.

    `sources` holds the offset bench's source for each bench name in TERMS, and `corners` the locked
    corner table.
    """
    spec = design["latch"]
    target = spec["offset_target_mv"]
    require(0 < target <= OFFSET_TARGET_MV,
            f"offset target {target:g} mV is above the {OFFSET_TARGET_MV} mV that keeps a 40-sample sigma "
            f"under the 5 mV limit at every corner")
    require(spec["cross_p_length"] >= CROSS_P_MIN_LENGTH,
            f"cross-coupled PMOS length {spec['cross_p_length']:g} um is below {CROSS_P_MIN_LENGTH} um")
    for key in ("pair_fingers", "pmos_pair_fingers"):
        require(spec[key] % 4 == 0, f"{key} is {spec[key]}, and it must be a multiple of 4 for the "
                                    f"common centroid")
    require(corners, "no locked corner to size the latch at")

    # narrow fingers raise the kit's mismatch geometry factor, so keep them at 4 x minimum width
    min_finger = 4 * kit.wmin
    point = tables[kit.nmos]["tt"].at_vgs(spec["pair_length"], 0.0, sources["offset"]["v_cm"])

    # gains at the design file's first guess, then sizes for the target and gains again at those sizes,
    # until the target is met and no size moves by more than SETTLED
    sizes = (max(min_finger, spec.get("pair_finger_width", 2 * min_finger)), spec["cross_n_width"],
             max(min_finger, spec.get("pmos_pair_finger_width", 4 * min_finger)))
    for attempt in range(PASSES):
        finger, cross_width, pmos_finger = sizes
        cap_width = _cap_width(kit, spec, point, finger)
        devices = devices_for(kit, spec, finger, cross_width, cap_width, pmos_finger)
        gains = cached_gains(kit, devices, sources, corners, build_dir)
        predictions = {bench: corner_predictions(kit, devices, gains[bench], terms, corners)
                       for bench, terms in TERMS.items()}

        # the gains move with the sizes, so aim 1% below the target and step with care. The
        # cross-coupled NMOS gain falls as the NMOS pair widens and rises as the PMOS pair widens, and
        # the PMOS pair's gain in its own bench rises as the NMOS pair widens, so full steps swung the
        # sizes between two states
        aim = 0.99 * target
        nmos = _optimise_nmos(kit, spec, gains["offset"], devices, aim, min_finger)
        low_finger = _optimise_pmos(kit, spec, gains["offset_low"], devices, aim, min_finger)
        sizes = (_next_finger(finger, nmos[0] if nmos else None), nmos[1] if nmos else MAX_FINGER_UM,
                 _next_finger(pmos_finger, low_finger))
        met = all(prediction["sigma_mv"] <= target for prediction in predictions.values())
        if met and all(abs(new - old) <= SETTLED * old
                       for new, old in zip(sizes, (finger, cross_width, pmos_finger))):
            break

    gate_area = sum(device["w"] * device["l"] for device in devices.values())
    require(gate_area <= LATCH_GATE_AREA_UM2,
            f"latch gate area {gate_area:.0f} um2 is above the {LATCH_GATE_AREA_UM2:g} um2 that the "
            f"latch's 280 um2 share of the amplifier leaves it")
    for bench, prediction in predictions.items():
        terms = prediction["terms_mv"]
        largest = max(sorted(terms), key=terms.get)
        require(prediction["sigma_mv"] <= OFFSET_TARGET_MV,
                f"predicted {bench} sigma {prediction['sigma_mv']:.2f} mV at {prediction['worst_corner']} is "
                f"above the {OFFSET_TARGET_MV} mV target after {attempt + 1} passes; its largest term is "
                f"{largest} ({terms[largest]:.2f} mV)")
    return {"ports": PORTS, "devices": devices, "predictions": predictions, "gate_area_um2": gate_area,
            "offset_target_mv": target}


def table(predictions, corners):
    """Predicted offset sigma of every bench at every corner, the worst corner of each named."""
    lines = [f"{'corner':<9}" + "".join(f"{bench:>13}" for bench in predictions)]
    for name in corners:
        lines.append(f"{name:<9}" + "".join(f"{predictions[bench]['corners'][name]['sigma_mv']:>10.2f} mV"
                                            for bench in predictions))
    lines.append("worst corner: " + ", ".join(f"{bench} {prediction['worst_corner']}"
                                              for bench, prediction in predictions.items()))
    return "\n".join(lines)


def _cap_width(kit, spec, point, finger):
    pair_cgg = point["cgg_w"] * spec["pair_fingers"] * finger
    area = spec["sample_cap_ratio"] * pair_cgg / kit.cox_f_um2
    return max(kit.wmin, _snap_up(area / spec["sample_cap_length"]))
