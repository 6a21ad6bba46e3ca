#-------------------------------------------------------------------------------
# test_plot_access.py  run folders of the read access sweep
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import plot_access


def sweep(tmp_path, runs):
    for name, text in runs.items():
        folder = tmp_path / name
        folder.mkdir()
        if text is not None:
            (folder / "post.log").write_text(text)
    return tmp_path


def test_runs_by_supply_in_temperature_order(tmp_path):
    folder = sweep(tmp_path, {"ss_temp_85_vdd_1.08": "errors = 0\naccess_ns = 3.65\n",
                              "ss_temp_-20_vdd_1.08": "access_ns = 3.73\n",
                              "ss_temp_-20_vdd_1.32": "access_ns = 2.10\n",
                              "notes": None})
    points = plot_access.read_runs(folder)
    assert points == {("ss", 1.08): [(-20.0, 3.73), (85.0, 3.65)], ("ss", 1.32): [(-20.0, 2.10)]}


@pytest.mark.parametrize("text", [None, "errors = 0\n", "access_ns = 3.7\naccess_ns = 3.8\n",
                                  "access_ns = fast\n"])
def test_run_without_one_access_fails(tmp_path, text):
    with pytest.raises(SystemExit):
        plot_access.read_runs(sweep(tmp_path, {"ss_temp_27_vdd_1.2": text}))


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(SystemExit):
        plot_access.read_runs(tmp_path)
