// Linear loop and step runs

#include "runs.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <iomanip>
#include <memory>

namespace pll {

void print_figure(std::ostream& out, const std::string& name, double value, int decimals) {
    out << name << " = " << std::fixed << std::setprecision(decimals) << value << std::defaultfloat << "\n";
    out.flush();
}

// Progress lines carry no "=", which would read as a figure
void say(std::ostream& out, const std::string& text) {
    std::string line = text;
    for (char& c : line)
        if (c == '=') c = ':';
    out << "model: " << line << std::endl;
}

double parse_number(const std::string& text, const std::string& name) {
    size_t used = 0;
    double value = 0.0;
    try {
        value = std::stod(text, &used);
    } catch (const std::exception&) {
        throw UsageError(name + " is not a number: '" + text + "'");
    }
    if (used != text.size() || !std::isfinite(value)) throw UsageError(name + " is not a number: '" + text + "'");
    return value;
}

int parse_whole(const std::string& text, const std::string& name) {
    double value = parse_number(text, name);
    if (value != std::floor(value) || std::fabs(value) > 1e6) throw UsageError(name + " must be a whole number");
    return static_cast<int>(value);
}

int parse_ratio(const std::string& text) {
    int ratio = parse_whole(text, "N");
    if (ratio != 24 && ratio != 28 && ratio != 32) throw UsageError("N must be 24, 28 or 32");
    return ratio;
}

Relock worse(const Relock& a, const Relock& b) {
    Relock result = a.relock >= b.relock ? a : b;
    result.locked = a.locked && b.locked;
    result.code_changes = std::max(a.code_changes, b.code_changes);
    result.ring_min_hz = std::min(a.ring_min_hz, b.ring_min_hz);
    result.vctrl_min = std::min(a.vctrl_min, b.vctrl_min);
    return result;
}

// Loop point of the linear commands
struct LoopPoint {
    int ratio;
    int band;
    int trim;
    double vlock;
};

static LoopPoint parse_loop_point(const Parameters& p, const std::vector<std::string>& args) {
    LoopPoint point{parse_ratio(args[0]), parse_whole(args[1], "BAND"), parse_whole(args[2], "TRIM"),
                    parse_number(args[3], "VLOCK")};
    if (point.band < 0 || point.band > 31) throw UsageError("BAND must lie in 0 to 31");
    if (point.trim < 1 || point.trim > 31) throw UsageError("TRIM must lie in 1 to 31");
    if (point.vlock < p.ring.vctrl.front() || point.vlock > p.ring.vctrl.back())
        throw UsageError("VLOCK lies outside the ring table");
    return point;
}

int run_loopgain(const Parameters& p, const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 4) throw UsageError("loopgain takes N BAND TRIM VLOCK");
    LoopPoint point = parse_loop_point(p, args);
    int ratio = point.ratio;
    int band = point.band;
    int trim = point.trim;
    double vlock = point.vlock;

    LinearLoop loop = linear_loop(p, ratio, band, trim, vlock);
    LoopFigures figures = analyse(loop);
    say(out, "linear loop at N " + std::to_string(ratio) + ", band " + std::to_string(band) + ", trim " +
                 std::to_string(trim) + ", local gain of the " + p.source + " table (" + p.corner + ")");
    print_figure(out, "bandwidth_mhz", figures.bandwidth_hz * 1e-6, 4);
    print_figure(out, "phase_margin_deg", figures.phase_margin_deg, 2);
    print_figure(out, "crossover_mhz", figures.crossover_hz * 1e-6, 4);
    print_figure(out, "kv_mhz_per_v", loop.kv * 1e-6, 2);
    print_figure(out, "icp_ua", loop.icp * 1e6, 3);
    return 0;
}

namespace {

std::unique_ptr<Loop> fixed_loop(const Parameters& p, int ratio, int band, int trim, double vctrl0, double cycles) {
    auto loop = std::make_unique<Loop>(p, nullptr);
    double period = loop->reference_period();
    ControllerOutputs codes;
    codes.bias_en = codes.reg_en = codes.pump_en = true;
    codes.trim = static_cast<unsigned>(trim);
    codes.band = static_cast<unsigned>(band);
    codes.div_sel = static_cast<unsigned>(ratio / 4 - 6);
    loop->hold_codes(codes);
    loop->set_reference_start(0.5 * period);
    loop->start_running(vctrl0, cycles);
    return loop;
}

}  // namespace

std::vector<StepRow> step_response(const Parameters& p, int ratio, int band, int trim, double vctrl0, double error0,
                                   double stop) {
    double period = 1.0 / p.reference_hz;
    if (std::fabs(error0) >= 0.5 * period) throw UsageError("ERROR0_S must lie within half a reference period");
    if (stop < 2 * period) throw UsageError("STOP_S must cover at least two reference periods");

    // The pump runs between the reference edge and a late divider edge and moves the ring, so the
    // ring phase that places the first divider edge is found by a few short runs.
    double wanted = 0.5 * period + error0;
    double frequency = p.ring.at(band, vctrl0);
    double cycles = frequency * wanted;
    for (int attempt = 0; attempt < 20; ++attempt) {
        auto trial = fixed_loop(p, ratio, band, trim, vctrl0, cycles);
        trial->run_until(period, [](const Loop& l) { return !l.trace.div_rises.empty(); });
        if (trial->trace.div_rises.empty()) throw std::runtime_error("the ring does not reach the first divider edge");
        double miss = wanted - trial->trace.div_rises.front();
        if (std::fabs(miss) < 1e-16) break;
        cycles += miss * trial->ring_frequency();
    }

    auto loop = fixed_loop(p, ratio, band, trim, vctrl0, cycles);
    loop->run_until(stop);

    // keep the reference edges whose nearest divider edge is known
    const auto& ref = loop->trace.ref_rises;
    std::vector<double> kept;
    for (double edge : ref)
        if (edge <= stop - 0.5 * period) kept.push_back(edge);
    std::vector<double> errors = phase_errors(kept, loop->trace.div_rises);
    std::vector<StepRow> rows;
    for (size_t i = 0; i < kept.size(); ++i) rows.push_back({kept[i], errors[i], loop->trace.vctrl_at_ref[i]});
    return rows;
}

int run_noise(const Parameters& p, const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 4 && args.size() != 5) throw UsageError("noise takes N BAND TRIM VLOCK [OUT.csv]");
    LoopPoint point = parse_loop_point(p, args);
    int ratio = point.ratio;
    int band = point.band;
    int trim = point.trim;
    double vlock = point.vlock;
    if (p.noise.empty()) throw ParameterError("the parameter file holds no noise densities");
    auto found = p.noise.find(ratio);
    if (found == p.noise.end()) throw ParameterError("the parameter file holds no noise densities for N " + std::to_string(ratio));
    const NoiseTable& table = found->second;
    if (table.band != band)
        throw ParameterError("the noise densities of N " + std::to_string(ratio) + " were taken in band " +
                             std::to_string(table.band) + ", not in band " + std::to_string(band));

    LinearLoop loop = linear_loop(p, ratio, band, trim, vlock);
    double ring_hz = ratio * p.reference_hz;
    NoiseFigures figures = integrate_noise(loop, table, ring_hz, trim, noise_low_hz, noise_high_hz);
    say(out, "random jitter estimate at N " + std::to_string(ratio) + ", 10 kHz to 20 MHz, from the " + p.source +
                 " noise densities (" + p.corner + ") taken in band " + std::to_string(table.band) + " at " +
                 std::to_string(table.vctrl).substr(0, 6) + " V");
    print_figure(out, "random_jitter_ps", figures.jitter_s * 1e12, 3);

    // add up the groups, in the order they first appear
    std::vector<std::string> groups;
    std::vector<double> group_variance;
    for (size_t i = 0; i < table.sources.size(); ++i) {
        const std::string& group = table.sources[i].group;
        size_t at = std::find(groups.begin(), groups.end(), group) - groups.begin();
        if (at == groups.size()) {
            groups.push_back(group);
            group_variance.push_back(0.0);
        }
        group_variance[at] += figures.shares[i].variance;
    }
    for (size_t g = 0; g < groups.size(); ++g) {
        print_figure(out, "share_" + groups[g] + "_pct", 100.0 * group_variance[g] / figures.variance, 2);
        for (auto [label, f] : {std::pair<const char*, double>{"100khz", 1e5}, {"1mhz", 1e6}}) {
            double density = 0.0;
            for (const NoiseSource& source : table.sources)
                if (source.group == groups[g]) density += output_phase_density(loop, table, source, f, ring_hz, trim);
            print_figure(out, "dbc_" + std::string(label) + "_" + groups[g], 10.0 * std::log10(density / 2.0), 2);
        }
    }

    // rank the devices, a device that feeds both the ring and vctrl once; a group's rest is no device
    std::vector<std::pair<std::string, double>> devices;
    for (const NoiseShare& share : figures.shares) {
        if (share.name.size() > 5 && share.name.compare(share.name.size() - 5, 5, ".rest") == 0) continue;
        auto same = std::find_if(devices.begin(), devices.end(), [&](const auto& d) { return d.first == share.name; });
        if (same == devices.end()) devices.emplace_back(share.name, share.variance);
        else same->second += share.variance;
    }
    std::sort(devices.begin(), devices.end(), [](const auto& a, const auto& b) { return a.second > b.second; });
    for (size_t i = 0; i < std::min<size_t>(5, devices.size()); ++i) {
        out << "device_" << i + 1 << " = " << devices[i].first << "\n";
        print_figure(out, "device_" + std::to_string(i + 1) + "_pct", 100.0 * devices[i].second / figures.variance, 2);
    }

    // write the phase noise of each group and the total, L = S/2
    if (args.size() == 5) {
        std::ofstream file(args[4]);
        if (!file) throw std::runtime_error("cannot write " + args[4]);
        file << "frequency_hz";
        for (const std::string& group : groups) file << "," << group << "_dbc_hz";
        file << ",total_dbc_hz\n";
        const int per_decade = 20;
        int points = static_cast<int>(std::round(std::log10(noise_high_hz / noise_low_hz) * per_decade));
        for (int i = 0; i <= points; ++i) {
            double f = noise_low_hz * std::pow(noise_high_hz / noise_low_hz, static_cast<double>(i) / points);
            std::vector<double> density(groups.size(), 0.0);
            for (const NoiseSource& source : table.sources) {
                size_t at = std::find(groups.begin(), groups.end(), source.group) - groups.begin();
                density[at] += output_phase_density(loop, table, source, f, ring_hz, trim);
            }
            double total = 0.0;
            file << std::scientific << std::setprecision(6) << f;
            for (double value : density) {
                total += value;
                file << "," << std::fixed << std::setprecision(3) << 10.0 * std::log10(value / 2.0);
            }
            file << "," << std::fixed << std::setprecision(3) << 10.0 * std::log10(total / 2.0) << "\n";
        }
        if (!file) throw std::runtime_error("cannot write " + args[4]);
        print_figure(out, "rows", points + 1, 0);
    }
    return 0;
}

int run_step(const Parameters& p, const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 7) throw UsageError("step takes N BAND TRIM VCTRL0 ERROR0_S STOP_S OUT.csv");
    int ratio = parse_ratio(args[0]);
    int band = parse_whole(args[1], "BAND");
    int trim = parse_whole(args[2], "TRIM");
    double vctrl0 = parse_number(args[3], "VCTRL0");
    double error0 = parse_number(args[4], "ERROR0_S");
    double stop = parse_number(args[5], "STOP_S");
    if (band < 0 || band > 31) throw UsageError("BAND must lie in 0 to 31");
    if (trim < 1 || trim > 31) throw UsageError("TRIM must lie in 1 to 31");
    if (vctrl0 < 0 || vctrl0 > pump_ceiling_v) throw UsageError("VCTRL0 must lie in 0 to 1.2 V");
    if (stop > 1e-3) throw UsageError("STOP_S above 1 ms");

    say(out, "step response at N " + std::to_string(ratio) + ", band " + std::to_string(band) + ", trim " +
                 std::to_string(trim) + ", " + p.source + " parameters (" + p.corner + ")");
    std::vector<StepRow> rows = step_response(p, ratio, band, trim, vctrl0, error0, stop);

    std::ofstream csv(args[6]);
    if (!csv) throw std::runtime_error("cannot write " + args[6]);
    csv << "time_s,error_s,vctrl_v\n";
    char line[128];
    for (const auto& row : rows) {
        std::snprintf(line, sizeof line, "%.12e,%.6e,%.6f\n", row.time, row.error, row.vctrl);
        csv << line;
    }
    csv.close();
    if (!csv) throw std::runtime_error("cannot write " + args[6]);

    print_figure(out, "rows", static_cast<double>(rows.size()), 0);
    print_figure(out, "first_error_ps", rows.front().error * 1e12, 2);
    print_figure(out, "final_error_ps", rows.back().error * 1e12, 2);
    print_figure(out, "final_vctrl_v", rows.back().vctrl, 4);
    return 0;
}

}  // namespace pll
