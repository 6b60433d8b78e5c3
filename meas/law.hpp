#pragma once

#include <string>
#include <vector>

#include "table.hpp"

namespace rtmeas {

// period = a / (legs + band) + c at one control voltage
struct BandLaw {
    double a;
    double c;
    int points;
};

// period = p0 + p1 * vctrl for one band
struct BandLine {
    double p0;
    double p1;
    double vctrl;         // where the line meets the target frequency
    double kvco_hz_per_v; // there
};

struct FilterFit {
    double r_ohm;
    double c1_f;
    double c2_f;
};

struct TuningPoint {
    int band;
    double vctrl;
    double mhz;
    double period_ns;
};

struct Tuning {
    double low_mhz;      // least frequency of the first band
    double high_mhz;     // greatest frequency of the last band
    double overlap_pct;  // least overlap of adjacent bands that both reach into [floor, ceiling]
    double kvco_mhz_per_v;
    double worst_linearity_pct;  // of the period over vctrl from lo to hi
    int worst_band;
    int band;            // the band that meets the target nearest the centre voltage
    double vctrl;
};

BandLaw band_law(const Table& points, double vctrl, int legs);
int band_for(const BandLaw& low, const BandLaw& high, int legs, double target_hz, int bands);
std::vector<BandLine> band_lines(const BandLaw& low, double v_low, const BandLaw& high, double v_high, int legs,
                                 int bands);
BandLine line_through(double v_low, double hz_low, double v_high, double hz_high, double target_hz);
double relative_slope(double low, double high, double span);
FilterFit filter_fit(double g_low, double b_low, double f_low, double g_high, double b_high, double f_high);
Tuning tuning(const std::vector<TuningPoint>& points, double floor_mhz, double ceiling_mhz, double target_mhz,
              double centre, double lo, double hi);
std::vector<double> law_estimate(const std::vector<TuningPoint>& first, int first_band,
                                 const std::vector<TuningPoint>& last, int last_band, int legs, int band);

}  // namespace rtmeas
