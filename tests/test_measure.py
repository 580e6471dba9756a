import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from thabu import measure
from thabu.measure import FUNCTION_COLUMNS, MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
DT = 0.1 * NS
RAMP = 1 * NS
LOW, HIGH, EN_HIGH = 0.1, 0.6, 1.8


# WAVEFORM BUILDERS

def timeline(t_stop):
    return np.arange(0, round(t_stop / DT) + 1) * DT


def ramps(t, initial, changes):
    """A signal that moves to each (t_start, level) along a 1 ns ramp."""
    signal = np.full_like(t, initial)
    for t_start, level in changes:
        begin = signal[np.searchsorted(t, t_start)]
        fraction = np.clip((t - t_start) / RAMP, 0, 1)
        after = t >= t_start
        signal[after] = begin + (level - begin) * fraction[after]
    return signal


def single_pole(t, initial, steps):
    """out heading for each target from t_mid with time constant tau, after an optional jump."""
    out = np.full_like(t, initial)
    for t_mid, target, tau, *kick in steps:
        after = t >= t_mid
        start = np.interp(t_mid, t, out) + (kick[0] if kick else 0.0)
        out[after] = target + (start - target) * np.exp(-(t[after] - t_mid) / tau)
    return out


def step_pair(t_stop, initial, events):
    """(time, drive, out) for drive steps (t_start, level, tau) answered by a single pole."""
    t = timeline(t_stop)
    drive = ramps(t, initial, [(t0, level) for t0, level, _ in events])
    out = single_pole(t, initial, [(t0 + RAMP / 2, level, tau) for t0, level, tau in events])
    return t, drive, out


def settle_ns(tau_ns, amplitude=HIGH - LOW, band=1e-3):
    return tau_ns * math.log(amplitude / band)


def write_wrdata(path, names, columns):
    """A file laid out as ngspice wrdata writes it (header of names, %.8e columns)."""
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f" {value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def run_main(capsys, *argv):
    status = measure.main([str(word) for word in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures_from(stdout):
    """The name = number lines of stdout, checking that nothing else is there."""
    figures = {}
    for line in stdout.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals and name.isidentifier(), line
        figures[name] = float(number)
    return figures


# SETTLE

def test_single_pole_step_settles_in_tau_ln_500():
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    figures = measure.settle_figures(t, drive, out)
    assert list(figures) == ["rise_ns", "fall_ns"]
    assert figures["rise_ns"] == pytest.approx(124.29, rel=0.01)
    assert figures["fall_ns"] == pytest.approx(124.29, rel=0.01)


def test_edges_are_interpolated_midpoint_crossings():
    t, drive, _ = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    rise, fall = measure.edges(t, drive)
    assert (rise.rising, fall.rising) == (True, False)
    assert rise.time == pytest.approx(100.5 * NS, abs=1e-3 * NS)
    assert fall.time == pytest.approx(700.5 * NS, abs=1e-3 * NS)
    assert fall.start == pytest.approx(700 * NS, abs=1e-3 * NS)    # where the window before it ends


def test_settle_through_a_written_file(tmp_path, capsys):
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    path = write_wrdata(tmp_path / "settle.dat", ["time", "v(drive)", "v(out)"], [t, drive, out])
    status, stdout, stderr = run_main(capsys, "settle", path)
    assert status == 0, stderr
    figures = figures_from(stdout)
    assert list(figures) == ["rise_ns", "fall_ns", "rise_fine_ns", "fall_fine_ns"]
    assert figures["rise_ns"] == pytest.approx(124.29, rel=0.01)
    assert figures["fall_ns"] == pytest.approx(124.29, rel=0.01)


def test_band_option_changes_the_answer(tmp_path, capsys):
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    path = write_wrdata(tmp_path / "settle.dat", ["time", "v(drive)", "v(out)"], [t, drive, out])
    status, stdout, _ = run_main(capsys, "settle", path, "--band-mv", "0.5")
    assert status == 0
    assert figures_from(stdout)["rise_ns"] == pytest.approx(20 * math.log(1000), rel=0.01)


RISE_FIRST = (LOW, [(100, HIGH, 10), (700, LOW, 30), (1300, HIGH, 14), (1900, LOW, 22)])
FALL_FIRST = (HIGH, [(100, LOW, 22), (700, HIGH, 14), (1300, LOW, 30), (1900, HIGH, 10)])


@pytest.mark.parametrize("initial, events", [RISE_FIRST, FALL_FIRST], ids=["rise_first", "fall_first"])
def test_unequal_rise_and_fall_pick_the_worst_of_each(initial, events):
    t, drive, out = step_pair(2500 * NS, initial, [(t0 * NS, level, tau * NS) for t0, level, tau in events])
    figures = measure.settle_figures(t, drive, out)
    assert figures["rise_ns"] == pytest.approx(settle_ns(14), rel=0.01)    # 36.9 ns, not 23.0
    assert figures["fall_ns"] == pytest.approx(settle_ns(30), rel=0.01)    # 186.4 ns, not 68.0


def test_slow_ramp_never_settles():
    t = timeline(1200 * NS)
    drive = ramps(t, LOW, [(100 * NS, HIGH), (700 * NS, LOW)])
    out = np.interp(t, [0, 100 * NS, 1200 * NS], [LOW, LOW, HIGH])     # still moving at the end
    with pytest.raises(MeasureError, match="does not settle"):
        measure.settle_figures(t, drive, out)


def test_ringing_to_the_end_never_settles():
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    out = out + 3e-3 * np.sin(2 * np.pi * t / (50 * NS)) * (t > 700 * NS)
    with pytest.raises(MeasureError, match="does not settle"):
        measure.settle_figures(t, drive, out)


def test_settling_time_alone():
    t = timeline(600 * NS)
    out = single_pole(t, LOW, [(50 * NS, HIGH, 20 * NS)])
    assert measure.settling_time(t, out, 50 * NS, 600 * NS) == pytest.approx(124.29 * NS, rel=0.01)
    with pytest.raises(MeasureError):
        measure.settling_time(t, out, 50 * NS, 160 * NS)     # 124 ns lies in the last 10 % of 110 ns


def test_settle_needs_both_directions():
    t, drive, out = step_pair(600 * NS, LOW, [(100 * NS, HIGH, 20 * NS)])
    with pytest.raises(MeasureError, match="no falling edge"):
        measure.settle_figures(t, drive, out)
    with pytest.raises(MeasureError, match="no edge"):
        measure.settle_figures(t, np.full_like(t, LOW), out)


# FINE SETTLING AND THE BIAS LINE

def test_fine_band_is_a_quarter_millivolt():
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    figures = measure.settle_bench_figures(t, drive, out)
    assert list(figures) == ["rise_ns", "fall_ns", "rise_fine_ns", "fall_fine_ns"]
    assert figures["rise_ns"] == pytest.approx(20 * math.log(500), rel=1e-3)          # 124.3 ns
    assert figures["rise_fine_ns"] == pytest.approx(20 * math.log(2000), rel=1e-3)    # 152.0 ns
    assert figures["fall_fine_ns"] == pytest.approx(20 * math.log(2000), rel=1e-3)


@pytest.mark.parametrize("initial, events", [RISE_FIRST, FALL_FIRST], ids=["rise_first", "fall_first"])
def test_fine_settling_picks_the_worst_of_each(initial, events):
    t, drive, out = step_pair(2500 * NS, initial, [(t0 * NS, level, tau * NS) for t0, level, tau in events])
    figures = measure.settle_bench_figures(t, drive, out)
    assert figures["rise_fine_ns"] == pytest.approx(settle_ns(14, band=0.25e-3), rel=1e-3)   # 106.4 ns
    assert figures["fall_fine_ns"] == pytest.approx(settle_ns(30, band=0.25e-3), rel=1e-3)   # 228.0 ns


def test_a_tail_inside_1_mv_fails_the_fine_band():
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    out = out + 0.5e-3 * np.sin(2 * np.pi * t / (50 * NS)) * (t > 700 * NS)
    assert measure.settle_figures(t, drive, out)["fall_ns"] < 200
    with pytest.raises(MeasureError, match="does not settle to 0.25 mV"):
        measure.settle_bench_figures(t, drive, out)


def kicked_bias(t, kicks, tau=60 * NS, base=0.75):
    """The bias line at base, kicked by each (t_edge, size) and recovering with tau."""
    bias = np.full_like(t, base)
    for t_edge, size in kicks:
        after = t >= t_edge
        bias[after] += size * np.exp(-(t[after] - t_edge) / tau)
    return bias


@pytest.mark.parametrize("rise_kick, fall_kick", [(-2e-3, 3e-3), (3e-3, -2e-3), (-3e-3, 2e-3)])
def test_kick_is_the_largest_move_of_the_bias_line(rise_kick, fall_kick):
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    bias = kicked_bias(t, [(100.5 * NS, rise_kick), (700.5 * NS, fall_kick)])
    figures = measure.settle_bench_figures(t, drive, out, bias)
    assert list(figures)[-1] == "kick_mv"
    assert figures["kick_mv"] == pytest.approx(3.0, abs=1e-3)


def test_kick_is_taken_from_the_level_before_each_edge():
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    # the rise dips 1 mV and ends 1.5 mV higher; the fall kicks 1.2 mV up from there
    bias = kicked_bias(t, [(100.5 * NS, -2.5e-3), (700.5 * NS, 1.2e-3)]) + 1.5e-3 * (t >= 100.5 * NS)
    figures = measure.settle_bench_figures(t, drive, out, bias)
    assert figures["kick_mv"] == pytest.approx(1.5, abs=1e-3)    # 2.5 from the final level, 2.7 from the first


def test_settle_with_the_bias_line_and_a_prefix(tmp_path, capsys):
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 10 * NS), (700 * NS, LOW, 12 * NS)])
    bias = kicked_bias(t, [(100.5 * NS, -2e-3), (700.5 * NS, 2.5e-3)])
    path = write_wrdata(tmp_path / "settle_boost.dat", ["time", "v(drive)", "v(out)", "v(iref)"],
                        [t, drive, out, bias])
    status, stdout, stderr = run_main(capsys, "settle", path, "--prefix", "boost_")
    assert status == 0, stderr
    figures = figures_from(stdout)
    assert list(figures) == ["boost_rise_ns", "boost_fall_ns", "boost_rise_fine_ns", "boost_fall_fine_ns",
                             "boost_kick_mv"]
    assert figures["boost_rise_ns"] == pytest.approx(settle_ns(10), rel=1e-3)                  # 62.1 ns
    assert figures["boost_fall_fine_ns"] == pytest.approx(settle_ns(12, band=0.25e-3), rel=1e-3)  # 91.2 ns
    assert figures["boost_kick_mv"] == pytest.approx(2.5, abs=1e-3)


def test_band_option_leaves_the_fine_band(tmp_path, capsys):
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    path = write_wrdata(tmp_path / "settle.dat", ["time", "v(drive)", "v(out)"], [t, drive, out])
    status, stdout, _ = run_main(capsys, "settle", path, "--band-mv", "2", "--prefix", "p_")
    assert status == 0
    figures = figures_from(stdout)
    assert figures["p_rise_ns"] == pytest.approx(20 * math.log(250), rel=1e-3)
    assert figures["p_rise_fine_ns"] == pytest.approx(20 * math.log(2000), rel=1e-3)


def test_settle_with_five_columns_fails(tmp_path, capsys):
    t, drive, out = step_pair(1200 * NS, LOW, [(100 * NS, HIGH, 20 * NS), (700 * NS, LOW, 20 * NS)])
    path = write_wrdata(tmp_path / "settle.dat", ["time", "v(drive)", "v(out)", "v(iref)", "v(en)"],
                        [t, drive, out, out, out])
    status, stdout, stderr = run_main(capsys, "settle", path)
    assert status != 0 and stdout == ""
    assert "5 columns" in stderr


# SPEEDS

@pytest.mark.parametrize("en, fast, boost, speed", [
    (0, 0, 0, "off"), (0, 1, 0, "off"), (0, 1, 1, "off"), (0, 0, 1, "off"),
    (1, 0, 0, "low"), (1, 0, 1, "low"), (1, 1, 0, "fast"), (1, 1, 1, "boost"),
])
def test_speed_of_the_pins(en, fast, boost, speed):
    t = timeline(10 * NS)
    pins = [np.full_like(t, EN_HIGH * level) for level in (fast, en, boost)]
    assert measure.speed_at(t, *pins, EN_HIGH / 2, 5 * NS) == speed


# FUNCTION

FIRST_FAST = ((10, 2e-3), (12, 0.0))        # (tau ns, error V) of the rise, then of the fall
SECOND_FAST = ((14, -3e-3), (8, 1e-3))


def function_waveforms(first=FIRST_FAST, second=SECOND_FAST, boost_in_low=True, fast_goes_low=True):
    """en rises at 50 ns; fast steps at 100 and 700 ns (first); boost from 1300 ns with steps at
    1400 (tau 4 ns, ends 0.5 mV low) and 2000 ns (tau 6 ns, ends 0.3 mV high); fast from 2600 ns;
    low from 2700 ns, boost high from 2800 to 3950 ns, low steps at 2900 (tau 40 ns, ends 1 mV low)
    and 3500 ns (tau 35 ns); fast from 4000 ns with steps at 4100 and 4700 ns (second); en falls at
    5300 ns and out drifts, so the drive steps at 5400 and 5800 ns must be ignored. Every change
    of speed kicks out."""
    t = timeline(6200 * NS)
    drive = ramps(t, LOW, [(100 * NS, HIGH), (700 * NS, LOW), (1400 * NS, HIGH), (2000 * NS, LOW),
                           (2900 * NS, HIGH), (3500 * NS, LOW), (4100 * NS, HIGH), (4700 * NS, LOW),
                           (5400 * NS, HIGH), (5800 * NS, LOW)])
    en = ramps(t, 0.0, [(50 * NS, EN_HIGH), (5300 * NS, 0.0)])
    fast = ramps(t, EN_HIGH, [(2700 * NS, 0.0), (4000 * NS, EN_HIGH)] if fast_goes_low else [])
    boost = ramps(t, 0.0, [(1300 * NS, EN_HIGH), (2600 * NS, 0.0)]
                  + ([(2800 * NS, EN_HIGH), (3950 * NS, 0.0)] if boost_in_low else []))
    (rise_1, rise_error_1), (fall_1, fall_error_1) = first
    (rise_2, rise_error_2), (fall_2, fall_error_2) = second
    out = single_pole(t, LOW, [
        (100.5 * NS, HIGH + rise_error_1, rise_1 * NS),
        (700.5 * NS, LOW + fall_error_1, fall_1 * NS),
        (1300.5 * NS, LOW, 5 * NS, 5e-3),
        (1400.5 * NS, HIGH - 0.5e-3, 4 * NS),
        (2000.5 * NS, LOW + 0.3e-3, 6 * NS),
        (2600.5 * NS, LOW, 5 * NS, -3e-3),
        (2700.5 * NS, LOW, 5 * NS, 2e-3),
        (2800.5 * NS, LOW, 5 * NS, 1e-3),
        (2900.5 * NS, HIGH - 1e-3, 40 * NS),
        (3500.5 * NS, LOW, 35 * NS),
        (4000.5 * NS, LOW, 5 * NS, 4e-3),
        (4100.5 * NS, HIGH + rise_error_2, rise_2 * NS),
        (4700.5 * NS, LOW + fall_error_2, fall_2 * NS),
        (5300.5 * NS, HIGH, 10000 * NS),
    ])
    return t, drive, out, fast, en, boost


FUNCTION_NAMES = [prefix + name for prefix in ("", "low_", "boost_")
                  for name in ("settle_ns", "track_mv", "rise_ns", "fall_ns", "track_high_mv", "track_low_mv")]


@pytest.mark.parametrize("first, second", [(FIRST_FAST, SECOND_FAST), (SECOND_FAST, FIRST_FAST)],
                         ids=["worse_rise_last", "worse_rise_first"])
def test_function_fast_low_and_boost(first, second):
    figures = measure.function_figures(*function_waveforms(first, second))
    assert list(figures) == FUNCTION_NAMES
    assert figures["rise_ns"] == pytest.approx(settle_ns(14, 0.497), rel=1e-3)         # 86.9 ns, not 62.2
    assert figures["fall_ns"] == pytest.approx(settle_ns(12, 0.502), rel=1e-3)         # 74.6 ns, not 49.6
    assert figures["settle_ns"] == figures["rise_ns"]
    assert figures["track_high_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["track_low_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["track_mv"] == pytest.approx(3.0, abs=0.01)
    assert figures["low_rise_ns"] == pytest.approx(settle_ns(40, 0.499), rel=1e-3)     # 248.4 ns
    assert figures["low_fall_ns"] == pytest.approx(settle_ns(35, 0.499), rel=1e-3)     # 217.4 ns
    assert figures["low_settle_ns"] == figures["low_rise_ns"]
    assert figures["low_track_high_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["low_track_low_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["boost_rise_ns"] == pytest.approx(settle_ns(4, 0.4995), rel=1e-3)   # 24.8 ns
    assert figures["boost_fall_ns"] == pytest.approx(settle_ns(6, 0.4992), rel=1e-3)   # 37.3 ns
    assert figures["boost_settle_ns"] == figures["boost_fall_ns"]
    assert figures["boost_track_high_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["boost_track_low_mv"] == pytest.approx(0.3, abs=0.01)
    assert figures["boost_track_mv"] == pytest.approx(0.5, abs=0.01)


def test_track_is_taken_against_the_held_level_when_the_next_edge_has_begun():
    # The simulator's first point of the next edge, 3 ps into it, is still within the
    # level tolerance, so the window ends there with drive 1.5 mV on its way down.
    t = np.sort(np.append(timeline(400 * NS), 300.003 * NS))
    drive = ramps(t, LOW, [(100 * NS, HIGH), (300 * NS, LOW)])
    out = single_pole(t, LOW, [(100.5 * NS, HIGH + 0.3e-3, 10 * NS), (300.5 * NS, LOW, 10 * NS)])
    (edge, end), _ = measure.drive_windows(t, drive)
    assert end == pytest.approx(300.003 * NS)
    assert HIGH - measure.value_at(t, drive, end) == pytest.approx(1.5e-3, rel=1e-3)
    step = measure.measure_step(t, drive, out, edge, end)
    assert step.track == pytest.approx(0.3e-3, abs=0.01e-3)                            # not 1.8 mV


def test_held_level_is_the_median_over_the_span():
    t = np.arange(11.0)
    values = np.array([5.0] * 10 + [9.0])
    assert measure.held_level(t, values, 2.0, 10.0) == 5.0
    assert measure.held_level(t, values, 10.0, 10.0) == 9.0
    # a span between two samples takes the value interpolated at its end
    assert measure.held_level(t, values, 9.25, 9.75) == pytest.approx(8.0)


def test_boost_in_low_mode_leaves_the_steps_low():
    t, drive, out, fast, en, boost = function_waveforms()
    speeds = [(int(edge.time / NS), speed) for edge, _, speed in measure.speed_edges(t, drive, fast, en, boost)]
    assert speeds == [(100, "fast"), (700, "fast"), (1400, "boost"), (2000, "boost"),
                      (2900, "low"), (3500, "low"), (4100, "fast"), (4700, "fast")]
    plain = measure.function_figures(*function_waveforms(boost_in_low=False))
    assert measure.function_figures(t, drive, out, fast, en, boost) == pytest.approx(plain, rel=1e-3, abs=0.01)


def test_boost_change_ends_a_window():
    t, drive, out, fast, en, boost = function_waveforms()
    windows = {int(edge.time / NS): end for edge, end, _ in measure.speed_edges(t, drive, fast, en, boost)}
    assert windows[700] == pytest.approx(1300 * NS, abs=0.1 * NS)    # boost rises
    assert windows[2000] == pytest.approx(2600 * NS, abs=0.1 * NS)   # boost falls
    assert windows[3500] == pytest.approx(3950 * NS, abs=0.1 * NS)   # boost falls in low mode
    assert windows[4700] == pytest.approx(5300 * NS, abs=0.1 * NS)   # en falls


def test_function_through_a_written_file(tmp_path, capsys):
    path = write_wrdata(tmp_path / "function.dat", FUNCTION_COLUMNS[:6], function_waveforms())
    status, stdout, stderr = run_main(capsys, "function", path)
    assert status == 0, stderr
    figures = figures_from(stdout)
    assert list(figures) == FUNCTION_NAMES
    assert figures["settle_ns"] == pytest.approx(86.9, rel=0.01)
    assert figures["boost_settle_ns"] == pytest.approx(37.3, rel=0.01)
    assert figures["low_track_mv"] == pytest.approx(1.0, abs=0.01)


def test_function_without_low_mode_edges_fails():
    with pytest.raises(MeasureError, match="low mode"):
        measure.function_figures(*function_waveforms(fast_goes_low=False))


def test_function_without_boost_fails():
    t, drive, out, fast, en, _ = function_waveforms()
    with pytest.raises(MeasureError, match="no rising edge in boost mode"):
        measure.function_figures(t, drive, out, fast, en, np.zeros_like(t))


def test_function_counts_edges_only_while_enabled():
    t, drive, out, fast, _, boost = function_waveforms()
    with pytest.raises(MeasureError, match="en is never high"):
        measure.function_figures(t, drive, out, fast, np.zeros_like(t), boost)
    # enabled all the time, the drifting edges at 5400 and 5800 ns now count and fail
    with pytest.raises(MeasureError):
        measure.function_figures(t, drive, out, fast, np.full_like(t, EN_HIGH), boost)


# RECORD

FAST_BIAS, BOOST_BIAS, LOW_BIAS = 0.75, 0.70, 0.89


def record_waveforms(first_boost=40, second_boost=20, low_fast=30, jumps=(3e-3, -11e-3), in_low=(9e-3, 0.0)):
    """en rises at 100 ns into fast and out wakes with tau 30 ns; fast to boost at 700 ns,
    boost to fast at 1400, fast to low at 2100, boost rises in low at 2450, low to boost at
    2800, boost to low at 3500, boost falls in low at 3850, low to fast at 4200 and fast to
    boost at 4900 ns, each moving the bias line with its own time constant (ns) and kicking
    out; power-down at 5600 ns at 0.1 V, the source moves to 0.6 V at 6000 ns, en rises at
    6300 ns into boost and out wakes with tau 40 ns, power-down at 7000 ns at 0.6 V. The
    supply drops from 70 uA to 1 uA at each power-down."""
    t = timeline(7700 * NS)
    drive = ramps(t, LOW, [(6000 * NS, HIGH)])
    en = ramps(t, 0.0, [(100 * NS, EN_HIGH), (5600 * NS, 0.0), (6300 * NS, EN_HIGH), (7000 * NS, 0.0)])
    fast = ramps(t, EN_HIGH, [(2100 * NS, 0.0), (2800 * NS, EN_HIGH), (3500 * NS, 0.0), (4200 * NS, EN_HIGH)])
    boost = ramps(t, 0.0, [(700 * NS, EN_HIGH), (1400 * NS, 0.0), (2450 * NS, EN_HIGH), (3850 * NS, 0.0),
                           (4900 * NS, EN_HIGH)])
    out = single_pole(t, 0.0, [
        (100.5 * NS, LOW, 30 * NS),
        (700.5 * NS, LOW, 5 * NS, 2e-3),
        (1400.5 * NS, LOW, 5 * NS, 3e-3),
        (2100.5 * NS, LOW, 5 * NS, -7e-3),
        (2450.5 * NS, LOW, 5 * NS, in_low[0]),     # boost in low mode is no speed change
        (2800.5 * NS, LOW, 5 * NS, 4e-3),
        (3500.5 * NS, LOW, 5 * NS, 5e-3),
        (3850.5 * NS, LOW, 5 * NS, in_low[1]),
        (4200.5 * NS, LOW, 5 * NS, 6e-3),
        (4900.5 * NS, LOW, 5 * NS, 1e-3),
        (5600.5 * NS, LOW + jumps[0], 1 * NS),
        (6300.5 * NS, HIGH, 40 * NS),
        (7000.5 * NS, HIGH + jumps[1], 1 * NS),
    ])
    bias = single_pole(t, FAST_BIAS, [
        (700.5 * NS, BOOST_BIAS, first_boost * NS),
        (1400.5 * NS, FAST_BIAS, 15 * NS),
        (2100.5 * NS, LOW_BIAS, 10 * NS),
        (2800.5 * NS, BOOST_BIAS, 45 * NS),
        (3500.5 * NS, LOW_BIAS, 12 * NS),
        (4200.5 * NS, FAST_BIAS, low_fast * NS),
        (4900.5 * NS, BOOST_BIAS, second_boost * NS),
    ])
    supply = np.where((t > 100.5 * NS) & (t < 5600.5 * NS) | (t > 6300.5 * NS) & (t < 7000.5 * NS), 70e-6, 1e-6)
    return t, drive, out, fast, en, boost, bias, supply


RECORD_NAMES = ["wake_ns", "wake_peak_v", "recovery_ns", "glitch_mv", "ignored_mv", "pd_jump_mv", "idd_off_ua",
                "recovery_low_fast_ns", "recovery_fast_low_ns", "recovery_fast_boost_ns",
                "recovery_boost_fast_ns", "recovery_low_boost_ns", "recovery_boost_low_ns"]


def recovery_ns(tau_ns, before, after):
    return tau_ns * math.log(abs(after - before) / 1e-3)


def test_record_figures_known_answers():
    figures = measure.record_figures(*record_waveforms())
    assert list(figures) == RECORD_NAMES
    assert figures["wake_ns"] == pytest.approx(40 * math.log((HIGH - LOW - 3e-3) / 1e-3), rel=1e-3)   # 247.7 ns
    assert figures["wake_peak_v"] == pytest.approx(HIGH, abs=1e-6)
    assert figures["recovery_fast_boost_ns"] == pytest.approx(recovery_ns(40, FAST_BIAS, BOOST_BIAS), rel=1e-3)
    assert figures["recovery_boost_fast_ns"] == pytest.approx(recovery_ns(15, BOOST_BIAS, FAST_BIAS), rel=1e-3)
    assert figures["recovery_fast_low_ns"] == pytest.approx(recovery_ns(10, FAST_BIAS, LOW_BIAS), rel=1e-3)
    assert figures["recovery_low_boost_ns"] == pytest.approx(recovery_ns(45, LOW_BIAS, BOOST_BIAS), rel=1e-3)
    assert figures["recovery_boost_low_ns"] == pytest.approx(recovery_ns(12, BOOST_BIAS, LOW_BIAS), rel=1e-3)
    assert figures["recovery_low_fast_ns"] == pytest.approx(recovery_ns(30, LOW_BIAS, FAST_BIAS), rel=1e-3)
    assert figures["recovery_ns"] == figures["recovery_low_boost_ns"]                  # 236.1 ns
    assert figures["glitch_mv"] == pytest.approx(7.0, abs=0.01)
    assert figures["ignored_mv"] == pytest.approx(9.0, abs=0.01)
    assert figures["pd_jump_mv"] == pytest.approx(11.0, abs=0.01)
    assert figures["idd_off_ua"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("in_low", [(4e-3, -6e-3), (-6e-3, 4e-3)], ids=["larger_last", "larger_first"])
def test_ignored_boost_takes_the_larger_move_in_both_orders(in_low):
    figures = measure.record_figures(*record_waveforms(in_low=in_low))
    assert figures["ignored_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["glitch_mv"] == pytest.approx(7.0, abs=0.01)


def test_record_without_boost_in_low_mode_fails():
    # every change of speed, each taken by one pin, so boost never moves in low mode
    t, drive, out, _, en, _, bias, supply = record_waveforms()
    fast = ramps(t, EN_HIGH, [(1400 * NS, 0.0), (2100 * NS, EN_HIGH), (3500 * NS, 0.0), (4200 * NS, EN_HIGH)])
    boost = ramps(t, 0.0, [(700 * NS, EN_HIGH), (2800 * NS, 0.0), (4900 * NS, EN_HIGH)])
    with pytest.raises(MeasureError, match="boost in low mode"):
        measure.record_figures(t, drive, out, fast, en, boost, np.full_like(t, FAST_BIAS), supply)


@pytest.mark.parametrize("first_boost, second_boost", [(50, 20), (20, 50)], ids=["slower_first", "slower_last"])
def test_record_takes_the_slower_of_two_like_changes(first_boost, second_boost):
    figures = measure.record_figures(*record_waveforms(first_boost, second_boost))
    assert figures["recovery_fast_boost_ns"] == pytest.approx(recovery_ns(50, FAST_BIAS, BOOST_BIAS), rel=1e-3)


@pytest.mark.parametrize("first_boost, second_boost, low_fast", [(70, 20, 30), (40, 70, 30), (40, 20, 50)],
                         ids=["slowest_first", "slowest_last", "slowest_low_to_fast"])
def test_recovery_is_the_slowest_change(first_boost, second_boost, low_fast):
    figures = measure.record_figures(*record_waveforms(first_boost, second_boost, low_fast))
    slowest = max(recovery_ns(first_boost, FAST_BIAS, BOOST_BIAS), recovery_ns(second_boost, FAST_BIAS, BOOST_BIAS),
                  recovery_ns(low_fast, LOW_BIAS, FAST_BIAS))
    assert slowest > recovery_ns(45, LOW_BIAS, BOOST_BIAS)
    assert figures["recovery_ns"] == pytest.approx(slowest, rel=1e-3)


@pytest.mark.parametrize("jumps", [(3e-3, -11e-3), (-11e-3, 3e-3)], ids=["worse_last", "worse_first"])
def test_record_takes_the_worse_power_down(jumps):
    figures = measure.record_figures(*record_waveforms(jumps=jumps))
    assert figures["pd_jump_mv"] == pytest.approx(11.0, abs=0.01)


def test_speed_changes_skip_boost_in_low_mode():
    t, _, _, fast, en, boost, _, _ = record_waveforms()
    moves = [(int(move.edge.time / NS), move.before, move.after)
             for move in measure.speed_changes(t, fast, en, boost, EN_HIGH / 2)]
    assert moves == [(700, "fast", "boost"), (1400, "boost", "fast"), (2100, "fast", "low"),
                     (2800, "low", "boost"), (3500, "boost", "low"), (4200, "low", "fast"),
                     (4900, "fast", "boost")]


def test_record_through_a_written_file(tmp_path, capsys):
    path = write_wrdata(tmp_path / "function.dat", FUNCTION_COLUMNS, record_waveforms())
    status, stdout, stderr = run_main(capsys, "record", path)
    assert status == 0, stderr
    figures = figures_from(stdout)
    assert list(figures) == RECORD_NAMES
    assert figures["glitch_mv"] == pytest.approx(7.0, abs=0.01)


def without_change(name):
    """The record waveforms with the pins of one change of speed replaced."""
    t, drive, out, fast, en, boost, bias, supply = record_waveforms()
    if name == "low_fast":        # fast stays low after 3500 ns, boost at 4900 ns is then ignored
        fast = ramps(t, EN_HIGH, [(2100 * NS, 0.0), (2800 * NS, EN_HIGH), (3500 * NS, 0.0)])
    elif name == "low_boost":     # boost stays low in low mode, so 2800 ns is low to fast
        boost = ramps(t, 0.0, [(700 * NS, EN_HIGH), (1400 * NS, 0.0), (4900 * NS, EN_HIGH)])
    elif name == "fast_boost":    # no boost at all
        boost = np.zeros_like(t)
    return t, drive, out, fast, en, boost, bias, supply


@pytest.mark.parametrize("name, message", [("low_fast", "low to fast"), ("low_boost", "low to boost"),
                                           ("fast_boost", "fast to boost")])
def test_record_needs_every_change_of_speed(name, message):
    with pytest.raises(MeasureError, match=f"no change from {message} mode"):
        measure.record_figures(*without_change(name))


def test_record_needs_both_edges_of_en():
    t, drive, out, fast, en, boost, bias, supply = record_waveforms()
    with pytest.raises(MeasureError, match="falling edge of en"):
        measure.record_figures(t, drive, out, fast, ramps(t, 0.0, [(100 * NS, EN_HIGH)]), boost, bias, supply)
    with pytest.raises(MeasureError, match="rising edge of en"):
        measure.record_figures(t, drive, out, fast, np.full_like(t, EN_HIGH), boost, bias, supply)


def test_record_fails_when_the_bias_line_does_not_recover():
    t, drive, out, fast, en, boost, bias, supply = record_waveforms()
    bias = bias + 2e-3 * np.sin(2 * np.pi * t / (100 * NS)) * (t > 2800 * NS) * (t < 3500 * NS)
    with pytest.raises(MeasureError, match="does not settle"):
        measure.record_figures(t, drive, out, fast, en, boost, bias, supply)


# FUNCTION FILES

OLD_LAYOUT = ["time", "v(drive)", "v(out)", "v(fast)", "v(en)", "v(iref)", "supply"]


@pytest.mark.parametrize("kind", ["function", "record"])
def test_the_old_column_layout_fails(tmp_path, capsys, kind):
    t, drive, out, fast, en, boost, bias, supply = record_waveforms()
    path = write_wrdata(tmp_path / "function.dat", OLD_LAYOUT, [t, drive, out, fast, en, bias, supply])
    status, stdout, stderr = run_main(capsys, kind, path)
    assert status != 0 and stdout == ""
    assert "v(iref)" in stderr


@pytest.mark.parametrize("kind", ["function", "record"])
def test_a_function_file_needs_its_header(tmp_path, capsys, kind):
    path = write_wrdata(tmp_path / "function.dat", FUNCTION_COLUMNS, record_waveforms())
    path.write_text(path.read_text().split("\n", 1)[1])
    status, stdout, stderr = run_main(capsys, kind, path)
    assert status != 0 and stdout == ""
    assert "header" in stderr


def test_a_header_that_does_not_fit_the_columns_fails(tmp_path, capsys):
    path = write_wrdata(tmp_path / "function.dat", FUNCTION_COLUMNS, record_waveforms())
    lines = path.read_text().split("\n", 1)
    path.write_text(lines[0] + " v(extra)\n" + lines[1])
    status, stdout, _ = run_main(capsys, "record", path)
    assert status != 0 and stdout == ""


def test_record_needs_eight_columns(tmp_path, capsys):
    path = write_wrdata(tmp_path / "function.dat", FUNCTION_COLUMNS[:6], record_waveforms()[:6])
    status, stdout, _ = run_main(capsys, "record", path)
    assert status != 0 and stdout == ""


def test_a_truncated_function_file_fails(tmp_path, capsys):
    columns = [column[:int(3200 * NS / DT)] for column in function_waveforms()]
    path = write_wrdata(tmp_path / "function.dat", FUNCTION_COLUMNS[:6], columns)
    status, stdout, stderr = run_main(capsys, "function", path)
    assert status != 0 and stdout == ""
    assert "no falling edge in low mode" in stderr


def test_a_truncated_record_fails(tmp_path, capsys):
    columns = [column[:int(5000 * NS / DT)] for column in record_waveforms()]
    path = write_wrdata(tmp_path / "function.dat", FUNCTION_COLUMNS, columns)
    status, stdout, stderr = run_main(capsys, "record", path)
    assert status != 0 and stdout == ""
    assert "no falling edge of en" in stderr


# PSRR

def single_pole_response(freq, gain, fp):
    h = gain / (1 + 1j * freq / fp)
    return h.real, h.imag


def expected_psrr(f, gain, fp):
    return -20 * math.log10(gain / math.hypot(1, f / fp))


def test_psrr_of_a_single_pole():
    freq = np.logspace(2.03, 7.97, 300)               # 10 kHz and 1 MHz fall between points
    re, im = single_pole_response(freq, 1e-3, 1e5)
    figures = measure.psrr_figures(freq, re, im)
    assert list(figures) == ["at_10k_db", "at_1m_db"]
    assert figures["at_10k_db"] == pytest.approx(expected_psrr(1e4, 1e-3, 1e5), abs=0.01)   # 60.04
    assert figures["at_1m_db"] == pytest.approx(expected_psrr(1e6, 1e-3, 1e5), abs=0.01)    # 80.04


def test_psrr_sign_larger_output_is_less_rejection():
    freq = np.logspace(3, 7, 41)
    small = measure.psrr_at(freq, *single_pole_response(freq, 1e-3, 1e5), 1e4)
    large = measure.psrr_at(freq, *single_pole_response(freq, 1e-2, 1e5), 1e4)
    assert small > 0
    assert small - large == pytest.approx(20.0, abs=1e-6)


def test_psrr_frequency_out_of_range():
    freq = np.logspace(3, 5.5, 26)                     # 1 kHz to 316 kHz: no 1 MHz
    with pytest.raises(MeasureError, match="outside"):
        measure.psrr_figures(freq, *single_pole_response(freq, 1e-3, 1e5))


def test_psrr_through_a_written_file(tmp_path, capsys):
    freq = np.logspace(3, 7, 41)
    path = write_wrdata(tmp_path / "psrr.dat", ["frequency", "v(out)", "v(out)"],
                        [freq, *single_pole_response(freq, 1e-3, 1e5)])
    status, stdout, _ = run_main(capsys, "psrr", path)
    assert status == 0
    assert figures_from(stdout)["at_1m_db"] == pytest.approx(expected_psrr(1e6, 1e-3, 1e5), abs=1e-3)


# FAILURES LEAVE STDOUT EMPTY

GOOD_ROWS = [" 0.0e+00 1.0e-01 1.0e-01", " 1.0e-09 1.0e-01 1.0e-01"]

BAD_FILES = {
    "empty": "",
    "header_only": " time v(drive) v(out)\n",
    "garbled": "\n".join([" time v(drive) v(out)", *GOOD_ROWS, " 2.0e-09 1.0e-01 abc"]) + "\n",
    "truncated_row": "\n".join([" time v(drive) v(out)", *GOOD_ROWS, " 2.0e-09 1.0e-01"]) + "\n",
    "nan": "\n".join([" time v(drive) v(out)", *GOOD_ROWS, " 2.0e-09 1.0e-01 nan"]) + "\n",
    "inf": "\n".join([" time v(drive) v(out)", *GOOD_ROWS, " 2.0e-09 inf 1.0e-01"]) + "\n",
    "too_few_columns": " time v(out)\n 0.0 0.1\n 1e-9 0.1\n",
    "no_singlescale": " time v(drive) time v(out)\n 0 0.1 0 0.1\n 1e-9 0.1 1e-9 0.1\n",
    "no_edge": "\n".join([" time v(drive) v(out)", *GOOD_ROWS]) + "\n",
}


@pytest.mark.parametrize("name", list(BAD_FILES))
def test_bad_file_prints_no_figure(tmp_path, capsys, name):
    path = tmp_path / f"{name}.dat"
    path.write_text(BAD_FILES[name])
    status, stdout, stderr = run_main(capsys, "settle", path)
    assert status != 0
    assert stdout == ""
    assert len(stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("argv", [["settle", "missing.dat"], ["settle"], ["nonsense", "x.dat"],
                                  ["psrr", "tests/cases/measure_rc_tran.dat"],
                                  ["settle", "tests/cases/measure_rc_tran.dat", "--prefix"],
                                  ["settle", "tests/cases/measure_rc_tran.dat", "--prefix", "1x_"],
                                  ["settle", "tests/cases/measure_rc_tran.dat", "--prefix", "a b"]])
def test_bad_arguments_print_no_figure(tmp_path, capsys, argv):
    argv = [str(tmp_path / word) if word == "missing.dat" else word for word in argv]
    status, stdout, stderr = run_main(capsys, *argv)
    assert status != 0
    assert stdout == ""
    assert stderr.startswith("measure: ") and len(stderr.strip().splitlines()) == 1


def test_unsettled_edge_through_main_prints_no_figure(tmp_path, capsys):
    t = timeline(1200 * NS)
    drive = ramps(t, LOW, [(100 * NS, HIGH), (700 * NS, LOW)])
    out = np.interp(t, [0, 100 * NS, 1200 * NS], [LOW, LOW, HIGH])
    path = write_wrdata(tmp_path / "slow.dat", ["time", "v(drive)", "v(out)"], [t, drive, out])
    status, stdout, _ = run_main(capsys, "settle", path)
    assert status != 0 and stdout == ""


# REAL NGSPICE FILES

def test_real_transient_file_parses():
    names, table = measure.read_table(CASES / "measure_rc_tran.dat")
    assert names == ["time", "v(drive)", "v(out)"]
    assert table.shape == (78, 3)
    time, drive, out = measure.read_columns(CASES / "measure_rc_tran.dat", 3)
    assert time[-1] == pytest.approx(220 * NS)
    rise, fall = measure.edges(time, drive)
    assert rise.rising and rise.time == pytest.approx(20.5 * NS)
    assert not fall.rising and fall.time == pytest.approx(120.5 * NS)
    figures = measure.settle_figures(time, drive, out)
    # tau = 10 ns: tau ln(500) = 62.1 ns, a little less from the coarse 4.4 ns steps
    assert 60.5 < figures["rise_ns"] < 62.5
    assert 60.5 < figures["fall_ns"] < 62.5


def test_real_complex_ac_file_is_frequency_re_im():
    names, table = measure.read_table(CASES / "measure_rc_ac.dat")
    assert names == ["frequency", "v(out)", "v(out)"]
    freq, re, im = table.T
    assert np.all(im < 0) and np.all(re > 0)           # a low-pass lags
    figures = measure.psrr_figures(freq, re, im)
    assert figures["at_10k_db"] == pytest.approx(10 * math.log10(1.01), abs=1e-4)   # 0.043 dB
    assert figures["at_1m_db"] == pytest.approx(10 * math.log10(101), abs=1e-4)     # 20.04 dB


def test_command_line_module_on_real_file():
    result = subprocess.run([sys.executable, "-m", "thabu.measure", "psrr", "tests/cases/measure_rc_ac.dat"],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    assert list(figures_from(result.stdout)) == ["at_10k_db", "at_1m_db"]
    assert result.stderr == ""


# the first 40 rows that the function and settle benches wrote at tt

def test_real_function_file_head_has_the_layout_but_too_little_run(capsys):
    path = CASES / "measure_function_head.dat"
    names, table = measure.read_table(path)
    assert names == list(FUNCTION_COLUMNS)
    assert table.shape == (40, 8)
    for kind in ("function", "record"):
        status, stdout, stderr = run_main(capsys, kind, path)
        assert status != 0 and stdout == ""
        assert "en is never high" in stderr


def test_real_settle_file_head_with_the_bias_line(capsys):
    path = CASES / "measure_settle_boost_head.dat"
    names, _ = measure.read_table(path)
    assert names == ["time", "v(drive)", "v(out)", "v(iref)"]
    status, stdout, stderr = run_main(capsys, "settle", path, "--prefix", "boost_")
    assert status != 0 and stdout == ""
    assert "drive has no edge" in stderr
