#include "runs.h"

#include <algorithm>
#include <cmath>
#include <random>
#include <stdexcept>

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

LossTimes loss_times(const std::vector<LossSample> &samples, double miss_s, double period_s,
                     double f_locked_hz, const GateTiming &timing) {
    if (!(period_s > 0) || !std::isfinite(miss_s) || !(f_locked_hz > 0) || !(timing.bypass_period_s > 0))
        throw std::invalid_argument("loss times: period, miss, locked frequency or bypass period not valid");
    LossTimes times;
    double done = -1, last = -INFINITY, lowest = f_locked_hz;
    auto since = [&](double t) { return (t - miss_s) / period_s; };
    for (const LossSample &s : samples) {
        if (!std::isfinite(s.t) || !std::isfinite(s.f_hz) || s.t < last)
            throw std::invalid_argument("loss times: samples out of order or not finite");
        last = s.t;
        if (s.t < miss_s - period_s) {
            if (s.hold || s.sel || s.lor)
                throw std::invalid_argument("loss times: the loop was not locked before the missing edge");
            continue;
        }
        if (times.park < 0 && s.hold && !s.lor)
            times.park = since(s.t);
        if (times.lor < 0 && s.lor)
            times.lor = since(s.t);
        if (times.sel < 0 && s.sel)
            times.sel = since(s.t);
        if (times.bypass < 0 && s.on_bypass) {
            times.bypass = since(s.t);
            done = bypass_pulse_end(s.t, timing);
            times.done = since(done);
        }
        if (s.t >= miss_s && (done < 0 || s.t <= done))
            lowest = std::min(lowest, s.f_hz);
    }
    if (times.done >= 0 && times.sel >= 0)
        times.gate_switch_s = (times.done - times.sel) * period_s;
    times.droop_hz = f_locked_hz - lowest;
    return times;
}

double bypass_pulse_end(double enb_rise_s, const GateTiming &timing) { return enb_rise_s + timing.bypass_period_s; }

LossResult run_loss(const Params &params, const LossSetup &setup, const LogicMaker &make_logic) {
    // the tuning is held flat beyond the grid, so the grid must reach where the pump takes vd
    if (params.vco_vd_v.front() > params.cp_vd_min_v + 1e-4 || params.vco_vd_v.back() < params.cp_vd_max_v - 1e-4)
        throw std::runtime_error("loss of reference: the tuning grid does not reach the pump's compliance limits");
    double period = 1 / params.f_ref_hz;
    LossResult result;
    result.locked = true;
    auto later = [](double a, double b) { return a < 0 || b < 0 ? -1.0 : std::max(a, b); };
    for (int phase = 0; phase < setup.phases; ++phase) {
        uint64_t seed = setup.seed + 7919u * uint64_t(phase);
        std::mt19937_64 random(seed);
        std::uniform_real_distribution<double> unit(0, 1);
        Loop loop(params, seed, make_logic(seed));
        GateTiming timing;
        timing.bypass_first_rise_s = unit(random) * timing.bypass_period_s;
        loop.set_gate_timing(timing);

        loop.set_reset(false);
        loop.set_config(config_for(Mode::integer, setup.n, setup.icp));
        loop.run_for(100e-9);
        loop.set_reset(true);
        double release = loop.time();
        loop.run_until([](const Loop &l) { return l.logic().lock || l.logic().cal_fail; }, release + setup.lock_limit_s);
        if (!loop.logic().lock) {
            result.locked = false;
            return result;
        }

        // settle, then stop after a reference rise at a random point of the period
        loop.run_for(2e-6 + unit(random) * 1e-6);
        double f_locked = loop.oscillator_hz();
        size_t rises = loop.ref_rises().size();
        loop.run_until([rises](const Loop &l) { return l.ref_rises().size() > rises; }, loop.time() + 2 * period);
        loop.run_for(unit(random) * period);
        double miss = loop.ref_rises().back() + period;
        loop.stop_reference();

        std::vector<LossSample> samples;
        auto note = [&samples](const Loop &l) {
            GateState g = l.gate();
            bool bypass = g.enb && !g.ena[0] && !g.ena[1] && !g.ena[2] && !g.ena[3];
            samples.push_back({l.time(), l.logic().hold, l.logic().lor, l.logic().sel, bypass, l.oscillator_hz()});
        };
        note(loop);
        loop.on_event([&note](const Loop &l, Event) { note(l); });
        double end = miss + setup.after_s;
        loop.run_until([&samples](const Loop &) { return samples.back().on_bypass; }, end);
        loop.run_for(timing.bypass_period_s);
        loop.on_event(nullptr);

        LossTimes t = loss_times(samples, miss, period, f_locked, timing);
        if (t.done >= 0 && t.sel >= 0)
            t.done = std::max(t.done, t.sel + setup.gate_s / period);
        LossTimes &w = result.worst;
        if (phase == 0) {
            w = t;
        } else {
            w.park = later(w.park, t.park);
            w.lor = later(w.lor, t.lor);
            w.sel = later(w.sel, t.sel);
            w.bypass = later(w.bypass, t.bypass);
            w.done = later(w.done, t.done);
            w.gate_switch_s = later(w.gate_switch_s, t.gate_switch_s);
            w.droop_hz = std::max(w.droop_hz, t.droop_hz);
        }
        ++result.phases;
    }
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
