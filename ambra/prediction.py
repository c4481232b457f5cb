"""The latch offset prediction, checked against a separate ngspice mismatch Monte Carlo."""

import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches, spice

SIGMA_TOLERANCE = 0.25
RATIO_TOLERANCE = 0.20
WINDOW_TOLERANCE = 0.25
ENERGY_TOLERANCE = 0.10
ENERGY_FIGURE = "spec.energy"
# the multi-finger schematic devices fall in bins whose parameter checks fail at some corners
READ_INIT = ("set ngbehavior=hsa", "set ng_nomodcheck")
CORNER = "tt"
TEMPERATURE = 27

# 80 samples scatter by about 8%, so the 25% tolerance sits near three times the scatter
LATCH_SAMPLES = 80
LATCH_DECKS = 10
PAIR_COUNT = 200
PAIR_DECKS = 4            # ngspice slows more than linearly with mismatch instances per deck
# first latch and pair seed of each bench; deck k runs with the first seed + k
SEEDS = {"offset": (101, 7), "offset_low": (121, 17)}
CURRENT_DENSITY = 2e-6    # A per um of gate width
NARROW_DIVISOR = 4
WORKERS = 6               # at most, and never more than the processors


class PredictionError(ValueError):
    pass


def mismatch_corner(kit):
    """The corner of the Monte Carlo runs: the kit's typical models at its supply."""
    return {"name": CORNER, "process": CORNER, "temp": TEMPERATURE, "vdd": kit.vdd}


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


# READ ENERGY AGAINST THE EXTRACTED BENCH

def check_energy(sizes, report):
    """The sizing's read energy at tt against the figure that signoff measured on the extracted
    amplifier and column, from its report.json."""
    predicted = _lookup(sizes, ("sense_amp", "energy", "energy_pj"))
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise PredictionError("the sign-off report has no figures")
    if ENERGY_FIGURE not in figures:
        raise PredictionError(f"the sign-off report has no {ENERGY_FIGURE} figure")
    comparison = compare(predicted, figures[ENERGY_FIGURE], ENERGY_TOLERANCE)
    terms = _lookup(sizes, ("sense_amp", "energy", "terms_pj"))
    lines = [f"read energy at tt: predicted {comparison.predicted:.3f} pJ, extracted {comparison.simulated:.3f} pJ, "
             f"{comparison.error:.1%} apart, {comparison.tolerance:.0%} allowed",
             "terms: " + ", ".join(f"{name} {value:.3f}" for name, value in terms.items()),
             f"ENERGY PREDICTION {'PASS' if comparison.passed else 'FAIL'}"]
    return comparison.passed, "\n".join(lines) + "\n"


# SIZES.JSON INPUTS

def _lookup(tree, path):
    node = tree
    for key in path:
        if not isinstance(node, dict) or key not in node:
            raise PredictionError(f"sizes.json has no {'.'.join(path)}")
        node = node[key]
    return node


def predicted_figures(sizes, bench):
    """The predicted sigma at the Monte Carlo's own corner, which need not be the worst one, and the
    pair's area-law ratio."""
    path = ("sa_latch", "predictions", bench)
    sigma, ratio = (*path, "corners", CORNER, "sigma_mv"), (*path, "area_law_ratio")
    return {"sigma_mv": figure(_lookup(sizes, sigma), ".".join(sigma)),
            "area_law_ratio": figure(_lookup(sizes, ratio), ".".join(ratio))}


def pair_device(sizes, bench):
    name = _lookup(sizes, ("sa_latch", "predictions", bench, "pair"))
    if not isinstance(name, str):
        raise PredictionError(f"sa_latch.predictions.{bench}.pair is not a device name: {name!r}")
    device = _lookup(sizes, ("sa_latch", "devices", name))
    for key in ("w", "l"):
        figure(_lookup(device, (key,)), f"{name}.{key}")
    fingers = _lookup(device, ("nf",))
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise PredictionError(f"{name}.nf must be a whole number of fingers, got {fingers!r}")
    if not isinstance(_lookup(device, ("model",)), str):
        raise PredictionError(f"{name}.model is not a model name")
    return device


def latch_source(sizes, bench):
    source = _lookup(sizes, ("offset_sources", bench))
    return {key: figure(_lookup(source, (key,)), f"offset_sources.{bench}.{key}")
            for key in ("cm_fraction", "r_load", "r_reference", "c_vin", "c_vref")}


# LATCH OFFSET MONTE CARLO

def latch_deck(kit, cell, source, copies, seed):
    # ngspice will not index a vector of one
    if copies < 2:
        raise PredictionError(f"a latch deck needs two copies at least, got {copies}")
    ports = cell["ports"]

    def nets(i):
        named = {"VDD": "VDD", "VSS": "0", "VIN": f"VIN{i}", "VREF": f"VREF{i}", "TRACK": "TRACK", "SAE": "SAE",
                 "OUTP": f"OUTP{i}", "OUTN": f"OUTN{i}"}
        unknown = [port for port in ports if port not in named]
        if unknown:
            raise PredictionError(f"sa_latch port {unknown[0]} has no net in the offset deck")
        return [named[port] for port in ports]

    header = spice.corner_header(kit, mismatch_corner(kit), mismatch=True)
    subcircuit = spice.subcircuit("sa_latch", ports, spice.as_drawn(cell["devices"]))
    return benches.monte_carlo_deck(header, subcircuit, source, copies, seed, kit.vdd * source["cm_fraction"], nets)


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
    """Offsets in mV of every copy, after checking that every strobe was measured: the narrow search's,
    or its two bracket checks and the wide search's where a copy missed the narrow bracket."""
    counts = benches.strobe_counts(benches.narrow_search())
    for i in range(copies):
        if f"offset[{i}] not bracketed" in output:
            raise spice.SpiceError(f"the offset of copy {i} is not bracketed within {benches.SPAN_V * 1e3:g} mV")
        strobes = len(spice.figures(output, f"up{i}"))
        if strobes not in counts:
            raise spice.SpiceError(f"expected {' or '.join(map(str, counts))} values of up{i} in the ngspice "
                                   f"output, found {strobes}")
        _values(output, f"up{i}", strobes)
        _values(output, f"down{i}", strobes)
    return _values(output, "offset", copies)


def deck_sizes(samples, decks):
    if samples < 2 * decks:
        raise PredictionError(f"{samples} samples cannot fill {decks} decks of two each")
    share, extra = divmod(samples, decks)
    return [share + (1 if index < extra else 0) for index in range(decks)]


# PAIR AREA LAW

def pair_deck(kit, device, count, seed):
    """Diode-connected pairs at W and W/NARROW_DIVISOR, each side fed the same current density. A
    p-channel pair hangs from VDD, so its differences come out with the sign of V_SG."""
    width, narrow = device["w"], device["w"] / NARROW_DIVISOR
    p_channel = device["model"].startswith("pfet")
    lines = []
    for tag, w in (("wide", width), ("narrow", narrow)):
        for k in range(count):
            for side in ("a", "b"):
                node = f"{tag}{side}{k}"
                current = f"{CURRENT_DENSITY * w:.6g}"
                if p_channel:
                    lines.append(f"I{node} {node} 0 {current}")
                    terminals = {"d": node, "g": node, "s": "VDD", "b": "VDD"}
                else:
                    lines.append(f"I{node} 0 {node} {current}")
                    terminals = {"d": node, "g": node, "s": "0", "b": "0"}
                fingers = spice.as_drawn({node: dict(device, w=w, **terminals)})
                lines += [spice.device_line(name, finger) for name, finger in fingers.items()]
    header = spice.corner_header(kit, mismatch_corner(kit), mismatch=True)
    return benches.pair_deck(header, lines, count, seed, supply=kit.vdd if p_channel else None)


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
    output = spice.cached_run(latch_deck(kit, cell, source, copies, seed), folder, "offset")
    return latch_offsets(output, copies)


def _run_pair_deck(kit, device, count, seed, folder):
    output = spice.cached_run(pair_deck(kit, device, count, seed), folder, "pairs")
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


def pair_monte_carlo(kit, device, folder, count=PAIR_COUNT, seed=SEEDS["offset"][1], decks=PAIR_DECKS):
    with ThreadPoolExecutor(max_workers=min(WORKERS, spice.cores())) as pool:
        differences = _pair_decks(kit, device, count, seed, decks, folder, pool)()
    return _pair_result(differences, device, count, seed)


def simulate(kit, sizes, folder, samples=LATCH_SAMPLES, decks=LATCH_DECKS, pairs=PAIR_COUNT):
    """Latch offset and pair area-law runs for every bench, all on one pool of workers."""
    cell = _lookup(sizes, ("sa_latch",))
    _lookup(cell, ("devices",))
    _lookup(cell, ("ports",))
    folder = Path(folder)
    jobs = {}
    with ThreadPoolExecutor(max_workers=min(WORKERS, spice.cores())) as pool:
        for bench, (latch_seed, pair_seed) in SEEDS.items():
            device = pair_device(sizes, bench)
            source = latch_source(sizes, bench)
            seeds = [latch_seed + index for index in range(decks)]
            pair_job = _pair_decks(kit, device, pairs, pair_seed, PAIR_DECKS, folder / bench, pool)
            latch_jobs = [pool.submit(_run_latch_deck, kit, cell, source, copies, seed,
                                      folder / bench / f"offset_{seed}")
                          for copies, seed in zip(deck_sizes(samples, decks), seeds)]
            jobs[bench] = (device, seeds, pair_seed, pair_job, latch_jobs)
        runs = {}
        for bench, (device, seeds, pair_seed, pair_job, latch_jobs) in jobs.items():
            offsets = [value for job in latch_jobs for value in job.result()]
            runs[bench] = (_latch_result(offsets, seeds), _pair_result(pair_job(), device, pairs, pair_seed))
    return runs


# READ WINDOW

def predicted_windows(sizes):
    levels = _lookup(sizes, ("read", "levels"))
    if not isinstance(levels, dict) or not levels:
        raise PredictionError("sizes.json has no read window at any corner")
    return {corner: figure(_lookup(levels, (corner, "window_mv")), f"read.levels.{corner}.window_mv")
            for corner in levels}


def window_deck(kit, corner, netlist):
    """The two-read bench as xschem wrote it, behind the model files of one corner."""
    body = [line for line in netlist.splitlines() if line.strip().lower() != ".end"]
    return "\n".join(["* read window at " + corner["name"], spice.corner_header(kit, corner), *body[1:], ".end", ""])


def read_window(output):
    value = spice.single(output, "window_mv")
    if not math.isfinite(value):
        raise spice.SpiceError("the read window is not finite")
    return value


def simulate_windows(kit, corners, netlist, folder):
    def one(name):
        deck = window_deck(kit, corners[name], netlist)
        return read_window(spice.cached_run(deck, Path(folder) / "window" / name, "window", init=READ_INIT))
    with ThreadPoolExecutor(max_workers=min(WORKERS, spice.cores())) as pool:
        return dict(zip(corners, pool.map(one, corners)))


def judge_windows(predicted, simulated):
    """Each corner's predicted window against ngspice; every corner of either side must be in both."""
    if not predicted or not simulated:
        raise PredictionError("no corner to judge the read window at")
    for corner in sorted(set(predicted) | set(simulated)):
        if corner not in predicted:
            raise PredictionError(f"no predicted read window at {corner}")
        if corner not in simulated:
            raise PredictionError(f"no simulated read window at {corner}")
    return {corner: compare(predicted[corner], simulated[corner], WINDOW_TOLERANCE) for corner in sorted(predicted)}


def worst_corner(comparisons):
    """Corner of the greatest relative error, the first in name order on a tie."""
    if not comparisons:
        raise PredictionError("no corner to judge")
    return max(sorted(comparisons), key=lambda corner: comparisons[corner].error)


# CHECK AND REPORT

def judge(predicted, latch_run, pair_run):
    return {"sigma": compare(predicted["sigma_mv"], latch_run.sigma_mv, SIGMA_TOLERANCE),
            "area-law ratio": compare(predicted["area_law_ratio"], pair_run.ratio, RATIO_TOLERANCE)}


def report(kit, results, windows=None):
    """`results` maps each bench to its comparisons, latch run and pair run, and `windows` each corner to
    its read-window comparison."""
    windows = windows or {}
    comparisons = [comparison for bench in results for comparison in results[bench][0].values()]
    comparisons += list(windows.values())
    passed = all(comparison.passed for comparison in comparisons)
    lines = [f"sa_latch offset prediction against ngspice Monte Carlo ({kit.name}, {CORNER}, {TEMPERATURE} C, "
             f"{CORNER}_mm mismatch)", "",
             f"{'bench':<12}{'item':<16}{'predicted':>12}{'simulated':>12}{'error':>9}{'limit':>8}  result"]
    for bench, (judged, _, _) in results.items():
        for name, comparison in judged.items():
            unit = " mV" if name == "sigma" else ""
            lines.append(f"{bench:<12}{name:<16}{comparison.predicted:>9.3f}{unit:<3}{comparison.simulated:>9.3f}"
                         f"{unit:<3}{comparison.error:>8.1%}{comparison.tolerance:>8.0%}  "
                         f"{'PASS' if comparison.passed else 'FAIL'}")
    lines.append("")
    for bench, (_, latch_run, pair_run) in results.items():
        seeds = latch_run.seeds
        lines += [f"{bench} offset run: {latch_run.samples} samples in {len(seeds)} decks (seeds {seeds[0]} to "
                  f"{seeds[-1]}), sigma {latch_run.sigma_mv:.3f} mV, mean {latch_run.mean_mv:.3f} mV",
                  f"{bench} pair run: {pair_run.count} pairs at W = {pair_run.width:g} um and {pair_run.count} at "
                  f"W/{NARROW_DIVISOR}, L = {pair_run.length:g} um, nf = {pair_run.fingers}, "
                  f"{PAIR_DECKS} decks from seed {pair_run.seed}, "
                  f"{CURRENT_DENSITY * 1e6:g} uA/um, sigma {pair_run.sigma_wide_mv:.3f} mV at W and "
                  f"{pair_run.sigma_narrow_mv:.3f} mV at W/{NARROW_DIVISOR}"]
    if windows:
        lines += ["", "read window against the two-read bench on the schematic, nominal",
                  f"{'corner':<12}{'predicted':>13}{'simulated':>13}{'error':>9}{'limit':>8}  result"]
        for corner, comparison in windows.items():
            lines.append(f"{corner:<12}{comparison.predicted:>10.1f} mV{comparison.simulated:>10.1f} mV"
                         f"{comparison.error:>8.1%}{comparison.tolerance:>8.0%}  "
                         f"{'PASS' if comparison.passed else 'FAIL'}")
        lines.append(f"worst window corner: {worst_corner(windows)}")
    lines += [f"worst error: {worst(comparisons).error:.1%}", f"PREDICTION {'PASS' if passed else 'FAIL'}"]
    return passed, "\n".join(lines) + "\n"


def check(kit, sizes, folder, corners, read_netlist):
    predicted = {bench: predicted_figures(sizes, bench) for bench in SEEDS}
    predicted_window = predicted_windows(sizes)
    runs = simulate(kit, sizes, folder)
    results = {bench: (judge(predicted[bench], *runs[bench]), *runs[bench]) for bench in SEEDS}
    windows = judge_windows(predicted_window, simulate_windows(kit, corners, read_netlist, folder))
    return report(kit, results, windows)
