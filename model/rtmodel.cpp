#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iostream>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "compare.hpp"
#include "plant.hpp"
#include "runs.hpp"
#include "scenario.hpp"
#include "supply.hpp"

using namespace rintile;

namespace {

const char *usage =
    "usage: rtmodel summary PLANT [--csv FILE]\n"
    "       rtmodel loop PLANT\n"
    "       rtmodel relock PLANT\n"
    "       rtmodel level PLANT\n"
    "       rtmodel supply PLANT\n"
    "       rtmodel step PLANT --band B --vctrl V --ndiv N --stop T --csv FILE\n"
    "                    [--phase-step S --at T] [--freq-step F --at T]\n"
    "       rtmodel compare MODEL.csv TRANSISTOR.csv --column phase|frequency [--from T] [--target HZ]\n";

constexpr size_t bias_devices_shown = 5;

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// A number with an optional SPICE scale suffix (f p n u m k meg g)
double parse_number(const std::string &option, const std::string &text) {
    char *end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    std::string suffix = end ? end : "";
    static const std::map<std::string, double> scales = {
        {"", 1}, {"f", 1e-15}, {"p", 1e-12}, {"n", 1e-9}, {"u", 1e-6}, {"m", 1e-3}, {"k", 1e3}, {"meg", 1e6}, {"g", 1e9}};
    for (char &c : suffix) c = std::tolower(c);
    auto scale = scales.find(suffix);
    if (end == text.c_str() || scale == scales.end() || !std::isfinite(value)) {
        throw UsageError(option + ": '" + text + "' is not a number");
    }
    return value * scale->second;
}

struct Arguments {
    std::vector<std::string> positional;
    std::vector<std::pair<std::string, std::string>> options;
};

Arguments parse(int argc, char **argv, int first, const std::vector<std::string> &allowed) {
    Arguments arguments;
    for (int k = first; k < argc; ++k) {
        std::string word = argv[k];
        if (word.rfind("--", 0) != 0) {
            arguments.positional.push_back(word);
            continue;
        }
        std::string value;
        size_t equals = word.find('=');
        if (equals != std::string::npos) {
            value = word.substr(equals + 1);
            word = word.substr(0, equals);
        } else {
            if (k + 1 >= argc) throw UsageError(word + " needs a value");
            value = argv[++k];
        }
        bool known = false;
        for (const std::string &name : allowed) known = known || word == name;
        if (!known) throw UsageError(std::string("'") + argv[1] + "' takes no option " + word);
        arguments.options.push_back({word, value});
    }
    return arguments;
}

void expect_positional(const Arguments &arguments, size_t count, const std::string &command) {
    if (arguments.positional.size() != count) {
        throw UsageError("'" + command + "' takes " + std::to_string(count) + " arguments, got " +
                         std::to_string(arguments.positional.size()));
    }
}

// LOOP ANALYSIS

std::vector<OperatingPoint> print_levels(const Plant &plant) {
    std::printf("plant %s, %.3f V, %.0f C\n", plant.corner.c_str(), plant.vdd, plant.temp);
    std::vector<OperatingPoint> points;
    for (int level = 0; level < level_count; ++level) {
        OperatingPoint point = operating_point(plant, level);
        std::printf("level %d: N %d, band %d, vctrl %.3f V, kvco %.0f MHz/V, bandwidth %.2f MHz, phase margin %.1f deg\n",
                    level, point.ndiv, point.band, point.vctrl, point.kvco / 1e6, point.bandwidth_hz / 1e6,
                    point.phase_margin_deg);
        points.push_back(point);
    }
    return points;
}

// Reads a plant without noise keys, so a short bench of the loop's blocks can print these.
int loop(const Arguments &arguments) {
    expect_positional(arguments, 1, "loop");
    Plant plant = read_plant(arguments.positional[0], PlantKeys::loop);
    std::vector<OperatingPoint> points = print_levels(plant);
    auto by_bandwidth = [](const OperatingPoint &a, const OperatingPoint &b) { return a.bandwidth_hz < b.bandwidth_hz; };
    auto by_margin = [](const OperatingPoint &a, const OperatingPoint &b) {
        return a.phase_margin_deg < b.phase_margin_deg;
    };
    const OperatingPoint &narrowest = *std::min_element(points.begin(), points.end(), by_bandwidth);
    const OperatingPoint &widest = *std::max_element(points.begin(), points.end(), by_bandwidth);
    const OperatingPoint &least_margin = *std::min_element(points.begin(), points.end(), by_margin);
    std::printf("narrowest at level %d, widest at level %d, least margin at level %d\n", narrowest.level,
                widest.level, least_margin.level);
    std::printf("loop_bandwidth_min_mhz = %.4f\n", narrowest.bandwidth_hz / 1e6);
    std::printf("loop_bandwidth_max_mhz = %.4f\n", widest.bandwidth_hz / 1e6);
    std::printf("phase_margin_min_deg = %.2f\n", least_margin.phase_margin_deg);
    return 0;
}

// SUMMARY AND JITTER

int summary(const Arguments &arguments) {
    expect_positional(arguments, 1, "summary");
    std::string csv;
    for (const auto &[name, value] : arguments.options) csv = value;
    Plant plant = read_plant(arguments.positional[0]);
    print_levels(plant);

    JitterEstimate estimate = estimate_jitter(plant);
    // A loop past -180 degrees at crossover does not settle, so its noise has no finite integral.
    if (estimate.point.phase_margin_deg <= 0) {
        std::fprintf(stderr, "rtmodel: the loop is unstable at N = %d (phase margin %.1f deg), so there is no jitter estimate\n",
                     estimate.point.ndiv, estimate.point.phase_margin_deg);
        return 1;
    }
    std::printf("hold leakage into vctrl %.2f pA: pump %.2f, filter %.2f, vmon %.2f, vcobias %.2f pA\n",
                plant.hold_leak_a() * 1e12, plant.leak_a * 1e12, plant.leak_filter_a * 1e12, plant.leak_vmon_a * 1e12,
                plant.leak_vcobias_a * 1e12);
    std::printf("vcobias pole %.1f MHz, static phase error %.2f ps at level %d\n", plant.bias_pole_hz / 1e6,
                static_phase_error(plant, estimate.point.vctrl) * 1e12, estimate.point.level);
    std::printf("jitter at %.0f MHz, 10 kHz to 25 MHz: an estimate from simulated sensitivities and device noise, "
                "not a measurement\n",
                estimate.point.ndiv * plant.reference_hz / 1e6);
    for (const NoiseSource &source : estimate.sources) {
        std::printf("jitter source %s: %.3f ps\n", source.name.c_str(), source.jitter_s * 1e12);
    }
    std::vector<DeviceNoise> largest(estimate.bias_devices.begin(),
                                     estimate.bias_devices.begin() +
                                         std::min(estimate.bias_devices.size(), bias_devices_shown));
    if (!largest.empty()) {
        double listed = 0;
        for (const DeviceNoise &device : estimate.bias_devices) listed += device.bias_share;
        std::printf("bias source by device: %zu devices, together %.1f%% of its variance, the largest %zu:\n",
                    estimate.bias_devices.size(), 100 * listed, largest.size());
    }
    for (const DeviceNoise &device : largest) {
        std::printf("bias device %s: %.3f ps, %.1f%% of the bias variance\n", device.name.c_str(),
                    device.jitter_s * 1e12, 100 * device.bias_share);
    }
    NoiseRun run;
    double time_domain = run_noise(plant, run);
    std::printf("jitter of the time-domain run with seeded noise (seed %u, %d reference cycles): %.3f ps\n", run.seed,
                run.recorded_cycles, time_domain * 1e12);
    std::printf("jitter_ps = %.3f\n", estimate.total_s * 1e12);

    if (!csv.empty()) {
        std::ofstream file(csv);
        if (!file) throw std::runtime_error(csv + ": cannot write");
        file << "freq_hz,total";
        for (const NoiseSource &source : estimate.sources) file << ',' << source.name;
        for (const DeviceNoise &device : largest) file << ",bias." << device.name;
        file << '\n';
        auto dbc = [](double psd) { return 10 * std::log10(std::max(psd, 1e-30) / 2); };
        for (size_t k = 0; k < estimate.frequencies.size(); ++k) {
            double f = estimate.frequencies[k];
            if (f < jitter_low_hz || f > jitter_high_hz) continue;
            file << f << ',' << dbc(estimate.total_psd[k]);
            for (const NoiseSource &source : estimate.sources) file << ',' << dbc(source.phase_psd[k]);
            for (const DeviceNoise &device : largest) file << ',' << dbc(device.phase_psd[k]);
            file << '\n';
        }
        if (!file) throw std::runtime_error(csv + ": write failed");
    }
    return 0;
}

// RELOCK AND LEVEL CHANGE

int calibrated(Bench &bench) {
    if (!bench.cold_start()) {
        std::fprintf(stderr, "rtmodel: calibration did not end\n");
        return 1;
    }
    for (int level = 0; level < level_count; ++level) {
        if (!bench.controller.table_valid(level)) {
            std::fprintf(stderr, "rtmodel: level %d was marked invalid at calibration\n", level);
            return 1;
        }
    }
    return 0;
}

const char *flag_name(Flag flag) { return flag == Flag::high ? "vhi up" : flag == Flag::low ? "vlo up" : "no flag"; }

// The relock and level-change figures are the worst of runs with no flag and with a band move
// pending each way.
// The relock runs hold no noise source, so their plant may leave the noise keys out.
int relock(const Arguments &arguments) {
    expect_positional(arguments, 1, "relock");
    Plant plant = read_plant(arguments.positional[0], false);
    Bench bench(plant);
    if (int status = calibrated(bench)) return status;
    double worst = 0;
    bool failed = false;
    for (Flag flag : {Flag::none, Flag::high, Flag::low}) {
        std::vector<std::string> notes;
        std::vector<double> times =
            flag == Flag::none ? relock_times(bench, notes) : relock_times_pending(plant, flag, notes);
        failed |= !notes.empty() || times.size() != level_count;
        for (int level = 0; level < int(times.size()); ++level) {
            if (times[level] < 0) continue;
            std::printf("level %d, %s: relock %.3f us\n", level, flag_name(flag), times[level] * 1e6);
            worst = std::max(worst, times[level]);
        }
        for (const std::string &note : notes) std::fprintf(stderr, "rtmodel: %s: %s\n", flag_name(flag), note.c_str());
    }
    if (failed) return 1;
    std::printf("relock_us = %.3f\n", worst * 1e6);
    return 0;
}

int level(const Arguments &arguments) {
    expect_positional(arguments, 1, "level");
    Plant plant = read_plant(arguments.positional[0]);
    Bench bench(plant);
    if (int status = calibrated(bench)) return status;
    double worst = 0;
    bool failed = false;
    for (Flag flag : {Flag::none, Flag::high, Flag::low}) {
        std::vector<std::string> notes;
        std::vector<LevelStep> steps =
            flag == Flag::none ? level_changes(bench, notes) : level_changes_pending(plant, flag, notes);
        failed |= !notes.empty() || steps.size() != 2 * (level_count - 1);
        for (const LevelStep &step : steps) {
            if (step.time_s < 0) continue;
            std::printf("level %d to %d, %s: %.3f us\n", step.from, step.to, flag_name(flag), step.time_s * 1e6);
            worst = std::max(worst, step.time_s);
        }
        for (const std::string &note : notes) std::fprintf(stderr, "rtmodel: %s: %s\n", flag_name(flag), note.c_str());
    }
    if (failed) return 1;
    std::printf("level_change_us = %.3f\n", worst * 1e6);
    return 0;
}

// SUPPLY STEPS

int supply(const Arguments &arguments) {
    expect_positional(arguments, 1, "supply");
    Plant plant = read_plant(arguments.positional[0]);
    if (plant.push_per_v == 0) {
        throw std::runtime_error(arguments.positional[0] + ": push_per_v is 0, so a supply step would not move the ring");
    }
    std::vector<std::string> notes;
    std::vector<SupplyStep> steps = supply_steps(plant, notes);
    for (const SupplyStep &step : steps) {
        std::string flag = step.flag == Flag::none ? "" : std::string(", ") + flag_name(step.flag);
        std::printf("level %d, step %+.0f mV%s: peak error %.1f ps, lock %s, clk_en %s, overspeed %.3f%%\n", step.level,
                    step.step_v * 1e3, flag.c_str(), step.peak_error_s * 1e12, step.lock_dropped ? "dropped" : "held",
                    step.clk_out_interrupted ? "dropped" : "held", step.overspeed * 100);
    }
    for (const std::string &note : notes) std::fprintf(stderr, "rtmodel: %s\n", note.c_str());
    size_t expected = 2 * level_count * 2 * std::size(supply_step_sizes_v);
    if (!notes.empty() || steps.size() != expected) return 1;
    SupplyFigures figures = supply_figures(steps);
    std::printf("supply_step_max_uninterrupted_mv = %.0f\n", figures.max_uninterrupted_v * 1e3);
    std::printf("supply_step_flag_max_uninterrupted_mv = %.0f\n", figures.flag_max_uninterrupted_v * 1e3);
    std::printf("supply_step_peak_ps = %.1f\n", figures.peak_error_s * 1e12);
    std::printf("supply_step_overspeed_pct = %.3f\n", figures.overspeed * 100);
    return 0;
}

// STEP RUN

int step(const Arguments &arguments) {
    expect_positional(arguments, 1, "step");
    // An --at after a step option belongs to that step, and one given before both applies to each.
    StepSettings settings;
    std::string csv, last_step;
    std::map<std::string, bool> given;
    double common_at = 0;
    bool phase_at = false, frequency_at = false;
    for (const auto &[name, value] : arguments.options) {
        given[name] = true;
        if (name == "--csv") {
            csv = value;
            continue;
        }
        double number = parse_number(name, value);
        if (name == "--band") settings.band = int(number);
        if (name == "--vctrl") settings.vctrl = number;
        if (name == "--ndiv") settings.ndiv = int(number);
        if (name == "--stop") settings.stop_s = number;
        if (name == "--phase-step") settings.phase_step_s = number, last_step = name;
        if (name == "--freq-step") settings.frequency_step = number, last_step = name;
        if (name == "--at") {
            if (last_step == "--phase-step") settings.phase_at_s = number, phase_at = true;
            if (last_step == "--freq-step") settings.frequency_at_s = number, frequency_at = true;
            if (last_step.empty()) common_at = number;
        }
    }
    if (!phase_at) settings.phase_at_s = common_at;
    if (!frequency_at) settings.frequency_at_s = common_at;
    if ((given["--phase-step"] || given["--freq-step"]) && !given["--at"]) throw UsageError("a step needs --at");
    for (const char *needed : {"--band", "--vctrl", "--ndiv", "--stop", "--csv"}) {
        if (!given[needed]) throw UsageError(std::string("'step' needs ") + needed);
    }
    if (settings.band < 0 || settings.band >= band_count) throw UsageError("--band must be 0 to 31");
    if (settings.ndiv < lowest_ndiv || settings.ndiv > lowest_ndiv + level_count - 1) {
        throw UsageError("--ndiv must be 6 to 12");
    }
    Plant plant = read_plant(arguments.positional[0], false);
    std::vector<StepRow> rows = run_step(plant, settings);
    write_step_csv(csv, rows);
    std::printf("step run: %zu compared edges, last phase error %.1f ps, last vctrl %.4f V\n", rows.size(),
                rows.back().phase_error_ps, rows.back().vctrl_v);
    return 0;
}

// COMPARISON

int compare(const Arguments &arguments) {
    expect_positional(arguments, 2, "compare");
    std::string column_name;
    double from = -1e300, target = 0;
    for (const auto &[name, value] : arguments.options) {
        if (name == "--column") column_name = value;
        if (name == "--from") from = parse_number(name, value);
        if (name == "--target") target = parse_number(name, value);
    }
    if (column_name != "phase" && column_name != "frequency") {
        throw UsageError("--column must be phase or frequency");
    }
    Column column = column_name == "phase" ? Column::phase : Column::frequency;
    StepTable model = read_step_table(arguments.positional[0]);
    StepTable transistor = read_step_table(arguments.positional[1]);
    Comparison result = compare_steps(model, transistor, column, from, target);
    std::printf("error_pct %.10g\n", result.distance_pct);
    std::printf(column == Column::phase ? "peak_ps %.10g\n" : "peak_hz %.10g\n", result.peak);
    if (column == Column::frequency) std::printf("target_hz %.10g\n", result.target_hz);
    std::printf("edges %d\n", result.edges);
    return 0;
}

}  // namespace

int main(int argc, char **argv) {
    try {
        if (argc < 2) throw UsageError("");
        std::string command = argv[1];
        if (command == "summary") return summary(parse(argc, argv, 2, {"--csv"}));
        if (command == "loop") return loop(parse(argc, argv, 2, {}));
        if (command == "relock") return relock(parse(argc, argv, 2, {}));
        if (command == "level") return level(parse(argc, argv, 2, {}));
        if (command == "supply") return supply(parse(argc, argv, 2, {}));
        if (command == "step") {
            return step(parse(argc, argv, 2,
                              {"--band", "--vctrl", "--ndiv", "--stop", "--csv", "--phase-step", "--freq-step", "--at"}));
        }
        if (command == "compare") return compare(parse(argc, argv, 2, {"--column", "--from", "--target"}));
        throw UsageError("unknown command '" + command + "'");
    } catch (const UsageError &error) {
        if (*error.what()) std::fprintf(stderr, "rtmodel: %s\n", error.what());
        std::fputs(usage, stderr);
        return 2;
    } catch (const std::exception &error) {
        std::fprintf(stderr, "rtmodel: %s\n", error.what());
        return 2;
    }
}
