#include <complex>

#include "check.h"
#include "filter.h"
#include "linear.h"

using namespace hoira;

namespace {

constexpr double pi = 3.14159265358979323846;

Params wide_compliance() {
    Params p = load_params(check::data("synthetic.params"));
    p.cp_vd_min_v = -1e3;
    p.cp_vd_max_v = 1e3;
    return p;
}

// C3 with half of each side's load, for the synthetic set's equal loads
double c3_seen(const Params &p) {
    check::that(p.vco_cload_vf_f == p.vco_cload_vr_f, "equal loads in the closed form");
    return p.lpf_c3_f + p.vco_cload_vf_f / 2;
}

// partial fractions of I (1 + s R1 C1) / (s^2 D(s)), D(s) = Ct + a1 s + a2 s^2
double vd_step(const Params &p, double current, double t, unsigned code = 1) {
    double c3 = c3_seen(p);
    double r1c1 = p.lpf_r1_ohm[code] * p.lpf_c1_f, r3c3 = p.lpf_r3_ohm * c3;
    double ct = p.lpf_c1_f + p.lpf_c2_f + c3;
    double a1 = r1c1 * (p.lpf_c2_f + c3) + r3c3 * (p.lpf_c1_f + p.lpf_c2_f);
    double a2 = r1c1 * r3c3 * p.lpf_c2_f;
    double root = std::sqrt(a1 * a1 - 4 * a2 * ct);
    double poles[2] = {(-a1 + root) / (2 * a2), (-a1 - root) / (2 * a2)};
    double v = t / ct + (r1c1 * ct - a1) / (ct * ct);
    for (double pole : poles)
        v += (1 + pole * r1c1) / (pole * pole * (a1 + 2 * a2 * pole)) * std::exp(pole * t);
    return current * v;
}

}

TEST(filter_current_step_matches_closed_form) {
    Params p = wide_compliance();
    for (double t : {0.5e-9, 3e-9, 20e-9, 200e-9, 2e-6}) {
        Filter f(p, 1);
        f.begin(100e-6, false);
        f.advance(t);
        check::near(f.state().v3, vd_step(p, 100e-6, t), 1e-6, "one interval of " + std::to_string(t * 1e9) + " ns");
    }
    Filter f(p, 1);
    for (int i = 0; i < 400; ++i) {
        f.begin(-30e-6, false);
        f.advance(0.5e-9);
    }
    check::near(f.state().v3, vd_step(p, -30e-6, 200e-9), 1e-6, "400 intervals of 0.5 ns, negative current");
}

TEST(filter_takes_the_codes_own_r1) {
    Params p = wide_compliance();
    for (unsigned code : {0u, 3u}) {
        Filter f(p, code);
        check::that(f.code() == code && f.r1 == p.lpf_r1_ohm[code], "code " + std::to_string(code) + " reads its R1");
        f.begin(100e-6, false);
        f.advance(20e-9);
        check::near(f.state().v3, vd_step(p, 100e-6, 20e-9, code), 1e-6, "and steps as its closed form");
    }
    Filter low(p, 0), high(p, 3);
    low.begin(100e-6, false);
    high.begin(100e-6, false);
    low.advance(20e-9);
    high.advance(20e-9);
    check::that(low.state().v3 > 1.1 * high.state().v3, "the larger R1 of code 00 gives the larger step");
}

TEST(filter_conserves_charge) {
    Params p = wide_compliance();
    Filter f(p, 1);
    f.set_state({0.1, -0.2, 0.3});
    double q0 = p.lpf_c1_f * 0.1 - p.lpf_c2_f * 0.2 + c3_seen(p) * 0.3;
    f.begin(40e-6, false);
    f.advance(7e-9);
    const FilterState &x = f.state();
    double q = p.lpf_c1_f * x.v1 + p.lpf_c2_f * x.v2 + c3_seen(p) * x.v3;
    check::near(q - q0, 40e-6 * 7e-9, 1e-9, "charge gained equals I t");

    // unequal loads: each side's branch holds its own charge
    p.vco_cload_vf_f = 0.3e-12;
    p.vco_cload_vr_f = 3.3e-12;
    Filter g(p, 1);
    g.set_state({0.1, -0.2, 0.3, 0.05});
    auto charge = [&g](const FilterState &state) {
        auto x = Filter::nodes(state);
        double q = 0;
        for (int k = 0; k < filter_nodes; ++k)
            for (int m = 0; m < filter_nodes; ++m)
                q += g.capacitance()[k][m] * x[m];
        return q;
    };
    double before = charge(g.state());
    g.begin(40e-6, false);
    g.advance(7e-9);
    check::near(charge(g.state()) - before, 40e-6 * 7e-9, 1e-9, "and with unequal loads");
}

TEST(filter_unequal_loads_pole_on_each_side) {
    Params p = wide_compliance();
    auto step = [&p](double load_f, double load_r) {
        p.vco_cload_vf_f = load_f;
        p.vco_cload_vr_f = load_r;
        Filter f(p, 1);
        f.begin(100e-6, false);
        f.advance(20e-9);
        return f.state();
    };
    FilterState ab = step(0.3e-12, 3.3e-12), ba = step(3.3e-12, 0.3e-12);
    FilterState light = step(0.3e-12, 0.3e-12), heavy = step(3.3e-12, 3.3e-12);
    check::near(ab.v3, ba.v3, 1e-9, "vd the same with the loads swapped");
    check::near(ab.skew, -ba.skew, 1e-9, "and the skew reversed");
    check::that(ab.skew > 0, "the lighter side runs ahead");
    check::that(heavy.v3 < ab.v3 && ab.v3 < light.v3, "vd between the equal light and equal heavy loads");

    // a sine of current through the solver against the closed form's impedance
    p.vco_cload_vf_f = 0.3e-12;
    p.vco_cload_vr_f = 3.3e-12;
    LinearLoop loop(p, 1, 100e-6, 200e6, 10);
    for (double hz : {0.3e6, 2e6, 8e6}) {
        Filter f(p, 1);
        double h = 1 / hz / 400, amplitude = 1e-6;
        int periods = 40;
        complex sum = 0;
        for (int k = 0; k < 400 * periods; ++k) {
            double mid = (k + 0.5) * h;
            f.begin(amplitude * std::cos(2 * pi * hz * mid), false);
            f.advance(h);
            if (k >= 400 * (periods - 2))
                sum += f.state().v3 * std::exp(complex(0, -2 * pi * hz * (k + 1) * h));
        }
        complex measured = sum / (0.5 * 800 * amplitude);
        complex expected = loop.filter_z(hz);
        check::near(std::abs(measured), std::abs(expected), 2e-3, "|Z| at " + std::to_string(hz / 1e6) + " MHz");
        check::within(std::arg(measured / expected), 0.0, 2e-3, "and its phase");
    }
}

TEST(filter_clamps_at_compliance) {
    Params p = load_params(check::data("synthetic.params"));
    Filter f(p, 1);
    double t = 0;
    for (int i = 0; i < 2000 && f.mode() != FilterMode::clamped; ++i) {
        f.begin(100e-6, false);
        double crossing = f.compliance_crossing(1e-9);
        if (crossing >= 0) {
            f.advance(crossing);
            f.clamp();
            t += crossing;
        } else {
            f.advance(1e-9);
            t += 1e-9;
        }
    }
    check::that(f.mode() == FilterMode::clamped, "the pump node reaches its limit");
    check::near(f.state().v2, p.cp_vd_max_v, 1e-12, "held at cp_vd_max_v");
    for (int i = 0; i < 500; ++i) {
        f.begin(100e-6, false);
        f.advance(1e-9);
    }
    check::that(f.mode() == FilterMode::clamped && f.state().v2 == p.cp_vd_max_v, "stays clamped while pushed");
    check::within(f.state().v3, p.cp_vd_max_v, 1e-3, "vd settles at the limit");
    f.begin(-100e-6, false);
    check::that(f.mode() == FilterMode::linear, "a reversed current leaves the clamp");
    f.advance(1e-9);
    check::that(f.state().v2 < p.cp_vd_max_v, "and pulls the pump node back");
}

TEST(filter_preset_ties_vd_to_zero) {
    Params p = load_params(check::data("synthetic.params"));
    Filter f(p, 1);
    f.set_state({0.3, 0.2, 0.1});
    f.begin(100e-6, true);
    f.advance(100e-9);
    check::that(f.state().v2 == 0 && f.state().v3 == 0, "pump node and vd at 0");
    check::near(f.state().v1, 0.3 * std::exp(-100e-9 / (p.lpf_r1_ohm[1] * p.lpf_c1_f)), 1e-12,
                "C1 empties through R1");
}
