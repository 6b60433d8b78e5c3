#include "analysis.hpp"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <stdexcept>

namespace rintile {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

// Filter impedance at vctrl: R + 1/(s C1) in parallel with 1/(s C2)
std::complex<double> filter_impedance(const Plant &plant, std::complex<double> s) {
    std::complex<double> branch = plant.r_ohm + 1.0 / (s * plant.c1_f);
    return branch / (1.0 + s * plant.c2_f * branch);
}

// vcobias from vctrl to the ring's frequency
std::complex<double> bias_response(const Plant &plant, std::complex<double> s) {
    if (!(plant.bias_pole_hz > 0)) {
        throw std::runtime_error("the plant has no vcobias.pole_hz, which the loop gain needs");
    }
    return 1.0 / (1.0 + s / (2 * pi * plant.bias_pole_hz));
}

}  // namespace

OperatingPoint operating_point(const Plant &plant, int level) {
    OperatingPoint point;
    point.level = level;
    point.ndiv = lowest_ndiv + level;
    double target = plant.level_hz(level);
    point.band = plant.nearest_band(target);
    point.vctrl = plant.vctrl_for(point.band, target);
    point.kvco = plant.kvco(point.band, point.vctrl);
    point.icp = 0.5 * (plant.icp_up.at(point.vctrl) + plant.icp_dn.at(point.vctrl));

    // Unity gain by bisection on a log scale; |L| falls monotonically over this span.
    double low = 1e3, high = 1e9;
    if (std::abs(loop_gain(plant, point, low)) < 1 || std::abs(loop_gain(plant, point, high)) > 1) {
        throw std::runtime_error("the loop gain does not cross unity between 1 kHz and 1 GHz");
    }
    for (int iteration = 0; iteration < 100; ++iteration) {
        double middle = std::sqrt(low * high);
        (std::abs(loop_gain(plant, point, middle)) > 1 ? low : high) = middle;
    }
    point.bandwidth_hz = std::sqrt(low * high);
    // The delay's phase is added apart, so that a loop past -180 degrees shows a negative margin
    // instead of wrapping round.
    double delay_rad = 2 * pi * point.bandwidth_hz * 0.5 / plant.reference_hz;
    double without_delay = std::arg(loop_gain(plant, point, point.bandwidth_hz) *
                                    std::exp(std::complex<double>(0, delay_rad)));
    point.phase_margin_deg = 180 + (without_delay - delay_rad) * 180 / pi;
    return point;
}

// L(s) = Icp Kvco B(s) Z(s) exp(-s T/2) / (N s), phase in rad at the reference, B the vcobias pole
std::complex<double> loop_gain(const Plant &plant, const OperatingPoint &point, double hz) {
    std::complex<double> s(0, 2 * pi * hz);
    double half_period = 0.5 / plant.reference_hz;
    return point.icp * point.kvco * bias_response(plant, s) * filter_impedance(plant, s) * std::exp(-s * half_period) /
           (double(point.ndiv) * s);
}

// The up pulse lasts reset + error and the dn pulse reset alone (or the reverse), each
// lengthened by the width offset, and the longer one also makes up the charge that the hold
// leakage takes in a reference period.
double static_phase_error(const Plant &plant, double vctrl) {
    double up = plant.icp_up.at(vctrl), dn = plant.icp_dn.at(vctrl);
    double base = plant.reset_s + plant.width_offset_s;
    double net = (up - dn) * base + plant.hold_leak_a() / plant.reference_hz;
    return net < 0 ? -net / up : -net / dn;
}

double integrate_jitter(const std::vector<double> &frequencies, const std::vector<double> &psd, double carrier_hz) {
    // S f is taken as linear in ln f over each interval, clipped to the band.
    double variance = 0, low = std::log(jitter_low_hz), high = std::log(jitter_high_hz);
    for (size_t k = 1; k < frequencies.size(); ++k) {
        double x0 = std::log(frequencies[k - 1]), x1 = std::log(frequencies[k]);
        double a = std::max(x0, low), b = std::min(x1, high);
        if (b <= a) continue;
        double g0 = psd[k - 1] * frequencies[k - 1], g1 = psd[k] * frequencies[k];
        auto g = [&](double x) { return g0 + (g1 - g0) * (x - x0) / (x1 - x0); };
        variance += 0.5 * (g(a) + g(b)) * (b - a);
    }
    return std::sqrt(variance) / (2 * pi * carrier_hz);
}

// Each source is taken to the output phase at 600 MHz:
//   ring, bias              S |1/(1 + L)|^2
//   vmid                    S_v Kvco^2 |B|^2 / f^2 |1/(1 + L)|^2
//   resistor                4kTR, divided onto vctrl by C1/(C1 + C2 + s R C1 C2), then as vmid
//   pump, ibias             (2 pi N / Icp)^2 S_i |L/(1 + L)|^2
//   refbuf, launch, divider (2 pi f_out)^2 S_t |L/(1 + L)|^2, the launch flip-flop twice
//   outbuf                  (2 pi f_out)^2 S_t
JitterEstimate estimate_jitter(const Plant &plant) {
    JitterEstimate estimate;
    estimate.point = operating_point(plant, level_count - 1);
    const OperatingPoint &point = estimate.point;
    double carrier = point.ndiv * plant.reference_hz;
    double period = 1.0 / plant.reference_hz;

    // The pump conducts for the reset overlap and the static error. Its white noise passes in
    // proportion to that duty, and its flicker, slow against the period, as the square of it.
    double error = static_phase_error(plant, point.vctrl);
    double duty = (plant.reset_s + std::abs(error)) / period;
    // ibias scales up and dn alike, so only their net current carries its noise. In lock the
    // net current is what the hold leakage takes, the only net charge left.
    double net_current = std::abs(plant.hold_leak_a());
    double kelvin = plant.temp + 273.15;
    double edge_gain = std::pow(2 * pi * carrier, 2);

    for (const char *name : source_names) estimate.sources.push_back({name, 0, {}});
    for (const BiasDevice &device : plant.bias_devices) estimate.bias_devices.push_back({device.name, 0, 0, {}});

    int points_per_decade = 200;
    double first = 1e3, last = 1e8;
    int count = static_cast<int>(std::log10(last / first) * points_per_decade) + 1;
    for (int k = 0; k < count; ++k) {
        double f = first * std::pow(10.0, double(k) / points_per_decade);
        std::complex<double> gain = loop_gain(plant, point, f);
        std::complex<double> s(0, 2 * pi * f);
        double high_pass = std::norm(1.0 / (1.0 + gain));
        double low_pass = std::norm(gain / (1.0 + gain));
        double vco = point.kvco * point.kvco * std::norm(bias_response(plant, s)) / (f * f) * high_pass;
        double detector = std::pow(2 * pi * point.ndiv / point.icp, 2) * low_pass;
        double divider = std::norm(plant.c1_f / (plant.c1_f + plant.c2_f + s * plant.r_ohm * plant.c1_f * plant.c2_f));
        auto edge = [&](const NoiseLaw &law) { return (law.first + law.second / f) * edge_gain; };

        double psd[] = {
            (plant.ring_noise.first / (f * f) + plant.ring_noise.second / (f * f * f)) * high_pass,
            (plant.bias_noise.first / (f * f) + plant.bias_noise.second / (f * f * f)) * high_pass,
            (plant.vmid_noise.first + plant.vmid_noise.second / f) * vco,
            (duty * plant.pump_noise.first + duty * duty * plant.pump_noise.second / f) * detector,
            (plant.ibias_noise.first + plant.ibias_noise.second / f) * net_current * net_current * detector,
            4 * boltzmann * kelvin * plant.r_ohm * divider * vco,
            edge(plant.refbuf_noise) * low_pass,
            2 * edge(plant.launch_noise) * low_pass,
            edge(plant.divider_noise) * low_pass,
            edge(plant.outbuf_noise),
        };
        static_assert(std::size(psd) == std::size(source_names));
        estimate.frequencies.push_back(f);
        double total = 0;
        for (size_t source = 0; source < std::size(psd); ++source) {
            estimate.sources[source].phase_psd.push_back(psd[source]);
            total += psd[source];
        }
        estimate.total_psd.push_back(total);
        for (size_t d = 0; d < plant.bias_devices.size(); ++d) {
            const NoiseLaw &law = plant.bias_devices[d].noise;
            estimate.bias_devices[d].phase_psd.push_back((law.first / (f * f) + law.second / (f * f * f)) * high_pass);
        }
    }
    for (NoiseSource &source : estimate.sources) {
        source.jitter_s = integrate_jitter(estimate.frequencies, source.phase_psd, carrier);
    }

    // BIAS DEVICES
    double bias_s = estimate.sources[1].jitter_s;
    for (DeviceNoise &device : estimate.bias_devices) {
        device.jitter_s = integrate_jitter(estimate.frequencies, device.phase_psd, carrier);
        device.bias_share = bias_s > 0 ? std::pow(device.jitter_s / bias_s, 2) : 0;
    }
    std::stable_sort(estimate.bias_devices.begin(), estimate.bias_devices.end(),
                     [](const DeviceNoise &a, const DeviceNoise &b) { return a.jitter_s > b.jitter_s; });
    estimate.total_s = integrate_jitter(estimate.frequencies, estimate.total_psd, carrier);
    return estimate;
}

}  // namespace rintile
