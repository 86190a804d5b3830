#include "linear.h"

#include <algorithm>
#include <cmath>
#include <limits>

#include <Eigen/Dense>

namespace hoira {

namespace {

constexpr double pi = 3.14159265358979323846;

double icp_of(const Params &params, unsigned icp_code) {
    return 0.5 * (params.cp_up_a + params.cp_dn_a) * params.cp_code_scale[icp_code & 3u];
}

// linear in log f, y in dB or a log10
double table_at(const std::vector<double> &f, const std::vector<double> &y, double f_hz) {
    if (f_hz < f.front() * (1 - 1e-12) || f_hz > f.back() * (1 + 1e-12))
        throw ParamError("noise tables: " + std::to_string(f_hz) + " Hz lies outside noise_f_hz");
    size_t k = std::upper_bound(f.begin(), f.end(), f_hz) - f.begin();
    k = std::clamp<size_t>(k, 1, f.size() - 1);
    double fraction = std::log(f_hz / f[k - 1]) / std::log(f[k] / f[k - 1]);
    return y[k - 1] + fraction * (y[k] - y[k - 1]);
}

std::vector<double> log10_of(const std::vector<double> &values) {
    std::vector<double> logs;
    for (double value : values)
        logs.push_back(std::log10(value));
    return logs;
}

}

LinearLoop::LinearLoop(const Params &params, unsigned icp_code, double icp_a, double kvco_hz_v, double n)
    : filter_(params, icp_code), icp_(icp_a), kvco_(kvco_hz_v), n_(n), f_ref_(params.f_ref_hz) {
    // the filter's nodes and the divider's advance y, y' = Kvco vd / (N f_ref)
    constexpr int y = filter_nodes;
    double phi[filter_nodes][filter_nodes], vd_integral[filter_nodes];
    filter_.transition(1 / f_ref_, phi, vd_integral);
    double advance = kvco_ / (n_ * f_ref_);
    for (int r = 0; r < filter_nodes; ++r)
        for (int c = 0; c < filter_nodes; ++c)
            phi_[r][c] = phi[r][c];
    for (int c = 0; c < filter_nodes; ++c)
        phi_[y][c] = advance * vd_integral[c];
    phi_[y][y] = 1;
}

complex LinearLoop::filter_z(double f_hz) const {
    complex s(0, 2 * pi * f_hz);
    const Filter &lpf = filter_;
    complex zero_branch = 1.0 / (lpf.r1 + 1.0 / (s * lpf.c1));
    // the side nodes per volt of v2
    const auto &c = lpf.capacitance();
    complex g3 = 0.5 / lpf.r3, a = g3 + s * c[2][2], b = s * c[2][3], d = g3 + s * c[3][3];
    complex det = a * d - b * b, side_f = g3 * (d - b) / det, side_r = g3 * (a - b) / det;
    complex node = 1.0 / (s * lpf.c2 + zero_branch + g3 * (2.0 - side_f - side_r));
    return node * 0.5 * (side_f + side_r);
}

complex LinearLoop::open_loop(double f_hz) const {
    complex s(0, 2 * pi * f_hz);
    return icp_ * kvco_ * filter_z(f_hz) / (n_ * s);
}

complex LinearLoop::sampled_open_loop(double f_hz) const {
    complex z = std::exp(complex(0, 2 * pi * f_hz / f_ref_));
    Eigen::Matrix<complex, states, states> z_minus_phi;
    Eigen::Matrix<complex, states, 1> b;
    for (int r = 0; r < states; ++r) {
        for (int c = 0; c < states; ++c)
            z_minus_phi(r, c) = (r == c ? z : 0.0) - phi_[r][c];
        b(r) = phi_[r][1] / filter_.c2;
    }
    Eigen::Matrix<complex, states, 1> x = z_minus_phi.partialPivLu().solve(b);
    return icp_ * x(states - 1);
}

complex LinearLoop::aliased_open_loop(double f_hz, int terms) const {
    complex sum = open_loop(f_hz);
    for (int m = 1; m <= terms; ++m)
        sum += open_loop(f_hz + m * f_ref_) + open_loop(f_hz - m * f_ref_);
    return sum;
}

complex LinearLoop::closed_loop(double f_hz) const {
    return open_loop(f_hz) / (1.0 + sampled_open_loop(f_hz));
}

complex LinearLoop::closed_loop_continuous(double f_hz) const {
    complex g = open_loop(f_hz);
    return g / (1.0 + g);
}

bool LinearLoop::stable() const {
    // x[k+1] = Phi (I - Icp b c) x[k]
    using Matrix = Eigen::Matrix<double, states, states>;
    Matrix phi, charge = Matrix::Identity();
    for (int r = 0; r < states; ++r)
        for (int c = 0; c < states; ++c)
            phi(r, c) = phi_[r][c];
    charge(1, states - 1) = -icp_ / filter_.c2;
    Eigen::EigenSolver<Matrix> poles(phi * charge);
    for (int i = 0; i < states; ++i)
        if (std::abs(poles.eigenvalues()(i)) >= 1 - 1e-12)
            return false;
    return true;
}

std::vector<double> LinearLoop::step_errors(double step_s, size_t cycles) const {
    std::vector<double> errors;
    std::array<double, states> x{};
    for (size_t k = 0; k < cycles; ++k) {
        double error = step_s - x[states - 1];
        errors.push_back(error);
        x[1] += icp_ * error / filter_.c2;
        std::array<double, states> next{};
        for (int r = 0; r < states; ++r)
            for (int c = 0; c < states; ++c)
                next[r] += phi_[r][c] * x[c];
        x = next;
    }
    return errors;
}

double peaking_db(const std::function<complex(double)> &closed_loop, double f_lo, double f_hi) {
    const int points = 240;
    double best = 0, best_f = f_lo;
    auto gain = [&](double f) { return std::abs(closed_loop(f)); };
    double ratio = std::log(f_hi / f_lo);
    for (int i = 0; i <= points; ++i) {
        double f = f_lo * std::exp(ratio * i / points);
        double g = gain(f);
        if (g > best) {
            best = g;
            best_f = f;
        }
    }
    // golden section in log f
    double step = std::exp(ratio / points);
    double a = std::log(std::max(f_lo, best_f / step)), b = std::log(std::min(f_hi, best_f * step));
    const double golden = 0.5 * (std::sqrt(5.0) - 1);
    double x1 = b - golden * (b - a), x2 = a + golden * (b - a);
    double g1 = gain(std::exp(x1)), g2 = gain(std::exp(x2));
    for (int i = 0; i < 60; ++i) {
        if (g1 > g2) {
            b = x2;
            x2 = x1;
            g2 = g1;
            x1 = b - golden * (b - a);
            g1 = gain(std::exp(x1));
        } else {
            a = x1;
            x1 = x2;
            g1 = g2;
            x2 = a + golden * (b - a);
            g2 = gain(std::exp(x2));
        }
    }
    best = std::max({best, g1, g2});
    return 20 * std::log10(best);
}

PeakingResult worst_peaking(const Params &params, unsigned icp_code, double f_lo, double f_hi,
                            double window_v, int steps) {
    Tuning tuning(params);
    PeakingResult result;
    result.peaking_db = -1e9;
    result.worst_continuous_db = -1e9;
    double icp = icp_of(params, icp_code);
    for (unsigned band = 0; band < band_count; ++band) {
        for (int i = 0; i <= steps; ++i) {
            double vd = -window_v + 2 * window_v * i / steps;
            double f = tuning.f(band, vd);
            if (f < f_lo || f > f_hi)
                continue;
            LockPoint point{band, vd, f, f / params.f_ref_hz, tuning.slope(band, vd), icp, icp_code & 3u};
            LinearLoop loop(params, icp_code, icp, point.kvco_hz_v, point.n);
            ++result.points;
            double sampled, continuous;
            bool stable = loop.stable();
            if (stable) {
                sampled = peaking_db([&](double x) { return loop.closed_loop(x); }, 1e3, 0.5 * params.f_ref_hz);
                continuous = peaking_db([&](double x) { return loop.closed_loop_continuous(x); }, 1e3,
                                        0.5 * params.f_ref_hz);
            } else {
                sampled = continuous = std::numeric_limits<double>::infinity();
            }
            result.stable = result.stable && stable;
            result.worst_continuous_db = std::max(result.worst_continuous_db, continuous);
            if (sampled > result.peaking_db) {
                result.peaking_db = sampled;
                result.continuous_db = continuous;
                result.worst = point;
            }
        }
    }
    if (!result.points)
        throw ParamError("peaking: no band reaches " + std::to_string(f_lo) + ".." + std::to_string(f_hi) + " Hz");
    return result;
}

unsigned worst_code(const std::array<PeakingResult, icp_code_count> &codes) {
    auto figure = [](const PeakingResult &r) {
        return r.stable ? r.peaking_db : std::numeric_limits<double>::infinity();
    };
    unsigned worst = 0;
    for (unsigned code = 1; code < icp_code_count; ++code)
        if (figure(codes[code]) > figure(codes[worst]))
            worst = code;
    return worst;
}

LoopFigures loop_figures(const LinearLoop &loop) {
    auto gain = [&](double f) { return std::log(std::abs(loop.sampled_open_loop(f))); };
    double f_lo = 1e3, f_hi = 0.5 * loop.f_ref();
    if (!(gain(f_lo) > 0 && gain(f_hi) < 0))
        throw ParamError("loop figures: |L| does not cross 1 between 1 kHz and f_ref / 2");

    // first fall through 1 on a log grid, then bisection in log f
    const int points = 400;
    double a = f_lo, b = f_hi;
    for (int i = 1; i <= points; ++i) {
        double f = f_lo * std::pow(f_hi / f_lo, double(i) / points);
        if (gain(f) < 0) {
            a = f_lo * std::pow(f_hi / f_lo, double(i - 1) / points);
            b = f;
            break;
        }
    }
    for (int i = 0; i < 80; ++i) {
        double mid = std::sqrt(a * b);
        (gain(mid) > 0 ? a : b) = mid;
    }
    LoopFigures figures;
    figures.crossover_hz = std::sqrt(a * b);
    // arg wraps at -180 deg, so a loop past it reads a negative margin
    double margin = 180 + std::arg(loop.sampled_open_loop(figures.crossover_hz)) * 180 / pi;
    figures.phase_margin_deg = margin > 180 ? margin - 360 : margin;
    return figures;
}

LockPoint lock_point_in_band(const Params &params, double n, unsigned band, unsigned icp_code) {
    Tuning tuning(params);
    LockPoint point;
    point.band = band;
    point.n = n;
    point.f_hz = n * params.f_ref_hz;
    point.icp_a = icp_of(params, icp_code);
    point.icp_code = icp_code & 3u;
    if (!tuning.vd_for(band, point.f_hz, params.cp_vd_min_v, params.cp_vd_max_v, point.vd_v))
        throw ParamError("band " + std::to_string(band) + " does not reach " + std::to_string(point.f_hz) + " Hz");
    point.kvco_hz_v = tuning.slope(band, point.vd_v);
    return point;
}

LockPoint lock_point(const Params &params, double n, unsigned icp_code) {
    Tuning tuning(params);
    double target = n * params.f_ref_hz;
    unsigned best = 0;
    for (unsigned band = 1; band < band_count; ++band)
        if (std::fabs(tuning.f(band, 0) - target) < std::fabs(tuning.f(best, 0) - target))
            best = band;
    return lock_point_in_band(params, n, best, icp_code);
}

const char *noise_source_name(int source) {
    static const char *const names[] = {"vco", "pump", "filter", "divpfd", "reference", "modulator"};
    return names[source];
}

NoiseResult phase_noise(const Params &params, const LockPoint &point, bool fractional, double f_lo,
                        double f_hi, int per_decade) {
    if (!params.has_noise)
        throw ParamError(params.corner + ": missing key 'noise_f_hz' (the noise tables)");
    const NoiseTables &tables = params.noise;
    LinearLoop loop(params, point.icp_code, point.icp_a, point.kvco_hz_v, point.n);
    if (!loop.stable())
        throw ParamError("noise: the loop is unstable at this lock point");

    NoiseResult result;
    result.point = point;
    int count = std::max(2, int(std::ceil(per_decade * std::log10(f_hi / f_lo))) + 1);
    for (int i = 0; i < count; ++i)
        result.f_hz.push_back(f_lo * std::pow(f_hi / f_lo, double(i) / (count - 1)));

    auto cp_log = log10_of(tables.cp_a2_hz);
    auto lpf_log = log10_of(tables.lpf_v2_hz);
    double f0 = point.f_hz, n = point.n, f_ref = params.f_ref_hz;
    double modulus = 65536.0;
    std::array<std::vector<double>, noise_source_count> linear;
    std::vector<double> total;

    for (double f : result.f_hz) {
        complex s(0, 2 * pi * f);
        complex h = loop.closed_loop(f);
        double pass = std::norm(h), reject = std::norm(1.0 - h);
        double vco_gain = std::norm(2 * pi * point.kvco_hz_v / s);

        // one-sided phase spectra in rad^2/Hz at the output
        double s_vco = 2 * std::pow(10.0, table_at(tables.f_hz, tables.vco_dbc_hz, f) / 10) *
                       std::pow(f0 / 0.50e9, 2) * reject;
        double s_pump = std::pow(10.0, table_at(tables.f_hz, cp_log, f)) * std::norm(loop.filter_z(f)) *
                        vco_gain * reject;
        double s_filter = std::pow(10.0, table_at(tables.f_hz, lpf_log, f)) * vco_gain * reject;
        double s_divpfd = 2 * std::pow(10.0, table_at(tables.f_hz, tables.divpfd_dbc_hz, f) / 10) * n * n * pass;
        double s_ref = 2 * std::pow(10.0, tables.ref_dbc_hz / 10) * n * n * pass;
        double s_mash = 0;
        if (fractional) {
            // e3 (variance 1/12) shaped by (1 - 1/z)^2, dither (variance 1/4) over the modulus
            double shape = std::pow(2 * std::sin(pi * f / f_ref), 2);
            s_mash = 2 * std::pow(2 * pi, 2) / f_ref *
                     (shape * shape / 12.0 + 0.25 / (modulus * modulus)) * pass;
        }
        double parts[noise_source_count] = {s_vco, s_pump, s_filter, s_divpfd, s_ref, s_mash};
        double sum = 0;
        for (int k = 0; k < noise_source_count; ++k) {
            linear[k].push_back(parts[k] / 2);
            result.l_dbc_hz[k].push_back(parts[k] > 0 ? 10 * std::log10(parts[k] / 2) : -std::numeric_limits<double>::infinity());
            sum += parts[k] / 2;
        }
        total.push_back(sum);
        result.total_dbc_hz.push_back(10 * std::log10(sum));
    }

    for (int k = 0; k < noise_source_count; ++k)
        result.jitter_s[k] = integrated_jitter_s(result.f_hz, linear[k], f0, f_lo, f_hi);
    result.jitter_s_total = integrated_jitter_s(result.f_hz, total, f0, f_lo, f_hi);
    return result;
}

double integrated_jitter_s(const std::vector<double> &f_hz, const std::vector<double> &l_per_hz,
                           double f0_hz, double f_lo, double f_hi) {
    if (f_hz.size() != l_per_hz.size() || f_hz.size() < 2)
        throw ParamError("jitter: frequency and density counts differ");
    if (f_hz.front() > f_lo * (1 + 1e-12) || f_hz.back() < f_hi * (1 - 1e-12))
        throw ParamError("jitter: the grid does not span the integration range");
    double sum = 0;
    for (size_t i = 0; i + 1 < f_hz.size(); ++i) {
        double fa = f_hz[i], fb = f_hz[i + 1], la = l_per_hz[i], lb = l_per_hz[i + 1];
        if (fb <= f_lo || fa >= f_hi)
            continue;
        if (la <= 0 || lb <= 0) {
            // straight line where a source is off
            double a = std::max(fa, f_lo), b = std::min(fb, f_hi);
            auto at = [&](double f) { return la + (lb - la) * (f - fa) / (fb - fa); };
            sum += 0.5 * (at(a) + at(b)) * (b - a);
            continue;
        }
        double alpha = std::log(lb / la) / std::log(fb / fa);
        double a = std::max(fa, f_lo), b = std::min(fb, f_hi);
        double l_a = la * std::pow(a / fa, alpha);
        if (std::fabs(alpha + 1) < 1e-9)
            sum += l_a * a * std::log(b / a);
        else
            sum += l_a * a / (alpha + 1) * (std::pow(b / a, alpha + 1) - 1);
    }
    return std::sqrt(2 * sum) / (2 * pi * f0_hz);
}

}
