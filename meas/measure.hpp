#pragma once

#include <limits>
#include <optional>
#include <string>
#include <vector>

#include "table.hpp"

namespace rtmeas {

struct Window {
    double from = -std::numeric_limits<double>::infinity();
    double to = std::numeric_limits<double>::infinity();

    bool contains(double time) const { return time >= from && time <= to; }
};

enum class Edge { rising, falling };

struct Crossing {
    double time;
    Edge edge;
};

struct Frequency {
    double frequency_hz;
    double period_s;
    int cycles;
};

struct Duty {
    double duty_pct;
    int cycles;
};

struct Phase {
    double worst_s;  // signed, largest magnitude
    double mean_s;   // positive when feedback lags
    int edges;
};

struct Linearity {
    double error_pct;
    double slope;
    double intercept;
    int rows;
};

struct Least {
    double value;
    std::string column;
    double x;  // where the least value occurs
    int rows;
};

struct Spread {
    double spread_pct;  // (max - min) / |mean|
    double low;
    double high;
    double mean;
    int rows;
};

struct Pulses {
    double narrowest_high_s;
    double narrowest_low_s;
    int pulses;  // complete high and low pulses together
};

std::string describe(const Window& window);
double midway_level(const Signal& signal, const Window& window);
std::vector<Crossing> crossings(const Signal& signal, double level);
std::vector<double> edges(const Signal& signal, Edge edge, const Window& window,
                          std::optional<double> level = std::nullopt);

Frequency frequency(const Signal& signal, const Window& window, std::optional<double> level = std::nullopt);
Duty duty(const Signal& signal, const Window& window, std::optional<double> level = std::nullopt);
Phase phase(const Signal& reference, const Signal& feedback, const Window& window,
            std::optional<double> level = std::nullopt);
Pulses pulses(const Signal& signal, const Window& window, std::optional<double> level = std::nullopt);
Linearity linearity(const Table& table, const std::string& x, const std::string& y,
                    double lo = -std::numeric_limits<double>::infinity(),
                    double hi = std::numeric_limits<double>::infinity());
Least least(const Table& table, const std::string& x, double lo = -std::numeric_limits<double>::infinity(),
            double hi = std::numeric_limits<double>::infinity());
Spread spread(const Table& table, const std::string& x, const std::string& y,
              double lo = -std::numeric_limits<double>::infinity(),
              double hi = std::numeric_limits<double>::infinity());

}  // namespace rtmeas
