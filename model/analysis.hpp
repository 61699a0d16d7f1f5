// Linear loop and lock judgement
#pragma once

#include <complex>
#include <string>
#include <vector>

#include "params.hpp"

namespace pll {

struct LinearLoop {
    double icp = 0.0;    // A
    double kv = 0.0;     // Hz/V of the ring
    double ratio = 0.0;  // N
    double r1 = 0.0, c1 = 0.0, c2 = 0.0;
    double delay = 0.0;  // s, sampling delay

    std::complex<double> impedance(double f) const;
    std::complex<double> open_loop(double f) const;
    // output phase over reference phase, divided by N
    std::complex<double> closed_loop(double f) const;
};

struct LoopFigures {
    double crossover_hz = 0.0;
    double phase_margin_deg = 0.0;
    double bandwidth_hz = 0.0;
};

struct NoiseShare {
    std::string name;
    double variance = 0.0;  // rad^2 of output phase over the band
};

struct NoiseFigures {
    double jitter_s = 0.0;  // rms over the band
    double variance = 0.0;  // rad^2
    std::vector<NoiseShare> shares;
};

// Output phase density (rad^2/Hz, one-sided) of one source through the closed loop. ring_hz is the
// ring's frequency at this ratio, to which the ring's densities scale as its square; trim scales the
// pump's density.
double output_phase_density(const LinearLoop& loop, const NoiseTable& table, const NoiseSource& source, double f,
                            double ring_hz, int trim);

// Output phase variance over f_low to f_high, each source and the total
NoiseFigures integrate_noise(const LinearLoop& loop, const NoiseTable& table, double ring_hz, int trim, double f_low,
                             double f_high);

LinearLoop linear_loop(const Parameters& p, int ratio, int band, int trim, double vlock);
LoopFigures analyse(const LinearLoop& loop);

struct LockJudgement {
    bool locked = false;
    double time = 0.0;         // from start to the first reference edge of the locked tail
    double lock_edge = 0.0;    // that edge
    double final_error = 0.0;  // mean error over the last hold edges
    std::string reason;
};

// every later reference edge within tolerance of the final mean, that mean within offset_limit,
// exactly one divider edge in each reference edge's window, and at least hold edges of it
LockJudgement judge_lock(const std::vector<double>& ref, const std::vector<double>& div, double start,
                         double tolerance = 25e-12, double offset_limit = 100e-12, int hold = 20);

// divider edge nearest to each reference edge, less that edge; a tie goes to the earlier one
std::vector<double> phase_errors(const std::vector<double>& ref, const std::vector<double>& div);

}  // namespace pll
