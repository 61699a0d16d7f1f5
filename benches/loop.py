"""Loop bench"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy  # noqa: E402

from pllbench import closedloop, measure, spice  # noqa: E402
from pllbench.closedloop import V_HI, V_LO, V_MID  # noqa: E402

BENCH = "loop"
RATIO = 32
STEP_NS = 1.0
SETTLE_NS = 2000.0
TABLE_LEVELS = [V_LO, 0.4625, V_MID, 0.6875, V_HI]
RAIL_LOAD_OHM = 280.0
SETTLING_GATE = "xreg.hold"
TRANSISTOR_START_NS = 45.0
PRESET_LEAD_NS = 2.0
LATER_NS = 1e6
EDGE_MARGIN_NS = 2.0
TRANSISTOR_CYCLES = 10
FIRST_EDGE_NS = 2.0


def oscillator_deck(band, steps, options=""):
    """Bias, regulator, V-to-I and ring with their loads, vctrl stepped through steps of (ns, volts)."""
    levels = {f"band{bit}": band >> bit & 1 for bit in range(5)} | {"bias_en": 1, "reg_en": 1, "reg_fast": 1, "ref_idle": 0}
    driver_lines, nets = closedloop.drivers(levels)
    points = []
    for index, (time_ns, volts) in enumerate(steps):
        if index:
            points.append(f"{time_ns:.3f}n {steps[index - 1][1]}")
        points.append(f"{time_ns + (0.2 if index else 0):.3f}n {volts}")
    bands = " ".join(nets[f"band{bit}"] for bit in range(5))
    return "\n".join([
        closedloop.supplies(),
        driver_lines,
        f"Vctrl_source vctrl_source 0 PWL({' '.join(points)})",
        "* control voltage through the filter resistor's value",
        "Xsource_resistor vctrl_source vctrl 0 rppd w=1u l=14u",
        f"Xbias vdd33 0 {nets['bias_en']} iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref pll_bias",
        f"Xreg vdd33 vdd 0 {nets['ref_idle']} {nets['reg_en']} {nets['reg_fast']} vgate_ref vrail rail_ok pll_reg",
        "Xvtoi vrail 0 vctrl iref_ring tail_a tail_b pll_vtoi",
        f"Xring vrail 0 tail_a tail_b {bands} o1p o1n o3p o3n pll_ring",
        "Xdiv4 vrail 0 iref_div o1p o1n q4p q4n pll_div4",
        "Xconv vrail vdd 0 iref_conv q4p q4n cnt_clk pll_cml2cmos",
        "Xoutconv vrail vdd 0 iref_outconv o3p o3n clk_int pll_cml2cmos",
        "* pump input and the converters' next stages as loads",
        "Xload_pump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u",
        "Xload_count count_q count_qn cnt_clk vbench vbench vbench 0 sg13g2_dfrbp_1",
        "Xload_out out_n clk_int vdd 0 sg13g2_inv_4",
        f".option method=trap {options}",
    ])


def frequencies(corner, name, band, levels, window_ns=20.0, settle_ns=8.0):
    """Ring frequency in each window of a stepped control voltage."""
    steps = [(index * window_ns, volts) for index, volts in enumerate(levels)]
    stop = window_ns * len(levels)
    def body(options, scale):
        step = 13 * scale
        return "\n".join([oscillator_deck(band, steps, options), f".tran {step:.2f}p {stop}n 0 {step:.2f}p", ".control", "run",
                          f"wrdata oscillator_{name}.txt v(o1p)-v(o1n)", ".endc"])

    spice.run_retried(corner, f"oscillator_{name}", "* ring characterisation", body)
    table = spice.read_table(corner.folder / f"oscillator_{name}.txt", ["difference"])
    found = []
    for index in range(len(levels)):
        start, end = index * window_ns + settle_ns, (index + 1) * window_ns
        inside = (table["time"] >= start * 1e-9) & (table["time"] <= end * 1e-9)
        found.append(measure.frequency(table["time"][inside], table["difference"][inside], 0.0))
    return found


def choose_band(corner, target):
    """Band whose V_mid frequency is nearest the target: both ends, an estimate from them, then neighbours."""
    seen = {}

    def at(band):
        if band not in seen:
            seen[band] = frequencies(corner, f"band{band}", band, [V_MID])[0]
            spice.say(BENCH, f"band {band} at {seen[band] / 1e6:.0f} MHz")
        return seen[band]

    low, high = at(0), at(31)
    if not min(low, high) <= target <= max(low, high):
        raise measure.MeasureError(f"no band reaches {target / 1e6:.0f} MHz at V_mid")
    band = round(31 * numpy.log(target / low) / numpy.log(high / low))
    for _ in range(32):
        nearest = min((candidate for candidate in (band - 1, band, band + 1) if 0 <= candidate <= 31),
                      key=lambda candidate: abs(at(candidate) - target))
        if nearest == band:
            return band
        band = nearest
    raise measure.MeasureError("the band search did not settle")


def transient(netlist, vctrl, stop_ns, probes, output, step_ps=13, release_ns=0.0):
    """A deck body maker for run_retried: the netlist with vctrl preset until release_ns, run to stop_ns."""
    return lambda options, scale: "\n".join([
        netlist,
        closedloop.preset(vctrl, release_ns),
        "* The operating point with the bias enabled from the start needs a larger gmin to converge.",
        f".option method=trap gmin=1e-10 {options}",
        f".tran {step_ps * scale:.2f}p {stop_ns:.1f}n 0 {step_ps * scale:.2f}p",
        ".control",
        "run",
        f"wrdata {output} {' '.join(probes)}",
        ".endc",
    ])


def aligned_delay(corner, name, netlist, vctrl, start_ns, anchor_ns=0.0, step_ps=13):
    """Reference delay that puts a reference edge STEP_NS ahead of the first divider edge after start.

    The alignment deck must equal the run's deck up to start: the same drivers (the pump starts long after
    the end), so that the operating point, and with it the state of every flip-flop, is the same.

    anchor_ns is where the regular reference edges start when the delay is zero."""
    spice.run_retried(corner, name, "* divider phase with the pump off", transient(netlist, vctrl, start_ns + 30, ["v(div_clk)"], f"{name}.txt", step_ps,
                                                                                release_ns=start_ns - PRESET_LEAD_NS))
    table = spice.read_table(corner.folder / f"{name}.txt", ["div"])
    edges = measure.crossings(table["time"], table["div"], corner.vdd / 2, "rise")
    later = edges[edges > (start_ns + EDGE_MARGIN_NS) * 1e-9]
    if not later.size:
        raise measure.MeasureError(f"{name}: no divider edge after {start_ns} ns")
    period = 1e9 / closedloop.REFERENCE_HZ
    return (later[0] * 1e9 - STEP_NS - anchor_ns) % period


def edges_after(corner, table, start):
    ref = measure.crossings(table["time"], table["ref"], corner.vdd / 2, "rise")
    div = measure.crossings(table["time"], table["div_clk"], corner.vdd / 2, "rise")
    return ref[ref > start - 1e-9], div[div > start - 1e-9]


def calibrate(corner, target):
    """Band by nearest-band search, pump code from the gain count, and the control voltage of the target."""
    band = choose_band(corner, target)
    found = frequencies(corner, "chosen", band, TABLE_LEVELS)
    spice.say(BENCH, "band {} runs at {} MHz".format(band, ", ".join(f"{f / 1e6:.1f}" for f in found)))
    chord = [found[TABLE_LEVELS.index(V_LO)], found[TABLE_LEVELS.index(V_HI)]]
    if not min(chord) <= target <= max(chord):
        raise measure.MeasureError(f"band {band} does not reach {target / 1e6:.0f} MHz within the control window")
    trim = closedloop.trim_code(RATIO, closedloop.gain_count(chord[0]), closedloop.gain_count(chord[1]))
    vctrl = closedloop.lock_voltage(TABLE_LEVELS, found, target)
    spice.say(BENCH, f"trim code {trim}, preset control voltage {vctrl:.4f} V")
    table = list(zip(TABLE_LEVELS, found))
    low_slope = (found[1] - found[0]) / (TABLE_LEVELS[1] - TABLE_LEVELS[0])
    high_slope = (found[-1] - found[-2]) / (TABLE_LEVELS[-1] - TABLE_LEVELS[-2])
    table = [(0.0, found[0] - low_slope * TABLE_LEVELS[0])] + table + [(1.2, found[-1] + high_slope * (1.2 - TABLE_LEVELS[-1]))]
    return band, trim, vctrl, table, numpy.sign(chord[1] - chord[0])


def settling_run(corner, band, trim, vctrl, table):
    """Transistor bias, regulator, detector, pump and filter; ring and dividers as one fitted oscillator."""
    setting = closedloop.Setting(RATIO, band, trim, vctrl)
    quiet = closedloop.Setting(RATIO, band, trim, vctrl, pump_on_ns=LATER_NS)
    start_ns = setting.pump_on_ns
    netlist = closedloop.settling(quiet.levels(), 0.0, table, RATIO, RAIL_LOAD_OHM)
    delay = aligned_delay(corner, "settling_align", netlist, vctrl, start_ns, step_ps=100)
    spice.say(BENCH, f"settling run: reference delay {delay:.3f} ns")
    netlist = closedloop.settling(setting.levels(), delay, table, RATIO, RAIL_LOAD_OHM)
    probes = ["v(ref)", "v(div_clk)", "v(vctrl)", f"v({SETTLING_GATE})"]
    # Try KLU first, which halves this run, then the default solver
    spice.run_retried(corner, "settling", "* settling run from a phase step",
                      transient(netlist, vctrl, start_ns + SETTLE_NS, probes, "settling.txt", 100, start_ns - PRESET_LEAD_NS),
                      ("klu",) + spice.RETRY_OPTIONS)
    waves = spice.read_table(corner.folder / "settling.txt", ["ref", "div_clk", "vctrl", "gate"])
    start = start_ns * 1e-9
    ref, div = edges_after(corner, waves, start)
    times, errors = measure.phase_errors(ref, div)
    numpy.savetxt(corner.folder / "phase_errors.csv",
                  numpy.column_stack([times - start, errors, numpy.interp(times, waves["time"], waves["vctrl"])]),
                  delimiter=",", header="time_s,error_s,vctrl_v", comments="")
    early = waves["time"] < start + 200e-9
    numpy.savetxt(corner.folder / "gate.csv", numpy.column_stack([waves["time"][early], waves["gate"][early]]),
                  delimiter=",", header="time_s,gate_v", comments="")
    lock = measure.lock_time(ref, div, start)
    spice.say(BENCH, f"settling run locked {lock.time * 1e9:.1f} ns after the step")
    return errors[0], lock


def transistor_run(corner, band, trim, vctrl, gain_sign):
    """Every block on transistors for ten reference cycles from the same step."""
    cycles_ns = TRANSISTOR_CYCLES / closedloop.REFERENCE_HZ * 1e9
    short = closedloop.Setting(RATIO, band, trim, vctrl, pump_on_ns=TRANSISTOR_START_NS)
    silent = closedloop.Setting(RATIO, band, trim, vctrl, pump_on_ns=LATER_NS)
    stop_ns = TRANSISTOR_START_NS + cycles_ns + 2
    anchor = FIRST_EDGE_NS + 0.5e9 / closedloop.REFERENCE_HZ
    align = closedloop.core(silent.levels(), 0.0, FIRST_EDGE_NS, TRANSISTOR_START_NS + 30)
    delay = aligned_delay(corner, "transistor_align", align, vctrl, TRANSISTOR_START_NS, anchor)
    spice.say(BENCH, f"transistor run: reference delay {delay:.3f} ns")
    probes = ["v(ref)", "v(div_clk)", "v(vctrl)", "i(vdd33)", "i(vdd)"]
    netlist = closedloop.core(short.levels(), delay, FIRST_EDGE_NS, stop_ns)
    spice.run_retried(corner, "transistor", "* whole transistor loop, ten cycles", transient(netlist, vctrl, stop_ns, probes, "transistor.txt",
                                                                                    release_ns=TRANSISTOR_START_NS - PRESET_LEAD_NS))
    waves = spice.read_table(corner.folder / "transistor.txt", ["ref", "div_clk", "vctrl", "i_vdd33", "i_vdd"])
    start = TRANSISTOR_START_NS * 1e-9
    ref, div = edges_after(corner, waves, start)
    if ref.size < TRANSISTOR_CYCLES:
        raise measure.MeasureError(f"transistor run: {ref.size} reference edges, not {TRANSISTOR_CYCLES}")
    ref = ref[:TRANSISTOR_CYCLES]
    missing = closedloop.count_error(ref, div)
    errors = measure.phase_errors(ref, div)[1]
    control = numpy.interp([ref[0], ref[-1]], waves["time"], waves["vctrl"])
    wrong_sign = closedloop.wrong_correction(errors[0], control[1] - control[0], gain_sign)
    window = waves["time"] >= start
    power = measure.average_power(waves["time"][window], [
        (numpy.full(window.sum(), corner.vdd33), -waves["i_vdd33"][window]),
        (numpy.full(window.sum(), corner.vdd), -waves["i_vdd"][window])])
    return {"reference_edges": ref.size, "count_error": missing, "initial_error": errors[0],
            "correction": control[1] - control[0], "wrong_sign": wrong_sign, "power": power, "stop_ns": stop_ns}


def main():
    corner = spice.Corner()
    target = closedloop.REFERENCE_HZ * RATIO
    spice.say(BENCH, f"corner {corner.name}, target {target / 1e6:.1f} MHz")

    # Preset codes and control voltage
    band, trim, vctrl, table, gain_sign = calibrate(corner, target)

    # Run both forms side by side
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settling_run, corner, band, trim, vctrl, table)
        transistor = pool.submit(transistor_run, corner, band, trim, vctrl, gain_sign)
        initial_error, lock = settling.result()
        whole = transistor.result()
    transistor_cpu = spice.CPU_SECONDS["transistor"]

    # Report figures
    print(f"band = {band}")
    print(f"trim_code = {trim}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print("* settling run: transistor bias, regulator, detector, pump and filter, ring and dividers behavioural")
    print(f"settling_initial_error_ps = {initial_error * 1e12:.1f}")
    print(f"static_error_ps = {lock.static_error * 1e12:.1f}")
    print(f"settling_lock_ns = {lock.time * 1e9:.1f}")
    # The settling run's lock stands for the corner only where the transistor run agrees with it
    if whole["count_error"] == 0 and not whole["wrong_sign"]:
        print(f"lock_time_ns = {lock.time * 1e9:.1f}")
    else:
        spice.say(BENCH, f"no lock time: the transistor run miscounts by {whole['count_error']} edges "
                         "or corrects with the wrong sign, whatever the settling run shows")
    print(f"settling_cpu_s = {spice.CPU_SECONDS['settling']:.0f}")
    print("* transistor run: every block on transistors, ten reference cycles")
    print(f"transistor_reference_edges = {whole['reference_edges']}")
    print(f"transistor_initial_error_ps = {whole['initial_error'] * 1e12:.1f}")
    print(f"transistor_correction_mv = {whole['correction'] * 1e3:.3f}")
    print(f"transistor_count_error = {abs(whole['count_error'])}")
    print(f"transistor_wrong_sign = {whole['wrong_sign']}")
    print(f"transistor_cpu_s = {transistor_cpu:.0f}")
    print(f"transistor_cpu_min_for_2us = {transistor_cpu / whole['stop_ns'] * SETTLE_NS / 60:.1f}")
    print(f"power_mw = {whole['power'] * 1e3:.3f}")
    print(f"cpu_s = {sum(spice.CPU_SECONDS.values()):.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as error:
        spice.fail(BENCH, str(error))
