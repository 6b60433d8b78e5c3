#include "filter.hpp"

#include <cmath>

namespace rintile {

namespace {

// (exp(lambda t) - 1) / lambda, which is t at lambda = 0
double phi(double lambda, double t) {
    double x = lambda * t;
    if (std::abs(x) < 1e-12) return t * (1 + 0.5 * x);
    return std::expm1(x) / lambda;
}

}  // namespace

// x' = A x + b with x = (vctrl, mid):
//   C2 vctrl' = i_source + g_s vctrl - (vctrl - mid) / R
//   C1 mid'   = (vctrl - mid) / R + i_mid
// x(t) = exp(A t) x0 + phi(A, t) b. A 2x2 function of A follows from Sylvester's formula,
// f(A) = (f(l1) (A - l2) - f(l2) (A - l1)) / (l1 - l2). The off-diagonal terms have a positive
// product, so the eigenvalues are real and never equal.
FilterState LoopFilter::advance(const FilterState &state, const FilterInput &input, double dt) const {
    if (dt <= 0) return state;
    double g = 1.0 / r_;
    double a11 = (input.slope_s - g) / c2_, a12 = g / c2_;
    double a21 = g / c1_, a22 = -g / c1_;
    double b1 = input.source_a / c2_, b2 = input.mid_source_a / c1_;

    double half_trace = 0.5 * (a11 + a22);
    double root = std::sqrt(0.25 * (a11 - a22) * (a11 - a22) + a12 * a21);
    double l1 = half_trace + root, l2 = half_trace - root;

    // f(A) y for a vector y
    auto apply = [&](double f1, double f2, double y1, double y2, double &out1, double &out2) {
        double c1 = f1 / (l1 - l2), c2 = f2 / (l1 - l2);
        out1 = c1 * ((a11 - l2) * y1 + a12 * y2) - c2 * ((a11 - l1) * y1 + a12 * y2);
        out2 = c1 * (a21 * y1 + (a22 - l2) * y2) - c2 * (a21 * y1 + (a22 - l1) * y2);
    };

    double free1, free2, forced1, forced2;
    apply(std::exp(l1 * dt), std::exp(l2 * dt), state.vctrl, state.mid, free1, free2);
    apply(phi(l1, dt), phi(l2, dt), b1, b2, forced1, forced2);
    return {free1 + forced1, free2 + forced2};
}

}  // namespace rintile
