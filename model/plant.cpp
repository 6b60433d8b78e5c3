#include "plant.hpp"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <limits>
#include <map>
#include <sstream>
#include <stdexcept>
#include <vector>

namespace rintile {

double Plant::period(int band_code, double vctrl) const {
    const PeriodLine &line = band.at(band_code);
    return line.p0 + line.p1 * std::clamp(vctrl, vctrl_min, vctrl_max);
}

double Plant::kvco(int band_code, double vctrl) const {
    double p = period(band_code, vctrl);
    return -band.at(band_code).p1 / (p * p);
}

double Plant::vctrl_for(int band_code, double hz) const {
    const PeriodLine &line = band.at(band_code);
    return (1.0 / hz - line.p0) / line.p1;
}

int Plant::nearest_band(double hz) const {
    int best = 0;
    for (int code = 1; code < band_count; ++code) {
        if (std::abs(frequency(code, vmid_v) - hz) < std::abs(frequency(best, vmid_v) - hz)) best = code;
    }
    return best;
}

namespace {

struct Entry {
    std::string text;
    int line = 0;
    bool used = false;
};

class Reader {
public:
    Reader(std::string path, std::map<std::string, Entry> entries)
        : path_(std::move(path)), entries_(std::move(entries)) {}

    bool has(const std::string &key) const { return entries_.count(key) > 0; }

    // Keys that begin with prefix, in file order, with their lines
    std::vector<std::pair<std::string, int>> starting(const std::string &prefix) const {
        std::vector<std::pair<std::string, int>> keys;
        for (const auto &[key, found] : entries_) {
            if (key.rfind(prefix, 0) == 0) keys.push_back({key, found.line});
        }
        std::sort(keys.begin(), keys.end(), [](const auto &a, const auto &b) { return a.second < b.second; });
        return keys;
    }

    const Entry &entry(const std::string &key) {
        auto found = entries_.find(key);
        if (found == entries_.end()) throw std::runtime_error(path_ + ": missing key '" + key + "'");
        found->second.used = true;
        return found->second;
    }

    std::string text(const std::string &key) { return entry(key).text; }

    // check returns an empty string when the value is acceptable, otherwise what it must be.
    double number(const std::string &key, const std::function<std::string(double)> &check = nullptr) {
        const Entry &found = entry(key);
        const char *begin = found.text.c_str();
        char *end = nullptr;
        double value = std::strtod(begin, &end);
        std::string where = path_ + ":" + std::to_string(found.line) + ": ";
        if (end == begin || *end != '\0' || !std::isfinite(value)) {
            throw std::runtime_error(where + key + " '" + found.text + "' is not a finite number");
        }
        if (check) {
            std::string problem = check(value);
            if (!problem.empty()) throw std::runtime_error(where + key + " " + found.text + " must be " + problem);
        }
        return value;
    }

    void refuse_unused() const {
        for (const auto &[key, found] : entries_) {
            if (!found.used) {
                throw std::runtime_error(path_ + ":" + std::to_string(found.line) + ": unknown key '" + key + "'");
            }
        }
    }

private:
    std::string path_;
    std::map<std::string, Entry> entries_;
};

std::string positive(double value) { return value > 0 ? "" : "positive"; }
std::string not_negative(double value) { return value >= 0 ? "" : "zero or more"; }
std::string negative(double value) { return value < 0 ? "" : "negative"; }
std::string below_one(double value) { return std::abs(value) < 1 ? "" : "a fraction under 1"; }

// Dot-separated words of a to z, 0 to 9, '_' and '+'
bool device_name(const std::string &name) {
    if (name.empty() || name.front() == '.' || name.back() == '.' || name.find("..") != std::string::npos) return false;
    for (char c : name) {
        if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_' || c == '+' || c == '.')) return false;
    }
    return true;
}

// noise.bias.device.NAME.a2 and .a3 for each device, in the order of their first key
std::vector<BiasDevice> read_bias_devices(Reader &reader, const std::string &path) {
    const std::string prefix = "noise.bias.device.";
    std::vector<std::string> names;
    for (const auto &[key, line] : reader.starting(prefix)) {
        std::string rest = key.substr(prefix.size());
        size_t dot = rest.rfind('.');
        std::string name = dot == std::string::npos ? "" : rest.substr(0, dot);
        std::string term = dot == std::string::npos ? rest : rest.substr(dot + 1);
        if ((term != "a2" && term != "a3") || !device_name(name)) {
            throw std::runtime_error(path + ":" + std::to_string(line) + ": '" + key +
                                     "' is not noise.bias.device.NAME.a2 or .a3 (NAME of a-z, 0-9, _, + and .)");
        }
        if (std::find(names.begin(), names.end(), name) == names.end()) names.push_back(name);
    }
    std::vector<BiasDevice> devices;
    for (const std::string &name : names) {
        devices.push_back({name, {reader.number(prefix + name + ".a2", not_negative),
                                  reader.number(prefix + name + ".a3", not_negative)}});
    }
    return devices;
}

}  // namespace

Plant read_plant(const std::string &path, PlantKeys keys) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error(path + ": cannot open the plant file");

    std::map<std::string, Entry> entries;
    std::string line;
    for (int number = 1; std::getline(file, line); ++number) {
        line = line.substr(0, line.find('#'));
        std::istringstream fields(line);
        std::string key, value, extra;
        if (!(fields >> key)) continue;
        if (!(fields >> value) || (fields >> extra)) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected 'key value'");
        }
        if (entries.count(key)) {
            throw std::runtime_error(path + ":" + std::to_string(number) + ": key '" + key + "' appears twice");
        }
        entries[key] = Entry{value, number};
    }
    if (entries.empty()) throw std::runtime_error(path + ": the plant file holds no keys");

    Reader reader(path, std::move(entries));
    // A group that the loop analysis does not use is read in full once its first key is given.
    bool loop_only = keys == PlantKeys::loop;
    auto group = [&](const std::string &first_key) { return !loop_only || reader.has(first_key); };

    Plant plant;
    plant.corner = reader.text("corner");
    plant.vdd = reader.number("vdd", positive);
    plant.temp = reader.number("temp");
    plant.reference_hz = reader.number("reference_hz", positive);

    // BAND LINES
    for (int code = 0; code < band_count; ++code) {
        std::string prefix = "band." + std::to_string(code);
        plant.band[code].p0 = reader.number(prefix + ".p0", positive);
        plant.band[code].p1 = reader.number(prefix + ".p1", negative);
        if (plant.period(code, Plant::vctrl_max) <= 0) {
            throw std::runtime_error(path + ": " + prefix + " gives no positive period at the top of the control range");
        }
    }
    if (group("drift_per_k")) plant.drift_per_k = reader.number("drift_per_k", below_one);
    if (group("push_per_v")) plant.push_per_v = reader.number("push_per_v");

    // PUMP AND FILTER
    plant.icp_up = {reader.number("icp_up.a", positive), reader.number("icp_up.b")};
    plant.icp_dn = {reader.number("icp_dn.a", positive), reader.number("icp_dn.b")};
    if (group("pump.width_offset_s")) {
        plant.width_offset_s = reader.number("pump.width_offset_s");
        plant.first_ratio = reader.number("pump.first_ratio", not_negative);
    }
    if (group("leak_a")) {
        plant.leak_a = reader.number("leak_a");
        plant.leak_filter_a = reader.number("leak.filter_a");
        plant.leak_vmon_a = reader.number("leak.vmon_a");
        plant.leak_vcobias_a = reader.number("leak.vcobias_a");
    }
    plant.r_ohm = reader.number("filter.r_ohm", positive);
    plant.c1_f = reader.number("filter.c1_f", positive);
    plant.c2_f = reader.number("filter.c2_f", positive);

    // DETECTOR, RETIME AND RESTART
    if (group("pfd.reset_s")) {
        plant.reset_s = reader.number("pfd.reset_s", positive);
        plant.late_lead_s = reader.number("pfd.late_lead_s", positive);
        plant.late_lag_s = reader.number("pfd.late_lag_s", positive);
        plant.clk_to_q_s = reader.number("retime.clk_to_q_s", not_negative);
    }
    int measured_levels = 0;
    for (int level = 0; level < level_count; ++level) {
        std::string key = "restart." + std::to_string(level) + ".skew_s";
        plant.restart_skew_s[level] = std::numeric_limits<double>::quiet_NaN();
        if (!reader.has(key)) continue;
        plant.restart_skew_s[level] = reader.number(key);
        ++measured_levels;
    }
    if (measured_levels == 0 && !loop_only) throw std::runtime_error(path + ": no restart.LEVEL.skew_s");
    if (group("preset.r_ohm")) plant.preset_r_ohm = reader.number("preset.r_ohm", positive);
    plant.vmid_v = reader.number("vmid_v", positive);
    if (group("vmon.high_v")) {
        plant.vmon_high_v = reader.number("vmon.high_v", positive);
        plant.vmon_low_v = reader.number("vmon.low_v", positive);
        plant.vmon_hysteresis_v = reader.number("vmon.hysteresis_v", not_negative);
        if (plant.vmon_low_v >= plant.vmon_high_v) {
            throw std::runtime_error(path + ": vmon.low_v must be under vmon.high_v");
        }
    }

    // NOISE
    if (keys != PlantKeys::all && !reader.has("noise.ring.a2")) {
        // The relock runs' operating points need the pole that the loop analysis needs.
        if (loop_only || reader.has("vcobias.pole_hz")) plant.bias_pole_hz = reader.number("vcobias.pole_hz", positive);
        reader.refuse_unused();
        return plant;
    }
    plant.ring_noise = {reader.number("noise.ring.a2", not_negative), reader.number("noise.ring.a3", not_negative)};
    plant.bias_noise = {reader.number("noise.bias.a2", not_negative), reader.number("noise.bias.a3", not_negative)};
    plant.bias_devices = read_bias_devices(reader, path);
    plant.vmid_noise = {reader.number("noise.vmid.white_v2hz", not_negative),
                        reader.number("noise.vmid.flicker_v2", not_negative)};
    plant.pump_noise = {reader.number("noise.pump.white_a2hz", not_negative),
                        reader.number("noise.pump.flicker_a2", not_negative)};
    plant.ibias_noise = {reader.number("noise.ibias.rel_white_1hz", not_negative),
                         reader.number("noise.ibias.rel_flicker", not_negative)};
    auto edge = [&](const std::string &block) {
        return NoiseLaw{reader.number("noise." + block + ".white_s2hz", not_negative),
                        reader.number("noise." + block + ".flicker_s2", not_negative)};
    };
    plant.refbuf_noise = edge("refbuf");
    plant.launch_noise = edge("launch");
    plant.divider_noise = edge("divider");
    plant.outbuf_noise = edge("outbuf");
    plant.bias_pole_hz = reader.number("vcobias.pole_hz", positive);

    reader.refuse_unused();
    return plant;
}

void scale_frequency(Plant &plant, double factor) {
    for (PeriodLine &line : plant.band) {
        line.p0 /= factor;
        line.p1 /= factor;
    }
}

}  // namespace rintile
