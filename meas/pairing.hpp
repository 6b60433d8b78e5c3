#pragma once

#include <optional>
#include <vector>

#include "measure.hpp"
#include "table.hpp"

namespace rtmeas {

struct Pair {
    double time_s;          // reference edge
    double error_s;         // feedback minus reference, positive when feedback lags
    double control_v;       // control voltage at the reference edge
    double frequency_hz;    // ratio over the feedback cycle that ends at the paired edge
};

struct Settling {
    int edges;              // reference edges in the window
    double worst_s;         // signed, largest magnitude
    double settled_mean_s;  // mean error over the last edges named by settled, or 0
    double last_over_s;     // last reference edge whose error is off by more than the limit, or the window's start
    int cycles_under;       // trailing reference edges within the limit
    int count_error;        // feedback edges minus reference edges over the window's cycles
};

struct Correction {
    double error_s;         // mean error over the reference edges in the window
    double control_change_v;
    bool reduces;           // the period moves the way that shrinks the error
};

std::vector<Pair> pairs(const Signal& reference, const Signal& feedback, const Signal& control, double ratio,
                        const Window& window, std::optional<double> level = std::nullopt);
// With settled above 0 the limit holds the error's distance from its mean over the window's last
// settled reference edges, and otherwise the error itself.
Settling settling(const Signal& reference, const Signal& feedback, const Window& window, double limit_s,
                  std::optional<double> level = std::nullopt, int settled = 0);
Correction correction(const Signal& reference, const Signal& feedback, const Signal& control, double period_slope,
                      const Window& window, std::optional<double> level = std::nullopt);

}  // namespace rtmeas
