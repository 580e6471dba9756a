import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from thabu import measure, model
from thabu.model import Loop, ModelError

CASES = Path(__file__).parent / "cases"
BAND_STEPS = math.log(0.5 / measure.BAND)       # time constants from 0.5 V to 1 mV


# LOOPS WITH KNOWN ANSWERS
# Tiny node capacitances and a huge driver leave one pole at gm1 / Cc; a large tail
# keeps the pair linear; Rz = 1/gm6 takes the Miller zero to infinity.

def single_pole(tau=10e-9, cc=1e-12):
    # an unbounded n UT keeps every device on the weak-inversion exponential
    gm1 = cc / tau
    return Loop(i_tail=1.0, i_driver=1e-3, gm1=gm1, gm3=gm1, gm4=gm1, g1=1e-12, gm6=1.0, g2=1e-12,
                gsw=1.0, slope_pair=math.inf, slope_mirror=math.inf, slope_driver=math.inf,
                cin=1e-17, cgs=0.0, cgd=0.0, ctail=1e-17, c3=1e-17, cm=0.0, cm_drain=0.0, c1=1e-17, cfs=0.0,
                cfs_drain=0.0, c2=1e-17, cso=0.0, co=1e-16, rz=1.0, cc=cc)


def two_pole(tau=10e-9, ratio=2.0, load=1e-12):
    """Unity-gain frequency 1/tau and a second pole ratio times higher, from the load."""
    loop = single_pole(tau)
    gm6 = ratio / tau * load
    return replace(loop, gm6=gm6, rz=1 / gm6, co=load, i_driver=1.0)


def second_order_settling(tau, ratio, step=0.5, band=measure.BAND):
    """Settling of H = wn^2 / (s^2 + 2 zeta wn s + wn^2), straight from its step response."""
    omega_u, pole = 1 / tau, ratio / tau
    wn = math.sqrt(omega_u * pole)
    zeta = pole / (2 * wn)
    wd = wn * math.sqrt(1 - zeta**2)
    time = np.linspace(0, 400e-9, 400001)
    response = 1 - np.exp(-zeta * wn * time) * (np.cos(wd * time) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * time))
    return measure.settling_time(time, step * response, 0.0, time[-1], band)


def test_single_pole_settles_in_ln_500_time_constants():
    tau = 10e-9
    assert model.settling_time(single_pole(tau), 0.5) == pytest.approx(tau * BAND_STEPS, rel=0.02)


def test_single_pole_falls_as_it_rises():
    tau = 10e-9
    assert model.settling_time(single_pole(tau), -0.5) == pytest.approx(tau * BAND_STEPS, rel=0.02)


def test_two_pole_loop_matches_its_damping():
    tau, ratio = 10e-9, 2.0     # zeta = 0.71
    expected = second_order_settling(tau, ratio)
    assert model.settling_time(two_pole(tau, ratio), 0.5) == pytest.approx(expected, rel=0.03)


def test_two_pole_loop_rings_longer_when_underdamped():
    tau = 10e-9
    expected = second_order_settling(tau, 1.0)      # zeta = 0.5
    assert model.settling_time(two_pole(tau, 1.0), 0.5) == pytest.approx(expected, rel=0.03)
    assert expected != pytest.approx(second_order_settling(tau, 2.0), rel=0.1)


def test_pure_slew_takes_step_over_slew_rate():
    # 1 uA into 1 pF is 1 V/us; the pair is steered fully within a millivolt
    loop = replace(single_pole(1e-9), i_tail=1e-6)
    assert model.settling_time(loop, 0.5) == pytest.approx(0.5 / 1e6, rel=0.02)


def test_loop_gain_of_single_pole_crosses_at_gm1_over_cc():
    ugb, margin = model.unity_gain(single_pole(10e-9))
    assert ugb == pytest.approx(1 / (2 * math.pi * 10e-9), rel=0.02)
    assert margin == pytest.approx(90, abs=2)


# EDGES AND THE WORSE OF TWO

def test_rise_uses_the_high_level_and_fall_the_low():
    loops = {model.LOW_LEVEL: single_pole(20e-9), model.MID_LEVEL: single_pole(15e-9),
             model.HIGH_LEVEL: single_pole(10e-9)}
    figures = model.settle_figures(loops)
    assert figures["rise_ns"] == pytest.approx(10 * BAND_STEPS, rel=0.02)
    assert figures["fall_ns"] == pytest.approx(20 * BAND_STEPS, rel=0.02)


@pytest.mark.parametrize("rise, fall, expected", [(110.0, 80.0, 10.0), (100.0, 88.0, 10.0), (100.0, 72.0, 10.0)])
def test_error_is_the_worse_edge(rise, fall, expected):
    transistors = {"rise_ns": 100.0, "fall_ns": 80.0}
    assert model.settle_error_pct({"rise_ns": rise, "fall_ns": fall}, transistors) == pytest.approx(expected)


def test_error_picks_the_larger_in_both_orders():
    transistors = {"rise_ns": 100.0, "fall_ns": 100.0}
    assert model.settle_error_pct({"rise_ns": 105.0, "fall_ns": 120.0}, transistors) == pytest.approx(20.0)
    assert model.settle_error_pct({"rise_ns": 120.0, "fall_ns": 105.0}, transistors) == pytest.approx(20.0)


# DRIVER AGAINST STAGE VOLTAGE

def test_stage_current_integrates_the_conductance():
    loops = {0.1: replace(single_pole(), g2=4e-5), 0.35: replace(single_pole(), g2=2e-5),
             0.6: replace(single_pole(), g2=2e-5)}
    driver = model.Driver.from_loops(loops)
    assert driver.current(0.35) == pytest.approx(3e-5 * 0.25)
    assert driver.current(0.6) - driver.current(0.35) == pytest.approx(2e-5 * 0.25)
    assert driver.current(0.0) == pytest.approx(-4e-6)


# DEVICE LAW

def test_weak_inversion_is_the_exponential():
    # n UT of 100 mV is above ID / gm = 50 mV, so the device is taken as weak
    change, ratio = model.inversion(1e-6, 2e-5, 0.1, 0.05)
    assert change == pytest.approx(math.e - 1)
    assert ratio == pytest.approx(math.e)


def test_moderate_inversion_follows_the_charge():
    # gm n UT / ID = 1 / (1 + q0) sets q0 = 1; 2 q + ln q moves by 4 + ln 3 to q = 3
    slope = 0.04
    change, ratio = model.inversion(1e-6, 1e-6 / (2 * slope), slope, slope * (4 + math.log(3)))
    assert change == pytest.approx(5.0, rel=1e-6)
    assert ratio == pytest.approx(0.5625 / (5 / 12), rel=1e-6)


def test_inversion_keeps_the_transconductance():
    gm, nudge = 3e-5, 1e-6
    up = model.inversion(1e-6, gm, 0.02, nudge)[0]
    down = model.inversion(1e-6, gm, 0.02, -nudge)[0]
    assert (up - down) * 1e-6 / (2 * nudge) == pytest.approx(gm, rel=1e-6)
    assert model.inversion(1e-6, gm, 0.02, 1e-12)[0] == pytest.approx(gm * 1e-12 / 1e-6, rel=1e-6)


def test_device_turned_off_loses_its_charge():
    change, ratio = model.inversion(1e-6, 1e-6 / (2 * 0.04), 0.04, -0.5)
    assert change == pytest.approx(-1.0, abs=1e-4)
    assert ratio < 1e-4


# CHANNEL CHARGES

def pair_only():
    return replace(single_pole(), cgs=100e-15, cgd=40e-15, ctail=30e-15, cin=0.0, c3=0.0, c1=0.0, c2=0.0, co=0.0,
                   cm=5e-15, cm_drain=60e-15, cfs=20e-15, cfs_drain=100e-15)


def leaving(matrix, node, moved):
    """Capacitive current leaving node for a unit rate on each node of moved."""
    index = {name: k for k, name in enumerate(model.NODES + ("inn",))}
    rate = np.zeros(matrix.shape[0])
    for name in moved:
        rate[index[name]] = 1.0
    return (matrix @ rate)[index[node]]


def test_common_mode_moves_no_charge_through_the_drains():
    matrix = model.capacitance_matrix(pair_only(), broken=True)
    moved = ("inp", "inn", "tail")
    assert leaving(matrix, "first", moved) == pytest.approx(0.0, abs=1e-20)
    assert leaving(matrix, "mirror", moved) == pytest.approx(0.0, abs=1e-20)
    assert leaving(matrix, "inp", moved) == pytest.approx(0.0, abs=1e-20)
    assert leaving(matrix, "tail", moved) == pytest.approx(30e-15)


def test_drains_see_their_gates_but_not_the_reverse():
    matrix = model.capacitance_matrix(pair_only(), broken=True)
    assert leaving(matrix, "first", ("inp",)) == pytest.approx(-40e-15)
    assert leaving(matrix, "inp", ("first",)) == pytest.approx(0.0, abs=1e-20)
    assert leaving(matrix, "inp", ("inp",)) == pytest.approx(100e-15)
    assert leaving(matrix, "tail", ("inp",)) == pytest.approx(-60e-15)
    assert leaving(matrix, "first", ("mirror",)) == pytest.approx(-65e-15)
    assert leaving(matrix, "mirror", ("first",)) == pytest.approx(-5e-15)
    assert leaving(matrix, "stage", ("first",)) == pytest.approx(-120e-15)
    assert leaving(matrix, "first", ("stage",)) == pytest.approx(-20e-15)


def test_channels_scale_each_device():
    matrix = model.capacitance_matrix(pair_only(), broken=True, channels=(1.0, 0.0, 0.5, 2.0))
    assert leaving(matrix, "first", ("inp",)) == pytest.approx(0.0, abs=1e-20)
    assert leaving(matrix, "mirror", ("inn",)) == pytest.approx(-40e-15)
    assert leaving(matrix, "first", ("mirror",)) == pytest.approx(-35e-15)
    assert leaving(matrix, "stage", ("first",)) == pytest.approx(-220e-15)


# SMALL-SIGNAL PARAMETERS

SLOPES = {"pair": 0.034, "mirror": 0.032, "driver": 0.036}


def test_parameters_from_admittances():
    omega = 2 * math.pi * 1e7
    nodes = model.FORCED
    low = {(node, driven): 0j for node in nodes for driven in nodes}
    high = dict(low)
    low.update({("first", "inp"): 50e-6, ("first", "out"): -50e-6, ("mirror", "mirror"): 120e-6,
                ("first", "mirror"): 118e-6, ("first", "first"): 1.5e-6, ("stage", "first"): 1.2e-3,
                ("stage", "stage"): 10.02e-3, ("stage", "out"): -10e-3})
    rz, cc = 7e3, 1e-12
    branch = 1 / (rz + 1 / (1j * omega * cc))
    high.update({("first", "first"): branch + 1j * omega * 0.9e-12, ("stage", "first"): -branch - 1j * omega * 50e-15,
                 ("first", "stage"): -branch - 1j * omega * 50e-15, ("stage", "stage"): branch + 1j * omega * 0.3e-12})
    loop = model.loop_from_admittances(low, high, omega, (rz, cc), {"input": 12e-6, "output": 60e-6}, SLOPES)
    assert loop.gm1 == pytest.approx(100e-6)
    assert loop.gm6 == pytest.approx(1.2e-3)
    assert loop.g2 == pytest.approx(20e-6)
    assert loop.gsw == pytest.approx(10e-3)
    assert loop.cfs == pytest.approx(50e-15)
    assert loop.cfs_drain == pytest.approx(0.0, abs=1e-20)
    assert loop.c1 == pytest.approx(0.85e-12)
    assert loop.c2 == pytest.approx(0.25e-12)
    assert loop.slope_driver == 0.036


def test_one_way_couplings_from_admittances():
    omega = 2 * math.pi * 1e7
    nodes = model.FORCED
    low = {(node, driven): 0j for node in nodes for driven in nodes}
    high = dict(low)
    # the pair's drains take 40 fF of each gate's 100 fF, the common source has 30 fF to ground,
    # the mirror output overlaps first by 5 fF and hands it 60 fF more, the driver hands stage 110 fF
    high.update({("mirror", "inp"): 1j * omega * (30e-15 / 4 + 20e-15), ("first", "out"): 1j * omega * (30e-15 / 4 + 20e-15),
                 ("first", "inp"): 1j * omega * (30e-15 / 4 - 20e-15), ("out", "inp"): -1j * omega * 50e-15,
                 ("inp", "out"): -1j * omega * 50e-15, ("inp", "inp"): 1j * omega * 250e-15,
                 ("mirror", "first"): -1j * omega * 5e-15, ("first", "mirror"): -1j * omega * 65e-15,
                 ("mirror", "mirror"): 1j * omega * 305e-15,
                 ("stage", "first"): -1j * omega * 130e-15, ("first", "stage"): -1j * omega * 20e-15})
    loop = model.loop_from_admittances(low, high, omega, (1e3, 1.0), {"input": 12e-6, "output": 60e-6}, SLOPES)
    assert loop.cgs == pytest.approx(100e-15)
    assert loop.cgd == pytest.approx(40e-15)
    assert loop.ctail == pytest.approx(30e-15)
    assert loop.cin == pytest.approx(200e-15)
    assert loop.cm == pytest.approx(5e-15)
    assert loop.cm_drain == pytest.approx(60e-15)
    assert loop.c3 == pytest.approx(300e-15)
    assert loop.cfs == pytest.approx(20e-15, rel=1e-3)
    assert loop.cfs_drain == pytest.approx(110e-15, rel=1e-3)


def test_check_loop_names_a_bad_drain_share():
    loop = replace(pair_only(), cin=1e-15, c3=1e-15, c1=1e-15, c2=1e-15, co=1e-15, slope_pair=0.034,
                   slope_mirror=0.032, slope_driver=0.036)
    with pytest.raises(ModelError, match="cm_drain"):
        model.check_loop(replace(loop, cm_drain=-1e-15), "test")
    assert model.check_loop(replace(loop, cm=-1e-15), "test").cm == -1e-15


def test_slopes_from_the_device_sweep(tmp_path):
    (tmp_path / "devices.dat").write_text((CASES / "model_devices.dat").read_text())
    slopes = model.device_slopes(tmp_path)
    assert slopes["pair"] == pytest.approx(0.034, rel=0.01)
    assert slopes["mirror"] == pytest.approx(0.032, rel=0.01)
    assert slopes["driver"] == pytest.approx(0.036, rel=0.01)


def test_garbled_device_sweep_fails(tmp_path):
    (tmp_path / "devices.dat").write_text((CASES / "model_devices_garbled.dat").read_text())
    with pytest.raises(ModelError):
        model.device_slopes(tmp_path)


def test_device_sweep_without_current_fails(tmp_path):
    text = (CASES / "model_devices.dat").read_text().splitlines()
    (tmp_path / "devices.dat").write_text("\n".join(text[:3]) + "\n")
    with pytest.raises(ModelError):
        model.device_slopes(tmp_path)


# DECKS AGAINST THE CELLS

CELLS = Path(model.ROOT) / "cells"


def cell_ports():
    ports = {}
    for path in CELLS.glob("thabu*.spice"):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports[words[1]] = words[2:]
    return ports


def instances(deck):
    return [line.split() for line in deck.splitlines() if line[:1] == "X" and line.split()[-1].startswith("thabu")]


def test_every_deck_instantiates_every_port():
    ports = cell_ports()
    decks = [model.miller_deck(0.5, 0.35, "fast", "h", "n"), model.noise_deck(0.35, "h", "n"),
             model.step_deck("h", "n"), model.follower_deck(0.35, "fast", "h", "n")]
    found = [words for deck in decks for words in instances(deck)]
    assert {words[-1] for words in found} >= set(ports)
    for words in found:
        assert len(words) - 2 == len(ports[words[-1]]), " ".join(words)


def test_boost_is_tied_low_in_fast_mode():
    ports = cell_ports()
    for deck in (model.miller_deck(0.5, 0.35, "fast", "h", "n"), model.noise_deck(0.35, "h", "n"),
                 model.follower_deck(0.35, "fast", "h", "n")):
        for words in instances(deck):
            if words[-1] == "thabu_switch":
                nets = dict(zip(ports["thabu_switch"], words[1:-1]))
                assert nets["boost"] == "0" and nets["fast"] == "vdd"
    assert "Vboost boost 0 0" in model.step_deck("h", "n")


def test_follower_needs_the_boost_port(tmp_path):
    top = tmp_path / "thabu.spice"
    top.write_text((CELLS / "thabu.spice").read_text().replace(" boost\n", "\n", 1))
    with pytest.raises(ModelError):
        model.follower_lines("fast", top)


def test_device_deck_copies_the_schematic_sizes():
    op = {"common_source": 1.0, "v(first)": 0.5, "v(mirror)": 0.49, "v(stage)": 0.35}
    deck = model.devices_deck(op, 0.35, "fast", "h")
    for _, path, name in model.DEVICES:
        kit, sizes = model.schematic_devices(path, (name,))[name]
        assert f"{kit} {' '.join(sizes)}" in deck
    assert "Xpair pair_drain pair_gate pair_source vdd" in deck
    assert "Vpair_source pair_source 0 1.000000" in deck


# OFFSET

def test_offset_sigma_from_areas_and_coefficients():
    loop = replace(single_pole(), gm1=100e-6, gm3=50e-6)
    areas = {"XM1": 100.0, "XM2": 100.0, "XM3": 25.0, "XM4": 25.0}
    pair = math.sqrt(2) * 10e-3 / 10
    mirror = math.sqrt(2) * 5e-3 / 5 * 0.5
    assert model.offset_sigma(loop, areas, 10e-3, 5e-3) == pytest.approx(math.hypot(pair, mirror))


def test_mismatch_coefficient_read_from_the_card(tmp_path):
    card = tmp_path / model.MISMATCH_FILE
    card.parent.mkdir(parents=True)
    card.write_text("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n")
    assert model.mismatch_coefficient("pfet_01v8_lvt", tmp_path) == pytest.approx(10.89e-3)
    with pytest.raises(ModelError):
        model.mismatch_coefficient("nfet_01v8_lvt", tmp_path)
    with pytest.raises(ModelError):
        model.mismatch_coefficient("pfet_01v8_lvt", tmp_path / "nokit")


def test_device_areas_from_the_schematic():
    areas = model.device_areas()
    assert areas["XM1"] == areas["XM2"] > areas["XM3"] == areas["XM4"] > 0


# MISSING OR GARBLED NGSPICE OUTPUT

def test_missing_admittance_file_fails(tmp_path):
    with pytest.raises(ModelError):
        model.admittance_columns(tmp_path)


def test_garbled_admittance_file_fails(tmp_path):
    for driven in (*model.FORCED, "vdd"):
        (tmp_path / f"drive_{driven}.dat").write_text((CASES / "model_drive_garbled.dat").read_text())
    with pytest.raises(ModelError):
        model.admittance_columns(tmp_path)


def test_missing_operating_point_fails():
    text = (CASES / "model_follower_truncated.log").read_text()
    with pytest.raises(ModelError):
        model.printed_values(text, ["v(first)", "v(stage)"])


def test_operating_point_needs_the_common_source():
    text = (CASES / "model_follower_truncated.log").read_text()
    with pytest.raises(ModelError):
        model.operating_point(text)


def test_printed_values_read_once():
    text = (CASES / "model_follower_truncated.log").read_text()
    assert model.printed_values(text, ["v(first)"]) == {"v(first)": pytest.approx(0.48999133660)}


def test_missing_miller_branch_fails(tmp_path):
    with pytest.raises(ModelError):
        model.miller_branch(tmp_path, 2 * math.pi * 1e7)


def test_missing_noise_point_fails(tmp_path):
    (tmp_path / "noise.dat").write_text(" frequency inoise_spectrum\n 1.0e+01 1.0e-06\n 1.0e+03 1.0e-07\n")
    with pytest.raises(ModelError):
        model.flicker_points(tmp_path)


# NOISE

def test_shot_noise_of_four_devices():
    loop = replace(single_pole(), i_tail=10e-6, gm1=100e-6)
    assert model.thermal_density(loop) == pytest.approx(8 * 1.602176634e-19 * 5e-6 / 1e-8)


def test_flicker_follows_its_own_slope():
    loop = replace(single_pole(), i_tail=10e-6, gm1=100e-6)
    thermal = model.thermal_density(loop)
    # excess of 100 thermal at 100 Hz and 10 thermal at 1 kHz: slope 1, 0.1 thermal at 100 kHz
    flicker = ((100.0, math.sqrt(101 * thermal)), (1e3, math.sqrt(11 * thermal)))
    assert model.noise_density(loop, flicker, 1e5) == pytest.approx(math.sqrt(1.1 * thermal))
    # slope 2 from 100 to 1 kHz
    flicker = ((100.0, math.sqrt(101 * thermal)), (1e3, math.sqrt(2 * thermal)))
    assert model.noise_density(loop, flicker, 1e5) == pytest.approx(math.sqrt(1.0001 * thermal))


def test_noise_without_flicker_fails():
    loop = replace(single_pole(), i_tail=10e-6, gm1=100e-6)
    thermal = model.thermal_density(loop)
    with pytest.raises(ModelError):
        model.noise_density(loop, ((100.0, math.sqrt(thermal)), (1e3, math.sqrt(thermal))))


def test_bench_needs_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench"]) == 1
