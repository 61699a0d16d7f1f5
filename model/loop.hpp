// Event-driven loop around the controller
#pragma once

#include <array>
#include <functional>
#include <limits>
#include <map>
#include <memory>
#include <utility>
#include <vector>

#include "controller.hpp"
#include "params.hpp"
#include "waveform.hpp"

namespace pll {

constexpr double never = std::numeric_limits<double>::infinity();

struct Trace {
    std::vector<double> ref_rises;
    std::vector<double> div_rises;
    std::vector<double> vctrl_at_ref;
    std::vector<double> ring_at_ref;
    std::vector<std::pair<double, ControllerOutputs>> outputs;
    std::vector<std::pair<double, char>> detector;  // 'u' or 'd' when up or dn is set, 'r' when rst rises
    std::vector<std::pair<double, bool>> ref_lost;
    std::vector<std::pair<double, bool>> rail_ok;
};

struct Extremes {
    double ring_min_hz = never;
    double vctrl_min = never;
    double vctrl_max = -never;
};

class Loop {
public:
    // without a controller the codes are set by hold_codes()
    Loop(const Parameters& parameters, std::unique_ptr<Controller> controller);

    // stimulus
    void set_reference_start(double first_rise);
    void add_dropout(double from, double to);
    // vdd33 piecewise linear through the given points (time, volts), held at the end values
    void set_vdd33(const std::vector<std::pair<double, double>>& points);
    void set_vdd33_absent(double from, double to);
    void set_ring_dead(bool dead) { dead_ = dead; }
    void at(double time, std::function<void(Loop&)> action);
    void set_por_n(bool level);
    void set_bus(unsigned addr, unsigned wdata, bool we);
    void write_register(double after, unsigned addr, unsigned data);

    // model overrides
    void override_band(int band);
    void override_trim(int trim);
    void scale_frequency(double scale);
    void set_residual_sign(double sign) { residual_sign_ = sign; }

    // fixed codes, loop running from now with the first divider edge the given ring cycles ahead
    void hold_codes(const ControllerOutputs& outputs);
    void start_running(double v0, double cycles_to_divider);

    void run_until(double end, const std::function<bool(const Loop&)>& stop = {});

    double now() const { return now_; }
    double vctrl() const { return v_; }
    double vc1() const { return v1_; }
    double phase() const { return phase_; }
    double ring_frequency() const;
    double reference_period() const { return period_; }
    double next_reference_rise(double after) const;
    int ratio_m() const { return 6 + static_cast<int>(out_.div_sel); }
    int band_applied() const { return band_override_ >= 0 ? band_override_ : static_cast<int>(out_.band); }
    int trim_applied() const { return trim_override_ >= 0 ? trim_override_ : static_cast<int>(out_.trim); }
    bool ref_lost() const { return ref_lost_; }
    bool up() const { return up_; }
    bool dn() const { return dn_; }
    bool rail_up() const { return rail_up_; }
    bool bias_running() const { return bias_ready_; }
    double rail() const { return rail_.value(now_ - rail_time_); }
    double vdd33_at(double time) const;
    const ControllerOutputs& outputs() const { return out_; }
    const ControllerInputs& inputs() const { return in_; }
    const Parameters& parameters() const { return p_; }

    Trace trace;
    Extremes extremes;

private:
    enum Event {
        reference_edge,
        reset_end,
        sample_early,
        sample_late,
        timeout,
        pump_refresh,
        bias_ready,
        rail_drive,
        supply_step,
        rail_cross,
        rail_ok_rise,
        action,
        stop,
        event_count
    };

    const Parameters p_;
    std::unique_ptr<Controller> controller_;
    Filter filter_;
    std::array<double, event_count> at_;
    std::multimap<double, std::function<void(Loop&)>> actions_;

    ControllerInputs in_;
    ControllerOutputs out_;

    // time, filter and ring
    double now_ = 0.0;
    double v_ = 0.0, v1_ = 0.0;
    double current_ = 0.0;
    Waveform waveform_;
    bool forced_ = false;
    double force_level_v_ = 0.0;
    double phase_ = 0.0;
    double cnt_target_ = 2.0;
    bool cnt_level_ = false;
    double frequency_scale_ = 1.0;
    bool dead_ = false;
    int band_override_ = -1, trim_override_ = -1;

    // reference
    double period_;
    double first_rise_;
    long reference_index_ = 0;
    bool ref_level_ = false;
    std::vector<std::pair<double, double>> dropouts_;

    // divider
    enum class Divider { running, held, armed } divider_ = Divider::running;
    double div_target_;
    double residual_sign_ = 1.0;

    // detector
    bool up_ = false, dn_ = false;
    bool early_ = false, late_ = false;
    bool ref_lost_ = true;

    // supplies, bias and rail
    std::vector<std::pair<double, double>> vdd33_points_;
    std::vector<std::pair<double, double>> vdd33_gaps_;
    bool bias_supplied_ = true;
    bool bias_ready_ = false;
    double reg_start_ = never;
    Waveform rail_;
    double rail_time_ = 0.0;
    bool rail_up_ = false;    // above the ring's share, so the ring runs
    bool rail_high_ = false;  // above rail_ok's share
    double ring_cross_ = never, comparator_cross_ = never;

    double reference_edge_time(long index) const;
    bool in_dropout(double time) const;
    void schedule_reference();
    std::pair<Event, double> earliest() const;
    void move(const PhaseSegment& segment, double x);
    void rebase();
    const std::vector<double>& ring_row() const;
    double ring_scale() const;
    double pump_current() const;

    void handle(Event event);
    void on_reference();
    void on_counter();
    void on_divider();
    void detector_sees_reference(bool lost);
    void detector_sees_divider();
    void set_flag(bool& flag, bool& input, bool value);
    void set_ref_lost(bool value);

    void settle();
    bool apply(const ControllerOutputs& next);
    double vdd33_slope(double time) const;
    double next_supply_break(double after) const;
    void update_bias();
    void update_supply();
    void update_rail_ok(bool delay_over = false);
};

}  // namespace pll
