"""Offset gains of the latch from a threshold-perturbation run, in the manner of a DC match analysis."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, kits, spice

SHIFT_V = 0.02
PERTURBED = {"pair": ("MIP", SHIFT_V), "cross_n": ("MNP", SHIFT_V), "cross_p": ("MPP", -SHIFT_V)}


def _copy_block(index, source):
    i = index
    return "\n".join([
        f"VSP{i} SP{i} 0 {{vcm+vd{i}/2}}",
        f"VSN{i} SN{i} 0 {{vcm-vd{i}/2}}",
        f"RL{i} SP{i} VIN{i} {source['r_load']:.6g}",
        f"RREF{i} SN{i} VREF{i} {source['r_reference']:.6g}",
        f"CVIN{i} VIN{i} 0 {source['c_vin']:.4g}",
        f"CVREF{i} VREF{i} 0 {source['c_vref']:.4g}",
        f"X{i} VDD 0 VIN{i} VREF{i} TRACK SAE OUTP{i} OUTN{i} latch{i}",
    ])


def _control(count):
    return benches.copies_control(
        count, lambda i: [f"  let value = vdiff[{i}]", f"  alterparam vd{i} = $&value"], ["  reset"])


def _copy_deck(kit, source, devices, shifts):
    ports = ["VDD", "VSS", "VIN", "VREF", "TRACK", "SAE", "OUTP", "OUTN"]
    timing = benches.STROBE
    return "\n".join([
        "* latch offset gain run", spice.header(kit, vdd=kit.vdd),
        f".param vcm={{vdd*{source['cm_fraction']:.5f}}} vd0=0",
        spice.subcircuit("latch0", ports, devices, shifts), _copy_block(0, source),
        "VDD VDD 0 {vdd}",
        f"VTRACK TRACK 0 PWL(0 {{vdd}} {timing['t_open']}n {{vdd}} {timing['t_open_end']}n 0)",
        f"VSAE SAE 0 PWL(0 0 {timing['t_strobe']}n 0 {timing['t_strobe_end']}n {{vdd}})",
        _control(1)])


def gains(kit, cells, source, folder, workers=None):
    """For each device set in `cells`, the offset change per volt of threshold of each perturbed device."""
    jobs = []
    for cell_index, devices in enumerate(cells):
        jobs.append((cell_index, "base", devices, {}))
        for term, (name, shift) in PERTURBED.items():
            jobs.append((cell_index, term, devices, {name: shift}))

    def one(job):
        cell_index, term, devices, shifts = job
        output = spice.run(_copy_deck(kit, source, devices, shifts), Path(folder) / f"cell{cell_index}_{term}",
                           "gain")
        return spice.single(output, "offset")

    with ThreadPoolExecutor(max_workers=workers or spice.cores()) as pool:
        offsets = list(pool.map(one, jobs))

    results = [{} for _ in cells]
    values = {(job[0], job[1]): offset for job, offset in zip(jobs, offsets)}
    for cell_index, cell_gains in enumerate(results):
        base = values[(cell_index, "base")]
        for term, (_, shift) in PERTURBED.items():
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


def predict(kit, devices, cell_gains):
    terms = {}
    for term, (name, _) in PERTURBED.items():
        device = devices[name]
        terms[term] = cell_gains[term] * pair_sigma_mv(kit, device["model"], device["w"], device["l"],
                                                       device["nf"])
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    pair = devices["MIP"]
    ratio = (pair_sigma_mv(kit, pair["model"], pair["w"] / 4, pair["l"], pair["nf"])
             / pair_sigma_mv(kit, pair["model"], pair["w"], pair["l"], pair["nf"]))
    return {"sigma_mv": total, "terms_mv": terms, "gains": cell_gains, "area_law_ratio": ratio}
