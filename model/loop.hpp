#pragma once

#include <functional>
#include <limits>
#include <queue>
#include <vector>

#include "filter.hpp"
#include "plant.hpp"

namespace rintile {

constexpr double never = std::numeric_limits<double>::infinity();

// Outputs of the controller towards the analog blocks
struct Controls {
    int band = 0;
    int ndiv = 12;
    bool ring_en = false;
    bool div_sync = false;
    bool cp_en = false;
    bool preset = false;
    bool clk_en = false;
    bool operator==(const Controls &other) const;
    bool operator!=(const Controls &other) const { return !(*this == other); }
};

// Loop signals towards the controller
struct Sensed {
    bool fb_clk = false;
    bool late = false;
    bool vhi = false;
    bool vlo = false;
};

// The controller, or a script in its place. It sees every clock edge and returns the outputs
// it holds after that edge, which reach the analog blocks one clk-to-q later.
class Driver {
public:
    virtual ~Driver() = default;
    virtual Controls ref_edge(double time, bool rising, const Sensed &sensed) = 0;
    virtual Controls fb_edge(double time, bool rising, const Sensed &sensed) = 0;
};

// Optional observers
struct Probes {
    std::function<void(double time)> clk_out;                         // every rising edge that passes the gate
    std::function<void(double time)> ck_ref;                          // reference edge at the detector
    std::function<void(double ref_time, double error_s, bool first)> compare;  // fb minus ref
    std::function<void(bool up, double rise, double width, bool first)> pulse;
    std::function<void(double time, bool rising)> ref_edge;           // before the driver sees it
    std::function<void(double time)> ring_start;
    std::function<void(double time)> feedback;                        // fb_clk rising edge
};

class Loop {
public:
    Loop(const Plant &plant, Driver &driver);

    // STATE AND STIMULUS
    void set_filter(double vctrl, double mid);
    void set_temperature(double celsius);
    void set_supply(double volts);
    void set_reference(double first_rise, double period);
    void reference_phase_step(double after, double delay);     // every edge later than after comes delay late
    void reference_period_change(double after, double period);
    void schedule_controls(double time, const Controls &controls);
    void force_late_low(bool forced) { late_forced_low_ = forced; }
    void set_vco_noise(double fractional, double vctrl_offset) {
        noise_fractional_ = fractional;
        noise_vctrl_ = vctrl_offset;
    }
    void set_noise_current(double amps) { noise_current_ = amps; }
    void set_resistor_noise(double volts) { noise_resistor_ = volts; }
    void set_pump_scale(double scale) { pump_scale_ = scale; }
    void set_driver(Driver &driver) { driver_ = &driver; }

    void run_until(double stop);

    // OBSERVATION
    Probes probes;
    double now() const { return now_; }
    double vctrl() const { return filter_state_.vctrl; }
    double mid() const { return filter_state_.mid; }
    const Controls &applied() const { return applied_; }
    bool ring_running() const { return ring_running_; }
    bool late() const { return late_; }
    double ring_cycles() const { return ring_edges_ + ring_fraction_; }
    double ring_hz() const;  // instantaneous
    double reference_period() const { return reference_period_; }
    double next_reference_rise_s() const { return next_nominal_ + reference_delay_; }
    double frequency_factor() const { return frequency_factor_; }
    const Plant &plant() const { return plant_; }
    Plant &plant() { return plant_; }
    Sensed sensed() const { return sensed_; }
    long fb_edges() const { return fb_edges_; }

private:
    enum class Kind { ref_rise, ref_fall, ck_ref, controls, retime, pfd_reset, late_sample, pump };
    struct Event {
        double time;
        long order;
        Kind kind;
        Controls controls;
        int value;
        bool operator>(const Event &other) const {
            return time != other.time ? time > other.time : order > other.order;
        }
    };

    void push(double time, Kind kind, Controls controls = {}, int value = 0);
    void process(const Event &event);
    void advance(double dt);
    double phase_gain(double dt) const;
    double rate(const FilterState &state) const;
    double time_to_next_edge(double horizon) const;
    FilterInput filter_input() const;
    void ring_edge();
    void update_vmon();
    void apply(const Controls &controls);
    void next_reference_rise();

    // DETECTOR AND PUMP
    void detector_edge(bool reference, double time);
    void detector_reset();
    void pump_conduct(bool up, bool on);

    Plant plant_;
    Driver *driver_;
    LoopFilter filter_;
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> queue_;
    long order_ = 0;
    double now_ = 0;

    // Reference
    double reference_period_;
    double next_nominal_ = 0;
    double reference_delay_ = 0;
    std::vector<std::pair<double, double>> phase_steps_, period_changes_;

    // Controls as written by the driver and as seen by the blocks
    Controls requested_, applied_;
    bool retimed_div_sync_ = false;

    // Filter and ring
    FilterState filter_state_;
    double frequency_factor_ = 1;
    double temperature_, supply_;
    bool ring_running_ = false, ring_stopping_ = false;
    long ring_edges_ = 0;
    double ring_fraction_ = 0;
    double noise_fractional_ = 0, noise_vctrl_ = 0, noise_current_ = 0, noise_resistor_ = 0, pump_scale_ = 1;

    // Divider
    int divider_count_ = 0;
    int divider_ratio_ = 12;
    bool fb_high_ = false;
    long fb_edges_ = 0;

    // Detector
    bool up_ = false, dn_ = false, resetting_ = false;
    double up_rise_ = 0, dn_rise_ = 0;
    int comparison_ = 0;
    bool comparison_complete_ = false;
    double comparison_error_ = 0;
    bool first_pending_ = false, first_comparison_ = false;
    bool pump_up_ = false, pump_dn_ = false, pump_first_ = false;
    bool late_ = false, late_forced_low_ = false;

    Sensed sensed_;
};

}  // namespace rintile
