#pragma once

#include <optional>
#include <string>
#include <vector>

#include "measure.hpp"
#include "table.hpp"

namespace rtmeas {

// S(f) = white + flicker / f
struct NoiseFit {
    double white;
    double flicker;
    int rows;  // positive points inside the band
};

struct Sensitivity {
    double period_s;               // of the base run
    double drift_pct;              // base frequency, second half of the window against the first
    std::vector<double> hz_per_v;  // one for each stepped run
};

struct Kick {
    int index;
    double phase;      // of the cycle after the last reference edge, 0 to 1
    double advance_s;  // positive when a positive kick makes the edges earlier
    double spread_s;   // of the shifts read in the window after the kick
};

struct DeviceNoise {
    std::string name;
    double white;
    double flicker;
};

struct RingNoise {
    double a2;
    double a3;
    double gamma_rms;
    double gamma_dc;
    double q_max;
};

struct BiasNoise {
    std::vector<DeviceNoise> devices;  // in the order of the name list
    NoiseFit total;
};

struct EdgeKick {
    int node;         // index into the node list
    double tau_s;     // time in the settled run
    double weight_s;  // stretch of the window that the kick stands for
};

struct EdgeShift {
    int node;
    double weight_s;
    double delay_s_per_c;  // later edge per coulomb into the node
};

// Edge time noise, S(f) = white + flicker / f, single-sided
struct EdgeNoise {
    double white_s2hz;
    double flicker_s2;
};

struct PoleFit {
    double pole_hz;
    double worst_deg;  // largest phase distance of the points from the fitted pole
    int points;
};

Table read_noise_table(const std::string& path);

NoiseFit fit_noise(const std::vector<double>& frequency, const std::vector<double>& density, double lo, double hi,
                   const std::string& what);
Sensitivity step_sensitivity(const Signal& base, const std::vector<Signal>& stepped, const Window& window,
                             double step, std::optional<double> level = std::nullopt);
std::vector<double> place_kicks(const Signal& signal, double start, double period, double reference, double first,
                                int count);
std::vector<Kick> impulse_sensitivity(const std::vector<double>& kicks, const std::vector<Signal>& plus,
                                      const std::vector<Signal>& minus, double period, double stop, double level);
double value_at(const Signal& signal, double time);
double cycle_mean(const Signal& signal, double from, double to);
std::vector<DeviceNoise> device_noise(const Table& plot, const std::vector<std::string>& prefixes, double lo,
                                      double hi);
RingNoise ring_noise(const std::vector<Kick>& kicks, const std::vector<double>& caps,
                     const std::vector<std::vector<DeviceNoise>>& devices, double f0, double charge, int stages,
                     double vdd);
BiasNoise bias_noise(const std::vector<std::pair<std::string, std::string>>& names, const Table& plot,
                     const std::string& top, double lo, double hi, double scale);
double phase_noise_dbc(double a2, double a3, double offset);
std::vector<EdgeKick> place_edge_kicks(const std::vector<Signal>& nodes, double from, double to, int count);
std::vector<double> edge_delays(const std::vector<double>& expected, const Signal& plus, const Signal& minus,
                                double charge, double level);
EdgeNoise edge_noise(const std::vector<EdgeShift>& shifts, const std::vector<std::vector<DeviceNoise>>& devices,
                     double rate);
PoleFit pole_fit(const std::vector<double>& frequency, const std::vector<double>& phase, double lo, double hi);

}  // namespace rtmeas
