#pragma once

#include <functional>
#include <string>
#include <vector>

#include "controller.hpp"
#include "loop.hpp"

namespace rintile {

struct Interruption {
    double start_s, length_s;
};

class Bench {
public:
    explicit Bench(const Plant &plant);

    Plant plant;
    Controller controller;
    Loop loop;

    // TIME
    double period() const { return loop.reference_period(); }
    void run_for(double seconds) { loop.run_until(loop.now() + seconds); }
    // Steps one reference period at a time until done() or the timeout; false on timeout.
    bool run_until(const std::function<bool()> &done, double timeout_s);

    // SEQUENCES
    bool cold_start(double timeout_s = 400e-6);
    void request(int level, bool standby);
    bool locked_at(int level);
    bool wait_lock(int level, double timeout_s);

    // CHECKS, RECORDED AS THEY FAIL
    std::vector<std::string> violations;
    void violation(const std::string &what);
    bool check_periods = true;
    bool check_first_pulse = true;
    bool check_lock_open = true;
    double period_tolerance() const { return tolerance_; }
    std::vector<Interruption> interruptions;
    double first_pulse_worst_s = 0;  // at restarts on the level's frequency
    int restarts_checked = 0;
    int requested_level() const { return requested_level_; }

    double last_clk_out_s = -1;
    std::function<void(double time, double error)> on_compare;
    std::function<void(double time)> on_clk_out;

private:
    void clk_out_edge(double time);
    void reference_edge(double time, bool rising);
    double tolerance_ = 0;
    int requested_level_ = 6;
    double request_time_ = 0;
    bool new_level_locked_ = false;
    bool clk_en_was_ = false;
    double clk_en_fell_ = 0;
    bool lock_was_ = false;
    bool gate_lock_was_ = false;  // lock at the last edge, for the order of lock and clk_en
    double ring_start_s_ = 0;
    double first_feedback_s_ = -1;
    bool on_frequency_ = false;
};

// A flag raised before a standby or a level change: vctrl held past vmon's high or low threshold
// with lock asserted, so that a band move is pending.
enum class Flag { none, high, low };
bool raise_flag(Bench &bench, int level, Flag flag);

// Standby of 20 us at every level, then the time from the exit to a phase error within
// 100 ps of its settled value. Returns the time per level, or a negative time when it failed.
std::vector<double> relock_times(Bench &bench, std::vector<std::string> &notes);
// The same from a fresh calibration a level, with the flag raised before standby. The exit must
// keep the band.
std::vector<double> relock_times_pending(const Plant &plant, Flag flag, std::vector<std::string> &notes);

// Every adjacent change up and down: time from the request to the frequency within 1% of the
// target with lock asserted.
struct LevelStep {
    int from, to;
    double time_s;
    int code_before = 0, code_after = 0;  // the started level's band code
    int steer_cycles = 0;                 // reference periods with cp_en high and ring_en low
};
std::vector<LevelStep> level_changes(Bench &bench, std::vector<std::string> &notes);
// The same from a fresh calibration a step, with the flag raised at the first level, so that its
// band moves one code on the change.
std::vector<LevelStep> level_changes_pending(const Plant &plant, Flag flag, std::vector<std::string> &notes);

}  // namespace rintile
