// Linear loop and lock judgement

#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace pll {

namespace {

constexpr double pi = 3.14159265358979323846;

}  // namespace

std::complex<double> LinearLoop::impedance(double f) const {
    std::complex<double> s(0.0, 2.0 * pi * f);
    double total = c1 + c2;
    double tau2 = r1 * c1 * c2 / total;
    return (1.0 + s * r1 * c1) / (s * total * (1.0 + s * tau2));
}

// Pump charge per radian of error, ring phase per volt, divided down, with the sampling delay
std::complex<double> LinearLoop::open_loop(double f) const {
    std::complex<double> s(0.0, 2.0 * pi * f);
    std::complex<double> detector = icp / (2.0 * pi);
    std::complex<double> ring = 2.0 * pi * kv / s;
    return detector * impedance(f) * ring / ratio * std::exp(-s * delay);
}

std::complex<double> LinearLoop::closed_loop(double f) const {
    std::complex<double> gain = open_loop(f);
    return gain / (1.0 + gain);
}

LinearLoop linear_loop(const Parameters& p, int ratio, int band, int trim, double vlock) {
    if (ratio != 24 && ratio != 28 && ratio != 32) throw std::invalid_argument("N must be 24, 28 or 32");
    if (band < 0 || band > 31) throw std::invalid_argument("band must lie in 0 to 31");
    if (trim < 1 || trim > 31) throw std::invalid_argument("trim must lie in 1 to 31");
    if (!(vlock >= p.ring.vctrl.front() && vlock <= p.ring.vctrl.back()))
        throw std::invalid_argument("VLOCK lies outside the ring table");
    LinearLoop loop;
    loop.icp = 0.5 * (p.pump.up_current(trim, vlock) + p.pump.down_current(trim, vlock));
    loop.kv = p.ring.slope(band, vlock);
    loop.ratio = ratio;
    loop.r1 = p.r1;
    loop.c1 = p.c1;
    loop.c2 = p.c2;
    loop.delay = 0.5 / p.reference_hz;
    if (!(loop.kv > 0)) throw std::invalid_argument("the ring has no gain at VLOCK in this band");
    return loop;
}

LoopFigures analyse(const LinearLoop& loop) {
    LoopFigures figures;

    // open-loop magnitude falls monotonically, so bisect in log frequency
    double low = 1.0, high = 1e11;
    if (std::abs(loop.open_loop(low)) < 1.0 || std::abs(loop.open_loop(high)) > 1.0)
        throw std::runtime_error("the loop gain does not cross unity between 1 Hz and 100 GHz");
    for (int i = 0; i < 200; ++i) {
        double middle = std::sqrt(low * high);
        if (std::abs(loop.open_loop(middle)) > 1.0) low = middle;
        else high = middle;
    }
    figures.crossover_hz = std::sqrt(low * high);
    double phase = std::arg(loop.open_loop(figures.crossover_hz)) * 180.0 / pi;
    // arg() wraps; the delay adds lag that can pass -180 degrees, so unwrap against -90
    while (phase > 0) phase -= 360.0;
    while (phase < -360.0) phase += 360.0;
    figures.phase_margin_deg = 180.0 + phase;

    // highest frequency at which the closed loop still reaches -3 dB
    const double level = std::sqrt(0.5);
    const int per_decade = 400;
    double last_above = 0.0;
    for (int i = 0; i <= 8 * per_decade; ++i) {
        double f = 1e3 * std::pow(10.0, static_cast<double>(i) / per_decade);
        if (std::abs(loop.closed_loop(f)) >= level) last_above = f;
    }
    if (last_above == 0.0) throw std::runtime_error("the closed loop is below -3 dB from 1 kHz on");
    low = last_above;
    high = last_above * std::pow(10.0, 1.0 / per_decade);
    for (int i = 0; i < 100; ++i) {
        double middle = std::sqrt(low * high);
        if (std::abs(loop.closed_loop(middle)) >= level) low = middle;
        else high = middle;
    }
    figures.bandwidth_hz = std::sqrt(low * high);
    return figures;
}

double output_phase_density(const LinearLoop& loop, const NoiseTable& table, const NoiseSource& source, double f,
                            double ring_hz, int trim) {
    double density = table.at(source, f);
    std::complex<double> gain = loop.open_loop(f);
    double rejection = std::norm(1.0 / (1.0 + gain));
    if (!source.at_vctrl) return density * (ring_hz / table.ring_hz) * (ring_hz / table.ring_hz) / (f * f) * rejection;

    // a current into vctrl moves the ring through the filter: phase = Kv v / (j f)
    if (source.pumped) density *= table.pump_share * trim / table.pump_code;
    return density * std::norm(loop.impedance(f)) * loop.kv * loop.kv / (f * f) * rejection;
}

NoiseFigures integrate_noise(const LinearLoop& loop, const NoiseTable& table, double ring_hz, int trim, double f_low,
                             double f_high) {
    if (!table.present) throw std::runtime_error("the parameter file holds no noise densities");
    if (!(f_low > 0 && f_high > f_low)) throw std::invalid_argument("the noise band must be positive and rising");
    NoiseFigures figures;
    const int per_decade = 200;
    int points = static_cast<int>(std::ceil(std::log10(f_high / f_low) * per_decade));
    for (const NoiseSource& source : table.sources) {
        NoiseShare share{source.name, 0.0};
        double last_f = f_low, last = output_phase_density(loop, table, source, f_low, ring_hz, trim);
        for (int i = 1; i <= points; ++i) {
            double f = f_low * std::pow(f_high / f_low, static_cast<double>(i) / points);
            double value = output_phase_density(loop, table, source, f, ring_hz, trim);
            share.variance += 0.5 * (value + last) * (f - last_f);
            last_f = f;
            last = value;
        }
        figures.variance += share.variance;
        figures.shares.push_back(share);
    }
    figures.jitter_s = std::sqrt(figures.variance) / (2.0 * pi * ring_hz);
    return figures;
}

namespace {

void require_sorted(const std::vector<double>& edges, const char* name) {
    for (size_t i = 0; i < edges.size(); ++i) {
        if (!std::isfinite(edges[i])) throw std::invalid_argument(std::string(name) + " hold a value that is not finite");
        if (i > 0 && edges[i] <= edges[i - 1]) throw std::invalid_argument(std::string(name) + " do not increase");
    }
}

}  // namespace

LockJudgement judge_lock(const std::vector<double>& ref, const std::vector<double>& div, double start,
                         double tolerance, double offset_limit, int hold) {
    require_sorted(ref, "reference edges");
    require_sorted(div, "divider edges");
    if (!(tolerance > 0) || !(offset_limit > 0) || hold < 1) throw std::invalid_argument("bad lock criteria");
    LockJudgement result;
    size_t count = ref.size();
    if (count < 2) {
        result.reason = "fewer than two reference edges";
        return result;
    }

    // count divider edges in each reference edge's window, between the midpoints to its neighbours
    std::vector<int> inside(count, 0);
    std::vector<double> error(count, 0.0);
    for (size_t i = 0; i < count; ++i) {
        double from = i > 0 ? 0.5 * (ref[i - 1] + ref[i]) : ref[0] - 0.5 * (ref[1] - ref[0]);
        double to = i + 1 < count ? 0.5 * (ref[i] + ref[i + 1]) : ref[i] + 0.5 * (ref[i] - ref[i - 1]);
        auto first = std::lower_bound(div.begin(), div.end(), from);
        auto last = std::lower_bound(div.begin(), div.end(), to);
        inside[i] = static_cast<int>(last - first);
        if (inside[i] == 1) error[i] = *first - ref[i];
    }

    size_t first_candidate = std::lower_bound(ref.begin(), ref.end(), start) - ref.begin();
    if (count - first_candidate < static_cast<size_t>(hold)) {
        result.reason = "fewer than " + std::to_string(hold) + " reference edges after the start";
        return result;
    }
    double sum = 0.0;
    for (size_t i = count - hold; i < count; ++i) {
        if (inside[i] != 1) {
            result.reason = "the divider and reference counts differ in the last cycles";
            return result;
        }
        sum += error[i];
    }
    result.final_error = sum / hold;
    if (std::fabs(result.final_error) > offset_limit) {
        result.reason = "final mean phase error beyond the offset limit";
        return result;
    }

    // walk back from the end while every edge stays good
    size_t first = count;
    while (first > first_candidate && inside[first - 1] == 1 && std::fabs(error[first - 1] - result.final_error) <= tolerance)
        --first;
    if (count - first < static_cast<size_t>(hold)) {
        result.reason = "lock holds for fewer than " + std::to_string(hold) + " reference cycles";
        return result;
    }
    result.locked = true;
    result.lock_edge = ref[first];
    result.time = ref[first] - start;
    return result;
}

std::vector<double> phase_errors(const std::vector<double>& ref, const std::vector<double>& div) {
    require_sorted(ref, "reference edges");
    require_sorted(div, "divider edges");
    if (div.empty()) throw std::invalid_argument("no divider edges");
    std::vector<double> errors;
    for (double edge : ref) {
        auto after = std::lower_bound(div.begin(), div.end(), edge);
        double late = after != div.end() ? *after - edge : INFINITY;
        double early = after != div.begin() ? *(after - 1) - edge : -INFINITY;
        errors.push_back(std::fabs(early) <= std::fabs(late) ? early : late);
    }
    return errors;
}

}  // namespace pll
