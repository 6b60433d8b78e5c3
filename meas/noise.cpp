#include "noise.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <limits>
#include <map>
#include <set>
#include <sstream>

#include "measure.hpp"

namespace rtmeas {

namespace {

constexpr double pi = 3.14159265358979;

[[noreturn]] void fail(const std::string& what, const std::string& message)
{
    throw Error(Failure::measurement, what + ": " + message);
}

bool starts_with(const std::string& text, const std::string& prefix)
{
    return text.compare(0, prefix.size(), prefix) == 0;
}

// The stem of a generator column, as ngspice names them: the name without its last '_' suffix
std::string stem(const std::string& name)
{
    const std::size_t cut = name.find_last_of('_');
    if (cut == std::string::npos || name.find('.', cut) != std::string::npos)
        return name;
    return name.substr(0, cut);
}

// A device total is an output-noise column that is not a generator of another column.
bool device_total(const Table& plot, std::size_t column, const std::set<std::string>& known)
{
    const std::string& name = plot.names[column];
    const std::string root = stem(name);
    return !(root != name && known.count(root));
}

bool in_band(double frequency, double lo, double hi)
{
    return frequency >= lo * 0.999 && frequency <= hi * 1.001;
}

// WEIGHTED SUMS
// Each point is weighted by 1/S so that every decade counts alike.
struct FitSums {
    double uu = 0.0, uv = 0.0, vv = 0.0, su = 0.0, sv = 0.0;
    int rows = 0;

    void add(double frequency, double density)
    {
        const double s = density * density;
        const double u = 1.0 / s;
        const double v = 1.0 / (frequency * s);
        uu += u * u;
        uv += u * v;
        vv += v * v;
        su += u;
        sv += v;
        ++rows;
    }

    NoiseFit solve(const std::string& what) const
    {
        const double det = uu * vv - uv * uv;
        if (!(det > 0.0))
            fail(what, "the " + std::to_string(rows) + " points inside the band fit no line");
        NoiseFit fit{(su * vv - sv * uv) / det, (sv * uu - su * uv) / det, rows};

        // A term that comes out negative is dropped and the other refitted alone.
        if (fit.white < 0.0) {
            fit.white = 0.0;
            fit.flicker = sv / vv;
        }
        if (fit.flicker < 0.0) {
            fit.flicker = 0.0;
            fit.white = su / uu;
        }
        return fit;
    }
};

std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream in(line);
    std::vector<std::string> words;
    for (std::string word; in >> word;)
        words.push_back(word);
    return words;
}

}  // namespace

// NOISE PLOT
// Some generator names of the kit's resistor hold spaces, so a header word that does not begin
// a vector name continues the one before.
Table read_noise_table(const std::string& path)
{
    std::ifstream in(path);
    if (!in)
        throw Error(Failure::input, path + ": no such file or not readable");
    std::string header;
    if (!std::getline(in, header))
        throw Error(Failure::input, location(path, 1) + ": file is empty");

    std::vector<std::string> names;
    for (const auto& word : split_words(header)) {
        if (starts_with(word, "onoise_") || starts_with(word, "inoise_") || word == "frequency")
            names.push_back(word);
        else if (!names.empty())
            names.back() += " " + word;
        else
            throw Error(Failure::input, location(path, 1) + ": '" + word + "' begins no noise vector");
    }
    if (names.empty())
        throw Error(Failure::input, location(path, 1) + ": header line is blank");

    std::ostringstream text;
    for (std::size_t i = 0; i < names.size(); ++i)
        text << (i ? " " : "") << "column" << i;
    text << '\n' << in.rdbuf();
    std::istringstream rebuilt(text.str());
    Table table = parse_table(rebuilt, path);
    table.names = names;
    return table;
}

NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density, double lo, double hi,
                   const std::string& what)
{
    FitSums sums;
    for (std::size_t i = 0; i < frequency.size(); ++i)
        if (in_band(frequency[i], lo, hi) && density[i] > 0.0)
            sums.add(frequency[i], density[i]);
    if (sums.rows < 4)
        fail(what, std::to_string(sums.rows) + " positive points from " + format_number(lo) + " to "
                       + format_number(hi) + " Hz, need 4");
    return sums.solve(what);
}

// STEP SENSITIVITY
// Each stepped run starts from its own operating point with one input raised by step, and is
// read over the same window as the base run, so the start-up drift that they share drops out.
Sensitivity step_sensitivity(const Signal& base, const std::vector<Signal>& stepped, const Window& window,
                             double step, std::optional<double> level)
{
    if (stepped.empty())
        throw Error(Failure::input, "step sensitivity: no stepped run");
    if (!(step != 0))
        throw Error(Failure::input, "step sensitivity: the step is zero");
    if (!(window.from < window.to))
        throw Error(Failure::input, "step sensitivity: the window ends before it starts");
    const Frequency whole = frequency(base, window, level);
    const double middle = (window.from + window.to) / 2;
    const double first = frequency(base, {window.from, middle}, level).frequency_hz;
    const double second = frequency(base, {middle, window.to}, level).frequency_hz;
    Sensitivity result{whole.period_s, 100 * (second - first) / whole.frequency_hz, {}};
    for (const auto& run : stepped)
        result.hz_per_v.push_back((frequency(run, window, level).frequency_hz - whole.frequency_hz) / step);
    return result;
}

// KICK PLACEMENT
// Half of the kicks are spread evenly in time over one cycle from start and half follow the
// slope of the signal, where the sensitivity is large and changes fast. Each next kick takes the
// unused phase that comes soonest after a quarter cycle, so kicks are at least 1.25 periods apart.
std::vector<double> place_kicks(const Signal& signal, double start, double period, double reference, double first,
                                int count)
{
    std::vector<double> time;
    std::vector<double> value;
    for (std::size_t i = 0; i < signal.time.size(); ++i) {
        if (signal.time[i] >= start && signal.time[i] <= start + period) {
            time.push_back(signal.time[i]);
            value.push_back(signal.value[i]);
        }
    }
    const std::string what = signal.file + ": " + signal.name;
    if (time.size() < 20)
        fail(what, std::to_string(time.size()) + " samples in the cycle from " + format_number(start)
                       + ", need 20");
    if (count < 1)
        throw Error(Failure::input, "kicks: the count must be at least 1");

    // DENSITY
    const std::size_t n = time.size();
    std::vector<double> slope(n, 0.0);
    double total = 0.0;
    for (std::size_t i = 1; i < n; ++i) {
        slope[i] = std::fabs(value[i] - value[i - 1]);
        total += slope[i];
    }
    if (!(total > 0.0))
        fail(what, "the signal is flat over the cycle from " + format_number(start));
    std::vector<double> mass(n, 0.0);
    for (std::size_t i = 1; i < n; ++i)
        mass[i] = mass[i - 1] + 0.5 * (time[i] - time[i - 1]) / period + 0.5 * slope[i] / total;
    const double whole = mass[n - 1];
    for (std::size_t i = 1; i < n; ++i)
        mass[i] /= whole;

    // PHASES AT EVEN STEPS OF THE DENSITY
    std::vector<double> phase(count);
    std::size_t i = 1;
    for (int j = 0; j < count; ++j) {
        const double target = (j + 0.5) / count;
        while (mass[i] < target)
            ++i;
        const double r = (target - mass[i - 1]) / (mass[i] - mass[i - 1]);
        phase[j] = (time[i - 1] + r * (time[i] - time[i - 1]) - start) / period;
    }

    // TIMES
    std::vector<double> kicks;
    std::vector<bool> used(count, false);
    double t = reference + phase[0] * period;
    while (t < first)
        t += period;
    int j = 0;
    for (int k = 0; k < count; ++k) {
        if (k > 0) {
            double best = -1;
            int next = 0;
            for (int candidate = 0; candidate < count; ++candidate) {
                if (used[candidate])
                    continue;
                double gap = phase[candidate] - phase[j];
                while (gap < 0.25)
                    gap += 1;
                if (best < 0 || gap < best) {
                    best = gap;
                    next = candidate;
                }
            }
            t += (1 + best) * period;
            j = next;
        }
        used[j] = true;
        kicks.push_back(t);
    }
    return kicks;
}

// IMPULSE SENSITIVITY
// The plus and minus runs kick at the same times with opposite charges, so half the difference
// of an edge's times is the response to one kick without its even-order part. Window k runs from
// half a period after kick k to the next kick, and window -1 is the period before the first kick.
std::vector<Kick> impulse_sensitivity(const std::vector<double>& kicks, const std::vector<Signal>& plus,
                                      const std::vector<Signal>& minus, double period, double stop, double level)
{
    if (kicks.empty() || plus.empty() || plus.size() != minus.size())
        throw Error(Failure::input, "impulse sensitivity: no kicks or no signals");
    const int count = static_cast<int>(kicks.size());

    // EDGE PAIRS
    struct Pair {
        double middle;
        double half;
    };
    std::vector<std::vector<Pair>> series;
    for (std::size_t s = 0; s < plus.size(); ++s) {
        for (Edge edge : {Edge::rising, Edge::falling}) {
            const auto a = edges(plus[s], edge, Window{}, level);
            const auto b = edges(minus[s], edge, Window{}, level);
            if (a.size() != b.size())
                fail(plus[s].name, "the runs differ in their count of "
                                       + std::string(edge == Edge::rising ? "rising" : "falling") + " edges ("
                                       + std::to_string(a.size()) + " and " + std::to_string(b.size()) + ")");
            std::vector<Pair> pairs;
            for (std::size_t i = 0; i < a.size(); ++i)
                pairs.push_back({(a[i] + b[i]) / 2, (a[i] - b[i]) / 2});
            series.push_back(pairs);
        }
    }

    // WINDOWS
    std::vector<double> bound(count + 2);  // bound[k + 1] is kick k
    bound[0] = kicks[0] - 1.5 * period;
    for (int k = 0; k < count; ++k)
        bound[k + 1] = kicks[k];
    bound[count + 1] = stop;
    std::vector<double> shift(count + 1);
    std::vector<double> spread(count + 1);
    for (int w = 0; w <= count; ++w) {
        double sum = 0.0;
        double low = 0.0;
        double high = 0.0;
        int n = 0;
        for (const auto& pairs : series) {
            for (const auto& pair : pairs) {
                if (pair.middle < bound[w] + 0.5 * period || pair.middle > bound[w + 1] - 15e-12)
                    continue;
                low = n ? std::min(low, pair.half) : pair.half;
                high = n ? std::max(high, pair.half) : pair.half;
                sum += pair.half;
                ++n;
            }
        }
        if (n < 2)
            fail(plus[0].file, "the window after kick " + std::to_string(w - 1) + " holds " + std::to_string(n)
                                   + " edges, need 2");
        shift[w] = sum / n;
        spread[w] = high - low;
    }

    // PHASE AND ADVANCE
    // The phase is taken after the last rising edge of the first signal before the kick.
    const auto& reference = series[0];
    std::vector<Kick> result;
    for (int k = 0; k < count; ++k) {
        double edge = -1;
        for (const auto& pair : reference)
            if (pair.middle < kicks[k])
                edge = pair.middle;
        if (edge < 0)
            fail(plus[0].file, "no rising edge of " + plus[0].name + " before kick " + std::to_string(k));
        double phase = (kicks[k] - edge) / period;
        phase -= std::trunc(phase);
        result.push_back({k, phase, -(shift[k + 1] - shift[k]), spread[k + 1]});
    }
    return result;
}

double value_at(const Signal& signal, double time)
{
    const auto& t = signal.time;
    auto after = std::lower_bound(t.begin() + std::min<std::size_t>(1, t.size()), t.end(), time);
    if (t.size() < 2 || after == t.end() || *(after - 1) > time)
        fail(signal.file + ": " + signal.name, format_number(time) + " lies outside the waveform");
    const std::size_t i = after - t.begin();
    if (t[i] == t[i - 1])
        return signal.value[i];
    const double r = (time - t[i - 1]) / (t[i] - t[i - 1]);
    return signal.value[i - 1] + r * (signal.value[i] - signal.value[i - 1]);
}

// Trapezoids of every sample in (from, to] back to the sample before it
double cycle_mean(const Signal& signal, double from, double to)
{
    double sum = 0.0;
    double width = 0.0;
    int samples = 0;
    for (std::size_t i = 1; i < signal.time.size(); ++i) {
        if (!(signal.time[i] > from && signal.time[i] <= to))
            continue;
        const double d = signal.time[i] - signal.time[i - 1];
        width += d;
        sum += d * (signal.value[i] + signal.value[i - 1]) / 2;
        ++samples;
    }
    if (samples <= 10 || !(width > 0.0))
        fail(signal.file + ": " + signal.name, std::to_string(samples) + " samples in (" + format_number(from)
                                                   + ", " + format_number(to) + "], need 11");
    return sum / width;
}

// DEVICE TOTALS
// Each device total of the kept instances (names that begin with one of the prefixes after
// onoise_) is fitted as fit_noise does. A device with no positive point gives no line.
std::vector<DeviceNoise> device_noise(const Table& plot, const std::vector<std::string>& prefixes, double lo,
                                      double hi)
{
    const std::set<std::string> known(plot.names.begin(), plot.names.end());
    const auto& frequency = plot.columns.front();
    int rows = 0;
    for (double f : frequency)
        rows += in_band(f, lo, hi);

    std::vector<DeviceNoise> result;
    int devices = 0;
    for (std::size_t column = 1; column < plot.names.size(); ++column) {
        const std::string& name = plot.names[column];
        bool kept = false;
        for (const auto& prefix : prefixes)
            kept = kept || starts_with(name, "onoise_" + prefix);
        if (!kept || !device_total(plot, column, known))
            continue;
        ++devices;

        FitSums sums;
        for (std::size_t i = 0; i < frequency.size(); ++i)
            if (in_band(frequency[i], lo, hi) && plot.columns[column][i] > 0.0)
                sums.add(frequency[i], plot.columns[column][i]);
        if (sums.rows == 0)
            continue;
        const NoiseFit fit = sums.solve(plot.file + ": " + name);
        result.push_back({name.substr(7), fit.white, fit.flicker});
    }
    if (devices == 0)
        throw Error(Failure::input, plot.file + ": no device column begins with a kept prefix");
    if (rows < 4)
        fail(plot.file, std::to_string(rows) + " points from " + format_number(lo) + " to " + format_number(hi)
                            + " Hz, need 4");
    return result;
}

// RING NOISE
// Each kick stands for the stretch of cycle halfway to its neighbours in phase. Gamma/q_max is
// 2 pi f0 advance/q, so the noise needs no q_max. White noise is weighted by the square of the
// sensitivity. Flicker noise is slow against the cycle, so each device's amplitude is weighted
// by the sensitivity and summed over the cycle before it is squared.
RingNoise ring_noise(const std::vector<Kick>& kicks, const std::vector<double>& caps,
                     const std::vector<std::vector<DeviceNoise>>& devices, double f0, double charge, int stages,
                     double vdd)
{
    const std::size_t count = kicks.size();
    if (count < 2 || caps.size() != count || devices.size() != count)
        throw Error(Failure::input, "ring noise: " + std::to_string(count) + " kicks, " + std::to_string(caps.size())
                                        + " capacitances and " + std::to_string(devices.size())
                                        + " device lists, need one of each for every kick");

    // WEIGHTS
    std::vector<std::size_t> sorted(count);
    for (std::size_t i = 0; i < count; ++i)
        sorted[i] = i;
    std::stable_sort(sorted.begin(), sorted.end(),
                     [&](std::size_t a, std::size_t b) { return kicks[a].phase < kicks[b].phase; });
    std::vector<double> weight(count);
    for (std::size_t i = 0; i < count; ++i) {
        const double before = kicks[sorted[(i + count - 1) % count]].phase;
        const double after = kicks[sorted[(i + 1) % count]].phase;
        const double here = kicks[sorted[i]].phase;
        const double gap_before = here - before + (i == 0);
        const double gap_after = after - here + (i == count - 1);
        weight[sorted[i]] = (gap_before + gap_after) / 2;
    }

    // NOISE
    RingNoise result{};
    double capacitance = 0.0;
    std::map<std::string, double> amplitude;
    for (std::size_t k = 0; k < count; ++k) {
        capacitance += weight[k] * caps[k];
        const double r = kicks[k].advance_s / charge;
        double white = 0.0;
        for (const auto& device : devices[k])
            white += device.white;
        result.a2 += weight[k] * r * r * white;
        for (const auto& device : devices[k])
            amplitude[device.name] += weight[k] * r * std::sqrt(device.flicker);
    }
    for (const auto& [name, value] : amplitude)
        result.a3 += value * value;
    result.a2 *= stages * f0 * f0;
    result.a3 *= stages * f0 * f0;

    // GAMMA
    result.q_max = capacitance * vdd;
    double rms = 0.0;
    for (std::size_t k = 0; k < count; ++k) {
        const double gamma = 2 * pi * f0 * kicks[k].advance_s * result.q_max / charge;
        rms += weight[k] * gamma * gamma;
        result.gamma_dc += weight[k] * gamma;
    }
    result.gamma_rms = std::sqrt(rms);
    return result;
}

// BIAS NOISE BY DEVICE
// names holds (instance, name) for the devices that count, an instance as 'xbias.xmo'. A
// device's generators and instances are summed in power. Every instance under top must be
// named, and the device totals must add up to the output noise at every frequency.
BiasNoise bias_noise(const std::vector<std::pair<std::string, std::string>>& names, const Table& plot,
                     const std::string& top, double lo, double hi, double scale)
{
    std::map<std::string, std::size_t> group_of_instance;
    std::vector<std::string> order;
    for (const auto& [instance, name] : names) {
        auto found = std::find(order.begin(), order.end(), name);
        if (found == order.end()) {
            order.push_back(name);
            found = order.end() - 1;
        }
        group_of_instance[instance] = found - order.begin();
    }

    // COLUMNS
    const std::set<std::string> known(plot.names.begin(), plot.names.end());
    std::size_t total = 0;
    std::vector<std::size_t> device_columns;
    std::map<std::size_t, std::size_t> group_of_column;
    for (std::size_t column = 1; column < plot.names.size(); ++column) {
        const std::string& vector = plot.names[column];
        if (vector == "onoise_spectrum")
            total = column;
        const std::size_t dot = vector.find('.');
        if (!starts_with(vector, "onoise_") || dot == std::string::npos || vector.find(' ') < dot)
            continue;
        if (!device_total(plot, column, known))
            continue;
        device_columns.push_back(column);
        const std::string path = vector.substr(dot + 1);
        const std::size_t second = path.find('.');
        const std::string first_part = path.substr(0, second);
        const std::string instance =
            second == std::string::npos ? path + "." : path.substr(0, path.find('.', second + 1));
        if (auto found = group_of_instance.find(instance); found != group_of_instance.end())
            group_of_column[column] = found->second;
        else if (first_part == top)
            throw Error(Failure::input, plot.file + ": no name for " + instance);
    }
    if (total == 0 || device_columns.empty())
        throw Error(Failure::input, plot.file + ": no onoise_spectrum or no device columns");

    // POWER BY DEVICE
    const auto& frequency = plot.columns.front();
    std::vector<std::vector<double>> density(order.size(), std::vector<double>(plot.rows()));
    for (std::size_t row = 0; row < plot.rows(); ++row) {
        std::vector<double> power(order.size(), 0.0);
        double sum = 0.0;
        for (std::size_t column : device_columns) {
            const double value = plot.columns[column][row];
            sum += value * value;
            if (auto group = group_of_column.find(column); group != group_of_column.end())
                power[group->second] += value * value;
        }
        const double expected = plot.columns[total][row] * plot.columns[total][row];
        if (sum < 0.999 * expected || sum > 1.001 * expected)
            fail(location(plot.file, plot.lines[row]), "devices give " + format_number(sum) + " V^2/Hz, the total "
                                                           + format_number(expected) + " at "
                                                           + format_number(frequency[row]) + " Hz");
        for (std::size_t group = 0; group < order.size(); ++group)
            density[group][row] = std::sqrt(power[group]);
    }
    if (plot.rows() < 4)
        fail(plot.file, std::to_string(plot.rows()) + " rows, need 4");

    // FITS
    // A device whose noise never reaches the output (a dummy) has nothing to fit.
    BiasNoise result;
    const double square = scale * scale;
    for (std::size_t group = 0; group < order.size(); ++group) {
        const auto& values = density[group];
        DeviceNoise device{order[group], 0.0, 0.0};
        if (std::any_of(values.begin(), values.end(), [](double value) { return value > 0.0; })) {
            const NoiseFit fit = fit_noise(frequency, values, lo, hi, plot.file + ": " + order[group]);
            device.white = fit.white / square;
            device.flicker = fit.flicker / square;
        }
        result.devices.push_back(device);
    }
    result.total = fit_noise(frequency, plot.columns[total], lo, hi, plot.file + ": onoise_spectrum");
    result.total.white /= square;
    result.total.flicker /= square;
    return result;
}

// Single-sideband L(f) of a frequency noise a2/f^2 + a3/f^3, in dBc/Hz
double phase_noise_dbc(double a2, double a3, double offset)
{
    const double level = (a2 / (offset * offset) + a3 / (offset * offset * offset)) / 2;
    if (!(level > 0.0) || !(offset > 0.0))
        throw Error(Failure::measurement, "phase noise: no positive noise at " + format_number(offset) + " Hz");
    return 10 * std::log10(level);
}

// EDGE KICKS
// Each node's kicks sit at equal steps of a density over [from, to] that is half time and half
// |slope| of that node, so most land where the node moves. A kick stands for the stretch of
// window between the steps on either side of it.
std::vector<EdgeKick> place_edge_kicks(const std::vector<Signal>& nodes, double from, double to, int count)
{
    if (!(to > from) || count < 1)
        throw Error(Failure::input, "edge kicks: need to > from and at least one kick");
    std::vector<EdgeKick> result;
    for (std::size_t n = 0; n < nodes.size(); ++n) {
        const Signal& node = nodes[n];
        std::vector<double> time{from};
        std::vector<double> value{value_at(node, from)};
        for (std::size_t i = 0; i < node.time.size(); ++i)
            if (node.time[i] > from && node.time[i] < to) {
                time.push_back(node.time[i]);
                value.push_back(node.value[i]);
            }
        time.push_back(to);
        value.push_back(value_at(node, to));

        std::vector<double> travel(time.size(), 0.0);
        for (std::size_t i = 1; i < time.size(); ++i)
            travel[i] = travel[i - 1] + std::abs(value[i] - value[i - 1]);
        const double span = to - from;
        const double moved = travel.back();
        auto density = [&](std::size_t i) {
            const double share = (time[i] - from) / span;
            return moved > 0.0 ? 0.5 * share + 0.5 * travel[i] / moved : share;
        };
        auto time_at = [&](double target) {
            std::size_t i = 1;
            while (i + 1 < time.size() && density(i) < target)
                ++i;
            const double d0 = density(i - 1);
            const double d1 = density(i);
            return d1 > d0 ? time[i - 1] + (target - d0) / (d1 - d0) * (time[i] - time[i - 1]) : time[i];
        };
        for (int k = 0; k < count; ++k) {
            const double start = time_at(static_cast<double>(k) / count);
            const double end = time_at(static_cast<double>(k + 1) / count);
            result.push_back({static_cast<int>(n), time_at((k + 0.5) / count), end - start});
        }
    }
    return result;
}

// EDGE DELAYS
// For each expected edge, the rising crossings of plus and minus nearest it, which must lie
// within half the least spacing of the expected edges. Half their difference, over the charge,
// is the delay a coulomb into the node gives.
std::vector<double> edge_delays(const std::vector<double>& expected, const Signal& plus, const Signal& minus,
                                double charge, double level)
{
    if (expected.size() < 2 || !(charge > 0.0))
        throw Error(Failure::input, "edge delays: need two expected edges and a positive charge");
    double spacing = std::numeric_limits<double>::infinity();
    for (std::size_t i = 1; i < expected.size(); ++i)
        spacing = std::min(spacing, std::abs(expected[i] - expected[i - 1]));
    const std::vector<double> plus_edges = edges(plus, Edge::rising, Window{}, level);
    const std::vector<double> minus_edges = edges(minus, Edge::rising, Window{}, level);
    auto nearest = [&](const Signal& wave, const std::vector<double>& times, double at) {
        bool found = false;
        double best = 0.0;
        for (double time : times)
            if (!found || std::abs(time - at) < std::abs(best - at)) {
                best = time;
                found = true;
            }
        if (!found || !(std::abs(best - at) < spacing / 2))
            fail(wave.file + ": " + wave.name, "no rising edge within " + format_number(spacing / 2) + " s of "
                                                   + format_number(at));
        return best;
    };
    std::vector<double> result;
    for (double at : expected)
        result.push_back((nearest(plus, plus_edges, at) - nearest(minus, minus_edges, at)) / 2 / charge);
    return result;
}

// EDGE NOISE
// White noise of every device adds in power over the window, one sample an edge. Flicker noise
// is slow against the edge, so each device's amplitude at a node is weighted by the delay and
// summed over the window before it is squared. Different nodes add in power.
EdgeNoise edge_noise(const std::vector<EdgeShift>& shifts, const std::vector<std::vector<DeviceNoise>>& devices,
                     double rate)
{
    if (shifts.empty() || devices.size() != shifts.size() || !(rate > 0.0))
        throw Error(Failure::input, "edge noise: " + std::to_string(shifts.size()) + " kicks and "
                                        + std::to_string(devices.size())
                                        + " device lists, need one list a kick and a positive rate");
    double variance = 0.0;
    std::map<std::pair<int, std::string>, double> amplitude;
    for (std::size_t k = 0; k < shifts.size(); ++k) {
        const EdgeShift& shift = shifts[k];
        const double h = shift.delay_s_per_c;
        for (const auto& device : devices[k]) {
            variance += shift.weight_s * h * h * device.white / 2;
            amplitude[{shift.node, device.name}] += shift.weight_s * h * std::sqrt(device.flicker);
        }
    }
    EdgeNoise result{2 * variance / rate, 0.0};
    for (const auto& [key, value] : amplitude)
        result.flicker_s2 += value * value;
    return result;
}

// POLE FIT
// A single pole lags by atan(f/fp), so tan(-phase) is f/fp, fitted by least squares through
// the origin over the points from lo to hi.
PoleFit pole_fit(const std::vector<double>& frequency, const std::vector<double>& phase, double lo, double hi)
{
    double ff = 0.0;
    double ft = 0.0;
    int points = 0;
    for (std::size_t i = 0; i < frequency.size() && i < phase.size(); ++i) {
        if (!in_band(frequency[i], lo, hi))
            continue;
        if (!(phase[i] < 0.0 && phase[i] > -pi / 2))
            fail("pole fit", "phase " + format_number(phase[i]) + " rad at " + format_number(frequency[i])
                                 + " Hz is not a lag under 90 degrees");
        ff += frequency[i] * frequency[i];
        ft += frequency[i] * std::tan(-phase[i]);
        ++points;
    }
    if (points < 2)
        fail("pole fit", std::to_string(points) + " points from " + format_number(lo) + " to " + format_number(hi)
                             + " Hz, need 2");
    PoleFit result{ff / ft, 0.0, points};
    for (std::size_t i = 0; i < frequency.size() && i < phase.size(); ++i)
        if (in_band(frequency[i], lo, hi))
            result.worst_deg = std::max(result.worst_deg,
                                        std::abs(phase[i] + std::atan(frequency[i] / result.pole_hz)) * 180 / pi);
    return result;
}

}  // namespace rtmeas
