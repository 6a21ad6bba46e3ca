#-------------------------------------------------------------------------------
# test_model.py  column model on known answers
#-------------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bench  # noqa: E402
import column  # noqa: E402
import spice  # noqa: E402

VDD  = 1.2
GRID = np.linspace(0, VDD, 25)


def make_column(current, time, rwl, cell_cap=2.0, fixed_cap=2.0, share=0.0, share_ns=0.0,
                off=0.0, keeper=0.0, keeper_on_ns=1e9):
    table = np.broadcast_to(current(GRID[:, None], GRID[None, :]), (len(GRID), len(GRID)))
    return column.Column(
        vdd          = VDD,
        rwl_grid     = GRID,
        lbl_grid     = GRID,
        cell_table   = np.array(table, dtype=float),
        off_current  = np.full_like(GRID, off),
        keeper_on    = np.full_like(GRID, keeper),
        keeper_off   = np.zeros_like(GRID),
        cell_cap     = np.full_like(GRID, cell_cap),
        fixed_cap    = np.full_like(GRID, fixed_cap),
        share_charge = share,
        share_ns     = share_ns,
        rwl_time     = np.array(time, dtype=float),
        rwl_volts    = np.array(rwl, dtype=float),
        keeper_on_ns = keeper_on_ns,
    )


def step_wordline(start=1.0, width=0.001):
    return [0.0, start, start + width, 10.0], [0.0, 0.0, VDD, VDD]


#-------------------------------------------------------------------------------
# Linear RC discharge
#-------------------------------------------------------------------------------
# 4 cells of 2 fF and 2 fF fixed make 10 fF, and 10 uA/V makes tau 1 ns.
def resistor(rwl, lbl):
    return 10.0 * lbl + 0.0 * rwl


def test_rc_discharge_follows_exponential():
    time, rwl = step_wordline()
    model = make_column(resistor, time, rwl)
    trace_time, lbl = column.discharge(model, 4)
    assert trace_time[0] == pytest.approx(1.0)
    expected = VDD * np.exp(-(trace_time - 1.0))
    assert np.max(np.abs(lbl - expected)) < 1e-5


def test_rc_delay_is_tau_ln2_from_wordline_half():
    time, rwl = step_wordline()
    model = make_column(resistor, time, rwl)
    assert column.model_delay(model, 4) == pytest.approx(math.log(2) - 0.0005, rel=1e-5)


def test_shared_charge_lowers_the_start():
    time, rwl = step_wordline()
    model = make_column(resistor, time, rwl, share=1.2, share_ns=1.0)      # 1.2 fC on 10 fF
    assert column.model_delay(model, 4) == pytest.approx(math.log(1.08 / 0.6) - 0.0005, rel=1e-5)


def test_capacitance_grows_with_cells():
    time, rwl = step_wordline()
    model = make_column(resistor, time, rwl)
    assert column.model_delay(model, 9) == pytest.approx(2 * math.log(2) - 0.0005, rel=1e-5)


#-------------------------------------------------------------------------------
# Linear gate ramp
#-------------------------------------------------------------------------------
# I = 10 uA/V times the wordline, on 10 fF
def gate(rwl, lbl):
    return 10.0 * rwl + 0.0 * lbl


def test_ramp_lag_is_half_the_ramp():
    # the ramp ends at 1.4 ns, before the fall, so the delay from its middle is C / 2k
    model = make_column(gate, [0.0, 1.0, 1.4, 10.0], [0.0, 0.0, VDD, VDD])
    assert column.model_delay(model, 4) == pytest.approx(0.5, rel=1e-5)


def test_fall_inside_a_slow_ramp():
    # slope 0.6 V/ns: k a t^2 / 2C = VDD / 2 at t = sqrt(2) ns, middle of the ramp at 1 ns
    model = make_column(gate, [0.0, 1.0, 3.0, 10.0], [0.0, 0.0, VDD, VDD])
    assert column.model_delay(model, 4) == pytest.approx(math.sqrt(2) - 1.0, rel=1e-5)


def test_keeper_stalls_a_weak_read():
    # 6 uA of keeper from 1.2 ns against at most 12 uA of cell: the LBL settles at VDD / 2
    model = make_column(gate, [0.0, 1.0, 1.4, 10.0], [0.0, 0.0, VDD, VDD], keeper=6.0, keeper_on_ns=1.2)
    with pytest.raises(column.MeasureError):
        column.model_delay(model, 4, strength=0.5)


#-------------------------------------------------------------------------------
# Leakage floor and weakest cell
#-------------------------------------------------------------------------------
def constant(rwl, lbl):
    return 10.0 + 0.0 * rwl * lbl


def test_hold_droop_of_leaking_cells():
    # 10 cells of 10 nA on 22 fF for 20 ns, no keeper: 91 mV
    time, rwl = step_wordline()
    model = make_column(constant, time, rwl, off=0.01)
    assert column.hold_droop_pct(model, 10) == pytest.approx(100 * 0.1 * 20 / 22 / VDD, rel=1e-4)


def test_keeper_holds_the_droop():
    time, rwl = step_wordline()
    model = make_column(constant, time, rwl, off=0.01, keeper=0.1, keeper_on_ns=2.0)
    assert column.hold_droop_pct(model, 10) == pytest.approx(100 * 0.1 * 1.0 / 22 / VDD, rel=1e-4)


def test_leakage_margin_is_cell_over_leaking_cells():
    time, rwl = step_wordline()
    model = make_column(constant, time, rwl, off=0.01)
    assert column.leakage_margin(model, 10) == pytest.approx(100.0)
    assert column.leakage_margin(model, 10, strength=0.83) == pytest.approx(83.0)


def test_weakest_strength_meets_the_keeper():
    # 10 uA f on 10 fF must fall 0.6 VDD in the 1 ns before the keeper: f = 0.72
    time, rwl = step_wordline()
    model = make_column(constant, time, rwl, keeper_on_ns=2.0)
    assert column.weakest_strength(model, 4) == pytest.approx(0.72, abs=2e-4)


#-------------------------------------------------------------------------------
# Delay measurement
#-------------------------------------------------------------------------------
TIME = np.linspace(0, 5, 5001)
DELAYS = {8: 0.2, 16: 0.3, 32: 0.5, 64: 0.9}


def ramp(start, low, high, width=0.1):
    return low + (high - low) * np.clip((TIME - start) / width, 0, 1)


def transistor_waves():
    rwl = ramp(1.0, 0, VDD)                                             # half at 1.05 ns
    lbls = {cells: ramp(1.05 + delay - 0.05, VDD, 0) for cells, delay in DELAYS.items()}
    return rwl, lbls


def test_matching_delays_agree():
    rwl, lbls = transistor_waves()
    rows, error = column.agreement(TIME, rwl, lbls, DELAYS, VDD)
    assert [r[2] for r in rows] == pytest.approx(list(DELAYS.values()), abs=1e-9)
    assert error == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("factor, expected", [(2.0, 100.0), (0.5, 50.0)])
def test_factor_two_is_caught(factor, expected):
    rwl, lbls = transistor_waves()
    wrong = {**DELAYS, 32: factor * DELAYS[32]}
    _, error = column.agreement(TIME, rwl, lbls, wrong, VDD)
    assert error == pytest.approx(expected, rel=1e-6)
    assert error > 10


def test_rising_lbl_is_caught():
    rwl, lbls = transistor_waves()
    lbls[16] = VDD - lbls[16]
    with pytest.raises(column.MeasureError):
        column.agreement(TIME, rwl, lbls, DELAYS, VDD)


def test_swapped_wordline_and_lbl_are_caught():
    rwl, lbls = transistor_waves()
    with pytest.raises(column.MeasureError):
        column.read_delay(TIME, lbls[8], rwl, VDD)


def test_closing_wordline_is_caught():
    _, lbls = transistor_waves()
    with pytest.raises(column.MeasureError):
        column.read_delay(TIME, ramp(1.0, VDD, 0), lbls[8], VDD)


def test_delay_counts_from_the_rising_wordline():
    pulse = ramp(1.0, 0, VDD) + ramp(2.0, 0, -VDD)
    assert column.read_delay(TIME, pulse, ramp(2.5, VDD, 0), VDD) == pytest.approx(1.5, abs=1e-9)


#-------------------------------------------------------------------------------
# Worst values in both orders
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("values", [[3.0, -12.0, 5.0], [-12.0, 3.0, 5.0], [5.0, 3.0, -12.0]])
def test_worst_is_largest_magnitude(values):
    assert column.worst(values) == -12.0


@pytest.mark.parametrize("order", [[8, 16, 32, 64], [64, 32, 16, 8]])
def test_worst_error_in_either_length_order(order):
    rwl, lbls = transistor_waves()
    wrong = {**DELAYS, 8: 0.22, 64: 0.72}                               # +10% and -20%
    _, error = column.agreement(TIME, rwl, {c: lbls[c] for c in order}, wrong, VDD)
    assert error == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_minimum_supply_in_any_order(order):
    supplies = np.array([0.8, 0.9, 1.0])[order]
    thresholds = np.array([0.9, 0.7, 0.5])[order]
    lowest = column.minimum_supply(supplies, thresholds, [0.8, 1.0, 0.4, 0.7])
    assert lowest[:2] == pytest.approx([0.85, 0.8])
    assert np.isnan(lowest[2])
    assert lowest[3] == pytest.approx(0.9)


def test_minimum_supply_needs_every_supply_above():
    lowest = column.minimum_supply([0.8, 0.9, 1.0], [0.5, 0.9, 0.5], [0.6])
    assert lowest[0] == pytest.approx(0.975)


def test_draws_repeat_with_the_seed():
    first = column.draw_normals(10000, 1)
    assert np.array_equal(first, column.draw_normals(10000, 1))
    assert first.std() == pytest.approx(1.0, rel=0.05)
    assert not np.array_equal(first, column.draw_normals(10000, 2))


def test_thresholds_become_normal_draws():
    thresholds = column.normal_thresholds([0.8, 0.5, np.inf], 0.1)
    assert thresholds[:2] == pytest.approx([-2.0, -5.0])
    assert thresholds[2] == np.inf


def test_sigma_of_each_supply_sets_its_threshold():
    # strengths 0.9, 0.8, 0.5 at sigmas 0.1, 0.05, 0.05 make -1, -4 and -10 sigma
    thresholds = [column.normal_thresholds(f, sigma) for f, sigma in ((0.9, 0.1), (0.8, 0.05), (0.5, 0.05))]
    lowest = column.minimum_supply([0.8, 0.9, 1.0], thresholds, [-2.0, 0.0, -5.0])
    assert lowest == pytest.approx([0.8 + 0.1 / 3, 0.8, 0.9 + 0.1 / 6])


#-------------------------------------------------------------------------------
# Worst draw
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("lowest", [[0.80, 0.93, 0.85], [0.93, 0.85, 0.80], [0.85, 0.80, 0.93]])
def test_worst_draw_in_any_order(lowest):
    assert column.worst_supply(lowest, 0.8, 1.2) == (pytest.approx(0.93), False, 0)


def test_worst_draw_at_the_bottom_is_a_bound():
    assert column.worst_supply([0.7, 0.7, 0.7], 0.7, 1.2) == (pytest.approx(0.7), True, 0)


@pytest.mark.parametrize("lowest", [[0.8, np.nan, 0.9], [np.nan, 0.9, 0.8]])
def test_draw_failing_everywhere_gives_the_top(lowest):
    assert column.worst_supply(lowest, 0.7, 1.2) == (pytest.approx(1.2), False, 1)


def test_no_draws_fail():
    with pytest.raises(column.MeasureError):
        column.worst_supply([], 0.7, 1.2)


#-------------------------------------------------------------------------------
# Cell current spread from many stacks
#-------------------------------------------------------------------------------
def test_stack_spread_known_answer():
    # 20 stacks at 9 uA and 20 at 11 uA: mean 10 uA, sample sigma sqrt(40 / 39) uA
    currents = np.array([9.0, 11.0] * 20)
    mean, sigma = column.stack_spread(currents, 40)
    assert mean == pytest.approx(10.0)
    assert sigma == pytest.approx(math.sqrt(40 / 39) / 10, rel=1e-9)
    assert column.stack_spread(currents[::-1], 40) == pytest.approx((mean, sigma))


@pytest.mark.parametrize("currents", [
    [9.0, 11.0] * 19,                       # 38 stacks
    [9.0, 11.0] * 19 + [10.0, np.nan],
    [9.0, 11.0] * 19 + [10.0, np.inf],
    [9.0, 11.0] * 19 + [10.0, -10.0],       # a meter the wrong way round
    [10.0] * 40,                            # no mismatch loaded
    [[9.0, 11.0]] * 20,
])
def test_garbled_stacks_fail(currents):
    with pytest.raises(column.MeasureError):
        column.stack_spread(currents, 40)


def test_scaled_column_carries_the_stack_mean():
    time, rwl = step_wordline()
    model = make_column(resistor, time, rwl, off=0.01)
    scaled = model.scaled(6.0)
    assert scaled.cell(VDD, VDD) == pytest.approx(6.0)
    assert scaled.cell(VDD, VDD / 2) == pytest.approx(3.0)
    assert scaled.off(VDD / 2) == pytest.approx(0.01)
    assert model.cell(VDD, VDD) == pytest.approx(12.0)


#-------------------------------------------------------------------------------
# Parameters from the runs
#-------------------------------------------------------------------------------
def test_triangle_gives_capacitance():
    time = np.linspace(0, 8, 8001)
    ramp_volts = np.where(time < 4, VDD * time / 4, VDD * (8 - time) / 4)
    slope = np.where(time < 4, VDD / 4, -VDD / 4)
    tran = {"time": time, "v(ramp)": ramp_volts,
            "i_load": (3.0 * slope + 0.01 * ramp_volts) * 1e-6}         # 3 fF and a 10 nA/V leak
    assert spice.ramp_capacitance(tran, "i_load", GRID, VDD) == pytest.approx(np.full_like(GRID, 3.0), rel=1e-3)


def test_stack_charge_and_its_middle():
    time = np.linspace(0, 4, 4001)
    rwl = np.clip((time - 1.0) / 0.2, 0, 1) * VDD
    inflow = np.where((time > 1.1) & (time < 1.3), 2.0, 0.0) * 1e-6 + 50e-6       # 2 uA for 0.2 ns
    tran = {"time": time, "v(rwl_share)": rwl, "i_share": inflow, "i_foot": np.full_like(time, 50e-6)}
    charge, middle = spice.shared_charge(tran, VDD)
    assert charge == pytest.approx(0.4, rel=1e-2)
    assert middle == pytest.approx(1.2, abs=2e-3)


def test_dc_sweep_must_be_a_grid():
    lbl, rwl = np.meshgrid(GRID[:3], GRID[:4])
    dc = {"v(lbl)": lbl.ravel(), "v(rwl)": rwl.ravel(), "i_cell": rwl.ravel() * lbl.ravel(),
          "i_keeper_on": lbl.ravel(), "i_keeper_off": 0 * lbl.ravel()}
    rwl_grid, lbl_grid, tables = spice.dc_tables(dc)
    assert tables["i_cell"] == pytest.approx(np.outer(rwl_grid, lbl_grid) * 1e6)
    short = {name: values[:-1] for name, values in dc.items()}
    with pytest.raises(spice.SimulationError):
        spice.dc_tables(short)


#-------------------------------------------------------------------------------
# Missing and garbled results
#-------------------------------------------------------------------------------
def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n",
    "time v(a)\n0 1\n1e-9 x\n",
    "time v(a)\n0 1\n1e-9\n",
    "time v(a)\n0 1\n1e-9 nan\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(spice.SimulationError):
        spice.read_table(write(tmp_path / "out.dat", text), ["time", "v(a)"])


def test_missing_table_and_column_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.dat", ["time"])
    good = write(tmp_path / "out.dat", "time v(a)\n0 1\n1e-9 0.5\n")
    assert spice.read_table(good, ["time", "v(a)"])["v(a)"] == pytest.approx([1, 0.5])
    with pytest.raises(spice.SimulationError):
        spice.read_table(good, ["time", "v(b)"])


def fake_ngspice(monkeypatch, code, log, output=None):
    def run(command, cwd, stdout, **options):
        stdout.write(log)
        if output:
            (Path(cwd) / output).write_text("time v(a)\n0 1\n1e-9 0.5\n")
        return subprocess.CompletedProcess(command, code)
    monkeypatch.setattr(spice.subprocess, "run", run)


@pytest.mark.parametrize("code, log, output", [
    (1, "", "out.dat"),
    (0, "doAnalyses: TRAN:  Timestep too small\n", "out.dat"),
    (0, "Error: no such vector v(b)\n", "out.dat"),
    (0, "", None),
])
def test_failed_run_fails(tmp_path, monkeypatch, code, log, output):
    fake_ngspice(monkeypatch, code, log, output)
    runner = spice.Runner(tmp_path, "header.spice", "cells.spice", tmp_path)
    with pytest.raises(spice.SimulationError):
        runner.run("deck", "title\n.end\n", ["out.dat"])


def test_stale_result_is_removed(tmp_path, monkeypatch):
    write(tmp_path / "out.dat", "time v(a)\n0 1\n1e-9 0.5\n")
    fake_ngspice(monkeypatch, 0, "", None)
    runner = spice.Runner(tmp_path, "header.spice", "cells.spice", tmp_path)
    with pytest.raises(spice.SimulationError):
        runner.run("deck", "title\n.end\n", ["out.dat"])


def test_bench_outside_signoff_exits_non_zero(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit) as stop:
        bench.main([])
    assert stop.value.code not in (0, None)


#-------------------------------------------------------------------------------
# Stack and periphery runs
#-------------------------------------------------------------------------------
def ngspice_writes(monkeypatch, name, text):
    def run(command, cwd, stdout, **options):
        (Path(cwd) / name).write_text(text)
        return subprocess.CompletedProcess(command, 0)
    monkeypatch.setattr(spice.subprocess, "run", run)


def stack_table(count, first=10e-6):
    header = "vdd " + " ".join(f"i(vs{k})" for k in range(count))
    values = f"{VDD} " + " ".join(f"{first + 1e-7 * k:.6e}" for k in range(count))
    return header + "\n" + values + "\n"


def test_stack_run_gives_microamperes(tmp_path, monkeypatch):
    ngspice_writes(monkeypatch, "stacks.dat", stack_table(spice.STACKS))
    runner = spice.Runner(tmp_path, "header.spice", "cells.spice", tmp_path)
    currents = spice.stack_deck(runner, VDD)
    assert len(currents) == spice.STACKS
    assert currents[0] == pytest.approx(10.0)
    assert currents[-1] == pytest.approx(10.0 + 0.1 * (spice.STACKS - 1))
    deck = (tmp_path / "stacks.sp").read_text()
    assert deck.count("baulk_bitcell") == spice.STACKS
    assert " m=" not in deck


@pytest.mark.parametrize("text", [stack_table(spice.STACKS - 1), "vdd i(vs0)\n", ""])
def test_short_stack_run_fails(tmp_path, monkeypatch, text):
    ngspice_writes(monkeypatch, "stacks.dat", text)
    runner = spice.Runner(tmp_path, "header.spice", "cells.spice", tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.stack_deck(runner, VDD)


def edge_table(ken_top):
    time = np.linspace(0, 6e-9, 61)
    rwl = np.clip((time - 3e-9) / 0.2e-9, 0, 1) * VDD
    ken = np.clip((time - 4e-9) / 0.5e-9, 0, 1) * ken_top
    rows = [f"{t:.4e} {VDD} 0 0 {k:.4f} {r:.4f}" for t, k, r in zip(time, ken, rwl)]
    return "time vdd clk pchb ken rwl0\n" + "\n".join(rows) + "\n"


def test_periphery_run_gives_edges(tmp_path, monkeypatch):
    ngspice_writes(monkeypatch, "edges.dat", edge_table(VDD))
    runner = spice.Runner(tmp_path, "header.spice", "cells.spice", tmp_path)
    waves = spice.edge_deck(runner, VDD, 10.0)
    assert waves["time"][-1] == pytest.approx(6.0)
    assert column.crossing(waves["time"], waves["ken"], VDD / 2, +1) == pytest.approx(4.25)


def test_periphery_run_without_ken_fails(tmp_path, monkeypatch):
    ngspice_writes(monkeypatch, "edges.dat", edge_table(0.5 * VDD))
    runner = spice.Runner(tmp_path, "header.spice", "cells.spice", tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.edge_deck(runner, VDD, 10.0)


#-------------------------------------------------------------------------------
# Vmin study on a made-up column
#-------------------------------------------------------------------------------
# 8 cells of 2 fF and 2 fF fixed make 18 fF, and the LBL must fall 0.72 V in the
# 1 ns before the keeper, so the weakest cell carries 12.96 uA.
def sweep(monkeypatch, tmp_path, currents, stops=()):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))

    def parameters(runner, supply, edges):
        if supply in stops:
            raise spice.SimulationError(f"no KEN at {supply} V")
        time, rwl = step_wordline()
        return make_column(lambda r, l: currents[supply] + 0.0 * r * l, time, rwl, keeper_on_ns=2.0), None

    spread = np.array([9.0, 11.0] * 20)                 # sigma 10.1%
    monkeypatch.setattr(spice, "parameters", parameters)
    monkeypatch.setattr(spice, "stack_deck", lambda runner, supply: spread * currents[supply] / 10.0)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_vmin_at_the_bottom_is_a_bound(tmp_path, monkeypatch, capsys):
    sweep(monkeypatch, tmp_path, {1.2: 40.0, 1.0: 40.0, 0.9: 40.0})
    bench.main(["vmin", "--lengths", "8", "--supplies", "1.2", "1.0", "0.9"])
    figures = printed(capsys)
    assert float(figures["vmin_8_v"]) == pytest.approx(0.9)
    assert figures["vmin_8_bounded"] == "1"
    assert figures["failing_8"] == "0"
    assert float(figures["sigma_pct_at_1000mv"]) == pytest.approx(100 * math.sqrt(40 / 39) / 10, rel=1e-5)
    assert float(figures["weakest_8_at_900mv"]) == pytest.approx(12.96 / 40, abs=2e-4)


def test_vmin_inside_the_sweep(tmp_path, monkeypatch, capsys):
    # at 0.9 V the nominal cell is 0.7 sigma from the weakest, so draws fail there
    sweep(monkeypatch, tmp_path, {1.2: 40.0, 1.0: 40.0, 0.9: 14.0})
    bench.main(["vmin", "--lengths", "8", "--supplies", "0.9", "1.0", "1.2"])
    figures = printed(capsys)
    assert 0.9 < float(figures["vmin_8_v"]) <= 1.0
    assert figures["vmin_8_bounded"] == "0"
    assert figures["failing_8"] == "0"


def test_vmin_sweep_ends_where_a_run_fails(tmp_path, monkeypatch, capsys):
    sweep(monkeypatch, tmp_path, {1.2: 40.0, 1.0: 40.0, 0.9: 40.0}, stops=(0.9,))
    bench.main(["vmin", "--lengths", "8", "--supplies", "1.2", "1.0", "0.9"])
    figures = printed(capsys)
    assert float(figures["lowest_simulated_v"]) == pytest.approx(1.0)
    assert float(figures["vmin_8_v"]) == pytest.approx(1.0)
    assert figures["vmin_8_bounded"] == "1"


def test_vmin_of_a_dead_cell_is_above_the_sweep(tmp_path, monkeypatch, capsys):
    sweep(monkeypatch, tmp_path, {1.2: 1.0, 1.0: 1.0})
    bench.main(["vmin", "--lengths", "8", "--supplies", "1.2", "1.0", "--draws", "100"])
    figures = printed(capsys)
    assert figures["failing_8"] == "100"
    assert float(figures["vmin_8_v"]) == pytest.approx(1.2)
    assert figures["vmin_8_bounded"] == "0"


def test_vmin_without_mismatch_fails(tmp_path, monkeypatch):
    sweep(monkeypatch, tmp_path, {1.2: 40.0})
    monkeypatch.setattr(spice, "stack_deck", lambda runner, supply: np.full(40, 40.0))
    with pytest.raises(SystemExit) as stop:
        bench.main(["vmin", "--lengths", "8", "--supplies", "1.2"])
    assert stop.value.code not in (0, None)


END_MESSAGE = ('deck.sp failed: doAnalyses: TRAN:  Timestep too small; time = 6.2455e-08, '
               'timestep = 1.25e-23: trouble with node "vb_32#branch"')


@pytest.mark.parametrize("stop, tail", [
    (62.455, 0.005),        # half a step before 62.46
    (62.46, 0.01),          # already whole: one step more
    (30.2274, 0.0026),
])
def test_tail_reaches_the_next_whole_step(stop, tail):
    assert spice.whole_step_tail(stop) == pytest.approx(tail, abs=1e-9)


def test_tail_follows_the_step():
    assert spice.whole_step_tail(62.455, step_ps=20) == pytest.approx(0.005, abs=1e-9)
    assert spice.whole_step_tail(62.47, step_ps=20) == pytest.approx(0.01, abs=1e-9)
    assert spice.whole_step_tail(62.46, step_ps=20) == pytest.approx(0.02, abs=1e-9)


@pytest.mark.parametrize("message, stop, expected", [
    (END_MESSAGE, 62.455, True),
    (END_MESSAGE, 31.2275, False),                      # stopped halfway: a real failure
    (END_MESSAGE, 124.91, False),                       # stop twice as long
    ("deck.sp failed: Error: no such vector v(b)", 62.455, False),
    ("deck.sp failed: doAnalyses: TRAN:  Timestep too small", 62.455, False),
])
def test_stop_at_the_end_is_told_apart(message, stop, expected):
    assert spice.stopped_at_end(spice.SimulationError(message), stop) is expected


class FakeColumnRunner:
    """Writes a column table whose LBLs fall and KEN rises, up to the stop of each deck."""
    def __init__(self, folder, failure_ns=None):
        self.folder, self.failure_ns, self.stops = Path(folder), failure_ns, []
        self.root = Path(folder)

    def preamble(self, title):
        return [title]

    def run(self, name, text, outputs):
        stop = float(re.search(r"^\.tran 10p ([0-9.]+)n", text, re.M).group(1))
        self.stops.append(stop)
        if self.failure_ns is not None and len(self.stops) == 1:
            raise spice.SimulationError(
                f"{name}.sp failed: doAnalyses: TRAN:  Timestep too small; time = {self.failure_ns * 1e-9:g}, "
                "timestep = 1.25e-23")
        names = "time vdd clk pchb ken rwl0 " + " ".join(f"lbl_{n}" for n in spice.LENGTHS)
        rows = [names]
        for t in np.linspace(0, stop, 11):
            late = t > stop / 2
            rows.append(" ".join(f"{v:g}" for v in
                                 [t * 1e-9, VDD, VDD, VDD, VDD * late, VDD] + [VDD * (not late)] * 4))
        path = self.folder / outputs[0]
        path.write_text("\n".join(rows) + "\n")
        return [path]


def test_read_stopped_at_its_end_runs_longer_and_is_cut(tmp_path):
    window = spice.window_ns(VDD)
    stop = spice.CLOCK_RISE_NS + window
    runner = FakeColumnRunner(tmp_path, failure_ns=stop)
    waves = spice.column_read(runner, VDD)
    assert runner.stops == [pytest.approx(stop, abs=1e-3), pytest.approx(stop + 0.01, abs=1e-3)]
    assert waves["time"][-1] <= stop + 1e-6
    assert waves["time"][-1] > stop - window / 4


def test_read_stopped_before_its_end_fails(tmp_path):
    runner = FakeColumnRunner(tmp_path, failure_ns=spice.CLOCK_RISE_NS + spice.window_ns(VDD) / 2)
    with pytest.raises(spice.SimulationError, match="too small"):
        spice.column_read(runner, VDD)
    assert len(runner.stops) == 1
