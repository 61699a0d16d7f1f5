"""Divider bench"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pllbench.spice import Corner, SimulationError, cpu_seconds, fail, read_table, run, say  # noqa: E402
from pllbench.stress import StressError, lv_devices, nodes_to_save, worst_stress  # noqa: E402

BENCH = "divider"
RAIL = 1.8
F_MAIN = 1.536e9
SWING_MAIN = 0.4  # V, single-ended peak-to-peak of the ring stand-in
RAMP = 5e-9
BIAS_DELAY = 2e-9  # bias currents lag the supplies
SETTLE = 12e-9
STOP_MAIN = 24e-9

# Sweep: the lowest swing the ring gives, one step per frequency, fast start
SWING_LOW = 0.3
SWEEP = ((2.1e9, 12e-9), (2.6e9, 6e-9), (3.1e9, 6e-9))
SWEEP_RAMP = 2e-9
SWEEP_SETTLE = 5.5e-9
SWEEP_GUARD = 1e-9  # output periods this close after a step are not judged

JUDGED = ("pll_div4", "pll_cml2cmos")
SIGNALS = ["rp", "rn", "q4p", "q4n", "cnt_clk", "clk_int", "div_clk",
           "i(vrail_div)", "i(vrail_conv)", "i(vrail_out)", "i(vdd_conv)", "i(vdd_out)", "i(vdd_m)"]


def base_drive(steps, low, high):
    """PWL points of a trapezoid clock, edges a quarter period long, through (frequency, duration) steps."""
    points, start = [], 0.0
    for frequency, duration in steps:
        period = 1.0 / frequency
        for cycle in range(int(round(duration * frequency))):
            edge = start + cycle * period
            points += [(edge, low), (edge + period / 4, high), (edge + period / 2, high), (edge + 3 * period / 4, low)]
        start += round(duration * frequency) * period
    points.append((start, low))
    return " ".join(f"{time * 1e9:.5f}n {volts:.3f}" for time, volts in points), start


def deck_body(steps, swing, ramp, bias_delay, nodes, table):
    """Ring stand-in, the cells under test with their loads, and the saved nodes."""
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    positive, stop = base_drive(steps, 0.8, 1.2)
    negative, _ = base_drive(steps, 1.2, 0.8)
    tail = swing / 400.0
    saved = [f"v({name})" if not name.startswith("i(") else name for name in SIGNALS] + [f"v({node})" for node in nodes]
    save_lines = "\n".join(f".save {word}" for word in saved)
    return f"""
.include "{stdcells}"
.option method=trap

* supplies, one source per cell for its current
* The rail is 1.8 V from pll_reg in the product; a fixed source stands in here.
Vrail_ring vrail_ring 0 PWL(0 0 {ramp} {RAIL})
Vrail_div vrail_div 0 PWL(0 0 {ramp} {RAIL})
Vrail_conv vrail_conv 0 PWL(0 0 {ramp} {RAIL})
Vrail_out vrail_out 0 PWL(0 0 {ramp} {RAIL})
Vdd_conv vdd_conv 0 PWL(0 0 {ramp} {{vdd}})
Vdd_out vdd_out 0 PWL(0 0 {ramp} {{vdd}})
Vdd_m vdd_m 0 PWL(0 0 {ramp} {{vdd}})
Vdd_drv vdd_drv 0 PWL(0 0 {ramp} {{vdd}})

* bias currents
* Ideal 25 uA sources stand in for pll_bias (iref_div, iref_conv, iref_outconv).
Ib_div 0 ib_div PWL(0 0 {bias_delay} 0 {bias_delay + ramp} 25u)
Ib_conv 0 ib_conv PWL(0 0 {bias_delay} 0 {bias_delay + ramp} 25u)
Ib_out 0 ib_out PWL(0 0 {bias_delay} 0 {bias_delay + ramp} 25u)

* ring stage stand-in
* An npn13G2 pair with rppd loads on the rail, as in the ring, so the clock has the ring's source impedance.
* Its base drive has edges a quarter period long, and its tail sets the swing.
Vbp bp 0 PWL({positive})
Vbn bn 0 PWL({negative})
XQrp rn bp rtail 0 npn13G2 Nx=2
XQrn rp bn rtail 0 npn13G2 Nx=2
Itail rtail 0 PWL(0 0 {ramp} {tail})
XRrp vrail_ring rp 0 rppd w=1u l=1.4u b=0
XRrn vrail_ring rn 0 rppd w=1u l=1.4u b=0
* next ring stage and band capacitors
Cring_p rp 0 20f
Cring_n rn 0 20f

* cells under test
Xdiv4 vrail_div 0 ib_div rp rn q4p q4n pll_div4
Xconv vrail_conv vdd_conv 0 ib_conv q4p q4n cnt_clk pll_cml2cmos
Xoutconv vrail_out vdd_out 0 ib_out rp rn clk_int pll_cml2cmos

* divide-by-M as the load of cnt_clk, M = 8
Vsel0 sel0_s 0 0
Vsel1 sel1_s 0 PWL(0 0 {ramp} {{vdd}})
Vsync sync_s 0 PWL(0 0 {ramp} {{vdd}} 6n {{vdd}} 6.1n 0)
Vref ref_s 0 PULSE(0 {{vdd}} 8n 0.1n 0.1n 10.32n 20.833n)
XBsel0 sel0 sel0_s vdd_drv 0 sg13g2_buf_2
XBsel1 sel1 sel1_s vdd_drv 0 sg13g2_buf_2
XBsync sync sync_s vdd_drv 0 sg13g2_buf_2
XBref ref ref_s vdd_drv 0 sg13g2_buf_2
Xdivm vdd_m 0 cnt_clk ref sel0 sel1 sync div_clk pll_divm
* detector input stand-in
Xload_div div_load div_clk vdd_drv 0 sg13g2_inv_1

* pll_outbuf input stand-in on the output converter
Xload_out out_load clk_int vdd_out 0 sg13g2_inv_4

{save_lines}
.tran {1 / (50 * max(frequency for frequency, _ in steps))} {stop}
.control
run
wrdata {table} {" ".join(saved)}
.endc
"""


def rising(time, wave, level):
    """Times where wave rises through level, interpolated."""
    above = wave >= level
    index = numpy.where(~above[:-1] & above[1:])[0]
    step = wave[index + 1] - wave[index]
    return time[index] + (level - wave[index]) / step * (time[index + 1] - time[index])


def falling(time, wave, level):
    return rising(time, -wave, -level)


def division(table, first, last):
    """Input periods in each converter output period between first and last.

    Each output edge is matched to its nearest input edge, so an input edge that coincides with an
    output edge is counted once, in whichever period it falls."""
    time = table["time"]
    inputs = rising(time, table["rp"] - table["rn"], 0.0)
    outputs = rising(time, table["cnt_clk"], table["vdd_level"] / 2)
    if len(inputs) < 2:
        raise SimulationError("the input clock has fewer than two rising edges")
    last = min(last, inputs[-1])
    outputs = outputs[(outputs > max(first, inputs[0])) & (outputs < last)]
    if len(outputs) < 3:
        raise SimulationError(f"cnt_clk has {len(outputs)} rising edges from {first * 1e9:.1f} to {last * 1e9:.1f} ns")
    nearest = [int(numpy.argmin(numpy.abs(inputs - edge))) for edge in outputs]
    counts = [int(later - earlier) for earlier, later in zip(nearest[:-1], nearest[1:])]
    return (len(outputs) - 1) / (sum(counts) / 4), counts


def duty(time, wave, level, start, stop=numpy.inf):
    """Mean high time over the mean period, from whole cycles between start and stop."""
    rises = rising(time, wave, level)
    rises = rises[(rises > start) & (rises < stop)]
    falls = falling(time, wave, level)
    if len(rises) < 3:
        raise SimulationError(f"a clock has {len(rises)} rising edges after {start * 1e9:.0f} ns")
    highs = [falls[(falls > first) & (falls < last)] for first, last in zip(rises[:-1], rises[1:])]
    if any(len(fall) != 1 for fall in highs):
        raise SimulationError("a clock period holds more or less than one falling edge")
    high = numpy.mean([fall[0] - first for fall, first in zip(highs, rises[:-1])])
    return 100 * high / numpy.mean(numpy.diff(rises)), rises


def mean_current(table, name, first, last):
    time = table["time"]
    inside = (time >= first) & (time <= last)
    return -numpy.trapezoid(table[name][inside], time[inside]) / (time[inside][-1] - time[inside][0])


def instances(body):
    """The instances of the judged cells in a deck body, each as (cell, nodes)."""
    found = {}
    for line in body.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in JUDGED:
            found[words[0].lower()] = (words[-1], words[1:-1])
    return found


def simulate(corner, name, steps, swing, ramp, bias_delay, nodes):
    table_name = f"{name}.txt"
    run(corner, name, f"* divider, {name}", deck_body(steps, swing, ramp, bias_delay, nodes, table_name))
    table = read_table(corner.folder / table_name, SIGNALS + nodes)
    table["vdd_level"] = corner.vdd
    return table


def main():
    corner = Corner()
    started = cpu_seconds()
    judged = instances(deck_body([(F_MAIN, STOP_MAIN)], SWING_MAIN, RAMP, BIAS_DELAY, [], "none"))
    devices = lv_devices(corner.netlist.read_text(), judged)
    nodes = nodes_to_save(devices)
    say(BENCH, f"{len(devices)} thin-oxide devices in {', '.join(judged)}, {len(nodes)} nodes saved, corner {corner.name}")

    # start up and divide the band centre
    say(BENCH, f"start-up and {F_MAIN / 1e6:.0f} MHz")
    table = simulate(corner, "divider_main", [(F_MAIN, STOP_MAIN)], SWING_MAIN, RAMP, BIAS_DELAY, nodes)
    stress = [worst_stress(devices, table)]
    ratio, counts = division(table, SETTLE, STOP_MAIN)
    if set(counts) != {4}:
        raise SimulationError(f"input edges per cnt_clk period at {F_MAIN / 1e6:.0f} MHz: {counts}")
    duty_cnt, rises = duty(table["time"], table["cnt_clk"], corner.vdd / 2, SETTLE)
    currents = {key: mean_current(table, f"i({key})", rises[0], rises[-1])
                for key in ("vrail_div", "vrail_conv", "vrail_out", "vdd_conv", "vdd_out", "vdd_m")}

    # step the input frequency up at the lowest swing
    say(BENCH, "frequency steps " + ", ".join(f"{frequency / 1e6:.0f}" for frequency, _ in SWEEP) + f" MHz at {SWING_LOW} V")
    swept = simulate(corner, "divider_sweep", SWEEP, SWING_LOW, SWEEP_RAMP, 0.0, nodes)
    stress.append(worst_stress(devices, swept))
    duty_out, _ = duty(swept["time"], swept["clk_int"], corner.vdd / 2, SWEEP_SETTLE, SWEEP[0][1])
    highest, start = None, 0.0
    for frequency, length in SWEEP:
        first = max(start + SWEEP_GUARD, SWEEP_SETTLE)
        try:
            _, counts = division(swept, first, start + length)
        except SimulationError as error:
            say(BENCH, f"{frequency / 1e6:.0f} MHz: {error}")
            break
        if set(counts) != {4}:
            say(BENCH, f"{frequency / 1e6:.0f} MHz: input edges per output period {counts}")
            break
        highest, start = frequency, start + length
    if highest is None:
        raise SimulationError(f"the divider fails at {SWEEP[0][0] / 1e6:.0f} MHz")

    volts, device, pair, when = max(stress)
    say(BENCH, f"worst thin-oxide stress on {device} across {pair} at {when * 1e9:.2f} ns")
    print(f"lv_stress_v = {volts:.4f}")
    print(f"div_ratio = {ratio:.4f}")
    print(f"duty_pct = {duty_cnt:.2f}")
    print(f"duty_out_pct = {duty_out:.2f}")
    print(f"f_in_max_mhz = {highest / 1e6:.0f}")
    print(f"i_rail_ma = {1e3 * (currents['vrail_div'] + currents['vrail_conv']):.4f}")
    print(f"i_vdd_ma = {1e3 * (currents['vdd_conv'] + currents['vdd_m']):.4f}")
    print(f"i_rail_outconv_ma = {1e3 * currents['vrail_out']:.4f}")
    print(f"i_vdd_outconv_ma = {1e3 * currents['vdd_out']:.4f}")
    print(f"cpu_s = {cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, StressError, OSError) as error:
        fail(BENCH, str(error))
