"""Tests of the pump bench measurements"""

import math
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench import pulsed  # noqa: E402
from pump import MeasureError, code_levels, flat_level, mismatch_pct, pulsed_figures, settle_time  # noqa: E402


def test_mismatch_known_value_in_both_orders():
    print("mismatch_pct: 100 uA against 96 uA is 4.08 %")
    up = [100e-6] * 5
    dn = [96e-6] * 5
    assert mismatch_pct(up, dn) == pytest.approx(4 / 98 * 100, rel=1e-9)
    assert mismatch_pct(dn, up) == pytest.approx(4 / 98 * 100, rel=1e-9)


def test_mismatch_picks_the_worst_point_wherever_it_lies():
    print("mismatch_pct: worst point first, last, on either side")
    base = numpy.full(6, 45e-6)
    for index in (0, 5):
        for sign in (1, -1):
            up = base.copy()
            up[index] += sign * 1.8e-6
            up[3] += sign * 0.9e-6
            expected = 1.8 / ((45 + 45 + sign * 1.8) / 2) * 100
            assert mismatch_pct(up, base) == pytest.approx(expected, rel=1e-9)
            assert mismatch_pct(base, up) == pytest.approx(expected, rel=1e-9)


def test_mismatch_rejects_garbled_input():
    print("mismatch_pct: too few points, unequal lengths, NaN, zero and wrong-way currents")
    good = [45e-6] * 5
    for up, dn in [([45e-6] * 4, [45e-6] * 4), (good, good[:-1]), (good[:-1] + [numpy.nan], good),
                   (good[:-1] + [0.0], good), (good, [-45e-6] * 5), (None, good), ([], [])]:
        with pytest.raises((MeasureError, TypeError, ValueError)):
            mismatch_pct(up, dn)


def test_settle_time_of_a_known_exponential():
    print("settle_time: 0.225 V step with 20 ns time constant settles to 5 mV in 76.1 ns")
    time = numpy.linspace(0, 400, 40001)
    start, tau = 10.0, 20.0
    value = numpy.where(time < start, 0.35, 0.575 - 0.225 * numpy.exp(-(time - start) / tau))
    expected = tau * math.log(0.225 / 0.005)
    assert settle_time(time, value, start, 0.575, 0.005) == pytest.approx(expected, abs=0.05)
    assert settle_time(time, 1.15 - value, start, 0.575, 0.005) == pytest.approx(expected, abs=0.05)
    assert settle_time(time, value, start, 0.575, 0.010) == pytest.approx(tau * math.log(22.5), abs=0.05)


def test_settle_time_takes_the_last_exit_of_a_ringing_step():
    print("settle_time: a ring that leaves the band again at 150 ns")
    time = numpy.linspace(0, 400, 40001)
    value = 0.575 + 0.05 * numpy.exp(-time / 30) * numpy.cos(2 * numpy.pi * time / 100)
    last = time[numpy.nonzero(numpy.abs(value - 0.575) > 0.005)[0][-1]]
    assert settle_time(time, value, 0.0, 0.575, 0.005) == pytest.approx(last, abs=0.05)


def test_settle_time_rejects_garbled_or_unsettled_input():
    print("settle_time: ends outside the band, NaN, start outside the run, unequal lengths")
    time = numpy.linspace(0, 100, 1001)
    ramp = 0.35 + 0.002 * time
    with pytest.raises(MeasureError):
        settle_time(time, ramp, 10, 0.575, 0.005)
    broken = numpy.full_like(time, 0.575)
    broken[10] = numpy.nan
    with pytest.raises(MeasureError):
        settle_time(time, broken, 10, 0.575, 0.005)
    with pytest.raises(MeasureError):
        settle_time(time, numpy.full_like(time, 0.575), 200, 0.575, 0.005)
    with pytest.raises(MeasureError):
        settle_time(time, numpy.full(10, 0.575), 10, 0.575, 0.005)


def test_flat_level_mean_and_rejections():
    print("flat_level: flat window, moving window, empty window")
    time = numpy.linspace(0, 100, 1001)
    value = numpy.where(time < 50, 0.35, 0.8)
    assert flat_level(time, value, 10, 40, 1e-4) == pytest.approx(0.35)
    assert flat_level(time, value, 60, 100, 1e-4) == pytest.approx(0.8)
    with pytest.raises(MeasureError):
        flat_level(time, value, 40, 60, 1e-4)
    with pytest.raises(MeasureError):
        flat_level(time, value, 200, 300, 1e-4)


def test_code_levels_puts_the_msb_on_trim4():
    print("code_levels: 18 is trim4 and trim1, 1 and 31 at the ends, 0 and 32 refused")
    assert code_levels(18, 1.2) == {"trim0": 0.0, "trim1": 1.2, "trim2": 0.0, "trim3": 0.0, "trim4": 1.2}
    assert sum(code_levels(31, 1.0).values()) == 5
    assert code_levels(1, 1.0)["trim0"] == 1.0
    for code in (0, 32):
        with pytest.raises(ValueError):
            code_levels(code, 1.2)


def test_pulsed_figures_pick_the_worst_level_in_either_order():
    print("pulsed_figures: 40 against 44 uA at one level is 9.52 %, and -35 ps beats +20 ps")
    levels = {0.35: (40e-6, 44e-6, -35e-12), 0.575: (45e-6, 45e-6, 20e-12), 0.8: (44e-6, 42e-6, 5e-12)}
    mismatch, error = pulsed_figures(levels)
    assert mismatch == pytest.approx(4 / 42 * 100, rel=1e-9)
    assert error == pytest.approx(35.0, rel=1e-9)
    swapped = {level: (down, up, -balance) for level, (up, down, balance) in levels.items()}
    assert pulsed_figures(swapped) == (pytest.approx(mismatch, rel=1e-9), pytest.approx(35.0, rel=1e-9))
    reversed_order = dict(reversed(list(levels.items())))
    assert pulsed_figures(reversed_order) == (pytest.approx(mismatch, rel=1e-9), pytest.approx(35.0, rel=1e-9))


def test_pulsed_figures_reject_garbled_levels():
    print("pulsed_figures: no level, NaN, zero and wrong-way currents")
    for levels in ({}, {0.35: (math.nan, 44e-6, 0.0)}, {0.35: (0.0, 44e-6, 0.0)}, {0.35: (40e-6, -44e-6, 0.0)},
                   {0.35: (40e-6, 44e-6, math.inf)}):
        with pytest.raises(MeasureError):
            pulsed_figures(levels)


def test_pulse_schedule_measures_the_last_repeat_of_each_offset():
    print("pulsed.schedule: a lone first cycle, then each offset twice with the second measured")
    shifts, measured = pulsed.schedule((-1.0, -0.5, 0.5, 1.0), 2)
    assert shifts == [-1.0, -1.0, -1.0, -0.5, -0.5, 0.5, 0.5, 1.0, 1.0]
    assert measured == [(-1.0, 2), (-0.5, 4), (0.5, 6), (1.0, 8)]
    assert all(shifts[cycle] == offset and shifts[cycle - 1] == offset for offset, cycle in measured)


@pytest.mark.parametrize("arguments", [["leak"], ["leakage", "extra"]])
def test_unknown_arguments_fail(arguments):
    bench = Path(__file__).resolve().parents[1] / "benches" / "pump.py"
    result = subprocess.run([sys.executable, str(bench), *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert "usage" in result.stderr
