"""Ring bench"""

import csv
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pllbench.measure import MeasureError  # noqa: E402
from pllbench.ring import (V_HI, V_LO, V_MID, chord_gain, drift_headroom_pct, local_chord_ratios,  # noqa: E402
                           nearest_band, overlap_min_pct, window_frequency)
from pllbench.spice import Corner, SimulationError, cpu_seconds, fail, read_table, run_retried, say  # noqa: E402

BENCH = "ring"
BANDS = 32
TARGETS = (1.152e9, 1.344e9, 1.536e9)
EXTREMES = (0.0, 1.2)
COLD, HOT = -40.0, 85.0

# Schedule, in seconds
START = 8e-9  # regulator and ring settle before the first window
BAND_SETTLE = 0.5e-9  # after a band step at constant vctrl
LEVEL_SETTLE = 5e-9  # after a vctrl step between band sweeps, 9 time constants
SLOPE_STEP = 0.025
SLOPE_CENTRES = (V_MID - 0.1, V_MID, V_MID + 0.1)
SLOPE_SETTLE = 3.5e-9
SLOPE_WINDOW = 2.5e-9
MAX_STEP = 8e-12  # 50 steps a cycle at 2.5 GHz
STEPS_PER_CYCLE = 50
EDGE = 50e-12  # band and vctrl source edges

# Solver options, tried in turn with a shorter maximum step each time
# The isolbox junctions of the bias cell and the follower make the operating point fail now and then,
# and a 1 TOhm shunt on every node (2 pA at the rail) is enough to steer them. At 85 C a ring HBT
# has stopped the step control once in mid-run, and a slightly different step gets past it.
OPTIONS = ("rshunt=1e12", "rshunt=1e12 gmin=1e-11 itl1=500 itl6=200", "rshunt=1e11", "gmin=1e-11 itl1=500 itl6=200")


SIGNALS = ["o3p", "o3n", "vctrl", "i(vprobe)", "vrail"]


def window_for(band):
    """1.8 periods of a band at 0 V and tt, which still holds three crossings 20 % slower."""
    return 1.8 * (0.55e-9 + 0.032e-9 * band)


class Schedule:
    """Band code and vctrl over one transient, and the window in which each condition is measured."""

    def __init__(self):
        self.time = START
        self.points = []  # (time, band, vctrl) at which a new condition starts
        self.windows = []  # (band, vctrl, start, stop)

    def hold(self, band, vctrl, settle, window=None):
        window = window_for(band) if window is None else window
        self.points.append((self.time, band, vctrl))
        start = self.time + settle
        self.windows.append((band, round(vctrl, 4), start, start + window))
        self.time = start + window

    def sweep(self, bands, vctrl, first_settle):
        for index, band in enumerate(bands):
            self.hold(band, vctrl, first_settle if index == 0 else BAND_SETTLE)

    def pwl(self, value):
        """PWL pairs for one source, value(band, vctrl) giving its level in each condition."""
        band, vctrl = self.points[0][1], self.points[0][2]
        level = value(band, vctrl)
        pairs = [(0.0, level)]
        for time, band, vctrl in self.points[1:]:
            new = value(band, vctrl)
            if new != level:
                pairs += [(time, level), (time + EDGE, new)]
                level = new
        pairs.append((self.time + EDGE, level))
        return " ".join(f"{time * 1e9:.4f}n {volts}" for time, volts in pairs)


def deck_body(schedule, name, options, max_step, temperature=None):
    """Bias, regulator, V-to-I and ring with their real loads, driven by the schedule."""
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    bits = "\n".join(
        f"Vband{bit}_s band{bit}_s 0 PWL({schedule.pwl(lambda band, vctrl, bit=bit: '{vdd}' if band >> bit & 1 else 0)})\n"
        f"XBband{bit} band{bit} band{bit}_s vdd 0 sg13g2_buf_2"
        for bit in range(5))
    vctrl = schedule.pwl(lambda band, level: f"{level:.4f}")
    temp = f".temp {temperature:g}" if temperature is not None else ""
    saved = " ".join(f"v({signal})" if not signal.startswith("i(") else signal for signal in SIGNALS)
    return f"""
.include "{stdcells}"
.option method=trap
.option {options}
{temp}

* supplies
Vdd33 vdd33 0 {{vdd33}}
Vdd vdd 0 {{vdd}}

* enables and the 48 MHz reference through kit buffers
* The refresh switch is held closed through the operating point and released at 2 ns.
Ven_s en_s 0 {{vdd}}
XBen en en_s vdd 0 sg13g2_buf_2
Vfast_s fast_s 0 PWL(0 {{vdd}} 2n {{vdd}} 2.1n 0)
XBfast fast fast_s vdd 0 sg13g2_buf_2
Vref_s ref_s 0 PULSE(0 {{vdd}} 5n 100p 100p 10.317n 20.833n)
XBref ref ref_s vdd 0 sg13g2_buf_2

* bias and rail
Xbias vdd33 0 en iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref pll_bias
Xreg vdd33 vdd 0 ref en fast vgate_ref vrail rail_ok pll_reg
* pump reference input device
XMpump iref_pump iref_pump 0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* oscillator, its rail current through a probe
Vprobe vrail vring 0
Xvtoi vring 0 vctrl iref_ring tail_a tail_b pll_vtoi
Xring vring 0 tail_a tail_b band0 band1 band2 band3 band4 o1p o1n o3p o3n pll_ring

* next stages
Xdiv4 vrail 0 iref_div o1p o1n q4p q4n pll_div4
Xconv vrail vdd 0 iref_conv q4p q4n cnt_clk pll_cml2cmos
Xoutconv vrail vdd 0 iref_outconv o3p o3n clk_int pll_cml2cmos
* divide-by-M clock input and output buffer input
XLcnt cnt_load cnt_clk vdd 0 sg13g2_inv_1
XLout out_load clk_int vdd 0 sg13g2_inv_4

* control voltage through the loop filter's C2 and a 180 Ohm source
Vset vset 0 PWL({vctrl})
XRset vset vctrl 0 rppd w=4u l=2.6u b=0
XCset vctrl 0 cap_cmim w=40.5u l=40.5u

* band code
{bits}

.save {saved}
.control
tran 5p {schedule.time * 1e9 + 0.1:.3f}n 0 {max_step * 1e12:.2f}p
wrdata {name}.dat {saved}
.endc
"""


def simulate(corner, schedule, name, title, temperature=None, max_step=MAX_STEP):
    """Run one schedule and return {band: {vctrl: frequency}} with the oscillation failures apart."""
    run_retried(corner, name, title, lambda options, scale: deck_body(schedule, name, options, max_step * scale, temperature), OPTIONS)
    table = read_table(corner.folder / f"{name}.dat", SIGNALS)
    difference = table["o3p"] - table["o3n"]
    curves, stopped = {}, []
    for band, vctrl, start, stop in schedule.windows:
        try:
            frequency = window_frequency(table["time"], difference, start, stop)
        except MeasureError as error:
            stopped.append((band, vctrl, str(error)))
            continue
        curves.setdefault(band, {})[vctrl] = frequency
    return curves, stopped, table


def main_schedule():
    schedule = Schedule()
    up, down = list(range(BANDS)), list(reversed(range(BANDS)))
    for index, level in enumerate((V_LO, V_MID, V_HI) + EXTREMES):
        schedule.sweep(up if index % 2 == 0 else down, level, LEVEL_SETTLE if index else 0.0)
    return schedule


def slope_schedule(bands):
    schedule = Schedule()
    levels = sorted({round(centre + sign * SLOPE_STEP, 4) for centre in SLOPE_CENTRES for sign in (-1, 1)})
    for index, band in enumerate(bands):
        for position, level in enumerate(levels if index % 2 == 0 else list(reversed(levels))):
            schedule.hold(band, level, LEVEL_SETTLE if position == 0 else SLOPE_SETTLE, SLOPE_WINDOW)
    return schedule


def temperature_schedule(bands):
    schedule = Schedule()
    ordered = sorted(bands)
    for index, level in enumerate((V_LO, V_MID, V_HI)):
        schedule.sweep(ordered if index % 2 == 0 else list(reversed(ordered)), level, LEVEL_SETTLE if index else 0.0)
    return schedule


def check_candidates(curves, candidates, target, picked, label):
    """The candidate set is wide enough when the target lies between the V_mid frequencies of its
    outermost members, or the picked band is not at the edge of the set."""
    ordered = sorted(candidates)
    if picked not in (ordered[0], ordered[-1]) or picked in (0, BANDS - 1):
        return
    middle = curves[picked][V_MID]
    inner = ordered[1] if picked == ordered[0] else ordered[-2]
    if (target - middle) * (curves[inner][V_MID] - middle) < 0:
        raise MeasureError(f"{label}: band {picked} picked for {target / 1e6:.0f} MHz sits at the edge of the "
                           f"bands run; a band beyond it may be nearer")


def main():
    corner = Corner()
    say(BENCH, f"corner {corner.name}, {corner.temp:g} C, vdd33 {corner.vdd33} V, vdd {corner.vdd} V, "
               f"schematic with estimated wires")

    # sweep every band at the window ends, mid and the extremes
    say(BENCH, "every band at V_lo, V_mid, V_hi, 0 V and 1.2 V")
    schedule = main_schedule()
    curves, stopped, table = simulate(corner, schedule, "ring_bands", "* ring bands at the corner temperature")
    failures = [(band, vctrl, reason) for band, vctrl, reason in stopped if vctrl in EXTREMES]
    window_misses = [(band, vctrl, reason) for band, vctrl, reason in stopped if vctrl not in EXTREMES]
    for band, vctrl, reason in stopped:
        say(BENCH, f"band {band} at {vctrl:g} V: {reason}")
    if window_misses:
        raise MeasureError(f"{len(window_misses)} conditions inside the control window gave no frequency")
    stopped_bands = len({band for band, _, _ in failures})

    # write the tuning table
    with open(corner.folder / "ring_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_mhz"])
        for band in sorted(curves):
            for vctrl in sorted(curves[band]):
                writer.writerow([band, f"{vctrl:.3f}", f"{curves[band][vctrl] / 1e6:.3f}"])

    window = {band: {v: curves[band][v] for v in (V_LO, V_MID, V_HI)} for band in range(BANDS)}
    f_min = min(curve[V_LO] for curve in window.values())
    f_max = max(curve[V_HI] for curve in window.values())
    overlap, slower, faster = overlap_min_pct(window)
    say(BENCH, f"smallest overlap between bands {faster} and {slower}")

    # rail current of ring and V-to-I over the whole sweep
    inside = table["time"] >= START
    i_ring = float(numpy.mean(table["i(vprobe)"][inside]))
    if not 1e-4 < i_ring < 2e-2:
        raise MeasureError(f"ring rail current {i_ring * 1e3:.3f} mA is implausible: check the probe sign")

    # local against chord gain in the output bands
    picked = [nearest_band(window, target) for target in TARGETS]
    say(BENCH, "output bands " + ", ".join(f"{band} for {target / 1e6:.0f} MHz" for band, target in zip(picked, TARGETS)))
    say(BENCH, "local gain near V_mid in the output bands")
    slope_step = 1.0 / (STEPS_PER_CYCLE * 1.05 * max(window[band][V_HI] for band in picked))
    slope_curves, slope_stopped, _ = simulate(corner, slope_schedule(sorted(set(picked))), "ring_slopes",
                                              "* ring local gain near V_mid", max_step=min(slope_step, 2 * MAX_STEP))
    if slope_stopped:
        raise MeasureError(f"{len(slope_stopped)} local-gain conditions gave no frequency")
    ratios = []
    for band in sorted(set(picked)):
        curve = dict(slope_curves[band])
        curve[V_LO], curve[V_HI] = window[band][V_LO], window[band][V_HI]
        ratios += local_chord_ratios(curve, SLOPE_CENTRES, SLOPE_STEP)

    # the output bands and their neighbours at both temperature ends
    candidates = sorted({band + offset for band in picked for offset in (-1, 0, 1) if 0 <= band + offset < BANDS})
    ends = {}
    for label, temperature in (("cold", COLD), ("hot", HOT)):
        say(BENCH, f"bands {', '.join(map(str, candidates))} at {temperature:g} C")
        # allow 15 % for the temperature shift
        end_step = 1.0 / (STEPS_PER_CYCLE * 1.15 * max(window[band][V_HI] for band in candidates))
        end_curves, end_stopped, _ = simulate(corner, temperature_schedule(candidates), f"ring_{label}",
                                              f"* ring bands at {temperature:g} C", temperature,
                                              min(end_step, 2 * MAX_STEP))
        if end_stopped:
            raise MeasureError(f"{len(end_stopped)} conditions at {temperature:g} C gave no frequency")
        ends[label] = end_curves
        for target, band in zip(TARGETS, picked):
            nearby = [b for b in (band - 1, band, band + 1) if b in end_curves]
            choice = nearest_band({b: end_curves[b] for b in nearby}, target)
            check_candidates(end_curves, nearby, target, choice, label)
    headroom, target, direction, band = drift_headroom_pct(TARGETS, ends["cold"], ends["hot"])
    say(BENCH, f"least drift headroom at {target / 1e6:.0f} MHz, band {band}, {direction}")

    # report
    print(f"f_min_mhz = {f_min / 1e6:.1f}")
    print(f"f_max_mhz = {f_max / 1e6:.1f}")
    print(f"overlap_min_pct = {overlap:.1f}")
    print(f"drift_headroom_pct = {headroom:.2f}")
    print(f"stopped_bands = {stopped_bands}")
    print(f"local_chord_ratio_min = {min(ratios):.3f}")
    print(f"local_chord_ratio_max = {max(ratios):.3f}")
    for target, band in zip(TARGETS, picked):
        tag = f"{target / 1e6:.0f}"
        levels = (V_LO, V_MID, V_HI)
        lock = float(numpy.interp(target, [window[band][v] for v in levels], levels))
        print(f"band_{tag} = {band}")
        print(f"vctrl_{tag}_v = {lock:.3f}")
        print(f"kv_{tag}_mhz_per_v = {chord_gain(window[band]) / 1e6:.1f}")
    print(f"i_ring_ma = {i_ring * 1e3:.3f}")
    say(BENCH, f"CPU {cpu_seconds():.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        fail(BENCH, str(error))
