"""THABU sizing: the two-stage Miller procedure, with devices from gm/ID tables.

``python3 -m thabu.size`` prints the size table (markdown) for both modes.
The netlists in cells/ are written by hand from it.

The system figures follow the procedure of "Design of Two Stage Ultra Low
Power CMOS Operational Transconductance Amplifier (OTA) Using 180 nm
Technology", section III, with THABU's own ratios (architecture, "Sizing
procedure"): Cc = 0.5 CL where the paper's equation 2 takes 0.2 CL, gm1 with
GBW in hertz, gm6 = 12 gm1, and a nulling resistor that puts the zero at three
times the unity-gain frequency.  The square-law sizing of the paper's
equations 5 to 8 and 10 to 11 is replaced by lookups in the gm/ID tables that
``python3 -m thabu.gmid`` makes from the kit's models.

Units: SI everywhere, except W, L (um), areas (um2) and current densities
(A/um), as in the tables.  Poles and zeros are in rad/s unless named _hz.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field

from thabu import gmid

TWO_PI = 2 * math.pi

# ---------------------------------------------------------------- targets
CL = 2.1e-12  # 2 pF sampling capacitor plus wiring and the load's drain
CC_RATIO = 0.5  # Cc / CL (the paper's equation 2 uses 0.2)
CC_STEP = 0.25e-12  # Cc rounded to this grid: 1.05 pF -> 1.0 pF
SLEW_RATE = 10e6  # V/s, inside the amplifier (I_tail / Cc)
GBW = 16e6  # Hz, unity-gain frequency target
GM6_RATIO = 12  # gm6 / gm1, at least 10 by the paper's equation 9
GM_ID_DRIVER = 20.0  # driver gm/ID: VDsat near 4 UT at 0.1 V out
C1 = 0.55e-12  # first-stage output node budget (driver gate, drains, wiring)
ZERO_RATIO = 3  # LHP zero at ZERO_RATIO times the unity-gain frequency
LOW_MODE_DIV = 10  # low mode: every current divided by ten, Cc unchanged
I_UNIT = 1e-6  # PMOS unit source current in fast mode (= the reference)
I_REF = 1e-6  # reference current drawn out of iref

# offset budget: kit mismatch, sigma of VGS of one device, V um
AVT = {"pfet_01v8_lvt": 10.9e-3, "nfet_01v8_lvt": 5.5e-3}
PAIR_AREA = 90.0  # um2 per pair device
MIRROR_AREA = 45.0  # um2 per mirror device

PAIR = "pfet_01v8_lvt"
MIRROR = "nfet_01v8_lvt"
DRIVER = "nfet_01v8_lvt"
SOURCE = "pfet_01v8"

PAIR_LMIN = 0.35
MIRROR_GM_ID_MIN = 15.0
MIRROR_VGS_MAX_FF = 0.5  # V, at ff_hot
DRIVER_LENGTHS = (0.15, 0.2, 0.25)  # short, to keep C1 small
DRIVER_LENGTHS_SHOWN = (0.15, 0.2, 0.25, 0.35, 0.5, 0.75)
SOURCE_L = 1.0  # um, for output resistance
SOURCE_IC = 1.0

FINGER_W_MAX = 20.0  # um; fingers of at least 7 um stay in the tables' width bin
W_GRID = 0.01  # um

# supplies and input levels of the corners, for the headroom figures
SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
VIN_MIN, VIN_MID, VIN_MAX = 0.1, 0.35, 0.6


# ------------------------------------------- the procedure (section III)


def compensation_cap(cl: float, ratio: float = CC_RATIO, step: float | None = CC_STEP) -> float:
    """Cc = ratio x CL (the paper's equation 2 with ratio 0.2), on a grid."""
    cc = ratio * cl
    if step:
        cc = round(cc / step) * step
    return cc


def tail_current(sr: float, cc: float) -> float:
    """I5 = SR x Cc (equation 3)."""
    return sr * cc


def input_gm(gbw_hz: float, cc: float) -> float:
    """gm1 = 2 pi GBW Cc (equation 4, with GBW in hertz)."""
    return TWO_PI * gbw_hz * cc


def driver_gm(gm1: float, ratio: float = GM6_RATIO) -> float:
    """gm6 = ratio x gm1 (equation 9 asks for ratio >= 10)."""
    return ratio * gm1


def unity_gain(gm1: float, cc: float) -> float:
    """wu = gm1 / Cc (rad/s)."""
    return gm1 / cc


def second_pole(gm6: float, cc: float, c1: float, cl: float) -> float:
    """p2 = gm6 Cc / (C1 CL + Cc (C1 + CL)) (rad/s)."""
    return gm6 * cc / (c1 * cl + cc * (c1 + cl))


def nulling_resistor(gm1: float, gm6: float, zero_ratio: float = ZERO_RATIO) -> float:
    """Rz = 1/gm6 + 1/(zero_ratio gm1): the zero lands at zero_ratio x wu."""
    return 1 / gm6 + 1 / (zero_ratio * gm1)


def lhp_zero(rz: float, gm6: float, cc: float) -> float:
    """z = 1 / (Cc (Rz - 1/gm6)) (rad/s); left half plane when Rz > 1/gm6."""
    return 1 / (cc * (rz - 1 / gm6))


def rz_pole(rz: float, c1: float) -> float:
    """The pole of Rz with C1, 1 / (Rz C1) (rad/s)."""
    return 1 / (rz * c1)


def hz(w: float) -> float:
    return w / TWO_PI


def pair_offset_sigma(avt: float, area: float) -> float:
    """sigma of VGS1 - VGS2 = sqrt(2) A_VT / sqrt(W L)."""
    return math.sqrt(2) * avt / math.sqrt(area)


def mirror_offset_sigma(avt: float, area: float, gm3: float, gm1: float) -> float:
    """Mirror mismatch referred to the input: sqrt(2) A_VT / sqrt(W L) x gm3/gm1."""
    return pair_offset_sigma(avt, area) * gm3 / gm1


def rss(*xs: float) -> float:
    return math.sqrt(sum(x * x for x in xs))


# ------------------------------------------------------ device sizing


@dataclass
class Mos:
    """One sized device (or a bank of units) at one current."""

    role: str
    device: str
    w: float  # total, um
    l: float
    nf: int
    i_d: float  # A
    units: int = 0  # number of unit sources, 0 if not a unit bank
    note: str = ""
    op: dict = field(default_factory=dict)

    @property
    def area(self) -> float:
        return self.w * self.l

    @property
    def id_w(self) -> float:
        return self.i_d / self.w


def fingers(w: float, wmax: float = FINGER_W_MAX, even: bool = True) -> int:
    """Fewest fingers (even for a matched pair) with W per finger <= wmax."""
    nf = max(1, math.ceil(w / wmax - 1e-9))
    if even and nf % 2:
        nf += 1
    return nf


def on_grid(w: float, nf: int) -> float:
    """Total W with the finger width on the manufacturing grid."""
    return round(w / nf / W_GRID) * W_GRID * nf


def operating_point(device: str, w: float, l: float, i_d: float, corner: str = "tt",
                    vds: float = gmid.VDS_MAIN, vsb: float = 0.0) -> dict:
    """Small-signal figures of a W/L device at a drain current, from the tables."""
    j = i_d / w
    kw = dict(corner=corner, vds=vds, vsb=vsb)
    gm_id = gmid.gm_id_at(device, l, j, **kw)
    return {
        "gm_id": gm_id,
        "gm": gm_id * i_d,
        "gds": gmid.gds_per_id(device, l, id_w=j, **kw) * i_d,
        "vgs": gmid.vgs_at(device, l, id_w=j, **kw),
        "vdsat": gmid.vdsat_at(device, l, id_w=j, **kw),
        "vth": gmid.vth_at(device, l, id_w=j, **kw),
        "cgg": gmid.cgg_per_w(device, l, id_w=j, **kw) * w,
        "cdd": gmid.cdd_per_w(device, l, id_w=j, **kw) * w,
        "cjd": gmid.cjd_per_w(device, l, id_w=j, **kw) * w,
        "ic": gmid.inversion_coefficient(device, l, j, corner=corner),
    }


def _finish(m: Mos, even: bool = True) -> Mos:
    m.nf = fingers(m.w, even=even)
    m.w = on_grid(m.w, m.nf)
    m.op = operating_point(m.device, m.w, m.l, m.i_d)
    return m


def size_pair(i_d: float, gm_id: float, area: float, lmin: float = PAIR_LMIN) -> Mos:
    """Input device: W from the density at gm/ID, L (tabulated) for the area."""
    best = None
    for l in gmid.load(PAIR).lengths:
        if l < lmin - 1e-9:
            continue
        w = i_d / gmid.current_density(PAIR, l, gm_id)
        err = abs(math.log(w * l / area))
        if best is None or err < best[0]:
            best = (err, w, l)
    _, w, l = best
    return _finish(Mos("M1, M2 input pair (each)", PAIR, w, l, 0, i_d,
                       note=f"gm/ID {gm_id:.1f}, area near {area:g} um2"))


def size_mirror(i_d: float, area: float, gm_id_target: float) -> Mos:
    """Mirror load: W = area / L; pick the tabulated L whose gm/ID is nearest
    the pair's, with gm/ID >= MIRROR_GM_ID_MIN and VGS < MIRROR_VGS_MAX_FF at ff_hot."""
    best = None
    for l in gmid.load(MIRROR).lengths:
        w = area / l
        try:
            g = gmid.gm_id_at(MIRROR, l, i_d / w)
            v_ff = gmid.vgs_at(MIRROR, l, id_w=i_d / w, corner="ff_hot")
        except gmid.GmidError:
            continue
        if g < MIRROR_GM_ID_MIN or v_ff >= MIRROR_VGS_MAX_FF:
            continue
        err = abs(g - gm_id_target)
        if best is None or err < best[0]:
            best = (err, w, l)
    if best is None:
        raise gmid.GmidError("no mirror length meets gm/ID and the ff_hot VGS limit")
    _, w, l = best
    return _finish(Mos("M3, M4 mirror (each)", MIRROR, w, l, 0, i_d,
                       note=f"area near {area:g} um2, VGS < {MIRROR_VGS_MAX_FF} V at ff_hot"))


def driver_candidate(l: float, i_d: float, gm_id: float) -> Mos:
    w = i_d / gmid.current_density(DRIVER, l, gm_id)
    return _finish(Mos("M6 driver", DRIVER, w, l, 0, i_d, note=f"gm/ID {gm_id:.1f}, short L"),
                   even=False)


def size_driver(i_d: float, gm_id: float, lengths=DRIVER_LENGTHS) -> Mos:
    """Driver: the longest of the short lengths (best gain at 0.1 V out);
    its Cgg is reported against the C1 budget."""
    return driver_candidate(max(lengths), i_d, gm_id)


def size_unit_source(i_unit: float = I_UNIT, l: float = SOURCE_L, ic: float = SOURCE_IC) -> Mos:
    """PMOS unit source on vbp: W = L I / (IC Ispec) at tt."""
    w = l * i_unit / (ic * gmid.specific_current(SOURCE, l))
    w = round(w / W_GRID) * W_GRID
    m = Mos("unit source (1 finger)", SOURCE, w, l, 1, i_unit, units=1,
            note=f"IC {ic:g} at tt")
    m.op = operating_point(SOURCE, w, l, i_unit)
    return m


def source_bank(unit: Mos, units: int, role: str, note: str = "",
                current: float | None = None) -> Mos:
    """A bank of unit fingers: same finger W and L as the unit.  It carries
    units x the unit current unless another current is given."""
    i_d = unit.i_d * units if current is None else current
    m = Mos(role, unit.device, unit.w * units, unit.l, units, i_d, units=units, note=note)
    m.op = operating_point(m.device, m.w, m.l, m.i_d)
    return m


# ----------------------------------------------------------- the design


@dataclass
class Design:
    cc: float
    i_tail: float
    i_2: float
    gm1_target: float
    gm6_target: float
    pair: Mos
    mirror: Mos
    driver: Mos
    unit: Mos
    tail: Mos
    load: Mos
    bank_fast: Mos
    bank_low: Mos


def design() -> Design:
    cc = compensation_cap(CL)
    i_tail = tail_current(SLEW_RATE, cc)
    gm1 = input_gm(GBW, cc)
    gm6 = driver_gm(gm1)
    i_1 = i_tail / 2
    i_2 = round(gm6 / GM_ID_DRIVER / I_UNIT) * I_UNIT
    pair = size_pair(i_1, gm1 / i_1, PAIR_AREA)
    mirror = size_mirror(i_1, MIRROR_AREA, pair.op["gm_id"])
    driver = size_driver(i_2, gm6 / i_2)
    unit = size_unit_source()
    unit.role = "unit source (1 finger)"
    n_tail = round(i_tail / I_UNIT)
    n_load = round(i_2 / I_UNIT)
    tail = source_bank(unit, n_tail, "M5 tail", f"{n_tail} units")
    load = source_bank(unit, n_load, "M7 load", f"{n_load} units")
    bank_fast = source_bank(unit, 1, "Mb bias bank, fast mode", "1 unit carries iref",
                            current=I_REF)
    bank_low = source_bank(unit, LOW_MODE_DIV, "Mb bias bank, low mode",
                           f"{LOW_MODE_DIV} units share iref", current=I_REF)
    return Design(cc, i_tail, i_2, gm1, gm6, pair, mirror, driver, unit, tail, load,
                  bank_fast, bank_low)


def mode_figures(d: Design, div: float = 1.0, c1: float = C1, vin: float = VIN_MID,
                 vdd: float = SUPPLY["tt"]) -> dict:
    """System figures of one mode at tt: every current divided by div, Cc unchanged.

    Small-signal figures are at VDS 0.5 V; the DC gain is at the operating
    point of the follower at vin (= out), with the pair's body effect.
    """
    def op(m: Mos, vds=gmid.VDS_MAIN):
        return operating_point(m.device, m.w, m.l, m.i_d / div, vds=vds)

    p, mi, dr = op(d.pair), op(d.mirror), op(d.driver)
    gm1, gm3, gm6 = p["gm"], mi["gm"], dr["gm"]
    rz = nulling_resistor(gm1, gm6)
    wu = unity_gain(gm1, d.cc)
    p2 = second_pole(gm6, d.cc, c1, CL)
    z = lhp_zero(rz, gm6, d.cc)
    c3 = 2 * mi["cgg"] + mi["cdd"] + mi["cjd"] + p["cdd"] + p["cjd"]
    # DC gain at the operating point: first = VGS6, pair source = vin + VSG1
    vsg1 = pair_vsg(d, "tt", vdd, vin, div)
    vds = {"pair": vin + vsg1 - dr["vgs"], "mirror": dr["vgs"], "driver": vin,
           "load": min(vdd - vin, max(gmid.VDS_VALUES))}
    p_op = op(d.pair, vds["pair"])
    m_op = op(d.mirror, vds["mirror"])
    d_op = op(d.driver, vds["driver"])
    l_op = op(d.load, vds["load"])
    a1 = p_op["gm"] / (p_op["gds"] + m_op["gds"])
    a2 = d_op["gm"] / (d_op["gds"] + l_op["gds"])
    a1_05 = gm1 / (p["gds"] + mi["gds"])
    a2_05 = gm6 / (dr["gds"] + op(d.load)["gds"])
    dr01, ld_hi = op(d.driver, vds=0.1), op(d.load, vds=min(vdd - 0.1, max(gmid.VDS_VALUES)))
    return {
        "i_tail": d.i_tail / div, "i_2": d.i_2 / div,
        "i_dd": (d.i_tail + d.i_2) / div + I_REF,
        "gm1": gm1, "gm3": gm3, "gm6": gm6, "gm6_gm1": gm6 / gm1,
        "fu": hz(wu), "p2": hz(p2), "p2_fu": p2 / wu,
        "rz": rz, "zero": hz(z), "zero_fu": z / wu,
        "rzc1": hz(rz_pole(rz, c1)), "rzc1_fu": rz_pole(rz, c1) / wu,
        "c3": c3, "p3": hz(gm3 / c3), "p3_fu": gm3 / c3 / wu,
        "vds": vds, "a1": a1, "a2": a2, "a_db": 20 * math.log10(a1 * a2),
        "a1_05": a1_05, "a2_05": a2_05, "a_db_05": 20 * math.log10(a1_05 * a2_05),
        "a2_low_out": dr01["gm"] / (dr01["gds"] + ld_hi["gds"]),
        "sys_off": (dr["vgs"] - mi["vgs"]) / a1, "slew": d.i_tail / div / d.cc,
        "vgs3": mi["vgs"], "vgs6": dr["vgs"],
    }


def pair_vsg(d: Design, corner: str, vdd: float, vin: float, div: float = 1.0) -> float:
    """Pair VSG with its n-well on VDD: VS = vin + VSG(VSB = VDD - VS), solved."""
    j = d.pair.i_d / div / d.pair.w
    vsg = gmid.vgs_at(PAIR, d.pair.l, id_w=j, corner=corner)
    for _ in range(30):
        vsb = min(max(vdd - vin - vsg, 0.0), max(gmid.VSB_EXTRA))
        new = gmid.vgs_at(PAIR, d.pair.l, id_w=j, corner=corner, vsb=vsb)
        if abs(new - vsg) < 1e-5:
            break
        vsg = 0.5 * (vsg + new)
    return vsg


def headroom(d: Design, corner: str) -> dict:
    """Static headroom at a corner (fast-mode currents)."""
    vdd = SUPPLY[corner]

    def at(m: Mos, vds=gmid.VDS_MAIN):
        return operating_point(m.device, m.w, m.l, m.i_d, corner=corner, vds=vds)

    mi, tl, un = at(d.mirror), at(d.tail), at(d.unit)
    lo = pair_vsg(d, corner, vdd, VIN_MIN)
    hi = pair_vsg(d, corner, vdd, VIN_MAX)
    pr = at(d.pair, vds=0.2)
    dr01, ld = at(d.driver, vds=0.1), at(d.load, vds=0.9)
    dr_lo = at(d.driver, vds=VIN_MIN)  # out (= in) at its lowest
    return {
        "vdd": vdd,
        "vgs6_lo": dr_lo["vgs"],
        "vsd2_lo": VIN_MIN + lo - dr_lo["vgs"],
        "vsg_src": un["vgs"], "vbp": vdd - un["vgs"], "vdsat_src": tl["vdsat"],
        "vsg1_lo": lo, "vsg1_hi": hi, "vdsat1": pr["vdsat"],
        "vgs3": mi["vgs"],
        "vsd1_lo": VIN_MIN + lo - mi["vgs"],
        "vsd5_hi": vdd - VIN_MAX - hi,
        "a2_low_out": dr01["gm"] / (dr01["gds"] + ld["gds"]),
        "vdsat6": dr01["vdsat"],
    }


# ------------------------------------------------------------ printing


def _f(x: float, nd: int = 2) -> str:
    return f"{x:.{nd}f}"


def device_rows(d: Design) -> list:
    rows = []
    for m in (d.pair, d.mirror, d.driver, d.tail, d.load, d.unit, d.bank_fast, d.bank_low):
        o = m.op
        rows.append([
            m.role, "sky130_fd_pr__" + m.device, _f(m.w), _f(m.l), str(m.nf), _f(m.w / m.nf),
            _f(m.i_d * 1e6, 1), _f(o["gm_id"], 1), _f(o["gm"] * 1e6, 1), _f(o["vgs"], 3),
            _f(o["vdsat"], 3), _f(o["ic"], 2), _f(m.area, 1), _f(o["gm"] / o["gds"], 0),
            _f(o["cgg"] * 1e15, 1), m.note,
        ])
    return rows


def table(head: list, rows: list) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(out)


def instance_lines(d: Design) -> str:
    out = []
    for name, m in (("XM1/XM2", d.pair), ("XM3/XM4", d.mirror), ("XM6", d.driver),
                    ("XM5", d.tail), ("XM7", d.load), ("XMb unit", d.unit)):
        g = gmid.diffusion(m.w, m.nf)
        out.append(f"{name:9s} sky130_fd_pr__{m.device} w={m.w:.2f} l={m.l:.2f} nf={m.nf} "
                   f"ad={g['ad']:.4g} as={g['as']:.4g} pd={g['pd']:.4g} ps={g['ps']:.4g}")
    return "\n".join(out)


def report(d: Design) -> str:
    fast, low = mode_figures(d, 1.0), mode_figures(d, LOW_MODE_DIV)
    est_c1 = (d.driver.op["cgg"] + d.pair.op["cdd"] + d.pair.op["cjd"]
              + d.mirror.op["cdd"] + d.mirror.op["cjd"])
    fast_est = mode_figures(d, 1.0, c1=est_c1)
    s_pair = pair_offset_sigma(AVT[PAIR], d.pair.area)
    s_mir = mirror_offset_sigma(AVT[MIRROR], d.mirror.area, fast["gm3"], fast["gm1"])
    L = []
    L.append("# THABU sizes\n")
    L.append("gm/ID tables at tt, 27 C, VDS 0.5 V, VSB 0 (build/gmid). Currents are fast "
             "mode; low mode divides every current by ten with the same devices. "
             "W is the total width (the kit's w), L in um, W/finger = W/nf.\n")
    L.append("## Devices\n")
    L.append(table(["device", "type", "W", "L", "nf", "W/f", "ID uA", "gm/ID", "gm uS",
                    "abs VGS V", "vdsat V", "IC", "area um2", "gm/gds", "Cgg fF", "note"],
                   device_rows(d)))
    L.append("\nPMOS sources: all on vbp at one density, unit = 1 finger "
             f"W {d.unit.w:.2f} x L {d.unit.l:.2f} (IC {d.unit.op['ic']:.2f} at tt, "
             f"Ispec {gmid.specific_current(SOURCE, SOURCE_L) * 1e9:.0f} nA per square). "
             f"Tail = {d.tail.units} units, load = {d.load.units} units, bias bank = 1 unit "
             f"(fast) or {LOW_MODE_DIV} units (low: 1 always on + {LOW_MODE_DIV - 1} "
             "switched in); in low mode each unit carries 0.1 uA.\n")
    L.append("Instance parameters (ad/as/pd/ps for shared inner diffusions, 0.29 um ends):\n")
    L.append("```\n" + instance_lines(d) + "\n```\n")
    L.append("## System figures\n")
    rows = [
        ["CL", "2.10 pF", "2.10 pF", "2 pF sample + wiring + load drain"],
        ["Cc", f"{d.cc * 1e12:.2f} pF", f"{d.cc * 1e12:.2f} pF",
         f"{CC_RATIO} CL on a {CC_STEP * 1e12:g} pF grid (paper eq. 2 uses 0.2 CL)"],
        ["I_tail", f"{fast['i_tail'] * 1e6:.1f} uA", f"{low['i_tail'] * 1e6:.2f} uA",
         f"SR x Cc, SR {SLEW_RATE / 1e6:g} V/us (eq. 3)"],
        ["I second stage", f"{fast['i_2'] * 1e6:.1f} uA", f"{low['i_2'] * 1e6:.2f} uA",
         f"gm6 / {GM_ID_DRIVER:g} on the 1 uA unit grid"],
        ["slew rate inside", f"{fast['slew'] / 1e6:.1f} V/us", f"{low['slew'] / 1e6:.2f} V/us",
         "I_tail / Cc"],
        ["gm1 target", f"{d.gm1_target * 1e6:.1f} uS", "", f"2 pi {GBW / 1e6:g} MHz Cc (eq. 4)"],
        ["gm6 target", f"{d.gm6_target * 1e3:.3f} mS", "", f"{GM6_RATIO} gm1 (eq. 9)"],
        ["gm1 (tables)", f"{fast['gm1'] * 1e6:.1f} uS", f"{low['gm1'] * 1e6:.2f} uS", ""],
        ["gm3 (tables)", f"{fast['gm3'] * 1e6:.1f} uS", f"{low['gm3'] * 1e6:.2f} uS", ""],
        ["gm6 (tables)", f"{fast['gm6'] * 1e3:.3f} mS", f"{low['gm6'] * 1e3:.4f} mS", ""],
        ["gm6/gm1", f"{fast['gm6_gm1']:.1f}", f"{low['gm6_gm1']:.1f}", "at least 10"],
        ["fu = gm1/(2 pi Cc)", f"{fast['fu'] / 1e6:.2f} MHz", f"{low['fu'] / 1e6:.3f} MHz", ""],
        ["p2 (C1 0.55 pF)", f"{fast['p2'] / 1e6:.1f} MHz", f"{low['p2'] / 1e6:.2f} MHz",
         "gm6 Cc / (C1 CL + Cc (C1 + CL))"],
        ["p2/fu", f"{fast['p2_fu']:.2f}", f"{low['p2_fu']:.2f}", ""],
        ["Rz", f"{fast['rz'] / 1e3:.2f} kohm", f"{low['rz'] / 1e3:.1f} kohm",
         f"1/gm6 + 1/({ZERO_RATIO} gm1)"],
        ["Rz segments", f"{fast['rz'] / 1e3:.2f} kohm",
         f"+ {(low['rz'] - fast['rz']) / 1e3:.1f} kohm", "fast segment, low-mode segment"],
        ["zero", f"{fast['zero'] / 1e6:.1f} MHz", f"{low['zero'] / 1e6:.2f} MHz",
         "1 / (2 pi Cc (Rz - 1/gm6))"],
        ["zero/fu", f"{fast['zero_fu']:.2f}", f"{low['zero_fu']:.2f}", ""],
        ["Rz C1 pole/fu", f"{fast['rzc1_fu']:.2f}", f"{low['rzc1_fu']:.2f}", "C1 0.55 pF"],
        ["C3 (mirror node)", f"{fast['c3'] * 1e15:.0f} fF", f"{low['c3'] * 1e15:.0f} fF",
         "2 Cgg3 + Cdd3 + Cdd1 + junctions"],
        ["p3 = gm3/C3, p3/fu", f"{fast['p3'] / 1e6:.1f} MHz, {fast['p3_fu']:.2f}",
         f"{low['p3'] / 1e6:.2f} MHz, {low['p3_fu']:.2f}", "mirror pole"],
        ["A1, A2 at VDS 0.5 V", f"{fast['a1_05']:.1f}, {fast['a2_05']:.1f}",
         f"{low['a1_05']:.1f}, {low['a2_05']:.1f}", "gm / (gds + gds), every VDS 0.5 V"],
        ["DC gain at VDS 0.5 V", f"{fast['a_db_05']:.1f} dB", f"{low['a_db_05']:.1f} dB", ""],
        [f"A1, A2 at {VIN_MID} V", f"{fast['a1']:.1f}, {fast['a2']:.1f}",
         f"{low['a1']:.1f}, {low['a2']:.1f}",
         "VSD pair {pair:.2f}, VDS mirror {mirror:.2f}, driver {driver:.2f}, "
         "load {load:.2f} V (fast)".format(**fast["vds"])],
        [f"DC gain at {VIN_MID} V", f"{fast['a_db']:.1f} dB", f"{low['a_db']:.1f} dB",
         "A1 A2; budget 75 dB, spec 66 dB"],
        ["A2 at 0.1 V out", f"{fast['a2_low_out']:.1f}", f"{low['a2_low_out']:.1f}",
         "driver VDS 0.1 V; review R4 wants 10 or more"],
        ["VGS6 - VGS3", f"{(fast['vgs6'] - fast['vgs3']) * 1e3:.0f} mV",
         f"{(low['vgs6'] - low['vgs3']) * 1e3:.0f} mV", "driver vs mirror gate level"],
        ["systematic offset", f"{fast['sys_off'] * 1e3:.2f} mV", f"{low['sys_off'] * 1e3:.2f} mV",
         "(VGS6 - VGS3) / A1"],
        ["supply current", f"{fast['i_dd'] * 1e6:.1f} uA", f"{low['i_dd'] * 1e6:.2f} uA",
         "tail + second stage + 1 uA reference"],
    ]
    L.append(table(["figure", "fast", "low", "note"], rows))
    L.append(f"\nC1 check: driver Cgg {d.driver.op['cgg'] * 1e15:.0f} fF; with the pair and "
             f"mirror drains (intrinsic + junction) the devices give C1 about "
             f"{est_c1 * 1e15:.0f} fF against the 0.55 pF budget (wiring, Rz and Cc's bottom "
             f"plate not included). With that C1, p2/fu would be {fast_est['p2_fu']:.2f}.\n")
    L.append("## Offset (sigma, referred to the input)\n")
    L.append(table(["part", "sigma mV", "from"], [
        ["pair", f"{s_pair * 1e3:.2f}",
         f"sqrt(2) {AVT[PAIR] * 1e3:g} mV um / sqrt({d.pair.area:.1f} um2)"],
        ["mirror", f"{s_mir * 1e3:.2f}",
         f"sqrt(2) {AVT[MIRROR] * 1e3:g} mV um / sqrt({d.mirror.area:.1f} um2) x gm3/gm1 "
         f"{fast['gm3'] / fast['gm1']:.2f}"],
        ["total", f"{rss(s_pair, s_mir) * 1e3:.2f}", "rss; budget 2.0 mV, spec 3 mV"],
    ]))
    L.append("\n## Headroom (fast-mode currents, VSB of the pair from its well on VDD)\n")
    hr = {c: headroom(d, c) for c in ("tt", "ss_cold", "ff_hot")}
    rows = [
        ["VDD", *(f"{hr[c]['vdd']:.2f}" for c in hr)],
        ["PMOS source VSG (vbp = VDD - VSG)",
         *(f"{hr[c]['vsg_src']:.3f} ({hr[c]['vbp']:.2f})" for c in hr)],
        ["tail vdsat", *(f"{hr[c]['vdsat_src']:.3f}" for c in hr)],
        [f"pair VSG at {VIN_MIN} V in", *(f"{hr[c]['vsg1_lo']:.3f}" for c in hr)],
        [f"pair VSG at {VIN_MAX} V in", *(f"{hr[c]['vsg1_hi']:.3f}" for c in hr)],
        ["mirror VGS", *(f"{hr[c]['vgs3']:.3f}" for c in hr)],
        ["driver VGS at 0.1 V out (first node)", *(f"{hr[c]['vgs6_lo']:.3f}" for c in hr)],
        [f"pair VSD at {VIN_MIN} V in, mirror side (vdsat)",
         *(f"{hr[c]['vsd1_lo']:.3f} ({hr[c]['vdsat1']:.3f})" for c in hr)],
        [f"pair VSD at {VIN_MIN} V in, output side",
         *(f"{hr[c]['vsd2_lo']:.3f}" for c in hr)],
        [f"tail VSD at {VIN_MAX} V in (vdsat)",
         *(f"{hr[c]['vsd5_hi']:.3f} ({hr[c]['vdsat_src']:.3f})" for c in hr)],
        ["A2 at 0.1 V out (driver vdsat)",
         *(f"{hr[c]['a2_low_out']:.1f} ({hr[c]['vdsat6']:.3f})" for c in hr)],
    ]
    L.append(table(["figure (V)", "tt 27 C", "ss_cold -40 C", "ff_hot 85 C"], rows))
    L.append(f"\n## Driver length options ({d.i_2 * 1e6:.0f} uA, gm/ID "
             f"{d.gm6_target / d.i_2:.1f}, tt; VGS3 {d.mirror.op['vgs']:.3f} V)\n")
    rows = []
    for l in DRIVER_LENGTHS_SHOWN:
        m = driver_candidate(l, d.i_2, d.gm6_target / d.i_2)
        o = m.op
        o01 = operating_point(m.device, m.w, m.l, m.i_d, vds=0.1)
        rows.append([_f(l), _f(m.w), str(m.nf), _f(o["cgg"] * 1e15, 0), _f(o["vgs"], 3),
                     _f((o["vgs"] - d.mirror.op["vgs"]) * 1e3, 0),
                     _f(o["gm"] / o["gds"], 1), _f(o01["gm"] / o01["gds"], 1),
                     "chosen" if math.isclose(l, d.driver.l) else ""])
    L.append(table(["L", "W", "nf", "Cgg fF", "VGS", "VGS6-VGS3 mV", "gm/gds at 0.5 V",
                    "gm/gds at 0.1 V", ""], rows))
    return "\n".join(L)


def main(argv=None) -> int:
    try:
        print(report(design()))
    except gmid.GmidError as exc:
        print(f"thabu.size: error: {exc}", file=sys.stderr)
        print("thabu.size: the gm/ID tables are missing or incomplete: "
              "run `python3 -m thabu.gmid` first", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
