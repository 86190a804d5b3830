#include "loop.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <random>

namespace hoira {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

// 4-point Gauss-Legendre on [-1, 1]
constexpr double gauss_x[4] = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563,
                               0.8611363115940526};
constexpr double gauss_w[4] = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461,
                               0.3478548451374538};

// oscillator phase targets
constexpr int target_none = -1;
constexpr int target_rise = 0;
constexpr int target_fall = 1;
constexpr int target_sample = 2;
constexpr int target_quarter = 3;

}

bool operator==(const LogicOutputs &a, const LogicOutputs &b) {
    return a.band == b.band && a.p == b.p && a.hold == b.hold && a.preset == b.preset &&
           a.win == b.win && a.sel == b.sel && a.en == b.en && a.st == b.st && a.icp == b.icp &&
           a.lock == b.lock && a.cal_fail == b.cal_fail && a.lor == b.lor && a.cfg_err == b.cfg_err;
}

Config config_for(Mode mode, double n, unsigned icp) {
    Config config;
    config.mode = mode;
    config.icp = icp;
    double whole = std::floor(n + 1e-12);
    long frac = std::lround((n - whole) * 65536.0);
    if (frac >= 65536) {
        whole += 1;
        frac -= 65536;
    }
    config.nint = unsigned(whole);
    config.frac = mode == Mode::fractional ? unsigned(frac) : 0;
    return config;
}

bool phase_settled(const std::vector<PhaseError> &errors, size_t cycles, double tolerance_s) {
    if (errors.size() < cycles || cycles == 0)
        return false;
    for (size_t i = errors.size() - cycles; i < errors.size(); ++i)
        if (!(std::fabs(errors[i].error_s) <= tolerance_s))
            return false;
    return true;
}

Loop::Loop(const Params &params, uint64_t seed, std::unique_ptr<Logic> logic)
    : params_(params), tuning_(params), filter_(params, 1), logic_(std::move(logic)) {
    init(seed);
}

Loop::~Loop() = default;

void Loop::init(uint64_t seed) {
    std::mt19937_64 random(seed);
    std::uniform_real_distribution<double> unit(0.0, 1.0);

    double period = 1 / params_.f_ref_hz;
    ref_first_rise_ = 0.5 * period;
    ref_next_k_ = 0;

    theta_ = unit(random);
    last_quarter_ = (long long)std::floor(4 * theta_);
    last_rise_ = std::floor(theta_);

    double bypass_phase = unit(random);
    bypass_first_rise_ = bypass_phase * gate_timing_.bypass_period_s;
    last_bypass_edge_ = (long long)std::floor((t_ - bypass_first_rise_) / (0.5 * gate_timing_.bypass_period_s));

    in_ = LogicInputs{};
    logic_->apply(in_);
    out_ = logic_->outputs();
    ratio_now_ = ratio_next_ = std::clamp(out_.p, 4u, 15u);
    rise_target_ = last_rise_ + ratio_now_;
    fall_target_ = last_rise_ + 2;
    sample_target_ = last_rise_ + 3.5;
    fall_done_ = true;
    sample_done_ = theta_ >= sample_target_;
    gate_reset();
    settle_logic();
}

// running

void Loop::run_for(double seconds) { run_until(t_ + seconds); }

void Loop::run_until(double t) {
    limit_ = t;
    while (t_ < t)
        step();
    limit_ = never;
}

bool Loop::run_until(const std::function<bool(const Loop &)> &done, double limit_s) {
    if (done(*this))
        return true;
    limit_ = limit_s;
    while (t_ < limit_s) {
        step();
        if (done(*this)) {
            limit_ = never;
            return true;
        }
    }
    limit_ = never;
    return false;
}

void Loop::on_event(std::function<void(const Loop &, Event)> hook) { hook_ = std::move(hook); }

// logic inputs

void Loop::set_reset(bool rst_n) {
    in_.rst_n = rst_n;
    if (!rst_n)
        gate_reset();
    settle_logic();
}

void Loop::set_config(const Config &config) {
    in_.cfg_mode = unsigned(config.mode) & 3u;
    in_.cfg_nint = config.nint & 15u;
    in_.cfg_frac = config.frac & 0xFFFFu;
    in_.cfg_icp = config.icp & 3u;
    settle_logic();
}

void Loop::toggle_cfg_wr() {
    in_.cfg_wr = !in_.cfg_wr;
    settle_logic();
}

void Loop::write_config(const Config &config, int hold_cycles) {
    set_config(config);
    toggle_cfg_wr();
    run_for(hold_cycles / params_.f_ref_hz);
}

// reference

void Loop::stop_reference() { ref_running_ = false; }

void Loop::start_reference(double first_rise_s) {
    ref_running_ = true;
    ref_first_rise_ = first_rise_s;
    ref_next_k_ = 0;
    double period = 1 / params_.f_ref_hz;
    while (ref_first_rise_ + ref_next_k_ * period < t_)
        ++ref_next_k_;
}

// parameters

void Loop::set_params(const Params &params) {
    double scale = tuning_.scale();
    FilterState state = filter_.state();
    params_ = params;
    tuning_ = Tuning(params);
    tuning_.set_scale(scale);
    filter_ = Filter(params, out_.icp);
    filter_.set_state(state);
}

void Loop::set_tuning_scale(double scale) { tuning_.set_scale(scale); }

void Loop::set_gate_timing(const GateTiming &timing) {
    double phase = bypass_first_rise_ / gate_timing_.bypass_period_s;
    gate_timing_ = timing;
    bypass_first_rise_ = timing.bypass_first_rise_s >= 0 ? timing.bypass_first_rise_s
                                                         : phase * timing.bypass_period_s;
    last_bypass_edge_ = (long long)std::floor((t_ - bypass_first_rise_) / (0.5 * timing.bypass_period_s));
    if (out_.sel && !gate_.timer_expired && timer_end_ < never)
        timer_end_ = timer_start_ + timing.timer_s;
}

void Loop::start_in_lock(double vd, double fb_rise_s) {
    filter_.set_state({vd, vd, vd});
    ratio_now_ = ratio_next_ = std::clamp(out_.p, 4u, 15u);
    double f = tuning_.f(out_.band, vd);
    double lead = fb_rise_s - params_.div_delay_s - t_;
    last_rise_ = std::floor(theta_ + f * lead) + 1;
    rise_target_ = last_rise_;
    last_rise_ -= ratio_now_;
    theta_ = rise_target_ - f * lead;
    last_quarter_ = (long long)std::floor(4 * theta_);
    fall_target_ = last_rise_ + 2;
    sample_target_ = last_rise_ + 3.5;
    fall_done_ = theta_ >= fall_target_;
    sample_done_ = theta_ >= sample_target_;
    fb_pending_.clear();
    fb_level_ = !fall_done_;
    in_.fb = fb_level_;
    settle_logic();
}

void Loop::set_filter_state(const FilterState &state) { filter_.set_state(state); }

void Loop::refresh_logic() { settle_logic(); }

// analog readings

double Loop::pump_current() const {
    if (!out_.en || out_.hold || out_.preset)
        return 0;
    double scale = params_.cp_code_scale[out_.icp & 3u];
    if (up_ && dn_)
        return (params_.cp_up_a - params_.cp_dn_a) * scale;
    if (up_)
        return params_.cp_up_a * scale;
    if (dn_)
        return -params_.cp_dn_a * scale;
    return params_.cp_leak_a;
}

double Loop::pump_current_a() const { return pump_current(); }

double Loop::oscillator_hz() const { return out_.st ? 0.0 : tuning_.f(out_.band, vd()); }

double Loop::oscillator_cycles() const { return theta_; }

void Loop::clear_history() {
    ref_rises_.clear();
    fb_rises_.clear();
    phase_errors_.clear();
    for (auto &edges : out_edges_)
        edges.clear();
}

// event loop

double Loop::next_time_other(Event &kind) const {
    double period = 1 / params_.f_ref_hz;
    double best = limit_;
    kind = Event::limit;
    auto take = [&](double t, Event event) {
        if (t < best) {
            best = t;
            kind = event;
        }
    };
    if (ref_level_)
        take(ref_last_rise_ + 0.5 * period, Event::reference_fall);
    else if (ref_running_)
        take(ref_first_rise_ + ref_next_k_ * period, Event::reference_rise);
    take(up_pending_, Event::up_rise);
    take(dn_pending_, Event::down_rise);
    take(reset_pending_, Event::detector_reset);
    if (!fb_pending_.empty())
        take(fb_pending_.front().t, fb_pending_.front().level ? Event::divider_rise : Event::divider_fall);
    if (out_.sel && !gate_.timer_expired)
        take(timer_end_, Event::gate_timer);
    if (record_ || gate_needs_bypass())
        take(bypass_edge_time(last_bypass_edge_ + 1), Event::gate_clock);
    return best;
}

double Loop::bypass_edge_time(long long index) const {
    return bypass_first_rise_ + index * 0.5 * gate_timing_.bypass_period_s;
}

double Loop::next_phase_target(int &which) const {
    which = target_rise;
    double best = rise_target_;
    if (!fall_done_ && fall_target_ < best) {
        best = fall_target_;
        which = target_fall;
    }
    if (!sample_done_ && sample_target_ < best) {
        best = sample_target_;
        which = target_sample;
    }
    // q_k falls at 4 theta = k + 2 (mod 4)
    for (long long index = last_quarter_ + 1; index <= last_quarter_ + 4; ++index) {
        double target = index / 4.0;
        if (target >= best)
            break;
        int k = int(((index - 2) % 4 + 4) % 4);
        if (record_ || gate_needs_q(k)) {
            best = target;
            which = target_quarter;
            break;
        }
    }
    return best;
}

double Loop::phase_gain(double from, double to) const {
    double span = to - from;
    if (span == 0)
        return 0;
    double max_width = std::min(filter_.shortest_time_constant(), filter_.shorter_pole());
    int segments = std::max(1, int(std::ceil(std::fabs(span) / max_width)));
    double width = span / segments, sum = 0;
    for (int j = 0; j < segments; ++j) {
        double mid = from + (j + 0.5) * width, part = 0;
        for (int i = 0; i < 4; ++i)
            part += gauss_w[i] * tuning_.f(out_.band, filter_.vd_at(mid + 0.5 * width * gauss_x[i]));
        sum += 0.5 * width * part;
    }
    return sum;
}

// newton from the end of the interval, integrating only the stretch each step moves
double Loop::phase_crossing(double need, double gain, double h) const {
    double lo = 0, hi = h, t = h, miss = gain - need;
    for (int i = 0; i < 60 && miss != 0; ++i) {
        if (miss > 0)
            hi = t;
        else
            lo = t;
        double next = t - miss / tuning_.f(out_.band, filter_.vd_at(t));
        if (!(next > lo && next < hi))
            next = 0.5 * (lo + hi);
        miss += phase_gain(t, next);
        bool converged = std::fabs(next - t) <= 1e-18 + 1e-15 * next;
        t = next;
        if (converged)
            break;
    }
    return std::clamp(t, lo, hi);
}

// the capacitors keep their charge when R1 switches
void Loop::follow_pump_code() {
    if (filter_.code() == (out_.icp & 3u))
        return;
    FilterState state = filter_.state();
    filter_ = Filter(params_, out_.icp);
    filter_.set_state(state);
}

void Loop::step() {
    Event kind;
    double t_other = next_time_other(kind);
    follow_pump_code();
    filter_.begin(pump_current(), out_.preset);
    double h = std::max(0.0, t_other - t_);

    double crossing = filter_.compliance_crossing(h);
    if (crossing >= 0 && crossing < h) {
        h = crossing;
        kind = Event::compliance;
    }

    int which = target_none;
    double target = 0;
    bool running = !out_.st;
    double gain = 0;
    if (running) {
        target = next_phase_target(which);
        double need = target - theta_;
        gain = phase_gain(0, h);
        if (gain >= need) {
            h = need <= 0 ? 0.0 : phase_crossing(need, gain, h);
        } else {
            which = target_none;
        }
    }

    filter_.advance(h);
    t_ += h;
    if (which != target_none) {
        theta_ = target;
        phase_event(target);
        ++events_;
        if (hook_)
            hook_(*this, Event::oscillator);
        return;
    }
    theta_ += gain;
    if (running)
        last_quarter_ = std::max(last_quarter_, (long long)std::floor(4 * theta_));
    if (kind == Event::compliance)
        filter_.clamp();
    fire(kind);
}

void Loop::phase_event(double target) {
    bool recorded = false;
    if (target == rise_target_)
        on_divider_edge(target_rise);
    if (!fall_done_ && target == fall_target_)
        on_divider_edge(target_fall);
    if (!sample_done_ && target == sample_target_)
        on_divider_edge(target_sample);
    double quarter = 4 * target;
    if (quarter == std::floor(quarter)) {
        long long index = (long long)quarter;
        last_quarter_ = std::max(last_quarter_, index);
        int k = int(((index - 2) % 4 + 4) % 4);
        if (!rsta() && (gate_.a1[k] != da() || gate_.ena[k] != gate_.a1[k])) {
            bool a1 = da();
            gate_.ena[k] = gate_.a1[k];
            gate_.a1[k] = a1;
            gate_changed();
        }
        recorded = true;
    }
    if (recorded || record_)
        record_outputs_now();
}

void Loop::on_divider_edge(int which) {
    double delay = params_.div_delay_s;
    auto push = [&](bool level) {
        Pending edge{t_ + delay, level};
        auto at = std::upper_bound(fb_pending_.begin(), fb_pending_.end(), edge,
                                   [](const Pending &a, const Pending &b) { return a.t < b.t; });
        fb_pending_.insert(at, edge);
    };
    if (which == target_rise) {
        push(true);
        last_rise_ = rise_target_;
        ratio_now_ = ratio_next_;
        rise_target_ = last_rise_ + ratio_now_;
        fall_target_ = last_rise_ + 2;
        sample_target_ = last_rise_ + 3.5;
        fall_done_ = false;
        sample_done_ = false;
    } else if (which == target_fall) {
        push(false);
        fall_done_ = true;
    } else {
        // ratio for the next rise, within the divider's 4..15
        ratio_next_ = std::clamp(out_.p, 4u, 15u);
        sample_done_ = true;
    }
}

void Loop::fire(Event kind) {
    ++events_;
    double period = 1 / params_.f_ref_hz;
    double skew_up = std::max(params_.pfd_offset_s, 0.0);
    double skew_dn = std::max(-params_.pfd_offset_s, 0.0);
    switch (kind) {
    case Event::reference_rise:
        ref_last_rise_ = ref_first_rise_ + ref_next_k_ * period;
        ++ref_next_k_;
        ref_level_ = true;
        ref_rises_.push_back(t_);
        if (!up_ && up_pending_ == never) {
            up_pending_ = t_ + skew_up;
            t_ref_edge_ = t_;
        }
        in_.ref = true;
        settle_logic();
        // the pe register takes the old flag on this same edge
        pe_ = pe_catch_;
        in_.pe = pe_;
        settle_logic();
        break;
    case Event::reference_fall:
        ref_level_ = false;
        in_.ref = false;
        settle_logic();
        break;
    case Event::up_rise:
        up_pending_ = never;
        up_ = true;
        t_up_ = t_;
        if (dn_)
            reset_pending_ = t_ + params_.pfd_reset_s;
        break;
    // the logic samples dn on fb's rise, and this edge's own dn comes after it
    case Event::down_rise:
        dn_pending_ = never;
        dn_ = true;
        t_dn_ = t_;
        if (up_)
            reset_pending_ = t_ + params_.pfd_reset_s;
        in_.dn = true;
        settle_logic();
        break;
    case Event::detector_reset: {
        reset_pending_ = never;
        up_ = dn_ = false;
        in_.dn = false;
        settle_logic();
        double window = out_.win ? params_.pfd_win1_s : params_.pfd_win0_s;
        pe_catch_ = std::fabs(t_up_ - t_dn_) > window;
        phase_errors_.push_back({t_ref_edge_, t_fb_edge_, t_fb_edge_ - t_ref_edge_});
        break;
    }
    case Event::divider_rise:
    case Event::divider_fall: {
        bool level = fb_pending_.front().level;
        fb_pending_.erase(fb_pending_.begin());
        if (level == fb_level_)
            break;
        fb_level_ = level;
        in_.fb = level;
        if (level) {
            fb_rises_.push_back(t_);
            if (!dn_ && dn_pending_ == never) {
                dn_pending_ = t_ + skew_dn;
                t_fb_edge_ = t_;
            }
        }
        settle_logic();
        break;
    }
    case Event::gate_timer:
        timer_end_ = never;
        gate_.timer_expired = true;
        gate_.a1.fill(false);
        gate_.ena.fill(false);
        gate_changed();
        break;
    case Event::gate_clock: {
        long long index = ++last_bypass_edge_;
        bool falling = (index % 2 + 2) % 2 == 1;
        if (falling && !rst()) {
            bool b1 = bypass_d();
            gate_.enb = gate_.b1;
            gate_.b1 = b1;
            gate_changed();
        }
        if (record_)
            record_outputs_now();
        break;
    }
    case Event::compliance:
    case Event::limit:
    case Event::oscillator:
        break;
    }
    if (hook_)
        hook_(*this, kind);
}

// logic

void Loop::settle_logic() {
    for (int pass = 0; pass < 16; ++pass) {
        LogicOutputs before = out_;
        logic_->apply(in_);
        out_ = logic_->outputs();
        if (out_ != before)
            logic_changed(before);
        bool ack = gate_ack();
        if (ack == in_.ack && out_ == logic_->outputs())
            break;
        in_.ack = ack;
    }
    gate_.ack = in_.ack;
    if (record_)
        record_outputs_now();
}

void Loop::logic_changed(const LogicOutputs &before) {
    if (out_.sel != before.sel) {
        if (out_.sel) {
            timer_start_ = t_;
            timer_end_ = t_ + gate_timing_.timer_s;
            gate_.timer_expired = false;
        } else {
            timer_end_ = never;
            gate_.timer_expired = false;
        }
    }
    if (before.st && !out_.st)
        last_quarter_ = std::max(last_quarter_, (long long)std::floor(4 * theta_));
}

// output gate

bool Loop::rst() const { return !in_.rst_n; }

bool Loop::rsta() const { return rst() || gate_.timer_expired; }

bool Loop::da() const { return !out_.sel && !gate_.b1 && !gate_.enb; }

bool Loop::bypass_d() const {
    bool none_enabled = true, none_coming = true;
    for (int k = 0; k < 4; ++k) {
        none_enabled = none_enabled && !gate_.ena[k];
        none_coming = none_coming && !gate_.a1[k];
    }
    return out_.sel && none_enabled && none_coming;
}

bool Loop::gate_needs_q(int k) const {
    return !rsta() && (gate_.a1[k] != da() || gate_.ena[k] != gate_.a1[k]);
}

bool Loop::gate_needs_bypass() const {
    return !rst() && (gate_.b1 != bypass_d() || gate_.enb != gate_.b1);
}

bool Loop::gate_ack() const {
    bool all = gate_.ena[0] && gate_.ena[1] && gate_.ena[2] && gate_.ena[3];
    bool not_all = !all;
    return (out_.sel && gate_.enb) || (!out_.sel && not_all) || (gate_.enb && not_all);
}

void Loop::gate_reset() {
    gate_.a1.fill(false);
    gate_.ena.fill(false);
    gate_.b1 = gate_.enb = false;
}

void Loop::gate_changed() {
    if (gate_ack() != in_.ack)
        settle_logic();
}

bool Loop::q_level(int k) const {
    double x = theta_ - 0.25 * k + 1e-9;
    return x - std::floor(x) < 0.5;
}

bool Loop::bypass_clock() const {
    double x = (t_ - bypass_first_rise_) / gate_timing_.bypass_period_s + 1e-9;
    return x - std::floor(x) < 0.5;
}

GateState Loop::gate() const {
    GateState g = gate_;
    g.ack = in_.ack;
    bool bypass = bypass_clock() && gate_.enb;
    for (int k = 0; k < 4; ++k)
        g.out[k] = (q_level(k) && gate_.ena[k]) || bypass;
    return g;
}

void Loop::record_outputs(bool on) {
    record_ = on;
    if (on) {
        GateState g = gate();
        out_level_ = g.out;
    }
}

void Loop::record_outputs_now() {
    if (!record_)
        return;
    GateState g = gate();
    for (int k = 0; k < 4; ++k)
        if (g.out[k] != out_level_[k]) {
            out_level_[k] = g.out[k];
            out_edges_[k].push_back({t_, g.out[k]});
        }
}

}
