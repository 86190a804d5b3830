#pragma once

#include <vector>

#include "params.h"

namespace hoira {

// f(band, vd) from the fitted table: monotone piecewise cubic (Fritsch and Carlson) in vd,
// held flat beyond the grid's ends
class Tuning {
public:
    explicit Tuning(const Params &params);

    double f(unsigned band, double vd) const;
    double slope(unsigned band, double vd) const;   // Hz/V
    // vd in [lo, hi] where f(band, vd) = f_hz, clipped to the ends; returns false if outside
    bool vd_for(unsigned band, double f_hz, double lo, double hi, double &vd) const;

    void set_scale(double scale) { scale_ = scale; }
    double scale() const { return scale_; }
    double vd_lo() const { return grid_.front(); }
    double vd_hi() const { return grid_.back(); }

private:
    std::vector<double> grid_;
    std::vector<std::vector<double>> f_, d_;   // values and knot slopes a band
    double scale_ = 1;
};

}
