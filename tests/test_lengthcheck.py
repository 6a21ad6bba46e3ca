#-------------------------------------------------------------------------------
# test_lengthcheck.py  figures of the lengths bench on known waveforms
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import lengthcheck  # noqa: E402

VDD = 1.2
TIME = np.linspace(0, 50, 50001)        # ns, 1 ps grid


def step(start, low, high, width=0.1):
    return low + (high - low) * np.clip((TIME - start) / width, 0, 1)


def pulse(rise, fall, low=0.0, high=VDD):
    return step(rise, low, high) + step(fall, 0, low - high)


def waves(**override):
    columns = {
        "vdd": np.full_like(TIME, VDD),
        "clk": pulse(10, 30),
        "pchb": pulse(10.2, 31),
        "rwl0": pulse(11.0, 30.5),
        "ken": pulse(13.2, 30.2),
    }
    # crossings at VDD/2 fall in the middle of each 0.1 ns ramp
    fall_at = {"d8": 11.25, "d16": 11.45, "d32": 11.85, "d64": 12.65, "w64": 13.0}
    for case, start in fall_at.items():
        columns[f"lbl_{case}"] = step(start, VDD, 0) + step(31, 0, VDD)
        keeper = np.where((TIME > 11.05) & (TIME < 40), 1e-6, 0.0)        # 1 uA from the wordline on
        restore = np.where((TIME > 31) & (TIME < 41), 1e-5, 0.0)          # 10 uA for 10 ns: 100 fC
        columns[f"ivddb_{case}"] = keeper + restore
    for case in lengthcheck.HOLDING:
        columns[f"lbl_{case}"] = np.full_like(TIME, VDD)
        columns[f"gbl_{case}"] = np.full_like(TIME, VDD)
        columns[f"dout_{case}"] = np.zeros_like(TIME)
        columns[f"ivddb_{case}"] = np.zeros_like(TIME)
    columns["lbl_h64"] = VDD - 0.12 * np.exp(-((TIME - 20) / 2) ** 2)    # 10% droop
    for case in ["d8", "d16", "d32", "d64", "w64"]:
        columns[f"gbl_{case}"] = np.full_like(TIME, VDD)
    columns["gbl_d8"] = step(11.0, VDD, 0) + step(31, 0, VDD)              # 1.0 ns after CLK
    columns["gbl_d64"] = step(13.0, VDD, 0) + step(31, 0, VDD)             # 3.0 ns after CLK
    columns.update(override)
    return columns


def write(path, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([TIME * 1e-9] + [columns[n] for n in columns])
    np.savetxt(path, table, header=" ".join(names), comments="")
    return path


def figures(tmp_path, **override):
    data = write(tmp_path / "lengths.dat", waves(**override))
    result = {}
    for name, value in lengthcheck.figures(lengthcheck.Waves(str(data))):
        result.setdefault(name, []).append(value)
    return result


#-------------------------------------------------------------------------------
# Known answers
#-------------------------------------------------------------------------------
def test_keeper_charge_is_window_charge_over_precharge(tmp_path):
    result = figures(tmp_path)
    # 1 uA from the wordline (11.05 ns) to each LBL fall, over the charge from the
    # PCHB fall (31.05 ns) on: 10 uA until 41 ns and 1 uA until 40 ns
    window = np.array([11.30, 11.50, 11.90, 12.70, 13.05]) - 11.05
    expected = 100 * window / (10 * 9.95 + 8.95)
    assert result["keeper_charge_pct"] == pytest.approx(expected, rel=2e-3)


def test_droop_and_hold_errors(tmp_path):
    result = figures(tmp_path)
    assert result["droop_pct"][3] == pytest.approx(10.0, rel=1e-3)
    assert result["droop_pct"][0] == pytest.approx(0.0, abs=1e-9)
    assert result["hold_errors"] == [0]


def test_delay_ratio_is_64_over_8_not_inverse(tmp_path):
    assert figures(tmp_path)["delay_ratio"] == [pytest.approx(3.0, rel=1e-3)]


def test_enable_timing(tmp_path):
    result = figures(tmp_path)
    assert result["t_en_ns"] == [pytest.approx(3.0, abs=2e-3)]
    assert result["t_dec_ns"] == [pytest.approx(0.8, abs=2e-3)]
    # weak LBL crosses 0.4 VDD 0.06 ns into its ramp at 13.0 ns
    assert result["t_drop_ns"] == [pytest.approx(13.06 - 11.05, abs=2e-3)]
    assert result["enable_ratio"] == [pytest.approx(3.0 / (0.8 + 2.01), rel=2e-3)]


def test_read_delays(tmp_path):
    result = figures(tmp_path)
    assert result["read_8_ns"] == [pytest.approx(0.25, abs=2e-3)]
    assert result["read_64_ns"] == [pytest.approx(1.65, abs=2e-3)]


#-------------------------------------------------------------------------------
# Failures that the bench must show
#-------------------------------------------------------------------------------
def test_held_line_that_trips_the_gbl_counts(tmp_path):
    result = figures(tmp_path, gbl_h16=step(15, VDD, 0), dout_h32=np.full_like(TIME, VDD))
    assert result["hold_errors"] == [2]


def test_bitline_that_never_falls_fails(tmp_path):
    with pytest.raises(SystemExit):
        figures(tmp_path, lbl_d32=np.full_like(TIME, VDD))


def test_missing_column_fails(tmp_path):
    columns = waves()
    del columns["ken"]
    data = write(tmp_path / "lengths.dat", columns)
    with pytest.raises(SystemExit):
        lengthcheck.figures(lengthcheck.Waves(str(data)))


def test_garbled_file_fails(tmp_path):
    data = write(tmp_path / "lengths.dat", waves())
    lines = data.read_text().splitlines()
    lines[100] = lines[100].replace(" ", " x", 1)
    data.write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        lengthcheck.main(["--data", str(data)])


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        lengthcheck.main(["--data", str(tmp_path / "none.dat")])
