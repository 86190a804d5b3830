#pragma once

#include <cmath>
#include <string>
#include <vector>

namespace check {

struct Case {
    const char *name;
    void (*run)();
};

std::vector<Case> &cases();

struct Register {
    Register(const char *name, void (*run)()) { cases().push_back({name, run}); }
};

void that(bool ok, const std::string &what);
void near(double got, double want, double relative, const std::string &what);
void within(double got, double want, double absolute, const std::string &what);
std::string data(const std::string &file);
std::string read(const std::string &path);

}

#define TEST(name)                                            \
    static void name();                                       \
    static check::Register name##_registered(#name, name);    \
    static void name()
