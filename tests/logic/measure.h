#pragma once

#include <limits>
#include <string>
#include <vector>

#include "loop.h"

namespace bench {

constexpr double never = std::numeric_limits<double>::infinity();

// the bypass clock as the gate sees it: rising edges at first_rise + k * period, 50 % duty
struct BypassClock {
    double first_rise;
    double period;
};

// shortest high or low pulse between two edges that both lie in [from, to]
double min_pulse(const std::vector<hoira::Edge> &edges, double from, double to);

// end of the first full bypass-clock pulse after which the output carries nothing but the
// bypass clock until `end` (the end of the recording); never if it does not
double bypass_from(const std::vector<hoira::Edge> &edges, const BypassClock &clock, double end);

// test the two above on edges with known answers; returns the failures, one line each
std::vector<std::string> measure_self_test();

}
