#include "measure.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace bench {

using hoira::Edge;

namespace {

constexpr double tolerance = 1e-12;

bool on_grid(double t, double first, double period) {
    double phase = (t - first) / period;
    return std::fabs(phase - std::round(phase)) * period < tolerance;
}

bool near(double a, double b) { return std::fabs(a - b) < tolerance; }

bool on_clock(const Edge &edge, const BypassClock &clock) {
    double first = edge.level ? clock.first_rise : clock.first_rise + 0.5 * clock.period;
    return on_grid(edge.t, first, clock.period);
}

}

double min_pulse(const std::vector<Edge> &edges, double from, double to) {
    double shortest = never;
    for (size_t i = 0; i + 1 < edges.size(); ++i)
        if (edges[i].t >= from && edges[i + 1].t <= to)
            shortest = std::min(shortest, edges[i + 1].t - edges[i].t);
    return shortest;
}

double bypass_from(const std::vector<Edge> &edges, const BypassClock &clock, double end) {
    if (edges.empty() || end - edges.back().t > 0.5 * clock.period + tolerance)
        return never;

    // last unbroken run of bypass-clock edges
    size_t start = edges.size();
    while (start > 0 && on_clock(edges[start - 1], clock) &&
           (start == edges.size() || near(edges[start].t - edges[start - 1].t, 0.5 * clock.period)))
        --start;

    for (size_t i = start; i + 1 < edges.size(); ++i)
        if (edges[i].level && !edges[i + 1].level)
            return edges[i + 1].t;
    return never;
}

std::vector<std::string> measure_self_test() {
    std::vector<std::string> failed;
    auto expect = [&](const char *what, double got, double want) {
        bool same = std::isinf(want) ? std::isinf(got) : std::fabs(got - want) < 1e-13;
        if (!same) {
            char line[200];
            std::snprintf(line, sizeof line, "%s: got %.6g ns, want %.6g ns", what, got * 1e9,
                          want * 1e9);
            failed.push_back(line);
        }
    };

    const BypassClock clock{0.3e-9, 2e-9};

    // pll phase at 0.55 GHz to 40 ns, then the bypass clock to 80 ns
    auto switched = [&](double gap_ns) {
        std::vector<Edge> e;
        double t = 0.7e-9, half = 0.5 / 0.55e9;
        while (t + half < 40e-9) {
            e.push_back({t, true});
            e.push_back({t + half, false});
            t += 2 * half;
        }
        for (double r = 40.3e-9 + gap_ns * 1e-9; r + 1e-9 <= 80e-9 + 1e-15; r += 2e-9) {
            e.push_back({r, true});
            e.push_back({r + 1e-9, false});
        }
        return e;
    };
    std::vector<Edge> edges = switched(2.0);
    expect("bypass after the switch", bypass_from(edges, clock, 80e-9), 43.3e-9);
    expect("bypass, end just before the next rise", bypass_from(edges, clock, 80.29e-9), 43.3e-9);
    expect("bypass, next rise missing", bypass_from(edges, clock, 80.31e-9), never);
    expect("bypass clock half a period off", bypass_from(edges, {1.3e-9, 2e-9}, 80e-9), never);
    expect("bypass clock of twice the period", bypass_from(edges, {0.3e-9, 4e-9}, 80e-9), never);
    expect("no edges", bypass_from({}, clock, 80e-9), never);

    // one bypass pulse missing
    edges = switched(2.0);
    edges.erase(std::remove_if(edges.begin(), edges.end(),
                               [](const Edge &e) { return std::fabs(e.t - 60.8e-9) < 0.6e-9; }),
                edges.end());
    expect("bypass with a pulse missing", bypass_from(edges, clock, 80e-9), 63.3e-9);

    // runt in a low half of the bypass clock
    edges = switched(2.0);
    double low = 70.3e-9 - 1e-9;
    edges.push_back({low + 0.4e-9, true});
    edges.push_back({low + 0.7e-9, false});
    std::sort(edges.begin(), edges.end(), [](const Edge &a, const Edge &b) { return a.t < b.t; });
    expect("runt high pulse", min_pulse(edges, 0, 80e-9), 0.3e-9);
    expect("bypass after a runt", bypass_from(edges, clock, 80e-9), 71.3e-9);

    // shortest pulse, high or low
    std::vector<Edge> pulses{{1e-9, true}, {1.9e-9, false}, {2.85e-9, true}, {3.75e-9, false}};
    expect("shortest of 0.90 high and 0.95 low", min_pulse(pulses, 0, 5e-9), 0.9e-9);
    pulses = {{1e-9, true}, {1.95e-9, false}, {2.8e-9, true}, {3.75e-9, false}};
    expect("shortest of 0.95 high and 0.85 low", min_pulse(pulses, 0, 5e-9), 0.85e-9);
    expect("pulse outside the window", min_pulse(pulses, 2e-9, 5e-9), 0.95e-9);
    expect("no whole pulse", min_pulse(pulses, 3e-9, 5e-9), never);
    return failed;
}

}
