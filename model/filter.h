#pragma once

#include <algorithm>
#include <array>

#include "params.h"

namespace hoira {

// differential, v1 across C1, v2 at the pump (ap - an), v3 = vd (vf - vr). The ring loads vf and
// vr unequally, so the two sides' halves of vd part: skew is half their difference, 0 wherever
// the filter has settled.
struct FilterState {
    double v1 = 0, v2 = 0, v3 = 0, skew = 0;
};

enum class FilterMode { linear, clamped, preset };

// x(t) = exp(A t) x0 + integral of exp(A s) ds b i, exact between events, in the modes of
// L^-1 G L^-T = U diag(lambda) U^T with C = L L^T. Nodes v1, v2 and one for each side, 2 vf and
// -2 vr, each 2 R3 from v2, with vd their mean. C3 is floating between vf and vr and the pump's
// common-mode feedback holds ap and an, so the two side nodes share C3 / 4 and each has
// (C3 + its load) / 4.
constexpr int filter_nodes = 4;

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
    void transition(double t, double phi[filter_nodes][filter_nodes], double vd_integral[filter_nodes]) const;

    const std::array<double, filter_nodes> &rates() const { return lambda_; }   // 1/s, the first is 0
    double shortest_time_constant() const { return tau_min_; }
    double shorter_pole() const { return r3 * std::min(c3f, c3r); }   // R3 C3 of the lighter side

    unsigned code() const { return code_; }

    // nodes of a state, and back
    static std::array<double, filter_nodes> nodes(const FilterState &state);
    static FilterState state_of(const std::array<double, filter_nodes> &x);
    const double (&capacitance() const)[filter_nodes][filter_nodes] { return farads_; }

    double r1, c1, c2, r3, c3, c3f, c3r;     // c3f and c3r: C3 with half that side's load
    double v_min, v_max;

private:
    double farads_[filter_nodes][filter_nodes]{};
    double node_at(int node, double dt) const;

    unsigned code_;
    std::array<double, filter_nodes> lambda_{};
    double to_nodes_[filter_nodes][filter_nodes]{};
    double to_modes_[filter_nodes][filter_nodes]{};
    std::array<double, filter_nodes> mode_gain_{};
    double tau_min_ = 0;

    FilterState state_;
    FilterMode mode_ = FilterMode::linear;
    double current_ = 0;
    double clamp_v_ = 0;
    std::array<double, filter_nodes> modes_start_{};
};

}
