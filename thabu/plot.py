import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import FuncFormatter
import numpy as np

from thabu.measure import (BAND, FUNCTION_COLUMNS, MeasureError, edges, psrr_at, psrr_db, read_columns,
                           read_named_columns, settling_time, speed_edges, value_at, window_end)

DATA = Path("build/plots")
DOC = Path("doc")
CORNER = "tt"
CONDITION = "tt, 1.8 V, 27 C, thabu_input and thabu_output extracted from layout"
SIZE = (6, 3.5)
DPI = 85
PSRR_LIMITS = ((1e4, 55), (1e6, 15))
NOISE_AT = 1e5
NOISE_LIMIT = 40

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7})


def bench_file(data, bench, name, corner=CORNER):
    return Path(data) / bench / "spec" / bench / corner / name


def titled(figure, what):
    figure.suptitle(f"{what}\n{CONDITION}", fontsize=8)


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# FUNCTION BENCH

def function_plot(data, target):
    time, drive, out, fast, en, boost, bias, supply = read_named_columns(
        bench_file(data, "function", "function.dat"), FUNCTION_COLUMNS)
    microseconds = time * 1e6

    figure, (top, pins, line, bottom) = plt.subplots(4, 1, sharex=True, figsize=(7, 6.5),
                                                     gridspec_kw={"height_ratios": [3, 1.2, 1.2, 1.2]})
    top.plot(microseconds, drive, color="0.6", linewidth=0.8, label="source")
    top.plot(microseconds, out, color="C0", linewidth=1.0, label="out")
    top.set_ylabel("V")
    top.legend(loc="upper right")

    pins.plot(microseconds, en, color="C2", linewidth=0.8, label="en")
    pins.plot(microseconds, fast, color="C3", linewidth=0.8, linestyle="--", label="fast")
    pins.plot(microseconds, boost, color="C4", linewidth=0.8, linestyle=":", label="boost")
    pins.set_ylabel("V")
    pins.legend(loc="upper right")

    line.plot(microseconds, bias, color="C5", linewidth=0.8)
    line.set_ylabel("vbp, V")

    bottom.plot(microseconds, supply * 1e6, color="C1", linewidth=0.8)
    bottom.set_ylabel("IDD, uA")
    bottom.set_xlabel("time, us")

    titled(figure, "Function bench: every change of speed, power-down from boost twice, wake into low mode")
    save(figure, target)


# STEP RESPONSES

def step_plot(time, drive, out, steps, what, target, scale, unit):
    """Rising and falling steps overlaid from their edges, and out less its final value near the band.

    steps holds (edge, window end) pairs, one rising and one falling.
    """
    figure, (whole, zoom) = plt.subplots(1, 2, figsize=SIZE)
    times = [settling_time(time, out, edge.time, end) for edge, end in steps]
    span = min(min(end - edge.time for edge, end in steps), 3 * max(times))

    for (edge, end), settled, color in zip(steps, times, ("C0", "C3")):
        inside = (time >= edge.time - 0.1 * span) & (time <= edge.time + span)
        since = (time[inside] - edge.time) * scale
        final = value_at(time, out, end)
        label = f"{'rise' if edge.rising else 'fall'}, {settled * scale:.3g} {unit}"
        whole.plot(since, drive[inside], color="0.6", linewidth=0.8)
        whole.plot(since, out[inside], color=color, linewidth=1.0, label=label)
        zoom.plot(since, (out[inside] - final) * 1e3, color=color, linewidth=1.0)
        zoom.axvline(settled * scale, color=color, linewidth=0.8, linestyle=":")

    whole.set_xlabel(f"time from edge, {unit}")
    whole.set_ylabel("V")
    whole.legend(loc="center right", title="settling to 1 mV")
    zoom.axhspan(-BAND * 1e3, BAND * 1e3, color="0.9")
    zoom.set_ylim(-3 * BAND * 1e3, 3 * BAND * 1e3)
    zoom.set_xlabel(f"time from edge, {unit}")
    zoom.set_ylabel("out less final, mV")
    titled(figure, what)
    save(figure, target)


def step_fast_plot(data, target):
    time, drive, out = read_columns(bench_file(data, "settle", "settle.dat"), 3)
    drive_edges = edges(time, drive)
    steps = [(edge, window_end(edge, drive_edges, time[-1])) for edge in drive_edges]
    chosen = [next(step for step in steps if step[0].rising == rising) for rising in (True, False)]
    step_plot(time, drive, out, chosen, "Fast-mode steps, 0.1 V to 0.6 V and back into 2 pF (settle bench)",
              target, 1e9, "ns")


def step_low_plot(data, target):
    time, drive, out, fast, en, boost = read_named_columns(bench_file(data, "function", "function.dat"),
                                                           FUNCTION_COLUMNS[:6])
    low = [(edge, end) for edge, end, speed in speed_edges(time, drive, fast, en, boost) if speed == "low"]
    chosen = []
    for rising in (True, False):
        step = next((step for step in low if step[0].rising == rising), None)
        if step is None:
            raise MeasureError(f"no {'rising' if rising else 'falling'} low-mode step in the function bench")
        chosen.append(step)
    step_plot(time, drive, out, chosen, "Low-mode steps, 0.1 V to 0.6 V and back into 2 pF (function bench)",
              target, 1e6, "us")


# LOOP GAIN

def unity_crossing(frequency, magnitude, phase):
    """(frequency, phase) where the loop gain first falls through 1, interpolated on log axes."""
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0 or below[0] == 0:
        raise MeasureError("the loop gain does not cross unity inside the data")
    k = below[0]
    x = np.log10(frequency[k - 1:k + 1])
    y = np.log10(magnitude[k - 1:k + 1])
    at = x[0] + (0 - y[0]) * (x[1] - x[0]) / (y[1] - y[0])
    return 10 ** at, float(np.interp(at, x, phase[k - 1:k + 1]))


def loop_gain_plot(data, target):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for mode, color in (("fast", "C0"), ("low", "C3")):
        frequency, magnitude, degrees = read_columns(bench_file(data, "loop", f"loop_{mode}.dat"), 3)
        crossing, at = unity_crossing(frequency, magnitude, degrees)
        label = f"{mode}, {crossing / 1e6:.3g} MHz, margin {180 + at:.3g} deg"
        gain.semilogx(frequency, 20 * np.log10(magnitude), color=color, linewidth=1.0, label=label)
        phase.semilogx(frequency, degrees, color=color, linewidth=1.0)
        phase.plot([crossing], [at], marker="o", markersize=3, color=color)

    gain.axhline(0, color="0.5", linewidth=0.6)
    gain.set_ylabel("loop gain, dB")
    gain.legend(loc="lower left")
    phase.axhline(-180, color="0.5", linewidth=0.6)
    phase.set_ylabel("phase, deg")
    phase.set_xlabel("frequency, Hz")
    titled(figure, "Loop gain of the follower at 0.35 V out, 2 pF load")
    save(figure, target)


# SUPPLY REJECTION AND NOISE

def psrr_plot(data, target):
    frequency, re_part, im_part = read_columns(bench_file(data, "psrr", "psrr.dat"), 3)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, psrr_db(re_part, im_part), color="C0", linewidth=1.0)
    for f, limit in PSRR_LIMITS:
        value = psrr_at(frequency, re_part, im_part, f)
        axes.plot([f], [value], marker="o", markersize=3, color="C0")
        axes.annotate(f"{value:.3g} dB", (f, value), textcoords="offset points", xytext=(4, 4))
        axes.plot([f], [limit], marker="_", markersize=10, color="C3")
    axes.plot([], [], marker="_", linestyle="none", color="C3", label="limit")
    axes.legend(loc="lower left")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("PSRR, dB")
    titled(figure, "Rejection from VDD, fast mode, 0.35 V in, 2 pF load")
    save(figure, target)


def noise_plot(data, target):
    frequency, density, _ = read_columns(bench_file(data, "noise", "noise.dat"), 3)
    nanovolts = density * 1e9
    at = float(np.exp(np.interp(np.log(NOISE_AT), np.log(frequency), np.log(nanovolts))))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, nanovolts, color="C0", linewidth=1.0)
    axes.plot([NOISE_AT], [at], marker="o", markersize=3, color="C0")
    axes.annotate(f"{at:.3g} nV/rtHz at 100 kHz", (NOISE_AT, at), textcoords="offset points", xytext=(4, 6))
    axes.axhline(NOISE_LIMIT, color="C3", linewidth=0.8, linestyle="--", label="stretch limit at 100 kHz")
    axes.legend(loc="upper right")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("input noise, nV/rtHz")
    plain = FuncFormatter(lambda value, _: f"{value:g}")
    axes.yaxis.set_major_formatter(plain)
    axes.yaxis.set_minor_formatter(plain)
    titled(figure, "Input-referred noise, fast mode, 0.35 V in")
    save(figure, target)


# OFFSET

def offsets(folder):
    """vos_mv of every sample run under folder, read from the runs' logs.

    values.csv holds only the sigma of the offset row, so the samples come from run.log.
    """
    found = []
    for log in sorted(Path(folder).glob("*_sample_*/run.log")):
        matches = re.findall(r"^vos_mv = (\S+)", log.read_text(errors="replace"), re.M)
        if len(matches) != 1:
            raise MeasureError(f"{log}: {len(matches)} lines of vos_mv where one is needed")
        found.append(float(matches[0]))
    if len(found) < 2:
        raise MeasureError(f"{folder}: fewer than two offset samples")
    return np.array(found)


def offset_histogram_plot(data, target):
    values = offsets(Path(data) / "offset" / "spec" / "offset")
    mean, sigma = values.mean(), values.std(ddof=1)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.hist(values, bins=12, color="C0", edgecolor="white")
    axes.axvline(mean, color="0.3", linewidth=0.8)
    for side in (-1, 1):
        axes.axvline(mean + side * sigma, color="0.3", linewidth=0.8, linestyle=":")
    axes.set_xlabel("input offset, mV")
    axes.set_ylabel("samples")
    titled(figure, f"Input offset, {values.size} mismatch samples, mean {mean:.3g} mV, sigma {sigma:.3g} mV (limit 3 mV)")
    save(figure, target)


# COMMAND LINE

PLOTS = {
    "function_tt": function_plot,
    "step_fast": step_fast_plot,
    "step_low": step_low_plot,
    "loop_gain": loop_gain_plot,
    "psrr": psrr_plot,
    "noise": noise_plot,
    "offset_histogram": offset_histogram_plot,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m thabu.plot", description="Draw the plots of doc/ from signoff sim runs.")
    parser.add_argument("names", nargs="*", metavar="NAME", help=f"plots to draw, of {', '.join(PLOTS)} (default all)")
    parser.add_argument("--data", default=str(DATA), help="folder that holds the runs as BENCH/spec/...")
    parser.add_argument("--doc", default=str(DOC))
    arguments = parser.parse_args(argv)
    unknown = [name for name in arguments.names if name not in PLOTS]
    if unknown:
        parser.error(f"no plot named {', '.join(unknown)}")

    status = 0
    for name in arguments.names or list(PLOTS):
        target = Path(arguments.doc) / f"{name}.png"
        try:
            PLOTS[name](arguments.data, target)
        except MeasureError as error:
            print(f"plot: {name}: {error} (run make plots)", file=sys.stderr)
            status = 1
            continue
        print(f"wrote {target}")
    return status


if __name__ == "__main__":
    sys.exit(main())
