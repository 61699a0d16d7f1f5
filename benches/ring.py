"""Ring bench"""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pllbench.measure import MeasureError  # noqa: E402
from pllbench.ring import (V_HI, V_LO, V_MID, band_beyond, band_settle, chord_gain, drift_headroom_pct,  # noqa: E402
                           local_chord_ratios, nearest_band, overlap_min_pct, smallest_swing, window_frequency,
                           window_swing)
from pllbench.spice import (CPU_SECONDS, Corner, SimulationError, cpu_seconds, fail, read_table,  # noqa: E402
                            report_retries, run_retried, say)

BENCH = "ring"
BANDS = 32
TARGETS = (1.152e9, 1.344e9, 1.536e9)
LEVELS = (V_LO, V_MID, V_HI)
EXTREMES = (1.2, 0.0)
COLD, HOT = -40.0, 85.0
SLOPE_STEP = 0.025
SLOPE_CENTRES = (V_MID - 0.1, V_MID, V_MID + 0.1)
GROUPS = (range(0, 8), range(8, 16), range(16, 24), range(24, 32))
TEMPERATURE_SHIFT = 0.08
PROCESSES = 4

# Time steps and windows
# The step is capped for the divider in every deck, whose latches switch faster than the slowest bands cycle.
STEPS_PER_CYCLE = 50
MAX_STEP = 15e-12
WINDOW_PERIODS = 1.5
SLOPE_PERIODS = 3.0
GAIN_PER_VOLT = 0.36
EDGE = 50e-12

# Settling, in seconds
# A band step settles within 0.5 to 1 ns (band_settle), but a large vctrl step kicks the V-to-I's V_mid
# reference, which recovers over about 10 ns. The band decks therefore hold vctrl and sweep the bands.
# The local gain needs 0.02 %, which only a held band gives, so its decks hold the band and step vctrl.
START = 5e-9
LEVEL_SETTLE = 4e-9
SLOPE_SETTLE = 3e-9

# Probe bounds and window
# The bounds sit about 8 % above band 0 and band 31 at 1.2 V at the fast corner.
PROBE_WINDOW = 2.5e-9
PROBE_FAST = 3.5e9
PROBE_SLOW = 1.6e9

SIGNALS = ["o1p", "o3p", "o3n", "vctrl", "i(vprobe)"]
SWING_OUTPUTS = ("o1p", "o3p")


class Bound:
    """A fixed window, and the step for an upper bound of the frequency, before anything is measured."""

    def __init__(self, highest, length):
        self.highest, self.length = highest, length

    def window(self, band, vctrl, periods):
        return self.length

    def step(self, conditions):
        return min(MAX_STEP, 1.0 / (STEPS_PER_CYCLE * self.highest))


class Estimate:
    """Ring frequency against band and vctrl, from the measured fastest and slowest corners of the table.

    The period is taken as linear in the band code, and the frequency as rising by GAIN_PER_VOLT of
    itself per volt of vctrl. Windows allow the ring to run slower, and steps faster, by margin."""

    def __init__(self, fastest, slowest, margin):
        self.fast_period = 1.0 / (fastest / self.level(V_HI))
        self.slow_period = 1.0 / (slowest / self.level(V_LO))
        self.margin = margin

    @staticmethod
    def level(vctrl):
        return max(0.5, 1.0 + GAIN_PER_VOLT * (vctrl - V_MID))

    def frequency(self, band, vctrl):
        period = self.fast_period + (self.slow_period - self.fast_period) * band / (BANDS - 1)
        return self.level(vctrl) / period

    def window(self, band, vctrl, periods):
        return periods * (1.0 + self.margin) / self.frequency(band, vctrl)

    def step(self, conditions):
        highest = max(self.frequency(band, vctrl) for band, vctrl in conditions)
        return min(MAX_STEP, 1.0 / (STEPS_PER_CYCLE * (1.0 + self.margin) * highest))


class Measured(Estimate):
    """Frequencies measured at the corner temperature, scaled by a temperature allowance."""

    def __init__(self, curves, margin):
        self.curves = curves
        self.margin = margin

    def frequency(self, band, vctrl):
        curve = self.curves[band]
        return float(numpy.interp(vctrl, sorted(curve), [curve[v] for v in sorted(curve)]))


class Schedule:
    """Band code and vctrl over one transient, and the window in which each condition is measured."""

    def __init__(self, estimate, periods=WINDOW_PERIODS):
        self.estimate, self.periods = estimate, periods
        self.time = START
        self.points = []
        self.windows = []

    def hold(self, band, vctrl, settle):
        self.points.append((self.time, band, vctrl))
        start = self.time + settle
        stop = start + self.estimate.window(band, vctrl, self.periods)
        self.windows.append((band, round(vctrl, 4), start, stop))
        self.time = stop

    def sweep(self, bands, vctrl):
        for index, band in enumerate(bands):
            if index == 0:
                settle = LEVEL_SETTLE if self.points else 0.0
            else:
                settle = band_settle(bands[index - 1], band)
            self.hold(band, vctrl, settle)

    def step(self):
        return self.estimate.step([(band, vctrl) for _, band, vctrl in self.points])

    def pwl(self, value):
        """PWL pairs for one source, value(band, vctrl) giving its level in each condition."""
        level = value(self.points[0][1], self.points[0][2])
        pairs = [(0.0, level)]
        for time, band, vctrl in self.points[1:]:
            new = value(band, vctrl)
            if new != level:
                pairs += [(time, level), (time + EDGE, new)]
                level = new
        pairs.append((self.time + EDGE, level))
        return " ".join(f"{time * 1e9:.4f}n {volts}" for time, volts in pairs)


def deck_body(schedule, name, options, step, temperature=None):
    """Bias, regulator, V-to-I and ring with their real loads, driven by the schedule."""
    # The drawn ring's band inputs carry about 0.55 pF each, so a buf_8 drives them to settle
    # within the 0.5 ns that the shortest band step is given.
    bits = "\n".join(
        f"Vband{bit}_s band{bit}_s 0 PWL({schedule.pwl(lambda band, vctrl, bit=bit: '{vdd}' if band >> bit & 1 else 0)})\n"
        f"XBband{bit} band{bit} band{bit}_s vdd 0 sg13g2_buf_8"
        for bit in range(5))
    vctrl = schedule.pwl(lambda band, level: f"{level:.4f}")
    temp = f".temp {temperature:g}" if temperature is not None else ""
    saved = " ".join(f"v({signal})" if not signal.startswith("i(") else signal for signal in SIGNALS)
    return f"""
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
Xbias vdd33 0 en iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok pll_bias
Xreg vdd33 vdd 0 ref en fast vgate_ref iref_ok vrail rail_ok pll_reg
XMpump iref_pump iref_pump 0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* oscillator, its rail current through a probe
Vprobe vrail vring 0
Xvtoi vring 0 vctrl iref_ring tail_a tail_b pll_vtoi
Xring vring 0 tail_a tail_b band0 band1 band2 band3 band4 o1p o1n o3p o3n pll_ring

* next stages
Xdiv4 vrail 0 iref_div o1p o1n q4p q4n pll_div4
Xconv vrail vdd 0 iref_conv q4p q4n cnt_clk pll_cml2cmos
Xoutconv vrail vdd 0 iref_outconv o3p o3n clk_int pll_cml2cmos
XLcnt cnt_load cnt_clk vdd 0 sg13g2_inv_1
XLout out_load clk_int vdd 0 sg13g2_inv_4

* control voltage through a 180 Ohm source
* The loop filter is left out, so a vctrl step settles within the V-to-I's own response.
Vset vset 0 PWL({vctrl})
XRset vset vctrl 0 rppd w=4u l=2.6u b=0

* band code
{bits}

.save {saved}
.control
tran {step * 1e12:.3f}p {schedule.time * 1e9 + 0.1:.3f}n 0 {step * 1e12:.3f}p
wrdata {name}.dat {saved}
.endc
"""


class Result:
    """What one deck gave: frequencies, stopped conditions, swings and the mean ring current."""

    def __init__(self, name, schedule, step, table):
        self.name = name
        self.curves, self.stopped, self.swings = {}, [], {}
        difference = table["o3p"] - table["o3n"]
        for band, vctrl, start, stop in schedule.windows:
            try:
                frequency = window_frequency(table["time"], difference, start, stop)
            except MeasureError as error:
                self.stopped.append((band, vctrl, str(error)))
                continue
            if frequency * step * STEPS_PER_CYCLE > 1.0:
                raise MeasureError(f"{name}: band {band} at {vctrl:g} V ran at {frequency / 1e6:.0f} MHz, "
                                   f"faster than the {1e-6 / (step * STEPS_PER_CYCLE):.0f} MHz its step was set for")
            self.curves.setdefault(band, {})[vctrl] = frequency
            self.swings[(band, vctrl)] = min(window_swing(table["time"], table[output], start, stop)
                                             for output in SWING_OUTPUTS)
        inside = table["time"] >= START
        self.duration = float(table["time"][-1] - START)
        self.current = float(numpy.mean(table["i(vprobe)"][inside]))


def simulate(corner, name, title, schedule, temperature=None):
    """Run one schedule in its own folder and measure every window."""
    folder = corner.within(name)
    step = schedule.step()
    say(BENCH, f"{name}: {len(schedule.windows)} conditions over {schedule.time * 1e9:.0f} ns at {step * 1e12:.1f} ps")
    run_retried(folder, name, title, lambda options, scale: deck_body(schedule, name, options, step * scale, temperature))
    say(BENCH, f"{name}: {CPU_SECONDS[name]:.0f} s of CPU")
    return Result(name, schedule, step, read_table(folder.folder / f"{name}.dat", SIGNALS))


def side_by_side(corner, jobs):
    """Run (name, title, schedule, temperature) jobs as separate ngspice processes, PROCESSES at a time."""
    with ThreadPoolExecutor(PROCESSES) as pool:
        futures = [pool.submit(simulate, corner, *job) for job in jobs]
        return {future.result().name: future.result() for future in futures}


def probe_schedule(band, vctrl, highest):
    """One end of the table, then the same band at 1.2 V and 0 V, with fixed windows."""
    schedule = Schedule(Bound(highest, PROBE_WINDOW))
    schedule.hold(band, vctrl, 0.0)
    for level in EXTREMES:
        schedule.hold(band, level, LEVEL_SETTLE)
    return schedule


def band_schedule(estimate, bands):
    """Bands at V_lo, V_mid and V_hi, swept in turn so that vctrl steps only twice."""
    schedule = Schedule(estimate)
    ordered = sorted(bands)
    for index, level in enumerate(LEVELS):
        schedule.sweep(ordered if index % 2 == 0 else ordered[::-1], level)
    return schedule


def slope_schedule(estimate, band):
    """One output band at V_mid and V_mid +- 0.1 V, each +- 25 mV. vctrl rises in equal steps from one
    step below the first level, so that every level settles the same way."""
    schedule = Schedule(estimate, SLOPE_PERIODS)
    levels = sorted({round(centre + sign * SLOPE_STEP, 4) for centre in SLOPE_CENTRES for sign in (-1, 1)})
    schedule.points.append((0.0, band, round(2 * levels[0] - levels[1], 4)))
    schedule.time = START - SLOPE_SETTLE
    for level in levels:
        schedule.hold(band, level, SLOPE_SETTLE)
    return schedule


def merge(results):
    curves, stopped = {}, []
    for result in results:
        for band, curve in result.curves.items():
            curves.setdefault(band, {}).update(curve)
        stopped += result.stopped
    return curves, stopped


def main():
    corner = Corner()
    say(BENCH, f"corner {corner.name}, {corner.temp:g} C, vdd33 {corner.vdd33} V, vdd {corner.vdd} V, "
               f"{corner.view}")

    # measure both ends of the table for the time steps and windows, and the extremes of vctrl there
    say(BENCH, "fastest band at V_hi and slowest band at V_lo, each also at 1.2 V and 0 V")
    probes = side_by_side(corner, [
        ("ring_probe_fast", "* ring, fastest band", probe_schedule(0, V_HI, PROBE_FAST), None),
        ("ring_probe_slow", "* ring, slowest band", probe_schedule(BANDS - 1, V_LO, PROBE_SLOW), None)])
    try:
        fastest = probes["ring_probe_fast"].curves[0][V_HI]
        slowest = probes["ring_probe_slow"].curves[BANDS - 1][V_LO]
    except KeyError:
        raise MeasureError("the fastest or the slowest band does not oscillate inside the control window") from None
    estimate = Estimate(fastest, slowest, 0.1)
    say(BENCH, f"band 0 at {fastest / 1e6:.0f} MHz, band {BANDS - 1} at {slowest / 1e6:.0f} MHz")

    # sweep every band at the window ends and V_mid
    say(BENCH, "every band at V_lo, V_mid and V_hi")
    jobs = [(f"ring_bands_{group[0]}_{group[-1]}", f"* ring bands {group[0]} to {group[-1]}",
             band_schedule(estimate, group), None) for group in GROUPS]
    bands = side_by_side(corner, jobs)
    curves, stopped = merge(list(probes.values()) + list(bands.values()))
    failures = [(band, vctrl, reason) for band, vctrl, reason in stopped if vctrl in EXTREMES]
    for band, vctrl, reason in stopped:
        say(BENCH, f"band {band} at {vctrl:g} V: {reason}")
    if len(failures) != len(stopped):
        raise MeasureError(f"{len(stopped) - len(failures)} conditions inside the control window gave no frequency")
    stopped_bands = len({band for band, _, _ in failures})

    # write the tuning table
    with open(corner.folder / "ring_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl_v", "frequency_mhz"])
        for band in sorted(curves):
            for vctrl in sorted(curves[band]):
                writer.writerow([band, f"{vctrl:.3f}", f"{curves[band][vctrl] / 1e6:.3f}"])

    window = {band: {v: curves[band][v] for v in LEVELS} for band in range(BANDS)}
    f_min = min(curve[V_LO] for curve in window.values())
    f_max = max(curve[V_HI] for curve in window.values())
    overlap, slower, faster = overlap_min_pct(window)
    say(BENCH, f"smallest overlap between bands {faster} and {slower}")

    # average the rail current of ring and V-to-I over the band sweeps
    i_ring = sum(result.current * result.duration for result in bands.values()) / sum(
        result.duration for result in bands.values())
    if not 1e-4 < i_ring < 2e-2:
        raise MeasureError(f"ring rail current {i_ring * 1e3:.3f} mA is implausible: check the probe sign")

    # pick the output bands, then run their local gain and the temperature ends side by side
    picked = [nearest_band(window, target) for target in TARGETS]
    say(BENCH, "output bands " + ", ".join(f"{band} for {target / 1e6:.0f} MHz" for band, target in zip(picked, TARGETS)))
    candidates = sorted({band + offset for band in picked for offset in (-1, 0, 1) if 0 <= band + offset < BANDS})
    ends = {label: temperature for label, temperature in (("cold", COLD), ("hot", HOT))
            if abs(temperature - corner.temp) > 0.5}
    jobs = []
    for label, temperature in ends.items():
        say(BENCH, f"bands {', '.join(map(str, candidates))} at {temperature:g} C")
        jobs.append((f"ring_{label}", f"* ring bands at {temperature:g} C",
                     band_schedule(Measured(window, TEMPERATURE_SHIFT), candidates), temperature))
    jobs += [(f"ring_slope_{band}", f"* ring local gain in band {band}", slope_schedule(Measured(window, 0.05), band), None)
             for band in sorted(set(picked))]
    say(BENCH, "local gain near V_mid in the output bands" + (", and the temperature ends" if ends else ""))
    later = side_by_side(corner, jobs)

    # compare local and chord gain in the output bands
    ratios = []
    for band in sorted(set(picked)):
        slope = later[f"ring_slope_{band}"]
        if slope.stopped:
            raise MeasureError(f"{len(slope.stopped)} local-gain conditions in band {band} gave no frequency")
        curve = dict(slope.curves[band])
        curve[V_LO], curve[V_HI] = window[band][V_LO], window[band][V_HI]
        ratios += local_chord_ratios(curve, SLOPE_CENTRES, SLOPE_STEP)

    # collect both temperature ends, one of which may be the corner's own
    swings = {(corner.temp, band, vctrl): volts for result in bands.values() for (band, vctrl), volts in result.swings.items()}
    end_curves = {label: {band: window[band] for band in candidates} for label in ("cold", "hot") if label not in ends}
    for label, temperature in ends.items():
        result = later[f"ring_{label}"]
        if result.stopped:
            raise MeasureError(f"{len(result.stopped)} conditions at {temperature:g} C gave no frequency")
        end_curves[label] = dict(result.curves)
        swings.update({(temperature, band, vctrl): volts for (band, vctrl), volts in result.swings.items()})

    # widen a block of candidates where the band picked at an end may not be the nearest
    blocks = {target: {band + offset for offset in (-1, 0, 1) if 0 <= band + offset < BANDS}
              for target, band in zip(TARGETS, picked)}
    for attempt in range(3):
        wider = {target: {band_beyond(curves_at_end, block, target, BANDS) for curves_at_end in end_curves.values()} - {None}
                 for target, block in blocks.items()}
        for target, outer in wider.items():
            blocks[target] |= outer
        extra = sorted(set().union(*wider.values()))
        if not extra:
            break
        if attempt == 2:
            raise MeasureError(f"the band picked at a temperature end still sits at the edge of bands {extra}")
        say(BENCH, f"bands {', '.join(map(str, extra))} added at the temperature ends")
        for label in end_curves:
            if label not in ends:
                end_curves[label].update({band: window[band] for band in extra})
        added = side_by_side(corner, [(f"ring_{label}_{attempt + 1}", f"* ring bands at {temperature:g} C",
                                       band_schedule(Measured(window, TEMPERATURE_SHIFT), extra), temperature)
                                      for label, temperature in ends.items()])
        for label, temperature in ends.items():
            result = added[f"ring_{label}_{attempt + 1}"]
            if result.stopped:
                raise MeasureError(f"{len(result.stopped)} conditions at {temperature:g} C gave no frequency")
            end_curves[label].update(result.curves)
            swings.update({(temperature, band, vctrl): volts for (band, vctrl), volts in result.swings.items()})
        candidates = sorted(set(candidates) | set(extra))

    # take the drift headroom in both directions
    headroom, target, direction, band = drift_headroom_pct(TARGETS, end_curves["cold"], end_curves["hot"])
    say(BENCH, f"least drift headroom at {target / 1e6:.0f} MHz, band {band}, {direction}")

    # find the smallest swing in every band that selection picks at the corner or at either temperature end
    selectable = set(picked)
    for label in ("cold", "hot"):
        selectable |= {nearest_band({b: end_curves[label][b] for b in candidates}, target) for target in TARGETS}
    swing, (swing_temp, swing_band, swing_vctrl) = smallest_swing(
        {key: volts for key, volts in swings.items() if key[1] in selectable and key[2] in LEVELS})
    say(BENCH, f"smallest swing in band {swing_band} at {swing_vctrl:g} V and {swing_temp:g} C")

    # print the figures
    print(f"f_min_mhz = {f_min / 1e6:.1f}")
    print(f"f_max_mhz = {f_max / 1e6:.1f}")
    print(f"overlap_min_pct = {overlap:.1f}")
    print(f"drift_headroom_pct = {headroom:.2f}")
    print(f"stopped_bands = {stopped_bands}")
    print(f"local_chord_ratio_min = {min(ratios):.3f}")
    print(f"local_chord_ratio_max = {max(ratios):.3f}")
    for target, band in zip(TARGETS, picked):
        tag = f"{target / 1e6:.0f}"
        lock = float(numpy.interp(target, [window[band][v] for v in LEVELS], LEVELS))
        print(f"band_{tag} = {band}")
        print(f"vctrl_{tag}_v = {lock:.3f}")
        print(f"kv_{tag}_mhz_per_v = {chord_gain(window[band]) / 1e6:.1f}")
    print(f"swing_min_v = {swing:.3f}")
    print(f"i_ring_ma = {i_ring * 1e3:.3f}")
    report_retries()
    print(f"cpu_s = {cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        fail(BENCH, str(error))
