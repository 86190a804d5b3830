#pragma once

#include <array>

#include "params.h"

namespace hoira {

// differential, v1 across C1, v2 at the pump (ap - an), v3 = vd (vf - vr)
struct FilterState {
    double v1 = 0, v2 = 0, v3 = 0;
};

enum class FilterMode { linear, clamped, preset };

// x(t) = exp(A t) x0 + integral of exp(A s) ds b i, exact between events, in the modes of
// C^-1/2 G C^-1/2 = U diag(lambda) U^T
class Filter {
public:
    // R1 is the pump code's own
    Filter(const Params &params, unsigned icp_code);

    const FilterState &state() const { return state_; }
    void set_state(const FilterState &state);
    FilterMode mode() const { return mode_; }

    // current_a > 0 raises vd, and preset ties v2 and v3 to 0
    void begin(double current_a, bool preset);
    FilterState at(double dt) const;
    double vd_at(double dt) const;
    void advance(double dt);

    // first time in (0, h] at a compliance limit, or a negative value
    double compliance_crossing(double h) const;
    void clamp();

    // exp(A t) and the integral of vd per volt of each node, with no pump current
    void transition(double t, double phi[3][3], double vd_integral[3]) const;

    const std::array<double, 3> &rates() const { return lambda_; }   // 1/s, the first is 0
    double shortest_time_constant() const { return tau_min_; }

    unsigned code() const { return code_; }

    double r1, c1, c2, r3, c3;
    double v_min, v_max;

private:
    double node_at(int node, double dt) const;

    unsigned code_;
    std::array<double, 3> lambda_{};
    double to_nodes_[3][3]{};
    double to_modes_[3][3]{};
    std::array<double, 3> mode_gain_{};
    double tau_min_ = 0;

    FilterState state_;
    FilterMode mode_ = FilterMode::linear;
    double current_ = 0;
    double clamp_v_ = 0;
    std::array<double, 3> modes_start_{};
};

}
