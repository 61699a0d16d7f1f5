"""Waveform measurements for the benches"""

from typing import NamedTuple

import numpy


class MeasureError(ValueError):
    """A waveform or edge list that cannot give the figure asked for."""


class NotLocked(MeasureError):
    """The loop never meets the lock definition within the run."""


class Lock(NamedTuple):
    time: float
    static_error: float


def _series(name, data, length=None):
    if data is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = numpy.asarray(data, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} has {array.ndim} dimensions, not 1")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite samples")
    if length is not None and array.size != length:
        raise MeasureError(f"{name} holds {array.size} samples, not {length}")
    return array


def _time(time):
    time = _series("time", time)
    if time.size < 2:
        raise MeasureError("time holds a single sample")
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError("time goes backwards")
    if time[-1] <= time[0]:
        raise MeasureError("time spans no interval")
    return time


def waveform(time, value, name="value"):
    """A time axis and one waveform on it: finite, of equal length, time never falling."""
    time = _time(time)
    return time, _series(name, value, time.size)


def edge_list(name, edges):
    """Strictly rising finite times, or MeasureError."""
    edges = _series(name, edges)
    if numpy.any(numpy.diff(edges) <= 0):
        raise MeasureError(f"{name} are not strictly increasing")
    return edges


def finite_number(name, value):
    """One finite number, or MeasureError."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not numpy.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def crossings(time, value, level, edge):
    """Times at which value crosses level in the direction edge ("rise" or "fall"), interpolated
    linearly between samples. A sample exactly at the level counts as crossed. No crossing gives an
    empty array."""
    time = _time(time)
    value = _series("value", value, time.size)
    level = finite_number("level", level)
    if edge == "rise":
        before, after = value[:-1] < level, value[1:] >= level
    elif edge == "fall":
        before, after = value[:-1] > level, value[1:] <= level
    else:
        raise MeasureError(f"edge must be 'rise' or 'fall', not {edge!r}")
    index = numpy.nonzero(before & after)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, level, settle=0.0):
    """Mean frequency from the rising crossings at or after settle."""
    settle = finite_number("settle", settle)
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= settle]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} rising edges after {settle:g} s, at least 3 are needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def phase_errors(ref_edges, div_edges):
    """For every reference edge, the divider edge nearest to it, as t_div - t_ref (positive when
    the divider lags). A tie goes to the earlier divider edge. Returns (reference edge times,
    errors).

    The loop must be near lock: every reference edge in the second half of the run (at or after the
    midpoint of the first and last reference edges) needs a divider edge within half the median
    reference period, or MeasureError is raised."""
    ref_edges = edge_list("reference edges", ref_edges)
    div_edges = edge_list("divider edges", div_edges)
    if ref_edges.size < 2:
        raise MeasureError("a single reference edge gives no reference period")

    # pick the nearer neighbour of each reference edge
    after = numpy.clip(numpy.searchsorted(div_edges, ref_edges), 0, div_edges.size - 1)
    before = numpy.clip(after - 1, 0, div_edges.size - 1)
    late = div_edges[after] - ref_edges
    early = div_edges[before] - ref_edges
    errors = numpy.where(numpy.abs(early) <= numpy.abs(late), early, late)

    # check the second half against half a period
    period = float(numpy.median(numpy.diff(ref_edges)))
    second_half = ref_edges >= 0.5 * (ref_edges[0] + ref_edges[-1])
    far = second_half & (numpy.abs(errors) > 0.5 * period)
    if numpy.any(far):
        first = ref_edges[far][0]
        raise MeasureError(f"no divider edge within half a reference period of the reference edge at {first:.6g} s")
    return ref_edges.copy(), errors


def _windows(ref_edges, div_edges):
    """Divider edges that fall in each reference edge's own window, bounded by the midpoints to its
    neighbours, and the error where there is exactly one."""
    bounds = 0.5 * (ref_edges[1:] + ref_edges[:-1])
    bounds = numpy.concatenate(([2 * ref_edges[0] - bounds[0]], bounds, [2 * ref_edges[-1] - bounds[-1]]))
    slots = numpy.searchsorted(div_edges, bounds)
    counts = numpy.diff(slots)
    errors = numpy.full(ref_edges.size, numpy.nan)
    single = counts == 1
    errors[single] = div_edges[slots[:-1][single]] - ref_edges[single]
    return counts, errors


def lock_time(ref_edges, div_edges, start, tolerance=25e-12, offset_limit=100e-12, hold_cycles=20):
    """Time from start to the first reference edge (at or after start) from which the loop stays
    locked to the end of the run, and the static phase error.

    Locked means that from that edge on, every reference edge has exactly one divider edge in its
    own window (between the midpoints to its neighbours), each error is within tolerance of the
    final mean (the mean error of the last hold_cycles reference edges), the final mean is within
    offset_limit, and at least hold_cycles reference edges follow. Raises NotLocked otherwise."""
    ref_edges = edge_list("reference edges", ref_edges)
    div_edges = edge_list("divider edges", div_edges)
    start = finite_number("start", start)
    tolerance = finite_number("tolerance", tolerance)
    offset_limit = finite_number("offset_limit", offset_limit)
    if tolerance <= 0 or offset_limit <= 0:
        raise MeasureError("tolerance and offset_limit must be positive")
    if int(hold_cycles) != hold_cycles or hold_cycles < 1:
        raise MeasureError(f"hold_cycles must be a positive whole number, not {hold_cycles!r}")
    hold_cycles = int(hold_cycles)
    if ref_edges.size < 2:
        raise MeasureError("a single reference edge gives no reference period")

    # final mean over the last hold cycles
    candidates = numpy.nonzero(ref_edges >= start)[0]
    if candidates.size < hold_cycles:
        raise NotLocked(f"{candidates.size} reference edges after start, fewer than {hold_cycles}")
    counts, errors = _windows(ref_edges, div_edges)
    tail = slice(ref_edges.size - hold_cycles, None)
    if numpy.any(counts[tail] != 1):
        raise NotLocked("the divider and reference counts differ in the last cycles")
    final = float(numpy.mean(errors[tail]))
    if abs(final) > offset_limit:
        raise NotLocked(f"final mean phase error {final * 1e12:.1f} ps exceeds {offset_limit * 1e12:.1f} ps")

    # walk back from the end while every edge stays good
    good = (counts == 1) & (numpy.abs(errors - final) <= tolerance)
    bad = numpy.nonzero(~good)[0]
    first = bad[-1] + 1 if bad.size else 0
    first = max(first, candidates[0])
    if ref_edges.size - first < hold_cycles:
        raise NotLocked(f"lock holds for only {ref_edges.size - first} reference cycles before the run ends")
    return Lock(float(ref_edges[first] - start), final)


def average_power(time, pairs):
    """Mean of the sum of v * i over the run, by trapezoidal integration. Every current is the one
    drawn from its supply (positive). A negative mean is taken as a sign error and raises."""
    time = _time(time)
    if pairs is None or len(pairs) == 0:
        raise MeasureError("no supply given")
    power = numpy.zeros(time.size)
    for number, pair in enumerate(pairs):
        if pair is None or len(pair) != 2:
            raise MeasureError(f"supply {number} is not a (voltage, current) pair")
        voltage = _series(f"voltage {number}", pair[0], time.size)
        current = _series(f"current {number}", pair[1], time.size)
        power += voltage * current
    energy = numpy.sum(0.5 * (power[1:] + power[:-1]) * numpy.diff(time))
    mean = float(energy / (time[-1] - time[0]))
    if mean < 0:
        raise MeasureError(f"mean power {mean:.3g} W is negative: check the current sign")
    return mean
