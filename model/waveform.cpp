// Filter and ring phase between events

#include "waveform.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

namespace pll {

double Waveform::value(double x) const { return a + b * x + (c == 0.0 ? 0.0 : c * std::exp(-x / tau)); }

double Waveform::slope(double x) const { return b - (c == 0.0 ? 0.0 : c / tau * std::exp(-x / tau)); }

double Waveform::integral(double x) const {
    return a * x + 0.5 * b * x * x + (c == 0.0 ? 0.0 : -c * tau * std::expm1(-x / tau));
}

bool Waveform::reach_level(double level, bool above, double horizon, double& x) const {
    // Without the ramp term only a waveform that settles past the level reaches it, and the time
    // has a closed form. A start already past it counts as reached at once.
    if (b == 0.0) {
        double beyond = above ? level - a : a - level;
        if (!(beyond > 0)) return false;
        double ratio = c == 0.0 ? 0.0 : (level - a) / c;
        x = ratio > 0 && ratio < 1 ? -tau * std::log(ratio) : 0.0;
        return x <= horizon;
    }
    if (!std::isfinite(horizon)) throw std::logic_error("a ramp needs a finite horizon");

    // Pass the level by a small margin, so that a start on the level after a crossing is not
    // taken for a crossing back.
    const double margin = 1e-12;
    auto passed = [&](double at) { return above ? value(at) < level - margin : value(at) > level + margin; };
    if (passed(0.0)) {
        x = 0.0;
        return true;
    }

    // split at the one extremum, then bisect the first part that passes the level
    std::vector<double> turns{0.0};
    if (c != 0.0) {
        double ratio = b * tau / c;
        if (ratio > 0 && ratio < 1) {
            double extremum = -tau * std::log(ratio);
            if (extremum > 0 && extremum < horizon) turns.push_back(extremum);
        }
    }
    turns.push_back(horizon);
    for (size_t k = 0; k + 1 < turns.size(); ++k) {
        double low = turns[k], high = turns[k + 1];
        if (!passed(high)) continue;
        for (int i = 0; i < 200 && high - low > 1e-18 + 1e-15 * high; ++i) {
            double middle = 0.5 * (low + high);
            (passed(middle) ? high : low) = middle;
        }
        x = high;
        return true;
    }
    return false;
}

Filter::Filter(double r1, double c1, double c2)
    : r1_(r1), c1_(c1), c2_(c2), total_(c1 + c2), tau_(r1 * c1 * c2 / (c1 + c2)) {}

// Charge on both capacitors grows with the current, and their difference relaxes with tau
Waveform Filter::vctrl(double v, double v1, double current) const {
    double charge = c2_ * v + c1_ * v1;
    double settled = current * r1_ * c1_ / total_;
    Waveform w;
    w.a = (charge + c1_ * settled) / total_;
    w.b = current / total_;
    w.c = c1_ * ((v - v1) - settled) / total_;
    w.tau = tau_;
    return w;
}

void Filter::advance(double& v, double& v1, double current, double x) const {
    double charge = c2_ * v + c1_ * v1 + current * x;
    double settled = current * r1_ * c1_ / total_;
    double difference = settled + ((v - v1) - settled) * std::exp(-x / tau_);
    v = (charge + c1_ * difference) / total_;
    v1 = (charge - c2_ * difference) / total_;
}

Waveform forced_vctrl(double v, double level, double tau) {
    Waveform w;
    w.a = level;
    w.c = tau > 0 ? v - level : 0.0;
    w.tau = tau > 0 ? tau : 1.0;
    return w;
}

PhaseSegment::PhaseSegment(const Waveform& voltage, const std::vector<double>& vctrl, const std::vector<double>& frequency,
                           double scale, double horizon)
    : voltage_(voltage), vctrl_(vctrl), frequency_(frequency), scale_(scale) {
    // split at the one extremum, so that each part is monotonic
    std::vector<double> turns{0.0};
    if (voltage.c != 0.0 && voltage.b != 0.0) {
        double ratio = voltage.b * voltage.tau / voltage.c;
        if (ratio > 0 && ratio < 1) {
            double extremum = -voltage.tau * std::log(ratio);
            if (extremum > 0 && extremum < horizon) turns.push_back(extremum);
        }
    }
    turns.push_back(horizon);

    // find the breakpoint crossings of each part
    bounds_.push_back(0.0);
    for (size_t k = 0; k + 1 < turns.size(); ++k) {
        double from = turns[k], to = turns[k + 1];
        double v_from = voltage.value(from), v_to = voltage.value(to);
        double low = std::min(v_from, v_to), high = std::max(v_from, v_to);
        std::vector<double> found;
        for (double level : vctrl_)
            if (level > low && level < high) found.push_back(crossing(from, to, level));
        std::sort(found.begin(), found.end());
        for (double x : found)
            if (x > bounds_.back()) bounds_.push_back(x);
        if (to > bounds_.back()) bounds_.push_back(to);
    }
    if (bounds_.size() == 1) bounds_.push_back(horizon);

    // integrate each piece
    prefix_.push_back(0.0);
    for (size_t i = 0; i + 1 < bounds_.size(); ++i) {
        double middle = 0.5 * (bounds_[i] + bounds_[i + 1]);
        piece_.push_back(piece_at(voltage.value(middle)));
        prefix_.push_back(prefix_.back() + piece_integral(piece_.back(), bounds_[i], bounds_[i + 1]));
    }
}

int PhaseSegment::piece_at(double v) const {
    if (v < vctrl_.front()) return -1;
    if (v >= vctrl_.back()) return static_cast<int>(vctrl_.size()) - 1;
    return static_cast<int>(std::upper_bound(vctrl_.begin(), vctrl_.end(), v) - vctrl_.begin()) - 1;
}

double PhaseSegment::rate(int piece, double v) const {
    if (piece < 0) return scale_ * frequency_.front();
    if (piece >= static_cast<int>(vctrl_.size()) - 1) return scale_ * frequency_.back();
    double slope = (frequency_[piece + 1] - frequency_[piece]) / (vctrl_[piece + 1] - vctrl_[piece]);
    return scale_ * (frequency_[piece] + slope * (v - vctrl_[piece]));
}

double PhaseSegment::piece_integral(int piece, double from, double to) const {
    if (piece < 0 || piece >= static_cast<int>(vctrl_.size()) - 1) return rate(piece, 0.0) * (to - from);
    double slope = (frequency_[piece + 1] - frequency_[piece]) / (vctrl_[piece + 1] - vctrl_[piece]);
    double offset = frequency_[piece] - slope * vctrl_[piece];
    return scale_ * (offset * (to - from) + slope * (voltage_.integral(to) - voltage_.integral(from)));
}

// Bisection with a secant step on a monotonic part
double PhaseSegment::crossing(double from, double to, double level) const {
    double low = from, high = to;
    double f_low = voltage_.value(low) - level;
    double f_high = voltage_.value(high) - level;
    for (int i = 0; i < 200 && high - low > 1e-18 + 1e-15 * high; ++i) {
        double guess = low - f_low * (high - low) / (f_high - f_low);
        if (!(guess > low && guess < high) || i % 3 == 2) guess = 0.5 * (low + high);
        double f_guess = voltage_.value(guess) - level;
        if ((f_guess < 0) == (f_low < 0)) {
            low = guess;
            f_low = f_guess;
        } else {
            high = guess;
            f_high = f_guess;
        }
    }
    return 0.5 * (low + high);
}

double PhaseSegment::phase(double x) const {
    if (x <= 0) return 0.0;
    size_t i = std::upper_bound(bounds_.begin(), bounds_.end(), x) - bounds_.begin();
    if (i >= bounds_.size()) i = bounds_.size() - 1;
    i -= 1;
    return prefix_[i] + piece_integral(piece_[i], bounds_[i], x);
}

double PhaseSegment::frequency(double x) const {
    size_t i = std::upper_bound(bounds_.begin(), bounds_.end(), x) - bounds_.begin();
    if (i >= bounds_.size()) i = bounds_.size() - 1;
    if (i == 0) i = 1;
    return rate(piece_[i - 1], voltage_.value(x));
}

bool PhaseSegment::reach(double target, double& x) const {
    if (target <= 0) {
        x = 0.0;
        return true;
    }
    if (prefix_.back() < target) return false;
    size_t i = std::lower_bound(prefix_.begin(), prefix_.end(), target) - prefix_.begin();
    double start = bounds_[i - 1], low = start, high = bounds_[i];
    double base = prefix_[i - 1];
    int piece = piece_[i - 1];

    // Newton on the phase, kept inside the bracket
    double guess = start + (high - start) * (target - base) / (prefix_[i] - base);
    for (int step = 0; step < 100; ++step) {
        if (!(guess >= low && guess <= high)) guess = 0.5 * (low + high);
        double error = base + piece_integral(piece, start, guess) - target;
        if (error < 0) low = guess;
        else high = guess;
        double speed = rate(piece, voltage_.value(guess));
        double next = speed > 0 ? guess - error / speed : 0.5 * (low + high);
        if (std::fabs(next - guess) < 1e-19 + 1e-16 * guess || high - low < 1e-19 + 1e-16 * high) {
            guess = std::min(std::max(next, low), high);
            break;
        }
        guess = next;
    }
    x = guess;
    return true;
}

}  // namespace pll
