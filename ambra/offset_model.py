"""Offset gains of the latch from a threshold-perturbation run, in the manner of a DC match analysis."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches, kits, spice

PORTS = ["VDD", "VSS", "VIN", "VREF", "TRACK", "SAE", "OUTP", "OUTN"]


def _finger_shifts(drawn, shifts):
    return {finger: shift for name, shift in shifts.items() for finger in drawn
            if finger == name or finger.rsplit("_", 1)[0] == name}


def gain_deck(kit, corner, source, devices, terms):
    # every finger as its own device, as extraction gives them; a device's shift moves all its fingers.
    # A whole multi-finger device can also fall in a bin whose model is broken at some corner.
    # The unshifted latch and one copy per shift are bisected together in one run: six copies took
    # 9.1 s at tt on one processor, and one copy alone 3.9 s.
    drawn = spice.as_drawn(devices)
    shifts = [{}] + [{name: shift} for name, shift in terms.values()]
    subcircuits = [spice.subcircuit(f"latch{index}", PORTS, drawn, _finger_shifts(drawn, shift))
                   for index, shift in enumerate(shifts)]
    return benches.gain_deck(spice.corner_header(kit, corner), subcircuits, source,
                             corner["vdd"] * source["cm_fraction"])


def read_gains(output, terms):
    """Offset change per volt of threshold of the device behind each term, from the copies of one gain
    deck, and the unshifted copy's offset as systematic_mv."""
    copies = len(terms) + 1
    for index in range(copies):
        if f"offset[{index}] not bracketed" in output:
            raise spice.SpiceError(f"the offset of gain copy {index} is not bracketed within "
                                   f"{benches.SPAN_V * 1e3:g} mV")
    offsets = spice.figures(output, "offset")
    if len(offsets) != copies or not all(math.isfinite(value) for value in offsets):
        raise spice.SpiceError(f"expected {copies} finite offsets from the gain deck, found {offsets}")
    base = offsets[0]
    result = {term: abs(offset - base) * 1e-3 / abs(shift)
              for (term, (_, shift)), offset in zip(terms.items(), offsets[1:])}
    result["systematic_mv"] = base
    return result


def gains(decks, folder):
    """Gains from every gain deck in `decks`, a dict of (deck, terms) by name. Each deck is one ngspice
    run, with no more runs at a time than there are processors."""
    names = list(decks)
    if not names:
        return {}

    def one(name):
        deck, terms = decks[name]
        return read_gains(spice.run(deck, Path(folder) / name, "gain"), terms)

    with ThreadPoolExecutor(max_workers=min(len(names), spice.cores())) as pool:
        return dict(zip(names, pool.map(one, names)))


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
