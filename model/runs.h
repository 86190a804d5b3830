#pragma once

#include <cstdint>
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
