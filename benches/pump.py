"""Pump bench"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pllbench import pulsed  # noqa: E402
from pllbench.closedloop import V_HI, V_LO, LoopError  # noqa: E402
from pllbench.spice import Corner, SimulationError, cpu_seconds, fail, read_table, run, say  # noqa: E402

BENCH = "pump"
UNIT = 2.5e-6  # A per trim step
WINDOW = (0.35, 0.80)  # V
V_MID = 0.575  # V
PULSE_LEVELS = (V_LO, V_MID, V_HI)
PULSE_CODE = 18
SWEEP_STEP = 0.025  # V
TRIM_BITS = 5
FORCE_LO_END = 20.0  # ns, force switches from V_lo to V_mid
FORCE_MID_END = 250.0  # ns, then to V_hi
STOP = 560.0  # ns
TOLERANCE = 5e-3  # V
HOLD = 20.0  # ns at the end of each level that must be flat within a tenth of the tolerance
INPUTS = ["up", "upb", "dn", "dnb", "en", "lost"] + [f"trim{bit}" for bit in range(TRIM_BITS)] + ["force0", "force1"]


# measure the results

class MeasureError(ValueError):
    """Results that cannot give the figure asked for."""


def _currents(name, values, minimum=1):
    array = numpy.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise MeasureError(f"{name} needs at least {minimum} values")
    if not numpy.all(numpy.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array


def mismatch_pct(up, dn):
    """Worst |Iup - Idn| over their mean, in percent, over matching points. Both must be positive
    currents at five or more points."""
    up = _currents("up", up, 5)
    dn = _currents("dn", dn, 5)
    if up.size != dn.size:
        raise MeasureError(f"{up.size} up currents against {dn.size} down currents")
    if numpy.any(up <= 0) or numpy.any(dn <= 0):
        raise MeasureError("a current is zero or flows the wrong way")
    return float(numpy.max(numpy.abs(up - dn) / ((up + dn) / 2)) * 100)


def pulsed_figures(pulses):
    """Worst up and down mismatch in percent and worst static phase error magnitude in ps over the
    levels of {level: (up, down, balance)}."""
    if not pulses:
        raise MeasureError("no pulsed levels")
    mismatch, error = 0.0, 0.0
    for level, (up, down, balance) in pulses.items():
        up, down, balance = _currents(f"pulses at {level} V", [up, down, balance], 3)
        if up <= 0 or down <= 0:
            raise MeasureError(f"a pulsed current at {level} V is zero or flows the wrong way")
        mismatch = max(mismatch, abs(up - down) / ((up + down) / 2) * 100)
        error = max(error, abs(balance) * 1e12)
    return mismatch, error


def settle_time(time, value, start, target, tolerance):
    """Time after start from which value stays within tolerance of target to the end of the run."""
    time = _currents("time", time, 2)
    value = _currents("value", value, 2)
    if value.size != time.size:
        raise MeasureError("value does not match the time axis")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} lies outside the run")
    outside = numpy.nonzero((numpy.abs(value - target) > tolerance) & (time >= start))[0]
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError(f"value ends {value[-1] - target:+.4g} from the target, outside the tolerance")
    if outside.size == 0:
        return 0.0
    index = outside[-1]
    edge = target + numpy.sign(value[index] - target) * tolerance
    fraction = (edge - value[index]) / (value[index + 1] - value[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]) - start)


def flat_level(time, value, start, stop, spread):
    """Mean of value over [start, stop], which must hold samples and stay within spread."""
    time = _currents("time", time, 2)
    value = _currents("value", value, 2)
    if value.size != time.size:
        raise MeasureError("value does not match the time axis")
    inside = value[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g}")
    if inside.max() - inside.min() > spread:
        raise MeasureError(f"value moves by {inside.max() - inside.min():.4g} between {start:g} and {stop:g}")
    return float(inside.mean())


# build and run the decks

def code_levels(code, vdd):
    if not 1 <= code <= 31:
        raise ValueError(f"code {code} is outside 1 to 31")
    return {f"trim{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(TRIM_BITS)}


def common(levels, sources):
    """Supplies, bias cell with its other outputs loaded, and the pump inputs through kit buffers."""
    stdcells = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    lines = [f'.include "{stdcells}"', ".option method=trap", "",
             "* supplies", "Vdd33 vdd33 0 {vdd33}", "Vdd vdd 0 {vdd}", "",
             "* bias cell, other outputs into diodes like their consumers'",
             "Xbias vdd33 0 bias_en iref ir id ic io vgate_ref iok pll_bias",
             "XDring ir ir 0 0 sg13_lv_nmos w=10u l=1u", "XDdiv id id 0 0 sg13_lv_nmos w=5u l=1u",
             "XDconv ic ic 0 0 sg13_lv_nmos w=5u l=1u", "XDout io io 0 0 sg13_lv_nmos w=5u l=1u",
             "XRok iok 0 0 rppd w=1u l=404u b=0",
             "Cgate vgate_ref 0 4p", "Vbias_en bias_en_s 0 {vdd}", "XBbias_en bias_en bias_en_s vdd 0 sg13g2_buf_1", "",
             "* pump inputs through kit buffers"]
    for name in INPUTS:
        source = sources.get(name, f"{levels[name]:.4f}")
        lines += [f"V{name} {name}_s 0 {source}", f"XB{name} {name} {name}_s vdd 0 sg13g2_buf_1"]
    lines += ["", "* cells under test",
              "Xpump vdd 0 up upb dn dnb en lost trim0 trim1 trim2 trim3 trim4 force0 force1 iref vctrl vc1 pll_pump",
              "Xfilter vctrl vc1 0 pll_filter"]
    return "\n".join(lines)


def static_levels(vdd, up, dn, en=True, lost=False, code=18):
    levels = {"up": vdd * up, "upb": vdd * (not up), "dn": vdd * dn, "dnb": vdd * (not dn),
              "en": vdd * en, "lost": vdd * lost, "force0": 0.0, "force1": 0.0}
    levels.update(code_levels(code, vdd))
    return levels


def alter(old, new):
    return [f"alter V{name} dc={value:.4f}" for name, value in new.items() if old.get(name) != value]


def currents(corner):
    """Up alone and down alone over the window at code 18, codes 1 and 31 at V_mid, and the
    tri-stated leakage with en low and with ref_lost high."""
    vdd = corner.vdd
    points = int(round((WINDOW[1] - WINDOW[0]) / SWEEP_STEP)) + 1
    cases = [("up18", static_levels(vdd, 1, 0)), ("dn18", static_levels(vdd, 0, 1)),
             ("up1", static_levels(vdd, 1, 0, code=1)), ("dn1", static_levels(vdd, 0, 1, code=1)),
             ("up31", static_levels(vdd, 1, 0, code=31)), ("dn31", static_levels(vdd, 0, 1, code=31)),
             ("offup", static_levels(vdd, 1, 0, en=False)), ("offdn", static_levels(vdd, 0, 1, en=False)),
             ("lostup", static_levels(vdd, 1, 0, lost=True)), ("lostdn", static_levels(vdd, 0, 1, lost=True))]
    control = []
    previous = cases[0][1]
    for name, levels in cases:
        control += alter(previous, levels)
        control += [f"dc Vctrl {WINDOW[0]} {WINDOW[1]:.4f} {SWEEP_STEP}", f"wrdata {name}.txt i(Vctrl)"]
        previous = levels
    body = "\n".join([common(cases[0][1], {}), "", "* control voltage held by a source",
                      f"Vctrl vctrl 0 {V_MID}", "", ".control", *control, ".endc"])
    run(corner, "currents", "* pump bench, currents", body)
    result = {}
    for name, _ in cases:
        table = read_table(corner.folder / f"{name}.txt", ["i"])
        if table["i"].size != points:
            raise MeasureError(f"{name} holds {table['i'].size} points, not {points}")
        # Current into the source's positive node is the current the pump drives into vctrl.
        result[name] = table["i"] if name.startswith(("up", "off", "lost")) else -table["i"]
        result["vctrl"] = table["time"]
    return result


def force_steps(corner):
    """Forced V_lo, then V_mid, then V_hi, with the filter attached and the pump tri-stated."""
    vdd = corner.vdd
    levels = static_levels(vdd, 0, 0, en=False)
    edge = 0.1
    sources = {"force0": f"PWL(0 {vdd} {FORCE_LO_END}n {vdd} {FORCE_LO_END + edge}n 0 "
                         f"{FORCE_MID_END}n 0 {FORCE_MID_END + edge}n {vdd})",
               "force1": f"PWL(0 0 {FORCE_LO_END}n 0 {FORCE_LO_END + edge}n {vdd})"}
    body = "\n".join([common(levels, sources), "", f".tran 0.5n {STOP}n", ".control", "run",
                      "wrdata force.txt v(vctrl) v(vc1) v(force1)", ".endc"])
    run(corner, "force", "* pump bench, forced steps", body)
    table = read_table(corner.folder / "force.txt", ["vctrl", "vc1", "force1"])
    time = table["time"] * 1e9
    spread = TOLERANCE / 10
    low = flat_level(time, table["vctrl"], 1.0, FORCE_LO_END, spread)
    mid = flat_level(time, table["vctrl"], FORCE_MID_END - HOLD, FORCE_MID_END, spread)
    high = flat_level(time, table["vctrl"], STOP - HOLD, STOP, spread)
    switched = time[numpy.argmax(table["force1"] > vdd / 2)]
    if not FORCE_LO_END < switched < FORCE_LO_END + 2:
        raise MeasureError(f"force1 switches at {switched:g} ns")
    window = time <= FORCE_MID_END
    settle = settle_time(time[window], table["vctrl"][window], switched, mid, TOLERANCE)
    return {"force_settle_ns": settle, "force_lo_v": low, "force_mid_v": mid, "force_hi_v": high}


def main():
    if sys.argv[1:] not in ([], ["leakage"]):
        fail(BENCH, "usage: python3 benches/pump.py [leakage]")
    leakage_only = sys.argv[1:] == ["leakage"]
    try:
        corner = Corner()
    except SimulationError as error:
        fail(BENCH, str(error))
    try:
        say(BENCH, f"corner {corner.name}, {corner.view}, bias from pll_bias")
        data = currents(corner)
        mid = int(numpy.argmin(numpy.abs(data["vctrl"] - V_MID)))
        if abs(data["vctrl"][mid] - V_MID) > 1e-6:
            raise MeasureError("the sweep misses V_mid")
        say(BENCH, f"up at code 18 from {data['up18'].min() * 1e6:.2f} to {data['up18'].max() * 1e6:.2f} uA, "
            f"down from {data['dn18'].min() * 1e6:.2f} to {data['dn18'].max() * 1e6:.2f} uA")
        figures = {
            "updown_mismatch_pct": mismatch_pct(data["up18"], data["dn18"]),
            "icp_ua": (data["up18"][mid] + data["dn18"][mid]) / 2 * 1e6,
            "icp_code1_ua": (data["up1"][mid] + data["dn1"][mid]) / 2 * 1e6,
            "icp_code31_ua": (data["up31"][mid] + data["dn31"][mid]) / 2 * 1e6,
            "code1_mismatch_pct": mismatch_pct(data["up1"], data["dn1"]),
            "code31_mismatch_pct": mismatch_pct(data["up31"], data["dn31"]),
            "leak_na": max(numpy.abs(data["offup"]).max(), numpy.abs(data["offdn"]).max()) * 1e9,
            "lost_leak_na": max(numpy.abs(data["lostup"]).max(), numpy.abs(data["lostdn"]).max()) * 1e9,
        }

        # Stop after the sweeps for the leakage row, whose hot runs need nothing else
        if not leakage_only:
            figures.update(force_steps(corner))
            figures.update(pulse_figures(corner))
    except (SimulationError, MeasureError, LoopError) as error:
        fail(BENCH, str(error))
    figures["cpu_s"] = cpu_seconds()
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def pulse_figures(corner):
    say(BENCH, f"pulses from pll_pfd at code {PULSE_CODE}, one deck a level")
    pulses = pulsed.pulsed_pump(corner, PULSE_LEVELS, PULSE_CODE)
    figures = {}
    for name, level in zip(("lo", "mid", "hi"), PULSE_LEVELS):
        up, down, balance = pulses[level]
        say(BENCH, f"at {level} V: up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA, balance {balance * 1e12:.1f} ps")
        figures[f"pulsed_up_{name}_ua"] = up * 1e6
        figures[f"pulsed_down_{name}_ua"] = down * 1e6
        figures[f"static_error_{name}_ps"] = balance * 1e12
    figures["pulsed_mismatch_pct"], figures["static_error_ps"] = pulsed_figures(pulses)
    return figures


if __name__ == "__main__":
    main()
