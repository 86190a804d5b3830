#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

namespace hoira {

constexpr int band_count = 64;
constexpr int icp_code_count = 4;

struct ParamError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct NoiseTables {
    std::vector<double> f_hz;
    std::vector<double> vco_dbc_hz;
    std::vector<double> cp_a2_hz;
    std::vector<double> lpf_v2_hz;
    std::vector<double> divpfd_dbc_hz;
    double ref_dbc_hz = 0;
};

struct Params {
    std::string corner;
    double vdd_v = 0, temp_c = 0;
    double f_ref_hz = 0;

    // oscillator
    std::vector<double> vco_vd_v;
    std::array<std::vector<double>, band_count> vco_f_hz;
    double vco_cload_vf_f = 0, vco_cload_vr_f = 0;

    // pump
    double cp_up_a = 0, cp_dn_a = 0;
    std::array<double, icp_code_count> cp_code_scale{};
    double cp_leak_a = 0;
    double cp_vd_min_v = 0, cp_vd_max_v = 0;

    // detector
    double pfd_reset_s = 0, pfd_offset_s = 0;
    double pfd_win0_s = 0, pfd_win1_s = 0;

    // filter, differential, R1 switched with the pump code
    std::array<double, icp_code_count> lpf_r1_ohm{};
    double lpf_c1_f = 0, lpf_c2_f = 0, lpf_r3_ohm = 0, lpf_c3_f = 0;

    // divider
    double div_delay_s = 0;

    // noise tables (tt only)
    bool has_noise = false;
    NoiseTables noise;
};

Params load_params(const std::string &path);
Params parse_params(const std::string &text, const std::string &source = "<text>");

}
