"""Detector stimulus, deck and measurements that the benches share"""

import os

import numpy

from .spice import read_table, run

PERIOD = 1e9 / 48e6  # ns
EDGE = 0.06  # ns, source edges ahead of the kit buffers
TABLE = ["ref", "div", "rst", "up", "dn", "early", "late", "ref_lost"]
INNER = {"nand": "xpfd.bothn", "clear": "xpfd.clrn"}  # reset path inside the detector


# measure the waveforms

class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def crossings(time, value, level, edge):
    """Times at which value crosses level upwards (edge "rise") or downwards ("fall"), interpolated
    between samples."""
    time = numpy.asarray(time, dtype=float)
    value = _series("value", value, time.size)
    if edge == "rise":
        index = numpy.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    elif edge == "fall":
        index = numpy.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _series(name, value, size):
    array = numpy.asarray(value, dtype=float)
    if array.ndim != 1 or array.size != size or array.size < 2:
        raise MeasureError(f"{name} does not match the time axis")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite samples")
    return array


def level_at(time, value, when):
    """Values of a waveform at the given times, by linear interpolation. Times outside the run raise."""
    time = numpy.asarray(time, dtype=float)
    value = _series("value", value, time.size)
    when = numpy.atleast_1d(numpy.asarray(when, dtype=float))
    if when.size == 0:
        raise MeasureError("no sampling times")
    if when.min() < time[0] or when.max() > time[-1]:
        raise MeasureError("a sampling time lies outside the run")
    return numpy.interp(when, time, value)


def overlap_widths(time, up, dn, level, start, stop):
    """Widths of the intervals in which up and dn are both high, for those that begin within
    [start, stop). An interval still open at the end of the run raises."""
    time = numpy.asarray(time, dtype=float)
    both = numpy.minimum(_series("up", up, time.size), _series("dn", dn, time.size))
    rises = crossings(time, both, level, "rise")
    falls = crossings(time, both, level, "fall")
    widths = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size == 0:
            raise MeasureError(f"up and dn stay high from {rise:g} to the end of the run")
        widths.append(later[0] - rise)
    return numpy.array(widths)


def timeout_delay(time, reference, lost, level, before):
    """Time from the last reference edge ahead of a time to the first rise of ref_lost after that
    edge, which must also come ahead of it."""
    time = numpy.asarray(time, dtype=float)
    edges = numpy.concatenate([crossings(time, reference, level, "rise"), crossings(time, reference, level, "fall")])
    edges = edges[edges < before]
    if edges.size == 0:
        raise MeasureError(f"the reference has no edges before {before:g}")
    last = edges.max()
    rises = crossings(time, lost, level, "rise")
    rises = rises[(rises > last) & (rises < before)]
    if rises.size == 0:
        raise MeasureError(f"ref_lost does not rise between the last reference edge at {last:g} and {before:g}")
    return float(rises[0] - last)


# build the stimulus

def clock_pwl(transitions, until):
    """A PWL source from (time, high) transitions in ns, starting low. Transitions that would not
    finish before until are left out."""
    points = ["0 0"]
    state = False
    for when, high in sorted(transitions):
        if high == state or when + EDGE >= until:
            continue
        old, new = ("{vdd}", "0") if state else ("0", "{vdd}")
        points += [f"{when:.4f}n {old}", f"{when + EDGE:.4f}n {new}"]
        state = high
    points.append(f"{until:.4f}n {'{vdd}' if state else '0'}")
    return "PWL(" + " ".join(points) + ")"


def cycles(rises, stop_high=False, high=0.5):
    """Transitions of a clock with the given rising edges, high for the given share of a period.
    The last cycle can stay high."""
    transitions = []
    for index, rise in enumerate(rises):
        transitions.append((rise, True))
        if not (stop_high and index == len(rises) - 1):
            transitions.append((rise + high * PERIOD, False))
    return transitions


def deck_body(reference, divider, reset, stop, table):
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return f"""
.include "{stdcells}"
.option method=trap

* supply
Vdd vdd 0 {{vdd}}

* reference, divider and rst through kit buffers
Vref ref_s 0 {reference}
Vdiv div_s 0 {divider}
Vrst rst_s 0 {reset}
XBref ref ref_s vdd 0 sg13g2_buf_2
XBdiv div div_s vdd 0 sg13g2_buf_2
XBrst rst rst_s vdd 0 sg13g2_buf_2

* cell under test
Xpfd vdd 0 ref div rst up upb dn dnb early late ref_lost pll_pfd

* loads: the steering gate inputs of pll_pump and one controller input each
XLup upgn up up one vdd 0 sg13g2_o21ai_1
XLupb upg upb upb zero vdd 0 sg13g2_nor3_1
XLdn dngo dn dn one vdd 0 sg13g2_o21ai_1
XLdnb dngd dnb dnbd zero vdd 0 sg13g2_nor3_1
XLdnbd dnbd dnb vdd 0 sg13g2_buf_1
XLlost idle ref_lost one vdd 0 sg13g2_nand2b_1
XLlostc lost_c ref_lost vdd 0 sg13g2_inv_1
XLearly early_c early vdd 0 sg13g2_inv_1
XLlate late_c late vdd 0 sg13g2_inv_1
XTone one vdd 0 sg13g2_tiehi
XTzero zero vdd 0 sg13g2_tielo

.tran 0.2n {stop:.3f}n
.control
run
wrdata {table} {' '.join(f'v({name})' for name in [*TABLE, *INNER.values()])}
.endc
"""


def simulate(corner, name, reference, divider, reset, stop):
    table = f"{name}.txt"
    run(corner, name, f"* detector bench, {name}", deck_body(reference, divider, reset, stop, table))
    data = read_table(corner.folder / table, [*TABLE, *INNER])
    data["time"] = data["time"] * 1e9
    return data
