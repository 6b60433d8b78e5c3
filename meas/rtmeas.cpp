#include <cctype>
#include <cmath>
#include <iostream>
#include <limits>
#include <map>
#include <optional>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "bench_commands.hpp"
#include "lock.hpp"
#include "measure.hpp"
#include "pairing.hpp"
#include "table.hpp"

namespace {

const char* const usage =
    "usage: rtmeas freq FILE SIGNAL [--from T] [--to T] [--level V]\n"
    "       rtmeas duty FILE SIGNAL [--from T] [--to T] [--level V]\n"
    "       rtmeas phase FILE REF FB [--from T] [--to T] [--level V]\n"
    "       rtmeas linearity FILE X Y [--lo X0] [--hi X1]\n"
    "       rtmeas least FILE X [--lo X0] [--hi X1]\n"
    "       rtmeas spread FILE X Y [--lo X0] [--hi X1]\n"
    "       rtmeas edges FILE SIGNAL [--fall] [--from T] [--to T] [--level V]\n"
    "       rtmeas pulses FILE SIGNAL [--from T] [--to T] [--level V]\n"
    "       rtmeas widths FILE FIRST SECOND [--from T] [--to T] [--level V]\n"
    "       rtmeas spur FILE SIGNAL --freq F --gain K --from T --to T\n"
    "       rtmeas response FILE REF FB VCTRL --ratio N [--from T] [--to T] [--level V]\n"
    "       rtmeas settle FILE REF FB --limit T [--settled N] [--from T] [--to T] [--level V]\n"
    "       rtmeas correction FILE REF FB VCTRL --slope S --from T --to T [--level V]\n"
    "Numbers take SPICE scale suffixes (f p n u m k meg g t).\n";

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Command {
    std::size_t signals;
    std::set<std::string> options;
};

const std::map<std::string, Command> commands = {
    {"freq", {1, {"from", "to", "level"}}},
    {"duty", {1, {"from", "to", "level"}}},
    {"phase", {2, {"from", "to", "level"}}},
    {"linearity", {2, {"lo", "hi"}}},
    {"least", {1, {"lo", "hi"}}},
    {"spread", {2, {"lo", "hi"}}},
    {"edges", {1, {"fall", "from", "to", "level"}}},
    {"pulses", {1, {"from", "to", "level"}}},
    {"response", {3, {"ratio", "from", "to", "level"}}},
    {"settle", {2, {"limit", "settled", "from", "to", "level"}}},
    {"correction", {3, {"slope", "from", "to", "level"}}},
    {"widths", {2, {"from", "to", "level"}}},
    {"spur", {1, {"freq", "gain", "from", "to"}}},
};

struct Arguments {
    std::string command;
    std::string file;
    std::vector<std::string> signals;
    std::map<std::string, double> values;
    bool fall = false;

    std::optional<double> value(const std::string& name) const
    {
        auto found = values.find(name);
        if (found == values.end())
            return std::nullopt;
        return found->second;
    }
};

std::optional<double> parse_value(const std::string& text)
{
    static const std::pair<std::string, double> suffixes[] = {
        {"meg", 1e6}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6},
        {"m", 1e-3},  {"k", 1e3},   {"g", 1e9},   {"t", 1e12},
    };

    std::string lower = text;
    for (char& c : lower)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    for (const auto& [suffix, scale] : suffixes) {
        if (lower.size() <= suffix.size() || lower.compare(lower.size() - suffix.size(), suffix.size(), suffix) != 0)
            continue;
        if (auto number = rtmeas::parse_number(std::string_view(lower).substr(0, lower.size() - suffix.size())))
            return *number * scale;
    }
    return rtmeas::parse_number(text);
}

Arguments parse_arguments(const std::vector<std::string>& words)
{
    Arguments arguments;
    arguments.command = words.front();
    auto command = commands.find(arguments.command);
    if (command == commands.end())
        throw UsageError("unknown command '" + arguments.command + "'");

    std::vector<std::string> positional;
    for (std::size_t i = 1; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (word.rfind("--", 0) != 0) {
            positional.push_back(word);
            continue;
        }

        std::string name = word.substr(2);
        std::string text;
        bool inline_value = false;
        if (auto equals = name.find('='); equals != std::string::npos) {
            text = name.substr(equals + 1);
            name = name.substr(0, equals);
            inline_value = true;
        }
        if (!command->second.options.count(name))
            throw UsageError("'" + arguments.command + "' takes no option --" + name);

        if (name == "fall") {
            if (inline_value)
                throw UsageError("--fall takes no value");
            arguments.fall = true;
            continue;
        }
        if (!inline_value) {
            if (i + 1 == words.size())
                throw UsageError("--" + name + " needs a value");
            text = words[++i];
        }
        auto number = parse_value(text);
        if (!number)
            throw UsageError("--" + name + ": '" + text + "' is not a number");
        arguments.values[name] = *number;
    }

    const std::size_t expected = 1 + command->second.signals;
    if (positional.size() != expected)
        throw UsageError("'" + arguments.command + "' takes " + std::to_string(expected) + " arguments, got "
                         + std::to_string(positional.size()));
    arguments.file = positional.front();
    arguments.signals.assign(positional.begin() + 1, positional.end());

    auto from = arguments.value("from");
    auto to = arguments.value("to");
    if (from && to && *from > *to)
        throw UsageError("--from is later than --to");
    auto lo = arguments.value("lo");
    auto hi = arguments.value("hi");
    if (lo && hi && *lo > *hi)
        throw UsageError("--lo is above --hi");
    return arguments;
}

void print(const std::string& name, double value)
{
    std::cout << name << ' ' << rtmeas::format_number(value) << '\n';
}

void print(const std::string& name, int value)
{
    std::cout << name << ' ' << value << '\n';
}

void print(const std::string& name, const std::string& value)
{
    std::cout << name << ' ' << value << '\n';
}

double required(const Arguments& arguments, const std::string& name)
{
    if (auto value = arguments.value(name))
        return *value;
    throw UsageError("'" + arguments.command + "' needs --" + name);
}

void run(const Arguments& arguments)
{
    using namespace rtmeas;

    const Table table = read_table(arguments.file);
    const auto level = arguments.value("level");
    Window window;
    window.from = arguments.value("from").value_or(window.from);
    window.to = arguments.value("to").value_or(window.to);
    const std::string& command = arguments.command;
    const double lo = arguments.value("lo").value_or(-std::numeric_limits<double>::infinity());
    const double hi = arguments.value("hi").value_or(std::numeric_limits<double>::infinity());

    // TABLE MEASURES
    if (command == "linearity") {
        const auto result = linearity(table, arguments.signals[0], arguments.signals[1], lo, hi);
        print("error_pct", result.error_pct);
        print("slope", result.slope);
        print("intercept", result.intercept);
        return;
    }
    if (command == "least") {
        const auto result = least(table, arguments.signals[0], lo, hi);
        print("least", result.value);
        print("column", result.column);
        print("x", result.x);
        return;
    }
    if (command == "spread") {
        const auto result = spread(table, arguments.signals[0], arguments.signals[1], lo, hi);
        print("spread_pct", result.spread_pct);
        print("min", result.low);
        print("max", result.high);
        print("mean", result.mean);
        return;
    }

    // REFERENCE AND FEEDBACK PAIRS
    const auto option = [&](const std::string& name) {
        if (auto value = arguments.value(name))
            return *value;
        throw UsageError("'" + command + "' needs --" + name);
    };
    if (command == "response") {
        const auto rows = pairs(signal(table, arguments.signals[0]), signal(table, arguments.signals[1]),
                                signal(table, arguments.signals[2]), option("ratio"), window, level);
        std::cout << "time_s,phase_error_ps,vctrl_v,frequency_hz\n";
        for (const auto& row : rows)
            std::cout << format_number(row.time_s) << ',' << format_number(row.error_s * 1e12) << ','
                      << format_number(row.control_v) << ',' << format_number(row.frequency_hz) << '\n';
        return;
    }
    if (command == "settle") {
        const auto settled = arguments.value("settled");
        if (settled && !(*settled >= 1.0 && *settled <= 1e6 && *settled == std::floor(*settled)))
            throw UsageError("--settled must be a whole number of edges, at least 1");
        const auto result = settling(signal(table, arguments.signals[0]), signal(table, arguments.signals[1]), window,
                                     option("limit"), level, settled ? static_cast<int>(*settled) : 0);
        print("edges", result.edges);
        print("worst_ps", result.worst_s * 1e12);
        if (settled)
            print("settled_mean_ps", result.settled_mean_s * 1e12);
        print("last_over_s", result.last_over_s);
        print("cycles_under", result.cycles_under);
        print("count_error", result.count_error);
        return;
    }
    if (command == "correction") {
        option("from");
        option("to");
        const auto result = correction(signal(table, arguments.signals[0]), signal(table, arguments.signals[1]),
                                       signal(table, arguments.signals[2]), option("slope"), window, level);
        print("error_ps", result.error_s * 1e12);
        print("vctrl_change_v", result.control_change_v);
        print("reduces", result.reduces ? 1 : 0);
        return;
    }

    // WAVEFORM MEASURES
    const Signal first = signal(table, arguments.signals[0]);
    if (command == "freq") {
        const auto result = frequency(first, window, level);
        print("frequency_hz", result.frequency_hz);
        print("period_s", result.period_s);
        print("cycles", result.cycles);
    } else if (command == "duty") {
        const auto result = duty(first, window, level);
        print("duty_pct", result.duty_pct);
        print("cycles", result.cycles);
    } else if (command == "phase") {
        const auto result = phase(first, signal(table, arguments.signals[1]), window, level);
        print("worst_ps", result.worst_s * 1e12);
        print("mean_ps", result.mean_s * 1e12);
        print("edges", result.edges);
    } else if (command == "edges") {
        const Edge edge = arguments.fall ? Edge::falling : Edge::rising;
        const double threshold = level ? *level : midway_level(first, window);
        const auto times = edges(first, edge, window, threshold);
        if (times.empty())
            throw Error(Failure::measurement,
                        first.file + ": " + first.name + ": no " + (arguments.fall ? "falling" : "rising")
                            + " edges " + describe(window) + " at level " + format_number(threshold));
        for (double time : times)
            print("edge", time);
    } else if (command == "widths") {
        const auto result = widths(first, signal(table, arguments.signals[1]), window, level);
        print("first_width_s", result.first_s);
        print("second_width_s", result.second_s);
        print("difference_s", result.difference_s);
        print("first_pulses", result.first_pulses);
        print("second_pulses", result.second_pulses);
    } else if (command == "spur") {
        required(arguments, "from");
        required(arguments, "to");
        const double frequency = required(arguments, "freq");
        const auto result = tone(first, window, frequency);
        if (!(result.amplitude > 0.0))
            throw Error(Failure::measurement, first.file + ": " + first.name + ": no tone at " + format_number(frequency));
        print("amplitude", result.amplitude);
        print("spur_dbc", spur_dbc(result.amplitude, required(arguments, "gain"), frequency));
        print("segments", result.samples);
    } else if (command == "pulses") {
        const auto result = pulses(first, window, level);
        print("narrowest_high_s", result.narrowest_high_s);
        print("narrowest_low_s", result.narrowest_low_s);
        print("pulses", result.pulses);
    }
}

}  // namespace

int main(int argc, char** argv)
{
    const std::vector<std::string> words(argv + 1, argv + argc);
    if (words.empty()) {
        std::cerr << usage << rtmeas::bench_usage;
        return 2;
    }
    if (words.front() == "-h" || words.front() == "--help") {
        std::cout << usage << rtmeas::bench_usage;
        return 0;
    }
    if (auto status = rtmeas::run_bench_command(words))
        return *status;

    try {
        run(parse_arguments(words));
    } catch (const UsageError& error) {
        std::cerr << "rtmeas: " << error.what() << " (see rtmeas --help)\n";
        return 2;
    } catch (const rtmeas::Error& error) {
        std::cerr << "rtmeas: " << error.what() << '\n';
        return error.failure() == rtmeas::Failure::input ? 2 : 3;
    } catch (const std::exception& error) {
        std::cerr << "rtmeas: " << error.what() << '\n';
        return 1;
    }
    return 0;
}
