#pragma once

namespace rintile {

// Current into vctrl (source_a + slope_s * vctrl) and into the C1 node
struct FilterInput {
    double source_a = 0;
    double slope_s = 0;
    double mid_source_a = 0;
};

struct FilterState {
    double vctrl = 0;  // on C2
    double mid = 0;    // C1 node behind the zero resistor
};

class LoopFilter {
public:
    LoopFilter(double r_ohm, double c1_f, double c2_f) : r_(r_ohm), c1_(c1_f), c2_(c2_f) {}

    // State after dt of a constant input, exact for the two-pole network.
    FilterState advance(const FilterState &state, const FilterInput &input, double dt) const;

private:
    double r_, c1_, c2_;
};

}  // namespace rintile
