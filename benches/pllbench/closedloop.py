"""Closed-loop decks around pll_core"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy

REFERENCE_HZ = 48e6
V_LO, V_MID, V_HI = 0.35, 0.575, 0.80
TRIM_CONSTANT = 185
GAIN_COUNT_CYCLES = 64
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


def wrong_correction(initial_error, control_change, gain_sign):
    """1 if the control voltage moved against the phase error, 0 if it moved to correct it.

    A divider that lags (positive error) needs a higher frequency: the control voltage must move
    in the direction of rising frequency, which is the sign of the oscillator gain."""
    if not all(numpy.isfinite([initial_error, control_change, gain_sign])) or 0 in (initial_error, control_change, gain_sign):
        raise ValueError("the error, the control change and the gain sign must be finite and non-zero")
    return int(numpy.sign(control_change) * numpy.sign(gain_sign) != numpy.sign(initial_error))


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


def supplies():
    return "\n".join(["Vdd33 vdd33 0 {vdd33}", "Vdd vdd 0 {vdd}", "* bench drivers on their own supply", "Vbench vbench 0 {vdd}"])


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


def settling(levels, delay_ns, table, ratio, rail_load_ohm):
    """Bias, regulator, detector, pump and filter on transistors, with the ring and dividers as one
    oscillator at the divided frequency, fitted to the measured f(vctrl) of the chosen band."""
    driver_lines, nets = drivers(levels)
    controls = " ".join(f"{volts:.4f}" for volts, _ in table)
    divided = " ".join(f"{hertz / ratio:.6e}" for _, hertz in table)
    pin = {name: nets[name] for name in PINS}
    return "\n".join([
        supplies(),
        driver_lines,
        reference(delay_ns),
        f"Xbias vdd33 0 {pin['bias_en']} iref_pump iref_ring iref_div iref_conv iref_outconv vgate_ref pll_bias",
        f"Xreg vdd33 vdd 0 ref {pin['reg_en']} {pin['reg_fast']} vgate_ref vrail rail_ok pll_reg",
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
        "* ring, divider and V-to-I current on the rail, and the bias currents they take",
        f"Xrail_load vrail 0 0 rppd w=20u l={rail_load_ohm / 260 * 20:.2f}u b=0",
        "Xring_bias iref_ring iref_ring 0 0 sg13_lv_nmos w=4u l=1u",
        "Xdiv_bias iref_div iref_div 0 0 sg13_lv_nmos w=2u l=1u",
        "Xconv_bias iref_conv iref_conv 0 0 sg13_lv_nmos w=2u l=1u",
        "Xoutconv_bias iref_outconv iref_outconv 0 0 sg13_lv_nmos w=2u l=1u",
        "Xload_div div_q div_qn div_clk vbench vbench vbench 0 sg13g2_dfrbp_1",
        "Xload_early early_n early vbench 0 sg13g2_inv_1",
        "Xload_late late_n late vbench 0 sg13g2_inv_1",
        "Xload_lost lost_n ref_lost vbench 0 sg13g2_inv_1",
        "Xload_ok ok_n rail_ok vbench 0 sg13g2_inv_1",
    ])
