#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <stdexcept>
#include <string>

namespace rintile {

namespace {

// Gauss-Legendre, four points on [-1, 1]
constexpr double gauss_x[4] = {-0.8611363115940526, -0.3399810435848563, 0.3399810435848563, 0.8611363115940526};
constexpr double gauss_w[4] = {0.3478548451374538, 0.6521451548625461, 0.6521451548625461, 0.3478548451374538};

// Pieces of 0.25 ns against filter time constants of a few ns keep the phase exact to well
// under a femtosecond.
constexpr double longest_piece = 0.25e-9;

}  // namespace

bool Controls::operator==(const Controls &other) const {
    return band == other.band && ndiv == other.ndiv && ring_en == other.ring_en && div_sync == other.div_sync &&
           cp_en == other.cp_en && preset == other.preset && clk_en == other.clk_en;
}

Loop::Loop(const Plant &plant, Driver &driver)
    : plant_(plant), driver_(&driver), filter_(plant.r_ohm, plant.c1_f, plant.c2_f),
      reference_period_(1.0 / plant.reference_hz), temperature_(plant.temp), supply_(plant.vdd) {
    filter_state_ = {plant.vmid_v, plant.vmid_v};
    set_reference(0.5 * reference_period_, reference_period_);
}

// STIMULUS

void Loop::set_filter(double vctrl, double mid) { filter_state_ = {vctrl, mid}; }

void Loop::set_temperature(double celsius) {
    temperature_ = celsius;
    frequency_factor_ = (1 + plant_.drift_per_k * (temperature_ - plant_.temp)) *
                        (1 + plant_.push_per_v * (supply_ - plant_.vdd));
}

void Loop::set_supply(double volts) {
    supply_ = volts;
    set_temperature(temperature_);
}

void Loop::set_reference(double first_rise, double period) {
    std::priority_queue<Event, std::vector<Event>, std::greater<Event>> kept;
    for (; !queue_.empty(); queue_.pop()) {
        if (queue_.top().kind != Kind::ref_rise) kept.push(queue_.top());
    }
    queue_ = std::move(kept);
    reference_period_ = period;
    next_nominal_ = first_rise;
    reference_delay_ = 0;
    push(first_rise, Kind::ref_rise);
}

void Loop::reference_phase_step(double after, double delay) { phase_steps_.push_back({after, delay}); }

void Loop::reference_period_change(double after, double period) { period_changes_.push_back({after, period}); }

void Loop::schedule_controls(double time, const Controls &controls) { push(time, Kind::controls, controls); }

void Loop::push(double time, Kind kind, Controls controls, int value) {
    queue_.push(Event{time, order_++, kind, controls, value});
}

// TIME LOOP

void Loop::run_until(double stop) {
    while (true) {
        double event_time = queue_.empty() ? never : queue_.top().time;
        double limit = std::min(event_time, stop);
        if (ring_running_) {
            double dt = time_to_next_edge(limit - now_);
            if (dt != never) {
                advance(dt);
                ring_edge();
                continue;
            }
        }
        if (event_time > stop) {
            advance(stop - now_);
            now_ = stop;
            return;
        }
        Event event = queue_.top();
        queue_.pop();
        advance(event.time - now_);
        now_ = event.time;
        process(event);
    }
}

FilterInput Loop::filter_input() const {
    // The blocks on vctrl leak into it whether the pump is open or closed.
    FilterInput input;
    input.source_a = plant_.hold_leak_a();
    if (applied_.cp_en) {
        // The sources can drive vctrl no further than the rails
        double scale = pump_scale_ * (pump_first_ ? plant_.first_ratio : 1.0);
        double up = pump_up_ && filter_state_.vctrl < supply_ ? scale : 0.0;
        double dn = pump_dn_ && filter_state_.vctrl > 0 ? scale : 0.0;
        input.source_a +=
            up * (plant_.icp_up.a - 0.6 * plant_.icp_up.b) - dn * (plant_.icp_dn.a - 0.6 * plant_.icp_dn.b);
        input.slope_s = up * plant_.icp_up.b - dn * plant_.icp_dn.b;
    }
    // A noise voltage in series with the zero resistor moves charge from C1 to vctrl.
    input.source_a += noise_current_ + noise_resistor_ / plant_.r_ohm;
    input.mid_source_a = -noise_resistor_ / plant_.r_ohm;
    if (applied_.preset) {
        input.source_a += plant_.vmid_v / plant_.preset_r_ohm;
        input.slope_s -= 1.0 / plant_.preset_r_ohm;
    }
    return input;
}

double Loop::rate(const FilterState &state) const {
    return frequency_factor_ * (1 + noise_fractional_) / plant_.period(applied_.band, state.vctrl + noise_vctrl_);
}

double Loop::ring_hz() const { return rate(filter_state_); }

double Loop::phase_gain(double dt) const {
    if (dt <= 0) return 0;
    FilterInput input = filter_input();
    int pieces = std::max(1, static_cast<int>(std::ceil(dt / longest_piece)));
    double piece = dt / pieces, gain = 0;
    for (int k = 0; k < pieces; ++k) {
        double centre = (k + 0.5) * piece;
        for (int point = 0; point < 4; ++point) {
            double tau = centre + 0.5 * piece * gauss_x[point];
            gain += 0.5 * piece * gauss_w[point] * rate(filter_.advance(filter_state_, input, tau));
        }
    }
    return gain;
}

// Time to the next ring edge, or never when it falls beyond horizon
double Loop::time_to_next_edge(double horizon) const {
    double remaining = 1.0 - ring_fraction_;
    if (phase_gain(horizon) < remaining) return never;
    FilterInput input = filter_input();
    double dt = std::min(horizon, remaining / rate(filter_state_));
    for (int iteration = 0; iteration < 30; ++iteration) {
        double step = (remaining - phase_gain(dt)) / rate(filter_.advance(filter_state_, input, dt));
        dt = std::clamp(dt + step, 0.0, horizon);
        if (std::abs(step) < 1e-17) break;
    }
    return dt;
}

void Loop::advance(double dt) {
    if (dt <= 0) return;
    if (ring_running_) ring_fraction_ += phase_gain(dt);
    filter_state_ = filter_.advance(filter_state_, filter_input(), dt);
    now_ += dt;
}

// EVENTS

void Loop::process(const Event &event) {
    switch (event.kind) {
    case Kind::ref_rise: {
        if (probes.ref_edge) probes.ref_edge(now_, true);
        int retimed = (applied_.ring_en ? 1 : 0) | (applied_.div_sync ? 2 : 0);
        push(now_ + plant_.clk_to_q_s, Kind::retime, {}, retimed);
        push(now_ + plant_.clk_to_q_s, Kind::ck_ref);
        update_vmon();
        Controls controls = driver_->ref_edge(now_, true, sensed_);
        if (controls != applied_) push(now_ + plant_.clk_to_q_s, Kind::controls, controls);
        push(now_ + 0.5 * reference_period_, Kind::ref_fall);
        next_reference_rise();
        break;
    }
    case Kind::ref_fall: {
        if (probes.ref_edge) probes.ref_edge(now_, false);
        update_vmon();
        Controls controls = driver_->ref_edge(now_, false, sensed_);
        if (controls != applied_) push(now_ + plant_.clk_to_q_s, Kind::controls, controls);
        break;
    }
    case Kind::ck_ref:
        if (probes.ck_ref) probes.ck_ref(now_);
        detector_edge(true, now_);
        break;
    case Kind::controls:
        apply(event.controls);
        break;
    case Kind::retime: {
        bool ring_en = event.value & 1, div_sync = event.value & 2;
        if (ring_en && (!ring_running_ || ring_stopping_)) {
            if (!ring_running_) {
                // The first feedback edge after a restart must come skew_s from the next compared
                // reference edge, and the ring starts that much ahead of its own phase.
                int level = std::clamp(applied_.ndiv - lowest_ndiv, 0, level_count - 1);
                if (std::isnan(plant_.restart_skew_s[level])) {
                    throw std::runtime_error("a restart at level " + std::to_string(level) +
                                             ", whose restart skew the plant does not hold");
                }
                ring_fraction_ = -plant_.restart_skew_s[level] * ring_hz();
                ring_running_ = true;
                if (probes.ring_start) probes.ring_start(now_);
            }
            ring_stopping_ = false;
        } else if (!ring_en && ring_running_) {
            ring_stopping_ = true;
        }
        if (div_sync && !retimed_div_sync_) {
            divider_count_ = 0;
            divider_ratio_ = applied_.ndiv;
        }
        if (!div_sync && fb_high_) {
            fb_high_ = false;
            sensed_.fb_clk = false;
            Controls controls = driver_->fb_edge(now_, false, sensed_);
            if (controls != applied_) push(now_ + plant_.clk_to_q_s, Kind::controls, controls);
        }
        retimed_div_sync_ = div_sync;
        break;
    }
    case Kind::pfd_reset:
        if (event.value == comparison_ && resetting_) detector_reset();
        break;
    case Kind::late_sample:
        if (event.value == comparison_ && applied_.cp_en) {
            // Still waiting for the second edge, or it came later than the threshold
            late_ = !comparison_complete_ ||
                    std::abs(comparison_error_) > (comparison_error_ > 0 ? plant_.late_lead_s : plant_.late_lag_s);
            sensed_.late = late_ && !late_forced_low_;
        }
        break;
    case Kind::pump: {
        bool up = event.value & 1, on = event.value & 2;
        int comparison = event.value >> 2;
        if (on && (comparison != comparison_ || !(up ? up_ : dn_))) break;
        pump_conduct(up, on);
        break;
    }
    }
}

// A change at time after acts from the reference interval that holds it, as the transistor
// bench builds its reference.
void Loop::next_reference_rise() {
    double current = next_nominal_;
    for (auto &[after, period] : period_changes_) {
        if (period > 0 && current + reference_period_ >= after) {
            reference_period_ = period;
            period = -1;
        }
    }
    next_nominal_ = current + reference_period_;
    for (auto &[after, delay] : phase_steps_) {
        if (delay != 0 && next_nominal_ >= after) {
            reference_delay_ += delay;
            delay = 0;
        }
    }
    push(next_nominal_ + reference_delay_, Kind::ref_rise);
}

void Loop::apply(const Controls &controls) {
    bool cp_en_rose = controls.cp_en && !applied_.cp_en;
    bool cp_en_fell = !controls.cp_en && applied_.cp_en;
    applied_ = controls;
    if (cp_en_fell) {
        // Detector held in reset, pump open, late cleared
        up_ = dn_ = resetting_ = false;
        pump_up_ = pump_dn_ = pump_first_ = false;
        first_comparison_ = first_pending_ = false;
        ++comparison_;
        late_ = false;
        sensed_.late = false;
    }
    if (cp_en_rose) first_pending_ = true;
}

void Loop::update_vmon() {
    double v = filter_state_.vctrl;
    if (v > plant_.vmon_high_v) sensed_.vhi = true;
    if (v < plant_.vmon_high_v - plant_.vmon_hysteresis_v) sensed_.vhi = false;
    if (v < plant_.vmon_low_v) sensed_.vlo = true;
    if (v > plant_.vmon_low_v + plant_.vmon_hysteresis_v) sensed_.vlo = false;
    sensed_.late = late_ && !late_forced_low_;
}

// RING AND DIVIDER

void Loop::ring_edge() {
    ++ring_edges_;
    ring_fraction_ = 0;
    if (ring_stopping_) {
        // The gated stage stops with its output high and the ring halts on this edge.
        ring_running_ = ring_stopping_ = false;
        return;
    }
    if (applied_.clk_en && probes.clk_out) probes.clk_out(now_);
    if (!retimed_div_sync_) return;

    ++divider_count_;
    if (divider_count_ >= divider_ratio_) {
        divider_count_ = 0;
        divider_ratio_ = applied_.ndiv;
        fb_high_ = true;
        ++fb_edges_;
        sensed_.fb_clk = true;
        if (probes.feedback) probes.feedback(now_);
        detector_edge(false, now_);
        Controls controls = driver_->fb_edge(now_, true, sensed_);
        if (controls != applied_) push(now_ + plant_.clk_to_q_s, Kind::controls, controls);
    } else if (fb_high_ && divider_count_ == divider_ratio_ / 2) {
        fb_high_ = false;
        sensed_.fb_clk = false;
        Controls controls = driver_->fb_edge(now_, false, sensed_);
        if (controls != applied_) push(now_ + plant_.clk_to_q_s, Kind::controls, controls);
    }
}

// DETECTOR AND PUMP

void Loop::detector_edge(bool reference, double time) {
    if (!applied_.cp_en || resetting_) return;
    bool &mine = reference ? up_ : dn_;
    if (mine) return;
    mine = true;
    (reference ? up_rise_ : dn_rise_) = time;
    bool other = reference ? dn_ : up_;

    if (!other) {
        ++comparison_;
        comparison_complete_ = false;
        first_comparison_ = first_pending_;
        first_pending_ = false;
        double threshold = reference ? plant_.late_lead_s : plant_.late_lag_s;
        push(time + plant_.reset_s + threshold, Kind::late_sample, {}, comparison_);
    }
    pump_first_ = first_comparison_;
    if (plant_.width_offset_s >= 0) {
        pump_conduct(reference, true);
    } else {
        push(time - plant_.width_offset_s, Kind::pump, {}, (comparison_ << 2) | 2 | (reference ? 1 : 0));
    }
    if (other) {
        comparison_complete_ = true;
        comparison_error_ = dn_rise_ - up_rise_;
        if (probes.compare) probes.compare(up_rise_, dn_rise_ - up_rise_, first_comparison_);
        resetting_ = true;
        push(time + plant_.reset_s, Kind::pfd_reset, {}, comparison_);
    }
}

void Loop::detector_reset() {
    double time = now_;
    if (probes.pulse) {
        probes.pulse(true, up_rise_, time - up_rise_, first_comparison_);
        probes.pulse(false, dn_rise_, time - dn_rise_, first_comparison_);
    }
    up_ = dn_ = resetting_ = false;
    if (plant_.width_offset_s > 0) {
        push(time + plant_.width_offset_s, Kind::pump, {}, (comparison_ << 2) | 1);
        push(time + plant_.width_offset_s, Kind::pump, {}, (comparison_ << 2) | 0);
    } else {
        pump_conduct(true, false);
        pump_conduct(false, false);
    }
    first_comparison_ = false;
}

void Loop::pump_conduct(bool up, bool on) {
    (up ? pump_up_ : pump_dn_) = on;
    if (!pump_up_ && !pump_dn_) pump_first_ = false;
}

}  // namespace rintile
