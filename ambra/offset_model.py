"""Offset gains of the latch from a threshold-perturbation run, in the manner of a DC match analysis."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, kits, spice

PORTS = ["VDD", "VSS", "VIN", "VREF", "TRACK", "SAE", "OUTP", "OUTN"]


def gain_deck(kit, source, devices, shifts):
    # every finger as its own device, as extraction gives them; a device's shift moves all its fingers.
    # A whole multi-finger device can also fall in a bin whose model is broken at some corner.
    drawn = spice.as_drawn(devices)
    finger_shifts = {finger: shift for name, shift in shifts.items() for finger in drawn
                     if finger == name or finger.rsplit("_", 1)[0] == name}
    return benches.gain_deck(spice.header(kit, vdd=kit.vdd), spice.subcircuit("latch0", PORTS, drawn, finger_shifts),
                             source)


def gains(kit, cells, source, terms, folder, workers=None):
    """For each device set in `cells`, the offset change per volt of threshold of the device behind
    each term, where `terms` maps a term to its device and the threshold step."""
    jobs = []
    for cell_index, devices in enumerate(cells):
        jobs.append((cell_index, "base", devices, {}))
        for term, (name, shift) in terms.items():
            jobs.append((cell_index, term, devices, {name: shift}))

    def one(job):
        cell_index, term, devices, shifts = job
        output = spice.run(gain_deck(kit, source, devices, shifts), Path(folder) / f"cell{cell_index}_{term}",
                           "gain")
        return spice.single(output, "offset")

    with ThreadPoolExecutor(max_workers=workers or spice.cores()) as pool:
        offsets = list(pool.map(one, jobs))

    results = [{} for _ in cells]
    values = {(job[0], job[1]): offset for job, offset in zip(jobs, offsets)}
    for cell_index, cell_gains in enumerate(results):
        base = values[(cell_index, "base")]
        for term, (_, shift) in terms.items():
            cell_gains[term] = abs(values[(cell_index, term)] - base) * 1e-3 / abs(shift)
        cell_gains["systematic_mv"] = base
    return results


def pair_sigma_mv(kit, model, width, length, fingers):
    """Sigma of the threshold difference of two devices of `fingers` fingers each (Pelgrom).

    The layout draws every finger as its own device and the kit scales each instance's
    threshold spread with that instance's width, so the geometry factor is taken per finger.
    """
    finger = width / fingers
    return math.sqrt(2.0) * kits.sigma_vth(kit, model, finger, length) / math.sqrt(fingers) * 1e3


def predict(kit, devices, cell_gains, terms):
    """Offset sigma from the gains, and the area-law ratio of the device behind the term 'pair'."""
    values = {}
    for term, (name, _) in terms.items():
        device = devices[name]
        values[term] = cell_gains[term] * pair_sigma_mv(kit, device["model"], device["w"], device["l"],
                                                        device["nf"])
    total = math.sqrt(sum(value ** 2 for value in values.values()))
    pair = devices[terms["pair"][0]]
    ratio = (pair_sigma_mv(kit, pair["model"], pair["w"] / 4, pair["l"], pair["nf"])
             / pair_sigma_mv(kit, pair["model"], pair["w"], pair["l"], pair["nf"]))
    return {"sigma_mv": total, "terms_mv": values, "gains": cell_gains, "area_law_ratio": ratio,
            "pair": terms["pair"][0]}
