"""Small ngspice helpers for AMBRA's own sizing runs."""

import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path


class SpiceError(RuntimeError):
    pass


def header(kit, corner="tt", temperature=27, vdd=None, mismatch=False):
    section = f"{corner}_mm" if mismatch else corner
    lines = [f".lib {kit.model_library} {section}", f".temp {temperature}"]
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    return "\n".join(lines)


def corner_header(kit, corner, mismatch=False):
    """Model files of one locked corner: the transistors' process with the corner's own resistors and
    capacitors, which the .lib sections of the kit do not combine. Included directly, they load in a
    fraction of a second, where `.lib` takes 3.6 s a process (review finding R22). With `mismatch`
    the kit's mismatch switch is on, as in its _mm sections."""
    root = kit.model_library.parent
    process = corner["process"]
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    continuous = {"typical": "nom", "high": "high", "low": "low"}
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {root}/continuous/parameters_fet_{process}.spice",
             f".include {root}/continuous/parameters_res_{continuous[res]}.spice",
             f".include {root}/continuous/parameters_cap_{continuous[cap]}.spice"]
    lines += [f".include {root}/continuous/models_{part}.spice"
              for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    lines += [f".include {root}/corners/{process}.spice",
              f".include {root}/corners/{process}/specialized_cells.spice",
              f".include {root}/rescap/res_{res}__cap_{cap}.spice",
              f".include {root}/rescap/res_{res}__cap_{cap}__lin.spice",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines)


def device_line(name, device, gate=None, prefix="X"):
    return (f"{prefix}{name} {device['d']} {gate or device['g']} {device['s']} {device['b']} "
            f"sky130_fd_pr__{device['model']} L={device['l']} W={device['w']} nf={device['nf']}")


def as_drawn(devices):
    """Every finger as its own device, as the layout draws it and extraction returns it."""
    drawn = {}
    for name, device in devices.items():
        fingers = device["nf"]
        if fingers == 1:
            drawn[name] = device
            continue
        for index in range(fingers):
            drawn[f"{name}_{index}"] = dict(device, w=round(device["w"] / fingers, 4), nf=1)
    return drawn


def subcircuit(name, ports, devices, shifts=None):
    """A subcircuit of kit devices; `shifts` puts a series source in chosen gates."""
    shifts = shifts or {}
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device_name, device in devices.items():
        gate = device["g"]
        if device_name in shifts:
            lines.append(f"VSHIFT{device_name} {gate}_{device_name} {gate} {shifts[device_name]}")
            gate = f"{gate}_{device_name}"
        lines.append(device_line(device_name, device, gate))
    lines.append(".ends")
    return "\n".join(lines)


def cores():
    """Processors this process may run on, which bounds the ngspice runs at a time."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def run(deck, folder, name="deck", init=()):
    """Run one ngspice batch job in its own folder with one thread, and return its output."""
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)

    # ngspice ignores OMP_NUM_THREADS, and its idle OpenMP thread spins away the processor
    # that another run needs
    (folder / ".spiceinit").write_text("".join(f"{line}\n" for line in ("set num_threads=1", *init)))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run([program, "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=environment, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"ngspice failed on {path} (status {result.returncode}); see {name}.log")
    fatal = [line for line in output.splitlines()
             if re.match(r"\s*Error", line) or "could not find a valid modelname" in line]
    if fatal:
        raise SpiceError(f"ngspice reported errors on {path}: {fatal[0].strip()}")
    return output


def cached_run(deck, folder, name="deck", init=()):
    """ngspice output of a deck, kept in `folder` under the digest of its text and its .spiceinit
    lines, so that a deck met again, in this build or in a copy of it, is not run again."""
    key = hashlib.sha256("\n".join([deck, *init]).encode()).hexdigest()[:16]
    cache = Path(folder) / f"{name}_{key}.log"
    if cache.exists():
        return cache.read_text()
    output = run(deck, Path(folder) / f"{name}_{key}", name, init)
    cache.write_text(output)
    return output


def figures(output, name):
    """Every value printed as `name = number` (or `name[i] = number`), in order."""
    pattern = re.compile(rf"^\s*{re.escape(name)}(?:\[\d+\])?\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)
    values = [float(match) for match in pattern.findall(output)]
    return values


def single(output, name):
    values = figures(output, name)
    if len(values) != 1:
        raise SpiceError(f"expected one value of {name}, found {len(values)}")
    return values[0]
