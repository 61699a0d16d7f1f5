"""Ring bench measurements"""

import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from pllbench.measure import MeasureError  # noqa: E402
from pllbench.ring import (V_HI, V_LO, V_MID, band_beyond, chord_gain, count_resolution, drift_headroom_pct,  # noqa: E402
                           headroom_pct, local_chord_ratios, nearest_band, overlap_min_pct, smallest_swing,
                           window_frequency, window_swing)


def curve(low, middle, high):
    return {V_LO: low, V_MID: middle, V_HI: high}


# window frequency

def test_window_frequency_of_a_sine():
    time = numpy.linspace(0, 20e-9, 200001)
    wave = numpy.sin(2 * numpy.pi * 1.344e9 * time)
    assert window_frequency(time, wave, 2e-9, 12e-9) == pytest.approx(1.344e9, rel=1e-5)


def test_window_frequency_only_counts_its_window():
    time = numpy.linspace(0, 20e-9, 200001)
    wave = numpy.where(time < 10e-9, numpy.sin(2 * numpy.pi * 1e9 * time), numpy.sin(2 * numpy.pi * 2e9 * time))
    assert window_frequency(time, wave, 1e-9, 9e-9) == pytest.approx(1e9, rel=1e-4)
    assert window_frequency(time, wave, 11e-9, 19e-9) == pytest.approx(2e9, rel=1e-4)


def test_window_frequency_from_a_short_window_of_a_square_wave():
    time = numpy.linspace(0, 10e-9, 100001)
    wave = numpy.sign(numpy.sin(2 * numpy.pi * 0.9e9 * time + 0.3))
    assert window_frequency(time, wave, 3e-9, 3e-9 + 1.7 / 0.9e9) == pytest.approx(0.9e9, rel=1e-3)


def test_window_frequency_rejects_a_stopped_ring():
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        window_frequency(time, numpy.full(time.size, 0.3), 1e-9, 9e-9)


def test_window_frequency_rejects_an_empty_or_garbled_window():
    time = numpy.linspace(0, 10e-9, 1001)
    wave = numpy.sin(2 * numpy.pi * 1e9 * time)
    with pytest.raises(MeasureError):
        window_frequency(time, wave, 9e-9, 1e-9)
    with pytest.raises(MeasureError):
        window_frequency(time, wave, 20e-9, 30e-9)
    with pytest.raises(MeasureError):
        window_frequency(time, wave, "start", 9e-9)


# overlap

def test_overlap_of_two_bands():
    # slower band 1.0 to 1.2 GHz, faster 1.15 to 1.4 GHz: 0.05 over the narrower 0.2 GHz span
    bands = {0: curve(1.15e9, 1.27e9, 1.40e9), 1: curve(1.00e9, 1.10e9, 1.20e9)}
    overlap, slower, faster = overlap_min_pct(bands)
    assert overlap == pytest.approx(25.0)
    assert (slower, faster) == (1, 0)


def test_overlap_picks_the_worst_pair_in_either_order():
    # pairs overlap by 50 % and by 0.05 over the 0.15 GHz span of band 2
    wide = {0: curve(1.30e9, 1.40e9, 1.50e9), 1: curve(1.20e9, 1.30e9, 1.40e9), 2: curve(1.10e9, 1.18e9, 1.25e9)}
    assert overlap_min_pct(wide) == (pytest.approx(100 / 3), 2, 1)
    reversed_codes = {0: wide[2], 1: wide[1], 2: wide[0]}
    assert overlap_min_pct(reversed_codes) == (pytest.approx(100 / 3), 0, 1)
    gap = {0: curve(1.25e9, 1.30e9, 1.35e9), 1: curve(1.00e9, 1.10e9, 1.20e9)}
    assert overlap_min_pct(gap)[0] == pytest.approx(-50.0)


def test_overlap_rejects_missing_or_falling_bands():
    with pytest.raises(MeasureError):
        overlap_min_pct({0: curve(1.2e9, 1.3e9, 1.4e9)})
    with pytest.raises(MeasureError):
        overlap_min_pct({0: curve(1.2e9, 1.3e9, 1.4e9), 2: curve(1.0e9, 1.1e9, 1.2e9)})
    with pytest.raises(MeasureError):
        overlap_min_pct({0: curve(1.4e9, 1.3e9, 1.2e9), 1: curve(1.0e9, 1.1e9, 1.2e9)})
    with pytest.raises(MeasureError):
        overlap_min_pct({0: {V_LO: 1.2e9, V_MID: 1.3e9}, 1: curve(1.0e9, 1.1e9, 1.2e9)})


# band choice and drift headroom

def test_nearest_band_needs_cover_and_takes_the_nearest_middle():
    bands = {5: curve(1.30e9, 1.40e9, 1.50e9), 6: curve(1.25e9, 1.33e9, 1.41e9), 7: curve(1.10e9, 1.20e9, 1.30e9)}
    assert nearest_band(bands, 1.344e9) == 6
    assert nearest_band(bands, 1.45e9) == 5
    with pytest.raises(MeasureError):
        nearest_band(bands, 1.6e9)


def test_band_beyond_a_block_in_both_directions_and_both_band_orders():
    # V_mid 1.40, 1.35 and 1.30 GHz, each band +- 5 %
    slower_up = {10: curve(1.33e9, 1.40e9, 1.47e9), 11: curve(1.28e9, 1.35e9, 1.42e9), 12: curve(1.23e9, 1.30e9, 1.37e9)}
    block = {10, 11, 12}
    assert band_beyond(slower_up, block, 1.34e9, 32) is None
    assert band_beyond(slower_up, block, 1.31e9, 32) is None
    assert band_beyond(slower_up, block, 1.29e9, 32) == 13
    assert band_beyond(slower_up, block, 1.42e9, 32) == 9
    faster_up = {10: slower_up[12], 11: slower_up[11], 12: slower_up[10]}
    assert band_beyond(faster_up, block, 1.29e9, 32) == 9
    assert band_beyond(faster_up, block, 1.42e9, 32) == 13


def test_band_beyond_stops_at_the_ends_of_the_code():
    ends = {0: curve(1.33e9, 1.40e9, 1.47e9), 1: curve(1.28e9, 1.35e9, 1.42e9)}
    assert band_beyond(ends, {0, 1}, 1.42e9, 32) is None
    top = {30: ends[0], 31: ends[1]}
    assert band_beyond(top, {30, 31}, 1.30e9, 32) is None


def test_band_beyond_rejects_a_broken_block():
    bands = {10: curve(1.33e9, 1.40e9, 1.47e9), 12: curve(1.23e9, 1.30e9, 1.37e9)}
    with pytest.raises(MeasureError):
        band_beyond(bands, {10, 12}, 1.35e9, 32)
    with pytest.raises(MeasureError):
        band_beyond(bands, {10, 11}, 1.35e9, 32)
    with pytest.raises(MeasureError):
        band_beyond(bands, {10}, 1.35e9, 32)


def test_count_resolution():
    # N = 32: cnt_clk counts 16 * 32 / 4 = 128 per search count
    assert count_resolution(1.536e9) == pytest.approx(1 / 128)


def test_headroom_to_the_nearer_end_less_one_count():
    band = curve(1.30e9, 1.36e9, 1.42e9)
    expected = 100 * (0.044e9 / 1.344e9 - 1 / 112)
    assert headroom_pct(1.344e9, band) == pytest.approx(expected)
    outside = curve(1.35e9, 1.40e9, 1.45e9)
    assert headroom_pct(1.344e9, outside) < 0


def test_drift_headroom_takes_the_worst_direction_in_either_order():
    target = (1.344e9,)
    cold = {10: curve(1.28e9, 1.34e9, 1.40e9), 11: curve(1.20e9, 1.26e9, 1.32e9)}
    hot = {10: curve(1.33e9, 1.39e9, 1.45e9), 11: curve(1.25e9, 1.31e9, 1.37e9)}
    # band 10 picked cold keeps 14 MHz when hot; band 11 picked hot misses by 24 MHz when cold
    value, _, direction, band = drift_headroom_pct(target, cold, hot)
    assert value == pytest.approx(100 * (-0.024e9 / 1.344e9 - 1 / 112))
    assert (direction, band) == ("hot to cold", 11)
    swapped, _, swapped_direction, swapped_band = drift_headroom_pct(target, hot, cold)
    assert swapped == pytest.approx(value)
    assert (swapped_direction, swapped_band) == ("cold to hot", 11)


def test_drift_headroom_rejects_a_band_not_run():
    with pytest.raises(MeasureError):
        drift_headroom_pct((1.344e9,), {3: curve(1.3e9, 1.35e9, 1.4e9)}, {4: curve(1.3e9, 1.35e9, 1.4e9)})


# gain

def test_chord_and_local_gain_of_a_curved_tuning_law():
    # f = f0 (1 + a d + b d^2), d = v - V_MID: local gain f0 (a + 2 b d), chord f0 (a + b (dlo + dhi))
    f0, a, b = 1.3e9, 0.36, 0.4
    law = lambda v: f0 * (1 + a * (v - V_MID) + b * (v - V_MID) ** 2)  # noqa: E731
    points = (V_MID - 0.1, V_MID, V_MID + 0.1)
    tuning = {round(v, 4): law(v) for v in (V_LO, V_HI) + tuple(p + s for p in points for s in (-0.025, 0.025))}
    chord = f0 * (a + b * ((V_LO - V_MID) + (V_HI - V_MID)))
    assert chord_gain(tuning) == pytest.approx(chord)
    ratios = local_chord_ratios(tuning, points, 0.025)
    for point, ratio in zip(points, ratios):
        assert ratio == pytest.approx(f0 * (a + 2 * b * (point - V_MID)) / chord)
    assert ratios[0] < ratios[2]


def test_local_gain_rejects_missing_points_and_a_falling_chord():
    tuning = {V_LO: 1.2e9, V_HI: 1.4e9, 0.55: 1.29e9}
    with pytest.raises(MeasureError):
        local_chord_ratios(tuning, (V_MID,), 0.025)
    with pytest.raises(MeasureError):
        local_chord_ratios({V_LO: 1.4e9, V_HI: 1.2e9, 0.55: 1.3e9, 0.6: 1.29e9}, (V_MID,), 0.025)


# swing

def test_window_swing_of_a_sine_on_a_common_mode():
    # 0.15 V amplitude around 1.6 V: 0.30 V peak-to-peak, whatever the common mode
    time = numpy.linspace(0, 10e-9, 100001)
    wave = 1.6 + 0.15 * numpy.sin(2 * numpy.pi * 1.344e9 * time)
    assert window_swing(time, wave, 2e-9, 2e-9 + 1.8 / 1.344e9) == pytest.approx(0.30, rel=1e-3)


def test_window_swing_only_counts_its_window():
    time = numpy.linspace(0, 20e-9, 200001)
    wave = 1.6 + numpy.where(time < 10e-9, 0.2, 0.1) * numpy.sin(2 * numpy.pi * 1e9 * time)
    assert window_swing(time, wave, 1e-9, 9e-9) == pytest.approx(0.4, rel=1e-3)
    assert window_swing(time, wave, 11e-9, 19e-9) == pytest.approx(0.2, rel=1e-3)


def test_window_swing_rejects_a_stopped_or_drifting_output():
    time = numpy.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        window_swing(time, numpy.full(time.size, 1.6), 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        window_swing(time, 1.5 + 0.01 * time / 1e-9, 1e-9, 9e-9)


def test_window_swing_rejects_an_empty_or_garbled_window():
    time = numpy.linspace(0, 10e-9, 1001)
    wave = 1.6 + 0.15 * numpy.sin(2 * numpy.pi * 1e9 * time)
    with pytest.raises(MeasureError):
        window_swing(time, wave, 9e-9, 1e-9)
    with pytest.raises(MeasureError):
        window_swing(time, wave, 20e-9, 30e-9)
    with pytest.raises(MeasureError):
        window_swing(time, numpy.where(time > 5e-9, numpy.nan, wave), 1e-9, 9e-9)


def test_smallest_swing_in_either_order():
    swings = {("cold", 21): 0.31, ("hot", 15): 0.27, ("tt", 10): 0.29}
    assert smallest_swing(swings) == (pytest.approx(0.27), ("hot", 15))
    assert smallest_swing(dict(reversed(list(swings.items())))) == (pytest.approx(0.27), ("hot", 15))


def test_smallest_swing_rejects_missing_or_garbled_values():
    with pytest.raises(MeasureError):
        smallest_swing({})
    with pytest.raises(MeasureError):
        smallest_swing({"a": 0.3, "b": "wide"})
    with pytest.raises(MeasureError):
        smallest_swing({"a": 0.3, "b": 0.0})


# retries of the shared runner

class FakeCorner:
    def __init__(self, folder):
        self.folder = folder


def fake_runs(monkeypatch, folder, failures, message="doAnalyses: TRAN:  Timestep too small; time = 1e-09"):
    from pllbench import spice
    steps = []

    def run(corner, name, title, body, measures=()):
        steps.append(body)
        if len(steps) <= failures:
            (folder / f"{name}.log").write_text(message)
            raise spice.SimulationError(f"{name}: ngspice failed")
        return "done"

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "RETRIES", 0)
    return spice, steps


def test_run_retried_counts_each_run_tried_again(tmp_path, monkeypatch):
    spice, steps = fake_runs(monkeypatch, tmp_path, 2)
    assert spice.run_retried(FakeCorner(tmp_path), "deck", "* deck", lambda options, scale: scale) == "done"
    assert spice.RETRIES == 2
    assert steps == pytest.approx([1.0, 0.85, 0.85 ** 2])


def test_run_retried_passes_other_failures_without_counting(tmp_path, monkeypatch):
    spice, steps = fake_runs(monkeypatch, tmp_path, 1, "Error: unknown subckt")
    with pytest.raises(spice.SimulationError):
        spice.run_retried(FakeCorner(tmp_path), "deck", "* deck", lambda options, scale: scale)
    assert spice.RETRIES == 0
    assert len(steps) == 1


def test_run_retried_gives_up_after_the_last_options(tmp_path, monkeypatch):
    spice, steps = fake_runs(monkeypatch, tmp_path, 10)
    with pytest.raises(spice.SimulationError):
        spice.run_retried(FakeCorner(tmp_path), "deck", "* deck", lambda options, scale: scale, ("", "rshunt=1e12"))
    assert spice.RETRIES == 1
    assert len(steps) == 2


# band step settling

def test_band_settle_by_the_lines_that_switch_in_either_direction():
    from pllbench.ring import SETTLE_LOW_BITS, SETTLE_LOWEST_BIT, SETTLE_OTHER, band_settle
    assert SETTLE_LOWEST_BIT < SETTLE_LOW_BITS < SETTLE_OTHER
    for previous, band, settle in ((0, 1, SETTLE_LOWEST_BIT), (1, 2, SETTLE_LOW_BITS), (16, 20, SETTLE_LOW_BITS),
                                   (9, 11, SETTLE_LOW_BITS), (3, 4, SETTLE_OTHER), (7, 8, SETTLE_OTHER),
                                   (15, 16, SETTLE_OTHER), (20, 28, SETTLE_OTHER)):
        assert band_settle(previous, band) == settle
        assert band_settle(band, previous) == settle


def test_band_settle_rejects_no_step_and_garbled_codes():
    from pllbench.ring import band_settle
    for previous, band in ((5, 5), (-1, 2), (1.5, 2), (None, 3), ("4", 5), (True, 2)):
        with pytest.raises(MeasureError):
            band_settle(previous, band)


def test_band_sweep_waits_by_the_band_step_and_longer_after_a_vctrl_step():
    import ring
    from pllbench.ring import band_settle
    schedule = ring.band_schedule(ring.Estimate(2.0e9, 0.9e9, 0.1), [10, 9, 11, 16, 15])
    windows = schedule.windows
    assert [band for band, _, _, _ in windows[:5]] == [9, 10, 11, 15, 16]
    assert [vctrl for _, vctrl, _, _ in windows] == [V_LO] * 5 + [V_MID] * 5 + [V_HI] * 5
    assert windows[0][2] == pytest.approx(ring.START)
    for before, after in zip(windows, windows[1:]):
        wait = after[2] - before[3]
        if before[1] != after[1]:
            assert before[0] == after[0] and wait == pytest.approx(ring.LEVEL_SETTLE)
        else:
            assert wait == pytest.approx(band_settle(before[0], after[0]))
    assert windows[1][2] - windows[0][3] == pytest.approx(0.7e-9)
    assert windows[2][2] - windows[1][3] == pytest.approx(0.5e-9)
    assert windows[3][2] - windows[2][3] == pytest.approx(0.7e-9)
    assert windows[4][2] - windows[3][3] == pytest.approx(1e-9)
