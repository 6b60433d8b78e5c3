#pragma once

#include <string>
#include <vector>

#include "plant.hpp"
#include "scenario.hpp"

namespace rintile {

constexpr double supply_step_sizes_v[] = {10e-3, 30e-3, 60e-3};

struct SupplyStep {
    int level;
    double step_v;             // from the plant's vdd, signed
    Flag flag;                 // raised before the step
    double peak_error_s;       // largest |fb - ref| at the detector
    bool lock_dropped;
    bool clk_out_interrupted;  // clk_en low or an edge missing
    double overspeed;          // largest single-period frequency over the level's, fraction
};

// Every level takes each step down and up from vdd and holds it 20 us. Each step runs on its own
// bench, calibrated and locked 5 us at the level, so that no step inherits the last one's state.
// All steps are run with no flag first, then again with vhi raised before the step.
std::vector<SupplyStep> supply_steps(const Plant &plant, std::vector<std::string> &notes);

struct SupplyFigures {
    double max_uninterrupted_v = 0;  // largest size up to which no step interrupts clk_out
    double peak_error_s = 0;
    double overspeed = 0;
    double flag_max_uninterrupted_v = 0;  // the same with vhi up
};

// Peak error and overspeed come from the steps with no flag only.
SupplyFigures supply_figures(const std::vector<SupplyStep> &steps);

}  // namespace rintile
