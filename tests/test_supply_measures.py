"""Supply-ripple measurements"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench.measure import MeasureError  # noqa: E402
from pllbench.supply import (cycle_means, cycles_within, period_jitter_pp, pick_band, rail_sensitivity,  # noqa: E402
                             rising_edges, ripple_window)

RING_HZ = 1.16e9
RIPPLE_HZ = 10e6
STEP = 1.0 / (200 * RING_HZ)
WINDOW = (1e-9, 101e-9)


def edges_of(frequency, stop=103e-9, step=1e-13):
    """Times at which the phase of frequency(t) passes whole cycles, from a fine running integral."""
    time = numpy.arange(0.0, stop, step)
    phase = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (frequency(time[1:]) + frequency(time[:-1])) * step)))
    cycles = numpy.arange(1, int(phase[-1]) + 1)
    return numpy.interp(cycles, phase, time)


def modulated_outputs(frequency, stop=103e-9, swing=0.2):
    """Differential outputs of a ring whose frequency follows frequency(t), at 200 samples a cycle."""
    time = numpy.arange(0.0, stop, STEP)
    fine = numpy.arange(0.0, stop, 1e-13)
    phase = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (frequency(fine[1:]) + frequency(fine[:-1])) * 1e-13)))
    wave = swing * numpy.sin(2 * numpy.pi * numpy.interp(time, fine, phase))
    return time, 1.6 + wave / 2, 1.6 - wave / 2


# window

def test_ripple_window_spans_whole_periods():
    print("ripple_window: one and three periods of 10 MHz from 1 ns")
    assert ripple_window(1e-9, RIPPLE_HZ) == pytest.approx((1e-9, 101e-9))
    assert ripple_window(1e-9, RIPPLE_HZ, 3) == pytest.approx((1e-9, 301e-9))


@pytest.mark.parametrize("arguments", [(1e-9, 0.0), (1e-9, -1e7), (None, 1e7), (1e-9, "fast"),
                                       (1e-9, 1e7, 0), (1e-9, 1e7, 1.5), (1e-9, 1e7, True)])
def test_ripple_window_rejects_garbled_input(arguments):
    print(f"ripple_window: refuses {arguments}")
    with pytest.raises(MeasureError):
        ripple_window(*arguments)


# band choice

def linear_bands(codes, fastest=0.5e-9, unit=0.02e-9):
    """Frequencies of bands whose period rises by unit a code."""
    return {code: 1.0 / (fastest + unit * code) for code in codes}


def test_pick_band_between_and_beyond_the_measured_bands():
    print("pick_band: exact answers on a linear period law, inside and beyond the probes")
    law = linear_bands(range(32))
    probes = {16: law[16], 31: law[31]}
    assert pick_band(probes, law[21]) == (21, pytest.approx(law[21]))
    assert pick_band(probes, law[9] * 1.001) == (9, pytest.approx(law[9]))
    assert pick_band(probes, 10e9)[0] == 0
    assert pick_band(probes, 1e6)[0] == 31


def test_pick_band_takes_the_nearer_neighbour_in_either_order():
    print("pick_band: the nearer of two neighbours, the probes given in both orders")
    law = linear_bands(range(32))
    just_above = law[20] + 0.2 * (law[19] - law[20])
    just_below = law[20] - 0.2 * (law[20] - law[21])
    for probes in ({31: law[31], 16: law[16]}, {16: law[16], 31: law[31]}):
        assert pick_band(probes, just_above)[0] == 20
        assert pick_band(probes, just_below)[0] == 20
        assert pick_band(probes, law[19] - 0.2 * (law[19] - law[20]))[0] == 19


def test_pick_band_follows_each_pair_of_three_probes():
    print("pick_band: three probes with two different slopes")
    periods = {0: 0.4e-9, 16: 0.8e-9, 31: 1.4e-9}
    probes = {code: 1.0 / period for code, period in periods.items()}
    assert pick_band(probes, 1.0 / 0.6e-9) == (8, pytest.approx(1.0 / 0.6e-9))
    assert pick_band(probes, 1.0 / 1.2e-9) == (26, pytest.approx(1.0 / 1.2e-9))


@pytest.mark.parametrize("probes", [None, {}, {16: 1.3e9}, {16: 1.3e9, 31: numpy.nan}, {16: 1.3e9, 31: 0.0},
                                    {16: 0.9e9, 31: 1.3e9}, {16: "fast", 31: 0.9e9}, {16: 1.3e9, 40: 0.9e9}])
def test_pick_band_rejects_garbled_probes(probes):
    print(f"pick_band: refuses {probes}")
    with pytest.raises(MeasureError):
        pick_band(probes, 1.152e9)


# edges

def test_rising_edges_of_the_differential_output():
    print("rising_edges: a 1.16 GHz differential sine, and the same with its outputs swapped")
    time = numpy.arange(0.0, 20e-9, STEP)
    wave = 0.1 * numpy.sin(2 * numpy.pi * RING_HZ * time + 0.4)
    edges = rising_edges(time, 1.6 + wave, 1.6 - wave)
    expected = (numpy.arange(1, edges.size + 1) - 0.4 / (2 * numpy.pi)) / RING_HZ
    assert edges == pytest.approx(expected, abs=1e-15)
    swapped = rising_edges(time, 1.6 - wave, 1.6 + wave)
    assert swapped[0] == pytest.approx(expected[0] - 0.5 / RING_HZ, abs=1e-15)


@pytest.mark.parametrize("outputs", [(None, numpy.zeros(5)), (numpy.zeros(5), None), (numpy.zeros(5), numpy.zeros(4)),
                                     (numpy.zeros(5), ["a"] * 5)])
def test_rising_edges_rejects_missing_or_garbled_outputs(outputs):
    print("rising_edges: refuses a missing or garbled output")
    with pytest.raises(MeasureError):
        rising_edges(numpy.linspace(0, 4e-9, 5), *outputs)


# period jitter

def test_period_jitter_of_a_sine_modulated_edge_list():
    print("period_jitter_pp: periods 860 ps plus 0.2 ps of 10 MHz, 2 x 0.2 ps peak to peak")
    edges = [0.0]
    while edges[-1] < 110e-9:
        edges.append(edges[-1] + 860e-12 + 0.2e-12 * numpy.sin(2 * numpy.pi * RIPPLE_HZ * edges[-1]))
    assert period_jitter_pp(numpy.array(edges), *WINDOW) == pytest.approx(0.4e-12, rel=0.01)


def test_period_jitter_of_a_frequency_modulated_ring():
    print("period_jitter_pp: a ring at 1.16 GHz with 0.05 % of 10 MHz FM, from its outputs at 200 samples a cycle")
    deviation = 5e-4 * RING_HZ
    def frequency(t):
        return RING_HZ + deviation * numpy.sin(2 * numpy.pi * RIPPLE_HZ * t)

    time, positive, negative = modulated_outputs(frequency)
    expected = 1.0 / (RING_HZ - deviation) - 1.0 / (RING_HZ + deviation)
    jitter = period_jitter_pp(rising_edges(time, positive, negative), *WINDOW)
    print(f"period_jitter_pp: {jitter * 1e12:.4f} ps against {expected * 1e12:.4f} ps")
    assert jitter == pytest.approx(expected, rel=0.02)


def test_period_jitter_takes_the_rising_edges_only():
    print("period_jitter_pp: falling edges that move by 5 ps leave the rising-edge figure at zero")
    time = numpy.arange(0.0, 103e-9, STEP / 4)
    cycle = (time * RING_HZ) % 1.0
    duty = 0.5 + 0.005 * RING_HZ * 1e-9 * numpy.sin(2 * numpy.pi * RIPPLE_HZ * time)
    high = numpy.where(cycle < duty, 0.2, -0.2)
    steady = period_jitter_pp(rising_edges(time, high, 0 * high), *WINDOW)
    moving = period_jitter_pp(rising_edges(time, 0 * high, high), *WINDOW)
    print(f"period_jitter_pp: rising {steady * 1e12:.3f} ps, falling {moving * 1e12:.3f} ps")
    assert steady < 0.05e-12
    assert moving > 2e-12


def test_period_jitter_counts_only_its_window():
    print("period_jitter_pp: a 3 ps long cycle counts inside the window, not before it")
    edges = 0.3e-9 + 860e-12 * numpy.arange(130)
    late = edges.copy()
    late[60:] += 3e-12
    early = edges.copy()
    early[1:] += 3e-12
    assert period_jitter_pp(late, *WINDOW) == pytest.approx(3e-12, rel=1e-6)
    assert period_jitter_pp(early, *WINDOW) == pytest.approx(0.0, abs=1e-18)


def test_period_jitter_rejects_a_ring_that_stops_or_starts_late():
    print("period_jitter_pp: refuses edges that leave part of the window empty")
    edges = 0.3e-9 + 860e-12 * numpy.arange(130)
    with pytest.raises(MeasureError):
        period_jitter_pp(edges[edges < 60e-9], *WINDOW)
    with pytest.raises(MeasureError):
        period_jitter_pp(edges[edges > 30e-9], *WINDOW)


@pytest.mark.parametrize("edges", [None, [], [1e-9, numpy.nan, 3e-9], [3e-9, 2e-9, 4e-9], ["a", "b"],
                                   [1e-9, 2e-9, 3e-9]])
def test_period_jitter_rejects_missing_or_garbled_edges(edges):
    print(f"period_jitter_pp: refuses {edges}")
    with pytest.raises(MeasureError):
        period_jitter_pp(edges, 0.0, 4e-9)


def test_cycles_within_rejects_an_empty_window():
    print("cycles_within: refuses a window that ends before it starts")
    with pytest.raises(MeasureError):
        cycles_within(numpy.arange(1, 20) * 1e-9, 10e-9, 5e-9)


# cycle means

def test_cycle_means_of_a_ramp_and_of_a_sine():
    print("cycle_means: a ramp gives its midpoints, a sine over whole cycles gives zero")
    time = numpy.linspace(0.0, 10e-9, 10001)
    edges = numpy.array([1e-9, 2.5e-9, 7e-9])
    assert cycle_means(time, 3.0 * time / 1e-9, edges) == pytest.approx([5.25, 14.25], rel=1e-6)
    sine = numpy.sin(2 * numpy.pi * time / 1.5e-9)
    assert cycle_means(time, sine, [1e-9, 2.5e-9, 5.5e-9]) == pytest.approx([0.0, 0.0], abs=1e-5)


@pytest.mark.parametrize("time, value, edges", [
    (None, numpy.zeros(11), [1e-9, 2e-9]),
    (numpy.linspace(0, 10e-9, 11), None, [1e-9, 2e-9]),
    (numpy.linspace(0, 10e-9, 11), numpy.zeros(10), [1e-9, 2e-9]),
    (numpy.linspace(0, 10e-9, 11), numpy.where(numpy.arange(11) == 3, numpy.nan, 0.0), [1e-9, 2e-9]),
    (numpy.linspace(10e-9, 0, 11), numpy.zeros(11), [1e-9, 2e-9]),
    (numpy.linspace(0, 10e-9, 11), numpy.zeros(11), [1e-9, 20e-9]),
    (numpy.linspace(0, 10e-9, 11), numpy.zeros(11), [2e-9]),
])
def test_cycle_means_rejects_garbled_input(time, value, edges):
    print("cycle_means: refuses a missing, short, NaN or backwards waveform, or edges outside it")
    with pytest.raises(MeasureError):
        cycle_means(time, value, edges)


# rail sensitivity

def rail(t):
    return 1.8 + 2e-3 * numpy.sin(2 * numpy.pi * RIPPLE_HZ * t)


@pytest.mark.parametrize("gain", [-120e6, 250e6])
def test_rail_sensitivity_of_a_ring_that_follows_its_rail(gain):
    print(f"rail_sensitivity: a ring that moves by {gain / 1e6:g} MHz/V with a 2 mV rail ripple")
    time = numpy.arange(0.0, 103e-9, 1e-12)
    edges = edges_of(lambda t: RING_HZ + gain * (rail(t) - 1.8))
    slope, correlation = rail_sensitivity(time, rail(time), edges, *WINDOW)
    assert slope == pytest.approx(gain, rel=0.01)
    assert correlation == pytest.approx(numpy.sign(gain), abs=1e-3)


def test_rail_sensitivity_ignores_a_move_in_quadrature():
    print("rail_sensitivity: frequency ripple in quadrature with the rail gives no slope")
    time = numpy.arange(0.0, 103e-9, 1e-12)
    edges = edges_of(lambda t: RING_HZ + 0.3e6 * numpy.cos(2 * numpy.pi * RIPPLE_HZ * t))
    slope, correlation = rail_sensitivity(time, rail(time), edges, *WINDOW)
    assert abs(slope) < 5e6
    assert abs(correlation) < 0.05


def test_rail_sensitivity_rejects_a_still_rail():
    print("rail_sensitivity: refuses a rail that moves by 10 uV")
    time = numpy.arange(0.0, 103e-9, 1e-12)
    edges = edges_of(lambda t: RING_HZ + 0 * t)
    still = 1.8 + 5e-6 * numpy.sin(2 * numpy.pi * RIPPLE_HZ * time)
    with pytest.raises(MeasureError):
        rail_sensitivity(time, still, edges, *WINDOW)
    with pytest.raises(MeasureError):
        rail_sensitivity(time, None, edges, *WINDOW)
