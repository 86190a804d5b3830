#include <memory>

#include "Vhoira_ctrl.h"
#include "loop.h"
#include "verilated.h"

namespace hoira {

namespace {

class VerilatedLogic : public Logic {
public:
    explicit VerilatedLogic(uint64_t seed) : context_(new VerilatedContext) {
        // power-up state from the seed (built with x-initial unique)
        context_->randReset(2);
        context_->randSeed(int(seed % 2147483647u) + 1);
        top_.reset(new Vhoira_ctrl{context_.get()});

        // verilator acts on an asynchronous reset only at its edge, so rst_n starts high with two
        // clock edges a domain and the loop's first rst_n = 0 is a falling edge
        top_->rst_n = 1;
        for (int edge = 0; edge < 4; edge++) {
            top_->ref = edge & 1;
            top_->fb = edge & 1;
            top_->eval();
        }
    }

    ~VerilatedLogic() override { top_->final(); }

    void apply(const LogicInputs &in) override {
        top_->ref = in.ref;
        top_->fb = in.fb;
        top_->rst_n = in.rst_n;
        top_->pe = in.pe;
        top_->dn = in.dn;
        top_->ack = in.ack;
        top_->cfg_wr = in.cfg_wr;
        top_->cfg_mode = in.cfg_mode & 3u;
        top_->cfg_nint = in.cfg_nint & 15u;
        top_->cfg_frac = in.cfg_frac & 0xFFFFu;
        top_->cfg_icp = in.cfg_icp & 3u;
        top_->eval();
    }

    LogicOutputs outputs() const override {
        LogicOutputs out;
        out.band = top_->band;
        out.p = top_->p;
        out.hold = top_->hold;
        out.preset = top_->preset;
        out.win = top_->win;
        out.sel = top_->sel;
        out.en = top_->en;
        out.st = top_->st;
        out.icp = top_->icp;
        out.lock = top_->lock;
        out.cal_fail = top_->cal_fail;
        out.lor = top_->lor;
        out.cfg_err = top_->cfg_err;
        return out;
    }

private:
    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vhoira_ctrl> top_;
};

}

std::unique_ptr<Logic> make_verilated_logic(uint64_t seed) {
    return std::make_unique<VerilatedLogic>(seed);
}

Loop::Loop(const Params &params, uint64_t seed) : Loop(params, seed, make_verilated_logic(seed)) {}

}
