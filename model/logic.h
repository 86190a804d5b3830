#pragma once

#include <cstdint>
#include <memory>

namespace hoira {

struct LogicInputs {
    bool ref = false;
    bool fb = false;
    bool rst_n = false;
    bool pe = false;
    bool dn = false;
    bool ack = false;
    bool cfg_wr = false;
    unsigned cfg_mode = 0;
    unsigned cfg_nint = 10;
    unsigned cfg_frac = 0;
    unsigned cfg_icp = 1;
};

struct LogicOutputs {
    unsigned band = 32;
    unsigned p = 10;
    bool hold = true;
    bool preset = true;
    bool win = false;
    bool sel = true;
    bool en = false;
    bool st = true;
    unsigned icp = 1;
    bool lock = false;
    bool cal_fail = false;
    bool lor = false;
    bool cfg_err = false;
};

bool operator==(const LogicOutputs &a, const LogicOutputs &b);
inline bool operator!=(const LogicOutputs &a, const LogicOutputs &b) { return !(a == b); }

enum class Mode : unsigned { integer = 0, fractional = 1, bypass = 2, refused = 3 };

// zero delay
class Logic {
public:
    virtual ~Logic() = default;
    virtual void apply(const LogicInputs &in) = 0;
    virtual LogicOutputs outputs() const = 0;
};

// seed sets the power-up state
std::unique_ptr<Logic> make_verilated_logic(uint64_t seed);

// outputs held by the caller
class FixedLogic : public Logic {
public:
    explicit FixedLogic(const LogicOutputs &out) : out_(out) {}
    void apply(const LogicInputs &) override {}
    LogicOutputs outputs() const override { return out_; }
    void set(const LogicOutputs &out) { out_ = out; }

private:
    LogicOutputs out_;
};

}
