"""Settling loop with behavioural and transistor blocks mixed"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import numpy  # noqa: E402

from pllbench import closedloop, measure, spice  # noqa: E402

LOOP_CELLS = ["pll_bias", "pll_reg", "pll_pfd", "pll_pump", "pll_filter"]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
STEP_NS = 1.0
START_NS = 150.0


def behavioural(excluded):
    """The stand-in subcircuits of the loop cells, less those taken as transistors."""
    text = (ROOT / "benches/dev/behavioural.spice").read_text()
    found = {match.group(1): match.group(0) for match in re.finditer(r"(?ms)^\.subckt (\w+).*?^\.ends \1\n", text)}
    missing = [cell for cell in LOOP_CELLS if cell not in found]
    if missing:
        raise SystemExit(f"behavioural.spice lacks {', '.join(missing)}")
    return "\n".join(found[cell] for cell in LOOP_CELLS if cell not in excluded)


def prepare(folder, transistors):
    """Header and cell netlist for a typical-corner run in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    init = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    header = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in
              (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("HBT", "hbt_typ"), ("RES", "res_typ"), ("CAP", "cap_typ"), ("DIO", "dio_tt"))]
    header += [".temp 27", ".param vdd=1.2", ".param vdd33=3.3"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = [(ROOT / "spice" / f"{cell}.spice").read_text() for cell in transistors]
    (folder / "cells.spice").write_text("\n".join(cells + [behavioural(transistors)]) + "\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD33": "3.3", "SIGNOFF_TEMP": "27"}
    os.environ["PDK"] = "ihp-sg13g2"
    return spice.Corner(environment)


def read_curve(path):
    """(vctrl, Hz) pairs from a loop bench's oscillator table, or a linear stand-in."""
    if path is None:
        return [(0.0, 1.536e9 * (1 - 0.3125 * 0.611)), (1.2, 1.536e9 * (1 + 0.3125 * (1.2 - 0.611)))]
    rows = numpy.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    return [(float(volts), float(hertz)) for volts, hertz in rows]


def transient(netlist, vctrl, stop_ns, probes, output):
    return "\n".join([netlist, f".ic v(vctrl)={vctrl:.5f} v(vc1)={vctrl:.5f}", ".option method=trap gmin=1e-10 klu",
                      f".tran 100p {stop_ns:.1f}n 0 100p", ".control", "run", f"wrdata {output} {' '.join(probes)}", ".endc"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors", default="", help="loop cells simulated as transistors, with commas")
    parser.add_argument("--curve", default=None, help="oscillator table (vctrl_v,frequency_hz) of the chosen band")
    parser.add_argument("--trim", type=int, default=18)
    parser.add_argument("--vctrl", type=float, default=0.611)
    parser.add_argument("--ratio", type=int, default=32)
    parser.add_argument("--stop", type=float, default=2000.0, help="run length after the step, ns")
    parser.add_argument("--name", default="behavioural")
    arguments = parser.parse_args()

    transistors = [cell for cell in arguments.transistors.split(",") if cell]
    corner = prepare(ROOT / "build/dev/swap" / arguments.name, transistors)
    curve = read_curve(arguments.curve)
    spice.say("swap", f"{arguments.name}: transistors in {', '.join(transistors) or 'no cell'}")

    # Align the reference one step ahead
    quiet = closedloop.Setting(arguments.ratio, 0, arguments.trim, arguments.vctrl, pump_on_ns=None)
    netlist = closedloop.settling(quiet.levels(), 0.0, curve, arguments.ratio, 280.0)
    spice.run(corner, "align", "* alignment", transient(netlist, arguments.vctrl, START_NS + 30, ["v(div_clk)"], "align.txt"))
    table = spice.read_table(corner.folder / "align.txt", ["div"])
    edges = measure.crossings(table["time"], table["div"], 0.6, "rise")
    delay = (edges[edges > START_NS * 1e-9][0] * 1e9 - STEP_NS) % (1e9 / closedloop.REFERENCE_HZ)

    # Run from the step
    setting = closedloop.Setting(arguments.ratio, 0, arguments.trim, arguments.vctrl, pump_on_ns=START_NS)
    netlist = closedloop.settling(setting.levels(), delay, curve, arguments.ratio, 280.0)
    spice.run(corner, "loop", "* settling", transient(netlist, arguments.vctrl, START_NS + arguments.stop,
                                                     ["v(ref)", "v(div_clk)", "v(vctrl)"], "loop.txt"))
    table = spice.read_table(corner.folder / "loop.txt", ["ref", "div", "vctrl"])
    ref = measure.crossings(table["time"], table["ref"], 0.6, "rise")
    div = measure.crossings(table["time"], table["div"], 0.6, "rise")
    start = START_NS * 1e-9
    ref, div = ref[ref > start - 1e-9], div[div > start - 1e-9]
    times, errors = measure.phase_errors(ref, div)
    for time, error in list(zip(times, errors))[::8]:
        spice.say("swap", f"{(time - start) * 1e9:8.1f} ns  error {error * 1e12:9.1f} ps")
    try:
        lock = measure.lock_time(ref, div, start)
        spice.say("swap", f"{arguments.name}: locked {lock.time * 1e9:.1f} ns after the step, static error {lock.static_error * 1e12:.1f} ps")
    except measure.NotLocked as error:
        spice.say("swap", f"{arguments.name}: not locked ({error})")


if __name__ == "__main__":
    main()
