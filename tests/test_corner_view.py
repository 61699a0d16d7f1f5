"""View that a bench reports"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench import spice  # noqa: E402


def corner(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    if text is not None:
        netlist.write_text(text)
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD33": "3.3", "SIGNOFF_TEMP": "27"}
    return spice.Corner(environment)


def test_an_extracted_ring_is_named(tmp_path):
    text = "* The cells of bench ring\n* pll_ring, extracted by Magic\n.subckt pll_ring a b\n.ends\n.subckt pll_vtoi a\n.ends\n"
    assert corner(tmp_path, text).view == "pll_ring extracted, other blocks schematic with estimated wires"


def test_schematics_alone_are_named_so(tmp_path):
    text = "* The cells of bench ring\n.subckt pll_ring a b\n* no extraction here\n.ends\n"
    assert corner(tmp_path, text).view == "schematic with estimated wires"


def test_two_extracted_blocks_are_both_named(tmp_path):
    text = "* pll_ring, extracted by Magic\n.subckt pll_ring a\n.ends\n* pll_div4, extracted by Magic\n.subckt pll_div4 a\n.ends\n"
    assert corner(tmp_path, text).view.startswith("pll_ring, pll_div4 extracted")


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        corner(tmp_path, None).view
