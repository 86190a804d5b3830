#pragma once

#include <limits>
#include <string>
#include <vector>

#include "loop.h"

namespace bench {

constexpr double never = std::numeric_limits<double>::infinity();

// 50 % duty, rising at first_rise + k period
struct BypassClock {
    double first_rise;
    double period;
};

// shortest pulse with both edges in [from, to]
double min_pulse(const std::vector<hoira::Edge> &edges, double from, double to);

// end of the first full bypass pulse after which only the bypass clock follows until `end`
double bypass_from(const std::vector<hoira::Edge> &edges, const BypassClock &clock, double end);

// failures, one line each
std::vector<std::string> measure_self_test();

}
