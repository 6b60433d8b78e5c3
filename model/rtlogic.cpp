#include <algorithm>
#include <cmath>
#include <cstdio>
#include <functional>
#include <random>
#include <set>
#include <stdexcept>
#include <string>
#include <vector>

#include "analysis.hpp"
#include "plant.hpp"
#include "scenario.hpp"

using namespace rintile;

namespace {

// Every case returns an empty string when it passes, otherwise its reason.
using Case = std::function<std::string(const Plant &)>;

std::string format(const char *pattern, double a = 0, double b = 0, double c = 0, double d = 0) {
    char text[300];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

// PLANT CHANGES

void scale_frequency(Plant &plant, double factor) {
    for (PeriodLine &line : plant.band) {
        line.p0 /= factor;
        line.p1 /= factor;
    }
}

// Every band a copy of the level's band, tuned so that the divider gives edges per 64 cycles at vmid
void flat_bands(Plant &plant, int ndiv, double edges) {
    double hz = ndiv * plant.reference_hz * edges / 64;
    PeriodLine model = plant.band[plant.nearest_band(hz)];
    double scale = (1.0 / hz) / (model.p0 + model.p1 * plant.vmid_v);
    for (PeriodLine &line : plant.band) line = {model.p0 * scale, model.p1 * scale};
}

std::string valid_bits(Bench &bench) {
    std::string bits;
    for (int level = level_count - 1; level >= 0; --level) bits += bench.controller.table_valid(level) ? '1' : '0';
    return bits;
}

std::string first_violation(Bench &bench) {
    if (bench.violations.empty()) return "";
    return bench.violations.front() +
           (bench.violations.size() > 1 ? format(" (and %.0f more)", bench.violations.size() - 1.0) : "");
}

// Calibration with every level valid and cal_err low
std::string calibrate(Bench &bench) {
    if (!bench.cold_start()) return "calibration did not end within 400 us";
    if (bench.controller.cal_err()) return "cal_err set, valid bits " + valid_bits(bench);
    if (valid_bits(bench) != "1111111") return "valid bits " + valid_bits(bench);
    return first_violation(bench);
}

// Ring frequency over a span, from its cycle count
double measure_hz(Bench &bench, double span) {
    double cycles = bench.loop.ring_cycles(), start = bench.loop.now();
    bench.run_for(span);
    return (bench.loop.ring_cycles() - cycles) / (bench.loop.now() - start);
}

// CASES

std::string cold_start(const Plant &plant) {
    Bench bench(plant);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    for (int level = 0; level < level_count; ++level) {
        bench.request(level, false);
        if (!bench.wait_lock(level, 20e-6)) return format("level %.0f did not lock within 20 us", level);
        bench.run_for(3e-6);
        double error = measure_hz(bench, 2e-6) / plant.level_hz(level) - 1;
        if (std::abs(error) > 0.001) return format("level %.0f runs %.3f%% off", level, 100 * error);
        int code = bench.controller.table_code(level), nearest = plant.nearest_band(plant.level_hz(level));
        if (std::abs(code - nearest) > 1) {
            return format("level %.0f calibrated to band %.0f, nearest at vmid is %.0f", level, code, nearest);
        }
    }
    return first_violation(bench);
}

// Every band 4% short of level 6 at the top of the control range
std::string calibration_fails(const Plant &nominal) {
    Plant plant = nominal;
    scale_frequency(plant, 0.96 * plant.level_hz(6) / plant.frequency(band_count - 1, Plant::vctrl_max));
    Bench bench(plant);
    if (!bench.cold_start()) return "calibration did not end within 400 us";
    if (!bench.controller.cal_err()) return "cal_err low";
    if (valid_bits(bench) != "0111111") return "valid bits " + valid_bits(bench) + ", expected 0111111";

    bench.request(6, false);
    bench.run_for(10e-6);
    if (!bench.controller.status().refused) return "the request for level 6 is not shown as refused";
    if (bench.controller.active_level() == 6) return "level 6 was taken";
    if (!bench.locked_at(5)) {
        return format("level %.0f in force instead of 5, or not locked", bench.controller.active_level());
    }
    return first_violation(bench);
}

// Flat bands: the count seen at level 0 decides the code (slow gives band 31, 64 and over give band 0).
std::string count_window(const Plant &nominal) {
    for (double edges : {63.0, 64.0, 65.0, 128.0}) {
        Plant plant = nominal;
        flat_bands(plant, lowest_ndiv, edges);
        Bench bench(plant);
        // Flat bands leave most levels far out of reach, so their lock trials start far off
        // frequency and the pump acts during the first pulse itself.
        bench.check_periods = false;
        bench.check_first_pulse = false;
        if (!bench.cold_start()) return format("%.0f edges: calibration did not end", edges);
        int expected = edges < 64 ? band_count - 1 : 0;
        int code = bench.controller.table_code(0);
        if (code != expected) return format("%.0f edges read as band %.0f, expected %.0f", edges, code, expected);
        // 128 edges puts every band at twice the level, out of its reach
        if (bench.controller.table_valid(0) != (edges < 100)) {
            return format(edges < 100 ? "%.0f edges: level 0 did not lock" : "%.0f edges: level 0 marked valid", edges);
        }
        if (std::string problem = first_violation(bench); !problem.empty()) {
            return format("%.0f edges: ", edges) + problem;
        }
    }
    return "";
}

// The reachable end of band 31 (level 6) or band 0 (level 0) 1% inside or outside the level
std::string reach(const Plant &nominal, int level, bool inside) {
    Plant plant = nominal;
    int band = level == 6 ? band_count - 1 : 0;
    double end = level == 6 ? Plant::vctrl_max : Plant::vctrl_min;
    double wanted = plant.level_hz(level) * (level == 6 ? (inside ? 1.01 : 0.99) : (inside ? 0.99 : 1.01));
    scale_frequency(plant, wanted / plant.frequency(band, end));
    std::printf("reach level %d %s: band %d ends at %.1f MHz, %.2f MHz a half-unit leg\n", level,
                inside ? "inside" : "outside", band, wanted / 1e6, wanted / 1e6 / (fixed_legs + band));

    Bench bench(plant);
    if (!bench.cold_start()) return "calibration did not end within 400 us";
    std::string expected(level_count, '1');
    if (!inside) expected[level_count - 1 - level] = '0';
    if (valid_bits(bench) != expected) return "valid bits " + valid_bits(bench) + ", expected " + expected;
    if (bench.controller.cal_err() == inside) return inside ? "cal_err set" : "cal_err low";
    return first_violation(bench);
}

// The first band that level 0 tries sits 0.5% fast at vmid, and late is stuck low.
std::string lock_held_low(const Plant &nominal) {
    Plant plant = nominal;
    scale_frequency(plant, 1.005 * plant.level_hz(0) / plant.frequency(0, plant.vmid_v));
    Bench bench(plant);
    bench.loop.force_late_low(true);
    bool during_search = false, during_standby = false;
    bench.loop.probes.ck_ref = [&](double) {
        Status status = bench.controller.status();
        if (!bench.controller.outputs().cp_en && status.lock) during_search |= status.searching;
        during_standby |= status.parked && status.lock;
    };
    if (!bench.cold_start()) return "calibration did not end within 400 us";
    if (during_search) return "lock asserted during the band search";
    for (int level : {0, 6}) {
        bench.request(level, false);
        if (!bench.wait_lock(level, 20e-6)) return format("level %.0f did not lock", level);
        bench.request(level, true);
        bench.run_for(20e-6);
        if (!bench.controller.status().parked) return format("level %.0f did not park", level);
        bench.request(level, false);
        bench.run_for(5e-6);
    }
    if (during_standby) return "lock asserted in standby";
    return first_violation(bench);
}

// A fast die with every level change, standby and a phase hit, periods checked throughout
std::string output_gating(const Plant &nominal) {
    Plant plant = nominal;
    scale_frequency(plant, 2 * plant.level_hz(6) / plant.frequency(band_count - 1, plant.vmid_v));
    Bench bench(plant);
    long edges = 0;
    bench.on_clk_out = [&](double) { ++edges; };
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    for (int level : {0, 6, 5, 3, 4, 2, 1, 0, 6}) {
        bench.request(level, false);
        if (!bench.wait_lock(level, 20e-6)) return format("level %.0f did not lock", level);
        bench.run_for(2e-6);
    }
    bench.request(6, true);
    bench.run_for(10e-6);
    bench.request(0, false);
    if (!bench.wait_lock(0, 20e-6)) return "no lock after standby";

    // A 5 ns hit on the reference drops lock
    bench.loop.reference_phase_step(bench.loop.now() + 1e-6, 5e-9);
    bench.run_for(20e-6);
    if (!bench.locked_at(0)) return "no lock after the phase hit";
    if (edges < 10000) return format("only %.0f clk_out edges checked", edges);
    return first_violation(bench);
}

// Requests from a 31.3 MHz always-on clock, each bit 0.7 ns after the one below. Reference
// edges meet mixed codes at many phases.
std::string request_timing(const Plant &plant) {
    Bench bench(plant);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    bench.request(3, false);
    if (!bench.wait_lock(3, 20e-6)) return "level 3 did not lock";

    std::mt19937 random(7);
    double requester = 1 / 31.3e6, skew = 0.7e-9;
    int current = 3;
    std::set<int> allowed = {current};
    bench.loop.probes.ck_ref = [&](double time) {
        int level = bench.loop.applied().ndiv - lowest_ndiv;
        if (!allowed.count(level)) {
            bench.violation(format("level %.0f in force at %.3f us", level, time * 1e6));
            allowed.insert(level);
        }
    };
    std::vector<int> phases(8, 0);
    for (int trial = 0; trial < 48; ++trial) {
        int next = trial % 12 == 11 ? 7 : int(random() % level_count);
        bool standby = trial % 6 == 5;
        // Next requester edge
        double edge = std::ceil(bench.loop.now() / requester) * requester;
        bench.run_for(edge - bench.loop.now());
        double phase = std::fmod(edge - 0.5 * bench.period(), bench.period()) / bench.period();
        ++phases[std::min(7, int(phase * 8))];
        allowed = {current, next};
        bench.loop.run_until(edge);
        for (int bit = 0; bit < 3; ++bit) {
            bench.loop.run_until(edge + bit * skew);
            int bits = (next >> bit) & 1 ? 1 << bit : 0;
            int kept = current & ~((1 << (bit + 1)) - 1);
            bench.controller.set_level_bits(kept | bits | (next & ((1 << bit) - 1)));
        }
        bench.request(next, standby);
        int expected = next == 7 ? current : next;
        if (standby) {
            if (!bench.run_until([&] { return bench.controller.status().parked; }, 5e-6)) {
                return format("no standby after request %.0f", trial);
            }
            bench.run_for(2e-6 + trial * 0.13e-9);
            bench.request(next, false);
        }
        if (!bench.wait_lock(expected, 20e-6)) return format("request %.0f for level %.0f: no lock", trial, next);
        if (next != 7) current = next;
        bench.run_for(0.5e-6);
    }
    for (int bin = 0; bin < 8; ++bin) {
        if (phases[bin] == 0) return format("no request in phase eighth %.0f", bin);
    }
    return first_violation(bench);
}

std::string standby_every_level(const Plant &plant) {
    Bench bench(plant);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    bool ran_in_standby = false;
    int parked_edges = 0;
    bench.loop.probes.ck_ref = [&](double) {
        parked_edges = bench.controller.status().parked ? parked_edges + 1 : 0;
        // The ring halts on its first edge after the retimed stop, which follows the entry
        if (parked_edges > 2) {
            Controls out = bench.loop.applied();
            ran_in_standby |= out.clk_en || out.cp_en || bench.loop.ring_running();
        }
    };
    std::vector<std::string> notes;
    std::vector<double> times = relock_times(bench, notes);
    if (!notes.empty()) return notes.front();
    if (ran_in_standby) return "clk_en, cp_en or the ring was on in standby";
    for (int level = 0; level < level_count; ++level) {
        bench.request(level, false);
        if (!bench.wait_lock(level, 20e-6)) return format("level %.0f: no lock after standby", level);
    }
    return first_violation(bench);
}

std::string level_steps(const Plant &plant) {
    Bench bench(plant);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    std::vector<std::string> notes;
    std::vector<LevelStep> steps = level_changes(bench, notes);
    if (!notes.empty()) return notes.front();
    if (steps.size() != 2 * (level_count - 1)) return "not every step ran";
    return first_violation(bench);
}

// Restarts at every level from standby and from level changes
std::string first_pulse(const Plant &plant) {
    Bench bench(plant);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    int before = bench.restarts_checked;
    for (int level = 0; level < level_count; ++level) {
        bench.request(level, false);
        if (!bench.wait_lock(level, 20e-6)) return format("level %.0f did not lock", level);
        bench.request(level, true);
        bench.run_for(3e-6 + level * 3.7e-9);
        bench.request(level, false);
        if (!bench.wait_lock(level, 20e-6)) return format("level %.0f: no lock after standby", level);
    }
    if (bench.restarts_checked - before < 2 * level_count) {
        return format("only %.0f restarts seen", bench.restarts_checked - before);
    }
    std::printf("first pulse: %d restarts, worst first pulse on the level frequency %.3f ns\n", bench.restarts_checked,
                bench.first_pulse_worst_s * 1e9);
    return first_violation(bench);
}

// Calibrated at -40 C, warmed to 125 C in 600 us at level 6, then every level at 125 C
std::string warm_up(const Plant &plant) {
    Bench bench(plant);
    bench.loop.set_temperature(-40);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    bench.request(6, false);
    if (!bench.wait_lock(6, 20e-6)) return "level 6 did not lock at -40 C";
    bench.run_for(2e-6);
    bench.interruptions.clear();

    bool searched = false;
    double start = bench.loop.now(), ramp = 600e-6;
    while (bench.loop.now() < start + ramp) {
        bench.run_for(bench.period());
        bench.loop.set_temperature(-40 + 165 * (bench.loop.now() - start) / ramp);
        searched |= bench.controller.status().searching;
    }
    bench.loop.set_temperature(125);
    bench.run_for(10e-6);

    double longest = 0;
    for (const Interruption &gap : bench.interruptions) longest = std::max(longest, gap.length_s);
    std::printf("warm-up: %zu clock interruptions, longest %.2f us\n", bench.interruptions.size(), longest * 1e6);
    if (searched) return "a band search ran during the warm-up";
    if (!bench.locked_at(6)) return "level 6 not locked at 125 C";
    if (longest > 5e-6) return format("an interruption lasted %.2f us", longest * 1e6);
    for (int level = 5; level >= 0; --level) {
        bench.request(level, false);
        if (!bench.wait_lock(level, 10e-6)) {
            return format("level %.0f: no lock within 10 us at 125 C (band %.0f, vctrl %.3f V)", level,
                          bench.controller.table_code(level), bench.loop.vctrl());
        }
    }
    if (bench.controller.status().searching) return "a level change at 125 C needed a search";
    return first_violation(bench);
}

std::string reset_mid_run(const Plant &plant) {
    Bench fresh(plant);
    fresh.controller.set_reset(true);
    fresh.run_for(5 * fresh.period());
    Controls reset_state = fresh.controller.outputs();

    Bench bench(plant);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    bench.request(6, false);
    if (!bench.wait_lock(6, 20e-6)) return "level 6 did not lock";
    bench.run_for(1e-6 + 7.3e-9);
    bench.controller.set_reset(true);
    bench.run_for(10 * bench.period());
    if (bench.controller.outputs() != reset_state) return "outputs differ from their reset state";
    if (bench.controller.lock() || bench.controller.ready() || bench.controller.cal_err()) {
        return "lock, ready or cal_err high in reset";
    }
    if (bench.loop.ring_running()) return "the ring still runs in reset";
    bench.controller.set_reset(false);
    if (!bench.run_until([&] { return bench.controller.ready(); }, 400e-6)) return "no calibration after reset";
    if (valid_bits(bench) != "1111111" || bench.controller.cal_err()) return "valid bits " + valid_bits(bench);
    if (!bench.wait_lock(6, 20e-6)) return "level 6 did not lock after reset";
    return first_violation(bench);
}

}  // namespace

int main(int argc, char **argv) {
    if (argc < 2) {
        std::fputs("usage: rtlogic PLANT [CASE...]\n", stderr);
        return 2;
    }
    Plant plant;
    try {
        plant = read_plant(argv[1]);
    } catch (const std::exception &error) {
        std::fprintf(stderr, "rtlogic: %s\n", error.what());
        return 2;
    }

    std::vector<std::pair<std::string, Case>> cases = {
        {"cold_start", cold_start},
        {"calibration_fails", calibration_fails},
        {"count_window", count_window},
        {"reach_level6_inside", [](const Plant &p) { return reach(p, 6, true); }},
        {"reach_level6_outside", [](const Plant &p) { return reach(p, 6, false); }},
        {"reach_level0_inside", [](const Plant &p) { return reach(p, 0, true); }},
        {"reach_level0_outside", [](const Plant &p) { return reach(p, 0, false); }},
        {"lock_held_low", lock_held_low},
        {"output_gating", output_gating},
        {"request_timing", request_timing},
        {"standby_every_level", standby_every_level},
        {"level_steps", level_steps},
        {"first_pulse", first_pulse},
        {"warm_up", warm_up},
        {"reset_mid_run", reset_mid_run},
    };
    std::set<std::string> chosen(argv + 2, argv + argc);

    int failures = 0, count = 0;
    for (const auto &[name, run] : cases) {
        if (!chosen.empty() && !chosen.count(name)) continue;
        std::string reason;
        try {
            reason = run(plant);
        } catch (const std::exception &error) {
            reason = std::string("stopped: ") + error.what();
        }
        ++count;
        if (reason.empty()) {
            std::printf("case %s: pass\n", name.c_str());
        } else {
            ++failures;
            std::printf("case %s: FAIL (%s)\n", name.c_str(), reason.c_str());
        }
        std::fflush(stdout);
    }
    if (count == 0) {
        std::fputs("rtlogic: no case of that name\n", stderr);
        return 2;
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", count);
    return 0;
}
