#include "runs.hpp"

#include <cmath>
#include <complex>
#include <fstream>
#include <iomanip>
#include <map>
#include <random>
#include <stdexcept>

#include "analysis.hpp"

namespace rintile {

namespace {

constexpr double pi = 3.14159265358979323846;
constexpr double boltzmann = 1.380649e-23;

void fft(std::vector<std::complex<double>> &data) {
    size_t n = data.size();
    for (size_t i = 1, j = 0; i < n; ++i) {
        size_t bit = n >> 1;
        for (; j & bit; bit >>= 1) j ^= bit;
        j ^= bit;
        if (i < j) std::swap(data[i], data[j]);
    }
    for (size_t length = 2; length <= n; length <<= 1) {
        std::complex<double> unit = std::polar(1.0, -2 * pi / double(length));
        for (size_t start = 0; start < n; start += length) {
            std::complex<double> w = 1;
            for (size_t k = 0; k < length / 2; ++k) {
                std::complex<double> even = data[start + k], odd = w * data[start + k + length / 2];
                data[start + k] = even + odd;
                data[start + k + length / 2] = even - odd;
                w *= unit;
            }
        }
    }
}

// White plus flicker noise, one sample a reference cycle. The flicker part is a sum of first-order
// processes, two poles a decade from 100 Hz up, whose Lorentzians add to flicker/f.
class Noise {
public:
    Noise(double white, double flicker, double step, std::mt19937_64 &random) : random_(random) {
        white_sigma_ = std::sqrt(white / (2 * step));
        if (flicker <= 0) return;
        double ratio = std::sqrt(10.0), weight = 2 * std::log(ratio) / pi;
        for (double corner = 100; corner < 0.5 / step; corner *= ratio) {
            double variance = weight * flicker * pi / 2;
            double pole = std::exp(-2 * pi * corner * step);
            poles_.push_back(pole);
            drives_.push_back(std::sqrt(variance * (1 - pole * pole)));
            states_.push_back(std::sqrt(variance) * gauss_(random_));
        }
    }
    double next() {
        double value = white_sigma_ * gauss_(random_);
        for (size_t k = 0; k < poles_.size(); ++k) {
            states_[k] = poles_[k] * states_[k] + drives_[k] * gauss_(random_);
            value += states_[k];
        }
        return value;
    }

private:
    std::mt19937_64 &random_;
    std::normal_distribution<double> gauss_;
    double white_sigma_ = 0;
    std::vector<double> poles_, drives_, states_;
};

}  // namespace

void start_like_bench(Loop &loop, int band, int ndiv, double vctrl) {
    loop.set_filter(vctrl, vctrl);
    loop.set_reference(script_first_edge_s, 1.0 / loop.plant().reference_hz);
    Controls controls;
    controls.band = band;
    controls.ndiv = ndiv;
    controls.clk_en = true;
    loop.schedule_controls(0, controls);
    controls.ring_en = controls.div_sync = true;
    loop.schedule_controls(script_ring_start_s, controls);
    controls.cp_en = true;
    loop.schedule_controls(script_pump_close_s, controls);
}

// STEP RUN

std::vector<StepRow> run_step(const Plant &plant, const StepSettings &settings) {
    ScriptDriver driver;
    Loop loop(plant, driver);
    driver.attach(loop);
    start_like_bench(loop, settings.band, settings.ndiv, settings.vctrl);
    double period = 1.0 / plant.reference_hz;
    if (settings.phase_step_s != 0) loop.reference_phase_step(settings.phase_at_s, settings.phase_step_s);
    if (settings.frequency_step != 0) {
        loop.reference_period_change(settings.frequency_at_s, period / (1 + settings.frequency_step));
    }

    // Each reference edge at the detector is paired with the nearest feedback edge, and the
    // output frequency is taken over the feedback cycle that ends there, as the transistor
    // bench measures both.
    std::vector<double> references, vctrls, feedbacks;
    loop.probes.ck_ref = [&](double time) {
        references.push_back(time);
        vctrls.push_back(loop.vctrl());
    };
    loop.probes.feedback = [&](double time) { feedbacks.push_back(time); };
    loop.run_until(settings.stop_s);

    std::vector<StepRow> rows;
    size_t j = 0;
    for (size_t i = 0; i < references.size(); ++i) {
        double ref = references[i];
        if (ref < script_pump_close_s || feedbacks.empty()) continue;
        while (j + 1 < feedbacks.size() && std::abs(feedbacks[j + 1] - ref) < std::abs(feedbacks[j] - ref)) ++j;
        if (j < 1 || (j + 1 == feedbacks.size() && feedbacks[j] < ref - 0.5 * period)) continue;
        double hz = settings.ndiv / (feedbacks[j] - feedbacks[j - 1]);
        rows.push_back({ref, (feedbacks[j] - ref) * 1e12, vctrls[i], hz});
    }
    if (rows.empty()) throw std::runtime_error("the step run compared no edges before its stop");
    return rows;
}

void write_step_csv(const std::string &path, const std::vector<StepRow> &rows) {
    std::ofstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot write");
    file << "time_s,phase_error_ps,vctrl_v,frequency_hz\n" << std::setprecision(10);
    for (const StepRow &row : rows) {
        file << row.time_s << ',' << row.phase_error_ps << ',' << row.vctrl_v << ',' << row.frequency_hz << '\n';
    }
    if (!file) throw std::runtime_error(path + ": write failed");
}

// SEEDED NOISE RUN

double run_noise(const Plant &plant, const NoiseRun &settings) {
    OperatingPoint point = operating_point(plant, level_count - 1);
    double step = 1.0 / plant.reference_hz;
    double carrier = point.ndiv * plant.reference_hz;
    std::mt19937_64 random(settings.seed);

    // Sources in the units the loop takes them
    double duty = (plant.reset_s + std::abs(static_phase_error(plant, point.vctrl))) * plant.reference_hz;
    double kelvin = plant.temp + 273.15;
    Noise ring((plant.ring_noise.first + plant.bias_noise.first) / (carrier * carrier),
               (plant.ring_noise.second + plant.bias_noise.second) / (carrier * carrier), step, random);
    Noise vmid(plant.vmid_noise.first, plant.vmid_noise.second, step, random);
    Noise pump(duty * plant.pump_noise.first, duty * duty * plant.pump_noise.second, step, random);
    Noise ibias(plant.ibias_noise.first, plant.ibias_noise.second, step, random);
    Noise resistor(4 * boltzmann * kelvin * plant.r_ohm, 0, step, random);

    ScriptDriver driver;
    Loop loop(plant, driver);
    driver.attach(loop);
    start_like_bench(loop, point.band, point.ndiv, point.vctrl);

    int cycle = 0;
    std::vector<double> phase;
    loop.probes.ref_edge = [&](double, bool rising) {
        if (!rising) return;
        ++cycle;
        if (cycle >= settings.settle_cycles - 500) {
            loop.set_vco_noise(ring.next(), vmid.next());
            loop.set_noise_current(pump.next());
            loop.set_pump_scale(1 + ibias.next());
            loop.set_resistor_noise(resistor.next());
        }
        if (cycle > settings.settle_cycles && int(phase.size()) < settings.recorded_cycles) {
            phase.push_back(2 * pi * (loop.ring_cycles() - point.ndiv * double(cycle)));
        }
    };
    double stop = script_first_edge_s + (settings.settle_cycles + settings.recorded_cycles + 2) * step;
    loop.run_until(stop);
    size_t count = phase.size();
    if (count != size_t(settings.recorded_cycles) || (count & (count - 1)) != 0) {
        throw std::runtime_error("the noise run recorded " + std::to_string(count) + " cycles");
    }

    // Remove the offset and any residual slope, then a Hann-windowed periodogram
    double mean_k = 0.5 * (count - 1), mean_phase = 0, slope_num = 0, slope_den = 0;
    for (double value : phase) mean_phase += value / count;
    for (size_t k = 0; k < count; ++k) {
        slope_num += (k - mean_k) * (phase[k] - mean_phase);
        slope_den += (k - mean_k) * (k - mean_k);
    }
    double slope = slope_num / slope_den;
    std::vector<std::complex<double>> data(count);
    double window_power = 0;
    for (size_t k = 0; k < count; ++k) {
        double window = 0.5 - 0.5 * std::cos(2 * pi * k / count);
        window_power += window * window;
        data[k] = window * (phase[k] - mean_phase - slope * (k - mean_k));
    }
    fft(data);
    double variance = 0, resolution = plant.reference_hz / count;
    for (size_t m = 1; m <= count / 2; ++m) {
        double f = m * resolution;
        if (f < jitter_low_hz || f > jitter_high_hz) continue;
        double psd = (m == count / 2 ? 1 : 2) * std::norm(data[m]) / (plant.reference_hz * window_power);
        variance += psd * resolution;
    }
    return std::sqrt(variance) / (2 * pi * carrier);
}

}  // namespace rintile
