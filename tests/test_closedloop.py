"""Closed-loop bench helpers"""

import math
import re
from types import SimpleNamespace
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from pllbench import closedloop  # noqa: E402

PERIOD = 1 / closedloop.REFERENCE_HZ


# trim code from the gain count

def test_trim_code_of_the_nominal_gain():
    count_lo, count_hi = closedloop.gain_count(1.344e9 - 108e6), closedloop.gain_count(1.344e9 + 108e6)
    assert count_hi - count_lo == pytest.approx(72.0)
    assert closedloop.trim_code(28, count_lo, count_hi) == 18


def test_trim_code_halves_with_twice_the_gain():
    assert closedloop.trim_code(32, 0, 144) == 10
    assert closedloop.trim_code(32, 0, 72) == 21


def test_trim_code_is_held_within_the_legal_codes():
    assert closedloop.trim_code(32, 0, 1) == 31
    assert closedloop.trim_code(24, 0, 10000) == 1


@pytest.mark.parametrize("low, high", [(100, 100), (100, 40)])
def test_trim_code_refuses_no_gain_or_negative_gain(low, high):
    with pytest.raises(ValueError):
        closedloop.trim_code(32, low, high)


def test_gain_count_counts_cnt_clk_over_64_cycles():
    assert closedloop.gain_count(1.536e9) == pytest.approx(512.0)


# control voltage of the target

def test_lock_voltage_interpolates_a_rising_curve():
    assert closedloop.lock_voltage([0.35, 0.575, 0.8], [1.4e9, 1.5e9, 1.6e9], 1.55e9) == pytest.approx(0.6875)


def test_lock_voltage_interpolates_a_falling_curve():
    assert closedloop.lock_voltage([0.35, 0.575, 0.8], [1.6e9, 1.5e9, 1.4e9], 1.45e9) == pytest.approx(0.6875)


def test_lock_voltage_uses_the_segment_that_holds_the_target():
    assert closedloop.lock_voltage([0.35, 0.5, 0.8], [1.4e9, 1.5e9, 1.8e9], 1.7e9) == pytest.approx(0.7)


@pytest.mark.parametrize("levels, frequencies, target", [
    ([0.35, 0.8], [1.4e9, 1.6e9], 1.7e9),
    ([0.35, 0.575, 0.8], [1.4e9, 1.6e9, 1.5e9], 1.45e9),
    ([0.35, 0.35], [1.4e9, 1.6e9], 1.5e9),
    ([0.35], [1.4e9], 1.4e9),
    ([0.35, 0.8], [1.4e9, math.nan], 1.5e9),
    ([0.35, 0.8], [1.4e9], 1.5e9),
])
def test_lock_voltage_refuses_bad_curves(levels, frequencies, target):
    with pytest.raises(ValueError):
        closedloop.lock_voltage(levels, frequencies, target)


# divider count

def test_count_error_is_zero_for_one_edge_each():
    ref = numpy.arange(10) * PERIOD
    assert closedloop.count_error(ref, ref + 1e-9) == 0


def test_count_error_sees_a_missing_divider_edge():
    ref = numpy.arange(10) * PERIOD
    div = numpy.delete(ref + 1e-9, 4)
    assert closedloop.count_error(ref, div) == 1


def test_count_error_sees_an_extra_divider_edge():
    ref = numpy.arange(10) * PERIOD
    div = numpy.sort(numpy.append(ref + 1e-9, ref[4] + 5e-9))
    assert closedloop.count_error(ref, div) == -1


def test_count_error_ignores_edges_outside_the_span():
    ref = numpy.arange(10) * PERIOD
    div = numpy.concatenate([[-PERIOD], ref + 1e-9, [ref[-1] + PERIOD]])
    assert closedloop.count_error(ref, div) == 0


@pytest.mark.parametrize("ref, div", [([0.0], [0.0]), ([0.0, 1e-9, 0.5e-9], [0.0]), ([0.0, PERIOD], [PERIOD, 0.0])])
def test_count_error_refuses_garbled_edges(ref, div):
    with pytest.raises(ValueError):
        closedloop.count_error(ref, div)


# direction of the correction

def test_slow_ring_with_a_lagging_divider_must_raise_vctrl():
    assert closedloop.required_direction(-0.01, 1e-9, 1) == 1
    assert closedloop.wrong_direction(1, 2e-3) == 0
    assert closedloop.wrong_direction(1, -2e-3) == 1


def test_fast_ring_with_a_leading_divider_must_lower_vctrl():
    assert closedloop.required_direction(0.01, -1e-9, 1) == -1
    assert closedloop.wrong_direction(-1, -2e-3) == 0
    assert closedloop.wrong_direction(-1, 2e-3) == 1


def test_falling_gain_reverses_the_direction():
    assert closedloop.required_direction(-0.01, 1e-9, -1) == -1
    assert closedloop.required_direction(0.01, -1e-9, -1) == 1


def test_either_error_alone_sets_the_direction():
    assert closedloop.required_direction(-0.006, 0.0, 1) == 1
    assert closedloop.required_direction(0.0, -0.6e-9, 1) == -1


def test_errors_below_their_least_size_do_not_vote():
    assert closedloop.required_direction(-0.008, -0.4e-9, 1) == 1
    assert closedloop.required_direction(0.004, 0.7e-9, 1) == 1
    assert closedloop.required_direction(0.004, -0.7e-9, 1) == -1


@pytest.mark.parametrize("frequency, phase", [(-0.01, -1e-9), (0.01, 1e-9)])
def test_errors_that_ask_for_opposite_corrections_are_refused(frequency, phase):
    with pytest.raises(ValueError):
        closedloop.required_direction(frequency, phase, 1)


def test_an_error_too_small_to_judge_is_refused():
    with pytest.raises(ValueError):
        closedloop.required_direction(-0.004, 0.4e-9, 1)


@pytest.mark.parametrize("frequency, phase, gain", [(math.nan, 1e-9, 1), (-0.01, 1e-9, 0), ("-0.01", 1e-9, 1)])
def test_required_direction_refuses_garbled_inputs(frequency, phase, gain):
    with pytest.raises(ValueError):
        closedloop.required_direction(frequency, phase, gain)


@pytest.mark.parametrize("required, change", [(0, 1e-3), (1, 0.0), (1, math.nan), (2, 1e-3)])
def test_wrong_direction_refuses_undecided_inputs(required, change):
    with pytest.raises(ValueError):
        closedloop.wrong_direction(required, change)


# reference source

def edge_times(text):
    """Rising edges of the reference PWL, where it leaves 0 for vdd."""
    points = re.findall(r"([\d.]+)n \{(\d)\*vdd\}", text)
    times = [(float(time), int(level)) for time, level in points]
    return [time for (time, level), (_, before) in zip(times[1:], times[:-1]) if level == 1 and before == 0]


def test_reference_with_an_early_edge_starts_regular_edges_after_the_delay():
    text = closedloop.reference(3.0, 2.0, 120.0)
    edges = edge_times(text)
    period = PERIOD * 1e9
    assert edges[0] == pytest.approx(2.1, abs=1e-3)
    assert edges[1] == pytest.approx(2.0 + period / 2 + 3.0 + 0.1, abs=1e-3)
    assert numpy.diff(edges[1:]) == pytest.approx(period, abs=1e-3)


def test_reference_fills_a_long_gap_before_the_regular_edges():
    text = closedloop.reference(15.0, 2.0, 120.0)
    edges = edge_times(text)
    period = PERIOD * 1e9
    regular = 2.0 + period / 2 + 15.0 + 0.1
    assert edges[1] == pytest.approx((2.0 + regular - 0.1) / 2 + 0.1, abs=1e-3)
    assert edges[2] == pytest.approx(regular, abs=1e-3)
    assert max(numpy.diff(edges[:3])) <= 0.75 * period + 1e-3


def test_plain_reference_is_a_pulse_with_the_delay():
    text = closedloop.reference(4.5)
    assert "PULSE(0 {vdd} 4.5000n" in text and "20.8333n" in text


# control pins

def test_static_pins_share_the_level_buffers():
    lines, nets = closedloop.drivers({"band0": 1, "band1": 0, "pump_en": [(0.0, 0), (150.0, 1)]})
    assert nets == {"band0": "level_high", "band1": "level_low", "pump_en": "pump_en"}
    assert "PWL(0 {0*vdd} 150.0000n {0*vdd} 150.0500n {1*vdd})" in lines


def test_setting_codes_reach_their_pins():
    levels = closedloop.Setting(ratio=28, band=11, trim=18, vctrl=0.6).levels()
    assert [levels[f"band{bit}"] for bit in range(5)] == [1, 1, 0, 1, 0]
    assert [levels[f"trim{bit}"] for bit in range(5)] == [0, 1, 0, 0, 1]
    assert (levels["sel1"], levels["sel0"]) == (0, 1)


# oscillator deck

def test_oscillator_loads_the_output_converter_with_an_inverter():
    nets = {"bias_en": "level_high", "reg_en": "level_high", "reg_fast": "level_high", "ref_idle": "level_low"}
    nets |= {f"band{bit}": "level_low" for bit in range(5)}
    text = closedloop.oscillator(nets, [], held=0.575)
    assert "Xload_out out_n clk_int vdd 0 sg13g2_inv_4" in text
    assert "pll_outbuf" not in text and "clk_out" not in text


def test_oscillator_with_enable_drives_the_output_buffer_into_the_tree():
    nets = {"bias_en": "level_high", "reg_en": "level_high", "reg_fast": "level_high", "ref_idle": "level_low"}
    nets |= {f"band{bit}": "level_low" for bit in range(5)}
    text = closedloop.oscillator(nets, [], held=0.575, enable="out_en")
    assert "Xoutbuf vdd 0 clk_int out_en clk_out pll_outbuf" in text
    assert "Cload_tree clk_out 0 200f" in text
    assert "Xload_out" not in text


# band law

LEVELS = [0.35, 0.4625, 0.575, 0.6875, 0.8]


def law(band, level, slope=0.045):
    """A ring that obeys the band law exactly."""
    return (1.8e9 + 0.8e9 * level) / (1 + slope * band)


def curves(bands, slope=0.045):
    return {band: {level: law(band, level, slope) for level in LEVELS} for band in bands}


def test_band_fit_from_the_end_bands_gives_the_middle_band():
    fit = closedloop.BandFit(curves([0, 31]))
    assert fit.frequency(16, 0.575) == pytest.approx(law(16, 0.575), rel=1e-9)
    assert fit.frequency(5, 0.8) == pytest.approx(law(5, 0.8), rel=1e-9)


def test_band_fit_error_is_the_worst_band_and_level():
    fit = closedloop.BandFit(curves([0, 31]))
    measured = curves([8, 16])
    measured[16][0.4625] *= 1.02
    measured[8][0.8] /= 1.01
    error, band, level = fit.worst_error(measured)
    assert error == pytest.approx(1 - 1 / 1.02, rel=1e-6)
    assert (band, level) == (16, 0.4625)
    measured[8][0.8] /= 1.03
    error, band, level = fit.worst_error(measured)
    assert (band, level) == (8, 0.8)
    assert error == pytest.approx(1.01 * 1.03 - 1, rel=1e-6)


@pytest.mark.parametrize("given", [
    {0: {0.35: 1e9}},
    {0: {0.35: 1e9}, 31: {0.35: math.nan}},
    {0: {0.35: 1e9}, 31: {0.35: -1e9}},
    {0: {0.35: 1e9}, 40: {0.35: 1e9}},
    {0: {0.35: 1e9}, 31: {0.8: 1e9}},
    {0: {0.35: 1e9}, 31: {}},
    {0: {0.35: 1e9}, 31: {0.35: "1e9"}},
])
def test_band_fit_refuses_garbled_curves(given):
    with pytest.raises(ValueError):
        closedloop.BandFit(given)


def test_ring_table_scales_an_outer_level_by_the_measured_ratio():
    measured = curves([0, 31])
    measured[31][1.2] = measured[31][0.8] * 1.2
    fit = closedloop.BandFit(curves([0, 31]))
    table = closedloop.ring_table(fit, measured, LEVELS + [1.2])
    assert table.shape == (32, 6)
    assert table[31, 5] == pytest.approx(law(31, 0.8) * 1.2)
    assert table[10, 5] == pytest.approx(law(10, 0.8) * 1.2)
    assert table[10, 2] == pytest.approx(law(10, 0.575))


def test_ring_table_refuses_a_level_that_no_band_holds():
    fit = closedloop.BandFit(curves([0, 31]))
    with pytest.raises(ValueError):
        closedloop.ring_table(fit, curves([0, 31]), LEVELS + [1.2])


def test_ring_table_refuses_a_band_that_is_not_monotonic():
    measured = curves([0, 31])
    measured[31][1.2] = measured[31][0.8] * 0.9
    with pytest.raises(ValueError):
        closedloop.ring_table(closedloop.BandFit(curves([0, 31])), measured, LEVELS + [1.2])


def test_nearest_band_at_v_mid():
    table = numpy.array([[law(band, level) for level in LEVELS] for band in range(32)])
    target = law(12, 0.575) * 1.004
    assert closedloop.nearest_band(table, LEVELS, target) == 12
    assert closedloop.nearest_band(table, LEVELS, law(13, 0.575)) == 13


def test_nearest_band_refuses_a_target_outside_every_band():
    table = numpy.array([[law(band, level) for level in LEVELS] for band in range(32)])
    with pytest.raises(ValueError):
        closedloop.nearest_band(table, LEVELS, 5e9)
    with pytest.raises(ValueError):
        closedloop.nearest_band(table[:, :4], LEVELS[:4], 1.5e9)


# worst of N

def test_worst_picks_the_largest_in_either_order():
    assert closedloop.worst({24: 9.0, 28: 9.5, 32: 10.0}) == (10.0, 32)
    assert closedloop.worst({24: 10.0, 28: 9.5, 32: 9.0}) == (10.0, 24)


def test_worst_picks_the_smallest_in_either_order():
    assert closedloop.worst({24: 1.6, 28: 2.0, 32: 2.4}, larger=False) == (1.6, 24)
    assert closedloop.worst({24: 2.4, 28: 2.0, 32: 1.6}, larger=False) == (1.6, 32)


@pytest.mark.parametrize("values", [{}, {24: math.nan, 28: 1.0}, {24: "1.0"}, None])
def test_worst_refuses_garbled_values(values):
    with pytest.raises(ValueError):
        closedloop.worst(values)


# model against a run

def test_response_error_is_the_largest_difference_over_the_largest_error():
    reference = [1e-9, 0.6e-9, 0.2e-9, -0.1e-9]
    model = [1e-9, 0.5e-9, 0.3e-9, 0.15e-9, 0.0]
    assert closedloop.response_error_pct(reference, model) == pytest.approx(25.0)


def test_response_error_scales_with_the_largest_error_of_either_sign():
    assert closedloop.response_error_pct([-2e-9, -1e-9], [-2e-9, -0.8e-9]) == pytest.approx(10.0)


@pytest.mark.parametrize("reference, model", [
    ([1e-9, 0.5e-9, 0.2e-9], [1e-9, 0.5e-9]),
    ([0.0, 0.0], [0.0, 0.0]),
    ([1e-9, math.nan], [1e-9, 0.5e-9]),
    ([1e-9], [1e-9]),
    ([[1e-9, 0.5e-9]], [1e-9, 0.5e-9]),
])
def test_response_error_refuses_garbled_sequences(reference, model):
    with pytest.raises(ValueError):
        closedloop.response_error_pct(reference, model)


# waveform measures

def test_flag_threshold_in_any_order():
    assert closedloop.flag_threshold([0.2, 0.3, 0.4, 0.5], [0, 0, 1, 1]) == pytest.approx(0.35)
    assert closedloop.flag_threshold([0.5, 0.2, 0.4, 0.3], [1, 0, 1, 0]) == pytest.approx(0.35)


@pytest.mark.parametrize("flags", [[0, 1, 0, 1], [1, 1, 1, 1], [0, 0, 0, 0], [0, 0, 2, 1], [0, 1, 1]])
def test_flag_threshold_refuses_flags_that_do_not_step_once(flags):
    with pytest.raises(ValueError):
        closedloop.flag_threshold([0.2, 0.3, 0.4, 0.5], flags)


def filter_response(frequency, r1, c1, c2):
    omega = 2 * math.pi * frequency
    transfer = 1 / (1 + 1j * omega * r1 * c1)
    return 1j * omega * c2 + 1j * omega * c1 * transfer, transfer


@pytest.mark.parametrize("frequency", [1e5, 3.3e5, 1e6])
def test_filter_values_from_the_impedance(frequency):
    current, transfer = filter_response(frequency, 12e3, 40e-12, 2.5e-12)
    r1, c1, c2 = closedloop.filter_values(frequency, current, transfer)
    assert (r1, c1, c2) == (pytest.approx(12e3), pytest.approx(40e-12), pytest.approx(2.5e-12))


def test_filter_values_refuse_a_leading_vc1_or_garbled_input():
    current, transfer = filter_response(3e5, 12e3, 40e-12, 2.5e-12)
    with pytest.raises(ValueError):
        closedloop.filter_values(3e5, current, transfer.conjugate())
    with pytest.raises(ValueError):
        closedloop.filter_values(3e5, current.conjugate(), transfer)
    with pytest.raises(ValueError):
        closedloop.filter_values(3e5, 1.0, transfer)


def test_rise_constant_of_an_exponential():
    time = numpy.linspace(0, 2e-6, 4001)
    value = numpy.where(time < 0.2e-6, 0.0, 1.8 * (1 - numpy.exp(-(time - 0.2e-6) / 0.1e-6)))
    tau, final = closedloop.rise_constant(time, value, 0.2e-6)
    assert tau == pytest.approx(0.1e-6, rel=0.01)
    assert final == pytest.approx(1.8, rel=1e-6)


def _start_run(ok_delay):
    time = numpy.linspace(0, 3e-6, 30001)
    rail = numpy.where(time < 0.2e-6, 0.0, 1.8 * (1 - numpy.exp(-(time - 0.2e-6) / 0.1e-6)))
    threshold = numpy.full(time.size, 0.965 * 1.8)
    crossing = 0.2e-6 + 0.1e-6 * math.log(1 / (1 - 0.965))
    ok = numpy.where(time < crossing + ok_delay, 0.0, 1.2)
    return time, rail, threshold, ok, crossing


def test_rail_ok_timing_of_a_delayed_comparator():
    print("closedloop: rail_ok's share and rise delay from a rail with a known crossing")
    time, rail, threshold, ok, _ = _start_run(0.5e-6)
    share, rise = closedloop.rail_ok_timing(time, rail, threshold, ok, 0.2e-6, 0.6)
    assert share == pytest.approx(0.965, rel=1e-4)
    assert rise == pytest.approx(0.5e-6, abs=2e-9)
    _, short = closedloop.rail_ok_timing(time, rail, threshold, numpy.where(time < 1.0e-6, 0.0, 1.2), 0.2e-6, 0.6)
    assert short < rise


def test_rail_ok_timing_refuses_an_early_rail_ok():
    print("closedloop: a rail_ok that rises before the rail reaches its threshold fails")
    time, rail, threshold, _, crossing = _start_run(0.0)
    early = numpy.where(time < crossing - 50e-9, 0.0, 1.2)
    with pytest.raises(ValueError, match="before the rail"):
        closedloop.rail_ok_timing(time, rail, threshold, early, 0.2e-6, 0.6)


def test_rail_ok_timing_refuses_garbled_runs():
    print("closedloop: no rise, a threshold above the rail, NaN or short inputs fail")
    time, rail, threshold, ok, _ = _start_run(0.5e-6)
    with pytest.raises(ValueError, match="never rises"):
        closedloop.rail_ok_timing(time, rail, threshold, numpy.zeros(time.size), 0.2e-6, 0.6)
    with pytest.raises(ValueError, match="threshold ends"):
        closedloop.rail_ok_timing(time, rail, threshold * 1.1, ok, 0.2e-6, 0.6)
    broken = rail.copy()
    broken[100] = numpy.nan
    with pytest.raises(ValueError):
        closedloop.rail_ok_timing(time, broken, threshold, ok, 0.2e-6, 0.6)
    with pytest.raises(ValueError):
        closedloop.rail_ok_timing(time, rail[:-1], threshold, ok, 0.2e-6, 0.6)


def test_rise_constant_refuses_a_falling_value():
    time = numpy.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        closedloop.rise_constant(time, 1.8 - time * 1e6, 0)


def test_settle_delay_of_an_exponential():
    time = numpy.linspace(0, 2e-6, 20001)
    value = 10e-6 * (1 - numpy.exp(-time / 0.1e-6))
    assert closedloop.settle_delay(time, value, 0, 0.01) == pytest.approx(0.1e-6 * math.log(100), rel=0.01)


def test_settle_delay_refuses_a_value_still_moving_at_the_end():
    time = numpy.linspace(0, 1e-6, 101)
    value = numpy.where(time < 0.99e-6, 1.0, 2.0)
    with pytest.raises(ValueError):
        closedloop.settle_delay(time, value, 0, 0.01)


# parameter file

TABLE_LEVELS = [0.0] + LEVELS + [1.2]


def parameters():
    """A parameter file in which band 10 reaches every output."""
    def frequency(band, level):
        return (0.75e9 + 1.0e9 * level) * (1 + 0.02 * (10 - band))

    return {
        "source": "schematic",
        "corner": "tt",
        "reference_hz": 48e6,
        "ring": {"bands": list(range(32)), "vctrl_v": list(TABLE_LEVELS),
                 "frequency_hz": [[frequency(band, level) for level in TABLE_LEVELS] for band in range(32)]},
        "pump": {"unit_a": 2.5e-6, "vctrl_v": [0.35, 0.575, 0.8], "codes": [1, 18, 31],
                 "up_a": [[2.5e-6] * 3, [45e-6] * 3, [77e-6] * 3], "down_a": [[2.5e-6] * 3, [45e-6] * 3, [77e-6] * 3],
                 "balance_s": [-1e-12, 0.0, 1e-12], "leakage_a": -1.5e-9},
        "detector": {"reset_overlap_s": 0.66e-9, "window_s": 0.35e-9, "timeout_s": 20e-9},
        "filter": {"r1_ohm": 12e3, "c1_f": 40e-12, "c2_f": 2.5e-12},
        "force_v": {"lo": 0.35, "mid": 0.575, "hi": 0.8},
        "divider": {"restart_residual_s": 3.5e-9},
        "start": {"bias_delay_s": 0.14e-6, "rail_tau_s": 86e-9, "rail_ok_delay_s": 0.24e-6},
    }


def test_parameters_survive_writing_and_reading(tmp_path):
    path = tmp_path / "params.json"
    closedloop.write_parameters(path, parameters())
    assert closedloop.read_parameters(path) == parameters()
    values = parameters() | {"supply": {"rail_ok_share": 0.962, "rail_ok_rise_s": 0.55e-6}}
    closedloop.write_parameters(path, values)
    assert closedloop.read_parameters(path) == values


def garble(change):
    values = parameters()
    change(values)
    return values


GARBLED_PARAMETERS = {
    "source": lambda p: p.update(source="model"),
    "no corner": lambda p: p.pop("corner"),
    "bands": lambda p: p["ring"].update(bands=list(range(31))),
    "rows": lambda p: p["ring"]["frequency_hz"].pop(),
    "short row": lambda p: p["ring"]["frequency_hz"][3].pop(),
    "not monotonic": lambda p: p["ring"]["frequency_hz"][3].reverse(),
    "falling levels": lambda p: p["ring"]["vctrl_v"].reverse(),
    "nan": lambda p: p["pump"]["up_a"][1].__setitem__(1, math.nan),
    "negative current": lambda p: p["pump"]["down_a"][1].__setitem__(1, -45e-6),
    "code": lambda p: p["pump"].update(codes=[0, 18, 31]),
    "text": lambda p: p["filter"].update(r1_ohm="12k"),
    "no section": lambda p: p.pop("detector"),
    "missing key": lambda p: p["start"].pop("rail_tau_s"),
    "force order": lambda p: p["force_v"].update(lo=0.9),
    "zero window": lambda p: p["detector"].update(window_s=0.0),
    "boolean": lambda p: p["divider"].update(restart_residual_s=True),
    "balance short": lambda p: p["pump"].update(balance_s=[0.0, 0.0]),
    "balance nan": lambda p: p["pump"]["balance_s"].__setitem__(1, math.nan),
    "balance beyond 1 ns": lambda p: p["pump"]["balance_s"].__setitem__(1, 2e-9),
    "supply share above 1": lambda p: p.update(supply={"rail_ok_share": 1.2, "rail_ok_rise_s": 0.5e-6}),
    "supply negative rise": lambda p: p.update(supply={"rail_ok_share": 0.96, "rail_ok_rise_s": -1e-9}),
    "supply text": lambda p: p.update(supply={"rail_ok_share": "0.96"}),
    "supply not a section": lambda p: p.update(supply=[0.96]),
}


@pytest.mark.parametrize("name", GARBLED_PARAMETERS)
def test_garbled_parameters_are_refused(tmp_path, name):
    values = garble(GARBLED_PARAMETERS[name])
    with pytest.raises(ValueError):
        closedloop.write_parameters(tmp_path / "params.json", values)
    (tmp_path / "params.json").write_text(__import__("json").dumps(values))
    with pytest.raises(ValueError):
        closedloop.read_parameters(tmp_path / "params.json")


def test_unreadable_or_missing_parameter_files_are_refused(tmp_path):
    (tmp_path / "params.json").write_text('{"source": "schematic",')
    with pytest.raises(ValueError):
        closedloop.read_parameters(tmp_path / "params.json")
    with pytest.raises(ValueError):
        closedloop.read_parameters(tmp_path / "missing.json")


# loop model output

def test_model_figures_skip_progress_text():
    figures = closedloop.model_figures("model: cold start\nsource = schematic\ncold_lock_us = 8.25\nlocked = 1\n",
                                       ["cold_lock_us", "locked"])
    assert figures == {"source": "schematic", "cold_lock_us": 8.25, "locked": 1.0}


@pytest.mark.parametrize("text", [
    "cold_lock_us = 8.25 us\n",
    "cold lock = 8.25\n",
    "cold_lock_us = 8.25\ncold_lock_us = 8.5\n",
    "relock_us = 1.2\n",
    "cold_lock_us = nan\n",
    "cold_lock_us = fast\n",
    "",
])
def test_model_figures_refuse_garbled_or_missing_lines(text):
    with pytest.raises(ValueError):
        closedloop.model_figures(text, ["cold_lock_us"])


FAKE_MODEL = Path(__file__).resolve().parent / "cases" / "fake_model.py"


def test_run_model_reads_the_known_answers(tmp_path):
    path = tmp_path / "params.json"
    closedloop.write_parameters(path, parameters())
    figures = closedloop.run_model(FAKE_MODEL, path, ["cold", 28], tmp_path, "cold", ["cold_lock_us", "band"])
    assert figures["cold_lock_us"] == 9.5 and figures["band"] == 10
    assert "cold_lock_us = 9.5" in (tmp_path / "cold.log").read_text()


def test_run_model_fails_on_an_error_exit_or_a_missing_model(tmp_path):
    path = tmp_path / "params.json"
    closedloop.write_parameters(path, parameters())
    with pytest.raises(ValueError):
        closedloop.run_model(FAKE_MODEL, path, ["nosuchcase", 28], tmp_path, "bad")
    with pytest.raises(ValueError):
        closedloop.run_model(tmp_path / "pll_model", path, ["cold", 28], tmp_path, "missing")
    (tmp_path / "broken.json").write_text("{")
    with pytest.raises(ValueError):
        closedloop.run_model(FAKE_MODEL, tmp_path / "broken.json", ["cold", 28], tmp_path, "broken")


def test_read_step_of_the_fake_model(tmp_path):
    path = tmp_path / "params.json"
    closedloop.write_parameters(path, parameters())
    closedloop.run_model(FAKE_MODEL, path, ["step", 32, 10, 18, 0.55, 1e-9, 1e-7, "step.csv"], tmp_path, "step")
    time, error, vctrl = closedloop.read_step(tmp_path / "step.csv")
    assert time.size == 5
    assert error[:3] == pytest.approx([1e-9, 0.8e-9, 0.64e-9])
    assert vctrl[0] == pytest.approx(0.55)


@pytest.mark.parametrize("text", [
    "time,error,vctrl\n0,1e-9,0.5\n2e-8,1e-9,0.5\n",
    "time_s,error_s,vctrl_v\n0,1e-9,0.5\n",
    "time_s,error_s,vctrl_v\n0,1e-9,0.5\n0,1e-9,0.5\n",
    "time_s,error_s,vctrl_v\n0,1e-9,0.5\n2e-8,nan,0.5\n",
    "time_s,error_s,vctrl_v\n0,1e-9\n2e-8,1e-9\n",
    "time_s,error_s,vctrl_v\n0,1e-9,0.5\n2e-8,lag,0.5\n",
])
def test_read_step_refuses_garbled_files(tmp_path, text):
    (tmp_path / "step.csv").write_text(text)
    with pytest.raises(ValueError):
        closedloop.read_step(tmp_path / "step.csv")


# model bench figures

def test_model_bench_reports_the_worst_of_each_figure_and_its_ratio(tmp_path, capsys, monkeypatch):
    import loop

    path = tmp_path / "params.json"
    closedloop.write_parameters(path, parameters())
    monkeypatch.setattr(loop, "MODEL", FAKE_MODEL)
    found = loop.model_suite(SimpleNamespace(folder=tmp_path), parameters(), path)
    loop.report_model(found)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["cold_lock_us"] == "10" and printed["cold_lock_worst_n"] == "32"
    assert printed["relock_us"] == "1.4" and printed["relock_worst_n"] == "28"
    assert printed["relock_code_changes"] == "1" and printed["relock_code_changes_worst_n"] == "24"
    assert printed["bandwidth_min_mhz"] == "2" and printed["bandwidth_min_n"] == "24"
    assert printed["bandwidth_max_mhz"] == "2.667" and printed["bandwidth_max_n"] == "32"
    assert printed["phase_margin_min_deg"] == "52" and printed["phase_margin_min_n"] == "32"
    assert float(printed["vctrl_lock_n24_v"]) == pytest.approx((1.152e9 - 0.75e9) / 1.0e9, abs=1e-4)


def test_model_bench_gives_no_worst_time_when_a_ratio_does_not_lock(tmp_path, capsys, monkeypatch):
    import loop

    path = tmp_path / "params.json"
    closedloop.write_parameters(path, parameters())
    monkeypatch.setattr(loop, "MODEL", FAKE_MODEL)
    found = loop.model_suite(SimpleNamespace(folder=tmp_path), parameters(), path)
    found[28]["cold"]["locked"] = 0.0
    del found[28]["cold"]["cold_lock_us"]
    found[24]["low"]["locked"] = 0.0
    del found[24]["low"]["relock_code_changes"]
    loop.report_model(found)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert "cold_lock_us" not in printed and "cold_lock_n28_us" not in printed
    assert printed["cold_lock_n24_us"] == "9.000"
    assert "relock_us" not in printed and "relock_low_us" not in printed and "relock_code_changes" not in printed
    assert printed["bandwidth_min_mhz"] == "2"


# pump charge per cycle

def pump_charge(offset_ns, up=40e-6, down=42e-6, overlap_ns=0.66, loss=2e-15):
    """Charge of a pump whose up and down pulses last the offset plus the overlap, less a fixed loss."""
    lag, lead = max(offset_ns, 0.0), max(-offset_ns, 0.0)
    return up * (lag + overlap_ns) * 1e-9 - down * (lead + overlap_ns) * 1e-9 - loss


def test_pulse_charges_give_the_slopes_and_the_balance():
    offsets = (-1.0, -0.5, 0.5, 1.0)
    charges = {(0.575, offset): pump_charge(offset) for offset in offsets}
    up, down, balance = closedloop.pulse_charges(charges, [0.575], offsets)[0.575]
    assert up == pytest.approx(40e-6) and down == pytest.approx(42e-6)
    inner_lead, inner_lag = pump_charge(-0.5), pump_charge(0.5)
    assert balance == pytest.approx((-0.5 - inner_lead / (inner_lag - inner_lead)) * 1e-9, rel=1e-9)
    assert balance == pytest.approx(0.0932e-9, rel=1e-3)


def test_pulse_charges_in_any_order_of_offsets():
    offsets = (1.0, -0.5, 0.5, -1.0)
    charges = {(0.35, offset): pump_charge(offset, up=30e-6, down=20e-6) for offset in offsets}
    up, down, _ = closedloop.pulse_charges(charges, [0.35], offsets)[0.35]
    assert (up, down) == (pytest.approx(30e-6), pytest.approx(20e-6))


@pytest.mark.parametrize("change", ["swap", "missing", "nan", "one side"])
def test_pulse_charges_refuse_garbled_charges(change):
    offsets = (-1.0, -0.5, 0.5, 1.0)
    charges = {(0.575, offset): pump_charge(offset) for offset in offsets}
    if change == "swap":
        charges = {key: -value for key, value in charges.items()}
    elif change == "missing":
        del charges[(0.575, 0.5)]
    elif change == "nan":
        charges[(0.575, -0.5)] = math.nan
    else:
        offsets = (0.25, 0.5, 1.0)
    with pytest.raises(ValueError):
        closedloop.pulse_charges(charges, [0.575], offsets)


def test_effective_pump_scales_each_level_and_keeps_each_balance():
    pump = {"unit_a": 2.5e-6, "vctrl_v": [0.35, 0.575, 0.8], "codes": [1, 18],
            "up_a": [[2.5e-6] * 3, [45e-6] * 3], "down_a": [[2.5e-6] * 3, [45e-6] * 3], "leakage_a": 0.0}
    pulses = {0.35: (36e-6, 45e-6, 30e-12), 0.575: (40.5e-6, 49.5e-6, 60e-12), 0.8: (45e-6, 45e-6, -80e-12)}
    scaled, factors = closedloop.effective_pump(pump, pulses, 18)
    assert scaled["up_a"][0] == pytest.approx([2.0e-6, 2.25e-6, 2.5e-6])
    assert scaled["down_a"][1] == pytest.approx([45e-6, 49.5e-6, 45e-6])
    assert factors[0.575] == (pytest.approx(0.9), pytest.approx(1.1))
    assert scaled["balance_s"] == pytest.approx([30e-12, 60e-12, -80e-12])
    assert pump["up_a"][0] == [2.5e-6] * 3
    assert "balance_s" not in pump


def test_effective_pump_refuses_a_missing_code_or_level():
    pump = {"unit_a": 2.5e-6, "vctrl_v": [0.35, 0.575, 0.8], "codes": [1, 18],
            "up_a": [[2.5e-6] * 3, [45e-6] * 3], "down_a": [[2.5e-6] * 3, [45e-6] * 3], "leakage_a": 0.0}
    pulses = {0.35: (36e-6, 45e-6, 30e-12), 0.575: (40.5e-6, 49.5e-6, 60e-12), 0.8: (45e-6, 45e-6, 80e-12)}
    with pytest.raises(ValueError):
        closedloop.effective_pump(pump, pulses, 31)
    with pytest.raises(ValueError):
        closedloop.effective_pump(pump, {0.575: pulses[0.575]}, 18)


# model build

def test_build_model_returns_what_make_built(tmp_path):
    (tmp_path / "Makefile").write_text("model:\n\tmkdir -p build/model && touch build/model/pll_model\n")
    assert closedloop.build_model(tmp_path) == tmp_path / "build" / "model" / "pll_model"


def test_build_model_refuses_a_failing_make(tmp_path):
    (tmp_path / "Makefile").write_text("model:\n\tfalse\n")
    with pytest.raises(closedloop.LoopError, match="make model failed"):
        closedloop.build_model(tmp_path)


def test_build_model_refuses_a_make_that_builds_nothing(tmp_path):
    (tmp_path / "Makefile").write_text("model:\n\ttrue\n")
    with pytest.raises(closedloop.LoopError, match="did not build"):
        closedloop.build_model(tmp_path)
