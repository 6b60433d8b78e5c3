#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "law.hpp"
#include "measure.hpp"
#include "noise.hpp"
#include "table.hpp"

using namespace rtmeas;

namespace {

int failures = 0;
std::string cases;

// CHECKS
void check(bool passed, const char* text, const char* file, int line)
{
    if (passed)
        return;
    std::fprintf(stderr, "%s:%d: check failed: %s\n", file, line, text);
    ++failures;
}

void check_near(double actual, double expected, double tolerance, const char* text, const char* file, int line)
{
    if (std::fabs(actual - expected) <= tolerance)
        return;
    std::fprintf(stderr, "%s:%d: %s is %.15g, expected %.15g within %.3g\n", file, line, text, actual, expected,
                 tolerance);
    ++failures;
}

void check_fails(const std::function<void()>& body, Failure failure, const std::string& fragment, const char* text,
                 const char* file, int line)
{
    try {
        body();
    } catch (const Error& error) {
        const std::string message = error.what();
        if (error.failure() != failure)
            std::fprintf(stderr, "%s:%d: %s failed with the wrong kind: %s\n", file, line, text, message.c_str());
        else if (message.find(fragment) == std::string::npos)
            std::fprintf(stderr, "%s:%d: %s failed without '%s': %s\n", file, line, text, fragment.c_str(),
                         message.c_str());
        else
            return;
        ++failures;
        return;
    }
    std::fprintf(stderr, "%s:%d: %s did not fail\n", file, line, text);
    ++failures;
}

#define CHECK(condition) check((condition), #condition, __FILE__, __LINE__)
#define CHECK_NEAR(actual, expected, tolerance) check_near((actual), (expected), (tolerance), #actual, __FILE__, __LINE__)
#define CHECK_FAILS(expression, failure, fragment) \
    check_fails([&] { (void)(expression); }, (failure), (fragment), #expression, __FILE__, __LINE__)

constexpr double ns = 1e-9;
constexpr double ps = 1e-12;
constexpr double exact = 1e-18;  // crossings of a piecewise-linear wave are exact up to rounding

// WAVEFORMS
// Piecewise-linear clock between low and high that toggles at each crossing
// (given in ns) with a 0.4 ns ramp centred on it. Each ramp holds one inner
// sample so that the crossing falls between two samples.
Signal clock(const std::string& name, const std::vector<double>& crossings_ns, bool start_high = false,
             double low = 0.0, double high = 1.8)
{
    Signal signal{"memory", name, {}, {}};
    double level = start_high ? high : low;
    auto add = [&](double time, double value) {
        signal.time.push_back(time);
        signal.value.push_back(value);
    };

    add(0.0, level);
    for (double crossing : crossings_ns) {
        const double start = (crossing - 0.2) * ns;
        const double end = (crossing + 0.2) * ns;
        const double next = level == low ? high : low;
        add(start, level);
        add(start + 0.3 * (end - start), level + 0.3 * (next - level));
        add(end, next);
        level = next;
    }
    add(signal.time.back() + 5 * ns, level);
    return signal;
}

Signal inverted(Signal signal)
{
    for (double& value : signal.value)
        value = 1.8 - value;
    return signal;
}

// Reference edges every 10 ns from 5 ns, feedback rising edges moved by the
// given errors and feedback falling edges 1 ns late.
void phase_pair(const std::vector<double>& errors_ps, Signal& reference, Signal& feedback)
{
    std::vector<double> reference_crossings;
    std::vector<double> feedback_crossings;
    for (std::size_t i = 0; i < errors_ps.size(); ++i) {
        const double rise = 5.0 + 10.0 * i;
        reference_crossings.insert(reference_crossings.end(), {rise, rise + 5.0});
        feedback_crossings.insert(feedback_crossings.end(), {rise + errors_ps[i] * 1e-3, rise + 6.0});
    }
    reference = clock("v(ref)", reference_crossings);
    feedback = clock("v(fb)", feedback_crossings);
}

Phase phase_of(const std::vector<double>& errors_ps)
{
    Signal reference;
    Signal feedback;
    phase_pair(errors_ps, reference, feedback);
    return phase(reference, feedback, Window{});
}

Table parse(const std::string& text)
{
    std::istringstream in(text);
    return parse_table(in, "memory");
}

Table line_table(const std::vector<double>& x, const std::vector<double>& y)
{
    std::ostringstream text;
    text.precision(17);
    text << "x y\n";
    for (std::size_t i = 0; i < x.size(); ++i)
        text << x[i] << ' ' << y[i] << '\n';
    return parse(text.str());
}

// The clock of cases/clock.txt: rising every 10 ns, high for 3, 5, 2, 6 and 4 ns.
Signal test_clock()
{
    return clock("v(clk)", {1.5, 4.5, 11.5, 16.5, 21.5, 23.5, 31.5, 37.5, 41.5, 45.5});
}

Window window(double from_ns, double to_ns)
{
    return Window{from_ns * ns, to_ns * ns};
}

// READER
void test_reader()
{
    const Table table = parse(
        " time            v(a)            v(b)           \r\n"
        " 0.00000000e+00  0.00000000e+00  1.80000000e+00 \r\n"
        "\t1.0e-9\t+0.9\t-2.5E-1\n"
        "\n"
        " 2.00000000e-09  1.80000000e+00  1e-320 \n");
    CHECK(table.header_line == 1);
    CHECK((table.names == std::vector<std::string>{"time", "v(a)", "v(b)"}));
    CHECK(table.rows() == 3);
    CHECK((table.lines == std::vector<int>{2, 3, 5}));
    CHECK(table.columns[1][1] == 0.9);
    CHECK(table.columns[2][1] == -0.25);
    CHECK(table.columns[0][2] == 2e-9);
    CHECK(table.columns[2][2] >= 0.0 && table.columns[2][2] < 1e-300);

    CHECK(table.find("v(b)") == 2);
    CHECK(table.find("V(B)") == 2);
    CHECK_FAILS(table.find("v(c)"), Failure::input, "memory:1: no signal 'v(c)' in the header (time, v(a), v(b))");

    const Table commented = parse("# generated\n#\ntime v(a)\n0 1\n");
    CHECK(commented.header_line == 3);
    CHECK(commented.lines.front() == 4);

    const Signal a = signal(table, "v(a)");
    CHECK(a.name == "v(a)");
    CHECK(a.file == "memory");
    CHECK((a.time == std::vector<double>{0.0, 1e-9, 2e-9}));
    CHECK((a.value == std::vector<double>{0.0, 0.9, 1.8}));

    CHECK_FAILS(parse(""), Failure::input, "memory:1: file is empty");
    CHECK_FAILS(parse("\n  \n"), Failure::input, "memory:1: file is empty");
    CHECK_FAILS(parse("# only a note\n"), Failure::input, "memory:1: no header line");
    CHECK_FAILS(parse("  \n0 1\n"), Failure::input, "memory:1: header line is blank");
    CHECK_FAILS(parse("0 1\n1e-9 2\n"), Failure::input, "memory:1: header line holds numbers");
    CHECK_FAILS(parse("time v(a)\n\n"), Failure::input, "memory:1: no data rows");
    CHECK_FAILS(parse("time v(a)\n0 1\n1e-9\n"), Failure::input, "memory:3: row has 1 fields, the header names 2");
    CHECK_FAILS(parse("time v(a)\n0 1\n1e-9 1 2\n"), Failure::input, "memory:3: row has 3 fields");
    CHECK_FAILS(parse("time v(a)\n0 1\n1e-9 0.9x\n"), Failure::input, "memory:3: field 2 ('0.9x')");
    CHECK_FAILS(parse("time v(a)\n0 1\n1e-9 1.5.3\n"), Failure::input, "memory:3: field 2");
    CHECK_FAILS(parse("time v(a)\n0 1\n1e-9 +-1\n"), Failure::input, "memory:3: field 2");
    CHECK_FAILS(parse("time v(a)\n0 1,5\n"), Failure::input, "memory:2: field 2");
    CHECK_FAILS(parse("time v(a)\n0 nan\n"), Failure::input, "memory:2: field 2 ('nan') is not a finite number");
    CHECK_FAILS(parse("time v(a)\n0 -inf\n"), Failure::input, "memory:2: field 2");
    CHECK_FAILS(parse("time v(a)\n0 1e999\n"), Failure::input, "memory:2: field 2");
    CHECK_FAILS(parse("time v(a)\n#1 2\n"), Failure::input, "memory:2: field 1 ('#1')");

    const Table backwards = parse("time v(a)\n0 0\n2e-9 1\n1e-9 0\n");
    CHECK_FAILS(signal(backwards, "v(a)"), Failure::input, "memory:4: scale 'time' steps back");
    CHECK_FAILS(signal(backwards, "v(z)"), Failure::input, "memory:1: no signal 'v(z)'");

    CHECK_FAILS(read_table(cases + "/missing.txt"), Failure::input, "missing.txt: no such file");
    CHECK_FAILS(read_table(cases + "/bad_field.txt"), Failure::input, "bad_field.txt:4: field 2 ('0.9x')");
    CHECK_FAILS(read_table(cases + "/bad_columns.txt"), Failure::input, "bad_columns.txt:4: row has 2 fields");
    CHECK_FAILS(read_table(cases + "/empty.txt"), Failure::input, "empty.txt:1: file is empty");

    CHECK(parse_number("1.5e-9") == 1.5e-9);
    CHECK(parse_number("+2") == 2.0);
    CHECK(!parse_number(""));
    CHECK(!parse_number("+"));
    CHECK(!parse_number("1e"));
    CHECK(!parse_number("inf"));
}

// CROSSINGS
void test_crossings()
{
    const Signal clk = test_clock();
    const auto found = crossings(clk, 0.9);
    CHECK(found.size() == 10);
    for (std::size_t i = 0; i < found.size(); ++i)
        CHECK(found[i].edge == (i % 2 == 0 ? Edge::rising : Edge::falling));
    CHECK_NEAR(found[0].time, 1.5 * ns, exact);
    CHECK_NEAR(found[5].time, 23.5 * ns, exact);

    // rising and falling kept apart
    const auto rising = edges(clk, Edge::rising, Window{});
    const auto falling = edges(clk, Edge::falling, Window{});
    CHECK(rising.size() == 5 && falling.size() == 5);
    CHECK_NEAR(rising[1], 11.5 * ns, exact);
    CHECK_NEAR(falling[1], 16.5 * ns, exact);

    // level moves the crossing along the ramp, one way for each edge
    const auto low_rising = edges(clk, Edge::rising, Window{}, 0.45);
    const auto low_falling = edges(clk, Edge::falling, Window{}, 0.45);
    CHECK_NEAR(low_rising[0], 1.4 * ns, exact);
    CHECK_NEAR(low_falling[0], 4.6 * ns, exact);

    // window
    const auto inside = edges(clk, Edge::rising, window(10, 31.5));
    CHECK(inside.size() == 3);
    CHECK_NEAR(inside.back(), 31.5 * ns, exact);

    // samples on the level
    Signal touch{"memory", "v(t)", {0, 1, 2, 3, 4, 5, 6}, {0, 1, 2, 1, 2, 1, 0}};
    const auto passes = crossings(touch, 1.0);
    CHECK(passes.size() == 2);
    CHECK(passes[0].edge == Edge::rising && passes[0].time == 1.0);
    CHECK(passes[1].edge == Edge::falling && passes[1].time == 5.0);
    Signal flat_top{"memory", "v(t)", {0, 1, 2, 3}, {0, 1, 1, 2}};
    CHECK(crossings(flat_top, 1.0).size() == 1);
    CHECK(crossings(flat_top, 1.0).front().time == 1.0);

    // midway level over the window only
    CHECK_NEAR(midway_level(clk, Window{}), 0.9, 1e-15);
    const Signal shifted = clock("v(s)", {1, 5}, false, -1.0, 3.0);
    CHECK_NEAR(midway_level(shifted, Window{}), 1.0, 1e-15);
    CHECK_NEAR(midway_level(shifted, window(0, 0.5)), -1.0, 1e-15);
    CHECK_FAILS(midway_level(clk, window(100, 200)), Failure::measurement, "memory: v(clk): no samples in [1e-07, 2e-07]");
}

// FREQUENCY
void test_frequency()
{
    const Signal clk = test_clock();
    const auto result = frequency(clk, Window{});
    CHECK_NEAR(result.period_s, 10 * ns, exact);
    CHECK_NEAR(result.frequency_hz, 100e6, 1e-3);
    CHECK(result.cycles == 4);

    // inverted, so its rising edges are the irregular falling edges of clk
    const auto falling = frequency(inverted(clk), Window{});
    CHECK_NEAR(falling.period_s, 10.25 * ns, exact);
    CHECK(falling.cycles == 4);

    // negative-going signal, same edges
    const auto negative = frequency(clock("v(n)", {1.5, 4.5, 11.5, 16.5, 21.5, 23.5}, false, -1.8, 0.0), Window{});
    CHECK_NEAR(negative.period_s, 10 * ns, exact);
    CHECK(negative.cycles == 2);

    // window, with one period longer than the others outside it
    const Signal stretched = clock("v(c)", {1, 5, 11, 15, 21, 25, 31, 35, 51, 55});
    CHECK_NEAR(frequency(stretched, Window{}).period_s, 12.5 * ns, exact);
    const auto windowed = frequency(stretched, window(0, 40));
    CHECK_NEAR(windowed.period_s, 10 * ns, exact);
    CHECK(windowed.cycles == 3);

    CHECK_FAILS(frequency(clk, window(0, 5)), Failure::measurement, "v(clk): 1 rising edge in [0, 5e-09] at level 0.9, need 2");
    CHECK_FAILS(frequency(clk, window(2, 11)), Failure::measurement, "0 rising edges in [2e-09, 1.1e-08]");
}

// DUTY
void test_duty()
{
    const Signal clk = test_clock();
    const auto result = duty(clk, Window{});
    CHECK_NEAR(result.duty_pct, 40.0, 1e-9);
    CHECK(result.cycles == 4);

    // inverted: low time of clk over the falling-edge periods
    const double expected = 100.0 * (7.0 / 12 + 5.0 / 7 + 8.0 / 14 + 4.0 / 8) / 4;
    CHECK_NEAR(duty(inverted(clk), Window{}).duty_pct, expected, 1e-9);

    // single cycles
    CHECK_NEAR(duty(clk, window(0, 12)).duty_pct, 30.0, 1e-9);
    CHECK(duty(clk, window(0, 12)).cycles == 1);
    CHECK_NEAR(duty(clk, window(11, 22)).duty_pct, 50.0, 1e-9);
    const Signal narrow = clock("v(n)", {1, 2, 11, 12, 21});
    CHECK_NEAR(duty(narrow, Window{}).duty_pct, 10.0, 1e-9);
    CHECK_NEAR(duty(inverted(narrow), Window{}).duty_pct, 90.0, 1e-9);

    CHECK_FAILS(duty(clk, window(0, 11)), Failure::measurement, "v(clk): no whole cycle");
}

// PHASE
void test_phase()
{
    Signal reference;
    Signal feedback;
    phase_pair({40, -60, 20, -10, 30}, reference, feedback);

    const auto result = phase(reference, feedback, Window{});
    CHECK_NEAR(result.worst_s, -60 * ps, 1e-18);
    CHECK_NEAR(result.mean_s, 4 * ps, 1e-18);
    CHECK(result.edges == 5);

    // swapped sign
    const auto swapped = phase(feedback, reference, Window{});
    CHECK_NEAR(swapped.worst_s, 60 * ps, 1e-18);
    CHECK_NEAR(swapped.mean_s, -4 * ps, 1e-18);

    // window on the reference edges
    const auto late = phase(reference, feedback, window(20, 50));
    CHECK_NEAR(late.worst_s, 30 * ps, 1e-18);
    CHECK_NEAR(late.mean_s, 40.0 / 3 * ps, 1e-18);
    CHECK(late.edges == 3);

    // worst first and last, either sign
    CHECK_NEAR(phase_of({-80, 10, 20}).worst_s, -80 * ps, 1e-18);
    CHECK_NEAR(phase_of({10, 20, -80}).worst_s, -80 * ps, 1e-18);
    CHECK_NEAR(phase_of({80, -10, -20}).worst_s, 80 * ps, 1e-18);
    CHECK_NEAR(phase_of({-10, -20, 80}).worst_s, 80 * ps, 1e-18);
    CHECK_NEAR(phase_of({50, -70}).worst_s, -70 * ps, 1e-18);
    CHECK_NEAR(phase_of({-70, 50}).worst_s, -70 * ps, 1e-18);
    CHECK_NEAR(phase_of({-50, 70}).worst_s, 70 * ps, 1e-18);
    CHECK_NEAR(phase_of({70, -50}).worst_s, 70 * ps, 1e-18);
    CHECK_NEAR(phase_of({50, -70}).mean_s, -10 * ps, 1e-18);

    // nearest feedback edge, leading or lagging
    const Signal lag3 = clock("v(lag3)", {8, 13, 18, 23, 28, 33, 38, 43, 48});
    const Signal lag7 = clock("v(lag7)", {2, 7, 12, 17, 22, 27, 32, 37, 42, 47});
    CHECK_NEAR(phase(reference, lag3, Window{}).worst_s, 3 * ns, 1e-18);
    CHECK_NEAR(phase(reference, lag3, Window{}).mean_s, 3 * ns, 1e-18);
    CHECK_NEAR(phase(reference, lag7, Window{}).worst_s, -3 * ns, 1e-18);
    CHECK_NEAR(phase(reference, lag7, Window{}).mean_s, -3 * ns, 1e-18);

    // feedback edges outside the window still pair
    const auto edge = phase(reference, lag7, window(4, 6), 0.9);
    CHECK(edge.edges == 1);
    CHECK_NEAR(edge.worst_s, -3 * ns, 1e-18);

    Signal flat{"memory", "v(dead)", {0, 50 * ns}, {0, 0}};
    CHECK_FAILS(phase(reference, flat, Window{}), Failure::measurement, "v(dead): 0 rising edges");
    CHECK_FAILS(phase(reference, feedback, window(6, 14)), Failure::measurement, "v(ref): 0 rising edges");
}

// LINEARITY
void test_linearity()
{
    const Table table = read_table(cases + "/linearity.txt");
    const double expected = 100.0 * 2.5 / 401.0;

    // deviations (1.5, 0, -2, -2, 2.5) MHz, worst last
    const auto up = linearity(table, "vctrl", "f_up", 0.2, 1.0);
    CHECK_NEAR(up.error_pct, expected, 1e-9);
    CHECK_NEAR(up.slope, 500e6, 1e-3);
    CHECK_NEAR(up.intercept, 100e6, 1e-3);
    CHECK(up.rows == 5);

    // falling line with deviations (2.5, -2, -2, 0, 1.5) MHz, worst first
    const auto down = linearity(table, "vctrl", "f_down", 0.2, 1.0);
    CHECK_NEAR(down.error_pct, expected, 1e-9);
    CHECK_NEAR(down.slope, -500e6, 1e-3);
    CHECK_NEAR(down.intercept, 700e6, 1e-3);

    // negative deviation larger than the positive one
    const std::vector<double> x{0.2, 0.4, 0.6, 0.8, 1.0};
    const std::vector<double> pattern{-1.5, 0.0, 2.0, 2.0, -2.5};
    std::vector<double> y;
    for (std::size_t i = 0; i < x.size(); ++i)
        y.push_back(100e6 + 500e6 * x[i] + 1e6 * pattern[i]);
    const auto negative = linearity(line_table(x, y), "x", "y");
    CHECK_NEAR(negative.error_pct, 100.0 * 2.5 / (597.5 - 198.5), 1e-9);
    CHECK_NEAR(negative.slope, 500e6, 1e-3);

    // exactly on a line
    const auto straight = linearity(line_table({0, 1, 2, 3}, {1, 3, 5, 7}), "x", "y");
    CHECK_NEAR(straight.error_pct, 0.0, 1e-12);
    CHECK_NEAR(straight.slope, 2.0, 1e-12);
    CHECK_NEAR(straight.intercept, 1.0, 1e-12);

    // the rows at 0 and 1.2 V are far off
    CHECK(linearity(table, "vctrl", "f_up").error_pct > 2.0);
    CHECK(linearity(table, "vctrl", "f_up").rows == 7);

    CHECK_FAILS(linearity(table, "vctrl", "f_up", 0.2, 0.5), Failure::measurement, "2 rows with 0.2 <= vctrl <= 0.5, need 3");
    CHECK_FAILS(linearity(table, "vctrl", "f_mid"), Failure::input, "no signal 'f_mid'");
    CHECK_FAILS(linearity(line_table({1, 1, 1}, {1, 2, 3}), "x", "y"), Failure::measurement, "x is constant");
    CHECK_FAILS(linearity(line_table({1, 2, 3}, {4, 4, 4}), "x", "y"), Failure::measurement, "y is constant");
}

// LEAST
void test_least()
{
    const Table table = read_table(cases + "/least.txt");

    // least in the middle column, last row, negative
    const auto whole = least(table, "vctrl_v");
    CHECK_NEAR(whole.value, -0.05, 1e-15);
    CHECK(whole.column == "xmb");
    CHECK_NEAR(whole.x, 0.9, 1e-15);
    CHECK(whole.rows == 7);

    // the window leaves out the row at 0.9 V
    const auto cut = least(table, "vctrl_v", 0.25, 0.85);
    CHECK_NEAR(cut.value, 0.09, 1e-15);
    CHECK(cut.column == "xmc");
    CHECK_NEAR(cut.x, 0.8, 1e-15);
    CHECK(cut.rows == 6);

    const auto low = least(table, "vctrl_v", 0.25, 0.65);
    CHECK_NEAR(low.value, 0.2, 1e-15);
    CHECK(low.column == "xma");
    CHECK_NEAR(low.x, 0.5, 1e-15);

    // the scale is not a measured column
    const auto single = least(table, "vctrl_v", 0.25, 0.35);
    CHECK_NEAR(single.value, 0.35, 1e-15);
    CHECK(single.column == "xmb");
    CHECK(single.rows == 1);
    const auto scale = least(parse("time x a\n0 1 5\n1 2 4\n"), "x");
    CHECK(scale.value == 4.0 && scale.column == "a" && scale.x == 2.0);
    CHECK(least(table, "v-sweep").column == "xmb");

    // least first and last, in either column
    const auto first = least(parse("x a b\n0 -3 2\n1 1 -2\n2 4 5\n"), "x");
    CHECK(first.value == -3.0 && first.column == "a" && first.x == 0.0);
    const auto last = least(parse("x a b\n0 -2 2\n1 1 -1\n2 4 -3\n"), "x");
    CHECK(last.value == -3.0 && last.column == "b" && last.x == 2.0);
    const auto swapped = least(parse("x a b\n0 2 -3\n1 -2 1\n2 5 4\n"), "x");
    CHECK(swapped.value == -3.0 && swapped.column == "b" && swapped.x == 0.0);

    // ties go to the earliest row, then the leftmost column
    const auto tie = least(parse("x a b\n0 2 1\n1 1 1\n"), "x");
    CHECK(tie.column == "b" && tie.x == 0.0);
    CHECK(least(parse("x a b\n0 1 1\n1 1 1\n"), "x").column == "a");

    CHECK_FAILS(least(table, "vctrl"), Failure::input, "no signal 'vctrl'");
    CHECK_FAILS(least(parse("x\n0\n1\n"), "x"), Failure::input, "memory:1: no columns besides the scale and x");
    CHECK_FAILS(least(parse("time x\n0 1\n"), "x"), Failure::input, "no columns besides");
    CHECK_FAILS(least(table, "vctrl_v", 1.0, 2.0), Failure::measurement, "least over vctrl_v: 0 rows with 1 <= vctrl_v <= 2");
    CHECK_FAILS(least(read_table(cases + "/bad_field.txt"), "time"), Failure::input, "bad_field.txt:4: field 2");
}

// SPREAD
void test_spread()
{
    const Table table = read_table(cases + "/spread.txt");

    // 294 to 306 about a mean of 300
    const auto inside = spread(table, "v-sweep", "i0", 0.35, 0.85);
    CHECK_NEAR(inside.spread_pct, 4.0, 1e-12);
    CHECK(inside.low == 294.0 && inside.high == 306.0);
    CHECK_NEAR(inside.mean, 300.0, 1e-12);
    CHECK(inside.rows == 5);

    // the rows at 0.3 and 0.9 V hold 400 and 200, same mean
    const auto whole = spread(table, "v-sweep", "i0");
    CHECK_NEAR(whole.spread_pct, 200.0 / 3.0, 1e-12);
    CHECK(whole.rows == 7);

    // negative values, taken against the mean's magnitude
    const auto negative = spread(table, "v-sweep", "i0_negative", 0.35, 0.85);
    CHECK_NEAR(negative.spread_pct, 4.0, 1e-12);
    CHECK_NEAR(negative.mean, -300.0, 1e-12);
    CHECK(negative.low == -306.0 && negative.high == -294.0);

    CHECK_NEAR(spread(line_table({0, 1, 2}, {5, 5, 5}), "x", "y").spread_pct, 0.0, 1e-15);

    CHECK_FAILS(spread(table, "v-sweep", "offset", 0.35, 0.85), Failure::measurement, "offset has a mean of zero");
    CHECK_FAILS(spread(line_table({0, 1}, {0, 0}), "x", "y"), Failure::measurement, "y has a mean of zero");
    CHECK_FAILS(spread(table, "v-sweep", "i0", 0.55, 0.65), Failure::measurement, "i0 over v-sweep: 1 row with 0.55 <= v-sweep <= 0.65, need 2");
    CHECK_FAILS(spread(table, "v-sweep", "i0", 1.0, 2.0), Failure::measurement, "0 rows with");
    CHECK_FAILS(spread(table, "v-sweep", "i1"), Failure::input, "no signal 'i1'");
    CHECK_FAILS(spread(table, "vctrl", "i0"), Failure::input, "no signal 'vctrl'");
}

// PULSES
void test_pulses()
{
    const Signal clk = test_clock();
    const auto result = pulses(clk, Window{});
    CHECK_NEAR(result.narrowest_high_s, 2 * ns, exact);
    CHECK_NEAR(result.narrowest_low_s, 4 * ns, exact);
    CHECK(result.pulses == 9);

    // swapped sign
    const auto swapped = pulses(inverted(clk), Window{});
    CHECK_NEAR(swapped.narrowest_high_s, 4 * ns, exact);
    CHECK_NEAR(swapped.narrowest_low_s, 2 * ns, exact);

    // narrowest first and last
    const Signal first = clock("v(a)", {1, 2, 5, 8, 13, 18});
    const auto early = pulses(first, Window{});
    CHECK_NEAR(early.narrowest_high_s, 1 * ns, exact);
    CHECK_NEAR(early.narrowest_low_s, 3 * ns, exact);
    const Signal last = clock("v(b)", {1, 6, 10, 13, 15, 16});
    const auto late = pulses(last, Window{});
    CHECK_NEAR(late.narrowest_high_s, 1 * ns, exact);
    CHECK_NEAR(late.narrowest_low_s, 2 * ns, exact);

    // a pulse cut by the window is not complete
    const auto cut = pulses(last, window(0, 15.5));
    CHECK_NEAR(cut.narrowest_high_s, 3 * ns, exact);
    CHECK(cut.pulses == 4);

    // level
    const auto wide = pulses(clk, Window{}, 0.45);
    CHECK_NEAR(wide.narrowest_high_s, 2.2 * ns, exact);
    CHECK_NEAR(wide.narrowest_low_s, 3.8 * ns, exact);

    CHECK_FAILS(pulses(clk, window(0, 5)), Failure::measurement, "1 complete high and 0 complete low pulses");
}

// NGSPICE
void test_ngspice()
{
    const Table table = read_table(cases + "/ngspice_rc.txt");
    CHECK((table.names == std::vector<std::string>{"time", "v(a)", "v(b)"}));
    CHECK(table.rows() > 100);
    CHECK(table.columns[0].front() == 0.0);
    CHECK_NEAR(table.columns[0].back(), 30 * ns, 1e-20);

    const Signal a = signal(table, "v(a)");
    const Signal b = signal(table, "v(b)");
    const auto clock = frequency(a, Window{});
    CHECK_NEAR(clock.frequency_hz, 100e6, 10.0);
    CHECK(clock.cycles == 2);
    CHECK_NEAR(duty(a, Window{}).duty_pct, 50.0, 1e-3);
    CHECK_NEAR(edges(a, Edge::rising, Window{}).front(), 1.1 * ns, 1 * ps);

    // 50 % delay of a 0.2 ns ramp through 1 kOhm and 0.5 pF is 349.9 ps
    const auto delay = phase(a, b, Window{});
    CHECK_NEAR(delay.mean_s, 349.9 * ps, 3 * ps);
    CHECK_NEAR(delay.worst_s, 349.9 * ps, 3 * ps);
    CHECK(delay.edges == 3);
}


// NOISE FITS
// Densities of white + flicker/f at 5 points a decade, which the fit must return exactly
Table noise_plot(const std::vector<std::pair<std::string, std::pair<double, double>>>& devices)
{
    std::ostringstream text;
    text.precision(17);
    text << "frequency";
    for (const auto& device : devices)
        text << ' ' << device.first;
    text << '\n';
    for (int k = 0; k <= 25; ++k) {
        const double f = std::pow(10.0, 3 + k / 5.0);
        text << f;
        for (const auto& device : devices)
            text << ' ' << std::sqrt(device.second.first + device.second.second / f);
        text << '\n';
    }
    return parse(text.str());
}

void test_noise_fit()
{
    const Table plot = noise_plot({{"onoise_spectrum", {4e-16, 2e-12}}, {"flicker", {0.0, 3e-12}}});
    const auto both = fit_noise(plot.columns[0], plot.columns[1], 1e3, 1e6, "both");
    CHECK_NEAR(both.white / 4e-16, 1.0, 1e-9);
    CHECK_NEAR(both.flicker / 2e-12, 1.0, 1e-9);
    CHECK(both.rows == 16);

    // a term that comes out negative is dropped
    const auto flicker = fit_noise(plot.columns[0], plot.columns[2], 1e3, 1e8, "flicker");
    CHECK(flicker.white >= 0.0 && flicker.white < 1e-30);
    CHECK_NEAR(flicker.flicker / 3e-12, 1.0, 1e-9);

    CHECK_FAILS(fit_noise(plot.columns[0], plot.columns[1], 1e3, 1.5e3, "narrow"), Failure::measurement,
                "narrow: 1 positive points");

    // the generator and the unkept device are left out, the all-zero device gives no line
    const Table held = noise_plot({{"onoise_n.x1.m", {1e-16, 4e-13}},
                                   {"onoise_n.x1.m_id", {5e-17, 0.0}},
                                   {"onoise_n.x2.m", {2e-16, 1e-13}},
                                   {"onoise_n.x1.z", {0.0, 0.0}},
                                   {"onoise_n.y.m", {3e-16, 0.0}}});
    const auto devices = device_noise(held, {"n.x"}, 1e3, 100e6);
    CHECK(devices.size() == 2);
    CHECK(devices.size() == 2 && devices[0].name == "n.x1.m" && devices[1].name == "n.x2.m");
    if (devices.size() == 2) {
        CHECK_NEAR(devices[0].white / 1e-16, 1.0, 1e-9);
        CHECK_NEAR(devices[0].flicker / 4e-13, 1.0, 1e-9);
        CHECK_NEAR(devices[1].white / 2e-16, 1.0, 1e-9);
        CHECK_NEAR(devices[1].flicker / 1e-13, 1.0, 1e-9);
    }
    CHECK_FAILS(device_noise(held, {"p."}, 1e3, 1e6), Failure::input, "no device column");

    CHECK_NEAR(phase_noise_dbc(100, 1e8, 1e6), -100.0, 1e-9);
    CHECK_NEAR(phase_noise_dbc(200, 0, 1e6), -100.0, 1e-9);
}

void test_bias_noise()
{
    const Table plot = read_noise_table(cases + "/noise_plot.txt");
    CHECK(plot.names.back() == "onoise_r.xbias.xr1.rrppd_rh 1");
    const std::vector<std::pair<std::string, std::string>> names{
        {"xbias.xm1", "xmn"}, {"xbias.xm2", "xmd"}, {"xbias.xr1", "xr"}, {"xring.xs1", "ring.xs1"}};
    const auto bias = bias_noise(names, plot, "xbias", 1e3, 1e6, 1e-9);
    CHECK(bias.devices.size() == 4);
    if (bias.devices.size() == 4) {
        CHECK(bias.devices[0].name == "xmn" && bias.devices[3].name == "ring.xs1");
        CHECK_NEAR(bias.devices[0].white, 400, 1e-6);
        CHECK_NEAR(bias.devices[0].flicker, 2e6, 1e-3);
        CHECK(bias.devices[1].white == 0.0 && bias.devices[1].flicker == 0.0);
        CHECK_NEAR(bias.devices[2].white, 100, 1e-6);
        CHECK_NEAR(bias.devices[3].flicker, 1e6, 1e-3);
    }
    CHECK_NEAR(bias.total.white, 750, 1e-6);
    CHECK_NEAR(bias.total.flicker, 3.3e6, 1e-3);

    // two instances of one name add in power
    const auto merged = bias_noise({{"xbias.xm1", "pair"}, {"xbias.xm2", "dummy"}, {"xbias.xr1", "pair"}}, plot,
                                   "xbias", 1e3, 1e6, 1e-9);
    CHECK(merged.devices.size() == 2 && merged.devices[0].name == "pair");
    if (!merged.devices.empty())
        CHECK_NEAR(merged.devices[0].white, 500, 1e-6);

    CHECK_FAILS(bias_noise({{"xbias.xm1", "xmn"}}, plot, "xbias", 1e3, 1e6, 1), Failure::input,
                "no name for xbias.xm2");
    CHECK_FAILS(bias_noise(names, read_noise_table(cases + "/noise_total_off.txt"), "xbias", 1e3, 1e6, 1),
                Failure::measurement, "noise_total_off.txt:9: devices give");
    CHECK_FAILS(read_noise_table(cases + "/noise_garbled.txt"), Failure::input, "noise_garbled.txt:3: field 2");
    CHECK_FAILS(read_noise_table(cases + "/linearity.txt"), Failure::input, "begins no noise vector");
}

// KICKS
// Clock with a 50% duty cycle and rising edges at the given times (ns)
Signal edge_clock(const std::string& name, const std::vector<double>& rising_ns, double half_ns)
{
    std::vector<double> crossings_ns;
    for (double rise : rising_ns)
        crossings_ns.insert(crossings_ns.end(), {rise, rise + half_ns});
    return clock(name, crossings_ns);
}

void test_sensitivity()
{
    // base at 2 ns, runs stepped to 1.9 and 2.1 ns, and a base that speeds up to 1.98 ns halfway
    auto run = [](double first_ns, double second_ns) {
        std::vector<double> rising;
        double t = 1.0;
        for (int i = 0; i < 40; ++i, t += (t < 40 ? first_ns : second_ns))
            rising.push_back(t);
        return edge_clock("v(tap)", rising, 0.8);
    };
    const Signal base = run(2.0, 2.0);
    const Window window{2.5 * ns, 36.5 * ns};
    const auto result = step_sensitivity(base, {run(1.9, 1.9), run(2.1, 2.1)}, window, 2e-3, 0.9);
    CHECK_NEAR(result.period_s, 2.0 * ns, 1e-20);
    CHECK_NEAR(result.drift_pct, 0, 1e-9);
    CHECK(result.hz_per_v.size() == 2);
    if (result.hz_per_v.size() == 2) {
        CHECK_NEAR(result.hz_per_v[0], (1 / (1.9 * ns) - 1 / (2.0 * ns)) / 2e-3, 1.0);
        CHECK_NEAR(result.hz_per_v[1], (1 / (2.1 * ns) - 1 / (2.0 * ns)) / 2e-3, 1.0);
    }

    // the base and a stepped run swapped give the opposite sign
    const auto swapped = step_sensitivity(run(1.9, 1.9), {base}, window, 2e-3, 0.9);
    CHECK_NEAR(swapped.hz_per_v.at(0), -(1 / (1.9 * ns) - 1 / (2.0 * ns)) / 2e-3, 1.0);

    // a base still moving shows its drift
    const auto moving = step_sensitivity(run(2.0, 1.98), {base}, {20.5 * ns, 60.5 * ns}, 2e-3, 0.9);
    CHECK(moving.drift_pct > 0.5 && moving.drift_pct < 1.5);

    CHECK_FAILS(step_sensitivity(base, {}, window, 2e-3, 0.9), Failure::input, "no stepped run");
    CHECK_FAILS(step_sensitivity(base, {base}, window, 0, 0.9), Failure::input, "the step is zero");
    CHECK_FAILS(step_sensitivity(base, {base}, {36.5 * ns, 2.5 * ns}, 2e-3, 0.9), Failure::input,
                "ends before it starts");
    CHECK_FAILS(step_sensitivity(base, {base}, {2.5 * ns, 3.5 * ns}, 2e-3, 0.9), Failure::measurement, "");
}

// One cycle of 4 ns from 10 ns in 40 samples, a ramp over the whole cycle or flat for its first
// half and a ramp after. The samples sit exactly on the cycle's ends.
Signal cycle_wave(bool half)
{
    Signal wave{"memory", "v(tap)", {}, {}};
    for (int i = 0; i <= 40; ++i) {
        wave.time.push_back(10 * ns + 4 * ns * (i / 40.0));
        wave.value.push_back(!half ? i / 40.0 : i <= 20 ? 0.0 : (i - 20) / 20.0);
    }
    return wave;
}

void test_kicks()
{
    // A ramp over the whole cycle spreads five kicks evenly at phases 0.1 to 0.9, and each next
    // kick is the one 0.4 of a cycle on, 1.4 periods later.
    const Signal ramp = cycle_wave(false);
    const auto even = place_kicks(ramp, 10 * ns, 4 * ns, 1 * ns, 3 * ns, 5);
    CHECK(even.size() == 5);
    for (std::size_t k = 0; k < even.size() && k < 5; ++k)
        CHECK_NEAR(even[k], (5.4 + 5.6 * k) * ns, 1e-17);

    // Half of the density follows the slope, so three of four kicks fall in the ramp, at
    // phases 0.25, 0.5833, 0.75 and 0.9167, taken in the order 0, 1, 3, 2.
    const auto placed = place_kicks(cycle_wave(true), 10 * ns, 4 * ns, 10 * ns, 20 * ns, 4);
    const double period = 4 * ns;
    const std::vector<double> expected{23 * ns, 23 * ns + 4.0 / 3 * period, 23 * ns + 8.0 / 3 * period,
                                       23 * ns + (8.0 / 3 + 11.0 / 6) * period};
    CHECK(placed.size() == 4);
    for (std::size_t k = 0; k < placed.size() && k < 4; ++k)
        CHECK_NEAR(placed[k], expected[k], 1e-17);

    CHECK_FAILS(place_kicks(ramp, 10 * ns, 1 * ns, 0, 0, 4), Failure::measurement, "11 samples");
    Signal flat = ramp;
    std::fill(flat.value.begin(), flat.value.end(), 0.5);
    CHECK_FAILS(place_kicks(flat, 10 * ns, 4 * ns, 0, 0, 4), Failure::measurement, "flat");
}

void test_isf()
{
    // Rising edges every 2 ns from 1 ns. Kick k falls at phase[k] of the cycle after edge 3 + 3k
    // and moves every later edge of the plus run earlier by advance[k], and of the minus run later.
    const std::vector<double> phase{0.1, 0.4, 0.75};
    const std::vector<double> advance_ps{3.0, -5.0, 1.0};
    std::vector<double> kicks;
    for (std::size_t k = 0; k < phase.size(); ++k)
        kicks.push_back((1 + 2 * (3 + 3 * k) + 2 * phase[k]) * ns);
    auto run = [&](const std::string& name, double sign) {
        std::vector<double> crossings_ns;
        for (int n = 0; n < 16; ++n) {
            for (double edge : {1.0 + 2 * n, 2.0 + 2 * n}) {
                double moved = edge;
                for (std::size_t k = 0; k < kicks.size(); ++k)
                    if (edge * ns > kicks[k])
                        moved -= sign * advance_ps[k] * 1e-3;
                crossings_ns.push_back(moved);
            }
        }
        return clock(name, crossings_ns);
    };
    const std::vector<Signal> plus{run("v(out)", 1.0)};
    const std::vector<Signal> minus{run("v(out)", -1.0)};
    const auto result = impulse_sensitivity(kicks, plus, minus, 2 * ns, 30 * ns, 0.9);
    CHECK(result.size() == 3);
    for (std::size_t k = 0; k < result.size() && k < 3; ++k) {
        CHECK_NEAR(result[k].phase, phase[k], 1e-9);
        CHECK_NEAR(result[k].advance_s, advance_ps[k] * ps, 1e-18);
        CHECK_NEAR(result[k].spread_s, 0.0, 1e-18);
    }

    // the runs must hold the same edges
    std::vector<Signal> short_minus{run("v(out)", -1.0)};
    short_minus[0].time.resize(short_minus[0].time.size() - 4);
    short_minus[0].value.resize(short_minus[0].value.size() - 4);
    CHECK_FAILS(impulse_sensitivity(kicks, plus, short_minus, 2 * ns, 30 * ns, 0.9), Failure::measurement,
                "the runs differ in their count");
    CHECK_FAILS(impulse_sensitivity({0.5 * ns}, plus, minus, 2 * ns, 30 * ns, 0.9), Failure::measurement,
                "holds 0 edges");
}

void test_held_points()
{
    Signal wave{"memory", "v(a)", {}, {}};
    for (int i = 0; i <= 20; ++i) {
        wave.time.push_back(i * ns);
        wave.value.push_back(i % 2 ? 2.0 : 0.0);
    }
    CHECK_NEAR(value_at(wave, 0.25 * ns), 0.5, 1e-12);
    CHECK_NEAR(value_at(wave, 1.25 * ns), 1.5, 1e-12);
    CHECK_FAILS(value_at(wave, 20.5 * ns), Failure::measurement, "outside the waveform");

    // trapezoids of a triangle wave average to half its swing, and the weights follow the steps
    CHECK_NEAR(cycle_mean(wave, 2 * ns, 14 * ns), 1.0, 1e-12);
    Signal uneven{"memory", "v(b)", {0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 20}, {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 9}};
    CHECK_NEAR(cycle_mean(uneven, 0.5, 20), 0.5 * 9 * 9 / 20.0, 1e-12);
    CHECK_FAILS(cycle_mean(wave, 2 * ns, 8 * ns), Failure::measurement, "6 samples");
}

void test_ring_noise()
{
    // weights 0.3, 0.25 and 0.45 from the gaps between the phases 0.1, 0.2 and 0.6
    const std::vector<Kick> kicks{{0, 0.6, 2 * ps, 0}, {1, 0.1, -1 * ps, 0}, {2, 0.2, 3 * ps, 0}};
    const std::vector<double> weight{0.45, 0.3, 0.25};
    const std::vector<double> caps{200e-15, 100e-15, 300e-15};
    const std::vector<std::vector<DeviceNoise>> devices{
        {{"m1", 1e-16, 4e-12}, {"m2", 2e-16, 1e-12}}, {{"m1", 3e-16, 4e-12}}, {{"m2", 1e-16, 9e-12}}};
    const double f0 = 600e6;
    const double q = 5e-15;
    const auto result = ring_noise(kicks, caps, devices, f0, q, 5, 1.2);

    double a2 = 0.0;
    double m1 = 0.0;
    double m2 = 0.0;
    double c = 0.0;
    const std::vector<double> white{3e-16, 3e-16, 1e-16};
    const std::vector<double> flicker_m1{4e-12, 4e-12, 0.0};
    const std::vector<double> flicker_m2{1e-12, 0.0, 9e-12};
    for (int k = 0; k < 3; ++k) {
        const double r = kicks[k].advance_s / q;
        a2 += weight[k] * r * r * white[k];
        m1 += weight[k] * r * std::sqrt(flicker_m1[k]);
        m2 += weight[k] * r * std::sqrt(flicker_m2[k]);
        c += weight[k] * caps[k];
    }
    const double scale = 5 * f0 * f0;
    CHECK_NEAR(result.a2 / (a2 * scale), 1.0, 1e-12);
    CHECK_NEAR(result.a3 / ((m1 * m1 + m2 * m2) * scale), 1.0, 1e-12);
    CHECK_NEAR(result.q_max, c * 1.2, 1e-27);
    double dc = 0.0;
    double rms = 0.0;
    for (int k = 0; k < 3; ++k) {
        const double gamma = 2 * 3.14159265358979 * f0 * kicks[k].advance_s * c * 1.2 / q;
        dc += weight[k] * gamma;
        rms += weight[k] * gamma * gamma;
    }
    CHECK_NEAR(result.gamma_dc, dc, 1e-12);
    CHECK_NEAR(result.gamma_rms, std::sqrt(rms), 1e-12);

    // flicker of opposite sensitivities cancels before it is squared, white noise does not
    const auto cancel = ring_noise({{0, 0.25, 1 * ps, 0}, {1, 0.75, -1 * ps, 0}}, {1e-13, 1e-13},
                                   {{{"m", 1e-16, 1e-12}}, {{"m", 1e-16, 1e-12}}}, f0, q, 5, 1.2);
    CHECK_NEAR(cancel.a3, 0.0, 1e-30);
    CHECK(cancel.a2 > 0.0);
    CHECK_NEAR(cancel.gamma_dc, 0.0, 1e-12);

    CHECK_FAILS(ring_noise(kicks, {1e-13}, devices, f0, q, 5, 1.2), Failure::input, "one of each");
}

// EDGE NOISE
void test_edges()
{
    // A flat node spreads its kicks evenly. A ramp from 4 to 6 ns takes half the density, so
    // the steps land at 0, 4.167, 5, 5.833 and 10 ns.
    Signal flat{"memory", "v(a)", {0, 10 * ns}, {0.6, 0.6}};
    Signal ramp{"memory", "v(b)", {0, 4 * ns, 6 * ns, 10 * ns}, {0, 0, 1.2, 1.2}};
    const auto kicks = place_edge_kicks({flat, ramp}, 0, 10 * ns, 4);
    CHECK(kicks.size() == 8);
    if (kicks.size() == 8) {
        const double flat_tau[] = {1.25, 3.75, 6.25, 8.75};
        const double ramp_tau[] = {2.5, 4.5 + 1.0 / 12, 5.5 - 1.0 / 12, 7.5};
        const double ramp_weight[] = {4 + 1.0 / 6, 5.0 / 6, 5.0 / 6, 4 + 1.0 / 6};
        for (int k = 0; k < 4; ++k) {
            CHECK(kicks[k].node == 0 && kicks[k + 4].node == 1);
            CHECK_NEAR(kicks[k].tau_s, flat_tau[k] * ns, 1e-21);
            CHECK_NEAR(kicks[k].weight_s, 2.5 * ns, 1e-21);
            CHECK_NEAR(kicks[k + 4].tau_s, ramp_tau[k] * ns, 1e-21);
            CHECK_NEAR(kicks[k + 4].weight_s, ramp_weight[k] * ns, 1e-21);
        }
    }
    CHECK_FAILS(place_edge_kicks({flat}, 2 * ns, 1 * ns, 4), Failure::input, "to > from");

    // Half the difference of the nearest rising edges, over the charge
    const Table wave = read_table(cases + "/edge_wave.txt");
    const auto delays = edge_delays({10 * ns, 20 * ns}, signal(wave, "v(out_plus)"), signal(wave, "v(out_minus)"),
                                    1e-15, 0.6);
    CHECK(delays.size() == 2);
    if (delays.size() == 2) {
        CHECK_NEAR(delays[0], 2 * ps / 1e-15, 1e-3);
        CHECK_NEAR(delays[1], -1 * ps / 1e-15, 1e-3);
    }
    CHECK_FAILS(edge_delays({10 * ns, 15 * ns}, signal(wave, "v(out_plus)"), signal(wave, "v(out_minus)"), 1e-15, 0.6),
                Failure::measurement, "no rising edge within 2.5e-09 s of 1.5e-08");

    // White: (1e-12 1e6 1e-24 + 2e-12 2.5e5 2e-24 + 1e-12 4e6 1e-24) / 2 = 3e-30 s^2 an edge. Flicker:
    // m1 at node 0 sums to 2e-18 - 1e-18, m2 at node 1 gives 6e-18.
    const std::vector<EdgeShift> shifts{{0, 1 * ps, 1000}, {0, 2 * ps, -500}, {1, 1 * ps, 2000}};
    const std::vector<std::vector<DeviceNoise>> devices{
        {{"m1", 1e-24, 4e-18}}, {{"m1", 2e-24, 1e-18}}, {{"m2", 1e-24, 9e-18}}};
    const auto noise = edge_noise(shifts, devices, 50e6);
    CHECK_NEAR(noise.white_s2hz / (2 * 3e-30 / 50e6), 1.0, 1e-12);
    CHECK_NEAR(noise.flicker_s2 / (1e-36 + 36e-36), 1.0, 1e-12);

    // the same device at another node adds in power
    const auto apart = edge_noise({{0, 1 * ps, 1000}, {1, 1 * ps, 1000}}, {{{"m", 0, 1e-18}}, {{"m", 0, 1e-18}}}, 50e6);
    CHECK_NEAR(apart.flicker_s2 / 2e-36, 1.0, 1e-12);
    CHECK_FAILS(edge_noise(shifts, {devices[0]}, 50e6), Failure::input, "one list a kick");

    // A single pole at 20 MHz, read from its phase alone
    std::vector<double> frequency;
    std::vector<double> phase;
    for (double f : {1e5, 1e6, 2e6, 5e6, 1e7, 1e9}) {
        frequency.push_back(f);
        phase.push_back(-std::atan(f / 20e6));
    }
    const auto pole = pole_fit(frequency, phase, 1e5, 1e7);
    CHECK_NEAR(pole.pole_hz, 20e6, 1e-3);
    CHECK_NEAR(pole.worst_deg, 0.0, 1e-9);
    CHECK(pole.points == 5);
    phase[2] = 0.01;
    CHECK_FAILS(pole_fit(frequency, phase, 1e5, 1e7), Failure::measurement, "is not a lag");
    CHECK_FAILS(pole_fit(frequency, phase, 3e8, 1e10), Failure::measurement, "1 points");
}

// BAND LAW
Table band_points(double a_low, double c_low, double a_high, double c_high)
{
    std::ostringstream text;
    text.precision(17);
    text << "band vctrl period_s\n";
    for (int band : {0, 4, 12, 8})
        text << band << " 0.46 " << a_low / (7 + band) + c_low << '\n';
    for (int band : {16, 20, 28, 24, 31})
        text << band << " 0.72 " << a_high / (7 + band) + c_high << '\n';
    text << "3 0.59 1e-9\n";
    return parse(text.str());
}

void test_law()
{
    const Table points = band_points(4e-8, 2e-10, 2.6e-8, 2.4e-10);
    const auto low = band_law(points, 0.46, 7);
    const auto high = band_law(points, 0.72, 7);
    CHECK_NEAR(low.a, 4e-8, 1e-20);
    CHECK_NEAR(low.c, 2e-10, 1e-20);
    CHECK_NEAR(high.a, 2.6e-8, 1e-20);
    CHECK_NEAR(high.c, 2.4e-10, 1e-20);
    CHECK(low.points == 4 && high.points == 5);

    // mean law 3.3e-8/(7 + b) + 2.2e-10 gives 1/600 MHz at b = 16.9
    CHECK(band_for(low, high, 7, 600e6, 32) == 16);
    CHECK(band_for(high, low, 7, 600e6, 32) == 16);
    CHECK(band_for(low, high, 7, 100e6, 32) == 0);
    CHECK(band_for(low, high, 7, 2e9, 32) == 31);
    CHECK_FAILS(band_law(points, 0.59, 7), Failure::measurement, "1 band points at 0.59 V, need 3");

    const auto lines = band_lines(low, 0.46, high, 0.72, 7, 32);
    CHECK(lines.size() == 32);
    const double p_low = 4e-8 / 12 + 2e-10;
    const double p_high = 2.6e-8 / 12 + 2.4e-10;
    CHECK_NEAR(lines[5].p1, (p_high - p_low) / 0.26, 1e-18);
    CHECK_NEAR(lines[5].p0 + 0.46 * lines[5].p1, p_low, 1e-20);

    // a line whose period falls with vctrl has a positive gain
    const auto rising = line_through(0.54, 560e6, 0.64, 640e6, 600e6);
    CHECK_NEAR(rising.p1, (1 / 640e6 - 1 / 560e6) / 0.1, 1e-20);
    CHECK_NEAR(rising.p0 + 0.54 * rising.p1, 1 / 560e6, 1e-22);
    CHECK_NEAR(rising.vctrl, 0.54 + (1 / 600e6 - 1 / 560e6) / rising.p1, 1e-12);
    CHECK_NEAR(rising.kvco_hz_per_v, -rising.p1 * 600e6 * 600e6, 1e-3);
    CHECK(rising.kvco_hz_per_v > 0);
    CHECK(line_through(0.54, 640e6, 0.64, 560e6, 600e6).kvco_hz_per_v < 0);

    CHECK_NEAR(relative_slope(590e6, 610e6, 0.06), 20.0 / 600 / 0.06, 1e-12);
    CHECK_NEAR(relative_slope(610e6, 590e6, 0.06), -20.0 / 600 / 0.06, 1e-12);
}

void test_filter()
{
    // Y = j w C2 + 1 / (R + 1 / (j w C1))
    const double r = 7.5e3;
    const double c1 = 60e-12;
    const double c2 = 1.8e-12;
    auto admittance = [&](double f, double& g, double& b) {
        const double w = 2 * 3.14159265358979 * f;
        const double x = -1 / (w * c1);
        g = r / (r * r + x * x);
        b = w * c2 - x / (r * r + x * x);
    };
    double g_low, b_low, g_high, b_high;
    admittance(10, g_low, b_low);
    admittance(10e6, g_high, b_high);
    const auto fit = filter_fit(g_low, b_low, 10, g_high, b_high, 10e6);
    CHECK_NEAR(fit.r_ohm / r, 1.0, 1e-6);
    CHECK_NEAR(fit.c1_f / c1, 1.0, 1e-6);
    CHECK_NEAR(fit.c2_f / c2, 1.0, 1e-4);
    CHECK_FAILS(filter_fit(g_low, b_low, 10, -g_high, b_high, 10e6), Failure::measurement, "no positive R");
}

// TUNING
std::vector<TuningPoint> staircase(const std::vector<std::vector<double>>& bands)
{
    const std::vector<double> volts{0.44, 0.49, 0.54, 0.59, 0.64, 0.69, 0.74};
    std::vector<TuningPoint> points;
    for (std::size_t b = 0; b < bands.size(); ++b)
        for (std::size_t k = 0; k < volts.size(); ++k)
            points.push_back({static_cast<int>(b), volts[k], bands[b][k], 1e3 / bands[b][k]});
    return points;
}

void test_tuning()
{
    // Periods on straight lines except one bent point, in band 1 or band 2. 600 MHz falls
    // between steps in bands 1 and 2, nearer 0.59 V in band 2.
    auto line = [](double p0, double p1, int bent, double by) {
        std::vector<double> mhz;
        for (int k = 0; k < 7; ++k)
            mhz.push_back(1e3 / (p0 + p1 * (0.44 + 0.05 * k) + (k == bent ? by : 0.0)));
        return mhz;
    };
    const auto first = line(3.0, -2.0, -1, 0);    // 476 to 637 MHz
    const auto second = line(2.6, -1.6, 3, 0.02);  // 553 to 720 MHz
    const auto third = line(2.35, -1.4, 5, -0.03); // 611 to 770 MHz
    auto overlap = [](const std::vector<double>& a, const std::vector<double>& b) {
        return 100 * (a.back() - b.front()) / std::min(a.back() - a.front(), b.back() - b.front());
    };
    const auto result = tuning(staircase({first, second, third}), 300, 600, 600, 0.59, 0.435, 0.745);
    CHECK_NEAR(result.low_mhz, first.front(), 1e-9);
    CHECK_NEAR(result.high_mhz, third.back(), 1e-9);
    CHECK(result.worst_band == 2);
    CHECK(result.band == 1);
    CHECK_NEAR(result.overlap_pct, overlap(second, third), 1e-9);  // 72.4%, against 73.0% below

    // the least overlap in the first pair, then in the second
    const auto wider = tuning(staircase({first, second, line(2.45, -1.4, -1, 0)}), 300, 600, 600, 0.59, 0.435,
                              0.745);
    CHECK_NEAR(wider.overlap_pct, overlap(first, second), 1e-9);
    const auto fast = line(2.2, -1.4, -1, 0);
    const auto narrower = tuning(staircase({first, second, fast}), 300, 700, 600, 0.59, 0.435, 0.745);
    CHECK_NEAR(narrower.overlap_pct, overlap(second, fast), 1e-9);  // 41.9%

    // the worst linearity in the middle band, then in the last
    const auto swapped = tuning(staircase({first, line(2.6, -1.6, 3, 0.04), line(2.35, -1.4, 5, -0.01)}), 300, 600,
                                600, 0.59, 0.435, 0.745);
    CHECK(swapped.worst_band == 1);
    const auto other = tuning(staircase({first, line(2.6, -1.6, 3, 0.01), line(2.35, -1.4, 5, -0.04)}), 300, 600,
                              600, 0.59, 0.435, 0.745);
    CHECK(other.worst_band == 2);
    CHECK(other.worst_linearity_pct > swapped.worst_linearity_pct * 0.5);

    // the crossing nearest the centre, from either side
    const auto near = tuning(staircase({line(2.2, -1.0, -1, 0), line(2.15, -1.0, -1, 0)}), 300, 700, 600, 0.59,
                             0.435, 0.745);
    CHECK(near.band == 0);  // crosses at 0.5333 V, band 1 at 0.4833 V
    const double f49 = 1e3 / (2.2 - 0.49);
    const double f54 = 1e3 / (2.2 - 0.54);
    CHECK_NEAR(near.vctrl, 0.49 + (600 - f49) / ((f54 - f49) / 0.05), 1e-9);
    const auto far = tuning(staircase({line(2.3, -1.0, -1, 0), line(2.25, -1.0, -1, 0)}), 300, 700, 600, 0.59,
                            0.435, 0.745);
    CHECK(far.band == 1);  // band 0 crosses at 0.6333 V, band 1 at 0.5833 V
    CHECK(far.kvco_mhz_per_v > 0);

    CHECK_FAILS(tuning(staircase({first, second}), 300, 600, 900, 0.59, 0.435, 0.745), Failure::measurement,
                "no band holds 900 MHz");
    CHECK_FAILS(tuning(staircase({first, second}), 800, 900, 600, 0.59, 0.435, 0.745), Failure::measurement,
                "no adjacent bands");

    // the law through two bands gives every band between
    std::vector<TuningPoint> ends;
    for (int band : {0, 31})
        for (double v : {0.44, 0.59, 0.74}) {
            const double period = (30 - 20 * (v - 0.59)) / (7 + band) + 0.2;
            ends.push_back({band, v, 1e3 / period, period});
        }
    const std::vector<TuningPoint> band0(ends.begin(), ends.begin() + 3);
    const std::vector<TuningPoint> band31(ends.begin() + 3, ends.end());
    const auto periods = law_estimate(band0, 0, band31, 31, 7, 9);
    CHECK(periods.size() == 3);
    if (periods.size() == 3)
        CHECK_NEAR(periods[1], 30.0 / 16 + 0.2, 1e-12);
}
}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<void()>> groups = {
        {"reader", test_reader},       {"crossings", test_crossings}, {"frequency", test_frequency},
        {"duty", test_duty},           {"phase", test_phase},         {"linearity", test_linearity},
        {"least", test_least},         {"spread", test_spread},       {"pulses", test_pulses},
        {"ngspice", test_ngspice},     {"noise_fit", test_noise_fit}, {"bias_noise", test_bias_noise},
        {"sensitivity", test_sensitivity}, {"kicks", test_kicks},   {"isf", test_isf},
        {"held_points", test_held_points}, {"ring_noise", test_ring_noise}, {"law", test_law},
        {"filter", test_filter},       {"tuning", test_tuning},       {"edges", test_edges},
    };

    if (argc != 3 || !groups.count(argv[1])) {
        std::fprintf(stderr, "usage: test_meas GROUP CASES_DIR\n");
        return 2;
    }
    cases = argv[2];
    groups.at(argv[1])();
    if (failures)
        std::fprintf(stderr, "%s: %d checks failed\n", argv[1], failures);
    return failures ? 1 : 0;
}
