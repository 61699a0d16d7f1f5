"""Divider bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy  # noqa: E402

from pllbench import closedloop, divide, measure, spice  # noqa: E402
from pllbench.closedloop import V_HI, V_LO, V_MID  # noqa: E402
from pllbench.stress import StressError, lv_devices, nodes_to_save, worst_stress  # noqa: E402

BENCH = "divider"
RATIOS = (24, 28, 32)
WORKERS = 3
STEPS_PER_CYCLE = 50
JUDGED = ("pll_div4", "pll_cml2cmos")

# band search at V_mid
END_BANDS = (0, 31)
FASTEST_HZ = 3.0e9  # band 0 at V_mid, above every corner, for the step of the first deck
START_NS = 2.0  # the ring reaches full swing within 1.5 ns of the operating point
# A step from band 15 to 16 takes about 2 ns to settle, and a reading before that moves with round-off
BAND_SETTLE_NS = 2.5
BAND_CYCLES = 2.5

# count runs
FINE_RANGE = 0.08  # window end against V_mid, for the schedule only
SPREAD = 0.05  # uncertainty of that estimate
# cnt_clk runs clean about 4.5 ns after the operating point
SYNC_FALL_NS = 6.5
REFERENCE_NS = 7.5
STEP_SETTLE_NS = 2.0
# div_clk stays high for under 0.55 of a divider period
HIGH_SHARE = 0.65
HALT_LEVELS = (0.3, 0.7)  # of vdd
WINDOW_ORDER = {24: (V_HI, V_LO), 28: (V_HI, V_LO), 32: (V_LO, V_HI)}

# falling swing, at the lowest and the highest frequency picked
SENSED = {24: V_LO, 32: V_HI}
RAMP_SETTLE_NS = 3.0
RAMP_GATE_V = (0.5, 0.85)
RAMP_NS = 24.0
RAMP_LEAD_NS = 1.0


def chain(levels, vctrl_steps, extra=(), divm=False):
    """Bias, regulator, V-to-I and ring with their loads, instantiated as in the loop bench's
    ring deck, with vctrl stepped through (ns, volts) points and a probe on the rail of pll_div4.
    With divm, pll_divm on cnt_clk with the reference and the detector's flop as its load."""
    driver_lines, nets = closedloop.drivers(levels)
    if divm:
        extra = [
            "* pll_divm with its restart drivers and the detector's flop as its load",
            closedloop.reference(REFERENCE_NS),
            f"Xdivm vdd 0 cnt_clk ref {nets['sel0']} {nets['sel1']} {nets['sync']} div_clk pll_divm",
            "Xload_div div_q div_qn div_clk vbench vbench vbench 0 sg13g2_dfrbp_1",
            *extra,
        ]
    points = []
    for index, (time_ns, volts) in enumerate(vctrl_steps):
        if index:
            points.append(f"{time_ns:.3f}n {vctrl_steps[index - 1][1]}")
        points.append(f"{time_ns + (0.2 if index else 0):.3f}n {volts}")
    return "\n".join([
        closedloop.supplies(),
        driver_lines,
        closedloop.oscillator(nets, points, div4_rail="rail_div4"),
        *extra,
        closedloop.held_levels(),
    ])


def base_levels(band):
    return {f"band{bit}": band >> bit & 1 for bit in range(5)} | {"bias_en": 1, "reg_en": 1, "reg_fast": 1, "ref_idle": 0}


def transient(body, step_ps, stop_ns, probes, table, options, halt=None, saved=None):
    """A trap transient that keeps only the vectors it writes, or those in saved. Storing every node
    of the deck at each time point costs CPU and feeds no figure."""
    return "\n".join([body, f".option method=trap {options}", f".tran {step_ps:.2f}p {stop_ns:.3f}n 0 {step_ps:.2f}p",
                      ".control", f"save {' '.join(saved or probes)}", *([halt] if halt else []), "run",
                      f"wrdata {table} {' '.join(probes)}", ".endc"])


def band_window(band):
    """BAND_CYCLES periods of a band at 0 V and tt, which still holds five crossings 20 % slower."""
    return BAND_CYCLES * (0.55 + 0.032 * band)


def measure_bands(corner, name, bands, fastest_hz):
    """V_mid frequency of each band, held in turn in one transient. A band faster than the step
    allows runs the deck again with the step from that band."""
    schedule, time = [], START_NS
    for band in bands:
        schedule.append((band, time, time + BAND_SETTLE_NS, time + BAND_SETTLE_NS + band_window(band)))
        time = schedule[-1][3]
    levels = base_levels(bands[0])
    for bit in range(5):
        steps = [(0.0, bands[0] >> bit & 1)] + [(begin, band >> bit & 1) for band, begin, _, _ in schedule[1:]]
        levels[f"band{bit}"] = steps if len({level for _, level in steps}) > 1 else steps[0][1]
    for _ in range(2):
        step_ps = 1e12 / (STEPS_PER_CYCLE * fastest_hz)
        spice.run_retried(corner, name, "* divider bench, band frequencies at V_mid",
                          lambda options, scale: transient(chain(levels, [(0.0, V_MID)]), step_ps * scale, time,
                                                           ["v(o1p)-v(o1n)"], f"{name}.txt", options,
                                                           saved=["v(o1p)", "v(o1n)"]))
        table = spice.read_table(corner.folder / f"{name}.txt", ["difference"])
        found = {band: divide.window_frequency(table["time"], table["difference"], first * 1e-9, last * 1e-9)
                 for band, _, first, last in schedule}
        if max(found.values()) <= fastest_hz:
            return found
        spice.say(BENCH, f"{name}: a band ran at {max(found.values()) / 1e6:.0f} MHz, above the "
                         f"{fastest_hz / 1e6:.0f} MHz of its step, running it again")
        fastest_hz = 1.05 * max(found.values())
    raise measure.MeasureError(f"{name}: the bands ran faster than the step allows twice")


def pick_bands(corner):
    """Nearest-band selection at V_mid for every ratio: both ends of the band set, then the two
    neighbouring bands expected to enclose each target, moved a code at a time until they do."""
    seen = measure_bands(corner, "bands_ends", list(END_BANDS), FASTEST_HZ)
    spice.say(BENCH, "bands " + ", ".join(f"{band} at {seen[band] / 1e6:.0f} MHz" for band in END_BANDS))
    targets = {ratio: ratio * closedloop.REFERENCE_HZ for ratio in RATIOS}
    # take the end band for a target beyond it at V_mid, as the search would
    picked = {ratio: END_BANDS[0] if target >= seen[END_BANDS[0]] else END_BANDS[-1]
              for ratio, target in targets.items() if not seen[END_BANDS[-1]] < target < seen[END_BANDS[0]]}
    lower = {ratio: divide.bracket_band(seen, target) for ratio, target in targets.items() if ratio not in picked}
    for attempt in range(4):
        wanted = {ratio: [band for band in (code, code + 1) if band not in seen]
                  for ratio, code in lower.items() if ratio not in picked}
        wanted = {ratio: bands for ratio, bands in wanted.items() if bands}
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = [pool.submit(measure_bands, corner, f"bands_{ratio}_{attempt}", bands,
                                1.1 * max(interpolated(seen, band) for band in bands))
                    for ratio, bands in wanted.items()]
            for job in jobs:
                seen.update(job.result())
        for ratio, code in lower.items():
            if ratio in picked:
                continue
            # Take the nearest of every band run, because a carry into a higher bit can step the frequency the wrong way.
            if seen[code] >= targets[ratio] >= seen[code + 1]:
                picked[ratio] = divide.nearest_band(seen, targets[ratio])
            elif seen[code] < targets[ratio] and code > 0:
                lower[ratio] = code - 1
            elif seen[code + 1] > targets[ratio] and code < 30:
                lower[ratio] = code + 1
            else:
                raise measure.MeasureError(f"no band reaches {targets[ratio] / 1e6:.0f} MHz at V_mid")
        if len(picked) == len(RATIOS):
            return picked, seen
    raise measure.MeasureError("the band search did not settle")


def interpolated(seen, band):
    """Frequency of a band from the nearest measured bands, with the period linear in the code."""
    if band in seen:
        return seen[band]
    bands = sorted(seen)
    return 1.0 / float(numpy.interp(band, bands, [1.0 / seen[code] for code in bands]))


class CountRun:
    """Schedule of one ratio: restart at the first window end, then the step to the other end inside
    the first whole divider period. The run halts on the first cnt_clk fall after the second divider
    edge, which comes before the end of the transient."""

    def __init__(self, ratio, band, f_mid, vdd):
        self.ratio, self.band, self.f_mid, self.vdd = ratio, band, f_mid, vdd
        self.name = f"count_{ratio}"
        self.first, self.second = WINDOW_ORDER[ratio]
        first_hz, second_hz = estimate(f_mid, self.first), estimate(f_mid, self.second)
        # step vctrl just after the latest first divider edge
        self.step_ns = REFERENCE_NS + ratio * 1e9 / (first_hz * (1 - SPREAD)) + 4e9 / first_hz + 0.5
        self.end_ns = self.step_ns + ratio * 1e9 / (second_hz * (1 - SPREAD)) + 1.0
        self.stop_ns = None
        # arm the halt once the high phase of the first divider edge is over, however early that edge came
        self.arm_ns = self.step_ns + HIGH_SHARE * ratio * 1e9 / (min(first_hz, second_hz) * (1 - SPREAD))
        self.fastest_hz = max(first_hz, second_hz) * (1 + SPREAD)
        self.signals = ["o1p", "o1n", "cnt_clk", "div_clk", "ref", "i(vprobe_div4)"]

    def read(self, waves):
        """Take the end of the run from the run itself, which must be the halt or the scheduled end.

        ngspice logs the halt as "Too many iterations without convergence" and "run simulation
        interrupted", although the waves up to the halt match those of the whole transient."""
        self.stop_ns = 1e9 * float(waves["time"][-1])
        low, high = (share * self.vdd for share in HALT_LEVELS)
        halted = self.stop_ns > self.arm_ns and waves["div_clk"][-1] > high and waves["cnt_clk"][-1] < low
        if not halted and self.stop_ns < self.end_ns - 1e-3:
            raise measure.MeasureError(f"{self.name}: the run ended at {self.stop_ns:.3f} ns, neither at its "
                                       f"halt nor at its end at {self.end_ns:.3f} ns")

    def halt(self):
        """The control line that ends the run at the first cnt_clk fall after the second divider edge.

        The condition only watches the run, but ngspice places a time point at arm_ns. Every time
        point up to arm_ns is therefore the one the whole transient would take, and later points
        lie on a grid shifted by that one point."""
        low, high = (share * self.vdd for share in HALT_LEVELS)
        return f"stop when time gt {self.arm_ns:.3f}n when v(div_clk) gt {high:.3f} when v(cnt_clk) lt {low:.3f}"

    def steady(self):
        """Windows in ns where the ring runs at a settled window end."""
        return [(REFERENCE_NS, self.step_ns), (self.step_ns + STEP_SETTLE_NS, self.stop_ns)]

    def body(self, nodes, options, scale, table):
        divide_by = self.ratio // 4 - 6
        levels = base_levels(self.band) | {"sel0": divide_by & 1, "sel1": divide_by >> 1 & 1,
                                           "sync": [(0.0, 1), (SYNC_FALL_NS, 0)]}
        deck = chain(levels, [(0.0, self.first), (self.step_ns, self.second)], divm=True)
        step_ps = 1e12 / (STEPS_PER_CYCLE * self.fastest_hz) * scale
        return transient(deck, step_ps, self.end_ns, probes(self.signals, nodes), table, options, self.halt())


class SwingRun:
    """One band and window end with the ring current stolen from its reference through a kit device,
    so that the swing falls while pll_div4 divides."""

    def __init__(self, ratio, band, f_mid):
        self.ratio, self.band, self.f_mid = ratio, band, f_mid
        self.name = f"swing_{ratio}"
        self.vctrl = SENSED[ratio]
        self.lead_ns = START_NS + RAMP_SETTLE_NS
        self.ramp_ns = self.lead_ns + RAMP_LEAD_NS
        self.stop_ns = self.ramp_ns + RAMP_NS
        self.fastest_hz = estimate(f_mid, self.vctrl) * (1 + SPREAD)
        self.signals = ["o1p", "o1n", "q4p", "q4n", "xdiv4.bp", "xdiv4.bn"]

    def read(self, waves):
        """The swing run keeps its schedule, so there is nothing to read."""

    def steady(self):
        return [(START_NS, self.lead_ns)]

    def body(self, nodes, options, scale, table):
        steal = [
            "* ring current stolen from its reference",
            f"Vsteal_source steal_source 0 PWL(0 0 {self.lead_ns:.3f}n 0 {self.ramp_ns:.3f}n {RAMP_GATE_V[0]} "
            f"{self.stop_ns:.3f}n {RAMP_GATE_V[1]})",
            "Xsteal_resistor steal_source steal 0 rppd w=1u l=20u",
            "Xsteal iref_ring steal 0 0 sg13_lv_nmos w=4u l=1u",
        ]
        deck = chain(base_levels(self.band), [(0.0, self.vctrl)], steal)
        step_ps = 1e12 / (STEPS_PER_CYCLE * self.fastest_hz) * scale
        return transient(deck, step_ps, self.stop_ns, probes(self.signals, nodes), table, options)


def estimate(f_mid, vctrl):
    """Ring frequency at a window end, for the schedule and the time step only."""
    return f_mid * (1 + FINE_RANGE * (1 if vctrl > V_MID else -1))


def probes(signals, nodes):
    return [signal if signal.startswith("i(") else f"v({signal})" for signal in signals] + [f"v({node})" for node in nodes]


def judged_instances():
    """The instances of the judged cells in the decks, each as (cell, nodes)."""
    found = {}
    for line in chain(base_levels(0), [(0.0, V_MID)]).splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in JUDGED:
            found[words[0].lower()] = (words[-1], words[1:-1])
    return found


def simulate(corner, plan, nodes):
    """Run a count or swing deck. A ring faster than the step allows runs the deck again with the
    step from the frequency it reached."""
    table = f"{plan.name}.txt"
    for _ in range(2):
        spice.run_retried(corner, plan.name, f"* divider bench, N = {plan.ratio} in band {plan.band}",
                          lambda options, scale: plan.body(nodes, options, scale, table))
        waves = spice.read_table(corner.folder / table, plan.signals + nodes)
        plan.read(waves)
        top = max(divide.window_frequency(waves["time"], waves["o1p"] - waves["o1n"], first * 1e-9, last * 1e-9)
                  for first, last in plan.steady())
        if top <= plan.fastest_hz:
            return waves
        spice.say(BENCH, f"{plan.name}: the ring ran at {top / 1e6:.0f} MHz, above the "
                         f"{plan.fastest_hz / 1e6:.0f} MHz of its step, running it again")
        plan.fastest_hz = 1.05 * top
    raise measure.MeasureError(f"{plan.name}: the ring ran faster than the step allows twice")


def ring_cycles(waves):
    """Rising edges of ring stage 1 and the smaller single-ended swing of each cycle."""
    time = waves["time"]
    ring = measure.crossings(time, waves["o1p"] - waves["o1n"], 0.0, "rise")
    ends, swing_p = divide.cycle_swings(time, waves["o1p"], ring)
    _, swing_n = divide.cycle_swings(time, waves["o1n"], ring)
    return ring, ends, numpy.minimum(swing_p, swing_n)


def judge_count(corner, plan, waves):
    """Counts, swing at both window ends, restart delay and pll_div4 rail current of one ratio."""
    time = waves["time"]
    level = corner.vdd / 2
    ring, ends, swings = ring_cycles(waves)
    clock = measure.crossings(time, waves["cnt_clk"], level, "rise")
    output = measure.crossings(time, waves["div_clk"], level, "rise")
    reference = measure.crossings(time, waves["ref"], level, "rise")
    result = {"ratio": plan.ratio, "band": plan.band, "errors": [], "ends": {}}

    # time the restart from the first reference edge after sync falls
    delay, period, error = divide.restart_delay(reference, SYNC_FALL_NS * 1e-9, output, clock, plan.ratio // 4)
    result["restart"] = (delay, period, error)
    release = reference[reference > SYNC_FALL_NS * 1e-9][0]
    first_output = output[output > release][0]
    if first_output > plan.step_ns * 1e-9:
        raise measure.MeasureError(f"N {plan.ratio}: the first divider edge at {first_output * 1e9:.2f} ns "
                                   f"came after the window step at {plan.step_ns:.2f} ns")

    # count whole divider periods, N ring cycles each
    whole = divide.edges_within(output, first_output, min(plan.stop_ns * 1e-9, ring[-1]))
    if whole.size < 2:
        raise measure.MeasureError(f"N {plan.ratio}: no whole divider period before {plan.stop_ns:.1f} ns")
    result["errors"].append(divide.count_error(divide.cycle_counts(ring, whole), plan.ratio))

    # count cnt_clk periods, four ring cycles each, and take the swing at each window end
    windows = dict(zip((plan.first, plan.second), plan.steady()))
    for vctrl, (first, last) in windows.items():
        first, last = first * 1e-9, min(last * 1e-9, ring[-1])
        inside = divide.edges_within(clock, first, last)
        if inside.size < 3:
            raise measure.MeasureError(f"N {plan.ratio}, {vctrl} V: {inside.size} cnt_clk edges in the window")
        miscount = divide.count_error(divide.cycle_counts(ring, inside), 4)
        cycles = (ends >= first) & (ends <= last)
        result["errors"].append(miscount)
        result["ends"][vctrl] = {"swing": float(numpy.median(swings[cycles])), "cnt_error": miscount,
                                 "frequency": divide.window_frequency(time, waves["o1p"] - waves["o1n"], first, last)}

    counted = (time >= REFERENCE_NS * 1e-9) & (time <= plan.stop_ns * 1e-9)
    result["i_div4"] = float(numpy.mean(waves["i(vprobe_div4)"][counted]))
    return result


def judge_swing(plan, waves):
    """pll_div4's smallest dividing swing, from both of its stages, and the ring frequency there."""
    time = waves["time"]
    ring, ends, swings = ring_cycles(waves)

    def both_ways(positive, negative):
        difference = waves[positive] - waves[negative]
        return numpy.sort(numpy.concatenate([measure.crossings(time, difference, 0.0, "rise"),
                                             measure.crossings(time, difference, 0.0, "fall")]))

    first = both_ways("xdiv4.bp", "xdiv4.bn")
    stages = [(ring, first, 1.0), (first, both_ways("q4p", "q4n"), 2.0)]
    smallest, when, failed = divide.sensitivity(ends, swings, stages, plan.ramp_ns * 1e-9)
    nearby = ring[ring <= when][-4:]
    return {"ratio": plan.ratio, "vctrl": plan.vctrl, "swing": smallest, "failed": failed,
            "frequency": float((nearby.size - 1) / (nearby[-1] - nearby[0]))}


def main():
    corner = spice.Corner()
    started = spice.cpu_seconds()
    spice.say(BENCH, f"corner {corner.name}, {corner.temp:g} C, {corner.view}, "
                     "real bias cell, regulator, V-to-I and ring")
    judged = judged_instances()
    devices = lv_devices(corner.netlist.read_text(), judged)
    nodes = nodes_to_save(devices)

    # pick the bands
    picked, seen = pick_bands(corner)
    for ratio in RATIOS:
        spice.say(BENCH, f"N {ratio}: band {picked[ratio]} at {seen[picked[ratio]] / 1e6:.1f} MHz at V_mid")

    # run the count and swing decks side by side, longest first
    counts = [CountRun(ratio, picked[ratio], seen[picked[ratio]], corner.vdd) for ratio in RATIOS]
    ramps = [SwingRun(ratio, picked[ratio], seen[picked[ratio]]) for ratio in SENSED]
    with ThreadPoolExecutor(WORKERS) as pool:
        tables = list(pool.map(lambda plan: simulate(corner, plan, nodes), counts + ramps))
    results = [judge_count(corner, plan, waves) for plan, waves in zip(counts, tables)]
    sensed = [judge_swing(plan, waves) for plan, waves in zip(ramps, tables[len(counts):])]
    stress = max(worst_stress(devices, waves) for waves in tables)

    # report the conditions
    for result in results:
        for vctrl, end in result["ends"].items():
            spice.say(BENCH, f"N {result['ratio']}, band {result['band']}, vctrl {vctrl} V: ring {end['frequency'] / 1e6:.1f} MHz, "
                             f"swing {end['swing']:.3f} V, cnt_clk miscount {end['cnt_error']}")
        delay, period, _ = result["restart"]
        spice.say(BENCH, f"M {result['ratio'] // 4}: restart delay {delay * 1e9:.3f} ns, {delay / period:.3f} clk periods")
    for found in sensed:
        spice.say(BENCH, f"N {found['ratio']}, vctrl {found['vctrl']} V: div4 divides down to {found['swing']:.3f} V "
                         f"at {found['frequency'] / 1e6:.0f} MHz" + ("" if found["failed"] else ", the smallest swing reached"))
    volts, device, pair, when = stress
    spice.say(BENCH, f"worst thin-oxide stress on {device} across {pair} at {when * 1e9:.2f} ns")

    swing_min = min(end["swing"] for result in results for end in result["ends"].values())
    sensitivity = max(found["swing"] for found in sensed)
    print(f"count_error = {max(max(result['errors']) for result in results)}")
    print(f"sensitivity_margin = {swing_min / sensitivity:.3f}")
    print(f"swing_min_v = {swing_min:.4f}")
    print(f"div4_sensitivity_v = {sensitivity:.4f}")
    print(f"restart_error_clk = {max(result['restart'][2] for result in results):.3f}")
    print(f"lv_stress_v = {volts:.4f}")
    for result in results:
        print(f"band_{result['ratio']} = {result['band']}")
    print(f"i_div4_ma = {1e3 * numpy.mean([result['i_div4'] for result in results]):.4f}")
    spice.say(BENCH, "CPU of each run " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in spice.CPU_SECONDS.items()))
    print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, StressError, OSError) as error:
        spice.fail(BENCH, str(error))
