from pathlib import Path

import numpy as np
import pytest

from thabu import gmid

CASES = Path(__file__).parent / "cases"
# The saved output comes from gmid.write_deck for nfet_01v8_lvt at L = 1 um
# (tt, 27 C) with the sweep cut to VGS = 0, 0.3, 0.6 V.
DEV = gmid.Device("sky130_fd_pr__nfet_01v8_lvt", "n", (1.0,))


def test_parse_saved_output():
    vec = gmid.parse_raw(CASES / "gmid_ngspice_ok.raw")
    assert np.allclose(vec["v-sweep"], [0.0, 0.3, 0.6])
    # the v( ) and i( ) wrappers that ngspice adds are removed
    assert "@m.xm_l0_d3_b0.msky130_fd_pr__nfet_01v8_lvt[id]" in vec
    assert "@m.xm_l0_d3_b0.msky130_fd_pr__nfet_01v8_lvt[vth]" in vec
    assert len(vec) == 1 + len(gmid.VDS_VALUES) * len(gmid.OP_PARAMS)


def test_rows_from_saved_output():
    rows = gmid.build_rows(DEV, gmid.parse_raw(CASES / "gmid_ngspice_ok.raw"))
    assert len(rows) == 3 * len(gmid.VDS_VALUES)
    r = [x for x in rows if x["vds"] == 0.5 and abs(x["vgs"] - 0.6) < 1e-9][0]
    # a 10/1 nfet_01v8_lvt at 0.6 V: tens of uA, gm/ID between 5 and 20, VT near 0.48 V
    assert 5e-6 < r["id"] < 1e-4
    assert 5 < r["gm"] / r["id"] < 20
    assert 0.4 < r["vth"] < 0.55
    assert r["cgs"] > 0  # stored as -dQg/dVs
    # the current rises with VGS
    ids = [x["id"] for x in rows if x["vds"] == 0.5]
    assert ids == sorted(ids)


def test_write_and_read_table(tmp_path):
    rows = gmid.build_rows(DEV, gmid.parse_raw(CASES / "gmid_ngspice_ok.raw"))
    path = tmp_path / "t.csv"
    gmid.write_table(path, rows, {"device": DEV.name, "w_um": 10.0})
    tab = gmid.read_table(path)
    assert tab.lengths == [1.0]
    assert tab.values("vds") == list(gmid.VDS_VALUES)
    assert np.isclose(tab.curve(1.0, 0.5)["id"][-1],
                      [x["id"] for x in rows if x["vds"] == 0.5][-1], rtol=1e-5)


def test_missing_output_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="no ngspice output"):
        gmid.parse_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("name, message", [
    ("gmid_ngspice_truncated.raw", "truncated or garbled"),
    ("gmid_ngspice_garbled.raw", "non-numeric"),
    ("gmid_synthetic.csv", "not an ngspice ASCII raw"),
])
def test_bad_output_fails(name, message):
    with pytest.raises(gmid.GmidError, match=message):
        gmid.parse_raw(CASES / name)


def test_missing_vector_fails():
    vec = gmid.parse_raw(CASES / "gmid_ngspice_ok.raw")
    del vec["@m.xm_l0_d2_b0.msky130_fd_pr__nfet_01v8_lvt[gm]"]
    with pytest.raises(gmid.GmidError, match="missing"):
        gmid.build_rows(DEV, vec)


def test_empty_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="empty"):
        gmid.write_table(tmp_path / "e.csv", [], {})
    (tmp_path / "e.csv").write_text("# device: x\nl,vds,vgs,id,gm\n")
    with pytest.raises(gmid.GmidError, match="empty"):
        gmid.read_table(tmp_path / "e.csv")


def test_missing_table_says_what_to_run(tmp_path):
    with pytest.raises(gmid.GmidError, match="python3 -m thabu.gmid"):
        gmid.read_table(tmp_path / "nfet_01v8_lvt__tt.csv")


def test_failed_run_log():
    text = (CASES / "gmid_ngspice_badmodel.log").read_text()
    with pytest.raises(gmid.GmidError, match="valid modelname"):
        gmid.check_log(text, 1)
    # an error in the log fails the run even with exit status 0
    with pytest.raises(gmid.GmidError):
        gmid.check_log(text, 0)
    gmid.check_log((CASES / "gmid_ngspice_ok.log").read_text(), 0)


def test_deck_loads_models_the_fast_way(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    comb = root / "sky130A" / "libs.tech" / "combined"
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(gmid.GmidError, match="missing model files"):
        gmid.write_deck(DEV, "ss_cold", tmp_path)
    # make the files exist, empty
    names = ["continuous/parameters_fet_ss.spice", "continuous/parameters_res_nom.spice",
             "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice",
             "continuous/models_diodes.spice", "continuous/models_resistors.spice",
             "continuous/models_capacitors.spice", "corners/ss.spice",
             "corners/ss/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
             "rescap/res_typical__cap_typical__lin.spice"]
    for n in names:
        (comb / n).parent.mkdir(parents=True, exist_ok=True)
        (comb / n).write_text("")
    deck = gmid.write_deck(DEV, "ss_cold", tmp_path).read_text()
    assert deck.index("MC_MM_SWITCH=0") < deck.index("parameters_fet_ss.spice")
    assert ".lib" not in deck
    assert ".temp -40" in deck
    assert "set num_threads=1" in deck
    for line in deck.splitlines():
        if line.startswith("xm_"):
            assert all(f" {k}=" in line for k in ("ad", "as", "pd", "ps", "nf", "w", "l"))


def test_pdk_root_required(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.GmidError, match="PDK_ROOT"):
        gmid.pdk_root()


def test_diffusion_geometry():
    g = gmid.diffusion(10, 1)
    assert g == pytest.approx({"ad": 2.9, "as": 2.9, "pd": 20.58, "ps": 20.58})
    g = gmid.diffusion(20, 4)  # 5 um fingers: 2 drain stripes, 3 source stripes
    assert g == pytest.approx({"ad": 2.9, "as": 4.35, "pd": 21.16, "ps": 31.74})
