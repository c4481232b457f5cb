import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .spice import cores

TABLE_VERSION = 1
QUANTITIES = ("id_w", "gm_w", "gds_w", "cgg_w", "vth")


class BuildError(RuntimeError):
    pass


# KIT DESCRIPTIONS

@dataclass(frozen=True)
class Device:
    model: str
    polarity: int  # +1 for n-channel, -1 for p-channel
    lengths: tuple = ()  # um, where the device's bins start above the kit grid's shortest length


@dataclass(frozen=True)
class Corner:
    section: str
    temperature: float  # degrees C


@dataclass(frozen=True)
class Grid:
    lengths: tuple  # um
    vsbs: tuple  # V
    vgs_stop: float  # V
    vgs_step: float  # V
    vds: float  # V
    width: float  # um

    @property
    def vgs(self):
        count = int(round(self.vgs_stop / self.vgs_step)) + 1
        return np.round(np.arange(count) * self.vgs_step, 9)


@dataclass(frozen=True)
class Kit:
    directory: str  # under PDK_ROOT
    library: str  # under the kit directory, read with .lib
    devices: dict
    corners: dict
    grid: Grid
    probe: str  # ngspice name of the model instance inside the device subcircuit
    parameters: dict  # table quantity to device parameter, vth optional
    init: tuple = ()  # lines for .spiceinit in the run folder
    options: tuple = ()


KITS = {
    "sky130": Kit(
        directory="sky130A",
        library="libs.tech/combined/sky130.lib.spice",
        devices={
            "nfet_01v8": Device("sky130_fd_pr__nfet_01v8", +1),
            "pfet_01v8": Device("sky130_fd_pr__pfet_01v8", -1),
            # no bin of the low-threshold PMOS is shorter than 0.35 um
            "pfet_01v8_lvt": Device("sky130_fd_pr__pfet_01v8_lvt", -1, (0.35, 0.5, 1.0, 2.0)),
        },
        corners={
            "tt": Corner("tt", 27.0),
            "ss_hot": Corner("ss", 125.0),
            "ss_cold": Corner("ss", -40.0),
            "ff_cold": Corner("ff", -40.0),
            "ff_hot": Corner("ff", 125.0),
        },
        grid=Grid(
            lengths=(0.15, 0.25, 0.5, 1.0, 2.0),
            vsbs=(0.0, 0.2, 0.4, 0.6),
            vgs_stop=1.8,
            vgs_step=0.01,
            vds=0.9,
            width=2.0,
        ),
        probe="m.{instance}.m{model}",
        parameters={"id_w": "id", "gm_w": "gm", "gds_w": "gds", "cgg_w": "cgg", "vth": "vth"},
        init=("set ngbehavior=hsa", "set ng_nomodcheck"),
        options=(".option scale=1e-6",),
    ),
}


def kit_description(kit):
    if kit not in KITS:
        raise ValueError(f"unknown kit {kit!r}, known kits are {', '.join(sorted(KITS))}")
    return KITS[kit]


def lengths_of(description, device):
    return description.devices[device].lengths or description.grid.lengths


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# MODEL FILES READ BY A SECTION

_DIRECTIVE = re.compile(r"^\s*\.(include|inc|lib|endl)\b\s*(.*)$", re.IGNORECASE)


def _words(text):
    return [word.strip("'\"") for word in re.findall(r"\"[^\"]*\"|'[^']*'|\S+", text)]


def model_files(path, section=None, found=None):
    """Every file that ngspice reads for `.lib path section`, in reading order."""
    found = [] if found is None else found
    path = Path(os.path.normpath(path))
    if not path.is_file():
        raise BuildError(f"model file {path} is missing")
    if path not in found:
        found.append(path)

    inside = section is None
    for line in path.read_text(errors="replace").splitlines():
        match = _DIRECTIVE.match(line)
        if not match:
            continue
        keyword, words = match.group(1).lower(), _words(match.group(2))
        if keyword == "endl":
            if section is not None and inside:
                break
            continue
        if keyword == "lib" and len(words) == 1:
            inside = inside or words[0].lower() == (section or "").lower()
            continue
        if not inside or not words:
            continue
        target = path.parent / words[0]
        if keyword == "lib":
            model_files(target, words[1], found)
        elif target not in found:
            model_files(target, None, found)
    return found


def _model_digest(kit_root, library, section):
    digest = hashlib.sha256()
    for path in model_files(kit_root / library, section):
        digest.update(str(path.relative_to(kit_root.parent)).encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


def fingerprint(kit, device, corner, memo=None):
    description = kit_description(kit)
    chip = description.devices[device]
    setting = description.corners[corner]
    grid = description.grid
    kit_root = pdk_root() / description.directory

    # Corners sharing a model section read the same files, so hash them once per call
    memo = {} if memo is None else memo
    key = (str(kit_root), description.library, setting.section)
    if key not in memo:
        memo[key] = _model_digest(kit_root, description.library, setting.section)

    recipe = {
        "version": TABLE_VERSION,
        "kit": kit,
        "models": memo[key],
        "device": [chip.model, chip.polarity],
        "corner": [setting.section, setting.temperature],
        "grid": [list(lengths_of(description, device)), list(grid.vsbs), grid.vgs_stop, grid.vgs_step, grid.vds, grid.width],
        "probe": description.probe,
        "parameters": description.parameters,
        "init": list(description.init),
        "options": list(description.options),
    }
    return hashlib.sha256(json.dumps(recipe, sort_keys=True).encode()).hexdigest()


# TESTBENCH

def _probe(description, device, index, parameter):
    instance = description.probe.format(instance=f"xm{index}", model=description.devices[device].model)
    return f"@{instance}[{parameter}]"


def _deck(kit, device, corner):
    description = kit_description(kit)
    chip = description.devices[device]
    setting = description.corners[corner]
    grid = description.grid
    sign = chip.polarity
    library = pdk_root() / description.directory / description.library

    lines = [f"* gm/ID sweep {kit} {device} {corner}"]
    lines.append(f'.lib "{library}" {setting.section}')
    lines.extend(description.options)
    lines.append(f".temp {setting.temperature:g}")
    lines.append(f"vd d 0 {sign * grid.vds:g}")
    lines.append("vg g 0 0")
    lines.append("vb b 0 0")
    lengths = lengths_of(description, device)
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 b {chip.model} w={grid.width:g} l={length:g}")

    # The device vectors must be listed in save before the sweep, otherwise
    # wrdata prints the last point of the sweep on every row.
    columns = ["v(b)"]
    for index in range(len(lengths)):
        for quantity in QUANTITIES:
            if quantity in description.parameters:
                columns.append(_probe(description, device, index, description.parameters[quantity]))
    vsb_step = grid.vsbs[1] - grid.vsbs[0]
    lines.append(".control")
    lines.append("save " + " ".join(columns))
    vb_start, vb_stop, vb_step = (-sign * value + 0.0 for value in (grid.vsbs[0], grid.vsbs[-1], vsb_step))
    lines.append(f"dc vg 0 {sign * grid.vgs_stop:g} {sign * grid.vgs_step:g} "
                 f"vb {vb_start:g} {vb_stop:g} {vb_step:g}")
    lines.append("set wr_singlescale")
    lines.append("set wr_vecnames")
    lines.append("wrdata sweep.txt " + " ".join(columns))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", columns


def _run(kit, device, corner, folder, ngspice):
    description = kit_description(kit)
    grid = description.grid
    sign = description.devices[device].polarity

    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("sweep.txt", "ngspice.log"):
        (folder / stale).unlink(missing_ok=True)
    deck, columns = _deck(kit, device, corner)
    (folder / "sweep.sp").write_text(deck)
    (folder / ".spiceinit").write_text("\n".join((*description.init, "set num_threads=1")) + "\n")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "sweep.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
    where = f"{device} {corner} (see {folder / 'ngspice.log'})"
    if result.returncode != 0:
        raise BuildError(f"ngspice exited with {result.returncode} for {where}")
    output = folder / "sweep.txt"
    rows = output.read_text(errors="replace").splitlines()[1:] if output.is_file() else []
    rows = [row for row in rows if row.strip()]
    if not rows:
        raise BuildError(f"ngspice wrote no data for {where}")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise BuildError(f"unreadable sweep data for {where}: {error}") from None

    # CHECK THE SWEEP
    vgs = grid.vgs
    shape = (len(grid.vsbs), len(vgs))
    if data.shape != (shape[0] * shape[1], len(columns) + 1):
        raise BuildError(f"sweep data for {where} has shape {data.shape}, "
                         f"expected {(shape[0] * shape[1], len(columns) + 1)}")
    if not np.all(np.isfinite(data)):
        raise BuildError(f"sweep data for {where} contains non-finite values")
    swept_vgs = sign * data[:, 0].reshape(shape)
    swept_vsb = -sign * data[:, 1].reshape(shape)
    if not np.allclose(swept_vgs, vgs[None, :], atol=1e-6):
        raise BuildError(f"VGS points for {where} do not match the grid")
    if not np.allclose(swept_vsb, np.asarray(grid.vsbs)[:, None], atol=1e-6):
        raise BuildError(f"VSB points for {where} do not match the grid")

    # ARRANGE AS LENGTH, VSB, VGS
    stored = [quantity for quantity in QUANTITIES if quantity in description.parameters]
    values = data[:, 2:].reshape(shape[0], shape[1], len(lengths_of(description, device)), len(stored))
    values = np.abs(np.moveaxis(values, 2, 0))
    arrays = {}
    for position, quantity in enumerate(stored):
        array = values[..., position]
        arrays[quantity] = array if quantity == "vth" else array / grid.width

    id_w = arrays["id_w"]
    if np.any(id_w <= 0) or np.any(np.diff(id_w, axis=-1) <= 0):
        raise BuildError(f"drain current for {where} is not positive and rising with VGS")
    if np.any(arrays["gm_w"] <= 0) or np.any(arrays["gds_w"] <= 0):
        raise BuildError(f"gm or gds for {where} is not positive")
    arrays["gm_id"] = arrays["gm_w"] / id_w
    return arrays


# CACHE

def _cache_path(build_root, kit, device, corner):
    return Path(build_root) / kit / "gmid" / f"{device}__{corner}.npz"


def _read_cache(path, expected, description, device):
    try:
        with np.load(path, allow_pickle=False) as archive:
            if str(archive["fingerprint"]) != expected:
                return None
            arrays = {name: np.array(archive[name]) for name in archive.files}
    except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile):
        return None

    grid = description.grid
    shape = (len(lengths_of(description, device)), len(grid.vsbs), len(grid.vgs))
    expected = [quantity for quantity in QUANTITIES if quantity in description.parameters]
    for quantity in (*expected, "gm_id"):
        array = arrays.get(quantity)
        if array is None or array.shape != shape or not np.all(np.isfinite(array)):
            return None
    return arrays


def _write_cache(path, arrays, stamp):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".{os.getpid()}.partial.npz")
    np.savez(partial, fingerprint=np.array(stamp), **arrays)
    os.replace(partial, path)


# INTERPOLATION

def _bracket(axis, value, name, unit):
    low, high = axis[0], axis[-1]
    tolerance = 1e-9 * max(1.0, abs(high))
    if not (low - tolerance <= value <= high + tolerance):
        raise ValueError(f"{name} {value:g} {unit} is outside the table ({low:g} to {high:g} {unit})")
    value = min(max(value, low), high)
    index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    return index, value


@dataclass
class Table:
    kit: str
    device: str
    corner: str
    temperature: float
    lengths: np.ndarray
    vsbs: np.ndarray
    vgs: np.ndarray
    id_w: np.ndarray
    gm_w: np.ndarray
    gds_w: np.ndarray
    cgg_w: np.ndarray
    gm_id: np.ndarray
    vth: np.ndarray = None

    def _neighbours(self, l, vsb):
        index_l, l = _bracket(self.lengths, l, "length", "um")
        index_v, vsb = _bracket(self.vsbs, vsb, "VSB", "V")
        l_low, l_high = self.lengths[index_l:index_l + 2]
        v_low, v_high = self.vsbs[index_v:index_v + 2]
        share_inverse = (1 / l - 1 / l_low) / (1 / l_high - 1 / l_low)
        share_linear = (l - l_low) / (l_high - l_low)
        share_v = (vsb - v_low) / (v_high - v_low)

        neighbours = []
        for step_l, weight_inverse, weight_linear in ((0, 1 - share_inverse, 1 - share_linear),
                                                      (1, share_inverse, share_linear)):
            for step_v, weight_v in ((0, 1 - share_v), (1, share_v)):
                if max(weight_inverse, weight_linear) * weight_v > 0:
                    neighbours.append((index_l + step_l, index_v + step_v,
                                       weight_inverse * weight_v, weight_linear * weight_v))
        return neighbours

    def _sample(self, index_l, index_v, vgs):
        sample = {"vgs": vgs}
        for name in ("id_w", "gds_w"):
            sample[name] = np.exp(np.interp(vgs, self.vgs, np.log(getattr(self, name)[index_l, index_v])))
        for name in ("gm_id", "cgg_w", "vth"):
            array = getattr(self, name)
            if array is not None:
                sample[name] = np.interp(vgs, self.vgs, array[index_l, index_v])
        return sample

    @staticmethod
    def _combine(samples):
        # Gate capacitance per width grows with L, so it is weighted linearly in L.
        # Everything else is weighted in 1/L, current and gds as logarithms.
        point = {}
        for name in samples[0][0]:
            total = 0.0
            for sample, weight_inverse, weight_linear in samples:
                weight = weight_linear if name == "cgg_w" else weight_inverse
                value = np.log(sample[name]) if name in ("id_w", "gds_w") else sample[name]
                total += weight * value
            point[name] = float(np.exp(total) if name in ("id_w", "gds_w") else total)
        point["gm_w"] = point["gm_id"] * point["id_w"]
        point["gm_gds"] = point["gm_w"] / point["gds_w"]
        return point

    def at_vgs(self, l, vsb, vgs):
        neighbours = self._neighbours(l, vsb)
        _, vgs = _bracket(self.vgs, vgs, "VGS", "V")
        samples = [(self._sample(i, j, vgs), inverse, linear) for i, j, inverse, linear in neighbours]
        point = self._combine(samples)
        point["vgs"] = float(vgs)
        return point

    def _crossing(self, index_l, index_v, gm_id):
        # Take the crossing nearest the top of the sweep, which keeps the answer
        # on the strong-inversion side of the gm/ID peak. The p-channel curves
        # have humps, so a target just above a hump lands at a much lower VGS.
        ratio = self.gm_id[index_l, index_v]
        branch = ratio[int(np.argmax(ratio)):]
        hits = np.nonzero((ratio[:-1] >= gm_id) & (ratio[1:] <= gm_id))[0]
        if hits.size == 0:
            return None, (float(branch.min()), float(branch.max()))
        index = int(hits[-1])
        above, below = ratio[index], ratio[index + 1]
        share = 0.0 if above == below else (above - gm_id) / (above - below)
        return self.vgs[index] + share * (self.vgs[index + 1] - self.vgs[index]), None

    def at_gm_id(self, l, vsb, gm_id):
        # Neighbouring grid curves are each solved for the target gm/ID and the
        # results are blended, which tracks the threshold shift with L and VSB
        # far better than blending at a common VGS.
        samples, lowest, highest = [], 0.0, math.inf
        for index_l, index_v, inverse, linear in self._neighbours(l, vsb):
            vgs, reach = self._crossing(index_l, index_v, gm_id)
            if vgs is None:
                lowest, highest = max(lowest, reach[0]), min(highest, reach[1])
                continue
            samples.append((self._sample(index_l, index_v, vgs), inverse, linear))
        if highest < math.inf:
            raise ValueError(f"gm/ID {gm_id:g} 1/V is out of reach at L={l:g} um, VSB={vsb:g} V "
                             f"({lowest:.3g} to {highest:.3g} 1/V)")
        point = self._combine(samples)
        point["gm_id"] = float(gm_id)
        point["gm_w"] = gm_id * point["id_w"]
        point["gm_gds"] = point["gm_w"] / point["gds_w"]
        return point

    def peak_gm_id(self, l, vsb):
        """Greatest gm/ID along the VGS sweep at this length and VSB, its weak-inversion peak."""
        return max(self.at_vgs(l, vsb, vgs)["gm_id"] for vgs in self.vgs[1:])

    def at_peak_fraction(self, l, vsb, fraction):
        """The strong-inversion point where gm/ID has fallen to `fraction` of its peak."""
        if not 0 < fraction < 1:
            raise ValueError(f"fraction of the gm/ID peak must lie between 0 and 1, got {fraction:g}")
        return self.at_gm_id(l, vsb, fraction * self.peak_gm_id(l, vsb))


class Catalog(dict):
    def __init__(self, what, entries):
        super().__init__(entries)
        self.what = what

    def __missing__(self, key):
        raise ValueError(f"unknown {self.what} {key!r}, known are {', '.join(sorted(self))}")


# BUILD AND LOAD

def _survey(kit, build_root):
    description = kit_description(kit)
    stamps, found, missing, memo = {}, {}, [], {}
    for device in description.devices:
        for corner in description.corners:
            job = (device, corner)
            stamps[job] = fingerprint(kit, device, corner, memo)
            arrays = _read_cache(_cache_path(build_root, kit, *job), stamps[job], description, device)
            if arrays is None:
                missing.append(job)
            else:
                found[job] = arrays
    return stamps, found, missing


def is_current(kit, build_root="build"):
    return not _survey(kit, build_root)[2]


def load(kit, build_root="build", workers=None, ngspice="ngspice"):
    description = kit_description(kit)
    grid = description.grid
    stamps, found, missing = _survey(kit, build_root)

    if missing:
        program = shutil.which(ngspice)
        if program is None:
            raise BuildError(f"ngspice ({ngspice}) is not on PATH, cannot build gm/ID tables for {kit}")
        runs = Path(build_root) / kit / "gmid" / "runs"

        def build(job):
            arrays = _run(kit, *job, runs / f"{job[0]}__{job[1]}", program)
            _write_cache(_cache_path(build_root, kit, *job), arrays, stamps[job])
            return arrays

        with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
            for job, arrays in zip(missing, pool.map(build, missing)):
                found[job] = arrays

    tables = {}
    for device in description.devices:
        corners = {}
        for corner, setting in description.corners.items():
            arrays = found[(device, corner)]
            corners[corner] = Table(
                kit=kit,
                device=device,
                corner=corner,
                temperature=setting.temperature,
                lengths=np.array(lengths_of(description, device)),
                vsbs=np.array(grid.vsbs),
                vgs=grid.vgs,
                id_w=arrays["id_w"],
                gm_w=arrays["gm_w"],
                gds_w=arrays["gds_w"],
                cgg_w=arrays["cgg_w"],
                gm_id=arrays["gm_id"],
                vth=arrays.get("vth"),
            )
        tables[device] = Catalog(f"corner for {device}", corners)
    return Catalog(f"device in {kit}", tables)
