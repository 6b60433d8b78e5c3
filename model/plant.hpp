#pragma once

#include <array>
#include <string>
#include <vector>

namespace rintile {

constexpr int band_count = 32;
constexpr int fixed_legs = 7;  // half-unit legs a ring stage that no band bit switches
constexpr int level_count = 7;
constexpr int lowest_ndiv = 6;

struct PeriodLine {
    double p0 = 0;  // s
    double p1 = 0;  // s/V
};

struct CurrentLine {
    double a = 0;  // A at vctrl = 0.6 V
    double b = 0;  // A/V
    double at(double vctrl) const { return a + b * (vctrl - 0.6); }
};

struct NoiseLaw {
    double first = 0;   // a2, white or rel_white
    double second = 0;  // a3 or flicker
};

struct BiasDevice {
    std::string name;  // schematic name, or ring.NAME for a band switch
    NoiseLaw noise;    // as bias_noise
};

struct Plant {
    std::string corner;
    double vdd = 0;
    double temp = 0;
    double reference_hz = 0;
    std::array<PeriodLine, band_count> band{};
    double drift_per_k = 0;
    double push_per_v = 0;
    CurrentLine icp_up, icp_dn;
    double width_offset_s = 0;
    double first_ratio = 0;
    double leak_a = 0;                                           // the pump, open
    double leak_filter_a = 0, leak_vmon_a = 0, leak_vcobias_a = 0;  // the other blocks on vctrl
    double r_ohm = 0, c1_f = 0, c2_f = 0;
    double reset_s = 0;
    double late_lead_s = 0, late_lag_s = 0;
    double clk_to_q_s = 0;
    // A level whose restart was not measured holds NaN, and a restart at that level fails.
    std::array<double, level_count> restart_skew_s{};
    double preset_r_ohm = 0;
    double vmid_v = 0;
    double vmon_high_v = 0, vmon_low_v = 0, vmon_hysteresis_v = 0;
    NoiseLaw ring_noise, bias_noise;  // rad^2 Hz, rad^2 Hz^2
    NoiseLaw vmid_noise;              // V^2/Hz, V^2
    NoiseLaw pump_noise;              // A^2/Hz, A^2
    NoiseLaw ibias_noise;             // 1/Hz, 1
    // Edge time of the reference buffer, one launch flip-flop of the detector, the divider and
    // the output buffer
    NoiseLaw refbuf_noise, launch_noise, divider_noise, outbuf_noise;  // s^2/Hz, s^2
    double bias_pole_hz = 0;  // vcobias from vctrl to the ring, as one pole; 0 in a step run's plant
    std::vector<BiasDevice> bias_devices;  // parts of bias_noise, in file order; may be empty

    // Control range of the period lines, whose central 80% is 0.44 to 0.74 V
    static constexpr double vctrl_min = 0.4025;
    static constexpr double vctrl_max = 0.7775;

    double period(int band_code, double vctrl) const;
    double frequency(int band_code, double vctrl) const { return 1.0 / period(band_code, vctrl); }
    double kvco(int band_code, double vctrl) const;  // Hz/V
    double vctrl_for(int band_code, double hz) const;
    int nearest_band(double hz) const;  // band nearest hz at vmid
    double hold_leak_a() const { return leak_a + leak_filter_a + leak_vmon_a + leak_vcobias_a; }  // into vctrl
    double level_hz(int level) const { return (lowest_ndiv + level) * reference_hz; }
};

// Keys a plant must hold. Runs without noise (the step and relock runs) may leave the noise keys
// and vcobias.pole_hz out, and read the pole where it is given. The loop analysis needs the band
// lines, the pump lines, the filter, vmid_v and vcobias.pole_hz, and reads every other group of
// keys only where the file gives it.
enum class PlantKeys { all, without_noise, loop };

// Throws std::runtime_error naming the file, the line or the missing key. Every plant may leave
// out the bias devices (noise.bias.device.NAME.a2 and .a3).
Plant read_plant(const std::string &path, PlantKeys keys);
inline Plant read_plant(const std::string &path, bool with_noise = true) {
    return read_plant(path, with_noise ? PlantKeys::all : PlantKeys::without_noise);
}

// Scales every band's frequency by factor, as a drift or a changed die would
void scale_frequency(Plant &plant, double factor);

}  // namespace rintile
