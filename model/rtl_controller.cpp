// Verilated pll_ctrl

#include <memory>

#include "Vpll_ctrl.h"
#include "controller.hpp"
#include "verilated.h"

namespace pll {

namespace {

class RtlController : public Controller {
public:
    RtlController(int reset_values, unsigned seed) : context_(new VerilatedContext) {
        context_->randReset(reset_values);
        context_->randSeed(static_cast<int>(seed));
        top_.reset(new Vpll_ctrl(context_.get(), "pll_ctrl"));

        // Verilator resets a flop only on an edge of its reset, and a reset synchroniser that
        // starts at 0 gives none. Clock both domains once with por_n low, as the cells' level
        // reset would act, so that no start value survives.
        top_->por_n = 1;
        top_->ref_lost = 1;
        top_->eval();
        top_->por_n = 0;
        top_->eval();
        for (int level : {1, 0}) {
            top_->ref_clk = level;
            top_->cnt_clk = level;
            top_->eval();
        }
    }

    ~RtlController() override { top_->final(); }

    ControllerOutputs evaluate(const ControllerInputs& in) override {
        top_->ref_clk = in.ref_clk;
        top_->cnt_clk = in.cnt_clk;
        top_->por_n = in.por_n;
        top_->rail_ok = in.rail_ok;
        top_->early = in.early;
        top_->late = in.late;
        top_->ref_lost = in.ref_lost;
        top_->addr = in.addr & 0xf;
        top_->wdata = in.wdata & 0xff;
        top_->we = in.we;
        top_->eval();

        ControllerOutputs out;
        out.rdata = top_->rdata;
        out.bias_en = top_->bias_en;
        out.reg_en = top_->reg_en;
        out.reg_fast = top_->reg_fast;
        out.pump_en = top_->pump_en;
        out.rst = top_->rst;
        out.force_level = top_->force_level;
        out.trim = top_->trim;
        out.band = top_->band;
        out.div_sel = top_->div_sel;
        out.div_sync = top_->div_sync;
        out.out_en = top_->out_en;
        out.locked = top_->locked;
        out.cal_fail = top_->cal_fail;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vpll_ctrl> top_;
};

}  // namespace

std::unique_ptr<Controller> make_rtl_controller(int reset_values, unsigned seed) {
    return std::make_unique<RtlController>(reset_values, seed);
}

}  // namespace pll
