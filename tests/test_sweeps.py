from pathlib import Path

import numpy as np
import pytest

from thabu import sweeps
from thabu.measure import read_table
from thabu.sweeps import SweepError

CASES = Path(__file__).parent / "cases"


# SIGNOFF SIM SUMMARY

def test_summary_of_saved_output():
    text = (CASES / "sweeps_summary.txt").read_text()
    found = sweeps.parse_summary(text, ("settle", "loop", "offset"))
    assert [(summary.bench, summary.where) for summary in found] == [
        ("settle", "tt iref=0.05u"), ("loop", "tt iref=0.05u"),
        ("settle", "tt temp=85.0 vdd=1.62"), ("offset", "tt mismatch")]

    failed, loop, settle, offset = found
    assert failed.figures == {} and failed.failure.startswith("the post of bench settle exited with 1")
    assert loop.failure is None
    assert loop.figures["ugb_fast_mhz"] == 0.86572
    assert loop.figures["pm_low_0v6_deg"] == 58.093
    assert loop.figures["crossing"] == (1.035e5, 8.6572e5)
    assert settle.figures == {"rise_ns": 74.017, "fall_ns": 83.311}
    assert offset.figures == {"vos_mv": (-0.14111, 0.99369)}


def test_summary_keeps_only_named_benches():
    text = (CASES / "sweeps_summary.txt").read_text()
    assert [summary.bench for summary in sweeps.parse_summary(text, ("loop",))] == ["loop"]


def test_unmet_rows_of_saved_output():
    text = (CASES / "sweeps_summary.txt").read_text()
    unmet = sweeps.unmet_rows(text)
    assert [line.split(",")[0] for line in unmet] == ["row settle_rise", "row ugb_fast"]


def test_garbled_summary_fails():
    with pytest.raises(SweepError, match="78.5x"):
        sweeps.parse_summary((CASES / "sweeps_summary_garbled.txt").read_text(), ("settle",))


# RUN LOGS

def test_printed_values_of_saved_log():
    text = (CASES / "sweeps_offset_run.log").read_text()
    assert sweeps.printed_values(text, "vos_mv") == [0.960728]
    assert sweeps.printed_values(text, "TEMP") == []


def test_garbled_log_fails():
    with pytest.raises(SweepError, match="vos_mv"):
        sweeps.printed_values((CASES / "sweeps_offset_garbled.log").read_text(), "vos_mv")


def test_seed_of_saved_deck():
    assert sweeps.run_seed((CASES / "sweeps_offset_run.sp").read_text()) == 17


def test_deck_without_one_seed_fails():
    deck = (CASES / "sweeps_offset_run.sp").read_text()
    with pytest.raises(SweepError):
        sweeps.run_seed(deck.replace(".option seed=17", ".option"))
    with pytest.raises(SweepError):
        sweeps.run_seed(deck + ".option seed=18\n")


# DECIMATION

def test_decade_points_of_saved_noise():
    _, data = read_table(CASES / "sweeps_noise.dat")
    picks = sweeps.decade_points(data[:, 0])
    expected = [m * 10.0 ** k for k in range(2, 7) for m in (1, 2, 5)] + [1e7]
    assert np.allclose(data[picks, 0], expected, rtol=0.01)


def test_decade_points_of_a_sparse_sweep_fail():
    with pytest.raises(SweepError, match="no point"):
        sweeps.decade_points([1e2, 1e3, 1e4])


def test_decade_points_of_unordered_frequencies_fail():
    with pytest.raises(SweepError, match="increasing"):
        sweeps.decade_points([1e3, 1e2, 1e4])
