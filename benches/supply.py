"""Supply-ripple bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from pllbench import closedloop, spice  # noqa: E402
from pllbench.measure import MeasureError  # noqa: E402
from pllbench.ring import V_MID, window_frequency  # noqa: E402
from pllbench.supply import (period_jitter_pp, pick_band, rail_sensitivity, rising_edges,  # noqa: E402
                             ripple_window)

BENCH = "supply"

# Operating point
# The lowest output has the longest period, so the same share of frequency ripple moves its period
# most. Its band is the one that nearest-band selection picks at V_mid, and vctrl is held there
# because the loop's bandwidth of about 2 MHz is far below the ripple.
TARGET_HZ = 1.152e9

# Ripple on the 3.3 V supply (amplitude)
RIPPLE_HZ = 10e6
RIPPLE_V = 0.030
RUNS = {"ripple": RIPPLE_V, "floor": 0.0}

# Steps a ring cycle
FREQUENCY_STEPS = 50
JITTER_STEPS = 200
ESTIMATE_MARGIN = 0.1
SETTLED_MARGIN = 0.01

# Probe bands, their windows in ns and the highest frequency among them
# A band step from 16 to 31 takes about 1 ns to settle, and the ring about 2 ns to start.
PROBE_WINDOWS = {16: 3.0, 31: 4.0}
PROBE_HZ = 2.2e9
PROBE_START_NS = 2.5
PROBE_SETTLE_NS = 1.5

# Times in ns
SETPOINT_NS = 1.0
REFERENCE_NS = 5.0
SETTLE_NS = 30.0
SETTLE_WINDOW_NS = 10.0
RESTART_NS = 1.0
RESTART_TOLERANCE_V = 1e-3

PROCESSES = 2
SIGNALS = ["o3p", "o3n", "vrail"]


def save_line(nodes):
    """A save line for the vectors that a deck reads. Storing every node of the extracted ring at each
    of some 24,000 time points costs memory and CPU and feeds no figure."""
    return "save " + " ".join(f"v({node})" for node in nodes)


def supplies(ripple):
    return "\n".join([
        "* 3.3 V supply with its ripple, through an rppd of about 2 Ohm",
        f"Vdd33 vdd33_source 0 SIN({{vdd33}} {ripple:g} {RIPPLE_HZ:g})",
        "XRsource vdd33_source vdd33 0 rppd w=100u l=0.5u b=0",
        "Vdd vdd 0 {vdd}",
        "* bench drivers on their own supply",
        "Vbench vbench 0 {vdd}",
    ])


def front_end(levels, reference_ns=None):
    """Bias, regulator, V-to-I and ring with the ring bench's loads, and vctrl held at V_mid. With
    reference_ns, the regulator is refreshed from a 48 MHz reference whose first edge comes then."""
    driver_lines, nets = closedloop.drivers(levels)
    reference = "* no reference"
    if reference_ns is not None:
        nets["ref_idle"] = "ref"
        reference = closedloop.reference(reference_ns)
    bits = " ".join(nets[f"band{bit}"] for bit in range(5))
    return f"""
{driver_lines}
{reference}

* bias and rail
Xbias vdd33 0 {nets['bias_en']} iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok pll_bias
Xreg vdd33 vdd 0 {nets['ref_idle']} {nets['reg_en']} {nets['reg_fast']} vgate_ref iref_ok vrail rail_ok pll_reg
XMpump iref_pump iref_pump 0 0 sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XLok ok_load rail_ok vdd 0 sg13g2_inv_1

* oscillator
Xvtoi vrail 0 vctrl iref_ring tail_a tail_b pll_vtoi
Xring vrail 0 tail_a tail_b {bits} o1p o1n o3p o3n pll_ring

* next stages
Xdiv4 vrail 0 iref_div o1p o1n q4p q4n pll_div4
Xconv vrail vdd 0 iref_conv q4p q4n cnt_clk pll_cml2cmos
Xoutconv vrail vdd 0 iref_outconv o3p o3n clk_int pll_cml2cmos
XLcnt cnt_load cnt_clk vdd 0 sg13g2_inv_1
XLout out_load clk_int vdd 0 sg13g2_inv_4

* vctrl held through a 180 Ohm source and the filter's C2
Vset vset 0 {V_MID}
XRset vset vctrl 0 rppd w=4u l=2.6u b=0
XCset vctrl 0 cap_cmim w=28.7u l=28.7u
"""


def running_levels(band):
    """Static codes with the refresh switch under the reference from the start."""
    return {"bias_en": 1, "reg_en": 1, "reg_fast": 0} | {f"band{bit}": band >> bit & 1 for bit in range(5)}


def probe_body(schedule, stop_ns, step_ps, options):
    levels = {"bias_en": 1, "reg_en": 1, "reg_fast": 1, "ref_idle": 0}
    for bit in range(5):
        steps = [(0.0 if index == 0 else begin, band >> bit & 1) for index, (band, begin, _, _) in enumerate(schedule)]
        levels[f"band{bit}"] = steps if len({level for _, level in steps}) > 1 else steps[0][1]
    return "\n".join([
        supplies(0.0),
        front_end(levels),
        closedloop.held_levels(),
        f".option method=trap {options}",
        ".control",
        save_line(["o3p", "o3n", "vgate_ref"]),
        f"tran {step_ps:.3f}p {stop_ns:.3f}n 0 {step_ps:.3f}p",
        f"meas tran setpoint find v(vgate_ref) at={SETPOINT_NS}n",
        "wrdata probe.dat v(o3p) v(o3n)",
        ".endc",
    ])


def probe(corner):
    """Two bands at V_mid with the follower's gate held at its setpoint, and that setpoint. Returns
    the band nearest the target, its estimated frequency and the setpoint."""
    schedule, time = [], PROBE_START_NS
    for band, length in PROBE_WINDOWS.items():
        start = time if not schedule else time + PROBE_SETTLE_NS
        schedule.append((band, time, start, start + length))
        time = start + length
    step_ps = 1e12 / (FREQUENCY_STEPS * PROBE_HZ)
    bands = " and ".join(map(str, PROBE_WINDOWS))
    spice.say(BENCH, f"probe: bands {bands} at V_mid over {time:.1f} ns at {step_ps:.2f} ps")
    text = spice.run_retried(corner, "probe", "* supply bench, two bands at V_mid",
                             lambda options, scale: probe_body(schedule, time, step_ps * scale, options))
    setpoint = spice.measures(text, ["setpoint"])["setpoint"]
    table = spice.read_table(corner.folder / "probe.dat", ["o3p", "o3n"])
    seen = {band: window_frequency(table["time"], table["o3p"] - table["o3n"], first * 1e-9, last * 1e-9)
            for band, _, first, last in schedule}
    if max(seen.values()) > PROBE_HZ:
        raise MeasureError(f"a band ran at {max(seen.values()) / 1e6:.0f} MHz, above the probe's step")
    spice.say(BENCH, "probe: " + ", ".join(f"band {band} at {hertz / 1e6:.0f} MHz" for band, hertz in seen.items())
              + f", follower gate at {setpoint:.4f} V")
    return (*pick_band(seen, TARGET_HZ), setpoint)


def settle_body(band, setpoint, step_ps, options):
    # Keep fast low from the start and begin with the hold at the setpoint. Releasing fast kicks the
    # hold by about 1.6 mV, which the refresh takes some microseconds to remove.
    # The one-shot's delay node is held at vdd, where ref low leaves it, because with fast low gmin
    # stepping pulls it through its buffer's threshold and flips the refresh level shifter inside the
    # homotopy, where the operating point stalled at the fast corner.
    return "\n".join([
        supplies(0.0),
        front_end(running_levels(band), REFERENCE_NS),
        "* hold node at the setpoint",
        f".ic v(xreg.hold)={setpoint:.6f}",
        "* one-shot delay node with ref low",
        ".ic v(xreg.rcd)={vdd}",
        f".option method=trap {options}",
        ".control",
        "* wrnodev writes every node from the circuit's state, whatever the save line holds",
        save_line(["o3p", "o3n", "vrail"]),
        f"tran {step_ps:.3f}p {SETTLE_NS:.3f}n {SETTLE_NS - SETTLE_WINDOW_NS:.3f}n {step_ps:.3f}p",
        "let rail_end = v(vrail)[length(v(vrail)) - 1]",
        "print rail_end",
        "wrdata settle.dat v(o3p) v(o3n)",
        "wrnodev settle.ic",
        ".endc",
    ])


def settle(corner, band, estimate, setpoint):
    """Run the operating point at the frequency step until the ring's temperature and the V-to-I's
    reference have settled. Returns the file of every node's voltage at the end, the ring's frequency
    over the last part and the rail there."""
    step_ps = 1e12 / (FREQUENCY_STEPS * (1 + ESTIMATE_MARGIN) * estimate)
    state = corner.folder / "settle.ic"
    state.unlink(missing_ok=True)
    spice.say(BENCH, f"settle: {SETTLE_NS:g} ns at {step_ps:.2f} ps")
    text = spice.run_retried(corner, "settle", "* supply bench, settling without ripple",
                             lambda options, scale: settle_body(band, setpoint, step_ps * scale, options))
    rail_end = spice.measures(text, ["rail_end"])["rail_end"]
    table = spice.read_table(corner.folder / "settle.dat", ["o3p", "o3n"])
    settled = window_frequency(table["time"], table["o3p"] - table["o3n"], (SETTLE_NS - SETTLE_WINDOW_NS) * 1e-9,
                               SETTLE_NS * 1e-9)
    if not state.is_file():
        raise spice.SimulationError("the settling run wrote no state")
    spice.say(BENCH, f"settle: ring at {settled / 1e6:.1f} MHz, {spice.CPU_SECONDS['settle']:.0f} s of CPU")
    return state, settled, rail_end


def jitter_body(name, band, ripple, state, step_ps, window, options):
    start, stop = (f"{edge * 1e9:.4f}n" for edge in window)
    saved = " ".join(f"v({signal})" for signal in SIGNALS)

    # continue the reference where the settling run left it
    reference_ns = (REFERENCE_NS - SETTLE_NS) % (1e9 / closedloop.REFERENCE_HZ)
    return "\n".join([
        supplies(ripple),
        front_end(running_levels(band), reference_ns),
        "* every node from the end of the settling run",
        f'.include "{state}"',
        f".option method=trap {options}",
        ".control",
        save_line(SIGNALS + ["vdd33"]),
        f"tran {step_ps:.3f}p {window[1] * 1e9:.3f}n 0 {step_ps:.3f}p",
        "meas tran rail_start find v(vrail) at=0",
        f"meas tran vdd33_pp pp v(vdd33) from={start} to={stop}",
        f"meas tran rail_pp pp v(vrail) from={start} to={stop}",
        f"meas tran rail_mean avg v(vrail) from={start} to={stop}",
        f"wrdata {name}.dat {saved}",
        ".endc",
    ])


def jitter_run(corner, name, band, state, settled, rail_end):
    """One ripple period at the jitter step from the settled state, in its own folder. The ripple
    starts with the run and the reference goes on where the settling run left it."""
    ripple = RUNS[name]
    highest = (1 + SETTLED_MARGIN) * settled
    step_ps = 1e12 / (JITTER_STEPS * highest)
    window = ripple_window(RESTART_NS * 1e-9, RIPPLE_HZ)
    folder = corner.within(name)
    spice.say(BENCH, f"{name}: {ripple * 1e3:g} mV of ripple, {window[1] * 1e9:.0f} ns at {step_ps:.3f} ps")
    text = spice.run_retried(folder, name, f"* supply bench, {ripple * 1e3:g} mV of {RIPPLE_HZ / 1e6:g} MHz on vdd33",
                             lambda options, scale: jitter_body(name, band, ripple, state, step_ps * scale, window,
                                                                options))
    measured = spice.measures(text, ["rail_start", "vdd33_pp", "rail_pp", "rail_mean"])
    if abs(measured["rail_start"] - rail_end) > RESTART_TOLERANCE_V:
        raise MeasureError(f"{name}: the rail starts at {measured['rail_start']:.4f} V, not at the "
                           f"{rail_end:.4f} V where the settling run left it")
    table = spice.read_table(folder.folder / f"{name}.dat", SIGNALS)
    edges = rising_edges(table["time"], table["o3p"], table["o3n"])
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    if inside.size > 1 and 1.0 / (inside[1:] - inside[:-1]).min() > highest:
        raise MeasureError(f"{name}: a cycle ran faster than the {highest / 1e6:.0f} MHz that its step was set for")
    spice.say(BENCH, f"{name}: {spice.CPU_SECONDS[name]:.0f} s of CPU")
    return window, measured, table, edges


def main():
    # Keep full priority: signoff starts this bench before the loop benches, and its end frees a slot
    corner = spice.Corner()
    spice.say(BENCH, f"corner {corner.name}, {corner.temp:g} C, vdd33 {corner.vdd33} V, vdd {corner.vdd} V, "
                     f"{corner.view}")

    # pick the operating point
    band, estimate, setpoint = probe(corner)
    spice.say(BENCH, f"band {band} at V_mid, about {estimate / 1e6:.0f} MHz")

    # settle the rail, the V-to-I reference and the ring's temperature
    state, settled, rail_end = settle(corner, band, estimate, setpoint)

    # run with and without ripple side by side
    with ThreadPoolExecutor(PROCESSES) as pool:
        jobs = {name: pool.submit(jitter_run, corner, name, band, state, settled, rail_end) for name in RUNS}
        results = {name: job.result() for name, job in jobs.items()}

    # measure the period jitter and the rail sensitivity
    window, measured, table, edges = results["ripple"]
    jitter = period_jitter_pp(edges, *window)
    floor = period_jitter_pp(results["floor"][3], *window)
    sensitivity, correlation = rail_sensitivity(table["time"], table["vrail"], edges, *window)
    inside = edges[(edges >= window[0]) & (edges <= window[1])]
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    spice.say(BENCH, f"{inside.size - 1} ring cycles over one ripple period")

    print(f"period_jitter_pp_ps = {jitter * 1e12:.4f}")
    print(f"period_jitter_floor_pp_ps = {floor * 1e12:.4f}")
    print(f"rail_sensitivity_mhz_per_v = {sensitivity / 1e6:.1f}")
    print(f"rail_correlation = {correlation:.3f}")
    print(f"band = {band}")
    print(f"vctrl_v = {V_MID}")
    print(f"f_ring_mhz = {frequency / 1e6:.1f}")
    print(f"vdd33_ripple_mv = {measured['vdd33_pp'] / 2 * 1e3:.2f}")
    print(f"rail_ripple_mv = {measured['rail_pp'] / 2 * 1e3:.3f}")
    print(f"rail_floor_mv = {results['floor'][1]['rail_pp'] / 2 * 1e3:.3f}")
    print(f"rail_v = {measured['rail_mean']:.4f}")
    spice.report_retries()
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as error:
        spice.fail(BENCH, str(error))
