// Filter and ring phase between events
#pragma once

#include <vector>

#include "params.hpp"

namespace pll {

// v(x) = a + b x + c exp(-x / tau), x from the start of the interval
struct Waveform {
    double a = 0.0, b = 0.0, c = 0.0, tau = 1.0;

    double value(double x) const;
    double slope(double x) const;
    double integral(double x) const;
    // first x in [0, horizon] at which v has passed level, starting on the side given by above
    bool reach_level(double level, bool above, double horizon, double& x) const;
};

// R1 in series with C1, C2 across, both from vctrl to ground
class Filter {
public:
    Filter(double r1, double c1, double c2);

    Waveform vctrl(double v, double v1, double current) const;
    void advance(double& v, double& v1, double current, double x) const;
    double tau() const { return tau_; }

private:
    double r1_, c1_, c2_, total_, tau_;
};

// vctrl and vc1 both driven to a level through the force string
Waveform forced_vctrl(double v, double level, double tau);

// Phase in cycles of a frequency that is piecewise linear in vctrl, over [0, horizon]
class PhaseSegment {
public:
    PhaseSegment(const Waveform& voltage, const std::vector<double>& vctrl, const std::vector<double>& frequency,
                 double scale, double horizon);

    double phase(double x) const;
    double frequency(double x) const;
    // first x with phase(x) >= target, or false when the horizon comes first
    bool reach(double target, double& x) const;
    size_t pieces() const { return piece_.size(); }

private:
    const Waveform& voltage_;
    const std::vector<double>& vctrl_;
    const std::vector<double>& frequency_;
    double scale_;
    std::vector<double> bounds_;
    std::vector<double> prefix_;
    std::vector<int> piece_;

    int piece_at(double v) const;
    double rate(int piece, double v) const;
    double piece_integral(int piece, double from, double to) const;
    double crossing(double from, double to, double level) const;
};

}  // namespace pll
