"""Reference-spur measurements"""

import cmath
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench.measure import MeasureError  # noqa: E402
from pllbench.spur import balanced, deviation, harmonics, local_gains, sideband_dbc, step_gain, worst  # noqa: E402

REFERENCE_HZ = 48e6
PERIOD = 1 / REFERENCE_HZ
START = 20e-9


def uneven_time(stop=70e-9):
    """A time axis like a simulator's: coarse steps with dense patches."""
    coarse = numpy.arange(0.0, stop, 50e-12)
    dense = numpy.concatenate([numpy.arange(edge, edge + 1.5e-9, 2e-12) for edge in numpy.arange(2.5e-9, stop - 1.5e-9, PERIOD)])
    return numpy.unique(numpy.concatenate([coarse, dense, [stop]]))


# harmonics

def test_known_sinusoid_gives_its_phasor():
    time = uneven_time()
    omega = 2 * math.pi * REFERENCE_HZ
    value = 0.6 + 250e-6 * numpy.cos(omega * time + 0.7) + 40e-6 * numpy.cos(3 * omega * time - 1.2)
    found = harmonics(time, value, PERIOD, START, 2, (1, 2, 3))
    assert found[1] == pytest.approx(250e-6 * cmath.exp(0.7j), abs=0.5e-6)
    assert abs(found[2]) < 0.5e-6
    assert found[3] == pytest.approx(40e-6 * cmath.exp(-1.2j), abs=0.5e-6)


def test_drift_is_taken_out():
    time = uneven_time()
    omega = 2 * math.pi * REFERENCE_HZ
    value = 100e-6 * numpy.sin(omega * time) + 2e3 * time
    found = harmonics(time, value, PERIOD, START, 2, (1, 2))
    assert found[1] == pytest.approx(100e-6 * cmath.exp(-0.5j * math.pi), abs=0.5e-6)
    assert abs(found[2]) < 0.5e-6


def test_pulse_train_harmonics():
    # Rectangular pulses of width w and height h: c_k = 2 h w / T sinc(k w / T) with the delay's phase
    width, height, delay = 0.5e-9, 40e-6, 3e-9
    time = uneven_time()
    value = numpy.where(((time - delay) % PERIOD) < width, height, 0.0)
    found = harmonics(time, value, PERIOD, START, 2, (1, 2))
    for order in (1, 2):
        expected = 2 * height * width / PERIOD * numpy.sinc(order * width / PERIOD) \
            * cmath.exp(-1j * 2 * math.pi * order * REFERENCE_HZ * (delay + width / 2))
        assert found[order] == pytest.approx(expected, rel=0.002)


@pytest.mark.parametrize("change", ["nan", "short", "cycles", "order", "missing", "late"])
def test_garbled_waveform_fails(change):
    time = uneven_time()
    value = numpy.cos(2 * math.pi * REFERENCE_HZ * time)
    cycles, orders, start = 2, (1,), START
    if change == "nan":
        value[100] = numpy.nan
    elif change == "short":
        value = value[:-5]
    elif change == "cycles":
        cycles = 1
    elif change == "order":
        orders = (0,)
    elif change == "missing":
        value = None
    else:
        start = 40e-9
    with pytest.raises(MeasureError):
        harmonics(time, value, PERIOD, start, cycles, orders)


# sideband

def test_sideband_of_known_deviation():
    assert sideband_dbc(96e3, 1, REFERENCE_HZ) == pytest.approx(-60.0, abs=1e-9)


def test_sideband_catches_a_factor_of_two():
    assert sideband_dbc(2 * 96e3, 1, REFERENCE_HZ) - sideband_dbc(96e3, 1, REFERENCE_HZ) == pytest.approx(6.0206, abs=1e-3)
    assert sideband_dbc(96e3, 2, REFERENCE_HZ) - sideband_dbc(96e3, 1, REFERENCE_HZ) == pytest.approx(-6.0206, abs=1e-3)


@pytest.mark.parametrize("arguments", [(float("nan"), 1, REFERENCE_HZ), (1e3, 0, REFERENCE_HZ), (1e3, 1, 0.0),
                                       (1e3, 1, "fast")])
def test_sideband_rejects_bad_input(arguments):
    with pytest.raises(MeasureError):
        sideband_dbc(*arguments)


# phasor sum

def test_paths_in_phase_add():
    total = deviation(500e6, 100e-6, 250e6, 200e-6)
    assert total == pytest.approx(100e3)


def test_opposite_gain_signs_cancel():
    assert abs(deviation(500e6, 100e-6, -250e6, 200e-6)) == pytest.approx(0.0, abs=1e-6)


def test_phase_of_the_rail_counts():
    quadrature = deviation(500e6, 100e-6, 250e6, 200e-6j)
    assert abs(quadrature) == pytest.approx(math.hypot(50e3, 50e3))


def test_deviation_rejects_bad_input():
    with pytest.raises(MeasureError):
        deviation(500e6, complex("nan"), 250e6, 0.0)
    with pytest.raises(MeasureError):
        deviation(None, 1e-6, 250e6, 0.0)


# gains

def test_local_gains_of_a_parabola():
    levels = (0.35, 0.575, 0.8)

    def frequency(level):
        return 1.2e9 + 600e6 * level + 200e6 * level ** 2

    low, middle, high = local_gains(levels, [frequency(level) for level in levels])
    for found, level in zip((low, middle, high), levels):
        assert found == pytest.approx(600e6 + 400e6 * level, rel=1e-9)


def test_local_gains_reject_uneven_levels():
    with pytest.raises(MeasureError):
        local_gains((0.35, 0.5, 0.8), (1.4e9, 1.5e9, 1.6e9))
    with pytest.raises(MeasureError):
        local_gains((0.35, 0.575), (1.4e9, 1.5e9))


def test_step_gain_keeps_its_sign():
    assert step_gain(1.536e9, 1.530e9, 0.02) == pytest.approx(-300e6)
    assert step_gain(1.530e9, 1.536e9, 0.02) == pytest.approx(300e6)
    with pytest.raises(MeasureError):
        step_gain(1.5e9, 1.6e9, 0.0)


# lock by extrapolation

def test_balance_is_found_between_the_runs():
    first = {1: 10e-9 + 2e-9j}
    second = {1: 30e-9 - 2e-9j}
    found, share = balanced(first, second, -4e-9, 12e-9)
    assert share == pytest.approx(0.25)
    assert found[1] == pytest.approx(15e-9 + 1e-9j)


def test_balance_needs_distinct_runs():
    with pytest.raises(MeasureError):
        balanced({1: 1e-9}, {1: 2e-9}, 3e-9, 3e-9)
    with pytest.raises(MeasureError):
        balanced({1: 1e-9}, {2: 2e-9}, 3e-9, 5e-9)


# worst

def test_worst_in_both_orders():
    assert worst({"lo": -52.0, "hi": -47.5}) == (-47.5, "hi")
    assert worst({"hi": -47.5, "lo": -52.0}) == (-47.5, "hi")


def test_worst_rejects_nothing_and_nan():
    with pytest.raises(MeasureError):
        worst({})
    with pytest.raises(MeasureError):
        worst({"lo": float("nan"), "hi": -50.0})
