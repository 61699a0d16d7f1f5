// Self-checking logic bench

#include <algorithm>
#include <cmath>
#include <functional>
#include <sstream>

#include "runs.hpp"
#include "session.hpp"

namespace pll {

namespace {

constexpr double lock_limit = 40e-6;
constexpr double cold_lock_max = 12e-6;
constexpr double relock_max = 2e-6;
constexpr unsigned gain_default = 185;
constexpr unsigned status_locked = 1u << 0, status_cal_fail = 1u << 1, status_rail_timeout = 1u << 2,
                   status_lost_since_clear = 1u << 4, status_out_en = 1u << 6;

class Case {
public:
    explicit Case(std::string name) : name_(std::move(name)) {}

    void check(bool condition, const std::string& what) {
        ++checks_;
        if (!condition) failed_.push_back(what);
    }

    void note(const std::string& text) { notes_.push_back(text); }

    // keep a loop for the checks that every case gets
    Loop& keep(std::unique_ptr<Loop> loop) {
        loops_.push_back(std::move(loop));
        return *loops_.back();
    }
    const std::vector<std::unique_ptr<Loop>>& loops() const { return loops_; }
    const std::string& name() const { return name_; }
    int checks() const { return checks_; }
    const std::vector<std::string>& failed() const { return failed_; }
    const std::vector<std::string>& notes() const { return notes_; }

private:
    std::string name_;
    int checks_ = 0;
    std::vector<std::string> failed_;
    std::vector<std::string> notes_;
    std::vector<std::unique_ptr<Loop>> loops_;
};

std::string microseconds(double seconds) {
    std::ostringstream text;
    text.precision(3);
    text << std::fixed << seconds * 1e6 << " us";
    return text.str();
}

// expected results of a calibration, from the ring table

double band_count(const Parameters& p, int band, double v, double scale, double window) {
    return std::floor(window * scale * p.ring.at(band, v) / (4.0 * p.reference_hz));
}

bool band_expected(const Parameters& p, int ratio, int band, double scale = 1.0) {
    double target = 16.0 * (ratio / 4);
    double best = never;
    for (int b = 0; b < p.ring.band_count(); ++b)
        best = std::min(best, std::fabs(band_count(p, b, p.force_mid, scale, 16) - target));
    return std::fabs(band_count(p, band, p.force_mid, scale, 16) - target) <= best + 1.5;
}

int trim_expected(const Parameters& p, int ratio, int band, unsigned gain = gain_default) {
    double difference = band_count(p, band, p.force_hi, 1.0, 64) - band_count(p, band, p.force_lo, 1.0, 64);
    return static_cast<int>(std::lround(gain * (ratio / 4) / difference));
}

unsigned read_register(Loop& loop, unsigned addr) {
    loop.set_bus(addr, 0, false);
    unsigned value = loop.outputs().rdata;
    loop.set_bus(0, 0, false);
    return value;
}

bool never_during(const Loop& loop, double from, double to, const std::function<bool(const ControllerOutputs&)>& condition) {
    if (condition(outputs_at(loop, from))) return false;
    for (const auto& [when, out] : loop.trace.outputs)
        if (when > from && when <= to && condition(out)) return false;
    return true;
}

bool forced(const ControllerOutputs& out) { return out.force_level != 0; }

// starts of the band searches, where vctrl is forced to V_mid from the loop or from rest
std::vector<double> search_starts(const Loop& loop) {
    std::vector<double> starts;
    for (const auto& [when, out] : loop.trace.outputs)
        if (out.force_level == 2 && !forced(outputs_at(loop, when - 1e-12))) starts.push_back(when);
    return starts;
}

double last_search(const Loop& loop) {
    std::vector<double> starts = search_starts(loop);
    return starts.empty() ? never : starts.back();
}

double first_rail_ok(const Loop& loop) {
    for (const auto& [when, level] : loop.trace.rail_ok)
        if (level) return when;
    return never;
}

// First detector event after rst last fell at or after the given time
char first_event_after_release(const Loop& loop, double after) {
    double release = never;
    bool last = true;
    for (const auto& [when, out] : loop.trace.outputs) {
        if (when >= after && last && !out.rst) release = when;
        last = out.rst;
    }
    for (const auto& [when, kind] : loop.trace.detector)
        if (when >= release && kind != 'r') return kind;
    return '-';
}

struct Started {
    Loop* loop = nullptr;
    double regulator_start = never;
    LockResult lock;
};

Started start(Case& c, const Parameters& p, int ratio, const std::function<void(Loop&)>& prepare = {}) {
    Started run;
    run.loop = &c.keep(powered_loop(p, ratio));
    if (prepare) prepare(*run.loop);
    run.loop->run_until(lock_limit, [](const Loop& l) { return l.outputs().reg_en; });
    run.regulator_start = run.loop->now();
    run.lock = run_to_lock(*run.loop, run.regulator_start, lock_limit);
    return run;
}

void check_calibration(Case& c, const Parameters& p, const Loop& loop, int ratio) {
    const ControllerOutputs& out = loop.outputs();
    c.check(!out.cal_fail, "no calibration failure");
    c.check(out.div_sel == ratio_code(ratio), "div_sel selects N = " + std::to_string(ratio));
    c.check(band_expected(p, ratio, out.band), "band " + std::to_string(out.band) + " nearest the target count");
    int trim = trim_expected(p, ratio, out.band);
    c.check(std::abs(static_cast<int>(out.trim) - trim) <= 1,
            "pump code " + std::to_string(out.trim) + " within one of " + std::to_string(trim));
}

void check_lock(Case& c, const LockResult& lock, const std::string& what) {
    c.check(lock.locked, what + (lock.locked ? "" : " (" + lock.judgement.reason + ")"));
}

bool codes_moved(const ControllerOutputs& before, const ControllerOutputs& after) {
    return after.band != before.band || after.force_level != before.force_level || after.div_sel != before.div_sel;
}

// The output must be off for two reference cycles before band, force_level or div_sel moves, and
// must stay off for the cycle after. Cycles are counted as reference rises, which also holds
// across a dropout.
void check_output_gating(Case& c) {
    int early_moves = 0, early_enables = 0;
    for (const auto& loop : c.loops()) {
        const std::vector<double>& rises = loop->trace.ref_rises;
        auto rises_between = [&rises](double from, double to) {
            return std::upper_bound(rises.begin(), rises.end(), to) - std::upper_bound(rises.begin(), rises.end(), from);
        };

        // collect the falls and rises of out_en and the code moves
        std::vector<double> falls, enables, moves;
        const auto& outputs = loop->trace.outputs;
        for (size_t i = 1; i < outputs.size(); ++i) {
            const ControllerOutputs& before = outputs[i - 1].second;
            const ControllerOutputs& after = outputs[i].second;
            double when = outputs[i].first;
            if (before.out_en && !after.out_en) falls.push_back(when);
            if (!before.out_en && after.out_en) enables.push_back(when);
            if (codes_moved(before, after)) moves.push_back(when);
        }

        // count the moves and enables that come too soon
        for (double move : moves) {
            for (double fall : falls)
                if (move >= fall && rises_between(fall, move) < 2) ++early_moves;
            for (double enable : enables)
                if (enable >= move && rises_between(move, enable) < 2) ++early_enables;
        }
    }
    c.check(early_moves == 0, "no code moves within two reference cycles after out_en falls" +
                                  (early_moves ? " (" + std::to_string(early_moves) + " do)" : std::string()));
    c.check(early_enables == 0, "out_en never rises within a reference cycle after a code moves" +
                                    (early_enables ? " (" + std::to_string(early_enables) + " do)" : std::string()));
}

// cases

void cold(Case& c, const Parameters& p, int ratio) {
    Started run = start(c, p, ratio);
    Loop& loop = *run.loop;
    check_lock(c, run.lock, "locks after the cold start");
    if (run.lock.locked) {
        double time = run.lock.instant - run.regulator_start;
        c.note("cold lock " + microseconds(time));
        c.check(time <= cold_lock_max, "cold lock within 12 us");
    }
    check_calibration(c, p, loop, ratio);

    // check the start-up sequence
    double rail_ok = first_rail_ok(loop);
    double period = loop.reference_period();
    double search = first_time(loop, 0.0, forced);
    c.check(outputs_at(loop, por_release + 1e-12).div_sync, "div_sync high from reset");
    c.check(!outputs_at(loop, run.regulator_start + 2 * period).div_sync, "div_sync low once the regulator starts");
    c.check(search >= rail_ok + 0.5e-6, "band search waits 0.5 us after rail_ok");
    double release = first_time(loop, 0.0, [](const ControllerOutputs& o) { return o.pump_en; });
    c.check(never_during(loop, 0.0, loop.now(), [](const ControllerOutputs& o) { return o.pump_en && o.force_level != 0; }),
            "pump never on while vctrl is forced");
    double enabled = first_time(loop, 0.0, [](const ControllerOutputs& o) { return o.out_en; });
    double flagged = first_time(loop, 0.0, [](const ControllerOutputs& o) { return o.locked; });
    c.check(enabled >= flagged && enabled < never, "out_en rises after the lock flag");
    c.check(release < never && !loop.outputs().reg_fast, "loop released with the refresh pulses on");
    c.check(first_event_after_release(loop, release) == 'u', "detector released on a reference edge");
}

void rail_late(Case& c, const Parameters& p, double arrival) {
    Started run = start(c, p, 32, [arrival](Loop& loop) { loop.set_vdd33_absent(0.0, arrival); });
    Loop& loop = *run.loop;
    double rail_ok = first_rail_ok(loop);
    c.check(rail_ok >= arrival, "rail_ok only after 3.3 V arrives");
    double last_rail = rail_ok;
    check_lock(c, run.lock, "locks after the late supply");
    check_calibration(c, p, loop, 32);
    double enabled = first_time(loop, 0.0, [](const ControllerOutputs& o) { return o.out_en; });
    c.check(enabled >= rail_ok, "out_en low until the rail is up");

    // the search that leads to lock starts after the rail, with its settling time
    c.check(last_search(loop) >= last_rail + 0.5e-6, "the last calibration starts 0.5 us after rail_ok");
    c.check(!(read_register(loop, register_status) & status_rail_timeout), "no rail time-out when the rail comes in time");
}

// 3.3 V so late that the rail phase times out: flagged, and a full start once it comes
void rail_timeout(Case& c, const Parameters& p) {
    const double arrival = 8e-6;
    Loop& loop = c.keep(powered_loop(p, 32));
    loop.set_vdd33_absent(0.0, arrival);
    loop.run_until(arrival - 0.2e-6);
    unsigned status = read_register(loop, register_status);
    c.check(status & status_rail_timeout, "rail time-out flagged while 3.3 V is missing");
    c.check(!loop.outputs().out_en && !loop.outputs().locked, "output disabled without the rail");
    LockResult lock = run_to_lock(loop, arrival, arrival + lock_limit);
    check_lock(c, lock, "locks once 3.3 V arrives");
    check_calibration(c, p, loop, 32);
    c.check(first_time(loop, arrival, forced) < never, "calibration again once the rail comes");
    c.check(!(read_register(loop, register_status) & status_rail_timeout), "time-out flag cleared by the new start");
}

// vdd33 ramps from 0 over 200 us with the controller running. The rail phase times out long
// before the rail is up, and the start that rail_ok's rise begins must end as a step start does.
void supply_ramp(Case& c, const Parameters& p, double ramp) {
    Started step = start(c, p, 32);
    check_lock(c, step.lock, "the step start locks");

    Loop& loop = c.keep(powered_loop(p, 32));
    loop.set_vdd33({{0.0, 0.0}, {ramp, p.supply.vdd33}});
    loop.run_until(ramp + lock_limit, [](const Loop& l) { return l.inputs().rail_ok; });
    double rail_ok = loop.now();
    double vdd33 = loop.vdd33_at(rail_ok);
    const SupplyParameters& s = p.supply;
    c.check(rail_ok < ramp + lock_limit, "rail_ok rises");
    c.check(vdd33 >= s.rail_ok_share * s.setpoint + s.headroom, "rail_ok rises with the rail at its threshold");
    c.check(read_register(loop, register_status) & status_rail_timeout, "rail time-out flagged while vdd33 ramps");
    std::ostringstream text;
    text.precision(3);
    text << std::fixed << "rail_ok at " << rail_ok * 1e6 << " us and " << vdd33 << " V after "
         << search_starts(loop).size() << " calibrations";
    c.note(text.str());

    LockResult lock = run_to_lock(loop, rail_ok, rail_ok + lock_limit);
    check_lock(c, lock, "locks after rail_ok");
    if (lock.locked) {
        double time = lock.instant - rail_ok;
        c.note("cold lock " + microseconds(time) + " from rail_ok");
        c.check(time <= cold_lock_max, "cold lock within 12 us of rail_ok");
    }
    int rises = 0;
    for (const auto& [when, level] : loop.trace.rail_ok) rises += level ? 1 : 0;
    c.check(rises == 1, "rail_ok rises once");
    check_calibration(c, p, loop, 32);
    c.check(last_search(loop) >= rail_ok + 0.5e-6, "the last calibration starts 0.5 us after rail_ok");
    c.check(!(read_register(loop, register_status) & status_rail_timeout), "time-out flag cleared by the new start");
    const ControllerOutputs& ramped = loop.outputs();
    const ControllerOutputs& stepped = step.loop->outputs();
    c.check(ramped.band == stepped.band && ramped.trim == stepped.trim,
            "band " + std::to_string(ramped.band) + " and code " + std::to_string(ramped.trim) + " as after a step, " +
                std::to_string(stepped.band) + " and " + std::to_string(stepped.trim));
    c.check(ramped.out_en, "out_en high at the end");
}

// 3.3 V drops out after lock, rail_ok falls, and the start is repeated
void rail_dip(Case& c, const Parameters& p) {
    Started run = start(c, p, 32);
    Loop& loop = *run.loop;
    check_lock(c, run.lock, "locks before the dip");
    double dip = loop.now() + 0.1e-6;
    loop.set_vdd33_absent(dip, dip + 1e-6);
    loop.run_until(dip + 0.6e-6);
    double fall = never;
    for (const auto& [when, level] : loop.trace.rail_ok)
        if (!level && when >= dip) {
            fall = when;
            break;
        }
    c.check(fall < never, "rail_ok falls");
    double period = loop.reference_period();
    c.check(first_time(loop, fall, [](const ControllerOutputs& o) { return !o.out_en; }) <= fall + 4 * period,
            "out_en falls within 4 cycles of rail_ok");
    LockResult lock = run_to_lock(loop, dip + 1e-6, dip + lock_limit);
    check_lock(c, lock, "locks again after the dip");
    c.check(first_time(loop, dip + 1e-6, forced) < never, "calibration again after the dip");
    check_calibration(c, p, loop, 32);
}

// the ring gives no edges for the whole first count of the band search
void zero_count(Case& c, const Parameters& p) {
    Loop& loop = c.keep(powered_loop(p, 32));
    loop.set_ring_dead(true);
    loop.run_until(lock_limit, [](const Loop& l) { return l.outputs().force_level == 2; });
    double search = loop.now();
    double period = loop.reference_period();
    loop.at(search + 28 * period, [](Loop& l) { l.set_ring_dead(false); });
    LockResult lock = run_to_lock(loop, search, search + lock_limit);
    check_lock(c, lock, "locks after the zero count");
    check_calibration(c, p, loop, 32);
    unsigned band_count_low = read_register(loop, 0x8), band_count_high = read_register(loop, 0x9);
    c.check(band_count_low + 256 * band_count_high > 0, "the kept band count is not zero");
}

// every band too slow, or every band too fast: flagged, nearest legal code, loop running
void impossible(Case& c, const Parameters& p, double scale) {
    Loop& loop = c.keep(powered_loop(p, 32));
    loop.scale_frequency(scale);
    loop.run_until(lock_limit, [](const Loop& l) { return l.outputs().pump_en; });
    double release = loop.now();
    loop.run_until(release + 2e-6);
    const ControllerOutputs& out = loop.outputs();
    unsigned end = scale < 1 ? 0 : 31;
    c.check(out.cal_fail, "calibration failure flagged");
    c.check(out.band == end, "band " + std::to_string(out.band) + " at the nearest end " + std::to_string(end));
    c.check(out.trim >= 1 && out.trim <= 31, "legal pump code");
    c.check(read_register(loop, 0x4) & 0x2, "failure cause: target outside the end band");
    c.check(out.pump_en && !out.rst && out.force_level == 0, "loop still runs");
    c.check(!out.out_en && !out.locked, "output stays disabled");
    double v = loop.vctrl();
    c.check(scale < 1 ? v > p.force_hi : v < p.force_lo, "vctrl driven towards the target");
}

// a write to RATIO, or the recalibrate bit, starts a calibration with out_en low
void rewrite(Case& c, const Parameters& p, int from, unsigned addr, unsigned data, int to) {
    Started run = start(c, p, from);
    Loop& loop = *run.loop;
    check_lock(c, run.lock, "locks before the write");
    double write = loop.next_reference_rise(loop.now() + 0.1e-6);
    loop.write_register(write - 1e-12, addr, data);
    double period = loop.reference_period();
    loop.run_until(write + 5 * period);
    double off = first_time(loop, write, [](const ControllerOutputs& o) { return !o.out_en; });
    double search = first_time(loop, write, forced);
    c.check(off < write + 2.5 * period, "out_en falls on the write");
    c.check(std::fabs(search - off - 2 * period) < 0.5 * period, "calibration starts two cycles after out_en falls");
    LockResult lock = run_to_lock(loop, write, write + lock_limit);
    check_lock(c, lock, "locks again after the write");
    check_calibration(c, p, loop, to);
    if (lock.locked) c.note("relock after the write " + microseconds(lock.instant - write));
}

// the ring drifts out of its fine range: 1024 cycles out of lock, then a new calibration
void drift(Case& c, const Parameters& p) {
    Started run = start(c, p, 32);
    Loop& loop = *run.loop;
    check_lock(c, run.lock, "locks before the drift");
    unsigned band = loop.outputs().band;
    double drift = loop.now();
    double period = loop.reference_period();
    loop.scale_frequency(0.9);
    loop.run_until(drift + lock_limit, [drift](const Loop& l) { return l.now() > drift && !l.outputs().locked; });
    double lost = loop.now();
    c.check(lost < drift + 2e-6, "lock lost after the drift");
    loop.run_until(lost + lock_limit, [](const Loop& l) { return l.outputs().force_level != 0; });
    double again = loop.now();
    double cycles = (again - lost) / period;
    c.note("calibration " + std::to_string(static_cast<int>(std::lround(cycles))) + " cycles after the lock flag fell");
    c.check(cycles >= 1024 - 2, "no calibration before 1024 cycles out of lock");
    c.check(cycles <= 1024 + 8, "calibration once 1024 cycles out of lock");
    c.check(never_during(loop, lost, again, [](const ControllerOutputs& o) { return o.out_en; }) ||
                !loop.outputs().out_en,
            "out_en low in the new calibration");
    LockResult lock = run_to_lock(loop, again, again + lock_limit);
    check_lock(c, lock, "locks in a new band");
    c.check(loop.outputs().band < band, "a faster band after the ring slowed");
}

// the reference stops low for a while after lock, and comes back on its own grid
void dropout(Case& c, const Parameters& p, double length, bool in_gain) {
    Loop& loop = c.keep(powered_loop(p, 32));
    double period = loop.reference_period();
    if (in_gain) {
        loop.run_until(lock_limit, [](const Loop& l) { return l.outputs().force_level == 3; });
        loop.run_until(loop.now() + 30 * period);
    } else {
        loop.run_until(lock_limit, [](const Loop& l) { return l.outputs().reg_en; });
        LockResult lock = run_to_lock(loop, loop.now(), lock_limit);
        check_lock(c, lock, "locks before the dropout");
    }
    unsigned band = loop.outputs().band, trim = loop.outputs().trim;
    double start = loop.next_reference_rise(loop.now() + period) - 0.25 * period;
    double last_edge = start - 0.25 * period;
    loop.add_dropout(start, start + length);
    double back = loop.next_reference_rise(start + length);
    loop.run_until(start);
    double v_start = loop.vctrl();
    loop.extremes = Extremes();

    // check the hold while away
    loop.run_until(start + 0.5 * length);
    ControllerOutputs away = loop.outputs();
    double lost = never;
    for (const auto& [when, level] : loop.trace.ref_lost)
        if (level && when >= last_edge) {
            lost = when;
            break;
        }
    c.check(lost - last_edge <= 1.2 * period, "ref_lost within 1.2 reference periods");
    c.check(away.rst && away.div_sync, "rst and div_sync held while away");
    if (!in_gain) c.check(!away.locked, "lock flag low while away");
    loop.run_until(back - 1e-12);
    c.check(std::fabs(loop.vctrl() - v_start) < 15e-3, "vctrl moves under 15 mV while away");

    // check the return
    LockResult lock = run_to_lock(loop, back, back + lock_limit);
    check_lock(c, lock, "locks after the reference returns");
    double rise = first_time(loop, start, [](const ControllerOutputs& o) { return o.reg_fast; });
    double cnt_period = 4.0 / (loop.ratio_m() * 4 * p.reference_hz);
    if (length > 20e-6) {
        c.check(rise < back, "reg_fast raised while away");
        c.check(rise - lost <= 3840 * cnt_period, "reg_fast within 3840 cnt_clk periods");
        c.check(rise - lost >= 2e-6, "reg_fast not raised by a short absence");
        c.check(first_time(loop, back, [](const ControllerOutputs& o) { return !o.reg_fast; }) <= back + 4 * period,
                "reg_fast released once the reference is back");
        if (rise < never) c.note("reg_fast " + microseconds(rise - lost) + " after ref_lost");
    } else {
        c.check(rise == never, "reg_fast stays low");
    }
    c.check(loop.extremes.ring_min_hz > 0, "the ring never stops");

    if (in_gain) {
        // the spoiled count is dropped and the calibration starts again
        double search = first_time(loop, back, [](const ControllerOutputs& o) { return o.force_level == 2; });
        double low = first_time(loop, search, [](const ControllerOutputs& o) { return o.force_level == 1; });
        double release = first_time(loop, back, [](const ControllerOutputs& o) { return o.pump_en; });
        c.check(search < low && low < release, "calibration restarted from the band search");
        check_calibration(c, p, loop, 32);
        return;
    }
    c.check(code_changes(loop, start, band, trim) == 0, "band and pump code held");
    c.check(never_during(loop, start, loop.now(), forced), "no calibration");
    c.check(loop.outputs().out_en, "out_en held");
    c.check(first_event_after_release(loop, back) == 'u', "detector released on a reference edge");
    double sync = first_time(loop, back, [](const ControllerOutputs& o) { return !o.div_sync; });
    double release = first_time(loop, sync, [](const ControllerOutputs& o) { return !o.rst; });
    c.check(release - sync > period, "rst released after the divider restarts");
    if (lock.locked) {
        c.note("relock " + microseconds(lock.instant - back));
        if (length < 20e-6) c.check(lock.instant - back <= relock_max, "relock within 2 us");
    }
}

// write and read back every register that can be written, and read the status
void registers(Case& c, const Parameters& p) {
    Started run = start(c, p, 32);
    Loop& loop = *run.loop;
    check_lock(c, run.lock, "locks before the register accesses");
    const ControllerOutputs out = loop.outputs();
    c.check(read_register(loop, register_ratio) == 2, "RATIO reads 2");
    c.check(read_register(loop, register_gain) == gain_default, "GAIN reads 185");
    c.check(read_register(loop, register_band) == out.band, "BAND reads the band in use");
    c.check(read_register(loop, register_trim) == out.trim, "TRIM reads the code in use");
    unsigned status = read_register(loop, register_status);
    c.check((status & status_locked) && (status & status_out_en) && !(status & status_cal_fail), "STATUS after lock");
    c.check(!(status & status_lost_since_clear), "no dropout recorded yet");
    c.check(read_register(loop, 0x7) == 8, "PHASE reads run");
    unsigned count = read_register(loop, 0x8) + 256 * read_register(loop, 0x9);
    c.check(std::abs(static_cast<int>(count) - 128) <= 8, "band count near 128");
    unsigned low = read_register(loop, 0xa) + 256 * read_register(loop, 0xb);
    unsigned high = read_register(loop, 0xc) + 256 * read_register(loop, 0xd);
    c.check(high > low && low > 0, "gain counts rise from V_lo to V_hi");
    c.check(read_register(loop, 0xe) == 0 && read_register(loop, 0xf) == 0, "unused addresses read 0");

    // GAIN takes effect at the next calibration only
    double now = loop.now();
    loop.write_register(now, register_gain, 200);
    loop.run_until(now + 3 * loop.reference_period());
    c.check(read_register(loop, register_gain) == 200, "GAIN reads back 200");
    c.check(loop.outputs().locked && !forced(loop.outputs()), "GAIN write starts no calibration");

    // the dropout record is set by a dropout and cleared by writing 1
    double start = loop.next_reference_rise(loop.now()) + 0.75 * loop.reference_period();
    loop.add_dropout(start, start + 0.5e-6);
    loop.run_until(start + 1e-6);
    c.check(read_register(loop, register_status) & status_lost_since_clear, "dropout recorded");
    now = loop.now();
    loop.write_register(now, register_status, status_lost_since_clear);
    loop.run_until(now + 3 * loop.reference_period());
    c.check(!(read_register(loop, register_status) & status_lost_since_clear), "dropout record cleared");

    // code 3 is stored as N = 32, and the new calibration uses the new K
    now = loop.now();
    loop.write_register(now, register_ratio, 3);
    loop.run_until(now + 3 * loop.reference_period());
    c.check(read_register(loop, register_ratio) == 2, "RATIO code 3 reads back 2");
    LockResult lock = run_to_lock(loop, now, now + lock_limit);
    check_lock(c, lock, "locks after the writes");
    int trim = trim_expected(p, 32, loop.outputs().band, 200);
    c.check(std::abs(static_cast<int>(loop.outputs().trim) - trim) <= 1, "pump code from the written K");
}

// three runs whose logic starts from zeros, ones and random values must agree from reset on
void reset_values(Case& c, const Parameters& p) {
    std::vector<Loop*> loops;
    for (int values : {0, 1, 2}) loops.push_back(&c.keep(powered_loop(p, 32, values, 7)));
    double period = loops[0]->reference_period();
    std::vector<std::string> differing;
    auto compare = [&](double time) {
        std::vector<ControllerOutputs> outs;
        for (auto& loop : loops) {
            loop->run_until(time);
            outs.push_back(loop->outputs());
        }
        for (size_t i = 1; i < outs.size(); ++i)
            if (outs[i] != outs[0]) return false;
        return true;
    };
    bool defined = true;
    for (double time = por_release + period; time < 12e-6; time += period) defined = defined && compare(time);
    c.check(defined, "outputs agree from one cycle after reset");
    for (unsigned addr = 0; addr < 16; ++addr) {
        unsigned first = read_register(*loops[0], addr);
        for (size_t i = 1; i < loops.size(); ++i)
            if (read_register(*loops[i], addr) != first) differing.push_back(std::to_string(addr));
    }
    std::string list;
    for (const auto& addr : differing) list += (list.empty() ? "" : ", ") + addr;
    c.check(differing.empty(), "registers agree after reset" + (list.empty() ? "" : " (addresses " + list + " differ)"));
}

}  // namespace

int run_logic(const Parameters& p, const std::vector<std::string>& args, std::ostream& out) {
    if (!args.empty()) throw UsageError("logic takes no arguments");
    say(out, "logic bench on " + p.source + " parameters (" + p.corner + "), the Verilated pll_ctrl around the loop model");

    std::vector<std::pair<std::string, std::function<void(Case&)>>> cases = {
        {"cold_24", [&](Case& c) { cold(c, p, 24); }},
        {"cold_28", [&](Case& c) { cold(c, p, 28); }},
        {"cold_32", [&](Case& c) { cold(c, p, 32); }},
        {"supply_late", [&](Case& c) { rail_late(c, p, 3e-6); }},
        {"supply_timeout", [&](Case& c) { rail_timeout(c, p); }},
        {"supply_dip", [&](Case& c) { rail_dip(c, p); }},
        {"supply_ramp_200us", [&](Case& c) { supply_ramp(c, p, 200e-6); }},
        {"zero_count", [&](Case& c) { zero_count(c, p); }},
        {"target_above_bands", [&](Case& c) { impossible(c, p, 0.5); }},
        {"target_below_bands", [&](Case& c) { impossible(c, p, 2.0); }},
        {"ratio_write", [&](Case& c) { rewrite(c, p, 32, register_ratio, ratio_code(24), 24); }},
        {"recalibrate_bit", [&](Case& c) { rewrite(c, p, 28, register_command, 1, 28); }},
        {"drift_out_of_lock", [&](Case& c) { drift(c, p); }},
        {"dropout_2us", [&](Case& c) { dropout(c, p, 2e-6, false); }},
        {"dropout_in_gain_count", [&](Case& c) { dropout(c, p, 2e-6, true); }},
        {"dropout_50us", [&](Case& c) { dropout(c, p, 50e-6, false); }},
        {"registers", [&](Case& c) { registers(c, p); }},
        {"reset_values", [&](Case& c) { reset_values(c, p); }},
    };

    int failures = 0;
    for (auto& [name, body] : cases) {
        Case c(name);
        try {
            body(c);
            check_output_gating(c);
        } catch (const std::exception& error) {
            c.check(false, std::string("runs without error: ") + error.what());
        }
        std::string line = "case " + name + (c.failed().empty() ? " passed" : " FAILED") + ", " +
                           std::to_string(c.checks()) + " checks";
        for (const auto& text : c.notes()) line += ", " + text;
        say(out, line);
        for (const auto& what : c.failed()) say(out, "  failed check in " + name + ": " + what);
        failures += static_cast<int>(c.failed().size());
    }
    print_figure(out, "failures", failures, 0);
    print_figure(out, "cases", static_cast<double>(cases.size()), 0);
    return 0;
}

}  // namespace pll
