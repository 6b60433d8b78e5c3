#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "filter.hpp"
#include "plant.hpp"
#include "runs.hpp"

using namespace rintile;

namespace {

int failures = 0;

void expect(bool condition, const std::string &what) {
    if (!condition) {
        std::fprintf(stderr, "FAILED: %s\n", what.c_str());
        ++failures;
    }
}

void near(double value, double expected, double tolerance, const std::string &what) {
    expect(std::abs(value - expected) <= tolerance,
           what + ": " + std::to_string(value) + ", expected " + std::to_string(expected));
}

// The fixture with each named key set to its value, or left out where the value is empty,
// written beside the test
std::string plant_edited(const std::string &cases, const std::string &name,
                         const std::map<std::string, std::string> &changes) {
    std::ifstream source(cases + "/plant_test.txt");
    std::ofstream target(name);
    std::string line;
    while (std::getline(source, line)) {
        auto change = changes.find(line.substr(0, line.find(' ')));
        if (change == changes.end()) {
            target << line << '\n';
        } else if (!change->second.empty()) {
            target << change->first << ' ' << change->second << '\n';
        }
    }
    if (!target) throw std::runtime_error(name + ": cannot write");
    return name;
}

// FILTER

// Fourth-order Runge-Kutta with a fine step, as the reference for the closed form
FilterState integrate(double r, double c1, double c2, FilterState state, const FilterInput &input, double time) {
    auto derivative = [&](const FilterState &x) {
        double current = (x.vctrl - x.mid) / r;
        return FilterState{(input.source_a + input.slope_s * x.vctrl - current) / c2,
                           (current + input.mid_source_a) / c1};
    };
    int steps = 200000;
    double h = time / steps;
    for (int k = 0; k < steps; ++k) {
        FilterState k1 = derivative(state);
        FilterState k2 = derivative({state.vctrl + 0.5 * h * k1.vctrl, state.mid + 0.5 * h * k1.mid});
        FilterState k3 = derivative({state.vctrl + 0.5 * h * k2.vctrl, state.mid + 0.5 * h * k2.mid});
        FilterState k4 = derivative({state.vctrl + h * k3.vctrl, state.mid + h * k3.mid});
        state.vctrl += h / 6 * (k1.vctrl + 2 * k2.vctrl + 2 * k3.vctrl + k4.vctrl);
        state.mid += h / 6 * (k1.mid + 2 * k2.mid + 2 * k3.mid + k4.mid);
    }
    return state;
}

void test_filter() {
    double r = 14e3, c1 = 40e-12, c2 = 1.2e-12;
    LoopFilter filter(r, c1, c2);

    // Pump current with its slope, then the preset pull towards 0.6 V through 5 kohm
    FilterInput pump{25e-6, -2e-6, 0};
    FilterInput preset{0.6 / 5e3, -1 / 5e3, 0};
    FilterInput resistor_noise{1e-6, 0, -1e-6};
    for (const FilterInput &input : {pump, preset, resistor_noise}) {
        for (double time : {0.2e-9, 3e-9, 60e-9}) {
            FilterState exact = filter.advance({0.45, 0.52}, input, time);
            FilterState reference = integrate(r, c1, c2, {0.45, 0.52}, input, time);
            near(exact.vctrl, reference.vctrl, 1e-9, "filter vctrl after " + std::to_string(time));
            near(exact.mid, reference.mid, 1e-9, "filter mid after " + std::to_string(time));
        }
    }

    // A constant current adds exactly its charge
    FilterState after = filter.advance({0.6, 0.6}, {25e-6, 0, 0}, 20e-9);
    near(c2 * after.vctrl + c1 * after.mid, (c1 + c2) * 0.6 + 25e-6 * 20e-9, 1e-20, "filter charge");

    // Several steps equal one step
    FilterState split = filter.advance(filter.advance({0.5, 0.7}, pump, 7e-9), pump, 13e-9);
    FilterState whole = filter.advance({0.5, 0.7}, pump, 20e-9);
    near(split.vctrl, whole.vctrl, 1e-12, "filter split vctrl");
    near(split.mid, whole.mid, 1e-12, "filter split mid");
}

// PLANT

void test_plant(const std::string &cases) {
    Plant plant = read_plant(cases + "/plant_test.txt");
    near(plant.frequency(18, 0.623), 600e6, 1e3, "band 18 at 0.623 V");
    near(plant.kvco(18, 0.623), 465e6, 1e4, "Kvco of band 18");
    near(plant.vctrl_for(18, 600e6), 0.623, 1e-6, "vctrl for 600 MHz");
    expect(plant.nearest_band(600e6) == 18, "nearest band to 600 MHz");
    near(plant.period(0, 0.1), plant.period(0, Plant::vctrl_min), 1e-18, "period clamped below the control range");
    expect(plant.restart_skew_s[0] < 0 && plant.restart_skew_s[6] < 0, "restart skews read");

    auto refused = [&](const std::string &path, const std::string &fragment) {
        try {
            read_plant(path);
            expect(false, path + " was accepted");
        } catch (const std::runtime_error &error) {
            expect(std::string(error.what()).find(fragment) != std::string::npos,
                   path + ": '" + error.what() + "' lacks '" + fragment + "'");
        }
    };
    refused(cases + "/plant_missing_key.txt", "missing key 'filter.c2_f'");
    refused(cases + "/plant_malformed.txt", "leak_a '2.5pA' is not a finite number");
    refused(cases + "/no_plant.txt", "cannot open");

    // Every leakage, edge and pole key is required, and the leakages add up
    near(plant.hold_leak_a(), 2.5e-12 - 1e-14 - 4e-13 + 1.5e-11, 1e-24, "hold leakage");
    near(plant.bias_pole_hz, 21e6, 1e-6, "vcobias pole");
    for (const char *key : {"leak.filter_a", "leak.vmon_a", "leak.vcobias_a", "noise.refbuf.white_s2hz",
                            "noise.launch.flicker_s2", "noise.divider.white_s2hz", "noise.outbuf.flicker_s2",
                            "vcobias.pole_hz"}) {
        refused(plant_edited(cases, "plant_edited.txt", {{key, ""}}), std::string("missing key '") + key + "'");
    }
    refused(plant_edited(cases, "plant_edited.txt", {{"vcobias.pole_hz", "0"}}), "vcobias.pole_hz 0 must be positive");

    // Without noise the pole may be left out, and then the loop gain is refused.
    std::map<std::string, std::string> quiet;
    std::ifstream fixture(cases + "/plant_test.txt");
    for (std::string line; std::getline(fixture, line);) {
        std::string key = line.substr(0, line.find(' '));
        if (key.rfind("noise.", 0) == 0 || key == "vcobias.pole_hz") quiet[key] = "";
    }
    Plant without = read_plant(plant_edited(cases, "plant_quiet.txt", quiet), false);
    try {
        operating_point(without, 6);
        expect(false, "a plant without vcobias.pole_hz gave an operating point");
    } catch (const std::runtime_error &error) {
        expect(std::string(error.what()).find("vcobias.pole_hz") != std::string::npos, "loop gain names the pole key");
    }
}

// LOOP

void test_loop(const std::string &cases) {
    Plant plant = read_plant(cases + "/plant_test.txt");

    // Phase step: the first edge after it carries the whole step, and the loop settles again.
    StepSettings settings;
    settings.band = 18;
    settings.vctrl = 0.623;
    settings.phase_step_s = 2.5e-9;
    settings.phase_at_s = 1e-6;
    settings.stop_s = 5e-6;
    std::vector<StepRow> rows = run_step(plant, settings);
    size_t after = 0;
    while (after < rows.size() && rows[after].time_s < settings.phase_at_s) ++after;
    expect(after > 0 && after < rows.size(), "rows on both sides of the step");
    near(rows[after].phase_error_ps - rows[after - 1].phase_error_ps, -2500, 30, "error across the step");
    expect(std::abs(rows.back().phase_error_ps) < 60, "phase settled 4 us after the step");

    // Frequency step of 1%: the output follows to 12 x 50.5 MHz.
    settings.phase_step_s = 0;
    settings.frequency_step = 0.01;
    settings.frequency_at_s = 0.5e-6;
    settings.stop_s = 8e-6;
    rows = run_step(plant, settings);
    near(rows.back().frequency_hz / (12 * 50.5e6), 1, 1e-4, "frequency after the step");
}

// ANALYSIS

void test_analysis(const std::string &cases) {
    Plant plant = read_plant(cases + "/plant_test.txt");
    OperatingPoint point = operating_point(plant, 6);
    expect(point.band == 18, "level 6 band");
    near(std::abs(loop_gain(plant, point, point.bandwidth_hz)), 1, 1e-9, "unity gain at the bandwidth");
    // Icp Kvco R / (2 pi N) is the crossover well above the zero and below the pole.
    double estimate = point.icp * point.kvco * plant.r_ohm / (2 * M_PI * point.ndiv);
    near(point.bandwidth_hz / estimate, 1, 0.1, "bandwidth against Icp Kvco R / (2 pi N)");
    expect(point.phase_margin_deg > 55 && point.phase_margin_deg < 70, "phase margin");

    // S = c/f^2 integrates to c (1/f1 - 1/f2).
    std::vector<double> frequencies, psd;
    for (int k = 0; k <= 2000; ++k) {
        double f = 1e3 * std::pow(10.0, k / 400.0);
        frequencies.push_back(f);
        psd.push_back(1e3 / (f * f));
    }
    double expected = std::sqrt(1e3 * (1 / jitter_low_hz - 1 / jitter_high_hz)) / (2 * M_PI * 600e6);
    near(integrate_jitter(frequencies, psd, 600e6) / expected, 1, 1e-4, "integrated 1/f^2 noise");

    // Static error: up weaker than dn needs the reference to lead. The hold leakage moves it by
    // the charge it takes in a period over the up current.
    expect(static_phase_error(plant, 0.6) > 0, "static error sign");
    Plant tight = read_plant(plant_edited(
        cases, "plant_tight.txt", {{"leak_a", "0"}, {"leak.filter_a", "0"}, {"leak.vmon_a", "0"}, {"leak.vcobias_a", "0"}}));
    near(static_phase_error(tight, 0.6) - static_phase_error(plant, 0.6),
         plant.hold_leak_a() / plant.reference_hz / plant.icp_up.at(0.6), 1e-18, "static error from the leakage");

    // The vcobias pole takes atan(f/fp) off the margin at the bandwidth.
    Plant far = read_plant(plant_edited(cases, "plant_far_pole.txt", {{"vcobias.pole_hz", "1e15"}}));
    OperatingPoint without = operating_point(far, 6);
    near(without.phase_margin_deg - point.phase_margin_deg,
         std::atan(point.bandwidth_hz / plant.bias_pole_hz) * 180 / M_PI, 0.3, "margin the vcobias pole takes");

    // One source alone in each of these plants
    std::map<std::string, std::string> silent;
    std::ifstream fixture(cases + "/plant_test.txt");
    for (std::string line; std::getline(fixture, line);) {
        std::string key = line.substr(0, line.find(' '));
        if (key.rfind("noise.", 0) == 0) silent[key] = "0";
    }
    auto alone = [&](const std::string &key, const std::string &value, const std::map<std::string, std::string> &more) {
        std::map<std::string, std::string> changes = silent;
        changes[key] = value;
        for (const auto &[name, setting] : more) changes[name] = setting;
        return estimate_jitter(read_plant(plant_edited(cases, "plant_alone.txt", changes)));
    };
    auto jitter_of = [](const JitterEstimate &estimate, const std::string &name) {
        for (const NoiseSource &source : estimate.sources) {
            if (source.name == name) return source.jitter_s;
        }
        throw std::runtime_error("no source " + name);
    };

    // White edge noise at the output adds unshaped: S_t over the band.
    JitterEstimate outbuf = alone("noise.outbuf.white_s2hz", "1e-30", {});
    near(jitter_of(outbuf, "outbuf") / std::sqrt(1e-30 * (jitter_high_hz - jitter_low_hz)), 1, 1e-4,
         "outbuf white noise");
    // The detector's two launch flip-flops count twice a reference edge path.
    JitterEstimate refbuf = alone("noise.refbuf.flicker_s2", "1e-26", {});
    JitterEstimate launch = alone("noise.launch.flicker_s2", "1e-26", {});
    near(jitter_of(launch, "launch") / jitter_of(refbuf, "refbuf"), std::sqrt(2.0), 1e-9, "launch flip-flops twice");
    near(jitter_of(refbuf, "refbuf") / jitter_of(alone("noise.divider.flicker_s2", "1e-26", {}), "divider"), 1, 1e-9,
         "refbuf and divider shaped alike");

    // Pump flicker follows the square of the duty, its white noise the duty.
    auto duty_of = [&](const std::string &reset) {
        Plant changed = read_plant(plant_edited(cases, "plant_duty.txt", {{"pfd.reset_s", reset}}));
        OperatingPoint at = operating_point(changed, 6);
        return (changed.reset_s + std::abs(static_phase_error(changed, at.vctrl))) * changed.reference_hz;
    };
    double ratio = duty_of("0.9e-9") / duty_of("0.45e-9");
    near(jitter_of(alone("noise.pump.flicker_a2", "1e-17", {{"pfd.reset_s", "0.9e-9"}}), "pump") /
             jitter_of(alone("noise.pump.flicker_a2", "1e-17", {}), "pump"),
         ratio, 1e-6, "pump flicker over the duty squared");
    near(jitter_of(alone("noise.pump.white_a2hz", "1e-23", {{"pfd.reset_s", "0.9e-9"}}), "pump") /
             jitter_of(alone("noise.pump.white_a2hz", "1e-23", {}), "pump"),
         std::sqrt(ratio), 1e-6, "pump white noise over the duty");
}

// LOOP PLANT

void test_loop_plant(const std::string &cases) {
    Plant full = read_plant(cases + "/plant_test.txt");
    Plant plant = read_plant(cases + "/plant_loop.txt", PlantKeys::loop);
    near(plant.bias_pole_hz, 21e6, 1e-6, "vcobias pole of the loop plant");
    expect(std::isnan(plant.restart_skew_s[6]), "no restart skew in the loop plant");

    // Closed form at the crossover: |L| = Icp Kvco |Z| |B| / (N w), and the margin is
    // atan(w R C1) - atan(w R Cs) - atan(f / fp) - w T / 2, Cs the series C1 C2.
    for (int level = 0; level < level_count; ++level) {
        OperatingPoint point = operating_point(plant, level);
        OperatingPoint same = operating_point(full, level);
        std::string name = "level " + std::to_string(level);
        near(point.bandwidth_hz, same.bandwidth_hz, 1e-6, name + " bandwidth as from the full plant");
        double w = 2 * M_PI * point.bandwidth_hz;
        double series = plant.c1_f * plant.c2_f / (plant.c1_f + plant.c2_f);
        double zero = w * plant.r_ohm * plant.c1_f, pole = w * plant.r_ohm * series;
        double bias = point.bandwidth_hz / plant.bias_pole_hz;
        double gain = point.icp * point.kvco / (point.ndiv * w * w * (plant.c1_f + plant.c2_f)) *
                      std::sqrt((1 + zero * zero) / (1 + pole * pole) / (1 + bias * bias));
        near(gain, 1, 1e-6, name + " loop gain at its bandwidth");
        double margin = std::atan(zero) - std::atan(pole) - std::atan(bias) - w * 0.5 / plant.reference_hz;
        near(point.phase_margin_deg, margin * 180 / M_PI, 1e-6, name + " phase margin");
    }

    auto refused = [&](const std::string &path, PlantKeys keys, const std::string &fragment) {
        try {
            read_plant(path, keys);
            expect(false, path + " was accepted");
        } catch (const std::runtime_error &error) {
            expect(std::string(error.what()).find(fragment) != std::string::npos,
                   path + ": '" + error.what() + "' lacks '" + fragment + "'");
        }
    };
    // Every other use needs the keys that the loop plant leaves out.
    refused(cases + "/plant_loop.txt", PlantKeys::all, "missing key 'drift_per_k'");
    refused(cases + "/plant_loop.txt", PlantKeys::without_noise, "missing key 'drift_per_k'");
    refused(cases + "/plant_loop_garbled.txt", PlantKeys::loop, "filter.r_ohm '14kohm' is not a finite number");
    refused(cases + "/no_plant.txt", PlantKeys::loop, "cannot open");

    // The loop keys are required, and a group given in part is refused.
    for (const char *key : {"vcobias.pole_hz", "vmid_v", "icp_dn.b", "filter.c1_f", "band.31.p1"}) {
        std::ifstream source(cases + "/plant_loop.txt");
        std::ofstream target("plant_loop_edited.txt");
        for (std::string line; std::getline(source, line);) {
            if (line.substr(0, line.find(' ')) != key) target << line << '\n';
        }
        target.close();
        refused("plant_loop_edited.txt", PlantKeys::loop, std::string("missing key '") + key + "'");
    }
    {
        std::ifstream source(cases + "/plant_loop.txt");
        std::ofstream target("plant_loop_edited.txt");
        target << source.rdbuf() << "leak_a 2.5e-12\nvmon.high_v 0.7\n";
    }
    refused("plant_loop_edited.txt", PlantKeys::loop, "missing key 'leak.filter_a'");
    {
        std::ifstream source(cases + "/plant_loop.txt");
        std::ofstream target("plant_loop_edited.txt");
        target << source.rdbuf() << "noise.ring.a2 1\n";
    }
    refused("plant_loop_edited.txt", PlantKeys::loop, "missing key 'noise.ring.a3'");
    {
        std::ifstream source(cases + "/plant_loop.txt");
        std::ofstream target("plant_loop_edited.txt");
        target << source.rdbuf() << "loop.bandwidth_hz 2e6\n";
    }
    refused("plant_loop_edited.txt", PlantKeys::loop, "unknown key 'loop.bandwidth_hz'");

    // A full plant reads as a loop plant.
    Plant again = read_plant(cases + "/plant_test.txt", PlantKeys::loop);
    near(again.leak_a, full.leak_a, 1e-24, "leakage of a full plant read for the loop");
    near(again.ring_noise.first, full.ring_noise.first, 1e-12, "ring noise of a full plant read for the loop");
}

// BIAS DEVICES

// The fixture with lines added, written beside the test
std::string plant_with(const std::string &cases, const std::string &name, const std::string &lines) {
    std::ifstream source(cases + "/plant_test.txt");
    std::ofstream target(name);
    target << source.rdbuf() << lines;
    if (!source || !target) throw std::runtime_error(name + ": cannot write");
    return name;
}

void test_bias_devices(const std::string &cases) {
    // A quarter and three quarters of the fixture's bias noise (a2 300, a3 6e7)
    Plant plant = read_plant(plant_with(cases, "plant_devices.txt",
                                        "noise.bias.device.xma.a2 75\n"
                                        "noise.bias.device.xma.a3 1.5e7\n"
                                        "noise.bias.device.ring.xmb.a2 225\n"
                                        "noise.bias.device.ring.xmb.a3 4.5e7\n"));
    expect(plant.bias_devices.size() == 2, "two bias devices read");
    JitterEstimate estimate = estimate_jitter(plant);
    expect(estimate.bias_devices.size() == 2 && estimate.bias_devices[0].name == "ring.xmb" &&
               estimate.bias_devices[1].name == "xma",
           "bias devices largest first");
    if (estimate.bias_devices.size() == 2) {
        near(estimate.bias_devices[0].bias_share, 0.75, 1e-9, "share of ring.xmb");
        near(estimate.bias_devices[1].bias_share, 0.25, 1e-9, "share of xma");
        near(estimate.bias_devices[1].jitter_s / estimate.sources[1].jitter_s, 0.5, 1e-9, "jitter of xma");
    }
    near(estimate_jitter(read_plant(cases + "/plant_test.txt")).total_s, estimate.total_s, 1e-18,
         "devices leave the total alone");

    auto refused = [&](const std::string &lines, const std::string &fragment) {
        try {
            read_plant(plant_with(cases, "plant_devices_refused.txt", lines));
            expect(false, "'" + lines + "' was accepted");
        } catch (const std::runtime_error &error) {
            expect(std::string(error.what()).find(fragment) != std::string::npos,
                   "'" + std::string(error.what()) + "' lacks '" + fragment + "'");
        }
    };
    refused("noise.bias.device.xma.a4 1\n", "'noise.bias.device.xma.a4' is not noise.bias.device.NAME.a2");
    refused("noise.bias.device..a2 1\nnoise.bias.device..a3 1\n", "'noise.bias.device..a2' is not");
    refused("noise.bias.device.XMA.a2 1\nnoise.bias.device.XMA.a3 1\n", "'noise.bias.device.XMA.a2' is not");
    refused("noise.bias.device.xma.a2 1\n", "missing key 'noise.bias.device.xma.a3'");
    refused("noise.bias.device.xma.a2 1e-3x\nnoise.bias.device.xma.a3 1\n", "noise.bias.device.xma.a2 '1e-3x' is not a finite number");
    refused("noise.bias.device.xma.a2 -1\nnoise.bias.device.xma.a3 1\n", "must be zero or more");
}

}  // namespace

int main(int argc, char **argv) {
    if (argc != 3) {
        std::fprintf(stderr, "usage: test_model GROUP CASES\n");
        return 2;
    }
    std::map<std::string, std::function<void()>> groups = {
        {"filter", test_filter},
        {"plant", [&] { test_plant(argv[2]); }},
        {"loop", [&] { test_loop(argv[2]); }},
        {"analysis", [&] { test_analysis(argv[2]); }},
        {"loop_plant", [&] { test_loop_plant(argv[2]); }},
        {"bias_devices", [&] { test_bias_devices(argv[2]); }},
    };
    auto group = groups.find(argv[1]);
    if (group == groups.end()) {
        std::fprintf(stderr, "unknown group %s\n", argv[1]);
        return 2;
    }
    try {
        group->second();
    } catch (const std::exception &error) {
        std::fprintf(stderr, "FAILED: %s\n", error.what());
        ++failures;
    }
    return failures == 0 ? 0 : 1;
}
