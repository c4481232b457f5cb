import os
import re
import subprocess
from pathlib import Path

import jinja2

TEMPLATES = jinja2.Environment(
    loader=jinja2.PackageLoader("ambra", "templates"),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
)

# pin offsets of the kit's MOS symbols, relative to the instance origin
MOS_PINS = {
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)},
}
TWO_PIN = {"p": (0, -30), "m": (0, 30)}


class ViewError(RuntimeError):
    pass


def xschem_escape(text):
    for plain, escaped in (("\\", "\\\\"), ('"', '\\"'), ("{", "\\{"), ("}", "\\}")):
        text = text.replace(plain, escaped)
    return text


def _pins(x, y, offsets, nets):
    pins = []
    for name, (dx, dy) in offsets.items():
        pins.append({"name": name, "x": x + dx, "y": y + dy, "flip": 1 if dx > 0 else 0, "net": nets[name]})
    return pins


def mos_instance(name, device, x, y):
    kind = "pmos" if device["model"].startswith("pfet") else "nmos"
    attributes = {"W": device["w"], "L": device["l"], "nf": device["nf"], "mult": 1,
                  "model": device["model"], "spiceprefix": "X"}
    return {"name": name, "symbol": f"sky130_fd_pr/{device['model']}.sym", "x": x, "y": y,
            "attributes": attributes, "pins": _pins(x, y, MOS_PINS[kind], device)}


RESISTOR_PINS = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}


def resistor_instance(name, device, x, y):
    attributes = {"L": device["l"], "model": device["model"], "spiceprefix": "X", "mult": 1}
    return {"name": name, "symbol": f"sky130_fd_pr/{device['model']}.sym", "x": x, "y": y,
            "attributes": attributes, "pins": _pins(x, y, RESISTOR_PINS, device)}


def instance(name, device, x, y):
    if "d" in device:
        return mos_instance(name, device, x, y)
    return resistor_instance(name, device, x, y)


def two_pin_instance(name, symbol, value, plus, minus, x, y):
    return {"name": name, "symbol": symbol, "x": x, "y": y, "attributes": {"value": value},
            "pins": _pins(x, y, TWO_PIN, {"p": plus, "m": minus})}


def subcircuit_instance(name, cell, pin_order, nets, x, y):
    offsets = symbol_pin_offsets(pin_order)
    return {"name": name, "symbol": f"{cell}.sym", "x": x, "y": y, "attributes": {},
            "pins": _pins(x, y, offsets, nets)}


def symbol_pin_offsets(pins):
    half = len(pins) * 10 + 10
    offsets = {}
    for index, pin in enumerate(pins):
        side = -1 if index % 2 == 0 else 1
        offsets[pin] = (side * 80, -half + 20 + (index // 2) * 20)
    return offsets


def render_symbol(pins, directions):
    half_height = len(pins) * 10 + 10
    rows = []
    for pin, (x, y) in symbol_pin_offsets(pins).items():
        left = x < 0
        rows.append({"name": pin, "x": x, "y": y, "dir": directions[pin], "stub": -60 if left else 60,
                     "text_x": -55 if left else 55, "text_flip": 0 if left else 1})
    return TEMPLATES.get_template("cell.sym.j2").render(pins=rows, half_width=60, half_height=half_height)


def render_schematic(ports, instances, code=""):
    placed_ports = [{"name": name, "kind": kind, "x": -400, "y": index * 40}
                    for index, (name, kind) in enumerate(ports)]
    return TEMPLATES.get_template("schematic.sch.j2").render(
        ports=placed_ports, instances=instances, code=xschem_escape(code), code_x=1400)


def grid(index, columns=6, pitch_x=200, pitch_y=160):
    return (index % columns) * pitch_x, (index // columns) * pitch_y


def netlist(schematic, out_dir, kit, subckt):
    """Netlist an xschem schematic with the kit's xschemrc and return the SPICE path."""
    schematic = Path(schematic).resolve()
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    home = Path(os.environ.get("HOME") or "/tmp")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    target = out_dir / (schematic.stem + ".spice")
    if target.exists():
        target.unlink()
    command = ["xschem", "--rcfile", str(kit.xschemrc), "-n", "-s", "-q", "-x",
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{schematic.parent}",
               "-o", str(out_dir), str(schematic)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=schematic.parent,
                            stdin=subprocess.DEVNULL)

    # xschem 3.4 leaves batch mode with status 10 after a normal run
    if result.returncode not in (0, 10) or not target.exists() or target.stat().st_size == 0:
        raise ViewError(f"xschem wrote no netlist for {schematic.name} (status {result.returncode}):\n"
                        f"{result.stdout}\n{result.stderr}")
    text = target.read_text()
    if "ERROR" in result.stderr or "could not find" in result.stderr.lower():
        raise ViewError(f"xschem reported an error for {schematic.name}:\n{result.stderr}")
    if subckt:
        if "**.subckt" not in text or "**.ends" not in text:
            raise ViewError(f"xschem netlist of {schematic.name} has no subcircuit wrapper")
        # xschem comments out the wrapper of a top-level schematic, continuation lines included
        text = re.sub(r"^\*\*\.subckt(.*\n)((?:\*\+.*\n)*)",
                      lambda match: ".subckt" + match.group(1) + match.group(2).replace("*+", "+"),
                      text, flags=re.MULTILINE)
        text = text.replace("**.ends", ".ends")
        text = re.sub(r"^\.end\s*$", "", text, flags=re.MULTILINE)
        target.write_text(text)
    return target
