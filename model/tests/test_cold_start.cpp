#include "check.h"
#include "runs.h"

using namespace hoira;

TEST(cold_start_locks_through_the_logic) {
    Params p = load_params(check::data("synthetic.params"));
    for (double n : {8.0, 10.0, 11.0}) {
        LockSetup setup;
        setup.n = n;
        LockResult r = run_cold_start(p, setup);
        std::string at = "integer N = " + std::to_string(int(n));
        check::that(r.locked && !r.cal_fail, at + ": lock, no cal_fail");
        check::that(r.lock_time_s < 20e-6, at + ": within 20 us");
        check::within(r.vd_v, 0, 0.3, at + ": vd at lock");
        check::near(r.f_hz, n * p.f_ref_hz, 0.01, at + ": oscillator at N f_ref");
    }
    LockSetup setup;
    setup.mode = Mode::fractional;
    setup.n = 10.37;
    LockResult r = run_cold_start(p, setup);
    check::that(r.locked && !r.cal_fail && r.lock_time_s < 20e-6, "fractional N = 10.37 locks within 20 us");
}

TEST(cold_start_with_the_pump_reversed_never_locks) {
    Params p = load_params(check::data("synthetic.params"));
    p.cp_up_a = -p.cp_up_a;
    p.cp_dn_a = -p.cp_dn_a;
    p.cp_leak_a = -p.cp_leak_a;
    LockSetup setup;
    LockResult r = run_cold_start(p, setup);
    check::that(!r.locked, "no lock within 40 us");
    check::that(r.lock_time_s == setup.limit_s, "the lock time printed is the run's limit");
}

TEST(cold_start_without_a_band_sets_cal_fail) {
    // every band at half speed, the fastest at 0.47 GHz
    Params p = load_params(check::data("synthetic.params"));
    for (auto &band : p.vco_f_hz)
        for (double &f : band)
            f *= 0.5;
    LockSetup setup;
    LockResult r = run_cold_start(p, setup);
    check::that(r.cal_fail && !r.locked, "cal_fail, no lock");
}
