"""Reference-spur measurements"""

import math

import numpy

from .measure import MeasureError, finite_number, waveform

# Resampling step of the harmonic analysis
GRID_S = 2e-12


def harmonics(time, value, period, start, cycles, orders, drift=True):
    """Complex peak amplitudes of value at the given harmonics of 1/period, over cycles whole
    periods from start. value(t) = Re(sum of c_k exp(j k w t)), with t the simulation time.

    With drift, a straight drift is taken out first. Its slope is the difference of the first and
    last cycle's means over the cycles between them, which a periodic waveform leaves untouched, so
    two cycles at least are needed."""
    time, value = waveform(time, value)
    period, start = finite_number("period", period), finite_number("start", start)
    if period <= 0:
        raise MeasureError(f"period {period:g} s is not positive")
    least = 2 if drift else 1
    if isinstance(cycles, bool) or not isinstance(cycles, (int, numpy.integer)) or cycles < least:
        raise MeasureError(f"cycles must be a whole number of {least} or more, not {cycles!r}")
    orders = list(orders)
    if not orders or any(isinstance(order, bool) or not isinstance(order, (int, numpy.integer)) or order < 1
                         for order in orders):
        raise MeasureError(f"harmonic orders must be whole numbers of 1 or more, not {orders!r}")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window from {start:g} to {stop:g} s leaves the waveform, "
                           f"which runs from {time[0]:g} to {time[-1]:g} s")

    # resample one cycle at a time onto a uniform grid
    points = max(64, int(math.ceil(period / GRID_S)))
    local = numpy.arange(points) * (period / points)
    grid = numpy.concatenate([start + cycle * period + local for cycle in range(cycles)])
    sampled = numpy.interp(grid, time, value)

    # remove the drift
    if drift:
        means = sampled.reshape(cycles, points).mean(axis=1)
        slope = (means[-1] - means[0]) / ((cycles - 1) * period)
        sampled = sampled - slope * (grid - grid.mean())

    omega = 2 * math.pi / period
    return {order: complex(2 * numpy.mean(sampled * numpy.exp(-1j * order * omega * grid))) for order in orders}


def sideband_dbc(deviation_hz, order, reference_hz):
    """Sideband of a small sinusoidal frequency modulation, in dBc: the peak deviation at the order-th
    harmonic of the reference over twice that harmonic's frequency."""
    deviation = abs(complex(deviation_hz))
    if not math.isfinite(deviation):
        raise MeasureError("the frequency deviation is not finite")
    reference_hz = finite_number("reference frequency", reference_hz)
    if reference_hz <= 0 or isinstance(order, bool) or not isinstance(order, (int, numpy.integer)) or order < 1:
        raise MeasureError(f"no sideband for harmonic {order!r} of {reference_hz:g} Hz")
    if deviation == 0:
        return -math.inf
    return 20 * math.log10(deviation / (2 * order * reference_hz))


def deviation(control_gain, control, rail_gain, rail):
    """Peak frequency deviation (complex, Hz) of the control and rail paths together: the gains in Hz/V
    with their signs (complex where they depend on frequency), times the complex amplitudes in V of
    the same time origin."""
    values = {"control gain": control_gain, "control amplitude": control, "rail gain": rail_gain, "rail amplitude": rail}
    for name, value in values.items():
        if not isinstance(value, (complex, float, int, numpy.number)) or isinstance(value, bool) \
                or not math.isfinite(abs(complex(value))):
            raise MeasureError(f"the {name} is not a finite number: {value!r}")
    return complex(control_gain) * complex(control) + complex(rail_gain) * complex(rail)


def local_gains(levels, frequencies):
    """Slope of frequency against level at each of three equally spaced levels, from the parabola
    through the three points. Returns (low, middle, high) in Hz/V."""
    levels = [finite_number("level", level) for level in levels]
    frequencies = [finite_number("frequency", value) for value in frequencies]
    if len(levels) != 3 or len(frequencies) != 3:
        raise MeasureError("local gains need three levels and three frequencies")
    step = levels[1] - levels[0]
    if step <= 0 or not math.isclose(levels[2] - levels[1], step, rel_tol=1e-6):
        raise MeasureError(f"the levels {levels} do not rise in equal steps")
    low, middle, high = frequencies
    return ((-3 * low + 4 * middle - high) / (2 * step), (high - low) / (2 * step), (low - 4 * middle + 3 * high) / (2 * step))


def step_gain(before, after, step):
    """Frequency change over a step of the input, in Hz/V."""
    before, after, step = (finite_number(name, value) for name, value in
                           (("frequency before", before), ("frequency after", after), ("step", step)))
    if step == 0:
        raise MeasureError("the step is zero")
    return (after - before) / step


def step_transfer(times, gains, orders, frequency):
    """Transfer at each harmonic of frequency from a sampled step response: gains (Hz/V) at times (s)
    after the step. The response is taken to hold its last value after the record, so the record
    must be long enough for it to settle. H(jw) is the sum of the response's increments, each
    delayed by its time."""
    times, gains = waveform(times, gains, "step response")
    frequency = finite_number("frequency", frequency)
    if times[0] < 0 or numpy.any(numpy.diff(times) <= 0):
        raise MeasureError("the step response must start after the step and its times must rise")
    increments = numpy.diff(numpy.concatenate(([0.0], gains)))
    found = {}
    for order in orders:
        if isinstance(order, bool) or not isinstance(order, (int, numpy.integer)) or order < 1:
            raise MeasureError(f"harmonic orders must be whole numbers of 1 or more, not {order!r}")
        found[order] = complex(numpy.sum(increments * numpy.exp(-2j * math.pi * order * frequency * times)))
    return found


def balanced(first, second, first_mean, second_mean):
    """Amplitudes extrapolated to zero mean current from two runs that differ only in the divider's
    offset. Everything that the offset adds to the pump's current is linear in its net charge, so
    the line through the two runs at each harmonic, taken where the mean is zero, is the lock.
    first and second map a harmonic to its complex amplitude. Returns (amplitudes, share), where
    share is the position of the balance on the line from the first run (0) to the second (1)."""
    first_mean, second_mean = finite_number("first mean", first_mean), finite_number("second mean", second_mean)
    if first_mean == second_mean:
        raise MeasureError("the two runs carry the same mean current, so the offset moved no charge")
    if set(first) != set(second) or not first:
        raise MeasureError("the two runs hold different harmonics")
    share = -first_mean / (second_mean - first_mean)
    return {order: first[order] + share * (second[order] - first[order]) for order in first}, share


def worst(figures):
    """The largest of {label: value} and its label."""
    if not figures:
        raise MeasureError("no figures to pick the worst from")
    picked = None
    for label, value in figures.items():
        value = float(value)
        if math.isnan(value):
            raise MeasureError(f"figure {label} is not a number")
        if picked is None or value > picked[0]:
            picked = (value, label)
    return picked
