#pragma once

#include <complex>
#include <string>
#include <vector>

#include "plant.hpp"

namespace rintile {

struct OperatingPoint {
    int level = 0;
    int ndiv = 0;
    int band = 0;
    double vctrl = 0;
    double kvco = 0;  // Hz/V
    double icp = 0;   // A, mean of up and dn
    double bandwidth_hz = 0;
    double phase_margin_deg = 0;
};

OperatingPoint operating_point(const Plant &plant, int level);

// Open-loop gain at the detector, with the half-period sampling delay
std::complex<double> loop_gain(const Plant &plant, const OperatingPoint &point, double hz);

// Static phase error (fb minus ref) at which the up and dn charges and the hold leakage balance
double static_phase_error(const Plant &plant, double vctrl);

struct NoiseSource {
    std::string name;
    double jitter_s = 0;
    std::vector<double> phase_psd;  // rad^2/Hz at the output, one a frequency
};

// A part of the bias source, shaped as the bias source is
struct DeviceNoise {
    std::string name;
    double jitter_s = 0;
    double bias_share = 0;  // of the bias source's variance
    std::vector<double> phase_psd;
};

// The launch source holds both of the detector's launch flip-flops.
constexpr const char *source_names[] = {"ring",     "bias",   "vmid",   "pump",    "ibias",
                                        "resistor", "refbuf", "launch", "divider", "outbuf"};

struct JitterEstimate {
    OperatingPoint point;
    std::vector<double> frequencies;
    std::vector<NoiseSource> sources;  // as source_names
    std::vector<DeviceNoise> bias_devices;  // largest first
    double total_s = 0;
    std::vector<double> total_psd;
};

constexpr double jitter_low_hz = 10e3;
constexpr double jitter_high_hz = 25e6;

JitterEstimate estimate_jitter(const Plant &plant);

// Integral of a single-sided phase PSD over the jitter band, as rms seconds at carrier_hz
double integrate_jitter(const std::vector<double> &frequencies, const std::vector<double> &psd, double carrier_hz);

}  // namespace rintile
