import subprocess
import sys
from pathlib import Path

import pytest

from thabu import lef
from thabu.lef import LefError, Rect

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent
SWITCH = CASES / "lef_switch.lef"
TEXT = SWITCH.read_text()

VDD_PORT = """    PORT
      LAYER met1 ;
        RECT 4.845 17.100 5.165 17.220 ;
    END
  END vdd
"""


def written(tmp_path, text):
    path = tmp_path / "cut.lef"
    path.write_text(text)
    return path


# KNOWN ANSWERS

def test_macro_header():
    macro = lef.read_lef(SWITCH)
    assert macro.name == "thabu_switch"
    assert macro.macro_class == "BLOCK"
    assert (macro.width, macro.height) == (15.5, 18.25)
    assert macro.origin == (0.0, 0.0)
    assert macro.box == (0.0, 0.0, 15.5, 18.25)
    assert macro.area == pytest.approx(282.875)


def test_pins_in_file_order_with_direction_and_use():
    macro = lef.read_lef(SWITCH)
    assert [pin.name for pin in macro.pins] == ["vss", "vdd", "boost", "en", "fast", "vbp", "out", "stage", "first"]
    assert (macro.pin("vss").direction, macro.pin("vss").use) == ("INOUT", "GROUND")
    assert (macro.pin("vdd").direction, macro.pin("vdd").use) == ("INOUT", "POWER")
    assert (macro.pin("en").direction, macro.pin("en").use) == ("INPUT", "SIGNAL")
    assert (macro.pin("out").direction, macro.pin("out").use) == ("OUTPUT", "ANALOG")


def test_port_rectangles():
    macro = lef.read_lef(SWITCH)
    assert macro.pin("vss").rects == [Rect("met1", 0.0, 9.0, 0.41, 10.0)]
    assert macro.pin("stage").rects == [Rect("met2", 14.205, 3.97, 15.5, 6.23)]
    assert all(len(pin.rects) == 1 for pin in macro.pins)


def test_obstructions():
    macro = lef.read_lef(SWITCH)
    assert macro.obstruction_layers == ["pwell", "nwell", "li1", "met1", "met2", "met3"]
    assert len(macro.obstructions) == 8
    assert macro.obstructions[0] == Rect("pwell", -0.13, 17.71, 15.63, 18.38)
    assert [rect.routing for rect in macro.obstructions[:3]] == [False, False, True]


def test_origin_moves_the_box_not_the_shapes(tmp_path):
    text = TEXT.replace("ORIGIN 0.000 0.000", "ORIGIN 0.130 0.130").replace("SIZE 15.500 BY 18.250",
                                                                           "SIZE 15.760 BY 18.510")
    macro = lef.read_lef(written(tmp_path, text))
    assert macro.box == pytest.approx((-0.13, -0.13, 15.63, 18.38))
    assert macro.pin("vss").rects[0].x0 == 0.0


def test_optional_statements_may_be_absent(tmp_path):
    text = TEXT.replace("    DIRECTION INOUT ;\n    USE POWER ;\n", "").replace("  CLASS BLOCK ;\n", "")
    macro = lef.read_lef(written(tmp_path, text))
    assert (macro.pin("vdd").direction, macro.pin("vdd").use, macro.macro_class) == (None, None, None)


def test_tristate_direction_and_shape(tmp_path):
    text = TEXT.replace("    DIRECTION OUTPUT ;\n", "    DIRECTION OUTPUT TRISTATE ;\n    SHAPE ABUTMENT ;\n")
    macro = lef.read_lef(written(tmp_path, text))
    assert (macro.pin("out").direction, macro.pin("out").shape) == ("OUTPUT TRISTATE", "ABUTMENT")


# FAILURES

@pytest.mark.parametrize("old, new, message", [
    ("MACRO thabu_switch\n", "", r":8: CLASS is not read at the top"),
    ("  SIZE 15.500 BY 18.250 ;\n", "", r"MACRO thabu_switch has no SIZE"),
    ("  SIZE 15.500 BY 18.250 ;\n", "  SIZE 15.500 18.250 ;\n", r":12: SIZE 15.500 18.250 is not 'SIZE w BY h'"),
    (VDD_PORT, "  END vdd\n", r":24: pin vdd has no PORT rectangle"),
    ("    USE POWER ;\n", "    USE POWER ;\n    CAPACITANCE 0.1 ;\n", r":24: CAPACITANCE inside PIN vdd is not read"),
    ("        RECT 4.845 17.100 5.165 17.220 ;\n", "        POLYGON 4.845 17.100 5.165 17.220 5.0 17.3 ;\n",
     r":26: POLYGON inside PORT is not read"),
    ("        RECT 4.845 17.100 5.165 17.220 ;\n", "        RECT 4.845 17.100 5.165 ;\n",
     r":26: RECT needs 4 numbers"),
    ("        RECT 4.845 17.100 5.165 17.220 ;\n", "        RECT 4.845 17.1OO 5.165 17.220 ;\n",
     r":26: RECT .* is not 4 numbers"),
    ("        RECT 4.845 17.100 5.165 17.220 ;\n", "        RECT 4.845 17.100 nan 17.220 ;\n",
     r":26: RECT .* is not 4 numbers"),
    ("  SIZE 15.500 BY 18.250 ;\n", "  SIZE 15.500 BY 0 ;\n", r":12: SIZE 15.500 BY 0 is not a box"),
    ("      LAYER met1 ;\n        RECT 4.845", "        RECT 4.845", r"RECT before any LAYER"),
    ("    USE POWER ;\n", "    USE SUPPLY ;\n", r":23: pin vdd: USE SUPPLY is none of"),
    ("    DIRECTION INOUT ;\n    USE POWER ;\n", "    DIRECTION BOTH ;\n    USE POWER ;\n",
     r":22: pin vdd: DIRECTION BOTH is none of"),
    ("  END vdd\n", "  END vdd2\n", r":28: END vdd2 where END vdd closes the block"),
    ("END LIBRARY\n", "END LIBRARY\nMACRO spare\n", r"text after END LIBRARY"),
    ("  OBS\n", "  PROPERTY LEFsite core ;\n  OBS\n", r"PROPERTY inside MACRO thabu_switch is not read"),
])
def test_unreadable_text_fails(tmp_path, old, new, message):
    assert TEXT.count(old) == 1
    with pytest.raises(LefError, match=message):
        lef.read_lef(written(tmp_path, TEXT.replace(old, new)))


def test_a_pin_defined_twice_fails(tmp_path):
    vdd = TEXT[TEXT.index("  PIN vdd\n"):TEXT.index("  PIN boost\n")]
    with pytest.raises(LefError, match="pin vdd is defined twice"):
        lef.read_lef(written(tmp_path, TEXT.replace(vdd, vdd + vdd)))


def test_no_macro_fails(tmp_path):
    text = TEXT[:TEXT.index("MACRO")] + "END LIBRARY\n"
    with pytest.raises(LefError, match="0 MACRO blocks"):
        lef.read_lef(written(tmp_path, text))


@pytest.mark.parametrize("cut, where", [
    ("        RECT 0.000 9.000", "inside PORT of PIN vss of MACRO thabu_switch"),
    ("  END vss\n", "inside MACRO thabu_switch"),
    ("      LAYER met3 ;\n", "inside OBS of MACRO thabu_switch"),
    ("END thabu_switch\n", "before END LIBRARY"),
])
def test_truncated_file_fails(tmp_path, cut, where):
    text = TEXT[:TEXT.index(cut) + len(cut)]
    with pytest.raises(LefError, match=f"the file ends {where}; it is cut off"):
        lef.read_lef(written(tmp_path, text))


def test_absent_file_fails(tmp_path):
    with pytest.raises(LefError, match="cannot read .*absent.lef"):
        lef.read_lef(tmp_path / "absent.lef")


# COMMAND LINE

def test_command_line_prints_the_macro(capsys):
    assert lef.main([str(SWITCH)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("MACRO thabu_switch CLASS BLOCK SIZE 15.5 BY 18.25 ORIGIN 0 0\n")
    assert "  PIN stage INPUT ANALOG 1 rectangles on met2\n" in out
    assert out.endswith("  OBS on pwell nwell li1 met1 met2 met3\n")


def test_command_line_exits_2_on_error(tmp_path):
    path = written(tmp_path, TEXT[:len(TEXT) // 2])
    result = subprocess.run([sys.executable, "-m", "thabu.lef", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("lef: ") and "cut off" in result.stderr
    assert lef.main([]) == 2
