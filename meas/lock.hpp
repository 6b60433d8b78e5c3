#pragma once

#include <optional>

#include "measure.hpp"
#include "table.hpp"

namespace rtmeas {

struct Widths {
    double first_s;       // mean high time of the first signal
    double second_s;
    double difference_s;  // first - second
    int first_pulses;
    int second_pulses;
};

struct Tone {
    double amplitude;     // peak, in the signal's unit
    int samples;
};

Widths widths(const Signal& first, const Signal& second, const Window& window,
              std::optional<double> level = std::nullopt);
Tone tone(const Signal& signal, const Window& window, double frequency);
double spur_dbc(double amplitude, double gain_hz, double frequency);

}  // namespace rtmeas
