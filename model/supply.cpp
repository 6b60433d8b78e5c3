#include "supply.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "scenario.hpp"

namespace rintile {

namespace {

constexpr double lock_timeout_s = 100e-6;
constexpr double hold_s = 5e-6;
constexpr double after_s = 20e-6;

std::string label(int level, double step_v, Flag flag) {
    char text[80];
    std::snprintf(text, sizeof text, "level %d, step %+.0f mV%s", level, step_v * 1e3,
                  flag == Flag::high ? ", vhi up" : flag == Flag::low ? ", vlo up" : "");
    return text;
}

bool step_once(const Plant &plant, int level, double step_v, Flag flag, SupplyStep &result,
               std::vector<std::string> &notes) {
    Bench bench(plant);
    std::string name = label(level, step_v, flag);

    // Locked state before the step
    if (!bench.cold_start() || !bench.controller.table_valid(level)) {
        notes.push_back(name + ": calibration did not end with the level valid");
        return false;
    }
    bench.request(level, false);
    if (!bench.wait_lock(level, lock_timeout_s)) {
        notes.push_back(name + ": the level did not lock");
        return false;
    }
    bench.run_for(hold_s);
    if (!bench.locked_at(level) || bench.last_clk_out_s < 0) {
        notes.push_back(name + ": lock or clk_out was lost before the step");
        return false;
    }
    if (!raise_flag(bench, level, flag)) {
        notes.push_back(name + ": the flag did not come up with the level locked");
        return false;
    }

    // Observers
    result = {level, step_v, flag, 0, false, false, 0};
    double level_period = 1.0 / plant.level_hz(level);
    double last_edge = bench.last_clk_out_s;
    size_t interruptions = bench.interruptions.size();
    // The bench's period check is turned off because a push past its tolerance is the figure
    // measured here.
    bench.check_periods = false;
    bench.on_compare = [&](double, double error) {
        result.peak_error_s = std::max(result.peak_error_s, std::abs(error));
    };
    bench.on_clk_out = [&](double time) {
        double period = time - last_edge;
        result.overspeed = std::max(result.overspeed, level_period / period - 1);
        if (period > 1.5 * level_period) result.clk_out_interrupted = true;
        last_edge = time;
    };
    auto bench_edge = bench.loop.probes.ref_edge;
    bench.loop.probes.ref_edge = [&, bench_edge](double time, bool rising) {
        bench_edge(time, rising);
        if (!bench.controller.lock()) result.lock_dropped = true;
        if (!bench.loop.applied().clk_en) result.clk_out_interrupted = true;
    };

    // Step and hold
    bench.loop.set_supply(plant.vdd + step_v);
    bench.run_for(after_s);
    if (bench.interruptions.size() > interruptions) result.clk_out_interrupted = true;

    for (const std::string &violation : bench.violations) notes.push_back(name + ": " + violation);
    return true;
}

// Largest size up to which no step with the flag interrupts clk_out
double max_uninterrupted(const std::vector<SupplyStep> &steps, Flag flag) {
    double largest = 0;
    for (double size : supply_step_sizes_v) {
        for (const SupplyStep &step : steps) {
            if (step.flag == flag && std::abs(std::abs(step.step_v) - size) < 1e-9 && step.clk_out_interrupted) {
                return largest;
            }
        }
        largest = size;
    }
    return largest;
}

}  // namespace

std::vector<SupplyStep> supply_steps(const Plant &plant, std::vector<std::string> &notes) {
    std::vector<SupplyStep> steps;
    for (Flag flag : {Flag::none, Flag::high}) {
        for (int level = 0; level < level_count; ++level) {
            for (double size : supply_step_sizes_v) {
                for (double step_v : {-size, size}) {
                    SupplyStep result{};
                    if (step_once(plant, level, step_v, flag, result, notes)) steps.push_back(result);
                }
            }
        }
    }
    return steps;
}

SupplyFigures supply_figures(const std::vector<SupplyStep> &steps) {
    SupplyFigures figures;
    figures.max_uninterrupted_v = max_uninterrupted(steps, Flag::none);
    figures.flag_max_uninterrupted_v = max_uninterrupted(steps, Flag::high);
    for (const SupplyStep &step : steps) {
        if (step.flag != Flag::none) continue;
        figures.peak_error_s = std::max(figures.peak_error_s, step.peak_error_s);
        figures.overspeed = std::max(figures.overspeed, step.overspeed);
    }
    return figures;
}

}  // namespace rintile
