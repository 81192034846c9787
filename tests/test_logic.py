import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

RESET_TEXT = """reset fdiv_stopped held: {0} unknown
reset fdiv_running held: {1} unknown
reset fdiv_stopped released: {2} unknown
reset fdiv_running released: {3} unknown
unknown_outputs = {4}
"""

CASE_TEXT = """model chatter that is not a check
PASS r7 M 8 phase 0 relock: lock 1 after 151 cycles from wake, lol rises 0
FAIL r7 M 8 phase 0 codes: band 24 -> 23, trim 7 -> 7
PASS s5 r7 M 8 phase 0: 1 release(s), 0 off the falling edge
done r7_standby: 3 checks
"""


# reset test output
def test_reset_total_known_answer():
    assert logic.parse_reset(RESET_TEXT.format(0, 0, 0, 0, 0)) == 0
    assert logic.parse_reset(RESET_TEXT.format(3, 0, 2, 0, 5)) == 5
    assert logic.parse_reset(RESET_TEXT.format(0, 2, 0, 3, 5)) == 5


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\n",
    RESET_TEXT.format(1, 0, 0, 0, 0),
    RESET_TEXT.format(0, 0, 0, 0, 0) + "unknown_outputs = 0\n",
    RESET_TEXT.format(0, 0, 0, 0, "x"),
    "\n".join(RESET_TEXT.format(0, 0, 0, 0, 0).splitlines()[1:]),
])
def test_reset_garbled_fails(text):
    with pytest.raises(logic.BenchError):
        logic.parse_reset(text)


# bench output
def test_case_known_answer():
    passed, missed = logic.parse_case(CASE_TEXT, "r7_standby")
    assert len(passed) == 2
    assert missed == ["r7 M 8 phase 0 codes: band 24 -> 23, trim 7 -> 7"]


@pytest.mark.parametrize("text, case", [
    (CASE_TEXT.replace("done r7_standby: 3 checks\n", ""), "r7_standby"),
    (CASE_TEXT.replace("3 checks", "4 checks"), "r7_standby"),
    (CASE_TEXT, "s1_kick"),
    (CASE_TEXT + "done r7_standby: 3 checks\n", "r7_standby"),
    ("done r7_standby: 0 checks\n", "r7_standby"),
    ("", "r7_standby"),
])
def test_case_garbled_fails(text, case):
    with pytest.raises(logic.BenchError):
        logic.parse_case(text, case)


def test_missing_icarus_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(logic.BenchError):
        logic.tools()


def test_compile_error_fails(tmp_path):
    iverilog, _ = logic.tools()
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.compile_bench(iverilog, "broken_tb", [broken], tmp_path / "broken.vvp")


# the reset test and the fdiv count on the RTL itself
def test_reset_test_is_clean(tmp_path):
    iverilog, vvp = logic.tools()
    image = logic.compile_bench(iverilog, "reset_tb", [logic.BENCH / "reset_tb.sv"] + logic.RTL,
                                tmp_path / "reset.vvp")
    assert logic.parse_reset(logic.simulate(vvp, image, [], tmp_path / "reset.log")) == 0


def test_reset_test_sees_an_unreset_register(tmp_path):
    # band without its reset: 5 output bits and 5 bits read at address 2, in four surveys
    iverilog, vvp = logic.tools()
    source = (ROOT / "rtl" / "euclase_sequencer.sv").read_text()
    line = "      band           <= 5'd16;\n"
    assert source.count(line) == 1
    mutant = tmp_path / "euclase_sequencer.sv"
    mutant.write_text(source.replace(line, ""))
    rtl = [p for p in logic.RTL if p.name != mutant.name] + [mutant]
    image = logic.compile_bench(iverilog, "reset_tb", [logic.BENCH / "reset_tb.sv"] + rtl,
                                tmp_path / "reset.vvp")
    assert logic.parse_reset(logic.simulate(vvp, image, [], tmp_path / "reset.log")) == 40


@pytest.mark.parametrize("case, hz, search, trim", [
    ("count_50mhz", "50e6", 64, 128),
    ("count_98p4mhz", "98.4e6", 126, 252),
])
def test_fdiv_count_known_answer(tmp_path, case, hz, search, trim):
    iverilog, vvp = logic.tools()
    image = logic.compile_bench(iverilog, "count_tb", [logic.BENCH / "count_tb.sv"] + logic.RTL,
                                tmp_path / "count.vvp")
    text = logic.simulate(vvp, image, [f"+case={case}", f"+fdiv_hz={hz}"], tmp_path / "count.log")
    passed, missed = logic.parse_case(text, case)
    assert not missed
    counts = [(int(c), int(n)) for c, n in re.findall(r"(\d+) cycles, count (\d+)", text)]
    assert counts == [(128, search)] * 5 + [(256, trim)] * 2
