#include "params.h"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

namespace hoira {

namespace {

struct Line {
    int number;
    std::vector<std::string> values;
};

[[noreturn]] void fail(const std::string &source, const std::string &message) {
    throw ParamError(source + ": " + message);
}

std::string trim(const std::string &s) {
    auto a = s.find_first_not_of(" \t\r");
    if (a == std::string::npos)
        return "";
    auto b = s.find_last_not_of(" \t\r");
    return s.substr(a, b - a + 1);
}

bool valid_key(const std::string &key) {
    if (key.empty())
        return false;
    for (char c : key)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

// vco_f_hz_CODE with CODE 0..63 written plainly
int band_of(const std::string &key) {
    static const std::string prefix = "vco_f_hz_";
    if (key.compare(0, prefix.size(), prefix) != 0)
        return -1;
    std::string code = key.substr(prefix.size());
    if (code.empty() || code.size() > 2 || (code.size() == 2 && code[0] == '0'))
        return -2;
    for (char c : code)
        if (!std::isdigit(static_cast<unsigned char>(c)))
            return -2;
    int band = std::stoi(code);
    return band < band_count ? band : -2;
}

class Reader {
public:
    Reader(std::map<std::string, Line> lines, std::string source)
        : lines_(std::move(lines)), source_(std::move(source)) {}

    bool has(const std::string &key) const { return lines_.count(key) != 0; }

    const Line &line(const std::string &key) const {
        auto it = lines_.find(key);
        if (it == lines_.end())
            fail(source_, "missing key '" + key + "'");
        return it->second;
    }

    [[noreturn]] void bad(const std::string &key, const std::string &message) const {
        fail(source_, "line " + std::to_string(line(key).number) + ", key '" + key + "': " + message);
    }

    double number(const std::string &key, const std::string &token) const {
        const char *begin = token.c_str();
        char *end = nullptr;
        errno = 0;
        double value = std::strtod(begin, &end);
        if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
            bad(key, "'" + token + "' is not a number");
        return value;
    }

    std::vector<double> numbers(const std::string &key, size_t count = 0) const {
        const Line &l = line(key);
        if (l.values.empty())
            bad(key, "no value");
        if (count && l.values.size() != count)
            bad(key, std::to_string(l.values.size()) + " values, " + std::to_string(count) + " expected");
        std::vector<double> out;
        for (const auto &token : l.values)
            out.push_back(number(key, token));
        return out;
    }

    double scalar(const std::string &key) const { return numbers(key, 1)[0]; }

    double positive(const std::string &key) const {
        double v = scalar(key);
        if (!(v > 0))
            bad(key, "must be positive");
        return v;
    }

    double non_negative(const std::string &key) const {
        double v = scalar(key);
        if (v < 0)
            bad(key, "must not be negative");
        return v;
    }

    std::string word(const std::string &key) const {
        const Line &l = line(key);
        if (l.values.size() != 1)
            bad(key, std::to_string(l.values.size()) + " values, 1 word expected");
        return l.values[0];
    }

    void ascending(const std::string &key, const std::vector<double> &v) const {
        for (size_t i = 1; i < v.size(); ++i)
            if (!(v[i] > v[i - 1]))
                bad(key, "values must rise strictly");
    }

private:
    std::map<std::string, Line> lines_;
    std::string source_;
};

const char *const noise_keys[] = {"noise_f_hz", "noise_vco_dbc_hz", "noise_cp_a2_hz",
                                  "noise_lpf_v2_hz", "noise_divpfd_dbc_hz", "noise_ref_dbc_hz"};

const char *const plain_keys[] = {
    "corner", "vdd_v", "temp_c", "f_ref_hz", "vco_vd_v", "vco_cload_vf_f", "vco_cload_vr_f",
    "cp_up_a", "cp_dn_a", "cp_code_scale", "cp_leak_a", "cp_vd_min_v", "cp_vd_max_v",
    "pfd_reset_s", "pfd_offset_s", "pfd_win0_s", "pfd_win1_s", "lpf_r1_ohm", "lpf_c1_f",
    "lpf_c2_f", "lpf_r3_ohm", "lpf_c3_f", "div_delay_s"};

bool known(const std::string &key) {
    for (const char *k : plain_keys)
        if (key == k)
            return true;
    for (const char *k : noise_keys)
        if (key == k)
            return true;
    return band_of(key) >= 0;
}

}

Params parse_params(const std::string &text, const std::string &source) {
    std::map<std::string, Line> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    while (std::getline(stream, raw)) {
        ++number;
        std::string body = trim(raw.substr(0, raw.find('#')));
        if (body.empty())
            continue;
        auto eq = body.find('=');
        if (eq == std::string::npos)
            fail(source, "line " + std::to_string(number) + ": no '=' in '" + body + "'");
        std::string key = trim(body.substr(0, eq));
        if (!valid_key(key))
            fail(source, "line " + std::to_string(number) + ": bad key '" + key + "'");
        if (!known(key))
            fail(source, "line " + std::to_string(number) + ": unknown key '" + key + "'");
        if (lines.count(key))
            fail(source, "line " + std::to_string(number) + ": key '" + key + "' given twice");
        Line line{number, {}};
        std::istringstream values(body.substr(eq + 1));
        std::string token;
        while (values >> token)
            line.values.push_back(token);
        lines.emplace(key, std::move(line));
    }

    Reader r(std::move(lines), source);
    Params p;
    p.corner = r.word("corner");
    p.vdd_v = r.positive("vdd_v");
    p.temp_c = r.scalar("temp_c");
    p.f_ref_hz = r.positive("f_ref_hz");

    p.vco_vd_v = r.numbers("vco_vd_v");
    if (p.vco_vd_v.size() < 2)
        r.bad("vco_vd_v", "at least 2 grid points expected");
    r.ascending("vco_vd_v", p.vco_vd_v);
    for (int band = 0; band < band_count; ++band) {
        std::string key = "vco_f_hz_" + std::to_string(band);
        p.vco_f_hz[band] = r.numbers(key, p.vco_vd_v.size());
        for (double f : p.vco_f_hz[band])
            if (!(f > 0))
                r.bad(key, "frequencies must be positive");
    }
    p.vco_cload_vf_f = r.non_negative("vco_cload_vf_f");
    p.vco_cload_vr_f = r.non_negative("vco_cload_vr_f");

    // the pump's signs stay free: a reversed set is a case the tests build
    p.cp_up_a = r.scalar("cp_up_a");
    p.cp_dn_a = r.scalar("cp_dn_a");
    auto scale = r.numbers("cp_code_scale", icp_code_count);
    for (int i = 0; i < icp_code_count; ++i)
        p.cp_code_scale[i] = scale[i];
    p.cp_leak_a = r.scalar("cp_leak_a");
    p.cp_vd_min_v = r.scalar("cp_vd_min_v");
    p.cp_vd_max_v = r.scalar("cp_vd_max_v");
    if (!(p.cp_vd_max_v > p.cp_vd_min_v))
        r.bad("cp_vd_max_v", "must lie above cp_vd_min_v");

    p.pfd_reset_s = r.non_negative("pfd_reset_s");
    p.pfd_offset_s = r.scalar("pfd_offset_s");
    p.pfd_win0_s = r.positive("pfd_win0_s");
    p.pfd_win1_s = r.positive("pfd_win1_s");

    p.lpf_r1_ohm = r.positive("lpf_r1_ohm");
    p.lpf_c1_f = r.positive("lpf_c1_f");
    p.lpf_c2_f = r.positive("lpf_c2_f");
    p.lpf_r3_ohm = r.positive("lpf_r3_ohm");
    p.lpf_c3_f = r.positive("lpf_c3_f");
    p.div_delay_s = r.non_negative("div_delay_s");

    int present = 0;
    for (const char *k : noise_keys)
        present += r.has(k);
    if (present) {
        for (const char *k : noise_keys)
            r.line(k);
        auto &n = p.noise;
        n.f_hz = r.numbers("noise_f_hz");
        if (n.f_hz.size() < 2)
            r.bad("noise_f_hz", "at least 2 frequencies expected");
        r.ascending("noise_f_hz", n.f_hz);
        if (!(n.f_hz[0] > 0))
            r.bad("noise_f_hz", "frequencies must be positive");
        size_t m = n.f_hz.size();
        n.vco_dbc_hz = r.numbers("noise_vco_dbc_hz", m);
        n.cp_a2_hz = r.numbers("noise_cp_a2_hz", m);
        n.lpf_v2_hz = r.numbers("noise_lpf_v2_hz", m);
        n.divpfd_dbc_hz = r.numbers("noise_divpfd_dbc_hz", m);
        n.ref_dbc_hz = r.scalar("noise_ref_dbc_hz");
        for (double v : n.cp_a2_hz)
            if (!(v > 0))
                r.bad("noise_cp_a2_hz", "densities must be positive");
        for (double v : n.lpf_v2_hz)
            if (!(v > 0))
                r.bad("noise_lpf_v2_hz", "densities must be positive");
        p.has_noise = true;
    }
    return p;
}

Params load_params(const std::string &path) {
    std::ifstream file(path);
    if (!file)
        throw ParamError(path + ": cannot open the parameter file");
    std::stringstream buffer;
    buffer << file.rdbuf();
    return parse_params(buffer.str(), path);
}

}
