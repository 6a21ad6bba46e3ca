#-------------------------------------------------------------------------------
# test_couplingcheck.py  held LBL dip and netlist coupling on known inputs
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import couplingcheck

VDD = 1.2
PERIOD = 40.0
START = 10.0
STEP = 0.02

NETLIST = """* extracted tile
.subckt baulk_column_tile RWL0 WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 DOUT0 DOUT1 DOUT2 VDD VSS
C0 xcol1_lbl0 xcol0_lbl0 0.30f
C1 xcol0_lbl1 xcol1_lbl0 0.10f
C2 xcol1_lbl0 xcol2_lbl0 0.05f
C3 xcol1_lbl0 WBL1 0.20f
C4 WBLB1 xcol1_lbl0 4e-16
C5 xcol1_lbl1 xcol2_lbl1 0.60f
C6 xcol1_lbl1 VSS 2.5f
X0 xcol1_lbl0 RWL0 a VSS sg13_lv_nmos w=0.30u l=0.13u
+ ad=0.1p
.ends
"""


def wave(time, level, dips):
    values = np.full_like(time, level * VDD)
    for t, depth in dips:
        values -= depth * VDD * np.interp(time, [t - 1, t, t + 1], [0, 1, 0])
    return values


def write_bench(directory, words, dips0=(), dips1=()):
    rises = [START + PERIOD * k for k in range(len(words))]
    stop = START + PERIOD * len(words)
    time = np.arange(0, round(stop / STEP) + 1) * STEP
    half = PERIOD / 2

    def square(start, edges):
        xs, ys, level = [0.0], [start], start
        for t in sorted(edges):
            xs += [t - 0.05, t + 0.05]
            ys += [level, 1 - level]
            level = 1 - level
        return VDD * np.interp(time, xs, ys)

    columns = {"time": time * 1e-9, "vdd": np.full_like(time, VDD),
               "clk": square(0, [t + 0.05 for r in rises for t in (r, r + half)]),
               "pchb": square(0, [t for r in rises for t in (r + 0.2, r + half + 0.5)]),
               "rwl0": square(0, [t for r in rises for t in (r + 0.3, r + half + 0.2)])}
    for b in range(3):
        edges, level = [], 0
        for k, r in enumerate(rises):
            if words[k] >> b & 1 != level:
                edges.append(r + 1.0)
                level ^= 1
        columns[f"dout{b}"] = square(0, edges)
    columns["held0"] = wave(time, 1, dips0)
    columns["held1"] = wave(time, 1, dips1)

    lines = [f"period {PERIOD:g}", f"stop {stop:g}"]
    lines += [f"read {k} {r:g} {r + half:g} {r + PERIOD:g} {w:04X}" for k, (r, w) in enumerate(zip(rises, words))]
    expect = directory / "bench.expect"
    expect.write_text("\n".join(lines) + "\n")
    data = directory / "bench.dat"
    np.savetxt(data, np.column_stack(list(columns.values())), fmt="%.9e", header=" ".join(columns), comments=" ")
    netlist = directory / "cells.spice"
    netlist.write_text(NETLIST)
    return expect, data, netlist


def run(paths, capsys):
    expect, data, netlist = paths
    couplingcheck.main(["--expect", str(expect), "--data", str(data), "--netlist", str(netlist)])
    return {name: float(v) for name, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


HELD = [0x0005, 0x0005, 0x0005]


def test_known_coupling(tmp_path, capsys):
    figures = run(write_bench(tmp_path, HELD), capsys)
    assert figures["errors"] == 0
    assert figures["c_lbl0_left_ff"] == pytest.approx(0.40)
    assert figures["c_lbl0_right_ff"] == pytest.approx(0.05)
    assert figures["c_lbl0_wbl_ff"] == pytest.approx(0.20)
    assert figures["c_lbl0_wblb_ff"] == pytest.approx(0.40)
    assert figures["c_lbl1_right_ff"] == pytest.approx(0.60)
    assert figures["c_lbl1_left_ff"] == 0


def test_known_dip(tmp_path, capsys):
    figures = run(write_bench(tmp_path, HELD, dips0=[(START + PERIOD + 3, 0.12)]), capsys)
    assert figures["dip_pct"] == pytest.approx(12.0, abs=0.1)


@pytest.mark.parametrize("dips", [[(15, 0.05), (55, 0.15)], [(15, 0.15), (55, 0.05)]])
def test_dip_worst_in_either_order(tmp_path, capsys, dips):
    figures = run(write_bench(tmp_path, HELD, dips1=dips), capsys)
    assert figures["dip_pct"] == pytest.approx(15.0, abs=0.1)


def test_dip_ignores_precharge_phase_and_reads_of_one(tmp_path, capsys):
    words = [0x0005, 0x0007, 0x0005]
    dips = [(START + PERIOD / 2 + 10, 0.5), (START + PERIOD + 5, 0.4), (START + 2 * PERIOD + 5, 0.08)]
    figures = run(write_bench(tmp_path, words, dips0=dips), capsys)
    assert figures["dip_pct"] == pytest.approx(8.0, abs=0.1)


def test_wrong_middle_bit_counts(tmp_path, capsys):
    expect, data, netlist = write_bench(tmp_path, [0x0005, 0x0007, 0x0005])
    expect.write_text(expect.read_text().replace("0007", "0005"))
    assert run((expect, data, netlist), capsys)["errors"] == 1


def test_schematic_netlist_fails(tmp_path, capsys):
    paths = write_bench(tmp_path, HELD)
    paths[2].write_text(".subckt baulk_column_tile WBL1 WBLB1 VDD VSS\n"
                        "XCOL1 WBL1 WBLB1 VDD VSS baulk_column\n.ends\n")
    with pytest.raises(SystemExit) as exit:
        run(paths, capsys)
    assert exit.value.code != 0


@pytest.mark.parametrize("text", ["", NETLIST.replace(".ends", ""), NETLIST.replace("0.30f", "0.30x"),
                                  NETLIST.replace("C6 xcol1_lbl1 VSS 2.5f", "C6 xcol1_lbl1")])
def test_bad_netlist_fails(tmp_path, capsys, text):
    paths = write_bench(tmp_path, HELD)
    paths[2].write_text(text)
    with pytest.raises(SystemExit) as exit:
        run(paths, capsys)
    assert exit.value.code != 0


def test_missing_held_column_fails(tmp_path, capsys):
    expect, data, netlist = write_bench(tmp_path, HELD)
    data.write_text(data.read_text().replace("held1", "other"))
    with pytest.raises(SystemExit) as exit:
        run((expect, data, netlist), capsys)
    assert exit.value.code != 0
