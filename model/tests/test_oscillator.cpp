#include "check.h"
#include "loop.h"

using namespace hoira;

namespace {

LogicOutputs held(unsigned band, unsigned p, bool pump) {
    LogicOutputs out;
    out.band = band;
    out.p = p;
    out.hold = out.preset = false;
    out.en = pump;
    out.st = false;
    out.sel = true;
    return out;
}

struct Bench {
    Params params = load_params(check::data("synthetic.params"));
    FixedLogic *logic;
    std::unique_ptr<Loop> loop;

    Bench(unsigned band, unsigned p, bool pump) {
        auto fixed = std::make_unique<FixedLogic>(held(band, p, pump));
        logic = fixed.get();
        loop = std::make_unique<Loop>(params, 7, std::move(fixed));
    }

    void set(const LogicOutputs &out) {
        logic->set(out);
        loop->refresh_logic();
    }
};

}

TEST(oscillator_constant_vd_gives_f_t) {
    Bench b(20, 10, false);
    b.loop->set_filter_state({0.13, 0.13, 0.13});
    double f = b.loop->tuning().f(20, 0.13);
    b.loop->run_for(50e-9);
    double c0 = b.loop->oscillator_cycles(), t0 = b.loop->time();
    b.loop->run_for(733.3e-9);
    check::near(b.loop->oscillator_cycles() - c0, f * (b.loop->time() - t0), 1e-9, "phase = f t");
    const auto &rises = b.loop->fb_rises();
    check::that(rises.size() > 20, "divider running");
    check::near(rises.back() - rises[rises.size() - 11], 10 * 10 / f, 1e-9, "ten divider periods = 10 N / f");
}

TEST(oscillator_frequency_step_gives_f_t) {
    Bench b(24, 9, false);
    b.loop->set_filter_state({-0.25, -0.25, -0.25});
    double f1 = b.loop->tuning().f(24, -0.25), f2 = b.loop->tuning().f(24, 0.35);
    b.loop->run_for(101e-9);
    double c0 = b.loop->oscillator_cycles(), t0 = b.loop->time();
    b.loop->run_for(37.7e-9);
    double t1 = b.loop->time();
    double before = b.loop->fb_rises().back();
    b.loop->set_filter_state({0.35, 0.35, 0.35});
    size_t count = b.loop->fb_rises().size();
    b.loop->run_for(211.1e-9);
    double t2 = b.loop->time();
    check::near(b.loop->oscillator_cycles() - c0, f1 * (t1 - t0) + f2 * (t2 - t1), 1e-9,
                "phase = f1 t1 + f2 (t2 - t1)");

    double delay = b.params.div_delay_s;
    double done = f1 * (t1 - (before - delay));
    double expected = t1 + (9 - done) / f2 + delay;
    check::near(b.loop->fb_rises()[count] - t1, expected - t1, 1e-9, "first divider rise after the step");
    check::that(f2 > 1.1 * f1, "the step is a real one");
}

TEST(divider_high_two_periods_and_ratio_latency) {
    Bench b(20, 10, false);
    b.loop->set_filter_state({0, 0, 0});
    double f = b.loop->tuning().f(20, 0);
    b.loop->run_until([](const Loop &l) { return l.fb_rises().size() >= 3; }, 1e-6);
    double rise = b.loop->time();
    b.loop->run_until([](const Loop &l) { return !l.fb(); }, 1e-6);
    check::near(b.loop->time() - rise, 2 / f, 1e-9, "fb high for two oscillator periods");

    // p changes just after the fifth rise
    b.loop->run_until([](const Loop &l) { return l.fb_rises().size() >= 5; }, 1e-6);
    LogicOutputs out = held(20, 10, false);
    out.p = 13;
    b.set(out);
    b.loop->run_until([](const Loop &l) { return l.fb_rises().size() >= 8; }, 2e-6);
    const auto &r = b.loop->fb_rises();
    check::near(r[5] - r[4], 10 / f, 1e-9, "the period after the write keeps the old ratio");
    check::near(r[6] - r[5], 13 / f, 1e-9, "the next period has the new ratio");
    check::near(r[7] - r[6], 13 / f, 1e-9, "and keeps it");
}

TEST(oscillator_holds_phase_while_stopped) {
    Bench b(20, 10, false);
    b.loop->run_for(40e-9);
    LogicOutputs out = held(20, 10, false);
    out.st = true;
    b.set(out);
    double c0 = b.loop->oscillator_cycles();
    size_t rises = b.loop->fb_rises().size();
    b.loop->run_for(300e-9);
    check::that(b.loop->oscillator_cycles() == c0 && b.loop->fb_rises().size() <= rises + 1,
                "no phase and no divider edge while st = 1");
    out.st = false;
    b.set(out);
    b.loop->run_for(100e-9);
    check::near(b.loop->oscillator_cycles() - c0, b.loop->tuning().f(20, 0) * 100e-9, 1e-9, "restarts at st falling");
}

TEST(oscillator_runs_at_compliance_without_reference) {
    Bench b(19, 10, true);
    double vd = -0.0439924;
    b.loop->start_in_lock(vd, 10e-9);
    b.loop->start_reference(10e-9);
    b.loop->run_for(200e-9);
    b.loop->stop_reference();
    b.loop->run_for(600e-9);
    check::that(b.loop->dn() && !b.loop->up(), "dn stays on with the reference gone");
    check::within(b.loop->vd(), b.params.cp_vd_min_v, 0.01, "vd at the pump's lower limit");
    size_t before = b.loop->fb_rises().size();
    b.loop->run_for(200e-9);
    double f = b.loop->tuning().f(19, b.params.cp_vd_min_v);
    check::within(double(b.loop->fb_rises().size() - before), 200e-9 * f / 10, 1.0,
                  "the divider keeps running at f(band, cp_vd_min_v) / N");
}
