#include "pairing.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace rtmeas {

namespace {

double level_of(const Signal& signal, const Window& window, std::optional<double> level)
{
    return level ? *level : midway_level(signal, window);
}

std::vector<double> rising(const Signal& signal, const Window& window, std::optional<double> level,
                           std::size_t needed)
{
    const double threshold = level_of(signal, window, level);
    auto times = edges(signal, Edge::rising, window, threshold);
    if (times.size() < needed)
        throw Error(Failure::measurement, signal.file + ": " + signal.name + ": " + std::to_string(times.size())
                                              + " rising edges " + describe(window) + " at level "
                                              + format_number(threshold) + ", need " + std::to_string(needed));
    return times;
}

// Index of the feedback edge nearest the time. A tie goes to the lagging edge.
std::size_t nearest(const std::vector<double>& feedback, double time)
{
    auto next = std::lower_bound(feedback.begin(), feedback.end(), time);
    if (next == feedback.end())
        return feedback.size() - 1;
    if (next != feedback.begin() && std::fabs(*(next - 1) - time) < std::fabs(*next - time))
        --next;
    return static_cast<std::size_t>(next - feedback.begin());
}

double value_at(const Signal& signal, double time)
{
    const auto& times = signal.time;
    auto after = std::upper_bound(times.begin(), times.end(), time);
    if (after == times.begin())
        return signal.value.front();
    if (after == times.end())
        return signal.value.back();
    const std::size_t i = static_cast<std::size_t>(after - times.begin());
    const double span = times[i] - times[i - 1];
    const double fraction = span > 0 ? (time - times[i - 1]) / span : 1.0;
    return signal.value[i - 1] + fraction * (signal.value[i] - signal.value[i - 1]);
}

}  // namespace

std::vector<Pair> pairs(const Signal& reference, const Signal& feedback, const Signal& control, double ratio,
                        const Window& window, std::optional<double> level)
{
    if (!(ratio > 0))
        throw Error(Failure::input, "the divide ratio must be positive");
    const auto reference_edges = rising(reference, window, level, 1);

    // Feedback edges come from the whole file, so that an edge at the window's boundary still
    // pairs with its true neighbour.
    const auto feedback_edges = rising(feedback, Window{}, level, 2);

    std::vector<Pair> result;
    for (double time : reference_edges) {
        const std::size_t j = nearest(feedback_edges, time);
        if (j == 0)
            continue;
        result.push_back({time, feedback_edges[j] - time, value_at(control, time),
                          ratio / (feedback_edges[j] - feedback_edges[j - 1])});
    }
    if (result.size() < 2)
        throw Error(Failure::measurement, reference.file + ": " + std::to_string(result.size())
                                              + " reference edges with a feedback cycle " + describe(window)
                                              + ", need 2");
    return result;
}

Settling settling(const Signal& reference, const Signal& feedback, const Window& window, double limit_s,
                  std::optional<double> level, int settled)
{
    if (!(limit_s > 0))
        throw Error(Failure::input, "the phase limit must be positive");
    if (settled < 0)
        throw Error(Failure::input, "the settled edge count must not be negative");
    const auto reference_edges = rising(reference, window, level, 2);
    const auto feedback_all = rising(feedback, Window{}, level, 1);

    std::vector<double> errors;
    for (double time : reference_edges)
        errors.push_back(feedback_all[nearest(feedback_all, time)] - time);

    // SETTLED MEAN
    double mean = 0.0;
    if (settled > 0) {
        if (static_cast<std::size_t>(settled) > errors.size())
            throw Error(Failure::measurement, reference.file + ": " + std::to_string(errors.size())
                                                  + " reference edges " + describe(window) + ", need "
                                                  + std::to_string(settled) + " for the settled mean");
        for (auto error = errors.end() - settled; error != errors.end(); ++error)
            mean += *error;
        mean /= settled;
    }

    Settling result{static_cast<int>(reference_edges.size()), 0.0, mean, window.from, 0, 0};
    for (std::size_t i = 0; i < errors.size(); ++i) {
        if (i == 0 || std::fabs(errors[i]) > std::fabs(result.worst_s))
            result.worst_s = errors[i];
        if (std::fabs(errors[i] - mean) > limit_s) {
            result.last_over_s = reference_edges[i];
            result.cycles_under = 0;
        } else {
            ++result.cycles_under;
        }
    }

    // Feedback edges are counted from half a reference period before the first reference edge
    // to half a period after the last, so a settled offset never moves one across the boundary.
    const double half = 0.5 * (reference_edges.back() - reference_edges.front()) / (reference_edges.size() - 1);
    const double from = reference_edges.front() - half;
    const double to = reference_edges.back() + half;
    const auto counted = std::count_if(feedback_all.begin(), feedback_all.end(),
                                       [&](double time) { return time >= from && time < to; });
    result.count_error = static_cast<int>(counted) - result.edges;
    return result;
}

Correction correction(const Signal& reference, const Signal& feedback, const Signal& control, double period_slope,
                      const Window& window, std::optional<double> level)
{
    if (period_slope == 0 || !std::isfinite(period_slope))
        throw Error(Failure::input, "the period slope must be finite and not zero");
    if (!std::isfinite(window.from) || !std::isfinite(window.to))
        throw Error(Failure::input, "the correction needs a window with both ends");
    const auto reference_edges = rising(reference, window, level, 1);
    const auto feedback_all = rising(feedback, Window{}, level, 1);

    double sum = 0.0;
    for (double time : reference_edges)
        sum += feedback_all[nearest(feedback_all, time)] - time;

    // Feedback that lags needs a shorter period, and feedback that leads a longer one.
    Correction result{sum / reference_edges.size(), value_at(control, window.to) - value_at(control, window.from),
                      false};
    result.reduces = period_slope * result.control_change_v * result.error_s < 0;
    return result;
}

}  // namespace rtmeas
