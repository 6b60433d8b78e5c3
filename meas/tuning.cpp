#include "tuning.hpp"

#include <cmath>
#include <limits>
#include <vector>

#include "measure.hpp"

namespace rtmeas {

namespace {

struct Line {
    double slope;
    double intercept;
};

[[noreturn]] void fail(const Table& table, const std::string& message)
{
    throw Error(Failure::measurement, table.file + ": " + message);
}

Line fit(const Table& table, const std::string& what, const std::string& x_name, const std::vector<double>& x,
         const std::vector<double>& y)
{
    const double count = static_cast<double>(x.size());
    double mean_x = 0.0;
    double mean_y = 0.0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        mean_x += x[i] / count;
        mean_y += y[i] / count;
    }
    double sxx = 0.0;
    double sxy = 0.0;
    for (std::size_t i = 0; i < x.size(); ++i) {
        sxx += (x[i] - mean_x) * (x[i] - mean_x);
        sxy += (x[i] - mean_x) * (y[i] - mean_y);
    }
    if (!(sxx > 0.0))
        fail(table, what + ": every row has the same " + x_name);
    const double slope = sxy / sxx;
    return Line{slope, mean_y - slope * mean_x};
}

void require_rows(const Table& table, const std::string& what, std::size_t rows)
{
    if (rows < 2)
        fail(table, what + ": " + std::to_string(rows) + (rows == 1 ? " row" : " rows") + ", need 2");
}

}  // namespace

BandLaw band_law(const Table& table, const std::string& code, const std::string& period, double legs,
                 double frequency, double lo, double hi)
{
    const std::size_t code_column = table.find(code);
    const std::size_t period_column = table.find(period);
    const std::string what = period + " over " + code;
    if (!(frequency > 0.0))
        throw Error(Failure::input, "--freq must be positive");

    // LAW ON 1 / (LEGS + CODE)
    std::vector<double> x;
    std::vector<double> y;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        const double value = table.columns[code_column][row];
        if (value < lo || value > hi)
            continue;
        if (!(legs + value > 0.0))
            fail(table, what + ": legs + code is not positive at code " + format_number(value));
        x.push_back(1.0 / (legs + value));
        y.push_back(table.columns[period_column][row]);
    }
    require_rows(table, what, x.size());
    const Line line = fit(table, what, code, x, y);

    BandLaw result{line.slope, line.intercept, 0.0, -1, 0.0, static_cast<int>(x.size())};
    for (std::size_t i = 0; i < x.size(); ++i)
        result.error_pct = std::max(result.error_pct, 100.0 * std::fabs(line.slope * x[i] + line.intercept - y[i])
                                                          / std::fabs(y[i]));

    // NEAREST BAND
    double nearest = std::numeric_limits<double>::infinity();
    for (int band = static_cast<int>(std::ceil(lo)); band <= hi; ++band) {
        const double predicted = line.slope / (legs + band) + line.intercept;
        if (!(predicted > 0.0))
            continue;
        if (std::fabs(1.0 / predicted - frequency) < nearest) {
            nearest = std::fabs(1.0 / predicted - frequency);
            result.band = band;
            result.band_hz = 1.0 / predicted;
        }
    }
    if (result.band < 0)
        fail(table, what + ": the law gives no positive period for a code in [" + format_number(lo) + ", "
                        + format_number(hi) + "]");
    return result;
}

TuningLine tuning_line(const Table& table, const std::string& x, const std::string& period, double frequency)
{
    const std::size_t x_column = table.find(x);
    const std::size_t period_column = table.find(period);
    const std::string what = period + " over " + x;
    if (!(frequency > 0.0))
        throw Error(Failure::input, "--freq must be positive");

    require_rows(table, what, table.rows());
    const Line line = fit(table, what, x, table.columns[x_column], table.columns[period_column]);
    if (line.slope == 0.0)
        fail(table, what + ": the period does not move with " + x);

    // The line is in the period, so the gain at the target is -slope * f^2.
    const double target = 1.0 / frequency;
    return TuningLine{(target - line.intercept) / line.slope, -line.slope * frequency * frequency, line.slope,
                      line.intercept, static_cast<int>(table.rows())};
}

}  // namespace rtmeas
