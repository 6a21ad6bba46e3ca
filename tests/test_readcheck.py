#-------------------------------------------------------------------------------
# test_readcheck.py  read checker on synthetic waveforms
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import readcheck

VDD = 1.2
PERIOD = 40.0
START = 10.0
STEP = 0.02


def wave(time, start, edges):
    xs, ys, level = [0.0], [start], start
    for t in sorted(edges):
        xs += [t - 0.05, t + 0.05]
        ys += [level, 1 - level]
        level = 1 - level
    return VDD * np.interp(time, xs, ys)


class Bench:
    # read k at START + k PERIOD, clk and dout cross VDD/2 at their edge times

    def __init__(self, words, access=None, lbl=None):
        self.words = words
        self.rises = [START + PERIOD * k for k in range(len(words))]
        self.stop = START + PERIOD * len(words)
        self.time = np.arange(0, round(self.stop / STEP) + 1) * STEP
        self.energy = []
        access = access or [1.0] * len(words)
        lbl = lbl or [0.3] * len(words)

        half = PERIOD / 2
        columns = {"time": self.time * 1e-9, "vdd": np.full_like(self.time, VDD)}
        columns["clk"] = self.wave(0, [t + 0.05 for r in self.rises for t in (r, r + half)])
        columns["pchb"] = self.wave(0, [t for r in self.rises for t in (r + 0.2, r + half + 0.5)])
        for w in (0, 1):
            reads = [(k, r) for k, r in enumerate(self.rises) if k % 2 == w]
            columns[f"rwl{w}"] = self.wave(0, [t for k, r in reads for t in (r + 0.3, r + half + 0.2)])
            columns[f"lbl{w}"] = self.wave(1, [t for k, r in reads if words[k] >> 15 & 1
                                               for t in (r + 0.3 + lbl[k], r + half + 0.6)])
        for b in range(16):
            edges, level = [], 0
            for k, r in enumerate(self.rises):
                if words[k] >> b & 1 != level:
                    edges.append(r + 0.05 + access[k])
                    level ^= 1
            columns[f"dout{b}"] = self.wave(0, edges)
        columns["ivdd"] = np.full_like(self.time, 1e-3)
        self.columns = columns

    def wave(self, start, edges):
        return wave(self.time, start, edges)

    def write(self, directory):
        lines = [f"period {PERIOD:g}", f"stop {self.stop:g}"]
        for k, (r, word) in enumerate(zip(self.rises, self.words)):
            lines.append(f"read {k} {r:g} {r + PERIOD / 2:g} {r + PERIOD:g} {word:04X}")
        lines += [f"energy {k} {start:g} {end:g} {label}" for k, start, end, label in self.energy]
        expect = directory / "bench.expect"
        expect.write_text("\n".join(lines) + "\n")

        data = directory / "bench.dat"
        table = np.column_stack(list(self.columns.values()))
        np.savetxt(data, table, fmt="%.9e", header=" ".join(self.columns), comments=" ")
        return expect, data


def run(bench, directory, capsys, *flags):
    expect, data = bench.write(directory)
    readcheck.main(["--expect", str(expect), "--data", str(data), *flags])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return {name: values[0] if len(values) == 1 else values for name, values in figures.items()}


ALTERNATE = [0x0000, 0xFFFF, 0x0000, 0xFFFF]


#-------------------------------------------------------------------------------
# Error counts
#-------------------------------------------------------------------------------
def test_clean_reads(tmp_path, capsys):
    figures = run(Bench(ALTERNATE), tmp_path, capsys)
    assert figures == {"errors": 0, "wrong_bits": 0, "glitches": 0, "open_wordlines": 0}


def test_wrong_bit_counts_once(tmp_path, capsys):
    bench = Bench(ALTERNATE)
    bench.columns["dout3"] = bench.wave(0, [START + PERIOD + 1.05])    # stays 1 through read 2
    figures = run(bench, tmp_path, capsys)
    assert figures["wrong_bits"] == 1
    assert figures["glitches"] == 0
    assert figures["errors"] == 1


def test_runt_counts_one_glitch(tmp_path, capsys):
    bench = Bench([0xFFFF, 0xFFFF, 0x0000])
    read = START + PERIOD
    bench.columns["dout5"] = bench.wave(0, [START + 1.05, read + 0.5, read + 1.5, read + PERIOD + 1.05])
    figures = run(bench, tmp_path, capsys)
    assert figures["glitches"] == 1
    assert figures["wrong_bits"] == 0
    assert figures["errors"] == 1


def test_triple_crossing_counts_one_glitch(tmp_path, capsys):
    bench = Bench(ALTERNATE)
    read = START + PERIOD
    bench.columns["dout5"] = bench.wave(0, [read + 0.6, read + 1.0, read + 1.5,
                                            read + PERIOD + 1.05, read + 2 * PERIOD + 1.05])
    figures = run(bench, tmp_path, capsys)
    assert figures["glitches"] == 1
    assert figures["wrong_bits"] == 0
    assert figures["errors"] == 1


def test_glitch_only_on_unchecked_bit_is_ignored(tmp_path, capsys):
    bench = Bench(ALTERNATE)
    read = START + PERIOD
    bench.columns["dout5"] = bench.wave(0, [read + 0.6, read + 1.0, read + 1.5])
    figures = run(bench, tmp_path, capsys, "--bits", "15")
    assert figures["errors"] == 0


@pytest.mark.parametrize("height, count", [(0.2, 1), (0.05, 0)])
def test_open_wordline_at_precharge(tmp_path, capsys, height, count):
    bench = Bench(ALTERNATE)
    precharge = START + PERIOD / 2 + 0.5                               # pchb falls after read 0
    bump = np.interp(bench.time, [precharge - 0.3, precharge - 0.2, precharge + 0.2, precharge + 0.3],
                     [0, height * VDD, height * VDD, 0])
    bench.columns["rwl1"] = bench.columns["rwl1"] + bump
    figures = run(bench, tmp_path, capsys)
    assert figures["open_wordlines"] == count
    assert figures["errors"] == count


def test_precharge_never_asserted_fails(tmp_path, capsys):
    bench = Bench(ALTERNATE)
    bench.columns["pchb"] = bench.wave(1, [])
    with pytest.raises(SystemExit) as exit:
        run(bench, tmp_path, capsys)
    assert exit.value.code != 0


#-------------------------------------------------------------------------------
# Access
#-------------------------------------------------------------------------------
def test_access_time(tmp_path, capsys):
    figures = run(Bench(ALTERNATE, access=[1.5] * 4), tmp_path, capsys, "--access", "--bits", "15")
    assert figures["access_ns"] == pytest.approx(1.5, abs=0.005)


@pytest.mark.parametrize("access", [[1.0, 2.5, 1.5, 1.0], [1.0, 1.5, 2.5, 1.0]])
def test_access_worst_in_either_order(tmp_path, capsys, access):
    figures = run(Bench(ALTERNATE, access=access), tmp_path, capsys, "--access")
    assert figures["access_ns"] == pytest.approx(2.5, abs=0.005)


def test_access_skips_first_and_unchanged_reads(tmp_path, capsys):
    bench = Bench([0xFFFF, 0xFFFF, 0x0000, 0x0000], access=[3.0, 1.0, 1.2, 1.0])
    figures = run(bench, tmp_path, capsys, "--access", "--bits", "15")
    assert figures["access_ns"] == pytest.approx(1.2, abs=0.005)


def test_access_without_a_change_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit:
        run(Bench([0xFFFF, 0xFFFF, 0xFFFF]), tmp_path, capsys, "--access")
    assert exit.value.code != 0


def test_access_with_stuck_dout_fails(tmp_path, capsys):
    bench = Bench(ALTERNATE)
    bench.columns["dout15"] = bench.wave(0, [])
    with pytest.raises(SystemExit) as exit:
        run(bench, tmp_path, capsys, "--access", "--bits", "15")
    assert exit.value.code != 0


#-------------------------------------------------------------------------------
# Local bitline
#-------------------------------------------------------------------------------
@pytest.mark.parametrize("lbl", [[0.4, 0.3, 0.6, 0.3], [0.4, 0.3, 0.3, 0.6]])
def test_bitline_delay_worst_in_either_order(tmp_path, capsys, lbl):
    bench = Bench([0xFFFF, 0x0000, 0xFFFF, 0xFFFF], lbl=lbl)
    figures = run(bench, tmp_path, capsys, "--lbl", "--bits", "15")
    assert figures["lbl_ns"] == pytest.approx(0.6, abs=0.005)


def test_bitline_delay_takes_first_bitline(tmp_path, capsys):
    bench = Bench([0x0000, 0xFFFF], lbl=[0.3, 0.3])
    read = START + PERIOD
    bench.columns["lbl0"] = bench.wave(1, [read + 1.3, read + PERIOD / 2 + 0.6])  # late leak on the idle bitline
    figures = run(bench, tmp_path, capsys, "--lbl", "--bits", "15")
    assert figures["lbl_ns"] == pytest.approx(0.3, abs=0.005)


def test_bitline_without_discharge_fails(tmp_path, capsys):
    bench = Bench(ALTERNATE)
    bench.columns["lbl1"] = bench.wave(1, [])
    with pytest.raises(SystemExit) as exit:
        run(bench, tmp_path, capsys, "--lbl", "--bits", "15")
    assert exit.value.code != 0


def test_bitline_needs_one_bit(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit:
        run(Bench(ALTERNATE), tmp_path, capsys, "--lbl")
    assert exit.value.code != 0


#-------------------------------------------------------------------------------
# Stage times
#-------------------------------------------------------------------------------
def staged(bench, gbl=0.5):
    half = PERIOD / 2
    ones = [r for k, r in enumerate(bench.rises) if bench.words[k] >> 15 & 1]
    bench.columns["rclk"] = bench.wave(0, [t for r in bench.rises for t in (r + 0.25, r + half + 0.1)])
    bench.columns["gbl"] = bench.wave(1, [t for r in ones for t in (r + gbl, r + half + 0.6)])
    bench.columns["lat"] = bench.wave(0, [t for r in bench.rises for t in (r + 0.8, r + half + 0.1)])
    return bench


def test_stage_times(tmp_path, capsys):
    bench = staged(Bench(ALTERNATE, access=[1.0, 1.1, 1.0, 1.1], lbl=[0.3] * 4))
    figures = run(bench, tmp_path, capsys, "--stages", "--bits", "15")
    expected = {"pchb": 0.15, "rclk": 0.2, "rwl": 0.25, "lbl": 0.55, "gbl": 0.45, "lat": 0.75, "dout": 1.1}
    for name, value in expected.items():
        assert figures[f"stage_{name}_ns"] == pytest.approx(value, abs=0.005)


@pytest.mark.parametrize("access", [[1.0, 2.0, 1.0, 1.2], [1.0, 1.2, 1.0, 2.0]])
def test_stage_times_of_slowest_rise_in_either_order(tmp_path, capsys, access):
    bench = staged(Bench(ALTERNATE, access=access))
    figures = run(bench, tmp_path, capsys, "--stages", "--bits", "15")
    assert figures["stage_dout_ns"] == pytest.approx(2.0, abs=0.005)


def test_stage_times_skip_falling_reads(tmp_path, capsys):
    bench = staged(Bench([0x0000, 0xFFFF, 0x0000], access=[1.0, 1.2, 3.0]))
    figures = run(bench, tmp_path, capsys, "--stages", "--bits", "15")
    assert figures["stage_dout_ns"] == pytest.approx(1.2, abs=0.005)


def test_stage_times_with_rising_gbl_fail(tmp_path, capsys):
    bench = staged(Bench(ALTERNATE))
    bench.columns["gbl"] = VDD - bench.columns["gbl"]
    with pytest.raises(SystemExit) as exit:
        run(bench, tmp_path, capsys, "--stages", "--bits", "15")
    assert exit.value.code != 0


def test_stage_times_without_gbl_fail(tmp_path, capsys):
    bench = staged(Bench(ALTERNATE))
    del bench.columns["gbl"]
    with pytest.raises(SystemExit) as exit:
        run(bench, tmp_path, capsys, "--stages", "--bits", "15")
    assert exit.value.code != 0


def test_stage_times_need_one_bit(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit:
        run(staged(Bench(ALTERNATE)), tmp_path, capsys, "--stages")
    assert exit.value.code != 0


#-------------------------------------------------------------------------------
# Energy
#-------------------------------------------------------------------------------
def test_energy_in_file_order(tmp_path, capsys):
    bench = Bench(ALTERNATE)
    bench.columns["ivdd"] = 1e-3 * np.interp(bench.time, [89.95, 90.05, 109.95, 110.05], [1, 2, 2, 1])
    bench.columns["vdd"] = np.interp(bench.time, [40.1, 40.2], [1.0, VDD])
    bench.energy = [(2, 80, 120, "pulse"), (0, 0, 40, "low_supply")]
    figures = run(bench, tmp_path, capsys, "--energy")
    assert figures["read_pj"] == pytest.approx([72.0, 40.0], abs=0.01)


def test_energy_by_block(tmp_path, capsys):
    bench = Bench(ALTERNATE)
    bench.columns["i_columns"] = 1e-3 * np.interp(bench.time, [89.95, 90.05, 109.95, 110.05], [0, 2, 2, 0])
    bench.columns["i_timing"] = np.full_like(bench.time, 0.5e-3)
    bench.columns["ivdd"] = bench.columns["i_columns"] + bench.columns["i_timing"]
    bench.energy = [(2, 80, 120, "read"), (0, 0, 40, "idle")]
    figures = run(bench, tmp_path, capsys, "--energy", "--blocks", "timing", "columns")
    assert figures["read_pj"] == pytest.approx([72.0, 24.0], abs=0.01)
    assert figures["energy_columns_read_pj"] == pytest.approx(48.0, abs=0.01)
    assert figures["energy_timing_read_pj"] == pytest.approx(24.0, abs=0.01)
    assert figures["energy_columns_idle_pj"] == pytest.approx(0.0, abs=0.01)
    assert figures["energy_timing_idle_pj"] == pytest.approx(24.0, abs=0.01)


def test_energy_by_block_misses_a_block(tmp_path, capsys):
    bench = Bench(ALTERNATE)
    bench.columns["i_columns"] = np.full_like(bench.time, 1e-3)
    bench.columns["i_timing"] = np.full_like(bench.time, 0.5e-3)
    bench.columns["ivdd"] = np.full_like(bench.time, 1.6e-3)
    bench.energy = [(2, 80, 120, "read")]
    for flags in (["--blocks", "timing", "columns"], ["--blocks", "timing", "replica"]):
        with pytest.raises(SystemExit) as exit:
            run(bench, tmp_path, capsys, "--energy", *flags)
        assert exit.value.code != 0
    with pytest.raises(SystemExit):
        run(bench, tmp_path, capsys, "--blocks", "timing")


def test_energy_without_records_fails(tmp_path, capsys):
    with pytest.raises(SystemExit) as exit:
        run(Bench(ALTERNATE), tmp_path, capsys, "--energy")
    assert exit.value.code != 0


#-------------------------------------------------------------------------------
# Bad input
#-------------------------------------------------------------------------------
def replace_line(text, number, new):
    lines = text.splitlines()
    lines[number] = new
    return "\n".join(lines) + "\n"


DATA_FAULTS = {
    "empty": lambda text: "",
    "header only": lambda text: text.splitlines()[0] + "\n",
    "garbled number": lambda text: replace_line(text, 100, text.splitlines()[100].replace("e", "x", 1)),
    "short line": lambda text: replace_line(text, 100, " ".join(text.splitlines()[100].split()[:-1])),
    "nan": lambda text: replace_line(text, 100, text.splitlines()[100].rsplit(" ", 1)[0] + " nan"),
    "missing pchb": lambda text: text.replace(" pchb ", " pchc ", 1),
    "truncated": lambda text: "\n".join(text.splitlines()[:-500]) + "\n",
    "time reversed": lambda text: "\n".join(text.splitlines()[:1] + text.splitlines()[:0:-1]) + "\n",
}

EXPECT_FAULTS = {
    "unknown record": lambda text: text + "write 3 1 2 3 FFFF\n",
    "bad word": lambda text: text.replace("FFFF", "FFGF", 1),
    "nan time": lambda text: text.replace("stop", "stop nan #", 1),
    "no stop": lambda text: "\n".join(l for l in text.splitlines() if not l.startswith("stop")),
    "no reads": lambda text: "\n".join(l for l in text.splitlines() if not l.startswith("read")),
    "swapped edges": lambda text: text.replace("read 1 50 70 90", "read 1 50 90 70", 1),
}


@pytest.mark.parametrize("fault", DATA_FAULTS)
def test_bad_data_fails(tmp_path, capsys, fault):
    expect, data = Bench(ALTERNATE).write(tmp_path)
    data.write_text(DATA_FAULTS[fault](data.read_text()))
    with pytest.raises(SystemExit) as exit:
        readcheck.main(["--expect", str(expect), "--data", str(data)])
    assert exit.value.code != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("fault", EXPECT_FAULTS)
def test_bad_expect_fails(tmp_path, capsys, fault):
    expect, data = Bench(ALTERNATE).write(tmp_path)
    text = expect.read_text()
    assert EXPECT_FAULTS[fault](text) != text
    expect.write_text(EXPECT_FAULTS[fault](text))
    with pytest.raises(SystemExit) as exit:
        readcheck.main(["--expect", str(expect), "--data", str(data)])
    assert exit.value.code != 0
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("missing", ["expect", "data"])
def test_missing_file_fails(tmp_path, missing):
    expect, data = Bench(ALTERNATE).write(tmp_path)
    (expect if missing == "expect" else data).unlink()
    with pytest.raises(SystemExit) as exit:
        readcheck.main(["--expect", str(expect), "--data", str(data)])
    assert exit.value.code != 0
