"""Pump charge from the detector's pulses"""

import numpy

from . import closedloop, detector, measure, spice
from .closedloop import REFERENCE_HZ, LoopError

PERIOD_NS = 1e9 / REFERENCE_HZ
OFFSETS_NS = (-1.0, -0.5, 0.5, 1.0)
REPEATS = 2
START_NS = 2.0
# A cycle's charge is counted from this long before its reference edge to as long before the next
BEFORE_NS = 3.0


def schedule(offsets=OFFSETS_NS, repeats=REPEATS):
    """Divider offsets cycle by cycle, and (offset, cycle) of the cycles that are measured. The first
    offset also runs alone first, and each offset runs repeats times with the last one measured,
    because a cycle's charge depends on the cycle before."""
    shifts = [offsets[0]] + [offset for offset in offsets for _ in range(repeats)]
    measured = [(shift, cycle) for cycle, shift in enumerate(shifts) if cycle and cycle % repeats == 0]
    return shifts, measured


def deck(level, code, shifts):
    """Bias cell, detector and pump at one trim code into the loop filter and the V-to-I's input, with
    the filter's C1 plate vc1 held at level by a source, so that vctrl moves within each pulse as it
    does in the loop."""
    ref_rises = [START_NS + cycle * PERIOD_NS for cycle in range(len(shifts))]
    div_rises = [rise + shift for rise, shift in zip(ref_rises, shifts)]
    stop = ref_rises[-1] + PERIOD_NS
    levels = {"en": 1, "force0": 0, "force1": 0, "rst": 0} | {f"trim{bit}": code >> bit & 1 for bit in range(5)}
    driver_lines, nets = closedloop.drivers(levels)
    trims = " ".join(nets[f"trim{bit}"] for bit in range(5))
    body = lambda options, scale: "\n".join([
        closedloop.supplies(),
        driver_lines,
        closedloop.bias_loaded("level_high", ring=False, threshold=False),
        closedloop.vctrl_load(),
        closedloop.held_levels(),
        f"Vref_source ref_source 0 {detector.clock_pwl(detector.cycles(ref_rises), stop)}",
        f"Vdiv_source div_source 0 {detector.clock_pwl(detector.cycles(div_rises), stop)}",
        "Xdrive_ref ref ref_source vbench 0 sg13g2_buf_2",
        "Xdrive_div div div_source vbench 0 sg13g2_buf_2",
        f"Xpfd vdd 0 ref div {nets['rst']} up upb dn dnb early late ref_lost pll_pfd",
        f"Xpump vdd 0 up upb dn dnb {nets['en']} ref_lost {trims} {nets['force0']} {nets['force1']} iref_pump pump_vctrl pump_vc1 pll_pump",
        "* the pump's outputs through ammeters into the filter, with vc1 held",
        "Vsense pump_vctrl vctrl 0",
        "Vsense_vc1 pump_vc1 vc1 0",
        "Xfilter vctrl vc1 0 pll_filter",
        f"Vvc1 vc1 0 {level}",
        "Xload_early early_n early vbench 0 sg13g2_inv_1",
        "Xload_late late_n late vbench 0 sg13g2_inv_1",
        "* Gear, because trap rings in the current of a source that holds a node. The operating point",
        "* with the bias enabled from the start needs a larger gmin to converge.",
        f".option method=gear gmin=1e-10 {options}",
        f".tran 20p {stop:.3f}n 0 {200 * scale:.0f}p",
        ".control",
        "run",
        "wrdata pulses.txt v(ref) i(Vsense) i(Vsense_vc1)",
        ".endc",
    ])
    return body, len(ref_rises)


def level_charges(corner, level, code, offsets=OFFSETS_NS):
    """Charge into the filter over one reference period for each divider offset, at one level."""
    shifts, measured = schedule(offsets)
    body, edges_expected = deck(level, code, shifts)
    folder = corner.within(f"pulses_{level:.3f}")
    # A shunt gets this operating point through at the slow corner, where gmin alone does not
    spice.run_retried(folder, "pulses", f"* pump charge per cycle from the detector at {level} V", body,
                      ("rshunt=1e11",) + spice.RETRY_OPTIONS)
    table = spice.read_table(folder.folder / "pulses.txt", ["ref", "pump_vctrl", "pump_vc1"])
    time = table["time"]
    edges = measure.crossings(time, table["ref"], corner.vdd / 2, "rise")
    if edges.size != edges_expected:
        raise LoopError(f"{edges.size} reference edges reached the detector at {level} V, not {edges_expected}")
    current = table["pump_vctrl"] + table["pump_vc1"]
    charges = {}
    for shift, cycle in measured:
        start = edges[cycle] - BEFORE_NS * 1e-9
        window = (time >= start) & (time <= start + PERIOD_NS * 1e-9)
        charges[(level, shift)] = float(numpy.trapezoid(current[window], time[window]))
    return charges


def pulsed_pump(corner, levels, code, offsets=OFFSETS_NS):
    """Effective up and down currents and the balance offset at each level, one deck a level so
    that no step of vctrl disturbs the pump's dummy node. Returns {level: (up, down, balance)}."""
    charges = {}
    for level in levels:
        charges.update(level_charges(corner, level, code, offsets))
    return closedloop.pulse_charges(charges, levels, offsets)
