"""Power-up bench of rail_ok"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pllbench.measure import MeasureError, crossings, finite_number, waveform  # noqa: E402
from pllbench.spice import (CPU_SECONDS, Corner, SimulationError, cpu_seconds, fail, read_table,  # noqa: E402
                             run_retried, say)

BENCH = "powerup"
PERIOD = 1e9 / 48e6  # ns

# Supply ramp in ns
RAMP_NS = 50000.0
RAMP_STOP_NS = 54000.0

# Restarts in ns, from the locked state
PULSE = 200.0
PULSE_WIDTH = 100.0
PULSE_STOP = 5000.0

# The rail's settled value is its mean over the last window, and it must have moved by less than
# the tolerance, as a share, since the same window one span earlier.
SETTLED_WINDOW = 200.0
SETTLED_SPAN = 1000.0
SETTLED_TOLERANCE = 0.003

# Saved vectors of each run, with the thresholds of the start-up device and the bypass where the core starts
RAIL = {"vdd33": "v(vdd33)", "vrail": "v(vrail)", "rail_ok": "v(rail_ok)", "vgate_ref": "v(vgate_ref)"}
CORE = {"kick": "v(xbias.kick)", "pg": "v(xbias.pg)", "rg": "v(xbias.rg)", "tmr": "v(xbias.tmr)"}
THRESHOLDS = {"kick_vth": "@n.xbias.xmsu.nsg13_hv_nmos[vth]", "bypass_vth": "@n.xbias.xmrfb.nsg13_hv_pmos[vth]"}
SAVED = {"ramp": RAIL | CORE | THRESHOLDS, "bias": RAIL | CORE | THRESHOLDS, "reg": RAIL}
TITLES = {"ramp": "vdd33 ramped from 0", "bias": "bias_en pulsed low", "reg": "reg_en pulsed low"}


def pulsed(run_name, pin):
    """The enable of pin, high throughout or with the low pulse of this run."""
    if run_name != pin:
        return "{vdd}"
    points = [(0, 1), (PULSE, 1), (PULSE + 0.1, 0), (PULSE + PULSE_WIDTH, 0), (PULSE + PULSE_WIDTH + 0.1, 1)]
    return "PWL(" + " ".join(f"{time:g}n {{{level}*vdd}}" for time, level in points) + ")"


def sources(run_name, setpoint):
    """Supplies, the bench's sources and any initial conditions of one run."""
    if run_name == "ramp":
        return "\n".join([
            f"Vdd33 vdd33 0 PWL(0 0 {RAMP_NS}n {{vdd33}})",
            "Vdd vdd 0 {vdd}",
            "Vbias_en bias_en_s 0 {vdd}",
            "Vreg_en reg_en_s 0 {vdd}",
            "Vfast fast_s 0 {vdd}",
            "Vref ref_s 0 0",
        ])

    # Start in the locked state with the hold at the setpoint that the ramp settled to. The one-shot's
    # delay node is held at vdd, where ref low leaves it, so that gmin stepping can't flip the refresh
    # level shifter inside the operating point.
    half = PERIOD / 2 - 0.1
    return "\n".join([
        "Vdd33 vdd33 0 {vdd33}",
        "Vdd vdd 0 {vdd}",
        f"Vbias_en bias_en_s 0 {pulsed(run_name, 'bias')}",
        f"Vreg_en reg_en_s 0 {pulsed(run_name, 'reg')}",
        "Vfast fast_s 0 0",
        f"Vref ref_s 0 PULSE(0 {{vdd}} 2n 100p 100p {half:.4f}n {PERIOD:.4f}n)",
        f".ic v(xreg.hold)={setpoint:.6f}",
        ".ic v(xreg.rcd)={vdd}",
    ])


def deck_body(run_name, setpoint=None, options="", scale=1.0):
    # The ramp has no refresh, and its 20 ns step follows the supply. The pulse runs hold the refresh,
    # whose charge a pulse needs steps of 0.5 ns or less.
    if run_name == "ramp":
        analysis = f"tran {5 * scale:.4g}n {RAMP_STOP_NS}n 0 {20 * scale:.4g}n"
    else:
        analysis = f"tran {50 * scale:.4g}p {PULSE_STOP}n 0 {0.5 * scale:.4g}n"
    vectors = " ".join(SAVED[run_name].values())
    # Gear, because trap rings on the logic nodes at these steps. With trap the rail's recovery after a
    # pulse moved by up to 40 mV between steps of 0.1 and 0.5 ns, and some runs stopped on a time step
    # too small. At 0.5 ns gear stays within 8 mV of trap at 0.05 ns 700 ns into the recovery.
    return f"""
.option method=gear {options}

* supplies and sources
{sources(run_name, setpoint)}

* enables, start-up and reference through kit buffers
XBbias bias_en bias_en_s vdd 0 sg13g2_buf_2
XBreg reg_en reg_en_s vdd 0 sg13g2_buf_2
XBfast fast fast_s vdd 0 sg13g2_buf_2
XBref ref ref_s vdd 0 sg13g2_buf_2

* cells under test
Xbias vdd33 0 bias_en ip ir id ic io vgate_ref iref_ok pll_bias
Xreg vdd33 vdd 0 ref reg_en fast vgate_ref iref_ok vrail rail_ok pll_reg

* ring, divider and V-to-I stand-in, 220 Ohm of rppd draws 8.2 mA at 1.8 V
XRload vrail 0 0 rppd w=20u l=16.8u b=0

* rail_ok into one gate of the controller
XLok ok_load rail_ok vdd 0 sg13g2_inv_1

* bias currents into the consumers' diode-connected input devices
XNpump ip ip 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNring ir ir 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XNdiv id id 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNconv ic ic 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNoutconv io io 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

.control
save {vectors}
{analysis}
wrdata {run_name}.dat {vectors}
.endc
"""


# measurements

def settled_value(time, value, window, span, tolerance):
    """Mean over the last window. The mean over the same window one span earlier must lie within
    tolerance, as a share of the result, or the run has not settled."""
    time, value = waveform(time, value)
    window, span, tolerance = (finite_number(name, number) for name, number in
                               [("window", window), ("span", span), ("tolerance", tolerance)])
    if window <= 0 or span < window or tolerance <= 0:
        raise MeasureError(f"window {window:g}, span {span:g} and tolerance {tolerance:g} do not fit")
    if time[-1] - span - window < time[0]:
        raise MeasureError(f"the run of {time[-1] - time[0]:g} is shorter than the span and window")
    means = []
    for stop in [time[-1], time[-1] - span]:
        grid = numpy.linspace(stop - window, stop, 401)
        means.append(float(numpy.mean(numpy.interp(grid, time, value))))
    final, earlier = means
    if final <= 0:
        raise MeasureError(f"the settled value {final:g} is not positive")
    if abs(final - earlier) > tolerance * final:
        raise MeasureError(f"not settled: {earlier:.5g} then {final:.5g} over the last {span:g}")
    return final


def lowest_ratio(time, rail, ready, level, settled, start):
    """Lowest rail over settled at the samples from start on where ready is at or above level, and at
    ready's crossings of level. ready must rise at least once after start."""
    time, rail = waveform(time, rail, "rail")
    ready = waveform(time, ready, "ready")[1]
    settled, start = finite_number("settled", settled), finite_number("start", start)
    if settled <= 0:
        raise MeasureError(f"the settled value {settled:g} is not positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} lies outside the run")
    rises = crossings(time, ready, level, "rise")
    if not numpy.any(rises > start):
        raise MeasureError("rail_ok never rises")

    # the samples where ready is high, and the crossing instants by interpolation
    high = (time >= start) & (ready >= level)
    edges = numpy.concatenate([rises, crossings(time, ready, level, "fall")])
    edges = edges[edges >= start]
    values = numpy.concatenate([rail[high], numpy.interp(edges, time, rail)])
    return float(values.min() / settled)


def value_at_rise(time, ready, value, level, start):
    """value at the first rise of ready through level after start."""
    time, ready = waveform(time, ready, "ready")
    value = waveform(time, value)[1]
    rises = crossings(time, ready, level, "rise")
    rises = rises[rises > finite_number("start", start)]
    if rises.size == 0:
        raise MeasureError("rail_ok never rises")
    return float(numpy.interp(rises[0], time, value))


def last_fall(time, value, level):
    """The last time at which value falls through level. It must stay below afterwards."""
    time, value = waveform(time, value)
    falls = crossings(time, value, level, "fall")
    if falls.size == 0:
        raise MeasureError("the waveform never falls through the level")
    if value[-1] > level:
        raise MeasureError("the waveform ends above the level")
    return float(falls[-1])


def opening_after_kick(time, kick, kick_vth, gate, source, bypass_vth):
    """Time from the end of the core's start-up kick to the opening of the ring reference's bypass.

    The kick ends when the start-up device's gate falls through its threshold for the last time. The
    bypass, a pMOS, opens when its gate comes within a threshold of its source for the last time."""
    time, kick = waveform(time, kick, "kick")
    kick_vth, gate, source, bypass_vth = (waveform(time, value, name)[1] for name, value in
                                          [("kick threshold", kick_vth), ("gate", gate), ("source", source),
                                           ("bypass threshold", bypass_vth)])
    kick_end = last_fall(time, kick - kick_vth, 0.0)
    return last_fall(time, source - gate - numpy.abs(bypass_vth), 0.0) - kick_end


def bypass_after_kick(data):
    """opening_after_kick from a run's table. The bypass's source is the higher of its two ends."""
    source = numpy.maximum(data["pg"], data["rg"])
    return opening_after_kick(data["time"], data["kick"], data["kick_vth"], data["tmr"], source, data["bypass_vth"])


def simulate(corner, run_name, setpoint=None):
    run_retried(corner, run_name, f"* power-up bench, {TITLES[run_name]}",
                lambda options, scale: deck_body(run_name, setpoint, options, scale))
    say(BENCH, f"{run_name}: {CPU_SECONDS[run_name]:.0f} s of CPU")
    data = read_table(corner.folder / f"{run_name}.dat", list(SAVED[run_name]))
    data["time"] = data["time"] * 1e9
    return data


def figures(corner, run_name, data):
    """The figures of one run, keyed by their printed names."""
    time = data["time"]
    level = corner.vdd / 2
    rail = settled_value(time, data["vrail"], SETTLED_WINDOW, SETTLED_SPAN, SETTLED_TOLERANCE)
    if run_name == "ramp":
        return {
            "ramp_rail_ratio_min": lowest_ratio(time, data["vrail"], data["rail_ok"], level, rail, 0.0),
            "ramp_rail_v": rail,
            "ramp_rail_ok_vdd33_v": value_at_rise(time, data["rail_ok"], data["vdd33"], level, 0.0),
            "ramp_bypass_after_kick_ns": bypass_after_kick(data),
        }

    prefix = f"{run_name}_restart"
    if numpy.interp(PULSE, time, data["rail_ok"]) < level:
        raise MeasureError(f"{run_name}: rail_ok is low when the pulse starts")
    result = {
        f"{prefix}_rail_ratio_min": lowest_ratio(time, data["vrail"], data["rail_ok"], level, rail, PULSE),
        f"{prefix}_rail_v": rail,
        f"{prefix}_rail_ok_ns": value_at_rise(time, data["rail_ok"], time, level, PULSE) - (PULSE + PULSE_WIDTH),
    }

    # only the bias pulse restarts the core
    if run_name == "bias":
        result[f"{prefix}_bypass_after_kick_ns"] = bypass_after_kick(data)
    return result


def main():
    corner = Corner()
    say(BENCH, f"corner {corner.name}, vdd33 {corner.vdd33} V, vdd {corner.vdd} V, {corner.temp} C")

    # ramp, then both restarts from the setpoint that it settles to
    tables = {"ramp": simulate(corner, "ramp")}
    setpoint = settled_value(tables["ramp"]["time"], tables["ramp"]["vgate_ref"], SETTLED_WINDOW, SETTLED_SPAN,
                             SETTLED_TOLERANCE)
    say(BENCH, f"setpoint {setpoint:.4f} V at the end of the ramp")
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(simulate, corner, name, setpoint) for name in ["bias", "reg"]}
        tables.update({name: job.result() for name, job in jobs.items()})

    # measure every run
    results = {}
    for name, data in tables.items():
        results.update(figures(corner, name, data))
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasureError) as error:
        fail(BENCH, str(error))
