#include "tuning.h"

#include <algorithm>
#include <cmath>

namespace hoira {

namespace {

// weighted harmonic mean of the secants
std::vector<double> knot_slopes(const std::vector<double> &x, const std::vector<double> &y) {
    size_t n = x.size();
    std::vector<double> h(n - 1), delta(n - 1), d(n, 0.0);
    for (size_t k = 0; k + 1 < n; ++k) {
        h[k] = x[k + 1] - x[k];
        delta[k] = (y[k + 1] - y[k]) / h[k];
    }
    if (n == 2) {
        d[0] = d[1] = delta[0];
        return d;
    }
    for (size_t k = 1; k + 1 < n; ++k) {
        if (delta[k - 1] * delta[k] <= 0)
            continue;
        double w1 = 2 * h[k] + h[k - 1], w2 = h[k] + 2 * h[k - 1];
        d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k]);
    }
    // three-point end slopes, kept monotone
    auto end = [](double h0, double h1, double d0, double d1) {
        double s = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
        if (s * d0 <= 0)
            return 0.0;
        if (d0 * d1 <= 0 && std::fabs(s) > std::fabs(3 * d0))
            return 3 * d0;
        return s;
    };
    d[0] = end(h[0], h[1], delta[0], delta[1]);
    d[n - 1] = end(h[n - 2], h[n - 3], delta[n - 2], delta[n - 3]);
    return d;
}

}

Tuning::Tuning(const Params &params) : grid_(params.vco_vd_v) {
    for (int band = 0; band < band_count; ++band) {
        frequencies_.push_back(params.vco_f_hz[band]);
        slopes_.push_back(knot_slopes(grid_, params.vco_f_hz[band]));
    }
}

double Tuning::f(unsigned band, double vd) const {
    const auto &y = frequencies_[band];
    const auto &d = slopes_[band];
    if (vd <= grid_.front())
        return scale_ * y.front();
    if (vd >= grid_.back())
        return scale_ * y.back();
    size_t k = std::upper_bound(grid_.begin(), grid_.end(), vd) - grid_.begin() - 1;
    double h = grid_[k + 1] - grid_[k];
    double s = (vd - grid_[k]) / h;
    double s2 = s * s, s3 = s2 * s;
    double value = (2 * s3 - 3 * s2 + 1) * y[k] + (s3 - 2 * s2 + s) * h * d[k] +
                   (-2 * s3 + 3 * s2) * y[k + 1] + (s3 - s2) * h * d[k + 1];
    return scale_ * value;
}

double Tuning::slope(unsigned band, double vd) const {
    const auto &y = frequencies_[band];
    const auto &d = slopes_[band];
    if (vd < grid_.front() || vd > grid_.back())
        return 0;
    size_t k = std::upper_bound(grid_.begin(), grid_.end(), vd) - grid_.begin() - 1;
    k = std::min(k, grid_.size() - 2);
    double h = grid_[k + 1] - grid_[k];
    double s = (vd - grid_[k]) / h;
    double s2 = s * s;
    double value = ((6 * s2 - 6 * s) * y[k] + (-6 * s2 + 6 * s) * y[k + 1]) / h +
                   (3 * s2 - 4 * s + 1) * d[k] + (3 * s2 - 2 * s) * d[k + 1];
    return scale_ * value;
}

bool Tuning::vd_for(unsigned band, double f_hz, double lo, double hi, double &vd) const {
    double f_lo = f(band, lo), f_hi = f(band, hi);
    if (f_hz < std::min(f_lo, f_hi) || f_hz > std::max(f_lo, f_hi)) {
        vd = std::fabs(f_hz - f_lo) < std::fabs(f_hz - f_hi) ? lo : hi;
        return false;
    }
    bool rising = f_hi >= f_lo;
    for (int i = 0; i < 200 && hi - lo > 1e-15; ++i) {
        double mid = 0.5 * (lo + hi);
        if ((f(band, mid) < f_hz) == rising)
            lo = mid;
        else
            hi = mid;
    }
    vd = 0.5 * (lo + hi);
    return true;
}

}
