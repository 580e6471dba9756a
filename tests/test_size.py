from pathlib import Path

import pytest

from thabu import gmid, size

CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"
SIZED_CELLS = ("thabu_input", "thabu_output", "thabu_bias", "thabu_miller")


# hand-made table with known answers: W = 2 um, L = 1 and 4 um
@pytest.fixture(scope="module")
def tab():
    return gmid.read_table(CASES / "gmid_synthetic.csv")


# THE PAPER'S FIGURES
# "Design of Two Stage Ultra Low Power CMOS Operational Transconductance
# Amplifier (OTA) Using 180 nm Technology", section IV: CL = 1 pF and
# SR = 6.5 V/us (Table 1).  Its section III procedure, Cc = 0.2 CL
# (equation 2) and I5 = SR x Cc (equation 3), gives Cc = 200 fF (Table 3)
# and a bias current of 1.3 uA (Table 1).


def test_paper_compensation_cap():
    assert size.compensation_cap(1e-12, ratio=0.2, step=None) == pytest.approx(200e-15)


def test_paper_bias_current():
    cc = size.compensation_cap(1e-12, ratio=0.2, step=None)
    assert size.tail_current(6.5e6, cc) == pytest.approx(1.3e-6)


# THABU'S PROCEDURE


def test_thabu_system_figures():
    cc = size.compensation_cap(2.1e-12)
    assert cc == pytest.approx(1.0e-12)  # 0.5 x 2.1 pF = 1.05 pF, rounded
    assert size.tail_current(10e6, cc) == pytest.approx(10e-6)
    gm1 = size.input_gm(16e6, cc)
    assert gm1 == pytest.approx(100.53e-6, rel=1e-4)  # 2 pi 16 MHz 1 pF
    assert size.driver_gm(gm1) == pytest.approx(12 * gm1)
    assert size.hz(size.unity_gain(gm1, cc)) == pytest.approx(16e6)


def test_rz_and_zero_placement():
    gm6, gm1, cc = 1.2e-3, 100e-6, 1e-12
    rz = size.nulling_resistor(gm1, gm6)
    assert rz == pytest.approx(1 / 1.2e-3 + 1 / 300e-6)  # 833.3 + 3333.3 ohm
    assert rz == pytest.approx(4166.67, abs=0.01)
    z = size.lhp_zero(rz, gm6, cc)
    assert z == pytest.approx(3 * gm1 / cc)  # 3e8 rad/s
    assert z > 0  # left half plane
    assert z / size.unity_gain(gm1, cc) == pytest.approx(3.0)
    # the review's trap: Rz = 2/gm6 puts the zero at gm6/Cc, 12 x fu, not 3 x
    assert size.lhp_zero(2 / gm6, gm6, cc) == pytest.approx(gm6 / cc)
    # Rz below 1/gm6 moves the zero into the right half plane
    assert size.lhp_zero(0.5 / gm6, gm6, cc) < 0


def test_low_mode_rz():
    # every gm a tenth, Cc the same: Rz ten times, zero/fu unchanged
    gm6, gm1, cc = 1.2e-3, 100e-6, 1e-12
    assert size.nulling_resistor(gm1 / 10, gm6 / 10) == pytest.approx(41666.7, abs=0.1)
    ratio = size.lhp_zero(size.nulling_resistor(gm1 / 10, gm6 / 10), gm6 / 10, cc) \
        / size.unity_gain(gm1 / 10, cc)
    assert ratio == pytest.approx(3.0)


def test_second_pole_full_formula():
    # by hand: 1.2e-3 x 1e-12 / (0.55e-12 x 2.1e-12 + 1e-12 x 2.65e-12)
    #        = 1.2e-15 / 3.805e-24 = 3.1537e8 rad/s = 50.19 MHz
    p2 = size.second_pole(1.2e-3, 1e-12, 0.55e-12, 2.1e-12)
    assert p2 == pytest.approx(3.1537e8, rel=1e-4)
    assert size.hz(p2) == pytest.approx(50.19e6, rel=1e-3)
    # without the C1 CL term it would be 4.53e8: the term matters
    assert p2 < 0.75 * 1.2e-3 * 1e-12 / (1e-12 * 2.65e-12)
    assert size.rz_pole(4166.67, 0.55e-12) == pytest.approx(1 / (4166.67 * 0.55e-12))


def test_offset_budget():
    # pair of 180 um2 at 10.9 mV um: 1.149 mV; mirror of 44 um2 at 5.5 mV um: 1.173 mV
    assert size.pair_offset_sigma(10.9e-3, 180) == pytest.approx(1.1489e-3, rel=1e-3)
    m = size.mirror_offset_sigma(5.5e-3, 44, 100e-6, 100e-6)
    assert m == pytest.approx(1.1726e-3, rel=1e-3)
    assert size.mirror_offset_sigma(5.5e-3, 44, 50e-6, 100e-6) == pytest.approx(m / 2)
    assert size.rss(1.1489e-3, 1.1726e-3) == pytest.approx(1.6417e-3, rel=1e-3)
    assert size.PAIR.w * size.PAIR.l == pytest.approx(240)
    assert size.MIRROR.w * size.MIRROR.l == pytest.approx(44)


# KIT PASSIVES


def test_res_high_po_by_hand():
    # w = 1, l = 20 at 27 C: weff = 1 - 0.001 = 0.999 um
    #   head = 345.8312 / (0.999 + 0.1558) = 299.473 ohm
    #   body = 325 x 20.247 / 0.999 = 6586.862 ohm at 30 C,
    #          x (1 - 3 x 0.514e-3 + 9 x 0.122e-5) = 0.998469 -> 6576.777 ohm
    assert size.res_high_po(1.0, 20.0) == pytest.approx(6876.250, abs=0.01)
    # at its tnom the body has no temperature term
    assert size.res_high_po(1.0, 20.0, temp=30.0) == pytest.approx(299.473 + 6586.862, abs=0.01)
    # w = 0.35 under 0.69: weff = 0.35 - 0.001 - 0.0672 x 0.34 = 0.326152 um
    #   head = 345.8312 / 0.481952 = 717.564 ohm
    #   body = 325 x 36.247 / 0.326152 = 36118.972 ohm, x 0.998469 -> 36063.673 ohm
    assert size.res_high_po(0.35, 36.0) == pytest.approx(36781.237, abs=0.01)


def test_built_rz_and_cc():
    rz = size.built_rz()
    # w = 0.69 at 27 C: weff = 0.689 um, head = 345.8312 / 0.8448 = 409.365 ohm
    #   XRB, l = 7: body = 325 x 7.247 / 0.689 = 3418.396 ohm x 0.998469 -> 3413.163 ohm
    assert rz["rb"] == pytest.approx(3822.527, abs=0.01)
    # XNR (2.018 kohm) // XRL (36781.24) = 1913.04
    # fast: XRB + 1913.04
    assert rz["fast"] == pytest.approx(3822.53 + 1913.04, abs=0.05)
    # boost: XRB under three switches in series, 480 ohm // 3822.53 = 426.45
    assert rz["boost"] == pytest.approx(426.45 + 1913.04, abs=0.05)
    assert rz["low"] == pytest.approx(3822.53 + 36781.24, abs=0.05)
    # cap_mim_m3_1 23.85 x 23.85 um: 2 fF/um2 x 24.0 x 24.0 um
    assert size.mim_cap(23.85, 23.85) == pytest.approx(1.152e-12, rel=1e-6)


def test_boost_rz_follows_the_crossover():
    # fu 1.6 times fast: Rz 1.6 times smaller, not half
    assert size.boost_rz(7.2e3, 14e6, 22.4e6) == pytest.approx(4.5e3)
    assert size.boost_rz(7.2e3, 14e6, 28e6) == pytest.approx(3.6e3)


def test_cascoded_load():
    # gm ro of 50 divides the load's conductance by 51
    assert size.cascoded(10e-6, {"gm": 1e-3, "gds": 20e-6}) == pytest.approx(10e-6 / 51)


# SIZES AGAINST THE NETLISTS


def netlist_instances():
    """{instance: (kit device, {w, l, nf, m as written})} of the sized cells."""
    out = {}
    for cell in SIZED_CELLS:
        for line in (CELLS / f"{cell}.spice").read_text().splitlines():
            if not line.startswith("X"):
                continue
            tokens = line.split("$")[0].split()
            kit = next(t for t in tokens if t.startswith("sky130_fd_pr__"))
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            sizes = {k: params[k] for k in ("w", "l", "nf", "m") if k in params}
            if kit.startswith(("sky130_fd_pr__pfet", "sky130_fd_pr__nfet")):
                sizes.setdefault("m", "1")
            out[tokens[0]] = (kit, sizes)
    return out


def test_netlists_hold_the_design():
    built = netlist_instances()
    for name in ("XM1", "XM2", "XM3", "XM4", "XMT", "XM6", "XM7", "XM8", "XMD", "XMS", "XMB",
                 "XRB", "XRL", "XRC"):
        assert name in built
    assert size.netlist_sizes(size.parts(size.procedure())) == built


def test_switch_netlist_holds_the_tracking_rz():
    line = next(line for line in (CELLS / "thabu_switch.spice").read_text().splitlines()
                if line.startswith("XNR "))
    tokens = line.split("$")[0].split()
    params = dict(t.split("=", 1) for t in tokens if "=" in t)
    track = size.TRACK
    assert tokens[5] == "sky130_fd_pr__" + track.device
    assert (params["w"], params["l"], params["nf"]) == (f"{track.w:g}", f"{track.l:g}", str(track.nf))


def test_printed_rows_carry_netlist_sizes():
    built = netlist_instances()
    proc = size.procedure()
    devices = size.parts(proc)
    for m in devices.values():
        m.op = dict.fromkeys(("gm_id", "gm", "gds", "vgs", "vdsat", "ic", "cgg"), 1.0)
    rows = size.device_rows(size.Design(proc, devices, 1e-12, {}))
    seen = set()
    for row in rows:
        for name in row[1].split(", "):
            kit, sizes = built[name]
            assert row[2:7] == [kit, sizes["w"], sizes["l"], sizes["nf"], sizes["m"]]
            seen.add(name)
    assert seen == {n for n in built if n.startswith("XM")}
    lines = size.instance_lines(size.netlist_sizes(devices)).splitlines()
    assert len(lines) == len(built)
    for line in lines:
        name, kit, *params = line.split()
        expected = dict(built[name][1])
        if expected.get("m") == "1":
            del expected["m"]
        assert (kit, dict(p.split("=") for p in params)) == (built[name][0], expected)


# LOOKUPS ON THE SYNTHETIC TABLE


def test_density_on_a_grid_point(tab):
    # gm/ID 20 at L = 1: ID 1 uA on W = 2 um
    assert gmid.current_density(tab, 1.0, 20) == pytest.approx(0.5e-6)
    assert gmid.vgs_at(tab, 1.0, 20) == pytest.approx(0.3)
    assert gmid.vdsat_at(tab, 1.0, 20) == pytest.approx(0.08)


def test_density_between_points(tab):
    # gm/ID 17.5, halfway between 20 (1 uA) and 15 (4 uA): log-interpolated 2 uA
    assert gmid.current_density(tab, 1.0, 17.5) == pytest.approx(1e-6)
    assert gmid.vgs_at(tab, 1.0, 17.5) == pytest.approx(0.35)
    # and back: at 1 uA/um, gm/ID 17.5 and VGS 0.35
    assert gmid.gm_id_at(tab, 1.0, 1e-6) == pytest.approx(17.5)
    assert gmid.vgs_at(tab, 1.0, id_w=1e-6) == pytest.approx(0.35)


def test_per_width_quantities(tab):
    assert gmid.gds_per_id(tab, 1.0, 20) == pytest.approx(0.1)
    assert gmid.cgg_per_w(tab, 1.0, 20) == pytest.approx(2e-15)  # (3 + 0.5 + 0.5) fF / 2 um
    assert gmid.cdd_per_w(tab, 1.0, 20) == pytest.approx(0.75e-15)
    assert gmid.cjd_per_w(tab, 1.0, 20) == pytest.approx(1e-15)


def test_length_interpolation(tab):
    # L = 2 is halfway between 1 and 4 in log L: the geometric mean density
    assert gmid.current_density(tab, 4.0, 20) == pytest.approx(0.125e-6)
    assert gmid.current_density(tab, 2.0, 20) == pytest.approx(0.25e-6)
    assert gmid.gds_per_id(tab, 2.0, 20) == pytest.approx((0.1 + 0.025) / 2)


def test_vds_interpolation(tab):
    assert gmid.gds_per_id(tab, 1.0, 20, vds=0.2) == pytest.approx(0.3)
    assert gmid.gds_per_id(tab, 1.0, 20, vds=0.35) == pytest.approx(0.2)


def test_out_of_range_fails(tab):
    with pytest.raises(gmid.GmidError, match="gm/ID"):
        gmid.current_density(tab, 1.0, 35)
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.current_density(tab, 8.0, 20)
    with pytest.raises(gmid.GmidError, match="outside"):
        gmid.gds_per_id(tab, 1.0, 20, vds=1.0)
    with pytest.raises(gmid.GmidError, match="exactly one"):
        gmid.lookup(tab, "vgs", 1.0, gm_id=20, id_w=1e-6)


def test_specific_current_and_ic(tab):
    # peak gm/ID 30; half of it, 15, sits at 2 uA/um: IC = 2 there, Ispec = 1 uA
    assert gmid.gm_id_max(tab, 1.0) == pytest.approx(30)
    assert gmid.specific_current(tab, 1.0) == pytest.approx(1e-6)
    assert gmid.inversion_coefficient(tab, 1.0, 0.5e-6) == pytest.approx(0.5)


def test_operating_point(tab):
    op = size.operating_point(tab, 2.0, 1.0, 2e-6)  # 1 uA/um
    assert op["gm_id"] == pytest.approx(17.5)
    assert op["gm"] == pytest.approx(35e-6)
    assert op["vgs"] == pytest.approx(0.35)
    assert op["cgg"] == pytest.approx(4e-15)


def test_missing_tables_fail_clearly(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "BUILD", tmp_path)
    monkeypatch.setattr(gmid, "_CACHE", {})
    assert size.main() == 1
    err = capsys.readouterr().err
    assert "python3 -m thabu.gmid" in err


# JUNCTIONS


def test_junction_rule_by_hand():
    # one finger of 4 um: 4 x 0.29 um2 each side, 2 (4 + 0.29) um around
    assert size.junctions(4, 1) == pytest.approx({"ad": 1.16, "as": 1.16, "pd": 8.58, "ps": 8.58})
    # eight fingers of 15 um: four drain strips, five source strips
    assert size.junctions(120, 8) == pytest.approx(
        {"ad": 17.4, "as": 21.75, "pd": 122.32, "ps": 152.9})
    # two fingers: the drain in the middle, sources on both ends
    assert size.junctions(10, 2) == pytest.approx({"ad": 1.45, "as": 2.9, "pd": 10.58, "ps": 21.16})


def test_every_mosfet_follows_the_junction_rule():
    checked = 0
    for path in sorted(CELLS.glob("thabu*.spice")):
        for line in path.read_text().splitlines():
            tokens = line.split("$")[0].split()
            if not tokens or not tokens[0].startswith("X"):
                continue
            if not any(t.startswith(("sky130_fd_pr__pfet", "sky130_fd_pr__nfet")) for t in tokens):
                continue
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            rule = size.junctions(float(params["w"]), int(params["nf"]))
            written = {key: float(params[key]) for key in ("ad", "as", "pd", "ps")}
            assert written == pytest.approx(rule, abs=1e-3), f"{path.name} {tokens[0]}"
            checked += 1
    assert checked >= 30
