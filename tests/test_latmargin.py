#-------------------------------------------------------------------------------
# test_latmargin.py  replica LAT margin on known stage figures
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import latmargin


def runs(tmp_path, pairs):
    for index, (gbl, lat) in enumerate(pairs):
        folder = tmp_path / f"sf_sample_{index}"
        folder.mkdir()
        (folder / "post.log").write_text(f"errors = 0\nstage_gbl_ns = {gbl}\nstage_lat_ns = {lat}\n")
    return tmp_path


def test_margin_and_spread_in_both_orders():
    # latest GBL 2.1, earliest LAT 2.5, spread 0.2
    assert latmargin.margin([(2.0, 2.6), (2.1, 2.5), (1.9, 2.55)]) == pytest.approx((0.4, 0.2))
    assert latmargin.margin([(1.9, 2.55), (2.1, 2.5), (2.0, 2.6)]) == pytest.approx((0.4, 0.2))


def test_passes_and_fails(tmp_path, capsys):
    (tmp_path / "good").mkdir()
    (tmp_path / "bad").mkdir()
    latmargin.main([str(runs(tmp_path / "good", [(2.0, 2.6), (2.1, 2.5)]))])
    assert "lat_margin_ns = 0.4000" in capsys.readouterr().out
    # margin 0.1 against 1.3 times a spread of 0.1
    with pytest.raises(SystemExit):
        latmargin.main([str(runs(tmp_path / "bad", [(2.0, 2.3), (2.1, 2.2)]))])


def test_nominal_runs_are_left_out(tmp_path, capsys):
    runs(tmp_path, [(2.0, 2.6), (2.1, 2.5)])
    (tmp_path / "sf_temp_85").mkdir()
    (tmp_path / "sf_temp_85" / "post.log").write_text("stage_gbl_ns = 1.0\nstage_lat_ns = 3.0\n")
    latmargin.main([str(tmp_path)])
    assert "runs = 2" in capsys.readouterr().out


def test_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError):
        latmargin.main([str(tmp_path)])
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "post.log").write_text("stage_gbl_ns = 2.0\nstage_lat_ns = soon\n")
    with pytest.raises(ValueError):
        latmargin.stages(folder / "post.log")
