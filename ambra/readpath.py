"""First-cut read path: cell currents through the clamp, the load and the trim tap."""

import math

from .design import require

WINDOW_LIMIT_MV = 150.0


def _vgs_at_density(table, length, vsb, id_w):
    low, high = 0.05, 1.79
    for _ in range(60):
        middle = 0.5 * (low + high)
        if table.at_vgs(length, vsb, middle)["id_w"] < id_w:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def cell_current(table, width, length, v_clamp, r_series):
    """Solve I = (V_CLAMP - V_GS(I, V_SB)) / R for the clamp as a source follower."""
    low, high = 0.0, v_clamp / r_series
    for _ in range(60):
        current = 0.5 * (low + high)
        v_source = current * r_series
        vsb = min(v_source, 0.6)
        vgs = _vgs_at_density(table, length, vsb, current / width)
        if v_clamp - vgs - v_source > 0:
            low = current
        else:
            high = current
    return 0.5 * (low + high)


def size_read_path(design, tables, kit, corners):
    cells, read, ladder = design["cells"], design["read"], design["ladder"]
    vdd = design["vdd"]
    r_on, r_off = cells["r_on"], cells["r_off"]
    require(r_off > r_on, f"R_OFF ({r_off:g} ohm) must be above R_ON ({r_on:g} ohm)")
    v_read = read["v_read"]
    require(0.05 <= v_read <= 0.5 * vdd,
            f"read voltage {v_read:g} V has no headroom: it must lie between 0.05 V and VDD/2")

    nmos = tables[kit.nmos]
    r_switches = read.get("r_select", 500.0) + read.get("r_enable", 500.0)
    r_fixed = cells["r_access"] + r_switches

    # clamp sized for its gm/ID at the geometric mean current
    current_guess = math.sqrt((v_read / (r_on + r_fixed)) * (v_read / (r_off + r_fixed)))
    length = read["clamp_length"]
    point = nmos["tt"].at_gm_id(length, min(v_read, 0.6), read["clamp_gm_id"])
    width = max(kit.wmin, round(current_guess / point["id_w"], 2))
    step = vdd / ladder["segments"]
    clamp_tap = round((v_read + point["vgs"]) / step)
    require(clamp_tap < ladder["segments"], "the clamp tap lies above the ladder's top tap")

    results = {}
    for corner, supply in corners.items():
        v_clamp = clamp_tap * supply / ladder["segments"]
        results[corner] = {
            "vdd": supply,
            "i_on": cell_current(nmos[corner], width, length, v_clamp, r_on + r_fixed),
            "i_off": cell_current(nmos[corner], width, length, v_clamp, r_off + r_fixed),
        }
    return {"clamp": {"w": width, "l": length, "tap": clamp_tap}, "corners": results,
            "r_fixed": r_fixed}


def size_load(read_path, design, nmos_from):
    """Largest RL that keeps V_IN(R_ON) inside the NMOS pair's range at every corner, so that normal
    reads at the trim tap are decided where the offset row is judged."""
    margin = design["read"]["latch_cm_margin"]
    limits = [(c["vdd"] - nmos_from[name] - margin) / c["i_on"] for name, c in read_path["corners"].items()]
    r_load = math.floor(min(limits) / 100.0) * 100.0
    require(r_load > 0, f"no load resistor keeps V_IN(R_ON) above the NMOS pair's range "
                        f"({max(nmos_from.values()):.3f} V at most)")
    windows = {name: r_load * (c["i_on"] - c["i_off"]) * 1e3 for name, c in read_path["corners"].items()}
    needed = design["read"]["window_margin"] * WINDOW_LIMIT_MV
    worst = min(windows, key=windows.get)
    require(windows[worst] >= needed,
            f"the read window at {worst} is {windows[worst]:.0f} mV with RL = {r_load:g} ohm, "
            f"below {needed:.0f} mV ({design['read']['window_margin']:g} times the 150 mV limit)")
    return r_load, windows


def tap_source(design, tap):
    """Thevenin resistance of a ladder tap with one tap switch, as the V_REF side sees it."""
    ladder = design["ladder"]
    share = tap / ladder["segments"]
    r_thevenin = ladder["r_total"] * share * (1 - share)
    return {"r_thevenin": r_thevenin, "r_reference": r_thevenin + ladder["tap_switch_ohm"]}


def trim_source(read_path, design, r_load):
    """Common mode of the window at tt and the Thevenin resistance behind the trim tap."""
    tt = read_path["corners"]["tt"]
    v_on = tt["vdd"] - tt["i_on"] * r_load
    v_off = tt["vdd"] - tt["i_off"] * r_load
    v_cm = 0.5 * (v_on + v_off)
    tap = round(v_cm / (tt["vdd"] / design["ladder"]["segments"]))
    return {"v_in_on": v_on, "v_in_off": v_off, "v_cm": v_cm, "cm_fraction": v_cm / tt["vdd"],
            "trim_tap": tap, **tap_source(design, tap)}
