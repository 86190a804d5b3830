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

std::string trim(const std::string &text) {
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

bool valid_key(const std::string &key) {
    if (key.empty())
        return false;
    for (char c : key)
        if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_'))
            return false;
    return true;
}

// vco_f_hz_CODE, CODE 0..63 without a leading zero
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
        const Line &entry = line(key);
        if (entry.values.empty())
            bad(key, "no value");
        if (count && entry.values.size() != count)
            bad(key, std::to_string(entry.values.size()) + " values, " + std::to_string(count) + " expected");
        std::vector<double> values;
        for (const auto &token : entry.values)
            values.push_back(number(key, token));
        return values;
    }

    double scalar(const std::string &key) const { return numbers(key, 1)[0]; }

    double positive(const std::string &key) const {
        double value = scalar(key);
        if (!(value > 0))
            bad(key, "must be positive");
        return value;
    }

    double non_negative(const std::string &key) const {
        double value = scalar(key);
        if (value < 0)
            bad(key, "must not be negative");
        return value;
    }

    std::string word(const std::string &key) const {
        const Line &entry = line(key);
        if (entry.values.size() != 1)
            bad(key, std::to_string(entry.values.size()) + " values, 1 word expected");
        return entry.values[0];
    }

    void ascending(const std::string &key, const std::vector<double> &values) const {
        for (size_t i = 1; i < values.size(); ++i)
            if (!(values[i] > values[i - 1]))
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
    "lpf_c2_f", "lpf_r3_ohm", "lpf_c3_f", "div_delay_s",
    // read by the drift check alone
    "vco_supply_gain"};

bool known(const std::string &key) {
    for (const char *plain : plain_keys)
        if (key == plain)
            return true;
    for (const char *noise : noise_keys)
        if (key == noise)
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
        auto equals = body.find('=');
        if (equals == std::string::npos)
            fail(source, "line " + std::to_string(number) + ": no '=' in '" + body + "'");
        std::string key = trim(body.substr(0, equals));
        if (!valid_key(key))
            fail(source, "line " + std::to_string(number) + ": bad key '" + key + "'");
        if (!known(key))
            fail(source, "line " + std::to_string(number) + ": unknown key '" + key + "'");
        if (lines.count(key))
            fail(source, "line " + std::to_string(number) + ": key '" + key + "' given twice");
        Line line{number, {}};
        std::istringstream values(body.substr(equals + 1));
        std::string token;
        while (values >> token)
            line.values.push_back(token);
        lines.emplace(key, std::move(line));
    }

    Reader reader(std::move(lines), source);
    Params params;
    params.corner = reader.word("corner");
    params.vdd_v = reader.positive("vdd_v");
    params.temp_c = reader.scalar("temp_c");
    params.f_ref_hz = reader.positive("f_ref_hz");

    params.vco_vd_v = reader.numbers("vco_vd_v");
    if (params.vco_vd_v.size() < 2)
        reader.bad("vco_vd_v", "at least 2 grid points expected");
    reader.ascending("vco_vd_v", params.vco_vd_v);
    for (int band = 0; band < band_count; ++band) {
        std::string key = "vco_f_hz_" + std::to_string(band);
        params.vco_f_hz[band] = reader.numbers(key, params.vco_vd_v.size());
        for (double f : params.vco_f_hz[band])
            if (!(f > 0))
                reader.bad(key, "frequencies must be positive");
    }
    params.vco_cload_vf_f = reader.non_negative("vco_cload_vf_f");
    params.vco_cload_vr_f = reader.non_negative("vco_cload_vr_f");

    // signs left free for the reversed-pump cases
    params.cp_up_a = reader.scalar("cp_up_a");
    params.cp_dn_a = reader.scalar("cp_dn_a");
    auto scale = reader.numbers("cp_code_scale", icp_code_count);
    for (int i = 0; i < icp_code_count; ++i)
        params.cp_code_scale[i] = scale[i];
    params.cp_leak_a = reader.scalar("cp_leak_a");
    params.cp_vd_min_v = reader.scalar("cp_vd_min_v");
    params.cp_vd_max_v = reader.scalar("cp_vd_max_v");
    if (!(params.cp_vd_max_v > params.cp_vd_min_v))
        reader.bad("cp_vd_max_v", "must lie above cp_vd_min_v");

    params.pfd_reset_s = reader.non_negative("pfd_reset_s");
    params.pfd_offset_s = reader.scalar("pfd_offset_s");
    params.pfd_win0_s = reader.positive("pfd_win0_s");
    params.pfd_win1_s = reader.positive("pfd_win1_s");

    // a set with one R1 comes from a filter that did not switch it
    auto r1 = reader.numbers("lpf_r1_ohm");
    if (r1.size() != 1 && r1.size() != icp_code_count)
        reader.bad("lpf_r1_ohm", std::to_string(r1.size()) + " values, 1 or " + std::to_string(icp_code_count) + " expected");
    for (int i = 0; i < icp_code_count; ++i) {
        params.lpf_r1_ohm[i] = r1[r1.size() == 1 ? 0 : i];
        if (!(params.lpf_r1_ohm[i] > 0))
            reader.bad("lpf_r1_ohm", "must be positive");
    }
    params.lpf_c1_f = reader.positive("lpf_c1_f");
    params.lpf_c2_f = reader.positive("lpf_c2_f");
    params.lpf_r3_ohm = reader.positive("lpf_r3_ohm");
    params.lpf_c3_f = reader.positive("lpf_c3_f");
    params.div_delay_s = reader.non_negative("div_delay_s");

    int present = 0;
    for (const char *key : noise_keys)
        present += reader.has(key);
    if (present) {
        for (const char *key : noise_keys)
            reader.line(key);
        auto &tables = params.noise;
        tables.f_hz = reader.numbers("noise_f_hz");
        if (tables.f_hz.size() < 2)
            reader.bad("noise_f_hz", "at least 2 frequencies expected");
        reader.ascending("noise_f_hz", tables.f_hz);
        if (!(tables.f_hz[0] > 0))
            reader.bad("noise_f_hz", "frequencies must be positive");
        size_t count = tables.f_hz.size();
        tables.vco_dbc_hz = reader.numbers("noise_vco_dbc_hz", count);
        tables.cp_a2_hz = reader.numbers("noise_cp_a2_hz", count);
        tables.lpf_v2_hz = reader.numbers("noise_lpf_v2_hz", count);
        tables.divpfd_dbc_hz = reader.numbers("noise_divpfd_dbc_hz", count);
        tables.ref_dbc_hz = reader.scalar("noise_ref_dbc_hz");
        for (double density : tables.cp_a2_hz)
            if (!(density > 0))
                reader.bad("noise_cp_a2_hz", "densities must be positive");
        for (double density : tables.lpf_v2_hz)
            if (!(density > 0))
                reader.bad("noise_lpf_v2_hz", "densities must be positive");
        params.has_noise = true;
    }
    return params;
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
