#pragma once

#include <string>
#include <vector>

#include "loop.hpp"

namespace rintile {

// Holds whatever controls were scheduled on the loop.
class ScriptDriver : public Driver {
public:
    void attach(const Loop &loop) { loop_ = &loop; }
    Controls ref_edge(double, bool, const Sensed &) override { return loop_->applied(); }
    Controls fb_edge(double, bool, const Sensed &) override { return loop_->applied(); }

private:
    const Loop *loop_ = nullptr;
};

struct StepSettings {
    int band = 0;
    double vctrl = 0.6;
    int ndiv = 12;
    double phase_step_s = 0;
    double phase_at_s = 0;
    double frequency_step = 0;  // fractional
    double frequency_at_s = 0;
    double stop_s = 0;
};

struct StepRow {
    double time_s;
    double phase_error_ps;
    double vctrl_v;
    double frequency_hz;
};

// The transistor bench's start: ring_en and div_sync rise at 8 ns, cp_en at 23 ns and the
// first reference edge comes at 10 ns.
constexpr double script_ring_start_s = 8e-9;
constexpr double script_pump_close_s = 23e-9;
constexpr double script_first_edge_s = 10e-9;

void start_like_bench(Loop &loop, int band, int ndiv, double vctrl);

std::vector<StepRow> run_step(const Plant &plant, const StepSettings &settings);
void write_step_csv(const std::string &path, const std::vector<StepRow> &rows);

struct NoiseRun {
    unsigned seed = 1;
    int settle_cycles = 1500;
    int recorded_cycles = 16384;  // a power of two
};

// Integrated jitter of the output phase over 10 kHz to 25 MHz, s
double run_noise(const Plant &plant, const NoiseRun &settings);

}  // namespace rintile
