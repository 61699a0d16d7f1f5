// Cold start and dropout runs

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <fstream>

#include "runs.hpp"
#include "session.hpp"

namespace pll {

namespace {

constexpr double cold_limit = 40e-6;
constexpr double relock_limit = 30e-6;
constexpr double dropout_length = 2e-6;
constexpr double dropout_sample = 20e-9;
constexpr double trace_before_dropout = 1e-6;

struct ColdStart {
    std::unique_ptr<Loop> loop;
    double regulator_start = never;
    LockResult lock;
};

ColdStart cold_start(const Parameters& p, int ratio, double residual_sign) {
    ColdStart run;
    run.loop = powered_loop(p, ratio);
    run.loop->set_residual_sign(residual_sign);
    run.loop->run_until(cold_limit, [](const Loop& l) { return l.outputs().reg_en; });
    run.regulator_start = run.loop->now();
    run.lock = run_to_lock(*run.loop, run.regulator_start, cold_limit);
    return run;
}

struct DropoutTrace {
    double start = never;
    std::vector<std::array<double, 3>> samples;  // time, vctrl, ring frequency
};

// Stop the reference low for the given time from the next reference cycle, and relock
Relock dropout_and_relock(Loop& loop, double length, DropoutTrace* traced = nullptr) {
    double period = loop.reference_period();
    double start = loop.next_reference_rise(loop.now() + period) - 0.25 * period;
    loop.add_dropout(start, start + length);
    double back = loop.next_reference_rise(start + length);
    loop.run_until(start);
    unsigned band = loop.outputs().band, trim = loop.outputs().trim;
    loop.extremes = Extremes();

    // Sample only once ref_lost has stopped the pump, because an extra stop while a pulse is on
    // would take the pump current again and change the run.
    if (traced) {
        traced->start = start;
        loop.run_until(back, [](const Loop& l) { return l.ref_lost(); });
        for (double time = loop.now(); time < back; time += dropout_sample) {
            loop.run_until(time);
            traced->samples.push_back({loop.now(), loop.vctrl(), loop.ring_frequency()});
        }
    }

    LockResult lock = run_to_lock(loop, back, back + relock_limit);
    Relock result;
    result.locked = lock.locked;
    result.relock = lock.locked ? lock.instant - back : never;
    result.code_changes = code_changes(loop, start, band, trim);
    result.ring_min_hz = loop.extremes.ring_min_hz;
    result.vctrl_min = loop.extremes.vctrl_min;
    result.return_time = back;
    return result;
}

void report_cold(std::ostream& out, const ColdStart& run) {
    const Loop& loop = *run.loop;
    if (run.lock.locked) print_figure(out, "cold_lock_us", (run.lock.instant - run.regulator_start) * 1e6, 3);
    else say(out, "no lock after the cold start: " + run.lock.judgement.reason);
    print_figure(out, "band", loop.outputs().band, 0);
    print_figure(out, "trim", loop.outputs().trim, 0);
    print_figure(out, "cal_fail", loop.outputs().cal_fail, 0);
    print_figure(out, "locked", run.lock.locked, 0);
    print_figure(out, "vlock_v", run.lock.vlock, 4);
    if (run.lock.locked) print_figure(out, "static_error_ps", run.lock.judgement.final_error * 1e12, 2);
}

// band whose lock point lies lowest in the control window
int lowest_lock_band(const Parameters& p, double target, double& vlock) {
    int best = -1;
    vlock = never;
    for (int band = 0; band < p.ring.band_count(); ++band) {
        double low = p.force_lo, high = p.force_hi;
        if (p.ring.at(band, low) > target || p.ring.at(band, high) < target) continue;
        for (int i = 0; i < 60; ++i) {
            double middle = 0.5 * (low + high);
            (p.ring.at(band, middle) < target ? low : high) = middle;
        }
        if (low < vlock) {
            vlock = low;
            best = band;
        }
    }
    return best;
}

}  // namespace

int run_cold(const Parameters& p, const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 1) throw UsageError("cold takes N");
    int ratio = parse_ratio(args[0]);
    say(out, "cold start at N " + std::to_string(ratio) + ", " + p.source + " parameters (" + p.corner + ")");
    ColdStart run = cold_start(p, ratio, 1.0);
    report_cold(out, run);
    return 0;
}

int run_dropout(const Parameters& p, const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 1) throw UsageError("dropout takes N");
    int ratio = parse_ratio(args[0]);
    say(out, "2 us dropout at N " + std::to_string(ratio) + ", " + p.source + " parameters (" + p.corner + ")");

    // restart the divider late, then early
    std::vector<Relock> relocks;
    for (double sign : {1.0, -1.0}) {
        ColdStart run = cold_start(p, ratio, sign);
        if (!run.lock.locked) {
            say(out, "no lock after the cold start: " + run.lock.judgement.reason);
            print_figure(out, "locked", 0, 0);
            return 0;
        }
        Relock relock = dropout_and_relock(*run.loop, dropout_length);
        std::string name = sign > 0 ? "relock_lagging_us" : "relock_leading_us";
        if (relock.locked) print_figure(out, name, relock.relock * 1e6, 3);
        else say(out, "no relock with the restart " + std::string(sign > 0 ? "lagging" : "leading"));
        relocks.push_back(relock);
    }
    Relock worst = worse(relocks[0], relocks[1]);
    if (worst.locked) print_figure(out, "relock_us", worst.relock * 1e6, 3);
    print_figure(out, "relock_code_changes", worst.code_changes, 0);
    print_figure(out, "locked", worst.locked, 0);
    return 0;
}

int run_trace(const Parameters& p, const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 2) throw UsageError("trace takes N OUT.csv");
    int ratio = parse_ratio(args[0]);
    const std::string& path = args[1];
    say(out, "traced cold start and 2 us dropout at N " + std::to_string(ratio) + ", " + p.source + " parameters (" +
                 p.corner + ")");

    // run both restart signs, as the dropout command does
    std::vector<ColdStart> runs;
    std::vector<Relock> relocks;
    std::vector<DropoutTrace> dropouts(2);
    for (double sign : {1.0, -1.0}) {
        runs.push_back(cold_start(p, ratio, sign));
        if (!runs.back().lock.locked) {
            say(out, "no lock after the cold start: " + runs.back().lock.judgement.reason);
            print_figure(out, "locked", 0, 0);
            return 0;
        }
        relocks.push_back(dropout_and_relock(*runs.back().loop, dropout_length, &dropouts[runs.size() - 1]));
    }

    // show the cold start of the lagging run and the worse relock, picked as worse() picks
    size_t shown = relocks[0].relock >= relocks[1].relock ? 0 : 1;
    say(out, std::string("relock shown with the restart ") + (shown == 0 ? "lagging" : "leading"));
    const ColdStart& cold = runs[0];
    const Relock& relock = relocks[shown];

    // write one row a reference edge, and the dropout's samples
    std::ofstream csv(path);
    if (!csv) throw std::runtime_error("cannot write " + path);
    csv << "run,time_s,vctrl_v,ring_hz,error_s,band,trim,pump_en,locked,ref_lost\n";
    size_t rows = 0;
    auto write_row = [&](const char* name, const Loop& loop, double time, double vctrl, double ring, double error) {
        ControllerOutputs at = outputs_at(loop, time);
        bool lost = true;
        for (const auto& [when, level] : loop.trace.ref_lost)
            if (when <= time) lost = level;
        char error_text[32] = "";
        if (std::isfinite(error)) std::snprintf(error_text, sizeof error_text, "%.6e", error);
        char line[256];
        std::snprintf(line, sizeof line, "%s,%.12e,%.6f,%.6e,%s,%u,%u,%d,%d,%d\n", name, time, vctrl, ring, error_text,
                      at.band, at.trim, at.pump_en, at.locked, lost);
        csv << line;
        ++rows;
    };
    auto write_run = [&](const char* name, const Loop& loop, double from, double to, const DropoutTrace* traced) {
        const Trace& trace = loop.trace;
        double period = loop.reference_period();
        std::vector<double> errors(trace.ref_rises.size(), NAN);
        if (!trace.div_rises.empty()) errors = phase_errors(trace.ref_rises, trace.div_rises);
        size_t sample = 0;
        for (size_t i = 0; i < trace.ref_rises.size(); ++i) {
            double time = trace.ref_rises[i];
            if (traced)
                for (; sample < traced->samples.size() && traced->samples[sample][0] < time; ++sample)
                    write_row(name, loop, traced->samples[sample][0], traced->samples[sample][1],
                              traced->samples[sample][2], NAN);
            if (time < from || time >= to) continue;
            ControllerOutputs at = outputs_at(loop, time);
            double error = errors[i];
            if (!at.pump_en || std::fabs(error) >= 0.5 * period) error = NAN;
            write_row(name, loop, time, trace.vctrl_at_ref[i], trace.ring_at_ref[i], error);
        }
    };
    write_run("cold", *cold.loop, 0.0, dropouts[0].start, nullptr);
    write_run("relock", *runs[shown].loop, dropouts[shown].start - trace_before_dropout, never, &dropouts[shown]);
    csv.close();
    if (!csv) throw std::runtime_error("cannot write " + path);

    print_figure(out, "rows", static_cast<double>(rows), 0);
    print_figure(out, "regulator_start_us", cold.regulator_start * 1e6, 3);
    print_figure(out, "cold_lock_us", (cold.lock.instant - cold.regulator_start) * 1e6, 3);
    print_figure(out, "cold_lock_at_us", cold.lock.instant * 1e6, 3);
    print_figure(out, "dropout_start_us", dropouts[shown].start * 1e6, 3);
    print_figure(out, "reference_return_us", relock.return_time * 1e6, 3);
    if (relock.locked) {
        print_figure(out, "relock_us", relock.relock * 1e6, 3);
        print_figure(out, "relock_at_us", (relock.return_time + relock.relock) * 1e6, 3);
    } else {
        say(out, "no relock after the dropout");
    }
    print_figure(out, "locked", relock.locked, 0);
    return 0;
}

int run_dropout_low(const Parameters& p, const std::vector<std::string>& args, std::ostream& out) {
    if (args.size() != 1) throw UsageError("dropout_low takes N");
    int ratio = parse_ratio(args[0]);
    double target = ratio * p.reference_hz, vlock_expected = 0.0;
    int band = lowest_lock_band(p, target, vlock_expected);
    if (band < 0) {
        say(out, "no band reaches the output frequency between the forced V_lo and V_hi");
        print_figure(out, "locked", 0, 0);
        return 0;
    }
    say(out, "dropout near V_lo at N " + std::to_string(ratio) + ", band " + std::to_string(band) +
                 " and trim 31 forced by the model, lock expected near " + std::to_string(vlock_expected) + " V");

    ColdStart run = cold_start(p, ratio, 1.0);
    if (!run.lock.locked) {
        say(out, "no lock after the cold start: " + run.lock.judgement.reason);
        print_figure(out, "locked", 0, 0);
        return 0;
    }
    Loop& loop = *run.loop;
    double moved = loop.now();
    loop.override_band(band);
    loop.override_trim(31);
    LockResult low = run_to_lock(loop, moved, moved + relock_limit);
    if (!low.locked) {
        say(out, "no lock with the forced codes: " + low.judgement.reason);
        print_figure(out, "locked", 0, 0);
        return 0;
    }

    Relock relock = dropout_and_relock(loop, dropout_length);
    print_figure(out, "band", band, 0);
    print_figure(out, "trim", 31, 0);
    print_figure(out, "vlock_v", low.vlock, 4);
    if (relock.locked) print_figure(out, "relock_us", relock.relock * 1e6, 3);
    print_figure(out, "relock_code_changes", relock.code_changes, 0);
    print_figure(out, "vctrl_min_v", relock.vctrl_min, 4);
    print_figure(out, "ring_min_mhz", relock.ring_min_hz * 1e-6, 1);
    print_figure(out, "locked", relock.locked, 0);
    return 0;
}

}  // namespace pll
