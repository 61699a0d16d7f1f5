"""Tests of the detector bench measurements"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from detector import duty_cycle, first_set, flags_high, flags_missed, flags_raised, glitches, reset_delays  # noqa: E402
from pllbench.detector import MeasureError, crossings, level_at, overlap_widths, timeout_delay  # noqa: E402

LEVEL = 0.6
STEP = 0.001  # ns


def axis(stop=100.0):
    return numpy.arange(0.0, stop + STEP / 2, STEP)


def pulses(time, intervals, edge=0.02):
    """A 0 to 1.2 V waveform high over the given (rise, fall) intervals with short linear edges."""
    value = numpy.zeros_like(time)
    for rise, fall in intervals:
        up = numpy.clip((time - rise) / edge + 0.5, 0, 1)
        down = numpy.clip((fall - time) / edge + 0.5, 0, 1)
        value = numpy.maximum(value, 1.2 * numpy.minimum(up, down))
    return value


def step(time, when, high_after=True):
    value = pulses(time, [(when, time[-1] + 1)])
    return value if high_after else 1.2 - value


def test_crossings_interpolates_both_directions():
    print("crossings: two pulses, rises and falls at known times, a bad edge name")
    time = axis(50)
    value = pulses(time, [(10.0, 20.0), (30.0, 40.0)])
    assert crossings(time, value, LEVEL, "rise") == pytest.approx([10.0, 30.0], abs=STEP)
    assert crossings(time, value, LEVEL, "fall") == pytest.approx([20.0, 40.0], abs=STEP)
    with pytest.raises(MeasureError):
        crossings(time, value, LEVEL, "both")
    with pytest.raises(MeasureError):
        crossings(time, value[:-1], LEVEL, "rise")


def test_level_at_interpolates_and_rejects_times_outside_the_run():
    print("level_at: known ramp, then a time past the end")
    time = axis(10)
    assert level_at(time, time * 0.1, [2.5, 7.5]) == pytest.approx([0.25, 0.75])
    with pytest.raises(MeasureError):
        level_at(time, time, [11.0])


def test_flags_raised_counts_either_flag_once():
    print("flags_raised: early at two samples, late at one, both at one")
    time = axis()
    samples = numpy.array([10, 30, 50, 70, 90.0])
    early = pulses(time, [(5, 15), (65, 75)])
    late = pulses(time, [(45, 55), (65, 75)])
    assert flags_raised(time, early, late, samples, LEVEL) == 3
    assert flags_raised(time, late, early, samples, LEVEL) == 3
    assert flags_raised(time, 0 * early, 0 * late, samples, LEVEL) == 0


def test_flags_missed_and_high_count_complementary_samples():
    print("flags_missed and flags_high: flag high at three of five samples")
    time = axis()
    samples = numpy.array([10, 30, 50, 70, 90.0])
    flag = pulses(time, [(5, 35), (85, 95)])
    assert flags_missed(time, flag, samples, LEVEL) == 2
    assert flags_high(time, flag, samples, LEVEL) == 3
    assert flags_missed(time, 1.2 - flag, samples, LEVEL) == 3


def test_overlap_widths_measures_each_cycle_in_either_order():
    print("overlap_widths: 0.6 ns and 1.2 ns overlaps, up first and dn first")
    time = axis(60)
    up = pulses(time, [(10.0, 10.9), (30.0, 31.5)])
    dn = pulses(time, [(10.3, 10.9), (30.3, 31.5)])
    widths = overlap_widths(time, up, dn, LEVEL, 0, 60)
    assert widths == pytest.approx([0.6, 1.2], abs=2 * STEP)
    assert overlap_widths(time, dn, up, LEVEL, 0, 60) == pytest.approx(widths, abs=2 * STEP)
    assert overlap_widths(time, up, dn, LEVEL, 20, 60) == pytest.approx([1.2], abs=2 * STEP)


def test_overlap_widths_rejects_an_open_or_garbled_overlap():
    print("overlap_widths: overlap open at the end, NaN sample, short series")
    time = axis(20)
    up = pulses(time, [(10, 30)])
    with pytest.raises(MeasureError):
        overlap_widths(time, up, up, LEVEL, 0, 20)
    broken = up.copy()
    broken[100] = numpy.nan
    with pytest.raises(MeasureError):
        overlap_widths(time, broken, up, LEVEL, 0, 20)
    with pytest.raises(MeasureError):
        overlap_widths(time, up[:-5], up, LEVEL, 0, 20)


def test_reset_delays_from_each_nand_fall_to_the_clear():
    print("reset_delays: clear 0.26 ns after one NAND fall and 0.12 ns after the next")
    time = axis(60)
    nand = 1.2 - pulses(time, [(10.0, 10.6), (30.0, 30.4)])
    clear = 1.2 - pulses(time, [(10.26, 10.8), (30.12, 30.6)])
    delays = reset_delays(time, nand, clear, LEVEL, 0, 60)
    assert delays == pytest.approx([0.26, 0.12], abs=2 * STEP)
    assert delays.min() == pytest.approx(0.12, abs=2 * STEP)
    assert reset_delays(time, nand, clear, LEVEL, 20, 60) == pytest.approx([0.12], abs=2 * STEP)


def test_reset_delays_skip_a_clear_from_rst_and_take_the_lower_in_either_order():
    print("reset_delays: clear from rst before any NAND fall, then 0.30 and 0.15 ns in both orders")
    time = axis(60)
    clear_rst = (2.0, 4.0)
    nand = 1.2 - pulses(time, [(10.0, 10.6), (30.0, 30.6)])
    first = 1.2 - pulses(time, [clear_rst, (10.30, 10.8), (30.15, 30.8)])
    second = 1.2 - pulses(time, [clear_rst, (10.15, 10.8), (30.30, 30.8)])
    assert reset_delays(time, nand, first, LEVEL, 0, 60) == pytest.approx([0.30, 0.15], abs=2 * STEP)
    assert reset_delays(time, nand, second, LEVEL, 0, 60) == pytest.approx([0.15, 0.30], abs=2 * STEP)
    assert reset_delays(time, nand, first, LEVEL, 0, 60).min() == pytest.approx(
        reset_delays(time, nand, second, LEVEL, 0, 60).min())


def test_reset_delays_reject_a_missing_clear_or_garbled_input():
    print("reset_delays: clear that never falls, falls only after the next NAND fall, NaN sample, short series")
    time = axis(60)
    nand = 1.2 - pulses(time, [(10.0, 10.6), (30.0, 30.6)])
    with pytest.raises(MeasureError):
        reset_delays(time, nand, 0 * time + 1.2, LEVEL, 0, 60)
    with pytest.raises(MeasureError):
        reset_delays(time, nand, 1.2 - pulses(time, [(31.0, 31.5)]), LEVEL, 0, 60)
    clear = 1.2 - pulses(time, [(10.26, 10.8), (30.26, 30.8)])
    broken = clear.copy()
    broken[200] = numpy.nan
    with pytest.raises(MeasureError):
        reset_delays(time, nand, broken, LEVEL, 0, 60)
    with pytest.raises(MeasureError):
        reset_delays(time, nand, clear[:-5], LEVEL, 0, 60)


def test_timeout_delay_from_the_last_edge_stopped_high_and_low():
    print("timeout_delay: reference stopped high, then low, ref_lost 20 ns and 25 ns later")
    time = axis(120)
    high = pulses(time, [(10, 20), (30, 40), (50, 200)])
    low = pulses(time, [(10, 20), (30, 40), (50, 60)])
    assert timeout_delay(time, high, step(time, 70), LEVEL, 120) == pytest.approx(20, abs=0.01)
    assert timeout_delay(time, low, step(time, 85), LEVEL, 120) == pytest.approx(25, abs=0.01)


def test_timeout_delay_rejects_a_missing_rise_or_reference():
    print("timeout_delay: ref_lost never rises, rises only before the stop, no reference edges")
    time = axis(120)
    reference = pulses(time, [(10, 20), (50, 60)])
    with pytest.raises(MeasureError):
        timeout_delay(time, reference, 0 * time, LEVEL, 120)
    with pytest.raises(MeasureError):
        timeout_delay(time, reference, pulses(time, [(30, 35)]), LEVEL, 120)
    with pytest.raises(MeasureError):
        timeout_delay(time, 0 * time, step(time, 70), LEVEL, 120)
    with pytest.raises(MeasureError):
        timeout_delay(time, reference, step(time, 100), LEVEL, 90)


def test_glitches_counts_rises_inside_windows_only():
    print("glitches: three rises, two inside the windows")
    time = axis()
    lost = pulses(time, [(10, 12), (40, 42), (80, 82)])
    assert glitches(time, lost, LEVEL, [(0, 20), (30, 50)]) == 2
    assert glitches(time, lost, LEVEL, [(50, 70)]) == 0
    with pytest.raises(MeasureError):
        glitches(time, lost, LEVEL, [])


def test_duty_cycle_of_a_clock_and_its_complement():
    print("duty_cycle: 40 % clock of 20 ns period, its 60 % complement, then a 25 % clock")
    time = axis()
    clock = pulses(time, [(start, start + 8) for start in range(10, 100, 20)])
    assert duty_cycle(time, clock, LEVEL, 0, 100) == pytest.approx(0.4, abs=0.002)
    assert duty_cycle(time, 1.2 - clock, LEVEL, 0, 100) == pytest.approx(0.6, abs=0.002)
    quarter = pulses(time, [(start, start + 5) for start in range(10, 100, 20)])
    assert duty_cycle(time, quarter, LEVEL, 0, 100) == pytest.approx(0.25, abs=0.002)
    assert duty_cycle(time, quarter, LEVEL, 25, 55) == pytest.approx(0.25, abs=0.002)


def test_duty_cycle_rejects_too_few_or_garbled_edges():
    print("duty_cycle: one rise, a clock stuck high, a NaN sample")
    time = axis()
    with pytest.raises(MeasureError):
        duty_cycle(time, pulses(time, [(10, 18)]), LEVEL, 0, 100)
    with pytest.raises(MeasureError):
        duty_cycle(time, 0 * time + 1.2, LEVEL, 0, 100)
    broken = pulses(time, [(10, 18), (30, 38)])
    broken[500] = numpy.nan
    with pytest.raises(MeasureError):
        duty_cycle(time, broken, LEVEL, 0, 100)


def test_first_set_names_the_earlier_pulse_and_its_cause():
    print("first_set: up 0.3 ns after a reference edge, dn 2 ns later; then the reverse")
    time = axis(60)
    reference = pulses(time, [(20.0, 30.0)])
    divider = pulses(time, [(22.0, 32.0)])
    up = pulses(time, [(20.3, 22.8)])
    dn = pulses(time, [(22.3, 22.8)])
    assert first_set(time, up, dn, reference, divider, LEVEL, 10) == ("up", pytest.approx(20.3, abs=0.01), True)
    assert first_set(time, dn, up, divider, reference, LEVEL, 10)[0] == "dn"
    late = pulses(time, [(25.0, 26.0)])
    assert first_set(time, late, dn, reference, divider, LEVEL, 10)[0] == "dn"
    assert first_set(time, late, 0 * time, reference, divider, LEVEL, 10) == ("up", pytest.approx(25, abs=0.01), False)


def test_first_set_rejects_no_pulse():
    print("first_set: nothing rises after the time asked")
    time = axis(60)
    up = pulses(time, [(5, 6)])
    with pytest.raises(MeasureError):
        first_set(time, up, up, up, up, LEVEL, 10)
