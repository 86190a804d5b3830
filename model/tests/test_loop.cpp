#include <algorithm>

#include "check.h"
#include "linear.h"
#include "runs.h"

using namespace hoira;

namespace {

Params synthetic() { return load_params(check::data("synthetic.params")); }

// matched pump, no leak, no offset
Params clean() {
    Params p = synthetic();
    p.cp_up_a = p.cp_dn_a = 100e-6;
    p.cp_leak_a = 0;
    p.pfd_offset_s = 0;
    return p;
}

LogicOutputs held(unsigned band, unsigned p) {
    LogicOutputs out;
    out.band = band;
    out.p = p;
    out.hold = out.preset = false;
    out.en = true;
    out.st = false;
    out.sel = true;
    out.win = false;
    return out;
}

double min_pulse(const Loop &loop, double after) {
    double shortest = 1;
    for (int k = 0; k < 4; ++k) {
        const auto &edges = loop.output_edges(k);
        for (size_t i = 1; i < edges.size(); ++i)
            if (edges[i - 1].t >= after)
                shortest = std::min(shortest, edges[i].t - edges[i - 1].t);
    }
    return shortest;
}

}

TEST(loop_event_model_matches_sampled_linear_loop) {
    Params p = clean();
    LockPoint point = lock_point_in_band(p, 10, 19, 1);
    StepSetup setup;
    setup.band = 19;
    setup.vd_v = point.vd_v;
    setup.phase_s = 30e-12;
    setup.cycles = 80;
    StepResult events = run_step(p, setup);
    auto linear = LinearLoop(p, 1, point.icp_a, point.kvco_hz_v, 10).step_errors(30e-12, 80);
    double sum = 0, peak = 0;
    for (size_t k = 0; k < 80; ++k) {
        double d = events.errors[k].error_s - linear[k];
        sum += d * d;
        peak = std::max(peak, std::fabs(linear[k] - 30e-12));
    }
    check::within(std::sqrt(sum / 80) / 30e-12, 0, 0.02, "rms difference as a share of the step");
    check::that(peak > 30e-12, "the response overshoots zero (a real transient)");
}

TEST(loop_takes_the_pump_codes_own_r1) {
    Params p = clean();
    StepSetup setup;
    setup.band = 19;
    setup.vd_v = lock_point_in_band(p, 10, 19, 0).vd_v;
    setup.phase_s = 30e-12;
    setup.icp = 0;
    setup.cycles = 40;
    StepResult switched = run_step(p, setup);
    Params fixed = p;
    fixed.lpf_r1_ohm.fill(p.lpf_r1_ohm[0]);
    StepResult same = run_step(fixed, setup);
    fixed.lpf_r1_ohm.fill(p.lpf_r1_ohm[1]);
    StepResult other = run_step(fixed, setup);
    double equal = 0, apart = 0;
    for (size_t k = 0; k < 40; ++k) {
        equal = std::max(equal, std::fabs(switched.errors[k].error_s - same.errors[k].error_s));
        apart = std::max(apart, std::fabs(switched.errors[k].error_s - other.errors[k].error_s));
    }
    check::that(equal < 1e-18, "code 00 runs on code 00's R1");
    check::that(apart > 1e-12, "and not on code 01's");
}

TEST(loop_settles_after_a_step) {
    Params p = synthetic();
    StepSetup setup;
    setup.band = 19;
    setup.vd_v = lock_point_in_band(p, 10, 19, 1).vd_v;
    setup.cycles = 150;
    StepResult r = run_step(p, setup);
    check::that(r.errors.size() == 150, "150 detector cycles");
    check::near(r.errors[0].error_s, 0.35e-9, 1e-3, "the first error is the step");
    check::that(r.errors[1].error_s < r.errors[0].error_s, "the reference ahead: the error shrinks at once");
    check::that(r.settled, "the lock check accepts it");
}

TEST(loop_with_the_pump_reversed_fails_the_lock_check) {
    // up lowers vd, dn raises it
    Params p = synthetic();
    p.cp_up_a = -p.cp_up_a;
    p.cp_dn_a = -p.cp_dn_a;
    p.cp_leak_a = -p.cp_leak_a;
    StepSetup setup;
    setup.band = 19;
    setup.vd_v = lock_point_in_band(synthetic(), 10, 19, 1).vd_v;
    setup.cycles = 150;
    StepResult r = run_step(p, setup);
    check::that(!r.settled, "the lock check refuses it");
    double worst = 0;
    for (const auto &e : r.errors)
        worst = std::max(worst, std::fabs(e.error_s));
    check::that(worst > 1e-9, "the error runs away");
    check::that(!LinearLoop(p, 1, -100e-6, 120e6, 10).stable(), "the linear loop calls it unstable");
}

TEST(detector_flags_errors_beyond_the_window) {
    Params p = synthetic();
    double vd = lock_point_in_band(p, 10, 19, 1).vd_v;
    for (double step : {1.5e-9, 0.5e-9}) {
        for (bool win : {false, true}) {
            LogicOutputs out = held(19, 10);
            out.win = win;
            Loop loop(p, 3, std::make_unique<FixedLogic>(out));
            loop.start_in_lock(vd, 10e-9 + step);
            loop.start_reference(10e-9);
            loop.run_until([](const Loop &l) { return l.ref_rises().size() >= 2; }, 1e-6);
            bool expect = step > (win ? p.pfd_win1_s : p.pfd_win0_s);
            check::that(loop.pe() == expect, std::to_string(step * 1e9) + " ns step, win " +
                                                 std::to_string(win) + ": pe " + std::to_string(expect));
        }
    }
}

TEST(output_gate_switches_without_short_pulses) {
    Params p = synthetic();
    double vd = lock_point_in_band(p, 10, 19, 1).vd_v;
    LogicOutputs out = held(19, 10);
    out.en = false;
    auto fixed = std::make_unique<FixedLogic>(out);
    FixedLogic *logic = fixed.get();
    Loop loop(p, 5, std::move(fixed));
    loop.set_filter_state({vd, vd, vd});
    loop.record_outputs(true);
    loop.set_reset(true);
    loop.run_for(20e-9);
    check::that(loop.gate().enb && loop.gate().ack, "bypass after reset with sel = 1");

    out.sel = false;
    logic->set(out);
    loop.refresh_logic();
    double t_sel = loop.time();
    loop.run_until([](const Loop &l) { return !l.gate().ack; }, t_sel + 100e-9);
    GateState g = loop.gate();
    check::that(!g.enb && g.ena[0] && g.ena[1] && g.ena[2] && g.ena[3] && !g.ack, "all four on the pll, ack = 0");
    check::that(loop.time() - t_sel < 12e-9, "the switch to the pll takes under 12 ns");
    loop.run_for(20e-9);

    out.sel = true;
    logic->set(out);
    loop.refresh_logic();
    t_sel = loop.time();
    loop.run_until([](const Loop &l) { return l.gate().ack; }, t_sel + 100e-9);
    check::that(loop.gate().enb && loop.time() - t_sel < 12e-9, "back on bypass within 12 ns");
    loop.run_for(10e-9);
    check::that(min_pulse(loop, 0) >= 0.8e-9, "no pulse under 0.8 ns through both switches");

    // stopped phase, dropped by the timer
    out.sel = false;
    logic->set(out);
    loop.refresh_logic();
    loop.run_for(40e-9);
    double start = loop.time();
    out.st = true;
    logic->set(out);
    loop.refresh_logic();
    loop.run_for(0.3e-9);
    out.sel = true;
    logic->set(out);
    loop.refresh_logic();
    t_sel = loop.time();
    loop.run_until([](const Loop &l) { return l.gate().ack; }, t_sel + 100e-9);
    check::that(loop.gate().ack && loop.gate().timer_expired, "bypass reached through the timer");
    check::within(loop.time() - t_sel, 13e-9 + 3e-9, 3.1e-9, "after the timer and two bypass falls");
    loop.run_for(10e-9);
    check::that(min_pulse(loop, start - 5e-9) >= 0.8e-9, "no pulse under 0.8 ns with the phase stopped");
}
