#include "lock.hpp"

#include <cmath>

namespace rtmeas {

namespace {

[[noreturn]] void fail(const Signal& signal, const std::string& message)
{
    throw Error(Failure::measurement, signal.file + ": " + signal.name + ": " + message);
}

double mean_high(const Signal& signal, const Window& window, std::optional<double> level, int& count)
{
    const double threshold = level ? *level : midway_level(signal, window);
    const auto found = crossings(signal, threshold);

    double sum = 0.0;
    count = 0;
    for (std::size_t i = 0; i + 1 < found.size(); ++i) {
        if (found[i].edge != Edge::rising || !window.contains(found[i].time) || !window.contains(found[i + 1].time))
            continue;
        sum += found[i + 1].time - found[i].time;
        ++count;
    }
    if (count == 0)
        fail(signal, "no complete high pulse " + describe(window) + " at level " + format_number(threshold));
    return sum / count;
}

}  // namespace

Widths widths(const Signal& first, const Signal& second, const Window& window, std::optional<double> level)
{
    Widths result{};
    result.first_s = mean_high(first, window, level, result.first_pulses);
    result.second_s = mean_high(second, window, level, result.second_pulses);
    result.difference_s = result.first_s - result.second_s;
    return result;
}

Tone tone(const Signal& signal, const Window& window, double frequency)
{
    if (!(frequency > 0.0))
        throw Error(Failure::input, "--freq must be positive");
    if (std::isinf(window.from) || std::isinf(window.to) || !(window.to > window.from))
        throw Error(Failure::input, "a tone needs --from and --to, with --from earlier");

    // The signal is taken as piecewise linear between samples, so each segment's Fourier
    // integral is exact and a window of whole cycles leaves no residue of the mean.
    const double w = 4.0 * std::acos(0.0) * frequency;
    const auto& time = signal.time;
    const auto& value = signal.value;
    double real = 0.0;
    double imaginary = 0.0;
    int samples = 0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        double t0 = time[i - 1];
        double t1 = time[i];
        if (t1 <= window.from || t0 >= window.to || !(t1 > t0))
            continue;
        double v0 = value[i - 1];
        double v1 = value[i];
        const double rate = (v1 - v0) / (t1 - t0);
        if (t0 < window.from) {
            v0 += rate * (window.from - t0);
            t0 = window.from;
        }
        if (t1 > window.to) {
            v1 -= rate * (t1 - window.to);
            t1 = window.to;
        }
        const double a = t0 - window.from;
        const double b = t1 - window.from;
        const double h = b - a;
        const double s0 = std::sin(w * a);
        const double s1 = std::sin(w * b);
        const double c0 = std::cos(w * a);
        const double c1 = std::cos(w * b);
        real += v0 * (s1 - s0) / w + rate * (h * s1 / w + (c1 - c0) / (w * w));
        imaginary += v0 * (c0 - c1) / w + rate * (-h * c1 / w + (s1 - s0) / (w * w));
        ++samples;
    }
    if (samples < 100)
        fail(signal, std::to_string(samples) + " segments " + describe(window) + ", need 100");
    return Tone{2.0 * std::hypot(real, imaginary) / (window.to - window.from), samples};
}

double spur_dbc(double amplitude, double gain_hz, double frequency)
{
    // Narrow-band FM: each sideband is half the modulation index.
    return 20.0 * std::log10(std::fabs(gain_hz) * amplitude / frequency / 2.0);
}

}  // namespace rtmeas
