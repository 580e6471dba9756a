import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.special import lambertw

from thabu import measure
from thabu.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "thabu.spice"
INPUT_STAGE = ROOT / "cells" / "thabu_input.spice"
OUTPUT_STAGE = ROOT / "cells" / "thabu_output.spice"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

SOURCE_RESISTANCE = 10e3    # bench source, ohm
EDGE = 1e-9                 # bench edge, s
LOW_LEVEL, MID_LEVEL, HIGH_LEVEL = 0.1, 0.35, 0.6
WINDOW = 1e-6               # each transistor step has 1 us before the next edge
WINDOWS = {"fast": WINDOW, "low": 10 * WINDOW}
EDGE_START = 5e-9
NOISE_FREQUENCY = 100e3
FLICKER_FREQUENCIES = (100.0, 1e3)
PSRR_FREQUENCIES = (("psrr_10k_db", 1e4), ("psrr_1m_db", 1e6))

FORCED = ("inp", "mirror", "first", "stage", "out")
LOW_FREQUENCY = 10.0        # conductances and transconductances, Hz
HIGH_FREQUENCY = {"fast": 10e6, "low": 1e6}   # capacitances, near each mode's unity-gain frequency
SWEEP = "ac dec 10 10 100meg"
WEAK_INVERSION = 1e-3       # normalized inversion charge below which a device counts as weak

MISMATCH_FILE = "sky130A/libs.tech/combined/continuous/models_global.spice"
PAIR, MIRROR = ("XM1", "XM2"), ("XM3", "XM4")
DEVICES = (("pair", INPUT_STAGE, "XM2"), ("mirror", INPUT_STAGE, "XM3"), ("driver", OUTPUT_STAGE, "XM6"))
WEAK_CURRENT = 1e-10        # floor of the slope search, above ngspice's gmin currents, A


class ModelError(Exception):
    """A block simulation that failed or a figure that cannot be made."""


# PARAMETERS

@dataclass(frozen=True)
class Loop:
    """Small-signal parameters of the follower at one output level (SI units).

    Conductances and transconductances are read at LOW_FREQUENCY, capacitances
    at the mode's HIGH_FREQUENCY, each with every other node held. A device's
    gate sees only its overlap to the drain, while the drain takes a share of the
    channel charge that the gate controls, so the couplings at the pair, the
    mirror output and the driver are one-way parts beside the overlaps.
    """
    i_tail: float           # tail current
    i_driver: float         # driver current, equal to the cascoded load's
    gm1: float              # one pair device
    gm3: float              # mirror diode, with the pair's drain conductance
    gm4: float              # mirror output
    g1: float               # conductance at first
    gm6: float              # driver
    g2: float               # conductance at stage, the driver's own behind the cascoded load
    gsw: float              # output switch
    slope_pair: float       # n UT of a pair device in weak inversion
    slope_mirror: float     # n UT of the mirror devices
    slope_driver: float     # n UT of the driver
    cin: float              # inp to ground, without the source
    cgs: float              # each pair device's channel against its source-gate voltage
    cgd: float              # the drain's share of cgs
    ctail: float            # common source to ground
    c3: float               # mirror to ground
    cm: float               # mirror to first, the mirror output's overlap
    cm_drain: float         # first's share of the mirror output's channel
    c1: float               # first to ground
    cfs: float              # first to stage beside the Miller branch, the driver's gate to drain
    cfs_drain: float        # stage's share of the driver's channel, beyond cfs
    c2: float               # at stage
    cso: float              # stage to out across the switch
    co: float               # at out: sampling capacitor, inn's gate, wiring
    rz: float               # Miller branch resistance, the switch's share included
    cc: float               # Miller capacitor


@dataclass(frozen=True)
class Supply:
    """Currents that 1 V on VDD drives into each held node."""
    frequency: float
    currents: dict


NODES = ("inp", "tail", "mirror", "first", "miller", "stage", "out")


def loop_from_admittances(y_low, y_high, omega, branch, currents, slopes):
    """A Loop from the follower's admittance columns.

    y_low and y_high map (node, driven node) to the current that the held node's
    source delivers for 1 V on the driven node. branch is the Miller branch's
    (rz, cc) from its own block simulation, slopes the weak-inversion n UT of the
    pair, mirror and driver devices.
    """
    rz, cc = branch
    yb = 1 / (rz + 1 / (1j * omega * cc))

    def g(node, driven):
        return y_low[node, driven].real

    def c(node, driven, less=0j):
        return (y_high[node, driven] - less).imag / omega

    # The common source moves by half of a gate's swing. Each gate's channel then
    # couples inp to inn at half of cgs, and each drain's capacitive transconductance
    # holds half of its own share beside a quarter of the common source's
    # capacitance to ground.
    cgs = -c("out", "inp") - c("inp", "out")
    cgd = c("mirror", "inp") - c("first", "inp")
    cm = -c("mirror", "first")
    cfs = -c("first", "stage", -yb)
    cso = -c("stage", "out")
    return Loop(
        i_tail=currents["input"],
        i_driver=currents["output"],
        gm1=g("first", "inp") - g("first", "out"),
        gm3=g("mirror", "mirror"),
        gm4=g("first", "mirror"),
        g1=g("first", "first"),
        gm6=g("stage", "first"),
        g2=g("stage", "stage") + g("stage", "out"),
        gsw=-g("stage", "out"),
        slope_pair=slopes["pair"],
        slope_mirror=slopes["mirror"],
        slope_driver=slopes["driver"],
        cin=c("inp", "inp") - cgs / 2,
        cgs=cgs,
        cgd=cgd,
        ctail=2 * (c("mirror", "inp") + c("first", "out")) - 2 * cgd,
        c3=c("mirror", "mirror") - cm,
        cm=cm,
        cm_drain=-c("first", "mirror") - cm,
        c1=c("first", "first", yb) - cfs - cm,
        cfs=cfs,
        cfs_drain=-c("stage", "first", -yb) - cfs,
        c2=c("stage", "stage", yb) - cfs - cso,
        cso=cso,
        co=c("out", "out") - cso - cgs / 2,
        rz=rz,
        cc=cc,
    )


def check_loop(loop, where):
    """Every parameter finite and the physical ones positive, or a ModelError naming the first that is not."""
    for name, value in asdict(loop).items():
        # the overlaps across the switch, the driver and the mirror output are small and may fit with either sign
        if not math.isfinite(value) or value <= 0 and name not in ("cfs", "cso", "cm"):
            raise ModelError(f"{where}: {name} = {value:g} from the block simulations")
    return loop


# SETTLING
# Slewing and linear settling come out of one set of node equations, those of the
# Miller-compensated two-stage amplifier (Design of Two Stage Ultra Low Power CMOS
# Operational Transconductance Amplifier (OTA) Using 180 nm Technology, section III)
# with its nulling resistor. The pair, the mirror and the driver run near weak
# inversion, each about its operating point on the charge-based EKV relation
# between its controlling voltage and the normalized inversion charge q at its
# source, V / (n UT) = 2 q + ln q + constant, with I proportional to q^2 + q. The
# measured transconductance fixes q at the operating point, and the device's own
# weak-inversion n UT the scale. Once the common source has settled the pair's
# output is then near I_tail tanh(vid / (2 n UT)), and past a few n UT of error it
# slews at I_tail into Cc. The driver cannot carry less than no current, which
# bounds a rising output at the load current into CL and Cc.
#
# A device's channel charge follows the same q, so that the pair device that turns
# off gives up a bounded charge rather than the small-signal capacitance times the
# whole step. The gate supplies the charge, and the source and drain take it in the
# ratio of the measured shares.

def channel_capacitance(q):
    """Intrinsic gate capacitance in saturation at normalized inversion charge q,
    as a fraction of the oxide's."""
    return q * (2 * q + 3) / (3 * (1 + q) ** 2)


def inversion(current, transconductance, slope, voltage):
    """(dI / I0, C / C0) of a device carrying current with transconductance at its
    operating point when its controlling voltage moves by voltage: the change of its
    current and its channel capacitance, each as a fraction of the operating point's.
    A device whose transconductance reaches current / slope is in weak inversion,
    where both follow the exponential."""
    q0 = current / (transconductance * slope) - 1
    if q0 < WEAK_INVERSION:
        exponent = min(voltage * transconductance / current, 40.0)
        return math.expm1(exponent), math.exp(exponent)
    # 2 q + ln q = x is q = W(2 e^x) / 2 with Lambert's W; Newton steps on the
    # change of q keep small moves exact
    target = min(max(voltage / slope, -100.0), 40.0)
    x = 2 * q0 + math.log(q0) + target
    change = float(lambertw(2 * math.exp(x)).real) / 2 - q0
    if abs(change) < q0 / 2:
        for _ in range(2):
            change -= (2 * change + math.log1p(change / q0) - target) / (2 + 1 / (q0 + change))
    q = q0 + change
    return change * (q + q0 + 1) / (q0 * q0 + q0), channel_capacitance(q) / channel_capacitance(q0)


def device_states(p, x, inn=None):
    """inversion() of the inverting and the non-inverting pair device, the mirror and the driver at state x."""
    inp, tail, mirror, first = x[:4]
    inn = x[6] if inn is None else inn
    half = 0.5 * p.i_tail
    return (inversion(half, p.gm1, p.slope_pair, tail - inn),
            inversion(half, p.gm1, p.slope_pair, tail - inp),
            inversion(half, p.gm3, p.slope_mirror, mirror),
            inversion(p.i_driver, p.gm6, p.slope_driver, first))


def capacitance_matrix(p, broken=False, channels=(1.0, 1.0, 1.0, 1.0)):
    """The capacitive currents that leave each node of NODES for d/dt of each node's
    voltage, and with broken a last row and column for inn, which carries the gate
    of the inverting device. channels scales the channel charges of the inverting
    and the non-inverting pair device, the mirror output and the driver."""
    index = {node: k for k, node in enumerate(NODES + ("inn",))}
    c = np.zeros((8, 8))

    def between(a, b, value):
        c[index[a], index[a]] += value
        c[index[b], index[b]] += value
        c[index[a], index[b]] -= value
        c[index[b], index[a]] -= value

    def draws(node, plus, minus, value):
        """node feeds a channel charge of value times the voltage from minus to plus"""
        c[index[node], index[plus]] += value
        if minus:
            c[index[node], index[minus]] -= value

    for node, value in (("inp", p.cin), ("tail", p.ctail), ("mirror", p.c3), ("first", p.c1),
                        ("stage", p.c2), ("out", p.co)):
        c[index[node], index[node]] += value
    c[index["miller"], index["miller"]] = p.cc

    # PAIR CHANNELS
    share = p.cgd / p.cgs if p.cgs else 0.0
    for (gate, drain), scale in zip((("inn", "mirror"), ("inp", "first")), channels):
        channel = p.cgs * scale
        draws(gate, "tail", gate, -channel)
        draws("tail", "tail", gate, (1 - share) * channel)
        draws(drain, "tail", gate, share * channel)

    # OVERLAPS AND DRAIN SHARES
    between("mirror", "first", p.cm)
    draws("first", "mirror", None, -p.cm_drain * channels[2])
    between("first", "stage", p.cfs)
    draws("stage", "first", None, -p.cfs_drain * channels[3])
    between("stage", "out", p.cso)
    if broken:
        return c
    joined = np.vstack([np.eye(7), np.eye(7)[6]])
    return joined.T @ c @ joined


def node_currents(p, x, drive, inn=None, stage_current=None, states=None):
    """Currents into each node of NODES, as deviations from the final operating point.
    inn is out unless the loop is broken. stage_current, if given, is the current that
    the stage's own conductance draws for a deviation of the stage voltage. states,
    if given, are the device_states() at x."""
    inp, tail, mirror, first, miller, stage, out = x
    inverting, noninverting, diode, driver = states or device_states(p, x, inn)
    half = 0.5 * p.i_tail
    i1 = half * inverting[0]
    i2 = half * noninverting[0]
    mirrored = half * diode[0] * p.gm4 / p.gm3
    branch = (first - stage - miller) / p.rz
    drawn = p.g2 * stage if stage_current is None else stage_current(stage)
    return np.array([
        (drive - inp) / SOURCE_RESISTANCE,
        -i1 - i2,
        i1 - half * diode[0],
        i2 - mirrored - p.g1 * first - branch,
        branch,
        branch - p.i_driver * driver[0] - drawn - p.gsw * (stage - out),
        p.gsw * (stage - out),
    ])


def jacobian(p, x=None, drive=0.0, stage_current=None):
    """d(node currents)/d(node voltages) about the state x (the final operating point
    by default), and d/d(inn) with inn held apart from out."""
    base = np.zeros(8)
    if x is not None:
        base[:7], base[7] = x, x[6]
    nudge = 1e-7
    columns = []
    for k in range(8):
        up, down = base.copy(), base.copy()
        up[k] += nudge
        down[k] -= nudge
        columns.append((node_currents(p, up[:7], drive, up[7], stage_current)
                        - node_currents(p, down[:7], drive, down[7], stage_current)) / (2 * nudge))
    matrix = np.array(columns).T
    return matrix[:, :7], matrix[:, 7]


def closed_jacobian(p, x=None, drive=0.0, stage_current=None):
    """The Jacobian with inn tied to out, as the follower has it."""
    open_loop, inn = jacobian(p, x, drive, stage_current)
    open_loop[:, 6] += inn
    return open_loop


def rest_state(p, drive, stage_current=None):
    """The operating point for a constant drive, by Newton steps from the final one."""
    x = np.zeros(7)
    for _ in range(50):
        currents = node_currents(p, x, drive, stage_current=stage_current)
        move = np.linalg.solve(closed_jacobian(p, x, drive, stage_current), -currents)
        x = x + move
        if np.max(np.abs(move)) < 1e-9:
            return x
    raise ModelError(f"no operating point for a drive of {drive:g} V")


@dataclass(frozen=True)
class Driver:
    """The driver's gate-drain capacitance, its drain's share of the channel and the
    stage's conductance against the stage voltage, interpolated between the loops'
    levels. The cascode makes the load an almost ideal source, so the stage's
    conductance is the driver's own. All three grow as the driver nears triode at
    the bottom of the range, so an edge slews against their mid-range values and
    settles against their final ones."""
    levels: tuple
    cgd: tuple
    drain: tuple
    conductance: tuple

    @classmethod
    def from_loops(cls, loops):
        levels = tuple(sorted(loops))
        return cls(levels, tuple(loops[level].cfs for level in levels), tuple(loops[level].cfs_drain for level in levels),
                   tuple(loops[level].g2 for level in levels))

    def gate_drain(self, volts):
        return float(np.interp(volts, self.levels, self.cgd))

    def drain_share(self, volts):
        return float(np.interp(volts, self.levels, self.drain))

    def current(self, volts):
        """The integral of the conductance from the lowest level to volts, with the
        end conductances carried on outside the levels."""
        levels, conductance = np.array(self.levels), np.array(self.conductance)
        below = volts < levels[0]
        span = np.clip(volts, levels[0], levels[-1])
        inside = levels < span
        edges = np.append(levels[inside], span)
        values = np.interp(edges, levels, conductance)
        total = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(edges)))
        if below:
            return conductance[0] * (volts - levels[0])
        return total + conductance[-1] * max(volts - levels[-1], 0.0)


def step_response(p, step, driver=None, level=0.0, t_end=WINDOW, t_start=EDGE_START):
    """(time, out) after the drive moves by step to the final level along the bench's edge.
    driver, if given, carries the stage-dependent parts; level is the final level."""
    stage_current = None
    if driver is not None:
        at_level = driver.current(level)

        def stage_current(stage):
            return driver.current(level + stage) - at_level

    def drive(t):
        return -step + step * min(max((t - t_start) / EDGE, 0.0), 1.0)

    def slope(t, x):
        states = device_states(p, x)
        currents = node_currents(p, x, drive(t), stage_current=stage_current, states=states)
        at = p if driver is None else replace(p, cfs=driver.gate_drain(level + x[5]),
                                              cfs_drain=driver.drain_share(level + x[5]))
        return np.linalg.solve(capacitance_matrix(at, channels=[state[1] for state in states]), currents)

    time = np.linspace(0, t_end, 20001)
    solution = solve_ivp(slope, (0, t_end), rest_state(p, -step, stage_current), method="LSODA", t_eval=time,
                         max_step=t_end / 5000, rtol=1e-7, atol=1e-9)
    if not solution.success or not np.all(np.isfinite(solution.y)):
        raise ModelError(f"the node equations did not integrate: {solution.message}")
    return solution.t, solution.y[6]


def settling_time(p, step, driver=None, level=0.0, band=measure.BAND, t_end=WINDOW):
    """Settling time (s) of a step to within band of its final value, from the drive's midpoint."""
    time, out = step_response(p, step, driver, level, t_end)
    return measure.settling_time(time, out, EDGE_START + EDGE / 2, time[-1], band)


def settle_figures(loops, step=HIGH_LEVEL - LOW_LEVEL):
    """Model settling (ns) of the rising edge with the loop at its final 0.6 V and
    of the falling edge with the loop at its final 0.1 V."""
    driver = Driver.from_loops(loops)
    return {
        "rise_ns": settling_time(loops[HIGH_LEVEL], step, driver, HIGH_LEVEL) * 1e9,
        "fall_ns": settling_time(loops[LOW_LEVEL], -step, driver, LOW_LEVEL) * 1e9,
    }


def settle_error_pct(model, transistors):
    """The worse of rise and fall of |model - transistors| / transistors, in percent."""
    return max(abs(model[edge] - transistors[edge]) / transistors[edge] * 100 for edge in ("rise_ns", "fall_ns"))


# LOOP GAIN AND SUPPLY REJECTION

def loop_gains(p, frequencies):
    """Loop gain of the follower broken at inn at each frequency: minus out's response to 1 V on inn."""
    open_loop, inn = jacobian(p)
    capacitance = capacitance_matrix(p, broken=True)
    gains = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        system = s * capacitance[:7, :7] - open_loop
        gains.append(-np.linalg.solve(system, inn - s * capacitance[:7, 7])[6])
    return np.array(gains)


def unity_gain(p, start=1e3, stop=1e9):
    """(frequency, phase margin in degrees) where the loop gain crosses unity."""
    frequencies = np.logspace(math.log10(start), math.log10(stop), 2001)
    gains = loop_gains(p, frequencies)
    above = np.flatnonzero(np.abs(gains) >= 1)
    if not above.size or above[-1] == len(frequencies) - 1:
        raise ModelError("the model's loop gain does not cross unity between 1 kHz and 1 GHz")
    k = above[-1]
    a, b = math.log(abs(gains[k])), math.log(abs(gains[k + 1]))
    fraction = a / (a - b)
    crossing = frequencies[k] * (frequencies[k + 1] / frequencies[k]) ** fraction
    phase = np.degrees(np.unwrap(np.angle(gains)))
    return crossing, 180 + float(np.interp(fraction, [0, 1], phase[k:k + 2]))


def psrr_db(p, supply):
    """Closed-loop rejection from VDD: out for the currents that the supply drives into each node."""
    system = 2j * math.pi * supply.frequency * capacitance_matrix(p) - closed_jacobian(p)
    injected = np.array([supply.currents.get(node, 0j) for node in NODES], dtype=complex)
    return -20 * math.log10(abs(np.linalg.solve(system, injected)[6]))


# OFFSET
# Pelgrom's law with the kit's own mismatch coefficients: sigma(VT) = A_VT / sqrt(W L)
# for each device, the mirror's share referred to the input by gm3 / gm1.

def mismatch_coefficient(device, root=None):
    """A_VT (V um) of a kit device from its models_global card."""
    path = Path(root or os.environ.get("PDK_ROOT", "")) / MISMATCH_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"cannot read the kit's mismatch card {path}: {error.strerror}") from None
    found = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*(\S+)", text)
    if not found:
        raise ModelError(f"{path} has no mismatch coefficient for {device}")
    return float(found[1])


def schematic_devices(path, names):
    """{name: (kit device, its size parameters)} for the named devices of a cell's schematic."""
    devices = {}
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0] in names:
            devices[words[0]] = (words[5], [word for word in words[6:] if "=" in word])
    if missing := [name for name in names if name not in devices]:
        raise ModelError(f"{path}: no device {', '.join(missing)}")
    return devices


def device_areas(path=INPUT_STAGE):
    """W L (um2) of each named device of the input stage's schematic."""
    areas = {}
    for name, (_, sizes) in schematic_devices(path, PAIR + MIRROR).items():
        size = dict(word.split("=", 1) for word in sizes)
        areas[name] = float(size["w"]) * float(size["l"])
    return areas


def offset_sigma(p, areas, a_pair, a_mirror):
    """Input offset sigma (V) of the pair and the mirror."""
    pair = math.hypot(*(a_pair / math.sqrt(areas[name]) for name in PAIR))
    mirror = math.hypot(*(a_mirror / math.sqrt(areas[name]) for name in MIRROR)) * p.gm3 / p.gm1
    return math.hypot(pair, mirror)


# NOISE
# The channel noise of a device near weak inversion is shot noise, 2 q I_D. The
# pair's and the mirror's four devices carry I_tail / 2 each and reach the input
# through gm1. The flicker part of the input stage follows 1/f^alpha, with its
# level and slope taken from the input stage's own density at two low frequencies.

def thermal_density(p):
    """Input-referred channel noise (V^2/Hz) of the pair and the mirror."""
    return 4 * 2 * CHARGE * (p.i_tail / 2) / p.gm1**2


def noise_density(p, flicker, frequency=NOISE_FREQUENCY):
    """Input-referred noise (V/rtHz) at frequency: channel noise plus the flicker part.
    flicker holds two (frequency, density) points of the input stage."""
    thermal = thermal_density(p)
    (low, at_low), (high, at_high) = flicker
    excess_low, excess_high = at_low**2 - thermal, at_high**2 - thermal
    if not excess_low > excess_high > 0:
        raise ModelError(f"the input stage's noise at {low:g} and {high:g} Hz shows no flicker part above "
                         f"{math.sqrt(thermal) * 1e9:.3g} nV/rtHz of channel noise")
    alpha = math.log(excess_low / excess_high) / math.log(high / low)
    return math.sqrt(thermal + excess_low * (low / frequency) ** alpha)


# BLOCK SIMULATIONS

def follower_lines(mode, top=TOP, inn="out"):
    """The top level's blocks and route loads as a unity-gain follower, with the
    input and output stages fed through their own ammeters, boost low and the
    inverting input on the net inn."""
    text = Path(top).read_text()
    body = re.search(r"(?ims)^\.subckt\s+thabu\s+(.*?)$(.*?)^\.ends", text)
    if not body:
        raise ModelError(f"{top}: no subcircuit thabu")
    ports = body[1].split()
    nets = {"vss": "0", "inn": inn, "en": "vdd", "fast": "vdd" if mode == "fast" else "0", "boost": "0"}
    if ports != ["vdd", "vss", "inp", "inn", "out", "iref", "en", "fast", "boost"]:
        raise ModelError(f"{top}: unexpected ports {' '.join(ports)}")
    lines, fed = [], set()
    for line in body[2].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        name, cell = words[0], words[-1]
        if name[0].lower() not in "xc":
            raise ModelError(f"{top}: unexpected element {name}")
        last = -1 if name[0].lower() == "x" else 3
        nodes = [nets.get(node, node) for node in words[1:last]]
        if cell in ("thabu_input", "thabu_output"):
            supply = "vdd_" + cell.split("_")[1]
            nodes = [supply if node == "vdd" else node for node in nodes]
            fed.add(cell)
        lines.append(" ".join([name, *nodes, *words[last:]]))
    if fed != {"thabu_input", "thabu_output"}:
        raise ModelError(f"{top}: the input and output stages are not both instantiated")
    return lines


def common_source(mode, top=TOP):
    """The follower deck's name of the pair's common source, inside the input stage."""
    stage = next(line.split()[0] for line in follower_lines(mode, top) if line.split()[-1] == "thabu_input")
    return f"{stage.lower()}.tail"


def follower_deck(level, mode, header, netlist):
    """Operating point and admittance columns of the follower at one input level."""
    held = "\n".join(f"Vhold_{node} hold_{node} 0 dc 0 ac 0\nChold_{node} hold_{node} {node} 1" for node in FORCED)
    runs = []
    for driven in (*FORCED, "vdd"):
        source = "Vdd" if driven == "vdd" else f"Vhold_{driven}"
        currents = " ".join(f"i(vhold_{node})" for node in FORCED)
        runs.append(f"alter {source} acmag=1\n{SWEEP}\nwrdata drive_{driven}.dat {currents}\nalter {source} acmag=0")
    return f"""* THABU model: follower from its blocks at {level} V, {mode} mode
.include "{header}"
.include "{netlist}"
.param iref=1u

Vdd vdd 0 dc {{vdd}} ac 0
Vdd_input vdd vdd_input 0
Vdd_output vdd vdd_output 0
Iref iref 0 {{iref}}
Vdrive drive 0 {level}
Rsource drive inp {SOURCE_RESISTANCE:g}
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
{chr(10).join(follower_lines(mode))}

* HELD NODES
* one farad to a source holds a node for AC only, so the loop still sets every DC level
{held}

.control
op
print v(inp) v(mirror) v(first) v(stage) v(out) v({common_source(mode)}) i(vdd_input) i(vdd_output)
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def route_loads(nets, mode):
    """The top level's route loads on any of nets."""
    return [line for line in follower_lines(mode)
            if line[0].lower() == "c" and any(net in line.split()[1:3] for net in nets)]


def block_lines(mode, cells):
    """The top level's instances of cells, as the follower has them."""
    return [line for line in follower_lines(mode) if line[0].lower() == "x" and line.split()[-1] in cells]


def miller_deck(first, stage, mode, header, netlist):
    """The Miller branch between first and stage, with the bias and the switches that
    short its low-mode and boost segments wired as in the top level."""
    return f"""* THABU model: Miller branch at first {first:.6f} V, stage {stage:.6f} V, {mode} mode
.include "{header}"
.include "{netlist}"

Vdd vdd 0 {{vdd}}
Iref iref 0 1u
Vfirst first 0 dc {first:.6f} ac 1
Vstage stage 0 dc {stage:.6f}
{chr(10).join(block_lines(mode, ("thabu_bias", "thabu_miller", "thabu_switch")))}
{chr(10).join(route_loads(("rmid", "tap"), mode))}

.control
{SWEEP}
set wr_singlescale
set wr_vecnames
wrdata branch.dat i(vstage)
.endc
.end
"""


def devices_deck(op, level, mode, header):
    """The pair, mirror and driver devices of the schematics alone, each with its drain
    and source where the follower holds them and its gate swept, for their
    weak-inversion slopes."""
    terminals = {"pair": "pair_gate pair_source vdd", "mirror": "sweep 0 0", "driver": "sweep 0 0"}
    lines = []
    for name, path, device in DEVICES:
        kit, sizes = schematic_devices(path, (device,))[device]
        lines.append(f"X{name} {name}_drain {terminals[name]} {kit} {' '.join(sizes)}")
    return f"""* THABU model: device slopes at {level} V, {mode} mode
.include "{header}"

Vdd vdd 0 {{vdd}}
Vsweep sweep 0 0

* PAIR DEVICE
* the gate sits the sweep below the common source, with the body on vdd as in the input stage
Vpair_source pair_source 0 {op["common_source"]:.6f}
Epair_gate pair_gate pair_source sweep 0 -1
Vpair pair_drain 0 {op["v(first)"]:.6f}
{lines[0]}

* MIRROR AND DRIVER
Vmirror mirror_drain 0 {op["v(mirror)"]:.6f}
{lines[1]}
Vdriver driver_drain 0 {op["v(stage)"]:.6f}
{lines[2]}

.control
dc Vsweep 0 1.2 0.002
set wr_singlescale
set wr_vecnames
wrdata devices.dat i(vpair) i(vmirror) i(vdriver)
.endc
.end
"""


def device_slopes(folder):
    """{'pair', 'mirror', 'driver'}: n UT (V) of each device, the inverse of its peak
    gm / ID over the sweep above WEAK_CURRENT."""
    path = Path(folder) / "devices.dat"
    try:
        sweep, *currents = measure.read_columns(path, 4)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    slopes = {}
    for (name, _, _), current in zip(DEVICES, currents):
        magnitude = np.abs(current)
        rate = np.gradient(np.log(np.maximum(magnitude, WEAK_CURRENT)), sweep)
        above = (magnitude > WEAK_CURRENT) & np.isfinite(rate)
        if above.sum() < 3 or not np.max(rate[above]) > 0:
            raise ModelError(f"{path}: the {name} device carries no current above {WEAK_CURRENT:g} A over the sweep")
        slopes[name] = 1 / float(np.max(rate[above]))
    return slopes


def admittance_columns(folder):
    """{(node, driven): complex array} and the frequencies, from the follower's wrdata files."""
    columns, frequencies = {}, None
    for driven in (*FORCED, "vdd"):
        path = Path(folder) / f"drive_{driven}.dat"
        try:
            names, table = measure.read_table(path)
        except MeasureError as error:
            raise ModelError(str(error)) from None
        expected = ["frequency"] + [f"i(vhold_{node})" for node in FORCED for _ in "ri"]
        if names != expected:
            raise ModelError(f"{path}: columns {names}, expected {expected}")
        if frequencies is None:
            frequencies = table[:, 0]
        elif not np.array_equal(frequencies, table[:, 0]):
            raise ModelError(f"{path}: frequencies differ from the other runs")
        for k, node in enumerate(FORCED):
            # the held node's source delivers minus the current into its + terminal
            columns[node, driven] = -(table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k])
    return frequencies, columns


def at_frequency(frequencies, columns, frequency):
    """Every column at one swept frequency."""
    index = np.flatnonzero(np.isclose(frequencies, frequency, rtol=1e-6))
    if not index.size:
        raise ModelError(f"the sweep has no point at {frequency:g} Hz")
    return {key: complex(values[index[0]]) for key, values in columns.items()}


def printed_values(text, names):
    """The values that ngspice printed as 'name = number', for each name asked."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise ModelError(f"ngspice printed {name} {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ModelError(f"ngspice printed {name} = {found[0]!r}") from None
    return values


def run_ngspice(deck_path):
    """Run one deck in its own folder; its log, or a ModelError if ngspice failed."""
    deck_path = Path(deck_path)
    log = deck_path.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    problems = [line for line in text.splitlines()
                if re.search(r"(?i)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                             r"could not find a valid modelname|unable to open|no such vector", line)]
    if done.returncode != 0 or problems:
        raise ModelError(f"{log}: ngspice failed: {(problems or ['exit status %d' % done.returncode])[0].strip()}")
    if "Transient op finished" in text:
        raise ModelError(f"{log}: the operating point converged only through the transient fallback")
    return text


def miller_branch(folder, omega):
    """(rz, cc) of the Miller branch from its block simulation."""
    path = Path(folder) / "branch.dat"
    try:
        frequencies, real, imaginary = measure.read_columns(path, 3)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    index = np.flatnonzero(np.isclose(frequencies, omega / (2 * math.pi), rtol=1e-6))
    if not index.size:
        raise ModelError(f"{path}: no point at {omega / (2 * math.pi):g} Hz")
    # i(vstage) is the branch current arriving at stage for 1 V on first
    impedance = 1 / complex(real[index[0]], imaginary[index[0]])
    return impedance.real, -1 / (omega * impedance.imag)


def block_parameters(folder, level, mode, header, netlist):
    """Loop and Supply at one input level from the follower, Miller and device block simulations."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "follower.sp"
    deck.write_text(follower_deck(level, mode, header, netlist))
    op = operating_point(run_ngspice(deck), mode)
    branch_deck = folder / "miller.sp"
    branch_deck.write_text(miller_deck(op["v(first)"], op["v(stage)"], mode, header, netlist))
    run_ngspice(branch_deck)
    slope_deck = folder / "devices.sp"
    slope_deck.write_text(devices_deck(op, level, mode, header))
    run_ngspice(slope_deck)
    return read_parameters(folder, level, mode)


def operating_point(text, mode="fast"):
    """The follower's printed operating point, with its common source under 'common_source'."""
    tail = f"v({common_source(mode)})"
    op = printed_values(text, ["v(first)", "v(stage)", "v(mirror)", "v(out)", "v(inp)", tail,
                               "i(vdd_input)", "i(vdd_output)"])
    op["common_source"] = op.pop(tail)
    return op


def read_parameters(folder, level, mode):
    """Loop, Supply and systematic offset from the block simulations already in folder."""
    folder = Path(folder)
    try:
        op = operating_point((folder / "follower.log").read_text(), mode)
    except OSError as error:
        raise ModelError(f"cannot read {folder / 'follower.log'}: {error.strerror}") from None
    frequencies, columns = admittance_columns(folder)
    high = HIGH_FREQUENCY[mode]
    omega = 2 * math.pi * high
    branch = miller_branch(folder, omega)

    currents = {"input": op["i(vdd_input)"], "output": op["i(vdd_output)"]}
    loop = loop_from_admittances(at_frequency(frequencies, columns, LOW_FREQUENCY),
                                 at_frequency(frequencies, columns, high), omega, branch, currents,
                                 device_slopes(folder))
    supplies = []
    for _, frequency in PSRR_FREQUENCIES:
        held = at_frequency(frequencies, columns, frequency)
        # the network takes from each node what its holding source delivers
        supplies.append(Supply(frequency, {node: -held[node, "vdd"] for node in FORCED}))
    systematic = op["v(out)"] - op["v(inp)"]
    return check_loop(loop, f"{mode} mode at {level} V"), supplies, systematic


def step_deck(header, netlist, mode="fast", top=TOP):
    """The whole buffer on transistors: the settle bench's steps, 0.1 to 0.6 V and back,
    with windows ten times as long in low mode."""
    scale = WINDOWS[mode] / WINDOW
    rise, fall, stop = 500e-9 * scale, 1500e-9 * scale, 2500e-9 * scale
    return f"""* THABU model: transistor steps beside the model, {mode} mode
.include "{header}"
.include "{netlist}"
.include "{top}"

Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Vfast fast 0 {"{vdd}" if mode == "fast" else 0}
Vboost boost 0 0
Iref iref 0 1u
Vdrive drive 0 pwl(0 0.1 {rise:g} 0.1 {rise + EDGE:g} 0.6 {fall:g} 0.6 {fall + EDGE:g} 0.1)
Rsource drive inp {SOURCE_RESISTANCE:g}
XCload out 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xdut vdd 0 inp out out iref en fast boost thabu

.control
save v(drive) v(out)
tran {0.2e-9 * scale:g} {stop:g} 0 {0.5e-9 * scale:g}
set wr_singlescale
set wr_vecnames
wrdata steps.dat v(drive) v(out)
.endc
.end
"""


def noise_deck(level, header, netlist):
    """The blocks of the top level with the loop opened at inn and stage held, for the
    input stage's input-referred noise at low frequency."""
    return f"""* THABU model: input stage noise at {level} V
.include "{header}"
.include "{netlist}"

Vdd vdd 0 {{vdd}}
Vdd_input vdd vdd_input 0
Vdd_output vdd vdd_output 0
Iref iref 0 1u
Vinp inp 0 dc {level} ac 1
{chr(10).join(follower_lines("fast", inn="inn"))}

* stage drives inn at DC only and is held for AC
Rservo stage inn 1e9
Cservo inn 0 1
Chold stage 0 1

.control
option sparse
noise v(first) Vinp dec 10 10 1meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
"""


def flicker_points(folder, frequencies=FLICKER_FREQUENCIES):
    """(frequency, input-referred density in V/rtHz) of the input stage's noise run at each frequency."""
    path = Path(folder) / "noise.dat"
    try:
        swept, density = measure.read_columns(path, 2)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    points = []
    for frequency in frequencies:
        index = np.flatnonzero(np.isclose(swept, frequency, rtol=1e-6))
        if not index.size or not density[index[0]] > 0:
            raise ModelError(f"{path}: no noise density at {frequency:g} Hz")
        points.append((frequency, float(density[index[0]])))
    return tuple(points)


# SWEEPS

def level_loops(folder, levels, mode, header, netlist):
    """{level: Loop} from the block simulations at each level, each in its own folder."""
    return {level: block_parameters(Path(folder) / f"{mode}_{level:g}", level, mode, header, netlist)[0]
            for level in levels}


def step_settling(loops, start, final, mode="fast"):
    """Model settling time (s) from start to final, with the loop at final and the
    driver's stage-dependent parts spanning every level of loops."""
    return settling_time(loops[final], final - start, Driver.from_loops(loops), final, t_end=WINDOWS[mode])


def transistor_steps(folder, header, netlist, mode="fast"):
    """The transistor steps 0.1 to 0.6 V and back: {'rise_ns', 'fall_ns'}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "steps.sp").write_text(step_deck(header, netlist, mode))
    run_ngspice(folder / "steps.sp")
    try:
        return measure.settle_figures(*measure.read_columns(folder / "steps.dat", 3))
    except MeasureError as error:
        raise ModelError(f"transistor steps: {error}") from None


def psrr_spectrum(p, folder):
    """(frequencies, PSRR in dB) of the model, with the supply's injections from a level's follower run."""
    frequencies, columns = admittance_columns(folder)
    rejection = [psrr_db(p, Supply(f, {node: -columns[node, "vdd"][k] for node in FORCED}))
                 for k, f in enumerate(frequencies)]
    return frequencies, np.array(rejection)


# BENCH

def corner_environment():
    """Header, netlist and run folder that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; the model bench runs under signoff") from None


def run_bench(header, netlist, folder, mode="fast"):
    """Every figure of the model bench, as an ordered dict."""
    folder = Path(folder)
    levels = (LOW_LEVEL, MID_LEVEL, HIGH_LEVEL)
    steps = folder / "transistors"
    steps.mkdir(parents=True, exist_ok=True)
    (steps / "steps.sp").write_text(step_deck(header, netlist))
    noise = folder / "noise"
    noise.mkdir(parents=True, exist_ok=True)
    (noise / "noise.sp").write_text(noise_deck(MID_LEVEL, header, netlist))

    # the transistor steps run beside the block simulations
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor_run = pool.submit(run_ngspice, steps / "steps.sp")
        results = {level: block_parameters(folder / f"level_{level:g}", level, mode, header, netlist) for level in levels}
        run_ngspice(noise / "noise.sp")
        transistor_run.result()

    loops = {level: result[0] for level, result in results.items()}
    supplies, systematic = results[MID_LEVEL][1], results[MID_LEVEL][2]
    try:
        transistors = measure.settle_figures(*measure.read_columns(steps / "steps.dat", 3))
    except MeasureError as error:
        raise ModelError(f"transistor steps: {error}") from None
    model = settle_figures(loops)

    areas = device_areas()
    sigma = offset_sigma(loops[MID_LEVEL], areas, mismatch_coefficient("pfet_01v8_lvt"),
                         mismatch_coefficient("nfet_01v8_lvt"))
    flicker = flicker_points(noise)
    figures = {
        "settle_error_pct": settle_error_pct(model, transistors),
        "settle_rise_ns": model["rise_ns"],
        "settle_fall_ns": model["fall_ns"],
        "transistor_rise_ns": transistors["rise_ns"],
        "transistor_fall_ns": transistors["fall_ns"],
        "offset_sigma_mv": sigma * 1e3,
        "offset_systematic_mv": systematic * 1e3,
        "noise_100k_nv": noise_density(loops[MID_LEVEL], flicker) * 1e9,
    }
    for (name, _), supply in zip(PSRR_FREQUENCIES, supplies):
        figures[name] = psrr_db(loops[MID_LEVEL], supply)
    for level in levels:
        ugb, margin = unity_gain(loops[level])
        label = f"{level:g}".replace("0.", "0v")
        figures[f"ugb_{label}_mhz"] = ugb / 1e6
        figures[f"pm_{label}_deg"] = margin
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["bench"]:
        print("usage: python3 -m thabu.model bench", file=sys.stderr)
        return 2
    try:
        figures = run_bench(*corner_environment())
    except (ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model: {name} is not a number", file=sys.stderr)
            return 1
        print(f"{name} = {measure.format_number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
