#include <complex>

#include "check.h"
#include "filter.h"

using namespace hoira;

namespace {

Params wide_compliance() {
    Params p = load_params(check::data("synthetic.params"));
    p.cp_vd_min_v = -1e3;
    p.cp_vd_max_v = 1e3;
    return p;
}

// partial fractions of I (1 + s R1 C1) / (s^2 D(s)), D(s) = Ct + a1 s + a2 s^2
double vd_step(const Params &p, double current, double t, unsigned code = 1) {
    double r1c1 = p.lpf_r1_ohm[code] * p.lpf_c1_f, r3c3 = p.lpf_r3_ohm * p.lpf_c3_f;
    double ct = p.lpf_c1_f + p.lpf_c2_f + p.lpf_c3_f;
    double a1 = r1c1 * (p.lpf_c2_f + p.lpf_c3_f) + r3c3 * (p.lpf_c1_f + p.lpf_c2_f);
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
    double q0 = p.lpf_c1_f * 0.1 - p.lpf_c2_f * 0.2 + p.lpf_c3_f * 0.3;
    f.begin(40e-6, false);
    f.advance(7e-9);
    const FilterState &x = f.state();
    double q = p.lpf_c1_f * x.v1 + p.lpf_c2_f * x.v2 + p.lpf_c3_f * x.v3;
    check::near(q - q0, 40e-6 * 7e-9, 1e-9, "charge gained equals I t");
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
