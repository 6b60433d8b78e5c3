#pragma once

#include <map>
#include <string>
#include <vector>

namespace rintile {

// A CSV with a header of names and one row of numbers a reference edge
struct StepTable {
    std::string path;
    std::vector<std::string> names;
    std::vector<std::vector<double>> rows;
    const std::vector<double> &column(const std::string &name) const;
    std::map<std::string, std::vector<double>> columns;
};

// Throws std::runtime_error naming the file and line.
StepTable read_step_table(const std::string &path);

struct Comparison {
    double distance_pct = 0;  // largest distance in % of the transistors' peak
    double peak = 0;          // ps, or Hz from the target
    double target_hz = 0;     // frequency only
    int edges = 0;
};

enum class Column { phase, frequency };

// target_hz <= 0 takes N * f_ref from the transistors' last edges.
Comparison compare_steps(const StepTable &model, const StepTable &transistor, Column column, double from_s,
                         double target_hz = 0);

}  // namespace rintile
