"""Supply bench decks"""

import importlib.util
import re
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

specification = importlib.util.spec_from_file_location("supply_bench", BENCHES / "supply.py")
supply = importlib.util.module_from_spec(specification)
specification.loader.exec_module(supply)

VECTOR = re.compile(r"v\((\w+)\)")
READERS = ("meas", "wrdata", "let", "print")


def control_lines(body):
    """Lines of the deck's control section, without the section's own markers."""
    lines = body.splitlines()
    start, stop = lines.index(".control"), lines.index(".endc")
    return lines[start + 1:stop]


def saved_and_read(body):
    """Vectors of the save line and vectors that the lines after tran read. Fails unless exactly one
    save line comes before tran."""
    lines = control_lines(body)
    saves = [index for index, line in enumerate(lines) if line.startswith("save ")]
    trans = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    assert len(saves) == 1 and len(trans) == 1 and saves[0] < trans[0], lines
    read = set()
    for line in lines[trans[0] + 1:]:
        if line.split()[0] in READERS:
            read |= set(VECTOR.findall(line))
    return set(VECTOR.findall(lines[saves[0]])), read


def bodies():
    schedule = [(16, 2.5, 2.5, 5.5), (31, 5.5, 7.0, 11.0)]
    window = supply.ripple_window(1e-9, supply.RIPPLE_HZ)
    yield "probe", supply.probe_body(schedule, 11.0, 9.09, "")
    yield "settle", supply.settle_body(21, 2.64, 15.65, "")
    for name, ripple in supply.RUNS.items():
        yield name, supply.jitter_body(name, 21, ripple, Path("settle.ic"), 4.27, window, "")


# save line

def test_save_line_names_each_vector_once():
    print("save_line: three nodes in their order")
    assert supply.save_line(["o3p", "o3n", "vrail"]) == "save v(o3p) v(o3n) v(vrail)"


@pytest.mark.parametrize("name, body", list(bodies()))
def test_every_deck_saves_what_it_reads(name, body):
    saved, read = saved_and_read(body)
    print(f"{name}: saves {sorted(saved)}, reads {sorted(read)}")
    assert read, f"{name} reads no vector"
    assert read <= saved


def test_jitter_decks_save_the_rail_and_the_supply():
    print("ripple: the rail and vdd33 are saved for their measures")
    saved, _ = saved_and_read(dict(bodies())["ripple"])
    assert {"o3p", "o3n", "vrail", "vdd33"} <= saved


def test_a_read_of_an_unsaved_vector_is_caught():
    print("a measure of vgate_ref in a deck that saves only the outputs")
    body = "\n".join([".control", supply.save_line(["o3p", "o3n"]), "tran 1p 1n", "meas tran x find v(vgate_ref) at=0",
                      ".endc"])
    saved, read = saved_and_read(body)
    assert not read <= saved


def test_a_deck_without_a_save_line_is_refused():
    print("a control section without a save line")
    with pytest.raises(AssertionError):
        saved_and_read("\n".join([".control", "tran 1p 1n", "wrdata out.dat v(o3p)", ".endc"]))
