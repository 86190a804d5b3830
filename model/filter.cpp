#include "filter.h"

#include <algorithm>
#include <cmath>

#include <Eigen/Dense>

namespace hoira {

namespace {

// (1 - exp(-lambda t)) / lambda
double charge_gain(double lambda, double t) {
    return lambda == 0 ? t : -std::expm1(-lambda * t) / lambda;
}

}

Filter::Filter(const Params &params, unsigned icp_code)
    : r1(params.lpf_r1_ohm[icp_code & 3u]), c1(params.lpf_c1_f), c2(params.lpf_c2_f), r3(params.lpf_r3_ohm),
      c3(params.lpf_c3_f), c3f(params.lpf_c3_f + params.vco_cload_vf_f / 2),
      c3r(params.lpf_c3_f + params.vco_cload_vr_f / 2), v_min(params.cp_vd_min_v), v_max(params.cp_vd_max_v),
      code_(icp_code & 3u) {
    using Matrix = Eigen::Matrix<double, filter_nodes, filter_nodes>;
    double g1 = 1 / r1, g3 = 0.5 / r3;
    Matrix conductance, farads;
    conductance << g1, -g1, 0, 0,
                   -g1, g1 + 2 * g3, -g3, -g3,
                   0, -g3, g3, 0,
                   0, -g3, 0, g3;
    double load_f = params.vco_cload_vf_f, load_r = params.vco_cload_vr_f;
    farads << c1, 0, 0, 0,
              0, c2, 0, 0,
              0, 0, (c3 + load_f) / 4, c3 / 4,
              0, 0, c3 / 4, (c3 + load_r) / 4;
    for (int k = 0; k < filter_nodes; ++k)
        for (int m = 0; m < filter_nodes; ++m)
            farads_[k][m] = farads(k, m);
    Matrix lower = farads.llt().matrixL();
    Matrix lower_inverse = lower.inverse();
    Matrix symmetric = lower_inverse * conductance * lower_inverse.transpose();
    Eigen::SelfAdjointEigenSolver<Matrix> modes(0.5 * (symmetric + symmetric.transpose()));
    Eigen::Matrix<double, filter_nodes, 1> lambda = modes.eigenvalues();
    Matrix u = modes.eigenvectors();
    Matrix nodes = lower_inverse.transpose() * u, into_modes = u.transpose() * lower.transpose();
    Eigen::Matrix<double, filter_nodes, 1> gain = u.transpose() * lower_inverse.col(1);

    // the charge mode is lossless, so its rate is set to 0 exactly
    lambda(0) = 0;
    for (int i = 0; i < filter_nodes; ++i) {
        lambda_[i] = lambda(i);
        mode_gain_[i] = gain(i);
        for (int k = 0; k < filter_nodes; ++k) {
            to_nodes_[k][i] = nodes(k, i);
            to_modes_[i][k] = into_modes(i, k);
        }
    }
    tau_min_ = 1 / lambda_[filter_nodes - 1];
}

std::array<double, filter_nodes> Filter::nodes(const FilterState &state) {
    return {state.v1, state.v2, state.v3 + state.skew, state.v3 - state.skew};
}

FilterState Filter::state_of(const std::array<double, filter_nodes> &x) {
    return {x[0], x[1], 0.5 * (x[2] + x[3]), 0.5 * (x[2] - x[3])};
}

void Filter::set_state(const FilterState &state) {
    state_ = state;
    mode_ = FilterMode::linear;
}

void Filter::begin(double current_a, bool preset) {
    current_ = current_a;
    if (preset) {
        mode_ = FilterMode::preset;
        state_.v2 = state_.v3 = state_.skew = 0;
        return;
    }

    // held at the limit while the pump can supply what the filter draws there
    auto x = nodes(state_);
    auto drawn = [&](double v) { return (v - x[0]) / r1 + (v - x[2]) / (2 * r3) + (v - x[3]) / (2 * r3); };
    const double margin = 1e-9;
    if (state_.v2 >= v_max - margin && current_ >= drawn(v_max)) {
        mode_ = FilterMode::clamped;
        clamp_v_ = v_max;
        state_.v2 = v_max;
        return;
    }
    if (state_.v2 <= v_min + margin && current_ <= drawn(v_min)) {
        mode_ = FilterMode::clamped;
        clamp_v_ = v_min;
        state_.v2 = v_min;
        return;
    }

    mode_ = FilterMode::linear;
    for (int i = 0; i < filter_nodes; ++i) {
        modes_start_[i] = 0;
        for (int k = 0; k < filter_nodes; ++k)
            modes_start_[i] += to_modes_[i][k] * x[k];
    }
}

double Filter::node_at(int node, double dt) const {
    switch (mode_) {
    case FilterMode::preset:
        return node == 0 ? state_.v1 * std::exp(-dt / (r1 * c1)) : 0.0;
    case FilterMode::clamped: {
        if (node == 1)
            return clamp_v_;
        if (node == 0)
            return clamp_v_ + (state_.v1 - clamp_v_) * std::exp(-dt / (r1 * c1));
        double start = nodes(state_)[node], tau = r3 * (node == 2 ? c3f : c3r);
        return clamp_v_ + (start - clamp_v_) * std::exp(-dt / tau);
    }
    case FilterMode::linear:
        break;
    }
    double v = to_nodes_[node][0] * (modes_start_[0] + mode_gain_[0] * current_ * dt);
    for (int i = 1; i < filter_nodes; ++i) {
        double fall = std::expm1(-lambda_[i] * dt);
        v += to_nodes_[node][i] * ((1 + fall) * modes_start_[i] - mode_gain_[i] * current_ * fall / lambda_[i]);
    }
    return v;
}

FilterState Filter::at(double dt) const {
    return state_of({node_at(0, dt), node_at(1, dt), node_at(2, dt), node_at(3, dt)});
}

double Filter::vd_at(double dt) const { return 0.5 * (node_at(2, dt) + node_at(3, dt)); }

void Filter::advance(double dt) {
    FilterState next = at(dt);
    FilterMode mode = mode_;
    state_ = next;
    if (mode == FilterMode::linear)
        begin(current_, false);
}

double Filter::compliance_crossing(double h) const {
    if (mode_ != FilterMode::linear || h <= 0)
        return -1;
    auto outside = [&](double v) { return v > v_max || v < v_min; };
    int samples = std::clamp(int(std::ceil(h / (0.5 * tau_min_))), 1, 256);
    double t0 = 0;
    for (int j = 1; j <= samples; ++j) {
        double t1 = h * j / samples;
        if (outside(node_at(1, t1))) {
            double limit = node_at(1, t1) > v_max ? v_max : v_min;
            double sign = limit == v_max ? 1 : -1;
            for (int i = 0; i < 100 && t1 - t0 > 1e-18; ++i) {
                double mid = 0.5 * (t0 + t1);
                if (sign * (node_at(1, mid) - limit) >= 0)
                    t1 = mid;
                else
                    t0 = mid;
            }
            return t1;
        }
        t0 = t1;
    }
    return -1;
}

void Filter::clamp() {
    double limit = state_.v2 >= 0.5 * (v_max + v_min) ? v_max : v_min;
    state_.v2 = limit;
    clamp_v_ = limit;
    mode_ = FilterMode::clamped;
}

void Filter::transition(double t, double phi[filter_nodes][filter_nodes], double vd_integral[filter_nodes]) const {
    for (int k = 0; k < filter_nodes; ++k) {
        vd_integral[k] = 0;
        for (int m = 0; m < filter_nodes; ++m)
            phi[k][m] = 0;
    }
    for (int i = 0; i < filter_nodes; ++i) {
        double decay = std::exp(-lambda_[i] * t), gain = charge_gain(lambda_[i], t);
        double vd_node = 0.5 * (to_nodes_[2][i] + to_nodes_[3][i]);
        for (int k = 0; k < filter_nodes; ++k) {
            vd_integral[k] += vd_node * gain * to_modes_[i][k];
            for (int m = 0; m < filter_nodes; ++m)
                phi[k][m] += to_nodes_[k][i] * decay * to_modes_[i][m];
        }
    }
}

}
