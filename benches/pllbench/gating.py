"""Output gate measurements"""

from typing import NamedTuple

import numpy

from .measure import MeasureError, crossings, edge_list, finite_number, waveform


class Gate(NamedTuple):
    nominal: float
    shortest: float
    ratio: float
    when: float
    before: int
    after: int
    last_edge: float


def gate_periods(time, output, clock, level, start, event, lead=4, quiet=3):
    """Rising-edge periods of the gated output from start until it stops, against the mean period
    before the event (the fall of the enable).

    At least lead whole periods must lie between start and the event. The output must rise at least
    once after the event, end low, and stay low for quiet mean periods to the end of the run while
    the clock that feeds the gate still runs, so a stopped ring or an output that runs on never
    yields a figure. Returns Gate(nominal, shortest, ratio, when, before, after, last_edge), with
    when the first edge of the shortest period and after the rising edges after the event."""
    time, output = waveform(time, output, "output")
    _, clock = waveform(time, clock, "clock")
    level, start, event = (finite_number(name, value) for name, value in
                           (("level", level), ("start", start), ("event", event)))
    if not time[0] <= start < event < time[-1]:
        raise MeasureError(f"start {start:g} s and event {event:g} s must lie in order within the run")
    if isinstance(lead, bool) or not isinstance(lead, (int, numpy.integer)) or lead < 1:
        raise MeasureError(f"lead must be a positive whole number, not {lead!r}")
    quiet = finite_number("quiet", quiet)
    if quiet <= 0:
        raise MeasureError("quiet must be positive")

    # periods before the event
    rises = crossings(time, output, level, "rise")
    rises = rises[rises >= start]
    early = rises[rises <= event]
    if early.size - 1 < lead:
        raise MeasureError(f"{max(early.size - 1, 0)} whole output periods before the event, at least {lead} are needed")
    nominal = float(numpy.mean(numpy.diff(early)))

    # the stop
    after = rises[rises > event]
    if after.size == 0:
        raise MeasureError("the output stopped before the event")
    falls = crossings(time, output, level, "fall")
    last_fall = falls[falls > rises[-1]]
    if last_fall.size == 0:
        raise MeasureError(f"the output ends high after its last rise at {rises[-1]:g} s")
    if time[-1] - last_fall[0] < quiet * nominal:
        raise MeasureError(f"the output has not stopped: it last fell at {last_fall[0]:g} s, "
                           f"under {quiet:g} periods before the end of the run")
    clock_rises = crossings(time, clock, level, "rise")
    if numpy.count_nonzero(clock_rises > last_fall[0]) < quiet:
        raise MeasureError("the clock into the gate stopped with the output")

    # shortest period until the stop
    periods = numpy.diff(rises)
    index = int(numpy.argmin(periods))
    return Gate(nominal, float(periods[index]), float(periods[index] / nominal), float(rises[index]),
                int(early.size - 1), int(after.size), float(rises[-1]))


def event_after(falls, earliest, delay):
    """The first falling edge of the gate's clock at or after earliest, plus delay: an enable that
    falls then misses that sampling edge by delay and is taken one clock period later."""
    falls = edge_list("falling edges", falls)
    earliest, delay = finite_number("earliest", earliest), finite_number("delay", delay)
    if delay < 0:
        raise MeasureError("delay must not be negative")
    later = falls[falls >= earliest]
    if later.size == 0:
        raise MeasureError(f"no falling edge of the clock at or after {earliest:g} s")
    return float(later[0] + delay)


def edge_offset(reference, run, until):
    """Largest difference between the edges of a phase run and of a run that must follow it exactly
    up to until. Both must hold the same number of edges there, at least one."""
    until = finite_number("until", until)
    reference, run = edge_list("reference edges", reference), edge_list("run edges", run)
    reference, run = reference[reference <= until], run[run <= until]
    if reference.size == 0 or reference.size != run.size:
        raise MeasureError(f"the runs hold {reference.size} and {run.size} edges up to {until:g} s")
    return float(numpy.max(numpy.abs(run - reference)))


def shortest_after(edges, after, nominal, least=3):
    """Shortest period between rising edges at or after a time, over a nominal period. At least
    least edges must follow, so a clock that stops yields no figure."""
    edges = edge_list("edges", edges)
    after, nominal = finite_number("after", after), finite_number("nominal", nominal)
    if nominal <= 0:
        raise MeasureError("the nominal period must be positive")
    later = edges[edges >= after]
    if later.size < least:
        raise MeasureError(f"{later.size} edges after {after:g} s, at least {least} are needed")
    return float(numpy.min(numpy.diff(later)) / nominal)
