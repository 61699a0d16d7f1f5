"""Tests of the regulator bench measurements"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from regulator import (MeasureError, counting_window, gate_headroom, hold_drift, pulse_widths,  # noqa: E402
                       rail_error_pct, refresh_droop, refresh_pulses, startup_delay, switch_edges,
                       tone_amplitude, window_mean)

PERIOD = 1e9 / 48e6  # ns
STEP = 0.01  # ns

GARBLED_WAVES = {
    "empty": (numpy.array([]), numpy.array([])),
    "nan": (numpy.linspace(0, 400, 11), numpy.where(numpy.arange(11) == 4, numpy.nan, 1.0)),
    "backwards": (numpy.array([0, 100, 300, 200, 400.0]), numpy.array([0, 3.3, 0, 3.3, 0])),
    "length": (numpy.linspace(0, 400, 11), numpy.zeros(10)),
    "missing": (None, numpy.zeros(10)),
    "text": (numpy.linspace(0, 400, 3), ["a", "b", "c"]),
}

GARBLED_EDGES = {
    "nan": [10.0, numpy.nan, 30.0],
    "backwards": [10.0, 30.0, 20.0],
    "missing": None,
    "text": ["a", "b"],
}


def time_axis(stop=400.0):
    return numpy.arange(0, stop + STEP / 2, STEP)


def gate_train(time, closes, width, low=0.0, high=3.3, edge=0.1):
    """Switch gate that is high and goes low for width after each closing, with linear edges."""
    gate = numpy.full(time.size, high)
    for close in closes:
        fall = numpy.clip((time - close) / edge, 0, 1)
        rise = numpy.clip((time - close - width) / edge, 0, 1)
        gate -= (high - low) * (fall - rise)
    return gate


def step(time, when, low=0.0, high=1.2, edge=0.1):
    return low + (high - low) * numpy.clip((time - when) / edge, 0, 1)


# counting_window

def test_counting_window_takes_the_edges_after_start_up():
    print("counting_window: 10 cycles from the first edge after 1000 ns")
    edges = 2.0 + PERIOD * numpy.arange(60)
    start, stop = counting_window(edges, 1000.0, 10)
    first = edges[edges > 1000.0][0]
    assert start == pytest.approx(first, abs=1e-12)
    assert stop == pytest.approx(first + 10 * PERIOD, abs=1e-9)


def test_counting_window_skips_an_edge_exactly_at_the_limit():
    print("counting_window: an edge at the limit itself is not counted")
    edges = numpy.array([10.0, 20.0, 30.0, 40.0])
    assert counting_window(edges, 20.0, 1) == (30.0, 40.0)
    assert counting_window(edges, 19.9, 2) == (20.0, 40.0)


def test_counting_window_rejects_too_few_edges_and_bad_cycles():
    print("counting_window: too few edges, no edges, zero and fractional cycles")
    edges = numpy.array([10.0, 20.0, 30.0, 40.0])
    for args in [(edges, 20.0, 3), ([], 0.0, 1), (edges, 0.0, 0), (edges, 0.0, 1.5), (edges, numpy.nan, 1)]:
        with pytest.raises(MeasureError):
            counting_window(*args)


@pytest.mark.parametrize("case", sorted(GARBLED_EDGES))
def test_counting_window_garbled(case):
    print(f"counting_window: {case} edges fail")
    with pytest.raises(MeasureError):
        counting_window(GARBLED_EDGES[case], 0.0, 1)


# switch_edges and refresh_pulses

def test_switch_edges_close_on_the_falling_gate():
    print("switch_edges: a 3 ns low pulse closes at the fall and opens at the rise")
    time = time_axis()
    gate = gate_train(time, [100.0, 200.0], 3.0)
    closes, opens = switch_edges(time, gate, 1.65)
    assert closes == pytest.approx([100.05, 200.05], abs=1e-9)
    assert opens == pytest.approx([103.05, 203.05], abs=1e-9)


def test_refresh_pulses_counts_the_window():
    print("refresh_pulses: 10 pulses in [start, stop), one at start and one at stop")
    time = time_axis()
    closes = 50.0 + PERIOD * numpy.arange(15)
    gate = gate_train(time, closes, 3.0)
    start, stop = closes[2] + 0.05, closes[12] + 0.05
    counted = refresh_pulses(time, gate, 1.65, start, stop)
    assert counted.size == 10
    assert counted == pytest.approx(closes[2:12] + 0.05, abs=1e-9)


def test_refresh_pulses_ignores_a_high_going_pulse():
    print("refresh_pulses: a pulse of the wrong polarity is counted at its trailing edge")
    time = time_axis()
    gate = 3.3 - gate_train(time, [100.0], 3.0)
    counted = refresh_pulses(time, gate, 1.65, 90.0, 110.0)
    assert counted == pytest.approx([103.05], abs=1e-9)


def test_refresh_pulses_of_a_quiet_gate_is_empty():
    print("refresh_pulses: a gate that never moves gives no pulses")
    time = time_axis()
    assert refresh_pulses(time, numpy.full(time.size, 3.3), 1.65, 0.0, 400.0).size == 0


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_refresh_pulses_garbled(case):
    print(f"refresh_pulses: {case} input fails")
    time, gate = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        refresh_pulses(time, gate, 1.65, 0.0, 400.0)


def test_refresh_pulses_rejects_an_empty_window():
    print("refresh_pulses: stop at or ahead of start fails")
    time = time_axis()
    gate = gate_train(time, [100.0], 3.0)
    for start, stop in [(200.0, 100.0), (100.0, 100.0), (numpy.nan, 100.0)]:
        with pytest.raises(MeasureError):
            refresh_pulses(time, gate, 1.65, start, stop)


# pulse_widths

def test_pulse_widths_of_known_pulses():
    print("pulse_widths: 3 ns and 4.5 ns pulses, the open one at the end skipped")
    closes = numpy.array([100.0, 120.0, 140.0])
    opens = numpy.array([90.0, 103.0, 124.5])
    assert pulse_widths(closes, opens) == pytest.approx([3.0, 4.5], abs=1e-12)


def test_pulse_widths_with_swapped_edges_differ():
    print("pulse_widths: swapping closings and openings gives the gap, not the pulse")
    closes = 100.0 + PERIOD * numpy.arange(5)
    opens = closes + 3.0
    assert pulse_widths(closes, opens) == pytest.approx([3.0] * 5, abs=1e-12)
    assert pulse_widths(opens, closes) == pytest.approx([PERIOD - 3.0] * 4, abs=1e-9)


def test_pulse_widths_rejects_no_complete_pulse():
    print("pulse_widths: no closing, or none followed by an opening, fails")
    for closes, opens in [([], [1.0]), ([5.0], [1.0]), ([5.0], [])]:
        with pytest.raises(MeasureError):
            pulse_widths(closes, opens)


@pytest.mark.parametrize("case", sorted(GARBLED_EDGES))
def test_pulse_widths_garbled(case):
    print(f"pulse_widths: {case} edges fail")
    with pytest.raises(MeasureError):
        pulse_widths(GARBLED_EDGES[case], [40.0])
    with pytest.raises(MeasureError):
        pulse_widths([5.0], GARBLED_EDGES[case])


# refresh_droop

def droop_case(changes):
    """A hold node that jumps during each 3 ns pulse and then moves linearly by the given change
    until the next closing."""
    time = time_axis()
    closes = 50.0 + 20.0 * numpy.arange(len(changes) + 1)
    opens = closes + 3.0
    hold = numpy.full(time.size, 2.64)
    for close, change in zip(closes, changes):
        inside = (time >= close) & (time < close + 3.0)
        after = (time >= close + 3.0) & (time < close + 20.0)
        hold[inside] += 0.05
        hold[after] += change * (time[after] - close - 3.0) / 17.0
    return time, hold, closes, opens


def expected_droop(change, settle=2.0, lead=0.2):
    return change * (17.0 - lead - settle) / 17.0


def test_refresh_droop_of_a_known_decay():
    print("refresh_droop: the hold falls 1 mV per interval, sampled 2 ns after the open to 0.2 ns before the close")
    time, hold, closes, opens = droop_case([-1e-3] * 4)
    droop = refresh_droop(time, hold, closes[:4], closes, opens)
    assert droop == pytest.approx(expected_droop(-1e-3), rel=1e-6)
    assert droop < 0


def test_refresh_droop_keeps_the_largest_magnitude_in_both_orders():
    print("refresh_droop: a larger rise beats a smaller fall, and the reverse, either order")
    for changes, worst in [([-1e-3, 3e-3], 3e-3), ([3e-3, -1e-3], 3e-3), ([1e-3, -3e-3], -3e-3), ([-3e-3, 1e-3], -3e-3)]:
        time, hold, closes, opens = droop_case(changes)
        droop = refresh_droop(time, hold, closes[:2], closes, opens)
        assert droop == pytest.approx(expected_droop(worst), rel=1e-6)


def test_refresh_droop_needs_the_next_closing_among_all_closings():
    print("refresh_droop: the last counted pulse ends at the next closing outside the window")
    time, hold, closes, opens = droop_case([-1e-3, -2e-3])
    assert refresh_droop(time, hold, closes[1:2], closes, opens) == pytest.approx(expected_droop(-2e-3), rel=1e-6)
    with pytest.raises(MeasureError):
        refresh_droop(time, hold, closes[2:], closes, opens)


def test_refresh_droop_rejects_a_closing_before_the_hold_settles():
    print("refresh_droop: a closing within the settling time fails")
    time, hold, _, _ = droop_case([-1e-3])
    with pytest.raises(MeasureError):
        refresh_droop(time, hold, [50.0], [50.0, 54.0], [53.0])


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_refresh_droop_garbled_wave(case):
    print(f"refresh_droop: {case} hold waveform fails")
    time, hold = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        refresh_droop(time, hold, [50.0], [50.0, 70.0], [53.0])


@pytest.mark.parametrize("case", sorted(GARBLED_EDGES))
def test_refresh_droop_garbled_edges(case):
    print(f"refresh_droop: {case} edges fail")
    time, hold, closes, opens = droop_case([-1e-3])
    with pytest.raises(MeasureError):
        refresh_droop(time, hold, GARBLED_EDGES[case], closes, opens)
    with pytest.raises(MeasureError):
        refresh_droop(time, hold, closes[:1], closes, GARBLED_EDGES[case])


# hold_drift

def drift_case(slope):
    """Refresh pulses every period up to 250 ns, then a hold node that moves at slope per ns."""
    time = time_axis(1000.0)
    closes = 20.0 + PERIOD * numpy.arange(12)
    opens = closes + 3.0
    quiet = opens[-1] + 50.0
    hold = 2.64 + numpy.where(time > quiet, slope * (time - quiet), 0.0)
    hold[(time > opens[-1]) & (time < quiet - 1.0)] += 0.02
    return time, hold, closes, opens


def test_hold_drift_of_a_known_slope_in_both_signs():
    print("hold_drift: -2 and +2 uV/ns from 50 ns after the last refresh to the stop")
    for slope in (-2e-6, 2e-6):
        time, hold, closes, opens = drift_case(slope)
        assert hold_drift(time, hold, closes, opens, 270.0, 1000.0) == pytest.approx(slope, rel=1e-4)


def test_hold_drift_starts_after_the_last_refresh_ahead_of_the_limit():
    print("hold_drift: a later limit does not move the start past the last refresh")
    time, hold, closes, opens = drift_case(-2e-6)
    assert hold_drift(time, hold, closes, opens, 900.0, 1000.0) == pytest.approx(-2e-6, rel=1e-4)


def test_hold_drift_rejects_short_or_disturbed_intervals():
    print("hold_drift: too short, a refresh in the interval, no refresh at all, stop past the run")
    time, hold, closes, opens = drift_case(-2e-6)
    extra = numpy.append(closes, 600.0)
    for args in [(closes, opens, 270.0, 500.0), (extra, numpy.append(opens, 603.0), 270.0, 1000.0),
                 (closes, opens, 10.0, 1000.0), (closes, opens, 270.0, 1100.0), ([], opens, 270.0, 1000.0)]:
        with pytest.raises(MeasureError):
            hold_drift(time, hold, *args)


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_hold_drift_garbled_wave(case):
    print(f"hold_drift: {case} hold waveform fails")
    time, hold = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        hold_drift(time, hold, [20.0], [23.0], 270.0, 390.0, shortest=10.0)


@pytest.mark.parametrize("case", sorted(GARBLED_EDGES))
def test_hold_drift_garbled_edges(case):
    print(f"hold_drift: {case} edges fail")
    time, hold, closes, opens = drift_case(-2e-6)
    with pytest.raises(MeasureError):
        hold_drift(time, hold, GARBLED_EDGES[case], opens, 270.0, 1000.0)
    with pytest.raises(MeasureError):
        hold_drift(time, hold, closes, GARBLED_EDGES[case], 270.0, 1000.0)


# startup_delay

def test_startup_delay_from_enable_to_ready():
    print("startup_delay: en at 20 ns, rail_ok at 253.7 ns")
    time = time_axis()
    enable = step(time, 20.0)
    ready = step(time, 253.7)
    assert startup_delay(time, enable, ready, 0.6) == pytest.approx(233.7, abs=1e-9)


def test_startup_delay_rejects_swapped_or_unsteady_signals():
    print("startup_delay: rail_ok ahead of en, rail_ok falling again, a signal that never rises")
    time = time_axis()
    enable = step(time, 20.0)
    ready = step(time, 253.7)
    glitch = ready - step(time, 300.0) + step(time, 310.0)
    flat = numpy.zeros(time.size)
    for args in [(ready, enable), (enable, glitch), (flat, ready), (enable, flat)]:
        with pytest.raises(MeasureError):
            startup_delay(time, *args, 0.6)


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_startup_delay_garbled(case):
    print(f"startup_delay: {case} input fails")
    time, value = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        startup_delay(time, value, value, 0.6)


# window_mean

def test_window_mean_of_a_ramp_and_a_sine():
    print("window_mean: a ramp averages to its midpoint, a sine over whole periods to its offset")
    time = time_axis()
    assert window_mean(time, 0.01 * time, 100.0, 300.0) == pytest.approx(2.0, rel=1e-9)
    sine = 1.8 + 0.1 * numpy.sin(2 * numpy.pi * (time - 50.0) / PERIOD)
    assert window_mean(time, sine, 50.0, 50.0 + 10 * PERIOD) == pytest.approx(1.8, abs=1e-4)


def test_window_mean_rejects_a_window_outside_the_run():
    print("window_mean: a window past the run, reversed or empty, fails")
    time = time_axis()
    value = numpy.ones(time.size)
    for start, stop in [(300.0, 500.0), (-10.0, 100.0), (200.0, 100.0), (100.0, 100.0)]:
        with pytest.raises(MeasureError):
            window_mean(time, value, start, stop)


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_window_mean_garbled(case):
    print(f"window_mean: {case} input fails")
    time, value = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        window_mean(time, value, 100.0, 200.0)


# tone_amplitude

def test_tone_amplitude_of_a_cosine_on_a_ramp():
    print("tone_amplitude: 10 mV at 48 MHz on a 1 mV/ns ramp reads 10 mV")
    time = time_axis()
    start, stop = 50.0, 50.0 + 10 * PERIOD
    value = 1.8 + 1e-3 * time + 0.01 * numpy.cos(2 * numpy.pi * (time - start) / PERIOD)
    assert tone_amplitude(time, value, start, stop, 10) == pytest.approx(0.01, rel=1e-4)


def test_tone_amplitude_of_a_sine_loses_its_trend_share():
    print("tone_amplitude: a sine-phase tone loses 6 / (pi k)^2 to the straight-line fit")
    time = time_axis()
    start, stop = 50.0, 50.0 + 10 * PERIOD
    value = 1.8 + 0.01 * numpy.sin(2 * numpy.pi * (time - start) / PERIOD)
    expected = 0.01 * (1 - 6 / (math.pi * 10) ** 2)
    assert tone_amplitude(time, value, start, stop, 10) == pytest.approx(expected, rel=1e-4)


def test_tone_amplitude_ignores_other_frequencies():
    print("tone_amplitude: tones at 96 MHz and 24 MHz do not read at 48 MHz")
    time = time_axis()
    start, stop = 50.0, 50.0 + 10 * PERIOD
    value = 1.8 + 0.01 * numpy.cos(4 * numpy.pi * (time - start) / PERIOD) + 0.01 * numpy.cos(numpy.pi * (time - start) / PERIOD)
    assert tone_amplitude(time, value, start, stop, 10) < 1e-5


def test_tone_amplitude_rejects_bad_windows_and_cycles():
    print("tone_amplitude: a window past the run, reversed, zero or fractional cycles")
    time = time_axis()
    value = numpy.ones(time.size)
    for args in [(300.0, 500.0, 10), (200.0, 100.0, 10), (50.0, 250.0, 0), (50.0, 250.0, 2.5)]:
        with pytest.raises(MeasureError):
            tone_amplitude(time, value, *args)


@pytest.mark.parametrize("case", sorted(GARBLED_WAVES))
def test_tone_amplitude_garbled(case):
    print(f"tone_amplitude: {case} input fails")
    time, value = GARBLED_WAVES[case]
    with pytest.raises(MeasureError):
        tone_amplitude(time, value, 100.0, 200.0, 4)


# gate_headroom and rail_error_pct

def test_gate_headroom_is_supply_less_gate():
    print("gate_headroom: 3.3 V less 2.64 V is 0.66 V, and the reverse is negative")
    assert gate_headroom(3.3, 2.64) == pytest.approx(0.66, abs=1e-12)
    assert gate_headroom(2.64, 3.3) == pytest.approx(-0.66, abs=1e-12)


def test_rail_error_on_both_sides_of_the_setpoint():
    print("rail_error_pct: 1.8027 V and 1.7973 V are both 0.15 % from 1.8 V")
    assert rail_error_pct(1.8027, 1.8) == pytest.approx(0.15, rel=1e-9)
    assert rail_error_pct(1.7973, 1.8) == pytest.approx(0.15, rel=1e-9)
    assert rail_error_pct(1.71, 1.8) == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("value", [None, numpy.nan, numpy.inf, "a", []])
def test_headroom_and_rail_error_garbled(value):
    print(f"gate_headroom and rail_error_pct: {value!r} fails")
    for function in (gate_headroom, rail_error_pct):
        with pytest.raises(MeasureError):
            function(value, 1.8)
        with pytest.raises(MeasureError):
            function(3.3, value)


def test_rail_error_rejects_a_non_positive_setpoint():
    print("rail_error_pct: a zero or negative setpoint fails")
    for setpoint in (0.0, -1.8):
        with pytest.raises(MeasureError):
            rail_error_pct(1.8, setpoint)
