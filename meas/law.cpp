#include "law.hpp"

#include <algorithm>
#include <cmath>
#include <map>

#include "measure.hpp"

namespace rtmeas {

namespace {

constexpr double pi = 3.14159265358979;

[[noreturn]] void fail(const std::string& message)
{
    throw Error(Failure::measurement, message);
}

}  // namespace

// BAND LAW
// Least squares of the period on 1/(legs + band) over the points at one voltage
BandLaw band_law(const Table& points, double vctrl, int legs)
{
    const auto& band = points.columns[points.find("band")];
    const auto& voltage = points.columns[points.find("vctrl")];
    const auto& period = points.columns[points.find("period_s")];

    double sx = 0.0, sy = 0.0, sxx = 0.0, sxy = 0.0;
    int n = 0;
    for (std::size_t i = 0; i < points.rows(); ++i) {
        if (std::fabs(voltage[i] - vctrl) > 1e-9)
            continue;
        const double x = 1 / (legs + band[i]);
        sx += x;
        sy += period[i];
        sxx += x * x;
        sxy += x * period[i];
        ++n;
    }
    if (n < 3)
        fail(points.file + ": " + std::to_string(n) + " band points at " + format_number(vctrl) + " V, need 3");
    const double det = n * sxx - sx * sx;
    if (!(det > 0.0))
        fail(points.file + ": the band points at " + format_number(vctrl) + " V all hold one band");
    const double a = (n * sxy - sx * sy) / det;
    return BandLaw{a, (sy - a * sx) / n, n};
}

// The band whose period, on the mean of the two laws, is nearest the target's
int band_for(const BandLaw& low, const BandLaw& high, int legs, double target_hz, int bands)
{
    const double a = (low.a + high.a) / 2;
    const double c = (low.c + high.c) / 2;
    const double band = std::trunc(a / (1 / target_hz - c) - legs + 0.5);
    if (!std::isfinite(band))
        fail("the band law gives no band for " + format_number(target_hz) + " Hz");
    return static_cast<int>(std::clamp(band, 0.0, bands - 1.0));
}

// Each band's line between its periods on the two laws
std::vector<BandLine> band_lines(const BandLaw& low, double v_low, const BandLaw& high, double v_high, int legs,
                                 int bands)
{
    if (!(v_high != v_low))
        throw Error(Failure::input, "band lines: the two laws share one voltage");
    std::vector<BandLine> lines;
    for (int band = 0; band < bands; ++band) {
        const double period_low = low.a / (legs + band) + low.c;
        const double period_high = high.a / (legs + band) + high.c;
        const double slope = (period_high - period_low) / (v_high - v_low);
        lines.push_back({period_low - v_low * slope, slope, 0.0, 0.0});
    }
    return lines;
}

// A band's period line through two runs, and where it meets the target
BandLine line_through(double v_low, double hz_low, double v_high, double hz_high, double target_hz)
{
    if (!(hz_low > 0.0 && hz_high > 0.0 && target_hz > 0.0) || v_low == v_high)
        throw Error(Failure::input, "line: frequencies must be positive and the voltages apart");
    BandLine line{};
    line.p1 = (1 / hz_high - 1 / hz_low) / (v_high - v_low);
    line.p0 = 1 / hz_low - v_low * line.p1;
    if (line.p1 == 0.0)
        fail("line: the period does not move with vctrl");
    line.vctrl = (1 / target_hz - line.p0) / line.p1;
    line.kvco_hz_per_v = -line.p1 * target_hz * target_hz;
    return line;
}

// Relative change from low to high, about their mean, per unit of span
double relative_slope(double low, double high, double span)
{
    if (!(low + high != 0.0) || span == 0.0)
        throw Error(Failure::input, "relative slope: a mean of zero or no span");
    return (high - low) / (0.5 * (high + low)) / span;
}

// CONTROL NODE
// The admittance at f_low gives C1 + C2. At f_high the branch R + 1/(s C1) is taken out of the
// admittance by a few fixed-point steps, which give R and C2.
FilterFit filter_fit(double g_low, double b_low, double f_low, double g_high, double b_high, double f_high)
{
    (void)g_low;
    const double w = 2 * pi * f_high;
    const double total = b_low / (2 * pi * f_low);
    double c2 = b_high / w;
    double c1 = 0.0;
    double r = 0.0;
    for (int k = 0; k < 20; ++k) {
        c1 = total - c2;
        r = g_high / (g_high * g_high + std::pow(b_high - w * c2, 2));
        const double x = -1 / (w * c1);
        const double branch = -x / (r * r + x * x);
        c2 = (b_high - branch) / w;
    }
    if (g_high <= 0 || b_high <= 0 || b_low <= 0 || !(r > 0) || !(total - c2 > 0) || !(c2 > 0))
        fail("the admittance gives no positive R, C1 and C2 (R " + format_number(r) + ", C1 "
             + format_number(total - c2) + ", C2 " + format_number(c2) + ")");
    return FilterFit{r, total - c2, c2};
}

// TUNING CURVES
Tuning tuning(const std::vector<TuningPoint>& points, double floor_mhz, double ceiling_mhz, double target_mhz,
              double centre, double lo, double hi)
{
    std::map<int, std::vector<TuningPoint>> bands;
    for (const auto& point : points)
        bands[point.band].push_back(point);
    if (bands.size() < 2)
        fail("tuning: " + std::to_string(bands.size()) + " bands, need 2");
    for (auto& [band, list] : bands)
        std::stable_sort(list.begin(), list.end(),
                         [](const TuningPoint& a, const TuningPoint& b) { return a.vctrl < b.vctrl; });

    std::map<int, std::pair<double, double>> span;
    for (const auto& [band, list] : bands) {
        double low = list.front().mhz;
        double high = low;
        for (const auto& point : list) {
            low = std::min(low, point.mhz);
            high = std::max(high, point.mhz);
        }
        span[band] = {low, high};
    }

    Tuning result{};
    result.low_mhz = span.begin()->second.first;
    result.high_mhz = span.rbegin()->second.second;

    // OVERLAP
    // Of adjacent bands that both reach into the range, the least overlap over the narrower span
    bool found = false;
    for (auto it = span.begin(); std::next(it) != span.end(); ++it) {
        const auto [low, high] = it->second;
        const auto [next_low, next_high] = std::next(it)->second;
        if (std::next(it)->first != it->first + 1)
            fail("tuning: bands " + std::to_string(it->first) + " and " + std::to_string(std::next(it)->first)
                 + " are not adjacent");
        if (high < floor_mhz || low > ceiling_mhz || next_high < floor_mhz || next_low > ceiling_mhz)
            continue;
        const double width = std::min(high - low, next_high - next_low);
        const double pct = 100 * (high - next_low) / width;
        if (!found || pct < result.overlap_pct)
            result.overlap_pct = pct;
        found = true;
    }
    if (!found)
        fail("tuning: no adjacent bands both reach into " + format_number(floor_mhz) + " to "
             + format_number(ceiling_mhz) + " MHz");

    // LINEARITY
    // A tie goes to the lower band.
    result.worst_band = -1;
    for (const auto& [band, list] : bands) {
        Table table;
        table.file = "band " + std::to_string(band);
        table.names = {"vctrl", "period_ns"};
        table.columns.resize(2);
        for (const auto& point : list) {
            table.columns[0].push_back(point.vctrl);
            table.columns[1].push_back(point.period_ns);
            table.lines.push_back(0);
        }
        const double error = linearity(table, "vctrl", "period_ns", lo, hi).error_pct;
        if (result.worst_band < 0 || error > result.worst_linearity_pct) {
            result.worst_linearity_pct = error;
            result.worst_band = band;
        }
    }

    // TARGET
    // The crossing of the target nearest the centre voltage, the lowest band on a tie
    result.band = -1;
    for (const auto& [band, list] : bands) {
        for (std::size_t k = 0; k + 1 < list.size(); ++k) {
            const double f0 = list[k].mhz;
            const double f1 = list[k + 1].mhz;
            if ((f0 - target_mhz) * (f1 - target_mhz) > 0)
                continue;
            const double slope = (f1 - f0) / (list[k + 1].vctrl - list[k].vctrl);
            const double vctrl = list[k].vctrl + (target_mhz - f0) / slope;
            if (result.band < 0 || std::pow(vctrl - centre, 2) < std::pow(result.vctrl - centre, 2)) {
                result.band = band;
                result.vctrl = vctrl;
                result.kvco_mhz_per_v = slope;
            }
        }
    }
    if (result.band < 0)
        fail("tuning: no band holds " + format_number(target_mhz) + " MHz");
    return result;
}

// Periods of band at each voltage of the last band, from the law through the first and last bands
std::vector<double> law_estimate(const std::vector<TuningPoint>& first, int first_band,
                                 const std::vector<TuningPoint>& last, int last_band, int legs, int band)
{
    if (first_band == last_band)
        throw Error(Failure::input, "estimate: the two bands must differ");
    std::vector<double> periods;
    for (const auto& point : last) {
        auto match = std::find_if(first.begin(), first.end(),
                                  [&](const TuningPoint& other) { return std::fabs(other.vctrl - point.vctrl) < 1e-9; });
        if (match == first.end())
            fail("estimate: band " + std::to_string(first_band) + " has no point at " + format_number(point.vctrl)
                 + " V");
        const double p0 = match->period_ns;
        const double p1 = point.period_ns;
        const double a = (p0 - p1) / (1.0 / (legs + first_band) - 1.0 / (legs + last_band));
        const double c = p0 - a / (legs + first_band);
        periods.push_back(a / (legs + band) + c);
    }
    if (periods.empty())
        fail("estimate: band " + std::to_string(last_band) + " has no points");
    return periods;
}

}  // namespace rtmeas
