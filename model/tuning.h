#pragma once

#include <vector>

#include "params.h"

namespace hoira {

// monotone cubic in vd (Fritsch and Carlson), flat beyond the grid
class Tuning {
public:
    explicit Tuning(const Params &params);

    double f(unsigned band, double vd) const;
    double slope(unsigned band, double vd) const;   // Hz/V
    // false, with vd at the nearer end, when f_hz lies outside [lo, hi]
    bool vd_for(unsigned band, double f_hz, double lo, double hi, double &vd) const;

    void set_scale(double scale) { scale_ = scale; }
    double scale() const { return scale_; }
    double vd_lo() const { return grid_.front(); }
    double vd_hi() const { return grid_.back(); }

private:
    std::vector<double> grid_;
    std::vector<std::vector<double>> frequencies_, slopes_;
    double scale_ = 1;
};

}
