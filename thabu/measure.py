import math
import sys
from collections import namedtuple

import numpy as np

BAND = 1e-3                 # settling band, V
FINE_BAND = 0.25e-3         # half an LSB of a 12-bit converter on 1.8 V
UNSETTLED_FRACTION = 0.9    # settling later than this fraction of the window fails
LEVEL_TOLERANCE = 0.01      # fraction of a signal's swing still counted as "at a level"
HELD_FRACTION = 0.1         # last part of a window over which the drive's level is taken
RANGE_TOLERANCE = 1e-6      # relative slack on the frequency range (printed digits)
PSRR_FREQUENCIES = (("at_10k_db", 1e4), ("at_1m_db", 1e6))

USAGE = "usage: python3 -m thabu.measure {settle|function|record|psrr} FILE [--prefix P] [--band-mv MV]"

FUNCTION_COLUMNS = ("time", "v(drive)", "v(out)", "v(fast)", "v(en)", "v(boost)", "v(iref)", "supply")
SPEEDS = (("", "fast"), ("low_", "low"), ("boost_", "boost"))
SPEED_CHANGES = (("low", "fast"), ("fast", "low"), ("fast", "boost"),
                 ("boost", "fast"), ("low", "boost"), ("boost", "low"))


class MeasureError(Exception):
    """A data file or waveform from which the figures cannot be measured."""


Edge = namedtuple("Edge", "time rising start")
Edge.__doc__ = """A threshold crossing: interpolated crossing time, direction, and the
time of the last sample before it at which the signal still sat at its old level."""

SpeedChange = namedtuple("SpeedChange", "edge before after")
SpeedChange.__doc__ = """A change of speed with en high: the Edge of the fast or boost pin that
makes it, and the speeds before and after ('low', 'fast' or 'boost')."""

Step = namedtuple("Step", "edge end settling track")
Step.__doc__ = """One measured edge: its Edge, window end (s), settling time (s) and
tracking error |out - drive| at the window end (V)."""


# READING

def _numbers(tokens):
    """The tokens as floats, or None if any of them is not a number."""
    try:
        return [float(token) for token in tokens]
    except ValueError:
        return None


def read_table(path):
    """Read an ngspice wrdata file: (vector names, rows x columns float array).

    The header line of names is optional (it is there with wr_vecnames); a line
    in which no token is a number is taken as the header, and only as the first
    line.  Blank lines are skipped.  Every row must have the same number of
    finite numbers, there must be at least two rows and the scale (first
    column) must never decrease.
    """
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            lines = handle.read().splitlines()
    except OSError as exc:
        raise MeasureError(f"cannot read {path}: {exc.strerror or exc}") from None
    names = None
    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = _numbers(tokens)
        if values is None:
            is_header = names is None and not rows and all(_numbers([t]) is None for t in tokens)
            if not is_header:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}")
            names = tokens
            continue
        if rows and len(values) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(values)} columns where earlier rows have {len(rows[0])}")
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: NaN or infinite value")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {'no' if not rows else 'only one'} data row")
    if names is not None and names[0] in names[1:]:
        raise MeasureError(f"{path}: scale {names[0]!r} repeated in the header; write with 'set wr_singlescale'")
    table = np.array(rows, dtype=float)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: the scale (first column) decreases; several runs in one file?")
    return names, table


def read_columns(path, count):
    """The first ``count`` columns of a wrdata file, each a 1-D float array."""
    _, table = read_table(path)
    if table.shape[1] < count:
        raise MeasureError(f"{path}: {table.shape[1]} columns, {count} needed")
    return [table[:, column].copy() for column in range(count)]


def read_named_columns(path, expected):
    """The columns of a wrdata file whose header must begin with the names ``expected``.

    The names are checked because a function.dat of an earlier layout has enough
    columns, with other signals in some of them.
    """
    names, table = read_table(path)
    if names is None:
        raise MeasureError(f"{path}: no header of vector names; write with 'set wr_vecnames'")
    if len(names) != table.shape[1]:
        raise MeasureError(f"{path}: {len(names)} names in the header for {table.shape[1]} columns")
    found = [name.lower() for name in names[:len(expected)]]
    if found != list(expected):
        raise MeasureError(f"{path}: columns {' '.join(names)}, where {' '.join(expected)} are needed")
    return [table[:, column].copy() for column in range(len(expected))]


# EDGES

def value_at(time, values, t):
    """values at instant t, linearly interpolated."""
    return float(np.interp(t, time, values))


def crossings(time, values, threshold):
    """Every crossing of ``values`` through ``threshold``, as Edges in time order.

    The crossing time is interpolated between the two samples that straddle the
    threshold.  The start of a rising (falling) crossing is the last sample
    before it at which the signal is within LEVEL_TOLERANCE of its swing of its
    minimum (maximum); if the signal never got there since the previous
    crossing, the start is the crossing itself.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    low, high = float(values.min()), float(values.max())
    tolerance = LEVEL_TOLERANCE * (high - low)
    above = values > threshold
    found = []
    previous = 0
    for i in np.flatnonzero(above[1:] != above[:-1]) + 1:
        t0, t1, v0, v1 = time[i - 1], time[i], values[i - 1], values[i]
        t_cross = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
        rising = bool(above[i])
        old_level = low if rising else high
        start = t_cross
        for j in range(i - 1, previous - 1, -1):
            if abs(values[j] - old_level) <= tolerance:
                start = float(time[j])
                break
        found.append(Edge(float(t_cross), rising, start))
        previous = i
    return found


def edges(time, drive):
    """The edges of drive: crossings of the midpoint of its minimum and maximum."""
    drive = np.asarray(drive, dtype=float)
    return crossings(time, drive, (float(drive.min()) + float(drive.max())) / 2)


def window_end(edge, changes, t_last):
    """Where an edge's window ends: the start of the first change after the edge,
    or the end of the data."""
    later = [change for change in changes if change.time > edge.time]
    if not later:
        return float(t_last)
    end = min(later, key=lambda change: change.time).start
    if end <= edge.time:
        raise MeasureError(f"another signal changes during the edge at {edge.time * 1e9:.3f} ns")
    return end


# SETTLING

def settling_time(time, out, t_edge, t_end, band=BAND):
    """Settling time (s) of out after t_edge, within the window [t_edge, t_end].

    final = out(t_end); the result is the last instant at which |out - final|
    exceeds ``band`` (interpolated between samples) minus t_edge, or 0 if out
    never leaves the band.  Raises MeasureError if that instant lies in the last
    10 % of the window.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if not t_end > t_edge:
        raise MeasureError(f"empty window after the edge at {t_edge * 1e9:.3f} ns")
    inside = (time > t_edge) & (time < t_end)
    t = np.concatenate(([t_edge], time[inside], [t_end]))
    v = np.concatenate(([value_at(time, out, t_edge)], out[inside], [value_at(time, out, t_end)]))
    final = v[-1]
    outside = np.flatnonzero(np.abs(v - final) > band)
    if outside.size == 0:
        return 0.0
    k = outside[-1]                                     # k + 1 is within the band
    level = final + math.copysign(band, v[k] - final)   # the band edge out leaves last
    t_last_out = t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])
    if t_last_out > t_edge + UNSETTLED_FRACTION * (t_end - t_edge):
        raise MeasureError(
            f"the edge at {t_edge * 1e9:.3f} ns does not settle to {band * 1e3:g} mV "
            f"before {t_end * 1e9:.3f} ns (last out of band at {t_last_out * 1e9:.3f} ns)")
    return float(t_last_out - t_edge)


def held_level(time, values, t_from, t_to):
    """The level that values hold over [t_from, t_to], the median of the samples there.

    A window ends where the next change starts, at its last sample still within
    LEVEL_TOLERANCE of the level, so the drive may already have moved by a few
    millivolts there. One or two such samples do not move the median.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= t_from) & (time <= t_to)
    if not np.any(inside):
        return value_at(time, values, t_to)
    return float(np.median(np.asarray(values, dtype=float)[inside]))


def measure_step(time, drive, out, edge, end, band=BAND):
    """Settling time and tracking error of one edge whose window ends at ``end``."""
    settling = settling_time(time, out, edge.time, end, band)
    level = held_level(time, drive, end - HELD_FRACTION * (end - edge.time), end)
    track = abs(value_at(time, out, end) - level)
    return Step(edge, end, settling, track)


def worst(steps, rising, what, label):
    """The largest ``what`` ('settling' or 'track') over the rising or falling steps."""
    chosen = [getattr(step, what) for step in steps if step.edge.rising == rising]
    if not chosen:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge {label}")
    return max(chosen)


def worst_settling(time, drive, out, windows, band, suffix=""):
    """{'rise' + suffix + '_ns', 'fall' + suffix + '_ns'} over (edge, window end) pairs."""
    steps = [measure_step(time, drive, out, edge, end, band) for edge, end in windows]
    return {
        f"rise{suffix}_ns": worst(steps, True, "settling", "in drive") * 1e9,
        f"fall{suffix}_ns": worst(steps, False, "settling", "in drive") * 1e9,
    }


def drive_windows(time, drive):
    """Every edge of drive with the end of its window, which is the next edge."""
    drive_edges = edges(time, drive)
    if not drive_edges:
        raise MeasureError("drive has no edge")
    return [(edge, window_end(edge, drive_edges, time[-1])) for edge in drive_edges]


def settle_figures(time, drive, out, band=BAND):
    """{'rise_ns', 'fall_ns'}: worst settling time over rising and falling edges of drive."""
    return worst_settling(time, drive, out, drive_windows(time, drive), band)


def largest_excursion(time, signal, t_from, t_to, reference):
    """The largest |signal - reference| over [t_from, t_to]."""
    time = np.asarray(time, dtype=float)
    inside = (time >= t_from) & (time <= t_to)
    values = np.concatenate((np.asarray(signal, dtype=float)[inside],
                             [value_at(time, signal, t_from), value_at(time, signal, t_to)]))
    return float(np.max(np.abs(values - reference)))


def bias_kick(time, bias, windows):
    """The largest move of the bias line over each window from its value just before
    the edge, worst over the windows (V)."""
    return max(largest_excursion(time, bias, edge.start, end, value_at(time, bias, edge.start))
               for edge, end in windows)


def settle_bench_figures(time, drive, out, bias=None, band=BAND, fine_band=FINE_BAND):
    """The settle bench: worst rise and fall to ``band`` and to ``fine_band`` (ns),
    and kick_mv when the bias line is given."""
    windows = drive_windows(time, drive)
    figures = worst_settling(time, drive, out, windows, band)
    figures.update(worst_settling(time, drive, out, windows, fine_band, "_fine"))
    if bias is not None:
        figures["kick_mv"] = bias_kick(time, bias, windows) * 1e3
    return figures


# SPEEDS

def logic_level(en):
    """Half of en's highest value, the threshold of every pin."""
    level = float(np.max(en)) / 2
    if not level > 0:
        raise MeasureError("en is never high")
    return level


def speed_at(time, fast, en, boost, level, t):
    """The speed the pins select at instant t: 'off', 'low', 'fast' or 'boost'."""
    if value_at(time, en, t) <= level:
        return "off"
    if value_at(time, fast, t) <= level:
        return "low"
    return "boost" if value_at(time, boost, t) > level else "fast"


def pin_changes(time, drive, fast, en, boost, level):
    """Every edge of drive and every crossing of fast, en and boost, the ends of the windows."""
    return (edges(time, drive) + crossings(time, fast, level) + crossings(time, en, level)
            + crossings(time, boost, level))


def speed_edges(time, drive, fast, en, boost):
    """(edge, window end, speed) for every edge of drive with en high."""
    level = logic_level(en)
    changes = pin_changes(time, drive, fast, en, boost, level)
    found = []
    for edge in edges(time, drive):
        speed = speed_at(time, fast, en, boost, level, edge.time)
        if speed != "off":
            found.append((edge, window_end(edge, changes, time[-1]), speed))
    return found


def speed_changes(time, fast, en, boost, level):
    """Every SpeedChange, in time order. A change of boost in low mode is none."""
    found = []
    for edge in crossings(time, fast, level):
        if value_at(time, en, edge.time) <= level:
            continue
        upper = "boost" if value_at(time, boost, edge.time) > level else "fast"
        found.append(SpeedChange(edge, "low", upper) if edge.rising else SpeedChange(edge, upper, "low"))
    for edge in crossings(time, boost, level):
        if value_at(time, en, edge.time) <= level or value_at(time, fast, edge.time) <= level:
            continue
        found.append(SpeedChange(edge, "fast", "boost") if edge.rising else SpeedChange(edge, "boost", "fast"))
    return sorted(found, key=lambda change: change.edge.time)


# FUNCTION BENCH

def function_figures(time, drive, out, fast, en, boost, band=BAND):
    """Worst settling (ns) and tracking (mV) in fast, low and boost mode.

    Only edges of drive with en high count, each in the speed the pins select at
    the edge. Windows end at the next change of drive, fast, boost or en.
    """
    grouped = {speed: [] for _, speed in SPEEDS}
    for edge, end, speed in speed_edges(time, drive, fast, en, boost):
        grouped[speed].append(measure_step(time, drive, out, edge, end, band))
    figures = {}
    for prefix, speed in SPEEDS:
        steps, label = grouped[speed], f"in {speed} mode"
        rise = worst(steps, True, "settling", label) * 1e9
        fall = worst(steps, False, "settling", label) * 1e9
        track_high = worst(steps, True, "track", label) * 1e3
        track_low = worst(steps, False, "track", label) * 1e3
        figures[prefix + "settle_ns"] = max(rise, fall)
        figures[prefix + "track_mv"] = max(track_high, track_low)
        figures[prefix + "rise_ns"] = rise
        figures[prefix + "fall_ns"] = fall
        figures[prefix + "track_high_mv"] = track_high  # settled at the upper level (0.6 V)
        figures[prefix + "track_low_mv"] = track_low  # settled at the lower level (0.1 V)
    return figures


def record_figures(time, drive, out, fast, en, boost, bias, supply, band=BAND):
    """Wake-up, speed-change and power-down figures of the function bench.

    wake_ns: out settles after en rises. wake_peak_v: highest out while it does.
    recovery_ns: the bias line settles after a speed change, the longest over
    every change, and recovery_BEFORE_AFTER_ns the longest of each kind, all six
    of which the run must hold. glitch_mv: largest move of out after any speed
    change. ignored_mv: largest move of out after a change of boost in low mode,
    which the speed ignores. pd_jump_mv: largest move of out once en starts to fall, over every
    power-down. idd_off_ua: mean supply current over the second half of the
    power-down window that follows the last fall of en.
    """
    time = np.asarray(time, dtype=float)
    level = logic_level(en)
    en_edges = crossings(time, en, level)
    changes = pin_changes(time, drive, fast, en, boost, level)
    wakes = [edge for edge in en_edges if edge.rising]
    downs = [edge for edge in en_edges if not edge.rising]
    for found, label in ((wakes, "rising edge of en"), (downs, "falling edge of en")):
        if not found:
            raise MeasureError(f"no {label}")
    speed_moves = speed_changes(time, fast, en, boost, level)

    def end(edge):
        return window_end(edge, changes, time[-1])

    def jump(edge):
        return largest_excursion(time, out, edge.start, end(edge), value_at(time, out, edge.start))

    def peak(edge):
        inside = (time >= edge.time) & (time <= end(edge))
        return float(np.max(np.asarray(out, dtype=float)[inside], initial=value_at(time, out, edge.time)))

    def recovery(edge):
        return settling_time(time, bias, edge.time, end(edge), band) * 1e9

    def idle_current(edge):
        t_end = end(edge)
        t_from = (edge.time + t_end) / 2
        inside = (time >= t_from) & (time <= t_end)
        if np.count_nonzero(inside) < 2:
            raise MeasureError(f"too few samples after en falls at {edge.time * 1e9:.3f} ns")
        span = time[inside]
        return float(np.trapezoid(np.asarray(supply)[inside], span) / (span[-1] - span[0]))

    recoveries = {}
    for before, after in SPEED_CHANGES:
        times = [recovery(move.edge) for move in speed_moves if (move.before, move.after) == (before, after)]
        if not times:
            raise MeasureError(f"no change from {before} to {after} mode with en high")
        recoveries[f"recovery_{before}_{after}_ns"] = max(times)
    ignored = [edge for edge in crossings(time, boost, level)
               if speed_at(time, fast, en, boost, level, edge.time) == "low"]
    if not ignored:
        raise MeasureError("no change of boost in low mode with en high")

    return {
        "wake_ns": max(settling_time(time, out, edge.time, end(edge), band) for edge in wakes) * 1e9,
        "wake_peak_v": max(peak(edge) for edge in wakes),
        "recovery_ns": max(recoveries.values()),
        "glitch_mv": max(jump(move.edge) for move in speed_moves) * 1e3,
        "ignored_mv": max(jump(edge) for edge in ignored) * 1e3,
        "pd_jump_mv": max(jump(edge) for edge in downs) * 1e3,
        "idd_off_ua": idle_current(downs[-1]) * 1e6,
        **recoveries,
    }


# SUPPLY REJECTION

def psrr_db(re, im):
    """Rejection in dB of a response to a 1 V supply source: -20 log10 |out|."""
    magnitude = np.hypot(np.asarray(re, dtype=float), np.asarray(im, dtype=float))
    if np.any(magnitude <= 0):
        raise MeasureError("out is exactly zero at some frequency")
    return -20 * np.log10(magnitude)


def psrr_at(freq, re, im, f):
    """Rejection (dB) at frequency f, linear in dB against log10 frequency."""
    freq = np.asarray(freq, dtype=float)
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if not freq[0] * (1 - RANGE_TOLERANCE) <= f <= freq[-1] * (1 + RANGE_TOLERANCE):
        raise MeasureError(f"{f:g} Hz is outside the data ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(np.interp(math.log10(f), np.log10(freq), psrr_db(re, im)))


def psrr_figures(freq, re, im):
    """{'at_10k_db', 'at_1m_db'}: rejection at 10 kHz and 1 MHz."""
    return {name: psrr_at(freq, re, im, f) for name, f in PSRR_FREQUENCIES}


# COMMAND LINE

def settle_file(path, band):
    _, table = read_table(path)
    if table.shape[1] not in (3, 4):
        raise MeasureError(f"{path}: {table.shape[1]} columns, where settle reads time, drive, out "
                           "and the bias line if it is there")
    time, drive, out, *bias = (table[:, column].copy() for column in range(table.shape[1]))
    return settle_bench_figures(time, drive, out, bias[0] if bias else None, band=band)


def function_file(path, band):
    return function_figures(*read_named_columns(path, FUNCTION_COLUMNS[:6]), band=band)


def record_file(path, band):
    return record_figures(*read_named_columns(path, FUNCTION_COLUMNS), band=band)


def psrr_file(path, band):
    return psrr_figures(*read_columns(path, 3))


KINDS = {
    "settle": settle_file,
    "function": function_file,
    "psrr": psrr_file,
    "record": record_file,
}


def figures_from_file(kind, path, band=BAND):
    """The figures of KIND measured from a wrdata file, as an ordered dict."""
    if kind not in KINDS:
        raise MeasureError(f"unknown kind {kind!r}; {USAGE}")
    return KINDS[kind](path, band)


def format_number(value):
    """A figure in plain positional notation, six significant digits."""
    return np.format_float_positional(value, precision=6, unique=False, fractional=False, trim="0")


def _option(words, option):
    """The word after ``option``, removed from words with it, or None if it is not there."""
    if option not in words:
        return None
    at = words.index(option)
    if at + 1 >= len(words):
        raise MeasureError(f"{option} needs a value; {USAGE}")
    value = words[at + 1]
    del words[at:at + 2]
    return value


def _parse_arguments(argv):
    """(kind, path, band, prefix) from the command-line words."""
    words = list(argv)
    band = BAND
    text = _option(words, "--band-mv")
    if text is not None:
        try:
            band = float(text) * 1e-3
        except ValueError:
            raise MeasureError(f"--band-mv needs a number; {USAGE}") from None
        if not (math.isfinite(band) and band > 0):
            raise MeasureError("--band-mv must be positive")
    prefix = _option(words, "--prefix")
    if prefix is None:
        prefix = ""
    elif not (prefix.isascii() and prefix.isidentifier()):
        raise MeasureError(f"--prefix {prefix!r} is not the start of a figure name")
    if len(words) != 2:
        raise MeasureError(USAGE)
    return words[0], words[1], band, prefix


def main(argv=None):
    """Print the figures of KIND FILE on stdout; return the exit status."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        kind, path, band, prefix = _parse_arguments(argv)
        figures = figures_from_file(kind, path, band)
        lines = [f"{prefix}{name} = {format_number(value)}" for name, value in figures.items()]
    except MeasureError as exc:
        print(f"measure: {exc}", file=sys.stderr)
        return 1
    except Exception as exc:  # noqa: BLE001
        print(f"measure: internal error: {type(exc).__name__}: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
