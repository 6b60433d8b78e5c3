#pragma once

#include <string>

#include "table.hpp"

namespace rtmeas {

struct BandLaw {
    double a_s;          // period = a / (legs + code) + c
    double c_s;
    double error_pct;    // worst residual over the fitted rows, of the row's period
    int band;            // code in [lo, hi] whose law frequency is nearest the target
    double band_hz;
    int rows;
};

struct TuningLine {
    double x_at;         // where the period line meets the target frequency
    double gain;         // d frequency / d x there, in Hz per unit of x
    double slope;        // period per unit of x
    double intercept;
    int rows;
};

BandLaw band_law(const Table& table, const std::string& code, const std::string& period, double legs,
                 double frequency, double lo, double hi);
TuningLine tuning_line(const Table& table, const std::string& x, const std::string& period, double frequency);

}  // namespace rtmeas
