#include "measure.hpp"

#include <algorithm>
#include <cmath>

namespace rtmeas {

namespace {

[[noreturn]] void fail(const Signal& signal, const std::string& message)
{
    throw Error(Failure::measurement, signal.file + ": " + signal.name + ": " + message);
}

std::string count_of(std::size_t count, Edge edge)
{
    return std::to_string(count) + (edge == Edge::rising ? " rising edge" : " falling edge") + (count == 1 ? "" : "s");
}

double resolve(const Signal& signal, const Window& window, std::optional<double> level)
{
    return level ? *level : midway_level(signal, window);
}

std::vector<double> select(const std::vector<Crossing>& found, Edge edge, const Window& window)
{
    std::vector<double> times;
    for (const auto& crossing : found)
        if (crossing.edge == edge && window.contains(crossing.time))
            times.push_back(crossing.time);
    return times;
}

void require_edges(const Signal& signal, const std::vector<double>& times, std::size_t needed, Edge edge,
                   const Window& window, double level)
{
    if (times.size() >= needed)
        return;
    fail(signal, count_of(times.size(), edge) + " " + describe(window)
                     + " at level " + format_number(level) + ", need " + std::to_string(needed));
}

std::string range(double lo, const std::string& x_name, double hi)
{
    return format_number(lo) + " <= " + x_name + " <= " + format_number(hi);
}

std::string count_of_rows(std::size_t count)
{
    return std::to_string(count) + (count == 1 ? " row" : " rows");
}

// A column against another, with its failure naming both
struct ColumnPair {
    const Table& table;
    std::size_t x;
    std::size_t y;

    ColumnPair(const Table& table, const std::string& x_name, const std::string& y_name)
        : table(table), x(table.find(x_name)), y(table.find(y_name))
    {
    }

    const std::string& x_name() const { return table.names[x]; }
    const std::string& y_name() const { return table.names[y]; }

    [[noreturn]] void fail_rows(const std::string& message) const
    {
        throw Error(Failure::measurement, table.file + ": " + y_name() + " over " + x_name() + ": " + message);
    }
};

}  // namespace

std::string describe(const Window& window)
{
    const bool open_start = std::isinf(window.from);
    const bool open_end = std::isinf(window.to);
    if (open_start && open_end)
        return "in the whole file";
    if (open_start)
        return "up to " + format_number(window.to);
    if (open_end)
        return "from " + format_number(window.from);
    return "in [" + format_number(window.from) + ", " + format_number(window.to) + "]";
}

double midway_level(const Signal& signal, const Window& window)
{
    bool found = false;
    double low = 0.0;
    double high = 0.0;
    for (std::size_t i = 0; i < signal.time.size(); ++i) {
        if (!window.contains(signal.time[i]))
            continue;
        const double value = signal.value[i];
        low = found ? std::min(low, value) : value;
        high = found ? std::max(high, value) : value;
        found = true;
    }
    if (!found)
        fail(signal, "no samples " + describe(window));
    return 0.5 * (low + high);
}

std::vector<Crossing> crossings(const Signal& signal, double level)
{
    std::vector<Crossing> found;
    const auto& time = signal.time;
    const auto& value = signal.value;

    // Samples exactly at the level carry no side, so a touch without a pass is
    // not an edge and rising and falling edges always alternate.
    int side = 0;
    std::size_t last = 0;
    for (std::size_t i = 0; i < value.size(); ++i) {
        const int now = value[i] > level ? 1 : value[i] < level ? -1 : 0;
        if (now == 0)
            continue;
        if (side != 0 && now != side) {
            const std::size_t next = last + 1;
            const double fraction = (level - value[last]) / (value[next] - value[last]);
            found.push_back({time[last] + fraction * (time[next] - time[last]),
                             now > 0 ? Edge::rising : Edge::falling});
        }
        side = now;
        last = i;
    }
    return found;
}

std::vector<double> edges(const Signal& signal, Edge edge, const Window& window, std::optional<double> level)
{
    return select(crossings(signal, resolve(signal, window, level)), edge, window);
}

Frequency frequency(const Signal& signal, const Window& window, std::optional<double> level)
{
    const double threshold = resolve(signal, window, level);
    const auto rising = select(crossings(signal, threshold), Edge::rising, window);
    require_edges(signal, rising, 2, Edge::rising, window, threshold);

    Frequency result{};
    result.cycles = static_cast<int>(rising.size() - 1);
    result.period_s = (rising.back() - rising.front()) / result.cycles;
    if (!(result.period_s > 0.0))
        fail(signal, "rising edges " + describe(window) + " share one time point");
    result.frequency_hz = 1.0 / result.period_s;
    return result;
}

Duty duty(const Signal& signal, const Window& window, std::optional<double> level)
{
    const double threshold = resolve(signal, window, level);
    const auto found = crossings(signal, threshold);

    double sum = 0.0;
    int cycles = 0;
    for (std::size_t i = 0; i + 2 < found.size(); ++i) {
        if (found[i].edge != Edge::rising || !window.contains(found[i].time) || !window.contains(found[i + 2].time))
            continue;
        const double period = found[i + 2].time - found[i].time;
        if (!(period > 0.0))
            fail(signal, "cycle at " + format_number(found[i].time) + " has zero length");
        sum += (found[i + 1].time - found[i].time) / period;
        ++cycles;
    }
    if (cycles == 0)
        fail(signal, "no whole cycle (rising edge to rising edge) " + describe(window) + " at level "
                         + format_number(threshold));
    return Duty{100.0 * sum / cycles, cycles};
}

Phase phase(const Signal& reference, const Signal& feedback, const Window& window, std::optional<double> level)
{
    const double reference_level = resolve(reference, window, level);
    const double feedback_level = resolve(feedback, window, level);
    const auto reference_edges = select(crossings(reference, reference_level), Edge::rising, window);
    require_edges(reference, reference_edges, 1, Edge::rising, window, reference_level);

    // Feedback edges are taken from the whole file so that a reference edge at
    // the window boundary still pairs with its true neighbour.
    const auto feedback_edges = select(crossings(feedback, feedback_level), Edge::rising, Window{});
    require_edges(feedback, feedback_edges, 1, Edge::rising, Window{}, feedback_level);

    Phase result{0.0, 0.0, static_cast<int>(reference_edges.size())};
    double sum = 0.0;
    for (std::size_t i = 0; i < reference_edges.size(); ++i) {
        const double time = reference_edges[i];
        auto next = std::lower_bound(feedback_edges.begin(), feedback_edges.end(), time);

        // A tie between the leading and the lagging edge goes to the lagging one.
        double error = next != feedback_edges.end() ? *next - time : -std::numeric_limits<double>::infinity();
        if (next != feedback_edges.begin() && std::fabs(*(next - 1) - time) < std::fabs(error))
            error = *(next - 1) - time;

        if (i == 0 || std::fabs(error) > std::fabs(result.worst_s))
            result.worst_s = error;
        sum += error;
    }
    result.mean_s = sum / result.edges;
    return result;
}

Pulses pulses(const Signal& signal, const Window& window, std::optional<double> level)
{
    const double threshold = resolve(signal, window, level);
    const auto found = crossings(signal, threshold);

    Pulses result{0.0, 0.0, 0};
    int high = 0;
    int low = 0;
    for (std::size_t i = 0; i + 1 < found.size(); ++i) {
        if (!window.contains(found[i].time) || !window.contains(found[i + 1].time))
            continue;
        const double width = found[i + 1].time - found[i].time;
        if (found[i].edge == Edge::rising) {
            result.narrowest_high_s = high ? std::min(result.narrowest_high_s, width) : width;
            ++high;
        } else {
            result.narrowest_low_s = low ? std::min(result.narrowest_low_s, width) : width;
            ++low;
        }
    }
    if (high == 0 || low == 0)
        fail(signal, std::to_string(high) + " complete high and " + std::to_string(low) + " complete low pulses "
                         + describe(window) + " at level " + format_number(threshold) + ", need one of each");
    result.pulses = high + low;
    return result;
}

Linearity linearity(const Table& table, const std::string& x, const std::string& y, double lo, double hi)
{
    const ColumnPair pair(table, x, y);
    const std::string& x_name = pair.x_name();
    const std::string& y_name = pair.y_name();

    std::vector<double> xs;
    std::vector<double> ys;
    for (std::size_t i = 0; i < table.rows(); ++i) {
        const double value = table.columns[pair.x][i];
        if (value >= lo && value <= hi) {
            xs.push_back(value);
            ys.push_back(table.columns[pair.y][i]);
        }
    }

    const std::string rows = range(lo, x_name, hi);
    const std::size_t count = xs.size();
    if (count < 3)
        pair.fail_rows(count_of_rows(count) + " with " + rows + ", need 3");

    double x_mean = 0.0;
    double y_mean = 0.0;
    for (std::size_t i = 0; i < count; ++i) {
        x_mean += xs[i];
        y_mean += ys[i];
    }
    x_mean /= count;
    y_mean /= count;

    double sxx = 0.0;
    double sxy = 0.0;
    for (std::size_t i = 0; i < count; ++i) {
        sxx += (xs[i] - x_mean) * (xs[i] - x_mean);
        sxy += (xs[i] - x_mean) * (ys[i] - y_mean);
    }
    if (!(sxx > 0.0))
        pair.fail_rows(x_name + " is constant over the rows with " + rows);

    Linearity result{};
    result.rows = static_cast<int>(count);
    result.slope = sxy / sxx;
    result.intercept = y_mean - result.slope * x_mean;

    double worst = 0.0;
    const auto [y_low, y_high] = std::minmax_element(ys.begin(), ys.end());
    for (std::size_t i = 0; i < count; ++i)
        worst = std::max(worst, std::fabs(ys[i] - (result.intercept + result.slope * xs[i])));
    const double span = *y_high - *y_low;
    if (!(span > 0.0))
        pair.fail_rows(y_name + " is constant over the rows with " + rows);
    result.error_pct = 100.0 * worst / span;
    return result;
}

Least least(const Table& table, const std::string& x, double lo, double hi)
{
    const std::size_t x_column = table.find(x);
    const std::string& x_name = table.names[x_column];

    // The first column is the scale that wrdata writes, not a measured quantity.
    std::vector<std::size_t> measured;
    for (std::size_t i = 1; i < table.names.size(); ++i)
        if (i != x_column)
            measured.push_back(i);
    if (measured.empty())
        throw Error(Failure::input, location(table.file, table.header_line) + ": no columns besides the scale and "
                                        + x_name);

    // Ties go to the earliest row, then to the leftmost column.
    Least result{0.0, "", 0.0, 0};
    for (std::size_t row = 0; row < table.rows(); ++row) {
        const double position = table.columns[x_column][row];
        if (position < lo || position > hi)
            continue;
        for (std::size_t column : measured) {
            const double value = table.columns[column][row];
            if (!result.column.empty() && !(value < result.value))
                continue;
            result.value = value;
            result.column = table.names[column];
            result.x = position;
        }
        ++result.rows;
    }
    if (result.rows == 0)
        throw Error(Failure::measurement,
                    table.file + ": least over " + x_name + ": 0 rows with " + range(lo, x_name, hi));
    return result;
}

Spread spread(const Table& table, const std::string& x, const std::string& y, double lo, double hi)
{
    const ColumnPair pair(table, x, y);
    const std::string rows = range(lo, pair.x_name(), hi);

    Spread result{0.0, 0.0, 0.0, 0.0, 0};
    double sum = 0.0;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        const double position = table.columns[pair.x][row];
        if (position < lo || position > hi)
            continue;
        const double value = table.columns[pair.y][row];
        result.low = result.rows ? std::min(result.low, value) : value;
        result.high = result.rows ? std::max(result.high, value) : value;
        sum += value;
        ++result.rows;
    }
    if (result.rows < 2)
        pair.fail_rows(count_of_rows(result.rows) + " with " + rows + ", need 2");

    // A mean lost in the rounding of the sum is taken as zero.
    result.mean = sum / result.rows;
    const double rounding = result.rows * std::numeric_limits<double>::epsilon()
                            * std::max(std::fabs(result.low), std::fabs(result.high));
    if (!(std::fabs(result.mean) > rounding))
        pair.fail_rows(pair.y_name() + " has a mean of zero over the rows with " + rows);
    result.spread_pct = 100.0 * (result.high - result.low) / std::fabs(result.mean);
    return result;
}

}  // namespace rtmeas
