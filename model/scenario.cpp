#include "scenario.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "analysis.hpp"

namespace rintile {

namespace {

std::string format(const char *pattern, double a, double b = 0, double c = 0) {
    char text[200];
    std::snprintf(text, sizeof text, pattern, a, b, c);
    return text;
}

}  // namespace

Bench::Bench(const Plant &plant_in) : plant(plant_in), loop(plant, controller) {
    // A period may come short by the ripple that one pump pulse as long as the lock window
    // leaves on C2, and by 0.5% of frequency error that a lock still allows.
    for (int level = 0; level < level_count; ++level) {
        OperatingPoint point = operating_point(plant, level);
        double window = std::max(plant.late_lead_s, plant.late_lag_s);
        double ripple = point.kvco * point.icp * window / plant.c2_f / plant.level_hz(level);
        tolerance_ = std::max(tolerance_, ripple + 0.005);
    }
    loop.probes.clk_out = [this](double time) { clk_out_edge(time); };
    loop.probes.ref_edge = [this](double time, bool rising) { reference_edge(time, rising); };
    // R15: the first comparison after a restart must pair the first feedback edge with the
    // reference edge one period after the retiming edge. Where the ring restarts within 0.5% of
    // its level's frequency (a standby exit), that first pulse must also be at most 1 ns long.
    // After a band change or a preset the pulse carries the ring's frequency error as well, so
    // only the pairing is checked there.
    loop.probes.ring_start = [this](double time) {
        ring_start_s_ = time;
        first_feedback_s_ = -1;
        double level_hz = loop.applied().ndiv / loop.reference_period();
        on_frequency_ = std::abs(loop.ring_hz() / level_hz - 1) < 0.005;
    };
    loop.probes.feedback = [this](double time) {
        if (first_feedback_s_ < 0) first_feedback_s_ = time;
    };
    loop.probes.pulse = [this](bool up, double rise, double width, bool first) {
        if (!first || !on_frequency_) return;
        first_pulse_worst_s = std::max(first_pulse_worst_s, width);
        if (check_first_pulse && width > 1e-9) {
            violation(std::string("first ") + (up ? "up" : "dn") +
                      format(" pulse after a restart lasts %.3f ns at %.3f us", width * 1e9, rise * 1e6));
        }
    };
    loop.probes.compare = [this](double time, double error, bool first) {
        if (first) {
            ++restarts_checked;
            bool reference_right = std::abs(time - (ring_start_s_ + period())) < 0.25 * period();
            bool feedback_right = std::abs(time + error - first_feedback_s_) < 1e-12;
            if (check_first_pulse && !(reference_right && feedback_right)) {
                violation(format("first comparison after the restart at %.3f us takes the reference edge at %.3f us",
                                 ring_start_s_ * 1e6, time * 1e6) +
                          format(" and the feedback edge at %.3f us", (time + error) * 1e6));
            }
        }
        if (on_compare) on_compare(time, error);
    };
}

void Bench::violation(const std::string &what) {
    if (violations.size() < 20) violations.push_back(what);
}

bool Bench::run_until(const std::function<bool()> &done, double timeout_s) {
    double stop = loop.now() + timeout_s;
    while (loop.now() < stop) {
        if (done()) return true;
        loop.run_until(std::min(stop, loop.now() + period()));
    }
    return done();
}

// S1 and the output gate: no clk_out period shorter than the faster of the level in force and
// the requested one allows, and once lock is asserted after a request, none shorter than the
// requested level allows.
void Bench::clk_out_edge(double time) {
    if (on_clk_out) on_clk_out(time);
    if (last_clk_out_s >= 0 && check_periods) {
        double measured = time - last_clk_out_s;
        int in_force = std::clamp(loop.applied().ndiv - lowest_ndiv, 0, level_count - 1);
        int allowed = new_level_locked_ ? requested_level_ : std::max(in_force, requested_level_);
        double shortest = 1.0 / (plant.level_hz(allowed) * (1 + tolerance_));
        if (measured < shortest) {
            violation(format("clk_out period %.1f ps at %.3f us", measured * 1e12, time * 1e6) +
                      format(", level %.0f allows %.1f ps", allowed, shortest * 1e12));
        }
    }
    last_clk_out_s = time;
}

void Bench::reference_edge(double time, bool rising) {
    if (!rising) return;
    bool lock = controller.lock();
    Controls outputs = controller.outputs();
    if (check_lock_open && lock && !outputs.cp_en) {
        violation(format("lock asserted with the pump open at %.3f us", time * 1e6));
    }
    bool lock_rose = lock && !gate_lock_was_;
    if (lock && !lock_was_ && time > request_time_) new_level_locked_ = true;
    lock_was_ = lock;
    gate_lock_was_ = lock;
    // clk_en rises on the edge that asserts lock, and on no other
    if (outputs.clk_en && !clk_en_was_ && !lock_rose) {
        violation(format("clk_en rose without lock rising at %.3f us", time * 1e6));
    }
    if (lock_rose && !outputs.clk_en) violation(format("lock rose with clk_en low at %.3f us", time * 1e6));
    if (!outputs.clk_en && clk_en_was_) clk_en_fell_ = time;
    if (outputs.clk_en && !clk_en_was_ && controller.ready()) {
        interruptions.push_back({clk_en_fell_, time - clk_en_fell_});
    }
    clk_en_was_ = outputs.clk_en;
}

// SEQUENCES

bool Bench::cold_start(double timeout_s) {
    controller.set_reset(true);
    run_for(5 * period());
    controller.set_reset(false);
    return run_until([this] { return controller.ready(); }, timeout_s);
}

// The controller ignores level 7 and the previous request stands for the checks.
void Bench::request(int level, bool standby) {
    controller.request(level, standby);
    if (level >= level_count) return;
    if (level != requested_level_) {
        request_time_ = loop.now();
        new_level_locked_ = false;
        lock_was_ = controller.lock();
    }
    requested_level_ = level;
}

bool Bench::locked_at(int level) {
    return controller.lock() && !controller.idle() && controller.active_level() == level;
}

bool Bench::wait_lock(int level, double timeout_s) {
    return run_until([this, level] { return locked_at(level); }, timeout_s);
}

// PENDING MOVES
// The ring's bands are scaled in 200 small steps over 40 us, slowly enough that lock holds, until
// the level in force locks halfway between vmon's threshold and the end of the control range.
bool raise_flag(Bench &bench, int level, Flag flag) {
    if (flag == Flag::none) return true;
    Plant &ring = bench.loop.plant();
    const Plant &plant = bench.plant;
    double target = flag == Flag::high ? 0.5 * (plant.vmon_high_v + Plant::vctrl_max)
                                       : 0.5 * (plant.vmon_low_v + Plant::vctrl_min);
    int band = bench.loop.applied().band;
    double scale = ring.frequency(band, bench.loop.vctrl()) / ring.frequency(band, target);
    double step = std::pow(scale, 1.0 / 200);
    for (int k = 0; k < 200; ++k) {
        scale_frequency(ring, step);
        bench.run_for(0.2e-6);
    }
    bench.run_for(5e-6);
    Status status = bench.controller.status();
    return bench.locked_at(level) && (flag == Flag::high ? status.vhi : status.vlo);
}

namespace {

enum class Start { locked, calibration_failed, lock_failed };

// A fresh bench calibrated, locked at the level and its flag raised. A failed calibration ends the
// caller's run, and a failed lock only its part at this level.
Start start_flagged(Bench &bench, int level, Flag flag, const char *lock_failure, std::vector<std::string> &notes) {
    if (!bench.cold_start() || bench.controller.cal_err()) {
        notes.push_back("calibration failed");
        return Start::calibration_failed;
    }
    bench.request(level, false);
    if (!bench.wait_lock(level, 100e-6) || !raise_flag(bench, level, flag)) {
        notes.push_back(format(lock_failure, level));
        return Start::lock_failed;
    }
    return Start::locked;
}

}  // namespace

// RELOCK AFTER STANDBY

namespace {

// Standby of 20 us at the level in force, then the time from the exit to a phase error within
// 100 ps of its settled value, or a negative time when it failed
double relock_time(Bench &bench, int level, std::vector<std::string> &notes) {
    bench.request(level, true);
    if (!bench.run_until([&] { return bench.controller.status().parked; }, 5e-6)) {
        notes.push_back(format("level %.0f did not enter standby", level));
        return -1;
    }
    bench.run_for(20e-6);

    // Exit 1 ns after a reference edge, the longest wait for the request synchroniser
    std::vector<std::pair<double, double>> errors;
    bench.on_compare = [&](double time, double error) { errors.push_back({time, error}); };
    bench.loop.run_until(bench.loop.next_reference_rise_s() + 1e-9);
    double exit = bench.loop.now();
    bench.request(level, false);
    bench.run_for(12e-6);
    bench.on_compare = nullptr;

    double settled = 0;
    int tail = 0;
    for (const auto &[time, error] : errors) {
        if (time > exit + 10e-6) settled += error, ++tail;
    }
    if (errors.empty() || tail == 0) {
        notes.push_back(format("level %.0f compared no edges after standby", level));
        return -1;
    }
    settled /= tail;
    double relocked = errors.front().first;
    for (const auto &[time, error] : errors) {
        if (std::abs(error - settled) > 100e-12) relocked = time + bench.period();
    }
    return relocked - exit;
}

}  // namespace

std::vector<double> relock_times(Bench &bench, std::vector<std::string> &notes) {
    std::vector<double> times;
    for (int level = 0; level < level_count; ++level) {
        bench.request(level, false);
        if (!bench.wait_lock(level, 100e-6)) {
            notes.push_back(format("level %.0f did not lock before standby", level));
            times.push_back(-1);
            continue;
        }
        bench.run_for(5e-6);
        times.push_back(relock_time(bench, level, notes));
    }
    return times;
}

std::vector<double> relock_times_pending(const Plant &plant, Flag flag, std::vector<std::string> &notes) {
    std::vector<double> times;
    for (int level = 0; level < level_count; ++level) {
        Bench bench(plant);
        Start start =
            start_flagged(bench, level, flag, "level %.0f did not lock with its flag up before standby", notes);
        if (start == Start::calibration_failed) return times;
        if (start == Start::lock_failed) {
            times.push_back(-1);
            continue;
        }
        int band = bench.controller.table_code(level);
        times.push_back(relock_time(bench, level, notes));
        if (bench.controller.table_code(level) != band) {
            notes.push_back(format("level %.0f left standby on band %.0f, not its kept band %.0f", level,
                                   bench.controller.table_code(level), band));
        }
    }
    return times;
}

// LEVEL CHANGES

namespace {

// Time from a request for the level to the frequency within 1% of its target with lock asserted
LevelStep step_time(Bench &bench, int from, int to, std::vector<std::string> &notes) {
    LevelStep step{from, to, -1};
    step.code_before = bench.controller.table_code(to);
    double start = bench.loop.now(), target = bench.plant.level_hz(to);
    double last_cycles = bench.loop.ring_cycles(), last_time = start;
    double settled = -1;
    bench.request(to, false);
    while (bench.loop.now() < start + 10e-6) {
        bench.run_for(bench.period());
        const Controls &controls = bench.loop.applied();
        if (controls.cp_en && !controls.ring_en) ++step.steer_cycles;
        double hz = (bench.loop.ring_cycles() - last_cycles) / (bench.loop.now() - last_time);
        last_cycles = bench.loop.ring_cycles();
        last_time = bench.loop.now();
        bool good = bench.locked_at(to) && std::abs(hz / target - 1) <= 0.01;
        if (!good) settled = -1;
        else if (settled < 0) settled = bench.loop.now() - bench.period();
    }
    step.code_after = bench.controller.table_code(to);
    if (settled < 0) notes.push_back(format("level %.0f to %.0f did not settle in 10 us", from, to));
    else step.time_s = settled - start;
    return step;
}

std::vector<std::pair<int, int>> adjacent_steps() {
    std::vector<std::pair<int, int>> order;
    for (int level = 0; level + 1 < level_count; ++level) order.push_back({level, level + 1});
    for (int level = level_count - 1; level > 0; --level) order.push_back({level, level - 1});
    return order;
}

}  // namespace

std::vector<LevelStep> level_changes(Bench &bench, std::vector<std::string> &notes) {
    std::vector<LevelStep> steps;
    bench.request(0, false);
    if (!bench.wait_lock(0, 100e-6)) {
        notes.push_back("level 0 did not lock");
        return steps;
    }
    for (const auto &[from, to] : adjacent_steps()) {
        bench.run_for(3e-6 + 0.37 * bench.period());
        steps.push_back(step_time(bench, from, to, notes));
    }
    return steps;
}

std::vector<LevelStep> level_changes_pending(const Plant &plant, Flag flag, std::vector<std::string> &notes) {
    std::vector<LevelStep> steps;
    for (const auto &[from, to] : adjacent_steps()) {
        Bench bench(plant);
        Start start = start_flagged(bench, from, flag, "level %.0f did not lock with its flag up", notes);
        if (start == Start::calibration_failed) return steps;
        if (start == Start::lock_failed) {
            steps.push_back({from, to, -1});
            continue;
        }
        int band = bench.controller.table_code(from);
        bench.run_for(0.37 * bench.period());
        steps.push_back(step_time(bench, from, to, notes));
        int moved = bench.controller.table_code(from) - band;
        if (moved != (flag == Flag::high ? 1 : -1) && !bench.controller.at_end(from)) {
            notes.push_back(format("level %.0f moved by %.0f bands on its change to %.0f", from, moved, to));
        }
    }
    return steps;
}

}  // namespace rintile
