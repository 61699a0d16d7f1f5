// Loop parameters
#pragma once

#include <stdexcept>
#include <map>
#include <string>
#include <vector>

namespace pll {

class ParameterError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct RingTable {
    std::vector<double> vctrl;                   // V, increasing
    std::vector<std::vector<double>> frequency;  // Hz, [band][vctrl], band 0 to 31

    int band_count() const { return static_cast<int>(frequency.size()); }
    double at(int band, double v) const;
    // derivative of the interpolant; at a breakpoint the mean of both sides
    double slope(int band, double v) const;
};

struct PumpTable {
    std::vector<double> vctrl;              // V, increasing
    std::vector<double> codes;              // increasing, 1 to 31
    std::vector<std::vector<double>> up;    // A, [code][vctrl]
    std::vector<std::vector<double>> down;  // A, [code][vctrl]
    std::vector<double> balance;            // s at vctrl, phase error (divider late) of zero charge a cycle
    double leakage = 0.0;                   // A into vctrl with the pump off
    double unit = 2.5e-6;

    double up_current(double code, double v) const;
    double down_current(double code, double v) const;
    // net current while both switches are on: inside the table it puts the zero of charge at the
    // balance, and beyond it the up and down currents fall as they do alone
    double overlap_current(double code, double v, double overlap) const;
};

// Noise densities for the jitter estimate, one-sided, on one frequency grid
struct NoiseSource {
    std::string name;
    std::string group;             // group of the breakdown
    bool at_vctrl = false;         // current into vctrl (A^2/Hz), otherwise ring frequency (Hz^2/Hz)
    bool pumped = false;           // flows only while the pump conducts
    std::vector<double> density;
};

// One table for each ratio, taken at that ratio's band and lock voltage
struct NoiseTable {
    bool present = false;
    int band = -1;
    double vctrl = 0.0;
    std::vector<double> frequency;  // Hz, increasing
    double ring_hz = 0.0;           // ring frequency at which the ring's densities were taken
    double pump_code = 0.0;         // code at which the pump's density was taken
    double pump_share = 0.0;        // share of the reference cycle that the pump conducts in lock
    std::vector<NoiseSource> sources;

    // log-log interpolation, held at the end values
    double at(const NoiseSource& source, double f) const;
};

// 3.3 V supply, ring rail and rail_ok. Every field can be given in the parameter file's "supply"
// section, and the defaults stand until the regulator's figures replace them.
struct SupplyParameters {
    double vdd33 = 3.3;            // V, the level of a present supply
    double setpoint = 1.8;         // V, the rail's setpoint
    double headroom = 1.2;         // V, the follower's gate headroom and the setpoint mirrors' saturation
    double bias_vdd33 = 2.0;       // V, lowest vdd33 at which the bias cell runs
    double ring_share = 0.9;       // share of the setpoint from which the ring runs
    double rail_ok_share = 0.965;  // share of the setpoint at which rail_ok's comparator trips
    double rail_ok_rise = 0.0;     // s, rise delay of rail_ok, start.rail_ok_delay_s unless given
};

struct Parameters {
    std::string source;
    std::string corner;
    double reference_hz = 48e6;
    RingTable ring;
    PumpTable pump;
    double reset_overlap = 0.0;
    double window = 0.0;
    double timeout = 0.0;
    double r1 = 0.0, c1 = 0.0, c2 = 0.0;
    double force_lo = 0.0, force_mid = 0.0, force_hi = 0.0;
    double force_tau = 20e-9;
    double restart_residual = 0.0;
    double bias_delay = 0.0;
    double rail_tau = 0.0;
    double rail_ok_delay = 0.0;
    SupplyParameters supply;
    std::map<int, NoiseTable> noise;  // by ratio

    static Parameters parse(const std::string& text);
    static Parameters load(const std::string& path);
};

// vctrl at which the up current reaches zero above the table, the 1.2 V supply
constexpr double pump_ceiling_v = 1.2;

}  // namespace pll
