#pragma once

#include <array>
#include <complex>
#include <functional>
#include <string>
#include <vector>

#include "filter.h"
#include "params.h"
#include "tuning.h"

namespace hoira {

using complex = std::complex<double>;

struct LockPoint {
    unsigned band = 0;
    double vd_v = 0;
    double f_hz = 0;
    double n = 0;
    double kvco_hz_v = 0;
    double icp_a = 0;
    unsigned icp_code = 1;
};

// G(s) = Icp Z(s) Kvco / (N s), L(z) = Icp c (zI - Phi)^-1 Phi b with Phi = exp(A T),
// H = G(s) / (1 + L(exp(sT)))
class LinearLoop {
public:
    LinearLoop(const Params &params, unsigned icp_code, double icp_a, double kvco_hz_v, double n);

    complex filter_z(double f_hz) const;
    complex open_loop(double f_hz) const;           // G, continuous
    complex sampled_open_loop(double f_hz) const;   // L(exp(j 2 pi f T))
    complex aliased_open_loop(double f_hz, int terms) const;   // G summed over f + m f_ref
    complex closed_loop(double f_hz) const;         // G / (1 + L)
    complex closed_loop_continuous(double f_hz) const;   // G / (1 + G)
    bool stable() const;                            // sampled poles inside the unit circle
    // e_k = t_fb - t_ref after a reference step
    std::vector<double> step_errors(double step_s, size_t cycles) const;

    double f_ref() const { return f_ref_; }
    double n() const { return n_; }
    double icp() const { return icp_; }
    double kvco() const { return kvco_; }
    double r1() const { return filter_.r1; }

private:
    Filter filter_;
    double icp_, kvco_, n_, f_ref_;
    static constexpr int states = filter_nodes + 1;     // the filter's nodes and the divider's advance
    std::array<std::array<double, states>, states> phi_{};
};

// largest |H(f)| in dB
double peaking_db(const std::function<complex(double)> &closed_loop, double f_lo, double f_hi);

struct PeakingResult {
    double peaking_db = 0;             // sampled
    double continuous_db = 0;          // the same point without sampling
    double worst_continuous_db = 0;
    bool stable = true;
    LockPoint worst;
    int points = 0;
};

// every band and window vd with f in f_lo..f_hi
PeakingResult worst_peaking(const Params &params, unsigned icp_code, double f_lo = 0.40e9,
                            double f_hi = 0.55e9, double window_v = 0.40, int steps = 80);

// the code whose worst point peaks most, an unstable one above any
unsigned worst_code(const std::array<PeakingResult, icp_code_count> &codes);

struct LoopFigures {
    double crossover_hz = 0;       // |L| = 1
    double phase_margin_deg = 0;   // 180 deg + arg L there
};

// from the sampled open loop, so the reference sampling's delay is in the margin
LoopFigures loop_figures(const LinearLoop &loop);

// the band nearest N f_ref at vd = 0
LockPoint lock_point(const Params &params, double n, unsigned icp_code);
LockPoint lock_point_in_band(const Params &params, double n, unsigned band, unsigned icp_code);

enum NoiseSource { noise_vco, noise_pump, noise_filter, noise_divpfd, noise_reference,
                   noise_modulator, noise_source_count };
const char *noise_source_name(int source);

struct NoiseResult {
    LockPoint point;
    std::vector<double> f_hz;
    std::array<std::vector<double>, noise_source_count> l_dbc_hz;
    std::vector<double> total_dbc_hz;
    std::array<double, noise_source_count> jitter_s{};
    double jitter_s_total = 0;
};

// fractional adds the modulator's shaped quantisation and dither
NoiseResult phase_noise(const Params &params, const LockPoint &point, bool fractional,
                        double f_lo = 100e3, double f_hi = 25e6, int per_decade = 200);

// sqrt(2 integral L df) / (2 pi f0), L a power law between grid points
double integrated_jitter_s(const std::vector<double> &f_hz, const std::vector<double> &l_per_hz,
                           double f0_hz, double f_lo, double f_hi);

}
