"""Closed-loop bench helpers"""

import math
import re
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench import closedloop  # noqa: E402

PERIOD = 1 / closedloop.REFERENCE_HZ


# trim code from the gain count

def test_trim_code_of_the_nominal_gain():
    count_lo, count_hi = closedloop.gain_count(1.344e9 - 108e6), closedloop.gain_count(1.344e9 + 108e6)
    assert count_hi - count_lo == pytest.approx(72.0)
    assert closedloop.trim_code(28, count_lo, count_hi) == 18


def test_trim_code_halves_with_twice_the_gain():
    assert closedloop.trim_code(32, 0, 144) == 10
    assert closedloop.trim_code(32, 0, 72) == 21


def test_trim_code_is_held_within_the_legal_codes():
    assert closedloop.trim_code(32, 0, 1) == 31
    assert closedloop.trim_code(24, 0, 10000) == 1


@pytest.mark.parametrize("low, high", [(100, 100), (100, 40)])
def test_trim_code_refuses_no_gain_or_negative_gain(low, high):
    with pytest.raises(ValueError):
        closedloop.trim_code(32, low, high)


def test_gain_count_counts_cnt_clk_over_64_cycles():
    assert closedloop.gain_count(1.536e9) == pytest.approx(512.0)


# control voltage of the target

def test_lock_voltage_interpolates_a_rising_curve():
    assert closedloop.lock_voltage([0.35, 0.575, 0.8], [1.4e9, 1.5e9, 1.6e9], 1.55e9) == pytest.approx(0.6875)


def test_lock_voltage_interpolates_a_falling_curve():
    assert closedloop.lock_voltage([0.35, 0.575, 0.8], [1.6e9, 1.5e9, 1.4e9], 1.45e9) == pytest.approx(0.6875)


def test_lock_voltage_uses_the_segment_that_holds_the_target():
    assert closedloop.lock_voltage([0.35, 0.5, 0.8], [1.4e9, 1.5e9, 1.8e9], 1.7e9) == pytest.approx(0.7)


@pytest.mark.parametrize("levels, frequencies, target", [
    ([0.35, 0.8], [1.4e9, 1.6e9], 1.7e9),
    ([0.35, 0.575, 0.8], [1.4e9, 1.6e9, 1.5e9], 1.45e9),
    ([0.35, 0.35], [1.4e9, 1.6e9], 1.5e9),
    ([0.35], [1.4e9], 1.4e9),
    ([0.35, 0.8], [1.4e9, math.nan], 1.5e9),
    ([0.35, 0.8], [1.4e9], 1.5e9),
])
def test_lock_voltage_refuses_bad_curves(levels, frequencies, target):
    with pytest.raises(ValueError):
        closedloop.lock_voltage(levels, frequencies, target)


# divider count

def test_count_error_is_zero_for_one_edge_each():
    ref = numpy.arange(10) * PERIOD
    assert closedloop.count_error(ref, ref + 1e-9) == 0


def test_count_error_sees_a_missing_divider_edge():
    ref = numpy.arange(10) * PERIOD
    div = numpy.delete(ref + 1e-9, 4)
    assert closedloop.count_error(ref, div) == 1


def test_count_error_sees_an_extra_divider_edge():
    ref = numpy.arange(10) * PERIOD
    div = numpy.sort(numpy.append(ref + 1e-9, ref[4] + 5e-9))
    assert closedloop.count_error(ref, div) == -1


def test_count_error_ignores_edges_outside_the_span():
    ref = numpy.arange(10) * PERIOD
    div = numpy.concatenate([[-PERIOD], ref + 1e-9, [ref[-1] + PERIOD]])
    assert closedloop.count_error(ref, div) == 0


@pytest.mark.parametrize("ref, div", [([0.0], [0.0]), ([0.0, 1e-9, 0.5e-9], [0.0]), ([0.0, PERIOD], [PERIOD, 0.0])])
def test_count_error_refuses_garbled_edges(ref, div):
    with pytest.raises(ValueError):
        closedloop.count_error(ref, div)


# sign of the correction

def test_lagging_divider_with_rising_gain_must_raise_vctrl():
    assert closedloop.wrong_correction(1e-9, 2e-3, 1) == 0
    assert closedloop.wrong_correction(1e-9, -2e-3, 1) == 1


def test_leading_divider_with_rising_gain_must_lower_vctrl():
    assert closedloop.wrong_correction(-1e-9, -2e-3, 1) == 0
    assert closedloop.wrong_correction(-1e-9, 2e-3, 1) == 1


def test_falling_gain_reverses_the_sign():
    assert closedloop.wrong_correction(1e-9, -2e-3, -1) == 0
    assert closedloop.wrong_correction(1e-9, 2e-3, -1) == 1


@pytest.mark.parametrize("error, change, gain", [(0.0, 1e-3, 1), (1e-9, 0.0, 1), (1e-9, 1e-3, 0), (math.nan, 1e-3, 1)])
def test_wrong_correction_refuses_undecided_inputs(error, change, gain):
    with pytest.raises(ValueError):
        closedloop.wrong_correction(error, change, gain)


# reference source

def edge_times(text):
    """Rising edges of the reference PWL, where it leaves 0 for vdd."""
    points = re.findall(r"([\d.]+)n \{(\d)\*vdd\}", text)
    times = [(float(time), int(level)) for time, level in points]
    return [time for (time, level), (_, before) in zip(times[1:], times[:-1]) if level == 1 and before == 0]


def test_reference_with_an_early_edge_starts_regular_edges_after_the_delay():
    text = closedloop.reference(3.0, 2.0, 120.0)
    edges = edge_times(text)
    period = PERIOD * 1e9
    assert edges[0] == pytest.approx(2.1, abs=1e-3)
    assert edges[1] == pytest.approx(2.0 + period / 2 + 3.0 + 0.1, abs=1e-3)
    assert numpy.diff(edges[1:]) == pytest.approx(period, abs=1e-3)


def test_reference_fills_a_long_gap_before_the_regular_edges():
    text = closedloop.reference(15.0, 2.0, 120.0)
    edges = edge_times(text)
    period = PERIOD * 1e9
    regular = 2.0 + period / 2 + 15.0 + 0.1
    assert edges[1] == pytest.approx((2.0 + regular - 0.1) / 2 + 0.1, abs=1e-3)
    assert edges[2] == pytest.approx(regular, abs=1e-3)
    assert max(numpy.diff(edges[:3])) <= 0.75 * period + 1e-3


def test_plain_reference_is_a_pulse_with_the_delay():
    text = closedloop.reference(4.5)
    assert "PULSE(0 {vdd} 4.5000n" in text and "20.8333n" in text


# control pins

def test_static_pins_share_the_level_buffers():
    lines, nets = closedloop.drivers({"band0": 1, "band1": 0, "pump_en": [(0.0, 0), (150.0, 1)]})
    assert nets == {"band0": "level_high", "band1": "level_low", "pump_en": "pump_en"}
    assert "PWL(0 {0*vdd} 150.0000n {0*vdd} 150.0500n {1*vdd})" in lines


def test_setting_codes_reach_their_pins():
    levels = closedloop.Setting(ratio=28, band=11, trim=18, vctrl=0.6).levels()
    assert [levels[f"band{bit}"] for bit in range(5)] == [1, 1, 0, 1, 0]
    assert [levels[f"trim{bit}"] for bit in range(5)] == [0, 1, 0, 0, 1]
    assert (levels["sel1"], levels["sel0"]) == (0, 1)
