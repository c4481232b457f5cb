"""ref_ladder: the reference ladder, its tap switches and decoder, and the VCLAMP bias."""

import math

from . import benches, sense, spice
from .design import is_number, require
from .readpath import vgs_at_density
from .views import TEMPLATES

CODE_BITS = benches.CODE_BITS
BIAS_RESISTOR = sense.DELAY_RESISTOR    # the highest sheet poly, which keeps the 1 MOhm divider short
LADDER_RESISTOR = sense.LOAD_RESISTOR   # the load's poly, so that the taps follow RL over the corners
SUBTHRESHOLD_DECADES = 2.5              # how far MCL's current falls while EN is low and its source floats up
CAP_LENGTH = 4.0                        # um, gate length of the bias capacitor's fingers
CAP_FINGER_WIDTH = 10.0                 # um
DECODER_N, DECODER_P = 0.42, 0.84       # um, static decoder gates: only their leakage matters once CODE settles
PORTS = ["VDD", "VSS", *(f"CODE{bit}" for bit in range(CODE_BITS)), "VREF", "VCLAMP"]
BIAS_PORTS = ["VDD", "VSS", "VCLAMP"]
TOP_PORTS = ["VDD", "VSS", "EN", *(f"CODE{bit}" for bit in range(CODE_BITS)), "BL", "OUT", "DONE"]


def bias_current(vdd, share_pj, cycle_ns=sense.CYCLE_NS):
    """The bias divider's current, which is the replica's, from the bias's energy share of a cycle."""
    require(is_number(share_pj) and share_pj > 0,
            f"the VCLAMP bias's energy share must be positive, not {share_pj!r}")
    require(is_number(vdd) and vdd > 0, f"the supply must be positive, not {vdd!r}")
    return share_pj * 1e-12 / (vdd * cycle_ns * 1e-9)


def replica_sizes(kit, clamp, enable_width, enable_length, i_ref, i_rep):
    """Replicas of MCL and MEN at MCL's current density for the reference cell. MCL's replica keeps
    MCL's length and scales its width; MEN's replica scales its width to length ratio, at the kit's
    narrowest width where the scaled width would be narrower."""
    require(i_ref > 0 and i_rep > 0, "the reference and replica currents must be positive")
    ratio = i_rep / i_ref
    width = round(clamp["w"] * ratio, 2)
    require(width >= kit.wmin,
            f"the replica of MCL at {i_rep * 1e6:.2f} uA would be {width:g} um wide, below the kit's "
            f"{kit.wmin:g} um; the bias's energy share would have to reach "
            f"{kit.wmin / clamp['w'] * i_ref / i_rep:.2f} times its value, or MCL be narrower")
    enable_w = max(kit.wmin, round(enable_width * ratio, 2))
    enable_l = max(kit.lmin, math.ceil(enable_length * enable_w / (enable_width * ratio) / sense.SNAP - 1e-9)
                   * sense.SNAP)
    return {"clamp": {"w": width, "l": clamp["l"]}, "enable": {"w": enable_w, "l": round(enable_l, 2)},
            "ratio": ratio}


def _replica_switch(parts, corner, enable_width, enable_length, replica):
    """MEN's replica on-resistance, scaled from MEN's by the width to length ratios."""
    scale = (enable_width / enable_length) / (replica["enable"]["w"] / replica["enable"]["l"])
    return parts[corner]["r_men"] * scale


def solve_bias(table, replica, r_top, r_bottom, r_switch, vdd):
    """Operating point of the bias divider: I from VDD - I (R_top + R_bottom + R_switch) = V_GS(I)."""
    width, length = replica["clamp"]["w"], replica["clamp"]["l"]
    low, high = 0.0, vdd / (r_top + r_bottom + r_switch)
    for _ in range(60):
        current = 0.5 * (low + high)
        v_source = current * (r_bottom + r_switch)
        vgs = vgs_at_density(table, length, min(v_source, 0.6), current / width)
        if vdd - current * r_top - v_source - vgs > 0:
            low = current
        else:
            high = current
    current = 0.5 * (low + high)
    v_source = current * (r_bottom + r_switch)
    return {"i_rep": current, "v_rd": current * r_bottom, "v_clamp": vdd - current * r_top,
            "vgs": vgs_at_density(table, length, min(v_source, 0.6), current / width)}


def kick_charge(kit, table, clamp, i_ref, v_source):
    """Charge that MCL's gate takes from VCLAMP when a read starts: its source floats up while EN is
    low, until its current has fallen some decades, and falls back to the bitline when MEN closes."""
    length = clamp["l"]
    vsb = min(v_source, 0.6)
    on = vgs_at_density(table, length, vsb, i_ref / clamp["w"])
    off = vgs_at_density(table, length, vsb, i_ref / clamp["w"] / 10 ** SUBTHRESHOLD_DECADES)
    c_gs = 2.0 / 3.0 * clamp["w"] * clamp["l"] * kit.cox_f_um2
    return {"charge": c_gs * (on - off), "swing": on - off, "c_gs": c_gs}


def size_bias(kit, design, tables, parts, clamp, corners, i_ref):
    """Replica, divider and capacitor of the VCLAMP bias, and its operating point at every corner.

    The bias is a divider of its own: a resistor from VDD to VCLAMP, a diode-connected replica of MCL,
    an always-on replica of MEN, and a resistor from the replica's source, V_RD, to VSS. At MCL's
    current density for the reference cell the replica's V_GS cancels the read current's, so the
    bitline sits near V_RD, and V_RD sees the V_GS spread only through the divider's ratio."""
    spec, read, bias = design["sense"], design["read"], design["bias"]
    vdd, v_read = design["vdd"], read["v_read"]
    nmos = tables[kit.nmos]
    i_rep = bias_current(vdd, bias["energy_share_pj"])
    replica = replica_sizes(kit, clamp, spec["enable_width"], 0.15, i_ref, i_rep)

    # divider at tt: V_RD at the design's read voltage with the replica's V_GS above it
    r_switch = _replica_switch(parts, "tt", spec["enable_width"], 0.15, replica)
    r_bottom = v_read / i_rep
    v_source = v_read + i_rep * r_switch
    vgs = vgs_at_density(nmos["tt"], replica["clamp"]["l"], min(v_source, 0.6), i_rep / replica["clamp"]["w"])
    v_clamp = v_source + vgs
    require(v_clamp < vdd - 0.1, f"VCLAMP at tt would be {v_clamp:.3f} V, within 0.1 V of VDD: the read voltage "
                                 f"would have to be below {vdd - 0.1 - vgs - i_rep * r_switch:.3f} V")
    r_top = (vdd - v_clamp) / i_rep
    lengths = {"top": sense.length_for(parts["tt"]["delay"], r_top),
               "bottom": sense.length_for(parts["tt"]["delay"], r_bottom)}

    # capacitor from the kick, within the design's fraction of V_RD
    kick = kick_charge(kit, nmos["tt"], clamp, i_ref, v_source)
    allowed = bias["kick_fraction"] * v_read
    area = kick["charge"] / allowed / kit.cox_f_um2
    fingers = max(1, math.ceil(area / (CAP_LENGTH * CAP_FINGER_WIDTH) - 1e-9))
    capacitor = {"w": fingers * CAP_FINGER_WIDTH, "l": CAP_LENGTH, "nf": fingers}
    c_bias = capacitor["w"] * capacitor["l"] * kit.cox_f_um2

    points = {}
    for name, supply in corners.items():
        top = sense.resistance(parts[name]["delay"], lengths["top"])
        bottom = sense.resistance(parts[name]["delay"], lengths["bottom"])
        switch = _replica_switch(parts, name, spec["enable_width"], 0.15, replica)
        point = solve_bias(nmos[name], replica, top, bottom, switch, supply)
        g_m = nmos[name].at_vgs(replica["clamp"]["l"], min(point["v_rd"], 0.6), point["vgs"])["gm_w"] \
            * replica["clamp"]["w"]
        r_out = 1.0 / (1.0 / top + 1.0 / (bottom + switch + 1.0 / g_m))
        tau = r_out * c_bias
        points[name] = dict(point, r_top=top, r_bottom=bottom, r_out=r_out,
                            kick_mv=kick["charge"] / (c_bias + kick["c_gs"]) * 1e3,
                            wake_ns=tau * math.log(point["v_clamp"] / allowed) * 1e9)
    return {"replica": replica, "i_rep": i_rep, "r_top": r_top, "r_bottom": r_bottom, "lengths": lengths,
            "capacitor": capacitor, "c_bias": c_bias, "kick": kick, "corners": points}


# DEVICES

_mos = sense._mos


def _inverter(kit, name, output, gate):
    return {f"{name}N": _mos(kit.nmos, DECODER_N, kit.lmin, output, gate, "VSS", "VSS"),
            f"{name}P": _mos(kit.pmos, DECODER_P, kit.lmin, output, gate, "VDD", "VDD")}


def _nand(kit, name, output, inputs):
    """NAND of any number of inputs: NMOS in series from the output down, PMOS in parallel."""
    devices = {}
    node = output
    for index, gate in enumerate(inputs):
        below = "VSS" if index == len(inputs) - 1 else f"{name}M{index}"
        devices[f"{name}N{index}"] = _mos(kit.nmos, DECODER_N * len(inputs), kit.lmin, node, gate, below, "VSS")
        devices[f"{name}P{index}"] = _mos(kit.pmos, DECODER_P / 2, kit.lmin, output, gate, "VDD", "VDD")
        node = below
    return devices


def _nor2(kit, name, output, a, b):
    return {f"{name}N0": _mos(kit.nmos, DECODER_N, kit.lmin, output, a, "VSS", "VSS"),
            f"{name}N1": _mos(kit.nmos, DECODER_N, kit.lmin, output, b, "VSS", "VSS"),
            f"{name}P0": _mos(kit.pmos, 2 * DECODER_P, kit.lmin, f"{name}M", a, "VDD", "VDD"),
            f"{name}P1": _mos(kit.pmos, 2 * DECODER_P, kit.lmin, output, b, f"{name}M", "VDD")}


def tap_node(tap):
    return "VSS" if tap == 0 else f"T{tap}"


def ladder_devices(kit, segments, segment_length, switch):
    """The string of equal segments with a dummy at each end, one transmission gate per tap, and the
    static decoder: the low two bits and the high three bits predecoded into active-low lines by
    NAND gates, and a NOR of one line of each for every tap."""
    require(segments == 2 ** CODE_BITS, f"the decoder serves {2 ** CODE_BITS} segments, not {segments}")
    devices = {"RDUM0": {"model": LADDER_RESISTOR, "l": segment_length, "p": "VSS", "m": "VSS", "b": "VSS"}}
    for segment in range(segments):
        top = "VDD" if segment == segments - 1 else tap_node(segment + 1)
        devices[f"RS{segment}"] = {"model": LADDER_RESISTOR, "l": segment_length, "p": top,
                                   "m": tap_node(segment), "b": "VSS"}
    devices["RDUM1"] = {"model": LADDER_RESISTOR, "l": segment_length, "p": "VDD", "m": "VDD", "b": "VSS"}
    for bit in range(CODE_BITS):
        devices.update(_inverter(kit, f"MCI{bit}", f"CB{bit}", f"CODE{bit}"))

    def level(bit, value):
        return f"CODE{bit}" if value else f"CB{bit}"

    low_bits, high_bits = (0, 1), (2, 3, 4)
    for value in range(4):
        devices.update(_nand(kit, f"MPA{value}", f"PA{value}",
                             [level(bit, (value >> index) & 1) for index, bit in enumerate(low_bits)]))
    for value in range(8):
        devices.update(_nand(kit, f"MPB{value}", f"PB{value}",
                             [level(bit, (value >> index) & 1) for index, bit in enumerate(high_bits)]))
    for tap in range(segments):
        devices.update(_nor2(kit, f"MSL{tap}", f"S{tap}", f"PA{tap % 4}", f"PB{tap // 4}"))
        devices.update(_inverter(kit, f"MSI{tap}", f"SB{tap}", f"S{tap}"))
        devices[f"MTN{tap}"] = _mos(kit.nmos, switch["n"], kit.lmin, tap_node(tap), f"S{tap}", "VREF", "VSS")
        devices[f"MTP{tap}"] = _mos(kit.pmos, switch["p"], kit.lmin, tap_node(tap), f"SB{tap}", "VREF", "VDD")
    return devices


def bias_devices(kit, bias):
    replica = bias["replica"]
    capacitor = bias["capacitor"]
    return {
        "RBT": {"model": BIAS_RESISTOR, "l": bias["lengths"]["top"], "p": "VDD", "m": "VCLAMP", "b": "VSS"},
        "MRC": _mos(kit.nmos, replica["clamp"]["w"], replica["clamp"]["l"], "VCLAMP", "VCLAMP", "RS", "VSS"),
        "MRE": _mos(kit.nmos, replica["enable"]["w"], replica["enable"]["l"], "RS", "VDD", "VRD", "VSS"),
        "RBB": {"model": BIAS_RESISTOR, "l": bias["lengths"]["bottom"], "p": "VRD", "m": "VSS", "b": "VSS"},
        "MCB": _mos(kit.nmos, capacitor["w"], capacitor["l"], "VSS", "VCLAMP", "VSS", "VSS", capacitor["nf"]),
    }


def resistor_line(name, device):
    return f"X{name} {device['p']} {device['m']} {device['b']} sky130_fd_pr__{device['model']} L={device['l']} mult=1"


def netlist_lines(devices):
    return [spice.device_line(name, device) if "d" in device else resistor_line(name, device)
            for name, device in devices.items()]


# TAP SOURCE AND CODE TO ENABLE TIME

def settle_deck(kit, corner, devices, trim, segments, c_load, stop_ns, step_ps=500):
    """One ladder into the latch side's capacitance: its settled V_REF and source resistance at the
    trim code (1 uA drawn from V_REF), then a jump to the trim code from code 0 and one from the top
    code. The RC tail is smooth, so a 500 ps step resolves its 2 mV crossing to well under a ns."""
    lines = [f".subckt ref_ladder {' '.join(PORTS)}", *netlist_lines(devices), ".ends"]
    return TEMPLATES.get_template("ladder_settle.spice.j2").render(
        header=spice.corner_header(kit, corner), subcircuit="\n".join(lines), bits=CODE_BITS,
        starts={"up": benches.code_bits(0), "down": benches.code_bits(segments - 1)},
        trim=benches.code_bits(trim),
        c_load=c_load, stop_ns=stop_ns, step_ps=step_ps, jump_ns=1.0, error_v=sense.SETTLE_ERROR_V)


def ladder_settling(kit, corners, devices, trim, segments, c_load, folder, stop_ns=300.0):
    """Time from the CODE change until V_REF stays within 2 mV of its settled value, for the jumps
    from code 0 and from the top code, and the trim tap's source resistance, at every corner."""
    def one(name):
        deck = settle_deck(kit, corners[name], devices, trim, segments, c_load[name], stop_ns)
        output = spice.cached_run(deck, folder, f"ladder_{name}")
        values = {key: spice.single(output, key) for key in ("settle_up_ns", "settle_down_ns", "r_source")}
        for key, value in values.items():
            require(is_number(value) and value > 0, f"the ladder transient at {name} gives {key} = {value!r}")
        left = spice.figures(output, "left_mv")
        require(len(left) == 2 and max(left) < sense.SETTLE_ERROR_V * 1e3,
                f"V_REF has not settled to 2 mV within the {stop_ns:g} ns of the ladder transient at {name}")
        return values
    return sense.in_parallel(one, list(corners))


def code_to_enable(settling):
    """The estimate of t_CE: the slowest settling over both jumps and every corner, with its corner."""
    require(settling, "no ladder transient to estimate t_CE from")
    rows = {}
    for corner, values in settling.items():
        for key in ("settle_up_ns", "settle_down_ns"):
            value = values.get(key)
            require(is_number(value) and value > 0, f"the ladder settling {key} at {corner} is not a time: {value!r}")
        rows[corner] = max(values["settle_up_ns"], values["settle_down_ns"])
    worst = max(sorted(rows), key=rows.get)
    return {"t_ce_ns": rows[worst], "corner": worst, "corners": rows}


def bias_table(bias, levels_by_corner, ladder):
    lines = [f"R_LAD {ladder['r_total'] / 1e3:g} kOhm; t_CE {ladder['t_ce']['t_ce_ns']:.0f} ns "
             f"(V_REF to 2 mV at {ladder['t_ce']['corner']}); VCLAMP bias {bias['i_rep'] * 1e6:.2f} uA, "
             f"{bias['c_bias'] * 1e12:.2f} pF, replica MCL {bias['replica']['clamp']['w']:g}/"
             f"{bias['replica']['clamp']['l']:g} um, MEN {bias['replica']['enable']['w']:g}/"
             f"{bias['replica']['enable']['l']:g} um",
             f"{'corner':<9}{'VCLAMP':>9}{'V_RD':>9}{'V_BL on':>10}{'V_BL off':>10}{'wake-up':>10}{'t_CE':>9}"]
    for corner, point in bias["corners"].items():
        level = levels_by_corner[corner]
        lines.append(f"{corner:<9}{point['v_clamp']:>7.3f} V{point['v_rd']:>7.3f} V{level['v_bl_on']:>8.3f} V"
                     f"{level['v_bl_off']:>8.3f} V{point['wake_ns']:>7.0f} ns"
                     f"{ladder['t_ce']['corners'][corner]:>6.0f} ns")
    return "\n".join(lines)
