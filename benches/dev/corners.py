"""Corner set-up for hand-run decks"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

from pllbench import spice  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
CELLS = ["pll_bias", "pll_reg", "pll_pfd", "pll_pump", "pll_filter", "pll_vtoi",
         "pll_ring", "pll_div4", "pll_cml2cmos", "pll_divm", "pll_outbuf"]

# the corners of the specification
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", temp=27, vdd=1.2, vdd33=3.3),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", temp=85, vdd=1.14, vdd33=3.135),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", temp=-40, vdd=1.26, vdd33=3.465),
}


def prepare(folder, name, temp=None, spice_folder=None):
    """Header, cells and .spiceinit for one corner in folder, and the Corner that benches expect."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = dict(CORNERS[name])
    if temp is not None:
        corner["temp"] = temp
    init = (KIT / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    models = KIT / "models"
    header = [f"* {name}",
              f".lib {models}/cornerMOSlv.lib {corner['mos']}",
              f".lib {models}/cornerMOShv.lib {corner['mos']}",
              f".lib {models}/cornerRES.lib {corner['res']}",
              f".lib {models}/cornerCAP.lib {corner['cap']}",
              f".lib {models}/cornerHBT.lib {corner['hbt']}",
              f".lib {models}/cornerDIO.lib {corner['dio']}",
              f".temp {corner['temp']}", f".param vdd={corner['vdd']}", f".param vdd33={corner['vdd33']}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    source = Path(spice_folder) if spice_folder else ROOT / "spice"
    (folder / "cells.spice").write_text("\n".join((source / f"{cell}.spice").read_text() for cell in CELLS) + "\n")
    environment = {"SIGNOFF_CORNER": name, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                   "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": str(corner["vdd"]),
                   "SIGNOFF_VDD33": str(corner["vdd33"]), "SIGNOFF_TEMP": str(corner["temp"])}
    os.environ["PDK"] = "ihp-sg13g2"
    return spice.Corner(environment), environment
