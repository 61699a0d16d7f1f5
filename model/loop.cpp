// Event-driven loop around the controller

#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace pll {

namespace {

// Longest time the pump current is held at one vctrl while a pulse is on
constexpr double pump_step = 0.2e-9;

}  // namespace

bool ControllerOutputs::operator==(const ControllerOutputs& o) const {
    return rdata == o.rdata && bias_en == o.bias_en && reg_en == o.reg_en && reg_fast == o.reg_fast &&
           pump_en == o.pump_en && rst == o.rst && force_level == o.force_level && trim == o.trim && band == o.band &&
           div_sel == o.div_sel && div_sync == o.div_sync && out_en == o.out_en && locked == o.locked &&
           cal_fail == o.cal_fail;
}

Loop::Loop(const Parameters& parameters, std::unique_ptr<Controller> controller)
    : p_(parameters), controller_(std::move(controller)), filter_(p_.r1, p_.c1, p_.c2) {
    at_.fill(never);
    period_ = 1.0 / p_.reference_hz;
    first_rise_ = 0.25 * period_;
    vdd33_points_ = {{0.0, p_.supply.vdd33}};
    rail_.tau = p_.rail_tau;
    update_supply();

    // start the divider at an arbitrary phase
    div_target_ = 2.0 * ratio_m();
    schedule_reference();
    settle();
    trace.outputs.push_back({0.0, out_});
    rebase();
}

// stimulus

void Loop::set_reference_start(double first_rise) {
    first_rise_ = first_rise;
    reference_index_ = 0;
    while (reference_edge_time(reference_index_) < now_) ++reference_index_;
    schedule_reference();
}

void Loop::add_dropout(double from, double to) {
    dropouts_.push_back({from, to});
    schedule_reference();
}

void Loop::set_vdd33(const std::vector<std::pair<double, double>>& points) {
    if (points.empty()) throw std::invalid_argument("vdd33 needs at least one point");
    for (size_t i = 0; i < points.size(); ++i) {
        if (!std::isfinite(points[i].first)) throw std::invalid_argument("vdd33 points need finite times");
        if (!(points[i].second >= 0) || !std::isfinite(points[i].second)) throw std::invalid_argument("vdd33 must be a voltage of 0 or more");
        if (i > 0 && !(points[i].first >= points[i - 1].first)) throw std::invalid_argument("vdd33 points must not go back in time");
    }
    vdd33_points_ = points;
    update_supply();
    settle();
}

void Loop::set_vdd33_absent(double from, double to) {
    if (!(to > from)) throw std::invalid_argument("vdd33 must be absent for a positive time");
    vdd33_gaps_.push_back({from, to});
    update_supply();
    settle();
}

void Loop::at(double time, std::function<void(Loop&)> event) {
    actions_.insert({std::max(time, now_), std::move(event)});
    at_[action] = actions_.begin()->first;
}

void Loop::set_por_n(bool level) {
    in_.por_n = level;
    settle();
}

void Loop::set_bus(unsigned addr, unsigned wdata, bool we) {
    in_.addr = addr;
    in_.wdata = wdata;
    in_.we = we;
    settle();
}

// Drive the bus from a falling reference edge to the next, so that one rising edge takes the write
void Loop::write_register(double after, unsigned addr, unsigned data) {
    double rise = next_reference_rise(std::max(after, now_) + 0.5 * period_);
    at(rise - 0.5 * period_, [addr, data](Loop& loop) { loop.set_bus(addr, data, true); });
    at(rise + 0.5 * period_, [addr](Loop& loop) { loop.set_bus(addr, 0, false); });
}

void Loop::override_band(int band) {
    if (band >= p_.ring.band_count()) throw std::invalid_argument("band override outside the ring table");
    band_override_ = band;
}

void Loop::override_trim(int trim) {
    if (trim > 31) throw std::invalid_argument("trim override above 31");
    trim_override_ = trim;
}

void Loop::scale_frequency(double scale) {
    if (!(scale > 0)) throw std::invalid_argument("frequency scale must be positive");
    frequency_scale_ = scale;
}

void Loop::hold_codes(const ControllerOutputs& outputs) {
    if (controller_) throw std::logic_error("codes are held by hand only without a controller");
    apply(outputs);
    trace.outputs.push_back({now_, out_});
    rebase();
}

// Supplies up, reference running, filter charged to v0, divider edge placed
void Loop::start_running(double v0, double cycles_to_divider) {
    vdd33_points_ = {{now_, p_.supply.vdd33}};
    vdd33_gaps_.clear();
    bias_supplied_ = bias_ready_ = true;
    at_[bias_ready] = at_[rail_drive] = never;
    reg_start_ = std::min(reg_start_, now_);
    rail_.a = p_.supply.setpoint;
    rail_.b = rail_.c = 0.0;
    rail_time_ = now_;
    rail_up_ = rail_high_ = true;
    in_.rail_ok = out_.reg_en;
    update_supply();
    set_ref_lost(false);
    at_[timeout] = now_ + p_.timeout;
    forced_ = false;
    v_ = v1_ = v0;
    divider_ = Divider::running;
    rebase();
    if (!(cycles_to_divider > 0)) throw std::invalid_argument("the first divider edge must come after the start");
    div_target_ = phase_ + cycles_to_divider;
}

// reference

double Loop::reference_edge_time(long index) const { return first_rise_ + 0.5 * period_ * static_cast<double>(index); }

bool Loop::in_dropout(double time) const {
    for (const auto& window : dropouts_)
        if (time >= window.first && time < window.second) return true;
    return false;
}

// Next edge that changes the level, outside every dropout
void Loop::schedule_reference() {
    for (long index = reference_index_;; ++index) {
        double time = reference_edge_time(index);
        bool rising = index % 2 == 0;
        if (time < now_ || in_dropout(time) || rising == ref_level_) continue;
        reference_index_ = index;
        at_[reference_edge] = time;
        return;
    }
}

double Loop::next_reference_rise(double after) const {
    double k = std::ceil((after - first_rise_) / period_);
    double time = first_rise_ + std::max(0.0, k) * period_;
    while (time < after || in_dropout(time)) time += period_;
    return time;
}

// main loop

std::pair<Loop::Event, double> Loop::earliest() const {
    Event first = reference_edge;
    for (int e = 0; e < event_count; ++e)
        if (at_[e] < at_[first]) first = static_cast<Event>(e);
    return {first, at_[first]};
}

void Loop::run_until(double end, const std::function<bool(const Loop&)>& stop_when) {
    at_[stop] = end;
    while (true) {
        auto [event, time] = earliest();
        double horizon = std::max(0.0, time - now_);
        PhaseSegment segment(waveform_, p_.ring.vctrl, ring_row(), ring_scale(), horizon);

        // find the next cnt_clk toggle or divider edge
        double to_counter = cnt_target_ - phase_;
        double to_divider = divider_ == Divider::running ? div_target_ - phase_ : never;
        double x = 0.0;
        bool divider_first = to_divider < to_counter;
        if (segment.reach(std::min(to_counter, to_divider), x) && x < horizon) {
            move(segment, x);
            if (divider_first) on_divider();
            else on_counter();
        } else {
            move(segment, horizon);
            now_ = time;
            if (event != reference_edge && event != action) at_[event] = never;
            if (event == stop) {
                rebase();
                break;
            }
            handle(event);
        }
        rebase();

        // track the extremes
        extremes.vctrl_min = std::min(extremes.vctrl_min, v_);
        extremes.vctrl_max = std::max(extremes.vctrl_max, v_);
        extremes.ring_min_hz = std::min(extremes.ring_min_hz, ring_frequency());
        if (stop_when && event != stop && stop_when(*this)) break;
    }
    at_[stop] = never;
}

void Loop::move(const PhaseSegment& segment, double x) {
    if (x <= 0) return;
    phase_ += segment.phase(x);
    if (forced_) {
        v_ = v1_ = waveform_.value(x);
    } else {
        filter_.advance(v_, v1_, current_, x);
    }
    now_ += x;
}

void Loop::rebase() {
    current_ = pump_current();
    waveform_ = forced_ ? forced_vctrl(v_, force_level_v_, p_.force_tau) : filter_.vctrl(v_, v1_, current_);
    bool pulsing = !forced_ && out_.pump_en && !ref_lost_ && bias_ready_ && (up_ || dn_);
    at_[pump_refresh] = pulsing ? now_ + pump_step : never;
}

const std::vector<double>& Loop::ring_row() const { return p_.ring.frequency.at(band_applied()); }

double Loop::ring_scale() const { return rail_up_ && bias_ready_ && !dead_ ? frequency_scale_ : 0.0; }

double Loop::ring_frequency() const { return ring_scale() * p_.ring.at(band_applied(), v_); }

double Loop::pump_current() const {
    if (forced_) return 0.0;
    if (!out_.pump_en || ref_lost_ || !bias_ready_) return p_.pump.leakage;
    double code = trim_applied();
    if (up_ && dn_) return p_.pump.overlap_current(code, v_, p_.reset_overlap);
    if (up_) return p_.pump.up_current(code, v_);
    if (dn_) return -p_.pump.down_current(code, v_);
    return 0.0;
}

// events

void Loop::handle(Event event) {
    switch (event) {
        case reference_edge: on_reference(); break;
        case reset_end:
            up_ = dn_ = false;
            break;
        case sample_early:
            if (!out_.rst) set_flag(early_, in_.early, up_ && !dn_);
            break;
        case sample_late:
            if (!out_.rst) set_flag(late_, in_.late, dn_ && !up_);
            break;
        case timeout: set_ref_lost(true); break;
        case pump_refresh: break;
        case bias_ready:
            bias_ready_ = true;
            update_supply();
            settle();
            break;
        case rail_drive:
        case supply_step:
            update_supply();
            settle();
            break;
        case rail_cross:
            if (ring_cross_ <= now_) rail_up_ = !rail_up_;
            if (comparator_cross_ <= now_) rail_high_ = !rail_high_;
            update_supply();
            settle();
            break;
        case rail_ok_rise:
            update_rail_ok(true);
            settle();
            break;
        case action: {
            auto first = actions_.begin();
            auto event_action = std::move(first->second);
            actions_.erase(first);
            at_[action] = actions_.empty() ? never : actions_.begin()->first;
            event_action(*this);
            break;
        }
        case stop:
        case event_count: break;
    }
}

void Loop::on_reference() {
    bool rising = reference_index_ % 2 == 0;
    ref_level_ = rising;
    ++reference_index_;
    schedule_reference();
    bool lost = ref_lost_;

    if (rising) {
        trace.ref_rises.push_back(now_);
        trace.vctrl_at_ref.push_back(v_);
        trace.ring_at_ref.push_back(ring_frequency());

        // the divider's arm flop still sees sync as it was before this edge
        if (divider_ == Divider::armed) {
            double residual = residual_sign_ * p_.restart_residual * ring_frequency();
            div_target_ = phase_ + 4.0 * ratio_m() + residual;
            divider_ = Divider::running;
        }

        detector_sees_reference(lost);
    }

    // both edges retrigger the time-out, and the edge that clears ref_lost is itself lost
    at_[timeout] = now_ + p_.timeout;
    set_ref_lost(false);
    in_.ref_clk = rising;
    settle();
}

void Loop::on_counter() {
    phase_ = std::max(phase_, cnt_target_);
    cnt_target_ += 2.0;
    cnt_level_ = !cnt_level_;
    in_.cnt_clk = cnt_level_;
    settle();
}

void Loop::on_divider() {
    phase_ = std::max(phase_, div_target_);
    div_target_ += 4.0 * ratio_m();
    trace.div_rises.push_back(now_);
    detector_sees_divider();
}

void Loop::detector_sees_reference(bool lost) {
    if (out_.rst) return;
    if (!lost && !ref_lost_) {
        if (!up_) trace.detector.push_back({now_, 'u'});
        up_ = true;
        if (dn_ && at_[reset_end] == never) at_[reset_end] = now_ + p_.reset_overlap;
    }
    at_[sample_early] = now_ + p_.window;
}

void Loop::detector_sees_divider() {
    if (out_.rst) return;
    if (!ref_lost_) {
        if (!dn_) trace.detector.push_back({now_, 'd'});
        dn_ = true;
        if (up_ && at_[reset_end] == never) at_[reset_end] = now_ + p_.reset_overlap;
    }
    at_[sample_late] = now_ + p_.window;
}

void Loop::set_flag(bool& flag, bool& input, bool value) {
    flag = value;
    if (input == value) return;
    input = value;
    settle();
}

void Loop::set_ref_lost(bool value) {
    if (ref_lost_ == value) return;
    ref_lost_ = value;
    trace.ref_lost.push_back({now_, value});
    if (value) {
        // ref_lost holds both detector flops cleared
        up_ = dn_ = false;
        at_[reset_end] = never;
    }
    in_.ref_lost = value;
    settle();
}

// controller

void Loop::settle() {
    if (!controller_) return;
    for (int pass = 0; pass < 16; ++pass) {
        ControllerOutputs next = controller_->evaluate(in_);
        bool changed = next != out_;
        bool inputs_changed = apply(next);
        if (changed) trace.outputs.push_back({now_, out_});
        if (!inputs_changed) return;
    }
    throw std::runtime_error("the controller and the loop keep changing each other");
}

// Take new controller outputs; true when that changed an input of the controller
bool Loop::apply(const ControllerOutputs& next) {
    ControllerOutputs last = out_;
    ControllerInputs before = in_;
    out_ = next;

    if (next.rst && !last.rst) {
        trace.detector.push_back({now_, 'r'});
        up_ = dn_ = early_ = late_ = false;
        in_.early = in_.late = false;
        at_[reset_end] = at_[sample_early] = at_[sample_late] = never;
    }

    // The rail starts after a dead time that puts rail_ok rail_ok_delay after reg_en, when the
    // bias cell has settled and vdd33 is up.
    if (next.reg_en != last.reg_en) {
        if (next.reg_en) {
            const SupplyParameters& s = p_.supply;
            reg_start_ = now_;
            double charge = p_.rail_tau * std::log(1.0 / (1.0 - s.rail_ok_share));
            at_[rail_drive] = now_ + std::max(0.0, p_.rail_ok_delay - charge - s.rail_ok_rise);
        } else {
            reg_start_ = never;
            at_[rail_drive] = never;
        }
    }
    if (next.bias_en != last.bias_en || next.reg_en != last.reg_en) update_supply();

    // forcing ties vctrl to vc1, which shares their charge at once
    if (next.force_level != last.force_level) {
        if (next.force_level != 0) {
            if (!forced_) v_ = v1_ = (p_.c2 * v_ + p_.c1 * v1_) / (p_.c1 + p_.c2);
            forced_ = true;
            force_level_v_ = next.force_level == 1 ? p_.force_lo : next.force_level == 2 ? p_.force_mid : p_.force_hi;
        } else {
            forced_ = false;
        }
    }

    if (next.div_sync && !last.div_sync) divider_ = Divider::held;
    if (!next.div_sync && last.div_sync) divider_ = Divider::armed;

    return in_.early != before.early || in_.late != before.late || in_.rail_ok != before.rail_ok;
}

// supplies

double Loop::vdd33_at(double time) const {
    for (const auto& gap : vdd33_gaps_)
        if (time >= gap.first && time < gap.second) return 0.0;
    const auto& points = vdd33_points_;
    for (size_t i = points.size(); i-- > 0;) {
        if (time < points[i].first) continue;
        if (i + 1 == points.size()) return points[i].second;
        double share = (time - points[i].first) / (points[i + 1].first - points[i].first);
        return points[i].second + share * (points[i + 1].second - points[i].second);
    }
    return points.front().second;
}

double Loop::vdd33_slope(double time) const {
    for (const auto& gap : vdd33_gaps_)
        if (time >= gap.first && time < gap.second) return 0.0;
    const auto& points = vdd33_points_;
    for (size_t i = 0; i + 1 < points.size(); ++i)
        if (time >= points[i].first && time < points[i + 1].first)
            return (points[i + 1].second - points[i].second) / (points[i + 1].first - points[i].first);
    return 0.0;
}

// Next time after the given one at which vdd33 bends or steps, or crosses the bias cell's level or
// an end of the rail's target
double Loop::next_supply_break(double after) const {
    double next = never;
    auto consider = [&next, after](double time) {
        if (time > after && time < next) next = time;
    };
    for (const auto& point : vdd33_points_) consider(point.first);
    for (const auto& gap : vdd33_gaps_) {
        consider(gap.first);
        consider(gap.second);
    }
    for (const auto& gap : vdd33_gaps_)
        if (after >= gap.first && after < gap.second) return next;

    // cross the levels on the piece that holds the given time
    const SupplyParameters& s = p_.supply;
    const auto& points = vdd33_points_;
    for (size_t i = 0; i + 1 < points.size(); ++i) {
        double t0 = points[i].first, t1 = points[i + 1].first;
        if (!(after >= t0 && after < t1)) continue;
        double slope = (points[i + 1].second - points[i].second) / (t1 - t0);
        if (slope != 0.0)
            for (double level : {s.bias_vdd33, s.headroom, s.headroom + s.setpoint})
                consider(t0 + (level - points[i].second) / slope);
    }
    return next;
}

void Loop::update_bias() {
    bool wanted = out_.bias_en && bias_supplied_;
    if (!wanted) {
        bias_ready_ = false;
        at_[bias_ready] = never;
    } else if (!bias_ready_ && at_[bias_ready] == never) {
        at_[bias_ready] = now_ + p_.bias_delay;
    }
}

// The rail follows min(setpoint, vdd33 less the headroom) through the rail's time constant while
// the regulator drives it, and relaxes to zero otherwise. Every change restarts the waveform from
// the rail's present value, up to the next break of vdd33.
void Loop::update_supply() {
    const SupplyParameters& s = p_.supply;
    double value = rail();
    double end = next_supply_break(now_);
    double middle = end < never ? 0.5 * (now_ + end) : now_ + 1.0;

    // bias cell
    bias_supplied_ = vdd33_at(middle) >= s.bias_vdd33;
    update_bias();

    // target now and its slope up to the next break, from the middle of the piece
    bool driven = out_.reg_en && bias_ready_ && now_ >= reg_start_ && at_[rail_drive] == never;
    double target = 0.0, slope = 0.0;
    double above_headroom = vdd33_at(middle) - s.headroom;
    if (driven && above_headroom >= s.setpoint) {
        target = s.setpoint;
    } else if (driven && above_headroom > 0) {
        slope = vdd33_slope(middle);
        target = above_headroom - slope * (middle - now_);
    }
    rail_.a = target - slope * p_.rail_tau;
    rail_.b = slope;
    rail_.c = value - rail_.a;
    rail_.tau = p_.rail_tau;
    rail_time_ = now_;

    // the next crossings of the ring's and the comparator's levels
    double horizon = end - now_, x = 0.0;
    ring_cross_ = rail_.reach_level(s.ring_share * s.setpoint, rail_up_, horizon, x) ? now_ + x : never;
    comparator_cross_ = rail_.reach_level(s.rail_ok_share * s.setpoint, rail_high_, horizon, x) ? now_ + x : never;
    at_[rail_cross] = std::min(ring_cross_, comparator_cross_);
    at_[supply_step] = end;
    update_rail_ok();
}

// rail_ok falls at once and rises the rise delay after the comparator does
void Loop::update_rail_ok(bool delay_over) {
    bool comparator = out_.reg_en && bias_ready_ && rail_high_;
    bool ok = in_.rail_ok;
    if (!comparator) {
        ok = false;
        at_[rail_ok_rise] = never;
    } else if (!ok && (delay_over || p_.supply.rail_ok_rise <= 0)) {
        ok = true;
    } else if (!ok && at_[rail_ok_rise] == never) {
        at_[rail_ok_rise] = now_ + p_.supply.rail_ok_rise;
    }
    if (ok != in_.rail_ok) {
        in_.rail_ok = ok;
        trace.rail_ok.push_back({now_, ok});
    }
}

}  // namespace pll
