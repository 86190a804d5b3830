#pragma once

#include <array>

#include "params.h"

namespace hoira {

// node voltages, differential: v1 across C1, v2 at the pump (ap - an), v3 = vd (vf - vr)
struct FilterState {
    double v1 = 0, v2 = 0, v3 = 0;
};

enum class FilterMode { linear, clamped, preset };

// R1 in series with C1 and C2 across the pump node, R3 to vd with C3 across it.
// Between events the pump current is constant and the state moves exactly:
//   x(t) = exp(A t) x0 + integral of exp(A s) ds * b i
// done in the modes of the symmetric form C^-1/2 G C^-1/2 = U diag(lambda) U^T.
class Filter {
public:
    explicit Filter(const Params &params);

    const FilterState &state() const { return x_; }
    void set_state(const FilterState &x);
    FilterMode mode() const { return mode_; }

    // start an interval with pump current i (positive raises vd); preset ties v2 and v3 to 0
    void begin(double current_a, bool preset);
    FilterState at(double dt) const;
    double vd_at(double dt) const;
    void advance(double dt);

    // first time in (0, h] where the pump node reaches a compliance limit, or a negative value
    double compliance_crossing(double h) const;
    // enter the clamp at the limit just reached
    void clamp();

    // free filter over t (no pump current): exp(A t), and the integral of vd over t, per unit of
    // each node's starting voltage
    void transition(double t, double phi[3][3], double vd_integral[3]) const;

    // modes: rates lambda (1/s, the first is 0) and the shortest time constant
    const std::array<double, 3> &rates() const { return lambda_; }
    double shortest_time_constant() const { return tau_min_; }

    double r1, c1, c2, r3, c3;
    double v_min, v_max;

private:
    double node_at(int node, double dt) const;

    std::array<double, 3> lambda_{};
    double w_[3][3]{};      // x = w z
    double w_inv_[3][3]{};  // z = w_inv x
    std::array<double, 3> beta_{};  // modal input gains
    double tau_min_ = 0;

    FilterState x_;
    FilterMode mode_ = FilterMode::linear;
    double current_ = 0;
    double clamp_v_ = 0;
    std::array<double, 3> z0_{};
};

}
