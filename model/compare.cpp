#include "compare.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>

namespace rintile {

namespace {

std::vector<std::string> split(const std::string &line) {
    std::vector<std::string> fields;
    std::stringstream stream(line);
    std::string field;
    while (std::getline(stream, field, ',')) {
        size_t first = field.find_first_not_of(" \t\r"), last = field.find_last_not_of(" \t\r");
        fields.push_back(first == std::string::npos ? "" : field.substr(first, last - first + 1));
    }
    if (!line.empty() && line.back() == ',') fields.push_back("");
    return fields;
}

double median(std::vector<double> values) {
    std::sort(values.begin(), values.end());
    return values[values.size() / 2];
}

}  // namespace

const std::vector<double> &StepTable::column(const std::string &name) const {
    auto found = columns.find(name);
    if (found == columns.end()) throw std::runtime_error(path + ": no column '" + name + "'");
    return found->second;
}

StepTable read_step_table(const std::string &path) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": no such file");
    StepTable table;
    table.path = path;
    std::string line;
    int number = 0;
    if (!std::getline(file, line)) throw std::runtime_error(path + ":1: file is empty");
    ++number;
    table.names = split(line);
    for (const std::string &name : table.names) {
        char *end = nullptr;
        std::strtod(name.c_str(), &end);
        if (name.empty()) throw std::runtime_error(path + ":1: header has an empty name");
        if (end != name.c_str() && *end == '\0') throw std::runtime_error(path + ":1: header line holds numbers");
    }
    while (std::getline(file, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::vector<std::string> fields = split(line);
        std::string where = path + ":" + std::to_string(number) + ": ";
        if (fields.size() != table.names.size()) {
            throw std::runtime_error(where + "row has " + std::to_string(fields.size()) + " fields, the header names " +
                                     std::to_string(table.names.size()));
        }
        std::vector<double> row;
        for (size_t k = 0; k < fields.size(); ++k) {
            char *end = nullptr;
            double value = std::strtod(fields[k].c_str(), &end);
            if (fields[k].empty() || *end != '\0' || !std::isfinite(value)) {
                throw std::runtime_error(where + "field " + std::to_string(k + 1) + " ('" + fields[k] +
                                         "') is not a finite number");
            }
            row.push_back(value);
        }
        if (!table.rows.empty() && row[0] <= table.rows.back()[0]) {
            throw std::runtime_error(where + "time does not increase");
        }
        table.rows.push_back(row);
    }
    if (table.rows.empty()) throw std::runtime_error(path + ":1: no data rows");
    for (size_t k = 0; k < table.names.size(); ++k) {
        std::vector<double> &values = table.columns[table.names[k]];
        for (const auto &row : table.rows) values.push_back(row[k]);
    }
    return table;
}

Comparison compare_steps(const StepTable &model, const StepTable &transistor, Column column, double from_s,
                         double target_hz) {
    const char *name = column == Column::phase ? "phase_error_ps" : "frequency_hz";
    const std::vector<double> &model_time = model.column("time_s"), &model_value = model.column(name);
    const std::vector<double> &time = transistor.column("time_s"), &value = transistor.column(name);
    if (time.size() < 3) throw std::runtime_error(transistor.path + ": fewer than 3 rows");

    std::vector<double> intervals;
    for (size_t k = 1; k < time.size(); ++k) intervals.push_back(time[k] - time[k - 1]);
    double tolerance = 0.25 * median(intervals);

    Comparison result;
    if (column == Column::frequency) {
        if (target_hz > 0) {
            result.target_hz = target_hz;
        } else {
            // Reference frequency and ratio from the last ten edges
            size_t tail = std::min<size_t>(10, intervals.size());
            double reference_hz = 1.0 / median(std::vector<double>(intervals.end() - tail, intervals.end()));
            double mean = 0;
            for (size_t k = value.size() - tail; k < value.size(); ++k) mean += value[k] / tail;
            result.target_hz = std::round(mean / reference_hz) * reference_hz;
        }
    }
    auto deviation = [&](double v) { return column == Column::phase ? v : v - result.target_hz; };

    double distance = 0;
    for (size_t k = 0; k < time.size(); ++k) {
        if (time[k] < from_s) continue;
        auto after = std::lower_bound(model_time.begin(), model_time.end(), time[k]);
        size_t best = after - model_time.begin();
        if (best == model_time.size() ||
            (best > 0 && time[k] - model_time[best - 1] < model_time[best] - time[k])) {
            --best;
        }
        if (std::abs(model_time[best] - time[k]) > tolerance) {
            std::ostringstream message;
            message << model.path << ": no edge within " << tolerance << " s of the transistor edge at " << time[k]
                    << " s";
            throw std::runtime_error(message.str());
        }
        distance = std::max(distance, std::abs(model_value[best] - value[k]));
        result.peak = std::max(result.peak, std::abs(deviation(value[k])));
        ++result.edges;
    }
    if (result.edges == 0) throw std::runtime_error(transistor.path + ": no edge at or after --from");
    if (result.peak <= 0) throw std::runtime_error(transistor.path + ": the transistor response has no peak");
    result.distance_pct = 100 * distance / result.peak;
    return result;
}

}  // namespace rintile
