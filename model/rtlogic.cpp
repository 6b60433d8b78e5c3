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

// Requests whose bits change one at a time, 0.7 ns apart, with the first 0.1 to 1.3 ns before a
// reference edge. The codes met midway are valid levels other than both ends (3 -> 4 passes 2
// and 0, 4 -> 3 with the high bit first passes 0 and 2, 1 -> 6 passes 0 and 2), so a mixed code
// taken as a request would put a third level in force.
struct RequestPair {
    int from, to;
    bool high_first;
};

std::string request_timing(const Plant &plant) {
    Bench bench(plant);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    int current = 3;
    bench.request(current, false);
    if (!bench.wait_lock(current, 20e-6)) return "level 3 did not lock";

    std::set<int> allowed = {current};
    bench.loop.probes.ck_ref = [&](double time) {
        int level = bench.loop.applied().ndiv - lowest_ndiv;
        if (!allowed.count(level)) {
            bench.violation(format("level %.0f in force at %.3f us", level, time * 1e6));
            allowed.insert(level);
        }
    };
    const double skew = 0.7e-9;
    int mixed = 0, trials = 0;
    for (const RequestPair &pair : {RequestPair{3, 4, false}, RequestPair{4, 3, true}, RequestPair{1, 6, false}}) {
        for (int step = 1; step <= 13; ++step) {
            if (current != pair.from) {
                allowed = {current, pair.from};
                bench.request(pair.from, false);
                if (!bench.wait_lock(pair.from, 20e-6)) return format("level %.0f did not lock", pair.from);
                current = pair.from;
                bench.run_for(1e-6);
            }
            allowed = {pair.from, pair.to};
            double lead = step * 0.1e-9;
            bench.run_for(2 * bench.period());
            double edge = bench.loop.next_reference_rise_s();
            int bits = pair.from, sampled = pair.from;
            for (int k = 0; k < 3; ++k) {
                int bit = pair.high_first ? 2 - k : k;
                bench.loop.run_until(edge - lead + k * skew);
                bits = (bits & ~(1 << bit)) | (pair.to & (1 << bit));
                bench.controller.set_level_bits(bits);
                // The edge samples every bit set clearly before it
                if (k * skew < lead - 1e-12) sampled = bits;
            }
            if (sampled != pair.from && sampled != pair.to) ++mixed;
            bench.request(pair.to, false);
            ++trials;
            if (!bench.wait_lock(pair.to, 20e-6)) {
                return format("%.0f to %.0f, first bit %.1f ns before the edge: no lock", pair.from, pair.to, lead * 1e9);
            }
            current = pair.to;
            bench.run_for(1e-6);
        }
    }
    std::printf("request timing: %d changes, %d reference edges sampled a mixed code\n", trials, mixed);
    if (mixed == 0) return "no reference edge sampled a mixed code";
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

// A level calibrated at band 31 that locks with vhi up: no restart while it holds, and a lost
// lock or a level change leaves it on band 31 with its end bit set
std::string end_band_held(const Plant &nominal) {
    Plant plant = nominal;
    double target = 0.5 * (plant.vmon_high_v + Plant::vctrl_max);
    scale_frequency(plant, plant.level_hz(6) / plant.frequency(band_count - 1, target));
    Bench bench(plant);
    if (!bench.cold_start()) return "calibration did not end within 400 us";
    if (bench.controller.table_code(6) != band_count - 1) {
        return format("level 6 calibrated to band %.0f, not 31", bench.controller.table_code(6));
    }
    if (!bench.controller.table_valid(6)) return "level 6 not valid";
    bench.request(6, false);
    if (!bench.wait_lock(6, 20e-6)) return "level 6 did not lock";
    bench.run_for(5e-6);
    if (!bench.controller.status().vhi) return format("vhi low at vctrl %.3f V", bench.loop.vctrl());
    bench.interruptions.clear();

    // A 3 ns hit on the reference drops lock with vhi up
    bench.loop.reference_phase_step(bench.loop.now() + 1e-6, 3e-9);
    bench.run_for(20e-6);
    if (!bench.locked_at(6)) return "no lock after the phase hit";
    if (bench.controller.table_code(6) != band_count - 1) return "level 6 left band 31";
    if (!bench.interruptions.empty()) return format("%.0f interruptions of clk_out", bench.interruptions.size());

    bench.request(5, false);
    if (!bench.wait_lock(5, 20e-6)) return "level 5 did not lock";
    bench.request(6, false);
    if (!bench.wait_lock(6, 20e-6)) return "level 6 did not lock again";
    bench.run_for(5e-6);
    if (bench.controller.table_code(6) != band_count - 1) return "level 6 left band 31";
    if (!bench.controller.at_end(6)) return "level 6's end bit is low";
    if (bench.controller.status().searching) return "a search ran";
    return first_violation(bench);
}

// A phase hit with the count in its window: lock drops, clk_en stays high
std::string phase_excursion(const Plant &plant) {
    Bench bench(plant);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    bench.request(3, false);
    if (!bench.wait_lock(3, 20e-6)) return "level 3 did not lock";
    bench.run_for(5e-6);
    bench.interruptions.clear();
    bool dropped = false, gated = false;
    bench.loop.probes.ck_ref = [&](double) {
        dropped |= !bench.controller.lock();
        gated |= !bench.loop.applied().clk_en;
    };
    bench.loop.reference_phase_step(bench.loop.now() + 1e-6, 3e-9);
    bench.run_for(20e-6);
    bench.loop.probes.ck_ref = nullptr;
    if (!dropped) return "lock never dropped";
    if (gated) return "clk_en fell";
    if (!bench.locked_at(3)) return "no lock after the phase hit";
    return first_violation(bench);
}

// With the pump held off, the ring 17.5/16 of the level: the count of 16 cycles alternates 17 and
// 18, clk_en falls once and stays low
std::string count_alternating(const Plant &plant) {
    Bench bench(plant);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    bench.request(3, false);
    if (!bench.wait_lock(3, 20e-6)) return "level 3 did not lock";
    bench.run_for(5e-6);
    int falls = 0, rises = 0;
    bool was = bench.loop.applied().clk_en;
    bench.loop.probes.ck_ref = [&](double) {
        bool now = bench.loop.applied().clk_en;
        falls += was && !now;
        rises += !was && now;
        was = now;
    };
    bench.loop.set_pump_scale(0);
    bench.check_periods = false;
    scale_frequency(bench.loop.plant(), 17.5 / 16);
    bench.run_for(6e-6);
    bench.loop.probes.ck_ref = nullptr;
    std::printf("count alternating: clk_en fell %d times and rose %d times in 6 us\n", falls, rises);
    if (falls != 1 || rises != 0) return format("clk_en fell %.0f times and rose %.0f times", falls, rises);
    scale_frequency(bench.loop.plant(), 16 / 17.5);
    bench.loop.set_pump_scale(1);
    bench.check_periods = true;
    if (!bench.wait_lock(3, 20e-6)) return "no lock when the ring came back";
    return first_violation(bench);
}

// A late limit of 0 is stored as 1, and lock and clk_out hold at every level
std::string late_limit_zero(const Plant &plant) {
    Bench bench(plant);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    bench.controller.write_register(3, 0x10);
    bench.run_for(2 * bench.period());
    int stored = bench.controller.read_register(3);
    if (stored != 0x11) return format("LOCKCFG reads 0x%02.0f after a write of 0x10", stored);
    for (int level : {0, 6}) {
        bench.request(level, false);
        if (!bench.wait_lock(level, 20e-6)) return format("level %.0f did not lock", level);
        // The bench records the level change's gap at the edge after clk_en rises
        bench.run_for(2 * bench.period());
        bench.interruptions.clear();
        bench.run_for(10e-6);
        if (!bench.interruptions.empty()) return format("clk_out stopped at level %.0f", level);
    }
    return first_violation(bench);
}

// A pending-move run with vhi up, then with vlo up. The pattern takes the flag's name and the
// worst time in us, and is printed before the run's first note fails the case.
using FlagRun = std::function<std::vector<double>(Flag, std::vector<std::string> &)>;

std::string each_flag(const char *pattern, const FlagRun &run) {
    for (Flag flag : {Flag::high, Flag::low}) {
        std::vector<std::string> notes;
        std::vector<double> times = run(flag, notes);
        double worst = 0;
        for (double time : times) worst = std::max(worst, time);
        std::printf(pattern, flag == Flag::high ? "vhi" : "vlo", worst * 1e6);
        if (!notes.empty()) return notes.front();
    }
    return "";
}

// Standby with a move pending at every level, both flags: the exit keeps the band
std::string standby_pending(const Plant &plant) {
    return each_flag("standby with %s up: relock at most %.3f us\n", [&](Flag flag, std::vector<std::string> &notes) {
        return relock_times_pending(plant, flag, notes);
    });
}

// Pump cycles of the stop's steering, as the controller notes give them: after a move down, 62
// cycles an octave of the started level's leg count, rounded as the controller rounds log2
int steer_cycles(int before, int after, bool down) {
    if (!down || after >= before) return 0;
    auto log2_fixed = [](int legs) { return int(std::log2(double(legs)) * 4096 + 0.5); };
    int whole = 62 * (log2_fixed(fixed_legs + before) - log2_fixed(fixed_legs + after)) >> 12;
    return std::min(whole + 1, 15);
}

// Every adjacent level change with a move pending each way: the band of the first level moves, and
// the pump is steered up during the stop after a move down
std::string level_change_pending(const Plant &plant) {
    return each_flag("level change with %s up: at most %.3f us\n", [&](Flag flag, std::vector<std::string> &notes) {
        std::vector<LevelStep> steps = level_changes_pending(plant, flag, notes);
        if (steps.size() != 2 * (level_count - 1)) notes.push_back("not every step ran");
        std::vector<double> times;
        int steered = 0, most = 0;
        for (const LevelStep &step : steps) {
            times.push_back(step.time_s);
            int expected = steer_cycles(step.code_before, step.code_after, flag == Flag::low);
            if (step.steer_cycles != expected) {
                notes.push_back(format("level %.0f to %.0f steered the pump %.0f cycles, not %.0f", step.from, step.to,
                                       step.steer_cycles, expected));
            }
            steered += step.steer_cycles > 0;
            most = std::max(most, step.steer_cycles);
        }
        std::printf("level change with %s up: %d of %zu steps steered, at most %d cycles\n",
                    flag == Flag::high ? "vhi" : "vlo", steered, steps.size(), most);
        return times;
    });
}

// Calibrated at -40 C, warmed to 125 C in 600 us at level 6, then every level at 125 C. The drift
// at a fixed code is 0.2%/K with the sign the plant measured, larger than the model bench measures
// at any corner, so vctrl leaves its central range and band moves are made.
constexpr double warm_up_drift_per_k = 2e-3;

// Code of a level after its calibrated code is scaled by the active level's moves, held to 0 to 31
int rescaled_code(int calibrated, int active_calibrated, int active_now) {
    double legs = (fixed_legs + calibrated) * double(fixed_legs + active_now) / (fixed_legs + active_calibrated);
    return std::clamp(int(std::floor(legs + 0.5)) - fixed_legs, 0, band_count - 1);
}

std::string warm_up(const Plant &nominal) {
    Plant plant = nominal;
    plant.drift_per_k = std::copysign(std::max(std::abs(nominal.drift_per_k), warm_up_drift_per_k), nominal.drift_per_k);
    Bench bench(plant);
    bench.loop.set_temperature(-40);
    if (std::string problem = calibrate(bench); !problem.empty()) return problem;
    std::vector<int> calibrated;
    for (int level = 0; level < level_count; ++level) calibrated.push_back(bench.controller.table_code(level));
    bench.request(6, false);
    if (!bench.wait_lock(6, 20e-6)) return "level 6 did not lock at -40 C";
    bench.run_for(2e-6);
    bench.interruptions.clear();

    bool searched = false, flagged = false;
    int moves = 0, code = bench.controller.table_code(6);
    double start = bench.loop.now(), ramp = 600e-6;
    while (bench.loop.now() < start + ramp) {
        bench.run_for(bench.period());
        bench.loop.set_temperature(-40 + 165 * (bench.loop.now() - start) / ramp);
        Status status = bench.controller.status();
        searched |= status.searching;
        flagged |= status.vhi || status.vlo;
        int now = bench.controller.table_code(6);
        if (now != code) {
            ++moves;
            // Every other level must hold its calibrated code scaled by level 6's moves so far,
            // once the sequencer has passed over the table, one level a cycle
            bench.run_for(8 * bench.period());
            for (int level = 0; level < 6; ++level) {
                int expected = rescaled_code(calibrated[level], calibrated[6], now);
                if (bench.controller.table_code(level) != expected) {
                    return format("after level 6 moved to band %.0f, level %.0f holds band %.0f, expected %.0f", now,
                                  level, bench.controller.table_code(level), expected);
                }
            }
            code = now;
        }
    }
    bench.loop.set_temperature(125);
    bench.run_for(10e-6);

    double longest = 0;
    for (const Interruption &gap : bench.interruptions) longest = std::max(longest, gap.length_s);
    std::printf("warm-up: drift %.2f%%/K, flags %s, %d band moves of level 6 (band %d to %d), %zu clock "
                "interruptions, longest %.2f us\n",
                100 * plant.drift_per_k, flagged ? "raised" : "never raised", moves, calibrated[6],
                bench.controller.table_code(6), bench.interruptions.size(), longest * 1e6);
    if (!flagged) return "vhi and vlo never rose";
    if (moves == 0) return "no band move";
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
    bench.loop.run_until(bench.loop.next_reference_rise_s() + 1e-12);
    if (bench.controller.outputs() != reset_state) return "outputs differ from their reset state at the first edge";
    if (bench.controller.lock() || bench.controller.ready() || bench.controller.cal_err()) {
        return "lock, ready or cal_err high in reset";
    }
    // The ring halts on its first gated-stage edge after the retimed stop
    bench.run_for(3 * bench.period());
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
        {"end_band_held", end_band_held},
        {"phase_excursion", phase_excursion},
        {"count_alternating", count_alternating},
        {"late_limit_zero", late_limit_zero},
        {"standby_pending", standby_pending},
        {"level_change_pending", level_change_pending},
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
