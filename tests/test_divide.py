"""Divider chain measurements"""

import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from pllbench import divide  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402

PERIOD = 1e-9


def ring_edges(count=200, period=PERIOD, start=0.0):
    return start + period * numpy.arange(count)


def divided(edges, ratio, latency, first=10):
    """Output edges every ratio input edges, each latency after its input edge."""
    return edges[first::ratio] + latency


@pytest.mark.parametrize("latency", [0.1e-9, 0.5e-9, 0.9e-9, 2.5e-9])
def test_counts_right_whatever_the_latency(latency):
    print(f"divide by 24 with {latency * 1e9:.1f} ns from input to output")
    edges = ring_edges()
    counts = divide.cycle_counts(edges, divided(edges, 24, latency))
    assert numpy.allclose(counts, 24.0)
    assert divide.count_error(counts, 24) == 0


def test_counts_through_a_frequency_step():
    print("input period steps from 1.0 to 0.9 ns, divider keeps 4 cycles with 0.45 ns latency")
    edges = numpy.concatenate([ring_edges(60), 60e-9 + 0.9e-9 * numpy.arange(60)])
    counts = divide.cycle_counts(edges, divided(edges, 4, 0.45e-9, first=2)[:-1])
    assert divide.count_error(counts, 4) == 0


@pytest.mark.parametrize("ratio, expected, error", [(23, 24, 1), (25, 24, 1), (12, 24, 12), (48, 24, 24)])
def test_miscount_is_seen(ratio, expected, error):
    print(f"divide by {ratio} judged against {expected}")
    edges = ring_edges(300)
    assert divide.count_error(divide.cycle_counts(edges, divided(edges, ratio, 0.3e-9)), expected) == error


@pytest.mark.parametrize("counts", [[4, 4, 5, 4, 2], [2, 4, 5, 4, 4]])
def test_worst_miscount_in_either_order(counts):
    print(f"counts {counts} against 4")
    assert divide.count_error(counts, 4) == 2


def test_free_running_output_is_a_miscount():
    print("output at 1.37 input periods, unrelated to the input")
    edges = ring_edges()
    output = 5e-9 + 1.37e-9 * numpy.arange(50)
    assert divide.count_error(divide.cycle_counts(edges, output), 4) == 3


def test_garbled_counts_fail():
    print("outputs outside the input, one output edge, NaN and empty counts")
    edges = ring_edges(20)
    with pytest.raises(MeasureError):
        divide.cycle_counts(edges, [5e-9, 25e-9])
    with pytest.raises(MeasureError):
        divide.cycle_counts(edges, [5e-9])
    with pytest.raises(MeasureError):
        divide.count_error([4.0, numpy.nan], 4)
    with pytest.raises(MeasureError):
        divide.count_error([], 4)
    with pytest.raises(MeasureError):
        divide.cycle_counts([1e-9, 1e-9, 2e-9], [1.2e-9, 1.5e-9])


def test_cycle_swings_known_answer():
    print("sine of 0.4 V pk-pk falling to 0.2 V over ten cycles")
    time = numpy.linspace(0.0, 10e-9, 20001)
    amplitude = 0.2 - 0.01 * numpy.floor(time / 1e-9)
    wave = 1.6 + amplitude * numpy.sin(2 * numpy.pi * time / 1e-9)
    ends, swings = divide.cycle_swings(time, wave, ring_edges(11))
    assert ends[0] == pytest.approx(1e-9)
    assert swings[0] == pytest.approx(0.4, abs=1e-3)
    assert swings[-1] == pytest.approx(0.22, abs=1e-3)


def test_cycle_swings_of_a_cycle_shorter_than_a_sample():
    print("two crossings 10 fs apart on a 10 ps grid, as a stopping ring can give")
    time = numpy.linspace(0.0, 3e-9, 301)
    wave = 1.6 + 0.2 * numpy.sin(2 * numpy.pi * time / 1e-9)
    _, swings = divide.cycle_swings(time, wave, [0.5e-9, 0.50001e-9, 1.50001e-9])
    assert swings[0] == pytest.approx(0.0, abs=1e-3)
    assert swings[1] == pytest.approx(0.4, abs=1e-3)


def test_cycle_swings_garbled_fails():
    print("a wave of the wrong length and one with a NaN")
    time = numpy.linspace(0.0, 4e-9, 401)
    with pytest.raises(MeasureError):
        divide.cycle_swings(time, numpy.zeros(400), ring_edges(4))
    wave = numpy.zeros_like(time)
    wave[50] = numpy.nan
    with pytest.raises(MeasureError):
        divide.cycle_swings(time, wave, ring_edges(4))


def sensitivity_case(fail_at, stage_two_fail_at=None):
    """Input swing falling 5 mV a cycle from 0.40 V from cycle 10; a first stage toggling every
    input cycle until cycle fail_at, then every 0.4 cycles; a second stage toggling every two."""
    edges = ring_edges(60)
    ends = edges[1:]
    swings = numpy.where(numpy.arange(59) < 10, 0.4, 0.4 - 0.005 * (numpy.arange(59) - 10))
    first = list(edges[:fail_at] + 0.2e-9)
    first += list(first[-1] + 0.4e-9 * numpy.arange(1, 60))
    first = numpy.array([edge for edge in first if edge < edges[-1]])
    second = edges[::2] + 0.3e-9
    if stage_two_fail_at is not None:
        second = numpy.concatenate([second[second < edges[stage_two_fail_at]], edges[stage_two_fail_at] + 0.7e-9 * numpy.arange(1, 30)])
        second = second[second < edges[-1]]
    return ends, swings, [(edges, first, 1.0), (first, second, 2.0)]


def test_sensitivity_known_answer():
    print("first stage fails after input cycle 30, where the swing is 0.305 V")
    ends, swings, stages = sensitivity_case(31)
    swing, when, failed = divide.sensitivity(ends, swings, stages, 10e-9)
    assert failed
    assert when == pytest.approx(30.2e-9)
    assert swing == pytest.approx(0.305, abs=1e-9)


@pytest.mark.parametrize("first, second, expected", [(45, 21, 0.355), (25, 41, 0.335)])
def test_sensitivity_takes_the_earlier_stage_in_either_order(first, second, expected):
    print(f"first stage fails at cycle {first}, second at cycle {second}")
    ends, swings, stages = sensitivity_case(first, second)
    swing, _, failed = divide.sensitivity(ends, swings, stages, 10e-9)
    assert failed
    assert swing == pytest.approx(expected, abs=1e-9)


def test_sensitivity_places_a_failure_at_its_own_stage():
    print("first stage fails after input cycle 31 and the second follows it; judged against the ring,")
    print("the second stage's gap would start a cycle early")
    ends, swings, stages = sensitivity_case(32)
    first = stages[0][1]
    second = first[::2] + 0.1e-9
    swing, when, failed = divide.sensitivity(ends, swings, [stages[0], (first, second, 2.0)], 10e-9)
    assert failed
    assert when == pytest.approx(31.2e-9)
    assert swing == pytest.approx(0.30, abs=1e-9)
    early, _, _ = divide.sensitivity(ends, swings, [stages[0], (stages[0][0], second, 2.0)], 10e-9)
    assert early == pytest.approx(0.305, abs=1e-9)


def test_sensitivity_without_failure_is_a_bound():
    print("both stages divide to the end of the ramp")
    ends, swings, stages = sensitivity_case(200)
    swing, _, failed = divide.sensitivity(ends, swings, stages, 10e-9)
    assert not failed
    assert swing == pytest.approx(0.175, abs=1e-9)


def test_sensitivity_garbled_fails():
    print("no stages, too few crossings after the start, swings of the wrong length")
    ends, swings, stages = sensitivity_case(31)
    with pytest.raises(MeasureError):
        divide.sensitivity(ends, swings, [], 10e-9)
    with pytest.raises(MeasureError):
        divide.sensitivity(ends, swings, stages, 70e-9)
    with pytest.raises(MeasureError):
        divide.sensitivity(ends, swings[:-1], stages, 10e-9)


def restart_case(ratio, delay_clk, clock=2.5e-9):
    reference = numpy.array([3e-9, 3e-9 + 20.8e-9])
    clocks = 0.1e-9 + clock * numpy.arange(40)
    outputs = numpy.array([1e-9, reference[0] + delay_clk * clock, reference[0] + (delay_clk + ratio) * clock])
    return reference, clocks, outputs


@pytest.mark.parametrize("ratio, delay_clk", [(6, 5.4), (7, 7.6), (8, 8.0)])
def test_restart_known_answer(ratio, delay_clk):
    print(f"M {ratio}, output {delay_clk} clk periods after the releasing reference edge")
    reference, clocks, outputs = restart_case(ratio, delay_clk)
    delay, period, error = divide.restart_delay(reference, 2e-9, outputs, clocks, ratio)
    assert delay == pytest.approx(delay_clk * 2.5e-9)
    assert period == pytest.approx(2.5e-9)
    assert error == pytest.approx(abs(delay_clk - ratio))


def test_restart_ignores_edges_before_sync_falls():
    print("a reference edge and an output edge while sync is high")
    reference, clocks, outputs = restart_case(6, 5.5)
    delay, _, _ = divide.restart_delay(numpy.concatenate([[0.5e-9], reference]), 2e-9, outputs, clocks, 6)
    assert delay == pytest.approx(5.5 * 2.5e-9)


def test_restart_garbled_fails():
    print("no reference edge after sync, no output after release, no clock")
    reference, clocks, outputs = restart_case(6, 5.5)
    with pytest.raises(MeasureError):
        divide.restart_delay(reference, 30e-9, outputs, clocks, 6)
    with pytest.raises(MeasureError):
        divide.restart_delay(reference, 2e-9, outputs[:1], clocks, 6)
    with pytest.raises(MeasureError):
        divide.restart_delay(reference, 2e-9, outputs, clocks[:2], 6)


def test_bracket_band_known_answer():
    print("bands 0 and 31 at 2.0 and 1.0 GHz, period linear in the code")
    found = {0: 2.0e9, 31: 1.0e9}
    assert divide.bracket_band(found, 1.0 / (0.5e-9 + 0.5e-9 * 10.5 / 31)) == 10
    assert divide.bracket_band(found, 2.0e9) == 0
    assert divide.bracket_band(found, 1.0e9) == 30


def test_bracket_band_garbled_fails():
    print("one band, a target outside, a period that falls with the code")
    with pytest.raises(MeasureError):
        divide.bracket_band({0: 2e9}, 1.5e9)
    with pytest.raises(MeasureError):
        divide.bracket_band({0: 2e9, 31: 1e9}, 2.5e9)
    with pytest.raises(MeasureError):
        divide.bracket_band({0: 1e9, 31: 2e9}, 1.5e9)


@pytest.mark.parametrize("found", [{10: 1.50e9, 11: 1.56e9}, {11: 1.56e9, 10: 1.50e9}])
def test_nearest_band_in_either_order(found):
    print(f"bands {found} against 1.536 GHz")
    assert divide.nearest_band(found, 1.536e9) == 11


def test_nearest_band_garbled_fails():
    with pytest.raises(MeasureError):
        divide.nearest_band({}, 1.5e9)
    with pytest.raises(MeasureError):
        divide.nearest_band({3: float("nan")}, 1.5e9)


def test_window_frequency_known_answer():
    print("differential sine at 1.25 GHz")
    time = numpy.linspace(0.0, 10e-9, 10001)
    wave = 0.3 * numpy.sin(2 * numpy.pi * 1.25e9 * time + 0.3)
    assert divide.window_frequency(time, wave, 1e-9, 9e-9) == pytest.approx(1.25e9, rel=1e-3)
    with pytest.raises(MeasureError):
        divide.window_frequency(time, wave, 1e-9, 1.5e-9)
    with pytest.raises(MeasureError):
        divide.window_frequency(time, numpy.full_like(time, 0.1), 1e-9, 9e-9)
