#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <string>

#include "linear.h"
#include "runs.h"

using namespace hoira;

namespace {

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

const char *const usage =
    "usage: hoira_model PARAMS lock --mode int|frac --n N [--icp C] [--limit-us T] [--seed S]\n"
    "       hoira_model PARAMS step --n N --phase-ps P --vd V --band B [--cycles C] [--icp C] [--csv FILE]\n"
    "       hoira_model PARAMS peaking [--icp C]\n"
    "       hoira_model PARAMS noise --mode int|frac --n N [--band B] [--icp C] [--csv FILE]\n";

const char *const estimate_note =
    "note: jitter and phase noise are estimates from simulated sensitivities and device noise";

class Options {
public:
    Options(int argc, char **argv, int first, std::map<std::string, bool> allowed) {
        for (int i = first; i < argc; ++i) {
            std::string name = argv[i];
            auto it = allowed.find(name);
            if (it == allowed.end())
                throw UsageError("unknown option '" + name + "'");
            if (values_.count(name))
                throw UsageError("option '" + name + "' given twice");
            if (i + 1 >= argc)
                throw UsageError("option '" + name + "' needs a value");
            values_[name] = argv[++i];
        }
        for (const auto &[name, required] : allowed)
            if (required && !values_.count(name))
                throw UsageError("option '" + name + "' is required");
    }

    bool has(const std::string &name) const { return values_.count(name) != 0; }
    std::string text(const std::string &name) const { return values_.at(name); }

    double number(const std::string &name, double fallback = NAN) const {
        if (!has(name))
            return fallback;
        const std::string &s = values_.at(name);
        char *end = nullptr;
        double v = std::strtod(s.c_str(), &end);
        if (end == s.c_str() || *end || !std::isfinite(v))
            throw UsageError("option '" + name + "': '" + s + "' is not a number");
        return v;
    }

    unsigned whole(const std::string &name, unsigned fallback, unsigned most) const {
        if (!has(name))
            return fallback;
        double v = number(name);
        if (v != std::floor(v) || v < 0 || v > most)
            throw UsageError("option '" + name + "': '" + text(name) + "' is not an integer 0.." + std::to_string(most));
        return unsigned(v);
    }

    Mode mode() const {
        std::string m = text("--mode");
        if (m == "int")
            return Mode::integer;
        if (m == "frac")
            return Mode::fractional;
        throw UsageError("option '--mode': '" + m + "' is neither int nor frac");
    }

private:
    std::map<std::string, std::string> values_;
};

// the logic refuses the rest (cfg_err) and keeps its old N
void check_n(Mode mode, double n) {
    if (mode == Mode::integer && n != std::floor(n))
        throw UsageError("integer mode needs a whole N");
    if (!(n >= 8.0 && n <= 11.0))
        throw UsageError("N must lie in 8.0..11.0");
}

void print(const char *name, double value) { std::printf("%s = %.6g\n", name, value); }

int lock(const Params &params, const Options &o) {
    LockSetup setup;
    setup.mode = o.mode();
    setup.n = o.number("--n");
    setup.icp = o.whole("--icp", 1, 3);
    setup.limit_s = o.number("--limit-us", 40) * 1e-6;
    setup.seed = o.whole("--seed", 1, 1u << 30);
    check_n(setup.mode, setup.n);
    LockResult r = run_cold_start(params, setup);
    if (!r.locked)
        std::printf("note: no lock within %.6g us of simulated time; lock_time_us is that limit\n", setup.limit_s * 1e6);
    print("lock_time_us", r.lock_time_s * 1e6);
    print("lock", r.locked);
    print("cal_fail", r.cal_fail);
    print("cfg_err", r.cfg_err);
    print("band", r.band);
    print("vd_v", r.vd_v);
    print("f_out_hz", r.f_hz);
    print("n", setup.n);
    return 0;
}

int step(const Params &params, const Options &o) {
    StepSetup setup;
    setup.n = o.whole("--n", 10, 15);
    setup.phase_s = o.number("--phase-ps") * 1e-12;
    setup.vd_v = o.number("--vd");
    setup.band = o.whole("--band", 0, band_count - 1);
    setup.icp = o.whole("--icp", 1, 3);
    setup.cycles = o.whole("--cycles", 40, 1000000);
    if (setup.n < 4 || setup.cycles < 1)
        throw UsageError("step needs N of 4..15 and at least one cycle");
    StepResult r = run_step(params, setup);
    if (r.errors.size() < setup.cycles)
        throw std::runtime_error("step: " + std::to_string(r.errors.size()) + " detector cycles of " +
                                 std::to_string(setup.cycles));
    if (o.has("--csv")) {
        std::ofstream csv(o.text("--csv"));
        if (!csv)
            throw std::runtime_error("cannot write " + o.text("--csv"));
        csv << "t_ref_s,error_s\n";
        char line[80];
        for (const auto &e : r.errors) {
            std::snprintf(line, sizeof line, "%.12e,%.6e\n", e.t_ref - r.errors.front().t_ref, e.error_s);
            csv << line;
        }
        if (!csv)
            throw std::runtime_error("cannot write " + o.text("--csv"));
    }
    print("cycles", double(r.errors.size()));
    print("initial_error_ps", r.errors.front().error_s * 1e12);
    print("final_error_ps", r.errors.back().error_s * 1e12);
    print("vd_final_v", r.vd_final_v);
    print("settled", r.settled);
    return 0;
}

int peaking(const Params &params, const Options &o) {
    unsigned icp = o.whole("--icp", 1, 3);
    PeakingResult r = worst_peaking(params, icp);
    std::printf("note: sampled loop, H = G(s) / (1 + L(z)) with L the impulse-invariant pump, filter and oscillator chain\n");
    if (!r.stable)
        std::printf("note: an unstable lock point was found; peaking_db is printed as 999\n");
    print("peaking_db", r.stable ? r.peaking_db : 999.0);
    print("peaking_continuous_db", r.stable ? r.continuous_db : 999.0);
    print("worst_band", r.worst.band);
    print("worst_vd_v", r.worst.vd_v);
    print("worst_f_hz", r.worst.f_hz);
    print("worst_n", r.worst.n);
    print("worst_kvco_hz_v", r.worst.kvco_hz_v);
    print("icp_a", r.worst.icp_a);
    print("points", r.points);
    return 0;
}

int noise(const Params &params, const Options &o) {
    Mode mode = o.mode();
    double n = o.number("--n");
    check_n(mode, n);
    unsigned icp = o.whole("--icp", 1, 3);
    LockPoint point = o.has("--band") ? lock_point_in_band(params, n, o.whole("--band", 0, band_count - 1), icp)
                                      : lock_point(params, n, icp);
    bool fractional = mode == Mode::fractional;
    NoiseResult r = phase_noise(params, point, fractional);

    if (o.has("--csv")) {
        std::ofstream csv(o.text("--csv"));
        if (!csv)
            throw std::runtime_error("cannot write " + o.text("--csv"));
        csv << "f_hz";
        for (int k = 0; k < noise_source_count; ++k)
            if (k != noise_modulator || fractional)
                csv << ",l_" << noise_source_name(k) << "_dbc_hz";
        csv << ",l_total_dbc_hz\n";
        char cell[40];
        for (size_t i = 0; i < r.f_hz.size(); ++i) {
            std::snprintf(cell, sizeof cell, "%.6e", r.f_hz[i]);
            csv << cell;
            for (int k = 0; k < noise_source_count; ++k)
                if (k != noise_modulator || fractional) {
                    std::snprintf(cell, sizeof cell, ",%.3f", r.l_dbc_hz[k][i]);
                    csv << cell;
                }
            std::snprintf(cell, sizeof cell, ",%.3f\n", r.total_dbc_hz[i]);
            csv << cell;
        }
        if (!csv)
            throw std::runtime_error("cannot write " + o.text("--csv"));
    }

    std::puts(estimate_note);
    print("n", n);
    print("band", point.band);
    print("vd_v", point.vd_v);
    print("kvco_hz_v", point.kvco_hz_v);
    print("f_out_hz", point.f_hz);
    print("jitter_ps", r.jitter_s_total * 1e12);
    double total2 = r.jitter_s_total * r.jitter_s_total;
    for (int k = 0; k < noise_source_count; ++k) {
        if (k == noise_modulator && !fractional)
            continue;
        std::string name = std::string("jitter_") + noise_source_name(k) + "_ps";
        print(name.c_str(), r.jitter_s[k] * 1e12);
        name = std::string("share_") + noise_source_name(k) + "_pct";
        print(name.c_str(), 100 * r.jitter_s[k] * r.jitter_s[k] / total2);
    }
    size_t at_1mhz = 0;
    for (size_t i = 0; i < r.f_hz.size(); ++i)
        if (std::fabs(std::log(r.f_hz[i] / 1e6)) < std::fabs(std::log(r.f_hz[at_1mhz] / 1e6)))
            at_1mhz = i;
    print("l_1mhz_dbc_hz", r.total_dbc_hz[at_1mhz]);
    return 0;
}

}

int main(int argc, char **argv) {
    try {
        if (argc < 3)
            throw UsageError("a parameter file and a sub-command are needed");
        std::string command = argv[2];
        Params params = load_params(argv[1]);
        if (command == "lock")
            return lock(params, Options(argc, argv, 3, {{"--mode", true}, {"--n", true}, {"--icp", false},
                                                        {"--limit-us", false}, {"--seed", false}}));
        if (command == "step")
            return step(params, Options(argc, argv, 3, {{"--n", true}, {"--phase-ps", true}, {"--vd", true},
                                                        {"--band", true}, {"--cycles", false}, {"--icp", false},
                                                        {"--csv", false}}));
        if (command == "peaking")
            return peaking(params, Options(argc, argv, 3, {{"--icp", false}}));
        if (command == "noise")
            return noise(params, Options(argc, argv, 3, {{"--mode", true}, {"--n", true}, {"--band", false},
                                                         {"--icp", false}, {"--csv", false}}));
        throw UsageError("unknown sub-command '" + command + "'");
    } catch (const UsageError &e) {
        std::fprintf(stderr, "hoira_model: %s\n%s", e.what(), usage);
        return 2;
    } catch (const std::exception &e) {
        std::fprintf(stderr, "hoira_model: %s\n", e.what());
        return 1;
    }
}
