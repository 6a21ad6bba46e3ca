#-------------------------------------------------------------------------------
# test_datasheet.py  run records read by the datasheet
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import datasheet


def sign_off(folder, values, logs=None):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text("| Row |\n|---|\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    for (bench, run, log), text in (logs or {}).items():
        (spec / bench / run).mkdir(parents=True, exist_ok=True)
        (spec / bench / run / log).write_text(text)
    return datasheet.Run(folder)


def test_worst_corner_in_both_orders(tmp_path):
    run = sign_off(tmp_path, "read_access,ss temp=-20.0,3.73,ns,schematic\n"
                             "read_access,ss temp=85.0,3.65,ns,schematic\n"
                             "lbl_coupling,ff,6.0,%,layout\nlbl_coupling,ff,8.0,%,layout\n"
                             "lbl_coupling,tt,7.0,%,layout\n")
    assert datasheet.worst_by_corner(run.row("read_access"), max) == {"ss": 3.73}
    assert datasheet.worst_by_corner(list(reversed(run.row("read_access"))), max) == {"ss": 3.73}
    assert datasheet.worst_by_corner(run.row("lbl_coupling"), max) == {"ff": 8.0, "tt": 7.0}
    assert datasheet.worst_by_corner(run.row("lbl_coupling"), min) == {"ff": 6.0, "tt": 7.0}


def test_printed_figures_and_stage_order(tmp_path):
    stages = "".join(f"stage_{s}_ns = {0.5 * (k + 1)}\n" for k, s in enumerate(datasheet.STAGES))
    swapped = stages.replace("stage_gbl_ns = 2.5", "stage_gbl_ns = 3.5")
    run = sign_off(tmp_path, "read_access,ss,3.5,ns,schematic\n",
                   {("read_access", "ss_temp_-20", "post.log"): "errors = 0\n" + stages,
                    ("read_access", "ss_temp_85", "post.log"): swapped})
    assert run.printed("read_access", "ss_temp_-20")["stage_dout_ns"] == [3.5]
    with pytest.raises(datasheet.DatasheetError, match="out of order"):
        datasheet.access_stages(run)


@pytest.mark.parametrize("values", ["", "row,where\nx,tt\n", "row,where,value,unit,netlist\nx,tt,fast,,layout\n"])
def test_garbled_values_fail(tmp_path, values):
    spec = tmp_path / "spec"
    spec.mkdir()
    (spec / "table.md").write_text("| Row |\n")
    (spec / "values.csv").write_text(values)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.Run(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="make test"):
        datasheet.Run(tmp_path)
    run = sign_off(tmp_path / "baulk", "address,tt,0,,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        run.printed("energy", "tt")
    with pytest.raises(datasheet.DatasheetError):
        run.row("read_energy")


LEF = """MACRO baulk_macro
  CLASS BLOCK ;
  SIZE 140.500 BY 112.230 ;
  PIN DIN1
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 44.500 0.000 44.800 0.600 ;
    END
  END DIN1
  PIN CLK
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 11.650 0.000 11.910 0.600 ;
    END
  END CLK
  PIN DIN0
    DIRECTION INPUT ;
    PORT
      LAYER Metal2 ;
        RECT 39.500 0.000 39.800 0.600 ;
    END
  END DIN0
END baulk_macro
"""


def test_lef_size_and_pins(tmp_path):
    path = tmp_path / "macro.lef"
    path.write_text(LEF)
    size, pins = datasheet.lef_abstract(path)
    assert size == (140.5, 112.23)
    assert [name for name, _, _ in pins] == ["DIN1", "CLK", "DIN0"]
    table = datasheet.pin_table(pins)
    # the bus runs from bit 0 to bit 1 whatever the order in the file
    assert "| DIN[1:0] | Metal2 | 0.30 x 0.60 | 39.65, 0.30 to 44.65, 0.30 |" in table
    assert "| CLK | Metal2 | 0.26 x 0.60 | 11.78, 0.30 |" in table


def test_garbled_lef_fails(tmp_path):
    path = tmp_path / "macro.lef"
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.lef_abstract(path)
    path.write_text(LEF.replace("SIZE 140.500 BY 112.230 ;", ""))
    with pytest.raises(datasheet.DatasheetError, match="SIZE"):
        datasheet.lef_abstract(path)
    path.write_text(LEF.replace("        RECT 11.650 0.000 11.910 0.600 ;\n", ""))
    with pytest.raises(datasheet.DatasheetError, match="CLK"):
        datasheet.lef_abstract(path)
    path.write_text(LEF.replace("LAYER Metal2 ;\n        RECT 39.5", "LAYER Metal4 ;\n        RECT 39.5"))
    with pytest.raises(datasheet.DatasheetError, match="DIN"):
        datasheet.pin_table(datasheet.lef_abstract(path)[1])
