#include <algorithm>
#include <cmath>
#include <cstdio>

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

TEST(search_alone_picks_the_cold_start_band) {
    Params p = load_params(check::data("synthetic.params"));
    for (double n : {8.0, 9.25, 10.0, 11.0}) {
        LockSetup setup;
        setup.n = n;
        setup.mode = n == std::floor(n) ? Mode::integer : Mode::fractional;
        SearchResult s = run_search(p, setup);
        LockResult r = run_cold_start(p, setup);
        char at_n[24];
        std::snprintf(at_n, sizeof at_n, "N = %g", n);
        std::string at = at_n;
        check::that(s.done && !s.cal_fail, at + ": the search ends and passes");
        check::that(s.band == r.band, at + ": the band the lock run keeps (" + std::to_string(s.band) + ", " +
                                          std::to_string(r.band) + ")");
        check::that(!s.visited.empty() && s.visited.front() == 32, at + ": the first trial is code 32");
        check::that(std::find(s.visited.begin(), s.visited.end(), s.band) != s.visited.end(),
                    at + ": the band picked was counted");
        check::that(s.time_s > 6e-6 && s.time_s < 12e-6, at + ": six trials and three final counts, 6 to 12 us");

        // with each row flat at its vd = 0 value the search decides the same
        Params flat = p;
        size_t zero = std::find(p.vco_vd_v.begin(), p.vco_vd_v.end(), 0.0) - p.vco_vd_v.begin();
        for (auto &band : flat.vco_f_hz)
            band.assign(band.size(), band[zero]);
        SearchResult f = run_search(flat, setup);
        check::that(f.band == s.band && f.visited == s.visited, at + ": only the vd = 0 column counts");

        // the band picked is the nearest of the kept code and its neighbours at vd = 0
        unsigned nearest = s.band;
        for (unsigned c : {s.band - 1, s.band + 1})
            if (c < unsigned(band_count) && std::fabs(p.vco_f_hz[c][zero] - n * p.f_ref_hz) <
                                                std::fabs(p.vco_f_hz[nearest][zero] - n * p.f_ref_hz) - 0.01 * n * p.f_ref_hz)
                nearest = c;
        check::that(nearest == s.band, at + ": no neighbour is clearly nearer the target");
    }
}

TEST(search_alone_reports_cal_fail) {
    Params p = load_params(check::data("synthetic.params"));
    for (auto &band : p.vco_f_hz)
        for (double &f : band)
            f *= 0.5;
    LockSetup setup;
    SearchResult s = run_search(p, setup);
    check::that(s.done && s.cal_fail, "the search ends with cal_fail");
}
