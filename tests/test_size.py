"""thabu.size: the Miller procedure on known figures, and the table lookups.

No ngspice here: the lookups run on a hand-made table with known answers,
tests/cases/gmid_synthetic.csv (W = 2 um; L = 1 and 4 um).
"""

from pathlib import Path

import pytest

from thabu import gmid, size

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def tab():
    return gmid.read_table(CASES / "gmid_synthetic.csv")


# ------------------------------------------------ the paper's own figures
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


# ------------------------------------------------------ THABU's procedure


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
    # pair of 90 um2 at 10.9 mV um: 1.6 mV; mirror of 45 um2 at 5.5 mV um: 1.16 mV
    assert size.pair_offset_sigma(10.9e-3, 90) == pytest.approx(1.625e-3, rel=1e-3)
    m = size.mirror_offset_sigma(5.5e-3, 45, 100e-6, 100e-6)
    assert m == pytest.approx(1.159e-3, rel=1e-3)
    assert size.mirror_offset_sigma(5.5e-3, 45, 50e-6, 100e-6) == pytest.approx(m / 2)
    assert size.rss(1.625e-3, 1.159e-3) == pytest.approx(1.996e-3, rel=1e-3)


def test_fingers_and_grid():
    assert size.fingers(193.9) == 10
    assert size.fingers(22.5) == 2
    assert size.fingers(31.9, even=False) == 2
    assert size.fingers(41, even=False) == 3
    assert size.on_grid(31.937, 2) == pytest.approx(31.94)


# ------------------------------------- lookups on the synthetic table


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
