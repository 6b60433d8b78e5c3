#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "measure.hpp"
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

}  // namespace

int main(int argc, char** argv)
{
    const std::map<std::string, std::function<void()>> groups = {
        {"reader", test_reader},       {"crossings", test_crossings}, {"frequency", test_frequency},
        {"duty", test_duty},           {"phase", test_phase},         {"linearity", test_linearity},
        {"least", test_least},         {"spread", test_spread},       {"pulses", test_pulses},
        {"ngspice", test_ngspice},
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
