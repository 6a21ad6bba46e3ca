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
