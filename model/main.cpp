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
    "       hoira_model PARAMS search --mode int|frac --n N [--limit-us T] [--seed S]\n"
    "       hoira_model PARAMS step --n N --phase-ps P --vd V --band B [--cycles C] [--icp C] [--csv FILE]\n"
    "       hoira_model PARAMS peaking [--icp C]   (every code without --icp)\n"
    "       hoira_model PARAMS noise --mode int|frac --n N [--band B] [--icp C] [--csv FILE]\n"
    "       hoira_model PARAMS lor [--icp C] [--n N] [--phases P] [--seed S] [--gate-ns G]\n";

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
        const std::string &token = values_.at(name);
        char *end = nullptr;
        double value = std::strtod(token.c_str(), &end);
        if (end == token.c_str() || *end || !std::isfinite(value))
            throw UsageError("option '" + name + "': '" + token + "' is not a number");
        return value;
    }

    unsigned whole(const std::string &name, unsigned fallback, unsigned most) const {
        if (!has(name))
            return fallback;
        double value = number(name);
        if (value != std::floor(value) || value < 0 || value > most)
            throw UsageError("option '" + name + "': '" + text(name) + "' is not an integer 0.." + std::to_string(most));
        return unsigned(value);
    }

    Mode mode() const {
        std::string mode = text("--mode");
        if (mode == "int")
            return Mode::integer;
        if (mode == "frac")
            return Mode::fractional;
        throw UsageError("option '--mode': '" + mode + "' is neither int nor frac");
    }

private:
    std::map<std::string, std::string> values_;
};

// the logic refuses other N with cfg_err
void check_n(Mode mode, double n) {
    if (mode == Mode::integer && n != std::floor(n))
        throw UsageError("integer mode needs a whole N");
    if (!(n >= 8.0 && n <= 11.0))
        throw UsageError("N must lie in 8.0..11.0");
}

void print(const char *name, double value) { std::printf("%s = %.6g\n", name, value); }

int lock(const Params &params, const Options &options) {
    LockSetup setup;
    setup.mode = options.mode();
    setup.n = options.number("--n");
    setup.icp = options.whole("--icp", 1, 3);
    setup.limit_s = options.number("--limit-us", 40) * 1e-6;
    setup.seed = options.whole("--seed", 1, 1u << 30);
    check_n(setup.mode, setup.n);
    LockResult result = run_cold_start(params, setup);
    if (!result.locked)
        std::printf("note: no lock within %.6g us of simulated time; lock_time_us is that limit\n", setup.limit_s * 1e6);
    print("lock_time_us", result.lock_time_s * 1e6);
    print("lock", result.locked);
    print("cal_fail", result.cal_fail);
    print("cfg_err", result.cfg_err);
    print("band", result.band);
    print("vd_v", result.vd_v);
    print("f_out_hz", result.f_hz);
    print("n", setup.n);
    return 0;
}

// the search alone: it runs with the control preset, so only each code's vd = 0 column counts
int search(const Params &params, const Options &options) {
    LockSetup setup;
    setup.mode = options.mode();
    setup.n = options.number("--n");
    setup.limit_s = options.number("--limit-us", 40) * 1e-6;
    setup.seed = options.whole("--seed", 1, 1u << 30);
    check_n(setup.mode, setup.n);
    SearchResult result = run_search(params, setup);
    if (!result.done)
        std::printf("note: the search did not end within %.6g us of simulated time\n", setup.limit_s * 1e6);
    print("search_done", result.done);
    print("search_time_us", result.time_s * 1e6);
    print("cal_fail", result.cal_fail);
    print("band", result.band);
    print("n", setup.n);
    std::printf("visited:");
    for (unsigned band : result.visited)
        std::printf(" %u", band);
    std::printf("\n");
    return 0;
}

int step(const Params &params, const Options &options) {
    StepSetup setup;
    setup.n = options.whole("--n", 10, 15);
    setup.phase_s = options.number("--phase-ps") * 1e-12;
    setup.vd_v = options.number("--vd");
    setup.band = options.whole("--band", 0, band_count - 1);
    setup.icp = options.whole("--icp", 1, 3);
    setup.cycles = options.whole("--cycles", 40, 1000000);
    if (setup.n < 4 || setup.cycles < 1)
        throw UsageError("step needs N of 4..15 and at least one cycle");
    StepResult result = run_step(params, setup);
    if (result.errors.size() < setup.cycles)
        throw std::runtime_error("step: " + std::to_string(result.errors.size()) + " detector cycles of " +
                                 std::to_string(setup.cycles));
    if (options.has("--csv")) {
        std::ofstream csv(options.text("--csv"));
        if (!csv)
            throw std::runtime_error("cannot write " + options.text("--csv"));
        csv << "t_ref_s,error_s\n";
        char line[80];
        for (const auto &error : result.errors) {
            std::snprintf(line, sizeof line, "%.12e,%.6e\n", error.t_ref - result.errors.front().t_ref, error.error_s);
            csv << line;
        }
        if (!csv)
            throw std::runtime_error("cannot write " + options.text("--csv"));
    }
    print("cycles", double(result.errors.size()));
    print("initial_error_ps", result.errors.front().error_s * 1e12);
    print("final_error_ps", result.errors.back().error_s * 1e12);
    print("vd_final_v", result.vd_final_v);
    print("settled", result.settled);
    return 0;
}

// the code's name as the datasheet writes it, icp1 icp0
std::string code_name(unsigned code) { return std::to_string(code >> 1) + std::to_string(code & 1); }

void print_worst(const PeakingResult &result) {
    print("peaking_db", result.stable ? result.peaking_db : 999.0);
    print("peaking_continuous_db", result.stable ? result.continuous_db : 999.0);
    print("worst_band", result.worst.band);
    print("worst_vd_v", result.worst.vd_v);
    print("worst_f_hz", result.worst.f_hz);
    print("worst_n", result.worst.n);
    print("worst_kvco_hz_v", result.worst.kvco_hz_v);
    print("icp_a", result.worst.icp_a);
    print("points", result.points);
}

// every code at the 0.50 GHz lock point, and each code's worst peaking
void print_code_table(const Params &params, const std::array<PeakingResult, icp_code_count> &codes) {
    for (unsigned code = 0; code < icp_code_count; ++code) {
        LockPoint point = lock_point(params, 10, code);
        LinearLoop loop(params, code, point.icp_a, point.kvco_hz_v, point.n);
        LoopFigures figures = loop_figures(loop);
        std::string name = "code" + code_name(code);
        print((name + "_icp_ua").c_str(), point.icp_a * 1e6);
        print((name + "_r1_kohm").c_str(), loop.r1() / 1e3);
        print((name + "_crossover_mhz").c_str(), figures.crossover_hz / 1e6);
        print((name + "_phase_margin_deg").c_str(), figures.phase_margin_deg);
        print(("peaking_" + name + "_db").c_str(), codes[code].stable ? codes[code].peaking_db : 999.0);
    }
}

int peaking(const Params &params, const Options &options) {
    std::printf("note: sampled loop, H = G(s) / (1 + L(z)) with L the impulse-invariant pump, filter and oscillator chain\n");
    if (options.has("--icp")) {
        PeakingResult result = worst_peaking(params, options.whole("--icp", 1, 3));
        if (!result.stable)
            std::printf("note: an unstable lock point was found; peaking_db is printed as 999\n");
        print_worst(result);
        return 0;
    }

    std::array<PeakingResult, icp_code_count> codes;
    for (unsigned code = 0; code < icp_code_count; ++code)
        codes[code] = worst_peaking(params, code);
    unsigned worst = worst_code(codes);
    std::printf("note: crossover and phase margin at the 0.50 GHz lock point (N = 10, the band nearest at vd = 0), "
                "peaking the worst over every band and window point\n");
    print_code_table(params, codes);
    if (!codes[worst].stable)
        std::printf("note: an unstable lock point was found; peaking_db is printed as 999\n");
    print_worst(codes[worst]);
    print("worst_code", std::stoi(code_name(worst)));
    return 0;
}

int noise(const Params &params, const Options &options) {
    Mode mode = options.mode();
    double n = options.number("--n");
    check_n(mode, n);
    unsigned icp = options.whole("--icp", 1, 3);
    LockPoint point = options.has("--band") ? lock_point_in_band(params, n, options.whole("--band", 0, band_count - 1), icp)
                                      : lock_point(params, n, icp);
    bool fractional = mode == Mode::fractional;
    NoiseResult result = phase_noise(params, point, fractional);

    if (options.has("--csv")) {
        std::ofstream csv(options.text("--csv"));
        if (!csv)
            throw std::runtime_error("cannot write " + options.text("--csv"));
        csv << "f_hz";
        for (int k = 0; k < noise_source_count; ++k)
            if (k != noise_modulator || fractional)
                csv << ",l_" << noise_source_name(k) << "_dbc_hz";
        csv << ",l_total_dbc_hz\n";
        char cell[40];
        for (size_t i = 0; i < result.f_hz.size(); ++i) {
            std::snprintf(cell, sizeof cell, "%.6e", result.f_hz[i]);
            csv << cell;
            for (int k = 0; k < noise_source_count; ++k)
                if (k != noise_modulator || fractional) {
                    std::snprintf(cell, sizeof cell, ",%.3f", result.l_dbc_hz[k][i]);
                    csv << cell;
                }
            std::snprintf(cell, sizeof cell, ",%.3f\n", result.total_dbc_hz[i]);
            csv << cell;
        }
        if (!csv)
            throw std::runtime_error("cannot write " + options.text("--csv"));
    }

    std::puts(estimate_note);
    print("n", n);
    print("band", point.band);
    print("vd_v", point.vd_v);
    print("kvco_hz_v", point.kvco_hz_v);
    print("f_out_hz", point.f_hz);
    print("jitter_ps", result.jitter_s_total * 1e12);
    double total2 = result.jitter_s_total * result.jitter_s_total;
    for (int k = 0; k < noise_source_count; ++k) {
        if (k == noise_modulator && !fractional)
            continue;
        std::string name = std::string("jitter_") + noise_source_name(k) + "_ps";
        print(name.c_str(), result.jitter_s[k] * 1e12);
        name = std::string("share_") + noise_source_name(k) + "_pct";
        print(name.c_str(), 100 * result.jitter_s[k] * result.jitter_s[k] / total2);
    }
    size_t at_1mhz = 0;
    for (size_t i = 0; i < result.f_hz.size(); ++i)
        if (std::fabs(std::log(result.f_hz[i] / 1e6)) < std::fabs(std::log(result.f_hz[at_1mhz] / 1e6)))
            at_1mhz = i;
    print("l_1mhz_dbc_hz", result.total_dbc_hz[at_1mhz]);
    return 0;
}

int lor(const Params &params, const Options &options) {
    LossSetup setup;
    setup.icp = options.whole("--icp", 1, 3);
    setup.n = options.whole("--n", 10, 11);
    setup.phases = int(options.whole("--phases", 8, 1000));
    setup.seed = options.whole("--seed", 1, 1u << 30);
    setup.gate_s = options.number("--gate-ns", 0) * 1e-9;
    check_n(Mode::integer, setup.n);
    if (!(setup.gate_s >= 0 && setup.gate_s < 1e-6))
        throw UsageError("option '--gate-ns' must lie in 0..1000");
    if (setup.phases < 1)
        throw UsageError("lor needs at least one phase");
    LossResult result = run_loss(params, setup);
    if (!result.locked)
        throw std::runtime_error("lor: no lock within " + std::to_string(setup.lock_limit_s * 1e6) + " us");
    const LossTimes &w = result.worst;
    if (w.done < 0 || w.sel < 0)
        throw std::runtime_error("lor: the outputs did not reach the bypass clock");
    std::printf("note: periods from the first missing reference edge, worst of %d phases; lor_periods ends with the "
                "first full bypass pulse on every output, at least %.6g ns after sel\n", result.phases, setup.gate_s * 1e9);
    print("lor_periods", w.done);
    print("sel_periods", w.sel);
    print("lor_flag_periods", w.lor);
    print("park_periods", w.park);
    print("gate_switch_ns", w.gate_switch_s * 1e9);
    print("droop_mhz", w.droop_hz * 1e-6);
    print("icp", setup.icp);
    print("n", setup.n);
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
        if (command == "search")
            return search(params, Options(argc, argv, 3, {{"--mode", true}, {"--n", true}, {"--limit-us", false},
                                                          {"--seed", false}}));
        if (command == "step")
            return step(params, Options(argc, argv, 3, {{"--n", true}, {"--phase-ps", true}, {"--vd", true},
                                                        {"--band", true}, {"--cycles", false}, {"--icp", false},
                                                        {"--csv", false}}));
        if (command == "peaking")
            return peaking(params, Options(argc, argv, 3, {{"--icp", false}}));
        if (command == "noise")
            return noise(params, Options(argc, argv, 3, {{"--mode", true}, {"--n", true}, {"--band", false},
                                                         {"--icp", false}, {"--csv", false}}));
        if (command == "lor")
            return lor(params, Options(argc, argv, 3, {{"--icp", false}, {"--n", false}, {"--phases", false},
                                                       {"--seed", false}, {"--gate-ns", false}}));
        throw UsageError("unknown sub-command '" + command + "'");
    } catch (const UsageError &e) {
        std::fprintf(stderr, "hoira_model: %s\n%s", e.what(), usage);
        return 2;
    } catch (const std::exception &e) {
        std::fprintf(stderr, "hoira_model: %s\n", e.what());
        return 1;
    }
}
