#include "bench_commands.hpp"

#include <fstream>
#include <cmath>
#include <functional>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "law.hpp"
#include "measure.hpp"
#include "noise.hpp"
#include "table.hpp"

namespace rtmeas {

const char* const bench_usage =
    "       rtmeas sensitivity SIGNAL BASE STEPPED... --from T --to T --step V [--level V]\n"
    "       rtmeas kicks FILE SIGNAL --start T --period T --reference T --first T --count N\n"
    "       rtmeas isf KICKS PLUS MINUS SIGNAL... --period T --stop T --level V\n"
    "       rtmeas points ISF FILE SIGNAL... --start T --period T\n"
    "       rtmeas average FILE SIGNAL --from T --to T\n"
    "       rtmeas noise-fit FILE [COLUMN] [--lo F] [--hi F] [--scale S]\n"
    "       rtmeas device-noise FILE --kick K --cap C --keep PREFIX... [--lo F] [--hi F]\n"
    "       rtmeas ring-noise ISF DEVICES --f0 F --charge Q --stages N --vdd V\n"
    "       rtmeas bias-noise NAMES FILE --top INSTANCE [--lo F] [--hi F] [--scale S]\n"
    "       rtmeas phase-noise A2 A3 --offset F\n"
    "       rtmeas edge-kicks FILE NODE... --from T --to T --count N --edge T --period T\n"
    "       rtmeas edge-shifts KICKS FILE PLUS MINUS --charge Q --level V\n"
    "       rtmeas edge-noise SHIFTS DEVICES --rate F\n"
    "       rtmeas pole-fit FILE PHASE [--lo F] [--hi F]\n"
    "       rtmeas band-law POINTS --legs N --low V --high V --target HZ --bands N\n"
    "       rtmeas plant-bands POINTS --legs N --low V --high V --bands N --preset B --p0 S --p1 S\n"
    "       rtmeas line V0 HZ0 V1 HZ1 --target HZ [--min V] [--max V]\n"
    "       rtmeas relative LOW HIGH --span S\n"
    "       rtmeas filter-fit --g-low S --b-low S --f-low HZ --g-high S --b-high S --f-high HZ\n"
    "       rtmeas tuning STAIRCASE --floor MHZ --ceiling MHZ --target MHZ --centre V --lo V --hi V"
    " [--probe-band B]\n"
    "       rtmeas band-estimate STAIRCASE --legs N --first B --last B --band B\n"
    "The noise, band and tuning commands take plain numbers, without scale suffixes.\n";

namespace {

// Figures are held until the command succeeds, so a failure prints nothing on stdout.
std::ostringstream output;

class UsageError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// ARGUMENTS
// Positional words and --name value options. Values are plain numbers unless an option is text.
struct Arguments {
    std::string command;
    std::vector<std::string> positional;
    std::map<std::string, std::vector<std::string>> options;

    const std::string& text(const std::string& name) const
    {
        auto found = options.find(name);
        if (found == options.end())
            throw UsageError("'" + command + "' needs --" + name);
        return found->second.back();
    }

    double number(const std::string& name) const { return parse(text(name), "--" + name); }

    std::optional<double> optional(const std::string& name) const
    {
        if (!options.count(name))
            return std::nullopt;
        return number(name);
    }

    double number_or(const std::string& name, double fallback) const { return optional(name).value_or(fallback); }

    int whole(const std::string& name) const
    {
        const double value = number(name);
        if (value != static_cast<int>(value))
            throw UsageError("--" + name + ": '" + text(name) + "' is not a whole number");
        return static_cast<int>(value);
    }

    static double parse(const std::string& text, const std::string& what)
    {
        auto value = parse_number(text);
        if (!value)
            throw UsageError(what + ": '" + text + "' is not a number");
        return *value;
    }
};

struct Command {
    std::size_t least;  // positional words
    std::size_t most;
    std::set<std::string> options;
    std::function<void(const Arguments&)> run;
};

void print(const std::string& name, double value)
{
    output << name << ' ' << format_number(value) << '\n';
}

void print(const std::string& name, int value)
{
    output << name << ' ' << value << '\n';
}

void print_table(const std::vector<std::string>& names, const std::vector<std::vector<double>>& rows)
{
    for (std::size_t i = 0; i < names.size(); ++i)
        output << (i ? " " : "") << names[i];
    output << '\n';
    for (const auto& row : rows) {
        for (std::size_t i = 0; i < row.size(); ++i)
            output << (i ? " " : "") << format_number(row[i]);
        output << '\n';
    }
}

// Kick tables number their rows from 0 in order.
void expect_kick(const std::string& path, const Table& table, const std::vector<double>& index, std::size_t i)
{
    if (index[i] != static_cast<double>(i))
        throw Error(Failure::input, location(path, table.lines[i]) + ": kick " + format_number(index[i])
                                        + " out of order, expected " + std::to_string(i));
}

std::vector<Kick> read_kicks(const std::string& path)
{
    const Table table = read_table(path);
    const auto& index = table.columns[table.find("kick")];
    const auto& phase = table.columns[table.find("phase")];
    const auto& advance = table.columns[table.find("advance_s")];
    const auto& spread = table.columns[table.find("spread_s")];
    std::vector<Kick> kicks;
    for (std::size_t i = 0; i < table.rows(); ++i) {
        expect_kick(path, table, index, i);
        kicks.push_back({static_cast<int>(i), phase[i], advance[i], spread[i]});
    }
    return kicks;
}

std::vector<TuningPoint> read_tuning(const std::string& path)
{
    const Table table = read_table(path);
    const auto& band = table.columns[table.find("band")];
    const auto& vctrl = table.columns[table.find("vctrl")];
    const auto& mhz = table.columns[table.find("freq_mhz")];
    const auto& period = table.columns[table.find("period_ns")];
    std::vector<TuningPoint> points;
    for (std::size_t i = 0; i < table.rows(); ++i)
        points.push_back({static_cast<int>(band[i]), vctrl[i], mhz[i], period[i]});
    return points;
}

std::vector<TuningPoint> of_band(const std::vector<TuningPoint>& points, int band)
{
    std::vector<TuningPoint> chosen;
    for (const auto& point : points)
        if (point.band == band)
            chosen.push_back(point);
    return chosen;
}

// DEVICES FILE
// 'cap K C' and 'device K NAME WHITE FLICKER' lines, as device-noise prints them
void read_devices(const std::string& path, std::size_t kicks, std::vector<double>& caps,
                  std::vector<std::vector<DeviceNoise>>& devices)
{
    std::ifstream in(path);
    if (!in)
        throw Error(Failure::input, path + ": no such file or not readable");
    caps.assign(kicks, -1.0);
    devices.assign(kicks, {});
    std::string text;
    int line = 0;
    while (std::getline(in, text)) {
        ++line;
        std::istringstream words(text);
        std::string kind, kick, name, first, second, extra;
        words >> kind >> kick;
        if (kind.empty())
            continue;
        const auto index = parse_number(kick);
        if (!index || *index < 0 || *index >= kicks || *index != static_cast<int>(*index))
            throw Error(Failure::input, location(path, line) + ": kick '" + kick + "' is not one of 0 to "
                                            + std::to_string(kicks - 1));
        const std::size_t k = static_cast<std::size_t>(*index);
        if (kind == "cap" && words >> first && !(words >> extra)) {
            caps[k] = Arguments::parse(first, location(path, line) + ": capacitance");
        } else if (kind == "device" && words >> name >> first >> second && !(words >> extra)) {
            devices[k].push_back({name, Arguments::parse(first, location(path, line) + ": white"),
                                  Arguments::parse(second, location(path, line) + ": flicker")});
        } else {
            throw Error(Failure::input, location(path, line) + ": expected 'cap K C' or 'device K NAME WHITE FLICKER'");
        }
    }
    for (std::size_t k = 0; k < kicks; ++k)
        if (caps[k] < 0)
            throw Error(Failure::input, path + ": no capacitance for kick " + std::to_string(k));
}

// COMMANDS
const std::map<std::string, Command> commands = {
    {"sensitivity", {3, 16, {"from", "to", "step", "level"}, [](const Arguments& a) {
         const Table base = read_table(a.positional[1]);
         std::vector<Signal> stepped;
         for (std::size_t i = 2; i < a.positional.size(); ++i)
             stepped.push_back(signal(read_table(a.positional[i]), a.positional[0]));
         const auto result = step_sensitivity(signal(base, a.positional[0]), stepped,
                                              {a.number("from"), a.number("to")}, a.number("step"), a.optional("level"));
         print("period_s", result.period_s);
         print("drift_pct", result.drift_pct);
         for (std::size_t i = 0; i < result.hz_per_v.size(); ++i)
             print("sensitivity_" + std::to_string(i + 1), result.hz_per_v[i]);
     }}},
    {"kicks", {2, 2, {"start", "period", "reference", "first", "count"}, [](const Arguments& a) {
         const Table table = read_table(a.positional[0]);
         const auto times = place_kicks(signal(table, a.positional[1]), a.number("start"), a.number("period"),
                                        a.number("reference"), a.number("first"), a.whole("count"));
         std::vector<std::vector<double>> rows;
         for (std::size_t k = 0; k < times.size(); ++k)
             rows.push_back({static_cast<double>(k), times[k]});
         print_table({"kick", "time_s"}, rows);
     }}},
    {"isf", {4, 16, {"period", "stop", "level"}, [](const Arguments& a) {
         const Table kick_table = read_table(a.positional[0]);
         const Table plus_table = read_table(a.positional[1]);
         const Table minus_table = read_table(a.positional[2]);
         std::vector<Signal> plus;
         std::vector<Signal> minus;
         for (std::size_t i = 3; i < a.positional.size(); ++i) {
             plus.push_back(signal(plus_table, a.positional[i]));
             minus.push_back(signal(minus_table, a.positional[i]));
         }
         const auto kicks = impulse_sensitivity(kick_table.columns[kick_table.find("time_s")], plus, minus,
                                                a.number("period"), a.number("stop"), a.number("level"));
         std::vector<std::vector<double>> rows;
         for (const auto& kick : kicks)
             rows.push_back({static_cast<double>(kick.index), kick.phase, kick.advance_s, kick.spread_s});
         print_table({"kick", "phase", "advance_s", "spread_s"}, rows);
     }}},
    {"points", {3, 16, {"start", "period"}, [](const Arguments& a) {
         const auto kicks = read_kicks(a.positional[0]);
         const Table table = read_table(a.positional[1]);
         std::vector<std::string> names{"kick", "phase"};
         std::vector<Signal> signals;
         for (std::size_t i = 2; i < a.positional.size(); ++i) {
             signals.push_back(signal(table, a.positional[i]));
             names.push_back(signals.back().name);
         }
         std::vector<std::vector<double>> rows;
         for (const auto& kick : kicks) {
             const double time = a.number("start") + kick.phase * a.number("period");
             std::vector<double> row{static_cast<double>(kick.index), kick.phase};
             for (const auto& wave : signals)
                 row.push_back(value_at(wave, time));
             rows.push_back(row);
         }
         print_table(names, rows);
     }}},
    {"average", {2, 2, {"from", "to"}, [](const Arguments& a) {
         const Table table = read_table(a.positional[0]);
         print("mean", cycle_mean(signal(table, a.positional[1]), a.number("from"), a.number("to")));
     }}},
    {"noise-fit", {1, 2, {"lo", "hi", "scale"}, [](const Arguments& a) {
         const Table plot = read_noise_table(a.positional[0]);
         const std::size_t column = a.positional.size() > 1 ? plot.find(a.positional[1]) : 1;
         if (column == 0 || plot.names.size() < 2)
             throw Error(Failure::input, plot.file + ": no noise column to fit");
         const double scale = a.number_or("scale", 1.0);
         const auto fit = fit_noise(plot.columns.front(), plot.columns[column], a.number_or("lo", 1e3),
                                    a.number_or("hi", 1e6), plot.file + ": " + plot.names[column]);
         print("white", fit.white / (scale * scale));
         print("flicker", fit.flicker / (scale * scale));
         print("points", fit.rows);
     }}},
    {"device-noise", {1, 1, {"kick", "cap", "keep", "lo", "hi"}, [](const Arguments& a) {
         const Table plot = read_noise_table(a.positional[0]);
         const auto& keep = a.options.count("keep") ? a.options.at("keep") : std::vector<std::string>{};
         if (keep.empty())
             throw UsageError("'device-noise' needs --keep");
         const auto devices = device_noise(plot, keep, a.number_or("lo", 1e3), a.number_or("hi", 100e6));
         const int kick = a.whole("kick");
         output << "cap " << kick << ' ' << format_number(a.number("cap")) << '\n';
         for (const auto& device : devices)
             output << "device " << kick << ' ' << device.name << ' ' << format_number(device.white) << ' '
                       << format_number(device.flicker) << '\n';
     }}},
    {"ring-noise", {2, 2, {"f0", "charge", "stages", "vdd"}, [](const Arguments& a) {
         const auto kicks = read_kicks(a.positional[0]);
         std::vector<double> caps;
         std::vector<std::vector<DeviceNoise>> devices;
         read_devices(a.positional[1], kicks.size(), caps, devices);
         const auto result = ring_noise(kicks, caps, devices, a.number("f0"), a.number("charge"), a.whole("stages"),
                                        a.number("vdd"));
         print("a2", result.a2);
         print("a3", result.a3);
         print("gamma_rms", result.gamma_rms);
         print("gamma_dc", result.gamma_dc);
         print("q_max", result.q_max);
     }}},
    {"edge-kicks", {2, 64, {"from", "to", "count", "edge", "period"}, [](const Arguments& a) {
         const Table table = read_table(a.positional[0]);
         std::vector<Signal> nodes;
         for (std::size_t i = 1; i < a.positional.size(); ++i)
             nodes.push_back(signal(table, a.positional[i]));
         const auto kicks = place_edge_kicks(nodes, a.number("from"), a.number("to"), a.whole("count"));
         std::vector<std::string> names{"kick", "node", "tau_s", "weight_s", "time_s", "edge_s"};
         std::vector<Signal> columns;
         for (std::size_t column = 1; column < table.names.size(); ++column) {
             names.push_back(table.names[column]);
             columns.push_back(signal(table, table.names[column]));
         }
         std::vector<std::vector<double>> rows;
         for (std::size_t k = 0; k < kicks.size(); ++k) {
             const double cycles = static_cast<double>(k + 1) * a.number("period");
             std::vector<double> row{static_cast<double>(k), static_cast<double>(kicks[k].node), kicks[k].tau_s,
                                     kicks[k].weight_s, kicks[k].tau_s + cycles, a.number("edge") + cycles};
             for (const auto& column : columns)
                 row.push_back(value_at(column, kicks[k].tau_s));
             rows.push_back(row);
         }
         print_table(names, rows);
     }}},
    {"edge-shifts", {4, 4, {"charge", "level"}, [](const Arguments& a) {
         const Table kicks = read_table(a.positional[0]);
         const Table wave = read_table(a.positional[1]);
         const auto& node = kicks.columns[kicks.find("node")];
         const auto& weight = kicks.columns[kicks.find("weight_s")];
         const auto delays = edge_delays(kicks.columns[kicks.find("edge_s")], signal(wave, a.positional[2]),
                                         signal(wave, a.positional[3]), a.number("charge"), a.number("level"));
         std::vector<std::vector<double>> rows;
         for (std::size_t k = 0; k < delays.size(); ++k)
             rows.push_back({static_cast<double>(k), node[k], weight[k], delays[k]});
         print_table({"kick", "node", "weight_s", "delay_s_per_c"}, rows);
     }}},
    {"edge-noise", {2, 2, {"rate"}, [](const Arguments& a) {
         const Table table = read_table(a.positional[0]);
         const auto& index = table.columns[table.find("kick")];
         const auto& node = table.columns[table.find("node")];
         const auto& weight = table.columns[table.find("weight_s")];
         const auto& delay = table.columns[table.find("delay_s_per_c")];
         std::vector<EdgeShift> shifts;
         for (std::size_t k = 0; k < table.rows(); ++k) {
             expect_kick(a.positional[0], table, index, k);
             shifts.push_back({static_cast<int>(node[k]), weight[k], delay[k]});
         }
         std::vector<double> caps;
         std::vector<std::vector<DeviceNoise>> devices;
         read_devices(a.positional[1], shifts.size(), caps, devices);
         const auto result = edge_noise(shifts, devices, a.number("rate"));
         print("white_s2hz", result.white_s2hz);
         print("flicker_s2", result.flicker_s2);
         print("kicks", static_cast<int>(shifts.size()));
     }}},
    {"pole-fit", {2, 2, {"lo", "hi"}, [](const Arguments& a) {
         const Table table = read_table(a.positional[0]);
         const auto result = pole_fit(table.columns.front(), table.columns[table.find(a.positional[1])],
                                      a.number_or("lo", 1e5), a.number_or("hi", 1e7));
         print("pole_hz", result.pole_hz);
         print("worst_deg", std::round(result.worst_deg * 1e6) / 1e6);  // to a microdegree
         print("points", result.points);
     }}},
    {"bias-noise", {2, 2, {"top", "lo", "hi", "scale"}, [](const Arguments& a) {
         std::ifstream in(a.positional[0]);
         if (!in)
             throw Error(Failure::input, a.positional[0] + ": no such file or not readable");
         std::vector<std::pair<std::string, std::string>> names;
         std::string text;
         for (int line = 1; std::getline(in, text); ++line) {
             std::istringstream words(text);
             std::string instance, name, extra;
             if (!(words >> instance))
                 continue;
             if (!(words >> name) || words >> extra)
                 throw Error(Failure::input, location(a.positional[0], line) + ": expected 'instance name'");
             names.emplace_back(instance, name);
         }
         if (names.empty())
             throw Error(Failure::input, a.positional[0] + ": no device names");
         const Table plot = read_noise_table(a.positional[1]);
         const auto result = bias_noise(names, plot, a.text("top"), a.number_or("lo", 1e3), a.number_or("hi", 1e6),
                                        a.number_or("scale", 1.0));
         double white = 0.0;
         double flicker = 0.0;
         for (const auto& device : result.devices) {
             output << "device " << device.name << ' ' << format_number(device.white) << ' '
                       << format_number(device.flicker) << '\n';
             white += device.white;
             flicker += device.flicker;
         }
         print("devices", static_cast<int>(result.devices.size()));
         if (result.total.white > 0)
             print("white_share_pct", 100 * white / result.total.white);
         if (result.total.flicker > 0)
             print("flicker_share_pct", 100 * flicker / result.total.flicker);
     }}},
    {"phase-noise", {2, 2, {"offset"}, [](const Arguments& a) {
         print("l_dbc_hz", phase_noise_dbc(Arguments::parse(a.positional[0], "A2"),
                                           Arguments::parse(a.positional[1], "A3"), a.number("offset")));
     }}},
    {"band-law", {1, 1, {"legs", "low", "high", "target", "bands"}, [](const Arguments& a) {
         const Table points = read_table(a.positional[0]);
         const int legs = a.whole("legs");
         const auto low = band_law(points, a.number("low"), legs);
         const auto high = band_law(points, a.number("high"), legs);
         print("a_low", low.a);
         print("c_low", low.c);
         print("a_high", high.a);
         print("c_high", high.c);
         print("band", band_for(low, high, legs, a.number("target"), a.whole("bands")));
     }}},
    {"plant-bands", {1, 1, {"legs", "low", "high", "bands", "preset", "p0", "p1"}, [](const Arguments& a) {
         const Table points = read_table(a.positional[0]);
         const int legs = a.whole("legs");
         const auto lines = band_lines(band_law(points, a.number("low"), legs), a.number("low"),
                                       band_law(points, a.number("high"), legs), a.number("high"), legs,
                                       a.whole("bands"));
         const int preset = a.whole("preset");
         for (int band = 0; band < static_cast<int>(lines.size()); ++band) {
             const std::string key = "band." + std::to_string(band);
             print(key + ".p0", band == preset ? a.number("p0") : lines[band].p0);
             print(key + ".p1", band == preset ? a.number("p1") : lines[band].p1);
         }
     }}},
    {"line", {4, 4, {"target", "min", "max"}, [](const Arguments& a) {
         std::vector<double> values;
         for (const auto& word : a.positional)
             values.push_back(Arguments::parse(word, "line"));
         const auto line = line_through(values[0], values[1], values[2], values[3], a.number("target"));
         const double low = a.number_or("min", -1e300);
         const double high = a.number_or("max", 1e300);
         if (!(line.vctrl >= low && line.vctrl <= high))
             throw Error(Failure::measurement, "line: " + format_number(a.number("target")) + " Hz needs vctrl = "
                                                   + format_number(line.vctrl) + " V, outside "
                                                   + format_number(low) + " to " + format_number(high) + " V");
         print("p0", line.p0);
         print("p1", line.p1);
         print("vctrl", line.vctrl);
         print("kvco_hz_per_v", line.kvco_hz_per_v);
     }}},
    {"relative", {2, 2, {"span"}, [](const Arguments& a) {
         print("per_unit", relative_slope(Arguments::parse(a.positional[0], "LOW"),
                                          Arguments::parse(a.positional[1], "HIGH"), a.number("span")));
     }}},
    {"filter-fit", {0, 0, {"g-low", "b-low", "f-low", "g-high", "b-high", "f-high"}, [](const Arguments& a) {
         const auto fit = filter_fit(a.number("g-low"), a.number("b-low"), a.number("f-low"), a.number("g-high"),
                                     a.number("b-high"), a.number("f-high"));
         print("r_ohm", fit.r_ohm);
         print("c1_f", fit.c1_f);
         print("c2_f", fit.c2_f);
     }}},
    {"tuning", {1, 1, {"floor", "ceiling", "target", "centre", "lo", "hi", "probe-band"}, [](const Arguments& a) {
         const auto points = read_tuning(a.positional[0]);
         const auto result = tuning(points, a.number("floor"), a.number("ceiling"), a.number("target"),
                                    a.number("centre"), a.number("lo"), a.number("hi"));
         print("f_low_mhz", result.low_mhz);
         print("f_high_mhz", result.high_mhz);
         print("overlap_pct", result.overlap_pct);
         print("worst_linearity_pct", result.worst_linearity_pct);
         print("worst_band", result.worst_band);
         print("kvco_mhz_per_v", result.kvco_mhz_per_v);
         print("band", result.band);
         print("vctrl", result.vctrl);
         if (a.options.count("probe-band")) {
             const int probe = a.whole("probe-band");
             bool found = false;
             for (const auto& point : points) {
                 if (point.band == probe && std::fabs(point.vctrl - a.number("centre")) < 1e-9) {
                     print("probe_mhz", point.mhz);
                     found = true;
                     break;
                 }
             }
             if (!found)
                 throw Error(Failure::measurement, a.positional[0] + ": band " + std::to_string(probe)
                                                       + " has no point at " + a.text("centre") + " V");
         }
     }}},
    {"band-estimate", {1, 1, {"legs", "first", "last", "band"}, [](const Arguments& a) {
         const auto points = read_tuning(a.positional[0]);
         const int first = a.whole("first");
         const int last = a.whole("last");
         for (double period : law_estimate(of_band(points, first), first, of_band(points, last), last,
                                           a.whole("legs"), a.whole("band")))
             print("period_ns", period);
     }}},
};

Arguments parse_arguments(const std::vector<std::string>& words, const Command& command)
{
    Arguments arguments;
    arguments.command = words.front();
    for (std::size_t i = 1; i < words.size(); ++i) {
        const std::string& word = words[i];
        if (word.rfind("--", 0) != 0 || word.size() == 2) {
            arguments.positional.push_back(word);
            continue;
        }
        std::string name = word.substr(2);
        std::string text;
        if (auto equals = name.find('='); equals != std::string::npos) {
            text = name.substr(equals + 1);
            name = name.substr(0, equals);
        } else {
            if (i + 1 == words.size())
                throw UsageError("--" + name + " needs a value");
            text = words[++i];
        }
        if (!command.options.count(name))
            throw UsageError("'" + arguments.command + "' takes no option --" + name);
        arguments.options[name].push_back(text);
    }
    const std::size_t count = arguments.positional.size();
    if (count < command.least || count > command.most)
        throw UsageError("'" + arguments.command + "' takes "
                         + (command.least == command.most ? std::to_string(command.least)
                                                          : std::to_string(command.least) + " or more")
                         + " arguments, got " + std::to_string(count));
    return arguments;
}

}  // namespace

std::optional<int> run_bench_command(const std::vector<std::string>& words)
{
    if (words.empty())
        return std::nullopt;
    auto command = commands.find(words.front());
    if (command == commands.end())
        return std::nullopt;
    output.str("");
    try {
        command->second.run(parse_arguments(words, command->second));
        std::cout << output.str();
    } catch (const UsageError& error) {
        std::cerr << "rtmeas: " << error.what() << " (see rtmeas --help)\n";
        return 2;
    } catch (const Error& error) {
        std::cerr << "rtmeas: " << error.what() << '\n';
        return error.failure() == Failure::input ? 2 : 3;
    }
    return 0;
}

}  // namespace rtmeas
