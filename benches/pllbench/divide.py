"""Divider chain measurements"""

import numpy

from .measure import MeasureError, crossings, edge_list, finite_number


def ring_phase(edges, times):
    """Cycles of the input clock at each time, counted from its first edge and interpolated linearly
    between edges. Every time must lie within the edges."""
    edges = edge_list("input edges", edges)
    times = numpy.atleast_1d(numpy.asarray(times, dtype=float))
    if edges.size < 2:
        raise MeasureError("the input clock has fewer than two edges")
    if not numpy.all(numpy.isfinite(times)):
        raise MeasureError("a time is not finite")
    if times.size and (times.min() < edges[0] or times.max() > edges[-1]):
        raise MeasureError("a time lies outside the input edges")
    return numpy.interp(times, edges, numpy.arange(edges.size, dtype=float))


def cycle_counts(input_edges, output_edges):
    """Input cycles in each output period, as fractions.

    The latency from input to output is taken up by the interpolation, so a divider that divides
    right gives whole numbers whatever its delay."""
    output_edges = edge_list("output edges", output_edges)
    if output_edges.size < 2:
        raise MeasureError("fewer than two output edges")
    return numpy.diff(ring_phase(input_edges, output_edges))


def count_error(counts, expected):
    """Largest miscount, rounded to whole input cycles."""
    counts = numpy.asarray(counts, dtype=float)
    expected = finite_number("expected count", expected)
    if counts.ndim != 1 or counts.size == 0 or not numpy.all(numpy.isfinite(counts)):
        raise MeasureError("no finite counts to judge")
    return int(numpy.round(numpy.max(numpy.abs(counts - expected))))


def edges_within(edges, start, stop):
    """Edges from start to stop, inclusive."""
    edges = numpy.asarray(edges, dtype=float)
    return edges[(edges >= start) & (edges <= stop)]


def cycle_swings(time, wave, edges):
    """Peak-to-peak of wave over each cycle between consecutive edges, as (end of cycle, swing)."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    edges = edge_list("cycle edges", edges)
    if time.shape != wave.shape or time.size < 2:
        raise MeasureError("time and wave differ in length or are too short")
    if not numpy.all(numpy.isfinite(wave)):
        raise MeasureError("the wave holds NaN or infinite samples")
    if edges.size < 2:
        raise MeasureError("fewer than two cycle edges")
    bounds = numpy.interp(edges, time, wave)
    swings = []
    for index, (first, last) in enumerate(zip(edges[:-1], edges[1:])):
        inside = wave[(time > first) & (time < last)]
        swings.append(numpy.ptp(numpy.concatenate([inside, bounds[index:index + 2]])))
    return edges[1:], numpy.array(swings)


def sensitivity(swing_ends, swings, stages, start):
    """Smallest input swing at which the divider still divides, while the swing falls after start.

    stages holds (inputs, outputs, gap) for each divider stage: the edges that count its input
    cycles, its output's crossings both ways, and the input cycles between two crossings when it
    divides. Each stage is judged against its own input, so a failure is placed at the stage where it
    starts. The first gap after start that is off by half a cycle or more, in any stage, is the
    failure. The figure is the swing of the last input cycle that ends before that gap begins.

    Returns (swing, time of failure, failed). Without a failure the smallest swing reached while
    dividing comes back with failed False, which bounds the sensitivity from above."""
    start = finite_number("start", start)
    swing_ends = numpy.asarray(swing_ends, dtype=float)
    swings = numpy.asarray(swings, dtype=float)
    if swing_ends.shape != swings.shape or swings.size == 0:
        raise MeasureError("swings and their times differ in length or are empty")
    if not stages:
        raise MeasureError("no divider stage given")
    stop, failed = numpy.inf, False
    for inputs, outputs, gap in stages:
        inputs = edge_list("stage input edges", inputs)
        outputs = edge_list("stage output crossings", outputs)
        outputs = outputs[(outputs >= inputs[0]) & (outputs <= inputs[-1])]
        if outputs.size < 3 or outputs[-1] <= start:
            raise MeasureError("too few output crossings after the start of the swing ramp")
        gaps = numpy.diff(ring_phase(inputs, outputs))
        wrong = numpy.nonzero((outputs[:-1] >= start) & (numpy.abs(gaps - gap) >= 0.5))[0]
        if wrong.size and (not failed or outputs[wrong[0]] < stop):
            stop, failed = outputs[wrong[0]], True
        elif not failed:
            stop = min(stop, outputs[-1])
    before = (swing_ends >= start) & (swing_ends <= stop)
    if not numpy.any(before):
        raise MeasureError(f"no input cycle between the ramp start and {stop * 1e9:.3f} ns")
    return float(swings[before][-1]), float(stop), failed


def restart_delay(reference_edges, sync_fall, output_edges, clock_edges, ratio):
    """Delay from the first reference edge after sync falls to the next output edge, and its error
    against ratio clock periods (one reference period in lock), in clock periods.

    The clock period is the mean over the delay. Returns (delay, clock period, error)."""
    sync_fall = finite_number("sync fall", sync_fall)
    reference_edges = edge_list("reference edges", reference_edges)
    output_edges = edge_list("output edges", output_edges)
    clock_edges = edge_list("clock edges", clock_edges)
    release = reference_edges[reference_edges > sync_fall]
    if not release.size:
        raise MeasureError("no reference edge after sync falls")
    release = release[0]
    after = output_edges[output_edges > release]
    if not after.size:
        raise MeasureError("no output edge after the releasing reference edge")
    delay = after[0] - release
    clocks = edges_within(clock_edges, release, after[0])
    if clocks.size < 3:
        raise MeasureError("fewer than three clock edges within the restart delay")
    period = float(numpy.mean(numpy.diff(clocks)))
    return float(delay), period, float(abs(delay - ratio * period) / period)


def bracket_band(frequencies, target, top=31):
    """Lower code of the two neighbouring bands expected to enclose the target, from frequencies
    measured at a few bands (a higher code runs slower).

    The period is taken as linear in the band code between the measured bands, because each band
    bit adds capacitance."""
    if len(frequencies) < 2:
        raise MeasureError("at least two bands are needed")
    bands = numpy.array(sorted(frequencies), dtype=float)
    periods = numpy.array([1.0 / finite_number(f"band {int(band)}", frequencies[int(band)]) for band in bands])
    if numpy.any(periods <= 0) or numpy.any(numpy.diff(periods) <= 0):
        raise MeasureError("the period does not rise with the band code")
    period = 1.0 / finite_number("target", target)
    if not periods[0] <= period <= periods[-1]:
        raise MeasureError(f"{target / 1e6:.1f} MHz lies outside the bands measured")
    code = float(numpy.interp(period, periods, bands))
    return int(min(max(numpy.floor(code), 0), top - 1))


def nearest_band(frequencies, target):
    """Band whose frequency is nearest the target."""
    if not frequencies:
        raise MeasureError("no bands given")
    target = finite_number("target", target)
    return min(frequencies, key=lambda band: abs(finite_number(f"band {band}", frequencies[band]) - target))


def window_frequency(time, wave, start, stop):
    """Mean frequency from the zero crossings of a differential wave, both ways, from start to stop."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    span, values = time[inside], wave[inside]
    edges = numpy.sort(numpy.concatenate([crossings(span, values, 0.0, "rise"), crossings(span, values, 0.0, "fall")]))
    if edges.size < 3:
        raise MeasureError(f"{edges.size} zero crossings from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float((edges.size - 1) / (2.0 * (edges[-1] - edges[0])))
