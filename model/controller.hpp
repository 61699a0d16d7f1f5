// Controller seen from the loop
#pragma once

#include <memory>
#include <string>

namespace pll {

struct ControllerInputs {
    bool ref_clk = false;
    bool cnt_clk = false;
    bool por_n = false;
    bool rail_ok = false;
    bool early = false;
    bool late = false;
    bool ref_lost = true;
    unsigned addr = 0;
    unsigned wdata = 0;
    bool we = false;
};

struct ControllerOutputs {
    unsigned rdata = 0;
    bool bias_en = false;
    bool reg_en = false;
    bool reg_fast = false;
    bool pump_en = false;
    bool rst = false;
    unsigned force_level = 0;
    unsigned trim = 0;
    unsigned band = 0;
    unsigned div_sel = 2;
    bool div_sync = false;
    bool out_en = false;
    bool locked = false;
    bool cal_fail = false;

    bool operator==(const ControllerOutputs& other) const;
    bool operator!=(const ControllerOutputs& other) const { return !(*this == other); }
};

class Controller {
public:
    virtual ~Controller() = default;
    // apply every input, settle the logic and return its outputs
    virtual ControllerOutputs evaluate(const ControllerInputs& inputs) = 0;
};

// Verilated pll_ctrl; reset_values 0 (zeros), 1 (ones) or 2 (random with the seed) for the state before reset
std::unique_ptr<Controller> make_rtl_controller(int reset_values = 0, unsigned seed = 1);

}  // namespace pll
