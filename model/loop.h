#pragma once

#include <array>
#include <limits>
#include <cstdint>
#include <functional>
#include <memory>
#include <vector>

#include "filter.h"
#include "logic.h"
#include "params.h"
#include "tuning.h"

namespace hoira {

// N = nint + frac / 2^16 in fractional mode
struct Config {
    Mode mode = Mode::integer;
    unsigned nint = 10;
    unsigned frac = 0;
    unsigned icp = 1;
};

Config config_for(Mode mode, double n, unsigned icp = 1);

// behavioural output gate
struct GateTiming {
    double bypass_period_s = 2e-9;
    double bypass_first_rise_s = -1;   // negative for a seeded phase
    double timer_s = 13e-9;            // stopped-phase timer (tt)
};

struct GateState {
    std::array<bool, 4> a1{};          // first flip-flop a switch
    std::array<bool, 4> ena{};         // pll phase enabled
    bool b1 = false;
    bool enb = false;                  // bypass clock enabled
    bool timer_expired = false;
    bool ack = false;
    std::array<bool, 4> out{};         // ck0 ck90 ck180 ck270
};

struct Edge {
    double t;
    bool level;
};

struct PhaseError {
    double t_ref;
    double t_fb;
    double error_s;                    // t_fb - t_ref
};

// the last `cycles` errors within tolerance_s
bool phase_settled(const std::vector<PhaseError> &errors, size_t cycles, double tolerance_s);

enum class Event {
    reference_rise,
    reference_fall,
    divider_rise,
    divider_fall,
    oscillator,
    up_rise,
    down_rise,
    detector_reset,
    gate_clock,
    gate_timer,
    compliance,
    limit
};

class Loop {
public:
    Loop(const Params &params, uint64_t seed);
    Loop(const Params &params, uint64_t seed, std::unique_ptr<Logic> logic);
    ~Loop();
    Loop(const Loop &) = delete;
    Loop &operator=(const Loop &) = delete;

    // running
    double time() const { return t_; }
    void run_for(double seconds);
    void run_until(double t);
    // done is checked after every event, limit_s is absolute
    bool run_until(const std::function<bool(const Loop &)> &done, double limit_s);
    void on_event(std::function<void(const Loop &, Event)> hook);

    // logic inputs
    void set_reset(bool rst_n);
    void set_config(const Config &config);
    void toggle_cfg_wr();
    void write_config(const Config &config, int hold_cycles = 4);

    // reference (first rise at half a period)
    void stop_reference();
    void start_reference(double first_rise_s);
    bool reference_running() const { return ref_running_; }

    // parameters, state kept
    void set_params(const Params &params);
    void set_tuning_scale(double scale);
    void set_gate_timing(const GateTiming &timing);
    const Params &params() const { return params_; }
    const Tuning &tuning() const { return tuning_; }

    // start in lock, every filter node at vd and fb rising at fb_rise_s
    void start_in_lock(double vd, double fb_rise_s);
    void set_filter_state(const FilterState &state);
    Logic &logic_model() { return *logic_; }
    void refresh_logic();

    // logic
    const LogicOutputs &logic() const { return out_; }
    const LogicInputs &logic_inputs() const { return in_; }

    // analog
    double vd() const { return filter_.state().v3; }
    double pump_node_v() const { return filter_.state().v2; }
    const FilterState &filter_state() const { return filter_.state(); }
    double pump_current_a() const;
    double oscillator_hz() const;
    double oscillator_cycles() const;
    unsigned divider_ratio() const { return ratio_now_; }
    bool ref() const { return ref_level_; }
    bool fb() const { return fb_level_; }
    bool up() const { return up_; }
    bool dn() const { return dn_; }
    bool pe() const { return pe_; }

    // history
    const std::vector<double> &ref_rises() const { return ref_rises_; }
    const std::vector<double> &fb_rises() const { return fb_rises_; }
    const std::vector<PhaseError> &phase_errors() const { return phase_errors_; }
    void clear_history();
    uint64_t event_count() const { return events_; }

    // output gate, edges kept while recording
    GateState gate() const;
    void record_outputs(bool on);
    bool recording_outputs() const { return record_; }
    const std::vector<Edge> &output_edges(int phase) const { return out_edges_[phase]; }
    bool bypass_clock() const;

private:
    struct Pending {
        double t;
        bool level;
    };

    void init(uint64_t seed);
    void step();
    double next_time_other(Event &kind) const;
    double next_phase_target(int &which) const;
    double phase_gain(double from, double to) const;
    double phase_crossing(double need, double gain, double h) const;
    void phase_event(double target);
    void on_divider_edge(int which);
    void fire(Event kind);
    double pump_current() const;
    void follow_pump_code();
    void settle_logic();
    void logic_changed(const LogicOutputs &before);

    bool rst() const;
    bool rsta() const;
    bool da() const;
    bool bypass_d() const;
    bool gate_needs_q(int k) const;
    bool gate_needs_bypass() const;
    bool gate_ack() const;
    void gate_reset();
    void gate_changed();
    bool q_level(int k) const;
    double bypass_edge_time(long long index) const;
    void record_outputs_now();

    Params params_;
    Tuning tuning_;
    Filter filter_;
    std::unique_ptr<Logic> logic_;
    LogicInputs in_;
    LogicOutputs out_;
    GateTiming gate_timing_;
    std::function<void(const Loop &, Event)> hook_;

    double t_ = 0;
    double limit_ = std::numeric_limits<double>::infinity();
    uint64_t events_ = 0;

    // reference
    bool ref_running_ = true;
    bool ref_level_ = false;
    double ref_first_rise_ = 0;
    long long ref_next_k_ = 0;
    double ref_last_rise_ = 0;

    // detector
    bool up_ = false, dn_ = false, pe_ = false, pe_catch_ = false;
    double up_pending_ = std::numeric_limits<double>::infinity(), dn_pending_ = std::numeric_limits<double>::infinity(), reset_pending_ = std::numeric_limits<double>::infinity();
    double t_up_ = 0, t_dn_ = 0, t_ref_edge_ = 0, t_fb_edge_ = 0;

    // oscillator phase in cycles
    double theta_ = 0;
    long long last_quarter_ = 0;

    // divider
    unsigned ratio_now_ = 10, ratio_next_ = 10;
    double last_rise_ = 0, rise_target_ = 10, fall_target_ = 2, sample_target_ = 3.5;
    bool fall_done_ = true, sample_done_ = true;
    bool fb_level_ = false;
    std::vector<Pending> fb_pending_;

    // output gate
    GateState gate_;
    double timer_start_ = 0, timer_end_ = std::numeric_limits<double>::infinity();
    double bypass_first_rise_ = 0;
    long long last_bypass_edge_ = 0;
    bool record_ = false;
    std::array<std::vector<Edge>, 4> out_edges_;
    std::array<bool, 4> out_level_{};

    // history
    std::vector<double> ref_rises_, fb_rises_;
    std::vector<PhaseError> phase_errors_;
};

}
