"""Closed loop with behavioural and transistor blocks mixed"""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from pllbench import closedloop, measure, spice  # noqa: E402

CELLS = ["pll_bias", "pll_reg", "pll_pfd", "pll_pump", "pll_filter", "pll_vtoi",
         "pll_ring", "pll_div4", "pll_cml2cmos", "pll_divm", "pll_outbuf"]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def behavioural(excluded):
    """The stand-in subcircuits, less those replaced by transistors."""
    text = (ROOT / "benches/dev/behavioural.spice").read_text()
    blocks = re.findall(r"(?ms)^\.subckt (\w+).*?^\.ends \1\n", text)
    kept = [match.group(0) for match in re.finditer(r"(?ms)^\.subckt (\w+).*?^\.ends \1\n", text) if match.group(1) not in excluded]
    if len(blocks) != len(CELLS):
        raise SystemExit(f"behavioural.spice holds {len(blocks)} cells, not {len(CELLS)}")
    return "\n".join(kept)


def prepare(folder, transistors):
    """Header and cell netlist for a typical-corner run in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    init = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    header = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in
              (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("HBT", "hbt_typ"), ("RES", "res_typ"), ("CAP", "cap_typ"))]
    header += [f".include {STANDARD_CELLS}", ".temp 27", ".param vdd=1.2", ".param vdd33=3.3"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = [(ROOT / "spice" / f"{cell}.spice").read_text() for cell in transistors]
    (folder / "cells.spice").write_text("\n".join(cells + [behavioural(transistors)]) + "\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": "1.2", "SIGNOFF_VDD33": "3.3", "SIGNOFF_TEMP": "27"}
    os.environ["PDK"] = "ihp-sg13g2"
    return spice.Corner(environment)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistors", default="", help="cells simulated as transistors, with commas")
    parser.add_argument("--band", type=int, default=11)
    parser.add_argument("--trim", type=int, default=18)
    parser.add_argument("--vctrl", type=float, default=0.61)
    parser.add_argument("--ratio", type=int, default=32)
    parser.add_argument("--delay", type=float, default=1.0, help="reference delay in ns")
    parser.add_argument("--stop", type=float, default=2150.0, help="run length in ns")
    parser.add_argument("--name", default="behavioural")
    arguments = parser.parse_args()

    transistors = [cell for cell in arguments.transistors.split(",") if cell]
    corner = prepare(ROOT / "build/dev/loop" / arguments.name, transistors)
    setting = closedloop.Setting(arguments.ratio, arguments.band, arguments.trim, arguments.vctrl)
    body = "\n".join([
        closedloop.core(setting.levels(), arguments.delay),
        f".ic v(xcore.vctrl)={arguments.vctrl} v(xcore.vc1)={arguments.vctrl}",
        ".option method=trap",
        f".tran 5p {arguments.stop}n 0 10p",
        ".control",
        "run",
        "wrdata waves.txt v(ref) v(div_clk) v(vctrl)",
        ".endc",
    ])
    spice.say("loop", f"running {arguments.name} with transistors in {', '.join(transistors) or 'no cell'}")
    spice.run(corner, "loop", "* closed loop development run", body)
    table = spice.read_table(corner.folder / "waves.txt", ["ref", "div", "vctrl"])
    ref = measure.crossings(table["time"], table["ref"], 0.6, "rise")
    div = measure.crossings(table["time"], table["div"], 0.6, "rise")
    start = setting.pump_on_ns * 1e-9
    times, errors = measure.phase_errors(ref[ref > start], div[div > start - 10e-9])
    for time, error in zip(times[::8], errors[::8]):
        spice.say("loop", f"{time * 1e9:8.1f} ns  error {error * 1e12:9.1f} ps")
    try:
        locked = measure.lock_time(ref[ref > start], div[div > start - 10e-9], start)
        spice.say("loop", f"locked after {locked * 1e9:.1f} ns")
    except measure.NotLocked as error:
        spice.say("loop", f"not locked: {error}")


if __name__ == "__main__":
    main()
