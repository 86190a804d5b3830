#include "runs.h"

#include <cmath>

namespace hoira {

StepResult run_step(const Params &params, const StepSetup &setup) {
    LogicOutputs held;
    held.band = setup.band;
    held.p = setup.n;
    held.hold = held.preset = false;
    held.win = false;
    held.sel = false;
    held.en = true;
    held.st = false;
    held.icp = setup.icp;
    held.lock = true;
    Loop loop(params, 1, std::make_unique<FixedLogic>(held));

    double period = 1 / params.f_ref_hz;
    double first_ref = 0.5 * period;
    loop.start_in_lock(setup.vd_v, first_ref + setup.phase_s);
    loop.start_reference(first_ref);
    loop.run_until([&](const Loop &l) { return l.phase_errors().size() >= setup.cycles; },
                   first_ref + (setup.cycles + 2) * period);

    StepResult result;
    result.errors = loop.phase_errors();
    if (result.errors.size() > setup.cycles)
        result.errors.resize(setup.cycles);
    result.vd_final_v = loop.vd();
    result.settled = phase_settled(result.errors, 10, 100e-12);
    return result;
}

LockResult run_cold_start(const Params &params, const LockSetup &setup) {
    Loop loop(params, setup.seed);
    loop.set_reset(false);
    loop.set_config(config_for(setup.mode, setup.n, setup.icp));
    loop.run_for(setup.reset_s);
    loop.set_reset(true);
    double release = loop.time();
    loop.run_until([](const Loop &l) { return l.logic().lock || l.logic().cal_fail; },
                   release + setup.limit_s);

    LockResult result;
    result.locked = loop.logic().lock;
    result.cal_fail = loop.logic().cal_fail;
    result.cfg_err = loop.logic().cfg_err;
    result.lock_time_s = result.locked ? loop.time() - release : setup.limit_s;
    result.band = loop.logic().band;
    result.vd_v = loop.vd();
    result.f_hz = loop.oscillator_hz();
    result.events = loop.event_count();
    return result;
}

SearchResult run_search(const Params &params, const LockSetup &setup) {
    Loop loop(params, setup.seed);
    loop.set_reset(false);
    loop.set_config(config_for(setup.mode, setup.n, setup.icp));
    loop.run_for(setup.reset_s);
    loop.set_reset(true);
    double release = loop.time();

    SearchResult result;
    auto ended = [&](const Loop &l) {
        const LogicOutputs &out = l.logic();
        if (!out.st && (result.visited.empty() || result.visited.back() != out.band))
            result.visited.push_back(out.band);
        return (!out.st && !out.preset) || out.cal_fail;
    };
    result.done = loop.run_until(ended, release + setup.limit_s);
    result.cal_fail = loop.logic().cal_fail;
    result.band = loop.logic().band;
    result.time_s = loop.time() - release;
    return result;
}

}
