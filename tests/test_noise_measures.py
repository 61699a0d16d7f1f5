"""Measurements of the noise runs"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import loop  # noqa: E402
from pllbench import noise  # noqa: E402
from pllbench.closedloop import LoopError  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402
from pllbench.spice import SimulationError  # noqa: E402

PERIOD = 650e-12


def kicked_crossings(steps, drift=0.0, duty=0.3e-12):
    """Zero crossings of a ring at PERIOD with a duty offset on the falling ones, a slow drift of the
    period and a known time step at every kick of the schedule."""
    kicks, after = noise.kick_schedule(1 / PERIOD)
    count = int((after + 2e-9) / (PERIOD / 2))
    index = numpy.arange(count)
    times = index * PERIOD / 2 + drift * index ** 2 + duty * (index % 2)
    for (centre, _), step in zip(kicks, steps):
        times = times + step * (times > centre)
    return times, (index % 2).astype(float), kicks, after


def test_kick_steps_recover_known_steps_under_drift():
    print("kick steps: known steps with a duty offset and a drifting period")
    truth = numpy.linspace(-2e-12, 1.5e-12, len(noise.kick_schedule(1 / PERIOD)[0]))
    times, falling, kicks, _ = kicked_crossings(truth, drift=2e-18)
    steps = noise.kick_steps(times, falling, kicks, PERIOD)
    assert numpy.max(numpy.abs(steps - truth)) < 5e-15


def test_kick_steps_keep_their_sign():
    print("kick steps: a delay is positive, an advance negative")
    count = len(noise.kick_schedule(1 / PERIOD)[0])
    truth = numpy.zeros(count)
    truth[3], truth[7] = 1e-12, -2e-12
    times, falling, kicks, _ = kicked_crossings(truth)
    steps = noise.kick_steps(times, falling, kicks, PERIOD)
    assert steps[3] == pytest.approx(1e-12, abs=1e-16)
    assert steps[7] == pytest.approx(-2e-12, abs=1e-16)


def test_kick_steps_hold_for_a_kick_midway_between_crossings():
    print("kick steps: a kick midway between crossings whose step carries them across the midpoint")
    kicks, _ = noise.kick_schedule(1 / PERIOD)
    for shift in (-0.002, 0.002):
        truth = numpy.zeros(len(kicks))
        truth[3] = 2 * shift * PERIOD / 2
        times, falling, _, _ = kicked_crossings(truth, duty=0.0)
        # start the crossings so that kick 3 lies just off the midpoint of two of them
        offset = kicks[3][0] - (numpy.floor(kicks[3][0] / (PERIOD / 2)) + 0.5 + shift) * PERIOD / 2
        steps = noise.kick_steps(times + offset, falling, kicks, PERIOD)
        assert numpy.max(numpy.abs(steps - truth)) < 5e-15


def test_kick_steps_fail_on_a_missing_crossing():
    print("kick steps: a missing crossing fails")
    times, falling, kicks, _ = kicked_crossings(numpy.zeros(len(noise.kick_schedule(1 / PERIOD)[0])))
    keep = numpy.ones(times.size, dtype=bool)
    centre = kicks[4][0]
    keep[numpy.flatnonzero(times > centre + 1.5 * PERIOD)[:6]] = False
    with pytest.raises(MeasureError):
        noise.kick_steps(times[keep], falling[keep], kicks, PERIOD)


def test_kick_steps_fail_on_garbled_input():
    print("kick steps: NaN and too short runs fail")
    times, falling, kicks, _ = kicked_crossings(numpy.zeros(len(noise.kick_schedule(1 / PERIOD)[0])))
    broken = times.copy()
    broken[10] = numpy.nan
    with pytest.raises(MeasureError):
        noise.kick_steps(broken, falling, kicks, PERIOD)
    with pytest.raises(MeasureError):
        noise.kick_steps(times[:40], falling[:40], kicks, PERIOD)


def test_kick_phases():
    print("kick phases: a quarter and three quarters of a cycle")
    rises = numpy.arange(10) * PERIOD
    phases = noise.kick_phases(rises, [2.25 * PERIOD, 5.75 * PERIOD])
    assert phases == pytest.approx([0.25, 0.75])
    with pytest.raises(MeasureError):
        noise.kick_phases(rises, [-PERIOD])


def schedule_with(sensitivity):
    """Kicks of the schedule and the steps that a sensitivity function of phase gives them."""
    kicks, _ = noise.kick_schedule(1 / PERIOD)
    phases = numpy.array([(index % noise.KICK_PHASES) / noise.KICK_PHASES for index in range(len(kicks))])
    steps = numpy.array([-charge * sensitivity(phase) for (_, charge), phase in zip(kicks, phases)])
    return kicks, steps, phases


def test_isf_of_a_sine():
    print("isf: a sine of 1 ps/fC peak has 0.707 ps/fC rms")
    kicks, steps, phases = schedule_with(lambda phase: 1e3 * numpy.sin(2 * numpy.pi * phase))
    ordered, sensitivity, mismatch, floor = noise.isf(kicks, steps, phases)
    assert numpy.all(numpy.diff(ordered) > 0)
    assert noise.cycle_rms(ordered, sensitivity) == pytest.approx(1e3 / numpy.sqrt(2), rel=1e-6)
    assert mismatch == pytest.approx(0, abs=1e-9)
    assert floor == 0


def test_isf_reports_nonlinearity_and_floor():
    print("isf: a weaker negative kick and a blank step show up")
    kicks, steps, phases = schedule_with(lambda phase: 1e3 * numpy.cos(2 * numpy.pi * phase))
    charges = numpy.array([charge for _, charge in kicks])
    negative = numpy.flatnonzero(charges < 0)
    steps[negative[0]] *= 0.8
    steps[numpy.flatnonzero(charges == 0)] = [30e-15, -40e-15]
    _, _, mismatch, floor = noise.isf(kicks, steps, phases)
    assert mismatch == pytest.approx(0.2, rel=1e-6)
    assert floor == pytest.approx(numpy.sqrt((30e-15 ** 2 + 40e-15 ** 2) / 2), rel=1e-9)


def test_isf_needs_every_kind_of_slot():
    print("isf: without blank slots it fails")
    kicks, steps, phases = schedule_with(lambda phase: 1e3)
    kept = [index for index, (_, charge) in enumerate(kicks) if charge != 0]
    with pytest.raises(MeasureError):
        noise.isf([kicks[index] for index in kept], steps[kept], phases[kept])
    with pytest.raises(MeasureError):
        noise.isf(kicks, steps[:-1], phases)


def test_cycle_rms_rejects_unordered_phases():
    print("cycle rms: phases out of order fail")
    with pytest.raises(MeasureError):
        noise.cycle_rms([0.0, 0.5, 0.25, 0.75], [1, 2, 3, 4])
    with pytest.raises(MeasureError):
        noise.cycle_rms([0.0, 0.25, 0.5], [1, 2, 3])


def test_sensitivities_solve_the_steps():
    print("sensitivities: three steps that each move all nodes")
    gains = numpy.array([2.4e9, -3.9e9, 5e7])
    moves = numpy.array([[4e-3, -0.2e-3, -1.3e-3], [0.5e-3, 9e-3, -1.7e-3], [-2e-3, 1.4e-3, -22e-3]])
    assert noise.sensitivities(moves @ gains, moves) == pytest.approx(gains, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.sensitivities(moves @ gains, moves[:, [0, 0, 2]])
    with pytest.raises(MeasureError):
        noise.sensitivities((moves @ gains)[:2], moves)


def test_window_period_and_mean():
    print("window period: a 650 ps ring, window mean of a ramp")
    times = numpy.arange(40) * PERIOD / 2
    falling = numpy.arange(40) % 2
    assert noise.window_period(times, falling, 2e-9, 10e-9) == pytest.approx(PERIOD, rel=1e-9)
    time = numpy.linspace(0, 1e-9, 101)
    assert noise.window_mean(time, 2 * time / 1e-9, 0, 1e-9) == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        noise.window_period(times, falling, 2e-9, 2.5e-9)


def test_time_weights():
    print("time weights: a triangle spends equal time near each of five points")
    time = numpy.linspace(0, 1, 100001)
    wave = 2 * numpy.abs(2 * (time % 1) - 1) - 1
    weights = noise.time_weights(time, wave, [-1, -0.5, 0, 0.5, 1])
    assert weights == pytest.approx([0.125, 0.25, 0.25, 0.25, 0.125], abs=1e-3)
    assert weights.sum() == pytest.approx(1)


def test_positive_density():
    print("densities: NaN, zero or negative noise fails")
    assert noise.positive_density("ok", [1e-24, 2e-24]) == pytest.approx([1e-24, 2e-24])
    for bad in ([1e-24, numpy.nan], [1e-24, 0.0], [-1e-24, 1e-24], []):
        with pytest.raises(noise.NoiseError):
            noise.positive_density("bad", bad)


def test_read_density_squares_the_spectrum(tmp_path):
    print("densities: the square of the ngspice spectrum")
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.0e4  2.0e-12\n 1.0e5  1.0e-12\n")
    frequencies, density = noise.read_density(path, "test")
    assert frequencies == pytest.approx([1e4, 1e5])
    assert density == pytest.approx([4e-24, 1e-24])
    path.write_text(" 1.0e4  nan\n")
    with pytest.raises(noise.NoiseError):
        noise.read_density(path, "test")


def test_stage_lines_come_from_the_ring():
    print("stage: eight stage devices and the band parts of o1p and o1n")
    lines = noise.stage_lines("rail_hold", [1, 0, 1, 0, 0])
    names = [line.split()[0] for line in lines]
    assert {"XQs1p", "XQs1n", "XQx1p", "XQx1n", "XRl1p", "XRl1n", "XMs1", "XMx1"} <= set(names)
    assert sum(name.endswith("_o1p") for name in names) == sum(name.endswith("_o1n") for name in names) == 16
    switch = next(line for line in lines if line.startswith("XMb0_o1p"))
    assert " level_high " in switch
    assert " 0 0 0 " in next(line for line in lines if line.startswith("XMb1_o1p"))
    assert "drain_s hold_a" in next(line for line in lines if line.startswith("XMs1"))


def model_noise(jitter, shares):
    """Figures of the model's noise command with the shares given and five named devices."""
    figures = {"random_jitter_ps": jitter}
    for group, share in shares.items():
        figures |= {f"share_{group}_pct": share, f"dbc_100khz_{group}": -100.0, f"dbc_1mhz_{group}": -110.0}
    for rank in range(1, 6):
        figures |= {f"device_{rank}": f"xvtoi.xm{rank}", f"device_{rank}_pct": 10.0 - rank}
    return figures


def test_report_jitter_picks_the_worst_in_both_orders(capsys):
    print("jitter: the worst ratio, whichever order")
    shares = {"ring_stages": 60.0, "pump": 40.0}
    for low, high in ((24, 32), (32, 24)):
        runs = {low: model_noise(2.0, shares), 28: model_noise(2.5, shares), high: model_noise(3.0, shares)}
        loop.report_jitter(runs)
        out = capsys.readouterr().out
        assert "random_jitter_ps = 3.000" in out
        assert f"random_jitter_worst_n = {high}" in out
        assert "random_jitter_share_ring_stages_pct = 60.00" in out
        assert "random_jitter_ring_stages_dbc_1mhz = -110.00" in out
        assert "xvtoi.xm1 9.0 %" in out


def test_report_jitter_needs_shares_that_add_up():
    print("jitter: shares that do not add up to 100 %, unknown groups or unnamed devices fail")
    with pytest.raises(LoopError):
        loop.report_jitter({32: model_noise(3.0, {"ring_stages": 60.0, "pump": 30.0})})
    with pytest.raises(LoopError):
        loop.report_jitter({32: {"random_jitter_ps": 3.0}})
    with pytest.raises(LoopError):
        loop.report_jitter({32: model_noise(3.0, {"ring": 60.0, "pump": 40.0})})
    unnamed = model_noise(3.0, {"ring_stages": 60.0, "pump": 40.0})
    del unnamed["device_5"]
    with pytest.raises(LoopError):
        loop.report_jitter({32: unnamed})


# Devices of a noise plot

def noise_plot(path, vectors, frequencies=(1e4, 1e5)):
    """An ngspice ASCII noise plot of the vectors given, by name."""
    names = ["frequency"] + list(vectors)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.6e}")
        lines += [f"\t{values[point]:.6e}" for values in vectors.values()]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_device_densities_add_the_primitives_of_each_instance(tmp_path):
    print("devices: an instance's primitives add up, its sources do not count twice")
    vectors = {
        "onoise_spectrum": [26 ** 0.5, 13 ** 0.5],
        "onoise_n.xvtoi.xmdb.nsg13_lv_nmos": [3.0, 2.0],
        "onoise_n.xvtoi.xmdb.nsg13_lv_nmos_flicker": [2.9, 1.0],
        "onoise_n.xvtoi.xmdb.nsg13_lv_nmos_idid": [0.5, 1.7],
        "onoise_d.xbias.xirep.xdnwpsub.douter": [4.0, 3.0],
        "onoise_d.xbias.xirep.xdnwpsub.douter_id": [4.0, 3.0],
        "onoise_n.xvtoi.xrs.nr1": [1.0, 0.0],
        "onoise_n.xvtoi.xrs.nr1_body thermal noise": [1.0, 0.0],
    }
    frequencies, read = noise.read_noise_plot(noise_plot(tmp_path / "plot.txt", vectors))
    assert frequencies == pytest.approx([1e4, 1e5])
    devices = noise.device_densities(read, 2)
    assert set(devices) == {"xvtoi.xmdb", "xbias.xirep", "xvtoi.xrs"}
    assert devices["xvtoi.xrs"] == pytest.approx([1.0, 0.0])
    assert devices["xvtoi.xmdb"] == pytest.approx([9.0, 4.0])
    assert devices["xbias.xirep"] == pytest.approx([16.0, 9.0])
    assert noise.device_densities(read, 1).keys() == {"xvtoi", "xbias"}


def test_device_densities_must_add_up_to_the_total(tmp_path):
    print("devices: a total that the devices miss, or no devices at all, fails")
    vectors = {"onoise_spectrum": [5.0, 5.0], "onoise_n.xvtoi.xmdb.nsg13_lv_nmos": [3.0, 3.0]}
    with pytest.raises(noise.NoiseError):
        noise.device_densities(noise.read_noise_plot(noise_plot(tmp_path / "plot.txt", vectors))[1], 2)
    with pytest.raises(noise.NoiseError):
        noise.device_densities({"onoise_spectrum": numpy.ones(2)}, 2)


def test_read_noise_plot_fails_on_a_missing_or_garbled_file(tmp_path):
    print("noise plot: a missing, cut or garbled file fails")
    with pytest.raises(noise.NoiseError):
        noise.read_noise_plot(tmp_path / "absent.txt")
    path = noise_plot(tmp_path / "plot.txt", {"onoise_spectrum": [1.0, 2.0]})
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(path.read_text().splitlines()[:-1]))
    with pytest.raises(noise.NoiseError):
        noise.read_noise_plot(cut)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("No. Points: 2", "No. Points: two"))
    with pytest.raises(noise.NoiseError):
        noise.read_noise_plot(garbled)


def test_device_names_and_groups():
    print("devices: names from vectors, and the group of each")
    assert noise.device_name("onoise_n.xvtoi.xmdb.nsg13_lv_nmos", 2) == "xvtoi.xmdb"
    assert noise.device_name("onoise_d.xbias.xirep.xdnwpsub.doutcaparea", 2) == "xbias.xirep"
    assert noise.device_name("onoise_q.xqs1p.q1", 1) == "xqs1p"
    assert noise.device_name("onoise_r.rload", 2) == "rload"
    with pytest.raises(noise.NoiseError):
        noise.device_name("onoise_n", 2)
    assert noise.device_group("xvtoi.xmdb") == "tail_diodes"
    assert noise.device_group("xvtoi.xmps1") == "split_pair"
    assert noise.device_group("xvtoi.xmpf") == "reference_mirror"
    assert noise.device_group("xbias.xr1") == "bias_cell"
    assert noise.device_group("xreg.xmfol") == "rail"
    assert noise.device_group("xdiv4.xm1") == "other"


def test_grouped_sources_keep_large_devices_and_sum_the_rest():
    print("devices: small devices of a group become one source, large ones stay by name")
    total = numpy.array([1.0, 1.0])
    densities = {"xvtoi.xmdb": numpy.array([0.5, 0.1]), "xvtoi.xmda": numpy.array([1e-6, 2e-4]),
                 "xbias.xr1": numpy.array([1e-6, 1e-6]), "xbias.xq1": numpy.array([2e-6, 2e-6])}
    groups = {name: noise.device_group(name) for name in densities}
    sources, owners = noise.grouped_sources(densities, groups, total)
    assert set(sources) == {"xvtoi.xmdb", "xvtoi.xmda", "bias_cell.rest"}
    assert sources["bias_cell.rest"] == pytest.approx([3e-6, 3e-6])
    assert owners["bias_cell.rest"] == "bias_cell"
    with pytest.raises(noise.NoiseError):
        noise.grouped_sources(densities, groups | {"xbias.xq1": "bias"}, total)


# Refresh of the hold

def test_sampled_hold_integrates_the_switch_noise_to_kt_over_c():
    print("refresh: the switch path's thermal noise alone gives kT/C on the hold")
    reference, pulse, hold, temperature = 48e6, 3e-9, 4e-12, 27.0
    gate = numpy.array([1e4, 5e9])
    frequencies = numpy.linspace(1.0, reference / 2 * 0.999, 20001)
    expected = noise.BOLTZMANN * (temperature + 273.15) / hold
    for update in (0.025, 0.05):
        density = noise.sampled_hold_density(frequencies, gate, numpy.full(2, 1e-40), update, pulse, hold, temperature, reference)
        variance = numpy.trapezoid(density, frequencies)
        assert variance == pytest.approx(expected, rel=0.03)
    slow = noise.sampled_hold_density([1e4], gate, numpy.full(2, 1e-40), 0.025, pulse, hold, temperature, reference)
    fast = noise.sampled_hold_density([1e4], gate, numpy.full(2, 1e-40), 0.05, pulse, hold, temperature, reference)
    # a faster update means a smaller path resistance, so less density for the same kT/C
    assert float(fast[0] / slow[0]) == pytest.approx(numpy.log(1 - 0.025) / numpy.log(1 - 0.05), rel=0.01)


def test_sampled_hold_folds_a_white_setpoint():
    print("refresh: a white setpoint folds to S / (rate * pulse) at low frequency")
    reference, pulse = 48e6, 3e-9
    gate = numpy.geomspace(1e4, 20e9, 200)
    quiet = noise.sampled_hold_density([1e4], gate, numpy.full(200, 1e-40), 0.025, pulse, 4e-12, 27.0, reference)
    loud = noise.sampled_hold_density([1e4], gate, numpy.full(200, 1e-15), 0.025, pulse, 4e-12, 27.0, reference)
    assert (loud[0] - quiet[0]) == pytest.approx(1e-15 / (reference * pulse), rel=0.02)


def test_sampled_hold_refuses_bad_inputs():
    print("refresh: an update outside 0 to 1, a negative pulse or a frequency above half the rate fail")
    gate, density = numpy.array([1e4, 1e9]), numpy.full(2, 1e-15)
    for update, pulse, frequency in ((0.0, 3e-9, 1e4), (1.0, 3e-9, 1e4), (0.02, -3e-9, 1e4), (0.02, 3e-9, 30e6)):
        with pytest.raises(noise.NoiseError):
            noise.sampled_hold_density([frequency], gate, density, update, pulse, 4e-12, 27.0, 48e6)
    with pytest.raises(noise.NoiseError):
        noise.sampled_hold_density([1e4], gate, numpy.array([1e-15, -1e-15]), 0.02, 3e-9, 4e-12, 27.0, 48e6)


def test_refresh_update_reads_the_decay_in_both_signs():
    print("refresh: the decay per refresh from samples with a settling tail and a step")
    index = numpy.arange(49)
    for ratio, step, tail in ((0.975, 10e-3, -4e-3), (0.96, -10e-3, 6e-3)):
        samples = 2.64 + tail * ratio ** index + numpy.where(index > 24, step * ratio ** (index - 24), 0.0)
        assert noise.refresh_update(samples, 24, step) == pytest.approx(1 - ratio, rel=1e-3)


def test_refresh_update_refuses_short_or_flat_runs():
    print("refresh: too few samples, no step or no decay fail")
    index = numpy.arange(49)
    samples = 2.64 + numpy.where(index > 24, 0.01 * 0.975 ** (index - 24), 0.0)
    with pytest.raises(MeasureError):
        noise.refresh_update(samples[:28], 24, 0.01)
    with pytest.raises(MeasureError):
        noise.refresh_update(samples, 24, 0.0)
    flat = 2.64 + numpy.where(index > 24, 0.01, 0.0)
    with pytest.raises(MeasureError):
        noise.refresh_update(flat, 24, 0.01)


# Input capacitance of the V-to-I

def test_input_capacitance_from_one_ac_point(tmp_path):
    print("input capacitance: 0.59 pF from the current at 1 MHz, whichever sign the current has")
    for sign in (-1.0, 1.0):
        path = tmp_path / f"point{sign:+.0f}.txt"
        path.write_text(f" 1.000000e+06 {sign * 2 * numpy.pi * 1e6 * 0.59e-12:.6e}\n")
        assert loop.input_capacitance(path) == pytest.approx(0.59e-12, rel=1e-5)


def test_input_capacitance_refuses_bad_files(tmp_path):
    print("input capacitance: a missing file, two points or an absurd value fail")
    with pytest.raises(SimulationError):
        loop.input_capacitance(tmp_path / "absent.txt")
    two = tmp_path / "two.txt"
    two.write_text(" 1.0e6 3.7e-6\n 2.0e6 7.4e-6\n")
    with pytest.raises(LoopError):
        loop.input_capacitance(two)
    large = tmp_path / "large.txt"
    large.write_text(f" 1.0e6 {2 * numpy.pi * 1e6 * 1e-9:.6e}\n")
    with pytest.raises(LoopError):
        loop.input_capacitance(large)
