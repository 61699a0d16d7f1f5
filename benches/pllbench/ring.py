"""Ring oscillator measurements"""

import numpy

from .measure import MeasureError, crossings, finite_number

V_LO = 0.35
V_MID = 0.575
V_HI = 0.80
F_REF = 48e6
COUNT_CYCLES = 16  # reference cycles of one band-search count

# Band step settling
# A step that moves more band lines, or a higher bit, kicks the tails harder. The times are the
# shortest at which the windows of the CI run kept their frequency within the measurement's noise.
SETTLE_LOWEST_BIT = 0.5e-9
SETTLE_LOW_BITS = 0.7e-9
SETTLE_OTHER = 1e-9


def _window(time, value, start, stop):
    """Samples between start and stop, two at least."""
    start, stop = finite_number("start", start), finite_number("stop", stop)
    if stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    time = numpy.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if numpy.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    window_time, window_value = time[inside], numpy.asarray(value, dtype=float)[inside]
    return window_time, window_value


def window_frequency(time, value, start, stop, minimum_crossings=3):
    """Mean frequency from the zero crossings, both ways, of a differential waveform between start
    and stop. Fewer than minimum_crossings crossings in the window raise MeasureError, so a stopped
    ring never yields a number."""
    window_time, window_value = _window(time, value, start, stop)
    edges = numpy.sort(numpy.concatenate([crossings(window_time, window_value, 0.0, "rise"),
                                          crossings(window_time, window_value, 0.0, "fall")]))
    if edges.size < minimum_crossings:
        raise MeasureError(f"{edges.size} zero crossings between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return float((edges.size - 1) / (2.0 * (edges[-1] - edges[0])))


def window_swing(time, value, start, stop, minimum_crossings=3):
    """Peak-to-peak of one single-ended output between start and stop. The window must hold a whole
    cycle: fewer than minimum_crossings crossings of the level halfway between the extremes raise
    MeasureError, so a stopped or drifting output never yields a swing."""
    window_time, window_value = _window(time, value, start, stop)
    if not numpy.all(numpy.isfinite(window_value)):
        raise MeasureError("the output holds NaN or infinite samples")
    high, low = float(window_value.max()), float(window_value.min())
    middle = (high + low) / 2.0
    edges = crossings(window_time, window_value, middle, "rise").size + crossings(window_time, window_value, middle, "fall").size
    if edges < minimum_crossings:
        raise MeasureError(f"{edges} crossings of the mid level between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return high - low


def smallest_swing(swings):
    """The smallest of the swings given as {label: volts}. Returns (volts, label)."""
    if not swings:
        raise MeasureError("no swings given")
    worst = None
    for label, volts in swings.items():
        volts = finite_number(f"swing {label}", volts)
        if volts <= 0:
            raise MeasureError(f"swing {label} is {volts:g} V")
        if worst is None or volts < worst[0]:
            worst = (volts, label)
    return worst


def _curve(band, curve):
    if curve is None:
        raise MeasureError(f"band {band} has no curve")
    try:
        low, high = finite_number(f"band {band} f_lo", curve[V_LO]), finite_number(f"band {band} f_hi", curve[V_HI])
    except KeyError as missing:
        raise MeasureError(f"band {band} lacks vctrl {missing.args[0]} V") from None
    if low <= 0 or high <= low:
        raise MeasureError(f"band {band} does not rise over the window ({low:g} to {high:g})")
    return low, high


def overlap_min_pct(curves):
    """Smallest overlap of adjacent band codes, (f_hi of the slower band - f_lo of the faster band)
    over the span of the narrower band, in percent. curves maps band code to {vctrl: frequency}.
    Returns (overlap, slower band, faster band)."""
    if not curves or len(curves) < 2:
        raise MeasureError("at least two bands are needed")
    codes = sorted(curves)
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise MeasureError(f"band codes are not contiguous: {codes}")
    worst = None
    for first, second in zip(codes[:-1], codes[1:]):
        spans = {code: _curve(code, curves[code]) for code in (first, second)}
        slower, faster = sorted((first, second), key=lambda code: spans[code][0] + spans[code][1])
        narrower = min(spans[first][1] - spans[first][0], spans[second][1] - spans[second][0])
        overlap = 100.0 * (spans[slower][1] - spans[faster][0]) / narrower
        if worst is None or overlap < worst[0]:
            worst = (overlap, slower, faster)
    return worst


def nearest_band(curves, target):
    """Band whose V_mid frequency is nearest target among the bands whose window covers target."""
    target = finite_number("target", target)
    if not curves:
        raise MeasureError("no bands given")
    best = None
    for band, curve in curves.items():
        low, high = _curve(band, curve)
        try:
            middle = finite_number(f"band {band} f_mid", curve[V_MID])
        except KeyError:
            raise MeasureError(f"band {band} lacks vctrl {V_MID} V") from None
        if low <= target <= high and (best is None or abs(middle - target) < best[0]):
            best = (abs(middle - target), band)
    if best is None:
        raise MeasureError(f"no band covers {target / 1e6:.1f} MHz")
    return best[1]


def band_beyond(curves, block, target, bands):
    """The band just outside a contiguous block of bands run that could be nearer target than the band
    that nearest_band picks inside the block, or None. It can be nearer only when the picked band is at
    an edge of the block and target lies beyond its V_mid frequency, away from the block. Codes run
    from 0 to bands - 1."""
    ordered = sorted(block)
    if len(ordered) < 2 or ordered != list(range(ordered[0], ordered[-1] + 1)):
        raise MeasureError(f"bands {ordered} are not a contiguous block of two or more")
    picked = nearest_band({band: curves.get(band) for band in ordered}, target)
    if picked not in (ordered[0], ordered[-1]):
        return None
    outer = ordered[0] - 1 if picked == ordered[0] else ordered[-1] + 1
    if not 0 <= outer < bands:
        return None
    middle = curves[picked][V_MID]
    inner = curves[ordered[1] if picked == ordered[0] else ordered[-2]][V_MID]
    return outer if (target - middle) * (inner - middle) < 0 else None


def count_resolution(target):
    """One count of the band search as a share of frequency: cnt_clk = f/4 over 16 reference cycles."""
    target = finite_number("target", target)
    if target <= 0:
        raise MeasureError("target must be positive")
    ratio = target / F_REF
    return 1.0 / (COUNT_CYCLES * ratio / 4.0)


def headroom_pct(target, curve):
    """Distance from target to the nearer end of a band's fine range, as a share of target, less one
    count of resolution, in percent. Negative when the band no longer reaches target."""
    target = finite_number("target", target)
    low, high = _curve("picked", curve)
    distance = min(target - low, high - target) / target
    return 100.0 * (distance - count_resolution(target))


def drift_headroom_pct(targets, cold, hot):
    """Worst headroom over targets and both directions: the band picked at one temperature end is
    measured at the other. cold and hot map band code to {vctrl: frequency}. Returns (headroom,
    target, direction, band)."""
    if not targets:
        raise MeasureError("no targets given")
    worst = None
    for target in targets:
        for name, pick_at, run_at in (("cold to hot", cold, hot), ("hot to cold", hot, cold)):
            band = nearest_band(pick_at, target)
            if band not in run_at:
                raise MeasureError(f"band {band} was not run at the other temperature end")
            value = headroom_pct(target, run_at[band])
            if worst is None or value < worst[0]:
                worst = (value, target, name, band)
    return worst


def chord_gain(curve):
    """Frequency change per volt over the control window."""
    low, high = _curve("chord", curve)
    return (high - low) / (V_HI - V_LO)


def local_chord_ratios(curve, points, step):
    """Local gain over chord gain at each point, the local gain from frequencies at point +- step.
    curve maps vctrl to frequency and must hold V_LO, V_HI and every point +- step."""
    step = finite_number("step", step)
    if step <= 0:
        raise MeasureError("step must be positive")
    if not points:
        raise MeasureError("no points given")
    chord = chord_gain(curve)
    ratios = []
    for point in points:
        point = finite_number("point", point)
        try:
            below, above = curve[round(point - step, 4)], curve[round(point + step, 4)]
        except KeyError:
            raise MeasureError(f"no frequencies at {point:g} V +- {step:g} V") from None
        ratios.append((finite_number("f above", above) - finite_number("f below", below)) / (2 * step) / chord)
    return ratios


def _band_code(band):
    if isinstance(band, bool) or not isinstance(band, (int, numpy.integer)) or band < 0:
        raise MeasureError(f"band code {band!r} is not a whole number from 0")
    return int(band)


def band_settle(previous, band):
    """Settling time after the band code steps from previous to band: the lowest bit alone, up to
    two of the three lowest bits, or any other step."""
    changed = _band_code(previous) ^ _band_code(band)
    if changed == 0:
        raise MeasureError(f"band {band} does not change")
    if changed == 1:
        return SETTLE_LOWEST_BIT
    if changed < 8 and bin(changed).count("1") <= 2:
        return SETTLE_LOW_BITS
    return SETTLE_OTHER

