#pragma once

#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

#include "loop.h"

namespace hoira {

// logic held in lock at p = n, the reference phase_s ahead at the first edge
struct StepSetup {
    unsigned n = 10;
    double phase_s = 0.35e-9;
    double vd_v = 0;
    unsigned band = 32;
    unsigned icp = 1;
    size_t cycles = 40;
};

struct StepResult {
    std::vector<PhaseError> errors;
    double vd_final_v = 0;
    bool settled = false;              // the last 10 errors within 100 ps
};

StepResult run_step(const Params &params, const StepSetup &setup);

struct LockSetup {
    Mode mode = Mode::integer;
    double n = 10;
    unsigned icp = 1;
    double reset_s = 100e-9;
    double limit_s = 40e-6;            // simulated time after the release
    uint64_t seed = 1;
};

struct LockResult {
    bool locked = false;
    bool cal_fail = false;
    bool cfg_err = false;
    double lock_time_s = 0;            // from release, or limit_s without lock
    unsigned band = 0;
    double vd_v = 0;
    double f_hz = 0;
    uint64_t events = 0;
};

LockResult run_cold_start(const Params &params, const LockSetup &setup);

// integer lock, then the reference stops at a random phase, once for each seed
struct LossSetup {
    unsigned n = 10;
    unsigned icp = 1;
    int phases = 8;
    uint64_t seed = 1;
    double lock_limit_s = 60e-6;
    double after_s = 10e-6;            // simulated time allowed after the first missing edge
    double gate_s = 0;                 // least time from sel to done, for a gate slower than the model's
};

// times from the first missing reference edge, in reference periods
struct LossTimes {
    double park = -1;                  // hold rises with lor low
    double lor = -1;
    double sel = -1;
    double bypass = -1;                // gate wholly on bypass
    double done = -1;                  // end of the first full bypass pulse on every output
    double gate_switch_s = -1;         // sel to done through the behavioural gate
    double droop_hz = 0;               // largest fall of the oscillator below its locked frequency
};

struct LossResult {
    bool locked = false;
    int phases = 0;
    LossTimes worst;                   // each time at its worst phase
};

using LogicMaker = std::function<std::unique_ptr<Logic>(uint64_t seed)>;

LossResult run_loss(const Params &params, const LossSetup &setup, const LogicMaker &make_logic = make_verilated_logic);

// enb rises on a falling bypass edge, so the first full bypass pulse ends one bypass period later
double bypass_pulse_end(double enb_rise_s, const GateTiming &timing);

// state after each event
struct LossSample {
    double t;
    bool hold, lor, sel, on_bypass;
    double f_hz;
};

// from samples in time order, the loop locked at f_locked_hz before miss_s; throws
// std::invalid_argument on samples out of order, a hold already high or values that are not finite
LossTimes loss_times(const std::vector<LossSample> &samples, double miss_s, double period_s,
                     double f_locked_hz, const GateTiming &timing);

// cold start until the band search ends, preset still applied
struct SearchResult {
    bool done = false;                 // acquire entered or cal_fail, within limit_s
    bool cal_fail = false;
    unsigned band = 0;
    double time_s = 0;                 // from release
    std::vector<unsigned> visited;     // codes the ring ran at, in order
};

SearchResult run_search(const Params &params, const LockSetup &setup);

}
