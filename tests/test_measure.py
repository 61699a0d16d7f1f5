"""Tests of the waveform measurements"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench.measure import (MeasureError, NotLocked, average_power, crossings, frequency,  # noqa: E402
                              lock_time, phase_errors, waveform)

REF_PERIOD = 1 / 48e6


def sine(frequency_hz, phase, cycles=10, points=400):
    time = numpy.linspace(0, cycles / frequency_hz, cycles * points + 1)
    return time, 0.6 + 0.5 * numpy.sin(2 * numpy.pi * frequency_hz * time + phase)


def lock_edges(errors, first=1e-6):
    """Reference edges and one divider edge per reference edge at the given errors."""
    reference = first + REF_PERIOD * numpy.arange(len(errors))
    return reference, reference + numpy.asarray(errors)


GARBLED = {
    "empty": (numpy.array([]), numpy.array([])),
    "nan": (numpy.linspace(0, 1e-9, 11), numpy.where(numpy.arange(11) == 4, numpy.nan, 1.0)),
    "backwards": (numpy.array([0, 1e-10, 3e-10, 2e-10, 4e-10]), numpy.array([0, 1.2, 0, 1.2, 0])),
    "length": (numpy.linspace(0, 1e-9, 11), numpy.zeros(10)),
    "missing": (None, numpy.zeros(10)),
    "text": (numpy.linspace(0, 1e-9, 3), ["a", "b", "c"]),
}


# crossings

def test_crossings_rise_of_sine():
    print("crossings: rising edges of a 100 MHz sine at the mid level")
    time, value = sine(100e6, 0.0)
    edges = crossings(time, value, 0.6, "rise")
    expected = numpy.arange(1, 10) * 10e-9
    assert edges.size == 9
    assert numpy.allclose(edges, expected, atol=1e-13)


def test_crossings_fall_of_sine():
    print("crossings: falling edges sit half a period after the rising ones")
    time, value = sine(100e6, 0.0)
    edges = crossings(time, value, 0.6, "fall")
    assert numpy.allclose(edges, 5e-9 + numpy.arange(10) * 10e-9, atol=1e-13)


def test_crossings_interpolate_between_samples():
    print("crossings: linear interpolation on a coarse ramp")
    time = numpy.array([0.0, 1e-9, 2e-9, 3e-9])
    value = numpy.array([0.0, 0.3, 1.2, 0.0])
    assert crossings(time, value, 0.6, "rise") == pytest.approx([1e-9 + 1e-9 / 3], abs=1e-15)
    assert crossings(time, value, 0.6, "fall") == pytest.approx([2.5e-9], abs=1e-15)


def test_crossings_level_above_swing():
    print("crossings: a level above the swing has no crossing")
    time, value = sine(100e6, 0.0)
    assert crossings(time, value, 1.5, "rise").size == 0


def test_crossings_bad_edge():
    print("crossings: an unknown edge name fails")
    time, value = sine(100e6, 0.0)
    with pytest.raises(MeasureError):
        crossings(time, value, 0.6, "up")


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_crossings_garbled(case):
    print(f"crossings: {case} input fails")
    time, value = GARBLED[case]
    with pytest.raises(MeasureError):
        crossings(time, value, 0.6, "rise")


def test_crossings_nan_level():
    print("crossings: a NaN level fails")
    time, value = sine(100e6, 0.0)
    with pytest.raises(MeasureError):
        crossings(time, value, float("nan"), "rise")


# frequency

def test_frequency_of_sine():
    print("frequency: a 48 MHz sine with a phase offset")
    time, value = sine(48e6, 1.0, cycles=20)
    assert frequency(time, value, 0.6) == pytest.approx(48e6, rel=1e-6)


def test_frequency_after_settle():
    print("frequency: a chirp measured after the step only")
    time = numpy.linspace(0, 200e-9, 200001)
    step = 100e-9
    phase = numpy.where(time < step, 2 * numpy.pi * 50e6 * time,
                        2 * numpy.pi * (50e6 * step + 200e6 * (time - step)))
    value = 0.6 + 0.5 * numpy.sin(phase)
    assert frequency(time, value, 0.6, settle=step + 1e-9) == pytest.approx(200e6, rel=1e-5)
    assert frequency(time, value, 0.6) < 150e6


def test_frequency_needs_three_edges():
    print("frequency: two edges are not enough")
    time, value = sine(100e6, -0.5 * numpy.pi, cycles=2)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.6)


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_frequency_garbled(case):
    print(f"frequency: {case} input fails")
    time, value = GARBLED[case]
    with pytest.raises(MeasureError):
        frequency(time, value, 0.6)


# phase errors

def test_phase_errors_lag_is_positive():
    print("phase_errors: a divider lagging by 150 ps")
    reference, divider = lock_edges(numpy.full(30, 150e-12))
    times, errors = phase_errors(reference, divider)
    assert numpy.array_equal(times, reference)
    assert numpy.allclose(errors, 150e-12, atol=1e-16)


def test_phase_errors_lead_is_negative():
    print("phase_errors: a divider leading by 2 ns")
    reference, divider = lock_edges(numpy.full(30, -2e-9))
    assert numpy.allclose(phase_errors(reference, divider)[1], -2e-9, atol=1e-16)


def test_phase_errors_nearest_later():
    print("phase_errors: the later divider edge is nearer")
    reference = 1e-6 + REF_PERIOD * numpy.arange(10)
    divider = numpy.sort(numpy.concatenate((reference + 100e-12, reference - 300e-12)))
    assert numpy.allclose(phase_errors(reference, divider)[1], 100e-12, atol=1e-16)


def test_phase_errors_nearest_earlier():
    print("phase_errors: the earlier divider edge is nearer")
    reference = 1e-6 + REF_PERIOD * numpy.arange(10)
    divider = numpy.sort(numpy.concatenate((reference + 300e-12, reference - 100e-12)))
    assert numpy.allclose(phase_errors(reference, divider)[1], -100e-12, atol=1e-16)


def test_phase_errors_far_from_lock():
    print("phase_errors: a divider at a quarter of the reference frequency fails")
    reference = 1e-6 + REF_PERIOD * numpy.arange(40)
    divider = 1e-6 + 0.3 * REF_PERIOD + 4 * REF_PERIOD * numpy.arange(10)
    with pytest.raises(MeasureError):
        phase_errors(reference, divider)


def test_phase_errors_early_slip_allowed():
    print("phase_errors: missing divider edges in the first half only are reported, not refused")
    reference = 1e-6 + REF_PERIOD * numpy.arange(40)
    divider = numpy.delete(reference + 50e-12, [2, 3, 4])
    times, errors = phase_errors(reference, divider)
    assert errors[2] == pytest.approx(-REF_PERIOD + 50e-12, abs=1e-15)
    assert errors[4] == pytest.approx(REF_PERIOD + 50e-12, abs=1e-15)
    assert numpy.allclose(errors[20:], 50e-12, atol=1e-16)


@pytest.mark.parametrize("case", ["empty", "nan", "backwards", "missing", "text"])
def test_phase_errors_garbled(case):
    print(f"phase_errors: {case} edge list fails")
    reference = 1e-6 + REF_PERIOD * numpy.arange(10)
    edges = GARBLED[case][1] if case in ("nan", "text") else GARBLED[case][0]
    with pytest.raises(MeasureError):
        phase_errors(reference, edges)
    with pytest.raises(MeasureError):
        phase_errors(edges, reference)


# lock time

def settling(cycles, settle_cycle, final=20e-12, seed=3):
    """Errors that ring down, at least 60 ps away from final, and then stay within 10 ps of final
    from settle_cycle on."""
    generator = numpy.random.default_rng(seed)
    errors = final + 10e-12 * generator.uniform(-1, 1, cycles)
    index = numpy.arange(settle_cycle)
    errors[:settle_cycle] = final + (-1.0) ** index * (60e-12 + 1e-9 * numpy.exp(-index / 30))
    return errors


def test_lock_time_settles_at_known_cycle():
    print("lock_time: a sequence that settles at cycle 37")
    errors = settling(120, 37)
    reference, divider = lock_edges(errors)
    start = reference[0] - 5e-9
    lock = lock_time(reference, divider, start)
    assert lock.time == pytest.approx(37 * REF_PERIOD + 5e-9, abs=1e-15)
    assert lock.static_error == pytest.approx(numpy.mean(errors[-20:]), abs=1e-16)
    assert 10e-12 < lock.static_error < 30e-12


def test_lock_time_never_settles():
    print("lock_time: a sequence that keeps ringing does not lock")
    index = numpy.arange(120)
    reference, divider = lock_edges(200e-12 * numpy.cos(index))
    with pytest.raises(NotLocked):
        lock_time(reference, divider, reference[0])


def test_lock_time_offset_too_large():
    print("lock_time: a quiet loop at 150 ps static error does not lock")
    reference, divider = lock_edges(numpy.full(120, 150e-12))
    with pytest.raises(NotLocked):
        lock_time(reference, divider, reference[0])


def test_lock_time_offset_sign():
    print("lock_time: a static error of -150 ps does not lock, -80 ps does")
    reference, divider = lock_edges(numpy.full(120, -150e-12))
    with pytest.raises(NotLocked):
        lock_time(reference, divider, reference[0])
    reference, divider = lock_edges(numpy.full(120, -80e-12))
    assert lock_time(reference, divider, reference[0]).static_error == pytest.approx(-80e-12, abs=1e-16)


def test_lock_time_missing_divider_edge_at_end():
    print("lock_time: a divider edge missing in the last cycles does not lock")
    reference, divider = lock_edges(settling(120, 37))
    with pytest.raises(NotLocked):
        lock_time(reference, numpy.delete(divider, 110), reference[0])


def test_lock_time_missing_divider_edge_restarts_count():
    print("lock_time: a divider edge missing after settling moves the lock point past it")
    reference, divider = lock_edges(settling(120, 37))
    lock = lock_time(reference, numpy.delete(divider, 60), reference[0])
    assert lock.time == pytest.approx(61 * REF_PERIOD, abs=1e-15)


def test_lock_time_extra_divider_edge():
    print("lock_time: an extra divider edge in the last cycles does not lock")
    reference, divider = lock_edges(settling(120, 37))
    extra = numpy.sort(numpy.append(divider, reference[115] + 0.3 * REF_PERIOD))
    with pytest.raises(NotLocked):
        lock_time(reference, extra, reference[0])


def test_lock_time_too_short_hold():
    print("lock_time: settling 10 cycles before the end is too late")
    reference, divider = lock_edges(settling(120, 110))
    with pytest.raises(NotLocked):
        lock_time(reference, divider, reference[0])


def test_lock_time_step_after_lock():
    print("lock_time: a lock before start counts from the first edge after start")
    reference, divider = lock_edges(numpy.full(60, 10e-12))
    start = reference[10] + 1e-9
    assert lock_time(reference, divider, start).time == pytest.approx(REF_PERIOD - 1e-9, abs=1e-15)


@pytest.mark.parametrize("case", ["empty", "nan", "backwards", "missing"])
def test_lock_time_garbled(case):
    print(f"lock_time: {case} edge list fails with MeasureError")
    reference, divider = lock_edges(numpy.full(60, 10e-12))
    edges = GARBLED[case][1] if case == "nan" else GARBLED[case][0]
    with pytest.raises(MeasureError):
        lock_time(reference, edges, 0.0)
    with pytest.raises(MeasureError):
        lock_time(edges, divider, 0.0)


# average power

def test_average_power_two_supplies():
    print("average_power: 1.2 V at a 1 mA square wave plus 3.3 V at 2 mA DC")
    time = numpy.linspace(0, 100e-9, 100001)
    square = numpy.where((time % 10e-9) < 5e-9, 2e-3, 0.0)
    pairs = [(numpy.full(time.size, 1.2), square), (numpy.full(time.size, 3.3), numpy.full(time.size, 2e-3))]
    assert average_power(time, pairs) == pytest.approx(1.2e-3 + 6.6e-3, rel=1e-3)


def test_average_power_varying_voltage():
    print("average_power: a ramp of voltage times a ramp of current")
    time = numpy.linspace(0, 1e-6, 10001)
    voltage = time / 1e-6
    current = 1e-3 * time / 1e-6
    assert average_power(time, [(voltage, current)]) == pytest.approx(1e-3 / 3, rel=1e-6)


def test_average_power_reversed_current():
    print("average_power: a current drawn with the wrong sign fails")
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        average_power(time, [(numpy.full(101, 1.2), numpy.full(101, -1e-3))])


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_average_power_garbled(case):
    print(f"average_power: {case} input fails")
    time, value = GARBLED[case]
    with pytest.raises(MeasureError):
        average_power(time, [(value, value)])


def test_average_power_no_pairs():
    print("average_power: no supply fails")
    with pytest.raises(MeasureError):
        average_power(numpy.linspace(0, 1e-6, 11), [])


def test_waveform_takes_a_rising_time_axis_and_a_waveform_of_its_length():
    time, value = waveform([0.0, 1.0, 2.0], [3.0, 4.0, 5.0])
    assert list(time) == [0.0, 1.0, 2.0] and list(value) == [3.0, 4.0, 5.0]


def test_waveform_refuses_what_no_figure_can_come_from():
    for time, value in [([0.0, 1.0], [1.0]), ([1.0, 0.0], [1.0, 2.0]), ([0.0], [1.0]),
                        ([0.0, 1.0], [1.0, float("nan")]), (None, [1.0, 2.0]), ([0.0, 1.0], None),
                        ([0.0, 1.0], ["a", "b"])]:
        with pytest.raises(MeasureError):
            waveform(time, value)
