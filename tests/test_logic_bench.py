import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402

LOGIC_RESULT = """\
fail c sample closes at 153050.400 ns before share has opened
fail a ramp: 37.25 LSB gave code 36, expected 37
fail c copy opens 1.200 ns before share at 4051.500 ns
miss c sample closes at 1850.400 ns before share has opened
check a 1 512
check b 0 4
check c 2 20684
check d 0 3
check e 0 28
misses 1
failures 3
"""

RESET_RESULT = """\
unknown data[0] loaded x at 50.000 ns
unknown valid held x at 50.001 ns
checked 18972
unknown_outputs 2
"""


def icarus():
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")


# RESULT FILES
def test_logic_result_known_answer(tmp_path):
    path = tmp_path / "logic.txt"
    path.write_text(LOGIC_RESULT)
    assert logic.read_logic(path) == (3, 1)


def test_reset_result_known_answer(tmp_path):
    path = tmp_path / "reset.txt"
    path.write_text(RESET_RESULT)
    assert logic.read_reset(path) == 2


@pytest.mark.parametrize("text", [
    LOGIC_RESULT.replace("failures 3", "failures three"),
    LOGIC_RESULT.replace("failures 3\n", ""),                     # testbench did not reach its end
    LOGIC_RESULT.replace("failures 3", "failures 2"),             # count disagrees with the list
    LOGIC_RESULT.replace("check e 0 28\n", ""),                   # a check that did not run
    LOGIC_RESULT.replace("check b 0 4", "check b 0 0"),           # a check with nothing checked
    LOGIC_RESULT.replace("check a 1 512", "check a 0 512"),
    LOGIC_RESULT + "failures 3\n",
    LOGIC_RESULT.replace("misses 1", "misses 2"),                  # listed misses disagree
    LOGIC_RESULT.replace("misses 1\n", ""),
    "model: unparsed line\n" + LOGIC_RESULT,
    "",
])
def test_garbled_logic_result_raises(tmp_path, text):
    path = tmp_path / "logic.txt"
    path.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.read_logic(path)


@pytest.mark.parametrize("text", [
    RESET_RESULT.replace("unknown_outputs 2", "unknown_outputs"),
    RESET_RESULT.replace("unknown_outputs 2\n", ""),
    RESET_RESULT.replace("unknown_outputs 2", "unknown_outputs 1"),
    RESET_RESULT.replace("checked 18972", "checked 0"),
    RESET_RESULT.replace("checked 18972\n", "checked 18972\nchecked 18972\n"),
    RESET_RESULT.replace("unknown valid", "X valid"),
    "",
])
def test_garbled_reset_result_raises(tmp_path, text):
    path = tmp_path / "reset.txt"
    path.write_text(text)
    with pytest.raises(logic.LogicError):
        logic.read_reset(path)


def test_missing_results_raise(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.read_logic(tmp_path / "logic.txt")
    with pytest.raises(logic.LogicError):
        logic.read_reset(tmp_path / "reset.txt")


# RESET TEST ON THE RTL
def test_reset_clears_every_output(tmp_path):
    icarus()
    assert logic.reset_unknowns(tmp_path) == 0


def test_reset_test_catches_a_register_without_reset(tmp_path):
    icarus()
    source = (ROOT / logic.SEQUENCER).read_text()
    line = "      data <= '0;\n"
    assert source.count(line) == 1
    planted = tmp_path / "grisar_sequencer.sv"
    planted.write_text(source.replace(line, ""))
    assert logic.reset_unknowns(tmp_path, planted) == 8


def test_failed_compile_raises(tmp_path):
    icarus()
    broken = tmp_path / "grisar_sequencer.sv"
    broken.write_text((ROOT / logic.SEQUENCER).read_text().replace("endmodule", ""))
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(tmp_path, broken)
