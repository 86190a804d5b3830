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
    LinearLoop loop(p, 100e-6, 120e6, 10);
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
    LinearLoop fast(p, 100e-6, 120e6, 10000);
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
    LinearLoop at(p, r.worst.icp_a, r.worst.kvco_hz_v, r.worst.n);
    double again = peaking_db([&](double f) { return at.closed_loop(f); }, 1e3, 25e6);
    check::within(again, r.peaking_db, 1e-6, "the named point gives the figure");
    // less loop gain peaks more with this filter
    PeakingResult low = worst_peaking(p, 0);
    check::that(low.peaking_db > r.peaking_db, "half the pump current peaks more");
}

TEST(noise_modulator_term_matches_closed_form) {
    Params p = synthetic();
    LockPoint point = lock_point(p, 10.37, 1);
    NoiseResult r = phase_noise(p, point, true);
    LinearLoop loop(p, point.icp_a, point.kvco_hz_v, point.n);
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
