from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field

from thabu import gmid

TWO_PI = 2 * math.pi

# TARGETS
CL = 2.1e-12  # 2 pF sampling capacitor plus wiring and the load's drain
CC_RATIO = 0.5  # Cc / CL; the paper's equation 2 takes 0.2
CC_STEP = 0.25e-12  # 1.05 pF rounds to 1.0 pF
SLEW_RATE = 12e6  # V/s inside the amplifier, I_tail / Cc; 10 left the extracted loop at 7.8 MHz at 0.1 V out
GBW = 16e6  # Hz
GM6_RATIO = 12  # at least 10 by the paper's equation 9
GM_ID_DRIVER = 20.0  # sets the second-stage current, not the driver's W
ZERO_RATIO = 3  # LHP zero at three times the unity-gain frequency
LOW_MODE_DIV = 10  # low mode: every current divided by ten, Cc unchanged
BOOST_DIV = 0.5  # boost: every current twice fast
I_UNIT = 1e-6  # PMOS unit source in fast mode
I_REF = 1e-6  # drawn out of iref

SUPPLY = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
TEMP_TT = 27.0
VIN_MIN, VIN_MID, VIN_MAX = 0.1, 0.35, 0.6

# OFFSET
AVT = {"pfet_01v8_lvt": 10.9e-3, "nfet_01v8_lvt": 5.5e-3}  # V um, sigma of VGS


@dataclass(frozen=True)
class Choice:
    device: str
    w: float  # um, the kit's w of one instance, all fingers
    l: float
    nf: int
    reason: str


# DEVICE CHOICES
UNIT = Choice("pfet_01v8", 4.0, 1.0, 1,
              "W 4 keeps vbp's capacitance small for wake-up and mode change, vdsat near 0.1 V")
PAIR = Choice("pfet_01v8_lvt", 120.0, 2.0, 8,
              "L 2 for the first stage's output resistance, W 120 for gm1 at 0.1 V out, 240 um2 for offset")
MIRROR = Choice("nfet_01v8_lvt", 22.0, 2.0, 4,
                "44 um2 for offset; larger puts the mirror pole too low for the ff_hot margin")
DRIVER = Choice("nfet_01v8_lvt", 160.0, 0.75, 8,
                "low VT holds first near the mirror's VGS, L 0.75 keeps the Rz C1 pole past the boost crossover, W 160 keeps boost saturated at 0.1 V out")
CASCODE = Choice("pfet_01v8_lvt", 120.0, 0.5, 8,
                 "low VT, so its gate can sit on vbp; W/L of the sixty load units in a quarter of their gate area")
DRIVER_ALTERNATIVE = "nfet_01v8"

# Every source repeats the unit with m.  The kit's width-dependent threshold
# terms make a ten-finger device carry 8.9 uA where ten units carry 10.0.

# MILLER NETWORK
# Cc is built 15 % above the procedure's, so that a smaller Rz gives the same zero and the
# loop keeps its gain margin in the cold, where gm1 x Rz sets the loop gain above the zero.
CC_MIM = (23.85, 23.85)  # cap_mim_m3_1 w, l
RZ_FAST = (0.69, 7.0)  # res_high_po w, l: XRB, the fast Rz with XNR, shorted in boost
RZ_LOW = (0.35, 36.0)  # XRL, shorted in fast mode and boost
TRACK = Choice("nfet_03v3_nvt", 2.0, 0.9, 1,
               "native device, its channel resistance follows 1/gm1 over temperature; L 0.9 is its longest bin")
RZ_TRACK = 2018.0  # XNR on-resistance at tt in the follower at 0.35 V, in every speed but low
RZ_SWITCH = 160.0  # XNZ1 to XNZ3, each, at tt in boost at 0.35 V
RC_BIAS = (0.35, 100.0)  # XRC, no DC current: keeps the cascode gates' kick off vbp

# KIT PASSIVES
HIGH_PO_SHEET = 325.0  # ohm/sq, nominal body at its tnom
HIGH_PO_HEAD = 345.8312  # ohm um, one head per resistor
HIGH_PO_TC = (0.514e-3, 0.122e-5, 30.0)  # body tc1, tc2, tnom
MIM_CAP_AREA = 2e-15  # F/um2
MIM_GROW = 0.15  # um added to both w and l
DIFF_EXTENT = 0.29  # um, source or drain strip beside a gate, contact included

# SCHEMATIC, TT
# Typed in from a signoff tt run with every block schematic, as (fast, low).
SCHEMATIC_TT = {
    "gain_db": (71.3, 68.3),
    "fu_mhz": (14.6, 1.69),
    "idd_ua": (72.8, 8.10),
}
SCHEMATIC_TT_OFFSET_SIGMA = 2.37e-3  # 30 mismatch samples


# PROCEDURE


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


def parallel(a: float, b: float) -> float:
    return a * b / (a + b)


# KIT PASSIVES


def res_high_po(w: float, l: float, temp: float = TEMP_TT, sheet: float = HIGH_PO_SHEET) -> float:
    """sky130_fd_pr__res_high_po at nominal poly CD (ohm): one head plus the body.

    weff = w - 0.001 - 0.0672 max(0.69 - w, 0); head = 345.8312 / (weff + 0.1558);
    body = sheet (l + 0.247) / weff with tc1, tc2 about 30 C.
    """
    weff = w - 0.001 - 0.0672 * max(0.69 - w, 0.0)
    head = HIGH_PO_HEAD / (weff + 0.1558)
    tc1, tc2, tnom = HIGH_PO_TC
    dt = temp - tnom
    return head + sheet * (l + 0.247) / weff * (1 + tc1 * dt + tc2 * dt * dt)


def mim_cap(w: float, l: float) -> float:
    """sky130_fd_pr__cap_mim_m3_1 at nominal (F)."""
    return MIM_CAP_AREA * (w + MIM_GROW) * (l + MIM_GROW)


def junctions(w: float, nf: int) -> dict:
    """ad, as, pd and ps of a MOSFET of total width w in nf fingers.

    Strips alternate drain and source from the left, so the drain has
    (nf + 1) // 2 strips and the source (nf + 2) // 2, each one finger wide and
    DIFF_EXTENT long.
    """
    finger = w / nf
    drains, sources = (nf + 1) // 2, (nf + 2) // 2
    return {
        "ad": drains * finger * DIFF_EXTENT,
        "as": sources * finger * DIFF_EXTENT,
        "pd": 2 * drains * (finger + DIFF_EXTENT),
        "ps": 2 * sources * (finger + DIFF_EXTENT),
    }


def built_rz() -> dict:
    """The switched Rz: XRB in series with XRL. XNR shorts XRL in fast mode and boost,
    and in boost XNZ1 to XNZ3 in series short XRB as well."""
    rb, rl = res_high_po(*RZ_FAST), res_high_po(*RZ_LOW)
    short = parallel(RZ_TRACK, rl)
    return {"rb": rb, "rl": rl, "short": short,
            "boost": parallel(3 * RZ_SWITCH, rb) + short,
            "fast": rb + short, "low": rb + rl}


def boost_rz(rz_fast: float, fu_fast: float, fu_boost: float) -> float:
    """Rz for boost from its own crossover: the zero keeps the same ratio to fu."""
    return rz_fast * fu_fast / fu_boost


# DEVICES


@dataclass
class Procedure:
    cc: float
    i_tail: float
    gm1: float
    gm6: float
    i_2: float


def procedure() -> Procedure:
    cc = compensation_cap(CL)
    i_tail = tail_current(SLEW_RATE, cc)
    gm1 = input_gm(GBW, cc)
    gm6 = driver_gm(gm1)
    i_2 = round(gm6 / GM_ID_DRIVER / I_UNIT) * I_UNIT
    return Procedure(cc, i_tail, gm1, gm6, i_2)


@dataclass
class Mos:
    role: str
    names: tuple  # netlist instances
    choice: Choice
    m: int
    i_d: float  # A, all m copies
    note: str
    vsb: float = 0.0
    op: dict = field(default_factory=dict)

    @property
    def device(self) -> str:
        return self.choice.device

    @property
    def w(self) -> float:
        return self.choice.w

    @property
    def l(self) -> float:
        return self.choice.l

    @property
    def nf(self) -> int:
        return self.choice.nf

    @property
    def area(self) -> float:
        return self.w * self.l * self.m


def parts(p: Procedure) -> dict:
    tail_units = round(p.i_tail / I_UNIT)
    load_units = round(p.i_2 / I_UNIT)
    bank_units = LOW_MODE_DIV - 1
    return {
        "pair": Mos("M1, M2 input pair (each)", ("XM1", "XM2"), PAIR, 1, p.i_tail / 2,
                    PAIR.reason),
        "mirror": Mos("M3, M4 mirror (each)", ("XM3", "XM4"), MIRROR, 1, p.i_tail / 2,
                      MIRROR.reason),
        "driver": Mos("M6 driver", ("XM6",), DRIVER, 1, p.i_2, DRIVER.reason),
        "tail": Mos("M5 tail", ("XMT",), UNIT, tail_units, tail_units * I_UNIT,
                    f"{tail_units} units, SR x Cc"),
        "load": Mos("M7 load", ("XM7",), UNIT, load_units, load_units * I_UNIT,
                    f"{load_units} units, gm6 target / {GM_ID_DRIVER:g}"),
        "cascode": Mos("M8 load cascode", ("XM8",), CASCODE, 1, load_units * I_UNIT,
                       CASCODE.reason),
        "diode": Mos("bias diode (the unit)", ("XMD",), UNIT, 1, I_REF, UNIT.reason),
        "stack": Mos("boost diode, upper unit", ("XMS",), UNIT, 1, I_REF,
                     "in series with XMD in boost, so iref makes twice the unit current"),
        "bank": Mos("bias bank, low mode only", ("XMB",), UNIT, bank_units,
                    I_REF * bank_units / LOW_MODE_DIV,
                    f"joined to the diode in low mode: {LOW_MODE_DIV} units share iref"),
    }


def netlist_sizes(devices: dict) -> dict:
    """Instance -> (kit device, {parameter: text}) as the netlists write them."""
    out = {}
    for m in devices.values():
        values = {"w": f"{m.w:g}", "l": f"{m.l:g}", "nf": str(m.nf), "m": str(m.m)}
        for name in m.names:
            out[name] = ("sky130_fd_pr__" + m.device, values)
    for name, device, (w, l) in (("XRB", "res_high_po", RZ_FAST), ("XRL", "res_high_po", RZ_LOW),
                                 ("XRC", "res_high_po", RC_BIAS), ("XCC", "cap_mim_m3_1", CC_MIM)):
        out[name] = ("sky130_fd_pr__" + device, {"w": f"{w:g}", "l": f"{l:g}"})
    return out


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


def device_op(m: Mos, div: float = 1.0, corner: str = "tt", vds: float = gmid.VDS_MAIN,
              vsb: float = 0.0) -> dict:
    return operating_point(m.device, m.w * m.m, m.l, m.i_d / div, corner=corner, vds=vds,
                           vsb=vsb)


def pair_vsg(pair: Mos, corner: str, vdd: float, vin: float, div: float = 1.0) -> float:
    """Pair VSG with its n-well on VDD: VS = vin + VSG(VSB = VDD - VS), solved."""
    j = pair.i_d / div / pair.w
    vsg = gmid.vgs_at(pair.device, pair.l, id_w=j, corner=corner)
    for _ in range(30):
        new = gmid.vgs_at(pair.device, pair.l, id_w=j, corner=corner,
                          vsb=pair_vsb(vdd, vin, vsg))
        if abs(new - vsg) < 1e-5:
            break
        vsg = 0.5 * (vsg + new)
    return vsg


def pair_vsb(vdd: float, vin: float, vsg: float) -> float:
    return min(max(vdd - vin - vsg, 0.0), max(gmid.VSB_EXTRA))


@dataclass
class Design:
    proc: Procedure
    devices: dict
    cc: float  # built
    rz: dict


def design() -> Design:
    p = procedure()
    devices = parts(p)
    pair = devices["pair"]
    vdd = SUPPLY["tt"]
    pair.vsb = pair_vsb(vdd, VIN_MID, pair_vsg(pair, "tt", vdd, VIN_MID))
    for m in devices.values():
        m.op = device_op(m, vsb=m.vsb)
    return Design(p, devices, mim_cap(*CC_MIM), built_rz())


# SYSTEM FIGURES


def mode_figures(d: Design, mode: str = "fast", vin: float = VIN_MID,
                 vdd: float = SUPPLY["tt"]) -> dict:
    """Figures of one mode at tt in the follower at vin; low mode divides every current by ten.

    The pair sits at its body bias (curves at VDS 0.5 V), M3 at VDS 0.5 V,
    M4 at VGS6, the driver at vin and the load at VDD - vin.
    """
    div = {"fast": 1.0, "low": LOW_MODE_DIV, "boost": BOOST_DIV}[mode]
    dv = d.devices
    vsg1 = pair_vsg(dv["pair"], "tt", vdd, vin, div)
    pr = device_op(dv["pair"], div, vsb=pair_vsb(vdd, vin, vsg1))
    mi = device_op(dv["mirror"], div)
    dr = device_op(dv["driver"], div, vds=vin)
    m4 = device_op(dv["mirror"], div, vds=dr["vgs"])
    ld = device_op(dv["load"], div, vds=min(vdd - vin, max(gmid.VDS_VALUES)))
    dr01 = device_op(dv["driver"], div, vds=0.1)
    ld01 = device_op(dv["load"], div, vds=min(vdd - 0.1, max(gmid.VDS_VALUES)))
    cs = device_op(dv["cascode"], div, vds=min(vdd - vin - 0.2, max(gmid.VDS_VALUES)))
    gm1, gm3, gm6 = pr["gm"], mi["gm"], dr["gm"]

    # first node and mirror node, junctions at one finger's geometry
    c1 = dr["cgg"] + pr["cdd"] + pr["cjd"] + m4["cdd"] + m4["cjd"]
    c3 = 2 * mi["cgg"] + mi["cdd"] + mi["cjd"] + pr["cdd"] + pr["cjd"]

    wu = unity_gain(gm1, d.cc)
    p2 = second_pole(gm6, d.cc, c1, CL)
    rz = d.rz[mode]
    z = lhp_zero(rz, gm6, d.cc)
    a1 = gm1 / (pr["gds"] + m4["gds"])
    a2 = gm6 / (dr["gds"] + cascoded(ld["gds"], cs))
    return {
        "i_tail": d.proc.i_tail / div, "i_2": d.proc.i_2 / div,
        "i_dd": (d.proc.i_tail + d.proc.i_2) / div + I_REF,
        "slew": d.proc.i_tail / div / d.cc,
        "gm1": gm1, "gm3": gm3, "gm6": gm6, "gm6_gm1": gm6 / gm1,
        "fu": hz(wu), "c1": c1, "p2": hz(p2), "p2_fu": p2 / wu,
        "rz_formula": nulling_resistor(gm1, gm6), "rz": rz,
        "zero": hz(z), "zero_fu": z / wu, "rzc1_fu": rz_pole(rz, c1) / wu,
        "c3": c3, "p3": hz(gm3 / c3), "p3_fu": gm3 / c3 / wu,
        "a1": a1, "a2": a2, "a_db": 20 * math.log10(a1 * a2),
        "a2_low_out": dr01["gm"] / (dr01["gds"] + cascoded(ld01["gds"], cs)),
        "vgs3": mi["vgs"], "vgs6": dr["vgs"], "sys_off": (dr["vgs"] - mi["vgs"]) / a1,
    }


def cascoded(gds: float, cascode: dict) -> float:
    """Output conductance of a source under a cascode: gds / (gm ro) of the cascode."""
    return gds * cascode["gds"] / (cascode["gm"] + cascode["gds"])


# HEADROOM


def headroom(d: Design, corner: str) -> dict:
    """Static headroom at a corner, fast-mode currents."""
    vdd = SUPPLY[corner]
    dv = d.devices

    def at(name: str, vds: float = gmid.VDS_MAIN) -> dict:
        return device_op(dv[name], corner=corner, vds=vds)

    mi, tl = at("mirror"), at("tail")
    lo = pair_vsg(dv["pair"], corner, vdd, VIN_MIN)
    hi = pair_vsg(dv["pair"], corner, vdd, VIN_MAX)
    pr = at("pair", vds=0.2)
    dr01, ld = at("driver", vds=0.1), at("load", vds=0.9)
    return {
        "vdd": vdd,
        "vsg_src": tl["vgs"], "vbp": vdd - tl["vgs"], "vdsat_src": tl["vdsat"],
        "vsg1_lo": lo, "vsg1_hi": hi, "vdsat1": pr["vdsat"],
        "vgs3": mi["vgs"], "vgs6_lo": dr01["vgs"],
        "vsd1_lo": VIN_MIN + lo - mi["vgs"],
        "vsd2_lo": VIN_MIN + lo - dr01["vgs"],
        "vsd5_hi": vdd - VIN_MAX - hi,
        "a2_low_out": dr01["gm"] / (dr01["gds"] + ld["gds"]),
        "vdsat6": dr01["vdsat"],
    }


# REPORT


def _f(x: float, nd: int = 2) -> str:
    return f"{x:.{nd}f}"


def table(head: list, rows: list) -> str:
    out = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    out += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(out)


def device_rows(d: Design) -> list:
    sizes = netlist_sizes(d.devices)
    rows = []
    for m in d.devices.values():
        o = m.op
        kit, s = sizes[m.names[0]]
        rows.append([
            m.role, ", ".join(m.names), kit, s["w"], s["l"], s["nf"], s["m"],
            _f(m.i_d * 1e6, 1), _f(o["gm_id"], 1), _f(o["gm"] * 1e6, 1), _f(o["vgs"], 3),
            _f(o["vdsat"], 3), _f(o["ic"], 2), _f(m.area, 0), _f(o["gm"] / o["gds"], 0),
            _f(o["cgg"] * 1e15, 0), m.note,
        ])
    return rows


def driver_rows(d: Design) -> list:
    driver = d.devices["driver"]
    vgs3 = d.devices["mirror"].op["vgs"]
    rows = []
    for device in (DRIVER.device, DRIVER_ALTERNATIVE):
        o = operating_point(device, driver.w, driver.l, driver.i_d)
        o01 = operating_point(device, driver.w, driver.l, driver.i_d, vds=0.1)
        rows.append(["sky130_fd_pr__" + device, _f(o["gm_id"], 1), _f(o["vgs"], 3),
                     _f(o["cgg"] * 1e15, 0), _f(o["gm"] / o["gds"], 0),
                     _f(o01["gm"] / o01["gds"], 1), _f((o["vgs"] - vgs3) * 1e3, 0),
                     "chosen" if device == DRIVER.device else ""])
    return rows


def instance_lines(sizes: dict) -> str:
    out = []
    for name, (kit, s) in sizes.items():
        params = " ".join(f"{k}={v}" for k, v in s.items() if not (k == "m" and v == "1"))
        out.append(f"{name:4s} {kit} {params}")
    return "\n".join(out)


def both(pair: tuple, unit: str) -> str:
    return f"{pair[0]:g} / {pair[1]:g} {unit}"


def report(d: Design) -> str:
    fast, low, boost = mode_figures(d, "fast"), mode_figures(d, "low"), mode_figures(d, "boost")
    p, dv = d.proc, d.devices
    s_pair = pair_offset_sigma(AVT[PAIR.device], dv["pair"].area)
    s_mir = mirror_offset_sigma(AVT[MIRROR.device], dv["mirror"].area, fast["gm3"], fast["gm1"])
    sch = SCHEMATIC_TT
    L = []
    L.append("# THABU sizes\n")
    L.append("Estimates from the gm/ID tables (build/gmid) at tt, 27 C: devices of W = 10 um "
             "and one finger, scaled by width. Currents are fast mode; low mode divides every "
             "current by ten with the same devices. W is the kit's w of one instance (all "
             "fingers), L in um, m the copies of the unit source. Device figures are at "
             f"VDS 0.5 V, the pair at its body bias in the follower at {VIN_MID} V "
             f"(well on VDD, VSB {dv['pair'].vsb:.2f} V). PMOS voltages are magnitudes.\n")
    L.append("## Devices\n")
    L.append(table(["device", "instance", "type", "W", "L", "nf", "m", "ID uA", "gm/ID",
                    "gm uS", "VGS V", "vdsat V", "IC", "area um2", "gm/gds", "Cgg fF", "reason"],
                   device_rows(d)))
    L.append(f"\nPMOS sources: every one is the unit (W {UNIT.w:g}, L {UNIT.l:g}, one finger) "
             "repeated with m, on vbp at one density. A ten-finger device is not ten units: "
             "the kit's width-dependent threshold terms make it carry 8.9 uA where ten units "
             f"carry 10.0. In low mode XMB joins XMD, so {LOW_MODE_DIV} units share iref and "
             "each carries 0.1 uA. Cgg includes the overlaps; Cgg and gm are for all m "
             "copies.\n")
    L.append("## Instances\n")
    L.append("```\n" + instance_lines(netlist_sizes(dv)) + "\n```\n")

    L.append("## System figures (estimates)\n")
    L.append("The schematic column holds fast / low figures of a signoff tt run with every "
             "block schematic, for comparison.\n")
    rz = d.rz
    rows = [
        ["CL", "2.10 pF", "2.10 pF", "", "2 pF sample + wiring + load drain"],
        ["Cc, procedure", f"{p.cc * 1e12:.2f} pF", f"{p.cc * 1e12:.2f} pF", "",
         f"{CC_RATIO} CL on a {CC_STEP * 1e12:g} pF grid (paper eq. 2 uses 0.2 CL)"],
        ["Cc, built", f"{d.cc * 1e12:.3f} pF", f"{d.cc * 1e12:.3f} pF", "",
         f"cap_mim_m3_1 {CC_MIM[0]:g} x {CC_MIM[1]:g} um, kit model"],
        ["I_tail", f"{fast['i_tail'] * 1e6:.1f} uA", f"{low['i_tail'] * 1e6:.2f} uA", "",
         f"SR x Cc, SR {SLEW_RATE / 1e6:g} V/us (eq. 3)"],
        ["I second stage", f"{fast['i_2'] * 1e6:.1f} uA", f"{low['i_2'] * 1e6:.2f} uA", "",
         f"gm6 target / {GM_ID_DRIVER:g} on the 1 uA unit grid"],
        ["slew rate inside", f"{fast['slew'] / 1e6:.1f} V/us", f"{low['slew'] / 1e6:.2f} V/us",
         "", "I_tail / Cc"],
        ["gm1 target", f"{p.gm1 * 1e6:.1f} uS", "", "",
         f"2 pi {GBW / 1e6:g} MHz Cc (eq. 4)"],
        ["gm6 target", f"{p.gm6 * 1e3:.3f} mS", "", "", f"{GM6_RATIO} gm1 (eq. 9)"],
        ["gm1", f"{fast['gm1'] * 1e6:.1f} uS", f"{low['gm1'] * 1e6:.2f} uS", "",
         "L 2 trades gm1 for first-stage gain"],
        ["gm3", f"{fast['gm3'] * 1e6:.1f} uS", f"{low['gm3'] * 1e6:.2f} uS", "", ""],
        ["gm6", f"{fast['gm6'] * 1e3:.3f} mS", f"{low['gm6'] * 1e3:.4f} mS", "", ""],
        ["gm6/gm1", f"{fast['gm6_gm1']:.1f}", f"{low['gm6_gm1']:.1f}", "", "at least 10"],
        ["fu = gm1/(2 pi Cc)", f"{fast['fu'] / 1e6:.2f} MHz", f"{low['fu'] / 1e6:.3f} MHz",
         both(sch["fu_mhz"], "MHz"), "built Cc"],
        ["C1 (first node)", f"{fast['c1'] * 1e15:.0f} fF", f"{low['c1'] * 1e15:.0f} fF", "",
         "driver Cgg + M2, M4 drains; Cc not included"],
        ["p2", f"{fast['p2'] / 1e6:.1f} MHz", f"{low['p2'] / 1e6:.2f} MHz", "",
         "gm6 Cc / (C1 CL + Cc (C1 + CL))"],
        ["p2/fu", f"{fast['p2_fu']:.2f}", f"{low['p2_fu']:.2f}", "", ""],
        ["Rz, formula", f"{fast['rz_formula'] / 1e3:.2f} kohm",
         f"{low['rz_formula'] / 1e3:.1f} kohm", "", f"1/gm6 + 1/({ZERO_RATIO} gm1)"],
        ["Rz, built", f"{rz['fast'] / 1e3:.2f} kohm", f"{rz['low'] / 1e3:.1f} kohm", "",
         "XRB + (XNR // XRL); XRB + XRL"],
        ["zero, built Rz", f"{fast['zero'] / 1e6:.1f} MHz", f"{low['zero'] / 1e6:.2f} MHz", "",
         "1 / (2 pi Cc (Rz - 1/gm6))"],
        ["zero/fu, built Rz", f"{fast['zero_fu']:.2f}", f"{low['zero_fu']:.2f}", "",
         f"{ZERO_RATIO:.2f} with the formula's Rz"],
        ["Rz C1 pole/fu, built Rz", f"{fast['rzc1_fu']:.2f}", f"{low['rzc1_fu']:.2f}", "", ""],
        ["C3 (mirror node)", f"{fast['c3'] * 1e15:.0f} fF", f"{low['c3'] * 1e15:.0f} fF", "",
         "2 Cgg3 + M3, M1 drains"],
        ["p3 = gm3/C3, p3/fu", f"{fast['p3'] / 1e6:.1f} MHz, {fast['p3_fu']:.2f}",
         f"{low['p3'] / 1e6:.2f} MHz, {low['p3_fu']:.2f}", "", "mirror pole"],
        [f"A1, A2 at {VIN_MID} V", f"{fast['a1']:.1f}, {fast['a2']:.1f}",
         f"{low['a1']:.1f}, {low['a2']:.1f}", "", "gm / (gds + gds) at the follower's VDS"],
        [f"DC gain at {VIN_MID} V", f"{fast['a_db']:.1f} dB", f"{low['a_db']:.1f} dB",
         both(sch["gain_db"], "dB"), "A1 A2; spec 66 dB"],
        ["A2 at 0.1 V out", f"{fast['a2_low_out']:.1f}", f"{low['a2_low_out']:.1f}", "",
         "driver VDS 0.1 V; review R4 wants 10 or more"],
        ["VGS6 - VGS3", f"{(fast['vgs6'] - fast['vgs3']) * 1e3:.0f} mV",
         f"{(low['vgs6'] - low['vgs3']) * 1e3:.0f} mV", "", "M4 runs at a larger VDS than M3"],
        ["systematic offset", f"{fast['sys_off'] * 1e3:.2f} mV", f"{low['sys_off'] * 1e3:.2f} mV",
         "", "(VGS6 - VGS3) / A1"],
        ["supply current", f"{fast['i_dd'] * 1e6:.1f} uA", f"{low['i_dd'] * 1e6:.2f} uA",
         both(sch["idd_ua"], "uA"), "tail + second stage + 1 uA reference"],
    ]
    L.append(table(["figure", "fast", "low", "schematic, tt", "note"], rows))
    L.append(f"\nRz as built: XRB (w {RZ_FAST[0]:g}, l {RZ_FAST[1]:g}) {rz['rb'] / 1e3:.2f} kohm "
             f"and XRL (w {RZ_LOW[0]:g}, l {RZ_LOW[1]:g}) {rz['rl'] / 1e3:.2f} kohm from the kit's "
             f"res_high_po model at 27 C: head {HIGH_PO_HEAD:.1f} ohm um / (weff + 0.1558) plus "
             f"{HIGH_PO_SHEET:g} ohm/sq over (l + 0.247) / weff. XNR ({TRACK.device}, W {TRACK.w:g}, "
             f"L {TRACK.l:g}), {RZ_TRACK / 1e3:.2f} kohm, shorts XRL in fast mode and boost and is "
             "the part of Rz that rises with temperature as 1/gm1 does (1.9 kohm at ss_cold, "
             "2.5 kohm at ff_hot_1v62). Fast Rz sits above the formula's to lift the ff_hot margin, "
             "which brings the zero below 3 fu.\n")
    L.append(f"Boost runs every current at twice fast, so fu rises {boost['fu'] / fast['fu']:.2f} "
             f"times to {boost['fu'] / 1e6:.1f} MHz (the pair and driver are in moderate inversion). "
             f"Rz for the boost crossover, Rz_fast fu_fast / fu_boost, is "
             f"{boost_rz(rz['fast'], fast['fu'], boost['fu']) / 1e3:.2f} kohm; built, XNZ1 to XNZ3 "
             f"in series short XRB and leave {rz['boost'] / 1e3:.2f} kohm, {rz['short'] / rz['boost']:.0%} of it XNR, "
             f"with the zero at "
             f"{boost['zero_fu']:.2f} fu and the Rz C1 pole at {boost['rzc1_fu']:.2f} fu.\n")
    L.append("C1 and C3 leave out wiring and the Rz parasitics, and take the drain junctions "
             "at one finger's geometry, which overstates them for shared drains.\n")

    L.append("## Offset (sigma, referred to the input)\n")
    L.append(table(["part", "sigma mV", "from"], [
        ["pair", f"{s_pair * 1e3:.2f}",
         f"sqrt(2) {AVT[PAIR.device] * 1e3:g} mV um / sqrt({dv['pair'].area:g} um2)"],
        ["mirror", f"{s_mir * 1e3:.2f}",
         f"sqrt(2) {AVT[MIRROR.device] * 1e3:g} mV um / sqrt({dv['mirror'].area:g} um2) "
         f"x gm3/gm1 {fast['gm3'] / fast['gm1']:.2f}"],
        ["total", f"{rss(s_pair, s_mir) * 1e3:.2f}", "rss; spec 3 mV"],
        ["schematic, tt", f"{SCHEMATIC_TT_OFFSET_SIGMA * 1e3:.2f}",
         "signoff tt run, 30 mismatch samples"],
    ]))

    L.append(f"\n## Driver type ({p.i_2 * 1e6:.0f} uA, W {DRIVER.w:g}, L {DRIVER.l:g}, tt)\n")
    L.append(table(["type", "gm/ID", "VGS V", "Cgg fF", "gm/gds at 0.5 V", "gm/gds at 0.1 V",
                    "VGS6 - VGS3 mV", ""], driver_rows(d)))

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
