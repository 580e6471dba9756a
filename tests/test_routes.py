import subprocess
import sys
from pathlib import Path

import pytest

from thabu import routes

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
MACRO = CASES / "routes_macro.spice"
SCHEMATIC = CASES / "routes_schematic.spice"
LEAVES = [CASES / f"routes_{block}.spice" for block in ("bias", "input", "output", "miller", "switch")]


def run_main(capsys, macro=MACRO, schematic=SCHEMATIC, leaves=LEAVES):
    status = routes.main([str(path) for path in [macro, schematic, *leaves]])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def budget_rows(stdout):
    """{item: [macro, leaves, added, budget, verdict]} from the first table."""
    lines = stdout.split("\n\n")[0].splitlines()[2:]
    rows = {}
    for line in lines:
        item, *cells = line.rsplit(None, 5)
        rows[item] = [float(cell) for cell in cells[:4]] + cells[4:]
    return rows


def net_rows(stdout):
    """{net: [macro, leaves, added]} from the second table."""
    lines = stdout.split("\n\n")[1].splitlines()[1:]
    return {name: [float(cell) for cell in cells] for name, *cells in (line.rsplit(None, 3) for line in lines)}


def edited(tmp_path, path, old, new):
    text = path.read_text()
    assert old in text
    copy = tmp_path / path.name
    copy.write_text(text.replace(old, new))
    return copy


# KNOWN ANSWER

def test_budgets(capsys):
    status, out, err = run_main(capsys)
    assert status == 0, err
    assert err == ""
    assert out.splitlines()[0] == "thabu: capacitance the top cell's routes add, fF (vbp is the top net iref)"
    assert budget_rows(out) == {
        "first, to every net": [13.0, 8.0, 5.0, 15.0, "within"],
        "stage-first + out-first": [2.0, 0.5, 1.5, 2.0, "within"],
        "stage-vbp + out-vbp": [2.25, 0.0, 2.25, 4.0, "within"],
        "vbp, to every net": [45.5, 13.5, 32.0, 100.0, "within"],
    }


def test_per_net(capsys):
    _, out, _ = run_main(capsys)
    rows = net_rows(out)
    assert list(rows)[:9] == ["vdd", "vss", "inp", "inn", "out", "iref", "en", "fast", "boost"]
    assert set(rows) == {"vdd", "vss", "inp", "inn", "out", "iref", "en", "fast", "boost", "vbc", "bank", "stack",
                         "first", "mirror", "stage", "rmid", "tap", "all C cards"}
    assert rows["vdd"] == [30.0, 10.0, 20.0]
    assert rows["vss"] == [58.75, 17.75, 41.0]
    assert rows["out"] == [32.0, 5.25, 26.75]
    assert rows["stage"] == [61.25, 57.25, 4.0]
    assert rows["vbc"] == [0.25, 0.5, -0.25]
    assert rows["tap"] == [50.5, 50.5, 0.0]
    assert rows["bank"] == [0.0, 0.0, 0.0]
    assert rows["all C cards"] == [155.5, 90.5, 65.0]


def test_leaf_nets_renamed():
    macro, nets = routes.extraction(MACRO)
    placed = routes.instances(SCHEMATIC, macro.name)
    leaves = {leaf.name: leaf for leaf, _ in map(routes.extraction, LEAVES)}
    own = routes.leaf_sums(nets, placed, leaves, MACRO)

    assert own[("iref", "vdd")] == pytest.approx(10e-15)
    assert own[("first", "xinput_tail")] == pytest.approx(1.5e-15)
    assert own[("xswitch_zgate", "xswitch_zmid")] == pytest.approx(0.5e-15)
    assert own[("vss", "xmiller_net_1_695_27_48")] == pytest.approx(1e-15)
    assert ("vbp", "vdd") not in own
    assert {"bank", "stack", "xinput_tail"} <= nets


def test_on_the_limit_is_within(capsys, tmp_path):
    macro = edited(tmp_path, MACRO, "C9 out first 1.25e-15", "C9 out first 1.75e-15")
    status, out, _ = run_main(capsys, macro=macro)
    assert status == 0
    assert budget_rows(out)["stage-first + out-first"] == [2.5, 0.5, 2.0, 2.0, "within"]


def test_over_budget(capsys, tmp_path):
    macro = edited(tmp_path, MACRO, "C21 iref out 7.5e-16", "C21 iref out 3e-15")
    status, out, err = run_main(capsys, macro=macro)
    assert status == 1
    assert err == ""
    rows = budget_rows(out)
    assert rows["stage-vbp + out-vbp"] == [4.5, 0.0, 4.5, 4.0, "over"]
    assert rows["vbp, to every net"][2:] == [34.25, 100.0, "within"]


def test_schematic_resistors_read_past(capsys, tmp_path):
    schematic = edited(tmp_path, SCHEMATIC, "Cw_tap tap vss 5f", "Cw_tap tap vss 5f\nRw_out out pad 12")
    status, out, _ = run_main(capsys, schematic=schematic)
    assert status == 0
    assert net_rows(out)["all C cards"] == [155.5, 90.5, 65.0]


def test_module_entry():
    result = subprocess.run([sys.executable, "-m", "thabu.routes", str(MACRO), str(SCHEMATIC), *map(str, LEAVES)],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    assert "stage-vbp + out-vbp      2.25   0.00    2.25   4.00    within" in result.stdout


# FAILURES

def test_leaf_without_extraction(capsys):
    status, out, err = run_main(capsys, leaves=LEAVES[:-1])
    assert (status, out) == (2, "")
    assert "no extraction given for thabu_switch (xswitch)" in err


def test_leaf_not_placed(capsys, tmp_path):
    spare = tmp_path / "spare.spice"
    spare.write_text(".subckt thabu_spare a vss\nC0 a vss 1f\n.ends thabu_spare\n")
    status, out, err = run_main(capsys, leaves=[*LEAVES, spare])
    assert (status, out) == (2, "")
    assert "no instance of thabu_spare" in err


def test_leaf_given_twice(capsys):
    status, _, err = run_main(capsys, leaves=[*LEAVES, LEAVES[0]])
    assert status == 2
    assert "a second extraction of thabu_bias" in err


def test_macro_without_port_net(capsys, tmp_path):
    macro = edited(tmp_path, MACRO, "C8 first rmid 2.5e-16\n", "")
    status, out, err = run_main(capsys, macro=macro)
    assert (status, out) == (2, "")
    assert "no net rmid, which port rmid of xmiller maps to" in err


def test_port_count(capsys, tmp_path):
    leaf = edited(tmp_path, LEAVES[3], "rmid tap vss\n", "rmid tap\n")
    status, _, err = run_main(capsys, leaves=[*LEAVES[:3], leaf, LEAVES[4]])
    assert status == 2
    assert "xmiller has 5 nodes where thabu_miller has 4 ports" in err


def test_macro_ports_differ(capsys, tmp_path):
    macro = edited(tmp_path, MACRO, "iref en fast boost", "iref en fast")
    status, _, err = run_main(capsys, macro=macro)
    assert status == 2
    assert "ports differ" in err


def test_schematic_without_macro(capsys, tmp_path):
    schematic = tmp_path / "top.spice"
    schematic.write_text(".subckt buffer vdd vss inp inn out iref en fast boost\n.ends buffer\n")
    status, _, err = run_main(capsys, schematic=schematic)
    assert status == 2
    assert "no subcircuit thabu" in err


@pytest.mark.parametrize("old, new, message", [
    ("C23 en vss 1e-15", "R1 out pad 12", ":35: unparsed card 'R1 out pad 12'"),
    ("C23 en vss 1e-15", "C23 en vss 1x-15", ":35: unreadable capacitor"),
    ("C23 en vss 1e-15", "1e-15 en vss", ":35: not a SPICE card"),
    (".ends thabu", ".ends thabu\nC99 out vss 1f", ":37: unparsed card"),
])
def test_unparsed_macro(capsys, tmp_path, old, new, message):
    status, out, err = run_main(capsys, macro=edited(tmp_path, MACRO, old, new))
    assert (status, out) == (2, "")
    assert message in err
    assert len(err.splitlines()) == 1


def test_unparsed_schematic(capsys, tmp_path):
    schematic = edited(tmp_path, SCHEMATIC, "Cw_tap tap vss 5f", "Lw_tap tap vss 1n")
    status, _, err = run_main(capsys, schematic=schematic)
    assert status == 2
    assert "unparsed card 'Lw_tap tap vss 1n'" in err


def test_missing_file(capsys, tmp_path):
    status, out, err = run_main(capsys, leaves=[*LEAVES[:4], tmp_path / "thabu_switch.spice"])
    assert (status, out) == (2, "")
    assert "cannot read" in err


def test_usage(capsys):
    status = routes.main([str(MACRO), str(SCHEMATIC)])
    assert status == 2
    assert "usage" in capsys.readouterr().err
