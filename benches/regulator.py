"""Regulator bench"""

import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pllbench.measure import MeasureError, crossings, edge_list, finite_number, waveform  # noqa: E402
from pllbench.spice import Corner, SimulationError, cpu_seconds, fail, read_table, run, say  # noqa: E402

BENCH = "regulator"
PERIOD = 1e9 / 48e6  # ns
EN_RISE = 20.0  # ns
FAST_FALL = 900.0  # ns
COUNTED = 10  # reference cycles counted for refresh pulses
REF_STOP = 1250.0  # ns, last reference edge before the hold is left alone
STOP = 1650.0  # ns
SETPOINT = 1.8

TABLE = ["vrail", "hold", "swg", "en_b", "rail_ok", "ref_b", "i_vdd33", "i_load",
         "i_pump", "i_ring", "i_div", "i_conv", "i_outconv"]


def reference_pwl():
    """Reference edges through REF_STOP, then held low."""
    points = ["0 0"]
    edge = 0.1
    cycle = 0
    while True:
        start = cycle * PERIOD + 2.0
        fall = start + PERIOD / 2
        if fall > REF_STOP:
            break
        points += [f"{start:.4f}n 0", f"{start + edge:.4f}n {{vdd}}", f"{fall:.4f}n {{vdd}}", f"{fall + edge:.4f}n 0"]
        cycle += 1
    return " ".join(points)


def deck_body():
    return f"""
.option method=trap

* ramp the supplies
Vdd33 vdd33 0 PWL(0 0 5n {{vdd33}})
Vdd vdd 0 PWL(0 0 5n {{vdd}})

* reference, enable and start-up through kit buffers
Vref ref_s 0 PWL({reference_pwl()})
Ven en_s 0 PWL(0 0 {EN_RISE}n 0 {EN_RISE + 0.1}n {{vdd}})
Vfast fast_s 0 PWL(0 {{vdd}} {FAST_FALL}n {{vdd}} {FAST_FALL + 0.1}n 0)
XBref ref_b ref_s vdd 0 sg13g2_buf_2
XBen en_b en_s vdd 0 sg13g2_buf_2
XBfast fast_b fast_s vdd 0 sg13g2_buf_2

* cells under test
Xbias vdd33 0 en_b ip ir id ic io vgate_ref iref_ok pll_bias
Xreg vdd33 vdd 0 ref_b en_b fast_b vgate_ref iref_ok vrail rail_ok pll_reg

* ring, divider and V-to-I stand-in, 220 Ohm of rppd draws 8.2 mA at 1.8 V
Vload vrail load 0
XRload load 0 0 rppd w=20u l=16.8u b=0

* rail_ok into one gate of the controller
XLok ok_load rail_ok vdd 0 sg13g2_inv_1

* bias currents into the consumers' diode-connected input devices
Vip ip ipd 0
Vir ir ird 0
Vid id idd 0
Vic ic icd 0
Vio io iod 0
XNpump ipd ipd 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNring ird ird 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNdiv idd idd 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNconv icd icd 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNoutconv iod iod 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.control
tran 50p {STOP}n 0 200p
let i_vdd33 = -i(vdd33)
let i_load = i(vload)
let i_pump = i(vip)
let i_ring = i(vir)
let i_div = i(vid)
let i_conv = i(vic)
let i_outconv = i(vio)
wrdata regulator.dat v(vrail) v(xreg.hold) v(xreg.swg) v(en_b) v(rail_ok) v(ref_b) i_vdd33 i_load i_pump i_ring i_div i_conv i_outconv
.endc
"""


# measurements

def _level_at(time, value, when):
    when = numpy.asarray(when, dtype=float)

    # allow for rounding of the last time point against the stop time
    slack = 1e-9 * (time[-1] - time[0])
    if not numpy.all((when >= time[0] - slack) & (when <= time[-1] + slack)):
        raise MeasureError(f"a sampling time lies outside the run from {time[0]:g} to {time[-1]:g}")
    return numpy.interp(when, time, value)


def counting_window(edges, after, cycles):
    """First and last of cycles + 1 consecutive reference edges, starting with the first edge
    after the given time."""
    edges = edge_list("reference edges", edges)
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    edges = edges[edges > after]
    if edges.size < cycles + 1:
        raise MeasureError(f"only {edges.size} reference edges in the counted window")
    return float(edges[0]), float(edges[int(cycles)])


def switch_edges(time, gate, level):
    """Close and open times of the refresh switch, whose gate is pulled low to close it."""
    return crossings(time, gate, level, "fall"), crossings(time, gate, level, "rise")


def refresh_pulses(time, gate, level, start, stop):
    """Switch closings in [start, stop). A clean gate with no pulse gives an empty array."""
    if not start < stop:
        raise MeasureError(f"the window from {start:g} to {stop:g} is empty")
    closes, _ = switch_edges(time, gate, level)
    return closes[(closes >= start) & (closes < stop)]


def pulse_widths(closes, opens):
    """Time from each closing to the next opening. A closing with no opening after it is skipped."""
    closes = edge_list("closings", closes)
    opens = edge_list("openings", opens)
    widths = [opens[opens > close][0] - close for close in closes if numpy.any(opens > close)]
    if not widths:
        raise MeasureError("no refresh pulse ends in the counted window")
    return numpy.array(widths)


def refresh_droop(time, hold, counted, closes, opens, settle=2.0, lead=0.2):
    """Change of the hold node between refreshes, signed, with the largest magnitude found. Each
    interval runs from settle after a counted pulse opens the switch to lead before the next
    closing among all closings."""
    time, hold = waveform(time, hold)
    counted = edge_list("counted closings", counted)
    closes = edge_list("closings", closes)
    opens = edge_list("openings", opens)
    droops = []
    for close in counted:
        after = opens[opens > close]
        following = closes[closes > close]
        if after.size == 0 or following.size == 0:
            continue
        settled = after[0] + settle
        before = following[0] - lead
        if before <= settled:
            raise MeasureError(f"the switch closes again at {following[0]:g}, before the hold settles")
        droops.append(_level_at(time, hold, before) - _level_at(time, hold, settled))
    if not droops:
        raise MeasureError("no complete interval between refresh pulses")
    return float(max(droops, key=abs))


def hold_drift(time, hold, closes, opens, last_edge, stop, delay=50.0, shortest=300.0):
    """Slope of the hold node from delay after the last refresh ahead of last_edge to stop, with
    no refresh in between. The interval must be at least shortest long."""
    time, hold = waveform(time, hold)
    closes = edge_list("closings", closes)
    opens = edge_list("openings", opens)
    last_close = closes[closes < last_edge]
    if last_close.size == 0 or not numpy.any(opens > last_close[-1]):
        raise MeasureError("no complete refresh pulse before the reference stops")
    quiet = opens[opens > last_close[-1]][0] + delay
    if quiet > stop - shortest:
        raise MeasureError("the quiet interval is too short")
    if numpy.any((closes > quiet) & (closes < stop)):
        raise MeasureError("the switch closes during the quiet interval")
    return float((_level_at(time, hold, stop) - _level_at(time, hold, quiet)) / (stop - quiet))


def startup_delay(time, enable, ready, level):
    """Time from the first rise of enable to the first rise of ready, which must stay high."""
    enable_rise = crossings(time, enable, level, "rise")
    ready_rise = crossings(time, ready, level, "rise")
    if enable_rise.size == 0 or ready_rise.size == 0:
        raise MeasureError("en or rail_ok never rises")
    ready_fall = crossings(time, ready, level, "fall")
    ready_fall = ready_fall[ready_fall > ready_rise[0]]
    if ready_fall.size:
        raise MeasureError(f"rail_ok falls again at {ready_fall[0]:.1f} ns")
    if ready_rise[0] < enable_rise[0]:
        raise MeasureError(f"rail_ok rises at {ready_rise[0]:.1f} ns, ahead of en")
    return float(ready_rise[0] - enable_rise[0])


def window_mean(time, value, start, stop):
    """Time average over [start, stop], from 2001 evenly spaced samples."""
    time, value = waveform(time, value)
    if not start < stop:
        raise MeasureError(f"the window from {start:g} to {stop:g} is empty")
    grid = numpy.linspace(start, stop, 2001)
    return float(numpy.mean(_level_at(time, value, grid)))


def tone_amplitude(time, value, start, stop, cycles):
    """Amplitude of the component at cycles / (stop - start) after removing a straight-line trend."""
    time, value = waveform(time, value)
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"cycles must be a positive whole number, not {cycles!r}")
    if not start < stop:
        raise MeasureError(f"the window from {start:g} to {stop:g} is empty")
    grid = numpy.linspace(start, stop, 200 * int(cycles), endpoint=False)
    values = _level_at(time, value, grid)
    values = values - numpy.polyval(numpy.polyfit(grid, values, 1), grid)
    phase = 2 * numpy.pi * cycles * (grid - start) / (stop - start)
    return float(2 * abs(numpy.mean(values * numpy.exp(-1j * phase))))


def gate_headroom(supply, gate):
    """Supply less the follower gate. A negative result is returned, not raised."""
    return finite_number("supply", supply) - finite_number("gate", gate)


def rail_error_pct(rail, setpoint):
    """Magnitude of the rail error against the setpoint, in percent."""
    rail, setpoint = finite_number("rail", rail), finite_number("setpoint", setpoint)
    if setpoint <= 0:
        raise MeasureError(f"setpoint {setpoint:g} is not positive")
    return abs(rail - setpoint) / setpoint * 100


def main():
    corner = Corner()
    say(BENCH, f"corner {corner.name}, vdd33 {corner.vdd33} V, vdd {corner.vdd} V, {corner.temp} C")
    run(corner, BENCH, "* regulator bench", deck_body())
    data = read_table(corner.folder / "regulator.dat", TABLE)
    time = data["time"] * 1e9

    # locate the counted window after start-up
    ref_rise = crossings(time, data["ref_b"], corner.vdd / 2, "rise")
    start, stop = counting_window(ref_rise, FAST_FALL + 100.0, COUNTED)
    say(BENCH, f"counting {COUNTED} reference cycles from {start:.1f} ns to {stop:.1f} ns")

    # count and time the refresh pulses
    level = corner.vdd33 / 2
    closes, opens = switch_edges(time, data["swg"], level)
    counted = refresh_pulses(time, data["swg"], level, start, stop)
    pulses = len(counted)
    widths = pulse_widths(counted, opens)
    droop = refresh_droop(time, data["hold"], counted, closes, opens) * 1e3

    # measure the hold drift with no reference edges
    drift = hold_drift(time, data["hold"], closes, opens, REF_STOP + PERIOD, STOP)

    # time the start-up
    rail_ok_ns = startup_delay(time, data["en_b"], data["rail_ok"], corner.vdd / 2)

    # average over the counted window
    rail = window_mean(time, data["vrail"], start, stop)
    gate = window_mean(time, data["hold"], start, stop)
    figures = {
        "gate_headroom_v": gate_headroom(corner.vdd33, gate),
        "rail_error_pct": rail_error_pct(rail, SETPOINT),
        "rail_v": rail,
        "vgate_v": gate,
        "refresh_pulses": pulses,
        "refresh_cycles": COUNTED,
        "refresh_width_ns": float(numpy.mean(widths)),
        "refresh_droop_mv": droop,
        "hold_leak_mv_per_us": drift * 1e3 * 1e3,
        "rail_ref_tone_mv": tone_amplitude(time, data["vrail"], start, stop, COUNTED) * 1e3,
        "rail_ok_ns": rail_ok_ns,
        "i_vdd33_ma": window_mean(time, data["i_vdd33"], start, stop) * 1e3,
        "i_load_ma": window_mean(time, data["i_load"], start, stop) * 1e3,
    }
    for name in ["pump", "ring", "div", "conv", "outconv"]:
        figures[f"iref_{name}_ua"] = window_mean(time, data[f"i_{name}"], start, stop) * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    if pulses != COUNTED:
        fail(BENCH, f"{pulses} refresh pulses over {COUNTED} reference cycles")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        fail(BENCH, str(error))
