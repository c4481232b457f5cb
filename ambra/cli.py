import argparse
import json
import sys
import tomllib
from pathlib import Path

from . import benches, design, gmid, inputrange, kits, latch, layout, prediction, readpath, spice, views

C_VIN = 20e-15     # first cut of the V_IN node: load, clamp drain and precharge
C_VREF = 200e-15   # first cut of the V_REF node: 32 tap switches and the wire
OFFSET_BENCHES = tuple(latch.TERMS)
LATCH_PORT_KINDS = {"VDD": "iopin", "VSS": "iopin", "OUTP": "opin", "OUTN": "opin"}


def locked_corners(root, kit):
    path = Path(root) / "signoff" / f"sense_{kit}.limits.toml"
    if not path.exists():
        raise design.DesignError(f"the locked limits {path} are missing")
    with path.open("rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: corner["vdd"] for corner in limits["corner"]}


def size(kit_name, design_path, build_root, root="."):
    kit = kits.get(kit_name)
    spec = design.load(design_path)
    design.require(spec.get("kit") == kit.name, f"design file {design_path} is for kit {spec.get('kit')!r}, "
                                                f"not {kit.name!r}")
    tables = gmid.load(kit.name, build_root=build_root)
    corners = locked_corners(root, kit.name)

    read_path = readpath.size_read_path(spec, tables, kit, corners)
    pairs = inputrange.pair_ranges(tables, kit, spec["latch"], corners)
    r_load, windows = readpath.size_load(read_path, spec, {name: pair["nmos_from"] for name, pair in pairs.items()})
    cells = inputrange.cell_range(read_path, spec, r_load, tables, kit)
    margin = spec["latch"]["range_margin"]
    worst = inputrange.check(cells, pairs, margin)

    # offset benches: the trim tap at the read window's common mode, and a tap where the PMOS pair decides alone
    source = readpath.trim_source(read_path, spec, r_load)
    segments = spec["ladder"]["segments"]
    low_tap = inputrange.low_tap(pairs, segments, margin)
    low = readpath.tap_source(spec, low_tap)
    common = {"r_load": r_load, "c_vin": C_VIN, "c_vref": C_VREF}
    sources = {
        "offset": dict(common, cm_fraction=source["cm_fraction"], v_cm=source["v_cm"],
                       r_reference=source["r_reference"], tap=source["trim_tap"]),
        "offset_low": dict(common, cm_fraction=low_tap / segments, v_cm=low_tap / segments * spec["vdd"],
                           r_reference=low["r_reference"], tap=low_tap),
    }
    cell = latch.size(kit, spec, tables, sources, Path(build_root) / kit.name)
    return {
        "kit": kit.name,
        "vdd": spec["vdd"],
        "read": dict(read_path, r_load=r_load, windows_mv=windows, **source),
        "input_range": {"margin": margin, "worst": worst,
                        "corners": {name: dict(pairs[name], cells=list(cells[name])) for name in pairs}},
        "offset_sources": sources,
        "sa_latch": cell,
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
    (xschem_dir / "sa_latch.sch").write_text(
        views.render_schematic([(port, LATCH_PORT_KINDS.get(port, "ipin")) for port in ports], instances))
    directions = {port: {"opin": "out", "iopin": "inout"}.get(LATCH_PORT_KINDS.get(port), "in") for port in ports}
    (xschem_dir / "sa_latch.sym").write_text(views.render_symbol(ports, directions))

    # offset benches
    dut = views.subcircuit_instance("x1", "sa_latch", ports, {port: port for port in ports}, 0, 0)
    for bench in OFFSET_BENCHES:
        (xschem_dir / f"{bench}.sch").write_text(
            views.render_schematic([], [dut], code=benches.offset_control(sizes["offset_sources"][bench])))

    netlist_dir = out / "netlist"
    views.netlist(xschem_dir / "sa_latch.sch", netlist_dir, kit, subckt=True)
    for bench in OFFSET_BENCHES:
        views.netlist(xschem_dir / f"{bench}.sch", netlist_dir, kit, subckt=False)
    return netlist_dir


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
        passed, text = prediction.check(kit, sizes, Path(build_root) / kit.name / "prediction")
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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ambra")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("size", "views", "layout"):
        command = commands.add_parser(name)
        command.add_argument("--kit", default="sky130")
        command.add_argument("--design", default=None)
        command.add_argument("--build", default="build")
    check = commands.add_parser("check-prediction")
    check.add_argument("--kit", default="sky130")
    check.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    if args.command == "check-prediction":
        return check_prediction(args.kit, args.build)

    design_path = args.design or f"designs/{args.kit}.toml"
    try:
        if args.command == "size":
            sizes = size(args.kit, design_path, args.build)
            target = write_sizes(sizes, args.build)
            ranges = sizes["input_range"]["corners"]
            print(inputrange.table({name: ranges[name]["cells"] for name in ranges}, ranges))
            predictions = sizes["sa_latch"]["predictions"]
            sigmas = ", ".join(f"{bench} {predictions[bench]['sigma_mv']:.2f} mV" for bench in OFFSET_BENCHES)
            print(f"wrote {target}: predicted latch offset sigma {sigmas}, RL {sizes['read']['r_load']:g} ohm, "
                  f"PMOS-only bench at tap {sizes['offset_sources']['offset_low']['tap']}")
        elif args.command == "views":
            out = draw_views(read_sizes(args.build, args.kit), args.build)
            print(f"wrote schematics and netlists under {out.parent}")
        elif args.command == "layout":
            sizes = read_sizes(args.build, args.kit)
            drawn = layout.draw(kits.get(args.kit), "sa_latch", sizes["sa_latch"]["devices"], args.build)
            print(f"wrote {drawn['gds']}")
    except (design.DesignError, kits.KitError, layout.LayoutError, spice.SpiceError, ValueError) as error:
        print(f"ambra: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
