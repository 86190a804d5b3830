#include <algorithm>
#include <stdexcept>

#include "check.h"
#include "runs.h"

using namespace hoira;

namespace {

constexpr double period = 20e-9;
constexpr double miss = 1e-6;

// park at 1.05 T, lor and sel at 2.4 T, wholly on bypass at 2.7 T, the ring down to 0.45 GHz
std::vector<LossSample> known() {
    return {
        {miss - 30e-9, false, false, false, false, 0.50e9},
        {miss - 2e-9, false, false, false, false, 0.50e9},
        {miss + 21e-9, true, false, false, false, 0.48e9},
        {miss + 48e-9, true, true, true, false, 0.45e9},
        {miss + 54e-9, true, true, true, false, 0.46e9},
        {miss + 54e-9, true, true, true, true, 0.46e9},
        {miss + 70e-9, true, true, true, true, 0.40e9},
    };
}

bool refused(const std::vector<LossSample> &samples, double f_locked = 0.5e9) {
    try {
        loss_times(samples, miss, period, f_locked, GateTiming{});
    } catch (const std::invalid_argument &) {
        return true;
    }
    return false;
}

}

TEST(loss_times_known_answer) {
    LossTimes t = loss_times(known(), miss, period, 0.5e9, GateTiming{});
    check::within(t.park, 1.05, 1e-9, "park");
    check::within(t.lor, 2.4, 1e-9, "lor");
    check::within(t.sel, 2.4, 1e-9, "sel");
    check::within(t.bypass, 2.7, 1e-9, "bypass");
    check::within(t.done, 2.8, 1e-9, "done, one bypass period after enb");
    check::within(t.gate_switch_s, 8e-9, 1e-15, "gate switch");
    check::within(t.droop_hz, 0.05e9, 1, "droop up to done only");
}

TEST(loss_times_never) {
    std::vector<LossSample> samples = known();
    samples.resize(2);
    LossTimes t = loss_times(samples, miss, period, 0.5e9, GateTiming{});
    check::that(t.park < 0 && t.lor < 0 && t.sel < 0 && t.done < 0 && t.gate_switch_s < 0, "nothing seen reads never");
}

TEST(loss_times_garbled) {
    std::vector<LossSample> swapped = known();
    std::swap(swapped[2], swapped[3]);
    check::that(refused(swapped), "samples out of order are refused");

    std::vector<LossSample> unlocked = known();
    unlocked[0].hold = true;
    check::that(refused(unlocked), "a hold high before the missing edge is refused");

    std::vector<LossSample> nan = known();
    nan[3].f_hz = NAN;
    check::that(refused(nan), "a frequency that is not finite is refused");

    check::that(refused(known(), 0), "a locked frequency of zero is refused");
}

TEST(loss_run_needs_the_pump_reach) {
    Params params = load_params(check::data("synthetic.params"));
    params.cp_vd_min_v = params.vco_vd_v.front() - 0.2;
    bool thrown = false;
    try {
        run_loss(params, LossSetup{});
    } catch (const std::runtime_error &) {
        thrown = true;
    }
    check::that(thrown, "a tuning grid short of the pump's lower limit stops the run");
}
