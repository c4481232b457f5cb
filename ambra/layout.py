"""Runs the Magic layout scripts of a kit on the device table from sizes.json."""

import os
import re
import shutil
import subprocess
from pathlib import Path


class LayoutError(RuntimeError):
    pass


# MOS devices have w, nf and d g s; resistors have their terminals p and m
TABLE_KEYS = ("w", "l", "nf", "d", "g", "s", "p", "m", "b", "model")


def tcl_device_table(devices):
    lines = ["set devices [dict create]"]
    for name in sorted(devices):
        device = devices[name]
        fields = " ".join(f"{key} {device[key]}" for key in TABLE_KEYS if key in device)
        lines.append(f"dict set devices {name} {{{fields}}}")
    return "\n".join(lines) + "\n"


def magicrc(kit):
    return kit.root / "libs.tech" / "magic" / f"{kit.pdk}.magicrc"


def draw(kit, cell, devices, build_root, script_root="layout"):
    """Draw one cell with Magic and return the GDS path."""
    program = shutil.which("magic")
    if program is None:
        raise LayoutError("magic is not on PATH")
    script = Path(script_root, kit.name, f"{cell}.tcl").resolve()
    if not script.exists():
        raise LayoutError(f"no layout script {script}")
    out = Path(build_root, kit.name, "layout").resolve()
    out.mkdir(parents=True, exist_ok=True)
    params = out / f"{cell}_devices.tcl"
    params.write_text(tcl_device_table(devices))
    gds = out / f"{cell}.gds"
    if gds.exists():
        gds.unlink()
    environment = dict(os.environ, AMBRA_PARAMS=str(params), AMBRA_GDS=str(gds))
    result = subprocess.run([program, "-dnull", "-noconsole", "-rcfile", str(magicrc(kit)), str(script)],
                            cwd=out, capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (out / f"{cell}.log").write_text(output)
    errors = [line for line in output.splitlines() if re.match(r"\s*(Error|error)", line)]
    if result.returncode != 0 or errors or not gds.exists():
        detail = errors[0] if errors else f"status {result.returncode}"
        raise LayoutError(f"Magic did not draw {cell}: {detail}; see {out / (cell + '.log')}")
    return {"gds": gds}
