"""The latch offset prediction, checked against a separate ngspice mismatch Monte Carlo."""

import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, spice

SIGMA_TOLERANCE = 0.25
RATIO_TOLERANCE = 0.20
CORNER = "tt"
TEMPERATURE = 27

LATCH_SAMPLES = 40
LATCH_DECKS = 5
LATCH_SEED = 101          # deck k runs with seed LATCH_SEED + k
PAIR_COUNT = 200
PAIR_DECKS = 4            # ngspice slows more than linearly with mismatch instances per deck
PAIR_SEED = 7             # deck k runs with seed PAIR_SEED + k
CURRENT_DENSITY = 2e-6    # A per um of gate width
NARROW_DIVISOR = 4
WORKERS = 6               # at most, and never more than the processors


class PredictionError(ValueError):
    pass


@dataclass(frozen=True)
class Comparison:
    predicted: float
    simulated: float
    tolerance: float
    error: float
    passed: bool


def figure(value, name):
    """`value` as a float, or PredictionError if it is missing, not a number, not finite or not positive."""
    if value is None:
        raise PredictionError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PredictionError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise PredictionError(f"{name} is not finite: {value!r}")
    if value <= 0:
        raise PredictionError(f"{name} must be positive, got {value!r}")
    return float(value)


def compare(predicted, simulated, tolerance):
    predicted = figure(predicted, "predicted value")
    simulated = figure(simulated, "simulated value")
    tolerance = figure(tolerance, "tolerance")
    error = abs(predicted - simulated) / simulated
    return Comparison(predicted, simulated, tolerance, error, error <= tolerance)


def worst(comparisons):
    """The comparison with the greatest relative error."""
    if not comparisons:
        raise PredictionError("no comparison to judge")
    return max(comparisons, key=lambda comparison: comparison.error)


# SIZES.JSON INPUTS

def _lookup(tree, path):
    node = tree
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise PredictionError(f"sizes.json has no {'.'.join(path)}")
        node = node[key]
    return node


def predicted_figures(sizes):
    return {key: figure(_lookup(sizes, ("sa_latch", "prediction", key)), f"sa_latch.prediction.{key}")
            for key in ("sigma_mv", "area_law_ratio")}


def pair_device(sizes):
    device = _lookup(sizes, ("sa_latch", "devices", "MIP"))
    for key in ("w", "l"):
        figure(_lookup(device, (key,)), f"MIP.{key}")
    fingers = _lookup(device, ("nf",))
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise PredictionError(f"MIP.nf must be a whole number of fingers, got {fingers!r}")
    if not isinstance(_lookup(device, ("model",)), str):
        raise PredictionError("MIP.model is not a model name")
    return device


def latch_source(sizes, c_vin, c_vref):
    read = _lookup(sizes, ("read",))
    source = {key: figure(_lookup(read, (key,)), f"read.{key}")
              for key in ("cm_fraction", "r_load", "r_reference")}
    source.update(c_vin=figure(c_vin, "c_vin"), c_vref=figure(c_vref, "c_vref"))
    return source


# LATCH OFFSET MONTE CARLO

def _latch_control(copies, v_cm):
    # the sources are altered in place because a reset would read the whole model library again
    def apply(i):
        return [f"  let plus = {v_cm:.6f} + vdiff[{i}] / 2", f"  let minus = {v_cm:.6f} - vdiff[{i}] / 2",
                f"  alter vsp{i} dc = $&plus", f"  alter vsn{i} dc = $&minus"]
    return benches.copies_control(copies, apply)


def latch_deck(kit, cell, source, copies, seed):
    # ngspice will not index a vector of one
    if copies < 2:
        raise PredictionError(f"a latch deck needs two copies at least, got {copies}")
    timing = benches.STROBE
    v_cm = kit.vdd * source["cm_fraction"]
    ports = cell["ports"]
    lines = ["* sa_latch offset monte carlo",
             spice.header(kit, corner=CORNER, temperature=TEMPERATURE, vdd=kit.vdd, mismatch=True),
             f".option seed={seed}",
             spice.subcircuit("sa_latch", ports, spice.as_drawn(cell["devices"])),
             "VDD VDD 0 {vdd}",
             f"VTRACK TRACK 0 PWL(0 {{vdd}} {timing['t_open']}n {{vdd}} {timing['t_open_end']}n 0)",
             f"VSAE SAE 0 PWL(0 0 {timing['t_strobe']}n 0 {timing['t_strobe_end']}n {{vdd}})"]
    for i in range(copies):
        nets = {"VDD": "VDD", "VSS": "0", "VIN": f"VIN{i}", "VREF": f"VREF{i}", "TRACK": "TRACK", "SAE": "SAE",
                "OUTP": f"OUTP{i}", "OUTN": f"OUTN{i}"}
        unknown = [port for port in ports if port not in nets]
        if unknown:
            raise PredictionError(f"sa_latch port {unknown[0]} has no net in the offset deck")
        lines += [f"VSP{i} SP{i} 0 DC {v_cm:.6f}",
                  f"VSN{i} SN{i} 0 DC {v_cm:.6f}",
                  f"RL{i} SP{i} VIN{i} {source['r_load']:.6g}",
                  f"RREF{i} SN{i} VREF{i} {source['r_reference']:.6g}",
                  f"CVIN{i} VIN{i} 0 {source['c_vin']:.4g}",
                  f"CVREF{i} VREF{i} 0 {source['c_vref']:.4g}",
                  f"X{i} {' '.join(nets[port] for port in ports)} sa_latch"]
    lines.append(_latch_control(copies, v_cm))
    return "\n".join(lines)


def _values(output, name, count):
    try:
        values = spice.figures(output, name)
    except ValueError as error:
        raise spice.SpiceError(f"garbled {name} figure in the ngspice output: {error}") from None
    if len(values) != count:
        raise spice.SpiceError(f"expected {count} values of {name} in the ngspice output, found {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise spice.SpiceError(f"non-finite {name} figure in the ngspice output")
    return values


def latch_offsets(output, copies):
    """Offsets in mV of every copy, after checking that every strobe was measured."""
    steps = benches.bisection_steps()
    for i in range(copies):
        if f"offset[{i}] not bracketed" in output:
            raise spice.SpiceError(f"the offset of copy {i} is not bracketed within {benches.SPAN_V * 1e3:g} mV")
        _values(output, f"up{i}", steps)
        _values(output, f"down{i}", steps)
    return _values(output, "offset", copies)


def deck_sizes(samples, decks):
    if samples < 2 * decks:
        raise PredictionError(f"{samples} samples cannot fill {decks} decks of two each")
    share, extra = divmod(samples, decks)
    return [share + (1 if index < extra else 0) for index in range(decks)]


# PAIR AREA LAW

def pair_deck(kit, device, count, seed):
    width, narrow = device["w"], device["w"] / NARROW_DIVISOR
    lines = ["* nfet pair threshold mismatch",
             spice.header(kit, corner=CORNER, temperature=TEMPERATURE, mismatch=True),
             f".option seed={seed}"]
    for tag, w in (("wide", width), ("narrow", narrow)):
        for k in range(count):
            for side in ("a", "b"):
                node = f"{tag}{side}{k}"
                lines.append(f"I{node} 0 {node} {CURRENT_DENSITY * w:.6g}")
                fingers = spice.as_drawn({node: dict(device, w=w, d=node, g=node, s="0", b="0")})
                lines += [spice.device_line(name, finger) for name, finger in fingers.items()]
    lines += [".control", "op"]
    for tag in ("wide", "narrow"):
        for k in range(count):
            lines += [f"let difference = v({tag}a{k}) - v({tag}b{k})", f"echo \"{tag}[{k}] = $&difference\""]
    lines += [".endc", ".end"]
    return "\n".join(lines)


def pair_differences(output, count):
    return {tag: _values(output, tag, count) for tag in ("wide", "narrow")}


# RUNS

@dataclass(frozen=True)
class LatchRun:
    sigma_mv: float
    mean_mv: float
    samples: int
    seeds: tuple


@dataclass(frozen=True)
class PairRun:
    sigma_wide_mv: float
    sigma_narrow_mv: float
    ratio: float
    count: int
    seed: int
    width: float
    length: float
    fingers: int


def _run_latch_deck(kit, cell, source, copies, seed, folder):
    output = spice.run(latch_deck(kit, cell, source, copies, seed), folder, "offset")
    return latch_offsets(output, copies)


def _run_pair_deck(kit, device, count, seed, folder):
    output = spice.run(pair_deck(kit, device, count, seed), folder, "pairs")
    return pair_differences(output, count)


def _latch_result(offsets, seeds):
    return LatchRun(statistics.stdev(offsets), statistics.mean(offsets), len(offsets), tuple(seeds))


def _pair_result(differences, device, count, seed):
    wide = statistics.stdev(differences["wide"]) * 1e3
    narrow = statistics.stdev(differences["narrow"]) * 1e3
    return PairRun(wide, narrow, narrow / figure(wide, "pair sigma at W"), count, seed, device["w"], device["l"],
                   device["nf"])


def _pair_decks(kit, device, count, seed, decks, folder, pool):
    shares = deck_sizes(count, decks)
    jobs = [pool.submit(_run_pair_deck, kit, device, share, seed + index, Path(folder) / f"pairs_{seed + index}")
            for index, share in enumerate(shares)]

    def collect():
        parts = [job.result() for job in jobs]
        return {tag: [value for part in parts for value in part[tag]] for tag in ("wide", "narrow")}
    return collect


def pair_monte_carlo(kit, device, folder, count=PAIR_COUNT, seed=PAIR_SEED, decks=PAIR_DECKS):
    with ThreadPoolExecutor(max_workers=min(WORKERS, spice.cores())) as pool:
        differences = _pair_decks(kit, device, count, seed, decks, folder, pool)()
    return _pair_result(differences, device, count, seed)


def simulate(kit, sizes, source, folder, samples=LATCH_SAMPLES, decks=LATCH_DECKS, pairs=PAIR_COUNT):
    cell = _lookup(sizes, ("sa_latch",))
    _lookup(cell, ("devices",))
    _lookup(cell, ("ports",))
    device = pair_device(sizes)
    folder = Path(folder)
    seeds = [LATCH_SEED + index for index in range(decks)]
    with ThreadPoolExecutor(max_workers=min(WORKERS, spice.cores())) as pool:
        pair_job = _pair_decks(kit, device, pairs, PAIR_SEED, PAIR_DECKS, folder, pool)
        latch_jobs = [pool.submit(_run_latch_deck, kit, cell, source, copies, seed, folder / f"offset_{seed}")
                      for copies, seed in zip(deck_sizes(samples, decks), seeds)]
        offsets = [value for job in latch_jobs for value in job.result()]
        differences = pair_job()
    return _latch_result(offsets, seeds), _pair_result(differences, device, pairs, PAIR_SEED)


# CHECK AND REPORT

def judge(predicted, latch_run, pair_run):
    return {"offset sigma": compare(predicted["sigma_mv"], latch_run.sigma_mv, SIGMA_TOLERANCE),
            "area-law ratio": compare(predicted["area_law_ratio"], pair_run.ratio, RATIO_TOLERANCE)}


def report(kit, comparisons, latch_run, pair_run):
    passed = all(comparison.passed for comparison in comparisons.values())
    units = {"offset sigma": " mV", "area-law ratio": ""}
    lines = [f"sa_latch offset prediction against ngspice Monte Carlo ({kit.name}, {CORNER}, {TEMPERATURE} C, "
             f"{CORNER}_mm mismatch)", "",
             f"{'item':<16}{'predicted':>12}{'simulated':>12}{'error':>9}{'limit':>8}  result"]
    for name, comparison in comparisons.items():
        unit = units.get(name, "")
        lines.append(f"{name:<16}{comparison.predicted:>9.3f}{unit:<3}{comparison.simulated:>9.3f}{unit:<3}"
                     f"{comparison.error:>8.1%}{comparison.tolerance:>8.0%}  "
                     f"{'PASS' if comparison.passed else 'FAIL'}")
    seeds = latch_run.seeds
    lines += ["",
              f"offset run: {latch_run.samples} samples in {len(seeds)} decks (seeds {seeds[0]} to {seeds[-1]}), "
              f"sigma {latch_run.sigma_mv:.3f} mV, mean {latch_run.mean_mv:.3f} mV",
              f"pair run: {pair_run.count} pairs at W = {pair_run.width:g} um and {pair_run.count} at "
              f"W/{NARROW_DIVISOR}, L = {pair_run.length:g} um, nf = {pair_run.fingers}, "
              f"{PAIR_DECKS} decks from seed {pair_run.seed}, "
              f"{CURRENT_DENSITY * 1e6:g} uA/um, sigma {pair_run.sigma_wide_mv:.3f} mV at W and "
              f"{pair_run.sigma_narrow_mv:.3f} mV at W/{NARROW_DIVISOR}",
              f"worst error: {worst(list(comparisons.values())).error:.1%}",
              f"PREDICTION {'PASS' if passed else 'FAIL'}"]
    return passed, "\n".join(lines) + "\n"


def check(kit, sizes, source, folder):
    predicted = predicted_figures(sizes)
    latch_run, pair_run = simulate(kit, sizes, source, folder)
    comparisons = judge(predicted, latch_run, pair_run)
    return report(kit, comparisons, latch_run, pair_run)
