import csv
import math
import os
import re
import shlex
import statistics
import subprocess
import sys
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from thabu import model
from thabu.measure import MeasureError, psrr_db, read_table

CONFIG = "signoff/thabu.toml"
WORK = Path("build/sweeps")
RECORDS = Path("doc/sweeps")
PROCESSES = 3
SCHEMATIC_BLOCKS = "Schematic of thabu_bias, thabu_miller, thabu_switch"
CORE = ("thabu_input and thabu_output are extracted from build/layout (capacitance only), "
        "and thabu_bias, thabu_miller and thabu_switch are schematic.")

SETTLE_FIGURES = ("rise_ns", "fall_ns")
LOOP_FIGURES = ("ugb_fast_mhz", "pm_fast_deg", "ugb_low_mhz", "pm_low_deg", "ugb_fast_0v1_mhz", "pm_fast_0v6_deg")
SPECTRUM_CORNERS = ("tt", "ss_cold", "ff_hot")
OFFSET_SAMPLES = 300

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
ITEM = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER}))?(?:\(sigma ({NUMBER})\))?$")
PRINTED = re.compile(r"^\s*(\w+) = (\S+)\s*$")
SEED = re.compile(r"^\.option seed=(\d+)\b", re.MULTILINE)
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b")


class SweepError(Exception):
    """Output of signoff sim or of one of its runs that cannot be read."""


Summary = namedtuple("Summary", "bench where figures failure")
Summary.__doc__ = """One run's line of signoff sim: bench, where it ran (corner and settings),
figures by name (a float, or a (least, greatest) pair over several prints), and the
failure message in place of figures when the run gave none."""

Run = namedtuple("Run", "returncode stdout stderr")


# PARSING

def parse_summary(text, benches):
    """The Summary of every line of ``text`` that starts with one of ``benches``."""
    summaries = []
    for line in text.splitlines():
        bench, _, rest = line.partition(" ")
        if bench not in benches or ": " not in rest:
            continue
        where, _, body = rest.partition(": ")
        items = body.split(", ")
        if ITEM.match(items[0]) is None:
            summaries.append(Summary(bench, where, {}, body))
            continue
        figures = {}
        for item in items:
            match = ITEM.match(item)
            if match is None:
                raise SweepError(f"not a figure {item!r} in the line {line!r}")
            name, least, greatest = match.group(1, 2, 3)
            figures[name] = float(least) if greatest is None else (float(least), float(greatest))
        summaries.append(Summary(bench, where, figures, None))
    return summaries


def printed_values(text, name):
    """Every value that a run log prints as "name = number"."""
    values = []
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match is None or match.group(1) != name:
            continue
        try:
            values.append(float(match.group(2)))
        except ValueError:
            raise SweepError(f"{name} is not a number in the line {line.strip()!r}") from None
    return values


def run_seed(deck):
    """The seed that signoff wrote into a run's deck."""
    seeds = SEED.findall(deck)
    if len(seeds) != 1:
        raise SweepError(f"{len(seeds)} seed options in the deck, one expected")
    return int(seeds[0])


def unmet_rows(text):
    """The row lines of signoff sim that are not met."""
    return [line for line in text.splitlines()
            if (match := ROW.match(line)) is not None and match.group(2) != "met"]


def decade_points(frequency, mantissas=(1, 2, 5), tolerance=0.02):
    """Indices of the points nearest 1, 2 and 5 times each power of ten in the range.

    A target without a point within ``tolerance`` decades raises SweepError, so a
    sparser sweep than the bench's is noticed rather than filled in.
    """
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise SweepError("frequencies must be positive and increasing")
    logs = np.log10(frequency)
    picks = []
    for decade in range(math.floor(logs[0]), math.ceil(logs[-1]) + 1):
        for mantissa in mantissas:
            target = decade + math.log10(mantissa)
            if not logs[0] - tolerance <= target <= logs[-1] + tolerance:
                continue
            index = int(np.argmin(np.abs(logs - target)))
            if abs(logs[index] - target) > tolerance:
                raise SweepError(f"no point within {tolerance} decade of {10 ** target:.4g} Hz")
            picks.append(index)
    return picks


# RECORDS

def number(value):
    if isinstance(value, tuple):
        return "..".join(number(part) for part in value)
    return f"{value:.4g}"


def frequency_label(value):
    for scale, prefix in ((1e6, "M"), (1e3, "k")):
        if value >= scale:
            return f"{value / scale:.4g}{prefix}"
    return f"{value:.4g}"


def table(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    return ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
            for row in [header] + rows]


class Record:
    def __init__(self, name):
        self.name = name
        self.commands = []
        self.body = []
        self.failures = []
        self.unmet = []

    def fail(self, text):
        self.failures.append(text)

    def write(self):
        path = RECORDS / f"{self.name}.txt"
        lines = [f"Made by python3 -m thabu.sweeps {self.name}, which ran"]
        lines += [f"  {command}" for command in self.commands]
        lines += [CORE, ""] + self.body
        if self.failures:
            lines += [""] + [f"FAILED {failure}" for failure in self.failures]
        if self.unmet:
            lines += ["", "Rows that signoff did not find met:"] + self.unmet
        path.write_text("\n".join(lines) + "\n")
        return path


# SIMULATION

def simulate(record, benches, corners="tt", at=(), samples=None, cores=1, folder=None):
    out = WORK / (folder or record.name)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corners]
    for setting in at:
        command += ["--at", setting]
    if samples is not None:
        command += ["--samples", str(samples)]
    command += ["-j", str(cores), "--out", str(out)]
    record.commands.append(shlex.join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / f"{folder or record.name}.log").write_text(result.stdout + result.stderr)
    return Run(result.returncode, result.stdout, result.stderr)


def checked_summaries(record, run, benches, points):
    """The summaries of a run with figures; every other outcome goes into the record as a failure."""
    summaries = parse_summary(run.stdout, benches)
    for summary in summaries:
        if summary.failure is not None:
            record.fail(f"{summary.bench} {summary.where}: {summary.failure}")
        elif not all(math.isfinite(value) for value in summary.figures.values() if not isinstance(value, tuple)):
            record.fail(f"{summary.bench} {summary.where}: a figure is not finite")
    for bench in benches:
        count = sum(summary.bench == bench for summary in summaries)
        if count != points:
            record.fail(f"{bench}: signoff sim printed {count} of {points} runs")
    if SCHEMATIC_BLOCKS not in run.stdout:
        record.fail("signoff sim did not report thabu_bias, thabu_miller and thabu_switch as the only schematic blocks")
    record.unmet += unmet_rows(run.stdout)
    if run.returncode != 0 and not record.failures and not record.unmet:
        last = (run.stderr.strip().splitlines() or ["no message"])[-1]
        record.fail(f"signoff sim exited {run.returncode}: {last}")
    return [summary for summary in summaries if summary.failure is None]


def figure_table(summaries, figures):
    by_where = {}
    for summary in summaries:
        by_where.setdefault(summary.where, {}).update(summary.figures)
    rows = [[where] + [number(values[name]) if name in values else "failed" for name in figures]
            for where, values in by_where.items()]
    return table(["where"] + list(figures), rows)


def run_dir(record, bench, corner, folder=None):
    return WORK / (folder or record.name) / "spec" / bench / corner


# TRANSISTOR SWEEPS

def settle_loop_sweep(record, settings, cores):
    points = math.prod(len(setting.split("=", 1)[1].split(",")) for setting in settings)
    run = simulate(record, ("settle", "loop"), at=settings, cores=cores)
    summaries = checked_summaries(record, run, ("settle", "loop"), points)
    record.body = figure_table(summaries, SETTLE_FIGURES + LOOP_FIGURES) + [
        "",
        "Settling is to 1 mV of a 0.5 V step in fast mode. Loop figures are at 0.35 V out",
        "unless named 0v1 or 0v6 (0.1 or 0.6 V out).",
    ]


def vdd_temp(record, cores):
    settle_loop_sweep(record, ("vdd=1.62,1.8,1.98", "temp=-40,27,85"), cores)


def iref(record, cores):
    settle_loop_sweep(record, ("iref=0.7u,0.85u,1u,1.15u,1.3u",), cores)


def thd(record, cores):
    amplitudes = "0.05,0.1,0.15,0.2,0.25"
    run = simulate(record, ("thd",), at=(f"amplitude={amplitudes}",), cores=cores)
    summaries = checked_summaries(record, run, ("thd",), len(amplitudes.split(",")))
    record.body = figure_table(summaries, ("thd_dbc",)) + [
        "",
        "The amplitude is the peak of a 10 kHz sine around 0.35 V, fast mode, unity gain,",
        "with the harmonics up to the tenth.",
    ]


def offset(record, cores):
    run = simulate(record, ("offset",), samples=OFFSET_SAMPLES, cores=cores)
    checked_summaries(record, run, ("offset",), 1)
    samples = []
    for folder in sorted((WORK / record.name / "spec" / "offset").glob("*_sample_*"),
                         key=lambda path: int(path.name.rsplit("_", 1)[1])):
        try:
            seed = run_seed((folder / "run.sp").read_text())
            values = printed_values((folder / "run.log").read_text(), "vos_mv")
        except (OSError, SweepError) as exc:
            record.fail(f"{folder.name}: {exc}")
            continue
        if len(values) != 1:
            record.fail(f"{folder.name}: {len(values)} values of vos_mv in run.log")
            continue
        samples.append((seed, values[0]))
    if len(samples) != OFFSET_SAMPLES:
        record.fail(f"{len(samples)} of {OFFSET_SAMPLES} samples read")
    if len(samples) < 2:
        return

    values = [value for _, value in samples]
    sigma = statistics.stdev(values)
    with open(WORK / record.name / "spec" / "values.csv", newline="") as handle:
        judged = [float(row["value"]) for row in csv.DictReader(handle) if row["row"] == "offset_sigma"]
    if len(judged) != 1 or not math.isclose(judged[0], sigma, rel_tol=1e-6):
        record.fail(f"the sigma of the samples read, {sigma:.6g} mV, is not the offset_sigma of values.csv {judged}")

    csv_path = RECORDS / "offset_samples.csv"
    csv_path.write_text("seed,vos_mv\n" + "".join(f"{seed},{value:.6g}\n" for seed, value in samples))
    rows = [["transistors", len(values), number(statistics.mean(values)), number(sigma),
             number(min(values)), number(max(values))]]
    _, modelled = model_run(record, folder=f"{record.name}_model")
    for summary in modelled:
        rows.append(["model", "", number(summary.figures["offset_systematic_mv"]),
                     number(summary.figures["offset_sigma_mv"]), "", ""])
    record.body = table(["source", "samples", "mean_mv", "sigma_mv", "min_mv", "max_mv"], rows) + [
        "",
        "The model's sigma comes from the kit's mismatch coefficients, the devices' areas and",
        "their gm at tt, and its mean is the systematic offset of the follower with no mismatch.",
        f"The offset is vos_mv of the offset bench at tt, follower at 0.35 V, fast mode, with",
        f"mismatch drawn from seeds 1 to {OFFSET_SAMPLES}. Sigma is the sample standard deviation.",
        f"Every sample's value is in {csv_path}.",
    ]


def spectrum_run(record, bench, cores):
    run = simulate(record, (bench,), corners=",".join(SPECTRUM_CORNERS), cores=cores)
    summaries = checked_summaries(record, run, (bench,), len(SPECTRUM_CORNERS))
    spectra = {}
    for corner in SPECTRUM_CORNERS:
        path = run_dir(record, bench, corner) / f"{bench}.dat"
        try:
            _, spectra[corner] = read_table(path)
        except MeasureError as exc:
            record.fail(f"{bench} {corner}: {exc}")
    return summaries, spectra


def decimated(spectra, scale):
    """Rows of frequency and one column of each corner's spectrum at 1, 2 and 5 per decade."""
    frequency = next(iter(spectra.values()))[:, 0]
    for data in spectra.values():
        if data.shape[0] != frequency.size or not np.allclose(data[:, 0], frequency):
            raise SweepError("the corners' spectra have different frequencies")
    return [[frequency_label(frequency[index])] + [number(scale(data)[index]) for data in spectra.values()]
            for index in decade_points(frequency)]


def psrr(record, cores):
    summaries, spectra = spectrum_run(record, "psrr", cores)
    body = figure_table(summaries, ("at_10k_db", "at_1m_db"))
    if spectra:
        body += ["", "Rejection from VDD in dB, -20 log10 |v(out)| for 1 V on VDD:"]
        body += table(["f_hz"] + list(spectra),
                      decimated(spectra, lambda data: psrr_db(data[:, 1], data[:, 2])))
    body += ["", "Fast mode, follower at 0.35 V, 2 pF load, en and fast on VDD."]
    record.body = body


def integrated_uv(data, column):
    """RMS noise in uV over the whole sweep, trapezoids in log frequency."""
    frequency = data[:, 0]
    return 1e6 * math.sqrt(np.trapezoid(data[:, column] ** 2 * frequency, np.log(frequency)))


def noise(record, cores):
    summaries, spectra = spectrum_run(record, "noise", cores)
    body = figure_table(summaries, ("vn_100k_nv",))
    if spectra:
        body += ["", "Noise density in nV/rtHz, input-referred (in) and at out (out):"]
        input_rows = decimated(spectra, lambda data: 1e9 * data[:, 1])
        output_rows = decimated(spectra, lambda data: 1e9 * data[:, 2])
        header = ["f_hz"] + [f"{corner}_in" for corner in spectra] + [f"{corner}_out" for corner in spectra]
        body += table(header, [left + right[1:] for left, right in zip(input_rows, output_rows)])
        body += ["", "Output noise integrated over the sweep (100 Hz to 10 MHz), uV rms:"]
        body += table(list(spectra), [[number(integrated_uv(data, 2)) for data in spectra.values()]])
    body += ["", "Fast mode, follower at 0.35 V, 2 pF load, the 10 kohm source kept silent."]
    record.body = body


TRANSISTOR_SWEEPS = {
    "offset": offset,
    "vdd_temp": vdd_temp,
    "iref": iref,
    "thd": thd,
    "psrr": psrr,
    "noise": noise,
}

# MODEL SWEEPS
# The model's own bench at a corner leaves the corner's header and netlist in its run
# folder, and the model's functions are then called on them.

STEP_LEVELS = tuple(round(0.1 + 0.05 * k, 2) for k in range(11))


def model_run(record, corners="tt", cores=1, folder=None):
    """The model bench at the corners; {corner: run folder} of those that ran."""
    run = simulate(record, ("model",), corners=corners, cores=cores, folder=folder)
    checked = checked_summaries(record, run, ("model",), len(corners.split(",")))
    return {summary.where: run_dir(record, "model", summary.where, folder) for summary in checked}, checked


def spice_environment(record):
    """ngspice's start-up file of the run, which holds it to one thread."""
    os.environ["SPICE_USERINIT_DIR"] = str(WORK / record.name / "spice")


def model_steps(record, cores):
    folders, _ = model_run(record, cores=cores)
    if "tt" not in folders:
        record.fail("the model bench did not run at tt")
        return
    spice_environment(record)
    header, netlist = (folders["tt"] / "header.spice").resolve(), (folders["tt"] / "cells.spice").resolve()
    work = WORK / record.name / "levels"
    with ThreadPoolExecutor(max_workers=cores) as pool:
        modes = {mode: pool.submit(model.level_loops, work, STEP_LEVELS, mode, header, netlist) for mode in ("fast", "low")}
        ends = {mode: pool.submit(model.transistor_steps, work / f"steps_{mode}", header, netlist, mode)
                for mode in ("fast", "low")}
        loops = {mode: future.result() for mode, future in modes.items()}
        transistors = {mode: future.result() for mode, future in ends.items()}

    low, high = STEP_LEVELS[0], STEP_LEVELS[-1]
    steps = [(low, level) for level in STEP_LEVELS[1:]] + [(high, level) for level in reversed(STEP_LEVELS[:-1])]
    rows = []
    for start, final in steps:
        times = [model.step_settling(loops[mode], start, final, mode) * 1e9 for mode in ("fast", "low")]
        rows.append([f"{start:g}", f"{final:g}", f"{abs(final - start):.2f}", "rise" if final > start else "fall",
                     number(times[0]), number(times[1])])
    ends_rows = []
    for mode in ("fast", "low"):
        for edge, (start, final) in (("rise_ns", (low, high)), ("fall_ns", (high, low))):
            modelled = model.step_settling(loops[mode], start, final, mode) * 1e9
            measured = transistors[mode][edge]
            ends_rows.append([mode, edge[:4], number(modelled), number(measured),
                              number(100 * (modelled - measured) / measured)])
    record.commands.append("python3 -m thabu.sweeps model_steps, with thabu.model on that run's header and netlist")
    record.body = table(["from_v", "to_v", "step_v", "edge", "fast_ns", "low_ns"], rows) + [
        "",
        "Settling to 1 mV from the model at tt, the loop taken at each step's final level and",
        f"the driver's stage-dependent parts between the levels {STEP_LEVELS[0]:g} to {STEP_LEVELS[-1]:g} V.",
        "",
        "The 0.5 V steps against transistor runs of the same steps at tt:",
    ] + table(["mode", "edge", "model_ns", "transistors_ns", "error_pct"], ends_rows)


def model_spectra(record, cores):
    folders, _ = model_run(record, corners=",".join(SPECTRUM_CORNERS), cores=cores)
    psrr_columns, noise_columns, frequencies = {}, {}, None
    for corner in SPECTRUM_CORNERS:
        if corner not in folders:
            record.fail(f"the model bench did not run at {corner}")
            continue
        level = folders[corner] / f"level_{model.MID_LEVEL:g}"
        loop = model.read_parameters(level, model.MID_LEVEL, "fast")[0]
        frequencies, rejection = model.psrr_spectrum(loop, level)
        psrr_columns[corner] = rejection
        flicker = model.flicker_points(folders[corner] / "noise")
        noise_columns[corner] = np.array([1e9 * model.noise_density(loop, flicker, frequency)
                                          for frequency in frequencies])
    if frequencies is None:
        return
    points = [index for index in decade_points(frequencies) if 1e3 <= frequencies[index] <= 1e7]
    rows = [[frequency_label(frequencies[index])]
            + [number(psrr_columns[corner][index]) for corner in psrr_columns]
            + [number(noise_columns[corner][index]) for corner in noise_columns] for index in points]
    header = ["f_hz"] + [f"{corner}_psrr_db" for corner in psrr_columns] + [f"{corner}_noise_nv" for corner in noise_columns]
    record.commands.append("python3 -m thabu.sweeps model_spectra, with thabu.model on each corner's block simulations")
    record.body = table(header, rows) + [
        "",
        "The model's closed-loop rejection from VDD and its input-referred noise, fast mode at",
        "0.35 V, beside the transistor spectra of psrr.txt and noise.txt at the same frequencies.",
        "The noise is the pair's and mirror's shot noise plus a flicker part whose level and",
        "slope come from the input stage's own density at 100 Hz and 1 kHz, so it leaves out",
        "the second stage and Rz.",
    ]


MODEL_SWEEPS = {
    "model_steps": model_steps,
    "model_spectra": model_spectra,
}

SWEEPS = {**TRANSISTOR_SWEEPS, **MODEL_SWEEPS}


# COMMAND LINE

def run_sweep(name, cores):
    record = Record(name)
    try:
        SWEEPS[name](record, cores)
    except Exception as exc:  # noqa: BLE001
        record.fail(f"{type(exc).__name__}: {exc}")
    path = record.write()
    print(f"wrote {path}" + (f", {len(record.failures)} failed" if record.failures else ""))
    return record


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    unknown = [name for name in argv if name not in SWEEPS]
    if unknown:
        print(f"sweeps: unknown {' '.join(unknown)}; known {' '.join(SWEEPS)}", file=sys.stderr)
        return 2
    names = argv or list(SWEEPS)
    RECORDS.mkdir(parents=True, exist_ok=True)

    # Each sweep is one signoff sim at a time, and the cores are split among the sweeps
    # running together so that no more than PROCESSES simulations share the machine.
    workers = min(PROCESSES, len(names))
    cores = PROCESSES // workers
    with ThreadPoolExecutor(max_workers=workers) as pool:
        records = list(pool.map(lambda name: run_sweep(name, cores), names))
    return 0 if not any(record.failures for record in records) else 1


if __name__ == "__main__":
    sys.exit(main())
