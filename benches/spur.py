"""Reference-spur bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import closedloop, detector, spice  # noqa: E402
from pllbench.closedloop import REFERENCE_HZ, V_HI, V_LO, V_MID  # noqa: E402
from pllbench.measure import MeasureError, crossings  # noqa: E402
from pllbench.ring import window_frequency  # noqa: E402
from pllbench.spur import (balanced, deviation, harmonics, local_gains, sideband_dbc, step_gain,  # noqa: E402
                           step_transfer, worst)
from pllbench.supply import cycle_means  # noqa: E402

BENCH = "spur"
RATIO = 32
TARGET_HZ = RATIO * REFERENCE_HZ
PERIOD_NS = 1e9 / REFERENCE_HZ
POINTS = {"lo": V_LO, "mid": V_MID, "hi": V_HI}
ORDERS = (1, 2, 3, 4, 5)

# Ring run
PROBE_BANDS = (8, 24)
PROBE_START_NS = 2.0
# Band 24 runs at about 0.93 GHz at the cold crossings, and a window must hold three zero crossings
PROBE_WINDOW_NS = 2.5
RING_START_NS = 5.0
RING_WINDOW_NS = 1.5
# A step from band 8 to 24 settles within about 2.5 ns at tt
BAND_SETTLE_NS = 2.5
CONTROL_SETTLE_NS = 5.0
RAIL_STEP_V = 0.05
# The rail's step response is taken to hold its value after this record. It leaves out part of
# the V-to-I's V_mid tap, which follows the rail with about 6 ns. The rail path stays 24 dB or
# more below the control path at tt, slow and fast.
RAIL_RECORD_NS = 4.0
HIGHEST_MARGIN = 1.15

# Lock runs
FAST_OFF_NS = 1.0
# An early reference pulse takes ref_lost down, which is high from power-up until the first edge
EARLY_PULSE_NS = (0.5, 2.5)
FIRST_EDGE_NS = 4.0
# A warm-up cycle with the divider at the first offset, then one cycle at each offset. The two give
# the lock by extrapolation to zero net charge.
OFFSETS_NS = (0.0, 0.1)
WINDOW_LEAD_NS = 3.0
# The rail's window starts after the regulator has left its fast mode
RAIL_START_NS = 9.0
# A 500 ps step could cross the end of the regulator's refresh pulse in one go. A Newton iterate
# there took the kit and2's PSP model to a square root of a negative number, and ngspice restarted
# every shorter step from the NaN.
LOCK_STEP_PS = 250.0


# Ring

def ring_body(levels, points, rail_points, stop_ns, step_ps, output):
    def body(options, scale):
        step = step_ps * scale
        driver_lines, nets = closedloop.drivers(levels)
        return "\n".join([
            closedloop.supplies(),
            driver_lines,
            closedloop.oscillator(nets, points, rail_points=rail_points),
            closedloop.held_levels(),
            f".option method=trap {options}",
            ".control",
            "save v(o1p) v(o1n) v(vrail)",
            f"tran {step:.2f}p {stop_ns:.3f}n 0 {step:.2f}p",
            f"wrdata {output} v(o1p)-v(o1n) v(vrail)",
            ".endc",
        ])
    return body


def probe(corner):
    """The probe bands at V_mid one after the other, and the band that selection picks for the target
    from the band law through them."""
    first, second = PROBE_BANDS
    switch = PROBE_START_NS + PROBE_WINDOW_NS
    windows = {first: (PROBE_START_NS, switch), second: (switch + BAND_SETTLE_NS, switch + BAND_SETTLE_NS + PROBE_WINDOW_NS)}
    stop = windows[second][1]
    levels = {"bias_en": 1, "reg_en": 1, "reg_fast": 1, "ref_idle": 0}
    for bit in range(5):
        steps = [(0.0, first >> bit & 1), (switch, second >> bit & 1)]
        levels[f"band{bit}"] = steps if steps[0][1] != steps[1][1] else steps[0][1]
    step = min(closedloop.time_step_ps(closedloop.prior_highest(first, (V_MID,))), closedloop.STEP_LIMIT_PS)
    spice.say(BENCH, f"probe: bands {first} and {second} at V_mid, {stop:.1f} ns at {step:.2f} ps")
    folder = corner.within("probe")
    spice.run_retried(folder, "probe", "* spur bench, probe bands at V_mid",
                      ring_body(levels, [f"0 {V_MID}"], None, stop, step, "probe.txt"))
    table = spice.read_table(folder.folder / "probe.txt", ["ring", "rail"])
    seen = {band: {V_MID: window_frequency(table["time"], table["ring"], start * 1e-9, end * 1e-9)}
            for band, (start, end) in windows.items()}
    fit = closedloop.BandFit(seen)
    band = min(range(closedloop.BANDS), key=lambda code: abs(fit.frequency(code, V_MID) - TARGET_HZ))
    estimate = fit.frequency(band, V_MID)
    spice.say(BENCH, "probe: " + ", ".join(f"band {code} at {curve[V_MID] / 1e6:.1f} MHz" for code, curve in seen.items())
              + f", band {band} picked at about {estimate / 1e6:.1f} MHz, {spice.CPU_SECONDS['probe']:.0f} s of CPU")
    return band, estimate


def ring_schedule():
    """Windows (start, stop) in ns at V_lo, V_mid and V_hi, the rail step's time, the vctrl PWL points
    and the end of the run."""
    windows, points, time = {}, [f"0 {V_LO}"], RING_START_NS
    previous = None
    for name, level in POINTS.items():
        if previous is not None:
            points += [f"{time:.3f}n {previous}", f"{time + 0.05:.3f}n {level}"]
            time += CONTROL_SETTLE_NS
        windows[name] = (time, time + RING_WINDOW_NS)
        time += RING_WINDOW_NS
        previous = level
    return windows, time, points, time + RAIL_RECORD_NS


def ring_gains(corner, band, estimate):
    """Frequency and local gain of the picked band at V_lo, V_mid and V_hi, then the rail's step
    response at V_hi and its transfer at each harmonic."""
    windows, rail_time, points, stop = ring_schedule()
    rail_points = ["0 0", f"{rail_time:.3f}n 0", f"{rail_time + 0.05:.3f}n {RAIL_STEP_V}"]
    levels = {"bias_en": 1, "reg_en": 1, "reg_fast": 1, "ref_idle": 0} | {f"band{bit}": band >> bit & 1 for bit in range(5)}
    step = min(closedloop.time_step_ps(HIGHEST_MARGIN * estimate), closedloop.STEP_LIMIT_PS)
    spice.say(BENCH, f"ring: band {band} at V_lo, V_mid and V_hi, then a {RAIL_STEP_V * 1e3:g} mV rail step, "
                     f"{stop:.1f} ns at {step:.2f} ps")
    folder = corner.within("ring")
    spice.run_retried(folder, "ring", f"* spur bench, band {band} at three points and a rail step",
                      ring_body(levels, points, rail_points, stop, step, "ring.txt"))
    table = spice.read_table(folder.folder / "ring.txt", ["ring", "rail"])
    frequencies = {name: window_frequency(table["time"], table["ring"], start * 1e-9, end * 1e-9)
                   for name, (start, end) in windows.items()}
    gains = dict(zip(POINTS, local_gains(list(POINTS.values()), list(frequencies.values()))))

    # take the rail's step response cycle by cycle
    edges = crossings(table["time"], table["ring"], 0.0, "rise")
    edges = edges[edges >= (rail_time + 0.05) * 1e-9]
    if edges.size < 4:
        raise MeasureError(f"{edges.size} ring edges after the rail step")
    times = (edges[1:] + edges[:-1]) / 2 - rail_time * 1e-9
    response = (1 / numpy.diff(edges) - frequencies["hi"]) / RAIL_STEP_V
    rail_gains = step_transfer(times, response, ORDERS, REFERENCE_HZ)
    settled = step_gain(frequencies["hi"], window_frequency(table["time"], table["ring"], (stop - RING_WINDOW_NS) * 1e-9,
                                                            stop * 1e-9), RAIL_STEP_V)
    for name in POINTS:
        spice.say(BENCH, f"ring at {name}: {frequencies[name] / 1e6:.1f} MHz, Kv {gains[name] / 1e6:.1f} MHz/V")
    spice.say(BENCH, f"rail at V_hi: {response[0] / 1e6:.1f} MHz/V in the first cycle, {settled / 1e6:.1f} MHz/V "
                     f"at the end, {abs(rail_gains[1]) / 1e6:.1f} MHz/V at {REFERENCE_HZ / 1e6:g} MHz, "
                     f"{spice.CPU_SECONDS['ring']:.0f} s of CPU")
    return frequencies, gains, rail_gains, settled


# Lock run

def lock_levels(trim):
    levels = {"bias_en": 1, "reg_en": 1, "reg_fast": [(0.0, 1), (FAST_OFF_NS, 0)], "pump_en": 1, "rst": 0,
              "force0": 0, "force1": 0}
    return levels | {f"trim{bit}": trim >> bit & 1 for bit in range(5)}


def bias_and_rail(nets):
    """Bias cell and regulator, the rail loaded as in the loop bench's settling run with the V-to-I on
    it, the filter on vctrl, and the bias outputs that the ring and dividers would take."""
    return "\n".join([
        f"Xbias vdd33 0 {nets['bias_en']} iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok pll_bias",
        f"Xreg vdd33 vdd 0 {nets['ref']} {nets['reg_en']} {nets['reg_fast']} vgate_ref iref_ok vrail rail_ok pll_reg",
        "Xfilter vctrl vc1 0 pll_filter",
        "Xvtoi vrail 0 vctrl iref_ring tail_a tail_b pll_vtoi",
        "* ring and divider current on the rail, and the bias currents they take",
        closedloop.rail_load(closedloop.RING_LOAD_OHM),
        "Xdiv_bias iref_div iref_div 0 0 sg13_lv_nmos w=2u l=1u",
        "Xconv_bias iref_conv iref_conv 0 0 sg13_lv_nmos w=2u l=1u",
        "Xoutconv_bias iref_outconv iref_outconv 0 0 sg13_lv_nmos w=2u l=1u",
        "Xload_ok ok_n rail_ok vbench 0 sg13g2_inv_1",
    ])


def pump(nets):
    trims = " ".join(nets[f"trim{bit}"] for bit in range(5))
    return (f"Xpump vdd 0 {nets['up']} {nets['upb']} {nets['dn']} {nets['dnb']} {nets['pump_en']} {nets['ref_lost']} "
            f"{trims} {nets['force0']} {nets['force1']} iref_pump vctrl vc1 pll_pump")


def lock_schedule():
    """Reference and divider edges, the start of each cycle's window and the end, in ns."""
    offsets = (OFFSETS_NS[0],) + OFFSETS_NS
    rises = [FIRST_EDGE_NS + cycle * PERIOD_NS for cycle in range(len(offsets))]
    starts = [rise - WINDOW_LEAD_NS for rise in rises]
    stop = max(starts[-1] + PERIOD_NS, RAIL_START_NS + 2 * PERIOD_NS) + 0.1
    return rises, offsets, starts, stop


def lock_run(corner, name, trim):
    """Detector, pump, filter and regulator in lock at one point, vctrl held there. Returns the mean
    and harmonics of the pump's current in each cycle, and the rail's harmonics."""
    rises, offsets, starts, stop = lock_schedule()
    level = POINTS[name]
    driver_lines, nets = closedloop.drivers(lock_levels(trim))
    nets["ref"] = "ref"
    early = [(EARLY_PULSE_NS[0], True), (EARLY_PULSE_NS[1], False)]
    reference = detector.clock_pwl(early + detector.cycles(rises), stop)
    divider = detector.clock_pwl(detector.cycles([rise + offset for rise, offset in zip(rises, offsets)]), stop)
    body = lambda options, scale: "\n".join([
        closedloop.supplies(),
        driver_lines,
        f"Vref_source ref_source 0 {reference}",
        "Xdrive_ref ref ref_source vbench 0 sg13g2_buf_2",
        f"Vdiv_source div_source 0 {divider}",
        "Xdrive_div div_clk div_source vbench 0 sg13g2_buf_2",
        f"Xpfd vdd 0 ref div_clk {nets['rst']} up upb dn dnb early late ref_lost pll_pfd",
        pump(nets | {name: name for name in ("up", "upb", "dn", "dnb", "ref_lost")}),
        bias_and_rail(nets),
        "* vctrl held at the point, so the source takes the current of every block on it",
        f"Vhold vctrl 0 {level}",
        "Xload_div div_q div_qn div_clk vbench vbench vbench 0 sg13g2_dfrbp_1",
        "Xload_early early_n early vbench 0 sg13g2_inv_1",
        "Xload_late late_n late vbench 0 sg13g2_inv_1",
        closedloop.held_levels(),
        "* Gear, because trap rings in the current of a source that holds a node. The operating point",
        "* with the bias enabled from the start needs a larger gmin to converge.",
        f".option method=gear gmin=1e-10 {options}",
        ".control",
        "save vhold#branch v(vrail)",
        f"tran {LOCK_STEP_PS * scale:.1f}p {stop:.3f}n 0 {LOCK_STEP_PS * scale:.1f}p",
        f"wrdata lock_{name}.txt i(vhold) v(vrail)",
        ".endc",
    ])
    label = f"lock_{name}"
    folder = corner.within(label)
    spice.run_retried(folder, label, f"* spur bench, detector, pump and regulator in lock at {level} V", body)
    table = spice.read_table(folder.folder / f"{label}.txt", ["current", "rail"])
    period = PERIOD_NS * 1e-9
    cycles = []
    for start in starts:
        start *= 1e-9
        mean = float(cycle_means(table["time"], table["current"], [start, start + period])[0])
        cycles.append((mean, harmonics(table["time"], table["current"], period, start, 1, ORDERS, drift=False)))
    rail = harmonics(table["time"], table["rail"], period, RAIL_START_NS * 1e-9, 2, ORDERS)
    warm, first = cycles[0][1][1], cycles[1][1][1]
    spice.say(BENCH, f"{label}: pump current at {REFERENCE_HZ / 1e6:g} MHz {abs(first) * 1e9:.2f} nA, "
                     f"{abs(first - warm) / abs(first) * 100:.1f} % from the warm-up cycle's, "
                     f"rail {abs(rail[1]) * 1e6:.2f} uV, {spice.CPU_SECONDS[label]:.0f} s of CPU")
    return dict(zip(OFFSETS_NS, cycles[1:])), rail


def admittances(corner, trim):
    """Admittance of vctrl with the pump idle, at each harmonic and point, from an AC run."""
    levels = lock_levels(trim) | {"reg_fast": 1, "ref_idle": 0, "up": 0, "upb": 1, "dn": 0, "dnb": 1, "ref_lost": 0}
    driver_lines, nets = closedloop.drivers(levels)
    nets["ref"] = nets["ref_idle"]
    control = []
    for name, level in POINTS.items():
        control += [f"alter Vdrive dc={level}",
                    f"ac lin {len(ORDERS)} {ORDERS[0] * REFERENCE_HZ:g} {ORDERS[-1] * REFERENCE_HZ:g}",
                    f"wrdata admittance_{name}.txt real(i(Vdrive)) imag(i(Vdrive))"]
    body = "\n".join([
        closedloop.supplies(),
        driver_lines,
        bias_and_rail(nets),
        pump(nets),
        f"Vdrive vctrl 0 DC {V_MID} AC 1",
        "* The operating point with the bias enabled from the start needs a larger gmin to converge.",
        ".option gmin=1e-10",
        ".control",
        *control,
        ".endc",
    ])
    folder = corner.within("admittance")
    spice.run(folder, "admittance", "* spur bench, vctrl admittance with the pump idle", body)
    found = {}
    for name in POINTS:
        table = spice.read_table(folder.folder / f"admittance_{name}.txt", ["real", "imag"])
        if table["time"].size != len(ORDERS):
            raise MeasureError(f"the admittance run at {name} gives {table['time'].size} frequencies, not {len(ORDERS)}")
        # The source's current flows into its positive node, so the circuit takes the opposite
        found[name] = {order: -complex(re, im) for order, re, im in zip(ORDERS, table["real"], table["imag"])}
    return found


def main():
    corner = spice.Corner()
    spice.say(BENCH, f"corner {corner.name}, {corner.temp:g} C, {corner.view}")

    # pick the band and measure the ring's gains
    band, estimate = probe(corner)
    frequencies, gains, rail_gains, rail_settled = ring_gains(corner, band, estimate)
    if not min(frequencies["lo"], frequencies["hi"]) <= TARGET_HZ <= max(frequencies["lo"], frequencies["hi"]):
        spice.say(BENCH, f"band {band} does not reach {TARGET_HZ / 1e6:.0f} MHz within the window")
    trim = closedloop.trim_code(RATIO, closedloop.gain_count(frequencies["lo"]), closedloop.gain_count(frequencies["hi"]))

    # run the detector, pump and regulator in lock
    spice.say(BENCH, f"lock runs at trim code {trim}, {lock_schedule()[-1]:.1f} ns each")
    with ThreadPoolExecutor(len(POINTS) + 1) as pool:
        admittance_job = pool.submit(admittances, corner, trim)
        jobs = {name: pool.submit(lock_run, corner, name, trim) for name in POINTS}
        runs = {name: job.result() for name, job in jobs.items()}
        admittance = admittance_job.result()

    # combine the two paths at each harmonic
    totals, control_paths, rail_paths = {}, {}, {}
    for name in POINTS:
        cycles, rail = runs[name]
        (first_mean, first), (second_mean, second) = (cycles[offset] for offset in OFFSETS_NS)
        current, share = balanced(first, second, first_mean, second_mean)
        balance_ps = (OFFSETS_NS[0] + share * (OFFSETS_NS[1] - OFFSETS_NS[0])) * 1e3
        control = {order: current[order] / admittance[name][order] for order in ORDERS}
        for order in ORDERS:
            key = f"{name}, harmonic {order}"
            totals[key] = sideband_dbc(deviation(gains[name], control[order], rail_gains[order], rail[order]), order,
                                       REFERENCE_HZ)
            control_paths[key] = sideband_dbc(deviation(gains[name], control[order], 0, 0), order, REFERENCE_HZ)
            rail_paths[key] = sideband_dbc(deviation(0, 0, rail_gains[order], rail[order]), order, REFERENCE_HZ)
        point, _ = worst({key: value for key, value in totals.items() if key.startswith(f"{name},")})
        spice.say(BENCH, f"{name}: balance at {balance_ps:.1f} ps, vctrl " +
                  ", ".join(f"{abs(control[order]) * 1e6:.2f}" for order in ORDERS) + " uV and rail " +
                  ", ".join(f"{abs(rail[order]) * 1e6:.2f}" for order in ORDERS) + " uV at harmonics 1 to 5")
        print(f"f_{name}_mhz = {frequencies[name] / 1e6:.2f}")
        print(f"kv_{name}_mhz_per_v = {gains[name] / 1e6:.1f}")
        print(f"vctrl_ripple_{name}_uv = {abs(control[1]) * 1e6:.3f}")
        print(f"rail_ripple_{name}_uv = {abs(rail[1]) * 1e6:.3f}")
        print(f"balance_offset_{name}_ps = {balance_ps:.1f}")
        print(f"spur_{name}_dbc = {point:.2f}")

    # report the worst over the window
    spice.say(BENCH, f"figures from the {corner.view}: gains from the ring run, ripple from the lock run")
    control_worst, control_at = worst(control_paths)
    rail_worst, rail_at = worst(rail_paths)
    total, total_at = worst(totals)
    spice.say(BENCH, f"worst total at {total_at}, control path at {control_at}, rail path at {rail_at}")
    print(f"band = {band}")
    print(f"trim_code = {trim}")
    print(f"rail_gain_settled_mhz_per_v = {rail_settled / 1e6:.1f}")
    print(f"rail_gain_48mhz_mhz_per_v = {abs(rail_gains[1]) / 1e6:.1f}")
    print(f"reference_spur_vctrl_dbc = {control_worst:.2f}")
    print(f"reference_spur_rail_dbc = {rail_worst:.2f}")
    print(f"reference_spur_dbc = {total:.2f}")
    spice.say(BENCH, "CPU by run: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in spice.CPU_SECONDS.items()))
    spice.report_retries()
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError, closedloop.LoopError) as error:
        spice.fail(BENCH, str(error))
