"""Count run schedule of the divider bench"""

import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import divider  # noqa: E402

RUNS = [(24, 22, 1149.0e6), (28, 15, 1349.5e6), (32, 10, 1538.4e6)]


def divider_clock(first_edge, period, high_share, stop):
    """Edges of div_clk from a first edge on, high for high_share of each period."""
    rises = numpy.arange(first_edge, stop, period)
    return rises, rises + high_share * period


def halt_time(plan, rises, falls, clock_falls):
    """When the run's halt fires: after arm_ns, div_clk high and cnt_clk low."""
    for fall in numpy.sort(clock_falls):
        if fall <= plan.arm_ns * 1e-9:
            continue
        since = rises[rises <= fall]
        if since.size and fall < falls[rises <= fall][-1]:
            return fall
    return None


def test_halt_line_watches_div_clk_and_cnt_clk_at_the_corner_vdd():
    print("halt line of N = 24 at vdd 1.2 V and N = 32 at 1.26 V")
    plan = divider.CountRun(24, 22, 1149.0e6, 1.2)
    assert plan.halt() == f"stop when time gt {plan.arm_ns:.3f}n when v(div_clk) gt 0.840 when v(cnt_clk) lt 0.360"
    assert divider.CountRun(32, 10, 1538.4e6, 1.26).halt().endswith("v(div_clk) gt 0.882 when v(cnt_clk) lt 0.378")


@pytest.mark.parametrize("ratio, band, f_mid", RUNS)
def test_arm_lies_past_the_high_phase_of_the_latest_first_edge(ratio, band, f_mid):
    print(f"N = {ratio}: the halt arms after the step plus the longest high phase, before the end")
    plan = divider.CountRun(ratio, band, f_mid, 1.2)
    slowest = min(divider.estimate(f_mid, divider.V_LO), divider.estimate(f_mid, divider.V_HI)) * (1 - divider.SPREAD)
    assert plan.arm_ns >= plan.step_ns + 0.55 * ratio * 1e9 / slowest
    assert plan.step_ns < plan.arm_ns < plan.end_ns


@pytest.mark.parametrize("early_ns", [0.0, 3.0, 6.4, 9.0])
@pytest.mark.parametrize("high_share", [0.46, 0.53])
def test_halt_comes_after_the_second_divider_edge(early_ns, high_share):
    print(f"N = 24: first edge {early_ns} ns before the step, div_clk high {high_share} of a period")
    plan = divider.CountRun(24, 22, 1149.0e6, 1.2)
    period = 24 / divider.estimate(plan.f_mid, divider.V_LO)
    first = plan.step_ns * 1e-9 - early_ns * 1e-9
    rises, falls = divider_clock(first, period, high_share, plan.end_ns * 1e-9)
    clock_period = 4 * period / 24
    clock_falls = numpy.arange(first - 0.15e-9 + 0.5 * clock_period, plan.end_ns * 1e-9, clock_period)
    halt = halt_time(plan, rises, falls, clock_falls)
    assert halt is not None and halt > rises[1]
    assert halt < plan.end_ns * 1e-9


def ended(plan, stop_ns, div_clk, cnt_clk, step=13e-12):
    time = numpy.arange(0.0, stop_ns * 1e-9, step)
    waves = {"time": time, "div_clk": numpy.zeros_like(time), "cnt_clk": numpy.zeros_like(time)}
    waves["div_clk"][-1], waves["cnt_clk"][-1] = div_clk, cnt_clk
    return waves


def test_read_takes_the_end_of_a_halted_run():
    print("a run that halted at 47.9 ns with div_clk high and cnt_clk low")
    plan = divider.CountRun(28, 15, 1349.5e6, 1.2)
    waves = ended(plan, 47.9, 1.2, 0.0)
    plan.read(waves)
    assert plan.stop_ns == pytest.approx(waves["time"][-1] * 1e9)
    assert plan.steady() == [(divider.REFERENCE_NS, plan.step_ns), (plan.step_ns + divider.STEP_SETTLE_NS, plan.stop_ns)]


def test_read_takes_a_run_that_reached_its_end():
    print("a run without a halt, to its scheduled end")
    plan = divider.CountRun(28, 15, 1349.5e6, 1.2)
    plan.read(ended(plan, plan.end_ns + 0.005, 0.0, 1.2, step=1e-12))
    assert plan.stop_ns == pytest.approx(plan.end_ns, abs=0.01)


@pytest.mark.parametrize("stop_ns, div_clk, cnt_clk", [(47.9, 0.0, 0.0), (47.9, 1.2, 1.2), (40.0, 1.2, 0.0)])
def test_read_fails_on_a_run_cut_short(stop_ns, div_clk, cnt_clk):
    print(f"a run that ended at {stop_ns} ns with div_clk {div_clk} V and cnt_clk {cnt_clk} V")
    plan = divider.CountRun(28, 15, 1349.5e6, 1.2)
    with pytest.raises(divider.measure.MeasureError):
        plan.read(ended(plan, stop_ns, div_clk, cnt_clk))


def test_read_fails_without_its_waves():
    print("a table without div_clk")
    plan = divider.CountRun(28, 15, 1349.5e6, 1.2)
    with pytest.raises(KeyError):
        plan.read({"time": numpy.arange(0.0, 47.9e-9, 13e-12)})


def test_deck_keeps_the_transient_and_halts_before_run():
    print("N = 32 deck: the transient runs to the end as before, the halt precedes run")
    plan = divider.CountRun(32, 10, 1538.4e6, 1.2)
    deck = plan.body(["xdiv4.csa"], "", 1.0, "count_32.txt")
    assert f" {plan.end_ns:.3f}n 0 " in deck
    control = deck[deck.index(".control"):].splitlines()
    assert control[2:4] == [plan.halt(), "run"]
    saved = control[1].split()
    assert saved[0] == "save" and saved[1:] == control[4].split()[2:]
    assert {"v(div_clk)", "v(cnt_clk)", "i(vprobe_div4)", "v(xdiv4.csa)"} <= set(saved)
    assert f"{plan.step_ns:.3f}n {divider.V_LO}" in deck and f"{plan.step_ns + 0.2:.3f}n {divider.V_HI}" in deck


def test_band_transient_saves_the_nodes_of_its_expression():
    print("a band deck writes v(o1p)-v(o1n) and must keep both nodes")
    deck = divider.transient("* body", 6.67, 8.23, ["v(o1p)-v(o1n)"], "bands.txt", "", saved=["v(o1p)", "v(o1n)"])
    control = deck[deck.index(".control"):].splitlines()
    assert control[1:3] == ["save v(o1p) v(o1n)", "run"]
    assert control[3] == "wrdata bands.txt v(o1p)-v(o1n)"
