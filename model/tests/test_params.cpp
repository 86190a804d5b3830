#include <regex>

#include "check.h"
#include "params.h"

using namespace hoira;

namespace {

std::string synthetic() { return check::read(check::data("synthetic.params")); }

// the loader's message for text, or "" when it loads
std::string refusal(const std::string &text) {
    try {
        parse_params(text, "case");
    } catch (const ParamError &e) {
        return e.what();
    }
    return "";
}

std::string replace_line(const std::string &text, const std::string &key, const std::string &line) {
    std::regex pattern("(^|\n)" + key + " =[^\n]*");
    return std::regex_replace(text, pattern, "$1" + line, std::regex_constants::format_first_only);
}

bool names(const std::string &message, const std::string &key) {
    return !message.empty() && message.find("'" + key + "'") != std::string::npos;
}

}

TEST(params_synthetic_set_loads) {
    Params p = load_params(check::data("synthetic.params"));
    check::that(p.corner == "synthetic", "corner word");
    check::that(p.vco_vd_v.size() == 15 && p.vco_f_hz[63].size() == 15, "15 grid points in every band");
    check::near(p.vco_f_hz[0][7], 0.85e9, 1e-12, "band 0 at vd = 0");
    check::near(p.lpf_r1_ohm[0], 18.7e3, 1e-12, "R1 at code 00");
    check::near(p.lpf_r1_ohm[3], 9.3e3, 1e-12, "R1 at code 11");
    check::near(p.cp_code_scale[3], 2, 1e-12, "fourth pump code");
    check::that(p.has_noise && p.noise.f_hz.size() == 9, "noise tables present");
}

TEST(params_missing_file_fails) {
    bool thrown = false;
    try {
        load_params(check::data("no_such.params"));
    } catch (const ParamError &) {
        thrown = true;
    }
    check::that(thrown, "a missing file is refused");
}

TEST(params_garbled_number_fails) {
    std::string base = synthetic();
    check::that(names(refusal(replace_line(base, "lpf_r1_ohm", "lpf_r1_ohm = 13.2e3x")), "lpf_r1_ohm"),
                "13.2e3x refused, key named");
    check::that(names(refusal(replace_line(base, "cp_code_scale", "cp_code_scale = 0.5 1 nan 2")), "cp_code_scale"),
                "nan refused");
    check::that(names(refusal(replace_line(base, "pfd_reset_s", "pfd_reset_s =")), "pfd_reset_s"),
                "empty value refused");
    check::that(names(refusal(replace_line(base, "lpf_c1_f", "lpf_c1_f = -36e-12")), "lpf_c1_f"),
                "negative capacitor refused");
}

TEST(params_unknown_key_fails) {
    std::string base = synthetic();
    check::that(names(refusal(base + "lpf_r2_ohm = 1e3\n"), "lpf_r2_ohm"), "lpf_r2_ohm refused");
    check::that(names(refusal(base + "vco_f_hz_64 = 1\n"), "vco_f_hz_64"), "band 64 refused");
    check::that(names(refusal(replace_line(base, "vco_f_hz_7", "vco_f_hz_07 = 1")), "vco_f_hz_07"),
                "band written 07 refused");
    check::that(names(refusal(base + "corner = tt\n"), "corner"), "a key given twice refused");
}

TEST(params_wrong_count_fails) {
    std::string base = synthetic();
    check::that(names(refusal(replace_line(base, "cp_code_scale", "cp_code_scale = 0.5 1 1.5")), "cp_code_scale"),
                "three pump codes refused");
    std::string band = replace_line(base, "vco_f_hz_5", "vco_f_hz_5 = 1e9 1e9 1e9");
    check::that(names(refusal(band), "vco_f_hz_5"), "a short band line refused");
    check::that(names(refusal(replace_line(base, "f_ref_hz", "f_ref_hz = 50e6 50e6")), "f_ref_hz"),
                "two reference frequencies refused");
    check::that(names(refusal(replace_line(base, "noise_cp_a2_hz", "noise_cp_a2_hz = 1e-24 1e-24")), "noise_cp_a2_hz"),
                "a short noise table refused");
}

TEST(params_missing_key_fails) {
    std::string base = synthetic();
    check::that(names(refusal(replace_line(base, "cp_leak_a", "")), "cp_leak_a"), "cp_leak_a missing");
    check::that(names(refusal(replace_line(base, "vco_f_hz_63", "")), "vco_f_hz_63"), "band 63 missing");
    check::that(names(refusal(replace_line(base, "noise_lpf_v2_hz", "")), "noise_lpf_v2_hz"),
                "one noise key missing from the group");
    check::that(names(refusal(replace_line(base, "vco_vd_v", "vco_vd_v = -1 0 -0.5 0.5 1 1.2 1.3 1.4 1.5 1.6 1.7 1.8 1.9 2 2.1")),
                      "vco_vd_v"),
                "a grid that does not rise refused");
}

TEST(params_r1_for_each_code) {
    std::string base = synthetic();
    Params older = parse_params(replace_line(base, "lpf_r1_ohm", "lpf_r1_ohm = 14.5e3"));
    check::that(older.lpf_r1_ohm[0] == 14.5e3 && older.lpf_r1_ohm[3] == 14.5e3,
                "one R1, from a filter that did not switch it, holds at every code");
    check::that(names(refusal(replace_line(base, "lpf_r1_ohm", "lpf_r1_ohm = 18.7e3 13.2e3")), "lpf_r1_ohm"),
                "two values refused");
    check::that(names(refusal(replace_line(base, "lpf_r1_ohm", "lpf_r1_ohm = 18.7e3 13.2e3 10.8e3 9.3e3 8e3")),
                      "lpf_r1_ohm"),
                "five values refused");
    check::that(names(refusal(replace_line(base, "lpf_r1_ohm", "lpf_r1_ohm = 18.7e3 13.2e3 0 9.3e3")), "lpf_r1_ohm"),
                "a zero R1 at one code refused");
    check::that(names(refusal(replace_line(base, "lpf_r1_ohm", "")), "lpf_r1_ohm"), "a missing R1 refused");
}

TEST(params_noise_group_is_optional) {
    std::string text = synthetic();
    for (const char *key : {"noise_f_hz", "noise_vco_dbc_hz", "noise_cp_a2_hz", "noise_lpf_v2_hz",
                            "noise_divpfd_dbc_hz", "noise_ref_dbc_hz"})
        text = replace_line(text, key, "");
    check::that(refusal(text).empty(), "a set without the noise group loads");
    check::that(!parse_params(text).has_noise, "and says it has no noise tables");
}
