#include <algorithm>

#include "check.h"
#include "linear.h"

using namespace hoira;

namespace {

constexpr double pi = 3.14159265358979323846;

Params synthetic() { return load_params(check::data("synthetic.params")); }

std::vector<double> log_grid(double lo, double hi, int count) {
    std::vector<double> f;
    for (int i = 0; i < count; ++i)
        f.push_back(lo * std::pow(hi / lo, double(i) / (count - 1)));
    return f;
}

}

TEST(jitter_of_flat_noise_matches_closed_form) {
    auto f = log_grid(100e3, 25e6, 301);
    std::vector<double> flat(f.size(), 1e-12);
    double expected = std::sqrt(2 * 1e-12 * (25e6 - 100e3)) / (2 * pi * 0.5e9);
    check::near(integrated_jitter_s(f, flat, 0.5e9, 100e3, 25e6), expected, 1e-9, "flat -120 dBc/Hz");

    auto wide = log_grid(10e3, 100e6, 17);
    std::vector<double> falling;
    for (double x : wide)
        falling.push_back(1e-2 / (x * x));
    expected = std::sqrt(2 * 1e-2 * (1 / 100e3 - 1 / 25e6)) / (2 * pi * 0.5e9);
    check::near(integrated_jitter_s(wide, falling, 0.5e9, 100e3, 25e6), expected, 1e-9,
                "1/f^2 on a coarse grid wider than the range");

    bool thrown = false;
    try {
        integrated_jitter_s(log_grid(200e3, 25e6, 10), std::vector<double>(10, 1e-12), 0.5e9, 100e3, 25e6);
    } catch (const ParamError &) {
        thrown = true;
    }
    check::that(thrown, "a grid short of 100 kHz is refused");
}

TEST(peaking_of_second_order_loop_matches_textbook) {
    double wn = 2 * pi * 1e6;
    for (double zeta : {0.4, 0.707, 1.2}) {
        auto closed = [&](double f) {
            complex s(0, 2 * pi * f);
            complex g = (2 * zeta * wn * s + wn * wn) / (s * s);
            return g / (1.0 + g);
        };
        double a = 4 * zeta * zeta;
        double x = (std::sqrt(1 + 2 * a) - 1) / a;
        double textbook = 10 * std::log10((1 + a * x) / ((1 - x) * (1 - x) + a * x));
        check::within(peaking_db(closed, 1e3, 100e6), textbook, 1e-4,
                      "zeta = " + std::to_string(zeta) + " peaking in dB");
    }
}

TEST(sampled_gain_equals_aliased_sum) {
    Params p = synthetic();
    LinearLoop loop(p, 1, 100e-6, 120e6, 10);
    for (double f : {0.2e6, 2e6, 11e6, 24e6}) {
        complex direct = loop.sampled_open_loop(f), aliased = loop.aliased_open_loop(f, 20000);
        check::near(std::abs(direct), std::abs(aliased), 1e-6, "|L| at " + std::to_string(f / 1e6) + " MHz");
        check::within(std::arg(direct / aliased), 0, 1e-6, "phase of L at " + std::to_string(f / 1e6) + " MHz");
    }
    check::near(std::abs(loop.closed_loop(1e3)), 1, 1e-4, "closed loop is 1 at low frequency");
}

TEST(sampled_peaking_tends_to_continuous) {
    Params p = synthetic();
    p.f_ref_hz = 50e9;
    LinearLoop fast(p, 1, 100e-6, 120e6, 10000);
    double sampled = peaking_db([&](double f) { return fast.closed_loop(f); }, 1e3, 100e6);
    double continuous = peaking_db([&](double f) { return fast.closed_loop_continuous(f); }, 1e3, 100e6);
    check::within(sampled, continuous, 1e-3, "a 50 GHz reference: sampled = continuous");
    check::that(continuous > 0.5, "with real peaking to compare");
}

TEST(peaking_search_takes_the_worst_and_names_it) {
    Params p = synthetic();
    PeakingResult r = worst_peaking(p, 1);
    check::that(r.stable && r.points > 100, "every lock point stable");
    check::that(r.worst.f_hz >= 0.40e9 && r.worst.f_hz <= 0.55e9, "worst point in 0.40-0.55 GHz");
    LinearLoop at(p, 1, r.worst.icp_a, r.worst.kvco_hz_v, r.worst.n);
    double again = peaking_db([&](double f) { return at.closed_loop(f); }, 1e3, 25e6);
    check::within(again, r.peaking_db, 1e-6, "the named point gives the figure");
    // with one R1 at every code less loop gain peaks more
    p.lpf_r1_ohm.fill(p.lpf_r1_ohm[1]);
    PeakingResult fixed = worst_peaking(p, 1), low = worst_peaking(p, 0);
    check::that(low.peaking_db > fixed.peaking_db + 0.3, "half the pump current at a fixed R1 peaks more");
}

TEST(peaking_at_each_code_uses_its_own_r1) {
    Params p = synthetic();
    PeakingResult switched = worst_peaking(p, 0);
    LinearLoop at(p, 0, switched.worst.icp_a, switched.worst.kvco_hz_v, switched.worst.n);
    check::that(switched.worst.icp_code == 0 && at.r1() == p.lpf_r1_ohm[0], "code 00 reads its own R1");
    check::within(peaking_db([&](double f) { return at.closed_loop(f); }, 1e3, 25e6), switched.peaking_db, 1e-6,
                  "and its worst point gives the figure");
    Params fixed = p;
    fixed.lpf_r1_ohm.fill(p.lpf_r1_ohm[1]);
    check::that(switched.peaking_db < worst_peaking(fixed, 0).peaking_db - 0.3,
                "R1 raised at code 00 holds the damping");
}

TEST(worst_code_is_picked_in_either_order) {
    std::array<PeakingResult, icp_code_count> codes;
    double figures[icp_code_count] = {1.21, 1.64, 1.35, 1.48};
    for (unsigned code = 0; code < icp_code_count; ++code)
        codes[code].peaking_db = figures[code];
    check::that(worst_code(codes) == 1, "1.64 dB at code 01 of 1.21, 1.64, 1.35, 1.48");
    std::reverse(codes.begin(), codes.end());
    check::that(worst_code(codes) == 2, "and at the same place reversed");
    codes[0].stable = false;
    codes[0].peaking_db = 0;
    check::that(worst_code(codes) == 0, "an unstable code is worst whatever its figure");
}

// Z = (1 + s R1 C1) / (s C1) with C2, C3 and R3 negligible and a 50 GHz reference:
// |G| = K sqrt(1 + w^2 tau^2) / w^2 = 1 and the margin is atan(w tau)
TEST(loop_figures_match_second_order_closed_form) {
    Params p = synthetic();
    p.f_ref_hz = 50e9;
    p.lpf_c2_f = p.lpf_c3_f = 1e-16;
    p.vco_cload_vf_f = p.vco_cload_vr_f = 0;
    p.lpf_r3_ohm = 1;
    double icp = 100e-6, kvco = 120e6, n = 10;
    LinearLoop loop(p, 1, icp, kvco, n);
    LoopFigures got = loop_figures(loop);
    double k = icp * kvco / (n * p.lpf_c1_f), tau = p.lpf_r1_ohm[1] * p.lpf_c1_f;
    double w2 = 0.5 * (k * k * tau * tau + std::sqrt(std::pow(k * tau, 4) + 4 * k * k));
    double w = std::sqrt(w2);
    check::near(got.crossover_hz, w / (2 * pi), 1e-3, "crossover");
    check::within(got.phase_margin_deg, std::atan(w * tau) * 180 / pi, 0.05, "phase margin in degrees");

    bool thrown = false;
    try {
        loop_figures(LinearLoop(p, 1, 1e-12, kvco, n));
    } catch (const ParamError &) {
        thrown = true;
    }
    check::that(thrown, "a loop that never reaches a gain of 1 above 1 kHz is refused");
}

TEST(noise_modulator_term_matches_closed_form) {
    Params p = synthetic();
    LockPoint point = lock_point(p, 10.37, 1);
    NoiseResult r = phase_noise(p, point, true);
    LinearLoop loop(p, 1, point.icp_a, point.kvco_hz_v, point.n);
    for (size_t i : {size_t(0), r.f_hz.size() / 2, r.f_hz.size() - 1}) {
        double f = r.f_hz[i];
        double shape = std::pow(2 * std::sin(pi * f / 50e6), 4);
        double h2 = std::norm(loop.closed_loop(f));
        double expected = std::pow(2 * pi, 2) / 50e6 * (shape / 12 + 0.25 / std::pow(65536.0, 2)) * h2;
        check::within(r.l_dbc_hz[noise_modulator][i], 10 * std::log10(expected), 1e-9,
                      "MASH 1-1-1 at " + std::to_string(f / 1e6) + " MHz");
    }
    NoiseResult integer = phase_noise(p, lock_point(p, 10, 1), false);
    check::that(integer.jitter_s[noise_modulator] == 0, "no modulator term in integer mode");
    double vco_table = -105 - 20 * std::log10(25.0) + 10 * std::log10(1 + 0.004);
    check::within(integer.l_dbc_hz[noise_vco].back(), vco_table, 1.5, "the ring's own noise outside the loop");
    check::that(integer.l_dbc_hz[noise_vco].front() < -105 - 20 * std::log10(0.1) - 10, "and suppressed inside it");
}
