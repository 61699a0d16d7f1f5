"""Closed-loop decks, their measurements and the loop model's parameters"""

import fcntl
import json
import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .measure import crossings

REFERENCE_HZ = 48e6
V_LO, V_MID, V_HI = 0.35, 0.575, 0.80
TRIM_CONSTANT = 185
GAIN_COUNT_CYCLES = 64
BANDS = 32
RATIOS = (24, 28, 32)
LEAST_FREQUENCY_ERROR = 0.005
LEAST_PHASE_ERROR_S = 0.5e-9

# Time steps and rail loads of the decks with the ring
STEPS_PER_CYCLE = 50
# Fastest band at V_hi, above every corner, for the step of the first decks
FASTEST_HZ = 3.1e9
PRIOR_SLOPE = 0.04
# The kit's npn13G2 stopped decks with the ring on a time step too small above about 13 ps, so
# these decks keep under that at every corner (see the design log on the cold step).
STEP_LIMIT_PS = 12.0
# Rail loads: the ring and dividers (6.2 mA), and with them the V-to-I (8.2 mA)
RING_LOAD_OHM = 291.0
RAIL_LOAD_OHM = 220.0


class LoopError(ValueError):
    """Characterisation results, a run's waveform or model output that cannot give the figure asked for."""
CORE = Path(__file__).resolve().parents[2] / "spice" / "pll_core.spice"

PINS = ["bias_en", "reg_en", "reg_fast", "pump_en", "rst", "force0", "force1",
        "trim0", "trim1", "trim2", "trim3", "trim4", "band0", "band1", "band2", "band3", "band4",
        "sel0", "sel1", "sync", "out_en"]
OUTPUTS = ["clk_out", "cnt_clk", "div_clk", "early", "late", "ref_lost", "rail_ok", "vctrl"]


@dataclass
class Setting:
    """Codes and control voltage that the controller would leave after calibration."""

    ratio: int
    band: int
    trim: int
    vctrl: float
    pump_on_ns: float = 150.0
    fast_off_ns: float = 20.0
    reference_delay_ns: float = 0.0
    extra: dict = field(default_factory=dict)

    def levels(self):
        """Static level of each control pin, or a list of (ns, level) steps."""
        divide = self.ratio // 4 - 6
        levels = {pin: 0 for pin in PINS}
        levels.update(bias_en=1, reg_en=1, out_en=1, sel0=divide & 1, sel1=divide >> 1 & 1)
        levels.update({f"trim{bit}": self.trim >> bit & 1 for bit in range(5)})
        levels.update({f"band{bit}": self.band >> bit & 1 for bit in range(5)})
        levels["reg_fast"] = [(0.0, 1), (self.fast_off_ns, 0)]
        levels["pump_en"] = [(0.0, 0), (self.pump_on_ns, 1)] if self.pump_on_ns is not None else 0
        levels.update(self.extra)
        return levels


def trim_code(ratio, count_lo, count_hi):
    """Pump code from the gain count, code = K*M/dC, rounded and held within 1 to 31."""
    delta = count_hi - count_lo
    if delta <= 0:
        raise ValueError(f"gain count difference {delta} is not positive")
    return min(31, max(1, round(TRIM_CONSTANT * (ratio // 4) / delta)))


def lock_voltage(levels, frequencies, target):
    """Control voltage of the target frequency, piecewise-linear between measured points.

    The curve must be monotonic and must reach the target: nothing is extrapolated."""
    levels, frequencies = numpy.asarray(levels, float), numpy.asarray(frequencies, float)
    if levels.size < 2 or levels.shape != frequencies.shape or not numpy.all(numpy.isfinite(levels + frequencies)):
        raise ValueError("lock_voltage needs two or more finite (level, frequency) pairs")
    if numpy.any(numpy.diff(levels) <= 0):
        raise ValueError("control levels must rise")
    steps = numpy.diff(frequencies)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise ValueError("the tuning curve is not monotonic")
    if not frequencies.min() <= target <= frequencies.max():
        raise ValueError(f"{target / 1e6:.1f} MHz is outside {frequencies.min() / 1e6:.1f} to {frequencies.max() / 1e6:.1f} MHz")
    order = numpy.argsort(frequencies)
    return float(numpy.interp(target, frequencies[order], levels[order]))


def count_error(ref_edges, div_edges):
    """Reference edges less divider edges, counting divider edges within half a period of the reference span."""
    ref_edges, div_edges = numpy.asarray(ref_edges, float), numpy.asarray(div_edges, float)
    if ref_edges.size < 2 or numpy.any(numpy.diff(ref_edges) <= 0) or numpy.any(numpy.diff(div_edges) <= 0):
        raise ValueError("count_error needs two or more rising reference edges and rising divider edges")
    half = numpy.median(numpy.diff(ref_edges)) / 2
    inside = (div_edges > ref_edges[0] - half) & (div_edges < ref_edges[-1] + half)
    return int(ref_edges.size - inside.sum())


def required_direction(frequency_error, phase_error, gain_sign):
    """Sign of the control change that corrects a run's initial error (+1 raises vctrl).

    A ring that runs slow (negative frequency error) or a divider that lags (positive phase error)
    needs a higher frequency, which is the direction of the oscillator gain. Only an error of at
    least its least size (0.5 % of frequency, 0.5 ns of phase) can't be mistaken, so only such errors
    vote. At least one must vote, and every vote must ask for the same direction."""
    values = [frequency_error, phase_error, gain_sign]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or gain_sign == 0:
        raise LoopError("the errors and the gain sign must be finite numbers and the gain non-zero")
    votes = set()
    if abs(frequency_error) >= LEAST_FREQUENCY_ERROR:
        votes.add(-numpy.sign(frequency_error) * numpy.sign(gain_sign))
    if abs(phase_error) >= LEAST_PHASE_ERROR_S:
        votes.add(numpy.sign(phase_error) * numpy.sign(gain_sign))
    if not votes:
        raise LoopError(f"an initial error of {frequency_error * 100:.3f} % and {phase_error * 1e12:.0f} ps "
                        "is too small to judge the sign of the correction")
    if len(votes) != 1:
        raise LoopError("the initial frequency and phase errors ask for opposite corrections")
    return int(votes.pop())


def wrong_direction(required, control_change):
    """1 if the control voltage moved against the required direction, 0 if with it."""
    if required not in (-1, 1):
        raise LoopError(f"the required direction must be -1 or +1, not {required!r}")
    if not math.isfinite(control_change) or control_change == 0:
        raise LoopError("the control change must be finite and non-zero")
    return int(numpy.sign(control_change) != required)


def gain_count(frequency_hz):
    """cnt_clk cycles over the gain window, as the counter would read them."""
    return frequency_hz / 4 * GAIN_COUNT_CYCLES / REFERENCE_HZ


def drivers(levels):
    """Static pins share one high and one low kit buffer; stepped pins get a buffer each.

    Returns the driver lines and the net that reaches each pin."""
    lines = [
        "Vset_high set_high 0 {vdd}",
        "Xdrive_high level_high set_high vbench 0 sg13g2_buf_4",
        "Vset_low set_low 0 0",
        "Xdrive_low level_low set_low vbench 0 sg13g2_buf_4",
    ]
    nets = {}
    for pin, level in levels.items():
        if not isinstance(level, list):
            nets[pin] = "level_high" if level else "level_low"
            continue
        points = [f"0 {{{level[0][1]}*vdd}}"]
        for (_, before), (time_ns, value) in zip(level, level[1:]):
            points += [f"{time_ns:.4f}n {{{before}*vdd}}", f"{time_ns + 0.05:.4f}n {{{value}*vdd}}"]
        lines.append(f"Vset_{pin} set_{pin} 0 PWL({' '.join(points)})")
        lines.append(f"Xdrive_{pin} {pin} set_{pin} vbench 0 sg13g2_buf_1")
        nets[pin] = pin
    return "\n".join(lines), nets


def held_levels():
    """The .ic line that holds the shared driver nets at their levels through the operating point.

    gmin stepping loads the inner nodes of every gate on these nets, and they sag through the logic
    thresholds, so the regulator's level shifters flip inside the homotopy, where dynamic gmin
    stepping can stall. The nets carry these levels in the operating point anyway."""
    return ".ic v(level_high)={vdd} v(level_low)=0"


def reference(delay_ns, first_ns=None, stop_ns=None):
    """48 MHz reference with real edges through a kit buffer.

    With first_ns, one early edge at first_ns releases pll_divm, and the regular edges start half a
    period plus delay_ns after it, so that delay_ns sets the divider's phase against the reference.
    A short extra pulse fills a gap longer than 0.75 of a period, because the detector's reference
    time-out would otherwise fire and leave it waiting on the wrong edge."""
    period = 1e9 / REFERENCE_HZ
    half = period / 2 - 0.1
    if first_ns is None:
        source = f"Vref_source ref_source 0 PULSE(0 {{vdd}} {delay_ns:.4f}n 100p 100p {half:.4f}n {period:.4f}n)"
    else:
        regular = first_ns + period / 2 + delay_ns
        edges = [(first_ns, 5.0)] + ([((first_ns + regular) / 2, 5.0)] if regular - first_ns > 0.75 * period else [])
        edge = regular
        while edge < stop_ns:
            edges.append((edge, half))
            edge += period
        points = [(0.0, 0)]
        for start, width in edges:
            points += [(start, 0), (start + 0.1, 1), (start + 0.1 + width, 1), (start + 0.2 + width, 0)]
        source = "Vref_source ref_source 0 PWL(" + " ".join(f"{time:.4f}n {{{level}*vdd}}" for time, level in points) + ")"
    return "\n".join([source, "Xdrive_ref ref ref_source vbench 0 sg13g2_buf_2"])


def preset(vctrl, release_ns):
    """Hold vctrl at the preset through a kit-device transmission gate until release_ns.

    A source and a switch serve where .ic would, because the operating point of the whole loop often
    needs ngspice's transient fallback, which ignores .ic."""
    return "\n".join([
        f"Vpreset preset 0 {vctrl:.5f}",
        f"Vset_preset_hold set_preset_hold 0 PWL(0 {{vdd}} {release_ns:.4f}n {{vdd}} {release_ns + 0.05:.4f}n 0)",
        "Xdrive_preset_hold preset_hold set_preset_hold vbench 0 sg13g2_buf_1",
        "Xinvert_preset_hold preset_release preset_hold vbench 0 sg13g2_inv_1",
        "Xpreset_n preset preset_hold vctrl 0 sg13_lv_nmos w=2u l=0.13u",
        "Xpreset_p preset preset_release vctrl vbench sg13_lv_pmos w=4u l=0.13u",
    ])


def bias_loaded(enable, ring=True, threshold=True):
    """pll_bias with its outputs other than the pump's into diodes like their consumers' inputs. With
    ring False, iref_ring is left for the real V-to-I (vctrl_load). With threshold False, iref_ok is
    left for pll_reg, and otherwise it flows into the rail_ok threshold's rppd."""
    return "\n".join([
        f"Xbias vdd33 0 {enable} iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok pll_bias",
        "Xload_ring iref_ring iref_ring 0 0 sg13_lv_nmos w=10u l=1u" if ring else "",
        "Xload_threshold iref_ok 0 0 rppd w=1u l=404u b=0" if threshold else "",
        "Xload_div iref_div iref_div 0 0 sg13_lv_nmos w=5u l=1u",
        "Xload_conv iref_conv iref_conv 0 0 sg13_lv_nmos w=5u l=1u",
        "Xload_outconv iref_outconv iref_outconv 0 0 sg13_lv_nmos w=5u l=1u",
    ])


def vctrl_load():
    """The V-to-I on vctrl, as the loop loads it, on its rail from pll_reg with the refresh
    switch held closed. It takes iref_ring, vgate_ref and iref_ok from bias_loaded(..., ring=False,
    threshold=False) and the shared driver nets of drivers()."""
    return "\n".join([
        "Xreg vdd33 vdd 0 level_low level_high level_high vgate_ref iref_ok vrail rail_ok pll_reg",
        "Xvtoi vrail 0 vctrl iref_ring tail_a tail_b pll_vtoi",
        "Xload_ok ok_n rail_ok vbench 0 sg13g2_inv_1",
    ])


def supplies():
    return "\n".join(["Vdd33 vdd33 0 {vdd33}", "Vdd vdd 0 {vdd}", "* bench drivers on their own supply", "Vbench vbench 0 {vdd}"])


def oscillator(nets, points, div4_rail="vrail", rail_points=None, held=None, enable=None):
    """Bias, regulator, V-to-I and ring with the converters, their next stages as loads, and vctrl
    from a PWL of points through the filter's C2. nets come from drivers(). With rail_points, a PWL
    source in series with the regulator's output steps the rail of every block that it feeds. With
    held, vctrl sits on a noiseless source Vset at that voltage with AC 1, in place of the PWL. With
    enable, the output converter drives pll_outbuf, enabled by that net, into the clock tree's
    200 fF on clk_out, in place of the inverter that stands for its input."""
    bits = " ".join(nets[f"band{bit}"] for bit in range(5))
    probe = [] if div4_rail == "vrail" else [f"Vprobe_div4 vrail {div4_rail} 0"]
    output = "vrail"
    if rail_points is not None:
        output = "vrail_reg"
        probe.append(f"Vrail_step vrail vrail_reg PWL({' '.join(rail_points)})")
    control = [
        "* control voltage through a 180 Ohm source and the filter's C2",
        f"Vset vset 0 PWL({' '.join(points)})",
        "XRset vset vctrl 0 rppd w=4u l=2.6u b=0",
        "XCset vctrl 0 cap_cmim w=28.7u l=28.7u",
    ]
    if held is not None:
        control = ["* control voltage on a noiseless source", f"Vset vctrl 0 DC {held:.5f} AC 1"]
    output_path = ["Xload_out out_n clk_int vdd 0 sg13g2_inv_4"]
    if enable is not None:
        output_path = [f"Xoutbuf vdd 0 clk_int {enable} clk_out pll_outbuf", "Cload_tree clk_out 0 200f"]
    return "\n".join([
        *control,
        f"Xbias vdd33 0 {nets['bias_en']} iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok pll_bias",
        f"Xreg vdd33 vdd 0 {nets['ref_idle']} {nets['reg_en']} {nets['reg_fast']} vgate_ref iref_ok {output} rail_ok "
        "pll_reg",
        "Xvtoi vrail 0 vctrl iref_ring tail_a tail_b pll_vtoi",
        f"Xring vrail 0 tail_a tail_b {bits} o1p o1n o3p o3n pll_ring",
        *probe,
        f"Xdiv4 {div4_rail} 0 iref_div o1p o1n q4p q4n pll_div4",
        "Xconv vrail vdd 0 iref_conv q4p q4n cnt_clk pll_cml2cmos",
        "Xoutconv vrail vdd 0 iref_outconv o3p o3n clk_int pll_cml2cmos",
        "* pump input, divide-by-M flop and output buffer as loads",
        "Xload_pump iref_pump iref_pump 0 0 sg13_lv_nmos w=2u l=1u",
        "Xload_count count_q count_qn cnt_clk vbench vbench vbench 0 sg13g2_dfrbp_1",
        *output_path,
    ])


def loads():
    """Next-stage loads of the outputs: controller flops and gates, first cut, and the clock tree."""
    return "\n".join([
        "Xload_count count_q count_qn cnt_clk vbench vbench vbench 0 sg13g2_dfrbp_1",
        "Xload_div div_q div_qn div_clk vbench vbench vbench 0 sg13g2_dfrbp_1",
        "Xload_early early_n early vbench 0 sg13g2_inv_1",
        "Xload_late late_n late vbench 0 sg13g2_inv_1",
        "Xload_lost lost_n ref_lost vbench 0 sg13g2_inv_1",
        "Xload_ok ok_n rail_ok vbench 0 sg13g2_inv_1",
        "Cload_tree clk_out 0 200f",
    ])


def core(levels, delay_ns, first_ns=None, stop_ns=None):
    """Supplies, drivers, the whole transistor core and its loads."""
    driver_lines, nets = drivers(levels)
    return "\n".join([
        f'.include "{CORE}"',
        supplies(),
        driver_lines,
        reference(delay_ns, first_ns, stop_ns),
        f"Xcore vdd33 vdd 0 ref {' '.join(nets[pin] for pin in PINS)} {' '.join(OUTPUTS)} pll_core",
        loads(),
    ])


def time_step_ps(highest_hz):
    return 1e12 / (STEPS_PER_CYCLE * highest_hz)


def prior_highest(band, levels):
    """Highest frequency expected in a band before any is measured, with margin for every corner."""
    return FASTEST_HZ / (1 + PRIOR_SLOPE * band) * (1.2 if max(levels) > V_HI else 1.0)


def rail_load(ohms):
    """The ring and dividers' current on the rail as an rppd of 20 um width, about 260 ohm a square."""
    return f"Xrail_load vrail 0 0 rppd w=20u l={ohms / 260 * 20:.2f}u b=0"


def settling(levels, delay_ns, table, ratio, rail_load_ohm):
    """Bias, regulator, detector, pump, filter and V-to-I on transistors, with the ring and dividers
    as one oscillator at the divided frequency, fitted to the measured f(vctrl) of the chosen band.
    rail_load_ohm stands for the ring and dividers alone."""
    driver_lines, nets = drivers(levels)
    controls = " ".join(f"{volts:.4f}" for volts, _ in table)
    divided = " ".join(f"{hertz / ratio:.6e}" for _, hertz in table)
    pin = {name: nets[name] for name in PINS}
    return "\n".join([
        supplies(),
        driver_lines,
        reference(delay_ns),
        f"Xbias vdd33 0 {pin['bias_en']} iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref iref_ok pll_bias",
        f"Xreg vdd33 vdd 0 ref {pin['reg_en']} {pin['reg_fast']} vgate_ref iref_ok vrail rail_ok pll_reg",
        f"Xpfd vdd 0 ref div_clk {pin['rst']} up upb dn dnb early late ref_lost pll_pfd",
        f"Xpump vdd 0 up upb dn dnb {pin['pump_en']} ref_lost {' '.join(pin[f'trim{bit}'] for bit in range(5))} "
        f"{pin['force0']} {pin['force1']} iref_pump vctrl vc1 pll_pump",
        "Xfilter vctrl vc1 0 pll_filter",
        "* ring and dividers as one oscillator at the divided frequency",
        "Aoscillator vctrl divided_digital divided_oscillator",
        f".model divided_oscillator d_osc(cntl_array=[{controls}] freq_array=[{divided}] duty_cycle=0.5 "
        "init_phase=0 rise_delay=1p fall_delay=1p)",
        "Adivided [divided_digital] [divided_level] divided_bridge",
        ".model divided_bridge dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p)",
        "Xdrive_divided div_clk divided_level vbench 0 sg13g2_buf_2",
        "* the V-to-I, whose input loads vctrl, and the ring and divider current on the rail",
        "Xvtoi vrail 0 vctrl iref_ring tail_a tail_b pll_vtoi",
        rail_load(rail_load_ohm),
        "Xdiv_bias iref_div iref_div 0 0 sg13_lv_nmos w=2u l=1u",
        "Xconv_bias iref_conv iref_conv 0 0 sg13_lv_nmos w=2u l=1u",
        "Xoutconv_bias iref_outconv iref_outconv 0 0 sg13_lv_nmos w=2u l=1u",
        "Xload_div div_q div_qn div_clk vbench vbench vbench 0 sg13g2_dfrbp_1",
        "Xload_early early_n early vbench 0 sg13g2_inv_1",
        "Xload_late late_n late vbench 0 sg13g2_inv_1",
        "Xload_lost lost_n ref_lost vbench 0 sg13g2_inv_1",
        "Xload_ok ok_n rail_ok vbench 0 sg13g2_inv_1",
    ])


def _finite_array(name, values, minimum=1):
    try:
        array = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LoopError(f"{name} is not numeric") from None
    if array.ndim != 1 or array.size < minimum:
        raise LoopError(f"{name} needs {minimum} or more values in one row")
    if not numpy.all(numpy.isfinite(array)):
        raise LoopError(f"{name} holds NaN or infinite values")
    return array


def _number(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LoopError(f"{name} must be a finite number, not {value!r}")
    if positive and value <= 0:
        raise LoopError(f"{name} must be positive, not {value!r}")
    return float(value)


class BandFit:
    """Ring frequency against band code by the law f = g(vctrl) / (C0 + band * Cu).

    The law is fitted level by level as 1/f = a + c * band, by least squares over the bands given."""

    def __init__(self, curves):
        if not isinstance(curves, dict) or len(curves) < 2:
            raise LoopError("the band law needs two or more bands")
        levels = None
        for band, curve in curves.items():
            if not isinstance(band, int) or not 0 <= band < BANDS:
                raise LoopError(f"band {band!r} is not a code from 0 to {BANDS - 1}")
            if not isinstance(curve, dict) or not curve:
                raise LoopError(f"band {band} has no frequencies")
            for level, hertz in curve.items():
                _number(f"band {band} at {level} V", hertz, positive=True)
            levels = set(curve) if levels is None else levels & set(curve)
        if not levels:
            raise LoopError("the bands share no control level")
        self.bands = sorted(curves)
        self.levels = sorted(levels)
        codes = numpy.array(self.bands, dtype=float)
        self.terms = {}
        for level in self.levels:
            inverse = numpy.array([1.0 / curves[band][level] for band in self.bands])
            slope, intercept = numpy.polyfit(codes, inverse, 1)
            self.terms[level] = (float(intercept), float(slope))

    def frequency(self, band, level):
        if level not in self.terms:
            raise LoopError(f"the fit holds no level {level} V")
        intercept, slope = self.terms[level]
        inverse = intercept + slope * band
        if inverse <= 0:
            raise LoopError(f"the fit gives no frequency for band {band} at {level} V")
        return 1.0 / inverse

    def worst_error(self, curves):
        """Largest |fitted / measured - 1| over the given bands at the fitted levels, as
        (share, band, level)."""
        worst = None
        for band in sorted(curves):
            for level in self.levels:
                if level not in curves[band]:
                    continue
                measured = _number(f"band {band} at {level} V", curves[band][level], positive=True)
                error = abs(self.frequency(band, level) / measured - 1)
                if worst is None or error > worst[0]:
                    worst = (error, band, level)
        if worst is None:
            raise LoopError("no measured band shares a level with the fit")
        return worst


def ring_table(fit, measured, levels):
    """Frequency of every band at every level, [band][level]: measured where a band was simulated,
    otherwise from the fit. A level that the fit lacks is scaled from the fit's nearest level by
    the ratio measured in the bands that hold both."""
    table = numpy.zeros((BANDS, len(levels)))
    for index, level in enumerate(levels):
        if level in fit.terms:
            table[:, index] = [fit.frequency(band, level) for band in range(BANDS)]
            continue
        nearest = min(fit.levels, key=lambda known: abs(known - level))
        donors = [band for band, curve in measured.items() if level in curve and nearest in curve]
        if not donors:
            raise LoopError(f"no band was simulated at both {level} V and {nearest} V")
        ratio = numpy.mean([measured[band][level] / measured[band][nearest] for band in donors])
        table[:, index] = [fit.frequency(band, nearest) * ratio for band in range(BANDS)]
    for band, curve in measured.items():
        for index, level in enumerate(levels):
            if level in curve:
                table[band, index] = _number(f"band {band} at {level} V", curve[level], positive=True)
    steps = numpy.diff(table, axis=1)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        band = int(numpy.nonzero(~numpy.all(steps > 0, axis=1))[0][0])
        raise LoopError(f"band {band} is not monotonic in vctrl")
    return table


def nearest_band(table, levels, target):
    """Band whose frequency at V_mid is nearest the target. The target must lie within that band's
    range from V_lo to V_hi."""
    table = numpy.asarray(table, dtype=float)
    try:
        low, middle, high = (list(levels).index(level) for level in (V_LO, V_MID, V_HI))
    except ValueError:
        raise LoopError("the table lacks V_lo, V_mid or V_hi") from None
    if table.shape != (BANDS, len(levels)) or not numpy.all(numpy.isfinite(table)):
        raise LoopError(f"the table must hold {BANDS} finite rows of {len(levels)} levels")
    band = int(numpy.argmin(numpy.abs(table[:, middle] - target)))
    if not min(table[band, low], table[band, high]) <= target <= max(table[band, low], table[band, high]):
        raise LoopError(f"band {band}, nearest at V_mid, does not reach {target / 1e6:.1f} MHz within the window")
    return band


def worst(values, larger=True):
    """The worst of {ratio: value} and its ratio: the largest value, or the smallest with larger=False."""
    if not isinstance(values, dict) or not values:
        raise LoopError("no values to pick the worst from")
    picked = None
    for ratio in sorted(values):
        value = _number(f"value at N = {ratio}", values[ratio])
        if picked is None or (value > picked[0] if larger else value < picked[0]):
            picked = (value, ratio)
    return picked


def response_error_pct(reference, model):
    """Largest difference of the model's phase-error sequence from a reference run's, edge by edge
    over the reference's length, as a percentage of the reference's largest phase error."""
    reference = _finite_array("reference errors", reference, 2)
    model = _finite_array("model errors", model, 2)
    if model.size < reference.size:
        raise LoopError(f"the model gives {model.size} edges against {reference.size} of the run")
    scale = numpy.max(numpy.abs(reference))
    if scale == 0:
        raise LoopError("the reference run has no phase error to compare")
    return float(100 * numpy.max(numpy.abs(model[:reference.size] - reference)) / scale)


def pulse_charges(charges, levels, offsets):
    """Effective up and down currents and the balance offset at each level, from the charge into
    vctrl over one cycle for each divider offset (ns, positive when the divider lags).

    The currents are the slopes of charge against offset on either side of zero, and the balance
    offset (s) is where the line through the two innermost points crosses zero charge. Returns
    {level: (up, down, balance)}."""
    lags = sorted(offset for offset in offsets if offset > 0)
    leads = sorted(offset for offset in offsets if offset < 0)
    if len(lags) < 2 or len(leads) < 2:
        raise LoopError("two or more lagging and two or more leading offsets are needed")
    found = {}
    for level in levels:
        try:
            charge = {offset: _number(f"charge at {level} V and {offset} ns", charges[(level, offset)]) for offset in offsets}
        except KeyError as missing:
            raise LoopError(f"no charge for {missing.args[0]}") from None
        up = (charge[lags[-1]] - charge[lags[0]]) / ((lags[-1] - lags[0]) * 1e-9)
        down = (charge[leads[-1]] - charge[leads[0]]) / ((leads[-1] - leads[0]) * 1e-9)
        inner_lead, inner_lag = leads[-1], lags[0]
        rise = charge[inner_lag] - charge[inner_lead]
        if up <= 0 or down <= 0 or rise <= 0:
            raise LoopError(f"the charge at {level} V does not rise with the divider's lag")
        balance = inner_lead - charge[inner_lead] * (inner_lag - inner_lead) / rise
        found[level] = (float(up), float(down), float(balance) * 1e-9)
    return found


def effective_pump(pump, pulses, code):
    """The pump table with each level's up and down currents scaled by the ratio of the effective
    current to the DC current at the pulsed code, and with the balance that the pulsed pump shows at
    each level (the model's overlap current puts its zero of charge there). Returns the table and
    the factors."""
    try:
        row = pump["codes"].index(code)
    except ValueError:
        raise LoopError(f"code {code} was not measured in DC") from None
    scaled = dict(pump, up_a=[list(values) for values in pump["up_a"]], down_a=[list(values) for values in pump["down_a"]])
    factors = {}
    for column, level in enumerate(pump["vctrl_v"]):
        if level not in pulses:
            raise LoopError(f"no pulsed currents at {level} V")
        up, down, _ = pulses[level]
        factors[level] = (up / pump["up_a"][row][column], down / pump["down_a"][row][column])
        for values in scaled["up_a"]:
            values[column] *= factors[level][0]
        for values in scaled["down_a"]:
            values[column] *= factors[level][1]
    scaled["balance_s"] = [float(pulses[level][2]) for level in pump["vctrl_v"]]
    return scaled, factors


def flag_threshold(offsets, flags):
    """Smallest offset that sets a lock-window flag: the midpoint between the largest offset that
    leaves it low and the smallest that sets it. The flags must step once from low to high."""
    offsets = _finite_array("offsets", offsets, 2)
    flags = numpy.asarray(flags)
    if flags.shape != offsets.shape or not numpy.all(numpy.isin(flags, (0, 1))):
        raise LoopError("flags must be 0 or 1, one for each offset")
    order = numpy.argsort(offsets)
    offsets, flags = offsets[order], flags[order]
    if flags[0] != 0 or flags[-1] != 1 or numpy.any(numpy.diff(flags) < 0):
        raise LoopError("the flag does not step once from low to high over the offsets")
    first = int(numpy.argmax(flags == 1))
    return float((offsets[first - 1] + offsets[first]) / 2)


def filter_values(frequency, current, transfer):
    """R1, C1 and C2 of the loop filter from a 1 V AC drive of vctrl at one frequency: the complex
    current into vctrl (Y = jwC2 + jwC1 H) and the complex vc1 (H = 1 / (1 + jwR1C1))."""
    frequency = _number("frequency", frequency, positive=True)
    if not all(isinstance(value, complex) and math.isfinite(abs(value)) for value in (current, transfer)):
        raise LoopError("the current and vc1 must be finite complex numbers")
    omega = 2 * math.pi * frequency
    if transfer.imag >= 0:
        raise LoopError("vc1 does not lag vctrl")
    c1 = -current.real / (omega * transfer.imag)
    c2 = current.imag / omega - c1 * transfer.real
    r1 = ((1 - transfer) / (1j * omega * c1 * transfer)).real
    if min(r1, c1, c2) <= 0:
        raise LoopError(f"the filter gives R1 {r1:g}, C1 {c1:g}, C2 {c2:g}, not all positive")
    return r1, c1, c2


def rise_constant(time, value, start):
    """Time constant of a first-order rise after start, from its 10 to 90 % time, and the final value
    at the end of the run."""
    time = _finite_array("time", time, 2)
    value = _finite_array("value", value, 2)
    if value.size != time.size:
        raise LoopError("value does not match the time axis")
    after = time >= start
    initial, final = float(numpy.interp(start, time, value)), float(value[-1])
    if final - initial <= 0:
        raise LoopError("the value does not rise after start")
    times = []
    for share in (0.1, 0.9):
        level = initial + share * (final - initial)
        index = numpy.nonzero(after & (value >= level))[0]
        if index.size == 0:
            raise LoopError(f"the value does not reach {share:.0%} of its rise")
        times.append(time[index[0]])
    return float((times[1] - times[0]) / math.log(9)), final


def rail_ok_timing(time, rail, threshold, ok, start, level):
    """rail_ok's comparator share and rise delay from a start run: the threshold over the rail at the
    end of the run, and the time from the rail's crossing of that share of its final value to the
    first rise of ok through level after start."""
    time = _finite_array("time", time, 2)
    rail = _finite_array("rail", rail, 2)
    threshold = _finite_array("threshold", threshold, 2)
    ok = _finite_array("rail_ok", ok, 2)
    if not rail.size == threshold.size == ok.size == time.size:
        raise LoopError("rail, threshold and rail_ok must match the time axis")
    final = float(rail[-1])
    if final <= 0 or not 0 < threshold[-1] < final:
        raise LoopError(f"the threshold ends at {threshold[-1]:.4g} V against a rail of {final:.4g} V")
    share = float(threshold[-1]) / final

    # first rise of rail_ok, and the rail's crossing of the threshold before it
    after = time >= start
    rises = crossings(time[after], ok[after], level, "rise")
    if rises.size == 0:
        raise LoopError("rail_ok never rises after the start")
    crossed = crossings(time[after], rail[after], share * final, "rise")
    if crossed.size == 0:
        raise LoopError("the rail never reaches its threshold")
    rise = float(rises[0] - crossed[0])
    if rise < -2e-9:
        raise LoopError(f"rail_ok rises {-rise * 1e9:.1f} ns before the rail reaches its threshold")
    return share, max(0.0, rise)


def settle_delay(time, value, start, share):
    """Time from start after which value stays within share of its final value. The value must stay
    within that share over the last tenth of the run, or it is still moving."""
    time = _finite_array("time", time, 2)
    value = _finite_array("value", value, 2)
    if value.size != time.size:
        raise LoopError("value does not match the time axis")
    final = float(value[-1])
    outside = (time >= start) & (numpy.abs(value - final) > share * abs(final))
    if numpy.any(outside & (time >= time[-1] - 0.1 * (time[-1] - start))):
        raise LoopError("the value is still moving at the end of the run")
    index = numpy.nonzero(outside)[0]
    if index.size == 0:
        return 0.0
    return float(time[index[-1] + 1] - start)


# Parameter file of the loop model

def _table(name, values, rows, columns, positive=True):
    if not isinstance(values, list) or len(values) != rows:
        raise LoopError(f"{name} must hold {rows} rows")
    for index, row in enumerate(values):
        if not isinstance(row, list) or len(row) != columns:
            raise LoopError(f"{name} row {index} must hold {columns} values")
        for value in row:
            _number(f"{name} row {index}", value, positive)
    return numpy.array(values, dtype=float)


def _rising(name, values):
    if not isinstance(values, list) or len(values) < 2:
        raise LoopError(f"{name} must list two or more values")
    array = numpy.array([_number(name, value) for value in values])
    if numpy.any(numpy.diff(array) <= 0):
        raise LoopError(f"{name} must rise")
    return array


def _section(parameters, name, keys):
    section = parameters.get(name)
    if not isinstance(section, dict):
        raise LoopError(f"the parameters lack the section {name}")
    missing = [key for key in keys if key not in section]
    if missing:
        raise LoopError(f"{name} lacks {', '.join(missing)}")
    return section


def check_parameters(parameters):
    """Raise LoopError unless the parameters hold every field of the model's file, in range."""
    if not isinstance(parameters, dict):
        raise LoopError("the parameters must be a JSON object")
    if parameters.get("source") not in ("schematic", "extracted"):
        raise LoopError(f"source must be schematic or extracted, not {parameters.get('source')!r}")
    if not isinstance(parameters.get("corner"), str) or not parameters["corner"]:
        raise LoopError("corner must name the corner")
    _number("reference_hz", parameters.get("reference_hz"), positive=True)

    ring = _section(parameters, "ring", ("bands", "vctrl_v", "frequency_hz"))
    if ring["bands"] != list(range(BANDS)):
        raise LoopError(f"ring bands must list 0 to {BANDS - 1}")
    levels = _rising("ring vctrl_v", ring["vctrl_v"])
    table = _table("ring frequency_hz", ring["frequency_hz"], BANDS, levels.size)
    steps = numpy.diff(table, axis=1)
    if not (numpy.all(steps > 0) or numpy.all(steps < 0)):
        raise LoopError("every band must be monotonic in vctrl, all in one direction")

    pump = _section(parameters, "pump", ("unit_a", "vctrl_v", "codes", "up_a", "down_a", "balance_s", "leakage_a"))
    _number("pump unit_a", pump["unit_a"], positive=True)
    pump_levels = _rising("pump vctrl_v", pump["vctrl_v"])
    codes = _rising("pump codes", pump["codes"])
    if not all(isinstance(code, int) and 1 <= code <= 31 for code in pump["codes"]):
        raise LoopError("pump codes must be whole numbers from 1 to 31")
    for name in ("up_a", "down_a"):
        _table(f"pump {name}", pump[name], codes.size, pump_levels.size)
    _number("pump leakage_a", pump["leakage_a"])
    balance = _finite_array("pump balance_s", pump["balance_s"])
    if balance.size != pump_levels.size or numpy.any(numpy.abs(balance) >= 1e-9):
        raise LoopError("pump balance_s needs one value under 1 ns for each pump level")

    detector = _section(parameters, "detector", ("reset_overlap_s", "window_s", "timeout_s"))
    for key in ("reset_overlap_s", "window_s", "timeout_s"):
        _number(f"detector {key}", detector[key], positive=True)

    loop_filter = _section(parameters, "filter", ("r1_ohm", "c1_f", "c2_f"))
    for key in ("r1_ohm", "c1_f", "c2_f"):
        _number(f"filter {key}", loop_filter[key], positive=True)

    force = _section(parameters, "force_v", ("lo", "mid", "hi"))
    _rising("force_v lo, mid, hi", [force["lo"], force["mid"], force["hi"]])

    divider = _section(parameters, "divider", ("restart_residual_s",))
    _number("divider restart_residual_s", divider["restart_residual_s"], positive=True)

    start = _section(parameters, "start", ("bias_delay_s", "rail_tau_s", "rail_ok_delay_s"))
    for key in ("bias_delay_s", "rail_tau_s", "rail_ok_delay_s"):
        _number(f"start {key}", start[key], positive=True)

    # the supply section is optional, and the model bench writes rail_ok's share and rise delay
    if "supply" in parameters:
        supply = _section(parameters, "supply", ())
        if "rail_ok_share" in supply and not 0 < _number("supply rail_ok_share", supply["rail_ok_share"]) < 1:
            raise LoopError("supply rail_ok_share must lie between 0 and 1")
        if "rail_ok_rise_s" in supply and _number("supply rail_ok_rise_s", supply["rail_ok_rise_s"]) < 0:
            raise LoopError("supply rail_ok_rise_s must not be negative")
    return parameters


def write_parameters(path, parameters):
    check_parameters(parameters)
    Path(path).write_text(json.dumps(parameters, indent=2) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} was not written")
    try:
        parameters = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise LoopError(f"{path} is not JSON: {error}") from None
    return check_parameters(parameters)


def band_frequencies(parameters, band):
    """(vctrl levels, frequencies) of one band from the parameter file."""
    ring = parameters["ring"]
    return list(ring["vctrl_v"]), list(ring["frequency_hz"][band])


# Runs of the loop model

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def model_figures(text, required=()):
    """The name = value lines of the model's output. Lines without "=" are progress text. A line
    with "=" that doesn't read, a repeated name, or a required figure that is missing or not a
    finite number raises."""
    figures = {}
    for line in text.splitlines():
        if "=" not in line:
            continue
        match = FIGURE.match(line)
        if not match:
            raise LoopError(f"unreadable model output: {line.strip()!r}")
        name, value = match.groups()
        if name in figures:
            raise LoopError(f"the model prints {name} twice")
        try:
            figures[name] = float(value)
        except ValueError:
            figures[name] = value
    for name in required:
        if name not in figures:
            raise LoopError(f"the model prints no {name}")
        if not isinstance(figures[name], float) or not math.isfinite(figures[name]):
            raise LoopError(f"the model prints {name} = {figures[name]}, not a finite number")
    return figures


def build_model(root):
    """Build the loop model with make and return it. Benches side by side take turns."""
    root = Path(root)
    executable = root / "build" / "model" / "pll_model"
    lock_path = root / "build" / "model.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)

    # A copy of the project for a planted fault has no build folder
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = subprocess.run(["make", "-s", "model"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise LoopError(f"make model failed: {(result.stdout + result.stderr).strip()[-2000:]}")
    if not executable.is_file():
        raise LoopError(f"make model did not build {executable}")
    return executable


def run_model(executable, parameters, arguments, folder, name, required=()):
    """Run the model once in folder, keep its output in NAME.log and return its figures."""
    executable = Path(executable)
    if not executable.is_file():
        raise LoopError(f"the loop model {executable} is missing: build it with make model")
    command = [str(executable), str(parameters)] + [str(argument) for argument in arguments]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = Path(folder) / f"{name}.log"
    log.write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        raise LoopError(f"{name}: the model exits with code {result.returncode}; see {log}")
    return model_figures(result.stdout, required)


def read_step(path):
    """Rows of the model's step run: (time, error, vctrl) arrays, one row per reference edge."""
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].replace(" ", "") != "time_s,error_s,vctrl_v":
        raise LoopError(f"{path} does not begin with the header time_s,error_s,vctrl_v")
    try:
        data = numpy.loadtxt(lines[1:], delimiter=",", ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path} holds an unreadable row: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise LoopError(f"{path} must hold two or more rows of three values")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) <= 0):
        raise LoopError(f"{path} holds non-finite values or times that do not rise")
    return data[:, 0], data[:, 1], data[:, 2]
