import re
import subprocess
import sys
from pathlib import Path

import pytest

from thabu import parasitics
from thabu.parasitics import INNER, ParasiticsError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = CASES / "parasitics_extracted.spice"
SCHEMATIC = CASES / "parasitics_schematic.spice"
GARBLED = CASES / "parasitics_garbled.spice"
FF = 1e-15


def run_main(capsys, *argv):
    status = parasitics.main([str(word) for word in argv])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def printed_rows(stdout):
    """{net: {column: value}} from the printed table, the '-' cells left out."""
    lines = stdout.splitlines()
    header = lines[1].split()
    rows = {}
    for line in lines[2:-1]:
        cells = line.split()
        rows[cells[0]] = {name: float(cell) for name, cell in zip(header[1:], cells[1:]) if cell != "-"}
    return rows


# NUMBERS

@pytest.mark.parametrize("text, value", [
    ("2.5e-15", 2.5e-15), ("1.5f", 1.5e-15), ("0.25fF", 0.25e-15), ("3P", 3e-12),
    ("1meg", 1e6), ("1m", 1e-3), (".5u", 0.5e-6), ("-2n", -2e-9), ("7", 7.0),
])
def test_spice_numbers(text, value):
    assert parasitics.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["vs", "1.5.2f", "{cw}", "", "1e400"])
def test_not_numbers(text):
    assert parasitics.spice_number(text) is None


# KNOWN ANSWER

def test_sums_per_port_net():
    extracted = parasitics.only_subcircuit(EXTRACTED)
    schematic = parasitics.read_subcircuits(SCHEMATIC)["blk"]
    rows = {net: (total, explicit, pairs) for net, total, explicit, pairs in parasitics.table(extracted, schematic)}

    assert list(rows) == ["a", "b", "mid", "vss"]
    assert rows["a"][0] == pytest.approx(4.25 * FF)
    assert rows["b"][0] == pytest.approx(7.5 * FF)
    assert rows["mid"][0] == pytest.approx(2.0 * FF)
    assert rows["vss"][0] == pytest.approx(6.5 * FF)
    assert rows["a"][2] == pytest.approx({"b": 2.5 * FF, "vss": 1.5 * FF, INNER: 0.25 * FF})
    assert rows["b"][2] == pytest.approx({"a": 2.5 * FF, "vss": 4.0 * FF, "mid": 1.0 * FF})

    assert [rows[net][1] for net in ("a", "b")] == [0.0, 0.0]
    assert rows["mid"][1] == pytest.approx(5 * FF)
    assert rows["vss"][1] == pytest.approx(5 * FF)


def test_command_line(capsys):
    status, out, err = run_main(capsys, EXTRACTED, SCHEMATIC)
    assert status == 0, err
    assert out.splitlines()[0] == "blk: capacitance per port net from C lines, fF"
    assert out.splitlines()[-1] == "all C lines: 10.250 fF"
    rows = printed_rows(out)
    assert rows["mid"] == {"extracted": 2.0, "schematic": 5.0, "to_a": 0.0, "to_b": 1.0, "to_vss": 1.0, "to_inner": 0.0}
    assert rows["a"]["to_inner"] == 0.25
    assert err == ""


def test_without_schematic(capsys):
    status, out, _ = run_main(capsys, EXTRACTED)
    assert status == 0
    assert {net: row["schematic"] for net, row in printed_rows(out).items()} == dict.fromkeys(("a", "b", "mid", "vss"), 0.0)


def test_module_entry():
    result = subprocess.run([sys.executable, "-m", "thabu.parasitics", str(EXTRACTED)],
                            cwd=ROOT, capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    assert "all C lines: 10.250 fF" in result.stdout


# FAILURES

def test_missing_file(capsys, tmp_path):
    status, out, err = run_main(capsys, tmp_path / "absent.spice")
    assert status == 1
    assert out == ""
    assert "cannot read" in err


def test_unreadable_capacitor(capsys):
    status, out, err = run_main(capsys, GARBLED)
    assert status == 1
    assert out == ""
    assert "parasitics_garbled.spice:5: unreadable capacitor" in err


@pytest.mark.parametrize("content, message", [
    (b".subckt blk a vss\n1.5f a vss\n.ends blk\n", ":2: not a SPICE card"),
    (b"+ a vss 1f\n.subckt blk a vss\n.ends blk\n", ":1: continuation"),
    (b".subckt blk a vss\nC1 a vss 1f\n", "has no .ends"),
    (b".subckt blk a vss\n.subckt inner a\n.ends inner\n.ends blk\n", ".subckt inside blk"),
    (b"* nothing here\n", "0 subcircuits"),
    (b"\xff\xfe\x00C", "cannot read"),
])
def test_broken_netlists(tmp_path, content, message):
    path = tmp_path / "broken.spice"
    path.write_bytes(content)
    with pytest.raises(ParasiticsError, match=re.escape(message)):
        parasitics.report(path)


def test_two_subcircuits_are_no_flat_extraction():
    with pytest.raises(ParasiticsError, match="2 subcircuits"):
        parasitics.report(SCHEMATIC)


def test_schematic_must_hold_the_cell(tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt nand a b y vss\n.ends nand\n")
    with pytest.raises(ParasiticsError, match="no subcircuit blk"):
        parasitics.report(EXTRACTED, other)


def test_ports_must_agree(tmp_path):
    other = tmp_path / "blk.spice"
    other.write_text(".subckt blk a b vss\n.ends blk\n")
    with pytest.raises(ParasiticsError, match="ports differ"):
        parasitics.report(EXTRACTED, other)


def test_usage(capsys):
    status, out, err = run_main(capsys)
    assert status == 1
    assert "usage" in err
