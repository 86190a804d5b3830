#include <cstdio>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include "check.h"

namespace check {

namespace {
int passed = 0, failed = 0;
const char *current = "";
std::string folder = ".";
}

std::vector<Case> &cases() {
    static std::vector<Case> all;
    return all;
}

void that(bool ok, const std::string &what) {
    (ok ? passed : failed)++;
    std::printf("%-6s %s: %s\n", ok ? "ok" : "FAILED", current, what.c_str());
}

void near(double got, double want, double relative, const std::string &what) {
    char detail[160];
    double error = std::fabs(got - want) / std::max(std::fabs(want), 1e-300);
    std::snprintf(detail, sizeof detail, " (%.12g against %.12g, relative %.2e)", got, want, error);
    that(error <= relative, what + detail);
}

void within(double got, double want, double absolute, const std::string &what) {
    char detail[160];
    std::snprintf(detail, sizeof detail, " (%.6g against %.6g, limit %.3g)", got, want, absolute);
    that(std::fabs(got - want) <= absolute, what + detail);
}

std::string data(const std::string &file) { return folder + "/" + file; }

std::string read(const std::string &path) {
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error("cannot read " + path);
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

}

int main(int argc, char **argv) {
    if (argc > 1)
        check::folder = argv[1];
    for (const auto &c : check::cases()) {
        check::current = c.name;
        try {
            c.run();
        } catch (const std::exception &e) {
            check::that(false, std::string("threw: ") + e.what());
        }
    }
    std::printf("%d passed, %d failed\n", check::passed, check::failed);
    return check::failed ? 1 : 0;
}
