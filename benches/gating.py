"""Output gate bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy  # noqa: E402

from pllbench import closedloop, spice  # noqa: E402
from pllbench.closedloop import REFERENCE_HZ, STEP_LIMIT_PS, V_HI, V_LO, V_MID, LoopError  # noqa: E402
from pllbench.gating import edge_offset, event_after, gate_periods, shortest_after  # noqa: E402
from pllbench.measure import MeasureError, crossings  # noqa: E402
from pllbench.ring import window_frequency  # noqa: E402

BENCH = "gating"
RATIOS = (24, 32)
SLOTS = 2
REFERENCE_NS = 1e9 / REFERENCE_HZ
NEW_BAND = 16
# Reference cycles from the fall of out_en to the band step, and the prefix of each order's figures
ORDERS = {"controller": 2, "same_edge": 0}
PREFIXES = {"controller": "", "same_edge": "same_edge_"}

# Probe bands at V_lo, V_mid and V_hi
PROBE_BANDS = (8, 24)
PROBE_LEVELS = (V_LO, V_MID, V_HI)
PROBE_START_NS = 2.5
PROBE_WINDOW_NS = 2.5
# A step from band 8 to 24 needs about 2.5 ns to settle
PROBE_SETTLE_NS = 2.5
HIGHEST_MARGIN = 1.1

# Event runs
START_NS = 3.0
PERIODS_BEFORE = 4
QUIET_PERIODS = 3
STOP_PERIODS = QUIET_PERIODS + 2.5
# out_en falls just after a sampling edge of the gate's flop (a falling edge of clk_int). The gate
# then passes one more whole pulse, the last one that a band step on the same edge can reach.
EVENT_DELAY_NS = 0.02
# After a band step the ring runs up to 1.75 times fast for about 2.5 ns (band 14 to 16 at slow)
BAND_RECORD_NS = 3.0
# The phase run's steps lie past its end
UNUSED_NS = 1000.0
MATCH_LIMIT_S = 1e-12
SIGNALS = ["clk_out", "clk_int"]


def run_levels(band):
    return {"bias_en": 1, "reg_en": 1, "reg_fast": 1, "ref_idle": 0} | {f"band{bit}": band >> bit & 1 for bit in range(5)}


def stepped(levels, name, steps):
    """levels with the pin stepped through (ns, level) points, or held where it never changes."""
    return levels | {name: steps if len({level for _, level in steps}) > 1 else steps[0][1]}


def transient(body, step_ps, stop_ns, options, table, signals):
    vectors = " ".join(f"v({name})" for name in signals)
    return "\n".join([
        body,
        closedloop.held_levels(),
        f".option method=trap {options}",
        ".control",
        f"save {vectors}",
        f"tran {step_ps:.2f}p {stop_ns:.3f}n 0 {step_ps:.2f}p",
        f"wrdata {table} {vectors}",
        ".endc",
    ])


# Band and lock voltage

def probe_run(corner, level):
    """The probe bands one after the other with vctrl held at level: {band: frequency}."""
    first, second = PROBE_BANDS
    switch = PROBE_START_NS + PROBE_WINDOW_NS
    begin = switch + PROBE_SETTLE_NS
    windows = {first: (PROBE_START_NS, switch), second: (begin, begin + PROBE_WINDOW_NS)}
    levels = run_levels(first)
    for bit in range(5):
        levels = stepped(levels, f"band{bit}", [(0.0, first >> bit & 1), (switch, second >> bit & 1)])
    step = min(closedloop.time_step_ps(closedloop.prior_highest(first, (level,))), STEP_LIMIT_PS)
    name = f"probe_{round(level * 1000)}"
    folder = corner.within(name)

    def body(options, scale):
        driver_lines, nets = closedloop.drivers(levels)
        deck = "\n".join([closedloop.supplies(), driver_lines, closedloop.oscillator(nets, [], held=level)])
        return transient(deck, step * scale, windows[second][1], options, f"{name}.txt", ["o3p", "o3n"])

    spice.run_retried(folder, name, f"* gating bench, bands {first} and {second} at {level} V", body)
    waves = spice.read_table(folder.folder / f"{name}.txt", ["o3p", "o3n"])
    return {band: window_frequency(waves["time"], waves["o3p"] - waves["o3n"], start * 1e-9, stop * 1e-9)
            for band, (start, stop) in windows.items()}


def lock_points(corner, pool):
    """Band and lock voltage of each ratio as the loop bench picks them: the band law through the
    probe bands, the band nearest each target at V_mid, and the lock voltage on that band's curve.
    Returns {ratio: (band, vctrl)} and the table of every band at the probe levels."""
    jobs = {level: pool.submit(probe_run, corner, level) for level in PROBE_LEVELS}
    measured = {band: {} for band in PROBE_BANDS}
    for level, job in jobs.items():
        for band, hertz in job.result().items():
            measured[band][level] = hertz
    for band, curve in measured.items():
        spice.say(BENCH, f"probe band {band}: " + ", ".join(f"{hertz / 1e6:.1f}" for hertz in curve.values())
                  + " MHz at V_lo, V_mid, V_hi")
    table = closedloop.ring_table(closedloop.BandFit(measured), measured, PROBE_LEVELS)
    points = {}
    for ratio in RATIOS:
        target = ratio * REFERENCE_HZ
        band = closedloop.nearest_band(table, PROBE_LEVELS, target)
        points[ratio] = (band, closedloop.lock_voltage(PROBE_LEVELS, table[band], target))
    return points, table


# Event runs

class Plan:
    """One ratio's runs: the phase run in the lock band with out_en high, and the two event runs, in
    which out_en falls and the band steps to 16 on the same edge or two reference cycles later."""

    def __init__(self, ratio, band, vctrl, table):
        self.ratio, self.band, self.vctrl = ratio, band, vctrl
        self.period_ns = 1e9 / (ratio * REFERENCE_HZ)
        self.phase_ns = START_NS + (PERIODS_BEFORE + 2.5) * self.period_ns
        self.event_ns = None
        self.attempt = 0
        hertz = [float(numpy.interp(vctrl, PROBE_LEVELS, table[code])) for code in (band, NEW_BAND)]
        self.step_ps = min(closedloop.time_step_ps(HIGHEST_MARGIN * max(hertz)), STEP_LIMIT_PS)

    def band_ns(self, order):
        return self.event_ns + ORDERS[order] * REFERENCE_NS

    def stop_ns(self, order):
        return max(self.event_ns + STOP_PERIODS * self.period_ns, self.band_ns(order) + BAND_RECORD_NS)

    def body(self, event_ns, band_ns, stop_ns):
        levels = stepped(run_levels(self.band), "out_en", [(0.0, 1), (event_ns, 0)])
        for bit in range(5):
            levels = stepped(levels, f"band{bit}", [(0.0, self.band >> bit & 1), (band_ns, NEW_BAND >> bit & 1)])
        driver_lines, nets = closedloop.drivers(levels)
        deck = "\n".join([closedloop.supplies(), driver_lines,
                          closedloop.oscillator(nets, [], held=self.vctrl, enable=nets["out_en"])])
        return lambda options, scale: transient(deck, self.step_ps * scale, stop_ns, options, "waves.txt", SIGNALS)


def simulate(corner, name, title, body, first=0):
    """Run a deck with the retry options from index first on, at the step that they carry. Returns
    the waves and the index of the options that ran."""
    folder = corner.within(name)
    tried = []

    def retried(options, scale):
        tried.append(options)
        return body(options, scale * spice.RETRY_STEP ** first)

    spice.run_retried(folder, name, title, retried, spice.RETRY_OPTIONS[first:])
    return spice.read_table(folder.folder / "waves.txt", SIGNALS), first + len(tried) - 1


def phase_run(corner, plan):
    """The event runs up to the event, to place it against clk_int.

    The ring starts from its balanced operating point, so its phase at a given time is known only
    from a run that is the same deck up to that time. This run holds the event runs' sources with
    their steps past its end. Returns the falling edges of clk_int."""
    name = f"phase_{plan.ratio}"
    spice.say(BENCH, f"{name}: band {plan.band} at {plan.vctrl:.4f} V, {plan.phase_ns:.2f} ns at {plan.step_ps:.2f} ps")
    waves, plan.attempt = simulate(corner, name, f"* gating bench, N = {plan.ratio} in its lock band",
                                   plan.body(UNUSED_NS, UNUSED_NS, plan.phase_ns))
    falls = crossings(waves["time"], waves["clk_int"], corner.vdd / 2, "fall")
    earliest = START_NS + (PERIODS_BEFORE + 1) * plan.period_ns
    plan.event_ns = 1e9 * event_after(falls, earliest * 1e-9, EVENT_DELAY_NS * 1e-9)
    if plan.event_ns > plan.phase_ns:
        raise MeasureError(f"{name}: the event at {plan.event_ns:.3f} ns lies past the phase run")
    return falls


def event_run(corner, plan, order, phase_falls):
    """clk_out's periods against its mean before out_en falls, and clk_int's shortest period after
    the band step against the same mean."""
    name = f"{order}_{plan.ratio}"
    band_ns, stop_ns = plan.band_ns(order), plan.stop_ns(order)
    spice.say(BENCH, f"{name}: out_en falls at {plan.event_ns:.3f} ns, band {NEW_BAND} at {band_ns:.3f} ns, "
                     f"{stop_ns:.1f} ns at {plan.step_ps:.2f} ps")
    # Start from the phase run's options and step, so that the deck stays the phase run's up to the
    # event. A retry beyond them moves the phase, and the check below then fails the bench.
    waves, _ = simulate(corner, name, f"* gating bench, N = {plan.ratio}, band step {ORDERS[order]} reference "
                                      "cycles after out_en falls", plan.body(plan.event_ns, band_ns, stop_ns), plan.attempt)
    time, level = waves["time"], corner.vdd / 2

    # check the phase against the phase run
    offset = edge_offset(phase_falls, crossings(time, waves["clk_int"], level, "fall"), plan.event_ns * 1e-9)
    if offset > MATCH_LIMIT_S:
        raise MeasureError(f"{name}: clk_int moved by {offset * 1e12:.2f} ps from the phase run before the event")

    # measure the gate and the clock it holds off
    gate = gate_periods(time, waves["clk_out"], waves["clk_int"], level, START_NS * 1e-9, plan.event_ns * 1e-9,
                        PERIODS_BEFORE, QUIET_PERIODS)
    clock = shortest_after(crossings(time, waves["clk_int"], level, "rise"), band_ns * 1e-9, gate.nominal)
    spice.say(BENCH, f"{name}: clk_int within {offset * 1e12:.3f} ps of the phase run up to the event, "
                     f"{gate.before} periods of {gate.nominal * 1e12:.1f} ps before out_en falls, "
                     f"{gate.after} rising edges after, shortest {gate.shortest * 1e12:.1f} ps from "
                     f"{gate.when * 1e9:.3f} ns, last rise at {gate.last_edge * 1e9:.3f} ns, clk_int down to "
                     f"{clock:.4f} of the period after the band step, {spice.CPU_SECONDS[name]:.0f} s of CPU")
    return gate, clock


def main():
    corner = spice.Corner()
    started = spice.cpu_seconds()
    spice.say(BENCH, f"corner {corner.name}, {corner.temp:g} C, {corner.view}")

    with ThreadPoolExecutor(SLOTS) as pool:
        points, table = lock_points(corner, pool)
        plans = [Plan(ratio, *points[ratio], table) for ratio in RATIOS]
        for plan in plans:
            spice.say(BENCH, f"N {plan.ratio}: band {plan.band}, lock at {plan.vctrl:.4f} V")
        phases = dict(zip(RATIOS, pool.map(lambda plan: phase_run(corner, plan), plans)))

        # start the controller's order first, since its runs are the longest
        runs = [(plan, order) for order in ORDERS for plan in plans]
        found = pool.map(lambda run: event_run(corner, *run, phases[run[0].ratio]), runs)
        results = {(plan.ratio, order): result for (plan, order), result in zip(runs, found)}

    # report each ratio
    ratios = {order: {} for order in ORDERS}
    clocks = {}
    for plan in plans:
        found = {order: results[(plan.ratio, order)] for order in ORDERS}
        nominal = found["same_edge"][0].nominal
        print(f"band_n{plan.ratio} = {plan.band}")
        print(f"vctrl_n{plan.ratio}_v = {plan.vctrl:.4f}")
        print(f"frequency_error_n{plan.ratio}_pct = {100 * (1 / (nominal * plan.ratio * REFERENCE_HZ) - 1):.3f}")
        for order, (gate, clock) in found.items():
            ratios[order][plan.ratio] = gate.ratio
            print(f"{PREFIXES[order]}period_ratio_n{plan.ratio} = {gate.ratio:.4f}")
            print(f"{PREFIXES[order]}edges_after_n{plan.ratio} = {gate.after}")
        clocks[plan.ratio] = min(clock for _, clock in found.values())
        print(f"clk_int_ratio_n{plan.ratio} = {clocks[plan.ratio]:.4f}")

    # report the worst of both ratios
    for order in ORDERS:
        value, ratio = closedloop.worst(ratios[order], larger=False)
        spice.say(BENCH, f"{order.replace('_', ' ')}: worst at N {ratio}")
        print(f"{PREFIXES[order]}period_ratio_min = {value:.4f}")
    print(f"clk_int_ratio_min = {closedloop.worst(clocks, larger=False)[0]:.4f}")
    spice.say(BENCH, "CPU of each run " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in spice.CPU_SECONDS.items()))
    print(f"cpu_s = {spice.cpu_seconds() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, LoopError) as error:
        spice.fail(BENCH, str(error))
