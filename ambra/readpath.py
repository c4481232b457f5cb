"""First-cut read path: cell currents through the clamp, the load and the trim tap."""

import math

from .design import require


def vgs_at_density(table, length, vsb, id_w):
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
        vgs = vgs_at_density(table, length, vsb, current / width)
        if v_clamp - vgs - v_source > 0:
            low = current
        else:
            high = current
    return 0.5 * (low + high)


def size_clamp(design, tables, kit, r_switches):
    """Clamp size for its gm/ID at the reference cell's current at tt, the geometric mean of the R_ON
    and R_OFF currents at the read voltage. `r_switches` holds MEN and the select device in series at
    each corner."""
    cells, read = design["cells"], design["read"]
    vdd = design["vdd"]
    r_on, r_off = cells["r_on"], cells["r_off"]
    require(r_off > r_on, f"R_OFF ({r_off:g} ohm) must be above R_ON ({r_on:g} ohm)")
    v_read = read["v_read"]
    require(0.05 <= v_read <= 0.5 * vdd,
            f"read voltage {v_read:g} V has no headroom: it must lie between 0.05 V and VDD/2")
    r_fixed = cells["r_access"] + r_switches["tt"]
    i_ref = math.sqrt((v_read / (r_on + r_fixed)) * (v_read / (r_off + r_fixed)))
    length = read["clamp_length"]
    point = tables[kit.nmos]["tt"].at_gm_id(length, min(v_read, 0.6), read["clamp_gm_id"])
    width = max(kit.wmin, round(i_ref / point["id_w"], 2))
    return {"w": width, "l": length}, i_ref


def size_read_path(design, tables, kit, corners, r_switches, v_clamps, r_select, clamp, i_ref):
    """Cell currents and bitline voltages at every corner through `clamp`, with its gate at `v_clamps`,
    the VCLAMP of each corner while a read runs. `r_select` holds the select device alone."""
    cells = design["cells"]
    r_on, r_off = cells["r_on"], cells["r_off"]
    r_fixed = cells["r_access"] + r_switches["tt"]
    nmos = tables[kit.nmos]
    results = {}
    for corner, supply in corners.items():
        v_clamp = v_clamps[corner]
        require(0 < v_clamp < supply, f"VCLAMP at {corner} is {v_clamp!r} V, outside the supply")
        series = cells["r_access"] + r_switches[corner]
        results[corner] = {
            "vdd": supply, "v_clamp": v_clamp, "r_fixed": series,
            "i_on": cell_current(nmos[corner], clamp["w"], clamp["l"], v_clamp, r_on + series),
            "i_off": cell_current(nmos[corner], clamp["w"], clamp["l"], v_clamp, r_off + series),
        }
        # the bitline at the amplifier's BL port, above the access resistor and the select device
        below = cells["r_access"] + r_select[corner]
        results[corner]["v_bl_on"] = results[corner]["i_on"] * (r_on + below)
        results[corner]["v_bl_off"] = results[corner]["i_off"] * (r_off + below)
    return {"clamp": clamp, "corners": results, "r_fixed": r_fixed, "i_ref": i_ref}


def tap_source(design, tap):
    """Thevenin resistance of a ladder tap with one tap switch, as the V_REF side sees it."""
    ladder = design["ladder"]
    share = tap / ladder["segments"]
    r_thevenin = ladder["r_total"] * share * (1 - share)
    return {"r_thevenin": r_thevenin, "r_reference": r_thevenin + ladder["tap_switch_ohm"]}
