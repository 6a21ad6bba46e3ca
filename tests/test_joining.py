#-------------------------------------------------------------------------------
# test_joining.py  joining-track capacitance on known netlists
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import joining

SCHEMATIC = """.subckt baulk_macro CLK A B VDD VSS
XONE  CLK  N  VDD VSS  leaf_one
XTWO  N    B  VDD VSS  leaf_two
.ends
"""

MACRO = """.subckt baulk_macro CLK A B VDD VSS
C0 n VSS 5f
C1 n CLK 1e-15
C2 CLK VSS 3.5f
C3 B VSS 0.02f
X0 N CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
"""

LEAVES = {
    "leaf_one": """.subckt leaf_one IN OUT VDD VSS
C0 OUT VSS 1.5f
C1 IN VSS 0.5f
.ends
""",
    "leaf_two": """.subckt leaf_two IN OUT VDD VSS
C0 IN VSS 2f
.ends
""",
}


def test_known_nets():
    values = joining.joining(SCHEMATIC, MACRO, LEAVES)
    # N: 5 + 1 in the macro, less 1.5 and 2 in the two leaves
    assert values["N"] == pytest.approx(2.5)
    # CLK: 3.5 + 1 less 0.5; B: 0.02 less 0
    assert values["CLK"] == pytest.approx(4.0)
    assert values["B"] == pytest.approx(0.02)
    assert "VDD" not in values


def test_units():
    assert joining.spice_number("2.5f") == pytest.approx(2.5e-15)
    assert joining.spice_number("1e-15") == pytest.approx(1e-15)
    assert joining.spice_number("0.3p") == pytest.approx(3e-13)


def test_missing_leaf_fails():
    with pytest.raises(ValueError):
        joining.joining(SCHEMATIC, MACRO, {"leaf_one": LEAVES["leaf_one"]})


def test_net_missing_from_macro_fails():
    with pytest.raises(ValueError):
        joining.joining(SCHEMATIC, MACRO.replace("C0 n VSS 5f\nC1 n CLK 1e-15\n", ""), LEAVES)


def test_garbled_capacitor_fails():
    with pytest.raises(ValueError):
        joining.joining(SCHEMATIC, MACRO.replace("C2 CLK VSS 3.5f", "C2 CLK VSS 3.5x"), LEAVES)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        joining.main(["--schematic", str(tmp_path / "none.spice"), "--macro", str(tmp_path / "m"),
                      "--leaves", str(tmp_path / "l.spice"), "--out", str(tmp_path / "out.inc")])


def test_large_loss_fails(tmp_path):
    paths = {}
    for name, text in {"schematic": SCHEMATIC, "macro": MACRO.replace("C0 n VSS 5f", "C0 n VSS 1f"),
                       **LEAVES}.items():
        paths[name] = tmp_path / f"{name}.spice"
        paths[name].write_text(text)
    # N: 1 + 1 in the macro against 3.5 in the leaves
    with pytest.raises(SystemExit):
        joining.main(["--schematic", str(paths["schematic"]), "--macro", str(paths["macro"]),
                      "--leaves", str(paths["leaf_one"]), str(paths["leaf_two"]),
                      "--out", str(tmp_path / "out.inc")])
