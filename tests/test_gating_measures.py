"""Output gate measurements"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench.gating import edge_offset, event_after, gate_periods, shortest_after  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402

VDD = 1.2
LEVEL = VDD / 2
PERIOD = 1 / 1.152e9
EDGE = 20e-12
STEP = 1e-12
START = 3e-9


def square(rises, highs, stop):
    """A clock with the given rising edges and high times, 20 ps edges, sampled every picosecond.
    It crosses the mid level exactly at each rise and at each rise plus its high time."""
    times, values = [0.0], [0.0]
    for rise, high in zip(rises, highs):
        times += [rise - EDGE / 2, rise + EDGE / 2, rise + high - EDGE / 2, rise + high + EDGE / 2]
        values += [0.0, VDD, VDD, 0.0]
    time = numpy.arange(0.0, stop, STEP)
    return time, numpy.interp(time, times, values)


def clock_run(periods, event, stop=None, highs=None):
    """The gate's output with rising edges from START spaced by periods, and its input clock at the
    nominal period running to the end. Returns (time, output, clock, event)."""
    rises = START + numpy.concatenate(([0.0], numpy.cumsum(periods)))
    highs = [0.47 * PERIOD] * rises.size if highs is None else highs
    stop = rises[-1] + 8 * PERIOD if stop is None else stop
    time, output = square(rises, highs, stop)
    clock_rises = numpy.arange(START - 0.2e-9, stop, PERIOD)
    _, clock = square(clock_rises, [0.5 * PERIOD] * clock_rises.size, stop)
    return time, output, clock, event


def gated(periods, before, **options):
    """A run whose enable falls a third of a period after the edge that ends the first before
    periods."""
    event = START + sum(periods[:before]) + PERIOD / 3
    return clock_run(periods, event, **options)


# shortest period until the stop

def test_nominal_run_gives_one():
    print("gate_periods: six nominal periods, one edge after the enable falls")
    time, output, clock, event = gated([PERIOD] * 6, 5)
    gate = gate_periods(time, output, clock, LEVEL, START, event)
    assert gate.nominal == pytest.approx(PERIOD, rel=1e-4)
    assert gate.ratio == pytest.approx(1.0, abs=1e-4)
    assert (gate.before, gate.after) == (5, 1)
    assert gate.last_edge == pytest.approx(START + 6 * PERIOD, abs=2e-12)


def test_short_last_period_is_found():
    print("gate_periods: the period after the enable falls runs at 0.83 of nominal")
    time, output, clock, event = gated([PERIOD] * 5 + [0.83 * PERIOD], 5)
    gate = gate_periods(time, output, clock, LEVEL, START, event)
    assert gate.ratio == pytest.approx(0.83, abs=1e-3)
    assert gate.shortest == pytest.approx(0.83 * PERIOD, rel=1e-3)
    assert gate.when == pytest.approx(START + 5 * PERIOD, abs=2e-12)


def test_nominal_is_the_mean_before_the_event():
    print("gate_periods: a short period before the event counts in the mean and as the shortest")
    periods = [PERIOD, 0.9 * PERIOD, PERIOD, PERIOD, PERIOD, PERIOD]
    time, output, clock, event = gated(periods, 5)
    gate = gate_periods(time, output, clock, LEVEL, START, event)
    assert gate.nominal == pytest.approx(0.98 * PERIOD, rel=1e-4)
    assert gate.ratio == pytest.approx(0.9 / 0.98, abs=1e-3)
    assert gate.when == pytest.approx(START + PERIOD, abs=2e-12)


@pytest.mark.parametrize("first, second", [(0.95, 0.9), (0.9, 0.95)])
def test_shortest_of_two_in_either_order(first, second):
    print(f"gate_periods: short periods of {first} and {second} after the event")
    time, output, clock, event = gated([PERIOD] * 5 + [first * PERIOD, second * PERIOD], 5)
    gate = gate_periods(time, output, clock, LEVEL, START, event)
    assert gate.ratio == pytest.approx(0.9, abs=1e-3)
    assert gate.after == 2
    index = 5 if first < second else 6
    assert gate.when == pytest.approx(START + PERIOD * (5 + (first if index == 6 else 0)), abs=2e-12)


def test_rising_edges_set_the_period():
    print("gate_periods: a narrow last pulse on a nominal rising edge leaves the ratio at one")
    highs = [0.47 * PERIOD] * 6 + [0.2 * PERIOD]
    time, output, clock, event = gated([PERIOD] * 6, 5, highs=highs)
    assert gate_periods(time, output, clock, LEVEL, START, event).ratio == pytest.approx(1.0, abs=1e-4)


def test_start_leaves_out_earlier_periods():
    print("gate_periods: a short period before start is not counted")
    periods = [0.5 * PERIOD] + [PERIOD] * 6
    time, output, clock, event = gated(periods, 6)
    gate = gate_periods(time, output, clock, LEVEL, START + 0.6 * PERIOD, event)
    assert gate.ratio == pytest.approx(1.0, abs=1e-4)
    assert gate.before == 4


def test_output_that_runs_on_fails():
    print("gate_periods: an output that never stops")
    time, output, clock, event = gated([PERIOD] * 12, 5, stop=START + 12.6 * PERIOD)
    with pytest.raises(MeasureError, match="not stopped|ends high"):
        gate_periods(time, output, clock, LEVEL, START, event)


def test_output_that_stops_late_fails():
    print("gate_periods: an output that stops two periods before the end of the run")
    time, output, clock, event = gated([PERIOD] * 6, 5, stop=START + 8 * PERIOD)
    with pytest.raises(MeasureError, match="not stopped"):
        gate_periods(time, output, clock, LEVEL, START, event)


def test_output_that_ends_high_fails():
    print("gate_periods: an output stuck high after its last rise")
    time, output, clock, event = gated([PERIOD] * 6, 5, highs=[0.47 * PERIOD] * 6 + [20 * PERIOD])
    with pytest.raises(MeasureError, match="ends high"):
        gate_periods(time, output, clock, LEVEL, START, event)


def test_too_few_periods_before_the_event_fail():
    print("gate_periods: three periods before the enable falls, four needed")
    time, output, clock, event = gated([PERIOD] * 4, 3)
    with pytest.raises(MeasureError, match="3 whole output periods"):
        gate_periods(time, output, clock, LEVEL, START, event)


def test_output_that_stopped_before_the_event_fails():
    print("gate_periods: no rising edge after the enable falls")
    time, output, clock, _ = gated([PERIOD] * 6, 6)
    with pytest.raises(MeasureError, match="before the event"):
        gate_periods(time, output, clock, LEVEL, START, START + 6.5 * PERIOD)


def test_stopped_clock_fails():
    print("gate_periods: the gate's input clock stops with the output")
    time, output, clock, event = gated([PERIOD] * 6, 5)
    clock = numpy.where(time > START + 6.6 * PERIOD, 0.0, clock)
    with pytest.raises(MeasureError, match="clock into the gate"):
        gate_periods(time, output, clock, LEVEL, START, event)


@pytest.mark.parametrize("change", ["nan", "short", "backwards", "missing", "text", "event_late", "start_late",
                                    "lead_zero", "lead_bool", "quiet_zero"])
def test_garbled_input_fails(change):
    print(f"gate_periods: refuses input with {change}")
    time, output, clock, event = gated([PERIOD] * 6, 5)
    arguments = {"time": time, "output": output, "clock": clock, "level": LEVEL, "start": START, "event": event}
    if change == "nan":
        arguments["output"] = numpy.where(time > 5e-9, math.nan, output)
    elif change == "short":
        arguments["clock"] = clock[:-1]
    elif change == "backwards":
        arguments["time"] = time[::-1]
    elif change == "missing":
        arguments["output"] = None
    elif change == "text":
        arguments["level"] = "half"
    elif change == "event_late":
        arguments["event"] = time[-1] + 1e-9
    elif change == "start_late":
        arguments["start"] = event + 1e-12
    elif change == "lead_zero":
        arguments["lead"] = 0
    elif change == "lead_bool":
        arguments["lead"] = True
    elif change == "quiet_zero":
        arguments["quiet"] = 0
    with pytest.raises(MeasureError):
        gate_periods(**arguments)


# event placement

def test_event_follows_the_first_fall_at_or_after_earliest():
    print("event_after: 20 ps after the fall at 7.5 ns")
    falls = [5.5e-9, 6.5e-9, 7.5e-9, 8.5e-9]
    assert event_after(falls, 7.0e-9, 20e-12) == pytest.approx(7.52e-9)
    assert event_after(falls, 7.5e-9, 0.0) == pytest.approx(7.5e-9)


@pytest.mark.parametrize("falls, earliest, delay", [([5e-9, 6e-9], 7e-9, 0.0), ([5e-9, 8e-9], 7e-9, -1e-12),
                                                   ([5e-9, math.nan], 4e-9, 0.0), (None, 4e-9, 0.0),
                                                   ([5e-9], "soon", 0.0), ([[5e-9]], 4e-9, 0.0),
                                                   (["late"], 4e-9, 0.0), ([6e-9, 5e-9], 4e-9, 0.0)])
def test_event_after_refuses_garbled_input(falls, earliest, delay):
    print(f"event_after: refuses {falls}, {earliest}, {delay}")
    with pytest.raises(MeasureError):
        event_after(falls, earliest, delay)


# phase run against an event run

def test_edge_offset_is_the_largest_difference_up_to_until():
    print("edge_offset: 0.5 ps at most before until, 80 ps after it left out")
    lead = [1e-9, 2e-9, 3e-9, 4e-9]
    run = [1e-9 + 0.2e-12, 2e-9 - 0.5e-12, 3e-9, 4.08e-9]
    assert edge_offset(lead, run, 3.5e-9) == pytest.approx(0.5e-12)
    assert edge_offset(run, lead, 3.5e-9) == pytest.approx(0.5e-12)
    assert edge_offset(lead, run, 4.5e-9) == pytest.approx(80e-12)


@pytest.mark.parametrize("lead, run, until", [([1e-9, 2e-9], [1e-9], 3e-9), ([1e-9], [1e-9], 0.5e-9),
                                              ([1e-9, math.nan], [1e-9, 2e-9], 3e-9), (None, [1e-9], 3e-9),
                                              ([1e-9], [1e-9], None), (["early"], [1e-9], 3e-9)])
def test_edge_offset_refuses_unequal_or_garbled_edges(lead, run, until):
    print(f"edge_offset: refuses {lead}, {run}, {until}")
    with pytest.raises(MeasureError):
        edge_offset(lead, run, until)


# clock after the band step

@pytest.mark.parametrize("periods", [[1.0, 0.6, 0.8, 1.2], [1.0, 0.8, 0.6, 1.2]])
def test_shortest_after_in_either_order(periods):
    print(f"shortest_after: periods {periods} of 1 ns against a nominal 1.25 ns")
    edges = numpy.concatenate(([0.0], numpy.cumsum(periods))) * 1e-9
    assert shortest_after(edges, 0.5e-9, 1.25e-9) == pytest.approx(0.48)
    assert shortest_after(edges, 0.0, 1e-9) == pytest.approx(0.6)


@pytest.mark.parametrize("edges, after, nominal", [([1e-9, 2e-9, 3e-9], 1.5e-9, 1e-9), ([1e-9, 2e-9, 3e-9], 0.0, 0.0),
                                                   ([1e-9, 3e-9, 2e-9], 0.0, 1e-9), ([1e-9, math.nan, 3e-9], 0.0, 1e-9),
                                                   (None, 0.0, 1e-9), ([1e-9, 2e-9, 3e-9], None, 1e-9),
                                                   (["soon", 2e-9, 3e-9], 0.0, 1e-9)])
def test_shortest_after_refuses_few_or_garbled_edges(edges, after, nominal):
    print(f"shortest_after: refuses {edges}, {after}, {nominal}")
    with pytest.raises(MeasureError):
        shortest_after(edges, after, nominal)
