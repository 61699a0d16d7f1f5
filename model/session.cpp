// Powered loop with the controller

#include "session.hpp"

#include <algorithm>
#include <cmath>

namespace pll {

unsigned ratio_code(int ratio) { return static_cast<unsigned>(ratio / 4 - 6); }

std::unique_ptr<Loop> powered_loop(const Parameters& p, int ratio, int reset_values, unsigned seed) {
    auto loop = std::make_unique<Loop>(p, make_rtl_controller(reset_values, seed));
    loop->at(por_release, [](Loop& l) { l.set_por_n(true); });
    loop->write_register(por_release + 3 * loop->reference_period(), register_ratio, ratio_code(ratio));
    return loop;
}

LockResult judge_run(const Loop& loop, double start) {
    LockResult result;
    double period = loop.reference_period();
    std::vector<double> ref;
    for (double edge : loop.trace.ref_rises)
        if (edge <= loop.now() - 0.5 * period) ref.push_back(edge);
    result.judgement = judge_lock(ref, loop.trace.div_rises, start);
    double flag_rise = last_rise_of(loop, &ControllerOutputs::locked, start);
    bool flag = loop.outputs().locked && flag_rise < never;
    if (!flag && result.judgement.locked) {
        result.judgement.locked = false;
        result.judgement.reason = "the lock flag is not set";
    }
    result.locked = result.judgement.locked;
    if (result.locked) result.instant = std::max(result.judgement.lock_edge, flag_rise);

    size_t count = std::min<size_t>(20, loop.trace.vctrl_at_ref.size());
    double sum = 0.0;
    for (size_t i = loop.trace.vctrl_at_ref.size() - count; i < loop.trace.vctrl_at_ref.size(); ++i)
        sum += loop.trace.vctrl_at_ref[i];
    result.vlock = count ? sum / count : 0.0;
    return result;
}

// Hold lock for at least 2 us after the flag rises, longer while the phase still settles
LockResult run_to_lock(Loop& loop, double from, double limit) {
    loop.run_until(limit, [from](const Loop& l) { return l.now() > from && l.outputs().locked; });
    LockResult result;
    while (true) {
        double next = std::min(limit, loop.now() + 2e-6);
        loop.run_until(next);
        result = judge_run(loop, from);
        if (result.locked && loop.now() - result.instant >= 2e-6) return result;
        if (loop.now() >= limit) return result;
    }
}

ControllerOutputs outputs_at(const Loop& loop, double time) {
    ControllerOutputs found = loop.trace.outputs.front().second;
    for (const auto& [when, out] : loop.trace.outputs) {
        if (when > time) break;
        found = out;
    }
    return found;
}

double first_time(const Loop& loop, double after, const std::function<bool(const ControllerOutputs&)>& condition) {
    if (condition(outputs_at(loop, after))) return after;
    for (const auto& [when, out] : loop.trace.outputs)
        if (when > after && condition(out)) return when;
    return never;
}

double first_rise_of(const Loop& loop, bool ControllerOutputs::*signal, double after) {
    bool last = true;
    for (const auto& [time, out] : loop.trace.outputs) {
        if (time >= after && out.*signal && !last) return time;
        last = out.*signal;
    }
    return never;
}

// time of the rise that the signal still holds at the end, if it rose after the given time
double last_rise_of(const Loop& loop, bool ControllerOutputs::*signal, double after) {
    double rise = never;
    bool last = false;
    for (const auto& [time, out] : loop.trace.outputs) {
        if (out.*signal && !last) rise = time;
        if (!(out.*signal)) rise = never;
        last = out.*signal;
    }
    return rise < after ? after : rise;
}

int code_changes(const Loop& loop, double after, unsigned band, unsigned trim) {
    bool band_changed = false, trim_changed = false;
    for (const auto& [time, out] : loop.trace.outputs) {
        if (time < after) continue;
        band_changed = band_changed || out.band != band;
        trim_changed = trim_changed || out.trim != trim;
    }
    return static_cast<int>(band_changed) + static_cast<int>(trim_changed);
}

}  // namespace pll
