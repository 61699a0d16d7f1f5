// Event-driven loop around the controller

#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace pll {

namespace {

// Longest time the pump current is held at one vctrl while a pulse is on
constexpr double pump_step = 0.2e-9;
constexpr double rail_ok_share = 0.9;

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

void Loop::set_vdd33_absent(double from, double to) {
    at(from, [](Loop& loop) {
        loop.vdd33_ = false;
        loop.update_bias();
        loop.settle();
    });
    at(to, [](Loop& loop) {
        loop.vdd33_ = true;
        loop.update_bias();
        loop.settle();
    });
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
    vdd33_ = true;
    bias_ready_ = true;
    at_[bias_ready] = never;
    rail_value_ = 1.0;
    rail_target_ = 1.0;
    rail_time_ = now_;
    rail_up_ = true;
    in_.rail_ok = out_.reg_en;
    at_[rail_cross] = never;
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
            update_rail();
            settle();
            break;
        case rail_drive:
            update_rail();
            settle();
            break;
        case rail_cross:
            rail_up_ = rail_target_ > 0.5;
            in_.rail_ok = rail_up_ && out_.reg_en;
            trace.rail_ok.push_back({now_, in_.rail_ok});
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

    if (next.bias_en != last.bias_en) update_bias();
    if (next.reg_en != last.reg_en) {
        if (next.reg_en) {
            reg_start_ = now_;
            double dead = std::max(0.0, p_.rail_ok_delay - p_.rail_tau * std::log(1.0 / (1.0 - rail_ok_share)));
            at_[rail_drive] = now_ + dead;
        } else {
            reg_start_ = never;
            at_[rail_drive] = never;
        }
        update_rail();
    }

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

void Loop::update_bias() {
    bool wanted = out_.bias_en && vdd33_;
    if (!wanted) {
        bias_ready_ = false;
        at_[bias_ready] = never;
    } else if (!bias_ready_ && at_[bias_ready] == never) {
        at_[bias_ready] = now_ + p_.bias_delay;
    }
    update_rail();
}

double Loop::rail_now() const {
    return rail_target_ + (rail_value_ - rail_target_) * std::exp(-(now_ - rail_time_) / p_.rail_tau);
}

// The rail relaxes towards its setpoint or zero, and rail_ok follows its crossing of 0.9
void Loop::update_rail() {
    bool driven = out_.reg_en && bias_ready_ && vdd33_ && now_ >= reg_start_ && at_[rail_drive] == never;
    double target = driven ? 1.0 : 0.0;
    if (target != rail_target_) {
        rail_value_ = rail_now();
        rail_time_ = now_;
        rail_target_ = target;
        at_[rail_cross] = never;
        if (target > 0.5 && rail_value_ < rail_ok_share) {
            at_[rail_cross] = now_ + p_.rail_tau * std::log((1.0 - rail_value_) / (1.0 - rail_ok_share));
        } else if (target < 0.5 && rail_value_ >= rail_ok_share) {
            at_[rail_cross] = now_ + p_.rail_tau * std::log(rail_value_ / rail_ok_share);
        }
    }
    bool ok = rail_up_ && out_.reg_en;
    if (ok != in_.rail_ok) {
        in_.rail_ok = ok;
        trace.rail_ok.push_back({now_, ok});
    }
}

}  // namespace pll
