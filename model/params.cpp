// Loop parameters

#include "params.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <sstream>

#include "json.hpp"

namespace pll {

namespace {

// Linear interpolation, clamped to the end values
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    if (at <= x.front()) return y.front();
    if (at >= x.back()) return y.back();
    size_t i = std::upper_bound(x.begin(), x.end(), at) - x.begin() - 1;
    double share = (at - x[i]) / (x[i + 1] - x[i]);
    return y[i] + share * (y[i + 1] - y[i]);
}

void require(bool condition, const std::string& message) {
    if (!condition) throw ParameterError(message);
}

void require_increasing(const std::vector<double>& values, const std::string& where) {
    require(values.size() >= 2, where + " needs at least two points");
    for (size_t i = 1; i < values.size(); ++i) require(values[i] > values[i - 1], where + " must increase strictly");
}

void require_shape(const std::vector<std::vector<double>>& rows, size_t count, size_t width, const std::string& where) {
    require(rows.size() == count, where + " has " + std::to_string(rows.size()) + " rows, expected " + std::to_string(count));
    for (size_t i = 0; i < rows.size(); ++i) {
        require(rows[i].size() == width, where + "[" + std::to_string(i) + "] has " + std::to_string(rows[i].size()) +
                                             " values, expected " + std::to_string(width));
        for (double value : rows[i]) require(std::isfinite(value) && value >= 0, where + " holds a negative value");
    }
}

double positive(const Json& node, const std::string& key, const std::string& where) {
    double value = node.at(key, where).as_number(where + "." + key);
    require(value > 0, where + "." + key + " must be positive");
    return value;
}

double not_negative(const Json& node, const std::string& key, const std::string& where) {
    double value = node.at(key, where).as_number(where + "." + key);
    require(value >= 0, where + "." + key + " must not be negative");
    return value;
}

// Current at a code: linear between measured codes, zero at code 0, proportional above the last
double at_code(const std::vector<double>& codes, const std::vector<std::vector<double>>& table, double code, double v,
               const std::vector<double>& vctrl) {
    if (code <= 0) return 0.0;
    auto row = [&](size_t i) { return interpolate(vctrl, table[i], v); };
    if (code >= codes.back()) return row(codes.size() - 1) * code / codes.back();
    if (code <= codes.front()) return row(0) * code / codes.front();
    size_t i = std::upper_bound(codes.begin(), codes.end(), code) - codes.begin() - 1;
    double share = (code - codes[i]) / (codes[i + 1] - codes[i]);
    return row(i) + share * (row(i + 1) - row(i));
}

}  // namespace

double RingTable::at(int band, double v) const {
    if (band < 0 || band >= band_count()) throw ParameterError("band " + std::to_string(band) + " is not in the ring table");
    return interpolate(vctrl, frequency[band], v);
}

double RingTable::slope(int band, double v) const {
    if (band < 0 || band >= band_count()) throw ParameterError("band " + std::to_string(band) + " is not in the ring table");
    const auto& row = frequency[band];
    auto segment = [&](size_t i) { return (row[i + 1] - row[i]) / (vctrl[i + 1] - vctrl[i]); };
    if (v < vctrl.front() || v > vctrl.back()) return 0.0;
    size_t last = vctrl.size() - 2;
    for (size_t i = 0; i < vctrl.size(); ++i) {
        if (v == vctrl[i]) {
            if (i == 0) return segment(0);
            if (i == vctrl.size() - 1) return segment(last);
            return 0.5 * (segment(i - 1) + segment(i));
        }
    }
    size_t i = std::upper_bound(vctrl.begin(), vctrl.end(), v) - vctrl.begin() - 1;
    return segment(std::min(i, last));
}

double NoiseTable::at(const NoiseSource& source, double f) const {
    if (f <= frequency.front()) return source.density.front();
    if (f >= frequency.back()) return source.density.back();
    size_t i = std::upper_bound(frequency.begin(), frequency.end(), f) - frequency.begin() - 1;
    double share = std::log(f / frequency[i]) / std::log(frequency[i + 1] / frequency[i]);
    return std::exp(std::log(source.density[i]) + share * std::log(source.density[i + 1] / source.density[i]));
}

double PumpTable::up_current(double code, double v) const {
    double current = at_code(codes, up, code, std::min(v, vctrl.back()), vctrl);
    if (v > vctrl.back()) current *= std::max(0.0, (pump_ceiling_v - v) / (pump_ceiling_v - vctrl.back()));
    return current;
}

double PumpTable::down_current(double code, double v) const {
    double current = at_code(codes, down, code, std::max(v, vctrl.front()), vctrl);
    if (v < vctrl.front()) current *= std::max(0.0, v / vctrl.front());
    return current;
}

double PumpTable::overlap_current(double code, double v, double overlap) const {
    if (overlap <= 0) return 0.0;

    // switching share, taken inside the table, where the balance was measured
    double inside = std::clamp(v, vctrl.front(), vctrl.back());
    double offset = interpolate(vctrl, balance, inside);
    double up = up_current(code, inside), down = down_current(code, inside);
    double switching = -offset * (offset > 0 ? up : down) / overlap - (up - down);

    // beyond the table the currents themselves fall toward the rails
    return up_current(code, v) - down_current(code, v) + switching;
}

namespace {

NoiseTable noise_table(const Json& noise, const std::string& where) {
    NoiseTable table;
    table.frequency = noise.at("frequency_hz", where).as_numbers(where + ".frequency_hz");
    require_increasing(table.frequency, where + ".frequency_hz");
    require(table.frequency.front() > 0, where + ".frequency_hz must be positive");
    table.ring_hz = positive(noise, "ring_hz", where);
    table.pump_code = positive(noise, "pump_code", where);
    table.pump_share = positive(noise, "pump_share", where);
    require(table.pump_share < 1, where + ".pump_share must be below 1");
    double band = noise.at("band", where).as_number(where + ".band");
    require(band >= 0 && band <= 31 && band == std::floor(band), where + ".band must be a band from 0 to 31");
    table.band = static_cast<int>(band);
    table.vctrl = positive(noise, "vctrl_v", where);

    // every source names its group
    const Json& groups = noise.at("groups", where);
    require(groups.kind == Json::Kind::object, where + ".groups is not an object");
    for (const char* side : {"ring", "pump", "vctrl"}) {
        const Json& sources = noise.at(side, where);
        require(sources.kind == Json::Kind::object, where + "." + side + " is not an object");
        for (const auto& [name, values] : sources.members) {
            std::string place = where + "." + side + "." + name;
            NoiseSource source;
            source.name = name;
            require(groups.has(name), where + ".groups has no group for " + name);
            source.group = groups.at(name, where + ".groups").as_string(where + ".groups." + name);
            source.at_vctrl = std::string(side) != "ring";
            source.pumped = std::string(side) == "pump";
            source.density = values.as_numbers(place);
            require(source.density.size() == table.frequency.size(), place + " needs one value for each frequency");
            for (double value : source.density) require(std::isfinite(value) && value > 0, place + " must be positive");
            table.sources.push_back(source);
        }
    }
    require(!table.sources.empty(), where + " lists no source");
    require(std::any_of(table.sources.begin(), table.sources.end(), [](const NoiseSource& s) { return s.pumped; }),
            where + ".pump lists no source");
    table.present = true;
    return table;
}

}  // namespace

Parameters Parameters::parse(const std::string& text) {
    Json root;
    try {
        root = Json::parse(text);
    } catch (const JsonError& error) {
        throw ParameterError(error.what());
    }
    try {
        Parameters p;
        require(root.kind == Json::Kind::object, "the parameter file is not a JSON object");
        p.source = root.at("source", "parameters").as_string("source");
        p.corner = root.at("corner", "parameters").as_string("corner");
        require(!p.source.empty() && !p.corner.empty(), "source and corner must not be empty");
        p.reference_hz = positive(root, "reference_hz", "parameters");

        // read the ring table
        const Json& ring = root.at("ring", "parameters");
        std::vector<double> bands = ring.at("bands", "ring").as_numbers("ring.bands");
        require(bands.size() == 32, "ring.bands must list the 32 bands");
        for (size_t i = 0; i < bands.size(); ++i) require(bands[i] == static_cast<double>(i), "ring.bands must be 0 to 31 in order");
        p.ring.vctrl = ring.at("vctrl_v", "ring").as_numbers("ring.vctrl_v");
        require_increasing(p.ring.vctrl, "ring.vctrl_v");
        p.ring.frequency = ring.at("frequency_hz", "ring").as_matrix("ring.frequency_hz");
        require_shape(p.ring.frequency, bands.size(), p.ring.vctrl.size(), "ring.frequency_hz");
        for (size_t b = 0; b < p.ring.frequency.size(); ++b)
            for (size_t i = 1; i < p.ring.vctrl.size(); ++i)
                require(p.ring.frequency[b][i] >= p.ring.frequency[b][i - 1],
                        "ring.frequency_hz of band " + std::to_string(b) + " falls with vctrl");

        // read the pump currents
        const Json& pump = root.at("pump", "parameters");
        p.pump.unit = positive(pump, "unit_a", "pump");
        p.pump.vctrl = pump.at("vctrl_v", "pump").as_numbers("pump.vctrl_v");
        require_increasing(p.pump.vctrl, "pump.vctrl_v");
        require(p.pump.vctrl.front() > 0 && p.pump.vctrl.back() < pump_ceiling_v, "pump.vctrl_v must lie inside 0 to 1.2 V");
        p.pump.codes = pump.at("codes", "pump").as_numbers("pump.codes");
        require(!p.pump.codes.empty(), "pump.codes is empty");
        for (size_t i = 0; i < p.pump.codes.size(); ++i) {
            require(p.pump.codes[i] >= 1 && p.pump.codes[i] <= 31, "pump.codes must lie in 1 to 31");
            require(i == 0 || p.pump.codes[i] > p.pump.codes[i - 1], "pump.codes must increase strictly");
        }
        p.pump.up = pump.at("up_a", "pump").as_matrix("pump.up_a");
        p.pump.down = pump.at("down_a", "pump").as_matrix("pump.down_a");
        require_shape(p.pump.up, p.pump.codes.size(), p.pump.vctrl.size(), "pump.up_a");
        require_shape(p.pump.down, p.pump.codes.size(), p.pump.vctrl.size(), "pump.down_a");
        p.pump.leakage = pump.at("leakage_a", "pump").as_number("pump.leakage_a");
        p.pump.balance = pump.at("balance_s", "pump").as_numbers("pump.balance_s");
        require(p.pump.balance.size() == p.pump.vctrl.size(), "pump.balance_s needs one value for each pump.vctrl_v");
        for (double value : p.pump.balance)
            require(std::isfinite(value) && std::fabs(value) < 1e-9, "pump.balance_s holds a value beyond 1 ns");

        // read the detector timing
        const Json& detector = root.at("detector", "parameters");
        p.reset_overlap = not_negative(detector, "reset_overlap_s", "detector");
        p.window = positive(detector, "window_s", "detector");
        p.timeout = positive(detector, "timeout_s", "detector");

        // read the filter
        const Json& filter = root.at("filter", "parameters");
        p.r1 = positive(filter, "r1_ohm", "filter");
        p.c1 = positive(filter, "c1_f", "filter");
        p.c2 = positive(filter, "c2_f", "filter");

        // read the forced levels
        const Json& force = root.at("force_v", "parameters");
        p.force_lo = positive(force, "lo", "force_v");
        p.force_mid = positive(force, "mid", "force_v");
        p.force_hi = positive(force, "hi", "force_v");
        require(p.force_lo < p.force_mid && p.force_mid < p.force_hi, "force_v must be lo < mid < hi");
        if (force.has("settle_tau_s")) p.force_tau = not_negative(force, "settle_tau_s", "force_v");

        // read the divider and start-up
        p.restart_residual = not_negative(root.at("divider", "parameters"), "restart_residual_s", "divider");
        const Json& start = root.at("start", "parameters");
        p.bias_delay = not_negative(start, "bias_delay_s", "start");
        p.rail_tau = positive(start, "rail_tau_s", "start");
        p.rail_ok_delay = not_negative(start, "rail_ok_delay_s", "start");

        // read the supply and rail_ok, each field optional
        SupplyParameters& supply = p.supply;
        supply.rail_ok_rise = p.rail_ok_delay;
        if (root.has("supply")) {
            const Json& section = root.at("supply", "parameters");
            require(section.kind == Json::Kind::object, "supply is not an object");
            auto take = [&section](const char* key, double& value, bool zero_allowed) {
                if (!section.has(key)) return;
                value = zero_allowed ? not_negative(section, key, "supply") : positive(section, key, "supply");
            };
            take("vdd33_v", supply.vdd33, false);
            take("setpoint_v", supply.setpoint, false);
            take("headroom_v", supply.headroom, true);
            take("bias_vdd33_v", supply.bias_vdd33, false);
            take("ring_share", supply.ring_share, false);
            take("rail_ok_share", supply.rail_ok_share, false);
            take("rail_ok_rise_s", supply.rail_ok_rise, true);
            require(supply.ring_share < 1 && supply.rail_ok_share < 1, "supply shares must lie below 1");
            require(supply.bias_vdd33 < supply.vdd33 && supply.setpoint + supply.headroom <= supply.vdd33,
                    "supply.vdd33_v must run the bias cell and reach the setpoint");
        }

        // read the noise densities, which only the noise command needs
        if (root.has("noise")) {
            const Json& noise = root.at("noise", "parameters");
            require(noise.kind == Json::Kind::object && !noise.members.empty(), "noise holds no ratio");
            for (const auto& [key, table] : noise.members) {
                int ratio = 0;
                try {
                    size_t used = 0;
                    ratio = std::stoi(key, &used);
                    require(used == key.size(), "noise." + key + " is not a ratio");
                } catch (const std::logic_error&) {
                    throw ParameterError("noise." + key + " is not a ratio");
                }
                p.noise[ratio] = noise_table(table, "noise." + key);
            }
        }
        return p;
    } catch (const JsonError& error) {
        throw ParameterError(error.what());
    }
}

Parameters Parameters::load(const std::string& path) {
    std::ifstream stream(path);
    if (!stream) throw ParameterError("cannot read the parameter file " + path);
    std::stringstream text;
    text << stream.rdbuf();
    try {
        return parse(text.str());
    } catch (const ParameterError& error) {
        throw ParameterError(path + ": " + error.what());
    }
}

}  // namespace pll
