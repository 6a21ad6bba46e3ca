#-------------------------------------------------------------------------------
# test_bist_sim.py  summary parsing and macro pattern of the logic bench
#-------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bist_sim
import patterns


def test_summary_read():
    text = "FAIL 40 ns: pass is 0\nsummary failures 3 reset_unknowns 0\n"
    assert bist_sim.parse_summary(text) == (3, 0)


@pytest.mark.parametrize("text", [
    "",
    "FAIL 40 ns: pass is 0\n",
    "summary failures x reset_unknowns 0\n",
    "summary failures 0\n",
    "summary failures -1 reset_unknowns 0\n",
    "summary failures 0 reset_unknowns 0\nsummary failures 0 reset_unknowns 0\n",
])
def test_summary_refused(text):
    with pytest.raises(bist_sim.BenchError):
        bist_sim.parse_summary(text)


def test_pattern_words():
    lines = bist_sim.pattern_lines(patterns.checkerboard_sequence())
    assert len(lines) == 48
    assert lines[0] == "0105555"      # write 5555 to word 0, no read
    assert lines[16] == "230aaaa"     # write aaaa to word 0, read word 1
    assert lines[31] == "21f5555"     # write 5555 to word 15, read word 0
    assert lines[47] == "3f75555"     # write 5555 to word 7, read word 15


@pytest.mark.parametrize("command", [["baulk-no-such-tool"], ["false"]])
def test_tool_failure_refused(command, tmp_path):
    with pytest.raises(bist_sim.BenchError):
        bist_sim.run(command, tmp_path / "tool.log")
