"""Tests of the power-up bench measurements"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from powerup import (MeasureError, bypass_after_kick, last_fall, lowest_ratio, opening_after_kick,  # noqa: E402
                     settled_value, value_at_rise)

STEP = 0.5  # ns

GARBLED_WAVES = {
    "empty": (numpy.array([]), numpy.array([])),
    "nan": (numpy.linspace(0, 1000, 11), numpy.where(numpy.arange(11) == 4, numpy.nan, 1.0)),
    "backwards": (numpy.array([0, 100, 300, 200, 1000.0]), numpy.array([0, 1.2, 0, 1.2, 0])),
    "length": (numpy.linspace(0, 1000, 11), numpy.zeros(10)),
    "missing": (None, numpy.zeros(10)),
    "text": (numpy.linspace(0, 1000, 3), ["a", "b", "c"]),
}


def time_axis(stop=1000.0):
    return numpy.arange(0, stop + STEP / 2, STEP)


def level(time, edges, high=1.2):
    """A logic level that starts low and toggles at each edge, with 0.5 ns linear edges."""
    value = numpy.zeros(time.size)
    for index, edge in enumerate(edges):
        sign = 1 if index % 2 == 0 else -1
        value += sign * high * numpy.clip((time - edge) / STEP, 0, 1)
    return value


def ramp(time, start, stop, low, high):
    return low + (high - low) * numpy.clip((time - start) / (stop - start), 0, 1)


# settled_value

def test_settled_value_of_a_flat_rail():
    print("settled_value: a flat 1.8 V rail gives 1.8 V")
    time = time_axis(6000.0)
    assert settled_value(time, numpy.full(time.size, 1.8), 200.0, 1000.0, 0.003) == pytest.approx(1.8, rel=1e-12)


def test_settled_value_is_the_mean_of_the_last_window():
    print("settled_value: a slow slope is averaged over the last window alone")
    time = time_axis(6000.0)
    rail = 1.8 + 1e-6 * (time - 6000.0)
    assert settled_value(time, rail, 200.0, 1000.0, 0.003) == pytest.approx(1.8 - 1e-4, rel=1e-9)


def test_settled_value_rejects_a_rail_still_rising_or_falling():
    print("settled_value: a rail 1 % off one span before the end fails, whichever way it moves")
    time = time_axis(6000.0)
    for sign in [1, -1]:
        rail = 1.8 - sign * 0.018 * numpy.exp(-(time - 5000.0) / 300.0)
        with pytest.raises(MeasureError):
            settled_value(time, rail, 200.0, 1000.0, 0.003)


def test_settled_value_takes_a_rail_within_tolerance():
    print("settled_value: about 0.15 % of change over the span passes a 0.3 % tolerance and fails a 0.1 % one")
    time = time_axis(6000.0)
    rail = ramp(time, 4000.0, 5900.0, 1.8 * 0.997, 1.8)
    assert settled_value(time, rail, 200.0, 1000.0, 0.003) == pytest.approx(1.8, rel=2e-4)
    with pytest.raises(MeasureError):
        settled_value(time, rail, 200.0, 1000.0, 0.001)


def test_settled_value_rejects_a_short_run_and_bad_windows():
    print("settled_value: a run shorter than span and window, and windows that make no sense, fail")
    time = time_axis(1000.0)
    rail = numpy.full(time.size, 1.8)
    for window, span, tolerance in [(200.0, 1000.0, 0.003), (0.0, 100.0, 0.003), (200.0, 100.0, 0.003),
                                    (100.0, 200.0, 0.0), (numpy.nan, 200.0, 0.003)]:
        with pytest.raises(MeasureError):
            settled_value(time, rail, window, span, tolerance)


def test_settled_value_rejects_a_dead_rail():
    print("settled_value: a rail at 0 V fails")
    time = time_axis(6000.0)
    with pytest.raises(MeasureError):
        settled_value(time, numpy.zeros(time.size), 200.0, 1000.0, 0.003)


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_settled_value_garbled(case):
    print(f"settled_value: {case} input fails")
    time, rail = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        settled_value(time, rail, 20.0, 100.0, 0.003)


# lowest_ratio

def test_lowest_ratio_at_the_rise():
    print("lowest_ratio: rail_ok rises at 480.25 ns on a rail that reaches 1.8 V at 500 ns, ratio 0.9605")
    time = time_axis()
    rail = ramp(time, 0.0, 500.0, 0.0, 1.8)
    ready = level(time, [480.0])
    assert lowest_ratio(time, rail, ready, 0.6, 1.8, 0.0) == pytest.approx(480.25 / 500, abs=1e-9)


def test_lowest_ratio_takes_the_worst_episode_in_either_order():
    print("lowest_ratio: rail_ok high over rails of 1.2 V and 1.8 V, the 1.2 V episode first or last")
    time = time_axis()
    ready = level(time, [300.0, 320.0, 600.0])
    low_first = numpy.where(time < 450.0, 1.2, 1.8)
    low_last = numpy.where(time < 450.0, 1.8, numpy.where(time < 700.0, 1.2, 1.8))
    ready_last = level(time, [300.0, 320.0, 600.0, 620.0, 800.0])
    assert lowest_ratio(time, low_first, ready, 0.6, 1.8, 0.0) == pytest.approx(1.2 / 1.8, rel=1e-12)
    assert lowest_ratio(time, low_last, ready_last, 0.6, 1.8, 0.0) == pytest.approx(1.2 / 1.8, rel=1e-12)


def test_lowest_ratio_keeps_the_high_time_after_start():
    print("lowest_ratio: rail_ok still high after the pulse while the rail sags counts, rail_ok before start does not")
    time = time_axis()
    rail = numpy.where((time > 240.0) & (time < 260.0), 1.6, 1.8)
    rail[time < 100.0] = 0.5
    ready = level(time, [50.0, 300.0, 600.0])
    assert lowest_ratio(time, rail, ready, 0.6, 1.8, 200.0) == pytest.approx(1.6 / 1.8, rel=1e-12)
    assert lowest_ratio(time, rail, ready, 0.6, 1.8, 280.0) == pytest.approx(1.0, rel=1e-12)
    assert lowest_ratio(time, rail, ready, 0.6, 1.8, 0.0) == pytest.approx(0.5 / 1.8, rel=1e-12)


def test_lowest_ratio_reads_the_rail_at_the_crossing():
    print("lowest_ratio: the rail at the interpolated crossing counts, not only at high samples")
    time = numpy.array([0.0, 100.0, 200.0, 300.0])
    rail = numpy.array([0.0, 1.0, 1.8, 1.8])
    ready = numpy.array([0.0, 0.0, 1.2, 1.2])
    assert lowest_ratio(time, rail, ready, 0.6, 1.8, 0.0) == pytest.approx(1.4 / 1.8, rel=1e-12)


def test_lowest_ratio_scales_with_the_settled_value():
    print("lowest_ratio: half the settled value doubles the ratio")
    time = time_axis()
    rail = ramp(time, 0.0, 500.0, 0.0, 1.8)
    ready = level(time, [480.0])
    full = lowest_ratio(time, rail, ready, 0.6, 1.8, 0.0)
    assert lowest_ratio(time, rail, ready, 0.6, 0.9, 0.0) == pytest.approx(2 * full, rel=1e-12)


def test_lowest_ratio_needs_a_rise_after_start():
    print("lowest_ratio: rail_ok that never rises, or rises only before start, fails")
    time = time_axis()
    rail = numpy.full(time.size, 1.8)
    with pytest.raises(MeasureError, match="never rises"):
        lowest_ratio(time, rail, numpy.zeros(time.size), 0.6, 1.8, 0.0)
    with pytest.raises(MeasureError, match="never rises"):
        lowest_ratio(time, rail, level(time, [100.0, 300.0]), 0.6, 1.8, 400.0)
    with pytest.raises(MeasureError, match="never rises"):
        lowest_ratio(time, rail, numpy.full(time.size, 1.2), 0.6, 1.8, 0.0)


def test_lowest_ratio_rejects_bad_numbers():
    print("lowest_ratio: a settled value at or below 0, NaN, or a start outside the run fails")
    time = time_axis()
    rail = numpy.full(time.size, 1.8)
    ready = level(time, [480.0])
    for settled, start in [(0.0, 0.0), (-1.8, 0.0), (numpy.nan, 0.0), (1.8, -10.0), (1.8, 2000.0), (1.8, numpy.nan)]:
        with pytest.raises(MeasureError):
            lowest_ratio(time, rail, ready, 0.6, settled, start)


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_lowest_ratio_garbled(case):
    print(f"lowest_ratio: {case} rail and rail_ok fail")
    time, value = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        lowest_ratio(time, value, value, 0.6, 1.8, 0.0)


@pytest.mark.parametrize("case", ["nan", "length", "text"])
def test_lowest_ratio_garbled_ready(case):
    print(f"lowest_ratio: {case} rail_ok under a good rail fails")
    time, value = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        lowest_ratio(time, numpy.full(len(time), 1.8), value, 0.6, 1.8, 0.0)


# value_at_rise

def test_value_at_rise_reads_the_supply_at_the_first_rise():
    print("value_at_rise: vdd33 ramped to 3.3 V over 1000 ns, rail_ok up at 880 ns, reads 2.904 V")
    time = time_axis()
    supply = ramp(time, 0.0, 1000.0, 0.0, 3.3)
    ready = level(time, [880.0])
    assert value_at_rise(time, ready, supply, 0.6, 0.0) == pytest.approx(3.3 * 880.25 / 1000, abs=1e-9)


def test_value_at_rise_skips_a_fall_and_an_early_rise():
    print("value_at_rise: a falling edge is no rise, and a rise before start is skipped")
    time = time_axis()
    supply = ramp(time, 0.0, 1000.0, 0.0, 3.3)
    starts_high = 1.2 - level(time, [200.0, 700.0])
    assert value_at_rise(time, starts_high, supply, 0.6, 0.0) == pytest.approx(3.3 * 700.25 / 1000, abs=1e-9)
    twice = level(time, [100.0, 200.0, 700.0])
    assert value_at_rise(time, twice, supply, 0.6, 0.0) == pytest.approx(3.3 * 100.25 / 1000, abs=1e-9)
    assert value_at_rise(time, twice, supply, 0.6, 300.0) == pytest.approx(3.3 * 700.25 / 1000, abs=1e-9)


def test_value_at_rise_needs_a_rise():
    print("value_at_rise: no rise after start fails")
    time = time_axis()
    supply = ramp(time, 0.0, 1000.0, 0.0, 3.3)
    with pytest.raises(MeasureError, match="never rises"):
        value_at_rise(time, numpy.zeros(time.size), supply, 0.6, 0.0)
    with pytest.raises(MeasureError, match="never rises"):
        value_at_rise(time, level(time, [100.0]), supply, 0.6, 200.0)


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_value_at_rise_garbled(case):
    print(f"value_at_rise: {case} input fails")
    time, value = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        value_at_rise(time, value, value, 0.6, 0.0)


# last_fall

def test_last_fall_takes_the_last_of_two_falls():
    print("last_fall: of two falls, the deeper one first or last, the later is taken")
    time = numpy.array([0.0, 100.0, 200.0, 300.0, 400.0])
    deep_first = numpy.array([1.0, -1.0, 1.0, -0.5, -0.5])
    deep_last = numpy.array([1.0, -0.5, 1.0, -1.0, -1.0])
    assert last_fall(time, deep_first, 0.0) == pytest.approx(200.0 + 100.0 / 1.5, abs=1e-9)
    assert last_fall(time, deep_last, 0.0) == pytest.approx(250.0, abs=1e-9)


def test_last_fall_of_a_rise_is_not_a_fall():
    print("last_fall: a waveform that only rises, or ends above the level, fails")
    time = numpy.array([0.0, 100.0, 200.0, 300.0])
    with pytest.raises(MeasureError):
        last_fall(time, numpy.array([-1.0, -1.0, 1.0, 1.0]), 0.0)
    with pytest.raises(MeasureError):
        last_fall(time, numpy.array([1.0, -1.0, -1.0, 1.0]), 0.0)


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_last_fall_garbled(case):
    print(f"last_fall: {case} input fails")
    time, value = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        last_fall(time, value, 0.5)


# opening_after_kick and bypass_after_kick

def kick_case(time, kick_end=40.0, timer_start=40.0):
    """A kick high from 10 ns to kick_end against a 0.6 V threshold, and a timer that charges at
    3 mV/ns from timer_start toward a 2.2 V source with a 0.97 V threshold: the bypass opens 410 ns
    after timer_start."""
    kick = ramp(time, 10.0, 10.5, 0.0, 2.0) - ramp(time, kick_end, kick_end + 0.5, 0.0, 2.0)
    gate = numpy.clip(0.003 * (time - timer_start), 0.0, 3.3)
    return kick, numpy.full(time.size, 0.6), gate, numpy.full(time.size, 2.2), numpy.full(time.size, -0.97)


def test_opening_after_kick_of_a_known_timer():
    print("opening_after_kick: kick ends at 40.35 ns, the bypass opens at 450 ns")
    time = time_axis(2000.0)
    kick, kick_vth, gate, source, bypass_vth = kick_case(time)
    expected = 450.0 - (40.0 + 0.5 * 1.4 / 2.0)
    assert opening_after_kick(time, kick, kick_vth, gate, source, bypass_vth) == pytest.approx(expected, abs=1e-6)


def test_opening_after_kick_can_be_negative():
    print("opening_after_kick: a bypass that opens before the kick ends gives a negative time")
    time = time_axis(2000.0)
    kick, kick_vth, gate, source, bypass_vth = kick_case(time, kick_end=900.0, timer_start=40.0)
    assert opening_after_kick(time, kick, kick_vth, gate, source, bypass_vth) == pytest.approx(
        450.0 - (900.0 + 0.35), abs=1e-6)


def test_opening_after_kick_with_gate_and_source_swapped_fails():
    print("opening_after_kick: swapping the bypass's gate and source leaves it conducting at the end, and fails")
    time = time_axis(2000.0)
    kick, kick_vth, gate, source, bypass_vth = kick_case(time)
    with pytest.raises(MeasureError):
        opening_after_kick(time, kick, kick_vth, source, gate, bypass_vth)


def test_opening_after_kick_needs_a_kick():
    print("opening_after_kick: a kick that never crosses its threshold fails")
    time = time_axis(2000.0)
    _, kick_vth, gate, source, bypass_vth = kick_case(time)
    with pytest.raises(MeasureError):
        opening_after_kick(time, numpy.full(time.size, 0.3), kick_vth, gate, source, bypass_vth)


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_opening_after_kick_garbled(case):
    print(f"opening_after_kick: {case} timer fails")
    time, value = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        opening_after_kick(time, value, value, value, value, value)


@pytest.mark.parametrize("case", ["nan", "length", "text"])
def test_opening_after_kick_garbled_timer_alone(case):
    print(f"opening_after_kick: a {case} timer beside good kick and source fails")
    time, value = GARBLED_WAVES[case]
    kick, kick_vth, _, source, bypass_vth = kick_case(numpy.asarray(time, dtype=float))
    with pytest.raises(MeasureError):
        opening_after_kick(time, kick, kick_vth, value, source, bypass_vth)


def test_bypass_after_kick_takes_the_higher_end_as_source():
    print("bypass_after_kick: with pg 0.3 V above rg, the bypass opens 100 ns later")
    time = time_axis(2000.0)
    kick, kick_vth, gate, source, bypass_vth = kick_case(time)
    data = {"time": time, "kick": kick, "kick_vth": kick_vth, "tmr": gate, "rg": source, "pg": source - 0.5,
            "bypass_vth": bypass_vth}
    base = bypass_after_kick(data)
    data["pg"] = source + 0.3
    assert bypass_after_kick(data) == pytest.approx(base + 100.0, abs=1e-6)
