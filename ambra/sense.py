"""sense_amp around the latch: load, switches, SAE delay, trim code, timing and energy."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice
from .benches import STROBE
from .design import is_number, require
from .offset_model import pair_sigma_mv
from .readpath import vgs_at_density
from .views import TEMPLATES

SETTLE_ERROR_V = 2e-3
WINDOW_LIMIT_MV = 150.0
ENERGY_LIMIT_PJ = 2.0
CYCLE_NS = 30.0
EN_HIGH_NS = 20.0
TRIM_SIGMAS = 6.0
SWITCH_DROP_V = 0.02
RESISTOR_LENGTHS = (10.0, 40.0)
LOAD_RESISTOR = "res_high_po_0p35"
DELAY_RESISTOR = "res_xhigh_po_0p35"
SNAP = 0.01
LADDER_STEP_OHM = 10e3
PORTS = ["VDD", "VSS", "EN", "BL", "VREF", "VCLAMP", "OUT", "DONE"]
BITLINE_ROWS = 16
LATCH_PREFIX = "x1_"
LATCH_OUTPUTS = ("outp", "outn")
# one of each pair rises in a read, which the energy row's worst read takes as half of both
ALTERNATE_NETS = ("q", "qb", "sb", "rb", "out", "qm", "qbm", "xa", "xb", "xa2", "xb2")
QUIET_NETS = ("vdd", "vss", "vclamp", "vref", "bl", "cs", "en", "x1_inn")
INPUT_NETS = ("vin", "x1_inp")


def in_parallel(function, items):
    """`function` of every item, on as many workers as there are processors, keyed by item."""
    with ThreadPoolExecutor(max_workers=min(len(items), spice.cores())) as pool:
        return dict(zip(items, pool.map(function, items)))


def _mos(model, w, l, d, g, s, b, nf=1):
    return {"model": model, "w": w, "l": l, "nf": nf, "d": d, "g": g, "s": s, "b": b}


def _inverter(kit, name, output, gate, n=0.5, p=1.0, length=0.15):
    return {f"{name}N": _mos(kit.nmos, n, length, output, gate, "VSS", "VSS"),
            f"{name}P": _mos(kit.pmos, p, length, output, gate, "VDD", "VDD")}


def _nand(kit, name, output, a, b, middle):
    return {f"{name}N1": _mos(kit.nmos, 1.0, 0.15, output, a, middle, "VSS"),
            f"{name}N2": _mos(kit.nmos, 1.0, 0.15, middle, b, "VSS", "VSS"),
            f"{name}P1": _mos(kit.pmos, 1.0, 0.15, output, a, "VDD", "VDD"),
            f"{name}P2": _mos(kit.pmos, 1.0, 0.15, output, b, "VDD", "VDD")}


def _nor(kit, name, output, a, b, middle):
    return {f"{name}N1": _mos(kit.nmos, 0.5, 0.15, output, a, "VSS", "VSS"),
            f"{name}N2": _mos(kit.nmos, 0.5, 0.15, output, b, "VSS", "VSS"),
            f"{name}P1": _mos(kit.pmos, 2.0, 0.15, middle, a, "VDD", "VDD"),
            f"{name}P2": _mos(kit.pmos, 2.0, 0.15, output, b, middle, "VDD")}


def devices_for(kit, spec, clamp, load_length, delay_length):
    """Every device of sense_amp but the latch, keyed by instance name. Resistors carry p, m and b."""
    n, p = kit.nmos, kit.pmos
    devices = {
        # read path
        "MPRE": _mos(p, spec["precharge_width"], 0.15, "VIN", "EN", "VDD", "VDD"),
        "MPEN": _mos(p, spec["load_switch_width"], 0.15, "LT", "RUNB", "VDD", "VDD"),
        "RL": {"model": LOAD_RESISTOR, "l": load_length, "p": "LT", "m": "VIN", "b": "VSS"},
        "MCL": _mos(n, clamp["w"], clamp["l"], "VIN", "VCLAMP", "CS", "VSS"),
        "MEN": _mos(n, spec["enable_width"], 0.15, "CS", "RUN", "BL", "VSS"),

        # SAE delay: the RC stage delays the rise of EN only, and ENB empties it at once
        "RD": {"model": DELAY_RESISTOR, "l": delay_length, "p": "END", "m": "ND", "b": "VSS"},
        "MCD": _mos(n, spec["delay_cap_width"], spec["delay_cap_length"], "VSS", "ND", "VSS", "VSS"),
        "MDR": _mos(n, 0.5, 0.15, "ND", "ENB", "VSS", "VSS"),
    }
    devices.update(_inverter(kit, "MENB", "ENB", "EN"))
    devices.update(_inverter(kit, "MED", "END", "ENB"))
    # long, narrow devices keep the crowbar current low while ND ramps through the threshold, and two
    # plain inverters drive the latch's switches
    devices.update(_inverter(kit, "MTR", "NB", "ND", n=0.42, p=0.42, length=1.0))
    devices.update(_inverter(kit, "MTK", "NBB", "NB"))
    devices.update(_inverter(kit, "MTT", "TRACK", "NBB", n=1.0, p=2.0))
    # SAE falls once DONE is set, which stops the latch and its PMOS stage for the rest of the read,
    # and with EN, before TRACK closes the switches again
    devices.update(_nor(kit, "MSA", "SAE", "TRACK", "RUNB", "SAEM"))

    # SR latch of NAND gates, DONE and the output
    devices.update(_inverter(kit, "MSB", "SB", "OUTP"))
    devices.update(_inverter(kit, "MRB", "RB", "OUTN"))
    devices.update(_nand(kit, "MQ", "Q", "SB", "QB", "QM"))
    devices.update(_nand(kit, "MQB", "QB", "RB", "Q", "QBM"))
    devices.update({
        # X falls once the SR latch holds the decision on OUTP or OUTN, with the other output low, so
        # that both outputs passing through the threshold together never set DONE
        "MSTN1": _mos(n, 1.0, 0.15, "X", "Q", "XA", "VSS"),
        "MSTN2": _mos(n, 1.0, 0.15, "XA", "OUTP", "XA2", "VSS"),
        "MSTN3": _mos(n, 1.0, 0.15, "XA2", "RB", "VSS", "VSS"),
        "MSTN4": _mos(n, 1.0, 0.15, "X", "QB", "XB", "VSS"),
        "MSTN5": _mos(n, 1.0, 0.15, "XB", "OUTN", "XB2", "VSS"),
        "MSTN6": _mos(n, 1.0, 0.15, "XB2", "SB", "VSS", "VSS"),
        "MSTP1": _mos(p, 2.0, 0.15, "XC", "Q", "VDD", "VDD"),
        "MSTP2": _mos(p, 2.0, 0.15, "XC", "OUTP", "VDD", "VDD"),
        "MSTP3": _mos(p, 2.0, 0.15, "XC", "RB", "VDD", "VDD"),
        "MSTP4": _mos(p, 2.0, 0.15, "X", "QB", "XC", "VDD"),
        "MSTP5": _mos(p, 2.0, 0.15, "X", "OUTN", "XC", "VDD"),
        "MSTP6": _mos(p, 2.0, 0.15, "X", "SB", "XC", "VDD"),
    })
    # DONE is held from the settled SR latch until EN falls
    devices.update(_nand(kit, "MDZ", "Z", "X", "DONEB", "ZM"))
    devices.update(_nand(kit, "MDB", "DONEB", "EN", "Z", "DBM"))
    devices.update(_inverter(kit, "MDI", "DONE", "DONEB"))
    devices.update(_nand(kit, "MRN", "RUNB", "EN", "DONEB", "RM"))
    devices.update(_inverter(kit, "MRU", "RUN", "RUNB"))
    devices.update(_inverter(kit, "MOUT", "OUT", "QB", n=1.0, p=2.0))
    return devices


def bitline_devices(kit, spec):
    return {f"MS{row}": _mos(kit.nmos, spec["select_width"], 0.15, "BL_COL", f"WL{row}", f"C{row}", "VSS")
            for row in range(BITLINE_ROWS)}


# PARTS AT EVERY CORNER

def measure_parts(kit, spec, corners, v_read, folder):
    """Poly resistance per um and end resistance, and switch on-resistance, at every corner."""
    switches = {"MEN": {"model": kit.nmos, "w": spec["enable_width"], "l": 0.15},
                "MSEL": {"model": kit.nmos, "w": spec["select_width"], "l": 0.15},
                "MPEN": {"model": kit.pmos, "w": spec["load_switch_width"], "l": 0.15}}
    resistors = {"RLOAD": LOAD_RESISTOR, "RDELAY": DELAY_RESISTOR}

    def one(name):
        deck = TEMPLATES.get_template("sense_parts.spice.j2").render(
            header=spice.corner_header(kit, corners[name]), resistors=resistors, lengths=RESISTOR_LENGTHS,
            switches=switches, v_source=v_read, drop=SWITCH_DROP_V)
        output = spice.cached_run(deck, folder, f"parts_{name}")
        parts = {}
        for label, key in (("RLOAD", "load"), ("RDELAY", "delay")):
            short, long = (spice.single(output, f"r_{label.lower()}_{index}") for index in range(2))
            per_um = (long - short) / (RESISTOR_LENGTHS[1] - RESISTOR_LENGTHS[0])
            require(per_um > 0, f"{label} shows no resistance per length at {name}")
            parts[key] = {"per_um": per_um, "ends": short - per_um * RESISTOR_LENGTHS[0]}
        for switch in switches:
            parts[f"r_{switch.lower()}"] = spice.single(output, f"r_{switch.lower()}")
        return parts

    return in_parallel(one, list(corners))


def resistance(part, length):
    return part["ends"] + part["per_um"] * length


def length_for(part, ohms):
    length = (ohms - part["ends"]) / part["per_um"]
    require(length > 1.0, f"a poly resistor of {ohms:g} ohm is shorter than 1 um")
    return round(math.ceil(length / SNAP - 1e-9) * SNAP, 6)


# INPUT CAPACITANCE, DELAY AND ENERGY

def input_capacitance(kit, corner, latch_subcircuit, clamp, precharge, levels, folder):
    deck = TEMPLATES.get_template("input_cap.spice.j2").render(
        header=spice.corner_header(kit, corner), subcircuit=latch_subcircuit, clamp=clamp, precharge=precharge,
        frequency="1e6", **levels)
    return spice.single(spice.cached_run(deck, folder, f"cin_{corner['name']}"), "c_in")


DELAY_NETS = ("ENB", "END", "ND", "NB", "NBB", "TRACK", "SAE", "SAEM")
DELAY_PATH = ("MENBN", "MENBP", "MEDN", "MEDP", "MDR", "MCD", "MTRN", "MTRP", "MTKN", "MTKP", "MTTN", "MTTP",
              "MSAN1", "MSAN2", "MSAP1", "MSAP2")
READ_PATH = ("MPRE", "MPEN", "MCL", "MEN", "RL")

# supply parts of the energy split, keyed by the name of each part's own supply net and source
ENERGY_PARTS = {"read": "cell and clamp", "delay": "SAE delay", "latch": "latch", "logic": "logic and buffers",
                "ladder": "ladder and VCLAMP bias"}
CROSSINGS = ("SAE", "TRACK", "OUTP", "OUTN", "RUNB")  # cross the logic block in metal4


def energy_part(device):
    """The supply part of a sense_amp device; the latch and the ladder are parts of their own."""
    if device in READ_PATH:
        return "read"
    if device in DELAY_PATH:
        return "delay"
    return "logic"


def delay_wiring(wiring):
    """Wiring of the nets that the SAE delay deck holds. The joints of the drawn resistors lie along
    RD, so half of their wiring is put on ND, as the Elmore delay of an even line weighs it."""
    nets = {net: wiring.get(net.lower(), 0.0) for net in DELAY_NETS}
    nets["ND"] += 0.5 * sum(value for net, value in wiring.items() if net.startswith("net_"))
    return nets


def sae_delays(kit, corner, devices, lengths, latch_subcircuit, folder, wiring=None):
    """Enable to TRACK falling and to SAE rising, with the latch and each net's wiring as their load,
    for each length of RD."""
    resistor = devices["RD"]
    lines = [spice.device_line(name, devices[name]) for name in DELAY_PATH]
    deck = TEMPLATES.get_template("sae_delay.spice.j2").render(
        header=spice.corner_header(kit, corner), subcircuit=latch_subcircuit, lines=lines, resistor=resistor,
        lengths=lengths, t_stop=EN_HIGH_NS + 20, half=corner["vdd"] / 2, wiring=delay_wiring(wiring or {}))
    output = spice.cached_run(deck, folder, f"delay_{corner['name']}")
    return [(spice.single(output, f"delay{index}") * 1e9, spice.single(output, f"strobe{index}") * 1e9)
            for index in range(len(lengths))]


def latch_charge(kit, corner, latch_subcircuit, v_in, v_ref, strobe_ns, folder):
    """Charge that the latch draws from VDD over one strobe that DONE ends, with V_IN and V_REF of
    the read held on its inputs."""
    deck = TEMPLATES.get_template("latch_energy.spice.j2").render(
        header=spice.corner_header(kit, corner), subcircuit=latch_subcircuit, v_in=v_in, v_ref=v_ref,
        timing=STROBE, cycle_ns=CYCLE_NS, high_ns=EN_HIGH_NS, strobe_ns=strobe_ns)
    return spice.single(spice.cached_run(deck, folder, "latch_energy"), "q_latch")


def with_wiring(subcircuit, wiring):
    """A subcircuit with a capacitor to VSS on each named net, for the wiring of its last extraction."""
    lines = [f"CW{net} {net} VSS {value:.4g}" for net, value in sorted(wiring.items()) if value > 0]
    head, tail = subcircuit.rsplit(".ends", 1)
    return head + "".join(f"{line}\n" for line in lines) + ".ends" + tail


def latch_wiring(wiring):
    """Wiring of the latch's own nets and of the outputs that its inverters drive, by the latch's
    net names. The sampled inputs are counted with C_IN."""
    nets = {net[len(LATCH_PREFIX):].upper(): value for net, value in wiring.items()
            if net.startswith(LATCH_PREFIX) and net not in INPUT_NETS + QUIET_NETS}
    nets.update({net.upper(): wiring.get(net, 0.0) for net in LATCH_OUTPUTS})
    return nets


def logic_capacitance(kit, devices):
    """Gate capacitance of the logic that toggles once a read, as a bound on its switched charge."""
    gates = [device for name, device in devices.items()
             if "w" in device and name not in ("MCD", "MCL", "MPEN", "MEN", "MPRE")]
    return sum(device["w"] * device["l"] for device in gates) * kit.cox_f_um2


# LADDER

def ladder_resistance(vdd, share_pj, step_ohm=LADDER_STEP_OHM):
    """Smallest total ladder resistance, on a step of 10 kOhm, whose current over one read cycle
    stays within the ladder's energy share."""
    require(share_pj > 0, f"the ladder's energy share must be positive, not {share_pj!r}")
    least = vdd ** 2 * CYCLE_NS * 1e-9 / (share_pj * 1e-12)
    return math.ceil(least / step_ohm - 1e-9) * step_ohm


# TRIM CODE

def trim_margins(levels, tap, segments):
    """Margin of one tap to V_IN(R_ON) below it and V_IN(R_OFF) above it, per corner, in volts."""
    margins = {}
    for corner, level in levels.items():
        v_ref = tap * level["vdd"] / segments
        margins[corner] = min(level["v_off"] - v_ref, v_ref - level["v_on"])
    return margins


def trim_code(levels, segments):
    """Tap with the largest worst-case margin over all corners; the lower tap wins a tie."""
    require(levels, "no corner to choose the trim code at")
    best = None
    for tap in range(1, segments):
        margins = trim_margins(levels, tap, segments)
        worst = min(margins.values())
        if best is None or worst > best[1] + 1e-12:
            best = (tap, worst)
    return best[0]


def path_sigma_mv(kit, latch_sigma_mv, clamp, r_load, r_series, g_m):
    """Offset of the whole read path at V_IN: the latch and the clamp's threshold, which RL sees
    through the source follower's degeneration."""
    clamp_vth = pair_sigma_mv(kit, kit.nmos, clamp["w"], clamp["l"], 1) / math.sqrt(2.0)
    clamp_term = clamp_vth * r_load / (r_series + 1.0 / g_m)
    return math.sqrt(latch_sigma_mv ** 2 + clamp_term ** 2), clamp_term


# LOAD

def _effective_load(parts, corner, r_load):
    """RL drawn for `r_load` ohm at tt, at `corner`, with MPEN in series."""
    length = (r_load - parts["tt"]["load"]["ends"]) / parts["tt"]["load"]["per_um"]
    return resistance(parts[corner]["load"], length) + parts[corner]["r_mpen"]


def _vdsat(table, length, vsb, current, width):
    point = table.at_vgs(length, vsb, vgs_at_density(table, length, vsb, current / width))
    return 2.0 / point["gm_w"] * point["id_w"]


def load_bounds(read_path, design, parts, pairs, tables, kit, low_currents):
    """Largest RL at tt from the latch's range and the clamp's saturation, and the least from the window,
    before the settling bound that needs C_IN."""
    margin = design["read"]["latch_cm_margin"]
    needed = design["read"]["window_margin"] * WINDOW_LIMIT_MV * 1e-3
    clamp = read_path["clamp"]
    upper, lower = {}, {}
    for corner, values in read_path["corners"].items():
        def at_tt(effective):
            # inverse of _effective_load
            part, switch = parts[corner]["load"], parts[corner]["r_mpen"]
            length = (effective - switch - part["ends"]) / part["per_um"]
            return parts["tt"]["load"]["ends"] + parts["tt"]["load"]["per_um"] * length

        vdd = values["vdd"]
        upper[("range", corner)] = at_tt((vdd - pairs[corner]["nmos_from"] - margin) / values["i_on"])
        low = low_currents[corner]
        v_source = low["current"] * low["r_series"]
        v_dsat = _vdsat(tables[kit.nmos][corner], clamp["l"], min(v_source, 0.6), low["current"], clamp["w"])
        upper[("saturation", corner)] = at_tt((vdd - v_source - v_dsat) / low["current"])
        lower[("window", corner)] = at_tt(needed / (values["i_on"] - values["i_off"]))
    return upper, lower


def settle_time_ns(parts, corner, values, r_load, c_in):
    r_effective = _effective_load(parts, corner, r_load)
    step = values["i_on"] * r_effective
    return math.log(step / SETTLE_ERROR_V) * r_effective * c_in * 1e9


def settle_bound(parts, read_path, r_load_from, c_in, budget_ns):
    """Largest RL at tt whose V_IN settles to 2 mV within the budget at every corner."""
    def fits(r_load):
        return all(settle_time_ns(parts, corner, values, r_load, c_in[corner]) <= budget_ns
                   for corner, values in read_path["corners"].items())
    low, high = 1000.0, r_load_from
    if fits(high):
        return high
    require(fits(low), f"V_IN cannot settle to 2 mV within {budget_ns:g} ns even with a 1 kOhm load")
    for _ in range(40):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if fits(middle) else (low, middle)
    return low


def levels(read_path, parts, r_load):
    result = {}
    for corner, values in read_path["corners"].items():
        r_effective = _effective_load(parts, corner, r_load)
        result[corner] = {"vdd": values["vdd"], "r_load": r_effective,
                          "v_on": values["vdd"] - values["i_on"] * r_effective,
                          "v_off": values["vdd"] - values["i_off"] * r_effective,
                          "window_mv": (values["i_on"] - values["i_off"]) * r_effective * 1e3}
    return result


# TIMING, ENERGY AND THE TRIM MARGIN

def size_timing(kit, spec, corners, parts, read_path, level, c_in, clamp, r_load, latch_subcircuit, folder,
                wiring=None):
    """RL's length, and the delay resistor that holds SAE until V_IN has settled at every corner."""
    load_length = length_for(parts["tt"]["load"], r_load)
    settle = {name: settle_time_ns(parts, name, read_path["corners"][name], r_load, c_in[name]) for name in corners}
    trial = devices_for(kit, spec, dict(clamp, model=kit.nmos), load_length, 1.0)
    lengths = (20.0, 60.0)
    delays = in_parallel(lambda name: sae_delays(kit, corners[name], trial, lengths, latch_subcircuit, folder,
                                                 wiring), list(corners))
    needed = []
    for name, runs in delays.items():
        short, long = (run[0] for run in runs)
        slope = (long - short) / (lengths[1] - lengths[0])
        require(slope > 0, f"the SAE delay does not grow with its resistor at {name}")
        needed.append(lengths[0] + (settle[name] - short) / slope)
    delay_length = max(1.0, math.ceil(max(needed) / SNAP - 1e-9) * SNAP)
    devices = devices_for(kit, spec, dict(clamp, model=kit.nmos), load_length, delay_length)
    final = in_parallel(lambda name: sae_delays(kit, corners[name], devices, (delay_length,), latch_subcircuit,
                                              folder, wiring)[0], list(corners))

    timing = {}
    for name in corners:
        # the fit is straight to a few ps; a delay short of the settling time leaves V_IN unsettled
        track, strobe = final[name]
        require(track >= 0.98 * settle[name],
                f"the switches open {track:.2f} ns after EN at {name}, short of the {settle[name]:.2f} ns that "
                f"V_IN takes to settle")
        timing[name] = {"t_settle_ns": settle[name], "t_track_ns": track, "t_sae_ns": strobe,
                        "t_valid_ns": strobe + spec["latch_logic_ns"], "c_in_ff": c_in[name] * 1e15,
                        "r_load": level[name]["r_load"]}
    slowest = max(timing, key=lambda name: timing[name]["t_valid_ns"])
    require(timing[slowest]["t_valid_ns"] <= spec["settle_budget_ns"] + 1e-9,
            f"enable to valid output is {timing[slowest]['t_valid_ns']:.1f} ns at {slowest}, above the "
            f"{spec['settle_budget_ns']:g} ns budget")
    return {"devices": devices, "corners": timing, "load_length": load_length, "delay_length": delay_length}


def energy(kit, design, corner, read_path, level, c_in, timing, latch_subcircuit, v_ref, folder, wiring=None,
           bias_current=0.0):
    """Read energy of the R_ON read at tt from the energy equation: VDD times the cell current until
    DONE, the ladder's and the VCLAMP bias's currents over the cycle, and the switched charge of every
    node. The charge that recharges V_IN is the part of the cell's charge that C_IN gave, so it has no
    term of its own. The latch's charge comes from its own strobe deck with its wiring, and the rest from gate capacitance and
    the wiring of the last extraction, each net rising once a read or, for the nets of the SR latch
    and the output, once in two reads."""
    spec = design["sense"]
    vdd = level["tt"]["vdd"]
    wiring = wiring or {}
    devices = timing["devices"]
    t_done = timing["corners"]["tt"]["t_valid_ns"] * 1e-9
    delay_cap = devices["MCD"]["w"] * devices["MCD"]["l"] * kit.cox_f_um2
    switched = switched_wiring(wiring)
    wired_latch = with_wiring(latch_subcircuit, latch_wiring(wiring))
    charges = {
        "cell": read_path["corners"]["tt"]["i_on"] * t_done,
        "ladder": vdd / design["ladder"]["r_total"] * CYCLE_NS * 1e-9,
        "bias": bias_current * CYCLE_NS * 1e-9,
        "latch": latch_charge(kit, corner, wired_latch, level["tt"]["v_on"], v_ref, spec["latch_logic_ns"], folder),
        "delay": delay_cap * vdd,
        "logic": logic_capacitance(kit, devices) * vdd,
        "wiring": sum(switched.values()) * vdd,
    }
    terms = {name: charge * vdd * 1e12 for name, charge in charges.items()}
    total = sum(terms.values())
    budget = ENERGY_LIMIT_PJ * (1 - spec["energy_margin"])
    node = largest_node(switched) if switched else None
    return {"terms_pj": terms, "energy_pj": total, "ceiling_pj": budget, "margin_met": total <= budget,
            "largest_wiring": {"net": node[0], "pj": node[1] * vdd * vdd * 1e12} if node else None}


def switched_wiring(wiring):
    """Switched wiring of the nets outside the latch, each weighed by how often it rises in the worst
    read. V_IN and the sampled input are counted with C_IN, the latch's nets in its strobe deck, and
    the supplies, the bias, the reference and EN (charged by its own driver) with nothing."""
    skipped = QUIET_NETS + INPUT_NETS + LATCH_OUTPUTS
    return {net: value * (0.5 if net in ALTERNATE_NETS else 1.0) for net, value in wiring.items()
            if net not in skipped and not net.startswith(LATCH_PREFIX)}


def largest_node(switched):
    """Net with the most switched wiring; a tie goes to the first name."""
    require(switched, "no switched net to pick the largest from")
    return min(switched.items(), key=lambda item: (-item[1], item[0]))


def _clamp_gm(table, clamp, current, vsb):
    vgs = vgs_at_density(table, clamp["l"], vsb, current / clamp["w"])
    return table.at_vgs(clamp["l"], vsb, vgs)["gm_w"] * clamp["w"]


def check_trim(kit, level, trim, segments, latch_prediction, clamp, read_path, r_on, tables):
    """Margin of the trim tap at every corner against six sigma of the read path's offset plus the
    latch's systematic offset. The R_ON read is taken, whose clamp term is the larger."""
    margins = trim_margins(level, trim, segments)
    systematic = abs(latch_prediction["gains"]["systematic_mv"])
    rows = {}
    for corner, margin in margins.items():
        values = read_path["corners"][corner]
        series = r_on + values["r_fixed"]
        g_m = _clamp_gm(tables[kit.nmos][corner], clamp, values["i_on"], min(values["i_on"] * series, 0.6))
        sigma, clamp_term = path_sigma_mv(kit, latch_prediction["sigma_mv"], clamp, level[corner]["r_load"],
                                          series, g_m)
        rows[corner] = {"margin_mv": margin * 1e3, "sigma_mv": sigma, "clamp_mv": clamp_term,
                        "needed_mv": TRIM_SIGMAS * sigma + systematic}
    return {"tap": trim, "worst": require_trim_margin(rows, trim), "corners": rows}


def require_trim_margin(rows, tap):
    """Corner with the least margin over its need, or DesignError if any margin falls short."""
    require(rows, "no corner to judge the trim margin at")
    for corner, row in rows.items():
        for key in ("margin_mv", "needed_mv"):
            value = row.get(key)
            require(is_number(value),
                    f"the trim {key} at {corner} is not a number: {value!r}")
    worst = min(sorted(rows), key=lambda corner: rows[corner]["margin_mv"] - rows[corner]["needed_mv"])
    row = rows[worst]
    require(row["margin_mv"] >= row["needed_mv"],
            f"trim tap {tap} leaves {row['margin_mv']:.1f} mV at {worst}, below the {row['needed_mv']:.1f} mV of "
            f"six sigma of the read path plus the latch's systematic offset")
    return worst


def table(timing, trim, energy_figures):
    lines = [f"{'corner':<9}{'C_IN':>7}{'settle':>9}{'t_SAE':>8}{'t_valid':>9}{'trim margin':>13}{'6 sigma+mean':>14}"]
    for corner, row in timing["corners"].items():
        margin = trim["corners"][corner]
        lines.append(f"{corner:<9}{row['c_in_ff']:>4.0f} fF{row['t_settle_ns']:>6.2f} ns{row['t_sae_ns']:>5.2f} ns"
                     f"{row['t_valid_ns']:>6.2f} ns{margin['margin_mv']:>9.1f} mV{margin['needed_mv']:>10.1f} mV")
    terms = ", ".join(f"{name} {value:.2f}" for name, value in energy_figures["terms_pj"].items())
    lines.append(f"read energy at tt {energy_figures['energy_pj']:.2f} pJ ({terms}); "
                 f"the {energy_figures['ceiling_pj']:.2f} pJ budget is "
                 f"{'met' if energy_figures['margin_met'] else 'NOT MET'}")
    node = energy_figures.get("largest_wiring")
    if node:
        lines.append(f"most switched wiring on {node['net']} ({node['pj']:.3f} pJ)")
    return "\n".join(lines)


# KICKBACK ON THE HELD INPUTS

def kickback(kit, corner, latch_subcircuit, source, folder, name):
    """Held input before SAE and its largest move down and up while the latch decides, in volts."""
    deck = TEMPLATES.get_template("latch_kick.spice.j2").render(
        header=spice.corner_header(kit, corner), subcircuit=latch_subcircuit, source=source, timing=STROBE)
    output = spice.cached_run(deck, folder, f"kick_{name}_{corner['name']}")
    return {key: spice.single(output, key) for key in ("held", "kick_down", "kick_up")}


def kick_shortfalls(kicks, pairs, margin):
    """How far the strobe's kick carries the held inputs out of the deciding pair's range, less the
    margin, per bench and corner in volts: the read window's bench must stay above the NMOS pair's
    start and the PMOS-only bench below the PMOS pair's end. Zero or less is inside."""
    result = {}
    require(kicks, "no kickback run to judge")
    for (bench, corner), kick in kicks.items():
        require(corner in pairs, f"no pair range at {corner}")
        for key in ("held", "kick_down", "kick_up"):
            value = kick.get(key)
            require(is_number(value),
                    f"the kickback figure {key} of {bench} at {corner} is not a number: {value!r}")
        if bench == "offset":
            result[(bench, corner)] = pairs[corner]["nmos_from"] + margin - (kick["held"] - kick["kick_down"])
        else:
            result[(bench, corner)] = kick["held"] + kick["kick_up"] - (pairs[corner]["pmos_to"] - margin)
    return result
