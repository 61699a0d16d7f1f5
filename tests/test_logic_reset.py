"""Tests of the controller's reset test"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "logic"))

from reset import ResetError, check_folder, parse, run  # noqa: E402


def report(outputs, registers, output_bits=31, register_bits=128, finished=True):
    lines = ["reset_tb: seed 1, por_n low with both clocks running",
             "reset_tb: por_n raised at 204883 ps",
             f"reset_tb: output bits checked {output_bits} unknown {outputs}",
             f"reset_tb: register bits checked {register_bits} unknown {registers}"]
    if finished:
        lines.append("reset_tb: finished")
    return "\n".join(lines) + "\n"


def test_parse_adds_output_and_register_bits_in_either_order():
    print("parse: clean report, then unknown bits on one side and the other")
    assert parse(report(0, 0)) == 0
    assert parse(report(2, 0)) == 2
    assert parse(report(0, 3)) == 3
    assert parse(report(3, 2)) == 5


@pytest.mark.parametrize("text", [
    "",
    report(0, 0, finished=False),
    report(0, 0).replace("output bits", "outputs"),
    report(0, 0).replace("register bits checked 128 unknown 0", "register bits checked 128 unknown x"),
    report(0, 0) + "reset_tb: output bits checked 31 unknown 0\n",
    report(0, 0, output_bits=30),
    report(0, 0, register_bits=0),
    report(32, 0),
])
def test_parse_rejects_missing_or_garbled_reports(text):
    print("parse: a missing, garbled, repeated or short report must fail")
    with pytest.raises(ResetError):
        parse(text)


def test_run_folder_must_lie_outside_the_source_tree(tmp_path):
    print("check_folder: the repository's own folders are refused, build/ and others are not")
    with pytest.raises(ResetError):
        check_folder(ROOT / "rtl")
    assert check_folder(tmp_path / "run") == (tmp_path / "run").resolve()


def test_design_has_no_unknown_bit_after_reset(tmp_path):
    print("run: the controller in Icarus, no unknown output or register bit")
    assert run(tmp_path) == 0


def test_a_flop_without_reset_is_counted(tmp_path):
    print("run: a copy of the controller whose out_en flop has lost its reset")
    copies = []
    for source in sorted((ROOT / "rtl").glob("*.sv")):
        text = source.read_text()
        if source.name == "pll_sequencer.sv":
            line = "            out_en          <= 1'b0;\n"
            assert text.count(line) == 1
            text = text.replace(line, "")
        copy = tmp_path / source.name
        copy.write_text(text)
        copies.append(copy)
    assert run(tmp_path / "run", rtl=copies) == 2
