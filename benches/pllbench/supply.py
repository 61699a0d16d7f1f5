"""Supply-ripple measurements"""

import numpy

from .measure import MeasureError, crossings, edge_list, finite_number, waveform


def ripple_window(start, ripple_hz, periods=1):
    """Start and stop of a whole number of ripple periods from start."""
    start = finite_number("start", start)
    ripple_hz = finite_number("ripple frequency", ripple_hz)
    if ripple_hz <= 0:
        raise MeasureError(f"ripple frequency {ripple_hz:g} Hz is not positive")
    if isinstance(periods, bool) or not isinstance(periods, (int, numpy.integer)) or periods < 1:
        raise MeasureError(f"periods must be a positive whole number, not {periods!r}")
    return start, start + int(periods) / ripple_hz


def pick_band(frequencies, target, codes=range(32)):
    """Band nearest the target among codes, from frequencies measured at two or more of them. The
    period is taken as linear in the code between measured bands, and beyond them along the nearest
    pair. Returns the band and its estimated frequency."""
    if not frequencies or len(frequencies) < 2:
        raise MeasureError("at least two bands are needed")
    target = finite_number("target", target)
    bands = sorted(frequencies)
    if any(band not in codes for band in bands):
        raise MeasureError(f"bands {bands} are not all among the codes")
    periods = []
    for band in bands:
        hertz = finite_number(f"band {band}", frequencies[band])
        if hertz <= 0:
            raise MeasureError(f"band {band} runs at {hertz:g} Hz")
        periods.append(1.0 / hertz)
    if numpy.any(numpy.diff(periods) <= 0):
        raise MeasureError("the period does not rise with the band code")

    # estimate every code, along the nearest measured pair
    estimates = {}
    for code in codes:
        pair = min(max(int(numpy.searchsorted(bands, code)), 1), len(bands) - 1)
        low, high = bands[pair - 1], bands[pair]
        period = periods[pair - 1] + (periods[pair] - periods[pair - 1]) * (code - low) / (high - low)
        if period > 0:
            estimates[code] = 1.0 / period
    band = min(estimates, key=lambda code: abs(estimates[code] - target))
    return band, estimates[band]


def rising_edges(time, positive, negative):
    """Rising zero crossings of the differential output positive - negative."""
    if positive is None or negative is None:
        raise MeasureError("an output is missing")
    try:
        difference = numpy.asarray(positive, dtype=float) - numpy.asarray(negative, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the outputs are not numeric or differ in length: {error}") from None
    return crossings(time, difference, 0.0, "rise")


def cycles_within(edges, start, stop):
    """Start times and lengths of the cycles whose two edges both lie from start to stop.

    The edges must cover the window, the first within one and a half median periods of start and the
    last as close to stop, so a ring that starts late or stops never yields a figure."""
    edges = edge_list("ring edges", edges)
    start, stop = finite_number("start", start), finite_number("stop", stop)
    if stop <= start:
        raise MeasureError(f"the window from {start:g} to {stop:g} s is empty")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 4:
        raise MeasureError(f"{inside.size} ring edges from {start:g} to {stop:g} s, at least 4 are needed")
    periods = numpy.diff(inside)
    typical = float(numpy.median(periods))
    if inside[0] - start > 1.5 * typical or stop - inside[-1] > 1.5 * typical:
        raise MeasureError(f"the ring edges run from {inside[0]:g} to {inside[-1]:g} s and leave part "
                           f"of the window from {start:g} to {stop:g} s without cycles")
    return inside[:-1], periods


def period_jitter_pp(edges, start, stop):
    """Longest less shortest cycle from start to stop."""
    _, periods = cycles_within(edges, start, stop)
    return float(periods.max() - periods.min())


def cycle_means(time, value, edges):
    """Mean of value over each cycle between consecutive edges, from its running integral."""
    time, value = waveform(time, value)
    if numpy.any(numpy.diff(time) <= 0):
        raise MeasureError("time does not rise at every sample")
    edges = edge_list("cycle edges", edges)
    if edges.size < 2:
        raise MeasureError("fewer than two cycle edges")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("a cycle edge lies outside the waveform")

    # integrate by trapezoids, then difference at the edges
    running = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (value[1:] + value[:-1]) * numpy.diff(time))))
    return numpy.diff(numpy.interp(edges, time, running)) / numpy.diff(edges)


def rail_sensitivity(time, rail, edges, start, stop, least_spread=1e-4):
    """Slope of the cycle frequency against the cycle's mean rail voltage by least squares, in Hz/V,
    over the cycles from start to stop, and the correlation of the two.

    The cycle means of the rail must spread over at least least_spread volts, because a rail that
    hardly moves gives a slope of numerical noise."""
    first, periods = cycles_within(edges, start, stop)
    means = cycle_means(time, rail, numpy.append(first, first[-1] + periods[-1]))
    least_spread = finite_number("least spread", least_spread)
    spread = float(means.max() - means.min())
    if spread < least_spread:
        raise MeasureError(f"the rail moves by {spread * 1e3:.4f} mV over the window, "
                           f"under the {least_spread * 1e3:g} mV that a slope needs")
    frequency = 1.0 / periods
    deviation = means - means.mean()
    slope = float(numpy.sum(deviation * (frequency - frequency.mean())) / numpy.sum(deviation ** 2))
    correlation = float(numpy.corrcoef(means, frequency)[0, 1])
    return slope, correlation
