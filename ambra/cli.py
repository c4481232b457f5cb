import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from . import (allowances, benches, biascheck, design, energysplit, gmid, inputrange, kits, ladder, latch, layout,
               layoutcheck, prediction, readpath, sense, spice, views)

C_VIN = 20e-15     # first cut of the V_IN node: load, clamp drain and precharge
C_VREF = 200e-15   # first cut of the V_REF node: 32 tap switches and the wire
OFFSET_BENCHES = tuple(latch.TERMS)
LATCH_PORT_KINDS = {"VDD": "iopin", "VSS": "iopin", "OUTP": "opin", "OUTN": "opin"}
SENSE_PORT_KINDS = {"VDD": "iopin", "VSS": "iopin", "BL": "iopin", "OUT": "opin", "DONE": "opin"}
READ_BENCHES = ("read", "read_mc")
TOP_BENCHES = ("wake", "code_jump", "bist")
LADDER_PORT_KINDS = {"VDD": "iopin", "VSS": "iopin", "VREF": "opin", "VCLAMP": "opin"}
TOP_PORT_KINDS = {"VDD": "iopin", "VSS": "iopin", "BL": "iopin", "OUT": "opin", "DONE": "opin"}
WIRED_NETS = ("vin", "x1_inp", "nd", "track", "sae")  # the allowance file must hold these


def locked_corner_table(root, kit):
    path = Path(root) / "signoff" / f"sense_{kit}.limits.toml"
    if not path.exists():
        raise design.DesignError(f"the locked limits {path} are missing")
    with path.open("rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner for corner in limits["corner"]}


def locked_corners(root, kit):
    return {name: corner["vdd"] for name, corner in locked_corner_table(root, kit).items()}


def _offset_sources(spec, r_load, trim_tap, low_tap):
    segments = spec["ladder"]["segments"]
    common = {"r_load": r_load, "c_vin": C_VIN, "c_vref": C_VREF}
    sources = {}
    for bench, tap in (("offset", trim_tap), ("offset_low", low_tap)):
        sources[bench] = dict(common, cm_fraction=tap / segments, v_cm=tap / segments * spec["vdd"],
                              r_reference=readpath.tap_source(spec, tap)["r_reference"], tap=tap)
    return sources


def _latch_within_kick(kit, spec, tables, sources, table, pairs, build_root, work):
    """The latch, with sampling capacitors doubled until the strobe's kick keeps the held inputs inside
    the deciding pair's range with the range margin at every corner."""
    latch_spec = dict(spec["latch"])
    margin = latch_spec["range_margin"]
    for attempt in range(4):
        cell = latch.size(kit, dict(spec, latch=latch_spec), tables, sources, table, Path(build_root) / kit.name)
        subcircuit = spice.subcircuit("sa_latch", cell["ports"], spice.as_drawn(cell["devices"]))
        jobs = [(bench, name) for bench in OFFSET_BENCHES for name in table]
        kicks = sense.in_parallel(lambda job: sense.kickback(kit, table[job[1]], subcircuit, sources[job[0]], work,
                                                             job[0]), jobs)
        shortfalls = sense.kick_shortfalls(kicks, pairs, margin)
        worst = max(sorted(shortfalls), key=shortfalls.get)
        if shortfalls[worst] <= 0:
            return cell, subcircuit, {f"{bench} {name}": kick for (bench, name), kick in kicks.items()}
        latch_spec["sample_cap_ratio"] = 2 * max(latch_spec["sample_cap_ratio"], 0.5)
    raise design.DesignError(f"the strobe's kick carries the held inputs {shortfalls[worst] * 1e3:.0f} mV out of "
                             f"the deciding pair's range at {worst[1]} ({worst[0]}) with the sampling capacitors "
                             f"doubled three times")


def size(kit_name, design_path, build_root, root="."):
    kit = kits.get(kit_name)
    spec = design.load(design_path)
    design.require(spec.get("kit") == kit.name, f"design file {design_path} is for kit {spec.get('kit')!r}, "
                                                f"not {kit.name!r}")
    design.require("sense" in spec, f"design file {design_path} has no [sense] section")
    tables = gmid.load(kit.name, build_root=build_root)
    table = locked_corner_table(root, kit.name)
    corners = {name: corner["vdd"] for name, corner in table.items()}
    work = Path(build_root) / kit.name / "sense"
    work.mkdir(parents=True, exist_ok=True)
    sense_spec, segments = spec["sense"], spec["ladder"]["segments"]

    # ladder resistance from its energy share; every tap source and bench below reads it
    r_ladder = sense.ladder_resistance(spec["vdd"], spec["ladder"]["energy_share_pj"])
    spec = dict(spec, ladder=dict(spec["ladder"], r_total=r_ladder))

    # the clamp at the reference cell, the VCLAMP bias from its replica, and the currents through the
    # clamp with the switches as simulated at each corner and VCLAMP less the kick of a read's start
    parts = sense.measure_parts(kit, sense_spec, table, spec["read"]["v_read"], work)
    switches = {name: parts[name]["r_men"] + parts[name]["r_msel"] for name in table}
    selects = {name: parts[name]["r_msel"] for name in table}
    clamp, i_ref = readpath.size_clamp(spec, tables, kit, switches)
    bias = ladder.size_bias(kit, spec, tables, parts, clamp, corners, i_ref)
    v_clamps = {name: point["v_clamp"] - point["kick_mv"] * 1e-3 for name, point in bias["corners"].items()}
    read_path = readpath.size_read_path(spec, tables, kit, corners, switches, v_clamps, selects, clamp, i_ref)
    pairs = inputrange.pair_ranges(tables, kit, spec["latch"], corners)
    wiring = allowances.load(allowances.path_for(design_path), "sense_amp", WIRED_NETS)

    # load: range, saturation and window first, then the settling bound with the latch's C_IN
    reach = math.exp(inputrange.SPREAD_SIGMAS * inputrange.WIDE_SIGMA_LN_R)
    clamp = read_path["clamp"]
    low_currents = {}
    for name, values in read_path["corners"].items():
        series = spec["cells"]["r_on"] / reach + values["r_fixed"]
        low_currents[name] = {"r_series": series, "current": readpath.cell_current(
            tables[kit.nmos][name], clamp["w"], clamp["l"], values["v_clamp"], series)}
    upper, lower = sense.load_bounds(read_path, spec, parts, pairs, tables, kit, low_currents)
    budget = sense_spec["settle_budget_ns"] - sense_spec["latch_logic_ns"]
    r_load = min(upper.values())
    low_tap = inputrange.low_tap(pairs, segments, spec["latch"]["range_margin"])
    for attempt in range(3):
        r_load = math.floor(r_load / 100.0) * 100.0
        bound = max(lower, key=lower.get)
        design.require(r_load >= lower[bound], f"RL of {r_load:g} ohm gives less than "
                                               f"{spec['read']['window_margin']:g} x 150 mV of window at {bound[1]}")
        level = sense.levels(read_path, parts, r_load)
        trim = sense.trim_code(level, segments)
        sources = _offset_sources(spec, r_load, trim, low_tap)
        cell, subcircuit, kicks = _latch_within_kick(kit, spec, tables, sources, table, pairs, build_root, work)
        devices = sense.devices_for(kit, sense_spec, dict(clamp, model=kit.nmos), 1.0, 1.0)
        c_in = {name: sense.input_capacitance(
            kit, table[name], subcircuit, devices["MCL"], devices["MPRE"],
            {"v_in": level[name]["v_on"], "v_ref": trim * corners[name] / segments,
             "v_clamp": read_path["corners"][name]["v_clamp"], "v_source": spec["read"]["v_read"]}, work)
            + sum(wiring[net] for net in sense.INPUT_NETS) for name in table}
        settled = sense.settle_bound(parts, read_path, r_load, c_in, budget)
        if settled >= r_load:
            break
        upper[("settling", "all")] = settled
        r_load = settled
    else:
        raise design.DesignError("the load and the latch's input capacitance did not agree in three passes")

    windows = {name: value["window_mv"] for name, value in level.items()}
    cells = inputrange.cell_range(read_path, spec, {name: value["r_load"] for name, value in level.items()},
                                  tables, kit)
    margin = spec["latch"]["range_margin"]
    worst = inputrange.check(cells, pairs, margin)
    timing = sense.size_timing(kit, sense_spec, table, parts, read_path, level, c_in, clamp, r_load,
                                subcircuit, work, wiring)
    energy = sense.energy(kit, spec, table["tt"], read_path, level, c_in, timing, subcircuit,
                          trim * corners["tt"] / segments, work, wiring, bias["corners"]["tt"]["i_rep"])
    trim_check = sense.check_trim(kit, level, trim, segments, cell["predictions"]["offset"], clamp, read_path,
                                  spec["cells"]["r_on"], tables)

    # ladder: equal segments of the load's poly, minimum tap switches, and t_CE from its transient with
    # the latch side's capacitance at every corner
    segment_length = sense.length_for(parts["tt"]["load"], r_ladder / segments)
    switch = {"n": spec["ladder"]["switch_n_width"], "p": spec["ladder"]["switch_p_width"]}
    ladder_devices = ladder.ladder_devices(kit, segments, segment_length, switch)
    c_vref = {name: c_in[name] + wiring.get("vref", 0.0) for name in table}
    settling = ladder.ladder_settling(kit, table, ladder_devices, trim, segments, c_vref, work)
    t_ce = ladder.code_to_enable(settling)
    r_source = settling["tt"]["r_source"]
    return {
        "kit": kit.name,
        "vdd": spec["vdd"],
        "ladder": {"r_total": r_ladder, "energy_share_pj": spec["ladder"]["energy_share_pj"],
                   "segments": segments, "segment_length": segment_length, "t_ce": t_ce,
                   "settling": settling, "c_vref_f": c_vref, "trim_r_source": r_source},
        "bias": bias,
        "ref_ladder": {"ports": ladder.PORTS, "devices": ladder_devices},
        "clamp_bias": {"ports": ladder.BIAS_PORTS, "devices": ladder.bias_devices(kit, bias)},
        "sense_top": {"ports": ladder.TOP_PORTS},
        "read": dict(read_path, r_load=r_load, windows_mv=windows, trim_tap=trim, levels=level,
                     load_bounds={f"{kind} {corner}": value for (kind, corner), value in {**upper, **lower}.items()},
                     c_in_f=c_in, kickback_v=kicks,
                     switches={name: {key: parts[name][key] for key in ("r_men", "r_msel", "r_mpen")}
                               for name in table}),
        "input_range": {"margin": margin, "worst": worst,
                        "corners": {name: dict(pairs[name], cells=list(cells[name])) for name in pairs}},
        "offset_sources": sources,
        "sa_latch": cell,
        "sense_amp": {"ports": sense.PORTS, "devices": timing["devices"], "timing": timing["corners"],
                      "energy": energy, "trim": trim_check},
        "bitline16": {"devices": sense.bitline_devices(kit, sense_spec)},
        # every row of the schematic column is alike, so the two-read bench takes the first two
        "read_bench": dict(benches.read_source(spec, trim, r_source), mc_rows={"on": 1, "off": 0}),
        "top_bench": benches.top_source(spec, trim, t_ce["t_ce_ns"],
                                        max(point["wake_ns"] for point in bias["corners"].values())),
        # the self-test guesses each cell's flip code from its tt V_IN, and a tap lies in the PMOS-only
        # range below the NMOS pair's range at tt
        "bist_bench": benches.bist_source(
            spec, benches.bist_cells(spec, {"low": cells["tt"][0], "on": level["tt"]["v_on"],
                                            "off": level["tt"]["v_off"]}, reach),
            pairs["tt"]["nmos_from"] / corners["tt"]),
    }


def write_sizes(sizes, build_root):
    out = Path(build_root) / sizes["kit"]
    out.mkdir(parents=True, exist_ok=True)
    target = out / "sizes.json"
    target.write_text(json.dumps(sizes, indent=2, sort_keys=True) + "\n")
    return target


def draw_views(sizes, build_root):
    kit = kits.get(sizes["kit"])
    out = Path(build_root) / kit.name
    xschem_dir = out / "xschem"
    xschem_dir.mkdir(parents=True, exist_ok=True)

    # sa_latch schematic and symbol
    cell = sizes["sa_latch"]
    ports = cell["ports"]
    instances = [views.mos_instance(name, device, *views.grid(index))
                 for index, (name, device) in enumerate(cell["devices"].items())]
    _cell_views(xschem_dir, "sa_latch", ports, LATCH_PORT_KINDS, instances)

    # offset benches
    dut = views.subcircuit_instance("x1", "sa_latch", ports, {port: port for port in ports}, 0, 0)
    for bench in OFFSET_BENCHES:
        (xschem_dir / f"{bench}.sch").write_text(
            views.render_schematic([], [dut], code=benches.offset_control(sizes["offset_sources"][bench])))

    # sense_amp, bitline16 and the read benches
    amplifier = sizes["sense_amp"]
    instances = [views.instance(name, device, *views.grid(index))
                 for index, (name, device) in enumerate(amplifier["devices"].items())]
    instances.append(views.subcircuit_instance("x1", "sa_latch", ports, {port: port for port in ports}, 1400, 0))
    _cell_views(xschem_dir, "sense_amp", amplifier["ports"], SENSE_PORT_KINDS, instances)
    rows = len(sizes["bitline16"]["devices"])
    column_ports = ["BL_COL", *(f"WL{row}" for row in range(rows)), *(f"C{row}" for row in range(rows)), "VSS"]
    instances = [views.instance(name, device, *views.grid(index))
                 for index, (name, device) in enumerate(sizes["bitline16"]["devices"].items())]
    _cell_views(xschem_dir, "bitline16", column_ports, {"BL_COL": "iopin", "VSS": "iopin"}, instances,
                default="iopin")
    amplifier_nets = {port: port for port in amplifier["ports"]}
    dut = views.subcircuit_instance("XDUT", "sense_amp", amplifier["ports"], amplifier_nets, 0, 0)
    column = views.subcircuit_instance("XBL", "bitline16", column_ports, {port: port for port in column_ports}, 600, 0)

    # clamp_bias, ref_ladder and sense_top
    bias = sizes["clamp_bias"]
    instances = [views.instance(name, device, *views.grid(index))
                 for index, (name, device) in enumerate(bias["devices"].items())]
    _cell_views(xschem_dir, "clamp_bias", bias["ports"], LADDER_PORT_KINDS, instances)
    bias_nets = {port: port for port in bias["ports"]}
    ladder_cell = sizes["ref_ladder"]
    instances = [views.instance(name, device, *views.grid(index, columns=12))
                 for index, (name, device) in enumerate(ladder_cell["devices"].items())]
    instances.append(views.subcircuit_instance("XBIAS", "clamp_bias", bias["ports"], bias_nets, -600, 0))
    _cell_views(xschem_dir, "ref_ladder", ladder_cell["ports"], LADDER_PORT_KINDS, instances)
    top = sizes["sense_top"]
    top_nets = {port: port for port in top["ports"]}
    ladder_nets = {port: port for port in ladder_cell["ports"]}
    instances = [views.subcircuit_instance("XSA", "sense_amp", amplifier["ports"], amplifier_nets, 0, 0),
                 views.subcircuit_instance("XLAD", "ref_ladder", ladder_cell["ports"], ladder_nets, 600, 0)]
    _cell_views(xschem_dir, "sense_top", top["ports"], TOP_PORT_KINDS, instances)

    # the read benches on sense_amp with the ladder stand-in and the bias cell, and the benches on
    # sense_top
    stand_in = views.subcircuit_instance("XBIAS", "clamp_bias", bias["ports"], bias_nets, 1000, 0)
    bench = sizes["read_bench"]
    codes = {"read": benches.read_control(bench),
             "read_mc": benches.read_mc_control(bench, bench["mc_rows"]["on"], bench["mc_rows"]["off"])}
    for name in READ_BENCHES:
        (xschem_dir / f"{name}.sch").write_text(views.render_schematic([], [dut, column, stand_in], code=codes[name]))
    top_bench = sizes["top_bench"]
    top_dut = views.subcircuit_instance("XDUT", "sense_top", top["ports"], top_nets, 0, 0)
    codes = {"wake": benches.wake_control(top_bench), "code_jump": benches.code_jump_control(top_bench),
             "bist": benches.bist_control(sizes["bist_bench"])}
    for name in TOP_BENCHES:
        (xschem_dir / f"{name}.sch").write_text(views.render_schematic([], [top_dut, column], code=codes[name]))

    netlist_dir = out / "netlist"
    for cell_name in ("sa_latch", "sense_amp", "bitline16", "clamp_bias", "ref_ladder", "sense_top"):
        views.netlist(xschem_dir / f"{cell_name}.sch", netlist_dir, kit, subckt=True)
    for bench_name in (*OFFSET_BENCHES, *READ_BENCHES, *TOP_BENCHES):
        views.netlist(xschem_dir / f"{bench_name}.sch", netlist_dir, kit, subckt=False)
    return netlist_dir


def _cell_views(folder, name, ports, kinds, instances, default="ipin"):
    (folder / f"{name}.sch").write_text(
        views.render_schematic([(port, kinds.get(port, default)) for port in ports], instances))
    directions = {port: {"opin": "out", "iopin": "inout"}.get(kinds.get(port, default), "in") for port in ports}
    (folder / f"{name}.sym").write_text(views.render_symbol(ports, directions))


def read_sizes(build_root, kit_name):
    path = Path(build_root) / kit_name / "sizes.json"
    if not path.exists():
        raise design.DesignError(f"{path} is missing: run ambra size first")
    return json.loads(path.read_text())


def check_prediction(kit_name, build_root):
    report_path = Path(build_root) / kit_name / "prediction.txt"
    try:
        kit = kits.get(kit_name)
        sizes = read_sizes(build_root, kit.name)
        netlist = Path(build_root) / kit.name / "netlist" / "read_mc.spice"
        if not netlist.exists():
            raise design.DesignError(f"{netlist} is missing: run ambra views first")
        passed, text = prediction.check(kit, sizes, Path(build_root) / kit.name / "prediction",
                                        locked_corner_table(".", kit.name), netlist.read_text())
    except (design.DesignError, kits.KitError, spice.SpiceError, ValueError) as error:
        # a stale PASS report must not outlive a check that could not run
        if report_path.parent.is_dir():
            report_path.write_text(f"PREDICTION ERROR: {error}\n")
        print(f"ambra: prediction check could not run: {error}", file=sys.stderr)
        return 2
    report_path.write_text(text)
    print(text, end="")
    print(f"wrote {report_path}")
    return 0 if passed else 1


def check_energy(kit_name, build_root, report):
    try:
        kit = kits.get(kit_name)
        sizes = read_sizes(build_root, kit.name)
        report = Path(report or f"{build_root}/signoff/sense_{kit.name}/report.json")
        design.require(report.exists(), f"the sign-off report {report} is missing: run signoff first")
        try:
            data = json.loads(report.read_text())
        except json.JSONDecodeError as error:
            raise design.DesignError(f"the sign-off report {report} is not JSON: {error}") from None
        passed, text = prediction.check_energy(sizes, data)
    except (design.DesignError, kits.KitError, prediction.PredictionError) as error:
        print(f"ambra: energy check could not run: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    return 0 if passed else 1


def check_ladder(kit_name, build_root, values):
    """The sizing's bitline voltages, VCLAMP kick and t_CE against the sign-off run's benches on
    sense_top, at every locked corner."""
    try:
        kit = kits.get(kit_name)
        sizes = read_sizes(build_root, kit.name)
        figures = biascheck.read_values(values or f"{build_root}/signoff/sense_{kit.name}/spec/values.csv")
        results = biascheck.compare(sizes, figures, list(locked_corners(".", kit.name)))
    except (design.DesignError, kits.KitError) as error:
        print(f"ambra: bias and ladder check could not run: {error}", file=sys.stderr)
        return 2
    passed, text = biascheck.report(results)
    print(text, end="")
    return 0 if passed else 1


def write_allowances(kit_name, netlist, design_path, cell="sense_amp"):
    try:
        kit = kits.get(kit_name)
        netlist = Path(netlist)
        design.require(netlist.exists(), f"the extracted netlist {netlist} is missing: run signoff extract first")
        nets = allowances.wiring_by_net(netlist.read_text(), cell)
        target = allowances.path_for(design_path or f"designs/{kit.name}.toml")
        target.write_text(allowances.render(nets, cell, netlist.as_posix()))
    except (design.DesignError, kits.KitError) as error:
        print(f"ambra: allowances could not be written: {error}", file=sys.stderr)
        return 2
    widest = ", ".join(f"{net} {value * 1e15:.1f} fF" for net, value in allowances.largest(nets))
    print(f"wrote {target}: {len(nets)} nets, {sum(nets.values()) * 1e15 / 2:.1f} fF of wiring; most on {widest}")
    return 0


def check_layout(kit_name, build_root, cell_name):
    try:
        kit = kits.get(kit_name)
        gds = Path(build_root) / kit.name / "layout" / f"{cell_name}.gds"
        items = layoutcheck.check(gds, cell_name, kit.name)
    except (kits.KitError, RuntimeError) as error:
        print(f"ambra: layout rule check could not run: {error}", file=sys.stderr)
        return 2
    passed, text = layoutcheck.report(items)
    print(text, end="")
    return 0 if passed else 1


def energy_split(kit_name, build_root, run_folder):
    try:
        text, out, moved = energysplit.split(kit_name, build_root, run_folder)
    except (energysplit.SplitError, kits.KitError, spice.SpiceError, OSError, ValueError) as error:
        print(f"ambra: energy split could not run: {error}", file=sys.stderr)
        return 2
    print(text, end="")
    print(f"moved {moved} extracted devices onto their parts' supplies; wrote {out / 'energy_split.txt'}")
    return 0


# cell and the device table that it draws; sense_amp reads the GDS of the cells above it
LAYOUT_CELLS = (("sa_latch", "sa_latch"), ("sense_logic", "sense_amp"), ("sense_amp", "sense_amp"),
                ("bitline16", "bitline16"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ambra")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("size", "views", "layout"):
        command = commands.add_parser(name)
        command.add_argument("--kit", default="sky130")
        command.add_argument("--design", default=None)
        command.add_argument("--build", default="build")
        if name == "layout":
            command.add_argument("--cell", action="append", choices=[cell for cell, _ in LAYOUT_CELLS],
                                 help="draw only this cell (repeatable); default every cell")
    check = commands.add_parser("check-prediction")
    check.add_argument("--kit", default="sky130")
    check.add_argument("--build", default="build")
    energy = commands.add_parser("check-energy")
    energy.add_argument("--kit", default="sky130")
    energy.add_argument("--build", default="build")
    energy.add_argument("--report", default=None)
    bias_check = commands.add_parser("check-ladder")
    bias_check.add_argument("--kit", default="sky130")
    bias_check.add_argument("--build", default="build")
    bias_check.add_argument("--values", default=None, help="signoff's spec/values.csv")
    wires = commands.add_parser("allowances")
    wires.add_argument("--kit", default="sky130")
    wires.add_argument("--design", default=None)
    wires.add_argument("--netlist", default="build/extracted/sense_amp.spice")
    rules = commands.add_parser("check-layout")
    rules.add_argument("--kit", default="sky130")
    rules.add_argument("--build", default="build")
    rules.add_argument("--cell", default="sa_latch")
    split = commands.add_parser("energy-split")
    split.add_argument("--kit", default="sky130")
    split.add_argument("--build", default="build")
    split.add_argument("--run", required=True, help="signoff's run folder of the read bench at tt")
    args = parser.parse_args(argv)
    if args.command == "check-prediction":
        return check_prediction(args.kit, args.build)
    if args.command == "check-layout":
        return check_layout(args.kit, args.build, args.cell)
    if args.command == "check-energy":
        return check_energy(args.kit, args.build, args.report)
    if args.command == "check-ladder":
        return check_ladder(args.kit, args.build, args.values)
    if args.command == "allowances":
        return write_allowances(args.kit, args.netlist, args.design)
    if args.command == "energy-split":
        return energy_split(args.kit, args.build, args.run)

    design_path = args.design or f"designs/{args.kit}.toml"
    try:
        if args.command == "size":
            sizes = size(args.kit, design_path, args.build)
            target = write_sizes(sizes, args.build)
            ranges = sizes["input_range"]["corners"]
            print(inputrange.table({name: ranges[name]["cells"] for name in ranges}, ranges))
            amplifier = sizes["sense_amp"]
            print(sense.table({"corners": amplifier["timing"]}, amplifier["trim"], amplifier["energy"]))
            print(ladder.bias_table(sizes["bias"], sizes["read"]["corners"], sizes["ladder"]))
            predictions = sizes["sa_latch"]["predictions"]
            print(latch.table(predictions, ranges))
            sigmas = ", ".join(f"{bench} {predictions[bench]['sigma_mv']:.2f} mV at "
                               f"{predictions[bench]['worst_corner']}" for bench in OFFSET_BENCHES)
            print(f"wrote {target}: predicted latch offset sigma {sigmas}, RL {sizes['read']['r_load']:g} ohm, "
                  f"R_LAD {sizes['ladder']['r_total'] / 1e3:g} kOhm, "
                  f"trim tap {sizes['read']['trim_tap']}, "
                  f"PMOS-only bench at tap {sizes['offset_sources']['offset_low']['tap']}")
        elif args.command == "views":
            out = draw_views(read_sizes(args.build, args.kit), args.build)
            print(f"wrote schematics and netlists under {out.parent}")
        elif args.command == "layout":
            sizes = read_sizes(args.build, args.kit)
            for cell_name, table in LAYOUT_CELLS:
                if args.cell and cell_name not in args.cell:
                    continue
                drawn = layout.draw(kits.get(args.kit), cell_name, sizes[table]["devices"], args.build)
                print(f"wrote {drawn['gds']}")
    except (design.DesignError, kits.KitError, layout.LayoutError, spice.SpiceError, ValueError) as error:
        print(f"ambra: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
