#include <algorithm>
#include <array>
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <functional>
#include <map>
#include <random>
#include <string>
#include <vector>

#include "loop.h"
#include "measure.h"
#include "runs.h"

using namespace hoira;
using bench::BypassClock;
using bench::never;

namespace {

constexpr double us = 1e-6;
constexpr double ns = 1e-9;

const std::vector<std::string> corners = {"tt", "ss_hot", "ff_cold"};
const std::vector<std::string> lock_sets = {"tt", "ss_hot", "ff_cold", "steps4"};

template <typename... Args>
std::string text(const char *format, Args... args) {
    char line[1024];
    std::snprintf(line, sizeof line, format, args...);
    return line;
}

uint64_t seed_of(const std::string &name) {
    // fnv-1a
    uint64_t hash = 1469598103934665603ull;
    for (char c : name)
        hash = (hash ^ uint8_t(c)) * 1099511628211ull;
    return hash;
}

double target_hz(const Params &params, const Config &c) {
    double n = c.nint + (c.mode == Mode::fractional ? c.frac / 65536.0 : 0.0);
    return n * params.f_ref_hz;
}

std::string n_name(const Config &c) {
    double n = c.nint + (c.mode == Mode::fractional ? c.frac / 65536.0 : 0.0);
    return c.mode == Mode::fractional ? text("N=%.2f", n) : text("N=%.1f", n);
}

// watched state, kept at each change
struct Snapshot {
    double t;
    LogicOutputs out;
    bool ack;
    bool enb;
    std::array<bool, 4> ena;
};

bool on_bypass(const Snapshot &s) { return s.enb && !s.ena[0] && !s.ena[1] && !s.ena[2] && !s.ena[3]; }
bool on_pll(const Snapshot &s) { return !s.enb && s.ena[0] && s.ena[1] && s.ena[2] && s.ena[3]; }

bool same(const Snapshot &a, const Snapshot &b, bool with_p) {
    LogicOutputs x = a.out, y = b.out;
    if (!with_p)
        x.p = y.p = 0;
    return x == y && a.ack == b.ack && a.enb == b.enb && a.ena == b.ena;
}

// frequency over four reference periods after sel falls
struct SelClear {
    double t0, cycles0;
    double t1 = -1, cycles1 = 0;
    double hz() const { return (cycles1 - cycles0) / (t1 - t0); }
};

class Run {
public:
    Run(const Params &params, uint64_t seed)
        : loop(params, seed), random(seed ^ 0x5bd1e995u), period(1 / params.f_ref_hz) {
        GateTiming timing;
        timing.bypass_first_rise_s = uniform() * timing.bypass_period_s;
        loop.set_gate_timing(timing);
        clock = {timing.bypass_first_rise_s, timing.bypass_period_s};
        loop.on_event([this](const Loop &, Event) { note(); });
        note();
    }

    double uniform() { return std::uniform_real_distribution<double>(0, 1)(random); }

    void note() {
        GateState g = loop.gate();
        Snapshot s{loop.time(), loop.logic(), g.ack, g.enb, g.ena};
        if (!trace.empty() && trace.back().out.sel && !s.out.sel)
            clears.push_back({s.t, loop.oscillator_cycles()});
        for (auto &c : clears)
            if (c.t1 < 0 && s.t >= c.t0 + 4 * period) {
                c.t1 = s.t;
                c.cycles1 = loop.oscillator_cycles();
            }
        if (trace.empty() || !same(trace.back(), s, watch_p))
            trace.push_back(s);
    }

    // rst_n starts high for three reference periods, because verilator acts on an asynchronous
    // reset only at its falling edge and the reset synchroniser passes that edge on only once
    // its clock has set it
    void power_up(bool reference) {
        loop.set_reset(true);
        loop.run_for(3 * period);
        if (!reference)
            loop.stop_reference();
        loop.set_reset(false);
        note();
    }

    void start(const Config &c, bool reference = true) {
        power_up(reference);
        loop.set_config(c);
        note();
        loop.run_for(100 * ns);
        reset_outputs = loop.logic();
        loop.set_reset(true);
        note();
        release = loop.time();
    }

    void write(const Config &c) {
        loop.set_config(c);
        loop.toggle_cfg_wr();
        note();
    }

    bool until(const std::function<bool(const Loop &)> &done, double limit) {
        return loop.run_until(done, limit);
    }

    bool until_lock(double limit) {
        return until([](const Loop &l) { return l.logic().lock || l.logic().cal_fail; }, limit) &&
               loop.logic().lock;
    }

    void next_reference_rise() {
        size_t n = loop.ref_rises().size();
        until([n](const Loop &l) { return l.ref_rises().size() > n; }, loop.time() + 3 * period);
    }

    // returns the first missing rise
    double stop_reference() {
        double last = loop.ref_rises().back();
        loop.stop_reference();
        return last + period;
    }

    double mean_hz(double span) {
        double c0 = loop.oscillator_cycles(), t0 = loop.time();
        loop.run_for(span);
        return (loop.oscillator_cycles() - c0) / (loop.time() - t0);
    }

    // first time at or after `from` where pred holds
    double first(double from, const std::function<bool(const Snapshot &)> &pred) const {
        auto it = std::upper_bound(trace.begin(), trace.end(), from,
                                   [](double t, const Snapshot &s) { return t < s.t; });
        if (it != trace.begin() && pred(*(it - 1)))
            return from;
        for (; it != trace.end(); ++it)
            if (pred(*it))
                return it->t;
        return never;
    }

    const Snapshot &at(double t) const {
        auto it = std::upper_bound(trace.begin(), trace.end(), t,
                                   [](double x, const Snapshot &s) { return x < s.t; });
        return it == trace.begin() ? trace.front() : *(it - 1);
    }

    // oscillator stopped with the outputs off bypass
    double stop_off_bypass(double from) const {
        for (size_t i = 1; i < trace.size(); ++i)
            if (trace[i].t >= from && !trace[i - 1].out.st && trace[i].out.st &&
                !(trace[i].ack && on_bypass(trace[i])))
                return trace[i].t;
        return never;
    }

    // sel low with lock low
    double pll_without_lock(double from) const {
        for (const Snapshot &s : trace)
            if (s.t >= from && !s.out.sel && !s.out.lock)
                return s.t;
        return never;
    }

    // latest first full bypass pulse of the four outputs
    double bypass_done() const {
        double done = 0;
        for (int k = 0; k < 4; ++k)
            done = std::max(done, bench::bypass_from(loop.output_edges(k), clock, loop.time()));
        return done;
    }

    // from the release, because asserted reset stops the outputs at once
    double shortest_pulse() const {
        double shortest = never;
        for (int k = 0; k < 4; ++k)
            shortest = std::min(shortest, bench::min_pulse(loop.output_edges(k), release, loop.time()));
        return shortest;
    }

    Loop loop;
    std::mt19937_64 random;
    double period;
    BypassClock clock{};
    std::vector<Snapshot> trace;
    std::vector<SelClear> clears;
    bool watch_p = false;
    double release = 0;
    LogicOutputs reset_outputs;
};

struct Outcome {
    bool pass;
    std::string why;
};

Outcome fail(const std::string &why) { return {false, why}; }

std::string clear_error(const Run &run, double from, double f_target, bool &ok) {
    std::string worst;
    double worst_error = -1;
    for (const SelClear &c : run.clears) {
        if (c.t0 < from)
            continue;
        if (c.t1 < 0) {
            ok = false;
            return "sel cleared too late to measure f";
        }
        double error = c.hz() / f_target - 1;
        if (std::fabs(error) > worst_error) {
            worst_error = std::fabs(error);
            worst = text("f at sel clear %+.3f %%", 100 * error);
        }
        if (std::fabs(error) > 0.01)
            ok = false;
    }
    return worst.empty() ? "sel never cleared" : worst;
}

// cold start
Outcome cold_start(const Params &params, const Config &c, uint64_t seed, bool dr1) {
    Run run(params, seed);
    run.start(c);
    bool locked = run.until_lock(run.release + 60 * us);
    const LogicOutputs &outputs = run.loop.logic();
    if (outputs.cal_fail)
        return fail(text("cal_fail at %.2f us, band %u", (run.loop.time() - run.release) / us, outputs.band));
    if (!locked)
        return fail(text("no lock in 60 us, band %u, vd %+.3f V", outputs.band, run.loop.vd()));
    double t_lock = run.loop.time() - run.release;
    unsigned band = outputs.band;
    double vd = run.loop.vd();
    double error = run.mean_hz(2 * us) / target_hz(params, c) - 1;
    bool ok = t_lock < 20 * us && std::fabs(error) <= 0.01 && !run.loop.logic().cal_fail;
    if (dr1)
        ok = ok && std::fabs(vd) <= 0.3;
    return {ok, text("lock at %.2f us, band %u, vd %+.3f V, f %+.3f %% over 2 us", t_lock / us, band,
                     vd, 100 * error)};
}

// DR-3 and DR-12 search sweep
Outcome search_sweep(const Params &params, const std::string &name) {
    Tuning tuning(params);
    int top = -1;
    for (int code = 0; code < band_count; ++code)
        if (tuning.f(code, 0) <= 0.55e9) {
            top = code;
            break;
        }
    if (top < 0 || top + 2 >= band_count)
        return fail("no band at or below 0.55 GHz with two slower ones");
    double f_lo = tuning.f(top + 2, 0), f_hi = 0.55e9 * (1 + 1e-9);

    int targets = 0, covered = 0, missed = 0;
    double vd_worst = 0;
    unsigned band_min = 63, band_max = 0;
    std::string misses;
    for (double f = f_lo; f <= f_hi; f *= 1.001, ++targets) {
        bool in_reach = false;
        for (int code = 0; code < band_count && !in_reach; ++code) {
            double a = tuning.f(code, -0.4), b = tuning.f(code, 0.4);
            in_reach = f >= std::min(a, b) && f <= std::max(a, b);
        }
        Config c = config_for(Mode::fractional, f / params.f_ref_hz);
        Run run(params, seed_of(name + text("/%.6f", f)));
        run.start(c);
        bool locked = run.until_lock(run.release + 60 * us);
        const LogicOutputs &outputs = run.loop.logic();
        if (!in_reach)
            continue;
        ++covered;
        if (outputs.cal_fail || !locked) {
            ++missed;
            if (missed <= 4)
                misses += text("%s%.4f GHz %s", missed > 1 ? ", " : "", f / 1e9,
                               outputs.cal_fail ? "cal_fail" : "no lock");
            continue;
        }
        vd_worst = std::max(vd_worst, std::fabs(run.loop.vd()));
        band_min = std::min(band_min, outputs.band);
        band_max = std::max(band_max, outputs.band);
    }
    std::string span = text("%d targets %.4f-%.4f GHz, %d covered by a band", targets, f_lo / 1e9,
                            f_hi / 1e9, covered);
    if (covered == 0)
        return fail(span);
    if (missed)
        return fail(span + text(", %d without lock: %s", missed, misses.c_str()));
    return {true, span + text(", lock at every one, bands %u-%u, |vd| at lock up to %.3f V", band_min,
                              band_max, vd_worst)};
}

// bands that miss
Outcome cal_fail_case(const Params &params, const Config &c, uint64_t seed) {
    Run run(params, seed);
    run.start(c);
    run.until([](const Loop &l) { return l.logic().lock; }, run.release + 59.9 * us);
    run.loop.record_outputs(true);
    run.loop.run_until(run.release + 60 * us);
    double t_fail = run.first(run.release, [](const Snapshot &s) { return s.out.cal_fail; });
    double t_lock = run.first(run.release, [](const Snapshot &s) { return s.out.lock; });
    // bypass clock within four of its periods (DR-11)
    double settled = run.release + 4 * run.clock.period;
    double t_pll = run.first(settled, [](const Snapshot &s) { return !s.out.sel || !on_bypass(s); });
    bool carried = run.bypass_done() < never;
    std::string why = std::isinf(t_fail) ? "no cal_fail" : text("cal_fail at %.2f us", (t_fail - run.release) / us);
    why += std::isinf(t_lock) ? ", lock never" : text(", lock at %.2f us", (t_lock - run.release) / us);
    if (!std::isinf(t_pll))
        why += text(", outputs left bypass at %.2f us", (t_pll - run.release) / us);
    why += carried ? ", outputs on the bypass clock at 60 us" : ", outputs not on the bypass clock at 60 us";
    return {!std::isinf(t_fail) && std::isinf(t_lock) && std::isinf(t_pll) && carried, why};
}

// reference stopped in lock at a random phase
struct Loss {
    bool ok;
    std::string why;
    double switched, lor, pulse;
};

Loss loss_once(const Params &params, const Config &c, uint64_t seed) {
    Run run(params, seed);
    run.start(c);
    if (!run.until_lock(run.release + 60 * us))
        return {false, "no lock", 0, 0, 0};
    run.loop.run_for(1 * us + run.uniform() * 1 * us);
    run.loop.record_outputs(true);
    run.loop.run_for(100 * ns);
    double miss = run.stop_reference();
    run.loop.run_until(miss + 10 * run.period);
    double switched = (run.bypass_done() - miss) / run.period;
    double lor = (run.first(miss - run.period, [](const Snapshot &s) { return s.out.lor; }) - miss) / run.period;
    double pulse = run.shortest_pulse();
    bool ok = switched <= 4 && pulse >= 0.8 * ns;
    return {ok, text("bypass at %.2f T, lor at %.2f T, shortest pulse %.3f ns", switched, lor, pulse / ns),
            switched, lor, pulse};
}

Outcome loss_case(const Params &params, const Config &c, const std::string &name) {
    double switched = 0, lor = 0, pulse = never;
    int failed = 0;
    std::string misses;
    for (int i = 0; i < 20; ++i) {
        Loss one = loss_once(params, c, seed_of(name + text("/%d", i)));
        if (!one.ok && ++failed <= 3)
            misses += text("; phase %d: %s", i, one.why.c_str());
        switched = std::max(switched, one.switched);
        lor = std::max(lor, one.lor);
        pulse = std::min(pulse, one.pulse);
    }
    std::string why = text("20 phases, bypass by %.2f T, lor by %.2f T, shortest pulse %.3f ns", switched,
                           lor, pulse / ns);
    if (failed)
        return fail(text("%d of 20 phases failed", failed) + misses + "; " + why);
    return {true, why};
}

Outcome no_false_loss(const Params &params, const Config &c, uint64_t seed) {
    Run run(params, seed);
    run.start(c);
    if (!run.until_lock(run.release + 60 * us))
        return fail("no lock");
    double locked = run.loop.time();
    size_t rises = run.loop.ref_rises().size();
    run.until([rises](const Loop &l) { return l.ref_rises().size() >= rises + 100000; },
              locked + 100001 * run.period);
    size_t cycles = run.loop.ref_rises().size() - rises;
    double lor = run.first(locked, [](const Snapshot &s) { return s.out.lor; });
    double left = run.first(locked, [](const Snapshot &s) { return !s.out.lock || s.out.sel; });
    double parked = run.first(locked, [](const Snapshot &s) { return s.out.hold; });
    if (cycles < 100000)
        return fail(text("only %zu reference cycles", cycles));
    if (!std::isinf(lor))
        return fail(text("lor at %.1f us after lock", (lor - locked) / us));
    if (!std::isinf(parked))
        return fail(text("pump parked at %.1f us after lock", (parked - locked) / us));
    if (!std::isinf(left))
        return fail(text("lock lost at %.1f us after lock", (left - locked) / us));
    return {true, text("%zu locked cycles, no lor, no park, lock held", cycles)};
}

// reference stopped in lock and back after about ten periods (design review, RR-15)
struct Park {
    bool ok;
    std::string why;
    double park, switched;
};

Park park_once(const Params &params, const Config &c, uint64_t seed) {
    Run run(params, seed);
    run.start(c);
    if (!run.until_lock(run.release + 60 * us))
        return {false, "no lock", 0, 0};
    run.loop.run_for(1 * us + run.uniform() * 1 * us);
    run.loop.record_outputs(true);
    run.loop.run_for(100 * ns);
    double T = run.period;
    double miss = run.stop_reference();
    run.loop.run_until(miss + 10 * T);
    double switched = (run.bypass_done() - miss) / T;

    // The fb rise that the missing edge should have met lies within the locked phase error of it,
    // and the pump must park at the next one, one fb period later.
    const std::vector<double> &rises = run.loop.fb_rises();
    auto answer = std::lower_bound(rises.begin(), rises.end(), miss - 0.5 * T);
    double parked = run.first(miss - T, [](const Snapshot &s) { return s.out.hold; });
    bool met = answer != rises.end() && answer + 1 != rises.end() && std::fabs(*answer - miss) < 1 * ns;
    bool at_rise = met && std::fabs(parked - *(answer + 1)) < 1e-12 && !run.at(parked).out.lor;
    double fb_period = met ? *(answer + 1) - *answer : never;
    double lag = met ? *answer - miss : 0;

    double back = run.loop.time() + run.uniform() * T;
    run.loop.start_reference(back);
    run.until([back](const Loop &l) { return l.time() > back && l.logic().lock && !l.logic().sel; }, back + 60 * us);
    run.loop.run_for(1 * us);
    double relock = run.first(back, [](const Snapshot &s) { return s.out.lock && !s.out.sel; });
    double cleared = run.first(back, [](const Snapshot &s) { return !s.out.lor; });
    double early = run.pll_without_lock(miss - T);
    bool released = !run.loop.logic().hold && !run.loop.logic().lor;

    bool ok = at_rise && switched <= 3.5 && !std::isinf(relock) && std::isinf(early) && released;
    std::string why = at_rise ? text("parked %.2f T after the missing edge, one fb period (%.2f T) after the fb "
                                     "rise %+.0f ps from it", (parked - miss) / T, fb_period / T,
                                     lag / 1e-12)
                              : std::isinf(parked) ? "never parked"
                                                   : text("hold at %.2f T, not one fb period after the missing edge "
                                                          "with lor low", (parked - miss) / T);
    why += text(", bypass at %.2f T", switched);
    why += std::isinf(cleared) ? ", lor kept" : text(", lor cleared %.2f us after the return", (cleared - back) / us);
    why += std::isinf(relock) ? ", no relock in 60 us" : text(", relock at %.2f us", (relock - back) / us);
    if (!std::isinf(early))
        why += ", sel low without lock";
    if (!released)
        why += ", pump still held at the end";
    why += ", " + clear_error(run, back, target_hz(params, c), ok);
    return {ok, why, (parked - miss) / T, switched};
}

Outcome park_case(const Params &params, const Config &c, const std::string &name) {
    double park = 0, switched = 0;
    int failed = 0;
    std::string misses;
    for (int i = 0; i < 8; ++i) {
        Park one = park_once(params, c, seed_of(name + text("/%d", i)));
        if (!one.ok && ++failed <= 2)
            misses += text("; phase %d: %s", i, one.why.c_str());
        park = std::max(park, one.park);
        switched = std::max(switched, one.switched);
    }
    std::string why = text("8 phases, parked at the fb rise after the missed one by %.2f T, bypass by %.2f T, "
                           "lor cleared and relocked", park, switched);
    if (failed)
        return fail(text("%d of 8 phases failed", failed) + misses + "; " + why);
    return {true, why};
}

// the logic with dn held low, as the first release without the park
class WithoutPark : public Logic {
public:
    explicit WithoutPark(uint64_t seed) : logic_(make_verilated_logic(seed)) {}
    void apply(const LogicInputs &in) override {
        LogicInputs held = in;
        held.dn = false;
        logic_->apply(held);
    }
    LogicOutputs outputs() const override { return logic_->outputs(); }

private:
    std::unique_ptr<Logic> logic_;
};

// the switch at every code with the park and without it
Outcome park_matters(const Params &params, unsigned n, uint64_t seed) {
    bool ok = true;
    std::string why;
    for (unsigned code = 0; code < 4; ++code) {
        LossSetup setup;
        setup.n = n;
        setup.icp = code;
        setup.seed = seed;
        setup.gate_s = 11.5e-9;        // the transistor gate, as the model bench counts it
        LossResult with = run_loss(params, setup);
        LossResult without = run_loss(params, setup, [](uint64_t s) { return std::make_unique<WithoutPark>(s); });
        if (!with.locked || !without.locked)
            return fail(text("code %u: no lock", code));
        const LossTimes &a = with.worst, &b = without.worst;
        ok = ok && a.done >= 0 && a.done <= 3.5 && b.done >= 0 && a.done < b.done && a.droop_hz < b.droop_hz;
        why += text("%scode %u%u: %.2f T and %.0f MHz of droop parked, %.2f T and %.0f MHz without", code ? "; " : "",
                    code >> 1, code & 1, a.done, a.droop_hz / 1e6, b.done, b.droop_hz / 1e6);
    }
    return {ok, why};
}

// DR-6 reference gap
Outcome gap_case(const Params &params, const Config &c, int gap, uint64_t seed) {
    Run run(params, seed);
    run.start(c);
    if (!run.until_lock(run.release + 60 * us))
        return fail("no lock");
    run.loop.run_for(1 * us + run.uniform() * 1 * us);
    double miss = run.stop_reference();
    double back = miss + (gap + run.uniform()) * run.period;
    run.loop.start_reference(back);
    bool left = false;
    run.until([back, &left](const Loop &l) {
        left = left || l.logic().sel;
        return left && l.time() > back && l.logic().lock && !l.logic().sel;
    }, back + 60 * us);
    run.loop.run_for(1 * us);

    double T = run.period;
    double lor = run.first(miss - T, [](const Snapshot &s) { return s.out.lor; });
    double sel = run.first(miss - T, [](const Snapshot &s) { return s.out.sel; });
    double relock = run.first(std::max(sel, back), [](const Snapshot &s) { return s.out.lock && !s.out.sel; });
    double early = run.pll_without_lock(miss - T);
    bool ok = true;
    std::string why;
    if (!std::isinf(lor)) {
        why = text("lor at %.2f T", (lor - miss) / T);
        if (run.at(lor).out.lock) {
            ok = false;
            why += " with lock high";
        }
    } else {
        why = "no lor";
    }
    if (std::isinf(sel)) {
        double f = run.mean_hz(1 * us) / target_hz(params, c) - 1;
        ok = ok && std::fabs(f) <= 0.01 && std::isinf(early);
        return {ok, why + text(", sel never set, lock held, f %+.3f %% at the end", 100 * f)};
    }
    why += text(", sel at %.2f T", (sel - miss) / T);
    if (!std::isinf(early)) {
        ok = false;
        why += text(", sel low without lock at %.2f us after the return", (early - back) / us);
    }
    if (std::isinf(relock)) {
        ok = false;
        why += ", no relock in 60 us";
    } else {
        why += text(", relock at %.2f us after the return", (relock - back) / us);
        double rise = run.first(sel, [](const Snapshot &s) { return s.out.lock; });
        if (rise < back + 32 * T) {
            ok = false;
            why += ", lock before 32 clean cycles";
        }
    }
    why += ", " + clear_error(run, miss, target_hz(params, c), ok);
    return {ok, why};
}

// unlock, then the reference stops (second review, case 2)
Outcome unlock_then_stop(const Params &params, const Config &c, int after, uint64_t seed) {
    Run run(params, seed);
    run.start(c);
    if (!run.until_lock(run.release + 60 * us))
        return fail("no lock");
    run.loop.run_for(1 * us + run.uniform() * 1 * us);
    run.loop.record_outputs(true);
    double first_drop = run.loop.time();
    int rises = 0;
    while (run.loop.logic().lock && rises < 64) {
        run.next_reference_rise();
        ++rises;
        if (run.loop.logic().lock)
            run.loop.start_reference(run.loop.ref_rises().back() + 2 * run.period);
    }
    if (run.loop.logic().lock)
        return fail("still locked after 64 rises with every other one dropped");
    double unlock = run.loop.time();
    bool lor_before = run.loop.logic().lor;
    for (int i = 0; i < after; ++i)
        run.next_reference_rise();
    double miss = run.stop_reference();
    run.loop.run_until(miss + 10 * run.period);

    double T = run.period;
    double switched = (run.bypass_done() - miss) / T;
    double pulse = run.shortest_pulse();
    double early = run.pll_without_lock(first_drop);
    bool sel = run.loop.logic().sel;
    bool ok = sel && switched <= 4 && pulse >= 0.8 * ns && std::isinf(early);
    std::string why = text("unlock after %d rises%s, stop %d rises later: ", rises,
                           lor_before ? " (by lor)" : "", after);
    why += sel ? "sel set" : "sel low";
    why += std::isinf(switched) ? ", outputs never on bypass"
                                : text(", bypass at %.2f T", switched);
    why += text(", shortest pulse %.3f ns", pulse / ns);
    if (!std::isinf(early))
        why += text(", sel low without lock at %.1f ns after unlock", (early - unlock) / ns);
    return {ok, why};
}

// DR-9 bypass in and out
Outcome bypass_case(const Params &params, uint64_t seed) {
    Config pll = config_for(Mode::integer, 10);
    Config bypass = pll;
    bypass.mode = Mode::bypass;
    Run run(params, seed);
    run.start(pll);
    if (!run.until_lock(run.release + 60 * us))
        return fail("no lock");
    run.loop.run_for(1 * us);
    run.loop.record_outputs(true);
    double write = run.loop.time();
    run.write(bypass);
    run.loop.run_for(2 * us);

    double T = run.period;
    bool ok = true;
    double sel = run.first(write, [](const Snapshot &s) { return s.out.sel; });
    double done = run.bypass_done();
    double st = run.first(write, [](const Snapshot &s) { return s.out.st; });
    double en = run.first(write, [](const Snapshot &s) { return !s.out.en; });
    double stop_early = run.stop_off_bypass(write);
    double bias_early = run.first(write, [](const Snapshot &s) { return !s.out.en && !(s.ack && on_bypass(s)); });
    std::string why = text("bypass at %.2f T after sel (%.2f T after the write)", (done - sel) / T,
                           (done - write) / T);
    ok = ok && done - sel <= 4 * T;
    why += std::isinf(st) ? ", ring never stopped" : text(", st at %.2f T", (st - write) / T);
    why += std::isinf(en) ? ", bias never off" : text(", en off at %.2f T", (en - write) / T);
    if (!std::isinf(stop_early) || !std::isinf(bias_early)) {
        ok = false;
        why += ", ring or bias off before ack showed bypass";
    }
    if (std::isinf(st) || std::isinf(en))
        ok = false;

    double back = run.loop.time();
    run.write(pll);
    bool locked = run.until_lock(back + 60 * us);
    if (locked)
        run.loop.run_for(1 * us);
    double pulse = run.shortest_pulse();
    run.loop.record_outputs(false);
    if (!locked) {
        ok = false;
        why += ", no relock after leaving bypass";
    } else {
        double relock = run.first(back, [](const Snapshot &s) { return s.out.lock && !s.out.sel; });
        why += text(", relock %.2f us after leaving", (relock - back) / us);
        why += ", " + clear_error(run, back, target_hz(params, pll), ok);
        if (!on_pll(run.trace.back())) {
            ok = false;
            why += ", outputs not back on the pll";
        }
    }
    why += text(", shortest pulse %.3f ns", pulse / ns);
    ok = ok && pulse >= 0.8 * ns;
    return {ok, why};
}

// DR-10 integer write after a fractional one
Outcome integer_after_fraction(const Params &params, double n_frac, double n_int, uint64_t seed) {
    Config integer = config_for(Mode::integer, n_int);
    double vd_fresh;
    unsigned band_fresh;
    {
        Run fresh(params, seed ^ 1);
        fresh.start(integer);
        if (!fresh.until_lock(fresh.release + 60 * us))
            return fail(text("fresh integer start at N=%.1f did not lock", n_int));
        vd_fresh = fresh.loop.vd();
        band_fresh = fresh.loop.logic().band;
    }

    Config fractional = config_for(Mode::fractional, n_frac);
    Run run(params, seed);
    run.start(fractional);
    if (!run.until_lock(run.release + 60 * us))
        return fail("no lock at the fractional start");
    run.loop.run_for(1 * us);
    integer.frac = fractional.frac;
    double write = run.loop.time();
    run.write(integer);
    run.until([](const Loop &l) { return l.logic().sel; }, write + 1 * us);
    bool locked = run.until_lock(write + 60 * us);
    const LogicOutputs &outputs = run.loop.logic();
    if (outputs.cal_fail)
        return fail(text("cal_fail at %.2f us after the write, band %u", (run.loop.time() - write) / us, outputs.band));
    if (!locked)
        return fail(text("no lock in 60 us after the write, band %u, vd %+.3f V", outputs.band, run.loop.vd()));
    double t = run.loop.time() - write, vd = run.loop.vd();
    unsigned band = outputs.band;
    double error = run.mean_hz(2 * us) / target_hz(params, integer) - 1;
    // band of a fresh start or its neighbour
    int apart = std::abs(int(band) - int(band_fresh));
    bool ok = t < 20 * us && apart <= 1 && std::fabs(vd) <= 0.3 && std::fabs(error) <= 0.01;
    return {ok, text("frac 0x%04X kept: lock %.2f us after the write, band %u, vd %+.3f V (fresh start: "
                     "band %u, vd %+.3f V), f %+.3f %%",
                     integer.frac, t / us, band, vd, band_fresh, vd_fresh, 100 * error)};
}

// DR-11 reset without reference
Outcome reset_without_reference(const Params &params, uint64_t seed) {
    Run run(params, seed);
    run.loop.record_outputs(true);
    run.start(config_for(Mode::integer, 10), false);
    size_t rises = run.loop.ref_rises().size();
    run.loop.run_for(100 * ns);
    double done = run.bypass_done();
    double pulse = run.shortest_pulse();
    double periods = (done - run.release) / run.clock.period;
    bool ok = periods <= 4 && pulse >= 0.8 * ns && run.loop.ref_rises().size() == rises;
    return {ok, std::isinf(done) ? std::string("outputs never carry the bypass clock")
                                 : text("every output on the bypass clock %.2f of its periods after "
                                        "release, shortest pulse %.3f ns", periods, pulse / ns)};
}

// reset values (L1)
Outcome reset_state(const Params &params, const std::string &name) {
    LogicOutputs want;
    want.band = 32;
    want.p = 10;
    want.hold = want.preset = want.sel = want.st = true;
    want.win = want.en = want.lock = want.cal_fail = want.lor = want.cfg_err = false;
    want.icp = 1;
    int bad = 0;
    std::string seeds;
    for (int i = 0; i < 20; ++i) {
        Run run(params, seed_of(name + text("/%d", i)));
        run.start(config_for(Mode::integer, 10));
        LogicOutputs got = run.reset_outputs;
        if (got == want || ++bad > 4)
            continue;
        std::string wrong;
        auto check = [&](const char *port, unsigned value, unsigned reset) {
            if (value != reset)
                wrong += text("%s%s %u", wrong.empty() ? "" : " ", port, value);
        };
        check("band", got.band, want.band);
        check("p", got.p, want.p);
        check("hold", got.hold, want.hold);
        check("preset", got.preset, want.preset);
        check("win", got.win, want.win);
        check("sel", got.sel, want.sel);
        check("en", got.en, want.en);
        check("st", got.st, want.st);
        check("icp", got.icp, want.icp);
        check("lock", got.lock, want.lock);
        check("cal_fail", got.cal_fail, want.cal_fail);
        check("lor", got.lor, want.lor);
        check("cfg_err", got.cfg_err, want.cfg_err);
        seeds += text("%sseed %d: ", bad > 1 ? "; " : "", i) + wrong;
    }
    if (bad)
        return fail(text("%d of 20 power-ups not at the reset values with rst_n low: ", bad) + seeds);
    return {true, "20 power-ups, every output at its reset value with rst_n low"};
}

// DR-13 write in each of the four cycles after lock
Outcome write_after_lock(const Params &params, bool to_bypass, int cycle, uint64_t seed) {
    Config start = config_for(Mode::integer, 10);
    Config next = to_bypass ? start : config_for(Mode::integer, 9);
    if (to_bypass)
        next.mode = Mode::bypass;

    // a probe run with the same seed gives the lock edge and the latency from cfg_wr to sel
    double lock;
    long latency;
    {
        Run probe(params, seed);
        probe.loop.record_outputs(true);
        probe.start(start);
        if (!probe.until_lock(probe.release + 60 * us))
            return fail("no lock");
        lock = probe.loop.time();
        probe.loop.run_for(1 * us);
        probe.next_reference_rise();
        double edge = probe.loop.time();
        probe.loop.run_for(1 * ns);
        probe.write(next);
        probe.until([](const Loop &l) { return l.logic().sel; }, edge + 1 * us);
        latency = std::lround((probe.loop.time() - edge) * params.f_ref_hz);
    }

    // recording adds events, so both runs record from the start to stay alike
    Run run(params, seed);
    run.watch_p = true;
    run.loop.record_outputs(true);
    run.start(start);
    double T = run.period;
    run.loop.run_until(lock + (cycle - latency) * T + 1 * ns);
    double write = run.loop.time();
    run.write(next);
    bool seen = false;
    run.until([&seen](const Loop &l) {
        seen = seen || l.logic().lock;
        return seen && l.logic().sel;
    }, write + 1 * us);
    double locked_at = run.first(run.release, [](const Snapshot &s) { return s.out.lock; });
    double taken = run.first(locked_at, [](const Snapshot &s) { return s.out.sel; });
    if (std::fabs(locked_at - lock) > 1e-12 || std::fabs(taken - lock - cycle * T) > 1e-12)
        return fail(text("write not taken in cycle %d after lock (lock %.3f us, sel %.2f T after it)", cycle,
                         (locked_at - lock) / us, (taken - locked_at) / T));
    bool ok = true;
    std::string why;
    if (to_bypass) {
        run.loop.run_for(2 * us);
        double st = run.first(taken, [](const Snapshot &s) { return s.out.st; });
        why = std::isinf(st) ? "ring never stopped" : text("taken in cycle %d after lock, st %.2f T later", cycle, (st - taken) / T);
        ok = !std::isinf(st) && run.bypass_done() < never;
        if (run.bypass_done() == never)
            why += ", outputs not on the bypass clock";
    } else {
        bool locked = run.until_lock(write + 60 * us);
        if (locked)
            run.loop.run_for(1 * us);
        double relock = run.first(taken, [](const Snapshot &s) { return s.out.lock && !s.out.sel; });
        why = locked ? text("taken in cycle %d after lock, relock at N=9 %.2f us later", cycle, (relock - taken) / us)
                     : "no relock at N=9";
        ok = locked;
        if (locked)
            why += ", " + clear_error(run, taken, target_hz(params, next), ok);
    }
    double stop = run.stop_off_bypass(write);
    if (!std::isinf(stop)) {
        ok = false;
        why += text(", ring stopped %.2f T after lock with the outputs not on bypass", (stop - locked_at) / T);
    }

    // loop unchanged while off bypass
    double left = run.first(locked_at, [](const Snapshot &s) { return !on_bypass(s); });
    double back = run.first(left, [](const Snapshot &s) { return s.ack && on_bypass(s); });
    const Snapshot before = run.at(locked_at);
    for (const Snapshot &s : run.trace) {
        if (s.t < locked_at || s.t >= back)
            continue;
        if (s.out.band != before.out.band || s.out.p != before.out.p || s.out.preset != before.out.preset ||
            s.out.en != before.out.en || s.out.st != before.out.st) {
            ok = false;
            why += text(", the loop changed %.2f T after lock with the outputs off bypass", (s.t - locked_at) / T);
            break;
        }
    }
    double pulse = run.shortest_pulse();
    ok = ok && pulse >= 0.8 * ns;
    why += text(", shortest pulse %.3f ns", pulse / ns);
    return {ok, why};
}

// refused writes
Outcome refused_write(const Params &params, const Config &bad, uint64_t seed) {
    Config start = config_for(Mode::integer, 10);
    Run run(params, seed);
    run.start(start);
    if (!run.until_lock(run.release + 60 * us))
        return fail("no lock");
    run.loop.run_for(1 * us);
    double write = run.loop.time();
    run.write(bad);
    run.loop.run_for(2 * us);
    double f = run.mean_hz(1 * us) / target_hz(params, start) - 1;
    double T = run.period;
    double flagged = run.first(write, [](const Snapshot &s) { return s.out.cfg_err; });
    double left = run.first(write, [](const Snapshot &s) { return !s.out.lock || s.out.sel; });
    bool ok = flagged - write <= 8 * T && std::isinf(left) && std::fabs(f) <= 0.01;
    std::string why = std::isinf(flagged) ? "no cfg_err" : text("cfg_err at %.2f T", (flagged - write) / T);
    why += std::isinf(left) ? ", lock held" : text(", lock lost at %.2f T", (left - write) / T);
    why += text(", f %+.3f %% from N=10", 100 * f);

    Config valid = config_for(Mode::integer, 9);
    double again = run.loop.time();
    run.write(valid);
    run.until([](const Loop &l) { return l.logic().sel; }, again + 1 * us);
    bool locked = run.until_lock(again + 60 * us);
    double cleared = run.first(again, [](const Snapshot &s) { return !s.out.cfg_err; });
    ok = ok && locked && cleared - again <= 8 * T;
    why += std::isinf(cleared) ? ", cfg_err kept after a valid write"
                               : text(", cleared %.2f T after a valid write", (cleared - again) / T);
    if (locked) {
        double f9 = run.mean_hz(1 * us) / target_hz(params, valid) - 1;
        ok = ok && std::fabs(f9) <= 0.01;
        why += text(", relock at N=9 in %.2f us, f %+.3f %%", (run.loop.time() - 1 * us - again) / us, 100 * f9);
    } else {
        why += ", no relock at N=9";
    }
    return {ok, why};
}

// the bench

class Bench {
public:
    explicit Bench(const std::string &root) {
        for (const std::string &name : corners)
            load(name, root + "/tests/cases/params/" + name + ".txt");
        for (std::string name : {"steps4", "misses", "gain3"})
            load(name, root + "/tests/cases/" + name + ".txt");
    }

    void run(const std::string &name, const std::string &set, const std::function<Outcome(const Params &)> &body) {
        Outcome outcome;
        auto it = params_.find(set);
        if (it == params_.end()) {
            outcome = fail("parameter set " + set + ": " + errors_[set]);
        } else {
            try {
                outcome = body(it->second);
            } catch (const std::exception &e) {
                outcome = fail(std::string("model error: ") + e.what());
            }
        }
        (outcome.pass ? passed_ : failed_)++;
        std::printf("case %s: %s (%s)\n", name.c_str(), outcome.pass ? "pass" : "fail", outcome.why.c_str());
        std::fflush(stdout);
    }

    void note(const std::string &name, bool pass, const std::string &why) {
        (pass ? passed_ : failed_)++;
        std::printf("case %s: %s (%s)\n", name.c_str(), pass ? "pass" : "fail", why.c_str());
        std::fflush(stdout);
    }

    int passed() const { return passed_; }
    int failed() const { return failed_; }

private:
    void load(const std::string &name, const std::string &path) {
        try {
            params_.emplace(name, load_params(path));
        } catch (const std::exception &e) {
            errors_[name] = e.what();
        }
    }

    std::map<std::string, Params> params_;
    std::map<std::string, std::string> errors_;
    int passed_ = 0, failed_ = 0;
};

}

int main(int argc, char **argv) {
    if (argc != 2) {
        std::fprintf(stderr, "usage: logic_bench ROOT\n");
        return 2;
    }
    Bench bench(argv[1]);

    // measurements against known answers
    std::vector<std::string> wrong = bench::measure_self_test();
    std::string listed;
    for (const std::string &w : wrong)
        listed += (listed.empty() ? "" : "; ") + w;
    bench.note("measure/known_edges", wrong.empty(), wrong.empty() ? "pulse and bypass finders agree" : listed);

    for (const std::string &set : corners) {
        std::string name = "reset/" + set + "/verilated";
        bench.run(name, set, [&](const Params &p) { return reset_state(p, name); });
    }

    const std::vector<Config> lock_points = {
        config_for(Mode::integer, 8.0), config_for(Mode::integer, 10.0), config_for(Mode::integer, 11.0),
        config_for(Mode::fractional, 8.99), config_for(Mode::fractional, 10.37)};
    for (const std::string &set : lock_sets)
        for (const Config &c : lock_points) {
            std::string name = "cold_start/" + set + "/" + n_name(c);
            bench.run(name, set, [&](const Params &p) { return cold_start(p, c, seed_of(name), false); });
        }

    for (const std::string &set : lock_sets)
        for (double n : {8.99, 9.99, 10.37, 10.99}) {
            Config c = config_for(Mode::fractional, n);
            std::string name = "dr1/" + set + "/" + n_name(c);
            bench.run(name, set, [&](const Params &p) { return cold_start(p, c, seed_of(name), true); });
        }

    for (const std::string &set : lock_sets) {
        std::string name = "search_sweep/" + set;
        bench.run(name, set, [&](const Params &p) { return search_sweep(p, name); });
    }

    for (const Config &c : {config_for(Mode::integer, 10.0), config_for(Mode::fractional, 10.37)}) {
        std::string name = "cal_fail/misses/" + n_name(c);
        bench.run(name, "misses", [&](const Params &p) { return cal_fail_case(p, c, seed_of(name)); });
    }

    const std::vector<Config> loss_points = {
        config_for(Mode::integer, 8), config_for(Mode::integer, 10), config_for(Mode::integer, 11),
        config_for(Mode::fractional, 8.01), config_for(Mode::fractional, 8.05),
        config_for(Mode::fractional, 10.37), config_for(Mode::fractional, 10.99)};
    for (const std::string &set : corners)
        for (const Config &c : loss_points) {
            std::string name = "loss/" + set + "/" + n_name(c);
            bench.run(name, set, [&](const Params &p) { return loss_case(p, c, name); });
        }

    const std::vector<std::string> park_sets = {"tt", "ss_hot", "ff_cold", "gain3"};
    for (const std::string &set : park_sets)
        for (unsigned code = 0; code < 4; ++code) {
            Config c = config_for(Mode::fractional, 8.01, code);
            std::string name = "no_false_loss/" + set + "/" + n_name(c) + text("/code=%u%u", code >> 1, code & 1);
            bench.run(name, set, [&](const Params &p) { return no_false_loss(p, c, seed_of(name)); });
        }

    for (const std::string &set : park_sets)
        for (unsigned n : {8u, 10u, 11u})
            for (unsigned code = 0; code < 4; ++code) {
                Config c = config_for(Mode::integer, n, code);
                std::string name = "park/" + set + "/" + n_name(c) + text("/code=%u%u", code >> 1, code & 1);
                bench.run(name, set, [&](const Params &p) { return park_case(p, c, name); });
            }

    for (unsigned n : {8u, 10u, 11u}) {
        std::string name = text("park_matters/gain3/N=%u.0", n);
        bench.run(name, "gain3", [&](const Params &p) { return park_matters(p, n, seed_of(name)); });
    }

    for (const std::string &set : corners)
        for (const Config &c : {config_for(Mode::integer, 10.0), config_for(Mode::fractional, 10.37)})
            for (int gap : {2, 3, 20}) {
                std::string name = "dr6/" + set + "/" + n_name(c) + text("/gap=%d", gap);
                bench.run(name, set, [&](const Params &p) { return gap_case(p, c, gap, seed_of(name)); });
            }

    for (const std::string &set : corners)
        for (int after = 0; after < 4; ++after) {
            Config c = config_for(Mode::integer, 10.0);
            std::string name = "unlock_stop/" + set + text("/after=%d", after);
            bench.run(name, set, [&](const Params &p) { return unlock_then_stop(p, c, after, seed_of(name)); });
        }

    for (const std::string &set : corners) {
        std::string name = "dr9/" + set + "/bypass_in_out";
        bench.run(name, set, [&](const Params &p) { return bypass_case(p, seed_of(name)); });
    }

    for (const std::string &set : lock_sets)
        for (auto [n_frac, n_int] : {std::pair{8.99, 8.0}, std::pair{10.99, 10.0}}) {
            std::string name = "dr10/" + set + text("/N=%.2f-then-%.1f", n_frac, n_int);
            bench.run(name, set, [&, n_frac = n_frac, n_int = n_int](const Params &p) {
                return integer_after_fraction(p, n_frac, n_int, seed_of(name));
            });
        }

    for (const std::string &set : corners) {
        std::string name = "dr11/" + set + "/no_reference";
        bench.run(name, set, [&](const Params &p) { return reset_without_reference(p, seed_of(name)); });
    }

    for (const std::string &set : corners)
        for (bool to_bypass : {true, false})
            for (int cycle = 1; cycle <= 4; ++cycle) {
                std::string name = "dr13/" + set + (to_bypass ? "/bypass" : "/pll") + text("/cycle=%d", cycle);
                bench.run(name, set, [&](const Params &p) {
                    return write_after_lock(p, to_bypass, cycle, seed_of(name));
                });
            }

    Config int7 = config_for(Mode::integer, 7), int12 = config_for(Mode::integer, 12);
    Config frac11 = config_for(Mode::fractional, 11 + 256 / 65536.0);
    Config mode3 = config_for(Mode::integer, 10);
    mode3.mode = Mode::refused;
    const std::vector<std::pair<std::string, Config>> refused = {
        {"integer_7", int7}, {"integer_12", int12}, {"fractional_11", frac11}, {"mode_11", mode3}};
    for (const std::string &set : corners)
        for (const auto &[label, c] : refused) {
            std::string name = "refused/" + set + "/" + label;
            bench.run(name, set, [&, c = c](const Params &p) { return refused_write(p, c, seed_of(name)); });
        }

    std::printf("%d passed, %d failed\n", bench.passed(), bench.failed());
    std::printf("failures = %d\n", bench.failed());
    return 0;
}
