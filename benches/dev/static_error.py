"""Static phase error of the settling loop"""

import argparse
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import numpy  # noqa: E402

from pllbench import closedloop, measure, spice  # noqa: E402

NAME = "static"
CELLS = ["pll_bias", "pll_reg", "pll_pfd", "pll_pump", "pll_filter"]
RATIO = 32
RAIL_LOAD_OHM = 220.0
GAIN_HZ_PER_V = 480e6
START_NS = 150.0
PRESET_LEAD_NS = 2.0
PERIOD_NS = 1e9 / closedloop.REFERENCE_HZ
HOLD_CYCLES = 20
PROBES = {
    "ref": "v(ref)", "div": "v(div_clk)", "vctrl": "v(vctrl)", "vc1": "v(vc1)", "sense": "i(vsense)",
    "refb": "v(xpfd.refb)", "divb": "v(xpfd.divb)", "qup": "v(xpfd.qup)", "qdn": "v(xpfd.qdn)",
    "up": "v(up)", "dn": "v(dn)", "upgn": "v(xpump.upgn)", "dng": "v(xpump.dng)",
    "upg": "v(xpump.upg)", "dngn": "v(xpump.dngn)", "dmy": "v(xpump.dmy)", "psum": "v(xpump.psum)", "nsum": "v(xpump.nsum)", "gate": "v(xreg.hold)",
}


def standalone(corner, name, spice_folder):
    """A run folder with the corner's header from an earlier signoff run and the cells from spice_folder."""
    # Keep a copy, because every signoff run empties its folders
    kept = ROOT / "build/dev/headers" / corner
    for source in sorted(ROOT.glob(f"build/signoff/*/spec/*/{corner}/header.spice"))[:1]:
        kept.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, kept / "header.spice")
    for source in sorted(ROOT.glob("build/signoff/*/spice/.spiceinit"))[:1]:
        kept.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, kept / ".spiceinit")
    header, init = kept / "header.spice", kept / ".spiceinit"
    if not (header.is_file() and init.is_file()):
        raise SystemExit(f"no header for {corner}: run any bench at that corner through signoff first")
    folder = ROOT / "build/dev/static" / corner / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(header, folder / "header.spice")
    shutil.copy(init, folder / ".spiceinit")
    cells = [(Path(spice_folder) / f"{cell}.spice").read_text() for cell in CELLS]
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    text = header.read_text()

    def parameter(pattern):
        return re.search(pattern, text, re.M).group(1)

    environment = {"SIGNOFF_CORNER": corner, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": parameter(r"^\.param vdd=(\S+)"),
                   "SIGNOFF_VDD33": parameter(r"^\.param vdd33=(\S+)"), "SIGNOFF_TEMP": parameter(r"^\.temp (\S+)")}
    os.environ["PDK"] = "ihp-sg13g2"
    return spice.Corner(environment)


def oscillator_table(vctrl, gain):
    """Output frequency against vctrl, a straight line through the target at vctrl."""
    target = closedloop.REFERENCE_HZ * RATIO
    return [(volts, target + gain * (volts - vctrl)) for volts in (0.0, 1.2)]


def netlist(setting, delay, table):
    """The loop bench's settling netlist with a 0 V source that senses the pump current into the filter."""
    text = closedloop.settling(setting.levels(), delay, table, RATIO, RAIL_LOAD_OHM)
    if "Xfilter vctrl vc1 0 pll_filter" not in text:
        raise SystemExit("the settling netlist no longer holds the filter line that the sense source needs")
    return text.replace("Xfilter vctrl vc1 0 pll_filter", "Vsense vctrl vctrl_filter 0\nXfilter vctrl_filter vc1 0 pll_filter")


def transient(body, vctrl, stop_ns, probes, output, step_ps):
    return lambda options, scale: "\n".join([
        body,
        closedloop.preset(vctrl, START_NS - PRESET_LEAD_NS),
        f".option method=trap gmin=1e-10 {options}",
        f".tran {step_ps * scale:.2f}p {stop_ns:.1f}n 0 {step_ps * scale:.2f}p",
        ".control", "run", f"wrdata {output} {' '.join(probes)}", ".endc",
    ])


def first_divider_edge(corner, arguments, table):
    """First divider edge after the pump would start, from a run with the pump off."""
    quiet = closedloop.Setting(RATIO, arguments.band, arguments.trim, arguments.vctrl, pump_on_ns=1e6)
    # Keep the reference edges off the oscillator's, since coinciding breakpoints stop the run
    body = netlist(quiet, 3.7, table)
    spice.run_retried(corner, "align", "* divider phase with the pump off",
                      transient(body, arguments.vctrl, START_NS + 30, ["v(div_clk)", "v(ref)"], "align.txt", arguments.step),
                      tuple(arguments.options) + spice.RETRY_OPTIONS)
    waves = spice.read_table(corner.folder / "align.txt", ["div", "ref"])
    edges = measure.crossings(waves["time"], waves["div"], corner.vdd / 2, "rise")
    later = edges[edges > (START_NS + 2) * 1e-9]
    if not later.size:
        raise measure.MeasureError(f"no divider edge after {START_NS} ns")

    # Take off the reference source's own latency to the pin
    ref = measure.crossings(waves["time"], waves["ref"], corner.vdd / 2, "rise") * 1e9
    latency = float(numpy.median((ref - 3.7) % PERIOD_NS))
    return later[0] * 1e9 - latency


def simulate(corner, name, arguments, table, edge, error_ns, stop_ns):
    """Run with the reference error_ns ahead of the divider edge at edge."""
    delay = (edge - error_ns) % PERIOD_NS
    spice.say(NAME, f"{name}: reference delay {delay:.4f} ns for {error_ns * 1e3:.0f} ps")
    setting = closedloop.Setting(RATIO, arguments.band, arguments.trim, arguments.vctrl, pump_on_ns=START_NS)
    body = netlist(setting, delay, table)
    spice.run_retried(corner, name, f"* static error, {name}",
                      transient(body, arguments.vctrl, stop_ns, list(PROBES.values()), f"{name}.txt", arguments.step),
                      tuple(arguments.options) + ("klu",) + spice.RETRY_OPTIONS)
    waves = spice.read_table(corner.folder / f"{name}.txt", list(PROBES))
    waves["time"] = waves["time"] * 1e9
    return waves


def mean_delay(time, first, second, level, edge_first, edge_second, windows):
    """Mean time from the edge of first to the next edge of second, for each window start."""
    a = measure.crossings(time, first, level, edge_first)
    b = measure.crossings(time, second, level, edge_second)
    found = []
    for start, stop in windows:
        x, y = a[(a >= start) & (a < stop)], b[(b >= start) & (b < stop)]
        if x.size != 1 or y.size != 1:
            raise measure.MeasureError(f"window {start:.1f} ns holds {x.size} and {y.size} edges")
        found.append(y[0] - x[0])
    return float(numpy.mean(found)) * 1e3


def pulse_width(time, value, level, high, windows):
    """Mean width, in ps, of the pulse (high or low) inside each window."""
    shown = value if high else 2 * level - value
    return mean_delay(time, shown, shown, level, "rise", "fall", windows)


def charges(time, sense, ref_edges, cycles):
    """Charge into the filter in each of the last cycles: in the pulse window, and in the rest."""
    total = numpy.concatenate([[0.0], numpy.cumsum(0.5 * (sense[1:] + sense[:-1]) * numpy.diff(time))]) * 1e-9

    def at(when):
        return numpy.interp(when, time, total)

    pulse, rest = [], []
    for edge in ref_edges[-cycles - 1:-1]:
        begin, middle, end = edge - 2.0, edge + 4.0, edge - 2.0 + PERIOD_NS
        pulse.append(at(middle) - at(begin))
        rest.append(at(end) - at(middle))
    return numpy.array(pulse) * 1e15, numpy.array(rest) * 1e15


def report(corner, name, waves, cycles):
    """Print the error at the pins and inside the detector, the pulse widths and the charges."""
    level = corner.vdd / 2
    time = waves["time"]
    ref = measure.crossings(time, waves["ref"], level, "rise")
    div = measure.crossings(time, waves["div"], level, "rise")
    ref, div = ref[ref > START_NS - 1], div[div > START_NS - 1]
    times, errors = measure.phase_errors(ref, div)
    for when, error in list(zip(times, errors))[::6]:
        spice.say(NAME, f"{name}: {when - START_NS:7.1f} ns  error {error * 1e3:7.1f} ps")
    windows = [(edge - PERIOD_NS / 4, edge + PERIOD_NS / 4) for edge in ref[-cycles - 1:-1]]
    last = slice(-cycles - 1, -1)
    figures = {
        "pin_error_ps": float(numpy.mean(errors[last])) * 1e3,
        "pin_error_spread_ps": float(numpy.ptp(errors[last])) * 1e3,
        "buffered_error_ps": mean_delay(time, waves["refb"], waves["divb"], level, "rise", "rise", windows),
        "flop_error_ps": mean_delay(time, waves["qup"], waves["qdn"], level, "rise", "rise", windows),
        "switch_on_error_ps": mean_delay(time, 2 * level - waves["upgn"], waves["dng"], level, "rise", "rise", windows),
        "up_switch_ps": pulse_width(time, waves["upgn"], level, False, windows),
        "dn_switch_ps": pulse_width(time, waves["dng"], level, True, windows),
        "up_ps": pulse_width(time, waves["up"], level, True, windows),
        "dn_ps": pulse_width(time, waves["dn"], level, True, windows),
    }
    pulse, rest = charges(time, waves["sense"], ref, cycles)
    middle = numpy.array([edge + PERIOD_NS / 2 for edge in ref[-cycles - 1:-1]])
    figures["pulse_charge_fc"] = float(pulse.mean())
    figures["rest_charge_fc"] = float(rest.mean())
    figures["dummy_offset_mv"] = float(numpy.mean(numpy.interp(middle, time, waves["dmy"] - waves["vctrl"]))) * 1e3
    figures["vctrl_v"] = float(numpy.interp(ref[-2], time, waves["vctrl"]))
    for key, value in figures.items():
        print(f"{name}_{key} = {value:.4g}")
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["settle", "balance"], help="closed loop to its static error, or open loop at two errors")
    parser.add_argument("--corner", help="run outside signoff with the header of an earlier signoff run at this corner")
    parser.add_argument("--spice", default=str(ROOT / "spice"), help="folder of the cell netlists, outside signoff")
    parser.add_argument("--name", default="base")
    parser.add_argument("--band", type=int, default=11)
    parser.add_argument("--trim", type=int, default=18)
    parser.add_argument("--vctrl", type=float, default=0.6)
    parser.add_argument("--stop", type=float, default=1500.0, help="settle: run length after the pump starts, ns")
    parser.add_argument("--error", type=float, default=0.05, help="starting error, or balance error magnitude, ns")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--options", action="append", default=[], help="solver options to try first, such as rshunt=1e11")
    parser.add_argument("--step", type=float, default=100.0, help="largest time step, ps")
    arguments = parser.parse_args()

    # Prepare the corner
    corner = standalone(arguments.corner, arguments.name, arguments.spice) if arguments.corner else spice.Corner()
    spice.say(NAME, f"corner {corner.name}, {arguments.mode}, trim {arguments.trim}, vctrl {arguments.vctrl} V")

    # Run the loop or the two open-loop points
    try:
        if arguments.mode == "settle":
            table = oscillator_table(arguments.vctrl, GAIN_HZ_PER_V)
            edge = first_divider_edge(corner, arguments, table)
            waves = simulate(corner, "settle", arguments, table, edge, arguments.error, START_NS + arguments.stop)
            figures = report(corner, "settle", waves, HOLD_CYCLES)
            print(f"static_error_ps = {figures['pin_error_ps']:.1f}")
        else:
            table = oscillator_table(arguments.vctrl, 1e3)
            edge = first_divider_edge(corner, arguments, table)
            # Run both errors, side by side if allowed
            with ThreadPoolExecutor(arguments.jobs) as pool:
                runs = {label: pool.submit(simulate, corner, label, arguments, table, edge, sign * arguments.error,
                                           START_NS + 12 * PERIOD_NS) for sign, label in ((1, "lag"), (-1, "lead"))}
                waves = {label: run.result() for label, run in runs.items()}
            points = []
            for label in ("lag", "lead"):
                figures = report(corner, label, waves[label], 8)
                points.append((figures["pin_error_ps"], figures["pulse_charge_fc"] + figures["rest_charge_fc"]))
            (e1, q1), (e2, q2) = points
            zero = e1 - q1 * (e2 - e1) / (q2 - q1)
            print(f"charge_slope_ua = {(q1 - q2) / (e1 - e2) * 1e3:.2f}")
            print(f"static_error_ps = {zero:.1f}")
    except (spice.SimulationError, measure.MeasureError) as error:
        spice.fail(NAME, str(error))
    print(f"cpu_s = {spice.cpu_seconds():.0f}")


if __name__ == "__main__":
    main()
