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


def test_report_jitter_picks_the_worst_in_both_orders(capsys):
    print("jitter: the worst ratio, whichever order")
    shares = {"share_ring_pct": 60.0, "share_pump_pct": 40.0}
    for low, high in ((24, 32), (32, 24)):
        runs = {low: {"random_jitter_ps": 2.0, **shares}, 28: {"random_jitter_ps": 2.5, **shares},
                high: {"random_jitter_ps": 3.0, **shares}}
        loop.report_jitter(runs)
        out = capsys.readouterr().out
        assert "random_jitter_ps = 3.000" in out
        assert f"random_jitter_worst_n = {high}" in out
        assert "random_jitter_share_ring_pct = 60.00" in out


def test_report_jitter_needs_shares_that_add_up():
    print("jitter: shares that do not add up to 100 % fail")
    with pytest.raises(LoopError):
        loop.report_jitter({32: {"random_jitter_ps": 3.0, "share_ring_pct": 60.0, "share_pump_pct": 30.0}})
    with pytest.raises(LoopError):
        loop.report_jitter({32: {"random_jitter_ps": 3.0}})
