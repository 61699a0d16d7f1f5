// Loop model tests

#include <cmath>
#include <complex>
#include <fstream>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "loop.hpp"
#include "params.hpp"
#include "runs.hpp"
#include "waveform.hpp"

using namespace pll;

namespace {

int failures = 0;
int checks = 0;
std::string parameter_path;

void check(bool condition, const std::string& what) {
    ++checks;
    if (!condition) {
        ++failures;
        std::cout << "  FAILED: " << what << std::endl;
    }
}

void near(double value, double expected, double tolerance, const std::string& what) {
    std::ostringstream text;
    text << what << ": " << value << " against " << expected << " within " << tolerance;
    check(std::fabs(value - expected) <= tolerance, text.str());
}

template <typename Error>
void throws(const std::function<void()>& body, const std::string& what) {
    bool thrown = false;
    try {
        body();
    } catch (const Error&) {
        thrown = true;
    } catch (const std::exception& other) {
        std::cout << "  other error: " << other.what() << std::endl;
    }
    check(thrown, what + " must fail");
}

std::string read_text(const std::string& path) {
    std::ifstream stream(path);
    std::stringstream text;
    text << stream.rdbuf();
    return text.str();
}

std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("test text not found: " + from);
    return text.replace(at, from.size(), to);
}

// Loop without a controller, pump and codes held by hand
std::unique_ptr<Loop> held_loop(const Parameters& p, int band, int trim, bool pump, double vctrl, double cycles) {
    auto loop = std::make_unique<Loop>(p, nullptr);
    ControllerOutputs codes;
    codes.bias_en = codes.reg_en = true;
    codes.pump_en = pump;
    codes.band = band;
    codes.trim = trim;
    codes.div_sel = 2;
    loop->hold_codes(codes);
    loop->set_reference_start(0.5 * loop->reference_period());
    loop->start_running(vctrl, cycles);
    return loop;
}

// Parameters with one flat band, so that the ring runs at exactly N times the reference
Parameters flat_ring(Parameters p, int band, double frequency) {
    for (double& f : p.ring.frequency[band]) f = frequency;
    p.pump.leakage = 0.0;
    return p;
}

// tests

void test_filter_step(const Parameters&) {
    std::cout << "model test: filter step response against its closed form" << std::endl;
    double r1 = 12e3, c1 = 40e-12, c2 = 2.5e-12, current = 45e-6;
    Filter filter(r1, c1, c2);
    double total = c1 + c2, tau = r1 * c1 * c2 / total;
    near(filter.tau(), 28.235294e-9, 1e-14, "filter time constant");
    for (double t : {1e-9, 10e-9, 28e-9, 100e-9, 1e-6}) {
        double v = 0.0, v1 = 0.0;
        filter.advance(v, v1, current, t);
        double expected = current * t / total + current * r1 * (c1 / total) * (c1 / total) * (1.0 - std::exp(-t / tau));
        near(v, expected, 1e-9 * std::fabs(expected) + 1e-15, "vctrl after a current step at t " + std::to_string(t));
        near(v1, (current * t - c2 * v) / c1, 1e-12, "vc1 holds the charge that C2 does not");
        Waveform w = filter.vctrl(0.0, 0.0, current);
        near(w.value(t), expected, 1e-9 * std::fabs(expected) + 1e-15, "waveform matches the filter");
    }

    // an independent fourth-order integration of the two node equations
    double v = 0.3, v1 = 0.5, step = 1e-12;
    for (int i = 0; i < 50000; ++i) {
        auto derivative = [&](double a, double b, double& da, double& db) {
            da = (current - (a - b) / r1) / c2;
            db = ((a - b) / r1) / c1;
        };
        double k1a, k1b, k2a, k2b, k3a, k3b, k4a, k4b;
        derivative(v, v1, k1a, k1b);
        derivative(v + 0.5 * step * k1a, v1 + 0.5 * step * k1b, k2a, k2b);
        derivative(v + 0.5 * step * k2a, v1 + 0.5 * step * k2b, k3a, k3b);
        derivative(v + step * k3a, v1 + step * k3b, k4a, k4b);
        v += step / 6 * (k1a + 2 * k2a + 2 * k3a + k4a);
        v1 += step / 6 * (k1b + 2 * k2b + 2 * k3b + k4b);
    }
    double exact_v = 0.3, exact_v1 = 0.5;
    filter.advance(exact_v, exact_v1, current, 50000 * step);
    near(exact_v, v, 1e-9, "vctrl against numerical integration from unequal plates");
    near(exact_v1, v1, 1e-9, "vc1 against numerical integration from unequal plates");
    double integral = filter.vctrl(0.3, 0.5, current).integral(50e-9);
    double sum = 0.0;
    Waveform w = filter.vctrl(0.3, 0.5, current);
    for (int i = 0; i < 50000; ++i) sum += w.value((i + 0.5) * 1e-12) * 1e-12;
    near(integral, sum, 1e-15, "integral of vctrl");
}

void test_phase_integral(const Parameters&) {
    std::cout << "model test: ring phase of a constant and a moving control voltage" << std::endl;
    std::vector<double> vx{0.0, 0.35, 0.575, 0.8, 1.2};
    std::vector<double> fy{1.0e9, 1.2e9, 1.3e9, 1.45e9, 1.5e9};

    Waveform flat;
    flat.a = 0.4;
    PhaseSegment constant(flat, vx, fy, 1.0, 100e-9);
    double f = 1.2e9 + (0.05 / 0.225) * 0.1e9;
    near(constant.phase(100e-9), f * 100e-9, 1e-9, "phase of a constant frequency");
    double x = 0.0;
    check(constant.reach(37.0, x), "a constant frequency reaches 37 cycles");
    near(x, 37.0 / f, 1e-18, "time to 37 cycles");
    check(!constant.reach(f * 100e-9 + 0.5, x), "a target past the horizon is not reached");
    PhaseSegment scaled(flat, vx, fy, 0.5, 100e-9);
    near(scaled.phase(100e-9), 0.5 * f * 100e-9, 1e-9, "phase at half the frequency");

    // rise through two breakpoints, turn, and fall back below all of them
    Waveform moving;
    moving.a = 0.75;
    moving.b = -4e6;
    moving.c = -0.45;
    moving.tau = 30e-9;
    PhaseSegment segment(moving, vx, fy, 1.0, 200e-9);
    check(segment.pieces() >= 4, "the voltage crosses several breakpoints");
    auto rate = [&](double t) {
        double v = moving.value(t);
        if (v <= vx.front()) return fy.front();
        for (size_t i = 0; i + 1 < vx.size(); ++i)
            if (v <= vx[i + 1]) return fy[i] + (fy[i + 1] - fy[i]) * (v - vx[i]) / (vx[i + 1] - vx[i]);
        return fy.back();
    };
    double sum = 0.0;
    const int steps = 400000;
    for (int i = 0; i < steps; ++i) sum += rate((i + 0.5) * 200e-9 / steps) * 200e-9 / steps;
    near(segment.phase(200e-9), sum, 1e-6, "phase across breakpoints against quadrature");
    double target = 0.5 * sum;
    check(segment.reach(target, x), "half the phase is reached");
    near(segment.phase(x), target, 1e-9, "phase at the solved time");
}

void test_loop_gain(const Parameters& p) {
    std::cout << "model test: loop gain of a textbook type-II loop" << std::endl;
    LinearLoop loop;
    loop.icp = 45e-6;
    loop.kv = 550e6;
    loop.ratio = 32;
    loop.r1 = 12e3;
    loop.c1 = 40e-12;
    loop.c2 = 1e-20;
    loop.delay = 0.0;
    LoopFigures figures = analyse(loop);

    // L = K (1 + s tau1) / s^2 with K = Icp Kv / (N C1)
    double k = loop.icp * loop.kv / (loop.ratio * loop.c1), tau1 = loop.r1 * loop.c1;
    double crossover = std::sqrt(0.5 * (k * k * tau1 * tau1 + std::sqrt(std::pow(k * tau1, 4) + 4 * k * k)));
    near(figures.crossover_hz, crossover / (2 * M_PI), 1e-6 * crossover, "crossover against the closed form");
    near(figures.phase_margin_deg, std::atan(crossover * tau1) * 180 / M_PI, 1e-6, "phase margin against the closed form");
    double natural = std::sqrt(k), damping = tau1 * natural / 2, a = 1 + 2 * damping * damping;
    double bandwidth = natural * std::sqrt(a + std::sqrt(a * a + 1));
    near(figures.bandwidth_hz, bandwidth / (2 * M_PI), 1e-6 * bandwidth, "bandwidth against the closed form");

    // the delay takes phase at the crossover and leaves the magnitude alone
    loop.delay = 0.5 / 48e6;
    LoopFigures delayed = analyse(loop);
    near(delayed.crossover_hz, figures.crossover_hz, 1e-6 * figures.crossover_hz, "delay leaves the crossover");
    near(delayed.phase_margin_deg, figures.phase_margin_deg - 360.0 * figures.crossover_hz * loop.delay, 1e-6,
         "delay takes omega T/2 of margin");

    // doubling the pump current raises the crossover by more than a third
    loop.icp *= 2;
    check(analyse(loop).crossover_hz > 1.33 * delayed.crossover_hz, "a doubled pump current moves the crossover");

    // the design point of the loop at N = 32
    LinearLoop design = linear_loop(p, 32, 11, 18, 0.6);
    LoopFigures nominal = analyse(design);
    check(nominal.bandwidth_hz > 1.5e6 && nominal.bandwidth_hz < 3.5e6, "N = 32 bandwidth inside 1.5 to 3.5 MHz");
    check(nominal.phase_margin_deg > 50, "N = 32 phase margin above 50 degrees");
    near(design.kv, p.ring.slope(11, 0.6), 1e-3, "local gain from the table's slope");
    near(p.ring.slope(11, 0.575), 0.5 * (p.ring.slope(11, 0.57) + p.ring.slope(11, 0.58)), 1e-3,
         "gain at a breakpoint is the mean of both sides");
}

void test_step_sign(const Parameters& p) {
    std::cout << "model test: a lagging divider raises the frequency, a leading one lowers it" << std::endl;
    auto lagging = step_response(p, 32, 11, 18, 0.6, 1e-9, 0.5e-6);
    auto leading = step_response(p, 32, 11, 18, 0.6, -1e-9, 0.5e-6);
    near(lagging.front().error, 1e-9, 1e-15, "first error as asked, lagging");
    near(leading.front().error, -1e-9, 1e-15, "first error as asked, leading");
    check(lagging[1].vctrl > 0.6 + 1e-3, "vctrl rises after a lagging divider edge");
    check(leading[1].vctrl < 0.6 - 1e-3, "vctrl falls after a leading divider edge");
    check(lagging[1].error < lagging[0].error && lagging[1].error > 0, "the lag shrinks");
    check(leading[1].error > leading[0].error && leading[1].error < 0, "the leading error shrinks");
    double mean = 0.0;
    for (size_t i = lagging.size() - 10; i < lagging.size(); ++i) mean += lagging[i].error / 10;
    check(std::fabs(mean) < 25e-12, "the step settles");

    // the loop settles where the detector balances, on either side
    auto settled = [](const Parameters& q) {
        auto rows = step_response(q, 32, 11, 18, 0.6, 0.0, 2e-6);
        double sum = 0.0;
        for (size_t i = rows.size() - 10; i < rows.size(); ++i) sum += rows[i].error / 10;
        return sum;
    };
    double baseline = settled(p);
    for (double offset : {60e-12, -60e-12}) {
        Parameters shifted = p;
        shifted.pump.balance.assign(shifted.pump.vctrl.size(), offset);
        near(settled(shifted), baseline + offset, 5e-12, "static error follows the pump's balance");
    }
}

void test_detector(const Parameters& base) {
    std::cout << "model test: lock window flags and the reference time-out" << std::endl;
    double fref = base.reference_hz;
    Parameters p = flat_ring(base, 11, 32 * fref);
    double period = 1 / fref;
    struct Case {
        double error;
        bool early, late;
    };
    for (Case c : {Case{0.7e-9, true, false}, Case{0.3e-9, false, false}, Case{-0.3e-9, false, false},
                   Case{-0.7e-9, false, true}}) {
        auto loop = held_loop(p, 11, 18, false, 0.6, 32 * fref * (0.5 * period + c.error));
        loop->run_until(0.5 * period + 2e-9);
        check(loop->inputs().early == c.early && loop->inputs().late == c.late,
              "flags at an error of " + std::to_string(c.error * 1e9) + " ns");
    }

    // stop the reference and watch ref_lost, the pump and the returning edge
    auto loop = held_loop(p, 11, 18, true, 0.6, 32 * fref * 0.5 * period);
    loop->add_dropout(2.2 * period, 6.2 * period);
    loop->run_until(2.2 * period);
    check(!loop->ref_lost(), "no ref_lost while the reference runs");
    double last_edge = 2.0 * period;
    loop->run_until(last_edge + base.timeout - 1e-12);
    check(!loop->ref_lost(), "no ref_lost before the time-out");
    loop->run_until(last_edge + base.timeout + 1e-12);
    check(loop->ref_lost(), "ref_lost at the time-out");
    double charge = p.c2 * loop->vctrl() + p.c1 * loop->vc1();
    double difference = loop->vctrl() - loop->vc1(), lost_at = loop->now();
    loop->run_until(6.0 * period);
    near(p.c2 * loop->vctrl() + p.c1 * loop->vc1(), charge, 1e-18, "filter charge held while ref_lost tri-states the pump");
    double tau = p.r1 * p.c1 * p.c2 / (p.c1 + p.c2);
    near(loop->vctrl() - loop->vc1(), difference * std::exp(-(loop->now() - lost_at) / tau), 1e-9,
         "vctrl and vc1 relax together with the pump off");
    size_t before = loop->trace.detector.size();
    loop->run_until(6.5 * period + 1e-12);
    check(!loop->ref_lost(), "the returning edge clears ref_lost");
    bool up = false;
    for (size_t i = before; i < loop->trace.detector.size(); ++i) up = up || loop->trace.detector[i].second == 'u';
    check(!up, "the edge that clears ref_lost does not set up");
}

void test_divider_restart(const Parameters& base) {
    std::cout << "model test: divider restart one period after the releasing edge, plus the residual" << std::endl;
    double fref = base.reference_hz, period = 1 / fref;
    Parameters p = flat_ring(base, 11, 32 * fref);
    for (double sign : {1.0, -1.0}) {
        auto loop = held_loop(p, 11, 18, false, 0.6, 32 * fref * 0.5 * period);
        loop->set_residual_sign(sign);
        ControllerOutputs codes = loop->outputs();
        codes.div_sync = true;
        loop->run_until(period);
        loop->hold_codes(codes);
        codes.div_sync = false;
        loop->run_until(3.1 * period);
        size_t held = loop->trace.div_rises.size();
        loop->hold_codes(codes);
        loop->run_until(6.0 * period);
        check(loop->trace.div_rises.size() > held, "the divider runs again");
        double release = 3.5 * period;
        near(loop->trace.div_rises[held], release + period + sign * p.restart_residual, 1e-15,
             sign > 0 ? "first edge lags by the residual" : "first edge leads by the residual");
    }
}

// Loop without a controller, bias cell and regulator enabled at the given time
std::unique_ptr<Loop> enabled_loop(const Parameters& p, double at = 0.0) {
    auto loop = std::make_unique<Loop>(p, nullptr);
    loop->run_until(at);
    ControllerOutputs codes;
    codes.bias_en = codes.reg_en = true;
    loop->hold_codes(codes);
    return loop;
}

double first_rise(const std::vector<std::pair<double, bool>>& levels) {
    for (const auto& [when, level] : levels)
        if (level) return when;
    return never;
}

void test_rail_start(const Parameters& base) {
    std::cout << "model test: rail_ok after a vdd33 step, at 0.9 of the setpoint and without a rise delay as before"
              << std::endl;
    Parameters p = base;
    p.supply.rail_ok_share = 0.9;
    p.supply.rail_ok_rise = 0.0;
    auto loop = enabled_loop(p);
    loop->run_until(5e-6);
    check(loop->trace.rail_ok.size() == 1 && loop->trace.rail_ok[0].second, "rail_ok rises once");
    double dead = std::max(0.0, p.rail_ok_delay - p.rail_tau * std::log(10.0));
    double expected = std::max(dead, p.bias_delay) + p.rail_tau * std::log(10.0);
    if (!loop->trace.rail_ok.empty()) near(loop->trace.rail_ok[0].first, expected, 1e-15, "rail_ok time");
    check(loop->ring_frequency() > 0, "the ring runs once the rail is up");

    std::cout << "model test: rail_ok at its own share of the setpoint, after its rise delay" << std::endl;
    const SupplyParameters& s = base.supply;
    near(s.rail_ok_share, 0.965, 0, "default share");
    near(s.rail_ok_rise, base.rail_ok_delay, 0, "default rise delay");
    loop = enabled_loop(base, 1e-6);
    loop->run_until(6e-6);
    double charge = base.rail_tau * std::log(1.0 / (1.0 - s.rail_ok_share));
    dead = std::max(0.0, base.rail_ok_delay - charge - s.rail_ok_rise);
    double comparator = 1e-6 + std::max(dead, base.bias_delay) + charge;
    check(loop->trace.rail_ok.size() == 1, "rail_ok rises once");
    near(first_rise(loop->trace.rail_ok), comparator + s.rail_ok_rise, 1e-15, "rail_ok time");
    near(loop->rail(), s.setpoint, 1e-9, "rail at its setpoint");

    // the ring starts at 0.9 of the setpoint, before rail_ok
    double ring = 1e-6 + std::max(dead, base.bias_delay) + base.rail_tau * std::log(10.0);
    loop = enabled_loop(base, 1e-6);
    loop->run_until(ring - 1e-9);
    check(loop->ring_frequency() == 0, "no ring edges below 0.9 of the setpoint");
    loop->run_until(ring + 1e-9);
    check(loop->ring_frequency() > 0, "the ring runs from 0.9 of the setpoint");
    check(!loop->inputs().rail_ok, "rail_ok still low");
}

// vdd33 ramped from 0 to 3.3 V over 200 us with the bias cell and regulator enabled
void test_rail_ramp(const Parameters& base) {
    std::cout << "model test: the rail follows a vdd33 ramp less the headroom, and rail_ok its threshold" << std::endl;
    Parameters p = base;
    const SupplyParameters& s = p.supply;
    double slope = 3.3 / 200e-6, tau = p.rail_tau;
    auto loop = std::make_unique<Loop>(p, nullptr);
    loop->set_vdd33({{0.0, 0.0}, {200e-6, 3.3}});
    ControllerOutputs codes;
    codes.bias_en = codes.reg_en = true;
    loop->hold_codes(codes);

    // bias cell from 2 V
    double bias = s.bias_vdd33 / slope;
    loop->run_until(bias - 1e-9);
    check(!loop->bias_running() && loop->rail() == 0.0, "no bias and no rail below 2 V");
    near(loop->vdd33_at(loop->now()), s.bias_vdd33 - slope * 1e-9, 1e-12, "vdd33 on the ramp");
    loop->run_until(bias + p.bias_delay - 1e-9);
    check(!loop->bias_running(), "bias still settling");
    loop->run_until(bias + p.bias_delay + 1e-9);
    check(loop->bias_running(), "bias running once settled");

    // rail on the ramp, late by the time constant
    loop->run_until(150e-6);
    near(loop->rail(), slope * 150e-6 - s.headroom - slope * tau, 1e-9, "rail at 150 us");
    check(loop->ring_frequency() == 0 && !loop->inputs().rail_ok, "no ring and no rail_ok at 1.27 V");

    // ring from 0.9 of the setpoint, rail_ok from its share after the rise delay
    double ring = (s.ring_share * s.setpoint + s.headroom) / slope + tau;
    double comparator = (s.rail_ok_share * s.setpoint + s.headroom) / slope + tau;
    loop->run_until(ring - 1e-9);
    check(loop->ring_frequency() == 0, "no ring just below 0.9 of the setpoint");
    loop->run_until(ring + 1e-9);
    check(loop->ring_frequency() > 0, "the ring runs just above 0.9 of the setpoint");
    loop->run_until(250e-6);
    check(loop->trace.rail_ok.size() == 1, "rail_ok rises once");
    near(first_rise(loop->trace.rail_ok), comparator + s.rail_ok_rise, 1e-12, "rail_ok time");
    near(loop->rail(), s.setpoint, 1e-9, "rail at its setpoint once vdd33 is up");

    // a supply short of the setpoint plus the headroom leaves rail_ok low
    loop = std::make_unique<Loop>(p, nullptr);
    loop->set_vdd33({{0.0, 0.0}, {10e-6, 2.9}});
    loop->hold_codes(codes);
    loop->run_until(30e-6);
    near(loop->rail(), 2.9 - s.headroom, 1e-9, "rail at 2.9 V less the headroom");
    check(loop->trace.rail_ok.empty(), "rail_ok never rises at 2.9 V");
    check(loop->ring_frequency() > 0, "the ring runs on 1.7 V");
}

// rail_ok falls at once with the regulator, the bias cell or the supply
void test_rail_ok_falls(const Parameters& p) {
    std::cout << "model test: rail_ok falls with reg_en, bias_en and vdd33 before the rail does" << std::endl;
    const SupplyParameters& s = p.supply;
    for (int cause = 0; cause < 3; ++cause) {
        auto loop = enabled_loop(p);
        loop->run_until(3e-6);
        check(loop->inputs().rail_ok, "rail_ok up before the fall");
        double fall = 3.5e-6;
        if (cause == 2) {
            loop->set_vdd33_absent(fall, fall + 1e-6);
            loop->run_until(fall);
        } else {
            loop->run_until(fall);
            ControllerOutputs codes = loop->outputs();
            (cause == 0 ? codes.reg_en : codes.bias_en) = false;
            loop->hold_codes(codes);
        }
        std::string name = cause == 0 ? "reg_en" : cause == 1 ? "bias_en" : "vdd33";
        check(!loop->inputs().rail_ok, "rail_ok low at once without " + name);
        check(!loop->trace.rail_ok.empty() && loop->trace.rail_ok.back().first == fall, "rail_ok falls at the " + name + " step");
        near(loop->rail(), s.setpoint, 1e-9, "rail still up at the " + name + " step");
        loop->run_until(fall + 1e-9);
        near(loop->rail(), s.setpoint * std::exp(-1e-9 / p.rail_tau), 1e-9, "rail relaxes after the " + name + " step");
    }

    // back after the dip, from the bias cell's start
    auto loop = enabled_loop(p);
    loop->set_vdd33_absent(3e-6, 4e-6);
    loop->run_until(10e-6);
    check(loop->trace.rail_ok.size() == 3, "rail_ok rises, falls and rises again");
    if (loop->trace.rail_ok.size() == 3) {
        double low = p.supply.setpoint * std::exp(-(1e-6 + p.bias_delay) / p.rail_tau);
        double charge = p.rail_tau * std::log((s.setpoint - low) / (s.setpoint * (1 - s.rail_ok_share)));
        near(loop->trace.rail_ok[2].first, 4e-6 + p.bias_delay + charge + s.rail_ok_rise, 1e-15, "rail_ok back");
    }
}

void test_supply_shape(const Parameters& p) {
    std::cout << "model test: vdd33 piecewise linear with a step and a gap, and bad shapes" << std::endl;
    Loop loop(p, nullptr);
    loop.set_vdd33({{1e-6, 0.0}, {2e-6, 3.3}, {2e-6, 1.0}, {3e-6, 1.0}});
    loop.set_vdd33_absent(2.5e-6, 2.7e-6);
    near(loop.vdd33_at(0.0), 0.0, 0, "held at the first point");
    near(loop.vdd33_at(1.5e-6), 1.65, 1e-12, "halfway up the ramp");
    near(loop.vdd33_at(2e-6), 1.0, 0, "after the step");
    near(loop.vdd33_at(2.6e-6), 0.0, 0, "inside the gap");
    near(loop.vdd33_at(2.7e-6), 1.0, 0, "at the gap's end");
    near(loop.vdd33_at(1e-3), 1.0, 0, "held at the last point");
    throws<std::invalid_argument>([&] { loop.set_vdd33({}); }, "no vdd33 point");
    throws<std::invalid_argument>([&] { loop.set_vdd33({{2e-6, 1.0}, {1e-6, 3.3}}); }, "vdd33 going back in time");
    throws<std::invalid_argument>([&] { loop.set_vdd33({{0.0, -0.1}}); }, "a negative vdd33");
    throws<std::invalid_argument>([&] { loop.set_vdd33_absent(2e-6, 2e-6); }, "a gap of no length");
}

void test_level_crossing(const Parameters&) {
    std::cout << "model test: first crossing of a level by a settling and a ramped waveform" << std::endl;
    double tau = 1e-7, x = 0.0;
    Waveform rising{1.8, 0.0, -1.8, tau};
    check(rising.reach_level(1.737, false, 1e-6, x), "a rising rail reaches 1.737 V");
    near(x, tau * std::log(1.8 / 0.063), 1e-20, "rising crossing");
    check(!rising.reach_level(1.737, false, 0.3e-6, x), "not within a shorter horizon");
    check(!rising.reach_level(1.737, true, 1e-6, x), "a rising rail never falls below 1.737 V");
    Waveform falling{0.0, 0.0, 1.8, tau};
    check(falling.reach_level(1.737, true, 1e-6, x), "a falling rail passes 1.737 V");
    near(x, tau * std::log(1.8 / 1.737), 1e-20, "falling crossing");
    Waveform short_of{1.7, 0.0, -1.7, tau};
    check(!short_of.reach_level(1.737, false, never, x), "a rail settling at 1.7 V never reaches 1.737 V");
    Waveform on_level{1.8, 0.0, 1.737 - 1.8, tau};
    check(!on_level.reach_level(1.737, true, never, x), "no crossing back after a crossing");
    check(on_level.reach_level(1.0, false, never, x) && x == 0.0, "a level passed at the start is reached at once");

    // a ramp that first falls and then rises through the level
    Waveform dip{0.0, 1e6, 2.0, 1e-6};
    double turn = 1e-6 * std::log(2.0);
    check(!dip.reach_level(1.6, true, 10e-6, x), "the dip stays above its minimum of 1.693 V");
    check(dip.reach_level(2.5, false, 10e-6, x), "the ramp reaches 2.5 V");
    near(dip.value(x), 2.5, 1e-9, "value at the rising crossing");
    check(x > turn, "crossing after the turn");
    check(!dip.reach_level(2.5, false, 2e-6, x), "not within 2 us");
    Waveform drop{2.0, -1e6, -1.0, 1e-6};
    check(drop.reach_level(0.5, true, 10e-6, x), "the falling ramp reaches 0.5 V");
    near(drop.value(x), 0.5, 1e-9, "value at the falling crossing");
    throws<std::logic_error>([&] { dip.reach_level(2.5, false, never, x); }, "a ramp without a horizon");
}

void test_lock_judgement(const Parameters&) {
    std::cout << "model test: lock judgement and phase errors" << std::endl;
    double period = 1 / 48e6;
    std::vector<double> ref, div;
    for (int i = 0; i < 100; ++i) {
        ref.push_back(i * period);
        double error = i < 40 ? 210e-12 * (40 - i) / 40 + 30e-12 : 30e-12 + (i % 2 ? 5e-12 : -5e-12);
        div.push_back(i * period + error);
    }
    LockJudgement lock = judge_lock(ref, div, 0.0);
    check(lock.locked, "a settling error locks");
    near(lock.final_error, 30e-12, 1e-13, "final mean error");
    near(lock.lock_edge, ref[36], 1e-15, "lock from the first edge within 25 ps");

    std::vector<double> missing = div;
    missing.erase(missing.begin() + 90);
    check(!judge_lock(ref, missing, 0.0).locked, "a missing divider edge near the end is no lock");
    std::vector<double> offset = div;
    for (double& edge : offset) edge += 80e-12;
    check(!judge_lock(ref, offset, 0.0).locked, "a final error of 110 ps is no lock");
    check(!judge_lock(std::vector<double>(ref.begin(), ref.begin() + 50), div, 35 * period).locked,
          "fewer than 20 edges of hold is no lock");

    // nearest edge either side, a tie to the earlier
    std::vector<double> r{10e-9, 30e-9, 50e-9};
    std::vector<double> d{9e-9, 32e-9, 48e-9, 52e-9};
    auto errors = phase_errors(r, d);
    near(errors[0], -1e-9, 1e-18, "early neighbour nearer");
    near(errors[1], 2e-9, 1e-18, "late neighbour nearer");
    near(errors[2], -2e-9, 1e-18, "tie goes to the earlier edge");
    throws<std::invalid_argument>([&] { phase_errors({2e-9, 1e-9}, d); }, "reference edges out of order");
}

void test_worse_relock(const Parameters&) {
    std::cout << "model test: the worse relock of two, in both orders" << std::endl;
    Relock fast, slow, missed;
    fast.locked = slow.locked = true;
    fast.relock = 1.2e-6;
    slow.relock = 1.7e-6;
    fast.code_changes = 1;
    missed.locked = false;
    missed.relock = never;
    for (auto pair : {std::make_pair(fast, slow), std::make_pair(slow, fast)}) {
        Relock worst = worse(pair.first, pair.second);
        near(worst.relock, 1.7e-6, 1e-15, "the longer relock");
        check(worst.locked, "both relocked");
        check(worst.code_changes == 1, "the more code changes");
    }
    check(!worse(fast, missed).locked && !worse(missed, fast).locked, "a missed relock wins");
}

void test_garbled_parameters(const Parameters&) {
    std::cout << "model test: missing and garbled parameter files" << std::endl;
    std::string text = read_text(parameter_path);
    Parameters::parse(text);
    throws<ParameterError>([] { Parameters::load("/nonexistent/params.json"); }, "a missing file");
    throws<ParameterError>([&] { Parameters::parse(text.substr(0, text.size() / 2)); }, "a truncated file");
    throws<ParameterError>([] { Parameters::parse(""); }, "an empty file");
    throws<ParameterError>([&] { Parameters::parse(replaced(text, "\"r1_ohm\"", "\"r_ohm\"")); }, "a missing resistor");
    throws<ParameterError>([&] { Parameters::parse(replaced(text, "\"c1_f\": 40e-12", "\"c1_f\": -40e-12")); },
                           "a negative capacitor");
    throws<ParameterError>([&] { Parameters::parse(replaced(text, "\"timeout_s\": 20.2e-9", "\"timeout_s\": \"20n\"")); },
                           "a time-out given as text");
    throws<ParameterError>([&] { Parameters::parse(replaced(text, "[0.35, 0.575, 0.8]", "[0.35, 0.8, 0.575]")); },
                           "pump voltages out of order");
    throws<ParameterError>([&] { Parameters::parse(replaced(text, "\"bands\": [0, 1,", "\"bands\": [1,")); },
                           "a band left out");
    throws<ParameterError>([&] { Parameters::parse(replaced(text, "2.0465e+09", "1.0e+09")); },
                           "a band whose frequency falls with vctrl");
    throws<ParameterError>([&] { Parameters::parse(replaced(text, "\"lo\": 0.350", "\"lo\": 0.650")); },
                           "force levels out of order");
    throws<ParameterError>([&] { Parameters::parse(text + "}"); }, "text after the document");
    throws<ParameterError>([&] { Parameters::parse(replaced(text, "\"balance_s\": [0.0, 0.0, 0.0]", "\"balance_s\": [0.0, 0.0]")); },
                           "a pump balance for two of three levels");
    throws<ParameterError>([&] { Parameters::parse(replaced(text, "\"balance_s\": [0.0, 0.0, 0.0]", "\"balance_s\": [0.0, 2e-9, 0.0]")); },
                           "a pump balance beyond 1 ns");
}

void test_supply_parameters(const Parameters&) {
    std::cout << "model test: the supply section of the parameter file" << std::endl;
    std::string text = read_text(parameter_path);
    std::string start = "\"start\": {\"bias_delay_s\": 0.05e-6, \"rail_tau_s\": 0.1e-6, \"rail_ok_delay_s\": 0.234e-6},";
    auto with = [&](const std::string& section) { return replaced(text, start, start + " \"supply\": " + section + ","); };
    Parameters p = Parameters::parse(text);
    near(p.supply.rail_ok_rise, 0.234e-6, 0, "rise delay from the start's rail_ok_delay_s");
    near(p.supply.setpoint + p.supply.headroom, 3.0, 1e-12, "setpoint and headroom");
    p = Parameters::parse(with("{\"rail_ok_share\": 0.95, \"rail_ok_rise_s\": 0.1e-6, \"headroom_v\": 1.1, \"bias_vdd33_v\": 1.9}"));
    near(p.supply.rail_ok_share, 0.95, 0, "share read");
    near(p.supply.rail_ok_rise, 0.1e-6, 0, "rise delay read");
    near(p.supply.headroom, 1.1, 0, "headroom read");
    near(p.supply.bias_vdd33, 1.9, 0, "bias level read");
    near(p.supply.ring_share, 0.9, 0, "ring share left at its default");
    throws<ParameterError>([&] { Parameters::parse(with("{\"rail_ok_share\": 1.2}")); }, "a share above 1");
    throws<ParameterError>([&] { Parameters::parse(with("{\"rail_ok_share\": \"high\"}")); }, "a share given as text");
    throws<ParameterError>([&] { Parameters::parse(with("{\"rail_ok_rise_s\": -1e-9}")); }, "a negative rise delay");
    throws<ParameterError>([&] { Parameters::parse(with("{\"vdd33_v\": 2.5}")); }, "a supply short of the setpoint");
    throws<ParameterError>([&] { Parameters::parse(with("3.3")); }, "a supply section that is a number");
}

void test_overlap_current(const Parameters& base) {
    std::cout << "model test: net current of the overlap from the pump's balance" << std::endl;
    Parameters p = base;
    p.pump.balance = {-40e-12, 20e-12, 60e-12};
    double overlap = 0.5e-9;
    double up = p.pump.up_current(18, 0.35), down = p.pump.down_current(18, 0.35);
    near(p.pump.overlap_current(18, 0.35, overlap), 40e-12 * down / overlap, 1e-12, "a divider-early balance drives up");
    near(p.pump.overlap_current(18, 0.8, overlap), -60e-12 * p.pump.up_current(18, 0.8) / overlap, 1e-12,
         "a divider-late balance drives down");
    near(p.pump.overlap_current(18, 0.4625, overlap), 10e-12 * p.pump.down_current(18, 0.4625) / overlap, 1e-12,
         "the balance halfway from V_lo to V_mid");
    near(p.pump.overlap_current(18, 0.1, overlap),
         40e-12 * down / overlap + down - p.pump.down_current(18, 0.1), 1e-12,
         "below V_lo the balance is held and the down current falls");
    check(p.pump.down_current(18, 0.1) < 0.5 * down, "the down current falls below V_lo");
    double top = p.pump.up_current(18, 0.8);
    near(p.pump.overlap_current(18, 1.1, overlap), -60e-12 * top / overlap - top + p.pump.up_current(18, 1.1), 1e-12,
         "above V_hi the balance is held and the up current falls");
    near(p.pump.overlap_current(18, 0.35, 0.0), 0.0, 1e-15, "no overlap, no current");
    check(up > 0 && down > 0, "the pump carries current at V_lo");

    // the charge of one comparison is zero at the balance
    for (double v : {0.35, 0.5, 0.8}) {
        double offset = 0.0;
        for (size_t i = 0; i + 1 < p.pump.vctrl.size(); ++i) {
            if (v >= p.pump.vctrl[i] && v <= p.pump.vctrl[i + 1]) {
                double share = (v - p.pump.vctrl[i]) / (p.pump.vctrl[i + 1] - p.pump.vctrl[i]);
                offset = p.pump.balance[i] + share * (p.pump.balance[i + 1] - p.pump.balance[i]);
            }
        }
        double lead = offset > 0 ? p.pump.up_current(18, v) * offset : -p.pump.down_current(18, v) * -offset;
        near(lead + p.pump.overlap_current(18, v, overlap) * overlap, 0.0, 1e-20, "zero charge at the balance");
    }
}

NoiseTable white_table(double ring_density, double vctrl_density) {
    NoiseTable table;
    table.present = true;
    table.frequency = {1e3, 1e6, 1e9};
    table.ring_hz = 1.536e9;
    table.pump_code = 18;
    table.pump_share = 0.5;
    table.band = 11;
    table.vctrl = 0.6;
    table.sources.push_back({"ring", "ring_stages", false, false, {ring_density, ring_density, ring_density}});
    table.sources.push_back({"pump", "pump", true, true, {vctrl_density, vctrl_density, vctrl_density}});
    table.sources.push_back({"r1", "r1", true, false, {vctrl_density, vctrl_density, vctrl_density}});
    return table;
}

void test_noise_open_loop(const Parameters& p) {
    std::cout << "model test: noise densities with the loop opened" << std::endl;
    LinearLoop loop = linear_loop(p, 32, 11, 18, 0.6);
    loop.icp = 1e-30;
    NoiseTable table = white_table(1e4, 1e-24);

    // ring frequency noise integrates to A (1/f1 - 1/f2)
    double ring_hz = 1.536e9;
    NoiseFigures figures = integrate_noise(loop, table, ring_hz, 18, 1e4, 2e7);
    double expected = 1e4 * (1.0 / 1e4 - 1.0 / 2e7);
    near(figures.shares[0].variance / expected, 1.0, 1e-3, "ring variance against A (1/f1 - 1/f2)");

    // the pump carries its conduction share, and scales with the code
    double f = 1e5;
    double r1 = output_phase_density(loop, table, table.sources[2], f, ring_hz, 18);
    double hand = 1e-24 * std::norm(loop.impedance(f)) * loop.kv * loop.kv / (f * f);
    near(r1 / hand, 1.0, 1e-9, "R1 density through the filter and the ring");
    double pump = output_phase_density(loop, table, table.sources[1], f, ring_hz, 18);
    near(pump / r1, 0.5, 1e-9, "pump density times its conduction share");
    double halved = output_phase_density(loop, table, table.sources[1], f, ring_hz, 9);
    near(halved / pump, 0.5, 1e-9, "pump density at half the code");

    // the ring's density follows the square of its frequency
    double at_ratio = output_phase_density(loop, table, table.sources[0], f, ring_hz * 0.75, 18);
    double at_table = output_phase_density(loop, table, table.sources[0], f, ring_hz, 18);
    near(at_ratio / at_table, 0.5625, 1e-9, "ring density at 0.75 of the table's frequency");

    // the jitter is the total phase over 2 pi f
    double total = 0.0;
    for (const NoiseShare& share : figures.shares) total += share.variance;
    near(figures.variance / total, 1.0, 1e-12, "shares add up to the total");
    near(figures.jitter_s * 2 * 3.14159265358979 * ring_hz / std::sqrt(total), 1.0, 1e-9, "jitter from the variance");
}

void test_noise_closed_loop(const Parameters& p) {
    std::cout << "model test: the loop rejects ring noise inside its bandwidth" << std::endl;
    LinearLoop loop = linear_loop(p, 32, 11, 18, 0.6);
    NoiseTable table = white_table(1e4, 1e-24);
    double open = 1e4 / (1e4 * 1e4);
    double closed = output_phase_density(loop, table, table.sources[0], 1e4, 1.536e9, 18);
    near(closed / (open / std::norm(loop.open_loop(1e4))), 1.0, 0.01, "ring density at 10 kHz over |L| squared");
    double far = output_phase_density(loop, table, table.sources[0], 1e9, 1.536e9, 18);
    near(far * 1e18 / 1e4, 1.0, 0.01, "ring density far above the bandwidth");

    // a larger density gives the larger jitter, in both orders
    NoiseTable louder = white_table(4e4, 1e-24);
    double quiet = integrate_noise(loop, table, 1.536e9, 18, 1e4, 2e7).jitter_s;
    double loud = integrate_noise(loop, louder, 1.536e9, 18, 1e4, 2e7).jitter_s;
    check(loud > quiet && quiet < loud, "four times the ring density gives more jitter");

    // log-log interpolation is exact for a power law
    NoiseTable flicker = table;
    flicker.sources[0].density = {1e10, 1e7, 1e4};
    near(flicker.at(flicker.sources[0], 1e4) / 1e9, 1.0, 1e-9, "1/f density between the points");
    near(flicker.at(flicker.sources[0], 1e12) / 1e4, 1.0, 1e-12, "density held beyond the last point");

    NoiseTable absent;
    throws<std::runtime_error>([&] { integrate_noise(loop, absent, 1.536e9, 18, 1e4, 2e7); }, "a file without noise");
    throws<std::invalid_argument>([&] { integrate_noise(loop, table, 1.536e9, 18, 2e7, 1e4); }, "a falling band");
}

void test_noise_parameters(const Parameters&) {
    std::cout << "model test: the noise section of the parameter file" << std::endl;
    // drop the file's own noise section, the last member
    std::string base = read_text(parameter_path);
    size_t own = base.find(",\n  \"noise\"");
    if (own != std::string::npos) base = base.substr(0, own) + "\n}\n";
    std::string section =
        "\"noise\": {\"32\": {\"frequency_hz\": [1e4, 1e7], \"ring_hz\": 1.536e9, \"pump_code\": 18, \"pump_share\": 0.01, "
        "\"band\": 11, \"vctrl_v\": 0.6, \"ring\": {\"xvtoi.xmdb\": [1e3, 1e3]}, "
        "\"pump\": {\"xpump.xm1\": [1e-23, 1e-23]}, \"vctrl\": {\"xfilter.xr1\": [1e-24, 1e-24]}, "
        "\"groups\": {\"xvtoi.xmdb\": \"tail_diodes\", \"xpump.xm1\": \"pump\", \"xfilter.xr1\": \"r1\"}}}, ";
    auto with = [&](const std::string& text) { return replaced(base, "\"source\"", text + "\"source\""); };
    Parameters good = Parameters::parse(with(section));
    check(good.noise.count(32) == 1 && good.noise.at(32).sources.size() == 3, "three noise sources read at N 32");
    check(good.noise.at(32).band == 11 && good.noise.at(32).sources[0].group == "tail_diodes", "band and group read");
    throws<ParameterError>([&] { Parameters::parse(with(replaced(section, "[1e3, 1e3]", "[1e3, -1e3]"))); }, "a negative density");
    throws<ParameterError>([&] { Parameters::parse(with(replaced(section, "[1e3, 1e3]", "[1e3]"))); }, "a short density row");
    check(good.noise.at(32).sources[1].pumped && !good.noise.at(32).sources[2].pumped, "only the pump's sources are pumped");
    throws<ParameterError>([&] { Parameters::parse(with(replaced(section, "\"pump\": {\"xpump.xm1\": [1e-23, 1e-23]}, ", ""))); },
                           "no pump density");
    throws<ParameterError>([&] { Parameters::parse(with(replaced(section, "0.01", "1.5"))); }, "a conduction share above 1");
    throws<ParameterError>([&] { Parameters::parse(with(replaced(section, "\"xfilter.xr1\": \"r1\"", "\"other\": \"r1\""))); },
                           "a source without a group");
    throws<ParameterError>([&] { Parameters::parse(with(replaced(section, "\"32\"", "\"thirty\""))); }, "a ratio that is no number");
    throws<ParameterError>([&] { Parameters::parse(with(replaced(section, "\"band\": 11", "\"band\": 11.5"))); }, "a band between two");
}

}  // namespace

int main(int argc, char** argv) {
    if (argc != 2) {
        std::cerr << "usage: test_model PARAMS.json" << std::endl;
        return 2;
    }
    parameter_path = argv[1];
    Parameters p;
    try {
        p = Parameters::load(parameter_path);
    } catch (const std::exception& error) {
        std::cerr << "test_model: " << error.what() << std::endl;
        return 2;
    }

    for (auto test : {test_filter_step, test_phase_integral, test_loop_gain, test_step_sign, test_detector,
                      test_divider_restart, test_rail_start, test_rail_ramp, test_rail_ok_falls, test_supply_shape,
                      test_level_crossing, test_lock_judgement, test_worse_relock, test_garbled_parameters,
                      test_supply_parameters, test_overlap_current, test_noise_open_loop, test_noise_closed_loop,
                      test_noise_parameters}) {
        try {
            test(p);
        } catch (const std::exception& error) {
            ++failures;
            std::cout << "  FAILED with an error: " << error.what() << std::endl;
        }
    }
    std::cout << "model test: " << checks << " checks, " << failures << " failed" << std::endl;
    return failures == 0 ? 0 : 1;
}
